# div2_cml: the simulated divider stayed at its symmetric point

What failed: in the first bench runs div2_cml's outputs stayed exactly equal
(outp = outn to every printed digit) for the whole run, although the latch
was sized to regenerate.

Cause: the circuit and the differential sine that drives it are perfectly
symmetric, and ngspice's devices are noiseless: the balanced state is a
solution of the simulation that nothing disturbs. In silicon, noise and
mismatch leave it at once.

Fix: the benches break the symmetry with a small kick, the way the
oscillator's bench kicks its tank: benches/fbdiv.sp puts 0.02 pC (20 uA for
1 ns) into c1p, one of div2_cml's outputs, after the supply has ramped. The
design is unchanged; the kick is the bench's, outside the blocks.
