#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model lib.tcl]

proc fail {msg} {
    puts stderr "model_bench: $msg"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {fail "$name is not set (run by signoff)"}
    return $::env($name)
}

proc write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# one ngspice run of a deck body behind the corner's models and the cells; its log's text
proc run_deck {name body} {
    global root dir header netlist
    set deck "* $name at corner $::corner (written by model/bench.tcl)\n"
    append deck ".include $header\n.include $netlist\n.include [file join $dir kitcells.spice]\n"
    append deck ".include [file join $root spice zt_ctrl.spice]\n.include [file join $root spice zt_chan.spice]\n"
    append deck ".include [file join $root spice zt_comp.spice]\n"
    append deck $body
    write_file [file join $dir $name.sp] $deck
    if {[catch {exec ngspice -b [file join $dir $name.sp] > [file join $dir $name.log] 2>@1} err]} {
        fail "ngspice $name failed: $err (see [file join $dir $name.log])"
    }
    return [zt_model::slurp [file join $dir $name.log]]
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {fit check}} {
    puts stderr "usage: tclsh model/bench.tcl fit|check"
    exit 2
}
set mode [lindex $argv 0]
set dir     [need_env SIGNOFF_DIR]
set header  [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set corner  [need_env SIGNOFF_CORNER]
set pdk     [need_env PDK_ROOT]

if {[catch {
    set kitfile [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set ctrl [zt_model::slurp [file join $root spice zt_ctrl.spice]]
    write_file [file join $dir kitcells.spice] [zt_model::kit_cells $kitfile {sky130_fd_sc_hd__buf_2} $ctrl]
} err]} {fail $err}

# ---- check: the transistors' 10 mV steps, 0.1 mV/ns ramp and hysteresis at code 11 ----
if {$mode eq "check"} {
    set text [run_deck model_check [zt_model::slurp [file join $root benches model_check.sp]]]
    if {[catch {zt_model::read_check $text} tr]} {fail $tr}

    # benches/hyst.sp's two operating points. Its includes of spice/ are dropped because run_deck
    # writes them, and the code's parameters follow the deck's own, as in the sign-off's decks,
    # because ngspice keeps the last .param of a name.
    set deck [zt_model::slurp [file join $root benches hyst.sp]]
    set n [regsub -all -line {^\.include spice/zt_(ctrl|chan|comp)\.spice\s*$} $deck "" deck]
    if {$n != 3} {fail "benches/hyst.sp: expected its three includes of spice/, found $n"}
    set code ".param hys1=1 hys0=1 vcm=$zt_model::hyst_vcm\n.end"
    if {[regsub -line {^\.end\s*$} $deck $code deck] != 1} {fail "benches/hyst.sp: no .end line"}
    set text [run_deck model_hyst $deck]
    if {[catch {zt_model::read_hyst $text "model_hyst"} vh]} {fail $vh}
    dict set tr hyst_mv $vh
}

# ---- fit: the transistors' steps (after earlier input, settled, held), ramps, ATEST and wake-up ----
if {$mode eq "fit"} {
    set trtext   [run_deck model_tr   [zt_model::slurp [file join $root benches model_tr.sp]]]
    set waketext [run_deck model_wake [zt_model::slurp [file join $root benches model_wake.sp]]]
    if {[catch {zt_model::read_transistors $trtext $waketext} tr]} {fail $tr}

    puts [format "tr_trip_mv = %.6g" [dict get $tr trip_mv]]
    foreach v $zt_model::vods {
        foreach edge {rise fall} {
            puts [format "tr_td${v}_${edge}_ns = %.6g" [dict get $tr $edge,$v]]
            puts [format "tr_settled_td${v}_${edge}_ns = %.6g" [dict get $tr settled_$edge,$v]]
            puts [format "tr_held_td${v}_${edge}_ns = %.6g" [dict get $tr held_$edge,$v]]
        }
    }
    foreach key {ramp fastramp slowramp} {
        foreach edge {rise fall} {puts [format "tr_${key}_${edge}_mv = %.6g" [dict get $tr ${key}_${edge}_mv]]}
    }
    foreach key {atest_gain_db atest_cm_v atest_max_v} {puts [format "$key = %.6g" [dict get $tr $key]]}
    puts [format "tr_twake_ns = %.6g" [dict get $tr wake_ns]]
    exit 0
}

# ---- the model, with the committed parameters of this corner ----
set params [file join $root model params $corner.svh]
if {![file readable $params]} {fail "no committed parameters for corner $corner ($params)"}
set sim [file join $dir model_sim.vvp]
if {[catch {exec iverilog -g2012 -I [file join $root model] -o $sim $params \
        [file join $root model zt_comp.sv] [file join $root model tb_zt_comp_check.sv] 2>@1} err]} {
    fail "iverilog: $err"
}
if {[catch {exec vvp -n $sim > [file join $dir model_sim.log] 2>@1} err]} {
    fail "vvp: $err (see [file join $dir model_sim.log])"
}
if {[catch {zt_model::read_model [zt_model::slurp [file join $dir model_sim.log]]} md]} {fail $md}
if {[catch {zt_model::check_figures $tr $md} figures]} {fail $figures}
foreach {name value} $figures {puts [format "%s = %.6g" $name $value]}
