# dcc: the detector's centre over corners, fourth attempt at row 6, first half (not met)

The specification, section Rows, row 6: output duty 50 ±1.0 % for input duty 40 to 60 %, at
every corner with mismatch, without trim. This attempt aimed first at the centre without
mismatch: every input from 40 to 60 % within ±0.3 % of 50 % at tt, ss_hot and ff_cold, and
within ±1 % with no limit cycle at ss_cold, ff_hot, sf and fs; then at the ripple filter's pole
(at least ten times the loop's crossover at every corner); then at sigma. Outcome: the centre
is not met (no detector tried here did better than the one on main at every corner); the
filter's pole is now 16.7 to 49.5 times the crossover at seven corners (schematic); sigma has a
design script: 0.678 % at tt as built, 0.495 % with the pump switches at four times the area,
which moved the cold corners' centre the wrong way and was not adopted. Every figure below is from the schematics (transistors,
blocks/*.spice, no extraction), without mismatch unless it says so.

## How the figures were made

- Corners: tt, ss_hot, ff_cold as athalf/corners.py; ss_cold (ss, 1.71 V, -40 C, res and cap
  high) and ff_hot (ff, 1.89 V, 125 C, low) as athalf/extracorners.py; sf and fs at 1.8 V,
  27 C, typical res and cap (the kit's `sf` and `fs` sections). The extra corners run through
  athalf.corners.current() with SIGNOFF_CORNER, SIGNOFF_PROCESS, SIGNOFF_VDD, SIGNOFF_TEMP,
  SIGNOFF_RES and SIGNOFF_CAP set, e.g.
  `SIGNOFF_CORNER=ss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=1.71 SIGNOFF_TEMP=-40 SIGNOFF_RES=high
  SIGNOFF_CAP=high python3 -m athalf.bench dcc --row`; the tank's amplitude and common mode there
  are tt's (athalf/dccbench.py TANK has no entry for them).
- Closed loop: `python3 -m athalf.bench dcc --row` (the corrector bench on the row's nine
  inputs, about 30 s a corner here), out_pct at 40 / 45 / 50 / 55 / 60 % and duty_ripple_pct.
- Open loop ("screen"): the detector alone behind the real dcc_driver (200 fF load), the
  driver's input a pulse train of 47, 50 and 53 % duty with 30 ps edges, ib an ideal 20 uA,
  en high, the integrating nodes a and b joined by a 0 V source; the offset is the clk_out
  duty (at vdd/2) where the line through the three points' mean source currents crosses zero
  (athalf/dccsigma.py, offset(), is the same measurement). It tracks the closed loop: for the
  chain as on main, open loop against closed loop at 50 % input: 50.28 / 50.23 (tt),
  51.75 / 51.73 (ss_hot), 49.58 / 49.66 (ff_cold), 48.02 / 48.15 (ss_cold), 51.23 / 50.86
  (ff_hot), 49.34 / 49.29 (sf), 51.11 / 51.10 % (fs).
- Pole and crossover: `python3 -m athalf.bench dccloop` (athalf/dccloopbench.py,
  athalf/dccloop.py): the pole from an .ac of v(errn)/v(a) and v(errp)/v(b) at the chain's
  operating point (the trim pair's gates the real load), the lower side; the crossover
  1/(2 pi tau) from the closed loop's step response, input 40 -> 41, 50 -> 51 and 59 -> 60 %,
  the highest of the three.

## The starting point (main at ddb5579, schematic)

| corner  | 40 %   | 45 %   | 50 %   | 55 %   | 60 %   | worst \|out - 50\| | ripple |
|---------|--------|--------|--------|--------|--------|------------------|--------|
| tt      | 50.049 | 50.132 | 50.228 | 50.344 | 50.465 | 0.465 | 0.039 |
| ss_hot  | 51.591 | 51.654 | 51.727 | 51.810 | 51.899 | 1.899 | 0.023 |
| ff_cold | 49.433 | 49.508 | 49.658 | 49.861 | 50.025 | 0.567 | 0.074 |
| ss_cold | 47.421 | 47.799 | 48.145 | 48.619 | 49.067 | 2.579 | 0.059 |
| ff_hot  | 50.604 | 50.723 | 50.855 | 50.993 | 51.130 | 1.130 | 0.030 |
| sf      | 49.046 | 49.165 | 49.290 | 49.409 | 49.549 | 0.954 | 0.021 |
| fs      | 50.910 | 50.996 | 51.101 | 51.222 | 51.338 | 1.338 | 0.024 |

(tt from `signoff sim signoff/athalf_dcc.toml dcc --corner tt --schematic --samples 0`, the
others from the runner above.) The schematic centre runs hot high and cold low (ss_hot +1.73,
ss_cold -1.85 % at 50 % input), with a smaller P/N-skew term (sf -0.71, fs +1.10 %). No limit
cycle on the schematics at any of the seven corners (ripple at most 0.074 %); the limit cycle
seen at ss_cold on the drawn corrector was not reproduced here. The schematic's ss_hot is
1.9 % off already: the transmission gate's width (1.08 um) was trimmed on the drawn detector,
whose wiring the schematic lacks.

## Tries for the centre

1. **AC-coupled pump pair against its own mean.** The pump's switches as one steering pair:
   one gate AC-coupled from clk (MIM 6 x 6 um, 9 x 9 um to vss: about 0.36 of clk's swing)
   and biased through res_high_po (W 0.35 L 32, about 30 kOhm) from vb = 2/3 vdd, the other
   gate at vb (a res_high_po divider, decoupled), switches W 4 L 0.5, en shorting the two
   gates. Idea: the pair decides where clk crosses its own mean, whatever the corner.
   Failed: open loop at tt the zero-current duty was 30.0 % (gain -0.151 uA per % against
   -0.377 on main). Cause: the pair's common source follows the higher gate, so it swings
   about 0.3 V each half period; the node's charge is drawn from a through the switch that is
   on when it rises and returned through the tail while the other switch is on: a net
   charge transfer of about C_s x 0.3 V a period, tens of % of the 40 uA x T that the pump
   compares. Attempt 2's variant 1 failed for the same reason at full swing.
2. **AC-coupled preamplifier, its outputs on the pump pair.** The same input, into an
   nfet_01v8 pair (W 2 L 0.15, 160 uA tail, res_high_po loads W 0.69 L 6), whose two outputs
   drive the pump's switches (W 4 L 0.25, saturated), so that the pump's common source stays
   still. Open loop, zero-current clk duty: tt 47.49, ss_hot 48.00, ff_cold 47.20, ss_cold
   45.93, ff_hot 47.57, sf 47.99, fs 46.94 % (spread 2.1 %, 0.8 % over the three signed-off
   corners, all about 2.5 % low); twice the tail (W 16, loads L 3): tt 47.54, ss_hot 49.23,
   ff_cold 46.48; a larger coupling (6 x 6 -> 8 x 8 and 9 x 9 -> 8 x 8 um, about 0.5):
   45.96 / 45.49 / 46.04. Cause: the preamp's tail sat at 0.21 V (in triode) while clk was
   low; the same one-sided drive puts the clock's fundamental on the preamp's outputs'
   common mode; and the 0.5 V output swing steers the pump only partly. Not pursued.
3. **The preamplifier, then two matched AC-coupled inverters.** The preamp's two outputs
   each AC-coupled (MIM 4 x 4 or 8 x 8 um) into an inverter (Wn 1 Wp 3) self-biased at the
   threshold of a replica inverter, then the existing NAND gates and switches; with the
   symmetric paths, any inverter threshold would cancel between the two sides. Failed: with
   the keepers XMka/XMkb in place the inverters' ±0.23 V input hardly moved them and the
   gain's sign came out wrong at four corners; without keepers, Cc 8 x 8 um and preamp
   devices W 12: tt 36.2, ss_hot 16.5, ff_cold 43.0, ss_cold beyond 100 (the fit), ff_hot
   43.2, sf 39.3, fs 32.9 %. Cause: the preamp's outputs are not mirror images of each other
   (one-sided drive, as in 2: the two inverters' inputs sat +11 and -16 mV from their bias),
   and the slow inverters (90 ps from clk's edge to theirs) turned that into duty.
4. **The sampler self-biased at its own threshold ("sb").** Only the sampling inverter
   changed: its gate AC-coupled from clk (MIM 7 x 7 um, about 100 fF) and biased through
   res_high_po from a replica of itself with input and output joined (Wn 2 Wp 6, nf 2, its
   output decoupled by a 10 x 10 um MIM), so that it switches where clk crosses its mean
   (vdd/2 at 50 %) instead of at its own threshold. Open loop, zero-current clk duty at the
   transmission gate's width W_tg (XMtgn; XMtgp twice):

   | W_tg | tt    | ss_hot | ff_cold | ss_cold | ff_hot | sf    | fs    |
   |------|-------|--------|---------|---------|--------|-------|-------|
   | 0.90 | 49.37 | 48.40  | 49.57   | 49.69   | 48.95  | 50.77 | 48.40 |
   | 0.96 | 49.89 | 49.22  | 49.81   | 50.67   | 49.25  | 51.19 | 48.90 |
   | 1.02 | 50.42 | 49.98  | 50.08   | 51.63   | 49.58  | 51.62 | 49.38 |
   | 1.08 | 50.95 | 50.82  | 50.34   | 52.75   | 49.91  | 52.07 | 49.87 |
   | main (1.08, no coupling) | 50.28 | 51.75 | 49.58 | 48.02 | 51.23 | 49.34 | 51.11 |

   With the threshold gone, the three signed-off corners come within 0.6 % of each other
   (1.08 um) but the generator's own corner terms (TG against inverter, NAND, the switches'
   threshold near 1.55 V) now show, with the opposite sign to the sampler's: sf against fs
   2.2 %, ss_cold +1.8 % from tt. The pump's gain per % of duty halved (-0.195 against
   -0.377 uA per % at tt: the threshold follows the mean), so the loop slowed (tau 15 to
   20 ns at tt with XCd 0.99 pF, the bench's schedule unsettled: duty_error 18.4 %,
   settle 3.9 %). With XCd back to two 10.96 x 10.96 um halves and the bias resistor
   W 0.35 L 32 -> L 11 (about 1 ns with the coupling cap; at 3 ns the bias's own start from
   the operating point, about +0.25 V, drove a - b the wrong way for 10 ns and stopped the
   clock twice), W_tg 0.96 and the filter's L 2.5, the closed loop gave: tt 49.27 / 49.55 /
   49.67 / 49.86 / 50.07 (40 / 45 / 50 / 55 / 60 %), ss_hot 48.28 / 48.90 / 48.75 / 49.03 /
   49.21, ff_cold 49.42 / 49.62 / 49.84 / 50.05 / 50.27, ff_hot 48.39 / 48.57 / 48.76 / 48.95
   / 49.16, sf 50.77 / 50.52 / 50.68 / 50.96 / 51.18 (settle 0.45 %: not settled), fs
   48.46 / 48.75 / 48.85 / 49.08 / 49.26, and at ss_cold the bench stopped (`WaveError: fewer
   than two rise crossings`). The slope against input doubled (0.8 % over 40 to 60 % at tt
   against 0.42 on main) with the halved detector gain. Worst 1.72 % (ss_hot) against 2.58 %
   on main, but a failed corner and a loop that does not settle in the bench's schedule.
   With the filter's L 4 instead (everything else the same): tt 49.27 / 49.54 / 49.66 /
   49.88 / 50.09, ss_hot 48.37 / 48.90 / 48.76 / 49.04 / 49.23 (settle 0.17 %), ff_cold
   49.41 / 49.65 / 49.87 / 50.08 / 50.23, ff_hot 48.38 / 48.57 / 48.76 / 48.96 / 49.17, sf
   50.24 / 50.51 / 50.62 / 50.96 / 51.21 (settle 0.13 %), fs 48.46 / 48.75 / 48.84 / 49.06 /
   49.27, ss_cold the same WaveError (the comparator's input no longer crossed zero at one
   point: the trim pair ran out of range there; not traced further). Worst 1.64 %: not
   adopted.
5. **A partly self-biased sampler.** As 4, with the bias taken half from the replica and
   half from vdd/2 (two equal res_high_po W 0.35 L 22 from the gate, vdd/2 from a divider of
   two W 0.35 L 16), to weigh the sampler's threshold term against the generator's (their
   corner terms in 4 and on main have opposite signs, about 2 : 1). Open loop, W_tg 1.08:
   tt 50.61, ss_hot 52.11, ff_cold 49.80, ss_cold 46.17, ff_hot 50.81, sf 50.08, fs 50.85 %:
   the spread grew (the pump's gain at ss_cold fell to -0.096 uA per %). Not pursued.

## The ripple filter (proposed; held for the redraw)

XRfa/XRfb res_high_po W 0.69: L 8 (about 4.3 kOhm) -> L 4 (about 2.4 kOhm); XCfa/XCfb kept.
The schematic keeps L 8 until layout/dcc.py draws the new size: a schematic that differs from
the drawn cell fails LVS and every bench that simulates the extraction (signoff extract
refuses it: "XRfa is ... L=4 in the schematic and ... L=8 in the layout").
Pole / highest crossover / ratio (`python3 -m athalf.bench dccloop`, schematic, the
detector's other devices as on main):

| corner  | L 8 (main)            | L 4                    |
|---------|-----------------------|------------------------|
| tt      | 502.6 / 24.78 / 20.3  |  893.3 / 24.30 / 36.8  |
| ss_hot  | 326.1 / 31.43 / 10.4  |  581.1 / 30.49 / 19.1  |
| ff_cold | 677.8 / 24.67 / 27.5  | 1200.9 / 24.25 / 49.5  |
| ss_cold | 410.8 / 27.26 / 15.1  |  706.9 / 27.20 / 26.0  |
| ff_hot  | 413.0 / 44.81 /  9.2  |  729.0 / 43.57 / 16.7  |
| sf      | 495.6 / 24.15 / 20.5  |  879.8 / 23.66 / 37.2  |
| fs      | 514.3 / 24.95 / 20.6  |  915.4 / 24.41 / 37.5  |

The crossover is the highest over the three inputs (at 40 % for most corners, 59 % at
ss_hot, 50 % at ss_cold); each step's response was first-order within 5 % (rms) of its
step, the fit's own check. The corrected duty moved by at most 0.1 % at every corner and
input against L 8 (closed loop, table above against the one below). L 2.5 (about 1.7 kOhm)
was tried first: at fs the corrected duty swung 3.5 % cycle to cycle (duty_ripple_pct 3.472,
settle_pct 5.5, out_pct 44.8 to 52.1 %), where L 8 and L 4 gave 0.024 %; the cause was not
traced (L 2.5's step responses were not run). The drawn detector's pole will be lower than
these (the drawn wiring on a, b, errp and errn adds to the filter's capacitance), so the
drawn cell needs the same run.

**The drawn cells are another matter.** The same bench on the extracted corrector (`signoff
extract signoff/athalf_dcc.toml` of the four drawn cells, the detector as drawn with L 8, the
bias block's schematic; SIGNOFF_NETLIST set to them, SIGNOFF_CORNER=ss_hot) gave a pole of
301.4 MHz and a crossover of 88.6 MHz: 3.4 times, the drawn loop three times faster than the
schematic's (30.5 MHz). Editing the extracted netlist's two filter resistors (the drawn wiring
kept) estimates a redraw: L 4 537.1 / 84.5 MHz, 6.4 times at ss_hot (672.0 / 48.9, 13.7 at
ff_hot); L 2 895.5 / 82.2, 10.9 times at ss_hot; L 4 with XCd1/XCd2 twice as long (10.6 x
45.33 um) 537.1 / 42.8, 12.6 at ss_hot (671.9 / 25.5, 26.4 at ff_hot). So L 4 alone does not
give the drawn corrector ten times at ss_hot. Twice the XCd was tried on the schematic too
(with L 4): the slower loop (about 14 ns at tt) no longer settled in the bench's schedule at
the cold corners (ss_cold settle_pct 0.20, out_pct 47.03 / 48.23 / 48.11 % at 40 / 45 / 50 %,
not monotonic; ff_cold 49.51 / 49.38 / 49.72 %), so the schematic keeps XCd, and the choice
between a shorter resistor and a larger XCd is left to the redraw, with `python3 -m
athalf.bench dccloop` on the extraction at all seven corners. (The redraw took both: XRfa/XRfb L 2
and XCd 10.6 x 68.0 um, 10.57 or more at the seven corners on the extraction, ss_cold the
tightest: doc/dcc-filter-redraw.md.)

With L 4 (the branch's blocks/dcc_detector.spice as run then; main keeps L 8), closed loop, schematic:

| corner  | 40 %   | 45 %   | 50 %   | 55 %   | 60 %   | worst | ripple |
|---------|--------|--------|--------|--------|--------|-------|--------|
| tt      | 50.041 | 50.127 | 50.231 | 50.346 | 50.472 | 0.472 | 0.039 |
| ss_hot  | 51.591 | 51.663 | 51.737 | 51.818 | 51.899 | 1.899 | 0.024 |
| ff_cold | 49.453 | 49.548 | 49.758 | 49.861 | 50.020 | 0.547 | 0.102 |
| ss_cold | 47.438 | 47.805 | 48.157 | 48.612 | 49.059 | 2.562 | 0.040 |
| ff_hot  | 50.604 | 50.726 | 50.852 | 50.990 | 51.124 | 1.124 | 0.020 |
| sf      | 49.046 | 49.166 | 49.281 | 49.411 | 49.578 | 0.954 | 0.025 |
| fs      | 50.905 | 51.003 | 51.099 | 51.221 | 51.347 | 1.347 | 0.024 |

`signoff sim signoff/athalf_dcc.toml dcc --corner tt,ss_hot,ff_cold --schematic --samples 0
-j 1` gave the same figures at the three corners to the last digit (duty_error_pct 0.472 /
1.899 / 0.547).

## Sigma

athalf/dccsigma.py (`python3 -m athalf.dccsigma`): the open-loop offset's sensitivity to each
MOSFET's threshold (a 5 mV gate source, both signs), times that size's sigma(Vt) from the
kit's mismatch model (40 instances in one .op of tt_mm; a check with 60 instances gave
23.3 mV at nfet W 0.84 L 0.15, 11.2 mV at W 2 L 0.15 and 0.76 mV at pfet W 16 L 4, against the
tool notes' 21.4, 10.8 and the Pelgrom 0.73 mV).

`python3 -m athalf.dccsigma` at tt on the cells as run then (the filter's L 4; the open loop
does not see the filter), 36 MOSFETs (the four L 4 dummies left out), 40 instances a size:

    dcc.sigma_duty_pct = 0.6780   (open-loop offset 50.27 % without mismatch)

| device | role | sensitivity (% per mV) | sigma(Vt) (mV) | term (%) | share of variance |
|---|---|---|---|---|---|
| XMswa, XMswb | pump switches, nfet W 0.84 L 0.15 | +0.0171, -0.0165 | 21.2 | 0.362, 0.350 | 28.5 %, 26.7 % |
| XMkbn | keeper, nfet W 0.42 L 0.15 | +0.0039 | 58.2 | 0.225 | 11.0 % |
| XMisn | sampler, nfet W 2 L 0.15 | +0.0135 | 13.6 | 0.184 | 7.4 % |
| XMian | NAND a, nfet W 2 L 0.15 | -0.0132 | 13.6 | 0.180 | 7.0 % |
| XMib1n | generator inverter, nfet W 1 L 0.15 | -0.0053 | 21.5 | 0.113 | 2.8 % |
| XMtgn | transmission gate, nfet W 1.08 L 0.15 | -0.0052 | 19.6 | 0.103 | 2.3 % |
| XMibbn | NAND b, nfet W 2 L 0.15 | +0.0075 | 13.6 | 0.102 | 2.3 % |
| XMsa, XMsb | load sources, pfet W 16 L 4 | -0.116, +0.116 | 0.77 | 0.090, 0.089 | 1.7 %, 1.7 % |

So the switches give 55 % of the variance and the generator's small nfets most of the rest,
the order that attempt 2 measured group by group with mismatch samples; no device was resized here (attempt 2 found wider switches and a four times wider generator
slow the same edges: sigma about 0.75 % over six seeds), so the aim of 0.25 % is not met and
the sizing is the next step, with this script to measure each try (about 16 minutes at tt).
The sigma(Vt) table the script printed (40 instances, tt_mm, seed 1): nfet W 0.42 L 0.15
58.2 mV, W 0.84 L 0.15 21.2, W 1 L 0.15 21.5, W 1.08 L 0.15 19.6, W 2 L 0.15 13.6, W 0.9
L 0.5 8.15, W 2 L 0.5 4.41; pfet W 0.84 L 0.15 14.2, W 1 11.8, W 2 9.27, W 2.16 8.29, W 3
8.23, W 4 6.78, W 6 5.18 (L 0.15), W 8 L 0.25 3.42, W 16 L 0.25 2.26, W 40 L 0.25 1.55,
W 16 L 4 0.77 mV.

Two resizings were tried against it (not adopted):

- **The pump switches at four times the area**, XMswa/XMswb W 0.84 L 0.15 -> W 1.68 L 0.3:
  sigma(Vt) 21.2 -> 7.42 mV, their sensitivity up from 0.017 to 0.022 % per mV (the larger
  gate slows the NAND edges that turn them), their terms 0.36 -> 0.16 %, and
  `dcc.sigma_duty_pct` 0.678 -> 0.495 % at tt (the keeper XMkbn now the largest, 19 % of the
  variance, then XMisn and XMian 13 % each). But the centre moved the wrong way at the cold
  corners (closed loop, bench dcc --row, 40 / 45 / 50 / 55 / 60 %): tt 49.82 / 49.94 / 50.05
  / 50.20 / 50.35, ss_hot 51.61 / 51.68 / 51.75 / 51.82 / 51.91, ff_cold 48.95 / 49.13 /
  49.32 / 49.58 / 49.83, ss_cold 45.72 / 46.52 / 47.30 / 48.20 / 49.17, ff_hot 50.57 / 50.68
  / 50.80 / 50.92 / 51.04, sf 48.65 / 48.79 / 48.98 / 49.19 / 49.41, fs 50.79 / 50.90 /
  50.98 / 51.10 / 51.21 %: worst 4.28 % at ss_cold (2.56 % before) and a slope against input
  of 3.5 % over 40 to 60 % there (1.6 % before): the switches' larger junctions on the tail
  node add to the switched-capacitor conductance that sets the loop's DC gain.
- **The keepers as well at four times the area** (XMkan/XMkbn W 0.42 L 0.15 -> W 0.84 L 0.3,
  XMkap/XMkbp W 1 L 0.15 -> W 2 L 0.3, the same W/L): open loop the centre fell by about 1.5 %
  at every corner and to 44.9 % at ss_cold (keepers alone: 48.81 / 49.45 / 48.62 / 45.34 % at
  tt / ss_hot / ff_cold / ss_cold), so its sigma was not run to the end.

A first run left out the transmission gate's two devices (their gates sit
on the rails, and the script's first filter dropped every such device with the dummies): the
filter now drops only devices whose drain and source are one net.

## Cause, and what is left

- Every detector here compares a single-ended clock's high and low times; what makes the
  complement (an inverter, or a pair against a DC level) sits outside any symmetry and moves
  with the corner. A mean-referenced sampler (4) removes the sampler's threshold, which was
  the larger term at ss_hot, ss_cold, ff_hot and fs, and uncovers the generator's
  (transmission gate against inverter, NAND, switches), of the opposite sign and about half
  the size; a one-sided differential pair (1 to 3) adds its own common-mode error.
- Not tried: a second, matched output leg of the driver with cross-coupled stages (the
  complement of clk_out itself, both into identical detector paths: a symmetric pair of legs
  alone would hide the driver's own rise/fall difference from the loop, so the legs' crossings
  must be forced together), and chopping with such a complement.
- Try 4's ss_cold failure and the L 2.5 filter's swing at fs were not traced.
- Sigma: the next devices are the keeper XMkbn (W 0.42, 58 mV), the sampler's XMisn and the
  NAND's XMian (W 2 L 0.15, 13.6 mV); each resizing moves the centre, so each needs the seven
  corners as well as athalf/dccsigma.py.
- Row 6 stays unmet; this note is the fourth recorded attempt's first half.

Runs: from commit ddb5579 with the changes named here, 20 and 21 December 2026; the screen decks were built by a
design script outside the tree (the same deck as athalf/dccsigma.py's offset_deck), one
ngspice process a run, one thread.

## The design as drawn, over 30 seeds

`make duty-seeds` (athalf/dutyseeds.py: `signoff sim signoff/athalf_dcc.toml dcc --corner
tt,ss_hot,ff_cold --samples 30`, the four corrector cells and the bias block extracted, the
detector with L 8; doc/duty-seeds.md, generated) at the merge of this attempt's first half:
worst 3.444 / 4.643 / 2.726 % at tt / ss_hot / ff_cold, 12 / 18 / 14 of 30 samples over 1 %
and 25 / 27 / 26 over 0.5 %, the signed error at 50 % input -0.001 +- 1.156, +1.084 +- 1.084
and -0.185 +- 1.019 % (mean +- sigma); ss_hot sample 14 gave no figure (its uncorrected
chain at 55 % input left a runt clock, which the bench's measurement refuses: "fewer than two
rising edges in the window"; its corrected points read 51.14 to 51.34 %), counted as a miss.
The sigma there, about 1.0 to 1.16 %, is about 1.7 times athalf/dccsigma.py's 0.678 % at tt
(schematic, one draw a device). An earlier version of this paragraph put the gap down to the
extraction's per-finger draws; a design review found otherwise (the review's figures, not rerun
here): with the kit's exact sigma(Vt) in place of the 40-instance estimates, dccsigma's 0.678 %
becomes 0.712 %, and 0.723 % with one draw a finger, because only nfet_01v8 has a size term in
the kit's mismatch model and the dominant devices (the pump switches and the generator's small
nfets) have one finger in both netlists. The gap is instead the layout, about 1.23 times (over
30 seeds at tt the open-loop offset's sigma is 0.736 % on the schematic and 0.904 % with the
driver and detector extracted), and the closed loop, about 1.28 times (1.156 % at 50 % input
in the drawn corrector's 30 seeds above against that 0.904 %; on the schematic the closed loop
gave 0.857 % over the same 30 seeds). The fifth attempt
(doc/failures/dcc-mismatch-attempt-5.md) starts from these figures.
