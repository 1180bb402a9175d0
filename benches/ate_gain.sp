* ate_gain: the tester's gain read-out in gain-test mode (TM=10)
* TP-TN is held at the trip point +5 mV and -5 mV (DC, TN at vcm, TP = vcm + v); the tester reads
* ATP-ATN with 1 Mohm and 2 pF a pin. gain_db is the change of ATP-ATN over the 10 mV step;
* gain_o2_db the change of O2P-O2N itself (inside the block), for comparison (review DR-7).
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 {vdd}
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vv vv 0 0
btps tps 0 v = {vcm} + v(vv)
vtns tns 0 {vcm}
rtp tps tp 500
rtn tns tn 500
ratp atp 0 1meg
ratn atn 0 1meg
catp atp 0 2p
catn atn 0 2p
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.control
set num_threads=1
dc vv -0.03 0.03 0.001
meas dc vt0 when v(out)=$&vhalf cross=1
let lo = vt0 - 0.005
let hi = vt0 + 0.005
dc vv $&lo $&hi 0.01
let a = v(atp) - v(atn)
let o = v(xdut.xch.o2p) - v(xdut.xch.o2n)
let gain_db = db(abs((a[1] - a[0])/0.01))
let gain_o2_db = db(abs((o[1] - o[0])/0.01))
print gain_db gain_o2_db
.endc
.end
