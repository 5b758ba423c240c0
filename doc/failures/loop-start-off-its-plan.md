# Loop bench: the closed loop settles in 120 cycles where the loop equations say 74

## What failed

The loop bench's transistor closed loop settled in 90 to 120 reference cycles (120 at tt,
110 at ss_hot, 90 at ff_cold in the clean-clone CI run at 3f2a83d; 120 again at tt in
`signoff sim signoff/athalf.toml loop --corner tt` at f950fd9), where the loop equations
that plan its start (loopbench.plan_start: the measured Icp, Kvco, R, C1, C2, the push and
the 200 ps lag) settle that start in 59 to 85. Over the last 60 cycles C1's pull (the
offset that C1's charging still asks of the pump) stood at -3.4 ps at cycle 60 and took
until cycle 120 to come under the settling test's 1 ps; the loop equations put it at
-0.4 ps at cycle 60.

## What was tried

Presetting the oscillator's slow nodes at their running levels, as the tail gate already
was: the bank's off bits' nodes (a3, c3, bb3 at tt, band 7, kicked 81 to 89 mV and 32 mV
up by the growing swing, relaxing with about 50 ns) below their operating point by their
kicks, and the varactors' node vtune below vctrl by the push's charge over the varactors'
capacitance (0.233 V at tt), so that the push (C2 103 to 113 mV above C1 at the first fb
edge) stays on the varactors.

- On the oscillator's own deck (benches/model_vco.sp, tt, band 7, vctrl held at 0.80 V
  through 1 kohm, 300 ns, run outside the bench): without presets the frequency rose
  1.3 MHz from 20 to 290 ns, nearly all of it the tail gate's relaxation (ng 6 mV down at
  -214 MHz/V); with the tail gate, bank and vtune presets it moved 0.03 MHz at a fixed
  vctrl. The presets do what they are for.
- In the closed loop (`signoff sim ... loop --corner tt` at 374b5d1, vtune and bank
  presets, the push down to 15 mV): slower, not faster. The loop equations settle a start
  without the push in 91 to 94 cycles (the push, a charge on C2 at the first fb edge,
  helps a start with fb lagging: 74 cycles with it), and the transistors still lay some
  4 ps of C1's pull behind them at cycle 60 to 70 (-4.5 ps against +0.7 ps).

## Cause

The start is off its plan, and the plan is a knife edge. The start puts C1 where the block
parameters' table (the oscillator's own deck) gives 2.40 GHz less 2.5 MHz; the closed
deck's oscillator does not run at the table's frequency: the transistors locked 7.1 mV
below the table's 2.40 GHz point at tt (model_shift_mv), about 1.3 MHz, and the closed
deck held at the park voltage (hold high, the tail gate and bank presets, read 12 to 25 ns,
run outside the bench) ran 2.10 MHz above the table there. The loop equations settle the
start at -2.5 MHz in 74 cycles, at -2.25 or -2.75 MHz in 116 or 99, and at -1.2 MHz, where
the transistors really started, in 157: a start within 0.25 MHz of its plan (1.4 mV of
vctrl) is needed to gain anything, and the table misses by several times that. The bank's
and vtune's drifts are small beside it.

## Fix (what the bench does now)

- The bank's off bits' nodes are preset (node_presets; an on bit's nodes sit at their
  kicked level within a few ns and are left alone).
- The vtune preset takes back the share of the push (0, 1/2 or all) whose start the loop
  equations settle soonest; at tt that is none.
- The start is planned again with the push that the second dry run leaves.
- Not done: placing the start on the closed deck's own frequency. An offset read at the
  park voltage (2.1 MHz) is not the offset at the start's vctrl (1.3 MHz at lock, 43 mV
  lower: the closed loop's own gain fit gives 201 MHz/V against the table's 183), and
  an error of 0.5 MHz costs more cycles than it saves. A start that is robust to its
  plan's error (the least worst case over +-1 MHz, or a smaller lag) is the next step.
