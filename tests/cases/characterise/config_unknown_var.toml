[vars]
line = "dlc6"

[[cell]]
name = "dlc6"
extracted = "build/pex/dlc6.spice"

[[bench]]
name = "fake"
command = "python3 tests/cases/characterise/fake_bench.py $nosuch"
