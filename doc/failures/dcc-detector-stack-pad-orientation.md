# dcc_detector: stack()'s met3 pad is stretched in y, not in x

What failed: KLayout m3.2 and Magic met3.2 (0.3 um) between the a riser (met3) and the met1-to-
met3 stack on XMtgp1's strip next to it.
Cause: the code assumed the stack's met3 pad (0.33 um square, stretched to meet met3's 0.24
um2 area) lay along x and joined the riser with a 0.33 um high strap; the pad came out 0.33
wide and 0.74 high, so the strap left 0.2 um gaps above and below it.
Fix: the strap takes the y range of the pad that stack() returns. The two bypass gates' a
and b stacks are also 1.15 um apart in y so that their tall pads keep 0.3 um.
