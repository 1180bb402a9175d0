* zin: real part of the impedance at each preamp gate, 1 MHz to 5 GHz, shunts included
* The comparator is whole and in normal mode. A stage-1 gate under test is fed its DC through an
* AC-open inductor from the source (its 500 ohm driver taken away) and probed with an AC current;
* the pair's other gate stays on its 500 ohm driver. Then each pair is driven differentially
* (currents in antiphase) and in common mode (in phase), both gates on inductors.
* The stage-2 gates (O1P, O1N inside the preamp) are probed in place, stage 1 driving them, as
* in the product; the same four drives apply there.
* re_min_ohm: the least real part over every probe and frequency.
.include spice/zt_ctrl.spice
.include spice/zt_comp.spice
.param vcm=1.05
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vcmv cm 0 {vcm}
* drivers: 500 ohm (switched out by alter) and DC-feeding inductors
rdp cm inp 500
rdn cm inn 500
lp cm inp 1
ln cm inn 1
vtp tp 0 {vcm}
vtn tn 0 {vcm}
* AC probes (one ampere at the chosen gates)
ip 0 xdut.gp dc 0 ac 0
in 0 xdut.gn dc 0 ac 0
iop 0 xdut.xpre.o1p dc 0 ac 0
ion 0 xdut.xpre.o1n dc 0 ac 0
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.control
set num_threads=1
op
* stage 1: GP alone
alter rdp resistance=1e12
alter @ip[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.gp))
meas ac re_gp_ohm min z
set s_re_gp_ohm = "$&re_gp_ohm"
* GN alone
alter rdp resistance=500
alter rdn resistance=1e12
alter @ip[acmag]=0
alter @in[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.gn))
meas ac re_gn_ohm min z
set s_re_gn_ohm = "$&re_gn_ohm"
* differential: half the impedance between the gates
alter rdp resistance=1e12
alter @ip[acmag]=1
alter @in[acphase]=180
ac dec 40 1e6 5e9
let z = real(v(xdut.gp) - v(xdut.gn))/2
meas ac re_dm_ohm min z
set s_re_dm_ohm = "$&re_dm_ohm"
* common mode: each gate's impedance with both driven in phase
alter @in[acphase]=0
ac dec 40 1e6 5e9
let z = real(v(xdut.gp))
meas ac re_cm1_ohm min z
set s_re_cm1_ohm = "$&re_cm1_ohm"
alter rdp resistance=500
alter rdn resistance=500
alter @ip[acmag]=0
alter @in[acmag]=0
* stage 2 gates, in place
alter @iop[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.xpre.o1p))
meas ac re_o1p_ohm min z
set s_re_o1p_ohm = "$&re_o1p_ohm"
alter @iop[acmag]=0
alter @ion[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.xpre.o1n))
meas ac re_o1n_ohm min z
set s_re_o1n_ohm = "$&re_o1n_ohm"
alter @iop[acmag]=1
alter @ion[acphase]=180
ac dec 40 1e6 5e9
let z = real(v(xdut.xpre.o1p) - v(xdut.xpre.o1n))/2
meas ac re_o1dm_ohm min z
set s_re_o1dm_ohm = "$&re_o1dm_ohm"
alter @ion[acphase]=0
ac dec 40 1e6 5e9
let z = real(v(xdut.xpre.o1p))
meas ac re_o1cm_ohm min z
set s_re_o1cm_ohm = "$&re_o1cm_ohm"
let zset = vector(8)
let zset[0] = $s_re_gp_ohm
let zset[1] = $s_re_gn_ohm
let zset[2] = $s_re_dm_ohm
let zset[3] = $s_re_cm1_ohm
let zset[4] = $s_re_o1p_ohm
let zset[5] = $s_re_o1n_ohm
let zset[6] = $s_re_o1dm_ohm
let zset[7] = $s_re_o1cm_ohm
let zcm = vector(2)
let zcm[0] = $s_re_cm1_ohm
let zcm[1] = $s_re_o1cm_ohm
let re_cm_ohm = vecmin(zcm)
let re_min_ohm = vecmin(zset)
print re_cm_ohm re_min_ohm
.endc
.end
