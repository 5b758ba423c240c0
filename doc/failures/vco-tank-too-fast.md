# vco: the first tank ran at 3.9 to 4.3 GHz

**What failed.** The first cut of the oscillator (coil 2.5 nH differential,
PMOS pair W 160 um, no fixed capacitor, bank unit 75 fF, varactor vm 100) ran
at 3.85 GHz (code 0, vctrl 0.40 V) and 4.35 GHz (vctrl 1.30 V) at tt, far
above 2.34 to 2.46 GHz (`python3 -m athalf.bench vco` points at tt).

**Cause.** The tank's capacitance had been budgeted at 2.7 pF a node for
2.75 GHz, on a guess of the transistors' capacitance; the oscillator's own
capacitance (pairs, varactor least value, bank off state, loads, wires)
measured from the frequency, 1 / (w^2 L), is only about 0.9 pF a node.

**Fix.** Coil 4 nH differential (models/coil.spice), which also raises the
tank's parallel resistance so that less current gives the swing; a fixed
0.42 pF differential MIM across the tank (XCX1, XCX2 in blocks/vco.spice) to
put code 0 at vctrl 1.30 V at 2.74 GHz; bank unit 69.6 fF for the bottom at
2.13 GHz. Design the range from measured frequencies, never from the hand
estimate of the parasitics.
