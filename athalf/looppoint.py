"""The loop equations at a measured operating point, shared by the model and ends benches.

    open_loop(f, icp, kvco, r, c1, c2p, rt, cvar, n) -> L(j 2 pi f) with the tuning line
    loop_figures(measured) -> (fc, f3db, pm)
    band_park_frequencies(measured) -> each band's frequency at the park voltage
    operating_point(folder, measured, band, vctrl) -> MEASURED with kvco and Icp measured there
    print_figures(pairs, digits) -> the benches' `name = value` lines
    band_vctrl, band_ends, lock_ends -> the vctrl range that a lock on a band can need
    print_band_ends(folder, measured, band) -> end_lo_* and end_hi_*, measured there

MEASURED is athalf.blockparams.measure's dict (its parts "vco", "filter", "pump" and "park":
Icp, Kvco, R, C1, C2, the tuning line's r_tune_ohm and c_var_f, the table and the park
voltage). The loop is athalf.loopmodel's third-order charge-pump loop with the oscillator's
tuning line added: its resistor r_tune_ohm into the varactors' c_var_f.
"""
import math
from pathlib import Path

import numpy as np

from . import blockparams, corners, fits, loopmodel, ngspice, search

N_DIV = 12
SEARCH_COUNT = search.F_TARGET / search.COUNT_NOMINAL    # Hz: one count of the band search


class LoopPointError(RuntimeError):
    pass


def open_loop(f, icp, kvco, r, c1, c2p, rt=0.0, cvar=0.0, n=N_DIV):
    """L(j 2 pi f) of the loop with the oscillator's tuning line: L = Icp Kvco Zt/(s N),
    Zt = Vtune/Icp = 1/(Yp (1 + s Rt Cvar)), Yp = s C2p + 1/(R + 1/(s C1)) + s Cvar/(1 +
    s Rt Cvar): C2p is the capacitance on vctrl beside the varactors (the filter's own C2,
    the pump's output, the wires), Cvar the varactors' behind Rt. With Rt = 0 it is
    athalf.loopmodel's third-order loop with C2 = C2p + Cvar."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    line = 1 + s * rt * cvar
    yp = s * c2p + 1 / (r + 1 / (s * c1)) + s * cvar / line
    return icp * kvco / (yp * line) / (s * n)


def loop_figures(measured):
    """fc (Hz), the closed-loop -3 dB bandwidth (Hz) and the phase margin (deg) of the loop
    equations with the measured Icp, Kvco, R, C1, the capacitance on vctrl and the tuning
    line (open_loop)."""
    from scipy import optimize
    icp, kvco = measured["icp_gain_a"], measured["kvco_hz_per_v"]
    r, c1 = measured["r_ohm"], measured["c1_f"]
    rt, cvar = measured.get("r_tune_ohm", 0.0), measured.get("c_var_f", 0.0)
    c2p = measured["c2_f"] - cvar
    for name, value in (("icp", icp), ("kvco", kvco), ("r", r), ("c1", c1), ("c2 beside the varactors", c2p)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise loopmodel.LoopError(f"{name} must be a positive finite number, not {value!r}")
    if not (math.isfinite(rt) and rt >= 0 and math.isfinite(cvar) and cvar >= 0):
        raise loopmodel.LoopError(f"the tuning line {rt!r} ohm, {cvar!r} F is not physical")
    loop = lambda f: open_loop(f, icp, kvco, r, c1, c2p, rt, cvar)
    gain = lambda lf: math.log(abs(loop(10 ** lf)))
    if gain(3) < 0 or gain(10) > 0:
        raise loopmodel.LoopError("no unity-gain crossing between 1 kHz and 10 GHz")
    fc = 10 ** optimize.brentq(gain, 3, 10, xtol=1e-12)
    pm = 180 + math.degrees(np.angle(loop(fc)))
    level = lambda lf: abs(loop(10 ** lf) / (1 + loop(10 ** lf))) - 1 / math.sqrt(2)
    grid = np.logspace(math.log10(fc) - 1, math.log10(fc) + 3, 400)
    values = np.array([level(math.log10(f)) for f in grid])
    below = np.nonzero(values < 0)[0]
    if below.size == 0 or below[0] == 0:
        raise loopmodel.LoopError("the closed-loop transfer has no -3 dB point near fc")
    k = below[0]
    f3db = 10 ** optimize.brentq(level, math.log10(grid[k - 1]), math.log10(grid[k]), xtol=1e-12)
    return fc, f3db, pm


def band_park_frequencies(measured):
    """Each band's frequency (Hz) at the park voltage on the quadratic through its measured
    points (the bench's own table, measured["band_f_hz"] at measured["vctrl_points_v"])."""
    v = np.asarray(measured["vctrl_points_v"], dtype=float)
    x = float(measured["park_v"]) - v[v.size // 2]
    out = []
    for row in np.asarray(measured["band_f_hz"], dtype=float):
        a, b, c = fits.quadratic(v, row)
        out.append(a + b * x + c * x * x)
    return np.array(out)


def operating_point(folder, measured, band, vctrl):
    """The loop's figures measured on the transistors at BAND and VCTRL: blockparams.run_vco_lock
    (kvco, the varactors' and the pump's capacitance) and run_pump (Icp) there, the filter
    as measured (c2_f its C2 and the capacitance on vctrl at this point). Returns MEASURED
    updated, for loop_figures."""
    corner = corners.named(measured["corner"])
    header, netlist = ngspice.header_text(corner), ngspice.netlist_text()
    vdd = float(measured["vdd"])
    folder = Path(folder)
    lock = blockparams.run_vco_lock(folder / "vco_lock", header, netlist, vdd, band, vctrl)
    pump = blockparams.run_pump(folder / "pump", header, netlist, vdd, vctrl)
    out = {**measured, **lock, **pump}
    out["c2_f"] = measured["c2_block_f"] + lock["c_vctrl_extra_f"]
    return out


def print_figures(pairs, digits=6):
    """Print each (name, value) of PAIRS as a figure line `name = value`, DIGITS significant."""
    for name, value in pairs:
        print(f"{name} = {value:.{digits}g}")


def band_vctrl(measured, band, f):
    """The vctrl (V) where BAND's quadratic (the bench's table) gives F (Hz), the root nearest
    the park voltage; raises when it never does."""
    v = np.asarray(measured["vctrl_points_v"], dtype=float)
    a, b, c = fits.quadratic(v, np.asarray(measured["band_f_hz"], dtype=float)[band])
    roots = np.roots([c, b, a - f]) if abs(c) > 0 else np.array([(f - a) / b])
    real = np.real(roots[np.abs(np.imag(roots)) < 1e-9 * max(1.0, np.max(np.abs(roots)))])
    if real.size == 0 or not np.all(np.isfinite(real)):
        raise LoopPointError(f"band {band} never reaches {f / 1e9:.6g} GHz on its quadratic")
    x_park = float(measured["park_v"]) - v[v.size // 2]
    return float(real[np.argmin(np.abs(real - x_park))] + v[v.size // 2])


def band_ends(f_park, band, target=search.F_TARGET, count=SEARCH_COUNT):
    """(e_hi, e_lo), Hz: how far above and below TARGET band BAND's frequency at the park
    voltage may lie on a chip whose search ends on it. Above: half the step to the next code
    (the band below it in frequency; a nearer band would be taken) plus one search count;
    below: half the step to the code before (the band above it) plus one count. At code 0
    or 15 the one step it has stands for both. F_PARK: the 16 bands' frequencies at park."""
    f = np.asarray(f_park, dtype=float)
    if f.shape != (search.CODES,) or not np.all(np.isfinite(f)) or not 0 <= band < search.CODES:
        raise LoopPointError(f"band {band} of a table of shape {f.shape}")
    steps = -np.diff(f)                     # steps[k] = f[k] - f[k + 1], positive
    if np.any(steps <= 0):
        raise LoopPointError("the bands' frequencies at park do not fall with the code")
    below = steps[band] if band < search.CODES - 1 else steps[band - 1]
    above = steps[band - 1] if band > 0 else steps[band]
    return below / 2 + count, above / 2 + count


def lock_ends(measured, band):
    """(v_lo, v_hi): the vctrl range that a lock on BAND can need. A chip whose band lies
    e_hi above 2.40 GHz at the park voltage (band_ends) locks where the band's table curve is
    e_hi below its park value, v_lo; one whose band lies e_lo below locks where it is e_lo
    above, v_hi (the table's curve, shifted as a whole)."""
    f_park = band_park_frequencies(measured)
    e_hi, e_lo = band_ends(f_park, band)
    return band_vctrl(measured, band, f_park[band] - e_hi), band_vctrl(measured, band, f_park[band] + e_lo)


def print_band_ends(folder, measured, band):
    """The band's vctrl ends that a lock can need (lock_ends), Kvco and Icp measured at each
    (operating_point) and the loop equations there: prints end_lo_* and end_hi_* (vctrl_v,
    kvco_mhz_per_v, icp_gain_ua, bandwidth_mhz, phase_margin_deg)."""
    v_lo, v_hi = lock_ends(measured, band)
    print(f"# band {band}'s vctrl ends for a lock: its park frequency off 2.40 GHz by half the "
          f"step to its neighbour plus one search count ({SEARCH_COUNT / 1e6:.4g} MHz); kvco "
          "and Icp measured there (run_vco_lock, run_pump)")
    for tag, v_end in (("lo", v_lo), ("hi", v_hi)):
        end = operating_point(Path(folder) / f"end_{tag}", measured, band, v_end)
        _, e_f3db, e_pm = loop_figures(end)
        print_figures(((f"end_{tag}_vctrl_v", v_end),
                       (f"end_{tag}_kvco_mhz_per_v", end["kvco_hz_per_v"] / 1e6),
                       (f"end_{tag}_icp_gain_ua", end["icp_gain_a"] * 1e6),
                       (f"end_{tag}_bandwidth_mhz", e_f3db / 1e6),
                       (f"end_{tag}_phase_margin_deg", e_pm)))
