* model_check: the transistors' side of the model bench's check (model/bench.tcl puts the corner's
* models, the cells, the kit's standard cells, spice/zt_ctrl.spice and spice/zt_comp.spice ahead of
* this text; it is not run on its own). Only what the check judges: the 10 mV steps and the
* 0.1 mV/ns ramp, at Vcm 1.05 V in normal mode, with the stimuli of benches/model_tr.sp, and the
* 10 mV steps from a settled input (the tpd bench's rising step and its mirror).
.param vcm=1.05 vtrip=0 servo=1 settled=0 sdir=1
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0

* the 10 mV steps and the 0.1 mV/ns ramp, each after the input that benches/model_tr.sp gives it
* in the 30 ns before (the 5 mV step, the 50 mV step), because the d2s does not settle in a
* 10 ns hold and the delay depends on what came before
vd vdp 0 pwl(0 {vtrip+0.095} 10n {vtrip+0.095} 10.2n {vtrip-0.005} 30n {vtrip-0.005}
+ 30.2n {vtrip-0.09} 40n {vtrip-0.09} 40.2n {vtrip+0.01} 60n {vtrip+0.01}
+ 60.2n {vtrip+0.09} 70n {vtrip+0.09} 70.2n {vtrip-0.01} 90n {vtrip-0.01}
+ 90.2n {vtrip+0.05} 120n {vtrip+0.05} 120.2n {vtrip-0.05} 140n {vtrip-0.05}
+ 140.2n {vtrip-0.01} 160n {vtrip-0.01} 360n {vtrip+0.01} 380n {vtrip+0.01} 580n {vtrip-0.01})
* the settled 10 mV steps: from the operating point 90 mV before the trip point (sdir 1 below,
* rising, as the tpd bench; -1 above, falling)
vq vdq 0 pwl(0 {vtrip-sdir*0.09} 10n {vtrip-sdir*0.09} 10.2n {vtrip+sdir*0.01} 30n {vtrip+sdir*0.01})
bvd vdn 0 v = servo*(0.01*tanh((v(vdd)/2 - v(out))/0.01)) + (1 - servo)*((1 - settled)*v(vdp) + settled*v(vdq))
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save v(out) v(vdn)
.include benches/servo_start.spice
.control
set num_threads=1

* trip point: one operating point with the servo from OUT to vd (as the offset bench)
op
let vta = v(vdn)
let trip_mv = vta*1000
print trip_mv
set vts = "$&vta"
alterparam vtrip=$vts
alterparam servo=0
reset
* TMAX 50 ps: against 20 ps err10_pct and ramp_err_pct moved by under 0.05 points at tt and
* ss_cold (scratch runs), and the run takes 40% less time
tran 10p 580n 0 50p

* the 10 mV steps
let tor = 0
let tir = 0
let tof = 0
let tif = 0
meas tran tor when v(out)=$&vhalf rise=1 from=40n
meas tran tir when v(vdn)=$vts rise=1 from=40n
meas tran tof when v(out)=$&vhalf fall=1 from=70n
meas tran tif when v(vdn)=$vts fall=1 from=70n
let dr = (tor - tir)*1e9
let df = (tof - tif)*1e9
echo "step vod_mv=10 rise_ns=$&dr fall_ns=$&df"

* the ramp: vd past the trip point when OUT crosses VDD/2, up then down
let tramp_r = 0
let tramp_f = 0
meas tran tramp_r when v(out)=$&vhalf rise=1 from=160n
meas tran vramp_r find v(vdn) at=$&tramp_r
meas tran tramp_f when v(out)=$&vhalf fall=1 from=370n
meas tran vramp_f find v(vdn) at=$&tramp_f
let ramp_rise_mv = (vramp_r - $vts)*1000
let ramp_fall_mv = ($vts - vramp_f)*1000
echo "ramp rise_mv=$&ramp_rise_mv fall_mv=$&ramp_fall_mv"

* the settled 10 mV steps: the starved side of the d2s drifts for microseconds, so these read
* longer than the steps above, which follow 10 ns below
alterparam settled=1
reset
tran 10p 30n 0 50p
let tor = 0
let tir = 0
meas tran tor when v(out)=$&vhalf rise=1 from=10n
meas tran tir when v(vdn)=$vts rise=1 from=10n
let dr = (tor - tir)*1e9
set drs = "$&dr"
alterparam sdir=-1
reset
tran 10p 30n 0 50p
let tof = 0
let tif = 0
meas tran tof when v(out)=$&vhalf fall=1 from=10n
meas tran tif when v(vdn)=$vts fall=1 from=10n
let df = (tof - tif)*1e9
echo "settled vod_mv=10 rise_ns=$drs fall_ns=$&df"
.endc
.end
