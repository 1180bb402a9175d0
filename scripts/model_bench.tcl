#!/usr/bin/env tclsh
# model_bench.tcl fit|check: the model bench, run by signoff once a corner (command bench).
#
# Both modes simulate the transistors at the corner signoff gives: benches/model_tr.sp (trip
# point, 100 mV steps ending 2, 5, 10, 20 and 50 mV past it, ramps at 0.1, 1 and 0.05 mV/ns) and benches/model_wake.sp (ATEST in gain test, the wake-up), each behind
# $SIGNOFF_HEADER, $SIGNOFF_NETLIST (the leaf blocks, the drawn core extracted), the kit's
# standard cells, spice/zt_ctrl.spice and spice/zt_comp.spice; and print the transistors' figures.
# check also runs the model (model/zt_comp.sv) with the committed parameters of the corner,
# model/params/$SIGNOFF_CORNER.svh, on the same stimuli in Icarus (model/tb_zt_comp_check.sv),
# and prints err10_pct (the model's 10 mV delay against the transistors', the worse edge),
# ramp_err_pct (the same for the trip error on the ramp) and both sides' figures.
# The committed parameters are judged, never a fit made in this run (review PL-4).
# Works in $SIGNOFF_DIR; writes nothing that another bench reads. Exits 1 when a simulation
# fails or a figure can't be read.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_lib.tcl]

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
    set deck "* $name at corner $::corner (written by scripts/model_bench.tcl)\n"
    append deck ".include $header\n.include $netlist\n.include [file join $dir kitcells.spice]\n"
    append deck ".include [file join $root spice zt_ctrl.spice]\n.include [file join $root spice zt_comp.spice]\n"
    append deck $body
    write_file [file join $dir $name.sp] $deck
    if {[catch {exec ngspice -b [file join $dir $name.sp] > [file join $dir $name.log] 2>@1} err]} {
        fail "ngspice $name failed: $err (see [file join $dir $name.log])"
    }
    return [zt_model::slurp [file join $dir $name.log]]
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {fit check}} {
    puts stderr "usage: tclsh scripts/model_bench.tcl fit|check"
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

# ---- the transistors ----
set trtext   [run_deck model_tr   [zt_model::slurp [file join $root benches model_tr.sp]]]
set waketext [run_deck model_wake [zt_model::slurp [file join $root benches model_wake.sp]]]
if {[catch {zt_model::read_transistors $trtext $waketext} tr]} {fail $tr}

puts [format "tr_trip_mv = %.6g" [dict get $tr trip_mv]]
foreach v $zt_model::vods {
    foreach edge {rise fall} {puts [format "tr_td${v}_${edge}_ns = %.6g" [dict get $tr $edge,$v]]}
}
foreach key {ramp fastramp slowramp} {
    foreach edge {rise fall} {puts [format "tr_${key}_${edge}_mv = %.6g" [dict get $tr ${key}_${edge}_mv]]}
}
foreach key {atest_gain_db atest_cm_v atest_max_v} {puts [format "$key = %.6g" [dict get $tr $key]]}
puts [format "tr_twake_ns = %.6g" [dict get $tr wake_ns]]
if {$mode eq "fit"} {exit 0}

# ---- the model, with the committed parameters of this corner ----
set params [file join $root model params $corner.svh]
if {![file readable $params]} {fail "no committed parameters for corner $corner ($params)"}
set sim [file join $dir model_check.vvp]
if {[catch {exec iverilog -g2012 -I [file join $root model] -o $sim $params \
        [file join $root model zt_comp.sv] [file join $root model tb_zt_comp_check.sv] 2>@1} err]} {
    fail "iverilog: $err"
}
if {[catch {exec vvp -n $sim > [file join $dir model_check.log] 2>@1} err]} {
    fail "vvp: $err (see [file join $dir model_check.log])"
}
if {[catch {zt_model::read_model [zt_model::slurp [file join $dir model_check.log]]} md]} {fail $md}
if {[catch {zt_model::check_figures $tr $md} figures]} {fail $figures}
foreach {name value} $figures {puts [format "%s = %.6g" $name $value]}
