#!/usr/bin/env tclsh

proc fail {msg} {
    puts stderr "bench_time: $msg"
    exit 1
}

# Each run's time is the span from its command file (run.log.cmd or command.log.cmd, written as
# the run starts) to its log's last write. A run uses one core, so a bench's sum is its CPU time
# to within a second a run, as long as no more runs than cores were started at once. Returns
# {bench runs seconds longest} for each bench folder of SPEC, the longest total first.
proc bench_times {spec} {
    set out {}
    foreach bench [lsort [glob -nocomplain -types d -directory $spec *]] {
        set runs 0
        set total 0
        set longest 0
        foreach run [glob -nocomplain -types d -directory $bench *] {
            set found 0
            foreach name {run command} {
                set cmd [file join $run $name.log.cmd]
                set log [file join $run $name.log]
                if {![file exists $cmd]} continue
                if {![file exists $log]} {error "$run: $name.log.cmd without $name.log"}
                set seconds [expr {[file mtime $log] - [file mtime $cmd]}]
                if {$seconds < 0} {error "$run: its log is older than its command"}
                incr runs
                incr total $seconds
                set longest [expr {max($longest, $seconds)}]
                set found 1
            }
            if {!$found} {error "$run: no run.log.cmd or command.log.cmd"}
        }
        if {$runs == 0} {error "$bench: no run"}
        lappend out [list [file tail $bench] $runs $total $longest]
    }
    if {[llength $out] == 0} {error "$spec: no bench folder"}
    return [lsort -integer -decreasing -index 2 $out]
}

# share: a bench's part of the seconds of all benches
proc table {rows} {
    set lines [list "| bench | runs | seconds, all runs | share | longest run, s |" "|---|---:|---:|---:|---:|"]
    set sum 0
    foreach row $rows {
        incr sum [lindex $row 2]
    }
    foreach row $rows {
        lassign $row bench runs total longest
        set share [expr {$sum > 0 ? [format %.1f%% [expr {100.0 * $total / $sum}]] : "-"}]
        lappend lines "| `$bench` | $runs | $total | $share | $longest |"
    }
    lappend lines "| all | | $sum | 100% | |"
    return [join $lines \n]
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/bench_time.tcl SIGNOFF_OUT_DIR"
    exit 2
}
set dir [lindex $argv 0]
set spec [file join $dir spec]
if {![file isdirectory $spec]} {fail "no folder $spec"}

if {[catch {
    set lines [list "Benches (`[file tail $dir]`):" "" [table [bench_times $spec]]]

    # faults: the whole fault (patch, build, rerun) and its runs
    set faults [lsort [glob -nocomplain -types d -directory [file join $dir faults] *]]
    if {[llength $faults] > 0} {
        lappend lines "" "Faults:" "" "| fault | bench | runs | seconds, all runs | fault from patch to verdict, s |" "|---|---|---:|---:|---:|"
        foreach fault $faults {
            set start [file join $fault patch.log.cmd]
            set end [file join $fault run.log]
            if {![file exists $start] || ![file exists $end]} {error "$fault: no patch.log.cmd or run.log"}
            set wall [expr {[file mtime $end] - [file mtime $start]}]
            set fspec [file join $fault run spec]
            set rows [expr {[file isdirectory $fspec] ? [bench_times $fspec] : {}}]
            if {[llength $rows] == 0} {
                lappend lines "| `[file tail $fault]` | (no simulation) | 0 | 0 | $wall |"
            }
            foreach row $rows {
                lassign $row bench runs total
                lappend lines "| `[file tail $fault]` | `$bench` | $runs | $total | $wall |"
            }
        }
    }
} err]} {fail $err}
puts [join $lines \n]
