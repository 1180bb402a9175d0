* core_ac: the drawn preamp core zt_preamp alone, O2P-O2N over GP-GN
* GP and GN come from ideal sources at vcm (1 V of differential AC, half on each gate, in
* antiphase). VBN comes from an ideal 20 uA into a diode-connected nfet_01v8 7.5/0.5, the
* reference unit of zt_bias, so each tail unit mirrors it 1:1 as in the comparator. O2P and O2N
* carry no load here: the comparator's preamp_ac row judges the core loaded by zt_d2s behind the
* test mux. gain_db at 1 MHz; bw_mhz where the response is 3 dB below it.
.param vcm=1.05
vdd vdd 0 {vdd}
vd vdn 0 dc 0 ac 1
bp gp 0 v = {vcm} + v(vdn)/2
bn gn 0 v = {vcm} - v(vdn)/2
ib vdd vbn 20u
xmb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xdut vdd 0 gp gn vbn o2p o2n 0 zt_preamp
.control
set num_threads=1
op
ac dec 50 100k 10g
let h = db(v(o2p) - v(o2n))
meas ac gain_db find h at=1e6
let lim = gain_db - 3
meas ac fbw when h=lim fall=last
let bw_mhz = fbw/1e6
print gain_db bw_mhz
.endc
.end
