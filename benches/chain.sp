* chain: the lowest supply at which the whole comparator still trips right, against V_off
* The comparator in normal mode, EN tied to VDD, vd at +10 mV and then -10 mV behind 500 ohm.
* VDD falls from the corner's supply to 0.7 V in 50 mV steps, then in 5 mV steps between the
* last right point and the first wrong one. Each point is a fresh operating point (the sign-off's
* HSPICE compatibility), started from the point above it. The answer is that of a copy of
* zt_outbuf with VOK held at VDD, fed from the comparator's D, PDB and RDY through ideal
* voltage copies: OUT itself is held low by VOK below V_off, and the margin is about what the
* chain does there. A point is right when that copy is above 0.9 VDD at +10 mV and below
* 0.1 VDD at -10 mV. chain_min_v is the last right point of the worse polarity (the sweep's last
* point, 0.7 to 0.75 V, if a polarity never goes wrong).
* V_off comes from a zt_uvlo on a supply of its own in the same deck, its loop opened at OKB
* as in the uvlo bench (OKB held low: OK, RH in series), swept while the comparator's supply
* is held at 0 V, which keeps each point short: 10 mV steps from 0.9 V, then 1 mV steps around
* the crossing of its decision OK.
* uvlo_margin_mv = V_off - chain_min_v.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05 vd=0.01
.csparam vtop={vdd}
vdd  vdd  0 {vdd}
ben en 0 v = v(vdd)
vbuf vddb 0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
vsp sp 0 {vcm+vd/2}
vsn sn 0 {vcm-vd/2}
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2

* the chain's answer with VOK held high
ecd   cd   0 xdut.xch.d 0 1
ecpdb cpdb 0 xdut.pdb 0 1
ecrdy crdy 0 xdut.rdy 0 1
xcopy vdd 0 cd cpdb crdy vdd cout cnb zt_outbuf

* V_off
vsup vsup 0 {vdd}
xuvlo vsup 0 vsup uok zt_uvlo
xuvload vsup 0 vsup vsup vsup uok uout unb zt_outbuf
vokb xuvlo.okb 0 0
.control
set num_threads=1

* V_off: coarse, then fine around the crossing
alter vdd dc=0
dc vsup 0.9 1.7 0.01
let half = v(vsup)/2
meas dc voffc when v(xuvlo.ok)=half cross=1
let lo = voffc - 0.01
let hi = voffc + 0.01
alter vdd dc=0
dc vsup $&lo $&hi 0.001
let half = v(vsup)/2
meas dc voff when v(xuvlo.ok)=half cross=1
set s_voff = "$&voff"

* the chain at +10 and at -10 mV: the first wrong point of each falling sweep, by index
set s_min = 0
foreach vdiff 0.01 -0.01
alterparam vd=$vdiff
reset
dc vdd $&vtop 0.7 -0.05
let vv = v(vdd)
let wrong = (v(cout) lt 0.9*vv)
if $vdiff lt 0
let wrong = (v(cout) gt 0.1*vv)
end
let n = length(vv)
let first = n
let i = n - 1
while i ge 0
if wrong[i] gt 0.5
let first = i
end
let i = i - 1
end
if first eq 0
echo "Error: the comparator answers wrong at the corner's own supply (vd $vdiff)"
end
* a let vector lives in its sweep's plot: the answer is kept as a variable across sweeps
let vmin = vv[n-1]
if first lt n
let vmin = vv[first-1]
end
set s_v = "$&vmin"
if first lt n
let hi = vmin - 0.005
let lo = vv[first] + 0.005
dc vdd $&hi $&lo -0.005
let vv = v(vdd)
let wrong = (v(cout) lt 0.9*vv)
if $vdiff lt 0
let wrong = (v(cout) gt 0.1*vv)
end
let n = length(vv)
let first = n
let i = n - 1
while i ge 0
if wrong[i] gt 0.5
let first = i
end
let i = i - 1
end
if first gt 0
let vmin = vv[first-1]
set s_v = "$&vmin"
end
end
echo "vd $vdiff: last right point $s_v V"
let vmin = $s_v
if vmin gt $s_min
set s_min = "$s_v"
end
end

let uvlo_off_v = $s_voff
let chain_min_v = $s_min
let uvlo_margin_mv = (uvlo_off_v - chain_min_v)*1000
print uvlo_off_v chain_min_v uvlo_margin_mv
.endc
.end
