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

## Still open

- After the start the transistors settle more slowly than the model at
  ss_hot (1.1 MHz off lock at 157 ns against the model's 0.2 MHz). The cause
  is found (doc/failures/model-kvco-in-loop.md): the oscillator's tail gate
  relaxes for some 200 ns after the oscillation starts at the beginning of the
  run, and its frequency drifts 1.7 MHz at fixed vctrl; the model has no such
  drift. The closed-loop gain fit, corrected for that drift, agrees with
  blockparams (149.3 against 144.7 MHz/V at ss_hot).
- The static offset of the table (about 1 MHz at ss_hot): three parts,
  measured in model-kvco-in-loop.md (the three-point quadratic, the table's
  early window, and 1.4 MHz between blockparams' oscillator deck and the whole
  macro at the same vctrl, not yet explained).
- Next attempts: let the tail gate settle before hold release (a preset of
  xdut.xvco.ng at its oscillating level), or give the model's oscillator the
  measured relaxation; measure the table with the macro's own loads.
