* as xschem writes an instance whose symbol it cannot find
*  xdut -  dlc6  IS MISSING !!!!
cblk_inp port1 inp 1u m=1
.end
