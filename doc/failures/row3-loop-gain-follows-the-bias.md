# Row 3 across temperature: the loop gain followed the bias current

## What failed

The specification's row 3 (bandwidth 3 to 6 MHz, phase margin at least 55 deg, at every
corner, model) is judged at -40, 27 and 125 C at each of the three corners. On the pump as
it was (its sources mirrored from the bias block's ib_cp), the model bench at the nine
points (`signoff sim signoff/athalf.toml model`, all corners, the tree of 274711f with the
limits' temperatures and the bench's own temperature handling, schematic with the bias and
corrector extracted) gave:

| Point | Band, vctrl | Kvco (MHz/V) | Icp gain (uA) | R (kohm) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|---|
| tt, -40 C | 8, 0.897 V | 190.9 | 91.9 | 11.03 | 3.79 | 60.55 |
| tt, 27 C | 7, 0.818 V | 183.1 | 114.7 | 11.34 | 4.66 | 59.90 |
| tt, 125 C | 6, 0.768 V | 186.0 | 147.5 | 12.02 | **6.39** | 57.61 |
| ss, 27 C | 6, 0.923 V | 111.7 | 93.1 | 12.77 | **2.56** | 62.78 |
| ss, 125 C | 5, 0.786 V | 140.3 | 119.0 | 13.53 | 4.37 | 62.12 |
| ff, -40 C | 9, 0.883 V | 217.2 | 118.0 | 9.51 | 4.86 | 57.15 |
| ff, 27 C | 8, 0.852 V | 211.1 | 150.5 | 9.78 | **6.12** | 56.79 |
| ff, 125 C | 7, 0.827 V | 215.1 | 194.7 | 10.37 | **8.26** | **53.96** |

ss at -40 C gave no figure (the park fit; doc/failures/model-park-without-lag.md).

## Cause

Icp mirrored the beta multiplier's current, 1 / (mobility R^2): it rises about 0.3 % a
kelvin and falls with the resistor's corner. The limits' corners pair slow transistors with
125 C and fast with -40 C, where the two drifts cancel (ib_cp +3.8 % at ss_hot); at a fixed
corner they add: Icp times the filter's R ran from 1014 (tt, -40 C) to 2019 uA kohm (ff,
125 C), 2.0 to 1, against row 3's window of 2 to 1 before Kvco's own spread.

## Attempt 1 (built): the pump's own reference

blocks/cp.spice gained a reference for its PMOS sources: an OTA (a3) holds V_ref, the VGS
of an NMOS diode fed by a copy of ib, across R_ref, a res_high_po of the filter's kind and
width, and the sources mirror the current through it. Icp times R is then V_ref times the
ratio of two like resistors: 1296 to 1362 uA kohm at the eight points that gave figures (the
model bench's). The diode's width was chosen where its VGS holds over process and temperature
although ib moves: its VGS falls with temperature at fixed current and ib rises (V_ref
spread 3.0 % over the nine points at W 5 L 1). The model bench at the nine points with it
(the clean-clone CI run at ebf2c75; the run at 74a795c and `signoff sim signoff/athalf.toml model`
on its tree gave the same figures to the digits shown, but 101.4 uA and 63.36 deg at ss, 27 C):

| Point | Band, vctrl | Kvco (MHz/V) | Icp gain (uA) | Bandwidth (MHz) | Phase margin (deg) |
|---|---|---|---|---|---|
| tt, -40 C | 8, 0.897 V | 190.9 | 119.6 | 4.91 | 60.78 |
| tt, 27 C | 7, 0.818 V | 183.1 | 115.0 | 4.67 | 59.89 |
| tt, 125 C | 6, 0.768 V | 186.0 | 109.5 | 4.79 | 59.50 |
| ss, 27 C | 6, 0.923 V | 111.7 | 101.5 | **2.77** | 63.37 |
| ss, 125 C | 5, 0.786 V | 140.3 | 95.8 | 3.50 | 62.65 |
| ff, -40 C | 9, 0.883 V | 217.2 | 139.7 | 5.70 | 57.21 |
| ff, 27 C | 8, 0.852 V | 211.1 | 136.4 | 5.57 | 57.04 |
| ff, 125 C | 7, 0.827 V | 215.1 | 131.4 | 5.76 | 56.75 |

(ss, -40 C gave no figure: the lock sampler's threshold blurs over three readings there,
doc/failures/sampler-window-at-ss-cold.md.)

What is left is Kvco's spread where the chip locks: 112 MHz/V at ss, 27 C, where the cold
start ends on band 6 and settles at 0.92 V (the varactor near its flat end: 166 MHz/V at
0.62 V, 59 at 1.13 V on the same band), against 217 at ff. That is 1.94 to 1, and with Icp R
flat the bandwidth follows it: no centring of Icp R fits both ss, 27 C (needs 8 % more) and
ff, 125 C (3 % from 6 MHz).

## Attempt 2 (measured, not kept): the park referenced to vdd

The tank's common mode sits one PMOS |VGS| below vdd, and the park was 0.472 vdd: at ss,
1.71 V the search counted with the varactor 0.107 V from the tank's common mode against
0.163 V at tt, on the flat side of its curve. The hold park was drawn as vdd less a fixed
drop (a res_high_po from vdd carrying a copy of the pump reference's current: vdd - 0.95 V,
0.85 V at 1.8 V; park 0.767 V at ss, 1.71 V). The model bench at the nine points: every band
and operating point as in attempt 1 but at ss, 27 C, where band 6 moved to -0.73 % at the park
and band 5 to +0.70 %: within the search's two-count tie (0.78 %), the search still ended on
band 6 and the loop settled on the same flat part of the curve. It was taken out: it changed
the park at ss_hot and ff_cold for no row.

## Attempt 3 (measured on the oscillator deck, not built): the tank's common mode raised

The PMOS pair W 80 to W 120 (blockparams.run_vco_lock, band 6 at ss, 27 C; bands 7 and 8 at
tt and ff, 27 C): the common mode rose 58 mV at each corner, Kvco at ss, 0.90 V from 118 to
130 MHz/V (+10 %) and at ff from 209 to 202: row 3 at ss, 27 C would reach about 3.05 MHz,
inside the row by 2 %, while the tank's new common mode moves the divider's and the
corrector's input pairs (the corrector's duty row) and every band's frequency. Not built.

## Where it stands

Attempt 1 is kept. Row 3 stands in signoff/pending with its best figures, the least
bandwidth 2.77 MHz at ss, 27 C.
