# Model parameters: the corrector's detector read from a saturated start

- What failed: the first detector run (athalf/blockparams.py, benches/model_dcc.sp) gave
  a balance duty of 7.7 % and an errp/errn common mode of 1.35 V.
- Cause: with en high from the operating point, the clock stood still there, so the
  detector's pump steered all its current one way and errp - errn sat at -0.9 V; the
  slopes were those of its recovery from saturation, not of the integrator.
- Fix: en rises at 0.5 ns (after the clock runs), so that errp = errn at the start; the
  slopes are fitted from 1.5 to 5 ns. Balance duty 49.16 %, common mode 1.06 V at tt,
  time constant 4.6 ns (the chain's measured 5.6 to 6.8 ns in netlists/dcc.spice is a
  closed-loop settling figure with the ripple filter, not this first-order constant).
