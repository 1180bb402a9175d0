# Tests of scripts/bench_time.tcl on run folders made here, with their files' times set.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

proc run_script {dir} {
    set command [list [info nameofexecutable] [file join $::root scripts bench_time.tcl] $dir]
    if {[catch {exec {*}$command 2>@1} output options]} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list 1 $output]
    }
    return [list 0 $output]
}

# One run folder: its command file at START, its log at END (seconds).
proc make_run {dir name start end} {
    file mkdir $dir
    foreach {file time} [list $name.log.cmd $start $name.log $end] {
        set f [open [file join $dir $file] w]
        puts $f "made-up"
        close $f
        file mtime [file join $dir $file] $time
    }
}

proc fresh {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $base bench_time_test_[pid]]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

set t0 1700000000

test bench_time-1 {sums, longest and the order by total} -body {
    set dir [fresh]
    make_run [file join $dir spec offset tt_vcm_0.9] run $t0 [expr {$t0 + 3}]
    make_run [file join $dir spec offset tt_vcm_1.2] run $t0 [expr {$t0 + 5}]
    make_run [file join $dir spec model tt] command $t0 [expr {$t0 + 40}]
    lassign [run_script $dir] status out
    list $status [regexp -all -inline -line {^\| `\w+` .*$} $out] [regexp -inline -line {^\| all .*$} $out]
} -result {0 {{| `model` | 1 | 40 | 83.3% | 40 |} {| `offset` | 2 | 8 | 16.7% | 5 |}} {{| all | | 48 | 100% | |}}}

test bench_time-2 {the order does not follow the names} -body {
    set dir [fresh]
    make_run [file join $dir spec aaa tt] run $t0 [expr {$t0 + 1}]
    make_run [file join $dir spec zzz tt] run $t0 [expr {$t0 + 9}]
    lassign [run_script $dir] status out
    list $status [regexp -all -inline -line {^\| `\w+`} $out]
} -result {0 {{| `zzz`} {| `aaa`}}}

test bench_time-3 {a fault's runs and its whole time} -body {
    set dir [fresh]
    make_run [file join $dir spec tpd tt] run $t0 [expr {$t0 + 2}]
    make_run [file join $dir faults slip] patch $t0 [expr {$t0 + 1}]
    make_run [file join $dir faults slip] run [expr {$t0 + 1}] [expr {$t0 + 70}]
    make_run [file join $dir faults slip run spec model tt] command [expr {$t0 + 5}] [expr {$t0 + 65}]
    lassign [run_script $dir] status out
    list $status [regexp -inline -line {^\| `slip` .*$} $out]
} -result {0 {{| `slip` | `model` | 1 | 60 | 70 |}}}

test bench_time-4 {a run without its log fails} -body {
    set dir [fresh]
    make_run [file join $dir spec tpd tt] run $t0 [expr {$t0 + 2}]
    file delete [file join $dir spec tpd tt run.log]
    run_script $dir
} -match glob -result {1 {bench_time: *tt: run.log.cmd without run.log}}

test bench_time-5 {a log older than its command fails} -body {
    set dir [fresh]
    make_run [file join $dir spec tpd tt] run $t0 [expr {$t0 - 2}]
    run_script $dir
} -match glob -result {1 {bench_time: *its log is older than its command}}

test bench_time-6 {a folder with no spec fails} -body {
    run_script [fresh]
} -match glob -result {1 {bench_time: no folder *spec}}

file delete -force [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] bench_time_test_[pid]]
cleanupTests
