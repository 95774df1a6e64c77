| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak gain, high range | at least 400, at most 600 | 417.96 | mV/pC | ff_hot | 417.96 | 575.81 | met on the schematic |
| Peak disturbance \| each range | at most 2.5 | 0.58314 | mV | ff_hot | 0.24445 | 0.58314 | met on the schematic |
| Equivalent noise charge | at most 2 |  | fC |  |  |  | not measured |
| Discriminator offset, sigma of samples | at most 4 | 1.9558 | mV | tt, sigma of 30 samples | 1.9558 | 1.9558 | met on the schematic |
| Supply power at rest | at most 7 | 6.6316 | mW | tt | 6.6316 | 6.6316 | met on the schematic |
| Time walk | at most 5 | 37.983 | ns | ss_cold | 25.126 | 37.983 | missed on the schematic (stretch) |
| Peak gain of the fitted model | at least 400, at most 600 | 399.5 | mV/pC | ff_hot | 399.5 | 576.49 | missed on the schematic |
| Smallest Rpz step | at least 1 | 3.4841 | kOhm | ff_hot | 3.4841 | 4.0873 | met |
