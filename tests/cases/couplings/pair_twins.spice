* two extracted windings on the same nets, neither carrying a schematic name
.subckt lcpair A B C D VSS
X1 A B VSS inductor2 lval=550p
X2 B A VSS inductor2 lval=550p
X3 C D VSS inductor2 lval=400p
.ends lcpair
