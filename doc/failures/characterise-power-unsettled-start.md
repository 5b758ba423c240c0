# Power by block: the parked macro did not settle from its operating point

What failed. The first form of the power deck (benches/power.sp through
athalf/characterise.py, at tt, the corrector's cells extracted) started the
transient from the operating point with only the oscillator's start-up kick,
and averaged windows of 10 reference cycles. It was stopped at 50 of its 90
cycles, not settled: the supply's power over successive windows was 14.295,
14.239, 14.220 and 14.179 mW (30, 40 and 50 cycles), the fall not slowing.
Read from its last check's record (45 to 251 ns), the oscillator's supply
current fell from 2.018 to 1.927 mA over those 200 ns, every other block
within a few uA; and the last stages of the two 50 MHz clocks (xfbdiv.xt50 and
xrd2) alternated between 2.9 and 3.4 uA with a period of 4 reference cycles,
so a 10-cycle window held two and a half of their periods.

Cause. The growing swing kicks the oscillator's filtered tail gate
(xdut.xvco.ng), which then relaxes with about 180 ns (the loop bench's
closed_deck_start says the same), and the oscillator's current with it. The
50 MHz stages switch once every 4 reference cycles.

Fix. A dry run of 11 ns from the operating point gives the gate's kick (its
mean over the last 3 ns less its value at t = 0: +7.4 mV at tt), and the run
presets the gate that much below its operating point, as the loop bench does;
the windows are 20 reference cycles (a multiple of 4), each block's mean held
within 0.5 % (or 2 uA) of the window before. So run, the macro settled at the
first check, 45 cycles: 14.1388 mW against 14.1474 mW over the window before,
the oscillator's current 1.9035 mA (`python3 -m athalf.characterise --one
power_tt` at 31f79dd with the change, and again the same to the last printed
digit in `make characterise` at 3e47e0f).
