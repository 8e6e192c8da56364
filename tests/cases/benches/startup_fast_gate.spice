* The cell of startup_slow_gate with 10 fF on the gate net (50 ps), so the gate has settled long before the kick
.subckt startup_fast_gate INP INN OUTP OUTN VDDC VDD VSS
RUPP VDD OUTP 2k
RDOWNP OUTP VSS 2k
RLINEP INP OUTP 10
RUPN VDD OUTN 2k
RDOWNN OUTN VSS 2k
RLINEN INN OUTN 10
CINP INP VSS 40f
CINN INN VSS 40f
COUTP OUTP VSS 40f
COUTN OUTN VSS 40f
RUPG VDD a_n1200_340# 10k
RDOWNG a_n1200_340# VSS 10k
CG a_n1200_340# VSS 10f
XM1 DRAIN a_n1200_340# VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
RD VDDC DRAIN 2k
.ends startup_fast_gate
