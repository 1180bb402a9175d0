# TEST CASE of tests/datasheet.test: a made-up configuration of zt_dual with the corners of
# limits.toml and a few rows of each kind (common mode, stretch, dir, run, tt alone, samples).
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

[library]
cells = ["zt_bias", "zt_preamp", "zt_ocen"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "zt_preamp"
layout = "build/gds/zt_preamp.gds"
ports = "VDD VSS GP GN VBN O2P O2N TAIL"
parasitics = "c"

[[spec]]
name = "oc_delay_10mv"
figure = "dual_tpd.oc_td10_ns"
max = 6
unit = "ns"
at = {vcm = [0.9, 1.05, 1.2]}
about = "the OC channel's 10 mV delay"

[[spec]]
name = "enoc_delay"
figure = "dual_enoc.enoc_td_ns"
max = 6
unit = "ns"
at = {vcm = 1.05}
about = "the ZCD's longest delay while ENOC toggles"

[[spec]]
name = "enoc_vbn"
figure = "dual_enoc.enoc_vbn_mv"
max = 50
unit = "mV"
stretch = true
at = {vcm = 1.05}
about = "VBN's largest excursion while ENOC toggles"

[[spec]]
name = "xtalk_zcd_to_oc"
figure = "dual_xtalk.xt_shift_mv"
max = 0.5
unit = "mV"
at = {dir = 1, vcm = 1.05}
about = "the OC channel's trip point moved by the ZCD stepping"

[[spec]]
name = "dual_startup_out"
figure = "dual_startup.out_max_v"
max = 0.81
unit = "V"
at = {run = [0, 1, 2, 3]}
about = "highest OUT while READY is low"

[[spec]]
name = "dual_startup_ok"
figure = "dual_startup.start_ok"
min = 1
at = {run = [0, 1, 2, 3]}
about = "READY rose and both channels settled right (1 = yes)"

[[spec]]
name = "dual_idd"
figure = "dual_idd.idd_dual_ua"
max = 1900
unit = "uA"
corners = ["tt"]
reason = "fixture"
at = {vcm = 1.05}
about = "supply current of zt_dual, both channels on"

[[spec]]
name = "dual_idd_enoc_low"
figure = "dual_idd.idd_off_pct"
max = 5
unit = "%"
at = {vcm = 1.05}
about = "supply current with ENOC low against zt_comp's"

[[spec]]
name = "oc_offset_sigma"
figure = "dual_offset.oc_vos_mv"
max = 3
unit = "mV"
samples = 50
statistic = "sigma"
corners = ["tt"]
reason = "fixture"
at = {vcm = [0.9, 1.05, 1.2]}
about = "the OC channel's offset sigma under mismatch"
