# a row whose figure names no bench
[[spec]]
name = "bandwidth"
figure = "bw_ghz"
min = 20
unit = "GHz"
