# Model: the oscillator's phase did not run (analysis("static") under OSDI)

- What failed: the first models/vco.va switched its frequency term off in the
  operating point with `analysis("static")`. In an ngspice transient the
  outputs stayed flat at the common mode: the phase node never integrated.
- Cause: compiled by OpenVAF and run under ngspice's OSDI, `analysis("static")`
  read as true in the transient too (found by a 10 ns run of the bare model).
- Fix: the frequency term is gated by `$abstime > 0` instead, with a unit
  conductance on the phase node only while `$abstime = 0` (the operating
  point), so the transient integrates the frequency with no leak. Checked: a
  30 ns run with vctrl at 0.40, 0.85 and 1.30 V gives 2.3325, 2.4000 and
  2.4675 GHz, within 0.004 ppm of f0 + kvco (vctrl - v0).
