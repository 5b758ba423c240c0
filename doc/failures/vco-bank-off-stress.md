# vco: the off bank switch saw 2.4 V or more from drain to gate

**What failed.** With the off switch's source and drain biased at vdd (a
full-swing inverter from the code bit through 38 kohm), the tank's swing
coupled through the bank capacitor (about 0.6 V peak on the a and c nodes)
put the off switch's drain about 2.4 to 2.5 V above its gate at the swing's
peak, above the 1.8 V device's rating.

**Cause.** The off-state bias level (vdd) plus the coupled swing.

**First fix, not enough.** An NMOS follower (vdd less one threshold, 1.17 to
1.40 V at DC) in place of the inverter's pull-up. In oscillation the swing,
rectified by the junctions, pumped the bias node up (the follower can only
source): 1.51 V at ff_cold, code 0, vctrl 1.30 V, and bit 3's a node still
peaked at 2.15 V.

**Fix.** A weak leak to vss on the bias node while the bit is off (XNLk, nfet
W 0.42 L 8, gated by the inverted bit), so that the follower always sources a
few uA and the node stays put: 0.79 V at ss_hot and 0.95 V at ff_cold in
oscillation; the a node then spans 0.24 to 1.43 V at ss_hot and 0.40 to
1.64 V at ff_cold (oscillator bench, bit 3). The peak stays inside the
rating, the junctions stay reverse biased, the switch stays off (VGS -0.24 V
or lower). Cost: 26 uA with every bit off at tt (47 uA at ff_cold) and 12 fF
more off-state capacitance a node. L 4 gave 0.73 V and an a-node minimum of
0.19 V at ss_hot, too close to forward bias.
