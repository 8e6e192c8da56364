* schematic of the coupled hairpin pair that the extraction tests draw
.subckt hairpin_pair A1 B1 A2 B2 VSS
XL1 A1 B1 VSS inductor2 w=8u s=60u d=62u nr_r=1 lval=500p rval=0.3
XL2 A2 B2 VSS inductor2 w=8u s=60u d=62u nr_r=1 lval=500p rval=0.3
.ends hairpin_pair
