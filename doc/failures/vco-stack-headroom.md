# vco: the complementary stack did not fit in 1.71 V

**What failed.** A DC sweep at tt, ss_hot and ff_cold of the balanced
oscillator (both pairs diode-connected, one side carrying I/2) showed that an
nfet_01v8 pair (W 40 L 0.15), a pfet_01v8 pair (W 80 L 0.15) and a tail need
1.78 V at 1 mA a side at tt for the pairs alone, which leaves a top PMOS
tail 0.02 V at tt, 0.01 V at ss_hot and 0.14 V at ff_cold: in triode, the
tail current no longer mirrored from ib.

**Cause.** pfet_01v8 at L 0.15 needs |VGS| about 0.9 V at these densities
(doc/tables/gmid_pfet_01v8.md, |VGS|, gm/ID 8, L 0.15: 0.871 V) and nfet_01v8
about 0.8 V (doc/tables/gmid_nfet_01v8.md, |VGS|, gm/ID 12, L 0.15: 0.800 V).

**Fix.** NMOS pair of nfet_01v8_lvt (VGS 0.72 V at the DC point), the tail at
the bottom (NMOS, L 0.5, |Vdsat| 0.125 V), which leaves it 0.17 V at the DC
point and 0.25 to 0.41 V in oscillation; the PMOS pair on top sets the
tank's common mode at 0.97 to 1.10 V over the corners, the level the NMOS
input pairs downstream want.
