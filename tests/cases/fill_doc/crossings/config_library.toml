kind = "models"
kit = "nokit"

[library]
cells = ["ota_core", "cmfb_amp", "bias_gen"]
layout = "build/gds/{cell}.gds"

# An empty layout takes the library's default away.
[[cell]]
name = "bias_gen"
layout = ""

[[corner]]
name = "slow"
process = "ss"
vdd = 2.7
temp = 85
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "error"
figure = "pga.error_pct"
max = 1
unit = "%"

[[spec]]
name = "vicm_err"
figure = "ac.vicm_err_mv"
min = 0
max = 10
unit = "mV"

[[spec]]
name = "absent"
figure = "ac.absent_v"
max = 5
unit = "V"
