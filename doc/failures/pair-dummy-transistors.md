# dcc_pair: dummy transistors cost simulation and draws

What was found: the first drawing had dummy transistors (all terminals on vss or vdd) at the
ends of each row, in separate diffusions: 8 more devices in the extraction (40 instead of
32), each simulated, though netgen drops them as shorted dummies.
Cause: a dummy in its own diffusion only gives the end unit the poly neighbourhood of an
inner one; its diffusion does nothing for the units beside it.
Fix: dummies as poly fingers with no diffusion at the next unit's pitch, tied to vss (vdd in
the pfet row) through a poly contact: no device to simulate, none in the schematic.
