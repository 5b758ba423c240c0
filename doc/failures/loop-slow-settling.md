# Loop bench: a closed loop that took 1.6 us, and what made it cheaper

## What did not work

The loop bench ran the whole macro on transistors for a fixed 320 reference
cycles (1.6 us at a step of 8.33 ps) after a band search: 1197 / 1062 /
1160 s of wall time at tt / ss_hot / ff_cold (`signoff sim signoff/athalf.toml
loop --corner C`, three runs in parallel on a shared 8-core machine, before
the changes below). Three ways to make it cheaper were tried first:

- **Saving only what is measured** (`.save` of the vectors that the figures
  use, in place of every node of the macro): the closed loop's slice from 100
  to 130 ns took 19.4 s with every vector kept and 19.1 s with the `.save`
  (one run each, tt, band 7, same reference delay, the machine shared by other
  runs). Device evaluation, not storing vectors, sets the cost of a step. The
  `.save` stays (it costs nothing and keeps the run's memory small).
- **KLU** (`.option klu`): the run aborted at its operating point ("The needed
  element doesn't exist in the matrix, but KLU mode cannot create a new
  element. Please specify an existing element for .nodeset", then "out of
  memory"), with the whole node list as .nodeset and with it cut to the
  macro's own nodes. Not pursued.
- **Stopping once settled** (segments of 10 reference cycles in one ngspice
  session, stop when the last 40 offsets lie within 2 ps peak to peak and
  their two 20-cycle means within 0.3 ps): on the old runs' offsets that stop
  comes at 260 / more than 320 / 210 cycles, so it alone saves little.

## Cause

The start. vctrl was preset at 0.85 V whatever the corner and the phase error
was 200 ps with feedback lagging. Hold release from there is a frequency step
(after the varactors' start-up charge, which lifts C2 by some 30 to 100 mV in
the first nanoseconds): +12.7 / +11.0 / -1.9 MHz, and first offsets of +172 /
+168 / -628 ps. Feedback lagging makes the pump put charge on C1 that an
oscillator already fast does not need; C1 then gives it back through the
filter's zero (fc/4, 0.73 MHz), and the phase offset creeps towards its final
value over some 200 ns. In the loop equations (athalf/loopmodel.py's loop,
the measured tt gains) a 200 ps phase step alone settles by that test in 197
cycles and 200 ps with the oscillator 23 MHz fast in 258.

## Fix

The bench now measures the model's block parameters first (it needs them for
the comparison with the model anyway). Their oscillator table picks the band
(one parked run of the whole macro checks it, in place of four or five), and
gives the vctrl that puts the band a planned offset off 2.40 GHz; vctrl and C1
are preset there. The offset is the one that, with the 200 ps lag and the
varactors' start-up charge (read from the first nanoseconds of the closed
deck itself, with its reference held back), the loop equations with the
measured Icp, Kvco, R, C1 and C2 settle soonest: the oscillator starts slow
(-2.25 / -1.75 / -3.25 MHz), so the charge that the lag asks for is the
charge that C1 needs anyway (64 / 73 / 56 cycles in the loop equations). The
run stops by the settling test (now 3 ps and 0.5 ps), with a cap of 320
cycles.

Two failures on the way:

- With vctrl preset away from the parked voltage, the operating point left
  the dividers in another state: the first fb edge came 1.9 ns after the
  reference at tt (placed against the parked run's edges), the loop slipped a
  cycle and swung by 2.3 ns. Fix: the reference is placed against the closed
  deck's own first fb edges, from a short run of that deck with its
  reference held back (same deck, same operating point).
- In one such dry run at tt the operating point left the PFD's fb flip-flop
  set (its clock input high at t = 0): dn ran from t = 0, and vctrl fell
  0.30 V before the first reference edge. Fix: benches/loop.sp presets both
  dynamic flip-flops idle (.ic on their b and a nodes).

## Figures after the change

`signoff sim signoff/athalf.toml loop --corner C --out build/signoff/loop_C -j 1`,
the three corners in parallel on the shared machine (other benches running
beside them), from the run folder's file times:

| corner  | cycles run | settled | wall (s) | block parameters (s) | op, band check, dry runs (s) | closed loop (s) | model, twice (s) |
|---------|-----------:|---------|---------:|-----:|----:|----:|---:|
| tt      | 210 | yes | 1043 (before 1197) | 220 | 33 | 777 | 12 |
| ss_hot  | 130 | yes |  714 (before 1062) | 221 | 35 | 447 | 10 |
| ff_cold | 170 | yes |  935 (before 1160) | 225 | 45 | 653 | 10 |

The transistor part (operating point, band check, dry runs, closed loop) took
810 / 482 / 698 s against 1197 / 1062 / 1160 s before: 1.5 / 2.2 / 1.7 times
cheaper, short of the 2 times aimed at, at tt and ff_cold. In simulated time
of the whole macro it is 15 + 22 ns + 1050 / 650 / 850 ns against 75 + 1600 ns
before. A step of the closed loop costs what it cost: the 30 ns slice from 100
to 130 ns of the closed loop took 13.5 s with the deck as it was and 14.2 s
with the deck as it is (two runs started together at tt, band 7, the same
reference delay; one earlier pair, not started together, 19.4 and 19.1 s).
The bench prints that slice's wall time in each run (17.2 / 17.3 / 17.3 s in
the runs above).

What keeps the runs long: after the fast part the offset still creeps, and
the creep follows vctrl - C1 (at tt 1.4 mV at cycle 90, 0.15 mV at 190: the
current through R that the pump must balance, 1.2 mV giving 5 ps), i.e. C1's
slow settling is still excited. The loop equations put 83 to 103 cycles on
this start for an oscillator gain of 0.65 to 1 times the measured one; the
transistors took 130 to 210. The loop equations' optimum is sharp (a 0.5 MHz
error in the offset costs 30 to 70 cycles) and the transistors' loop differs
from them (the model, from the same parameters, misses the transistors' step
response by 4.7 / 16.7 / 11.9 % from a lock-relative start, 7.6 / 32.4 /
13.6 % from the same voltages; doc/failures/loop-model-comparison.md). Still
open.

## What a step costs, and why the slice is not cheaper

The step is bounded by tmax, not by the truncation error: the first 40 ns of the
ss_hot closed-loop deck (scratch copies of the bench's deck, three runs started
together) took 37.9 s at tmax 8.33 ps (1/50 of the period, the bench's), 21.2 s at
12.5 ps and 17.9 s at 16.7 ps. A slice twice as cheap needs a step about twice as
long, and under the trapezoidal rule the oscillator then runs slow by about
(w h)^2 / 12: 0.53 % (12.6 MHz) at 16.7 ps against 0.13 % (3.2 MHz) at the bench's
step, which the loop makes up with some 85 mV more vctrl than the circuit needs, a
lock point and ripple that the circuit would not have (doc/failures/
model-table-time-step.md). The step stays at 1/50 of the period, and the 30 ns
slice costs what it cost.

Later, with the oscillator's tail gate preset at its running level and C1's pull in
the settling test (loop-settle-at-a-turn.md), the creep above was found to be the
loop tracking the tail gate's relaxation, not C1 alone: with the preset ss_hot
settled, pull included, in 100 cycles.
