# dcc: the pump's tail node acted as a resistor across the integrator

**What failed.** With the pump tail at W 16 L 2 (for output resistance), the corrected duty
at tt ran from 49.9 % at 35 % input to 52.5 % at 70 %: 0.077 % of output per % of input,
where an integrating loop should give almost none.

**Cause.** The tail node is connected to output a for half a period and to b for the other
half, and it follows the output it is connected to; its capacitance C_t is charged to one
output and emptied into the other every period, a switched-capacitor conductance
C_t x 2.4 GHz (about 24 uS for 10 fF) across the integrating capacitor. It limits the
detector's DC gain, so the corrected duty follows the correction that the loop must hold.

**Fix.** The tail (W 2 L 0.5) and the switches (W 0.84 L 0.15) were made small, and the
trim pair's gm was raised (W 40, gm/ID about 18) so that less errp - errn is needed; the
slope fell to about 0.02 to 0.03 % per % (tt). A cascode would not help: the switched node
is the switches' common source.
