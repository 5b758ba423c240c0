* vco: complementary cross-coupled LC oscillator core with its MOS varactor
*
* MEASURED (python3 -m athalf.bench vco through `signoff sim signoff/athalf.toml
* vco`, corners tt / ss_hot / ff_cold, schematic, in the loop's own condition:
* the real bias, div2_cml and dcc_pair (errp = errn from the real dcc_detector
* with en low) on the tank, the real lf and an idle cp on vctrl; at vctrl
* 0.85 V in the band that holds 2.40 GHz nearest its middle):
*   corner   band  kvco (MHz/V)  amplitude (V, single-ended peak)  CM (V)  supply (mA)
*   tt       7     180           0.68                              1.01    2.05
*   ss_hot   5     129           0.65                              0.96    2.08
*   ff_cold  9     219           0.70                              1.08    2.08
*   kvco is the least-squares slope over 0.80, 0.85 and 0.90 V; over 0.40 to
*   1.30 V the same bands move 163 / 117 / 200 MHz/V on average. The bench
*   held vctrl with 10 pF before it took the loop's loads: 184 / 138 / 211
*   MHz/V then (ff_cold in band 8).
*   Tank-rate ripple on vctrl (peak to peak, same point): 11 / 6.7 / 16 mV.
*   Supply pushing (vdd -5 % to +5 %, same point): -168 / -119 / -211 MHz/V:
*   the tank's common mode follows vdd (it sits one PMOS |VGS| below it), so
*   the varactors' voltage moves with vdd as with vctrl, in the other sense.
*   Over all 16 codes and both vctrl ends: amplitude 0.53 to 0.78 V,
*   common mode 0.94 to 1.09 V (ss_hot lowest, ff_cold highest).
*
* Topology (half of it drawn; the core is symmetric):
*
*        vdd ----+------------------+-----------------+
*                |                  |                 |
*              XMPD (diode)       XMP1 --x-- XMP2   (PMOS cross pair)
*                |                  |    \  /    |
*   ib ----------+--gate XMPM      outp   \/    outn ---- XCX1/XCX2 across
*                     |             |     /\     |        XVP/XVN to vctrl
*                     nb           XMN1 --x-- XMN2      (NMOS cross pair, lvt)
*                     |               \      /
*                   XMND (diode)        tail ---- XCT to vss
*                     |                  |
*                  XRF / XCF  --ng-->   XMT (tail, mirrored from XMND)
*                                        |
*                                       vss
*
* The tail is at the bottom (NMOS, mirrored from ib through XMPM and XMND) so
* that the PMOS pair on top sets the tank's common mode at vdd less one PMOS
* |VGS|: 0.97 to 1.10 V over the corners, the level that the NMOS input pairs
* of div2_cml and dcc_pair (DC-coupled to outp/outn) want. A top PMOS tail
* would set it at one NMOS VGS, 0.65 to 0.85 V; and the pairs alone (nfet_01v8
* W 40 and pfet_01v8 W 80, L 0.15, diode-connected, DC sweep) need 1.78 V at
* 1 mA a side at tt, leaving a top tail nothing at ss_hot's 1.71 V
* (doc/failures/vco-stack-headroom.md). The
* tail's flicker noise is kept low by its long channel (L 0.5) and its gate is
* filtered (XRF, XCF); its 2f noise is shunted by XCT.
*
* Ports:
*   vdd    supply, 1.8 V +-5%; draws the supply current above (core, tail,
*          the ib diode's 100 uA and the mirror's 100 uA).
*   vss    ground.
*   outp, outn  tank nodes (the coil, models/coil.spice, goes between them in
*          the level above, and bank.spice hangs on them): a sine of the
*          amplitude above about the common mode above; they drive the gates
*          of div2_cml's and dcc_pair's input pairs.
*   vctrl  input, 0.40 to 1.30 V (the pump's output range, doc/blocks.md);
*          raising it raises the frequency. It sees the varactors' n-well
*          side only: a capacitive load, no DC current.
*   ib     input: the gate and drain of the diode-connected pfet XMPD to vdd;
*          the bias block sinks 100 uA (nominal) from it. ib sits at vdd less
*          1.17 V (0.63 V at tt).
*
* Sizes and reasons (tables: doc/tables/*.md, athalf/tables.py; operating
* points from an ngspice `op` of the bench at tt, code 15, vctrl 0.85 V, the
* oscillator at its balanced DC point before the kick):
* - XMN1/XMN2 nfet_01v8_lvt W 48 L 0.15 (12 fingers of 4 um): 0.77 mA each at
*   the DC point, 16 uA/um, between doc/tables/gmid_nfet_01v8_lvt.md, ID/W,
*   gm/ID 12, L 0.15 (22.8 uA/um) and gm/ID 15 (12.7 uA/um): gm/ID 13.9, gm
*   10.7 mS (op). The lvt device gives VGS 0.72 V (op) where nfet_01v8 would
*   need 0.80 V (gmid_nfet_01v8.md, |VGS|, gm/ID 12, L 0.15), which leaves
*   the tail 0.17 V at the DC point. L 0.15 for the least capacitance a mS.
* - XMP1/XMP2 pfet_01v8 W 80 L 0.15 (16 fingers of 5 um): 9.6 uA/um, near
*   doc/tables/gmid_pfet_01v8.md, ID/W, gm/ID 8, L 0.15 (8.31 uA/um, |VGS|
*   0.871 V): gm 6.1 mS (op), |VGS| 0.91 V. The width sets the common mode
*   (vdd - |VGS|): 160 um gave 1.12 to 1.16 V at tt, above the 0.8 to 1.1 V
*   that the NMOS input pairs want; 80 um gives 1.03 V.
*   Start-up: the pairs' negative conductance (gm_n + gm_p)/2 - (gds_n +
*   gds_p)/2 = 7.7 mS against 1.6 mS of the coil's loss (1/(Q w L),
*   differential, at 2.40 GHz) plus the varactors' and the bank's: a small-
*   signal loop gain of about 3 at tt. Every corner, code and vctrl end
*   starts from a 30 mV kick (the bench fails any point that does not).
* - XMT nfet_01v8 W 360 L 0.5 (72 fingers of 5 um), mirrored 18:1 from XMND
*   W 20 L 0.5 (4 fingers of 5 um): 100 uA gives 1.8 mA of tail in
*   oscillation (1.54 mA at the DC point, where its VDS is 0.17 V against the
*   diode's 0.75 V). 4.3 to 4.9 uA/um: doc/tables/gmid_nfet_01v8.md, ID/W,
*   gm/ID 12, L 0.5 (5.46 uA/um), |Vdsat| 0.135 V at that row (op: 0.125 V)
*   so that it stays saturated with the 0.17 V the stack leaves it. L 0.5
*   for low flicker noise and output conductance.
*   Current: the tail sets the swing at the edge of current- and
*   voltage-limited operation. Swept at tt, code 8, vctrl 0.85 V (the bench
*   with an ideal ib sink of 70, 100 and 130 uA, before the bank's last
*   change): 1.51 / 2.07 / 2.56 mA of supply gave
*   0.55 / 0.67 / 0.75 V single-ended: 0.36 V/mA on average, 0.21 V/mA at
*   100 uA, the swing beginning to clip against the rails. 2.1 mA is well
*   under the 5 mA allowed.
* - XMPD, XMPM pfet_01v8 W 30 L 0.5 (6 fingers of 5 um): 3.3 uA/um,
*   doc/tables/gmid_pfet_01v8.md, ID/W, gm/ID 8, L 0.5 (3.63 uA/um, |VGS|
*   1.169 V; op 1.17 V); XMPM copies ib 1:1 into XMND.
* - XRF res_high_po W 0.35 L 40 (about 38 kohm) and XCF cap_mim_m3_1 30 x 30
*   um (1.8 pF): a 2.3 MHz low-pass between the mirror's diode and the tail's
*   gate, so that the bias's and the mirror's noise above it does not reach
*   the tail.
* - XCT cap_mim_m3_1 22 x 22 um (0.98 pF) from tail to vss: holds the tail
*   node at 2f and shunts the tail's noise near 2f.
* - XVP/XVN cap_var_lvt W 3 L 0.25, vm 80, gate (c0) on the tank node and
*   n-well (c1) on vctrl, so that raising vctrl depletes it (lower C, higher
*   f). Geometry from an .ac sweep of one unit at 2.4 GHz and tt (VG - VW
*   -0.8 to 1.1 V): W 3 L 0.25 gives 2.3 to 7.5 fF and a Q of 8.5 at its
*   worst (VG - VW 0.3 V), 22 in accumulation, 108 in depletion; the kit's
*   default W 5 L 0.5 and W 10 L 0.5 give a Q of only 2.5 to 4.6 (n-well
*   spreading resistance). vm 80: 0.60 / 0.19 pF a node; with the tank's
*   swing it moves the tank by 0.24 pF a node over vctrl 0.40 to 1.30 V, 3.3
*   to 7.0 times the bank's least significant step over the corners (the
*   band overlap), and gives the kvco above.
* - XCX1, XCX2 cap_mim_m3_1 10.15 x 10.15 um (0.21 pF) each, across the tank
*   in opposite orientations (so that each plate's substrate parasitic falls
*   on both nodes alike): 0.42 pF differential, 0.85 pF a node, which puts
*   code 0 at vctrl 1.30 V at 2.72 GHz at tt and the whole range at 2.12 to
*   2.72 GHz, with margin beyond 2.34 to 2.46 GHz at every corner.
*
* - XRT res_high_po w 1 l 6.6 (2.5 kohm at tt), the tuning line: vctrl reaches
*   the varactors' n-wells (node vtune) through it. The varactors pump charge
*   at twice the tank's rate into their n-well node; straight on vctrl that
*   was 180 mV peak to peak of ripple at tt (140 to 210 mV over the corners)
*   on the pump's output and the filter. Behind XRT the pump's node (the
*   filter's C2, about 0.57 pF) sees that charge through 2.5 kohm: its 2f
*   component fell from 97 to 5.3 mV (open-loop hold run at tt, code 7),
*   while vtune carries 175 mV of it. The pole of XRT with vtune's 0.72 pF in
*   series with the pump node's 0.57 pF lies at about 200 MHz, some 70 times
*   the loop's unity-gain frequency (blocks/lf.spice header: the loop with it).
*
* Wire loads (estimates):
* - outp, outn 20 fF: about 100 um of wide top metal from the core to the
*   coil's ports, the bank and the two input stages, at 0.2 fF/um.
* - tail 5 fF: the source bus of the NMOS pair to the tail (about 50 um at
*   0.1 fF/um). ng, nb 2 fF: about 20 um of metal 1 each. ib 5 fF: about
*   50 um from the bias block. vctrl 10 fF: about 100 um from the filter.
*   vtune 2 fF: XRT sits beside the varactors, about 20 um of metal 1.
*
* Measured figures (python3 -m athalf.bench vco, corners tt, ss_hot, ff_cold,
* schematic, in the loop's own condition as above):
*   corner   bank (GHz)        least overlap (MHz)  sweep / step (least)
*   tt       2.128 to 2.733     98                  4.8
*   ss_hot   2.067 to 2.653     56                  3.0
*   ff_cold  2.180 to 2.788    135                  7.3
*   (the bank row of the specification, section "Rows", row 1, asks 2.34 to
*   2.46 GHz with adjacent bands overlapping: margins 193 MHz at the top at
*   ss_hot and 160 MHz at the bottom at ff_cold).
* Not measured here: phase noise (ngspice has no periodic noise analysis and
* its devices are silent in transient), mismatch beyond one sample (tt, seed
* 3, with the bench's earlier 10 pF on vctrl: bank 2.122 to 2.712 GHz, least
* overlap 96 MHz, kvco 176 MHz/V, amplitude 0.67 V, CM 1.02 V).
.subckt vco vdd vss outp outn vctrl ib
XMP1 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3
XMP2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.3 ps=169.3
XMN1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=103 ps=103
XMN2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=13.92 as=13.92 pd=103 ps=103
XMT tail ng vss vss sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=72 ad=104.4 as=104.4 pd=761.8 ps=761.8
XMPD ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XMPM nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
XMND nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
XRF nb ng vss sky130_fd_pr__res_high_po w=0.35 l=40
XCF ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT tail vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XVP outp vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.25 vm=80
XVN outn vtune vss sky130_fd_pr__cap_var_lvt w=3 l=0.25 vm=80
XRT vctrl vtune vss sky130_fd_pr__res_high_po w=1 l=6.6
XCX1 outp outn sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15
XCX2 outn outp sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15
Ccw_outp outp vss 20f
Ccw_outn outn vss 20f
Ccw_tail tail vss 5f
Ccw_ng ng vss 2f
Ccw_nb nb vss 2f
Ccw_ib ib vss 5f
Ccw_vctrl vctrl vss 10f
Ccw_vtune vtune vss 2f
.ends vco
