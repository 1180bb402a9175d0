* ate_hyst: the tester's hysteresis ramp in offset-test mode (TM=01) at one code
* As ate_offset: INP and INN 50 mV apart the wrong way, TN at vcm, TP from vcm-20 mV to
* vcm+20 mV in 40 us and back, both through 500 ohm; HYS1 HYS0 from the make line.
* trip_up_mv is TP-TN where OUT rises, trip_down_mv where it falls on the way back, and hys_mv
* their difference.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05 hys1=1 hys0=1
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 {vdd}
vhys1 hys1 0 {hys1*vdd}
vhys0 hys0 0 {hys0*vdd}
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
tran 10n 84u 0 10n
meas tran tup when v(out)=$&vhalf rise=1
meas tran tdn when v(out)=$&vhalf fall=1
meas tran vup find v(vr) at=tup
meas tran vdn find v(vr) at=tdn
let trip_up_mv = vup*1000
let trip_down_mv = vdn*1000
let hys_mv = trip_up_mv - trip_down_mv
print trip_up_mv trip_down_mv hys_mv
.endc
.end
