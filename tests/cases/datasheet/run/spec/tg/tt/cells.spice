* The cells of bench tg
* zt_testmux
.subckt zt_testmux VDD VSS INP GP TSEL TSELB
.ends
