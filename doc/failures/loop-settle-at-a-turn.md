# Loop bench: "settled" at a turn of the offset, and the tail gate's drift under it

## What failed

With the model's table measured at the loop's time step (model-table-time-step.md),
the loop bench's start at ss_hot moved (vctrl and C1 preset to 0.7584 V where they
had been 0.7471 V), and the closed loop stopped as settled after 100 reference
cycles (`signoff sim signoff/athalf.toml loop --corner ss_hot`, the bench as it
stood then) with a static phase error of 29.5 ps, a wander of 1.94 ps and the
output 40 kHz low. The run before it had stopped at 130 cycles with 22.7 ps and
0.59 ps. The offsets of the new run had passed through a turn: -30.3 ps at cycle
78, -28.5 ps at cycle 100, still moving. At the turn the last 40 offsets lay within
the test's 3 ps and their two 20-cycle means within 0.5 ps of each other.

## Cause

Two things.

- The test read only the offsets, and a slow tail stands still at its turn.
- The loop was still tracking the oscillator. The oscillator's filtered tail gate,
  kicked about 7 mV up when the oscillation starts, relaxes with about 180 ns, and
  the frequency at a fixed vctrl drifts 1 to 3 MHz with it
  (model-kvco-in-loop.md). A type-II loop tracks a frequency ramp with a constant
  extra phase offset, so the pump must keep taking charge off C1: in the run before
  (the CI run at 130 cycles) C1 was still falling 0.45 mV a 100 ns at the end, with
  vctrl's mean 1.08 mV below C1's node. That is 3.9 ps of the 22.7 ps that the row
  read, by the pull below.

## Fix

- **C1's pull** (`loopbench.c1_pull`): over the last 20 cycles, the mean of vctrl
  less C1's node is R times C1's charging current; the pump can only give it as a
  net charge, that is a mean offset of (vctrl - mid) T_ref / (R Icp). This is the
  offset's distance from where the loop will rest. The settling test now also
  needs it within 1 ps (SETTLE_PULL); the bench prints it as c1_pull_ps. The
  loop equations that plan the start apply the same test (their C2 and C1 states).
  On the two runs above the pull read -10.7 ps at cycle 100 and -3.9 ps at cycle
  120 (the same charge balance checked by C1's own voltage change: 9.30 fC against
  9.30 fC over 20 cycles).
- **The tail gate preset at its running level**: the closed deck's first 11 ns,
  run once without a preset, give the kick (the tail gate's mean over the last
  3 ns less its value at t = 0); the closed loop then starts with an .ic of the
  tail gate that much below its operating point, so that after the kick it stands
  at its running level, as after the microseconds of the band search. On the
  oscillator deck (ss_hot, band 5) this kept the gate within 0.5 mV of its
  mirror's node from 3 ns to 400 ns, where it had stood 7 mV above it and
  relaxed for a microsecond. The bank's off bits' nodes still drift (about
  50 ns, model-table-time-step.md); they are gone within the first 60 cycles
  that the test waits anyway. The bench prints tail_gate_kick_mv and
  tail_gate_start_mv.

## Later: the test reads the rest offset

The test above waited for C1's pull to fall under 1 ps, which the filter's zero makes
slow (at tt -2.86 ps at cycle 60, -0.93 ps at 110). Since the pull is the offset's
distance from where the loop rests, the bench now reads the rest offset (the mean
offset less C1's pull over the same 20 cycles) and settles once the pull is within 3 ps
and the rest offsets of the last two 20-cycle windows lie within 0.5 ps of each other;
the 3 ps peak-to-peak test stays on the plain offsets. static_phase_error_ps is the rest
offset's size, the plain mean beside it as static_phase_error_raw_ps. Replayed on the
records of the clean-clone CI run at 958135c, the rule stops at 80 / 130 / 120 cycles
(tt / ss_hot / ff_cold) against 110 / 150 / 140, the rest offset there within 0.05 ps of
the one at the old stop; `signoff sim signoff/athalf.toml loop --corner tt` at the
rule's commit settled at 80 cycles, static phase error 12.00 ps (13.32 ps plain mean,
12.95 ps in the recorded run whose mean still held a pull of -0.92 ps). The start's plan
(loopbench.plan_start) keeps the 1 ps test (PLAN_PULL), so that starts stay comparable.
