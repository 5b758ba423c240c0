"""Measurements on sampled waveforms: crossings, period, frequency, duty, edge
offsets, wander and reference spur. numpy only.

Every function takes time and value arrays as ngspice writes them (time
strictly rising, steps not uniform) and raises WaveError where the signal
does not hold what is asked of it, rather than returning a zero.
"""
import numpy as np


class WaveError(ValueError):
    pass


def _arrays(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveError("time and value must be one-dimensional arrays of one length, two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveError("the waveform holds a NaN or an infinity")
    if np.any(np.diff(t) <= 0):
        raise WaveError("time must rise strictly")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses LEVEL, by linear interpolation; edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"edge must be rise, fall or both, not {edge!r}")
    t, v = _arrays(t, v)
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[k + 1]
    if edge == "rise":
        k = k[rising]
    elif edge == "fall":
        k = k[~rising]
    v0, v1 = v[k], v[k + 1]
    return t[k] + (level - v0) * (t[k + 1] - t[k]) / (v1 - v0)


def _edges(t, v, level, edge, least):
    found = crossings(t, v, level, edge)
    if found.size < least:
        raise WaveError(f"the signal has {found.size} {edge} crossings of {level:g}, fewer than {least}")
    return found


def periods(t, v, level, t_from=None):
    """Rise-to-rise periods of v after t_from."""
    edges = _edges(t, v, level, "rise", 2)
    if t_from is not None:
        edges = edges[edges >= t_from]
        if edges.size < 2:
            raise WaveError(f"fewer than two rising edges after {t_from:g} s")
    return np.diff(edges)


def frequency(t, v, level, t_from=None):
    """Mean frequency over the whole rising edges after t_from (Hz)."""
    edges = _edges(t, v, level, "rise", 2)
    if t_from is not None:
        edges = edges[edges >= t_from]
    if edges.size < 2:
        raise WaveError("fewer than two rising edges in the window")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, t_from=None):
    """Mean duty cycle (0..1) over whole periods after t_from: high time over period."""
    rises = _edges(t, v, level, "rise", 2)
    falls = _edges(t, v, level, "fall", 1)
    if t_from is not None:
        rises = rises[rises >= t_from]
    if rises.size < 2:
        raise WaveError("fewer than two rising edges in the window")
    first, last = rises[0], rises[-1]
    inside = falls[(falls > first) & (falls < last)]
    if inside.size != rises.size - 1:
        raise WaveError("the rising and falling edges do not alternate in the window")
    return float(np.sum(inside - rises[:-1]) / (last - first))


def cycle_duties(t, v, level, t_from=None, period=None):
    """Duty (0..1) of each whole period of v after t_from, rise to rise at LEVEL: the high
    time of that period over its own length, in time order. WaveError when fewer than two
    rising edges lie after t_from, when a period holds no falling edge or more than one, or,
    with PERIOD (s) given, when a period is more than a quarter off it: a clock that lost a
    pair of edges (a runt cycle that never crosses LEVEL) has a period twice as long, one with
    a glitch (an extra pair) a short one."""
    t, v = _arrays(t, v)
    rises = _edges(t, v, level, "rise", 2)
    falls = crossings(t, v, level, "fall")
    if t_from is not None:
        rises = rises[rises >= t_from]
    if rises.size < 2:
        raise WaveError("fewer than two rising edges in the window")
    out = np.empty(rises.size - 1)
    for k, (a, b) in enumerate(zip(rises[:-1], rises[1:])):
        if period is not None and abs((b - a) / period - 1) > 0.25:
            raise WaveError(f"the period from {a:g} s lasts {(b - a) / period:.2f} periods: "
                            "an edge is missing or extra")
        inside = falls[(falls > a) & (falls < b)]
        if inside.size != 1:
            raise WaveError(f"the period from {a:g} s holds {inside.size} falling edges, not one")
        out[k] = (inside[0] - a) / (b - a)
    return out


def worst_cycle_error(duties, target=0.5):
    """The largest |duty - TARGET| over single periods' DUTIES (cycle_duties): what a
    period-by-period ripple puts on the worst cycle, which a mean over periods hides.
    WaveError when DUTIES is empty or holds a value that is not finite or outside 0..1."""
    d = np.asarray(duties, dtype=float)
    if d.ndim != 1 or d.size == 0:
        raise WaveError("no period's duty to judge")
    if not np.all(np.isfinite(d)) or np.any((d < 0) | (d > 1)):
        raise WaveError("a period's duty is not a number between 0 and 1")
    return float(np.max(np.abs(d - target)))


def duty_at_levels(t, v, level, offsets, t_from=None):
    """Mean duty (0..1) of v at crossings of LEVEL + each of OFFSETS (V), over the same whole
    periods: those that `duty` takes at LEVEL after t_from (from its first rising edge there
    to its last). At each other level every edge is that level's crossing of the same kind
    nearest the edge at LEVEL, which must lie within a quarter of the mean period of it and
    be no other edge's; so a level that v does not cross at every one of those edges raises
    WaveError, as does a LEVEL with fewer than two rising edges after t_from. Returns a list,
    one duty an offset, in the order of OFFSETS.

    A linear edge of slope s moves by dv / s at a level dv higher: the rise later, the fall
    earlier, so a trapezoid's duty falls by dv (1 / s_rise + 1 / s_fall) / period."""
    t, v = _arrays(t, v)
    rises = _edges(t, v, level, "rise", 2)
    if t_from is not None:
        rises = rises[rises >= t_from]
    if rises.size < 2:
        raise WaveError("fewer than two rising edges in the window")
    falls = crossings(t, v, level, "fall")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise WaveError("the rising and falling edges do not alternate in the window")
    reach = 0.25 * (rises[-1] - rises[0]) / (rises.size - 1)
    out = []
    for dv in offsets:
        at = level + float(dv)
        if not np.isfinite(at):
            raise WaveError(f"the level offset must be finite, not {dv!r}")
        r = _nearest_edges(crossings(t, v, at, "rise"), rises, reach, "rise", at)
        f = _nearest_edges(crossings(t, v, at, "fall"), falls, reach, "fall", at)
        out.append(float(np.sum(f - r[:-1]) / (r[-1] - r[0])))
    return out


def _nearest_edges(found, edges, reach, edge, level):
    """For each of EDGES, the one of FOUND nearest it; WaveError when one lies farther than
    REACH or two edges take the same one."""
    if found.size < 1:
        raise WaveError(f"the signal has no {edge} crossing of {level:g}")
    near = _nearest(found, edges)
    if np.any(np.abs(near - edges) > reach) or np.unique(near).size != near.size:
        raise WaveError(f"the signal does not cross {level:g} at each {edge} edge of the window")
    return near


def differential_duty(t, vp, vn, t_from=None):
    """Duty cycle of a differential signal: the share of time that vp is above vn."""
    t, vp = _arrays(t, vp)
    _, vn = _arrays(t, vn)
    return duty(t, vp - vn, 0.0, t_from)


def _nearest(found, at):
    """For each time of AT, the time of FOUND (rising, one or more) nearest it (the earlier
    on a tie)."""
    if found.size == 1:
        return np.full(at.size, found[0])
    k = np.clip(np.searchsorted(found, at), 1, found.size - 1)
    before, after = found[k - 1], found[k]
    return np.where(np.abs(before - at) <= np.abs(after - at), before, after)


def edge_offsets(t_ref, t_fb):
    """For each reference edge, the feedback edge nearest to it, as fb minus ref (s).

    A positive offset means that feedback lags the reference. Reference edges
    with no feedback edge within half a reference period are dropped; at least
    two pairs must remain.
    """
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    if t_ref.size < 2 or t_fb.size < 1:
        raise WaveError("edge offsets need two reference edges and one feedback edge")
    half = 0.5 * np.median(np.diff(t_ref))
    offset = _nearest(t_fb, t_ref) - t_ref
    keep = np.abs(offset) < half
    if np.count_nonzero(keep) < 2:
        raise WaveError("fewer than two reference edges have a feedback edge near them")
    return t_ref[keep], offset[keep]


def wander(offsets, last):
    """Peak-to-peak of the LAST offsets (s), and the absolute mean of them."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < last:
        raise WaveError(f"{offsets.size} offsets, fewer than the {last} asked for")
    tail = offsets[-last:]
    return float(np.ptp(tail)), float(abs(np.mean(tail)))


def spur_dbc(edges, f_mod):
    """Phase-modulation sideband of a clock at offset F_MOD (dBc), from its rising edges.

    The edges' deviation from a straight line (the best fixed period) is the
    clock's time error; its component at f_mod, taken over a whole number of
    modulation periods, gives a phase deviation beta (rad) and each sideband
    lies at 20 log10(beta / 2) below the carrier. The cut and the straight line are
    `_whole_periods`'s, so the edges must be sixteen or more, finite and rising strictly.
    """
    edges, _, error, f_carrier = _whole_periods(edges, f_mod, "a spur")
    w = 2 * np.pi * f_mod * edges
    # Least squares on cos and sin over whole modulation periods.
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    a, b, _ = np.linalg.lstsq(basis, error, rcond=None)[0]
    beta = 2 * np.pi * f_carrier * np.hypot(a, b)
    if beta <= 0:
        return -400.0
    return float(20 * np.log10(beta / 2))


def _whole_periods(edges, f_fund, what="a sideband"):
    """Edges (at least 16) cut to a whole number of periods of F_FUND, their index n,
    their time error from the best straight line (edge time against index) and the
    carrier frequency (1 / that line's slope), for `spur_dbc` and `sidebands`. WHAT
    names the figure in the error for too few edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 16:
        raise WaveError(f"{what} needs sixteen edges or more")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveError("edge times must be finite and rise strictly")
    if not (np.isfinite(f_fund) and f_fund > 0):
        raise WaveError(f"the modulation frequency must be positive, not {f_fund!r}")
    span = edges[-1] - edges[0]
    whole = int(np.floor(span * f_fund + 1e-9))
    if whole < 1:
        raise WaveError("the edges span less than one modulation period")
    edges = edges[edges <= edges[0] + whole / f_fund + 1e-15]
    n = np.arange(edges.size)
    slope, start = np.polyfit(n, edges, 1)
    return edges, n, edges - (start + slope * n), 1.0 / slope


def sidebands(edges, f_fund, harmonics):
    """Phase-modulation sidebands of a clock at each multiple k f_fund (k in HARMONICS), from its
    rising edges: {k: (amplitude of the edges' time error (s), sideband (dBc))}.

    The edges' time error (from the best fixed period) is fitted, over a whole number of
    periods of f_fund, by a constant and a cosine and sine at each harmonic at once, on the
    edges' index (the phase that an ideal clock gives the k-th harmonic at edge n is
    2 pi k f_fund n / f_carrier). The amplitude A gives a phase deviation beta = 2 pi
    f_carrier A and each sideband 20 log10(beta / 2), as `spur_dbc`. A harmonic at half the
    carrier (the edges' Nyquist rate) has no sine: its error alternates from edge to edge,
    and only the part in phase with the edges is seen (a sampled tone of amplitude A and
    phase phi reads A |cos phi|); its cosine alone is fitted.
    """
    harmonics = [int(k) for k in harmonics]
    if not harmonics or min(harmonics) < 1 or len(set(harmonics)) != len(harmonics):
        raise WaveError("the harmonics must be distinct positive integers")
    edges, n, error, f_carrier = _whole_periods(edges, f_fund)
    columns, owners = [np.ones(n.size)], [None]
    for k in harmonics:
        ratio = k * f_fund / f_carrier
        if ratio > 0.5 + 1e-3:
            raise WaveError(f"harmonic {k} of {f_fund:g} Hz lies above half the clock's rate")
        w = 2 * np.pi * ratio * n
        columns.append(np.cos(w))
        owners.append(k)
        if abs(ratio - 0.5) > 1e-3:
            columns.append(np.sin(w))
            owners.append(k)
    basis = np.column_stack(columns)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise WaveError("too few edges to tell the harmonics apart")
    coef = np.linalg.lstsq(basis, error, rcond=None)[0]
    found = {}
    for k in harmonics:
        amplitude = float(np.sqrt(sum(c * c for c, o in zip(coef, owners) if o == k)))
        beta = 2 * np.pi * f_carrier * amplitude
        found[k] = (amplitude, float(20 * np.log10(beta / 2)) if beta > 0 else -400.0)
    return found


def tone(t, v, f, t_from=None, t_to=None):
    """Peak amplitude (in v's unit) of the component of v at F, over the largest whole number
    of periods of F in [t_from, t_to], by trapezoidal integration on v's own time points
    (not uniform) of v times cos and sin."""
    t, v = _arrays(t, v)
    if not (np.isfinite(f) and f > 0):
        raise WaveError(f"the tone's frequency must be positive, not {f!r}")
    a = t[0] if t_from is None else max(t_from, t[0])
    b = t[-1] if t_to is None else min(t_to, t[-1])
    whole = int(np.floor((b - a) * f + 1e-9))
    if whole < 1:
        raise WaveError("the window holds less than one period of the tone")
    b = a + whole / f
    inside = (t > a) & (t < b)
    ts = np.concatenate([[a], t[inside], [b]])
    vs = np.interp(ts, t, v)
    w = 2 * np.pi * f * ts
    c = np.trapezoid(vs * np.cos(w), ts) * 2 / (b - a)
    s = np.trapezoid(vs * np.sin(w), ts) * 2 / (b - a)
    return float(np.hypot(c, s))


def fm_spur_dbc(kvco_hz_per_v, vm, f_mod):
    """Sideband (dBc) of narrow-band FM by a tone of peak VM (V) at F_MOD on an oscillator of
    gain KVCO (Hz/V): beta = Kvco Vm / f_mod, sideband 20 log10(beta / 2)."""
    for name, value in (("kvco", kvco_hz_per_v), ("vm", vm), ("f_mod", f_mod)):
        if not (np.isfinite(value) and value > 0):
            raise WaveError(f"{name} must be positive and finite, not {value!r}")
    return float(20 * np.log10(kvco_hz_per_v * vm / (2 * f_mod)))


def ideal_clock(t, f, low, high, slope, t0=0.0):
    """An ideal clock at F on the time points T: low + (high - low)/2 (1 + tanh(k sin(2 pi f
    (t - t0))) / tanh k), its rising crossing of the middle at t0 + n/f, with k set so that
    its slope there is SLOPE (V/s), so that it shows linear interpolation the edges that a
    measured clock shows it."""
    t = np.asarray(t, dtype=float)
    swing = high - low
    if not (np.isfinite(f) and f > 0 and np.isfinite(swing) and swing > 0 and np.isfinite(slope)
            and slope > 0):
        raise WaveError("an ideal clock needs a positive frequency, swing and edge slope")
    # slope = swing/2 * k/tanh(k) * 2 pi f; k/tanh(k) rises from 1 at k = 0
    need = slope / (swing / 2 * 2 * np.pi * f)
    if need < 1:
        raise WaveError("the edge slope is below a sine's of that swing")
    lo, hi = 1e-6, max(2.0, 2 * need)
    for _ in range(200):
        k = 0.5 * (lo + hi)
        if k / np.tanh(k) < need:
            lo = k
        else:
            hi = k
    k = 0.5 * (lo + hi)
    return low + swing / 2 * (1 + np.tanh(k * np.sin(2 * np.pi * f * (t - t0))) / np.tanh(k))


def crossing_slope(t, v, level, edge="rise"):
    """Median slope (V/s) of v at its crossings of LEVEL, from the two points either side."""
    t, v = _arrays(t, v)
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1]] if edge == "rise" else k[~above[k + 1]] if edge == "fall" else k
    if k.size < 1:
        raise WaveError(f"the signal does not cross {level:g}")
    return float(np.median(np.abs(v[k + 1] - v[k]) / (t[k + 1] - t[k])))


def offset_drift(offsets, last):
    """The change of the mean offset: mean of the LAST offsets minus the mean of the LAST
    before them (signed, in the offsets' unit)."""
    offsets = np.asarray(offsets, dtype=float)
    if last < 1 or offsets.size < 2 * last:
        raise WaveError(f"{offsets.size} offsets, fewer than the {2 * last} that a drift needs")
    if not np.all(np.isfinite(offsets)):
        raise WaveError("the offsets hold a NaN or an infinity")
    return float(np.mean(offsets[-last:]) - np.mean(offsets[-2 * last:-last]))


def frequency_track(edges, n_div, average):
    """Output frequency from feedback edges: for each run of AVERAGE periods, N_DIV times
    AVERAGE over its length, at the run's middle time. Returns (times, frequencies)."""
    edges = np.asarray(edges, dtype=float)
    average = int(average)
    if average < 1 or not (np.isfinite(n_div) and n_div > 0):
        raise WaveError("frequency tracking needs a positive divider and period count")
    if edges.ndim != 1 or edges.size < average + 1:
        raise WaveError(f"{edges.size} edges, fewer than the {average + 1} of one average")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise WaveError("edge times must be finite and rise strictly")
    span = edges[average:] - edges[:-average]
    return 0.5 * (edges[average:] + edges[:-average]), n_div * average / span


def response_error_pct(t_a, f_a, t_b, f_b, step):
    """Largest |f_a - f_b| in % of |STEP|, with b interpolated at a's times within both
    records' common span (at least half of a's span must be shared)."""
    t_a, f_a = _arrays(t_a, f_a)
    t_b, f_b = _arrays(t_b, f_b)
    if not (np.isfinite(step) and step != 0):
        raise WaveError(f"the step must be finite and non-zero, not {step!r}")
    lo, hi = max(t_a[0], t_b[0]), min(t_a[-1], t_b[-1])
    inside = (t_a >= lo) & (t_a <= hi)
    if hi <= lo or (hi - lo) < 0.5 * (t_a[-1] - t_a[0]) or np.count_nonzero(inside) < 2:
        raise WaveError("the two responses share less than half of the first one's span")
    diff = f_a[inside] - np.interp(t_a[inside], t_b, f_b)
    return float(np.max(np.abs(diff)) / abs(step) * 100)
