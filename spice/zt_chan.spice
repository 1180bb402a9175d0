* comparator channel
.subckt zt_chan VDD VSS INP INN TP TN ATP ATN VBN TAIL PD PDB RDY VOK TSEL TSELB AEN AENB
+ HEN0 HEN1 OUT
xmux  VDD VSS INP INN TP TN GP GN O2P O2N ATP ATN TSEL TSELB AEN AENB zt_testmux
* TAIL: the preamp's tail sources, on VSS or on a switch that enables the channel alone
xpre  VDD VSS GP GN VBN O2P O2N TAIL zt_preamp
xd2s  VDD VSS O2P O2N VBN PD D zt_d2s
xbuf  VDD VSS D PDB RDY VOK OUT NB zt_outbuf
xhyst VDD VSS VBN NB HEN0 HEN1 O2P O2N zt_hyst

* wire loads outside the drawn core
* GP and GN: about 100 um of minimum m2 from the test mux at 0.1 fF/um. O2P and O2N: the 20 fF
* to the d2s and the ATEST resistors that the preamp's schematic carried before it was drawn.
cwgp GP  VSS 10f
cwgn GN  VSS 10f
cwop O2P VSS 20f
cwon O2N VSS 20f
.ends zt_chan
