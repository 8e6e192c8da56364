[vars]
line = "dlc6"
mode = "good"

[[cell]]
name = "dlc6"
extracted = "build/pex/dlc6.spice"

[[bench]]
name = "fake"
command = "python3 tests/cases/characterise/fake_bench.py $mode"
minutes = 1

[[bench]]
name = "deck"
deck = "benches/nothing.sp"
