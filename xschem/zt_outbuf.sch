v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zt_outbuf: OUT = D & PDB & RDY, an NAND3 and an inverter} -200 -580 0 0 0.5 0.5 {}
T {OUT is low in power-down (PDB low) and until the bias is ready (RDY low), whatever D does.} -200 -520 0 0 0.25 0.25 {}
T {D reaches within 0.2 V of each rail, so the NAND3 draws no crowbar current when settled.} -200 -502 0 0 0.25 0.25 {}
T {MP1: 1/0.15 nf=1} 110 -390 0 0 0.25 0.25 {}
T {NAND3 pull-up, D input} 110 -372 0 0 0.2 0.2 {}
T {MP2: 1/0.15 nf=1} 310 -390 0 0 0.25 0.25 {}
T {NAND3 pull-up, PDB input} 310 -372 0 0 0.2 0.2 {}
T {MP3: 1/0.15 nf=1} 510 -390 0 0 0.25 0.25 {}
T {NAND3 pull-up, RDY input} 510 -372 0 0 0.2 0.2 {}
T {MN1: 1.5/0.15 nf=1} 130 -208 0 0 0.25 0.25 {}
T {NAND3 stack, 1.5 um so three in series match
one pull-up} 130 -190 0 0 0.2 0.2 {}
T {MN2: 1.5/0.15 nf=1} 130 -108 0 0 0.25 0.25 {}
T {NAND3 stack} 130 -90 0 0 0.2 0.2 {}
T {MN3: 1.5/0.15 nf=1} 130 -18 0 0 0.25 0.25 {}
T {NAND3 stack} 130 0 0 0 0.2 0.2 {}
T {MP4: 2/0.15 nf=1} 960 -340 0 0 0.25 0.25 {}
T {output inverter: twice the pull-down
width for like edges into a buf_2
input and 10 fF} 960 -322 0 0 0.2 0.2 {}
T {MN4: 1/0.15 nf=1} 960 -130 0 0 0.25 0.25 {}
T {output inverter pull-down} 960 -112 0 0 0.2 0.2 {}
N 100 -330 100 -300 {lab=VDD}
N 300 -330 300 -300 {lab=VDD}
N 500 -330 500 -300 {lab=VDD}
N 500 30 500 60 {lab=VSS}
N 860 -330 860 -300 {lab=VDD}
N 860 -110 860 -80 {lab=VSS}
N 500 -150 580 -150 {lab=VSS}
N 500 -60 580 -60 {lab=VSS}
N -200 -420 100 -420 {lab=VDD}
N 100 -420 300 -420 {lab=VDD}
N 300 -420 500 -420 {lab=VDD}
N 500 -420 860 -420 {lab=VDD}
N 100 -420 100 -330 {lab=VDD}
N 300 -420 300 -330 {lab=VDD}
N 500 -420 500 -330 {lab=VDD}
N 860 -420 860 -330 {lab=VDD}
N -200 140 500 140 {lab=VSS}
N 500 140 860 140 {lab=VSS}
N 500 60 500 140 {lab=VSS}
N 860 -80 860 140 {lab=VSS}
N 100 -270 100 -220 {lab=NB}
N 300 -270 300 -220 {lab=NB}
N 100 -220 300 -220 {lab=NB}
N 300 -220 500 -220 {lab=NB}
N 500 -270 500 -220 {lab=NB}
N 500 -220 500 -200 {lab=NB}
N 500 -200 500 -180 {lab=NB}
N 500 -200 780 -200 {lab=NB}
N 780 -300 820 -300 {lab=NB}
N 780 -300 780 -200 {lab=NB}
N 780 -200 780 -110 {lab=NB}
N 780 -110 820 -110 {lab=NB}
N 500 -120 500 -90 {lab=N1}
N 500 -30 500 0 {lab=N2}
N -200 -150 0 -150 {lab=D}
N 0 -150 460 -150 {lab=D}
N 0 -300 0 -150 {lab=D}
N 0 -300 60 -300 {lab=D}
N -200 -60 460 -60 {lab=PDB}
N -200 30 460 30 {lab=RDY}
N 860 -270 860 -200 {lab=OUT}
N 860 -200 860 -140 {lab=OUT}
N 860 -200 1160 -200 {lab=OUT}
C {devices/iopin.sym} -200 -420 0 1 {name=pVDD lab=VDD}
C {devices/iopin.sym} -200 140 0 1 {name=pVSS lab=VSS}
C {devices/ipin.sym} -200 -150 0 0 {name=pD lab=D}
C {devices/ipin.sym} -200 -60 0 0 {name=pPDB lab=PDB}
C {devices/ipin.sym} -200 30 0 0 {name=pRDY lab=RDY}
C {devices/opin.sym} 1160 -200 0 0 {name=pOUT lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 80 -300 0 0 {name=MP1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 280 -300 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -300 0 0 {name=l2 sig_type=std_logic lab=RDY}
C {sky130_fd_pr/nfet_01v8.sym} 480 -150 0 0 {name=MN1 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -60 0 0 {name=MN2 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 30 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -300 0 0 {name=MP4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -110 0 0 {name=MN4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 200 -220 0 0 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_wire.sym} 500 -105 0 0 {name=l6 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 500 -15 0 0 {name=l7 sig_type=std_logic lab=N2}
