* coupled pair: line winding A to B, drain winding C to D
.subckt lcpair A B C D VSS
XLM_P A B VSS inductor2 lval=550p
XLS_P C D VSS inductor2 lval=400p
.ends lcpair
