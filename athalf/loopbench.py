"""Bench `loop`: the whole athalf netlist on transistors, closed and locking.

1. Band choice, as the start-up logic does it: with hold high (vctrl parked
   mid-range) a short open-loop run per trial code measures the oscillator;
   a binary search over the four bits, then the nearer neighbour, picks the
   code whose parked frequency is nearest 2.40 GHz.
2. Closed loop: that band code, the default pump trim, vctrl preset at the
   park voltage, a reference with a phase error against the divider's first
   edge; trap at a step of 1/50 of the oscillator period or less, for a fixed
   number of reference cycles.
3. Figures from the last 20 reference cycles: lock_wander_ps (peak to peak of
   the feedback edge's offset from the reference edge), static_phase_error_ps
   (the absolute mean offset there), ref_spur_dbc (from clk_out's edges over a
   whole number of reference cycles), power_mw (vdd times the mean supply
   current over whole reference cycles), lock_time_ns (the last time that the
   offset left a band of 10 ps about its final mean).
"""
import re
import sys

import numpy as np

from . import corners, ngspice, waves

F_REF = 200e6
N_DIV = 12
F_OUT = F_REF * N_DIV
REF_CYCLES = 320            # closed-loop run: 1.6 us
LAST = 20                   # cycles judged at the end
STEP = 1 / (F_OUT * 50)     # 8.33 ps: 1/50 of the oscillator period
PARK_V = 0.85               # vctrl that hold parks (doc/blocks.md)
TANK_CM = 1.0               # tank common mode (blocks/vco.spice: 0.97 to 1.10 V)
DEFAULT_TRIM = 4            # pump trim code 100
PHASE_ERROR = 200e-12       # the closed loop starts with feedback lagging by this


def prefix(corner):
    """Title, the corner's models and the cells, and the levels above."""
    root = corners.ROOT
    parts = [
        "* athalf loop bench: models, cells and levels",
        ngspice.header_text(corner),
        ngspice.netlist_text(),
        (root / "models/coil.spice").read_text(),
        (root / "netlists/fbdiv.spice").read_text(),
        (root / "netlists/dcc.spice").read_text(),
        (root / "netlists/athalf.spice").read_text(),
    ]
    return "\n".join(parts)


def deck(name, body_prefix, params):
    """A bench deck of benches/NAME.sp with the prefix put after its title line and
    PARAMS as .param lines after the deck's own defaults (the last .param wins),
    ahead of its .control block."""
    text = (corners.ROOT / "benches" / f"{name}.sp").read_text()
    title, rest = text.split("\n", 1)
    lines = "\n".join(f".param {k}={v}" for k, v in params.items()) + "\n"
    mark = rest.index("\n.control") + 1 if "\n.control" in rest else rest.rindex("\n.end") + 1
    return f"{title}\n{body_prefix}\n{rest[:mark]}{lines}{rest[mark:]}"


def _op_nodes(folder, text, name):
    _, log = ngspice.run(text, folder, name, strict=False)
    nodes = [(m[1], m[2]) for m in re.finditer(rf"(?m)^([a-z][\w.]*) = ({ngspice.NUMBER})$", log)]
    if len(nodes) < 50:
        raise ngspice.NgspiceError(f"the operating point of {name} gave {len(nodes)} node voltages")
    return "\n".join(f".nodeset v({node})={value}" for node, value in nodes)


class Start:
    """The operating point of each band code, found once, as .nodeset lines.

    From the default guess, ngspice's Newton solve of the whole macro fails
    (at -40 C every stepping method fails) and passes through iterates that
    the varactor model rejects (an out-of-range cosh). So the solution is
    continued: an op at 27 C (from the first code's 27 C solution, once there
    is one), then from it an op at the corner's own temperature. These runs
    only find the solution; the runs that make figures start from it and
    must be clean.
    """

    def __init__(self, folder, body, vdd):
        self.folder, self.body, self.vdd = folder, body, vdd
        self.room, self.found = "", {}

    def __call__(self, band):
        if band not in self.found:
            params = {"vdd": self.vdd, "band": band, "tstop": "15n", "tmax": f"{STEP:.4g}", "tankcm": TANK_CM}
            text = deck("loop_open", self.body, params)
            text = text[:text.index(".control")]
            tail = ".control\nop\nprint all\n.endc\n.end\n"
            room = _op_nodes(self.folder, text + self.room + "\n.temp 27\n" + tail, f"guess27_b{band}")
            self.room = self.room or room
            self.found[band] = _op_nodes(self.folder, text + room + "\n" + tail, f"guess_b{band}")
        return self.found[band]


def parked_frequency(folder, body, vdd, band, start):
    params = {"vdd": vdd, "band": band, "tstop": "15n", "tmax": f"{STEP:.4g}", "tankcm": TANK_CM}
    ngspice.run(deck("loop_open", body + "\n" + start(band), params), folder, f"open_b{band}")
    t, (vp, vn, _, fb) = ngspice.read_wrdata(folder / "open.dat", 4)
    return waves.frequency(t, vp - vn, 0.0, t_from=7e-9), waves.crossings(t, fb, vdd / 2, "rise")


def choose_band(folder, body, vdd, start):
    """Binary search for the code whose parked frequency is nearest F_OUT (higher code, lower f)."""
    seen, edges = {}, {}

    def f(code):
        if code not in seen:
            seen[code], edges[code] = parked_frequency(folder, body, vdd, code, start)
            print(f"park_f_b{code}_ghz = {seen[code] / 1e9:.5f}")
        return seen[code]

    code = 0
    for bit in (8, 4, 2, 1):
        if f(code + bit) >= F_OUT:      # still above 2.40 GHz: keep the bit, go lower
            code += bit
    # code is the highest code whose frequency is still at or above F_OUT (or 0).
    near = [c for c in (code, code + 1) if 0 <= c <= 15]
    best = min(near, key=lambda c: abs(f(c) - F_OUT))
    return best, edges[best]


def reference_delay(fb_edges, error=PHASE_ERROR, earliest=1e-9):
    """The delay of the first reference edge that puts it ERROR ahead of a feedback edge.

    The closed-loop run starts from the parked run's operating point, so its
    feedback divider most often gives its first edges at the same times; the
    reference's first rising edge is placed ERROR before the first of them
    that leaves room, so that the loop starts with about that phase error
    (feedback lagging). The divider may start in another state (the pump is
    not held in the closed-loop run): the phase error that the run really
    starts with is measured and printed as first_offset_ps (in the sign-off
    run of 2026-12-19: 172 ps at tt, 168 ps at ss_hot, -628 ps at ff_cold).
    """
    later = [t - error for t in fb_edges if t - error >= earliest]
    if not later:
        raise waves.WaveError("the parked run gave no feedback edge to place the reference against")
    return later[0]


def analyse(t, ref, fb, clk, vctrl, isup, vdd):
    mid = vdd / 2
    t_ref = waves.crossings(t, ref, mid, "rise")
    t_fb = waves.crossings(t, fb, mid, "rise")
    times, offsets = waves.edge_offsets(t_ref, t_fb)
    ptp, spe = waves.wander(offsets, LAST)
    final = np.mean(offsets[-LAST:])
    outside = np.nonzero(np.abs(offsets - final) > 10e-12)[0]
    if outside.size == 0:
        lock_time = times[0]
    elif outside[-1] + 1 < times.size:
        lock_time = times[outside[-1] + 1]
    else:
        lock_time = float("nan")        # still outside at the last edge: not locked
    t0 = t_ref[-LAST - 1]
    t1 = t_ref[-1]
    edges = waves.crossings(t, clk, mid, "rise")
    edges = edges[(edges >= t0) & (edges <= t1)]
    spur = waves.spur_dbc(edges, F_REF)
    window = (t >= t0) & (t <= t1)
    current = -np.trapezoid(isup[window], t[window]) / (t[window][-1] - t[window][0])
    f_out = (edges.size - 1) / (edges[-1] - edges[0])
    return {
        "lock_wander_ps": ptp * 1e12,
        "static_phase_error_ps": spe * 1e12,
        "mean_offset_ps": final * 1e12,
        "first_offset_ps": offsets[0] * 1e12,
        "ref_spur_dbc": spur,
        "power_mw": current * vdd * 1e3,
        "lock_time_ns": lock_time * 1e9,
        "f_out_ghz": f_out / 1e9,
        "vctrl_final_v": float(np.trapezoid(vctrl[window], t[window]) / (t[window][-1] - t[window][0])),
        "vctrl_ripple_mv": float(np.ptp(vctrl[window]) * 1e3),
    }, (times, offsets)


def main(folder, argv):
    corner = corners.current()
    vdd = corner.vdd
    body = prefix(corner)
    start = Start(folder, body, vdd)
    band, fb_edges = choose_band(folder, body, vdd, start)
    print(f"band = {band}")
    tdel = reference_delay(fb_edges)
    params = {"vdd": vdd, "band": band, "trim": DEFAULT_TRIM, "vc0": PARK_V, "tref": f"{1 / F_REF:.6g}",
              "tdel": f"{tdel:.6g}", "tstop": f"{REF_CYCLES / F_REF:.6g}", "tmax": f"{STEP:.4g}", "tankcm": TANK_CM}
    ngspice.run(deck("loop", body + "\n" + start(band), params), folder, "loop")
    t, (ref, fb, clk, vctrl, isup) = ngspice.read_wrdata(folder / "loop.dat", 5)
    figures, (times, offsets) = analyse(t, ref, fb, clk, vctrl, isup, vdd)
    for name, value in figures.items():
        if np.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"# {name} not made: the offset never stayed within 10 ps of its final mean")
    if "--plot" in argv:
        from .plots import lock_transient
        lock_transient(t, vctrl, times, offsets, corners.ROOT / "doc" / "lock.png", corner.name)
    return 0


if __name__ == "__main__":
    from .bench import main as bench_main
    sys.exit(bench_main(["loop", *sys.argv[1:]]))
