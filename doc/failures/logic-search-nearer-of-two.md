# Band search: the nearer of two overstated, and a bench allowance that could not catch a wrong pick

**What did not work.** The logic's header (rtl/athalf_ctrl.sv, SEARCH) said that a count
tells a band from its neighbour "a third of a step or better" and that the band taken is the
nearest unless the two lie within one count of equidistant. Its own step table says
otherwise at ff_cold: steps of 25.9 and 26.1 MHz are 2.76 and 2.78 counts, so one count is
0.36 of a step. And one count of slack is too little: the rule of athalf/search.py, run
with each counted window read one count high or not at random on random banks (a test in
tests/test_logicbench.py), takes the farther band of the pair where the two distances differ
by more than one count. The logic bench's allowance
(athalf/logicbench.py, search_bands) let both codes pass only within one count of
equidistant, narrower than what the rule can do, and its case midway accepted either band
wherever it lay, so it could not catch a wrong pick.

**Cause.** A window's count is the floor of its ideal count 256 f / 2.40 GHz or one more,
by fb200's phase at the window's two samples: each count is off by less than one, so the
two counts that the nearer-of-two step compares misjudge the difference of the two bands'
distances from 2.40 GHz by less than two counts, not one. Since a tie keeps the code found,
the two ways are not alike: the code found (the band above 2.40 GHz), when farther, can be
taken while the distances differ by under 2 counts; the code above it (the band below), when
farther, only while they differ by under 1.

**Fix.** The header states what holds (one count 0.27 to 0.36 of a step over the corners;
the nearest band certain from a 2-count split, the farther possible under it as above;
a farther pick less than (step + 2) / 2 counts above 2.40 GHz or (step + 1) / 2 below,
accepted by K_CAL = 2 and inside the 1.17 % that JUDGE's reach margin assumes). The logic's
rule is unchanged. search_bands now allows the nearer of the bracketing pair from a 2-count
split on and the farther only where the rule can take it; a test runs the rule with random
phases on random banks and holds every pick inside the allowance, and finds farther picks
both ways. midway checks that allowance (both codes there), and the new case midway_off
puts 2.40 GHz near the code above, (step - 2) / 4 counts from it, so that only it passes
and the code found would be a wrong pick.
