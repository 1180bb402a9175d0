#!/usr/bin/env tclsh
# check_arg.tcl KIND VALUE
#
# Checks a make variable before any simulation starts; a bad value stops make
# with one line that names what is allowed, and exit 1.
#   seed VALUE     make mc SEED: a whole number from 1 to 99999. signoff draws
#                  sample i of seed S as (S mod 100000) * 10000 + i, so a larger
#                  seed would silently repeat a smaller one's draw.
#   samples VALUE  make mc SAMPLES: a whole number from 2 to 10000 (signoff takes
#                  0 or 2 and more; 0 would leave the mismatch row out, and past
#                  10000 one seed's samples run into the next seed's).
#   mode VALUE     make ate MODE: offset, gain or hyst.
#   hys VALUE      make ate HYS: the hysteresis code HYS1 HYS0, one of 00 01 10 11.

proc whole_in {value least most} {
    if {![regexp {^[0-9]{1,9}$} $value]} {return 0}
    scan $value %d number
    return [expr {$number >= $least && $number <= $most}]
}

proc check {kind value} {
    switch -- $kind {
        seed {
            if {![whole_in $value 1 99999]} {
                return "make mc: SEED must be a whole number from 1 to 99999 (got '$value')"
            }
        }
        samples {
            if {![whole_in $value 2 10000]} {
                return "make mc: SAMPLES must be a whole number from 2 to 10000 (got '$value')"
            }
        }
        mode {
            if {$value ni {offset gain hyst}} {
                return "make ate: MODE must be offset, gain or hyst (got '$value')"
            }
        }
        hys {
            if {$value ni {00 01 10 11}} {
                return "make ate: HYS must be one of 00 01 10 11 (HYS1 HYS0, got '$value')"
            }
        }
        default {
            return "check_arg: no check '$kind'; there are seed, samples, mode and hys"
        }
    }
    return ""
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/check_arg.tcl seed|samples|mode|hys VALUE"
    exit 2
}
set error [check {*}$argv]
if {$error ne ""} {
    puts stderr $error
    exit 1
}
exit 0
