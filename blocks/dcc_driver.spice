* dcc_driver: tapered inverter chain that drives the 200 fF clock load at 2.4 GHz.
*
* Topology: three inverters, XMi1 -> XMi2 -> XMi3, taper about 3.3 a stage; out is the
*   complement of in. The last stage also drives the detector's sampler (about 12 fF).
*
* Ports (order of doc/blocks.md)
*   vdd   supply 1.8 V +-5 %; at tt about 2.5 mA of the chain's 3.9 mA is this block and its
*         200 fF load (200 fF x 1.8 V x 2.4 GHz = 0.86 mA for the load alone)
*   vss   ground
*   in    rail-to-rail input from dcc_comparator
*   out   rail-to-rail clock (clk_out), 200 fF load plus the detector
*
* Sizes (L 0.15 all; Wp/Wn about 2.6 for near-equal rise and fall: doc/tables/delay_inverter.md,
*   Wn 1 um, Wp 2 um, 20 fF: tpHL 60.4 ps, tpLH 71.4 ps, so Wp/Wn = 2 leaves the rise
*   slower; the ratio is raised to about 2.6)
*   XMi1 Wn 3 Wp 8: input load on the comparator about 17 fF.
*   XMi2 Wn 10 Wp 26: drives XMi3's input (about 170 fF of gate with overlaps) at fan-out 3.3.
*   XMi3 Wn 32 Wp 84 (8 and 20 fingers): drives 200 fF + about 25 fF (detector and wire);
*     from doc/tables/delay_inverter.md, Wn 1 um, 200 fF: tpHL 419.5 ps, scaled by 1/32,
*     about 13 ps plus its intrinsic delay: edges of about 30 ps (10-90 %) at tt, so the
*     detector's sampling threshold and vdd/2 see nearly the same crossing.
.subckt dcc_driver vdd vss in out
XMi1n d1 in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi1p d1 in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMi2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XMi2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=6 ad=4.3983 as=4.3983 pd=32.3633 ps=32.3633
XMi3n out d2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
XMi3p out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=20 ad=12.789 as=12.789 pd=94.29 ps=94.29
Ccw_d1 d1 vss 2f  ; about 15 um of metal 1 between stage 1 and stage 2
Ccw_d2 d2 vss 4f  ; about 35 um of metal 1 spread along the 32 um-wide last stage
.ends dcc_driver
