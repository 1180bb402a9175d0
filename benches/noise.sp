* noise: input-referred preamp noise of zt_comp, 1 kHz to 500 MHz (an estimate from .noise)
* Output O2P-O2N, referred to the differential source. vn_uvrms with the two 500 ohm source
* resistors noiseless (the specification's figure), vn_src_uvrms with them noisy.
* For the datasheet's plot the deck echoes the input-referred density of the first run (source
* noiseless) at ten points a decade as lines 'curve noise f_hz=F vn_nv=D' (D in nV/rtHz).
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
* the source: noiseless 500 ohm a side first, then noisy
rsp sp inp 500 noisy=0
rsn sn inn 500 noisy=0
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.control
set num_threads=1
* The sweep ends at 502 MHz so that its last point, 501.2 MHz, lies at or above 500 MHz: ngspice
* integrates only up to the last point, and a stop of 500 MHz ended at 446.7 MHz (9% low at tt).
noise v(xdut.xch.o2p,xdut.xch.o2n) vd dec 20 1k 502meg
setplot noise2
let vn_uvrms = inoise_total*1e6
print vn_uvrms
* the curve: every second point of the spectrum (20 a decade) and its last (501.2 MHz)
setplot noise1
let fc = real(frequency)
let dc = inoise_spectrum*1e9
let nc = length(fc)
let kc = 0
while kc < nc
  let fk = fc[kc]
  let dk = dc[kc]
  echo curve noise f_hz=$&fk vn_nv=$&dk
  let kc = kc + 2
end
* and the last point, where the step skipped it
if kc - 2 < nc - 1
  let fk = fc[nc - 1]
  let dk = dc[nc - 1]
  echo curve noise f_hz=$&fk vn_nv=$&dk
end
alter rsp noisy=1
alter rsn noisy=1
noise v(xdut.xch.o2p,xdut.xch.o2n) vd dec 20 1k 502meg
setplot noise4
let vn_src_uvrms = inoise_total*1e6
print vn_src_uvrms
.endc
.end
