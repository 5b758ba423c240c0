# Swap pfd: 6.3 ps of static phase error that was the bench's

- What failed (a figure, not the lock): with the transistor PFD in the
  behavioural loop (`python3 -m athalf.behaviour --swap pfd`, tt) the loop
  locked, but with a static phase error of 6.3 ps (0.05 ps with the
  behavioural PFD).
- Cause: the bench, not the PFD. The reference had 50 ps edges and the
  behavioural divider's output 20 ps edges. The offset is measured at vdd/2
  on both, while the transistor flip-flops switch at their own thresholds, so
  unequal edges read as a few ps of offset.
- Fix: fbdiv_beh's output edge is 50 ps, equal to the reference's
  (models/behaviour.spice). Rerun: static phase error 0.008 ps, lock wander
  0.007 ps, step overshoot 15.4 % against loopmodel's 15.4 %, fitted loop gain
  1.03.
