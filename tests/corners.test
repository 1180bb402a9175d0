# Tests of signoff/corners.toml, the designers' sweep: its corners, that it is no
# sign-off, that its benches are the sign-off's, and that its rows report every
# figure that scripts/results.tcl tabulates without gating any. The file is read
# here line by line (a plain subset of TOML: one key = value a line); the last
# test has signoff itself read it.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts results.tcl]

proc slurp {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# The tables of a TOML file as a list of {header {key value ...}}; top-level keys
# come under the header "". Values keep their TOML text, less outer quotes.
proc tables {path} {
    set found {}
    set header ""
    set keys {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            lappend found [list $header $keys]
            set header $name
            set keys {}
        } elseif {[regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            regexp {^"(.*)"$} $value -> value
            lappend keys $key $value
        } else {
            error "corners.test: can't read the line '$line' of $path"
        }
    }
    lappend found [list $header $keys]
    return $found
}

proc of {tables header} {
    lmap table $tables {expr {[lindex $table 0] eq $header ? [lindex $table 1] : [continue]}}
}

set sweep [tables [file join $root signoff corners.toml]]
set signoff [tables [file join $root signoff zt_comp.toml]]

test corners-1.1 {kind models on sky130, and says it is not the sign-off} {
    set top [lindex [of $sweep ""] 0]
    list [dict get $top kind] [dict get $top kit] [dict get [lindex [of $sweep models] 0] no_liberty]
} {models sky130 {designers' sweep only; the sign-off is signoff/zt_comp.toml}}

test corners-1.2 {tt at nominal, then five processes at both supply and both temperature ends} {
    set want {tt}
    foreach p {tt ss ff sf fs} {foreach v {1v62 1v98} {foreach t {m40 125} {lappend want ${p}_${v}_$t}}}
    expr {[lmap corner [of $sweep corner] {dict get $corner name}] eq $want}
} 1

test corners-1.3 {each corner is what its name says, with res and cap on ss and ff only} {
    set wrong {}
    foreach corner [of $sweep corner] {
        set name [dict get $corner name]
        if {$name eq "tt"} {
            set want {name tt process tt vdd 1.8 temp 27}
        } else {
            lassign [split $name _] p v t
            set want [list name $name process $p vdd [string map {v .} [string range $v 0 end]] \
                          temp [string map {m -} $t]]
            if {$p eq "ss"} {lappend want res high cap high}
            if {$p eq "ff"} {lappend want res low cap low}
        }
        if {$corner ne $want} {lappend wrong $name}
    }
    set wrong
} {}

# The sign-off's command benches stay out of the sweep: the model bench judges parameters fitted at
# the five sign-off corners only (model/params/CORNER.svh), and the logic's benches have no corners.
proc decks {tables} {
    lmap bench [of $tables bench] {expr {[dict exists $bench deck] ? $bench : [continue]}}
}

test corners-2.1 {the same library, drawn cells and deck benches as the sign-off} {
    expr {[of $sweep library] eq [of $signoff library] && [of $sweep cell] eq [of $signoff cell]
          && [of $sweep bench] eq [decks $signoff] && [decks $sweep] eq [of $sweep bench]}
} 1

# The figures that results.tcl tabulates for the swept benches: owed and shown.
proc tabulated {} {
    set figures {}
    foreach table [list $results::owed $results::shown] {
        dict for {bench names} $table {
            if {![string match ate_* $bench]} {foreach name $names {lappend figures $bench.$name}}
        }
    }
    return $figures
}

test corners-3.1 {one row for each figure of the swept benches, none twice} {
    set have [lmap row [of $sweep spec] {dict get $row figure}]
    list [lsort $have] [expr {[llength $have] == [llength [lsort -unique $have]]}]
} [list [lsort {tpd.trip_mv tpd.td10_ns tpd.td5_ns tpd.td10_obs_ns preamp_ac.gain_db preamp_ac.bw_mhz
    preamp_ac.peak_db preamp_ac.fin_mhz noise.vn_uvrms noise.vn_src_uvrms offset.vos_mv zin.re_min_ohm
    zin.re_cm_ohm idd.idd_ua idd.ibuf_ua ipd.ipd_ua startup.out_max_v startup.start_ok startup.t_wake_ns
    startup.istart_ua uvlo.uvlo_on_v uvlo.uvlo_off_v uvlo.uvlo_hys_mv uvlo.iuvlo_ua uvlo.iuvlo_pd_ua
    chain.uvlo_off_v chain.chain_min_v chain.uvlo_margin_mv headroom.margin_mv tg.ron_ohm
    hyst.vh_mv hyst.vup_mv hyst.vdn_mv tpd_hys.td10_hys_ns chatter.vn_uvrms chatter.edges_up
    chatter.edges_down chatter.edges_off}] 1]

test corners-3.2 {results.tcl tabulates exactly those figures of the swept benches} {
    set have [lmap row [of $sweep spec] {dict get $row figure}]
    expr {[lsort [tabulated]] eq [lsort $have]}
} 1

test corners-3.3 {every row reports only: bounds -1e6 and 1e6, no samples, says so in about} {
    set wrong {}
    foreach row [of $sweep spec] {
        if {[dict get $row min] ne "-1e6" || [dict get $row max] ne "1e6" || [dict exists $row samples]
            || [dict exists $row stretch] || [dict exists $row corners]
            || ![string match "sweep's reporting row, not a limit: *" [dict get $row about]]} {
            lappend wrong [dict get $row name]
        }
    }
    set wrong
} {}

# The hysteresis benches take their code as well: hyst every code, tpd_hys code 11, and the
# chatter bench runs at Vcm 1.05 V only, as its sign-off rows do.
test corners-3.4 {rows at vcm 0.9, 1.05 and 1.2 exactly where the bench takes vcm} {
    set wrong {}
    set vcm {vcm = [0.9, 1.05, 1.2]}
    set special [dict create hyst "{hys1 = \[0, 1\], hys0 = \[0, 1\], $vcm}" \
                     tpd_hys "{hys1 = 1, hys0 = 1, $vcm}" chatter {{vcm = 1.05}}]
    foreach row [of $sweep spec] {
        set bench [lindex [split [dict get $row figure] .] 0]
        set at [expr {[dict exists $row at] ? [dict get $row at] : ""}]
        if {[dict exists $special $bench]} {
            set want [dict get $special $bench]
        } else {
            set want [expr {$bench ni {ipd startup uvlo tg} ? "{$vcm}" : ""}]
        }
        if {$at ne $want} {lappend wrong [dict get $row name]}
    }
    set wrong
} {}

test corners-4.1 {signoff validate reads it without complaint} {
    set here [pwd]
    cd $root
    set failed [catch {exec signoff validate signoff/corners.toml 2>@1} out]
    cd $here
    list $failed [string trim $out]
} {0 {The keys, types and limits are valid. No check was run.}}

cleanupTests
