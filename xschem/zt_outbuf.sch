v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_outbuf: OUT = D & PDB & RDY, an NAND3 and an inverter} -400 -420 0 0 0.5 0.5 {}
T {D reaches within 0.2 V of each rail, so the NAND3 draws no crowbar current when settled.} -400 -362 0 0 0.25 0.25 {}
T {OUT is low in power-down (PDB low) and until the bias is ready (RDY low), whatever D does.} -400 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=pVSS lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=pD lab=D}
C {devices/ipin.sym} -400 -210 0 0 {name=pPDB lab=PDB}
C {devices/ipin.sym} -400 -180 0 0 {name=pRDY lab=RDY}
C {devices/opin.sym} -400 -150 0 0 {name=pOUT lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MP1: 1/0.15 nf=1} 90 -20 0 0 0.25 0.25 {}
T {NAND3 pull-up, D input} 90 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MP2: 1/0.15 nf=1} 90 130 0 0 0.25 0.25 {}
T {NAND3 pull-up, PDB input} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {MP3: 1/0.15 nf=1} 90 280 0 0 0.25 0.25 {}
T {NAND3 pull-up, RDY input} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l13 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN1: 1.5/0.15 nf=1} 790 -20 0 0 0.25 0.25 {}
T {NAND3 stack, 1.5 um so three in series match one pull-up} 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 720 180 0 1 {name=l19 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 720 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN2: 1.5/0.15 nf=1} 790 130 0 0 0.25 0.25 {}
T {NAND3 stack} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l21 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 680 300 0 0 {name=l22 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 720 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {MN3: 1.5/0.15 nf=1} 790 280 0 0 0.25 0.25 {}
T {NAND3 stack} 790 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {MP4: 2/0.15 nf=1} 1490 -20 0 0 0.25 0.25 {}
T {output inverter: twice the pull-down width for like edges into a buf_2 input and 10 fF} 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l29 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l30 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {MN4: 1/0.15 nf=1} 1490 130 0 0 0.25 0.25 {}
T {output inverter pull-down} 1490 150 0 0 0.2 0.2 {}
