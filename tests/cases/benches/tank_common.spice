* A 5 GHz tank that drives OUTP and OUTN alike, so its swing is common-mode and the differential output
* stays flat. Its -60 mS small-signal exceeds a load of about 41.5 mS (two 50 ohm ports, 2 kohm, and
* 1 kohm to INP).
.subckt tank_common INP INN OUTP OUTN VDDC VDD VSS
RKICK INP TANK 1k
LT TANK VSS 1n
CT TANK VSS 1p
RT TANK VSS 2k
BNEG TANK VSS I = -6e-3 * tanh(V(TANK, VSS) / 0.1)
RP TANK OUTP 1m
RN TANK OUTN 1m
RIN INN VSS 1k
RDD VDDC VSS 1k
RVDD VDD VSS 1k
.ends tank_common
