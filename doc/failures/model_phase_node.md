# model: the oscillator's phase node cost about 10 Newton iterations a time point

**What failed.** The macro's model (models/athalf_model.spice) took about 10 Newton
iterations a time point in every run, whatever the step: the model bench's step run at tt
(athalf.behaviour.run_model, 360 reference cycles) 77 thousand time points, 756 thousand
iterations and 31.5 CPU seconds; its cold start with the logic 534 thousand points, 5.5
million iterations and 287 s (ngspice rusage; itl4 and reltol options did not help).

**Cause.** athalf_osc's internal node held the whole phase in cycles (1 V = 1 cycle) with a
current of order 1 A (d phase/dt over 2.4 GHz): the node reached 2400 V after a
microsecond and 26 thousand volts by the end of a cold start, so that its companion terms
in the matrix stood at thousands of amperes and their rounding error above ngspice's
current tolerance of 1 pA. A first fix that only scaled that current by 1e-6 (the node
still holding the whole phase) took 2.7 iterations a point in the step run but stopped the
cold start at 10.36 us with "Timestep too small" at a reference edge.

**Fix.** The node holds the phase's excess over 2.4 GHz t (phase = V(phase) + fnorm t +
phase0), which stays constant at lock, and its current is in uA. With the current in mA
instead, the logic bench's cold start case stopped at the reference's falling edge at
10.2175 us (a maximum step of 1 ns: time stood still with no error; at 283 ps: "Timestep too
small" at 9.13 us), where the excess had grown during the band search to thousands of cycles;
in uA the same deck ran its 12.2 us in 30 s and the relock case its 23.5 us in 51 s. Together with the
divider counted in the phase (no event at each 2.4 GHz crossing) and the 5 fF loads taken off
the model's logic outputs, the same step run took 32.7 thousand points, 75.8 thousand
iterations and 4.5 s, the cold start 196 thousand points, 505 thousand iterations and 28 s,
at the same cold start time (8.96 us) and band (7) (rusage on decks from the clean-clone CI
run's tt parameters, the oscillator table reduced to three vctrl points).

**A stall.** With the phase node in uA, the logic bench's bypass case at a maximum step of
1 ns stood still at 10.205 us (the register write's 100 ps edge that clears the bypass) with
no error, while the same deck ran to its end at a maximum step of 0.283 ns (22 s), and with
the phase node's current of order 1 A at 1 ns (43 s). The logic bench now steps at most
0.28 ns, as the model bench's runs do (0.6 over the lowest band's frequency); the cause of
the stall was not found then, and in the clean-clone CI run at bed5f25 the same case stood
still at 10.2 us at 0.28 ns (28 CPU minutes without getting past it; that CI run was
stopped by hand).

**The stall's cause.** The reference's pwl vertices are sums of periods (start + k x 2.5 ns)
written with 15 digits, so they carry the sum's rounding error: 1.02000000000003e-05 where
the register write's address line falls at 1.02e-05 (and 1.02050000000003e-05 against the
write strobe's 1.0205e-05). Two breakpoints 3e-19 s apart stopped the simulator's time there,
with no error. With every vertex of behaviour.pwl_pulses rounded to a 1 fs grid (on_grid), the
CI run's bypass deck ran its 10.6 us to the end (rounded by a script on a copy of the deck,
run outside the bench).
