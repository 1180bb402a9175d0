v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_testmux: input selection and ATEST read-out} -400 -420 0 0 0.5 0.5 {}
T {AEN=1: O2P/O2N through 20k and a TG to ATP/ATN (gain test, observe).} -400 -362 0 0 0.25 0.25 {}
T {TSEL=0: INP/INN to GP/GN (normal, observe). TSEL=1: TP/TN to GP/GN (offset and gain test).} -400 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=pVSS lab=VSS}
C {devices/iopin.sym} -400 -240 0 0 {name=pINP lab=INP}
C {devices/iopin.sym} -400 -210 0 0 {name=pINN lab=INN}
C {devices/iopin.sym} -400 -180 0 0 {name=pTP lab=TP}
C {devices/iopin.sym} -400 -150 0 0 {name=pTN lab=TN}
C {devices/iopin.sym} -400 -120 0 0 {name=pGP lab=GP}
C {devices/iopin.sym} -400 -90 0 0 {name=pGN lab=GN}
C {devices/iopin.sym} -400 -60 0 0 {name=pO2P lab=O2P}
C {devices/iopin.sym} -400 -30 0 0 {name=pO2N lab=O2N}
C {devices/iopin.sym} -400 0 0 0 {name=pATP lab=ATP}
C {devices/iopin.sym} -400 30 0 0 {name=pATN lab=ATN}
C {devices/ipin.sym} -400 60 0 0 {name=pTSEL lab=TSEL}
C {devices/ipin.sym} -400 90 0 0 {name=pTSELB lab=TSELB}
C {devices/ipin.sym} -400 120 0 0 {name=pAEN lab=AEN}
C {devices/ipin.sym} -400 150 0 0 {name=pAENB lab=AENB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN1 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {MN1: 40/0.15 nf=10} 90 -20 0 0 0.25 0.25 {}
T {input TG, NMOS: lvt; helps at the low end of 0.9-1.2 V} 90 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=MP1 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 1 {name=l5 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 120 0 1 {name=l7 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {MP1: 110/0.35 nf=10} 90 130 0 0 0.25 0.25 {}
T {input TG, PMOS: lvt (pfet_01v8 Vt is 1.1 V at ss_cold); carries mid-range, where the NMOS is off: Ron 220 ohm at ss_cold} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN2 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MN2: 40/0.15 nf=10} 90 280 0 0 0.25 0.25 {}
T {as MN1, INN to GN} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MP2 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 480 0 1 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 20 420 0 1 {name=l15 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 20 450 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {MP2: 110/0.35 nf=10} 90 430 0 0 0.25 0.25 {}
T {as MP1} 90 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MN3 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 720 30 0 1 {name=l19 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {MN3: 40/0.15 nf=10} 790 -20 0 0 0.25 0.25 {}
T {tester TG, TP to GP: same as the input TG, so both paths see the same Ron} 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=MP3 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 180 0 1 {name=l21 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 680 150 0 0 {name=l22 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 720 120 0 1 {name=l23 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 720 150 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {MP3: 110/0.35 nf=10} 790 130 0 0 0.25 0.25 {}
T {tester TG, PMOS} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 0 {name=MN4 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l25 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=TSEL}
C {devices/lab_pin.sym} 720 330 0 1 {name=l27 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 720 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {MN4: 40/0.15 nf=10} 790 280 0 0 0.25 0.25 {}
T {tester TG, TN to GN} 790 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 450 0 0 {name=MP4 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 480 0 1 {name=l29 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 680 450 0 0 {name=l30 sig_type=std_logic lab=TSELB}
C {devices/lab_pin.sym} 720 420 0 1 {name=l31 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 720 450 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {MP4: 110/0.35 nf=10} 790 430 0 0 0.25 0.25 {}
T {tester TG, PMOS} 790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RA1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l33 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l34 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {RA1: res_high_po 0.35 x 20} 1490 -20 0 0 0.25 0.25 {}
T {~20k ahead of the ATEST TG: a 2 pF pad never loads O2} 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 150 0 0 {name=RA2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l36 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l37 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {RA2: res_high_po 0.35 x 20} 1490 130 0 0 0.25 0.25 {}
T {matches RA1} 1490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l39 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l40 sig_type=std_logic lab=AEN}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l41 sig_type=std_logic lab=ATP}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {MN5: 1/0.15 nf=1} 1490 280 0 0 0.25 0.25 {}
T {ATEST TG, NMOS: small, behind 20k} 1490 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 450 0 0 {name=MP5 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l43 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l44 sig_type=std_logic lab=AENB}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l45 sig_type=std_logic lab=ATP}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {MP5: 2/0.35 nf=1} 1490 430 0 0 0.25 0.25 {}
T {ATEST TG, PMOS} 1490 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 300 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l47 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l48 sig_type=std_logic lab=AEN}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l49 sig_type=std_logic lab=ATN}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {MN6: 1/0.15 nf=1} 2190 280 0 0 0.25 0.25 {}
T {ATEST TG, NMOS} 2190 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 450 0 0 {name=MP6 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l51 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l52 sig_type=std_logic lab=AENB}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l53 sig_type=std_logic lab=ATN}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {MP6: 2/0.35 nf=1} 2190 430 0 0 0.25 0.25 {}
T {ATEST TG, PMOS} 2190 450 0 0 0.2 0.2 {}
