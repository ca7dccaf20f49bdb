| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| channel gain at 1 kHz | at least 9.8, at most 10.2 | 9.95 | V/V | ff_hot | 9.95 | 10.01 | met on the schematic |
| total harmonic distortion | at most -60 | -50.3 | dB | ff_hot vdd=1.62 | -63.2 | -50.3 | missed on the schematic |
