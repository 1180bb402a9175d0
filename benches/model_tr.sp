* model_tr: the transistors' side of the model bench (model/bench.tcl puts the corner's
* models, the cells, the kit's standard cells, spice/zt_ctrl.spice and spice/zt_comp.spice ahead of
* this text; it is not run on its own).
* Vcm 1.05 V, normal mode, each input behind 500 ohm, OUT loaded by a sky130_fd_sc_hd__buf_2.
* 1. Trip point from one operating point with a servo from OUT to vd (as the tpd bench).
* 2. Steps of 100 mV, 200 ps edges, ending 2, 5, 10, 20 and 50 mV past the trip point, rising
*    and falling: one 60 ns segment each. Delay from vd crossing the trip point to OUT at VDD/2.
* 3. A ramp of 0.1 mV/ns from 10 mV below the trip point to 10 mV above it, then back down
*    (second review, case 3): the trip error is vd past the trip point when OUT crosses VDD/2.
* 4. The same at 1 mV/ns, then at 0.05 mV/ns from 5 mV below to 5 mV above (the model's fit uses
*    these two ramps; the check judges the 0.1 mV/ns one).
* 5. Each step again from a settled input, rising and falling, then after a hold of 10 ns (300 ns
*    at 5 and 20 mV) at the settled level.
.param vcm=1.05 vtrip=0 servo=1 settled=0 sv=0.01 sdir=1 shold=10n
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* steps: segment k starts at 60k ns, settles 10 ns 100 mV below the end point, steps up, holds
* 20 ns, steps 100 mV above the falling end point, holds 10 ns, steps down, holds 20 ns
vd vdp 0 pwl(0 {vtrip-0.098} 10n {vtrip-0.098} 10.2n {vtrip+0.002} 30n {vtrip+0.002}
+ 30.2n {vtrip+0.098} 40n {vtrip+0.098} 40.2n {vtrip-0.002} 60n {vtrip-0.002}
+ 60.2n {vtrip-0.095} 70n {vtrip-0.095} 70.2n {vtrip+0.005} 90n {vtrip+0.005}
+ 90.2n {vtrip+0.095} 100n {vtrip+0.095} 100.2n {vtrip-0.005} 120n {vtrip-0.005}
+ 120.2n {vtrip-0.09} 130n {vtrip-0.09} 130.2n {vtrip+0.01} 150n {vtrip+0.01}
+ 150.2n {vtrip+0.09} 160n {vtrip+0.09} 160.2n {vtrip-0.01} 180n {vtrip-0.01}
+ 180.2n {vtrip-0.08} 190n {vtrip-0.08} 190.2n {vtrip+0.02} 210n {vtrip+0.02}
+ 210.2n {vtrip+0.08} 220n {vtrip+0.08} 220.2n {vtrip-0.02} 240n {vtrip-0.02}
+ 240.2n {vtrip-0.05} 250n {vtrip-0.05} 250.2n {vtrip+0.05} 270n {vtrip+0.05}
+ 270.2n {vtrip+0.05} 280n {vtrip+0.05} 280.2n {vtrip-0.05} 300n {vtrip-0.05}
+ 300.2n {vtrip-0.01} 320n {vtrip-0.01} 520n {vtrip+0.01} 540n {vtrip+0.01} 740n {vtrip-0.01}
+ 760n {vtrip-0.01} 780n {vtrip+0.01} 800n {vtrip+0.01} 820n {vtrip-0.01} 840n {vtrip-0.01}
+ 850n {vtrip-0.005} 860n {vtrip-0.005} 1060n {vtrip+0.005} 1080n {vtrip+0.005} 1280n {vtrip-0.005}
+ 1300n {vtrip-0.005})
* settled steps: from the operating point 100 mV before the end point (sdir 1 rising, -1
* falling), 20 ns past it, back for shold, and the same step again
vq vdq 0 pwl(0 {vtrip-sdir*(0.1-sv)} 10n {vtrip-sdir*(0.1-sv)} 10.2n {vtrip+sdir*sv} 30n {vtrip+sdir*sv}
+ 30.2n {vtrip-sdir*(0.1-sv)} {30.2e-9+shold} {vtrip-sdir*(0.1-sv)} {30.4e-9+shold} {vtrip+sdir*sv}
+ {60e-9+shold} {vtrip+sdir*sv})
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
op
let vta = v(vdn)
let trip_mv = vta*1000
print trip_mv
set vts = "$&vta"
alterparam vtrip=$vts
alterparam servo=0
reset
tran 10p 1300n 0 20p
* the five steps: k = 0..4 for 2, 5, 10, 20, 50 mV
let k = 0
foreach vod 2 5 10 20 50
  let t1 = 60n*k + 10n
  let t2 = 60n*k + 40n
* a failed meas keeps its old value: each starts from zero, which the script rejects
  let tor = 0
  let tir = 0
  let tof = 0
  let tif = 0
  meas tran tor when v(out)=$&vhalf rise=1 from=$&t1
  meas tran tir when v(vdn)=$vts rise=1 from=$&t1
  meas tran tof when v(out)=$&vhalf fall=1 from=$&t2
  meas tran tif when v(vdn)=$vts fall=1 from=$&t2
  let dr = (tor - tir)*1e9
  let df = (tof - tif)*1e9
  echo "step vod_mv=$vod rise_ns=$&dr fall_ns=$&df"
  let k = k + 1
end
* the ramp: OUT's crossing and vd at that moment, up then down
let tramp_r = 0
let tramp_f = 0
meas tran tramp_r when v(out)=$&vhalf rise=1 from=300n
meas tran vramp_r find v(vdn) at=$&tramp_r
meas tran tramp_f when v(out)=$&vhalf fall=1 from=530n
meas tran vramp_f find v(vdn) at=$&tramp_f
let ramp_rise_mv = (vramp_r - $vts)*1000
let ramp_fall_mv = ($vts - vramp_f)*1000
echo "ramp rise_mv=$&ramp_rise_mv fall_mv=$&ramp_fall_mv"
let tramp_r = 0
let tramp_f = 0
meas tran tramp_r when v(out)=$&vhalf rise=1 from=750n
meas tran vramp_r find v(vdn) at=$&tramp_r
meas tran tramp_f when v(out)=$&vhalf fall=1 from=790n
meas tran vramp_f find v(vdn) at=$&tramp_f
let ramp_rise_mv = (vramp_r - $vts)*1000
let ramp_fall_mv = ($vts - vramp_f)*1000
echo "fastramp rise_mv=$&ramp_rise_mv fall_mv=$&ramp_fall_mv"
let tramp_r = 0
let tramp_f = 0
meas tran tramp_r when v(out)=$&vhalf rise=1 from=850n
meas tran vramp_r find v(vdn) at=$&tramp_r
meas tran tramp_f when v(out)=$&vhalf fall=1 from=1070n
meas tran vramp_f find v(vdn) at=$&tramp_f
let ramp_rise_mv = (vramp_r - $vts)*1000
let ramp_fall_mv = ($vts - vramp_f)*1000
echo "slowramp rise_mv=$&ramp_rise_mv fall_mv=$&ramp_fall_mv"

* the settled steps, each edge, and the same steps after the hold
alterparam settled=1
foreach vod 2 5 10 20 50
  let sv = $vod*1e-3
  set svs = "$&sv"
  alterparam sv=$svs
  let hold = 10 + 290*(($vod eq 5) or ($vod eq 20))
  set holdn = "$&hold"
  let holdv = hold*1e-9
  set holds = "$&holdv"
  alterparam shold=$holds
  let tend = (60 + hold)*1e-9
  set tends = "$&tend"
  foreach dir 1 -1
    alterparam sdir=$dir
    reset
    tran 10p $tends 0 20p
    let t1 = 0
    let t2 = 0
    let c1 = 0
    let c2 = 0
    if $dir eq 1
      meas tran t1 when v(out)=$&vhalf rise=1 from=10n
      meas tran c1 when v(vdn)=$vts rise=1 from=10n
      meas tran t2 when v(out)=$&vhalf rise=2 from=10n
      meas tran c2 when v(vdn)=$vts rise=2 from=10n
    else
      meas tran t1 when v(out)=$&vhalf fall=1 from=10n
      meas tran c1 when v(vdn)=$vts fall=1 from=10n
      meas tran t2 when v(out)=$&vhalf fall=2 from=10n
      meas tran c2 when v(vdn)=$vts fall=2 from=10n
    end
    let d1 = (t1 - c1)*1e9
    let d2 = (t2 - c2)*1e9
    echo "settled vod_mv=$vod dir=$dir settled_ns=$&d1 held_ns=$&d2 hold_ns=$holdn"
  end
end
.endc
.end
