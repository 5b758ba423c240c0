# fbdiv bench: counts of 11 and 13 where the divider divided by 12

What failed: at ss_hot, with ib at 14 uA and with the tank at 0.8 V common
mode and 0.25 V amplitude, the bench reported fb periods of 11 and 13 input
periods in turn, although fb's rising edges were 5.00 ns apart every time.

Cause: the bench counted the input's rising edges between two fb rising
edges. In those runs the chain's delay put fb's edge within a picosecond of
an input edge, so that edge fell alternately inside one fb period and the
next: a fault of the measurement, not of the divider.

Fix: athalf/divbench.py places each output edge on the input's cycle count
by interpolation between input edges and rounds the difference to whole
periods; an output edge beside an input edge is then counted once. A real
slip of the divider still shows as a whole period more or less. Both points
then gave 12 in every period.
