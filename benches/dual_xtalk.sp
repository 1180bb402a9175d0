* dual_xtalk: one channel stepping 100 mV at 20 MHz, the other crossing its trip point slowly
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_dual.spice
* dir 0: the OC channel is the aggressor and the ZCD the victim; dir 1 the other way round
.param vcm=1.05 dir=0 vtv=0 vta=0 agg=0 servo_v=1 servo_a=0 rhold=1
.csparam vhalf={vdd/2}
* rails through 1 ohm each, the IP's shared straps
vdd  vdds 0 {vdd}
rvdd vdds vdd 1
rvss vss 0 1
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
venoc enoc 0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* Victim: 5 mV below its trip point, a 0.01 mV/ns ramp through it, 5 mV above, and back down.
* Aggressor: 50 mV each side of its trip point at 20 MHz, or held at -50 mV (agg=0, the
* reference).
vvp vvp 0 pwl(0 {vtv-0.005} 40n {vtv-0.005} 40.2n {vtv-0.00075} 190n {vtv+0.00075}
+ 190.2n {vtv+0.005} 230n {vtv+0.005} 230.2n {vtv+0.00075} 380n {vtv-0.00075}
+ 380.2n {vtv-0.005} 420n {vtv-0.005})
vap vap 0 pulse({vta-0.05} {vta-0.05+0.1*agg} 0 200p 200p 24.8n 50n)
bvo vout 0 v = (1-dir)*v(out) + dir*v(ocout)
bao aout 0 v = dir*v(out) + (1-dir)*v(ocout)
bnv nbv 0 v = (1-dir)*v(xdut.xch.nb) + dir*v(xdut.xoc.nb)
bna nba 0 v = dir*v(xdut.xch.nb) + (1-dir)*v(xdut.xoc.nb)
bvv vv 0 v = servo_v*(0.01*tanh((v(nbv) - v(vdd)/2)/0.01)) + (1 - servo_v)*v(vvp)
bva va 0 v = servo_a*(0.01*tanh((v(nba) - v(vdd)/2)/0.01)) + (1 - servo_a)*v(vap)
rhz out 0 {rhold}
rho xdut.ocx 0 {rhold}
bz vz 0 v = (1-dir)*v(vv) + dir*v(va)
bo vo 0 v = dir*v(vv) + (1-dir)*v(va)
bp sp 0 v = {vcm} + v(vz)/2
bn sn 0 v = {vcm} - v(vz)/2
rsp sp inp 500
rsn sn inn 500
bop sop 0 v = {vcm} + v(vo)/2
bon son 0 v = {vcm} - v(vo)/2
rop sop ocp 500
ron son ocn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd vss inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out ocp ocn enoc ocout ready zt_dual
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
xlocl ocout 0 0 vddb vddb loadoc sky130_fd_sc_hd__buf_2
.save v(vout) v(vv) v(va)
.include benches/dual_start.spice
.control
set num_threads=1

* trip points: the victim's with the aggressor at -50 mV, then the aggressor's
op
let tv = v(vv)
set s_tv = "$&tv"
alterparam vtv=$s_tv
alterparam servo_v=0
alterparam servo_a=1
reset
op
let ta = v(va)
set s_ta = "$&ta"
let trip_victim_mv = $s_tv*1000
let trip_aggressor_mv = ta*1000
print trip_victim_mv trip_aggressor_mv
alterparam vta=$s_ta
alterparam servo_a=0
alterparam rhold=1e12

* reference, then the aggressor running
foreach run 0 1
  alterparam agg=$run
  reset
  tran 50p 420n 0 250p
  let tu = 0
  let td = 0
  meas tran tu when v(vout)=$&vhalf rise=1 from=40n to=230n
  meas tran td when v(vout)=$&vhalf fall=1 from=230n to=420n
  if (tu eq 0) | (td eq 0)
    echo "Error: the victim did not cross its trip point on both ramps (run $run)"
  end
  meas tran xu find v(vv) at=$&tu
  meas tran xd find v(vv) at=$&td
  let xu_mv = (xu - $s_tv)*1000
  let xd_mv = (xd - $s_tv)*1000
  echo "run $run: rising crossing $&xu_mv mV, falling crossing $&xd_mv mV"
  if $run eq 0
    set s_xu = "$&xu"
    set s_xd = "$&xd"
  else
    * the crossings' move, and the victim's edges while it holds 5 mV past its trip point
    let su = abs(xu - $s_xu)*1000
    let sd = abs(xd - $s_xd)*1000
    let xt_shift_mv = (su gt sd)*su + (su le sd)*sd
    let on = v(vout) gt $&vhalf
    let n = length(on)
    let a = on[1,n-1]
    let b = on[0,n-2]
    let tm = time[1,n-1]
    let e = abs(a - b)
    let hold = (tm gt 10e-9)*(tm lt 40e-9) + (tm gt 190.2e-9)*(tm lt 230e-9) + (tm gt 380.2e-9)
    let xt_false = mean(e*hold)*(n-1)
    print xt_shift_mv xt_false
  end
end
.endc
.end
