* dual_ate_offset: the tester's offset ramp on zt_dual in offset-test mode (TM=01), both channels
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_dual.spice
.param vcm=1.05
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
venoc enoc 0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 {vdd}
vhys1 hys1 0 0
vhys0 hys0 0 0
* normal inputs 50 mV apart the wrong way: offset test must ignore them
vinp inp 0 {vcm-0.025}
vinn inn 0 {vcm+0.025}
vocp ocp 0 {vcm-0.025}
vocn ocn 0 {vcm+0.025}
* TP from -20 to +20 mV of TN in 40 us, then back, both through 500 ohm
vramp vr 0 pwl(0 -0.02 2u -0.02 42u 0.02 44u 0.02 84u -0.02)
btps tps 0 v = {vcm} + v(vr)
vtns tns 0 {vcm}
rtp tps tp 500
rtn tns tn 500
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out ocp ocn enoc ocout ready zt_dual
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
xlocl ocout 0 0 vddb vddb loadoc sky130_fd_sc_hd__buf_2
.save v(out) v(ocout) v(vr)
.control
set num_threads=1
tran 10n 84u 0 100n
meas tran tup when v(out)=$&vhalf rise=1
meas tran tdn when v(out)=$&vhalf fall=1
meas tran tocu when v(ocout)=$&vhalf rise=1 from=2u
meas tran tocd when v(ocout)=$&vhalf fall=1 from=2u
meas tran vup find v(vr) at=tup
meas tran vdn find v(vr) at=tdn
meas tran vocu find v(vr) at=tocu
meas tran vocd find v(vr) at=tocd
let trip_mv = vup*1000
let trip_fall_mv = vdn*1000
let oc_trip_mv = vocu*1000
let oc_trip_fall_mv = vocd*1000
print trip_mv trip_fall_mv oc_trip_mv oc_trip_fall_mv
.endc
.end
