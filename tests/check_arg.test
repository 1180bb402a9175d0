# Tests of scripts/check_arg.tcl: the checks of make mc SEED, SAMPLES and make ate MODE.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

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

test check_arg-1.1 {good seeds pass silently} {
    lmap seed {7 1 99999 007} {run check_arg.tcl seed $seed}
} {{0 {}} {0 {}} {0 {}} {0 {}}}
foreach {n seed} {2 0 3 -3 4 abc 5 {} 6 100000 7 1.5 8 { 7} 9 7x} {
    test check_arg-1.$n "bad seed '$seed': one line naming what is allowed, exit 1" {
        run check_arg.tcl seed $seed
    } [list 1 "make mc: SEED must be a whole number from 1 to 99999 (got '$seed')"]
}
test check_arg-2.1 {good modes pass silently} {
    lmap mode {offset gain hyst} {run check_arg.tcl mode $mode}
} {{0 {}} {0 {}} {0 {}}}
foreach {n mode} {2 nokit 3 {} 4 OFFSET 5 {offset } 6 ate_offset} {
    test check_arg-2.$n "bad mode '$mode': the one-line error, exit 1" {
        run check_arg.tcl mode $mode
    } [list 1 "make ate: MODE must be offset, gain or hyst (got '$mode')"]
}
test check_arg-3.1 {good sample counts pass silently} {
    lmap samples {2 50 10000} {run check_arg.tcl samples $samples}
} {{0 {}} {0 {}} {0 {}}}
foreach {n samples} {2 0 3 1 4 10001 5 fifty} {
    test check_arg-3.$n "bad sample count '$samples': exit 1" {
        run check_arg.tcl samples $samples
    } [list 1 "make mc: SAMPLES must be a whole number from 2 to 10000 (got '$samples')"]
}
test check_arg-5.1 {good hysteresis codes pass silently} {
    lmap code {00 01 10 11} {run check_arg.tcl hys $code}
} {{0 {}} {0 {}} {0 {}} {0 {}}}
foreach {n code} {2 2 3 {} 4 011 5 1 6 0b11 7 {01 }} {
    test check_arg-5.$n "bad hysteresis code '$code': the one-line error, exit 1" {
        run check_arg.tcl hys $code
    } [list 1 "make ate: HYS must be one of 00 01 10 11 (HYS1 HYS0, got '$code')"]
}
test check_arg-4.1 {a check that does not exist: exit 1} {
    run check_arg.tcl nokit 1
} {1 {check_arg: no check 'nokit'; there are seed, samples, mode and hys}}
test check_arg-4.2 {wrong number of arguments: usage, exit 2} {
    list [lindex [run check_arg.tcl] 0] [lindex [run check_arg.tcl seed] 0] [lindex [run check_arg.tcl seed 7 8] 0]
} {2 2 2}

cleanupTests
