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
*   XM1/XM2 nfet_01v8_lvt W 40 L 0.15 (4 fingers of 10 um) at 200 uA: 5 uA/um, between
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
* Layout (layout/dcc.py, cell dcc_pair; build/gds/dcc_pair.gds), mirror-symmetric about a
* vertical axis, from the bottom up, inside a p+ guard ring to vss:
*   tail row    XMt3 half, XMt1, XMt2, XMt3 half (nfet_01v8, 10 um fingers); nb on one m2
*               strap over the gate straps below the row
*   XRs         across the axis under the s straps: left head on s1, right head on s2
*   pair row    XM1 XM2 XM2 XM1 (ABBA, common centroid along the row), then the inp, inn,
*               outn, outp straps (m2)
*   trim row    XM3 XM4 XM4 XM3 (ABBA), the loads XRLn (left) and XRLp (right) beside it as
*               mirror images; then the errp, errn, st straps; st also on m3 up both sides
*               from the two XMt3 halves
*   pfet row    XMib, XMpb in an n-well with an n+ tap strip to vdd; XMnb beside it
* Each unit is one diffusion of 2 fingers whose middle strip is shared: the pair's sources
* s1/s2, the trim pair's drains and the tails' drains are middle strips. Each differential
* strap runs the same length as its partner. A strip's m1 covers 55 % of the finger, on the
* side where the strip leaves (li alone over the rest), so that drain and source m1 face
* each other over 10 % of the finger only. Dummies: a poly finger with no diffusion at each
* end of every row (tied to vss; to vdd in the pfet row), at the pitch of the next unit: no
* dummy transistor, so none in this netlist.
* Fingers, for simulation cost (each finger is one extracted device): XM1-XM4 nf 4 (8
* before), XMt1/XMt2 nf 2 (5 before), XMt3 nf 4 (10 before), W and L kept; ad = as =
* 0.29 (W/nf) (nf+1)/2, pd = ps = (W/nf + 0.29)(nf+1). The extraction has 29 MOS fingers
* and 3 resistors (57 fingers before). No wire-load estimates (Ccw_*): the extraction
* carries the wiring.
*
* Measured: see the loop figures and the duty sweep in netlists/dcc.spice's header
* (python3 -m athalf.bench dcc).
* Layout figures (signoff run signoff/athalf_dcc.toml --only drc,lvs,pex, 2026-12-19): DRC no
* violation (KLayout and Magic), LVS 13 devices and 9 ports match, dcc_pair.area_um2 = 790.71,
* dcc_pair.wiring_fF = 82.13 (summed per net from its capacitors: s1 9.04 fF, s2 8.82 fF,
* outn 16.29 fF, outp 15.57 fF).
* The corrector bench with this extraction and the other blocks' schematics (signoff sim
* signoff/athalf.toml dcc --corner tt, 2026-12-19): dcc.duty_error_pct 1.018, 1.611, 2.790,
* 1.826, 1.083, 1.147 % (samples 1 to 6), against 0.649, 0.757, 0.612, 0.317, 0.559, 1.866 %
* for the schematics (--schematic). Without mismatch (python3 -m athalf.bench dcc, the
* schematics with their wire-load estimates as before against this extraction): tt 0.705 /
* 0.638 %, ss_hot 0.719 / 0.733 %, ff_cold 0.856 / 0.758 %. The samples move with the
* instances, not with the wiring: the extraction without its capacitors gave 1.621, 2.749,
* 1.843 % for samples 2 to 4 (1.611, 2.790, 1.826 % with them), and the schematics with 19
* inert devices added to dcc_pair (as many instances as the extraction) gave 1.177, 0.385,
* 1.739 % for samples 1, 3, 4 (0.649, 0.612, 0.317 % without): six samples do not compare a
* drawing with its schematic.
.subckt dcc_pair vdd vss inp inn outp outn errp errn ib
XMib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMpb nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1 s1 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XMt2 s2 nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.87 ps=30.87
XM1 outn inp s1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XM2 outp inn s2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XRs s1 s2 vss sky130_fd_pr__res_high_po w=1 l=3.76
XRLp vdd outp vss sky130_fd_pr__res_high_po w=1 l=2.68
XRLn vdd outn vss sky130_fd_pr__res_high_po w=1 l=2.68
XM3 outp errp st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XM4 outn errn st vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
XMt3 st nb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
.ends dcc_pair
