# lvs.tcl: netgen LVS of zt_ctrl, the layout extracted by Magic (flow/magic.tcl) against the
# SPICE that flow/v2spice.tcl made from the flow's gate netlist, with the kit's cells beneath it.
#   LAYOUT=zt_ctrl.layout.spice SCHEMATIC=zt_ctrl.spice netgen -batch source flow/lvs.tcl
# The kit's netgen set-up ignores fill and tap cells on both sides. Writes lvs.out (the report)
# and lvs.json (read by flow/lvs_count.tcl).

foreach v {LAYOUT SCHEMATIC PDK_ROOT} {
    if {![info exists ::env($v)]} {
        puts stderr "lvs: $v is not set"
        exit 1
    }
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
set c1 [readnet spice $::env(LAYOUT)]
set c2 [readnet spice $kit]
readnet spice $::env(SCHEMATIC) $c2
lvs "$c1 zt_ctrl" "$c2 zt_ctrl" $setup lvs.out -json
