v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_uvlo: supply qualifier with hysteresis and a delayed rise} -780 -860 0 0 0.5 0.5 {}
T {VOK rises 120 to 350 ns after VDD passes V_on (about 1.40 V at tt) and falls at once below V_off, about 90 mV lower.} -780 -800 0 0 0.25 0.25 {}
T {The trip is the Vgs of MNS at the RL current against the divider tap X, so no reference voltage is needed.} -780 -782 0 0 0.25 0.25 {}
T {In power-down (PDB low) MPS opens the divider, VOK is low and no static current flows.} -780 -764 0 0 0.25 0.25 {}
T {MPI: 0.42/0.15 nf=1} -470 -590 0 0 0.25 0.25 {}
T {local PD inverter, pull-up} -470 -572 0 0 0.2 0.2 {}
T {MNI: 0.42/0.15 nf=1} -470 -390 0 0 0.25 0.25 {}
T {local PD inverter, pull-down} -470 -372 0 0 0.2 0.2 {}
T {MPS: 1/0.15 nf=1} -290 -560 0 0 0.25 0.25 {}
T {opens the divider in power-down, Ron about 8k} -290 -542 0 0 0.2 0.2 {}
T {RT: res_high_po 0.35 x 260} -10 -400 0 0 0.25 0.25 {}
T {divider top, 13 units of 20 um} -10 -382 0 0 0.2 0.2 {}
T {CT: MIM 7 x 7} -10 -350 0 0 0.25 0.25 {}
T {about 0.1 pF across RT: X follows a fast
VDD drop at the tap ratio, so VOK falls
within 4 to 18 ns of V_off at 10 mV/ns} -60 -332 0 0 0.2 0.2 {}
T {RB: res_high_po 0.35 x 400} -190 -190 0 0 0.25 0.25 {}
T {divider bottom, X at 0.606 VDD while not OK} -190 -172 0 0 0.2 0.2 {}
T {RH: res_high_po 0.35 x 60} -550 20 0 0 0.25 0.25 {}
T {hysteresis, in series once OK} -550 38 0 0 0.2 0.2 {}
T {MH: 1/0.15 nf=1} -10 -55 0 0 0.25 0.25 {}
T {shorts RH while not OK} -10 -37 0 0 0.2 0.2 {}
T {RL: res_high_po 0.35 x 640} 270 -480 0 0 0.25 0.25 {}
T {sense load, about 590k,
1.3 uA through MNS at the trip} 270 -462 0 0 0.2 0.2 {}
T {MNS: 0.5/4 nf=1} 260 -260 0 0 0.25 0.25 {}
T {long for matching, and its Vgs at
the RL current sets V_on} 260 -242 0 0 0.2 0.2 {}
T {MP1: 0.42/0.15 nf=1} 530 -530 0 0 0.25 0.25 {}
T {decision inverter pull-up} 530 -512 0 0 0.2 0.2 {}
T {MN1: 0.42/0.15 nf=1} 620 -260 0 0 0.25 0.25 {}
T {decision inverter pull-down} 620 -242 0 0 0.2 0.2 {}
T {MP2: 0.42/0.15 nf=1} 850 -530 0 0 0.25 0.25 {}
T {OKB for MH, MR and MC1} 850 -512 0 0 0.2 0.2 {}
T {MN2: 0.42/0.15 nf=1} 940 -260 0 0 0.25 0.25 {}
T {OKB inverter pull-down} 940 -242 0 0 0.2 0.2 {}
T {MC2: 0.42/8 nf=1} 1340 -600 0 0 0.25 0.25 {}
T {long, gate at VSS,
0.2 to 0.6 uA into CZ} 1340 -582 0 0 0.2 0.2 {}
T {MC1: 0.42/0.15 nf=1} 1340 -490 0 0 0.25 0.25 {}
T {charges CZ only while OK} 1340 -472 0 0 0.2 0.2 {}
T {MR: 1/0.15 nf=1} 1190 -180 0 0 0.25 0.25 {}
T {empties CZ at once
when OK falls} 1190 -162 0 0 0.2 0.2 {}
T {CZ: cap_mim_m3_1 12 x 12} 1410 -180 0 0 0.25 0.25 {}
T {about 0.3 pF,
sets the rising delay} 1410 -162 0 0 0.2 0.2 {}
T {MP3: 0.42/0.15 nf=1} 1650 -530 0 0 0.25 0.25 {}
T {VOK inverter pull-up} 1650 -512 0 0 0.2 0.2 {}
T {MN3: 0.42/0.15 nf=1} 1740 -260 0 0 0.25 0.25 {}
T {VOK inverter pull-down} 1740 -242 0 0 0.2 0.2 {}
T {MP4: 0.84/0.15 nf=1} 1970 -530 0 0 0.25 0.25 {}
T {twice MN4 for even edges
into the NAND4} 1970 -512 0 0 0.2 0.2 {}
T {MN4: 0.42/0.15 nf=1} 2060 -260 0 0 0.25 0.25 {}
T {output pull-down} 2060 -242 0 0 0.2 0.2 {}
N -580 -640 -580 -590 {lab=VDD}
N -580 -590 -580 -560 {lab=VDD}
N -580 -330 -580 120 {lab=VSS}
N -580 -360 -580 -330 {lab=VSS}
N -780 -460 -620 -460 {lab=PDB}
N -620 -560 -620 -460 {lab=PDB}
N -580 -530 -580 -460 {lab=PD}
N -580 -460 -340 -460 {lab=PD}
N -300 -640 -300 -490 {lab=VDD}
N -300 -490 -300 -460 {lab=VDD}
N -300 -430 -300 -390 {lab=VT}
N -300 -390 -300 -370 {lab=VT}
N -300 -390 -110 -390 {lab=VT}
N -110 -390 -110 -370 {lab=VT}
N -300 -310 -300 -290 {lab=X}
N -300 -290 -300 -240 {lab=X}
N -300 -290 -110 -290 {lab=X}
N -110 -290 -110 -310 {lab=X}
N -300 -240 120 -240 {lab=X}
N -300 -130 -300 -80 {lab=H}
N -300 -80 -20 -80 {lab=H}
N -20 -80 -20 10 {lab=H}
N -300 70 -300 120 {lab=VSS}
N -320 -340 -340 -340 {lab=VSS}
N -320 -160 -340 -160 {lab=VSS}
N -320 40 -340 40 {lab=VSS}
N -340 -340 -340 -160 {lab=VSS}
N -20 40 -20 70 {lab=VSS}
N -20 70 -20 120 {lab=VSS}
N 160 -640 160 -480 {lab=VDD}
N 160 -420 160 -340 {lab=NS}
N 160 -340 480 -340 {lab=NS}
N 160 -240 160 -210 {lab=VSS}
N 160 -210 160 120 {lab=VSS}
N 520 -640 520 -470 {lab=VDD}
N 520 -470 520 -440 {lab=VDD}
N 520 -240 520 -210 {lab=VSS}
N 520 -210 520 120 {lab=VSS}
N 480 -440 480 -340 {lab=NS}
N 520 -410 520 -340 {lab=OK}
N 520 -340 800 -340 {lab=OK}
N 840 -640 840 -470 {lab=VDD}
N 840 -470 840 -440 {lab=VDD}
N 840 -240 840 -210 {lab=VSS}
N 840 -210 840 120 {lab=VSS}
N 800 -440 800 -340 {lab=OK}
N 840 -410 840 -340 {lab=OKB}
N 840 -340 1120 -340 {lab=OKB}
N 1160 -640 1160 -590 {lab=VDD}
N 1160 -590 1160 -560 {lab=VDD}
N 1160 -440 1280 -440 {lab=VDD}
N 1160 -530 1160 -470 {lab=ZP}
N 1120 -440 1120 -340 {lab=OKB}
N 1160 -410 1160 -340 {lab=Z}
N 1160 -340 1380 -340 {lab=Z}
N 1380 -340 1380 -270 {lab=Z}
N 1380 -340 1600 -340 {lab=Z}
N 1160 -240 1160 -210 {lab=VSS}
N 1160 -210 1160 120 {lab=VSS}
N 1380 -210 1380 120 {lab=VSS}
N 1640 -640 1640 -470 {lab=VDD}
N 1640 -470 1640 -440 {lab=VDD}
N 1640 -240 1640 -210 {lab=VSS}
N 1640 -210 1640 120 {lab=VSS}
N 1600 -440 1600 -340 {lab=Z}
N 1640 -410 1640 -340 {lab=ZB}
N 1640 -340 1920 -340 {lab=ZB}
N 1960 -640 1960 -470 {lab=VDD}
N 1960 -470 1960 -440 {lab=VDD}
N 1960 -240 1960 -210 {lab=VSS}
N 1960 -210 1960 120 {lab=VSS}
N 1920 -440 1920 -340 {lab=ZB}
N 1960 -410 1960 -340 {lab=VOK}
N 1960 -340 2240 -340 {lab=VOK}
N -780 -640 -580 -640 {lab=VDD}
N -580 -640 -300 -640 {lab=VDD}
N -300 -640 160 -640 {lab=VDD}
N 160 -640 520 -640 {lab=VDD}
N 520 -640 840 -640 {lab=VDD}
N 840 -640 1160 -640 {lab=VDD}
N 1160 -640 1640 -640 {lab=VDD}
N 1640 -640 1960 -640 {lab=VDD}
N -780 120 -580 120 {lab=VSS}
N -580 120 -340 120 {lab=VSS}
N -340 120 -300 120 {lab=VSS}
N -300 120 -20 120 {lab=VSS}
N -20 120 160 120 {lab=VSS}
N 160 120 520 120 {lab=VSS}
N 520 120 840 120 {lab=VSS}
N 840 120 1160 120 {lab=VSS}
N 1160 120 1380 120 {lab=VSS}
N 1380 120 1640 120 {lab=VSS}
N 1640 120 1960 120 {lab=VSS}
N -620 -460 -620 -360 {lab=PDB}
N -580 -460 -580 -390 {lab=PD}
N -300 -240 -300 -190 {lab=X}
N -300 -80 -300 10 {lab=H}
N -340 -160 -340 40 {lab=VSS}
N 160 -340 160 -270 {lab=NS}
N 480 -340 480 -240 {lab=NS}
N 520 -340 520 -270 {lab=OK}
N 800 -340 800 -240 {lab=OK}
N 840 -340 840 -270 {lab=OKB}
N 1120 -340 1120 -240 {lab=OKB}
N 1160 -340 1160 -270 {lab=Z}
N 1600 -340 1600 -240 {lab=Z}
N 1640 -340 1640 -270 {lab=ZB}
N 1920 -340 1920 -240 {lab=ZB}
N 1960 -340 1960 -270 {lab=VOK}
N -340 40 -340 120 {lab=VSS}
C {devices/iopin.sym} -780 -640 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -780 120 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} -780 -460 0 0 {name=pPDB lab=PDB}
C {devices/opin.sym} 2240 -340 0 0 {name=pVOK lab=VOK}
C {sky130_fd_pr/pfet_01v8.sym} -600 -560 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -600 -360 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} -440 -460 0 0 {name=l1 sig_type=std_logic lab=PD}
C {sky130_fd_pr/pfet_01v8.sym} -320 -460 0 0 {name=MPS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -300 -340 0 0 {name=RT W=0.35 L=260 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -110 -340 0 0 {name=CT W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -300 -160 0 0 {name=RB W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -300 40 0 0 {name=RH W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_wire.sym} -300 -400 0 0 {name=l2 sig_type=std_logic lab=VT}
C {devices/lab_wire.sym} -60 -240 0 0 {name=l3 sig_type=std_logic lab=X}
C {devices/lab_wire.sym} -160 -80 0 0 {name=l4 sig_type=std_logic lab=H}
C {sky130_fd_pr/nfet_01v8.sym} -40 40 0 0 {name=MH W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 40 0 0 {name=l5 sig_type=std_logic lab=OKB}
C {sky130_fd_pr/res_high_po.sym} 160 -450 0 0 {name=RL W=0.35 L=640 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -450 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 140 -240 0 0 {name=MNS W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 320 -340 0 0 {name=l7 sig_type=std_logic lab=NS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -440 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 660 -340 0 0 {name=l8 sig_type=std_logic lab=OK}
C {sky130_fd_pr/pfet_01v8.sym} 820 -440 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -240 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 980 -340 0 0 {name=l9 sig_type=std_logic lab=OKB}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -560 0 0 {name=MC2 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -440 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -240 0 0 {name=MR W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 -240 0 0 {name=CZ model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -440 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1160 -500 0 0 {name=l12 sig_type=std_logic lab=ZP}
C {devices/lab_wire.sym} 1520 -340 0 0 {name=l13 sig_type=std_logic lab=Z}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -440 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -240 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1800 -340 0 0 {name=l14 sig_type=std_logic lab=ZB}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -440 0 0 {name=MP4 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1940 -240 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
