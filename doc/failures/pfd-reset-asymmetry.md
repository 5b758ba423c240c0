# pfd: reset delay depended on which edge came last

What failed: with one series PMOS stack in the reset NOR (bu on the rail side,
bd on the output side), the reset came 18 ps later when ref was the late edge
than when fb was (up pulse 144 ps at -200 ps offset, dn pulse 126 ps at
+200 ps, tt). The PFD's transfer bent near zero: its gain within +-10 ps was
1.6 times the pump current.

Cause: a series stack is faster when its output-side transistor switches last
(the inner node is already charged) than when its rail-side one does.

Fix: two half-width PMOS stacks in opposite order in parallel (nop1..nop4 in
blocks/pfd.spice); the up and dn pulses at +-200 ps then match within 1 ps.
