# Review table

The findings of "zinc-trip: design review of the architecture" (DR-1 to DR-7), of the second
review of the plan (cases 1 to 3), of the review of the first cut (FC-1 to FC-8), of the review
of the plan for the drawn core and the model (PL-1 to PL-7), of the review of the landed IP (LR-1
to LR-8) of the review of the plan beyond the specification (P2-1 to P2-5), of the review of the CI
issue's landing (CL-1, CL-2), of the reviews of the plan for drawing the whole IP (R3-1 to R3-5,
R4-1 to R4-5) and of the review of the landings of the supply qualification, the hysteresis and
the twin (LT-1 to LT-5), each with what
shows it in this project and its latest result. Runs, named as in the README ("Results"), of
2026-12-24: S1 the first cut's sign-off (schematics), S2 the sign-off with the core extracted
(in CI on a clean clone of commit 2030ae3), K1 `make core` in that CI run, C1 `make corners`,
D1, M1, M2, S3 and S4 (the sign-off with the model, the logic flow and the resized shunts), S5
(CI on a clean clone of commit 42ec639), M3 (`make model` on a clean clone), S6 (CI on a clean
clone of commit 84620a3, with its `make core` K3), T1 (`make typ` on a clean clone), and of 2026-12-25 M5 (`make model` with CT), S11 (CI on a clean clone of commit 4933c9c, `SIGNOFF PASS`, with its `make core` K5), C3 (`make corners` on a clean clone of that commit), and of the hysteresis work C5 (the hysteresis benches at the 21 corners) and S15 (CI on a clean clone of commit 92ccda2, `SIGNOFF PASS`), and of the overcurrent twin S23 (CI on a clean clone of commit 9ecd211, `SIGNOFF PASS` for the core, zt_comp and zt_dual), and of 2026-12-26 Q2 (the model bench at five corners with the model's memory) and S25 (CI on a clean clone of commit 32d2fd1, `SIGNOFF PASS` for all three). The DR rows and the second review's cases give S1's figures where they say
"met", unless a line names another run; S2's are in the README beside them.

| finding | shown by | latest result |
|---|---|---|
| DR-1 the d2s output cannot drive the buffer | `idd` bench, row `buffer_crowbar` (idd.ibuf_ua at most 2 uA) at every corner; `tpd` rows at ff_cold and ff_hot | met: buffer current at most 0.86 uA (ff_hot, leakage); 10 mV delay 1.58 to 1.71 ns at ff_cold and ff_hot. Latest, S15: buffer current at most 0.88 uA (ff_hot, 1.2 V) |
| DR-2 OUT can rise while the comparator wakes or sleeps | `startup` bench: rows `startup_out` (at most 0.81 V), `startup_ok`, `startup_current`; planted fault `tests/faults/no_startup.patch` must fail `startup_ok` | `startup_ok` met at every corner; start-up current at most 0.0125 uA; the fault is caught; `startup_out` missed at ff_hot in S1 to S8 (0.913 V during a 10 us supply ramp with EN tied to VDD), met since zt_uvlo gates OUT (S11): at most 0.337 V (ss_cold), 0.251 V at ff_hot. Latest, S15: `startup_out` at most 0.448 V (ss_cold), `startup_ok` 1 at every corner, start-up current at most 0.0044 uA, the fault caught |
| DR-3 the input TGs nearly turn off mid-range | `tg` bench, row `tg_ron` (at most 250 ohm) at every corner; every locked row at Vcm 1.05 V | met: 219.9 ohm at ss_cold; locked rows met at 1.05 V. Latest, S15: 219.9 ohm at ss_cold |
| DR-4 headroom checked at the wrong corner | `headroom` bench, row `headroom` (at least 50 mV) at every corner and Vcm; gain, bandwidth and delay rows at ss_hot and ss_cold | met: least 147.7 mV (ss_cold, 1.2 V); gain at least 23.59 dB, bandwidth at least 352.5 MHz, delay at most 2.05 ns. Latest, S15: least 162.3 mV (ss_hot, 0.9 V) |
| DR-5 stage-1 gain-bandwidth at the budgeted current | locked rows `preamp_gain`, `preamp_bw`, `delay_10mv` at ss_hot (on the extracted core since S2); `preamp_ac` prints the input-pole frequency (fin_mhz) | met on schematics: 24.3 dB, 352.5 MHz, 2.05 ns at ss_hot; the input pole is at 365 MHz there (the TGs sized for DR-3 dominate it). Extracted core (S2): 23.19 dB (ss_cold), 294.5 MHz and 2.30 ns at ss_hot, input pole 342.4 MHz. Latest, S15: at least 22.41 dB (ss_cold), 306.6 MHz and at most 2.47 ns at ss_hot |
| DR-6 the gate shunts left the common mode unstabilised | `zin` bench: single-gate, differential and (second review) common-mode drives, row `gate_re` and `gate_re_cm`; planted fault `tests/faults/no_mid_bypass.patch` must fail `gate_re` | met: least 5.91 ohm (ff_cold), common mode at least 13.10 ohm; the fault is caught (common-mode real part about -2.4 kohm without the bypass). Extracted core (S2): least 5.23 ohm (ff_cold), common mode at least 11.71 ohm; the fault, now on the layout script, caught at -360.5 ohm. Latest, S15: least 5.55 ohm (ff_cold), common mode at least 18.71 ohm; the fault caught at -890 ohm |
| DR-7 an ATEST pad collapses stage 2 in observe mode | `tpd` bench, row `delay_10mv_obs` (2 pF on ATP and ATN); `ate_gain` against `preamp_ac` | met: at most 2.37 ns (ss_hot). `make ate MODE=gain` at tt gave 24.30 dB through ATEST against 24.47 dB at O2 itself (`signoff sim ... ate_gain --corner tt`, 2026-12-24); `preamp_ac` gives 24.52 dB at 1 MHz at the same common mode (1.05 V). Latest, S15: at most 2.77 ns (ss_hot, 0.9 V) |
| second review, case 1: fast NMOS at 1.62 V is the worst O1 headroom | rows `headroom_ff_lv`, `preamp_gain_ff_lv`, `preamp_bw_ff_lv`, `delay_10mv_ff_lv` at ff_hot with VDD 1.62 V (low resistors) | met: 177.8 mV, 23.87 dB, 373.3 MHz, 1.82 ns. Latest, S15: 179.1 mV, 23.21 dB, 341.0 MHz, 2.09 ns |
| second review, case 2: zin never drove a pair in common mode | `zin` now drives both gates in phase and counts it in `re_min_ohm`; row `gate_re_cm` | held in the first cut (-0.71 mS at 5 GHz without shunts, ff_cold, scratch run); fixed with the centre-tapped bridge: met, at least 13.10 ohm |
| second review, case 3: the model's delay formula fails on a ramp | the model's equations (a preamp pole, then a d2s stage that slews into a node of its own time constant; "zt_comp real-number model", "Equations") give the ramp with no rule of their own; bench `model`, row `model_ramp`: the model's trip error on a 0.1 mV/ns ramp against the transistors', every corner, the ramp never fitted on | built and met (S6, M3's parameters): the model's trip error within 5.37% of the transistors' at every corner (tt worst); the transistors trip 0.17 to 0.35 mV past the trip point on the ramp. Latest, S15: at most 13.49% (ff_hot), with the parameters of M7 |
| FC-1 the leaf schematics were columns of labelled devices | the five sheets redrawn (pairs side by side, loads above, tails below, wires between pins); each new netlist matched against the first cut's with netgen, once | all five "Circuits match uniquely", and the netlists came out identical line for line; `zt_preamp.sch` then changed for the drawn core (wire loads out, CS1/CS2 split into antiparallel halves, CC1 as three units, RS1 L 0.51, tails' finger counts as drawn), each change with its reason beside the device; picture `doc/zt_preamp_sch.png` |
| FC-2 `headroom` read devices that a drawn block renumbers | `headroom` reads the core through replicas biased from its labelled nets (S1A, S1B, S2A, S2B labelled in the layout too) | a figure at every corner on the extracted core (S2): least 132.1 mV, ss_cold, 1.2 V, on the d2s pair |
| FC-3 the planted faults patched schematics that the simulation no longer used | `tests/faults/no_mid_bypass.patch` leaves CM1 out of `layout/zt_preamp.tcl`, its build remakes the GDS; must fail `gate_re` | caught (S2): -360.5 ohm at ss_cold, 0.9 V; the start-up fault still patches `zt_bias.sch` and is caught (start_ok 0) |
| FC-4 the input pole sets the preamp's bandwidth | `preamp_ac.fin_mhz` on the extracted core; GP and GN short, balanced and apart in the layout | fin 342.4 MHz (ss_hot) to 404.2 MHz (ff_cold) on the extracted core (S2), against 365 to 430 on the schematic; GP 18.6 fF and GN 19.1 fF of wiring in the core (K1); bandwidth 294.5 MHz at ss_hot (S2) |
| FC-5 `gate_re` says little of the shunts' margin | bench `zin` subtracts a replica of the shunt network from each gate's admittance (differential and common mode) and prints `shunt_margin`; row `shunt_margin` (at least 3) at every corner and Vcm; checked against copies with the shunts deleted | S3: 1.41 to 3.12 with the flow's zt_ctrl (the first measure's 169 was at ff_hot, hand-written zt_ctrl; D1 29.9 to 167.6): resized, RSH1 0.69 x 25 -> 0.69 x 8; S4: 4.17 (ss_cold, 0.9 V) to 10.1, met. Latest, S15: margin at least 4.17 (ss_cold, 0.9 V) |
| FC-6 two documents folders | one folder, `doc/` | done |
| FC-7 the model's noise would follow the simulator's step | the noise is drawn every 1 ns on the model's own clock and held; bench `model_modes` reads ATEST noise with inputs updated every 10 ps and every 500 ps, row `model_noise_rate` (at most 5%) | met (S4): 149.75 and 149.76 uV rms at ATEST (input-referred), 0.008% apart, against the parameter's 149.1 uV; the noise is drawn every 1 ns whatever the inputs do |
| FC-8 `t0 + k/Vod` does not describe this comparator | the model's delay is the solution of its equations (pole, slewing d2s stage, fixed delay), fitted on 2, 5, 20 and 50 mV and two ramps; bench `model` prints both sides at 2 to 50 mV; row `model_delay` at the 10 mV point, never fitted on; the datasheet's delay plot | met (S6): `model_delay` at most 3.51% (ss_cold); the datasheet's plot (`doc/datasheet_delay.png`) shows the model from 2 to 50 mV with the transistors at 5 and 10 mV (`tpd`); the model bench's check simulates the transistors at 10 mV only, the fit's other points run in `make model` (M3); the transistors' delay falls 0.7 to 0.9 ns a decade. Latest, S15: `model_delay` at most 4.83% (ss_cold), parameters of M7 |
| PL-1 the core's sign-off needs its locked limits | `signoff/zt_preamp.limits.toml` copied from the lock as it is; `make core` | lock check passed (2 of 2 items) and `SIGNOFF PASS` (K1); CI runs `make core` |
| PL-2 a model bench on `zt_comp` hides the drawn core | bench `model` lists the five leaf blocks in `cell` and includes `spice/zt_comp.spice` itself | every sign-off row stays on the extracted core (S4): the model bench's `cells.spice` holds "zt_preamp, extracted by Magic", as every deck's does |
| PL-3 `make typ`, `mc` and `ate` need the GDS on a clean clone | the GDS is a file target of the Makefile and a prerequisite of `typ`, `corners`, `mc`, `ate` and `test` | each run once from a clean clone with an empty HOME (2026-12-24), `build/` removed before each: `make typ` (33 runs, 0 failed), `make mc SEED=7` (sigma 1.71 mV), `make ate MODE=offset` (-0.100 mV) and `MODE=gain` (24.21 dB); each built the GDS first |
| PL-4 a fit checked in the same run judges nothing | bench `model` reads the committed `model/params/CORNER.svh` (written by `make model`, never by the sign-off); the fit leaves out the 10 mV step and the 0.1 mV/ns ramp; planted fault `tests/faults/model_param.patch` (0.5 ns more falling delay at tt) must fail `model_delay` | the fault is caught (S6: 22.4% at tt); `model_delay` met with the committed parameters of M3 (at most 3.51%). Latest, S15: the fault caught at 22.4% (tt) |
| PL-5 datasheet extremes over two common modes | `scripts/datasheet.tcl` takes min, typ and max over the five corners and all three common modes, naming the corner and common mode of each extreme | the datasheet (from S4) names corner and Vcm of each extreme; e.g. the gate real part's least, 5.55 ohm, is at ff_cold, 1.05 V |
| PL-6 the wiring outside the core | marked wire loads in `spice/zt_comp.spice`: 10 fF on GP and GN (the route from the test mux), 20 fF on O2P and O2N (to the d2s and the ATEST resistors) | in every run since S2 |
| PL-7 a combinational block's slack and the flow's LVS | `flow/constraint.sdc`: a 10 ns virtual clock with 2.5 ns input and output delays (5 ns pin to pin) at the slow and fast Liberty; `flow/run.sh` extracts the flow's GDS in Magic and runs netgen itself; rows `logic_setup_slack`, `logic_hold_slack`, `logic_unconstrained`, `logic_lvs`, `logic_magic_drc`, `logic_route_drc`; planted faults `ctrl_aen_mode.patch` (fails `logic_failures`) and `v2spice_vnb.patch` (fails `logic_lvs`) | met (S4): setup slack 2.213 ns (slow), hold 0.219 ns (fast), 0 unconstrained, 0 DRC (router and Magic), 0 LVS mismatches; clock-tree synthesis only warns (CTS-0083) and is not skipped; both faults caught |
| LR-1 the datasheet named machine folders | `scripts/datasheet.tcl` names the runs and the commands, never a folder it read; it copies the core's pictures beside a sheet written outside `doc/`; test `datasheet-3.15` fails if the sheet or its plots hold an input folder's path | `doc/datasheet.md` (from S6 and K3) opens with the run names and `signoff run ...` only; the test passes |
| LR-2 the model's file opened with thirty lines of equations | `model/zt_comp.sv` opens with one sentence; the equations are in `model/README.md` ("Equations") and as short labels beside the lines that carry them | done |
| LR-3 `make model` had never run whole from a clean clone | run M3: `bash scripts/setup.sh && make model` on a clean clone of commit d1cada1 with an empty HOME | 5.5 min on 8 cores, exit 0; its parameters are committed (trip points from the servo, offset sigmas 1.81 to 1.87 mV in place of 1.69 to 1.73, delay parameters within 6%); its check printed `err10_pct` 3.35% and `ramp_err_pct` 5.37% at tt |
| LR-4 test inputs in `tests/data/` | inputs written by the project in `tests/cases/`, the kit's LEF excerpt in `tests/fixtures/`; `tests/data/` is gone and the tests read the new paths | `tclsh tests/all.tcl`: 186 tests passed (S6) |
| LR-5 the model's scripts sat in `scripts/` | `model/bench.tcl`, `model/fit.tcl`, `model/lib.tcl` and `model/modes.tcl` beside the model, its parameters and benches | the sign-off's `model` and `model_modes` benches and `make model` run them from there (S6, M3) |
| LR-7 `make typ` printed one table of 33 runs by 23 columns | `scripts/results.tcl` prints each bench's figures under that bench, headed with their units; `tests/results.test` | T1: 10 small tables, one a bench, 33 runs, none failed (the first two in the README, "Set-up and the two commands") |
| LR-8 one planted fault in a circuit | `tests/faults/d2s_tail_one_unit.patch`: the d2s tail drawn as one unit of the bias mirror in place of 2.5; must fail `model_delay` because the committed model no longer agrees with the slower transistors | caught (S6): `model_delay` 16.3% to 22.2% over the five corners. Latest, S15: caught, 15.3% to 22.6% |
| CI time (review of the landed IP): the offset sweeps took two thirds of CI | the trip point from one servo operating point in `offset`, `tpd` and the model bench; TMAX and saved nodes in the transients; the model bench's check on its judged points only; `minutes` on every bench; `scripts/bench_time.tcl` | S5 71 min, S6 10.6 min on 8 cores, the same verdict; no offset run of S6 falls back on gmin stepping past its only operating point; the README's "CI time" table gives each bench before and after. Latest, S23: 18.6 min on 8 cores with zt_dual's sign-off beside zt_comp's (S18, one after the other, 29.3 min on a slower machine) |
| LR-6 OUT rises to 1.22 V at ss_cold after a dip of VDD to 1.0 V | `zt_uvlo`: VOK, the fourth input of the output NAND, falls below V_off and rises only after VDD has stayed above V_on for its delay; the `startup` bench's brown-out dip (VDD to 1.0 V for 2 us, 100 ns edges, vd at -10 mV) at every corner, row `startup_out`; planted fault `tests/faults/vok_not_gating.patch` must fail it | met (S11): OUT at most 0.41 mV through the dip at every corner (0.19 mV at ss_cold) and below 0.1 mV at sf, 1.98 V, -40 C (C3; 0.80 V in C2 before CT, "Design failures"); the fault is caught at 1.07 V in the dip at ss_cold. Latest, S15: `startup_out` at most 0.448 V (ss_cold); the fault caught at 1.17 V (ss_cold) |
| P2-1 enabling the OC channel by its tails' gates stops the ZCD | the OC tails keep their gates on VBN and are switched at their sources (the core's port TAIL, `zt_ocen`'s switch with a slow gate); the OC channel's d2s, `zt_hyst` and buffer take PDOC and HEN0OC, HEN1OC from `zt_ctrl`; bench `dual_enoc` (ENOC at 1 MHz, the ZCD stepping 5 mV each side of its trip point every 25 ns), rows `enoc_delay` (at most 6 ns), `enoc_edges` (exactly 40), `enoc_vbn` (printed), `dual_idd_enoc_low` (within 5% of zt_comp); planted fault `tests/faults/oc_tail_gates.patch` (the tails switched at their gates) must fail `enoc_delay` | met (S23; S19 and S21 gave the same to the digits shown): the ZCD's longest delay 1.59 to 2.34 ns (ss_cold), 40 edges at every corner, VBN moves 22.7 to 31.2 mV (229 to 237 mV with the gates switched, the planted fault's runs), ENOC low within 0.39% of zt_comp's current; the fault caught at every corner (18.3 to 25 ns, a missed edge reading 25) |
| P2-2 OCOUT low while not ready reports "no overcurrent" | `zt_ocen`: OCOUT = OUT + not (PDBOC·RDY·VOK·WOKE), a wake timer for WOKE; READY = EN·RDY·VOK (and, with ENOC high, the OC channel woken) from `zt_ctrl`; bench `dual_startup` (100 ns and 10 us ramps, the dip to 1.0 V, EN and ENOC edges, the OC input at -10 mV), rows `dual_startup_ocout` (VDD - OCOUT at most 0.81 V while not ready), `dual_startup_out`, `dual_startup_ready` (at most 0.81 V), `dual_ready_trip` (READY's rise to both answers at most 6 ns), `dual_startup_ok` | met (S23; S19 and S21 gave the same to the digits shown): OCOUT at most 0.54 V below VDD while not ready (ss_cold, the 100 ns ramp), OUT at most 0.45 V, READY at most 0.58 V (a low supply's glitch, ss_cold), both outputs answer within 2.03 ns of READY's rise, every check right at every corner |
| P2-3 VOK may stay high below the lowest working supply | bench `chain`: the lowest VDD at which the whole comparator still trips right at +10 and -10 mV (a copy of the output buffer with VOK held high), against V_off; row `uvlo_margin_mv` (at least 20 mV) at every corner and Vcm; row `uvlo_hys_mv` bounds the hysteresis to 150 mV | met (S11): margin at least 245.1 mV (ff_hot, 1.2 V), chain_min_v at most 1.05 V (ss_cold), V_off 1.205 to 1.399 V, hysteresis 86.7 to 91.9 mV. Latest, S15: margin at least 245.1 mV (ff_hot, 1.2 V) |
| P2-4 a 1 ms transient ramp would break the CI budget | zt_uvlo's thresholds and chain_min_v from DC sweeps of VDD (benches `uvlo` and `chain`); no transient longer than the 10 us ramps; every bench states `minutes` and gives TMAX; the new benches' times in the README ("CI time") | met (S11): `uvlo` 38 s and `chain` 574 s of CPU over all runs, longest run 103 s; CI 10.8 min on 8 cores. Latest, S15: `uvlo` 44 s and `chain` 739 s of CPU, longest run 126 s; CI 13.2 min on 8 cores |
| P2-5 hysteresis steered from D chatters | zt_hyst steered from NB; bench `chatter` (`.noise`, then a 0.01 mV/ns ramp up and back with seeded white noise of that rms), rows `chatter_up` and `chatter_down` (exactly one edge each way at code 01, every corner, Vcm 1.05 V); planted fault `tests/faults/hyst_from_d.patch` (zt_hyst steered from an inverter of its own on D) must fail `chatter_up` | met (S15): one edge each way at every corner (and at the 21 corners of C5); code 00 makes up to 9 (stretch row `chatter_off`); the fault is caught, 7 edges at ff_hot. Steering from NB alone was not enough: a plain output inverter still glitched at fs, 1.62 V, -40 C, so OUT now comes from a Schmitt trigger on NB ("Design failures"), and the kit's inv_1 on D switches within 35 mV of the NAND4, inside the Schmitt's band, so the planted inverter is the review's case, 0.07 to 0.10 V of D away |
| CL-1 outside the input range OUT is undefined | not built yet: the datasheet's statement of the input range and a defined state come with the later work on more blocks drawn | open |
| CL-2 the d2s remembers its past for more than 10 ns | the node: the starved side's diode PMOS drifts for about 100 us; the model carries it, row `model_delay_settled` (settled steps, each edge) | the model met (Q2: at most 5.06%); the circuit's memory stays for the faster d2s |
| R3-1 drawing a leaf breaks the rows that probe its devices | not built yet: the leaves are drawn in part 4 of the plan ("The whole IP drawn"), each with labelled nets or replicas before its layout key | open; no leaf but the core is drawn |
| R3-2 straps as marked loads are no extraction; the whole-IP LVS fails ideal elements | not built yet: part 4 lists each top with its layout and labels every probed net in the top cell | open |
| R3-3 O2, D, NB and OUT straps kick the gates | not built yet: part 4 puts the ATEST branch in a leaf `zt_atest` beside stage 2 and D, NB and OUT behind a VSS shield | open |
| R3-4 same-named cells across leaf GDS files | not built yet: part 4 prefixes every generated cell with its leaf's name, with a test for repeated names | open; the core is the only drawn leaf |
| R3-5 CI time with about ten drawn cells | a CPU budget per bench and fault from `report.json` (README, "CI time") | open; S26 took 22.6 min on 8 cores with the core alone drawn |
| R4-1 top-level faults stop reaching the simulation once a top is extracted | not built yet: part 4 patches the script that builds the simulated GDS | open; every fault patches what is simulated today (S25: eight of eight caught) |
| R4-2 the model bench's copies of `hyst` and `model_check` name hierarchical nets | not built yet: part 4 maps the names when the netlist is flat, with a test both ways | open |
| R4-3 only the top cell's labels count under a layout fault | not built yet: part 4 labels the flattened names in the top, with a test over every `xdut.` reference | open |
| R4-4 strap resistance is unseen in a C-only extraction | not built yet: part 4's strap budget, shown once with resistance extracted | open |
| R4-5 ENOC-driven and OC-output nets switch rail to rail | not built yet: part 4 routes them as switching nets; `dual_enoc` also at code 01 | open |
| LT-1 `shunt_margin` fell to 3.49 with no note | row `shunt_margin` (at least 3) at every corner | open: 3.487 (S25, ff_cold, 0.9 V), as in S23; restoring 4 is not done |
| LT-2 `model_ramp` near its limit at ff_hot | row `model_ramp` (within 15%) | open: 13.93% (S25, ff_hot), 13.63% before the model's memory (S23) |
| LT-3 the review table is not the specification's `.rst` with severities | this file and `doc/design_review.rst` | open |
| LT-4 the README and the datasheet generator grew with their history | the README keeps one CI-time table, of the last run; earlier CI-time tables are in `doc/changelog.md` | open for the rest (the run list and the 1.75k-line generator) |
| LT-5 power-down current at 19% room | row `ipd` (at most 2 uA) at ff_hot | open: 1.624 uA (S25, ff_hot), as in S23 |
