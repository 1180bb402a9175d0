* ate_offset: the tester's offset ramp in offset-test mode (TM=01)
* INP and INN sit 50 mV apart the wrong way (they must not matter: the mux selects TP and TN).
* TN holds vcm; TP ramps from vcm-20 mV to vcm+20 mV in 40 us, then back; both through 500 ohm
* as the inputs. trip_mv is TP-TN where OUT rises; trip_fall_mv where it falls on the way back.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 {vdd}
vhys1 hys1 0 0
vhys0 hys0 0 0
vinp inp 0 {vcm-0.025}
vinn inn 0 {vcm+0.025}
vramp vr 0 pwl(0 -0.02 2u -0.02 42u 0.02 44u 0.02 84u -0.02)
btps tps 0 v = {vcm} + v(vr)
vtns tns 0 {vcm}
rtp tps tp 500
rtn tns tn 500
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save v(out) v(vr)
.control
set num_threads=1
tran 10n 84u 0 100n
meas tran tup when v(out)=$&vhalf rise=1
meas tran tdn when v(out)=$&vhalf fall=1
meas tran vup find v(vr) at=tup
meas tran vdn find v(vr) at=tdn
let trip_mv = vup*1000
let trip_fall_mv = vdn*1000
print trip_mv trip_fall_mv
.endc
.end
