# The model's table measures the oscillator before its tail gate relaxes

## What failed

The model's oscillator table (athalf/blockparams.py, benches/model_vco.sp) puts the lock
band's 2.40 GHz point above the vctrl where the transistor loop locks: model_shift_mv 6.72 /
8.07 / 6.67 mV at tt / ss_hot / ff_cold in the clean-clone CI run at 4d721bd (the loop bench),
about 1.2 MHz of output frequency at the measured Kvco. The closed loop's start is placed on
that table (loopbench.place_start), so it starts about 7 mV off its plan: at tt C1 (xlf.mid)
began 8.2 mV below its final level where the plan had 15 mV, the 174 ps start lag then put
2.7 mV too much charge on it, and its slow settling set most of the 85 reference cycles.

## Cause

Each table point is a 14 ns transient whose frequency is read over 10 to 14 ns. The tail
gate's start-up kick (xvco.ng, behind the 38 kohm gate resistor and its MIM, a time constant
of about 150 ns) has not relaxed by then. A one-off run of the CI run's own deck
(build/signoff/athalf/spec/model/tt/blocks/vco_park/park_b7.sp at 4d721bd, tt, band 7, its
vctrl source set to 0.8117 V, the loop's locked C1 there, run for 400 ns; scratch, not
committed):

| window (ns) | f (GHz) | xvco.ng (V) |
| --- | --- | --- |
| 10 to 14 | 2.398455 | 0.75595 |
| 50 to 54 | 2.398086 | 0.75415 |
| 100 to 104 | 2.398513 | 0.75249 |
| 200 to 204 | 2.399071 | 0.75048 |
| 390 to 398 | 2.399568 | 0.74903 |

The oscillator settles 1.11 MHz above the table's reading (a dip first, from vctrl's own
settling through the source's 1 kohm and the bank's nodes), and at 390 ns it sits 0.43 MHz
under 2.40 GHz at the loop's locked C1: the tail gate explains about 1.1 of the 1.2 MHz shift,
the rest (about 2.3 mV) is the closed macro against the oscillator deck. The same deck with
xvco.ng held to the mirror's node xvco.nb through a 10 ohm switch until 5 ns (the kick
absorbed, then released) read 2.399666 GHz over 26 to 30 ns, within 0.1 MHz of the 390 ns
figure, but 2.400554 GHz over 10 to 14 ns (vctrl still 1.2 mV high from the source's release,
and the bank's nodes still moving).

## Fix

Not made. A table read in the oscillator's running state would move every model figure
(the lock point, Kvco there, the cold start) by a few mV and the loop's start with it; it
needs a later window with the tail gate's kick absorbed (about twice each point's time
steps, in every bench that measures the table) and the loop's start planned again on it.
It belongs with the work on the model's agreement with the transistors' loop gain.
