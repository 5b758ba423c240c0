* cp: current-steering charge pump with a replica-biased unity-gain buffer
*
* Topology
*   Sources: a PMOS source array (ps) from vdd and an NMOS sink array (ns) to
*   vss, each a fixed part of 4 units plus binary segments of 1, 2 and 4
*   units switched in by t0, t1, t2 (gate lines gp0..2 and gn0..2 taken to
*   their bias lines vbp and vbn through a transmission gate, or to the off
*   rail by one switch).
*   Pump reference: vbp, the PMOS sources' gate line, is the gate of Xpref,
*   whose drain current runs through Xrref (res_high_po, the loop filter's
*   resistor type and width) to vss. OTA a3 (NMOS lvt pair, PMOS mirror)
*   drives vbp so that Xrref's top rx equals V_ref, the VGS of the NMOS diode
*   Xnvr fed by a copy of ib (Xpcr). So the sources carry a fixed multiple of
*   V_ref / R_ref, and Icp times the filter's R is the ratio of two resistors
*   of one kind times V_ref: the resistor's corner and temperature drift
*   cancel in the loop gain, where a current mirrored from the bias block
*   (its beta multiplier: 1 / (mobility R^2)) moved Icp R by 2 to 1 over
*   process and temperature (doc/failures/row3-loop-gain-follows-the-bias.md).
*   Xnvr sits where its VGS holds within 1.5 % over process and -40 to 125 C
*   although ib moves -36 % to +64 % there: at fixed current its VGS falls
*   with temperature, and ib rises with it.
*   Steering: ps goes to vctrl through swpo or to the dummy node dum through
*   swpd; ns likewise through swno or swnd. The sources never switch off, so
*   their drains stay put and the pulse edges are the switches'.
*   Buffer a1: dum is held at vctrl by a unity-gain OTA (NMOS and PMOS input
*   pairs in parallel, each with its own current mirror, outputs summed on
*   dum: the input range covers vctrl 0.40 to 1.30 V, which neither pair alone
*   does at 1.71 V). So each switch sees vctrl on both sides and the sources'
*   drains do not jump when the current moves between dum and vctrl (no
*   charge sharing). Xcdum (0.85 pF) holds dum through the pulses.
*   Replica bias a2: a copy of both arrays (psr, nsr, same gate lines) with
*   its switches held on meets at rep. OTA a2 (the same complementary
*   input, 10 uA tails) drives the NMOS gate line vbn so that rep = vctrl;
*   the NMOS sinks then carry the PMOS sources' current at vctrl's own drain
*   voltages, which matches up and dn over the output range. Its loop is a
*   two-stage amplifier (a2, then the replica's NMOS) closed at unity gain,
*   compensated by Xcc (0.85 pF Miller, vbn to rep).
*   Switch drivers: gpo = NAND(up, holdb), gpd = NOR(upb, hold),
*   gno = NOR(dnb, hold), gnm = NAND(dn, holdb). Sized skewed so that the
*   switch turning on leads the one turning off (make before break) on both
*   sides: the PMOS-side gates fall fast and rise slowly (strong NMOS), the
*   NMOS-side gates rise fast and fall slowly (strong PMOS). On the NMOS side
*   break-before-make had dropped ns by 0.2 V each pulse and the PFD and
*   pump's gain near zero offset was 1.6 times Icp (doc/failures/cp-slow-settling.md).
*   Hold: hold high forces both currents into dum (gpo, gnm high; gpd, gno
*   low), switches a1's input from vctrl to vmid (a divider of two
*   res_xhigh_po, 53 and 47 kohm, from vdd through ndiv, on only in hold;
*   vmid = 0.472 vdd) and closes tgv, so a1 drives vctrl to vmid.
*
* Ports
*   vdd, vss   supply 1.71 to 1.89 V; idle current 425 / 414 / 458 uA (tt / ss_hot /
*              ff_cold), under the 1 mA limit.
*   up, upb, dn, dnb  inputs from pfd, rail-to-rail; gate loads 3.8 (up),
*              3.2 (upb), 2.4 (dn) and 5.4 um (dnb) of the switch drivers.
*   vctrl      output, 0.40 to 1.30 V (doc/blocks.md); sources Icp while up
*              is high and sinks it while dn is high; loaded by the loop filter
*              and the oscillator's varactors.
*   ib         input, the gate and drain of the diode Xpib (pfet_01v8) to vdd;
*              the bias block sinks 20 uA from it. It biases the OTAs (a1, a2,
*              and a3 through vr) and feeds V_ref's diode; Icp moves 2.5 % for
*              20 % of ib (an ib step, tt), not in proportion.
*   hold       input, logic: high parks vctrl at 0.472 vdd (0.85 V at 1.8 V)
*              and stops the output switches; low: normal.
*   t2 t1 t0   inputs, logic, binary trim code; default 100 (4).
*              Icp = (4 + code) x 5/8 x V_ref / R_ref by ratio (about 12 uA a
*              unit at tt); measured at tt, vctrl 0.85 V: 48.6, 60.5, 72.5,
*              84.3, 96.1, 107.9, 119.6, 131.3 uA for codes 0..7.
*
* Sizes (doc/tables/gmid_pfet_01v8.md and gmid_nfet_01v8.md, L 0.5)
*   PMOS source unit: 5 fingers 1.5 / 0.5 (7.5 um) at 12.5 uA, 1.67 uA/um:
*     between the table's gm/ID 10 (2.13 uA/um) and 12 (1.26 uA/um) rows at
*     L 0.5, |Vdsat| 0.175 to 0.140 V: the source keeps saturation with
*     0.41 V of headroom at vctrl 1.30 V and vdd 1.71 V less the switch.
*     Xpref (the reference's source) is 8 of the same fingers at about 19
*     uA: ratio 5/8. Xpib, Xpnb, Xpcr (ib's diode and its copies) are the same
*     8 fingers.
*   NMOS sink unit: 3 fingers 1.0 / 0.5 (3 um) at 12.5 uA, 4.2 uA/um:
*     between gm/ID 12 (5.46) and 15 (2.81 uA/um) at L 0.5, Vdsat about 0.12 V.
*   L 0.5 for both: intrinsic gain 125 (pfet table, gm/ID 12, L 0.5); the
*     replica loop, not the output resistance, sets the matching.
*   Switches: swp* W 4, swn* W 2, L 0.15. Wider switches (10 and 4 um, or 6
*     and 3 um) injected more channel charge into ps and ns, whose recovery
*     outlasted the reset pulse: the pump's gain near zero offset with ideal
*     130 ps pulses was 1.14 (10/4 um), 1.09 (6/3) and 1.05 (4/2 um) times Icp.
*   a1: tails 150 uA each (15 units), pairs NMOS 30 / 0.5 and PMOS 60 / 0.5,
*     mirrors L 1: it must source or sink a whole Icp (up to 137.5 uA) while
*     one side's pulse runs and, in hold, drive the loop filter; at mid-range
*     both tails run in triode (the reason the idle current is below the
*     nominal sum). a2: tails 10 uA, pairs 2 / 0.5 and 4 / 0.5.
*   Pump reference: Xnvr nfet_01v8 W 5 L 1 at 20 uA, 4 uA/um: between
*     doc/tables/gmid_nfet_01v8.md, ID/W, gm/ID 10, L 1 (4.42 uA/um) and gm/ID
*     12 (2.84), |VGS| about 0.77 V (0.759 V measured, tt). Its width was
*     swept (dev runs on the bias block and a copy of ib, nine points: ss, tt,
*     ff at -40, 27 and 125 C): V_ref spread over the nine points 3.8 % at W 4,
*     3.0 % at W 5, 3.3 % at W 6, 4.8 % at W 8 (L 1), 3.6 % at W 10 L 2. Xrref
*     res_high_po w 1 l 115.5 (about 39 kohm at tt): set so that Icp at tt
*     matches the earlier pump's (96.1 against 95.5 uA). a3: pair
*     nfet_01v8_lvt W 8 L 1 at 5 uA a side, 0.63 uA/um, gm/ID about 19
*     (doc/tables/gmid_nfet_01v8_lvt.md, ID/W, gm/ID 18, L 1: 0.734): the lvt
*     pair leaves its tail 0.18 to 0.27 V at V_ref's 0.75 to 0.77 V (nfet_01v8
*     left 0.09 V at ss, -40 C); tail Xa3t W 2.5 L 1 off vr (10 uA), mirror
*     pfet W 2 L 1. Xcref cap_mim_m3_1 20 x 20 um (0.85 pF) from vbp to vdd
*     beside the sources' gates: a step of ib or vdd settles with no
*     overshoot (dev run, tt, ss at -40 C, ff at 125 C).
*   Driver gates (L 0.15): gpo NAND n 3.0 / p 0.84; gpd NOR n 1.5 / p 1.68;
*     gno NOR n 0.42 / p 5.0; gnm NAND n 0.42 / p 2.0 (the skew above).
*   Xcc, Xcdum cap_mim_m3_1 20 x 20 um (0.85 pF each at tt).
*
* Measured (python3 -m athalf.pumpbench CORNER: benches/cp.sp and benches/pfd.sp,
* ib sunk by a 20 uA bench source, schematic with wire loads)
*                                             tt            ss_hot        ff_cold
*   Icp up / dn at vctrl 0.85 V (uA)         96.1 / 96.1   80.1 / 80.1   114.5 / 114.5
*   up over 0.40..1.30 V, min..max (uA)      93.5..96.8    77.1..80.6    111.7..115.5
*   worst up-dn mismatch, 0.40..1.30 V (%)   +0.30         +0.87         +0.07
*   dum - vctrl, worst, idle (mV)            22            35            11
*   idle supply current (uA)                 425           414           458
*   hold: parked vctrl (V)                   0.854         0.815         0.896
*   hold: from 0.40 / 1.30 V to 10 mV (ns)   672 / 736     924 / 1042    444 / 434
*   PFD+CP gain near zero (uA, see pfd)      114.2         94.6          137.8
*   charge at zero offset with pfd (fC)      -0.15         -0.27         -0.07
*   Icp follows 1 / R_ref: 17 % lower at ss_hot (res high, 125 C) and 19 %
*   higher at ff_cold (res low, -40 C), where the filter's R is 19 % higher
*   and 16 % lower, so that Icp R is within 2 % of tt's at both. The model
*   bench's figures with the real bias (the clean-clone CI run at ebf2c75, the
*   nine points of row 3): Icp's gain near zero times R 1296 to 1362 uA kohm
*   at the eight of ss, tt, ff at -40, 27 and 125 C that gave figures (ss at
*   -40 C none; 1014 to 2019 with the pump mirrored from the bias, signoff sim
*   at 274711f). The worst mismatch is at vctrl 1.30 V, where the
*   PMOS sources leave saturation; the trim codes' mismatch is under 0.02 %
*   at 0.85 V. Parking time is to within 10 mV of the final value with the
*   loop filter (blocks/lf.spice) on vctrl and hold rising at 20 ns.
*
* Wire loads (estimates): logic nets 1 fF (about 10 um of metal 1 at
* 0.1 fF/um); ps, ns, psr, nsr 3 fF (the drain bus along a 30 um source
* array); the bias and gate lines ib, vbn, gp0..2, gn0..2 5 fF (about 50 um
* each, across both arrays and the OTAs); vbp 5 fF (across both arrays, as ib), rx 3 fF (along
* Xrref); dum 5 fF and rep 3 fF (to the switches and both OTAs); the OTA internal
* nodes 2 fF; vr, vmid, vbot, ain 2 fF.
.subckt cp vdd vss up upb dn dnb vctrl ib hold t0 t1 t2
* bias: ib is the diode; it feeds the OTAs' tails and V_ref's diode
Xpib ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=8 ad=1.74 as=1.74 pd=14.32 ps=14.32
* NMOS bias vnb for the OTA tails: 20 uA from a PMOS copy into an NMOS diode
Xpnb vnb ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=8 ad=1.74 as=1.74 pd=14.32 ps=14.32
Xnnb vnb vnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pump reference: vbp, the PMOS sources' gate line, carries V_ref / R_ref
Xpcr vr ib vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=8 ad=1.74 as=1.74 pd=14.32 ps=14.32
Xnvr vr vr vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xa3n1 a3x rx a3t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xa3n2 vbp vr a3t vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
Xa3t a3t vr vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xa3p1 a3x a3x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa3p2 vbp a3x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpref rx vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=8 ad=1.74 as=1.74 pd=14.32 ps=14.32
Xrref rx vss vss sky130_fd_pr__res_high_po w=1 l=115.5
Xcref vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20.0 l=20.0
* control logic: inverted hold and trim bits
Xihn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xihp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xit0n t0b t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xit0p t0b t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xit1n t1b t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xit1p t1b t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xit2n t2b t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xit2p t2b t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* switch drivers: hold forces both currents into the dummy branch
Xgpopa gpo up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgpopb gpo holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgpona gpo up gpo_m vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgponb gpo_m holdb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgpdpa gpd_m upb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgpdpb gpd hold gpd_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xgpdna gpd upb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xgpdnb gpd hold vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xgnopa gno_m dnb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xgnopb gno hold gno_m vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xgnona gno dnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgnonb gno hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgnmpa gnm dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgnmpb gnm holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgnmna gnm dn gnm_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xgnmnb gnm_m holdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* trim: segment gate lines switched between the bias and off
Xtgp0n gp0 t0 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp0p gp0 t0b vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpof0 gp0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgn0n gn0 t0 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgn0p gn0 t0b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnof0 gn0 t0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp1n gp1 t1 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp1p gp1 t1b vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpof1 gp1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgn1n gn1 t1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgn1p gn1 t1b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnof1 gn1 t1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp2n gp2 t2 vbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp2p gp2 t2b vbp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpof2 gp2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgn2n gn2 t2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgn2p gn2 t2b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnof2 gn2 t2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* main pump: sources and steering switches
Xpsmf ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=20 ad=4.35 as=4.35 pd=35.8 ps=35.8
Xnsmf ns vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48
Xpsm0 ps gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74
Xnsm0 ns gn0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xpsm1 ps gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=10 ad=2.175 as=2.175 pd=17.9 ps=17.9
Xnsm1 ns gn1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=0.87 as=0.87 pd=7.74 ps=7.74
Xpsm2 ps gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=20 ad=4.35 as=4.35 pd=35.8 ps=35.8
Xnsm2 ns gn2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48
Xswpo vctrl gpo ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswpd dum gpd ps vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswno vctrl gno ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswnd dum gnm ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica branch: the same sources with their switches held on
Xpsrf psr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=20 ad=4.35 as=4.35 pd=35.8 ps=35.8
Xnsrf nsr vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48
Xpsr0 psr gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.5 nf=5 ad=1.305 as=1.305 pd=10.74 ps=10.74
Xnsr0 nsr gn0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
Xpsr1 psr gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 nf=10 ad=2.175 as=2.175 pd=17.9 ps=17.9
Xnsr1 nsr gn1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=6 ad=0.87 as=0.87 pd=7.74 ps=7.74
Xpsr2 psr gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=20 ad=4.35 as=4.35 pd=35.8 ps=35.8
Xnsr2 nsr gn2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=12 ad=1.74 as=1.74 pd=15.48 ps=15.48
Xswpr rep vss psr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xswnr rep vdd nsr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* OTA a1: NMOS and PMOS input pairs in parallel, outputs summed at dum
Xa1n1 a1x ain a1tn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xa1n2 dum dum a1tn vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xa1nt a1tn vnb vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xa1p3 a1x a1x vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xa1p4 dum a1x vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64
Xa1p1 a1y ain a1tp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=30 ad=8.7 as=8.7 pd=68.7 ps=68.7
Xa1p2 dum dum a1tp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=30 ad=8.7 as=8.7 pd=68.7 ps=68.7
Xa1pt a1tp ib vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.5 nf=60 ad=13.05 as=13.05 pd=107.4 ps=107.4
Xa1n3 a1y a1y vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=8 ad=2.175 as=2.175 pd=17.32 ps=17.32
Xa1n4 dum a1y vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=8 ad=2.175 as=2.175 pd=17.32 ps=17.32
* OTA a2: NMOS and PMOS input pairs in parallel, outputs summed at vbn
Xa2n1 a2x rep a2tn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2n2 vbn vctrl a2tn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2nt a2tn vnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2p3 a2x a2x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2p4 vbn a2x vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2p1 a2y rep a2tp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2p2 vbn vctrl a2tp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2pt a2tp ib vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=4 ad=0.87 as=0.87 pd=7.16 ps=7.16
Xa2n3 a2y a2y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xa2n4 vbn a2y vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica loop compensation (Miller, vbn to rep) and the dummy node's reservoir
Xcc vbn rep sky130_fd_pr__cap_mim_m3_1 w=20.0 l=20.0
Xcdum dum vss sky130_fd_pr__cap_mim_m3_1 w=20.0 l=20.0
* hold: the buffer follows vmid instead of vctrl and drives vctrl through tgv
Xtgan ain holdb vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtgap ain hold vctrl vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtgbn ain hold vmid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtgbp ain holdb vmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtgvn vctrl hold dum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtgvp vctrl holdb dum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrt vdd vmid vss sky130_fd_pr__res_xhigh_po w=1 l=26.4
Xrb vmid vbot vss sky130_fd_pr__res_xhigh_po w=1 l=23.6
Xndiv vbot hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire loads (estimates, see the header)
Ccw_a1tn a1tn vss 2f
Ccw_a1tp a1tp vss 2f
Ccw_a1x a1x vss 2f
Ccw_a1y a1y vss 2f
Ccw_a2tn a2tn vss 2f
Ccw_a2tp a2tp vss 2f
Ccw_a2x a2x vss 2f
Ccw_a2y a2y vss 2f
Ccw_ain ain vss 2f
Ccw_dum dum vss 5f
Ccw_gn0 gn0 vss 5f
Ccw_gn1 gn1 vss 5f
Ccw_gn2 gn2 vss 5f
Ccw_gnm gnm vss 1f
Ccw_gnm_m gnm_m vss 1f
Ccw_gno gno vss 1f
Ccw_gno_m gno_m vss 1f
Ccw_gp0 gp0 vss 5f
Ccw_gp1 gp1 vss 5f
Ccw_gp2 gp2 vss 5f
Ccw_gpd gpd vss 1f
Ccw_gpd_m gpd_m vss 1f
Ccw_gpo gpo vss 1f
Ccw_gpo_m gpo_m vss 1f
Ccw_holdb holdb vss 1f
Ccw_ns ns vss 3f
Ccw_nsr nsr vss 3f
Ccw_ps ps vss 3f
Ccw_psr psr vss 3f
Ccw_rep rep vss 3f
Ccw_t0b t0b vss 1f
Ccw_t1b t1b vss 1f
Ccw_t2b t2b vss 1f
Ccw_vbn vbn vss 5f
Ccw_vbot vbot vss 2f
Ccw_vmid vmid vss 2f
Ccw_vnb vnb vss 2f
Ccw_ib ib vss 5f
Ccw_vbp vbp vss 5f
Ccw_vr vr vss 2f
Ccw_rx rx vss 3f
Ccw_a3x a3x vss 2f
Ccw_a3t a3t vss 2f
Ccw_vctrl vctrl vss 3f
.ends cp
