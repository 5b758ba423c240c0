# Model: the step response one reference cycle late (the step's time rounded the wrong way)

- What failed: the model's frequency step (athalf/modelbench.py, tt) missed loopmodel's
  prediction by 6.8 % of the step, and the loop gain that fitted it best was 0.92 to 0.94
  of the measured one, although the overshoot (17.3 against 17.6 %) and the 10-90 % rise
  (67.5 against 68.6 ns) agreed; the response looked about 5 ns late.
- Cause: athalf.behaviour.run_model asked for the step at an edge's own start time,
  tdel + 160 x 5 ns computed in one product, while athalf.behaviour.reference adds the
  periods one by one and changes the period at the first edge at or after that time. The
  sum fell a rounding step short of the product, so that edge kept the old period and the
  reference changed one cycle (5 ns) later than the time the analysis took as the step.
  The charge balance was right (the pump delivered 1.371 pC against 1.380 pC on the
  filter), which pointed at timing rather than gain.
- Fix: run_model asks for the step half a period before the edge, so that no rounding
  can put the edge on the wrong side. Misfit 0.8 %, fitted gain 1.01 at tt after the fix.
