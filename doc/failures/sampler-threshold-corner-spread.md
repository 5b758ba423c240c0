# lock sampler: thresholds from MOSFET delays alone spread over the corners

What failed: the first lock sampler delayed ref and fb by two inverters (L 0.35) before
its flops. Its thresholds (dev runs of athalf.blockparams.run_sampler on benches/lock_sampler.sp,
10 ps staircase, schematic) were 85 / 75 ps (tau_lag / tau_lead) at tt, 115 / 105 at ss_hot
and 55 / 45 at ff_cold: outside the 50 to 80 ps aimed at, at both ends.

Cause: a threshold is the clock path's delay less the PFD's delay to dn (165 ps at tt,
doc/tables/delay_sampler.md) plus the flop's own sampling offset. Made of MOSFET delays
alone, that difference scales with the corner as each of its parts does (about 1.4x at
ss_hot, 0.65x at ff_cold).

Fix: most of the clock path's delay from a res_high_po (W 0.35) between two inverters:
its delay moves less with the corner, and at the share chosen the path's delay less the
PFD's dips at ss_hot where the flop's offset rises. First with both inverters at Wn 0.84 and
L 30 / 31.5 um (commit 3eb81e4): its table's columns 20.7 / 6.7 / 26.7 ps at tt / ss_hot /
ff_cold, thresholds 67.5 / 67.5, 64.5 / 67.5, 55.5 / 58.5 ps (3 ps staircase); then, for
less load on fb (doc/failures/sampler-fb-load.md), the first inverter at Wn 0.42 / Wp 0.42
and L 28 / 29.5 um (commit 74c4706): 25.5 / 18.1 / 26.2 ps, thresholds 64.5 / 67.5,
73.5 / 73.5, 55.5 / 55.5 ps. Tried on the way, not taken: both inverters at Wn 0.42 with
L 34 um (57.5 to 82.5 ps over the corners: the flop's offset's spread stays), and one
inverter with a flop clocked on its falling edge (26 MOSFETs; L 55 um: 42.5 to 97.6 ps).

What stays: at the crossed corners outside the specification (athalf.extracorners) the
thresholds reach 40.5 ps (ff_hot) and 100.5 ps (ss_cold): the resistor's share grows in the
cold. Mismatch at tt (six seeds) moves each threshold by up to 12 ps.
