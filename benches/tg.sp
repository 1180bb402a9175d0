* tg: on-resistance of the four input transmission gates of zt_testmux over 0.9 to 1.2 V
* zt_testmux alone. 10 uA is drawn through the gate under test while its input sweeps 0.9 to
* 1.2 V; Ron = (V(in) - V(out)) / 10 uA. Normal mode (TSEL low): INP->GP, INN->GN. Test mode
* (TSEL high): TP->GP, TN->GN. ron_ohm is the largest over all four and the sweep.
.param vsel=0
vdd vdd 0 {vdd}
vts  tsel  0 {vsel*vdd}
vtsb tselb 0 {(1-vsel)*vdd}
vae  aen   0 0
vaeb aenb  0 {vdd}
* the input under test and the other inputs of the same gate node at the same DC level
vinp inp 0 {1.05}
vinn inn 0 {1.05}
vtp  tp  0 {1.05}
vtn  tn  0 {1.05}
igp gp 0 10u
ign gn 0 10u
vo2p o2p 0 1.3
vo2n o2n 0 1.3
xdut vdd 0 inp inn tp tn gp gn o2p o2n atp atn tsel tselb aen aenb zt_testmux
ratp atp 0 1meg
ratn atn 0 1meg
.control
set num_threads=1
* normal mode: INP and INN swept together (TP, TN held, their gates off)
dc vinp 0.9 1.2 0.005
let rp = (v(inp) - v(gp))/10u
meas dc r_inp_ohm max rp
set s_a = "$&r_inp_ohm"
dc vinn 0.9 1.2 0.005
let rn = (v(inn) - v(gn))/10u
meas dc r_inn_ohm max rn
set s_b = "$&r_inn_ohm"
alterparam vsel=1
reset
dc vtp 0.9 1.2 0.005
let rp = (v(tp) - v(gp))/10u
meas dc r_tp_ohm max rp
set s_c = "$&r_tp_ohm"
dc vtn 0.9 1.2 0.005
let rn = (v(tn) - v(gn))/10u
meas dc r_tn_ohm max rn
let zset = vector(4)
let zset[0] = $s_a
let zset[1] = $s_b
let zset[2] = $s_c
let zset[3] = r_tn_ohm
let ron_ohm = vecmax(zset)
print ron_ohm
.endc
.end
