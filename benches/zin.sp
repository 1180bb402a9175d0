* zin: real part of the impedance at each preamp gate, 1 MHz to 5 GHz, shunts included
* The comparator is whole and in normal mode. A stage-1 gate under test is fed its DC through an
* AC-open inductor from the source (its 500 ohm driver taken away) and probed with an AC current;
* the pair's other gate stays on its 500 ohm driver. Then each pair is driven differentially
* (currents in antiphase) and in common mode (in phase), both gates on inductors.
* The stage-2 gates (O1P, O1N inside the preamp) are probed in place, stage 1 driving them, as
* in the product; the same four drives apply there.
* re_min_ohm: the least real part over every probe and frequency.
* shunt_margin (review FC-5): the stage-1 shunt's conductance over the largest negative conductance
* of the gates without it. The extracted core keeps its shunts, so the deck carries a replica of
* the shunt network beside the comparator (RSH1A, RSH1B: res_high_po 0.69 x 8 to a mid node, CM1:
* cap_mim_m3_1 22 x 22 from it, as in the zt_preamp sheet), at the gates' DC level and driven as
* the gates are, and subtracts its admittance from each gate's: in the differential drive (the mid
* node is an AC ground: each gate's shunt is one RSH1) and in the common-mode drive (each gate sees
* RSH1 in series with half of CM1). gsh_us is the replica's conductance at 1 MHz (1/RSH1); gneg_us
* the most negative remainder over 1 MHz to 5 GHz with its sign turned (positive where a gate's
* conductance without the shunt goes negative), at fneg_mhz; gneg_dm_us and gneg_cm_us the same
* for each drive; shunt_margin = gsh_us/gneg_us (capped at 1000 where the gates have no negative
* conductance). Row shunt_margin: at least 3 (review FC-5). The single-gate drives are left
* out: there the other gate's own admittance sits in the shunt's path, which a replica can't
* hold. Checked against copies of the extracted netlist with RSH1A and RSH1B deleted (before the
* resize, at L 25): differential -1.45 uS at 130 MHz (ff_cold, Vcm 1.2 V), and common mode
* -61 uS at 246 MHz with the flow's zt_ctrl (ff_cold, Vcm 0.9 V), as the subtraction gives.
* For the datasheet's plot the deck echoes, at ten points a decade, the least real part over the
* eight probes as lines 'curve zin f_hz=F re_ohm=R'.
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
vcmv cm 0 {vcm}
* drivers: 500 ohm (switched out by alter) and DC-feeding inductors
rdp cm inp 500
rdn cm inn 500
lp cm inp 1
ln cm inn 1
vtp tp 0 {vcm}
vtn tn 0 {vcm}
* AC probes (one ampere at the chosen gates)
ip 0 xdut.xch.gp dc 0 ac 0
in 0 xdut.xch.gn dc 0 ac 0
iop 0 xdut.xch.xpre.o1p dc 0 ac 0
ion 0 xdut.xch.xpre.o1n dc 0 ac 0
* replica of the stage-1 shunt network, driven by its own AC sources, apart from the comparator
vrp rp 0 dc {vcm} ac 0
vrn rn 0 dc {vcm} ac 0
xrsa rm rp 0 sky130_fd_pr__res_high_po W=0.69 L=8 mult=1 m=1
xrsb rm rn 0 sky130_fd_pr__res_high_po W=0.69 L=8 mult=1 m=1
xcm rm 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
.control
set num_threads=1
op
* stage 1: GP alone
alter rdp resistance=1e12
alter @ip[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.gp))
meas ac re_gp_ohm min z
set s_re_gp_ohm = "$&re_gp_ohm"
set p_gp = $curplot
* GN alone
alter rdp resistance=500
alter rdn resistance=1e12
alter @ip[acmag]=0
alter @in[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.gn))
meas ac re_gn_ohm min z
set s_re_gn_ohm = "$&re_gn_ohm"
set p_gn = $curplot
* differential: half the impedance between the gates
alter rdp resistance=1e12
alter @ip[acmag]=1
alter @in[acphase]=180
alter @vrp[acmag]=1
alter @vrn[acmag]=1
alter @vrn[acphase]=180
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.gp) - v(xdut.xch.gn))/2
meas ac re_dm_ohm min z
let gsh = real(-i(vrp))
let grest = real(2/(v(xdut.xch.gp) - v(xdut.xch.gn))) - gsh
set s_re_dm_ohm = "$&re_dm_ohm"
set p_dm = $curplot
* common mode: each gate's impedance with both driven in phase
alter @in[acphase]=0
alter @vrn[acphase]=0
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.gp))
meas ac re_cm1_ohm min z
let gsh = real(-i(vrp))
let grest = real(1/v(xdut.xch.gp)) - gsh
set s_re_cm1_ohm = "$&re_cm1_ohm"
set p_cm1 = $curplot
alter rdp resistance=500
alter rdn resistance=500
alter @ip[acmag]=0
alter @in[acmag]=0
alter @vrp[acmag]=0
alter @vrn[acmag]=0
* stage 2 gates, in place
alter @iop[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.xpre.o1p))
meas ac re_o1p_ohm min z
set s_re_o1p_ohm = "$&re_o1p_ohm"
set p_o1p = $curplot
alter @iop[acmag]=0
alter @ion[acmag]=1
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.xpre.o1n))
meas ac re_o1n_ohm min z
set s_re_o1n_ohm = "$&re_o1n_ohm"
set p_o1n = $curplot
alter @iop[acmag]=1
alter @ion[acphase]=180
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.xpre.o1p) - v(xdut.xch.xpre.o1n))/2
meas ac re_o1dm_ohm min z
set s_re_o1dm_ohm = "$&re_o1dm_ohm"
set p_o1dm = $curplot
alter @ion[acphase]=0
ac dec 40 1e6 5e9
let z = real(v(xdut.xch.xpre.o1p))
meas ac re_o1cm_ohm min z
set s_re_o1cm_ohm = "$&re_o1cm_ohm"
set p_o1cm = $curplot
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
* the shunt's margin: the largest negative remainder of the two drives, and where
let fc = real({$p_dm}.frequency)
let nc = length(fc)
let gsh_us = {$p_dm}.gsh[0]*1e6
let gneg_dm_us = -vecmin({$p_dm}.grest)*1e6
let gneg_cm_us = -vecmin({$p_cm1}.grest)*1e6
let gneg_us = gneg_dm_us
let gw = {$p_dm}.grest
if gneg_cm_us > gneg_dm_us
  let gneg_us = gneg_cm_us
  let gw = {$p_cm1}.grest
end
let kc = 0
let fneg_mhz = fc[0]/1e6
while kc < nc
  if -gw[kc]*1e6 >= gneg_us
    let fneg_mhz = fc[kc]/1e6
  end
  let kc = kc + 1
end
print gsh_us gneg_dm_us gneg_cm_us gneg_us fneg_mhz
* With no negative conductance (or less than a thousandth of the shunt's) the margin is
* unbounded: it is printed as the cap, 1000, and the deck says so.
if gneg_us > gsh_us/1000
  let shunt_margin = gsh_us/gneg_us
else
  echo shunt no negative conductance: shunt_margin printed as its cap, 1000
  let shunt_margin = 1000
end
print shunt_margin
* the curve: the least real part over the eight probes, every fourth point (40 a decade) and the last
let zl = {$p_gp}.z
let zl = (zl + {$p_gn}.z - abs(zl - {$p_gn}.z))/2
let zl = (zl + {$p_dm}.z - abs(zl - {$p_dm}.z))/2
let zl = (zl + {$p_cm1}.z - abs(zl - {$p_cm1}.z))/2
let zl = (zl + {$p_o1p}.z - abs(zl - {$p_o1p}.z))/2
let zl = (zl + {$p_o1n}.z - abs(zl - {$p_o1n}.z))/2
let zl = (zl + {$p_o1dm}.z - abs(zl - {$p_o1dm}.z))/2
let zl = (zl + {$p_o1cm}.z - abs(zl - {$p_o1cm}.z))/2
let kc = 0
while kc < nc
  let fk = fc[kc]
  let rk = zl[kc]
  echo curve zin f_hz=$&fk re_ohm=$&rk
  let kc = kc + 4
end
if kc - 4 < nc - 1
  let fk = fc[nc - 1]
  let rk = zl[nc - 1]
  echo curve zin f_hz=$&fk re_ohm=$&rk
end
.endc
.end
