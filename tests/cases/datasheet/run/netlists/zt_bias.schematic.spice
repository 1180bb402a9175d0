* TEST CASE of tests/datasheet.test: made-up figures; no simulation made them
.subckt zt_bias VDD VSS VBN
XM1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 l=0.5 w=7.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XR1 VSS VBN VSS sky130_fd_pr__res_high_po w=1.41 l=12 mult=1 m=1
XC1 VDD VBN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends zt_bias
