kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.3
temp = 27
res = "bcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27
res = "wcs"

[[spec]]
name = "trim"
figure = "trim.error_pct"
max = 3
unit = "%"
corners = ["tt", "ss", "ff"]
samples = 3
