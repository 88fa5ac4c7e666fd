| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain, lower of I and Q | at least 22 | 24.61 | dB | ff_hot | 24.61 | 29.48 | met on the schematic |
| Active power | at most 12 | 10.52 | mW | tt | 10.52 | 10.52 | met on the schematic |
| Output offset, 3 sigma | at least -40, at most 40 | -16.3 | mV | tt, 3sigma of 50 samples | -16.3 | 12.9 | met on the schematic |
| Noise figure, .noise estimate | at most 7 | 13.26 | dB | ff_hot | 7.68 | 13.26 | missed (stretch) |
