[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "swing"
figure = "tran.swing_mv"
min = 150
max = 400
unit = "mV"
