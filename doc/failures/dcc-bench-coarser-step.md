# Corrector bench: a coarser time step, and a shorter hold and settle, tried for cost

**What did not work.** Three cuts of the chained corrector bench's cost (athalf/dccbench.py;
`python3 -m athalf.bench dcc` with the header and cells of the clean-clone CI run at
958135c in the SIGNOFF_* variables, the extracted chain; figures against that run's):

- The corrected run's maximum step 12.5 ps against 8.3 ps (33 steps a period against 50), tt,
  mismatch sample 1: 32,768 time points against 46,175, every out_pct within 0.016 %, but
  duty_ripple_pct 0.040 -> 0.104 %, in_pct up to 0.039 % off (70 % in) and, with the
  uncorrected run at 12.5 ps too, raw_pct_42p5 22.488 -> 22.237.
- The step at a whole fraction of the period, 1/40 (10.42 ps), in the corrected run alone:
  39,624 time points, out_pct up to 0.023 % off, duty_ripple_pct 0.062 %.
- HOLD 2 and SETTLE 8 periods against 6 and 16, ss_hot, sample 1: 35,505 time points
  against 44,952, but settle_pct 0.014 -> 0.320 % and out_pct up to 0.060 % off.

**Cause.** The per-cycle duty of clk_out picks up cycle-to-cycle noise from the integration
itself once the step grows: measured on the same waveforms with a cubic through the four
samples around each crossing (not the bench's linear interpolation), the 12.5 ps run's
per-cycle duty still spread by 0.04 to 0.11 % where the 8.3 ps run's spread by 0.015 to
0.042 %, so the ripple figure would lose its meaning (a static corrector gives a few 0.01 %).
The input duty's error is the linear interpolation's on the driving sine (the cubic gives
every nominal point within 0.0004 % at either step). From the recorded per-period duty,
the output moves by about 2 % when the input steps, until the correction reaches the pair
through the ripple filter; with HOLD 2 the duty then swung to 0.49 % below its settled
value and came back over some 15 periods (with HOLD 6 at ss_hot: 0.7 % at the release, back
within 0.01 % after about 20 periods), so SETTLE 8 put the windows in the swing. HOLD 2 with
SETTLE 16 was not tried. Cutting SETTLE alone, read from the recorded per-period duty
(the windows moved earlier by 2 and 4 periods), moved out_pct by up to 0.007 and 0.014 %
and took the change between the two windows at ss_hot, sample 1, from 0.020 % (read this
way; the bench printed settle_pct 0.014 %) to 0.044 and 0.090 %.

**Fix.** None of them is kept: the step stays at 8.3 ps and HOLD, SETTLE and the windows
stay as they are. The deck takes KLU as its linear solver (benches/dcc.sp), which changes
neither the time points nor the iterations. Found on the way: measured with the cubic
crossing on the recorded waveforms of tt, sample 1, every out_pct is 0.010 to 0.012 % above
the bench's linear reading (50.875 -> 50.885 at 50 %); the bench's reading is left as it is.
