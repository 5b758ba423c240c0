"""Design benches of the PFD, the charge pump and the hold park (not a signoff bench).

    python3 -m athalf.pumpbench [tt|ss_hot|ff_cold|all]

Runs benches/cp.sp (up and dn currents against vctrl with up only and dn only
held on, the trim codes, the idle supply current, and hold parking vctrl with
the loop filter) and benches/pfd.sp (the PFD driving the pump, fed through
100 ohm with 50 ps edges, pump output held at 0.85 V: charge per reference
cycle against the phase offset of fb, the up and dn pulse widths), one ngspice
run at a time, in build/dev/pumpbench/CORNER/, and prints `name = value` lines.

Signs: offset = t(fb) - t(ref), so a positive offset (fb late) gives up pulses;
charge is what the pump delivers into vctrl (positive raises vctrl).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import corners, ngspice, waves

ROOT = corners.ROOT
PERIOD = 5e-9           # 200 MHz reference
EDGE = 50e-12           # 0 to 100 % ramp of the bench's edges
SETTLE, MEASURE = 2, 4  # cycles per offset step: settle, then integrate
OFFSETS = [-200e-12, -100e-12, -50e-12, -20e-12, -10e-12, -5e-12, 0.0,
           5e-12, 10e-12, 20e-12, 50e-12, 100e-12, 200e-12]
LEAD = 3                # cycles before the first step
IB = 20e-6              # the bench's sink on the ib port (the bias block's nominal)
VCTRL_HELD = 0.85


class BenchError(RuntimeError):
    pass


def netlist():
    """The cells signoff hands a bench, else this bench's own blocks."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join((ROOT / "blocks" / f"{name}.spice").read_text() for name in ("pfd", "cp", "lf", "lock_sampler"))


def fill(template, **marks):
    """The bench deck TEMPLATE with each @KEY@ marker replaced by marks[KEY]; one pass over
    the template only, so that the text put in (models, netlist) is never rescanned."""
    text = (ROOT / "benches" / template).read_text()
    used = set(re.findall(r"@(\w+)@", text))
    missing = used - set(marks)
    if missing:
        raise BenchError(f"benches/{template} has markers with no value: {', '.join(sorted(missing))}")
    unused = set(marks) - used
    if unused:
        raise BenchError(f"benches/{template} has no @{'@, @'.join(sorted(unused))}@")
    return re.sub(r"@(\w+)@", lambda m: str(marks[m[1]]), text)


# ---- waveform measurements (tested in tests/test_loopmodel.py) ----

def clock_pwl(edges, vdd, period=PERIOD, edge=EDGE):
    """PWL pairs of a 50 % clock whose rising edges' midpoints are EDGES (s)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 1 or np.any(np.diff(edges) < period / 2 + 2 * edge):
        raise BenchError("clock edges must rise in order, each more than half a period apart")
    points = [(0.0, 0.0)]
    for t in edges:
        for tt, v in ((t - edge / 2, 0.0), (t + edge / 2, vdd),
                      (t + period / 2 - edge / 2, vdd), (t + period / 2 + edge / 2, 0.0)):
            if tt <= points[-1][0]:
                raise BenchError("clock edges overlap")
            points.append((tt, v))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def charge_per_cycle(t, i, starts, period=PERIOD):
    """Mean charge (C) of current I over the windows [s, s + period) for each start s."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t.ndim != 1 or t.shape != i.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise BenchError("time must rise strictly and match the current")
    if not np.all(np.isfinite(i)):
        raise BenchError("the current holds a NaN")
    # the running integral of the piecewise-linear current, read at the window ends
    total = np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    if starts.size == 0 or starts.min() < t[0] or starts.max() + period > t[-1]:
        raise BenchError("a window lies outside the run")
    seg = lambda x: _integral_at(t, i, total, x)
    return float(np.mean([seg(s + period) - seg(s) for s in starts]))


def _integral_at(t, i, total, x):
    k = min(max(int(np.searchsorted(t, x)) - 1, 0), t.size - 2)
    h = x - t[k]
    slope = (i[k + 1] - i[k]) / (t[k + 1] - t[k])
    return total[k] + i[k] * h + slope * h * h / 2


def pulse_widths(t, v, level, t_from, t_to):
    """Widths (s) of the high pulses of v that start and end inside [t_from, t_to]."""
    rise = waves.crossings(t, v, level, "rise")
    fall = waves.crossings(t, v, level, "fall")
    rise = rise[(rise >= t_from) & (rise <= t_to)]
    widths = []
    for r in rise:
        later = fall[fall > r]
        if later.size and later[0] <= t_to:
            widths.append(later[0] - r)
    if not widths:
        raise BenchError(f"no whole pulse between {t_from:g} and {t_to:g} s")
    return np.array(widths)


def worst(values):
    """The index of the value of largest magnitude (its sign kept by the caller)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to pick a worst from")
    return int(np.argmax(abs(values)))


def zero_crossing(x, y):
    """The x where y, sampled at rising x, first changes sign (linear interpolation)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or x.shape != y.shape or np.any(np.diff(x) <= 0):
        raise BenchError("x must rise strictly and match y")
    for k in range(x.size - 1):
        if y[k] == 0:
            return float(x[k])
        if y[k] * y[k + 1] < 0:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if y[-1] == 0:
        return float(x[-1])
    raise BenchError("y does not change sign")


# ---- benches ----

def cp_bench(corner, folder):
    vdd = corners.CORNERS[corner].vdd if isinstance(corner, str) else corner.vdd
    steps = []
    for code in range(8):
        bits = [(code >> k) & 1 for k in range(3)]
        steps += [f"alter Vtr{k} dc={vdd if b else 0}" for k, b in enumerate(bits)]
        steps += ["op", f"let iup_code{code} = -i(Vmu)", f"let idn_code{code} = i(Vmd)",
                  f"print iup_code{code} idn_code{code}"]
    steps += [f"alter Vtr{k} dc={vdd if k == 2 else 0}" for k in range(3)]
    deck = fill("cp.sp", HEADER=ngspice.header_text(corner), NETLIST=netlist(), VDD=vdd,
                IB=IB, TRIM="\n".join(steps))
    found, _ = ngspice.run(deck, folder, "cp")
    out = {}
    v, (mu, md, mi, dum, iddi) = ngspice.read_wrdata(Path(folder) / "cp_iv.dat", 5)
    iup, idn = -mu, md
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise BenchError("the pump's up or dn current is not flowing")
    mism = (iup - idn) / ((iup + idn) / 2)
    k = int(np.argmin(abs(v - 0.85)))
    out["icp_up_ua"] = iup[k] * 1e6
    out["icp_dn_ua"] = idn[k] * 1e6
    out["icp_up_min_ua"], out["icp_up_max_ua"] = iup.min() * 1e6, iup.max() * 1e6
    out["icp_dn_min_ua"], out["icp_dn_max_ua"] = idn.min() * 1e6, idn.max() * 1e6
    k_worst = worst(mism)
    out["mismatch_worst_pct"] = mism[k_worst] * 100
    out["mismatch_worst_at_v"] = v[k_worst]
    out["dum_offset_worst_mv"] = float(np.max(abs(dum - v))) * 1e3
    out["idd_idle_ua"] = ngspice.need(found, "idd_idle")[0] * 1e6
    out["iout_idle_na"] = ngspice.need(found, "iout_idle")[0] * 1e9
    for code in range(8):
        up, dn = ngspice.need(found, f"iup_code{code}", f"idn_code{code}")
        out[f"icp_code{code}_ua"] = up * 1e6
        out[f"mismatch_code{code}_pct"] = (up - dn) / ((up + dn) / 2) * 100
    t, (vh1, vh2, m1, m2) = ngspice.read_wrdata(Path(folder) / "cp_hold.dat", 4)
    for name, vh, start in (("low", vh1, 0.40), ("high", vh2, 1.30)):
        final = vh[-1]
        out[f"park_from_{name}_v"] = final
        outside = np.nonzero(abs(vh - final) > 0.010)[0]
        if outside.size == 0 or t[outside[-1]] >= t[-1] - 0.5e-6:
            raise BenchError(f"vctrl parked from {start} V has not settled by the run's end")
        out[f"park_from_{name}_10mv_ns"] = (t[outside[-1]] - 20.1e-9) * 1e9
    return out, (v, iup, idn)


def pfd_bench(corner, folder, vctrl=VCTRL_HELD, simulate=True):
    vdd = corners.CORNERS[corner].vdd if isinstance(corner, str) else corner.vdd
    cycles = LEAD + len(OFFSETS) * (SETTLE + MEASURE)
    ref = PERIOD * (np.arange(cycles) + 1)
    off = np.concatenate([np.zeros(LEAD)] + [np.full(SETTLE + MEASURE, o) for o in OFFSETS])
    fb = ref + off
    tstop = ref[-1] + PERIOD
    deck = fill("pfd.sp", HEADER=ngspice.header_text(corner), NETLIST=netlist(), VDD=vdd, IB=IB,
                REF=clock_pwl(ref, vdd), FB=clock_pwl(fb, vdd), TSTOP=f"{tstop:.6e}", VCTRL=vctrl)
    if simulate:
        ngspice.run(deck, folder, "pfd")
    t, (im, vref, vfb, up, upb, dn, dnb, dum, vbn, ipd) = ngspice.read_wrdata(
        Path(folder) / "pfd_tr.dat", 10)
    out = {}
    charges = []
    for n, o in enumerate(OFFSETS):
        first = LEAD + n * (SETTLE + MEASURE) + SETTLE
        starts = ref[first:first + MEASURE] - PERIOD / 2
        charges.append(-charge_per_cycle(t, im, starts))
        if o == 0:
            t0, t1 = starts[0], starts[-1] + PERIOD
            w_up = pulse_widths(t, up, vdd / 2, t0, t1)
            w_dn = pulse_widths(t, dn, vdd / 2, t0, t1)
            out["reset_width_up_ps"] = float(np.mean(w_up)) * 1e12
            out["reset_width_dn_ps"] = float(np.mean(w_dn)) * 1e12
            # edge alignment at the switches' inputs: up against upb, dn against dnb
            skew = []
            for a, b in ((up, upb), (dn, dnb)):
                ra = waves.crossings(t, a, vdd / 2, "rise")
                fb_ = waves.crossings(t, b, vdd / 2, "fall")
                ra = ra[(ra > t0) & (ra < t1)]
                skew.append(max(abs(fb_[np.argmin(abs(fb_ - r))] - r) for r in ra))
            out["up_upb_skew_ps"] = skew[0] * 1e12
            out["dn_dnb_skew_ps"] = skew[1] * 1e12
            out["dum_ripple_mv"] = float(np.ptp(dum[(t > t0) & (t < t1)])) * 1e3
    q = np.array(charges)
    x = np.array(OFFSETS)
    for o, c in zip(OFFSETS, q):
        tag = f"{'m' if o < 0 else 'p'}{abs(o) * 1e12:.0f}"
        out[f"q_{tag}ps_fc"] = c * 1e15
    big = (q[-1] - q[0]) / (x[-1] - x[0])
    small = (q[x == 10e-12][0] - q[x == -10e-12][0]) / 20e-12
    tiny = (q[x == 5e-12][0] - q[x == -5e-12][0]) / 10e-12
    out["pfd_gain_200ps_ua"] = big * 1e6
    out["pfd_gain_10ps_ua"] = small * 1e6
    out["pfd_gain_5ps_ua"] = tiny * 1e6
    out["q_zero_fc"] = q[x == 0][0] * 1e15
    out["lock_offset_ps"] = zero_crossing(x, q) * 1e12
    out["static_phase_error_est_ps"] = abs(q[x == 0][0] / big) * 1e12
    out["pfd_supply_ua"] = float(np.mean(ipd[t > ref[LEAD]])) * 1e6
    return out, (x, q)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    names = argv or ["tt"]
    if names == ["all"]:
        names = list(corners.CORNERS)
    bad = [n for n in names if n not in corners.CORNERS]
    if bad:
        print(f"Error: unknown corner {', '.join(bad)}; use {', '.join(corners.CORNERS)} or all")
        return 2
    status = 0
    for name in names:
        folder = ROOT / "build" / "dev" / "pumpbench" / name
        try:
            found, _ = cp_bench(name, folder)
            more, _ = pfd_bench(name, folder)
        except (ngspice.NgspiceError, BenchError, waves.WaveError) as error:
            print(f"Error: {name}: {error}")
            status = 1
            continue
        found.update(more)
        print(f"# corner {name}")
        for key, value in found.items():
            print(f"{name}.{key} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
