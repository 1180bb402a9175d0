v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_bias: constant-gm beta multiplier with start-up, power-down and RDY} -400 -420 0 0 0.5 0.5 {}
T {PD: cuts both branches, the start-up and the replica. No static path remains.} -400 -326 0 0 0.25 0.25 {}
T {RDY: high once the replica MR passes about half its nominal current; low in power-down.} -400 -344 0 0 0.25 0.25 {}
T {Every tail is a copy of MN1 (nfet_01v8, L=0.5, 10 uA per W/L of 7.5).} -400 -362 0 0 0.25 0.25 {}
T {Constant-gm: I = 2/(u*Cox*(W/L)1*Rb^2)*(1-1/sqrt(K))^2, so gm of the reference ~ 1/Rb.} -400 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=pVSS lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=pPD lab=PD}
C {devices/ipin.sym} -400 -210 0 0 {name=pPDB lab=PDB}
C {devices/opin.sym} -400 -180 0 0 {name=pVBN lab=VBN}
C {devices/opin.sym} -400 -150 0 0 {name=pRDY lab=RDY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MP1: 8/2 nf=2} 90 -20 0 0 0.25 0.25 {}
T {mirror top, 20 uA; lvt so the branch fits 1.62 V at ss_cold; L=2 for matching and ro} 90 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP2 W=8 L=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MP2: 8/2 nf=2} 90 130 0 0 0.25 0.25 {}
T {1:1 with MP1: feeds the reference diode} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1 W=7.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MN1: 7.5/0.5 nf=1} 90 280 0 0 0.25 0.25 {}
T {reference diode, 20 uA: the unit (W/L 15) every tail copies; L=0.5 as the tails} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MN2 W=30 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l13 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {MN2: 30/0.5 nf=4} 90 430 0 0 0.25 0.25 {}
T {K=4 times MN1: VGS1 = VGS2 + I*Rb sets gm(MN1) ~ 1/Rb} 90 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RB W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l17 sig_type=std_logic lab=NR}
C {devices/lab_pin.sym} 0 630 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 600 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {RB: res_high_po 1.41 x 12} 90 580 0 0 0.25 0.25 {}
T {Rb ~3.0k: 21 uA at tt; res_high_po like Rd, so gm*Rd tracks over process} 90 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MST W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l20 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 680 0 0 0 {name=l21 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 720 30 0 1 {name=l22 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 720 0 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {MST: 1/0.5 nf=1} 790 -20 0 0 0.25 0.25 {}
T {start-up: while the replica is dead RX sits at VDD and this pulls VPG toward VBN; off (Vgs<0) once running} 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MSS W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 1 {name=l24 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 680 150 0 0 {name=l25 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 720 180 0 1 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 150 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {MSS: 1/0.5 nf=1} 790 130 0 0 0.25 0.25 {}
T {series switch: no start-up path in power-down} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MPD1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l28 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 680 300 0 0 {name=l29 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 720 330 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {MPD1: 1/0.15 nf=1} 790 280 0 0 0.25 0.25 {}
T {power-down: VBN to VSS, every tail and the replica off} 790 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 450 0 0 {name=MPD2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 480 0 1 {name=l32 sig_type=std_logic lab=VPG}
C {devices/lab_pin.sym} 680 450 0 0 {name=l33 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 720 420 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 450 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {MPD2: 1/0.15 nf=1} 790 430 0 0 0.25 0.25 {}
T {power-down: mirror gates to VDD, both branches off} 790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MR W=3.75 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l36 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l37 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {MR: 3.75/0.5 nf=1} 1490 -20 0 0 0.25 0.25 {}
T {replica of a tail unit, 10 uA nominal} 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 150 0 0 {name=RR W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l41 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {RR: res_high_po 0.35 x 200} 1490 130 0 0 0.25 0.25 {}
T {~185k: RX crosses the inverter threshold near half the nominal replica current} 1490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=CRDY model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l44 sig_type=std_logic lab=RX}
T {CRDY: cap_mim_m3_1 22 x 22} 1490 580 0 0 0.25 0.25 {}
T {~1 pF to VDD: RX follows VDD up at power-up (not ready) and falls at the replica current over C, so RDY comes ~100 ns after the bias starts, once D has settled} 1490 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l45 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l46 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {MIP: 1/0.15 nf=1} 1490 280 0 0 0.25 0.25 {}
T {RDY inverter, pull-up} 1490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 450 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l49 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l50 sig_type=std_logic lab=RX}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MIN: 0.5/0.15 nf=1} 1490 430 0 0 0.25 0.25 {}
T {RDY inverter, pull-down} 1490 450 0 0 0.2 0.2 {}
