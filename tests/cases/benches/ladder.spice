* four-section LC ladder per side, pi sections with half capacitance at the ends, capacitors between the sides
.subckt ladder INP INN OUTP OUTN VDDC VSS
XP1 INP P1 VSS inductor2 lval=500p
XP2 P1 P2 VSS inductor2 lval=500p
XP3 P2 P3 VSS inductor2 lval=500p
XP4 P3 OUTP VSS inductor2 lval=500p
XN1 INN N1 VSS inductor2 lval=500p
XN2 N1 N2 VSS inductor2 lval=500p
XN3 N2 N3 VSS inductor2 lval=500p
XN4 N3 OUTN VSS inductor2 lval=500p
CP0 INP VSS 100f
CP1 P1 VSS 200f
CP2 P2 VSS 200f
CP3 P3 VSS 200f
CP4 OUTP VSS 100f
CN0 INN VSS 100f
CN1 N1 VSS 200f
CN2 N2 VSS 200f
CN3 N3 VSS 200f
CN4 OUTN VSS 100f
CX0 INP INN 25f
CX1 P1 N1 50f
CX2 P2 N2 50f
CX3 P3 N3 50f
CX4 OUTP OUTN 25f
RC VDDC VSS 1k
.ends ladder
