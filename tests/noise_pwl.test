# Tests of scripts/noise_pwl.tcl: the committed noise source is what the generator writes.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

test noise_pwl-1.1 {benches/chatter_noise.spice is the generator's output, byte for byte} {
    close [file tempfile out chatter_noise.spice]
    exec [info nameofexecutable] [file join $root scripts noise_pwl.tcl] $out
    set same [expr {[slurp $out] eq [slurp [file join $root benches chatter_noise.spice]]}]
    file delete $out
    set same
} 1

test noise_pwl-1.2 {2001 samples, 1 ns apart, of about unit rms and zero mean} {
    set text [slurp [file join $root benches chatter_noise.spice]]
    set values [lmap {all t x} [regexp -all -inline {(\d+)n (-?[0-9.]+)} $text] {set x}]
    set times [lmap {all t x} [regexp -all -inline {(\d+)n (-?[0-9.]+)} $text] {set t}]
    set sum 0.0
    set squares 0.0
    foreach x $values {set sum [expr {$sum + $x}]; set squares [expr {$squares + $x*$x}]}
    set n [llength $values]
    list $n [lindex $times 0] [lindex $times end] [expr {abs($sum/$n) < 0.05}] \
        [expr {abs(sqrt($squares/$n) - 1.0) < 0.05}]
} {2001 0 2000 1 1}

cleanupTests
