* headroom: least Vds - Vdsat over the pairs and tails of zt_comp, at its operating point
* Normal mode, inputs at vcm (vd = 0) behind 500 ohm. Devices: stage-1 and stage-2 pairs and
* tails (zt_preamp), the d2s pair and tail. margin_mv is the least; each device's is printed too.
* zt_preamp is simulated from its extracted layout, whose devices carry other names (review FC-2),
* so its eight devices are read through replicas: each replica has the size of its device in
* xschem/zt_preamp.sch and gets that device's terminal voltages from the core's labelled nets
* (GP, GN, VBN, O1P, O1N, O2P, O2N, S1A, S1B, S2A, S2B) through ideal voltage copies, so it sits
* at the same operating point and loads nothing. The d2s is still a schematic: read in place.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
* voltage copies of the core's labelled nets
egp  cgp  0 xdut.xch.gp 0 1
egn  cgn  0 xdut.xch.gn 0 1
evbn cvbn 0 xdut.vbn 0 1
eo1p co1p 0 xdut.xch.xpre.o1p 0 1
eo1n co1n 0 xdut.xch.xpre.o1n 0 1
eo2p co2p 0 xdut.xch.o2p 0 1
eo2n co2n 0 xdut.xch.o2n 0 1
es1a cs1a 0 xdut.xch.xpre.s1a 0 1
es1b cs1b 0 xdut.xch.xpre.s1b 0 1
es2a cs2a 0 xdut.xch.xpre.s2a 0 1
es2b cs2b 0 xdut.xch.xpre.s2b 0 1
* replicas (sizes as in xschem/zt_preamp.sch)
xr1a  co1n cgp  cs1a 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xr1b  co1p cgn  cs1b 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=96 nf=16 ad=13.92 as=15.66 pd=100.64 ps=113.22
xrt1a cs1a cvbn 0    0 sky130_fd_pr__nfet_01v8 L=0.5 W=75 nf=10 ad=10.875 as=13.05 pd=77.9 ps=93.48
xrt1b cs1b cvbn 0    0 sky130_fd_pr__nfet_01v8 L=0.5 W=75 nf=10 ad=10.875 as=13.05 pd=77.9 ps=93.48
xr2a  co2n co1p cs2a 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xr2b  co2p co1n cs2b 0 sky130_fd_pr__nfet_01v8_lvt L=0.3 W=30 nf=5 ad=5.22 as=5.22 pd=37.74 ps=37.74
xrt2a cs2a cvbn 0    0 sky130_fd_pr__nfet_01v8 L=0.5 W=37.5 nf=6 ad=5.4375 as=7.25 pd=39.24 ps=52.32
xrt2b cs2b cvbn 0    0 sky130_fd_pr__nfet_01v8 L=0.5 W=37.5 nf=6 ad=5.4375 as=7.25 pd=39.24 ps=52.32
.control
set num_threads=1
op
let m_m1a_mv = (@m.xr1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_m1b_mv = (@m.xr1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_mt1a_mv = (@m.xrt1a.msky130_fd_pr__nfet_01v8[vds] - @m.xrt1a.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_mt1b_mv = (@m.xrt1b.msky130_fd_pr__nfet_01v8[vds] - @m.xrt1b.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_m2a_mv = (@m.xr2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_m2b_mv = (@m.xr2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xr2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_mt2a_mv = (@m.xrt2a.msky130_fd_pr__nfet_01v8[vds] - @m.xrt2a.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_mt2b_mv = (@m.xrt2b.msky130_fd_pr__nfet_01v8[vds] - @m.xrt2b.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_d2s_m1_mv = (@m.xdut.xch.xd2s.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xch.xd2s.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_d2s_m2_mv = (@m.xdut.xch.xd2s.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xch.xd2s.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_d2s_mt_mv = (@m.xdut.xch.xd2s.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xch.xd2s.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1000
let zset = vector(11)
let zset[0] = m_m1a_mv
let zset[1] = m_m1b_mv
let zset[2] = m_mt1a_mv
let zset[3] = m_mt1b_mv
let zset[4] = m_m2a_mv
let zset[5] = m_m2b_mv
let zset[6] = m_mt2a_mv
let zset[7] = m_mt2b_mv
let zset[8] = m_d2s_m1_mv
let zset[9] = m_d2s_m2_mv
let zset[10] = m_d2s_mt_mv
let margin_mv = vecmin(zset)
print m_m1a_mv m_mt1a_mv m_m2a_mv m_mt2a_mv m_d2s_m1_mv m_d2s_mt_mv margin_mv
.endc
.end
