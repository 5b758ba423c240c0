# dcc: a chopped detector, fifth attempt at row 6, open-loop screen (not met)

The specification, section Rows, row 6: output duty 50 ±1.0 % for input duty 40 to 60 %, at
every corner with mismatch, without trim. The design reviews' findings (recorded in
doc/failures/dcc-mismatch-attempt-4.md and its review): over 30 seeds at tt the schematic
closed loop gave sigma 0.857 % at 50 % input, the open-loop offset 0.736 % (schematic) and
0.904 % (driver and detector extracted); meeting the row at three sigma needs |mean| + 3 sigma
<= 1 %, e.g. a centre within ±0.3 % at every corner and sigma <= 0.23 %. This attempt chops
the detector so that the mismatch of its NAND gates and pump switches (about 64 % of the
variance in athalf/dccsigma.py's table) alternates in sign, and screens it open loop.

Targets of this screen, and the outcome:

- open-loop offset within ±0.3 % of 50 % at seven corners, no mismatch, schematic: **not met**.
  The file's candidate (try 4c) gives 48.23 to 51.07 % at six corners and no zero at ss_cold
  (its pump current hardly moves with the duty there); try 3b, the best centre, 49.54 to 50.39 %
  at tt, ss_hot and ff_cold but 48.02 to 54.81 % over the seven;
- sigma of the offset at tt (dccsigma-style) <= 0.23 %: **not met**: 0.703 % for the file's
  candidate (1.358 % for try 3b, 0.896 % for try 4b; main's detector 0.678 % by the same kind
  of script). The chopping works on what it chops (the pump switches' sensitivity fell from
  0.017 to 0.003 % per mV, the NAND gates' from 0.013 to 0.003), but the detector's gain fell
  to about a third of main's, so the unchopped loads now weigh three times as much;
- the closed loop, on the file's candidate at tt, ss_hot and ff_cold: **not settled** in the
  corrector bench's schedule (Closed loop, below).

Every figure below is from the schematics (transistors, blocks/*.spice, no extraction),
without mismatch unless it says so.

## How the figures were made

- Corners: tt, ss_hot, ff_cold (athalf/corners.py), ss_cold and ff_hot (athalf/extracorners.py),
  sf and fs at 1.8 V, 27 C, typical resistors and capacitors (the kit's sf and fs sections), as
  attempt 4; athalf/chopscreen.py holds the seven (SCREEN).
- The screen: `python3 -m athalf.chopscreen --corner NAME` (athalf/chopscreen.py, with tests in
  tests/test_chopscreen.py). It is attempt 4's open loop (athalf/dccsigma.py's offset deck:
  the detector behind the real dcc_driver with 200 fF, the driver's input a pulse train of 47,
  50 and 53 % duty with 30 ps edges, ib an ideal 20 uA, en high, a and b joined by a 0 V source
  whose current iab is the pump's imbalance), run for 34 ns, and measured over the last three
  whole chopping periods only (from one rising edge of the chop control s to the third after
  it; each period checked to be 16 clock periods); the clk_out duty is taken over the whole
  clock periods inside that window. offset = the clk_out duty where the line through the three
  points' mean currents crosses zero. Each phase is measured on its own as well (s low: phase
  1, s high: phase 2), over the whole clock periods that lie at least two clock periods inside
  the phase (the blank and its edges reach that far); P = half of phase 1's zero minus phase
  2's, the offset that the chopping alternates. The operating point starts with a and b held
  at 0.95 V (`.ic`): with the sampler AC-coupled, its gate sits at its bias in DC, the
  generator's outputs sit mid-rail, the pump is nearly off, and a and b start near vdd; from
  there they took about 45 ns to come down at tt (first runs), from 0.95 V a few ns.
- Variants (the transmission gate's and XMib1's widths, the experiments with the swap or the
  blank disabled, the per-clock-period charge figures) were run by design scripts outside the
  tree that edit the cells in memory and call athalf.chopscreen's run_point() and offsets()
  on them, one ngspice process a run, one thread.
- Sigma: `python3 -m athalf.chopscreen --sigma -j 4` (below).

## The candidate (try 4c; not drawn, not in the chain)

The candidate is kept as a patch to blocks/dcc_detector.spice at commit 1280e33,
doc/failures/dcc-mismatch-attempt-5-detector.patch ("the file" below): the project's
blocks/dcc_detector.spice stays the drawn detector. To screen the candidate, apply the patch
with `patch -p1` in a scratch copy of the tree and run `python3 -m athalf.chopscreen` there
(the script reads blocks/dcc_detector.spice and needs the candidate's chop control s).


- Sampler: attempt 4's self-biased sampler (its try 4): clk AC-coupled onto the sampler's gate
  xg (MIM 7 x 7 um), biased through res_high_po W 0.35 L 11 from a replica of the sampler with
  input and output joined (decoupled by a 10 x 10 um MIM).
- Complement, not chopped: x -> transmission gate -> xa, x -> inverter XMib1 -> xb, main's
  keepers, then two identical buffers (xab = not xa, xbb = not xb), so that xa and xb carry the
  same load whatever the mux does; all of these and the sampler at four times main's width.
- Chopper: an input mux (four transmission gates) feeds the two NAND gates ya / yb = xbb / xab
  in phase 1 and xab / xbb in phase 2; each pump switch drains into its own node (da, db) and a
  demux of four nfets (W 3 L 0.3, gates at vdd when on: each a cascode to a or b) routes da -> a,
  db -> b in phase 1 and da -> b, db -> a in phase 2.
- Blank: for two clock periods around each swap the demux's routes are off and two more nfets
  of its size take da and db to a node dump (an nfet diode below vdd, near a and b's level), so
  a and b get none of the pump's current whatever the pump does, and the input mux swaps
  unseen; the pump's own pattern is not touched. The two blanks of a chopping period sit half a
  clock period apart in phase. The load sources carry a third of the pump current (0.45 on
  main), since a and b get the pump's current 12 periods in 16.
- Chop clock: clk / 16 (150 MHz) through four TSPC toggle stages (blocks/div2_tspc.spice's
  devices), retimed by the same TSPC flip-flop with its data input in place of qb: on clk's
  rise (r0, r1, r2, one period apart) and on its fall (g0, g2, h1).
- Ports as on main (the chop clock is inside the cell), so netlists/dcc.spice is unchanged.
  The drawn detector (layout/dcc.py) is main's: **LVS of dcc_detector fails on a tree with the patch applied**,
  and so does every bench that simulates the drawn detector's extraction; this is expected
  (the candidate is not drawn here).

Device lines that differ from main (junction areas left out here; the file has them), then
the chop clock. Try 3b is this with the small complement (sampler Wn 2 Wp 6 nf 2 and its
replica, XMtg W 1.02 / 2.04, XMib1 Wn 1.4 Wp 4.2, keepers as main, buffers Wn 1 Wp 3), XMnl as
main (W 0.9), no XMdpa/XMdpb/XMdpd and qa = nand(s, blb), qb = nand(sb, blb).

```
* pump switches drain into da, db; sampler on xg; complement; NAND inputs ya, yb; loads' mirror
XMswa da ga tail vss nfet_01v8 w=0.84 l=0.15          XMswb db gb tail vss nfet_01v8 w=0.84 l=0.15
XMnl pl nb vss vss nfet_01v8 w=0.66 l=0.5
XMisn x xg vss vss nfet_01v8 w=8 l=0.15 nf=2          XMisp x xg vdd vdd pfet_01v8 w=24 l=0.15 nf=2
XMtgn x vdd xa vss nfet_01v8 w=4.08 l=0.15            XMtgp x vss xa vdd pfet_01v8 w=8.16 l=0.15
XMib1n xb x vss vss nfet_01v8 w=5.6 l=0.15            XMib1p xb x vdd vdd pfet_01v8 w=16.8 l=0.15
XMkan xb xa vss vss nfet_01v8 w=1.68 l=0.15           XMkap xb xa vdd vdd pfet_01v8 w=4 l=0.15
XMkbn xa xb vss vss nfet_01v8 w=1.68 l=0.15           XMkbp xa xb vdd vdd pfet_01v8 w=4 l=0.15
XMian ga ya na vss nfet_01v8 w=2 l=0.15               XMiap ga ya vdd vdd pfet_01v8 w=3 l=0.15
XMibbn gb yb nb2 vss nfet_01v8 w=2 l=0.15             XMibbp gb yb vdd vdd pfet_01v8 w=3 l=0.15
XCc clk xg cap_mim_m3_1 w=7 l=7                       XRb xg vrep vss res_high_po w=0.35 l=11
XMrn vrep vrep vss vss nfet_01v8 w=8 l=0.15 nf=2      XMrp vrep vrep vdd vdd pfet_01v8 w=24 l=0.15 nf=2
XCr vrep vss cap_mim_m3_1 w=10 l=10
XMbfan xab xa vss vss nfet_01v8 w=4 l=0.15            XMbfap xab xa vdd vdd pfet_01v8 w=12 l=0.15
XMbfbn xbb xb vss vss nfet_01v8 w=4 l=0.15            XMbfbp xbb xb vdd vdd pfet_01v8 w=12 l=0.15
* input mux (n W 1, p W 2, L 0.15): ya = xbb (s low) or xab (s high); yb = xab or xbb
XMmxaan xbb sb ya vss nfet   XMmxaap xbb s ya vdd pfet   XMmxban xab s ya vss nfet   XMmxbap xab sb ya vdd pfet
XMmxbbn xab sb yb vss nfet   XMmxbbp xab s yb vdd pfet   XMmxabn xbb s yb vss nfet   XMmxabp xbb sb yb vdd pfet
* output demux and dump (nfet W 3 L 0.3), the dump's diode
XMdmaa da qa a vss   XMdmab da qb b vss   XMdmbb db qa b vss   XMdmba db qb a vss
XMdpa dump bl da vss   XMdpb dump bl db vss   XMdpd vdd vdd dump vss nfet_01v8 w=8 l=0.5
* chop clock: TSPC(ck, d, q) = the 11 devices of div2_tspc with d in place of qb on XP1/XN1
* (toggle: d = its own qb): XP1 n1 d vdd p2; XP2 a ck n1 p2; XN1 a d vss n0.75; XP3 b ck vdd p2;
* XN2 b a n2 n1.5; XN3 n2 ck vss n1.5; XP4 qb b vdd p2; XN4 qb ck n3 n1.5; XN5 n3 b vss n1.5;
* XN6 q qb vss n1; XP6 q qb vdd p3 (all L 0.15)
* q1 toggle(clk) -> d2; q2 toggle(d2) -> d4; q3 toggle(d4) -> d8; q4 toggle(d8) -> d16;
* q5 (d2, d16) -> cq; q6 (clk, cq) -> r0; q7 (clk, r0) -> r1; q8 (clk, r1) -> r2;
* q9 (clkb, r0b) -> g0; q10 (clkb, r2b) -> g2; q11 (clkb, r1) -> h1
* inverters (n W 1, p W 3): clkb = not clk, r0b = not r0, r2b = not r2, g2b = not g2
* NAND2 (n W 2 series, p W 3): xu = nand(r0, r2b); xv = nand(g0, g2b); bl = nand(xu, xv)
* blb = not bl (n 2, p 6); sn = nor(r1, h1) (n 1, p 4 series); s = not sn, sb = not s (n 2, p 6)
* qa = nor(s, bl), qb = nor(sb, bl) (n W 2, p W 6 series)
```

## Tries, with the screen's figures

Figures: whole chopping periods / phase 1 / phase 2, % (clk_out duty at zero pump current).

1. **Swap without a blank, the two swaps at opposite clock phases** (s rising timed from clk's
   rise, falling from its fall; demux nfets driven first by inverters, then by NAND gates making
   before breaking): tt 46.15 and ss_hot 42.70 with the mux fed straight from xa / xb; 49.02 and
   44.56 with the buffers. Charge per clock period at 50 % input, against a steady period: each
   swap took +2.1 to +4.1 fC or -1.6 to -2.8 fC (about 1.4 fC per % of duty at tt in a chopping
   period), net -0.14 / +0.03 / +2.46 fC a chopping period at tt / ss_hot / ff_cold. Cause: the
   generator's output trails clk_out by 110 to 130 ps (about a quarter period) and the select
   edge took 120 ps, so a swap fell on the generator's own transitions; the demux's make-before-
   break overlap was about 100 ps. (The phase figures of this try used a one-period margin and
   included the swaps' disturbance; they are not given.)
2. **Blank by holding both pump switches on** (the NAND gates' enable).
   - (a) A NOR3 on the enables, the blanks at opposite clock phases: +1.31 / -0.85 fC at the two
     swaps (tt, net +0.46 fC, about 0.3 %), net +1.5 fC at ss_hot and +0.47 fC at ff_cold. The
     blank's start (the enable pfet pulling up) and its end (released through the series nfets)
     differed by about 58 ps, and the blank's edges fell on the generator's own transitions.
   - (b) Per-switch latches (each switch's hold taken only while that switch is on by itself, so
     a blank starts and ends only at the pump's own edges), static latches with keepers: the
     latch node stalled at 0.3 to 0.9 V (the keeper won), and the pump ran half on.
   - (c) The same with dynamic latches (a clocked inverter), both blanks at the same clock
     phase: tt 47.37 / 47.79 / 47.92, ss_hot 46.59 / 46.27 / 46.39, ff_cold 47.94 / 48.14 /
     48.23, ss_cold 49.28 / 49.07 / 49.46, ff_hot 46.73 / 46.77 / 46.87, sf 48.17 / 48.94 /
     49.09, fs 46.06 / 46.52 / 46.63 (phases over a three-period margin, recomputed from the same
     runs). At tt, the chop clock stopped in phase 1 / 2 (its first retiming flip-flop's data
     tied to vss / vdd; athalf/dccsigma.py's offset()): 47.89 / 47.88; the swap disabled (the
     blanks kept): 47.21; the blanks disabled: 50.17.
   - (d) The second blank's request half a period later (from clk's fall): tt 47.41 / 47.92 /
     47.80, ss_hot 45.80 / 46.53 / 46.48, ff_cold 47.30 / 48.25 / 48.16, ss_cold 48.98 / 49.52 /
     49.71; with the swap disabled tt 47.24, ff_cold 47.27: the blanks, not the swap, cost 0.6 to
     0.9 %. Each blank's four clock periods carried about 0.5 fC more than a blank of exactly two
     periods would, at both blanks, whatever their phase. Reading (not traced further): a
     blank's edge moves one switch alone where a normal edge moves the pair, and the tail
     current's steering between two gates is not linear in them, so the charge a lone edge takes
     is not half a pair's.
   - (e) The requests four inverters later (aiming at the middle of a half period): tt 46.99 /
     47.93 / 47.77, ss_hot 45.89 / 46.61 / 46.19, ss_cold 48.28 / 49.65 / 49.72: worse; dropped.
3. **Blank at the demux, the pump untouched** (all four demux switches on): the whole chopping periods now
   agree with the phases within 0.1 % at six corners (ss_cold 0.37 % below).

   | XMtg W / XMib1 Wn, Wp | tt | ss_hot | ff_cold | ss_cold | ff_hot | sf | fs |
   |---|---|---|---|---|---|---|---|
   | 1.02 / 1, 3 | 47.89 | 46.21 | 48.09 | 49.11 | 46.78 | 48.94 | 46.64 |
   | 1.26 / 1, 3 | 46.88 | 45.31 | | | | | |
   | 0.8 / 1, 3 | 49.24 | 47.26 | 49.24 | 51.77 | | | |
   | 0.6 / 1, 3 | 51.01 | 48.76 | 50.67 | 54.81 | 48.88 | 51.93 | |
   | 1.02 / 2, 6 | 52.55 | | | zero beyond the points (61 %) | | | |
   | **1.02 / 1.4, 4.2 (try 3b)** | **50.39** | **49.88** | **49.54** | **54.81** | **48.02** | **51.06** | **49.50** |

   Try 3b's phases (phase 1 / phase 2): tt 50.48 / 50.36, ss_hot 50.02 / 49.95, ff_cold
   49.56 / 49.45, ss_cold 55.57 / 55.58, ff_hot 48.08 / 47.98, sf 51.16 / 51.02, fs 49.58 /
   49.48; P = +0.06, +0.04, +0.05, -0.00, +0.05, +0.07, +0.05 %. The pump's gain, -0.153 /
   -0.142 / -0.178 / -0.083 / -0.197 / -0.148 / -0.155 uA per % of duty (main's detector: -0.377
   at tt): the self-biased sampler halves it (attempt 4) and the blanks take 4 of every 16
   periods.

4. **Blank by dumping the pump's current** (try 3's split, whose cascodes' mismatch turned out
   to dominate sigma, see Sigma): during a blank the demux routes to a and b are off and two
   more nfets of the demux's size (XMdpa/XMdpb) take da and db to a node dump.
   - (a) dump = vdd: tt 50.60 / 50.48 / 50.36, ss_hot 50.87 / 50.02 / 49.95, ff_cold 49.81 /
     49.57 / 49.47, ss_cold 56.42 / 55.27 / 55.31. With a and b losing the pump's current for 4
     of every 16 periods (30 uA on average against the sources' 36 uA), their common mode rose
     to 1.24 V at tt (1.06 V before): the sources left saturation.
   - (b) dump an nfet diode (XMdpd, W 8 L 0.5) below vdd, and the sources at a third of the
     pump current instead of 0.45 (XMnl W 0.9 -> 0.66): the common mode back to 1.08 V at tt
     (1.04 to 1.15 V over a chopping period), da 0.81 V in a blank against 0.87 V between.
     tt 50.23 / 50.47 / 50.35, ss_hot 50.37 / 50.02 / 49.96, ss_cold 55.98 / 54.72 / 54.89: the
     blanks now cost -0.2 to +1.2 % (the common mode's step and da's step at each blank edge;
     not traced further). The other corners were not run.
   - (c) As (b), with what stays ahead of the chopper at four times the width (L kept 0.15):
     sampler and replica Wn 8 Wp 24 (nf 2), XMtg W 4.08 / 8.16, XMib1 Wn 5.6 Wp 16.8, keepers Wn
     1.68 Wp 4, buffers Wn 4 Wp 12: tt 49.96 / 50.86 / 50.76, ss_hot 51.07 / 50.19 / 50.30,
     ff_cold 49.99 / 50.49 / 50.40, ss_cold no zero (the pump's mean current moved 0.02 uA over
     3.4 % of duty: +0.426, +0.408 uA; the fit refused it), ff_hot 48.23 / 48.70 / 48.60, sf
     50.94 / 51.97 / 51.82, fs 49.02 / 49.79 / 49.71.

## Why the centre is not met

- What stays ahead of the chopper is the complement: a transmission gate against an inverter.
  Its skew moves with the corner far more than the chopped part does: from 1.02 / 1, 3 to
  1.02 / 1.4, 4.2 (try 3b) the three signed-off corners came within 0.85 % of each other (49.54 to 50.39 %), but
  ss_cold moved by +5.7 % against +2.5 % at tt, and sf / fs / ff_hot stay 1 to 2 % apart. At
  ss_cold (1.71 V, -40 C, slow) the transmission gate is nearly off at mid-rail (vdd minus both
  thresholds is a few hundred mV), so xa's delay rises steeply, and the pump's gain there is
  the lowest (-0.083 uA per %). Widening the inverter or narrowing the gate moves every corner
  and ss_cold most; no size of the two puts seven corners within ±0.3 %.
- The chopper itself costs little once the blank is at the demux: at 50 % input its whole-period
  figure is within 0.1 % of the phases' at six corners. P without mismatch is at most 0.07 %.

## Sigma

`python3 -m athalf.chopscreen --sigma -j 4` at tt: the screen's base line, then each MOSFET's
threshold moved by ±5 mV (athalf/dccsigma.py's gate source), the pump's mean current over the
whole chopping periods at 50 % input turned into an offset shift on the base line's slope, times
the kit's sigma(Vt) for the device's size (40 instances a size in one .op of tt_mm, seed 1),
root sum of squares. A device whose mismatch the chopping alternates shows only its residual.
The chop clock's devices (XMq...) are left out: they set when the swaps and blanks happen, not
the pattern between them (not measured). The 40-instance sigma(Vt) scatters from run to run
as the list of sizes changes (pfet W 16 L 4: 0.71, 0.84, 0.70 mV in the three runs; W 40 L
0.25: 1.99, 1.65, 2.10 mV; tool-notes: small samples scatter).

| run | sigma | largest terms (% of duty) |
|---|---|---|
| try 3b (demux-split blank, small complement) | 1.358 % | XMdmab 0.579, XMdmaa 0.573, XMib1n 0.416, XMdmba 0.396, XMdmbb 0.395, XMisn 0.324, XMrn 0.311, XMkbn 0.249, XMsa / XMsb 0.202 each, XMtgn 0.190, XMxa / XMxb / XMda 0.189 |
| try 4b (dump blank, small complement) | 0.896 % | XMib1n 0.411, XMisn 0.340, XMrn 0.318, XMkbn 0.250, XMsb / XMsa 0.205 / 0.204, XMtgn 0.194, XMbfap 0.140, XMkan 0.130, XMxb / XMdb / XMxa / XMda 0.129 |
| **try 4c (the file: dump blank, complement at four times the width)** | **0.703 %** | XMrn 0.235, XMisn 0.227, XMsb / XMsa 0.213 each, XMxb / XMdb / XMxa / XMda 0.212, XMib1n 0.139, XMisp 0.120, XMmxabn 0.101, XMrp 0.097, XMswb 0.082, XMmxban 0.079 |

- The chopping does what it was for: the pump switches' sensitivity 0.0019 / 0.0016 (3b) and
  0.0032 / 0.0026 (4b) % per mV against main's 0.0171 / 0.0165; NAND a 0.0015 (3b) against
  0.0132.
- In 3b the blank divided each switch's current between a and b by two of the demux's cascodes
  (W 3 L 0.3, 4.4 mV), 0.09 to 0.13 % of duty per mV: 62 % of the variance. The dump (4b)
  removed them (0.007 to 0.009 % per mV).
- In 4c the loads (XMsa/XMsb 0.213 each, the cross-coupled pair and diodes 0.212 each: 0.52 %
  together) are the floor: their sensitivity (0.31 and 0.10 % per mV) is 2.6 and 1.1 times
  main's, because the detector's gain is about a third of main's (-0.124 against -0.377 uA per
  % at tt): the self-biased sampler halves it (attempt 4) and the blanks take 4 periods in 16.
  The sampler and its replica (0.235, 0.227) come next: a mean-referenced sampler's threshold
  is the replica's, so both count.

## Closed loop (a first look)

`SIGNOFF_CORNER=C python3 -m athalf.bench dcc --row` (the corrector bench on the row's nine
inputs, schematic, no mismatch) on the file's candidate, netlists/dcc.spice and the other cells
as on main (XCd, the ripple filter and the loop unchanged), out_pct at 40 / 45 / 50 / 55 / 60 %:

| corner | 40 | 45 | 50 | 55 | 60 | duty_error_pct | settle_pct | duty_ripple_pct | dcc_current_ma |
|---|---|---|---|---|---|---|---|---|---|
| tt | 31.77 | 48.72 | 43.77 | 49.86 | 53.31 | 18.23 | 1.040 | 2.32 | 6.146 |
| ss_hot | 34.44 | 47.84 | 62.74 | 38.45 | 45.75 | 30.38 | 4.765 | 14.36 | 5.964 |
| ff_cold | 51.92 | 50.74 | 48.89 | 51.29 | 49.66 | 1.92 | 0.868 | 1.27 | 6.487 |

The loop has not settled at any of the three (settle_pct 0.87 to 4.8 % between the last two
windows; main's chain: 0.001 to 0.004 %), and the per-cycle duty swings 1.3 to 14 %. Not traced;
the candidates: the loop about three times slower than main's (a third of the detector's gain
with the same XCd), so the bench's schedule is too short; a and b starting near vdd from the
operating point (the screen starts them at 0.95 V; the bench does not); a limit cycle at the
chopping rate. The chain draws 6.0 to 6.5 mA against main's 3.9 mA (schematic): the replica
inverter at four times the width sits at its own threshold, and the chop clock runs at 2.4 GHz.

## What is next

- The complement must leave the unchopped part, or be chopped too: a complementary clock into
  the detector (attempt 3's conclusion), or a complement generator whose skew does not depend on
  a pass gate's conduction at mid-rail. The chopper, the dump blank and the screen can stay.
- The detector's gain: with a third of main's, the loads' mismatch sets a floor of about 0.5 %
  at tt. A sampler that does not follow the mean, or more pump current against the same loads,
  or shorter blanks (one period each), would raise it; each moves the centre.
- ss_cold: the candidate's pump current stops following the duty there (try 4c), and try 3b's
  centre there is 4.4 % above tt's; both go with the transmission gate at 1.71 V and -40 C.
- The blank's own cost in 4b / 4c (-0.9 to +0.9 % between the whole-period and the phases'
  figures) was not traced: the common mode's step and da's step at each blank edge are the
  first suspects (try 3's split blank cost at most 0.1 % at six corners, but its mismatch did).
- The closed loop: the loop's crossover with the lower detector gain (python3 -m athalf.bench
  dccloop), the bench's schedule against it, the start of a and b, and the ripple (pi/2) P
  (f_u / f_chop) |H(f_chop)| with P from seeded runs; then `python3 -m athalf.bench dcc --row`
  at the seven corners and `signoff sim signoff/athalf_dcc.toml dcc --corner tt --schematic
  --samples 0` (not run here).
- The chop clock's supply current and its devices' own mismatch are not measured.
- The detector's layout would be redrawn only once the row is in reach; LVS of dcc_detector
  fails on a tree with the patch applied until then.
- Row 6 stays unmet; this is the fifth recorded attempt.

Runs: from commit 1280e33 with the changes named here, 21 December 2026, schematic, one thread
a run.
