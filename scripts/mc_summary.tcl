#!/usr/bin/env tclsh
# mc_summary.tcl OUTFOLDER [SAMPLES]
#
# The offset under mismatch from one `signoff sim ... offset --samples N` run:
# signoff leaves one folder per sample, OUTFOLDER/spec/offset/WHERE_sample_K/,
# whose run.log holds the ngspice line 'vos_mv = NUMBER'. For each WHERE (corner
# and common mode) this prints every sample's vos_mv in sample order, then the
# count, the mean and the sample standard deviation (n - 1).
# Exit 1 when there is no sample folder, when a sample's log has no readable
# vos_mv, prints it more than once, or shows an ngspice error, when a WHERE has
# fewer than two samples, or (given SAMPLES) when a WHERE has another count.

set bench offset
set figure vos_mv

proc is_number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {return 0}
    if {[catch {expr {abs(double($text)) < Inf}} finite]} {return 0}
    return $finite
}

# The figure from one run.log, or an error saying why there is none.
proc read_sample {log figure} {
    if {![file readable $log]} {error "no run.log"}
    set stream [open $log r]
    set text [read $stream]
    close $stream
    if {[regexp -nocase -line {^\s*Error\M.*$} $text line]} {error "ngspice error: [string trim $line]"}
    set found [regexp -all -inline -line "^\\s*$figure\\s*=\\s*(\\S*)\\s*$" $text]
    set values [lmap {line value} $found {set value}]
    if {[llength $values] == 0} {error "no line '$figure = number'"}
    if {[llength $values] > 1} {error "$figure printed [llength $values] times"}
    set value [lindex $values 0]
    if {![is_number $value]} {error "$figure is not a number ('$value')"}
    return [expr {double($value)}]
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/mc_summary.tcl OUTFOLDER \[SAMPLES\]"
    exit 2
}
lassign $argv out expected
if {$expected ne "" && ![regexp {^[1-9][0-9]*$} $expected]} {
    puts stderr "mc_summary: SAMPLES must be a whole number (got '$expected')"
    exit 2
}

# Group the sample folders by WHERE, each group by sample number.
# A folder without _sample_ is a run without mismatch (the bench's plain rows): its trip point
# is printed as the nominal one, and it is no sample.
set groups [dict create]
set nominal {}
set problems {}
foreach folder [glob -nocomplain -type d -directory [file join $out spec $bench] *] {
    set name [file tail $folder]
    if {![regexp {^(.+)_sample_([0-9]+)$} $name -> where sample]} {
        lappend nominal [list $name $folder]
        continue
    }
    dict lappend groups $where [list [scan $sample %d] $folder]
}
if {![dict size $groups]} {
    foreach pair $nominal {puts stderr "mc_summary: [lindex $pair 0]: a run without mismatch, not a sample"}
    puts stderr "mc_summary: no sample folder in [file join $out spec $bench]"
    exit 1
}
foreach pair [lsort -index 0 $nominal] {
    lassign $pair name folder
    if {[catch {read_sample [file join $folder run.log] $figure} value]} {
        puts "$bench $name (no mismatch): no value: $value"
        lappend problems "$name (no mismatch): $value"
    } else {
        puts [format "%s %s (no mismatch): %s = %.6g mV" $bench $name $figure $value]
    }
}

foreach where [lsort [dict keys $groups]] {
    puts "$bench $where:"
    set values {}
    foreach pair [lsort -integer -index 0 [dict get $groups $where]] {
        lassign $pair sample folder
        if {[catch {read_sample [file join $folder run.log] $figure} value]} {
            puts [format "  sample %-8d %s" $sample "no value: $value"]
            lappend problems "$where sample $sample: $value"
            continue
        }
        puts [format "  sample %-8d %s = %.6g mV" $sample $figure $value]
        lappend values $value
    }
    set runs [llength [dict get $groups $where]]
    set n [llength $values]
    if {$expected ne "" && $runs != $expected} {
        lappend problems "$where: $runs sample folders, not $expected"
    }
    if {$n < $runs} {
        puts "  count $n of $runs: no mean or sigma while a sample lacks its value"
        continue
    }
    if {$n < 2} {
        puts "  count $n: too few values for a mean and sigma"
        lappend problems "$where: $n readable samples, fewer than 2"
        continue
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $n}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    set sigma [expr {sqrt($squares / ($n - 1))}]
    puts [format "  count %d, mean %.4g mV, sigma %.4g mV (n - 1)" $n $mean $sigma]
}

if {[llength $problems]} {
    foreach problem $problems {puts stderr "mc_summary: $problem"}
    exit 1
}
exit 0
