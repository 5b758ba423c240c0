# Model bench: the park model missed the buffer's start at slow transistors, -40 C

- What failed: at ss, 1.71 V, -40 C the model bench stopped with "the park model misses the
  park transient by 14.9 mV rms" (allowed: 3 % of the 0.40 V span, 12.0 mV), so row 3 had no
  figure there (`signoff sim signoff/athalf.toml model`, ss_hot at -40 C). Elsewhere the fit
  passed with little room: 9.7 mV of 12.2 at ss, 27 C and 9.8 of 13.6 at tt, -40 C.
- Cause: the park model (blockparams.park_model, athalf_pump's park in models/vco.va) had no
  delay: the transistor buffer's current builds up over the first 10 to 30 ns after hold
  rises, and the fit's grid weighs that start (100 of its 400 points in the first 5 %):
  the model ran 28 to 47 mV ahead there.
- Fix: the park's drive follows hold through a first-order lag, a fitted tau
  (park_tau_s; athalf_pump's tpark, an internal node through ddt). The fit on the same
  transients: 8.49 mV at ss, -40 C (tau 12.6 ns), 4.70 mV at ss, 27 C (8.3 ns), 5.37 mV at
  tt, -40 C (10.6 ns). With the lag the park's current limit no longer shapes a park from
  0.40 V (an unclipped fit ended at 1.13 A with the misfit of 300 uA), so the fit holds it
  within PARK_IMAX, 300 uA, what the buffer's two tails give; and a refinement that strayed
  to 1e6 S of conductance made the model so stiff that one run took 241 s, so the
  conductance is held within PARK_GMAX (0.1 S) and each refinement within PARK_FIT_EVALS
  runs. The Verilog-A park against park_model with the same parameters: within 0.09 mV.
- Found on reading the change again: the first cut lagged hold's fall too, so the model's park
  went on driving vctrl for about tpark after hold fell, where the transistor pump's switch
  tgv opens at once. The park term is now hold times the lag: its rise lags, its fall stops
  it (tests/test_behaviour.py, the compiled module into a held vctrl: the current at tpark /
  2, tpark and 3 tpark after the rise within 2 % of 1 - exp(-t / tpark), under 1 % of it
  0.2 ns after the fall).
