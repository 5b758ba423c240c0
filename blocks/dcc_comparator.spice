* dcc_comparator: restores the corrector pair's differential output to a rail-to-rail clock.
*
* Topology
*   NMOS pair XM1/XM2 with the PMOS mirror XM3 (diode, on d1)/XM4, tail XMt (400 uA mirrored
*   from ib through XMib, XMpb, XMnb): a differential-to-single-ended amplifier whose output
*   o1 swings from about 0.4 V to vdd at 2.4 GHz; then two inverters (XMi1, XMi2) square it.
*   out follows inp - inn (out high while inp is above inn).
*   Its duty distortion (the mirror pole delays o1's rise against its fall, and o1's swing
*   is not centred on the inverter's threshold) is measured, not removed here: the
*   comparator is inside the corrector loop, whose detector reads the driver's output, so
*   the loop takes it out; it costs part of the correction range (the raw duty of the chain
*   at 50 % input is about 37.5 % at tt, see netlists/dcc.spice).
*
* Ports (order of doc/blocks.md)
*   vdd      supply 1.8 V +-5 %; about 0.5 mA at tt (400 uA tail, 20 uA reference, inverters)
*   vss      ground
*   inp,inn  inputs from dcc_pair (outn, outp in netlists/dcc.spice): CM about 1.1 to 1.35 V,
*            swing up to about +-0.5 V differential
*   out      rail-to-rail output to dcc_driver
*   ib       reference current in: gate and drain of the pfet_01v8 diode XMib; the bias block
*            sinks 20 uA (ib_cmp)
*
* Sizes (doc/tables/*.md, typical corner, |VDS| 0.9 V)
*   XM1/XM2 nfet_01v8 W 10 L 0.15 at 200 uA at balance: 20 uA/um, between
*     doc/tables/gmid_nfet_01v8.md, ID/W, gm/ID 10, L 0.15: 25.1 and gm/ID 12: 15.7 uA/um, so
*     gm/ID about 11: about 2.2 mS each, enough to switch fully on +-0.2 V.
*   XM3/XM4 pfet_01v8 W 6 L 0.15 at 200 uA: 33 uA/um, above gmid_pfet_01v8.md, ID/W,
*     gm/ID 5, L 0.15: 22.5 uA/um (gm/ID about 4, |VGS| above that row's 1.034 V): a
*     low-impedance mirror node (1/gm about 1.25 kOhm).
*   XMt nfet_01v8 W 40 L 0.5 at 400 uA, XMnb W 2 L 0.5 at 20 uA: 10 uA/um, as in dcc_pair
*     (a ratio of 20).
*   Why 400 uA (the tail was W 20, 200 uA, until all four cells were simulated extracted):
*     with the drawn pair's slower outputs (about 16 fF of wiring on each) and this cell's
*     own extracted wiring on o1 (4.7 fF) and d1 (7.2 fF), the first stage was too slow at
*     ss_hot: the chain's open-loop duty there was 8.2 / 47.0 / 56.7 % for 45 / 47.5 / 50 %
*     input, and the corrected clock swallowed pulses (corrected 24.7 % at 40 % input,
*     per-cycle ripple 62.8 %: a limit cycle). With the driver schematic, this cell's
*     extraction failed alike, and deleting o1's extracted wiring capacitors (and no
*     other net's) from its netlist cured it: o1's load against the stage's current is
*     the cause. 300 uA (W 30) still left settle_pct 0.177 % and a ripple of 0.143 % at
*     40 % input at ss_hot; 400 uA gives the figures below. Cost:
*     0.2 mA more on vdd (the chain 4.52 mA at tt, drawn, against 4.30 mA).
*   XMib/XMpb pfet_01v8 W 8 L 0.25 at 20 uA, as in dcc_pair.
*   XMi1 Wn 1.5 Wp 4, XMi2 Wn 3 Wp 8 (L 0.15): Wp/Wn about 2.7, between the Wp/Wn = 2 of
*     doc/tables/delay_inverter.md (tpLH 43.9 ps against tpHL 40.0 ps, Wn 1 um, 10 fF: the
*     PMOS side is slower) and equal rise and fall; XMi2 drives dcc_driver's 11 um first
*     stage (about 17 fF): a fan-out of about 2.
*
* Fingers and dummies (drawn in layout/dcc.py, cell dcc_comparator): XMt in 8 fingers of
*   5 um (the pair's height; the fewest at that height, for simulation cost: each finger is
*   one BSIM4 device in the extraction). XMd1, XMd2 (nfet) and XMd3, XMd4 (pfet) are the drawn
*   end dummies of the pair's and the mirror's diffusions: each shares its row's outer d1
*   strip, gate and far strip tied to the rail, so they are off and load d1 only (LVS sees
*   them: one terminal is d1). ad/as/pd/ps follow the strips as drawn (0.29 um long):
*   ad = as = (nf+1)/2 x (W/nf) x 0.29, pd = ps = (nf+1)/2 x 2 x (W/nf + 0.29).
*
* Layout: nfets in one row on the p+ guard ring's bottom side (XMnb, XMt, the pair, the
*   inverters' nfets), pfets in the n-well under its n+ tap strip (XMib/XMpb, the mirror,
*   the inverters' pfets), straps facing each other across one channel.
*   Pair: one diffusion of six fingers, XMd1 XM1 XM2 XM2 XM1 XMd2 (common centroid on one
*   axis), strips vss d1 t o1 t d1 vss. Mirror: straight above it, same strip positions,
*   XMd3 XM3 XM4 XM4 XM3 XMd4, strips vdd d1 vdd o1 vdd d1 vdd. d1: the pair's two d1
*   strips run up on m1 into the mirror's gate strap (the diode), which the mirror's two d1
*   strips reach from above; o1: the middle strip of both rows, one m2 link on the axis,
*   one m2 run right to XMi1's gate. Both are one channel long and mirror-symmetric about
*   the axis; o1 carries one drain strip in each row, d1 two and the dummies.
*   Inputs: inn's strap (inner fingers) below the pair, inp's strap 0.21 um beyond it.
*   t: the pair's two t strips and the tail's drains on one m2 bar. XMib/XMpb: one
*   diffusion XMib XMpb XMpb XMib (strips ib vdd nb vdd ib), one gate strap (ib).
*   p+ ring (vss) around the cell, one ground.
* Wire loads: the Ccw_* estimates are removed; the extraction gives the wiring now.
*   `signoff run signoff/athalf_dcc.toml --only drc,lvs,pex -v` (DRC zero in KLayout
*   and Magic, LVS match): area 261.55 um2, extracted wiring 47.765 fF (d1 7.2, o1 4.7,
*   t 10.9, o2 3.6, inp 1.2, inn 0.7 fF, each net's coupling to all others; inp's strap is
*   the longer one, 0.5 fF more than inn's, mostly to vss; t's m2 bar now spans the eight
*   tail fingers).
* Measured, all four corrector cells extracted, no mismatch:
*   `signoff sim signoff/athalf_dcc.toml dcc --corner C --samples 0 --out build/signoff/a2_C`
*   (corrected duty out_pct_40 .. out_pct_60 %, duty_error_pct, settle_pct, duty_ripple_pct)
*     ss_hot   50.767 50.796 50.818 50.838 50.859 50.880 50.904 50.928 50.953
*              error 0.953, settle 0.0204, ripple 0.045, chain 4.32 mA
*     tt       49.572 49.614 49.659 49.708 49.758 49.809 49.860 49.910 49.960
*              error 0.428, settle 0.0001, ripple 0.009, chain 4.52 mA
*     ff_cold  49.322 49.379 49.443 49.510 49.580 49.652 49.726 49.801 49.874
*              error 0.678, settle 0.0016, ripple 0.018, chain 4.80 mA
*   with mismatch at ss_hot (the same command, --samples 6 -j 3, out build/signoff/mm_ss_hot):
*     duty_error_pct 1.095 2.429 0.675 0.393 1.081 0.875 (samples 1 to 6, 3 outside 1 %;
*     row 6 failed on the schematics too, netlists/dcc.spice); settle_pct up to 0.168 and
*     duty_ripple_pct up to 0.230 % (sample 6 at 40 % input: a damped duty oscillation of
*     about 5 ns period, not yet died out at the end of the run); at tt 0.717 1.298 0.643
*     1.550 2.495 0.665 (settle up to 0.0027, ripple up to 0.013 %); at ff_cold 0.661 0.891
*     0.844 1.587 2.398 0.962 (settle up to 0.0103, ripple up to 0.020 %).
*   with XMt W 20 (200 uA) the same runs gave at ss_hot 24.660 25.773 66.311 50.811 50.875
*   47.398 50.766 54.151 56.984 (error 25.340, settle 48.6, ripple 62.8); at tt error
*   0.460, settle 0.0020, ripple 0.007; at ff_cold error 0.797, settle 0.0011, ripple 0.013.
.subckt dcc_comparator vdd vss inp inn out ib
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMpb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt t nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
XM1 d1 inp t vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XM2 o1 inn t vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XM4 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87
XMd1 d1 vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd2 d1 vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMd3 d1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMd4 d1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi1n o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi1p o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMi2n out o2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi2p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
.ends dcc_comparator
