"""Bench `vco`: the oscillator, its bank and the coil on transistors, at one corner.

`python3 -m athalf.bench vco` (signoff runs it once a corner) and
`python3 -m athalf.bench vco --plot` (doc/tuning.png, at tt).

Decks are built from benches/vco.sp: after its title line the corner's models
(athalf.ngspice.header_text), the cells (athalf.ngspice.netlist_text) and
models/coil.spice; before its .end the loads, the bias, the .param overrides
and one .control block that loops over the points: it alters the band-code
and vctrl sources, runs a transient and writes outp, outn and the vco's
supply current with wrdata.

Loads and bias: the real div2_cml and dcc_pair inputs, and the real bias block,
when those cells are in the netlist; a cell that is not there is stood in for:
a 20 fF estimated gate capacitance on each tank node for each missing input
stage, a 100 uA sink from the vco's ib for a missing bias. The bench prints
`div2_cml_real`, `dcc_pair_real` and `bias_real` (1 when the real cell is used).

Runs (one transient a point, trap, step at most STEP):
1. all 16 band codes at vctrl 0.40 V and 1.30 V (the pump's output range,
   doc/blocks.md) in one ngspice process;
2. the band that holds 2.40 GHz nearest its middle at vctrl 0.80, 0.85 and
   0.90 V in a second one (the kit costs a few seconds a deck).

Figures: f_b<code>_lo_ghz and f_b<code>_hi_ghz for each code (vctrl 0.40 and
1.30 V), bank_low_ghz (lowest frequency of the highest code), bank_high_ghz
(highest frequency of code 0), least_overlap_mhz (the least, over adjacent
codes, of f_hi(code + 1) - f_lo(code); negative is a gap), band_240,
kvco_mhz_per_v (slope at vctrl 0.85 V by +-0.05 V in band_240),
kvco_span_mhz_per_v ((f_hi - f_lo) / 0.9 V of band_240), and at band_240 with
vctrl 0.85 V: tank_amp_v (peak single-ended amplitude of outp and outn),
tank_cm_v (their mean), vco_current_ma (mean current into the vco's vdd pin);
over all 32 points: tank_amp_min_v, tank_amp_max_v, tank_cm_min_v,
tank_cm_max_v.

Every point must oscillate: a point whose single-ended amplitude stays under
MIN_AMP, or whose amplitude still moves by more than SETTLE between the two
halves of the window, fails the bench.
"""
import os
import re
from pathlib import Path

import numpy as np

from . import corners, ngspice, waves

CODES = range(16)
V_LO, V_HI, V_MID, V_STEP = 0.40, 1.30, 0.85, 0.05
F_TARGET = 2.40e9
STEP = 5e-12            # max time step: 1/58 of the period at 2.9 GHz
T_STOP = 20e-9
T_FROM = 10e-9          # window 10 to 20 ns, after the start-up from the kick
MIN_AMP = 0.10          # V single-ended: below it the point did not start
SETTLE = 0.05           # relative amplitude change between the window's halves
GATE_LOAD = 20e-15      # stand-in gate capacitance a tank node a missing input stage
ERR_MID = 0.9           # errp = errn for dcc_pair (mid level: no trim)
PLOT_V = [0.40, 0.625, 0.85, 1.075, 1.30]


def supply(header):
    """The corner's vdd: the header's `.param vdd=`, else the corner's own."""
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    if match:
        return float(match[1])
    return corners.current().vdd


def periphery(netlist):
    """The bias and the loads: real cells where the netlist has them, else stand-ins."""
    lines = ["* loads and bias (athalf/vcobench.py)"]
    real_div = ngspice.has_cell(netlist, "div2_cml")
    real_dcc = ngspice.has_cell(netlist, "dcc_pair")
    real_bias = ngspice.has_cell(netlist, "bias")
    if real_bias:
        cml = "ib_cml" if real_div else "vdd"
        dcc = "ib_dcc" if real_dcc else "vdd"
        lines.append(f"Xbias vdd 0 vdd vdd ib {cml} {dcc} vdd vdd bias")
    else:
        lines.append("Ibias ib 0 100u")
        if real_div:
            lines.append("Ibcml ib_cml 0 20u")
        if real_dcc:
            lines.append("Ibdcc ib_dcc 0 20u")
    if real_div:
        lines += ["Xdiv vdd 0 outp outn divp divn ib_cml div2_cml",
                  "Cdivp divp 0 5f", "Cdivn divn 0 5f"]
    if real_dcc:
        lines += ["Xdcc vdd 0 outp outn dccp dccn errm errm ib_dcc dcc_pair",
                  f"Verr errm 0 {ERR_MID}", "Cdccp dccp 0 5f", "Cdccn dccn 0 5f"]
    missing = (not real_div) + (not real_dcc)
    if missing:
        c = f"{missing * GATE_LOAD * 1e15:g}f"
        lines += [f"Cgatep outp 0 {c}", f"Cgaten outn 0 {c}"]
    return "\n".join(lines), (real_div, real_dcc), real_bias


def control(points, vdd, tag):
    """The .control block: one transient a (code, vctrl) point, each written to TAG_<k>.dat."""
    lines = [".control", "set wr_vecnames=0"]
    for k, (code, vctrl) in enumerate(points):
        for bit in range(4):
            lines.append(f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines.append(f"alter vctl dc = {vctrl}")
        lines.append(f"tran {STEP:.3g} {T_STOP:.3g} {T_FROM:.3g} {STEP:.3g}")
        lines.append(f"wrdata {tag}_{k}.dat v(outp) v(outn) i(vivco)")
        lines.append("destroy all")
    lines += ["echo vcobench_done = 1", ".endc"]
    return "\n".join(lines)


def deck(points, tag, header, netlist, vdd):
    text = (corners.ROOT / "benches" / "vco.sp").read_text()
    title, rest = text.split("\n", 1)
    coil = (corners.ROOT / "models" / "coil.spice").read_text()
    loads, _, _ = periphery(netlist)
    body = rest.rstrip()
    if not body.endswith(".end"):
        raise ngspice.NgspiceError("benches/vco.sp does not end with .end")
    body = body[: -len(".end")]
    tail = "\n".join([loads, f".param vdd={vdd}", control(points, vdd, tag), ".end", ""])
    return "\n".join([title, header, netlist, coil, body, tail])


def measure(path):
    """Frequency (Hz), single-ended amplitude (V), common mode (V), current (A) of one point."""
    t, (vp, vn, i) = ngspice.read_wrdata(path, 3)
    keep = t >= T_FROM - 1e-15
    t, vp, vn, i = t[keep], vp[keep], vn[keep], i[keep]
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
    return f, amp, cm, current


def run_points(folder, points, tag, header, netlist, vdd):
    folder = Path(folder)
    for old in folder.glob(f"{tag}_*.dat"):
        old.unlink()
    ngspice.run(deck(points, tag, header, netlist, vdd), folder, tag)
    return [measure(folder / f"{tag}_{k}.dat") for k in range(len(points))]


def band_figures(lo, hi):
    """bank_low, bank_high, least overlap, band_240 and whether it holds 2.40 GHz, from f_lo/f_hi by code."""
    overlaps = [hi[c + 1] - lo[c] for c in range(len(lo) - 1)]
    holding = [c for c in range(len(lo)) if lo[c] <= F_TARGET <= hi[c]]
    pool = holding or list(range(len(lo)))
    band = min(pool, key=lambda c: abs(F_TARGET - 0.5 * (lo[c] + hi[c])))
    return lo[-1], hi[0], min(overlaps), band, bool(holding)


def main(folder, argv=()):
    folder = Path(folder)
    if "--plot" in argv:
        return plot(folder)
    header = ngspice.header_text()
    netlist = ngspice.netlist_text()
    for cell in ("vco", "bank"):
        if not ngspice.has_cell(netlist, cell):
            raise ngspice.NgspiceError(f"the netlist has no cell {cell}")
    vdd = supply(header)
    _, loads_real, bias_real = periphery(netlist)
    points = [(c, v) for c in CODES for v in (V_LO, V_HI)]
    found = run_points(folder, points, "bands", header, netlist, vdd)
    lo = [found[2 * c][0] for c in CODES]
    hi = [found[2 * c + 1][0] for c in CODES]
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
    amps = [p[1] for p in found]
    cms = [p[2] for p in found]
    print(f"tank_amp_min_v = {min(amps):.3f}")
    print(f"tank_amp_max_v = {max(amps):.3f}")
    print(f"tank_cm_min_v = {min(cms):.3f}")
    print(f"tank_cm_max_v = {max(cms):.3f}")
    mid = run_points(folder, [(band, V_MID - V_STEP), (band, V_MID), (band, V_MID + V_STEP)],
                     "kvco", header, netlist, vdd)
    kvco = (mid[2][0] - mid[0][0]) / (2 * V_STEP)
    print(f"f_mid_ghz = {mid[1][0] / 1e9:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"tank_amp_v = {mid[1][1]:.3f}")
    print(f"tank_cm_v = {mid[1][2]:.3f}")
    print(f"vco_current_ma = {mid[1][3] * 1e3:.3f}")
    print(f"div2_cml_real = {int(loads_real[0])}")
    print(f"dcc_pair_real = {int(loads_real[1])}")
    print(f"bias_real = {int(bias_real)}")
    return 0


def plot(folder):
    """doc/tuning.png: frequency against vctrl for the 16 bands at tt (5 points a band)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = corners.current()
    header = ngspice.header_text(corner)
    netlist = ngspice.netlist_text()
    vdd = supply(header)
    points = [(c, v) for c in CODES for v in PLOT_V]
    found = run_points(folder, points, "tuning", header, netlist, vdd)
    f = np.array([p[0] for p in found]).reshape(len(CODES), len(PLOT_V)) / 1e9
    fig, axis = plt.subplots(figsize=(6.4, 4.8), dpi=80)
    for c in CODES:
        axis.plot(PLOT_V, f[c], ".-", lw=0.9, ms=3, label=f"{c}")
    for level in (2.34, 2.46):
        axis.axhline(level, color="k", lw=0.8, ls="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Oscillator tuning, 16 band codes, transistors (schematic), corner {corner.name}\n"
                   "python3 -m athalf.bench vco --plot", fontsize=9)
    axis.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    axis.grid(alpha=0.3)
    fig.tight_layout()
    out = corners.ROOT / "doc" / "tuning.png"
    fig.savefig(out)
    plt.close(fig)
    for c in CODES:
        print(f"plot_f_b{c}_lo_ghz = {f[c][0]:.4f}")
        print(f"plot_f_b{c}_hi_ghz = {f[c][-1]:.4f}")
    print(f"plot_written = 1")
    return 0
