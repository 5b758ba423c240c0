"""Bench `vco`: the oscillator, its bank and the coil on transistors, at one corner.

`python3 -m athalf.bench vco` (signoff runs it once a corner) and
`python3 -m athalf.bench vco --plot` (doc/tuning.png, at tt; on the drawn cells' extractions,
as signoff simulates them: athalf.bench).

Decks are built from benches/vco.sp: after its title line the corner's models
(athalf.ngspice.header_text), the cells (athalf.ngspice.netlist_text) and
models/coil.spice; before its .end the loads, the bias, the .param overrides
and one .control block that loops over the points: it alters the supply,
band-code and vctrl sources, runs a transient and writes outp, outn, the
vco's supply current and vctrl with wrdata.

The loop's own condition. The tank is loaded by the real div2_cml and
dcc_pair inputs; dcc_pair's errp/errn come from the real dcc_detector with en
low (holding errp = errn, as the chain does until the corrector is enabled).
vctrl is loaded by the real loop filter (lf) and an idle pump (cp: up and dn
off, hold low, default trim code, its ib from the bias block's ib_cp), so the
tank-rate ripple that the varactors couple onto vctrl and the oscillator's
gain are those of the loop. vctrl's DC level comes from a bench source
through a resistance that is R_LOW (10 ohm) until T_REL (3.5 ns, while the
oscillation starts and settles) and R_HOLD (100 Mohm) from T_REL + T_RAMP
(4.5 ns) on, its conductance falling linearly in between, and the varactors'
node behind the tuning resistor (vtune, blocks/vco.spice) is held the same way
through R_TUNE (1 kohm; benches/vco.sp, Rtune). The start-up of the
oscillation shifts the varactors' mean charge: a plain .ic of vctrl left it
21 to 69 mV above its aim at tt, and with the tuning resistor a 1 kohm hold on
vctrl alone released at 8 ns left it 15 to 24 mV above 0.40 V
(doc/failures/vco-bench-vctrl-start-charge.md); with vctrl alone held, vtune
came back from the start-up's push (0.15 V) through the 2.5 kohm in some 10 ns.
Holding vtune takes that charge away in a few ns; through 1 kohm and not 10 ohm,
so that vtune's ripple at twice the tank's frequency (about 175 mV peak to
peak) is nearly whole when the hold lets go
(doc/failures/vco-bench-vtune-hold-release.md). The charge keeps moving for as
long as the amplitude grows, so the hold must last until the amplitude has
settled: the start-up kick is differential, 1 pC into outp and out of outn
(KICK, 10 mA for 0.1 ns), which starts the tank at about 0.25 V single-ended,
below every point's settled amplitude (0.43 to 0.78 V over the corners, the
bank's doubled-MSB fault included), and settles it by about 4 ns. The release
takes T_RAMP (1 ns, some ten periods of vtune's ripple) so that no one phase of
that ripple sets the charge that stays: released in 200 ps, the points sat up
to 5 mV off their aim, of either sign from one point to the next.
History: with a 0.1 pC kick into outp alone (about 30 mV) the tank grew until
about 7 ns, and the bench held until 7 ns (released in 200 ps) and read 7.5 to
12.5 ns; under the bank's doubled-MSB fault at ss_hot (code 15, 0.40 V, its
amplitude 0.43 V) the amplitude still grew by 5 % after that release and vctrl
sat 11.2 mV above its aim, over the check, which voided the run
(doc/failures/vco-bench-fault-slow-start.md).
In the window (T_FROM to T_STOP, 5 to 7.5 ns: it opens 0.5 ns after the holds
are gone) only the filter, the pump and 100 Mohm (a time constant of 2 ms with
the filter's 20 pF) are on vctrl. Each point checks its mean vctrl in the
window against its aim (VCTRL_OFF_MAX) and its drift between the window's
halves (VCTRL_DRIFT_MAX, 1.25 mV for halves of 1.25 ns; 2.5 mV for 2.5 ns and
5 mV for 5 ns before, the same rate), and its amplitude's change between them
(SETTLE, 1.25 %; 2.5 % and 5 % before, the same rate). vctrl's means are taken
over whole periods of the tank (whole_period_mean): over the plain halves of
1.25 ns the tank-rate ripple on vctrl left part of a period in each half and
showed as drift (under the bank's doubled-MSB fault at ff_cold 0.95 mV at code
13, 1.30 V, 0.26 mV over whole periods: the traces of `signoff sim
signoff/athalf.toml vco --corner ff_cold` at 3ecea1d with the fault, cut at
7.5 ns). The run prints a `# phase:` line as each point ends (its ngspice output
read as it comes) and its ngspice counts.

Cells that the netlist does not hold are stood in for: a 20 fF estimated gate
capacitance on each tank node for each missing input stage; a 1.05 V source
through 4.3 kohm with 40 fF on each of errp/errn for a missing dcc_detector;
the filter's R, C1 and C2 (blocks/lf.spice's values) for a missing lf; the
pump's 0.184 pF output capacitance for a missing cp; a 100 uA sink from the
vco's ib (and 20 uA sinks for the other ib pins) for a missing bias. The
bench prints `div2_cml_real`, `dcc_pair_real`, `dcc_detector_real`,
`cp_real`, `lf_real` and `bias_real` (1 when the real cell is used).

Runs (one transient a point, trap, step at most STEP):
0. the operating point of band 15 at vctrl 0.40, 1.30 and 0.85 V in one ngspice
   process (start_points), whose node voltages are the starting guess
   (.nodeset) of each run below at its own vctrl level: a point's own operating
   point then takes some 20 Newton iterations, where from the deck's own guess it
   took about 500 through gmin stepping (about 0.4 s a point at tt);
1. all 16 band codes at vctrl 0.40 V in one ngspice process, and all 16 at
   1.30 V in a second (the pump's output range, doc/blocks.md; one process a
   level, since a deck holds one .nodeset);
2. the band that holds 2.40 GHz nearest its middle at vctrl 0.80, 0.85 and
   0.90 V, and at 0.85 V with the supply 5 % low and 5 % high, in a third
   one (the kit costs a few seconds a deck).
STEP is the loop's own, 8.33 ps (50 steps a cycle at 2.40 GHz). It was 5 ps: at
8.33 ps the trapezoidal rule ran code 0 at 1.30 V 0.105 % slow (2.8 MHz), code 15 at
0.40 V 0.066 % and code 7 at 0.85 V 0.083 % (tt), which the rows' margins (tens to
hundreds of MHz) take; kvco and pushing are differences of nearby points and move less.
Before and after (tt, the corner's header and cells from `signoff sim signoff/athalf.toml
vco --corner tt`; before that command itself, after `python3 -m athalf.bench vco` with
them in the SIGNOFF_* variables; the machine shared with other runs, so ngspice's counts
are the measure of cost):
  before  5 ps, released at 12 ns, window 12.5 to 22.5 ns: 4,520 time points and 13,713
          iterations a point (code 7, 0.85 V), 37 points in two decks one after the
          other; 1146 s of user CPU, 19:14 wall (338 s wall on a quieter machine)
  after   8.33 ps, vtune held too, released at 7 ns, window 7.5 to 12.5 ns: 1,521 time
          points a point (48,672 for the 32 band points, 155,481 iterations; 7,605 for
          the 5 others); 353 s of user CPU, 5:55 wall
  figures: every band frequency 0.05 to 0.13 % lower (1.2 to 3.2 MHz; the step's own
          0.07 to 0.1 %), bank_low_ghz 2.1272 -> 2.1256, bank_high_ghz 2.7305 -> 2.7280,
          least_overlap_mhz 97.31 -> 96.43, f_mid_ghz 2.4104 -> 2.4088, kvco_mhz_per_v
          179.8 -> 180.3 (0.3 %), kvco_span 162.1 both, pushing_mhz_per_v -168.62 ->
          -176.28 (4.5 %: the supply points' frequencies, 30 MHz apart, moved by 1.2 and
          2.6 MHz, partly through their vctrl sitting 4.6 and under 3.2 mV off their aim),
          amplitudes and common modes within 1 mV, vco_current_ma 2.046 -> 2.056,
          vctrl_offset_worst_mv 2.49 -> 5.01 (the kvco points; the bound is 10 mV)
Then the differential 1 pC kick, the holds until 3.5 ns let go over 1 ns, window 5 to 10 ns
(`signoff sim signoff/athalf.toml vco --corner tt` and `--corner ss_hot`, schematic with the
corrector's cells extracted; before: the clean-clone CI run at 958135c, the same command
through signoff run):
  before  1,521 time points a point (48,672 for the 32 band points, 7,605 for the 5 others)
  after   1,222 (39,105 to 39,112 and 6,110), 20 % fewer; 380.7 s (tt) and 394.2 s
          (ss_hot) of user CPU for the whole command, 6:24 and 6:39 wall, the machine
          shared with other runs; with KLU as the linear solver (benches/vco.sp) the same
          counts and figures, 364.4 s of user CPU at tt (6:08 wall). On the same deck, side
          by side: tt's kvco deck (5 points) took 50.8 s of transient analysis before (the CI
          run's, 7,605 time points) and 40.0 s after (6,110, KLU); the after deck with
          Sparse 1.3 and with KLU, side by side, 44.8 and 40.4 s
  figures, tt (ss_hot): bank_low_ghz 2.1256 -> 2.1258 (2.0644 -> 2.0640), bank_high_ghz
          2.7280 -> 2.7276 (2.6481 -> 2.6480), least_overlap_mhz 96.43 -> 96.77 (55.73 both),
          kvco_mhz_per_v 180.3 -> 178.7 (128.6 -> 128.1), pushing_mhz_per_v -176.28 ->
          -167.36 (-122.68 -> -117.93: the supply points sat 4.6 and -2.3 mV (3.6 and
          -1.3 mV) off their aim before, -0.33 and 0.32 mV at tt now; the 12 ns bench gave
          -168.62 at tt), amplitudes, common modes, currents and ripples within 1 mV, 0.01 mA and
          0.03 mV, vctrl_offset_worst_mv 5.02 -> 1.89 (3.63 -> 1.15)
  figures, ff_cold (`--corner ff_cold`, with KLU; 39,111 time points, 223.9 s of user CPU,
          3:45 wall on a quieter machine): bank_low_ghz 2.1765 -> 2.1769, bank_high_ghz
          2.7822 -> 2.7810 (code 0 at 1.30 V sat 4.4 mV above its aim before),
          least_overlap_mhz 134.08 -> 133.87, kvco_mhz_per_v 219.5 -> 216.5 (its points sat
          -3.9 and +3.9 mV off before, 0.7 mV or less now), pushing_mhz_per_v -221.13 ->
          -208.80 (+5.0 and -3.0 mV before, -0.1 and 1.1 mV now), vctrl_offset_worst_mv
          5.23 -> 2.28
  under the bank's doubled-MSB fault (`signoff sim signoff/athalf.toml vco --corner CORNER`
          in a copy with tests/faults/vco_bank_msb_double.patch applied), ss_hot:
          least_overlap_mhz -188.55, bank_low_ghz 1.8723, no Error line,
          vctrl_offset_worst_mv 2.90 (code 15 at 0.40 V; 11.2 mV and a voided run before),
          the same with KLU; ff_cold (KLU): least_overlap_mhz -77.90 (-77.18 before),
          vctrl_offset_worst_mv 3.97 (code 15 at 0.40 V; 5.47 before); tt (KLU):
          least_overlap_mhz -133.81 (-133.23 before), vctrl_offset_worst_mv 2.70 (code 15 at
          0.40 V; 5.16 before)
Then the window cut to 5 to 7.5 ns (the holds as before; the drift and settling bounds at the
same rates, vctrl's means over whole periods) and each point's operating point started from the
solution at its own vctrl level (start_points; the band points in two decks, one a level).
`signoff sim signoff/athalf.toml vco --corner CORNER`, schematic with the corrector's cells
extracted; before: 3ecea1d, after: 3ecea1d with this change; the machine shared with other
runs, so ngspice's counts are the measure of cost:
  before  tt: bands 39,112 time points and 126,676 iterations, kvco 6,110 and 19,701; each
          point's operating point some 500 Newton iterations through gmin stepping (about
          0.4 s, 37 of them); 146.5 s of user CPU for the whole command (2:27 wall); at ss_hot
          and ff_cold 39,105 and 39,111 band time points, 169.4 and 187.5 s
  after   tt: bands_lo 14,752 time points and 47,695 iterations, bands_hi 14,760 and 47,582,
          kvco 4,610 and 14,803 (24.5 % fewer time points, 24.8 % fewer iterations; the same
          time points at ss_hot and ff_cold); no point's own operating point through gmin
          stepping at any of the three corners (the start run's three still are); 134.8 s of
          user CPU for the whole command at tt, 131.9 at ss_hot, 126.5 at ff_cold, the machine
          more loaded than for the before runs; back to back at tt with the before command
          (the start then from band 7: within 3 iterations of these counts): 189.5 s before
          (170.1 s of transient analysis), 123.2 s after (113.8 s), 35 % less
  figures at tt, ss_hot and ff_cold: every band and kvco point's frequency within 0.074 MHz
          of its value before (the largest: code 0 at 0.40 V, tt, +0.074; code 7 at 1.30 V,
          ff_cold, -0.074); tt (ss_hot, ff_cold): bank_low_ghz 2.1258 (2.064, 2.1769) both,
          bank_high_ghz 2.7276 (2.648) both (ff_cold 2.7810 -> 2.7809), least_overlap_mhz
          96.77 -> 96.69 (55.73 -> 55.69, 133.87 -> 133.80), kvco_mhz_per_v 178.7 -> 179.1
          (128.1 both, 216.5 -> 216.6), pushing_mhz_per_v -167.36 -> -167.25 (-117.93 ->
          -117.88, -208.80 -> -208.69), vco_current_ma 2.057 -> 2.060 (2.083 -> 2.085, 2.095
          -> 2.098), vctrl_ripple_mv and vctrl_ripple_max_mv within 0.04 mV, tank amplitudes
          and common modes within 1 mV, vctrl_offset_worst_mv 1.889 -> 1.869 (1.148 -> 1.106,
          2.278 -> 2.265), vctrl_drift_worst_mv 0.376 -> 0.425 (0.391 -> 0.298, 0.568 ->
          0.526; bound 2.5 mV before, 1.25 mV after)
  under the bank's doubled-MSB fault (a copy with tests/faults/vco_bank_msb_double.patch
          applied), before -> after: least_overlap_mhz -133.81 -> -133.84 (tt), -188.55 ->
          -188.56 (ss_hot), -77.90 -> -77.95 (ff_cold), no Error line; vctrl_offset_worst_mv
          2.70 -> 2.63, 2.90 -> 2.73, 3.97 -> 3.94; vctrl_drift_worst_mv 0.40 -> 0.76, 0.51
          -> 0.55, 0.47 -> 0.68 (bounds 2.5 and 1.25 mV)
  not kept (each in its failure note): ngspice's device bypass (.option bypass=1) moved
          code 7 at 0.40 V by -8.2 MHz ("Oscillator bench: ngspice's device bypass moved a band
          point by 8 MHz"); the holds let go at 2.5 or 3.0 ns moved the 0.40 V points by up to
          0.87 and 0.42 MHz and at 2.5 ns voided the fault's run at ss_hot ("Oscillator bench:
          holds let go earlier left vctrl high at 0.40 V and voided the doubled-MSB fault");
          both vctrl points of a code in one transient drifted with the idle pump's memory
          ("Oscillator bench: a second vctrl point in the same transient drifted with the
          pump's memory")

Figures: f_b<code>_lo_ghz and f_b<code>_hi_ghz for each code (vctrl 0.40 and
1.30 V), bank_low_ghz (lowest frequency of the highest code), bank_high_ghz
(highest frequency of code 0), least_overlap_mhz (the least, over adjacent
codes, of f_hi(code + 1) - f_lo(code); negative is a gap), band_240,
kvco_mhz_per_v (least-squares slope of frequency against the measured mean
vctrl of the 0.80, 0.85 and 0.90 V points in band_240),
kvco_span_mhz_per_v ((f_hi - f_lo) / 0.9 V of band_240), and at band_240 with
vctrl 0.85 V: tank_amp_v (peak single-ended amplitude of outp and outn),
tank_cm_v (their mean), vco_current_ma (mean current into the vco's vdd pin),
vctrl_ripple_mv (the tank-rate ripple on vctrl: its peak-to-peak within each
oscillation period, averaged over the window's periods), pushing_mhz_per_v
(frequency change over supply change between vdd -5 % and +5 %, every supply
of the bench moved, the band bits' levels with it), f_vdd_low_ghz and
f_vdd_high_ghz; over all 32 points: tank_amp_min_v, tank_amp_max_v,
tank_cm_min_v, tank_cm_max_v; over all 37 points: vctrl_offset_worst_mv (the
mean vctrl in the window less its aim, the largest in size),
vctrl_drift_worst_mv and vctrl_ripple_max_mv.

Every point must oscillate: a point whose single-ended amplitude stays under
MIN_AMP, or whose amplitude still moves by more than SETTLE between the two
halves of the window, fails the bench, as does a point whose vctrl is off its
aim or drifts (above).
"""
import re
import sys
from pathlib import Path

import numpy as np

from . import corners, ngspice, waves

CODES = range(16)
V_LO, V_HI, V_MID, V_STEP = 0.40, 1.30, 0.85, 0.05
F_TARGET = 2.40e9
STEP = 1 / (50 * 2.40e9)  # max time step: the loop's, 1/50 of the period at 2.40 GHz
T_STOP = 7.5e-9
T_FROM = 5e-9           # window 5 to 7.5 ns, after the start-up from the kick and the release
MIN_AMP = 0.10          # V single-ended: below it the point did not start
SETTLE = 0.0125         # relative amplitude change between the window's halves (1.25 ns
                        # apart: 0.025 at 2.5 ns and 0.05 at 5 ns, the same rate of change)
GATE_LOAD = 20e-15      # stand-in gate capacitance a tank node a missing input stage
PUSH = 0.05             # supply pushing: vdd -5 % and +5 % at band_240, vctrl V_MID
R_HOLD = 100e6          # vctrl's DC source in the window: far above the filter's impedance
R_LOW = 10.0            # ... and while the oscillation starts, until T_REL
R_TUNE = 1e3            # the varactors' node (vtune) held through this until T_REL
T_REL = 3.5e-9          # the holds' conductances fall linearly from T_REL over T_RAMP
T_RAMP = 1e-9
KICK = 10e-3            # A for 0.1 ns into outp and out of outn at 0.2 ns (benches/vco.sp)
# Stand-ins for cells that the netlist does not hold (values from the blocks' headers):
# the filter (blocks/lf.spice: R, C1 and the drawn C2 with its two wire loads), the idle
# pump's output capacitance (blocks/lf.spice, "pump output", .ac of blocks/cp.spice), and
# the detector's outputs held equal by en low (blocks/dcc_detector.spice: the ripple
# filter's 4.3 kohm and 40 fF from a common mode of about 1.05 V).
LF_STAND_IN = dict(r=11.34e3, c1=19.16e-12, c2=0.356e-12, cw=20e-15)
CP_STAND_IN_C = 0.184e-12
DET_STAND_IN = dict(v=1.05, r=4.3e3, c=40e-15)
VCTRL_OFF_MAX = 0.010   # V: a point's mean vctrl in the window this far from its aim fails
VCTRL_DRIFT_MAX = 0.00125  # V: ... and so does one whose mean moves this much between the
                           # halves (1.25 ns apart: 2.5 mV at 2.5 ns and 5 mV at 5 ns, the same
                           # rate; each half's mean over its whole periods, whole_period_mean)
PLOT_V = [0.40, 0.625, 0.85, 1.075, 1.30]


def progress(text):
    """Print a progress line at once (signoff shows a long bench's lines as they come)."""
    print(text, flush=True)


def supply(header):
    """The corner's vdd: the header's `.param vdd=`, else the corner's own."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    if match:
        return float(match[1])
    return corners.current().vdd


REAL = ("div2_cml", "dcc_pair", "dcc_detector", "cp", "lf", "bias")


def periphery(netlist):
    """The bias, the tank's loads and vctrl's load: real cells where the netlist has them,
    else stand-ins. Returns (text, {cell: real}) for the cells of REAL."""
    real = {c: ngspice.has_cell(netlist, c) for c in REAL}
    lines = ["* loads and bias (athalf/vcobench.py)"]
    if real["bias"]:
        port = {"cp": "ib_cp" if real["cp"] else "vdd",
                "cml": "ib_cml" if real["div2_cml"] else "vdd",
                "dcc": "ib_dcc" if real["dcc_pair"] else "vdd",
                "det": "ib_det" if real["dcc_pair"] and real["dcc_detector"] else "vdd"}
        lines.append(f"Xbias vdd 0 vdd {port['cp']} ib {port['cml']} {port['dcc']} vdd "
                     f"{port['det']} bias")
    else:
        lines.append("Ibias ib 0 100u")
        if real["cp"]:
            lines.append("Ibcp ib_cp 0 20u")
        if real["div2_cml"]:
            lines.append("Ibcml ib_cml 0 20u")
        if real["dcc_pair"]:
            lines.append("Ibdcc ib_dcc 0 20u")
            if real["dcc_detector"]:
                lines.append("Ibdet ib_det 0 20u")
    if real["div2_cml"]:
        lines += ["Xdiv vdd 0 outp outn divp divn ib_cml div2_cml",
                  "Cdivp divp 0 5f", "Cdivn divn 0 5f"]
    if real["dcc_pair"]:
        lines += ["Xdcc vdd 0 outp outn dccp dccn errp errn ib_dcc dcc_pair",
                  "Cdccp dccp 0 5f", "Cdccn dccn 0 5f"]
        if real["dcc_detector"]:
            # en low holds errp = errn; clk (the driver's output in the chain) is static
            lines.append("Xdet vdd 0 0 errp errn ib_det 0 dcc_detector")
        else:
            d = DET_STAND_IN
            lines += ["* stand-in for dcc_detector with en low: its ripple filter's output",
                      f"Verr errm 0 {d['v']}", f"Rerrp errm errp {d['r']:g}",
                      f"Rerrn errm errn {d['r']:g}", f"Cerrp errp 0 {d['c']:g}",
                      f"Cerrn errn 0 {d['c']:g}"]
    missing = (not real["div2_cml"]) + (not real["dcc_pair"])
    if missing:
        c = f"{missing * GATE_LOAD * 1e15:g}f"
        lines += [f"Cgatep outp 0 {c}", f"Cgaten outn 0 {c}"]
    if real["cp"]:
        # idle pump: up and dn off, hold low, default trim code 100
        lines.append("Xcp vdd 0 0 vdd 0 vdd vctrl ib_cp 0 0 0 vdd cp")
    else:
        lines.append(f"Ccp_stand_in vctrl 0 {CP_STAND_IN_C:g}")
    if real["lf"]:
        lines.append("Xlf vctrl 0 lf")
    else:
        f = LF_STAND_IN
        lines += ["* stand-in for lf (its header's values)",
                  f"Rlf vctrl lf_mid {f['r']:g}", f"Clf1 lf_mid 0 {f['c1']:g}",
                  f"Clf2 vctrl 0 {f['c2'] + f['cw']:g}"]
    return "\n".join(lines), real


def control(points, tag):
    """The .control block: one transient a (code, vctrl, vsup) point, each to TAG_<k>.dat.

    Each point alters the supply, the band bits' sources (their high level follows the
    supply) and vctrl's source; the operating point holds vctrl at its source through
    R_LOW, and the transient lets it go at T_REL.
    """
    lines = [".control", "set wr_vecnames=0"]
    for k, (code, vctrl, vsup) in enumerate(points):
        lines.append(f"alter vsup dc = {vsup}")
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {vsup if (code >> bit) & 1 else 0}")
        lines.append(f"alter vctl dc = {vctrl}")
        lines.append(f"tran {STEP:.3g} {T_STOP:.3g} {T_FROM:.3g} {STEP:.3g}")
        lines.append(f"wrdata {tag}_{k}.dat v(outp) v(outn) i(vivco) v(vctrl)")
        lines.append("destroy all")
        lines.append(f"echo vcobench point {k} done")
    lines += ["rusage traniter tranpoints trantime", "echo vcobench_done = 1", ".endc"]
    return "\n".join(lines)


def deck(points, tag, header, netlist, vdd, start="", control_text=None):
    """The deck of POINTS; START (.nodeset lines, from start_points) stands in for
    benches/vco.sp's own .nodeset; CONTROL_TEXT for the control block of control()."""
    text = (corners.ROOT / "benches" / "vco.sp").read_text()
    title, rest = text.split("\n", 1)
    coil = (corners.ROOT / "models" / "coil.spice").read_text()
    loads, _ = periphery(netlist)
    body = rest.rstrip()
    if not body.endswith(".end"):
        raise ngspice.NgspiceError("benches/vco.sp does not end with .end")
    body = body[: -len(".end")]
    if start:
        body, n = re.subn(r"(?im)^\.nodeset\b.*$", lambda m: start, body)
        if n != 1:
            raise ngspice.NgspiceError(f"benches/vco.sp has {n} .nodeset lines, not 1")
    params = (f".param vdd={vdd} rhold={R_HOLD:g} rlow={R_LOW:g} rtune={R_TUNE:g} "
              f"trel={T_REL:g} tramp={T_RAMP:g} kick={KICK:g}")
    block = control(points, tag) if control_text is None else control_text
    tail = "\n".join([loads, params, block, ".end", ""])
    return "\n".join([title, header, netlist, coil, body, tail])


def instances(text):
    """The X instances of TEXT (a netlist; continuation lines joined): {subckt: [(instance,
    cell)]}, names in lower case, the top level under None."""
    found, where = {None: []}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            where = words[1].lower()
            found.setdefault(where, [])
        elif head == ".ends":
            where = None
        elif head.startswith("x"):
            names = [w for w in words[1:] if "=" not in w]
            if names:
                found.setdefault(where, []).append((head, names[-1].lower()))
    return found


def own_node(node, cells):
    """Whether NODE (ngspice's hierarchical name, as `print all` gives it) is a net of the
    deck or of the project's own cells (CELLS, from instances): False for the nets inside a
    kit device's subcircuit (a varactor's cg_int1, a resistor's rb), which a .nodeset
    cannot reach with KLU."""
    *path, _ = node.lower().split(".")
    where = None
    for name in path:
        cell = dict(cells.get(where, [])).get(name)
        if cell is None or cell not in cells:
            return False
        where = cell
    return True


def start_points(folder, header, netlist, vdd, levels, code=15):
    """.nodeset lines of every own net at the operating point of band CODE with vctrl at
    each of LEVELS (V): {level: text}. One ngspice run, an `op` a level from benches/vco.sp's
    own guess, its errors let pass (strict=False: only a starting guess; the runs that make
    figures start from it and must be clean). Each point's own operating point is still
    solved in its transient; from a solution at its own vctrl level it takes some 20 Newton
    iterations where the deck's guess takes about 500 through gmin stepping (tt, code 7, 0.40 V).
    CODE 15, every bit on: from code 15's solution codes 0, 7, 8 and 15 took 7 to 17
    iterations at tt, ss_hot and ff_cold at each level; from code 7's, codes 8 to 15 at
    ff_cold still went through gmin stepping. Fewer than 50 node voltages for a level raise
    NgspiceError."""
    lines = [".control"]
    for k, level in enumerate(levels):
        lines.append(f"alter vsup dc = {vdd}")
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += [f"alter vctl dc = {level}", "op", f"echo vcobench start {k}", "print all",
                  "destroy all"]
    lines += [f"echo vcobench start {len(levels)}", ".endc"]
    text = deck([], "start", header, netlist, vdd, control_text="\n".join(lines))
    _, log = ngspice.run(text, folder, "start", strict=False)
    return nodesets(log, levels, instances("\n".join([netlist, text])))


def nodesets(log, levels, cells, least=50):
    """{level: .nodeset line} from the `print all` of each level in LOG (start_points' run,
    its parts between `vcobench start K` lines), own nets only (own_node with CELLS). A level
    whose part is missing or holds fewer than LEAST node voltages raises NgspiceError."""
    out = {}
    for k, level in enumerate(levels):
        part = re.search(rf"(?ms)^vcobench start {k}$(.*?)^vcobench start {k + 1}$", log)
        if not part:
            raise ngspice.NgspiceError(f"the operating point at vctrl {level:g} V printed nothing")
        nodes = [(m[1], m[2]) for m in
                 re.finditer(rf"(?m)^([a-z][\w.]*) = ({ngspice.NUMBER})$", part[1])]
        nodes = [(n, v) for n, v in nodes if own_node(n, cells)]
        if len(nodes) < least:
            raise ngspice.NgspiceError(f"the operating point at vctrl {level:g} V gave "
                                       f"{len(nodes)} node voltages")
        out[level] = ".nodeset " + " ".join(f"v({n})={v}" for n, v in nodes)
    return out


def ripple(t, v, f, t_from):
    """Peak-to-peak of v within each whole period 1/f after t_from, averaged over the periods
    (V): the tank-rate ripple without the slow drift. Fewer than four whole periods, a
    frequency that is not positive or a NaN raise WaveError."""
    t, v = waves._arrays(t, v)
    if not (np.isfinite(f) and f > 0):
        raise waves.WaveError(f"the ripple needs a positive frequency, not {f!r}")
    start = max(t_from, t[0])
    n = int(np.floor((t[-1] - start) * f + 1e-9))
    if n < 4:
        raise waves.WaveError(f"the window holds {n} whole periods, fewer than 4")
    spans = []
    for k in range(n):
        a, b = start + k / f, start + (k + 1) / f
        inside = (t >= a) & (t <= b)
        if np.count_nonzero(inside) < 8:
            raise waves.WaveError("fewer than 8 samples in a period")
        spans.append(np.ptp(v[inside]))
    return float(np.mean(spans))


def measure(path):
    """One point: dict f (Hz), amp (V, single-ended peak), cm (V), current (A), and vctrl's
    mean (V), drift (second half's mean less the first's, V) and tank-rate ripple (V); the
    means of vctrl over whole oscillation periods (whole_period_mean)."""
    t, (vp, vn, i, vc) = ngspice.read_wrdata(path, 4)
    keep = t >= T_FROM - 1e-15
    t, vp, vn, i, vc = t[keep], vp[keep], vn[keep], i[keep], vc[keep]
    if t.size < 100:
        raise ngspice.NgspiceError(f"{path.name}: too few points in the window")
    half = t[0] + (t[-1] - t[0]) / 2
    amps = []
    for part in (t < half, t >= half):
        amps.append(0.25 * (np.ptp(vp[part]) + np.ptp(vn[part])))
    amp = 0.25 * (np.ptp(vp) + np.ptp(vn))
    if amp < MIN_AMP:
        raise ngspice.NgspiceError(f"{path.name}: the oscillator did not start (amplitude {amp:.3f} V)")
    if abs(amps[1] - amps[0]) > SETTLE * amp:
        raise ngspice.NgspiceError(f"{path.name}: the amplitude has not settled "
                                   f"({amps[0]:.3f} V then {amps[1]:.3f} V)")
    f = waves.frequency(t, vp - vn, 0.0, t_from=T_FROM)
    span = t[-1] - t[0]
    cm = np.trapezoid(0.5 * (vp + vn), t) / span
    current = abs(np.trapezoid(i, t) / span)
    edges = waves.crossings(t, vp - vn, 0.0, "rise")
    means = [whole_period_mean(t, vc, edges[part]) for part in (edges <= half, edges >= half)]
    return dict(f=f, amp=amp, cm=cm, current=current,
                vctrl=whole_period_mean(t, vc, edges), drift=means[1] - means[0],
                ripple=ripple(t, vc, f, T_FROM))


def whole_period_mean(t, v, edges):
    """Mean of v from the first to the last of EDGES (rising edges of the tank, s), v
    interpolated at both ends: over whole oscillation periods, so that the tank-rate ripple
    leaves no part of a period in it. Fewer than two edges raise NgspiceError."""
    if len(edges) < 2:
        raise ngspice.NgspiceError(f"{len(edges)} rising edges in a part of the window, "
                                   "fewer than 2")
    a, b = float(edges[0]), float(edges[-1])
    inside = (t > a) & (t < b)
    grid = np.concatenate([[a], t[inside], [b]])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (b - a))


def run_points(folder, points, tag, header, netlist, vdd, start=""):
    """Measure each (code, vctrl[, vsup]) point; vsup defaults to vdd; START as in deck."""
    folder = Path(folder)
    points = [tuple(p) + (vdd,) if len(p) == 2 else tuple(p) for p in points]
    for old in folder.glob(f"{tag}_*.dat"):
        old.unlink()
    if not re.search(r"^\s*\.subckt\s+vco\b.*?^\s*X\S*\s+\S+\s+vtune\b.*?^\s*\.ends", netlist,
                     re.M | re.I | re.S):
        raise ngspice.NgspiceError("the vco cell has no node vtune (its tuning line) to preset")

    def report(line):
        k = int(line.split()[2])
        code, aim, vsup = points[k]
        progress(f"# phase: {tag} point {k + 1} of {len(points)} done (code {code}, "
                 f"vctrl {aim:g} V, supply {vsup:g} V)")

    found, log = ngspice.run_streaming(deck(points, tag, header, netlist, vdd, start), folder, tag,
                               r"^vcobench point \d+ done", report)
    done = re.findall(r"^vcobench point (\d+) done", log, re.M)
    if len(done) != len(points):
        raise ngspice.NgspiceError(f"the {tag} run finished {len(done)} of {len(points)} points")
    counts = ngspice.rusage_counts(log)
    if counts:
        print(f"# ngspice counts ({tag}): {counts[-1][0]} iterations, {counts[-1][1]} time points, "
              f"{counts[-1][2]:.1f} s of transient analysis")
    out = []
    for k, (_, aim, _) in enumerate(points):
        point = measure(folder / f"{tag}_{k}.dat")
        point["aim"] = aim
        out.append(point)
    return out


def band_figures(lo, hi):
    """bank_low, bank_high, least overlap, band_240 and whether it holds 2.40 GHz, from f_lo/f_hi by code."""
    overlaps = [hi[c + 1] - lo[c] for c in range(len(lo) - 1)]
    holding = [c for c in range(len(lo)) if lo[c] <= F_TARGET <= hi[c]]
    pool = holding or list(range(len(lo)))
    band = min(pool, key=lambda c: abs(F_TARGET - 0.5 * (lo[c] + hi[c])))
    return lo[-1], hi[0], min(overlaps), band, bool(holding)


def slope(x, y):
    """Least-squares slope of y against x (two points or more, x not all equal)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("slope needs two finite points or more, x and y of one length")
    dx = x - x.mean()
    if not np.any(dx != 0):
        raise ValueError("slope needs x values that differ")
    return float(np.sum(dx * (y - y.mean())) / np.sum(dx * dx))


def pushing(f_low, f_high, v_low, v_high):
    """Supply pushing (Hz/V): frequency change over supply change, vdd low to vdd high."""
    for name, value in (("f_low", f_low), ("f_high", f_high), ("v_low", v_low), ("v_high", v_high)):
        if not np.isfinite(value):
            raise ValueError(f"pushing: {name} is not finite")
    if not v_high > v_low:
        raise ValueError(f"pushing: the high supply {v_high} is not above the low {v_low}")
    return (f_high - f_low) / (v_high - v_low)


def check_vctrl(points):
    """The mean vctrl less its aim and the drift, each the largest in size over POINTS
    (dicts of run_points), in V. NgspiceError when a point's mean vctrl is VCTRL_OFF_MAX
    or more from its aim, or drifts by VCTRL_DRIFT_MAX or more, or a value is not finite."""
    if not points:
        raise ngspice.NgspiceError("no points to check vctrl on")
    offs = [p["vctrl"] - p["aim"] for p in points]
    drifts = [p["drift"] for p in points]
    if not all(np.isfinite(offs + drifts)):
        raise ngspice.NgspiceError("a point's vctrl is not finite")
    worst = max(offs, key=abs)
    drift = max(drifts, key=abs)
    if abs(worst) >= VCTRL_OFF_MAX:
        raise ngspice.NgspiceError(f"vctrl sat {worst * 1e3:.1f} mV from its aim in the window")
    if abs(drift) >= VCTRL_DRIFT_MAX:
        raise ngspice.NgspiceError(f"vctrl drifted by {drift * 1e3:.1f} mV within the window")
    return worst, drift


def main(folder, argv=()):
    folder = Path(folder)
    if "--plot" in argv:
        return plot(folder, argv)
    header = ngspice.header_text()
    netlist = ngspice.netlist_text()
    for cell in ("vco", "bank"):
        if not ngspice.has_cell(netlist, cell):
            raise ngspice.NgspiceError(f"the netlist has no cell {cell}")
    vdd = supply(header)
    _, real = periphery(netlist)
    starts = start_points(folder, header, netlist, vdd, (V_LO, V_HI, V_MID))
    found_lo = run_points(folder, [(c, V_LO) for c in CODES], "bands_lo", header, netlist, vdd,
                          starts[V_LO])
    found_hi = run_points(folder, [(c, V_HI) for c in CODES], "bands_hi", header, netlist, vdd,
                          starts[V_HI])
    found = found_lo + found_hi
    lo = [p["f"] for p in found_lo]
    hi = [p["f"] for p in found_hi]
    for c in CODES:
        print(f"f_b{c}_lo_ghz = {lo[c] / 1e9:.4f}")
        print(f"f_b{c}_hi_ghz = {hi[c] / 1e9:.4f}")
    bank_low, bank_high, overlap, band, holds = band_figures(lo, hi)
    print(f"bank_low_ghz = {bank_low / 1e9:.4f}")
    print(f"bank_high_ghz = {bank_high / 1e9:.4f}")
    print(f"least_overlap_mhz = {overlap / 1e6:.2f}")
    steps = [lo[c] - lo[c + 1] for c in range(15)]
    sweeps = [hi[c] - lo[c] for c in CODES]
    print(f"least_sweep_over_step = {min(s / d for s, d in zip(sweeps[1:], steps)):.3f}")
    print(f"monotonic = {int(all(d > 0 for d in steps))}")
    print(f"band_240 = {band}")
    print(f"band_240_holds = {int(holds)}")
    print(f"kvco_span_mhz_per_v = {(hi[band] - lo[band]) / (V_HI - V_LO) / 1e6:.1f}")
    amps = [p["amp"] for p in found]
    cms = [p["cm"] for p in found]
    print(f"tank_amp_min_v = {min(amps):.3f}")
    print(f"tank_amp_max_v = {max(amps):.3f}")
    print(f"tank_cm_min_v = {min(cms):.3f}")
    print(f"tank_cm_max_v = {max(cms):.3f}")
    v_push = (round(vdd * (1 - PUSH), 4), round(vdd * (1 + PUSH), 4))
    mid_points = [(band, V_MID - V_STEP), (band, V_MID), (band, V_MID + V_STEP),
                  (band, V_MID, v_push[0]), (band, V_MID, v_push[1])]
    mid = run_points(folder, mid_points, "kvco", header, netlist, vdd, starts[V_MID])
    kvco = slope([p["vctrl"] for p in mid[:3]], [p["f"] for p in mid[:3]])
    print(f"f_mid_ghz = {mid[1]['f'] / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"tank_amp_v = {mid[1]['amp']:.3f}")
    print(f"tank_cm_v = {mid[1]['cm']:.3f}")
    print(f"vco_current_ma = {mid[1]['current'] * 1e3:.3f}")
    print(f"vctrl_ripple_mv = {mid[1]['ripple'] * 1e3:.3f}")
    print(f"pushing_mhz_per_v = {pushing(mid[3]['f'], mid[4]['f'], *v_push) / 1e6:.2f}")
    print(f"f_vdd_low_ghz = {mid[3]['f'] / 1e9:.4f}")
    print(f"f_vdd_high_ghz = {mid[4]['f'] / 1e9:.4f}")
    every = found + mid
    off, drift = check_vctrl(every)
    print(f"vctrl_offset_worst_mv = {off * 1e3:.3f}")
    print(f"vctrl_drift_worst_mv = {drift * 1e3:.3f}")
    print(f"vctrl_ripple_max_mv = {max(p['ripple'] for p in every) * 1e3:.3f}")
    names = {"div2_cml": "div2_cml_real", "dcc_pair": "dcc_pair_real",
             "dcc_detector": "dcc_detector_real", "cp": "cp_real", "lf": "lf_real", "bias": "bias_real"}
    for cell, name in names.items():
        print(f"{name} = {int(real[cell])}")
    return 0


def plot(folder, argv=("--plot",)):
    """doc/tuning.png: frequency against vctrl for the 16 bands at the corner (5 points a
    band), its footer the run's label (athalf.runlabel)."""
    from . import plots, runlabel
    plt = plots.plt

    corner = corners.current()
    header = ngspice.header_text(corner)
    netlist = ngspice.netlist_text()
    # the run's label, read at its start (athalf.runlabel): a plot written beside it while it
    # runs would mark the tree changed
    label = runlabel.label(runlabel.bench_command("vco", argv), corner.name,
                           runlabel.transistors(netlist))
    vdd = supply(header)
    points = [(c, v) for c in CODES for v in PLOT_V]
    found = run_points(folder, points, "tuning", header, netlist, vdd)
    f = np.array([p["f"] for p in found]).reshape(len(CODES), len(PLOT_V)) / 1e9
    fig, axis = plt.subplots(figsize=(6.4, 4.8), dpi=80)
    for c in CODES:
        axis.plot(PLOT_V, f[c], ".-", lw=0.9, ms=3, label=f"{c}")
    for level in (2.34, 2.46):
        axis.axhline(level, color="k", lw=0.8, ls="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Oscillator tuning, 16 band codes, transistors, corner {corner.name}", fontsize=9)
    axis.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    axis.grid(alpha=0.3)
    plots.save(fig, corners.ROOT / "doc" / "tuning.png", label, dpi=80)
    print(f"# plot label: {label}")
    for c in CODES:
        print(f"plot_f_b{c}_lo_ghz = {f[c][0]:.4f}")
        print(f"plot_f_b{c}_hi_ghz = {f[c][-1]:.4f}")
    print(f"plot_written = 1")
    return 0
