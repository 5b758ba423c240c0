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


def differential_duty(t, vp, vn, t_from=None):
    """Duty cycle of a differential signal: the share of time that vp is above vn."""
    t, vp = _arrays(t, vp)
    _, vn = _arrays(t, vn)
    return duty(t, vp - vn, 0.0, t_from)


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
    k = np.clip(np.searchsorted(t_fb, t_ref), 1, t_fb.size - 1) if t_fb.size > 1 else np.zeros(t_ref.size, int)
    if t_fb.size > 1:
        before, after = t_fb[k - 1], t_fb[k]
        near = np.where(np.abs(before - t_ref) <= np.abs(after - t_ref), before, after)
    else:
        near = np.full(t_ref.size, t_fb[0])
    offset = near - t_ref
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
    lies at 20 log10(beta / 2) below the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 16:
        raise WaveError("a spur needs sixteen edges or more")
    span = edges[-1] - edges[0]
    whole = int(np.floor(span * f_mod + 1e-9))
    if whole < 1:
        raise WaveError("the edges span less than one modulation period")
    edges = edges[edges <= edges[0] + whole / f_mod + 1e-15]
    n = np.arange(edges.size)
    slope, start = np.polyfit(n, edges, 1)
    error = edges - (start + slope * n)
    f_carrier = 1.0 / slope
    w = 2 * np.pi * f_mod * edges
    # Least squares on cos and sin over whole modulation periods.
    basis = np.column_stack([np.cos(w), np.sin(w), np.ones_like(w)])
    a, b, _ = np.linalg.lstsq(basis, error, rcond=None)[0]
    beta = 2 * np.pi * f_carrier * np.hypot(a, b)
    if beta <= 0:
        return -400.0
    return float(20 * np.log10(beta / 2))
