# v2spice.tcl: the flow's gate netlist of zt_ctrl as a SPICE subcircuit of kit cells.
#
#   tclsh flow/v2spice.tcl NETLIST.v KIT.spice OUT.spice
#
# NETLIST.v is the flow's final gate netlist (6_final.v of OpenROAD-flow-scripts: one module,
# kit cells instantiated by named pins, no supplies). KIT.spice is the kit's SPICE library of
# sky130_fd_sc_hd, read only for the pin order of each cell and whether it holds transistors.
# OUT.spice gets one X line a cell, pins in the kit's order, VPWR and VPB on VDD, VGND and VNB
# on VSS; cells with no transistors (fill, tap) are left out and named in a comment.
#
# The output depends on the two files' contents only: no date, no path (the netlist is named by
# its file name alone), instances sorted by name. Anything the generator cannot map (an assign,
# a constant, a bus, a pin the kit's cell does not have, a cell the kit lacks) stops it with an
# error and no output.

set PORTS {VDD VSS EN TM1 TM0 HYS1 HYS0 ENOC RDY VOK OCWOKE PD PDB TSEL TSELB AEN AENB HEN0
           HEN1 PDOC PDBOC HEN0OC HEN1OC READY}
set TOP zt_ctrl
set SUPPLY {VPWR VDD VPB VDD VGND VSS VNB VSS}

proc fail {msg} {
    puts stderr "v2spice: $msg"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set text [read $f]
    close $f
    return $text
}

# An identifier of the netlist: plain, or escaped (\name followed by a space). Escaped names
# become plain by turning every character outside [A-Za-z0-9_] into '_'.
proc netname {tok} {
    set tok [string trim $tok]
    if {[string index $tok 0] eq "\\"} {
        set plain [regsub -all {[^A-Za-z0-9_]} [string range $tok 1 end] _]
        return $plain
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $tok]} {
        fail "cannot map the net '$tok' (a bus bit, a constant or an expression)"
    }
    return $tok
}

# The kit: pin order and device count of every subcircuit.
proc read_kit {path} {
    set pins [dict create]
    set devs [dict create]
    set cur ""
    set lines [split [regsub -all {\n\+} [slurp $path] " "] "\n"]
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set cur [lindex $words 1]
            set plist {}
            foreach w [lrange $words 2 end] {
                if {[string first = $w] >= 0} break
                lappend plist $w
            }
            dict set pins $cur $plist
            dict set devs $cur 0
        } elseif {$key eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string match {[xXmMrRcCdDqQ]*} $key]} {
            dict incr devs $cur
        }
    }
    if {[dict size $pins] == 0} { fail "no .subckt in the kit's SPICE $path" }
    return [list $pins $devs]
}

# The netlist: ports, and instances as {cell name {pin net ...}}.
proc read_netlist {path top} {
    set text [slurp $path]
    # comments out; attributes (* ... *) too
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\(\*.*?\*\)} $text " " text
    set n [regexp -all {\mmodule\M} $text]
    if {$n != 1} { fail "$path holds $n modules; one ($top) was expected" }
    if {![regexp {\mmodule\s+(\S+)\s*\((.*?)\)\s*;(.*)\mendmodule\M} $text -> name hdr body]} {
        fail "no module header or endmodule in $path"
    }
    if {$name ne $top} { fail "$path holds module $name, not $top" }
    set ports {}
    set insts {}
    foreach stmt [split $body ";"] {
        set stmt [string trim [regsub -all {\s+} $stmt " "]]
        if {$stmt eq ""} continue
        if {[regexp {^(input|output|inout|wire)\s+(.*)$} $stmt -> kind rest]} {
            if {[string match {\[*} $rest]} { fail "buses are not mapped: '$stmt'" }
            if {$kind ne "wire"} {
                foreach p [split $rest ,] { lappend ports [list $kind [netname $p]] }
            }
            continue
        }
        if {[regexp {^assign\M} $stmt]} {
            fail "an assign has no kit cell: '$stmt'"
        }
        if {[regexp {^(\S+)\s+(\\\S+ |\S+)\s*\((.*)\)$} $stmt -> cell inst conns]} {
            set inst [netname $inst]
            set pinmap [dict create]
            set rest $conns
            while {[regexp {^\s*,?\s*\.([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)(.*)$} $rest -> pin net rest]} {
                set net [string trim $net]
                if {$net eq ""} {
                    dict set pinmap $pin ""
                } else {
                    dict set pinmap $pin [netname $net]
                }
            }
            if {[string trim $rest] ne ""} { fail "cannot read the connections of $inst: '$conns'" }
            lappend insts [list $cell $inst $pinmap]
            continue
        }
        fail "cannot read the statement '$stmt'"
    }
    return [list $ports $insts]
}

if {$argc != 3} {
    puts stderr "usage: tclsh v2spice.tcl NETLIST.v KIT.spice OUT.spice"
    exit 2
}
lassign $argv vfile kitfile outfile

lassign [read_kit $kitfile] kitpins kitdevs
lassign [read_netlist $vfile $TOP] ports insts

# The module's ports must be the subcircuit's, less the supplies.
set want [lsort [lrange $PORTS 2 end]]
set got {}
foreach p $ports { lappend got [lindex $p 1] }
if {[lsort $got] ne $want} {
    fail "the ports of $TOP in $vfile are {[lsort $got]}, not {$want}"
}

set xlines {}
set skipped [dict create]
set used [dict create]
foreach inst [lsort -dictionary -index 1 $insts] {
    lassign $inst cell name pinmap
    if {![dict exists $kitpins $cell]} { fail "the kit's SPICE has no cell $cell (instance $name)" }
    if {[dict get $kitdevs $cell] == 0} {
        dict incr skipped $cell
        continue
    }
    set nodes {}
    foreach pin [dict get $kitpins $cell] {
        if {[dict exists $SUPPLY $pin]} {
            if {[dict exists $pinmap $pin]} { fail "instance $name connects its supply pin $pin" }
            lappend nodes [dict get $SUPPLY $pin]
            continue
        }
        if {![dict exists $pinmap $pin]} { fail "instance $name ($cell) leaves pin $pin out" }
        set net [dict get $pinmap $pin]
        if {$net eq ""} { set net "nc_${name}_$pin" }
        if {$net in {VDD VSS}} { fail "instance $name ties $pin to the supply name $net" }
        lappend nodes $net
        dict unset pinmap $pin
    }
    if {[dict size $pinmap] > 0} {
        fail "instance $name ($cell) has pins the kit's cell lacks: [dict keys $pinmap]"
    }
    dict incr used $cell
    lappend xlines "X$name [join $nodes " "] $cell"
}
if {[llength $xlines] == 0} { fail "no cell with transistors in $vfile" }

set out {}
lappend out "* $TOP: static mode decode of kit cells (sky130_fd_sc_hd)."
lappend out "* Generated by flow/v2spice.tcl (do not edit) from [file tail $vfile], the gate netlist of"
lappend out "* the OpenROAD flow flow/run.sh on sky130hd (RTL rtl/zt_ctrl.sv), with each cell's pins in"
lappend out "* the order of the kit's [file tail $kitfile]; make logic writes it again."
lappend out "* Equations (zinc-trip architecture, \"Top level\"):"
lappend out "*   PD    = !EN                  PDB   = EN"
lappend out "*   TSEL  = EN & (TM1 ^ TM0)     TSELB = !TSEL"
lappend out "*   AEN   = EN & TM1             AENB  = !AEN"
lappend out "*   HEN0  = EN & HYS0            HEN1  = EN & HYS1"
lappend out "*   PDOC  = !(EN & ENOC)         PDBOC = EN & ENOC"
lappend out "*   HEN0OC = EN & ENOC & HYS0    HEN1OC = EN & ENOC & HYS1"
lappend out "*   READY = EN & RDY & VOK & (!ENOC | OCWOKE)"
lappend out "* Kit pins VPWR and VPB on VDD, VGND and VNB on VSS."
set counts {}
dict for {cell k} $used { lappend counts "$k $cell" }
lappend out "* [llength $xlines] cells:"
foreach c [lsort -dictionary -index 1 $counts] { lappend out "*   [lindex $c 0] [lindex $c 1]" }
if {[dict size $skipped] > 0} {
    set left {}
    dict for {cell k} $skipped { lappend left "$k $cell" }
    lappend out "* Left out, no transistors in the kit's SPICE: [join [lsort -dictionary -index 1 $left] {, }]."
} else {
    lappend out "* The netlist holds no cell without transistors (fill and tap cells are not in it)."
}
lappend out ".subckt $TOP [join $PORTS " "]"
foreach x $xlines { lappend out $x }
lappend out ".ends $TOP"

set tmp "$outfile.tmp"
if {[catch {open $tmp w} f]} { fail "cannot write $tmp" }
fconfigure $f -translation lf
puts $f [join $out "\n"]
close $f
file rename -force $tmp $outfile
puts "v2spice: wrote [llength $xlines] cells to [file tail $outfile]"
