* preamp_ac: two-stage preamp response inside zt_comp, normal mode
* Differential AC source behind 500 ohm a side, through the input TGs, to O2P-O2N; the preamp is
* loaded by zt_d2s as in the product. gain_db at 1 MHz, bw_mhz where the response is 3 dB below
* that, peak_db above it; fin_mhz: where GP-GN (the input pole: source and TG against C_in) is
* 3 dB below its own 1 MHz value.
* Each stage in place: gain1_db and bw1_mhz of stage 1 alone (O1P-O1N over GP-GN, loaded by stage
* 2 and its shunts), gain2_db and bw2_mhz of stage 2 (O2P-O2N over O1P-O1N, loaded by zt_d2s);
* O1P and O1N are labelled nets of the drawn core, so they are probed in the extraction too.
* For the datasheet's plot the deck echoes the responses at ten points a decade as lines
* 'curve preamp_ac f_hz=F gain_db=G gain1_db=G1 gain2_db=G2' (no 'name = value': not figures).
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
vd vdn 0 dc 0 ac 1
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.control
set num_threads=1
op
ac dec 50 100k 10g
let h = db(v(xdut.xch.o2p) - v(xdut.xch.o2n))
let hin = db(v(xdut.xch.gp) - v(xdut.xch.gn))
meas ac gain_db find h at=1e6
meas ac hmax max h
let lim = gain_db - 3
meas ac fbw when h=lim fall=last
let bw_mhz = fbw/1e6
let peak_db = hmax - gain_db
meas ac gin find hin at=1e6
let limin = gin - 3
meas ac fin when hin=limin fall=1
let fin_mhz = fin/1e6
print bw_mhz peak_db fin_mhz
* stage 1 alone and stage 2 alone, in place
let h1 = db((v(xdut.xch.xpre.o1p) - v(xdut.xch.xpre.o1n)) / (v(xdut.xch.gp) - v(xdut.xch.gn)))
let h2 = db((v(xdut.xch.o2p) - v(xdut.xch.o2n)) / (v(xdut.xch.xpre.o1p) - v(xdut.xch.xpre.o1n)))
meas ac gain1_db find h1 at=1e6
let lim1 = gain1_db - 3
meas ac fbw1 when h1=lim1 fall=last
let bw1_mhz = fbw1/1e6
meas ac gain2_db find h2 at=1e6
let lim2 = gain2_db - 3
meas ac fbw2 when h2=lim2 fall=last
let bw2_mhz = fbw2/1e6
print bw1_mhz bw2_mhz
* the curves: every fifth point of the sweep (50 a decade) and the last, 100 kHz to 10 GHz
let fc = real(frequency)
let nc = length(fc)
let kc = 0
while kc < nc
  let fk = fc[kc]
  let gk = h[kc]
  let g1k = h1[kc]
  let g2k = h2[kc]
  echo curve preamp_ac f_hz=$&fk gain_db=$&gk gain1_db=$&g1k gain2_db=$&g2k
  let kc = kc + 5
end
if kc - 5 < nc - 1
  let fk = fc[nc - 1]
  let gk = h[nc - 1]
  let g1k = h1[nc - 1]
  let g2k = h2[nc - 1]
  echo curve preamp_ac f_hz=$&fk gain_db=$&gk gain1_db=$&g1k gain2_db=$&g2k
end
.endc
.end
