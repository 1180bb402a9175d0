* zero-current and overcurrent comparators
.subckt zt_dual VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 HYS1 HYS0 OUT OCP OCN ENOC OCOUT READY
xctrl VDD VSS EN TM1 TM0 HYS1 HYS0 ENOC RDY VOK OCWOKE PD PDB TSEL TSELB AEN AENB HEN0 HEN1 PDOC PDBOC
+ HEN0OC HEN1OC READY zt_ctrl
xbias VDD VSS PD PDB VBN RDY zt_bias
xuvlo VDD VSS PDB VOK zt_uvlo

* zero-current channel, as in zt_comp
xch   VDD VSS INP INN TP TN ATP ATN VBN VSS PD PDB RDY VOK TSEL TSELB AEN AENB HEN0 HEN1 OUT
+ zt_chan

* overcurrent channel
* Its tails are switched at their sources (TAILOC) with their gates left on VBN, so enabling
* it charges no gate from the ZCD's bias. ATEST is the ZCD's alone, so the OC channel's ATEST
* switches stay open with their pins on VSS.
xoc   VDD VSS OCP OCN TP TN VSS VSS VBN TAILOC PDOC PDBOC RDY VOK TSEL TSELB VSS VDD HEN0OC HEN1OC
+ OCX zt_chan
xen   VDD VSS PDBOC RDY VOK OCX TAILOC OCOUT OCWOKE zt_ocen
.ends zt_dual
