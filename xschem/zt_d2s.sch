v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_d2s: current-mirror OTA, differential to single-ended, with power-down clamp} -420 -640 0 0 0.5 0.5 {}
T {In power-down the tail is off (VBN low), MPS cuts the PMOS mirrors from VDD and MC holds D at VSS.} -420 -582 0 0 0.25 0.25 {}
T {D rises when O2P is above O2N. Output current up to 2 x 25 uA each way.} -420 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} -420 -480 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -420 280 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} -420 -140 0 0 {name=pO2P lab=O2P}
C {devices/ipin.sym} -420 -100 0 0 {name=pO2N lab=O2N}
C {devices/ipin.sym} -420 -60 0 0 {name=pVBN lab=VBN}
C {devices/ipin.sym} -420 -410 0 0 {name=pPD lab=PD}
C {devices/opin.sym} 1500 -80 0 0 {name=pD lab=D}
N -420 -480 1300 -480 {lab=VDD}
N -420 280 1300 280 {lab=VSS}
N -420 -410 440 -410 {lab=PD}
N 480 -480 480 -440 {lab=VDD}
N 480 -380 480 -340 {lab=VDDD}
N -20 -340 980 -340 {lab=VDDD}
N -20 -340 -20 -290 {lab=VDDD}
N 340 -340 340 -290 {lab=VDDD}
N 620 -340 620 -290 {lab=VDDD}
N 980 -340 980 -290 {lab=VDDD}
N 20 -260 300 -260 {lab=B}
N 260 -260 260 -180 {lab=B}
N 260 -180 340 -180 {lab=B}
N 340 -230 340 -110 {lab=B}
N 660 -260 940 -260 {lab=A}
N 700 -260 700 -180 {lab=A}
N 620 -180 700 -180 {lab=A}
N 620 -230 620 -110 {lab=A}
N -20 -230 -20 150 {lab=C}
N 20 180 940 180 {lab=C}
N 60 120 60 180 {lab=C}
N -20 120 60 120 {lab=C}
N 980 -230 980 150 {lab=D}
N 980 -80 1500 -80 {lab=D}
N 1280 -80 1280 10 {lab=D}
N 340 -50 620 -50 {lab=T}
N 480 -50 480 10 {lab=T}
N 260 -80 300 -80 {lab=O2N}
N 660 -80 700 -80 {lab=O2P}
N 400 40 440 40 {lab=VBN}
N 1320 40 1360 40 {lab=PD}
N -20 210 -20 280 {lab=VSS}
N 480 70 480 280 {lab=VSS}
N 980 210 980 280 {lab=VSS}
N 1280 70 1280 280 {lab=VSS}
N 480 -410 520 -410 {lab=VDD}
N -60 -260 -20 -260 {lab=VDD}
N 340 -260 380 -260 {lab=VDD}
N 580 -260 620 -260 {lab=VDD}
N 980 -260 1020 -260 {lab=VDD}
N 340 -80 380 -80 {lab=VSS}
N 580 -80 620 -80 {lab=VSS}
N 480 40 520 40 {lab=VSS}
N -60 180 -20 180 {lab=VSS}
N 980 180 1020 180 {lab=VSS}
N 1240 40 1280 40 {lab=VSS}
C {devices/lab_wire.sym} 160 -340 0 0 {name=l16 sig_type=std_logic lab=VDDD}
C {devices/lab_wire.sym} 320 -180 0 0 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_wire.sym} 680 -180 0 0 {name=l18 sig_type=std_logic lab=A}
C {devices/lab_wire.sym} 200 180 0 0 {name=l19 sig_type=std_logic lab=C}
C {devices/lab_wire.sym} 440 -50 0 0 {name=l20 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 -80 0 1 {name=M1 W=8 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 -80 0 1 {name=l1 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 580 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {M1: 8/0.3 nf=2} 720 -170 0 0 0.25 0.25 {}
T {input pair, 25 uA each, lvt so that T
stays up for the tail when O2 is low
(hot), 2.4 um2 for offset} 720 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -80 0 0 {name=M2 W=8 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -80 0 0 {name=l3 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M2: 8/0.3 nf=2} 60 -140 0 0 0.25 0.25 {}
T {matches M1} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=MT W=18.75 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 40 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 40 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {MT: 18.75/0.5 nf=5} 590 20 0 0 0.25 0.25 {}
T {tail, 50 uA (2.5 units)} 590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -260 0 1 {name=M3 W=8 L=0.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l7 sig_type=std_logic lab=VDD}
T {M3: 8/0.4 nf=2} 690 -330 0 0 0.25 0.25 {}
T {diode load, the same low Miller-free
load on O2P and O2N. Short and wide for
|Vgs| 0.76 V at sf, -40 C (slow PMOS)} 690 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -260 0 0 {name=M4 W=8 L=0.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {M4: 8/0.4 nf=2} 380 -215 0 0 0.25 0.25 {}
T {matches M3} 380 -195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -260 0 0 {name=M5 W=16 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -260 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {M5: 16/0.4 nf=4} 1080 -290 0 0 0.25 0.25 {}
T {mirror 1:2 of M3: sources up to
50 uA into D} 1080 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -260 0 1 {name=M6 W=16 L=0.4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -60 -260 0 0 {name=l10 sig_type=std_logic lab=VDD}
T {M6: 16/0.4 nf=4} -330 -290 0 0 0.25 0.25 {}
T {mirror 1:2 of M4,
to the NMOS mirror} -330 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 1 {name=M7 W=6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 180 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {M7: 6/0.5 nf=2} -330 150 0 0 0.25 0.25 {}
T {NMOS mirror diode, 50 uA} -330 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 180 0 0 {name=M8 W=6 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {M8: 6/0.5 nf=2} 1010 80 0 0 0.25 0.25 {}
T {NMOS mirror, sinks up to 50 uA
from D, D rail to rail. 6 um holds D
low against the short PMOS mirror
while the supply ramps} 1010 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -410 0 0 {name=MPS W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {MPS: 20/0.15 nf=4} 600 -450 0 0 0.25 0.25 {}
T {power-down switch: cuts the lvt mirrors, whose off leakage
reached 1.6 uA at ff_hot; under 30 mV drop at 150 uA} 600 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 40 0 1 {name=MC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 40 0 1 {name=l14 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1240 40 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {MC: 0.42/0.15 nf=1} 1300 100 0 0 0.25 0.25 {}
T {power-down clamp: D low,
the level that gives OUT low} 1300 120 0 0 0.2 0.2 {}
