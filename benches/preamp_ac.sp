* preamp_ac: two-stage preamp response inside zt_comp, normal mode
* Differential AC source behind 500 ohm a side, through the input TGs, to O2P-O2N; the preamp is
* loaded by zt_d2s as in the product. gain_db at 1 MHz, bw_mhz where the response is 3 dB below
* that, peak_db above it; fin_mhz: where GP-GN (the input pole: source and TG against C_in) is
* 3 dB below its own 1 MHz value.
.include spice/zt_ctrl.spice
.include spice/zt_comp.spice
.param vcm=1.05
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vd vdn 0 dc 0 ac 1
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
op
ac dec 50 100k 10g
let h = db(v(xdut.o2p) - v(xdut.o2n))
let hin = db(v(xdut.gp) - v(xdut.gn))
meas ac gain_db find h at=1e6
meas ac hmax max h
let lim = gain_db - 3
meas ac fbw when h=lim fall=last
let bw_mhz = fbw/1e6
let peak_db = hmax - gain_db
meas ac gin find hin at=1e6
let limin = gin - 3
meas ac fin when hin=limin fall=1
let fin_mhz = fin/1e6
print bw_mhz peak_db fin_mhz
.endc
.end
