* coupled pair with a third winding that no table lists
.subckt lcpair A B C D E VSS
XLM_P A B VSS inductor2 lval=550p
XLS_P C D VSS inductor2 lval=400p
XLX D E VSS inductor2 lval=100p
.ends lcpair
