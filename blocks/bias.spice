* bias: beta-multiplier (constant-gm) reference with start-up, enable and six NMOS current sinks.
*
* Topology
*   Core: xm1 (nfet_01v8, one unit W 8 L 4, diode) and xm2 (four units, K = 4) share the gate
*   n1; xr1 (res_high_po) is xm2's source resistor; the pfet_01v8 mirror xm3/xm4 (W 16 L 2,
*   xm4 the diode on p1) closes the loop. I = 2 (1 - 1/sqrt K)^2 / (beta1 R^2) in strong
*   inversion, gm1 = 1/R: the current is set by R and the mobility, not by the threshold.
*   Reference: xm5 (a third W 16 L 2 copy) feeds 10 uA into xmr, the NMOS diode (one finger of
*   W 20 L 4) on the gate line ng of every output sink.
*   Outputs: each ib_ port is the drain of a long-L NMOS mirror device of fingers W 20 L 4 on ng
*   (2 fingers for 20 uA, 10 for 100 uA), source at vss. No cascode: the port may sit as low as
*   0.25 V (see "Headroom" below), and a single L 4 device stays saturated down to about 0.2 V.
*   Start-up: xmpu (pfet W 0.42 L 8) and xmsd (nfet W 1 L 0.5) form an inverter whose input is
*   n1. While the core is off n1 is low, su is high and xmsu (through xmse, gated by en) pulls
*   the pfet gate line p1 low, which starts current into n1; once n1 reaches the core's VGS
*   (0.73 V) su falls to about 1.5 mV and xmsu is off. xmpu then sees only vdd - 0.73 V and
*   draws 0.06 uA (operating point, all three corners).
*   Enable: en high (vdd) runs the block. en low (0 V): xmep pulls p1 to vdd (every pfet off),
*   xmen1/xmen2 (gate enb, from the inverter xmip/xmin) pull n1 and ng to vss (every sink off),
*   xmse opens the start-up path.
*
* Ports (order of doc/blocks.md)
*   vdd     supply, 1.8 V +-5 %; own current 30 to 31 uA (53 to 58 uW, see Figures)
*   vss     ground
*   en      input, CMOS level: vdd enables, 0 V shuts down (all ib_ currents below 10 nA)
*   ib_cp   output, sinks 20 uA from the charge pump's diode-connected pfet_01v8 at vdd
*   ib_vco  output, sinks 100 uA from the oscillator's diode-connected pfet_01v8 at vdd
*   ib_cml  output, sinks 20 uA (div2_cml)
*   ib_dcc  output, sinks 20 uA (dcc_pair)
*   ib_cmp  output, sinks 20 uA (dcc_comparator)
*   ib_det  output, sinks 20 uA (dcc_detector)
*   Each sink holds its current from about 0.2 V to vdd (at 0.2 V within 4.5 % of its value at
*   0.6 V: python3 -m athalf.biassigma --corner CORNER --block build/extracted/bias.spice,
*   bias.ib_<port>_02_over_06 0.966 tt, 0.956 ss_hot, 0.966 ff_cold, extracted as drawn at
*   this file's commit); output resistance 0.9 to 1.3 MOhm for a 20 uA port and 0.18 to 0.26
*   MOhm for ib_vco (between 0.6 and 1.2 V, see Figures).
*
* Sizes and the table entries that set them (doc/tables/*.md, typical corner, |VDS| 0.9 V)
*   xm1, xm2 units, nfet_01v8 W 8 L 4 at 10 uA / 8 um = 1.25 uA/um: just above
*     doc/tables/gmid_nfet_01v8.md, ID/W, gm/ID 10, L 4: 1.11 uA/um, so gm/ID about 9.5,
*     moderate inversion (doc/tables/gmid_nfet_01v8.md, |VGS|, gm/ID 10, L 4: 0.739 V; 0.736 V
*     measured), where the current's moves with mobility and with R cancel over the three
*     corners (see Figures). W 8 L 4 rather than W 4 L 2 (same W/L) for four times the area: it
*     halved the mismatch spread (doc/failures/bias-mismatch-small-core.md).
*   K = 4 (four fingers of the same unit): the standard choice, gm1 = 1/R.
*   xr1, res_high_po w 1.41 l 36: about 8.6 kOhm (86 mV at 10 uA, tt), tuned in simulation so
*     that a 20 uA port gives 19.9 to 20.5 uA at tt with the port held at 0.6 to 1.2 V. w 1.41
*     is one of the kit's standard high_po widths.
*   xm3, xm4, xm5, pfet_01v8 W 16 L 2 at 10 uA = 0.625 uA/um: doc/tables/gmid_pfet_01v8.md,
*     ID/W, gm/ID 10, L 2: 0.557 uA/um, so gm/ID about 9.7 and |VGS| about 1.2 V
*     (doc/tables/gmid_pfet_01v8.md, |VGS|, gm/ID 10, L 2: 1.163 V; 1.21 V measured); L 2 gives
*     gm/gds of about 750 (doc/tables/gmid_pfet_01v8.md, gm/gds, gm/ID 10, L 2: 753), so the
*     small differences of drain voltage between diode and copies move the copies well under
*     1 %. W 16 L 2 rather than W 8 L 1 for area (doc/failures/bias-mismatch-small-core.md).
*   xmr and the sinks, nfet_01v8 fingers W 20 L 4 at 10 uA a finger = 0.5 uA/um: between
*     doc/tables/gmid_nfet_01v8.md, ID/W, gm/ID 12, L 4: 0.737 uA/um and gm/ID 15, L 4: 0.398
*     uA/um, so gm/ID about 14, |VGS| about 0.67 V and Vdsat about 0.12 V
*     (doc/tables/gmid_nfet_01v8.md, Vdsat, gm/ID 15, L 4: 0.115 V): saturated from about 0.2 V.
*     L 4 for output resistance: doc/tables/gmid_nfet_01v8.md, gm/gds, gm/ID 15, L 4: 297, so
*     rout = 297 / (14 x 20 uA) = 1.06 MOhm for a 20 uA port (1.1 MOhm measured).
*     Gate area on ng is about 1700 um2 (about 14 pF by hand at 8 fF/um2): with xmr's gm of about
*     140 uS that puts a pole near 1.6 MHz on the gate line (estimated, not simulated), and
*     xm5's 10 uA charges it in about 1 us at start-up.
*   Start-up: xmpu pfet W 0.42 L 8, a weak pull-up: with its gate at n1 in operation its
*     |VGS| is 1.0 to 1.15 V, near threshold, and it draws 0.06 uA (with its gate at vss it drew
*     1.0 to 2.0 uA, measured, a 5 % power waste); xmsd nfet W 1 L 0.5 at the core's VGS holds su
*     at about 1.5 mV against it; xmsu nfet W 0.42 L 1 limits the kick current; xmse W 0.42
*     L 0.15 is a switch.
*   Enable switches and inverter: minimum devices (nfet W 0.42 L 0.15, pfet W 0.84 or 1 L 0.15):
*     they carry no current in operation, and en is a static control.
*   Junction areas: ad = as = W x 0.29 um, pd = ps = 2 (W/nf + 0.29) a finger.
*
* Headroom. A diode-connected pfet_01v8 W 2 L 1 carrying 20 uA has |VGS| of 1.52 V (tt), 1.46 V
*   (ss_hot), 1.55 V (ff_cold), measured: its gate, the ib_ port, sits at 0.25 to 0.34 V, below
*   the 0.6 to 1.2 V expected of a receiving diode. A receiving block that wants its gate 0.6 to
*   1.2 V below vdd needs about W 18 L 1 for 20 uA (doc/tables/gmid_pfet_01v8.md, ID/W, gm/ID 10,
*   L 1: 1.12 uA/um, |VGS| 1.146 V). The sinks here work from about 0.2 V so that they hold their
*   current either way (doc/failures/bias-sink-headroom.md).
*
* Figures, from python3 -m athalf.biasbench (benches/bias.sp at each of the three corners, with
*   blocks/bias.spice as it was before the drawing: the parent of commit d2c3256, one instance
*   a device, its wire-load estimates; the drawn block's figures are under Layout); loads are diode-connected pfet_01v8 W 2 L 1 per 20 uA at
*   vdd (five in parallel on ib_vco); "held" rows hold every port at the voltage given:
*                                tt            ss_hot        ff_cold
*   20 uA ports, diode load      19.52 uA      20.16 uA      19.75 uA     (port at 0.25-0.34 V)
*   ib_vco, diode load           97.62 uA      100.9 uA      98.62 uA
*   20 uA ports, held 0.6/1.2 V  19.93/20.47   20.72/21.19   20.10/20.77 uA
*   ib_vco, held 0.6/1.2 V       99.63/102.4   103.7/106.0   100.4/103.7 uA
*   rout, 20 uA ports / ib_vco   1.10/0.219    1.30/0.259    0.90/0.180 MOhm
*   own supply current, power    30.04 uA      31.15 uA      30.41 uA
*                                54.1 uW       53.3 uW       57.5 uW
*   start-up (0 to vdd in 1 us)  1.24 us       1.28 us       1.19 us      (last of six within 10 %)
*   enable (en up, vdd up)       0.49 us       0.54 us       0.44 us
*   en low: each port / supply   <= 1.20 nA / 0.02 nA   <= 3.75 nA / 0.83 nA   <= 1.09 nA / 0.02 nA
*   (the six ports give identical currents without mismatch; the largest en-low port current is
*   ib_vco's, the widest sink, and includes its diode load still charging its port at 6 us.)
*   Spread over the three corners: a 20 uA port 19.9 to 21.2 uA held at 0.6 to 1.2 V (-0.4 % to
*   +6 % of 20 uA) and 19.5 to 20.2 uA on its diode load; ib_vco 99.6 to 106.0 uA held
*   (-0.4 % to +6 %). It is this small because the corners pair hot with high R and cold with
*   low R: at fixed process and R the current rises by about 0.3 %/K. Design runs outside
*   these corners, diode loads: tt at -40 C 15.6 uA and at 125 C 24.7 uA (-20 %, +27 %); ss with
*   high R at -40 C 12.9 uA (-34 %); ff with low R at 125 C 32.1 uA (+64 %); tt at 1.71 V
*   19.10 uA and at 1.89 V 19.81 uA.
*   Mismatch: python3 -m athalf.biasbench tt --seed N for N = 1 to 8: a 20 uA port 18.47 to
*   20.71 uA on its diode load (-5.4 % to +6.1 % of 19.52 uA), ports of one sample within 1.6 %
*   of each other; ib_vco 92.45 to 103.5 uA; rout unchanged within 4 %. Every sample started.
*   Start-up with other supply rise times, python3 -m athalf.biasbench --ramps: 10 ns, 100 ns,
*   10 us and 50 us all start at the three corners (last current within 10 % at 0.45 to
*   0.62 us for the fast ramps, and as vdd arrives for the slow ones).
*   Supply step of +50 mV in 1 ns at 10 us (design run, diode loads on the same supply):
*   ib_vco settles +0.8 % (tt), +1.2 % (ss_hot), +0.8 % (ff_cold) higher with no ringing, after a
*   spike of up to +12 % during the step itself.
*
* Layout (drawn in layout/dcc.py, cell bias; checked and extracted with
*   signoff run signoff/athalf_dcc.toml --only drc,lvs,pex). Changes made for the drawing,
*   W, L, values and topology unchanged:
*   - Fewer, wider fingers, so that the extraction (one device a finger) holds 46 MOSFETs
*     (114 in the earlier drawing of 86 sink fingers W 5, at commit 523b3fd): xmr and the
*     sinks are fingers of W 20 L 4 (xmr nf=1, a 20 uA port nf=2, ib_vco nf=10); xm3, xm4, xm5
*     (W 16 L 2) are two fingers of W 8 each (nf=2); ad/as/pd/ps follow (the rule above).
*     Three counts stay for a design reason: xm1/xm2 keep five fingers of W 8 (K = 4 as four
*     copies of xm1's finger, so that the kit's threshold shift with w, delvto, and its W bin
*     are the same for both: a wider xm2 finger would move the 86 mV of I x R at the
*     corners); the sinks keep 21 fingers (1 : 2 : 10 of one finger, the ratio of equal
*     devices); and each mirror device is one unit of two fingers around its drain strip.
*   - Sink row: end dummy | vco vco vco cml cp | xmr XMdn3 | dcc cmp det | vco vco | end
*     dummy (layout/dcc.py BIAS_UNITS), one diffusion. A single-finger xmr needs a neighbour
*     across its drain strip that is not a sink: XMdn3 (nfet_01v8 W 20 L 4, gate on vss, off;
*     its drain is ng). The 20 uA ports are the five units nearest xmr (drain strips 6 to 28 um
*     from it); one unit per 20 uA port cannot be common-centroid, and a linear threshold
*     gradient of 1 mV/mm over 28 um moves a port by about 0.04 % at gm/ID 14, against a
*     sigma of about 3.3 % from random mismatch (below).
*   - Mirror row: dummy A B C dummy (A xm3 -> n1, B xm4 -> p1 in the middle, C xm5 -> ng).
*   - XMdn1, XMdn2 (nfet_01v8 W 20 L 4) and XMdp1, XMdp2 (pfet_01v8 W 8 L 2) are the drawn end
*     dummies of the sink row and the mirror row, each gate tied to its outer strip: every
*     terminal on vss (vdd), so they are off; listed, with XMdn3, so that the schematic holds
*     every drawn device.
*   - The wire-load estimates (Ccw_*) are gone: the block is drawn, and the benches simulate
*     its extraction, which carries the wiring. The Figures above were measured with them
*     (15 fF on vdd, 30 fF on ng, 2 to 4 fF on the other nets), on this file before it was
*     drawn (the parent of commit d2c3256, one instance a device).
*   Extracted (signoff extract signoff/athalf_dcc.toml bias: 46 MOSFETs and xr1, 291.9 fF of
*   wiring, 81.5 fF of it ng to vss and 4 to 26 fF each port to vss, no more than 0.47 fF
*   between two ports; 105.7 x 44.4 = 4694 um2, against 114 MOSFETs, 788.6 fF and
*   371.7 x 25.4 = 9441 um2 drawn at 523b3fd), all run by
*   python3 -m athalf.biasbench CORNER [--block FILE], no mismatch: the schematic is this
*   file, "before" the extraction at 523b3fd, "after" the extraction of this file's commit:
*                                tt                    ss_hot                ff_cold
*                                schem. before after   schem. before after   schem. before after
*   20 uA ports, diode load, uA  19.52  19.54  19.52   20.15  20.07  20.04   19.75  19.93  19.92
*   ib_vco, diode load, uA       97.60  97.68  97.60   100.8  100.4  100.2   98.64  99.63  99.57
*   20 uA ports held 0.6 V, uA   19.94  19.94  19.94   20.73  20.62  20.61   20.11  20.28  20.28
*   ib_vco held 0.6 V, uA        99.68  99.70  99.68   103.7  103.1  103.1   100.4  101.4  101.4
*   rout 20 uA ports, MOhm       1.091  1.095  1.090   1.280  1.301  1.284   0.897  0.893  0.892
*   rout ib_vco, MOhm            0.218  0.219  0.218   0.255  0.260  0.257   0.179  0.179  0.178
*   own supply current, uA       30.05  30.06  30.05   31.16  31.03  31.02   30.42  30.63  30.62
*   start-up, us                 1.227  1.269  1.251   1.265  1.309  1.293   1.181  1.219  1.203
*   enable, us                   0.482  0.506  0.486   0.534  0.564  0.544   0.430  0.457  0.434
*   en low, largest port, nA     1.157  1.952  1.258   3.668  3.235  2.549   1.051  1.879  1.205
*   (the five 20 uA ports equal to four digits in each run; the largest en-low port is
*   ib_vco's.) After against before: every current within 0.2 %, rout within 1.3 %, start-up
*   1.2 to 1.4 % and enable 3.6 to 5.1 % faster (less wiring on ng and the ports).
*   The extraction stays off the schematic at ss_hot and ff_cold (0.5 to 1.0 %) only
*   because the kit's corner shift of the threshold (delvto in sky130_fd_pr__nfet_01v8)
*   scales with a device's total w, and the extraction gives one device a finger: xm2 is
*   w 32 nf 4 here and four devices of w 8 there (doc/failures/bias-extracted-corner-shift.md).
*   Headroom, python3 -m athalf.biassigma --corner CORNER --block FILE (operating point, every
*   port held at 0.2 V against 0.6 V, no loads): before 0.967 / 0.958 / 0.967, after
*   0.966 / 0.956 / 0.966 of the 0.6 V current (tt / ss_hot / ff_cold).
*   Mismatch, sigma of each port's current at tt from the kit's own formula (python3 -m
*   athalf.biassigma --block FILE: each MOSFET's threshold moved by +-1 mV in the operating
*   point with the diode loads, times its sigma(Vt) from the kit's mismatch term for its
*   size, root sum of squares; the resistor's mismatch not included): 20 uA ports 3.249 %
*   before and 3.261 % after, ib_vco 3.231 % and 3.245 % (at ss_hot 2.520 / 2.544 % and
*   2.510 / 2.535 %, at ff_cold 3.785 / 3.790 % and 3.764 / 3.770 %). By device (its
*   fingers' terms added in squares), after (before): xm4 2.46 (2.45) %, xm3 1.50 (1.49),
*   xm5 0.97 (0.97), xm1 0.88 (0.88), xmr 0.52 (0.53), xm2 0.44 (0.44), a 20 uA port's own
*   sink 0.37 (0.38), ib_vco's 0.16 (0.17): the core's pfet mirror, not the sinks, sets the
*   spread, and its total area is unchanged. Seeded runs,
*   python3 -m athalf.biasbench tt --seed N --block FILE for N = 1 to 16: before, sample sigma
*   3.3 to 3.5 % for the 20 uA ports (17.88 to 20.55 uA) and 3.5 % for ib_vco (89.22 to
*   102.1 uA); after, 3.2 to 3.5 % (18.31 to 20.34 uA) and 3.4 % (92.11 to 101.5 uA); the five
*   20 uA ports of one sample within 1.7 % of each other in both. With 16 samples a sigma's
*   95 % interval is 0.74 to 1.55 times the figure. Every sample started.
.subckt bias vdd vss en ib_cp ib_vco ib_cml ib_dcc ib_cmp ib_det
* core
Xm1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xm2 p1 n1 ns vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
Xr1 ns vss vss sky130_fd_pr__res_high_po w=1.41 l=36.0
Xm3 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xm4 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* reference diode of the output mirrors
Xm5 ng p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
Xmr ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* output sinks: 2 fingers (20 uA), 10 fingers (100 uA)
Xmcp ib_cp ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
Xmvco ib_vco ng vss vss sky130_fd_pr__nfet_01v8 w=200 l=4 nf=10 ad=58 as=58 pd=405.8 ps=405.8
Xmcml ib_cml ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
Xmdcc ib_dcc ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
Xmcmp ib_cmp ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
Xmdet ib_det ng vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
* start-up
Xmpu su n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmsd su n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmsu p1 su sx vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmse sx en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable
Xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmep p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmen1 n1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmen2 ng enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drawn end dummies (every terminal on a rail)
XMdn1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdn2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* inner dummy beside xmr's drain strip: gate on vss, off
XMdn3 ng vss vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMdp1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdp2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bias
