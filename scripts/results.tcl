#!/usr/bin/env tclsh
# ate_readout.tcl sources this file for its line reader.

namespace eval results {
    # The figures each bench owes: a run that lacks one is 'missing' and fails. A bench not
    # named here owes nothing and shows every figure it printed.
    variable owed {
        tpd        {td10_ns td5_ns td10_obs_ns}
        preamp_ac  {gain_db bw_mhz peak_db fin_mhz}
        noise      {vn_uvrms vn_src_uvrms}
        offset     {vos_mv}
        zin        {re_min_ohm re_cm_ohm}
        idd        {idd_ua ibuf_ua}
        ipd        {ipd_ua}
        startup    {out_max_v start_ok t_wake_ns istart_ua}
        uvlo       {uvlo_on_v uvlo_off_v uvlo_hys_mv iuvlo_ua iuvlo_pd_ua}
        chain      {uvlo_off_v chain_min_v uvlo_margin_mv}
        headroom   {margin_mv}
        tg         {ron_ohm}
        hyst       {vh_mv vup_mv vdn_mv}
        tpd_hys    {td10_hys_ns}
        chatter    {vn_uvrms edges_up edges_down edges_off}
        ate_offset {trip_mv}
        ate_gain   {gain_db}
        ate_hyst   {trip_up_mv trip_down_mv hys_mv}
    }
    # Shown after the owed figures when printed, owed by no run.
    variable shown {
        tpd {trip_mv}
    }
    # A figure's unit from its suffix; flags and counts have none.
    variable units {
        _ns ns _mv mV _db dB _mhz MHz _uvrms {uV rms} _ohm ohm _ua uA _v V _pct %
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
#   run    bench, where (corner, params as name value, mismatch 0|1), figures (name -> text)
#          or fault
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
    set pairs {}
    foreach item [regexp -all -inline {\S+} $params] {
        regexp {^([\w.]+)=(.*)$} $item -> name value
        lappend pairs $name $value
    }
    set run [list kind run bench $bench where $where corner $corner params $pairs \
                 mismatch [expr {$mismatch ne ""}]]
    # signoff cuts a long list short with ' and N more'.
    set more ""
    regexp {^(.*) and (\d+) more$} $summary -> summary more
    set items [split [string map {", " \x1f} $summary] \x1f]
    set figures {}
    foreach item $items {
        if {![regexp {^([A-Za-z_]\w*)=(.*)$} $item -> name value]} {
            if {[llength $figures]} {
                return [list kind bad why "a list of figures broken at '$item': $line"]
            }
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
    set seen {}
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
                if {[dict exists $seen $label]} {
                    lappend problems "line $number: $label again (first on line [dict get $seen $label])"
                }
                dict set seen $label $number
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

proc results::unit {figure} {
    variable units
    foreach {suffix unit} $units {
        if {[string match *$suffix $figure]} {return $unit}
    }
    return ""
}

# Parameters as {name value ...}: by name, then by value (numbers as numbers).
proc results::compare_params {a b} {
    foreach {name_a value_a} $a {name_b value_b} $b {
        if {$name_a eq "" || $name_b eq ""} {return [expr {($name_a ne "") - ($name_b ne "")}]}
        if {$name_a ne $name_b} {return [string compare $name_a $name_b]}
        if {[is_number $value_a] && [is_number $value_b]} {
            if {$value_a != $value_b} {return [expr {$value_a < $value_b ? -1 : 1}]}
        } elseif {$value_a ne $value_b} {
            return [string compare $value_a $value_b]
        }
    }
    return 0
}

proc results::compare_runs {a b} {
    set order [compare_params [dict get $a params] [dict get $b params]]
    if {$order != 0} {return $order}
    return [expr {[dict get $a mismatch] - [dict get $b mismatch]}]
}

# Corners keep the order of the log, which is the configuration's; the parameters within a
# corner are sorted, because runs of later rows come after those of earlier ones.
proc results::order {runs} {
    set corners {}
    foreach run $runs {dict lappend corners [dict get $run corner] $run}
    set ordered {}
    dict for {corner group} $corners {
        lappend ordered {*}[lsort -command results::compare_runs $group]
    }
    return $ordered
}

# One bench's table: a row for each run, a column for each figure with its unit below.
proc results::table {bench runs} {
    variable owed
    variable shown
    set want [expr {[dict exists $owed $bench] ? [dict get $owed $bench] : {}}]

    # columns
    if {[dict exists $owed $bench]} {
        set candidates [concat $want [expr {[dict exists $shown $bench] ? [dict get $shown $bench] : {}}]]
    } else {
        set candidates {}
        foreach run $runs {
            if {![dict exists $run figures]} continue
            foreach name [dict keys [dict get $run figures]] {
                if {$name ni $candidates} {lappend candidates $name}
            }
        }
    }
    set columns {}
    foreach name $candidates {
        set printed 0
        foreach run $runs {
            if {[dict exists $run figures $name]} {set printed 1}
        }
        if {($printed || $name in $want) && $name ni $columns} {lappend columns $name}
    }
    # A bench that printed no figure still shows each run's 'fail'.
    if {![llength $columns]} {set columns {figures}}

    # cells
    set lines [list [list run {*}$columns]]
    set units [lmap name $columns {unit $name}]
    if {[string trim [join $units ""]] ne ""} {lappend lines [list "" {*}$units]}
    foreach run [order $runs] {
        set cells [list [dict get $run where]]
        foreach name $columns {
            if {[dict exists $run fault]} {
                lappend cells fail
            } elseif {[dict exists $run figures $name]} {
                lappend cells [dict get $run figures $name]
            } else {
                lappend cells [expr {$name in $want ? "missing" : "-"}]
            }
        }
        lappend lines $cells
    }

    # padding
    set widths [lrepeat [llength [lindex $lines 0]] 0]
    foreach line $lines {
        set i 0
        foreach cell $line {
            if {[string length $cell] > [lindex $widths $i]} {lset widths $i [string length $cell]}
            incr i
        }
    }
    set out [list $bench]
    foreach line $lines {
        set padded [lmap cell $line width $widths {format %-*s $width $cell}]
        lappend out [string trimright "  [join $padded "  "]"]
    }
    return [join $out \n]
}

# Every bench's table, the benches in the order of the log.
proc results::tables {runs} {
    set benches {}
    foreach run $runs {dict lappend benches [dict get $run bench] $run}
    set out {}
    dict for {bench group} $benches {lappend out [table $bench $group]}
    return [join $out \n\n]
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
    if {[llength $runs]} {puts [tables $runs]\n}

    # Missed rows are noted, not failed: signoff's own exit status carries them in the Makefile.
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
