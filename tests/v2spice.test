# Tests of flow/v2spice.tcl (the flow's gate netlist to SPICE of kit cells) and of
# flow/lvs_count.tcl (the mismatch count of a netgen run), on small netlists written here.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set tmp [makeDirectory v2spice_tmp]

# Runs a script of flow/ in a new tclsh: {exit status, stdout and stderr}.
proc run {script args} {
    set command [list [info nameofexecutable] [file join $::root flow $script] {*}$args]
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {error $output}
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $status $output]
    }
    return [list 0 $output]
}
proc slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }
proc spit {path text} { set f [open $path w]; puts -nonewline $f $text; close $f; return $path }

# A netlist of the flow's form: named pins, no supplies, a fill and a tap cell.
set good {module zt_ctrl (AEN, AENB, EN, ENOC, HEN0, HEN0OC, HEN1, HEN1OC, HYS0, HYS1, OCWOKE,
    PD, PDB, PDBOC, PDOC, RDY, READY, TM0, TM1, TSEL, TSELB, VOK);
 output AEN; output AENB; input EN; input ENOC; output HEN0; output HEN0OC; output HEN1;
 output HEN1OC; input HYS0; input HYS1; input OCWOKE; output PD; output PDB; output PDBOC;
 output PDOC; input RDY; output READY; input TM0; input TM1; output TSEL; output TSELB; input VOK;
 wire x, y, z;
 sky130_fd_sc_hd__inv_1 u2 (.Y(PD), .A(EN));
 sky130_fd_sc_hd__buf_2 u1 (.X(PDB), .A(EN));
 sky130_fd_sc_hd__xor2_1 u3 (.X(x), .B(TM0), .A(TM1));
 sky130_fd_sc_hd__and2_2 u4 (.X(TSEL), .A(EN), .B(x));
 sky130_fd_sc_hd__nand2_1 u5 (.Y(TSELB), .A(EN), .B(x));
 sky130_fd_sc_hd__and2_2 u6 (.X(AEN), .A(EN), .B(TM1));
 sky130_fd_sc_hd__nand2_1 u7 (.Y(AENB), .A(EN), .B(TM1));
 sky130_fd_sc_hd__and2_1 u8 (.X(HEN0), .A(EN), .B(HYS0));
 sky130_fd_sc_hd__and2_1 u9 (.X(HEN1), .B(HYS1), .A(EN));
 sky130_fd_sc_hd__nand2_1 u10 (.Y(PDOC), .A(EN), .B(ENOC));
 sky130_fd_sc_hd__and2_1 u11 (.X(PDBOC), .A(EN), .B(ENOC));
 sky130_fd_sc_hd__and3_1 u12 (.X(HEN0OC), .A(EN), .B(ENOC), .C(HYS0));
 sky130_fd_sc_hd__and3_1 u13 (.X(HEN1OC), .C(HYS1), .B(ENOC), .A(EN));
 sky130_fd_sc_hd__inv_1 u14 (.Y(y), .A(OCWOKE));
 sky130_fd_sc_hd__nand3_1 u15 (.Y(z), .A(EN), .B(RDY), .C(VOK));
 sky130_fd_sc_hd__a21oi_1 u16 (.Y(READY), .A1(ENOC), .A2(y), .B1(z));
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
}

test v2spice-1.1 {one X line a cell, pins in the kit's order, supplies on VDD and VSS} {
    run v2spice.tcl [spit $tmp/good.v $good] $kit $tmp/good.spice
    lsearch -all -inline [split [slurp $tmp/good.spice] \n] X*
} {{Xu1 EN VSS VSS VDD VDD PDB sky130_fd_sc_hd__buf_2} {Xu2 EN VSS VSS VDD VDD PD sky130_fd_sc_hd__inv_1} {Xu3 TM1 TM0 VSS VSS VDD VDD x sky130_fd_sc_hd__xor2_1} {Xu4 EN x VSS VSS VDD VDD TSEL sky130_fd_sc_hd__and2_2} {Xu5 EN x VSS VSS VDD VDD TSELB sky130_fd_sc_hd__nand2_1} {Xu6 EN TM1 VSS VSS VDD VDD AEN sky130_fd_sc_hd__and2_2} {Xu7 EN TM1 VSS VSS VDD VDD AENB sky130_fd_sc_hd__nand2_1} {Xu8 EN HYS0 VSS VSS VDD VDD HEN0 sky130_fd_sc_hd__and2_1} {Xu9 EN HYS1 VSS VSS VDD VDD HEN1 sky130_fd_sc_hd__and2_1} {Xu10 EN ENOC VSS VSS VDD VDD PDOC sky130_fd_sc_hd__nand2_1} {Xu11 EN ENOC VSS VSS VDD VDD PDBOC sky130_fd_sc_hd__and2_1} {Xu12 EN ENOC HYS0 VSS VSS VDD VDD HEN0OC sky130_fd_sc_hd__and3_1} {Xu13 EN ENOC HYS1 VSS VSS VDD VDD HEN1OC sky130_fd_sc_hd__and3_1} {Xu14 OCWOKE VSS VSS VDD VDD y sky130_fd_sc_hd__inv_1} {Xu15 EN RDY VOK VSS VSS VDD VDD z sky130_fd_sc_hd__nand3_1} {Xu16 ENOC y z VSS VSS VDD VDD READY sky130_fd_sc_hd__a21oi_1}}
test v2spice-1.2 {the subcircuit's pins; fill and tap left out and named} {
    set t [slurp $tmp/good.spice]
    list [regexp -line {^\.subckt zt_ctrl VDD VSS EN TM1 TM0 HYS1 HYS0 ENOC RDY VOK OCWOKE PD PDB TSEL TSELB AEN AENB HEN0 HEN1 PDOC PDBOC HEN0OC HEN1OC READY$} $t] \
         [regexp -line {^\* Left out, no transistors.*fill_1.*tapvpwrvgnd_1\.$} $t] \
         [regexp -line {^\.ends zt_ctrl$} $t]
} {1 1 1}
test v2spice-1.3 {repeatable, and no absolute path or date in the output} {
    run v2spice.tcl $tmp/good.v $kit $tmp/again.spice
    set t [slurp $tmp/good.spice]
    list [string equal $t [slurp $tmp/again.spice]] [regexp {(^|[\s(])/} $t] \
         [string first $tmp $t] [regexp {20[0-9][0-9]-[0-9][0-9]} $t]
} {1 0 -1 0}
foreach {n what from to message} {
    1 {an assign} {endmodule} "assign PD = EN;\nendmodule" {an assign has no kit cell}
    2 {a constant} {.A(EN));} {.A(1'b0));} {cannot map the net '1'b0'}
    3 {a cell the kit lacks} {sky130_fd_sc_hd__inv_1 u2} {sky130_fd_sc_hd__nokit_1 u2} {the kit's SPICE has no cell sky130_fd_sc_hd__nokit_1}
    4 {a pin left out} {(.X(PDB), .A(EN))} {(.X(PDB))} {leaves pin A out}
    5 {a port missing} {output TSELB;} {wire TSELB;} {the ports of zt_ctrl}
} {
    test v2spice-2.$n "$what stops the generator with no output" {
        set bad [string map [list $from $to] $good]
        file delete $tmp/bad.spice
        lassign [run v2spice.tcl [spit $tmp/bad.v $bad] $kit $tmp/bad.spice] status out
        list $status [string match "*$message*" $out] [file exists $tmp/bad.spice]
    } {1 1 0}
}

# netgen's JSON, cut down to the keys that lvs_count.tcl reads.
set match {[{"name":["zt_ctrl","zt_ctrl"],"devices":[[["sky130_fd_sc_hd__inv_1",2]],[["sky130_fd_sc_hd__inv_1",2]]],"nets":[5,5],"badnets":[],"badelements":[],"pins":[["A","VDD"],["A","VDD"]]}]}
test lvs_count-1.1 {a unique match counts 0} {
    run lvs_count.tcl [spit $tmp/m.json $match] [spit $tmp/m.out "Final result: Circuits match uniquely.\n"]
} {0 {FIGURE lvs_mismatches = 0}}
test lvs_count-1.2 {a device, a net and a pin apart count 3} {
    set bad [string map {{["sky130_fd_sc_hd__inv_1",2]]]} {["sky130_fd_sc_hd__inv_1",1]]]} {[5,5]} {[5,6]} {["A","VDD"]]} {["B","VDD"]]}} $match]
    run lvs_count.tcl [spit $tmp/b.json $bad] [spit $tmp/b.out "Final result: Netlists do not match.\n"]
} {0 {FIGURE lvs_mismatches = 3}}
test lvs_count-1.3 {no difference counted but no match reported: fails} {
    lindex [run lvs_count.tcl $tmp/m.json [spit $tmp/n.out "Final result: Netlists do not match.\n"]] 0
} 1
test lvs_count-1.4 {a missing JSON fails} {
    lindex [run lvs_count.tcl $tmp/none.json $tmp/m.out] 0
} 1

test v2spice-3.1 {the committed spice/zt_ctrl.spice says it is generated, and by what} {
    set head [join [lrange [split [slurp [file join $root spice zt_ctrl.spice]] \n] 0 3] \n]
    string match "*Generated by flow/v2spice.tcl (do not edit) from 6_final.v*" $head
} 1

removeDirectory v2spice_tmp
cleanupTests
