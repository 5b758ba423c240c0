# Model: 12 s of ngspice per simulated microsecond (short time steps)

- What failed: the first athalf_model runs cost 12.5 s per simulated us, at a median
  time step of 0.8 ps, although the model resolves no 2.4 GHz wave.
- Cause: ngspice grows a time step by at most twice the last one, and after a breakpoint
  it starts again from a tenth of the last step or of the gap to the next breakpoint. Each
  short step therefore costs some ten more. The oscillator's step bound asked, after each
  crossing, for a second point 0.1 ps later (needed in athalf_vco, whose output lags its
  phase through a capacitance; athalf_osc's outputs have none); a time-step limit below
  the half period cut every half period into a long and a short step; and the fb node's
  digital-to-analog edge (a probe only) added breakpoints every reference cycle.
- Fix: athalf_osc asks for one point tedge after each crossing and no second one; the
  runs' step limit is 0.6 over the lowest band frequency (above a half period); fb stays in
  the digital domain (its events are read with eprint); the model runs' own reference has
  5 ps edges, so that its pacer's 1 ps steps last 2.5 ps an edge. 4.7 to 5.8 s of ngspice
  per simulated us for the step run and 6.5 to 7.2 s for the cold start with the logic
  (signoff sim ... model at tt, ss_hot, ff_cold). The same run at a
  step limit of 1/50 of the period cost 25 s per us and gave the same response (misfit
  within 0.1 % of the step).

## Measured again with ngspice's rusage (the model bench prints it)

`signoff sim signoff/athalf.toml model --corner tt` (machine shared with other runs):
the step run (1.80 us simulated) took 61052 time points, 605015 Newton iterations and
23.6 CPU s; the cold start with the logic (11.02 us, 2 us past lock) 407042 time points,
4.20 million iterations and 188.7 CPU s. That is 34 000 and 37 000 time points a
simulated microsecond, about 10 Newton iterations a point. The oscillator's half-cycle
crossings at 2.40 GHz account for 4800 points a microsecond, about 14 % of them: in a
50 ns slice of the step run (1.00 to 1.05 us, after the reference step), the steps
between clusters are one a half period (0.207 ns), and 120 of the 144 points of each
reference cycle fall in two clusters of steps from 0.01 to 60 ps, each cluster starting
at an event (the slice's times were not matched to the edges one by one; the loop's
edges there are the reference, fb, the PFD's pulses and the pump's dac_bridge ramps),
where the step restarts from a fraction of a picosecond. A prescaled oscillator
output (its phase divided by P, the divider by 12/P) would remove at most that 14 %, less
under the runs' step limit of 0.28 ns, and was not made.
