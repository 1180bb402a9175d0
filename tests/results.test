# Tests of scripts/results.tcl on the hand-written logs in tests/cases, which copy
# the line formats of `signoff sim` (some figures in them are made up).
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts results.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                 "zinc-trip-results-test-[pid]"]
file delete -force $scratch
file mkdir $scratch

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

# A log of these lines in the scratch folder: its path.
proc log_of {name lines} {
    set path [file join $::scratch $name]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    return $path
}

proc lines_of {path} {
    set stream [open $path r]
    set text [read -nonewline $stream]
    close $stream
    return [split $text \n]
}

# The text of a bench's table: its heading and the lines up to the next blank one.
proc block {output bench} {
    set lines [split $output \n]
    set start [lsearch -exact $lines $bench]
    if {$start < 0} {return "no table $bench"}
    set end [lsearch -exact [lrange $lines $start end] ""]
    return [join [lrange $lines $start [expr {$end < 0 ? "end" : $start + $end - 1}]] \n]
}

# The cells of a bench's table line that starts with this run (two or more spaces part them).
proc cells {output bench where} {
    foreach line [lrange [split [block $output $bench] \n] 1 end] {
        set words [regexp -all -inline {\S+(?: \S+)*} [string trim $line]]
        if {[lindex $words 0] eq $where} {return [lrange $words 1 end]}
    }
    return "no such line"
}

# The runs of a bench's table, in order.
proc runs_of {output bench} {
    lmap line [lrange [split [block $output $bench] \n] 3 end] {
        lindex [regexp -all -inline {\S+(?: \S+)*} [string trim $line]] 0
    }
}

# The benches' headings, in order.
proc headings {output} {
    regexp -all -inline -line {^[a-z]\w*$} $output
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
test results-2.2 {two parameters stay in where, and apart as name and value} {
    set r [results::parse_line {preamp_ac ss_hot vcm=0.9 vdd=1.62: gain_db=24.151, bw_mhz=411.83, peak_db=1e-05, fin_mhz=475.58}]
    list [dict get $r where] [dict get $r corner] [dict get $r params] [dict get $r mismatch]
} {{ss_hot vcm=0.9 vdd=1.62} ss_hot {vcm 0.9 vdd 1.62} 0}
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
    lindex [run results.tcl [file join $cases typ_ok.log]] 0
} 0
test results-3.2 {a bench's table: its heading, its figures over their units, a row a run} {
    block [lindex [run results.tcl [file join $cases typ_ok.log]] 1] tpd
} {tpd
  run          td10_ns  td5_ns  td10_obs_ns  trip_mv
               ns       ns      ns           mV
  tt vcm=0.9   1.8112   2.0511  2.0043       -0.091
  tt vcm=1.05  1.7797   2.0149  1.982        -0.089739}
test results-3.3 {one table a bench, in the order of the log} {
    headings [lindex [run results.tcl [file join $cases typ_ok.log]] 1]
} {tpd preamp_ac noise offset zin idd ipd startup headroom tg}
test results-3.4 {each table has its bench's own columns; a flag has no unit} {
    block [lindex [run results.tcl [file join $cases typ_ok.log]] 1] startup
} {startup
  run  out_max_v  start_ok  t_wake_ns  istart_ua
       V                    ns         uA
  tt   0.012      1         212.5      0.08}
test results-3.5 {two parameters stay in the run; the helper figures are left out} {
    set out [lindex [run results.tcl [file join $cases typ_ok.log]] 1]
    list [cells $out preamp_ac {tt vcm=1.05 vdd=1.62}] [lindex [split [block $out noise] \n] 2] \
        [regexp {\m(vt0|vta|vt1|hmax|fbw|gin|fin|r_inp_ohm)\M} $out] \
        [regexp -line {^12 runs, 0 failed, 0 problems in all$} $out]
} {{23.921 473.04 0.0492 533.11} {               uV rms    uV rms} 0 1}
test results-3.6 {the unit of each suffix, none for a flag or a count} {
    lmap figure {td10_ns trip_mv gain_db bw_mhz vn_uvrms ron_ohm idd_ua out_max_v err10_pct start_ok samples} {
        results::unit $figure
    }
} {ns mV dB MHz {uV rms} ohm uA V % {} {}}
test results-3.7 {a bench owed nothing shows every figure it printed, in order} {
    set path [log_of extra.log {{model tt: err10_pct=4.2, ramp_err_pct=3.1, md_trip_mv=-0.096}}]
    block [lindex [run results.tcl $path] 1] model
} {model
  run  err10_pct  ramp_err_pct  md_trip_mv
       %          %             mV
  tt   4.2        3.1           -0.096}

test results-4.1 {a failed run: exit 1} {
    lindex [run results.tcl [file join $cases typ_failed.log]] 0
} 1
test results-4.2 {a failed run shows 'fail' in its bench's columns and says why} {
    set out [lindex [run results.tcl [file join $cases typ_failed.log]] 1]
    list [cells $out zin {ff_cold vcm=1.05}] \
        [regexp -line {^fail: zin ff_cold vcm=1.05: ngspice: Error: no such vector re_p1; see } $out] \
        [regexp -line {^row gate_re was not measured$} $out] \
        [regexp -line {^3 runs, 1 failed, 2 problems in all$} $out]
} [list {fail fail} 1 1 1]
test results-4.3 {an unparsable line: exit 1, with its number} {
    lassign [run results.tcl [file join $cases unparsable.log]] status out
    list $status [regexp -line {^line 2: not a line of signoff sim: tpd tt vcm=1.2 td10_ns=1.75$} $out]
} {1 1}
test results-4.4 {an empty log: exit 1} {
    lassign [run results.tcl [file join $cases empty.log]] status out
    list $status [regexp {no run of any bench} $out]
} {1 1}
test results-4.5 {a log that is not there: exit 1} {
    lassign [run results.tcl [file join $cases no_such.log]] status out
    list $status [regexp {no log} $out]
} {1 1}
test results-4.6 {no argument: usage, exit 2} {
    lindex [run results.tcl] 0
} 2
test results-4.7 {a figure that the bench owes and did not print: 'missing', exit 1} {
    lassign [run results.tcl [file join $cases missing_figure.log]] status out
    list $status [regexp -line {^missing: tpd tt vcm=1.05 printed no td5_ns$} $out] \
        [cells $out tpd {tt vcm=1.05}]
} {1 1 {1.7797 missing 1.982 -0.089739}}
test results-4.8 {a figure signoff printed as none: exit 1} {
    lassign [run results.tcl [file join $cases none_figure.log]] status out
    list $status [regexp -line {^none: noise ss_hot vcm=0.9 gave no number for vn_uvrms$} $out]
} {1 1}
test results-4.9 {figures that are words or nan: each line is bad, exit 1} {
    lassign [run results.tcl [file join $cases bad_number.log]] status out
    list $status [regexp -line {^line 1: figure gain_db is not a number \('abc'\)} $out] \
        [regexp -line {^line 2: figure gain_db is not a number \('nan'\)} $out]
} {1 1 1}
test results-4.10 {signoff's own error line: exit 1} {
    lassign [run results.tcl [file join $cases signoff_error.log]] status out
    list $status [regexp -line {^line 1: signoff stopped: SIGNOFF ERROR: there is no bench tgx} $out]
} {1 1}
test results-4.11 {a list cut short that hides an owed figure: missing, exit 1} {
    lassign [run results.tcl [file join $cases cut.log]] status out
    list $status [regexp -line {^missing: tg tt printed no ron_ohm$} $out]
} {1 1}

test results-4.12 {a line cut inside its list of figures: bad, not a failed run; exit 1} {
    set path [log_of broken.log {{tpd tt vcm=1.05: vt0=-0.0005, td10_ns=1.7797, td5_}}]
    lassign [run results.tcl $path] status out
    list $status [regexp -line {^line 1: a list of figures broken at 'td5_': } $out] [regexp {\nfail: } $out]
} {1 1 0}
test results-4.13 {the same run twice: exit 1, naming both lines} {
    set lines [lines_of [file join $cases typ_ok.log]]
    set path [log_of twice.log [linsert $lines 3 [lindex $lines 1]]]
    lassign [run results.tcl $path] status out
    list $status [regexp -line {^line 4: tpd tt vcm=1.05 again \(first on line 2\)$} $out]
} {1 1}
test results-4.14 {a bench that printed no figure at all still shows its failed run} {
    set path [log_of nofigure.log {{model tt: model_bench: vvp: no output; see build/x/command.log}}]
    lassign [run results.tcl $path] status out
    list $status [block $out model]
} {1 {model
  run  figures
  tt   fail}}

test results-5.1 {a mismatch summary: its range is shown, exit 0} {
    lassign [run results.tcl [file join $cases mismatch.log]] status out
    list $status [cells $out offset {tt vcm=1.05 mismatch}]
} {0 {{-4.1281..4.4437(sigma 2.09)}}}
test results-5.2 {a missed limit is noted, not failed here (signoff's exit status carries it)} {
    lassign [run results.tcl [file join $cases missed_row.log]] status out
    list $status [regexp -line {^note: row gate_re: missed on the schematic$} $out]
} {0 1}

test results-6.1 {make corners: a row for each corner by parameters, corners in the order of the log} {
    lassign [run results.tcl [file join $cases corners_ok.log]] status out
    list $status [headings $out] [runs_of $out tpd] [cells $out tpd {ss_1v62_125 vcm=1.05}] [runs_of $out ipd]
} {0 {tpd ipd} {{tt vcm=0.9} {tt vcm=1.05} {tt vcm=1.2} {ss_1v62_125 vcm=0.9} {ss_1v62_125 vcm=1.05} {ss_1v62_125 vcm=1.2} {ff_1v98_m40 vcm=0.9} {ff_1v98_m40 vcm=1.05} {ff_1v98_m40 vcm=1.2}} {2.2236 2.5168 2.4519 -0.183} {tt ss_1v62_125 ff_1v98_m40}}
test results-6.2 {the log reversed: benches and corners follow it, the parameters within a corner stay sorted} {
    set path [log_of reversed.log [lreverse [lines_of [file join $cases corners_ok.log]]]]
    lassign [run results.tcl $path] status out
    list $status [headings $out] [runs_of $out tpd] [runs_of $out ipd]
} {0 {ipd tpd} {{ff_1v98_m40 vcm=0.9} {ff_1v98_m40 vcm=1.05} {ff_1v98_m40 vcm=1.2} {ss_1v62_125 vcm=0.9} {ss_1v62_125 vcm=1.05} {ss_1v62_125 vcm=1.2} {tt vcm=0.9} {tt vcm=1.05} {tt vcm=1.2}} {ff_1v98_m40 ss_1v62_125 tt}}
test results-6.3 {the runs of a later row join their corner, after a plain run and before a mismatch group} {
    set path [log_of later.log {
        {offset tt vcm=1.2: vos_mv=-0.098}
        {offset tt vcm=1.05 mismatch: vos_mv=-4.1281..4.4437(sigma 2.09)}
        {offset ss_hot vcm=1.05: vos_mv=-0.186}
        {offset tt vcm=1.05: vos_mv=-0.097}
        {offset tt vcm=1.05 vdd=1.62: vos_mv=-0.099}
    }]
    runs_of [lindex [run results.tcl $path] 1] offset
} {{tt vcm=1.05} {tt vcm=1.05 mismatch} {tt vcm=1.05 vdd=1.62} {tt vcm=1.2} {ss_hot vcm=1.05}}

file delete -force $scratch
cleanupTests
