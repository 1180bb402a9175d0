v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_preamp: two RC-degenerated, resistively loaded stages (the drawn core)} -400 -420 0 0 0.5 0.5 {}
T {Capacitors marked WIRE LOAD stand for routing until the core is drawn.} -400 -326 0 0 0.25 0.25 {}
T {O1P rises with GP, O2P with O1P: O2P-O2N = A*(GP-GN).} -400 -344 0 0 0.25 0.25 {}
T {Split tails: no DC current through 2Rs. Gate shunts to a bypassed mid node; bridge centre tapped and bypassed.} -400 -362 0 0 0.25 0.25 {}
T {Each stage: A = gm*Rd/(1+gm*Rs), pole-zero cancelled by Rs*Cs = Rd*Cd, bandwidth (1+gm*Rs)/(Rd*Cd).} -400 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=pVSS lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=pGP lab=GP}
C {devices/ipin.sym} -400 -210 0 0 {name=pGN lab=GN}
C {devices/ipin.sym} -400 -180 0 0 {name=pVBN lab=VBN}
C {devices/opin.sym} -400 -150 0 0 {name=pO2P lab=O2P}
C {devices/opin.sym} -400 -120 0 0 {name=pO2N lab=O2N}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RD1A W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RD1A: res_high_po 2.85 x 12} 90 -20 0 0 0.25 0.25 {}
T {Rd1 ~1.5k: I*Rd1 0.3 V at tt; low stage-1 gain keeps the Miller part of C_in small; 34 um2 for offset} 90 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=RD1B W=2.85 L=12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 180 0 1 {name=l5 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RD1B: res_high_po 2.85 x 12} 90 130 0 0 0.25 0.25 {}
T {matches RD1A} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M1A W=96 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l7 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} -20 300 0 0 {name=l8 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l9 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 20 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {M1A: 96/0.3 nf=16} 90 280 0 0 0.25 0.25 {}
T {stage-1 pair, 200 uA: 29 um2 a device for offset; 6 um fingers (5 um fingers stall Newton)} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=M1B W=96 L=0.3 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l11 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} -20 450 0 0 {name=l12 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 20 450 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {M1B: 96/0.3 nf=16} 90 430 0 0 0.25 0.25 {}
T {matches M1A (common centroid when drawn)} 90 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT1A W=75 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l15 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} -20 600 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 630 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {MT1A: 75/0.5 nf=5} 90 580 0 0 0.25 0.25 {}
T {split tail, 200 uA (10 units); Vdsat ~0.1 V for ss_cold at Vcm 0.9 V} 90 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MT1B W=75 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l19 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -20 750 0 0 {name=l20 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 780 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 750 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MT1B: 75/0.5 nf=5} 90 730 0 0 0.25 0.25 {}
T {matches MT1A} 90 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RS1A W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l23 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 0 930 0 1 {name=l24 sig_type=std_logic lab=SC1}
C {devices/lab_pin.sym} -20 900 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {RS1A: res_high_po 5.73 x 0.5} 90 880 0 0 0.25 0.25 {}
T {half of the bridge 2Rs: Rs ~100 ohm, gm*Rs ~0.35 (weak: Rd mismatch refers to the input times 1+gm*Rs)} 90 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1050 0 0 {name=RS1B W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1020 0 1 {name=l26 sig_type=std_logic lab=SC1}
C {devices/lab_pin.sym} 0 1080 0 1 {name=l27 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {RS1B: res_high_po 5.73 x 0.5} 90 1030 0 0 0.25 0.25 {}
T {other half of 2Rs} 90 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CS1 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l29 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l30 sig_type=std_logic lab=S1B}
T {CS1: cap_mim_m3_1 40 x 40} 90 1180 0 0 0.25 0.25 {}
T {bridge Cs/2 ~3.2 pF: Rs*Cs = Rd*Cd, set for a flat response at ss_hot} 90 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1350 0 0 {name=CC1 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1320 0 1 {name=l31 sig_type=std_logic lab=SC1}
C {devices/lab_pin.sym} 0 1380 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {CC1: cap_mim_m3_1 45 x 45} 90 1330 0 0 0.25 0.25 {}
T {centre-tap bypass ~4 pF: in common mode each source sees Rs, not only Ct} 90 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=RSH1A W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l33 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l34 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {RSH1A: res_high_po 0.69 x 25} 90 1480 0 0 0.25 0.25 {}
T {gate shunt Rsh1 ~12k (83 uS): the worst negative conductance without it is -3 uS (ff_cold); kept strong until the drawn core is measured; 0.5 dB of input divider} 90 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1650 0 0 {name=RSH1B W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1620 0 1 {name=l36 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 0 1680 0 1 {name=l37 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} -20 1650 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {RSH1B: res_high_po 0.69 x 25} 90 1630 0 0 0.25 0.25 {}
T {matches RSH1A} 90 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1800 0 0 {name=CM1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l39 sig_type=std_logic lab=M1}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {CM1: cap_mim_m3_1 22 x 22} 90 1780 0 0 0.25 0.25 {}
T {mid-node bypass ~1 pF: the shunts also damp the common mode} 90 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1950 0 0 {name=CW1A m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 1920 0 1 {name=l41 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 0 1980 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {CW1A: WIRE LOAD 20f (marked; removed once drawn)} 90 1930 0 0 0.25 0.25 {}
T {O1 routing to stage 2} 90 1950 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2100 0 0 {name=CW1B m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2070 0 1 {name=l43 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 0 2130 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {CW1B: WIRE LOAD 20f (marked; removed once drawn)} 90 2080 0 0 0.25 0.25 {}
T {O1 routing to stage 2} 90 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2250 0 0 {name=CT1A m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2220 0 1 {name=l45 sig_type=std_logic lab=S1A}
C {devices/lab_pin.sym} 0 2280 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {CT1A: WIRE LOAD 10f (marked; removed once drawn)} 90 2230 0 0 0.25 0.25 {}
T {source node wiring (tail, bridge, pair)} 90 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2400 0 0 {name=CT1B m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 2370 0 1 {name=l47 sig_type=std_logic lab=S1B}
C {devices/lab_pin.sym} 0 2430 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {CT1B: WIRE LOAD 10f (marked; removed once drawn)} 90 2380 0 0 0.25 0.25 {}
T {source node wiring} 90 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RD2A W=2.85 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 30 0 1 {name=l50 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 880 0 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {RD2A: res_high_po 2.85 x 30} 990 -20 0 0 0.25 0.25 {}
T {Rd2 ~3.5k at 100 uA: most of the gain here, away from the input; O2 near VDD-0.35 V} 990 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 150 0 0 {name=RD2B W=2.85 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 120 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 180 0 1 {name=l53 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 880 150 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {RD2B: res_high_po 2.85 x 30} 990 130 0 0 0.25 0.25 {}
T {matches RD2A} 990 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M2A W=30 L=0.3 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l55 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 880 300 0 0 {name=l56 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 920 330 0 1 {name=l57 sig_type=std_logic lab=S2A}
C {devices/lab_pin.sym} 920 300 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {M2A: 30/0.3 nf=5} 990 280 0 0 0.25 0.25 {}
T {stage-2 pair, 100 uA; small so O1 stays light; 6 um fingers} 990 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 450 0 0 {name=M2B W=30 L=0.3 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l59 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 880 450 0 0 {name=l60 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 920 480 0 1 {name=l61 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} 920 450 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {M2B: 30/0.3 nf=5} 990 430 0 0 0.25 0.25 {}
T {matches M2A} 990 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MT2A W=37.5 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l63 sig_type=std_logic lab=S2A}
C {devices/lab_pin.sym} 880 600 0 0 {name=l64 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 630 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 600 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {MT2A: 37.5/0.5 nf=3} 990 580 0 0 0.25 0.25 {}
T {split tail, 100 uA (5 units)} 990 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MT2B W=37.5 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 1 {name=l67 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} 880 750 0 0 {name=l68 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 920 780 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 750 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {MT2B: 37.5/0.5 nf=3} 990 730 0 0 0.25 0.25 {}
T {matches MT2A} 990 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=RS2A W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 870 0 1 {name=l71 sig_type=std_logic lab=S2A}
C {devices/lab_pin.sym} 900 930 0 1 {name=l72 sig_type=std_logic lab=SC2}
C {devices/lab_pin.sym} 880 900 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {RS2A: res_high_po 5.73 x 1} 990 880 0 0 0.25 0.25 {}
T {half of the bridge 2Rs: Rs ~150 ohm} 990 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1050 0 0 {name=RS2B W=5.73 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1020 0 1 {name=l74 sig_type=std_logic lab=SC2}
C {devices/lab_pin.sym} 900 1080 0 1 {name=l75 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {RS2B: res_high_po 5.73 x 1} 990 1030 0 0 0.25 0.25 {}
T {other half of 2Rs} 990 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=CS2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l77 sig_type=std_logic lab=S2A}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l78 sig_type=std_logic lab=S2B}
T {CS2: cap_mim_m3_1 20 x 20} 990 1180 0 0 0.25 0.25 {}
T {bridge Cs/2 ~0.8 pF: Rs*Cs = Rd*Cd} 990 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1350 0 0 {name=CC2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1320 0 1 {name=l79 sig_type=std_logic lab=SC2}
C {devices/lab_pin.sym} 900 1380 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {CC2: cap_mim_m3_1 22 x 22} 990 1330 0 0 0.25 0.25 {}
T {centre-tap bypass ~1 pF} 990 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1500 0 0 {name=RSH2A W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1470 0 1 {name=l81 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l82 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l83 sig_type=std_logic lab=VSS}
T {RSH2A: res_high_po 0.69 x 40} 990 1480 0 0 0.25 0.25 {}
T {gate shunt Rsh2 ~19k; costs Rsh2/(Rsh2+Rd1) of stage-1 gain (-0.7 dB)} 990 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 1650 0 0 {name=RSH2B W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1620 0 1 {name=l84 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l85 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 880 1650 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {RSH2B: res_high_po 0.69 x 40} 990 1630 0 0 0.25 0.25 {}
T {matches RSH2A} 990 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1800 0 0 {name=CM2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1770 0 1 {name=l87 sig_type=std_logic lab=M2}
C {devices/lab_pin.sym} 900 1830 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {CM2: cap_mim_m3_1 22 x 22} 990 1780 0 0 0.25 0.25 {}
T {mid-node bypass ~1 pF} 990 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1950 0 0 {name=CW2A m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 1920 0 1 {name=l89 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 900 1980 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {CW2A: WIRE LOAD 20f (marked; removed once drawn)} 990 1930 0 0 0.25 0.25 {}
T {O2 routing to the d2s and the ATEST resistor} 990 1950 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2100 0 0 {name=CW2B m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 2070 0 1 {name=l91 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 900 2130 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {CW2B: WIRE LOAD 20f (marked; removed once drawn)} 990 2080 0 0 0.25 0.25 {}
T {O2 routing} 990 2100 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2250 0 0 {name=CT2A m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 2220 0 1 {name=l93 sig_type=std_logic lab=S2A}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {CT2A: WIRE LOAD 10f (marked; removed once drawn)} 990 2230 0 0 0.25 0.25 {}
T {source node wiring} 990 2250 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2400 0 0 {name=CT2B m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l95 sig_type=std_logic lab=S2B}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {CT2B: WIRE LOAD 10f (marked; removed once drawn)} 990 2380 0 0 0.25 0.25 {}
T {source node wiring} 990 2400 0 0 0.2 0.2 {}
