* zt_comp: the zinc-trip comparator, top level (hand-written).
* Pins: VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 HYS1 HYS0 OUT.
* OUT is high when the selected P input is above N by more than the trip point; low in
* power-down (EN low), until the bias reports RDY and while zt_uvlo holds VOK low. HYS1 HYS0
* select the hysteresis (00 off); zt_hyst steers its current from NB, the buffer's NAND4 output.
* Leaf blocks are the xschem netlists in build/netlist; zt_ctrl is spice/zt_ctrl.spice.
* A bench includes spice/zt_ctrl.spice and this file.
.subckt zt_comp VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 HYS1 HYS0 OUT
xctrl VDD VSS EN TM1 TM0 HYS1 HYS0 PD PDB TSEL TSELB AEN AENB HEN0 HEN1 zt_ctrl
xbias VDD VSS PD PDB VBN RDY zt_bias
xmux  VDD VSS INP INN TP TN GP GN O2P O2N ATP ATN TSEL TSELB AEN AENB zt_testmux
xpre  VDD VSS GP GN VBN O2P O2N zt_preamp
xd2s  VDD VSS O2P O2N VBN PD D zt_d2s
xuvlo VDD VSS PDB VOK zt_uvlo
xbuf  VDD VSS D PDB RDY VOK OUT NB zt_outbuf
xhyst VDD VSS VBN NB HEN0 HEN1 O2P O2N zt_hyst
* Marked wire loads for the routing outside the drawn core, until those blocks are drawn:
* GP and GN from the test mux (about 100 um of minimum m2 at 0.1 fF/um), O2P and O2N to the d2s
* and the ATEST resistors (the 20 fF that the preamp's schematic carried before it was drawn).
cwgp GP  VSS 10f
cwgn GN  VSS 10f
cwop O2P VSS 20f
cwon O2N VSS 20f
.ends zt_comp
