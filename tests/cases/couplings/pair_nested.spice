* coupled pair whose drain winding sits one level down
.subckt drainpart C D VSS
XLS_P C D VSS inductor2 lval=400p
.ends drainpart
.subckt lcpair A B C D VSS
XLM_P A B VSS inductor2 lval=550p
XPART C D VSS drainpart
.ends lcpair
