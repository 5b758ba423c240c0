# fbdiv bench: with the bias block in it, the divider got no current

What failed: once blocks/bias.spice existed the bench used it for ib; the
supply ramped from 0 and, over the 110 ns run, div2_cml drew 3.4 uA instead
of 0.6 mA: its outputs barely moved (18 mV), cml2cmos turned that into half
swings and the chain counted 9 input periods a feedback period. A second
try, with the bias on a steady supply from its operating point and only the
divider's supply ramped, gave 31 to 34 uA into ib instead of 20 uA, and fb
drifted (199.97 MHz).

Cause: the bias block's own header gives its start-up as about a
microsecond (the 14 pF gate line of its sinks charged by 10 uA), far longer
than the divider's runs. In the second try the ramp of ib from 0 to 0.68 V
coupled through the sink's gate-drain overlap into that slow gate line, and
the current had not come back within the run. Both are the bench's doing,
not a fault of either block.

Fix: by default the bench feeds ib from a 20 uA bench sink ramped with the
supply. `--bias` uses the bias block with the whole deck started from its
operating point (steady supplies): the bias then gives 20.0 uA (tt),
20.8 uA (ss_hot) and 20.2 uA (ff_cold) into ib, and the chain divides by 12
with fb at 200.000 MHz at all three (main deck only). ib at 14 and 26 uA
(20 uA +-30%) is part of the default sweep.
