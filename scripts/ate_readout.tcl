#!/usr/bin/env tclsh
# ate_readout.tcl MODE LOGFILE
#
# The tester's reading from a `signoff sim ... dual_ate_offset`, `ate_gain` or `ate_hyst` log:
# MODE offset prints trip_mv and oc_trip_mv from the dual_ate_offset lines (the trip points of
# both channels of zt_dual on the TM=01 ramp of TP against TN), MODE gain prints gain_db from the ate_gain lines
# (ATP-ATN against a DC TP-TN, TM=10), MODE hyst prints trip_up_mv, trip_down_mv and
# hys_mv from the ate_hyst lines (the same ramp up and down at one HYS code). One line
# per corner and parameter set. Exit 1 when the log has a line it can't read, no line
# of that bench, a failed run, or a run without a single number for each figure.

source [file join [file dirname [file normalize [info script]]] results.tcl]

set readout {
    offset {dual_ate_offset {trip_mv oc_trip_mv} mV}
    gain   {ate_gain {gain_db} dB}
    hyst   {ate_hyst {trip_up_mv trip_down_mv hys_mv} mV}
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/ate_readout.tcl offset|gain|hyst LOGFILE"
    exit 2
}
lassign $argv mode path
if {![dict exists $readout $mode]} {
    puts stderr "make ate: MODE must be offset, gain or hyst (got '$mode')"
    exit 1
}
lassign [dict get $readout $mode] bench figures unit
if {![file readable $path]} {
    puts stderr "ate_readout: no log $path"
    exit 1
}

set problems {}
set read 0
set stream [open $path r]
set number 0
while {[gets $stream line] >= 0} {
    incr number
    set record [results::parse_line $line]
    switch -- [dict get $record kind] {
        bad {lappend problems "line $number: [dict get $record why]"}
        run {
            if {[dict get $record bench] ne $bench} continue
            set where [dict get $record where]
            if {[dict exists $record fault]} {
                lappend problems "$bench $where failed: [dict get $record fault]"
                continue
            }
            set shown {}
            foreach figure $figures {
                if {![dict exists $record figures $figure]} {
                    lappend problems "$bench $where printed no $figure"
                } elseif {![results::is_number [set value [dict get $record figures $figure]]]} {
                    lappend problems "$bench $where: $figure is '$value', not one number"
                } else {
                    lappend shown "$figure = $value $unit"
                }
            }
            if {[llength $shown] == [llength $figures]} {
                puts "$bench $where: [join $shown {, }]"
                incr read
            }
        }
    }
}
close $stream
if {!$read} {
    lappend problems "no [join $figures {, }] read from a $bench line in $path"
}
if {[llength $problems]} {
    foreach problem $problems {puts stderr "ate_readout: $problem"}
    exit 1
}
exit 0
