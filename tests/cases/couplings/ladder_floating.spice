* two-section LC ladder per side, with a node that only capacitors reach
.subckt lcsection INP INN OUTP OUTN VDDC VSS
XA INP MIDP VSS inductor2 w=10e-6 s=2e-6 d=100e-6 nr_r=1 lval=500p
XB MIDP OUTP VSS inductor2 w=10e-6 s=2e-6 d=100e-6 nr_r=1 lval=500p
XC INN MIDN VSS inductor2 w=10e-6 s=2e-6 d=100e-6 nr_r=1 lval=500p
XD MIDN OUTN VSS inductor2 w=10e-6 s=2e-6 d=100e-6 nr_r=1 lval=500p
C1 INP VSS 100f
C2 MIDP VSS 200f
C3 OUTP VSS 100f
C4 INN VSS 100f
C5 MIDN VSS 200f
C6 OUTN VSS 100f
R1 VDDC VSS 1k
C7 MIDP FLOAT 1f
C8 FLOAT VSS 1f
.ends lcsection
