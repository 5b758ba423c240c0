# The model's kvco moved 0.4 % when the table's window moved

- What failed: with the table's points read at 10 to 13 ns (vctrl through 10 ohm until
  5 ns, then 1 kohm; athalf/blockparams.py), band_f_hz stayed within 0.018 % of the
  11 to 16 ns window at tt, but kvco_hz_per_v moved +0.395 %, close to a 0.5 % tolerance.
- Cause: the step run is unchanged, but it runs at v_lock_v - 25 mV, and v_lock_v moved
  0.25 mV with the table. The step run's kvco answers sub-millivolt moves of its vctrl:
  v_lock_v -0.25, +0.1, -1 and +1 mV gave +0.40, -0.20, +0.30 and -1.05 % (tt, band 7).
- Fix: the window 10 to 14 ns (v_lock_v moved 0.04 mV, kvco +0.08 % at tt); the step run
  keeps 1 kohm from the start (with 10 ohm until 5 ns kvco moved +0.68 %).
- Still open: the kvco figure's own scatter of about 1 % per mV of its operating point.
