# Locked-style corners and rows for the crossings record's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "bw_20k"
figure = "ac.bw_mhz"
at = {rsel = 0}
min = 35
unit = "MHz"

[[spec]]
name = "bw_20k_stretch"
figure = "ac.bw_mhz"
at = {rsel = 0}
min = 60
unit = "MHz"
stretch = true
corners = ["tt"]

[[spec]]
name = "startup"
figure = "startup.ibias_ua"
min = 10
max = 40
unit = "uA"

[[spec]]
name = "startup_amp"
figure = "startup.cm_error_mv"
max = 50
unit = "mV"

[[spec]]
name = "cmp_offset_sigma"
figure = "cmp.vos_mv"
max = 1
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "iq"
figure = "idd.iavdd_ma"
max = 6.5
unit = "mA"
corners = ["tt"]

[[spec]]
name = "ipd"
figure = "idd.ipd_ua"
at = {temp = 85}
max = 5
unit = "uA"
corners = ["tt"]

[[spec]]
name = "overshoot"
figure = "step.overshoot_pct"
at = {rsel = [0, 1, 2, 3, 4, 5]}
max = 5
unit = "%"
