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
*   XMi3 Wn 32 Wp 84 (4 and 10 fingers): drives 200 fF + about 25 fF (detector and wire);
*     from doc/tables/delay_inverter.md, Wn 1 um, 200 fF: tpHL 419.5 ps, scaled by 1/32,
*     about 13 ps plus its intrinsic delay. Measured in the corrector bench at tt (10-90 %,
*     into 200 fF and the detector): rise 49.4 ps / fall 42.5 ps on the schematic, 52.1 /
*     44.9 ps with the driver and comparator extracted; the detector senses this output, so
*     the corrector's loop takes up the rise/fall difference.
*
* Fingers (drawn in layout/dcc.py, cell dcc_driver): the fewest that a sensible diffusion
*   height allows, since each finger is one BSIM4 device in every bench that simulates the
*   extraction: XMi2p 6 -> 4 fingers (6.5 um), XMi3n 8 -> 4 (8 um), XMi3p 20 -> 10 (8.4 um),
*   23 devices in all where 39 were; W and L unchanged. ad/as/pd/ps of every line follow
*   the strips as drawn (0.29 um long): ad = as = (nf+1)/2 x (W/nf) x 0.29,
*   pd = ps = (nf+1)/2 x 2 x (W/nf + 0.29). Rise/fall asymmetry is not trimmed here: the
*   detector senses this block's output, so the corrector loop takes it out.
*
* Layout: the three stages left to right; nfets in one row on the p+ guard ring's bottom
*   side (sources straight down to it: vss), pfets in one row in the n-well under its n+ tap
*   strip (sources straight up to it: vdd); each stage's two gate straps face each other
*   across one channel and are one m1 block there; drains on m2 bars along the channel
*   edges, joined by an m2 link after each stage that runs in the channel to the next gate
*   block; out is a 1 um wide m2 link. p+ ring (vss) around the cell, one ground.
* Wire loads: the Ccw_* estimates are removed; the extraction gives the wiring now.
*   `signoff run signoff/athalf_dcc.toml --only drc,lvs,pex` (DRC zero in KLayout and
*   Magic, LVS match): area 272.26 um2, extracted wiring 55.715 fF (d1 5.6, d2 14.0,
*   out 23.4 fF, each net's coupling to all others).
.subckt dcc_driver vdd vss in out
XMi1n d1 in vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi1p d1 in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMi2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
XMi2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=4.7125 as=4.7125 pd=33.95 ps=33.95
XMi3n out d2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
XMi3p out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=84 l=0.15 nf=10 ad=13.398 as=13.398 pd=95.59 ps=95.59
.ends dcc_driver
