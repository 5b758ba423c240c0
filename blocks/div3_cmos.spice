* div3_cmos: static CMOS divide-by-3: two master-slave flip-flops and a NOR.
*
* Topology: flip-flop 1 takes d1 = NOR(q1, q2), flip-flop 2 takes q1; both
* change on clk's rising edge. The state (q1, q2) runs 00 -> 10 -> 01 -> 00,
* and the fourth state 11 goes to 01: there is no lock-up state.
* out = q2 (high one clk period in three, duty 1/3), buffered from qb2; the
* PFD uses its rising edges only. aux = q2 as well, from its own inverter on
* qb2: the clock of fb50's divide-by-4, kept off out (see Why aux).
* Each flip-flop: a master latch, transparent while clk is low (transmission
* gate XNtm/XPtm, inverter im, clocked feedback inverter fm that holds m
* while clk is high), then a slave latch transparent while clk is high (XNts/
* XPts, inverter is, clocked feedback fs). Static: every node is driven in
* both clock phases, so the block holds its state at any low frequency.
* A local buffer makes ckb = not clk and cki = clk (two inverters), so that
* the flip-flops see equal, sharp phases and clk sees one inverter.
*
* Ports:
*   vdd, vss  supply 1.8 V +-5%; 52 to 55 uA at 600 MHz in (fbdiv, measured).
*   clk       input, rail to rail, 600 MHz from the first div2_tspc; one
*             inverter's gates (XNc1/XPc1, about 3 fF).
*   out       output, rail to rail, clk / 3: the 200 MHz fb of the PFD,
*             duty 0.34; it drives the PFD's input and the wire, nothing else.
*   aux       output, rail to rail, clk / 3, in phase with out (the same node
*             qb2, its own inverter): the clock of the divide-by-4 of fb50
*             (a div2_tspc clock input, about 5 fF, and its wire).
*
* Why aux: a div2_tspc's clock input presents a load that depends on its
* state, and the first divider of fb50 changes state on every fb edge. When
* it hung on out, fb's rising edge came alternately early and late: its
* delay from the input changed by 3.45 ps (tt), 4.55 ps (ss_hot), 2.90 ps
* (ff_cold) from one fb cycle to the next, a third to nearly half of the 10 ps
* peak-to-peak budget of rows lock_tt and lock (signoff/athalf.limits.toml);
* without that divider it changed by 0.02 ps or less
* (doc/failures/div-fb-alternation.md). The other cure, an input inverter
* pair inside div2_tspc, would put two more stages into every div2_tspc,
* the 1.2 GHz one included (its margin at ss_hot and its current), and
* would still couple the state through one gate's Miller capacitance, as
* aux does; aux costs one inverter at 200 MHz, and fixes the one net whose
* timing the PFD reads.
*
* Sizes and reasons (L 0.15 everywhere):
* - Transmission gates and the latch inverters nfet W 0.5 / pfet W 1.0: each
*   drives one gate pair and a few fF; near doc/tables/delay_inverter.md,
*   Wn 0.42 um, 2 fF: 30.4 ps and 5 fF: 48.7 ps, so that a flip-flop's
*   clock-to-q plus the NOR stays a few hundred ps at ss_hot, well inside
*   the 1.67 ns period at 600 MHz.
* - Clocked feedback inverters nfet and pfet W 0.42 (the kit's least): they
*   only keep a node against leakage and are off while the gate in front
*   writes it.
* - Clock buffer nfet W 0.75 / pfet W 1.5: each of ckb, cki drives eight
*   gates and 3 fF of wire, about 12 fF: near delay_inverter.md, Wn 1 um,
*   10 fF: 41.9 ps.
* - NOR: series pfets W 2 (two in series, twice a lone one), nfets W 0.5.
* - Output buffer of out nfet W 0.5 / pfet W 1.5: fb's load is now the PFD
*   and the wire (about 9 fF with this inverter's drains); the width is set
*   so that fb's edge stays what it was with the earlier W 1 / W 3 buffer
*   and fb50's divider on it (near doc/tables/delay_inverter.md, Wn 0.42 um,
*   10 fF: 77.9 ps): fb's 10-90% rise in fbdiv's bench 108.8 ps at tt
*   (109.2 ps before), 145.1 ps at ss_hot (143.6), 88.7 ps at ff_cold (88.9).
*   W 1 / 3 here gave 88 ps at tt, W 0.6 / 1.8 100 ps, W 0.42 / 1.3 117 ps.
* - Output buffer of aux nfet W 0.75 / pfet W 2.25: one div2_tspc clock
*   input and its wire, about 7.5 fF, at 200 MHz (delay_inverter.md, Wn
*   1 um, 5 fF: 29.4 ps and 10 fF: 41.9 ps); 3 to 1 like out's buffer for
*   about equal rise and fall into the TSPC's clocked devices.
*
* Start from any state: in the bench's states check each of the 16 levels
* of the four latches (m1, q1, m2, q2) at t = 0 divides by exactly 3 within
* 3 ns, on out and on aux, at tt, ss_hot and ff_cold (16 of 16 at each);
* and the chain starts from power-up.
*
* Measured:
* - Alone, clock from a pulse through two kit inverters (Wn/Wp 1/3 um), 10 fF
*   load (dev sweep, with the earlier single W 1 / 3 output buffer): divides
*   by 3 at 0.2, 0.6, 1.2, 2.0 GHz at every corner; at ss_hot it fails at
*   2.2 GHz (ratio 4), at tt at 3.0 GHz, at ff_cold it still divides at
*   3.0 GHz: fmax at ss_hot 2.0 to 2.2 GHz, 3.3 times the 600 MHz it takes.
*   With the two buffers, 10 fF on out and on aux (rerun at 0.6, 2.0, 2.2 GHz
*   ss_hot, 2.0 and 3.0 GHz tt and ff_cold): the same, divides at 2.0 GHz at
*   every corner, fails at 2.2 GHz at ss_hot and at 3.0 GHz at tt, divides
*   at 3.0 GHz at ff_cold.
* - In fbdiv (python3 -m athalf.divbench CORNER, full runs at tt, ss_hot and
*   ff_cold): fb is exactly fin / 12 in every period from 1.0 to 4.5 GHz in
*   (250 MHz to 1.125 GHz here) at the three corners, and fb50 is fb / 4.
*   fb_alternation_ps (fb's edge delay, change from one fb cycle to the
*   next, mean over 20 cycles): 0.063 (tt), 0.113 (ss_hot), 0.031 (ff_cold),
*   against 3.45, 4.55, 2.90 with fb50's divider on out; 0.097 to 0.117 in
*   three mismatch samples at ss_hot. Current 53.1, 51.7, 55.0 uA.
.subckt div3_cmos vdd vss clk out aux
* local clock buffer
XNc1 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1
XPc1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XNc2 cki ckb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1
XPc2 cki ckb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
* flip-flop 1: master latch (transparent with clk low), slave latch (transparent with clk high)
XNtm1 d1 ckb m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPtm1 d1 cki m1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XNim1 mb1 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPim1 mb1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPfm1a pfm1 mb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPfm1b m1 ckb pfm1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfm1b m1 cki qfm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfm1a qfm1 mb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNts1 mb1 cki qb1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPts1 mb1 ckb qb1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XNis1 q1 qb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPis1 q1 qb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPfs1a pfs1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPfs1b qb1 cki pfs1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfs1b qb1 ckb qfs1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfs1a qfs1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* flip-flop 2: master latch (transparent with clk low), slave latch (transparent with clk high)
XNtm2 q1 ckb m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPtm2 q1 cki m2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XNim2 mb2 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPim2 mb2 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPfm2a pfm2 mb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPfm2b m2 ckb pfm2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfm2b m2 cki qfm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfm2a qfm2 mb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNts2 mb2 cki qb2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPts2 mb2 ckb qb2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XNis2 q2 qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPis2 q2 qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPfs2a pfs2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XPfs2b qb2 cki pfs2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfs2b qb2 ckb qfs2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
XNfs2a qfs2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
* next-state gate: d1 = NOR(q1, q2)
XPn1 pn q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XPn2 d1 q2 pn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XNn1 d1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XNn2 d1 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
* output buffers, each its own inverter from qb2: out = q2 (fb, to the PFD alone) and
* aux = q2 (the divide-by-4 of fb50), so that aux's state-dependent load is not on out
XNo out qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1
XPo out qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XNa aux qb2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1
XPa aux qb2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 nf=1
* Wire loads (metal 1 at about 0.1 fF/um with fringe), a compact cell:
* ckb, cki: about 30 um each, the clock lines along both flip-flops'
* transmission gates and feedback stages
Ccw_ckb ckb vss 3f
Ccw_cki cki vss 3f
* m1, m2, qb1, qb2 (latch storage nodes) and mb1, mb2, q1, q2 (latch
* outputs): about 8 um each
Ccw_m1 m1 vss 0.8f
Ccw_m2 m2 vss 0.8f
Ccw_mb1 mb1 vss 0.8f
Ccw_mb2 mb2 vss 0.8f
Ccw_qb1 qb1 vss 0.8f
Ccw_qb2 qb2 vss 0.8f
* q1 also runs to the NOR and to flip-flop 2's input: about 15 um
Ccw_q1 q1 vss 1.5f
* q2 runs back to the NOR: about 15 um
Ccw_q2 q2 vss 1.5f
* d1: about 8 um from the NOR to flip-flop 1
Ccw_d1 d1 vss 0.8f
* pn, and the series nodes of the feedback stages: about 3 um each
Ccw_pn pn vss 0.3f
Ccw_pfm1 pfm1 vss 0.3f
Ccw_pfm2 pfm2 vss 0.3f
Ccw_pfs1 pfs1 vss 0.3f
Ccw_pfs2 pfs2 vss 0.3f
Ccw_qfm1 qfm1 vss 0.3f
Ccw_qfm2 qfm2 vss 0.3f
Ccw_qfs1 qfs1 vss 0.3f
Ccw_qfs2 qfs2 vss 0.3f
* clk: about 8 um to the clock buffer's gates
Ccw_clk clk vss 0.8f
* out: about 10 um to the cell's edge
Ccw_out out vss 1f
* aux: about 10 um to the cell's edge, beside out
Ccw_aux aux vss 1f
.ends div3_cmos
