* lcsection, extracted-style: windings renamed by extraction, one listed LB first
.subckt lcsection INP INN OUTP OUTN VDDC VSS
X0 INP OUTP VSS inductor2 w=10e-6 s=2e-6 d=100e-6 nr_r=1 lval=550p rval=1.2
X1 DP TP VSS inductor2 w=10e-6 s=2e-6 d=80e-6 nr_r=1 lval=400p rval=1.0
X2 INN OUTN VSS inductor2 w=10e-6 s=2e-6 d=100e-6 nr_r=1 lval=550p rval=1.2
X3 TN DN VSS inductor2 w=10e-6 s=2e-6 d=80e-6 nr_r=1 lval=400p rval=1.0
X4 DP INP VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=4
X5 DP OUTP VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=4
X6 DN INN VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=4
X7 DN OUTN VSS VSS sg13_lv_nmos w=10e-6 l=0.13e-6 ng=4
R0 TP VDDC 150
R1 TN VDDC 150
C0 INP VSS 80f
C1 OUTP VSS 80f
C2 INN VSS 80f
C3 OUTN VSS 80f
C4 DP VSS 30f
C5 DN VSS 30f
C6 INP INN 5f
C7 OUTP OUTN 5f
.ends lcsection
