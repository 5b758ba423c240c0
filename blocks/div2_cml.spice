* div2_cml: CML master-slave divide-by-2, 2.40 GHz differential in, 1.20 GHz
* differential CML out.
*
* Topology: two CML latches in a ring. Each latch is a clock pair on a tail
* mirrored from ib; one clock device feeds the tracking (data) pair, the
* other the cross-coupled regenerative pair; both pairs share res_high_po
* loads to vdd. The master (mp/mn) tracks while inp > inn and holds while
* inn > inp; the slave (outp/outn) the reverse. The master's data pair takes
* the slave's output crossed (mp = not outp), so the ring toggles once a
* clock period: outp/outn at half the input frequency. All signal devices
* nfet_01v8_lvt at L 0.15 (speed, and the lowest VGS for the DC-coupled
* clock pair).
*
*   vdd --+-- XRmp -- mp        mn -- XRmn --+   (slave alike: XRsp, XRsn)
*             XNdm1 (g outp) XNdm2 (g outn) on ma    XNxm1/XNxm2 (cross) on mb
*             XNckm1 (g inp): ma -> tm     XNckm2 (g inn): mb -> tm
*             XNtm: tm -> vss (15 x the lvt diode XNd)
*
* Ports:
*   vdd, vss  supply 1.8 V +-5%. The block draws 0.62 to 0.63 mA at the
*             three corners (ib's 20 uA included; measured, see below). The
*             tails scale with ib: about 0.82 mA with ib at +30% (an estimate,
*             1.3 x 0.63 mA; the 26 uA run checked division only), well under
*             3 mA.
*   inp, inn  inputs: the tank nodes, DC-coupled to the clock pair's gates.
*             Tested with common mode 0.80 to 1.15 V and single-ended peak
*             amplitude 0.25 to 0.85 V (the vco header gives 0.94 to 1.10 V
*             and 0.52 to 0.77 V). Load on the tank, each leg (measured at the
*             fundamental, 2.40 GHz, in oscillation): 16.0 fF (tt), 17.1 fF
*             (ss_hot), 15.3 fF (ff_cold), in parallel with 0.5 MOhm or more.
*   outp, outn  outputs: CML at half the input frequency, high level at vdd,
*             single-ended swing 0.44 to 0.55 V peak to peak (measured);
*             loaded by cml2cmos's coupling capacitors and 3 fF of wire.
*   ib        input: the gate and drain of the diode-connected pfet XPd to
*             vdd; the bias block sinks 20 uA nominal from it. ib sits at
*             about vdd - 1.1 V (0.68 V at tt, 0.72 V at ss_hot, 0.69 V at
*             ff_cold with 20 uA, measured).
*
* Sizes and reasons (tables: doc/tables/*.md, typical corner, |VDS| 0.9 V):
* - Tails XNtm, XNts nfet_01v8_lvt W 30 L 0.5 (30 fingers of 1 um), 15 x XNd
*   (W 2 L 0.5): 300 uA each from the 20 uA of ib (copied 1:1 by XPm).
*   10 uA/um: doc/tables/gmid_nfet_01v8_lvt.md, ID/W, gm/ID 10, L 0.5:
*   9.17 uA/um, |Vdsat| 0.166 V. Low Vdsat because the tail node sits at the
*   tank's common mode less the clock device's VGS: 0.19 to 0.25 V on
*   average with a 0.8 V common mode and 0.3 V amplitude (dev sweep of
*   div2_cml alone), where the tail is at the edge of saturation and its
*   current drops by some 10%; 0.5 to 0.66 V at a 1.1 V common mode.
*   L 0.5 for a mirror ratio that does not move with the tail node.
* - Clock pairs nfet_01v8_lvt W 8 L 0.15 (2 fingers): at the crossing each
*   carries 150 uA, 19 uA/um, between doc/tables/gmid_nfet_01v8_lvt.md,
*   ID/W, gm/ID 12, L 0.15 (22.8 uA/um) and gm/ID 15 (12.7 uA/um): |VGS|
*   about 0.71 V (|VGS| rows 0.724 and 0.680 V). Wider would lower VGS (more
*   tail headroom) at the cost of the tank's load: these two gates a leg
*   (one of each latch) give the 16 to 17 fF above.
* - Data and cross pairs nfet_01v8_lvt W 6 L 0.15 (2 fingers): 150 uA a side
*   at the balance point, 25 uA/um: between gmid_nfet_01v8_lvt.md, ID/W,
*   gm/ID 10 (32.7 uA/um) and gm/ID 12 (22.8 uA/um), gm/ID about 11.5, gm
*   about 1.7 mS: gm R about 2.5 with the 1.47 kOhm load, so the holding
*   latch regenerates (the first cut had gm R 1.16 and did not:
*   doc/failures/div-cml-weak-latch.md). fT at that density about 70 GHz
*   (gmid_nfet_01v8_lvt.md, fT, gm/ID 10 to 12, L 0.15: 74.7 to 63.5 GHz).
* - Loads res_high_po w 0.69 l 2.0: 1.47 kOhm at tt (head 0.41 kOhm + body
*   325 Ohm/sq x 2.25 / 0.69, from the kit's equations), 1.31 to 1.62 kOhm
*   over the res corners; swing 0.3 mA x 1.47 kOhm = 0.44 V, some five times
*   the pairs' ID/gm (about 0.09 V), so that it switches the next pair fully;
*   time constant about 1.47 kOhm x 20 fF = 30 ps against the 208 ps half
*   period at 2.40 GHz.
* - Bias: XPd pfet_01v8 W 8 L 0.5 (4 fingers) at 20 uA, 2.5 uA/um: near
*   doc/tables/gmid_pfet_01v8.md, ID/W, gm/ID 10, L 0.5 (2.13 uA/um), |VGS|
*   about 1.11 V (|VGS| row 1.109 V): ib at about 0.68 V leaves the bias's
*   sink ample headroom at 1.71 V. XPm equal to XPd (1:1); XNd lvt W 2 L 0.5
*   at the tails' density.
*
* Measured (python3 -m athalf.divbench CORNER: the fbdiv level on
* transistors, tank at the vco header's common mode and amplitude of the
* corner through 100 Ohm a leg, 20 uA bench sink on ib, kick of 0.02 pC on
* outp after power-up; figures of the whole chain, which divides by exactly
* 12 only if this block divides by 2):
*   corner   tank cm/amp (V)  swing (V pp)  Cin (fF)  current (mA)  divides
*   tt       1.03 / 0.66      0.49          16.0      0.63          1.0 to 4.5 GHz
*   ss_hot   0.97 / 0.63      0.55          17.1      0.63          1.0 to 4.5 GHz
*   ff_cold  1.10 / 0.68      0.44          15.3      0.62          1.0 to 4.5 GHz
*   (1.0 and 4.5 GHz are the ends of the sweep, not limits found.) At every
*   corner it also divides at 2.40 GHz with amplitude 0.25 and 0.6 V, with
*   0.8 V / 0.25 V and 1.15 V / 0.85 V, and with ib at 14 and 26 uA.
*   Alone (dev sweep, 10 fF loads, 0.8 V / 0.3 V tank) it divided up to
*   4.2 GHz, the highest point tried, at all three corners.
*
.subckt div2_cml vdd vss inp inn outp outn ib
* Bias: ib diode, 1:1 copy into the lvt diode, 15:1 tails (300 uA each)
XPd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.45 as=1.45 pd=11.45 ps=11.45 nf=4
XPm nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.45 as=1.45 pd=11.45 ps=11.45 nf=4
XNd nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.435 as=0.435 pd=3.87 ps=3.87 nf=2
XNtm tm nb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=4.495 as=4.495 pd=39.99 ps=39.99 nf=30
XNts ts nb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=4.495 as=4.495 pd=39.99 ps=39.99 nf=30
* Master latch: clock pair (tracks while inp > inn), data pair, cross pair
XNckm1 ma inp tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.74 as=1.74 pd=12.87 ps=12.87 nf=2
XNckm2 mb inn tm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.74 as=1.74 pd=12.87 ps=12.87 nf=2
* Slave latch: clock pair (tracks while inn > inp)
XNcks1 sa inn ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.74 as=1.74 pd=12.87 ps=12.87 nf=2
XNcks2 sb inp ts vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=1.74 as=1.74 pd=12.87 ps=12.87 nf=2
* Master data pair: the slave output crossed (mp = not outp): the toggle
XNdm1 mp outp ma vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
XNdm2 mn outn ma vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
XNxm1 mp mn mb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
XNxm2 mn mp mb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
* Slave data pair (outp = mp) and its cross pair
XNds1 outp mn sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
XNds2 outn mp sa vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
XNxs1 outp outn sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
XNxs2 outn outp sb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.305 as=1.305 pd=9.87 ps=9.87 nf=2
* Loads: res_high_po w 0.69 l 2, about 1.47 kOhm at tt
XRmp vdd mp vss sky130_fd_pr__res_high_po w=0.69 l=2.0
XRmn vdd mn vss sky130_fd_pr__res_high_po w=0.69 l=2.0
XRsp vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=2.0
XRsn vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=2.0
* Wire loads (metal 1/2 at about 0.1 fF/um with fringe):
* mp, mn: about 30 um each, from the loads along the master's pairs to the slave's data gates
Ccw_mp mp vss 3f
Ccw_mn mn vss 3f
* outp, outn: about 20 um each from the slave to the master data gates and the block edge
Ccw_outp outp vss 2f
Ccw_outn outn vss 2f
* ma, mb, sa, sb: about 10 um each between a clock device and its pair
Ccw_ma ma vss 1f
Ccw_mb mb vss 1f
Ccw_sa sa vss 1f
Ccw_sb sb vss 1f
* tm, ts: about 20 um each, tail device (30 fingers) to the clock pair
Ccw_tm tm vss 2f
Ccw_ts ts vss 2f
* nb: about 20 um, the gate line from XNd along both tails
Ccw_nb nb vss 2f
* ib: about 10 um inside the block (the route from the bias is the level above's)
Ccw_ib ib vss 1f
.ends div2_cml
