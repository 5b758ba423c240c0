# Oscillator bench: under the doubled-MSB fault the tank still grew after the hold let go

**What failed.** Under the fault vco_bank_msb_double (tests/faults/), the oscillator bench
at ss_hot stopped itself with "vctrl sat 11.2 mV from its aim in the window" (its check:
10 mV), so row band_overlap had no value at that corner and the fault was not caught
(doc/failures/vco-fault-voided-by-shorter-window.md). The bench then held vctrl through
10 ohm and the varactors' node vtune through 1 kohm until 7 ns, let both go in 200 ps and
read 7.5 to 12.5 ns.

**Cause.** Read from that run's own records (its window files), the points off their aim
were the bank's codes 8 to 15 at vctrl 0.40 V, the ones with the doubled bit on: 4.2 to
11.2 mV high and drifting up by 0.6 to 3.1 mV between the window's halves, against at most
3 mV and 0.4 mV elsewhere. Rerun alone from 0 ns (code 15, 0.40 V, the same deck with the
fault), the tank, with twice the bit's capacitance and a single-ended amplitude of only
0.43 V, grew from the 0.1 pC kick (about 30 mV) until some 9 ns: 0.410 V at the release,
0.429 V from 9 ns on. The varactors' mean charge moves with the amplitude; with vctrl and
vtune left on 100 Mohm, the 5 % of growth after the release moved vctrl by 12.9 mV. The
clean bench's points, whose amplitude had settled by 7 ns, sat up to 5 mV off their aim, of
either sign from one point to the next: what one phase of vtune's ripple leaves when the
holds let go within 200 ps.

**Fix.** The bench (athalf/vcobench.py, benches/vco.sp) starts the tank with a
differential kick of 1 pC into outp and 1 pC out of outn at 0.2 ns (about 0.25 V
single-ended, below every point's settled amplitude, from which the oscillator still has
to grow), so that the amplitude settles by about 4 ns also under the fault; holds vctrl and
vtune as before until 3.5 ns and lets their conductances fall linearly to 1/(100 Mohm)
over 1 ns (some ten periods of vtune's ripple); and reads 5 to 10 ns. The 10 mV check and
the other checks are unchanged. Code 15 at 0.40 V with the fault at ss_hot, the same deck
from 0 ns: amplitude 0.425 V at 4 ns and 0.428 V in the window, vctrl 2.9 mV above its aim.
The whole bench under the fault at ss_hot then gave least_overlap_mhz -188.55 with no Error
line (vctrl_offset_worst_mv 2.896), and the same again with KLU as the linear solver; at
tt and ff_cold under the fault -133.81 and -77.90 MHz, vctrl at most 2.70 and 3.97 mV from
its aim, no Error line. The fault's row was not judged by `signoff run` itself (its
[[fault]] reruns the row at every corner); the runs and their costs are in
athalf/vcobench.py.
