v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RD1A: res_high_po 2.85 x 12
Rd1 ~1.5k: I*Rd1 0.3 V at tt; low
stage-1 gain keeps the Miller part
of C_in small; 34 um2 for offset} 570 -280 0 1 0.22 0.22 {}
T {RD1B: res_high_po 2.85 x 12
matches RD1A} 1270 -270 0 0 0.22 0.22 {}
T {M1A: 96/0.3 nf=16
stage-1 pair, 200 uA: 29 um2 a
device for offset; 6 um fingers
(5 um fingers stall Newton)} 580 -65 0 1 0.22 0.22 {}
T {M1B: 96/0.3 nf=16
matches M1A (common centroid,
ABBA / BAAB in the layout)} 1330 -50 0 0 0.22 0.22 {}
T {MT1A: 75/0.5 nf=10
split tail, 200 uA (10 units); Vdsat
~0.1 V for ss_cold at Vcm 0.9 V;
10 fingers of 7.5 um, the unit of the
bias diode, in one diffusion with MT1B,
drains alternating A B A B} 580 815 0 1 0.22 0.22 {}
T {MT1B: 75/0.5 nf=10
matches MT1A} 1330 850 0 0 0.22 0.22 {}
T {CS1A/CS1B: cap_mim_m3_1 28.3 x 28.3 each
(3.25 pF together, CS1 was 40 x 40: +0.5%);
two halves in antiparallel so that S1A and S1B
each carry one bottom plate (the kit's largest
MIM is 30 um a side)
bridge Cs/2 ~3.2 pF: Rs*Cs = Rd*Cd,
set for a flat response at ss_hot} 660 325 0 0 0.22 0.22 {}
T {RS1A: res_high_po 5.73 x 0.51
half of the bridge 2Rs: Rs ~100 ohm,
gm*Rs ~0.35 (weak: Rd mismatch
refers to the input times 1+gm*Rs);
L 0.51: at 0.5 the kit's generator
leaves a 0.34 um body that fails
Magic's xhrpoly width rule (poly.1a)} 655 575 0 0 0.22 0.22 {}
T {RS1B: res_high_po 5.73 x 0.51
other half of 2Rs; L 0.51 as
RS1A (poly.1a)} 1030 575 0 0 0.22 0.22 {}
T {CC1: cap_mim_m3_1 26 x 26, MF=3
centre-tap bypass ~4 pF: in common
mode each source sees Rs, not only Ct;
three 26 x 26 units (4.1 pF, +0.8%):
the kit's largest MIM is 30 um a side} 900 715 0 1 0.22 0.22 {}
T {RSH1A: res_high_po 0.69 x 8
gate shunt Rsh1 ~4k (214 to 275 uS):
the gates' worst negative conductance
without it, extracted core, is common
mode, up to 59 uS at 250 MHz (ff_cold):
margin at least 4.2 (review: at least 3);
about 1 dB of input divider} 230 8 0 1 0.22 0.22 {}
T {RSH1B: res_high_po 0.69 x 8
matches RSH1A} 230 155 0 1 0.22 0.22 {}
T {CM1: cap_mim_m3_1 22 x 22
mid-node bypass ~1 pF: the shunts
also damp the common mode} 410 30 0 0 0.22 0.22 {}
T {RD2A: res_high_po 2.85 x 30
Rd2 ~3.5k at 100 uA: most of the
gain here, away from the input;
O2 near VDD-0.35 V} 2210 -280 0 1 0.22 0.22 {}
T {RD2B: res_high_po 2.85 x 30
matches RD2A} 2910 -270 0 0 0.22 0.22 {}
T {M2A: 30/0.3 nf=5
stage-2 pair, 100 uA; small so O1
stays light; 6 um fingers} 2220 -65 0 1 0.22 0.22 {}
T {M2B: 30/0.3 nf=5
matches M2A} 2970 -50 0 0 0.22 0.22 {}
T {MT2A: 37.5/0.5 nf=6
split tail, 100 uA (5 units);
6 fingers of 6.25 um in one diffusion
with MT2B, drains alternating A B} 2220 815 0 1 0.22 0.22 {}
T {MT2B: 37.5/0.5 nf=6
matches MT2A} 2970 850 0 0 0.22 0.22 {}
T {CS2A/CS2B: cap_mim_m3_1 14.15 x 14.15 each
two halves in antiparallel, 0.82 pF together
(+0.9%)
bridge Cs/2 ~0.8 pF: Rs*Cs = Rd*Cd} 2300 325 0 0 0.22 0.22 {}
T {RS2A: res_high_po 5.73 x 1
half of the bridge 2Rs: Rs ~130 ohm at tt} 2295 575 0 0 0.22 0.22 {}
T {RS2B: res_high_po 5.73 x 1
other half of 2Rs} 2670 575 0 0 0.22 0.22 {}
T {CC2: cap_mim_m3_1 22 x 22
centre-tap bypass ~1 pF} 2540 715 0 1 0.22 0.22 {}
T {RSH2A: res_high_po 0.69 x 40
gate shunt Rsh2 ~19k; costs
Rsh2/(Rsh2+Rd1) of stage-1 gain
(-0.7 dB)} 1870 8 0 1 0.22 0.22 {}
T {RSH2B: res_high_po 0.69 x 40
matches RSH2A} 1870 155 0 1 0.22 0.22 {}
T {CM2: cap_mim_m3_1 22 x 22
mid-node bypass ~1 pF} 2050 30 0 0 0.22 0.22 {}
T {zt_preamp: two RC-degenerated, resistively loaded stages (the drawn core)} -40 -640 0 0 0.5 0.5 {}
T {Each stage: A = gm*Rd/(1+gm*Rs), pole-zero cancelled by Rs*Cs = Rd*Cd, bandwidth (1+gm*Rs)/(Rd*Cd).} -40 -585 0 0 0.3 0.3 {}
T {Split tails: no DC current through 2Rs. Gate shunts to a bypassed mid node; bridge centre tapped and bypassed.} -40 -560 0 0 0.3 0.3 {}
T {O1P rises with GP, O2P with O1P: O2P-O2N = A*(GP-GN).} -40 -535 0 0 0.3 0.3 {}
T {The core is drawn (layout/zt_preamp.tcl); its wiring comes from extraction, so no wire loads are marked here.} -40 -510 0 0 0.3 0.3 {}
T {STAGE 1} 870 -440 0 0 0.4 0.4 {}
T {STAGE 2} 2510 -440 0 0 0.4 0.4 {}
N 640 -340 640 -270 {lab=VDD}
N 1200 -340 1200 -270 {lab=VDD}
N 640 0 750 0 {lab=VSS}
N 1200 0 1090 0 {lab=VSS}
N 640 -210 640 -150 {lab=O1N}
N 640 -150 640 -30 {lab=O1N}
N 1200 -210 1200 -150 {lab=O1P}
N 1200 -150 1200 -30 {lab=O1P}
N 640 -150 560 -150 {lab=O1N}
N 1200 -150 1280 -150 {lab=O1P}
N 640 900 640 940 {lab=TAIL}
N 640 870 700 870 {lab=VSS}
N 1200 900 1200 940 {lab=TAIL}
N 1200 870 1140 870 {lab=VSS}
N 860 520 920 520 {lab=SC1}
N 920 520 980 520 {lab=SC1}
N 920 520 920 660 {lab=SC1}
N 920 720 920 970 {lab=VSS}
N 830 540 830 560 {lab=VSS}
N 1010 540 1010 560 {lab=VSS}
N 640 30 640 250 {lab=S1A}
N 640 250 640 520 {lab=S1A}
N 640 520 640 840 {lab=S1A}
N 1200 30 1200 310 {lab=S1B}
N 1200 310 1200 520 {lab=S1B}
N 1200 520 1200 840 {lab=S1B}
N 640 250 740 250 {lab=S1A}
N 740 250 1100 250 {lab=S1A}
N 740 310 1100 310 {lab=S1B}
N 1100 310 1200 310 {lab=S1B}
N 640 520 800 520 {lab=S1A}
N 1040 520 1200 520 {lab=S1B}
N 300 60 300 100 {lab=M1}
N 300 100 300 140 {lab=M1}
N 300 100 480 100 {lab=M1}
N 480 160 480 180 {lab=VSS}
N 300 0 600 0 {lab=GP}
N 300 200 1280 200 {lab=GN}
N 1280 200 1280 0 {lab=GN}
N 1280 0 1240 0 {lab=GN}
N 2280 -340 2280 -270 {lab=VDD}
N 2840 -340 2840 -270 {lab=VDD}
N 2280 0 2390 0 {lab=VSS}
N 2840 0 2730 0 {lab=VSS}
N 2280 -210 2280 -30 {lab=O2N}
N 2840 -210 2840 -150 {lab=O2P}
N 2840 -150 2840 -30 {lab=O2P}
N 2280 900 2280 940 {lab=TAIL}
N 2280 870 2340 870 {lab=VSS}
N 2840 900 2840 940 {lab=TAIL}
N 2840 870 2780 870 {lab=VSS}
N 2500 520 2560 520 {lab=SC2}
N 2560 520 2620 520 {lab=SC2}
N 2560 520 2560 660 {lab=SC2}
N 2560 720 2560 970 {lab=VSS}
N 2470 540 2470 560 {lab=VSS}
N 2650 540 2650 560 {lab=VSS}
N 2280 30 2280 250 {lab=S2A}
N 2280 250 2280 520 {lab=S2A}
N 2280 520 2280 840 {lab=S2A}
N 2840 30 2840 310 {lab=S2B}
N 2840 310 2840 520 {lab=S2B}
N 2840 520 2840 840 {lab=S2B}
N 2280 250 2380 250 {lab=S2A}
N 2380 250 2740 250 {lab=S2A}
N 2380 310 2740 310 {lab=S2B}
N 2740 310 2840 310 {lab=S2B}
N 2280 520 2440 520 {lab=S2A}
N 2680 520 2840 520 {lab=S2B}
N 1940 60 1940 100 {lab=M2}
N 1940 100 1940 140 {lab=M2}
N 1940 100 2120 100 {lab=M2}
N 2120 160 2120 180 {lab=VSS}
N 1940 0 2240 0 {lab=O1P}
N 1940 200 2920 200 {lab=O1N}
N 2920 200 2920 0 {lab=O1N}
N 2920 0 2880 0 {lab=O1N}
N 0 -340 640 -340 {lab=VDD}
N 640 -340 1200 -340 {lab=VDD}
N 1200 -340 2280 -340 {lab=VDD}
N 2280 -340 2840 -340 {lab=VDD}
N 0 970 640 970 {lab=VSS}
N 0 940 640 940 {lab=TAIL}
N 640 940 1200 940 {lab=TAIL}
N 1200 940 2280 940 {lab=TAIL}
N 2280 940 2840 940 {lab=TAIL}
N 640 970 920 970 {lab=VSS}
N 920 970 1200 970 {lab=VSS}
N 1200 970 2280 970 {lab=VSS}
N 2280 970 2560 970 {lab=VSS}
N 2560 970 2840 970 {lab=VSS}
N 0 0 300 0 {lab=GP}
N 0 200 300 200 {lab=GN}
N 0 870 600 870 {lab=VBN}
N 1660 0 1940 0 {lab=O1P}
N 1660 200 1940 200 {lab=O1N}
N 2280 -190 3260 -190 {lab=O2N}
N 2840 -150 3260 -150 {lab=O2P}
C {devices/iopin.sym} 0 -340 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} 0 970 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=pGP lab=GP}
C {devices/ipin.sym} 0 200 0 0 {name=pGN lab=GN}
C {devices/ipin.sym} 0 870 0 0 {name=pVBN lab=VBN}
C {devices/opin.sym} 3260 -150 0 0 {name=pO2P lab=O2P}
C {devices/opin.sym} 3260 -190 0 0 {name=pO2N lab=O2N}
C {devices/iopin.sym} 0 940 0 1 {name=pTAIL lab=TAIL}
C {sky130_fd_pr/res_high_po.sym} 640 -240 0 0 {name=RD1A W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -240 0 1 {name=RD1B W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 0 0 0 {name=M1A W=96 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 0 0 1 {name=M1B W=96 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 870 0 0 {name=MT1A W=75 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 870 0 1 {name=MT1B W=75 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 830 520 3 0 {name=RS1A W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1010 520 3 0 {name=RS1B W=5.73 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 280 0 0 {name=CS1A model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 280 2 0 {name=CS1B model=cap_mim_m3_1 W=28.3 L=28.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 690 0 0 {name=CC1 model=cap_mim_m3_1 W=26 L=26 MF=3 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 30 0 0 {name=RSH1A W=0.69 L=8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 170 2 1 {name=RSH1B W=0.69 L=8 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 130 0 0 {name=CM1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2280 -240 0 0 {name=RD2A W=2.85 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2840 -240 0 1 {name=RD2B W=2.85 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2260 0 0 0 {name=M2A W=30 L=0.3 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2860 0 0 1 {name=M2B W=30 L=0.3 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 870 0 0 {name=MT2A W=37.5 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2860 870 0 1 {name=MT2B W=37.5 L=0.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2470 520 3 0 {name=RS2A W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 2650 520 3 0 {name=RS2B W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 280 0 0 {name=CS2A model=cap_mim_m3_1 W=14.15 L=14.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2740 280 2 0 {name=CS2B model=cap_mim_m3_1 W=14.15 L=14.15 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 690 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1940 30 0 0 {name=RSH2A W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1940 170 2 1 {name=RSH2B W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 130 0 0 {name=CM2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -240 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 750 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1090 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l7 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 830 560 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1010 560 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 180 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 170 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 690 250 0 0 {name=l15 sig_type=std_logic lab=S1A}
C {devices/lab_wire.sym} 1190 310 0 0 {name=l16 sig_type=std_logic lab=S1B}
C {devices/lab_wire.sym} 965 520 0 0 {name=l17 sig_type=std_logic lab=SC1}
C {devices/lab_wire.sym} 340 100 0 0 {name=l18 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 2260 -240 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 -240 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2390 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 870 0 1 {name=l25 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2470 560 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2650 560 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2330 250 0 0 {name=l33 sig_type=std_logic lab=S2A}
C {devices/lab_wire.sym} 2830 310 0 0 {name=l34 sig_type=std_logic lab=S2B}
C {devices/lab_wire.sym} 2605 520 0 0 {name=l35 sig_type=std_logic lab=SC2}
C {devices/lab_wire.sym} 1980 100 0 0 {name=l36 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 560 -150 0 0 {name=l37 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 1280 -150 0 1 {name=l38 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l39 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l40 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 2240 870 0 0 {name=l41 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 700 870 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 870 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2340 870 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 870 0 0 {name=l45 sig_type=std_logic lab=VSS}
