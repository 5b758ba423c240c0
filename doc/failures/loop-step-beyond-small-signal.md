# The transistors' step fit runs under the model's: the step leaves the pump's small-signal range

## What failed

The loop bench fits the loop equations to the transistors' response to its +1 MHz reference
step (+12 MHz at the output): in the clean-clone CI run at 4d721bd the fitted gain was 0.900 /
0.858 / 0.871 of the equations' at tt / ss_hot / ff_cold (step_fit_gain), against 0.996 /
0.945 / 1.023 for the same fit to the model's response (model_step_fit_gain), and the fitted
bandwidth 4.11 / 3.65 / 4.16 MHz against the model's row 3 figures of 4.66 / 4.37 / 4.84 MHz.
The model looked 9 to 15 % faster than the transistors.

## Cause

The step is not small. Its phase error peaks at 228 / 273 / 237 ps (step_peak_offset_ps, fb
less ref, from the loop's rest offset), and most of the 48 cycles after it sit at 150 to 300 ps.
There the PFD and pump's charge per cycle grows with the offset at the pump's DC current, not
at the gain near zero that the block parameters measure (icp_gain_a, from offsets of -10, 0
and +10 ps, blockparams.run_pump), which the model's pump takes as its slope everywhere.
Read offline from that run's loop records (build/signoff/athalf/spec/loop/CORNER/loop.dat; the
charge per reference cycle C1 x the change of xlf.mid plus C2 x the change of vctrl, both read
2.5 ns after each reference edge, against the cycle's offset from rest; scratch script, not
committed):

| corner | icp_gain_a (uA) | icp_dc_a (uA) | charge / offset after the step, 150 to 300 ps (uA) | its share of icp_gain_a |
| --- | --- | --- | --- | --- |
| tt | 114.65 | 95.76 | 96.50 (40 cycles) | 0.842 |
| ss_hot | 119.65 | 100.75 | 101.06 (42 cycles) | 0.845 |
| ff_cold | 116.97 | 95.69 | 96.87 (32 cycles) | 0.828 |

Within 1 % of the DC current at every corner. Near zero the gain is 18 to 22 % higher than the
DC current (the switches' charge during the reset overlap of up and dn); past the reset
pulse's width the extra charge no longer grows with the offset.

## Fix

Not made. Row 3 is the small-signal loop (the bandwidth of the reference-to-output phase
transfer at lock), for which the gain near zero is the right slope, so the rows stand; the
comparison is what misleads. Either the model's pump takes the measured charge law (the
slope near zero up to a knee, the DC current beyond it, both from a pump run over a wider set
of offsets), so that the model and the transistors agree on a large step too, or the step is
made small enough to stay inside the knee (a step of about 0.2 MHz keeps the offset near
50 ps, but the response is then five times smaller against the same edge noise). Either is
work on the model's agreement with the transistors' loop gain.
