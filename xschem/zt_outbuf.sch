v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_outbuf: OUT = D & PDB & RDY & VOK, a NAND4 and an inverter} -200 -580 0 0 0.5 0.5 {}
T {OUT is low in power-down (PDB low), until the bias is ready (RDY low) and while the supply is low (VOK low), whatever D does.} -200 -520 0 0 0.25 0.25 {}
T {D reaches within 0.2 V of each rail, so the NAND4 draws no crowbar current when settled. NB, the NAND4 output, is brought out.} -200 -502 0 0 0.25 0.25 {}
T {MP1: 1/0.15 nf=1} 110 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, D input} 110 -372 0 0 0.2 0.2 {}
T {MP2: 1/0.15 nf=1} 310 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, PDB input} 310 -372 0 0 0.2 0.2 {}
T {MP3: 1/0.15 nf=1} 510 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, RDY input} 510 -372 0 0 0.2 0.2 {}
T {MP4: 1/0.15 nf=1} 710 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, VOK input} 710 -372 0 0 0.2 0.2 {}
T {MN1: 2/0.15 nf=1} 810 -208 0 0 0.25 0.25 {}
T {NAND4 stack, 2 um so four in series
match one pull-up; D on top, nearest NB} 810 -190 0 0 0.2 0.2 {}
T {MN2: 2/0.15 nf=1} 810 -108 0 0 0.25 0.25 {}
T {NAND4 stack} 810 -90 0 0 0.2 0.2 {}
T {MN3: 2/0.15 nf=1} 810 -18 0 0 0.25 0.25 {}
T {NAND4 stack} 810 0 0 0 0.2 0.2 {}
T {MN4: 2/0.15 nf=1} 810 72 0 0 0.25 0.25 {}
T {NAND4 stack} 810 90 0 0 0.2 0.2 {}
T {MP5: 2/0.15 nf=1} 1160 -340 0 0 0.25 0.25 {}
T {output inverter: twice the pull-down
width for like edges into a buf_2
input and 10 fF} 1160 -322 0 0 0.2 0.2 {}
T {MN5: 1/0.15 nf=1} 1160 -130 0 0 0.25 0.25 {}
T {output inverter pull-down} 1160 -112 0 0 0.2 0.2 {}
N -200 -420 1060 -420 {lab=VDD}
N 100 -420 100 -330 {lab=VDD}
N 100 -330 100 -300 {lab=VDD}
N 300 -420 300 -330 {lab=VDD}
N 300 -330 300 -300 {lab=VDD}
N 500 -420 500 -330 {lab=VDD}
N 500 -330 500 -300 {lab=VDD}
N 700 -420 700 -330 {lab=VDD}
N 700 -330 700 -300 {lab=VDD}
N 1060 -420 1060 -330 {lab=VDD}
N 1060 -330 1060 -300 {lab=VDD}
N -200 240 1060 240 {lab=VSS}
N 700 150 700 240 {lab=VSS}
N 1060 -110 1060 -80 {lab=VSS}
N 1060 -80 1060 240 {lab=VSS}
N 700 -150 780 -150 {lab=VSS}
N 700 -60 780 -60 {lab=VSS}
N 700 30 780 30 {lab=VSS}
N 700 120 780 120 {lab=VSS}
N 100 -270 100 -220 {lab=NB}
N 300 -270 300 -220 {lab=NB}
N 500 -270 500 -220 {lab=NB}
N 700 -270 700 -220 {lab=NB}
N 100 -220 300 -220 {lab=NB}
N 300 -220 500 -220 {lab=NB}
N 500 -220 700 -220 {lab=NB}
N 700 -220 700 -200 {lab=NB}
N 700 -200 700 -180 {lab=NB}
N 700 -200 980 -200 {lab=NB}
N 980 -300 1020 -300 {lab=NB}
N 980 -300 980 -200 {lab=NB}
N 980 -200 980 -110 {lab=NB}
N 980 -110 1020 -110 {lab=NB}
N 980 -110 980 180 {lab=NB}
N 700 -120 700 -90 {lab=N1}
N 700 -30 700 0 {lab=N2}
N 700 60 700 90 {lab=N3}
N -200 -150 0 -150 {lab=D}
N 0 -150 660 -150 {lab=D}
N 0 -300 0 -150 {lab=D}
N 0 -300 60 -300 {lab=D}
N -200 -60 660 -60 {lab=PDB}
N -200 30 660 30 {lab=RDY}
N -200 120 660 120 {lab=VOK}
N 1060 -270 1060 -200 {lab=OUT}
N 1060 -200 1060 -140 {lab=OUT}
N 1060 -200 1360 -200 {lab=OUT}
C {devices/iopin.sym} -200 -420 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -200 240 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} -200 -150 0 0 {name=pD lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=pPDB lab=PDB}
C {devices/ipin.sym} -200 30 0 0 {name=pRDY lab=RDY}
C {devices/ipin.sym} -200 120 0 0 {name=pVOK lab=VOK}
C {devices/opin.sym} 1360 -200 0 0 {name=pOUT lab=OUT}
C {devices/opin.sym} 980 180 1 0 {name=pNB lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} 80 -300 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -300 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l2 sig_type=std_logic lab=RDY}
C {sky130_fd_pr/pfet_01v8.sym} 680 -300 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l3 sig_type=std_logic lab=VOK}
C {sky130_fd_pr/nfet_01v8.sym} 680 -150 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 -60 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 30 0 0 {name=MN3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 120 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=MP5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -110 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 -220 0 0 {name=l8 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 700 -105 0 0 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 700 -15 0 0 {name=l10 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 700 75 0 0 {name=l11 sig_type=std_logic lab=N3}
