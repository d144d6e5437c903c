| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 from 1 to 22 GHz | at least 8 | 10.8 | dB | slow | 10.8 | 13.9 | met on the schematic |
| S11 from 1 to 15 GHz | at most -7 | -11.6 | dB | fast | -13.2 | -11.6 | met on the schematic |
| S21 with mismatch | at least 8 | 13 | dB | tt sample 1 | 13 | 15.7 | met on the schematic |
| steps of the test sequence checked | at least 6 |  |  |  |  |  | not measured |
| noise figure at 10 GHz | at most 6 | 6.84 | dB | fast | 6.48 | 6.84 | missed on the schematic (stretch) |
| VBB overshoot after a load step | at most 0.2 | 0.95 |  | slow | 0.45 | 0.95 | missed on the schematic |
