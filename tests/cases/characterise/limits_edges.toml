[[spec]]
name = "floor"
figure = "sp.gain_1g_db"
min = -3
unit = "dB"

[[spec]]
name = "ceiling"
figure = "op.power_mw"
max = 20
unit = "mW"

[[spec]]
name = "floor_mc"
figure = "sp.gain_1g_db"
min = -3
unit = "dB"
samples = 40

[[spec]]
name = "stretch_floor"
figure = "sp.bw_1db_ghz"
min = 35
unit = "GHz"
stretch = true

[[spec]]
name = "area"
figure = "dlc6.area_um2"
max = 450000
unit = "um2"
