"""Bench `dcc`: the duty-cycle corrector chain on transistors, at one corner.

`python3 -m athalf.bench dcc [--row]` (signoff runs it at each corner, and with
$SIGNOFF_SEED set for each mismatch sample). With --row it runs only the row's own
inputs, ROW_POINTS (40 to 60 %), and prints no range_* or steer90_* figures: the drawn
corrector's configuration (signoff/athalf_dcc.toml), whose one row is the duty error over
40 to 60 %, runs it so, at 9 points against 15.

The deck is built from benches/dcc.sp: its title line, then the corner's
models (athalf.ngspice.header_text), the cells (athalf.ngspice.netlist_text:
bias, dcc_pair, dcc_comparator, dcc_driver, dcc_detector), `.include` of
netlists/dcc.spice, the rest of benches/dcc.sp, and last this script's
`.param` overrides (the last .param wins), and the .control block that this
script writes (control()). One ngspice process runs every point, in two
transients (the points one after the other in each, the sources' DC offset
stepping between them), and prints a line as each point ends, which this script
passes on as a `# phase:` line.

Drive: like the tank (the specification, section Corrector bench):
differential sine at 2.40 GHz through RSRC per leg, with the tank's amplitude
and common mode at the corner as blocks/vco.spice's header states them
(TANK below), and a DC offset between the legs that sets the input duty to
the nominal points 35, 37.5, ... 70 %. The real bias block supplies ib_dcc,
ib_cmp and ib_det (en at vdd).

The two runs (schedule(), in periods of the 2.40 GHz drive, every point ending on a
whole period):
  uncorrected  en low all through; the first point RAW_FIRST periods from the
             operating point, each later one RAW_NEXT periods from the end of the one
             before (the chain's slow nodes start near their state)
  corrected  en rising at T_EN; the points from the lowest up (chains()). The loop's
             state is the difference of the detector's integrating nodes a and b: at
             the start of each later point it is held for HOLD periods (a bench source
             from b through a 0.1 ohm switch to a, benches/dcc.sp; the common mode left
             free) at the value that the quadratic through the three points before
             gives, and released; the first AITKEN_POINTS points (the first from the
             bypass, the next two from the value the point before ended at) are sampled
             at three times once they have run a while and held again at Aitken's
             limit of the three samples (for HOLD_SAMPLES periods: the input does not
             step there). Every value is read on a whole period, so at the same phase
             of the drive as the release; a point's own value for the later
             extrapolations is Aitken's limit of its state at the starts of its two
             windows and at its end (the last of the three when they do not close in
             geometrically). A hold stands for the state's mean, not for its value at
             the drive's phase: the state ripples by some 3 mV a period and at that
             phase it lies r0 from the period's mean (-1.3 mV at ss_hot, mismatch
             sample 1; -0.04 mV at tt), so the source holds the value less r0 (r0 read
             from the period before the hold, ripple_offset) and steps to the value
             itself 2 ps before the switch opens (jump_source): the state is released at
             its own value there, with the ripple filter's output at the mean
             (hold_value; doc/failures/dcc-bench-hold-at-the-phase-value.md). After the
             last release each point runs SETTLE periods (SETTLE_AITKEN after the hold
             at Aitken's limit) and then the WINDOWS windows of COR_PERIODS periods.
Before this, each point had a transient of its own for each run: 6 ns uncorrected from
the operating point and 32 ns corrected from the bypass (en rising at 1 ns). That loop
settles with a time constant of about 6 ns at tt, and the 32 ns runs were not settled:
on the extracted chain at tt, mismatch sample 2, one 100 ns run from the bypass at 42.5 %
in gave 49.917 % over its last 10 periods (the same from 50 ns on) and at 50 % 50.061 %,
where the 32 ns runs gave 49.850 % and 50.053 % and settle_pct 0.087 % (see Cost below).
Figures, for each nominal point N (37.5 printed as 37p5):
  in_pct_N   input duty, % (athalf.waves.differential_duty of the source's
             legs, before the source resistors), over the corrected run's window
  raw_pct_N  duty of clk_out at vdd/2 with en low, last RAW_PERIODS periods
  out_pct_N  the corrected duty of clk_out at vdd/2 with en high, settled: from the
             duties of the point's last WINDOWS windows of COR_PERIODS periods each
             (4 of 6), the limit of the last three when they close in geometrically
             (Aitken's extrapolation of a first-order settling), else the last
             window's (settled_duty)
then
  duty_error_pct  the largest |out - 50| over nominal inputs 40 to 60 %
  range_low_pct, range_high_pct  the lowest and highest measured input duty
             reached from 50 % outward with every corrected duty on the way
             within 50 +-1 %; when the 50 % point itself is out, both are
             that point's input duty
  settle_pct  the largest settle_pct_N over 40 to 60 %
  settle_pct_N  how far out_pct_N may lie from the point's settled duty
             (settled_duty): when the last three windows close in geometrically and
             the last lies within EXTRAPOLATION_LIMIT_PCT (0.25 %) of their limit, the
             change of that limit from the three windows before; otherwise how far
             the last window may lie from it: nine times the last step when the
             windows drift one way more slowly than a ratio of 0.9 a window, the
             larger step when they do not move one way (ripple or ringing), and
             |limit - last window| beyond 0.25 %. Over SETTLE_LIMIT_PCT (0.05 %, 1/20 of the row's
             1 %) at any point, the bench prints an Error line and exits 1 (gate()).
             Before the ripple filter's redraw it was the change between two windows
             of 10 periods, which bounded what was left only for the loop of then
             (a time constant of about 6 ns at tt: the later window about 1.0 times
             that change from the settled duty); the redrawn loop's 13.5 to 16.5 ns
             at tt and ff_cold leave 2.7 to 3.5 times the change
  dcc_reruns  how many corrected points failed that gate in the sweep and ran again on
             their own (rerun(): from the bypass with the schedule of a chain's first
             point, then up to RERUN_WINDOWS windows of COR_PERIODS periods). Such a
             point's figures (out_pct_N, settle_pct_N and the rest) are then the rerun's,
             over the first four windows in a row whose settle is no more than
             SETTLE_LIMIT_PCT (first_settled); a `# rerun of` line names the point,
             its settle in the sweep and the windows it took. A rerun in which no four
             windows are keeps the gate's Error. Only an unsettled point costs more, a
             bounded count of periods
  dcc_current_ma  mean current of the chain's supply (pair, comparator,
             detector, driver into 200 fF) over the corrected window, 50 %
  dcc_power_uw  that current times the corner's vdd (uW): the chain's power at
             the 50 % point. The chain has one supply source (vdcc, on
             netlists/dcc.spice's one supply port), so it is not split by cell here
  bias_power_uw  the bias block's own current from vdd over the same window (what
             vdd gives less what its ports ib_cp, ib_vco and ib_cml sink from vdd;
             the currents it sinks from the chain are in dcc_power_uw) times vdd
  duty_ripple_pct  the largest peak-to-peak of the per-cycle duty of clk_out
             (each period's high time over that period, at vdd/2) over the
             last corrected window, over nominal inputs 40 to 60 %: out_pct is a
             mean over whole periods, and this shows any cycle-to-cycle
             ripple that the mean hides (a static corrector gives a few
             0.01 %)
  cycle_duty_worst_pct_N  the largest |duty - 50 %| of a single period of clk_out
             over the WINDOWS windows (24 periods, athalf.waves.cycle_duties
             and worst_cycle_error; a period more than a quarter off 1/F_CLK, a
             lost or extra edge, is a WaveError); cycle_duty_worst_pct its largest
             over 40 to 60 %: what the worst cycle sees where out_pct is the mean.
             A chopped detector (doc/failures/dcc-mismatch-attempt-5.md, not adopted)
             would need windows of whole chopping periods (16 output periods each)
  hold_leak_max_a  the largest |current| of the hold switch (i(vpa), benches/dcc.sp)
             over every measured window of every point: the uncorrected point's
             RAW_PERIODS and the corrected one's WINDOWS windows. Over
             HOLD_LEAK_LIMIT_A (1 nA), an Error line (gate()): the switch is open
             there only if its 10 Gohm passes no more than 0.19 nA (1.89 V across
             at most; pA in the settled state), closed it passes mA; and 1 nA into
             node a, against the pump's open-loop gain of 0.377 uA per % of duty at
             tt (doc/failures/dcc-mismatch-attempt-4.md; the pump runs on 40 uA),
             would move the corrected duty by about 0.003 %, 1/370 of the row's 1 %
  duty_vth_m50_pct, duty_vth_m25_pct, duty_vth_p25_pct, duty_vth_p50_pct
             the 50 % point's corrected duty of clk_out at crossings of vdd/2
             -50, -25, +25 and +50 mV (vdd the corner's supply), over the same
             periods as out_pct_50 (athalf.waves.duty_at_levels): what a
             receiver whose threshold is off by that sees
  duty_vth_shift_50mv_pct  the larger |duty at vdd/2 +-50 mV - out_pct_50|
             (printed figures, no row; with --row too)

Where correction runs out. range_low_pct and range_high_pct only say how far
the corrected duty stays within 50 +-1 %; when every point of the 35 to 70 %
sweep does (as it did at tt and ss_hot without mismatch, and in five of the
six mismatch samples at tt; at ff_cold the 35 % point came out at 48.999 %),
they are the sweep's own ends and not where correction runs out, and the bench
says so in a '#' line. What ends the correction is the trim pair of dcc_pair running out
of current to steer, and the pair's output crossing moving up its slope
towards a peak. So, beside each point, over the corrected window:
  split_pct_N  the share (%) of the trim pair's current that flows in the
             device whose gate is errp (drain on dcc_pair's outp), from the
             two devices' mean drain currents: 50 balanced, 0 or 100 fully
             steered to one side
  slope_ratio_N  the mean |d(inp - inn)/dt| of the comparator's input
             (dcc_pair's outn less outp) at its zero crossings, rising and
             falling alike, over that of the 50 % point; slope_50_v_per_ns is
             the 50 % point's own
then
  steer90_low_pct, steer90_high_pct  the input duty (measured) at which the
             split reaches 90 % to one side (90 or 10 %, the side that the
             sweep's end moves it to), going outward from the 50 % point on
             each side: interpolated linearly between the two points that
             bracket it, or, when the sweep ends first, extrapolated linearly
             from that side's last two points (a pair's split grows ever more
             slowly as it saturates, so the extrapolation is a nearer bound
             than the real point); steer90_low_extrapolated and
             steer90_high_extrapolated are 1 when extrapolated, and a '#' line
             says so
The trim devices are found in the netlist's dcc_pair as the devices whose gate
is errp or errn (the sizes of the drain currents of a device's fingers add up,
whichever end an extraction calls the drain), so that an extracted dcc_pair
serves too; dcc_detector's integrating nodes likewise (integrator_nodes()).

Cost and figures, before and after the chained runs (the extracted chain of
signoff/athalf.toml; before: `signoff sim signoff/athalf.toml dcc --corner tt --samples 2`
(samples 1 and 2 side by side) and the bench as it was, run alone at ss_hot and ff_cold,
sample 1;
after: `python3 -m athalf.bench dcc` with those runs' headers and cells in the SIGNOFF_*
variables (at ss_hot and ff_cold the corner's own header, corners.header). The machine was shared with other runs,
so the CPU seconds are high and vary; ngspice's counts are the measure):
  before  30 transients a sample, 69,674 / 69,661 time points at tt (samples 1 / 2; 15 x
          (6 + 32) ns), 69,105 at ss_hot; 510.8 s of user CPU for the two tt samples side
          by side (4:40 wall), 257 s for the ss_hot one (4:35 wall)
  after   2 transients, 46,175 / 46,149 time points at tt (58.75 ns uncorrected, 307.5 ns
          corrected), 162,497 / 163,357 Newton iterations, 184 / 162 s of user CPU
          (3:08 / 2:43 wall); 44,952 at ss_hot, 141 s (2:23 wall)
  tt, sample 1: every out_pct within 0.023 % of before (largest at 57.5 %, 51.115 ->
          51.092), duty_error_pct 1.186 -> 1.166, range_low/high 34.979 / 52.503 both
          times, settle_pct 0.0358 -> 0.0180
  tt, sample 2: out_pct up to 0.078 % from before (the runs before were not settled:
          settle_pct 0.087 -> 0.015), duty_error_pct 0.329 -> 0.262, range 34.979 / 70.031
          -> 34.980 / 70.030, steer90 23.47 / 76.08 -> 23.73 / 76.25; against one 100 ns
          run from the bypass at 42.5, 50 and 57.5 % (49.917, 50.061 and 50.219 %, each the
          same from 50 ns on) before was 49.850, 50.053 and 50.285, after 49.916, 50.052
          and 50.207
  ss_hot, sample 1: every out_pct within 0.006 % of before, duty_error_pct 1.843 ->
          1.839, settle_pct 0.0013 -> 0.0140, duty_ripple_pct 0.008 -> 0.012
  ff_cold, sample 1 (the corner's own header, both runs alone): 70,767 -> 47,450 time
          points, 270 -> 191 s of user CPU (4:34 -> 3:14 wall); out_pct up to 0.067 %
          from before at 57.5 to 70 %, where the runs before were not settled (settle_pct
          0.0738 -> 0.0271), duty_error_pct 1.082 -> 1.021, range_low/high 34.978 / 57.509
          -> 34.977 / 57.509, duty_ripple_pct 0.049 -> 0.056
  --row, tt, sample 2: 30,136 time points (36.25 + 202.5 ns; about 41,800 before, 9 x
          (6 + 32) ns, the same runs as the sweep's 40 to 60 % points), 107,286
          iterations, 113 s of user CPU (1:57 wall); out_pct within 0.006 % of the
          15-point run's, duty_error_pct 0.262, settle_pct 0.0143
  raw_pct (uncorrected) moved by up to 0.5 % where the comparator's output is near a
          rail (40 % in), 0.03 to 0.2 % elsewhere: each point now starts from the one
          before it (at 42.5 %, sample 2, one 100 ns uncorrected run gave 32.143 %; before
          32.235, after 32.025)
Then KLU as the linear solver (benches/dcc.sp), `signoff sim signoff/athalf.toml dcc --corner
tt --samples 2 -j 1` against the clean-clone CI run at 958135c (the extracted chain):
samples 1 and 2 gave the same time points (46,175 / 46,149), the same Newton iterations
(162,497 / 163,357) and every figure the same to its last printed digit; the tt sample 1
deck, before and after side by side, took 193.3 and 177.2 s of transient analysis (181.7 and
164.4 s of user CPU), 8 % less; `--corner ss_hot --samples 2 -j 1`: the same counts (44,952 /
44,947 time points) and figures again; `signoff sim signoff/athalf_dcc.toml dcc --corner tt
--samples 2 -j 1` (--row): the same (30,143 / 30,136). A coarser step, a shorter hold and a shorter settle, tried,
cost figures (doc/failures/dcc-bench-coarser-step.md).
Then the hold at the state's period mean (hold_value, above) and a shorter schedule:
HOLD_SAMPLES 3 (was 6), SETTLE 12 (16), SETTLE_AITKEN 4 (16); the extracted chain; before:
main at 3ecea1d, after: commit f9d10e6 (this docstring aside). At tt, samples 1 to 6:
`signoff sim signoff/athalf.toml dcc --corner tt -j 1` and `signoff sim
signoff/athalf_dcc.toml dcc --corner tt -j 1` (--row), before and after; at ss_hot and
ff_cold, sample 1: `python3 -m athalf.bench dcc [--row]` with the header and cells of
`signoff sim signoff/athalf.toml dcc --corner C --samples 2 -j 1` at 3ecea1d in the SIGNOFF_*
variables (the sweep before: that run itself). The machine was shared with other runs, so
the CPU seconds move with its load; ngspice's counts are the measure:
  sweep, tt   46,127 to 46,175 -> 41,322 to 41,359 time points a sample (-10.4 %), 161,554
          to 163,357 -> 144,542 to 146,051 Newton iterations (-10.6 %), 95.8 to 102.3 ->
          77.5 to 94.0 s of transient analysis; every out_pct within 0.006 % of before
          (sample 3, 50 %: 49.406 -> 49.400), raw_pct the same, in_pct within 0.002,
          split_pct within 0.02, slope_ratio within 0.0011, duty_error_pct within 0.005
          (1.166 0.262 0.739 2.090 1.466 1.008 -> 1.165 0.258 0.742 2.095 1.468 1.010),
          range_low/high_pct within 0.001, settle_pct 0.0154 to 0.0252 -> 0.0192 to 0.0299,
          duty_ripple_pct within 0.003, dcc_current_ma within 0.001; steer90_low/high_pct
          within 0.04 (sample 4: 23.89 / 78.59 -> 23.93 / 78.63), extrapolated beyond the
          sweep over 9 to 11 % of input from the split of its last two points (the split
          moved by 0.02 at most; see the references below)
  --row, tt   30,121 to 30,144 -> 26,551 to 26,577 time points (-11.9 %), 106,114 to 107,286
          -> 93,459 to 94,404 iterations, 61.0 to 68.9 -> 43.0 to 65.2 s; out_pct within
          0.009 % (sample 4, 50 %: 48.041 -> 48.032), duty_error_pct within 0.004,
          settle_pct up to 0.0279 (sample 4; 0.0179 before)
  ss_hot, sample 1   sweep 44,952 -> 40,276 time points, 143,980 -> 128,910 iterations,
          87.5 -> 76.2 s; out_pct 0.001 to 0.009 % higher, duty_error_pct 1.839 -> 1.848,
          settle_pct 0.0140 -> 0.0200, duty_ripple_pct 0.012 -> 0.021, r0 -1.30 mV;
          --row 29,295 -> 25,830 time points, 94,059 -> 82,811 iterations, 53.0 -> 49.7 s,
          out_pct 0.003 to 0.009 % higher, settle_pct 0.0140 -> 0.0268
  ff_cold, sample 1  sweep 47,450 -> 42,511 time points, 178,145 -> 159,293 iterations,
          119.8 -> 96.0 s; out_pct 0.005 to 0.016 % higher, duty_error_pct 1.021 -> 1.029,
          settle_pct 0.0271 -> 0.0139, steer90_low_pct 26.94 -> 26.89, r0 +2.03 mV;
          --row 31,041 -> 27,378 time points, 117,266 -> 103,308 iterations, 68.9 ->
          66.5 s, out_pct 0.006 to 0.013 % higher, settle_pct 0.0271 -> 0.0108
Reference runs, 40 periods from each last release to the first window, the old hold (3ecea1d)
and the new alike, with the same headers and cells (`python3 -m athalf.bench dcc` so, with
SETTLE 40 and SETTLE_AITKEN 40 set): the two agree within 0.003 % on every out_pct. At
ff_cold, sample 1, every out_pct after lies within 0.009 % of theirs, before within 0.018 %
(all 0.005 to 0.018 % low; duty_error_pct 1.033 / 1.035 against 1.029 after and 1.021
before; steer90_low_pct 26.89, as after, 26.94 before): the run before had not settled
(settle_pct 0.0271; 0.003 in the references), and the new one is the nearer. At tt, sample
4, after lies within 0.015 % of them and before within 0.013 % (out_pct_50 48.051 against
48.036 after and 48.042 before; settle_pct 0.002), and steer90_low/high_pct 23.87 / 78.58
against 23.93 / 78.63 after and 23.89 / 78.59 before: that figure extrapolates the split
over 9 to 11 % of input from two points 2.5 % apart, so it moves by about four times the
split's own change (0.02 at most here).
The aim of 40 s of CPU a sample is not met: the uncorrected run, the hold at each input
step and the two windows alone take about two thirds of the periods that the sweep ran
before (doc/failures/dcc-bench-cost-floor.md).
Then, tried: the windows of 16 periods (10 before and after; 12 periods more a point), the hold switch's current
saved in both runs and the bias block's in the corrected one, at 20295e7, the extracted chain;
the machine shared with other runs, so ngspice's counts are the measure:
  --row, tt, samples 1 to 6   `signoff sim signoff/athalf_dcc.toml dcc --corner tt -j 2`:
          32,138 to 32,194 time points a sample against 26,551 to 26,577 above (+21 %),
          113,938 to 114,534 iterations (93,459 to 94,404), 49.8 to 68.0 s of transient
          analysis, 3:01 wall for the six, two at a time (no earlier wall time of this run
          to set beside it); no Error line: settle_pct 0.0167 to 0.0230 %, hold_leak_max_a
          2.4e-13 to 1.7e-12 A, cycle_duty_worst_pct 0.780 to 2.386 % (each 0.003 to 0.008 %
          over its sample's duty_error_pct, 0.774 to 2.380 %), duty_ripple_pct 0.022 to
          0.043 %, dcc_power_uw 7926.7 to 8399.6, bias_power_uw 51.9 to 55.6
  --row, tt, no mismatch   `... --samples 0 -j 1`: 32,174 time points, 114,326 iterations,
          duty_error_pct 0.428, settle_pct 0.0223, hold_leak_max_a 2.25e-13 A,
          cycle_duty_worst_pct 0.438, dcc_power_uw 8265.6, bias_power_uw 54.1
  sweep, tt, no mismatch   `signoff sim signoff/athalf.toml dcc --corner tt --samples 0 -j 1`:
          50,678 time points, 179,043 iterations, 101.5 s of transient analysis (1:49 wall);
          duty_error_pct 0.429, every settle_pct_N 0.0003 to 0.0223 %, hold_leak_max_a
          2.23e-13 A, cycle_duty_worst_pct 0.440 (0.529 at 35 % input)
  --row, ss_hot and ff_cold, no mismatch   `signoff sim signoff/athalf_dcc.toml dcc --corner
          ss_hot,ff_cold --samples 0 -j 2`: no Error line; settle_pct 0.0080 / 0.0157 %,
          hold_leak_max_a 3.1e-13 / 4.7e-13 A, duty_error_pct 0.961 / 0.680,
          cycle_duty_worst_pct 0.974 / 0.695, dcc_power_uw 7429.9 / 9074.9
  At ss_cold (`make dcc-corners`, doc/dcc-corners.md) the gate voided the run: the loop
  there had not settled (doc/failures/dcc-bench-ss-cold-unsettled.md).
  The windows went back to 10 periods after the clean-clone CI run at ddfea8e (2121 s of wall
  time and 205.3 CPU-minutes, the drawn corrector's starved samples 789 to 820 s, against
  1589 s, 160.3 and 654 to 665 s at 1280e33 with 10): the chopped detector that they were for
  was not adopted (doc/failures/dcc-mismatch-attempt-5.md).
"""
import math
import os
import re
from pathlib import Path

import numpy as np

from . import corners, ngspice, vcobench, waves

ROOT = corners.ROOT
BENCH = ROOT / "benches" / "dcc.sp"
NETLIST = ROOT / "netlists" / "dcc.spice"
CELLS = ("bias", "dcc_pair", "dcc_comparator", "dcc_driver", "dcc_detector")

F_CLK = 2.40e9
PERIOD = 1.0 / F_CLK
RSRC = 150.0            # ohm a leg: the tank's source impedance
# Tank amplitude (V, single-ended peak) and common mode (V) at each corner, as the
# vco bench measures them in the loop's own condition (the real bias, div2_cml and
# dcc_pair on the tank, the real lf and an idle cp on vctrl), in the band that holds
# 2.40 GHz, at vctrl 0.85 V: blocks/vco.spice's header, table MEASURED (the bench's
# tank_amp_v / tank_cm_v, rounded to 10 mV: 0.675 / 1.012 V at tt, 0.653 / 0.956 V
# at ss_hot, 0.696 / 1.081 V at ff_cold). Before the vco bench took the loop's loads
# on vctrl (it held vctrl with 10 pF) it gave 0.66 / 1.03, 0.63 / 0.97 and
# 0.68 / 1.10 V, and duty figures made before this drive are from those.
TANK = {"tt": (0.68, 1.01), "ss_hot": (0.65, 0.96), "ff_cold": (0.70, 1.08)}
POINTS = [35 + 2.5 * k for k in range(15)]
ROW_POINTS = [40 + 2.5 * k for k in range(9)]   # `--row`: the row's own inputs, 40 to 60 %
T_EN = 1e-9             # en rises here in the corrected run
TMAX = 8.3e-12          # max step: 1/50 of the period
# The schedule of the two runs, in periods (every boundary a whole number of periods, so
# that a value read at one boundary is at the same phase of the drive as the next):
RAW_FIRST = 15          # the first uncorrected point, from the operating point (6.25 ns)
RAW_NEXT = 9            # each later uncorrected point, from the one before (3.75 ns)
HOLD = 6                # the integrating nodes held at the start of a corrected point
HOLD_SAMPLES = 3        # the hold at Aitken's limit of the first points (the input unchanged)
SETTLE = 12             # from the release to the first of the windows
SETTLE_AITKEN = 4       # the same after the hold at Aitken's limit of the first points
FIRST_SAMPLES = (24, 36, 48)   # the first corrected point: samples for the extrapolation
SECOND_SAMPLES = (8, 16, 24)   # the next ones: the same, counted from their release
# Each sampled point (the first AITKEN_POINTS of a chain) samples again after its hold at
# Aitken's limit, at these periods from that release, and is held a second time at the new
# limit. With the redrawn filter's slower loop (32 to 40 periods at tt) one round fell short:
# at tt, mismatch sample 1, the first point (40 %, from the bypass, a - b slewing from about
# -11 mV) drifted 52.11 -> 52.84 mV over its 25 periods after the hold, its windows 0.39 % from
# its settled duty; with a second round there (sample 6) it held 54.86 mV, while the next two
# points, with one round, still drifted 0.14 to 0.15 mV (0.07 to 0.15 % left), and the chain's
# later points start from the three.
REFINE_SAMPLES = (8, 16, 24)
CHAIN_NAMES = ("cor_chain",)
# The columns that each run writes (wrdata): uncorrected sp, sn, clk_out, i(vdcc), i(vpa);
# corrected those less i(vpa), then pp, pn, trim_p, trim_n, i(vpa) and the bias block's own
# current (ibias: what vdd gives less what the bias block's other ports sink from it).
RAW_COLUMNS, COR_COLUMNS = 5, 10
BIAS_SUPPLY = ("vdd", "vcp", "vvco", "vcml")   # vdd, then the sources of the ports it sinks
AITKEN_POINTS = 3       # the first three points of a chain are sampled so; the later ones
                        # start from the quadratic through the chain's three last points
RAW_PERIODS = 6
# The windows at a corrected point's end: WINDOWS of COR_PERIODS periods each, one after the
# other (24 periods; two of 10 before the ripple filter's redraw). With the redrawn filter
# (XCd three times larger) the loop settles with a time constant of 13.5 to 16.5 ns at tt and
# ff_cold (32 to 40 periods; make dcc-loop, doc/dcc-loop.md), so a point's windows still
# close in on its settled duty; the point's figure is the limit of its last three windows
# (settled_duty: Aitken's extrapolation, for a first-order settling exact), and the fourth
# window before them shows how far that limit has converged. Four of 6 cost four periods a
# point more than two of 10.
WINDOWS = 4
COR_PERIODS = 6
# The gates (an Error line each, which voids the run; gate()):
# settle_pct_N, how far a corrected point's figure may lie from its settled duty (settled_duty:
# for windows that close in geometrically, with the last within EXTRAPOLATION_LIMIT_PCT of
# their limit, the change of the limit between the last three windows and the three before;
# otherwise how far the last window may lie from it), above SETTLE_LIMIT_PCT: the point has not
# settled, and its figure is not the settled duty to within 1/20 of the row's 1 %. (Before the
# filter's redraw settle_pct was the change between two windows of 10 periods, with a loop time
# constant of about 6 ns at tt, where the later window lay about 1.0 times that change from the
# settled duty; with the redrawn loop's 32 to 40 periods it lies 2.7 to 3.5 times the change
# away, so the change between two windows no longer bounds what is left.)
SETTLE_LIMIT_PCT = 0.05
# A corrected point that fails the settling gate in the sweep is run again on its own
# (rerun_control): from the bypass as the sweep's first point runs (its two rounds of samples
# and holds at Aitken's limit), then RERUN_WINDOWS windows of COR_PERIODS periods, one after the
# other; its figures are those of the first four windows in a row whose settle is no more than
# SETTLE_LIMIT_PCT (first_settled), and when none are the gate's Error stands on the last four. So a point's cost grows only where it has not settled, by a bounded count: a
# rerun is 82 + 6 x 6 = 118 periods (49 ns) of one point. 6 windows of 6 periods, two more than
# the four that a settle needs: with two rounds of samples every rerun seen settled over its
# first four (15 reruns over 18 extracted samples at tt, ss_hot and ff_cold, settle 0.0001 to
# 0.0353 %; `signoff sim signoff/athalf_dcc.toml dcc --samples 6` at each corner).
RERUN_WINDOWS = 6
# hold_leak_max_a, the largest |current| of the hold switch (through vpa, benches/dcc.sp) over
# every measured window, above HOLD_LEAK_LIMIT_A: the switch is not open there and feeds the
# integrating node a. Open, its 10 Gohm passes at most 0.19 nA (1.89 V across, the highest
# supply; in the settled state tens of mV, so pA); closed it passes mA (0.1 ohm). 1 nA is 1/40000
# of the detector pump's 40 uA, and against the pump's open-loop gain (0.377 uA per % of duty
# at tt, doc/failures/dcc-mismatch-attempt-4.md) it would move the corrected duty by about
# 0.003 %, 1/370 of the row's 1 %.
HOLD_LEAK_LIMIT_A = 1e-9
SPEC_LO, SPEC_HI, TOL = 40.0, 60.0, 1.0
# A receiver's threshold off vdd/2 (V): the 50 % point's corrected duty at each (duty_vth_*)
VTH_OFFSETS = (("m50", -0.050), ("m25", -0.025), ("p25", 0.025), ("p50", 0.050))


def label(point):
    text = f"{point:g}"
    return text.replace(".", "p")


def _unique(t, *columns):
    keep = np.concatenate([[True], np.diff(t) > 0])
    return (t[keep],) + tuple(c[keep] for c in columns)


def trim_devices(cells):
    """The ngspice drain-current vectors of dcc_pair's trim pair in CELLS: the devices whose
    gate is errp, and those whose gate is errn (an extracted cell may split one into several
    fingers). NgspiceError when dcc_pair is missing or either gate drives no device."""
    match = re.search(r"^\s*\.subckt\s+dcc_pair\b(.*?)^\s*\.ends", cells, re.M | re.I | re.S)
    if not match:
        raise ngspice.NgspiceError("the netlist holds no dcc_pair")
    body = re.sub(r"\n\s*\+", " ", match[1])
    found = {"errp": [], "errn": []}
    for line in body.split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5].lower()
        if "fet" in model and words[2].lower() in found:
            found[words[2].lower()].append(f"@m.xdcc.xpair.{words[0].lower()}.m{model}[id]")
    for gate, names in found.items():
        if not names:
            raise ngspice.NgspiceError(f"no device of dcc_pair has its gate on {gate}")
    return found["errp"], found["errn"]


def integrator_nodes(cells):
    """dcc_detector's integrating nodes (a, b): the nodes that its two ripple-filter
    resistors (res_high_po) join to errn and errp. NgspiceError when the netlist holds no
    dcc_detector or either resistor is missing or not single."""
    match = re.search(r"^\s*\.subckt\s+dcc_detector\b(.*?)^\s*\.ends", cells, re.M | re.I | re.S)
    if not match:
        raise ngspice.NgspiceError("the netlist holds no dcc_detector")
    body = re.sub(r"\n\s*\+", " ", match[1])
    found = {"errn": set(), "errp": set()}
    for line in body.split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("x"):
            continue
        if not any("res_high_po" in w.lower() for w in words[3:5]):
            continue
        ends = [w.lower() for w in words[1:3]]
        for port in found:
            if port in ends:
                other = ends[1 - ends.index(port)]
                if other != port:
                    found[port].add(other)
    for port, nodes in found.items():
        if len(nodes) != 1:
            raise ngspice.NgspiceError(f"dcc_detector has {len(nodes)} ripple-filter resistors "
                                       f"on {port}, not one")
    return found["errn"].pop(), found["errp"].pop()


def build_deck(header, cells, corner, overrides, control=""):
    missing = [c for c in CELLS if not re.search(rf"^\s*\.subckt\s+{c}\b", cells, re.M | re.I)]
    if missing:
        raise ngspice.NgspiceError(f"the netlist holds no {', '.join(missing)}")
    if not NETLIST.is_file():
        raise ngspice.NgspiceError(f"{NETLIST} is missing")
    trim_p, trim_n = trim_devices(cells)
    node_a, node_b = integrator_nodes(cells)
    lines = BENCH.read_text().split("\n")
    for k, line in enumerate(lines):
        if line.startswith(".save "):
            lines[k] = "* (the control block saves each run's vectors itself)"
        elif line.startswith("spa "):
            lines[k] = line.replace("xdcc.xdet.a", f"xdcc.xdet.{node_a}")
        elif line.startswith("vjmp "):
            lines[k] = line.replace("xdcc.xdet.b", f"xdcc.xdet.{node_b}")
    title, rest = lines[0], "\n".join(lines[1:])
    end = rest.rstrip().rfind("\n.end")
    if end < 0:
        raise ngspice.NgspiceError(f"{BENCH} has no .end")
    params = "\n".join(f".param {k}={v}" for k, v in overrides.items())
    return (f"{title}\n{header}\n{cells}\n.include \"{NETLIST}\"\n"
            f"{rest[:end]}\n{control}{params}\n.end\n")


def chains(points):
    """The corrected run's chains of points: one, every point from the lowest up (a second
    chain from 50 % down, tried, cost more; see the module's docstring). ValueError with
    fewer than four points or points that do not rise."""
    points = [float(p) for p in points]
    if len(points) < AITKEN_POINTS + 1 or any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError("a chain needs four rising points or more")
    return [list(range(len(points)))]


def chain_schedule(order, windows=WINDOWS):
    """One corrected chain's schedule, in periods from the start of its transient: a list
    of dicts (in chain order) with index, end, hold (start, end) or None, samples (for the
    first AITKEN_POINTS points six times for Aitken's extrapolation in two rounds of three,
    the second counted from the first round's hold (REFINE_SAMPLES); else ()), samples_hold
    and refine_hold (the two rounds' holds at their limits, (start, end), or None). Each point
    ends with WINDOWS windows of COR_PERIODS
    periods (WINDOWS in the sweep; a rerun's RERUN_WINDOWS, rerun_control)."""
    if windows < WINDOWS:
        raise ValueError("a point needs four windows or more")
    out, t = [], 0
    for j, k in enumerate(order):
        hold = None if j == 0 else (t, t + HOLD)
        if j == 0:
            samples = FIRST_SAMPLES
        elif j < AITKEN_POINTS:
            samples = tuple(t + HOLD + x for x in SECOND_SAMPLES)
        else:
            samples = ()
        if samples:
            samples_hold = (samples[-1], samples[-1] + HOLD_SAMPLES)
            t = samples_hold[1]
            samples = samples + tuple(t + x for x in REFINE_SAMPLES)      # the second round
            refine_hold = (samples[-1], samples[-1] + HOLD_SAMPLES)
            t = refine_hold[1] + SETTLE_AITKEN
        else:
            samples_hold = refine_hold = None
            t = hold[1] + SETTLE
        t += windows * COR_PERIODS
        out.append(dict(index=k, end=t, hold=hold, samples=samples, samples_hold=samples_hold,
                        refine_hold=refine_hold))
    return out


def schedule(points):
    """(raw, cor): raw a list of (index, end) in periods, in sweep order, for the
    uncorrected run; cor the two corrected chains' schedules (chain_schedule)."""
    raw, t = [], 0
    for k in range(len(points)):
        t += RAW_FIRST if k == 0 else RAW_NEXT
        raw.append((k, t))
    return raw, [chain_schedule(order) for order in chains(points)]


def _pwl(pairs):
    return " ".join(f"{t:.9e} {v:.6g}" for t, v in pairs)


def _steps(values, ends):
    """PWL pairs of a wave that holds values[j] until ends[j] (s) and then steps in 1 ps."""
    pairs = [(0.0, values[0])]
    for j in range(1, len(values)):
        pairs += [(ends[j - 1], values[j - 1]), (ends[j - 1] + 1e-12, values[j])]
    return pairs


def _aitken(name, x):
    """Control lines that set the vector NAME to the limit of the geometric sequence whose
    last three terms are the control variables X (Aitken's extrapolation), or to the last
    term when the three do not close in geometrically."""
    a, b, c = (f"${v}" for v in x)
    return [f"let e1 = {b} - {a}", f"let e2 = {c} - {b}", f"let {name} = {c}",
            "if e1 * e2 gt 0", "  if abs(e2) lt 0.9 * abs(e1)",
            f"    let {name} = {c} - e2 * e2 / (e2 - e1)", "  end", "end"]


def _stops(times, tstop):
    """A stop at each time (s) before TSTOP (each fires once: the time equals it exactly, and
    vmark has a corner there so that a time point falls on it), and vmark's corners. None at
    TSTOP itself: a run paused at its end leaves the next run paused at its start."""
    times = sorted(set(t for t in times if 0 < t < tstop))
    pairs = [(0.0, 0.0)] + [(t, 0.0) for t in times] + [(tstop + 1e-9, 0.0)]
    lines = [f"alter @vmark[pwl] = [ {_pwl(pairs)} ]"]
    lines += [f"stop when time eq {t:.9e}" for t in times]
    return lines


def hold_value(a, b, jump):
    """Control lines, at the stop where a hold starts (a whole period), that set it for the
    value pa - pb at the drive's phase there: r0 (ripple_offset) from the period before, vpa
    at pa - pb - r0 (the period's mean, which the held state stands for) and vjmp's PWL
    (JUMP, jump_source) with r0 in it, so that the state steps to pa - pb just before the
    release."""
    return ripple_offset(a, b) + ["let pd = pa - pb - r0", "alter vpa dc = $&pd", jump]


def ripple_offset(a, b):
    """Control lines, at a stop on a whole period, that set r0 to the state's value there less
    its time-weighted mean over the period before (trapezoid, the period's start interpolated),
    less half the state's change over that period (its drift)."""
    x = lambda i: f"({a}[{i}] - {b}[{i}])"
    return [f"let tp = time[n] - {PERIOD:.12e}", "let m = n",
            "while time[m] gt tp", "  let m = m - 1", "end",
            "let m1 = m + 1", f"let x0 = {x('m')}", f"let x1 = {x('m1')}",
            "let xp = x0 + (x1 - x0) * (tp - time[m]) / (time[m1] - time[m])",
            "let q = (xp + x1) / 2 * (time[m1] - tp)", "let i = m1",
            "while i lt n", "  let i1 = i + 1",
            f"  let q = q + ({x('i')} + {x('i1')}) / 2 * (time[i1] - time[i])",
            "  let i = i1", "end",
            f"let xn = {x('n')}", f"let r0 = xn - q / {PERIOD:.12e} - (xn - xp) / 2",
            "echo dcc ripple offset $&r0"]


def jump_source(chain):
    """vjmp's alter line (control text with $&r0): r0 from 2 ps before each hold's end (the
    hold switch opens 0.5 ps after it) until 2 ps before the next hold's start, 0 elsewhere."""
    pairs = ["0 0"]
    holds = [(PERIOD * sp[0], PERIOD * sp[1]) for c in chain
             for sp in (c["hold"], c["samples_hold"], c["refine_hold"]) if sp]
    holds.sort()
    for k, (t0, t1) in enumerate(holds):
        nxt = holds[k + 1][0] if k + 1 < len(holds) else PERIOD * chain[-1]["end"] + 1e-9
        pairs += [f"{t1 - 3e-12:.9e} 0", f"{t1 - 2e-12:.9e} $&r0", f"{nxt - 2e-12:.9e} $&r0",
                  f"{nxt - 1e-12:.9e} 0"]
    return "alter @vjmp[pwl] = [ " + " ".join(pairs) + " ]"


def input_offsets(amp, points):
    """The DC offset (V) between the legs that sets each nominal input duty of POINTS (%) for
    a sine of amplitude AMP a leg: amp sin(pi (P - 50) / 100)."""
    return [amp * math.sin(math.pi * (p - 50) / 100) for p in points]

def control(points, amp, node_a, node_b, trim_p, trim_n):
    """The .control block: the uncorrected run (en low, the points one after the other, in
    raw_chain.txt), then the two corrected chains of chains() (en rising at T_EN, in
    cor_up.txt and cor_down.txt). At the start of each later point of a chain the
    integrating nodes are held for HOLD periods at the quadratic extrapolation of the
    chain's three previous points' values; the first AITKEN_POINTS points of a chain (the
    first from the bypass, the next from the value the point before ended at) are held
    again, once they have run a while, at Aitken's limit of three samples (difference and
    common mode of the two nodes apart). Returns (text, raw, cor) with the schedules of schedule()."""
    raw, cor = schedule(points)
    vos = input_offsets(amp, points)
    a, b = f"v(xdcc.xdet.{node_a})", f"v(xdcc.xdet.{node_b})"
    lines = [".control"]
    # uncorrected
    ends = [PERIOD * e for _, e in raw]
    lines += [_source("vofp", _steps([vos[k] for k, _ in raw], ends)),
              _source("vofn", _steps([-vos[k] for k, _ in raw], ends)),
              _source("vhold", [(0.0, 0.0), (1.0, 0.0)]),
              "alter @ven[pulse] = [ 0 0 1n 100p 100p 1 2 ]"]
    lines += ["delete all", "save v(sp) v(sn) v(clk_out) i(vdcc) i(vpa)"] + _stops(ends, ends[-1])
    lines.append(f"tran 5p {ends[-1]:.9e} 0 {TMAX:g}")
    for j, (k, _) in enumerate(raw):
        lines.append(f"echo dcc uncorrected point {k} done")
        if j + 1 < len(raw):
            lines.append("resume")
    lines += ["wrdata raw_chain.txt v(sp) v(sn) v(clk_out) i(vdcc) i(vpa)",
              "rusage traniter tranpoints trantime", "delete all", "destroy all"]
    for name, chain in zip(CHAIN_NAMES, cor):
        lines += chain_lines(name, chain, vos, a, b, trim_p, trim_n)
    lines += [".endc", ""]
    return "\n".join(lines), raw, cor


def _source(name, pairs):
    return f"alter @{name}[pwl] = [ {_pwl(pairs)} ]"


def chain_lines(name, chain, vos, a, b, trim_p, trim_n):
    """Control lines of one corrected transient: the points of CHAIN (chain_schedule) one after
    the other, each point k's input offset VOS[k], en rising at T_EN; its vectors written to
    NAME.txt (and the integrating nodes A and B, ngspice expressions, to NAME_hold.txt), then
    ngspice's counts (rusage) and the vectors deleted."""
    lines = []
    read = ["let n = length(time) - 1", f"let va = {a}[n]", f"let vb = {b}[n]"]
    ends = [PERIOD * c["end"] for c in chain]
    hold = [(0.0, 0.0)]
    for c in chain:
        for span in (c["hold"], c["samples_hold"], c["refine_hold"]):
            if span:
                t0, t1 = PERIOD * span[0], PERIOD * span[1]
                hold += [(t0, 0.0), (t0 + 1e-12, 1.0), (t1, 1.0), (t1 + 1e-12, 0.0)]
    hold.append((ends[-1] + 1e-9, 0.0))
    jump = jump_source(chain)
    events = []
    for j, c in enumerate(chain):
        events += [(x, "sample", j, n) for n, x in enumerate(c["samples"])]
        if j + 1 < len(chain):
            events += [(c["end"] - 2 * COR_PERIODS, "late", j, 0),
                       (c["end"] - COR_PERIODS, "late", j, 1), (c["end"], "end", j, None)]
    events.sort(key=lambda e: e[0])
    lines += [_source("vofp", _steps([vos[c["index"]] for c in chain], ends)),
              _source("vofn", _steps([-vos[c["index"]] for c in chain], ends)),
              _source("vhold", hold), _source("vjmp", [(0.0, 0.0), (1.0, 0.0)]),
              "let pe = vdd_en",
              f"alter @ven[pulse] = [ 0 $&pe {T_EN:g} 100p 100p 1 2 ]"]
    lines += ["delete all", f"save v(sp) v(sn) v(clk_out) i(vdcc) v(xdcc.pp) v(xdcc.pn) {a} {b} "
              + " ".join(trim_p + trim_n) + " i(vpa) " + " ".join(f"i({v})" for v in BIAS_SUPPLY)]
    lines += _stops([PERIOD * e[0] for e in events], ends[-1])
    lines.append(f"tran 5p {ends[-1]:.9e} 0 {TMAX:g}")
    for when, what, j, n in events:
        k = chain[j]["index"]
        lines += read
        if what == "sample":
            lines += ["let vd = va - vb", "let vc = (va + vb) / 2",
                      f'set sd{n} = "$&vd"', f'set sc{n} = "$&vc"']
            if n % 3 == 2:                    # a round's third sample: hold at its limit
                lines += _aitken("hd", tuple(f"sd{m}" for m in range(n - 2, n + 1)))
                lines += _aitken("hc", tuple(f"sc{m}" for m in range(n - 2, n + 1)))
                lines += ["let pa = hc + hd / 2", "let pb = hc - hd / 2",
                          *hold_value(a, b, jump)]
        elif what == "late":
            lines += ["let vd = va - vb", "let vc = (va + vb) / 2",
                      f'set ld{n} = "$&vd"', f'set lc{n} = "$&vc"']
        else:
            lines += ["let vd = va - vb", "let vc = (va + vb) / 2",
                      'set ld2 = "$&vd"', 'set lc2 = "$&vc"']
            lines += _aitken("fd", ("ld0", "ld1", "ld2")) + _aitken("fc", ("lc0", "lc1", "lc2"))
            lines += ["let ga = fc + fd / 2", "let gb = fc - fd / 2",
                      f'set fa{k} = "$&ga"', f'set fb{k} = "$&gb"',
                      f"echo dcc corrected point {k} done"]
            if j + 1 < AITKEN_POINTS:
                lines += ["let pa = va", "let pb = vb"]
            else:
                p1, p2, p3 = (chain[j - m]["index"] for m in range(3))
                lines += [f"let pa = 3 * $fa{p1} - 3 * $fa{p2} + $fa{p3}",
                          f"let pb = 3 * $fb{p1} - 3 * $fb{p2} + $fb{p3}"]
            lines += hold_value(a, b, jump)
        lines.append("resume")
    lines.append(f"echo dcc corrected point {chain[-1]['index']} done")
    lines += ["let trim_p = " + " + ".join(f"abs({v})" for v in trim_p),
              "let trim_n = " + " + ".join(f"abs({v})" for v in trim_n),
              "let ibias = -i(vdd) - " + " - ".join(f"i({v})" for v in BIAS_SUPPLY[1:]),
              f"wrdata {name}.txt v(sp) v(sn) v(clk_out) i(vdcc) v(xdcc.pp) v(xdcc.pn) "
              "trim_p trim_n i(vpa) ibias",
              f"wrdata {name}_hold.txt {a} {b}",
              "rusage traniter tranpoints trantime", "delete all", "destroy all"]
    return lines


def split_chains(folder, raw, cor):
    """Cut raw_chain.txt, cor_up.txt and cor_down.txt into one file a point (raw_K.txt,
    cor_K.txt, K the point's place in the sweep), each ending at its point's end: the
    windows that measure() reads, and a little before them."""
    folder = Path(folder)
    files = [("raw_chain", "raw", [(k, e) for k, e in raw], RAW_COLUMNS, RAW_PERIODS + 2)]
    for name, chain in zip(CHAIN_NAMES, cor):
        files.append((name, "cor", [(c["index"], c["end"]) for c in chain], COR_COLUMNS,
                      WINDOWS * COR_PERIODS + 2))
    for source, kind, spans, columns, before in files:
        cut(folder / f"{source}.txt", columns, [(folder / f"{kind}_{k}.txt", end * PERIOD)
                                                for k, end in spans], before)


def cut(source, columns, spans, before):
    """Write, for each (path, t1) of SPANS, the rows of the wrdata file SOURCE (COLUMNS
    vectors) from BEFORE periods before t1 (s) to t1. NgspiceError when a span holds fewer
    than 50 samples."""
    t, cols = ngspice.read_wrdata(source, columns)
    data = np.column_stack([x for c in cols for x in (t, c)])
    for path, t1 in spans:
        keep = (t >= t1 - before * PERIOD - 1e-15) & (t <= t1 + 1e-15)
        if np.count_nonzero(keep) < 50:
            raise ngspice.NgspiceError(f"{Path(source).name} holds too few samples before {t1:g} s")
        np.savetxt(path, data[keep])


def rerun_control(indices, vos, node_a, node_b, trim_p, trim_n):
    """The .control block that runs each point of INDICES (places in the sweep, VOS their
    input offsets by place) again on its own: a corrected transient from the bypass with the
    schedule of a chain's first point and RERUN_WINDOWS windows (chain_schedule), written to
    rerun_K.txt; NODE_A and NODE_B the detector's integrating nodes (integrator_nodes).
    Returns (text, {K: the point's schedule dict})."""
    if not indices:
        raise ValueError("no point to run again")
    a, b = f"v(xdcc.xdet.{node_a})", f"v(xdcc.xdet.{node_b})"
    lines, schedules = [".control"], {}
    for k in indices:
        (point,) = chain_schedule([k], RERUN_WINDOWS)
        schedules[k] = point
        lines += chain_lines(f"rerun_{k}", [point], vos, a, b, trim_p, trim_n)
    return "\n".join(lines + [".endc", ""]), schedules


def window_ends(end, windows=RERUN_WINDOWS, period=1.0):
    """The ends of a point's last WINDOWS windows of COR_PERIODS, in time order, the last at
    END: in periods, or in seconds with PERIOD the drive's period."""
    return [end - (windows - 1 - w) * COR_PERIODS * period for w in range(windows)]


def window_duties(t, clk, level, ends):
    """The duty of CLK in each window of COR_PERIODS periods ending at ENDS (s), as measure()
    takes a corrected window: clock_duty from COR_PERIODS + 1/2 periods before the end."""
    t, clk = _unique(np.asarray(t, dtype=float), np.asarray(clk, dtype=float))
    out = []
    for t1 in ends:
        m = t <= t1 + 1e-15
        out.append(clock_duty(t[m], clk[m], level, t1 - (COR_PERIODS + 0.5) * PERIOD))
    return out


STEP_ZERO_PCT = 1e-9    # a step between windows below this (%) is rounding: a step of zero
# The farthest (%) that a point's settled duty is taken beyond its last window by extrapolation
# (settled_duty): a quarter of the row's 1 %, where the loop is small-signal (at tt about 1 mV
# of a - b, 0.25 % of duty a mV: the sweep's points start from their predicted state within
# some 0.2 mV). Farther out the last window itself must lie within SETTLE_LIMIT_PCT.
EXTRAPOLATION_LIMIT_PCT = 0.25


def _limit(w1, w2, w3):
    """(limit, remaining, closing) of three window duties (%): steps e1 = w2 - w1, e2 = w3 - w2
    (a step under STEP_ZERO_PCT is zero).
      closing in (e1 e2 > 0, |e2| < 0.9 |e1|): a first-order settling; its limit, Aitken's
          w3 - e2^2 / (e2 - e1), remaining |limit - w3|, closing True
      drifting one way no faster than that (e1 e2 > 0, |e2| >= 0.9 |e1|): w3, 9 |e2| (what is
          left at a ratio of 0.9 a window, the slowest the limit is taken at), False
      otherwise (a step of zero, or steps of opposite sign: ripple or ringing): w3, the larger
          |step|, False"""
    e1, e2 = (0.0 if abs(e) < STEP_ZERO_PCT else e for e in (w2 - w1, w3 - w2))
    if e1 * e2 > 0 and abs(e2) < 0.9 * abs(e1):
        limit = w3 - e2 * e2 / (e2 - e1)
        return limit, abs(limit - w3), True
    if e1 * e2 > 0:
        return w3, 9 * abs(e2), False
    return w3, max(abs(e1), abs(e2)), False


def settled_duty(duties):
    """(duty, settle) from the last four window duties (%) of DUTIES, oldest first. The limit of
    the last three (_limit) is the duty. settle, how far that duty may lie from the point's
    settled one: when the last three close in geometrically and the last window lies within
    EXTRAPOLATION_LIMIT_PCT of their limit, the change of the limit from the three windows
    before (for a first-order settling none: what is left is the extrapolation's own error);
    otherwise how far the last window may lie from it (_limit's remaining). ValueError with
    fewer than four duties or one that is not finite."""
    duties = [float(d) for d in duties]
    if len(duties) < 4 or not all(math.isfinite(d) for d in duties):
        raise ValueError("four finite window duties or more are needed")
    before, _, _ = _limit(*duties[-4:-1])
    duty, remaining, closing = _limit(*duties[-3:])
    if closing and remaining <= EXTRAPOLATION_LIMIT_PCT:
        return duty, abs(duty - before)
    return duty, remaining


def first_settled(duties, limit=SETTLE_LIMIT_PCT):
    """(i, duty, settle): the first window i (from the fourth on) whose settled_duty over
    windows i - 3 to i has a settle of no more than LIMIT (%); when no window does, the last
    window's. ValueError as settled_duty's."""
    duties = [float(d) for d in duties]
    if len(duties) < 4:
        raise ValueError("four finite window duties or more are needed")
    for i in range(3, len(duties)):
        duty, settle = settled_duty(duties[i - 3:i + 1])
        if settle <= limit:
            return i, duty, settle
    return (len(duties) - 1, *settled_duty(duties))


def rerun(folder, header, cells, corner, overrides, points, found, vos, nodes, trims):
    """Run every point of FOUND that failed the settling gate again (rerun_control), cut each
    rerun at the first window whose four windows' settle is no more than SETTLE_LIMIT_PCT
    (first_settled; else at its last) into cor_K.txt for measure(), and return ({K:
    (windows run, settle)}, the counts of ngspice's rusage)."""
    indices = [k for k, f in enumerate(found) if f["settle"] > SETTLE_LIMIT_PCT]
    if not indices:
        return {}, None
    text, schedules = rerun_control(indices, vos, *nodes, *trims)
    deck = build_deck(header, cells, corner, overrides, text)
    done = []

    def report(line):
        match = re.match(r"dcc corrected point (\d+) done", line)
        if match:
            done.append(int(match[1]))
            vcobench.progress(f"# phase: rerun of the {points[int(match[1])]:g} % point done "
                              f"({len(done)} of {len(indices)})")

    _, log = ngspice.run_streaming(deck, folder, "dcc_rerun", r"^dcc corrected point", report)
    if sorted(done) != sorted(indices):
        raise ngspice.NgspiceError(f"the rerun finished {len(done)} of {len(indices)} points")
    counts = ngspice.rusage_counts(log)
    if len(counts) != len(indices):
        raise ngspice.NgspiceError(f"the rerun's log holds {len(counts)} rusage reports, not "
                                   f"{len(indices)}")
    out = {}
    for k in indices:
        ends = [PERIOD * e for e in window_ends(schedules[k]["end"])]
        source = Path(folder) / f"rerun_{k}.txt"
        t, cols = ngspice.read_wrdata(source, COR_COLUMNS)
        duties = [100 * d for d in window_duties(t, cols[2], corner.vdd / 2, ends)]
        i, _, remaining = first_settled(duties)
        cut(source, COR_COLUMNS, [(Path(folder) / f"cor_{k}.txt", ends[i])],
            WINDOWS * COR_PERIODS + 2)
        out[k] = (i + 1, remaining)
    return out, counts[-1]


def clock_duty(t, v, level, t_from):
    """Duty of clk_out after t_from: the mean over whole periods (athalf.waves.duty). A
    clock with fewer than two rising edges in the window (stuck at a rail, or with one runt
    edge where the corrector has run out of range) is the share of the window's time that
    it spends above LEVEL, so 1 (0) for one stuck high (low) all through; that share is
    taken only when nine tenths of the window's samples lie farther than a fifth of LEVEL
    from it, so that a signal parked near the threshold still raises WaveError."""
    try:
        return waves.duty(t, v, level, t_from=t_from)
    except waves.WaveError:
        t, v = waves._arrays(t, v)
        inside = t >= t_from
        tw, window = t[inside], v[inside]
        if window.size <= 10:
            raise
        if waves.crossings(tw, window, level, "rise").size >= 2:
            raise                                  # edges there, but not a clock's
        if np.mean(np.abs(window - level) > 0.2 * level) < 0.9:
            raise
        high = (window > level).astype(float)
        return float(np.trapezoid(high, tw) / (tw[-1] - tw[0]))


def threshold_shift(mid, low, high):
    """The larger of |LOW - MID| and |HIGH - MID| (the duty at the level below and above the
    middle one against the duty there). ValueError when a value is not finite."""
    if not all(math.isfinite(x) for x in (mid, low, high)):
        raise ValueError(f"a duty at a threshold is not finite: {mid}, {low}, {high}")
    return max(abs(low - mid), abs(high - mid))


def threshold_duties(t, clk, vdd, t_from):
    """The duty_vth_* figures (%) of clk_out after t_from: its duty at crossings of vdd/2
    plus each of VTH_OFFSETS, over the same whole periods as at vdd/2
    (athalf.waves.duty_at_levels), and duty_vth_shift_50mv_pct, the larger change from the
    duty at vdd/2 at -50 and +50 mV. WaveError when clk_out does not cross one of the levels
    at each of its edges."""
    offsets = [dv for _, dv in VTH_OFFSETS]
    mid, *duties = waves.duty_at_levels(t, clk, vdd / 2, [0.0] + offsets, t_from)
    out = {f"duty_vth_{name}_pct": 100 * d for (name, _), d in zip(VTH_OFFSETS, duties)}
    at = dict(zip(offsets, duties))
    out["duty_vth_shift_50mv_pct"] = 100 * threshold_shift(mid, at[-0.050], at[0.050])
    return out


def measure(folder, vdd, npts, vth_point=None):
    """Duty figures of every point from the wrdata files of the loop; the point of index
    VTH_POINT also gets its corrected window's threshold_duties (key "vth"). Each point's
    dict: inp, raw (%, or a string that says why the uncorrected output is not a clock), out
    (%, settled_duty of the last WINDOWS windows), last_window (%), settle (%, what
    settled_duty leaves), current (A, the chain's
    supply, last window), bias (A, the bias block's own from vdd, last window), ripple and
    cycle_worst (%: the per-cycle duty's peak-to-peak over the last window and its largest
    |duty - 50 %| over the WINDOWS windows), hold_leak (A: the largest |current| of the hold
    switch over the uncorrected window and the corrected ones), split, slope."""
    level = vdd / 2
    found = []
    for k in range(npts):
        t, (sp, sn, clk, _, ihr) = ngspice.read_wrdata(Path(folder) / f"raw_{k}.txt", RAW_COLUMNS)
        t, clk, ihr = _unique(t, clk, ihr)
        raw_from = t[-1] - (RAW_PERIODS + 0.5) * PERIOD
        try:
            raw = 100 * clock_duty(t, clk, level, raw_from)
        except waves.WaveError as err:      # the uncorrected chain gives no clock here
            raw = f"not a clock ({err})"
        leak_raw = float(np.max(np.abs(ihr[t >= raw_from])))
        t, (sp, sn, clk, idd, pp, pn, ip, iq, ihc, ib) = ngspice.read_wrdata(
            Path(folder) / f"cor_{k}.txt", COR_COLUMNS)
        t, sp, sn, clk, idd, pp, pn, ip, iq, ihc, ib = _unique(
            t, sp, sn, clk, idd, pp, pn, ip, iq, ihc, ib)
        start = t[-1] - (COR_PERIODS + 0.5) * PERIOD
        earlier = t[-1] - (WINDOWS * COR_PERIODS + 0.5) * PERIOD
        duty_in = waves.differential_duty(t, sp, sn, t_from=start)
        ends = window_ends(t[-1], WINDOWS, PERIOD)
        duties = window_duties(t, clk, level, ends)
        out, remaining = settled_duty([100 * d for d in duties])
        if waves.crossings(t[t >= earlier], clk[t >= earlier], level, "rise").size >= 2:
            per = waves.cycle_duties(t, clk, level, earlier, PERIOD)
            last = waves.cycle_duties(t, clk, level, start, PERIOD)
            ripple = float(last.max() - last.min())
            worst = waves.worst_cycle_error(per)
        else:                                 # no whole period: stuck, every cycle its mean's
            ripple = 0.0
            worst = max(abs(d - 0.5) for d in duties)
        m = t >= start
        span = t[m][-1] - t[m][0]
        current = -np.trapezoid(idd[m], t[m]) / span
        bias = np.trapezoid(ib[m], t[m]) / span
        leak = max(leak_raw, float(np.max(np.abs(ihc[t >= earlier]))))
        found.append(dict(inp=100 * duty_in, raw=raw, out=out, last_window=100 * duties[-1],
                          settle=remaining, current=current, bias=bias,
                          ripple=100 * ripple, cycle_worst=100 * worst, hold_leak=leak,
                          split=current_split(t[m], ip[m], iq[m]),
                          slope=crossing_slope(t, pn - pp, start)))
        if k == vth_point:
            found[-1]["vth"] = threshold_duties(t, clk, vdd, start)
    return found


def gate(points, found, settle_limit=SETTLE_LIMIT_PCT, leak_limit=HOLD_LEAK_LIMIT_A):
    """The Error lines of the bench's gates, one for each corrected point whose settle exceeds
    SETTLE_LIMIT (%) and one for each point whose hold switch passed more than LEAK_LIMIT (A)
    in a measured window; none when every point passes. Unequal lengths, or a settle or leak
    that is missing or not finite, raise ValueError (an unmeasured point never passes)."""
    points = [float(p) for p in points]
    if len(points) != len(found) or not found:
        raise ValueError(f"{len(points)} points but {len(found)} measured points")
    lines = []
    for p, f in zip(points, found):
        settle, leak = f.get("settle"), f.get("hold_leak")
        if settle is None or leak is None or not (math.isfinite(settle) and math.isfinite(leak)):
            raise ValueError(f"the {p:g} % point has no finite settle or hold leak")
        if settle > settle_limit:
            lines.append(f"Error: the corrected point at {p:g} % input has not settled: its two "
                         f"windows' duties differ by {settle:.4f} %, over {settle_limit:g} %")
        if abs(leak) > leak_limit:
            lines.append(f"Error: the hold switch passed {leak:.3g} A in a measured window of the "
                         f"{p:g} % point, over {leak_limit:g} A: it is not open there")
    return lines


def current_split(t, i_p, i_n):
    """The share (%) of the trim pair's current in the errp device: 100 mean(i_p) /
    (mean(i_p) + mean(i_n)), the means over time. A current that is not finite, a
    negative mean (a device conducting backwards) or a total of zero raise ValueError."""
    t = np.asarray(t, dtype=float)
    i_p = np.asarray(i_p, dtype=float)
    i_n = np.asarray(i_n, dtype=float)
    if t.size < 2 or t.shape != i_p.shape or t.shape != i_n.shape:
        raise ValueError("the split needs two samples or more of time and both currents")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(i_p)) and np.all(np.isfinite(i_n))):
        raise ValueError("a trim current or its time is not finite")
    span = t[-1] - t[0]
    if not span > 0:
        raise ValueError("the split's window has no length")
    a = np.trapezoid(i_p, t) / span
    b = np.trapezoid(i_n, t) / span
    if a < 0 or b < 0 or a + b <= 0:
        raise ValueError(f"the trim currents' means {a:.3g} and {b:.3g} A are not a split")
    return float(100 * a / (a + b))


def crossing_slope(t, d, t_from):
    """Mean |dd/dt| (V/s) of D at its zero crossings after t_from, rising and falling
    edges weighted alike (the mean of each edge's mean). At each crossing a cubic through
    the four samples around it (two on each side) gives the slope at the crossing itself:
    a secant of the two straddling samples would be off by up to a few % where the
    crossing sits high on a sine. Fewer than two crossings of each edge raise WaveError."""
    t, d = waves._arrays(t, d)
    above = d >= 0
    k_all = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for edge in ("rise", "fall"):
        k = k_all[above[k_all + 1]] if edge == "rise" else k_all[~above[k_all + 1]]
        k = k[(t[k] >= t_from) & (k >= 1) & (k + 2 < t.size)]
        if k.size < 2:
            raise waves.WaveError(f"fewer than two {edge} crossings of 0 after {t_from:g} s")
        slopes = []
        for j in k:
            tc = t[j] - d[j] * (t[j + 1] - t[j]) / (d[j + 1] - d[j])
            h = t[j + 1] - t[j]
            x = (t[j - 1:j + 3] - tc) / h
            c = np.polyfit(x, d[j - 1:j + 3], 3)
            slopes.append(abs(c[2]) / h)          # derivative of the cubic at x = 0
        out.append(np.mean(slopes))
    return float(np.mean(out))


def slope_ratios(points, found):
    """Each point's crossing slope over that of the 50 % point. ValueError when there is no
    50 % point, the lengths differ, or a slope is not finite or the 50 % one not positive."""
    points = [float(p) for p in points]
    if len(points) != len(found):
        raise ValueError(f"{len(points)} points but {len(found)} measured points")
    if 50.0 not in points:
        raise ValueError("the sweep has no 50 % point")
    slopes = [f["slope"] for f in found]
    if not all(math.isfinite(x) for x in slopes):
        raise ValueError("a crossing slope is not finite")
    ref = slopes[points.index(50.0)]
    if not ref > 0:
        raise ValueError(f"the 50 % point's crossing slope {ref} is not positive")
    return [x / ref for x in slopes]


def steer90(points, found, level=90.0):
    """The measured input duty (%) at which the split reaches LEVEL % to one side, going
    outward from the 50 % point, on the low and the high side: (low, low_extrapolated,
    high, high_extrapolated). On each side the split's target is LEVEL when the side's
    last point lies above the 50 % point's split, else 100 - LEVEL. Interpolated between
    the two points that bracket the first crossing; if the sweep ends first, extrapolated
    linearly from the side's last two points. ValueError on unequal lengths, unsorted
    points, no 50 % point, a value that is not finite, a side with fewer than two points
    beyond 50 %, or a side whose last two points do not move towards the target."""
    points = [float(p) for p in points]
    if len(points) != len(found):
        raise ValueError(f"{len(points)} points but {len(found)} measured points")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError("the points must rise")
    if 50.0 not in points:
        raise ValueError("the sweep has no 50 % point")
    x = [f["inp"] for f in found]
    y = [f["split"] for f in found]
    if not all(math.isfinite(v) for v in x + y):
        raise ValueError("an input duty or a split is not finite")
    mid = points.index(50.0)
    result = []
    for side in (range(mid, -1, -1), range(mid, len(points))):
        side = list(side)
        if len(side) < 3:
            raise ValueError("a side of the sweep has fewer than two points beyond 50 %")
        target = level if y[side[-1]] > y[mid] else 100.0 - level
        sign = 1.0 if target > 50 else -1.0
        hit = None
        for a, b in zip(side, side[1:]):
            if sign * (y[b] - target) >= 0 > sign * (y[a] - target):
                hit = x[a] + (target - y[a]) * (x[b] - x[a]) / (y[b] - y[a])
                break
        if sign * (y[mid] - target) >= 0:
            hit = x[mid]                    # already steered at 50 %
        extrapolated = hit is None
        if extrapolated:
            a, b = side[-2], side[-1]
            if not sign * (y[b] - y[a]) > 0:
                raise ValueError("the split does not move towards 90 % at the sweep's end")
            hit = x[b] + (target - y[b]) * (x[b] - x[a]) / (y[b] - y[a])
        result += [float(hit), extrapolated]
    return tuple(result)


def summary(points, found):
    """duty_error_pct, range_low_pct, range_high_pct, settle_pct and the 50 % point's current.

    POINTS are the nominal input duties (%), rising; FOUND holds one dict of
    measure() for each. Unequal lengths, unsorted points or a value that is
    not finite raise ValueError rather than give a figure.
    """
    points = [float(p) for p in points]
    if len(points) != len(found):
        raise ValueError(f"{len(points)} points but {len(found)} measured points")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError("the points must rise")
    for f in found:
        for key in ("inp", "out", "settle", "current"):
            if not math.isfinite(f[key]):
                raise ValueError(f"a measured {key} is not finite: {f[key]}")
    inside = [f for p, f in zip(points, found) if SPEC_LO <= p <= SPEC_HI]
    if not inside:
        raise ValueError("no point between 40 and 60 %")
    error = max(abs(f["out"] - 50) for f in inside)
    settle = max(f["settle"] for f in inside)
    middle = min(range(len(points)), key=lambda k: abs(points[k] - 50))
    if abs(points[middle] - 50) > 1e-9:
        raise ValueError("the sweep has no 50 % point")
    ok = [abs(f["out"] - 50) <= TOL for f in found]
    low = high = found[middle]["inp"]
    if ok[middle]:
        k = middle
        while k - 1 >= 0 and ok[k - 1]:
            k -= 1
        low = found[k]["inp"]
        k = middle
        while k + 1 < len(found) and ok[k + 1]:
            k += 1
        high = found[k]["inp"]
    return error, low, high, settle, found[middle]["current"]


def range_notes(found, low, high):
    """The '#' lines that say what range_low_pct and range_high_pct are: the sweep's own ends
    when no point leaves 50 +-1 % on that side."""
    notes = []
    ends = (("range_low_pct", low, found[0]["inp"], "lowest"),
            ("range_high_pct", high, found[-1]["inp"], "highest"))
    for name, value, end, word in ends:
        if value == end:
            notes.append(f"# {name} = {value:.3f} is the sweep's own {word} point: every point "
                         "on that side is corrected to 50 +-1 %, so it does not show where "
                         "correction runs out (steer90_* and the split_pct and slope_ratio "
                         "columns do)")
        else:
            notes.append(f"# {name} = {value:.3f}: the next point outward leaves 50 +-1 %")
    return notes


def worst_inside(points, found, key):
    """The largest FOUND[KEY] over nominal inputs 40 to 60 % (the row's). Unequal lengths, no
    point between 40 and 60 % or a value that is not finite raise ValueError."""
    points = [float(p) for p in points]
    if len(points) != len(found):
        raise ValueError(f"{len(points)} points but {len(found)} measured points")
    inside = [f[key] for p, f in zip(points, found) if SPEC_LO <= p <= SPEC_HI]
    if not inside:
        raise ValueError("no point between 40 and 60 %")
    for r in inside:
        if not math.isfinite(r):
            raise ValueError(f"a measured {key} is not finite: {r}")
    return max(inside)


def ripple_summary(points, found):
    """The largest per-cycle duty ripple (peak-to-peak, %) over nominal inputs 40 to 60 %
    (worst_inside: unequal lengths, no point inside or a ripple not finite raise ValueError)."""
    return worst_inside(points, found, "ripple")


def main(folder, argv=()):
    row_only = "--row" in argv
    unknown = [a for a in argv if a != "--row"]
    if unknown:
        raise ValueError(f"unknown argument {unknown[0]!r} (only --row)")
    points = ROW_POINTS if row_only else POINTS
    corner = corners.current()
    amp, vcm = TANK.get(corner.stand_in, TANK["tt"])
    header = ngspice.header_text(corner, os.environ.get("SIGNOFF_SEED") or None)
    cells = ngspice.netlist_text()
    overrides = dict(amp=amp, vcm=vcm, rsrc=RSRC, fclk=F_CLK)
    trim_p, trim_n = trim_devices(cells)
    node_a, node_b = integrator_nodes(cells)
    text, raw, cor = control(points, amp, node_a, node_b, trim_p, trim_n)
    deck = build_deck(header, cells, corner, overrides, text)
    folder = Path(folder)
    for old in (list(folder.glob("raw_*.txt")) + list(folder.glob("cor_*.txt"))
                + list(folder.glob("rerun_*.txt"))):
        old.unlink()
    done = {"uncorrected": [], "corrected": []}

    def report(line):
        match = re.match(r"dcc (uncorrected|corrected) point (\d+) done", line)
        if match:
            done[match[1]].append(int(match[2]))
            vcobench.progress(f"# phase: {match[1]} point {points[int(match[2])]:g} % done "
                              f"({len(done[match[1]])} of {len(points)})")

    _, log = ngspice.run_streaming(deck, folder, "dcc", r"^dcc (uncorrected|corrected) point",
                                    report)
    for kind, got in done.items():
        if sorted(got) != list(range(len(points))):
            raise ngspice.NgspiceError(f"the {kind} run finished {len(got)} of {len(points)} points")
    counts = ngspice.rusage_counts(log)
    if len(counts) != 1 + len(cor):
        raise ngspice.NgspiceError(f"the log holds {len(counts)} rusage reports, not {1 + len(cor)}")
    print(f"# ngspice counts (cumulative over the runs): {counts[-1][0]} iterations, "
          f"{counts[-1][1]} time points, {counts[-1][2]:.1f} s of transient analysis")
    split_chains(folder, raw, cor)
    found = measure(folder, corner.vdd, len(points), vth_point=points.index(50.0))
    vos = input_offsets(amp, points)
    reruns, rerun_counts = rerun(folder, header, cells, corner, overrides, points, found, vos,
                                 (node_a, node_b), (trim_p, trim_n))
    if reruns:
        print(f"# rerun: {len(reruns)} point(s) unsettled in the sweep ran again on their own, "
              f"from the bypass, up to {RERUN_WINDOWS} windows of {COR_PERIODS} periods; ngspice "
              f"counts of the rerun: {rerun_counts[0]} iterations, {rerun_counts[1]} time points, "
              f"{rerun_counts[2]:.1f} s of transient analysis")
        for k, (windows, remaining) in sorted(reruns.items()):
            print(f"# rerun of the {points[k]:g} % point: settle {found[k]['settle']:.4f} % in "
                  f"the sweep; {remaining:.4f} % over the rerun's windows {windows - 3} to "
                  f"{windows} of {RERUN_WINDOWS}")
        found = measure(folder, corner.vdd, len(points), vth_point=points.index(50.0))
    print(f"dcc_reruns = {len(reruns)}")
    print(f"tank_amp_v = {amp}")
    print(f"tank_cm_v = {vcm}")
    print("bias_real = 1")
    ratios = slope_ratios(points, found)
    print("# in_pct: input duty; raw_pct / out_pct: output duty uncorrected / corrected;"
          " split_pct: share of the trim current in the errp device (50 balanced);"
          " slope_ratio: the comparator input's crossing slope over that at 50 % input")
    for p, f, r in zip(points, found, ratios):
        print(f"in_pct_{label(p)} = {f['inp']:.3f}")
        if isinstance(f["raw"], str):
            print(f"# raw_pct_{label(p)}: the uncorrected chain's output is {f['raw']}; the "
                  "corrected point is measured all the same")
        else:
            print(f"raw_pct_{label(p)} = {f['raw']:.3f}")
        print(f"out_pct_{label(p)} = {f['out']:.3f}")
        print(f"split_pct_{label(p)} = {f['split']:.2f}")
        print(f"slope_ratio_{label(p)} = {r:.4f}")
    print(f"slope_50_v_per_ns = {found[points.index(50.0)]['slope'] * 1e-9:.4f}")
    print("# duty_vth_*: the 50 % point's corrected duty of clk_out at crossings of vdd/2 -50, "
          "-25, +25 and +50 mV (a receiver whose threshold is off by that), over the same periods "
          "as out_pct_50; duty_vth_shift_50mv_pct: the larger |duty at vdd/2 +-50 mV - out_pct_50|")
    for name, value in found[points.index(50.0)]["vth"].items():
        print(f"{name} = {value:.3f}")
    error, low, high, settle, current = summary(points, found)
    print(f"duty_error_pct = {error:.3f}")
    if row_only:
        print("# --row: the row's inputs 40 to 60 % only; where correction runs out "
              "(range_*, steer90_*) needs the 35 to 70 % sweep of the bench without --row")
    else:
        print(f"range_low_pct = {low:.3f}")
        print(f"range_high_pct = {high:.3f}")
        for line in range_notes(found, low, high):
            print(line)
        s_low, x_low, s_high, x_high = steer90(points, found)
        print(f"steer90_low_pct = {s_low:.2f}")
        print(f"steer90_high_pct = {s_high:.2f}")
        print(f"steer90_low_extrapolated = {int(x_low)}")
        print(f"steer90_high_extrapolated = {int(x_high)}")
        for name, value, extrapolated in (("steer90_low_pct", s_low, x_low),
                                          ("steer90_high_pct", s_high, x_high)):
            if extrapolated:
                print(f"# {name} = {value:.2f} is extrapolated beyond the sweep from its last "
                      "two points (a nearer bound: the split grows ever more slowly as the pair "
                      "saturates)")
    print(f"settle_pct = {settle:.4f}")
    print(f"dcc_current_ma = {current * 1e3:.3f}")
    print(f"duty_ripple_pct = {ripple_summary(points, found):.3f}")
    print(f"# out_pct_N: the settled duty from the point's last {WINDOWS} windows of "
          f"{COR_PERIODS} periods; settle_pct_N: how far it may lie from the settled duty (an "
          f"Error over {SETTLE_LIMIT_PCT:g} %); cycle_duty_worst_pct_N: the largest |duty - 50| "
          f"of a single period over the {WINDOWS} windows ({WINDOWS * COR_PERIODS} periods)")
    for p, f in zip(points, found):
        print(f"settle_pct_{label(p)} = {f['settle']:.4f}")
        print(f"cycle_duty_worst_pct_{label(p)} = {f['cycle_worst']:.3f}")
    print(f"cycle_duty_worst_pct = {worst_inside(points, found, 'cycle_worst'):.3f}")
    print("# hold_leak_max_a: the largest |current| of the hold switch over every measured "
          f"window, every point (an Error over {HOLD_LEAK_LIMIT_A:g} A)")
    print(f"hold_leak_max_a = {max(abs(f['hold_leak']) for f in found):.3e}")
    middle = found[points.index(50.0)]
    print("# dcc_power_uw: the chain's supply (pair, comparator, detector, driver into 200 fF; "
          "one source, vdcc) at the 50 % point over its last window, times vdd; bias_power_uw: "
          "the bias block's own current from vdd (less what its other ports sink), times vdd")
    print(f"dcc_power_uw = {middle['current'] * corner.vdd * 1e6:.1f}")
    print(f"bias_power_uw = {middle['bias'] * corner.vdd * 1e6:.1f}")
    errors = gate(points, found)
    for line in errors:
        print(line)
    return 1 if errors else 0
