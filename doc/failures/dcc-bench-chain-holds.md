# Corrector bench: holds and stops of the chained runs that went wrong first

Met while making the corrector bench run its points one after the other
(athalf/dccbench.py; extracted chain, tt, mismatch sample 2; the reference is one 100 ns
run from the bypass at 42.5 % in, 49.917 %):

- **A soft hold at the nodes' means.** Held through 1 kohm at the mean of the 100 ns
  run's last period, a - b sat 12 mV above that value in the first nanosecond (the
  detector's 40 uA through 1 kohm) and the duty came out 0.1 % high 14 ns later. Fix:
  0.1 ohm switches, and every hold value read on a whole period, the holds ending on a
  whole period, at the same phase of the drive (the nodes ripple by a few mV a period).
- **Holding errp and errn too.** They carry about 50 mV of ripple coupled from the pair's
  switching nodes, not the integrator's; held at one phase's value the pair saw a 20 mV
  error during the hold and the duty came out 0.1 % low 12 ns later. Fix: only a and b.
- **`delete all` between stops.** It also deletes the deck's `.save` entries, so the
  next run saved every node and none of the trim devices' currents; the split came out
  13.11 % at every point. Fix: the control block issues its own `save` before each run,
  and each stop is `stop when time eq T` (fires once) at a time where a source has a corner.
- **A stop at a run's last time point.** The run ended paused, and the next `tran` paused
  at its first point ("indexing a scalar" on the first read). Fix: no stop at a run's end.
- **Linear extrapolation, and one jump from 70 % back to 47.5 %.** The integrator's
  difference falls 10.2, 9.7, 9.0, 8.4, 7.8 mV a step below 50 %: the line missed by
  about 0.5 mV and those points came out with settle_pct up to 0.15 %; after the jump the
  chain's slow nodes took more than 10 ns. Fix: the quadratic through three points, and
  one chain from the lowest point up.
