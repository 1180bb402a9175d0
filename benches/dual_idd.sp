* dual_idd: supply current of zt_dual with both channels on and with ENOC low, against zt_comp's
.include spice/zt_ctrl.spice
.include spice/zt_chan.spice
.include spice/zt_comp.spice
.include spice/zt_dual.spice
.param vcm=1.05 enoc=0
* zt_dual and zt_comp side by side, each on its own supply
vdd  vdd  0 {vdd}
vddc vddc 0 {vdd}
vbuf vddb 0 {vdd}
ven  en   0 {vdd}
venoc enoc 0 {enoc*vdd}
vtm1 tm1  0 0
vtm0 tm0  0 0
vhys1 hys1 0 0
vhys0 hys0 0 0
* every input at -50 mV, then +50 mV
vd vdn 0 pwl(0 -0.05 1u -0.05 1.0002u 0.05 2u 0.05)
bp sp 0 v = {vcm} + v(vdn)/2
bn sn 0 v = {vcm} - v(vdn)/2
rsp sp inp 500
rsn sn inn 500
rop sp ocp 500
ron sn ocn 500
rcp sp cinp 500
rcn sn cinn 500
vtp tp 0 {vcm}
vtn tn 0 {vcm}
xdut vdd 0 inp inn tp tn atp atn en tm1 tm0 hys1 hys0 out ocp ocn enoc ocout ready zt_dual
xload out 0 0 vddb vddb loadout sky130_fd_sc_hd__buf_2
xlocl ocout 0 0 vddb vddb loadoc sky130_fd_sc_hd__buf_2
xcmp vddc 0 cinp cinn tp tn catp catn en tm1 tm0 hys1 hys0 cout zt_comp
xlc cout 0 0 vddb vddb loadc sky130_fd_sc_hd__buf_2
.save v(out) v(ocout) v(cout) i(vdd) i(vddc)
.control
set num_threads=1
* TMAX 5 ns: these are whole supply currents, not the buffer's leakage that the idd bench reads
* ENOC low, then high; each current the larger of its two halves, from the last 0.5 us of each
foreach run 0 1
  alterparam enoc=$run
  reset
  tran 1n 2u 0 5n
  let isup = -i(vdd)
  let icmp = -i(vddc)
  meas tran ilo avg isup from=0.5u to=1u
  meas tran ihi avg isup from=1.5u to=2u
  meas tran clo avg icmp from=0.5u to=1u
  meas tran chi avg icmp from=1.5u to=2u
  let id = ((ilo gt ihi)*ilo + (ilo le ihi)*ihi)*1e6
  let ic = ((clo gt chi)*clo + (clo le chi)*chi)*1e6
  echo "enoc $run: zt_dual $&id uA (low $&ilo, high $&ihi A), zt_comp $&ic uA"
  if $run eq 0
    set s_off = "$&id"
    set s_comp = "$&ic"
  else
    set s_on = "$&id"
  end
end
let idd_dual_ua = $s_on
let idd_dual_off_ua = $s_off
let idd_comp_ua = $s_comp
let idd_off_pct = abs(idd_dual_off_ua/idd_comp_ua - 1)*100
meas tran oclo find v(ocout) at=0.99u
meas tran ochi find v(ocout) at=1.99u
print idd_dual_ua idd_dual_off_ua idd_comp_ua idd_off_pct oclo ochi
.endc
.end
