* hyst: hysteresis of the whole comparator at one code, from its rising and falling thresholds
* Normal mode, HYS1 HYS0 from the row, inputs behind 500 ohm. Under the sign-off's HSPICE
* compatibility every point of a DC sweep is a fresh operating point, so a sweep up and then down
* cannot follow the loop (the uvlo bench met this). The loop is opened at NB, the buffer's NAND4
* output that steers zt_hyst, which a bench source holds in one state: NB high (OUT low, current
* into O2P) gives the rising threshold, NB low (OUT high, current into O2N) the falling one.
* NB also drives OUT, so the answer is read from a copy of zt_outbuf fed from D, and a servo from
* that copy back to vd (as in the offset bench) lands each operating point on its threshold.
* vh_mv = vup_mv - vdn_mv, the total width; vc_mv the centre.
.include spice/zt_ctrl.spice
.include spice/zt_comp.spice
.param vcm=1.05 hys1=0 hys0=1 nbhi=1
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 {hys1*vdd}
vhys0 hys0 0 {hys0*vdd}
bvd vdn 0 v = 0.02*tanh((v(vdd)/2 - v(cout))/0.02)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
bnb xdut.nb 0 v = {nbhi}*v(vdd)

* the answer: zt_outbuf's copy on D, every other input high
ecd cd 0 xdut.d 0 1
xcopy vdd 0 cd vdd vdd vdd cout cnb zt_outbuf
.include benches/servo_start.spice
.nodeset v(cout)={vdd/2}
.control
set num_threads=1

* rising threshold: NB high
op
let vup = v(vdn)*1000
let eup = (v(cout) - $&vhalf)*1000
set s_up = "$&vup"
set s_eup = "$&eup"

* falling threshold: NB low
alterparam nbhi=0
reset
op
let vdn_mv = v(vdn)*1000
let edn = (v(cout) - $&vhalf)*1000

* a copy more than 20 mV from VDD/2 means the servo did not close: the run is void
if abs($s_eup) gt 20
echo "Error: servo did not hold the copy at VDD/2 (NB high)"
end
if abs(edn) gt 20
echo "Error: servo did not hold the copy at VDD/2 (NB low)"
end
let vup_mv = $s_up
let vh_mv = vup_mv - vdn_mv
let vc_mv = (vup_mv + vdn_mv)/2
print vh_mv vup_mv vdn_mv vc_mv
.endc
.end
