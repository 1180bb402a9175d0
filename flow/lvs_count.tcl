# lvs_count.tcl: the mismatch count of a netgen LVS run (flow/lvs.tcl), for run.sh.
#   tclsh flow/lvs_count.tcl lvs.json lvs.out
# Sums, over every circuit that netgen compared (each kit cell used and zt_ctrl itself): the
# difference in the number of devices of each class, the difference in the number of nets, the
# nets and devices netgen could not match, pins that pair with no pin or another name, and
# property errors. Prints "FIGURE lvs_mismatches = N". Fails when either file is missing, the
# top cell was not compared, or a count of 0 disagrees with netgen's own final result.
package require json

proc fail {msg} { puts stderr "lvs_count: $msg"; exit 1 }

if {$argc != 2} { fail "usage: tclsh lvs_count.tcl lvs.json lvs.out" }
lassign $argv jfile outfile
foreach f [list $jfile $outfile] {
    if {![file exists $f]} { fail "$f is missing" }
}
set fh [open $jfile r]; set data [json::json2dict [read $fh]]; close $fh
set fh [open $outfile r]; set report [read $fh]; close $fh

set total 0
set top 0
foreach entry $data {
    if {[dict exists $entry name] && [lindex [dict get $entry name] 0] eq "zt_ctrl"} { set top 1 }
    if {[dict exists $entry devices]} {
        lassign [dict get $entry devices] d1 d2
        set counts [dict create]
        foreach pair $d1 { dict set counts [lindex $pair 0] [lindex $pair 1] }
        # a class only in circuit 1 keeps its count; one only in circuit 2 counts negative
        foreach pair $d2 {
            set cls [lindex $pair 0]
            set n1 [expr {[dict exists $counts $cls] ? [dict get $counts $cls] : 0}]
            dict set counts $cls [expr {$n1 - [lindex $pair 1]}]
        }
        dict for {cls diff} $counts { incr total [expr {abs($diff)}] }
    }
    if {[dict exists $entry nets]} {
        lassign [dict get $entry nets] n1 n2
        incr total [expr {abs($n1 - $n2)}]
    }
    foreach key {badnets badelements properties} {
        if {[dict exists $entry $key]} { incr total [llength [dict get $entry $key]] }
    }
    if {[dict exists $entry pins]} {
        lassign [dict get $entry pins] p1 p2
        set n [expr {max([llength $p1], [llength $p2])}]
        for {set i 0} {$i < $n} {incr i} {
            if {[string tolower [lindex $p1 $i]] ne [string tolower [lindex $p2 $i]]} { incr total }
        }
    }
}
if {!$top} { fail "netgen did not compare zt_ctrl (see $outfile)" }
set matched [regexp {Final result:\s*Circuits match uniquely} $report]
if {$total == 0 && !$matched} {
    fail "no difference counted, yet netgen's final result is not a unique match (see $outfile)"
}
puts "FIGURE lvs_mismatches = $total"
