# zinc-trip

A continuous-time comparator IP on SKY130 for the zero-current detector of a synchronous buck
converter. It watches the converter's level-shifted current sense (common mode 0.9 to 1.2 V,
behind 500 ohm) and raises OUT when the inductor current crosses zero, so that the controller
turns the low-side switch off before the current reverses. A tester reaches its offset and gain
through static test-mode pins. VDD 1.62 to 1.98 V, -40 to 125 C. A supply qualification
(`zt_uvlo`) holds OUT low while VDD is below its threshold (1.30 to 1.49 V over the corners) and
through a brown-out. Two static pins HYS1 HYS0 select a hysteresis of 2, 4 or 8 mV (typical), so
that a slow crossing inside the comparator's own noise gives OUT a single edge. A second top,
`zt_dual`, adds the converter's overcurrent comparator on the high-side sense: a second channel of
the same design on the same bias, enabled by ENOC, whose output OCOUT is held high (the safe state
for the protection) while that channel is off, waking or not ready, with a READY pin that tells
the controller when the IP works.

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
 EN TM1 TM0 HYS1 HYS0 ENOC ──► zt_ctrl ──► PD PDB TSEL TSELB AEN AENB HEN0 HEN1 (static)
                        RDY VOK OCWOKE ──►   └─► PDOC PDBOC HEN0OC HEN1OC, READY
 zt_chan (one channel):          │
 INP ─┐   zt_testmux             ▼
 INN ─┼─► input TGs ─► GP,GN ─► zt_preamp ─► O2P,O2N ─► zt_d2s ─► D ─► zt_outbuf ─► OUT
 TP  ─┤   (lvt TGs)             stage 1 ─ O1P,O1N ─ stage 2   (PD: D low)  (OUT = D·PDB·RDY·VOK)
 TN  ─┘                           ▲ VBN   TAIL     ▲ VBN  │              ▲ RDY ▲ VOK  └─► NB
                       zt_bias ───┴── VBN ─────────┴──────┤              │     │
                       (constant gm, start-up) ── RDY ────┼──────────────┘     │
                       zt_uvlo (V_on, V_off, delayed rise) ── VOK ─────────────┘
                         zt_testmux ATEST: 20 kohm, TG (AEN) ─► ATP, ATN
                       zt_hyst (HEN0 HEN1, VBN): 1, 2 or 4 units steered by NB into O2N or O2P

 zt_comp = zt_ctrl + zt_bias + zt_uvlo + zt_chan (TAIL on VSS)                ─► OUT
 zt_dual = zt_ctrl + zt_bias + zt_uvlo + zt_chan (ZCD: INP INN, TAIL on VSS)  ─► OUT
                                       + zt_chan (OC: OCP OCN, PDOC PDBOC HEN0OC HEN1OC,
                                                  ATEST open) ─► OCX ─► zt_ocen ─► OCOUT
                                         zt_ocen: TAIL switch (slow gate), wake timer ─► OCWOKE,
                                                  OCOUT = OCX + not ready
```

| block | source | drawn | what it is |
|---|---|---|---|
| `zt_bias` | `xschem/zt_bias.sch` | no | beta multiplier (Rb of `res_high_po`, so gm·Rd tracks), start-up from the RDY replica, RDY about 100 ns after the replica passes half its current, power-down of every branch |
| `zt_preamp` | `xschem/zt_preamp.sch` | yes: `layout/zt_preamp.tcl` | two RC-degenerated stages: `nfet_01v8_lvt` pairs, `res_high_po` loads, split tails, a centre-tapped bridge 2Rs ‖ Cs/2 (two antiparallel MIM halves) with its tap bypassed, gate shunts to a bypassed mid node; the tails' sources on a port TAIL of their own (bodies on VSS), so that a channel can switch them |
| `zt_d2s` | `xschem/zt_d2s.sch` | no | current-mirror OTA, D rail to rail; power-down switch on the mirrors and a clamp on D |
| `zt_outbuf` | `xschem/zt_outbuf.sch` | no | NAND4 and a Schmitt trigger: OUT = D·PDB·RDY·VOK; the NAND4's output is the port NB, which steers zt_hyst; the Schmitt moves OUT only once NB is 0.1 to 0.3 V past the steering's threshold |
| `zt_hyst` | `xschem/zt_hyst.sch` | no | programmable hysteresis: a current of 1, 2 or 4 units (codes 01, 10, 11) mirrored from VBN, switched at its sources, steered by NB into O2N while OUT is high and into O2P while OUT is low; both switches off at code 00 and in power-down |
| `zt_uvlo` | `xschem/zt_uvlo.sch` | no | supply qualification: VOK high once VDD passes V_on and has stayed above it for 120 to 350 ns, low at once below V_off; the threshold is MNS's Vgs at the current of a `res_high_po` load against a resistive tap of VDD, no reference; off in power-down |
| `zt_testmux` | `xschem/zt_testmux.sch` | no | lvt input TGs (INP/INN or TP/TN), ATEST through 20 kohm and a TG |
| `zt_ctrl` | `rtl/zt_ctrl.sv`; `spice/zt_ctrl.spice` generated from the flow's netlist by `flow/v2spice.tcl` | yes: OpenROAD flow `flow/run.sh` (sky130hd, 37 cells in run L2, `make logic`, 2026-12-25) | mode decode (PD, PDB, TSEL, TSELB, AEN, AENB from EN, TM1, TM0; HEN0 = EN·HYS0, HEN1 = EN·HYS1), the OC channel's enables (PDBOC = EN·ENOC and PDOC its complement, HEN0OC = EN·ENOC·HYS0, HEN1OC = EN·ENOC·HYS1) and READY = EN·RDY·VOK, held low while ENOC is high and OCWOKE low, combinational |
| `zt_ocen` | `xschem/zt_ocen.sch` | no | the OC channel's enable and safe output: the tail switch (nfet 160/0.15 from TAIL to VSS) whose gate ramps over about 150 ns through a weak driver, a wake timer (the same weak pull-up into 0.35 pF, then two inverters: WOKE), and OCOUT = OUT + not (PDB·RDY·VOK·WOKE) |
| `zt_chan` | `spice/zt_chan.spice` | no (marked wire loads on GP, GN, O2P, O2N) | one channel: test mux, the drawn core, zt_hyst, d2s and output buffer |
| `zt_comp` | `spice/zt_comp.spice` | no | the zero-current comparator: bias, zt_uvlo, zt_ctrl (ENOC and OCWOKE on VSS) and one channel |
| `zt_dual` | `spice/zt_dual.spice` | no | the zero-current and the overcurrent comparator: bias, zt_uvlo, zt_ctrl, two channels and zt_ocen |

The leaf blocks' ports, in the order of their subcircuits:

| block | ports |
|---|---|
| `zt_bias` | VDD VSS PD PDB VBN RDY |
| `zt_preamp` | VDD VSS GP GN VBN O2P O2N TAIL |
| `zt_d2s` | VDD VSS O2P O2N VBN PD D |
| `zt_outbuf` | VDD VSS D PDB RDY VOK OUT NB (NB: the NAND4's output, high when OUT is low) |
| `zt_hyst` | VDD VSS VBN NB HEN0 HEN1 O2P O2N |
| `zt_uvlo` | VDD VSS PDB VOK |
| `zt_testmux` | VDD VSS INP INN TP TN GP GN O2P O2N ATP ATN TSEL TSELB AEN AENB |
| `zt_ctrl` | VDD VSS EN TM1 TM0 HYS1 HYS0 ENOC RDY VOK OCWOKE PD PDB TSEL TSELB AEN AENB HEN0 HEN1 PDOC PDBOC HEN0OC HEN1OC READY |
| `zt_ocen` | VDD VSS PDB RDY VOK OUT TAIL OCOUT WOKE (PDB: the OC channel's PDBOC; OUT: its buffer's output) |
| `zt_chan` | VDD VSS INP INN TP TN ATP ATN VBN TAIL PD PDB RDY VOK TSEL TSELB AEN AENB HEN0 HEN1 OUT |
| `zt_comp` | VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 HYS1 HYS0 OUT |
| `zt_dual` | VDD VSS INP INN TP TN ATP ATN EN TM1 TM0 HYS1 HYS0 OUT OCP OCN ENOC OCOUT READY |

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
  `SIGNOFF PASS`. The datasheet was generated from S6 and K3.
- **T1**: `bash scripts/setup.sh && make typ`, then `make ate MODE=offset`, on a clean clone of
  84620a3 with an empty HOME.
- **S8**: `.ci/run` on a clean clone of commit d83eef3 (this issue's last code and docs change)
  beside a copy of `../shared`, empty HOME: 10.6 min on 8 cores, `SIGNOFF OPEN` (only
  `startup_out`), all six faults caught; in that clone `make typ` took 57 s (33 runs, none
  failed) and `make ate MODE=offset` 5 s (-0.1001 mV). Its figures equal S6's.

The runs of 2026-12-25 (the supply qualification and the d2s mended at sf):

- **M4**: `make model` on the working tree with the new circuits (zt_uvlo, the NAND4 output
  buffer, the mended d2s): exit 0, the committed `model/params/` (now with zt_uvlo's thresholds).
- **S9**: `.ci/run` on a clean clone of commit 4010b51 beside a copy of `../shared`, empty HOME:
  11.6 min, `SIGNOFF FAIL`: the `chain` bench lost its answer at ss_hot and ff_hot ("Design
  failures", "Bench faults met"). Every other row met and all seven faults caught.
- **S10**: `.ci/run` on a clean clone of commit 41ebe9d beside a copy of `../shared`, empty
  HOME: 11.4 min on 8 cores, **`SIGNOFF PASS`** (42 of 42 rows, the pending list empty), all
  seven planted faults caught; **K4**: `make core` in it, `SIGNOFF PASS`.
- **T2**: in S10's clone, `make typ` (58 s, 37 runs, none failed; it flagged the buffer's 1 nA
  as a missing unit prefix, fixed in the next commit by `as_printed`) and `make ate
  MODE=offset` (4 s, -0.0108 mV).
- **C2**: `make corners` run whole on a clean clone of commit 3df64dc, the core extracted: 588
  runs, 6 failed (the servo's operating point at fs, 1.98 V, -40 C), and OUT at 0.80 V in the
  brown-out dip at sf, 1.98 V, -40 C ("Design failures"). Both were mended: CT in zt_uvlo, and
  the servo benches' hold of zt_uvlo's delay node.
- **M5**: `make model` on the working tree with CT: exit 0 in 5.5 min; the committed
  `model/params/` (only TWAKE and the offset sigmas moved).
- **S11**: `.ci/run` on a clean clone of commit 4933c9c beside a copy of `../shared`, empty
  HOME: 10.8 min on 8 cores, **`SIGNOFF PASS`** (42 of 42 rows, the pending list empty), all
  seven planted faults caught; **K5**: `make core` in it, `SIGNOFF PASS`. The tables below and
  the datasheet were generated from S11 and K5.
- **T3**: in S11's clone, `make typ` (53 s, 37 runs, none failed, no problem) and `make ate
  MODE=offset` (5 s, -0.0108 mV).
- **C3**: `make corners` run whole on a clean clone of commit 4933c9c, the core extracted
  ("Corners beyond the sign-off" below).
- **S13**: `.ci/run` on a clean clone of commit 3a032a7 (the last: docs and schematic labels
  since S11) beside a copy of `../shared`, empty HOME: 11.8 min on 8 cores, `SIGNOFF PASS`, all
  seven faults caught; in that clone `make typ` took 58 s (37 runs, none failed) and `make ate
  MODE=offset` 4 s (-0.0108 mV).

The runs of 2026-12-25, second session (the programmable hysteresis):

- **M6**: `make model JOBS=4` on the working tree with zt_hyst and the Schmitt output: exit 0;
  the delay parameters refitted for the Schmitt output.
- **S14**: `.ci/run` on a clean clone of commit 6c0420e beside a copy of `../shared`, empty HOME:
  15.5 min on 8 cores shared with scratch simulations for part of the time, `SIGNOFF PASS` (50
  of 50 rows), all eight planted faults caught. Its hysteresis benches read the thresholds on
  the copy's Schmitt output, since mended ("Design failures", "Servos on a Schmitt output").
- **M7**: `make model JOBS=8` on the working tree with the mended `hyst` bench: 5.9 min, exit 0;
  only the three widths moved. The committed `model/params/`.
- **C5**: `signoff sim signoff/corners.toml hyst tpd_hys chatter` at the 21 corners of `make
  corners` with the benches of commit 00a731d (the circuits as in S15): 6.4 min on 8 cores ("The
  programmable hysteresis" below).
- **S15**: `.ci/run` on a clean clone of commit 92ccda2 beside a copy of `../shared`, empty
  HOME, the machine otherwise idle: 13.2 min on 8 cores, **`SIGNOFF PASS`** (50 of 50 rows),
  all eight planted faults caught; **K6**: `make core` in it, `SIGNOFF PASS`. The tables below,
  where they name S15, come from S15 and K6, and so did the datasheet until the overcurrent twin.
- **S17**: `.ci/run` on a fresh clone of commit 2269d27 (this change's review: labels, docs)
  beside a copy of `../shared`, empty HOME: 13.8 min on 8 cores (`time`), `SIGNOFF PASS` (50 of
  50 rows), all eight planted faults caught, the figures as in S15; **K7** `make core` in it,
  `SIGNOFF PASS`. **T5**: in that clone, `make typ` 98 s (53 runs, none failed) and `make ate
  MODE=offset` 4 s (0.00003 mV).
- **T4**: in S15's clone, `make typ` (93 s, 53 runs, none failed, no problem; `chatter_off`
  printed as missed, a stretch row), `make ate MODE=hyst HYS=01` (18 s: 0.930 and -0.982 mV, a
  width of 1.912 mV), `make ate MODE=hyst` (code 11, 16 s: 3.82 and -3.87 mV, 7.69 mV), `make
  ate MODE=hyst HYS=2` (the one-line error) and `make ate MODE=offset` (0.00003 mV: the offset
  ramp reads OUT on a 100 ns grid, 0.1 mV of TP).

The runs of 2026-12-25, third session (the overcurrent twin, on a machine that ran the same
benches about 1.6 times slower than the one of S17):

- **B1**: `signoff run signoff/zt_comp.toml` on a clean clone of commit b5c66f6 (before this
  work), after `make netlist`, the GDS and `make logic-check`, empty HOME: `SIGNOFF PASS`, 50 of
  50 rows, all eight faults caught (18.7 min, sharing the machine with scratch runs).
- **A1**: the same on a clean clone of commit 9963a58 (one channel in `zt_chan`, the core's tail
  sources on TAIL, zt_ctrl as before): `SIGNOFF PASS`, 50 of 50, all eight faults caught.
- **L1**, **L2**: `make logic` on the working tree after zt_ctrl gained the OC enables and READY
  (L1) and OCWOKE (L2): 512 vectors, 0 failures on the RTL and the gate netlist, 37 cells, setup
  slack 1.763 ns, hold 0.248 ns, router and Magic DRC 0, LVS 0.
- **D1**: `signoff run signoff/zt_dual.toml` on the working tree (the benches as at commit
  ceb80d2, except `dual_enoc` and `dual_xtalk` at TMAX 100 ps and `dual_idd` over 4 us, since
  shortened): `SIGNOFF PASS`, the fault caught; 12.8 min, sharing the machine with A1.
- **S18**: `.ci/run` on a clean clone of commit c2811f3 beside a copy of `../shared`, empty HOME:
  `SIGNOFF PASS` for the core, zt_comp (50 of 50, eight faults) and zt_dual (17 of 17, its fault
  caught), but 29.3 min on 8 cores, over the budget: the two sign-offs ran one after the other.
- **S19**: `.ci/run` on a clean clone of commit a5496a1 (the two sign-offs side by side, the OC
  offset sigma at 1.05 V only) beside a copy of `../shared`, empty HOME: `SIGNOFF PASS` for the core,
  zt_comp (50 of 50, eight faults) and zt_dual (every row met, its fault caught), in 29.5 min on
  8 cores, still over the budget.
- **S20**: `.ci/run` on a clean clone of commit fc0e5db (TMAX 50 ps in the delay benches, 100 ps
  in `chatter`; zt_dual's sign-off started first, in the background) beside a copy of
  `../shared`, empty HOME, on another 8-core machine (Intel Xeon, 2.3 GHz): passed, `SIGNOFF PASS`
  for all three, 18.4 min. Its folder was lost when that machine was shut down.
- **S21**: the same commit, the same way, on this session's 8-core machine (AMD EPYC), otherwise
  idle: passed in 17.0 min (1017 s, from the script's start to its end), `SIGNOFF PASS` for the
  core (**K8**: its `make core`, 28 devices and 8 ports, TAIL among them, in LVS; DRC clean),
  zt_comp (50 of 50 rows, eight faults caught) and zt_dual (16 of 16 items and the stretch row
  `enoc_vbn` met, its fault caught); the pending list holds `sweep_hyst_op` only. The figures
  noted from S20 (zt_dual's rows, `chatter_off`) are the same in S21.
- **T6**: in S21's clone, empty HOME: `make typ` 79 s (53 runs, none failed; `chatter_off`
  printed as missed, a stretch row), `make ate MODE=offset` 5 s (the ZCD 0.00003 mV and the OC
  channel 0.00001 mV), `make dual` 39 s (14 runs, none failed).
- **S22**: `.ci/run` on a clean clone of commit 8234f3b (the docs of S21) the same way: passed in
  17.1 min, the same verdicts and figures.
- **S23**: `.ci/run` on a clean clone of commit 9ecd211 (the review: decks and netlists without
  summary headers, zt_ocen's size reasons, `dual_enoc` printing the tail switch's gate ramp and
  `dual_offset` its drop, shares in `scripts/bench_time.tcl`) beside a copy of `../shared`, empty
  HOME, on the machine of S21, otherwise idle: passed in 18.6 min (`time`: 18 min 36 s, 118.7 min
  of CPU), `SIGNOFF PASS` for the core (**K9**, its `make core`), zt_comp (50 of 50 rows, eight
  faults caught) and zt_dual (16 of 16 items and the stretch row `enoc_vbn`, its fault caught).
  Every figure of `spec/values.csv` of zt_comp and zt_dual equals S22's. The tables below that
  name S23, and the datasheet (with K9), are generated from it.
- **T7**: in S23's clone, empty HOME: `make typ` 97 s (53 runs, none failed; `chatter_off` 7 at
  tt, printed as missed, a stretch row) and `make ate MODE=offset` 8 s (the ZCD 0.00003 mV and the
  OC channel 0.00001 mV).

Runs of 2026-12-26 (the model from a settled input):

- **Q1**: `signoff sim signoff/zt_comp.toml model` at the five corners on the working tree, the
  check with its settled steps and M7's parameters: `model_delay_settled` missed at ss_cold.
- **M8**: `make model` on the working tree with the model's memory of a starved d2s side:
  19.0 min on 8 cores, exit 0. The committed `model/params/`.
- **Q2**: the same bench as Q1 with M8's parameters.
- **S24**: `.ci/run` on a clean clone of commit 3505d17 beside a copy of `../shared`, empty HOME,
  8 cores (AMD EPYC): passed, `SIGNOFF PASS` for the core, zt_comp (51 of 51 items, eight faults
  caught) and zt_dual, but in 25.1 min, over the budget (below, "CI time").
- **S25**: the same on commit 32d2fd1 (the tests beside `make core` and `make logic-check`):
  passed in 24.0 min (155.5 min of CPU), `SIGNOFF PASS` for the core (**K10**, its `make core`),
  zt_comp and zt_dual, every figure of both `spec/values.csv` files equal to S24's. The
  datasheet (with K10) is generated from it.
- **S26**: the same on commit 236634f (the review table's rows R3 to LT, the changelog): passed
  in 22.6 min (148.8 min of CPU), `SIGNOFF PASS` for the core, zt_comp and zt_dual, every
  figure of both `spec/values.csv` files equal to S25's.
- **T8**: in S26's clone, empty HOME: `make typ` 100 s (53 runs, none failed; `chatter_off` 7 at
  tt, printed as missed, a stretch row) and `make ate MODE=offset` 6 s (the ZCD 0.00003 mV and the
  OC channel 0.00001 mV).

The sign-off prints every zt_comp row "on the schematic" because six analog blocks are still
schematics; each deck's `cells.spice` holds "zt_preamp, extracted by Magic". Each figure is the
worst over the three common modes 0.9, 1.05 and 1.2 V (Vcm in brackets where it matters).
Corners: tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 125 and -40 C, resistors and capacitors
high), ff_cold and ff_hot (1.98 V, -40 and 125 C, low). The noise figures of S1 and S2 were
integrated to 446.7 MHz only (about 9% low); later runs cover 1 kHz to 500 MHz. The tt column
gives Vcm 1.05 V where a row has a common mode.

| row (the specification's) | limit | schematic, worst (S1) | extracted core, tt (S15) | extracted core, worst (S15) | model, worst (S15) |
|---|---|---|---|---|---|
| propagation delay, 10 mV overdrive | at most 6 ns | 2.05 ns, ss_hot, 0.9 V | 2.11 ns | 2.47 ns, ss_hot, 0.9 V | 2.42 ns, ss_hot (Vcm 1.05 V) |
| preamp gain, 1 MHz | at least 20 dB | 23.59 dB, ss_cold, 0.9 V | 23.73 dB | 22.41 dB, ss_cold, 0.9 V | ATEST gain, a parameter |
| preamp bandwidth | at least 250 MHz | 352.5 MHz, ss_hot, 1.05 V | 343.8 MHz | 306.6 MHz, ss_hot, 0.9 V | a pole of 0.34 to 0.37 ns |
| input-referred noise, 1 kHz to 500 MHz (estimate) | at most 500 uV rms | 166.3 uV, ss_hot, 0.9 V (to 446.7 MHz) | 149.1 uV | 198.1 uV, ss_hot, 0.9 V | the parameter (1.05 V) |
| offset sigma, 50 samples, tt | at most 3 mV | 1.81 mV | 2.12 mV (1.05 V) | (typical only) | 1.82 mV (M7, seed 7) |
| real part at each preamp gate, 1 MHz to 5 GHz | at least 0 ohm | 5.91 ohm, ff_cold, 1.05 V | 8.73 ohm | 5.55 ohm, ff_cold, 1.05 V | not modelled |
| supply current | at most 1100 uA | 843.0 uA (tt) | 850.3 uA (1.2 V) | (typical only) | not modelled |
| power-down current | at most 2 uA | 0.84 uA, ff_hot | (not run at tt) | 1.59 uA, ff_hot | not modelled |
| model's 10 mV delay against the transistors | within 15% | not built | 1.86% | 4.83%, ss_cold | (this row) |
| delay at 5 mV (stretch) | at most 6 ns | 2.26 ns, ss_hot, 0.9 V | 2.34 ns | 2.72 ns, ss_hot, 0.9 V | 2.68 ns, ss_hot (1.05 V) |
| integrated noise (stretch) | at most 300 uV rms | 166.3 uV, ss_hot, 0.9 V (to 446.7 MHz) | 149.1 uV | 198.1 uV, ss_hot, 0.9 V | the parameter |

The project's own rows:

| row | limit | schematic, worst (S1) | extracted core, tt (S15) | extracted core, worst (S15) |
|---|---|---|---|---|
| 10 mV delay at typical (the proof it works) | at most 6 ns | 1.80 ns (tt) | 2.11 ns | (typical only) |
| 10 mV delay in observe mode, 2 pF on ATP/ATN | at most 6 ns | 2.37 ns, ss_hot, 0.9 V | 2.38 ns | 2.77 ns, ss_hot, 0.9 V |
| offset sigma at ss_cold, 50 samples | at most 3 mV | (new row) | | 2.20 mV (0.9 V) |
| offset sigma at ff_hot, 50 samples | at most 3 mV | (new row) | | 2.14 mV (1.2 V) |
| trip point with no mismatch | -1 to 1 mV | -0.245 mV, ss_cold, 0.9 V | -0.042 mV | -0.287 mV, ss_cold, 0.9 V |
| OUT during supply ramps, the brown-out dip and EN edges | at most 0.81 V | **0.913 V, ff_hot: missed** | 0.358 V | 0.448 V, ss_cold (0.283 V at ff_hot) |
| trips right after every start | 1 | 1 at every corner | 1 | 1 at every corner |
| start-up branch current when running | at most 1 uA | 0.0125 uA, ss_hot | 0.0003 uA | 0.0044 uA, ss_cold |
| zt_uvlo's rising threshold V_on | at most 1.58 V | (new row) | 1.407 V | 1.491 V, ss_cold (least 1.295 V, ff_hot) |
| zt_uvlo's hysteresis V_on - V_off | 50 to 150 mV | (new row) | 89.6 mV | 86.7 mV (ff_cold) to 91.9 mV (ss_hot) |
| zt_uvlo's own supply current | at most 10 uA, tt | (new row) | 5.00 uA | (typical only) |
| V_off above the lowest working supply (P2-3) | at least 20 mV | (new row) | 452.7 mV | 245.1 mV, ff_hot, 1.2 V |
| headroom, least Vds - Vdsat | at least 50 mV | 147.7 mV, ss_cold, 1.2 V | 312.5 mV | 162.3 mV, ss_hot, 0.9 V |
| input TG on-resistance, 0.9 to 1.2 V | at most 250 ohm | 219.9 ohm, ss_cold | 75.5 ohm | 219.9 ohm, ss_cold |
| output buffer's own current (crowbar) | at most 2 uA | 0.86 uA, ff_hot, 0.9 V | 0.0013 uA | 0.88 uA, ff_hot, 1.2 V |
| gate real part, gates driven in phase | at least 0 ohm | 13.10 ohm, ss_hot, 1.2 V | 23.14 ohm | 18.71 ohm, ss_hot, 1.2 V |
| gate shunt margin (review FC-5) | at least 3 | (new row) | 6.40 | 4.17, ss_cold, 0.9 V |
| at ff, 1.62 V, 125 C, low resistors: headroom / gain / bandwidth / 10 mV delay | 50 mV / 20 dB / 250 MHz / 6 ns | 177.8 mV / 23.87 dB / 373.3 MHz / 1.82 ns | | 179.1 mV / 23.21 dB / 341.0 MHz / 2.09 ns |
| hysteresis width, code 00 | -0.5 to 0.5 mV | (new row) | 0.058 mV | 0.044 (ss_hot) to 0.086 mV (ss_cold) |
| hysteresis width, code 01 | 1 to 3 mV | (new row) | 2.01 mV | 1.51 (ss_cold, 1.2 V) to 2.86 mV (ff_hot, 0.9 V) |
| hysteresis width, code 10 | 2 to 6 mV | (new row) | 3.94 mV | 3.01 (ss_cold, 1.2 V) to 5.56 mV (ff_hot, 0.9 V) |
| hysteresis width, code 11 | 4 to 12 mV | (new row) | 7.79 mV | 5.84 (ss_cold, 1.2 V) to 11.12 mV (ff_hot, 0.9 V) |
| 10 mV delay at code 11, past each direction's threshold | at most 6 ns | (new row) | 2.15 ns | 2.50 ns, ss_cold, 1.05 V |
| OUT's edges on a 0.01 mV/ns noisy crossing, code 01, up / down (P2-5) | exactly 1 | (new rows) | 1 / 1 | 1 / 1 at every corner (Vcm 1.05 V) |
| the same at code 00, the more of the two (stretch) | (gates nothing) | (new row) | 7 | 1 (ss_cold) to 9 (ff_hot) |
| model's trip error on a 0.1 mV/ns ramp (second review, case 3) | within 15% | (new row) | 6.60% | 13.49%, ff_hot |
| model's hysteresis width at code 11 against the transistors' | within 15% | (new row) | 0.0002% | 0.0011%, ss_hot |
| model's own bench: every mode and code, wake-up, offset draws, supply qualification | 0 failures | (new row) | 0 of 46 | (no corners) |
| model's noise at 10 ps and 500 ps input updates (FC-7) | within 5% | (new row) | 0.005% | (no corners) |
| zt_ctrl RTL bench, all 512 vectors / the gate netlist's | 0 failures | (new rows) | 0 / 0 (of 32 vectors then) | (no corners) |
| zt_ctrl routed: setup / hold slack, slow and fast Liberty | at least 0 ns | (new rows) | 2.238 / 0.231 ns | (no corners) |
| zt_ctrl: unconstrained outputs, router DRC, Magic DRC, LVS mismatches | 0 each | (new rows) | 0, 0, 0, 0 | (no corners) |

zt_ctrl gained the OC channel's enables, OCWOKE and READY after S17, so the S15 column above
predates them. In run L2 (`make logic`, 2026-12-25), on the working tree with the new decode,
none of the 512 vectors failed on the RTL or on the gate netlist. The setup slack was 1.763 ns
(slow corner, TM0 to TSEL, which now drives both channels' test muxes, 1.7 pF) and the hold
slack 0.248 ns (fast corner), no output was unconstrained, and the router's DRC, Magic's DRC and
LVS found nothing in the 37 cells.

### The model from a settled input (Q1, M8, Q2, S25)

With the input far past the trip point the d2s pair steers its whole tail to one side, and the
starved side's diode-connected PMOS drifts toward the rail in subthreshold for about 100 us, so a
step from a settled input is slower than the `model` bench's steps, which each follow 10 ns below
(at ss_cold, 10 mV rising: 2.165 ns after 10 ns, 2.253 ns after 300 ns, 2.400 ns settled; scratch
runs). The project row `model_delay_settled` holds the model to 15% on 10 mV steps from a settled
input 90 mV before the trip point, each edge. In Q1 it missed at ss_cold (16.31%, falling); the
model now carries a memory of each side (`model/README.md`, "Equations"), fitted on steps after
each history in M8.

| corner | settled step, rising / falling: transistors (ns) | the model (ns) | `model_delay_settled` | `model_delay` | `model_ramp` |
|---|---|---|---|---|---|
| tt | 2.018 / 2.257 | 1.984 / 2.224 | 1.68% | 3.58% | 5.51% |
| ss_hot | 2.317 / 2.561 | 2.251 / 2.513 | 2.84% | 3.32% | 3.80% |
| ss_cold | 2.400 / 2.825 | 2.279 / 2.713 | 5.06% | 8.11% | 2.97% |
| ff_cold | 1.760 / 1.981 | 1.736 / 1.961 | 1.35% | 3.21% | 8.79% |
| ff_hot | 1.792 / 1.925 | 1.791 / 1.936 | 0.60% | 4.76% | 13.93% |

In Q1, with M7's parameters, `model_delay_settled` read 4.38% to 16.31%, `model_delay` 1.46% to
4.88% and `model_ramp` 2.41% to 13.63%: one set of parameters now serves both histories, and the
steps after 10 ns lose some of their fit at ss_cold. M8's offset sigmas read 1.50 to 1.52 mV (1.82
to 1.89 mV in M7), the seed-7 draws falling on the netlist's device order since the channel split.
The planted fault `d2s_tail_one_unit` is caught at 16.4% to 24.4% (S25), at every corner.

### The overcurrent twin (B1, A1, S23)

`zt_dual` carries the zero-current channel as signed off and an overcurrent channel of the same
design on one bias, one `zt_uvlo` and one `zt_ctrl`. One channel is `spice/zt_chan.spice` (test
mux, drawn core, `zt_hyst`, d2s, buffer); `zt_comp` is now the bias, `zt_uvlo`, `zt_ctrl` and one
channel, with the same pins.

- **The tails are switched at their sources (P2-1).** The drawn core's tail sources left VSS
  for a port TAIL of their own (an m2 track over both tail rows; the bodies stay on VSS, and LVS
  and DRC of the core pass, K8 and K9 above). `zt_comp` and the ZCD channel tie TAIL to VSS. In the OC
  channel it goes to `zt_ocen`'s switch (nfet 160/0.15), whose gate a weak driver takes to 90%
  of VDD 199 to 457 ns after ENOC rises (`dual_enoc`'s `gate_ramp_ns`, S23), so the tails'
  channel charge comes from VBN slowly: VBN moves by 23 to 31 mV while ENOC toggles, against 229
  to 237 mV when the same tails are switched at their gates (the planted fault's runs in S23).
  The switch leaves the OC tails' sources 2.2 to 5.8 mV above VSS, 3.3 mV at tt (`dual_offset`'s
  `tail_mv` at 1.05 V, S23). The OC channel's d2s, `zt_hyst` and buffer take PDOC = PD or not ENOC and
  HEN0OC, HEN1OC from `zt_ctrl`, so its D is clamped low while it is off.
- **OCOUT is safe (P2-2).** The OC channel's buffer is `zt_outbuf` as in the ZCD. `zt_ocen`
  follows it with OCOUT = OUT + not (PDBOC·RDY·VOK·WOKE), so OCOUT is high while the channel is
  off, while the bias or the supply is not ready, and until a wake timer (the switch driver's
  weak pull-up into 0.35 pF) says the channel has settled: 123 to 426 ns after ENOC rises
  (`dual_enoc`'s `oc_wake_ns`, S23), before the switch's gate is at 90% of VDD. READY
  = EN·RDY·VOK, and with ENOC high also the OC channel woken, decoded in `zt_ctrl`.
- **zt_comp is unchanged (part 1).** B1 (before) against A1 (one channel in `zt_chan`, TAIL on
  VSS), row by row over both runs' `spec/values.csv` (385 figures, compared by a throwaway
  script): 145 identical, 213 within 0.1%, 14 within 1%, and 13 further apart. Those are the nine
  offset sigmas, 4 to 5% lower in A1 (2.12 to 2.02 mV at tt), and four figures near zero:
  `startup_current` at ff_cold (1.85 against 1.31 nA of leakage), `hyst_00` at tt (0.058
  against 0.056 mV, at 0.9 and 1.05 V) and `model_hyst` at tt (0.0002 against 0.0003%). Every
  verdict is the same. The systematic offset rows, with no mismatch, agree to 1e-9 mV, so we take
  the sigmas' move to be the fixed seeds' draws falling on the devices in their new netlist
  order; a sigma from 50 samples has a standard error of about 10%.

The rows of `signoff/zt_dual.toml` (the project's, kind models, the five corners): the sign-off's
table `spec/table.md` from S23, copied as it is:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the OC channel's propagation delay, 100 mV step ending 10 mV past its trip point, both edges, the worse | at most 6 | 2.6635 | ns | ss_hot vcm=0.9 | 1.8783 | 2.6635 | met on the schematic |
| review P2-1: ENOC toggled at 1 MHz, the ZCD stepping 5 mV each side of its trip point every 25 ns: its longest delay to OUT (a missed edge reads 25 ns) | at most 6 | 2.3398 | ns | ss_cold vcm=1.05 | 1.5897 | 2.3398 | met on the schematic |
| review P2-1: OUT's crossings of VDD/2 in that run, one for each of the 40 input edges (no missed or false edge) | at least 40, at most 40 | 40 |  | tt vcm=1.05 | 40 | 40 | met on the schematic |
| review P2-1: VBN's largest excursion while ENOC toggles (printed; with the tails switched at their gates, the planted fault oc_tail_gates, it falls by about 0.23 V) | at most 50 | 31.195 | mV | ff_hot vcm=1.05 | 22.75 | 31.195 | met on the schematic (stretch) |
| the ZCD's trip point, crossed at 0.01 mV/ns, moved by the OC channel stepping 100 mV at 20 MHz | at most 0.5 | 0.0013222 | mV | tt dir=0 vcm=1.05 | 0.0003508 | 0.0013222 | met on the schematic |
| OUT's false edges 5 mV past the ZCD's trip point while the OC channel steps 100 mV at 20 MHz | at most 0 | 0 |  | tt dir=0 vcm=1.05 | 0 | 0 | met on the schematic |
| the OC channel's trip point, crossed at 0.01 mV/ns, moved by the ZCD stepping 100 mV at 20 MHz | at most 0.5 | 0.0024933 | mV | ff_hot dir=1 vcm=1.05 | 0.00025038 | 0.0024933 | met on the schematic |
| OCOUT's false edges 5 mV past the OC channel's trip point while the ZCD steps 100 mV at 20 MHz | at most 0 | 0 |  | tt dir=1 vcm=1.05 | 0 | 0 | met on the schematic |
| review P2-2: the highest OUT while READY is low, through the 100 ns and 10 us ramps, the dip to 1.0 V and EN and ENOC edges; below VDD/2 at 1.62 V | at most 0.81 | 0.4487 | V | ss_cold run=0 | 0.00010858 | 0.4487 | met on the schematic |
| review P2-2: the highest READY before it rises for good (the zt_ctrl gates at a low supply), as OUT | at most 0.81 | 0.57847 | V | ss_cold run=0 | 4.4696e-06 | 0.57847 | met on the schematic |
| review P2-2: the largest VDD - OCOUT while READY is low or the OC channel is off or waking, with the OC input at -10 mV (no overcurrent): OCOUT stays high | at most 0.81 | 0.54423 | V | ss_cold run=0 | 0.00062515 | 0.54423 | met on the schematic |
| review P2-2: READY's rise to OUT's answer of +10 mV and OCOUT's of -10 mV, the later: READY rises only once the chain trips right | at most 6 | 2.0258 | ns | ss_cold run=3 | 1.136 | 2.0258 | met on the schematic |
| review P2-2: READY rose, both channels settled right before and after the input steps, READY fell while the OC channel woke again (1 = yes) | at least 1 | 1 |  | tt run=0 | 1 | 1 | met on the schematic |
| supply current of zt_dual, both channels on, OUT and OCOUT settled low and high, the larger | at most 1900 | 1587.6 | uA | tt vcm=1.05 | 1587.6 | 1587.6 | met on the schematic |
| review P2-1: supply current of zt_dual with ENOC low against zt_comp's in the same run, difference | at most 5 | 0.39139 | % | ff_hot vcm=1.05 | 0 | 0.39139 | met on the schematic |
| the OC channel's input offset sigma under mismatch, 50 fixed-seed samples, at the middle of the input range (over 0.9, 1.05 and 1.2 V it moved by 0.015 mV in run D1) | at most 3 | 1.7536 | mV | tt vcm=1.05, sigma of 50 samples | 1.7536 | 1.7536 | met on the schematic |
| the OC channel's trip point with no mismatch, at every corner | at least -1, at most 1 | -0.31628 | mV | ss_cold vcm=0.9 | -0.31628 | 0.11016 | met on the schematic |

The crosstalk rows read microvolts: in these benches the channels share VBN, zt_ctrl's outputs
and the rails (1 ohm each in series, the IP's straps), and the preamps are differential. No run
has planted a coupling to show how much the crosstalk bench would see. READY, like OUT, rises to
about half of a low supply during the 100 ns ramp (0.58 V at ss_cold, VDD near 1 V), where
zt_ctrl's gates cannot yet hold a level; both stay under the 0.81 V that the specification's
start-up row allows OUT. The planted fault `oc_tail_gates` (the OC tails switched at their gates)
fails `enoc_delay` at every corner in S23: the ZCD's longest delay 18.3 to 25 ns over the
five corners (25 ns reads a missed edge), against at most 6 ns, in 99 s.

### The programmable hysteresis (S15, C5)

HYS1 HYS0 turn on zt_hyst, whose current (1, 2 or 4 units mirrored from VBN, a unit 2/0.5 um
against a stage-2 tail's 37.5/0.5 um) is steered by NB into stage 2's loads. The width at each
code, total, from the `hyst` bench:

| code | bound | tt, 1.05 V (S15) | sign-off corners and Vcm (S15) | the 21 corners of `make corners` (C5) |
|---|---|---|---|---|
| 00 | -0.5 to 0.5 mV | 0.058 mV | 0.044 to 0.086 mV | 0.036 to 0.110 mV |
| 01 | 1 to 3 mV | 2.01 mV | 1.51 to 2.86 mV | 1.48 to 2.90 mV |
| 10 | 2 to 6 mV | 3.94 mV | 3.01 to 5.56 mV | 2.97 to 5.62 mV |
| 11 | 4 to 12 mV | 7.79 mV | 5.84 to 11.12 mV | 5.79 to 11.23 mV |

- The width follows the mirrored current times Rd2, so it grows with temperature: least at
  -40 C, most at 125 C with low resistors (ff_hot, or ff at 1.62 V in C5, 2.90 mV at code 01
  against its bound of 3 mV). Code 00 is the output Schmitt's own band referred to the input.
- On the slow noisy crossing (bench `chatter`: 0.01 mV/ns up and back, white noise of the
  comparator's own `.noise` rms, 115 to 198 uV, from a seeded PWL) OUT makes exactly one edge
  each way at code 01 at every sign-off corner, and at all 21 corners in C5; at code 00 it
  makes up to 9 (S15, ff_hot), which is why the codes exist. The datasheet plots both at tt.
- The 10 mV delay at code 11, each overdrive counted past the threshold of its own direction,
  is at most 2.50 ns (ss_cold, S15; 2.50 ns at all 21 corners in C5).
- The planted fault `hyst_from_d` (review P2-5) steers zt_hyst from an inverter of its own on D:
  S15 caught it on `chatter_up`, 7 edges at ff_hot (3 of the five corners outside).
- `make ate MODE=hyst` ramps TP against TN in offset-test mode at 1 mV/us: in T4, code 01 gave
  0.930 / -0.982 mV, a width of 1.912 mV (the `hyst` bench: 2.007 mV in S15), and code 11
  7.69 mV (7.79 mV).
- The output stage became a Schmitt trigger for this ("Design failures", "OUT glitched through
  mid-rail"): the 10 mV delay at code 00 grew from 2.25 to 2.47 ns worst, power-down current
  from 1.39 to 1.59 uA (ff_hot), and the offset sigma at tt reads 2.12 mV (2.00 in S11), the
  fixed-seed draws falling on a netlist with more devices.
- Two of C5's 252 `hyst` runs did not converge (sf and tt at 1.62 V, -40 C), corners the
  sign-off does not run; they stand in `signoff/pending`.

### The supply qualification (S11)

`zt_uvlo` holds VOK low until VDD has passed V_on and stayed above it for its delay, and takes it
low at once below V_off; VOK is the fourth input of the output NAND. We measure it at every
corner:

| corner | V_on | V_off | hysteresis | lowest working supply (chain_min_v), Vcm 0.9 / 1.05 / 1.2 V | zt_uvlo current | wake-up from EN |
|---|---|---|---|---|---|---|
| tt | 1.407 V | 1.318 V | 89.6 mV | 0.860 / 0.860 / 0.880 V | 5.00 uA | 179 ns |
| ss_hot | 1.362 V | 1.270 V | 91.9 mV | 0.825 / 0.840 / 0.890 V | 3.69 uA | 331 ns |
| ss_cold | 1.491 V | 1.399 V | 91.9 mV | 1.050 / 1.050 / 1.050 V | 4.14 uA | 343 ns |
| ff_cold | 1.419 V | 1.332 V | 86.7 mV | 0.955 / 0.955 / 0.955 V | 6.57 uA | 112 ns |
| ff_hot | 1.295 V | 1.205 V | 90.4 mV | 0.855 / 0.895 / 0.960 V | 5.91 uA | 109 ns |

- The thresholds come from DC sweeps of VDD (bench `uvlo`, 1 mV steps, review P2-4), with the
  hysteresis loop opened at OKB because the sign-off's ngspice mode solves every sweep point
  afresh. V_on spreads 196 mV over the five corners (and falls about 0.8 mV/K at tt, from a
  scratch sweep of the block at -40 and 125 C on the working tree); V_off always
  sits 245 mV or more above the lowest supply at which the comparator still trips right at
  +10 and -10 mV (bench `chain`), and above the 1.0 V of the brown-out dip, so a dip always
  resets VOK.
- VOK's rising delay (a slow charge of CZ) is 122 ns (ff_cold) to 346 ns (ss_cold) after VDD
  comes back above V_on from a dip to 1.0 V (a scratch transient of the block alone on the
  working tree). Once EN rises, the wake-up takes the slower of RDY and VOK: 343 ns at ss_cold
  in S11, against 268 ns in a `startup` run of the tree before this work.
- VOK falls 4 to 18 ns after VDD drops through V_off at 10 mV/ns, because CT keeps the divider's
  tap at its ratio on a fast edge (26 to 36 ns without it, in the same scratch ramp).
- The brown-out dip of the `startup` bench (VDD to 1.0 V for 2 us, 100 ns edges, vd at -10 mV)
  keeps OUT below 0.5 mV at every corner (0.19 mV at ss_cold, 0.41 mV at ff_hot), and below
  0.1 mV at sf, 1.98 V, -40 C in C3; the review's case (LR-6) had 1.22 V at ss_cold. With
  VOK tied high (the planted fault `vok_not_gating`) OUT reaches 1.07 V in the dip at ss_cold
  and 0.88 V in the slow ramp at ff_hot.
- Power-down current at ff_hot is 1.39 uA (0.87 uA in S6): zt_uvlo leaks 0.35 uA there (`uvlo`
  bench), and the mended d2s about 0.17 uA more (its `ipd` runs before and after the change).

What changed from S8 to S11:

- **The supply qualification** above, and `zt_outbuf` a NAND4 with its output NB brought out.
  `startup_out`, pending since S1, is met at every corner, and the pending list is empty.
- **The d2s at sf, 1.62 V, -40 C.** The kit's sf corner is fast NMOS and slow PMOS; the lvt PMOS
  diodes' drop left the d2s pair 17.4 mV above saturation there. Wider, shorter PMOS mirrors and
  a wider NMOS mirror give it 118.6 mV ("Design failures"). The least headroom at the sign-off's
  corners is now stage 1's tail, 162.3 mV at ss_hot (132.1 mV on the d2s pair at ss_cold in S6),
  and the trip point with no mismatch moved to -0.043 mV at tt (-0.113 mV).
- **The servo benches** include `benches/servo_start.spice`: the old .nodeset and a bench source
  that holds zt_uvlo's delay node at VDD, its settled value. Without it their operating points
  failed once zt_uvlo was in the chain, because its hysteresis folds the source-stepping path
  ("Design failures"); the hold changes no figure of S10.
- **The model** holds OUT low below zt_uvlo's thresholds (`VON_V`, `VOFF_V`, fitted from the
  `uvlo` bench); its parameters come from M5. `model_delay` is at most 4.21% and `model_ramp`
  4.89%.
- **A seventh planted fault**, `vok_not_gating`, ties the buffer's VOK input to VDD and must fail
  `startup_out`; S11 caught it at ss_cold (1.07 V) and ff_hot.

### CI time

From run S26 (`.ci/run` on a clean clone of commit 236634f, 8 cores): the whole run took 22.6 min by `time`, with 148.8 min of CPU. The checks' wall times come from each sign-off's `report.json`; each bench's seconds are the sum of its runs' spans, from its command file to its log's last write, by `tclsh scripts/bench_time.tcl build/signoff/NAME`. zt_dual's sign-off runs in the background from the start; the tests run beside `make core` and `make logic-check`, and zt_comp's sign-off follows them. The two sign-offs share the cores, so a run's span includes its waits, and the seconds are upper bounds on CPU time. Earlier runs' tables are in `doc/changelog.md`.

| check (S26, `report.json`) | wall time, s |
|---|---:|
| zt_preamp: DRC, LVS, extraction and `core_bw` | 18 |
| zt_comp: spec (every bench at every corner) | 900 |
| zt_comp: faults (eight, side by side) | 361 |
| zt_dual: spec | 481 |
| zt_dual: fault | 116 |

| zt_comp bench (S26) | runs | seconds, all runs | share | longest run, s |
|---|---:|---:|---:|---:|
| `chain` | 15 | 1604 | 23.2% | 274 |
| `offset` | 465 | 1151 | 16.6% | 5 |
| `model` | 5 | 743 | 10.7% | 154 |
| `tpd` | 18 | 727 | 10.5% | 52 |
| `hyst` | 60 | 591 | 8.5% | 14 |
| `startup` | 5 | 589 | 8.5% | 123 |
| `idd` | 15 | 387 | 5.6% | 53 |
| `zin` | 15 | 317 | 4.6% | 59 |
| `chatter` | 5 | 247 | 3.6% | 62 |
| `preamp_ac` | 18 | 120 | 1.7% | 14 |
| `noise` | 15 | 102 | 1.5% | 13 |
| `tpd_hys` | 15 | 102 | 1.5% | 8 |
| `model_modes` | 1 | 71 | 1.0% | 71 |
| `uvlo` | 5 | 66 | 1.0% | 49 |
| `logic_flow` | 1 | 52 | 0.8% | 52 |
| `headroom` | 18 | 37 | 0.5% | 3 |
| `ipd` | 1 | 9 | 0.1% | 9 |
| `tg` | 5 | 1 | 0.0% | 1 |
| `logic_rtl` | 1 | 0 | 0.0% | 0 |
| all | | 6916 | 100% | |

| zt_comp fault (S26) | bench | runs | seconds, all runs | fault from patch to verdict, s |
|---|---|---:|---:|---:|
| `ctrl_aen_mode` | `logic_rtl` | 1 | 0 | 1 |
| `d2s_tail_one_unit` | `model` | 5 | 426 | 238 |
| `hyst_from_d` | `chatter` | 5 | 387 | 225 |
| `model_param` | `model` | 5 | 448 | 250 |
| `no_mid_bypass` | `zin` | 15 | 195 | 103 |
| `no_startup` | `startup` | 5 | 600 | 333 |
| `v2spice_vnb` | `logic_flow` | 1 | 53 | 53 |
| `vok_not_gating` | `startup` | 5 | 652 | 359 |

| zt_dual bench (S26) | runs | seconds, all runs | share | longest run, s |
|---|---:|---:|---:|---:|
| `dual_startup` | 20 | 1571 | 41.5% | 127 |
| `dual_xtalk` | 10 | 835 | 22.1% | 139 |
| `dual_offset` | 65 | 611 | 16.2% | 20 |
| `dual_enoc` | 5 | 273 | 7.2% | 78 |
| `dual_idd` | 5 | 246 | 6.5% | 67 |
| `dual_tpd` | 15 | 245 | 6.5% | 22 |
| all | | 3781 | 100% | |

| zt_dual fault (S26) | bench | runs | seconds, all runs | fault from patch to verdict, s |
|---|---|---:|---:|---:|
| `oc_tail_gates` | `dual_enoc` | 5 | 413 | 115 |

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

### Corners beyond the sign-off (`make corners`, run C3 of 2026-12-25)

`make corners` ran whole once on a clean clone of commit 4933c9c: 588 runs at 21 corners, none
failed, the core extracted, in 11.7 min on 8 cores. That was before zt_hyst and the Schmitt output; since
then only the hysteresis benches were swept (C5, "The programmable hysteresis" above), and the
other figures below are C3's. Its worst figures at the corners the
sign-off does not run (in this kit, sf is fast NMOS with slow PMOS, and fs the reverse):

| figure | sf | fs | ff at 1.62 V |
|---|---|---|---|
| 10 mV delay | 2.07 ns, 1.62 V 125 C | 2.07 ns, 1.62 V 125 C | 1.91 ns, 125 C |
| 5 mV delay | 2.32 ns | 2.33 ns | 2.18 ns |
| 10 mV delay, observe mode | 2.43 ns | 2.46 ns | 2.32 ns |
| preamp gain | 22.23 dB, 1.62 V -40 C | 22.77 dB, 1.62 V -40 C | 22.48 dB, -40 C |
| preamp bandwidth | 327.7 MHz, 1.62 V 125 C | 317.9 MHz, 1.62 V 125 C | 341.9 MHz, 125 C |
| noise | 188.8 uV | 187.3 uV | 178.0 uV |
| gate real part | 5.81 ohm, 1.98 V 125 C | 5.96 ohm, 1.98 V 125 C | 7.51 ohm, -40 C |
| supply current | 1060 uA, 1.98 V 125 C | **1120 uA**, 1.98 V 125 C | **1201 uA**, 125 C |
| power-down current | 0.16 uA | 0.94 uA | 0.91 uA |
| trip point with no mismatch | -0.360 mV, 1.62 V -40 C | -0.170 mV | -0.236 mV |
| OUT during ramps, the dip and EN edges | 0.328 V, 1.62 V -40 C | 0.358 V, 1.98 V 125 C | 0.295 V, -40 C |
| headroom | 118.6 mV, 1.62 V -40 C | 132.2 mV, 1.98 V 125 C | 179.1 mV, 125 C |
| input TG on-resistance | 183.5 ohm | 96.5 ohm | 85.3 ohm |
| zt_uvlo: V_on / hysteresis | 1.422 V / 85.1 mV, -40 C | 1.481 V / 91.9 mV, -40 C | 1.419 V / 86.7 mV, -40 C |
| V_off above the lowest working supply | 196.6 mV, 1.62 V -40 C, 1.2 V (chain_min_v 1.14 V) | 280.4 mV | 245.1 mV |

Bold: beyond the specification's limit, which holds at typical only (supply current, a
constant-gm bias at 125 C with fast devices; "Design failures"). Every project bound holds at
every corner: the d2s headroom at sf, 1.62 V, -40 C is 118.6 mV (20.3 mV in C1), OUT stays
below 0.36 V everywhere (0.93 V in C1, the slow ramp at 125 C), and the lowest V_off margin,
196.6 mV, is at sf, 1.62 V, -40 C, where the chain needs 1.14 V. The earlier sweep C1 (first
cut, schematics, 2026-12-24) is in "Design failures".

What is not met or not built stands in `signoff/pending`, with its reason; CI prints it.

## Set-up and the two commands

On a fresh machine of this kind (Debian with the EDA tools, the kit under `PDK_ROOT` and the
`signoff` command), each of these does all its own set-up:

    bash scripts/setup.sh && make typ      # every bench at typical, as a table
    bash scripts/setup.sh && make test     # what CI runs: the Tcl tests, then the sign-offs

`scripts/setup.sh` installs the Debian packages the project uses (Tcl with tcllib, make, patch,
time, gnuplot) and checks the rest (xschem, ngspice, Magic, Icarus Verilog, Yosys, OpenROAD and
its flow scripts under `FLOW_HOME`, netgen, `signoff`). CI (`.ci/run`) runs the second command on a clean clone with an empty HOME.

On a clean clone of commit 236634f with an empty HOME and 8 cores, the first command took
100 s (run T8: 53 runs, none failed) and the second, inside `.ci/run`, 22.6 min (run S26).
`make typ` prints each bench's figures under that bench, with units; its first two tables in
T2 (S10's clone; T3 printed the same):

```
tpd
  run                   td10_ns  td5_ns  td10_obs_ns  trip_mv
                        ns       ns      ns           mV
  tt vcm=0.9            1.9172   2.13    2.2104       -0.043914
  tt vcm=0.9 vdd=1.62   2.0365   2.2734  2.3554       -0.18069
  tt vcm=1.05           1.9422   2.1614  2.2369       -0.043205
  tt vcm=1.05 vdd=1.62  2.0296   2.2638  2.3322       -0.17644
  tt vcm=1.2            1.938    2.1535  2.2214       -0.042506
  tt vcm=1.2 vdd=1.62   2.0139   2.2428  2.2997       -0.17317

preamp_ac
  run                   gain_db  bw_mhz  peak_db  fin_mhz
                        dB       MHz     dB       MHz
  ...
```

## Make targets

| target | what it does |
|---|---|
| `make netlist` | the leaf netlists from the xschem schematics, into `build/netlist/` |
| `make build/gds/zt_preamp.gds` | the drawn core: runs `layout/zt_preamp.tcl` in Magic (in `build/gds/run/`), which places the kit's device generators and wires them; every target that simulates needs it and builds it first |
| `make typ` | every bench at tt (mismatch off), then each bench's figures as a table of its own (`scripts/results.tcl`) |
| `make dual` | zt_dual's benches (`signoff/zt_dual.toml`) at tt, mismatch off, as tables |
| `make corners` | the designers' sweep, `signoff/corners.toml`: tt, ss, ff, sf, fs at 1.62 and 1.98 V, -40 and 125 C, as a table (not a sign-off); the core extracted, as in the sign-off (run C2) |
| `make pictures` | the two PNGs in `doc/` (generated): the `zt_preamp` sheet printed by xschem under Xvfb, the drawn core by `scripts/layout_png.py` in KLayout; needs `xvfb-run` and ImageMagick's `convert`, which CI does not install |
| `make mc SEED=7` | offset under mismatch from that seed (SAMPLES=50): each sample and their sigma |
| `make ate MODE=offset` | the tester's offset ramp on zt_dual in offset-test mode (both channels take TP and TN); prints both channels' trip points, `trip_mv` (OUT) and `oc_trip_mv` (OCOUT) |
| `make ate MODE=gain` | the tester's gain read-out in gain-test mode; prints the gain |
| `make ate MODE=hyst HYS=01` | the tester's ramp of TP against TN up and down in offset-test mode at the code HYS (HYS1 HYS0, default 11); prints both thresholds and their difference |
| `make core` | the drawn core and its own sign-off, `signoff run signoff/zt_preamp.toml`: DRC with the kit's KLayout deck and Magic's full rules, netgen LVS against `build/netlist/zt_preamp.spice`, C-only extraction, and the row `core_bw` (bench `core_ac`) at the five corners |
| `make model` | the model's fit: `signoff sim signoff/model_fit.toml` at the five corners (the transistors' steps at 2, 5, 20 and 50 mV after earlier input, settled and held, ramps at 1 and 0.05 mV/ns, ATEST, wake-up; the noise bench; the `uvlo` bench; the `hyst` bench at codes 01, 10, 11; 50 offset samples from SEED), `model/fit.tcl` rewrites `model/params/CORNER.svh` (generated), then the check at tt prints `err10_pct`, `err10_settled_pct`, `ramp_err_pct` and `hyst_err_pct` (see `model/README.md`). Run M8, on the working tree, 19.0 min: it printed 3.58%, 1.68%, 5.51% and 0.00008% |
| `make logic-check` | the logic: the exhaustive bench on `rtl/zt_ctrl.sv` (Icarus), then the OpenROAD flow in `build/flow` (`flow/run.sh`: timing at the slow and fast Liberty against a 10 ns virtual clock, the router's and Magic's DRC, Magic extraction and netgen LVS, the bench on the gate netlist) and `build/flow/zt_ctrl.spice` |
| `make logic` | the same, and rewrites `spice/zt_ctrl.spice` (generated) |
| `make datasheet RUN_NAME=S25 CORE_NAME=K10 DUAL_NAME=S25` | `doc/datasheet.md` and its plots (generated) by `scripts/datasheet.tcl` from a sign-off run's folder (`RUN`, default `build/signoff/zt_comp`), the core's (`CORE_RUN`) and zt_dual's (`DUAL_RUN`, default `build/signoff/zt_dual`); fails on any missing row, figure or curve |
| `make test` | what CI runs: `tclsh tests/all.tcl` beside `make core` and `make logic-check`, then `signoff run signoff/zt_comp.toml`, with `signoff run signoff/zt_dual.toml` in the background throughout, then the datasheet's generator on those runs into `build/datasheet` |

A bad `MODE`, `HYS` or `SEED` stops with a one-line error naming what is allowed. On the first cut
(schematics), `make mc SEED=7`, run on 2026-12-24, gave a sigma of 1.90 mV over 50 samples at
each common mode (mean 0.12 mV); `make ate` at tt gave a trip point of -0.099 mV
(`MODE=offset`) and 24.30 dB (`MODE=gain`). On the drawn core
(a clean clone with an empty HOME, 2026-12-24): `make mc SEED=7` gave 1.70 to 1.71 mV over the
three common modes (mean -0.55 mV), `make ate` -0.100 mV (`MODE=offset`; -0.1001 mV in T1, in
4 s) and 24.21 dB
(`MODE=gain`; 24.37 dB at O2 itself), and `make typ` 33 runs with none failed. With zt_uvlo and
the mended d2s (T3), `make ate MODE=offset` gave -0.0108 mV in 5 s; with the hysteresis (T4),
`make ate MODE=hyst HYS=01` gave 1.912 mV and the default code 11 7.69 mV.

## Sign-off

The project needs the machine's `signoff` command; it is the sign-off, and the project's
configuration is `signoff/zt_comp.toml`, which includes the locked copy of the specification's
limits, `signoff/zt_comp.limits.toml`, and simulates the core from its extracted layout. The
drawn core has its own, `signoff/zt_preamp.toml` (kind analog), which includes the locked
`signoff/zt_preamp.limits.toml` (its corners and the row `core_bw`). The two-channel top has
`signoff/zt_dual.toml` (kind models, the project's own rows at the specification's five
corners; a test checks that its corners equal the locked ones). The last line of `signoff run`
decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on the pending list; CI needs a verdict from each of the three runs and fails on `SIGNOFF FAIL`,
`SIGNOFF ERROR` or a missing verdict.

## Documents

- `doc/review.md`: the project's review table (findings DR-1 to DR-7, the second review's cases,
  FC-1 to FC-8 of the review of the first cut, PL-1 to PL-7 of the plan of the drawn core and
  the model, LR-1 to LR-8 of the review of the landed IP, P2-1 to P2-5 of the plan beyond the
  specification, CL-1, CL-2 of the CI issue's landing, R3-1 to R4-5 of the plan for drawing the
  whole IP and LT-1 to LT-5 of the landings' review), each with the bench, row or planted fault
  that shows it and its latest result.
- `doc/failures.md`: design failures met, with their cause and fix.
- `doc/changelog.md`: the history the README no longer carries (earlier runs' CI-time tables).
- `doc/zt_preamp_sch.png`, `doc/zt_preamp_layout.png`: the `zt_preamp` sheet and the drawn
  core, generated by `make pictures` (redrawn with the port TAIL, 2026-12-25).
- `doc/design_review.rst`: the second review's cases that held for the plan.
- `doc/datasheet.md` with `doc/datasheet_*.png`: the datasheet, generated by
  `scripts/datasheet.tcl` from the sign-off runs of zt_comp, the core and zt_dual (it names the
  runs).
- `model/README.md`: the real-number model: pins, equations, parameters, the fit and its checks.
- `tests/`: the Tcl tests (`tclsh tests/all.tcl`), the inputs that the project wrote for them in
  `tests/cases/`, those taken from elsewhere (an excerpt of the kit's LEF) in `tests/fixtures/`, and
  the planted faults in `tests/faults/`.
