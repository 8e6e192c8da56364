* two instances of dlc6
xdut inp inn outp outn vdd vddc 0 dlc6
xdut2 inp inn outp outn vdd vddc 0 dlc6
.end
