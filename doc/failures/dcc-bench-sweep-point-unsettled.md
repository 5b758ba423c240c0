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
- Fix (not made in this run): let a corrected point that fails the gate run further windows,
  a bounded count, until two in a row agree within SETTLE_LIMIT_PCT (as
  doc/failures/dcc-bench-ss-cold-unsettled.md proposes for ss_cold), so that a point's cost
  grows only where it has not settled; the gate stays.
