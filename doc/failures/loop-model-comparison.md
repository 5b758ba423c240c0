# The model against the transistors on the loop's step response

## What is compared

The loop bench runs the closed loop on transistors from hold release (a
frequency step of the planned offset plus the varactors' start-up charge on
C2, and a 200 ps phase step), then runs models/athalf_model.spice with the
parameters that blockparams.measure gives at the same corner in the same
bench run, from the transistors' state at their first reference edge: the
band code, C2's and C1's voltages (model_start), and fb's lag. Both output
frequencies come from feedback periods, three at a time, each timed from its
own first reference edge; the figure is the largest difference in % of the
transistors' step (the largest deviation of their output frequency from its
final value).

## What went wrong first

Started at the transistors' very voltages, the model missed at ss_hot:
32.4 % (tt 7.6 %, ff_cold 13.6 %; `signoff sim signoff/athalf.toml loop
--corner C`, the step 14.0 / 6.0 / 23.4 MHz). The largest difference came
at the start: at ss_hot the model ran 7.7 MHz off its lock where the
transistors ran 6.0 MHz off theirs. The model's oscillator table puts
2.40 GHz at 0.7597 V where the transistors lock at 0.7670 V (the parked run
of the whole macro, 2.4081 GHz, stands 1.3 MHz above the table's 2.4068 GHz
at the park voltage as well): a static offset of about 1 MHz, a sixth of
this small step.

## What is done

First, each loop was started the same distance from its own lock voltage:
the model's C2 and C1 shifted by model_shift_mv (the table's 2.40 GHz voltage
less the transistors' locked vctrl: -3.4 / -7.3 / +2.0 mV at tt / ss_hot /
ff_cold). That gave 4.72 / 16.71 / 11.88 % in the same runs. It was not kept
as the row's figure: the comparison is defined from the same start, and the
table's static offset is a real error of the model (it is what the band
search and the cold start of the model lean on). So model_error_pct is the
figure from the transistors' very voltages again (7.64 / 32.35 / 13.60 %),
and the shifted start is printed beside it as model_error_lock_relative_pct,
a diagnostic. The row model_agreement stays in signoff/pending at ss_hot.
This is the first recorded attempt at that row.

## Second attempt: a reference step after lock, and the table at the loop's step

Three findings (runs in model-table-time-step.md and loop-settle-at-a-turn.md):

- **The table's offset was the time step.** The model's oscillator deck ran at
  6 ps and the loop at 8.33 ps; the trapezoidal rule slows an oscillator by about
  (w h)^2 / 12, 1.6 MHz more at the loop's step. At the same step the deck and
  the macro agree within 0.14 MHz. The table now runs at the loop's step.
- **The oscillator's own start-up drifts sit on the hold release's step.** The
  tail gate's kick relaxes with about 180 ns (1 to 3 MHz); the bank's off bits'
  nodes, pumped up by the growing swing, relax with about 50 ns (about 1 MHz the
  other way). The tail gate can be preset at its running level; the bank's nodes
  cannot (the start pumps them up again). These belong to a start-up, not to the
  loop's response, and a real hold release comes microseconds after it.
- **The row asks for a reference frequency step** (the specification's locked
  row model_agreement: "the response to a reference frequency step"), which the
  loop bench had not yet made.

So the loop bench now settles the loop (its start with the tail gate preset, its
settling test with C1's pull), steps the reference by +1 MHz (+12 MHz at the
output, phase-continuous, the source altered in the running session), runs 60
more cycles, and runs the model through the same step from rest at its own lock
(160 cycles first); model_error_pct is the largest difference of the two
output-frequency responses (over three feedback periods, less the frequency
before the step, timed from the step's first reference edge) in % of the 12 MHz.
The hold release's comparison stays printed as model_error_release_pct, a
diagnostic. This is the second recorded attempt at the row.

| corner | model_error_pct | model_error_release_pct | cycles to settle |
| --- | --- | --- | --- |
| tt | 5.60 | 20.4 | 90 |
| ss_hot | 4.80 | 19.8 | 100 |
| ff_cold | 8.35 | 35.8 | 140 |

(`signoff sim signoff/athalf.toml loop --corner C`, the bench as committed with this
note, one run a corner; ss_hot and ff_cold ran before the gain fit's rule for a
still tail gate, which does not enter these figures; the README's table gives the sign-off run's figures. Before
the tail-gate preset and C1's pull, with the reference step and the table's step
already in, tt gave 5.63 % and ss_hot 4.73 %.) The hold release's diagnostic grew
with the preset (at ss_hot 8.8 % without it): the transistors' start-up step no
longer carries the tail gate's drift, while the model, started from the
transistors' very voltages, has its 2.40 GHz point 4.2 / 5.6 / 9.8 mV (ss_hot / tt /
ff_cold) above the transistors' locked vctrl (model_shift_mv).

At ss_hot the step's largest phase offset was 251 ps,
inside the PFD's linear range, and the output had moved 13.83 MHz 60 cycles after
the step against the model's 13.65 MHz: both still in the overshoot of the
filter's slow zero.

## Still open

- The hold release's comparison (a diagnostic now) still carries the bank's
  start-up drift and the table's remaining offset (model_shift_mv, 4.2 mV at
  ss_hot); the model has no start-up drift of its oscillator.
