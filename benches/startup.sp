* startup: OUT during supply ramps, a brown-out dip and EN edges, then a +-10 mV trip; wake-up time
* Ramps: VDD from 0 in 100 ns (fast) and 10 us (slow), EN tied to VDD, vd at -100 and at -10 mV
* until 1 us after the ramp; then vd = +10 mV (OUT must be high 1 us later) and -10 mV (low 1 us
* later). OUT must stay low from the start of the ramp until 5 ns before the +10 mV step.
* Brown-out dip: VDD steady, EN tied to VDD, vd at -10 mV; at 1 us VDD falls to 1.0 V in 100 ns,
* stays there 2 us and comes back in 100 ns; 1.5 us later vd = +10 mV and then -10 mV, as after a
* ramp. OUT must stay low through the dip and its recovery.
* EN edges (VDD steady), vd at -100 and at -10 mV: EN rises at 0.5 us (OUT stays low), +10 mV at
* 2 us (high by 3 us), -10 mV at 3 us (low by 4 us), +10 mV at 4 us, EN falls at 4.5 us (low by
* 5 us), vd back to the low value at 5.5 us, EN rises at 6 us (OUT stays low), EN falls at 7 us,
* +10 mV at 7.5 us with EN low, EN rises at 8 us: t_wake_ns is EN's rise to OUT at VDD/2.
* out_max_v: the highest OUT wherever it must stay low. start_ok: 1 if every check held.
* istart_ua: current of the start-up branch (MST in series with MSS, read at MSS) once the bias runs.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05 tramp=100n vlo=-0.1 edges=0 dip=0
.param t1={tramp+1u+dip*3.7u}
.csparam vhalf={vdd/2}
.csparam vhi={0.9*vdd}
.csparam vlow={0.1*vdd}
* supply: a ramp from 0 (ramps), or steady (edges, dip), and the dip to 1.0 V
vdd  vdd  0 pwl(0 {(edges+dip)*vdd} {tramp} {vdd} {tramp+1u} {vdd} {tramp+1.1u} {vdd-dip*(vdd-1)}
+ {tramp+3.1u} {vdd-dip*(vdd-1)} {tramp+3.2u} {vdd})
vbuf vddb 0 {vdd}
* EN: VDD times a 0/1 pattern (all 1 for the ramps)
vens ens 0 pwl(0 {1-edges} 0.5u {1-edges} 0.501u 1 4.5u 1 4.501u {1-edges} 6u {1-edges} 6.001u 1
+ 7u 1 7.001u {1-edges} 8u {1-edges} 8.001u 1 10u 1)
ben en 0 v = v(vdd)*v(ens)
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* vd for the ramps and the dip (edges=0) and the EN edges (edges=1)
vdr vdr 0 pwl(0 {vlo} {t1} {vlo} {t1+1n} 0.01 {t1+1u} 0.01 {t1+1u+1n} -0.01 {t1+2u} -0.01)
vde vde 0 pwl(0 {vlo} 2u {vlo} 2.001u 0.01 3u 0.01 3.001u -0.01 4u -0.01 4.001u 0.01 5.5u 0.01
+ 5.501u {vlo} 7.5u {vlo} 7.501u 0.01 10u 0.01)
bvd vdn 0 v = edges*v(vde) + (1-edges)*v(vdr)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
btp tp 0 v = {vcm}
btn tn 0 v = {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save v(out) v(vdd) v(en) v(vdn) @m.xdut.xbias.xmss.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
set okall = 1
set omax = 0
* ---- four supply ramps and the dip ----
set trs = ( 100n 100n 10u 10u 1n )
set vls = ( -0.1 -0.01 -0.1 -0.01 -0.01 )
set dps = ( 0 0 0 0 1 )
foreach i 1 2 3 4 5
set tr = $trs[$i]
set vl = $vls[$i]
set dp = $dps[$i]
alterparam tramp=$tr
alterparam vlo=$vl
alterparam dip=$dp
alterparam edges=0
reset
let t1 = $tr + 1u + $dp*3.7u
let tstop = t1 + 2u
let tend = t1 - 5n
* TMAX stays at 2 ns: with 4 and 10 ns steps istart_ua read 0.008 and 0.23 uA at ff_hot (0.0002 uA
* at 2 ns), and the settled OUT levels moved by 10 to 20 mV
tran 2n $&tstop 0 2n
meas tran om max v(out) from=0 to=$&tend
let tchk1 = t1 + 1u
let tchk2 = t1 + 2u - 2n
meas tran oh find v(out) at=$&tchk1
meas tran ol find v(out) at=$&tchk2
let ok = (oh gt $&vhi)*(ol lt $&vlow)
echo "ramp $tr dip $dp vd $vl: out_max $&om high $&oh low $&ol ok $&ok"
if ok = 0
set okall = 0
end
if om gt $omax
set omax = "$&om"
end
end
* ---- EN edges ----
foreach vl -0.1 -0.01
alterparam tramp=1n
alterparam vlo=$vl
alterparam dip=0
alterparam edges=1
reset
tran 2n 10u 0 2n
meas tran oma max v(out) from=0 to=2u
meas tran omb max v(out) from=4.55u to=7.5u
meas tran oh1 find v(out) at=3u
meas tran ol1 find v(out) at=4u
meas tran ol2 find v(out) at=5u
meas tran oh2 find v(out) at=9.9u
* tw stays at the end of the run if OUT never rises (a dead bias): start_ok is then 0
let tw = 10u
meas tran tw when v(out)=$&vhalf rise=1 from=8u
let ok = (oh1 gt $&vhi)*(ol1 lt $&vlow)*(ol2 lt $&vlow)*(oh2 gt $&vhi)
let om = (oma gt omb)*oma + (oma le omb)*omb
echo "edges vd $vl: out_max $&om high $&oh1 low $&ol1 pd $&ol2 wake $&tw ok $&ok"
if ok = 0
set okall = 0
end
if om gt $omax
set omax = "$&om"
end
end
let t_wake_ns = (tw - 8u)*1e9
meas tran ist avg @m.xdut.xbias.xmss.msky130_fd_pr__nfet_01v8[id] from=9.5u to=10u
let istart_ua = abs(ist)*1e6
let out_max_v = $omax
let start_ok = $okall
print out_max_v start_ok t_wake_ns istart_ua
.endc
.end
