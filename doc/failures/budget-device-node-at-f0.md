# Jitter budget: the bias block's noise placed on the wrong tank nodes

What did not work: each device of the held-node runs (benches/budget_tank.sp) is given
the held node (or pair of nodes) that its noise current flows into, from its noise power
there summed over the cycle. The first version compared those powers at f0 only. The
bias block's devices (and the vco's own mirror) reach the tail through the tail's gate
filter (XRF, XCF, a corner near 1.3 MHz): at 2.4 GHz what is left of their noise is a
tiny capacitive coupling that lands on outp and outn alike, so they were taken as
devices between outp and outn. Their sensitivity was then g(outp) - g(outn), whose mean
over the cycle is zero, and their flicker noise did not upconvert. The typical run gave
0.514 ps (bias 19 % of it); re-analysed from the same run's data with the fix below,
0.765 ps (bias 63 %).

Cause: the node that matters for a device's slow noise is where its slow noise goes
(for the bias, the tail, some 1e8 times more power at 1 MHz than at outp or outn),
not where its 2.4 GHz residue goes.

Fix: the powers are summed over the cycle at f0 and at 1 MHz (athalf/budget.py,
`oscillator_terms`), so a device filtered at f0 is placed by its slow noise. The bench
prints its six largest oscillator-side devices with the node(s) each was given, so that
a misplacement shows.
