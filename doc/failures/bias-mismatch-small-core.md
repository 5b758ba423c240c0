# bias: mismatch spread of the current with a small core

**What failed.** With the core nfets as units of W 4 L 2 and the pfet mirror W 8 L 1, eight
mismatch samples at tt (the kit's tt_mm models, seeds 1 to 8) gave a 20 uA port 17.27 to
21.38 uA (-10 % to +11 % of its 19.26 uA nominal), a wide spread for the pump current and the oscillator's tail.

**Cause.** The current of a beta multiplier follows the difference of the two core nfets'
gate-source voltages, which is only I x R = 86 mV here: a few mV of threshold mismatch between
xm1 and xm2 moves it by several percent. The pfet mirror's mismatch adds at gm/ID about 10.

**Fix.** Four times the gate area at the same W/L: core units W 8 L 4, pfets W 16 L 2, with
xr1 retuned (l 36). The same eight seeds then gave 18.47 to 20.71 uA (-5.4 % to +6.1 % of the
19.52 uA nominal on the diode load), ports of one sample within 1.6 % of each other
(`python3 -m athalf.biasbench tt --seed N`).
