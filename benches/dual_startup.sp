* dual_startup: OUT, OCOUT and READY through supply ramps, a brown-out dip and EN and ENOC edges
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_dual.spice
.param vcm=1.05 run=0
* run 0: VDD from 0 in 100 ns; 1: in 10 us; 2: a dip to 1.0 V for 2 us; 3: EN and ENOC edges
.param edges={run==3} dip={run==2} steady={run>=2}
.param tramp={run==1 ? 10u : 100n}
.param t2={run==3 ? 3u : tramp + 2u + dip*3u}
.param tstop={run==3 ? 6.5u : t2 + 0.5u}
.param a0={run==2 ? 0 : 1}
.csparam vhalf={vdd/2}
.csparam vhi={0.9*vdd}
.csparam vlow={0.1*vdd}
.csparam t2={t2}
.csparam tstop={tstop}
.csparam run={run}
* supply, EN and ENOC
vdd  vdd  0 pwl(0 {steady*vdd} {tramp} {vdd} {tramp+0.9u} {vdd} {tramp+1u} {vdd-dip*(vdd-1)}
+ {tramp+3u} {vdd-dip*(vdd-1)} {tramp+3.1u} {vdd})
vbuf vddb 0 {vdd}
vens ens 0 pwl(0 {1-edges} 0.5u {1-edges} 0.501u 1 6u 1 6.001u {1-edges})
ben en 0 v = v(vdd)*v(ens)
venocs enocs 0 pwl(0 1 4u 1 4.001u {1-edges} 5u {1-edges} 5.001u 1)
benoc enoc 0 v = v(vdd)*v(enocs)
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* The ZCD steps to +10 mV as soon as READY rises, so the chain must trip right when READY claims
* it. The OC channel holds -10 mV (no overcurrent) to show whether OCOUT is forced high; from t2
* the two swap for 0.5 us.
varm arm 0 pwl(0 {a0} 1.3u {a0} 1.301u 1 {t2-0.1u} 1 {t2-0.1u+1n} 0)
bvz vz 0 v = -0.01 + 0.02*v(arm)*(0.5 + 0.5*tanh((v(ready) - {vdd/2})/0.02))
vvo vo 0 pwl(0 -0.01 {t2} -0.01 {t2+1n} 0.01 {t2+0.5u} 0.01 {t2+0.5u+1n} -0.01 20u -0.01)
bp sp 0 v = {vcm} + v(vz)/2
bn sn 0 v = {vcm} - v(vz)/2
rsp sp inp 500
rsn sn inn 500
bop sop 0 v = {vcm} + v(vo)/2
bon son 0 v = {vcm} - v(vo)/2
rop sop ocp 500
ron son ocn 500
btp tp 0 v = {vcm}
btn tn 0 v = {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out ocp ocn enoc ocout ready zt_dual
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
xlocl ocout 0 0 vddb vddb loadoc sky130_fd_sc_hd__buf_2
.save v(out) v(ocout) v(ready) v(vdd) v(vz) v(en) v(enoc) v(xdut.ocwoke)
.control
set num_threads=1
* TMAX 2 ns, as in the startup bench
tran 2n $&tstop 0 2n
let ok = 1

* READY's rise that arms the ZCD, and where the not-ready window starts
let t0 = 0
if $&run eq 2
  let t0 = 0
  meas tran t0 when v(ready)=$&vhalf fall=1 from=1u
  if t0 eq 0
    echo "Error: READY did not fall in the dip"
    let ok = 0
  end
end
let ta = 0
if $&run eq 2
  let ta = 1.3u
end
let tr = 0
meas tran tr when v(ready)=$&vhalf rise=1 from=$&ta
if (tr eq 0) | (tr gt $&t2 - 50n)
  echo "Error: READY did not rise before t2"
  let ok = 0
  let tr = $&t2 - 50n
end
* not ready: up to 5 ns before READY's rise (the outputs answer with READY, a gate's delay apart)
let tw = tr - 5n
let drop = v(vdd) - v(ocout)
meas tran om max v(out) from=$&t0 to=$&tw
meas tran od max drop from=$&t0 to=$&tw
meas tran rm max v(ready) from=$&t0 to=$&tw

* the chain at READY's rise: OUT up, OCOUT down
let tzo = 0
let too = 0
let tq = tr - 20n
meas tran tzo when v(out)=$&vhalf rise=1 from=$&tq
meas tran too when v(ocout)=$&vhalf fall=1 from=$&tq
if (tzo eq 0) | (too eq 0)
  echo "Error: OUT or OCOUT did not answer READY"
  let ok = 0
end
let dz = (tzo - tr)*1e9
let dc = (too - tr)*1e9
let rt = (dz gt dc)*dz + (dz le dc)*dc
echo "READY at $&tr s: OUT after $&dz ns, OCOUT after $&dc ns"

* settled answers before and after t2
let tb = $&t2 - 0.105u
let tc = $&t2 + 0.45u
meas tran oh find v(out) at=$&tb
meas tran cl find v(ocout) at=$&tb
meas tran ol find v(out) at=$&tc
meas tran ch find v(ocout) at=$&tc
let ok = ok*(oh gt $&vhi)*(cl lt $&vlow)*(ol lt $&vlow)*(ch gt $&vhi)
echo "at t2: OUT $&oh, OCOUT $&cl; after t2: OUT $&ol, OCOUT $&ch"

* run 3: ENOC low (OCOUT forced high), the OC channel waking again, EN low
if $&run eq 3
  meas tran cl2 find v(ocout) at=3.95u
  meas tran rl find v(ready) at=5.02u
  let tr2 = 0
  meas tran tr2 when v(ready)=$&vhalf rise=1 from=5.02u
  if tr2 eq 0
    echo "Error: READY did not rise after the OC channel woke"
    let ok = 0
    let tr2 = 5.99u
  end
  let tw2 = tr2 - 5n
  meas tran od2 max drop from=4.005u to=$&tw2
  meas tran rm2 max v(ready) from=5.02u to=$&tw2
  meas tran od3 max drop from=6.005u to=6.5u
  meas tran om3 max v(out) from=6.005u to=6.5u
  let too2 = 0
  let tq2 = tr2 - 20n
  meas tran too2 when v(ocout)=$&vhalf fall=1 from=$&tq2
  let dc2 = (too2 - tr2)*1e9
  if too2 eq 0
    let dc2 = 1000
  end
  echo "ENOC: READY low $&rl at 5.02 us, again at $&tr2 s, OCOUT after $&dc2 ns"
  let ok = ok*(cl2 lt $&vlow)*(rl lt $&vlow)
  let od = (od gt od2)*od + (od le od2)*od2
  let od = (od gt od3)*od + (od le od3)*od3
  let om = (om gt om3)*om + (om le om3)*om3
  let rm = (rm gt rm2)*rm + (rm le rm2)*rm2
  let rt = (rt gt dc2)*rt + (rt le dc2)*dc2
end

* figures over the not-ready windows (in run 3 also ENOC low and the OC channel waking)
let out_max_v = om
let ready_max_v = rm
let ocout_drop_v = od
let ready_trip_ns = rt
let start_ok = ok
print out_max_v ready_max_v ocout_drop_v ready_trip_ns start_ok
.endc
.end
