"""Bench `loop`: the whole athalf netlist on transistors, closed and locking.

Phases (each announced by a `# phase:` line as it starts; each one's wall seconds and the
CPU seconds of the ngspice runs that ended in it follow as a `# cost:` comment):
1. Block parameters (athalf.blockparams, the parts LOOP_PARTS, at this corner, one ngspice
   run at a time): the model's figures, with the reduced oscillator table (table "lock":
   the codes that the search counts at the park voltage, the search's band at every vctrl
   point, on the transistor oscillator in the loop's condition; the other bands' rows are
   stated stand-ins, blockparams' docstring). They pick the band, place the closed
   loop's start (below), and run the model. The parts that this bench's model runs leave
   idle (the bias's start-up, the corrector's loop, the lock sampler's thresholds) are not
   measured: their parameters are the printed stand-ins IDLE_STAND_INS.
2. Band search, as the start-up logic ends it: athalf.search.search (the logic's own
   rule) on the 16 codes' frequencies at the park voltage from those runs
   (search_band; nearest_band beside it, and each one's error at park).
3. Operating point: the whole macro's op for that code, continued from 27 C
   (class Start).
   Band check: one open-loop run of the whole macro with hold high (vctrl
   parked) at that code (park_f_ghz); a run more than BAND_CHECK off the
   table falls back to the search by parked runs (a binary search over the
   four bits, then the nearer neighbour); a band that the table did not measure
   at every vctrl point gets the block parameters again with table "loop" (the
   search's band and its neighbours), which must measure it fully.
4. Closed loop: that band code, the default pump trim, vctrl and C1 preset
   near lock, the tail gate preset at its running level (the presets of vtune
   and of the bank's off bits' nodes are there, VTUNE_SHARES and PRESET_BANK,
   and left off: see below), a reference with a phase error
   against the divider's first edge; trap at a step of 1/50 of the oscillator
   period or less. The run is
   one ngspice session in pipe mode, advanced in segments of SEGMENT reference
   cycles from FIRST_CHECK, NEAR_SEGMENT after a check that came near
   (near_settled): it stops once settled (the last 2 x 20 offsets within
   SETTLE_PTP peak to peak, their two 20-cycle rest offsets, each mean less
   its own cycles' C1 pull (rest_offset), within SETTLE_DRIFT of each other,
   and C1's pull within SETTLE_PULL), else at the cap of
   CAP_CYCLES reference cycles, and a loop at its cap unsettled is an error of
   the bench (a line starting `Error`, after the figures). Each check reads
   only its last CHECK_READ cycles (Session.recent). Only the
   vectors that the figures use are saved (.save in benches/loop.sp). The
   session's ngspice counts (rusage: Newton iterations, time points) and CPU
   seconds are printed at the step and at the end.
5. Reference step (the comparison of the row model_agreement): once the loop has
   settled (or at the cap), the reference's frequency steps by REF_STEP_HZ (+1 MHz,
   +12 MHz at the output), phase-continuous (step_reference), and STEP_CYCLES more
   cycles run. The model (models/athalf_model.spice, parameters from this run's block
   measurements) runs the same step from rest at its own lock (MODEL_STEP_AT cycles
   first). The lock's figures come from the run before the step.
6. As a diagnostic, the model from the transistors' state at hold release
   (model_start): the start-up's own frequency and phase step, on which the
   oscillator's start-up drifts sit (doc/failures/loop-model-comparison.md).
Phases 1 to 3 are `prepare`, the start `place_start`, phase 4 `closed_loop` and the lock's
figures `lock_figures`: the runs outside CI use them as they are (athalf.acquire: the loop
closed from the park voltage; athalf.spurpackage: the closed loop through a package model;
athalf.droop: the settled loop's supply stepped down, closed_loop's AFTER).

The run from hold release is a frequency step and a phase step: vctrl and C1
are preset so that at the first fb edge C1 stands where the model's table
(blockparams, measured in this run at this corner) puts the oscillator
step_aim_mhz off 2.40 GHz, and the reference is placed PHASE_ERROR ahead of the
feedback. The offset is the one that, with that phase error, the loop equations
(measured Icp, Kvco, R, C1, C2) settle soonest: fb lagging asks the pump for
charge, and an oscillator that starts slow needs that charge on C1 anyway, so
that the loop equations hardly excite C1's slow settling (the zero at fc/4).
The varactors move charge onto vctrl as the oscillation grows (the push: C2 about
110 mV above C1 at the first fb edge at tt, read from a short run of the closed
deck with its reference held back). vtune can start below vctrl by that charge
over the varactors' capacitance (vtune_preset), so that the charge stays on the
varactors, taking back the share of the push (VTUNE_SHARES) whose start the loop
equations settle soonest: the push helps a start with fb lagging (at tt 74 cycles
with all of it, 91 without). The tail gate starts below its operating point by its
kick, and the bank's off bits' nodes can (PRESET_BANK), so that the oscillator does
not drift under the loop as they relax (on the oscillator's own deck at tt, band 7,
vctrl held at 0.80 V: from 20 to 290 ns it rose 1.3 MHz with no preset, 0.03 MHz
with the tail gate, bank and vtune presets). Both presets are left off: what keeps
the transistors from settling as the loop equations say is the start's own error,
the table's offset from the closed deck's oscillator (1.1 to 1.5 MHz at tt), and with
the presets the loop took 150 cycles at tt, not 120
(doc/failures/loop-start-off-its-plan.md). From the parked voltage, 2 to 25 MHz off, the transistors took 210
to more than 320 reference cycles to settle; with the push and the tail gate
alone 90 to 120 (doc/failures/loop-slow-settling.md, loop-settle-at-a-turn.md). From
the park voltage with the tail gate preset and the push kept, as athalf.acquire closes it
(`make acquire` at 2c87b40, tt, every block schematic), +8.45 MHz off by the table: 180.
Runs at tt (`/usr/bin/time -v signoff sim signoff/athalf.toml loop --corner tt`, schematic
with the drawn corrector's extraction, the 8-core machine shared with other runs, so wall
and CPU seconds are both inflated): at f950fd9 (full table, tail gate preset, 60 cycles
after the step) 3238 s CPU, 57.5 minutes of wall time, settled at 120 cycles; at 374b5d1
(reduced table, vtune and bank presets, 48 cycles after the step) 3275 s CPU, 56.1 minutes,
settled at 150 cycles: the closed loop to the step 2159 s of ngspice CPU, 363593 Newton
iterations and 95268 time points (635 a reference cycle), the 48 cycles after it 611 s,
118816 iterations and 31006 time points; model_error_pct 5.094 and 5.314 % (the reduced
table moves the model's own response by at most 0.26 % of the step; cutting the first
run's record at 48 or 45 cycles after the step leaves its 5.094 %: the error peaks 17.5
cycles after the step, the overshoot at 38.3). At a2247f7 (the bank presets alone, the
push kept) the loop settled at 150 cycles too, and the bench ended on a time point written
twice ("time must rise strictly", now dropped: rising); its lock figures, read again from
its record with the fix: lock_wander_ps 0.373, static_phase_error_ps 12.81, ref_spur_dbc
-95.0, power_mw 14.10, f_lock_ppm -1.9, step_fit_bw_mhz 4.10, step_fit_pm_deg 61.6.
At 8ab9cc6 (both presets off, as now) the loop settled at 110 cycles (plan_cycles 88).
At fd91ca7 (the rest offset's test, SETTLE_PULL 3 ps; `/usr/bin/time -v signoff sim
signoff/athalf.toml loop --corner tt`, the machine shared) the loop settled at 80 cycles, as
the study below says, where the clean-clone CI run at 958135c (the same start: vctrl and C1
at 0.8026 V, plan_cycles 88) settled at 110: the closed loop to the step 1136 s of ngspice
CPU, 194450 Newton iterations and 50997 time points, against 1636 s, 267066 and 70030; the
48 cycles after the step 665 s against 653 s; the phases' ngspice CPU (`# cost:` lines) 2441 s
against 2949 s (2486 s of user and system time for the whole bench, /usr/bin/time), 41.7
minutes of wall time against 52.8.
static_phase_error_ps 12.00 (raw 13.32, rest_drift_ps -0.39) against 12.95, lock_wander_ps
0.374 against 0.394, ref_spur_dbc -91.26 against -92.60, power_mw 14.106 against 14.104,
f_lock_ppm -2.73 against -2.85, kvco_mhz_per_v 200.19 against 200.63, model_error_pct 5.278
against 5.322, step_fit_bw_mhz 4.0950 against 4.0954, step_fit_pm_deg 61.606 against 61.606.
At d2c80a0 (the row's figure the larger of the two sizes; `signoff sim signoff/athalf.toml
loop --corner tt`, schematic with the drawn corrector's extraction, the machine shared, 28.4
minutes of wall time) the loop settled at 90 cycles (plan_cycles 75): static_phase_error_ps
13.488, the plain mean's size (rest_offset_ps -11.920, c1_pull_ps -1.568), lock_wander_ps
0.755, ref_spur_dbc -89.72, power_mw 14.105, f_lock_ppm -7.19, model_error_pct 5.110,
step_fit_bw_mhz 4.098, step_fit_pm_deg 61.61; the closed loop to the step 954.7 s of ngspice
CPU, 218590 Newton iterations and 57334 time points.
step_mhz is the response's measured size: the largest deviation of the output
frequency (over AVERAGE feedback periods) from its final value.

Figures (the last 20 reference cycles unless said; all from this run's
transistors, schematic with estimated wire loads):
  lock_wander_ps         peak to peak of the feedback edge's offset from the
                         reference edge
  static_phase_error_ps  the row's figure (static_phase_error): the larger of two
                         sizes, printed beside it: static_phase_error_raw_ps, the
                         absolute mean offset, and the size of rest_offset_ps, the
                         mean offset less C1's pull over the same cycles
                         (rest_offset; the study below); mean_offset_ps that mean,
                         signed, fb minus ref (positive: feedback lags). Why the
                         larger: in the clean-clone CI run at 18ee159 (`signoff
                         run`, schematic with the drawn corrector's extraction) the
                         rest offsets were 11.92 / 18.01 / 9.64 ps at tt / ss_hot /
                         ff_cold against plain means of 13.49 / 19.26 / 9.47 ps; at
                         ff_cold C1's pull was crossing zero at the stop (+0.17 ps
                         while the offset moved -0.34 ps over the last 10 cycles),
                         and exponentials fitted to the offsets' tail there gave
                         -10.2 to -12.1 ps, not -9.64. Until a run settled to a
                         pull under 0.5 ps shows which is right, the row takes the
                         worse: 13.49 / 19.26 / 9.64 ps on that run's figures
                         (worked from them here, not rerun)
  offset_drift_ps        mean offset of the last 20 cycles less that of the
                         20 before them; rest_drift_ps the same of the rest
                         offsets (the settling test's)
  ref_spur_dbc           clk_out's edges over a whole number of reference
                         cycles (waves.spur_dbc)
  spur_floor_dbc         the same measurement of an ideal clock at the locked
                         frequency, with clk_out's edge slope, on this run's
                         own time points: the floor of linear interpolation
                         on the simulator's grid
  sideband_NNNm_dbc      clk_out's edges' sidebands at each multiple of
                         200 MHz to 1.2 GHz (waves.sidebands), with the edge
                         error's amplitude (edge_NNNm_fs) and the floor of
                         the same measurement on the ideal clock
  vctrl_ripple_mv        peak to peak of vctrl (the pump and filter node)
  vtune_ripple_mv        peak to peak of the varactors' node behind the
                         oscillator's tuning-line resistor (blocks/vco.spice)
  vctrl_200m_mv, vtune_200m_mv  peak of the 200 MHz component of each
  kvco_mhz_per_v         the oscillator's gain in this run: the slope of the
                         output frequency over each feedback period against
                         the varactor node's mean over it, fitted over the
                         closed loop's whole transient
  spur_fm_dbc            the reference spur that narrow-band FM by
                         vtune_200m_mv predicts, 20 log10(Kvco Vm / (2 f_ref))
  power_mw               vdd times the mean supply current
  lock_time_ns           the last time that the offset left a band of 10 ps
                         about its final mean
  ref_step_mhz, step_mhz the reference's step and the output's (N times it)
  step_final_mhz         the transistors' output frequency change at the run's end (the
                         last LAST/2 averages), model_step_final_mhz the model's
  step_peak_offset_ps    the largest fb - ref edge offset after the step (linear range)
  model_error_pct        the largest difference between the transistors' and the
                         model's responses to the reference step (output frequency over
                         AVERAGE feedback periods, less its value before the step, timed
                         from the step's first reference edge), in % of step_mhz
  model_error_release_pct  the same comparison of the run from hold release, the model
                         from the transistors' very voltages (a diagnostic), in % of
                         release_step_mhz (that response's largest deviation from its
                         final frequency)
  model_shift_mv         the model table's 2.40 GHz voltage less the transistors' locked vctrl
  tail_gate_kick_mv      the oscillator's tail gate's start-up kick (the closed deck's
                         first 11 ns, no preset); tail_gate_start_mv its level after the
                         kick, with the preset, less its operating point
  c1_pull_ps             the mean offset that C1's charging still asks of the pump over
                         the last LAST cycles (c1_pull): the offset's distance from rest
  cycles_run             reference cycles that the closed loop ran
  settled                1 if it stopped by the settling test, 0 at the cap (then
                         the bench prints an Error line after its figures)
  f_lock_ppm             the output frequency at lock (12 over fb's mean period over the
                         last LAST cycles before the step) off 2.40 GHz; more than
                         F_LOCK_PPM either way is an Error of the bench
  search_band, nearest_band  the logic's search's band and the nearest at the park
                         voltage (search_band_err_mhz, nearest_band_err_mhz: their
                         frequencies there less 2.40 GHz; search_cal_ok)
  step_fit_bw_mhz, step_fit_pm_deg  the -3 dB bandwidth and phase margin of the loop
                         equations (this run's Icp, Kvco, R, C1, C2) whose gain (Icp Kvco
                         scaled by step_fit_gain) and delay fit the transistors' response
                         to the reference step (step_fit; misfit step_fit_rms_pct);
                         model_step_fit_* the same fit of the model's response;
                         loop_bw_mhz, loop_pm_deg the loop equations' own, unfitted
  push_free_mv           the push of the start without the vtune preset (first dry run);
                         vtune_preset_full_mv the preset that takes all of it back,
                         vtune_share the share taken, vtune_preset_mv vtune's preset less
                         vctrl's; push_mv, c1_start_mv C2's push above C1 and C1's rise at
                         the first fb edge as run
  bank_kick_mv, bank_start_mv  the preset bank nodes' (node_presets) largest start-up
                         kick without presets, and their largest distance after it from
                         their operating point with them
  plan_cycles            the loop equations' cycles to settle from the start as run
                         (start_df_mhz: where C1 puts the oscillator at the first fb edge)
  closed_loop_iterations, closed_loop_timepoints  ngspice's transient Newton iterations
                         and time points up to the step; step_iterations, step_timepoints
                         after it
  pok_share, pok_ok      the lock sampler's output pok read where fb falls (mid-cycle,
                         where the logic samples it on fb200's falling edge) at each of the
                         last LAST cycles before the step: the share high (above vdd/2), and
                         1 when all are (pok_figures); a locked loop (settled, within
                         F_LOCK_PPM) with pok_ok 0 is an Error of the bench
  tau_lag_ps, tau_lead_ps  the sampler's thresholds from the block parameters (blockparams
                         part "sampler", on the transistor PFD), which the model's twin takes
  sampler_mosfets, macro_mosfets  the MOSFETs of lock_sampler and of the whole macro in the
                         deck's cells (mosfets): the closed loop evaluates each at every time
                         point

Stopping on the rest offset (SETTLE_PULL 3 ps, the drift of the rest offsets; before, C1's
pull within 1 ps and the drift of the plain means), studied offline on the closed-loop
records (loop.dat, to the reference step) of the clean-clone CI run at 958135c
(`signoff run`, tt, ss_hot, ff_cold, schematic with the drawn corrector's extraction),
which settled by the earlier test at 110, 150 and 140 cycles. At each check (every 10
cycles from 60) the rest offset less the one at that settling, ps:
  tt       60 +0.46, 70 +0.17, 80 +0.035, 90 to 110 within 0.001
  ss_hot   60 +0.45, 70 +0.19, 80 -0.04, 90 -0.02, 100 +0.11, 110 +0.16, 120 +0.12,
           130 +0.05, 140 +0.01
  ff_cold  60 +2.0, 70 +1.3, 80 +0.96, 90 +0.71, 100 +0.42, 110 +0.17, 120 +0.04, 130 0.00
(ff_cold's offset moves by more than its pull up to cycle 110: its rest offsets' drift,
-0.54 ps at cycle 110, holds it to 120). The new test settles those records at 80, 130 and
120 cycles (tt: the rest drift -0.43 ps at 80, -1.10 at 70; ss_hot: the 40 offsets' 3.3 ps
peak to peak at 120, 2.4 at 130; ff_cold: the rest drift -0.38 ps at 120). There the rest
offset's size (then the row's figure; now the larger of it and the plain mean's) reads 12.00, 18.01 and 9.63 ps against 12.95, 18.84 and
9.81 ps that the run reported (the plain mean, C1's pull of -0.92, -0.78 and -0.14 ps still
in it); the other lock figures, read from the same records over the 20 cycles before each
earlier stop (analyse), against the run's: lock_wander_ps 0.37 / 0.73 / 0.69 against 0.39 /
0.43 / 0.19, ref_spur_dbc -91.3 / -87.4 / -95.1 against -92.6 / -88.9 / -94.4, power_mw
within 0.002 mW, vctrl_final_v within 0.1 mV, kvco_mhz_per_v 200.19 / 152.16 / 232.82
against 200.63 / 152.21 / 232.84, f_lock_ppm -2.7 / -6.5 / +7.0 against -2.8 / -3.1 / +1.0,
lock_time_ns unchanged. The reference step is in frequency, which C1's remaining charge
hardly moves: the lock run's own record from each earlier stop on (20 to 30 cycles, as if
stepped there) deviates from its frequency before by at most 0.07, 0.14 and 0.15 % of the
12 MHz step, and that deviation added to the run's step response moves model_error_pct by
+0.05, +0.001 and +0.15 % of the step, step_fit_bw_mhz by at most 0.003 MHz and
step_fit_pm_deg by at most 0.004 deg (the added record is zero past its own span).

The window after the step (STEP_CYCLES), read offline from the same three records: cut at
24, 30, 36, 40 and 44 cycles after the step, model_error_pct stays what 48 give (5.322, 4.972,
8.451 %: its peak lies 15.5, 17.5 and 13.5 cycles after the step); step_fit_bw_mhz moves by
+0.05, +0.03 and +0.10 MHz at most (4.147, 3.656, 4.247 against 4.095, 3.630, 4.146) and
step_fit_pm_deg by 0.15 deg at most; step_final_mhz, the response at the window's end, falls
from 14.29 / 13.85 / 14.78 to 12.77 / 11.92 / 13.27 MHz at 30 cycles, before the overshoot's
peak (38.3, 46.3 and 39.3 cycles). The window is left at 48.

The time step (STEP, 1/50 of the oscillator period), run outside the bench on a slice of the
closed deck (the clean-clone CI run's loop deck at tt, from hold release to 30 ns, `rusage
all`, the machine shared with this bench's own run): at 8.333 ps 3782 time points (65
rejected), 14295 Newton iterations, 101.5 s of user time; at 10 ps 3247 (95), 12651, 98.0 s;
at 12.5 ps 2688 (105), 10771, 87.1 s. The output ran 0.97 and 3.2 MHz lower over 10 to 20 ns
at 10 and 12.5 ps (vtune 0.8 and 2.0 mV higher), the trapezoidal rule's (w h)^2 / 12 (1.4
and 3.9 MHz over 8.333 ps): several times the 0.25 MHz within which the start must lie of
its plan (doc/failures/loop-start-off-its-plan.md), and the block parameters' table is
measured at STEP. STEP is left at 8.333 ps.

What sets the static phase error: the PFD compares ref and fb where each
crosses its own switching point, not at vdd/2. The reference edge is the
bench's 50 ps ramp through 50 ohm; the feedback edge from div3_cmos through
its wire load rises in 109 to 145 ps (corner dependent). A gate that switches
at a level other than vdd/2 sees the slower edge late by about (its level -
vdd/2) over the edge's slope, so the measured vdd/2 offset at lock is the
difference of the two edges' delays to the PFD's thresholds, plus what the
pump's up/down mismatch and its charge at zero offset need the loop to
offset (blocks/cp.spice: -0.3 to -1.1 fC at zero offset, a few ps at an
Icp of about 100 uA). Its sign: positive means that feedback lags.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import corners, ngspice, waves

F_REF = 200e6
N_DIV = 12
F_OUT = F_REF * N_DIV
CAP_CYCLES = 320            # hard cap of the closed loop: 1.6 us
LAST = 20                   # cycles judged at the end
SETTLE_PTP = 3e-12          # settled: the last 2 x LAST offsets within 3 ps peak to peak ...
SETTLE_DRIFT = 0.5e-12      # ... and their two LAST-cycle rest offsets (rest_offset) within 0.5 ps
SETTLE_PULL = 3e-12         # ... and C1's charging current asks for no more than 3 ps of offset
PLAN_PULL = 1e-12           # the loop equations' plan of the start: C1's pull within 1 ps and
                            # the offsets' own means within SETTLE_DRIFT (the start as placed
                            # before the rest offset: plan_start, linear_settle_cycles)
FIRST_CHECK = 60            # reference cycles before the first check of settling
SEGMENT = 10                # reference cycles between checks ...
NEAR_SEGMENT = 5            # ... and after a check that came near (near_settled)
NEAR = 2.0                  # near: the offsets within NEAR x SETTLE_PTP peak to peak, their rest
                            # drift within NEAR x SETTLE_DRIFT, and C1's pull within SETTLE_PULL
CHECK_READ = 42             # reference cycles that each check reads: 2 x LAST offsets and a margin
SLICE = (100e-9, 130e-9)    # the closed loop's 30 ns slice whose wall time is printed
STEP = 1 / (F_OUT * 50)     # 8.33 ps: 1/50 of the oscillator period
PARK_V = 0.85               # vctrl that hold parks (doc/blocks.md)
TANK_CM = 1.0               # tank common mode (blocks/vco.spice: 0.97 to 1.10 V)
DEFAULT_TRIM = 4            # pump trim code 100
PHASE_ERROR = 200e-12       # the closed loop starts with feedback lagging by this
BAND_CHECK = 15e6           # a parked run this far off the table's frequency: search by parked runs
AVERAGE = 3                 # feedback periods averaged for the output frequency
REF_STEP_HZ = 1e6           # the comparison's reference step after lock: +1 MHz (+12 MHz out)
STEP_CYCLES = 48            # reference cycles run after the step: the model error's peak (13.5
                            # to 17.5 cycles after it) and the overshoot (38 to 46) are past
STEP_FIT_RMS = 10.0         # %: the loop equations must fit a step response this well, rms
F_LOCK_PPM = 20.0           # ppm: the output at lock may lie this far from 2.40 GHz
MODEL_STEP_AT = 160         # the model's cycles at rest before its step (as the model bench)
TEDGE = 50e-12              # the reference's edges (benches/loop.sp, tedge)
GATE_STILL = 0.1e-3         # V: a tail gate that moves less adds no term to the gain fit
KICK_WINDOW = 3e-9          # the tail gate's level after its start-up kick: the dry run's last 3 ns
HARMONICS = range(1, 7)     # sidebands at 200 MHz to 1.2 GHz
VTUNE = "xdut.xvco.vtune"   # the varactors' node inside the oscillator
TAIL_GATE = "xdut.xvco.ng"  # the oscillator's filtered tail gate (kvco_fit's second term)
LOOP_VECTORS = ("v(ref)", "v(xdut.fb)", "v(clk_out)", "v(xdut.vctrl)", "i(vsupply)", f"v({VTUNE})",
                "v(xdut.xlf.mid)", f"v({TAIL_GATE})", "v(pok)")
BANK_NODES = tuple(f"xdut.xbank.{n}{k}" for k in range(4) for n in ("a", "c", "bb"))
# The presets of vtune and of the bank's off bits' nodes, measured at tt and left off: the
# start's error is the table's offset from the closed deck's oscillator (1.1 to 1.5 MHz at
# tt), and the presets, which remove the oscillator's own drifts, made the start farther off
# its plan, not nearer (150 and more cycles against 120: doc/failures/loop-start-off-its-plan.md).
VTUNE_SHARES = (0.0,)       # shares of the push that the vtune preset may take back (0, 0.5, 1 tried)
PRESET_BANK = False         # preset the bank's off bits' nodes (node_presets)
REPLAN_REDO = 3e-3          # V: a start planned again this far off gets a dry run of its own
NODE_STILL = 1e-3           # V: an off bit's node kicked less than this is left to the operating point
# blockparams.measure's parts here: what the band search (the park voltage, the codes at it),
# the start and the loop equations (the band's table, Kvco, Icp, the filter) and the model's
# loop (the divider's delays, the PFD's reset) read. The bias's start-up, the corrector's loop
# and the lock sampler's thresholds are left out: in this bench's model runs (model_run,
# model_step_run) the bias is on from t = 0 (behaviour.run_model's m_tbias), and the
# corrector's and the sampler's twins drive clk_out's duty and pok alone, which feed nothing
# back into the loop that the comparison reads (fb's edges); their parameters are the
# stand-ins IDLE_STAND_INS, printed as such. Measured, they took about 42 s of the block
# parameters' 206 s at tt in the clean-clone CI run at 4d721bd; with table "lock" the
# neighbours' outer points (about 38 s there) go too. `signoff sim signoff/athalf.toml loop
# --corner tt` with these parts (the 8-core machine shared, load average about 3): block
# parameters 75.7 s of wall time; the same band, start, 85 cycles to settle and every
# transistor figure as that CI run's to the printed digits (static_phase_error_ps 19.1433,
# ref_spur_dbc -92.0552, power_mw 14.1316, step_fit_bw_mhz 4.10643 against 4.10644);
# model_error_pct 4.94572 against 4.93863 and model_shift_mv 6.71716 against 6.71756 (the
# model's table row of the band through the same three points, the idle stand-ins).
LOOP_PARTS = ("vco", "filter", "pump", "park", "divider")
LOOP_TABLE = "lock"         # the search's band alone at the outer vctrl points (blockparams)
LOOP_TABLE_WIDE = "loop"    # ... and its neighbours, when the band check moves to one
# The model's parameters of those idle parts: the clean-clone CI run at 4d721bd's model bench
# at tt (its printed figures), not measured here.
IDLE_STAND_INS = {"bias_start_s": 0.536595e-6, "dcc_c_f": 1.09352e-12, "dcc_gdet_a": 41.3234e-6,
                  "dcc_d0": 0.491543, "dcc_k_per_v": 3.97467, "dcc_draw": 0.468312,
                  "tau_lag_s": 64.5e-12, "tau_lead_s": 67.5e-12}


def phase(name):
    print(f"# phase: {name}", flush=True)


def prefix(corner):
    """Title, the corner's models and the cells, and the levels above."""
    root = corners.ROOT
    parts = [
        "* athalf loop bench: models, cells and levels",
        ngspice.header_text(corner),
        ngspice.netlist_text(),
        (root / "models/coil.spice").read_text(),
        (root / "netlists/fbdiv.spice").read_text(),
        (root / "netlists/dcc.spice").read_text(),
        (root / "netlists/athalf.spice").read_text(),
    ]
    return "\n".join(parts)


def deck(name, body_prefix, params):
    """A bench deck of benches/NAME.sp with the prefix put after its title line and
    PARAMS as .param lines after the deck's own defaults (the last .param wins),
    ahead of its .control block."""
    text = (corners.ROOT / "benches" / f"{name}.sp").read_text()
    title, rest = text.split("\n", 1)
    lines = "\n".join(f".param {k}={v}" for k, v in params.items()) + "\n"
    mark = rest.index("\n.control") + 1 if "\n.control" in rest else rest.rindex("\n.end") + 1
    return f"{title}\n{body_prefix}\n{rest[:mark]}{lines}{rest[mark:]}"


def without_control(text):
    """A deck with its .control ... .endc block taken out (the session sends the commands)."""
    out = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?", "", text)
    if re.search(r"(?im)^\.control\b", out):
        raise ngspice.NgspiceError("the deck's .control block has no .endc")
    return out


class Session:
    """One ngspice in pipe mode (-p): a deck sourced once, its transient advanced by
    `stop when time > T` and resume, its vectors written on demand.

    Every reply is read up to an echoed mark, so each command has finished before
    the next is sent. The log is kept and checked, as athalf.ngspice.run checks a
    batch log: any error line raises NgspiceError. No limit in seconds: the deck's
    own stop time and the caller's stop times set the run's length.
    """

    MARK = "@@athalf-done@@"

    def __init__(self, folder, name, text):
        if not shutil.which("ngspice"):
            raise ngspice.NgspiceError("ngspice is not on PATH")
        self.folder, self.name = Path(folder), name
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / f"{name}.sp").write_text(without_control(text))
        env = dict(os.environ, OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
        env.setdefault("SPICE_USERINIT_DIR", str(ngspice._spiceinit(self.folder)))
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, text=True, bufsize=1,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT)
        self.log, self.started, self.time = [], False, 0.0
        self.plot, self.marks = None, []
        self.command(f"source {name}.sp")

    def command(self, *lines):
        for line in lines:
            self.proc.stdin.write(line + "\n")
        self.proc.stdin.write(f"echo {self.MARK}\n")
        self.proc.stdin.flush()
        reply = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.close(check=False)
                raise ngspice.NgspiceError(f"{self.name}: ngspice ended: {''.join(reply)[-300:]}")
            if line.strip() == self.MARK:
                break
            reply.append(line)
        text = "".join(reply)
        self.log.append(text)
        (self.folder / f"{self.name}.log").write_text("".join(self.log))
        errors = [m.group(0) for m in ngspice._ERROR.finditer(text)]
        if errors:
            bad = [x for x in text.split("\n") if ngspice._ERROR.search(x)][:3]
            self.close(check=False)
            raise ngspice.NgspiceError(f"{self.name}: {' | '.join(bad)}")
        return text

    def advance(self, t_stop):
        """Run the transient on to the first time point past T_STOP."""
        if t_stop <= self.time:
            raise ngspice.NgspiceError(f"{self.name}: stop time {t_stop:g} is not past {self.time:g}")
        self.command("delete all", f"stop when time > {t_stop:.9g}", "resume" if self.started else "run")
        self.started, self.time = True, t_stop
        if self.plot is None:
            self.plot = self._echo("$curplot")
        self.marks.append((t_stop, self._count()))

    def _echo(self, what):
        text = self.command(f"echo athalf-echo {what}")
        found = re.findall(r"(?m)^athalf-echo (\S+)\s*$", text)
        if not found:
            raise ngspice.NgspiceError(f"{self.name}: no answer to echo {what}")
        return found[-1]

    def _count(self):
        """The number of time points of the transient so far."""
        text = self.command("let athalf_n = length(time)", "print athalf_n")
        found = re.findall(rf"(?m)^athalf_n\s*=\s*({ngspice.NUMBER})\s*$", text)
        if not found:
            raise ngspice.NgspiceError(f"{self.name}: the run's length was not printed")
        return int(round(float(found[-1])))

    def recent(self, names, t_from, file):
        """NAMES from the last stop at or before T_FROM on (from the run's start when no stop
        lies there), written with wrdata to FILE and read back: the vectors of the running
        transient, sliced in a plot of their own (setscale to the slice's time), so that a
        check reads its last cycles and not the whole record."""
        if self.plot is None:
            raise ngspice.NgspiceError(f"{self.name}: no transient has run")
        before = [n for t, n in self.marks if t <= t_from]
        lo = max(before[-1] - 1, 0) if before else 0
        plot = self.plot
        self.command("setplot new")
        scratch = self._echo("$curplot")
        end = f"length({plot}.time)-1"
        lines = [f"let athalf_t = {plot}.time[{lo},{end}]"]
        lines += [f"let athalf_{k} = {plot}.{name}[{lo},{end}]" for k, name in enumerate(names)]
        lines += ["setscale athalf_t", f"wrdata {file} " + " ".join(f"athalf_{k}" for k in range(len(names))),
                  f"setplot {plot}", f"destroy {scratch}"]
        self.command(*lines)
        return rising(*ngspice.read_wrdata(self.folder / file, len(names)))

    def cost(self):
        """The run's cost so far: ngspice's own counts (rusage: Newton iterations of the
        transient, its time points accepted and rejected) and the process's CPU seconds
        (its user and system time, /proc)."""
        text = self.command("rusage all")
        counts = {}
        for key, label in (("iterations", "Transient iterations"), ("timepoints", "Transient timepoints"),
                           ("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints")):
            found = re.findall(rf"(?m)^{label}\s*=\s*({ngspice.NUMBER})", text)
            if not found:
                raise ngspice.NgspiceError(f"{self.name}: rusage printed no {label}")
            counts[key] = int(float(found[-1]))
        counts["cpu_s"] = process_cpu_s(self.proc.pid)
        return counts

    def vectors(self, names, file):
        """Write NAMES with wrdata to FILE in the run folder and read them back (a repeated
        time point dropped: rising)."""
        self.command(f"wrdata {file} {' '.join(names)}")
        return rising(*ngspice.read_wrdata(self.folder / file, len(names)))

    def close(self, check=True):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            rest = self.proc.stdout.read()
            self.log.append(rest)
            self.proc.wait()
        (self.folder / f"{self.name}.log").write_text("".join(self.log))
        if check and self.proc.returncode != 0:
            raise ngspice.NgspiceError(f"{self.name}: ngspice exit {self.proc.returncode}")


def rising(t, columns):
    """Time points T and their COLUMNS with every point dropped whose time does not rise
    past the one before it (ngspice can write a time point twice where a stop meets a
    breakpoint: once, at 1.00023 us, at the end of a loop run at tt)."""
    t = np.asarray(t, dtype=float)
    keep = np.concatenate([[True], np.diff(t) > 0]) if t.size else np.zeros(0, bool)
    return t[keep], [np.asarray(c)[keep] for c in columns]


def process_cpu_s(pid):
    """User and system CPU seconds of the running process PID (/proc/PID/stat)."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError as error:
        raise ngspice.NgspiceError(f"no CPU time for process {pid}: {error}") from error
    fields = stat[stat.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


class Costs:
    """Each phase's wall seconds and the CPU seconds of the ngspice runs that ended in it
    (the children's rusage), printed as `# cost:` lines when the next phase starts:
    comments, no figures (both move with the machine's load)."""

    def __init__(self):
        self.name, self.wall, self.cpu = None, 0.0, 0.0

    @staticmethod
    def _children():
        import resource
        use = resource.getrusage(resource.RUSAGE_CHILDREN)
        return use.ru_utime + use.ru_stime

    def phase(self, name):
        self.close()
        phase(name)
        self.name, self.wall, self.cpu = name, time.perf_counter(), self._children()

    def close(self):
        if self.name is not None:
            print(f"# cost: {self.name}: {time.perf_counter() - self.wall:.1f} s wall, "
                  f"{self._children() - self.cpu:.1f} s CPU of the ngspice runs that ended in it",
                  flush=True)
        self.name = None


def _op_nodes(folder, text, name):
    _, log = ngspice.run(text, folder, name, strict=False)
    nodes = [(m[1], m[2]) for m in re.finditer(rf"(?m)^([a-z][\w.]*) = ({ngspice.NUMBER})$", log)]
    if len(nodes) < 50:
        raise ngspice.NgspiceError(f"the operating point of {name} gave {len(nodes)} node voltages")
    return "\n".join(f".nodeset v({node})={value}" for node, value in nodes)


class Start:
    """The operating point of each band code, found once, as .nodeset lines.

    From the default guess, ngspice's Newton solve of the whole macro fails
    (at -40 C every stepping method fails) and passes through iterates that
    the varactor model rejects (an out-of-range cosh). So the solution is
    continued: an op at 27 C (from the first code's 27 C solution, once there
    is one), then from it an op at the corner's own temperature. These runs
    only find the solution; the runs that make figures start from it and
    must be clean.
    """

    def __init__(self, folder, body, vdd):
        self.folder, self.body, self.vdd = folder, body, vdd
        self.room, self.found = "", {}

    def __call__(self, band):
        if band not in self.found:
            params = {"vdd": self.vdd, "band": band, "tstop": "15n", "tmax": f"{STEP:.4g}", "tankcm": TANK_CM}
            text = deck("loop_open", self.body, params)
            text = text[:text.index(".control")]
            text = re.sub(r"(?im)^\.save\b.*$", "", text)      # op prints every node
            tail = ".control\nop\nprint all\n.endc\n.end\n"
            room = _op_nodes(self.folder, text + self.room + "\n.temp 27\n" + tail, f"guess27_b{band}")
            self.room = self.room or room
            self.found[band] = _op_nodes(self.folder, text + room + "\n" + tail, f"guess_b{band}")
        return self.found[band]


def parked_frequency(folder, body, vdd, band, start):
    params = {"vdd": vdd, "band": band, "tstop": "15n", "tmax": f"{STEP:.4g}", "tankcm": TANK_CM}
    ngspice.run(deck("loop_open", body + "\n" + start(band), params), folder, f"open_b{band}")
    t, (vp, vn, _, fb) = ngspice.read_wrdata(folder / "open.dat", 4)
    return waves.frequency(t, vp - vn, 0.0, t_from=7e-9), waves.crossings(t, fb, vdd / 2, "rise")


def choose_band(folder, body, vdd, start):
    """Binary search for the code whose parked frequency is nearest F_OUT (higher code, lower f)."""
    seen, edges = {}, {}

    def f(code):
        if code not in seen:
            seen[code], edges[code] = parked_frequency(folder, body, vdd, code, start)
            print(f"park_f_b{code}_ghz = {seen[code] / 1e9:.5f}", flush=True)
        return seen[code]

    code = 0
    for bit in (8, 4, 2, 1):
        if f(code + bit) >= F_OUT:      # still above 2.40 GHz: keep the bit, go lower
            code += bit
    # code is the highest code whose frequency is still at or above F_OUT (or 0).
    near = [c for c in (code, code + 1) if 0 <= c <= 15]
    best = min(near, key=lambda c: abs(f(c) - F_OUT))
    return best, edges[best]


def table_park_frequency(measured, band):
    """The block parameters' frequency (Hz) of BAND at the measured park voltage
    (blockparams band_f_park_hz: on the quadratic through the band's measured points, or
    its stated stand-in for a band that the reduced table measured at the park voltage
    only)."""
    f_park = np.asarray(measured["band_f_park_hz"], dtype=float)
    if f_park.shape != (16,):
        raise waves.WaveError(f"the park-voltage frequencies are {f_park.shape}, not 16 codes")
    return float(f_park[band])


def search_band(measured):
    """The band that the logic's search ends on (athalf.search.search, the logic's own rule)
    on the block parameters' frequencies of the 16 codes at the park voltage (band_f_park_hz,
    from the transistor oscillator in the loop's condition, this bench's own runs). Prints
    search_band, nearest_band (athalf.search.nearest) and each one's frequency error at the
    park voltage (MHz), whether the search's calibration succeeds (search_cal_ok), and the
    park frequencies of the search's band and its neighbours."""
    from . import search
    f_park = np.asarray(measured["band_f_park_hz"], dtype=float)
    found = search.search(f_park)
    near = search.nearest(f_park)
    if int(measured["band_lock"]) != found.code:
        raise waves.WaveError(f"the block parameters' lock band {measured['band_lock']} is not the "
                              f"search's {found.code}")
    print(f"search_band = {found.code}")
    print(f"nearest_band = {near}")
    print(f"search_band_err_mhz = {(f_park[found.code] - F_OUT) / 1e6:.6g}")
    print(f"nearest_band_err_mhz = {(f_park[near] - F_OUT) / 1e6:.6g}")
    print(f"search_cal_ok = {int(found.cal_ok)}")
    for c in (found.code - 1, found.code, found.code + 1):
        if 0 <= c <= 15:
            print(f"table_park_f_b{c}_ghz = {f_park[c] / 1e9:.6g}", flush=True)
    return found.code


def reference_delay(fb_edges, error=PHASE_ERROR, earliest=1e-9):
    """The delay of the first reference edge that puts it ERROR ahead of a feedback edge.

    FB_EDGES are the closed-loop deck's own first feedback edges
    (closed_deck_fb_edges); the reference's first rising edge is placed ERROR
    before the first of them that leaves room, so that the loop starts with
    that phase error (feedback lagging). The phase error that the run starts
    with is measured and printed as first_offset_ps. (Placed against the
    parked run's edges, as before, the start came out at 172 ps at tt, 168 ps
    at ss_hot and -628 ps at ff_cold: the dividers can start in another state.)
    """
    later = [t - error for t in fb_edges if t - error >= earliest]
    if not later:
        raise waves.WaveError("the parked run gave no feedback edge to place the reference against")
    return later[0]


def linear_settle_cycles(icp, kvco, r, c1, c2, theta0, df, push=0.0, cycles=CAP_CYCLES):
    """Reference cycles after which the loop equations' phase error (s, fb minus ref) meets
    `settled`, or None within CYCLES, from a start with fb lagging by THETA0 (s), C1 where
    the oscillator runs DF (Hz) off 2.40 GHz and C2 PUSH (V) above C1 (the charge that the
    varactors move as the oscillation grows lifts C2 before the first reference edge).
    The averaged type-II loop of athalf/loopmodel.py as states: the lag theta (s), C2's and
    C1's voltages from lock (V): d theta/dt = -Kvco v2/(N f_ref), C2 dv2/dt = Icp f_ref theta
    - (v2 - v1)/R, C1 dv1/dt = (v2 - v1)/R (mean pump current Icp theta/T_ref), sampled once
    a reference cycle."""
    from scipy.linalg import expm
    a = np.array([[0.0, -kvco / (N_DIV * F_REF), 0.0],
                  [icp * F_REF / c2, -1 / (r * c2), 1 / (r * c2)],
                  [0.0, 1 / (r * c1), -1 / (r * c1)]])
    step = expm(a / F_REF)
    x = np.array([theta0, df / kvco + push, df / kvco])
    error, pull = np.empty(cycles + 1), np.empty(cycles + 1)
    for n in range(cycles + 1):
        error[n] = x[0]
        pull[n] = (x[1] - x[2]) / (F_REF * r * icp)
        x = step @ x
    for n in range(2 * LAST, error.size + 1):
        if settled(error[:n], np.mean(pull[n - LAST:n]), most=PLAN_PULL):
            return n
    return None


def plan_start(icp, kvco, r, c1, c2, theta0=PHASE_ERROR, push=0.0,
               steps=np.arange(-12e6, 12.01e6, 0.25e6)):
    """The oscillator's offset from 2.40 GHz (Hz, |offset| of 1 MHz or more) that C1 should
    start at, with fb lagging by THETA0 and C2 PUSH above C1, for the loop equations to
    settle soonest: fb lagging asks the pump for charge, and an oscillator that starts slow
    needs that charge on C1 anyway, so that C1's slow settling is hardly excited. Returns
    (offset, cycles of the loop equations)."""
    best = None
    for df in steps:
        if abs(df) < 1e6:
            continue
        n = linear_settle_cycles(icp, kvco, r, c1, c2, theta0, df, push)
        if n is not None and (best is None or n < best[1]):
            best = (float(df), n)
    if best is None:
        raise waves.WaveError("no start settles within the cap by the loop equations")
    return best


def voltage_for(measured, band, f_target):
    """The vctrl (V) at which the model's table (blockparams band_f_hz, through
    athalf.behaviour's quadratic of BAND) gives F_TARGET, inside the table's span."""
    from . import behaviour
    v = np.asarray(measured["vctrl_points_v"], dtype=float)
    grid = np.linspace(v[0], v[-1], 2001)
    f = np.array([behaviour.model_frequency(measured, band, x) for x in grid])
    rising = np.all(np.diff(f) > 0)
    if not rising or not f[0] <= f_target <= f[-1]:
        raise waves.WaveError(f"band {band} does not reach {f_target / 1e9:.5f} GHz over "
                              f"{v[0]:.3g} to {v[-1]:.3g} V in the measured table")
    return float(np.interp(f_target, f, grid))


def closed_deck_start(folder, body, params, t_stop=11e-9, extra=BANK_NODES):
    """The closed-loop deck's own first feedback edges and the push: its reference held
    back (first edge at 1 us), up to its first fb edge the run is the closed loop's own
    (same deck, same operating point, the pump idle). Returns (fb's rising edges, C2's
    mean over the two tank periods before the first fb edge and C1's voltage there, each
    less the preset vc0: the charge that the varactors move as the oscillation grows
    lifts C2, and a little of it reaches C1), the tail gate's kick (its mean over the run's
    last KICK_WINDOW less its value at t = 0: the growing swing lifts the oscillator's tail
    node, which kicks its filtered gate through the tail device's capacitance), the
    tail gate at t = 0, and for each node of EXTRA (saved in this run only, written to
    preset.dat) its (value at t = 0, kick) the same way. The parked
    run's edges do not serve: with vctrl and C1 preset elsewhere the operating point can
    leave the dividers in another state (the first offset came out 1.9 ns, not 0.2 ns, at
    tt)."""
    dry = dict(params, tdel="1e-06", tstop=f"{t_stop:.6g}")
    text = deck("loop", body, dry)
    if extra:
        probes = " ".join(f"v({n})" for n in extra)
        text, saves = re.subn(r"(?m)^(\.save .*)$", lambda m: f"{m[1]}\n.save {probes}", text, count=1)
        text, writes = re.subn(r"(?m)^(wrdata loop\.dat .*)$", lambda m: f"{m[1]}\nwrdata preset.dat {probes}",
                               text, count=1)
        if saves != 1 or writes != 1:
            raise ngspice.NgspiceError("benches/loop.sp has no .save line or no wrdata of loop.dat")
    ngspice.run(text, folder, "loop_edges")
    t, vectors = ngspice.read_wrdata(Path(folder) / "loop.dat", len(LOOP_VECTORS))
    edges = waves.crossings(t, vectors[1], float(params["vdd"]) / 2, "rise")
    if edges.size < 1:
        raise waves.WaveError("the closed-loop deck gave no feedback edge in its first 11 ns")
    v_c2, v_c1 = model_start(t, vectors[3], vectors[6], edges[0])
    vc0 = float(params["vc0"])
    late = t >= t[-1] - KICK_WINDOW
    if np.count_nonzero(late) < 2:
        raise waves.WaveError("the closed-loop deck's first run is too short for the tail gate's kick")

    def kick(y):
        return float(np.trapezoid(y[late], t[late]) / (t[late][-1] - t[late][0])) - float(y[0])

    gate = vectors[7]
    nodes = {}
    if extra:
        t_x, columns = ngspice.read_wrdata(Path(folder) / "preset.dat", len(extra))
        if t_x.shape != t.shape or np.any(t_x != t):
            raise ngspice.NgspiceError("preset.dat and loop.dat have different time points")
        nodes = {n: (float(y[0]), kick(y)) for n, y in zip(extra, columns)}
    return edges, v_c2 - vc0, v_c1 - vc0, kick(gate), float(gate[0]), nodes


def vtune_preset(d2, d1, c_var, c_other, c1):
    """How far below vctrl (V) the varactors' node vtune starts so that the charge that
    the varactors move as the oscillation grows stays on them: in the start without it,
    C2 (C_OTHER, the capacitance on vctrl beside the varactors, and the varactors' own
    C_VAR) rose D2 and C1 D1 (closed_deck_start), a charge (C_OTHER + C_VAR) D2 + C1 D1;
    vtune preset that charge over C_VAR lower takes it back. The varactors' capacitance
    at rest is not their C_VAR with the swing (blockparams c_var_f): the second dry run
    shows what push is left (push_mv)."""
    if not all(np.isfinite(x) for x in (d2, d1, c_var, c_other, c1)) or min(c_var, c_other, c1) <= 0:
        raise waves.WaveError("the vtune preset needs finite pushes and positive capacitances")
    return ((c_other + c_var) * d2 + c1 * d1) / c_var


def node_presets(nodes, band, least=NODE_STILL):
    """.ic values of the bank's nodes (closed_deck_start's (value at t = 0, kick) of
    BANK_NODES) that relax slowly: those of the bits that are off in BAND (their bb node is
    held by a follower from vdd against a weak leak, blocks/bank.spice, so the swing pumps
    it and a_k, c_k up and they relax with about 50 ns), each kicked LEAST or more, each at
    its value at t = 0 less its kick, so that after the kick it stands near its level at
    rest, as the tail gate. An on bit's nodes are held by its pull-down and its switch and
    sit at their kicked level within a few ns (a0 to a2 at tt, band 7: kicked 15 to 52 mV,
    and there again with the preset): they are left to the operating point."""
    out = {}
    for name, (v0, k) in nodes.items():
        match = re.fullmatch(r"xdut\.xbank\.(a|c|bb)([0-3])", name)
        if not match:
            raise waves.WaveError(f"{name} is no node of the bank")
        if not (band >> int(match[2])) & 1 and abs(k) >= least:
            out[name] = v0 - k
    return out


def rest_offset(offsets, pull, pull_before=None, last=LAST):
    """Where the offset will rest (s, fb minus ref): the mean of the last LAST OFFSETS less
    C1's pull over the same cycles (PULL, c1_pull's figure). With PULL_BEFORE (C1's pull
    over the LAST cycles before them) also the rest offset's drift: that rest offset less
    the one of the LAST cycles before. Returns (rest offset, drift or None).

    Why: at a fixed state of the loop the pump's net charge feeds C1 (C2 is at its lock
    voltage: the frequency is locked whatever C1 does), a mean offset of c1_pull's figure;
    the offset at rest is the present one less it. On the records of the clean-clone CI
    run at 958135c (benches/loop closed loop to its settling, tt, ss_hot, ff_cold) the rest
    offset read at each check from cycle 80, 110 and 120 on lay within 0.04, 0.16 and
    0.04 ps of the one read at the settling (110, 150, 140 cycles), which lay 0.93, 0.80
    and 0.13 ps from the plain mean there (that run's own C1 pull): the module's
    docstring has the study."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < last or not np.all(np.isfinite(offsets)):
        raise waves.WaveError(f"{offsets.size} offsets (or a NaN): no rest offset over {last}")
    for value in (pull, pull_before):
        if value is not None and not np.isfinite(value):
            raise waves.WaveError(f"C1's pull must be a finite number, not {value!r}")
    rest = float(np.mean(offsets[-last:]) - pull)
    if pull_before is None:
        return rest, None
    before = float(np.mean(offsets[-2 * last:-last]) - pull_before) if offsets.size >= 2 * last else None
    if before is None:
        raise waves.WaveError(f"{offsets.size} offsets, fewer than the {2 * last} of a rest drift")
    return rest, rest - before


def settled(offsets, pull=None, pull_before=None, last=LAST, ptp=SETTLE_PTP, drift=SETTLE_DRIFT,
            most=SETTLE_PULL):
    """Whether the last 2 x LAST offsets lie within PTP peak to peak, their two LAST-cycle
    means within DRIFT of each other, and (when PULL, c1_pull's figure, is given) C1's
    charge still to come asks for no more than MOST of offset (False while there are fewer
    than 2 x LAST offsets). With PULL_BEFORE (C1's pull over the LAST cycles before the
    last LAST) the two means are the rest offsets (rest_offset: each mean less its own
    cycles' pull), so that a loop whose offset still moves only by what C1's charging
    asks passes; the peak to peak stays the offsets' own. The offsets alone are fooled
    where C1's slow tail turns: at the turn they stand still for some 40 cycles while the
    loop is still some ps from rest (doc/failures/loop-settle-at-a-turn.md); the rest
    offsets then move by the pull's change."""
    offsets = np.asarray(offsets, dtype=float)
    if pull_before is not None and pull is None:
        raise waves.WaveError("a rest drift needs C1's pull over the last cycles too")
    if offsets.size < 2 * last:
        return False
    tail = offsets[-2 * last:]
    if pull_before is None:
        moved = waves.offset_drift(offsets, last)
    else:
        _, moved = rest_offset(offsets, pull, pull_before, last)
    still = bool(np.ptp(tail) <= ptp and abs(moved) <= drift)
    if pull is not None:
        if not np.isfinite(pull):
            raise waves.WaveError(f"C1's pull must be a finite number, not {pull!r}")
        still = still and abs(pull) <= most
    return still


def near_settled(offsets, pull, pull_before, last=LAST, near=NEAR):
    """Whether a loop that has not settled (settled) came near: the last 2 x LAST OFFSETS
    within NEAR x SETTLE_PTP peak to peak, their rest offsets' drift (rest_offset, with C1's
    pulls PULL and PULL_BEFORE) within NEAR x SETTLE_DRIFT, and C1's pull within SETTLE_PULL.
    The next check then comes NEAR_SEGMENT cycles later, not SEGMENT (closed_loop).

    Why: on the closed-loop records of the clean-clone CI run at b904053 (`signoff run`,
    schematic with the drawn corrector's extraction), checked offline every 5 cycles with
    this bench's own functions, ff_cold settles at 115 cycles, not at the 120 of its 10-cycle
    checks (at 110 the rest drift -0.544 ps and the peak to peak 3.19 ps, at 115 -0.470 and
    2.69 ps; near from 90 on), five cycles of the slowest closed loop, which sets CI's wall
    time; tt settles at 90 and ss_hot at 130 either way (tt at 85: 3.09 ps peak to peak;
    ss_hot at 125: 3.03 ps), one or two more checks each. A check costs a stop and a read of
    CHECK_READ cycles; every 2 cycles from the start the saving had been eaten by the checks
    (doc/failures/ci-slower-machine.md)."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < 2 * last:
        return False
    _, moved = rest_offset(offsets, pull, pull_before, last)
    return bool(np.ptp(offsets[-2 * last:]) <= near * SETTLE_PTP and abs(moved) <= near * SETTLE_DRIFT
                and abs(pull) <= SETTLE_PULL)


def last_cycles(t, t_ref, last=LAST, what="a figure"):
    """The span of the last LAST reference cycles (between the edges T_REF) of the time
    points T: (its start, its end, the mask of T inside it); too few edges or samples raise
    (WHAT names the figure that needs them)."""
    t_ref = np.asarray(t_ref, dtype=float)
    if t_ref.size < last + 1:
        raise waves.WaveError(f"{t_ref.size} reference edges, fewer than the {last + 1} of {what}")
    a, b = t_ref[-last - 1], t_ref[-1]
    inside = (t >= a) & (t <= b)
    if np.count_nonzero(inside) < 2:
        raise waves.WaveError(f"no samples over the last reference cycles for {what}")
    return a, b, inside


def c1_pull(t, vctrl, mid, t_ref, r, icp, last=LAST):
    """The feedback edge's mean offset (s, fb minus ref) that C1's charging still asks of the
    pump: over the last LAST reference cycles (between the edges T_REF), the mean of vctrl
    less C1's node MID is R times the current into C1, which the pump can only give as a net
    charge, a mean offset of (vctrl - mid) T_ref / (R Icp) (ICP: the PFD and pump's gain,
    mean current = Icp offset / T_ref; fb lagging pumps up, into vctrl). It is the offset's
    distance from where the loop will rest, to first order."""
    if not (np.isfinite(r) and r > 0 and np.isfinite(icp) and icp > 0):
        raise waves.WaveError(f"R {r!r} and Icp {icp!r} must be positive")
    t, vctrl = waves._arrays(t, vctrl)
    _, mid = waves._arrays(t, mid)
    a, b, inside = last_cycles(t, t_ref, last, "C1's pull")
    ts = np.concatenate([[a], t[inside], [b]])
    gap = np.interp(ts, t, vctrl - mid)
    mean = np.trapezoid(gap, ts) / (b - a)
    return float(mean * (b - a) / last / (r * icp))


def feedback_period_means(t_fb, t, y):
    """The mean of Y (on time points T) over each feedback period (between the edges T_FB),
    all but the first two periods."""
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    return (np.diff(np.interp(t_fb, t, cum)) / np.diff(t_fb))[2:]


def kvco_fit(t_fb, t, vtune, tail_gate=None):
    """Oscillator gain (Hz/V) and the span of the varactor voltage (V) that it is fitted over:
    the output frequency over each feedback period (N_DIV over the period) against the mean
    of vtune over the same period, through all periods but the first two. With TAIL_GATE
    (the oscillator's filtered tail gate, blocks/vco.spice node ng, on the same time points)
    the fit is f = a + Kvco v + G g on the periods' means of both; else a line in v alone.

    Why the second term: the oscillator's own frequency drifts after start-up while the
    loop settles. The oscillation's start lifts the tail node, which kicks the tail's
    filtered gate (XRF, 38 kohm, into XCF and the tail's gate) up by some mV; it relaxes
    with a time constant of about 175 ns at ss_hot, and the frequency at a fixed vtune
    rises 1.1 to 1.7 MHz with it (-214 MHz per volt of ng). vtune falls over the same
    hundreds of ns, so a line in v alone hands the drift to the gain: 98 MHz/V at ss_hot
    where a step of vctrl gives 145 to 149 (doc/failures/model-kvco-in-loop.md). A tail
    gate that moves less than GATE_STILL is refused as a second term; `analyse` then fits
    vtune alone and says so (the bench now presets the gate at its running level,
    doc/failures/loop-settle-at-a-turn.md)."""
    t_fb = np.asarray(t_fb, dtype=float)
    if t_fb.size < 12:
        raise waves.WaveError("a gain fit needs ten feedback periods or more")
    t, vtune = waves._arrays(t, vtune)
    period_means = lambda y: feedback_period_means(t_fb, t, y)
    v_mean = period_means(vtune)
    f = (N_DIV / np.diff(t_fb))[2:]
    span = float(np.ptp(v_mean))
    if span < 10e-3:
        raise waves.WaveError(f"the varactor voltage spans {span * 1e3:.3g} mV in the run, too little "
                              "to fit the oscillator's gain")
    columns = [np.ones_like(v_mean), v_mean]
    if tail_gate is not None:
        _, gate = waves._arrays(t, tail_gate)
        g_mean = period_means(gate)
        if np.ptp(g_mean) < GATE_STILL:
            raise waves.WaveError(f"the tail gate moves {np.ptp(g_mean) * 1e3:.3g} mV, too little "
                                  "for a second term")
        if abs(np.corrcoef(v_mean, g_mean)[0, 1]) > 0.999:
            raise waves.WaveError("vtune and the tail gate move together: the fit cannot tell "
                                  "the gain from the drift")
        columns.append(g_mean)
    x = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(x, f, rcond=None)
    fit = 1 - np.sum((f - x @ coef) ** 2) / np.sum((f - np.mean(f)) ** 2)
    if not fit >= 0.9:
        raise waves.WaveError(f"frequency against varactor voltage is no line (r2 {fit:.3g})")
    return float(coef[1]), span


def step_response(t_fb, average=AVERAGE):
    """The output frequency's response from hold release: times (s, the simulation's),
    frequencies (Hz) over AVERAGE feedback periods (waves.frequency_track), the step (Hz):
    the response's largest deviation from its final frequency, signed (for a clean
    frequency step, its first average less the final frequency; the varactors' start-up
    charge and the phase error's first pump pulses add to it), and the final frequency:
    the mean over the last LAST periods."""
    t_fb = np.asarray(t_fb, dtype=float)
    if t_fb.size < LAST + average + 2:
        raise waves.WaveError("too few feedback edges for a step response")
    times, freq = waves.frequency_track(t_fb, N_DIV, average)
    final = N_DIV * LAST / (t_fb[-1] - t_fb[-1 - LAST])
    worst = int(np.argmax(np.abs(freq - final)))
    return times, freq, float(freq[worst] - final), final


def analyse(t, ref, fb, clk, vctrl, isup, vdd, vtune=None, tail_gate=None):
    mid = vdd / 2
    t_ref = waves.crossings(t, ref, mid, "rise")
    t_fb = waves.crossings(t, fb, mid, "rise")
    times, offsets = waves.edge_offsets(t_ref, t_fb)
    ptp, spe = waves.wander(offsets, LAST)
    final = np.mean(offsets[-LAST:])
    drift = waves.offset_drift(offsets, LAST)
    outside = np.nonzero(np.abs(offsets - final) > 10e-12)[0]
    if outside.size == 0:
        lock_time = times[0]
    elif outside[-1] + 1 < times.size:
        lock_time = times[outside[-1] + 1]
    else:
        lock_time = float("nan")        # still outside at the last edge: not locked
    t0 = t_ref[-LAST - 1]
    t1 = t_ref[-1]
    edges = waves.crossings(t, clk, mid, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    spur = waves.spur_dbc(edges, F_REF)
    window = (t >= t0) & (t <= t1)
    current = -np.trapezoid(isup[window], t[window]) / (t[window][-1] - t[window][0])
    f_out = (edges.size - 1) / (edges[-1] - edges[0])
    # The floor: an ideal clock at the locked frequency, clk_out's edge slope and edge
    # times, on this run's time points in the same window, through the same measurement.
    n = np.arange(edges.size)
    slope_fit, start_fit = np.polyfit(n, edges, 1)
    ideal = waves.ideal_clock(t[window], 1 / slope_fit, 0.0, vdd,
                              waves.crossing_slope(t[window], clk[window], mid, "rise"), start_fit)
    ideal_edges = waves.crossings(t[window], ideal, mid, "rise")
    ideal_edges = ideal_edges[(ideal_edges >= t0) & (ideal_edges <= t1)]
    figures = {
        "lock_wander_ps": ptp * 1e12,
        "static_phase_error_ps": spe * 1e12,
        "mean_offset_ps": final * 1e12,
        "offset_drift_ps": drift * 1e12,
        "first_offset_ps": offsets[0] * 1e12,
        "ref_spur_dbc": spur,
        "spur_floor_dbc": waves.spur_dbc(ideal_edges, F_REF),
        "power_mw": current * vdd * 1e3,
        "lock_time_ns": lock_time * 1e9,
        "f_out_ghz": f_out / 1e9,
        "vctrl_final_v": float(np.trapezoid(vctrl[window], t[window]) / (t[window][-1] - t[window][0])),
        "vctrl_ripple_mv": float(np.ptp(vctrl[window]) * 1e3),
        "vctrl_200m_mv": waves.tone(t, vctrl, F_REF, t0, t1) * 1e3,
    }
    bands = waves.sidebands(edges, F_REF, HARMONICS)
    floors = waves.sidebands(ideal_edges, F_REF, HARMONICS)
    for k in HARMONICS:
        label = f"{int(round(k * F_REF / 1e6))}m"
        figures[f"sideband_{label}_dbc"] = bands[k][1]
        figures[f"edge_{label}_fs"] = bands[k][0] * 1e15
        figures[f"sideband_{label}_floor_dbc"] = floors[k][1]
    if vtune is not None:
        gate = tail_gate
        if gate is not None:
            _, g = waves._arrays(t, tail_gate)
            moved = float(np.ptp(feedback_period_means(t_fb, t, g)))
            if moved < GATE_STILL:
                print(f"# the tail gate moved {moved * 1e3:.3g} mV (preset at its running "
                      "level): the gain fit takes vtune alone", flush=True)
                gate = None
        kvco, span = kvco_fit(t_fb, t, vtune, gate)
        vm = waves.tone(t, vtune, F_REF, t0, t1)
        _, _, step, _ = step_response(t_fb)
        figures.update({
            "vtune_ripple_mv": float(np.ptp(vtune[window]) * 1e3),
            "vtune_200m_mv": vm * 1e3,
            "kvco_mhz_per_v": kvco / 1e6,
            "kvco_fit_span_mv": span * 1e3,
            "spur_fm_dbc": waves.fm_spur_dbc(abs(kvco), vm, F_REF),
            "release_step_mhz": step / 1e6,
        })
    return figures, (times, offsets)


def model_start(t, vctrl, mid, t_ref0, window=2 / F_OUT):
    """The transistor run's state at its first reference edge, for the model: the pump and
    filter node's mean over the WINDOW before it (two periods of 2.40 GHz: the tank-rate
    ripple at f and 2f averaged out) and C1's
    node (xlf.mid) there."""
    t, vctrl = waves._arrays(t, vctrl)
    _, mid = waves._arrays(t, mid)
    inside = (t >= t_ref0 - window) & (t <= t_ref0)
    if np.count_nonzero(inside) < 2:
        raise waves.WaveError("no samples before the first reference edge for the model's start")
    v_c2 = float(np.trapezoid(vctrl[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return v_c2, float(np.interp(t_ref0, t, mid))


def model_run(folder, measured, band, v_c2, v_mid, lag, cycles):
    """athalf_model at the corner of MEASURED (blockparams.measure's dict, from this bench's
    own runs) from the transistor run's start at hold release: band code BAND, hold low and
    the corrector on from t = 0 (as benches/loop.sp), vctrl (C2) preset to V_C2 and the
    filter's C1 node to V_MID (at the first reference edge the varactors' start-up charge
    has lifted C2 above C1), fb's first rising edge LAG after the reference's first
    (positive: fb late), CYCLES reference cycles of 200 MHz (athalf.behaviour.run_model).
    Returns the model's reference and feedback edges (its PFD's digital events, s)."""
    from . import behaviour
    run = behaviour.run_model(folder, measured, band=band, vctrl0=v_c2, mid0=v_mid, t_release=0.0,
                              lag=lag, cycles=cycles, dcc_on=0.0)
    return run["t_ref"], run["t_fb"]


def model_step_run(folder, measured, band):
    """athalf_model at the corner of MEASURED at rest at its own lock (band BAND, vctrl and
    C1 at the table's 2.40 GHz point, fb on time, hold low and the corrector on from t = 0),
    MODEL_STEP_AT reference cycles, then the reference's frequency stepped by REF_STEP_HZ
    for STEP_CYCLES cycles (athalf.behaviour.run_model). Returns (reference edges, feedback
    edges, the first reference edge of the new period), the edges as its PFD reads them."""
    from . import behaviour
    run = behaviour.run_model(folder, measured, band=band, vctrl0=voltage_for(measured, band, F_OUT),
                              t_release=0.0, lag=0.0, cycles=MODEL_STEP_AT + STEP_CYCLES,
                              step_hz=REF_STEP_HZ, step_cycle=MODEL_STEP_AT, dcc_on=0.0,
                              name="model_step")
    t_ref = np.asarray(run["t_ref"], dtype=float)
    later = t_ref[t_ref >= run["t_step"] - 1e-15]
    if later.size == 0:
        raise waves.WaveError("the model's run has no reference edge after its step")
    return t_ref, run["t_fb"], float(later[0])


def ref_step_response(t_fb, t_edge, average=AVERAGE, before=LAST):
    """The output frequency's response to the reference step whose first edge of the new
    period crosses at T_EDGE: (times from T_EDGE (s), the frequency over AVERAGE feedback
    periods less the frequency before the step (Hz), the frequency before the step: N_DIV
    over the mean of the BEFORE feedback periods that end at or before T_EDGE)."""
    t_fb = np.asarray(t_fb, dtype=float)
    prior = t_fb[t_fb <= t_edge]
    after = t_fb[t_fb > t_edge]
    if prior.size < before + 1:
        raise waves.WaveError(f"{prior.size} feedback edges before the step, fewer than {before + 1}")
    if after.size < average + 2:
        raise waves.WaveError(f"{after.size} feedback edges after the step: too few for a response")
    f_before = N_DIV * before / (prior[-1] - prior[-1 - before])
    # from the last edge before the step on, so that the first average spans the step
    times, freq = waves.frequency_track(np.concatenate([prior[-1:], after]), N_DIV, average)
    return times - t_edge, freq - f_before, f_before


def model_error(t0_a, t_fb_a, t0_b, t_fb_b):
    """The largest difference of two output-frequency responses (transistors a, model b),
    each from its feedback edges averaged over AVERAGE periods and timed from its own first
    reference edge (T0_A, T0_B), in % of a's step (its first average less its final
    frequency). Returns (error %, a's step in Hz)."""
    ta, fa, step, _ = step_response(t_fb_a)
    tb, fb_, _, _ = step_response(t_fb_b)
    return waves.response_error_pct(ta - t0_a, fa, tb - t0_b, fb_, step), step


def loop_step_track(times, gain, delay, loop, step_out, average=AVERAGE):
    """The loop equations' output-frequency response (Hz, from its value before the step) to
    a reference frequency step at t = 0 that moves the output by STEP_OUT at rest: the
    closed-loop transfer of athalf.loopmodel (LOOP = Icp, Kvco, R, C1, C2) with Icp Kvco
    scaled by GAIN, delayed by DELAY (s), and averaged as waves.frequency_track averages
    AVERAGE feedback periods (the mean over AVERAGE / F_REF centred on each time), at
    TIMES (s from the step)."""
    from scipy import signal
    from . import loopmodel
    icp, kvco, r, c1, c2 = loop
    if not (np.isfinite(gain) and gain > 0 and np.isfinite(delay)):
        raise waves.WaveError(f"a loop response needs a positive gain and a finite delay, not "
                              f"{gain!r}, {delay!r}")
    tf = loopmodel.transfer(icp * gain, kvco, N_DIV, r, c1, c2)
    a, b, c, d = signal.tf2ss(tf.num / N_DIV, tf.den)
    # the step response's integral in closed form over A's eigenvectors (the closed loop's
    # poles are distinct and none is at 0): x(t) = A^-1 (e^At - I) B, y = C x + D, and
    # its integral C A^-1 (A^-1 (e^At - I) - t) B + D t
    lam, vec = np.linalg.eig(a)
    left = (c @ vec)[0]
    right = np.linalg.solve(vec, b[:, 0])

    def integral(x):
        x = np.clip(np.asarray(x, dtype=float), 0.0, None)
        e = (np.expm1(np.outer(x, lam)) / lam - x[:, None]) / lam
        return np.real(e @ (left * right)) + d[0, 0] * x

    width = average / F_REF
    x = np.asarray(times, dtype=float) - delay
    return step_out * (integral(x + width / 2) - integral(x - width / 2)) / width


def step_fit(times, response, loop, step_out, most_rms=STEP_FIT_RMS):
    """The loop that fits an output-frequency response to a reference frequency step (TIMES
    from the step's first reference edge, RESPONSE in Hz from the value before it, as
    ref_step_response gives): the loop equations (loop_step_track, LOOP's R, C1, C2) with a
    fitted gain (Icp Kvco scaled) and a fitted delay (0 to two reference periods: the
    PFD samples once a period), least squares over the whole response. Returns a dict:
    gain, delay_s, bw_hz (the fitted loop's -3 dB bandwidth, loopmodel.bandwidth_3db),
    pm_deg (its phase margin) and rms_pct (the misfit, rms, in % of STEP_OUT); a misfit
    over MOST_RMS % raises (no loop of this shape made the response)."""
    from scipy import optimize
    from . import loopmodel
    times, response = waves._arrays(times, response)
    if times.size < 10 or not (np.isfinite(step_out) and step_out != 0):
        raise waves.WaveError("a step fit needs ten points or more and a non-zero step")
    icp, kvco, r, c1, c2 = loop

    def misfit(p):
        return (loop_step_track(times, math.exp(p[0]), p[1], loop, step_out) - response) / step_out

    best = None
    for g0 in (0.5, 1.0, 2.0):
        fit = optimize.least_squares(misfit, [math.log(g0), 0.5 / F_REF],
                                     bounds=([math.log(0.05), 0.0], [math.log(20.0), 2 / F_REF]),
                                     x_scale=[0.1, 0.1 / F_REF], max_nfev=200)
        if best is None or fit.cost < best.cost:
            best = fit
    gain, delay = math.exp(best.x[0]), float(best.x[1])
    rms = float(np.sqrt(np.mean(misfit(best.x) ** 2)) * 100)
    if not rms <= most_rms:
        raise waves.WaveError(f"the loop equations fit the step response only to {rms:.3g} % rms")
    return {"gain": gain, "delay_s": delay, "rms_pct": rms,
            "bw_hz": loopmodel.bandwidth_3db(icp * gain, kvco, N_DIV, r, c1, c2),
            "pm_deg": loopmodel.phase_margin(icp * gain, kvco, N_DIV, r, c1, c2)}


def lock_frequency_ppm(t_fb, last=LAST):
    """The output frequency at lock (N_DIV over fb's mean period over its last LAST periods)
    off 2.40 GHz, in ppm."""
    t_fb = np.asarray(t_fb, dtype=float)
    if t_fb.size < last + 1 or not np.all(np.isfinite(t_fb)) or np.any(np.diff(t_fb) <= 0):
        raise waves.WaveError(f"{t_fb.size} feedback edges: too few, or not rising, for the lock "
                              "frequency")
    f = N_DIV * last / (t_fb[-1] - t_fb[-1 - last])
    return (f / F_OUT - 1) * 1e6


def step_reference(session, tdel, cycles, vdd, step_hz=REF_STEP_HZ, after=STEP_CYCLES):
    """Step the reference source vref (benches/loop.sp: pulse, first rising edge at TDEL,
    period 1/F_REF, TEDGE edges) of a running SESSION by STEP_HZ after CYCLES reference
    cycles and run AFTER cycles of the new period. Phase-continuous: the source is altered
    while the reference is low (three quarters into cycle CYCLES), and its new wave starts
    with the rising edge that the old one would have made next. Returns the time of the
    alteration (the data before it are the old period's)."""
    t_alter = tdel + (cycles + 0.75) / F_REF
    session.advance(t_alter)
    period = 1 / (F_REF + step_hz)
    first = tdel + (cycles + 1) / F_REF
    session.command(f"alter @vref[pulse] = [ 0 {vdd:.6g} {first:.12g} {TEDGE:.6g} {TEDGE:.6g} "
                    f"{period / 2 - TEDGE:.12g} {period:.12g} ]")
    session.advance(first + (after + 0.5) * period)
    return t_alter


def closed_loop(folder, text, tdel, vdd, r, icp, costs=None, cap=CAP_CYCLES, step=True, names=LOOP_VECTORS,
                checks=None, after=None):
    """Run the closed loop in segments until settled or at CAP reference cycles, then step
    the reference's frequency by REF_STEP_HZ and run STEP_CYCLES more cycles (STEP false: no
    step, the run ends there). Returns the vectors NAMES (the first ones LOOP_VECTORS), the
    reference cycles run before the step, the time of the step (the stop at which the
    reference's source was altered, in a low half of its wave: the data before it are the
    lock's, and the new period starts at the next rising edge; without a step the run's
    end) and the session's cost at the step and at the end (Session.cost). Each settling
    check reads only the last CHECK_READ reference cycles (Session.recent: the run stops
    there too); with CHECKS (a list) each check's figures are appended to it as a dict
    (cycles, c1_pull_ps, rest_offset_ps, rest_drift_ps, offset_drift_ps, ptp_ps,
    mean_offset_ps, settled). AFTER, when given, replaces the step: after(session, cycles) runs
    the session on from the settled loop and returns the time of its own alteration
    (athalf.droop: a supply droop). Prints the wall time of the closed loop's SLICE (a comment,
    no figure: wall time depends on the machine)."""
    if tuple(names[:len(LOOP_VECTORS)]) != LOOP_VECTORS:
        raise ngspice.NgspiceError("the closed loop's vectors must start with LOOP_VECTORS")
    session = Session(folder, "loop", text)
    try:
        session.advance(tdel + SLICE[0])
        began = time.perf_counter()
        session.advance(tdel + SLICE[1])
        took = time.perf_counter() - began
        print(f"# timing: the closed loop from {SLICE[0] * 1e9:.0f} to {SLICE[1] * 1e9:.0f} ns took "
              f"{took:.1f} s of wall time", flush=True)
        cycles = FIRST_CHECK
        read = [LOOP_VECTORS[k] for k in (0, 1, 3, 6)]
        while True:
            # a stop CHECK_READ % SEGMENT cycles before each check, so that the check
            # CHECK_READ cycles later finds one where its read starts (NEAR_SEGMENT's checks
            # too: CHECK_READ % NEAR_SEGMENT is the same 2; a read that finds no stop at its
            # start reads on from the one before)
            t_from = tdel + (cycles - CHECK_READ) / F_REF
            t_mark = tdel + (cycles - CHECK_READ % SEGMENT) / F_REF
            if t_mark > session.time:
                session.advance(t_mark)
            session.advance(tdel + cycles / F_REF)
            t, (ref, fb, vctrl, mid) = session.recent(read, t_from, "check.dat")
            t_ref = waves.crossings(t, ref, vdd / 2, "rise")
            _, offsets = waves.edge_offsets(t_ref, waves.crossings(t, fb, vdd / 2, "rise"))
            pull = c1_pull(t, vctrl, mid, t_ref, r, icp)
            before = c1_pull(t, vctrl, mid, t_ref[:-LAST], r, icp)
            done = settled(offsets, pull, before)
            rest, moved = rest_offset(offsets, pull, before)
            print(f"# closed loop: {cycles} reference cycles, {'settled' if done else 'not settled'} "
                  f"(C1's pull {pull * 1e12:.3g} ps, rest offset {rest * 1e12:.4g} ps, its drift "
                  f"{moved * 1e12:.3g} ps, the offsets' {waves.offset_drift(offsets, LAST) * 1e12:.3g} ps, "
                  f"peak to peak {np.ptp(offsets[-2 * LAST:]) * 1e12:.3g} ps)", flush=True)
            if checks is not None:
                checks.append({"cycles": cycles, "c1_pull_ps": pull * 1e12, "rest_offset_ps": rest * 1e12,
                               "rest_drift_ps": moved * 1e12,
                               "offset_drift_ps": waves.offset_drift(offsets, LAST) * 1e12,
                               "ptp_ps": float(np.ptp(offsets[-2 * LAST:])) * 1e12,
                               "mean_offset_ps": float(np.mean(offsets[-LAST:])) * 1e12, "settled": done})
            if done or cycles >= cap:
                break
            cycles = min(cycles + (NEAR_SEGMENT if near_settled(offsets, pull, before) else SEGMENT), cap)
        at_step = session.cost()
        if after is not None:
            t_alter = after(session, cycles)
            at_end = session.cost()
        elif step:
            if costs is not None:
                costs.phase(f"reference step of {REF_STEP_HZ / 1e6:g} MHz")
            else:
                phase(f"reference step of {REF_STEP_HZ / 1e6:g} MHz")
            t_alter = step_reference(session, tdel, cycles, vdd)
            at_end = session.cost()
        else:
            t_alter, at_end = session.time, at_step
        t, vectors = session.vectors(names, "loop.dat")
    finally:
        session.close(check=False)
    if session.proc.returncode != 0:
        raise ngspice.NgspiceError(f"loop: ngspice exit {session.proc.returncode}")
    return t, vectors, cycles, t_alter, (at_step, at_end)


def prepare(folder, corner, costs):
    """Phases 1 to 3 (block parameters, band search, operating point, band check) at CORNER.
    Returns (the block parameters, the band, the loop equations' (Icp, Kvco, R, C1, C2), the
    deck's parameters with vctrl and C1 at the model table's 2.40 GHz point, the closed
    deck's body: the prefix and that band's operating point)."""
    vdd = corner.vdd
    body = prefix(corner)
    start = Start(folder, body, vdd)
    # The model's block parameters, measured here at this corner (benches share no results),
    # with the reduced oscillator table: every code at the park voltage (the search), the
    # search's band and its neighbours at every vctrl point (blockparams.measure, table
    # "loop"). They pick the band, place the closed loop's start near lock, and run the model.
    costs.phase("block parameters")
    from . import blockparams
    measured = with_stand_ins(blockparams.measure(folder / "blocks", corner, parts=LOOP_PARTS, jobs=1,
                                                  table=LOOP_TABLE))
    costs.phase("band search")
    band = search_band(measured)
    costs.phase("operating point")
    start(band)
    costs.phase("band check")
    f_park, _ = parked_frequency(folder, body, vdd, band, start)
    print(f"park_f_ghz = {f_park / 1e9:.6g}", flush=True)
    if abs(f_park - table_park_frequency(measured, band)) > BAND_CHECK:
        print(f"# the parked run is {(f_park - table_park_frequency(measured, band)) / 1e6:.3g} MHz off the "
              "table's: band search by parked runs", flush=True)
        band, _ = choose_band(folder, body, vdd, start)
        if band not in measured["band_full"]:
            print(f"# band {band} was not measured at the outer vctrl points: the block parameters again "
                  f"with table {LOOP_TABLE_WIDE!r}", flush=True)
            measured = with_stand_ins(blockparams.measure(folder / "blocks_wide", corner, parts=LOOP_PARTS,
                                                          jobs=1, table=LOOP_TABLE_WIDE))
        if band not in measured["band_full"]:
            raise waves.WaveError(f"the parked runs chose band {band}, which the reduced table did not "
                                  f"measure fully ({measured['band_full']})")
    print(f"band = {band}")
    loop = (float(measured["icp_gain_a"]), float(measured["kvco_hz_per_v"]), float(measured["r_ohm"]),
            float(measured["c1_f"]), float(measured["c2_f"]))
    v_lock = voltage_for(measured, band, F_OUT)
    params = {"vdd": vdd, "band": band, "trim": DEFAULT_TRIM, "vc0": f"{v_lock:.6g}", "tref": f"{1 / F_REF:.6g}",
              "tmax": f"{STEP:.4g}", "tankcm": TANK_CM}
    return measured, band, loop, params, body + "\n" + start(band)


def with_stand_ins(measured, stand_ins=IDLE_STAND_INS):
    """MEASURED (blockparams.measure's dict of LOOP_PARTS) with the model's parameters that
    those parts leave out taken from STAND_INS, each printed as a stand-in; raises when the
    model would still lack one (behaviour.NEEDED) or a stand-in would replace a measurement."""
    from . import behaviour
    replaced = sorted(k for k in stand_ins if k in measured)
    if replaced:
        raise ngspice.NgspiceError(f"stand-ins for measured figures: {', '.join(replaced)}")
    missing = sorted(k for k in behaviour.NEEDED if k not in measured and k not in stand_ins)
    if missing:
        raise ngspice.NgspiceError(f"the model's parameters {', '.join(missing)} are neither measured "
                                   "nor stood in")
    print("# stand-ins, not measured here (the model's idle parts in this bench's runs): "
          + ", ".join(f"{k} {v:.6g}" for k, v in stand_ins.items()), flush=True)
    return {**measured, **stand_ins}


def with_presets(closed_body, presets):
    """The closed deck's body with .ic lines of PRESETS ({node: volts})."""
    if not presets:
        return closed_body
    return closed_body + "\n.ic " + " ".join(f"v({n})={v:.6g}" for n, v in presets.items()) + "\n"


def place_start(folder, measured, band, loop, closed_body, params, cap=CAP_CYCLES):
    """The closed loop's start near lock (the module's docstring): the dry runs of the
    closed deck (closed_deck_start), the tail gate's preset, vctrl and C1 where the loop equations settle
    soonest, the reference's delay. Prints the start's figures; sets PARAMS' vc0, tdel and
    tstop (room for CAP cycles and the step). Returns (the closed deck's body with its
    presets, tdel)."""
    # The start. The deck's first nanoseconds from the lock voltage, without presets, give
    # the start-up's kicks: the varactors' push (C2 and C1 above their preset when the first
    # fb edge comes), the tail gate's kick and the bank's nodes' kicks. Then each is preset
    # so that it starts at its running level, as after the band search's microseconds:
    # the tail gate and the bank's nodes below their operating point by their kicks (left
    # alone they relax with about 180 ns and 50 ns, and the oscillator's frequency with them
    # by 1 to 3 MHz and about 1 MHz, which the loop tracks with several ps of extra offset:
    # doc/failures/loop-settle-at-a-turn.md, model-table-time-step.md), and vtune below vctrl
    # by the share of the push's charge over the varactors' capacitance (vtune_preset) that
    # the loop equations choose. They then place C1, and a
    # second dry run with every preset gives the fb edges that place the reference and the
    # push that is left (the varactors' capacitance at rest is not the measured one with the
    # swing); the loop equations place C1 again with that push, and a start that moves by
    # more than REPLAN_REDO gets a third dry run for its edges (a smaller move shifts the
    # first fb edge by about a ps: 183 MHz/V x 3 mV over 5 ns at tt). The loop equations'
    # cycles for the start as run are printed (plan_cycles).
    _, d2, d1, kick, gate_op, nodes = closed_deck_start(folder, closed_body, params)
    c_var = float(measured["c_var_f"])
    delta_full = vtune_preset(d2, d1, c_var, float(measured["c2_f"]) - c_var, loop[3])
    bank = node_presets(nodes, band) if PRESET_BANK else {}

    def preset_body(vc0, delta):
        presets = {TAIL_GATE: gate_op - kick, **bank}
        if delta:
            presets[VTUNE] = vc0 - delta
        return with_presets(closed_body, presets)

    def place(df, push_left):
        # vctrl and C1 where the table gives F_OUT + df, less C1's own rise
        return voltage_for(measured, band, F_OUT + df) - push_left

    # How much of the push the vtune preset takes back: the share whose start the loop
    # equations settle soonest (the push, a charge on C2 at the first fb edge, helps a
    # start with fb lagging: at tt 74 cycles with the whole push against 91 without it).
    plans = {share: plan_start(*loop, push=(d2 - d1) * (1 - share)) for share in VTUNE_SHARES}
    share = min(plans, key=lambda k: (plans[k][1], k))
    delta = delta_full * share
    df, _ = plans[share]
    vc0 = place(df, d1 * (1 - share))
    params["vc0"] = f"{vc0:.6g}"
    print(f"vtune_share = {share:.6g}")
    edges, d2r, d1r, kick_after, gate_0, nodes_after = closed_deck_start(folder, preset_body(vc0, delta), params)
    moved = 0.0
    if share:
        # the vtune preset leaves a push of its own: the start planned again with it
        df, _ = plan_start(*loop, push=d2r - d1r)
        moved = place(df, d1r) - vc0
        vc0 += moved
        params["vc0"] = f"{vc0:.6g}"
        print(f"# the start planned again with the push left: vctrl and C1 {moved * 1e3:.3g} mV from the "
              "second dry run's", flush=True)
    if abs(moved) > REPLAN_REDO:
        edges, d2r, d1r, kick_after, gate_0, nodes_after = closed_deck_start(folder, preset_body(vc0, delta),
                                                                             params)
    print(f"tail_gate_kick_mv = {kick * 1e3:.4g}")
    print(f"tail_gate_start_mv = {(gate_0 + kick_after - gate_op) * 1e3:.4g}")
    if bank:
        bank_kick = max(abs(nodes[n][1]) for n in bank)
        bank_start = max(abs(nodes_after[n][0] + nodes_after[n][1] - nodes[n][0]) for n in bank)
        print(f"bank_kick_mv = {bank_kick * 1e3:.4g}")
        print(f"bank_start_mv = {bank_start * 1e3:.4g}")
    else:
        off_bits = node_presets(nodes, band)
        if off_bits:
            print(f"bank_kick_mv = {max(abs(nodes[n][1]) for n in off_bits) * 1e3:.4g}")
    print(f"# bank nodes preset: {', '.join(sorted(bank)) or 'none'}"
          + ("" if PRESET_BANK else " (PRESET_BANK off)"))
    print(f"push_free_mv = {(d2 - d1) * 1e3:.6g}")
    print(f"vtune_preset_mv = {-delta * 1e3:.6g}")
    print(f"vtune_preset_full_mv = {-delta_full * 1e3:.6g}")
    print(f"push_mv = {(d2r - d1r) * 1e3:.6g}")
    print(f"c1_start_mv = {d1r * 1e3:.6g}")
    tdel = reference_delay(edges)
    params.update(tdel=f"{tdel:.6g}", tstop=f"{tdel + (cap + STEP_CYCLES + 2) / F_REF:.6g}")
    # the loop equations' cycles for the start as it is: C1 where it stands at the first fb
    # edge, C2 the push left above it
    df_real = behaviour_frequency(measured, band, vc0 + d1r) - F_OUT
    n_plan = linear_settle_cycles(*loop, PHASE_ERROR, df_real, push=d2r - d1r)
    print(f"step_aim_mhz = {df / 1e6:.6g}")
    print(f"start_df_mhz = {df_real / 1e6:.6g}")
    if n_plan is not None:
        print(f"plan_cycles = {n_plan}")
    print(f"# the loop equations (measured Icp {loop[0] * 1e6:.4g} uA, Kvco {loop[1] / 1e6:.4g} MHz/V) "
          f"settle this start in {n_plan} reference cycles; vctrl and C1 preset to {vc0:.4f} V "
          f"(lock {voltage_for(measured, band, F_OUT):.4f} V by the model's table), vtune {vc0 - delta:.4f} V",
          flush=True)
    return preset_body(vc0, delta), tdel


def pok_figures(t, fb, pok, vdd, last=LAST):
    """The lock sampler's output over the last LAST reference cycles of a record: pok (V)
    read where fb falls (mid-cycle, where the logic samples it on fb200's falling edge; fb200
    is fb's copy), high above vdd/2. pok_share: the share of those readings high; pok_ok: 1
    when all are. Raises WaveError when the record holds fewer than LAST falling fb edges
    or a reading is no number."""
    t, fb, pok = (np.asarray(x, dtype=float) for x in (t, fb, pok))
    if pok.shape != t.shape:
        raise waves.WaveError(f"pok has {pok.size} points against {t.size} time points")
    falls = waves.crossings(t, fb, vdd / 2, "fall")
    if falls.size < last:
        raise waves.WaveError(f"pok needs {last} falling fb edges, the record holds {falls.size}")
    levels = np.interp(falls[-last:], t, pok)
    if not np.all(np.isfinite(levels)):
        raise waves.WaveError("pok's reading is no number")
    high = levels > vdd / 2
    return {"pok_share": float(np.mean(high)), "pok_ok": float(np.all(high))}


def mosfets(text, name):
    """The MOSFETs (sky130_fd_pr__nfet/pfet instances) in subcircuit NAME of the SPICE TEXT,
    with those of the subcircuits it instantiates; raises NgspiceError when NAME or one it
    instantiates is not defined once."""
    cards, subckts, current = [], {}, None
    for line in text.split("\n"):
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    for card in cards:
        words = [] if card.lstrip().startswith("*") else card.split(";", 1)[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if words[1] in subckts:
                raise ngspice.NgspiceError(f"subcircuit {words[1]} is defined twice")
            current = subckts.setdefault(words[1], [])
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            cell = [w for w in words if "=" not in w][-1]
            current.append(cell)

    def count(cell, seen=()):
        if cell in seen:
            raise ngspice.NgspiceError(f"subcircuit {cell} instantiates itself")
        if re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", cell):
            return 1
        if cell.startswith("sky130_fd_pr__"):
            return 0
        if cell not in subckts:
            raise ngspice.NgspiceError(f"no subcircuit {cell}")
        return sum(count(c, seen + (cell,)) for c in subckts[cell])

    return count(name)


def static_phase_error(raw, rest):
    """The row's figure (static_phase_error_ps, s here): the larger of the plain mean
    offset's size (RAW) and the rest offset's size (REST, rest_offset). Until a run settled
    to a C1 pull under 0.5 ps shows which of the two is right (at ff_cold the pull crosses
    zero at the stop, and fits of an exponential to the offsets' tail lie beyond the rest
    offset), the figure takes the worse."""
    for value in (raw, rest):
        if not np.isfinite(value):
            raise waves.WaveError(f"the static phase error needs finite offsets, not {value!r}")
    return max(abs(float(raw)), abs(float(rest)))


def lock_figures(t, vectors, loop, cycles, vdd):
    """The lock's figures over the last LAST reference cycles of a closed-loop record (T and
    VECTORS in LOOP_VECTORS' order, up to the reference step if any; LOOP the loop
    equations' Icp, Kvco, R, C1, C2; CYCLES the reference cycles run): analyse's, C1's
    pull, the rest offset and its drift, the row's static phase error (static_phase_error:
    the worse of the plain mean's size, static_phase_error_raw_ps, and the rest offset's,
    rest_offset_ps), cycles_run, settled (the bench's test), f_lock_ppm, and the lock
    sampler's pok_share and pok_ok (pok_figures).
    Returns (figures, (reference edge times, offsets))."""
    ref, fb, clk, vctrl, isup, vtune, mid, gate, pok = vectors[:len(LOOP_VECTORS)]
    figures, (times, offsets) = analyse(t, ref, fb, clk, vctrl, isup, vdd, vtune, gate)
    figures.update(pok_figures(t, fb, pok, vdd))
    t_ref = waves.crossings(t, ref, vdd / 2, "rise")
    pull = c1_pull(t, vctrl, mid, t_ref, loop[2], loop[0])
    pull_before = c1_pull(t, vctrl, mid, t_ref[:-LAST], loop[2], loop[0])
    rest, rest_drift = rest_offset(offsets, pull, pull_before)
    mean = figures["mean_offset_ps"] * 1e-12
    figures["c1_pull_ps"] = pull * 1e12
    figures["static_phase_error_ps"] = static_phase_error(mean, rest) * 1e12
    figures["static_phase_error_raw_ps"] = abs(mean) * 1e12
    figures["rest_offset_ps"] = rest * 1e12
    figures["rest_drift_ps"] = rest_drift * 1e12
    figures["cycles_run"] = cycles
    figures["settled"] = float(settled(offsets, pull, pull_before))
    figures["f_lock_ppm"] = lock_frequency_ppm(waves.crossings(t, fb, vdd / 2, "rise"))
    return figures, (times, offsets)


def print_figures(figures):
    """Each figure as a `name = value` line (one not made, a comment)."""
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"# {name} not made: the offset never stayed within 10 ps of its final mean")


def main(folder, argv):
    corner = corners.current()
    vdd = corner.vdd
    label = None
    if "--plot" in argv:                 # the run's label, read at its start (athalf.runlabel)
        from . import runlabel
        label = runlabel.label(runlabel.bench_command("loop", argv), corner.name,
                               runlabel.transistors(ngspice.netlist_text()))
    costs = Costs()
    measured, band, loop, params, closed_body = prepare(folder, corner, costs)
    # the lock sampler's thresholds on the transistor PFD (blockparams part "sampler")
    print(f"tau_lag_ps = {measured['tau_lag_s'] * 1e12:.4g}")
    print(f"tau_lead_ps = {measured['tau_lead_s'] * 1e12:.4g}", flush=True)
    kvco = loop[1]
    costs.phase("closed loop")
    closed_body, tdel = place_start(folder, measured, band, loop, closed_body, params)
    t_all, vectors, cycles, t_alter, (at_step, at_end) = closed_loop(
        folder, deck("loop", closed_body, params), tdel, vdd, loop[2], loop[0], costs)
    costs.phase("figures")
    print(f"# cost: the closed loop to the step: {at_step['cpu_s']:.1f} s CPU, "
          f"{at_step['iterations']} Newton iterations, {at_step['timepoints']} time points "
          f"({at_step['rejected']} rejected); after the step: "
          f"{at_end['cpu_s'] - at_step['cpu_s']:.1f} s CPU, "
          f"{at_end['iterations'] - at_step['iterations']} iterations, "
          f"{at_end['timepoints'] - at_step['timepoints']} time points", flush=True)
    print(f"sampler_mosfets = {mosfets(closed_body, 'lock_sampler')}")
    print(f"macro_mosfets = {mosfets(closed_body, 'athalf')}")
    print(f"closed_loop_iterations = {at_step['iterations']}")
    print(f"closed_loop_timepoints = {at_step['timepoints']}")
    print(f"step_iterations = {at_end['iterations'] - at_step['iterations']}")
    print(f"step_timepoints = {at_end['timepoints'] - at_step['timepoints']}")
    # The lock's figures from the run before the reference step; the step's response after it.
    lock = t_all < t_alter
    t = t_all[lock]
    fb, vctrl, mid = vectors[1][lock], vectors[3][lock], vectors[6][lock]
    figures, (times, offsets) = lock_figures(t, [v[lock] for v in vectors], loop, cycles, vdd)
    ref_all, fb_all = vectors[0], vectors[1]
    t_ref_all = waves.crossings(t_all, ref_all, vdd / 2, "rise")
    t_fb_all = waves.crossings(t_all, fb_all, vdd / 2, "rise")
    t_edge = float(t_ref_all[t_ref_all > t_alter][0])
    ta, da, _ = ref_step_response(t_fb_all, t_edge)
    _, step_offsets = waves.edge_offsets(t_ref_all[t_ref_all > t_alter], t_fb_all[t_fb_all > t_alter])
    step_out = N_DIV * REF_STEP_HZ
    figures["ref_step_mhz"] = REF_STEP_HZ / 1e6
    figures["step_mhz"] = step_out / 1e6
    figures["step_final_mhz"] = float(np.mean(da[-LAST // 2:])) / 1e6
    figures["step_peak_offset_ps"] = float(np.max(np.abs(step_offsets))) * 1e12
    from . import loopmodel
    figures["loop_bw_mhz"] = loopmodel.bandwidth_3db(loop[0], kvco, N_DIV, *loop[2:]) / 1e6
    figures["loop_pm_deg"] = loopmodel.phase_margin(loop[0], kvco, N_DIV, *loop[2:])
    fit = step_fit(ta, da, loop, step_out)
    figures.update(step_fit_bw_mhz=fit["bw_hz"] / 1e6, step_fit_pm_deg=fit["pm_deg"],
                   step_fit_gain=fit["gain"], step_fit_delay_ns=fit["delay_s"] * 1e9,
                   step_fit_rms_pct=fit["rms_pct"])
    if "--no-model" not in argv:
        costs.phase("model: the same reference step from rest at its lock")
        m_ref, m_fb, m_edge = model_step_run(folder / "model_step", measured, band)
        tb, db, _ = ref_step_response(m_fb, m_edge)
        # The row's figure: the two responses to the same reference step, each from rest at
        # its own lock, timed from the step's first edge, in % of the output step.
        figures["model_error_pct"] = waves.response_error_pct(ta, da, tb, db, step_out)
        figures["model_step_final_mhz"] = float(np.mean(db[-LAST // 2:])) / 1e6
        # the model's response through the same fit, over the transistors' span
        inside = tb <= ta[-1]
        m_fit = step_fit(tb[inside], db[inside], loop, step_out)
        figures.update(model_step_fit_bw_mhz=m_fit["bw_hz"] / 1e6, model_step_fit_pm_deg=m_fit["pm_deg"],
                       model_step_fit_gain=m_fit["gain"], model_step_fit_delay_ns=m_fit["delay_s"] * 1e9,
                       model_step_fit_rms_pct=m_fit["rms_pct"])
        # A diagnostic beside it: the model from the transistors' very state at hold release
        # (the start-up's step, on which the oscillator's own start-up drifts sit).
        costs.phase("model from the transistors' start at hold release")
        t_fb = waves.crossings(t, fb, vdd / 2, "rise")
        v_c2, v_mid = model_start(t, vctrl, mid, times[0])
        n_model = cycles - int(round((times[0] - tdel) * F_REF))
        s_ref, s_fb = model_run(folder / "model_same_v", measured, band, v_c2, v_mid, offsets[0], n_model)
        figures["model_error_release_pct"], _ = model_error(times[0], t_fb, s_ref[0], s_fb)
        figures["model_shift_mv"] = (voltage_for(measured, band, F_OUT) - figures["vctrl_final_v"]) * 1e3
        figures["model_start_vctrl_v"] = v_c2
        figures["model_start_mid_v"] = v_mid
    costs.close()
    print_figures(figures)
    failures = bench_failures(figures)
    if "--plot" in argv:
        from .plots import lock_transient
        responses = None
        if "--no-model" not in argv:
            responses = {"transistors": (ta + t_edge, da + F_OUT),
                         "model, the same step": (tb + t_edge, db + F_OUT)}
        lock_transient(t_all, vectors[3], *waves.edge_offsets(t_ref_all, t_fb_all),
                       corners.ROOT / "doc" / "lock.png", corner.name, label, responses=responses)
        print(f"# plot label: {label}")
    for line in failures:
        print(f"Error: {line}")
    return 1 if failures else 0


def bench_failures(figures, cap=CAP_CYCLES, most_ppm=F_LOCK_PPM):
    """The bench's own checks on its figures, each a sentence (none: the run stands): a
    closed loop that reached its cap of CAP reference cycles without settling is no lock to
    judge, an output at lock more than MOST_PPM from 2.40 GHz is no lock at all, and a locked
    loop (settled, within MOST_PPM) whose lock sampler did not read high at each of the last
    LAST cycles (pok_ok) is a sampler that misses the lock."""
    out = []
    for key in ("settled", "f_lock_ppm", "cycles_run", "pok_share", "pok_ok"):
        if key not in figures or not np.isfinite(figures[key]):
            out.append(f"the bench made no {key}")
    if out:
        return out
    if not figures["settled"]:
        out.append(f"the closed loop ran to its cap of {cap} reference cycles "
                   f"({figures['cycles_run']:.0f} run) without settling by the bench's test "
                   f"({SETTLE_PTP * 1e12:g} ps, {SETTLE_DRIFT * 1e12:g} ps, C1's pull "
                   f"{SETTLE_PULL * 1e12:g} ps)")
    if abs(figures["f_lock_ppm"]) > most_ppm:
        out.append(f"the output at lock is {figures['f_lock_ppm']:.4g} ppm off 2.40 GHz, more than "
                   f"{most_ppm:g} ppm")
    if figures["settled"] and abs(figures["f_lock_ppm"]) <= most_ppm and figures["pok_ok"] != 1:
        out.append(f"the loop is locked but the lock sampler's pok read high at only "
                   f"{figures['pok_share'] * 100:.3g} % of the last {LAST} cycles")
    return out


def behaviour_frequency(measured, band, vctrl):
    """The model table's frequency (Hz) of BAND at VCTRL (athalf.behaviour.model_frequency)."""
    from . import behaviour
    return float(behaviour.model_frequency(measured, band, vctrl))


if __name__ == "__main__":
    from .bench import main as bench_main
    sys.exit(bench_main(["loop", *sys.argv[1:]]))
