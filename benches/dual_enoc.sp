* dual_enoc: ENOC toggled at 1 MHz while the ZCD switches 5 mV each side of its trip point
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_dual.spice
.param vcm=1.05 vtrip=0 servo=1 rhold=1
.csparam vhalf={vdd/2}
.csparam vgate={0.9*vdd}
* rails through 1 ohm each, the IP's shared straps
vdd  vdds 0 {vdd}
rvdd vdds vdd 1
rvss vss 0 1
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
* ENOC high from 100 to 600 ns
venoc enoc 0 pwl(0 0 100n 0 100.2n {vdd} 600n {vdd} 600.2n 0)
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* ZCD input: an edge every 25 ns from 110 ns, 40 before the end, at every phase of the OC
* channel's wake and shut-down. The edges stay written out: a pulse source of the same shape gave
* 1.90 against 1.84 ns at tt (scratch run).
vzd vzp 0 pwl(0 {vtrip-0.005} 110n {vtrip-0.005} 110.2n {vtrip+0.005}
+ 135n {vtrip+0.005} 135.2n {vtrip-0.005} 160n {vtrip-0.005} 160.2n {vtrip+0.005}
+ 185n {vtrip+0.005} 185.2n {vtrip-0.005} 210n {vtrip-0.005} 210.2n {vtrip+0.005}
+ 235n {vtrip+0.005} 235.2n {vtrip-0.005} 260n {vtrip-0.005} 260.2n {vtrip+0.005}
+ 285n {vtrip+0.005} 285.2n {vtrip-0.005} 310n {vtrip-0.005} 310.2n {vtrip+0.005}
+ 335n {vtrip+0.005} 335.2n {vtrip-0.005} 360n {vtrip-0.005} 360.2n {vtrip+0.005}
+ 385n {vtrip+0.005} 385.2n {vtrip-0.005} 410n {vtrip-0.005} 410.2n {vtrip+0.005}
+ 435n {vtrip+0.005} 435.2n {vtrip-0.005} 460n {vtrip-0.005} 460.2n {vtrip+0.005}
+ 485n {vtrip+0.005} 485.2n {vtrip-0.005} 510n {vtrip-0.005} 510.2n {vtrip+0.005}
+ 535n {vtrip+0.005} 535.2n {vtrip-0.005} 560n {vtrip-0.005} 560.2n {vtrip+0.005}
+ 585n {vtrip+0.005} 585.2n {vtrip-0.005} 610n {vtrip-0.005} 610.2n {vtrip+0.005}
+ 635n {vtrip+0.005} 635.2n {vtrip-0.005} 660n {vtrip-0.005} 660.2n {vtrip+0.005}
+ 685n {vtrip+0.005} 685.2n {vtrip-0.005} 710n {vtrip-0.005} 710.2n {vtrip+0.005}
+ 735n {vtrip+0.005} 735.2n {vtrip-0.005} 760n {vtrip-0.005} 760.2n {vtrip+0.005}
+ 785n {vtrip+0.005} 785.2n {vtrip-0.005} 810n {vtrip-0.005} 810.2n {vtrip+0.005}
+ 835n {vtrip+0.005} 835.2n {vtrip-0.005} 860n {vtrip-0.005} 860.2n {vtrip+0.005}
+ 885n {vtrip+0.005} 885.2n {vtrip-0.005} 910n {vtrip-0.005} 910.2n {vtrip+0.005}
+ 935n {vtrip+0.005} 935.2n {vtrip-0.005} 960n {vtrip-0.005} 960.2n {vtrip+0.005}
+ 985n {vtrip+0.005} 985.2n {vtrip-0.005} 1010n {vtrip-0.005} 1010.2n {vtrip+0.005}
+ 1035n {vtrip+0.005} 1035.2n {vtrip-0.005} 1060n {vtrip-0.005} 1060.2n {vtrip+0.005}
+ 1085n {vtrip+0.005} 1085.2n {vtrip-0.005})
* trip point first, from a servo on the ZCD's NB, as in dual_tpd
bvd vdn 0 v = servo*(0.01*tanh((v(xdut.xch.nb) - v(vdd)/2)/0.01)) + (1 - servo)*v(vzp)
rhz out 0 {rhold}
rho xdut.ocx 0 {rhold}
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
* OC channel at -20 mV, so OCOUT falls once it is awake
bop sop 0 v = {vcm} - 0.01
bon son 0 v = {vcm} + 0.01
rop sop ocp 500
ron son ocn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd vss inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out ocp ocn enoc ocout ready zt_dual
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
xlocl ocout 0 0 vddb vddb loadoc sky130_fd_sc_hd__buf_2
.save v(out) v(ocout) v(vdn) v(xdut.vbn) v(xdut.xen.g)
.include benches/dual_start.spice
.control
set num_threads=1
op
let vta = v(vdn)
let trip_mv = vta*1000
print trip_mv
set vts = "$&vta"
alterparam vtrip=$vts
alterparam servo=0
alterparam rhold=1e12
reset
tran 50p 1.1u 0 250p

* each input edge: the first crossing of OUT after it, in its direction
let tdmax = 0
let k = 0
while k lt 40
  let te = 110e-9 + k*25e-9
  let tz = 0
  if k % 2 eq 0
    meas tran tz when v(out)=$&vhalf rise=1 from=$&te
  else
    meas tran tz when v(out)=$&vhalf fall=1 from=$&te
  end
  let td = (tz - te)*1e9
  if (tz eq 0) | (td gt 25)
    let td = 25
  end
  if td gt tdmax
    let tdmax = td
  end
  let k = k + 1
end
let enoc_td_ns = tdmax

* OUT's crossings of VDD/2 after 100 ns
let on = v(out) gt $&vhalf
let n = length(on)
let a = on[1,n-1]
let b = on[0,n-2]
let tm = time[1,n-1]
let e = abs(a - b)
let enoc_edges = mean(e*(tm gt 100e-9))*(n-1)

meas tran vbn0 avg v(xdut.vbn) from=50n to=100n
meas tran vbnlo min v(xdut.vbn) from=100n to=1.1u
meas tran vbnhi max v(xdut.vbn) from=100n to=1.1u
let dlo = (vbn0 - vbnlo)*1000
let dhi = (vbnhi - vbn0)*1000
let enoc_vbn_mv = (dlo gt dhi)*dlo + (dlo le dhi)*dhi
echo "vbn_mv_down = $&dlo"
echo "vbn_mv_up = $&dhi"

* the OC channel's wake: the tail switch's gate at 90% of VDD, then OCOUT's fall (500 when none)
let tg = 0
meas tran tg when v(xdut.xen.g)=$&vgate rise=1 from=100n to=600n
let gate_ramp_ns = (tg - 100e-9)*1e9
if tg eq 0
  let gate_ramp_ns = 500
end
let toc = 0
meas tran toc when v(ocout)=$&vhalf fall=1 from=100n to=600n
let oc_wake_ns = (toc - 100e-9)*1e9
if toc eq 0
  let oc_wake_ns = 500
end
print enoc_td_ns enoc_edges enoc_vbn_mv gate_ramp_ns oc_wake_ns
.endc
.end
