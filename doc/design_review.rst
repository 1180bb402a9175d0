Second review of the plan: cases that held
==========================================

The second review read the plan ("zinc-trip: architecture") and the specification without
simulating. Each case below held for the plan; what this project now runs for it is in the review
table ("Review table"), and the figures there name their run.

Case 1: output headroom at fast NMOS and 1.62 V
-----------------------------------------------

The plan sizes the stage-1 output headroom at ss_hot only, and its five sign-off corners run
the fast process at 1.98 V alone. Constant-gm makes I·Rd grow as 1/(R·µCox), so low resistors
at 125 C give the largest drop, while fast NMOS needs the highest O1 at Vcm 1.2 V. Nothing in
the plan gated that corner. The project now carries its own rows at ff, 1.62 V, 125 C, low
resistors, for headroom, gain, bandwidth and delay. This design's I·Rd1 is about 0.3 V at tt,
lower than the plan's budget, and meets all four there.

Case 2: the gate's real part in common mode
-------------------------------------------

The plan's ``zin`` probed one gate at a time and each pair differentially, never both gates in
phase. With split tails the bridge carries nothing in common mode, so each source is a follower
into its own small capacitance, and that is where the real part is most negative. In the first
cut, with the plan's plain bridge, the common-mode conductance without shunts reached -0.71 mS
at 5 GHz at ff_cold, twice the differential figure (a ``zin`` run without shunts on a scratch
copy of the first cut, 2026-12-24). The bridge is now centre-tapped and the tap
bypassed, ``zin`` drives the gates in phase as well, and that drive counts in ``re_min_ohm`` and
in a row of its own.

Case 3: the model's delay on a ramp
-----------------------------------

``td = t0 + k/Vod``, fitted to steps, is evaluated when the input first shows an overdrive past
the trip point. On the converter's ramp that overdrive is one time step's worth, so the delay
depends on the simulator's step and is far too long. The model is not built yet; its plan
("zt_comp real-number model: plan", "Delay") now says to integrate ``Vod·dt/k`` after the
crossing and switch ``t0`` after the sum reaches one, and to compare a ramp against the
transistors. The case is on the pending list until the model exists.
