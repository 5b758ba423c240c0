# Model bench: the pump's dn current fades over more than 0.5 V towards vdd

- What failed: with the pump's own reference (blocks/cp.spice) the model bench at ff,
  1.89 V, 125 C stopped with "the up fade's fitted width 0.5 V is at a bound (0.002 to 0.5 V)":
  the dn current's edge towards vdd (icp_dn_max_v, 1.626 V) fades from 108.7 uA at 0.85 V to
  86.9 uA at vdd, a slope, not a step (with the pump mirrored from the bias it fell to 57 %).
- Cause: the fit's bound FADE_MAX (0.5 V) was narrower than the fade: the least misfit lay
  at 0.6 to 0.7 V.
- Fix: FADE_MAX 1.0 V; a fit at either bound still raises (a current with no step).
