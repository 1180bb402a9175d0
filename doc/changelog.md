# Changelog

The history that the README no longer carries, with the runs named as in the README
("Results").

## CI time of earlier runs

The README keeps the CI-time table of the last run only; these are the earlier ones, as they
stood in the README, the newest first.

### S25

From run S25 (`.ci/run` on a clean clone of commit 32d2fd1, 8 cores): the whole run took 24.0 min by `time`, with 155.5 min of CPU. The checks' wall times come from each sign-off's `report.json`; each bench's seconds are the sum of its runs' spans, from its command file to its log's last write, by `tclsh scripts/bench_time.tcl build/signoff/NAME`. zt_dual's sign-off runs in the background from the start; the tests run beside `make core` and `make logic-check`, and zt_comp's sign-off follows them. The two sign-offs share the cores, so a run's span includes its waits, and the seconds are upper bounds on CPU time. Earlier runs' tables are in `doc/changelog.md`.

| check (S25, `report.json`) | wall time, s |
|---|---:|
| zt_preamp: DRC, LVS, extraction and `core_bw` | 18 |
| zt_comp: spec (every bench at every corner) | 928 |
| zt_comp: faults (eight, side by side) | 412 |
| zt_dual: spec | 512 |
| zt_dual: fault | 146 |

| zt_comp bench (S25) | runs | seconds, all runs | share | longest run, s |
|---|---:|---:|---:|---:|
| `chain` | 15 | 1543 | 21.8% | 252 |
| `offset` | 465 | 1201 | 16.9% | 5 |
| `model` | 5 | 823 | 11.6% | 169 |
| `startup` | 5 | 777 | 11.0% | 172 |
| `tpd` | 18 | 735 | 10.4% | 56 |
| `hyst` | 60 | 539 | 7.6% | 12 |
| `idd` | 15 | 376 | 5.3% | 48 |
| `zin` | 15 | 313 | 4.4% | 55 |
| `chatter` | 5 | 223 | 3.1% | 53 |
| `noise` | 15 | 111 | 1.6% | 17 |
| `preamp_ac` | 18 | 110 | 1.6% | 13 |
| `tpd_hys` | 15 | 107 | 1.5% | 9 |
| `model_modes` | 1 | 71 | 1.0% | 71 |
| `uvlo` | 5 | 68 | 1.0% | 50 |
| `logic_flow` | 1 | 53 | 0.7% | 53 |
| `headroom` | 18 | 30 | 0.4% | 3 |
| `ipd` | 1 | 7 | 0.1% | 7 |
| `tg` | 5 | 1 | 0.0% | 1 |
| `logic_rtl` | 1 | 0 | 0.0% | 0 |
| all | | 7088 | 100% | |

| zt_comp fault (S25) | bench | runs | seconds, all runs | fault from patch to verdict, s |
|---|---|---:|---:|---:|
| `ctrl_aen_mode` | `logic_rtl` | 1 | 0 | 0 |
| `d2s_tail_one_unit` | `model` | 5 | 480 | 268 |
| `hyst_from_d` | `chatter` | 5 | 420 | 240 |
| `model_param` | `model` | 5 | 483 | 272 |
| `no_mid_bypass` | `zin` | 15 | 191 | 100 |
| `no_startup` | `startup` | 5 | 681 | 379 |
| `v2spice_vnb` | `logic_flow` | 1 | 52 | 52 |
| `vok_not_gating` | `startup` | 5 | 733 | 409 |

| zt_dual bench (S25) | runs | seconds, all runs | share | longest run, s |
|---|---:|---:|---:|---:|
| `dual_startup` | 20 | 1524 | 38.1% | 135 |
| `dual_xtalk` | 10 | 929 | 23.2% | 145 |
| `dual_offset` | 65 | 666 | 16.6% | 21 |
| `dual_enoc` | 5 | 348 | 8.7% | 104 |
| `dual_tpd` | 15 | 279 | 7.0% | 25 |
| `dual_idd` | 5 | 258 | 6.4% | 70 |
| all | | 4004 | 100% | |

| zt_dual fault (S25) | bench | runs | seconds, all runs | fault from patch to verdict, s |
|---|---|---:|---:|---:|
| `oc_tail_gates` | `dual_enoc` | 5 | 537 | 144 |

### S5 to S24

Each bench's runs and their time, from the run folders of S5 (before the CI work), S6 (after
it), S11, S13, S15 and S17, by `tclsh scripts/bench_time.tcl build/signoff/zt_comp`; the spec
check's and the faults' wall times come from each run's `report.json`. A run's time is the span
from its command file to its log's last write; a run uses one core, so the seconds of all runs
are the bench's CPU time, and a bench's share is its part of S17's CPU time over all benches.

| bench | runs (S17) | S5: seconds, all runs | S6: seconds, all runs | S11: seconds, all runs | S13: seconds, all runs | S15: seconds, all runs | S17: seconds, all runs | S17: share | S17: longest run, s | `minutes` |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| `chain` | 15 | (new) | (new) | 574 | 659 | 739 | 771 | 24.2% | 130 | 5 |
| `offset` | 465 | 15,715 | 437 | 408 | 476 | 433 | 442 | 13.9% | 2 | 2 |
| `tpd` | 18 | 1,722 | 384 | 286 | 343 | 320 | 320 | 10.0% | 21 | 5 |
| `model` | 5 | 1,752 | 252 | 249 | 276 | 287 | 322 | 10.1% | 67 | 5 |
| `hyst` | 60 | (new) | (new) | (new) | (new) | 272 | 242 | 7.6% | 5 | 2 |
| `startup` | 5 | 215 | 214 | 243 | 286 | 262 | 282 | 8.8% | 60 | 4 |
| `chatter` | 5 | (new) | (new) | (new) | (new) | 246 | 249 | 7.8% | 61 | 5 |
| `idd` | 15 | 104 | 120 | 102 | 125 | 125 | 129 | 4.0% | 10 | 2 |
| `tpd_hys` | 15 | (new) | (new) | (new) | (new) | 118 | 113 | 3.5% | 9 | 3 |
| `model_modes` | 1 | 79 | 83 | 78 | 84 | 82 | 80 | 2.5% | 80 | 5 |
| `zin` | 15 | 46 | 70 | 55 | 62 | 67 | 69 | 2.2% | 9 | 2 |
| `logic_flow` | 1 | 61 | 65 | 55 | 64 | 51 | 51 | 1.6% | 51 | 10 |
| `uvlo` | 5 | (new) | (new) | 38 | 42 | 44 | 43 | 1.3% | 36 | 2 |
| `preamp_ac` | 18 | 27 | 26 | 27 | 29 | 27 | 29 | 0.9% | 3 | 2 |
| `noise` | 15 | 17 | 23 | 18 | 25 | 22 | 22 | 0.7% | 3 | 2 |
| `headroom` | 18 | 18 | 19 | 18 | 19 | 20 | 20 | 0.6% | 2 | 2 |
| `ipd` | 1 | 6 | 2 | 2 | 3 | 2 | 2 | 0.1% | 2 | 2 |
| `logic_rtl` | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0.0% | 0 | 2 |
| `tg` | 5 | 3 | 1 | 2 | 1 | 0 | 2 | 0.1% | 1 | 2 |
| all benches | | 19,765 | 1,696 | 2,155 | 2,494 | 3,117 | 3,188 | 100% | | |

| planted fault | bench it reruns | runs | S6: seconds, all runs | S11: seconds, all runs | S15: seconds, all runs | S17: seconds, all runs | S17: from patch to verdict, s | S15 and S17: caught by |
|---|---|---:|---:|---:|---:|---:|---:|---|
| `vok_not_gating` | `startup` | 5 | (new) | 449 | 465 | 493 | 276 | `startup_out`, 1.17 V at ss_cold |
| `d2s_tail_one_unit` | `model` | 5 | 438 | 444 | 512 | 560 | 313 | `model_delay`, 15.3% to 22.6% |
| `model_param` | `model` | 5 | 451 | 433 | 506 | 550 | 307 | `model_delay`, 22.4% at tt |
| `hyst_from_d` | `chatter` | 5 | (new) | (new) | 418 | 445 | 259 | `chatter_up`, 7 edges at ff_hot |
| `no_startup` | `startup` | 5 | 353 | 422 | 433 | 461 | 261 | `startup_ok`, 0 at every corner |
| `no_mid_bypass` | `zin` | 15 | 116 | 108 | 126 | 113 | 62 | `gate_re`, -890 ohm at ss_cold |
| `v2spice_vnb` | `logic_flow` | 1 | 68 | 59 | 57 | 49 | 50 | `logic_lvs`, 3 |
| `ctrl_aen_mode` | `logic_rtl` | 1 | 0 | 0 | 0 | 0 | 1 | `logic_failures`, 8 |

The whole `.ci/run`: 71 min in S5, 10.6 min in S6, 10.8 min in S11 (the sign-off's spec check
316 s, its faults 251 s, the rest about 80 s, from `report.json` and the CI log), 11.8 min in
S13 (361 s and 245 s), 13.2 min in S15 (430 s and 287 s; S14 took 15.5 min with scratch runs
beside it) and 13.8 min in S17 (439 s and 315 s; `time` of the whole `.ci/run`, 77 min of
CPU). The faults run side by side, so their wall time is the longest one's. Each bench gives
`minutes`, its time-out a run. The new benches are short: `uvlo` takes 1 to 2 s a corner and 31 s at ff_cold (DC sweeps
of the block alone, which fall back on gmin stepping there), and `chain` 20 to 103 s a run,
because every point of a whole-comparator DC sweep is a full operating-point search under the
sign-off's ngspice mode. No transient is longer than the existing 10 us ramps (review P2-4).
The hysteresis benches: `hyst` at most 6 s a run (a 1 us transient and two operating points),
`tpd_hys` 12 s, and `chatter` 59 s (a `.noise`, then about 0.7 and 0.3 us of noisy ramp).

With the overcurrent twin, from S23 (`time` of the whole `.ci/run`, each sign-off's
`report.json` for its checks, and `tclsh scripts/bench_time.tcl` on `build/signoff/zt_comp` and
`build/signoff/zt_dual` for the benches): CI took 18.6 min on 8 cores and 118.7 min of CPU. S21
and S22 took 17.0 and 17.1 min on the same machine, S20 18.4 min on another, and S18, with the
two sign-offs one after the other, 29.3 min on a slower one. zt_dual's sign-off starts first, in
the background, and runs beside the tests, `make core`, `make logic-check` and zt_comp's
sign-off.

| check (S23, `report.json`) | wall time, s |
|---|---:|
| zt_preamp: DRC, LVS, extraction and `core_bw` | 20 |
| zt_comp: spec (every bench at every corner) | 673 |
| zt_comp: faults (eight, side by side) | 326 |
| zt_dual: spec | 362 |
| zt_dual: fault | 99 |

S24 and S25 (the model's memory) took 25.1 and 24.0 min, with 160.7 and 155.5 min of CPU: the
benches this work left alone ran 25 to 55% longer than in S23 (`chain` 1,640 s in S24 against
1,047 s), the machine slower that day, and zt_comp's `model` bench 602 and 823 s over its five
runs (541 s in S23). S24 ran the tests, with the new fit's recovery test at 75 s, ahead of the
core and the logic; since S25 they run beside them, the test at 12 s for its file. In S25: zt_comp's
spec check 928 s and its faults 412 s, zt_dual's 512 and 146 s. The tables below are S23's.

A bench's share is its part of the seconds of all runs of its sign-off. Since the two sign-offs
share the cores, a run's span includes its wait for one, so these seconds are upper bounds on
CPU time: zt_comp's benches add up to 5,168 s in S23 against 3,188 s in S17, for the same runs.

| zt_comp bench (S23) | runs | seconds, all runs | share | longest run, s |
|---|---:|---:|---:|---:|
| `chain` | 15 | 1,047 | 20.3% | 179 |
| `offset` | 465 | 954 | 18.5% | 4 |
| `tpd` | 18 | 568 | 11.0% | 39 |
| `model` | 5 | 541 | 10.5% | 122 |
| `startup` | 5 | 475 | 9.2% | 101 |
| `hyst` | 60 | 408 | 7.9% | 11 |
| `zin` | 15 | 288 | 5.6% | 55 |
| `idd` | 15 | 278 | 5.4% | 46 |
| `chatter` | 5 | 194 | 3.8% | 47 |
| `preamp_ac` | 18 | 86 | 1.7% | 9 |
| `noise` | 15 | 80 | 1.5% | 11 |
| `tpd_hys` | 15 | 73 | 1.4% | 7 |
| `model_modes` | 1 | 53 | 1.0% | 53 |
| `logic_flow` | 1 | 48 | 0.9% | 48 |
| `uvlo` | 5 | 44 | 0.9% | 33 |
| `headroom` | 18 | 21 | 0.4% | 2 |
| `ipd` | 1 | 8 | 0.2% | 8 |
| `tg` | 5 | 2 | 0.0% | 1 |
| `logic_rtl` | 1 | 0 | 0.0% | 0 |
| all | | 5,168 | 100% | |

| zt_dual bench (S23) | runs | seconds, all runs | share | longest run, s |
|---|---:|---:|---:|---:|
| `dual_startup` | 20 | 1,142 | 40.2% | 112 |
| `dual_offset` | 65 | 628 | 22.1% | 19 |
| `dual_xtalk` | 10 | 401 | 14.1% | 58 |
| `dual_idd` | 5 | 249 | 8.8% | 68 |
| `dual_enoc` | 5 | 231 | 8.1% | 58 |
| `dual_tpd` | 15 | 192 | 6.8% | 18 |
| all | | 2,843 | 100% | |

The planted fault `oc_tail_gates` reruns `dual_enoc` (5 runs, 360 s) and took 99 s from patch to
verdict. In S23 `ctrl_aen_mode` is caught by 128 failing vectors of 512 and `v2spice_vnb` by 5
LVS differences (8 and 3 before zt_ctrl gained the OC channel's outputs). Every other fault is
caught as in the table above: `vok_not_gating` at 1.17 V, `hyst_from_d` with 7 edges at ff_hot,
and `model_delay` at 14.9% to 22.6%.
