# Pole over crossover: under ten at ss_hot and ff_hot on the extracted corrector

**What failed.** The specification, section Build order, "The corrector", asks for one RC
ripple filter with its pole at least ten times the corrector bandwidth. `make dcc-loop` at
tree 08c6a4c (doc/dcc-loop.md; the same figures at 2b55603; `python3 -m athalf.bench
dccloop` on the five extracted cells, no mismatch) gave pole / highest crossover / ratio of
302.4 / 87.90 MHz / 3.44 at ss_hot and 376.6 / 51.52 MHz / 7.31 at ff_hot. tt (455.0 / 36.38
/ 12.51), ff_cold (603.9 / 33.51 / 18.02), sf (442.4 / 41.25 / 10.73) and fs (469.1 / 35.71
/ 13.14) hold it; ss_cold has no figure (doc/failures/dcc-loop-ss_cold-step-rings.md).
ss_hot is one of the specification's limit corners.

**Cause, as read from the runs.** At the hot corners the filter's pole is the lowest of the
seven and the loop's crossover the highest: the extracted loop's time constants are 1.81 to
1.93 ns at ss_hot and 3.09 to 3.37 ns at ff_hot against 4.38 to 4.77 ns at tt. The same
ss_hot figures on the extraction (301.4 / 88.6 MHz, with the bias block's schematic) are in
doc/failures/dcc-mismatch-attempt-4.md, which found the drawn loop about three times faster
than the schematic's (30.5 MHz at ss_hot). At ss_hot the step response also overshot by 7.2
to 9.2 % of its step (build/dev/dcc-loop/ss_hot/step_P/step.txt, period means of a - b): the
fit passed (within 5 % rms), but the loop has a second pole near its crossover there, so 1 /
(2 pi tau) is an estimate; a 63 % rise at 2.7 to 3.1 ns after the step (read at period
middles) would put the crossover near 51 to 59 MHz, a ratio of 5 to 6: under ten either way.

**Fix.** None in this change: the detector's filter is a design change to the drawn cell.
Attempt 4's note estimates a redraw on an edited extraction (filter resistors L 2: 10.9 at
ss_hot; L 4 with XCd twice as long: 12.6 at ss_hot, 26.4 at ff_hot); `make dcc-loop` is the
check for it at all seven corners.

**Then.** The detector redrawn with XRfa/XRfb L 2 and XCd1/XCd2 10.6 x 68.0 um (L 4 with
10.6 x 45.33 um was drawn first: 12.90 at ss_hot, 26.73 at ff_hot, but 4.48 at ss_cold):
`make dcc-loop` at 4609081 gives 893.2 / 26.73 MHz / 33.41 at ss_hot and 1104.0 / 16.52 /
66.82 at ff_hot, and ten or more at all seven corners (doc/dcc-loop.md,
doc/dcc-filter-redraw.md).
