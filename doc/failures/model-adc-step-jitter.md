# Model: feedback edges a time step late (adc_bridge samples at time points)

- What failed: the first behavioural loop locked with 9.5 ps of lock wander,
  in a two-valued pattern 8.3 ps apart (the maximum step, 1/50 of the
  oscillator's period).
- Cause: an XSPICE adc_bridge looks at its input only at the simulator's time
  points, so it reports a crossing at the first time point after it: up to a
  whole step late. The divider's input (the oscillator's 2.4 GHz output) and
  the PFD's inputs (ref, and fb from a dac_bridge) all went through one. A
  dac_bridge's ramp start is a breakpoint but its ramp end is not always a
  time point, so a threshold at the top of the ramp did not help either.
- Fix: two Verilog-A step bounds in models/vco.va: athalf_vco puts a time
  point 0.1 ps after each half-cycle crossing of its phase, and athalf_pacer
  (inside pfd_beh, on both inputs) bounds the step to 0.1 ps (later 0.2 ps,
  see swap-cp.md) while an input is within 0.4 (later 0.25) of the supply
  from its threshold. The divider's edges then sit within 0.1 ps of the
  oscillator's crossings (checked on 720 edges) and the lock wander fell to
  0.07 to 0.1 ps. Cost: about 2x the time points.
