# Detector redrawn (filter and XCd): ss_hot sample 5 gives no figure, its uncorrected clock a runt

**What failed.** `signoff sim signoff/athalf_dcc.toml dcc --corner ss_hot --samples 6 -j 2
--out build/dev/filter_ss_hot` at 21f2fae (the detector with XRfa/XRfb L 2 and XCd
10.6 x 68.0 um, extracted cells): sample 5 printed `Error: bench dcc: WaveError: fewer than
two rising edges in the window`, so the row had five of its six ss_hot samples. On fd5015f
the same seed gave 1.668 %.

**Cause, as read from the run** (build/dev/filter_ss_hot/spec/dcc/ss_hot_sample_5/raw_6.txt):
the error is the uncorrected run's (en low: the bypass holds errp = errn, so the ripple
filter and XCd take no part). At 55 % input that draw's uncorrected clk_out stays high and
dips each period to 0.91 to 0.93 V, just above vdd / 2 (0.855 V) at 1.71 V, with fewer than
two rising crossings in its window; athalf/dccbench.py's clock_duty takes a clock stuck at a rail as
duty 0 or 1 but refuses one that spends more than a tenth of its window near the threshold,
by design. At 57.5 and 60 % the clock sits at 1.71 V (duty 1, accepted). The draw is new:
the redrawn detector's extraction lists its devices in another order, so each seed hands its
mismatch draws to other devices (as in doc/failures/bias-redraw-sample-draws.md); at
fd5015f the other samples' uncorrected chains also reach 0 or 100 % at the row's ends (tt
sample 1, 40 and 60 %).

**Fix.** None here: the bench's refusal of a clock parked near its threshold is its own
check, not eased. The uncorrected chain's range against mismatch is the pair's and the
comparator's, outside this change. The row is unmet with or without that sample.
