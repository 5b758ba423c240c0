# The model's oscillator ran on past its measured table

## What failed

athalf_osc (models/vco.va) continued each band's quadratic by its tangent outside the
table's span (vctrl 0.40 to 1.30 V, athalf/blockparams.py VCTRL_POINTS). With a table
shifted so that the band the logic ends on needed a vctrl outside that span, the model
still found 2.40 GHz on the tangent and "locked" at vctrl 0.33 V, where nothing was
measured and the transistor oscillator may not reach that frequency.

## Cause

The tangent stood in for a measurement: past the table's ends the model's frequency and
gain were an extrapolation, and a lock there was the model's, not the oscillator's.

## Fix

athalf_osc holds each band's frequency at its value at the table's ends outside
[vmin, vmax] (x clamped, no tangent), so a loop that needs a vctrl outside the table does
not lock in the model; behaviour.model_frequency and model_kvco do the same (kvco 0
outside). A one-off deck (athalf_osc, one band f = 2.40 GHz + 170 MHz/V x - 30 MHz/V^2 x^2,
x = vctrl - 0.85 V; not committed) gave 20 periods of 8.143903 ns at 1.20 V, 8.095773 ns
at 1.50 V and 8.630269 ns at 0.20 V: the quadratic's values at 1.20, 1.30 and 0.40 V
within 1 fs.
