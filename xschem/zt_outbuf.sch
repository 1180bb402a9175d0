v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_outbuf: OUT = D & PDB & RDY & VOK, a NAND4 and a Schmitt trigger on NB} -200 -580 0 0 0.5 0.5 {}
T {OUT is low in power-down (PDB low), until the bias is ready (RDY low) and while the supply is low (VOK low), whatever D does.} -200 -520 0 0 0.25 0.25 {}
T {D reaches within 0.2 V of each rail, so the NAND4 draws no crowbar current when settled. NB, the NAND4 output, is brought out.} -200 -502 0 0 0.25 0.25 {}
T {OUT comes from a six-transistor Schmitt trigger on NB. It moves only once NB is 0.1 to 0.3 V past the steering threshold of zt_hyst (five corners), so the hysteresis current has switched first.} -200 -484 0 0 0.25 0.25 {}
T {A plain inverter let OUT glitch through mid-rail on NB excursions shorter than the hysteresis loop delay (fs, 1.62 V, -40 C and tt).} -200 -466 0 0 0.25 0.25 {}
T {MP1: 1/0.15 nf=1} 110 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, D input} 110 -372 0 0 0.2 0.2 {}
T {MP2: 1/0.15 nf=1} 310 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, PDB input} 310 -372 0 0 0.2 0.2 {}
T {MP3: 1/0.15 nf=1} 510 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, RDY input} 510 -372 0 0 0.2 0.2 {}
T {MP4: 1/0.15 nf=1} 710 -390 0 0 0.25 0.25 {}
T {NAND4 pull-up, VOK input} 710 -372 0 0 0.2 0.2 {}
T {MN1: 2/0.15 nf=1} 830 -193 0 0 0.25 0.25 {}
T {NAND4 stack, 2 um so
four in series match one
pull-up, D on top,
nearest NB} 830 -175 0 0 0.2 0.2 {}
T {MN2: 2/0.15 nf=1} 810 -108 0 0 0.25 0.25 {}
T {NAND4 stack} 810 -90 0 0 0.2 0.2 {}
T {MN3: 2/0.15 nf=1} 810 -18 0 0 0.25 0.25 {}
T {NAND4 stack} 810 0 0 0 0.2 0.2 {}
T {MN4: 2/0.15 nf=1} 810 72 0 0 0.25 0.25 {}
T {NAND4 stack} 810 90 0 0 0.2 0.2 {}
T {MP5A: 3/0.15 nf=1} 1200 -378 0 0 0.25 0.25 {}
T {pull-up stack, 3 um each for
about the old 2 um drive} 1200 -360 0 0 0.2 0.2 {}
T {MP5B: 3/0.15 nf=1} 1200 -278 0 0 0.25 0.25 {}
T {pull-up stack} 1200 -260 0 0 0.2 0.2 {}
T {MN5A: 1.5/0.15 nf=1} 1200 -178 0 0 0.25 0.25 {}
T {pull-down stack, half the
pull-up width as before} 1200 -160 0 0 0.2 0.2 {}
T {MN5B: 1.5/0.15 nf=1} 1200 -78 0 0 0.25 0.25 {}
T {pull-down stack} 1200 -60 0 0 0.2 0.2 {}
T {MP6: 1/0.15 nf=1} 1590 -378 0 0 0.25 0.25 {}
T {feedback: NB must fall to about
0.69 V (tt) before OUT rises} 1590 -360 0 0 0.2 0.2 {}
T {MN6: 1/0.15 nf=1} 1590 -98 0 0 0.25 0.25 {}
T {feedback: NB must rise to about
1.15 V (tt) before OUT falls} 1590 -80 0 0 0.2 0.2 {}
N -200 -420 1060 -420 {lab=VDD}
N 100 -420 100 -330 {lab=VDD}
N 100 -330 100 -300 {lab=VDD}
N 300 -420 300 -330 {lab=VDD}
N 300 -330 300 -300 {lab=VDD}
N 500 -420 500 -330 {lab=VDD}
N 500 -330 500 -300 {lab=VDD}
N 700 -420 700 -330 {lab=VDD}
N 700 -330 700 -300 {lab=VDD}
N -200 240 1060 240 {lab=VSS}
N 700 150 700 240 {lab=VSS}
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
N 980 -350 980 -250 {lab=NB}
N 980 -250 980 -200 {lab=NB}
N 980 -200 980 -150 {lab=NB}
N 980 -150 980 -50 {lab=NB}
N 980 -50 980 180 {lab=NB}
N 980 -350 1020 -350 {lab=NB}
N 980 -250 1020 -250 {lab=NB}
N 980 -150 1020 -150 {lab=NB}
N 980 -50 1020 -50 {lab=NB}
N 1060 -420 1060 -380 {lab=VDD}
N 1060 -380 1060 -350 {lab=VDD}
N 1060 -320 1060 -300 {lab=XP}
N 1060 -300 1060 -280 {lab=XP}
N 1060 -250 1140 -250 {lab=VDD}
N 1060 -220 1060 -200 {lab=OUT}
N 1060 -200 1060 -180 {lab=OUT}
N 1060 -150 1140 -150 {lab=VSS}
N 1060 -120 1060 -100 {lab=XN}
N 1060 -100 1060 -80 {lab=XN}
N 1060 -50 1060 -20 {lab=VSS}
N 1060 -20 1060 240 {lab=VSS}
N 1060 -300 1500 -300 {lab=XP}
N 1500 -360 1500 -390 {lab=VSS}
N 1420 -330 1500 -330 {lab=VDD}
N 1060 -100 1500 -100 {lab=XN}
N 1500 -40 1500 -10 {lab=VDD}
N 1420 -70 1500 -70 {lab=VSS}
N 1540 -330 1560 -330 {lab=OUT}
N 1560 -330 1560 -200 {lab=OUT}
N 1560 -200 1560 -70 {lab=OUT}
N 1540 -70 1560 -70 {lab=OUT}
N 1060 -200 1560 -200 {lab=OUT}
N 1560 -200 1780 -200 {lab=OUT}
C {devices/iopin.sym} -200 -420 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -200 240 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} -200 -150 0 0 {name=pD lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=pPDB lab=PDB}
C {devices/ipin.sym} -200 30 0 0 {name=pRDY lab=RDY}
C {devices/ipin.sym} -200 120 0 0 {name=pVOK lab=VOK}
C {devices/opin.sym} 1780 -200 0 0 {name=pOUT lab=OUT}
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
C {devices/lab_pin.sym} 780 -150 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -60 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 120 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 -220 0 0 {name=l8 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 700 -105 0 0 {name=l9 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 700 -15 0 0 {name=l10 sig_type=std_logic lab=N2}
C {devices/lab_wire.sym} 700 75 0 0 {name=l11 sig_type=std_logic lab=N3}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -350 0 0 {name=MP5A W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -250 0 0 {name=MP5B W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -150 0 0 {name=MN5A W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -50 0 0 {name=MN5B W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1300 -300 0 0 {name=l14 sig_type=std_logic lab=XP}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -330 0 1 {name=MP6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -390 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1300 -100 0 0 {name=l17 sig_type=std_logic lab=XN}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -70 0 1 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -10 3 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l19 sig_type=std_logic lab=VSS}
