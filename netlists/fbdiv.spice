* fbdiv: the feedback divider of Athalf, divide by 12 from the 2.40 GHz tank
* to the 200 MHz feedback clock fb of the PFD, its 200 MHz copy fb200 for the
* logic's band search, and the divide by 4 of that copy, the 50 MHz fb50 for
* the logic's lock detector.
*
*   inp/inn 2.40 GHz (tank, DC-coupled) -> div2_cml -> c1p/c1n 1.20 GHz CML
*   -> cml2cmos -> c1 1.20 GHz rail to rail -> div2_tspc -> c2 600 MHz
*   -> div3_cmos -> fb 200 MHz (duty 1/3; the PFD uses rising edges)
*   div3_cmos aux -> fb200 200 MHz (fb's copy, its own buffer; a port, to the
*   logic's band search)
*   fb200 -> div2_tspc -> f100 100 MHz -> div2_tspc -> fb50 50 MHz
* fb carries the PFD alone: fb200 and the divide-by-4 of fb50 hang on
* div3_cmos's second output aux, not on fb. A div2_tspc's clock input presents a load
* that depends on its state, which toggles every fb cycle; on fb it made
* fb's edge delay alternate from one cycle to the next by 3.4 ps (tt) to
* 4.5 ps (ss_hot) (doc/failures/div-fb-alternation.md).
*
* Ports: vdd, vss supply; inp, inn the tank nodes (the gates of div2_cml's
* clock pair); ib the gate and drain of div2_cml's diode-connected pfet_01v8
* (the bias block sinks 20 uA from it); fb, fb50, fb200 rail-to-rail outputs.
* No .include here: the level above includes this file and the cells.
*
* Wire loads of the nets between the blocks (estimates for a compact row of
* blocks: metal 1/2 at about 0.1 fF/um with its fringe):
*   c1p, c1n  about 30 um each from div2_cml's slave outputs to the coupling
*             capacitors of cml2cmos, 3 fF (equal on both legs so that the
*             CML pair stays balanced)
*   c1        about 20 um from cml2cmos to the first div2_tspc, 2 fF
*   c2        about 20 um from that div2_tspc to div3_cmos, 2 fF
*   fb        about 20 um inside this level to the level's edge, 2 fF
*             (the route to the PFD is the level above's)
*   fb200     about 15 um from div3_cmos to the first div2_tspc of fb50 and
*             about 20 um more on to the level's edge toward the logic,
*             3.5 fF (the route to the logic is the level above's)
*   f100      about 15 um between the two div2_tspc of fb50, 1.5 fF
*   fb50      about 20 um to the level's edge, 2 fF
*
* Measured (python3 -m athalf.divbench CORNER, full runs at tt, ss_hot and
* ff_cold with this netlist; benches/fbdiv.sp: the tank as a differential
* sine at the vco header's common mode and amplitude of the corner through
* 100 Ohm a leg, ib from a 20 uA bench sink, fb loaded by 5 fF, fb50 by
* 10 fF, from power-up; windows start 15 ns after it):
*   corner   fb period / input  fb (MHz)  fb50 / fb  range tried (GHz)  current (mA)
*   tt       12 in every one    200.000   4          1.0 to 4.5, all    0.870
*   ss_hot   12 in every one    200.001   4          1.0 to 4.5, all    0.855
*   ff_cold  12 in every one    200.000   4          1.0 to 4.5, all    0.914
* fb's edge delay from the ideal tank's zero crossing, change from one fb
* cycle to the next (fb_alternation_ps, mean over the last 20 fb cycles):
*   corner   now (fb50's divider on aux)  before (on fb)  without fb50's divider
*   tt       0.063 ps                     3.45 ps         0.003 ps
*   ss_hot   0.113 ps                     4.55 ps         0.017 ps
*   ff_cold  0.031 ps                     2.90 ps         0.005 ps
* fb's 10-90% rise: 108.8, 145.1, 88.7 ps (before 109.2, 143.6, 88.9 ps);
* fb's mean delay from the tank's crossing: 266, 411, 151 ps (before 259,
* 401, 145 ps), at tt, ss_hot, ff_cold.
* Current by block at tt (uA): div2_cml 628 (ib's 20 included), cml2cmos 134,
* div2_tspc at 1.2 GHz 43, div3_cmos 53, the two div2_tspc of fb50 8 and 4.
* At each corner the chain also divides by 12 at 2.40 GHz with tank
* amplitude 0.25 and 0.6 V, with 0.8 V / 0.25 V and 1.15 V / 0.85 V (common
* mode / amplitude), and with ib at 14 and 26 uA. fb's duty is 0.34, fb50's
* 0.50. div2_cml's input: 16.0 fF (tt), 17.1 fF (ss_hot), 15.3 fF (ff_cold)
* a leg at 2.40 GHz. Three mismatch samples at ss_hot (seeds 1 to 3, main
* deck, --quick, this netlist) divide by 12 and fb50 by 4 as well, with
* fb_alternation_ps 0.117, 0.113, 0.097.
* With fb200 made a port (aux's wire 3.5 fF, the bench's 10 fF on fb200;
* python3 -m athalf.divbench tt --quick, schematic, before and after, fb's
* figures from the run's waves): fb's mean delay from the tank's crossing
* 266.1 -> 265.8 ps, its 10-90% rise 108.8 -> 108.1 ps, fb_alternation_ps
* 0.063 -> 0.019, fb_duty 0.3434 -> 0.3433, div3_cmos 53.1 -> 57.5 uA (the
* 12 fF more on aux at 200 MHz), the other blocks unchanged; the other
* corners and the sweep were not rerun.
.subckt fbdiv vdd vss inp inn ib fb fb50 fb200
Xcml vdd vss inp inn c1p c1n ib div2_cml
Xc2c vdd vss c1p c1n c1 cml2cmos
Xt600 vdd vss c1 c2 div2_tspc
Xd3 vdd vss c2 fb fb200 div3_cmos
Xt100 vdd vss fb200 f100 div2_tspc
Xt50 vdd vss f100 fb50 div2_tspc
Ccw_c1p c1p vss 3f
Ccw_c1n c1n vss 3f
Ccw_c1 c1 vss 2f
Ccw_c2 c2 vss 2f
Ccw_fb fb vss 2f
Ccw_fb200 fb200 vss 3.5f
Ccw_f100 f100 vss 1.5f
Ccw_fb50 fb50 vss 2f
.ends fbdiv
