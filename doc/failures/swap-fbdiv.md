# Swap fbdiv: locked, with 3.7 ps of wander and a noisy step figure

- What happened: with netlists/fbdiv.spice (div2_cml, cml2cmos, div2_tspc,
  div3_cmos) driven by the Verilog-A oscillator's differential output
  (`python3 -m athalf.behaviour --swap fbdiv`, tt, the loop filter of that
  time: R 16.4 kohm, C1 13.2 pF, C2 0.82 pF), the loop locked: static phase
  error 0.25 ps, settle (10 ps band) 824 ns from a first offset of -2.2 ns
  (the divider's own start state), but lock wander 3.7 ps (0.1 ps with the
  behavioural divider) and a first step overshoot of 29.8 % against
  loopmodel's 15.4 %.
- Cause of the overshoot figure: the measurement. The frequency was taken
  over each single feedback period, and 3.7 ps of edge wander on a 5 ns
  period is 1.8 MHz of noise on a 12 MHz step; the maximum of that noisy
  curve read as overshoot. The wander itself is not explained: it may be the
  transistor divider's response sampled at 8.33 ps steps (1/50 of the
  oscillator's period) or the divider's own timing; a run at a finer step
  was not made.
- Fix (measurement): athalf/behaviour.py takes the frequency over spans of 4
  feedback periods, and the prediction over the same spans. The same data
  re-analysed (`--reuse`): overshoot 15.5 % against 15.3 % predicted, rise
  53.2 ns against 54.1 ns, largest difference 1.1 % of the step, fitted
  loop gain 1.00. Not rerun with the filter as it now stands.
