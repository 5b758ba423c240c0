"""The corrector's ripple-filter pole and loop crossover at one corner, on transistors.

    python3 -m athalf.bench dccloop       (the corner of $SIGNOFF_CORNER, else tt; the
                                           header and cells of $SIGNOFF_HEADER and
                                           $SIGNOFF_NETLIST, else the corner's own and
                                           blocks/*.spice; the run folder $SIGNOFF_DIR,
                                           else build/dev/dccloop/CORNER)

Prints
  dcc.filter_pole_mhz       the ripple filter's pole: the -3 dB frequency of v(errn) / v(a)
                            and of v(errp) / v(b) (the detector's integrating nodes to its
                            outputs, through the filter resistors, with the real load: the
                            trim pair's gates and wires in netlists/dcc.spice), the lower of
                            the two; from an .ac sweep at the chain's operating point (en
                            high, the tank's common mode on both inputs), a 1 A ac current
                            into one integrating node at a time (athalf.dccloop.pole_hz)
  dcc.loop_crossover_mhz    1 / (2 pi tau), tau the time constant of the closed corrector
                            loop's small step response: the chain of benches/dcc.sp driven at
                            an input duty P of STEP_POINTS, en rising at 1 ns, the input duty
                            stepped by STEP_PCT at T_STEP; tau from the period means of a - b
                            after the step (athalf.dccloop.step_tau, which refuses a response
                            that a first-order settling does not fit); the highest over the
                            points (athalf.dccloop.fastest_crossover_hz)
  dcc.loop_tau_ns_P         each point's tau (P 40, 50, 59)
  dcc.loop_crossover_at_pct the point whose crossover is the highest
  dcc.pole_over_crossover   the ratio (the specification, section Build order, "The
                            corrector": at least ten)
The decks are dccbench's (build_deck: benches/dcc.sp, the cells, netlists/dcc.spice) with
their own .control blocks. A failed run or fit raises, and athalf.bench prints an `Error` line and exits 1.
"""
import math
from pathlib import Path

import numpy as np

from . import corners, dccbench, dccloop, ngspice

PERIOD = dccbench.PERIOD
STEP_PCT = 1.0          # the input duty step, % (P -> P + 1 % nominal)
STEP_POINTS = (40, 50, 59)   # the row's inputs (the specification, section Rows, row 6)
T_STEP = 144 * PERIOD   # 60 ns: the loop has settled from the bypass (en at 1 ns)
T_AFTER = 192 * PERIOD  # 80 ns after the step
AC_POINTS = 40          # a decade, 1 MHz to 100 GHz


def pole_control(node_a, node_b, vdd):
    """Element lines and the .control block of the pole deck: an .op with en high, then one
    .ac per side with the ac current into that side's integrating node."""
    a, b = f"xdcc.xdet.{node_a}", f"xdcc.xdet.{node_b}"
    return "\n".join([
        f"iacpa 0 {a} dc 0 ac 1",
        f"iacpb 0 {b} dc 0 ac 0",
        ".control",
        f"alter @ven[dc] = {vdd:g}",
        f"ac dec {AC_POINTS} 1e6 1e11",
        f"let ha = mag(v(xdcc.errn) / v({a}))",
        "wrdata pole_a.txt ha",
        "alter @iacpa[acmag] = 0",
        "alter @iacpb[acmag] = 1",
        f"ac dec {AC_POINTS} 1e6 1e11",
        f"let hb = mag(v(xdcc.errp) / v({b}))",
        "wrdata pole_b.txt hb",
        ".endc", ""])


def step_control(amp, node_a, node_b, vdd, point):
    """The .control block of the step deck: en rising at dccbench.T_EN, the legs' offset
    stepping at T_STEP from that of POINT % input duty to that of POINT + STEP_PCT %
    (benches/dcc.sp: input duty 0.5 + asin(vos / (2 amp)) / pi, vofp and vofn each vos / 2)."""
    v0 = amp * math.sin(math.pi * (point - 50) / 100)
    vos = amp * math.sin(math.pi * (point + STEP_PCT - 50) / 100)
    t1 = T_STEP + 1e-12
    tstop = T_STEP + T_AFTER
    a, b = f"v(xdcc.xdet.{node_a})", f"v(xdcc.xdet.{node_b})"
    return "\n".join([
        ".control",
        f"alter @vofp[pwl] = [ 0 {v0:.6g} {T_STEP:.9e} {v0:.6g} {t1:.9e} {vos:.6g} 1 {vos:.6g} ]",
        f"alter @vofn[pwl] = [ 0 {-v0:.6g} {T_STEP:.9e} {-v0:.6g} {t1:.9e} {-vos:.6g} 1 {-vos:.6g} ]",
        "alter @vhold[pwl] = [ 0 0 1 0 ]",
        f"alter @ven[pulse] = [ 0 {vdd:g} {dccbench.T_EN:g} 100p 100p 1 2 ]",
        f"save {a} {b} v(clk_out)",
        f"tran 5p {tstop:.9e} 0 {dccbench.TMAX:g}",
        f"wrdata step.txt {a} {b} v(clk_out)",
        "rusage traniter tranpoints trantime",
        ".endc", ""])


def filter_pole(folder, header, cells, corner):
    """(side, Hz): the lower of the two sides' poles (athalf.dccloop.lowest_pole_hz)."""
    amp, vcm = dccbench.TANK.get(corner.stand_in, dccbench.TANK["tt"])
    node_a, node_b = dccbench.integrator_nodes(cells)
    deck = dccbench.build_deck(header, cells, corner, {"amp": amp, "vcm": vcm},
                               pole_control(node_a, node_b, corner.vdd))
    folder = Path(folder) / "pole"
    ngspice.run(deck, folder, "pole")
    sides = {}
    for side in ("a", "b"):
        f, (h,) = ngspice.read_wrdata(folder / f"pole_{side}.txt", 1)
        sides[side] = (f, h)
    return dccloop.lowest_pole_hz(sides)


def loop_tau(folder, header, cells, corner, point):
    """The closed loop's time constant (s) from the step deck at POINT % input duty."""
    amp, vcm = dccbench.TANK.get(corner.stand_in, dccbench.TANK["tt"])
    node_a, node_b = dccbench.integrator_nodes(cells)
    deck = dccbench.build_deck(header, cells, corner, {"amp": amp, "vcm": vcm},
                               step_control(amp, node_a, node_b, corner.vdd, point))
    folder = Path(folder) / f"step_{point}"
    ngspice.run(deck, folder, "step")
    t, (va, vb, _) = ngspice.read_wrdata(folder / "step.txt", 3)
    keep = np.concatenate([[True], np.diff(t) > 0])
    middles, means = dccloop.period_means(t[keep], (va - vb)[keep], PERIOD, T_STEP)
    return dccloop.step_tau(middles, means, T_STEP)


def main(folder, argv=()):
    if argv:
        print("Error: usage: python3 -m athalf.bench dccloop")
        return 2
    corner = corners.current()
    header = ngspice.header_text(corner, None)
    cells = ngspice.netlist_text()
    side, pole = filter_pole(folder, header, cells, corner)
    print(f"dcc.filter_pole_mhz = {pole / 1e6:.1f}")
    print(f"# the lower pole is side {side} ({'a -> errn' if side == 'a' else 'b -> errp'})")
    taus = {}
    for point in STEP_POINTS:
        taus[point] = loop_tau(folder, header, cells, corner, point)
        print(f"dcc.loop_tau_ns_{point} = {taus[point] * 1e9:.3f}", flush=True)
    point, fc = dccloop.fastest_crossover_hz(taus)
    print(f"dcc.loop_crossover_mhz = {fc / 1e6:.2f}")
    print(f"dcc.loop_crossover_at_pct = {point}")
    print(f"dcc.pole_over_crossover = {pole / fc:.2f}")
    return 0

