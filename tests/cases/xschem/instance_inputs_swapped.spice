* INP and INN nets traded
xdut inn inp outp outn vdd vddc 0 dlc6
.end
