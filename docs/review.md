# Review table

The findings of "zinc-trip: design review of the architecture" (DR-1 to DR-7) and of the second
review of the plan (cases 1 to 3), each with what shows it in this project and its latest
result. Latest results: the sign-off run `signoff run signoff/zt_comp.toml` of 2026-12-24 that
ended `SIGNOFF OPEN` (schematics with marked wire loads), unless a line says otherwise.

| finding | shown by | latest result |
|---|---|---|
| DR-1 the d2s output cannot drive the buffer | `idd` bench, row `buffer_crowbar` (idd.ibuf_ua at most 2 uA) at every corner; `tpd` rows at ff_cold and ff_hot | met: buffer current at most 0.86 uA (ff_hot, leakage); 10 mV delay 1.58 to 1.71 ns at ff_cold and ff_hot |
| DR-2 OUT can rise while the comparator wakes or sleeps | `startup` bench: rows `startup_out` (at most 0.81 V), `startup_ok`, `startup_current`; planted fault `tests/faults/no_startup.patch` must fail `startup_ok` | `startup_ok` met at every corner; start-up current at most 0.0125 uA; the fault is caught; **`startup_out` missed at ff_hot: 0.913 V during a 10 us supply ramp with EN tied to VDD (pending)**, at most 0.336 V elsewhere |
| DR-3 the input TGs nearly turn off mid-range | `tg` bench, row `tg_ron` (at most 250 ohm) at every corner; every locked row at Vcm 1.05 V | met: 219.9 ohm at ss_cold; locked rows met at 1.05 V |
| DR-4 headroom checked at the wrong corner | `headroom` bench, row `headroom` (at least 50 mV) at every corner and Vcm; gain, bandwidth and delay rows at ss_hot and ss_cold | met: least 147.7 mV (ss_cold, 1.2 V); gain at least 23.59 dB, bandwidth at least 352.5 MHz, delay at most 2.05 ns |
| DR-5 stage-1 gain-bandwidth at the budgeted current | locked rows `preamp_gain`, `preamp_bw`, `delay_10mv` at ss_hot (extracted: not yet); `preamp_ac` prints the input-pole frequency (fin_mhz) | met on schematics: 24.3 dB, 352.5 MHz, 2.05 ns at ss_hot; the input pole is at 365 MHz there (the TGs sized for DR-3 dominate it). Extraction waits for the drawn core |
| DR-6 the gate shunts left the common mode unstabilised | `zin` bench: single-gate, differential and (second review) common-mode drives, row `gate_re` and `gate_re_cm`; planted fault `tests/faults/no_mid_bypass.patch` must fail `gate_re` | met: least 5.91 ohm (ff_cold), common mode at least 13.10 ohm; the fault is caught (common-mode real part about -2.4 kohm without the bypass). Extracted core: not yet |
| DR-7 an ATEST pad collapses stage 2 in observe mode | `tpd` bench, row `delay_10mv_obs` (2 pF on ATP and ATN); `ate_gain` against `preamp_ac` | met: at most 2.37 ns (ss_hot). `make ate MODE=gain` at tt gave 24.30 dB through ATEST against 24.47 dB at O2 itself (`signoff sim ... ate_gain --corner tt`, 2026-12-24); `preamp_ac` gives 24.52 dB at 1 MHz at the same common mode (1.05 V) |
| second review, case 1: fast NMOS at 1.62 V is the worst O1 headroom | rows `headroom_ff_lv`, `preamp_gain_ff_lv`, `preamp_bw_ff_lv`, `delay_10mv_ff_lv` at ff_hot with VDD 1.62 V (low resistors) | met: 177.8 mV, 23.87 dB, 373.3 MHz, 1.82 ns |
| second review, case 2: zin never drove a pair in common mode | `zin` now drives both gates in phase and counts it in `re_min_ohm`; row `gate_re_cm` | held in the first cut (-0.71 mS at 5 GHz without shunts, ff_cold, scratch run); fixed with the centre-tapped bridge: met, at least 13.10 ohm |
| second review, case 3: the model's delay formula fails on a ramp | the model is not built: the rule is in "zt_comp real-number model: plan", "Delay"; pending row `second_review_case_3` | not built yet |
