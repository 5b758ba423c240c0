| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|output duty - 50 %\| (synthetic, athalf) | at most 1 | 4.643 | % | - | - | - | missed |
