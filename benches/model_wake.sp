* model_wake: the transistors' side of the model bench, second part (model/bench.tcl puts
* the corner's models, the cells, the kit's standard cells, spice/zt_ctrl.spice and
* spice/zt_comp.spice ahead of this text; it is not run on its own).
* 1. ATEST in gain test (TM=10), TP-TN swept by DC with TN at vcm, ATP and ATN read by 1 Mohm:
*    the ATEST common mode at the trip point, the gain over +-2 mV around it, and the largest
*    ATP-ATN at 100 mV of overdrive (the preamp's limit).
* 2. Wake-up: normal mode, vd held 10 mV past the trip point, EN low from the operating point
*    (the power-down steady state), rising at 20 ns: t_wake is EN's rise to OUT at VDD/2.
.param vcm=1.05 vwake=0.01 en0={vdd} tm1v={vdd}
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 pwl(0 {en0} 20n {en0} 20.2n {vdd})
vtm1 tm1  0 {tm1v}
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
vv vv 0 {vwake}
bp sp 0 v = {vcm} + v(vv)/2
bn sn 0 v = {vcm} - v(vv)/2
rsp sp inp 500
rsn sn inn 500
rtp sp tp 500
rtn sn tn 500
ratp atp 0 1meg
ratn atn 0 1meg
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save v(out) v(atp) v(atn) v(vv) v(en)
.control
set num_threads=1
* ---- gain test (en0 and tm1v start at VDD) ----
dc vv -0.03 0.03 0.001
meas dc vg0 when v(out)=$&vhalf cross=1
* values kept as strings: a vector of one dc plot is not seen from the next
set vgs = "$&vg0"
* each sweep stops half a step past its last point: a stop exactly on it was dropped by rounding
* at ff_cold (one point where two were read)
let lo = vg0 - 0.002
let hi = vg0 + 0.003
dc vv $&lo $&hi 0.002
let a = v(atp) - v(atn)
let c = (v(atp) + v(atn))/2
let atest_gain_db = db(abs((a[2] - a[0])/0.004))
let atest_cm_v = c[1]
set gds = "$&atest_gain_db"
set cms = "$&atest_cm_v"
let lo = $vgs - 0.1
let hi = $vgs + 0.2
dc vv $&lo $&hi 0.2
let a = abs(v(atp) - v(atn))
* the smaller of the two limits, at 100 mV each side of the trip point
let atest_max_v = (a[0] lt a[1])*a[0] + (a[0] ge a[1])*a[1]
echo "atest gain_db=$gds cm_v=$cms max_v=$&atest_max_v"
* ---- wake-up: normal mode, vd +10 mV (its own trip point is within 1 mV of zero) ----
alterparam tm1v=0
alterparam en0=0
reset
tran 20p 1.5u 0 100p
let tw = 0
meas tran tw when v(out)=$&vhalf rise=1 from=20n
let wake_ns = (tw - 20.1n)*1e9
echo "wake ns=$&wake_ns"
.endc
.end
