name = "purediff_ota_chop"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
