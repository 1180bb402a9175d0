v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_ocen: enable and safe output of the overcurrent channel} -200 -1120 0 0 0.5 0.5 {}
T {PDB connects the preamp tails of the OC channel to VSS through MSW, whose gate G ramps slowly.} -200 -1060 0 0 0.25 0.25 {}
T {OCOUT is high while the channel is off or waking and while the bias (RDY) or the supply (VOK) is not ready. Otherwise it follows OUT.} -200 -1042 0 0 0.25 0.25 {}
T {GATE DRIVE} 60 -860 0 0 0.4 0.4 {}
T {MG1: 0.84/0.15 nf=1} 230 -760 0 0 0.25 0.25 {}
T {PB = NOT PDB, a minimum
inverter, p twice n} 230 -742 0 0 0.2 0.2 {}
T {MG2: 0.42/0.15 nf=1} 230 -395 0 0 0.25 0.25 {}
T {minimum width} 230 -377 0 0 0.2 0.2 {}
T {MG3: 0.42/8 nf=1} 670 -760 0 0 0.25 0.25 {}
T {weak driver of G, so the tails
draw their channel charge from
VBN slowly (G at 90% of VDD
about 0.3 us after ENOC at tt)} 670 -742 0 0 0.2 0.2 {}
T {MG4: 0.42/8 nf=1} 670 -395 0 0 0.25 0.25 {}
T {VBN moves about 25 mV.
Switched at their gates, the
tails pulled it down 0.23 V.} 670 -377 0 0 0.2 0.2 {}
T {WAKE TIMER} 980 -860 0 0 0.4 0.4 {}
T {MW1: 0.42/8 nf=1} 1150 -760 0 0 0.25 0.25 {}
T {the same weak pull-up as MG3,
so W tracks G} 1150 -742 0 0 0.2 0.2 {}
T {MW2: 0.42/0.15 nf=1} 1150 -395 0 0 0.25 0.25 {}
T {resets W fast when disabled} 1150 -377 0 0 0.2 0.2 {}
T {CW: cap_mim_m3_1 13 x 13} 1490 -395 0 0 0.25 0.25 {}
T {about 0.35 pF. W crosses VDD/2
later than G, which holds OCOUT
high until the channel has settled} 1490 -377 0 0 0.2 0.2 {}
T {MW3: 0.84/0.15 nf=1} 1910 -760 0 0 0.25 0.25 {}
T {WB = NOT W, a minimum
inverter, p twice n} 1910 -742 0 0 0.2 0.2 {}
T {MW4: 0.42/0.15 nf=1} 1910 -395 0 0 0.25 0.25 {}
T {minimum width} 1910 -377 0 0 0.2 0.2 {}
T {MW5: 0.84/0.15 nf=1} 2310 -760 0 0 0.25 0.25 {}
T {WOKE = NOT WB, as MW3, MW4:
only zt_ctrl and MR4 load it} 2310 -742 0 0 0.2 0.2 {}
T {MW6: 0.42/0.15 nf=1} 2310 -395 0 0 0.25 0.25 {}
T {minimum width} 2310 -377 0 0 0.2 0.2 {}
T {TAIL SWITCH} 2730 -860 0 0 0.4 0.4 {}
T {MSW: 160/0.15 nf=16} 2730 -395 0 0 0.25 0.25 {}
T {the OC tails' sources 3.3 mV above VSS
at tt, 5.8 mV at ff_hot (dual_offset's
operating point), so about 4 to 8% less
tail current (estimated as 2 drop/Vov)} 2730 -377 0 0 0.2 0.2 {}
T {NOT READY} 60 -80 0 0 0.4 0.4 {}
T {MR1: 1/0.15 nf=1} 110 30 0 0 0.25 0.25 {}
T {NAND4 pull-up, PDB input} 110 48 0 0 0.2 0.2 {}
T {MR2: 1/0.15 nf=1} 310 30 0 0 0.25 0.25 {}
T {NAND4 pull-up, RDY input} 310 48 0 0 0.2 0.2 {}
T {MR3: 1/0.15 nf=1} 510 30 0 0 0.25 0.25 {}
T {NAND4 pull-up, VOK input} 510 48 0 0 0.2 0.2 {}
T {MR4: 1/0.15 nf=1} 710 30 0 0 0.25 0.25 {}
T {NAND4 pull-up, WOKE input} 710 48 0 0 0.2 0.2 {}
T {MR5: 2/0.15 nf=1} 850 282 0 0 0.25 0.25 {}
T {NAND4 stack, 2 um so four
in series match one pull-up,
PDB nearest NR} 850 300 0 0 0.2 0.2 {}
T {MR6: 2/0.15 nf=1} 850 382 0 0 0.25 0.25 {}
T {NAND4 stack} 850 400 0 0 0.2 0.2 {}
T {MR7: 2/0.15 nf=1} 850 482 0 0 0.25 0.25 {}
T {NAND4 stack} 850 500 0 0 0.2 0.2 {}
T {MR8: 2/0.15 nf=1} 850 582 0 0 0.25 0.25 {}
T {NAND4 stack} 850 600 0 0 0.2 0.2 {}
T {OUTPUT} 1360 -80 0 0 0.4 0.4 {}
T {MO1: 2/0.15 nf=1} 1530 30 0 0 0.25 0.25 {}
T {NOR2 pull-up, OUT at VDD; 2 um,
two in series about as strong
as one 0.5 um pull-down} 1530 48 0 0 0.2 0.2 {}
T {MO2: 2/0.15 nf=1} 1650 212 0 0 0.25 0.25 {}
T {NOR2 pull-up, NR at X,
as MO1} 1650 230 0 0 0.2 0.2 {}
T {MO4: 0.5/0.15 nf=1} 1530 415 0 0 0.25 0.25 {}
T {NOR2 pull-down, NR,
as MO3} 1530 433 0 0 0.2 0.2 {}
T {MO3: 0.5/0.15 nf=1} 1730 415 0 0 0.25 0.25 {}
T {NOR2 pull-down, OUT; 0.5 um:
X drives only MO5 and MO6} 1730 433 0 0 0.2 0.2 {}
T {MO5: 3/0.15 nf=1} 2330 130 0 0 0.25 0.25 {}
T {OCOUT = NOT X; 3 um drives the
pin's wire and a buf_2 in the
benches, p twice n} 2330 148 0 0 0.2 0.2 {}
T {MO6: 1.5/0.15 nf=1} 2330 415 0 0 0.25 0.25 {}
T {half of MO5} 2330 433 0 0 0.2 0.2 {}
N -200 -780 200 -780 {lab=VDD}
N 200 -780 200 -670 {lab=VDD}
N 200 -670 200 -640 {lab=VDD}
N 200 -610 200 -540 {lab=PB}
N 200 -540 200 -470 {lab=PB}
N 200 -440 200 -410 {lab=VSS}
N 200 -410 200 -280 {lab=VSS}
N 160 -640 160 -540 {lab=PDB}
N 160 -540 160 -440 {lab=PDB}
N -100 -540 160 -540 {lab=PDB}
N -100 -540 -100 300 {lab=PDB}
N 640 -780 640 -670 {lab=VDD}
N 640 -670 640 -640 {lab=VDD}
N 640 -610 640 -540 {lab=G}
N 640 -540 640 -470 {lab=G}
N 640 -440 640 -410 {lab=VSS}
N 640 -410 640 -280 {lab=VSS}
N 600 -640 600 -540 {lab=PB}
N 600 -540 600 -440 {lab=PB}
N 200 -540 400 -540 {lab=PB}
N 400 -540 600 -540 {lab=PB}
N 640 -540 700 -540 {lab=G}
N 1120 -780 1120 -670 {lab=VDD}
N 1120 -670 1120 -640 {lab=VDD}
N 1120 -610 1120 -540 {lab=W}
N 1120 -540 1120 -470 {lab=W}
N 1120 -440 1120 -410 {lab=VSS}
N 1120 -410 1120 -280 {lab=VSS}
N 1080 -640 1080 -540 {lab=PB}
N 1080 -540 1080 -440 {lab=PB}
N 1020 -540 1080 -540 {lab=PB}
N 1120 -540 1300 -540 {lab=W}
N 1300 -540 1460 -540 {lab=W}
N 1460 -540 1840 -540 {lab=W}
N 1460 -480 1460 -280 {lab=VSS}
N 1880 -780 1880 -670 {lab=VDD}
N 1880 -670 1880 -640 {lab=VDD}
N 1880 -610 1880 -540 {lab=WB}
N 1880 -540 1880 -470 {lab=WB}
N 1880 -440 1880 -410 {lab=VSS}
N 1880 -410 1880 -280 {lab=VSS}
N 1840 -640 1840 -540 {lab=W}
N 1840 -540 1840 -440 {lab=W}
N 1880 -540 2060 -540 {lab=WB}
N 2060 -540 2240 -540 {lab=WB}
N 2280 -780 2280 -670 {lab=VDD}
N 2280 -670 2280 -640 {lab=VDD}
N 2280 -610 2280 -540 {lab=WOKE}
N 2280 -540 2280 -470 {lab=WOKE}
N 2280 -440 2280 -410 {lab=VSS}
N 2280 -410 2280 -280 {lab=VSS}
N 2240 -640 2240 -540 {lab=WB}
N 2240 -540 2240 -440 {lab=WB}
N 2280 -540 2340 -540 {lab=WOKE}
N 200 -780 640 -780 {lab=VDD}
N 640 -780 1120 -780 {lab=VDD}
N 1120 -780 1880 -780 {lab=VDD}
N 1880 -780 2280 -780 {lab=VDD}
N -20 -280 200 -280 {lab=VSS}
N 200 -280 640 -280 {lab=VSS}
N 640 -280 1120 -280 {lab=VSS}
N 1120 -280 1460 -280 {lab=VSS}
N 1460 -280 1880 -280 {lab=VSS}
N 1880 -280 2280 -280 {lab=VSS}
N 2280 -280 2700 -280 {lab=VSS}
N 2700 -900 2700 -470 {lab=TAIL}
N 2700 -440 2700 -410 {lab=VSS}
N 2700 -410 2700 -280 {lab=VSS}
N -20 0 100 0 {lab=VDD}
N 100 0 100 100 {lab=VDD}
N 100 100 100 130 {lab=VDD}
N 100 160 100 230 {lab=NR}
N 300 0 300 100 {lab=VDD}
N 300 100 300 130 {lab=VDD}
N 300 160 300 230 {lab=NR}
N 100 0 300 0 {lab=VDD}
N 100 230 300 230 {lab=NR}
N 500 0 500 100 {lab=VDD}
N 500 100 500 130 {lab=VDD}
N 500 160 500 230 {lab=NR}
N 300 0 500 0 {lab=VDD}
N 300 230 400 230 {lab=NR}
N 400 230 500 230 {lab=NR}
N 700 0 700 100 {lab=VDD}
N 700 100 700 130 {lab=VDD}
N 700 160 700 230 {lab=NR}
N 500 0 700 0 {lab=VDD}
N 500 230 700 230 {lab=NR}
N -200 300 -100 300 {lab=PDB}
N -100 300 0 300 {lab=PDB}
N 0 300 660 300 {lab=PDB}
N 0 130 0 300 {lab=PDB}
N 0 130 60 130 {lab=PDB}
N -200 400 660 400 {lab=RDY}
N -200 500 660 500 {lab=VOK}
N 700 300 780 300 {lab=VSS}
N 700 400 780 400 {lab=VSS}
N 700 330 700 350 {lab=R1}
N 700 350 700 370 {lab=R1}
N 700 500 780 500 {lab=VSS}
N 700 430 700 450 {lab=R2}
N 700 450 700 470 {lab=R2}
N 700 600 780 600 {lab=VSS}
N 700 530 700 550 {lab=R3}
N 700 550 700 570 {lab=R3}
N 700 230 700 270 {lab=NR}
N 700 630 700 720 {lab=VSS}
N 700 0 1500 0 {lab=VDD}
N 1500 0 2300 0 {lab=VDD}
N 1500 0 1500 100 {lab=VDD}
N 1500 100 1500 130 {lab=VDD}
N 1500 160 1500 180 {lab=X1}
N 1500 180 1500 200 {lab=X1}
N 1500 230 1580 230 {lab=VDD}
N 1500 260 1500 300 {lab=X}
N 1500 300 1500 340 {lab=X}
N 1500 300 1700 300 {lab=X}
N 1700 300 1700 340 {lab=X}
N 1700 300 1900 300 {lab=X}
N 1900 300 2260 300 {lab=X}
N 700 230 1460 230 {lab=NR}
N 1460 230 1460 370 {lab=NR}
N 1500 370 1500 400 {lab=VSS}
N 1500 400 1500 720 {lab=VSS}
N 1700 370 1700 400 {lab=VSS}
N 1700 400 1700 720 {lab=VSS}
N 2300 370 2300 400 {lab=VSS}
N 2300 400 2300 720 {lab=VSS}
N -200 720 700 720 {lab=VSS}
N 700 720 1500 720 {lab=VSS}
N 1500 720 1700 720 {lab=VSS}
N 1700 720 2300 720 {lab=VSS}
N 2300 0 2300 200 {lab=VDD}
N 2300 200 2300 230 {lab=VDD}
N 2300 260 2300 300 {lab=OCOUT}
N 2300 300 2300 340 {lab=OCOUT}
N 2300 300 2900 300 {lab=OCOUT}
N 2260 230 2260 300 {lab=X}
N 2260 300 2260 370 {lab=X}
C {devices/iopin.sym} -200 -780 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -200 720 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} -200 300 0 0 {name=pPDB lab=PDB}
C {devices/ipin.sym} -200 400 0 0 {name=pRDY lab=RDY}
C {devices/ipin.sym} -200 500 0 0 {name=pVOK lab=VOK}
C {devices/ipin.sym} -200 660 0 0 {name=pOUT lab=OUT}
C {devices/iopin.sym} 2700 -900 3 0 {name=pTAIL lab=TAIL}
C {devices/opin.sym} 2900 300 0 0 {name=pOCOUT lab=OCOUT}
C {devices/opin.sym} 2340 -540 0 0 {name=pWOKE lab=WOKE}
C {sky130_fd_pr/pfet_01v8.sym} 180 -640 0 0 {name=MG1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -440 0 0 {name=MG2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -640 0 0 {name=MG3 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 -440 0 0 {name=MG4 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 400 -540 0 0 {name=l1 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 700 -540 0 1 {name=l2 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -640 0 0 {name=MW1 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -440 0 0 {name=MW2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -540 0 0 {name=l3 sig_type=std_logic lab=PB}
C {devices/lab_wire.sym} 1300 -540 0 0 {name=l4 sig_type=std_logic lab=W}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 -510 0 0 {name=CW model=cap_mim_m3_1 W=13 L=13 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -640 0 0 {name=MW3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -440 0 0 {name=MW4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 2060 -540 0 0 {name=l5 sig_type=std_logic lab=WB}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -640 0 0 {name=MW5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -440 0 0 {name=MW6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2680 -440 0 0 {name=MSW W=160 L=0.15 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -440 0 0 {name=l8 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 80 130 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 130 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 130 0 0 {name=l10 sig_type=std_logic lab=RDY}
C {sky130_fd_pr/pfet_01v8.sym} 480 130 0 0 {name=MR3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 130 0 0 {name=l11 sig_type=std_logic lab=VOK}
C {sky130_fd_pr/pfet_01v8.sym} 680 130 0 0 {name=MR4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 130 0 0 {name=l12 sig_type=std_logic lab=WOKE}
C {devices/lab_wire.sym} 400 230 0 0 {name=l13 sig_type=std_logic lab=NR}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MR5 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 400 0 0 {name=MR6 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 400 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 350 0 0 {name=l16 sig_type=std_logic lab=R1}
C {sky130_fd_pr/nfet_01v8.sym} 680 500 0 0 {name=MR7 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 500 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 450 0 0 {name=l18 sig_type=std_logic lab=R2}
C {sky130_fd_pr/nfet_01v8.sym} 680 600 0 0 {name=MR8 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 700 550 0 0 {name=l20 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 660 600 0 0 {name=l21 sig_type=std_logic lab=WOKE}
C {sky130_fd_pr/pfet_01v8.sym} 1480 130 0 0 {name=MO1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1480 230 0 0 {name=MO2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1480 370 0 0 {name=MO4 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 370 0 0 {name=MO3 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 1500 180 0 0 {name=l22 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1900 300 0 0 {name=l24 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1460 130 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1660 370 0 0 {name=l26 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2280 230 0 0 {name=MO5 W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2280 370 0 0 {name=MO6 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
