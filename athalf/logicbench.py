"""Bench `logic`: the logic's self-checking bench, closed around the model.

The real logic (rtl/athalf_ctrl.sv through Verilator: build/rtl/athalf_ctrl_cosim.so, `make
rtl`) runs in ngspice's d_cosim against the model of the macro (models/athalf_model.spice,
subcircuit athalf_model, the ports of netlists/athalf.spice) whose parameters are
athalf.behaviour.model_params(athalf.blockparams.measure(folder, corner, table="loop")): the
block benches at the corner (tt when signoff runs it: the bench has no corners of its own),
with the reduced oscillator table: every band code at the park voltage (what the logic's
search counts), the band the search ends on and its neighbours at every vctrl point, and the
other bands' curves stated stand-ins through their own park points (the relock case's new
band runs on one). Each case is one
ngspice run on one thread in its own folder, JOBS = 1 case at a time (signoff already runs
benches side by side, one core each), judged and printed as it ends. The logic's outputs
drive the model through dac_bridges and 1 kohm; clk50, fb50 and fb200 come back through
adc_bridges at half the supply. The register inputs are the bench's pwl sources; reg_addr
rests at STATUS (2) between writes. ngspice's `eprvcd` writes the logic's digital nodes
and the model's fb (xm.dfb: the divide-by-12 of the oscillator's crossings) with their exact
event times to CASE.vcd, which the checks and the output's figures below read.

The band the search should end on comes from athalf.search (the logic's rule in Python) on
the model oscillator's frequencies at the park voltage (park_frequencies: each band's
quadratic, as the model has it), in ideal counts 256 f / 2.40 GHz (count_offsets). The
logic's count of a window is the ideal count's floor or one more, by fb200's phase, so the
nearer-of-two step misjudges the difference of the two distances from 2.40 GHz by less than
2 counts. search_bands allows, of the two codes that bracket 2.40 GHz (search_pair: the code
found and the code above it), the nearer wherever the two distances differ by SPLIT = 2
counts or more (count_split), and under that the farther too where the rule can take it: the
code found when the split is under 2 counts, the code above only under SPLIT_ABOVE = 1 (the
rule takes it only when its count is strictly nearer, a tie keeps the code found). A test
runs the rule with random phases on random banks and holds every pick inside this
allowance. BAND_TOL = 0: no other code passes.

Cases (rst_n is released at T_RST = 100 ns in each; the reference is 200 MHz with the model
runs' own edges, athalf.behaviour.M_REF_EDGE = 5 ps):
  cold_start     run 12.2 us (lock within 12 us of the release can be judged, and its hold
                 for the 3 us after a lock near 9 us)
  relock         cold start, then at T_JUMP = 10.0 us the reference jumps to a frequency
                 whose 12-fold lies JUMP = 6 % above the top of the band found (the model's
                 table at its highest vctrl point; the model continues each band beyond it
                 on its tangent until the pump's current fades near the rail, which a 3 %
                 jump did not clear at tt: lock then fell only 12.3 us after the jump): the
                 loop can't follow, so lock must fall, the search run again and lock return
                 on the band that the rule gives for the new reference; run 23.5 us, 13.5 us
                 after the jump as before (a relock later than the run's end counts as
                 missing; lock must come before the jump, 9.9 us after the release). With
                 the phase lock the fall comes from the phase: the new reference's first
                 edge comes 0.05 of a period early (the switch: SWITCH_GAP), so the phase
                 leaves the sampler's window at once and the logic's header has lock fall
                 within about 70 ns to TRACK, the loop still closed; the slip sum, which runs
                 on in TRACK after a first lock, then restarts the search at PARK (the old
                 detector's fall came from the slip sum alone, 1.52 us after the jump)
  override       CTRL written at 0.3 us with the band override on a band next to the one
                 nearest 2.40 GHz whose tuning range holds 2.40 GHz (model's table), so the
                 search must be skipped; run 6 us
  bypass         CTRL written with the corrector bypass at 0.3 us and TRIM with 3'b011 at
                 0.5 us; the bypass cleared at T_CLEAR = 10.2 us; run 10.6 us (lock must come
                 before the clear, 10.1 us after the release, to judge dcc_en's rise: tighter
                 than the row's 12 us; a cold start at tt locks at about 9.0 us)
  midway         the model's band table scaled so that 2.40 GHz lies midway between two
                 adjacent bands k and k + 1 at the park voltage (scale_midway: the pair that
                 holds 2.40 GHz unscaled): the search must end on a code that search_bands
                 allows (here both: the split is 0) and lock, with no cal_fail; run 10.6 us
                 (lock by the run's end, 10.5 us after the release: tighter than the row's
                 12 us)
  midway_off     the same pair, the table scaled so that 2.40 GHz lies near band k + 1 (the
                 code above the code found, one band lower in frequency), a quarter of the
                 way from it to the 2-count line (scale_off_centre: (s - 2) / 4 counts from
                 band k + 1, s the step, so the distances differ by (s + 2) / 2, 2.65 counts
                 at tt in the run below): only band k + 1 passes, band k is a wrong pick.
                 This side because there the farther band is the code found, which only the
                 2-count line excludes (the code above, when farther, is excluded from 1
                 count on, the side that the cold start tests at tt: band 7 found and
                 nearer, split 1.88).
                 Band k + 1 counts 255 or 256 by the phase: kept, it is found and ends the
                 search against band k + 2; not kept, the nearer-of-two step must take it as
                 the code above band k. Run 10.6 us, judged as midway
  cal_fail_high  the table scaled so that its lowest frequency (band 15, vctrl at the
                 table's lowest point) is 5 % above 2.40 GHz: no band can reach it; run 8.2 us
                 (the search ends 7.84 us after the start: 0.36 us, 18 cycles, of the safe
                 state judged)
  cal_fail_low   scaled so that its highest frequency is 5 % below 2.40 GHz; run 9.6 us (a
                 fifth window counts code 0: the search ends at 9.24 us)
  cal_fail_reach scaled so that band 15 at the table's lowest vctrl point (0.40 V, the bottom
                 of the pump's output range) is MISS = 0.2 % above 2.40 GHz (scale_out_of_reach):
                 no band reaches 2.40 GHz inside the pump's range, band 15 only just misses
                 it and sits its downward tuning reach and 0.2 % high at the park voltage
                 (3.24 % and 0.2 %, 3.6 % at tt); run 8.2 us
  phase_jump     cold start, then at T_PJUMP = 10.0 us the reference 90 degrees later
                 (PHASE_JUMP: its next edge a quarter period late, the frequency unchanged):
                 the phase leaves the sampler's window, so lock falls, by the logic's
                 definition of lock; the loop stays closed on its band (no search: a
                 quarter of a reference cycle is 1/16 of an fb50 cycle, no slip) and must
                 lock again in phase; run 13.5 us
  edge_code0     the table scaled so that band 0 lies EDGE_COUNT = 1 ideal count below
  edge_code15    2.40 GHz at the park voltage (scale_end): every trial fails, the fifth window
                 counts code 0 and the search ends on it, the slowest search of the logic's
                 budget (the loop closes at 9.14 us, lock by 11.70 us with two spoiled
                 windows); edge_code15: band 15 one count above, every trial keeps its bit
                 (the loop closes at 7.74 us); run 12.2 us each, lock judged against row 7's
                 12 us. The budget's other slow path, a search that runs again after a
                 TRACK time-out, does not fit the row by the header's own sum (10.24 us of
                 time-out alone) and is run by pump_dead, which must end in FAIL
  pump_dead      the model's pump current at zero (icp_gain_a x 0: case_measured), the loop
                 closed on band and park voltage with nothing to pull it: the phase runs
                 through the sampler's window at the oscillator's offset and lock must never
                 rise; TRACK times out after T_TRACK (10.24 us) MAX_TRIES = 3 times, a search
                 between, and the sequencer stops in FAIL with cal_fail at the header's 7.74 +
                 3 x 10.24 + 2 x (1.10 + 5.60) = 51.86 us after the release (searches of four
                 windows); run 52.56 us
  pump_quarter   the pump at QUARTER = 0.25 of its current: a loop of about a quarter of the
                 gain, slower to settle: lock must rise only once the phase has stayed inside
                 the sampler's window (lock_in_phase, as in every case) and then hold, state
                 LOCKED at the end, no cal_fail; its time to lock is printed against the cold
                 start's (pump_quarter_lock_delay_us), not judged against row 7 (a pump at a
                 quarter of its current is no corner of the specification); run 17.5 us,
                 short of the TRACK time-out at 18.08 us
  ref_stop       cold start, then the reference stops at T_STOP = 10.0 us (in its low half,
                 reference_switches: a frequency of 0); CTRL read from 9.8 to 11.3 us (its
                 bit 2, ref_lost); run 11.5 us
  ref_return     the same, the reference back at T_BACK = 11.0 us; CTRL read to 15.2 us; run
                 15.5 us
  phase_hits     cold start, then three 90-degree jumps of the reference (as phase_jump's) at
                 T_HITS = 10.0, 11.6 and 13.2 us, within M_HELD's 10.24 us: lock falls and
                 rises at each, the third loss raises cal_fail with the loop left closed;
                 run 15.5 us
  pump_dead_near the pump dead (as pump_dead) on the table scaled so that the band the search
                 takes lies NEAR = 0.05 % above 2.40 GHz at the park voltage: the phase runs
                 through the sampler's window in about W / 0.05 % = 264 ns at tt, and lock
                 must not rise (the logic's confirmation, T_CONF); run to 0.2 us before the
                 first TRACK time-out, 17.88 us
Before the cases, a tiny deck of the wrapper alone (wrapper_check) proves its bit order
and d_cosim's output delay: every d_cosim instance here and in the model bench sets
delay=1e-12 (ngspice.COSIM_DELAY), and bias_en must rise within T_BIAS_EDGE of the third clk edge
after the release (that deck at tt: 150.072 ns with it, 151.071 ns with d_cosim's default
1 ns, ngspice 45). Then the logic alone runs from random initial values in Verilator over
three seeds (athalf.xinit: its xinit_* figures, an Error line on a mismatch), where an
unknown-output check could not fail (Verilator is two-state).

Checks (each is one pass or one failure; `logic.failures` is the number that failed):
  every case: bias_en up within
  200 ns of it and never down after; dcc_en high only inside a lock-high interval, rising after
  lock rose; lock never high with cal_fail (in phase_hits, whose losses the logic reports with
  cal_fail and the loop left closed, never while cal_fail and hold are both high: FAIL);
  trim equal to the expected code (3'b100, or the
  written one from 100 ns after its write); the STATUS register read at the end equal to
  {band, hold, dcc_en, cal_fail, lock}; lock_in_phase: at every rise of lock, the last
  N_RUN = N_PHASE + 4 T_CONF + RUN_DELAY = 168 reference edges or more in a row, counted from
  the first one inside the window to the rise, had a feedback edge inside the sampler's
  window, -tau_lead < t_fb - t_ref < tau_lag (in_phase, phase_run: the model PFD's own edges
  xm.dref and xm.dfb from the VCD, the model's m_tau_lag and m_tau_lead from the case's
  parameters, sampler_thresholds): the logic counts N_PHASE highs of pok, then T_CONF clk
  cycles (4 reference edges each) of the flag, and at least 10 more edges pass in its flops
  (the logic's header: 170 at least), so a rise on fewer says lock came without phase or
  without the confirmation; a logic with N_PHASE = 20 gives at most 161 (tests/test_lock.py
  runs the planted tests/faults/logic_phase_short.patch against this rule).
  cold_start: lock within 12 us of the reset's release (the specification, section "Rows",
  row 7); band at lock one of the search rule's codes (search_bands, BAND_TOL = 0); lock held
  to the end; dcc_en up within 1 us of lock; hold low at the end; no cal_fail.
  relock: lock before the jump; lock falls within T_PHASE_LOSS = 0.1 us of it (the phase:
  the header's 70 ns and a cycle); hold still low two clk cycles after the fall (TRACK, the
  loop closed); hold up again (the search from PARK) within 6 us of the jump (the slip sum);
  lock again within 12 us of the fall; the band then one of the rule's codes for the new
  reference; no cal_fail; dcc_en up at the end.
  phase_jump: lock before the jump, its fall within T_PHASE_LOSS of it; hold low and the band
  unchanged from the jump to the end; lock again within T_PHASE_RELOCK = 3 us of the fall and
  at the end, dcc_en up at the end; lock within 12 us; band the rule's; no cal_fail.
  edge_code0, edge_code15: as cold_start, and the loop closed (hold's fall) within T_STATE =
  0.1 us of the header's 9.14 / 7.74 us, and the band 0 / 15.
  pump_dead: lock and dcc_en never up; TRACK (hold low) MAX_TRIES times, each T_TRACK long
  within T_STATE; cal_fail up within T_STATE of the header's 51.86 us; at the end FAIL
  (cal_fail and hold high, lock low), cal_fail held.
  pump_quarter: lock rises (lock_in_phase above), held to the end, dcc_en up within 1 us of
  it, hold low at the end, state LOCKED at the end, band the rule's, no cal_fail.
  override: band equal to the override code from 100 ns after the write to the end (no
  search); the loop closed (hold low) within 3 us of the reset's release; lock within 12 us; no
  cal_fail.
  bypass: lock within 12 us; band one of the rule's codes; dcc_en low until the bypass is
  cleared, then up within 200 ns; no cal_fail.
  midway, midway_off: lock within 12 us; band at lock one of search_bands' codes (midway
  k or k + 1, midway_off k + 1 alone); no cal_fail.
  cal_fail_*: cal_fail up within 12 us and held to the end; lock and dcc_en never up; after
  cal_fail, hold high, bias_en high and band constant at 15 (high, reach) or 0 (low).
  ref_stop, ref_return: lock before the stop; the flag (CTRL bit 2) low at the last edge and
  up within T_REFLOSS = 0.3 us of it (the logic's header: 0.3 us at most), lock and dcc_en down and
  hold up within T_REFLOSS; the band unchanged to the end; no cal_fail. ref_stop: the flag
  held over the read window, lock low and hold high at the end, the output running (the
  model's fb over the window's last 0.5 us within 5 % of 2.40 GHz: out_f_pct). ref_return:
  the flag down within T_REFLOSS of the return, the loop closed again (hold's fall) within
  PARK + T_REFLOSS + T_STATE (1.50 us) of it with no band change (no search), lock again
  within T_REF_RELOCK = 3.5 us of the return and up at the end, dcc_en up at the end.
  phase_hits: lock before the first hit; lock down within T_PHASE_LOSS of each hit and up
  again before the next (and after the third); cal_fail up within a clk cycle of the third
  fall, once, and held; hold low and the band unchanged from the first hit to the end; lock
  and dcc_en up at the end.
  pump_dead_near: lock and dcc_en never up; the loop closed (a TRACK span of 5 us or more).

Figures: cases, failures, and per case (CASE_...): lock_us (release to first lock), band,
band_search (the rule's code), band_nearest (the code nearest 2.40 GHz at the park voltage),
count_split (counts: how far apart the distances of the bracketing pair from 2.40 GHz are;
count_split_after for relock's new reference), dcc_delay_ns, loss_us, relock_us, fail_us,
search_again_us (relock: the jump to hold's rise), close_us, track_spans, phase_run_max
(the longest run of reference edges in phase while the loop was closed, against N_PHASE) and
track_f_pct (the oscillator's offset from 2.40 GHz over the first TRACK span) in pump_dead and
pump_dead_near; flag_ns, lock_fall_ns, dcc_en_fall_ns, hold_rise_ns (after the reference's last
edge), out_f_pct (ref_stop), flag_fall_ns, close_us, relock_us (after the return: ref_return);
loss_us_max, relock_us_max, fail_us (phase_hits);
checks_failed, scale (a scaled table's factor), icp_factor (the pump's); what lock did
(lock_figures, in every case): lock_rises, lock_falls, lock_final, hold_final,
cal_fail_final, phase_run_min (the fewest edges in phase up to a rise), with a comment of
the rise and fall times and the state at the end (final_state); wall_s and cpu_s (the
ngspice run's CPU seconds) per case; pump_quarter_lock_delay_us (its lock less the cold
start's); cases_cpu_s and wall_s in all. A case that fails stays in and is counted.
The output while the loop is not locked (output_figures, from the model's fb: the
oscillator's frequency is 12 over fb's period; printed, no row): cold_start_search_f_min_ghz
and _max_ghz (the least and greatest of the trial bands' mean frequencies over their count
windows, W_SEARCH = 1.28 us before each trial's end) with _min_pct and _max_pct (their
offsets from 2.40 GHz), cold_start_close_f_ghz and _pct (the band taken's frequency over
its own trial window: what the loop closes from), cold_start_pullin_f_min_ghz and _max_ghz
with _pct (the least and greatest frequency over one fb period, 12 oscillator cycles, from
hold's fall to lock's rise), and CASE_fail_f_ghz and _fail_pct in the cal_fail cases (from
100 ns after cal_fail to the run's end); comment lines give each trial's band and frequency
and when the pull-in's extremes came.

Run (`signoff sim signoff/athalf.toml logic --corner tt` on the tree of cec2f9a with the
logic's confirmation (T_CONF), lost-reference detector and losses' report, and the cases
ref_stop, ref_return, phase_hits and pump_dead_near; the model with the logic through
d_cosim, block parameters measured on the transistor blocks at tt, the sampler's window
tau_lag 64.5 ps, tau_lead 67.5 ps): 18 cases, 0 failed checks; the random-initial runs 0
wrong values, 0 differing, 468 checks. The lock times and each case's figures are in the
logic's header (rtl/athalf_ctrl.sv, Run): cold_start lock 9.160 us (9.000 us before the
confirmation), 171 reference edges in phase at the rise (168 asked), edge_code0 10.400 us;
ref_stop's flag 228 ns after the reference's last edge; ref_return's lock 2.835 us after
the return with no search; phase_hits' three losses each back in 1.200 us, cal_fail with
the third and the loop closed; pump_dead_near never locks, at most 53 edges in a row in
phase. The same cases' cost: 486.9 s wall in all, the cases 361.0 s of ngspice CPU (the flow
beside it).

Earlier run (at commit f9dceb0, 14 cases, before the confirmation: lock came on N_PHASE
edges and the flag's delay alone):
(`signoff sim` of this bench at tt at commit f9dceb0: the logic with pok (rtl at
2375fa2) and the model's lock-sampler twin with the sized sampler (74c4706) merged; the
configuration a working copy of signoff/athalf.toml with the cell lock_sampler listed, which
the sampler's threshold measurement needs; the model with the logic through d_cosim, block
parameters measured on the transistor blocks at tt, the sampler's window tau_lag 64.5 ps,
tau_lead 67.5 ps): 14 cases, 0 failed checks; the random-initial runs 0 wrong values, 0
differing, 468 checks. cold_start: lock 9.000 us after the release on band 7, the rule's code
and the nearest (ideal counts off 256 at the park voltage: band 7 +0.69, band 8 -2.57,
count_split 1.88; band 7 alone passes), 138 reference edges in phase up to the rise (the phase
in the window from about 8.31 us: the frequency windows, not the phase, set the time, as the
header's budget has it for k = 0), dcc_en 20 ns after lock; relock: lock 9.000 us on band 7,
lost 0.052 us after the jump (on the phase; the old detector's slip sum took 1.523 us), the
loop still closed, the search again from 0.934 us after the jump (the slip sum in TRACK), lock
back 8.214 us after the loss on band 1 (the rule's, split 3.67; 174 edges in phase);
override: band 6, the loop closed at 2.120 us, lock at 3.400 us; bypass: lock 9.000 us on
band 7, dcc_en 40 ns after the clear; midway (scale 1.00368, split 0, either passes): band 7,
lock 9.000 us; midway_off (scale 1.00887, band 8 -0.32 and band 7 +2.97 counts, split 2.65,
band 8 alone passes): band 8, lock 9.000 us (trials 8, 12, 10, 9: band 8 kept its bit, then
was kept against band 9 at -3.39); cal_fail_high / cal_fail_low / cal_fail_reach (scales
1.19031 / 0.839462 / 1.13589): cal_fail at 7.720 / 9.120 / 7.720 us on band 15 / 0 / 15,
never lock; phase_jump: lock lost 0.055 us after the 90-degree jump, the loop closed on band
7 throughout, lock again 0.560 us after the loss (45 edges in phase); edge_code0 (scale
0.901935, band 0 -1.0 counts): the fifth window, the loop closed at 9.120 us, lock at
10.400 us on band 0 (1.60 us inside row 7's 12 us; the header's budget: 11.70 us with two
spoiled windows); edge_code15 (scale 1.09775, band 15 +1.0): closed at 7.720 us, lock at
9.000 us on band 15; pump_dead: never lock, the oscillator +0.271 % off 2.40 GHz over the
first TRACK span, at most 10 reference edges in a row in phase (phase_run_max, against
N_PHASE = 32), TRACK three times for 10.24 us each, cal_fail at 51.840 us (the header's
51.86), FAIL at the end; pump_quarter: lock at 9.540 us, 0.540 us after the cold start's
(pump_quarter_lock_delay_us; 45 edges in phase up to the rise), held, LOCKED at the end. The
output while not locked: the cold start's trial windows 2.3759 GHz (band 8, -1.01 %) to
2.5020 GHz (band 4, +4.25 %), band 6 2.4366 GHz, band 7 2.4065 GHz; at the close (7.720 us)
2.4065 GHz (+0.27 %); from there to lock 2.3120 GHz (-3.67 %, 16 ns after the close) to
2.4073 GHz (+0.30 %, 265 ns after) over one fb period; after cal_fail 2.6125 GHz (+8.86 %), 2.2250 GHz
(-7.29 %) and 2.4931 GHz (+3.88 %) in cal_fail_high, _low and _reach (on their scaled
tables). Lock times are 1 ns earlier than at 79362c0 (9.001 us there): d_cosim's output
delay, now 1 ps. The same cases at 6ecaa96 (the first-cut sampler, 85.5 / 76.5 ps) gave the
same times but phase_jump's relock (0.520 us) and pump_quarter's lock (9.520 us); at d38da99
(the sampler's first sizing, 67.5 / 67.5 ps) the same as here.

Cost (the same run, one case at a time, beside other benches on the 8 cores): 585 s wall in
all (wall_s), of which the block parameters 148 s and the random-initial runs 14 s; the
cases 435.7 s CPU (ngspice): cold_start 21.8, relock 46.8, override 9.0, bypass 17.2, midway
18.1, midway_off 18.8, cal_fail_high 16.5, cal_fail_low 23.8, cal_fail_reach 20.5, phase_jump
30.7, edge_code0 23.5, edge_code15 26.9, pump_dead 131.4, pump_quarter 30.7 s (the nine cases
of 79362c0 192.5 s against 195.8 s there; the five new 243.2 s, pump_dead's 52.56 us most of
it: it must run to FAIL). The clean-clone CI run
at 958135c, before the model counted the divider in the oscillator's phase and took its
B-sources into Verilog-A, gave 1848 s for the eight cases before midway_off (cold_start
222 s). The case lengths stay: each case's checks
decide at its end (the span a lock is held, the safe state after cal_fail, the bypass's
clear) but three: relock's relock and the lock of midway and midway_off come about 4 and
1.5 us before their ends, a few seconds of CPU, and the checks that hold over the whole run
(no cal_fail, dcc_en only inside lock) would judge a shorter run. Exits non-zero with a line
starting `Error` when a run fails or its VCD can't be read (the case's checks can't run).
"""
import copy
import math
import re
import resource
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners, ngspice, search, xinit

ROOT = corners.ROOT
SO = ROOT / "build" / "rtl" / "athalf_ctrl_cosim.so"
JOBS = 1                # cases run at a time: one (signoff already runs benches side by side)
OSDI = ROOT / "build" / "models" / "vco.osdi"
MODEL = ROOT / "models" / "athalf_model.spice"

F_REF = 200e6
N_DIV = 12
TARGET = F_REF * N_DIV           # 2.40 GHz
T_RST = 100e-9                   # reset release
T_COLD = 12e-6                   # the specification's cold start to lock, row 7
BAND_TOL = 0                     # codes: band found against the search rule's (athalf.search)
SPLIT = 2.0                      # counts: the nearer of two is certain at this distance split
SPLIT_ABOVE = 1.0                # counts: the code above, farther, is never taken at this split
T_JUMP = 10.0e-6                 # relock: reference jump
SWITCH_GAP = 0.2                 # a reference change: the new source's first rise after t_on
PHASE_JUMP = 0.25                # phase_jump: the reference 90 degrees (a quarter period) later
T_PJUMP = 10.0e-6                # phase_jump: when
T_PHASE_LOSS = 0.1e-6            # lock falls within this of the phase leaving the sampler's
                                 # window (the logic's header: about 70 ns, two fb200 edges and
                                 # two to three clk cycles)
T_PHASE_RELOCK = 3e-6            # phase_jump: lock again within this of its fall
N_PHASE = 32                     # the logic's N_PHASE: fb200 edges in a row with pok high for
                                 # lock (tests/test_logicbench.py holds it to rtl/athalf_ctrl.sv)
T_CONF = 32                      # the logic's T_CONF: clk cycles of the phase flag up in TRACK
                                 # before lock (tests/test_logicbench.py holds it to the RTL)
RUN_DELAY = 8                    # reference edges: at least 10 more come between the first in
                                 # phase and lock (pok's second flop, the flag's two clk flops,
                                 # lock's own clk edge: the logic's header), 8 of them counted
N_RUN = N_PHASE + 4 * T_CONF + RUN_DELAY   # reference edges in phase from the first inside the
                                 # window to a lock rise: 168; a logic with N_PHASE = 20 gives
                                 # at most 161 (20 + 128 + 13)
T_STOP = 10.0e-6                 # ref_stop, ref_return: the reference stops
T_BACK = 11.0e-6                 # ref_return: the reference returns
T_REFLOSS = 0.3e-6               # the flag, lock's and dcc_en's fall, hold's rise within this of
                                 # the reference's last edge (the logic's header: 0.3 us at most)
T_REF_RELOCK = 3.5e-6            # ref_return: lock again within this of the reference's return
                                 # (the header: the flag's fall 0.2 us, PARK 1.10 us, then two
                                 # lock windows 1.28 us or the phase's settling and 0.87 us)
T_HITS = (10.0e-6, 11.6e-6, 13.2e-6)   # phase_hits: three 90-degree phase jumps (within 10.24 us)
NEAR = 0.0005                    # pump_dead_near: the band taken this far above 2.40 GHz at the
                                 # park voltage (0.05 %)
T_TRACK_S = 16 * 32 / 50e6       # the logic's TRACK time-out, T_TRACK windows of N_LOCK clk
                                 # cycles: 10.24 us
MAX_TRIES = 3                    # the logic's searches without a lasting lock before FAIL
T_PARK_S = 55 / 50e6             # the logic's PARK, 1.10 us
T_CLOSE_4 = 7.74e-6              # the logic's header: the loop closes this long after the
T_CLOSE_5 = 9.14e-6              # release with four search windows, and with the fifth
T_CLOSE_0 = 2.14e-6              # ... of which the reset's synchroniser, BIAS and PARK
T_STATE = 0.1e-6                 # a state's time from the header's figure within this
EDGE_COUNT = 1.0                 # edge_code0 / edge_code15: the end band this many counts
                                 # (ideal, 0.39 % each) inside 2.40 GHz at the park voltage
QUARTER = 0.25                   # pump_quarter: the pump's current factor
JUMP = 0.06                      # relock: the new 12-fold reference above the band's top
MISS = 0.002                     # out_of_reach: band 15 at 0.40 V this far above 2.40 GHz
T_WRITE = 0.3e-6                 # override, bypass: register writes
T_CLEAR = 10.2e-6                # bypass: bypass cleared
T_LOSS = 6e-6                    # relock: lock must fall within this of the jump
T_DCC = 1e-6                     # dcc_en up within this of lock
T_KNOWN = 100e-9                 # outputs known from this after the release
T_BIAS = 200e-9                  # bias_en up within this of the release
T_APPLY = 100e-9                 # a write's effect within this
T_CLK = 20e-9                    # clk50's period
T_CLOSE = 3e-6                   # override: loop closed within this of the release
# reference edges: the model runs' own (athalf.behaviour.M_REF_EDGE, 5 ps). The model's PFD reads
# only ref's crossing, which its pacer steps through finely: over a 50 ps edge that took
# 25 steps of 1 ps an edge (a 2 us run of the override case: 100681 time points and 54.3 s
# with 50 ps edges, 63526 and 31.7 s with 5 ps, ngspice rusage on the same deck)
REF_EDGE = 5e-12                 # equal to athalf.behaviour.M_REF_EDGE (tests/test_logicbench.py)
# largest time step: as the model bench's runs (0.6 over the table's lowest frequency, 2.1
# GHz at tt). The bypass case's time once stood still at a register write's edge (10.2 us)
# with no error, at 1 ns and again at 0.28 ns: the cause was a reference pwl vertex 3e-19 s
# from that write's breakpoint, fixed where the vertices are written
# (athalf.behaviour.pwl_pulses, doc/failures/model_phase_node.md), not by this step
TMAX = 0.28e-9
# the wrapper deck: bias_en's rise on the third clk edge after the release (150.05 ns, its
# edge's middle) within this span: the edge plus the adc_bridge's and d_cosim's 1 ps each and
# the time step, short of d_cosim's default 1 ns delay
T_BIAS_EDGE = (150e-9, 150.5e-9)

# The model's fb (models/athalf_model.spice: the divide-by-12 of the oscillator's crossings,
# a digital node with exact event times), written to the VCD beside the logic's nodes: the
# oscillator's frequency is N_DIV over its period
FB_NODE = "xm.dfb"
REF_NODE = "xm.dref"             # the reference as the model's PFD (and its sampler) reads it
W_SEARCH = search.N_WINDOW / search.F_CLK   # a search window, 1.28 us

# Addresses and the order of the cosim wrapper's vectors (rtl/athalf_ctrl_cosim.sv).
A_CTRL, A_TRIM, A_STATUS, A_COUNT = 0, 1, 2, 3
IN_VEC = ["rst", "clk", "fb", "fb200", "pok", "we", "a1", "a0"] + [f"d{k}" for k in range(7, -1, -1)]
# the deck's analog nodes that the adc_bridge reads into IN_VEC, in its order (pok: the
# model's lock sampler)
ADC_IN = "rst clk50 fb50 fb200 pok we a1 a0 d7 d6 d5 d4 d3 d2 d1 d0"
OUT_VEC = (["bias_en", "hold", "b3", "b2", "b1", "b0", "t2", "t1", "t0", "dcc_en", "lock",
            "cal_fail"] + [f"r{k}" for k in range(7, -1, -1)])
TO_MODEL = ["bias_en", "hold", "dcc_en", "b0", "b1", "b2", "b3", "t0", "t1", "t2"]


class LogicBenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    tstop: float
    ref: list = field(default_factory=lambda: [(0.0, F_REF)])   # (from time, frequency)
    writes: list = field(default_factory=list)                  # (time, addr, data)
    reads: list = field(default_factory=list)                   # (from, to, addr) read windows
    scale: float = 1.0                                          # band table scale
    icp: float = 1.0                                            # pump current's factor
    info: dict = field(default_factory=dict)                    # what the checks need


# ----------------------------------------------------------------------------- the table

def band_at(table, vpoints, v):
    """Each band's frequency at vctrl V, linear between the table's points (16 values)."""
    table = np.asarray(table, dtype=float)
    vpoints = np.asarray(vpoints, dtype=float)
    if table.ndim != 2 or table.shape[0] != 16 or table.shape[1] != len(vpoints) or len(vpoints) < 2:
        raise LogicBenchError(f"band table of shape {table.shape} with {len(vpoints)} vctrl points")
    if not np.all(np.diff(vpoints) > 0) or not np.all(np.isfinite(table)):
        raise LogicBenchError("band table with unordered vctrl points or non-finite frequencies")
    return np.array([np.interp(v, vpoints, row) for row in table])


def nearest_band(table, vpoints, park_v, target):
    """The band code whose frequency at the park voltage is nearest TARGET."""
    return int(np.argmin(np.abs(band_at(table, vpoints, park_v) - target)))


def override_band(table, vpoints, park_v, target):
    """A band next to the nearest whose tuning range holds TARGET with the larger margin;
    the nearest itself when neither neighbour's range holds it."""
    near = nearest_band(table, vpoints, park_v, target)
    best, margin = near, 0.0
    for code in (near - 1, near + 1):
        if 0 <= code <= 15:
            row = np.asarray(table[code], dtype=float)
            m = min(row.max() - target, target - row.min())
            if m > margin:
                best, margin = code, m
    return best


def jump_target(table, band):
    """Relock case: JUMP above the top of BAND's range; it must be inside band 0's range."""
    target = (1 + JUMP) * float(np.max(table[band]))
    if target > float(np.max(table[0])):
        raise LogicBenchError(f"no reference jump: {JUMP:.0%} above band {band} ({target / 1e9:.3f} GHz) "
                              f"is beyond the bank's top")
    return target


def scale_for(table, low):
    """cal_fail cases: the factor that puts the whole bank 5 % above (low=False) or below
    (low=True) 2.40 GHz."""
    table = np.asarray(table, dtype=float)
    return 0.95 * TARGET / table.max() if low else 1.05 * TARGET / table.min()


def scale_midway(f_park, target=TARGET):
    """Case midway: (factor, k) that puts TARGET midway between bands k and k + 1 at the park
    voltage (F_PARK, 16 values), k the pair that holds TARGET unscaled (the nearest pair to it
    when the bank misses it)."""
    f = np.asarray(f_park, dtype=float)
    if f.shape != (16,) or not np.all(np.isfinite(f)) or np.any(np.diff(f) >= 0):
        raise LogicBenchError("park frequencies must be 16 finite values falling with the code")
    mids = 0.5 * (f[:-1] + f[1:])
    k = int(np.argmin(np.abs(mids - target)))
    return float(target / mids[k]), k


def scale_off_centre(f_park, target=TARGET):
    """Case midway_off: (factor, k) that puts TARGET between bands k and k + 1 at the park
    voltage (F_PARK, 16 values; k the pair of scale_midway) near band k + 1, the code above
    the code found (one band lower in frequency), a quarter of the way from it to the SPLIT
    line: its distance from band k + 1 (ideal counts) is (s - SPLIT) / 4 and from band k
    s - (s - SPLIT) / 4, s the step between them once scaled, so the two distances differ by
    (s + SPLIT) / 2, (s - SPLIT) / 2 counts beyond SPLIT: only band k + 1 passes
    (search_bands). This is the side where the farther band is the code found, the pick that
    only the SPLIT line excludes. Band k + 1 counts 255 or 256 by fb200's phase: kept, it is
    the code found and ends the search against band k + 2, 2 or more counts farther; not
    kept, band k (258 or 259) is found and the nearer-of-two step must take the code above.
    Either way band k is a wrong pick. Raises when the step is not above SPLIT (no place
    where only the nearer passes)."""
    _, k = scale_midway(f_park, target)
    f = np.asarray(f_park, dtype=float)
    x = f / target * search.COUNT_NOMINAL                    # unscaled ideal counts
    step = x[k] - x[k + 1]
    # factor: 256 - factor x[k + 1] = (factor step - SPLIT) / 4
    factor = (search.COUNT_NOMINAL + SPLIT / 4) / (x[k + 1] + step / 4)
    if factor * step <= SPLIT:
        raise LogicBenchError(f"bands {k} and {k + 1} are {factor * step:.2f} counts apart: "
                              f"no place where only the nearer passes")
    return float(factor), k


def scale_out_of_reach(table, margin=None):
    """Case out_of_reach: the factor that puts band 15's frequency at the table's lowest vctrl
    point (the bottom of the pump's output range, 0.40 V) MARGIN (default MISS) above TARGET:
    no band reaches TARGET inside the pump's range, band 15 only just misses it."""
    margin = MISS if margin is None else margin
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] != 16 or not np.all(np.isfinite(table)):
        raise LogicBenchError(f"band table of shape {table.shape}")
    return float((1 + margin) * TARGET / table[15][0])


def park_frequencies(measured, factor=1.0):
    """The model oscillator's frequency of each band code at the park voltage (its quadratic,
    athalf.behaviour.model_frequency), with the table scaled by FACTOR."""
    from . import behaviour
    park = float(measured["park_v"])
    return np.array([factor * behaviour.model_frequency(measured, b, park) for b in range(16)])


def count_offsets(f_park, target=TARGET):
    """Each band's ideal search count less the nominal (counts, real-valued: 256 f / TARGET -
    256) for bands at F_PARK (16 values) and the reference TARGET / 12."""
    f = np.asarray(f_park, dtype=float)
    if f.shape != (16,) or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LogicBenchError("park frequencies must be 16 positive finite values")
    return search.COUNT_NOMINAL * (f / target - 1.0)


def search_pair(f_park, target=TARGET):
    """The two codes between which TARGET lies at the park voltage: (k, k + 1), k the highest
    code whose frequency is TARGET or more and k + 1 the code above it, one band lower in
    frequency (the search's code found and code above for ideal counts); (0, 1) when the
    whole bank is below TARGET, (15,) when it is above."""
    x = count_offsets(f_park, target)
    if np.any(np.diff(x) >= 0):
        raise LogicBenchError("park frequencies must fall with the code")
    high = [c for c in range(16) if x[c] >= 0]
    if not high:
        return (0, 1)
    return (15,) if high[-1] == 15 else (high[-1], high[-1] + 1)


def search_bands(f_park, target=TARGET):
    """The codes the logic's search may end on for bands at F_PARK and the reference
    TARGET / 12 (athalf.search on the frequencies scaled to its 2.40 GHz). A window's count
    is floor(x) or floor(x) + 1 for the ideal count x (by fb200's phase at its two samples),
    so each count is off x by less than one, and the sum of the two that the nearer-of-two
    step compares is off the ideal sum by less than two. Of the pair that brackets TARGET
    (search_pair: the code found, above TARGET, and the code above it, below), the nearer is
    taken whenever the two distances from TARGET differ by SPLIT = 2 counts or more. Under
    that, the code found, when farther, may be taken (the split under 2 counts); the code
    above, when farther, only with the split under SPLIT_ABOVE = 1 count: the rule takes it
    only when its count is strictly nearer, which needs the two counts' sum 513 or more, and
    that sum is under the ideal sum + 2 (a tie keeps the code found). At the bank's low end
    (the pair 0, 1 both below TARGET) the farther, code 1, may be taken with the step under
    SPLIT. Returns (the rule's result on ideal counts, sorted codes); the rule's own code is
    always among them (LogicBenchError otherwise)."""
    f = np.asarray(f_park, dtype=float) * (search.F_TARGET / target)
    r = search.search(f)
    pair = search_pair(f_park, target)
    x = count_offsets(f_park, target)
    d = np.abs(x)
    near = min(pair, key=lambda c: d[c])
    codes = {near}
    if len(pair) == 2:
        far = pair[1] if near == pair[0] else pair[0]
        bracket = x[pair[0]] >= 0 > x[pair[1]]
        line = SPLIT_ABOVE if far == pair[1] and bracket else SPLIT
        if abs(d[pair[0]] - d[pair[1]]) < line:
            codes.add(far)
    if r.code not in codes:
        raise LogicBenchError(f"the rule's code {r.code} is not among the codes {sorted(codes)} "
                              f"allowed for the pair {pair}")
    return r, sorted(codes)


def pair_offsets(f_park, target=TARGET):
    """The ideal count offsets from the nominal of search_pair's codes: {code: counts}."""
    x = count_offsets(f_park, target)
    return {c: round(float(x[c]), 3) for c in search_pair(f_park, target)}


def count_split(f_park, target=TARGET):
    """|D_a - D_b|: how far apart (counts) the distances from TARGET of the two codes of
    search_pair are; None for an end of the bank with one code."""
    pair = search_pair(f_park, target)
    if len(pair) == 1:
        return None
    d = np.abs(count_offsets(f_park, target))
    return float(abs(d[pair[0]] - d[pair[1]]))


# ----------------------------------------------------------------------------- the deck

def pwl(points, vdd):
    """A pwl of logic levels: POINTS are (time, 0 or 1) steps, edges of 100 ps."""
    words = ["0", f"{vdd * points[0][1]:g}"] if points and points[0][0] == 0 else ["0", "0"]
    level = float(words[1])
    for t, bit in points:
        if t <= 0:
            continue
        new = vdd * bit
        if new != level:
            words += [f"{t:.12g}", f"{level:g}", f"{t + 100e-12:.12g}", f"{new:g}"]
            level = new
    return "pwl(" + " ".join(words) + ")"


def register_pwls(writes, vdd, reads=()):
    """pwl sources of we, a1, a0, d7..d0: each write sets address and data at its time,
    raises we 5 ns later for 60 ns (three clk edges), and restores address STATUS and data 0
    at 80 ns. READS, (from, to, addr): the address ADDR from FROM to TO (no write), then
    STATUS again; a read window that overlaps another or a write raises."""
    steps = {name: [(0.0, 0)] for name in ["we", "a1", "a0"] + [f"d{k}" for k in range(8)]}
    steps["a1"] = [(0.0, 1)]                      # rest at STATUS (2)
    spans = sorted([(t, t + 80e-9) for t, _, _ in writes] + [(a, b) for a, b, _ in reads])
    if any(b <= a for a, b in spans) or any(c < b for (_, b), (c, _) in zip(spans, spans[1:])):
        raise LogicBenchError(f"register writes {writes} and reads {reads} overlap")
    for t0, t1, addr in reads:
        steps["a1"] += [(t0, (addr >> 1) & 1), (t1, 1)]
        steps["a0"] += [(t0, addr & 1), (t1, 0)]
    for t, addr, data in sorted(writes):
        for k in range(8):
            steps[f"d{k}"] += [(t, (data >> k) & 1), (t + 80e-9, 0)]
        steps["a1"] += [(t, (addr >> 1) & 1), (t + 80e-9, 1)]
        steps["a0"] += [(t, addr & 1), (t + 80e-9, 0)]
        steps["we"] += [(t + 5e-9, 1), (t + 65e-9, 0)]
    steps = {name: [points[0]] + sorted(points[1:]) for name, points in steps.items()}
    return {name: pwl(points, vdd) for name, points in steps.items()}


def reference_switches(ref):
    """The reference's sources for a schedule REF of (time, frequency) or (time, frequency,
    gap): a list of (frequency, delay, t_on, t_off) a source, t_off None for the last. Each
    change waits for the old source's next low half and takes place in its middle (t_on of
    the new source); the new source rises GAP old periods later (SWITCH_GAP = 0.2 unless
    given), so that the switch never cuts an edge. The old source's next edge would have come
    0.25 old periods after t_on: a gap of 0.25 + x delays the reference by x of its period
    (x = PHASE_JUMP, 90 degrees, in the phase_jump case). A frequency of 0 stops the
    reference (no edges: ref_stop, ref_return) in the old source's low half as a change does;
    the source after a stop rises at its own start time."""
    out = []
    for k, entry in enumerate(ref):
        start, freq = entry[:2]
        gap = entry[2] if len(entry) > 2 else SWITCH_GAP
        if freq < 0 or (freq == 0 and k == 0) or (k and start <= ref[k - 1][0]) or not 0 <= gap < 0.75:
            raise LogicBenchError(f"reference schedule {ref}")
        delay = t_on = 0.0
        if k:
            f_old, d_old, on_old, _ = out[-1]
            if f_old == 0:
                t_on = delay = start
            else:
                period = 1.0 / f_old
                n = math.floor((start - d_old) / period)
                t_on = d_old + n * period + 0.75 * period
                delay = t_on + gap * period
            out[-1] = (f_old, d_old, on_old, t_on)
        out.append((freq, delay, t_on, None))
    return out


def reference_lines(ref, vdd, tstop):
    """The reference for a schedule REF up to TSTOP: one pwl source of the pulses that each
    frequency's source gives inside its window (reference_switches: each change in the old
    source's low half, the new one rising 0.2 old periods later), edges of REF_EDGE, through
    50 ohm. One pwl and no switching B-source: a pulse source missed the breakpoint at the
    end of some of its 5 ps rises (athalf.behaviour.pwl_pulses), and a B-source's expression
    tree costs ngspice a few us every iteration."""
    from . import behaviour
    starts, periods = [], []
    for freq, delay, t_on, t_off in reference_switches(ref):
        if freq == 0:
            continue                              # stopped: no edges
        period = 1.0 / freq
        end = tstop if t_off is None else min(t_off, tstop)
        s = delay
        while s < end:
            if t_off is not None and s + period / 2 + REF_EDGE > t_off:
                break
            starts.append(s)
            periods.append(period)
            s += period
    if not starts or np.any(np.diff(starts) <= 0):
        raise LogicBenchError(f"reference schedule {ref} gives no rising edges in order before {tstop:g} s")
    return [behaviour.pwl_pulses("vref refb 0", starts, periods, vdd, REF_EDGE), "rref refb ref 50"]


def params_text(params):
    """model_params' answer as .param lines (a text, a list of lines or a dict)."""
    if isinstance(params, str):
        return params
    if isinstance(params, dict):
        return "\n".join(f".param {k}={v}" for k, v in params.items())
    return "\n".join(str(line) for line in params)


def deck(case, header, netlist, params, vdd):
    from . import behaviour
    regs = register_pwls(case.writes, vdd, case.reads)
    d_in = " ".join(f"d_{n}" for n in IN_VEC)
    d_out = " ".join(f"d_{n}" for n in OUT_VEC)
    lines = [f"* Athalf logic bench, case {case.name}: athalf_ctrl (d_cosim, Verilator) around the model",
             header, netlist, params_text(params), f'.include "{MODEL}"',
             "vsupply vdd 0 {vdd}", "vground vss 0 0"]
    lines += reference_lines(case.ref, vdd, case.tstop)
    lines += [f"vrst rst 0 {pwl([(0.0, 0), (T_RST, 1)], vdd)}"]
    lines += [f"v{name} {name} 0 {text}" for name, text in regs.items()]
    lines += [
        "xm vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok athalf_model",
        "cload clk_out vss 200f",
        behaviour.UNLOADED,
        f".model lb_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
        f".model lb_dac dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=100p t_fall=100p)",
        ngspice.cosim_model("lb_ctrl", SO),
        f"aadc [{ADC_IN}] [{d_in}] lb_adc",
        f"actrl [{d_in}] [{d_out}] null lb_ctrl",
        "adac [" + " ".join(f"d_{n}" for n in TO_MODEL) + "] [" + " ".join(f"o_{n}" for n in TO_MODEL)
        + "] lb_dac",
    ]
    lines += [f"rlogic_{n} o_{n} {n} 1k" for n in TO_MODEL]
    vcd_nodes = " ".join([f"d_{n}" for n in ["rst"] + OUT_VEC] + [FB_NODE, REF_NODE])
    lines += [
        ".option method=trap",
        f".tran {TMAX:g} {case.tstop:.12g} 0 {TMAX:g}",
        ".control",
        f"pre_osdi {OSDI}",
        "run",
        f"eprvcd {vcd_nodes} > {case.name}.vcd",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------- the VCD

def parse_vcd(text):
    """Event times of each node of an ngspice eprvcd dump: {name: [(time_s, value)]}.

    Values are '0', '1', 'x' or 'z'. Raises LogicBenchError on a dump without a timescale,
    without definitions or with a change of an undeclared node or of an unknown value."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s*\$end", text)
    if not scale:
        raise LogicBenchError("VCD without a timescale")
    unit = int(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    codes = {}
    for match in re.finditer(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s*\$end", text):
        codes[match[1]] = match[2]
    if not codes or "$enddefinitions" not in text:
        raise LogicBenchError("VCD without variable definitions")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    events = {name: [] for name in codes.values()}
    now = 0.0
    for word in body.split():
        if word in ("$dumpvars", "$end"):
            continue
        if word.startswith("#"):
            try:
                now = int(word[1:]) * unit
            except ValueError:
                raise LogicBenchError(f"VCD time stamp {word!r}") from None
            continue
        value, code = word[0].lower(), word[1:]
        if value not in "01xz" or code not in codes:
            raise LogicBenchError(f"VCD change {word!r}")
        events[codes[code]].append((now, value))
    for name, changes in events.items():
        if not changes:
            raise LogicBenchError(f"VCD has no value of {name}")
    return events


def value_at(changes, t):
    """The value of a node at time T (its last change at or before T)."""
    value = changes[0][1]
    for time_, v in changes:
        if time_ > t:
            break
        value = v
    return value


def highs(changes, t_end):
    """The intervals (start, end) over which a node is 1, up to T_END."""
    out = []
    start = None
    for time_, v in changes:
        if v == "1" and start is None:
            start = time_
        elif v != "1" and start is not None:
            if time_ > start:
                out.append((start, time_))
            start = None
    if start is not None:
        out.append((start, t_end))
    return out


def lows(changes, t_end):
    """The intervals (start, end) over which a node is 0, up to T_END."""
    return highs([(t, "1" if v == "0" else "0") for t, v in changes], t_end)


def rises(changes):
    return [t for (t, v), (_, p) in zip(changes[1:], changes[:-1]) if v == "1" and p != "1"] + \
        ([changes[0][0]] if changes[0][1] == "1" else [])


def falls(changes):
    return [t for (t, v), (_, p) in zip(changes[1:], changes[:-1]) if v == "0" and p == "1"]


def word(events, names, t):
    """The integer that nodes NAMES (most significant first) hold at T, or None if unknown."""
    value = 0
    for name in names:
        bit = value_at(events[name], t)
        if bit not in "01":
            return None
        value = 2 * value + int(bit)
    return value


def band_changes(events):
    """Times at which the band word changes, with its new value: [(t, band)]."""
    times = sorted({t for n in ("b3", "b2", "b1", "b0") for t, _ in events[n]})
    out = []
    for t in times:
        b = word(events, ["b3", "b2", "b1", "b0"], t)
        if not out or out[-1][1] != b:
            out.append((t, b))
    return out


# ----------------------------------------------------------------------------- the phase

def sampler_thresholds(params):
    """(tau_lag, tau_lead), s: the model's lock-sampler thresholds m_tau_lag and m_tau_lead
    from PARAMS (model_params' .param text). Raises when either is missing, no number or not
    positive."""
    text = params_text(params)
    out = []
    for name in ("m_tau_lag", "m_tau_lead"):
        found = re.findall(rf"(?<![\w.]){name}\s*=\s*(\S+)", text)
        try:
            value = float(found[-1]) if found else float("nan")
        except ValueError:
            value = float("nan")
        if not (math.isfinite(value) and value > 0):
            raise LogicBenchError(f"the model's parameters give {found[-1] if found else 'no'} {name}")
        out.append(value)
    return tuple(out)


def in_phase(t_ref, t_fb, lag, lead):
    """For each reference edge of T_REF (rising edges, s), whether a feedback edge of T_FB lies
    inside the lock sampler's window: -LEAD < t_fb - t_ref < LAG (fb at most LAG late, at most
    LEAD early), as the sampler reads that pair of edges. Raises on edges that do not rise, a
    NaN, or a window that is not positive on both sides."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    for name, edges in (("reference", t_ref), ("feedback", t_fb)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise LogicBenchError(f"the {name} edges are not finite and rising")
    if not (lag > 0 and lead > 0):
        raise LogicBenchError(f"a sampler window of {lag!r} s late, {lead!r} s early")
    k = np.searchsorted(t_fb, t_ref - lead, side="right")       # first fb edge after ref - lead
    later = np.append(t_fb, np.inf)[k]
    return later < t_ref + lag


def phase_run(t_ref, ok, t):
    """How many reference edges in a row (T_REF, their in_phase flags OK) were in phase up to
    and including the last edge at or before T."""
    t_ref = np.asarray(t_ref, dtype=float)
    ok = np.asarray(ok, dtype=bool)
    if t_ref.shape != ok.shape:
        raise LogicBenchError("reference edges and their flags differ in length")
    upto = ok[t_ref <= t]
    bad = np.nonzero(~upto)[0]
    return int(upto.size - (bad[-1] + 1 if bad.size else 0))


def longest_run(t_ref, ok, t0, t1):
    """The most reference edges in a row in phase (T_REF, their in_phase flags OK) among the
    edges inside [T0, T1]."""
    t_ref = np.asarray(t_ref, dtype=float)
    ok = np.asarray(ok, dtype=bool)
    if t_ref.shape != ok.shape:
        raise LogicBenchError("reference edges and their flags differ in length")
    best = run = 0
    for flag in ok[(t_ref >= t0) & (t_ref <= t1)]:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


# ----------------------------------------------------------------------------- the wrapper

def wrapper_deck(vdd=1.8):
    """A tiny deck of the cosim wrapper alone: clk 50 MHz, fb50 and fb200 toggling, rst_n released at
    105 ns, TRIM written with 3'b010 at 300 ns, 600 ns; eprvcd into wrapper.vcd."""
    regs = register_pwls([(300e-9, A_TRIM, 0b010)], vdd)
    d_in = " ".join(f"d_{n}" for n in IN_VEC)
    d_out = " ".join(f"d_{n}" for n in OUT_VEC)
    lines = ["* athalf_ctrl_cosim's bit order in d_cosim",
             f"vclk clk50 0 pulse(0 {vdd:g} 10n 0.1n 0.1n 9.9n 20n)",
             f"vfb fb50 0 pulse(0 {vdd:g} 3n 0.1n 0.1n 9.6n 19.4n)",
             f"vfb200 fb200 0 pulse(0 {vdd:g} 1n 0.1n 0.1n 2.325n 4.85n)", "vpok pok 0 0",
             f"vrst rst 0 {pwl([(0.0, 0), (105e-9, 1)], vdd)}"]
    lines += [f"v{name} {name} 0 {text}" for name, text in regs.items()]
    lines += [f".model lb_adc adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p)",
              ngspice.cosim_model("lb_ctrl", SO),
              f"aadc [{ADC_IN}] [{d_in}] lb_adc",
              f"actrl [{d_in}] [{d_out}] null lb_ctrl",
              ".tran 1n 600n",
              ".control", "run",
              "eprvcd " + " ".join(f"d_{n}" for n in ["rst"] + OUT_VEC) + " > wrapper.vcd",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wrapper_problems(events):
    """What is wrong with the wrapper deck's EVENTS ({name: changes}, names of OUT_VEC):
    an empty list when the bits land where rtl/athalf_ctrl_cosim.sv says."""
    out = []
    band = ["b3", "b2", "b1", "b0"]
    trim = ["t2", "t1", "t0"]
    rdata = [f"r{k}" for k in range(7, -1, -1)]
    t = 100e-9                                      # in reset, after the first clk edge
    want = {"bias_en": 0, "hold": 1, "band": 8, "trim": 4, "dcc_en": 0, "lock": 0, "cal_fail": 0,
            "rdata": 0x88}
    got = {"bias_en": word(events, ["bias_en"], t), "hold": word(events, ["hold"], t),
           "band": word(events, band, t), "trim": word(events, trim, t),
           "dcc_en": word(events, ["dcc_en"], t), "lock": word(events, ["lock"], t),
           "cal_fail": word(events, ["cal_fail"], t), "rdata": word(events, rdata, t)}
    out += [f"{k} {got[k]} in reset (want {v})" for k, v in want.items() if got[k] != v]
    up = rises(events["bias_en"])
    if not up or not T_BIAS_EDGE[0] <= up[0] <= T_BIAS_EDGE[1]:
        out.append(f"bias_en up at {up[0] * 1e9 if up else None} ns (want the third clk edge "
                   f"after the release, {T_BIAS_EDGE[0] * 1e9:g} to {T_BIAS_EDGE[1] * 1e9:g} ns: "
                   "d_cosim's output delay set)")
    if word(events, trim, 500e-9) != 0b010:
        out.append(f"trim {word(events, trim, 500e-9)} after the write (want 2)")
    if word(events, rdata, 500e-9) != 0x88:
        out.append(f"STATUS read {word(events, rdata, 500e-9)} after the write (want 0x88)")
    return out


def wrapper_check(folder):
    """Run the wrapper deck in FOLDER: the list of wrapper_problems (raises if it can't run)."""
    ngspice.run(wrapper_deck(), folder, "wrapper")
    path = Path(folder) / "wrapper.vcd"
    if not path.is_file():
        raise LogicBenchError("the wrapper deck wrote no VCD")
    events = parse_vcd(path.read_text())
    return wrapper_problems({n: events[f"d_{n}"] for n in OUT_VEC})


# ----------------------------------------------------------------------------- the checks

def common_checks(events, case, t_end):
    """Checks that hold in every case: a list of (name, passed, detail)."""
    out = []
    t_rel = T_RST
    up = rises(events["bias_en"])
    down = [t for t in falls(events["bias_en"]) if t > t_rel]
    ok = bool(up) and up[0] <= t_rel + T_BIAS and not down
    out.append(("bias_en", ok, f"up at {up[0] * 1e9:.0f} ns" if up else "never up"))
    lock_hi = highs(events["lock"], t_end)
    bad = []
    for a, b in highs(events["dcc_en"], t_end):
        if not any(la < a and b <= lb for la, lb in lock_hi):
            bad.append(f"{a * 1e6:.3f}-{b * 1e6:.3f} us")
    out.append(("dcc_only_in_lock", not bad, ", ".join(bad) or "ok"))
    # lock never high with cal_fail; in a case that expects the losses' report (info
    # "reports": cal_fail raised with the loop closed, hold low) lock may come back with
    # cal_fail, but only while hold stays low (never in the stopped state)
    spans = highs(events["cal_fail"], t_end)
    if case.info.get("reports"):
        spans = [(max(c, h0), min(d, h1)) for c, d in spans for h0, h1 in highs(events["hold"], t_end)
                 if min(d, h1) > max(c, h0)]
    both = [(max(a, c), min(b, d)) for a, b in lock_hi for c, d in spans if min(b, d) > max(a, c)]
    out.append(("no_lock_with_cal_fail", not both, f"{len(both)} overlaps"))
    expect = [(0.0, 0b100)] + [(t + T_APPLY, d & 7) for t, a, d in sorted(case.writes) if a == A_TRIM]
    wrong = []
    times = sorted({t for n in ("t2", "t1", "t0") for t, _ in events[n]} | {t for t, _ in expect}
                   | {t_rel + T_KNOWN, t_end})
    for t in times:
        if t < t_rel + T_KNOWN:
            continue
        want = [v for s, v in expect if s <= t][-1]
        got = word(events, ["t2", "t1", "t0"], t)
        if any(s - T_APPLY <= t < s for s, _ in expect[1:]):
            continue                              # a write in progress
        if got != want:
            wrong.append(f"{got} at {t * 1e6:.3f} us (want {want})")
    out.append(("trim", not wrong, ", ".join(wrong[:3]) or "ok"))
    status = word(events, [f"r{k}" for k in range(7, -1, -1)], t_end)
    want = word(events, ["b3", "b2", "b1", "b0", "hold", "dcc_en", "cal_fail", "lock"], t_end)
    out.append(("status_register", status is not None and status == want,
                f"read {status}, outputs {want}"))
    return out


def band_ok(band, bands):
    """BAND (None when unknown) within BAND_TOL codes of one of BANDS, the codes that the
    search rule allows (search_bands)."""
    return band is not None and any(abs(band - b) <= BAND_TOL for b in bands)


def _first(times, after=-1.0):
    times = [t for t in times if t > after]
    return min(times) if times else None


def final_state(events, t_end):
    """The sequencer's state at T_END as the outputs show it: FAIL (cal_fail and hold high),
    LOCKED (lock high), TRACK (hold low, lock low: the loop closed) or PARK/SEARCH (hold high,
    no cal_fail); None when an output is unknown."""
    v = {n: value_at(events[n], t_end) for n in ("lock", "hold", "cal_fail")}
    if any(x not in "01" for x in v.values()):
        return None
    if v["cal_fail"] == "1":
        if v["hold"] == "0":
            return "LOCKED, losses reported" if v["lock"] == "1" else "TRACK, losses reported"
        return "FAIL" if v["lock"] == "0" else "cal_fail with hold or lock wrong"
    if v["lock"] == "1":
        return "LOCKED" if v["hold"] == "0" else "lock with hold high"
    return "TRACK" if v["hold"] == "0" else "PARK/SEARCH"


def lock_figures(events, t_end, window):
    """What lock did: (figures, comment) with lock_rises and lock_falls (counts),
    lock_final, cal_fail_final and hold_final (0 or 1 at T_END), phase_run_min (the fewest
    reference edges in a row inside the sampler's WINDOW (tau_lag, tau_lead) up to a lock
    rise, over the rises; None without one) and the runs at every rise."""
    up, down = rises(events["lock"]), falls(events["lock"])
    ok = in_phase(rises(events["ref"]), rises(events["fb"]), *window) if up else None
    t_ref = rises(events["ref"])
    runs = [phase_run(t_ref, ok, t) for t in up]
    fig = {"lock_rises": len(up), "lock_falls": len(down),
           "lock_final": int(value_at(events["lock"], t_end) == "1"),
           "cal_fail_final": int(value_at(events["cal_fail"], t_end) == "1"),
           "hold_final": int(value_at(events["hold"], t_end) == "1"),
           "phase_run_min": min(runs) if runs else None}
    note = (f"lock rose at {[round((t - T_RST) * 1e6, 3) for t in up]} us after the release "
            f"(reference edges in phase up to each rise: {runs}), fell at "
            f"{[round((t - T_RST) * 1e6, 3) for t in down]} us; at the end lock "
            f"{fig['lock_final']}, hold {fig['hold_final']}, cal_fail {fig['cal_fail_final']}, "
            f"state {final_state(events, t_end)}")
    return fig, note, runs


def judge(case, events, t_end, window):
    """All checks of CASE on its EVENTS with the lock sampler's WINDOW (tau_lag, tau_lead, s):
    (list of (name, passed, detail), figures dict). The figures include lock_figures'; their
    comment is fig["lock_note"]."""
    checks = common_checks(events, case, t_end)
    lock_fig, note, runs = lock_figures(events, t_end, window)
    fig = dict(lock_fig)
    fig["lock_note"] = note
    short = [(round((t - T_RST) * 1e6, 3), n) for t, n in zip(rises(events["lock"]), runs) if n < N_RUN]
    checks.append(("lock_in_phase", not short,
                   f"every rise after {N_RUN} or more reference edges in a row inside "
                   f"-{window[1] * 1e12:.1f}..+{window[0] * 1e12:.1f} ps" if not short else
                   f"rises (us, edges in phase) {short}, under {N_RUN}"))
    info = case.info
    lock_up = rises(events["lock"])
    lock_dn = falls(events["lock"])
    fail_up = rises(events["cal_fail"])
    dcc_up = rises(events["dcc_en"])
    first = _first(lock_up)
    if first is not None:
        fig["lock_us"] = (first - T_RST) * 1e6
    name = case.name

    def add(check, ok, detail):
        checks.append((check, bool(ok), detail))

    if name in ("cold_start", "relock", "override", "bypass", "midway", "midway_off", "phase_jump",
                "edge_code0", "edge_code15"):
        add("lock_in_time", first is not None and first - T_RST <= T_COLD,
            f"{fig['lock_us']:.3f} us" if first is not None else "no lock")
        add("no_cal_fail", not fail_up, "ok" if not fail_up else f"cal_fail at {fail_up[0] * 1e6:.3f} us")
    if name in ("pump_quarter",):
        add("no_cal_fail", not fail_up, "ok" if not fail_up else f"cal_fail at {fail_up[0] * 1e6:.3f} us")
    if name in ("cold_start", "bypass", "relock", "midway", "midway_off", "phase_jump", "edge_code0",
                "edge_code15", "pump_quarter"):
        band = word(events, ["b3", "b2", "b1", "b0"], first) if first is not None else None
        fig["band"] = band
        fig["band_search"] = info["search"]
        fig["band_nearest"] = info["nearest"]
        if "split" in info:
            fig["count_split"] = info["split"]
        add("band_near", band_ok(band, info["bands"]),
            f"band {band} at lock, the search rule's {info['bands']}, the table's nearest {info['nearest']}"
            + (f" (counts off 256: {info['offsets']})" if "offsets" in info else ""))
    if name in ("cold_start", "edge_code0", "edge_code15", "pump_quarter"):
        add("lock_held", first is not None and not [t for t in lock_dn if t > first],
            f"falls at {[round(t * 1e6, 3) for t in lock_dn]}")
        d = _first(dcc_up, first) if first is not None else None
        if d is not None:
            fig["dcc_delay_ns"] = (d - first) * 1e9
        add("dcc_after_lock", d is not None and d - first <= T_DCC,
            f"{fig['dcc_delay_ns']:.0f} ns" if d is not None else "dcc_en never up")
        add("hold_low_at_end", value_at(events["hold"], t_end) == "0", value_at(events["hold"], t_end))
    if name in ("relock", "phase_jump"):
        # relock: the jump takes the phase out of the sampler's window at once (the new
        # reference's first edge comes 0.05 of a period early, and then 6 % a cycle more);
        # phase_jump: the reference 90 degrees later. Lock falls on the phase flag within
        # T_PHASE_LOSS (a loss by definition)
        tj = info["t_jump"]
        add("locked_before_jump", first is not None and first < tj, "ok" if first is not None else "no lock")
        loss = _first(lock_dn, tj)
        if loss is not None:
            fig["loss_us"] = (loss - tj) * 1e6
        add("loss_detected", loss is not None and loss - tj <= T_PHASE_LOSS,
            f"{fig['loss_us']:.3f} us after the jump" if loss is not None else "lock never fell")
        again = _first(lock_up, loss) if loss is not None else None
        if again is not None:
            fig["relock_us"] = (again - loss) * 1e6
    if name == "relock":
        # the loop stays closed (TRACK), then the slip sum (which runs on in TRACK after a
        # first lock) restarts the search at PARK, and lock returns on the new band
        park = _first(rises(events["hold"]), tj)
        if park is not None:
            fig["search_again_us"] = (park - tj) * 1e6
        add("closed_at_loss", loss is not None and value_at(events["hold"], loss + 2 * T_CLK) == "0",
            f"hold {value_at(events['hold'], loss + 2 * T_CLK)} two clk cycles after the fall"
            if loss is not None else "no loss")
        add("search_again", park is not None and park - tj <= T_LOSS,
            f"hold up (PARK) {fig['search_again_us']:.3f} us after the jump" if park is not None
            else "hold never up again: no new search")
        if again is not None:
            fig["band_after"] = word(events, ["b3", "b2", "b1", "b0"], again)
            fig["band_after_nearest"] = info["nearest_after"]
            fig["band_after_search"] = info["search_after"]
            if "split_after" in info:
                fig["count_split_after"] = info["split_after"]
        add("relock_in_time", again is not None and again - loss <= T_COLD,
            f"{fig['relock_us']:.3f} us after the fall" if again is not None else "no relock")
        add("band_after_near", again is not None and band_ok(fig.get("band_after"), info["bands_after"]),
            f"band {fig.get('band_after')}, the search rule's {info['bands_after']}, "
            f"the table's nearest {info['nearest_after']}")
        add("dcc_en_at_end", value_at(events["dcc_en"], t_end) == "1", value_at(events["dcc_en"], t_end))
    if name == "phase_jump":
        # the loop stays closed on its band (TRACK, no search, no slip: a quarter of a
        # reference cycle is 1/16 of an fb50 cycle) and relocks in phase
        holds = [t for t, v in events["hold"] if t > tj and v != "0"]
        changes = [(t, b) for t, b in band_changes(events) if t > tj]
        add("loop_stays_closed", value_at(events["hold"], tj) == "0" and not holds and not changes,
            "hold low and the band unchanged to the end" if not holds and not changes else
            f"hold up at {[round(t * 1e6, 3) for t in holds[:3]]} us, band changes {changes[:3]}")
        add("relock_in_phase", again is not None and again - loss <= T_PHASE_RELOCK,
            f"{fig['relock_us']:.3f} us after the fall" if again is not None else "no relock")
        add("lock_at_end", value_at(events["lock"], t_end) == "1", value_at(events["lock"], t_end))
        add("dcc_en_at_end", value_at(events["dcc_en"], t_end) == "1", value_at(events["dcc_en"], t_end))
    if name in ("edge_code0", "edge_code15"):
        # the bank's ends: the search ends on the end code; code 0 by the fifth window (the
        # slowest search: the loop closes at T_CLOSE_5, the logic's header), code 15 by four
        close = _first(falls(events["hold"]), T_RST)
        if close is not None:
            fig["close_us"] = (close - T_RST) * 1e6
        add("close_on_time", close is not None and abs(close - T_RST - info["t_close"]) <= T_STATE,
            f"loop closed at {fig['close_us']:.3f} us (the header's {info['t_close'] * 1e6:.2f})"
            if close is not None else "loop never closed")
        add("end_code", fig.get("band") == info["code"], f"band {fig.get('band')}, want {info['code']}")
    if name == "pump_quarter":
        add("locks", first is not None, f"{fig['lock_us']:.3f} us" if first is not None else "no lock")
        add("ends_locked", final_state(events, t_end) == "LOCKED", str(final_state(events, t_end)))
    if name == "pump_dead":
        # pok never high: no lock; TRACK times out after T_TRACK_S MAX_TRIES times (a search
        # between), then FAIL with cal_fail (the logic's header: 51.85 us after the release
        # with searches of four windows)
        add("never_lock", not lock_up, "ok" if not lock_up else f"lock at {lock_up[0] * 1e6:.3f} us")
        add("never_dcc", not dcc_up, "ok" if not dcc_up else f"dcc_en at {dcc_up[0] * 1e6:.3f} us")
        tracks = track_figures(events, t_end, window, fig)
        spans = [round((b - a) * 1e6, 3) for a, b in tracks]
        fig["track_spans"] = len(tracks)
        add("track_times_out", len(tracks) == MAX_TRIES
            and all(abs(b - a - T_TRACK_S) <= T_STATE for a, b in tracks),
            f"TRACK (hold low) {len(tracks)} times for {spans} us, want {MAX_TRIES} of "
            f"{T_TRACK_S * 1e6:.2f}")
        f = _first(fail_up)
        if f is not None:
            fig["fail_us"] = (f - T_RST) * 1e6
        add("fail_on_time", f is not None and abs(f - T_RST - info["t_fail"]) <= T_STATE,
            f"cal_fail at {fig['fail_us']:.3f} us (the header's {info['t_fail'] * 1e6:.2f})"
            if f is not None else "cal_fail never up")
        add("ends_in_fail", final_state(events, t_end) == "FAIL" and f is not None
            and not [t for t in falls(events["cal_fail"]) if t > f], str(final_state(events, t_end)))
    if name == "override":
        want = info["band"]
        after = [(t, b) for t, b in band_changes(events) if t >= info["t_write"] + T_APPLY]
        at = word(events, ["b3", "b2", "b1", "b0"], info["t_write"] + T_APPLY)
        fig["band"] = at
        add("band_is_override", at == want and not after,
            f"band {at}, then {[b for _, b in after]}; override {want}")
        close = _first(falls(events["hold"]), T_RST)
        if close is not None:
            fig["close_us"] = (close - T_RST) * 1e6
        add("search_skipped", close is not None and close - T_RST <= T_CLOSE,
            f"loop closed at {fig['close_us']:.3f} us" if close is not None else "loop never closed")
    if name == "bypass":
        tc = info["t_clear"]
        early = [t for t in dcc_up if t < tc]
        add("dcc_low_in_bypass", not early, "ok" if not early else f"dcc_en up at {early[0] * 1e6:.3f} us")
        late = _first(dcc_up, tc)
        if late is not None:
            fig["dcc_delay_ns"] = (late - tc) * 1e9
        add("dcc_up_after_clear", late is not None and late - tc <= 2 * T_APPLY,
            f"{fig['dcc_delay_ns']:.0f} ns" if late is not None else "dcc_en never up")
    if name.startswith("cal_fail"):
        f = _first(fail_up)
        if f is not None:
            fig["fail_us"] = (f - T_RST) * 1e6
        add("cal_fail_in_time", f is not None and f - T_RST <= T_COLD,
            f"{fig['fail_us']:.3f} us" if f is not None else "cal_fail never up")
        add("cal_fail_held", f is not None and not [t for t in falls(events["cal_fail"]) if t > f],
            "ok")
        add("never_lock", not lock_up, "ok" if not lock_up else f"lock at {lock_up[0] * 1e6:.3f} us")
        add("never_dcc", not dcc_up, "ok" if not dcc_up else f"dcc_en at {dcc_up[0] * 1e6:.3f} us")
        if f is not None:
            later = [(t, b) for t, b in band_changes(events) if t > f]
            band = word(events, ["b3", "b2", "b1", "b0"], f)
            fig["band"] = band
            holds = [v for t, v in events["hold"] if t > f] + [value_at(events["hold"], f)]
            bias = [v for t, v in events["bias_en"] if t > f] + [value_at(events["bias_en"], f)]
            ok = band == info["band"] and not later and set(holds) == {"1"} and set(bias) == {"1"}
            add("safe_state", ok, f"band {band} (want {info['band']}), hold {sorted(set(holds))}, "
                f"bias_en {sorted(set(bias))}, band changes after {len(later)}")
        else:
            add("safe_state", False, "no cal_fail")
    if name in ("ref_stop", "ref_return"):
        add("no_cal_fail", not fail_up, "ok" if not fail_up else f"cal_fail at {fail_up[0] * 1e6:.3f} us")
    if name == "phase_hits":
        add("locked_before_hits", first is not None and first < info["t_hits"][0],
            f"{fig['lock_us']:.3f} us" if first is not None else "no lock")
    if name in ("ref_stop", "ref_return"):
        judge_ref_loss(case, events, t_end, fig, add)
    if name == "phase_hits":
        judge_phase_hits(case, events, t_end, fig, add)
    if name == "pump_dead_near":
        add("never_lock", not lock_up, "ok" if not lock_up else f"lock at {lock_up[0] * 1e6:.3f} us")
        add("never_dcc", not dcc_up, "ok" if not dcc_up else f"dcc_en at {dcc_up[0] * 1e6:.3f} us")
        tracks = track_figures(events, t_end, window, fig)
        add("loop_closed", bool(tracks) and tracks[0][1] - tracks[0][0] >= 5e-6,
            f"TRACK spans {[round((b - a) * 1e6, 3) for a, b in tracks]} us")
    fig["checks_failed"] = sum(1 for _, ok, _ in checks if not ok)
    return checks, fig


def track_figures(events, t_end, window, fig):
    """The loop's closed spans after the release (hold low: TRACK), [(start, end)]; puts into
    FIG how near a false lock came in them: phase_run_max, the longest run of reference edges
    in phase (against N_PHASE), and track_f_pct, the oscillator's offset from 2.40 GHz over
    the first span (pump_dead, pump_dead_near)."""
    tracks = [(a, b) for a, b in lows(events["hold"], t_end) if a > T_RST]
    t_ref = rises(events["ref"])
    ok = in_phase(t_ref, rises(events["fb"]), *window)
    fig["phase_run_max"] = max([longest_run(t_ref, ok, a, b) for a, b in tracks], default=None)
    if tracks:
        f = mean_frequency(events["fb"], tracks[0][0] + T_APPLY, tracks[0][1])
        fig["track_f_pct"] = (f / TARGET - 1) * 100
    return tracks


def ctrl_reads(case, events, t_end):
    """The ref_lost bit (CTRL bit 2, r2) over CASE's read windows of CTRL: its changes
    [(t, value)] inside them, the value at each window's start first."""
    out = []
    for t0, t1, addr in case.reads:
        if addr != A_CTRL:
            continue
        a = t0 + T_APPLY
        out.append((a, value_at(events["r2"], a)))
        out += [(t, v) for t, v in events["r2"] if a < t < min(t1, t_end)]
    return out


def judge_ref_loss(case, events, t_end, fig, add):
    """ref_stop and ref_return: the reference stops at info["t_stop"] (its last edge) and
    ref_return's returns at info["t_back"]. The flag (CTRL bit 2, read over the case's read
    window), lock's and dcc_en's fall and hold's rise within T_REFLOSS of the last edge; the
    band kept; ref_stop: the flag, hold high, lock low to the end and the output running
    (the model's fb); ref_return: the flag falls within T_REFLOSS of the return, the loop
    closes again on the same band (no search) and lock returns within T_REF_RELOCK."""
    info = case.info
    last = max([t for t in rises(events["ref"]) if t <= info["t_stop"] + 1e-9], default=None)
    if last is None:
        add("ref_stopped", False, "no reference edge before the stop")
        return
    lock_up, lock_dn = rises(events["lock"]), falls(events["lock"])
    add("locked_before_stop", _first(lock_up) is not None and _first(lock_up) < last,
        f"lock at {fig.get('lock_us')}")
    flag = ctrl_reads(case, events, t_end)
    up = [t for t, v in flag if v == "1"]
    t_flag = _first(up, last - T_CLK)
    if t_flag is not None:
        fig["flag_ns"] = (t_flag - last) * 1e9
    add("ref_lost_flag", t_flag is not None and t_flag - last <= T_REFLOSS
        and value_at(events["r2"], last) == "0",
        f"{fig['flag_ns']:.0f} ns after the last edge" if t_flag is not None else "never up")
    for node in ("lock", "dcc_en"):
        down = _first(falls(events[node]), last - T_CLK)
        if down is not None:
            fig[f"{node}_fall_ns"] = (down - last) * 1e9
        add(f"{node}_falls", down is not None and down - last <= T_REFLOSS,
            f"{fig[f'{node}_fall_ns']:.0f} ns after the last edge" if down is not None else "never fell")
    park = _first(rises(events["hold"]), last - T_CLK)
    if park is not None:
        fig["hold_rise_ns"] = (park - last) * 1e9
    add("loop_opened", park is not None and park - last <= T_REFLOSS,
        f"hold up {fig['hold_rise_ns']:.0f} ns after the last edge" if park is not None else "hold never up")
    band0 = word(events, ["b3", "b2", "b1", "b0"], last)
    moved = [(t, b) for t, b in band_changes(events) if t > last]
    add("band_kept", not moved, f"band {band0}, changes {moved[:3]}")
    fig["band"] = band0
    if case.name == "ref_stop":
        held = [t for t, v in flag if t > t_flag and v != "1"] if t_flag is not None else []
        add("flag_held", t_flag is not None and not held and value_at(events["lock"], t_end) == "0"
            and value_at(events["hold"], t_end) == "1", f"flag falls {held[:2]}, lock "
            f"{value_at(events['lock'], t_end)}, hold {value_at(events['hold'], t_end)} at the end")
        t0 = info["t_read_end"] - 0.5e-6
        try:
            f = mean_frequency(events["fb"], t0, info["t_read_end"])
        except LogicBenchError:
            f = None
        if f is not None:
            fig["out_f_pct"] = (f / TARGET - 1) * 100
        add("output_running", f is not None and abs(f / TARGET - 1) <= 0.05,
            f"{fig['out_f_pct']:+.3f} % off 2.40 GHz over the window's last 0.5 us" if f is not None
            else "fb stopped")
        return
    back = _first(rises(events["ref"]), last + 2e-9)
    # (check, figure, its unit, the events' first time after the return, the limit)
    after = [("flag_falls_on_return", "flag_fall_ns", 1e9, [t for t, v in flag if v == "0"], T_REFLOSS),
             ("closes_without_search", "close_us", 1e6, falls(events["hold"]), T_PARK_S + T_REFLOSS + T_STATE),
             ("relock_after_return", "relock_us", 1e6, lock_up, T_REF_RELOCK)]
    for check, key, unit, times, limit in after:
        t = _first(times, back) if back is not None else None
        if t is not None:
            fig[key] = (t - back) * unit
        add(check, t is not None and t - back <= limit,
            f"{fig[key]:.3f} {key.rsplit('_', 1)[1]} after the return" if t is not None else "never")
    add("lock_at_end", value_at(events["lock"], t_end) == "1", value_at(events["lock"], t_end))
    add("dcc_en_at_end", value_at(events["dcc_en"], t_end) == "1", value_at(events["dcc_en"], t_end))


def judge_phase_hits(case, events, t_end, fig, add):
    """phase_hits: three 90-degree jumps of the reference (info["t_hits"], the switches' new
    first edges) within 10.24 us: lock falls within T_PHASE_LOSS of each and rises again
    before the next (and after the third); the third loss raises cal_fail (K_LOSSES) within
    a clk cycle of lock's fall, and it stays; the loop stays closed on its band from the
    first hit to the end (hold low, no band change); lock and dcc_en up at the end."""
    hits = case.info["t_hits"]
    lock_up, lock_dn = rises(events["lock"]), falls(events["lock"])
    ends = list(hits[1:]) + [t_end]
    falls_at, relocks = [], []
    for tj, nxt in zip(hits, ends):
        d = _first(lock_dn, tj)
        u = _first(lock_up, d) if d is not None else None
        falls_at.append(None if d is None else round((d - tj) * 1e6, 3))
        relocks.append(None if u is None or u > nxt else round((u - d) * 1e6, 3))
    fig["loss_us_max"] = max([x for x in falls_at if x is not None], default=None)
    fig["relock_us_max"] = max([x for x in relocks if x is not None], default=None)
    add("each_hit_loses_lock", all(x is not None and x * 1e-6 <= T_PHASE_LOSS for x in falls_at),
        f"lock fell {falls_at} us after each hit")
    add("each_hit_relocks", all(x is not None for x in relocks), f"lock again {relocks} us after each fall")
    d3 = _first(lock_dn, hits[2])
    f = _first(rises(events["cal_fail"]), hits[0])
    if f is not None:
        fig["fail_us"] = (f - T_RST) * 1e6
    add("third_loss_reports", f is not None and d3 is not None and abs(f - d3) <= T_CLK
        and not falls(events["cal_fail"]) and len(rises(events["cal_fail"])) == 1,
        f"cal_fail up at {fig.get('fail_us')} us, the third fall at "
        f"{None if d3 is None else round((d3 - T_RST) * 1e6, 3)} us")
    holds = [t for t, v in events["hold"] if t > hits[0] and v != "0"]
    moved = [(t, b) for t, b in band_changes(events) if t > hits[0]]
    add("loop_stays_closed", value_at(events["hold"], hits[0]) == "0" and not holds and not moved,
        "hold low and the band unchanged to the end" if not holds and not moved else
        f"hold up at {[round(t * 1e6, 3) for t in holds[:3]]} us, band changes {moved[:3]}")
    add("lock_at_end", value_at(events["lock"], t_end) == "1", value_at(events["lock"], t_end))
    add("dcc_en_at_end", value_at(events["dcc_en"], t_end) == "1", value_at(events["dcc_en"], t_end))


# ----------------------------------------------------------------------------- the output

def mean_frequency(fb, t0, t1):
    """The oscillator's mean frequency (Hz) over [T0, T1] from the changes FB of the model's
    fb (the divide-by-12 of its crossings): N_DIV (n - 1) / (last - first) over the n rising
    edges of fb inside; LogicBenchError with fewer than two."""
    edges = sorted(t for t in rises(fb) if t0 <= t <= t1)
    if len(edges) < 2:
        raise LogicBenchError(f"fb has {len(edges)} rising edges from {t0 * 1e6:.3f} to {t1 * 1e6:.3f} us")
    return N_DIV * (len(edges) - 1) / (edges[-1] - edges[0])


def trial_frequencies(events, t_end):
    """The oscillator's mean frequency in each search window up to T_END (the search's end):
    [(band, Hz)] in the order of the trials. A window is the W_SEARCH before each band change
    after the release (each trial's window ends with the change to the next trial) and before
    T_END itself (the last window ends there, with a change to the code taken or none)."""
    ends = []
    for t in sorted({t for t, _ in band_changes(events) if T_RST + T_KNOWN < t <= t_end} | {t_end}):
        if not ends or t - ends[-1] > T_APPLY:
            ends.append(t)
    out = []
    for t in ends:
        band = word(events, ["b3", "b2", "b1", "b0"], t - W_SEARCH / 2)
        out.append((band, mean_frequency(events["fb"], t - W_SEARCH, t)))
    return out


def period_frequencies(fb, t0, t1):
    """The oscillator's frequency over each period of the model's fb (changes FB) that lies
    wholly inside [T0, T1]: N_DIV / period, a list of (period start, Hz)."""
    edges = sorted(t for t in rises(fb) if t0 <= t <= t1)
    return [(a, N_DIV / (b - a)) for a, b in zip(edges[:-1], edges[1:])]


def output_figures(case, events, t_end):
    """The model oscillator's frequency while the loop is not locked, from the fb events:
    (figures, comment lines). cold_start: the least and greatest trial-band frequency of the
    search (search_f_min_ghz, search_f_max_ghz, and each one's offset from 2.40 GHz in %,
    search_f_min_pct, search_f_max_pct); at the loop's close the band taken's frequency, its
    mean over its own trial window (close_f_ghz, close_pct); from the close to lock, the
    least and greatest frequency over one fb period (12 oscillator cycles: pullin_f_min_ghz,
    pullin_f_max_ghz, with _pct); cal_fail_*: the frequency held after cal_fail (fail_f_ghz,
    fail_pct: from T_APPLY after cal_fail rises to T_END). A figure whose span never came
    (no close, no lock, no cal_fail) is None."""
    fig, notes = {}, []
    if not events.get("fb"):
        raise LogicBenchError("no events of the model's fb")

    def pct(f):
        return (f / TARGET - 1) * 100

    band = ["b3", "b2", "b1", "b0"]
    if case.name == "cold_start":
        close = _first(falls(events["hold"]), T_RST)
        names = ["search_f_min", "search_f_max", "close_f", "pullin_f_min", "pullin_f_max"]
        fig.update({k: None for n in names for k in (f"{n}_ghz", f"{n}_pct")})

        def put(name, f):
            fig[f"{name}_ghz"] = f / 1e9
            fig[f"{name}_pct"] = pct(f)
        if close is not None:
            trials = trial_frequencies(events, close)
            put("search_f_min", min(f for _, f in trials))
            put("search_f_max", max(f for _, f in trials))
            taken = word(events, band, close + T_APPLY)
            at = [f for b, f in trials if b == taken]
            if not at:
                raise LogicBenchError(f"the band taken, {taken}, was not one of the trials "
                                      f"{[b for b, _ in trials]}")
            put("close_f", at[-1])
            notes.append("trial windows: " + ", ".join(f"band {b} {f / 1e9:.4f} GHz ({pct(f):+.2f} %)"
                                                       for b, f in trials))
            lock = _first(rises(events["lock"]), close)
            if lock is not None:
                pull = period_frequencies(events["fb"], close, lock)
                if not pull:
                    raise LogicBenchError("no fb period between the loop's close and lock")
                (t_lo, lo), (t_hi, hi) = min(pull, key=lambda p: p[1]), max(pull, key=lambda p: p[1])
                put("pullin_f_min", lo)
                put("pullin_f_max", hi)
                notes.append(f"loop closed at {(close - T_RST) * 1e6:.3f} us on band {taken}; from "
                             f"there to lock the least frequency {lo / 1e9:.4f} GHz at "
                             f"{(t_lo - close) * 1e9:.0f} ns, the greatest {hi / 1e9:.4f} GHz at "
                             f"{(t_hi - close) * 1e9:.0f} ns after the close")
    if case.name in ("midway", "midway_off"):
        close = _first(falls(events["hold"]), T_RST)
        if close is not None:
            notes.append("trial windows (counts off 256): " + ", ".join(
                f"band {b} {search.COUNT_NOMINAL * (f / TARGET - 1):+.2f}"
                for b, f in trial_frequencies(events, close))
                + f"; band {word(events, band, close + T_APPLY)} taken")
    if case.name.startswith("cal_fail"):
        fail = _first(rises(events["cal_fail"]))
        fig.update(fail_f_ghz=None, fail_pct=None)
        if fail is not None:
            f = mean_frequency(events["fb"], fail + T_APPLY, t_end)
            fig.update(fail_f_ghz=f / 1e9, fail_pct=pct(f))
    return fig, notes


# ----------------------------------------------------------------------------- the cases

def cases(measured):
    """The bench's cases for the model's MEASURED figures (blockparams.measure)."""
    table = np.asarray(measured["band_f_hz"], dtype=float)
    vpts = measured["vctrl_points_v"]
    park = float(measured["park_v"])
    f_park = park_frequencies(measured)
    near = nearest_band(table, vpts, park, TARGET)
    rule, bands = search_bands(f_park)
    start = {"nearest": near, "search": rule.code, "bands": bands, "split": count_split(f_park),
             "offsets": pair_offsets(f_park)}
    target2 = jump_target(table, rule.code)
    rule2, bands2 = search_bands(f_park, target2)
    ref = [(0.0, F_REF), (T_JUMP, target2 / N_DIV)]
    out = [
        Case("cold_start", 12.2e-6, info=dict(start)),
        Case("relock", 23.5e-6, ref=ref,
             info=dict(start, t_jump=reference_switches(ref)[1][2], target_after=target2,
                       nearest_after=nearest_band(table, vpts, park, target2),
                       search_after=rule2.code, bands_after=bands2,
                       split_after=count_split(f_park, target2))),
    ]
    ovr = override_band(table, vpts, park, TARGET)
    out.append(Case("override", 6e-6, writes=[(T_WRITE, A_CTRL, (ovr << 4) | 1)],
                    info={"band": ovr, "t_write": T_WRITE}))
    out.append(Case("bypass", 10.6e-6, writes=[(T_WRITE, A_CTRL, 0b10), (T_WRITE + 0.2e-6, A_TRIM, 0b011),
                                               (T_CLEAR, A_CTRL, 0)],
                    info=dict(start, t_clear=T_CLEAR)))
    for name, place in (("midway", scale_midway), ("midway_off", scale_off_centre)):
        factor, k = place(f_park)
        mid_rule, mid_bands = search_bands(f_park * factor)
        out.append(Case(name, 10.6e-6, scale=factor,
                        info={"nearest": nearest_band(table * factor, vpts, park, TARGET),
                              "search": mid_rule.code, "bands": mid_bands, "pair": k,
                              "split": count_split(f_park * factor),
                              "offsets": pair_offsets(f_park * factor)}))
    out.append(Case("cal_fail_high", 8.2e-6, scale=scale_for(table, low=False), info={"band": 15}))
    out.append(Case("cal_fail_low", 9.6e-6, scale=scale_for(table, low=True), info={"band": 0}))
    out.append(Case("cal_fail_reach", 8.2e-6, scale=scale_out_of_reach(table), info={"band": 15}))
    # the reference 90 degrees later at T_PJUMP: lock falls, the loop stays closed and relocks
    pref = [(0.0, F_REF), (T_PJUMP, F_REF, 0.25 + PHASE_JUMP)]
    out.append(Case("phase_jump", 13.5e-6, ref=pref,
                    info=dict(start, t_jump=reference_switches(pref)[1][1])))
    # the bank's two ends: code 0 (every trial fails, the fifth window: the slowest search)
    # and code 15 (every trial keeps its bit)
    for name, code, sign in (("edge_code0", 0, -1), ("edge_code15", 15, +1)):
        factor = scale_end(f_park, code, sign * EDGE_COUNT)
        e_rule, e_bands = search_bands(f_park * factor)
        out.append(Case(name, 12.2e-6, scale=factor,
                        info={"nearest": nearest_band(table * factor, vpts, park, TARGET),
                              "search": e_rule.code, "bands": e_bands, "code": code,
                              "t_close": T_CLOSE_5 if code == 0 else T_CLOSE_4,
                              "split": count_split(f_park * factor),
                              "offsets": pair_offsets(f_park * factor)}))
    # the pump dead: no lock ever; TRACK times out MAX_TRIES times, then FAIL
    t_fail = T_CLOSE_4 + MAX_TRIES * T_TRACK_S + (MAX_TRIES - 1) * (T_PARK_S + T_CLOSE_4 - T_CLOSE_0)
    out.append(Case("pump_dead", t_fail + T_RST + 0.6e-6, icp=0.0,
                    info=dict(start, t_fail=t_fail)))
    # a quarter of the pump's current: a slower loop that locks later
    out.append(Case("pump_quarter", 17.5e-6, icp=QUARTER, info=dict(start)))
    # the reference lost after lock, and back
    stop = [(0.0, F_REF), (T_STOP, 0.0)]
    t_stop = reference_switches(stop)[1][2]
    out.append(Case("ref_stop", T_STOP + 1.5e-6, ref=stop, reads=[(T_STOP - 0.2e-6, T_STOP + 1.3e-6, A_CTRL)],
                    info=dict(start, t_stop=t_stop, t_read_end=T_STOP + 1.3e-6)))
    back = stop + [(T_BACK, F_REF)]
    out.append(Case("ref_return", T_BACK + 4.5e-6, ref=back,
                    reads=[(T_STOP - 0.2e-6, T_BACK + 4.2e-6, A_CTRL)],
                    info=dict(start, t_stop=t_stop, t_back=T_BACK)))
    # three phase hits within 10.24 us: lock falls and rises, the third loss reports
    href = [(0.0, F_REF)] + [(t, F_REF, 0.25 + PHASE_JUMP) for t in T_HITS]
    t_hits = [sw[1] for sw in reference_switches(href)[1:]]
    out.append(Case("phase_hits", T_HITS[-1] + 2.3e-6, ref=href,
                    info=dict(start, t_hits=t_hits, reports=True)))
    # the pump dead with the band taken 0.05 % above 2.40 GHz at the park voltage: no lock
    factor = TARGET * (1 + NEAR) / f_park[rule.code]
    n_rule, n_bands = search_bands(f_park * factor)
    if n_rule.code != rule.code:
        raise LogicBenchError(f"pump_dead_near: the scaled table's search ends on {n_rule.code}, "
                              f"not {rule.code}")
    out.append(Case("pump_dead_near", T_CLOSE_4 + T_RST + T_TRACK_S - 0.2e-6, icp=0.0, scale=factor,
                    info={"nearest": rule.code, "search": n_rule.code, "bands": n_bands}))
    return out


def scale_end(f_park, code, counts, target=TARGET):
    """edge_code0 / edge_code15: the factor that puts band CODE's frequency at the park
    voltage COUNTS ideal search counts off TARGET (negative: below it), F_PARK the 16 bands'
    frequencies there."""
    f = np.asarray(f_park, dtype=float)
    if f.shape != (16,) or not np.all(np.isfinite(f)) or np.any(f <= 0) or not 0 <= code <= 15:
        raise LogicBenchError(f"band {code} of park frequencies of shape {f.shape}")
    return float(target * (1 + counts / search.COUNT_NOMINAL) / f[code])


def case_measured(measured, case):
    """MEASURED as CASE runs the model on it: the band table scaled by case.scale, the pump's
    current (icp_gain_a) by case.icp."""
    out = scaled(measured, case.scale) if case.scale != 1.0 else measured
    if case.icp != 1.0:
        out = dict(out, icp_gain_a=float(out["icp_gain_a"]) * case.icp)
    return out


def scaled(measured, factor):
    """A copy of MEASURED whose band table (and oscillator gain) is scaled by FACTOR."""
    out = copy.deepcopy(measured)
    out["band_f_hz"] = (np.asarray(measured["band_f_hz"], dtype=float) * factor).tolist()
    if "kvco_hz_per_v" in out:
        out["kvco_hz_per_v"] = float(out["kvco_hz_per_v"]) * factor
    return out


def model_inputs(folder, corner):
    """MEASURED (blockparams.measure) and the function that makes the model's .param lines."""
    from . import behaviour, blockparams
    if not hasattr(behaviour, "model_params"):
        raise LogicBenchError("athalf.behaviour has no model_params yet")
    # one ngspice run at a time: signoff gives each bench one core
    return blockparams.measure(folder, corner, jobs=1, table="loop"), behaviour.model_params


def child_cpu_s():
    """CPU seconds (user and system) of this process's finished child processes."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def run_case(case, folder, header, netlist, params, vdd):
    """Run one case in its own folder FOLDER/CASE; returns (events, wall seconds, CPU
    seconds of its ngspice run: the children's CPU time over the run, exact while JOBS = 1)."""
    start = time.time()
    cpu = child_cpu_s()
    text = deck(case, header, netlist, params, vdd)
    folder = Path(folder) / case.name             # one run folder a case
    ngspice.run(text, folder, case.name)
    cpu = child_cpu_s() - cpu
    path = folder / f"{case.name}.vcd"
    if not path.is_file() or path.stat().st_size == 0:
        raise LogicBenchError(f"case {case.name}: no VCD written")
    events = parse_vcd(path.read_text())
    missing = [f"d_{n}" for n in ["rst"] + OUT_VEC if f"d_{n}" not in events]
    missing += [n for n in (FB_NODE, REF_NODE) if n not in events]
    if missing:
        raise LogicBenchError(f"case {case.name}: VCD lacks {', '.join(missing)}")
    out = {n: events[f"d_{n}"] for n in ["rst"] + OUT_VEC}
    out["fb"] = events[FB_NODE]
    out["ref"] = events[REF_NODE]
    return out, time.time() - start, cpu


def main(folder, argv=(), inputs=None):
    for path, how in ((SO, "make rtl"), (OSDI, "make models"), (MODEL, "the model file")):
        if not Path(path).is_file():
            print(f"Error: logic: {path.relative_to(ROOT)} is missing ({how})")
            return 1
    if not shutil.which("ngspice"):
        print("Error: logic: ngspice is not on PATH")
        return 1
    folder = Path(folder)
    corner = corners.current()
    start = time.time()
    try:
        problems = wrapper_check(folder)
    except (ngspice.NgspiceError, LogicBenchError) as error:
        print(f"Error: logic: the cosim wrapper's deck: {error}")
        return 1
    if problems:
        print(f"Error: logic: the cosim wrapper's bits are not where they should be: {'; '.join(problems)}")
        return 1
    print("# cosim wrapper: bit order as rtl/athalf_ctrl_cosim.sv states (wrapper deck)")
    xinit.report(folder / "xinit")
    measured, make_params = inputs or model_inputs(folder / "blocks", corner)
    print(f"# block parameters measured at {corner.name} in {time.time() - start:.0f} s")
    header = ngspice.header_text(corner)
    netlist = ngspice.netlist_text()
    if not ngspice.has_cell(netlist, "lf"):
        print("Error: logic: the cells lack lf, the model's loop filter")
        return 1
    vdd = corner.vdd
    failures = 0
    ran = 0
    walls = []
    todo = cases(measured)

    # one case at a time, each one ngspice run on one thread in its own folder, judged and
    # printed as it ends
    cpu_all = 0.0
    lock_at = {}
    for case in todo:
        print(f"# phase: case {case.name}, {case.tstop * 1e6:.1f} us")
        sys.stdout.flush()
        params = make_params(case_measured(measured, case))
        try:
            window = sampler_thresholds(params)
            events, wall, cpu = run_case(case, folder, header, netlist, params, vdd)
            checks, fig = judge(case, events, case.tstop, window)
        except (ngspice.NgspiceError, LogicBenchError) as error:
            print(f"Error: logic: case {case.name}: {error}")
            return 1
        print(f"# {case.name}: {fig.pop('lock_note')}")
        lock_at[case.name] = fig.get("lock_us")
        try:
            out_fig, notes = output_figures(case, events, case.tstop)
        except LogicBenchError as error:
            print(f"Error: logic: case {case.name}: the output's frequency: {error}")
            return 1
        fig.update(out_fig)
        for note in notes:
            print(f"# {case.name}: {note}")
        ran += 1
        walls.append(wall)
        cpu_all += cpu
        for check, ok, detail in checks:
            print(f"# {case.name}: {'pass' if ok else 'FAIL'} {check}: {detail}")
        failures += fig["checks_failed"]
        for key, value in fig.items():
            if value is None:
                print(f"# {case.name}_{key}: unknown")
            elif isinstance(value, float):
                print(f"{case.name}_{key} = {value:.6g}")
            else:
                print(f"{case.name}_{key} = {int(value)}")
        if case.scale != 1.0:
            print(f"{case.name}_scale = {case.scale:.6g}")
        if case.icp != 1.0:
            print(f"{case.name}_icp_factor = {case.icp:.6g}")
        print(f"{case.name}_wall_s = {wall:.1f}")
        print(f"{case.name}_cpu_s = {cpu:.1f}")
        sys.stdout.flush()
    # the slower pump's lock against the cold start's
    if lock_at.get("pump_quarter") is not None and lock_at.get("cold_start") is not None:
        print(f"pump_quarter_lock_delay_us = {lock_at['pump_quarter'] - lock_at['cold_start']:.6g}")
    else:
        print("# pump_quarter_lock_delay_us: unknown (a lock missing: the cases' checks count it)")
    print(f"# time to lock against the specification's {T_COLD * 1e6:g} us (row 7): " + ", ".join(
        f"{name} {t:.3f} us" if t is not None else f"{name} none" for name, t in lock_at.items()))
    print(f"cases = {ran}")
    print(f"failures = {failures}")
    print(f"cases_cpu_s = {cpu_all:.1f}")
    print(f"wall_s = {time.time() - start:.1f}")
    return 0
