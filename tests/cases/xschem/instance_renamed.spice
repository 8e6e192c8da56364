* the K lines name xdut
x1 inp inn outp outn vdd vddc 0 dlc6
.end
