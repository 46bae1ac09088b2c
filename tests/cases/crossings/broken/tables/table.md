| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| acquisition | at most 4 |  | ns |  |  |  | not measured |
| bias_flat | at most 10 | 0.56447 | % | hot | 0.28304 | 0.56447 | met on the schematic |
