* resistive loads on VDDC and on the fed gate bias at each output
.subckt op_load INP INN OUTP OUTN VDDC VSS
R1 VDDC VSS 1.2k
R2 INP OUTP 10
R3 OUTP VSS 6k
R4 INN OUTN 10
R5 OUTN VSS 3k
.ends op_load
