| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| the OC channel's 10 mV delay | at most 6 | 2.52 | ns | ss_hot vcm=0.9 | 2.05 | 2.52 | met on the schematic |
| the ZCD's longest delay while ENOC toggles | at most 6 | 2.61 | ns | ss_hot vcm=1.05 | 1.93 | 2.61 | met on the schematic |
| VBN's largest excursion while ENOC toggles | at most 50 | 31.4 | mV | ss_hot vcm=1.05 | 26.25 | 31.4 | met on the schematic (stretch) |
| the OC channel's trip point moved by the ZCD stepping | at most 0.5 | 0.021 | mV | ss_hot dir=1 vcm=1.05 | 0.012 | 0.021 | met on the schematic |
| highest OUT while READY is low | at most 0.81 | 0.52 | V | ss_hot run=1 | 0.19 | 0.52 | met on the schematic |
| READY rose and both channels settled right (1 = yes) | at least 1 | 0 |  | ss_hot run=2 | 0 | 1 | missed on the schematic |
| supply current of zt_dual, both channels on | at most 1900 | 1587.6 | uA | tt vcm=1.05 | 1587.6 | 1587.6 | met on the schematic |
| supply current with ENOC low against zt_comp's | at most 5 | 0.0131 | % | ss_hot vcm=1.05 | 0.0022605 | 0.0131 | met on the schematic |
| the OC channel's offset sigma under mismatch | at most 3 | 2.02 | mV | tt vcm=0.9, sigma of 50 samples | 1.99 | 2.02 | met on the schematic |
