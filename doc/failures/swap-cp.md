# Swap cp: "timestep too small" 23 ps into a reference edge

- What failed: the behavioural loop with the transistor pump (`python3 -m
  athalf.behaviour --swap cp`, tt) stopped twice with "Timestep too small;
  timestep = 1.04e-23", at 335.52 and 375.52 ns, 23 ps after a reference edge
  began, while the loop was locking normally (offset down from 500 to -26 ps).
  The all-behavioural loop had run to the end.
- Cause: the model, not the pump. The PFD's step bound (athalf_pacer in
  models/vco.va) laid time points on a regular 0.1 ps grid while an input
  crossed its threshold, and the PFD's flip-flop delay (20 ps) plus its
  converter's (1 ps) is a whole number of those steps: the dac_bridge's
  breakpoint fell about 1e-23 s from a grid point, and ngspice could not make
  the step to reach it. The pump's transistors only made it fail at once
  (the run without them happened to miss it). Checked: the same deck ran
  through with the bound off, with a 0.3 ps grid, and with the flip-flop delay
  at 20.0137 ps.
- Fix: the pacer's bound now varies between hfine/2 and hfine with time (a
  golden-ratio sequence), so its time points never form a grid; hfine went
  to 0.2 ps and the window to the threshold +-0.25 of the supply (fewer fine
  steps). The swap then ran to the end and locked: lock wander 0.06 ps,
  static phase error 3.1 ps, vctrl ripple 3.1 mV (0.02 mV with the
  behavioural pump), step overshoot 17.9 % against loopmodel's 15.4 %, fitted
  loop gain 0.93 of Icp = 100 uA times Kvco. Rerun with the filter as it now
  stands (R 11.3 kohm, C1 19.2 pF, block C2 0.37 pF) and Icp 95.5 uA from the
  pump's header: locked, lock wander 0.08 ps, static phase error 2.1 ps,
  settle 594 ns (10 ps band), vctrl ripple 6.3 mV, overshoot 16.3 % against
  15.4 % predicted, rise 80.7 ns against 81.8 ns, fitted gain 0.97 (that run's
  prediction did not yet count the pump's 0.18 pF output load in C2).
