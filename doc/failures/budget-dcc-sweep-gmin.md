# Jitter budget: the corrector's threshold sweeps ran for minutes at ff_cold under signoff

What did not work: benches/budget_dcc.sp finds the comparator's and the driver's
thresholds by DC sweeps through their crossings, first in steps of 0.5 mV (1600 and 3780
points). Under signoff at ff_cold the deck ran for more than nine minutes of CPU
(stopped by hand) where a run of the same deck without a .spiceinit took under 45 s.

Cause: signoff's .spiceinit sets ngbehavior=hsa (athalf/ngspice.py's own does too); in
that mode ngspice fell back to dynamic gmin stepping at very many points of the sweep
through the comparator's and the driver's high-gain crossing, each a slow operating point.

Fix: each threshold is found by a coarse sweep (4 mV and 10 mV steps), then a fine one
(0.1 mV) over +-6 mV and +-15 mV around the coarse crossing: about 320 and 490 points.
The same deck at ff_cold with signoff's .spiceinit then took 87 s.
