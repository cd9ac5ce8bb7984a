| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain held on both sides | at least 3.96, at most 4.04 | 4.03 |  | typ cload=4p | 3.975 | 4.03 | met on the schematic |
| largest voltage on a device | at most 5.5 | 5.4 | V | slow temp=0 vdd=13.4 | 5 | 5.4 | met on the schematic |
| slack held from below | at least 0 | -0.2 | ns | fast cload=1p | -0.2 | 1.2 | missed on the schematic |
