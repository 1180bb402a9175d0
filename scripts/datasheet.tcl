#!/usr/bin/env tclsh
# datasheet.tcl [OPTIONS] --dual-run DUAL_RUN_DIR RUN_DIR CORE_RUN_DIR OUT_DIR "RUN NAME"
#
# Writes OUT_DIR/datasheet.md, its plots OUT_DIR/datasheet_*.png and (outside doc/) a copy of the
# core's two pictures, from the output folder of `signoff run signoff/zt_comp.toml` (RUN_DIR) and
# of `signoff run signoff/zt_preamp.toml` (CORE_RUN_DIR), with a section on zt_dual from the output
# folder of `signoff run signoff/zt_dual.toml` (DUAL_RUN_DIR, required). The sheet names the runs
# by RUN NAME, --core-name and --dual-name, never by their folders. doc/datasheet.md is this
# script's output: regenerate it, don't edit it.
#
# What it reads, and nothing else:
#   the configuration (signoff/zt_comp.toml and the locked limits file it includes): each row's
#     figure, so its bench, the corners, which blocks are drawn; rows of the included (locked)
#     file are the specification's, the others the project's
#   RUN_DIR/report.json, RUN_DIR/spec/table.md, RUN_DIR/spec/values.csv: each row's status,
#     limit, unit and every figure (row, where, value); the three must name the same rows
#   RUN_DIR/spec/BENCH/WHERE/run.log: the figures that are no rows (fin_mhz, the stages' gain and
#     bandwidth, the shunt's margin) and the curves that the benches echo as
#     'curve NAME KEY=NUMBER ...'; the chatter bench's log at the typical point also gives the
#     thresholds of each code and its edge counts; RUN_DIR/spec/BENCH/*/cells.spice: whether the
#     core was extracted
#   RUN_DIR/spec/model/CORNER/command.log: the model's delays against overdrive (md_tdN_ns), plotted
#     with the transistors' 5 and 10 mV delays of the rows delay_5mv and delay_10mv; --no-model
#     prints that plot and row as "not in this run" instead
#   CORE_RUN_DIR/report.json (zt_preamp.area_um2) and CORE_RUN_DIR/netlists/zt_preamp.spice,
#     RUN_DIR/netlists/CELL.schematic.spice, the zt_ctrl subcircuit in a run's deck and the kit's
#     LEF (cell sizes): the area estimate
#   zt_dual's configuration and DUAL_RUN_DIR's report.json, spec/table.md, spec/values.csv and
#     spec/BENCH/*/cells.spice, as for RUN_DIR: its rows (a row that sweeps run or dir gives the
#     worst of them at each corner); spec/dual_idd/WHERE/run.log at the typical point (the supply
#     currents that are no rows) and spec/dual_enoc/WHERE/run.log at each corner (oc_wake_ns)
#
# It fails (exit 1, one line 'datasheet: ...' on stderr) on a missing file, row, figure or curve,
# on a line it can't parse and on a number that is none (nan, inf), and then writes nothing (a
# failure of gnuplot itself may leave the plots made before it, never the sheet): it never
# prints a blank or a zero for a figure it did not read. Plots need gnuplot (png terminal,
# built-in font, palette colours: no date and no font of the machine in them).
#
# Options:
#   --no-model          the model bench has not run: its plot and row read "not in this run"
#   --config FILE       the sign-off configuration (default signoff/zt_comp.toml)
#   --kit-lef FILE      the standard cells' LEF (default: sky130_fd_sc_hd's under PDK_ROOT)
#   --core-name NAME    the core run's name in the sheet (default: RUN NAME)
#   --dual-run DIR      zt_dual's sign-off folder; without it the script fails
#   --dual-name NAME    zt_dual's run's name in the sheet (default: RUN NAME)
#   --dual-config FILE  zt_dual's configuration (default signoff/zt_dual.toml)

package require Tcl 8.6
package require json
package require csv

namespace eval ds {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The typical point: the typical corner at the middle of the input common-mode range.
    variable typ_corner tt
    variable typ_vcm 1.05
    # The delays that the model bench prints, in mV of overdrive.
    variable overdrives {2 5 10 20 50}
    # Fixed colours for the corners in every plot (gnuplot's palette is set by these alone).
    variable colours {#000000 #d62728 #1f77b4 #2ca02c #ff7f0e #9467bd #8c564b}
    # The core's pictures in doc/, made by make pictures.
    variable pictures {zt_preamp_layout.png "Layout of zt_preamp" zt_preamp_sch.png "Schematic of zt_preamp"}
}

proc ds::fail {message} {
    return -code error -errorcode DATASHEET $message
}

# A finite number as ngspice, Python or signoff print it (1.5, -2e-05, 1E+06).
proc ds::is_number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {return 0}
    if {[catch {expr {abs(double($text)) < Inf}} finite]} {return 0}
    return $finite
}

proc ds::slurp {path {what "file"}} {
    if {![file isfile $path] || ![file readable $path]} {fail "missing $what: $path"}
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# ---- the configuration (the plain subset of TOML the project writes) ----

# {rows {name {figure F locked 0|1 stretch 0|1}} order {names} corners {name {process vdd temp
# res cap}} corner_order {names} cells {names} drawn {names}}. Keys not needed here are passed
# over; a row without name or figure, or a corner without vdd or temp, fails.
proc ds::read_config {path} {
    variable root
    set config [dict create rows {} order {} corners {} corner_order {} cells {} drawn {}]
    read_config_file $path 0 config
    foreach name [dict get $config order] {
        if {![dict exists $config rows $name figure]} {fail "configuration: row $name has no figure"}
        if {![regexp {^(\w+)\.(\w+)$} [dict get $config rows $name figure] -> bench figure]} {
            fail "configuration: row $name: figure '[dict get $config rows $name figure]' is not BENCH.NAME"
        }
    }
    foreach name [dict get $config corner_order] {
        foreach key {process vdd temp} {
            if {![dict exists $config corners $name $key]} {fail "configuration: corner $name has no $key"}
        }
    }
    if {![llength [dict get $config order]]} {fail "configuration $path: no \[\[spec\]\] row"}
    if {![llength [dict get $config corner_order]]} {fail "configuration $path: no \[\[corner\]\]"}
    return $config
}

proc ds::toml_value {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $text -> string]} {return [string map {\\\" \"} $string]}
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [lmap item [regexp -all -inline {"[^"]*"} $inner] {string trim $item \"}]
    }
    regsub {\s*#.*$} $text {} text
    return $text
}

proc ds::read_config_file {path locked configVar} {
    variable root
    upvar 1 $configVar config
    set table ""
    set current ""
    set depth 0
    foreach line [split [slurp $path "configuration"] \n] {
        set line [string trim $line]
        # a value that runs over several lines (an array of strings): pass over it
        if {$depth > 0} {
            if {[regexp {^\]} $line]} {set depth 0}
            continue
        }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            set current ""
            continue
        }
        if {[regexp {^\[(\w+)\]$} $line -> table]} {
            set table "=$table"
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            fail "configuration $path: can't read the line '$line'"
        }
        if {[regexp {^\[[^\]]*$} [string trim $text]]} {set depth 1}
        set value [toml_value $text]
        switch -- $table {
            "" {
                if {$key eq "include"} {
                    foreach file $value {read_config_file [file join $root $file] 1 config}
                }
            }
            spec {
                if {$key eq "name"} {
                    if {[dict exists $config rows $value]} {fail "configuration: row $value twice"}
                    set current $value
                    dict set config rows $value [dict create locked $locked stretch 0]
                    dict lappend config order $value
                } elseif {$current eq ""} {
                    fail "configuration $path: a \[\[spec\]\] key before its name: '$line'"
                } elseif {$key eq "figure"} {
                    dict set config rows $current figure $value
                } elseif {$key eq "stretch"} {
                    dict set config rows $current stretch [expr {$value eq "true"}]
                }
            }
            corner {
                if {$key eq "name"} {
                    set current $value
                    dict set config corners $value [dict create res "" cap ""]
                    dict lappend config corner_order $value
                } elseif {$current ne "" && $key in {process vdd temp res cap}} {
                    dict set config corners $current $key $value
                }
            }
            =library {
                if {$key eq "cells"} {dict set config cells $value}
            }
            cell {
                if {$key eq "name"} {
                    set current $value
                } elseif {$key eq "layout" && $current ne ""} {
                    dict lappend config drawn $current
                }
            }
        }
    }
}

# ---- the run: report.json, spec/table.md, spec/values.csv ----

# A where of values.csv, 'CORNER [NAME=VALUE ...][, NOTE]', as {corner C params {NAME VALUE}
# note N}.
proc ds::parse_where {where} {
    if {![regexp {^([A-Za-z]\w*)((?: [A-Za-z_]\w*=[^\s,]+)*)(?:, (.+))?$} $where -> corner params note]} {
        fail "values.csv: can't read the place '$where'"
    }
    set pairs {}
    foreach item [regexp -all -inline {\S+} $params] {
        lassign [split $item =] key value
        if {![is_number $value]} {fail "values.csv: parameter $key is no number in '$where'"}
        dict set pairs $key $value
    }
    return [dict create corner $corner params $pairs note $note]
}

# Where a figure was taken, for a reader: 'ss_hot, 0.9 V', 'ff_hot, 0.9 V, VDD 1.62 V',
# 'tt, code 01, 1.05 V' (HYS1 HYS0). NOCODE leaves the code out where the table names it.
proc ds::place {record {nocode 0}} {
    set words [list [dict get $record corner]]
    set code [code_of $record]
    if {$code ne "" && !$nocode} {lappend words "code $code"}
    dict for {key value} [dict get $record params] {
        switch -- $key {
            vcm     {lappend words "$value V"}
            vdd     {lappend words "VDD $value V"}
            hys0 - hys1 {if {$code eq ""} {lappend words "$key $value"}}
            default {lappend words "$key $value"}
        }
    }
    return [join $words ", "]
}

# The hysteresis code HYS1 HYS0 of a record ('01'), or "" when it has no hys1 and hys0.
proc ds::code_of {record} {
    set params [dict get $record params]
    if {![dict exists $params hys1] || ![dict exists $params hys0]} {return ""}
    set code ""
    foreach key {hys1 hys0} {
        set value [dict get $params $key]
        if {$value != 0 && $value != 1} {return ""}
        append code [expr {$value != 0}]
    }
    return $code
}

proc ds::read_values {path corners} {
    set text [string trim [slurp $path "values file"]]
    set lines [split $text \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: the first line is not 'row,where,value,unit,netlist'"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$path line $number: can't parse '$line'"
        }
        lassign $fields row where value unit netlist
        if {![is_number $value]} {fail "$path line $number: the value '$value' of $row is no number"}
        if {![regexp {^\w+$} $row]} {fail "$path line $number: can't read the row name '$row'"}
        set record [parse_where $where]
        if {[dict get $record corner] ni $corners} {
            fail "$path line $number: corner [dict get $record corner] is not in the configuration"
        }
        dict set record value $value
        dict set record unit $unit
        dict set record netlist $netlist
        dict lappend records $row $record
    }
    return $records
}

proc ds::read_report {path} {
    set text [slurp $path "report"]
    if {[catch {json::json2dict $text} report]} {fail "$path: can't parse: $report"}
    foreach key {verdict checks} {
        if {![dict exists $report $key]} {fail "$path: no '$key'"}
    }
    if {![dict exists $report checks spec items]} {fail "$path: no checks.spec.items"}
    return $report
}

proc ds::read_table {path} {
    set header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    set lines [split [string trim [slurp $path "table"]] \n]
    if {[lindex $lines 0] ne $header} {fail "$path: the first line is not '$header'"}
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[llength $cells] != 10 || [lindex $cells 0] ne "" || [lindex $cells end] ne ""} {
            fail "$path line $number: can't parse '$line'"
        }
        lassign [lrange $cells 1 8] about limit worst unit where least greatest status
        if {![regexp {^(met|missed|not measured)\M} $status -> verdict]} {
            fail "$path line $number: can't read the status '$status'"
        }
        lappend rows [dict create about $about limit $limit worst $worst unit $unit where $where \
                          status $verdict]
    }
    return $rows
}

# Every row of the configuration, with what the run says of it:
# {name {figure bench locked stretch about limit unit status pending records}}. table.md lists
# every row in the configuration's order; report.json has an item for each row but the stretch
# rows, which stand in its notes as 'stretch row NAME, STATUS: TEXT'.
proc ds::read_rows {config run} {
    set corners [dict get $config corner_order]
    set report [read_report [file join $run report.json]]
    set table [read_table [file join $run spec table.md]]
    set values [read_values [file join $run spec values.csv] $corners]
    set items {}
    foreach item [dict get $report checks spec items] {
        dict set items [dict get $item name] $item
    }
    set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]
    set order [dict get $config order]
    foreach name [dict keys $items] {
        if {$name ni $order} {fail "row $name of $run/report.json is not in the configuration (an older run?)"}
    }
    foreach name [dict keys $values] {
        if {$name ni $order} {fail "row $name of values.csv is not in the configuration"}
    }
    if {[llength $table] != [llength $order]} {
        fail "missing row: $run/spec/table.md has [llength $table] rows, the configuration [llength $order]"
    }
    set rows {}
    foreach name $order line $table {
        if {[dict get $config rows $name stretch]} {
            set text ""
            foreach note $notes {
                if {[string match "stretch row $name, *" $note]} {set text $note}
            }
            if {$text eq ""} {fail "missing row: stretch row $name is not in the notes of $run/report.json"}
            set item [dict create name $name status [expr {[string match "*, met *" $text] ? "pass" : "fail"}] text $text]
        } elseif {[dict exists $items $name]} {
            set item [dict get $items $name]
        } else {
            fail "missing row: $name is in the configuration but not in $run/report.json"
        }
        set text [dict get $item text]
        # table.md, report.json and the configuration name the rows in one order: the worst
        # place shows that this line of table.md is this row
        set where [dict get $line where]
        if {$where ne "" && [string first " at $where" $text] < 0} {
            fail "row $name: table.md's place '$where' is not in report.json's '$text'"
        }
        set records [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        set status [dict get $line status]
        if {$status in {met missed} && ![llength $records]} {
            fail "missing row: $name is $status in table.md but has no figure in values.csv"
        }
        if {$status eq "not measured" && [llength $records]} {
            fail "row $name: not measured in table.md but values.csv holds figures"
        }
        set row [dict merge [dict get $config rows $name] $line]
        regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure
        dict set row bench $bench
        dict set row pending [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
        dict set row records $records
        dict set rows $name $row
    }
    return [list $rows [dict get $report verdict]]
}

# ---- the run logs ----

# One run.log as {figures {name value} curves {name {point ...}} notes {text ...} bands {code
# {rising falling}}}: a figure is a line 'name = value' (the last one counts, as signoff reads
# it; a value that is no number is kept as text and fails where it is used), a curve point a line
# 'curve NAME KEY=NUMBER ...', a band the chatter bench's line 'code 01: band RISING to FALLING V'.
# A curve line of another form, or an ngspice error, fails.
proc ds::parse_log {path} {
    set figures {}
    set curves {}
    set notes {}
    set bands {}
    set number 0
    foreach line [split [slurp $path "run log"] \n] {
        incr number
        set line [string trimright $line]
        if {[regexp {^curve\M} $line]} {
            if {![regexp {^curve ([A-Za-z_]\w*)((?: [A-Za-z_]\w*=\S+)+)$} $line -> name pairs]} {
                fail "$path line $number: can't parse the curve line '$line'"
            }
            set point {}
            foreach item [regexp -all -inline {\S+} $pairs] {
                regexp {^(\w+)=(\S+)$} $item -> key value
                if {![is_number $value]} {
                    fail "$path line $number: $key is no number in '$line'"
                }
                if {[dict exists $point $key]} {fail "$path line $number: $key twice in '$line'"}
                dict set point $key $value
            }
            dict lappend curves $name $point
        } elseif {[regexp {^\s*(Error|ERROR|Fatal|FATAL)\M(?!\s*=)} $line]} {
            fail "$path line $number: ngspice error: [string trim $line]"
        } elseif {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            dict set figures [string tolower $name] $value
        } elseif {[regexp {^shunt (.+)$} $line -> note]} {
            lappend notes "shunt $note"
        } elseif {[regexp {^code (\d+): band (\S+) to (\S+) V\M} $line -> code rising falling]} {
            if {![is_number $rising] || ![is_number $falling]} {
                fail "$path line $number: a threshold is no number in '$line'"
            }
            dict set bands $code [list $rising $falling]
        }
    }
    return [dict create figures $figures curves $curves notes $notes bands $bands]
}

proc ds::log_path {run bench where} {
    return [file join $run spec $bench $where run.log]
}

# A figure of a parsed log, or a failure naming the log.
proc ds::log_figure {log path name} {
    if {![dict exists $log figures $name]} {fail "missing figure: $path has no line '$name = number'"}
    set value [dict get $log figures $name]
    if {![is_number $value]} {fail "$path: $name is no number ('$value')"}
    return $value
}

# A curve of a parsed log: its points in order of frequency, each with every key asked for.
proc ds::log_curve {log path name keys} {
    if {![dict exists $log curves $name]} {fail "missing curve: $path has no 'curve $name' line"}
    set points [dict get $log curves $name]
    if {[llength $points] < 2} {fail "curve $name in $path has fewer than two points"}
    set last -Inf
    foreach point $points {
        foreach key $keys {
            if {![dict exists $point $key]} {fail "curve $name in $path: a point without $key"}
        }
        set x [dict get $point [lindex $keys 0]]
        if {$x <= $last} {fail "curve $name in $path: [lindex $keys 0] does not rise at $x"}
        set last $x
    }
    return $points
}

# ---- figures: the least, typical and greatest of a set of records ----

proc ds::fmt {value} {
    if {abs($value) >= 10000} {return [format %.0f $value]}
    set text [format %.4g $value]
    # %g writes 1e-05 for tiny figures: keep them readable
    if {[string match *e* $text]} {set text [format %.3e $value]}
    return $text
}

# {least RECORD greatest RECORD typical RECORD-or-""} of records {corner params value ...}.
proc ds::extremes {records} {
    variable typ_corner
    variable typ_vcm
    set least ""
    set greatest ""
    set typical ""
    set tt {}
    foreach record $records {
        set value [dict get $record value]
        if {$least eq "" || $value < [dict get $least value]} {set least $record}
        if {$greatest eq "" || $value > [dict get $greatest value]} {set greatest $record}
        if {[dict get $record corner] eq $typ_corner} {lappend tt $record}
    }
    # a row at one hysteresis code carries it in every record, so the code does not move the
    # typical; neither do run and dir, whose records reach here as the worst of each corner
    foreach record $tt {
        set params [dict remove [dict get $record params] hys1 hys0 run dir]
        if {[dict exists $params vcm] && [dict get $params vcm] == $typ_vcm && [dict size $params] == 1} {
            set typical $record
        }
    }
    # a row at tt alone with no common mode (tg_ron, startup rows): that point is its typical
    if {$typical eq "" && [llength $tt] == 1 && ![dict exists [lindex $tt 0] params vcm]} {
        set typical [lindex $tt 0]
    }
    return [dict create least $least greatest $greatest typical $typical]
}

# 'a', 'a and b', 'a, b and c', with 'is' or 'are' after it.
proc ds::names_are {names} {
    return "[joined $names] [expr {[llength $names] == 1 ? "is" : "are"}]"
}

proc ds::cell {record {nocode 0}} {
    return "[fmt [dict get $record value]] ([place $record $nocode])"
}

# ---- the hysteresis ----

# The rows of the hysteresis section, found by their figures: {widths {CODE {name row e}} delay
# {name row e} up {...} down {...} off {...}}. Each width row holds one code at every corner and
# common mode; the delay row code 11 likewise; the chatter rows every corner at the typical
# common mode. A row, code or point missing fails.
proc ds::hysteresis {rows corners vcms} {
    variable typ_vcm
    set widths {}
    set found {}
    dict for {rowname row} $rows {
        set figure [dict get $row figure]
        if {$figure eq "hyst.vh_mv"} {
            set codes [lsort -unique [lmap record [dict get $row records] {code_of $record}]]
            if {[llength $codes] != 1 || $codes eq ""} {
                fail "hysteresis: row $rowname has figures at codes '[join $codes {, }]' (one code HYS1 HYS0 expected)"
            }
            if {[dict exists $widths $codes]} {
                fail "hysteresis: rows [dict get $widths $codes name] and $rowname are both at code $codes"
            }
            dict set widths $codes [hysteresis_row $rowname $row $corners $vcms]
            continue
        }
        foreach {key name} {delay tpd_hys.td10_hys_ns up chatter.edges_up down chatter.edges_down off chatter.edges_off} {
            if {$figure ne $name} continue
            if {[dict exists $found $key]} {
                fail "hysteresis: rows [dict get $found $key name] and $rowname are both on $figure"
            }
            set points [expr {$key eq "delay" ? $vcms : [list $typ_vcm]}]
            dict set found $key [hysteresis_row $rowname $row $corners $points]
        }
    }
    foreach code {00 01 10 11} {
        if {![dict exists $widths $code]} {fail "missing row: no row on hyst.vh_mv at code $code (HYS1 HYS0)"}
    }
    foreach {key name} {delay tpd_hys.td10_hys_ns up chatter.edges_up down chatter.edges_down off chatter.edges_off} {
        if {![dict exists $found $key]} {fail "missing row: no row on $name"}
    }
    set code [lsort -unique [lmap record [dict get $found delay row records] {code_of $record}]]
    if {$code ne "11"} {
        fail "hysteresis: row [dict get $found delay name] is at code '[join $code {, }]', not 11"
    }
    return [dict merge $found [dict create widths $widths]]
}

# One row of the hysteresis section: a figure at each corner and common mode of VCMS, and its
# typical one.
proc ds::hysteresis_row {rowname row corners vcms} {
    variable typ_corner
    set records [dict get $row records]
    if {![llength $records]} {fail "hysteresis: row $rowname has no figure in this run"}
    foreach corner $corners {
        foreach vcm $vcms {
            set count 0
            foreach record $records {
                if {[dict get $record corner] eq $corner && [dict exists $record params vcm]
                        && [dict get $record params vcm] == $vcm} {
                    incr count
                }
            }
            if {$count != 1} {fail "hysteresis: row $rowname has $count figures at $corner, $vcm V (one expected)"}
        }
    }
    set e [extremes $records]
    if {[dict get $e typical] eq ""} {fail "hysteresis: row $rowname has no typical figure at $typ_corner"}
    return [dict create name $rowname row $row e $e]
}

# ---- the area ----

# The device lines of one netlist: {model params} with lower-case parameter names.
proc ds::devices {path} {
    set text [slurp $path "netlist"]
    regsub -all {\n\+} $text " " text
    set found {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set model ""
        set params {}
        foreach word $words {
            if {[regexp {^(sky130_fd_pr__\w+|sky130_fd_sc_hd__\w+)$} $word]} {
                set model $word
            } elseif {$model ne "" && [regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            }
        }
        if {$model eq ""} {fail "$path: no kit device or cell in '$line'"}
        lappend found [list $model $params]
    }
    if {![llength $found]} {fail "$path: no device"}
    return $found
}

# Drawn-device area in um2 by a stated rule: MOS W x (L + 0.58) (the gate and a contacted source
# or drain strip per finger), poly resistors W x L, MIM capacitors W x L, each times m; a kit
# cell its LEF size.
proc ds::device_area {path model params lef} {
    set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
    if {[string match sky130_fd_sc_hd__* $model]} {
        return [expr {$m * [lef_area $lef $model]}]
    }
    foreach key {l} {
        if {![dict exists $params $key] || ![is_number [dict get $params $key]]} {
            fail "$path: $model without a number for $key"
        }
    }
    set l [dict get $params l]
    if {[regexp {^sky130_fd_pr__res_\w+_(\d+)p(\d+)$} $model -> whole part]} {
        set w "$whole.$part"
    } elseif {[dict exists $params w] && [is_number [dict get $params w]]} {
        set w [dict get $params w]
    } else {
        fail "$path: $model without a number for w"
    }
    if {![is_number $m]} {fail "$path: $model with m='$m'"}
    switch -glob -- $model {
        sky130_fd_pr__?fet_* {return [expr {$m * $w * ($l + 0.58)}]}
        sky130_fd_pr__res_*  {return [expr {$m * $w * $l}]}
        sky130_fd_pr__cap_mim_* {return [expr {$m * $w * $l}]}
        default {fail "$path: no area rule for $model"}
    }
}

proc ds::lef_area {lef cell} {
    variable lef_lines
    if {![info exists lef_lines]} {set lef_lines [split [slurp $lef "kit LEF"] \n]}
    set inside 0
    foreach line $lef_lines {
        set words [regexp -all -inline {\S+} $line]
        if {$words eq [list MACRO $cell]} {set inside 1; continue}
        if {!$inside} continue
        if {[lindex $words 0] eq "END" && [lindex $words 1] eq $cell} break
        if {[lindex $words 0] eq "SIZE" && [lindex $words 2] eq "BY"} {
            lassign $words - w - h
            if {[is_number $w] && [is_number $h]} {return [expr {$w * $h}]}
        }
    }
    fail "$lef: no SIZE for $cell"
}

proc ds::netlist_area {path lef} {
    set total 0.0
    foreach device [devices $path] {
        lassign $device model params
        set total [expr {$total + [device_area $path $model $params $lef]}]
    }
    return $total
}

# The kit cells of zt_ctrl, from the subcircuit that a deck of the run carries.
proc ds::ctrl_area {deck lef} {
    set inside 0
    set total 0.0
    set count 0
    foreach line [split [slurp $deck "run deck"] \n] {
        if {[regexp -nocase {^\.subckt zt_ctrl\M} $line]} {set inside 1; continue}
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} {set inside 2; break}
        if {![regexp -nocase {^x} $line]} continue
        set cell [lindex [regexp -all -inline {\S+} $line] end]
        if {![string match sky130_fd_sc_hd__* $cell]} {fail "$deck: zt_ctrl holds '$cell', not a kit cell"}
        set total [expr {$total + [lef_area $lef $cell]}]
        incr count
    }
    if {$inside != 2} {fail "$deck: no whole .subckt zt_ctrl"}
    if {!$count} {fail "$deck: zt_ctrl has no cell"}
    return [list $total $count]
}

# ---- plots ----

proc ds::gnuplot {script png} {
    set gp [auto_execok gnuplot]
    if {$gp eq ""} {fail "gnuplot is not installed (bash scripts/setup.sh installs gnuplot-nox)"}
    set path "$png.gp"
    set stream [open $path w]
    puts $stream $script
    close $stream
    set failed [catch {exec {*}$gp $path 2>@1} output]
    file delete $path
    if {$failed} {fail "gnuplot failed on [file tail $png]: $output"}
    if {![file exists $png] || [file size $png] == 0} {fail "gnuplot wrote no [file tail $png]"}
}

# A datablock of gnuplot: one line of numbers for each point.
proc ds::block {name points keys} {
    set lines [list "\$$name << EOD"]
    foreach point $points {
        lappend lines [join [lmap key $keys {dict get $point $key}] " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc ds::plot_head {png title xlabel ylabel} {
    return [join [list \
        "set terminal png notruecolor size 640,400 medium" \
        "set output '$png'" \
        "set termoption noenhanced" \
        "set title \"$title\"" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"$ylabel\"" \
        "set grid" \
        "set key outside right top" \
        "set border 3" \
        "set tics nomirror" \
        "set autoscale xfixmin" \
        "set autoscale xfixmax"] \n]
}

proc ds::colour {index} {
    variable colours
    return [lindex $colours [expr {$index % [llength $colours]}]]
}

# The configuration's cells that are not drawn.
proc ds::schematic_cells {config} {
    set drawn [dict get $config drawn]
    return [lmap cell [dict get $config cells] {
        if {$cell in $drawn} continue
        set cell
    }]
}

# Each row's source, from the cells files of its bench's runs: whether the core was extracted.
proc ds::row_sources {config run rows schematic_cells} {
    set sources {}
    dict for {rowname row} $rows {
        set bench [dict get $row bench]
        # the command benches: no cells file, their source by what they run
        set command_sources {
            model       "model against extraction"
            model_modes "model (Icarus)"
            logic_rtl   "RTL (Icarus)"
            logic_flow  "OpenROAD flow (gate netlist and layout)"
        }
        if {[dict exists $command_sources $bench]} {
            dict set sources $rowname [dict get $command_sources $bench]
            continue
        }
        if {![llength [dict get $row records]]} {
            dict set sources $rowname "none"
            continue
        }
        if {[dict exists $sources @$bench]} {
            dict set sources $rowname [dict get $sources @$bench]
            continue
        }
        set files [glob -nocomplain -directory [file join $run spec $bench] */cells.spice]
        if {![llength $files]} {fail "missing file: no $run/spec/$bench/*/cells.spice for row $rowname"}
        set kinds {}
        set blocks {}
        foreach file $files {
            set text [slurp $file "cells file"]
            set kind [expr {[regexp -line {^\* zt_preamp, extracted by Magic$} $text] ? "extracted" : "schematic"}]
            if {$kind ni $kinds} {lappend kinds $kind}
            foreach {- cell} [regexp -all -inline -line -nocase {^\.subckt (\w+)} $text] {
                if {$cell in [dict get $config cells] && $cell ni $blocks} {lappend blocks $cell}
            }
        }
        if {[llength $kinds] != 1} {fail "bench $bench: some runs extracted the core and some did not"}
        if {$kinds eq "extracted" && [llength $schematic_cells]} {
            set source "extraction (core) with schematic (other blocks)"
        } elseif {$kinds eq "extracted"} {
            set source "extraction"
        } elseif {[llength $blocks] == 1} {
            set source "schematic ($blocks alone)"
        } else {
            set source "schematic"
        }
        dict set sources @$bench $source
        dict set sources $rowname $source
    }
    return $sources
}

# ---- zt_dual ----

# The parameters that a row sweeps inside one corner and common mode (the start-up bench's runs,
# the crosstalk bench's directions). The sheet gives the worst of them at each corner.
namespace eval ds {
    variable swept {run dir}
}

# How far a figure lies inside a row's limit ('at most 6', 'at least 1', both): negative outside.
proc ds::margin {limit value} {
    set margins {}
    if {[regexp {at most ([-+0-9.eE]+)} $limit -> high] && [is_number $high]} {
        lappend margins [expr {$high - $value}]
    }
    if {[regexp {at least ([-+0-9.eE]+)} $limit -> low] && [is_number $low]} {
        lappend margins [expr {$value - $low}]
    }
    if {![llength $margins]} {fail "can't read the limit '$limit'"}
    return [tcl::mathfunc::min {*}$margins]
}

# A row's records with its swept parameters folded: for each corner, common mode and note the
# record nearest its limit or beyond it. Returns {records {NAME {VALUE ...}}}, the second the
# values that each swept parameter took.
proc ds::fold_swept {rowname row} {
    variable swept
    set limit [dict get $row limit]
    set groups {}
    set taken {}
    foreach record [dict get $row records] {
        set params [dict get $record params]
        dict lappend groups [list [dict get $record corner] [dict remove $params {*}$swept] \
                                 [dict get $record note]] $record
        foreach name $swept {
            if {![dict exists $params $name]} continue
            set value [dict get $params $name]
            if {![dict exists $taken $name] || $value ni [dict get $taken $name]} {
                dict lappend taken $name $value
            }
        }
    }
    set folded {}
    dict for {key records} $groups {
        set seen {}
        set worst ""
        foreach record $records {
            set params [dict get $record params]
            set where [lmap name $swept {expr {[dict exists $params $name] ? [dict get $params $name] : ""}}]
            if {$where in $seen} {fail "row $rowname has two figures at [place $record]"}
            lappend seen $where
            if {$worst eq "" || [margin $limit [dict get $record value]] < [margin $limit [dict get $worst value]]} {
                set worst $record
            }
        }
        lappend folded $worst
    }
    dict for {name values} $taken {
        dict set taken $name [lsort -real $values]
    }
    return [list $folded $taken]
}

# The folder of a record's run under spec/BENCH, as signoff names it: tt_vcm_1.05, ss_hot_run_2.
proc ds::folder {record} {
    set name [dict get $record corner]
    dict for {key value} [dict get $record params] {append name _${key}_$value}
    return $name
}

# Two prints of one figure (values.csv and a run log) agree to five digits.
proc ds::agree {a b} {
    return [expr {abs($a - $b) <= 1e-5 * max(abs($a), abs($b))}]
}

# A row of zt_dual that the sheet reads by name, with figures in this run.
proc ds::dual_row {rows run name} {
    if {![dict exists $rows $name]} {fail "missing row: zt_dual's configuration has no row $name"}
    set row [dict get $rows $name]
    if {![llength [dict get $row records]]} {fail "missing row: $name has no figure in $run/spec/values.csv"}
    return $row
}

# zt_dual's sign-off run, read and checked in full: {config rows verdict sources idd wake}. Each
# row's records are folded over its swept parameters (its 'swept' key says which it took); idd
# holds the dual_idd bench's figures at the typical point, wake the OC channel's wake time at
# each corner, as records.
proc ds::read_dual {config_path run corners} {
    variable typ_corner
    variable typ_vcm
    if {![file isdirectory $run]} {fail "missing folder: $run (--dual-run)"}
    set config [read_config $config_path]
    set own [dict get $config corner_order]
    if {[lsort $own] ne [lsort $corners]} {
        fail "zt_dual's configuration runs the corners [join $own {, }], the comparator's [join $corners {, }]"
    }
    lassign [read_rows $config $run] rows verdict
    set sources [row_sources $config $run $rows [schematic_cells $config]]
    dict for {rowname row} $rows {
        lassign [fold_swept $rowname $row] folded taken
        dict set rows $rowname records $folded
        dict set rows $rowname swept $taken
    }

    # supply current: the bench's log at the typical point, checked against its two rows
    set row [dual_row $rows $run dual_idd]
    set typical [dict get [extremes [dict get $row records]] typical]
    if {$typical eq ""} {fail "row dual_idd has no figure at $typ_corner, Vcm $typ_vcm V"}
    set path [log_path $run [dict get $row bench] [folder $typical]]
    set log [parse_log $path]
    set idd {}
    foreach figure {idd_dual_ua idd_dual_off_ua idd_comp_ua idd_off_pct} {
        dict set idd $figure [log_figure $log $path $figure]
    }
    set offrow [dual_row $rows $run dual_idd_enoc_low]
    set offtypical [dict get [extremes [dict get $offrow records]] typical]
    if {$offtypical eq ""} {fail "row dual_idd_enoc_low has no figure at $typ_corner, Vcm $typ_vcm V"}
    foreach {figure record rowname} [list idd_dual_ua $typical dual_idd idd_off_pct $offtypical dual_idd_enoc_low] {
        if {![agree [dict get $idd $figure] [dict get $record value]]} {
            fail "$path: $figure is [dict get $idd $figure] but row $rowname is [dict get $record value] at [place $record] (a log of another run?)"
        }
    }

    # the OC channel's wake time, from the logs of the runs that gave enoc_vbn
    set row [dual_row $rows $run enoc_vbn]
    regexp {^\w+\.(\w+)$} [dict get $row figure] -> vbn_figure
    set wake {}
    foreach record [dict get $row records] {
        set path [log_path $run [dict get $row bench] [folder $record]]
        set log [parse_log $path]
        set vbn [log_figure $log $path $vbn_figure]
        if {![agree $vbn [dict get $record value]]} {
            fail "$path: $vbn_figure is $vbn but row enoc_vbn is [dict get $record value] at [place $record] (a log of another run?)"
        }
        set ns [log_figure $log $path oc_wake_ns]
        # the bench prints 500 when OCOUT did not fall while ENOC was high
        if {$ns >= 500 || $ns <= 0} {fail "$path: oc_wake_ns is $ns: OCOUT did not fall while ENOC was high"}
        lappend wake [dict replace $record value $ns note ""]
    }
    foreach record [list [dict get [extremes $wake] typical] [dict get [extremes [dict get $row records]] typical]] {
        if {$record eq ""} {fail "row enoc_vbn has no figure at $typ_corner, Vcm $typ_vcm V"}
    }
    foreach corner $corners {
        set count 0
        foreach record $wake {
            if {[dict get $record corner] eq $corner} {incr count}
        }
        if {$count != 1} {fail "row enoc_vbn has $count figures at $corner (one expected, for the wake time)"}
    }
    return [dict create config $config rows $rows verdict $verdict sources $sources idd $idd wake $wake]
}

# ---- the sheet ----

proc ds::main {argv} {
    variable root
    variable pictures
    variable typ_corner
    variable typ_vcm
    variable overdrives
    set nomodel 0
    set config_path [file join $root signoff zt_comp.toml]
    set lef ""
    set core_name ""
    set dual_config_path [file join $root signoff zt_dual.toml]
    set dual_run ""
    set dual_name ""
    set args {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -glob -- $word {
            --no-model  {set nomodel 1}
            --config    {set argv [lassign $argv config_path]}
            --kit-lef   {set argv [lassign $argv lef]}
            --core-name {set argv [lassign $argv core_name]}
            --dual-run  {set argv [lassign $argv dual_run]}
            --dual-name {set argv [lassign $argv dual_name]}
            --dual-config {set argv [lassign $argv dual_config_path]}
            --help - -h {puts [usage]; return 0}
            --*         {puts stderr "datasheet: unknown option $word\n[usage]"; return 2}
            default     {lappend args $word}
        }
    }
    if {[llength $args] != 4 || [lindex $args 3] eq ""} {
        puts stderr [usage]
        return 2
    }
    lassign $args run core out name
    if {$dual_run eq ""} {
        fail "no --dual-run DIR: the sheet covers zt_dual and needs the output folder of `signoff run signoff/zt_dual.toml`"
    }
    if {$core_name eq ""} {set core_name $name}
    if {$dual_name eq ""} {set dual_name $name}
    if {$lef eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {fail "PDK_ROOT is not set and no --kit-lef given"}
        set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    }
    foreach folder [list $run $core] {
        if {![file isdirectory $folder]} {fail "missing folder: $folder"}
    }

    # -- the rows
    set config [read_config $config_path]
    set corners [dict get $config corner_order]
    if {$typ_corner ni $corners} {fail "the configuration has no corner $typ_corner"}
    lassign [read_rows $config $run] rows verdict
    set vcms {}
    dict for {rowname row} $rows {
        foreach record [dict get $row records] {
            if {[dict exists $record params vcm]} {
                set v [dict get $record params vcm]
                if {$v ni $vcms} {lappend vcms $v}
            }
        }
    }
    set vcms [lsort -real $vcms]
    if {$typ_vcm ni $vcms} {fail "values.csv has no point at vcm=$typ_vcm"}
    set typ_where "${typ_corner}_vcm_$typ_vcm"
    set dual [read_dual $dual_config_path $dual_run $corners]
    set drawn [dict get $config drawn]
    set schematic_cells [schematic_cells $config]

    set sources [row_sources $config $run $rows $schematic_cells]

    # -- the figures that are no rows, at every corner and common mode
    set points {}
    foreach corner $corners {
        foreach vcm $vcms {lappend points [list $corner $vcm]}
    }
    set logs {}
    foreach bench {preamp_ac noise zin} {
        foreach point $points {
            lassign $point corner vcm
            set where "${corner}_vcm_$vcm"
            set path [log_path $run $bench $where]
            dict set logs $bench $where [list $path [parse_log $path]]
        }
    }
    set extra {
        fin_mhz  {preamp_ac MHz "input pole: GP-GN 3 dB below its 1 MHz value (source, TGs and C_in)"}
        gain1_db {preamp_ac dB  "stage 1 gain at 1 MHz, O1P-O1N over GP-GN, in place"}
        bw1_mhz  {preamp_ac MHz "stage 1 -3 dB bandwidth, in place"}
        gain2_db {preamp_ac dB  "stage 2 gain at 1 MHz, O2P-O2N over O1P-O1N, loaded by zt_d2s"}
        bw2_mhz  {preamp_ac MHz "stage 2 -3 dB bandwidth, loaded by zt_d2s"}
    }
    set extra_records {}
    dict for {figure spec} $extra {
        lassign $spec bench unit about
        foreach point $points {
            lassign $point corner vcm
            lassign [dict get $logs $bench "${corner}_vcm_$vcm"] path log
            dict lappend extra_records $figure [dict create corner $corner params [list vcm $vcm] \
                note "" value [log_figure $log $path $figure]]
        }
    }
    # the shunt's margin: a number where a remainder is negative, else the deck says so
    set margins {}
    set unbounded {}
    set margin_detail {}
    foreach point $points {
        lassign $point corner vcm
        set where "${corner}_vcm_$vcm"
        lassign [dict get $logs zin $where] path log
        set gneg [log_figure $log $path gneg_us]
        set gsh [log_figure $log $path gsh_us]
        set fneg [log_figure $log $path fneg_mhz]
        set record [dict create corner $corner params [list vcm $vcm] note ""]
        if {$gneg > 0} {
            set margin [log_figure $log $path shunt_margin]
            dict set record value $margin
            lappend margins $record
            dict set margin_detail $where [list $gsh $gneg $fneg]
        } else {
            if {"shunt no negative conductance" ni [dict get $log notes]} {
                fail "$path: gneg_us is $gneg but the deck did not say 'shunt no negative conductance'"
            }
            lappend unbounded [place $record]
        }
    }

    # -- the curves of the plots: every corner at the typical common mode
    set curves {}
    foreach corner $corners {
        set where "${corner}_vcm_$typ_vcm"
        foreach {bench curve keys} {
            preamp_ac preamp_ac {f_hz gain_db gain1_db gain2_db}
            noise     noise     {f_hz vn_nv}
            zin       zin       {f_hz re_ohm}
        } {
            lassign [dict get $logs $bench $where] path log
            dict set curves $curve $corner [log_curve $log $path $curve $keys]
        }
    }

    # -- delay against overdrive at each corner, Vcm typ_vcm: the model at every overdrive (model
    # bench), the transistors at 5 and 10 mV (rows delay_5mv and delay_10mv, bench tpd); the model
    # bench's check simulates the transistors at 10 mV only
    set delays {}
    if {!$nomodel} {
        foreach corner $corners {
            set path [file join $run spec model $corner command.log]
            if {![file exists $path]} {
                fail "the model bench's logs are missing ($path): the model is not built yet, or this run left it out; run with --no-model to print its plot and row as 'not in this run'"
            }
            set log [parse_log $path]
            foreach od $overdrives {
                dict set delays $corner md $od [log_figure $log $path md_td${od}_ns]
            }
            foreach {od rowname} {5 delay_5mv 10 delay_10mv} {
                if {![dict exists $rows $rowname]} {
                    if {$od == 10} {fail "missing row: delay_10mv"}
                    continue
                }
                set found {}
                foreach record [dict get $rows $rowname records] {
                    if {[dict get $record corner] eq $corner && [dict exists $record params vcm]
                            && [dict get $record params vcm] == $typ_vcm} {
                        lappend found [dict get $record value]
                    }
                }
                if {[llength $found] != 1} {
                    fail "row $rowname: [llength $found] figures at $corner, Vcm $typ_vcm V (one expected)"
                }
                dict set delays $corner tr $od [lindex $found 0]
            }
        }
    }

    # -- the hysteresis rows, and the chatter bench's curves at the typical point
    set hyst [hysteresis $rows $corners $vcms]
    set path [log_path $run chatter $typ_where]
    set log [parse_log $path]
    foreach {figure key} {edges_up up edges_down down edges_off off} {
        set value [log_figure $log $path $figure]
        set typical [dict get $hyst $key e typical value]
        if {$value != $typical} {
            fail "$path: $figure is $value but row [dict get $hyst $key name] is $typical at $typ_corner (a log of another run?)"
        }
    }
    set chatter {}
    foreach {code up down} {01 edges_up edges_down 00 edges_off_up edges_off_down} {
        set points [log_curve $log $path chatter$code {t_ns vd_mv out_v}]
        if {![dict exists $log bands $code]} {
            fail "missing figure: $path has no line 'code $code: band RISING to FALLING V'"
        }
        dict set chatter $code [dict create points $points band [dict get $log bands $code] \
            edges [list [log_figure $log $path $up] [log_figure $log $path $down]]]
    }

    # -- the area
    set core_report [read_report_figures [file join $core report.json]]
    set area_key "zt_preamp.area_um2"
    if {![dict exists $core_report $area_key] || ![is_number [dict get $core_report $area_key]]} {
        fail "$core/report.json has no figure $area_key"
    }
    set core_area [dict get $core_report $area_key]
    set core_devices [netlist_area [file join $core netlists zt_preamp.spice] $lef]
    set factor [expr {$core_area / $core_devices}]
    set blocks {}
    foreach cell $schematic_cells {
        set path [file join $run netlists $cell.schematic.spice]
        lappend blocks [list $cell [netlist_area $path $lef] "devices of its schematic"]
    }
    lassign [ctrl_area [file join $run spec preamp_ac $typ_where run.sp] $lef] ctrl_cells ctrl_count
    lappend blocks [list zt_ctrl $ctrl_cells "$ctrl_count kit cells at their LEF size"]

    # -- the sheet's text first: nothing is written until every figure has been read and checked
    # The sheet names the runs and the command, never the folders read: they are one machine's.
    set md [sheet $config $rows $verdict $sources $extra $extra_records $margins $unbounded \
                $margin_detail $nomodel $corners $vcms [shown_path $config_path] $out $name $core_name \
                $core_area $core_devices $factor $blocks $schematic_cells $drawn $hyst \
                $dual $dual_name [shown_path $dual_config_path]]
    file mkdir $out
    set pngs {}
    lappend pngs [plot_preamp $out $curves $corners $typ_corner $typ_vcm $name]
    lappend pngs [plot_noise $out $curves $corners $typ_vcm $name]
    lappend pngs [plot_zin $out $curves $corners $typ_vcm $name]
    lappend pngs [plot_chatter $out $chatter $typ_corner $typ_vcm $name]
    set delay_png [file join $out datasheet_delay.png]
    if {$nomodel} {
        # a plot of an earlier run must not stand beside this sheet
        file delete $delay_png
    } else {
        lappend pngs [plot_delay $out $delays $corners $name]
    }
    # Copy the core's pictures beside a sheet written outside doc/: a link that climbed out of
    # OUT to reach them would name the folders of this machine.
    if {[file normalize $out] ne [file join $root doc]} {
        foreach {file -} $pictures {
            file copy -force [file join $root doc $file] $out
            lappend pngs $file
        }
    }
    set tmp [file join $out .datasheet.md.tmp]
    set stream [open $tmp w]
    puts -nonewline $stream $md
    close $stream
    file rename -force $tmp [file join $out datasheet.md]
    puts "datasheet: wrote [file join $out datasheet.md] and [join [lmap p $pngs {file tail $p}] {, }]"
    return 0
}

# A configuration as the sheet names it: from the project's root, else its file name alone.
proc ds::shown_path {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {return [string range $path [string length $root/] end]}
    return [file tail $path]
}

proc ds::read_report_figures {path} {
    set text [slurp $path "report"]
    if {[catch {json::json2dict $text} report]} {fail "$path: can't parse: $report"}
    if {![dict exists $report figures]} {fail "$path: no 'figures'"}
    return [dict get $report figures]
}

proc ds::usage {} {
    return "usage: tclsh scripts/datasheet.tcl \[--no-model\] \[--config FILE\] \[--kit-lef FILE\] \[--core-name NAME\] \[--dual-config FILE\] \[--dual-name NAME\] --dual-run DUAL_RUN_DIR RUN_DIR CORE_RUN_DIR OUT_DIR \"RUN NAME\""
}

# ---- the four plots ----

proc ds::plot_preamp {out curves corners typ_corner typ_vcm name} {
    set png [file join $out datasheet_preamp.png]
    set script [plot_head $png "Preamp response at Vcm $typ_vcm V, run $name" "frequency (Hz)" "gain (dB)"]
    append script "\nset logscale x\nset format x '%.0s%c'\nset yrange \[-20:*\]\n"
    set plots {}
    set i 0
    foreach corner $corners {
        append script [block p$i [dict get $curves preamp_ac $corner] {f_hz gain_db gain1_db gain2_db}] \n
        lappend plots "\$p$i using 1:2 with lines lw 2 lc rgb '[colour $i]' title '$corner, two stages'"
        if {$corner eq $typ_corner} {set typ $i}
        incr i
    }
    lappend plots "\$p$typ using 1:3 with lines lw 1 lc rgb '#7f7f7f' title '$typ_corner, stage 1'"
    lappend plots "\$p$typ using 1:4 with lines lw 1 lc rgb '#17becf' title '$typ_corner, stage 2'"
    append script "plot [join $plots {, }]\n"
    gnuplot $script $png
    return $png
}

# One curve a corner, from the bench's curve lines: X and Y name the columns, SETTINGS are gnuplot
# lines after the head.
proc ds::plot_corners {png title xlabel ylabel settings points corners x y} {
    set script [plot_head $png $title $xlabel $ylabel]
    append script "\n$settings"
    set plots {}
    set i 0
    foreach corner $corners {
        append script [block c$i [dict get $points $corner] [list $x $y]] \n
        lappend plots "\$c$i using 1:2 with lines lw 2 lc rgb '[colour $i]' title '$corner'"
        incr i
    }
    append script "plot [join $plots {, }]\n"
    gnuplot $script $png
    return $png
}

proc ds::plot_noise {out curves corners typ_vcm name} {
    plot_corners [file join $out datasheet_noise.png] \
        "Input-referred noise density at Vcm $typ_vcm V, run $name" "frequency (Hz)" "nV/rtHz" \
        "set logscale xy\nset format x '%.0s%c'\n" [dict get $curves noise] $corners f_hz vn_nv
}

proc ds::plot_zin {out curves corners typ_vcm name} {
    set positive 1
    foreach corner $corners {
        foreach point [dict get $curves zin $corner] {
            if {[dict get $point re_ohm] <= 0} {set positive 0}
        }
    }
    plot_corners [file join $out datasheet_zin.png] \
        "Least real part at the preamp gates, Vcm $typ_vcm V, run $name" "frequency (Hz)" "Re Z (ohm)" \
        "set format x '%.0s%c'\n[expr {$positive ? "set logscale xy" : "set logscale x"}]\n" \
        [dict get $curves zin] $corners f_hz re_ohm
}

proc ds::plot_delay {out delays corners name} {
    variable overdrives
    set png [file join $out datasheet_delay.png]
    set script [plot_head $png "Delay against overdrive, run $name" "overdrive (mV)" "delay (ns)"]
    append script "\nset logscale x\nset xrange \[1.5:70\]\nset xtics ([join $overdrives {, }])\n"
    set plots {}
    set i 0
    foreach corner $corners {
        set model [lmap od $overdrives {dict create od $od md [dict get $delays $corner md $od]}]
        set transistors [lmap od [lsort -integer [dict keys [dict get $delays $corner tr]]] {
            dict create od $od tr [dict get $delays $corner tr $od]
        }]
        append script [block m$i $model {od md}] \n [block t$i $transistors {od tr}] \n
        lappend plots "\$m$i using 1:2 with lines lw 2 lc rgb '[colour $i]' title '$corner, model'"
        lappend plots "\$t$i using 1:2 with points pt 7 ps 1.5 lc rgb '[colour $i]' title '$corner, transistors'"
        incr i
    }
    append script "plot [join $plots {, }]\n"
    gnuplot $script $png
    return $png
}

# Two panels stacked, code 01 above code 00: the input (mV, left) and OUT (V, right) against time,
# with the rising and the falling threshold that the bench found at that code.
proc ds::plot_chatter {out chatter typ_corner typ_vcm name} {
    set png [file join $out datasheet_chatter.png]
    set lines [list \
        "set terminal png notruecolor size 640,640 medium" \
        "set output '$png'" \
        "set termoption noenhanced" \
        "set multiplot layout 2,1 title \"Slow noisy crossing at $typ_corner, Vcm $typ_vcm V, run $name\"" \
        "set xlabel \"time (ns)\"" \
        "set ylabel \"input (mV)\"" \
        "set y2label \"OUT (V)\"" \
        "set grid" \
        "set key inside left top Left reverse opaque box" \
        "set border 11" \
        "set tics nomirror" \
        "set y2tics" \
        "set y2range \[-0.1:1.9\]" \
        "set autoscale xfixmin" \
        "set autoscale xfixmax"]
    foreach code {01 00} {
        set panel [dict get $chatter $code]
        lassign [dict get $panel edges] up down
        lassign [dict get $panel band] rising falling
        lappend lines [block c$code [dict get $panel points] {t_ns vd_mv out_v}]
        set title "HYS1 HYS0 = $code: [edges $up] up, [edges $down] down"
        # the key once, in the upper panel's empty corner: the lower one has the same colours
        if {$code eq "00"} {lappend lines "unset key"}
        lappend lines "set title \"$title\"" "plot [join [list \
            "\$c$code using 1:2 axes x1y1 with lines lw 1 lc rgb '[colour 2]' title 'input'" \
            "[expr {1e3 * $rising}] axes x1y1 with lines lw 1 lc rgb '[colour 1]' title 'rising threshold'" \
            "[expr {1e3 * $falling}] axes x1y1 with lines lw 1 lc rgb '[colour 4]' title 'falling threshold'" \
            "\$c$code using 1:3 axes x1y2 with lines lw 2 lc rgb '[colour 0]' title 'OUT'"] {, }]"
    }
    lappend lines "unset multiplot"
    gnuplot [join $lines \n] $png
    return $png
}

proc ds::edges {count} {
    set count [expr {round($count)}]
    return [expr {$count == 1 ? "1 edge" : "$count edges"}]
}

# ---- the text ----

proc ds::sheet {config rows verdict sources extra extra_records margins unbounded margin_detail
                nomodel corners vcms config_file out name core_name core_area core_devices factor
                blocks schematic_cells drawn hyst dual dual_name dual_config_file} {
    variable root
    variable pictures
    variable typ_corner
    variable typ_vcm
    set L {}
    set cfg [dict get $config corners]
    set vdds [lmap c $corners {dict get $cfg $c vdd}]
    set temps [lmap c $corners {dict get $cfg $c temp}]
    set vdd_lo [tcl::mathfunc::min {*}$vdds]
    set vdd_hi [tcl::mathfunc::max {*}$vdds]
    set t_lo [tcl::mathfunc::min {*}$temps]
    set t_hi [tcl::mathfunc::max {*}$temps]
    set vcm_lo [lindex $vcms 0]
    set vcm_hi [lindex $vcms end]

    lappend L "# zinc-trip: datasheet" ""
    lappend L "Generated by `scripts/datasheet.tcl` from the sign-off run **$name** (`signoff run $config_file`, verdict SIGNOFF [string toupper $verdict]), the core's sign-off **$core_name** (`signoff run signoff/zt_preamp.toml`) and zt_dual's sign-off **$dual_name** (`signoff run $dual_config_file`, verdict SIGNOFF [string toupper [dict get $dual verdict]]). Do not edit: regenerate it from the three runs with `make datasheet`."
    if {$nomodel} {
        lappend L "" "Generated with `--no-model`: the real-number model's bench is not in this run, so its row and its plot read \"not in this run\"."
    }
    lappend L "" "## What it is" ""
    lappend L "zinc-trip is a continuous-time comparator for the zero-current detector of a synchronous buck converter. It watches the converter's level-shifted current sense and raises OUT when the inductor current crosses zero, so that the controller turns the low-side switch off before the current reverses. A production tester reaches its offset and gain through static test-mode pins; there is no clock. A second top, `zt_dual`, adds the converter's overcurrent comparator, a second channel of the same design with its own enable ENOC and a READY pin (section \"zt_dual\" at the end)."
    lappend L "" "Inside: an RC-degenerated two-stage preamp (`nfet_01v8_lvt` pairs, `res_high_po` loads, split tails bridged by 2Rs in parallel with Cs/2, gate shunts to a bypassed mid node), a differential-to-single-ended stage (current-mirror OTA), a CMOS output buffer (a NAND4 of D, PDB, RDY and VOK into a Schmitt trigger that drives OUT), a programmable hysteresis (`zt_hyst`: 1, 2 or 4 units of current mirrored from the bias's VBN and steered by the buffer's NAND4 node NB into the stage-2 loads, as positive feedback), a constant-gm bias with start-up, a supply qualification (`zt_uvlo`: VOK high above its threshold V_on, low again below V_off, from device thresholds and a resistor current, no reference), and a transmission-gate test mux. The preamp core `[join $drawn {, }]` is drawn; [names_are $schematic_cells] still schematics, and `zt_ctrl` is kit cells."
    lappend L "" "## Pins" ""
    lappend L "| pin | direction | function |" "|---|---|---|"
    foreach {pin dir text} {
        VDD supply "$vdd_lo to $vdd_hi V"
        VSS supply "ground"
        INP input "comparator input, P side (normal and observe modes); common mode $vcm_lo to $vcm_hi V behind 500 ohm; in offset test and gain test, hold INP and INN at equal levels"
        INN input "comparator input, N side"
        TP input "tester input, P side (offset-test and gain-test modes); outside offset test and gain test, hold TP and TN at equal levels (both at the input common mode, or both on VSS)"
        TN input "tester input, N side"
        ATP output "stage-2 output O2P through 20 kohm and a transmission gate (gain-test and observe modes); leave unconnected outside gain test and observe mode: held at VSS, the off switch leaks and power-down current exceeds 2 uA at ff_hot"
        ATN output "stage-2 output O2N, likewise, and likewise left unconnected outside gain test and observe mode"
        EN input "enable, CMOS level: low is power-down"
        TM1 input "test mode, static, CMOS level"
        TM0 input "test mode, static, CMOS level"
        HYS1 input "hysteresis code, static, CMOS level"
        HYS0 input "hysteresis code, static, CMOS level"
        OUT output "high when the selected P input is above N by more than the trip point; low in power-down, until the bias is ready, and while VDD is below V_on (rising) or V_off (falling)"
    } {
        lappend L "| $pin | $dir | [subst $text] |"
    }
    lappend L "" "## Modes" "" "Mode pins are static (\"zinc-trip: architecture\", \"Top level\")." ""
    lappend L "| EN | TM1 TM0 | mode | preamp inputs | ATP, ATN | OUT |" "|---|---|---|---|---|---|"
    lappend L "| 0 | x x | power-down | INP, INN | open | 0 |"
    lappend L "| 1 | 0 0 | normal | INP, INN | open | compares |"
    lappend L "| 1 | 0 1 | offset test | TP, TN | open | compares |"
    lappend L "| 1 | 1 0 | gain test | TP, TN | stage-2 output | compares |"
    lappend L "| 1 | 1 1 | observe | INP, INN | stage-2 output | compares |"
    lappend L "" "The input pair that a mode does not select (TP and TN in normal and observe modes, INP and INN in offset test and gain test) must be held at equal levels, because its off input switches leak into the selected path's 500 ohm at 125 C. With that pair at opposite rails the trip point moves by more than the 10 mV overdrive at ff_hot, and a tester in offset test reads a false offset of the same order."
    lappend L "" "HYS1 HYS0 select the hysteresis, which applies in every mode while EN is high (`zt_ctrl` decodes HEN0 = EN & HYS0 and HEN1 = EN & HYS1). The width is the total width between the rising and the falling threshold, and the band is centred on the trip point. Because the output stage is a Schmitt trigger on NB, the hysteresis current switches before OUT moves." ""
    lappend L "| HYS1 HYS0 | hysteresis | typical width at $typ_corner (mV) |" "|---|---|---|"
    foreach {code text} {00 off 01 "2 mV" 10 "4 mV" 11 "8 mV"} {
        lappend L "| [string index $code 0] [string index $code 1] | $text | [width [dict get $hyst widths $code e typical]] |"
    }

    lappend L "" "## Operating conditions" ""
    lappend L "VDD $vdd_lo to $vdd_hi V, $t_lo to $t_hi C, input common mode $vcm_lo to $vcm_hi V with each input behind 500 ohm. The sign-off runs these corners, each at Vcm [join $vcms {, }] V where a row has a common mode:" ""
    lappend L "| corner | process | VDD (V) | temperature (C) | resistors, capacitors |" "|---|---|---|---|---|"
    foreach c $corners {
        set rc [dict get $cfg $c res]
        if {$rc eq ""} {set rc typical} elseif {[dict get $cfg $c cap] ne $rc} {set rc "[dict get $cfg $c res], [dict get $cfg $c cap]"}
        lappend L "| $c | [dict get $cfg $c process] | [dict get $cfg $c vdd] | [dict get $cfg $c temp] | $rc |"
    }
    lappend L "" "### Conditions applied in simulation" ""
    lappend L "These are what the benches applied, not stress ratings: nothing beyond them was simulated."
    set other_vdd {}
    dict for {rowname row} $rows {
        foreach record [dict get $row records] {
            if {[dict exists $record params vdd]} {
                set text "[dict get $record corner] at VDD [dict get $record params vdd] V"
                if {$text ni $other_vdd} {lappend other_vdd $text}
            }
        }
    }
    set also [expr {[llength $other_vdd] ? " (and some rows at [join $other_vdd {, }])" : ""}]
    lappend L "" "- Supply: $vdd_lo to $vdd_hi V at the corners above$also; ramps from 0 V in 100 ns and in 10 us, a dip to 1.0 V for 2 us with 100 ns edges, and EN edges with VDD steady (start-up bench); DC sweeps of VDD from 1.0 to 1.7 V (zt_uvlo alone) and from the corner's supply down to 0.7 V (the whole comparator)."
    lappend L "- Temperature: $t_lo to $t_hi C."
    lappend L "- Inputs: common mode $vcm_lo, [lindex $vcms 1] and $vcm_hi V, each input through 500 ohm; differential steps of 100 mV with 200 ps edges ending 10 or 5 mV past the trip point, DC sweeps within +-30 mV, and -100 to +10 mV during start-up; TP and TN at the common mode."
    lappend L "- Loads: OUT drives a `sky130_fd_sc_hd__buf_2`; ATP and ATN carry 2 pF in the observe-mode delay row."
    lappend L "- Hysteresis: code 00 in every bench but `hyst` (each code), `tpd_hys` (code 11) and `chatter` (codes 01 and 00). The chatter bench ramps the input at 0.01 mV/ns from five times the comparator's own input-referred noise (its `.noise` rms) below the falling threshold to as far above the rising one and back, with white noise of that rms added (one sample a nanosecond, fixed seed)."

    # -- the electrical table
    lappend L "" "## Electrical characteristics" ""
    lappend L "Every row of the specification (locked limits) and of the project, from run **$name**: the least and the greatest figure over the [llength $corners] corners and the [llength $vcms] common modes, with the corner and common mode of each, and the typical figure ($typ_corner at Vcm $typ_vcm V, or $typ_corner where the row has no common mode)."
    lappend L "" "Source. The sign-off's values file writes \"schematic\" for every row, because [names_are $schematic_cells] still schematics; every bench simulates the drawn core `[join $drawn {, }]` from its extracted layout (capacitance only), as each run's cells file shows (\"zt_preamp, extracted by Magic\"). This sheet writes that source as \"extraction (core) with schematic (other blocks)\"."
    set notes {}
    foreach {title locked} {"The specification's rows" 1 "The project's rows" 0} {
        lappend L "" "### $title" ""
        lappend L "| row | what | limit | min | typ | max | unit | result | source, run |" "|---|---|---|---|---|---|---|---|---|"
        dict for {rowname row} $rows {
            if {[dict get $row locked] != $locked} continue
            lappend L [row_line $rowname $row [dict get $sources $rowname] $nomodel $name notes]
        }
    }
    if {[llength $notes]} {
        lappend L "" "Rows missed or not measured, with their reason:" ""
        foreach note $notes {lappend L "- $note"}
    }

    # -- the hysteresis
    set hyst_rows [concat [lmap code {00 01 10 11} {dict get $hyst widths $code name}] \
        [lmap key {delay up down off} {dict get $hyst $key name}]]
    set hyst_sources [lsort -unique [lmap rowname $hyst_rows {dict get $sources $rowname}]]
    lappend L "" "## Hysteresis" ""
    lappend L "The total width at each code over the [llength $corners] corners and the [llength $vcms] common modes, with the corner and common mode of the least and the greatest, and the typical width ($typ_corner at Vcm $typ_vcm V); run **$name**, source [join $hyst_sources {; }]. Every other row of this sheet is measured at code 00." ""
    lappend L "| HYS1 HYS0 | row | limit (mV) | min (mV) | typ (mV) | max (mV) | result |" "|---|---|---|---|---|---|---|"
    foreach code {00 01 10 11} {
        set entry [dict get $hyst widths $code]
        set e [dict get $entry e]
        set row [dict get $entry row]
        set cells [list "[string index $code 0] [string index $code 1]" "`[dict get $entry name]`" [dict get $row limit]]
        lappend cells "[width [dict get $e least]] ([place [dict get $e least] 1])" [width [dict get $e typical]]
        lappend cells "[width [dict get $e greatest]] ([place [dict get $e greatest] 1])" [hyst_result $row]
        lappend L "| [join $cells { | }] |"
    }
    lappend L "" "The delay at code 11 counts each overdrive past the threshold of its own direction. The chatter rows count OUT's edges on the slow noisy crossing at Vcm $typ_vcm V: each way at code 01, and at code 00 the more of the two directions, which is printed and gates nothing because OUT chatters without hysteresis." ""
    lappend L "| figure | row | limit | min | typ | max | unit | result |" "|---|---|---|---|---|---|---|---|"
    foreach {key about} {
        delay "10 mV delay at code 11"
        up    "OUT's edges on the rising crossing, code 01"
        down  "OUT's edges on the falling crossing, code 01"
        off   "OUT's edges at code 00, the more of the two directions"
    } {
        set entry [dict get $hyst $key]
        set e [dict get $entry e]
        set row [dict get $entry row]
        set unit [expr {[dict get $row unit] eq "" ? "-" : [dict get $row unit]}]
        lappend L "| $about | `[dict get $entry name]` | [dict get $row limit] | [cell [dict get $e least] 1] | [fmt [dict get $e typical value]] | [cell [dict get $e greatest] 1] | $unit | [hyst_result $row] |"
    }
    lappend L "" "The input and OUT on the crossing at $typ_corner, Vcm $typ_vcm V, at code 01 (above) and at code 00 (below), with the thresholds that the bench found at each code (bench `chatter`):" ""
    lappend L "!\[slow noisy crossing\](datasheet_chatter.png)"

    # -- offset over temperature
    lappend L "" "## Offset over temperature" ""
    lappend L "Sigma under mismatch (50 fixed-seed samples) and the trip point with no mismatch, at each corner that has a sigma row; run **$name**, source [offset_source $rows $sources]." ""
    lappend L "| corner | VDD (V) | temperature (C) | [join [lmap v $vcms {set _ "sigma at $v V (mV)"}] { | }] | [join [lmap v $vcms {set _ "systematic at $v V (mV)"}] { | }] |"
    lappend L "|[string repeat ---| [expr {3 + 2 * [llength $vcms]}]]"
    set sigma {}
    set systematic {}
    dict for {rowname row} $rows {
        if {[dict get $row figure] ne "offset.vos_mv"} continue
        foreach record [dict get $row records] {
            if {![dict exists $record params vcm]} continue
            set key "[dict get $record corner] [dict get $record params vcm]"
            if {[string match "sigma of *" [dict get $record note]]} {
                dict set sigma $key [dict get $record value]
            } elseif {[dict get $record note] eq ""} {
                dict set systematic $key [dict get $record value]
            }
        }
    }
    set any 0
    foreach c $corners {
        if {![dict exists $sigma "$c [lindex $vcms 0]"]} continue
        set any 1
        set cells {}
        foreach v $vcms {
            if {![dict exists $sigma "$c $v"]} {fail "offset: a sigma at $c but none at vcm=$v"}
            lappend cells [fmt [dict get $sigma "$c $v"]]
        }
        foreach v $vcms {
            if {![dict exists $systematic "$c $v"]} {fail "offset: no trip point with no mismatch at $c, vcm=$v"}
            lappend cells [fmt [dict get $systematic "$c $v"]]
        }
        lappend L "| $c | [dict get $cfg $c vdd] | [dict get $cfg $c temp] | [join $cells { | }] |"
    }
    if {!$any} {fail "offset: no sigma row at any corner"}

    # -- the preamp
    lappend L "" "## Preamp: input pole, stages, gate shunt" ""
    lappend L "Figures the `preamp_ac` and `zin` benches print beside their rows, over the [llength $corners] corners and [llength $vcms] common modes; run **$name**, source extraction (core) with schematic (other blocks)." ""
    lappend L "| figure | min | typ | max | unit |" "|---|---|---|---|---|"
    dict for {figure spec} $extra {
        lassign $spec bench unit about
        set e [extremes [dict get $extra_records $figure]]
        lappend L "| $about (`$bench.$figure`) | [cell [dict get $e least]] | [fmt [dict get $e typical value]] | [cell [dict get $e greatest]] | $unit |"
    }
    lappend L "" "Gate shunt (review FC-5): the stage-1 shunt's conductance over the largest negative conductance of the stage-1 gates without it, from 1 MHz to 5 GHz, differential and common-mode drives (`zin.shunt_margin`; the bench subtracts a replica of the shunt network, `res_high_po` 0.69 x 8 with the 22 x 22 um bypass, from each gate's admittance)."
    if {[llength $margins]} {
        set e [extremes $margins]
        set least [dict get $e least]
        set lw "[dict get $least corner]_vcm_[dict get $least params vcm]"
        lassign [dict get $margin_detail $lw] gsh gneg fneg
        set typ [dict get $e typical]
        if {$typ eq ""} {set typtext "no negative conductance at $typ_corner, $typ_vcm V"} else {set typtext [fmt [dict get $typ value]]}
        lappend L "" "| figure | min | typ | max |" "|---|---|---|---|"
        lappend L "| shunt margin | [cell $least] | $typtext | [cell [dict get $e greatest]] |"
        lappend L "" "The least margin: a shunt of [fmt $gsh] uS against [fmt $gneg] uS of negative conductance at [fmt $fneg] MHz ([place $least])."
    }
    if {[llength $unbounded]} {
        lappend L "" "No negative gate conductance without the shunt (margin unbounded) at: [join $unbounded {; }]."
    }

    # -- area
    lappend L "" "## Area" ""
    lappend L "The drawn core `zt_preamp`: **[format %.0f $core_area] um2** (`zt_preamp.area_um2`, the core's sign-off **$core_name**)."
    set rest 0.0
    foreach b $blocks {set rest [expr {$rest + [lindex $b 1]}]}
    set estimate [expr {$core_area + $factor * $rest}]
    lappend L "" "The whole IP, an estimate while [names_are $schematic_cells] schematics and `zt_ctrl` is kit cells: **about [format %.0f [expr {round($estimate / 100.0) * 100}]] um2**. Each block's device area is summed from its netlist in run **$name** (MOS W x (L + 0.58 um), a gate and a contacted source or drain strip per finger; poly resistors and MIM capacitors W x L; kit cells at their LEF size; each times m) and multiplied by a routing factor of [format %.2f $factor]: the drawn core's area over its own device area by the same rule ([format %.0f $core_devices] um2, dummies included, from its extracted netlist). The core is mostly MIM capacitors, so the factor is a stated guess for the other blocks, not a measurement." ""
    lappend L "| block | device area (um2) | estimated area (um2) | from |" "|---|---|---|---|"
    lappend L "| zt_preamp | [format %.0f $core_devices] | [format %.0f $core_area] (drawn) | its layout |"
    foreach b $blocks {
        lassign $b cell area how
        lappend L "| $cell | [format %.1f $area] | [format %.0f [expr {$factor * $area}]] | $how |"
    }
    lappend L "| whole IP | | [format %.0f $estimate] | |"

    # -- plots
    lappend L "" "## Plots" ""
    lappend L "Each corner at Vcm $typ_vcm V, run **$name**, core extracted, other blocks schematics; made from the curves the benches echo into their logs."
    lappend L "" "Delay against overdrive at Vcm $typ_vcm V: the model (bench `model`) and the transistors at 5 and 10 mV (bench `tpd`):" ""
    if {$nomodel} {
        lappend L "Not in this run: the model bench has not run."
    } else {
        lappend L "!\[delay against overdrive\](datasheet_delay.png)"
    }
    lappend L "" "Preamp response, source behind 500 ohm to O2P-O2N loaded by `zt_d2s` (bench `preamp_ac`); stage 1 (O1P-O1N over GP-GN) and stage 2 (O2 over O1) at $typ_corner:" ""
    lappend L "!\[preamp response\](datasheet_preamp.png)"
    lappend L "" "Input-referred noise density, 500 ohm source resistors noiseless (bench `noise`):" ""
    lappend L "!\[noise density\](datasheet_noise.png)"
    lappend L "" "Least real part of the impedance at the four preamp gates, each probed alone, each pair differentially and in common mode, shunts included (bench `zin`):" ""
    lappend L "!\[gate real part\](datasheet_zin.png)"

    lappend L "" "## The drawn core" "" "Pictures made by `make pictures` (from the layout script's GDS and from the xschem sheet), not by this script:" ""
    foreach {file text} $pictures {
        set path [file join $root doc $file]
        if {![file exists $path]} {fail "missing file: $path"}
        lappend L "!\[$text\]($file)" ""
    }
    lappend L {*}[lrange [dual_sheet $dual $dual_name $dual_config_file $corners $vcms] 1 end] ""
    return [join $L \n]
}

# 'a', 'a and b', 'a, b and c'.
proc ds::joined {items} {
    if {[llength $items] < 2} {return [lindex $items 0]}
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# The section on zt_dual, as lines of the sheet.
proc ds::dual_sheet {dual name config_file corners vcms} {
    variable typ_corner
    variable typ_vcm
    set rows [dict get $dual rows]
    set sources [dict get $dual sources]
    set verdict [string toupper [dict get $dual verdict]]
    set cfg [dict get $dual config corners]
    set vdds [lmap c $corners {dict get $cfg $c vdd}]
    set L {}
    lappend L "" "## zt_dual: zero-current and overcurrent comparator" ""
    lappend L "`zt_dual` puts the zero-current channel (the ZCD, INP and INN to OUT, as in `zt_comp`) and an overcurrent channel of the same design (OCP and OCN to OCOUT) on one bias, one `zt_uvlo` and one `zt_ctrl`. ENOC enables the OC channel. `zt_ocen` switches the OC channel's preamp tails at their sources while their gates stay on VBN, so that enabling it charges no gates from the bias line that the ZCD shares. The switch's gate ramps up slowly, and VBN moves by tens of millivolts (row `enoc_vbn`). The OC channel's d2s, hysteresis and output buffer take a power-down of their own, PDOC = PD or not ENOC. Its figures come from zt_dual's sign-off run **$name** (`signoff run $config_file`, verdict SIGNOFF $verdict)."

    # -- pins
    lappend L "" "### Pins of zt_dual" ""
    lappend L "| pin | direction | function |" "|---|---|---|"
    foreach {pin dir text} {
        VDD supply "[tcl::mathfunc::min {*}$vdds] to [tcl::mathfunc::max {*}$vdds] V"
        VSS supply "ground"
        INP input "ZCD input, P side, as in zt_comp; in offset test and gain test, hold INP and INN at equal levels"
        INN input "ZCD input, N side"
        TP input "tester input, P side: in offset-test and gain-test modes both channels take TP and TN; outside offset test and gain test, hold TP and TN at equal levels (both at the input common mode, or both on VSS)"
        TN input "tester input, N side"
        ATP output "the ZCD's stage-2 output O2P through 20 kohm and a transmission gate (gain-test and observe modes), as in zt_comp; the OC channel has no ATEST pins; leave unconnected outside gain test and observe mode: held at VSS, the off switch leaks and power-down current exceeds 2 uA at ff_hot"
        ATN output "the ZCD's O2N, likewise, and likewise left unconnected outside gain test and observe mode"
        EN input "enable of both channels, the bias and zt_uvlo, CMOS level: low is power-down"
        TM1 input "test mode of both channels, static, CMOS level"
        TM0 input "test mode of both channels, static, CMOS level"
        HYS1 input "hysteresis code of both channels, static, CMOS level"
        HYS0 input "hysteresis code of both channels, static, CMOS level"
        OUT output "the ZCD's output, as in zt_comp"
        OCP input "OC channel input, P side; common mode [lindex $vcms 0] to [lindex $vcms end] V behind 500 ohm; in offset test and gain test, hold OCP and OCN at equal levels"
        OCN input "OC channel input, N side"
        ENOC input "enable of the OC channel, CMOS level: low switches it off"
        OCOUT output "high when OCP is above OCN by more than the OC channel's trip point; held high while the OC channel is off or waking and while the bias or the supply is not ready"
        READY output "high while EN, RDY (the bias) and VOK (zt_uvlo) are high and, with ENOC high, the OC channel has woken"
    } {
        lappend L "| $pin | $dir | [subst $text] |"
    }
    lappend L "" "In offset test (TM1 TM0 = 01) both channels take TP and TN, and each output shows its own trip point. ATEST (ATP, ATN) belongs to the ZCD alone. HYS1 HYS0 set the hysteresis of both channels."

    # -- READY and OCOUT
    lappend L "" "### READY and OCOUT" ""
    lappend L "In normal operation EN and ENOC are high, the bias and the supply are ready and the OC channel has woken. READY is then high, OUT compares INP with INN as in zt_comp, and OCOUT goes high when OCP is above OCN by more than the OC channel's trip point. Low on OCOUT means \"no overcurrent\", so OCOUT is never low by default. With ENOC low the OC channel is off and OCOUT is held high. READY then depends on EN, RDY and VOK alone, and the ZCD keeps working."
    lappend L "" "READY is low and OCOUT is held high in these cases:" ""
    lappend L "- in power-down (EN low)"
    lappend L "- until the bias is ready (RDY)"
    lappend L "- while VDD is below zt_uvlo's V_on (rising) or V_off (falling)"
    lappend L "- from ENOC's rise until the OC channel has woken (its wake time is given below)."
    lappend L "" "OUT is held low in the first three cases, as in zt_comp, and keeps comparing while the OC channel wakes. The controller should trust OUT and OCOUT only while READY is high."

    # -- the rows
    # the benches whose rows carry run or dir, each explained once
    set swept_any {}
    dict for {rowname row} $rows {
        dict for {param values} [dict get $row swept] {
            dict set swept_any [dict get $row bench] $param 1
        }
    }
    lappend L "" "### Electrical characteristics of zt_dual" ""
    lappend L "Every row of zt_dual's configuration (all are the project's own), from run **$name**: the least and the greatest figure over the [llength $corners] corners, with the corner and parameters of each, and the typical figure ($typ_corner at Vcm $typ_vcm V, or $typ_corner where the row has no common mode). A row whose bench is run several times at each corner (parameter run or dir) gives the worst of those runs at each corner against its limit, and min, typ and max are taken over these worst figures. The words of such a row name the runs that it folds. In every bench OUT and OCOUT each drive a `sky130_fd_sc_hd__buf_2`, and HYS1 HYS0 are 00."
    set legends {
        dual_startup run "`dual_startup`: run 0 ramps VDD from 0 V in 100 ns, run 1 in 10 us, run 2 holds VDD and dips it to 1.0 V for 2 us, and run 3 holds VDD and toggles EN and ENOC."
        dual_xtalk dir "`dual_xtalk`: at dir 0 the OC channel steps 100 mV at 20 MHz while the ZCD is crossed slowly, and at dir 1 the other way round."
    }
    set shown {}
    foreach {bench param text} $legends {
        if {[dict exists $swept_any $bench $param]} {lappend shown "- $text"}
    }
    if {[llength $shown]} {lappend L "" {*}$shown}
    lappend L "" "| row | what | limit | min | typ | max | unit | result | source, run |" "|---|---|---|---|---|---|---|---|---|"
    set notes {}
    dict for {rowname row} $rows {
        set aside ""
        dict for {param values} [dict get $row swept] {
            if {[llength $values] > 1} {append aside " (at each corner the worst of $param [joined $values])"}
        }
        lappend L [row_line $rowname $row [dict get $sources $rowname] 0 $name notes $aside]
    }
    if {[llength $notes]} {
        lappend L "" "Rows missed or not measured, with their reason:" ""
        foreach note $notes {lappend L "- $note"}
    }

    # -- supply current
    set idd [dict get $dual idd]
    set idd_row [dict get $rows dual_idd]
    set off_row [dict get $rows dual_idd_enoc_low]
    lappend L "" "### Supply current of zt_dual" ""
    lappend L "The `dual_idd` bench runs zt_dual and zt_comp side by side on supplies of their own, in normal mode. Each current is the larger of two, with the outputs settled low and settled high. The row `dual_idd` has both channels on, and `dual_idd_enoc_low` compares zt_dual with ENOC low against zt_comp in the same run." ""
    lappend L "| figure | row | limit | min | typ | max | unit | result |" "|---|---|---|---|---|---|---|---|"
    foreach {about rowname} {"both channels on" dual_idd "ENOC low, against zt_comp" dual_idd_enoc_low} {
        set row [dict get $rows $rowname]
        set e [extremes [dict get $row records]]
        lappend L "| $about | `$rowname` | [dict get $row limit] | [cell [dict get $e least]] | [fmt [dict get $e typical value]] | [cell [dict get $e greatest]] | [dict get $row unit] | [hyst_result $row] |"
    }
    set where [place [dict get [extremes [dict get $idd_row records]] typical]]
    lappend L "" "At $where, the bench's log gives:" ""
    lappend L "| supply current at $where | uA |" "|---|---|"
    foreach {about figure} {
        "zt_dual, both channels on" idd_dual_ua
        "zt_dual, ENOC low" idd_dual_off_ua
        "zt_comp in the same run" idd_comp_ua
    } {
        lappend L "| $about (`dual_idd.$figure`) | [fmt [dict get $idd $figure]] |"
    }
    lappend L "" "Power-down current is not a row of zt_dual's sign-off. It is higher than zt_comp's, because the OC channel's ATEST switches, whose pins are tied to VSS, carry the whole supply in power-down. The power-down row `ipd` of the electrical characteristics is zt_comp's."

    # -- wake time and VBN
    set wake [extremes [dict get $dual wake]]
    set vbn_row [dict get $rows enoc_vbn]
    set vbn [extremes [dict get $vbn_row records]]
    lappend L "" "### Enabling the OC channel" ""
    lappend L "The `dual_enoc` bench toggles ENOC at 1 MHz while the ZCD steps 5 mV each side of its trip point every 25 ns, with OCP 20 mV below OCN. The OC channel's wake time runs from ENOC's rise to OCOUT's fall, which the bench prints beside its rows (`dual_enoc.oc_wake_ns`). VBN's excursion is the largest move of the shared bias line from its value before the first ENOC edge (row `enoc_vbn`, a stretch row, which gates nothing)." ""
    lappend L "| figure | limit | min | typ | max | unit | result |" "|---|---|---|---|---|---|---|"
    lappend L "| OC channel's wake time (`dual_enoc.oc_wake_ns`) | none | [cell [dict get $wake least]] | [fmt [dict get $wake typical value]] | [cell [dict get $wake greatest]] | ns | printed |"
    lappend L "| VBN's excursion (`enoc_vbn`) | [dict get $vbn_row limit] | [cell [dict get $vbn least]] | [fmt [dict get $vbn typical value]] | [cell [dict get $vbn greatest]] | [dict get $vbn_row unit] | [hyst_result $vbn_row] |"
    return $L
}

# A width in mV to 10 uV, as a datasheet gives it.
proc ds::width {record} {
    set text [format %.2f [dict get $record value]]
    if {$text eq "-0.00"} {return 0.00}
    return $text
}

proc ds::hyst_result {row} {
    if {[dict get $row stretch]} {return "printed (stretch, gates nothing)"}
    if {[dict get $row status] eq "missed"} {return "**missed**"}
    return [dict get $row status]
}

proc ds::offset_source {rows sources} {
    dict for {rowname row} $rows {
        if {[dict get $row figure] eq "offset.vos_mv" && [llength [dict get $row records]]} {
            return [dict get $sources $rowname]
        }
    }
    fail "offset: no row on offset.vos_mv has figures"
}

# One line of the electrical table; a missed or unmeasured row adds a note.
# ASIDE is added to the row's words (the runs that it folds).
proc ds::row_line {rowname row source nomodel name notesVar {aside ""}} {
    upvar 1 $notesVar notes
    set about [dict get $row about]
    set records [dict get $row records]
    set stretch [expr {[dict get $row stretch] ? " (stretch)" : ""}]
    set unit [dict get $row unit]
    if {$unit eq ""} {set unit "-"}
    set suffix ""
    foreach record $records {
        if {[dict get $record note] ne ""} {set suffix " ([dict get $record note])"}
    }
    if {[dict get $row bench] eq "model" && $nomodel} {
        set none "not in this run"
        return "| `$rowname` | $about | [dict get $row limit] | $none | $none | $none | $unit | not in this run$stretch | model against extraction |"
    }
    if {![llength $records]} {
        set none "not measured in this run"
        set reason [dict get $row pending]
        lappend notes "`$rowname`: not measured in run $name[expr {$reason ne "" ? "; pending: $reason" : ""}]"
        return "| `$rowname` | $about$aside | [dict get $row limit] | $none | $none | $none | $unit | not measured$stretch | $source |"
    }
    set e [extremes $records]
    set typ [dict get $e typical]
    # not expr's ?: here, which would turn a figure like 1.790e-08 into 1.79e-8
    if {$typ eq ""} {set typtext "no $::ds::typ_corner point"} else {set typtext [fmt [dict get $typ value]]}
    set status [dict get $row status]
    if {$status eq "missed"} {
        set worst [worst_of $row $e]
        set result "**missed: [cell $worst]**"
        set reason [dict get $row pending]
        set spaced [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
        set why [expr {$reason ne "" ? "; on the pending list: $reason" : ""}]
        if {[dict get $row stretch]} {append why "; a stretch row, which gates nothing"}
        lappend notes "`$rowname` missed in run $name: [fmt [dict get $worst value]]$spaced at [place $worst], against a limit of [dict get $row limit]$spaced$why"
    } else {
        set result "met"
    }
    return "| `$rowname` | $about$suffix$aside | [dict get $row limit] | [cell [dict get $e least]] | $typtext | [cell [dict get $e greatest]] | $unit | $result$stretch | $source, $name |"
}

# The figure that decides a row: the greatest for 'at most', the least for 'at least'.
proc ds::worst_of {row e} {
    set limit [dict get $row limit]
    if {[string match "at most*" $limit]} {return [dict get $e greatest]}
    if {[string match "at least*" $limit] && ![string match "*at most*" $limit]} {return [dict get $e least]}
    # both bounds: the figure farther out
    regexp {at least ([-+0-9.e]+), at most ([-+0-9.e]+)} $limit -> lo hi
    set least [dict get $e least]
    set greatest [dict get $e greatest]
    if {[info exists lo] && [dict get $least value] < $lo} {return $least}
    return $greatest
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ds::main $::argv} status options]} {
        if {[dict get $options -errorcode] eq "DATASHEET"} {
            puts stderr "datasheet: $status"
        } else {
            puts stderr "datasheet: crashed: $status\n[dict get $options -errorinfo]"
        }
        exit 1
    }
    exit $status
}
