* a block that biases its own outputs from VDD through dividers
.subckt op_block INP INN OUTP OUTN VDDC VDD VSS
R1 VDDC VSS 1.2k
R2 VDD VSS 2.4k
R3 VDD OUTP 6k
R4 OUTP VSS 6k
R5 VDD OUTN 6k
R6 OUTN VSS 6k
R7 INP OUTP 10
R8 INN OUTN 10
.ends op_block
