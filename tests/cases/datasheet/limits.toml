kind = "models"
kit = "nokit"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
about = "Locked row with a lower bound"
