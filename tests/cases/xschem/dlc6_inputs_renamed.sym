v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=xdut"
}
V {}
S {}
E {}
L 4 -110 -80 110 -80 {}
L 4 110 -80 110 80 {}
L 4 -110 80 110 80 {}
L 4 -110 -80 -110 80 {}
L 4 -130 -40 -110 -40 {}
L 4 -130 40 -110 40 {}
L 4 110 -40 130 -40 {}
L 4 110 40 130 40 {}
L 4 -30 -100 -30 -80 {}
L 4 30 -100 30 -80 {}
L 4 0 80 0 100 {}
B 5 -132.5 -42.5 -127.5 -37.5 {name=INN dir=in}
B 5 -132.5 37.5 -127.5 42.5 {name=INP dir=in}
B 5 127.5 -42.5 132.5 -37.5 {name=OUTP dir=out}
B 5 127.5 37.5 132.5 42.5 {name=OUTN dir=out}
B 5 -32.5 -102.5 -27.5 -97.5 {name=VDD dir=inout}
B 5 27.5 -102.5 32.5 -97.5 {name=VDDC dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {INP} -105 -46 0 0 0.2 0.2 {}
T {INN} -105 34 0 0 0.2 0.2 {}
T {OUTP} 105 -46 0 1 0.2 0.2 {}
T {OUTN} 105 34 0 1 0.2 0.2 {}
T {VDD} -30 -76 0 0 0.2 0.2 {hcenter=true}
T {VDDC} 30 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 115 -100 0 0 0.2 0.2 {}
