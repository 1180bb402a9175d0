* offset: trip point of the whole comparator, signed, normal mode
* A servo in the bench closes the loop from OUT back to vd (slope 1, limited to +-10 mV by a tanh),
* so one operating point lands on the trip point: vd where OUT sits at VDD/2, within a few
* microvolts. The comparator's own gain keeps OUT within a few millivolts of VDD/2.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
bvd vdn 0 v = 0.01*tanh((v(vdd)/2 - v(out))/0.01)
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
let vos_mv = v(vdn)*1000
let out_err_mv = (v(out) - $&vhalf)*1000
* OUT more than 20 mV from VDD/2 means the loop did not close: the run is void
if abs(out_err_mv) gt 20
echo "Error: servo did not hold OUT at VDD/2"
end
print vos_mv out_err_mv
.endc
.end
