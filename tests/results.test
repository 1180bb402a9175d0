# Tests of scripts/results.tcl on the hand-written logs in tests/data, which copy
# the line formats of `signoff sim` (some figures in them are made up).
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set data [file join $root tests data]
source [file join $root scripts results.tcl]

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

# The cells, as a list, of the table line that starts with this bench and where.
proc cells {output bench where} {
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [llength [concat $bench $where]]
        if {[lrange $words 0 $head-1] eq [concat $bench $where]} {return [lrange $words $head end]}
    }
    return "no such line"
}

test results-1.1 {is_number takes what Python's %g prints} {
    lmap word {1.7797 -8.9739e-05 1e-05 0 24 4.862e+08} {results::is_number $word}
} {1 1 1 1 1 1}
test results-1.2 {is_number refuses nan, inf, overflow, octal look-alikes and words} {
    lmap word {nan inf -inf 1e400 08 0x10 abc {} none 1..2} {results::is_number $word}
} {0 0 0 0 0 0 0 0 0 0}

test results-2.1 {a bench line gives its bench, where and figures} {
    set r [results::parse_line {tpd tt vcm=1.05: vt0=-0.0005, vta=-8.9739e-05, trip_mv=-0.089739, td10_ns=1.7797, td5_ns=2.0149, td10_obs_ns=1.982}]
    list [dict get $r kind] [dict get $r bench] [dict get $r where] [dict get $r figures td10_ns] [dict get $r figures td10_obs_ns]
} {run tpd {tt vcm=1.05} 1.7797 1.982}
test results-2.2 {two parameters stay in where} {
    dict get [results::parse_line {preamp_ac ss_hot vcm=0.9 vdd=1.62: gain_db=24.151, bw_mhz=411.83, peak_db=1e-05, fin_mhz=475.58}] where
} {ss_hot vcm=0.9 vdd=1.62}
test results-2.3 {a failed run carries its fault and no figures} {
    set r [results::parse_line {zin ff_cold vcm=1.05: ngspice: Error: no such vector re_p1; see build/x/run.log}]
    list [dict get $r kind] [dict exists $r figures] [dict get $r fault]
} {run 0 {ngspice: Error: no such vector re_p1; see build/x/run.log}}
test results-2.4 {a mismatch line keeps its range and sigma} {
    set r [results::parse_line {offset tt vcm=1.05 mismatch: vt0=-0.0042916..0.0045(sigma 0.00201), vos_mv=-4.1281..4.4437(sigma 2.09)}]
    list [dict get $r where] [dict get $r figures vos_mv]
} [list {tt vcm=1.05 mismatch} {-4.1281..4.4437(sigma 2.09)}]
test results-2.5 {row, banner and blank lines are known} {
    lmap line {
        {row delay_10mv, met on the schematic: 1.77968 ns (at most 6) at tt vcm=1.05}
        {Not a sign-off. Schematic of zt_bias; runs in build/signoff/typ/spec}
        {}
    } {dict get [results::parse_line $line] kind}
} {row banner blank}
test results-2.6 {a line of no known form is bad} {
    lmap line {{tpd tt vcm=1.2 td10_ns=1.75} {Traceback (most recent call last):} {tpd tt vcm=1.05: }} {
        dict get [results::parse_line $line] kind
    }
} {bad bad bad}
test results-2.7 {a figure that is no number makes the line bad} {
    dict get [results::parse_line {preamp_ac tt: gain_db=abc, bw_mhz=411.83}] kind
} bad

test results-2.8 {some samples of a mismatch group failed: a fault} {
    set r [results::parse_line {offset tt vcm=1.05 mismatch: 2 of 50 runs failed: ngspice: Error: x; see build/signoff/mc/spec/offset/tt_vcm_1.05_sample_70007/run.log}]
    list [dict get $r where] [string match "2 of 50 runs failed: ngspice: Error: x; see *" [dict get $r fault]]
} {{tt vcm=1.05 mismatch} 1}
test results-3.1 {every bench at typical: exit 0} {
    lindex [run results.tcl [file join $data typ_ok.log]] 0
} 0
test results-3.2 {the header holds the columns that the log fills, in order} {
    regexp -all -inline {\S+} [lindex [split [lindex [run results.tcl [file join $data typ_ok.log]] 1] \n] 0]
} [list bench where td10_ns td5_ns td10_obs_ns gain_db bw_mhz peak_db fin_mhz vn_uvrms vn_src_uvrms vos_mv re_min_ohm re_cm_ohm idd_ua ibuf_ua ipd_ua out_max_v start_ok t_wake_ns istart_ua margin_mv ron_ohm trip_mv]
test results-3.3 {a run's figures land in its columns, '-' elsewhere} {
    set out [lindex [run results.tcl [file join $data typ_ok.log]] 1]
    cells $out tpd {tt vcm=1.05}
} [list 1.7797 2.0149 1.982 {*}[lrepeat 18 -] -0.089739]
test results-3.4 {one row per bench, corner and parameter set} {
    set out [lindex [run results.tcl [file join $data typ_ok.log]] 1]
    list [regexp -line {^preamp_ac\s+tt vcm=1.05 vdd=1.62\s+-\s+-\s+-\s+23.921\s+473.04\s+0.0492\s+533.11\s} $out] \
        [regexp -line {^12 runs, 0 failed, 0 problems in all$} $out]
} {1 1}

test results-4.1 {a failed run: exit 1} {
    lindex [run results.tcl [file join $data typ_failed.log]] 0
} 1
test results-4.2 {a failed run shows 'fail' in its bench's columns and says why} {
    set out [lindex [run results.tcl [file join $data typ_failed.log]] 1]
    list [cells $out zin {ff_cold vcm=1.05}] \
        [regexp -line {^fail: zin ff_cold vcm=1.05: ngspice: Error: no such vector re_p1; see } $out] \
        [regexp -line {^row gate_re was not measured$} $out] \
        [regexp -line {^3 runs, 1 failed, 2 problems in all$} $out]
} [list {- - - fail fail -} 1 1 1]
test results-4.3 {an unparsable line: exit 1, with its number} {
    lassign [run results.tcl [file join $data unparsable.log]] status out
    list $status [regexp -line {^line 2: not a line of signoff sim: tpd tt vcm=1.2 td10_ns=1.75$} $out]
} {1 1}
test results-4.4 {an empty log: exit 1} {
    lassign [run results.tcl [file join $data empty.log]] status out
    list $status [regexp {no run of any bench} $out]
} {1 1}
test results-4.5 {a log that is not there: exit 1} {
    lassign [run results.tcl [file join $data no_such.log]] status out
    list $status [regexp {no log} $out]
} {1 1}
test results-4.6 {no argument: usage, exit 2} {
    lindex [run results.tcl] 0
} 2
test results-4.7 {a figure that the bench owes and did not print: 'missing', exit 1} {
    lassign [run results.tcl [file join $data missing_figure.log]] status out
    list $status [regexp -line {^missing: tpd tt vcm=1.05 printed no td5_ns$} $out] \
        [regexp -line {^tpd\s+tt vcm=1.05\s+1.7797\s+missing\s+1.982} $out]
} {1 1 1}
test results-4.8 {a figure signoff printed as none: exit 1} {
    lassign [run results.tcl [file join $data none_figure.log]] status out
    list $status [regexp -line {^none: noise ss_hot vcm=0.9 gave no number for vn_uvrms$} $out]
} {1 1}
test results-4.9 {figures that are words or nan: each line is bad, exit 1} {
    lassign [run results.tcl [file join $data bad_number.log]] status out
    list $status [regexp -line {^line 1: figure gain_db is not a number \('abc'\)} $out] \
        [regexp -line {^line 2: figure gain_db is not a number \('nan'\)} $out]
} {1 1 1}
test results-4.10 {signoff's own error line: exit 1} {
    lassign [run results.tcl [file join $data signoff_error.log]] status out
    list $status [regexp -line {^line 1: signoff stopped: SIGNOFF ERROR: there is no bench tgx} $out]
} {1 1}
test results-4.11 {a list cut short that hides an owed figure: missing, exit 1} {
    lassign [run results.tcl [file join $data cut.log]] status out
    list $status [regexp -line {^missing: tg tt printed no ron_ohm$} $out]
} {1 1}

test results-5.1 {a mismatch summary: its range is shown, exit 0} {
    lassign [run results.tcl [file join $data mismatch.log]] status out
    list $status [regexp -line {^offset\s+tt vcm=1.05 mismatch\s+-4.1281..4.4437\(sigma 2.09\)$} $out]
} {0 1}
test results-5.2 {a missed limit is noted, not failed here (signoff's exit status carries it)} {
    lassign [run results.tcl [file join $data missed_row.log]] status out
    list $status [regexp -line {^note: row gate_re: missed on the schematic$} $out]
} {0 1}

cleanupTests
