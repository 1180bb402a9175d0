| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| propagation delay at 10 mV overdrive | at most 6 | 2.31 | ns | ss_hot vcm=1.05 | 1.96 | 2.31 | met on the schematic |
| preamp bandwidth | at least 250 | 294.5 | MHz | ss_hot vcm=1.05 | 294.5 | 335 | met on the schematic |
| offset sigma | at most 3 | 1.85 | mV | tt vcm=0.9, sigma of 50 samples | 1.83 | 1.85 | met on the schematic |
| model's 10 mV delay against the transistors | at most 15 | 6.1 | % | ss_hot | 4.2 | 6.1 | met on the schematic |
| integrated noise, stretch | at most 300 | 170 | uV rms | ss_hot vcm=0.9 | 126 | 170 | met on the schematic (stretch) |
| trip point with no mismatch | at least -1, at most 1 | -0.19 | mV | ss_hot vcm=0.9 | -0.19 | -0.096 | met on the schematic |
| highest OUT during start-up | at most 0.81 | 0.912 | V | ss_hot | 0.278 | 0.912 | missed on the schematic |
| input TG on-resistance | at most 250 | 120.7 | ohm | ss_hot | 75.5 | 120.7 | met on the schematic |
| hysteresis off (HYS1 HYS0 = 00): total width from the rising and the falling threshold | at least -0.5, at most 0.5 | -4.838e-07 | mV | ss_hot hys0=0 hys1=0 vcm=1.2 | -4.838e-07 | 3.2179e-07 | met on the schematic |
| hysteresis at code 01 (2 mV typical): total width | at least 1, at most 3 | 2.4382 | mV | ss_hot hys0=1 hys1=0 vcm=0.9 | 1.9186 | 2.4382 | met on the schematic |
| hysteresis at code 10 (4 mV typical): total width | at least 2, at most 6 | 4.9479 | mV | ss_hot hys0=0 hys1=1 vcm=0.9 | 3.8211 | 4.9479 | met on the schematic |
| hysteresis at code 11 (8 mV typical): total width | at least 4, at most 12 | 9.7581 | mV | ss_hot hys0=1 hys1=1 vcm=0.9 | 7.6102 | 9.7581 | met on the schematic |
| 10 mV delay at code 11, each overdrive counted past the threshold of its own direction | at most 6 | 2.4955 | ns | ss_hot hys0=1 hys1=1 vcm=0.9 | 2.1197 | 2.4955 | met on the schematic |
| review P2-5: OUT's edges on a 0.01 mV/ns rising crossing with white noise of the .noise rms, code 01 | at least 1, at most 1 | 1 |  | tt vcm=1.05 | 1 | 1 | met on the schematic |
| review P2-5: OUT's edges on the falling crossing, code 01 | at least 1, at most 1 | 1 |  | tt vcm=1.05 | 1 | 1 | met on the schematic |
| the same crossing at code 00, the more of its two directions: printed, gates nothing (without hysteresis OUT chatters) | at most 1 | 7 |  | tt vcm=1.05 | 7 | 7 | missed on the schematic (stretch) |
