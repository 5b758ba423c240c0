# Logic: the lost-reference flag read high in the random-initial runs

**What did not work.** The first lost-reference detector drove the outputs and CTRL bit 2 from
its flag in fb50's domain directly. The random-initial runs (athalf.xinit, Verilator with
--x-initial unique, seed 3, the idle phase) read CTRL bit 2 high from reset on: 58 mismatches,
and the logic bench stopped with Error lines.

**Cause.** The flag's flops reset on rst_n's falling edge or at an fb50 edge while rst_n is
low. In the idle phase fb50 never toggles, and the seed started rst_n low (the bench sets it
to x, then 0), so Verilator, two-state and event-driven, gave the flag no reset at all.

**Fix.** The flag acts only once armed: its crossing into clk's domain resets high, and the
detector arms (rl_arm, reset by clk's synchronised reset) once it has read the flag low twice
after the release; the outputs and CTRL bit 2 take rl_f and rl_arm. The random-initial runs
then gave 0 wrong values and 0 differing over 468 checks.
