# magic.tcl: the flow's GDS of zt_ctrl in Magic (sky130A tech): extraction for LVS, and DRC with
# Magic's full rules. Run in a folder of its own (Magic writes .ext files there):
#   GDS=.../6_final.gds magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc flow/magic.tcl
# Writes zt_ctrl.layout.spice (the cells as subcircuits of their transistors, the top as X lines)
# and prints, for run.sh:
#   FIGURE magic_drc = DRC error boxes of the drc(full) style over the whole layout
#   MAGIC-DRC <rule> : <count>   one line a rule broken
#   zt_ctrl: magic done          last, so that a run cut short is seen

if {![info exists ::env(GDS)] || ![file exists $::env(GDS)]} {
    puts stderr "magic: GDS is not set or missing"
    quit -noprompt
}
gds read $::env(GDS)
if {[lsearch [cellname list allcells] zt_ctrl] < 0} {
    puts stderr "magic: the GDS has no cell zt_ctrl"
    quit -noprompt
}
load zt_ctrl
select top cell

# Extraction for LVS: devices and connectivity only.
extract do local
extract no capacitance
extract no resistance
extract all
ext2spice lvs
ext2spice -o zt_ctrl.layout.spice

# DRC with every rule of the tech file, over the whole cell and its subcells.
drc style drc(full)
drc check
drc catchup
# The figure is the number of error boxes over all rules (the MAGIC-DRC lines add up to it);
# Magic's own total must agree that there is or is not an error.
set total [drc list count total]
if {![string is integer -strict $total]} {
    puts stderr "magic: no DRC count (got '$total')"
    quit -noprompt
}
set n 0
foreach {why boxes} [drc listall why] {
    puts "MAGIC-DRC $why : [llength $boxes]"
    incr n [llength $boxes]
}
if {($n == 0) != ($total == 0)} {
    puts stderr "magic: $n error boxes listed, but Magic's total is $total"
    quit -noprompt
}
puts "FIGURE magic_drc = $n"
puts "zt_ctrl: magic done"
quit -noprompt
