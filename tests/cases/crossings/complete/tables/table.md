| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| acquisition | at most 4 | 4.2104 | ns | hot | 3.1186 | 4.2104 | missed on the schematic |
| bias_flat | at most 10 | 0.56447 | % | hot | 0.28304 | 0.56447 | met on the schematic |
