* zero-current comparator
.subckt zt_comp VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 HYS1 HYS0 OUT
xctrl VDD VSS EN TM1 TM0 HYS1 HYS0 VSS RDY VOK VSS PD PDB TSEL TSELB AEN AENB HEN0 HEN1 PDOC PDBOC
+ HEN0OC HEN1OC READY zt_ctrl
xbias VDD VSS PD PDB VBN RDY zt_bias
xuvlo VDD VSS PDB VOK zt_uvlo
xch   VDD VSS INP INN TP TN ATP ATN VBN VSS PD PDB RDY VOK TSEL TSELB AEN AENB HEN0 HEN1 OUT
+ zt_chan
.ends zt_comp
