* hyst: hysteresis of the whole comparator at one code, from its rising and falling thresholds
* Normal mode, HYS1 HYS0 from the row, inputs behind 500 ohm. Under the sign-off's HSPICE
* compatibility every point of a DC sweep is a fresh operating point, so a sweep up and then down
* cannot follow the loop (the uvlo bench met this). The loop is opened at NB, the buffer's NAND4
* output that steers zt_hyst, which a bench source holds in one state: NB high (OUT low, current
* into O2P) for the rising threshold, NB low (OUT high, current into O2N) for the falling one.
* OUT itself is a Schmitt trigger on NB: coming from below it rises once NB falls to the
* Schmitt's lower threshold, and coming from above it falls once NB rises to the upper one. These
* two come first, from a 1 us transient of a spare zt_outbuf whose D ramps through the NAND4's
* threshold and back (NB read where its OUT crosses VDD/2), the servo off. Then a copy of
* zt_outbuf fed from the comparator's D gives NB as the NAND4 makes it, and a servo from that
* copy's NB back to vd lands each operating point where it meets the Schmitt's threshold of that
* direction. At code 00 the width is the Schmitt's own, referred to the input.
* vh_mv = vup_mv - vdn_mv, the total width; vc_mv the centre; nb_lo_v and nb_hi_v the Schmitt's.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.param vcm=1.05 hys1=0 hys0=1 nbhi=1 nbtrip=0.9 servo=0
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 {hys1*vdd}
vhys0 hys0 0 {hys0*vdd}
bvd vdn 0 v = {servo}*0.02*tanh((v(cnb) - {nbtrip})/0.02)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
bnb xdut.xch.nb 0 v = {nbhi}*v(vdd)

* the NAND4's answer: zt_outbuf's copy on D, every other input high
ecd cd 0 xdut.xch.d 0 1
xcopy vdd 0 cd vdd vdd vdd cout cnb zt_outbuf
* the copy's OUT held low: its Schmitt is bistable inside its band, and only its NB is read
vcout cout 0 0

* the Schmitt's thresholds: a spare zt_outbuf, D from 0.3 to 0.7 VDD and back
vds ds 0 pwl(0 {0.3*vdd} 0.5u {0.7*vdd} 1u {0.3*vdd})
xschmitt vdd 0 ds vdd vdd vdd sout snb zt_outbuf
.include benches/servo_start.spice
.nodeset v(cnb)={nbtrip} v(out)={(1-nbhi)*vdd}
.control
set num_threads=1

* Schmitt thresholds on NB
tran 1n 1u 0 1n
meas tran trise when v(sout)=$&vhalf rise=1
meas tran tfall when v(sout)=$&vhalf fall=1
meas tran nblo find v(snb) at=trise
meas tran nbhi find v(snb) at=tfall
let nb_lo_v = nblo
let nb_hi_v = nbhi
set s_lo = "$&nblo"
set s_hi = "$&nbhi"
print nb_lo_v nb_hi_v

* rising threshold: NB held high, the copy's NB servoed to the lower threshold
alterparam nbtrip=$s_lo
alterparam servo=1
reset
op
let vup = v(vdn)*1000
let eup = (v(cnb) - $s_lo)*1000
set s_up = "$&vup"
set s_eup = "$&eup"

* falling threshold: NB held low, the copy's NB servoed to the upper threshold
alterparam nbhi=0
alterparam nbtrip=$s_hi
reset
op
let vdn_mv = v(vdn)*1000
let edn = (v(cnb) - $s_hi)*1000

* the copy's NB more than 20 mV from its target means the servo did not close: the run is void
if abs($s_eup) gt 20
echo "Error: servo did not hold the copy's NB at the Schmitt's lower threshold"
end
if abs(edn) gt 20
echo "Error: servo did not hold the copy's NB at the Schmitt's upper threshold"
end
let vup_mv = $s_up
let vh_mv = vup_mv - vdn_mv
let vc_mv = (vup_mv + vdn_mv)/2
print vh_mv vup_mv vdn_mv vc_mv
.endc
.end
