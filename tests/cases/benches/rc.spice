* single-pole RC low-pass per side: with the bench's 50 Ohm source and load, RC = (100 || 50) Ohm * 600 fF = 20 ps
.subckt rc INP INN OUTP OUTN VDDC VSS
R1 INP OUTP 50
C1 OUTP VSS 600f
R2 INN OUTN 50
C2 OUTN VSS 600f
R3 VDDC VSS 1k
.ends rc
