# Model bench: the supply pushing was measured below the specification's supply

- What failed: at ss, 1.71 V, -40 C the model bench stopped in blockparams.run_vco_push with
  "push_low_0.dat: the oscillator did not start (0.038 V)": the pushing's low point was
  vdd - 5 %, 1.62 V, below the specification's 1.71 V.
- Cause: the pushing took vdd +-5 % at every corner, so at the corners on the supply's ends
  half of it lay outside the range that the oscillator is designed for.
- Fix: blockparams.push_supplies keeps both points within 1.71 to 1.89 V (SUPPLY_RANGE): at
  a corner at either end the pushing is one-sided, from the corner's own supply.
