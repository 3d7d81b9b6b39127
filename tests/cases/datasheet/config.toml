include = "tests/cases/datasheet/limits.toml"
name = "purediff_ota"

[[spec]]
name = "threshold"
figure = "bench.threshold_v"
unit = "V"
about = "Reported, with its minimum listed first"
stretch = true

[[spec]]
name = "current"
figure = "bench.current_ua"
unit = "uA"
about = "Reported, with its maximum listed first"
stretch = true

[[spec]]
name = "absent"
figure = "bench.absent"
unit = "V"
about = "In no values file and not pending"
stretch = true

[[spec]]
name = "awaited"
figure = "model.awaited"
unit = "%"
about = "In no values file, pending"
stretch = true
