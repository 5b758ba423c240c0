"""The corrector loop's two frequencies: the ripple filter's pole and the loop's crossover.

The specification, section Build order, "The corrector": one RC ripple filter, its pole at
least ten times the corrector bandwidth. These functions make the two figures from
simulated data (athalf/dccloopbench.py runs the decks and prints them as
dcc.filter_pole_mhz and dcc.loop_crossover_mhz); they import nothing of the project but
athalf.fits (its `finite` check), so that any bench can use them.

    pole_hz(f, h)                 the -3 dB frequency of |h| from an .ac sweep
    lowest_pole_hz(sides)         the lower of several sides' poles (the worse one)
    period_means(t, x, period, t_from)   the mean of x over each whole period
    step_tau(t, x, t_step)        the time constant of a first-order step response
    crossover_hz(tau)             1 / (2 pi tau): a first-order loop's unity-gain frequency
    fastest_crossover_hz(taus)    the highest of several points' crossovers (the worse one)

A first-order loop's closed-loop step response settles as exp(-t / tau), and its open-loop
gain crosses unity at 1 / (2 pi tau); that is the crossover these functions give. The fit
refuses a response that a first-order settling does not describe (an overshoot, a limit
cycle, a run too short to settle): a loop with a second pole near its crossover is then not
given a crossover at all.

Every garbled input or failed fit raises LoopError, never a zero.
"""
import math

import numpy as np
from scipy import optimize

from .fits import FitError, finite

DB3 = 20 * math.log10(math.sqrt(2))   # 3.0103 dB
FLAT_DB = 0.5           # the sweep's first two points may differ by this much, at most
FIT_WORST = 0.05        # largest rms misfit of the exponential, as a share of the step
SETTLED_TAUS = 3.0      # the data must run this many time constants past the step


class LoopError(ValueError):
    pass


def _arrays(*arrays):
    try:
        return finite(*arrays)
    except FitError as error:
        raise LoopError(str(error)) from None


def pole_hz(f, h):
    """The lowest frequency at which |h| has fallen 3.01 dB below its value at the sweep's
    first frequency, interpolated linearly in dB against log f between the two points that
    bracket it. H may be complex or a magnitude. LoopError when f does not rise, when the
    sweep does not start flat (its first two points more than FLAT_DB apart) or when |h|
    never falls 3 dB."""
    h = np.abs(np.asarray(h, dtype=complex))
    f, h = _arrays(f, h)
    if f.size < 3:
        raise LoopError("an .ac sweep needs three points or more")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise LoopError("the frequencies must be positive and rise")
    if np.any(h <= 0):
        raise LoopError("|h| is zero somewhere: not a filter's response")
    db = 20 * np.log10(h / h[0])
    if abs(db[1]) > FLAT_DB:
        raise LoopError(f"the sweep does not start flat ({db[1]:.2f} dB at its second point)")
    below = np.nonzero(db <= -DB3)[0]
    if below.size == 0:
        raise LoopError(f"|h| never falls 3 dB up to {f[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    y0, y1 = db[k - 1], db[k]
    return 10 ** (x0 + (-DB3 - y0) * (x1 - x0) / (y1 - y0))


def lowest_pole_hz(sides):
    """The lowest of the poles in SIDES ({name: (f, h)}), with its name: (name, hz)."""
    if not sides:
        raise LoopError("no side was measured")
    poles = {name: pole_hz(f, h) for name, (f, h) in sides.items()}
    name = min(poles, key=poles.get)
    return name, poles[name]


def period_means(t, x, period, t_from):
    """(middles, means): the mean of x over each whole period from t_from on (trapezoidal,
    x interpolated at the period's ends). LoopError with fewer than two whole periods."""
    t, x = _arrays(t, x)
    if np.any(np.diff(t) <= 0):
        raise LoopError("the times must rise")
    if not period > 0:
        raise LoopError("the period must be positive")
    count = int(math.floor((t[-1] - t_from) / period + 1e-9))
    if t_from < t[0] or count < 2:
        raise LoopError("fewer than two whole periods in the data")
    middles, means = [], []
    for j in range(count):
        a, b = t_from + j * period, t_from + (j + 1) * period
        inside = (t > a) & (t < b)
        tt = np.concatenate([[a], t[inside], [b]])
        xx = np.concatenate([[np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]])
        middles.append(0.5 * (a + b))
        means.append(np.trapezoid(xx, tt) / period)
    return np.array(middles), np.array(means)


def step_tau(t, x, t_step):
    """The time constant (s) of x after a step at t_step, from a least-squares fit of
    x_inf + (x_0 - x_inf) exp(-(t - t_step) / tau) to the points after t_step. LoopError
    when there are fewer than eight points after the step, when x does not move, when the
    fit fails or misses by more than FIT_WORST of the step (rms), or when the data end less
    than SETTLED_TAUS time constants after the step."""
    t, x = _arrays(t, x)
    after = t > t_step
    t, x = t[after] - t_step, x[after]
    if t.size < 8:
        raise LoopError("fewer than eight points after the step")
    tail = x[-max(2, t.size // 20):]
    x_inf0 = float(np.mean(tail))
    step = x_inf0 - x[0]
    if abs(step) <= 1e-12 * max(1.0, float(np.max(np.abs(x)))):
        raise LoopError("the response does not move after the step")
    reached = np.nonzero(np.abs(x - x[0]) >= 0.632 * abs(step))[0]
    tau0 = t[reached[0]] if reached.size else t[-1] / 3

    def model(tt, x_inf, x_0, tau):
        return x_inf + (x_0 - x_inf) * np.exp(-tt / tau)

    try:
        p, _ = optimize.curve_fit(model, t, x, p0=(x_inf0, x[0], max(tau0, 1e-15)),
                                  maxfev=5000)
    except (RuntimeError, optimize.OptimizeWarning) as error:
        raise LoopError(f"the exponential fit failed: {error}") from None
    x_inf, x_0, tau = p
    if not tau > 0:
        raise LoopError(f"the fit gave a time constant of {tau:.3g} s")
    misfit = float(np.sqrt(np.mean((model(t, *p) - x) ** 2)) / abs(x_inf - x_0))
    if misfit > FIT_WORST:
        raise LoopError(f"a first-order settling misses the response by {misfit:.1%} of the "
                        "step (rms): an overshoot, a ripple or a limit cycle")
    if t[-1] < SETTLED_TAUS * tau:
        raise LoopError(f"the data end {t[-1] / tau:.1f} time constants after the step, "
                        f"fewer than {SETTLED_TAUS:g}")
    return float(tau)


def crossover_hz(tau):
    """A first-order loop's unity-gain frequency from its closed-loop time constant."""
    if not (isinstance(tau, (int, float)) and math.isfinite(tau) and tau > 0):
        raise LoopError(f"a time constant must be a positive number, not {tau!r}")
    return 1.0 / (2 * math.pi * tau)


def fastest_crossover_hz(taus):
    """(point, Hz): the highest crossover of TAUS ({point: time constant in s}), the one
    that leaves the ripple filter's pole the smallest margin."""
    if not taus:
        raise LoopError("no step was measured")
    found = {point: crossover_hz(tau) for point, tau in taus.items()}
    point = max(found, key=found.get)
    return point, found[point]
