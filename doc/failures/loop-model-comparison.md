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

Each loop now starts the same distance from its own lock voltage: the model's
C2 and C1 start shifted by model_shift_mv (the table's 2.40 GHz voltage less
the transistors' locked vctrl: -3.4 / -7.3 / +2.0 mV at tt / ss_hot /
ff_cold). The same comparison then gives 4.72 / 16.71 / 11.88 %
(model_error_pct of the loop bench's sign-off sim runs; model_error_same_v_pct,
from the same voltages, 7.64 / 32.35 / 13.60 % in the same runs).

## Still open

- After the start the transistors settle more slowly than the model at
  ss_hot (1.1 MHz off lock at 157 ns against the model's 0.2 MHz). The
  oscillator's gain fitted in the closed loop itself (output frequency over
  each feedback period against the varactors' node mean over it) is 140.6 /
  98.4 / 192.5 MHz/V, against blockparams' 186.7 / 144.7 / 218.6 MHz/V from a
  50 mV step of a source in the vco bench. Which of the two the closed loop
  really has is not settled here; if the fit holds, the model's loop gain is
  too high by a third at ss_hot.
- The static offset of the table (about 1 MHz) is the model's, and the
  same-voltage figure shows what it costs on a step this small.
