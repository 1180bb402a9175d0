* TEST CASE of tests/datasheet.test: made-up figures; no simulation made them
.subckt zt_testmux VDD VSS INP GP TSEL TSELB
XMN INP TSEL GP VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 mult=1 m=2
XMP INP TSELB GP VDD sky130_fd_pr__pfet_01v8_lvt l=0.15 w=20 nf=4 mult=1 m=1
.ends zt_testmux
