# Design failures

One note a failure met while building the first cut: what was seen, the cause, the fix. Figures
come from `signoff sim` runs of the named bench on 2026-12-24 (a scratch copy of the project where
the note says so), or from the sign-off run named in the README.

## DC sweeps fell back on gmin stepping at every point
Seen: every point of a DC sweep of the whole comparator started "dynamic gmin stepping"; an
offset sample took about 25 s of CPU (`offset` bench, 30 samples at tt, scratch copy).
Cause: `nfet_01v8_lvt` fingers of 5.0 to 5.05 um at L = 0.25 um sit on an edge of the kit's
model where Newton does not converge (a single such device with a resistor load and a current
sink reproduces it); a start-up sense node parked a few millivolts above VSS did the same.
Fix: 6 um fingers in both pairs; the start-up is now driven by the RDY replica node, with no
separate sense node. At tt the sweeps converge directly (30 offset samples in 24 s of wall time).
Still open: at ss_hot and ss_cold the sweeps still fall back on gmin stepping (the replica in
deep triode); this costs time only.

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
Open (pending): RDY needs a supply qualification (a level below the 1.62 V minimum where the
chain is known to work) or the controller's EN must be low until the supply is good.

## Bench faults met
ngspice's control language reads `>` in a `let` as a redirection (use `gt`), takes `all` as a
keyword, and keeps measure results in the plot of their analysis (copy them with `set`); braces
in a B-source expression returned a wrong value (write parameters bare). A failed measure must be
listed in the bench's `may_fail` where a dead circuit is a legitimate outcome (the planted
start-up fault).
