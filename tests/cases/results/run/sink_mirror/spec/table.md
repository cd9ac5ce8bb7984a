| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| sink current over the master's at mid-code with the half step on | at least 3.96, at most 4.04 | 3.9937 |  | slow | 3.9937 | 3.9947 | met |
| largest error of a trim step or the half step against its weight, in % of the output | at most 0.125 | 0.071287 | % | typ sample 1 | 0.045427 | 0.071287 | met |
