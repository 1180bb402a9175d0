* zt_preamp, extracted by Magic
* TEST CASE of tests/datasheet.test: made-up figures; no simulation made them
.subckt zt_preamp VDD VSS GP GN VBN O2P O2N
X0 O2N GP s2a VSS sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.3
X1 GP m1 VSS sky130_fd_pr__res_high_po_0p69 l=25
X2 m1 VSS sky130_fd_pr__cap_mim_m3_1 l=20 w=20
Cw1 GP VSS 1.5e-14
.ends
