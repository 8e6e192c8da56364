* ideal stand-in for the inductor2 model, in the same form: L1 from LA, parameters lval and rval
.subckt inductor2 LA LB SUB w=0 s=0 d=0 nr_r=1 lval=500p rval=0
L1 LA LB {lval}
.ends inductor2
