# The closed loop wrote four vectors, not the eight of its record

What failed: the first runs of `make acquire` and `make spur-package` (at 983f31f, tt,
schematic) ran their closed loops to the end (the acquisition to its settling at 180
reference cycles, 1331 s of ngspice CPU; the ideal supply's loop to 90 cycles) and then
stopped on `ValueError: not enough values to unpack (expected 8, got 4)` in lock_figures:
no figure, no record.

Cause: loopbench.closed_loop took the vectors to write at the end as an argument, `names`,
and its settling checks kept their own four vectors (ref, fb, vctrl, C1's node) under the
same local name, so the end wrote the checks' four. The loop bench itself (which passes no
names) would have stopped the same way. The tests drove the pieces (settled, rest_offset,
c1_pull) but not closed_loop itself.

Fix: the checks' vectors under a name of their own (`read`); a test drives closed_loop
through a stand-in session over a locked record and asserts that the vectors asked for are
the ones written, with and without the reference step (it fails on the code at 983f31f).
Both runs were started again.
