* ipd: supply current of zt_comp in power-down, from a transient
* Run 1: EN low from the start, 3 us. Run 2: EN high for 1 us, then low for 3 us. Each current
* is the mean of VDD's current over the last 0.5 us; ipd_ua is the larger.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05 enfirst=0
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 pwl(0 {enfirst*vdd} 1u {enfirst*vdd} 1.001u 0 4u 0)
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
vsp sp 0 {vcm+0.005}
vsn sn 0 {vcm-0.005}
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save i(vdd)
.control
set num_threads=1
tran 2n 4u 0 20n
let isup = -i(vdd)
meas tran i1 avg isup from=3.5u to=4u
set s_i1 = "$&i1"
alterparam enfirst=1
reset
tran 2n 4u 0 20n
let isup = -i(vdd)
meas tran i2 avg isup from=3.5u to=4u
let ipd_start_ua = $s_i1*1e6
let ipd_after_fall_ua = i2*1e6
let ipd_ua = (ipd_start_ua gt ipd_after_fall_ua)*ipd_start_ua + (ipd_start_ua le ipd_after_fall_ua)*ipd_after_fall_ua
print ipd_start_ua ipd_after_fall_ua ipd_ua
.endc
.end
