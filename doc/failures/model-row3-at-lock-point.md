# Row 3 was judged at a band the cold start did not end on

## What failed

The model bench gave the bandwidth and phase margin (the specification's row 3, from
the model) at blockparams' lock point: the band nearest 2.40 GHz at the park voltage and
its 2.40 GHz vctrl. The model's own cold start, with the real logic, may end on another
band, where vctrl settles elsewhere and Kvco differs: `signoff sim signoff/athalf.toml
model --corner tt` ended on band 8 (-1.008 % off 2.40 GHz at park) against the nearest
band 7 (+0.241 %), settled at 1.0204 V against the lock point's 0.818 V, and Kvco there
is 154.7 MHz/V against 182.7 MHz/V: bandwidth 3.908 MHz and phase margin 61.2 deg
there, against 4.626 MHz and 59.9 deg at the lock point.

## Cause

The logic's band search (rtl/athalf_ctrl.sv) and blockparams.lock_point chose bands by
different rules, and the row was computed where the chip was assumed to lock, not where
it locked.

## Fix

The model bench runs the cold start first, reads the band it ends on and the vctrl it
settles at (over the last microsecond of a run that goes 2 us past lock), and measures
Kvco (blockparams.run_vco_lock) and Icp (run_pump) there when that is not blockparams'
lock point; row 3's figures come from those. It prints the band the logic ends on
against the nearest band by the bench's own table (cold_band, band_nearest, their
frequency errors at park, cold_band_agrees) and the bandwidth and phase margin at the
band's vctrl ends that a lock can need.

With the search as it is (the runs above and below: `signoff sim signoff/athalf.toml model`
at each corner, model): at tt the logic ends on band 8 (cold_band_agrees 0) and row 3
comes from band 8 at 1.0204 V; at ss_hot it ends on the nearest band 5 and settles at the
lock point (0.7839 V, within 0.01 mV), bandwidth 4.382 MHz. The band's vctrl ends show
where a lock can still fall short: at ss_hot band 5 locks at 1.097 V when its park
frequency lies half a step plus a count below 2.40 GHz, where Kvco is 69.3 MHz/V and the
bandwidth 2.146 MHz, under the row's 3 MHz (end_hi_bandwidth_mhz; a printed figure, not
the row's). At ff_cold the logic ends on band 10 (-0.983 % at park) against the nearest
band 9 (+0.077 %) and settles at 1.0195 V, 8 mV past the band's own high end (1.0116 V:
the band lies further below 2.40 GHz at park than half a step plus a count); Kvco there
209.3 MHz/V, bandwidth 4.658 MHz and phase margin 57.8 deg against 4.778 MHz and
57.1 deg at the lock point. The search's rule is being changed to end on the nearest
band (athalf/search.py); until it lands the cold band and the nearest band differ at tt
and ff_cold.
