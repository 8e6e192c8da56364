[[spec]]
name = "passband_gain"
figure = "sp.gain_1g_db"
min = -3
unit = "dB"

[[spec]]
name = "power"
figure = "op.power_mw"
max = 20
unit = "mW"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 10
unit = "dB"

[[spec]]
name = "bandwidth_mc"
figure = "sp.bw_ghz"
min = 20
unit = "GHz"
samples = 40

[[spec]]
name = "area"
figure = "dlc6.area_um2"
max = 450000
unit = "um2"
stretch = true
