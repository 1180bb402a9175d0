# Tests of scripts/mc_summary.tcl on hand-written sample folders in tests/cases/mc_*.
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

# Expected figures, worked by hand: vcm 1.05 holds -1, 0, 1, 4: mean 1, squares
# 4 + 1 + 0 + 9 = 14, sigma sqrt(14/3) = 2.160. vcm 0.9: mean -0.142865, squares
# 3.81286 + 2.42551 + 0.26859 + 16.22733 = 22.73429, sigma sqrt(22.73429/3) = 2.753.
test mc-1.1 {every sample in order, then count, mean and sigma (n - 1); exit 0} {
    run mc_summary.tcl [file join $cases mc_ok]
} {0 {offset tt_vcm_0.9:
  sample 70001    vos_mv = -2.09552 mV
  sample 70002    vos_mv = -1.70027 mV
  sample 70003    vos_mv = -0.661122 mV
  sample 70004    vos_mv = 3.88545 mV
  count 4, mean -0.1429 mV, sigma 2.753 mV (n - 1)
offset tt_vcm_1.05:
  sample 70001    vos_mv = -1 mV
  sample 70002    vos_mv = 0 mV
  sample 70003    vos_mv = 1 mV
  sample 70004    vos_mv = 4 mV
  count 4, mean 1 mV, sigma 2.16 mV (n - 1)}}
test mc-1.2 {the expected count met: exit 0} {
    lindex [run mc_summary.tcl [file join $cases mc_ok] 4] 0
} 0
test mc-1.3 {samples sort as numbers: 9 before 10} {
    run mc_summary.tcl [file join $cases mc_order]
} {0 {offset tt_vcm_1.05:
  sample 9        vos_mv = 2 mV
  sample 10       vos_mv = 4 mV
  sample 11       vos_mv = 6 mV
  count 3, mean 4 mV, sigma 2 mV (n - 1)}}
test mc-2.1 {fewer folders than SAMPLES: exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_ok] 50] status out
    list $status [regexp {tt_vcm_1.05: 4 sample folders, not 50} $out]
} {1 1}
test mc-2.2 {a sample whose log has no vos_mv: exit 1, and no mean or sigma} {
    lassign [run mc_summary.tcl [file join $cases mc_missing]] status out
    list $status [regexp {tt_vcm_1.05 sample 70002: no line 'vos_mv = number'} $out] \
        [regexp {count 2 of 3: no mean or sigma} $out] [regexp {sigma [0-9]} $out]
} {1 1 1 0}
test mc-2.3 {a sample folder without run.log: exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_nolog]] status out
    list $status [regexp {sample 70003: no run.log} $out]
} {1 1}
test mc-2.4 {a sample whose log shows an ngspice error: exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_error]] status out
    list $status [regexp {sample 70002: ngspice error: Error: measure vt1 failed} $out]
} {1 1}
test mc-2.5 {vos_mv = nan: exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_nan]] status out
    list $status [regexp {sample 70002: vos_mv is not a number \('nan'\)} $out]
} {1 1}
test mc-2.6 {vos_mv printed twice in one sample: exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_twice]] status out
    list $status [regexp {sample 70002: vos_mv printed 2 times} $out]
} {1 1}
test mc-2.7 {one sample is too few for a sigma: exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_one]] status out
    list $status [regexp {1 readable samples, fewer than 2} $out]
} {1 1}
test mc-2.8 {a run without mismatch (no _sample_ folder): exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_plain]] status out
    list $status [regexp {tt_vcm_1.05: a run without mismatch, not a sample} $out]
} {1 1}
test mc-2.9 {an out folder with no offset folder: exit 1} {
    lassign [run mc_summary.tcl [file join $cases mc_none]] status out
    list $status [regexp {no sample folder} $out]
} {1 1}
test mc-2.10 {an out folder that is not there: exit 1} {
    lindex [run mc_summary.tcl [file join $cases no_such_folder]] 0
} 1
test mc-2.11 {nominal runs beside the samples: printed as no mismatch, not counted} {
    lassign [run mc_summary.tcl [file join $cases mc_mixed] 2] status out
    list $status [regexp {tt_vcm_1.05 \(no mismatch\): vos_mv = -0.0961252 mV} $out] [regexp {count 2,} $out]
} {0 1 1}
test mc-3.1 {usage: no argument, or a SAMPLES that is no number: exit 2} {
    list [lindex [run mc_summary.tcl] 0] [lindex [run mc_summary.tcl [file join $cases mc_ok] abc] 0]
} {2 2}

cleanupTests
