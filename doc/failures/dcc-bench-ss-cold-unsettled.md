# Corrector bench: at ss_cold the drawn corrector had not settled within the bench's schedule

**What failed.** The bench's new settling gate (athalf/dccbench.py, gate(): an Error when a
corrected point's two windows of 16 periods differ by more than 0.05 % of duty) voided the
drawn corrector's run at ss_cold (ss, 1.71 V, -40 C, res and cap high), no mismatch, on the
five extracted cells: `make dcc-corners` at 20295e7 (doc/dcc-corners.md). Every one of the
nine points failed: settle_pct 0.48, 0.73 and 0.81 % at 40, 42.5 and 45 % input, 0.080 to
0.085 % at 47.5 to 60 %; duty_ripple_pct 1.006 %, cycle_duty_worst_pct 5.793 % against
duty_error_pct 3.423 %. ff_hot, sf and fs passed the gate (settle_pct 0.006, 0.028 and
0.020 %), as did tt (0.0223 %, `signoff sim signoff/athalf_dcc.toml dcc --corner tt
--samples 0 -j 1`).

**Cause.** The loop at ss_cold is slower than the schedule (SETTLE 12 periods after each
release, SETTLE_AITKEN 4), and it rings. From the same run's waveforms
(build/dev/dcc-corners/ss_cold): at the 50 % point the integrating nodes' difference a - b
held within 0.1 mV (4.0 mV) over the last 40 periods, while the per-cycle duty of clk_out
over the two windows swung from 46.72 up to 47.17, down to 46.78 and back to 46.92 %, a
decaying swing of some 20 periods; at 40 to 45 % a - b was still moving by 2 to 4 mV over
the last 40 periods (at 40 %: 58.3, 59.2, then down to 54.3 and back up to 55.7 mV). So a
slower node than a - b (downstream of the integrator: not traced here) still rings when
the windows start. The same bench with SETTLE and SETTLE_AITKEN 60 (the constants set in
a wrapper, the same corner, header and cells; 55,500 time points against 31,960) settled:
settle_pct at most 0.0019 %, duty_ripple_pct 0.034 %, out_pct 46.464 to 47.381 % (40 to
60 %), duty_error_pct 3.536 % (the unsettled run's 3.423 % read 0.117 % low at 40 %),
cycle_duty_worst_pct 3.548 %.

**Fix.** None in the bench: at ss_cold the record lists the corner with its Error lines, as
it should, instead of a duty error 0.11 % off. The row is not met at ss_cold in either case
(3.5 % against 1 %), and ss_cold is not one of the specification's limit corners. A
schedule of 60 periods at every corner would cost as much at every corner as it did at
ss_cold (74 % more time points), also at tt, where the loop settles within the gate; a point that runs further windows until its two
last ones agree (up to a fixed count) would settle ss_cold at the cost of that corner
alone, and is the next step if ss_cold's figure is wanted. The redesigned detector (a
chopped one) needs the same run: `make dcc-corners`.

**Then, with the bench's rerun** (athalf/dccbench.py, rerun(): an unsettled point runs again
on its own from the bypass, up to eight windows of 10 periods). `make dcc-corners` at fd5015f
(doc/dcc-corners.md as then generated; extracted cells, no mismatch): at ss_cold every one of
the nine points failed the gate in the sweep (settle_pct 0.20 to 2.40 %) and reran; seven
settled (at windows 2 to 8 of their reruns, within 0.003 to 0.046 %), out_pct 46.45 % at 40 %
to 47.25 % at 57.5 %. The 55 % and 60 % points did not: their reruns' window duties were
39.2, 53.4, 55.5, 43.6, 45.2, 54.7, 51.8, 41.4 % (55 %) and 58.6, 48.1, 42.3, 53.0, 55.4,
43.6, 45.7, 55.2 % (60 %). In the 55 % rerun (build/dev/dcc-corners/ss_cold/rerun_6*.txt) the
integrating nodes' a - b swings between about -17 and -28 mV with a period of about 16 output
periods (150 MHz) to the run's end, 135 periods, without decaying, and clk_out misses edges
once (a 7-period gap at the hold at Aitken's limit, period 48); at 57.5 % the same start
settles (a - b -36.94 mV from period 80 on). So the drawn loop at ss_cold is close to its
stability limit, and at some inputs a kick from the bypass start leaves it in a sustained
oscillation: the gate's Error stands (duty_error_pct 8.587 % with it). Cause, as far as read:
the ripple filter's pole is close to the loop's crossover on the drawn cells (3.4 times at
ss_hot, doc/failures/dcc-mismatch-attempt-4.md; at ss_cold res and cap are both high, which
lowers the pole further). Fix: the ripple filter redrawn so that its pole is at least ten
times the crossover (the specification, section Build order, "The corrector") at every corner.

**Then, with the ripple filter redrawn** (XRfa/XRfb L 2, XCd1/XCd2 10.6 x 68.0 um; the
pole over the crossover 10.57 at ss_cold, doc/dcc-loop.md at 4609081): `make dcc-corners`
at 21f2fae (doc/dcc-corners.md) settled every ss_cold point (five reran from the bypass and
settled within 0.0146 to 0.0275 %); the corrected duty 46.48 to 47.37 %, duty_ripple_pct
0.031 %, duty_error_pct 3.52 %: no oscillation; what remains is the chain's offset at
ss_cold (doc/dcc-filter-redraw.md).
