# vctrl carried 140 to 210 mV of tank-rate ripple

## What went wrong

In the closed loop on transistors, vctrl (the pump's output, the filter's C2
and the varactors' n-wells on one node) carried 180.0 / 137.7 / 208.9 mV peak
to peak over the last 20 reference cycles at tt / ss_hot / ff_cold (the loop
bench as it was, `signoff sim signoff/athalf.toml loop --corner C`). In an
open-loop hold run at tt (code 7) its components were 0.56 mV at the tank's
frequency, 96.6 mV at twice it and 9.0 mV at four times it (peak).

## Cause

The two varactors (cap_var_lvt, gates on outp and outn, n-wells on vctrl) move
charge into their common n-well node at twice the tank's rate: their
capacitance changes with the swing, in phase on both sides. That node was all
of vctrl, whose capacitance at those frequencies is only C2, 1.28 pF (0.72 pF
of it the varactors' own, 0.18 pF the pump's output, 0.36 pF the drawn XC2):
the filter's R (11.3 kohm) keeps C1 out of it.

## What was weighed and what was done

- A higher pump current: C2 = Ct/16 and Ct scale with Icp at a fixed fc, so a
  ripple four times smaller needs C2, Ct and Icp four times larger (about 450
  to 560 uA, C1 about 80 pF, R about 2.8 kohm) and a pump redesigned for it
  (its sources, its buffer a1 that carries a whole Icp, the hold's drive of
  the larger filter). Not done.
- A pole far above fc, chosen: the varactors' n-wells reach vctrl through a
  tuning-line resistor, XRT (res_high_po w 1 l 6.6, 2.5 kohm at tt) inside
  blocks/vco.spice (node vtune). Open-loop hold run at tt, code 7: the 2f
  component on vctrl fell from 96.6 to 5.3 mV (18 times) while vtune carries
  175 mV of it; the oscillator ran 11 MHz higher at the same code and vctrl
  (2.4029 to 2.4143 GHz: the n-wells now follow part of the swing).
  XRT l 14 (5 kohm) was not needed.
- The filter stays the specification's: the same res_high_po and
  cap_mim_m3_1, R, C1 and C2. The loop equations with XRT's pole and the
  measured gains (blocks/lf.spice header): phase margin 60.1 / 62.5 /
  56.9 deg and bandwidth 4.61 / 4.11 / 4.53 MHz at tt / ss_hot / ff_cold,
  against 61.9 / 64.4 / 58.4 deg without it.

## Figures after the change (closed loop, loop bench)

`signoff sim signoff/athalf.toml loop --corner C`, last 20 reference cycles:

| corner  | vctrl ripple before (mV pp) | vctrl ripple after | smaller by | vtune ripple (mV pp) |
|---------|---------:|---------:|------:|------:|
| tt      | 180.0 | 14.05 | 12.8 | 316 |
| ss_hot  | 137.7 | 13.85 |  9.9 | 282 |
| ff_cold | 208.9 | 18.17 | 11.5 | 323 |

The rows moved little: static phase error 12.7 / 22.7 / 10.2 ps, reference
spur -93.4 / -86.3 / -107.3 dBc, lock wander 0.35 / 0.59 / 0.43 ps, power
13.01 / 12.49 / 14.02 mW (tt / ss_hot / ff_cold). XRT moved the oscillator
up by about 11 MHz at a given code and vctrl (the band search follows).

## Not done

XRT's thermal noise (about 6.4 nV/sqrt(Hz), less than half of it reaching the
varactors below XRT's pole) is not yet in the jitter budget.
