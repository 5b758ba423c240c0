# Corrector bench: with the redrawn filter's slower loop two windows that agree no longer meant settled

- Seen: after the ripple filter's redraw (XRfa/XRfb L 2, XCd1/XCd2 10.6 x 68 um; the loop's
  time constant 13.5 to 16.5 ns at tt and ff_cold, 32 to 40 periods, against about 6 ns
  before: doc/dcc-loop.md), `signoff sim signoff/athalf_dcc.toml dcc --corner tt --samples 6`
  on the extracted cells: settle_pct 0.042 to 0.049 %, just under the gate's 0.05 %, and in
  sample 1's rerun at 40 % the two windows that agreed read 49.50 % while the windows of 5
  periods that followed (read from the same run) were still rising, 49.487 -> 49.595 %, by a
  ratio of about 0.84 a window, towards about 49.64 % (doc/dcc-filter-redraw.md).
- Cause: the gate's reason held for the loop of then only. Two windows 10 periods apart with a
  time constant of 14.4 periods leave the later one about 1.0 times their change from the
  settled duty; with 32 to 40 periods, 2.7 to 3.5 times. So a point could pass the gate with
  0.15 % still to go, 15 % of the row.
- Fix (athalf/dccbench.py; the limit of 0.05 % kept, its meaning made true):
  - the windows: four of 6 periods (24 periods) in place of two of 10; the figure out_pct_N
    is the limit of the last three (Aitken's extrapolation of a first-order settling,
    settled_duty), and settle_pct_N is how far that figure may lie from the settled duty: the
    change of the limit between the last three windows and the three before, when they close
    in geometrically and the last window lies within 0.25 % of the limit; otherwise how far the
    last window may lie from it (nine times its step for a slow one-way drift, the larger step
    for ringing or ripple, the distance itself beyond 0.25 %);
  - the first three points of the chain take two rounds of three samples, each ended by a hold
    at Aitken's limit of the state a - b (one round left the 40 % point 0.7 to 1.2 mV short at
    tt, drifting 52.11 -> 52.84 mV after its hold, 0.39 % from its settled duty);
  - a point that fails the gate runs again alone, from the bypass, for up to six windows of 6
    periods.
  With these, at tt / ss_hot / ff_cold (six samples each, extracted): 2 / 6 / 7 reruns over
  the 18 samples, each settled over its first four windows (settle 0.0001 to 0.0353 %), every
  sample's settle_pct 0.0045 to 0.0495 %; the sweep's time points 32,700 / 31,820 / 33,670 a
  sample against 26,560 / 25,833 / 27,350 with the two windows of 10 (the runs of the
  redrawn cells in doc/dcc-filter-redraw.md), and about 7,000 more for each rerun. The duty figures of tt's six samples
  moved by at most 0.04 % between the estimator's variants tried (three windows of 7 with and
  without the second rounds; four of 6).
