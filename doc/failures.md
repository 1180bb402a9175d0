# Design failures

One note a failure met: what was seen, the cause, the fix. Figures come from `signoff sim` runs
of the named bench on 2026-12-24 (a scratch copy of the project where the note says so), or from
the sign-off runs named in the README. The first part is the first cut (schematics); the second
part, "The drawn core", is the layout of `zt_preamp` and the runs on its extraction.

## DC sweeps fell back on gmin stepping at every point
Seen: every point of a DC sweep of the whole comparator started "dynamic gmin stepping"; an
offset sample took about 25 s of CPU (`offset` bench, 30 samples at tt, scratch copy).
Cause: `nfet_01v8_lvt` fingers of 5.0 to 5.05 um at L = 0.25 um sit on an edge of the kit's
model where Newton does not converge (a single such device with a resistor load and a current
sink reproduces it); a start-up sense node parked a few millivolts above VSS did the same.
Fix: 6 um fingers in both pairs; the start-up is now driven by the RDY replica node, with no
separate sense node. At tt the sweeps converged directly then (30 offset samples in 24 s of wall
time).
Seen again once zt_ctrl came from the OpenROAD flow: most sweep points at every corner fell back
(68 of the 142 points of a `signoff sim` offset run at tt of the old deck; 465 sweeps and about 15,700 s of runs in run
S5). The note above blamed the RDY replica in deep triode; it is not the cause. In a scratch copy
of a tt offset run (the extracted core, the sign-off's deck and start-up file), a 61-point sweep
fell back 38 times as it stands, 40 times with the replica switched off and 61 times with a
replica resistor ten times smaller. With ideal sources on the six zt_ctrl outputs it fell back
only at its first point. Any one of PD, PDB, TSEL or TSELB driven by a kit cell (an inv_1 on PD
did it too) made every point fall back, and a 1 kohm resistor on PD did not. It happens only in
ngspice's HSPICE compatibility mode (`ngbehavior=hsa`, which the sign-off sets for sky130): the
same deck without it fell back once. No single device was found.
Fix (in the benches): the trip point no longer comes from a sweep. `offset`, `tpd` and the model
bench close a servo in the bench from OUT back to vd, so one operating point lands on the trip
point. The servo is vd = 10 mV tanh((VDD/2 - OUT)/10 mV), a B-source: slope 1 near the trip point,
bounded so that Newton never drives the inputs far outside the range (with an unbounded servo,
six of the 150 ss_cold samples ended in a transient operating point that never settled, one at
vd = -0.83 V), and referred to the VDD node so that source stepping carries the loop with it.
`offset` also gives a `.nodeset` from a nominal ss_cold run: with it every ss_cold and tt sample
converged at its first Newton attempt, and ff_hot needed dynamic gmin stepping at most once, at
the only operating point. The servo's trip point agrees with the sweep's within the sweep's
resolution (-0.1111 against -0.1132 mV at tt, -0.2056 against -0.2129 mV at ss_hot), and the
offset sigma over the sign-off's 50 samples with it: 1.999, 2.101 and 2.017 mV at tt, ss_cold and
ff_hot against 2.00, 2.10 and 2.02 mV in S4 (`signoff sim ... offset --samples 50`, one corner
at a time). The sweep's linear interpolation between 30 uV points had carried up to 7 uV of
error into every trip point.

## Stage-1 gates: negative real part in common mode
Seen: with a plain bridge and split tails, the stage-1 gate conductance without shunts reached
-0.71 mS at 5 GHz in common mode at ff_cold, against -0.34 mS differentially (`zin`, scratch).
A shunt sized for it (about 1.1 kohm) would have cost 4 dB of input divider and most of the
noise budget.
Cause: in common mode the bridge carries nothing, so each source node is a source follower into
the tail's drain and wiring capacitance only; the real part is -gm·Cgs·Ct/(Cgs+Ct)^2 at high
frequency.
Fix: the bridge resistor is split and its centre tap bypassed to VSS (CC1, about 4 pF): in
common mode each source now sees Rs to AC ground, and the remaining negative conductance (-0.06 mS)
is within what the 12 kohm shunts to the bypassed mid node cover. Differentially the tap is a
virtual ground, so nothing changes there. `zin` now drives the gates in phase as well.

## Offset sigma 3.2 mV in the first cut
Seen: 3.2 mV (30 samples at tt, scratch) against the 3 mV limit.
Cause: the input divider (shunt against 500 ohm plus the TG) and the degeneration multiply the
stage-1 pair's mismatch (1.8 mV for 20 um2 a device) and the load mismatch, which refers to the
input as (dR/R)(1+gm·Rs)/(gm/Id); a 4 um2 d2s pair added its share.
Fix: weak degeneration (gm·Rs about 0.3, the bandwidth coming more from the large Cs), 12 kohm
shunts, a 29 um2 pair, 34 um2 loads and an 8/0.3 d2s pair: 1.81 mV over 50 samples (sign-off run).

## Power-down current 2.24 uA at ff_hot
Seen: 2.24 uA against the 2 uA limit (`ipd`, ff_hot).
Cause: the d2s PMOS mirrors are lvt (for headroom); with their gates at VDD they still leaked
1.6 uA at 125 C.
Fix: MPS, a standard-VT PMOS between VDD and the mirrors, off in power-down: 0.84 uA.

## Input TG on-resistance 627 ohm at ss_cold
Seen: 627 ohm with a 40 um PMOS (`tg`, ss_cold), against 250 ohm.
Cause: mid-range (about 1.05 V) at 1.62 V the lvt NMOS is off and the lvt PMOS has 0.3 V of
overdrive at -40 C.
Fix: 110 um PMOS and 40 um NMOS: 220 ohm. Cost: the input pole (source and TG against the gate
capacitance) is now the preamp's first pole, 365 MHz at ss_hot, and the preamp bandwidth there
353 MHz.

## OUT rose on an EN edge at ff_cold
Seen: 0.945 V on OUT 7 ns after EN rose with vd at -100 mV (`startup`, ff_cold).
Cause: RDY rose within nanoseconds of EN at the fast corner, while D was still settling from
its power-down clamp (the d2s mirrors switch on before the NMOS mirror holds D).
Attempt 1: 1 pF from RX to VSS, to slow RDY. It made the fast supply ramps worse: RX starts at
0 V, so RDY was high from the first millivolts and OUT reached 1.86 V. Removed.
Attempt 2 (kept): the same 1 pF from RX to VDD. RX follows VDD at power-up (not ready) and falls
at the replica current over C, so RDY comes about 100 ns after the bias starts. The EN-edge
glitch is gone (0.0007 V at ff_cold).

## OUT rises during a slow supply ramp at ff_hot
Seen: 0.913 V on OUT at VDD near 0.9 V in a 10 us ramp with EN tied to VDD and vd at -10 mV
(`startup`, ff_hot; sign-off run).
Cause: at ff_hot the bias runs, and RDY rises, from VDD of about 0.8 V, where the d2s cannot yet
drive D: D sits mid-rail and the NAND3 reads it as high. RDY's threshold current,
(VDD - Vinv)/R, falls with VDD, so it does not stop this.
Attempt 3: a 2 uA sink on D from VBN. OUT still reached 0.900 V; removed.
Attempt 4 (kept): a supply qualification, `zt_uvlo`. Its VOK is the fourth input of the output
NAND and is low until VDD passes V_on (1.30 to 1.49 V over the five corners, from the `uvlo`
bench's DC sweeps) and has stayed above it for 120 to 350 ns, so D has settled before OUT is
released. The threshold is the gate-source voltage of MNS at the current of RL against a
resistive tap of VDD (no reference exists on the IP). With it the highest OUT in the `startup`
bench is 0.25 V at ff_hot and at most 0.34 V (ss_cold) anywhere (`signoff sim ... startup` on
the working tree, 2026-12-25, and S11 in the README). The 0.34 V is the 100 ns ramp below 0.7 V,
where no gate is on yet; it was there before (0.336 V).

## OUT rose after a brown-out dip at ss_cold (review LR-6)
Seen (the review's run): VDD dipping from 1.62 V to 1.0 V for 2 us with 100 ns edges, vd at
-10 mV: OUT at 1.22 V for a moment on the way back up, near VDD = 1.1 V.
Cause: at 1.0 V the bias keeps running and RDY stays high (1.02 V at VDD = 1.03 V), while the
d2s cannot hold D low (0.77 V); on the way up D settles only near VDD = 1.13 V, and the NAND3
passed it through.
Fix: VOK falls once VDD drops below V_off (1.40 V at ss_cold) and rises only after VDD has been
back above V_on for its delay, long after D has settled. The dip is now a case of the
`startup` bench at every corner: OUT stays below 0.2 mV through it at ss_cold (S11).

## A DC sweep does not follow a hysteresis loop here
Seen: the first `uvlo` bench read V_off 91 mV above V_on at tt, and its points jumped between
the two states inside the band.
Cause: under HSPICE compatibility (`ngbehavior=hsa`, which the sign-off sets for sky130) ngspice
runs a whole operating-point search at every point of a DC sweep, from fresh junction voltages,
so a point does not start from the one before. A .nodeset of the decision held the branch at
four corners, but at ff_cold gmin stepping lost it (hysteresis read 0).
Fix (in the bench): the loop is opened at OKB by a bench source that holds one state, and the
decision OK crosses VDD/2 at V_on (OKB high) and at V_off (OKB low). At tt this gives 1.4073
and 1.3177 V, where plain ngspice (no compatibility mode) following the loop with 0.5 mV
steps gives 1.4058 and 1.3178 V.

## Servo operating points failed once zt_uvlo was in the chain
Seen: `tpd` and the model fit's `model_tr` at tt: gmin and source stepping both failed on the
servo's operating point, which then became a transient one and put the trip point at the servo's
-10 mV bound; one `tpd` run did not finish in 5 minutes.
Then `make model`'s offset samples: 3 of 50 at ff_cold failed the same way and did not finish,
and in `make corners` (run C2) every `tpd` and `offset` run at fs, 1.98 V, -40 C, though a
.nodeset of zt_uvlo's supply-good state had cured the first two cases.
Cause: zt_uvlo's hysteresis folds the path that source stepping follows: as the sources ramp,
VOK jumps at V_on and OUT with it, so the servo's loop cannot be carried up. Holding zt_uvlo's
delay node Z at VDD with a source cured every case tried; keepers and .nodesets did not.
Fix (in the benches): `benches/servo_start.spice`, which `offset`, `tpd`, `model_tr` and
`model_check` include, holds Z at VDD (its settled value at a steady supply above V_on, where the
source carries no current) beside the `offset` bench's old .nodeset. In S10's corners the
figures are the same to the last digit with and without the hold, and fs, 1.98 V, -40 C
converges.

## OUT rose to 0.80 V in the brown-out dip at sf, 1.98 V, -40 C
Seen: `make corners` (run C2): `startup` out_max 0.804 V at sf_1v98_m40 (limit 0.81 V at the
sign-off's corners), on the dip's falling edge.
Cause: from 1.98 V the dip falls at 9.8 mV/ns, and VOK fell 26 ns after VDD passed V_off
(1.335 V), at about 1.08 V. At that corner (fast NMOS, slow PMOS, cold) the chain stops holding
D low near 1.14 V (`chain`: 1.135 V), so D rose while VOK was still high. The delay was the
divider tap X, which lags VDD through the divider's resistance and MNS's gate, and the sense
node that follows it.
Fix: CT, 0.1 pF of MIM across RT, so that X follows a fast drop at the tap ratio. VOK now falls
4 to 18 ns after V_off at 10 mV/ns over eleven corners (a scratch ramp of the block alone on
the working tree; 26 ns at sf_1v98_m40 and 36 ns at ss_cold before), and OUT stays below
0.1 mV in that dip. Tried: RL halved with MNS doubled (23 ns, 9 uA), a wider MR (1 ns less).

## The model's ATEST limit read one sweep point at ff_cold
Seen: `make model` stopped at ff_cold in `benches/model_wake.sp` ("indexing a scalar"): the
sweep from 100 mV below the trip point to 100 mV above it, in one 200 mV step, gave one point.
Cause: the sweep's stop sat exactly on its last point, and rounding dropped that point.
Fix: both sweeps of that deck stop past their last point.

## Bench faults met
The model bench's 10 mV rising delay depends on what came before it: in `benches/model_tr.sp` the
step follows 20 ns at -5 mV and 10 ns at -90 mV, and reads 1.817 ns at tt; from a settled -90 mV
it reads 1.935 ns. The d2s does not settle in a 10 ns hold. The check's deck
(`benches/model_check.sp`) keeps the 30 ns of input ahead of each judged step and ramp, and reads
1.8175 and 1.9417 ns with model_tr's 10 ps steps (1.8174 and 1.9416 ns in S5). Its TMAX is 20 ps:
at 50 ps the falling delay read 6 ps short.
The first `chain` bench lost its answer at ss_hot and ff_hot (run S9, `.ci/run` on a clean
clone of commit 4010b51: SIGNOFF FAIL, `uvlo_margin_mv` with no value in 6 of 15 runs): a vector
made by `let` belongs to the plot of the sweep before it, and at +10 mV those corners never go
wrong down to 0.7 V, so no later line set the answer again. The deck now keeps it as a
variable.
TMAX above the print step moved two transient figures: `idd.ibuf_ua` read 0.67 and 10.6 uA at
ff_hot with 2 and 10 ns steps (0.82 uA at 1 ns), and `startup.istart_ua` 0.008 and 0.23 uA with 4
and 10 ns steps (0.0002 uA at 2 ns). Both benches keep their print step as TMAX.
ngspice's control language reads `>` in a `let` as a redirection (use `gt`), takes `all` as a
keyword, and keeps measure results in the plot of their analysis (copy them with `set`); braces
in a B-source expression returned a wrong value (write parameters bare). A failed measure must be
listed in the bench's `may_fail` where a dead circuit is a legitimate outcome (the planted
start-up fault).

# The drawn core

## RS1 at L = 0.5 um fails Magic's DRC
Seen: Magic's full rules flagged "xhrpoly resistor width < 0.35um (P+ poly.1a)" on both bridge
resistors of stage 1 (5.73 x 0.5), drawn by the kit's own generator (`res_high_po_5p73`, l 0.5).
Cause: at its minimum length the generator overlaps the poly contacts onto the body and leaves
0.34 um of high-resistance poly between them.
Fix: L = 0.51 um in the layout and the schematic (the body takes 0.35 um): 101.6 ohm at tt (an
ngspice run of the resistor alone), most of it the end term, so the bridge barely moves.

## MIM capacitors too close to other metal3 (capm.11)
Seen: Magic's rule "MiM cap spacing to unrelated metal3 < 1.34um" between the two stacked halves
of CS1, between the halves of CS2 side by side, and from CS2B to CM2, and from CS1A's capm to the
S1A riser beside it.
Cause: the bottom plate of one capacitor (metal3) counts as unrelated metal for its neighbour's
top plate; the first placement kept only the metal3 spacing (0.3 um).
Fix: 1.4 um or more from each capm edge to any other net's metal3 (CS1B moved down, CS2B, CM2 and
CC2 moved right, the S1A riser moved out).

## Via and contact enclosures on the generator's strips
Seen: "Metal1 overlap of Via1 < 0.03um in one direction (via.5a)" on the vias that land the
pair's source and drain strips on their tracks, and "Metal1 overlap of local interconnect
contact" on the ring ties.
Cause: a 0.26 x 0.6 um via1 area holds two cuts, each with only 0.055 and 0.065 um of metal1
around it; the ties' metal1 ended flush with their mcon.
Fix: via1 areas of 0.26 x 0.32 um (one cut, 0.085 um above and below); metal1 0.06 um past every
mcon.

## Row-1 sources of M1B left open (LVS)
Seen: `signoff extract`: five `nfet_01v8_lvt` in the layout against four in the schematic; eight
M1B fingers had a source net of their own.
Cause: the S1B riser (metal3) stopped at y = -1.35 um, below row 1's S1B track (y = 1.65 um), so
the two B units of row 1 had no path to the tail.
Fix: the riser runs to the row-1 track; LVS matches.

## Make corners (schematics, first cut): figures missed at corners not signed off
Seen in `make corners` (run of 2026-12-24, 504 runs, 21 corners, schematics with marked wire
loads):
- supply current 1107 to 1274 uA at ff (1.62 and 1.98 V) and fs (1.98 V), 125 C, against
  1100 uA. The specification gives supply current at typical (843 uA), where it is met. Cause:
  the constant-gm bias holds gm, not current: at 125 C the mobility is low, so the bias sets a
  larger current for the same gm, and the fast corners add leakage. Not a row of the sign-off;
  written here for the datasheet.
- OUT during the slow supply ramp 0.88 to 0.93 V at 125 C at tt, ff, sf and fs (limit 0.81 V):
  the case of "OUT rises during a slow supply ramp at ff_hot" above (pending), at every hot
  corner.
- headroom 20.3 mV at sf, 1.62 V, -40 C (project row: at least 50 mV), on the d2s input pair
  (M1 and M2 of zt_d2s). The cause given here at first (slow NMOS under fast PMOS) had the
  kit's corner the wrong way round; the next note has the true one and the fix.

## Headroom 17.4 mV on the d2s pair at sf, 1.62 V, -40 C
Seen: d2s M1 and M2 17.4 to 17.9 mV over Vdsat against the bound of 50 mV, with the core
extracted (`signoff sim signoff/corners.toml headroom --corner sf_1v62_m40` on the working tree,
2026-12-25; 20.3 mV in C1 on schematics).
Cause: the kit's sf corner is fast NMOS and slow PMOS (pfet_01v8_lvt threshold 149 mV up,
mobility 10% down). The 6/0.5 lvt PMOS diodes dropped 0.864 V at 17 uA and the fast pair only
0.689 V, so under O2 at 1.333 V the pair had 86 mV of Vds for 68 mV of Vdsat. The tail node T
sits higher at sf than at fs (0.644 against 0.566 V), not lower.
Fix: M3 and M4 8/0.4, M5 and M6 16/0.4 (the 1:2 mirror kept), |Vgs| 0.759 V: 118.6 mV. M7 and
M8 6/0.5, so that D rises less in a slow supply ramp against the stronger PMOS mirror. Cost:
power-down current 1.04 uA at ff_hot (was 0.87 uA: VDDD floats lower, so MPS leaks more) and
10 uA more supply current at tt. Tried and not kept: PMOS 12/0.5 (75 mV), 18/0.5 (104 mV, 10 mV
delay 2.67 ns at ss_hot), 10/0.45 and 8/0.45 (93 and 81 mV), a longer pair (4.5 mV), M7 and M8
left at 3/0.5 (the pair's offset to -0.41 mV at ss_cold) or at 9/0.5 (slower).

## Gate shunts on the extracted core (review FC-5)
First measure (S2 time, a scratch copy of the extracted core with the four gate shunts taken out,
the `zin` bench printing conductance, Vcm 0.9, 1.05 and 1.2 V): the worst stage-1 conductance
was -0.57 uS, differential, at 97 MHz, against 96.4 uS of shunt: a margin of 169, no resize.
That run was not kept, and its corner is in doubt: D1 (the `zin` bench's replica subtraction,
the hand-written zt_ctrl) gives 57.0 to 71.4 at ff_cold and 167.6 at ff_hot (Vcm 1.2 V), so the
169 matches ff_hot. D1's least margin was 29.9 (ss_cold, 1.2 V).

## Gate shunt margin under 3 with the flow's zt_ctrl (review FC-5)
Seen: S3, the first sign-off with the OpenROAD netlist of zt_ctrl: `zin.shunt_margin` 1.41 to
3.12 (least at ss_cold, 0.9 V; 1.55 at ff_cold). The gates' common-mode conductance without the
shunts goes down to -62 uS at 246 MHz (ff_cold), where D1 had none. Checked by deleting the
shunts from a copy of S3's extracted netlist (ff_cold, 0.9 V): -61 uS with the flow's zt_ctrl,
+34 uS least with the hand-written one, shunts deleted in both.
Cause: the stage-1 pair's common-mode negative conductance was always there; the hand-written
zt_ctrl drove TSEL and TSELB from inv_1 and nand2_1, whose output resistance in series with the
input TGs' large gate capacitance made a lossy RC on GP and GN that hid it. The flow sizes those
outputs for their 0.85 pF (buf_8): the RC loss is gone.
Fix (review FC-5: resize under a factor of 3): RSH1A and RSH1B 0.69 x 25 -> 0.69 x 8 (about
2.8 times the conductance; the layout script moves their tops and bottoms and rises on metal2 to
the old GP, GN and CM1 routes; `make core` passes). Extracted, at ss_cold and ff_cold (runs of
`signoff sim ... zin` on the working tree): margin 4.17 to 5.76 and 4.68 to 4.85; the gate real
part at least 5.55 ohm. The schematic at ss_cold: preamp gain 22.48 dB (was 23.19 extracted),
bandwidth 408 to 413 MHz. A row `shunt_margin` (at least 3, every corner and Vcm) now holds it,
and the `no_mid_bypass` fault is still caught (gate real part -890 ohm at ss_cold, 0.9 V, on
a scratch copy; S4 caught it too). S4: margin 4.17 (ss_cold, 0.9 V) to 10.1, gain at least
22.41 dB.

## Noise integrated to 446.7 MHz, not 500 MHz
Seen: reading the `noise` bench's spectrum for the datasheet's plot: its last point was
446.7 MHz. ngspice's `noise ... dec 20 1k 500meg` stops at the last point of the sweep at or
below the stop frequency, and integrates only that far.
Effect: `noise.vn_uvrms` read about 9% low at tt, 1.05 V (127.6 uV in S2, 138.8 uV over the
whole band in M1); every earlier noise figure in these documents (S1, S2) is that low.
Fix: the sweep stops at 502 MHz, so its last point is 501.2 MHz and the integral covers the band
(0.2% past it). The limits are far off (500 uV, stretch 300 uV).

## Delay buffers as the logic's port buffers (Magic DRC)
Seen: the first trial run of the OpenROAD flow of `zt_ctrl` (not kept) put
`sky130_fd_sc_hd__clkdlybuf4s15_1` on its ports;
Magic's full rules found 14 licon.8a errors, two inside each of those cells.
Cause: the kit's delay-buffer layouts break a rule of Magic's deck that the flow's own checks do
not carry.
Fix: `flow/config.mk` names `buf_2` as the port buffer and keeps the `clkdlybuf4s*` cells out;
Magic's DRC of the flow's GDS is then clean (row `logic_magic_drc`).

## The model's delay: one pole and a fixed delay missed the ramp
Attempt 1 (the plan after review FC-8): the preamp as one pole (tau) ahead of a threshold and a
fixed delay t0. A pole's lag on a ramp is tau + t0: run in Icarus with tau 0.30 ns and t0
1.09 ns (which give the review's step delays at tt within 3%), the 0.1 mV/ns ramp tripped
0.139 mV past the trip point, where the transistors trip 0.206 mV past it (rising, tt, M1): 33%
short.
Cause: on a slow ramp the d2s stage is linear, and its high-impedance node D adds its own time
constant to the lag; on a large step it slews, and that constant hardly counts.
Attempt 2: a d2s stage after the pole, a transconductor that slews into a node of its own time
constant (model/README.md, "Equations"), fitted on the steps and a 1 mV/ns ramp. Steps within 3%
at every corner, but the fast ramp leaves the node's time constant loose: the 0.1 mV/ns ramp
came out 14% to 22% long at tt, ff_cold and ff_hot (M1's transistor figures, fitted in Tcl).
Fix: the fit adds a 0.05 mV/ns ramp (the check's 0.1 mV/ns ramp is still never fitted on). On
M1's figures the fitted equations give the 10 mV step within 3% and the 0.1 mV/ns ramp within 5%
at all five corners; the sign-off's `model` bench judges the committed parameters in Icarus.
After the shunt resize the model was refitted (M2); in S4 the model's 10 mV delay is within
4.57% and its 0.1 mV/ns ramp within 6.79% at every corner.

## The model's delay from a settled input
Seen: the project row `model_delay_settled` holds the model's 10 mV delay to the transistors'
from a settled input 90 mV before the trip point (the `tpd` bench's rising step and its mirror).
On M7's parameters it missed at ss_cold, 16.31% (falling: transistors 2.825 ns, model 2.364 ns;
rising 14.14%, 2.400 against 2.061 ns), in run Q1, while `model_delay`, judged after the 30 ns
of input that `model_tr` gives each step, read 4.88% there.
Cause: the d2s pair steers its whole tail to one side, and the starved side's diode-connected
PMOS (A for a rising OUT, B and the mirror's C for a falling one) drifts toward the rail in
subthreshold, logarithmically, for about 100 us; a step must pull it back first. At ss_cold the
10 mV rising delay is 2.165 ns after 10 ns at -90 mV, 2.253 ns after 300 ns and 2.400 ns from the
operating point, with A at 1.16, 1.28 and 1.49 V (VDD 1.62 V; scratch runs, 2026-12-26). The model
had no memory, and every step it was fitted on but one followed 10 ns below.
Attempt 1: a first-order memory of each side, pulled back at the pair's current once the drive
leaves full steering. At ss_cold the model's d2s leaves full steering 14 mV before the trip point,
so a 2 mV step spent its memory in the preamp's own transient: 0.03 ns of delay against the
transistors' 0.30 ns (the fit's equations in Tcl).
Attempt 2: one Nelder-Mead over all seven delay parameters from a fixed start stopped at ss_cold
with a memory of 0.03 ns and a fit rms of 145 ps.
Fix: the memory is pulled back ten times slower until the input crosses, and D is held while it
lasts (model/README.md, "Equations"); a slow ramp still recovers it first, as the transistors do
(0.1 mV/ns from a settled -20 mV trips within 7 ps of the same ramp after a short hold, scratch
run at ss_cold). The fit adds settled steps and held steps (10 ns, and 300 ns at 5 and 20 mV) and
runs in two stages. In M8 and Q2: `model_delay_settled` 0.60% to 5.06%, `model_delay` 3.21% to
8.11% (4.88% at most before, when the parameters served one history), `model_ramp` 2.97% to
13.93% (13.63% at ff_hot before).

## OUT glitched through mid-rail with the hysteresis on (review P2-5)
Seen: the first chatter runs at code 01 (scratch decks of the chatter bench, the five sign-off
corners and six of `make corners`, 2026-12-25, not kept): one edge each way everywhere but at
fs, 1.62 V, -40 C, where the falling crossing gave three edges. OUT dipped to 0.81 V and back
within 0.3 ns while zt_hyst's steering did not move.
Cause: the output inverter and zt_hyst's gates read NB at different thresholds (0.83 V and about
0.9 V there), and near the trip point the NAND4's gain from D is only about 6, so NB wanders
by tenths of a volt with the noise. A second try, zt_hyst's NB inverter drawn like the output
inverter and its NORs sized for a threshold at mid-rail, moved the miss to tt (five edges
falling): NB excursions shorter than the loop's delay (NB, the steering, stage 2, the d2s, D)
reach OUT before the hysteresis current can follow, whatever the thresholds.
Fix: zt_outbuf's output stage is a Schmitt trigger on NB (six devices, NB thresholds 0.69 and
1.15 V at tt on a 100 ns ramp of NB in a scratch deck; the `hyst` bench's slower ramp reads
0.75 and 1.09 V in S15), and zt_hyst keeps its first form. Every steering threshold then lies 0.1 to
0.3 V inside the Schmitt's band at the five corners (slow NB ramps, scratch deck), so the
current has switched before OUT moves in either direction. One edge each way at eight corners
with a first sizing (feedback NMOS 0.5 um, whose rising threshold sat only 0.02 V above the
steering's at fs, 1.98 V, 125 C), then at the five sign-off corners with the final 1 um.
From S11 to S15 the 10 mV delay grew from 2.255 to 2.475 ns worst (ss_hot, 0.9 V) and
power-down current from 1.39 to 1.59 uA (ff_hot).

## The chatter bench's band collapsed under the planted P2-5 fault
Seen: with NB held by a bench source (as in the `hyst` bench), the steering-from-D fault gave
the same rising and falling threshold (-1.0 mV at tt), so the ramp never reached the real band
and OUT made no edge: the fault was caught, but not by chatter.
Cause: holding NB holds nothing when zt_hyst reads another node.
Fix: the chatter bench holds zt_hyst's two switch gates instead, which finds the band whatever
drives zt_hyst; the `hyst` bench keeps NB, so that its row covers zt_hyst's own gating.

## The P2-5 slip with the kit's inverter was not caught
Seen: the planted fault first used `sky130_fd_sc_hd__inv_1` on D; the chatter rows gave one edge
each way at the five corners (scratch runs).
Cause: inv_1's threshold on D lies 4 to 35 mV from the NAND4's (DC sweeps at the five corners),
inside the 35 mV of D (tt) over which the Schmitt output holds, and not the 0.1 V of the
review's case.
Fix: the planted inverter is drawn like zt_hyst's own NB inverter (0.84/0.42), whose threshold
lies 0.07 to 0.10 V of D above the NAND4's, the review's case; it fails `chatter_up` (three to
seven edges at ss_hot, ff_cold and ff_hot in the scratch runs). The design does not depend on
which inverter a slip would use: it steers from NB.

## Servos on a Schmitt output (hyst bench, make corners)
Seen: the first `hyst` bench held a copy of zt_outbuf's OUT at VDD/2 with its servo. It met
every row at the five sign-off corners, but in a sweep of the hysteresis benches over the 21
corners of `make corners` (scratch run, 2026-12-25) 4 of 252 runs at ff, 1.62 V, -40 C never
finished: every way of finding the operating point failed, and ngspice's transient fallback ran
until the time-out. It also gave 0 mV at code 00, while a slow transient ramp of TP (`ate_hyst`
at tt, scratch run) gave 0.08 mV.
Cause: the copy's OUT is a Schmitt trigger, bistable over its band; held at VDD/2 it sits on the
unstable branch, and the operating point has three solutions near it. And a threshold read at
VDD/2 of that branch misses the Schmitt's own band, about 0.06 mV at the input.
Fix: the servo holds the copy's NB (the NAND4's output, single-valued in D) at the Schmitt's
threshold of the direction, read from a 1 us transient of a spare zt_outbuf; the copy's OUT is
held low; the node set starts NB, OUT and the copy's NB where the solution lies. `tpd_hys` and
`chatter` hold the copy's NB at VDD/2, inside the Schmitt's band at every corner. In a second
sweep of the 21 corners (scratch run, 6.4 min on 8 cores) every `tpd_hys` and `chatter` run
finished, and 250 of 252 `hyst` runs: the operating point still fails at code 01 at sf,
1.62 V, -40 C (0.9 V) and at code 00 at tt, 1.62 V, -40 C (1.2 V), two corners the sign-off
does not run. Those two stay open for the next work on the benches.

# The overcurrent twin

## The OC channel's D sat at mid-rail while it woke
Seen: in a first scratch run of zt_dual at tt (ENOC toggled at 1 MHz, 2026-12-25), the OC
channel's D stood at 0.8 V for about 100 ns after each ENOC rise, then went to its rail. With
OCOUT gated by PDB, RDY and VOK alone, OCOUT would have followed it.
Cause: the tail switch's gate ramps over about 150 ns (on purpose, below), so the preamp and
the d2s start from a channel with no current, both stage outputs at VDD, and settle after it.
Fix: a wake timer in zt_ocen, the same weak pull-up as the switch's gate driver into a larger
load, whose output WOKE gates OCOUT (held high until then) and READY.

## The first wake timer never ended at ss_cold
Seen: with 16 x 16 um of MIM (0.5 pF) on the timer node, WOKE did not rise within the 500 ns
that ENOC stays high at 1 MHz at ss_cold; at tt it took 340 ns (scratch runs, 2026-12-25).
Cause: the weak pfet is weakest at ss_cold, and the load was three times the switch gate's.
Fix: 13 x 13 um (0.35 pF), about twice the gate's charge: WOKE 229 ns after ENOC at tt
(`dual_enoc` in run S21, 426 ns at ss_hot); the D settling it hides ends about 110 ns after
ENOC there (the first scratch run).

## Servo on OCOUT stalled the operating point
Seen: `dual_tpd`'s first servo, from OCOUT back to the OC input, never found its operating point
at tt: gmin and source stepping failed and the transient fallback ran into the time-out.
Cause: OCOUT follows the OC channel's Schmitt output through a NOR and an inverter; held at
VDD/2 the Schmitt sits on its unstable branch (as in "Servos on a Schmitt output").
Fix: every dual bench's servo holds the channel's NB (single-valued in D) at VDD/2 and holds
both Schmitt outputs low for that one operating point (1 ohm to VSS, opened for the transient).

## Bench faults met (zt_dual)
- `dual_xtalk` and `dual_idd` lost figures kept with `let` across two operating points or two
  transients (a `let` vector lives in its plot); they are kept with `set` now.
- `dual_startup` first read OUT's and OCOUT's answer from READY's crossing on: OCOUT falls with
  WOKE, a gate's delay before READY, so the measure found nothing; both are now read from 20 ns
  before READY, and the not-ready windows end 5 ns before it.
