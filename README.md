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

Three runs, all of 2026-12-24:

- **S1**: `signoff run signoff/zt_comp.toml` on the first cut, every block a schematic, the
  core's routing as marked wire loads (the run that the first cut landed with).
- **S2**: `signoff run signoff/zt_comp.toml` in `.ci/run` on a clean clone of commit 2030ae3
  (19 min on 8 cores), with the core drawn: `zt_preamp` simulated from
  its extracted layout (capacitance only, 872 fF of wiring), the other blocks schematics, marked
  wire loads on GP, GN, O2P and O2N outside the core. It ended `SIGNOFF OPEN` (both planted faults
  caught). The sign-off prints these rows as "on the schematic" because the comparator still has
  blocks that are schematics; each deck's `cells.spice` holds "zt_preamp, extracted by Magic".
- **K1**: `make core` (`signoff run signoff/zt_preamp.toml`) in that same CI run: the core alone,
  `SIGNOFF PASS`.

Each figure is the worst over the three common modes 0.9, 1.05 and 1.2 V at that corner (Vcm in
brackets where it matters). Corners: tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 125 and
-40 C, resistors and capacitors high), ff_cold and ff_hot (1.98 V, -40 and 125 C, low).

| row (the specification's) | limit | schematic, worst (S1) | extracted core, tt (S2) | extracted core, worst (S2) |
|---|---|---|---|---|
| propagation delay, 10 mV overdrive | at most 6 ns | 2.05 ns, ss_hot, 0.9 V | 1.99 ns | 2.30 ns, ss_hot, 0.9 V |
| preamp gain, 1 MHz | at least 20 dB | 23.59 dB, ss_cold, 0.9 V | 24.26 dB | 23.19 dB, ss_cold, 0.9 V |
| preamp bandwidth | at least 250 MHz | 352.5 MHz, ss_hot, 1.05 V | 327.3 MHz | 294.5 MHz, ss_hot, 0.9 V |
| input-referred noise, 1 kHz to 500 MHz (estimate) | at most 500 uV rms | 166.3 uV, ss_hot, 0.9 V | 127.6 uV | 170.4 uV, ss_hot, 0.9 V |
| offset sigma, 50 samples, tt | at most 3 mV | 1.81 mV | 1.85 mV (0.9 V) | (typical only) |
| real part at each preamp gate, 1 MHz to 5 GHz | at least 0 ohm | 5.91 ohm, ff_cold, 1.05 V | 6.60 ohm | 5.23 ohm, ff_cold, 1.05 V |
| supply current | at most 1100 uA | 843.0 uA (tt) | 835.5 uA | (typical only) |
| power-down current | at most 2 uA | 0.84 uA, ff_hot | (not run at tt) | 0.85 uA, ff_hot |
| model's 10 mV delay against the transistors | within 15% | not built | not built | not built |
| delay at 5 mV (stretch) | at most 6 ns | 2.26 ns, ss_hot, 0.9 V | 2.23 ns | 2.55 ns, ss_hot, 0.9 V |
| integrated noise (stretch) | at most 300 uV rms | 166.3 uV, ss_hot, 0.9 V | 127.6 uV | 170.4 uV, ss_hot, 0.9 V |

The project's own rows:

| row | limit | schematic, worst (S1) | extracted core, tt (S2) | extracted core, worst (S2) |
|---|---|---|---|---|
| 10 mV delay at typical (the proof it works) | at most 6 ns | 1.80 ns (tt) | 1.99 ns | (typical only) |
| 10 mV delay in observe mode, 2 pF on ATP/ATN | at most 6 ns | 2.37 ns, ss_hot, 0.9 V | 2.33 ns | 2.67 ns, ss_hot, 0.9 V |
| offset sigma at ss_cold, 50 samples | at most 3 mV | (new row) | | 1.96 mV (0.9 V) |
| offset sigma at ff_hot, 50 samples | at most 3 mV | (new row) | | 1.81 mV (0.9 V) |
| trip point with no mismatch | -1 to 1 mV | -0.245 mV, ss_cold, 0.9 V | -0.099 mV | -0.264 mV, ss_cold, 0.9 V |
| OUT during supply ramps and EN edges | at most 0.81 V | **0.913 V, ff_hot: missed** | 0.278 V | **0.912 V, ff_hot: missed, pending** |
| trips right after every start | 1 | 1 at every corner | 1 | 1 at every corner |
| start-up branch current when running | at most 1 uA | 0.0125 uA, ss_hot | 0.0011 uA | 0.0125 uA, ss_hot |
| headroom, least Vds - Vdsat | at least 50 mV | 147.7 mV, ss_cold, 1.2 V | 184.5 mV | 132.1 mV, ss_cold, 1.2 V |
| input TG on-resistance, 0.9 to 1.2 V | at most 250 ohm | 219.9 ohm, ss_cold | 75.5 ohm | 219.9 ohm, ss_cold |
| output buffer's own current (crowbar) | at most 2 uA | 0.86 uA, ff_hot, 0.9 V | 0.10 uA | 0.82 uA, ff_hot, 1.2 V |
| gate real part, gates driven in phase | at least 0 ohm | 13.10 ohm, ss_hot, 1.2 V | 11.89 ohm | 11.71 ohm, ss_hot, 1.2 V |
| at ff, 1.62 V, 125 C, low resistors: headroom / gain / bandwidth / 10 mV delay | 50 mV / 20 dB / 250 MHz / 6 ns | 177.8 mV / 23.87 dB / 373.3 MHz / 1.82 ns | | 179.1 mV / 23.96 dB / 321.2 MHz / 2.01 ns |

What the extraction changed, read from S2's decks and logs:

- **Bandwidth and delay.** The extracted core carries 40 fF on each of O1P and O1N (the
  schematic marked 20 fF) and 216 fF on each stage-1 source node (10 fF marked; most of it is the
  bottom plates of the bridge capacitors and the tails' drains), so the stages lose some of
  their pole-zero cancellation: bandwidth falls from 352.5 to 294.5 MHz at ss_hot, still 18%
  above the limit, and the 10 mV delay rises by 0.19 ns at tt and 0.25 ns at ss_hot.
- **Input pole (review FC-4).** `preamp_ac.fin_mhz` on the extracted core is 342.4 MHz at
  ss_hot (1.05 V) to 404.2 MHz at ff_cold (0.9 V), against 365 to 430 MHz on the schematic (S1,
  as review FC-4 quotes it).
  GP and GN carry 18.6 and 19.1 fF of wiring inside the core (K1's extraction), balanced within
  3%; about 5.6 fF of each couples to its own device's drain and source (the generator's
  metal1 strips beside the gate fingers), 4.4 fF is GP to GN (their tracks run 1.5 um apart). The marked 10 fF outside the core
  (the route from the test mux, `spice/zt_comp.spice`) adds to it.
- **Gate stability (review FC-5).** With the four gate shunts taken out of the extracted core
  (a scratch run at ff_cold, `zin` printing conductance; "Design failures", "Gate shunts on the
  extracted core"), the worst gate conductance is -0.57 uS, differential, at 97 MHz; single gates
  and common mode stay positive. The stage-1 shunt is 96.4 uS there: a margin of 169. Stage 2
  has no negative conductance (Rd1 loads its gates). No resize.
- **Headroom.** The least margin is still the d2s input pair, 132.1 mV at ss_cold (147.7 on the
  schematic): O2 sits about 11 mV higher (3% of I·Rd2). The likely cause, not measured apart:
  stage 2's tails are drawn as six 6.25 um fingers in one diffusion (for A/B interdigitation)
  where the first cut had three of 12.5 um.

The drawn core alone (K1): `core_bw`, the bandwidth of O2P-O2N over GP-GN driven from ideal
sources at vcm, VBN from an ideal 20 uA into the bias's 7.5/0.5 unit, is at least 694.9 MHz
(ss_hot, 0.9 V; locked limit 250 MHz) with 20.8 to 26.4 dB of gain; area 27,506 um2
(`zt_preamp.area_um2`), most of it the MIM capacitors (11.1 pF in all).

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

## Make targets

| target | what it does |
|---|---|
| `make netlist` | the leaf netlists from the xschem schematics, into `build/netlist/` |
| `make build/gds/zt_preamp.gds` | the drawn core: runs `layout/zt_preamp.tcl` in Magic (in `build/gds/run/`), which places the kit's device generators and wires them; every target that simulates needs it and builds it first |
| `make typ` | every bench at tt (mismatch off), then a table of the figures |
| `make corners` | the designers' sweep, `signoff/corners.toml`: tt, ss, ff, sf, fs at 1.62 and 1.98 V, -40 and 125 C, as a table (not a sign-off); the core extracted, as in the sign-off (run C1 predates that) |
| `make pictures` | the two PNGs in `doc/` (generated): the `zt_preamp` sheet printed by xschem under Xvfb, the drawn core by `scripts/layout_png.py` in KLayout; needs `xvfb-run` and ImageMagick's `convert`, which CI does not install |
| `make mc SEED=7` | offset under mismatch from that seed (SAMPLES=50): each sample and their sigma |
| `make ate MODE=offset` | the tester's offset ramp in offset-test mode; prints the trip point |
| `make ate MODE=gain` | the tester's gain read-out in gain-test mode; prints the gain |
| `make core` | the drawn core and its own sign-off, `signoff run signoff/zt_preamp.toml`: DRC with the kit's KLayout deck and Magic's full rules, netgen LVS against `build/netlist/zt_preamp.spice`, C-only extraction, and the row `core_bw` (bench `core_ac`) at the five corners |
| `make model` | the model's fit: `signoff sim signoff/model_fit.toml` at the five corners (the transistors' steps at 2, 5, 20 and 50 mV, ramps at 1 and 0.05 mV/ns, ATEST, wake-up; the noise bench; 50 offset samples from SEED), `scripts/model_fit.tcl` rewrites `model/params/CORNER.svh` (generated), then the check at tt prints `err10_pct` and `ramp_err_pct` (see `model/README.md`) |
| `make logic-check` | the logic: the exhaustive bench on `rtl/zt_ctrl.sv` (Icarus), then the OpenROAD flow in `build/flow` (`flow/run.sh`: timing at the slow and fast Liberty against a 10 ns virtual clock, the router's and Magic's DRC, Magic extraction and netgen LVS, the bench on the gate netlist) and `build/flow/zt_ctrl.spice` |
| `make logic` | the same, and rewrites `spice/zt_ctrl.spice` (generated) |
| `make datasheet RUN_NAME=S3` | `doc/datasheet.md` and its plots (generated) by `scripts/datasheet.tcl` from a sign-off run's folder (`RUN`, default `build/signoff/zt_comp`) and the core's (`CORE_RUN`); fails on any missing row, figure or curve |
| `make test` | what CI runs: `tclsh tests/all.tcl`, `make core`, `make logic-check`, `signoff run signoff/zt_comp.toml`, then the datasheet's generator on that run into `build/datasheet` |

A bad `MODE` or `SEED` stops with a one-line error naming what is allowed. On the first cut
(schematics), `make mc SEED=7`, run on 2026-12-24, gave a sigma of 1.90 mV over 50 samples at
each common mode (mean 0.12 mV); `make ate` at tt gave a trip point of -0.099 mV
(`MODE=offset`) and 24.30 dB (`MODE=gain`). On the drawn core
(a clean clone with an empty HOME, 2026-12-24): `make mc SEED=7` gave 1.70 to 1.71 mV over the
three common modes (mean -0.55 mV), `make ate` -0.100 mV (`MODE=offset`) and 24.21 dB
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
  FC-1 to FC-6 of the review of the first cut and PL-1, PL-3, PL-6 of the plan of the drawn
  core), each with the bench, row or planted fault that shows it and its latest result.
- `doc/failures.md`: design failures met, with their cause and fix.
- `doc/zt_preamp_sch.png`, `doc/zt_preamp_layout.png`: the `zt_preamp` sheet and the drawn
  core, generated by `make pictures`.
- `doc/design_review.rst`: the second review's cases that held for the plan.
- `doc/datasheet.md` with `doc/datasheet_*.png`: the datasheet, generated by
  `scripts/datasheet.tcl` from a sign-off run (it names the run).
- `model/README.md`: the real-number model: pins, equations, parameters, the fit and its checks.
