[[spec]]
name = "gain"
about = "Gain"
figure = "nokit.gain_db"
min = 50
