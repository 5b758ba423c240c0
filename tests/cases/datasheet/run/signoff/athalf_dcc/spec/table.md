| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|output duty - 50 %\| (synthetic, athalf_dcc) | at most 1 | 2.424 | % | - | - | - | missed |
