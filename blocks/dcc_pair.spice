* dcc_pair: the corrector's resistor-loaded differential pair with the trim pair that
* moves its crossing point (the specification, section Build order, "The corrector";
* Investigation of High-Fidelity Clock Generation and Distribution for Microprocessor
* Applications, sections II.C and III.B: a steady current imbalance in the loads of the
* output stage moves the DC level of the outputs, and so the crossing point and the duty).
*
* Topology
*   Input pair XM1/XM2 (nfet_01v8_lvt), gates DC-coupled to the tank, each source on its own
*   NMOS tail (XMt1, XMt2, 200 uA each) with the degeneration resistor XRs between the two
*   sources: the pair stays linear for a differential input of about +-Itail (XRs + 2/gm)
*   = +-200 uA x (1.5 k + 0.4 k), about +-0.4 V, so the output still has slope where the
*   input sits at its DC offset (the crossing must be moved to where the input's sine
*   crosses zero, i.e. to an input of Vos: up to 0.31 x 2 x 0.66 V = 0.41 V for 40/60 %).
*   No DC current flows in XRs at balance, so it costs no headroom.
*   Loads XRLp/XRLn (res_high_po, about 1.25 kOhm) to vdd.
*   Trim pair XM3/XM4 (nfet_01v8_lvt), gates errp/errn from the detector, drains on
*   outp/outn, tail XMt3 (400 uA): it injects a differential current of up to +-400 uA into
*   the loads, i.e. an offset of up to +-0.5 V at the output, more than the input pair's
*   +-0.4 V equivalent, so the pair's range, not the trim's, ends the correction.
*   Bias: XMib (diode at ib) -> XMpb -> XMnb (NMOS diode, 20 uA) -> tails at ratio 10, 10, 20.
*
* Ports (order of doc/blocks.md)
*   vdd      supply 1.8 V +-5 %; the block draws about 0.84 mA (2 x 200 uA + 400 uA + 2 x 20 uA)
*   vss      ground
*   inp,inn  inputs from the tank (outp/outn of vco), DC-coupled: CM 0.97 to 1.10 V,
*            0.63 to 0.68 V single-ended peak (blocks/vco.spice header, its measured table)
*   outp     output: follows inp - inn; CM about vdd - 1.25 k x 400 uA = 1.30 V at tt,
*   outn     swing up to about +-0.5 V differential; loaded by dcc_comparator's input pair
*   errp     trim input: errp above errn pulls outp down (more of XMt3's current in XM3)
*   errn     (detector outputs, CM about 1.0 to 1.15 V)
*   ib       reference current in: the gate and drain of the pfet_01v8 diode XMib; the bias
*            block sinks 20 uA (+-30 % over corners) from it (ib_dcc)
*
* Sizes (table entries: doc/tables/*.md, typical corner, |VDS| 0.9 V)
*   XM1/XM2 nfet_01v8_lvt W 40 L 0.15 (8 fingers) at 200 uA: 5 uA/um, between
*     doc/tables/gmid_nfet_01v8_lvt.md, ID/W, gm/ID 18, L 0.15: 6.06 uA/um and gm/ID 20:
*     2.87 uA/um, so gm/ID about 18.5, gm about 3.7 mS: 2/gm = 0.54 k is small beside XRs, so
*     the pair's gain is set by resistors (2 RL / (Rs + 2/gm) about 1.2). Low VGS (lvt, low
*     current density) keeps the sources at about 0.3 V with the tank CM at 0.97 V (ss_hot),
*     which leaves the tails saturated. L 0.15 for speed; W x L = 6 um2 per device: offset
*     sigma about 3.356 mV um / sqrt(6 um2) x sqrt(2) = 1.9 mV, which the loop removes (the
*     pair is inside the loop, before the integrator).
*   XMt1/XMt2 nfet_01v8 W 20 L 0.5 at 200 uA: 10 uA/um, between gmid_nfet_01v8.md, ID/W,
*     gm/ID 8, L 0.5: 13.4 and gm/ID 10, L 0.5: 8.43 uA/um (gm/ID about 9), Vdsat about
*     0.2 V (gmid_nfet_01v8.md, Vdsat, gm/ID 10, L 0.5, about 0.17 V).
*   XMt3 nfet_01v8 W 40 L 0.5 at 400 uA: the same density as XMt1.
*   XM3/XM4 nfet_01v8_lvt W 40 L 0.15 at 200 uA each (balanced): gm/ID about 18.5 as XM1, so
*     that a few tens of mV of errp - errn move the crossing: the pair's duty shift is about
*     0.25 % per mV at tt, small-signal (250 %/V; netlists/dcc.spice's loop). Gate
*     capacitance 24.8 fF (operating point, tt): part of the detector's ripple filter
*     capacitance.
*   XRs res_high_po W 1 L 3.76: 325 Ohm/sq x (L + 0.247) / W + the head, about 1.6 kOhm (tt);
*     XRLp/XRLn W 1 L 2.68: about 1.25 kOhm. The load pole, 1.25 k x about 40 fF (the
*     comparator's input, the two drains and wire), is at about 3 GHz.
*   XMib/XMpb pfet_01v8 W 8 L 0.25 at 20 uA: 2.5 uA/um, gm/ID about 11.5 (gmid_pfet_01v8.md,
*     ID/W, gm/ID 10, L 0.25: 3.84 and gm/ID 12: 2.17 uA/um): ib sits near vdd - 1.0 V.
*   XMnb nfet_01v8 W 2 L 0.5 at 20 uA: 10 uA/um, the tails' density (mirror ratios 10, 10, 20).
*
* Measured: see the loop figures and the duty sweep in netlists/dcc.spice's header
* (python3 -m athalf.bench dcc).
.subckt dcc_pair vdd vss inp inn outp outn errp errn ib
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMpb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XMt2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
XM2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
XRs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=3.76
XRLp vdd outp vss sky130_fd_pr__res_high_po w=1 l=2.68
XRLn vdd outn vss sky130_fd_pr__res_high_po w=1 l=2.68
XM3 outp errp st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
XM4 outn errn st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=6.525 as=6.525 pd=47.61 ps=47.61
XMt3 st nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=6.38 as=6.38 pd=47.19 ps=47.19
Ccw_ib ib vss 1.5f  ; about 15 um of metal 1 from the port to the diode, 0.1 fF/um
Ccw_nb nb vss 3f  ; about 30 um of metal 1 along the three NMOS tails, 0.1 fF/um
Ccw_s1 s1 vss 3f  ; about 25 um of metal 1 between tail, input source and Rs, 0.1 fF/um, plus via stacks
Ccw_s2 s2 vss 3f  ; as s1
Ccw_st st vss 3f  ; about 30 um of metal 1 joining the trim pair sources and its tail
Ccw_outp outp vss 5f  ; about 40 um of metal 1/2 joining load, input drain and trim drain, 0.12 fF/um
Ccw_outn outn vss 5f  ; as outp
.ends dcc_pair
