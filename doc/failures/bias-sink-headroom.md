# bias: cascoded sinks out of saturation on their diode loads

**What failed.** The first cut of blocks/bias.spice had wide-swing cascoded sinks (main
nfet_01v8 W 4 L 2 under a cascode W 4 L 0.5 at a gate of about 1.0 V). Loaded, as the bench
loads them, by a diode-connected pfet_01v8 W 2 L 1 at vdd, the 20 uA ports sat at 0.26 V (tt),
where the cascode is in triode; ib_vco, at first loaded by one such diode, was pulled to 0.05 V
and gave 39 uA instead of 100 uA (operating point at tt).

**Cause.** pfet_01v8 needs a large |VGS|: a W 2 L 1 diode carrying 20 uA sits at 1.52 V (tt),
1.46 V (ss_hot) and 1.55 V (ff_cold), so the port is at 0.25 to 0.34 V, not at the 0.6 to 1.2 V
that was assumed for a receiving diode. For the gate to sit 0.6 to 1.2 V below vdd a receiving
block needs about W 18 L 1 for 20 uA (doc/tables/gmid_pfet_01v8.md, ID/W, gm/ID 10, L 1:
1.12 uA/um at |VGS| 1.146 V). A cascoded sink needs about 0.35 V or more.

**Fix.** Single long-channel sinks (nfet_01v8 fingers W 5 L 4 at 0.5 uA/um, gm/ID about 14,
Vdsat about 0.12 V) that hold their current from about 0.2 V (within 4 % of the 0.6 V value at
0.2 V at all three corners) with 0.9 to 1.3 MOhm of output resistance at 20 uA; and, in
benches/bias.sp, five W 2 L 1 diodes in parallel on ib_vco so that each carries 20 uA.
