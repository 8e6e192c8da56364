* ladder.spice with L and C scaled by 0.3, so the -3 dB point lies between 60 and 120 GHz
.subckt ladder INP INN OUTP OUTN VDDC VSS
XP1 INP P1 VSS inductor2 lval=150p
XP2 P1 P2 VSS inductor2 lval=150p
XP3 P2 P3 VSS inductor2 lval=150p
XP4 P3 OUTP VSS inductor2 lval=150p
XN1 INN N1 VSS inductor2 lval=150p
XN2 N1 N2 VSS inductor2 lval=150p
XN3 N2 N3 VSS inductor2 lval=150p
XN4 N3 OUTN VSS inductor2 lval=150p
CP0 INP VSS 30f
CP1 P1 VSS 60f
CP2 P2 VSS 60f
CP3 P3 VSS 60f
CP4 OUTP VSS 30f
CN0 INN VSS 30f
CN1 N1 VSS 60f
CN2 N2 VSS 60f
CN3 N3 VSS 60f
CN4 OUTN VSS 30f
CX0 INP INN 7.5f
CX1 P1 N1 15f
CX2 P2 N2 15f
CX3 P3 N3 15f
CX4 OUTP OUTN 7.5f
RC VDDC VSS 1k
.ends ladder
