# signoff/frontend.limits.toml cut down to the rows of values.csv
kind = "analog"
kit = "ihp-sg13g2"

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

[[corner]]
name = "ff"
process = "ff"
vdd = 3.3
temp = 27

[[corner]]
name = "sf"
process = "sf"
vdd = 3.3
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40

[[spec]]
name = "leakage"
figure = "leak.sum_leak_fa"
max = 20
unit = "fA"
corners = ["tt", "ss", "ff", "sf", "fs"]

[[spec]]
name = "vds_clamp"
figure = "leak.clamp_vds_mv"
max = 100
unit = "mV"
corners = ["tt", "ss", "ff", "sf", "fs"]

[[spec]]
name = "ota_gain"
figure = "ac.gain_db"
min = 70
unit = "dB"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 200
unit = "uA"

[[spec]]
name = "offset_sigma"
figure = "dc.offset_mv"
max = 2
unit = "mV"
samples = 40
statistic = "sigma"

[[spec]]
name = "leakage_85c"
figure = "leak.sum_leak_fa"
max = 100
unit = "fA"
at = {temp = [85]}
corners = ["tt", "ss", "ff", "sf", "fs"]
stretch = true

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 50000
unit = "um2"
stretch = true
