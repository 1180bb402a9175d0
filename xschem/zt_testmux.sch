v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_testmux: input selection and ATEST read-out} -200 -420 0 0 0.5 0.5 {}
T {AEN=1: O2P/O2N through 20k and a TG to ATP/ATN (gain test, observe).} -200 -362 0 0 0.25 0.25 {}
T {TSEL=0: INP/INN to GP/GN (normal, observe). TSEL=1: TP/TN to GP/GN (offset and gain test).} -200 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -300 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -200 -270 0 1 {name=pVSS lab=VSS}
C {devices/iopin.sym} -200 -50 0 1 {name=pINP lab=INP}
C {devices/iopin.sym} -200 390 0 1 {name=pINN lab=INN}
C {devices/iopin.sym} -200 150 0 1 {name=pTP lab=TP}
C {devices/iopin.sym} -200 590 0 1 {name=pTN lab=TN}
C {devices/iopin.sym} 800 150 0 0 {name=pGP lab=GP}
C {devices/iopin.sym} 800 590 0 0 {name=pGN lab=GN}
C {devices/iopin.sym} -200 910 0 1 {name=pO2P lab=O2P}
C {devices/iopin.sym} -200 1150 0 1 {name=pO2N lab=O2N}
C {devices/iopin.sym} 800 1010 0 0 {name=pATP lab=ATP}
C {devices/iopin.sym} 800 1250 0 0 {name=pATN lab=ATN}
C {devices/ipin.sym} -200 -220 0 0 {name=pTSEL lab=TSEL}
C {devices/ipin.sym} -200 -190 0 0 {name=pTSELB lab=TSELB}
C {devices/ipin.sym} -200 -160 0 0 {name=pAEN lab=AEN}
C {devices/ipin.sym} -200 -130 0 0 {name=pAENB lab=AENB}
N -200 -50 220 -50 {lab=INP}
N -200 150 220 150 {lab=TP}
N -200 390 220 390 {lab=INN}
N -200 590 220 590 {lab=TN}
N 460 50 640 50 {lab=GP}
N 460 250 640 250 {lab=GP}
N 640 50 640 250 {lab=GP}
N 640 150 800 150 {lab=GP}
N 460 490 640 490 {lab=GN}
N 460 690 640 690 {lab=GN}
N 640 490 640 690 {lab=GN}
N 640 590 800 590 {lab=GN}
N 460 1010 800 1010 {lab=ATP}
N 460 1250 800 1250 {lab=ATN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 -50 220 -30 {lab=INP}
N 460 -50 460 -30 {lab=INP}
N 220 -50 460 -50 {lab=INP}
N 220 30 220 50 {lab=GP}
N 460 30 460 50 {lab=GP}
N 220 50 460 50 {lab=GP}
N 140 0 180 0 {lab=TSELB}
C {devices/lab_pin.sym} 140 0 0 0 {name=l1 sig_type=std_logic lab=TSELB}
N 220 0 260 0 {lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {MN1: 40/0.15 nf=10} 100 62 0 0 0.25 0.25 {}
T {input TG, NMOS: lvt; helps at the
low end of 0.9-1.2 V} 100 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 0 2 0 {name=MP1 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 0 540 0 {lab=TSEL}
C {devices/lab_pin.sym} 540 0 0 1 {name=l3 sig_type=std_logic lab=TSEL}
N 420 0 460 0 {lab=VDD}
C {devices/lab_pin.sym} 420 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {MP1: 110/0.35 nf=10} 380 62 0 0 0.25 0.25 {}
T {input TG, PMOS: lvt (pfet_01v8 Vt is 1.1 V
at ss_cold); carries mid-range, where the
NMOS is off: Ron 220 ohm at ss_cold} 380 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 440 0 0 {name=MN2 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 390 220 410 {lab=INN}
N 460 390 460 410 {lab=INN}
N 220 390 460 390 {lab=INN}
N 220 470 220 490 {lab=GN}
N 460 470 460 490 {lab=GN}
N 220 490 460 490 {lab=GN}
N 140 440 180 440 {lab=TSELB}
C {devices/lab_pin.sym} 140 440 0 0 {name=l5 sig_type=std_logic lab=TSELB}
N 220 440 260 440 {lab=VSS}
C {devices/lab_pin.sym} 260 440 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {MN2: 40/0.15 nf=10} 100 502 0 0 0.25 0.25 {}
T {as MN1, INN to GN} 100 522 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 440 2 0 {name=MP2 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 440 540 440 {lab=TSEL}
C {devices/lab_pin.sym} 540 440 0 1 {name=l7 sig_type=std_logic lab=TSEL}
N 420 440 460 440 {lab=VDD}
C {devices/lab_pin.sym} 420 440 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {MP2: 110/0.35 nf=10} 380 502 0 0 0.25 0.25 {}
T {as MP1} 380 522 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN3 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 150 220 170 {lab=TP}
N 460 150 460 170 {lab=TP}
N 220 150 460 150 {lab=TP}
N 220 230 220 250 {lab=GP}
N 460 230 460 250 {lab=GP}
N 220 250 460 250 {lab=GP}
N 140 200 180 200 {lab=TSEL}
C {devices/lab_pin.sym} 140 200 0 0 {name=l9 sig_type=std_logic lab=TSEL}
N 220 200 260 200 {lab=VSS}
C {devices/lab_pin.sym} 260 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {MN3: 40/0.15 nf=10} 100 262 0 0 0.25 0.25 {}
T {tester TG, TP to GP: same as the
input TG, so both paths see the
same Ron} 100 282 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 200 2 0 {name=MP3 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 200 540 200 {lab=TSELB}
C {devices/lab_pin.sym} 540 200 0 1 {name=l11 sig_type=std_logic lab=TSELB}
N 420 200 460 200 {lab=VDD}
C {devices/lab_pin.sym} 420 200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {MP3: 110/0.35 nf=10} 380 262 0 0 0.25 0.25 {}
T {tester TG, PMOS} 380 282 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 640 0 0 {name=MN4 W=40 L=0.15 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 590 220 610 {lab=TN}
N 460 590 460 610 {lab=TN}
N 220 590 460 590 {lab=TN}
N 220 670 220 690 {lab=GN}
N 460 670 460 690 {lab=GN}
N 220 690 460 690 {lab=GN}
N 140 640 180 640 {lab=TSEL}
C {devices/lab_pin.sym} 140 640 0 0 {name=l13 sig_type=std_logic lab=TSEL}
N 220 640 260 640 {lab=VSS}
C {devices/lab_pin.sym} 260 640 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {MN4: 40/0.15 nf=10} 100 702 0 0 0.25 0.25 {}
T {tester TG, TN to GN} 100 722 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 640 2 0 {name=MP4 W=110 L=0.35 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 640 540 640 {lab=TSELB}
C {devices/lab_pin.sym} 540 640 0 1 {name=l15 sig_type=std_logic lab=TSELB}
N 420 640 460 640 {lab=VDD}
C {devices/lab_pin.sym} 420 640 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {MP4: 110/0.35 nf=10} 380 702 0 0 0.25 0.25 {}
T {tester TG, PMOS} 380 722 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 910 3 0 {name=RA1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N -200 910 10 910 {lab=O2P}
N 70 910 220 910 {lab=AP}
C {devices/lab_wire.sym} 160 910 0 0 {name=l17 sig_type=std_logic lab=AP}
N 40 930 40 960 {lab=VSS}
C {devices/lab_pin.sym} 40 960 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {RA1: res_high_po 0.35 x 20} -200 838 0 0 0.25 0.25 {}
T {~20k ahead of the ATEST TG:
a 2 pF pad never loads O2} -200 858 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 1150 3 0 {name=RA2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
N -200 1150 10 1150 {lab=O2N}
N 70 1150 220 1150 {lab=AN}
C {devices/lab_wire.sym} 160 1150 0 0 {name=l19 sig_type=std_logic lab=AN}
N 40 1170 40 1200 {lab=VSS}
C {devices/lab_pin.sym} 40 1200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {RA2: res_high_po 0.35 x 20} -200 1078 0 0 0.25 0.25 {}
T {matches RA1} -200 1098 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 960 0 0 {name=MN5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 910 220 930 {lab=AP}
N 460 910 460 930 {lab=AP}
N 220 910 460 910 {lab=AP}
N 220 990 220 1010 {lab=ATP}
N 460 990 460 1010 {lab=ATP}
N 220 1010 460 1010 {lab=ATP}
N 140 960 180 960 {lab=AEN}
C {devices/lab_pin.sym} 140 960 0 0 {name=l21 sig_type=std_logic lab=AEN}
N 220 960 260 960 {lab=VSS}
C {devices/lab_pin.sym} 260 960 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MN5: 1/0.15 nf=1} 100 1022 0 0 0.25 0.25 {}
T {ATEST TG, NMOS: small, behind 20k} 100 1042 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 960 2 0 {name=MP5 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 960 540 960 {lab=AENB}
C {devices/lab_pin.sym} 540 960 0 1 {name=l23 sig_type=std_logic lab=AENB}
N 420 960 460 960 {lab=VDD}
C {devices/lab_pin.sym} 420 960 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {MP5: 2/0.35 nf=1} 380 1022 0 0 0.25 0.25 {}
T {ATEST TG, PMOS} 380 1042 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1200 0 0 {name=MN6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 1150 220 1170 {lab=AN}
N 460 1150 460 1170 {lab=AN}
N 220 1150 460 1150 {lab=AN}
N 220 1230 220 1250 {lab=ATN}
N 460 1230 460 1250 {lab=ATN}
N 220 1250 460 1250 {lab=ATN}
N 140 1200 180 1200 {lab=AEN}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l25 sig_type=std_logic lab=AEN}
N 220 1200 260 1200 {lab=VSS}
C {devices/lab_pin.sym} 260 1200 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {MN6: 1/0.15 nf=1} 100 1262 0 0 0.25 0.25 {}
T {ATEST TG, NMOS} 100 1282 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 1200 2 0 {name=MP6 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 500 1200 540 1200 {lab=AENB}
C {devices/lab_pin.sym} 540 1200 0 1 {name=l27 sig_type=std_logic lab=AENB}
N 420 1200 460 1200 {lab=VDD}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {MP6: 2/0.35 nf=1} 380 1262 0 0 0.25 0.25 {}
T {ATEST TG, PMOS} 380 1282 0 0 0.2 0.2 {}
