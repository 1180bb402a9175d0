# Tests of scripts/datasheet.tcl on the made-up sign-off folders in tests/cases/datasheet (see its
# about.txt) and the kit cells' sizes in tests/fixtures/datasheet/cells.lef. Each failing case
# edits a copy of the run folder in a scratch folder under TMPDIR (or /tmp), removed at the end.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set data [file join $root tests cases datasheet]
set lef [file join $root tests fixtures datasheet cells.lef]
source [file join $root scripts datasheet.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                 "zinc-trip-datasheet-test-[pid]"]
file delete -force $scratch
file mkdir $scratch

proc slurp {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

proc spew {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# A fresh copy of the case's run folder: its path.
proc fresh {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::data run] [file join $copy run]
    return [file join $copy run]
}

# A fresh copy of the case's zt_dual run folder: its path.
proc fresh_dual {name} {
    set copy [file join $::scratch $name dual]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy [file join $::data dual] $copy
    return $copy
}

# Runs the generator on RUN (the case's core and configurations, the kit's LEF) into OUT:
# {exit status, what it printed}. ARGS may start with '-dual DIR', zt_dual's run (the case's by
# default; "" leaves --dual-run out).
proc generate {run out args} {
    set dual [file join $::data dual]
    if {[lindex $args 0] eq "-dual"} {set args [lassign $args - dual]}
    set options [list --dual-config [file join $::data zt_dual.toml] --dual-name D1]
    if {$dual ne ""} {lappend options --dual-run $dual}
    set command [list [info nameofexecutable] [file join $::root scripts datasheet.tcl] \
                     --config [file join $::data zt_comp.toml] --kit-lef $::lef \
                     {*}$options {*}$args $run [file join $::data core] $out F1]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {error $output}
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}

# The line of the sheet that starts with this text, or "no such line".
proc line_of {sheet start} {
    foreach line [split $sheet \n] {
        if {[string first $start $line] == 0} {return $line}
    }
    return "no such line"
}

# A PNG's colour type (3: palette) from its header.
proc png_type {path} {
    set stream [open $path rb]
    set head [read $stream 26]
    close $stream
    if {[string range $head 1 3] ne "PNG"} {return "not a PNG"}
    binary scan [string index $head 25] cu type
    return $type
}

# One good run of the case, read by the tests of section 3.
set good [file join $scratch good]
set good_result [generate [file join $data run] $good]
set sheet [expr {[file exists [file join $good datasheet.md]] ? [slurp [file join $good datasheet.md]] : ""}]

# ---- 1. the log parser ----

test datasheet-1.1 {a log's figures and its curve, in order} {
    set log [ds::parse_log [file join $data run spec preamp_ac tt_vcm_1.05 run.log]]
    set points [dict get $log curves preamp_ac]
    list [dict get $log figures fin_mhz] [dict get $log figures gain_db] [llength $points] \
        [dict keys [lindex $points 0]] [dict get [lindex $points 0] f_hz] [dict get [lindex $points end] f_hz]
} {3.6039603960e+02 2.440000e+01 11 {f_hz gain_db gain1_db gain2_db} 100000 1E+10}
test datasheet-1.2 {a figure printed twice keeps its last value, as signoff reads it} {
    set path [file join $scratch twice.log]
    spew $path "gain1_db = 1\ngain1_db = 2.5\n"
    dict get [ds::parse_log $path] figures gain1_db
} 2.5
test datasheet-1.3 {a curve line of another form fails, naming the line} {
    set path [file join $scratch badcurve.log]
    spew $path "curve noise f_hz=1000 vn_nv=88.4\ncurve noise f_hz=1258.93 vn_nv\n"
    list [catch {ds::parse_log $path} message] [string match "*line 2: can't parse the curve line 'curve noise f_hz=1258.93 vn_nv'" $message]
} {1 1}
test datasheet-1.4 {a curve value that is no number fails} {
    set path [file join $scratch nancurve.log]
    spew $path "curve zin f_hz=1E+06 re_ohm=nan\n"
    list [catch {ds::parse_log $path} message] [string match "*re_ohm is no number*" $message]
} {1 1}
test datasheet-1.5 {an ngspice error in a log fails} {
    set path [file join $scratch error.log]
    spew $path "Error: no such vector xdut.xpre.o1p\nbw1_mhz = 1\n"
    list [catch {ds::parse_log $path} message] [string match "*ngspice error: Error: no such vector*" $message]
} {1 1}
test datasheet-1.6 {a figure that is no number fails where it is read, naming the log} {
    set path [file join $scratch nanfigure.log]
    spew $path "bw1_mhz = nan\n"
    list [catch {ds::log_figure [ds::parse_log $path] $path bw1_mhz} message] [string match "*bw1_mhz is no number ('nan')" $message]
} {1 1}
test datasheet-1.7 {a where of values.csv: corner, parameters, note} {
    set a [ds::parse_where "ff_hot vcm=0.9 vdd=1.62"]
    set b [ds::parse_where "tt vcm=1.05, sigma of 50 samples"]
    list [dict get $a corner] [dict get $a params] [dict get $b params] [dict get $b note] [ds::place $a] [ds::place $b]
} {ff_hot {vcm 0.9 vdd 1.62} {vcm 1.05} {sigma of 50 samples} {ff_hot, 0.9 V, VDD 1.62 V} {tt, 1.05 V}}
test datasheet-1.8 {a line of values.csv with a value that is no number fails} {
    set path [file join $scratch values.csv]
    spew $path "row,where,value,unit,netlist\ndelay_10mv,tt vcm=0.9,1.9,ns,schematic\ndelay_10mv,tt vcm=1.05,,ns,schematic\n"
    list [catch {ds::read_values $path {tt}} message] [string match "*line 3: the value '' of delay_10mv is no number" $message]
} {1 1}
test datasheet-1.9 {the chatter log: its curves at each code, its thresholds and edge counts} {
    set log [ds::parse_log [file join $data run spec chatter tt_vcm_1.05 run.log]]
    set points [dict get $log curves chatter00]
    list [llength [dict get $log curves chatter01]] [llength $points] [dict keys [lindex $points 0]] \
        [dict get $log bands 01] [dict get $log figures edges_off_up] [dict get $log figures edges_off_down]
} {338 152 {t_ns vd_mv out_v} {0.00093333 -0.000919435} 5.0000000000e+00 7.0000000000e+00}
test datasheet-1.10 {a where with the hysteresis code reads as the code HYS1 HYS0} {
    set record [ds::parse_where "ss_hot hys0=1 hys1=0 vcm=0.9"]
    list [ds::code_of $record] [ds::place $record] [ds::place $record 1] [ds::code_of [ds::parse_where "tt vcm=1.05"]]
} {01 {ss_hot, code 01, 0.9 V} {ss_hot, 0.9 V} {}}

# ---- 2. extremes: which corner and common mode ----

test datasheet-2.1 {least, greatest and typical name their corner and common mode} {
    set records [dict get [ds::read_values [file join $data run spec values.csv] {tt ss_hot}] delay_10mv]
    set e [ds::extremes $records]
    list [ds::cell [dict get $e least]] [ds::cell [dict get $e greatest]] [ds::cell [dict get $e typical]]
} {{1.96 (tt, 0.9 V)} {2.31 (ss_hot, 1.05 V)} {1.99 (tt, 1.05 V)}}
test datasheet-2.2 {a row with no tt point has no typical; one with tt and no common mode takes it} {
    set records [list [dict create corner ff_hot params {} note "" value 0.85]]
    set tt [list [dict create corner tt params {} note "" value 75.5] [dict create corner ss_cold params {} note "" value 219.9]]
    list [dict get [ds::extremes $records] typical] [dict get [ds::extremes $tt] typical value] \
        [ds::cell [dict get [ds::extremes $tt] greatest]]
} {{} 75.5 {219.9 (ss_cold)}}
test datasheet-2.3 {a row at one hysteresis code takes its typical at tt, 1.05 V} {
    set records [dict get [ds::read_values [file join $data run spec values.csv] {tt ss_hot}] hyst_01]
    ds::cell [dict get [ds::extremes $records] typical]
} {1.95 (tt, code 01, 1.05 V)}

# ---- 3. the sheet from the case ----

test datasheet-3.1 {the case gives a sheet, five plots and the core's two pictures: exit 0} {
    list [lindex $good_result 0] [lsort [glob -tails -directory $good *]]
} {0 {datasheet.md datasheet_chatter.png datasheet_delay.png datasheet_noise.png datasheet_preamp.png datasheet_zin.png zt_preamp_layout.png zt_preamp_sch.png}}
test datasheet-3.2 {the first lines say it is generated, by which script, from which runs and commands} {
    lrange [split $sheet \n] 0 2
} {{# zinc-trip: datasheet} {} {Generated by `scripts/datasheet.tcl` from the sign-off run **F1** (`signoff run tests/cases/datasheet/zt_comp.toml`, verdict SIGNOFF OPEN), the core's sign-off **F1** (`signoff run signoff/zt_preamp.toml`) and zt_dual's sign-off **D1** (`signoff run tests/cases/datasheet/zt_dual.toml`, verdict SIGNOFF OPEN). Do not edit: regenerate it from the three runs with `make datasheet`.}}
test datasheet-3.3 {a row's extremes name corner and common mode; the worst sits at 1.05 V} {
    line_of $sheet "| `delay_10mv` |"
} {| `delay_10mv` | propagation delay at 10 mV overdrive | at most 6 | 1.96 (tt, 0.9 V) | 1.99 | 2.31 (ss_hot, 1.05 V) | ns | met | extraction (core) with schematic (other blocks), F1 |}
test datasheet-3.4 {a row at least: the least figure at ss_hot, 1.05 V} {
    line_of $sheet "| `preamp_bw` |"
} {| `preamp_bw` | preamp bandwidth | at least 250 | 294.5 (ss_hot, 1.05 V) | 327 | 335 (tt, 0.9 V) | MHz | met | extraction (core) with schematic (other blocks), F1 |}
test datasheet-3.5 {a missed row is marked missed with its figure, and its reason listed} {
    list [line_of $sheet "| `startup_out` |"] [line_of $sheet "- `startup_out` missed"]
} {{| `startup_out` | highest OUT during start-up | at most 0.81 | 0.278 (tt) | 0.278 | 0.912 (ss_hot) | V | **missed: 0.912 (ss_hot)** | extraction (core) with schematic (other blocks), F1 |} {- `startup_out` missed in run F1: 0.912 V at ss_hot, against a limit of at most 0.81 V; on the pending list: fixture: OUT follows D during the slow ramp}}
test datasheet-3.6 {the model's row: model against extraction; a stretch row says so; a bench on one block alone} {
    list [line_of $sheet "| `model_delay` |"] [line_of $sheet "| `noise_low` |"] [line_of $sheet "| `tg_ron` |"]
} {{| `model_delay` | model's 10 mV delay against the transistors | at most 15 | 4.2 (tt) | 4.2 | 6.1 (ss_hot) | % | met | model against extraction, F1 |} {| `noise_low` | integrated noise, stretch | at most 300 | 126 (tt, 0.9 V) | 127.5 | 170 (ss_hot, 0.9 V) | uV rms | met (stretch) | extraction (core) with schematic (other blocks), F1 |} {| `tg_ron` | input TG on-resistance | at most 250 | 75.5 (tt) | 75.5 | 120.7 (ss_hot) | ohm | met | schematic (zt_testmux alone), F1 |}}
test datasheet-3.7 {rows of the included limits file are the specification's, the others the project's} {
    set spec [string range $sheet [string first "### The specification's rows" $sheet] [string first "### The project's rows" $sheet]]
    list [string match "*`delay_10mv`*" $spec] [string match "*`noise_low`*" $spec] [string match "*`tg_ron`*" $spec]
} {1 1 0}
test datasheet-3.8 {the stages' figures over every corner and common mode} {
    line_of $sheet "| stage 1 gain at 1 MHz"
} {| stage 1 gain at 1 MHz, O1P-O1N over GP-GN, in place (`preamp_ac.gain1_db`) | 10.8 (ss_hot, 0.9 V) | 11.1 | 11.2 (tt, 1.2 V) | dB |}
test datasheet-3.9 {the shunt's least margin and where; a point with no negative conductance} {
    list [line_of $sheet "| shunt margin |"] [line_of $sheet "The least margin:"] [line_of $sheet "No negative gate conductance"]
} {{| shunt margin | 47.6 (ss_hot, 1.2 V) | 61.92 | 62.54 (tt, 0.9 V) |} {The least margin: a shunt of 69.3 uS against 1.456 uS of negative conductance at 112 MHz (ss_hot, 1.2 V).} {No negative gate conductance without the shunt (margin unbounded) at: ss_hot, 0.9 V.}}
test datasheet-3.10 {offset over temperature: sigma and trip point at each corner with a sigma row} {
    line_of $sheet "| tt | 1.8 | 27 |"
} {| tt | 1.8 | 27 | 1.85 | 1.84 | 1.83 | -0.099 | -0.097 | -0.096 |}
test datasheet-3.11 {area: the core's from its sign-off, the whole IP's estimate by a factor of 4 (worked by hand)} {
    # core devices 6 x 0.88 + 0.69 x 25 + 20 x 20 = 422.53 um2 against 1690.12 drawn: factor 4.00;
    # zt_bias 7.5 x 1.08 + 1.41 x 12 + 100 = 125.02, zt_testmux 2 x 10 x 0.73 + 20 x 0.73 = 29.2,
    # zt_ctrl two inv_1 of 1.38 x 2.72: 7.5072; 1690.12 + 4 x 161.7272 = 2337.03
    list [line_of $sheet "The drawn core `zt_preamp`:"] [line_of $sheet "| whole IP |"] \
        [string match "*about 2300 um2*routing factor of 4.00*" $sheet]
} {{The drawn core `zt_preamp`: **1690 um2** (`zt_preamp.area_um2`, the core's sign-off **F1**).} {| whole IP | | 2337 | |} 1}
test datasheet-3.12 {the plots: palette PNGs of a few kB, linked from the sheet} {
    set out {}
    foreach name {delay noise preamp zin chatter} {
        set png [file join $good datasheet_$name.png]
        lappend out [png_type $png] [expr {[file size $png] < 60000}] \
            [string match "*(datasheet_$name.png)*" $sheet]
    }
    set out
} {3 1 1 3 1 1 3 1 1 3 1 1 3 1 1}
test datasheet-3.13 {the core's layout and schematic pictures are copied beside the sheet and linked there} {
    list [string match "*(zt_preamp_layout.png)*" $sheet] [string match "*(zt_preamp_sch.png)*" $sheet] \
        [expr {[slurp [file join $good zt_preamp_layout.png]] eq [slurp [file join $root doc zt_preamp_layout.png]]}]
} {1 1 1}
test datasheet-3.14 {the same run gives the same sheet and plots, byte for byte} {
    set again [file join $scratch again]
    generate [file join $data run] $again
    lmap name {datasheet.md datasheet_delay.png datasheet_noise.png datasheet_preamp.png datasheet_zin.png datasheet_chatter.png} {
        expr {[slurp [file join $good $name]] eq [slurp [file join $again $name]]}
    }
} {1 1 1 1 1 1}

test datasheet-3.15 {the sheet and plots name the runs, never a folder that was read (LR-1)} {
    set run [fresh folders]
    set core [file join $scratch folders core]
    file copy [file join $data core] $core
    set dual [fresh_dual folders]
    set out [file join $scratch folders out]
    set command [list [info nameofexecutable] [file join $root scripts datasheet.tcl] \
                     --config [file join $data zt_comp.toml] --kit-lef $lef --core-name K7 \
                     --dual-config [file join $data zt_dual.toml] --dual-run $dual --dual-name Z2 $run $core $out R5]
    exec {*}$command
    set text [slurp [file join $out datasheet.md]]
    foreach png [glob -directory $out *.png] {append text [slurp $png]}
    list [string match "*run **R5** (*core's sign-off **K7** (*zt_dual's sign-off **Z2** (*" $text] \
        [string match "*zt_dual's sign-off run **Z2** (*" $text] \
        [lmap folder [list $run $core $dual $scratch $data $root [file dirname $lef]] {string first $folder $text}]
} {1 1 {-1 -1 -1 -1 -1 -1 -1}}
test datasheet-3.16 {the hysteresis table: each code over both corners and common modes, typical at tt, 1.05 V} {
    lmap code {{0 0} {0 1} {1 0} {1 1}} {line_of $sheet "| $code | `"}
} {{| 0 0 | `hyst_00` | at least -0.5, at most 0.5 | 0.00 (ss_hot, 1.2 V) | 0.00 | 0.00 (ss_hot, 1.05 V) | met |} {| 0 1 | `hyst_01` | at least 1, at most 3 | 1.92 (tt, 1.2 V) | 1.95 | 2.44 (ss_hot, 0.9 V) | met |} {| 1 0 | `hyst_10` | at least 2, at most 6 | 3.82 (tt, 1.2 V) | 3.88 | 4.95 (ss_hot, 0.9 V) | met |} {| 1 1 | `hyst_11` | at least 4, at most 12 | 7.61 (tt, 1.2 V) | 7.73 | 9.76 (ss_hot, 0.9 V) | met |}}
test datasheet-3.17 {the delay at code 11 and the chatter counts; the stretch row at code 00 is printed} {
    lmap start {"| 10 mV delay at code 11 |" "| OUT's edges on the rising" "| OUT's edges on the falling" "| OUT's edges at code 00"} {line_of $sheet $start}
} {{| 10 mV delay at code 11 | `delay_10mv_hys` | at most 6 | 2.12 (tt, 0.9 V) | 2.146 | 2.495 (ss_hot, 0.9 V) | ns | met |} {| OUT's edges on the rising crossing, code 01 | `chatter_up` | at least 1, at most 1 | 1 (tt, 1.05 V) | 1 | 1 (tt, 1.05 V) | - | met |} {| OUT's edges on the falling crossing, code 01 | `chatter_down` | at least 1, at most 1 | 1 (tt, 1.05 V) | 1 | 1 (tt, 1.05 V) | - | met |} {| OUT's edges at code 00, the more of the two directions | `chatter_off` | at most 1 | 7 (tt, 1.05 V) | 7 | 7 (tt, 1.05 V) | - | printed (stretch, gates nothing) |}}
test datasheet-3.18 {the pins and the modes' table of codes, typical width at tt; the Inside names zt_hyst and the Schmitt output} {
    list [line_of $sheet "| HYS1 |"] [line_of $sheet "| HYS0 |"] [line_of $sheet "| 0 1 | 2 mV |"] [line_of $sheet "| 1 1 | 8 mV |"] \
        [string match "*applies in every mode while EN is high*" $sheet] \
        [string match "Inside:*Schmitt trigger*`zt_hyst`*" [line_of $sheet "Inside:"]]
} {{| HYS1 | input | hysteresis code, static, CMOS level |} {| HYS0 | input | hysteresis code, static, CMOS level |} {| 0 1 | 2 mV | 1.95 |} {| 1 1 | 8 mV | 7.73 |} 1 1}
test datasheet-3.19 {the rows tables read the code from the where; the stretch row at code 00 as the other stretch rows} {
    list [line_of $sheet "| `hyst_01` |"] [line_of $sheet "| `hyst_00` |"] [line_of $sheet "| `chatter_off` |"] [line_of $sheet "- `chatter_off`"]
} {{| `hyst_01` | hysteresis at code 01 (2 mV typical): total width | at least 1, at most 3 | 1.919 (tt, code 01, 1.2 V) | 1.95 | 2.438 (ss_hot, code 01, 0.9 V) | mV | met | extraction (core) with schematic (other blocks), F1 |} {| `hyst_00` | hysteresis off (HYS1 HYS0 = 00): total width from the rising and the falling threshold | at least -0.5, at most 0.5 | -4.838e-07 (ss_hot, code 00, 1.2 V) | 1.790e-08 | 3.218e-07 (ss_hot, code 00, 1.05 V) | mV | met | extraction (core) with schematic (other blocks), F1 |} {| `chatter_off` | the same crossing at code 00, the more of its two directions: printed, gates nothing (without hysteresis OUT chatters) | at most 1 | 7 (tt, 1.05 V) | 7 | 7 (tt, 1.05 V) | - | **missed: 7 (tt, 1.05 V)** (stretch) | extraction (core) with schematic (other blocks), F1 |} {- `chatter_off` missed in run F1: 7 at tt, 1.05 V, against a limit of at most 1; a stretch row, which gates nothing}}
test datasheet-3.20 {the chatter plot: two panels, 640 by 640, linked below the hysteresis tables} {
    set stream [open [file join $good datasheet_chatter.png] rb]
    binary scan [string range [read $stream 24] 16 23] II width height
    close $stream
    set section [string range $sheet [string first "## Hysteresis" $sheet] [string first "## Offset over temperature" $sheet]]
    list $width $height [string match "*(datasheet_chatter.png)*" $section]
} {640 640 1}

# ---- 4. the model bench ----

test datasheet-4.1 {without the model bench's logs: exit 1, naming them and --no-model, and nothing written} {
    set run [fresh nomodel]
    file delete -force [file join $run spec model]
    set out [file join $scratch nomodel out]
    lassign [generate $run $out] status message
    list $status [string match "*the model bench's logs are missing*spec/model/tt/command.log*--no-model*" $message] \
        [file exists [file join $out datasheet.md]]
} {1 1 0}
test datasheet-4.2 {--no-model: the model's row and plot read 'not in this run'} {
    set run [fresh nomodel2]
    file delete -force [file join $run spec model]
    set out [file join $scratch nomodel2 out]
    lassign [generate $run $out --no-model] status message
    set text [slurp [file join $out datasheet.md]]
    list $status [line_of $text "| `model_delay` |"] [file exists [file join $out datasheet_delay.png]] \
        [string match "*Not in this run: the model bench has not run.*" $text]
} {0 {| `model_delay` | model's 10 mV delay against the transistors | at most 15 | not in this run | not in this run | not in this run | % | not in this run | model against extraction |} 0 1}
test datasheet-4.3 {a model log without one of its delays: exit 1} {
    set run [fresh modelfigure]
    set path [file join $run spec model ss_hot command.log]
    spew $path [regsub -line {^md_td20_ns = .*$} [slurp $path] {}]
    lassign [generate $run [file join $scratch modelfigure out]] status message
    list $status [string match "*missing figure: *ss_hot/command.log has no line 'md_td20_ns = number'" $message]
} {1 1}
test datasheet-4.4 {a row with no figure is 'not measured in this run', never blank} {
    set run [fresh unmeasured]
    set values [file join $run spec values.csv]
    spew $values [regsub -all -line {^model_delay,.*\n} [slurp $values] {}]
    set table [file join $run spec table.md]
    spew $table [string map {"| at most 15 | 6.1 | % | ss_hot | 4.2 | 6.1 | met on the schematic |" "| at most 15 |  | % |  |  |  | not measured |"} [slurp $table]]
    set report [file join $run report.json]
    spew $report [string map {{"status": "pass", "text": "6.1 % (at most 15) at ss_hot; 2 values from 4.2 to 6.1"} {"status": "fail", "text": "there is no [[bench]] named model yet", "pending": "fixture: no model"}} [slurp $report]]
    set out [file join $scratch unmeasured out]
    lassign [generate $run $out] status message
    set text [slurp [file join $out datasheet.md]]
    list $status [line_of $text "| `model_delay` |"] [line_of $text "- `model_delay`"]
} {0 {| `model_delay` | model's 10 mV delay against the transistors | at most 15 | not measured in this run | not measured in this run | not measured in this run | % | not measured | model against extraction |} {- `model_delay`: not measured in run F1; pending: fixture: no model}}

# ---- 5. what must fail ----

test datasheet-5.1 {a row missing from values.csv: exit 1, naming it} {
    set run [fresh missingrow]
    set values [file join $run spec values.csv]
    spew $values [regsub -all -line {^delay_10mv,.*\n} [slurp $values] {}]
    lassign [generate $run [file join $scratch missingrow out]] status message
    list $status $message
} {1 {datasheet: missing row: delay_10mv is met in table.md but has no figure in values.csv}}
test datasheet-5.2 {a row missing from the report: exit 1} {
    set run [fresh missingitem]
    set report [file join $run report.json]
    spew $report [regsub -line {^    \{"name": "preamp_bw".*\n} [slurp $report] {}]
    lassign [generate $run [file join $scratch missingitem out]] status message
    list $status [string match "datasheet: missing row: preamp_bw is in the configuration but not in */missingitem/run/report.json" $message]
} {1 1}
test datasheet-5.3 {a curve missing from a log: exit 1, naming the log} {
    set run [fresh missingcurve]
    set path [file join $run spec zin ss_hot_vcm_1.05 run.log]
    spew $path [regsub -all -line {^curve .*\n} [slurp $path] {}]
    lassign [generate $run [file join $scratch missingcurve out]] status message
    list $status [string match "datasheet: missing curve: *zin/ss_hot_vcm_1.05/run.log has no 'curve zin' line" $message]
} {1 1}
test datasheet-5.4 {a figure missing from a log: exit 1} {
    set run [fresh missingfigure]
    set path [file join $run spec preamp_ac ss_hot_vcm_0.9 run.log]
    spew $path [regsub -line {^gain1_db = .*$} [slurp $path] {}]
    lassign [generate $run [file join $scratch missingfigure out]] status message
    list $status [string match "datasheet: missing figure: *preamp_ac/ss_hot_vcm_0.9/run.log has no line 'gain1_db = number'" $message]
} {1 1}
test datasheet-5.5 {a curve line it can't parse: exit 1} {
    set run [fresh badline]
    set path [file join $run spec noise tt_vcm_1.05 run.log]
    spew $path "[slurp $path]curve noise f_hz=2E+08 vn_nv=\n"
    lassign [generate $run [file join $scratch badline out]] status message
    list $status [string match "datasheet: *noise/tt_vcm_1.05/run.log line *: can't parse the curve line*" $message]
} {1 1}
test datasheet-5.6 {a missing file: exit 1, naming it} {
    set run [fresh missingfile]
    file delete [file join $run report.json]
    lassign [generate $run [file join $scratch missingfile out]] status message
    list $status [string match "datasheet: missing report: */missingfile/run/report.json" $message]
} {1 1}
test datasheet-5.7 {a log folder missing at one corner and common mode: exit 1} {
    set run [fresh missinglog]
    file delete -force [file join $run spec zin tt_vcm_1.2]
    lassign [generate $run [file join $scratch missinglog out]] status message
    list $status [string match "datasheet: missing run log: */zin/tt_vcm_1.2/run.log" $message]
} {1 1}
test datasheet-5.8 {no negative conductance without the deck saying so: exit 1} {
    set run [fresh shuntnote]
    set path [file join $run spec zin ss_hot_vcm_0.9 run.log]
    spew $path [regsub -line {^shunt no negative conductance$} [slurp $path] {}]
    lassign [generate $run [file join $scratch shuntnote out]] status message
    list $status [string match "*gneg_us is -2.0000000000e-02 but the deck did not say 'shunt no negative conductance'" $message]
} {1 1}
test datasheet-5.9 {a table.md line of another form: exit 1} {
    set run [fresh badtable]
    set table [file join $run spec table.md]
    spew $table [string map {"| input TG on-resistance | at most 250 |" "| input TG on-resistance, at most 250 |"} [slurp $table]]
    lassign [generate $run [file join $scratch badtable out]] status message
    list $status [string match "datasheet: *table.md line 10: can't parse*" $message]
} {1 1}
test datasheet-5.10 {a corner of values.csv that the configuration lacks: exit 1} {
    set run [fresh badcorner]
    set values [file join $run spec values.csv]
    spew $values "[slurp $values]tg_ron,ff_hot,47.1,ohm,schematic\n"
    lassign [generate $run [file join $scratch badcorner out]] status message
    list $status [string match "datasheet: *corner ff_hot is not in the configuration" $message]
} {1 1}
test datasheet-5.11 {wrong arguments: exit 2 with the usage} {
    lassign [generate [file join $data run] [file join $scratch args out] --bogus] status message
    list $status [string match "datasheet: unknown option --bogus*usage:*" $message]
} {2 1}

test datasheet-5.12 {a chatter curve missing from its log: exit 1, naming the log, and nothing written} {
    set run [fresh missingchatter]
    set path [file join $run spec chatter tt_vcm_1.05 run.log]
    spew $path [regsub -all -line {^curve chatter00 .*\n} [slurp $path] {}]
    set out [file join $scratch missingchatter out]
    lassign [generate $run $out] status message
    list $status [string match "datasheet: missing curve: *chatter/tt_vcm_1.05/run.log has no 'curve chatter00' line" $message] \
        [file exists [file join $out datasheet.md]] [file exists [file join $out datasheet_chatter.png]]
} {1 1 0 0}
test datasheet-5.13 {the chatter log missing: exit 1} {
    set run [fresh missingchatterlog]
    file delete [file join $run spec chatter tt_vcm_1.05 run.log]
    lassign [generate $run [file join $scratch missingchatterlog out]] status message
    list $status [string match "datasheet: missing run log: */chatter/tt_vcm_1.05/run.log" $message]
} {1 1}
test datasheet-5.14 {the chatter log without a threshold line, or with counts of another run: exit 1} {
    set run [fresh chatterband]
    set path [file join $run spec chatter tt_vcm_1.05 run.log]
    set text [slurp $path]
    spew $path [regsub -line {^code 01: band .*$} $text {}]
    lassign [generate $run [file join $scratch chatterband out]] status message
    set band [string match "datasheet: missing figure: *run.log has no line 'code 01: band RISING to FALLING V'" $message]
    spew $path [regsub -line {^edges_off = .*$} $text {edges_off = 9}]
    lassign [generate $run [file join $scratch chatterband out]] status message
    list $band $status [string match "datasheet: *run.log: edges_off is 9 but row chatter_off is 7.0 at tt (a log of another run?)" $message]
} {1 1 1}
test datasheet-5.15 {a hysteresis width missing at one corner and common mode: exit 1, never a blank} {
    set run [fresh missingwidth]
    set values [file join $run spec values.csv]
    spew $values [regsub -line {^hyst_10,ss_hot hys0=0 hys1=1 vcm=0.9,.*\n} [slurp $values] {}]
    set out [file join $scratch missingwidth out]
    lassign [generate $run $out] status message
    list $status $message [file exists [file join $out datasheet.md]]
} {1 {datasheet: hysteresis: row hyst_10 has 0 figures at ss_hot, 0.9 V (one expected)} 0}
test datasheet-5.16 {a hysteresis row with figures at two codes: exit 1} {
    set run [fresh wrongcode]
    set values [file join $run spec values.csv]
    spew $values [string map {"hyst_11,tt hys0=1 hys1=1" "hyst_11,tt hys0=0 hys1=1"} [slurp $values]]
    lassign [generate $run [file join $scratch wrongcode out]] status message
    list $status $message
} {1 {datasheet: hysteresis: row hyst_11 has figures at codes '10, 11' (one code HYS1 HYS0 expected)}}

# ---- 6. zt_dual ----

# The section on zt_dual in the case's sheet.
set dual_part [string range $sheet [string first "## zt_dual" $sheet] end]

test datasheet-6.1 {the section on zt_dual follows the zt_comp parts and names its run} {
    list [expr {[string first "## zt_dual" $sheet] > [string first "## The drawn core" $sheet]}] \
        [string match "*from zt_dual's sign-off run **D1** (`signoff run tests/cases/datasheet/zt_dual.toml`, verdict SIGNOFF OPEN)*" $dual_part]
} {1 1}
test datasheet-6.2 {zt_dual's pins table holds the ports of spice/zt_dual.spice in their order} {
    set text [slurp [file join $root spice zt_dual.spice]]
    regsub -all {\n\+} $text " " text
    regexp -line {^\.subckt zt_dual (.*)$} $text -> ports
    set pins {}
    set table [string range $dual_part [string first "| pin | direction |" $dual_part] end]
    foreach line [lrange [split $table \n] 2 end] {
        if {![regexp {^\| (\w+) \|} $line -> pin]} break
        lappend pins $pin
    }
    list [expr {$pins eq [regexp -all -inline {\S+} $ports]}] [line_of $dual_part "| OCOUT |"] [line_of $dual_part "| READY |"]
} {1 {| OCOUT | output | high when OCP is above OCN by more than the OC channel's trip point; held high while the OC channel is off or waking and while the bias or the supply is not ready |} {| READY | output | high while EN, RDY (the bias) and VOK (zt_uvlo) are high and, with ENOC high, the OC channel has woken |}}
test datasheet-6.3 {READY and OCOUT: normal operation before the cases that are not ready} {
    set section [string range $dual_part [string first "### READY and OCOUT" $dual_part] [string first "### Electrical" $dual_part]]
    list [expr {[string first "In normal operation" $section] < [string first "READY is low and OCOUT is held high" $section]}] \
        [string match "*OCOUT is never low by default*" $section]
} {1 1}
test datasheet-6.4 {a row of zt_dual: min, typ and max with the corner and common mode of each} {
    line_of $dual_part "| `oc_delay_10mv` |"
} {| `oc_delay_10mv` | the OC channel's 10 mV delay | at most 6 | 2.05 (tt, 0.9 V) | 2.08 | 2.52 (ss_hot, 0.9 V) | ns | met | extraction (core) with schematic (other blocks), D1 |}
test datasheet-6.5 {rows over runs give the worst run of each corner, say so, and name the run; a dir row names its dir} {
    list [line_of $dual_part "| `dual_startup_out` |"] [line_of $dual_part "| `dual_startup_ok` |"] \
        [line_of $dual_part "- `dual_startup_ok` missed"] [line_of $dual_part "| `xtalk_zcd_to_oc` |"]
} {{| `dual_startup_out` | highest OUT while READY is low (at each corner the worst of run 0, 1, 2 and 3) | at most 0.81 | 0.38 (tt, run 2) | 0.38 | 0.52 (ss_hot, run 1) | V | met | extraction (core) with schematic (other blocks), D1 |} {| `dual_startup_ok` | READY rose and both channels settled right (1 = yes) (at each corner the worst of run 0, 1, 2 and 3) | at least 1 | 0 (ss_hot, run 2) | 1 | 1 (tt, run 0) | - | **missed: 0 (ss_hot, run 2)** | extraction (core) with schematic (other blocks), D1 |} {- `dual_startup_ok` missed in run D1: 0 at ss_hot, run 2, against a limit of at least 1; on the pending list: fixture: the OC channel woke late in the dip} {| `xtalk_zcd_to_oc` | the OC channel's trip point moved by the ZCD stepping | at most 0.5 | 0.012 (tt, dir 1, 1.05 V) | 0.012 | 0.021 (ss_hot, dir 1, 1.05 V) | mV | met | extraction (core) with schematic (other blocks), D1 |}}
test datasheet-6.6 {every row of zt_dual's configuration has its line} {
    lmap name {oc_delay_10mv enoc_delay enoc_vbn xtalk_zcd_to_oc dual_startup_out dual_startup_ok dual_idd dual_idd_enoc_low oc_offset_sigma} {
        string match "| `$name` |*" [line_of $dual_part "| `$name` |"]
    }
} {1 1 1 1 1 1 1 1 1}
test datasheet-6.7 {the supply current: both rows, and the log's currents at tt} {
    lmap start {"| both channels on |" "| ENOC low, against zt_comp |" "| zt_dual, ENOC low" "| zt_comp in the same run"} {line_of $dual_part $start}
} {{| both channels on | `dual_idd` | at most 1900 | 1588 (tt, 1.05 V) | 1588 | 1588 (tt, 1.05 V) | uA | met |} {| ENOC low, against zt_comp | `dual_idd_enoc_low` | at most 5 | 0.00226 (tt, 1.05 V) | 0.00226 | 0.0131 (ss_hot, 1.05 V) | % | met |} {| zt_dual, ENOC low (`dual_idd.idd_dual_off_ua`) | 840.5 |} {| zt_comp in the same run (`dual_idd.idd_comp_ua`) | 840.5 |}}
test datasheet-6.8 {the OC channel's wake time over the corners and VBN's excursion, a stretch row} {
    list [line_of $dual_part "| OC channel's wake time"] [line_of $dual_part "| VBN's excursion"]
} {{| OC channel's wake time (`dual_enoc.oc_wake_ns`) | none | 229.3 (tt, 1.05 V) | 229.3 | 412.6 (ss_hot, 1.05 V) | ns | printed |} {| VBN's excursion (`enoc_vbn`) | at most 50 | 26.25 (tt, 1.05 V) | 26.25 | 31.4 (ss_hot, 1.05 V) | mV | printed (stretch, gates nothing) |}}
test datasheet-6.9 {a figure twice at one run of a swept row fails; the worst against both bounds is the nearer one} {
    set row [dict create limit "at least 40, at most 40" records [list \
        [dict create corner tt params {run 0} note "" value 40] \
        [dict create corner tt params {run 1} note "" value 41] \
        [dict create corner tt params {run 2} note "" value 39.5]]]
    lassign [ds::fold_swept enoc_edges $row] folded taken
    set twice [dict set row records [list [dict create corner tt params {run 0} note "" value 40] \
        [dict create corner tt params {run 0} note "" value 41]]]
    list [ds::cell [lindex $folded 0]] $taken [catch {ds::fold_swept enoc_edges $twice} message] $message
} {{41 (tt, run 1)} {run {0 1 2}} 1 {row enoc_edges has two figures at tt, run 0}}

test datasheet-6.10 {without --dual-run: exit 1, one line naming the option, and nothing written} {
    set out [file join $scratch nodual out]
    lassign [generate [file join $data run] $out -dual ""] status message
    list $status [llength [split $message \n]] [string match "datasheet: no --dual-run DIR: *" $message] [file exists $out]
} {1 1 1 0}
test datasheet-6.11 {a dual log missing at one corner: exit 1, naming it, and nothing written} {
    set dual [fresh_dual duallog]
    file delete [file join $dual spec dual_enoc ss_hot_vcm_1.05 run.log]
    set out [file join $scratch duallog out]
    lassign [generate [file join $data run] $out -dual $dual] status message
    list $status [string match "datasheet: missing run log: */duallog/dual/spec/dual_enoc/ss_hot_vcm_1.05/run.log" $message] [file exists $out]
} {1 1 0}
test datasheet-6.12 {zt_dual's report, table or values file missing: exit 1 each} {
    set out {}
    foreach {file what} {report.json report spec/table.md table spec/values.csv "values file"} {
        set dual [fresh_dual dualfile]
        file delete [file join $dual $file]
        lassign [generate [file join $data run] [file join $scratch dualfile out] -dual $dual] status message
        lappend out $status [string match "datasheet: missing $what: */dualfile/dual/$file" $message]
    }
    set out
} {1 1 1 1 1 1}
test datasheet-6.13 {a row of zt_dual missing from its values file: exit 1} {
    set dual [fresh_dual dualrow]
    set values [file join $dual spec values.csv]
    spew $values [regsub -all -line {^oc_delay_10mv,.*\n} [slurp $values] {}]
    lassign [generate [file join $data run] [file join $scratch dualrow out] -dual $dual] status message
    list $status $message
} {1 {datasheet: missing row: oc_delay_10mv is met in table.md but has no figure in values.csv}}
test datasheet-6.14 {a wake time the bench marks as none (500 ns), or no line for it: exit 1} {
    set dual [fresh_dual wake]
    set path [file join $dual spec dual_enoc ss_hot_vcm_1.05 run.log]
    set text [slurp $path]
    spew $path [regsub -line {^oc_wake_ns = .*$} $text {oc_wake_ns = 5.0000000000e+02}]
    lassign [generate [file join $data run] [file join $scratch wake out] -dual $dual] status message
    set none [string match "datasheet: *ss_hot_vcm_1.05/run.log: oc_wake_ns is 5.0000000000e+02: OCOUT did not fall while ENOC was high" $message]
    spew $path [regsub -line {^oc_wake_ns = .*$} $text {}]
    lassign [generate [file join $data run] [file join $scratch wake out] -dual $dual] status message
    list $none $status [string match "datasheet: missing figure: *ss_hot_vcm_1.05/run.log has no line 'oc_wake_ns = number'" $message]
} {1 1 1}
test datasheet-6.15 {a dual_idd log of another run: exit 1} {
    set dual [fresh_dual iddlog]
    set path [file join $dual spec dual_idd tt_vcm_1.05 run.log]
    spew $path [regsub -line {^idd_dual_ua = .*$} [slurp $path] {idd_dual_ua = 1.6010000000e+03}]
    lassign [generate [file join $data run] [file join $scratch iddlog out] -dual $dual] status message
    list $status [string match "datasheet: *run.log: idd_dual_ua is 1.6010000000e+03 but row dual_idd is 1587.57 at tt, 1.05 V (a log of another run?)" $message]
} {1 1}
file delete -force $scratch
cleanupTests
