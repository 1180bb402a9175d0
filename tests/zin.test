# Tests of benches/zin.sp's replica of the stage-1 gate shunts: it must be the shunt network of
# the zt_preamp sheet (RSH1A, RSH1B and CM1: the same devices and sizes), or the row shunt_margin
# subtracts the wrong admittance.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc slurp {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

set sheet [slurp [file join $root xschem zt_preamp.sch]]
set deck [slurp [file join $root benches zin.sp]]

proc sheet_size {sheet name} {
    if {![regexp "name=$name (W=\\S+) (L=\\S+)" $sheet -> w l]} {error "no $name in the sheet"}
    return [list $w $l]
}

test zin-1 {the replica's resistors have RSH1A's and RSH1B's size} -body {
    set a [sheet_size $sheet RSH1A]
    set b [sheet_size $sheet RSH1B]
    regexp -line {^xrsa rm rp 0 sky130_fd_pr__res_high_po (W=\S+) (L=\S+)} $deck -> wa la
    regexp -line {^xrsb rm rn 0 sky130_fd_pr__res_high_po (W=\S+) (L=\S+)} $deck -> wb lb
    list [expr {$a eq [list $wa $la]}] [expr {$b eq [list $wb $lb]}]
} -result {1 1}

test zin-2 {the replica's bypass is CM1's size} -body {
    regexp -line {name=CM1 [^W]*(W=\S+ L=\S+)} $sheet -> cm1
    regexp -line {^xcm rm 0 sky130_fd_pr__cap_mim_m3_1 (W=\S+ L=\S+)} $deck -> rep
    expr {$cm1 eq $rep}
} -result 1

cleanupTests
