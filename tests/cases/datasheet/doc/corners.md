# Extra corners of the short block benches

A typed-in test case in doc/corners.md's shape (athalf/extracorners.py writes the real one).

Run: 2026-01-02 03:04 UTC.

## Bias (athalf/biasbench.py: benches/bias.sp)

Wall time: ff_hot 2 s, ss_cold 2 s.

| Figure | ff_hot | ss_cold |
|---|---|---|
| ib_cp_ua | 32 | 12.8 |
| ib_vco_ua | 161 | 64 |
| ib_cml_ua | 32 | 12.8 |
| ib_dcc_ua | 32 | 12.8 |
| ib_cmp_ua | 32 | 12.8 |
| ib_det_ua | 32 | 12.8 |
| startup_us | 1.027 | not printed |

## Failures

- ss_cold, pump: Error: BenchError: vctrl parked from 1.3 V has not settled by the run's end
- ff_hot, bias: Error: bias bench at ff_hot: ib_cp is 32.00 uA, more than 30% from nominal
