# Oscillator bench: a stiff hold on the varactors' node, released, left vctrl 47 mV low

**What did not work.** To shorten the oscillator bench (start-up until 4 ns, window 4.5 to
9.5 ns instead of 12 ns and 12.5 to 22.5 ns), the varactors' node behind the tuning
resistor (vtune, blocks/vco.spice) was held at vctrl's aim through 10 ohm until 4 ns, like
vctrl itself, and both let go in 200 ps. At tt (python3 -m athalf.bench vco with the
corner's header and cells from `signoff sim signoff/athalf.toml vco --corner tt`) the mean
vctrl in the window sat 47.4 mV below its aim at code 7, 0.85 V, and 6 to 34 mV off at
the band points; the bench stopped on its own vctrl check, and the band frequencies it
had printed were up to 0.37 % off the 22.5 ns bench's.

**Cause.** vtune carries the tank's second harmonic, about 175 mV peak to peak, through
the varactors. Held through 10 ohm it has no ripple; let go at one phase of the ripple,
its mean starts that far from the steady state's, and with 100 Mohm left on vctrl the
charge stays: in a trace of that point vtune fell 80 mV at 4 ns, and vctrl and vtune
then shared the charge at about 0.80 V.

**Fix.** vtune is held through 1 kohm (R_TUNE, benches/vco.sp's Rtune), against about
46 ohm of the varactors at twice the tank's frequency, so that its ripple is nearly whole
when the hold lets go, while the start-up's push (0.15 V without any hold) still leaves in
well under 4 ns (about 0.5 ns with the 2.5 kohm of the tuning resistor beside it). In the
same trace the frequency then stayed at 2.40985 GHz from 4.7 ns on (2.41040 GHz in the
22.5 ns bench's window) and vctrl sat 1 to 2 mV below its aim.
