# Loop bench: KLU as the linear solver, tried and left out

**What was tried.** KLU (`.option klu`) in the loop bench's two transient decks,
benches/loop.sp (the closed loop and its dry runs) and benches/loop_open.sp (the parked runs
of the band check), at commit 024d2fb. The operating point of a band is solved in runs of
its own (athalf/loopbench.py, `Start`: an `op` at 27 °C, then one at the corner's temperature,
`guess27_bN` and `guess_bN`), whose node voltages become the transient decks' `.nodeset`
lines. Those runs kept the default solver (Sparse 1.3) and every node's `.nodeset`; the
transient decks got the nets of the deck and of the project's own cells only (the varactors'
cg_int1 and p2, the kit resistors' internal nodes: 35 of 282 nodes at tt, band 7 left out),
because in KLU mode ngspice refuses a `.nodeset` on a node whose diagonal element is not in
the matrix. The operating point stayed correct: the parked deck at tt, band 7, solved with
KLU from the cut `.nodeset` in 8 Newton iterations, and every one of the 282 node voltages
came out within 0.6 uV of the default solver's solution from all of them (the largest
difference at xdut.xcp.gpd_m).

**What failed.** Two runs side by side on the shared 8-core machine, `signoff sim
signoff/athalf.toml loop --corner tt`, each after `make build`: the tree at 523b3fd (default
solver, in a throwaway worktree) and the tree at 024d2fb (KLU).

- The figures moved. The block parameters (decks that KLU did not touch) came out equal, but
  every figure from the loop's own transient decks moved: park_f_ghz 2.41173 against 2.41193
  (8.3e-5, 196 kHz), push_free_mv 110.483 against 102.939 (7.3 %), bank_kick_mv 84.59
  against 88.94 (4.9 %), tail_gate_start_mv 0.7355 against 0.8234 (10.7 %), start_df_mhz
  -2.50564 against -2.65355 (5.6 %), plan_cycles 74 against 87 (14.9 %, the largest relative
  difference of any figure that both runs printed). The start is placed from these figures,
  so every lock figure after it would start from another state.
- The closed loop stopped. Its first segment ran to 103.94 ns, the stop time at a reference
  edge (tdel + 100 ns), and ended there: "Timestep too small; time = 1.03938e-07, timestep =
  1.04162e-23: trouble with node xdut.xpfd.rst", after eight "Error: 1.54284e+09 out of range
  for cosh" in the varactor xdut.xvco.xvn. The bench (and signoff) fail on an error line, so
  the run had no lock figures: exit 1 after 8 min 29 s of wall time, 380 s of CPU (user and
  system, /usr/bin/time). The default solver ran the same stop and went on.

The default solver's run repeats itself: `make loop` at b3b0ea4 (the same decks, after the
revert) printed all 98 figures equal to those of the run at 523b3fd, in 20 min 36 s of wall
time and 1236 s of CPU, so the differences above are the solver's.

**Cause.** The solver changes the figures through the time steps, not through the
operating point. The parked deck of band 7 at tt run three ways (ngspice -b, one at a time
beside the loop runs): the default solver with every node's `.nodeset` (as at 523b3fd) gave
2.4119310018 GHz in 1835 time points, the default solver with the cut `.nodeset` 2.4119310029
GHz in 1835, KLU with the cut `.nodeset` 2.4117346507 GHz in 1896. With trap at the loop's
8.33 ps step the tank's phase error per cycle is of the order (omega h)^2 / 12, about 1e-3,
so another sequence of steps moves the frequency by parts in 1e4. KLU also converges less
well on this deck: the closed loop's deck of the KLU run cut to 30 ns from t = 0
(`python3 -m athalf.swapcost loop`, the old bias, one run at a time, twice each alternating)
took 3925 time points (106 rejected) and 19086 Newton iterations with KLU against 3791 (67)
and 14350 with the default solver.

**Cost.** KLU is cheaper a step: that 30 ns slice took 36.1 and 36.7 s of process CPU with
KLU against 47.6 and 42.8 s without it (0.81 of the CPU, means of two), and the parked run of
the band check 27.6 s against 31.2 s (0.88, one run each, `# cost:` lines of the two bench
runs), in line with the review's 0.89 to 0.90. The run at 523b3fd took 22 min 47 s of wall
time and 1193 s of CPU (user 1178 s, system 14 s), exit 0: block parameters 109 s, the closed
loop to the step 639.5 s of ngspice CPU (54191 time points, 207095 iterations, 85 cycles to
settle), after the step 315.5 s (31024, 119087). Both runs shared the machine with other
work (load average 4 to 12, and for five minutes a `make dcc` on every core).

**Decision.** Left out (reverted in 064f144): the figures do not stay equal and the closed
loop does not run through. The loop bench's decks keep the default solver and every node's
`.nodeset`. Not tried: segment stops off the reference's edges (the one change in sight that
might let KLU's closed loop run through); it would still give another start (up to 15 % in
its figures) and so a new record of every loop figure against the rows' and the datasheet's.
