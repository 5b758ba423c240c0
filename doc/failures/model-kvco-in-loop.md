# Loop bench: the oscillator gain fitted in the closed loop came out a third low

## What differed

The loop bench fits the oscillator gain in the closed transistor loop
(`loopbench.kvco_fit`: the frequency over each feedback period against the
varactor node vtune's mean over that period). It gave 140.6 / 98.4 / 192.5 MHz/V
at tt / ss_hot / ff_cold. The model's parameters (`blockparams.measure`, one
50 mV step of the vctrl source in the lock band, the oscillator in the loop's
condition) gave 186.7 / 144.7 / 218.6 MHz/V. The model also settled faster than
the transistors. Started at the transistors' own voltages, its frequency-step
response missed theirs by 32 % at ss_hot.

## Which is right (ss_hot, band 5)

The runs named below (A, B, C, E1, E2a, E2b, T) were one-off decks cut from the
bench's own decks and run by hand in a scratch folder; they are not committed,
and the bench does not repeat them.

The model's figure is right. Four measurements of the gain near the lock
voltage all give 144 to 149 MHz/V:

| measurement | gain (MHz/V) |
| --- | --- |
| blockparams' step (16 ns after the step) | 144.7 |
| oscillator deck benches/model_vco.sp, 250 ns after a 50 mV step at 150 ns, less a run with no step (runs B and A) | 145.7 to 149.2 |
| whole transistor macro, open loop: ref driven by a copy of fb (so the PFD sits at zero offset, the pump is active and the corrector is on), vctrl forced through 1 kohm, 0.742 V stepped to 0.792 V at 100 ns, less the same run with no step (runs E2b and E2a) | 144.2 to 146.9 |
| the closed loop itself (first 300 ns of the bench's own ss_hot deck, run E1), fitted with the tail-gate term below | 147.7 |

The loop's fit alone gives 106.7 MHz/V on that same run E1, and 106.2 on the
same 60 periods of the bench's run: the run is reproduced.

Other ways the fit could be biased were checked on the bench's own run, and
none of them explains the gap:

- **Frequency from the output clock:** reading the frequency from clk_out's
  edges in place of fb's periods gives 98.7 MHz/V.
- **Lag between frequency and vtune:** shifting the vtune windows by up to 3
  tank periods either way moves the fit by no more than 1.7 MHz/V.
- **vctrl in place of vtune:** 101.0 MHz/V.

A check independent of the settling comes from the locked loop's
reference-rate tone. The 0.144 mV of it on vtune, at 144.7 MHz/V, predicts
6.9 fs of edge movement at 200 MHz; the bench measured 6.43 fs. If all of
that tone is FM, the gain is 135 MHz/V.

The pump is not the cause. On blockparams' pump deck, with offsets from -20
to +40 ps, the charge per cycle crosses zero at +11.8 ps of bench offset.
A locked loop sits where the mean charge is zero. The -22.7 ps that the
loop bench reads at vdd/2 differs from this because the PFD sees each edge
at its own threshold, and fb's edge is slower than the bench's 50 ps one. The local slope there is 118 to 119 uA, against
icp_gain_a = 119.2 uA.

## Cause

The oscillator's own frequency drifts while the loop settles. The tail's gate
ng sits behind a low-pass, XRF (38 kohm) into XCF (1.8 pF) plus the tail's
gate capacitance (blocks/vco.spice). When the oscillation starts, the tail
node rises from 0.26 V to 0.31-0.34 V and kicks ng up by about 6 mV. The
kick then relaxes with a time constant of 175 ns. As it relaxes, the
amplitude falls (0.640 to 0.620 V) and the frequency at a fixed vctrl rises:
+1.1 MHz from 27 to 377 ns in run A, 1.7 MHz in all (tau 250 ns), or
-214 MHz per volt of ng. The closed loop (E1) and the macro (E2a) show the
same ng relaxation.

tt has the same drift, and a larger one. On the oscillator deck at tt (band 7,
vctrl 0.85 V, 400 ns, run T, the blocks as they stood then), ng relaxes by
8.1 mV with tau 143 ns and the frequency rises 2.85 MHz with tau 168 ns
(-353 MHz per volt of ng). That fits tt's larger gap (140.6 against
186.7 MHz/V). ff_cold was not run.

In the closed loop, vtune falls over the same hundreds of ns, so a line in
vtune alone hands the drift to the gain. The signature is that the fit
depends on where it is taken. On the bench's run it gives 131 MHz/V over
periods 2-10, 93 over periods 10-40 and 80 over periods 40-129. With run A's
drift subtracted, it gives 133, 135 and 122 MHz/V over those windows. The
last window spans only 9 mV.

The same drift makes the transistors' frequency response keep a slow tail,
still about 1 MHz above its final value at 100 to 200 ns. The model has no
such tail. The loop equations with Kvco 145 MHz/V plus a drift of about
0.9 MHz relaxing with tau 230 ns fit the transistor response at 0.13 MHz
rms; without the drift the misfit is 0.26 MHz rms. These loop-equation
figures use R, C1 and C2 from the filter's header, not the ss_hot fit, so
they are rough.

## The static offset (model_shift)

Beside the gain, the model's table puts 2.40 GHz 7.3 mV below the
transistors' lock voltage, which is 1.05 MHz at the same vctrl. At 0.742 V
this splits into three parts:

- **Quadratic fit:** the table's 3-point quadratic (with the lock slope
  forced) sits +0.77 MHz above the deck's own 11-16 ns window.
- **Measurement window:** at 11-16 ns the oscillator is still -1.1 MHz below
  its settled frequency, because the drift has not finished.
- **Deck against macro:** the settled oscillator deck runs +1.39 MHz above
  the macro at the same vctrl (run A against run E2a, 20 to 95 ns).

The deck fixes the corrector's errp = errn at 0.9 V, while the macro sits at
1.145 V. This is not the cause: rerunning the deck at 1.145 V (run C) moved
it by only -0.08 MHz. **The rest of the 1.4 MHz is not explained.** It is
about 3 fF a tank node; the likely candidates are the loads that the deck
replaces by 5 fF: div2_cml's outputs, which drive cml2cmos in the macro, and
dcc_pair's outputs, which drive the comparator.

## Fix

`loopbench.kvco_fit` takes the tail gate (node ng, saved by benches/loop.sp)
as a second term: f = a + Kvco v + G g over the periods' means. It refuses a
tail gate that does not move or that moves with vtune. On run E1 it gives
147.7 MHz/V, where vtune alone gives 106.7. The whole loop bench rerun at
ss_hot with the fix gave 149.3 MHz/V over the same 48.8 mV span, where it
had given 98.4; the bench's other figures were unchanged (model_error_pct
16.7, model_error_same_v_pct 32.4).

The bench's spur_fm_dbc uses this gain, so with the fix it comes out about
3.6 dB higher at ss_hot: -85.4 dBc in the rerun, against -89.0 before.

**Still open:** the model has no start-up drift, so the row model_agreement
still sees it. Either the model's oscillator gets the tail-gate relaxation
(its size and time constant measured on the oscillator deck), or the loop
bench lets the tail gate settle before hold release.
