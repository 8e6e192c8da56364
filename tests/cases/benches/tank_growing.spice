* A 5 GHz tank on OUTP with a negative conductance of -30 mS small-signal, saturating at 3 mA. Its load
* is about 21.5 mS (the 50 ohm port, 2 kohm, and 1 kohm to INP), so the kick on INP grows into a limit
* cycle. INN and OUTN sit at VDD/2.
.subckt tank_growing INP INN OUTP OUTN VDDC VDD VSS
RKICK INP OUTP 1k
LT OUTP VSS 1n
CT OUTP VSS 1p
RT OUTP VSS 2k
BNEG OUTP VSS I = -3e-3 * tanh(V(OUTP, VSS) / 0.1)
RUP VDD INN 1k
RDOWN INN VSS 1k
RN INN OUTN 10
.ends tank_growing
