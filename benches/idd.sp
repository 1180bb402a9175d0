* idd: supply current of zt_comp, enabled, normal mode, from a transient
* vd = -50 mV (OUT low) for 2 us, then +50 mV (OUT high) for 2 us; each current is the mean
* over the last 0.5 us of its half. idd_ua is the larger. ibuf_ua is zt_outbuf's own share:
* the sum of its four pull-up currents (each drawn from VDD), the larger of the two states.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
vd vdn 0 pwl(0 -0.05 2u -0.05 2.0002u 0.05 4u 0.05)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save v(out) i(vdd) @m.xdut.xch.xbuf.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xch.xbuf.xmp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xch.xbuf.xmp3.msky130_fd_pr__pfet_01v8[id] @m.xdut.xch.xbuf.xmp4.msky130_fd_pr__pfet_01v8[id]
.control
set num_threads=1
* TMAX stays at 1 ns: with 2 and 10 ns steps ibuf_ua read 0.67 and 10.6 uA at ff_hot (0.82 uA at
* 1 ns), so the buffer's settled current depends on the step
tran 1n 4u 0 1n
let ib = abs(@m.xdut.xch.xbuf.xmp1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xch.xbuf.xmp2.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xdut.xch.xbuf.xmp3.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xch.xbuf.xmp4.msky130_fd_pr__pfet_01v8[id])
let isup = -i(vdd)
meas tran ilo avg isup from=1.5u to=2u
meas tran ihi avg isup from=3.5u to=4u
meas tran blo avg ib from=1.5u to=2u
meas tran bhi avg ib from=3.5u to=4u
meas tran outlo avg v(out) from=1.5u to=2u
meas tran outhi avg v(out) from=3.5u to=4u
let idd_low_ua = ilo*1e6
let idd_high_ua = ihi*1e6
let idd_ua = (ilo gt ihi)*ilo*1e6 + (ilo le ihi)*ihi*1e6
let ibuf_ua = (blo gt bhi)*blo*1e6 + (blo le bhi)*bhi*1e6
print idd_low_ua idd_high_ua idd_ua ibuf_ua outlo outhi
.endc
.end
