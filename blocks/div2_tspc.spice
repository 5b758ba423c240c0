* div2_tspc: TSPC divide-by-2 (true single-phase clock flip-flop, its
* inverted output fed back to its data input), with an output inverter.
*
* Topology (rising-edge flip-flop, nine devices, then the output inverter):
*   stage 1, clk low transparent:  XP1 (g qb) - XP2 (g clk) - a - XN1 (g qb)
*            a = not qb while clk is low
*   stage 2, precharged while clk low: XP3 (g clk) pulls b high; with clk
*            high b = not a through XN2 (g a) over XN3 (g clk)
*   stage 3, evaluates with clk high: XP4 (g b) - qb - XN4 (g clk) - XN5 (g b)
*            qb = not b = not (previous qb): it toggles on each rising edge
*   out: XN6/XP6 inverter of qb (the load never sits on the feedback node)
* Each stage holds its node on a capacitor when it is not driven, so a period
* has a longest half: 5 ns at 100 MHz (the second divider of clk50 and fb50)
* was checked at 125 °C (ss_hot) and divides (see Measured).
* Start from any state: qb, a and b take every one of their 8 levels at t = 0
* in the bench's states check and each one divides correctly within 3 ns;
* there is no reset port.
*
* Ports:
*   vdd, vss  supply 1.8 V +-5%; 43 uA at 1.2 GHz in, 8 uA at 200 MHz, 4.3 uA
*             at 100 MHz (tt, in the fbdiv level).
*   clk       input, rail to rail (cml2cmos, div3_cmos or the reference);
*             gates XP2, XP3, XN3, XN4: about 5 fF.
*   out       output, rail to rail at half clk's frequency, duty about 50%;
*             drives the next stage and its wire.
*
* Sizes and reasons (L 0.15 everywhere, the fastest):
* - Clocked devices XP2, XP3 pfet W 2; XN3, XN4 nfet W 1.5: the n devices sit
*   in series pairs (XN2-XN3, XN4-XN5), so each is wider than a lone one;
*   the p devices are about 1.3 times the n ones where a pfet pulls up alone
*   (XP3, XP4) and as wide as XP1 in the series pull-up of stage 1.
* - XP1 pfet W 2, XN1 nfet W 0.75: XN1 only has to pull a down within clk's
*   low half; a small XN1 lightens qb, the feedback node.
* - XN2, XN5 nfet W 1.5, XP4 pfet W 2, as above.
* - Output XN6/XP6 nfet W 1 / pfet W 3: near doc/tables/delay_inverter.md,
*   Wn 1 um, 5 fF: 29.4 ps and 10 fF: 41.9 ps (Wp 2 um there).
* - The widths lie between those of doc/tables/delay_tspc.md, ss_hot,
*   Wn 0.84/Wp 1.68, 5 fF: delay 103.2 ps, fmax 5.61 GHz and Wn 1.5/Wp 3,
*   5 fF: delay 92.0 ps, fmax 6.39 GHz: some five times the 1.2 GHz of
*   the first stage of fbdiv at the slowest corner.
*
* Measured:
* - Alone, clock from a pulse through two kit inverters (Wn/Wp 1/3 um), 5 fF
*   load (dev sweep): divides at 3.6, 4.0, 4.4 and 4.8 GHz at ss_hot, tt and
*   ff_cold; at 5.2 GHz at ss_hot its output no longer reaches vss (0.21 V).
*   With 10 fF it divided at 0.1, 0.2, 1.2, 2.4 and 3.6 GHz at every corner.
* - In fbdiv (python3 -m athalf.divbench CORNER): the first stage at 1.2 GHz
*   and the two of fb50 at 200 and 100 MHz divide exactly at tt, ss_hot and
*   ff_cold, from power-up, with fin from 1.0 to 4.5 GHz (2.25 GHz here).
* - The clk50 check of the same bench (two of them on a 200 MHz reference,
*   50 ps edges through 50 Ohm, 10 fF load): 4 reference periods in every
*   clk50 period at the three corners, duty 0.503 to 0.505.
* - Its clock input's load depends on its state, which changes on every
*   rising clock edge: a clock net with a source resistance then moves its
*   edge by a different amount on alternate cycles. On fb (div3_cmos out,
*   about 9 fF besides) it made fb's edge delay alternate by 3.45 ps (tt),
*   4.55 ps (ss_hot), 2.90 ps (ff_cold); so fb50's divider takes div3_cmos's
*   separate output aux (doc/failures/div-fb-alternation.md). On the
*   reference through 50 Ohm (the clk50 check, ref_alternation_ps): 0.089
*   (tt), 0.081 (ss_hot), 0.102 ps (ff_cold).
.subckt div2_tspc vdd vss clk out
XP1 n1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XP2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XN1 a qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 nf=1
XP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XN2 b a n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XN3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XP4 qb b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XN4 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XN5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XN6 out qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XP6 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* Wire loads (metal 1 at about 0.1 fF/um with fringe), a compact cell:
* n1, n2, n3: about 3 um each, between two series devices
Ccw_n1 n1 vss 0.3f
Ccw_n2 n2 vss 0.3f
Ccw_n3 n3 vss 0.3f
* a, b: about 8 um each, from one stage to the next stage's gates
Ccw_a a vss 0.8f
Ccw_b b vss 0.8f
* qb: about 12 um, stage 3 to the output inverter and back to stage 1
Ccw_qb qb vss 1.2f
* clk: about 15 um along the four clocked gates
Ccw_clk clk vss 1.5f
* out: about 10 um to the cell's edge
Ccw_out out vss 1f
.ends div2_tspc
