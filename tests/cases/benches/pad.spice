* differential 6.02 dB pad, a T per side matched to 50 ohm: voltage ratio 2, arms 50/3 and shunt 200/3 ohm
.subckt pad INP INN OUTP OUTN VDDC VSS
R1 INP MIDP {50/3}
R2 MIDP OUTP {50/3}
R3 MIDP VSS {200/3}
R4 INN MIDN {50/3}
R5 MIDN OUTN {50/3}
R6 MIDN VSS {200/3}
R7 VDDC VSS 1k
.ends pad
