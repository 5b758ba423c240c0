# The model's pump had no clamp at the rails

What failed: in a design review of main at 523b3fd the model's vctrl reached 2.2 V with the
pump's up current stuck on. The model's pump (athalf_pump, models/vco.va) faded its up current
past its measured edge near vdd by a tanh step, which leaves a share of the current at and past
vdd (15 % at 1.8 V with the edge 1.550 V and width 126.8 mV that `signoff sim signoff/athalf.toml
model --corner tt` measured at de07090, schematic), and its dn current likewise near vss (8.5 %
at vss); nothing else on the model's vctrl pulls it back, so it rose past the rail.

Cause: the fades describe the transistor pump's current inside the rails; they never reach
zero, where the transistor pump's source and switch run out of headroom at the rail itself.

Fix: each current is also multiplied by a rail factor, tanh((vdd - vctrl) / 5 mV) for up and
tanh((vctrl - vss) / 5 mV) for dn: zero at its rail, reversed past it, within 0.01 % of the
fade's value from 25 mV off the rail (the measured edges lie farther in). The compiled pump with
up (dn) held on into 1 pF stops at vdd (vss): tests/test_behaviour.py,
test_compiled_pump_holds_vctrl_between_the_rails. The oscillator's table still ends at 0.40 and
1.30 V (its frequency held at the ends beyond them: models/athalf_model.spice's header).
