# TEST CASE of tests/datasheet.test: a made-up configuration; its rows after the include are
# the project's own.
include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["zt_bias", "zt_preamp", "zt_testmux"]
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "zt_preamp"
layout = "build/gds/zt_preamp.gds"
ports = "VDD VSS GP GN VBN O2P O2N"
parasitics = "c"

[[bench]]
name = "tpd"
deck = "benches/tpd.sp"

[[spec]]
name = "offset_systematic"
figure = "offset.vos_mv"
min = -1
max = 1
unit = "mV"
at = {vcm = [0.9, 1.05, 1.2]}
about = "trip point with no mismatch"

[[spec]]
name = "startup_out"
figure = "startup.out_max_v"
max = 0.81
unit = "V"
about = "highest OUT during start-up"

[[spec]]
name = "tg_ron"
figure = "tg.ron_ohm"
max = 250
unit = "ohm"
about = "input TG on-resistance"

[[spec]]
name = "hyst_00"
figure = "hyst.vh_mv"
min = -0.5
max = 0.5
unit = "mV"
at = {hys1 = 0, hys0 = 0, vcm = [0.9, 1.05, 1.2]}
about = "hysteresis off (HYS1 HYS0 = 00): total width from the rising and the falling threshold"

[[spec]]
name = "hyst_01"
figure = "hyst.vh_mv"
min = 1
max = 3
unit = "mV"
at = {hys1 = 0, hys0 = 1, vcm = [0.9, 1.05, 1.2]}
about = "hysteresis at code 01 (2 mV typical): total width"

[[spec]]
name = "hyst_10"
figure = "hyst.vh_mv"
min = 2
max = 6
unit = "mV"
at = {hys1 = 1, hys0 = 0, vcm = [0.9, 1.05, 1.2]}
about = "hysteresis at code 10 (4 mV typical): total width"

[[spec]]
name = "hyst_11"
figure = "hyst.vh_mv"
min = 4
max = 12
unit = "mV"
at = {hys1 = 1, hys0 = 1, vcm = [0.9, 1.05, 1.2]}
about = "hysteresis at code 11 (8 mV typical): total width"

[[spec]]
name = "delay_10mv_hys"
figure = "tpd_hys.td10_hys_ns"
max = 6
unit = "ns"
at = {hys1 = 1, hys0 = 1, vcm = [0.9, 1.05, 1.2]}
about = "10 mV delay at code 11, each overdrive counted past the threshold of its own direction"

[[spec]]
name = "chatter_up"
figure = "chatter.edges_up"
min = 1
max = 1
at = {vcm = 1.05}
about = "review P2-5: OUT's edges on a 0.01 mV/ns rising crossing with white noise of the .noise rms, code 01"

[[spec]]
name = "chatter_down"
figure = "chatter.edges_down"
min = 1
max = 1
at = {vcm = 1.05}
about = "review P2-5: OUT's edges on the falling crossing, code 01"

[[spec]]
name = "chatter_off"
figure = "chatter.edges_off"
max = 1
stretch = true
at = {vcm = 1.05}
about = "the same crossing at code 00, the more of its two directions: printed, gates nothing (without hysteresis OUT chatters)"
