* uvlo: zt_uvlo's thresholds from DC sweeps of VDD, and its supply current
* zt_uvlo alone, PDB at VDD, VOK loading a zt_outbuf input that has a supply of its own, so
* that i(vdd) is zt_uvlo's. Under the sign-off's HSPICE compatibility every point of a DC
* sweep is a fresh operating point, so a sweep of the whole block cannot follow its hysteresis
* loop (started from a .nodeset, the OK state fell back to not-OK through gmin stepping at
* ff_cold). The loop is opened at OKB instead, which a bench source holds in one state: at
* VDD (not OK, RH shorted) the decision OK crosses VDD/2 at V_on, at 0 V (OK, RH in series) at
* V_off. 1 mV steps, 1.0 to 1.7 V. Each threshold is that of the decision; VOK follows it
* after its delay.
* iuvlo_ua: supply current at the corner's VDD, OK; iuvlo_pd_ua the same with PDB low. The
* held OKB agrees with the state in both, so the bench source carries no current.
.param pdon=1 okbhi=0
vdd vdd 0 {vdd}
vpdb pdb 0 {pdon*vdd}
xdut vdd 0 pdb vok zt_uvlo
bokb xdut.okb 0 v = {okbhi}*v(vdd)
vdl vdl 0 {vdd}
xload vdl 0 vdl vdl vdl vok out nb zt_outbuf
.control
set num_threads=1

* supply current, running and in power-down
op
let iuvlo_ua = -i(vdd)*1e6
set s_i = "$&iuvlo_ua"
alterparam pdon=0
alterparam okbhi=1
reset
op
let iuvlo_pd_ua = -i(vdd)*1e6
set s_ipd = "$&iuvlo_pd_ua"

* rising threshold: OKB high, RH shorted
alterparam pdon=1
alterparam okbhi=1
reset
dc vdd 1.0 1.7 0.001
let half = v(vdd)/2
meas dc von when v(xdut.ok)=half cross=1
set s_von = "$&von"

* falling threshold: OKB low, RH in series
alterparam okbhi=0
reset
dc vdd 1.0 1.7 0.001
let half = v(vdd)/2
meas dc voff when v(xdut.ok)=half cross=1

let uvlo_on_v = $s_von
let uvlo_off_v = voff
let uvlo_hys_mv = (uvlo_on_v - uvlo_off_v)*1000
let iuvlo_ua = $s_i
let iuvlo_pd_ua = $s_ipd
print uvlo_on_v uvlo_off_v uvlo_hys_mv iuvlo_ua iuvlo_pd_ua
.endc
.end
