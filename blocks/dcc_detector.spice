* dcc_detector: the corrector's integrating duty detector (the specification, section Build
* order, "The corrector"; Investigation of High-Fidelity Clock Generation and Distribution
* for Microprocessor Applications, section III.B: a differential charge pump with cross-
* coupled PMOS loads, driven full-swing so that its current is constant while it measures,
* integrating onto a capacitor; its steady state is zero net charge, i.e. 50 % duty).
*
* Topology
*   Sampler and phase generator: XMis (inverter, the sampling threshold) -> x; x -> the
*   transmission gate XMtgn/XMtgp -> xa -> NAND(xa, en) -> ga (in phase with clk); x -> XMib1
*   -> xb -> NAND(xb, en) -> gb (in antiphase). The two final gates (XMian/XMien2a/XMiap/
*   XMienpa and XMibbn/XMien2b/XMibbp/XMienpb) are identical, so ga and gb have
*   the same edge shapes at the top, where the pump switches turn (their sources sit near
*   1 V); the transmission gate stands in for the delay of XMib1 and the weak cross-coupled
*   inverters XMka/XMkb align xa and xb. The transmission gate's width trims the residual
*   skew (see Measured).
*   Pump: tail XMtail (40 uA, mirrored from ib through XMib, XMpb, XMnb) steered by the
*   switches XMswa (gate ga) and XMswb (gate gb) into the outputs a and b.
*   Loads of a and b: long-L PMOS current sources XMsa/XMsb (18 uA each, 0.45 of the pump
*   current, mirrored from XMpl, which XMnl feeds from XMnb) carry most of the average
*   current, for matching; the cross-coupled PMOS pair XMxa/XMxb with the diode-connected
*   XMda/XMdb (equal sizes) carries the rest (about 4 uA) and sets the common mode of a and
*   b: the pair of one side and the diode of the other are the same function of (a, b), so
*   their differential conductance is nominally zero and the common-mode conductance is
*   that of four diodes.
*   Integrating capacitor across a and b: two cap_mim_m3_1 halves in anti-parallel, XCd1
*   (top plate a) and XCd2 (top plate b), so that a and b each carry one bottom plate's
*   parasitic to the substrate (a MIM's top plate comes first).
*   Ripple filter: XRfa/XRfb (res_high_po) and XCfa/XCfb (cap_mim_m3_1 to vss) with the trim
*   pair's gate capacitance: one RC, b -> errp and a -> errn.
*   en low (0 V): both NAND gates hold ga = gb = vdd, so both switches stay on and the pump
*   current splits evenly into a and b (no differential current, whatever the clock), and
*   the transmission gates XMtgn1/XMtgp1 (a to b) and XMtgn2/XMtgp2 (errp to errn) close:
*   errp = errn. The pump current keeps flowing, so the common mode of a and b stays where
*   it is in operation and enabling has no common-mode transient. en high (vdd): the NAND
*   gates pass xa and xb, the transmission gates open and the loop runs. enb comes from
*   XMien/XMiep. (A first cut kept the switches clocked with en low and relied on the
*   transmission gates alone: their resistance let part of the correction through, see
*   doc/failures/dcc-bypass-leak.md.)
*   Polarity: clk high pulls a (so errn) down, which raises the trim pair's current on
*   dcc_pair's outn; in netlists/dcc.spice this is negative feedback.
*
* Ports (order of doc/blocks.md)
*   vdd   supply 1.8 V +-5 %; about 0.2 mA at tt (pump, mirrors, sampler and generator)
*   vss   ground
*   clk   input: the driver's output clk_out, rail to rail, 2.4 GHz
*   errp  output to dcc_pair errp, CM about 1.0 to 1.15 V, differential tens of mV
*   errn  output to dcc_pair errn
*   ib    reference current in: gate and drain of the pfet_01v8 diode XMib; the bias block
*         sinks 20 uA (ib_det)
*   en    input, CMOS level: low holds errp = errn, high runs
*
* Sizes (doc/tables/*.md, typical corner, |VDS| 0.9 V)
*   XMsa/XMsb/XMpl pfet_01v8 W 16 L 4 (4 fingers of 4 um: nf 2 -> 4 for the drawn
*     common-centroid group, W and L kept) at 18 uA: 1.1 uA/um, doc/tables/gmid_pfet_01v8.md,
*     ID/W, gm/ID 5, L 4: 1.24 uA/um, so gm/ID about 5 (strong inversion) and W x L =
*     64 um2: sigma(Vt) = 5.856 mV um / 8 um = 0.73 mV per device; the duty error that their
*     mismatch makes is about (gm/ID) x 0.45 x sigma(Vt) x sqrt(2) / 2 = 0.12 % (sigma).
*     These are the devices whose mismatch turns directly into duty error, so they get the
*     area and the low gm/ID; a source needs only |VDS| of about 0.35 V (Vdsat) while a and b
*     sit about 0.75 V below vdd.
*   XMda/XMdb/XMxa/XMxb pfet_01v8 W 40 L 0.25 (4 fingers) at about 1 uA: 0.025 uA/um, below
*     gmid_pfet_01v8.md, ID/W, gm/ID 15, L 0.25: 0.635 uA/um (weak inversion, gm/ID about
*     16-18): they carry a tenth of the pump current so that their mismatch (sigma(Vt)
*     5.856 / sqrt(10) = 1.85 mV) weighs a tenth; L 0.25 keeps the diodes' VSG at about
*     0.75 V (the pfet_01v8 threshold rises steeply with L) so that a and b sit near 1.05 V.
*   XMtail, XMnb nfet_01v8 W 2 L 0.5 at 40 uA: 20 uA/um, between gmid_nfet_01v8.md, ID/W,
*     gm/ID 5, L 0.5: 31 and gm/ID 8: 13.4 uA/um. Small on purpose: the tail node is switched
*     between a and b every half period, so its capacitance C_t acts as a switched-capacitor
*     conductance C_t x 2.4 GHz across the integrator, which sets the loop's DC gain (the
*     first cut with W 16 L 2 had three times the slope of corrected duty against input
*     duty; see doc/failures/dcc-switched-tail.md).
*   XMnl nfet_01v8 W 0.9 L 0.5: 0.45 of XMnb, 18 uA into XMpl.
*   XMswa/XMswb nfet_01v8 W 0.84 L 0.15: switches in triode when on (gate at vdd, source near
*     a or b); small for the same reason as the tail.
*   XMis Wn 2 Wp 6: sampling inverter, Wp/Wn 3 for a threshold near vdd/2; input load on
*     clk_out about 12 fF. Two fingers each (nf 1 -> 2, W and L kept) so that x sits on the
*     middle strip, on the drawn phase generator's axis.
*   XMib1 Wn 1 Wp 3; NAND gates: NMOS W 2 in series (twice the inverter's 1 um for the same
*     pull-down), PMOS W 3 in parallel; XMka/XMkb Wn 0.42 Wp 1 (weak: they align the
*     edges without slowing them); XMtgn W 1.08 / XMtgp W 2.16, trimmed on the drawn
*     detector (see Layout). Before the layout they were W 0.92 / 1.84, chosen from closed-
*     loop runs at the three corners (widths 0.85, 0.92, 1.0 and 1.5 um tried; 0.92 centred
*     the corrected duty between ss_hot, which runs high, and ff_cold, which runs low).
*   XCd1/XCd2 cap_mim_m3_1 10.6 x 68.0 um each: with the kit's typical terms (2 fF/um2
*     and 0.19 fF/um on w - 0.025 um) 2 x 1471 fF = 2.94 pF across a and b, three times the
*     10.6 x 22.665 um halves before it (0.99 pF): the drawn loop's crossover at ss_cold,
*     the fastest of seven corners, came down so that the ripple filter's pole (XRfa/XRfb
*     L 2, below) stands ten times over it (see Loop, Ripple filter). First drawn as
*     two 10.96 x 10.96 um halves (0.495 pF, the former single 15.5 x 15.5 um's value):
*     with all four cells drawn, the corrector loop limit-cycled at ss_hot (corrected duty
*     swinging 30 to 70 % over about 9 periods at inputs 52.5 to 60 %, about 4 ns; the drawn
*     pair, comparator and driver raise the chain's duty gain: open loop 47.0 -> 56.7 % for
*     input 47.5 -> 50 % against 46.6 -> 50.9 % on the schematics). Twice the capacitance
*     halves the loop's gain: in that run (signoff sim signoff/athalf_dcc.toml dcc --corner
*     C --samples 0) the corrected duty at 42.5 to 60 % lay within 50.82 to 50.96 % at
*     ss_hot, 49.58 to 49.90 % at tt and 49.25 to 49.73 % at ff_cold, ripple 0.01 to 0.02 %
*     at tt and ff_cold; at ss_hot the 40 % point still swung (57.1 %, ripple 14 %).
*     10.6 x 45.33 um (twice 22.665) with L 4 was drawn first in this redraw and gave a
*     ratio of 4.48 at ss_cold (python3 -m athalf.bench dccloop on the extracted cells;
*     doc/dcc-filter-redraw.md).
*   XRfa/XRfb res_high_po W 0.69 L 2: about 1.5 kOhm (325 Ohm/sq x 2.25 / 0.69 + head) at tt,
*     as drawn; L 8 (about 4.3 kOhm) before. On the extracted cells, with L 8 the filter's
*     pole was 3.44 times the loop's crossover at ss_hot (make dcc-loop at 08c6a4c), L 4
*     with XCd 10.6 x 45.33 um gave 4.48 at ss_cold, and L 2 with XCd 10.6 x 68.0 gives
*     10.57 (ss_cold) or more at seven corners (make dcc-loop at 4609081; see Loop).
*   XCfa/XCfb cap_mim_m3_1 4.3 x 4.3 um: 40 fF, plus dcc_pair's trim gate (24.8 fF, op at tt)
*     and about 7 fF of wire and transmission gate: about 72 fF a side.
*   Transmission gates XMtgn1 W 2 / XMtgp1 W 4, XMtgn2 W 1 / XMtgp2 W 2; XMien/XMiep minimum.
*   XMdum1-XMdum4 pfet_01v8 W 4 L 4: the L 4 rows' end dummies, every terminal on vdd.
*
* Loop (equations with the numbers measured at tt; the runs are named in Measured)
*   Detector gain: d(a - b)/dt = 2 I_pump (D - D0) / C_eff; measured 0.64 mV/ns per % of
*     duty (I_pump = 40 uA, so C_eff = 2 x 40 uA x 0.01 / 0.64 mV/ns = 1.25 pF: XCd plus the
*     gate and junction capacitance of the eight load devices). Measured with XCd at
*     0.495 pF, as are the loop's figures below; with 0.99 pF, C_eff is about 1.75 pF and
*     the loop about 1.4 times slower (the model's block parameters measure it at each
*     corner: athalf/blockparams.py, part dcc). With 2.94 pF (this file) the drawn loop's
*     time constant at tt is 13.5 to 14.3 ns against 4.4 to 4.8 ns with 0.99 pF and L 8
*     (make dcc-loop on the extracted cells, doc/dcc-loop.md at 4609081 and 08c6a4c).
*   Pair's duty shift: k = dD/d(errp - errn), about 0.25 % per mV (250 %/V, small-signal, from
*     the loop time constant below; large-signal 12 % of correction for 31 mV, 0.39 % per mV,
*     at 50 % input at tt).
*   Loop: a first-order loop in duty, omega_u = G_det x k = 0.64e6 V/s/% x 250 %/V =
*     1.6e8 rad/s, f_u about 25 MHz; measured time constant 5.6 to 6.8 ns at tt (f_u 23 to
*     28 MHz), 3.0 to 3.5 ns at ff_cold (46 to 53 MHz), 9 ns at ss_hot (18 MHz).
*   Ripple filter pole and loop crossover (python3 -m athalf.bench dccloop: the pole from an
*     .ac of v(errn)/v(a) and v(errp)/v(b) at the chain's operating point with the trim
*     pair's gates as the real load, the lower side; the crossover 1/(2 pi tau) from the
*     closed loop's step response, input 40 -> 41, 50 -> 51 and 59 -> 60 %, the highest).
*     On the extracted cells, `make dcc-loop` (doc/dcc-loop.md), pole MHz / crossover MHz /
*     ratio:
*       corner    L 2, XCd 10.6 x 68.0 (this file, 4609081)   L 8, XCd 10.6 x 22.665 (08c6a4c)
*       tt        1321.5 /  11.78 / 112.16                   455.0 / 36.38 / 12.51
*       ss_hot     893.2 /  26.73 /  33.41                   302.4 / 87.90 /  3.44
*       ff_cold   1737.1 /  11.22 / 154.80                   603.9 / 33.51 / 18.02
*       ss_cold   1157.0 / 109.47 /  10.57                   402.2 / step rings, no fit
*       ff_hot    1104.0 /  16.52 /  66.82                   376.6 / 51.52 /  7.31
*       sf        1283.2 /  13.26 /  96.80                   442.4 / 41.25 / 10.73
*       fs        1355.1 /  11.56 / 117.19                   469.1 / 35.71 / 13.14
*     ss_cold (ss, 1.71 V, -40 C, res/cap high) sets the size: there a 1 % step of the input
*     duty moves the drawn chain's output duty by about 15 % at once (46.5 -> 61.8 %, against
*     49.5 -> 51.2 % at tt; the step run's clk_out), so the loop there is about nine times
*     as fast as at tt. The other tries are in doc/dcc-filter-redraw.md. On the schematic
*     (from ddb5579, blocks/*.spice with XCd 10.6 x 22.665) L 8 gave 9.2 (ff_hot) to 27.5 and
*     L 4 16.7 to 49.5; at L 2.5 the corrected duty swung 3.5 % cycle to cycle at fs
*     (settle_pct 5.5 %) where L 8 and L 4 gave 0.024 % (see doc/failures/
*     dcc-mismatch-attempt-4.md). The schematic has not been run with this file's sizes.
*   DC gain: finite; the switched tail capacitance (above) and the loads' residual
*     conductance make the corrected duty move by about 0.02 to 0.03 % per % of input duty.
*
* Mismatch (measured; the kit's mismatch term divides by sqrt(l*w*mult) and its devices do
*   not pass mult to the model, so mult=1e8 on an instance turns off only that device's
*   mismatch): detector alone, 50 % clock with 30 ps edges, tt, seeds 4 / 5 / 6, keeping the
*   mismatch of one group only, the offset moved by +0.47 / -0.78 / +1.20 % (XMswa/XMswb),
*   +0.62 / -0.48 / +0.64 % (phase generator), at most 0.19 % (XMsa/XMsb/XMpl, the
*   cross-coupled pair and diodes, the tail and mirrors) and 0 (resistors, capacitors), against
*   +1.16 / -1.51 / +1.48 % with every device. The switches turn when their gate passes about
*   1.55 V, where the NAND outputs approach vdd slowly; a larger switch (W 3.36 L 0.3) loads
*   those edges and did not help. This is why row 6 is not met with mismatch; see
*   doc/failures/dcc-mismatch-attempt-2.md. Chopping this detector (generator input and
*   switch drains swapped at clk / 16, changeover blanked) cut the mismatch shift at tt to
*   0.13 to 0.47 % (open loop), but the inverter that makes the clock's complement and the
*   sampler stay ahead of the chopper and gave 52.1 to 52.2 % at ss_hot in the chain, and the
*   generator's per-phase offset became a 1.2 to 7 % peak-to-peak duty ripple: not adopted,
*   see doc/failures/dcc-mismatch-attempt-3.md.
*
* Sigma (python3 -m athalf.dccsigma at tt, schematic, this file: each MOSFET's open-loop
*   sensitivity times the kit's sigma(Vt) for its size from 40 instances): 0.678 % of duty;
*   XMswa/XMswb 55 % of the variance, XMkbn 11 %, XMisn 7 %, XMian 7 %, XMsa/XMsb 3.4 %
*   (doc/failures/dcc-mismatch-attempt-4.md).
*
* Layout (layout/dcc.py, cell dcc_detector, written to build/gds/dcc_detector.gds)
*   Drawn with XRfa/XRfb L 2 and XCd1/XCd2 10.6 x 68.0 um, as this file (L 8 and
*   10.6 x 22.665 um before). The resistors' upper heads sit where L 4 ones' would, so XCf
*   and XCd sit 4 um lower than at L 8; the taller XCd took the ring's top about 50 um
*   from XMtgn1/XMtgn2 (10 um before; the cell 110.2 um tall against 68.9), so a p+ tap
*   strip (vss) crosses the cell just over them, under XCd (LU.2). The duty row, the
*   bench's settling and cost on this drawing against the one before: doc/dcc-filter-redraw.md
*   (the duty figures below are from earlier drawings, as each says).
*   One axis of symmetry, the a side on the left and the b side on the right; bottom to top:
*   - the phase generator's pfets (n-well, vdd tap strip) and nfets (vss tap strip) in
*     mirrored columns across one channel of met1 tracks: the sampler on the axis, then
*     XMtgn/XMtgp (left) against XMib1 (right), the keepers, the NAND gates (ga left, gb
*     right); x reaches the gate's input strip and the inverter's gate at mirrored points;
*     xa and xb each run between two quiet tracks (en or a vss shield), away from x;
*     XMien/XMiep at the left end, XMib/XMpb at the right end of the pfet row;
*   - XMnb and XMtail in one diffusion (nb | vss | tail, tail on the axis), XMnl beside;
*     nb's bar symmetric about the axis, 0.6 um below the switches' gate bars;
*   - the pump switches XMswa / XMswb mirrored, their tail strips joined on the axis, ga and
*     gb brought to their gates over mirrored paths;
*   - the L 4 group, two rows of one diffusion each: [dummy A A P P B B dummy] over
*     [dummy B B P P A A dummy] (A XMsa, B XMsb, P XMpl; common centroid; the dummies are
*     XMdum1-4), gates joined between the rows;
*   - on the axis the cross-coupled group, two rows of one diffusion each: [XMda XMxa XMxb
*     XMdb] over [XMdb XMxb XMxa XMda], two fingers each (common centroid; the mirror image
*     of each row exchanges a and b); above it XMtgp1/XMtgp2, then XMtgn1/XMtgn2;
*   - beside the cross-coupled group, mirror images: XRfa, XCfa and XCd2 on the left, XRfb,
*     XCfb and XCd1 on the right; each half of the floating capacitor has its bottom plate
*     on its own side's net and its top plate on the other's.
*   a and b rise on met3 at x = -0.785 / +0.785 um from the switches to the bypass gates.
*   A p+ guard ring (vss) around the cell, and a p+ tap strip (vss) across it over
*   XMtgn1/XMtgn2; vdd taps are strips in each n-well.
*   The Ccw_* wire estimates are gone: the extraction gives the wiring.
*   signoff run signoff/athalf_dcc.toml --only drc,lvs,pex: DRC zero (KLayout and
*   Magic), LVS match: at 4609081 (L 2, XCd 10.6 x 68.0 um; netgen 51 devices and 20 nets
*   a side) area 4079 um2, wiring 413.8 fF; with 10.6 x 22.665 um and L 8 (48 devices and
*   7 ports), area 2549 um2, wiring 303.8 fF; as first drawn with 10.96 x 10.96 um halves, 2236 um2 and
*   275.5 fF, per net a 59.6 / b 59.9, xa 9.1 / xb 8.5, ga 5.3 / gb 5.4, x 6.3 fF (the
*   figures below, to the mismatch samples, are from that drawing).
*   Duty (signoff sim signoff/athalf.toml dcc --corner C --samples 0: the extracted detector
*   with the other corrector cells as schematics; "schematic" is this file before the layout,
*   with its wire estimates and XMtgn 0.92, run the same way), duty_error_pct at tt / ss_hot /
*   ff_cold:
*     schematic                    0.705 / 0.719 / 0.856 (49.53 / 50.53 / 49.50 % at 50 % in)
*     drawn, XMtgn/XMtgp 0.92/1.84 1.516 at tt (48.66 % at 50 % input)
*     drawn, 1.0/2.0               1.015 at tt
*     drawn, 1.06/2.12             0.624 / 0.848 / 1.078
*     drawn, 1.1/2.2               0.379 / 1.029 / 0.904
*     drawn, 1.08/2.16 (kept)      0.502 / 0.938 / 0.991 (49.68 / 50.84 / 49.28 %)
*   The drawn x, xa and xb carry 6 to 9 fF of wiring (1 to 2 fF estimated before); widening
*   the gate raised the corrected duty by about 6 % per um at tt; 1.08 balances ss_hot
*   against ff_cold.
*   The drawn corner spread (ss_hot minus ff_cold at 50 % input) is 1.57 % against 1.03 %;
*   the input range corrected to 50 +-1 % (range_low/high_pct) is 35.0-70.0 / 37.5-65.0 /
*   40.0-70.0 % drawn against 35.0-70.0 / 35.0-70.0 / 37.5-70.0 % on the schematic.
*   With mismatch (signoff sim signoff/athalf.toml dcc --corner C, six samples; compared as
*   sets, not pairwise: the extraction has one device per finger, and a seed's results
*   differ between the two):
*     tt       drawn 0.164 1.316 1.626 1.361 0.972 1.295; schematic 0.643 0.779 0.611 0.326
*              0.557 1.896
*     ss_hot   drawn 0.976 2.208 0.252 0.490 0.304 0.184; schematic 1.380 0.233 1.741 1.246
*              1.349 1.026
*     ff_cold  drawn 0.582 0.787 1.752 1.467 1.204 1.710; schematic 0.573 0.606 0.472 0.623
*              0.527 1.677
*   worst 2.208 %, 9 of 18 over 1 % (schematic: worst 1.896 %, 7 of 18): row 6 stays unmet.
*
* Measured: netlists/dcc.spice's header (python3 -m athalf.bench dcc).
.subckt dcc_detector vdd vss clk errp errn ib en
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMpb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtail tail nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl pl nb vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.5 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
XMpl pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
XMsa a pl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
XMsb b pl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
XMdum1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdum2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdum3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdum4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMda a a vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMxa a b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMdb b b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMxb b a vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMswa a ga tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMswb b gb tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMisn x clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.87 ps=3.87
XMisp x clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMtgn x vdd xa vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 nf=1 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
XMtgp x vss xa vdd sky130_fd_pr__pfet_01v8 w=2.16 l=0.15 nf=1 ad=0.6264 as=0.6264 pd=4.9 ps=4.9
XMib1n xb x vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMib1p xb x vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMkan xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkap xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkbn xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkbp xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMian ga xa na vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMien2a na en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMiap ga xa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMienpa ga en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMibbn gb xb nb2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMien2b nb2 en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMibbp gb xb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMienpb gb en vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMien enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMtgn1 a enb b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMtgp1 a en b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtgn2 errp enb errn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMtgp2 errp en errn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCd1 a b sky130_fd_pr__cap_mim_m3_1 w=10.6 l=68.0
XCd2 b a sky130_fd_pr__cap_mim_m3_1 w=10.6 l=68.0
XRfa a errn vss sky130_fd_pr__res_high_po w=0.69 l=2.0
XRfb b errp vss sky130_fd_pr__res_high_po w=0.69 l=2.0
XCfa errn vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCfb errp vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
.ends dcc_detector
