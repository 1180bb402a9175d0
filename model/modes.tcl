#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {msg} {
    puts stderr "model_modes: $msg"
    exit 1
}

if {[llength $argv] == 1} {
    set dir [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    fail "no work folder (SIGNOFF_DIR unset and no argument)"
}
file mkdir $dir
set sim [file join $dir model_modes.vvp]
set log [file join $dir model_modes.log]
if {[catch {exec iverilog -g2012 -I [file join $root model] -o $sim \
        [file join $root model params tt.svh] [file join $root model zt_comp.sv] \
        [file join $root model tb_zt_comp_modes.sv] 2>@1} err]} {
    fail "iverilog: $err"
}
if {[catch {exec vvp -n $sim > $log 2>@1} err]} {fail "vvp: $err (see $log)"}
set f [open $log r]
set text [read $f]
close $f

set ok [regexp -all -line {^mt ok } $text]
set bad [regexp -all -line {^mt FAIL } $text]
if {![regexp -line {^mt failures=(\d+) checks=(\d+)$} $text -> failures checks]} {
    fail "no line 'mt failures=N checks=M' (see $log)"
}
if {$failures != $bad || $checks != $ok + $bad} {
    fail "the summary ($failures of $checks) disagrees with the ok and FAIL lines ($ok, $bad)"
}
if {![regexp -line {^mt noise fine_uv=([0-9.]+) coarse_uv=([0-9.]+)$} $text -> fine coarse]} {
    fail "no line 'mt noise fine_uv=... coarse_uv=...' (see $log)"
}
if {$fine <= 0} {fail "no noise at ATEST ($fine uV)"}
foreach line [split $text \n] {
    if {[string match "mt FAIL *" $line]} {puts stderr $line}
}
puts "mode_failures = $failures"
puts "mode_checks = $checks"
puts "noise_fine_uv = $fine"
puts "noise_coarse_uv = $coarse"
puts [format "noise_rate_pct = %.4g" [expr {abs($fine - $coarse) / $fine * 100.0}]]
