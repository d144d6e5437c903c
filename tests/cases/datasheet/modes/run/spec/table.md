| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| total power | at most 70 | 50.32 | mW | tt | 50.32 | 50.32 | met on the schematic |
| S21 from 1 to 22 GHz with NR disabled | at least 8 | 11.87 | dB | slow | 11.87 | 14.4 | met on the schematic |
| total power with NR disabled | at most 70 | 42.38 | mW | tt | 42.38 | 42.38 | met on the schematic |
| supply current in standby | at most 50 |  |  |  |  |  | not measured |
| largest HBT Vce over a supply ramp | at most 1.5 | 1.47 | V | slow order=vcc_first | 1.31 | 1.47 | met on the schematic |
| NR current with VCC absent | at most 1 | 0.6 | % | slow order=vcc_first | 0.1 | 0.6 | met on the schematic |
| largest HBT Vce over the IREF range | at most 1.5 | 1.47 | V | slow iref=120u | 1.4 | 1.47 | met on the schematic |
