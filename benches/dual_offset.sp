* dual_offset: the OC channel's trip point in zt_dual, normal mode, both channels on
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_dual.spice
.param vcm=1.05
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
venoc enoc 0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* servo on the OC channel's NB, both Schmitt outputs held low, as in dual_tpd
bvd vdn 0 v = 0.01*tanh((v(xdut.xoc.nb) - v(vdd)/2)/0.01)
rhz out 0 1
rho xdut.ocx 0 1
bop sop 0 v = {vcm} + v(vdn)/2
bon son 0 v = {vcm} - v(vdn)/2
rop sop ocp 500
ron son ocn 500
* ZCD at -50 mV
bp sp 0 v = {vcm} - 0.025
bn sn 0 v = {vcm} + 0.025
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out ocp ocn enoc ocout ready zt_dual
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
xlocl ocout 0 0 vddb vddb loadoc sky130_fd_sc_hd__buf_2
.save v(vdn) v(xdut.xoc.nb) v(vdd) v(xdut.tailoc)
.include benches/dual_start.spice
.control
set num_threads=1
op
let oc_vos_mv = v(vdn)*1000
let nb_err_mv = (v(xdut.xoc.nb) - v(vdd)/2)*1000
* NB more than 20 mV from VDD/2 means the loop did not close: the run is void
if abs(nb_err_mv) gt 20
echo "Error: servo did not hold the OC channel's NB at VDD/2"
end
* the tail switch's drop
let tail_mv = v(xdut.tailoc)*1000
print oc_vos_mv nb_err_mv tail_mv
.endc
.end
