# The corrector detector's ripple filter and integrating capacitor, redrawn

The specification, section Build order, "The corrector", asks for one RC ripple filter with
its pole at least ten times the corrector bandwidth. On the drawn cells at fd5015f it was
not: 3.44 times at ss_hot and 7.31 at ff_hot, and at ss_cold the loop's step rang
(doc/failures/dcc-loop-ss_hot-ff_hot-pole-under-ten.md, dcc-loop-ss_cold-step-rings.md);
`make dcc-corners` at fd5015f found ss_cold's 55 and 60 % points oscillating
(doc/failures/dcc-bench-ss-cold-unsettled.md). The detector (blocks/dcc_detector.spice,
layout/dcc.py) is now drawn with:

- XRfa/XRfb res_high_po W 0.69 L 2 (L 8 before): about 1.5 kOhm against 4.3 kOhm;
- XCd1/XCd2 cap_mim_m3_1 10.6 x 68.0 um (10.6 x 22.665 before): 2.94 pF across a and b
  against 0.99 pF;
- XCfa/XCfb unchanged (4.3 x 4.3 um); a p+ tap strip over XMtgn1/XMtgn2 (LU.2 under the
  taller capacitor; doc/failures/dcc-detector-filter-redraw-drc.md).

`signoff run signoff/athalf_dcc.toml --only drc,lvs,pex` at 4609081: DRC zero (KLayout and
Magic), LVS match for all five cells, dcc_detector 4079 um2 and 413.8 fF of wiring (2549 um2
and 303.8 fF before, as blocks/dcc_detector.spice's header recorded them).

## Pole over crossover, seven corners, extracted cells

`python3 -m athalf.bench dccloop` on the five extractions (`signoff extract
signoff/athalf_dcc.toml ...`), no mismatch; pole MHz / highest crossover MHz / ratio. The
columns' runs: "fd5015f" is `make dcc-loop` at 08c6a4c (doc/dcc-loop.md as then generated:
the cells are fd5015f's; the same run by hand on fd5015f's extraction in this tree gave the
same figures to the last digit); "L 4, 45.33" is the same bench run by hand on the tree at
fd5015f with the first drawing of this change (XRfa/XRfb L 4, XCd 10.6 x 45.33 um, drawn,
DRC and LVS clean); "this" is `make dcc-loop` at 4609081 (doc/dcc-loop.md).

| corner  | fd5015f (L 8, 22.665) | L 4, 45.33             | this (L 2, 68.0)        |
|---------|-----------------------|------------------------|-------------------------|
| tt      | 455.0 / 36.38 / 12.51 |  803.2 /  17.68 / 45.44 | 1321.5 /  11.78 / 112.16 |
| ss_hot  | 302.4 / 87.90 /  3.44 |  535.9 /  41.53 / 12.90 |  893.2 /  26.73 /  33.41 |
| ff_cold | 603.9 / 33.51 / 18.02 | 1061.8 /  16.71 / 63.55 | 1737.1 /  11.22 / 154.80 |
| ss_cold | 402.2 / step rings    |  692.8 / 154.57 /  4.48 | 1157.0 / 109.47 /  10.57 |
| ff_hot  | 376.6 / 51.52 /  7.31 |  667.6 /  24.97 / 26.73 | 1104.0 /  16.52 /  66.82 |
| sf      | 442.4 / 41.25 / 10.73 |  779.8 /  19.88 / 39.22 | 1283.2 /  13.26 /  96.80 |
| fs      | 469.1 / 35.71 / 13.14 |  829.0 /  17.37 / 47.74 | 1355.1 /  11.56 / 117.19 |

ss_cold sets the size. There the drawn chain turns a 1 % step of the input duty into about
15 % of output duty at once (the L 4 run's step at 40 %, clk_out per period: 46.46 ->
61.83 %, against 49.54 -> 51.18 % at tt), so its loop is about nine times as fast as at tt
(tau 1.03 to 1.09 ns against 9.0 to 9.7 ns); L 4 with 45.33 um left it at 4.48. Three more
tries at ss_cold, each on that L 4 / 45.33 extraction with the filter resistors' l and XCd's
l edited in the netlist (an estimate: the drawn wiring kept), pole / crossover / ratio:
L 2 and 45.33, 1141.6 / 153.34 / 7.45; L 4 and 90.66, 709.0 / 83.13 / 8.53; L 2 and 68.0,
1157.2 / 110.81 / 10.44, which the drawing then gave as 10.57. The ratio at ss_cold has
little margin; the other six corners hold it 3.3 to 15.5 times over.

## The duty row and the bench's settling, extracted cells

`signoff sim signoff/athalf_dcc.toml dcc --corner C --samples 6` at 21f2fae (tt and ff_cold
`-j 3`, ss_hot `-j 2`; out folders build/dev/filter_C), per sample: duty_error_pct,
settle_pct, dcc_reruns, and the ngspice counts (time points and seconds of transient
analysis, the sweep + the rerun):

| sample | tt | ss_hot | ff_cold |
|---|---|---|---|
| 1 | 0.458, 0.0439, 2; 26537 + 14041, 45.4 + 24.7 s | 2.038, 0.0279, 0; 25834, 47.9 s | 1.115, 0.0387, 1; 27336 + 7217, 62.4 + 16.9 s |
| 2 | 1.339, 0.0492, 1; 26563 + 7028, 45.1 + 12.4 s | 0.138, 0.0182, 0; 25833, 45.8 s | 1.368, 0.0214, 0; 27352, 64.7 s |
| 3 | 1.191, 0.0474, 1; 26563 + 7027, 49.3 + 13.0 s | 0.439, 0.0091, 0; 25834, 36.9 s | 1.445, 0.0407, 1; 27364 + 7231, 60.7 + 17.1 s |
| 4 | 0.925, 0.0420, 1; 26560 + 7028, 55.5 + 13.4 s | 0.385, 0.0095, 0; 25828, 40.0 s | 0.946, 0.0161, 0; 27364, 53.5 s |
| 5 | 1.945, 0.0422, 2; 26581 + 14070, 49.0 + 28.1 s | no figure (below); 25835, 46.2 s | 1.649, 0.0294, 0; 27321, 51.6 s |
| 6 | 0.397, 0.0488, 1; 26569 + 7027, 46.9 + 12.3 s | 1.714, 0.0175, 0; 25835, 48.8 s | 0.528, 0.0188, 0; 27377, 55.9 s |

Worst 2.038 % (ss_hot sample 1), 9 of the 17 figures over 1 %. On fd5015f the same 18
samples (the clean-clone CI runs at 1280e33 and ed631cd, signoff/pending) gave tt 0.855
2.381 0.769 1.277 1.271 1.183, ss_hot 1.594 1.736 1.602 0.298 1.668 2.234, ff_cold 0.824
1.998 0.562 1.234 1.208 0.776 (worst 2.381 %, 12 of 18 over). The two sets are compared as
sets, not sample by sample: the redrawn detector's extraction lists its devices in another
order (a res_high_po or MIM now stands where a MOSFET stood), so a seed hands its draws to
other devices (as in doc/failures/bias-redraw-sample-draws.md); the same run at tt on
fd5015f's cells (`--samples 2 -j 1`, build/dev/filter_main_tt) gave samples 1 and 2 as
0.855 and 2.381 % with settle_pct 0.0190 / 0.0226, no rerun, 26585 / 26573 time points and
50.9 / 49.4 s.

ss_hot sample 5 gave no figure: `Error: bench dcc: WaveError: fewer than two rising edges in
the window`, in the uncorrected run (en low, so the filter and XCd do not act): at 55 % input
that draw's uncorrected clk_out stays high with dips to 0.91 to 0.93 V, just above vdd / 2
(0.855 V), so the bench's clock_duty refuses it as parked near the threshold
(doc/failures/dcc-redraw-sample-uncorrected-runt.md).

Without mismatch (`python3 -m athalf.bench dcc --row` by hand, SIGNOFF_CORNER set and no
SIGNOFF_HEADER, SIGNOFF_NETLIST each run's five extractions: fd5015f's from
build/dev/filter_main_tt/netlists, this one's from build/dev/filter_tt/netlists):

| corner | duty_error_pct | out_pct 40 / 50 / 60 | settle_pct | reruns | ripple | time points | transient s |
|---|---|---|---|---|---|---|---|
| tt, fd5015f | 0.428 | 49.572 / 49.743 / 49.949 | 0.0205 | 0 | 0.014 | 26586 | 57.4 |
| tt, this | 0.546 | 49.454 / 49.713 / 49.928 | 0.0455 | 1 (40 %) | 0.037 | 26589 + 7027 | 47.0 + 10.6 |
| ss_hot, fd5015f | 0.964 | 50.782 / 50.872 / 50.964 | 0.0175 | 0 | 0.029 | 25830 | 37.7 |
| ss_hot, this | 0.957 | 50.781 / 50.868 / 50.957 | 0.0175 | 0 | 0.022 | 25833 | 42.4 |
| ff_cold, fd5015f | 0.679 | 49.321 / 49.565 / 49.853 | 0.0161 | 0 | 0.028 | 27363 | 54.1 |
| ff_cold, this | 0.760 | 49.240 / 49.533 / 49.836 | 0.0329 | 0 | 0.036 | 27397 | 51.4 |

The corrected duty moved by 0.12 % or less; the largest move, tt's 40 % point, is the
rerun's reading: the whole IP's bench on the same cells (below, its 40 % point the sweep's
third, not rerun) gives 49.620 % there against 49.570 % on fd5015f. The time points of a
run without a rerun are the same within 0.2 % (its schedule is fixed); the seconds of
transient analysis are the machine's load as much as the run's (other runs beside them).

## Settling

Every sample settled through the bench's gate (settle_pct 0.0091 to 0.0492 %, limit 0.05 %),
but the slower loop now reruns points: 8 of the 6 tt samples' 54 points, 2 of ff_cold's 54,
none at ss_hot; each rerun costs about 7,030 time points (26 % of a sample's sweep of about
26,560). The limit's reason in athalf/dccbench.py (settle_pct) assumes a loop time constant
of about 6 ns at tt; this loop's is 13.5 to 14.3 ns at tt and 14.2 to 16.5 ns at ff_cold
(make dcc-loop at 4609081), so two 10-period windows that agree within 0.05 % can still lie
some 0.1 % from the settled duty. Read from tt sample 1's rerun of its 40 % point
(build/dev/filter_tt/spec/dcc/tt_sample_1/rerun_0.txt, per-period duty of clk_out at 0.9 V,
means of the last ten 10-period blocks): 42.70, 46.79, 49.07, 49.24, 49.36, 49.44, 49.50,
49.54, 49.57, 49.59 %: the steps shrink by about 0.7 a window, so the duty settles near
49.64 %, and the bench took the window that ends at 49.50 % (window 6 against 5, 0.0419 %).
The gate and its limit are as they were; this is left to the bench's owner.

## ss_cold and the crossed corners

`make dcc-corners` at 21f2fae (doc/dcc-corners.md): every point at every corner settled
(ss_cold reran five of nine and each settled, within 0.0146 to 0.0275 %); ss_cold no longer
oscillates: its corrected duty 46.48 % at 40 % to 47.37 % at 60 % (55.248 % at 60 % and
settle_pct 10.35 % before), duty_ripple_pct 0.031 % (29.98 % before), duty_error_pct
3.52 % (8.587 % before): what remains is the drawn chain's offset at ss_cold, as in the
seven points that settled at fd5015f (46.45 to 47.25 %). ff_hot 0.834 % (0.85), sf 1.908 %
(1.809), fs 1.308 % (1.325). ss_cold's first point's sweep windows differed by 5.36 %: the
sweep's record (build/dev/dcc-corners/ss_cold/cor_chain.txt, 10-period means of clk_out's
duty) and the point's rerun from the bypass agree for their first 30 periods (32.47, 56.07,
46.36 %), then the sweep jumps to 54.00 % where the rerun runs at 46.40 to 46.48 %; the
sweep's schedule holds the state at Aitken's limit about there, and a limit taken from a
response that overshoots would kick it so (an inference, not traced). The rerun took its
window 5 (0.0146 % from window 4), 46.48 %.

## The whole IP's bench cost

The whole IP's corrector bench (signoff/athalf.toml, bench dcc: `python3 -m athalf.bench
dcc`, the 35 to 70 % sweep of 15 points) at tt without mismatch, by hand as above on the two
runs' extractions: fd5015f duty_error_pct 0.430 %, range 34.979 to 70.027 %, no rerun,
145739 iterations, 41365 time points, 64.7 s; this 0.380 %, range 34.978 to 70.034 %, one
rerun (the 35 % point: its sweep windows 0.1508 % apart; window 6 against 5, 0.0412 %),
145893 + 24782 iterations, 41358 + 7011 time points, 74.3 + 15.7 s: 17 % more time points
for that run. In the mismatch samples of the drawn corrector's configuration above, tt
reran 1 or 2 points a sample (26 to 53 % more time points), ff_cold 0 or 1, ss_hot none; the
whole IP's bench runs the same chain with 15 points, so its 18 samples can be expected to
cost some 10 to 30 % more time points, by the same reruns (not run: no sample of the whole
IP's bench was run). The loop bench measures no corrector parameter (athalf/loopbench.py
gives its model the stand-ins IDLE_STAND_INS, among them dcc_c_f 1.09352e-12 and
dcc_gdet_a 41.3234e-6, from an earlier drawing; they drive only the model's clk_out duty);
whether its transistor deck's cost moves with the slower corrector was not run, nor the
model bench, whose block parameters measure the detector (athalf/blockparams.py, part dcc).

Not run: a full `signoff run signoff/athalf.toml`; the schematic at the new sizes.
