# sta.tcl: timing of the routed zt_ctrl at each corner, one corner at a time as sign-off judges
# (OpenROAD's OpenSTA; openroad -no_init -exit flow/sta.tcl).
#
# Reads the flow's 6_final.odb, its SDC (the virtual clock of flow/constraint.sdc) and its SPEF
# (OpenRCX), with the slow and the fast Liberty of flow/config.mk. Prints, for run.sh:
#   FIGURE setup_slack_<corner>_ns = worst setup slack
#   FIGURE hold_slack_<corner>_ns  = worst hold slack
#   FIGURE unconstrained = output pins with no setup check (each must be timed)
# Environment: RESULTS (the flow's results folder), SLOW_LIB_FILES, FAST_LIB_FILES.

foreach v {RESULTS SLOW_LIB_FILES FAST_LIB_FILES} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts stderr "sta: $v is not set"
        exit 1
    }
}
set res $::env(RESULTS)
foreach f {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file exists [file join $res $f]]} {
        puts stderr "sta: [file join $res $f] is missing"
        exit 1
    }
}

read_db [file join $res 6_final.odb]
define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }
read_sdc [file join $res 6_final.sdc]
foreach corner {slow fast} {
    read_spef -corner $corner [file join $res 6_final.spef]
}

# Every output pin must end a timed path; a pin left out would make the slack mean nothing.
set untimed 0
foreach port [get_ports -filter "direction == output"] {
    set s [get_property $port slack_max]
    if {$s eq "" || ![string is double -strict $s] || abs($s) > 1e20} {
        puts stderr "sta: output [get_name $port] has no setup check"
        incr untimed
    }
}
puts "FIGURE unconstrained = $untimed"

foreach corner {slow fast} {
    set setup [sta::worst_slack -max -scene $corner]
    set hold  [sta::worst_slack -min -scene $corner]
    foreach {name value} [list setup $setup hold $hold] {
        if {![string is double -strict $value] || abs($value) > 1e20} {
            puts stderr "sta: no $name slack at $corner (got '$value')"
            exit 1
        }
        puts [format "FIGURE %s_slack_%s_ns = %.3f" $name $corner $value]
    }
}
report_checks -path_delay max -scenes slow -format full -digits 3
report_checks -path_delay min -scenes fast -format full -digits 3
