* a line node with a 10 fF wire capacitance, a 5 um cap_cmim and a 10 um gate
.subckt node_case INP VSS
C1 INP VSS 6f
C2 INP D1 4f
C3 D1 VSS 2f
XC1 INP VSS cap_cmim w=5u l=5u m=1
XM1 D1 INP VSS VSS sg13_lv_nmos w=10u l=0.13u ng=10 m=1
.ends node_case
