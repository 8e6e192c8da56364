# rows of the form that signoff/dlc6.limits.toml holds, for the miss counts
[[spec]]
name = "bandwidth"
figure = "sp.bw_ghz"
min = 20
unit = "GHz"

[[spec]]
name = "bandwidth_mc"
figure = "sp.bw_ghz"
min = 20
unit = "GHz"
samples = 40

[[spec]]
name = "ripple_mc"
figure = "sp.ripple_db"
max = 1.5
unit = "dB"
samples = 40

[[spec]]
name = "mode_conversion_mc"
figure = "sp.conversion_db"
min = 20
unit = "dB"
stretch = true
samples = 40

[[spec]]
name = "power"
figure = "op.power_mw"
max = 20
unit = "mW"

[[spec]]
name = "power_stretch"
figure = "op.power_mw"
max = 15
unit = "mW"
stretch = true

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 10
unit = "dB"
