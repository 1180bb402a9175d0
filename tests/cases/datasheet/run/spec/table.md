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
