# a limit that is not a number
[[spec]]
name = "bandwidth"
figure = "sp.bw_ghz"
min = "twenty"
unit = "GHz"
