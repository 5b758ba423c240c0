# dcc: the detector sampled the clock at its switches' turn-on level

**What failed.** The first detector drove its pump switches with clk_out itself and with
one inverter's complement of it. Run alone with a 50 % clock (edges 10, 30 and 60 ps,
tt), its output drifted as if the duty were 52.5, 55.4 and 58.5 %: an offset that grew
with the edge time.

**Cause.** The pump's switches have their sources on the tail node, which sits near the
outputs (about 1 V), so a switch turns on only when its gate passes about 1.6 V. The pump
therefore measured the duty at about 1.6 V, not at vdd/2; with slow edges the high time at
1.6 V is shorter by about twice (1.6 V - 0.9 V) / slew.

**Fix.** The clock is sampled by an inverter (threshold near vdd/2) and the switches are
driven by sharp, identical gate drivers (blocks/dcc_detector.spice, phase generator), so
the level at which the switches turn no longer matters; the same test then gave an offset
independent of the edge time (0.01 % at 30 ps, tt).
