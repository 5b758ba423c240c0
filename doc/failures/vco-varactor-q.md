# vco: the varactor's default geometry has a Q of 2.5 at 2.4 GHz

**What failed.** An .ac sweep of one sky130_fd_pr__cap_var_lvt at 2.4 GHz and
tt (gate to n-well voltage -0.8 to 1.1 V) gave a Q of only 2.5 to 4.6 for
W 10 L 0.5 (and similar for the kit's default W 5 L 0.5) through the C-V
transition, where the oscillator spends its tuning range: a varactor of the
needed size would have cut the tank's parallel resistance by a third or more.

**Cause.** The model's series resistance (poly gate, contacts and n-well
spreading, the last one peaking in the transition) grows with W/L and with
the well's length under the gate.

**Fix.** Narrow, short fingers: W 3 L 0.25, Q 8.5 at its worst (0.3 V), 22 in
accumulation, 108 in depletion, paid for by a lower Cmax/Cmin (7.5 / 2.3 fF a
unit); vm 80 for the size. L 0.18 would give a Q of 12 but a still lower
Cmax/Cmin, and L 0.25 keeps away from the smallest length.
