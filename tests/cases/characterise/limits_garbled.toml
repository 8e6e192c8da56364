[[spec]]
name = "floor"
figure = "sp.gain_1g_db"
min = "minus three"
