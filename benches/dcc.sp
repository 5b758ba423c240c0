* Athalf duty-cycle corrector bench: the dcc chain driven like the tank, input duty swept by a DC offset
*
* athalf/dccbench.py builds the deck from this file: this title line, then the corner's
* header and the cells, then `.include netlists/dcc.spice` (the chain), then the rest of this
* file, then its .control block, with its own `.param` lines appended last (the last .param
* wins). The defaults below are for the typical corner.
*
* Source: the tank, differential, fclk, amplitude amp (single-ended peak) about vcm, through
* rsrc per leg (the tank's source impedance). vofp/vofn add +vos/2 and -vos/2: the DC offset
* between the legs that sets the input duty, 0.5 + asin(vos / (2 amp)) / pi.
* Load: 200 fF on clk_out (the specification, section Build order, "The corrector").
* Currents: the bias block (en at vdd) sinks ib_dcc, ib_cmp and ib_det; its other ports
* sink from vdd. The chain has its own supply source vdcc, so i(vdcc) is the chain's current
* (pair, comparator, driver into 200 fF, detector); the bias block is on vdd.
*
* Runs: athalf/dccbench.py appends the control block (one transient for the uncorrected
* sweep, one for the corrected sweep, each point after the other in one run; see its
* docstring). vofp/vofn carry the DC offset of each point as a piecewise-linear wave.
* Hold: vjmp and vpa in series from b, through the switch spa (0.1 ohm on, 10 Gohm off,
* driven by vhold) to a, set the difference of the detector's integrating nodes (a and b of
* dcc_detector; the script puts the netlist's own names in) to a value for a few periods at
* the start of a corrected point, their common mode left free: the loop then starts next to
* its settled state instead of from the last point's. vpa holds the period's mean, vjmp adds
* the ripple's offset at the drive's phase (r0) for the last 2 ps before the release, so that
* the state is released at its own value there (athalf/dccbench.py, hold_value). i(vpa) is
* the switch's current: both runs save it, and the bench prints its largest |value| over every
* measured window (hold_leak_max_a; an Error over 1 nA), so that the switch is shown open and
* drawing nothing there.

.param amp=0.66 vcm=1.03 rsrc=150 fclk=2.4e9

* KLU as the linear solver: the same time points and Newton iterations as Sparse 1.3 (the
* uncorrected run alone, tt, mismatch sample 1: 7,340 and 24,318; clk_out the same within
* 0.4 uV) in 7 % less CPU (21.8 s against 23.4 s, the two decks side by side); the whole
* deck of that sample 177.2 s of transient analysis against 193.3 s, every figure the same.
.option method=trap klu

vdd vdd 0 {vdd}
vdcc vdcc 0 {vdd}

vsp sp0 0 dc {vcm} sin({vcm} {amp} {fclk} 0 0 0)
vsn sn0 0 dc {vcm} sin({vcm} {amp} {fclk} 0 0 180)
vofp sp sp0 dc 0 pwl(0 0 1 0)
vofn sn sn0 dc 0 pwl(0 0 1 0)
rsp sp inp {rsrc}
rsn sn inn {rsrc}

ven en 0 dc 0 pulse(0 0 1n 100p 100p 1 2)

xbias vdd 0 vdd ib_cp ib_vco ib_cml ib_dcc ib_cmp ib_det bias
vcp vdd ib_cp dc 0
vvco vdd ib_vco dc 0
vcml vdd ib_cml dc 0

xdcc vdcc 0 inp inn clk_out ib_dcc ib_cmp ib_det en dcc
cload clk_out 0 200f

vpa pa_s pj dc 0
vjmp pj xdcc.xdet.b dc 0 pwl(0 0 1 0)
spa pa_s xdcc.xdet.a hctl 0 swhold
vhold hctl 0 dc 0 pwl(0 0 1 0)
vmark mark 0 dc 0 pwl(0 0 1 0)
.model swhold sw vt=0.5 vh=0.1 ron=0.1 roff=10g

.csparam vdd_en={vdd}

* Saved: the legs, clk_out, the chain's current, dcc_pair's outputs (the comparator's
* input), the detector's integrating nodes, the hold switch's current (and, in the corrected
* run, vdd's and the bias ports' for the bias block's own current) and the drain currents of the trim pair (the
* devices whose gates are errp and errn; athalf/dccbench.py puts the netlist's own names
* of those nodes and devices into this line and the hold above, so that an extracted
* dcc_pair and dcc_detector serve too).
.save v(sp) v(sn) v(clk_out) i(vdcc) v(xdcc.pp) v(xdcc.pn) v(xdcc.xdet.a) v(xdcc.xdet.b) @m.xdcc.xpair.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdcc.xpair.xm4.msky130_fd_pr__nfet_01v8_lvt[id] i(vpa)

.end
