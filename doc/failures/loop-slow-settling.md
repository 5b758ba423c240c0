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
the comparison with the model anyway), reads from their table the vctrl that
puts the chosen band a planned offset off 2.40 GHz, and presets vctrl and C1
there. The offset is the one that, with the 200 ps lag, the loop equations
with the measured Icp, Kvco, R, C1 and C2 settle soonest: the oscillator
starts slow (about -2.75 MHz at tt), so the charge that the lag asks for is
the charge that C1 needs anyway (83 cycles in the loop equations at tt, against
197 for the phase step alone). The run stops by the settling test above, with
a cap of 320 cycles. Figures of the runs: see the report of the loop bench's
runs at the three corners in the section below.

## Figures after the change

(filled in from the sign-off sim runs of the loop bench at each corner)
