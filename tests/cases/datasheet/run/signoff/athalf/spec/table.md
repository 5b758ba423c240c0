| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|output duty - 50 %\| (synthetic, athalf) | at most 1 | 4.643 | % | - | - | - | missed |
| Closed-loop bandwidth, -3 dB of the reference-to-output phase transfer (model) | at least 3, at most 6 |  | MHz |  |  |  | not measured |
| Phase margin of the open loop (model) | at least 55 |  | deg |  |  |  | not measured |
