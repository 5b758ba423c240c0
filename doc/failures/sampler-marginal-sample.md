# lock sampler: a sample on the threshold reads between the rails

What failed: the first reader of the sampler's staircase (blockparams.sampler_thresholds)
asked each side to read high, at most one level between the rails, then low. At tt the
sized sampler read 1.60 V (below the 1.62 V high bound) at +66 ps and 1.80 V again at
+69 ps before falling to 0 V at +72 ps (dev run, 3 ps staircase), and the reader raised.

Cause: the TSPC flop has no regeneration: a data edge that arrives right at its sampling
instant leaves its third stage's node part-way, and the next offsets' samples start from
that state, so within a few ps of the threshold pok can read either way.

Fix: the reader allows up to SAMPLER_BLUR (2) readings of any level between a side's last
high and its first low of the final run, and takes the threshold as the middle of those two
offsets (tests/test_blockparams.py: the case above, and three readings between, which fail).
The block's header states the behaviour; the logic reads pok through two flops on fb200's
falling edge, and at lock the offset lies 40 ps or more from either threshold.
