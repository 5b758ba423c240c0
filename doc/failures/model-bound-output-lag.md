# Model: the oscillator's step bound missed one edge in six

- What failed: with the first step bound (a time point tedge = 0.1 ps after
  each crossing of the phase), 116 of 720 oscillator crossings were still
  seen a whole step (8.3 ps) late, in runs of consecutive edges.
- Cause: the output node lags the phase by rout times its load (10 ohm and
  6 fF then: 0.06 ps). When a time point fell just past the phase's crossing
  but before the output's, the model saw the crossing as done and bounded
  nothing, while the converter still read the output as low. At lock the
  oscillator's period (416.67 ps) is almost exactly 50 maximum steps, so the
  step grid kept that alignment for many edges in a row.
- Fix: when a time point falls less than tedge past a crossing the model
  asks for one more time point tedge later; rout went to 1 ohm. No step is
  bounded below tedge, so the smallest step stays 0.1 ps. Checked: all 720
  crossings seen within 0.1 ps, divider edge spread 0.1 ps.
