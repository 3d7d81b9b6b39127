kind = "models"
kit = "nokit"

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = 85

[[spec]]
name = "error"
figure = "pga.error_pct"
max = 1
unit = "%"
