# zt_comp real-number model: plan

Not built yet (listed on the pending list as `model_zt_comp`). This page is the model's
description, so that the rules found in review are kept with it until it is written.

## Ports and modes

The same pins as `zt_comp`: `VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 OUT`, with the inputs
as `real` voltages. The mode table is the architecture's ("Top level"): power-down, normal,
offset test, gain test, observe. OUT is low in power-down and during wake-up.

## Delay

Fitted per corner from the transistor benches: a step of overdrive Vod gives
`td = t0 + k / Vod`.

Second review, case 3: the converter's input is a ramp, not a step, so the overdrive at the
moment of crossing is close to zero and `td = t0 + k / Vod` would be evaluated at the first
sample past the trip point, giving a delay set by the simulator's time step. The model must
therefore integrate instead of evaluating the formula once:

- after the input crosses the trip point (offset included), accumulate `S += Vod * dt / k` on
  every input update;
- when S reaches 1, schedule OUT to switch `t0` later;
- if the input goes back across the trip point before that, reset S to 0.

For a step this gives the same delay as `t0 + k / Vod`; for a ramp it follows the charge the
transistors actually integrate. The model's checks then compare a ramp (0.1 mV/ns through the
trip point) against the transistors, beside the 10 mV step of the `model_delay` row.

## Offset, noise, wake-up

- Offset: a fixed term per instance, drawn from a seeded Gaussian of the measured sigma.
- Noise: a seeded Gaussian added to the input at each update, sized from the `noise` bench.
- Wake-up: OUT held low for `t_wake` after EN rises, from the `startup` bench.

## Parameters

A Tcl fit writes `model/params/CORNER.svh` from the sign-off's corner runs (generated, committed
with its generator); one command bench a corner simulates the transistors and the model and
prints `err10_pct`.
