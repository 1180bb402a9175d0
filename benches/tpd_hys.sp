* tpd_hys: 10 mV delay of zt_comp with the hysteresis on, each overdrive counted past the
* threshold of its own direction
* Normal mode, HYS1 HYS0 from the row. The thresholds come first, as in the hyst bench: NB held
* high, then low, through 1 ohm, and a servo that holds the NB of a copy of zt_outbuf on D at
* VDD/2, inside the output Schmitt's band (the copy's OUT, a Schmitt trigger, would hold the
* servo on its unstable branch, which failed at ff, 1.62 V, -40 C). The transient then frees NB
* (1 Tohm): vd steps by 100 mV to 10 mV above the rising threshold, then from 90 mV above the
* falling threshold to 10 mV below it, 200 ps edges, inputs behind 500 ohm, OUT into a buf_2.
* Delay from vd crossing the threshold of that direction to OUT at VDD/2.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05 hys1=1 hys0=1 nbhi=1 rnb=1 servo=1 vup=0 vdw=0
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 {hys1*vdd}
vhys0 hys0 0 {hys0*vdd}
vd vdp 0 pwl(0 {vup-0.09} 10n {vup-0.09} 10.2n {vup+0.01} 30n {vup+0.01}
+ 30.2n {vdw+0.09} 40n {vdw+0.09} 40.2n {vdw-0.01} 60n {vdw-0.01})
bvd vdn 0 v = servo*(0.02*tanh((v(cnb) - v(vdd)/2)/0.02)) + (1 - servo)*v(vdp)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
bnbf nbf 0 v = {nbhi}*v(vdd)
rnb nbf xdut.xch.nb {rnb}
ecd cd 0 xdut.xch.d 0 1
xcopy vdd 0 cd vdd vdd vdd cout cnb zt_outbuf
* the copy's OUT held low: its Schmitt is bistable inside its band, and only its NB is read
vcout cout 0 0
.include benches/servo_start.spice
.nodeset v(cnb)={vdd/2} v(out)={(1-nbhi)*vdd}
.save v(out) v(vdn)
.control
set num_threads=1

* thresholds
op
let vu = v(vdn)
set s_up = "$&vu"
alterparam nbhi=0
reset
op
let vw = v(vdn)
set s_dw = "$&vw"
let vup_mv = $s_up*1000
let vdn_mv = vw*1000
print vup_mv vdn_mv

* steps, NB free
alterparam vup=$s_up
alterparam vdw=$s_dw
alterparam servo=0
alterparam rnb=1e12
reset
tran 10p 60n 0 50p
meas tran tor when v(out)=$&vhalf rise=1 from=10n
meas tran tir when v(vdn)=$s_up rise=1 from=10n
meas tran tof when v(out)=$&vhalf fall=1 from=40n
meas tran tif when v(vdn)=$s_dw fall=1 from=40n
let tr = (tor - tir)*1e9
let tf = (tof - tif)*1e9
let td10_hys_ns = (tr gt tf)*tr + (tr le tf)*tf
echo "td10_hys_rise_ns = $&tr"
echo "td10_hys_fall_ns = $&tf"
print td10_hys_ns
.endc
.end
