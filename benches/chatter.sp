* chatter: OUT's edges on a slow noisy crossing, at code 01 and at code 00
* Normal mode, inputs behind 500 ohm (noiseless), OUT into a buf_2. First .noise gives the
* comparator's input-referred noise vn (1 kHz to 500 MHz, as the noise bench). Then, at each
* code, the band: zt_hyst's two switch gates are held (1 ohm) in one state and then the other,
* and a servo that holds the NB of a copy of zt_outbuf on D at VDD/2 finds the rising and the
* falling threshold (as in tpd_hys). Holding the gates and not NB keeps the band right whatever drives zt_hyst. At code 00
* the band is the trip point (the gates held with no current made the operating point fail at
* fs, 1.98 V, -40 C).
* The transient frees the gates (1 Tohm) and ramps vd at 0.01 mV/ns from 5 vn below the falling
* threshold to 5 vn above the rising one and back, with white noise added from
* benches/chatter_noise.spice (unit sigma, one sample a nanosecond, fixed seed). The PWL
* interpolates between samples, which leaves 2/3 of their variance, so the samples are scaled
* by vn*sqrt(3/2) and the noise waveform's rms is vn.
* edges_up and edges_down count OUT's crossings of VDD/2 on the way up and on the way down at
* code 01; edges_off_up and edges_off_down the same at code 00. Lines 'curve chatter01 ...' and
* 'curve chatter00 ...' give vd and OUT at each nanosecond for the datasheet's plot.
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.include benches/chatter_noise.spice
.param vcm=1.05 hys0=1 gpon=1 rhold=1 servo=1 v0=0 v1=0 t1=100n t2=200n sig=0
.csparam vhalf={vdd/2}
vdd  vdd  0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 {hys0*vdd}
vd vdp 0 dc 0 ac 1 pwl(0 {v0} 5n {v0} {t1} {v1} {t2} {v0})
bvd vdn 0 v = servo*0.02*tanh((v(cnb) - v(vdd)/2)/0.02) + (1 - servo)*(v(vdp) + {sig}*v(nz))
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500 noisy=0
rsn sn inn 500 noisy=0
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out zt_comp
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2

* the switch gates held for the band
bgp gph 0 v = {gpon}*v(vdd)
bgn gnh 0 v = {1-gpon}*v(vdd)
rgp gph xdut.xch.xhyst.gp {rhold}
rgn gnh xdut.xch.xhyst.gn {rhold}
ecd cd 0 xdut.xch.d 0 1
xcopy vdd 0 cd vdd vdd vdd cout cnb zt_outbuf
* the copy's OUT held low: its Schmitt is bistable inside its band, and only its NB is read
vcout cout 0 0
.include benches/servo_start.spice
.nodeset v(cnb)={vdd/2}
.control
set num_threads=1

* input-referred noise at code 00
alterparam hys0=0
alterparam servo=0
alterparam rhold=1e12
reset
noise v(xdut.xch.o2p,xdut.xch.o2n) vd dec 20 1k 502meg
setplot noise2
let vn = inoise_total
set s_vn = "$&vn"
let vn_uvrms = vn*1e6
print vn_uvrms
save v(out) v(vdn)

foreach code 1 0
  * band: rising threshold with GP held high, falling with GN held high; at code 00 no current
  * flows and the band is the trip point, from one operating point with the gates free
  alterparam hys0=$code
  alterparam servo=1
  alterparam rhold=1
  alterparam gpon=1
  if $code eq 0
    alterparam rhold=1e12
  end
  reset
  op
  let vu = v(vdn)
  set s_up = "$&vu"
  set s_dw = "$&vu"
  if $code eq 1
    alterparam gpon=0
    reset
    op
    let vw = v(vdn)
    set s_dw = "$&vw"
  end
  let vw = $s_dw
  let lo = vw - 5*$s_vn
  let hi = $s_up + 5*$s_vn
  let tr = 5e-9 + (hi - lo)/1e4
  let tf = 2*tr - 5e-9
  let sg = $s_vn*sqrt(1.5)
  set s_tr = "$&tr"
  set s_tf = "$&tf"
  echo "code 0$code: band $s_up to $s_dw V, ramp $&lo to $&hi V, top at $&tr s, end at $&tf s"
  if tf gt 2e-6
    echo "Error: the ramp outlasts the noise source (2 us)"
  end
  alterparam v0=$&lo
  alterparam v1=$&hi
  alterparam t1=$&tr
  alterparam t2=$&tf
  alterparam sig=$&sg
  alterparam servo=0
  alterparam rhold=1e12
  reset

  * the ramp, then OUT's crossings of VDD/2 counted on each half. TMAX 100 ps: the noise source's
  * breakpoints fall every nanosecond, and against 50 ps the counts stayed the same at tt and
  * ff_hot (scratch runs) in three quarters of the time
  tran 1n $s_tf 0 100p
  let on = v(out) gt $&vhalf
  let n = length(on)
  let a = on[1,n-1]
  let b = on[0,n-2]
  let tm = time[1,n-1]
  let e = abs(a - b)
  let up = mean(e*(tm le $s_tr))*(n-1)
  let down = mean(e*(tm gt $s_tr))*(n-1)
  let first = on[0]
  let last = on[n-1]
  if first gt 0.5
    echo "Error: OUT was not low at the start of the ramp (code 0$code)"
  end
  if last gt 0.5
    echo "Error: OUT was not low at the end of the ramp (code 0$code)"
  end
  if $code eq 1
    let edges_up = up
    let edges_down = down
    print edges_up edges_down
  else
    let edges_off_up = up
    let edges_off_down = down
    let edges_off = (up gt down)*up + (up le down)*down
    print edges_off_up edges_off_down edges_off
  end

  * the curve: vd and OUT each nanosecond
  linearize v(vdn) v(out)
  let tc = time
  let vc = v(vdn)*1000
  let oc = v(out)
  let nc = length(tc)
  let k = 0
  while k lt nc
    let tk = tc[k]*1e9
    let vk = vc[k]
    let ok = oc[k]
    echo curve chatter0$code t_ns=$&tk vd_mv=$&vk out_v=$&ok
    let k = k + 1
  end
end
.endc
.end
