* TEST CASE of tests/datasheet.test: made-up figures; no simulation made them
.subckt zt_ctrl VDD VSS EN PD PDB
xpd  EN VSS VSS VDD VDD PD  sky130_fd_sc_hd__inv_1
xpdb PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
.ends zt_ctrl
.subckt zt_comp VDD VSS EN
xctrl VDD VSS EN PD PDB zt_ctrl
.ends zt_comp
