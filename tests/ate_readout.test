# Tests of scripts/ate_readout.tcl on hand-written logs in tests/cases.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

# Runs a script of scripts/ in a new tclsh: {exit status, stdout and stderr}.
proc run {script args} {
    set command [list [info nameofexecutable] [file join $::root scripts $script] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {error $output}
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

test ate-1.1 {offset: both channels' trip points from the dual_ate_offset line} {
    run ate_readout.tcl offset [file join $cases dual_ate_offset.log]
} {0 {dual_ate_offset tt: trip_mv = -0.09911 mV, oc_trip_mv = -0.0523 mV}}
test ate-1.2 {gain: the ATEST gain from the ate_gain line} {
    run ate_readout.tcl gain [file join $cases ate_gain.log]
} {0 {ate_gain tt: gain_db = 24.301 dB}}
test ate-1.3 {hyst: both thresholds and their difference from the ate_hyst line} {
    run ate_readout.tcl hyst [file join $cases ate_hyst.log]
} {0 {ate_hyst tt hys0=1.0 hys1=0.0: trip_up_mv = 0.93002 mV, trip_down_mv = -0.98194 mV, hys_mv = 1.912 mV}}
test ate-1.4 {hyst: a line without the falling threshold is a problem, exit 1} {
    lassign [run ate_readout.tcl hyst [file join $cases ate_hyst_part.log]] status out
    list $status [regexp {printed no trip_down_mv} $out] [regexp {no trip_up_mv, trip_down_mv, hys_mv read} $out]
} {1 1 1}
test ate-1.5 {hyst asked of an offset log: absent, exit 1} {
    lindex [run ate_readout.tcl hyst [file join $cases dual_ate_offset.log]] 0
} 1
test ate-2.1 {offset asked of a gain log: absent, exit 1} {
    lassign [run ate_readout.tcl offset [file join $cases ate_gain.log]] status out
    list $status [regexp {no trip_mv, oc_trip_mv read from a dual_ate_offset line} $out]
} {1 1}
test ate-2.2 {gain asked of an offset log: absent, exit 1} {
    lindex [run ate_readout.tcl gain [file join $cases dual_ate_offset.log]] 0
} 1
test ate-2.3 {a log with no ate line at all: exit 1} {
    lindex [run ate_readout.tcl offset [file join $cases typ_ok.log]] 0
} 1
test ate-2.4 {a failed ate run: exit 1, with the fault} {
    lassign [run ate_readout.tcl offset [file join $cases ate_failed.log]] status out
    list $status [regexp {dual_ate_offset tt failed: ngspice: Error: measure tup failed} $out]
} {1 1}
test ate-2.5 {trip_mv printed as none: exit 1} {
    lassign [run ate_readout.tcl offset [file join $cases ate_none.log]] status out
    list $status [regexp {trip_mv is 'none', not one number} $out]
} {1 1}
test ate-2.6 {an empty log: exit 1} {
    lindex [run ate_readout.tcl offset [file join $cases empty.log]] 0
} 1
test ate-2.7 {an unparsable line: exit 1} {
    lassign [run ate_readout.tcl offset [file join $cases unparsable.log]] status out
    list $status [regexp {line 2: not a line of signoff sim} $out]
} {1 1}
test ate-2.8 {a log that is not there: exit 1} {
    lindex [run ate_readout.tcl offset [file join $cases no_such.log]] 0
} 1
test ate-3.1 {a bad mode: the make ate error, exit 1} {
    list [run ate_readout.tcl nokit [file join $cases ate_offset.log]] \
        [run ate_readout.tcl {} [file join $cases ate_offset.log]]
} {{1 {make ate: MODE must be offset, gain or hyst (got 'nokit')}} {1 {make ate: MODE must be offset, gain or hyst (got '')}}}
test ate-3.2 {wrong number of arguments: usage, exit 2} {
    list [lindex [run ate_readout.tcl] 0] [lindex [run ate_readout.tcl offset] 0]
} {2 2}

cleanupTests
