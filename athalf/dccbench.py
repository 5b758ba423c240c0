"""Bench `dcc`: the duty-cycle corrector chain on transistors, at one corner.

`python3 -m athalf.bench dcc` (signoff runs it at each corner, and with
$SIGNOFF_SEED set for each mismatch sample).

The deck is built from benches/dcc.sp: its title line, then the corner's
models (athalf.ngspice.header_text), the cells (athalf.ngspice.netlist_text:
bias, dcc_pair, dcc_comparator, dcc_driver, dcc_detector), `.include` of
netlists/dcc.spice, the rest of benches/dcc.sp, and last this script's
`.param` overrides (the last .param wins). One ngspice process runs every
point in its .control loop.

Drive: like the tank (the specification, section Corrector bench):
differential sine at 2.40 GHz through RSRC per leg, with the tank's amplitude
and common mode at the corner as blocks/vco.spice's header states them
(TANK below), and a DC offset between the legs that sets the input duty to
the nominal points 35, 37.5, ... 70 %. The real bias block supplies ib_dcc,
ib_cmp and ib_det (en at vdd).

Each point has two transients: en low all through (uncorrected, T_RAW), and
en rising at T_EN (corrected, T_COR). Figures, for each nominal point N
(37.5 printed as 37p5):
  in_pct_N   input duty, % (athalf.waves.differential_duty of the source's
             legs, before the source resistors), over the corrected run's window
  raw_pct_N  duty of clk_out at vdd/2 with en low, last RAW_PERIODS periods
  out_pct_N  duty of clk_out at vdd/2 with en high, last COR_PERIODS periods
then
  duty_error_pct  the largest |out - 50| over nominal inputs 40 to 60 %
  range_low_pct, range_high_pct  the lowest and highest measured input duty
             reached from 50 % outward with every corrected duty on the way
             within 50 +-1 %; when the 50 % point itself is out, both are
             that point's input duty
  settle_pct  the largest change of the corrected duty between the two
             windows of COR_PERIODS periods before the end, over 40 to 60 %
             (a check that the loop has settled: it should be a few 0.01 %)
  dcc_current_ma  mean current of the chain's supply (pair, comparator,
             detector, driver into 200 fF) over the corrected window, 50 %
  duty_ripple_pct  the largest peak-to-peak of the per-cycle duty of clk_out
             (each period's high time over that period, at vdd/2) over the
             corrected window, over nominal inputs 40 to 60 %: out_pct is a
             mean over whole periods, and this shows any cycle-to-cycle
             ripple that the mean hides (a static corrector gives a few
             0.01 %)
"""
import math
import os
import re
from pathlib import Path

import numpy as np

from . import corners, ngspice, waves

ROOT = corners.ROOT
BENCH = ROOT / "benches" / "dcc.sp"
NETLIST = ROOT / "netlists" / "dcc.spice"
CELLS = ("bias", "dcc_pair", "dcc_comparator", "dcc_driver", "dcc_detector")

F_CLK = 2.40e9
PERIOD = 1.0 / F_CLK
RSRC = 150.0            # ohm a leg: the tank's source impedance
# Tank amplitude (V, single-ended peak) and common mode (V) measured by the vco
# bench, as the header of blocks/vco.spice states them (vctrl 0.85 V, band of 2.40 GHz).
TANK = {"tt": (0.66, 1.03), "ss_hot": (0.63, 0.97), "ff_cold": (0.68, 1.10)}
POINTS = [35 + 2.5 * k for k in range(15)]
T_RAW = 6e-9            # uncorrected run: within 0.3 % of a 12 ns run (checked at 45 to 55 %)
T_EN = 1e-9             # en rises here in the corrected run
T_COR = 32e-9           # corrected run: about 10 loop time constants after T_EN at tt
TMAX = 8.3e-12          # max step: 1/50 of the period
RAW_PERIODS = 6
COR_PERIODS = 10
SPEC_LO, SPEC_HI, TOL = 40.0, 60.0, 1.0


def label(point):
    text = f"{point:g}"
    return text.replace(".", "p")


def _unique(t, *columns):
    keep = np.concatenate([[True], np.diff(t) > 0])
    return (t[keep],) + tuple(c[keep] for c in columns)


def build_deck(header, cells, corner, overrides):
    missing = [c for c in CELLS if not re.search(rf"^\s*\.subckt\s+{c}\b", cells, re.M | re.I)]
    if missing:
        raise ngspice.NgspiceError(f"the netlist holds no {', '.join(missing)}")
    if not NETLIST.is_file():
        raise ngspice.NgspiceError(f"{NETLIST} is missing")
    lines = BENCH.read_text().split("\n")
    title, rest = lines[0], "\n".join(lines[1:])
    end = rest.rstrip().rfind("\n.end")
    if end < 0:
        raise ngspice.NgspiceError(f"{BENCH} has no .end")
    params = "\n".join(f".param {k}={v}" for k, v in overrides.items())
    return (f"{title}\n{header}\n{cells}\n.include \"{NETLIST}\"\n"
            f"{rest[:end]}\n{params}\n.end\n")


def clock_duty(t, v, level, t_from):
    """Duty of clk_out after t_from; a clock stuck high (low) all through the window is 1 (0)."""
    try:
        return waves.duty(t, v, level, t_from=t_from)
    except waves.WaveError:
        window = v[t >= t_from]
        if window.size > 10 and np.all(window > level):
            return 1.0
        if window.size > 10 and np.all(window < level):
            return 0.0
        raise


def cycle_duties(t, v, level, t_from):
    """Duty of each whole period after t_from (rise to rise), as an array of 0..1."""
    rises = waves._edges(t, v, level, "rise", 2)
    falls = waves._edges(t, v, level, "fall", 1)
    rises = rises[rises >= t_from]
    if rises.size < 2:
        raise waves.WaveError("fewer than two rising edges in the window")
    out = []
    for a, b in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise waves.WaveError("the rising and falling edges do not alternate in the window")
        out.append((inside[0] - a) / (b - a))
    return np.array(out)


def measure(folder, vdd, npts):
    """Duty figures of every point from the wrdata files of the loop."""
    level = vdd / 2
    found = []
    for k in range(npts):
        t, (sp, sn, clk, _) = ngspice.read_wrdata(Path(folder) / f"raw_{k}.txt", 4)
        t, clk = _unique(t, clk)
        raw = clock_duty(t, clk, level, t[-1] - (RAW_PERIODS + 0.5) * PERIOD)
        t, (sp, sn, clk, idd) = ngspice.read_wrdata(Path(folder) / f"cor_{k}.txt", 4)
        t, sp, sn, clk, idd = _unique(t, sp, sn, clk, idd)
        start = t[-1] - (COR_PERIODS + 0.5) * PERIOD
        earlier = t[-1] - (2 * COR_PERIODS + 0.5) * PERIOD
        duty_in = waves.differential_duty(t, sp, sn, t_from=start)
        out = clock_duty(t, clk, level, start)
        if 0.0 < out < 1.0:
            per = cycle_duties(t, clk, level, start)
            ripple = float(per.max() - per.min())
        else:
            ripple = 0.0                      # stuck at a rail: no cycles to compare
        window = (t >= earlier) & (t < start + 0.5 * PERIOD)
        before = clock_duty(t[window], clk[window], level, earlier)
        m = t >= start
        current = -np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0])
        found.append(dict(inp=100 * duty_in, raw=100 * raw, out=100 * out,
                          settle=100 * abs(out - before), current=current,
                          ripple=100 * ripple))
    return found


def summary(points, found):
    """duty_error_pct, range_low_pct, range_high_pct, settle_pct and the 50 % point's current.

    POINTS are the nominal input duties (%), rising; FOUND holds one dict of
    measure() for each. Unequal lengths, unsorted points or a value that is
    not finite raise ValueError rather than give a figure.
    """
    points = [float(p) for p in points]
    if len(points) != len(found):
        raise ValueError(f"{len(points)} points but {len(found)} measured points")
    if any(b <= a for a, b in zip(points, points[1:])):
        raise ValueError("the points must rise")
    for f in found:
        for key in ("inp", "out", "settle", "current"):
            if not math.isfinite(f[key]):
                raise ValueError(f"a measured {key} is not finite: {f[key]}")
    inside = [f for p, f in zip(points, found) if SPEC_LO <= p <= SPEC_HI]
    if not inside:
        raise ValueError("no point between 40 and 60 %")
    error = max(abs(f["out"] - 50) for f in inside)
    settle = max(f["settle"] for f in inside)
    middle = min(range(len(points)), key=lambda k: abs(points[k] - 50))
    if abs(points[middle] - 50) > 1e-9:
        raise ValueError("the sweep has no 50 % point")
    ok = [abs(f["out"] - 50) <= TOL for f in found]
    low = high = found[middle]["inp"]
    if ok[middle]:
        k = middle
        while k - 1 >= 0 and ok[k - 1]:
            k -= 1
        low = found[k]["inp"]
        k = middle
        while k + 1 < len(found) and ok[k + 1]:
            k += 1
        high = found[k]["inp"]
    return error, low, high, settle, found[middle]["current"]


def ripple_summary(points, found):
    """The largest per-cycle duty ripple (peak-to-peak, %) over nominal inputs 40 to 60 %.

    Unequal lengths, no point between 40 and 60 % or a ripple that is not
    finite raise ValueError.
    """
    points = [float(p) for p in points]
    if len(points) != len(found):
        raise ValueError(f"{len(points)} points but {len(found)} measured points")
    inside = [f["ripple"] for p, f in zip(points, found) if SPEC_LO <= p <= SPEC_HI]
    if not inside:
        raise ValueError("no point between 40 and 60 %")
    for r in inside:
        if not math.isfinite(r):
            raise ValueError(f"a measured ripple is not finite: {r}")
    return max(inside)


def main(folder, argv=()):
    corner = corners.current()
    amp, vcm = TANK.get(corner.name, TANK["tt"])
    header = ngspice.header_text(corner, os.environ.get("SIGNOFF_SEED") or None)
    cells = ngspice.netlist_text()
    overrides = dict(amp=amp, vcm=vcm, rsrc=RSRC, fclk=F_CLK, d_start=POINTS[0],
                     d_step=POINTS[1] - POINTS[0], npts=len(POINTS), t_raw=T_RAW, t_cor=T_COR,
                     t_en=T_EN, tmax=TMAX)
    deck = build_deck(header, cells, corner, overrides)
    folder = Path(folder)
    for old in list(folder.glob("raw_*.txt")) + list(folder.glob("cor_*.txt")):
        old.unlink()
    _, log = ngspice.run(deck, folder, "dcc")
    done = re.findall(r"^dcc point (\d+) done", log, re.M)
    if len(done) != len(POINTS):
        raise ngspice.NgspiceError(f"the loop finished {len(done)} of {len(POINTS)} points")
    found = measure(folder, corner.vdd, len(POINTS))
    print(f"tank_amp_v = {amp}")
    print(f"tank_cm_v = {vcm}")
    print("bias_real = 1")
    for p, f in zip(POINTS, found):
        print(f"in_pct_{label(p)} = {f['inp']:.3f}")
        print(f"raw_pct_{label(p)} = {f['raw']:.3f}")
        print(f"out_pct_{label(p)} = {f['out']:.3f}")
    error, low, high, settle, current = summary(POINTS, found)
    print(f"duty_error_pct = {error:.3f}")
    print(f"range_low_pct = {low:.3f}")
    print(f"range_high_pct = {high:.3f}")
    print(f"settle_pct = {settle:.4f}")
    print(f"dcc_current_ma = {current * 1e3:.3f}")
    print(f"duty_ripple_pct = {ripple_summary(POINTS, found):.3f}")
    return 0
