# dcc: row 6 with mismatch, second attempt (not met)

The specification, section Rows, row 6: output duty 50 ±1.0 % for input duty 40 to 60 %,
at every corner with mismatch, without trim. Outcome: not met. The chain in `blocks/dcc_*.spice`
and `netlists/dcc.spice` was left as the first attempt built it, because none of the variants
below did better at all three corners with mismatch. This note gives what was tried, with its
figures, so that a third attempt can start from them.

## The starting point (measured again here)

`signoff sim signoff/athalf.toml dcc --corner C --samples 6 -j 2` (the sign-off's own six
samples), duty_error_pct:

| corner  | s1    | s2    | s3    | s4    | s5    | s6    |
|---------|-------|-------|-------|-------|-------|-------|
| tt      | 0.647 | 0.777 | 0.611 | 0.326 | 0.558 | 1.894 |
| ss_hot  | 1.380 | 0.233 | 1.742 | 1.246 | 1.349 | 1.028 |
| ff_cold | 0.575 | 0.600 | 0.477 | 0.604 | 0.529 | 1.668 |

7 of 18 samples fail; the worst is 1.894 % (tt, sample 6). These are the same figures as
`python3 -m athalf.bench dcc` with SIGNOFF_SEED=1..6 (athalf.ngspice.header_text passes the
seed to athalf.corners.header, which loads the kit's `_mm` section), so local seeds and the
sign-off's samples are the same draws.

## Where the mismatch comes from (measured, not estimated)

The kit's mismatch term is `AGAUSS(0,1,1)/sqrt(l*w*mult)`, and the kit's devices do not pass
`mult` to their model, so `mult=1e8` on an instance turns off that one device's mismatch and
nothing else. Detector alone, open loop (50 % clock, 30 ps edges through 100 Ohm, tt; offset
is the clock duty at which a - b stops drifting), keeping the mismatch of one group at a time,
shift from the sample-free offset (-0.879 %):

| group kept                                | seed 4 | seed 5 | seed 6 |
|-------------------------------------------|--------|--------|--------|
| all devices                               | +1.16  | -1.51  | +1.48  |
| pump switches XMswa/XMswb only            | +0.47  | -0.78  | +1.20  |
| phase generator only                      | +0.62  | -0.48  | +0.64  |
| current sources XMsa/XMsb/XMpl only       | +0.03  | -0.19  | +0.02  |
| cross-coupled pair and diodes only        | -0.09  | -0.05  | -0.11  |
| tail and mirrors only                     | +0.06  | +0.04  | -0.09  |
| resistors, capacitors only                | 0.00   | 0.00   | 0.00   |

So the loads are not the problem (a tenth of it); the switches and the phase generator are.
The switches turn on when their gate passes about 1.55 V (sources at the tail, near a and b at
1.05 V): there the NAND outputs approach vdd slowly, so a threshold offset of the switches
(sigma 13 mV at W 0.84 L 0.15) becomes a large timing offset. Making the switches bigger
(W 3.36 L 0.3, 8 times the area) did not help (shifts +0.80, -0.87, +0.60): the larger gate
load slows the same edges. Making every generator device 4 times wider helped little (shifts
+0.81, -1.16, +1.00, sigma about 0.75 % over six seeds).

## Variants tried, and why each failed

1. **Steering pair on clk_out against a DC reference at vdd/2** (divider of res_high_po,
   1 pF MIM; no complement, no phase generator). Failed: the pair's common source follows
   the higher gate, from a (1.05 V) in the high phase down to vr - VGS (about 0.3 V) in the
   low phase. On each falling edge of clk_out (48 mV/ps) the 40 uA tail can slew that node
   (tens of fF) only at about 1 to 2 mV/ps, so both devices stay off for much of the edge and
   the charge of the node is returned partly through b: open-loop offset -1460 % (the pump
   gain even changed sign), closed loop about 28 % at 50 % input. The tail's own output resistance
   also matters here: the tail sees 0.3 V in one phase and 1.05 V in the other, and a single
   device (gm/gds 286 at L 4) gives I_H/I_L about 1.05, a duty error of about 2.5 %; a
   low-voltage cascode brought it to 0.09 to 0.13 % (nfet_01v8 cascode W 120 L 2 over a
   W 120 L 2 source, t0 0.13 to 0.18 V), but the slewing problem remains. Making the tail
   slew the node would need about C x 48 mV/ps, i.e. about 1 mA.
2. **Loads at low common mode** (no fixed sources; the four cross-coupled and diode PMOS at
   W 16 L 8, 10 uA each, gm/ID about 5; a and b at 0.39 to 0.44 V; PMOS source followers
   W 10 L 0.15 at 10 uA lift errp/errn back to about 1.17 V; they are after the integrator,
   so inside the loop). The switches then turn at mid-swing of their gates, where the slew is
   highest, and the mismatch spread fell: sigma about 0.5 % (same generator), 0.27 % with the
   generator 4 times wider, 0.19 % with the generator 8 times and the switches 4 times wider
   (seeds 1 to 6, tt, open loop). Failed on the corners: the open-loop offset was -2.34 / -1.36
   / -2.72 % (tt / ss_hot / ff_cold) and moved by 1 to 3 % with the transmission gate's width,
   with ss_hot and ff_cold moving opposite ways; the chain's supply current rose to 5.7 mA
   (generator 8 times wider) and, in closed loop, the corrected duty followed the input by
   0.19 to 0.37 % per % (generator 4 times wider, TG 0.75 times; the loop's DC gain fell,
   and the load gates add an estimated 2 pF to a and b).
3. **Why an inverter cannot set the threshold**: the detector measures the duty at its
   sampler's switching threshold V_M, the bench at vdd/2; the error is (V_M - vdd/2)
   (1/s_rise + 1/s_fall)/T, about 0.01 % per mV at 48 mV/ps. DC sweeps of an inverter
   (W_n 2, L 0.15) give V_M - vdd/2 of -24 / +26 / -50 mV at Wp/Wn = 3 (tt / ss_hot / ff_cold)
   and about the same 75 mV spread between ss_hot and ff_cold at every ratio from 2 to 4: about
   0.8 % of corner spread, whatever the generator after it. The first attempt's transmission
   gate width only centres it.
4. **Strong keepers** (cross-coupled inverters 3 times stronger, generator 4 times): offset
   -5.79 / -5.76 / -5.78 %, almost no corner spread, but the TG and inverter paths then have
   unequal duty (xa about 43 %, xb about 52 %) and any change of the TG width brought the spread back
   (-5.97 / -2.70 / -8.63 % at twice the width).
5. **Differential preamplifier against vdd/2, then a differential pump** (clk_out divided by
   two resistors to g1 = (clk + vdd)/2, compared with vb = 0.75 vdd from four equal
   res_high_po units; preamp pair nfet_01v8_lvt W 4 L 0.15 at 300 uA with res_high_po loads;
   its outputs drive the pump pair, which then stays saturated, so the tail no longer follows
   a and b). Closed loop at 50 % input: 49.50 / 50.17 / 48.48 % (tt / ss_hot / ff_cold), slope
   0.015 % per %, supply 4.33 mA at tt; mismatch at tt (seeds 1 to 6): 50.06, 49.10, 49.53,
   50.15, 49.73, 49.57 (sigma about 0.4 %). Failed on the corners: g1 is driven through
   resistors and the clk-side gate capacitance changes (an estimated 5 to 10 fF) between off
   and triode, so the rising and falling edges see different RC delays; with the preamp device
   nfet_01v8 W 6 L 0.3 the result was 50.43 / 51.95 / 49.15 %, with W 2 L 0.15
   50.44 / 50.36 / 48.96 % (ss_hot came into line, ff_cold did not). The
   clk-side device also enters triode in the high phase and its gate-drain capacitance kicks
   its output twice as hard as the other (output swings 0.55 V against 0.30 V).
   A version with a capacitive divider (MIM 4.5 x 4.5 um each side, biased from vb through
   res_xhigh_po) was built but not tuned: its pump did not steer fully (detector gain 0.06 to
   0.07 mV/ns per % of duty against 0.65), so it gave no usable figure.
6. **Negative differential conductance in the loads** to remove the slope: making the
   cross-coupled devices wider than the diodes (first attempt's detector with the generator
   4 times wider, XMxa/XMxb W 40 -> 48 um against diodes of W 40) cancels the switched-tail
   conductance; at tt without mismatch the corrected duty was 49.95 / 49.98 / 50.00 % at
   40 / 50 / 60 % input (slope from 0.028 to 0.003 % per %; ff_cold kept 0.021 % per %, since
   the weak-inversion gm of the loads changes with temperature and C x f does not). This works
   and is worth keeping in a third attempt, but it left 50.70 to 50.83 % at ss_hot and, with
   mismatch at tt, 51.29, 50.04, 50.16, 50.76, 50.86, 48.65 % at 50 % input (seeds 1 to 6), so
   it was not adopted alone; TG widths 3.2 and 4.2 um moved all three corners together
   (worst 0.86 and 1.66 %).

## Cause, in one line

The detector's error comes from a threshold made by inverters and from paths of unequal
structure (TG against inverter), both of which vary over the corners by about 1 %, and from
small gates at low slew, which vary with mismatch by about 1 % (sigma). A pair against a DC
reference removes the first two but cannot follow clk_out's edges with a current that the
integrator can use.

## Fix (for a third attempt)

- Keep the comparison against vdd/2 differential, as in variant 5, but keep the clk-side
  input of the preamplifier linear and out of triode: a capacitive divider from clk_out
  (instantaneous, so no rise/fall RC difference) with its gate capacitance a small part of
  the divider, and a bias level that keeps the preamp's tail out of triode.
- Drive a pump pair that stays saturated from the preamp's differential outputs (variant 5
  showed this removes the slope and makes I_H = I_L).
- Use the cross-coupled width ratio (variant 6) for whatever slope remains.
- Budget: each mV of threshold error at the detector is 0.01 % of duty; each 1 fF x 1 kOhm of
  asymmetric RC is 1 ps, 0.24 % of duty.

Runs: detector-alone and chain decks built from athalf/dccbench.py (`build_deck`,
`measure`) with variant cells, at tt, ss_hot, ff_cold and seeds 1 to 6; the figures above are
from those runs. None of the variants was run through the full 15-point sweep or the sign-off.
