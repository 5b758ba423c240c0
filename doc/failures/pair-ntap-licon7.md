# dcc_pair: n-tap too narrow for its contacts (Magic licon.7)

What failed: Magic's full rules gave 8 errors 'N-tap overlap of N-tap contact < 0.12um in one
direction (licon.7)' on the pfet row's n+ tap strip, in the first draft (own tap routine).
KLayout's deck passed it.
Cause: the strip was 0.40 high, so a 0.17 licon had 0.115 of tap on each side; licon.7 asks
for 0.12 in at least one direction.
Fix: the tap strip at 0.41 or more (the primitives' TAP_W = licon + 2 x licon.7, used by
tap() and guard_ring()).
