# lock sampler: its first inverter's load on fb moved the loop's lock offset

What failed: the first sized sampler (commit 3eb81e4: both clock-path inverters Wn 0.84 /
Wp 1.68, res_high_po L 30 / 31.5 um) in the macro moved the transistor loop's lock offset at
tt from -13.49 ps (static_phase_error_ps 13.488 in the clean-clone CI run at b904053) to
-21.85 ps (`signoff sim` of the loop bench at tt at 3eb81e4, with lock_sampler listed as a
cell; rest_offset_ps -19.81 against -11.92). pok read high at each of the last 20 cycles
(pok_ok 1), and every other lock figure stayed close (lock_wander_ps 0.761 against 0.755,
power_mw 14.134 against 14.105, model_error_pct 5.150 against 5.110).

Cause: the first inverter's gates put 4.4 fF (doc/tables/delay_sampler.md, second table) on
fb, which div3_cmos drives beside the PFD's own gates and 4 fF of wire. The slower fb edge
crosses the PFD's input threshold, which lies below vdd/2, earlier against its vdd/2
crossing than before, so the loop locks with fb's vdd/2 crossing further ahead of ref's.

Fix: the first inverter at Wn 0.42 / Wp 0.42 (only its falling output times a sample), 1.5
fF on ref and fb, and the resistors shortened to L 28 / 29.5 um for the same thresholds
(64.5 / 67.5 ps at tt).

What stays: with the fix the loop at tt locked at -19.02 ps (static_phase_error_ps 19.02,
`signoff sim` of the loop bench at tt at 74c4706): the larger share of the shift now comes
from the flops' data gates on up and dn (2.3 fF each, not on upb and dnb), which change the
pump's charge at zero offset. The PFD bench (benches/pfd.sp through athalf.pumpbench's
pfd_bench at tt, ref and fb through 100 ohm, dev run at 74c4706) gives the offset of zero
charge +1.29 ps with the sampler against +5.40 ps without it (charge at zero offset -0.146
against -0.611 fC; gain near zero 113.6 against 113.2 uA). The flops' precharge pfets p1
and p2 at W 0.42 (D's load 0.84 um of gate against 1.42) were tried: the thresholds at tt
and ss_hot held (67.5 / 67.5 and 73.5 / 73.5 ps), but at ff_cold pok read low, low, high,
low at +51 to +60 ps, three readings between its highs and lows (the staircase's reader
allows two); not taken. The static phase error stays within its 40 ps (the specification,
section "Rows", row 2): 19.02 / 27.41 / 12.45 ps at tt / ss_hot / ff_cold with the sampler
(the loop bench at 74c4706 at tt, at a3e6402, the same circuit, at ss_hot and ff_cold)
against 13.49 / 19.26 / 9.64 ps at b904053, 43 ps or more inside tau_lead at each.
