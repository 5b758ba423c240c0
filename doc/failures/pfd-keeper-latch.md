# pfd: a cross-coupled keeper swallowed the pulses at ff_cold

What failed: a weak cross-coupled inverter pair between o2 and t1 (to align
up with upb) slowed every edge at tt and, at ff_cold, held its state through
the whole reset pulse: no up or dn pulse reached the outputs.

Cause: the pair was not weak enough against the 0.84 um drivers (and with
L 1 it loaded the nodes with 7 fF of gate).

Fix: no keeper. The transmission gate against one inverter alone keeps
up/upb and dn/dnb within 6 ps at every corner.
