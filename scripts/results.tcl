#!/usr/bin/env tclsh
# results.tcl LOGFILE
#
# Reads what `signoff sim` printed (make typ, make corners) and prints one table:
# a row for each bench at each corner and set of parameters, a column for each
# figure that matters. A cell holds the figure as signoff printed it, 'fail' where
# the run failed, 'missing' where the bench should print the figure and did not,
# 'none' where signoff found no number, and '-' where the bench has no such figure.
# Exit 0 only when every line was read, at least one run was there, and every
# run gave every figure its bench owes. Missed limits are listed, not judged here:
# signoff's own exit status carries them (see the Makefile).
#
# ate_readout.tcl sources this file for its line reader.

namespace eval results {
    # The columns, in this order; a figure outside this list is not shown.
    variable columns {
        td10_ns td5_ns td10_obs_ns gain_db bw_mhz peak_db fin_mhz vn_uvrms
        vn_src_uvrms vos_mv re_min_ohm re_cm_ohm idd_ua ibuf_ua ipd_ua out_max_v
        start_ok t_wake_ns istart_ua margin_mv ron_ohm trip_mv
    }
    # What each bench owes (architecture, "Benches"). A bench not named here
    # shows what it printed and is owed nothing.
    variable owed {
        tpd        {td10_ns td5_ns td10_obs_ns}
        preamp_ac  {gain_db bw_mhz peak_db fin_mhz}
        noise      {vn_uvrms vn_src_uvrms}
        offset     {vos_mv}
        zin        {re_min_ohm re_cm_ohm}
        idd        {idd_ua ibuf_ua}
        ipd        {ipd_ua}
        startup    {out_max_v start_ok t_wake_ns istart_ua}
        headroom   {margin_mv}
        tg         {ron_ohm}
        ate_offset {trip_mv}
        ate_gain   {gain_db}
    }
}

# A finite number as Python writes it; Tcl alone would take nan, inf and 0x10.
proc results::is_number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {return 0}
    # Tcl reads 08 as bad octal: such a word is no number here either.
    if {[catch {expr {abs(double($text)) < Inf}} finite]} {return 0}
    return $finite
}

# One value of a bench line: a number, lo..hi, lo..hi(sigma s), or none.
proc results::is_value {text} {
    if {$text eq "none" || [is_number $text]} {return 1}
    if {[regexp {^(\S+?)\.\.([^(\s]+)(?:\(sigma (\S+)\))?$} $text -> lo hi sigma]} {
        return [expr {[is_number $lo] && [is_number $hi] && ($sigma eq "" || [is_number $sigma])}]
    }
    return 0
}

# One line of the log as a dict with its kind:
#   run    bench, where, figures (name -> text) or fault
#   row    name, status
#   banner (the closing 'Not a sign-off.' line), blank
#   bad    why (a line this script can't read, or signoff's own error)
proc results::parse_line {line} {
    set line [string trimright $line]
    if {$line eq ""} {return {kind blank}}
    if {[string match "Not a sign-off. *" $line]} {return {kind banner}}
    if {[regexp {^SIGNOFF (ERROR|FAIL)} $line]} {
        return [list kind bad why "signoff stopped: $line"]
    }
    if {[regexp {^row ([\w.+-]+), ([^:]+): } $line -> name status]} {
        return [list kind row name $name status $status]
    }
    # BENCH CORNER [NAME=VALUE ...] [mismatch]: SUMMARY
    if {![regexp {^([\w.+-]+) ([\w.+-]+)((?: [\w.]+=[^\s:,]+)*)( mismatch)?: (.+)$} \
              $line -> bench corner params mismatch summary]} {
        return [list kind bad why "not a line of signoff sim: $line"]
    }
    set where [string trim "$corner$params$mismatch"]
    set run [list kind run bench $bench where $where]
    # signoff cuts a long list short with ' and N more'.
    set more ""
    regexp {^(.*) and (\d+) more$} $summary -> summary more
    set items [split [string map {", " \x1f} $summary] \x1f]
    set figures {}
    foreach item $items {
        if {![regexp {^([A-Za-z_]\w*)=(.*)$} $item -> name value]} {
            # Not a list of figures: the run failed, and this is why.
            if {$more ne ""} {append summary " and $more more"}
            return [dict merge $run [list fault $summary]]
        }
        if {![is_value $value]} {
            return [list kind bad why "figure $name is not a number ('$value'): $line"]
        }
        dict set figures [string tolower $name] $value
    }
    return [dict merge $run [list figures $figures cut $more]]
}

# The log as {runs problems notes}; each problem is one line of text.
proc results::read_log {path} {
    variable owed
    set runs {}
    set problems {}
    set notes {}
    set stream [open $path r]
    set number 0
    while {[gets $stream line] >= 0} {
        incr number
        set record [parse_line $line]
        switch -- [dict get $record kind] {
            bad {lappend problems "line $number: [dict get $record why]"}
            row {
                set status [dict get $record status]
                if {[string match "not measured*" $status]} {
                    lappend problems "row [dict get $record name] was not measured"
                } elseif {[string match "missed*" $status]} {
                    lappend notes "row [dict get $record name]: $status"
                }
            }
            run {
                set label "[dict get $record bench] [dict get $record where]"
                if {[dict exists $record fault]} {
                    lappend problems "fail: $label: [dict get $record fault]"
                } else {
                    set figures [dict get $record figures]
                    set want [expr {[dict exists $owed [dict get $record bench]]
                                    ? [dict get $owed [dict get $record bench]] : {}}]
                    foreach name $want {
                        if {![dict exists $figures $name]} {
                            lappend problems "missing: $label printed no $name"
                        } elseif {[dict get $figures $name] eq "none"} {
                            lappend problems "none: $label gave no number for $name"
                        }
                    }
                }
                lappend runs $record
            }
        }
    }
    close $stream
    if {![llength $runs]} {
        lappend problems "no run of any bench in $path"
    }
    return [list $runs $problems $notes]
}

# The table as text: bench, where, then each column that some run fills.
proc results::table {runs} {
    variable columns
    variable owed
    set rows {}
    set used {}
    foreach run $runs {
        set bench [dict get $run bench]
        set want [expr {[dict exists $owed $bench] ? [dict get $owed $bench] : {}}]
        set cells [dict create]
        foreach name $columns {
            if {[dict exists $run fault]} {
                set cell [expr {$name in $want ? "fail" : "-"}]
            } elseif {[dict exists $run figures $name]} {
                set cell [dict get $run figures $name]
            } else {
                set cell [expr {$name in $want ? "missing" : "-"}]
            }
            if {$cell ne "-"} {dict set used $name 1}
            dict set cells $name $cell
        }
        lappend rows [list $bench [dict get $run where] $cells]
    }
    set shown {}
    foreach name $columns {
        if {[dict exists $used $name]} {lappend shown $name}
    }
    set lines [list [list bench where {*}$shown]]
    foreach row $rows {
        lassign $row bench where cells
        lappend lines [list $bench $where {*}[lmap name $shown {dict get $cells $name}]]
    }
    # Pad every column to its widest cell.
    set widths {}
    foreach line $lines {
        set i 0
        foreach cell $line {
            set w [string length $cell]
            if {$i >= [llength $widths]} {lappend widths $w} elseif {$w > [lindex $widths $i]} {lset widths $i $w}
            incr i
        }
    }
    set out {}
    foreach line $lines {
        set padded {}
        foreach cell $line width $widths {lappend padded [format %-*s $width $cell]}
        lappend out [string trimright [join $padded "  "]]
    }
    return [join $out \n]
}

proc results::main {argv} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/results.tcl LOGFILE"
        return 2
    }
    set path [lindex $argv 0]
    if {![file readable $path]} {
        puts stderr "results: no log $path"
        return 1
    }
    lassign [read_log $path] runs problems notes
    if {[llength $runs]} {puts [table $runs]}
    foreach note $notes {puts "note: $note"}
    foreach problem $problems {puts $problem}
    set failed [llength [lsearch -all $problems "fail: *"]]
    puts "[llength $runs] runs, $failed failed, [llength $problems] problems in all"
    if {[llength $problems]} {
        puts stderr "results: $path has [llength $problems] problems (listed above)"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [results::main $::argv]
}
