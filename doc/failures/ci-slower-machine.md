# CI past its 120 minutes on a slower machine

## What failed

A clean clone run by `.ci/run` on an 8-core machine about twice as slow as the one that
had timed CI, with other work beside it for its first hour, took 7238 s and ended SIGNOFF
FAIL: the oscillator bench ran past its 30 minutes at every corner after 24 to 26 of its
32 points, so rows bank_low, bank_high and band_overlap had no value and the oscillator
fault could not be judged. A second run with nothing beside it took 104 minutes.

## Cause

- Benches started several ngspice runs each (block parameters two at a time, the logic
  bench's cases two at a time) on top of the runs that signoff itself puts side by side:
  the machine was oversubscribed by CI alone.
- The oscillator table of the block parameters (all 16 band codes at three vctrl points,
  48 transient points) ran in every bench that takes block parameters (loop, model, logic,
  budget) and in every rerun of the model bench for its two faults: 14 tables a CI run.
- The logic fault reran the whole logic bench (13 to 16 minutes) where a reset slip is
  caught by the reset test in seconds.
- The oscillator bench printed nothing until both of its decks ended, so a time-out showed
  nothing of where it was.

## Fix

- Every bench runs one ngspice at a time (block parameters jobs=1 in every bench, the logic
  bench's cases one after another); only `make corners`, run alone, runs decks side by side.
- The loop, model, logic and budget benches take the reduced oscillator table: every code at
  the park voltage (what the logic's search counts), the band the search ends on and its
  neighbours at every vctrl point, 22 points against 48; the other bands' curves are stated
  stand-ins through their own park points (athalf/blockparams.py).
- The oscillator bench: the varactors' node held through 1 kohm until 7 ns, a 7.5 to
  12.5 ns window at the loop's 8.33 ps step (1521 time points a point against 4520), a line
  per point as ngspice finishes it.
- The corrector bench: each mode in one chained transient, each corrected point starting
  from the detector's state extrapolated from the points before (46149 time points a sample
  against 69661).
- The budget's kicked transient: 16 kicks against 32 (jitter 0.5154 ps against 0.5112 ps).
- The logic bench's reference with the model runs' own 5 ps edges: the model's pacer steps
  through ref's crossing at 1 ps, 25 steps an edge at 50 ps (a 2 us run of a case: 54.3 s
  against 31.7 s of analysis).
- The logic fault moved to the reset test (tests/faults/logic_reset_count.patch).
- Each bench's `minutes` at least five times its wall time on this machine.

## What remains

The transistor closed loop of the loop bench sets CI's length: on this machine its 30 ns
slice took 80 s of wall time (24 to 34 s in the run that timed CI before), 110 to 150
reference cycles to settle and 48 after the reference step, about 40 minutes a corner, and
about 2250 CPU seconds a corner of ngspice. The start's offset from the loop equations'
plan (doc/failures/loop-start-off-its-plan.md) costs 25 to 60 of those cycles. CI's wall and
CPU time on this machine are in the README.

## A second attempt at CI's bars

Cuts made after that run, each checked against the recorded figures of the clean-clone CI
run at 958135c (the costs are ngspice CPU seconds on the same deck before and after):

- The loop bench settles on the rest offset (doc/failures/loop-settle-at-a-turn.md):
  80 / 130 / 120 reference cycles at tt / ss_hot / ff_cold against 110 / 150 / 140; at tt the
  closed loop to the step 991 s of CPU against 1636 s.
- Block parameters measure at the park voltage only the codes the search counts (and the
  bands it ends on), the others from the LC band law as stated stand-ins, and the park deck in
  three runs (at tt 412 s to 220 s, every figure the benches use unchanged); the budget asks
  for the lock band alone at the outer points (table "lock").
- The behavioural model: the divider counted in the oscillator's phase, the phase node
  holding its excess over 2.4 GHz t with its current in uA (about 2.5 Newton iterations a
  point against 10), levels and pump as Verilog-A modules; the model bench's cold start 19 s
  against 287 s at tt, the logic bench's eight cases 202 s against 1848 s
  (doc/failures/model_phase_node.md). The first CI run of these (bed5f25) stood still in the
  logic bench's bypass case (a reference vertex 3e-19 s from a register write's breakpoint)
  and was stopped by hand; fixed by the 1 fs vertex grid.
- The oscillator bench: a differential start-up kick, holds let go over 1 ns, window 5 to
  10 ns, KLU (20 % fewer time points; the doubled-MSB fault caught again,
  doc/failures/vco-bench-fault-slow-start.md); the corrector bench on KLU (8 %).
- The budget's kicked transient at 100 steps a cycle on KLU (952 s to 437 s; jitter
  0.5166 ps against 0.5154 ps), the corrector's thresholds in three sweeps.

## A third attempt, and what stays

The clean-clone CI run at 18ee159 on this machine (8 cores, no other job): exit 0 in 1583 s
(26.4 minutes: the wall-time bar met) and 140.9 CPU-minutes (the bar of 120 missed by 17 %);
the run at 9ff1817 (the same simulations, the same figures) took 1833 s and 153.8
CPU-minutes.
The same benches at 3ecea1d, run at tt one by one on this machine the same day (`signoff sim`,
other runs beside them), took: loop 1240 / 1585 / 1622 s of CPU at tt / ss_hot / ff_cold,
model 229 s, oscillator 163 s, corrector 91 s a sample, budget 340 s, logic 254 s. What was
cut (each bench's docstring has the runs and the figures before and after):

- The model bench (229 / 217 / 256 s to 169 / 168 / 184 s of CPU at tt / ss_hot / ff_cold):
  the pump deck stepped by its truncation error (trtol 0.01, at most 50 ps) in place of a
  fixed 2 ps (each run 19452 to about 4650 time points; icp_gain_a within 0.11 %), the
  table "lock" (the search's band alone at the outer vctrl points; the full table again
  only when the cold start ends on another band), the up current swept from 0.85 V up;
  operating points of the oscillator decks by source stepping
  (doc/failures/model-vco-op-cosh-overflow.md, model-ends-pump-one-run.md).
- The oscillator bench (39112 + 6110 to 29512 + 4610 time points at tt): the window 5 to
  7.5 ns, vctrl's means over whole tank periods, each point's operating point from a
  solution at its own vctrl level; every point within 0.074 MHz, the doubled-MSB fault
  caught at every corner (doc/failures/vco-bench-early-release.md,
  vco-bench-chained-points.md).
- The corrector bench (10 to 12 % fewer time points): the hold at the state's period mean,
  so that a release no longer kicks the loop and each point settles in fewer periods
  (doc/failures/dcc-bench-hold-at-the-phase-value.md, dcc-bench-cost-floor.md).
- The budget (337 to 224 s of ngspice CPU; jitter 0.5166 to 0.5126 ps): kicks 10 cycles
  apart with crossings from a cubic, one .noise for the pump's seven states, binary
  rawfiles, the corrector's set-ups in three decks
  (doc/failures/budget-crossing-interpolation.md).
- CI runs the drawn corrector's configuration beside the whole IP's, at nice 10 on four
  cores, in the cores that the closed loops leave idle (.ci/run): 742 s of its spec check
  off the critical path.

Tried and not kept: device bypass (`.option bypass=1`: the loop deck's output 14 MHz off
over 5 to 10 ns of a dry run, the oscillator bench's points 8 MHz off, the budget's kicked transient no cheaper with
waveforms 18 mV apart); the loop's start on
the closed deck's own frequency (doc/failures/loop-start-own-frequency.md); a slow-mode
kick of C1's charge and the reference's phase, studied on the loop equations only (settled
in 90 to 130 cycles against 100 to 160 without it, on the equations: not worth a run);
stopping the settling checks every 2 cycles in place of 10 (on the three records of the
3ecea1d runs: 80 / 124 / 114 cycles against 80 / 130 / 120, a saving the 30 more checks a
corner eat back); the idle pump and the detector of the oscillator bench as stand-ins (42 s
of CPU a corner against 123 s, but an ideal element in the place of an IP block: not done).

What stays, and why: the closed loops are about 59 CPU-minutes of the 141 (80 to 130
reference cycles to settle, set by C1's slow tail at the zero near fc / 4 and a start that
the loop equations cannot place within the 0.25 MHz it needs, and 48 after the reference
step, at about 6.5 to 8 s of ngspice CPU a cycle, three quarters of it the 420 MOSFETs'
evaluation); the corrector's 36 extracted samples about 40 (each one's uncorrected run and
holds about two thirds of its periods); the model bench's nine runs (three for the rows,
six for its two faults) about 24; the oscillator bench's six about 12. The same work's CPU
moved by a quarter with machine load (the ss_hot closed loop: 1010 s against 745 s for the
same 80396 time points and 281545 Newton iterations). signoff/pending holds the bar with this
figure.

## The wall bar on a slower day

The clean-clone CI run at 74628c0 (8 cores, no other job, the flow bench and the logic bench's
ninth case added) exited 0 in 2267 s (37.8 minutes: the wall bar of 35 missed) and 187.8
CPU-minutes. What failed: the critical path, the ff_cold closed loop (1781 s of wall time:
block parameters 143 s, band check 38 s, 120 reference cycles to settle and 48 after the
step, 1536 s of ngspice CPU in its session), then the faults (396 s), then install, build and
the tests (85 s). Its cause is the machine's speed that day, not more work: the ss_hot closed
loop ran the same 80396 time points and 281545 Newton iterations in 987.6 s of CPU against
745 s at 18ee159, and every bench's CPU rose by a fifth to a third (the closed loops 78
CPU-minutes against about 59); the loops held about 97 % of a core for their whole session
(CPU over wall), so the configuration beside them took little from them. What was looked at
and not changed: the faults' two waves (ten runs on eight cores: the reset test, three
oscillator runs and six model runs; a ninth slot would save about 190 s, but a wider `-j`
crowds the closed loops during the spec check by as much); a lower priority for the
configuration beside (the loops already had 97 % of a core); the tests beside the sign-off
(65 s). The tests then moved beside the sign-off (.ci/run), and the clean-clone CI run at 51d121b, the
same simulations with the same figures, took 2720 s (45.3 minutes) and 220.5 CPU-minutes: the
machine slower again (the ss_hot closed loop's same iterations in 1167 s of CPU; its spec check
2291 s against 1786, the ff_cold closed loop's bench 2288 s against 1783, the faults 406 s),
and the drawn corrector's first four samples starved beside it to 775 to 790 s each, over a
fifth of their 60 minutes: that bench's minutes are 90 now. What stays: the bar in
signoff/pending (ci_wall_minutes) with these figures; a cut of the
closed loops' settling (C1's tail) or of the model bench's own block measurements (105 s of its
190 s, measured again in each of its nine runs) is what would move it.

## A fourth run, with the lock sampler

The clean-clone CI run at 4d721bd (8 cores, no other job; the lock sampler in the macro and in
every bench that holds the PFD, the logic on phase lock with five more logic cases, the reset
test with expected values) exited 0 in 2243 s (37.4 minutes: the wall bar of 35 missed again)
and 205.6 CPU-minutes. Tried in it: the next settling check 5 cycles on, not 10, after a check
that came near (loopbench.near_settled: on the closed-loop records of the run at b904053, read
offline with the bench's own functions, ff_cold settles at 115 cycles, not 120), and the lock
sampler's staircase cut to the offsets that can hold a threshold (65 cycles, not 103: 13 to 16 s
a measurement, against 22 to 24). What the run shows: the loops settled at 85 / 110 / 90
reference cycles (tt by the nearer check; ss_hot and ff_cold 20 and 30 cycles sooner than at
b904053, because the sampler's load on the PFD moved their starts, not because of the checks),
but each time point cost more: ff_cold's closed loop to the step 954 s of CPU for 58639 time
points (16.3 ms a point) against 1092 s for 78173 (14.0 ms), the sampler's 30 MOSFETs on the
macro's 464 (about +6.5 %) and the machine; its block parameters 208 s against 176 s. The
ff_cold loop bench took about 1805 s of wall time, the spec check 1804 s, then the faults 418 s:
each fault's three corners ran two at a time (each fault's ff_cold run started when one of its
own first two ended, with cores idle), so the faults take two model-bench runs end to end (the
pump-trim fault's 209 and 203 s). What was not tried: a shorter window after the reference step
(36 to 40 cycles, about 80 to 120 s at ff_cold: the model's error holds, the fitted bandwidth
moves by up to 0.1 MHz, the loop bench's docstring), which alone does not bring this run under
35 minutes; a model bench with fewer block measurements of its own. What stays: the bar in
signoff/pending (ci_wall_minutes) with this run's figure.

## A fifth run, with the bias drawn

Cuts made before it, each checked on a bench run against the clean-clone CI run at 4d721bd:

- The loop bench's block parameters measure only the parts that it reads (vco with table
  "lock", filter, pump, park, divider); the model's idle parts in its runs (the bias's
  start-up, the corrector's loop, the lock sampler's thresholds) are printed stand-ins
  (athalf/loopbench.py, LOOP_PARTS): at tt 75.7 s of wall time on a shared machine, every
  transistor figure equal to that run's.
- The band's vctrl ends went to a bench of their own (athalf/endsbench.py), out of the faults'
  reruns of the model bench (the model bench at tt 137 s against 201 s run beside it).

The clean-clone CI run at a9af629 (8 cores, no other job; the bias block drawn and extracted in
every bench, the oscillator decks' operating points from a guess solved first,
doc/failures/model-vco-op-guess.md) exited 0 in 3330 s (55.5 minutes) and 349.1 CPU-minutes;
both configurations SIGNOFF OPEN as before; 1066 tests. What failed, and why:

- The drawn bias's extraction has 114 MOSFETs, one a finger, where its schematic has 26: the
  closed loop's deck went from 450 to 543 MOSFETs, about a fifth more device evaluations a
  Newton iteration in every bench that holds the bias.
- The machine was slower that day: the 30 ns slice of the closed loop took 100 to 106 s against
  62 to 71 s at 4d721bd (about 1.2 of it the devices, the rest the machine), the band check's
  unchanged deck 53 to 62 s against 38 to 40 s, the loop's block parameters 249 to 282 s of
  wall time (241 s of CPU at ff_cold) where the same parts took 75.7 s on the shared machine
  earlier that night. The loops settled at 85 / 110 / 90 cycles as before, in 1624 to 1802 s,
  and ran their 48 cycles after the step in 563 to 644 s: 2600 to 2720 s a bench, the spec
  check 2734 s; the faults 566 s (the oscillator fault 485 s, the pump-trim fault's model runs
  245 to 297 s each, two waves).
- The ends bench never ran: signoff runs only the benches that its rows name, and no row
  names it. The model bench prints the ends again (athalf/looppoint.print_band_ends, shared
  with the ends bench, which stays for `make ends`), so the faults' model runs carry them again.

What stays: both bars in signoff/pending with this run's figures. What would move them: the
bias drawn with fewer, wider fingers (the sink row's 86 fingers of W 5 as fingers of W 10 or 20
would extract as a half or a quarter as many devices: an estimate, not drawn), and a cut of the
closed loops' settling.

The clean-clone CI run at 9c8dffc (the ends back in the model bench, nothing else simulated
changed) exited 0 in 3116 s (51.9 minutes) and 300.6 CPU-minutes: the 30 ns slice 84 to 97 s,
the loops' block parameters 181 to 202 s, 85 / 110 / 90 cycles to settle in 1296 to 1493 s and
48 after the step in 562 to 651 s, the spec check 2382 s, the faults 708 s (their model runs
with the ends again); the same duty figures and both configurations SIGNOFF OPEN as at a9af629.

## The bias block's share, timed on two decks

The drawn bias's extraction has 114 MOSFETs, one a finger; a redraw with fewer, wider fingers
extracts as 46. Its share of a bench's cost, measured on two decks as the benches write them,
each with the old and then the new extraction in place of the deck's own `.subckt bias`, one
ngspice at a time, old, new, old, new (the machine shared: the loop bench at 523b3fd ran on
another core throughout, load average 4 to 9):

- the loop: the closed-loop deck that `signoff sim signoff/athalf.toml loop --corner tt` wrote
  at 523b3fd (build/signoff/athalf.sim.loop/spec/loop/tt/loop.sp: band 7, the default solver,
  every node's `.nodeset`), cut to a transient from 0 to 30 ns with the same options;
- the corrector: the deck of mismatch sample 1 at tt that `signoff sim signoff/athalf.toml dcc
  --corner tt` wrote (build/signoff/athalf.sim.dcc/spec/dcc/tt_sample_1/dcc.sp, its bench,
  cells and netlists as at 523b3fd), cut to its corrected run's first point (35 % input, with
  its holds).

Commands, from the repository's root, the decks and the two netlists copied aside first
(bias_old.spice: `signoff extract signoff/athalf_dcc.toml bias` at 523b3fd, build/extracted/bias.spice;
bias_new.spice: the same at the redrawn bias), with signoff's .spiceinit (num_threads=1):

    SPICE_USERINIT_DIR=SPICE python3 -m athalf.swapcost loop LOOP.sp bias_old.spice RUNS loop_old_1
    SPICE_USERINIT_DIR=SPICE python3 -m athalf.swapcost loop LOOP.sp bias_new.spice RUNS loop_new_1
    ... (_2 the same), then `dcc DCC.sp` the same way

CPU is the ngspice process's user and system seconds (ngspice 45's own analysis time here
follows the wall clock: it came out above the process's CPU); time points and Newton
iterations are ngspice's rusage at the run's end.

| deck | bias | MOSFETs | CPU s, runs 1 and 2 | time points (rejected) | iterations | CPU new / old |
|---|---|---|---|---|---|---|
| loop, 0 to 30 ns | old | 587 | 54.74, 52.67 | 3786 (68) | 14338 | |
| loop, 0 to 30 ns | new | 519 | 46.14, 39.56 | 3788 (69) | 14341 | 0.80 (0.84, 0.75) |
| corrector, one corrected point | old | 265 | 13.33, 13.41 | 3926 (74) | 13875 | |
| corrector, one corrected point | new | 197 | 10.33, 9.30 | 3924 (73) | 13736 | 0.73 (0.78, 0.69) |

The time points and iterations stay the same within 0.1 % (loop) and 1 % (corrector): the
saving is the devices' evaluation, a step costing less with 68 fewer MOSFETs (0.88 of the
loop deck's, 0.74 of the corrector's). The ratio is that of the two runs' means, each pair's
own in brackets; the second pair ran faster than the first on the shared machine, so only the
ratios carry over. An estimate from these two decks, not a CI run: about a fifth off the
closed loops' CPU and a quarter off the corrector samples'.

## A sixth run, with the bias redrawn in wider fingers

The bias block redrawn (layout/dcc.py, cell bias: sink fingers W 20 L 4, the pfet mirror as
fingers of W 8; 46 extracted MOSFETs, not 114, blocks/bias.spice's header), the flow bench
timing six corners (about 14 s more), KLU left out (doc/failures/loop-klu.md). The clean-clone
CI run at 1280e33 (8 cores, no other job until its last minutes, when one helper's design
runs of at most two ngspice processes started beside the faults) exited 0 in 1589 s (26.5
minutes) and 160.3 CPU-minutes (user 9356.3 s, system 263.9 s); 1194 tests; both
configurations SIGNOFF OPEN (the duty row in both, the filter-resistor fault as before):

- The whole IP's spec check took 1200 s, set by the three closed loops: block parameters 91 to
  105 s, the loops settled at 85 / 110 / 90 reference cycles as before, to the step in 590 to
  654 s of ngspice CPU (1296 to 1493 s of wall time at 9c8dffc) and the 48 cycles after it in
  286 to 334 s (562 to 651 s). The faults took 369 s (708 s).
- The drawn corrector's configuration beside it: its spec check 945 s; the first four tt
  samples waited behind the whole IP's jobs, 654 to 665 s each from their command's start to
  their log's last line (file times), the others 76 to 89 s: under a fifth of its 160 minutes.
- Against the runs before: 403.4 CPU-minutes and 4288 s at 523b3fd (a review's clean-clone run
  on the same kind of machine), 300.6 and 3116 s at 9c8dffc. The bias's own share, from the
  timed decks above, is about 0.80 of the loops' CPU and 0.73 of the corrector samples'; the
  rest of the drop is the machine: the loop's 30 ns slice with the old bias took 52.7 to 54.7 s
  of CPU on the shared machine this day against 84 to 97 s at 9c8dffc. So on a day as slow as
  that of 9c8dffc this tree would take about 1.6 to 1.8 times as long (about 43 to 48 minutes,
  an estimate from those ratios, not a run).

What stays: the CPU bar (160.3 against 120) in signoff/pending; the wall bar is met in this run
and leaves the list. On 2 cores the 160.3 CPU-minutes are at least 80 minutes of compute; on a
machine three times slower the run would take about 80 minutes: both inside CI's 120.

Two more clean-clone CI runs the same day: at ddfea8e (the corrector bench's settling and
hold-switch gates, its windows 16 periods instead of 10) 2121 s (35.4 minutes) and 205.3
CPU-minutes, the same closed-loop decks taking 1.4 times the CPU of the run at 1280e33 (834.5 s
against 590.3 s at tt to the step, the same 207004 Newton iterations and 54173 time points) and
the drawn corrector's starved samples 789 to 820 s; at ed631cd (the windows back to 10
periods) 1888 s (31.5 minutes) and 184.4 CPU-minutes, the loops 683 to 835 s of CPU to the
step, the starved samples 707 to 716 s. The wall bar held in two of the three runs; the same
work's CPU moved by 1.4 times between runs hours apart.

At 74a795c the wall bar was missed too: 2390 s (39.8 minutes) and 213.0 CPU-minutes in the
clean-clone CI run. The limits now hold row 3 at -40, 27 and 125 C at each corner, so the model
bench runs at nine points beside its three corners (12 runs where there were 3, 159 to 335 s
of wall time each); the spec check took 1323 s.
The next clean-clone CI run, at 7d0eba0, with the same simulations and every figure equal, took
2196 s (36.6 minutes) and 198.4 CPU-minutes.
At ebf2c75 (the model's park stopping at hold's fall; every row figure equal but the cold start
at ss_hot, 8.96 against 8.98 us): 2237 s (37.3 minutes) and 201.5 CPU-minutes.
At fdabf11 (the documents' generators alone changed; every row figure equal to ebf2c75's):
4735 s (78.9 minutes) and 478.8 CPU-minutes, on 8 cores that read AMD EPYC at 1996 MHz. The
same work ran about twice as slow: the model bench's twelve runs took 374 to 732 s of wall time
each as the bench timed itself (159 to 335 s at 74a795c), the ss_hot closed loop 1339 s of
ngspice CPU to the step for 236526 Newton iterations and 67890 time points, and the spec check
2902 s and the faults 1814 s (signoff's own times). Nothing in the design moved the cost.
At b30df66 (the generators' judgement of a row's points shared, the documents the same): 4573 s
(76.2 minutes) and 477.6 CPU-minutes on the same slow machine, every row figure equal.
