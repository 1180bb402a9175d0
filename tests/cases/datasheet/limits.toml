# TEST CASE of tests/datasheet.test: a made-up limits file (two corners, five rows).
kind = "models"
kit = "sky130"

[models]
no_liberty = "fixture"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "delay_10mv"
figure = "tpd.td10_ns"
max = 6
unit = "ns"
at = {vcm = [0.9, 1.05, 1.2]}
about = "propagation delay at 10 mV overdrive"

[[spec]]
name = "preamp_bw"
figure = "preamp_ac.bw_mhz"
min = 250
unit = "MHz"
at = {vcm = [0.9, 1.05, 1.2]}
about = "preamp bandwidth"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
samples = 50
statistic = "sigma"
corners = ["tt"]
reason = "fixture"
at = {vcm = [0.9, 1.05, 1.2]}
about = "offset sigma"

[[spec]]
name = "model_delay"
figure = "model.err10_pct"
max = 15
unit = "%"
about = "model's 10 mV delay against the transistors"

[[spec]]
name = "noise_low"
figure = "noise.vn_uvrms"
max = 300
unit = "uV rms"
stretch = true
at = {vcm = [0.9, 1.05, 1.2]}
about = "integrated noise, stretch"
