v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_hyst: programmable hysteresis, a switched mirror steered by the output} -2000 -780 0 0 0.5 0.5 {}
T {A current of 1, 2 or 4 units (codes 01, 10, 11 on HEN1 HEN0) is mirrored from VBN and steered by NB into O2N while OUT is high and into O2P while OUT is low.} -2000 -720 0 0 0.25 0.25 {}
T {Both switches are off at code 00, which zt_ctrl also holds in power-down, to give O2P and O2N the same load.} -2000 -702 0 0 0.25 0.25 {}
T {The legs are switched at their sources, which keeps their gate charge on VBN (shared with the stage-2 tails) constant when the code changes.} -2000 -684 0 0 0.25 0.25 {}
T {P01, P02: 1/0.15 nf=1} -1670 -250 0 0 0.25 0.25 {}
T {N01, N02: 0.42/0.15 nf=1} -1670 -232 0 0 0.25 0.25 {}
T {ANYB = NOR(HEN0, HEN1), low
when any code is on; static, so minimum} -1670 -214 0 0 0.2 0.2 {}
T {P11, P12: 1/0.15 nf=1} -1150 -250 0 0 0.25 0.25 {}
T {N11, N12: 0.42/0.15 nf=1} -1150 -232 0 0 0.25 0.25 {}
T {GN = NOR(NB, ANYB), high while
OUT is high and a code is on;
minimum: one 1 um switch gate} -1150 -214 0 0 0.2 0.2 {}
T {PI: 0.84/0.15 nf=1} -630 -250 0 0 0.25 0.25 {}
T {NI: 0.42/0.15 nf=1} -630 -232 0 0 0.25 0.25 {}
T {NB inverter, PI twice NI
for even edges} -630 -214 0 0 0.2 0.2 {}
T {P21, P22: 1/0.15 nf=1} -110 -250 0 0 0.25 0.25 {}
T {N21, N22: 0.42/0.15 nf=1} -110 -232 0 0 0.25 0.25 {}
T {GP = NOR(NBB, ANYB), high while
OUT is low and a code is on;
minimum: one 1 um switch gate} -110 -214 0 0 0.2 0.2 {}
T {MSP: 1/0.15 nf=1} 380 -510 0 0 0.25 0.25 {}
T {small, a few fF on each
stage-2 output} 380 -492 0 0 0.2 0.2 {}
T {MSN: 1/0.15 nf=1} 1170 -510 0 0 0.25 0.25 {}
T {matches MSP for equal
loads on O2P and O2N} 1170 -492 0 0 0.2 0.2 {}
T {MA: 2/0.5 nf=1} 580 -230 0 0 0.25 0.25 {}
T {unit leg (code 01), about 2 mV
at tt; L of the stage-2 tails} 580 -212 0 0 0.2 0.2 {}
T {SA: 2/0.15 nf=1} 580 -130 0 0 0.25 0.25 {}
T {source switch,
a few mV drop} 580 -112 0 0 0.2 0.2 {}
T {MB: 4/0.5 nf=2} 980 -230 0 0 0.25 0.25 {}
T {two units, code 10} 980 -212 0 0 0.2 0.2 {}
T {SB: 4/0.15 nf=2} 980 -130 0 0 0.25 0.25 {}
T {source switch, twice SA
for two units} 980 -112 0 0 0.2 0.2 {}
T {MC: 2/0.5 nf=1} 1380 -230 0 0 0.25 0.25 {}
T {fourth unit, code 11
gives 4 units (8 mV)} 1380 -212 0 0 0.2 0.2 {}
T {SC1: 4/0.15 nf=1} 1380 -130 0 0 0.25 0.25 {}
T {in series with SC2, twice SA
for the same drop; on at code 11} 1380 -112 0 0 0.2 0.2 {}
T {SC2: 4/0.15 nf=1} 1380 -30 0 0 0.25 0.25 {}
T {in series with SC1, as SC1} 1380 -12 0 0 0.2 0.2 {}
N -2000 -300 -240 -300 {lab=VDD}
N -2000 80 1240 80 {lab=VSS}
N -1800 -300 -1800 -250 {lab=VDD}
N -1800 -250 -1800 -220 {lab=VDD}
N -1800 -190 -1800 -150 {lab=net1}
N -1800 -120 -1740 -120 {lab=VDD}
N -1800 -90 -1800 -60 {lab=ANYB}
N -1800 -60 -1800 -30 {lab=ANYB}
N -1800 -60 -1580 -60 {lab=ANYB}
N -1580 -60 -1580 -30 {lab=ANYB}
N -1800 0 -1800 30 {lab=VSS}
N -1800 30 -1800 80 {lab=VSS}
N -1580 0 -1580 30 {lab=VSS}
N -1580 30 -1580 80 {lab=VSS}
N -2000 -220 -1840 -220 {lab=HEN0}
N -2000 -120 -1840 -120 {lab=HEN1}
N -1840 -120 -1840 0 {lab=HEN1}
N -1280 -300 -1280 -250 {lab=VDD}
N -1280 -250 -1280 -220 {lab=VDD}
N -1280 -190 -1280 -150 {lab=net2}
N -1280 -120 -1220 -120 {lab=VDD}
N -1280 -90 -1280 -60 {lab=GN}
N -1280 -60 -1280 -30 {lab=GN}
N -1280 -60 -1060 -60 {lab=GN}
N -1060 -60 -1060 -30 {lab=GN}
N -1280 0 -1280 30 {lab=VSS}
N -1280 30 -1280 80 {lab=VSS}
N -1060 0 -1060 30 {lab=VSS}
N -1060 30 -1060 80 {lab=VSS}
N -1580 -60 -1320 -60 {lab=ANYB}
N -1320 -120 -1320 0 {lab=ANYB}
N -1060 -60 -960 -60 {lab=GN}
N -760 -300 -760 -150 {lab=VDD}
N -760 -150 -760 -120 {lab=VDD}
N -760 -90 -760 -60 {lab=NBB}
N -760 -60 -760 -30 {lab=NBB}
N -760 0 -760 30 {lab=VSS}
N -760 30 -760 80 {lab=VSS}
N -800 -120 -800 0 {lab=NB}
N -240 -300 -240 -250 {lab=VDD}
N -240 -250 -240 -220 {lab=VDD}
N -240 -190 -240 -150 {lab=net3}
N -240 -120 -180 -120 {lab=VDD}
N -240 -90 -240 -60 {lab=GP}
N -240 -60 -240 -30 {lab=GP}
N -240 -60 -20 -60 {lab=GP}
N -20 -60 -20 -30 {lab=GP}
N -240 0 -240 30 {lab=VSS}
N -240 30 -240 80 {lab=VSS}
N -20 0 -20 30 {lab=VSS}
N -20 30 -20 80 {lab=VSS}
N -760 -60 -380 -60 {lab=NBB}
N -380 -220 -380 0 {lab=NBB}
N -380 -220 -280 -220 {lab=NBB}
N -380 0 -280 0 {lab=NBB}
N -20 -60 180 -60 {lab=GP}
N 180 -420 180 -60 {lab=GP}
N 180 -420 600 -420 {lab=GP}
N 640 -560 640 -450 {lab=O2P}
N 1040 -560 1040 -450 {lab=O2N}
N 640 -420 700 -420 {lab=VSS}
N 980 -420 1040 -420 {lab=VSS}
N 640 -390 640 -360 {lab=T}
N 1040 -390 1040 -360 {lab=T}
N 640 -360 1040 -360 {lab=T}
N 840 -360 840 -300 {lab=T}
N 440 -300 1240 -300 {lab=T}
N 440 -300 440 -230 {lab=T}
N 440 -170 440 -130 {lab=net4}
N 440 -100 440 -70 {lab=VSS}
N 440 -70 440 80 {lab=VSS}
N 440 -200 500 -200 {lab=VSS}
N 400 -250 400 -200 {lab=VBN}
N 840 -300 840 -230 {lab=T}
N 840 -170 840 -130 {lab=net5}
N 840 -100 840 -70 {lab=VSS}
N 840 -70 840 80 {lab=VSS}
N 840 -200 900 -200 {lab=VSS}
N 800 -250 800 -200 {lab=VBN}
N 1240 -300 1240 -230 {lab=T}
N 1240 -170 1240 -130 {lab=net6}
N 1240 -70 1240 -30 {lab=net7}
N 1240 0 1240 30 {lab=VSS}
N 1240 30 1240 80 {lab=VSS}
N 1240 -200 1300 -200 {lab=VSS}
N 1240 -100 1300 -100 {lab=VSS}
N 1200 -250 1200 -200 {lab=VBN}
N 320 -250 1200 -250 {lab=VBN}
C {devices/iopin.sym} -2000 -300 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -2000 80 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} 320 -250 0 0 {name=pVBN lab=VBN}
C {devices/ipin.sym} -2000 0 0 0 {name=pNB lab=NB}
C {devices/ipin.sym} -2000 -220 0 0 {name=pHEN0 lab=HEN0}
C {devices/ipin.sym} -2000 -120 0 0 {name=pHEN1 lab=HEN1}
C {devices/iopin.sym} 640 -560 3 0 {name=pO2P lab=O2P}
C {devices/iopin.sym} 1040 -560 3 0 {name=pO2N lab=O2N}
C {sky130_fd_pr/pfet_01v8.sym} -1820 -220 0 0 {name=P01 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1820 -120 0 0 {name=P02 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1820 0 0 0 {name=N02 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1600 0 0 0 {name=N01 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1740 -120 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -1620 0 0 0 {name=l2 sig_type=std_logic lab=HEN0}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -220 0 0 {name=P11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1300 -120 0 0 {name=P12 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1300 0 0 0 {name=N12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -1080 0 0 0 {name=N11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1220 -120 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -1460 -60 0 0 {name=l4 sig_type=std_logic lab=ANYB}
C {devices/lab_pin.sym} -1320 -220 0 0 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -1100 0 0 0 {name=l6 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -960 -60 0 1 {name=l7 sig_type=std_logic lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} -780 -120 0 0 {name=PI W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -780 0 0 0 {name=NI W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -800 -120 0 0 {name=l8 sig_type=std_logic lab=NB}
C {sky130_fd_pr/pfet_01v8.sym} -260 -220 0 0 {name=P21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -260 -120 0 0 {name=P22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -260 0 0 0 {name=N21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -40 0 0 0 {name=N22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} -600 -60 0 0 {name=l10 sig_type=std_logic lab=NBB}
C {devices/lab_pin.sym} -280 -120 0 0 {name=l11 sig_type=std_logic lab=ANYB}
C {devices/lab_pin.sym} -60 0 0 0 {name=l12 sig_type=std_logic lab=ANYB}
C {devices/lab_wire.sym} 240 -420 0 0 {name=l13 sig_type=std_logic lab=GP}
C {sky130_fd_pr/nfet_01v8.sym} 620 -420 0 0 {name=MSP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -420 0 1 {name=MSN W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -420 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -420 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -420 0 1 {name=l16 sig_type=std_logic lab=GN}
C {devices/lab_wire.sym} 1000 -300 0 0 {name=l17 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8.sym} 420 -200 0 0 {name=MA W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=SA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l19 sig_type=std_logic lab=HEN0}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=MB W=4 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 -100 0 0 {name=SB W=4 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l21 sig_type=std_logic lab=HEN1}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -200 0 0 {name=MC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -100 0 0 {name=SC1 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 0 {name=SC2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -100 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1200 -100 0 0 {name=l24 sig_type=std_logic lab=HEN0}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l25 sig_type=std_logic lab=HEN1}
