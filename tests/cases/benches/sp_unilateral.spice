* transconductance of 10 mS per side from input to output, 50 ohm at both ends, 200 fF at the output
.subckt unilateral INP INN OUTP OUTN VDDC VSS
RIP INP VSS 50
RIN INN VSS 50
GP VSS OUTP INP VSS 10m
GN VSS OUTN INN VSS 10m
ROP OUTP VSS 50
RON OUTN VSS 50
COP OUTP VSS 200f
CON OUTN VSS 200f
RC VDDC VSS 1k
.ends unilateral
