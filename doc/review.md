# Review table

The findings of "zinc-trip: design review of the architecture" (DR-1 to DR-7), of the second
review of the plan (cases 1 to 3), of the review of the first cut (FC-1 to FC-6) and of the
review of the plan for the drawn core (PL-1, PL-3, PL-6), each with what shows it in this project
and its latest result. Runs, all of 2026-12-24 and named as in the README ("Results"): S1 the
first cut's sign-off (schematics), S2 the sign-off with the core extracted (in CI on a clean
clone of commit 2030ae3), K1 `make core` in that CI run, C1
`make corners`. The DR rows and the second review's cases give S1's figures where they say
"met", unless a line names another run; S2's are in the README beside them.

| finding | shown by | latest result |
|---|---|---|
| DR-1 the d2s output cannot drive the buffer | `idd` bench, row `buffer_crowbar` (idd.ibuf_ua at most 2 uA) at every corner; `tpd` rows at ff_cold and ff_hot | met: buffer current at most 0.86 uA (ff_hot, leakage); 10 mV delay 1.58 to 1.71 ns at ff_cold and ff_hot |
| DR-2 OUT can rise while the comparator wakes or sleeps | `startup` bench: rows `startup_out` (at most 0.81 V), `startup_ok`, `startup_current`; planted fault `tests/faults/no_startup.patch` must fail `startup_ok` | `startup_ok` met at every corner; start-up current at most 0.0125 uA; the fault is caught; **`startup_out` missed at ff_hot: 0.913 V during a 10 us supply ramp with EN tied to VDD (pending)**, at most 0.336 V elsewhere |
| DR-3 the input TGs nearly turn off mid-range | `tg` bench, row `tg_ron` (at most 250 ohm) at every corner; every locked row at Vcm 1.05 V | met: 219.9 ohm at ss_cold; locked rows met at 1.05 V |
| DR-4 headroom checked at the wrong corner | `headroom` bench, row `headroom` (at least 50 mV) at every corner and Vcm; gain, bandwidth and delay rows at ss_hot and ss_cold | met: least 147.7 mV (ss_cold, 1.2 V); gain at least 23.59 dB, bandwidth at least 352.5 MHz, delay at most 2.05 ns |
| DR-5 stage-1 gain-bandwidth at the budgeted current | locked rows `preamp_gain`, `preamp_bw`, `delay_10mv` at ss_hot (on the extracted core since S2); `preamp_ac` prints the input-pole frequency (fin_mhz) | met on schematics: 24.3 dB, 352.5 MHz, 2.05 ns at ss_hot; the input pole is at 365 MHz there (the TGs sized for DR-3 dominate it). Extracted core (S2): 23.19 dB (ss_cold), 294.5 MHz and 2.30 ns at ss_hot, input pole 342.4 MHz |
| DR-6 the gate shunts left the common mode unstabilised | `zin` bench: single-gate, differential and (second review) common-mode drives, row `gate_re` and `gate_re_cm`; planted fault `tests/faults/no_mid_bypass.patch` must fail `gate_re` | met: least 5.91 ohm (ff_cold), common mode at least 13.10 ohm; the fault is caught (common-mode real part about -2.4 kohm without the bypass). Extracted core (S2): least 5.23 ohm (ff_cold), common mode at least 11.71 ohm; the fault, now on the layout script, caught at -360.5 ohm |
| DR-7 an ATEST pad collapses stage 2 in observe mode | `tpd` bench, row `delay_10mv_obs` (2 pF on ATP and ATN); `ate_gain` against `preamp_ac` | met: at most 2.37 ns (ss_hot). `make ate MODE=gain` at tt gave 24.30 dB through ATEST against 24.47 dB at O2 itself (`signoff sim ... ate_gain --corner tt`, 2026-12-24); `preamp_ac` gives 24.52 dB at 1 MHz at the same common mode (1.05 V) |
| second review, case 1: fast NMOS at 1.62 V is the worst O1 headroom | rows `headroom_ff_lv`, `preamp_gain_ff_lv`, `preamp_bw_ff_lv`, `delay_10mv_ff_lv` at ff_hot with VDD 1.62 V (low resistors) | met: 177.8 mV, 23.87 dB, 373.3 MHz, 1.82 ns |
| second review, case 2: zin never drove a pair in common mode | `zin` now drives both gates in phase and counts it in `re_min_ohm`; row `gate_re_cm` | held in the first cut (-0.71 mS at 5 GHz without shunts, ff_cold, scratch run); fixed with the centre-tapped bridge: met, at least 13.10 ohm |
| second review, case 3: the model's delay formula fails on a ramp | the model is not built: the rule is in "zt_comp real-number model: plan", "Delay"; pending row `second_review_case_3` | not built yet |
| FC-1 the leaf schematics were columns of labelled devices | the five sheets redrawn (pairs side by side, loads above, tails below, wires between pins); each new netlist matched against the first cut's with netgen, once | all five "Circuits match uniquely", and the netlists came out identical line for line; `zt_preamp.sch` then changed for the drawn core (wire loads out, CS1/CS2 split into antiparallel halves, CC1 as three units, RS1 L 0.51, tails' finger counts as drawn), each change with its reason beside the device; picture `doc/zt_preamp_sch.png` |
| FC-2 `headroom` read devices that a drawn block renumbers | `headroom` reads the core through replicas biased from its labelled nets (S1A, S1B, S2A, S2B labelled in the layout too) | a figure at every corner on the extracted core (S2): least 132.1 mV, ss_cold, 1.2 V, on the d2s pair |
| FC-3 the planted faults patched schematics that the simulation no longer used | `tests/faults/no_mid_bypass.patch` leaves CM1 out of `layout/zt_preamp.tcl`, its build remakes the GDS; must fail `gate_re` | caught (S2): -360.5 ohm at ss_cold, 0.9 V; the start-up fault still patches `zt_bias.sch` and is caught (start_ok 0) |
| FC-4 the input pole sets the preamp's bandwidth | `preamp_ac.fin_mhz` on the extracted core; GP and GN short, balanced and apart in the layout | fin 342.4 MHz (ss_hot) to 404.2 MHz (ff_cold) on the extracted core (S2), against 365 to 430 on the schematic; GP 18.6 fF and GN 19.1 fF of wiring in the core (K1); bandwidth 294.5 MHz at ss_hot (S2) |
| FC-5 `gate_re` says little of the shunts' margin | a scratch run on the extracted core at ff_cold with the shunts taken out, conductance at every probe (failures note "Gate shunts on the extracted core") | worst -0.57 uS (stage 1, differential, 97 MHz) against 96.4 uS of shunt: margin 169, no resize |
| FC-6 two documents folders | one folder, `doc/` | done |
| PL-1 the core's sign-off needs its locked limits | `signoff/zt_preamp.limits.toml` copied from the lock as it is; `make core` | lock check passed (2 of 2 items) and `SIGNOFF PASS` (K1); CI runs `make core` |
| PL-3 `make typ`, `mc` and `ate` need the GDS on a clean clone | the GDS is a file target of the Makefile and a prerequisite of `typ`, `corners`, `mc`, `ate` and `test` | each run once from a clean clone with an empty HOME (2026-12-24), `build/` removed before each: `make typ` (33 runs, 0 failed), `make mc SEED=7` (sigma 1.71 mV), `make ate MODE=offset` (-0.100 mV) and `MODE=gain` (24.21 dB); each built the GDS first |
| PL-6 the wiring outside the core | marked wire loads in `spice/zt_comp.spice`: 10 fF on GP and GN (the route from the test mux), 20 fF on O2P and O2N (to the d2s and the ATEST resistors) | in every run since S2 |
