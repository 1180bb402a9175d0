# zinc-trip

A continuous-time comparator IP on SKY130 for the zero-current detector of a synchronous buck
converter. It watches the converter's level-shifted current sense (common mode 0.9 to 1.2 V,
behind 500 ohm) and raises OUT when the inductor current crosses zero, so that the controller
turns the low-side switch off before the current reverses. A tester reaches its offset and gain
through static test-mode pins. VDD 1.62 to 1.98 V, -40 to 125 C.

Every block is in transistors (xschem leaf schematics, hand-written SPICE above them), and the
preamp core `zt_preamp` is drawn (`layout/zt_preamp.tcl`, Magic with the kit's generators) and
simulated from its extraction in every bench; the other analog blocks are still schematics. The
mode logic `zt_ctrl` is RTL (`rtl/zt_ctrl.sv`) taken through OpenROAD on sky130hd (`flow/`), and
its gate netlist, converted to kit cells, is what the transistor benches simulate. A real-number
SystemVerilog model (`model/zt_comp.sv`, fitted per corner) stands in for the transistors in a
chip's verification. The sign-off command judges all of it at five corners.

**Datasheet: [`doc/datasheet.md`](doc/datasheet.md)** (every figure with its source and run, the
area, the curves).

## Block diagram

```
 EN TM1 TM0 ──► zt_ctrl ──► PD PDB TSEL TSELB AEN AENB (static)
                                 │
 INP ─┐   zt_testmux             ▼
 INN ─┼─► input TGs ─► GP,GN ─► zt_preamp ─► O2P,O2N ─► zt_d2s ─► D ─► zt_outbuf ─► OUT
 TP  ─┤   (lvt TGs)             stage 1 ─ O1P,O1N ─ stage 2   (PD: D low)  (OUT = D·PDB·RDY)
 TN  ─┘                           ▲ VBN            ▲ VBN  │                 ▲ RDY
                       zt_bias ───┴── VBN ─────────┴──────┤                 │
                       (constant gm, start-up) ── RDY ────┼─────────────────┘
                         zt_testmux ATEST: 20 kohm, TG (AEN) ─► ATP, ATN
```

| block | source | drawn | what it is |
|---|---|---|---|
| `zt_bias` | `xschem/zt_bias.sch` | no | beta multiplier (Rb of `res_high_po`, so gm·Rd tracks), start-up from the RDY replica, RDY about 100 ns after the replica passes half its current, power-down of every branch |
| `zt_preamp` | `xschem/zt_preamp.sch` | yes: `layout/zt_preamp.tcl` | two RC-degenerated stages: `nfet_01v8_lvt` pairs, `res_high_po` loads, split tails, a centre-tapped bridge 2Rs ‖ Cs/2 (two antiparallel MIM halves) with its tap bypassed, gate shunts to a bypassed mid node |
| `zt_d2s` | `xschem/zt_d2s.sch` | no | current-mirror OTA, D rail to rail; power-down switch on the mirrors and a clamp on D |
| `zt_outbuf` | `xschem/zt_outbuf.sch` | no | NAND3 and inverter: OUT = D·PDB·RDY |
| `zt_testmux` | `xschem/zt_testmux.sch` | no | lvt input TGs (INP/INN or TP/TN), ATEST through 20 kohm and a TG |
| `zt_ctrl` | `rtl/zt_ctrl.sv`; `spice/zt_ctrl.spice` generated from the flow's netlist by `flow/v2spice.tcl` | yes: OpenROAD flow `flow/run.sh` (sky130hd, 15 cells) | mode decode (PD, PDB, TSEL, TSELB, AEN, AENB from EN, TM1, TM0), combinational |
| `zt_comp` | `spice/zt_comp.spice` | no (marked wire loads on GP, GN, O2P, O2N) | the top level |

## Results

The runs, all of 2026-12-24:

- **S1**: `signoff run signoff/zt_comp.toml` on the first cut, every block a schematic, the
  core's routing as marked wire loads (the run that the first cut landed with).
- **S2**: `signoff run signoff/zt_comp.toml` in `.ci/run` on a clean clone of commit 2030ae3
  (19 min on 8 cores), with the core drawn: `zt_preamp` simulated from its extracted layout
  (capacitance only), the other blocks schematics, zt_ctrl hand-written kit cells. `SIGNOFF OPEN`.
- **K1**: `make core` in that same CI run: the core alone, `SIGNOFF PASS`.
- **M1**: the steps of `make model` run by hand in a scratch copy of the working tree (before
  the shunt resize): `signoff sim signoff/model_fit.toml` model_fit and noise at the five
  corners, and offset with 50 samples from seed 7 at each.
- **D1**: S2's output folder with `preamp_ac`, `noise` and `zin` rerun on their new decks (the
  curves, the stage figures, the shunt margin), hand-written zt_ctrl.
- **S3**: `.ci/run` on a clean clone of commit a152043 (model, logic, datasheet generator; 65 min
  on 8 cores): `SIGNOFF OPEN`, every fault caught. It found the shunt margin under 3 ("Design
  failures", "Gate shunt margin under 3 with the flow's zt_ctrl").
- **M2**: `signoff sim signoff/model_fit.toml model_fit noise` at the five corners on the resized
  shunts, then `model/fit.tcl` with M1's offset samples (the shunts carry no DC current):
  the committed `model/params/`.
- **S4**: `.ci/run` on a clean clone of commit 1114914 (the shunts resized, the model refitted):
  80 min on 8 cores, `SIGNOFF OPEN` (only `startup_out` open), all five planted faults caught;
  **K2**: `make core` in it, `SIGNOFF PASS`.
- **S5**: `.ci/run` on a clean clone of commit 42ec639 (S4's commit with its docs, before the CI
  work) beside `../shared`, empty HOME: 71 min on 8 cores, `SIGNOFF OPEN` (only `startup_out`),
  all five faults caught. Other simulations shared the machine for part of it, so its times are
  upper bounds.
- **M3**: `make model` run whole on a clean clone of commit d1cada1 with an empty HOME, after
  `scripts/setup.sh`: 5.5 min on 8 cores, exit 0. It wrote the committed `model/params/`.
- **S6**: `.ci/run` on a clean clone of commit 84620a3 (the trip point from a servo, the model
  bench's short check, M3's parameters) beside `../shared`, empty HOME: 10.6 min on 8 cores,
  `SIGNOFF OPEN` (only `startup_out`), all six planted faults caught; **K3**: `make core` in it,
  `SIGNOFF PASS`. The datasheet is generated from S6 and K3.
- **T1**: `bash scripts/setup.sh && make typ`, then `make ate MODE=offset`, on a clean clone of
  84620a3 with an empty HOME.
- **S8**: `.ci/run` on a clean clone of commit d83eef3 (this issue's last code and docs change)
  beside a copy of `../shared`, empty HOME: 10.6 min on 8 cores, `SIGNOFF OPEN` (only
  `startup_out`), all six faults caught; in that clone `make typ` took 57 s (33 runs, none
  failed) and `make ate MODE=offset` 5 s (-0.1001 mV). Its figures equal S6's.

The sign-off prints every zt_comp row "on the schematic" because four analog blocks are still
schematics; each deck's `cells.spice` holds "zt_preamp, extracted by Magic". Each figure is the
worst over the three common modes 0.9, 1.05 and 1.2 V (Vcm in brackets where it matters).
Corners: tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 125 and -40 C, resistors and capacitors
high), ff_cold and ff_hot (1.98 V, -40 and 125 C, low). The noise figures of S1 and S2 were
integrated to 446.7 MHz only (about 9% low); S4's and S6's cover 1 kHz to 500 MHz.

| row (the specification's) | limit | schematic, worst (S1) | extracted core, tt (S6) | extracted core, worst (S6) | model, worst (S6) |
|---|---|---|---|---|---|
| propagation delay, 10 mV overdrive | at most 6 ns | 2.05 ns, ss_hot, 0.9 V | 1.94 ns | 2.25 ns, ss_hot, 0.9 V | 2.19 ns, ss_hot (Vcm 1.05 V) |
| preamp gain, 1 MHz | at least 20 dB | 23.59 dB, ss_cold, 0.9 V | 23.73 dB | 22.41 dB, ss_cold, 0.9 V | ATEST gain, a parameter |
| preamp bandwidth | at least 250 MHz | 352.5 MHz, ss_hot, 1.05 V | 343.2 MHz | 306.2 MHz, ss_hot, 0.9 V | a pole of 0.31 to 0.39 ns |
| input-referred noise, 1 kHz to 500 MHz (estimate) | at most 500 uV rms | 166.3 uV, ss_hot, 0.9 V (to 446.7 MHz) | 149.1 uV | 198.0 uV, ss_hot, 0.9 V | the parameter (1.05 V) |
| offset sigma, 50 samples, tt | at most 3 mV | 1.81 mV | 2.00 mV (0.9 V) | (typical only) | 1.83 mV (M3, seed 7) |
| real part at each preamp gate, 1 MHz to 5 GHz | at least 0 ohm | 5.91 ohm, ff_cold, 1.05 V | 8.73 ohm | 5.55 ohm, ff_cold, 1.05 V | not modelled |
| supply current | at most 1100 uA | 843.0 uA (tt) | 825.5 uA | (typical only) | not modelled |
| power-down current | at most 2 uA | 0.84 uA, ff_hot | (not run at tt) | 0.87 uA, ff_hot | not modelled |
| model's 10 mV delay against the transistors | within 15% | not built | 3.35% | 3.51%, ss_cold | (this row) |
| delay at 5 mV (stretch) | at most 6 ns | 2.26 ns, ss_hot, 0.9 V | 2.16 ns | 2.49 ns, ss_hot, 0.9 V | 2.45 ns, ss_hot (1.05 V) |
| integrated noise (stretch) | at most 300 uV rms | 166.3 uV, ss_hot, 0.9 V (to 446.7 MHz) | 149.1 uV | 198.0 uV, ss_hot, 0.9 V | the parameter |

The project's own rows:

| row | limit | schematic, worst (S1) | extracted core, tt (S6) | extracted core, worst (S6) |
|---|---|---|---|---|
| 10 mV delay at typical (the proof it works) | at most 6 ns | 1.80 ns (tt) | 1.94 ns | (typical only) |
| 10 mV delay in observe mode, 2 pF on ATP/ATN | at most 6 ns | 2.37 ns, ss_hot, 0.9 V | 2.30 ns | 2.64 ns, ss_hot, 0.9 V |
| offset sigma at ss_cold, 50 samples | at most 3 mV | (new row) | | 2.10 mV (0.9 V) |
| offset sigma at ff_hot, 50 samples | at most 3 mV | (new row) | | 2.02 mV (0.9 V) |
| trip point with no mismatch | -1 to 1 mV | -0.245 mV, ss_cold, 0.9 V | -0.113 mV | -0.286 mV, ss_cold, 0.9 V |
| OUT during supply ramps and EN edges | at most 0.81 V | **0.913 V, ff_hot: missed** | 0.278 V | **0.917 V, ff_hot: missed, pending** |
| trips right after every start | 1 | 1 at every corner | 1 | 1 at every corner |
| start-up branch current when running | at most 1 uA | 0.0125 uA, ss_hot | 0.0024 uA | 0.0050 uA, ff_cold |
| headroom, least Vds - Vdsat | at least 50 mV | 147.7 mV, ss_cold, 1.2 V | 290.8 mV | 132.1 mV, ss_cold, 1.2 V |
| input TG on-resistance, 0.9 to 1.2 V | at most 250 ohm | 219.9 ohm, ss_cold | 75.5 ohm | 219.9 ohm, ss_cold |
| output buffer's own current (crowbar) | at most 2 uA | 0.86 uA, ff_hot, 0.9 V | 0.10 uA | 0.82 uA, ff_hot, 1.2 V |
| gate real part, gates driven in phase | at least 0 ohm | 13.10 ohm, ss_hot, 1.2 V | 23.14 ohm | 18.72 ohm, ss_hot, 1.2 V |
| gate shunt margin (review FC-5) | at least 3 | (new row) | 6.41 | 4.17, ss_cold, 0.9 V |
| at ff, 1.62 V, 125 C, low resistors: headroom / gain / bandwidth / 10 mV delay | 50 mV / 20 dB / 250 MHz / 6 ns | 177.8 mV / 23.87 dB / 373.3 MHz / 1.82 ns | | 179.1 mV / 23.21 dB / 339.9 MHz / 1.95 ns |
| model's trip error on a 0.1 mV/ns ramp (second review, case 3) | within 15% | (new row) | 5.37% | 5.37%, tt |
| model's own bench: every mode, wake-up, offset draws | 0 failures | (new row) | 0 of 24 | (no corners) |
| model's noise at 10 ps and 500 ps input updates (FC-7) | within 5% | (new row) | 0.008% | (no corners) |
| zt_ctrl RTL bench, all 8 vectors / the gate netlist's | 0 failures | (new rows) | 0 / 0 | (no corners) |
| zt_ctrl routed: setup / hold slack, slow and fast Liberty | at least 0 ns | (new rows) | 2.213 / 0.219 ns | (no corners) |
| zt_ctrl: unconstrained outputs, router DRC, Magic DRC, LVS mismatches | 0 each | (new rows) | 0, 0, 0, 0 | (no corners) |

What changed from S5 to S6 (this issue's CI work; no circuit changed):

- **The trip point.** `offset`, `tpd` and the model bench no longer sweep vd (61 coarse and 81 fine
  DC points, most of which fell back on gmin stepping). A servo in the bench holds OUT at VDD/2
  and one operating point gives the trip point ("Design failures", "DC sweeps fell back on gmin
  stepping at every point"). No offset run of S6 falls back past its only operating point, and a
  sample takes one DC point. The offset sigmas are those of S5 within 2 uV (2.00, 2.10 and
  2.02 mV at tt, ss_cold and ff_hot, the same seeds, samples and common modes); the trip points
  with no mismatch moved by at most 7 uV, the sweep's interpolation error.
- **The transients** give TMAX: 20 ps in `tpd` and the model bench (their print step is 10 ps;
  at 50 ps the falling delay read 6 ps short), 20 ns in `ipd`, 100 ps and 100 ns in the fit's
  wake-up and the tester's ramp. `idd` and `startup` keep TMAX at their print step, because
  longer steps moved their settled currents. Each saves only what it measures.
- **The model bench's check** simulates the 10 mV steps and the 0.1 mV/ns ramp only
  (`benches/model_check.sp`, 580 ns in place of 1300 ns); the fit's steps, ramps, ATEST and
  wake-up stay in `make model`. With M2's parameters (`.ci/run` on a clean clone of commit
  5f89548, which stopped on six ss_cold offset samples that the first servo did not converge)
  `model_delay` read 4.57% at worst (4.57% in S5), but `model_ramp` 5.35% (6.79% in S5): the ramp
  error is measured from the trip point, which the sweep put up to 7 uV off. Referred to S5's
  trip points, that run's ramp errors equal S5's within 0.1 uV at all five corners. With M3's
  parameters (S6) the two rows read 3.51% and 5.37% at worst.
- **The model's fit** ran whole from a clean clone (M3, 5.5 minutes) and its parameters are
  committed: every delay parameter within 6% of M2's, the trip points now the servo's
  and the offset sigmas 1.81 to 1.87 mV (M2's 1.69 to 1.73 mV came from samples drawn before the
  gate shunts were resized).
- **A sixth planted fault** (review LR-8): `tests/faults/d2s_tail_one_unit.patch` draws the d2s
  tail as one unit of the bias mirror (7.5/0.5) in place of 2.5. The transistors slow down and
  `model_delay` fails at every corner (16.3% to 22.2% in S6). The faults that rerun the model
  bench now take 4 minutes each in place of 28.

### CI time

Each bench's runs and their time, from the run folders of S5 (before), S6 (after) and S8 (the
last commit), by
`tclsh scripts/bench_time.tcl build/signoff/zt_comp`. A run's time is the span from its command
file to its log's last write; a run uses one core, so the seconds of all runs are the bench's CPU
time.

| bench | runs | S5: seconds, all runs | S5: longest run, s | S6: seconds, all runs | S6: longest run, s | S8: seconds, all runs |
|---|---:|---:|---:|---:|---:|---:|
| `offset` | 465 | 15,715 | 150 | 437 | 2 | 447 |
| `model` | 5 | 1,752 | 454 | 252 | 56 | 248 |
| `tpd` | 18 | 1,722 | 217 | 384 | 28 | 311 |
| `startup` | 5 | 215 | 46 | 214 | 47 | 237 |
| `idd` | 15 | 104 | 9 | 120 | 10 | 128 |
| `model_modes` | 1 | 79 | 79 | 83 | 83 | 90 |
| `logic_flow` | 1 | 61 | 61 | 65 | 65 | 67 |
| `zin` | 15 | 46 | 7 | 70 | 11 | 58 |
| `preamp_ac` | 18 | 27 | 2 | 26 | 3 | 25 |
| `headroom` | 18 | 18 | 2 | 19 | 2 | 21 |
| `noise` | 15 | 17 | 2 | 23 | 3 | 21 |
| `ipd` | 1 | 6 | 6 | 2 | 2 | 2 |
| `tg` | 5 | 3 | 1 | 1 | 1 | 3 |
| `logic_rtl` | 1 | 0 | 0 | 0 | 0 | 0 |
| all benches | | 19,765 | | 1,696 | | 1,658 |

| planted fault | bench it reruns | runs | S5: seconds, all runs | S6: seconds, all runs | S6: fault from patch to verdict, s | S8: seconds, all runs |
|---|---|---:|---:|---:|---:|---:|
| `model_param` | `model` | 5 | 2,986 | 451 | 253 | 473 |
| `d2s_tail_one_unit` | `model` | 5 | (new) | 438 | 246 | 475 |
| `no_startup` | `startup` | 5 | 309 | 353 | 198 | 389 |
| `no_mid_bypass` | `zin` | 15 | 102 | 116 | 66 | 130 |
| `v2spice_vnb` | `logic_flow` | 1 | 55 | 68 | 69 | 71 |
| `ctrl_aen_mode` | `logic_rtl` | 1 | 0 | 0 | 1 | 0 |

The whole `.ci/run`: 71 min in S5 (the sign-off's spec check 2,510 s, its faults 1,657 s, the rest
about 90 s), 10.6 min in S6 (275 s, 255 s and about 110 s) and 10.6 min in S8 (276 s, 266 s,
and `make core`'s own checks 14 s, from the two `report.json` files). The faults run side by side, so
their wall time is the longest one's. Each bench gives `minutes`, its time-out a run.

What changed from S2 to S4, read from S4's decks and logs:

- **The shunts (review FC-5).** S3 found the margin 1.41 to 3.12 once zt_ctrl came from the flow:
  the stage-1 gates' common-mode conductance without the shunts goes to -62 uS near 250 MHz,
  which the hand-written zt_ctrl's weak outputs had hidden. RSH1A and RSH1B went from 0.69 x 25
  to 0.69 x 8: the margin is 4.17 to 10.1 in S4 (row `shunt_margin`), for about 0.8 dB of gain at
  the input divider (least 22.41 dB, ss_cold) and a higher input pole (`fin_mhz` 366.7 to
  438.2 MHz, against 342.4 to 404.2 MHz in S2). The full
  story is in "Design failures".
- **Noise.** The `noise` bench stopped at 446.7 MHz; it now integrates to 500 MHz: the worst
  figure went from 170.4 uV (S2) to 186.5 uV (S3, the whole band) and 198.0 uV (S4, the
  stronger shunts), all at ss_hot, 0.9 V.
- **Offset.** The flow's zt_ctrl has more devices, so the fixed-seed mismatch draws fall on the
  analog devices in another order: sigma 2.00 mV at tt (1.85 in S2), 2.10 and 2.02 mV at the
  temperature ends; not a design change.
- **Model.** The model's 10 mV delay is within 4.6% of the transistors' at every corner and
  its 0.1 mV/ns ramp within 6.8%, both points never fitted on (the parameters of M2).
- **Logic.** zt_ctrl: 15 cells on sky130hd (die 60.26 x 62.56 um), 2.213 ns of setup slack
  against 5 ns pin to pin; its own LVS (Magic, netgen) and both DRCs clean. The slow and fast
  Liberty are the kit's nearest views (ss 100 C 1.60 V, ff -40 C 1.95 V): the kit has no view at
  125 C or 1.98 V, and one SPEF serves both corners.
- **The stages:** the datasheet gives each stage's gain and bandwidth (`gain1_db`, `bw1_mhz`,
  `gain2_db`, `bw2_mhz`) and the input pole at every corner. GP and GN carry 18.6 and 19.1 fF of wiring
  inside the core (K1), plus the marked 10 fF outside it.
- **Headroom.** The least margin is still the d2s input pair, 132.1 mV at ss_cold: O2 sits about
  11 mV higher than on the schematic (stage 2's tails drawn as six 6.25 um fingers; not measured
  apart).

The drawn core alone (K2, and K3 the same): `core_bw` at least 694.9 MHz (ss_hot, 0.9 V; locked limit 250 MHz),
area 27,506 um2 (`zt_preamp.area_um2`), 871 fF of wiring.

### Corners beyond the sign-off (`make corners`, run C1 of 2026-12-24)

`make corners` ran whole once (504 runs at 21 corners, 0 failed, schematics of the first cut with
marked wire loads, before the core was drawn). Its worst figures at the corners the sign-off does
not run:

| figure | sf (slow N, fast P) | fs (fast N, slow P) | ff at 1.62 V |
|---|---|---|---|
| 10 mV delay | 1.92 ns, 1.62 V 125 C | 1.95 ns, 1.62 V 125 C | 1.82 ns, 125 C |
| 5 mV delay | 2.17 ns | 2.20 ns | 2.11 ns |
| 10 mV delay, observe mode | 2.29 ns | 2.30 ns | 2.23 ns |
| preamp gain | 22.99 dB, 1.62 V -40 C | 23.93 dB, 1.62 V -40 C | 23.29 dB, -40 C |
| preamp bandwidth | 365.4 MHz, 1.62 V 125 C | 358.8 MHz, 1.62 V 125 C | 373.3 MHz, 125 C |
| noise | 159.7 uV | 157.0 uV | 149.7 uV |
| gate real part | 6.30 ohm, 1.98 V 125 C | 6.45 ohm, 1.98 V 125 C | 8.06 ohm, -40 C |
| supply current | 1033 uA, 1.98 V 125 C | **1107 uA**, 1.98 V 125 C | **1169 uA**, 125 C |
| power-down current | 0.13 uA | 0.56 uA | 0.54 uA |
| OUT during supply ramps | **0.903 V**, 125 C | **0.934 V**, 125 C | **0.913 V**, 125 C |
| headroom | **20.3 mV**, 1.62 V -40 C | 131.6 mV | 177.8 mV |
| input TG on-resistance | 183.5 ohm | 96.5 ohm | 85.3 ohm |

Bold: beyond a limit or a project bound there. Supply current is a row of the specification at
typical only, and headroom and OUT during ramps are project rows, so none goes on the pending
list as a row of its own; each has its note with its cause in "Design failures" (OUT during
ramps is the pending `startup_out` case at every hot corner).

What is not met or not built stands in `signoff/pending`, with its reason; CI prints it.

## Set-up and the two commands

On a fresh machine of this kind (Debian with the EDA tools, the kit under `PDK_ROOT` and the
`signoff` command), each of these does all its own set-up:

    bash scripts/setup.sh && make typ      # every bench at typical, as a table
    bash scripts/setup.sh && make test     # what CI runs: the Tcl tests, then the sign-offs

`scripts/setup.sh` installs the Debian packages the project uses (Tcl with tcllib, make, patch,
time, gnuplot) and checks the rest (xschem, ngspice, Magic, Icarus Verilog, Yosys, OpenROAD and
its flow scripts under `FLOW_HOME`, netgen, `signoff`). CI (`.ci/run`) runs the second command on a clean clone with an empty HOME.

On a clean clone of commit 84620a3 with an empty HOME and 8 cores, the first command took 1.0 min
(run T1: 33 runs, none failed) and the second, inside `.ci/run`, 10.6 min (run S6). `make typ`
prints each bench's figures under that bench, with units; its first two tables in T1:

```
tpd
  run                   td10_ns  td5_ns  td10_obs_ns  trip_mv
                        ns       ns      ns           mV
  tt vcm=0.9            1.9165   2.1325  2.27         -0.1129
  tt vcm=0.9 vdd=1.62   2.0269   2.267   2.4081       -0.21895
  tt vcm=1.05           1.9412   2.1643  2.2962       -0.11107
  tt vcm=1.05 vdd=1.62  2.0198   2.2564  2.3836       -0.2138
  tt vcm=1.2            1.9373   2.1563  2.28         -0.10926
  tt vcm=1.2 vdd=1.62   2.0038   2.2353  2.3518       -0.20983

preamp_ac
  run                   gain_db  bw_mhz  peak_db  fin_mhz
                        dB       MHz     dB       MHz
  tt vcm=0.9            23.587   350.57  1e-05    410.86
  ...
```

## Make targets

| target | what it does |
|---|---|
| `make netlist` | the leaf netlists from the xschem schematics, into `build/netlist/` |
| `make build/gds/zt_preamp.gds` | the drawn core: runs `layout/zt_preamp.tcl` in Magic (in `build/gds/run/`), which places the kit's device generators and wires them; every target that simulates needs it and builds it first |
| `make typ` | every bench at tt (mismatch off), then each bench's figures as a table of its own (`scripts/results.tcl`) |
| `make corners` | the designers' sweep, `signoff/corners.toml`: tt, ss, ff, sf, fs at 1.62 and 1.98 V, -40 and 125 C, as a table (not a sign-off); the core extracted, as in the sign-off (run C1 predates that) |
| `make pictures` | the two PNGs in `doc/` (generated): the `zt_preamp` sheet printed by xschem under Xvfb, the drawn core by `scripts/layout_png.py` in KLayout; needs `xvfb-run` and ImageMagick's `convert`, which CI does not install |
| `make mc SEED=7` | offset under mismatch from that seed (SAMPLES=50): each sample and their sigma |
| `make ate MODE=offset` | the tester's offset ramp in offset-test mode; prints the trip point |
| `make ate MODE=gain` | the tester's gain read-out in gain-test mode; prints the gain |
| `make core` | the drawn core and its own sign-off, `signoff run signoff/zt_preamp.toml`: DRC with the kit's KLayout deck and Magic's full rules, netgen LVS against `build/netlist/zt_preamp.spice`, C-only extraction, and the row `core_bw` (bench `core_ac`) at the five corners |
| `make model` | the model's fit: `signoff sim signoff/model_fit.toml` at the five corners (the transistors' steps at 2, 5, 20 and 50 mV, ramps at 1 and 0.05 mV/ns, ATEST, wake-up; the noise bench; 50 offset samples from SEED), `model/fit.tcl` rewrites `model/params/CORNER.svh` (generated), then the check at tt prints `err10_pct` and `ramp_err_pct` (see `model/README.md`). Run M3: 5.5 min from a clean clone; it printed 3.35% and 5.37% |
| `make logic-check` | the logic: the exhaustive bench on `rtl/zt_ctrl.sv` (Icarus), then the OpenROAD flow in `build/flow` (`flow/run.sh`: timing at the slow and fast Liberty against a 10 ns virtual clock, the router's and Magic's DRC, Magic extraction and netgen LVS, the bench on the gate netlist) and `build/flow/zt_ctrl.spice` |
| `make logic` | the same, and rewrites `spice/zt_ctrl.spice` (generated) |
| `make datasheet RUN_NAME=S6 CORE_NAME=K3` | `doc/datasheet.md` and its plots (generated) by `scripts/datasheet.tcl` from a sign-off run's folder (`RUN`, default `build/signoff/zt_comp`) and the core's (`CORE_RUN`); fails on any missing row, figure or curve |
| `make test` | what CI runs: `tclsh tests/all.tcl`, `make core`, `make logic-check`, `signoff run signoff/zt_comp.toml`, then the datasheet's generator on that run into `build/datasheet` |

A bad `MODE` or `SEED` stops with a one-line error naming what is allowed. On the first cut
(schematics), `make mc SEED=7`, run on 2026-12-24, gave a sigma of 1.90 mV over 50 samples at
each common mode (mean 0.12 mV); `make ate` at tt gave a trip point of -0.099 mV
(`MODE=offset`) and 24.30 dB (`MODE=gain`). On the drawn core
(a clean clone with an empty HOME, 2026-12-24): `make mc SEED=7` gave 1.70 to 1.71 mV over the
three common modes (mean -0.55 mV), `make ate` -0.100 mV (`MODE=offset`; -0.1001 mV in T1, in
4 s) and 24.21 dB
(`MODE=gain`; 24.37 dB at O2 itself), and `make typ` 33 runs with none failed.

## Sign-off

The project needs the machine's `signoff` command; it is the sign-off, and the project's
configuration is `signoff/zt_comp.toml`, which includes the locked copy of the specification's
limits, `signoff/zt_comp.limits.toml`, and simulates the core from its extracted layout. The
drawn core has its own, `signoff/zt_preamp.toml` (kind analog), which includes the locked
`signoff/zt_preamp.limits.toml` (its corners and the row `core_bw`). The last line of `signoff run` decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list; CI accepts it and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Documents

- `doc/review.md`: the project's review table (findings DR-1 to DR-7, the second review's cases,
  FC-1 to FC-8 of the review of the first cut, PL-1 to PL-7 of the plan of the drawn core and
  the model, and LR-1 to LR-8 of the review of the landed IP), each with the bench, row or planted
  fault that shows it and its latest result.
- `doc/failures.md`: design failures met, with their cause and fix.
- `doc/zt_preamp_sch.png`, `doc/zt_preamp_layout.png`: the `zt_preamp` sheet and the drawn
  core, generated by `make pictures`.
- `doc/design_review.rst`: the second review's cases that held for the plan.
- `doc/datasheet.md` with `doc/datasheet_*.png`: the datasheet, generated by
  `scripts/datasheet.tcl` from a sign-off run (it names the run).
- `model/README.md`: the real-number model: pins, equations, parameters, the fit and its checks.
- `tests/`: the Tcl tests (`tclsh tests/all.tcl`), the inputs that the project wrote for them in
  `tests/cases/`, those taken from elsewhere (an excerpt of the kit's LEF) in `tests/fixtures/`, and
  the planted faults in `tests/faults/`.
