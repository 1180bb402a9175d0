* headroom: least Vds - Vdsat over the pairs and tails of zt_comp, at its operating point
* Normal mode, inputs at vcm (vd = 0) behind 500 ohm. Devices: stage-1 and stage-2 pairs and
* tails (zt_preamp), the d2s pair and tail. margin_mv is the least; each device's is printed too.
.include spice/zt_ctrl.spice
.include spice/zt_comp.spice
.param vcm=1.05
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.control
set num_threads=1
op
let m_m1a_mv = (@m.xdut.xpre.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xpre.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_m1b_mv = (@m.xdut.xpre.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xpre.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_mt1a_mv = (@m.xdut.xpre.xmt1a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpre.xmt1a.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_mt1b_mv = (@m.xdut.xpre.xmt1b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpre.xmt1b.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_m2a_mv = (@m.xdut.xpre.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xpre.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_m2b_mv = (@m.xdut.xpre.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xpre.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_mt2a_mv = (@m.xdut.xpre.xmt2a.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpre.xmt2a.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_mt2b_mv = (@m.xdut.xpre.xmt2b.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xpre.xmt2b.msky130_fd_pr__nfet_01v8[vdsat])*1000
let m_d2s_m1_mv = (@m.xdut.xd2s.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xd2s.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_d2s_m2_mv = (@m.xdut.xd2s.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xd2s.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])*1000
let m_d2s_mt_mv = (@m.xdut.xd2s.xmt.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xd2s.xmt.msky130_fd_pr__nfet_01v8[vdsat])*1000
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
