# Tests of the model's scripts (model/lib.tcl, used by model/bench.tcl and
# model/fit.tcl): the readers of the transistors' and the model's logs and their
# failures, the hysteresis logs, the check's figures, the model's equations as the fit steps
# them, the fit's recovery of known parameters, the parameter files, the fit's failure on a
# missing hysteresis log, and the copy of the kit's cells. The logs here are made up in the
# tests (marked so); no simulator runs.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model lib.tcl]

# A made-up transistors' log pair (not from a simulation), with DELAYS {rise fall} a step; each
# settled step 0.1 ns (rising) and 0.15 ns (falling) slower, and 0.02 ns more after its hold.
proc tr_logs {{delays {}} {extra ""}} {
    if {$delays eq ""} {
        set delays {2 {2.53 2.51} 5 {2.11 2.23} 10 {1.87 1.99} 20 {1.62 1.76} 50 {1.28 1.42}}
    }
    set tr "made-up log\ntrip_mv = -9.67e-02\n"
    foreach {v d} $delays {append tr "step vod_mv=$v rise_ns=[lindex $d 0] fall_ns=[lindex $d 1]\n"}
    foreach {v d} $delays {
        set hold [expr {$v in {5 20} ? 300 : 10}]
        foreach dir {1 -1} x $d more {0.1 0.15} {
            append tr "settled vod_mv=$v dir=$dir settled_ns=[expr {$x + $more}] held_ns=[expr {$x + 0.02}] hold_ns=$hold\n"
        }
    }
    append tr "ramp rise_mv=0.2058 fall_mv=0.2181\nfastramp rise_mv=1.749 fall_mv=1.811\n"
    append tr "slowramp rise_mv=0.15 fall_mv=0.16\n$extra"
    set wake "made-up log\natest gain_db=24.22 cm_v=1.38 max_v=0.748\nwake ns=115.76\n"
    return [list $tr $wake]
}

proc md_log {{tail "md done\n"}} {
    set t "md trip_mv=-0.096\n"
    foreach v {2 5 10 20 50} d {2.50 2.12 1.85 1.63 1.30} {
        append t "md step vod_mv=$v rise_ns=$d fall_ns=[expr {$d + 0.1}]\n"
    }
    append t "md ramp rise_mv=0.21 fall_mv=0.22\nmd fastramp rise_mv=1.7 fall_mv=1.8\n"
    append t "md slowramp rise_mv=0.15 fall_mv=0.16\nmd wake ns=115.0\n"
    append t "md settled vod_mv=10 rise_ns=1.97 fall_ns=1.95\n"
    append t "md hyst code=00 rise_mv=0.021 fall_mv=-0.021\nmd hyst code=11 rise_mv=3.9 fall_mv=-3.9\n$tail"
    return $t
}

test read-tr-1 {the transistors' figures are read} -body {
    lassign [tr_logs] a b
    set r [zt_model::read_transistors $a $b]
    list [dict get $r trip_mv] [dict get $r rise,10] [dict get $r fall,50] \
        [dict get $r ramp_fall_mv] [dict get $r slowramp_rise_mv] [dict get $r wake_ns] [dict get $r atest_cm_v]
} -result {-0.0967 1.87 1.42 0.2181 0.15 115.76 1.38}

test read-tr-1b {the settled and held steps are read, each edge} -body {
    lassign [tr_logs] a b
    set r [zt_model::read_transistors $a $b]
    list [dict get $r settled_rise,10] [dict get $r settled_fall,10] [dict get $r held_rise,5] [dict get $r held_fall,50]
} -result {1.9700000000000002 2.14 2.13 1.44}

test read-tr-1c {a settled step held for the wrong time fails} -body {
    lassign [tr_logs] a b
    zt_model::read_transistors [regsub -line {^(settled vod_mv=5 dir=-1 .* hold_ns=)300$} $a {\110}] $b
} -returnCodes error -result {transistors: settled step at 5 mV held 10.0 ns, not 300.0}

test read-tr-1d {a missing settled step fails} -body {
    lassign [tr_logs] a b
    zt_model::read_transistors [regsub -line {^settled vod_mv=20 dir=1 .*$} $a ""] $b
} -returnCodes error -match glob -result {no line 'settled vod_mv=20 dir=1 *}

test read-tr-2 {a missing step fails} -body {
    lassign [tr_logs {2 {2.5 2.5} 5 {2.1 2.2} 20 {1.6 1.7} 50 {1.3 1.4}}] a b
    zt_model::read_transistors $a $b
} -returnCodes error -match glob -result {no line 'step vod_mv=10 *}

test read-tr-3 {a failed measure (zero delay) fails} -body {
    lassign [tr_logs {2 {2.5 2.5} 5 {2.1 2.2} 10 {0 1.9} 20 {1.6 1.7} 50 {1.3 1.4}}] a b
    zt_model::read_transistors $a $b
} -returnCodes error -match glob -result {*rise delay at 10 mV is 0.0 ns*}

test read-tr-4 {an empty value fails} -body {
    lassign [tr_logs] a b
    zt_model::read_transistors [string map {"ramp rise_mv=0.2058" "ramp rise_mv="} $a] $b
} -returnCodes error -match glob -result {*rise_mv is not a number*}

test read-tr-5 {an ngspice error fails} -body {
    lassign [tr_logs {} "Error: unknown subckt: x1\n"] a b
    zt_model::read_transistors $a $b
} -returnCodes error -match glob -result {model_tr: ngspice: Error: unknown subckt*}

test read-tr-6 {a line printed twice fails} -body {
    lassign [tr_logs {} "wake ns=1\n"] a b
    zt_model::read_transistors $a "$b\nwake ns=2\n"
} -returnCodes error -match glob -result {2 lines 'wake *}

test read-tr-7 {a trip point printed twice fails} -body {
    lassign [tr_logs {} "trip_mv = 1\n"] a b
    zt_model::read_transistors $a $b
} -returnCodes error -match glob -result {expected one line 'trip_mv = number', found 2}

test read-md-1 {the model's figures are read} -body {
    set r [zt_model::read_model [md_log]]
    list [dict get $r rise,10] [dict get $r fall,10] [dict get $r ramp_rise_mv] [dict get $r wake_ns] \
        [dict get $r settled_rise,10] [dict get $r settled_fall,10]
} -result {1.85 1.9500000000000002 0.21 115.0 1.97 1.95}

test read-md-2 {a bench that did not finish fails} -body {
    zt_model::read_model [md_log ""]
} -returnCodes error -result {model: the bench did not finish ('md done' missing)}

test read-md-3 {OUT that never switched in the ramp fails} -body {
    zt_model::read_model [string map {"md ramp rise_mv=0.21" "md ramp rise_mv=-1.0"} [md_log]]
} -returnCodes error -match glob -result {model: ramp rise error -1.0 mV*}

test read-md-4 {the model's width at code 11 is taken less the lag that code 00 shows} -body {
    set r [zt_model::read_model [md_log]]
    list [format %.3f [dict get $r hyst_mv]] [format %.3f [dict get $r hyst_lag_mv]]
} -result {7.758 0.042}

test read-md-5 {OUT that never switched on the hysteresis ramp fails} -body {
    zt_model::read_model [string map {"rise_mv=3.9 fall_mv=-3.9" "rise_mv=none fall_mv=none"} [md_log]]
} -returnCodes error -match glob -result {*rise_mv is not a number ('none')}

test read-md-6 {a missing hysteresis ramp fails} -body {
    zt_model::read_model [string map {"md hyst code=00 " "md hyst code=01 "} [md_log]]
} -returnCodes error -match glob -result {no line 'md hyst code=00 *}

# A made-up log of benches/hyst.sp (not from a simulation).
proc hyst_log {{vh 7.7335} {extra ""}} {
    return "made-up log\n${extra}vh_mv = $vh\nvup_mv = 3.8\nvdn_mv = -3.9\nvc_mv = -0.04\n"
}

test read-hyst-1 {the width is read} -body {
    zt_model::read_hyst [hyst_log] "hyst tt code 11"
} -result 7.7335

test read-hyst-2 {a servo that did not close fails} -body {
    zt_model::read_hyst [hyst_log 7.7 "Error: servo did not hold the copy at VDD/2 (NB low)\n"] "hyst tt code 11"
} -returnCodes error -match glob -result {hyst tt code 11: ngspice: Error: servo did not hold*}

test read-hyst-3 {a width of zero fails} -body {
    zt_model::read_hyst [hyst_log 0.0] "hyst tt code 01"
} -returnCodes error -result {hyst tt code 01: hysteresis width 0.0 mV (failed run)}

test read-hyst-4 {a log without the width fails} -body {
    zt_model::read_hyst "made-up log\nvup_mv = 3.8\n" "hyst tt code 11"
} -returnCodes error -result {expected one line 'vh_mv = number', found 0}

test read-hyst-5 {a width that is not a number fails} -body {
    zt_model::read_hyst [hyst_log nan] "hyst tt code 11"
} -returnCodes error -result {vh_mv is not a number ('nan')}

# A made-up signoff run folder with the hyst logs of CODES at CORNER, each of WIDTH mV.
proc hyst_run {name corner codes {width 2.0}} {
    set run [file join [temporaryDirectory] $name-[pid]]
    foreach code $codes {
        lassign $code h1 h0
        set d [file join $run spec hyst ${corner}_hys0_${h0}_hys1_${h1}_vcm_1.05]
        file mkdir $d
        set f [open [file join $d run.log] w]
        puts -nonewline $f [hyst_log [expr {$width * (2 * $h1 + $h0)}]]
        close $f
    }
    return $run
}

test hyst-run-1 {the three codes' widths are read from their folders} -setup {
    set run [hyst_run hyst1 ss_cold {{0 1} {1 0} {1 1}} 1.5]
} -body {
    zt_model::hyst_widths $run ss_cold
} -cleanup {
    file delete -force $run
} -result {VH01_MV 1.5 VH10_MV 3.0 VH11_MV 4.5}

test hyst-run-2 {a missing code's log fails} -setup {
    set run [hyst_run hyst2 tt {{0 1} {1 1}}]
} -body {
    zt_model::hyst_widths $run tt
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {cannot read */spec/hyst/tt_hys0_0_hys1_1_vcm_1.05/run.log}

test hyst-run-3 {a log cut off before its print fails} -setup {
    set run [hyst_run hyst3 tt {{0 1} {1 0} {1 1}}]
    close [open [file join $run spec hyst tt_hys0_1_hys1_1_vcm_1.05 run.log] w]
} -body {
    zt_model::hyst_widths $run tt
} -cleanup {
    file delete -force $run
} -returnCodes error -result {expected one line 'vh_mv = number', found 0}

test hyst-run-4 {a log of another corner is not taken} -setup {
    set run [hyst_run hyst4 ss_hot {{0 1} {1 0} {1 1}}]
} -body {
    zt_model::hyst_widths $run tt
} -cleanup {
    file delete -force $run
} -returnCodes error -match glob -result {cannot read */tt_hys0_1_hys1_0_vcm_1.05/run.log}

test fit-run-1 {model/fit.tcl stops at a missing hyst log and writes no parameter file} -setup {
    set run [file join [temporaryDirectory] fitrun-[pid]]
    file mkdir [file join $run spec model_fit tt] [file join $run params]
    close [open [file join $run spec model_fit tt command.log] w]
} -body {
    set code [catch {exec tclsh [file join $root model fit.tcl] $run $run [file join $run params]} msg]
    list $code [string match "*model_fit: tt: cannot read */spec/hyst/tt_hys0_1_hys1_0_vcm_1.05/run.log*" $msg] \
        [glob -nocomplain -directory [file join $run params] *]
} -cleanup {
    file delete -force $run
} -result {1 1 {}}

# A made-up log of the check's transistor deck (not from a simulation), and its dict with the
# width at code 11 that model/bench.tcl adds from its hyst deck.
proc check_log {{rise 1.87} {fall 1.99} {extra ""} {srise 2.05} {sfall 1.99}} {
    return "made-up log\ntrip_mv = -9.67e-02\nstep vod_mv=10 rise_ns=$rise fall_ns=$fall\nramp rise_mv=0.2058 fall_mv=0.2181\nsettled vod_mv=10 rise_ns=$srise fall_ns=$sfall\n$extra"
}

test read-check-1 {the check's transistor figures are read} -body {
    set r [zt_model::read_check [check_log]]
    list [dict get $r trip_mv] [dict get $r rise,10] [dict get $r fall,10] [dict get $r ramp_fall_mv] \
        [dict get $r settled_rise,10] [dict get $r settled_fall,10]
} -result {-0.0967 1.87 1.99 0.2181 2.05 1.99}

test read-check-5 {a missing settled step fails} -body {
    zt_model::read_check [regsub -line {^settled .*$} [check_log] ""]
} -returnCodes error -match glob -result {no line 'settled vod_mv=10 *}

test read-check-6 {a failed settled measure fails} -body {
    zt_model::read_check [check_log 1.87 1.99 "" 2.05 0]
} -returnCodes error -match glob -result {*settled fall delay at 10 mV is 0.0 ns*}

test read-check-2 {a failed measure (zero delay) fails} -body {
    zt_model::read_check [check_log 0 1.99]
} -returnCodes error -match glob -result {*rise delay at 10 mV is 0.0 ns*}

test read-check-3 {a missing ramp fails} -body {
    zt_model::read_check [string map {"ramp rise_mv=0.2058 fall_mv=0.2181" ""} [check_log]]
} -returnCodes error -match glob -result {no line 'ramp *}

test read-check-4 {an ngspice error fails} -body {
    zt_model::read_check [check_log 1.87 1.99 "Error: unknown subckt: x1\n"]
} -returnCodes error -match glob -result {model_check: ngspice: Error: unknown subckt*}

proc check_tr {args} {
    set tr [zt_model::read_check [check_log {*}$args]]
    dict set tr hyst_mv 7.40
    return $tr
}

test check-1 {err10_pct is the worse edge, ramp_err_pct the worse ramp edge} -body {
    set f [zt_model::check_figures [check_tr] [zt_model::read_model [md_log]]]
    # rise 1.85 against 1.87 (1.07%), fall 1.95 against 1.99 (2.01%); ramp 0.21/0.2058, 0.22/0.2181
    list [format %.3f [dict get $f err10_pct]] [format %.3f [dict get $f ramp_err_pct]] \
        [dict get $f tr_td10_ns] [format %.3f [dict get $f md_td50_ns]] [dict get $f md_wake_ns]
} -result {2.010 2.041 1.99 1.400 115.0}

test check-5 {err10_settled_pct is the worse edge of the settled steps, whichever edge} -body {
    # rise 1.97 against 2.05 (3.90%), fall 1.95 against 1.99 (2.01%); then against 1.98 (0.51%)
    # and 2.30 (15.22%)
    set a [zt_model::check_figures [check_tr] [zt_model::read_model [md_log]]]
    set b [zt_model::check_figures [check_tr 1.87 1.99 "" 1.98 2.30] [zt_model::read_model [md_log]]]
    list [format %.2f [dict get $a err10_settled_pct]] [dict get $a tr_td10_settled_ns] \
        [format %.2f [dict get $b err10_settled_pct]] [dict get $b tr_td10_settled_ns] [dict get $b md_td10_settled_ns]
} -result {3.90 2.05 15.22 2.3 1.97}

test check-1b {the worse edge is taken whichever edge it is} -body {
    # rise 1.85 against 2.10 (11.9%), fall 1.95 against 1.96 (0.5%)
    set f [zt_model::check_figures [check_tr 2.10 1.96] [zt_model::read_model [md_log]]]
    list [format %.2f [dict get $f err10_pct]] [dict get $f tr_td10_ns]
} -result {11.90 2.1}

test check-3 {hyst_err_pct compares the widths at code 11} -body {
    # the model's 7.8 less its lag of 0.042 against the transistors' 7.40 (4.84%)
    set f [zt_model::check_figures [check_tr] [zt_model::read_model [md_log]]]
    list [format %.2f [dict get $f hyst_err_pct]] [format %.3f [dict get $f hyst_model_mv]] \
        [dict get $f hyst_transistor_mv] [lrange [dict keys $f] 0 2]
} -result {4.84 7.758 7.40 {err10_pct err10_settled_pct ramp_err_pct}}

test check-4 {the check without the transistors' width fails} -body {
    zt_model::check_figures [zt_model::read_check [check_log]] [zt_model::read_model [md_log]]
} -returnCodes error -match glob -result {key "hyst_mv" not known in dictionary}

test check-2 {a zero reference fails} -body {
    zt_model::pct 1.0 0.0
} -returnCodes error -result {percent of a zero reference}

# The equations as the fit steps them, against their closed form where one exists: with the
# d2s stage fast and strong (tau2 and the slew large, g2 huge) y2 follows the sign of y1 at once,
# so a step crosses where the preamp's pole does, tau1 * ln(100 mV / Vod) after the step for an
# ideal edge; the 200 ps edge and the update step move it by a few ps only.
test eq-1 {a step crosses where the preamp's pole does} -body {
    set p {0.4 1e9 1e6 1e3}
    set d [zt_model::step_delay $p 0.01]
    set pole [expr {0.4 * log(0.1 / 0.01)}]
    expr {abs($d - $pole) < 0.12}
} -result 1

test eq-2 {a slow ramp lags by tau1 with the d2s stage fast} -body {
    set d [zt_model::ramp_delay {0.4 1e9 1e6 1e3} 1e-4]
    expr {abs($d - 0.4) < 0.03}
} -result 1

test eq-3 {the d2s node's time constant adds to the slow ramp's lag} -body {
    set a [zt_model::ramp_delay {0.4 3000.0 2.5 1.0} 1e-4]
    set b [zt_model::ramp_delay {0.4 3000.0 2.5 2.0} 1e-4]
    expr {$b > $a + 0.5}
} -result 1

test eq-4 {delay falls with overdrive} -body {
    set p {0.37 3000.0 2.5 1.0}
    set d [lmap v {0.002 0.005 0.01 0.02 0.05} {zt_model::step_delay $p $v}]
    expr {[lsort -real -decreasing $d] eq $d}
} -result 1

# The fit's input comes from the deck itself (a made-up deck here, and benches/model_tr.sp).
test pwl-1 {the deck's source is read across continuation lines, in ns and volts} -body {
    zt_model::deck_pwl "* made-up deck\nvd vdp 0 pwl(0 {vtrip-0.09} 10n {vtrip-0.09}\n+ 10.2n {vtrip+.01} 30n {vtrip+0.01})\nbvd x 0 v=0\n"
} -result {0.0 -0.09 10.0 -0.09 10.2 0.01 30.0 0.01}

test pwl-2 {a deck without the source fails} -body {
    zt_model::deck_pwl "* made-up deck\nvq vdq 0 pwl(0 {vtrip-0.09} 10n {vtrip+0.01})\n"
} -returnCodes error -result {no source 'vd vdp 0 pwl(...)'}

test pwl-3 {a value not relative to the trip point fails} -body {
    zt_model::deck_pwl "* made-up deck\nvd vdp 0 pwl(0 -0.09 10n {vtrip+0.01})\n"
} -returnCodes error -result {pwl: value '-0.09' is not {vtrip+-V}}

test pwl-4 {model_tr's input: 56 points from the settled 2 mV step to the slow ramp's end} -body {
    list [expr {[llength $zt_model::tr_pwl] / 2}] [lrange $zt_model::tr_pwl 0 5] [lrange $zt_model::tr_pwl end-1 end]
} -result {56 {0.0 -0.098 10.0 -0.098 10.2 0.002} {1300.0 -0.005}}

# A starved side's memory: held for long enough it reaches ZT, and a step then waits for it;
# a step right after the opposite level carries none. In the settled step's input the level
# returns at 30.2 ns, so 99 and 299 ns later the memory is 1 - exp(-0.99) and 1 - exp(-2.99) of ZT.
test eq-5 {the memory of a starved side adds to a step's delay, more as it grows} -body {
    set p {0.4 3000.0 2.5 1.0 100.0 0.3}
    set d [lmap z {0.0 0.1 0.3} {zt_model::step_delay $p 0.05 $z}]
    list [expr {[lsort -real -increasing $d] eq $d}] [expr {abs([lindex $d 2] - [lindex $d 0] - 0.3) < 0.03}]
} -result {1 1}

test eq-6 {the memory grows toward its settled value while starved and is pulled back after} -body {
    set p {0.4 3000.0 2.5 1.0 100.0 0.3}
    set s [zt_model::settled_pwl 0.01 300.0]
    lassign [zt_model::memory $p $s {9.0 29.0 129.2 329.2}] settled after held100 held300
    list [format %.4f $settled] [format %.4f $after] [format %.4f $held100] [format %.4f $held300]
} -result {0.3000 0.0000 0.1887 0.2849}

test eq-7 {a step from a settled input is slower than one after a short hold} -body {
    set p7 {0.4 3000.0 2.5 1.0 100.0 0.3 0.2}
    set s [zt_model::settled_pwl 0.01 10.0]
    lassign [zt_model::point_delays $p7 [list [list rise $s 9.0] [list rise $s 39.2] \
        [list fall $s 9.0] [list fall $s 39.2]]] rs rh fs fh
    list [expr {$rs > $rh + 0.2}] [expr {$fs > $fh + 0.1}] [expr {$rs - $rh > $fs - $fh}]
} -result {1 1 1}

# Made-up transistors' figures: the model's own delays for known parameters P7 and fixed delays
# T0R, T0F, at every point of benches/model_tr.sp that the fit or the check reads.
proc synth_tr {p7 t0r t0f} {
    set tr {}
    set pts {}
    set keys {}
    foreach edge {rise fall} {
        set main [expr {$edge eq "rise" ? $zt_model::tr_pwl : [zt_model::negate $zt_model::tr_pwl]}]
        foreach v {2 5 10 20 50} k {0 1 2 3 4} {
            set s [zt_model::settled_pwl [expr {$v * 1e-3}] [zt_model::settled_hold $v]]
            lappend pts [list $edge $main [expr {60.0 * $k + ($edge eq "rise" ? 9.0 : 39.0)}]] \
                [list $edge $s 9.0] [list $edge $s [expr {29.2 + [zt_model::settled_hold $v]}]]
            lappend keys $edge,$v settled_$edge,$v held_$edge,$v
        }
        foreach key {fastramp slowramp ramp} t0 [expr {$edge eq "rise" ? {759.0 930.0 390.0} : {799.0 1150.0 610.0}}] {
            lappend pts [list $edge $main $t0]
            lappend keys ${key}_${edge}_mv
        }
    }
    foreach key $keys pt $pts d [zt_model::point_delays $p7 $pts] {
        set d [expr {$d + ([lindex $pt 0] eq "rise" ? $t0r : $t0f)}]
        switch -glob -- $key {
            fastramp* {set d [expr {$d * 1.0}]}
            slowramp* {set d [expr {$d * 0.05}]}
            ramp*     {set d [expr {$d * 0.1}]}
        }
        dict set tr $key $d
    }
    return $tr
}

# The fit recovers delays made from known parameters: the points it fits on within 15 ps rms (the
# crossings fall on the 10 ps update grid, so the cost is flat below a few ps; it stops at about
# 10 ps here), and the 10 mV steps after model_tr's input and from a settled one, which it never
# sees, within 2%. To keep the test short it runs 100 and 150 iterations, against make model's
# 300 and 500; on this case both counts end at the same parameters (a scratch run, 2026-12-26).
test fit-1 {the fit recovers known parameters' delays} -body {
    set truth {0.4 3000.0 2.5 1.0 100.0 0.2 0.3}
    set tr [synth_tr $truth 0.75 0.85]
    lassign [zt_model::fit_delay $tr {100 150}] tau1 g2 sr2 tau2 tz zr zf t0r t0f rms
    set fit [synth_tr [list $tau1 $g2 $sr2 $tau2 $tz $zr $zf] $t0r $t0f]
    set worst 0.0
    foreach key {rise,10 fall,10 settled_rise,10 settled_fall,10} {
        set worst [expr {max($worst, abs([dict get $fit $key] - [dict get $tr $key]) / [dict get $tr $key])}]
    }
    list [expr {$rms < 0.015}] [expr {$worst < 0.02}] [expr {abs(($t0f - $t0r) - 0.1) < 0.02}]
} -result {1 1 1}

test fit-2 {the fit never reads the 10 mV steps or the 0.1 mV/ns ramp} -body {
    set tr [synth_tr {0.4 3000.0 2.5 1.0 100.0 0.2 0.3} 0.75 0.85]
    foreach key [dict keys $tr] {
        if {[string match *,10 $key] || [string match ramp_* $key]} {dict unset tr $key}
    }
    set pts [zt_model::fit_points $tr]
    list [llength $pts] [lsort -real -unique [lmap p $pts {lindex $p 2}]]
} -result {28 {9.0 39.0 39.2 69.0 99.0 189.0 219.0 249.0 279.0 329.2 759.0 799.0 930.0 1150.0}}

test fit-3 {a missing fit point fails} -body {
    zt_model::fit_points [dict create rise,2 2.5 settled_rise,2 2.6 held_rise,2 2.55]
} -returnCodes error -match glob -result {*rise,5*}

set values {TAU1_NS 0.371 G2_PER_V_NS 2827 SR2_PER_NS 2.31 TAU2_NS 1.35 TZ_NS 120.0 ZR_NS 0.21
    ZF_NS 0.3 T0R_NS 0.696 T0F_NS 0.786
    VTRIP_MV -0.0967 SIGMA_OS_MV 1.85 VN_UVRMS 138.8 TWAKE_NS 115.8 ATEST_GAIN_DB 24.22
    ATEST_CM_V 1.38 ATEST_MAX_V 0.748 VON_V 1.407 VOFF_V 1.318 VH01_MV 1.95 VH10_MV 3.88 VH11_MV 7.73}

test params-1 {a parameter file says it is generated and reads back} -body {
    set text [zt_model::params_text tt $values "a test"]
    list [string match "*Generated by model/fit.tcl*" $text] \
        [dict get [zt_model::read_params $text] TAU2_NS] [dict get [zt_model::read_params $text] VTRIP_MV]
} -result {1 1.35 -0.0967}

test params-2 {a missing parameter fails} -body {
    zt_model::params_text tt [dict remove $values TWAKE_NS] "a test"
} -returnCodes error -result {params: no value for TWAKE_NS}

test params-3 {a file without a parameter fails to read} -body {
    zt_model::read_params [regsub -line {^`define ZT_SR2_PER_NS.*$} [zt_model::params_text tt $values x] ""]
} -returnCodes error -result {params: no ZT_SR2_PER_NS}

test params-3b {the widths are written and read back} -body {
    set back [zt_model::read_params [zt_model::params_text tt $values "a test"]]
    list [dict get $back VH01_MV] [dict get $back VH10_MV] [dict get $back VH11_MV]
} -result {1.95 3.88 7.73}

test params-3c {a missing width fails} -body {
    zt_model::params_text tt [dict remove $values VH10_MV] "a test"
} -returnCodes error -result {params: no value for VH10_MV}

test params-4 {the committed parameter files are complete, one per sign-off corner} -body {
    set found {}
    foreach c {tt ss_hot ss_cold ff_cold ff_hot} {
        set text [zt_model::slurp [file join $root model params $c.svh]]
        zt_model::read_params $text
        lappend found [regexp "`define ZT_CORNER \"$c\"" $text]
    }
    set found
} -result {1 1 1 1 1}

test kit-1 {the kit's cells that a netlist calls are copied, and buf_2} -setup {
    set kit [file join [temporaryDirectory] kit-[pid].spice]
    set f [open $kit w]
    puts $f "* made-up kit\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nm1 Y A VGND VNB n\n.ends\n"
    puts $f ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\nm1 X A VGND VNB n\n.ends\n"
    puts $f ".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n"
    close $f
} -body {
    set out [zt_model::kit_cells $kit {sky130_fd_sc_hd__buf_2} "xpd EN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_1\n"]
    list [regexp -all {\.subckt} $out] [string match "*inv_1*" $out] [string match "*nand2_1*" $out]
} -cleanup {
    file delete $kit
} -result {2 1 0}

test kit-2 {a cell missing from the kit fails} -setup {
    set kit [file join [temporaryDirectory] kit2-[pid].spice]
    set f [open $kit w]
    puts $f "* made-up kit\n.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n"
    close $f
} -body {
    zt_model::kit_cells $kit {} "x1 A VSS VSS VDD VDD Y sky130_fd_sc_hd__inv_1\n"
} -cleanup {
    file delete $kit
} -returnCodes error -match glob -result {kit cell sky130_fd_sc_hd__inv_1 not found*}

# The fit's configuration runs the sign-off's corners: its [[corner]] tables equal the locked ones.
proc corner_tables {path} {
    set text [zt_model::slurp $path]
    set found {}
    foreach {- body} [regexp -all -inline {\[\[corner\]\]\n((?:[a-z]+ = [^\n]*\n)+)} $text] {
        lappend found [string trim $body]
    }
    return $found
}

test fit-config-1 {signoff/model_fit.toml has the corners of the specification's limits} -body {
    set fit [corner_tables [file join $root signoff model_fit.toml]]
    set locked [corner_tables [file join $root signoff zt_comp.limits.toml]]
    list [llength $fit] [expr {$fit eq $locked}]
} -result {5 1}

test dual-config-1 {signoff/zt_dual.toml has the corners of the specification's limits} -body {
    set dual [corner_tables [file join $root signoff zt_dual.toml]]
    set locked [corner_tables [file join $root signoff zt_comp.limits.toml]]
    list [llength $dual] [expr {$dual eq $locked}]
} -result {5 1}

cleanupTests
