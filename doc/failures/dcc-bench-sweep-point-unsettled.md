# dcc bench: a sweep point outside the row unsettled, caught by the settling gate

- Seen: the clean-clone CI run at ed631cd, `signoff run signoff/athalf.toml`, bench dcc at
  ss_hot mismatch sample 4 (the 35 to 70 % sweep, extracted corrector and bias): `Error: the
  corrected point at 37.5 % input has not settled: its two windows' duties differ by 0.1317 %,
  over 0.05 %`; the run gave no figure, so the whole IP's duty row had 17 of its 18 samples. Every
  other point of that sample settled within 0.0315 % (40 %) and the row's own points (40 to 60 %)
  within 0.0315 %; the drawn corrector's configuration (the row's nine points only) measured
  all 18 samples. In the run at ddfea8e, with windows of 16 periods, the same sample gave a
  figure.
- Cause: the 37.5 % point is the sweep's second, started from Aitken's limit of the first
  point's state (the bench's schedule); at ss_hot sample 4 it has not reached its final state
  when its windows begin. Before the gate (to 1280e33) the same point was read unsettled and
  nothing said so; the 10-period windows leave less settling before them than the 16-period
  ones of ddfea8e (the later window ends at the point's end in both).
- Fix: a corrected point that fails the gate runs again on its own (athalf/dccbench.py,
  rerun(): from the bypass with the schedule of a chain's first point, then up to
  RERUN_WINDOWS = 8 windows of 10 periods), and its figures are those of the first two
  windows in a row that agree within SETTLE_LIMIT_PCT; with no two agreeing the gate's Error
  stands. The gate and its limit are unchanged. `signoff sim signoff/athalf.toml dcc --corner
  ss_hot --samples 4 -j 4` on the tree with the rerun (extracted corrector and bias): sample 4
  reran its 37.5 % point (`# rerun of the 37.5 % point: its sweep windows differed by
  0.1317 %; window 2 of the rerun differs from window 1 by 0.0032 %`), out_pct_37p5 49.681 %,
  and the sample gave duty_error_pct 0.307 % (0.307 % in the run at 1280e33, before the gate);
  the rerun cost 6,828 time points and 10.2 s of transient analysis against the sweep's
  40,275 and 60.9 s. Samples 1 to 3 reran nothing (dcc_reruns 0).
