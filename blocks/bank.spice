* bank: 4-bit binary-weighted switched MIM capacitor bank of the oscillator's tank
*
* Topology, one bit k (weight 2^k; k = 0..3), differential:
*
*   outp --- XCPk (2^k units) --- ak --- XSWk (nfet, gate bk) --- ck --- XCNk (2^k units) --- outn
*                                  |                               |
*                                 XRAk (38 kohm)                  XRCk (38 kohm)
*                                  |                               |
*                                  +------------- bbk -------------+
*                                                  |
*     bk --> XIPk/XINk (inverter) --> nbk --> XNUk (nfet follower from vdd) --+
*                                       \--> XNLk (long nfet leak to vss) ---+--> bbk
*     bk --> XNDk (nfet pull-down) -------------------------------------------+
*
* Bit high (bk = vdd): XNDk pulls bbk to 0 (XNUk and XNLk off), the switch's
* source and drain sit at 0 V and its gate at vdd (VGS 1.8 V): the switch is
* on and both capacitors hang on the tank (each node sees its capacitor to
* the virtual ground between them), so a higher code gives a lower frequency.
* Bit low: the follower XNUk against the weak leak XNLk holds bbk at about
* vdd less 0.9 V: in oscillation 0.79 V at ss_hot and 0.95 V at ff_cold
* (bit 3, code 0, vctrl 1.30 V, oscillator bench). The switch's source and
* drain sit there with its gate at 0 V; the a and c nodes follow the tank by
* about 0.6 V peak, between 0.24 and 1.43 V at ss_hot and 0.40 and 1.64 V at
* ff_cold: VGS -0.24 V or lower, so the switch is off, its junctions stay
* reverse biased, and its drain-to-gate voltage peaks at 1.64 V, inside the
* 1.8 V device's rating. (A vdd level, from a plain inverter, gave about
* 2.5 V peaks; the follower alone, without XNLk, let the swing pump bbk to
* 1.51 V and gave 2.15 V at ff_cold: doc/failures/vco-bank-off-stress.md.)
*
* Ports:
*   vdd    supply, 1.8 V +-5%: the inverters and the off bits' bias (26 uA at
*          tt with every bit off, 47 uA at ff_cold; none with every bit on).
*   vss    ground; the switches' body.
*   outp, outn  the tank nodes (with vco and the coil).
*   b0..b3 band code, CMOS levels, static (b3 the most significant); each
*          drives one inverter input and one switch gate (about 0.2 pF for b3).
*
* Sizes and reasons:
* - XCPk/XCNk cap_mim_m3_1 W 5.75 L 5.75 um, m = 2^k units (69.6 fF a unit:
*   2 fF/um2 x (5.75 + 0.15)^2 um2 from the kit's model): the unit sets the
*   step. The tank needs about 2.12 to 2.72 GHz at tt (so that ss_hot and ff_cold
*   still cover 2.34 to 2.46 GHz with margin) with the varactor's sweep 3 to
*   7 bank steps wide; unit cells (m) keep the weights binary in layout.
* - XSWk nfet_01v8 L 0.15, W 20 x 2^k um (fingers of 5 um): on, VGS 1.8 V,
*   VDS 0: the bit-3 switch's gds is 0.254 S (op at tt: 3.9 ohm), so each
*   bit's on-state Q is 1/(w (Ron/2) C) = 60 at 2.4 GHz for its own branch
*   (Ron scales as 1/2^k with C as 2^k). L 0.15 for the least Ron W; W is
*   held at this Ron C because the off-state parasitic grows with W: 12 fF a
*   unit, which the series capacitor divides to 10 fF a unit on the tank.
* - XRAk/XRCk res_high_po W 0.35 L 40 (about 38 kohm): DC paths that set the
*   switch's source and drain; large so that an off bit's a and c nodes,
*   which swing with the tank, load it little (bank off-state Q 29 to 34 over
*   the corners, 11 kohm a node in parallel with 0.3 kohm of tank).
* - XIPk/XINk pfet W 0.84, nfet W 0.42, L 0.15: a minimum inverter (nbk);
*   XNUk, XNDk nfet W 0.42 L 0.15, minimum: they drive only the two 38 kohm
*   resistors and the junctions, at DC. XNLk nfet W 0.42 L 8: a weak leak
*   (while the bit is off: 6.6 uA a bit at tt, 3.6 uA at ss_hot, 12 uA at
*   ff_cold, op of the bank alone at code 0; none while it is on) that the
*   swing's rectified current cannot outweigh, so bbk does not creep up; L 8 rather
*   than L 4 (which gave 0.73 V and a node minimum of 0.19 V at ss_hot)
*   keeps the a and c nodes clear of forward bias at ss_hot.
*
* Measured (an .ac run of the bank alone at 2.4 GHz: a 1 A ac current
* between outp and outn held at 1.0 V through 1 Mohm, codes 0, 1, 2, 4, 8, 15;
* capacitance a node = 2 Im(Y)/w, Q = Im(Y)/Re(Y)):
*   corner    code 0 (off)        code 1            code 15 (all on)
*   tt        199 fF, Q 32        255 fF, Q 39      1044 fF, Q 50
*   ss_hot    221 fF, Q 34        286 fF, Q 35      1200 fF, Q 30
*   ff_cold   177 fF, Q 29        225 fF, Q 40       900 fF, Q 88
*   Step: 56 fF a node for the least significant bit at tt (of its 69.6 fF:
*   the off-state parasitic is in series with it when off).
*
* Wire loads (estimates): ak, ck 2 fF a unit (about 20 um of metal 2 at
* 0.1 fF/um a unit between capacitor and switch); bk, bbk 2 fF (about 20 um
* of metal 1 each); nbk 1 fF (about 10 um of metal 1).
.subckt bank vdd vss outp outn b0 b1 b2 b3
* bit 0: weight 1
XCP0 outp a0 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=1
XCN0 outn c0 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=1
XSW0 a0 b0 c0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XRA0 a0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRC0 c0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=40
XIP0 nb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 nb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNU0 vdd nb0 bb0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL0 bb0 nb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1: weight 2
XCP1 outp a1 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=2
XCN1 outn c1 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=2
XSW1 a1 b1 c1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
XRA1 a1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRC1 c1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XIP1 nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNU1 vdd nb1 bb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL1 bb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2: weight 4
XCP2 outp a2 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=4
XCN2 outn c2 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=4
XSW2 a2 b2 c2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3
XRA2 a2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRC2 c2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=40
XIP2 nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNU2 vdd nb2 bb2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL2 bb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3: weight 8
XCP3 outp a3 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=8
XCN3 outn c3 sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 m=8
XSW3 a3 b3 c3 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=46.4 as=46.4 pd=338.6 ps=338.6
XRA3 a3 bb3 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRC3 c3 bb3 vss sky130_fd_pr__res_high_po w=0.35 l=40
XIP3 nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNU3 vdd nb3 bb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNL3 bb3 nb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Ccw_a0 a0 vss 2f
Ccw_c0 c0 vss 2f
Ccw_bb0 bb0 vss 2f
Ccw_b0 b0 vss 2f
Ccw_nb0 nb0 vss 1f
Ccw_a1 a1 vss 4f
Ccw_c1 c1 vss 4f
Ccw_bb1 bb1 vss 2f
Ccw_b1 b1 vss 2f
Ccw_nb1 nb1 vss 1f
Ccw_a2 a2 vss 8f
Ccw_c2 c2 vss 8f
Ccw_bb2 bb2 vss 2f
Ccw_b2 b2 vss 2f
Ccw_nb2 nb2 vss 1f
Ccw_a3 a3 vss 16f
Ccw_c3 c3 vss 16f
Ccw_bb3 bb3 vss 2f
Ccw_b3 b3 vss 2f
Ccw_nb3 nb3 vss 1f
.ends bank
