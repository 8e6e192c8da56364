* no .subckt dlc6
.subckt dlc7 INP INN OUTP OUTN VDD VDDC VSS
R1 INP OUTP 1
.ends dlc7
