* cml2cmos: CML (1.20 GHz, from div2_cml) to rail-to-rail CMOS, self-biased:
* no bias current, no ib port.
*
* Topology: two equal legs. Each: a MIM coupling capacitor XCc from the CML
* output to the input x of an inverter (XN1/XP1) whose feedback resistor XRf
* (res_xhigh_po, output y back to input x) holds it at its own switching
* threshold, where its gain is highest; a second inverter (XN2/XP2)
* restores full swing. The inp leg makes out (out follows inp: two
* inversions); the inn leg is its replica, so that div2_cml's two outputs
* carry equal loads, and its output zn is left unloaded but for its wire.
*
*   inp --||-- xp --[XN1p/XP1p]-- yp --[XN2p/XP2p]-- out
*        XCcp   |                |
*               +----- XRfp -----+
*
* Why AC coupling: the CML output's common mode is near vdd (high level at
* vdd, swing about 0.5 V). An NMOS pair with a PMOS mirror load would have
* its tail at the higher input less one VGS, about 1.0 V, and its output
* could not fall below that: too little for an inverter to follow. The
* coupling capacitor moves the signal to the level that an inverter wants
* whatever the common mode, and duty stays near 50% (the self-bias centres
* the signal on the threshold).
*
* Ports:
*   vdd, vss  supply 1.8 V +-5%; 0.12 to 0.18 mA (measured, see below).
*   inp, inn  inputs: div2_cml's outputs, CML at 1.2 GHz, 0.44 to 0.55 V
*             peak to peak; each sees XCc in series with the inverter's gate
*             (about 15 fF) and the capacitor's bottom plate.
*   out       output, rail to rail, 1.2 GHz, rising edge about in phase with
*             inp - inn rising; drives the first div2_tspc's clock (about
*             6 fF of gates) and the level's 2 fF of wire.
* With no input (div2_cml without bias) out rests at the threshold, about
* 1 V, and the next inverter and the first div2_tspc draw a static current.
*
* Sizes and reasons:
* - XCc cap_mim_m3_1 6 x 6 um: 76 fF (2 fF/um2 on 6.15 x 6.15 um, the kit's
*   equation), against about 12 fF at x (XN1/XP1 gates, XRf's poly, wire):
*   87% of the CML swing reaches x. Bottom plate (c0, metal 3) on the CML
*   side, where its parasitic to substrate loads a low-impedance node.
* - XRf res_xhigh_po w 0.35 l 7: about 51 kOhm at tt (2 kOhm/sq x 6.94 /
*   0.27 um effective, from the kit's equations). With XCc it sets the
*   coupling's high-pass time constant near 4 ns (less by the inverter's
*   Miller gain), far below 1.2 GHz. The bench's window starts 15 ns after
*   power-up, and every period in it divides correctly.
* - XN1/XP1 nfet_01v8 W 1.5 / pfet_01v8 W 4.5 (2 fingers), L 0.15: Wp = 3 Wn
*   because the pfet gives about a third of the nfet's current at equal
*   |VGS| (W 5 L 0.15 at |VGS| 1.8 V, |VDS| 0.6 V, tt: 2.11 mA nfet, 0.62 mA
*   pfet, dev DC sweep), which puts the threshold near mid-supply: x rests at
*   0.89 V at tt (dev run with no input). Its gain at 1.2 GHz is not
*   measured as such (estimated 5 to 10 from gm over the load at y): a
*   30 mV input gives 0.07 to 1.75 V at out, 10 mV gives 0.61 to 1.34 V
*   (dev run at tt, 1.2 GHz, div2_tspc as load), against the 0.2 V and more
*   that arrive.
* - XN2/XP2 nfet W 1 / pfet W 3, L 0.15: near doc/tables/delay_inverter.md,
*   Wn 1 um, 10 fF: 41.9 ps (that table's Wp is 2 um; Wp 3 here balances
*   the rising and falling edges for the duty), a small part of the 833 ps
*   period.
*
* Measured (python3 -m athalf.divbench CORNER, in the fbdiv level on
* transistors at 2.40 GHz in, the corner's tank; see div2_cml):
*   corner   current (uA)  out duty
*   tt       134           0.504
*   ss_hot   121           0.499
*   ff_cold  180           0.519
* and the chain divides by exactly 12 from 1.0 to 4.5 GHz at each corner.
.subckt cml2cmos vdd vss inp inn out
XCcp inp xp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCcn inn xn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRfp yp xp vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRfn yn xn vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XN1p yp xp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XP1p yp xp vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.9787 as=0.9787 pd=7.62 ps=7.62 nf=2
XN2p out yp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XP2p out yp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XN1n yn xn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XP1n yn xn vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=0.9787 as=0.9787 pd=7.62 ps=7.62 nf=2
XN2n zn yn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XP2n zn yn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* Wire loads (metal 1/2 at about 0.1 fF/um with fringe):
* inp, inn: the MIM bottom plate (metal 3, 38 um2 over field, about 1.5 fF)
* and about 5 um of wire; the route from div2_cml is the level's
Ccw_inp inp vss 2f
Ccw_inn inn vss 2f
* xp, xn: about 15 um, top plate to the inverter's gates and XRf
Ccw_xp xp vss 2f
Ccw_xn xn vss 2f
* yp, yn, zn: about 10 um each between neighbouring inverters
Ccw_yp yp vss 1f
Ccw_yn yn vss 1f
Ccw_zn zn vss 1f
* out: about 10 um to the block's edge
Ccw_out out vss 1f
.ends cml2cmos
