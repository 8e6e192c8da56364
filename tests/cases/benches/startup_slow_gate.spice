* A line of resistors at VDD/2 with 40 fF on each port, and one sg13_lv_nmos whose gate net (named as
* Magic names an unlabelled net) is biased from VDD through two 10 kohm resistors and 100 pF. Its time
* constant of 500 ns leaves the gate far from its bias at the kick.
.subckt startup_slow_gate INP INN OUTP OUTN VDDC VDD VSS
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
CG a_n1200_340# VSS 100p
XM1 DRAIN a_n1200_340# VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
RD VDDC DRAIN 2k
.ends startup_slow_gate
