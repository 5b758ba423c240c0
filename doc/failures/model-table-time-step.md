# The model's oscillator table ran 1.4 MHz above the whole macro at the same vctrl

## What failed

The model's table (athalf/blockparams.py, benches/model_vco.sp) put the lock band
1.4 MHz above the whole transistor macro at the same vctrl at ss_hot, part of the
static offset that kept the row model_agreement over its limit from hold release
(doc/failures/model-kvco-in-loop.md, "Deck against macro", not explained then).

## Cause

The two decks ran at different time steps: the oscillator deck at most 6 ps, the
loop bench 8.33 ps (1/50 of the period at 2.40 GHz). Under the trapezoidal rule an
LC oscillator keeps its amplitude but runs slow by about (w h)^2 / 12 of its
frequency: 0.07 % (1.6 MHz) at 6 ps and 0.13 % (3.2 MHz) at 8.33 ps; the difference
is 1.6 MHz.

Runs (one-off decks cut from the ss_hot bench decks, band 5, vctrl held at 0.742 V
through 1 kohm, frequency from the tank's zero crossings over 95 to 150 ns; scratch
runs, not committed):

| deck | step | f (GHz) |
| --- | --- | --- |
| oscillator deck, as blockparams runs it | 6 ps | 2.396688 |
| the same with the real fbdiv and dcc (with their own loads) on the tank | 6 ps | 2.396848 |
| the same as the first, at the loop's step | 8.33 ps | 2.395161 |
| whole macro, reference driven by a copy of fb, vctrl forced through 1 kohm | 8.33 ps | 2.395299 |

The divider's and corrector's own loads move the tank by only +0.16 MHz; at the
same step the oscillator deck and the macro agree within 0.14 MHz.

## Fix

The oscillator decks of the model's parameters run at the loop bench's step
(blockparams.VCO_STEP = 1/(50 x 2.40 GHz); a test ties it to loopbench.STEP): the
model stands for the transistor loop as ngspice runs it. The real oscillator runs
about 3 MHz (0.13 %) above the loop bench's figure at a given vctrl; the loop
locks to 2.40 GHz all the same, about 20 mV lower on vctrl than the bench shows.
The bank's coverage margins (56 MHz and more, the vco bench) are far larger.

## Also seen in the same runs

At a fixed vctrl the oscillator's frequency still moves for some 200 ns after it
starts: the tail gate's kick (+7 mV on ng, relaxing with about 180 ns) raises it,
and the bank's off bits' nodes (a_k, c_k, bb_k), pumped 30 to 70 mV up by the
growing swing and relaxing with about 50 ns, lower it by about 1 MHz (11 to 16 ns
against 250 to 400 ns, with ng preset). Presetting
ng below its level by the kick removed the first (ng then stayed within 0.5 mV of
nb); presetting the bank's nodes at their settled levels did not remove the second,
because the start-up pumps them up again. These drifts belong to a start-up, not to
the loop's response: the row's comparison is now made on a reference step after
lock (doc/failures/loop-model-comparison.md).
