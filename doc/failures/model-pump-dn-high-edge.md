# The model's dn current had no edge towards vdd, and one fade width for every edge

## What failed

The model's pump (athalf_pump in models/vco.va) faded the up current near vdd at
icp_up_max_v and the dn current near ground at icp_dn_min_v, but kept the dn current
whole up to vdd. The transistor pump's dn current stops above about 1.35 V: blockparams'
icp_dn_max_v (where it has fallen 10 % below its value at 0.85 V going up) is 1.353 /
1.324 / 1.404 V at tt / ss_hot / ff_cold, against the up current's edge at 1.550 / 1.418 /
1.655 V. Between the two the model could still pull vctrl down and the transistors could
not. All three edges also faded over one fixed width (m_vfade, 20 mV), not a measurement.

## Measured

The dn current of the model bench's dn sweep (benches/model_park.sp, trim code 4, the
points of blockparams.compliance_points; read from the logs of `signoff sim
signoff/athalf.toml model --corner C` at 1883d43, schematic): at tt 92.8 uA at 1.30 V,
90.8 at 1.35, 52.6 at 1.375, 11.3 at 1.40, then a tail of 7.5 uA at 1.425 V falling to
3.3 uA at vdd (3 to 8 % of its 95.7 uA at 0.85 V). At ss_hot the fall is softer (0.67 of
the current at 1.35 V, 0.34 at 1.375, then a tail of 23 % at 1.40 V falling to 10 % at
vdd); at
ff_cold as steep as at tt, about 50 mV later.

Fit of the model's step, (1 + tanh((edge - v)/w + atanh(0.8)))/2 with its 90 % point at
the measured edge, to the current over its value at 0.85 V, least squares over the
sweep's points from 0.85 V towards the edge (the same points; a one-off script on the
logs above), tt / ss_hot / ff_cold:

| edge | fitted width (mV) | worst misfit, fitted | worst misfit at 20 mV |
|---|---|---|---|
| dn towards vdd (icp_dn_max_v) | 22.5 / 42.7 / 22.4 | 0.063 / 0.137 / 0.051 | 0.071 / 0.285 / 0.097 |
| dn towards ground (icp_dn_min_v) | 24.3 / 41.0 / 16.6 | 0.085 / 0.085 / 0.088 | 0.157 / 0.422 / 0.174 |
| up towards vdd (icp_up_max_v) | 126.8 / 143.9 / 122.6 | 0.149 / 0.135 / 0.163 | 0.769 / 0.790 / 0.792 |

(misfits as shares of the current at 0.85 V). The 20 mV step fits the dn current's new
edge at tt and ff_cold and misses it by 0.29 at ss_hot; it misses the up current's edge
badly at every corner: the transistors' up current falls over about 0.25 V (86 uA at
1.55 V, 49 uA at 1.70 V at tt), the 20 mV step's in 45 mV.

The up current has no edge below 0.85 V: it is not in blockparams' sweep (the up deck
runs from 0.85 V up), so a one-off run of the same up deck at 1883d43 took its points
from 0 to 0.85 V at each corner: 96.8 to 95.8 uA at tt, 101.8 to 100.8 at ss_hot, 97.2
to 95.7 at ff_cold, rising by about 1 % towards ground. The model's up current is flat
there (no fade), within that 1 %.

## Fix

The model's dn current fades at icp_dn_max_v as at its other edge (fd = fdl fdh in
athalf_pump), and every edge fades over its own width, fitted at the corner by
blockparams.fade_width on the same points (icp_up_max_fade_v, icp_dn_min_fade_v,
icp_dn_max_fade_v; m_wupmax, m_wdnmin, m_wdnmax), which the model bench prints. What
stays: the dn current's tail above its high edge (3 to 8 % of the current at tt, 10 to
23 % at ss_hot, 2 to 8 % at ff_cold) is not modelled (the model's falls to zero), and the edges are read
linearly between sweep points 25 mV apart (on a 20 mV step that reads the 90 % point
about 5 mV early and fits the width about 18 % wider, tests/test_blockparams.py).

Effect on the model bench (`signoff sim signoff/athalf.toml model --corner C` at 1883d43
against 33ea5d4 and 29ac143, athalf/modelbench.py's docstring has every figure):
bandwidth_mhz, phase_margin_deg and cold_start_us equal at every corner. The loop sits
at 0.79 to 0.88 V at lock; only the cold start's first pulse after hold's release takes
vctrl above the dn current's edge (1.44 V at ss_hot, 84 ns above 1.324 V; 1.50 V once the
up current fades over its fitted width), and the filter, not dn, brings it back.
