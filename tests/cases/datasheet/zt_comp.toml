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
