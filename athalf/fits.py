"""Fits that the model's block measurements (athalf/blockparams.py) and the behavioural loop
(athalf/behaviour.py) both use; this module imports neither of them (only
athalf.corners, athalf.loopmodel and athalf.ngspice, which import no module of the project
but corners).

    quadratic(v, f) -> (a, b, c)          f = a + b x + c x^2, x = v - the middle point
    fit_filter(folder, corner, cells) -> (R, C1, C2, worst)   the lf cell's R-C-C from an .ac

Every garbled input or failed fit raises FitError, never a zero.
"""
import math
from pathlib import Path

import numpy as np
from scipy import optimize

from . import corners, loopmodel, ngspice

ROOT = corners.ROOT
FIT_WORST = 0.05                # largest misfit of the R-C-C fit to the lf cell's impedance


class FitError(ValueError):
    pass


def finite(*arrays):
    """The arrays as float arrays, one-dimensional, of one length, two points or more, every
    value finite; else FitError."""
    out = [np.asarray(a, dtype=float) for a in arrays]
    if any(a.ndim != 1 or a.shape != out[0].shape for a in out) or out[0].size < 2:
        raise FitError("arrays must be one-dimensional, of one length, two points or more")
    if not all(np.all(np.isfinite(a)) for a in out):
        raise FitError("the data hold a NaN or an infinity")
    return out


def quadratic(v, f):
    """Coefficients (a, b, c) of f = a + b x + c x^2, x = v - v_mid (v_mid the middle point),
    through the points (least squares for more than three). v must rise."""
    v, f = finite(v, f)
    if v.size < 3 or np.any(np.diff(v) <= 0):
        raise FitError("a quadratic needs three or more points of rising vctrl")
    x = v - v[v.size // 2]
    c, b, a = np.polyfit(x, f, 2)
    return float(a), float(b), float(c)


def fit_rcc(f, z, worst_allowed=FIT_WORST):
    """(R, C1, C2, worst) of the R-C-C network whose impedance best fits Z (ohm, complex) at
    F (Hz), least squares in log magnitude and phase; worst is the largest misfit (log
    magnitude or radians). FitError when Z is not capacitive at both ends of F or the best
    fit misses by more than WORST_ALLOWED."""
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 4 or np.any(np.diff(f) <= 0):
        raise FitError("the impedance needs four or more points of rising frequency")
    re_z, im_z = z.real, z.imag
    if not (np.all(np.isfinite(z)) and im_z[0] < 0 and im_z[-1] < 0):
        raise FitError("the lf cell is no R-C-C filter: its impedance is not capacitive at both "
                       "ends of the sweep")
    w = 2 * math.pi * f

    def misfit(p):
        model = loopmodel.impedance(1j * w, *np.exp(p))
        return np.concatenate([np.log(np.abs(model / z)), np.angle(model / z)])

    # first guess: Ct from the lowest frequency, C2 from the highest, R from the mid real part
    ct = -1 / (w[0] * im_z[0])
    c2 = -1 / (w[-1] * im_z[-1])
    guess = np.log([max(np.max(re_z), 1.0), max(ct - c2, ct / 2), c2])
    best = optimize.least_squares(misfit, guess)
    r, c1, c2 = np.exp(best.x)
    worst = float(np.max(np.abs(misfit(best.x))))
    if not worst <= worst_allowed:
        raise FitError(f"the lf cell is no R-C-C filter: the best fit misses its impedance by "
                       f"{worst:.3g} (log magnitude or radians), over {worst_allowed}")
    return float(r), float(c1), float(c2), worst


def fit_filter(folder, corner, cells=None):
    """R, C1, C2 of the lf cell at the corner, fitted to its impedance from an .ac run (the
    corner's header from athalf.ngspice.header_text), and the fit's worst misfit; the cell
    from CELLS (a netlist text that defines lf), else blocks/lf.spice."""
    if cells is None:
        cells = (ROOT / "blocks/lf.spice").read_text()
    elif not ngspice.has_cell(cells, "lf"):
        raise FitError("the netlist has no cell lf")
    deck = "\n".join([
        "* lf impedance", ngspice.header_text(corner), cells,
        "xlf vctrl 0 lf", "iac 0 vctrl dc 0 ac 1",
        ".ac dec 20 1e4 1e10", ".control", "run",
        "wrdata lf_ac.dat real(v(vctrl)) imag(v(vctrl))", ".endc", ".end", ""])
    ngspice.run(deck, folder, "lf_ac")
    f, (re_z, im_z) = ngspice.read_wrdata(Path(folder) / "lf_ac.dat", 2)
    return fit_rcc(f, re_z + 1j * im_z)
