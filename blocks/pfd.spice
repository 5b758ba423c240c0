* pfd: tri-state phase-frequency detector with a transistor reset delay
*
* Topology
*   Two dynamic (TSPC-style) resettable flip-flops with D tied high, one
*   clocked by ref (node names ...u, for up) and one by fb (...d, for dn):
*     p1 (gate rst) + p2 (gate clock) in series precharge a while the clock
*     is low; n1 (gate rst) discharges a; p3 (gate a) pulls b high; n2
*     (gate clock) + n3 (gate a) in series discharge b on the clock's rising
*     edge. So b falls on the rising edge and stays low until rst; after rst
*     falls, a stays low until the clock has gone low (no retrigger on one
*     clock high phase).
*   Outputs: o1 = not b (active high) feeds two matched paths:
*     up/dn   = two inverters (i2, i3)
*     upb/dnb = an always-on transmission gate (one inverter's delay) and one
*               inverter (i5),
*   so that each output and its complement change together (measured skew
*   below) at the pump's switches.
*   Reset: rn = NOR(bu, bd) is high while both flip-flops are set (the AND of
*   the two outputs); an inverter chain d1, d2 drives rst into both
*   flip-flops. The NOR's PMOS stack is two half-width stacks in opposite
*   order, so its delay does not depend on which input falls last (with one
*   stack the reset came 18 ps later when ref was the late edge, which bent
*   the transfer near zero; doc/failures/pfd-reset-asymmetry.md).
*   The reset pulse (b low) is: NOR + d1 + d2 (the reset delay, about 120 ps
*   at tt) + n1 and p3 (about 45 ps). The delay is there so that the later
*   flip-flop's b and o1 have settled before the reset arrives: with the NOR
*   driving rst directly (three stages, 137 ps pulses) the PFD's gain near
*   zero offset was 1.24 times its large-offset gain, and with the chain it is
*   1.1 (doc/failures/pfd-short-reset.md).
*
* Ports
*   vdd, vss  supply 1.71 to 1.89 V; about 65 uA average at 200 MHz
*             (PFD and pump's input gates, bench below).
*   ref, fb   inputs, rail-to-rail 200 MHz clocks; each loads the bench's
*             100 ohm with the gates of p2 and n2 (2 + 2.5 um, about 5 fF).
*   up, dn    outputs, rail-to-rail, high while ref (up) or fb (dn) leads,
*             both high for the reset pulse each cycle; upb, dnb their
*             complements. Each output is one inverter, Wn 1.26 / Wp 2.52,
*             made to drive the pump's NAND/NOR switch drivers (2.4 to 5.4 um
*             of gate, 4 to 9 fF with wire).
*
* Sizes (L 0.15 throughout: speed; the tables quoted are
* doc/tables/delay_inverter.md)
*   i1, i2: Wn 0.84 / Wp 1.68; i3, i5: Wn 1.26 / Wp 2.52; tg: 0.84 / 1.68.
*     The table gives Wn 1 um, 5 fF: 29.4 ps and Wn 0.42 um, 5 fF: 48.7 ps;
*     the outputs see 5 to 10 fF, so Wn 1.26 (about 30 ps) keeps the edges
*     short against the 130 to 230 ps pulse. Wp = 2 Wn equalises tpHL and
*     tpLH (the table's rows: 29.0 against 29.8 ps at Wn 1 um, 5 fF).
*   Flip-flop: n2, n3 2.5 um in series (b falls in about 40 ps into the NOR
*     and i1, about 8 fF); p1, p2 2 um in series (a precharges within a
*     2.5 ns half period with margin); n1 2.5 um and p3 4 um: the reset's own
*     part of the pulse (rst rising to b high) is about 45 ps at tt; they were
*     raised from 1.5 and 3 um to shorten the pulse by 15 ps at ss_hot.
*   NOR: PMOS 1.5 um in each of the four positions (two stacks), NMOS 0.42:
*     its rising output is the slow edge that sets the delay; d1 0.84 / 1.68;
*     d2 1.68 / 3.36 drives rst (four reset gates, 9 um, about 12 fF).
*   No keeper: a weak cross-coupled pair between o2 and t1 (tried first, L 1
*     and then L 0.15) fought the drivers and swallowed the pulses at ff_cold.
*
* Measured (python3 -m athalf.pumpbench all: benches/pfd.sp, the PFD driving
* this project's cp, ref and fb through 100 ohm with 50 ps edges, vctrl held
* at 0.85 V, ib sunk by a 20 uA bench source; schematic with wire loads)
*                                      tt      ss_hot   ff_cold
*   reset pulse, up / dn (ps)         172 / 168   231 / 226   129 / 126
*   skew up-upb / dn-dnb (ps)         3.8 / 2.0   5.6 / 2.0   4.6 / 0.5
*   PFD+CP gain near 0, +-10 ps (uA)  113.2   113.7   113.4
*   PFD+CP gain over +-200 ps (uA)    99.2   101.1   97.6
*   charge at zero offset (fC)        -0.61   -1.06   -0.32
*   lock offset, charge = 0 (ps)      +5.4   +9.3   +2.9
*   supply (uA, average)              65   63   66
*   No dead zone: the charge per cycle changes linearly through zero, at
*   about 113 uA x offset, down to +-5 ps (the gain at +-5 ps equals that at
*   +-10 ps at each corner); charge per cycle against offset -200 to 200 ps
*   is in build/dev/pumpbench/CORNER/ after a run. The reset pulse at
*   ss_hot exceeds 200 ps (the slow corner's delay chain); see the cp header
*   for why the pump wants pulses this long.
*
* Wire loads: each internal net 0.5 fF (about 5 um of metal 1 at 0.1 fF/um
* inside a cell of about 15 x 10 um); rst 2 fF (about 20 um, to both
* flip-flops). The output nets' runs to the pump are the level above's; 1 fF
* each stands for their stub inside the cell.
.subckt pfd vdd vss ref fb up upb dn dnb
* flip-flop clocked by ref: au precharges while ref is low, bu falls on its rising edge
Xp1u n1u rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2u au ref n1u vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1u au rst vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp3u bu au vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2u bu ref n2u vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xn3u n2u au vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* o1u: bu inverted (active high); it drives both output paths
Xi1un o1u bu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1up o1u bu vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* up: two inversions of o1u
Xi2un o2u o1u vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2up o2u o1u vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xi3un up o2u vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xi3up up o2u vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* upb: an always-on transmission gate (one inverter's delay), then one inversion of o1u
Xtgun t1u vdd o1u vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtgup t1u vss o1u vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xi5un upb t1u vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xi5up upb t1u vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* flip-flop clocked by fb: ad precharges while fb is low, bd falls on its rising edge
Xp1d n1d rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp2d ad fb n1d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1d ad rst vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp3d bd ad vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2d bd fb n2d vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xn3d n2d ad vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* o1d: bd inverted (active high); it drives both output paths
Xi1dn o1d bd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi1dp o1d bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* dn: two inversions of o1d
Xi2dn o2d o1d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi2dp o2d o1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xi3dn dn o2d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xi3dp dn o2d vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* dnb: an always-on transmission gate (one inverter's delay), then one inversion of o1d
Xtgdn t1d vdd o1d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtgdp t1d vss o1d vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xi5dn dnb t1d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xi5dp dnb t1d vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* reset: NOR of bu and bd (high while both flip-flops are set); its PMOS stack is two
* half-width stacks in opposite order, so that its delay is the same whichever input falls last
Xnop1 nra bu vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnop2 rn bd nra vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnop3 nrb bd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnop4 rn bu nrb vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnon1 rn bu vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnon2 rn bd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xd1n rnb rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xd1p rnb rn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xd2n rst rnb vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xd2p rst rnb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* wire loads (estimates, see the header)
Ccw_n1u n1u vss 0.5f
Ccw_au au vss 0.5f
Ccw_bu bu vss 0.5f
Ccw_n2u n2u vss 0.5f
Ccw_o1u o1u vss 0.5f
Ccw_o2u o2u vss 0.5f
Ccw_t1u t1u vss 0.5f
Ccw_n1d n1d vss 0.5f
Ccw_ad ad vss 0.5f
Ccw_bd bd vss 0.5f
Ccw_n2d n2d vss 0.5f
Ccw_o1d o1d vss 0.5f
Ccw_o2d o2d vss 0.5f
Ccw_t1d t1d vss 0.5f
Ccw_nra nra vss 0.5f
Ccw_nrb nrb vss 0.5f
Ccw_rn rn vss 0.5f
Ccw_rnb rnb vss 0.5f
Ccw_rst rst vss 2f
Ccw_up up vss 1f
Ccw_upb upb vss 1f
Ccw_dn dn vss 1f
Ccw_dnb dnb vss 1f
.ends pfd
