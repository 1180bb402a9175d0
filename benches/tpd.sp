* tpd: propagation delay of zt_comp at 10 and 5 mV overdrive, and at 10 mV in observe mode
* Inputs INP = vcm + vd/2, INN = vcm - vd/2, each through 500 ohm, 200 ps edges; OUT drives a
* sky130_fd_sc_hd__buf_2 on its own supply. The trip point comes first, from one operating point
* with a servo from OUT back to vd (servo=1, as in the offset bench); each step is 100 mV and ends
* 10 (or 5) mV past it; delay from vd crossing the trip point to OUT at VDD/2.
* Observe mode (TM=11) carries 2 pF on ATP and ATN.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05 vtrip=0 tm=0 servo=1
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 {tm*vdd}
vtm0 tm0  0 {tm*vdd}
vhys1 hys1 0 0
vhys0 hys0 0 0
* vd: a 100 mV step each 25 ns, 200 ps edges, around the trip point
vd vdp 0 pwl(0 {vtrip-0.09} 10n {vtrip-0.09} 10.2n {vtrip+0.01} 30n {vtrip+0.01}
+ 30.2n {vtrip+0.09} 40n {vtrip+0.09} 40.2n {vtrip-0.01} 60n {vtrip-0.01}
+ 60.2n {vtrip-0.095} 70n {vtrip-0.095} 70.2n {vtrip+0.005} 90n {vtrip+0.005}
+ 90.2n {vtrip+0.095} 100n {vtrip+0.095} 100.2n {vtrip-0.005} 120n {vtrip-0.005})
bvd vdn 0 v = servo*(0.01*tanh((v(vdd)/2 - v(out))/0.01)) + (1 - servo)*v(vdp)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
catp atp 0 2p
catn atn 0 2p
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save v(out) v(vdn)
.include benches/servo_start.spice
.control
set num_threads=1
* normal mode: trip point
op
let vta = v(vdn)
let trip_mv = vta*1000
print trip_mv
set vts = "$&vta"
alterparam vtrip=$vts
alterparam servo=0
reset
* TMAX 50 ps: against 20 ps the delays moved by under 10 ps (tt, 1.05 V, scratch run) and the
* run takes a third less time
tran 10p 120n 0 50p
meas tran tor1 when v(out)=$&vhalf rise=1 from=10n
meas tran tir1 when v(vdn)=$vts rise=1 from=10n
meas tran tof1 when v(out)=$&vhalf fall=1 from=40n
meas tran tif1 when v(vdn)=$vts fall=1 from=40n
meas tran tor2 when v(out)=$&vhalf rise=1 from=70n
meas tran tir2 when v(vdn)=$vts rise=1 from=70n
meas tran tof2 when v(out)=$&vhalf fall=1 from=100n
meas tran tif2 when v(vdn)=$vts fall=1 from=100n
let tr10 = (tor1 - tir1)*1e9
let tf10 = (tof1 - tif1)*1e9
let tr5 = (tor2 - tir2)*1e9
let tf5 = (tof2 - tif2)*1e9
let td10_ns = (tr10 gt tf10)*tr10 + (tr10 le tf10)*tf10
let td5_ns = (tr5 gt tf5)*tr5 + (tr5 le tf5)*tf5
echo "td10_rise_ns = $&tr10"
echo "td10_fall_ns = $&tf10"
echo "td5_rise_ns = $&tr5"
echo "td5_fall_ns = $&tf5"
print td10_ns td5_ns
* observe mode, 2 pF on each ATEST pin
alterparam tm=1
alterparam vtrip=0
alterparam servo=1
reset
op
let vtb = v(vdn)
let trip_obs_mv = vtb*1000
print trip_obs_mv
set vto = "$&vtb"
alterparam vtrip=$vto
alterparam servo=0
reset
tran 10p 60n 0 50p
meas tran toro when v(out)=$&vhalf rise=1 from=10n
meas tran tiro when v(vdn)=$vto rise=1 from=10n
meas tran tofo when v(out)=$&vhalf fall=1 from=40n
meas tran tifo when v(vdn)=$vto fall=1 from=40n
let tro = (toro - tiro)*1e9
let tfo = (tofo - tifo)*1e9
let td10_obs_ns = (tro gt tfo)*tro + (tro le tfo)*tfo
print td10_obs_ns
.endc
.end
