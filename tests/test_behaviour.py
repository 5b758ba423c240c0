"""The behavioural loop's measurements and parsers (athalf/behaviour.py) on inputs with
known answers: synthetic waveforms of a known lock and step, small header texts, and
garbled inputs that must raise. A few small ngspice runs of the compiled pump and oscillator
(build/models/vco.osdi, `make models`)."""
import functools
import math

import numpy as np
import pytest
from scipy import optimize, signal

from athalf import behaviour, corners, loopmodel, ngspice, waves

N = behaviour.N_DIV
F_REF = behaviour.F_REF
ICP, KVCO = 100e-6, 150e6
R, C1, C2 = loopmodel.size(ICP, KVCO, N, 4.5e6)
LOOP = (ICP, KVCO, R, C1, C2)


def fast_step_response(icp, kvco, n, r, c1, c2, t_end=None, points=2000):
    """loopmodel.step_response by partial fractions: the same numbers (checked below) in
    a millisecond, so that analyse's gain fit runs fast."""
    tf = loopmodel.transfer(icp, kvco, n, r, c1, c2)
    res, poles, _ = signal.residue(tf.num, np.polymul(tf.den, [1, 0]))
    t = np.linspace(0, t_end, int(points))
    return t, np.real(np.exp(np.outer(t, poles)) @ res)


@pytest.fixture
def fast_loop(monkeypatch):
    monkeypatch.setattr(behaviour.loopmodel, "step_response", fast_step_response)


def test_fast_step_response_is_loopmodels():
    t_end = 1e-6
    _, slow = loopmodel.step_response(*LOOP[:2], N, *LOOP[2:], t_end=t_end, points=2001)
    _, fast = fast_step_response(*LOOP[:2], N, *LOOP[2:], t_end=t_end, points=2001)
    assert np.max(np.abs(fast - slow)) < 1e-6 * N


# ---------------------------------------------------------------- _first_crossing, step_figures

def test_first_crossing_interpolates_the_first_of_several():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 0.4, 0.8, 0.2, 1.0])
    assert behaviour._first_crossing(t, y, 0.6) == pytest.approx(1.5)
    assert behaviour._first_crossing(t, y, 0.9) == pytest.approx(3.0 + 0.7 / 0.8)


@pytest.mark.parametrize("y, why", [
    ([0.0, 0.2, 0.4, 0.5], "never reaches"),
    ([0.7, 0.2, 0.9, 1.0], "starts above"),
    ([0.0, np.nan, 0.9, 1.0], "nan"),
])
def test_first_crossing_fails_where_there_is_none(y, why):
    with pytest.raises(waves.WaveError):
        behaviour._first_crossing(np.arange(4.0), np.array(y), 0.6)


def test_step_figures_of_a_ramp():
    # 0 until 1, rising to 1 at 11, then 1: 10 % at 2, 90 % at 10
    t = np.array([0.0, 1.0, 11.0, 20.0])
    y = np.array([0.0, 0.0, 1.0, 1.0])
    over, rise = behaviour.step_figures(t, y)
    assert over == pytest.approx(0.0, abs=1e-12)
    assert rise == pytest.approx(8.0)


def test_step_figures_of_a_first_order_step():
    tau = 20e-9
    t = np.linspace(0, 40 * tau, 40001)
    over, rise = behaviour.step_figures(t, 1 - np.exp(-t / tau))
    assert rise == pytest.approx(tau * math.log(9), rel=1e-4)
    assert over == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("zeta", [0.3, 0.6])
def test_step_figures_of_a_second_order_step(zeta):
    wn = 2 * math.pi * 5e6
    wd = wn * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)
    exact = lambda x: 1 - np.exp(-zeta * wn * x) * np.sin(wd * x + phi) / math.sqrt(1 - zeta ** 2)
    t = np.linspace(0, 2e-6, 200001)
    over, rise = behaviour.step_figures(t, exact(t))
    assert over == pytest.approx(100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), abs=0.01)
    # rise: the 10 % and 90 % points of the same response, found by root search
    t10 = optimize.brentq(lambda x: exact(x) - 0.1, 0, math.pi / wd)
    t90 = optimize.brentq(lambda x: exact(x) - 0.9, 0, math.pi / wd)
    assert rise == pytest.approx(t90 - t10, rel=1e-5)


def test_step_figures_reads_undershoot_as_negative():
    t = np.linspace(0, 10, 1001)
    over, _ = behaviour.step_figures(t, np.clip(t / 5, 0, 1) * 0.95 + 0.0)
    assert over == pytest.approx(-5.0)


@pytest.mark.parametrize("t, y", [
    (np.arange(5.0), np.array([0.0, 0.3, 0.5, 0.6, 0.7])),          # never at 90 %
    (np.arange(5.0), np.array([0.5, 0.6, 0.9, 1.0, 1.0])),          # starts above 10 %
    (np.arange(5.0), np.array([0.0, 0.5, np.nan, 1.0, 1.0])),
    (np.arange(5.0), np.array([0.0, 0.5, 1.0, 1.0])),               # lengths differ
    (np.array([0.0, 1.0, 1.0, 2.0, 3.0]), np.array([0.0, 0.5, 0.9, 1.0, 1.0])),
])
def test_step_figures_fail_on_a_garbled_response(t, y):
    with pytest.raises(waves.WaveError):
        behaviour.step_figures(t, y)


# ---------------------------------------------------------------- predicted_average

def test_predicted_average_of_a_known_response(monkeypatch):
    # a first-order phase response N (1 - exp(-t/tau)): its mean over [a, b] is known
    tau = 50e-9
    monkeypatch.setattr(behaviour.loopmodel, "step_response",
                        lambda *a, t_end, points: (np.linspace(0, t_end, points),
                                                   N * (1 - np.exp(-np.linspace(0, t_end, points) / tau))))
    t_step = 100e-9
    edges = t_step + np.array([-10e-9, -5e-9, 0.0, 5e-9, 20e-9, 60e-9, 400e-9])
    got = behaviour.predicted_average(*LOOP, edges, t_step)
    a, b = np.clip(edges[:-1] - t_step, 0, None), np.clip(edges[1:] - t_step, 0, None)
    big = lambda x: x + tau * np.exp(-x / tau) - tau       # integral of 1 - exp(-x/tau)
    want = (big(b) - big(a)) / (edges[1:] - edges[:-1])
    assert got == pytest.approx(want, abs=1e-6)
    assert got[0] == 0.0 and got[1] == 0.0                   # before the step: nothing


def test_predicted_average_of_loopmodels_response():
    t_step = 50e-9
    edges = t_step + np.arange(-2, 300) / F_REF
    got = behaviour.predicted_average(*LOOP, edges, t_step)
    t, phase = loopmodel.step_response(ICP, KVCO, N, R, C1, C2, t_end=edges[-1] - t_step, points=20001)
    mid = 0.5 * (edges[1:] + edges[:-1]) - t_step
    assert got[:2] == pytest.approx([0.0, 0.0], abs=1e-12)
    assert got[-20:] == pytest.approx(np.ones(20), abs=2e-3)
    # over one reference period the mean is the response at the middle, to its curvature
    assert got[2:] == pytest.approx(np.interp(mid[2:], t, phase / N), abs=5e-3)
    assert np.max(got) == pytest.approx(np.max(phase / N), abs=5e-3)


def test_predicted_average_fails_without_edges_after_the_step():
    with pytest.raises(loopmodel.LoopError):
        behaviour.predicted_average(*LOOP, np.array([1e-9, 2e-9, 3e-9]), 5e-9)


# ---------------------------------------------------------------- analyse

TREL = 2e-9
TEDGE = 50e-12
DF = 1e6                  # reference step
LOCK, STEPPED = 120, 200  # reference cycles before and after the step
VDD = 1.8


def response(loop, span, points=20001):
    """loopmodel's normalised frequency step response h and its integral H on a grid."""
    t, phase = fast_step_response(loop[0], loop[1], N, *loop[2:], t_end=span, points=points)
    h = phase / N
    big_h = np.concatenate([[0], np.cumsum(0.5 * (h[1:] + h[:-1]) * np.diff(t))])
    return t, h, big_h


def clock(centres, period_after, duty, edge, vdd=VDD):
    """Vertices of a clock whose rising edges cross vdd/2 at CENTRES, edges of EDGE."""
    periods = np.append(np.diff(centres), period_after)
    rise = np.column_stack([centres - edge / 2, centres + edge / 2])
    fall = rise + (duty * periods)[:, None]
    times = np.column_stack([rise, fall]).ravel()
    values = np.tile([0.0, vdd, vdd, 0.0], centres.size)
    return np.concatenate([[0.0], times]), np.concatenate([[0.0], values])


def lock(**kwargs):
    """A fresh copy of the synthetic run (made once for each set of options)."""
    args, truth = _lock(**kwargs)
    return tuple(a.copy() if isinstance(a, np.ndarray) else a for a in args), truth


@functools.lru_cache(maxsize=None)
def _lock(offset=-12e-12, kick=500e-12, tau=40e-9, ripple=0.4e-12, follow=LOOP,
         fb_duty=0.3, v_lock=0.92, v_ripple=0.5e-3, drop_step=False):
    """Synthetic ref, fb and vctrl of a known lock and step. The feedback edge lags the
    reference by offset + kick exp(-(t - trel)/tau) + ripple (-1)^k; after the reference
    steps by DF its frequency follows the closed loop FOLLOW. vctrl rises from 0.85 V to
    v_lock with tau, carries a 200 MHz sine of v_ripple, and after the step moves 0.08 V
    on the loop's response."""
    starts = [0.5e-9]
    t_nominal = TREL + LOCK / F_REF
    while len(starts) < LOCK + STEPPED:
        starts.append(starts[-1] + (1 / F_REF if starts[-1] < t_nominal or drop_step else 1 / (F_REF + DF)))
    starts = np.array(starts)
    t_step = float(starts[starts >= t_nominal][0])
    r = starts + TEDGE / 2                                       # ref crosses vdd/2 here
    # feedback phase: F_REF (t - r0 - offset) + DF H(t - t_step) = k
    span = starts[-1] - t_step + 10 / F_REF
    grid, h, big_h = response(follow, span)
    k = np.arange(starts.size)
    fb = r[0] + offset + k / F_REF
    for _ in range(6):
        fb = r[0] + offset + (k - (0 if drop_step else DF) * np.interp(fb - t_step, grid, big_h, left=0)) / F_REF
    decay = kick * np.exp(-np.clip(r - TREL, 0, None) / tau)
    fb = fb + decay + ripple * (-1.0) ** k
    tr, vr = clock(r, 1 / F_REF, 0.5, TEDGE)
    tf, vf = clock(fb, 1 / F_REF, fb_duty, 30e-12)
    t = np.unique(np.concatenate([np.arange(0, starts[-1] + 6e-9, 0.25e-9), tr, tf]))
    ref = np.interp(t, tr, vr)
    fbv = np.interp(t, tf, vf)
    vctrl = 0.85 + (v_lock - 0.85) * (1 - np.exp(-np.clip(t - TREL, 0, None) / 40e-9))
    vctrl += v_ripple * np.sin(2 * np.pi * F_REF * t)
    vctrl += 0.08 * np.interp(t - t_step, grid, h, left=0)
    truth = dict(r=r, fb=fb, t_step=t_step, grid=grid, h=h)
    return (t, ref, fbv, vctrl, VDD, TREL, t_step, LOOP), truth


@pytest.fixture(scope="module")
def known():
    mp = pytest.MonkeyPatch()
    mp.setattr(behaviour.loopmodel, "step_response", fast_step_response)
    args, truth = lock()
    out, curves = behaviour.analyse(*args)
    mp.undo()
    return out, curves, truth


def test_analyse_lock_figures(known):
    out, _, truth = known
    assert out["mean_offset_ps"] == pytest.approx(-12.0, abs=0.01)       # fb leads: negative
    assert out["static_phase_error_ps"] == pytest.approx(12.0, abs=0.01)
    assert out["lock_wander_ps"] == pytest.approx(0.8, abs=0.01)
    r = truth["r"]
    first = np.nonzero(r >= TREL)[0][0]
    assert out["first_offset_ps"] == pytest.approx((truth["fb"][first] - r[first]) * 1e12, abs=1e-6)
    assert out["first_offset_ps"] == pytest.approx(-12 + 500 * math.exp(-(r[first] - TREL) / 40e-9)
                                                   + 0.4 * (-1) ** first, abs=1e-6)


def boxed(grid, h, x):
    """h (on GRID, 0 before it) averaged over the AVERAGE reference periods centred at x."""
    width = behaviour.AVERAGE / F_REF
    big_h = np.concatenate([[0], np.cumsum(0.5 * (h[1:] + h[:-1]) * np.diff(grid))])
    return (np.interp(x + width / 2, grid, big_h, left=0) - np.interp(x - width / 2, grid, big_h, left=0)) / width


def settle_window(kick, band, ripple=0.4e-12, tau=40e-9):
    """The last time that |kick exp(-x/tau)| + ripple exceeds the band lies at
    trel + tau ln(|kick|/(band - ripple)); the figure is the next reference edge after."""
    cross = TREL + tau * math.log(abs(kick) / (band - ripple))
    return (cross - TREL) * 1e9, (cross - TREL + 1 / F_REF) * 1e9


def test_analyse_settling(known):
    out, _, _ = known
    lo, hi = settle_window(500e-12, 10e-12)
    assert lo <= out["settle_time_ns"] <= hi
    lo, hi = settle_window(500e-12, 1e-12)
    assert lo <= out["settle_1ps_ns"] <= hi


def test_analyse_vctrl(known):
    out, _, _ = known
    assert out["vctrl_lock_v"] == pytest.approx(0.92, abs=2e-5)
    assert out["vctrl_ripple_mv"] == pytest.approx(1.0, abs=1e-3)


def test_analyse_frequency_step(known):
    out, (_, _, ts, y, y_pred), truth = known
    assert out["f_lock_ghz"] == pytest.approx(2.4, abs=1e-6)
    assert out["f_step_ghz"] == pytest.approx(2.4 + N * DF / 1e9, abs=1e-5)
    h, grid = truth["h"], truth["grid"]
    assert out["step_overshoot_pct"] == pytest.approx(100 * (np.max(h) - 1), abs=0.5)
    # the figure is of h averaged over 4 feedback periods, stamped at their middle
    x = np.linspace(-behaviour.AVERAGE / F_REF, grid[-1] - behaviour.AVERAGE / F_REF, 40001)
    box = boxed(grid, h, x)
    at_stamps = boxed(grid, h, ts)
    assert y == pytest.approx(at_stamps, abs=1e-3)
    rise = behaviour._first_crossing(ts, at_stamps, 0.9) - behaviour._first_crossing(ts, at_stamps, 0.1)
    assert out["step_rise_ns"] == pytest.approx(rise * 1e9, rel=2e-3)
    # against the continuous average, to the 5 ns spacing of the stamps
    rise = behaviour._first_crossing(x, box, 0.9) - behaviour._first_crossing(x, box, 0.1)
    assert out["step_rise_ns"] == pytest.approx(rise * 1e9, rel=0.02)
    assert out["step_overshoot_pct"] == pytest.approx(100 * (np.max(box) - 1), abs=0.1)
    # the feedback follows loopmodel's loop exactly: prediction and fit agree with it
    assert out["pred_overshoot_pct"] == pytest.approx(out["step_overshoot_pct"], abs=0.05)
    assert out["pred_rise_ns"] == pytest.approx(out["step_rise_ns"], rel=2e-3)
    assert out["step_misfit_pct"] < 0.1
    assert out["fit_gain"] == pytest.approx(1.0, abs=0.005)
    assert y[0] == pytest.approx(0.0, abs=1e-3)           # the first window ends at the step
    assert y[-20:] == pytest.approx(np.ones(20), abs=1e-3)
    assert np.all(np.diff(ts) > 0) and ts[0] < 0 < ts[-1]


def test_analyse_model_figures(known):
    out, _, _ = known
    assert out["model_fc_mhz"] == pytest.approx(4.5, rel=1e-6)
    assert out["model_pm_deg"] == pytest.approx(math.degrees(math.atan(4) - math.atan(0.25)), abs=1e-3)
    assert out["model_f3db_mhz"] == pytest.approx(loopmodel.bandwidth_3db(*LOOP[:2], N, *LOOP[2:]) / 1e6)
    assert 1.4 < out["model_f3db_mhz"] / out["model_fc_mhz"] < 1.7
    assert out["fit_fc_mhz"] == pytest.approx(out["model_fc_mhz"], rel=0.01)


@pytest.mark.parametrize("gain", [2.0, 0.5])
def test_analyse_fits_the_loop_gain_that_the_feedback_follows(fast_loop, gain):
    args, truth = lock(follow=(ICP * gain, KVCO, R, C1, C2))
    out, (_, _, ts, _, _) = behaviour.analyse(*args)
    assert out["fit_gain"] == pytest.approx(gain, rel=0.01)
    assert out["fit_fc_mhz"] == pytest.approx(
        loopmodel.unity_gain_frequency(ICP * gain, KVCO, N, R, C1, C2) / 1e6, rel=0.01)
    # the model loop is not this loop: the misfit is the largest gap between the two
    # averaged responses, on the side where it is largest (above at 2, below at 0.5)
    grid, h_model, _ = response(LOOP, truth["grid"][-1])
    gap = boxed(truth["grid"], truth["h"], ts) - boxed(grid, h_model, ts)
    assert out["step_misfit_pct"] == pytest.approx(100 * np.max(np.abs(gap)), abs=0.2)
    assert (np.max(gap) > -np.min(gap)) == (gain > 1)
    faster = gain > 1
    assert (out["step_rise_ns"] < out["pred_rise_ns"]) == faster


@pytest.mark.parametrize("kick", [500e-12, -500e-12])
def test_analyse_settles_the_same_from_either_side(fast_loop, kick):
    args, truth = lock(kick=kick, offset=20e-12)
    out, _ = behaviour.analyse(*args)
    lo, hi = settle_window(kick, 10e-12)
    assert lo <= out["settle_time_ns"] <= hi
    assert out["mean_offset_ps"] == pytest.approx(20.0, abs=0.01)   # fb lags: positive
    r = truth["r"]
    first = np.nonzero(r >= TREL)[0][0]
    assert out["first_offset_ps"] == pytest.approx(20 + kick * 1e12 * math.exp(-(r[first] - TREL) / 40e-9)
                                                   + 0.4 * (-1) ** first, abs=1e-6)


def test_analyse_not_settled_gives_no_settle_time(fast_loop):
    # offsets still decaying at the step: the settle figures are not made (nan, "not made")
    args, _ = lock(tau=400e-9)
    out, _ = behaviour.analyse(*args)
    assert math.isnan(out["settle_time_ns"]) and math.isnan(out["settle_1ps_ns"])


def test_analyse_never_outside_the_band_settles_at_once(fast_loop):
    args, _ = lock(kick=0.0, ripple=0.1e-12)
    out, _ = behaviour.analyse(*args)
    assert out["settle_time_ns"] == 0.0 and out["settle_1ps_ns"] == 0.0


def _broken(change):
    args, _ = lock()
    args = list(args)
    change(args)
    return args


@pytest.mark.parametrize("change", [
    lambda a: a.__setitem__(2, np.zeros_like(a[2])),                       # fb never toggles
    lambda a: a.__setitem__(1, np.full_like(a[1], VDD)),                   # ref stuck high
    lambda a: a[3].__setitem__(500, np.nan),                               # vctrl garbled
    lambda a: a.__setitem__(3, a[3][:-1]),                                 # vctrl short
    lambda a: a[2].__setitem__(slice(a[2].size // 2, None), 0.0),          # fb stops at the step
    lambda a: a.__setitem__(6, a[0][-1] + 1e-9),                           # step after the run
    lambda a: a.__setitem__(5, a[6] + 1e-9),                               # hold released after the step
], ids=["fb-flat", "ref-flat", "vctrl-nan", "vctrl-short", "fb-stops", "step-late", "trel-late"])
def test_analyse_fails_on_garbled_waveforms(fast_loop, change):
    with pytest.raises((behaviour.BehaviourError, waves.WaveError)):
        behaviour.analyse(*_broken(change))


def test_analyse_fails_when_the_frequency_does_not_step(fast_loop):
    args, _ = lock(drop_step=True)
    with pytest.raises(behaviour.BehaviourError, match="did not step"):
        behaviour.analyse(*args)


def test_analyse_reads_rising_edges(fast_loop):
    # the same lock with another fb duty gives the same offsets: only rising edges count
    args, _ = lock(fb_duty=0.6)
    out, _ = behaviour.analyse(*args)
    assert out["mean_offset_ps"] == pytest.approx(-12.0, abs=0.01)


# ---------------------------------------------------------------- read_data

def write(path, text):
    path.write_text(text)
    return path


def test_read_data_of_a_known_file(tmp_path):
    path = write(tmp_path / "b.dat",
                 " 0.0e+00  0.0e+00  1.0e+00  8.5e-01 \n"
                 " 1.0e-12  1.8e+00  0.5e+00  8.6e-01 \n"
                 " 2.0e-12  0.9e+00  0.0e+00  8.7e-01 \n")
    t, (ref, fb, vctrl) = behaviour.read_data(path, 3)
    assert t == pytest.approx([0, 1e-12, 2e-12], rel=1e-12, abs=0)
    assert ref == pytest.approx([0, 1.8, 0.9])
    assert fb == pytest.approx([1, 0.5, 0])
    assert vctrl == pytest.approx([0.85, 0.86, 0.87])


def test_read_data_keeps_the_last_row_of_a_repeated_time(tmp_path):
    path = write(tmp_path / "b.dat", "0 0 0\n1e-12 0.1 5\n1e-12 0.2 6\n2e-12 0.3 7\n")
    t, (a, b) = behaviour.read_data(path, 2)
    assert t == pytest.approx([0, 1e-12, 2e-12], rel=1e-12, abs=0)
    assert a == pytest.approx([0, 0.2, 0.3]) and b == pytest.approx([0, 6, 7])


@pytest.mark.parametrize("text", [
    "0 0 0 0\n1 1 1 1\n2 2 2\n",                         # a short line
    "0 0 0\n1 1 1\n2 2 2\n3 3 3\n",                      # 12 values, 3 columns not 4
    "0 0 0 0\n1 x 1 1\n",                                # a word that is no number
    "0 0 0 0\n1 nan 1 1\n",
    "0 0 0 0\n2 1 1 1\n1 1 1 1\n",                       # time falls
    "0 0 0 0\n",                                         # one point
    "   \n\n",                                           # nothing but space
])
def test_read_data_fails_on_a_garbled_file(tmp_path, text):
    with pytest.raises(waves.WaveError):
        behaviour.read_data(write(tmp_path / "b.dat", text), 3)


@pytest.mark.parametrize("make", [lambda p: p, lambda p: write(p, "")], ids=["missing", "empty"])
def test_read_data_fails_without_data(tmp_path, make):
    with pytest.raises(behaviour.BehaviourError):
        behaviour.read_data(make(tmp_path / "b.dat"), 3)


# ---------------------------------------------------------------- header_table, header_row

VCO_HEADER = """\
* vco: a test header
*
* MEASURED (a sweep):
*   corner   band  kvco (MHz/V)  amplitude (V, single-ended peak)  CM (V)  supply (mA)
*   tt       7     184           0.66                              1.03    2.06
*   ss_hot   5     138           0.64                              0.97    2.09
*   ff_cold  8     211           0.68                              1.10    2.10
*   kvco is the slope at 0.85 V.
*
.subckt vco vdd vss outp outn vctrl ib
*   corner   kvco
*   tt       999
.ends
"""

CP_HEADER = """\
* cp: a test header
*                                             ff_cold      tt       ss_hot
*   Icp up / dn at vctrl 0.85 V (uA)         94.5 / 93.0   95.5 / 94.1   96.7 / 95.0
*   worst up-dn mismatch (%)                 -0.07   +0.30   +1.20
*
.subckt cp vdd vss
.ends
"""


def header(tmp_path, text, name="block.spice"):
    return write(tmp_path / name, text)


@pytest.mark.parametrize("corner, kvco, amp, band", [
    ("tt", 184, 0.66, 7), ("ss_hot", 138, 0.64, 5), ("ff_cold", 211, 0.68, 8)])
def test_header_table_reads_each_corners_row_and_column(tmp_path, corner, kvco, amp, band):
    path = header(tmp_path, VCO_HEADER)
    assert behaviour.header_table(path, corner, "kvco") == kvco
    assert behaviour.header_table(path, corner, "amplitude") == amp
    assert behaviour.header_table(path, corner, "band") == band
    assert behaviour.header_table(path, corner, "cm (v)") == {"tt": 1.03, "ss_hot": 0.97, "ff_cold": 1.10}[corner]


def test_header_table_without_the_file_or_the_column_is_none(tmp_path):
    assert behaviour.header_table(tmp_path / "none.spice", "tt", "kvco") is None
    assert behaviour.header_table(header(tmp_path, VCO_HEADER), "tt", "tank cm") is None


@pytest.mark.parametrize("change", [
    lambda h: h.replace("*   ff_cold  8     211           0.68                              1.10    2.10\n", ""),
    lambda h: h.replace("211  ", "2x1  "),
    lambda h: h.replace("211  ", "nan  "),
    lambda h: h.replace("211  ", "211 MHz/V  "),
    lambda h: h.replace("211           0.68", "211           "),
], ids=["row-missing", "garbled", "nan", "unit-in-row", "cell-missing"])
def test_header_table_fails_on_a_missing_or_garbled_row(tmp_path, change):
    path = header(tmp_path, change(VCO_HEADER))
    assert behaviour.header_table(path, "tt", "kvco") == 184          # the others still read
    with pytest.raises(behaviour.HeaderError):
        behaviour.header_table(path, "ff_cold", "kvco")
    assert issubclass(behaviour.HeaderError, ValueError)


@pytest.mark.parametrize("corner, icp, mismatch", [
    ("tt", 95.5, 0.30), ("ss_hot", 96.7, 1.20), ("ff_cold", 94.5, -0.07)])
def test_header_row_reads_the_corners_column(tmp_path, corner, icp, mismatch):
    path = header(tmp_path, CP_HEADER)
    assert behaviour.header_row(path, corner, "icp up") == icp          # up, not dn
    assert behaviour.header_row(path, corner, "worst up-dn") == mismatch


def test_header_row_without_the_file_or_the_row_is_none(tmp_path):
    assert behaviour.header_row(tmp_path / "none.spice", "tt", "icp up") is None
    assert behaviour.header_row(header(tmp_path, CP_HEADER), "tt", "icp down") is None


@pytest.mark.parametrize("corner, change", [
    ("ff_cold", lambda h: h.replace("94.5 / 93.0", "n/a        ")),
    ("ss_hot", lambda h: h.replace("   96.7 / 95.0", "")),
    ("ss_hot", lambda h: h.replace("ss_hot", "      ")),
], ids=["garbled", "cell-missing", "column-missing"])
def test_header_row_fails_on_a_missing_or_garbled_cell(tmp_path, corner, change):
    path = header(tmp_path, change(CP_HEADER))
    assert behaviour.header_row(path, "tt", "icp up") == 95.5             # the others still read
    with pytest.raises(behaviour.HeaderError):
        behaviour.header_row(path, corner, "icp up")


# ---------------------------------------------------------------- vctrl_loads, loop_parameters

LF_HEADER = """\
* lf: a test header
*   C2 is the whole capacitance on vctrl:
*     oscillator varactors 0.716 pF: two cap_var_lvt, 2 of them
*     pump output 0.184 pF (.ac of the pump);
*   C2 total = drawn + varactors + pump + wires
.subckt lf vctrl vss
.ends
"""


@pytest.fixture
def root(tmp_path, monkeypatch):
    (tmp_path / "blocks").mkdir()
    monkeypatch.setattr(behaviour, "ROOT", tmp_path)
    return tmp_path


def test_vctrl_loads_of_a_known_header(root):
    assert behaviour.vctrl_loads() == (0.0, 0.0)                       # no filter block yet
    write(root / "blocks/lf.spice", LF_HEADER)
    varactors, pump = behaviour.vctrl_loads()
    assert varactors == pytest.approx(0.716e-12, rel=1e-9, abs=0)
    assert pump == pytest.approx(0.184e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", [
    LF_HEADER.replace("0.716 pF", "716 fF"),
    LF_HEADER.replace("pF (.ac", "pF (.ac; pump output 0.2 pF"),
    LF_HEADER.replace("C2 total", "varactors 0.5 pF at 1.3 V\n*   C2 total"),
], ids=["femtofarad", "twice", "twice-unequal"])
def test_vctrl_loads_fail_on_a_garbled_header(root, text):
    write(root / "blocks/lf.spice", text)
    with pytest.raises(behaviour.HeaderError):
        behaviour.vctrl_loads()


@pytest.mark.parametrize("corner, icp, kvco", [
    ("tt", 95.5e-6, 184e6), ("ss_hot", 96.7e-6, 138e6), ("ff_cold", 94.5e-6, 211e6)])
def test_loop_parameters_from_the_headers(root, corner, icp, kvco):
    write(root / "blocks/cp.spice", CP_HEADER)
    write(root / "blocks/vco.spice", VCO_HEADER)
    got_icp, got_kvco, filt, real_lf, source = behaviour.loop_parameters(corners.CORNERS[corner])
    assert got_icp == pytest.approx(icp, rel=1e-9, abs=0) and got_kvco == pytest.approx(kvco, rel=1e-9)
    assert filt == pytest.approx(loopmodel.size(icp, kvco, N, behaviour.FC), rel=1e-9, abs=0)
    assert not real_lf and source["icp"] == "blocks/cp.spice header"
    assert source["kvco"] == "blocks/vco.spice header"


def test_loop_parameters_default_and_real_filter(root):
    icp, kvco, filt, real_lf, source = behaviour.loop_parameters(corners.CORNERS["tt"])
    assert (icp, kvco) == (behaviour.ICP, behaviour.KVCO)
    assert source["icp"] == source["kvco"] == "default" and not real_lf
    write(root / "blocks/lf.spice", LF_HEADER)
    assert behaviour.loop_parameters(corners.CORNERS["tt"])[3] is True
    assert behaviour.loop_parameters(corners.CORNERS["tt"], ideal_lf=True)[3] is False


def test_loop_parameters_take_no_default_for_a_stated_zero(root):
    write(root / "blocks/vco.spice", VCO_HEADER.replace("184  ", "0    "))
    with pytest.raises(loopmodel.LoopError):
        behaviour.loop_parameters(corners.CORNERS["tt"])


# ---------------------------------------------------------------- fill, reference, blocks

TEMPLATE = """* a bench: @MODELS@ and @OSDI@ named in a comment
@MODELS@
vsupply vdd 0 1.8
@BLOCKS@
pre_osdi @OSDI@
"""


def test_fill_puts_lines_and_words_in_their_places():
    deck = behaviour.fill(TEMPLATE, {"MODELS": ".lib x\n.lib y", "BLOCKS": "xa a b c"}, {"OSDI": "vco.osdi"})
    assert deck.split("\n") == ["* a bench: @MODELS@ and @OSDI@ named in a comment", ".lib x", ".lib y",
                                "vsupply vdd 0 1.8", "xa a b c", "pre_osdi vco.osdi", ""]


@pytest.mark.parametrize("lines, words", [
    ({"MODELS": "", "BLOCKS": "", "EXTRA": "x"}, {"OSDI": "o"}),      # a value with no place
    ({"MODELS": "", "BLOCKS": ""}, {"OSDI": "o", "SEED": "1"}),
    ({"MODELS": ""}, {"OSDI": "o"}),                                   # a place with no value
    ({"MODELS": "", "BLOCKS": ""}, {}),
])
def test_fill_fails_on_a_mark_left_over(lines, words):
    with pytest.raises(behaviour.BehaviourError):
        behaviour.fill(TEMPLATE, lines, words)


def pwl(line):
    numbers = np.array(" ".join(l.strip("+ ") for l in line.split("\n")[1:-1]).split(), dtype=float)
    return numbers[0::2], numbers[1::2]


def test_reference_edges_and_step():
    p0, p1 = 5e-9, 1 / 201e6
    line, starts = behaviour.reference(0.5e-9, p0, p1, 20.1e-9, 40e-9, 1.8)
    assert line.startswith("vref refsrc 0 pwl(") and line.endswith("+ )")
    # starts: 0.5, 5.5, 10.5, 15.5, 20.5 ns at 5 ns (the first at or after 20.1 ns starts the new period)
    assert starts[:5] == pytest.approx(0.5e-9 + p0 * np.arange(5), rel=1e-12, abs=0)
    assert np.diff(starts[4:]) == pytest.approx(np.full(starts.size - 5, p1), rel=1e-6, abs=0)
    assert starts[-1] < 40e-9 <= starts[-1] + p1
    t, v = pwl(line)
    assert np.all(np.diff(t) >= 0) and set(np.round(v, 9)) == {0.0, 1.8}
    rises = waves.crossings(t[1:], v[1:], 0.9, "rise") if np.all(np.diff(t[1:]) > 0) else None
    assert rises == pytest.approx(starts + behaviour.TEDGE / 2, abs=1e-15)
    falls = waves.crossings(t[1:], v[1:], 0.9, "fall")
    periods = np.append(np.diff(starts), p1)
    assert falls - rises == pytest.approx(periods / 2, abs=1e-15)      # 50 % duty, either period


def test_reference_steps_at_an_edge_that_starts_at_t_step():
    p0, p1 = 5e-9, 1 / 201e6
    t_step = 0.5e-9
    for _ in range(4):
        t_step += p0                                   # the fifth start, to the last bit
    _, starts = behaviour.reference(0.5e-9, p0, p1, t_step, 40e-9, 1.8)
    assert starts[4] == t_step
    assert starts[5] - starts[4] == pytest.approx(p1, rel=1e-9, abs=0)
    assert starts[4] - starts[3] == pytest.approx(p0, rel=1e-9, abs=0)


def test_blocks_of_the_behavioural_loop_and_a_missing_swap(root):
    (root / "models").mkdir()
    write(root / "models/behaviour.spice", "* behavioural blocks\n")
    lines, files = behaviour.blocks([], ICP, KVCO, (R, C1, C2), False, 0.5, 3, 0.25, 0.5, 0.9,
                                    loads=(0.7e-12, 0.2e-12))
    assert "cp_beh icp=0.0001 vpark=0.85" in lines
    assert f"lf_beh r={R:.6g} c1={C1:.6g} c2={C2:.6g}" in lines
    assert "cvco_var vctrl vss 7e-13" in lines and "ccp_out vctrl vss 2e-13" in lines
    assert "fbdiv_beh count=3" in lines and "kvco=1.5e+08" in lines and "phase0=0.25" in lines
    assert files == [root / "models/behaviour.spice"]
    with pytest.raises(behaviour.BehaviourError, match="blocks/cp.spice"):
        behaviour.blocks(["cp"], ICP, KVCO, (R, C1, C2), False, 0.5, 3, 0.25, 0.5, 0.9)


# ---------------------------------------------------------------------------------------
# The macro's model: parameters, first edge, event files, edges-based analysis.

def measured_model(**change):
    """A measured dict of blockparams' keys with round numbers."""
    x = np.array([0.40, 0.85, 1.30]) - 0.85
    table = [list(2.72e9 - 40e6 * c + 170e6 * x - 30e6 * x * x) for c in range(16)]
    m = {"corner": "tt", "vdd": 1.8, "vctrl_points_v": [0.40, 0.85, 1.30], "band_f_hz": table,
         "band_lock": 8, "v_lock_v": 0.85, "kvco_hz_per_v": 185e6, "tank_amp_v": 0.66,
         "tank_cm_v": 1.02, "fb_delay_s": 266e-12, "fb50_delay_s": 180e-12, "pfd_reset_s": 170e-12,
         "icp_gain_a": 114e-6, "icp_trim_lsb": 0.123, "park_v": 0.854, "park_i_a": 35e-6,
         "park_g_s": 0.47e-3, "park_tau_s": 10e-9, "icp_up_max_v": 1.55, "icp_dn_min_v": 0.055,
         "icp_dn_max_v": 1.353, "icp_up_max_fade_v": 0.127, "icp_dn_min_fade_v": 0.024,
         "icp_dn_max_fade_v": 0.0225, "bias_start_s": 0.54e-6,
         "c_var_f": 0.72e-12, "c_cp_out_f": 0.18e-12, "r_tune_ohm": 2.5e3, "dcc_c_f": 0.6e-12, "dcc_gdet_a": 38e-6, "dcc_d0": 0.4916, "dcc_k_per_v": 3.4,
         "dcc_draw": 0.372, "tau_lag_s": 67.5e-12, "tau_lead_s": 64.5e-12, "vco_push_hz_per_v": -168e6}
    m.update(change)
    return m


def test_band_coefficients_pass_the_points_and_take_kvco_at_lock():
    m = measured_model(v_lock_v=0.95)
    coef = behaviour.band_coefficients(m)
    for code in (0, 7, 15):
        a, b, c = coef[code]
        assert (a, b, c) == pytest.approx((2.72e9 - 40e6 * code, 170e6, -30e6), rel=1e-9)
    # band 8: its value at 0.95 V and its curvature kept, its slope there the measured kvco
    a, b, c = coef[8]
    x = 0.10
    assert a + b * x + c * x * x == pytest.approx(2.72e9 - 320e6 + 170e6 * x - 30e6 * x * x, rel=1e-12)
    assert b + 2 * c * x == pytest.approx(185e6, rel=1e-9)
    assert c == pytest.approx(-30e6, rel=1e-9)
    assert behaviour.model_kvco(m, 8, 0.95) == pytest.approx(185e6, rel=1e-9)
    assert behaviour.model_frequency(m, 3, 1.3) == pytest.approx(2.72e9 - 120e6 + 170e6 * 0.45
                                                                 - 30e6 * 0.45 ** 2, rel=1e-12)


def test_model_frequency_holds_the_table_ends_outside_its_span():
    m = measured_model()
    f_end = 2.72e9 - 120e6 + 170e6 * 0.45 - 30e6 * 0.45 ** 2
    assert behaviour.model_frequency(m, 3, 1.6) == pytest.approx(f_end, rel=1e-12)
    assert behaviour.model_frequency(m, 3, 0.1) == pytest.approx(
        2.72e9 - 120e6 - 170e6 * 0.45 - 30e6 * 0.45 ** 2, rel=1e-12)
    assert behaviour.model_kvco(m, 3, 1.6) == 0.0 and behaviour.model_kvco(m, 3, 0.3) == 0.0
    assert behaviour.model_kvco(m, 3, 1.3) == pytest.approx(170e6 - 2 * 30e6 * 0.45)


def _pump_factor(v, params, vdd=1.8):
    """The model pump's up and dn factors at vctrl V (vss 0, every other factor 1), from the
    model's own pump: athalf_pump's equations in models/vco.va with the parameters that
    models/athalf_model.spice's m_pump line gives it, PARAMS (m_*) filled in."""
    import re
    model = (corners.ROOT / "models/athalf_model.spice").read_text()
    card = re.search(r"^\.model m_pump athalf_pump (.*(?:\n\+.*)*)", model, re.M)[1].replace("\n+", " ")
    values = {}
    for name, expr in re.findall(r"(\w+)=\{(m_\w+)\}", card):
        values[name] = params[expr]
    va = (corners.ROOT / "models/vco.va").read_text()
    body = va[va.index("module athalf_pump"):]
    body = body[body.index("analog begin") + len("analog begin"):body.index("endmodule")]
    body = body.split("I(vctrl, vss)")[0]
    statements = [s.strip() for s in body.replace("\n", " ").split(";") if s.strip()]
    values.setdefault("wrail", float(re.search(r"parameter real wrail = ([0-9.e+-]+)", va)[1]))
    out = []
    for up, dn in ((1.0, 0.0), (0.0, 1.0)):
        nodes = {"ben": 1.0, "code": 4.0, "hold": 0.0, "hlag": 0.0, "up": up, "dn": dn}
        scope = {"tanh": math.tanh, **values}
        for s in statements:
            name, expr = (x.strip() for x in s.split("=", 1))
            expr = expr.replace("V(vctrl, vss)", repr(v)).replace("V(vdd, vss)", repr(vdd))
            expr = re.sub(r"V\((\w+), gnd\)", lambda m_: repr(nodes[m_[1]]), expr)
            scope[name] = eval(expr, scope)
        out.append(abs(scope["pump"]))
    return out


def _model_pump_params(**measured):
    """The m_* parameters that model_params gives for measured_model(**MEASURED), m_icp 1."""
    import re
    text = behaviour.model_params(measured_model(**measured))
    params = {k: float(x) for k, x in re.findall(r"(m_\w+)=([-+0-9.eE]+)", text)}
    params["m_icp"] = 1.0
    return params


A80 = math.atanh(0.8)        # a fade's 90 % point, in widths off its middle


def _up_fade(v, edge=1.55, width=0.127):
    """The up current's own fade at V (measured_model's edge and width), written out."""
    return 0.5 * (1 + math.tanh((edge - v) / width + A80))


def _rail(v, side, vdd=1.8, width=0.005):
    """The model pump's rail factor at V, written out: up (SIDE 0) tanh((vdd - v) / width),
    dn (SIDE 1) tanh(v / width)."""
    return math.tanh(((vdd - v) if side == 0 else v) / width)


def test_model_pump_fades_at_the_measured_compliance_edges():
    params = _model_pump_params()
    # icp_dn_max_v and each edge's fitted width, passed on
    assert (params["m_vdnmax"], params["m_wupmax"], params["m_wdnmin"], params["m_wdnmax"]) == \
        pytest.approx((1.353, 0.127, 0.024, 0.0225))
    up, dn = _pump_factor(0.85, params)
    assert up == pytest.approx(1.0, abs=1e-5) and dn == pytest.approx(1.0, abs=1e-6)
    assert _pump_factor(1.55, params)[0] == pytest.approx(0.9, abs=1e-6)     # icp_up_max_v
    assert _pump_factor(0.055, params)[1] == pytest.approx(0.9, abs=1e-6)    # icp_dn_min_v
    assert _pump_factor(1.353, params)[1] == pytest.approx(0.9, abs=1e-6)    # icp_dn_max_v
    # past each edge: half at atanh(0.8) of its own width, a tenth at twice that
    # (29 mV off vss the rail's own factor, tanh(v / 5 mV), is 0.99998: taken out)
    for v, side in ((1.55 + A80 * 0.127, 0), (0.055 - A80 * 0.024, 1), (1.353 + A80 * 0.0225, 1)):
        assert _pump_factor(v, params)[side] == pytest.approx(0.5 * _rail(v, side), abs=1e-6)
    # (1.829 V lies past vdd: the up current is reversed there, by the rail's factor)
    v = 1.55 + 2 * A80 * 0.127
    assert _pump_factor(v, params)[0] == pytest.approx(0.1 * abs(_rail(v, 0)), abs=1e-6)
    assert _pump_factor(1.353 + 2 * A80 * 0.0225, params)[1] == pytest.approx(0.1, abs=1e-6)
    # the dn current's high edge leaves up untouched, and is on the high side, not mirrored
    for v in (1.353, 1.40):
        assert _pump_factor(v, params)[0] == pytest.approx(_up_fade(v), abs=1e-9)
        assert _up_fade(v) > 0.98
    assert _pump_factor(1.30, params)[1] > 0.99 and _pump_factor(1.42, params)[1] < 0.05
    assert _pump_factor(1.65, params)[1] < 1e-6 and _pump_factor(0.0, params)[1] < 0.2
    assert _pump_factor(0.0, params)[0] > 0.999
    # the edges move with the measured figures, each on its own side
    moved = {**params, "m_vupmax": 1.40, "m_vdnmin": 0.20, "m_vdnmax": 1.20}
    assert _pump_factor(1.40, moved)[0] == pytest.approx(0.9, abs=1e-6)
    assert _pump_factor(0.20, moved)[1] == pytest.approx(0.9, abs=1e-6)
    assert _pump_factor(1.20, moved)[1] == pytest.approx(0.9, abs=1e-6)
    assert _pump_factor(0.85, moved)[1] > 0.999 and _pump_factor(1.353, moved)[1] < 1e-3
    # a measured edge or width lower or higher moves the model's with it, both orders
    low, high = _model_pump_params(icp_dn_max_v=1.30), _model_pump_params(icp_dn_max_v=1.40)
    assert _pump_factor(1.30, low)[1] == pytest.approx(0.9, abs=1e-6)
    assert _pump_factor(1.40, high)[1] == pytest.approx(0.9, abs=1e-6)
    assert _pump_factor(1.35, low)[1] < 0.5 < _pump_factor(1.35, high)[1]
    narrow, wide = (_model_pump_params(icp_dn_max_fade_v=w) for w in (0.01, 0.04))
    assert _pump_factor(1.353 + A80 * 0.04, wide)[1] == pytest.approx(0.5, abs=1e-6)
    assert _pump_factor(1.38, narrow)[1] < _pump_factor(1.38, params)[1] < _pump_factor(1.38, wide)[1]
    narrow, wide = (_model_pump_params(icp_up_max_fade_v=w) for w in (0.02, 0.2))
    assert _pump_factor(1.60, narrow)[0] < _pump_factor(1.60, params)[0] < _pump_factor(1.60, wide)[0]


def test_compiled_pump_fades_dn_at_its_high_edge(tmp_path):
    """The compiled athalf_pump (build/models/vco.osdi) with the model's own m_pump card and
    model_params' figures, operating points of vctrl: dn sinks the full current between
    its edges and 0.9 of it at icp_dn_max_v, up sources it there; the signs are the pump's
    (up into vctrl, dn out of it)."""
    import re
    assert behaviour.OSDI.is_file(), "build/models/vco.osdi is missing: run make models"
    model = (corners.ROOT / "models/athalf_model.spice").read_text()
    card = re.search(r"^\.model m_pump athalf_pump .*(?:\n\+.*)*", model, re.M)[0]
    points = (0.85, 1.30, 1.353, 1.353 + A80 * 0.0225, 1.45, 1.55 + A80 * 0.127, 0.055)
    lines = []
    for side in ("up", "dn"):
        lines += [f"alter vup dc = {1 if side == 'up' else 0}", f"alter vdn dc = {1 if side == 'dn' else 0}"]
        for k, v in enumerate(points):
            lines += [f"alter vc dc = {v}", "op", f"let {side}{k} = i(vm)", f"print {side}{k}"]
    deck = "\n".join(["* the model's pump alone", behaviour.model_params(measured_model()), card,
                      "vc vc 0 dc 0.85", "vm vc vctrl dc 0", "vup up 0 dc 0", "vdn dn 0 dc 0",
                      "vben ben 0 dc 1", "vcode code 0 dc 4", "vhold hold 0 dc 0",
                      "vsup vdd 0 dc 1.8", "Npump vctrl 0 up dn ben code hold vdd 0 m_pump", ".control",
                      f"pre_osdi {behaviour.OSDI}", *lines, ".endc", ".end", ""])
    found, _ = ngspice.run(deck, tmp_path, "pump")
    icp = 114e-6
    up = ngspice.need(found, *[f"up{k}" for k in range(len(points))])
    dn = ngspice.need(found, *[f"dn{k}" for k in range(len(points))])
    # up pushes current into vctrl (out of the source vm), dn draws it from there
    assert up[0] == pytest.approx(-icp, rel=1e-4) and dn[0] == pytest.approx(icp, rel=1e-4)
    assert dn[1] == pytest.approx(icp, rel=2e-3)
    assert dn[2] == pytest.approx(0.9 * icp, rel=1e-4)              # icp_dn_max_v
    assert dn[3] == pytest.approx(0.5 * icp, rel=1e-4)              # its width, 22.5 mV
    assert 0 < dn[4] < 0.02 * icp
    assert dn[6] == pytest.approx(0.9 * icp, rel=1e-4)              # icp_dn_min_v
    assert up[2] == pytest.approx(-icp * _up_fade(1.353), rel=1e-4)
    assert up[4] == pytest.approx(-icp * _up_fade(1.45), rel=1e-4)
    assert up[5] == pytest.approx(-0.5 * icp, rel=1e-4)             # up's width, 127 mV


def _model_card(name):
    import re
    model = (corners.ROOT / "models/athalf_model.spice").read_text()
    return re.search(rf"^\.model {name} .*(?:\n\+.*)*", model, re.M)[0]


def _pump_deck(title, load, control):
    """A deck of the compiled pump with the model's card at vdd 1.8 V, LOAD lines on vctrl,
    up and dn off (sources vup, vdn), and the CONTROL lines."""
    return "\n".join([f"* the model's pump {title}", behaviour.model_params(measured_model()),
                      _model_card("m_pump"), "vsup vdd 0 dc 1.8", *load,
                      "vup up 0 dc 0", "vdn dn 0 dc 0", "vben ben 0 dc 1", "vcode code 0 dc 4",
                      "vhold hold 0 dc 0", "Npump vctrl 0 up dn ben code hold vdd 0 m_pump",
                      ".control", f"pre_osdi {behaviour.OSDI}", *control, ".endc", ".end", ""])


def test_compiled_pump_holds_vctrl_between_the_rails(tmp_path):
    """The compiled athalf_pump with the model's card, up (then dn) held on into 1 pF from
    0.85 V: vctrl stops at vdd (at vss), never past it; past a rail the current reverses
    (operating points at vdd + 0.1 V and vss - 0.1 V: up draws, dn sources)."""
    assert behaviour.OSDI.is_file(), "build/models/vco.osdi is missing: run make models"
    lines = []
    for side, hi, lo in (("up", 1, 0), ("dn", 0, 1)):
        lines += [f"alter vup dc = {hi}", f"alter vdn dc = {lo}", "tran 0.1n 100n uic",
                  f"let top_{side} = vecmax(v(vctrl))", f"let bottom_{side} = vecmin(v(vctrl))",
                  f"let end_{side} = v(vctrl)[length(v(vctrl)) - 1]",
                  f"print top_{side} bottom_{side} end_{side}", "destroy all"]
    found, _ = ngspice.run(_pump_deck("at the rails", ["cv vctrl 0 1p ic=0.85"], lines), tmp_path, "rails")
    top_up, end_up, bottom_dn, end_dn = ngspice.need(found, "top_up", "end_up", "bottom_dn", "end_dn")
    # 114 uA into 1 pF would take vctrl 11 V in 100 ns: it stops at the rail
    assert 1.79 < end_up <= top_up <= 1.8 + 1e-6
    assert -1e-6 <= bottom_dn <= end_dn < 0.01
    points = []
    for side, hi, lo, v in (("up", 1, 0, 1.9), ("dn", 0, 1, -0.1)):
        points += [f"alter vup dc = {hi}", f"alter vdn dc = {lo}", f"alter vc dc = {v}", "op",
                   f"let past_{side} = i(vm)", f"print past_{side}"]
    found, _ = ngspice.run(_pump_deck("past the rails", ["vc vc 0 dc 0.85", "vm vc vctrl dc 0"], points),
                           tmp_path, "past")
    past_up, past_dn = ngspice.need(found, "past_up", "past_dn")
    # within the rails up pushes current into vctrl (i(vm) < 0); past vdd it draws it (> 0);
    # dn past vss sources it (< 0)
    assert past_up > 0 and past_dn < 0


def _osc_frequency(tmp_path, vdd, kpush, name):
    """The compiled athalf_osc (code 0: 2.40 GHz flat in vctrl, pushing KPUSH from 1.8 V) at
    supply VDD: its frequency from fbq's rising crossings 2 and 6 (4 divided periods)."""
    assert behaviour.OSDI.is_file(), "build/models/vco.osdi is missing: run make models"
    deck = "\n".join([f"* the model's oscillator at {vdd} V",
                      f".model m_osc athalf_osc fa0=2.4e9 fb0=0 fc0=0 kpush={kpush} vsup0=1.8",
                      f"vsup vdd 0 dc {vdd}", "vc vctrl 0 dc 0.85", "ven en 0 dc 1",
                      "Nosc outp outn fbq vctrl 0 0 0 0 en vdd 0 m_osc", ".control",
                      f"pre_osdi {behaviour.OSDI}", "tran 10p 40n",
                      "meas tran ta when v(fbq)=0 rise=2", "meas tran tb when v(fbq)=0 rise=6",
                      "let f_osc = 4 * 12 / (tb - ta)", "print f_osc", ".endc", ".end", ""])
    found, _ = ngspice.run(deck, tmp_path, name)
    return ngspice.need(found, "f_osc")[0]


def test_compiled_oscillator_follows_its_supply_pushing(tmp_path):
    """athalf_osc's pushing term: -200 MHz/V and a supply 0.09 V low give +18 MHz, +200 MHz/V
    -18 MHz (a swapped sign caught), at 1.8 V none."""
    assert _osc_frequency(tmp_path, 1.8, -2e8, "nominal") == pytest.approx(2.40e9, rel=2e-5)
    assert _osc_frequency(tmp_path, 1.71, -2e8, "low") - 2.40e9 == pytest.approx(18e6, rel=0.01)
    assert _osc_frequency(tmp_path, 1.71, 2e8, "low_plus") - 2.40e9 == pytest.approx(-18e6, rel=0.01)


def test_model_params_pass_the_pushing():
    import re
    text = behaviour.model_params(measured_model(vdd=1.71))
    defined = dict(re.findall(r"(m_\w+)=([-+0-9.eE]+)", text))
    assert float(defined["m_kpush"]) == pytest.approx(-168e6)
    assert float(defined["m_vsup0"]) == pytest.approx(1.71)


@pytest.mark.parametrize("key", ["icp_dn_max_v", "vco_push_hz_per_v"])
def test_model_params_need_the_dn_currents_high_edge_and_the_pushing(key):
    m = measured_model()
    del m[key]
    with pytest.raises(behaviour.BehaviourError, match=key):
        behaviour.model_params(m)
    with pytest.raises(behaviour.BehaviourError, match=key):
        behaviour.model_params(measured_model(**{key: float("nan")}))


def test_band_coefficients_fail_on_a_garbled_table():
    with pytest.raises(behaviour.BehaviourError):
        behaviour.band_coefficients(measured_model(band_f_hz=[[2.4e9] * 3] * 15))
    with pytest.raises(behaviour.BehaviourError):
        behaviour.band_coefficients(measured_model(band_lock=16))


def model_names():
    """Every m_* name that models/athalf_model.spice uses."""
    import re
    return set(re.findall(r"\{(m_\w+)\}", (corners.ROOT / "models/athalf_model.spice").read_text())) | \
        set(re.findall(r"[{*(+-](m_\w+)", (corners.ROOT / "models/athalf_model.spice").read_text()))


def test_model_params_define_every_name_the_model_uses():
    import re
    text = behaviour.model_params(measured_model())
    defined = dict(re.findall(r"(m_\w+)=([-+0-9.eE]+)", text))
    missing = model_names() - set(defined)
    assert not missing, missing
    assert float(defined["m_icp"]) == pytest.approx(114e-6)
    assert float(defined["m_tdiv"]) == pytest.approx(266e-12 - 1e-12 - 0.05e-12)
    assert float(defined["m_tbias"]) + float(defined["m_tben"]) == pytest.approx(0.54e-6)
    assert float(defined["m_vth"]) == pytest.approx(0.9)
    assert float(defined["m_fb8"]) == pytest.approx(185e6)      # v_lock at the middle point


def test_model_params_take_overrides_and_refuse_unknown_ones():
    import re
    text = behaviour.model_params(measured_model(), m_count=5, m_phase0=0.25)
    # the divider's initial count 5: fb rises first on crossing number 7, at the phase 8
    assert re.search(r"m_pfb=8\b", text) and re.search(r"m_phase0=0.25\b", text)
    assert "m_count" not in text
    with pytest.raises(behaviour.BehaviourError, match="no model parameter"):
        behaviour.model_params(measured_model(), m_nonsense=1)


@pytest.mark.parametrize("count, pfb", [(0, 1), (1, 12), (11, 2), (6, 7)])
def test_model_params_put_fb_on_the_crossing_that_the_count_gives(count, pfb):
    """first_edge's count m_count: fb rises on the oscillator's rising crossing number
    (12 - count) mod 12, which athalf_osc's phase reaches at that number plus one."""
    import re
    text = behaviour.model_params(measured_model(), m_count=count)
    assert float(re.search(r"m_pfb=([-+0-9.eE]+)", text)[1]) == pfb


@pytest.mark.parametrize("count", [12, -1, float("nan")])
def test_model_params_refuse_a_count_outside_the_divider(count):
    with pytest.raises((behaviour.BehaviourError, ValueError)):
        behaviour.model_params(measured_model(), m_count=count)


@pytest.mark.parametrize("change", [{"icp_gain_a": float("nan")}, {"park_v": "high"},
                                    {"dcc_c_f": None}])
def test_model_params_fail_on_a_garbled_figure(change):
    with pytest.raises(behaviour.BehaviourError):
        behaviour.model_params(measured_model(**change))


@pytest.mark.parametrize("name", ["fb_delay_s", "tau_lag_s", "tau_lead_s"])
def test_model_params_fail_on_a_missing_figure(name):
    m = measured_model()
    del m[name]
    with pytest.raises(behaviour.BehaviourError, match=name):
        behaviour.model_params(m)


@pytest.mark.parametrize("lag", [200e-12, -150e-12, 0.0])
def test_first_edge_puts_fb_lag_after_the_reference(lag):
    f0, delay, t_ref = 2.4e9, 266e-12, 0.5025e-9 + max(0, -lag)
    count, phase0 = behaviour.first_edge(f0, delay, t_ref, lag)
    m = (N - count) % N
    assert 0 <= phase0 < 1 or phase0 == pytest.approx(1.0)
    assert (m + 1 - phase0) / f0 + delay == pytest.approx(t_ref + lag, abs=1e-16)


def test_first_edge_out_of_reach():
    with pytest.raises(behaviour.BehaviourError):
        behaviour.first_edge(2.4e9, 266e-12, 0.5e-9, 10e-9)


EVENTS = """
**** Results Data ****

Time or Step
xm.dfb


0.000000000000000e+00    0s
7.025621508903226e-10    1s
3.202935401498433e-09    0s
5.703345485870996e-09    1s
8.200832758686135e-09    0s
"""


def test_event_edges_of_a_known_file(tmp_path):
    path = write(tmp_path / "ev.txt", EVENTS)
    assert behaviour.event_edges(path) == pytest.approx([7.025621508903226e-10, 5.703345485870996e-09])
    assert behaviour.event_edges(path, "0") == pytest.approx([3.202935401498433e-09, 8.200832758686135e-09])


@pytest.mark.parametrize("text", [EVENTS.replace("5.703345485870996e-09    1s", "1.0e-10    1s"),
                                  EVENTS.replace("1s", "0s"), ""])
def test_event_edges_fail_on_a_garbled_file(tmp_path, text):
    path = write(tmp_path / "ev.txt", text)
    with pytest.raises(waves.WaveError):
        behaviour.event_edges(path)


def test_event_edges_fail_without_the_file(tmp_path):
    with pytest.raises(behaviour.BehaviourError):
        behaviour.event_edges(tmp_path / "none.txt")


def test_analyse_edges_is_analyse_on_the_waveforms_edges(fast_loop):
    args, _ = lock()
    t, ref, fb, vctrl, vdd, trel, t_step, loop = args
    whole, _ = behaviour.analyse(*args)
    edges, _ = behaviour.analyse_edges(waves.crossings(t, ref, vdd / 2, "rise"),
                                       waves.crossings(t, fb, vdd / 2, "rise"), t, vctrl, trel,
                                       t_step, loop)
    assert edges == pytest.approx(whole)


def test_analyse_edges_fails_on_garbled_fb_edges(fast_loop):
    args, _ = lock()
    t, ref, fb, vctrl, vdd, trel, t_step, loop = args
    t_ref = waves.crossings(t, ref, vdd / 2, "rise")
    t_fb = waves.crossings(t, fb, vdd / 2, "rise")
    with pytest.raises(waves.WaveError):
        behaviour.analyse_edges(t_ref, t_fb[::-1], t, vctrl, trel, t_step, loop)
    with pytest.raises(behaviour.BehaviourError):
        behaviour.analyse_edges(t_ref, t_fb, t, vctrl, t_step, trel, loop)


def test_reference_edge_length():
    line, starts = behaviour.reference(0.5e-9, 5e-9, 5e-9, 1.0, 20e-9, 1.8, edge=5e-12)
    t, v = pwl(line)
    rises = waves.crossings(t[1:], v[1:], 0.9, "rise")
    assert rises == pytest.approx(starts + 2.5e-12, abs=1e-16)


def test_analyse_edges_with_the_exact_final_frequency(fast_loop):
    """Normalised to N (F_REF + DF), the known step gives the same figures as with the
    measured final frequency (the synthetic loop has settled)."""
    args, _ = lock()
    t, ref, fb, vctrl, vdd, trel, t_step, loop = args
    t_ref = waves.crossings(t, ref, vdd / 2, "rise")
    t_fb = waves.crossings(t, fb, vdd / 2, "rise")
    measured, _ = behaviour.analyse_edges(t_ref, t_fb, t, vctrl, trel, t_step, loop)
    exact, _ = behaviour.analyse_edges(t_ref, t_fb, t, vctrl, trel, t_step, loop,
                                       f_final=N * (F_REF + DF))
    assert exact["step_misfit_pct"] == pytest.approx(measured["step_misfit_pct"], abs=0.2)
    assert exact["f_step_ghz"] == pytest.approx(N * (F_REF + DF) / 1e9, rel=1e-12)
    # a final frequency twice as far off halves the response: it never reaches 90 %
    with pytest.raises(waves.WaveError, match="never reaches 0.9"):
        behaviour.analyse_edges(t_ref, t_fb, t, vctrl, trel, t_step, loop,
                                f_final=N * (F_REF + 2 * DF))


# ---------------------------------------------------------------- rusage

RUSAGE_LOG = """No. of Data Rows : 5
Total analysis time (seconds) = 12.5
Transient timepoints = 1020
Transient iterations = 2038
Transient iterations for the last time point = 3
Total analysis time (seconds) = 30.25
Transient timepoints = 3021
Transient iterations = 6040
Note: Simulation executed from .control section
"""


def test_rusage_reads_the_last_of_each_figure():
    assert behaviour.rusage(RUSAGE_LOG) == {"cpu_s": 30.25, "time_points": 3021.0,
                                            "newton_iterations": 6040.0}
    # iterations and time points are not swapped
    one = "Total analysis time (seconds) = 1\nTransient timepoints = 10\nTransient iterations = 25\n"
    got = behaviour.rusage(one)
    assert got["time_points"] == 10 and got["newton_iterations"] == 25


@pytest.mark.parametrize("log", [
    "Total analysis time (seconds) = 1\nTransient timepoints = 10\n",          # no iterations
    "Total analysis time (seconds) = x\nTransient timepoints = 10\nTransient iterations = 25\n",
    "Total analysis time (seconds) = -1\nTransient timepoints = 10\nTransient iterations = 25\n",
    "",
])
def test_rusage_fails_on_a_missing_or_garbled_line(log):
    with pytest.raises(behaviour.BehaviourError):
        behaviour.rusage(log)



def test_pwl_pulses_vertices_land_on_the_femtosecond_grid():
    # starts summed period by period, as the references' are: 4080 x 2.5 ns carries a
    # rounding error of about 3e-19 s, which the vertex must not keep
    starts, t = [], 0.0
    for _ in range(2041):
        starts.append(t)
        t += 5e-9
    assert starts[2040] != 1.02e-05
    text = behaviour.pwl_pulses("vref r 0", starts, [5e-9] * len(starts), 1.8, 5e-12)
    assert " 1.02e-05 0" in text and " 1.0200005e-05 1.8" in text
    assert "1.02000000000" not in text
    # a vertex between grid points goes to the nearer one, not always down
    assert behaviour.on_grid(1.0000006e-9) == "1.000001e-09"
    assert behaviour.on_grid(1.0000004e-9) == "1e-09"


def test_with_supply_droop_gives_the_model_deck_a_supply_step():
    text = "* deck\n.param vdd=1.8\n" + behaviour.SUPPLY_LINE + "\nvground vss 0 0\n.end"
    out = behaviour.with_supply_droop(text, 1.8, 1.71, 800e-9, 10e-9)
    assert "vsupply vdd 0 pwl(0 1.8 8e-07 1.8 8.1e-07 1.71)" in out.split("\n")
    assert behaviour.SUPPLY_LINE not in out
    # no such line, or two: refused; a rise or a ramp of zero is no droop
    with pytest.raises(behaviour.BehaviourError):
        behaviour.with_supply_droop("* deck\nvsupply vdd 0 1.8\n.end", 1.8, 1.71, 1e-7)
    with pytest.raises(behaviour.BehaviourError):
        behaviour.with_supply_droop(text + "\n" + behaviour.SUPPLY_LINE, 1.8, 1.71, 1e-7)
    for args in ((1.71, 1.8, 1e-7), (1.8, 1.71, 1e-7, 0.0), (1.8, float("nan"), 1e-7), (1.8, 1.71, -1e-9)):
        with pytest.raises(behaviour.BehaviourError):
            behaviour.supply_droop_line(*args)
    # the logic bench's model deck carries the same supply line (athalf/logicbench.py deck)
    assert f'"{behaviour.SUPPLY_LINE}"' in (corners.ROOT / "athalf" / "logicbench.py").read_text()


def test_compiled_park_lags_hold_rise_and_stops_at_its_fall(tmp_path):
    """The compiled athalf_pump's park into a source holding vctrl at 0.40 V: hold rises at
    2 ns, so the park's current builds up as 1 - exp(-t / tpark) towards ipark tanh(gpark
    (vpark - v) / ipark) (blockparams.park_model's drive); hold falls at 40 ns and the
    current stops with it, not tpark later."""
    import math
    assert behaviour.OSDI.is_file(), "build/models/vco.osdi is missing: run make models"
    ipark, gpark, vpark, tpark = 35e-6, 0.47e-3, 0.854, 8e-9
    card = (f".model m_pump athalf_pump icp=100u ipark={ipark} gpark={gpark} vpark={vpark} "
            f"tpark={tpark}")
    deck = "\n".join(["* the model's park alone", card, "vsup vdd 0 dc 1.8", "vc vc 0 dc 0.40",
                      "vm vc vctrl dc 0", "vup up 0 dc 0", "vdn dn 0 dc 0", "vben ben 0 dc 1",
                      "vcode code 0 dc 4", "vhold hold 0 pwl(0 0 2n 0 2.001n 1 40n 1 40.001n 0)",
                      "Npump vctrl 0 up dn ben code hold vdd 0 m_pump", ".control",
                      f"pre_osdi {behaviour.OSDI}", "tran 0.05n 60n 0 0.05n",
                      "wrdata park.dat i(vm)", ".endc", ".end", ""])
    ngspice.run(deck, tmp_path, "park")
    t, (i,) = ngspice.read_wrdata(tmp_path / "park.dat", 1)
    full = ipark * math.tanh(gpark * (vpark - 0.40) / ipark)
    at = lambda x: float(np.interp(x, t, -i))            # the park's current into vctrl
    assert abs(at(1.5e-9)) < 1e-9                          # hold low: no park
    for x in (2e-9 + tpark / 2, 2e-9 + tpark, 2e-9 + 3 * tpark):
        assert at(x) == pytest.approx(full * (1 - math.exp(-(x - 2.001e-9) / tpark)), rel=0.02)
    assert at(39.9e-9) == pytest.approx(full * (1 - math.exp(-38e-9 / tpark)), rel=0.02)
    assert abs(at(40.2e-9)) < 0.01 * full and abs(at(50e-9)) < 1e-9   # stopped with hold's fall
