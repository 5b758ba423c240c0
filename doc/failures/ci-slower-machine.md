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
