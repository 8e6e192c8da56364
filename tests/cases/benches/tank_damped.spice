* The tank of tank_growing with -10 mS small-signal, less than its load of about 21.5 mS, so the kick
* dies away. INN and OUTN sit at VDD/2.
.subckt tank_damped INP INN OUTP OUTN VDDC VDD VSS
RKICK INP OUTP 1k
LT OUTP VSS 1n
CT OUTP VSS 1p
RT OUTP VSS 2k
BNEG OUTP VSS I = -1e-3 * tanh(V(OUTP, VSS) / 0.1)
RUP VDD INN 1k
RDOWN INN VSS 1k
RN INN OUTN 10
.ends tank_damped
