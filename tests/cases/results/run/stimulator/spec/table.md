| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| anodic against cathodic charge at code 31 after calibration | at most 1 | 0.035 | % | fast | 0.0029 | 0.035 | met on the schematic |
| the same over mismatch samples at the typical corner | at most 1 | 0.2279 | % | typ sample 4 | 0.0131 | 0.2279 | met on the schematic |
| source against sink current at code 31 before calibration, reported only | no limit | -0.4465 | % | typ sample 1 | -0.9166 | 0.3171 | measured on the schematic (stretch) |
| largest voltage between two terminals of a stack device | at most 5.5 | 5.3498 | V | slow vdd=13.4 | 5.2939 | 5.3498 | met on the schematic |
| full-scale phase current, 496 uA within 2 % | at least 486.1, at most 505.9 | 494.97 | uA | typ | 494.97 | 494.97 | met on the schematic |
| model against transistors, full-scale charge per phase | at most 2 |  | % |  |  |  | not measured |
| self-checking bench of the logic around the model | at most 0 |  |  |  |  |  | not measured |
| mismatch at code 4 after calibration at code 31 | at most 1 | 0.1538 | % | slow | 0.0233 | 0.1538 | met on the schematic (stretch) |
| trim bits kept against the sign of the node's drift by more than 20 mV, logic delay 10 ns | at most 0 | 0 |  | typ | 0 | 0 | met on the schematic |
