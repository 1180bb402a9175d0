* zt_ctrl: static mode decode from kit cells (sky130_fd_sc_hd), hand-written.
* Equations (zinc-trip architecture, "Top level"):
*   PD    = !EN                  PDB   = EN (buffered)
*   TSEL  = EN & (TM1 ^ TM0)     TSELB = !TSEL
*   AEN   = EN & TM1             AENB  = !AEN
* Mode pins are static; no clock. Until the logic flow exists this stands in for rtl/zt_ctrl.sv.
.subckt zt_ctrl VDD VSS EN TM1 TM0 PD PDB TSEL TSELB AEN AENB
* PD and its complement
xpd  EN   VSS VSS VDD VDD PD    sky130_fd_sc_hd__inv_1
xpdb PD   VSS VSS VDD VDD PDB   sky130_fd_sc_hd__inv_1
* TSEL = EN & (TM1 ^ TM0): XOR, then NAND with EN gives TSELB
xtx  TM1 TM0 VSS VSS VDD VDD TX sky130_fd_sc_hd__xor2_1
xtsb EN  TX  VSS VSS VDD VDD TSELB sky130_fd_sc_hd__nand2_1
xts  TSELB VSS VSS VDD VDD TSEL sky130_fd_sc_hd__inv_1
* AEN = EN & TM1
xaeb EN  TM1 VSS VSS VDD VDD AENB sky130_fd_sc_hd__nand2_1
xae  AENB VSS VSS VDD VDD AEN   sky130_fd_sc_hd__inv_1
.ends zt_ctrl
