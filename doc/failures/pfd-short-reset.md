# pfd: a reset with no delay chain bent the transfer near zero

What failed: the NOR driving rst directly (three stages in the reset loop)
gave 137 ps pulses at tt, but the PFD's output width difference grew 1.24 ps
per ps of offset near zero against 1.06 at +-200 ps, so the PFD+CP gain near
lock was 1.4 times that at large offsets.

Cause: the reset reached the later flip-flop while its b node and first
inverter were still falling, so that flip-flop's pulse came out short by an
amount that depended on the offset.

Fix: the NOR drives an inverter chain (d1, d2) into rst, so both flip-flops
have settled before reset: pulses 170 ps at tt, gain near zero 1.14 times the
large-offset gain. Cost: the ss_hot pulse is about 230 ps.
