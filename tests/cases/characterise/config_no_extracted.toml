[vars]
line = "lcsection"

[[cell]]
name = "dlc6"
extracted = "build/pex/dlc6.spice"
