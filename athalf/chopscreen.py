"""Open-loop screen and sigma of the chopped duty detector: a design script.

    python3 -m athalf.chopscreen [--corner NAME ...]        the offset at each corner
    python3 -m athalf.chopscreen --sigma [--corner NAME]    sigma of the offset (tt unless named)

The detector screened is the fifth attempt's candidate (doc/failures/dcc-mismatch-attempt-5.md),
kept as a patch to blocks/dcc_detector.spice (doc/failures/dcc-mismatch-attempt-5-detector.patch):
run this in a scratch copy of the tree with the patch applied; on the drawn detector, which has
no chop control s, the runs fail. The candidate swaps its two phases ahead of its NAND gates and
swaps them back at the pump switches' drains, under its chop control s (high: phase 2). The
screen is athalf/dccsigma.py's open loop (the detector behind the real dcc_driver, its
integrating nodes a and b joined by a 0 V source whose current iab is the pump's imbalance,
the driver's input a pulse train of 47, 50 and 53 % duty), measured here over whole chopping
periods only: the window runs from one rising edge of s to the CHOPS-th after it, the last
CHOPS chopping periods of the run, and the clk_out duty is taken over the whole clock periods
inside it. Each phase is measured on its own too (phase_means): over the whole clock periods
that lie at least MARGIN periods inside one phase, so that the swaps' own charge stays out;
the offset of each phase (the zero-current duty of its mean current) gives P, half their
difference, the offset that the chopping alternates.

Corners: the specification's three (athalf.corners), ss_cold and ff_hot as
athalf/extracorners.py defines them, sf and fs at 1.8 V, 27 C, typical resistors and
capacitors (the kit's sf and fs sections).

Sigma: each MOSFET's threshold moved by +-DV (dccsigma.with_gate_source), the pump's mean
current over whole chopping periods at 50 % input, turned into an offset shift by the slope
of the three-point line without mismatch (linear: the shifts are a few 0.01 % of duty); times
the kit's sigma(Vt) for the device's size (dccsigma.sigma_vt); root sum of squares. The chop
clock's own devices (names XMq...) are left out: they set when the swaps happen, not the
pump's pattern between them (stated with the figure).
Every failed run, fit or parse raises (an `Error` line, exit 1), never a zero.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import corners, dccsigma, extracorners, ngspice, waves

ROOT = corners.ROOT
PERIOD = dccsigma.PERIOD
CHOP = 16                   # clock periods a chopping period
CHOPS = 3                   # whole chopping periods measured, at the end of the run
MARGIN = 2                  # clock periods kept clear of each swap in a phase's own figure (the blank
                            # and its edges reach two periods from the swap)
TSTOP = 34e-9
SKIP = re.compile(r"^XMq", re.I)    # the chop clock's devices: not in the sigma
SCREEN = {
    **corners.CORNERS,
    **extracorners.EXTRA,
    "sf": corners.Corner("sf", "sf", 1.8, 27.0),
    "fs": corners.Corner("fs", "fs", 1.8, 27.0),
}
# The operating point starts with a and b held at START_V: the AC-coupled sampler's gate sits
# at its bias in DC, so the generator's outputs are mid-rail and the pump nearly off, and a
# and b would start near vdd and take some 45 ns to come down (tt, first runs); from below,
# the diode loads pull them up within a few ns.
START_V = 0.95
START = f".ic v(xdet.a)={START_V:g} v(xdet.b)={START_V:g}"
ORDER = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "sf", "fs")


class ScreenError(ValueError):
    pass


def charge(t, i, a, b):
    """The integral of i over [a, b], the ends interpolated."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t[0] <= a < b <= t[-1]):
        raise ScreenError(f"[{a:g}, {b:g}] is not inside the run")
    inside = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inside], [b]])
    ii = np.concatenate([[np.interp(a, t, i)], i[inside], [np.interp(b, t, i)]])
    return float(np.trapezoid(ii, tt))


def phase_means(t, clk, iab, s, vdd, chops=CHOPS, margin=MARGIN, period=PERIOD):
    """(duty, mean, mean of phase 1, mean of phase 2) over the last CHOPS whole chopping
    periods: the clk duty (0..1) over the whole clock periods inside the window, the mean of
    IAB over the window, and the mean of IAB over the whole clock periods of each phase
    (s low: phase 1, s high: phase 2) that keep MARGIN periods from its swaps."""
    for name, v in (("t", t), ("clk", clk), ("iab", iab), ("s", s)):
        if not np.all(np.isfinite(np.asarray(v, dtype=float))):
            raise ScreenError(f"{name} holds a NaN or an infinity")
    t = np.asarray(t, dtype=float)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, clk, iab, s = (np.asarray(v, dtype=float)[keep] for v in (t, clk, iab, s))
    level = vdd / 2
    srise = waves.crossings(t, s, level, "rise")
    sfall = waves.crossings(t, s, level, "fall")
    if srise.size < chops + 1:
        raise ScreenError(f"the chop control has {srise.size} rising edges, fewer than "
                          f"{chops + 1}")
    w0, w1 = srise[-chops - 1], srise[-1]
    spans = np.diff(srise[-chops - 1:])
    if np.any(np.abs(spans / (CHOP * period) - 1) > 0.02):
        raise ScreenError(f"the chopping periods {spans} are not {CHOP} clock periods")
    crise = waves.crossings(t, clk, level, "rise")
    inside = crise[(crise >= w0) & (crise <= w1)]
    if inside.size < 2:
        raise ScreenError("clk_out has fewer than two rising edges in the window")
    cut = (t >= inside[0] - period) & (t <= inside[-1] + period)
    duty = waves.duty(t[cut], clk[cut], level, t_from=inside[0] - 1e-13)
    mean = charge(t, iab, w0, w1) / (w1 - w0)
    edges = np.sort(np.concatenate([srise, sfall]))
    edges = edges[(edges >= w0 - 1e-15) & (edges <= w1 + 1e-15)]
    sums = {1: [0.0, 0.0], 2: [0.0, 0.0]}
    for e0, e1 in zip(edges[:-1], edges[1:]):
        phase = 2 if np.interp(0.5 * (e0 + e1), t, s) > level else 1
        mine = crise[(crise >= e0 + margin * period) & (crise <= e1 - margin * period)]
        if mine.size < 2:
            raise ScreenError("a phase holds fewer than two whole clock periods")
        sums[phase][0] += charge(t, iab, mine[0], mine[-1])
        sums[phase][1] += mine[-1] - mine[0]
    if sums[1][1] <= 0 or sums[2][1] <= 0:
        raise ScreenError("the window does not hold both phases")
    return duty, mean, sums[1][0] / sums[1][1], sums[2][0] / sums[2][1]


def offsets(points):
    """From POINTS, (duty, mean, mean 1, mean 2) at each input duty: the zero-current duty of
    the whole chopping periods, of phase 1 and of phase 2 (0..1), P = half of phase 1's minus
    phase 2's, and the slope of the mean (A per unit of duty)."""
    d = np.array([p[0] for p in points])
    found = [dccsigma.zero_duty(d, [p[k] for p in points]) for k in (1, 2, 3)]
    slope = float(np.polyfit(d, [p[1] for p in points], 1)[0])
    return dict(offset=found[0], phase1=found[1], phase2=found[2],
                p=(found[1] - found[2]) / 2, slope=slope)


def run_point(folder, header, cells, duty, vdd, name="screen"):
    deck = dccsigma.offset_deck(header, cells, duty, tstop=TSTOP, probes="v(xdet.s)",
                                data=f"{name}.txt", extra=START)
    ngspice.run(deck, folder, name)
    t, (clk, iab, s) = ngspice.read_wrdata(Path(folder) / f"{name}.txt", 3)
    return phase_means(t, clk, iab, s, vdd)


def screen(folder, header, cells, vdd):
    points = [run_point(Path(folder) / f"d{k}", header, cells, duty, vdd)
              for k, duty in enumerate(dccsigma.DUTIES)]
    return offsets(points), points


def shift(base, current):
    """The offset shift (unit of duty) that a change of the mean current from the base
    run's (at the same input) to CURRENT makes, on the base line's slope."""
    if base["slope"] == 0 or not math.isfinite(base["slope"]):
        raise ScreenError("the base slope is not usable")
    return -(current - base["mean_mid"]) / base["slope"]


def sigma(folder, corner, cells, count=dccsigma.INSTANCES, jobs=1):
    """(total %, shares, base figures): the chopped offset's sigma at CORNER."""
    from concurrent.futures import ThreadPoolExecutor
    header = corners.header(corner)
    base, points = screen(Path(folder) / "base", header, cells, corner.vdd)
    base["mean_mid"] = points[1][1]
    found = [d for d in dccsigma.devices(cells) if d["d"] != d["s"] and not SKIP.match(d["name"])]

    def one(job):
        d, sign = job
        text = dccsigma.with_gate_source(cells, d["name"], sign * dccsigma.DV)
        tag = "up" if sign > 0 else "down"
        got = run_point(Path(folder) / f"{d['name']}_{tag}", header, text, 0.5, corner.vdd)
        return d["name"], sign, got[1]

    jobs_list = [(d, sign) for d in found for sign in (1, -1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, jobs_list))
    currents = {(n, sg): i for n, sg, i in results}
    sens = {}
    for d in found:
        up = shift(base, currents[(d["name"], 1)])
        down = shift(base, currents[(d["name"], -1)])
        sens[d["name"]] = 100 * (up - down) / (2 * dccsigma.DV * 1e3)     # % per mV
    groups = sorted({(d["model"], d["w"], d["l"]) for d in found})
    sig = dccsigma.sigma_vt(folder, corner, groups, count)
    sigmas = {d["name"]: sig[(d["model"], d["w"], d["l"])] * 1e3 for d in found}
    total, shares = dccsigma.combine(sens, sigmas)
    return total, shares, base, sens, sigmas, sig


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    names, want_sigma, jobs = [], False, 1
    args = list(argv)
    while args:
        flag = args.pop(0)
        if flag == "--corner" and args:
            names.append(args.pop(0))
        elif flag == "--sigma":
            want_sigma = True
        elif flag == "-j" and args:
            jobs = int(args.pop(0))
        else:
            print("Error: usage: python3 -m athalf.chopscreen [--sigma] [-j N] [--corner NAME ...]")
            return 2
    cells = ngspice.netlist_text()
    if want_sigma:
        corner = SCREEN[(names or ["tt"])[0]]
        folder = ROOT / "build" / "dev" / "chopsigma" / corner.name
        total, shares, base, sens, sigmas, sig = sigma(folder, corner, cells, jobs=jobs)
        print(f"chop.offset_pct = {100 * base['offset']:.4f}")
        for name_k in sens:
            print(f"chop.sens_pct_per_mv.{name_k} = {sens[name_k]:.5f}")
        for (model, w, l), s in sig.items():
            print(f"# sigma(Vt) {model.split('__')[-1]} W {w:g} L {l:g}: {s * 1e3:.2f} mV")
        for name_k, term in shares[:14]:
            print(f"# {name_k}: {term:.4f} % ({100 * term * term / (total * total):.1f} % of the "
                  f"variance; {sens[name_k]:+.5f} % per mV x {sigmas[name_k]:.2f} mV)")
        print(f"chop.sigma_duty_pct = {total:.4f}")
        return 0
    for name in names or ORDER:
        corner = SCREEN[name]
        folder = ROOT / "build" / "dev" / "chopscreen" / name
        got, points = screen(folder, corners.header(corner), cells, corner.vdd)
        print(f"chop.{name}.offset_pct = {100 * got['offset']:.4f}")
        print(f"chop.{name}.phase1_pct = {100 * got['phase1']:.4f}")
        print(f"chop.{name}.phase2_pct = {100 * got['phase2']:.4f}")
        print(f"chop.{name}.p_pct = {100 * got['p']:.4f}")
        print(f"chop.{name}.slope_ua_per_pct = {got['slope'] * 1e6 / 100:.5f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        code = main()
    except Exception as error:          # a script that can't make its figures fails
        code = 1
        print(f"Error: chopscreen: {type(error).__name__}: {error}")
    sys.exit(code)
