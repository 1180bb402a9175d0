* offset: trip point of the whole comparator, signed, normal mode
* A servo in the bench closes the loop from OUT back to vd (slope 1, limited to +-10 mV by a tanh),
* so one operating point lands on the trip point: vd where OUT sits at VDD/2, within a few
* microvolts. The comparator's own gain keeps OUT within a few millivolts of VDD/2.
.include spice/zt_ctrl.spice
.include spice/zt_comp.spice
.param vcm=1.05
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
bvd vdn 0 v = 0.01*tanh((v(vdd)/2 - v(out))/0.01)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.save v(out) v(vdn)
* starting point for the operating point, from a nominal run at ss_cold (1.05 V): without it the
* loop's first operating point needed source stepping at ss_cold, or failed
.nodeset v(xdut.vbn)=0.74 v(xdut.xbias.vpg)=0.63 v(xdut.xbias.nr)=0.05 v(xdut.xbias.rx)=0.37
+ v(xdut.rdy)={vdd} v(xdut.d)=0.72 v(xdut.o2p)=1.335 v(xdut.o2n)=1.335 v(xdut.xpre.o1p)=1.38
+ v(xdut.xpre.o1n)=1.38 v(xdut.xd2s.t)=0.6 v(xdut.xd2s.a)=0.79 v(xdut.xd2s.b)=0.79
+ v(xdut.xd2s.c)=0.87 v(out)={vdd/2} v(vdn)=0
.control
set num_threads=1
op
let vos_mv = v(vdn)*1000
let out_err_mv = (v(out) - $&vhalf)*1000
* OUT more than 20 mV from VDD/2 means the loop did not close: the run is void
if abs(out_err_mv) gt 20
echo "Error: servo did not hold OUT at VDD/2"
end
print vos_mv out_err_mv
.endc
.end
