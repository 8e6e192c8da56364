* dlc6 instance over a continuation line
xdut inp inn outp
+ outn vdd vddc 0 dlc6
vvdd vdd 0 dc 1.2
.end
