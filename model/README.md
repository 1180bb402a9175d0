# zt_comp real-number model

`model/zt_comp.sv` is the comparator's real-number SystemVerilog model, for a chip's verification
in place of the transistors. `model/params/CORNER.svh` holds its parameters at each of the
sign-off's five corners; `make model` writes them (generated files: do not edit). This folder
holds all of the model: the model, its parameters, its fit (`fit.tcl`, with the procedures of
`lib.tcl`), its bench against the transistors (`bench.tcl` with `tb_zt_comp_check.sv`) and its
own bench (`modes.tcl` with `tb_zt_comp_modes.sv`).

## Pins and modes

The pins of `zt_comp`: `VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 HYS1 HYS0 OUT`. The analog pins
(`VDD`, `VSS`, `INP`, `INN`, `TP`, `TN` in, `ATP`, `ATN` out) are `real` volts; the mode pins
`EN`, `TM1`, `TM0` and the hysteresis code `HYS1 HYS0` are logic, as the chip's logic drives them;
`OUT` is logic. The mode table is the architecture's ("Top level"):

| EN | TM1 TM0 | mode | compared | ATP, ATN | OUT |
|---|---|---|---|---|---|
| 0 | x x | power-down | - | open (0.0) | 0 |
| 1 | 0 0 | normal | INP - INN | open (0.0) | compares |
| 1 | 0 1 | offset test | TP - TN | open (0.0) | compares |
| 1 | 1 0 | gain test | TP - TN | stage-2 output | compares |
| 1 | 1 1 | observe | INP - INN | stage-2 output | compares |

The hysteresis code sets the total width of the band in every mode while EN is high:

| HYS1 HYS0 | width |
|---|---|
| 0 0 | none |
| 0 1 | `VH01_MV` (about 2 mV at tt) |
| 1 0 | `VH10_MV` (about 4 mV) |
| 1 1 | `VH11_MV` (about 8 mV) |

OUT is 0 for `TWAKE` after EN rises (the bias's wake-up), and X when enabled with VDD below the
operating range (1.62 V): the model does not know the answer there. The exception is the supply
qualification: below `VON` on a rising supply and below `VOFF` on a falling one, `zt_uvlo`
holds OUT low, and so does the model. A real net has no high impedance, so an open ATEST pin
reads 0.0.

Use: compile the corner's parameters ahead of the model, for example
`iverilog -g2012 -I model model/params/tt.svh model/zt_comp.sv your_bench.sv`. Instance
parameters: `SEED` (the instance's offset and noise draws), `MISMATCH` and `NOISE` (both on by
default; off, the model is the corner's nominal comparator), `DT_NS` (the update step, 10 ps) and
`TNOISE_NS` (the noise's draw interval, 1 ns).

## Equations

Voltages input-referred, in volts; every update at the fixed step DT, whatever the inputs do:

    x   = (INP - INN or TP - TN) - VTRIP - vos - h    trip point, the instance's offset and
    h   = +VH/2 with OUT low, -VH/2 with OUT high     the hysteresis of the code
    y1 += (x - y1) * (1 - exp(-DT/TAU1))              preamp: one pole
    yo  = y1 + vnoise                                 its output, with the input-referred noise
    i   = clamp(G2 * yo, SR2)                         d2s pair: SR2 is the whole tail on one side
    zr += (ZR - zr) * (1 - exp(-DT/TZ))  if i = -SR2  the side a rising D needs, starved, drifts
    zr -= DT * (1 + i/SR2) / 2           if i > 0     and is pulled back by the pair's current,
    zr -= DT * (1 + i/SR2) / 20          otherwise    ten times slower before the input crosses
    zf                                                the same for a falling D (i = +SR2, 1 - i/SR2)
    y2 += DT * (i - y2/TAU2)                          d2s: a transconductor slewing at SR2 into a
    y2  = clamp(y2, 1)                                node of time constant TAU2, swing +-1, held
                                                      while zr > 0 and i > 0 (zf > 0 and i < 0)
    D   = y2 > 0                                      the buffer's threshold
    OUT = D, T0R later rising, T0F later falling
    ATP, ATN = ATEST_CM +- clamp(A * yo, ATEST_MAX)/2 in gain test and observe

- **Delay against overdrive (review FC-8).** The transistors' delay falls about 0.7 to 0.9 ns a
  decade of overdrive, which `t0 + k/Vod` fits poorly. Here a large step is set by the preamp's
  pole (`TAU1 * ln(100 mV / Vod)`) and the d2s stage's slewing; the 10 mV step is never fitted on.
- **Memory of a starved side.** With the input far past the trip point the d2s pair steers its
  whole tail to one side, and the other side's diode-connected PMOS (A for a rising OUT, B and the
  NMOS mirror's C for a falling one) drifts toward the rail in subthreshold. A step must pull it
  back before D can move, so a step from a settled input is slower than one that follows a short
  hold. The transistors' drift is logarithmic and settles after about 100 us; the model's is first
  order (`TZ_NS`, 32 to 239 ns over the corners in M8), so it reaches the settled delay `ZR_NS`
  (`ZF_NS` falling, in ns at full drive) sooner and is the slower of the two in between. Before
  the input crosses, the pull-back is ten times slower: a step carries the memory into its delay,
  while a slow ramp recovers the side before its crossing, as the transistors do.
- **Ramps (second review, case 3).** On a slow ramp the d2s stage is linear and its node's time
  constant adds to the lag: the converter's ramp needs no rule of its own, and the lag does not
  depend on the simulator's step. The plan's integrating rule (accumulate `Vod * dt / k` after the
  crossing), written for `t0 + k/Vod`, is replaced by these equations.
- **Offset.** One Gaussian draw of `SIGMA_OS_MV` per instance, from `SEED`.
- **Hysteresis.** The threshold moves by half the code's width in the direction that holds OUT,
  so the band stays centred on the trip point. The state is OUT before its fixed delay,
  because zt_hyst is steered from NB (the NAND of D, RDY and VOK): while OUT is held low, during the
  wake-up and below the supply qualification, the threshold is the rising one, and EN low
  clears it. The shift is applied at the preamp's input, so ATEST carries it too.
- **Noise (review FC-7).** A Gaussian of `VN_UVRMS` drawn every `TNOISE` (half the period of the
  specification's 500 MHz noise band) and held between draws, on its own clock: never at input
  updates, so the noise does not depend on the simulator's step. It is added at the preamp's
  output because `VN_UVRMS` is the transistors' noise there, referred back through the gain.
- **Wake-up.** `TWAKE_NS`, from EN's rise to OUT at VDD/2 with 10 mV of overdrive. It holds the
  slower of RDY and VOK's rising delay, whichever the corner has.
- **Supply qualification.** `VON_V` and `VOFF_V`, zt_uvlo's thresholds from the `uvlo` bench's
  DC sweeps. VOK's own rising delay is not modelled apart: between `VON` and 1.62 V OUT is X
  anyway.

## Parameters and the fit (`make model`)

`make model` runs `signoff sim signoff/model_fit.toml` at the five corners: the transistors' steps
(100 mV, 200 ps edges, ending 2, 5, 10, 20 and 50 mV past the trip point, each after the input of
the segment before it, from a settled input, and after a hold of 10 ns, or 300 ns at 5 and
20 mV), ramps at 0.1, 1 and 0.05 mV/ns, the trip point (one operating point with a servo from OUT to the input, as in the `offset`
bench), ATEST in gain test and the wake-up (`benches/model_tr.sp`, `benches/model_wake.sp` through
`model/bench.tcl fit`), the noise bench, the `uvlo` bench, the `hyst` bench at codes 01, 10 and 11
(Vcm 1.05 V), and 50 fixed-seed offset samples (SEED, 7 by default). `model/fit.tcl` fits the delay
parameters by least squares on the steps at 2, 5, 20 and 50 mV (all three histories) and the
ramps at 1 and 0.05 mV/ns. The model's equations are stepped in Tcl, each point after the input
that precedes it, read from `benches/model_tr.sp` itself. Nelder-Mead runs from a fixed start,
300 iterations on the four parameters without memory and `model_tr`'s own points, then 500 on
all seven and every point. The rest is taken as measured (the widths are the `hyst` bench's
`vh_mv`), and the fit rewrites `model/params/CORNER.svh`. Then it runs the check at tt and prints `err10_pct`, `err10_settled_pct`,
`ramp_err_pct` and `hyst_err_pct`.

## The checks

- **`model` bench** (sign-off, every corner; review PL-2: its `cell` lists the leaf blocks, so the
  drawn core stays extracted): the transistors' 10 mV steps and 0.1 mV/ns ramp, nothing else
  (`benches/model_check.sp`: each after the 30 ns of input that `benches/model_tr.sp` gives it),
  and 10 mV steps from a settled input 90 mV before the trip point (the `tpd` bench's rising step
  and its mirror), then the model on the same stimuli with the **committed** parameters of that
  corner (review PL-4: never a fit made in the same run) in Icarus (`model/tb_zt_comp_check.sv`,
  which holds the settled level for ten `TZ_NS`). `err10_pct` is the locked row `model_delay`
  (within 15%, the worse edge), and `err10_settled_pct` the project row `model_delay_settled` (the
  same on the settled steps); `ramp_err_pct`, the same for the trip error on the 0.1 mV/ns ramp,
  is the project row `model_ramp` (second review, case 3). The bench also compares the width at
  code 11: the transistors' from the two operating points of `benches/hyst.sp`, the model's from a
  0.01 mV/ns ramp up and down through the band, less the lag that the same ramp shows at code 00. `hyst_err_pct` is the project row `model_hyst` (within 15%).
  Two planted faults must fail `model_delay`: `tests/faults/model_param.patch` perturbs one
  committed parameter, and `tests/faults/d2s_tail_one_unit.patch` draws the d2s tail as one unit of
  the bias mirror in place of 2.5 (review LR-8), so that the transistors slow down and the committed
  model no longer agrees with them. In run S25 (the README's "Results"), with M8's parameters:
  `model_delay` 3.21% (ff_cold) to 8.11% (ss_cold), `model_delay_settled` 0.60% (ff_hot) to 5.06%
  (ss_cold), `model_ramp` 2.97% (ss_cold) to 13.93% (ff_hot), `model_hyst` under 0.002%; the
  faults read 22.5% (`model_param`, tt) and 16.4% to 24.4% (`d2s_tail_one_unit`).
- **`model_modes` bench** (sign-off, no corners; `model/tb_zt_comp_modes.sv`): every mode of the
  table, the wake-up, the band of every hysteresis code (OUT holds at 0.4 of the width past the trip
  point and switches at 0.6), none at code 00, and EN low clearing it, X below the operating range
  and OUT low below the supply qualification's thresholds, the sigma of 200 instances' offsets, and
  the noise at ATEST with inputs updated every 10 ps and every 500 ps (FC-7): rows `model_modes`
  (failures) and `model_noise_rate` (the difference, at most 5%).
- `tests/model.test`: the readers of both benches' logs and of the `hyst` logs, the equations, the
  fit and the parameter files.
