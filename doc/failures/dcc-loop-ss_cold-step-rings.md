# Pole over crossover: at ss_cold the corrector loop's step response rings, so it has no crossover

**What failed.** `make dcc-loop` at tree 08c6a4c (doc/dcc-loop.md; the same figures at
2b55603; `python3 -m athalf.bench dccloop` on the five extracted cells, no mismatch) printed
the ripple filter's pole at ss_cold (ss, 1.71 V, -40 C, res and cap high), 402.2 MHz, then
stopped at the first step point (40 % input duty) with `Error: bench dccloop: LoopError: a
first-order settling misses the response by 9.9% of the step (rms)`. The 50 and 59 % points
were not run (the bench stops at its first error), so ss_cold has no crossover and no ratio
in the record. The other six corners' steps all passed the fit.

**Cause, as read from the run's waveform** (build/dev/dcc-loop/ss_cold/step_40/step.txt, the
period means of a - b after the 1 % step, as athalf.dccloop.period_means takes them): a - b
went from 55.67 to 50.40 mV (a step of -5.26 mV) but overshot to 45.60 mV at 3.1 ns (91 % of
the step past its end), swung back to 52.80 mV at 6.9 ns (46 %), 49.53 mV at 10.6 ns (17 %)
and 50.68 mV at 14.8 ns (5 %): a ring of about 7.5 ns (some 130 MHz) losing 2 to 3.4 times
at each half swing. The loop is underdamped at ss_cold: a second pole near its crossover,
consistent with the duty bench's own failure at this corner
(doc/failures/dcc-bench-ss-cold-unsettled.md: a node slower than a - b still rings when its
windows start). At the other corners the same step overshot 0.2 % or less, except ss_hot
(7.2 to 9.2 %, fitted within 5 %). ss_cold is driven with tt's tank amplitude and common
mode (athalf/dccbench.py, TANK has no ss_cold).

**Fix.** None here. The fit's tolerance was not changed: a first-order time constant of a
ringing response would give a crossover that does not mean what the ratio needs. A loop with
a second pole this near its crossover does not meet the specification's filter rule at
ss_cold by its intent either; the redraw of the detector that attempt 4's note leaves open
(doc/failures/dcc-mismatch-attempt-4.md: a shorter filter resistor or a larger XCd) needs
this run again at all seven corners.

**Then.** With the detector redrawn (XRfa/XRfb L 2, XCd1/XCd2 10.6 x 68.0 um), `make
dcc-loop` at 4609081 fitted ss_cold's three steps (tau 1.454 to 1.556 ns): pole 1157.0 MHz,
crossover 109.47 MHz, ratio 10.57 (doc/dcc-loop.md, doc/dcc-filter-redraw.md).
