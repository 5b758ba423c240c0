# Oscillator bench: vctrl held by the loop filter alone moved off its aim at start-up

**What did not work.** The oscillator bench had held vctrl with a source behind 1 kohm
and 10 pF, about twenty times the shunt capacitance that the loop puts on vctrl. With
the real loop filter (blocks/lf.spice) and an idle pump (blocks/cp.spice) on vctrl
instead, and its DC level set by an `.ic` of vctrl and of the filter's inner node (a
100 Mohm source beside it), the mean of vctrl over the 10 to 20 ns window sat 69, 58
and 21 mV above its aim of 0.40, 0.85 and 1.30 V (tt, band 7), and moved by -19, -18
and -7 mV between the window's two halves; at ss_hot +58, +32 and +10 mV. Setting the
DC level through 100 Mohm alone (no `.ic`) was worse: the leakage on vctrl put the
operating point 0.6 to 14 mV (tt) and 88 to 270 mV (ss_hot) off its aim, and with the
node held that weakly the operating-point search ran into the varactor model's `cosh`
range error ("out of range for cosh").

**Cause.** The varactors couple the tank to vctrl with about 0.7 pF against the 0.56 pF
that the filter's second capacitor, the pump and the wires put there at the tank's
rate (the filter's resistor hides its large capacitor). As the oscillation grows from
the kick, the tank's common mode and the varactors' mean charge over a cycle change,
and that charge lands on vctrl's small capacitance, then leaks into the filter's large
capacitor through its resistor (about 13 ns). In the loop, the pump takes that charge
away over microseconds; in a 20 ns bench run nothing does.

**Fix.** vctrl's source is behind a resistance that is low while the oscillation starts
and rises in 200 ps to 100 Mohm, which is all that is on vctrl beside the filter and
the pump in the window. A first cut held vctrl through 1 kohm until 8 ns: with the
oscillator as it was, the mean vctrl in the 10 to 20 ns window then lay within 3.1 mV
(tt) and 3.9 mV (ss_hot) of its aim over all 37 points. Once blocks/vco.spice put a
2.5 kohm tuning resistor (XRT) between vctrl and the varactors' wells, that cut left
vctrl 15 to 24 mV above 0.40 V (tt, every code), drifting by 4 to 6 mV: through 1 kohm
the wells' start-up current (20 to 38 uA for the first 6 ns) held vctrl 20 to 30 mV off
even during the hold, and the wells were still discharging through XRT at 8 ns. Now
the hold is 10 ohm until 12 ns and the window 14 to 24 ns: over all 37 points at the
three corners the mean vctrl lay within 2.3 mV of its aim and drifted by at most
0.56 mV. The bench checks every point's mean vctrl (within 10 mV of its aim) and drift
(under 5 mV), and fails a point that is off.

**Found on the way.** With the loop's own capacitance on vctrl, the tank-rate ripple
on vctrl was about 200 mV peak-to-peak at tt (band 7, vctrl 0.85 V), 134 mV at ss_hot
and 222 mV at ff_cold, against about 20 mV with the former 10 pF; the bench prints it
as `vctrl_ripple_mv`. blocks/vco.spice has since put a resistor (XRT) between vctrl
and the varactors' wells for that reason; the figures of the bench with it are in
that block's header.
