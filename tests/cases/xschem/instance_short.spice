* one net short
xdut inp inn outp outn vdd vddc dlc6
.end
