v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_bias: constant-gm beta multiplier with start-up, power-down and RDY} -640 -740 0 0 0.5 0.5 {}
T {Constant-gm: I = 2/(u*Cox*(W/L)1*Rb^2)*(1-1/sqrt(K))^2, so gm of the reference ~ 1/Rb.} -640 -680 0 0 0.25 0.25 {}
T {Every tail is a copy of MN1 (nfet_01v8, L=0.5, 10 uA per W/L of 7.5).} -640 -662 0 0 0.25 0.25 {}
T {RDY: high once the replica MR passes about half its nominal current; low in power-down.} -640 -644 0 0 0.25 0.25 {}
T {PD: cuts both branches, the start-up and the replica. No static path remains.} -640 -626 0 0 0.25 0.25 {}
T {MP2: 8/2 nf=2} -330 -440 0 0 0.25 0.25 {}
T {1:1 with MP1: feeds the reference diode} -330 -422 0 0 0.2 0.2 {}
T {MN1: 7.5/0.5 nf=1} -330 -260 0 0 0.25 0.25 {}
T {reference diode, 20 uA: the unit (W/L
15) every tail copies; L=0.5 as the
tails} -330 -242 0 0 0.2 0.2 {}
T {MPD1: 1/0.15 nf=1} -610 -140 0 0 0.25 0.25 {}
T {power-down: VBN to VSS,
every tail and the replica
off} -610 -122 0 0 0.2 0.2 {}
T {MP1: 8/2 nf=2} 310 -440 0 0 0.25 0.25 {}
T {mirror top, 20 uA; lvt so the branch
fits 1.62 V at ss_cold; L=2 for matching
and ro} 310 -422 0 0 0.2 0.2 {}
T {MN2: 30/0.5 nf=4} 330 -260 0 0 0.25 0.25 {}
T {K=4 times MN1: VGS1 = VGS2 + I*Rb sets
gm(MN1) ~ 1/Rb} 330 -242 0 0 0.2 0.2 {}
T {RB: res_high_po 1.41 x 12} 310 -120 0 0 0.25 0.25 {}
T {Rb ~3.0k: 21 uA at tt; res_high_po like
Rd, so gm*Rd tracks over process} 310 -102 0 0 0.2 0.2 {}
T {MPD2: 1/0.15 nf=1} 740 -440 0 0 0.25 0.25 {}
T {power-down: mirror gates to VDD, both
branches off} 740 -422 0 0 0.2 0.2 {}
T {MST: 1/0.5 nf=1} 820 -340 0 0 0.25 0.25 {}
T {start-up: while the replica is dead RX sits
at VDD and this pulls VPG toward VBN; off
(Vgs<0) once running} 820 -322 0 0 0.2 0.2 {}
T {MSS: 1/0.5 nf=1} 850 -120 0 0 0.25 0.25 {}
T {series switch: no start-up path in
power-down} 850 -102 0 0 0.2 0.2 {}
T {MR: 3.75/0.5 nf=1} 1260 -120 0 0 0.25 0.25 {}
T {replica of a tail unit, 10 uA nominal} 1260 -102 0 0 0.2 0.2 {}
T {RR: res_high_po 0.35 x 200} 1180 -366 0 0 0.25 0.25 {}
T {~185k: RX crosses the inverter threshold
near half the nominal replica current} 1180 -348 0 0 0.2 0.2 {}
T {CRDY: cap_mim_m3_1 22 x 22} 1550 -440 0 0 0.25 0.25 {}
T {~1 pF to VDD: RX follows VDD up at
power-up (not ready) and falls at the
replica current over C, so RDY comes
~100 ns after the bias starts, once D
has settled} 1550 -422 0 0 0.2 0.2 {}
T {MIP: 1/0.15 nf=1} 1950 -320 0 0 0.25 0.25 {}
T {RDY inverter, pull-up} 1950 -302 0 0 0.2 0.2 {}
T {MIN: 0.5/0.15 nf=1} 1950 -140 0 0 0.25 0.25 {}
T {RDY inverter, pull-down} 1950 -122 0 0 0.2 0.2 {}
N 200 -430 200 -400 {lab=VDD}
N 0 -430 0 -400 {lab=VDD}
N 0 -220 0 -190 {lab=VSS}
N -460 -220 -460 -190 {lab=VSS}
N 640 -430 640 -400 {lab=VDD}
N 1160 -100 1160 -70 {lab=VSS}
N 1850 -330 1850 -300 {lab=VDD}
N 1850 -120 1850 -90 {lab=VSS}
N 200 -220 280 -220 {lab=VSS}
N 680 -220 760 -220 {lab=VSS}
N 680 -100 760 -100 {lab=VSS}
N -640 -540 0 -540 {lab=VDD}
N 0 -540 200 -540 {lab=VDD}
N 200 -540 640 -540 {lab=VDD}
N 640 -540 1160 -540 {lab=VDD}
N 1160 -540 1450 -540 {lab=VDD}
N 1450 -540 1850 -540 {lab=VDD}
N 0 -540 0 -430 {lab=VDD}
N 200 -540 200 -430 {lab=VDD}
N 640 -540 640 -430 {lab=VDD}
N 1160 -540 1160 -430 {lab=VDD}
N 1450 -540 1450 -430 {lab=VDD}
N 1850 -540 1850 -330 {lab=VDD}
N -640 0 -460 0 {lab=VSS}
N -460 0 0 0 {lab=VSS}
N 0 0 200 0 {lab=VSS}
N 200 0 1160 0 {lab=VSS}
N 1160 0 1850 0 {lab=VSS}
N -460 -190 -460 0 {lab=VSS}
N 0 -190 0 0 {lab=VSS}
N 200 -70 200 0 {lab=VSS}
N 1160 -70 1160 0 {lab=VSS}
N 1850 -90 1850 0 {lab=VSS}
N 200 -370 200 -340 {lab=VPG}
N 200 -340 200 -290 {lab=VPG}
N 200 -290 200 -250 {lab=VPG}
N 140 -340 200 -340 {lab=VPG}
N 140 -400 140 -340 {lab=VPG}
N 40 -400 140 -400 {lab=VPG}
N 140 -400 160 -400 {lab=VPG}
N 200 -290 640 -290 {lab=VPG}
N 640 -370 640 -290 {lab=VPG}
N 640 -290 760 -290 {lab=VPG}
N 760 -290 760 -250 {lab=VPG}
N 0 -370 0 -320 {lab=VBN}
N 0 -320 0 -280 {lab=VBN}
N 0 -280 0 -250 {lab=VBN}
N 0 -280 60 -280 {lab=VBN}
N 60 -280 60 -220 {lab=VBN}
N 40 -220 60 -220 {lab=VBN}
N 60 -220 160 -220 {lab=VBN}
N -460 -320 0 -320 {lab=VBN}
N -460 -320 -460 -250 {lab=VBN}
N -640 -320 -460 -320 {lab=VBN}
N -640 -220 -500 -220 {lab=PD}
N 200 -190 200 -130 {lab=NR}
N 760 -190 760 -130 {lab=NS}
N 760 -70 760 -40 {lab=VBN}
N 1160 -370 1160 -300 {lab=RX}
N 1160 -300 1160 -250 {lab=RX}
N 1160 -250 1160 -220 {lab=RX}
N 1160 -220 1160 -130 {lab=RX}
N 1450 -370 1450 -300 {lab=RX}
N 1160 -300 1450 -300 {lab=RX}
N 800 -220 1160 -220 {lab=RX}
N 1160 -250 1770 -250 {lab=RX}
N 1770 -300 1810 -300 {lab=RX}
N 1770 -300 1770 -250 {lab=RX}
N 1770 -250 1770 -120 {lab=RX}
N 1770 -120 1810 -120 {lab=RX}
N 1850 -270 1850 -210 {lab=RDY}
N 1850 -210 1850 -150 {lab=RDY}
N 1850 -210 2100 -210 {lab=RDY}
C {devices/iopin.sym} -640 -540 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -640 0 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} -640 -220 0 0 {name=pPD lab=PD}
C {devices/ipin.sym} -640 -170 0 0 {name=pPDB lab=PDB}
C {devices/opin.sym} -640 -320 0 1 {name=pVBN lab=VBN}
C {devices/opin.sym} 2100 -210 0 0 {name=pRDY lab=RDY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -400 0 0 {name=MP1 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 20 -400 0 1 {name=MP2 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -220 0 1 {name=MN1 W=7.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -220 0 0 {name=MN2 W=30 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -220 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 -100 0 0 {name=RB W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -220 0 1 {name=MST W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 1 {name=MSS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l5 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} -480 -220 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -400 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -400 0 0 {name=l6 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=MR W=3.75 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/res_high_po.sym} 1160 -400 0 0 {name=RR W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 -400 0 0 {name=CRDY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -300 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1830 -120 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 340 -290 0 0 {name=l9 sig_type=std_logic lab=VPG}
C {devices/lab_wire.sym} 200 -160 0 0 {name=l10 sig_type=std_logic lab=NR}
C {devices/lab_wire.sym} 760 -160 0 0 {name=l11 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 760 -40 0 0 {name=l12 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 1060 -220 0 0 {name=l13 sig_type=std_logic lab=RX}
