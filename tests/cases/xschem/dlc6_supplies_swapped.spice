* VDD and VDDC traded on the .subckt line
.subckt dlc6 INP INN OUTP OUTN VDDC VDD VSS
R1 INP OUTP 1
R2 INN OUTN 1
.ends dlc6
