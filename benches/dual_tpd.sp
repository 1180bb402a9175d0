* dual_tpd: the OC channel's delay at 10 mV overdrive in zt_dual, both channels on
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_dual.spice
.param vcm=1.05 vtrip=0 servo=1 rhold=1
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
venoc enoc 0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* OC input: 100 mV steps ending 10 mV past the trip point
vd vdp 0 pwl(0 {vtrip-0.09} 10n {vtrip-0.09} 10.2n {vtrip+0.01} 30n {vtrip+0.01}
+ 30.2n {vtrip+0.09} 40n {vtrip+0.09} 40.2n {vtrip-0.01} 60n {vtrip-0.01})
* The trip point comes from one operating point with a servo on the OC channel's NB. Both
* Schmitt outputs are held low for it, because a bistable Schmitt inside its band stalls Newton.
bvd vdn 0 v = servo*(0.01*tanh((v(xdut.xoc.nb) - v(vdd)/2)/0.01)) + (1 - servo)*v(vdp)
rhz out 0 {rhold}
rho xdut.ocx 0 {rhold}
bop sop 0 v = {vcm} + v(vdn)/2
bon son 0 v = {vcm} - v(vdn)/2
rop sop ocp 500
ron son ocn 500
* ZCD at -50 mV
bp sp 0 v = {vcm} - 0.025
bn sn 0 v = {vcm} + 0.025
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out ocp ocn enoc ocout ready zt_dual
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
xlocl ocout 0 0 vddb vddb loadoc sky130_fd_sc_hd__buf_2
.save v(ocout) v(vdn)
.include benches/dual_start.spice
.control
set num_threads=1
op
let vta = v(vdn)
let oc_trip_mv = vta*1000
print oc_trip_mv
set vts = "$&vta"
alterparam vtrip=$vts
alterparam servo=0
alterparam rhold=1e12
reset
tran 10p 60n 0 50p
meas tran tor when v(ocout)=$&vhalf rise=1 from=10n
meas tran tir when v(vdn)=$vts rise=1 from=10n
meas tran tof when v(ocout)=$&vhalf fall=1 from=40n
meas tran tif when v(vdn)=$vts fall=1 from=40n
let tr10 = (tor - tir)*1e9
let tf10 = (tof - tif)*1e9
let oc_td10_ns = (tr10 gt tf10)*tr10 + (tr10 le tf10)*tf10
echo "oc_td10_rise_ns = $&tr10"
echo "oc_td10_fall_ns = $&tf10"
print oc_td10_ns
.endc
.end
