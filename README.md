# zinc-trip

A continuous-time comparator IP on SKY130 for the zero-current detector of a synchronous buck
converter. It watches the converter's level-shifted current sense (common mode 0.9 to 1.2 V,
behind 500 ohm) and raises OUT when the inductor current crosses zero, so that the controller
turns the low-side switch off before the current reverses. A tester reaches its offset and gain
through static test-mode pins. VDD 1.62 to 1.98 V, -40 to 125 C.

This is the first cut: every block in transistors (xschem leaf schematics, hand-written SPICE
above them), judged by the sign-off command at five corners. The drawn core, the real-number
model, the logic flow and the datasheet are not built yet (see `signoff/pending`).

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

| block | source | what it is |
|---|---|---|
| `zt_bias` | `xschem/zt_bias.sch` | beta multiplier (Rb of `res_high_po`, so gm·Rd tracks), start-up from the RDY replica, RDY about 100 ns after the replica passes half its current, power-down of every branch |
| `zt_preamp` | `xschem/zt_preamp.sch` | two RC-degenerated stages: `nfet_01v8_lvt` pairs, `res_high_po` loads, split tails, a centre-tapped bridge 2Rs ‖ Cs/2 with its tap bypassed, gate shunts to a bypassed mid node, marked wire loads |
| `zt_d2s` | `xschem/zt_d2s.sch` | current-mirror OTA, D rail to rail; power-down switch on the mirrors and a clamp on D |
| `zt_outbuf` | `xschem/zt_outbuf.sch` | NAND3 and inverter: OUT = D·PDB·RDY |
| `zt_testmux` | `xschem/zt_testmux.sch` | lvt input TGs (INP/INN or TP/TN), ATEST through 20 kohm and a TG |
| `zt_ctrl` | `spice/zt_ctrl.spice` | mode decode from kit cells (`sky130_fd_sc_hd`) |
| `zt_comp` | `spice/zt_comp.spice` | the top level |

## Results

From the sign-off run `signoff run signoff/zt_comp.toml` of 2026-12-24 (the run that ended
`SIGNOFF OPEN`, on the schematics with marked wire loads; no layout is extracted yet). Each
figure is the worst over the three common modes 0.9, 1.05 and 1.2 V at that corner. Corners:
tt (1.8 V, 27 C), ss_hot and ss_cold (1.62 V, 125 and -40 C, resistors and capacitors high),
ff_cold and ff_hot (1.98 V, -40 and 125 C, low).

| row (the specification's) | limit | tt | worst corner |
|---|---|---|---|
| propagation delay, 10 mV overdrive | at most 6 ns | 1.80 ns | 2.05 ns, ss_hot, 0.9 V |
| preamp gain, 1 MHz | at least 20 dB | 24.35 dB | 23.59 dB, ss_cold, 0.9 V |
| preamp bandwidth | at least 250 MHz | 386.5 MHz | 352.5 MHz, ss_hot, 1.05 V |
| input-referred noise, 1 kHz to 500 MHz (estimate) | at most 500 uV rms | 125.5 uV | 166.3 uV, ss_hot, 0.9 V |
| offset sigma, 50 samples | at most 3 mV | 1.81 mV | (typical only) |
| real part at each preamp gate, 1 MHz to 5 GHz | at least 0 ohm | 7.46 ohm | 5.91 ohm, ff_cold, 1.05 V |
| supply current | at most 1100 uA | 843.0 uA | (typical only) |
| power-down current | at most 2 uA | (not run at tt) | 0.84 uA, ff_hot |
| model's 10 mV delay against the transistors | within 15% | not built | not built |
| delay at 5 mV (stretch) | at most 6 ns | 2.01 ns | 2.26 ns, ss_hot, 0.9 V |
| integrated noise (stretch) | at most 300 uV rms | 125.5 uV | 166.3 uV, ss_hot, 0.9 V |

The project's own rows, from the same run:

| row | limit | tt | worst corner |
|---|---|---|---|
| 10 mV delay at typical (the proof it works) | at most 6 ns | 1.80 ns | (typical only) |
| 10 mV delay in observe mode, 2 pF on ATP/ATN | at most 6 ns | 2.12 ns | 2.37 ns, ss_hot, 0.9 V |
| trip point with no mismatch | -1 to 1 mV | -0.097 mV | -0.245 mV, ss_cold, 0.9 V |
| OUT during supply ramps and EN edges | at most 0.81 V | 0.278 V | **0.913 V, ff_hot: missed, pending** |
| trips right after every start | 1 | 1 | 1 at every corner |
| start-up branch current when running | at most 1 uA | 0.0028 uA | 0.0125 uA, ss_hot |
| headroom, least Vds - Vdsat | at least 50 mV | 183.6 mV | 147.7 mV, ss_cold, 1.2 V |
| input TG on-resistance, 0.9 to 1.2 V | at most 250 ohm | 75.5 ohm | 219.9 ohm, ss_cold |
| output buffer's own current (crowbar) | at most 2 uA | 0.12 uA | 0.86 uA, ff_hot, 0.9 V |
| gate real part, gates driven in phase | at least 0 ohm | 13.24 ohm | 13.10 ohm, ss_hot, 1.2 V |
| at ff, 1.62 V, 125 C, low resistors: headroom / gain / bandwidth / 10 mV delay | 50 mV / 20 dB / 250 MHz / 6 ns | | 177.8 mV / 23.87 dB / 373.3 MHz / 1.82 ns |

What is not met or not built stands in `signoff/pending`, with its reason; CI prints it.

## Set-up and the two commands

On a fresh machine of this kind (Debian with the EDA tools, the kit under `PDK_ROOT` and the
`signoff` command), each of these does all its own set-up:

    bash scripts/setup.sh && make typ      # every bench at typical, as a table
    bash scripts/setup.sh && make test     # what CI runs: the Tcl tests, then the sign-off

`scripts/setup.sh` installs the Debian packages the project uses (Tcl, make, patch) and checks
the rest. CI (`.ci/run`) runs the second command on a clean clone with an empty HOME.

## Make targets

| target | what it does |
|---|---|
| `make netlist` | the leaf netlists from the xschem schematics, into `build/netlist/` |
| `make typ` | every bench at tt (mismatch off), then a table of the figures |
| `make corners` | the designers' sweep, `signoff/corners.toml`: tt, ss, ff, sf, fs at 1.62 and 1.98 V, -40 and 125 C, as a table (not a sign-off) |
| `make mc SEED=7` | offset under mismatch from that seed (SAMPLES=50): each sample and their sigma |
| `make ate MODE=offset` | the tester's offset ramp in offset-test mode; prints the trip point |
| `make ate MODE=gain` | the tester's gain read-out in gain-test mode; prints the gain |
| `make core` | not built yet: exits non-zero |
| `make model` | not built yet: exits non-zero |
| `make test` | what CI runs: `tclsh tests/all.tcl`, then `signoff run signoff/zt_comp.toml` |

A bad `MODE` or `SEED` stops with a one-line error naming what is allowed. `make mc SEED=7`, run
on 2026-12-24, gave a sigma of 1.90 mV over 50 samples at each common mode (mean 0.12 mV);
`make ate` at tt gave a trip point of -0.099 mV (`MODE=offset`) and 24.30 dB (`MODE=gain`).

## Sign-off

The project needs the machine's `signoff` command; it is the sign-off, and the project's
configuration is `signoff/zt_comp.toml`, which includes the locked copy of the specification's
limits, `signoff/zt_comp.limits.toml`. The last line of `signoff run` decides: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list; CI accepts it and fails on `SIGNOFF FAIL` or `SIGNOFF ERROR`.

## Documents

- `docs/review.md`: the project's review table (findings DR-1 to DR-7 and the second review's
  cases), each with the bench, row or planted fault that shows it and its latest result.
- `docs/failures.md`: design failures met, with their cause and fix.
- `doc/design_review.rst`: the second review's cases that held for the plan.
- `model/README.md`: the plan of the real-number model (not built yet).
