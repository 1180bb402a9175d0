v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_d2s: current-mirror OTA, differential to single-ended, with power-down clamp} -400 -420 0 0 0.5 0.5 {}
T {In power-down the tail is off (VBN low), MPS cuts the PMOS mirrors from VDD and MC holds D at VSS.} -400 -362 0 0 0.25 0.25 {}
T {D rises when O2P is above O2N. Output current up to 2 x 25 uA each way.} -400 -380 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=pVDD lab=VDD}
C {devices/iopin.sym} -400 -270 0 0 {name=pVSS lab=VSS}
C {devices/ipin.sym} -400 -240 0 0 {name=pO2P lab=O2P}
C {devices/ipin.sym} -400 -210 0 0 {name=pO2N lab=O2N}
C {devices/ipin.sym} -400 -180 0 0 {name=pVBN lab=VBN}
C {devices/ipin.sym} -400 -150 0 0 {name=pPD lab=PD}
C {devices/opin.sym} -400 -120 0 0 {name=pD lab=D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=8 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {M1: 8/0.3 nf=2} 90 -20 0 0 0.25 0.25 {}
T {input pair, 25 uA each: lvt for headroom under O2 near VDD-0.3 V; 2.4 um2 for offset} 90 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M2 W=8 L=0.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M2: 8/0.3 nf=2} 90 130 0 0 0.25 0.25 {}
T {matches M1} 90 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MT W=18.75 L=0.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {MT: 18.75/0.5 nf=5} 90 280 0 0 0.25 0.25 {}
T {tail, 50 uA (2.5 units)} 90 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M3 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l13 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 680 0 0 0 {name=l14 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l15 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {M3: 6/0.5 nf=1} 790 -20 0 0 0.25 0.25 {}
T {diode load; O2P and O2N see the same low, Miller-free load} 790 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 150 0 0 {name=M4 W=6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 180 0 1 {name=l17 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 680 150 0 0 {name=l18 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 120 0 1 {name=l19 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 150 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {M4: 6/0.5 nf=1} 790 130 0 0 0.25 0.25 {}
T {matches M3} 790 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=M5 W=12 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 680 300 0 0 {name=l22 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 720 270 0 1 {name=l23 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 300 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {M5: 12/0.5 nf=2} 790 280 0 0 0.25 0.25 {}
T {mirror 1:2 of M3: sources up to 50 uA into D} 790 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 450 0 0 {name=M6 W=12 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 480 0 1 {name=l25 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 680 450 0 0 {name=l26 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 720 420 0 1 {name=l27 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 720 450 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {M6: 12/0.5 nf=2} 790 430 0 0 0.25 0.25 {}
T {mirror 1:2 of M4, to the NMOS mirror} 790 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M7 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l29 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {M7: 3/0.5 nf=1} 1490 -20 0 0 0.25 0.25 {}
T {NMOS mirror diode, 50 uA} 1490 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M8 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l33 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l34 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {M8: 3/0.5 nf=1} 1490 130 0 0 0.25 0.25 {}
T {NMOS mirror: sinks up to 50 uA from D; D swings rail to rail} 1490 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MPS W=20 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 1 {name=l37 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 680 600 0 0 {name=l38 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 720 570 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 600 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {MPS: 20/0.15 nf=4} 790 580 0 0 0.25 0.25 {}
T {power-down switch: cuts the lvt mirrors, whose off leakage reached 1.6 uA at ff_hot; under 30 mV drop at 150 uA} 790 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MC W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l41 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l42 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {MC: 0.42/0.15 nf=1} 1490 280 0 0 0.25 0.25 {}
T {power-down clamp: D low, the level that gives OUT low} 1490 300 0 0 0.2 0.2 {}
