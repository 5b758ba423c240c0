# Model: a 500 ps lag read as a 4.5 ns lead (the first edge's order)

- What failed: asked for a start with the feedback lagging the reference by
  500 ps, the loop pulled vctrl from 0.85 V to 0.14 V within 6 ns of release.
- Cause: the reference was placed 500 ps before the next feedback edge modulo
  one reference period, but the divider's first edge came at 0.24 ns and the
  reference's at 4.74 ns. A tri-state PFD reads whichever edge comes first as
  the leader, so it saw the feedback 4.5 ns ahead, every cycle, and pumped down.
- Fix: athalf/behaviour.py puts the reference's first edge first (0.5 ns) and
  sets the oscillator's initial phase and the divide-by-12's initial count so
  that the divider's first edge follows it by the phase error asked for
  (measured first offset 499 ps for 500 asked). A transistor divider's first
  edge is wherever its state puts it: the run prints first_offset_ps.
