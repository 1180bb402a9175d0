* offset: trip point of the whole comparator, signed, from a DC sweep of vd (normal mode)
* vd sweeps coarse (1 mV steps over +-30 mV), then fine (30 uV over +-1.2 mV) around the first
* crossing; vos_mv is vd where OUT crosses VDD/2. Under mismatch each run is one sample.
.include spice/zt_ctrl.spice
.include spice/zt_comp.spice
.param vcm=1.05
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vd vdn 0 dc 0
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.control
set num_threads=1
dc vd -0.03 0.03 0.001
meas dc vt0 when v(out)=$&vhalf cross=1
let lo = vt0 - 0.0012
let hi = vt0 + 0.0012
dc vd $&lo $&hi 0.00003
meas dc vt1 when v(out)=$&vhalf cross=1
let vos_mv = vt1*1000
print vos_mv
.endc
.end
