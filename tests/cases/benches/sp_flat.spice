* 10 ohm in series on each side, flat to well past 60 GHz
.subckt flat INP INN OUTP OUTN VDDC VSS
RP INP OUTP 10
RN INN OUTN 10
RC VDDC VSS 1k
.ends flat
