* inductor2 model for roblen windings: series L and a TopMetal2 resistance that follows the corner
* rsh_tm2 (ohm/sq) is a global .param that each corner sets. lval and rval are the values at tt and 27 C.
.subckt inductor2 LA LB SUB w=2u s=2.1u d=15u nr_r=1 lval=1n rval=1
L1 LA mid {lval}
R1 mid LB rtm2 r={rval*rsh_tm2/0.011}
* TopMetal2 sheet resistance temperature coefficient, Process Specification, section 2.13
.model rtm2 r tc1=3.8e-3 tnom=27
.ends inductor2
