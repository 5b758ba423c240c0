# dcc: row 6 with mismatch, third attempt: a chopped detector (not met)

The specification, section Rows, row 6: output duty 50 ±1.0 % for input duty 40 to 60 %,
at every corner with mismatch, without trim. Outcome: not met. The chain in `blocks/dcc_*.spice`
and `netlists/dcc.spice` is the one of the first two attempts, unchanged in circuit; the
bench now also prints `duty_ripple_pct` (below). The chopped detector was not adopted: it cut
the mismatch shift at tt by about three times but was worse at ss_hot and ff_cold without
mismatch, and it turned its per-phase offset into a duty ripple of several percent.

## Idea

doc/failures/dcc-mismatch-attempt-2.md found that the detector's offset with mismatch comes
from its pump switches (up to 1.2 %) and its phase generator (up to 0.64 %). Both are static
timing errors of one path against the other, so chopping should turn them into a ripple at
the chop rate: swap the roles of clk and its complement at the generator's input and, in
step, swap which of a and b each pump switch drains into, at a rate well above the loop's
f_u (about 25 MHz at tt).

## What was built (variant cells, not in the repository)

- Chop clock: four TSPC divide-by-2 stages from clk (the cell of `blocks/div2_tspc.spice`),
  clk / 16 = 150 MHz, then three TSPC D flip-flops on clk giving c1, c2 = c1 one period later
  and c3 two periods later, so every chop edge is retimed to clk.
- Modulator: the sampling inverter's output x0 and its complement x0b = not x0 (one more
  inverter) feed two clocked inverters onto the generator's input; c2 selects x = not x0b
  (phase 1, the first attempt's polarity) or x = not x0 (phase 2). The generator (TG and
  inverter paths, keepers, NAND gates) is the first attempt's.
- Demodulator: each pump switch drains into its own node (da, db); four NMOS switches route
  da to a and db to b in phase 1 (gates c2b), da to b and db to a in phase 2 (gates c2).
- Blanked changeover: the generator's latency from x to ga/gb is about half a clock period,
  so a switch's last pulse of the old phase can still be on its way when c2 changes. A first
  version with per-switch latches (route updated only while that switch is off) misrouted a
  whole half-period pulse at each chop edge (a - b jumped 12 to 13 mV a changeover, against
  0.24 mV per period per % of duty). The working version forces both pump switches on for two
  clock periods around each c2 edge: blank = c1 xor c3 (transmission-gate XOR), then
  en_eff = not (blank or not en), buffered, into the NAND gates' enable inputs. With both on,
  the pump current splits and a - b stays flat (checked: -9.7 to -9.6 mV across a blank).

## Figures

Detector alone, open loop (50 % clock, 30 ps edges through 100 Ohm, 10 fF; offset = clock duty
at which a - b stops drifting, over whole chop cycles), tt unless named:

| design                                              | tt     | ss_hot | ff_cold |
|-----------------------------------------------------|--------|--------|---------|
| first attempt's detector (this bench)               | -0.81  | +0.02  | -0.67   |
| chopped, clocked inverters Wn 5 / Wp 19 onto x      | -0.20  | +2.30  | -1.33   |
| chopped, small clocked inverters + 2-stage buffer, demodulator W 4 L 0.5 (best) | -0.26 | +1.28 | -0.42 |

Mismatch at tt (seeds 4 / 5 / 6, shift from the sample-free offset): first attempt
+1.16 / -1.51 / +1.48 %; chopped with demodulator switches W 1 L 0.15 -0.92 / -1.30 / +0.77 %;
chopped with demodulator switches W 4 L 0.5 -0.13 / -0.47 / -0.39 %. Silencing groups
(mult=1e8, seeds 4 to 6): the sampler, complement inverter, clocked inverters, tail and
generator TG together moved the shifts by at most 0.22 %; the loads and mirrors by at most
0.37 %; the demodulator switches alone at W 1 L 0.15 made most of the rest (they are after the
demodulator, so they are not chopped), which W 4 L 0.5 removed. So chopping works on the
mismatch it was meant for.

Chain, closed loop, no mismatch (input 40 / 50 / 60 %, 40 ns corrected run, mean over the last
16 periods, i.e. one chop cycle; ripple = peak-to-peak of the per-cycle duty in that window):

| variant                      | tt                      | ss_hot                         | ff_cold                 |
|------------------------------|-------------------------|--------------------------------|-------------------------|
| first attempt (the chain)    | 49.30 / 49.54 / 49.82   | 50.35 to 50.72                 | 49.16 to 49.93          |
| chopped, clocked inverters Wn 3 / Wp 11.5 directly onto x | 49.90 / 50.17 / 50.49, ripple 1.1 to 1.4 | 52.54 / 53.34 / 53.28, ripple 5.8 to 34 | 48.66 / 49.17 / 49.76, ripple 0.9 to 1.4 |
| chopped, best (as above)     | 49.74 / 49.96 / 50.23, ripple 2.0 to 2.5 | 55.58 (not settled) / 52.20 / 52.08, ripple 61 / 6.2 / 7.2 | 48.92 / 49.47 / 50.12, ripple 1.2 to 1.6 |
| chopped, clk / 8 (clocked inverters Wn 3 / Wp 9) | -                       | 51.40 at 50 %, ripple 0.9      | 46.13 at 50 %, ripple 1.0 |

Chain supply current with the chopped detector: 4.77 mA at tt (4.63 ss_hot, 4.94 ff_cold),
against 3.93 mA.

A second variant chopped the pump switches only: the first attempt's sampler and generator
unchanged (so its TG-width centring stays), a transmission-gate multiplexer at the switch
gates (switch A takes ga in phase 1 and gb in phase 2, W 1 / 2 um), the same demodulator,
chop clock and blank. Its per-phase offset is nil without mismatch (-0.04 / 0.00 / -0.02 %
open loop at ss_hot / tt / ff_cold), but the multiplexer's load on ga/gb and the blank moved
the mean: open loop -2.48 / -0.35 / -2.92 % (tt / ss_hot / ff_cold; the blank's share from
clk / 16 against clk / 32: -0.34 % at tt, -0.74 % at ff_cold), and in the chain
47.84 / 48.03 / 48.25 % at tt, 50.16 / 50.21 / 50.33 % at ss_hot, 46.90 / 47.37 / 47.95 % at
ff_cold (40 / 50 / 60 % input), with a per-cycle ripple of 1.0 to 2.0 % that the open-loop
figures do not explain (not traced). Wider multiplexer gates (W 4 / 8) or smaller demodulator
switches (W 1.5 L 0.15) left the open-loop figures within 0.4 %. The ss_hot to ff_cold spread,
2.8 % in the chain, is nearly three times the first attempt's; re-centring with the TG width
would move all three corners together, so it was not pursued, and its mismatch was not run.

## Cause

1. **What stays ahead of the modulator is not chopped.** clk_out is single-ended, so one
   polarity needs one more inversion than the other (x0b = not x0). That inverter's rise/fall
   asymmetry appears with half weight in the mean, and the sampler's own threshold and
   asymmetry in full; both depend on corner. Widening the complement inverter's PMOS
   (Wn 4, Wp 8 / 12 / 18) moved the open-loop offset +4.4 / +2.3 / +0.5 % at ss_hot and
   +0.3 / -1.3 / -2.7 % at ff_cold: the two corners move together and stay 3.2 to 4.1 % apart.
   The sampler's Wp/Wn (2.5 / 3 / 3.5 at Wn 3) gave +0.09 / +1.03 / +1.97 % (ss_hot) and
   -0.61 / +0.01 / +0.52 % (ff_cold). The first attempt hid the same corner dependence by
   trimming its generator's TG width, and chopping removes exactly that trim.
2. **The generator's systematic offset becomes a ripple.** The per-phase offset (half the
   difference of the two phases' drift) is set by the clocked inverters' P/N ratio: +17 /
   +6.3 / -5.3 % at Wp 6 / 9 / 14 (Wn 3, tt), and it moves by several % from tt to ss_hot. The
   loop follows it within each half chop period (8 periods against a time constant of
   6 to 9 ns), so the per-cycle duty swings: 47.9 to 54.3 % at ss_hot, 50 % input (best
   variant). A faster chop shrinks the swing but the two-period blank then takes a larger share
   and its own error grows (clk / 8: ripple 0.9 to 1.0 % but 46.1 % at ff_cold).
3. **The blank is not exactly two periods in effect.** Its start (the low gate pulled up by the
   NAND's enable PMOS) and its end (released through the series NMOS) have different delays;
   the missing or extra piece of the pump pattern gives an error of about delta / (16 T) at
   clk / 16. Measured from clk / 16 against clk / 32: -0.45 % at ff_cold, none at ss_hot.

## What is left

- The chopped detector met its purpose against mismatch (shifts 0.13 to 0.47 % at tt against
  1.16 to 1.51 %) and failed on the corners. A fourth attempt would need the modulator to swap
  two matched nets, i.e. a complementary clock into the detector (a second, matched output
  leg of the driver, or the comparator's differential output carried through two matched
  drivers), so that nothing un-chopped sits between the measured clock and the modulator but
  one threshold; and a per-phase offset below about 0.7 % at every corner (ripple about
  0.7 x per-phase offset at clk / 16 with this loop), or a chop rate with a shorter blank.
- Not tried: the mismatch figures of either chopped chain in closed loop (their no-mismatch
  figures already failed at ss_hot or ff_cold), the 15-point sweep and the sign-off on them.
- Row 6 stays unmet. Best figure, the unchanged chain, measured again here with the sign-off's
  samples (`--samples 6 -j 3`), duty_error_pct, with duty_ripple_pct 0.007 to 0.051 %:

  | corner  | s1    | s2    | s3    | s4    | s5    | s6    |
  |---------|-------|-------|-------|-------|-------|-------|
  | tt      | 0.647 | 0.777 | 0.611 | 0.326 | 0.558 | 1.894 |
  | ss_hot  | 1.380 | 0.233 | 1.742 | 1.246 | 1.349 | 1.028 |
  | ff_cold | 0.575 | 0.600 | 0.477 | 0.604 | 0.529 | 1.668 |

  7 of 18 fail; worst 1.894 % (tt, sample 6). Without mismatch 0.697 / 0.719 / 0.845 %.
- This is the third recorded attempt at row 6. The analysis across the three: the detector
  compares the high and low times of a single-ended clock, so one path inverts once more than
  the other; whatever makes that inversion sits outside any chopper and varies by about 1 %
  over the corners, while the trim that centres it (the TG width) is exactly what a chopper
  removes; and the mismatch of the small, fast devices that set the timing is about 1 % sigma.
  Meeting 50 +-1 % at every corner with mismatch and no trim needs either a complementary clock
  into the detector or a trim, which row 6 excludes.

Runs: detector-alone and chain decks built from athalf/dccbench.py (`build_deck`) with the
variant cells, one ngspice process a run, at tt, ss_hot, ff_cold and seeds 4 to 6; the figures
above are from those runs. The unchanged chain's figures are from
`signoff sim signoff/athalf.toml dcc --corner C --samples 6 -j 3` and `--samples 0`.
