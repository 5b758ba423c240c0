"""Tests of athalf/blockparams.py's measurements on signals with known answers."""
import re
import math
from pathlib import Path

import numpy as np
import pytest

from athalf import blockparams as bp

V3 = (0.40, 0.85, 1.30)


# ---- lock_point (quadratic: tests/test_fits.py)

def table(slope=170e6, step=40e6, top=2.72e9):
    """16 bands, linear in vctrl, each `step` below the one before (at 0.85 V)."""
    return np.array([[top - c * step + slope * (v - 0.85) for v in V3] for c in range(16)])


def test_lock_point_picks_the_band_nearest_at_the_park_voltage():
    f = table()
    band, v = bp.lock_point(V3, f, 0.85)
    # 2.72 - 8 x 0.04 = 2.40 GHz exactly: band 8, at 0.85 V
    assert band == 8
    assert v == pytest.approx(0.85, abs=1e-9)
    # parked at 0.95 V, band 8 sits at 2.417 GHz and band 9 at 2.377 GHz: 8 is still nearest
    band, v = bp.lock_point(V3, f, 0.95)
    assert band == 8 and v == pytest.approx(0.85, abs=1e-9)
    # parked at 1.05 V: band 9 (2.394 GHz) is nearer than band 8 (2.434 GHz)
    band, v = bp.lock_point(V3, f, 1.05)
    assert band == 9
    assert v == pytest.approx(0.85 + 40e6 / 170e6, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_lock_point_either_order_of_the_table(order):
    """The band is the index of the nearest row, whichever way the table runs."""
    f = table()[::order]
    band, _ = bp.lock_point(V3, f, 1.05)
    assert band == (9 if order == 1 else 15 - 9)


def test_lock_point_takes_the_root_nearest_the_park_voltage():
    # a parabola with its top above 2.40 GHz: roots at 0.55 and 1.15 V
    x = np.array(V3) - 0.85
    row = 2.409e9 - 0.1e9 * x * x
    f = np.vstack([row] + [row - 1e9] * 15)
    _, v = bp.lock_point(V3, f, 1.0)
    assert v == pytest.approx(1.15, abs=1e-6)
    _, v = bp.lock_point(V3, f, 0.7)
    assert v == pytest.approx(0.55, abs=1e-6)


def test_lock_point_fails_without_a_crossing_or_with_a_garbled_table():
    x = np.array(V3) - 0.85
    flat = np.vstack([2.5e9 + 0.1e9 * x * x] * 16)      # never down to 2.40 GHz
    with pytest.raises(bp.BlockParamError):
        bp.lock_point(V3, flat, 0.85)
    with pytest.raises(bp.BlockParamError):
        bp.lock_point(V3, table()[:, :2], 0.85)


# ---- cycle means and the step figures

def test_cycle_means_of_a_sine_are_its_offset():
    t = np.linspace(0, 10e-9, 20001)
    y = 0.3 + 0.2 * np.sin(2 * np.pi * 1e9 * t)
    edges = np.arange(1, 10) * 1e-9
    mid, mean = bp.cycle_means(t, y, edges)
    assert mid == pytest.approx(edges[:-1] + 0.5e-9)
    assert mean == pytest.approx(0.3, abs=1e-6)


def test_cycle_means_fail_on_edges_outside_or_falling():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(bp.BlockParamError):
        bp.cycle_means(t, t, [0.5e-9, 2e-9])
    with pytest.raises(bp.BlockParamError):
        bp.cycle_means(t, t, [0.6e-9, 0.5e-9])


def oscillator(kvco=180e6, c_pins=0.9e-12, t_step=10e-9, dv=0.05, tau=1.3e-9):
    """A run like vco_lock: vctrl steps by dv (first order, tau) at t_step; the oscillator
    follows f = 2.4 GHz + kvco (v - v0); the pins take C dv/dt plus a ripple at 2f."""
    t = np.arange(0, 18e-9, 2e-12)
    v0 = 0.85
    v = v0 + np.where(t > t_step, dv * (1 - np.exp(-(t - t_step) / tau)), 0.0)
    f = 2.4e9 + kvco * (v - v0)
    phase = np.concatenate([[0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    vp = 1.0 + 0.6 * np.sin(2 * np.pi * phase)
    vn = 1.0 - 0.6 * np.sin(2 * np.pi * phase)
    i = c_pins * np.gradient(v, t) + 2e-3 * np.sin(4 * np.pi * phase)
    v_rip = v + 0.1 * np.sin(4 * np.pi * phase)
    return t, vp, vn, v_rip, i


@pytest.mark.parametrize("kvco, c_pins", [(180e6, 0.9e-12), (90e6, 1.8e-12)])
def test_step_figures_recover_kvco_and_capacitance(kvco, c_pins):
    t, vp, vn, v, i = oscillator(kvco, c_pins)
    k, c = bp.step_figures(t, vp, vn, v, i, 10e-9)
    assert k == pytest.approx(kvco, rel=0.01)
    assert c == pytest.approx(c_pins, rel=0.02)


def test_step_figures_read_a_falling_step_with_the_same_signs():
    t, vp, vn, v, i = oscillator(dv=-0.05)
    k, c = bp.step_figures(t, vp, vn, v, i, 10e-9)
    assert k == pytest.approx(180e6, rel=0.01)
    assert c == pytest.approx(0.9e-12, rel=0.02)


def test_step_figures_fail_without_a_step_or_an_oscillation():
    t, vp, vn, v, i = oscillator(dv=0.0)
    with pytest.raises(bp.BlockParamError):
        bp.step_figures(t, vp, vn, v, i, 10e-9)
    with pytest.raises(bp.BlockParamError):
        bp.step_figures(t, np.ones_like(t), np.zeros_like(t), v, i, 10e-9)
    vp[5] = np.nan
    with pytest.raises(bp.BlockParamError):
        bp.step_figures(t, vp, vn, v, i, 10e-9)


# ---- pump gain, settling, park

def test_gain_near_zero_is_the_slope():
    x = np.array([-10e-12, 0.0, 10e-12])
    assert bp.gain_near_zero(x, 114e-6 * x - 0.8e-15) == pytest.approx(114e-6, rel=1e-9)
    with pytest.raises(bp.BlockParamError):
        bp.gain_near_zero([0.0, 0.0], [1e-15, 2e-15])
    with pytest.raises(bp.BlockParamError):
        bp.gain_near_zero([0.0, 1e-12], [1e-15, float("nan")])


@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    """From 0.1 (or 1.9) times its final value, rising (or falling) with tau from start:
    within 5 % after tau ln(0.9 / 0.05)."""
    t = np.linspace(0, 10e-6, 20001)
    start, tau = 3e-6, 0.2e-6
    y = 20e-6 * (1 - sign * 0.9 * np.exp(-np.clip(t - start, 0, None) / tau))
    assert bp.settle_time(t, y, start) == pytest.approx(tau * math.log(18), rel=0.01)


def test_settle_time_fails_when_still_moving_or_without_a_band():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(bp.BlockParamError):
        bp.settle_time(t, np.where(t > 0.95e-6, 1.0, 0.0) + 1.0, 0.0)
    with pytest.raises(bp.BlockParamError):
        bp.settle_time(t, np.zeros_like(t), 0.0)


def test_park_model_lags_the_drive_by_tau():
    # C1 and R so large that the filter takes no current: C2 dv/dt = h g (vpark - v) with
    # h = 1 - exp(-t/tau) (imax far above the current), so
    # ln((vpark - v)/(vpark - v0)) = -(g/C2) (t - tau (1 - exp(-t/tau)))
    c2, g, tau, vpark = 0.5e-12, 0.4e-3, 10e-9, 0.85
    t = np.linspace(0, 20e-9, 401)
    v = bp.park_model(t, 0.40, 0.40, 1e15, 1.0, c2, vpark, 1.0, g, tau)
    want = vpark - 0.45 * np.exp(-(g / c2) * (t - tau * (1 - np.exp(-t / tau))))
    assert np.max(np.abs(v - want)) < 1e-4
    # from above, the drive pulls vctrl down
    down = bp.park_model(t, 1.30, 1.30, 1e15, 1.0, c2, vpark, 1.0, g, tau)
    assert np.max(np.abs(down - (2 * vpark - want))) < 1e-4
    with pytest.raises(bp.BlockParamError):
        bp.park_model(t, 0.40, 0.40, 1e15, 1.0, c2, vpark, 1.0, g, 0.0)


@pytest.mark.parametrize("tau", [12e-9, 3e-9])
def test_fit_park_recovers_the_lagged_model_it_was_made_with(tau):
    r, c1, c2 = 11.3e3, 19e-12, 0.57e-12
    t = np.linspace(0, 1.5e-6, 3001)
    v = bp.park_model(t, 0.40, 0.40, r, c1, c2, 0.854, 35e-6, 0.47e-3, tau)
    vpark, imax, g, tau_fit, rms = bp.fit_park(t, v, 0.40, r, c1, c2)
    assert vpark == pytest.approx(v[-1])
    assert imax == pytest.approx(35e-6, rel=0.03)
    assert g == pytest.approx(0.47e-3, rel=0.03)
    assert tau_fit == pytest.approx(tau, rel=0.03)
    assert rms < 0.5e-3


def test_fit_park_fits_a_lag_far_shorter_than_the_buffers_own_time():
    # C2 / g = 1.2 ns against tau = 0.05 ns: the lag hardly shows, the fit still passes
    r, c1, c2 = 11.3e3, 19e-12, 0.57e-12
    t = np.linspace(0, 1.5e-6, 3001)
    v = bp.park_model(t, 0.40, 0.40, r, c1, c2, 0.854, 35e-6, 0.47e-3, 0.05e-9)
    _, imax, g, tau, rms = bp.fit_park(t, v, 0.40, r, c1, c2)
    assert imax == pytest.approx(35e-6, rel=0.03)
    assert g == pytest.approx(0.47e-3, rel=0.03)
    assert tau < 0.3e-9
    assert rms < 0.5e-3


def test_fit_park_fails_on_a_park_that_does_not_move():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(bp.BlockParamError):
        bp.fit_park(t, np.full_like(t, 0.85), 0.85, 1e4, 2e-11, 1e-12)


def test_fit_park_fails_on_garbled_input():
    r, c1, c2 = 11.3e3, 19e-12, 0.57e-12
    t = np.linspace(0, 1.5e-6, 3001)
    v = bp.park_model(t, 0.40, 0.40, r, c1, c2, 0.854, 35e-6, 0.47e-3, 10e-9)
    bad = v.copy()
    bad[100] = np.nan
    for args in [(t, bad, 0.40, r, c1, c2), (t, v, np.nan, r, c1, c2),
                 (t, v, 0.40, r, c1, -c2), (t[::-1], v, 0.40, r, c1, c2),
                 (t, v[:-1], 0.40, r, c1, c2)]:
        with pytest.raises(bp.BlockParamError):
            bp.fit_park(*args)


@pytest.mark.filterwarnings("ignore:lsoda")
def test_fit_park_fails_on_a_transient_the_model_cannot_follow():
    # vctrl ringing around its park: no R-C1-C2 park follows it within PARK_FIT
    t = np.linspace(0, 1.5e-6, 3001)
    v = 0.85 - 0.45 * np.exp(-t / 0.3e-6) * np.cos(2 * np.pi * t / 0.2e-6)
    with pytest.raises(bp.BlockParamError, match="misses"):
        bp.fit_park(t, v, 0.40, 11.3e3, 19e-12, 0.57e-12)


# ---- the pump's compliance

def _pump_currents(v):
    """Up: 96 uA, falling as (v - 1.40)^2 above 1.40 V, so that it is 86.4 uA (10 % down)
    at 1.40 + sqrt(9.6e-6 / 4e-4) = 1.5549 V; dn: 96 uA, falling linearly below 0.10 V to 0
    at 0 V, so 86.4 uA at 0.09 V."""
    v = np.asarray(v, dtype=float)
    up = 96e-6 - 4e-4 * np.clip(v - 1.40, 0, None) ** 2
    dn = 96e-6 * np.clip(v / 0.10, None, 1.0)
    return up, dn


def test_compliance_of_known_currents_on_each_side():
    v = bp.compliance_points(1.8)
    up, dn = _pump_currents(v)
    assert bp.compliance(v, up, "up") == pytest.approx(1.40 + math.sqrt(9.6e-6 / 4e-4), abs=2e-3)
    assert bp.compliance(v, dn, "dn") == pytest.approx(0.09, abs=1e-6)
    # a 1 mV sweep: the same points, closer
    fine = np.linspace(0, 1.8, 1801)
    up, dn = _pump_currents(fine)
    assert bp.compliance(fine, up, "up") == pytest.approx(1.5549, abs=1e-4)
    assert bp.compliance(fine, dn, "dn") == pytest.approx(0.09, abs=1e-6)
    # half the drop: nearer 0.85 V on both sides
    assert bp.compliance(fine, dn, "dn", drop=0.05) == pytest.approx(0.095, abs=1e-6)


def test_compliance_swapped_sides_fail():
    """The up current does not fall going down from 0.85 V, nor the dn current going up:
    asked on the wrong side, each raises rather than giving the other side's edge."""
    v = np.linspace(0, 1.8, 181)
    up, dn = _pump_currents(v)
    with pytest.raises(bp.BlockParamError, match="does not fall"):
        bp.compliance(v, up, "dn")
    with pytest.raises(bp.BlockParamError, match="does not fall"):
        bp.compliance(v, dn, "up")
    # a current that falls on both sides: each side its own edge
    both = np.minimum(up, dn)
    assert bp.compliance(v, both, "up") > 1.5 and bp.compliance(v, both, "dn") < 0.1


@pytest.mark.parametrize("v, i, side", [
    (np.linspace(0, 1.8, 181)[::-1], np.full(181, 96e-6), "dn"),        # vctrl falling
    (np.linspace(0, 1.8, 181), -np.full(181, 96e-6), "up"),             # current of the other sign
    (np.linspace(0, 0.80, 81), np.full(81, 96e-6), "dn"),               # 0.85 V not in the sweep
    (np.linspace(0, 1.8, 181), np.full(180, 96e-6), "up"),              # unequal lengths
    (np.linspace(0, 1.8, 181), np.where(np.arange(181) == 5, np.nan, 96e-6), "dn"),   # a NaN
    (np.linspace(0, 1.8, 181), np.full(181, 96e-6), "both"),            # no such side
])
def test_compliance_fails_on_garbled_sweeps(v, i, side):
    with pytest.raises(bp.BlockParamError):
        bp.compliance(v, i, side)


def test_fade_is_the_model_pumps_step_on_each_side():
    a = math.atanh(0.8)
    assert bp.fade(1.40, 1.40, 0.03, "up") == pytest.approx(0.9, abs=1e-12)
    assert bp.fade(1.40 + a * 0.03, 1.40, 0.03, "up") == pytest.approx(0.5, abs=1e-12)
    assert bp.fade(0.10, 0.10, 0.02, "dn") == pytest.approx(0.9, abs=1e-12)
    assert bp.fade(0.10 - 2 * a * 0.02, 0.10, 0.02, "dn") == pytest.approx(0.1, abs=1e-12)
    assert bp.fade(0.85, 1.40, 0.03, "up") > 0.9999 and bp.fade(0.85, 0.10, 0.02, "dn") > 0.9999
    with pytest.raises(bp.BlockParamError):
        bp.fade(0.85, 1.40, 0.03, "down")


@pytest.mark.parametrize("side, edge, width", [("up", 1.40, 0.03), ("up", 1.55, 0.127),
                                               ("dn", 0.06, 0.02), ("dn", 0.09, 0.041)])
def test_fade_width_of_known_steps(side, edge, width):
    v = bp.compliance_points(1.8)
    i = 96e-6 * bp.fade(v, edge, width, side)
    assert bp.fade_width(v, i, side, edge) == pytest.approx(width, rel=1e-3)
    # half and twice the width: each found as itself
    for w in (width / 2, 2 * width):
        assert bp.fade_width(v, 96e-6 * bp.fade(v, edge, w, side), side, edge) == pytest.approx(w, rel=1e-3)


def test_fade_width_reads_only_its_own_side():
    # the dn current of the transistor pump's shape: a low edge at 0.06 V (20 mV wide) and a
    # high one at 1.35 V (40 mV wide): each side's fit gives its own width
    v = bp.compliance_points(1.8)
    i = 96e-6 * bp.fade(v, 0.06, 0.02, "dn") * bp.fade(v, 1.35, 0.04, "up")
    assert bp.fade_width(v, i, "dn", 0.06) == pytest.approx(0.02, rel=1e-3)
    assert bp.fade_width(v, i, "up", 1.35) == pytest.approx(0.04, rel=1e-3)


@pytest.mark.parametrize("v, i, side, edge", [
    (np.linspace(0, 1.8, 181), np.full(181, 96e-6), "up", 1.40),           # no step: a bound
    (np.linspace(0, 1.8, 181), 96e-6 * bp.fade(np.linspace(0, 1.8, 181), 1.40, 0.03, "up"),
     "dn", 1.40),                                                            # edge on the other side
    (np.linspace(0, 1.8, 181), 96e-6 * bp.fade(np.linspace(0, 1.8, 181), 1.40, 0.03, "up"),
     "up", float("nan")),                                                    # no edge
    (np.linspace(0, 1.8, 181)[::-1], np.full(181, 96e-6), "up", 1.40),     # vctrl falling
    (np.linspace(0, 1.8, 181), -np.full(181, 96e-6), "up", 1.40),          # the other sign
    (np.linspace(0, 1.8, 181), np.full(180, 96e-6), "up", 1.40),           # unequal lengths
    (np.linspace(0, 1.8, 181), np.full(181, 96e-6), "both", 1.40),         # no such side
])
def test_fade_width_fails_on_garbled_sweeps(v, i, side, edge):
    with pytest.raises(bp.BlockParamError):
        bp.fade_width(v, i, side, edge)


def test_compliance_points_span_the_supply_finely_at_the_edges():
    for vdd in (1.71, 1.8, 1.89):
        v = bp.compliance_points(vdd)
        assert v[0] == 0.0 and v[-1] == pytest.approx(vdd) and 0.85 in v
        assert np.all(np.diff(v) > 0)
        assert np.max(np.diff(v[v <= 0.20])) <= 0.0100001
        assert np.max(np.diff(v[v >= 1.30])) <= 0.0250001


def test_slope_of_a_line_with_ripple():
    t = np.linspace(0, 5e-9, 5001)
    y = 3e6 * t + 1e-3 * np.sin(2 * np.pi * 2.4e9 * t)
    assert bp.slope(t, y, 1.5e-9, 5e-9) == pytest.approx(3e6, rel=0.01)
    with pytest.raises(bp.BlockParamError):
        bp.slope(t, y, 6e-9, 7e-9)


# ---- the corrector's loop

def test_dcc_loop_of_known_gains():
    g, c, d0, k = 40e-6, 0.6e-12, 0.49, -3.4     # detector up with duty, trim pair down
    s = lambda d: g / c * (d - d0)
    fig = bp.dcc_loop((0.45, 0.55), (s(0.45), s(0.55)), s(0.55) + 2e-6 / c, 2e-6, 0.01,
                      0.376 - k * 0.01, 0.376 + k * 0.01, 0.376)
    assert fig["dcc_gdet_a"] == pytest.approx(g)
    assert fig["dcc_c_f"] == pytest.approx(c)
    assert fig["dcc_d0"] == pytest.approx(d0)
    assert fig["dcc_k_per_v"] == pytest.approx(3.4)
    assert fig["dcc_tau_s"] == pytest.approx(c / (g * 3.4))
    assert fig["dcc_negative"] == 1
    assert fig["dcc_draw"] == 0.376


def test_dcc_loop_flags_positive_feedback_either_way():
    g, c, d0 = 40e-6, 0.6e-12, 0.49
    for sg, k in ((1, 3.4), (-1, -3.4)):
        s = lambda d: sg * g / c * (d - d0)
        fig = bp.dcc_loop((0.45, 0.55), (s(0.45), s(0.55)), s(0.55) + 2e-6 / c, 2e-6, 0.01,
                          0.4 - k * 0.01, 0.4 + k * 0.01, 0.4)
        assert fig["dcc_negative"] == 0


def test_dcc_loop_fails_on_garbled_runs():
    with pytest.raises(bp.BlockParamError):      # one duty twice
        bp.dcc_loop((0.5, 0.5), (1.0, 2.0), 3.0, 2e-6, 0.01, 0.3, 0.4, 0.35)
    with pytest.raises(bp.BlockParamError):      # the test current moved x the wrong way
        bp.dcc_loop((0.45, 0.55), (-1e6, 1e6), 0.5e6, 2e-6, 0.01, 0.3, 0.4, 0.35)
    with pytest.raises(bp.BlockParamError):      # no trim gain
        bp.dcc_loop((0.45, 0.55), (-1e6, 1e6), 4e6, 2e-6, 0.01, 0.35, 0.35, 0.35)


# ---- the measurement's own checks

def test_measure_refuses_unknown_parts_and_corners(tmp_path):
    with pytest.raises(bp.BlockParamError):
        bp.measure(tmp_path, "tt", parts={"vco", "nonsense"})
    with pytest.raises(bp.BlockParamError):
        bp.measure(tmp_path, "tt", parts=set())
    with pytest.raises(bp.BlockParamError):
        bp.measure(tmp_path, "hot_and_fast", parts={"bias"})


def test_measure_fails_on_a_netlist_without_the_cells(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias vdd vss en a b c d e f\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(bp.BlockParamError, match="no cell"):
        bp.measure(tmp_path, "tt", parts={"vco"})


def test_template_fails_on_a_mark_without_a_value_or_a_value_without_a_mark():
    with pytest.raises(bp.BlockParamError):
        bp._template("model_pump.sp", HEADER="", NETLIST="")
    marks = dict(HEADER="", NETLIST="", VDD=1.8, VCTRL=0.85, REF="0 0", FB="0 0", TSTOP=1e-9)
    text = bp._template("model_pump.sp", **marks)
    assert "@" not in text and "vc vc 0 0.85" in text
    with pytest.raises(bp.BlockParamError):
        bp._template("model_pump.sp", EXTRA=1, **marks)


def test_at_points_reads_the_quadratic_at_the_nominal_points():
    means = np.array([0.405, 0.853, 1.301])
    f = 2.4e9 + 180e6 * (means - 0.85) - 40e6 * (means - 0.85) ** 2
    x = np.array(V3) - 0.85
    assert bp.at_points(means, f) == pytest.approx(2.4e9 + 180e6 * x - 40e6 * x * x, rel=1e-12)
    with pytest.raises(bp.BlockParamError):
        bp.at_points(means[::-1], f)


def test_tuning_resistance_of_a_series_rc():
    f = np.logspace(np.log10(20e6), np.log10(200e6), 11)
    z = 2.5e3 + 1 / (2j * np.pi * f * 0.72e-12)
    assert bp.tuning_resistance(f, z) == pytest.approx(2.5e3)
    assert bp.tuning_resistance(f, 1 / (2j * np.pi * f * 0.72e-12)) == pytest.approx(0.0, abs=1e-6)


def test_tuning_resistance_fails_on_a_network_that_is_no_series_rc():
    f = np.logspace(np.log10(20e6), np.log10(200e6), 11)
    parallel = 1 / (1 / 2.5e3 + 2j * np.pi * f * 0.72e-12)      # R parallel C: Re falls with f
    with pytest.raises(bp.BlockParamError):
        bp.tuning_resistance(f, parallel)
    with pytest.raises(bp.BlockParamError):
        bp.tuning_resistance(f, 2.5e3 + 2j * np.pi * f * 1e-9)    # inductive


# ---- the decks' windows and steps

def _lines(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def _resistance(line, t):
    """The value of the vco deck's rset line at time T (s): a number, or its expression."""
    value = line.split(None, 3)[3]
    if not value.startswith("r = {"):
        return float(value)
    expr = value[len("r = {"):-1].replace("200p", "200e-12")
    return eval(expr, {"__builtins__": {}}, {"min": min, "max": max, "time": t})


def test_the_table_deck_takes_the_start_up_charge_through_r_start_then_holds_through_r_set():
    deck = bp._vco_deck([(7, 0.40), (15, 1.30)], "x", "", "", 1.8)
    (rset,) = _lines(deck, "rset ")
    assert _resistance(rset, 0.0) == pytest.approx(bp.R_START)
    assert _resistance(rset, bp.T_START) == pytest.approx(bp.R_START)
    assert _resistance(rset, bp.T_START + 100e-12) == pytest.approx(0.5 * (bp.R_START + bp.R_SET))
    assert _resistance(rset, bp.T_START + 200e-12) == pytest.approx(bp.R_SET)
    assert _resistance(rset, bp.VCO_T_FROM) == pytest.approx(bp.R_SET)
    # one transient a point, at the loop's step, written from the window's start
    tran = f"tran {bp.VCO_STEP:.3g} {bp.VCO_T_STOP:.4g} {bp.VCO_T_FROM:.4g} {bp.VCO_STEP:.3g}"
    assert _lines(deck, "tran ") == [tran, tran]
    # the window opens after the ramp to R_SET and holds six cycles or more at 2 GHz
    assert bp.T_START + 200e-12 < bp.VCO_T_FROM
    assert (bp.VCO_T_STOP - bp.VCO_T_FROM) * 2e9 >= 6


def test_the_oscillator_decks_operating_points_step_sources_not_gmin():
    # gmin stepping's iterates overflowed a varactor's cosh at ff_cold (an Error line that
    # voids the run): doc/failures/model-vco-op-cosh-overflow.md
    for deck in (bp._vco_deck([(7, 0.78)], "lock", "", "", 1.8, (bp.LOCK_T_STEP, bp.LOCK_DV)),
                 bp._vco_deck([(7, 0.40), (7, 1.30)], "bands", "", "", 1.8)):
        assert _lines(deck, ".option gminsteps") == [".option gminsteps=0"]
        assert deck.index(".option gminsteps=0") < deck.index(".control")


def test_the_step_deck_holds_vctrl_through_r_set_all_through_and_steps_it_once():
    deck = bp._vco_deck([(7, 0.78)], "lock", "", "", 1.8, (bp.LOCK_T_STEP, bp.LOCK_DV))
    (rset,) = _lines(deck, "rset ")
    for t in (0.0, bp.T_START, bp.LOCK_T_STEP, bp.LOCK_T_STOP):
        assert _resistance(rset, t) == pytest.approx(bp.R_SET)
    assert _lines(deck, "tran ") == [f"tran {bp.VCO_STEP:.3g} {bp.LOCK_T_STOP:.4g} 0 {bp.VCO_STEP:.3g}"]
    (pwl,) = _lines(deck, "alter @vset")
    assert pwl == (f"alter @vset[pwl] = [ 0 0.78 {bp.LOCK_T_STEP:.4g} 0.78 "
                   f"{bp.LOCK_T_STEP + 50e-12:.4g} {0.78 + bp.LOCK_DV} ]")
    # the window before the step opens where the frequency is flat within 0.2 MHz at tt
    # (doc/failures/model-vco-table-vctrl-drift.md: from 16 ns on)
    assert bp.LOCK_T_STEP - bp.LOCK_WINDOW >= 16e-9


def test_the_pump_deck_steps_by_its_truncation_error_and_the_detector_deck_at_most_5_ps():
    # a fixed 5 ps step moved icp_gain_a by 0.9 % at ff_cold; trtol=0.01 with steps up to
    # 50 ps stays within 0.1 % of a fixed 2 ps (blockparams' docstring); the detector's
    # figures moved 0.13 % at most
    pump = bp._template("model_pump.sp", HEADER="", NETLIST="", VDD=1.8, VCTRL=0.85, REF="0 0",
                        FB="0 0", TSTOP="4.5e-08")
    assert _lines(pump, "tran ") == ["tran 2p 4.5e-08 0 50p"]
    assert _lines(pump, ".option trtol") == [".option trtol=0.01"]
    det = bp._template("model_dcc.sp", HEADER="", NETLIST="", VDD=1.8, CLK1="0", CLK2="0",
                       CLK3="0", ITEST=2e-6, CGATE=31e-15, TSTOP="5e-09")
    assert _lines(det, "tran ") == ["tran 2p 5e-09 0 5p"]


def test_the_park_deck_keeps_one_part_and_leaves_the_others_out():
    on = {"up": ("xbu ", "xcu ", "vmu ", "vmib ", "ccw_ibu "),
          "dn": ("xbd ", "xcd ", "vmd ", "ccw_ibd "),
          "park": ("xbh ", "xch ", "xlfh ", "vhold ", "rbig ", ".ic ")}
    shared = ("vc ", "vtr0 ", "vtr1 ", "vtr2 ")
    for part in on:
        deck = bp.park_deck(part, "tran 2n 1.6e-06 0 2n" if part == "park" else "op", "", "", 1.8)
        for other, starts in on.items():
            for start in starts:
                if other == part:
                    assert len(_lines(deck, start)) == 1, (part, start)
                else:
                    assert not _lines(deck, start) and len(_lines(deck, "*" + start)) == 1, (part, start)
        for start in shared:
            assert len(_lines(deck, start if part != "park" else "*" + start)) == 1, (part, start)
        assert "@" not in deck
        assert bool(_lines(deck, "tran ")) == (part == "park")
    park = bp.park_deck("park", "", "", "", 1.8)
    assert _lines(park, "vhold ") == ["vhold holds 0 pwl(0 0 2e-08 0 2.01e-08 {vdd})"]
    assert _lines(bp.park_deck("dn", "", "", "", 1.8), "vtr2 ") == ["vtr2 t2n 0 {vdd}"]   # code 4
    with pytest.raises(bp.BlockParamError):
        bp.park_deck("pumps", "op", "", "", 1.8)


def test_the_pump_run_starts_its_edges_at_1_ns_and_ends_just_after_its_last_window(tmp_path, monkeypatch):
    decks = []

    class Stop(Exception):
        pass

    def run(deck, folder, name="run", strict=True):
        decks.append(deck)
        raise Stop
    monkeypatch.setattr(bp.ngspice, "run", run)
    with pytest.raises(Stop):
        bp.run_pump(tmp_path, "", "", 1.8, 0.85)
    (tran,) = _lines(decks[0], "tran ")
    # 8 reference cycles from 1 ns: the last edge at 36 ns, its window to 38.5 ns
    assert tran == "tran 2p 3.860000e-08 0 50p"
    (ref,) = _lines(decks[0], "vref ")
    times = [float(x) for x in ref.split("pwl(")[1].rstrip(")").split()[0::2]]
    assert times[:3] == pytest.approx([0.0, 0.975e-9, 1.025e-9])
    assert len(times) == 1 + 4 * 8



def _curve(code, v):
    # a band's frequency: 2.71 GHz - 40 MHz a code at 0.85 V (2.39 GHz at code 8), 200 MHz/V less 4 MHz/V a code, curved
    return 2.71e9 - 40e6 * code + (200e6 - 4e6 * code) * (v - 0.85) - 30e6 * (v - 0.85) ** 2


def test_reduced_table_measures_three_bands_and_scales_a_neighbour_for_the_rest():
    park = 0.86
    row = {c: (_curve(c, park + 0.002), park + 0.002) for c in range(16)}
    full = {c: [(_curve(c, v + 0.001), v + 0.001) for v in (0.40, park, 1.30)] for c in (6, 7, 8)}
    for c in (6, 7, 8):
        full[c][1] = row[c]
    table, f_park, stand_in = bp.reduced_table(park, row, full)
    assert table.shape == (16, 3)
    for c in (6, 7, 8):     # measured: the quadratic through its points, read at 0.40, 0.85, 1.30
        assert table[c] == pytest.approx([_curve(c, v) for v in bp.VCTRL_POINTS], rel=1e-9)
        assert f_park[c] == pytest.approx(_curve(c, park), rel=1e-9)
        assert stand_in[c] == -1
    assert stand_in[0] == 6 and stand_in[5] == 6 and stand_in[9] == 8 and stand_in[15] == 8
    # a stand-in passes through its own park point with its neighbour's shape
    ratio = row[12][0] / _curve(8, park + 0.002)
    assert table[12] == pytest.approx([ratio * _curve(8, v) for v in bp.VCTRL_POINTS], rel=1e-9)
    assert f_park[12] == pytest.approx(ratio * _curve(8, park), rel=1e-9)
    assert f_park[12] == pytest.approx(_curve(12, park), rel=2e-3)       # near its own
    # the logic's search on those frequencies ends on the band nearest 2.40 GHz
    from athalf import search
    assert search.search(f_park).code == search.nearest(f_park) == 8


def test_reduced_table_fails_on_a_missing_code_or_no_full_band():
    row = {c: (_curve(c, 0.85), 0.85) for c in range(15)}
    full = {7: [(_curve(7, v), v) for v in (0.40, 0.85, 1.30)]}
    with pytest.raises(bp.BlockParamError):
        bp.reduced_table(0.85, row, full)                   # code 15 missing
    row[15] = (_curve(15, 0.85), 0.85)
    with pytest.raises(bp.BlockParamError):
        bp.reduced_table(0.85, row, {})
    with pytest.raises(bp.BlockParamError):
        bp.reduced_table(0.85, row, {7: full[7][:2]})       # two points


def test_loop_bands_are_the_search_band_and_its_neighbours():
    assert bp.loop_bands(7) == [6, 7, 8]
    assert bp.loop_bands(0) == [0, 1]
    assert bp.loop_bands(15) == [14, 15]


def test_measure_refuses_an_unknown_table(tmp_path):
    with pytest.raises(bp.BlockParamError):
        bp.measure(tmp_path, "tt", parts={"bias"}, table="half")


def test_park_frequencies_and_lock_voltage_of_a_known_table():
    v = list(bp.VCTRL_POINTS)
    table = [[_curve(c, x) for x in v] for c in range(16)]
    assert bp.park_frequencies(v, table, 0.9) == pytest.approx([_curve(c, 0.9) for c in range(16)], rel=1e-9)
    band, v_lock = bp.lock_point(v, table, 0.85)
    assert band == 8 and _curve(8, v_lock) == pytest.approx(2.40e9, rel=1e-9)
    assert bp.lock_voltage(v, table[8], 0.85) == pytest.approx(v_lock)


# ---- the park-voltage row measured where a figure reads it (band_law, reduced_row)

def _lc(code, v, units=None):
    """An LC band: 1/f^2 linear in the tank's capacitance, 16 binary units over the bank
    (UNITS: each code's units, else the code), the varactors 300 fF a volt less from 0.85 V;
    2.40 GHz near code 7.8 at 0.85 V, 1.2 to 1.5 % a code."""
    units = code if units is None else units[code]
    c = 3.895e-12 + 127e-15 * units - 300e-15 * (v - 0.85) + 50e-15 * (v - 0.85) ** 2
    return 1 / (2 * math.pi * math.sqrt(0.9e-9 * c))


def _reduced(curve, park=0.86, dv=0.002):
    """The measurement's order on a known bank CURVE(code, v): the search with a function of
    the code, the bands it ends on fully, then reduced_row; returns its answer, the row's
    codes and the answer on the row with every code measured."""
    from athalf import search
    row = {}

    def at_park(code):
        assert code not in row                     # every code once
        row[code] = (curve(code, park + dv), park + dv)
        return row[code][0]

    pick = search.search(at_park).code
    for c in bp.loop_bands(pick):
        if c not in row:
            at_park(c)
    full = {c: [(curve(c, v + dv), v + dv) for v in (0.40, park, 1.30)] for c in bp.loop_bands(pick)}
    for c in full:
        full[c][1] = row[c]
    got = bp.reduced_row(park, row, at_park, full)
    whole = {c: (curve(c, park + dv), park + dv) for c in range(16)}
    _, f_all, _ = bp.reduced_table(park, whole, full)
    return got, sorted(row), f_all


def test_band_law_recovers_an_lc_bank_from_four_codes():
    row = {c: (_lc(c, 0.85), 0.85 + 1e-4 * c) for c in (4, 6, 7, 8)}
    law, misfit = bp.band_law(row)
    assert misfit < 1e-12
    for c in range(16):
        assert law[c][0] == pytest.approx(_lc(c, 0.85), rel=1e-9)
        assert law[c][1] == pytest.approx(0.85 + 1e-4 * c, abs=1e-12)
    assert law[6] == row[6]                         # the measured as measured
    row[7] = (row[7][0] * 1.001, row[7][1])         # one code 0.1 % off: a misfit of that order
    assert 2e-4 < bp.band_law(row)[1] < 1e-3


def test_band_law_fails_on_too_few_codes_or_garbled_ones():
    with pytest.raises(bp.BlockParamError):
        bp.band_law({6: (2.4e9, 0.85), 7: (2.37e9, 0.85)})
    with pytest.raises(bp.BlockParamError):
        bp.band_law({6: (2.4e9, 0.85), 7: (-2.37e9, 0.85), 8: (2.34e9, 0.85)})
    with pytest.raises(bp.BlockParamError):
        bp.band_law({6: (2.4e9, 0.85), 7: (float("nan"), 0.85), 8: (2.34e9, 0.85)})


def test_reduced_row_measures_the_counted_codes_and_ends_where_the_whole_row_does():
    from athalf import search
    (table, f_park, stand_in, park_stand_in, misfit, found, near), measured, f_all = _reduced(_lc)
    assert len(measured) <= 6 and misfit < 1e-6
    assert found.code == search.search(f_all).code and found.counts == search.search(f_all).counts
    assert near == search.nearest(f_all) and near in measured
    assert park_stand_in == [0 if c in measured else 1 for c in range(16)]
    assert set(found.counts) <= set(measured)
    assert table.shape == (16, 3) and f_park == pytest.approx(f_all, rel=1e-6)


def test_reduced_row_ends_on_the_same_band_when_the_stand_ins_are_wrong():
    # the bank's uncounted codes 0.8 % (two counts) off the law, both ways: the stand-ins
    # differ from what a measurement there gives, the band and its counts do not
    from athalf import search
    (_, f_lc, _, _, _, _, _), counted, _ = _reduced(_lc)
    for sign in (+1, -1):
        def bent(code, v, sign=sign):
            return _lc(code, v) * (1 if code in counted else 1 + sign * 0.008)
        (_, f_park, _, flags, _, found, near), measured, f_all = _reduced(bent)
        assert measured == counted
        whole = search.search(f_all)
        assert (found.code, found.counts, found.cal_ok) == (whole.code, whole.counts, whole.cal_ok)
        assert near == search.nearest(f_all)
        off = [c for c in range(16) if flags[c]]
        assert off and all(abs(f_park[c] / f_all[c] - 1) > 0.005 for c in off)


def test_reduced_row_measures_a_counted_stand_in_and_a_doubtful_nearest():
    from athalf import search
    park = 0.86
    row = {c: (_lc(c, park), park) for c in (0, 7, 8)}
    asked = []

    def at_park(code):
        asked.append(code)
        row[code] = (_lc(code, park), park)
    full = {c: [(_lc(c, v), v) for v in (0.40, park, 1.30)] for c in (7, 8)}
    *_, found, near = bp.reduced_row(park, row, at_park, full)
    assert set(found.counts) <= set(row) and 4 in asked        # the trial 4 measured, not stood in
    whole = {c: (_lc(c, park), park) for c in range(16)}
    assert found.code == search.search(bp.reduced_table(park, whole, full)[1]).code
    # a fine bank (0.3 % a code): the neighbours of the nearest are within the trust, measured
    fine = [c * 0.2 for c in range(16)]
    row = {c: (_lc(c, park, fine), park) for c in range(16) if c % 5 == 0}
    asked.clear()

    def at_fine(code):
        asked.append(code)
        row[code] = (_lc(code, park, fine), park)
    full = {c: [(_lc(c, v, fine), v) for v in (0.40, park, 1.30)] for c in (5,)}
    *_, near = bp.reduced_row(park, row, at_fine, full)
    f_all = bp.reduced_table(park, {c: (_lc(c, park, fine), park) for c in range(16)}, full)[1]
    assert near == search.nearest(f_all) and near in row and len(asked) >= 3


def test_reduced_row_measures_every_code_when_the_law_misses():
    # the bank's most significant bit at twice its weight: 1/f^2 is no line in the code
    doubled = [c + 8 * (c >> 3) for c in range(16)]
    (_, f_park, _, flags, misfit, found, _), measured, f_all = _reduced(
        lambda code, v: _lc(code, v, [u * 0.8 for u in doubled]))
    assert misfit > bp.BAND_LAW_FIT and measured == list(range(16)) and flags == [0] * 16
    assert f_park == pytest.approx(f_all, rel=1e-9)


def _fake_decks(monkeypatch, bank, offset=0.002):
    """measure's decks replaced by the values of BANK(code, v) (each point's mean vctrl
    OFFSET above its source); returns the record of the calls."""
    calls = {"park": [], "bands": []}

    def values(pts):
        return {(c, v): (bank(c, v + offset), v + offset) for c, v in pts}

    def points(folder, header, netlist, vdd, pts, tag):
        calls["park"].append(tag)
        return values(pts)

    def bands_run(folder, header, netlist, vdd, codes, vpoints=bp.VCTRL_POINTS, tag=None):
        calls["bands"].append(list(codes))
        return values([(c, v) for c in codes for v in vpoints])

    monkeypatch.setattr(bp.ngspice, "header_text", lambda corner=None: "")
    monkeypatch.setattr(bp.ngspice, "netlist_text", lambda: "\n".join(
        f".subckt {c} a\n.ends" for c in ("bias", "vco", "bank", "div2_cml", "dcc_pair", "cp", "lf")))
    monkeypatch.setattr(bp, "run_vco_points", points)
    monkeypatch.setattr(bp, "run_vco_table", bands_run)
    monkeypatch.setattr(bp, "run_tuning", lambda *a: {"r_tune_ohm": 2e3})
    monkeypatch.setattr(bp, "run_filter", lambda *a: {"r_ohm": 1e4, "c1_f": 2e-11, "c2_block_f": 4e-13,
                                                        "lf_fit_worst": 0.0})
    monkeypatch.setattr(bp, "run_vco_lock", lambda folder, h, n, vdd, band, v: {"kvco_hz_per_v": 1.8e8,
                                                                                 "band_seen": band})
    monkeypatch.setattr(bp, "run_vco_push", lambda folder, h, n, vdd, band, v: {"vco_push_hz_per_v": -1.6e8,
                                                                                 "push_band_seen": band})
    return calls


@pytest.mark.parametrize("table, bands", [("loop", 3), ("lock", 1)])
def test_measure_reduced_tables_run_the_counted_codes_and_the_search_band(tmp_path, monkeypatch, table, bands):
    """measure's reduced path on a known LC bank, every deck replaced by the bank's values."""
    from athalf import search
    calls = _fake_decks(monkeypatch, _lc)
    out = bp.measure(tmp_path, "tt", parts={"vco"}, jobs=1, table=table)
    whole = search.search([_lc(c, 0.852) for c in range(16)])
    assert out["band_lock"] == out["band_search"] == whole.code == out["band_seen"] == out["push_band_seen"]
    assert out["vco_push_hz_per_v"] == -1.6e8
    assert out["search_cal_ok"] == int(whole.cal_ok)
    assert out["band_nearest"] == search.nearest([_lc(c, 0.85) for c in range(16)])
    assert len(out["band_full"]) == bands and out["band_lock"] in out["band_full"]
    assert calls["bands"] == [out["band_full"]]
    measured = sorted(set(whole.counts) | set(out["band_full"]))
    assert out["band_park_measured"] == measured
    assert calls["park"] == [f"park_b{c}" for c in whole.counts] + \
        [f"park_b{c}" for c in out["band_full"] if c not in whole.counts]
    assert out["band_park_stand_in"] == [0 if c in measured else 1 for c in range(16)]
    assert np.asarray(out["band_f_hz"]).shape == (16, 3) and out["band_law_misfit"] < 1e-6


def test_measure_lock_table_measures_the_band_the_finished_table_ends_on(tmp_path, monkeypatch):
    # the points' means 20 mV above the source: as measured, code 7 counts 258 and code 8
    # 255 (8 nearer); at the park voltage 257 and 254 (7 nearer): the first pick 8, the
    # search on the finished table 7, which is then measured fully too
    from athalf import search
    count = search.F_TARGET / search.COUNT_NOMINAL

    def bank(c, v):
        return count * (257.8 + 3.2 * (7 - c) + 0.5 * (v - 0.85) / 0.02)
    assert search.search([bank(c, 0.87) for c in range(16)]).code == 8
    calls = _fake_decks(monkeypatch, bank, offset=0.02)
    out = bp.measure(tmp_path, "tt", parts={"vco"}, jobs=1, table="lock")
    assert out["band_lock"] == out["band_seen"] == 7 == search.search([bank(c, 0.85) for c in range(16)]).code
    assert calls["bands"] == [[8], [7]] and out["band_full"] == [7, 8]


def test_the_park_run_sweeps_the_up_current_from_the_reference_up_and_the_dn_current_all_through(tmp_path, monkeypatch):
    decks = {}

    class Stop(Exception):
        pass

    def run(deck, folder, name="run", strict=True):
        decks[name] = deck
        if name == "park":
            raise Stop
        return {f"icode{c}": 50e-6 + 12e-6 * c for c in range(8)} | {"ibcp": 20e-6}, ""
    monkeypatch.setattr(bp.ngspice, "run", run)
    with pytest.raises(Stop):
        bp.run_park(tmp_path, "", "", 1.8, (11.3e3, 19e-12, 0.37e-12))
    points = bp.compliance_points(1.8)
    level = lambda deck: [float(line.split("=")[1]) for line in _lines(deck, "alter vc dc")]
    assert level(decks["dn"]) == pytest.approx(list(points))
    up = level(decks["up"])
    assert up == pytest.approx([v for v in points if v >= bp.COMPLIANCE_REF])
    assert up[0] == pytest.approx(bp.COMPLIANCE_REF) and up[-1] == pytest.approx(1.8)
    assert len(_lines(decks["up"], "print iu")) == len(up)


def _park_run(tmp_path, monkeypatch, dn_high):
    """run_park on decks replaced by known currents: the up current and the dn current's
    low side of _pump_currents, the dn current's high side DN_HIGH(v) (a factor), a park
    transient that settles; returns run_park's figures."""
    points = bp.compliance_points(1.8)
    points_up = points[points >= bp.COMPLIANCE_REF]
    up, _ = _pump_currents(points_up)
    _, dn = _pump_currents(points)
    dn = dn * dn_high(points)

    def run(deck, folder, name="run", strict=True):
        if name == "up":
            return ({f"icode{c}": 50e-6 + 12e-6 * c for c in range(8)} | {"ibcp": 20e-6}
                    | {f"iu{k}": float(x) for k, x in enumerate(up)}), ""
        if name == "dn":
            return {f"id{k}": float(x) for k, x in enumerate(dn)}, ""
        return {}, ""
    t = np.linspace(bp.PARK_T0, bp.PARK_T_STOP, 400)
    vh = 0.85 - 0.45 * np.exp(-(t - bp.PARK_T0) / 0.1e-6)
    monkeypatch.setattr(bp.ngspice, "run", run)
    monkeypatch.setattr(bp.ngspice, "read_wrdata", lambda path, columns: (t, [vh, vh]))
    monkeypatch.setattr(bp, "fit_park", lambda *a: (0.85, 35e-6, 0.5e-3, 9e-9, 1e-3))
    return bp.run_park(tmp_path, "", "", 1.8, (11.3e3, 19e-12, 0.37e-12))


def test_the_park_run_stores_the_park_fit(tmp_path, monkeypatch):
    out = _park_run(tmp_path, monkeypatch, lambda v: np.clip((1.40 - v) / 0.05, 0, 1))
    assert (out["park_v"], out["park_i_a"], out["park_g_s"], out["park_tau_s"],
            out["park_fit_rms_v"]) == (0.85, 35e-6, 0.5e-3, 9e-9, 1e-3)


def test_the_park_run_gives_each_edge_of_the_pump_on_its_own_side(tmp_path, monkeypatch):
    # the dn current flat to 1.35 V, then falling linearly to 0 at 1.40 V: 10 % down at
    # 1.355 V (on the sweep's points 1.35 and 1.375 V)
    out = _park_run(tmp_path, monkeypatch, lambda v: np.clip((1.40 - v) / 0.05, 0, 1))
    assert out["icp_dn_max_v"] == pytest.approx(1.355, abs=1e-6)
    assert out["icp_dn_min_v"] == pytest.approx(0.09, abs=1e-6)
    assert out["icp_up_max_v"] == pytest.approx(1.5549, abs=2e-3)
    assert out["icp_dn_dc_a"] == pytest.approx(96e-6, rel=1e-9)
    # each edge's fade width: fade_width on that side's points with that edge
    points = bp.compliance_points(1.8)
    up, dn = _pump_currents(points)
    dn = dn * np.clip((1.40 - points) / 0.05, 0, 1)
    keep = points >= bp.COMPLIANCE_REF
    assert out["icp_up_max_fade_v"] == bp.fade_width(points[keep], up[keep], "up", out["icp_up_max_v"])
    assert out["icp_dn_min_fade_v"] == bp.fade_width(points, dn, "dn", 0.09)
    assert out["icp_dn_max_fade_v"] == bp.fade_width(points, dn, "up", out["icp_dn_max_v"])
    assert 0.01 < out["icp_dn_max_fade_v"] < 0.03 < out["icp_up_max_fade_v"]
    # the edge moves with the current, lower or higher
    low = _park_run(tmp_path, monkeypatch, lambda v: np.clip((1.30 - v) / 0.05 + 1, 0, 1))
    high = _park_run(tmp_path, monkeypatch, lambda v: np.clip((1.50 - v) / 0.05 + 1, 0, 1))
    assert low["icp_dn_max_v"] == pytest.approx(1.305, abs=1e-6)
    assert high["icp_dn_max_v"] == pytest.approx(1.505, abs=1e-6)


@pytest.mark.parametrize("width", [0.02, 0.04])
def test_the_park_run_fits_the_dn_currents_high_fade_on_its_own_points(tmp_path, monkeypatch, width):
    # a tanh step of the model's form, 90 % at 1.36 V: the edge read linearly between the
    # sweep's points 25 mV apart (early by 4.8 mV at 20 mV wide: the step is concave
    # there), and the width fitted with that edge (wider by 18 % at 20 mV, making up for it)
    out = _park_run(tmp_path, monkeypatch, lambda v: bp.fade(v, 1.36, width, "up"))
    assert out["icp_dn_max_v"] == pytest.approx(1.36, abs=0.25 * width)
    assert out["icp_dn_max_fade_v"] == pytest.approx(width, rel=0.2)


def test_the_park_run_fails_when_the_dn_current_has_no_edge_towards_vdd(tmp_path, monkeypatch):
    with pytest.raises(bp.BlockParamError, match="dn current towards vdd: .* does not fall"):
        _park_run(tmp_path, monkeypatch, lambda v: np.ones_like(v))


# ---- the lock sampler's thresholds (sampler_thresholds)

OFFSETS = np.arange(-150, 151, 3) * 1e-12


def pok(lag, lead, offsets=OFFSETS, vdd=1.8):
    """pok of a sampler whose thresholds are LAG and LEAD (s): high for -lead < o < lag."""
    return np.where((offsets < lag) & (offsets > -lead), vdd, 0.0)


def at(offsets, o):
    """Where OFFSETS holds the offset O (s)."""
    return np.abs(offsets - o) < 1e-15


def test_sampler_thresholds_read_each_side_to_half_a_step():
    lag, lead = bp.sampler_thresholds(OFFSETS, pok(61e-12, 46e-12), 1.8)
    # high up to 60 ps, low from 63 ps: 61.5 ps; high down to -45 ps, low from -48: 46.5 ps
    assert lag == pytest.approx(61.5e-12) and lead == pytest.approx(46.5e-12)


def test_sampler_thresholds_keep_the_sides_apart():
    # unequal thresholds in both orders: a swapped sign swaps the figures
    assert bp.sampler_thresholds(OFFSETS, pok(80e-12, 40e-12), 1.8) == pytest.approx((79.5e-12, 40.5e-12))
    assert bp.sampler_thresholds(OFFSETS, pok(40e-12, 80e-12), 1.8) == pytest.approx((40.5e-12, 79.5e-12))
    # a threshold twice as far reads twice as far (high to 117 ps, low from 120 ps)
    assert bp.sampler_thresholds(OFFSETS, pok(119e-12, 60e-12), 1.8) == pytest.approx((118.5e-12, 58.5e-12))


def test_sampler_thresholds_take_the_order_of_the_staircase_as_it_comes():
    order = np.random.default_rng(3).permutation(OFFSETS.size)
    levels = pok(61e-12, 46e-12)
    assert bp.sampler_thresholds(OFFSETS[order], levels[order], 1.8) == pytest.approx((61.5e-12, 46.5e-12))


def test_sampler_thresholds_take_the_middle_of_readings_on_the_threshold():
    levels = pok(61e-12, 46e-12)
    # 63 ps reads between the rails and 66 ps high again (a marginal sample), low from 69 ps:
    # the flip is the middle of 60 ps (the last high of the first run) and 69 ps
    levels[at(OFFSETS, 63e-12)] = 1.0
    levels[at(OFFSETS, 66e-12)] = 1.8
    assert bp.sampler_thresholds(OFFSETS, levels, 1.8) == pytest.approx((64.5e-12, 46.5e-12))
    levels = pok(61e-12, 46e-12)
    levels[at(OFFSETS, -48e-12)] = 0.9
    assert bp.sampler_thresholds(OFFSETS, levels, 1.8) == pytest.approx((61.5e-12, 48e-12))


@pytest.mark.parametrize("case", ["three_between", "high_again", "never_low", "never_high_at_zero",
                                  "nan", "short", "no_zero", "doubled"])
def test_sampler_thresholds_fail_on_a_garbled_or_missing_input(case):
    offsets, levels = OFFSETS.copy(), pok(61e-12, 46e-12)
    if case == "three_between":
        levels[at(offsets, 63e-12) | at(offsets, 66e-12) | at(offsets, 69e-12)] = 0.9
    elif case == "high_again":
        levels[at(offsets, 120e-12)] = 1.8
    elif case == "never_low":
        levels = pok(200e-12, 46e-12)
    elif case == "never_high_at_zero":
        levels[at(offsets, 0.0)] = 0.0
    elif case == "nan":
        levels[10] = np.nan
    elif case == "short":
        levels = levels[:-1]
    elif case == "no_zero":
        offsets, levels = offsets[offsets != 0], levels[offsets != 0]
    elif case == "doubled":
        offsets[1] = offsets[0]
    with pytest.raises(bp.BlockParamError):
        bp.sampler_thresholds(offsets, levels, 1.8)


def test_the_sampler_staircase_holds_zero_and_both_signs():
    o = np.array(bp.SAMPLER_OFFSETS)
    assert o.min() == pytest.approx(-bp.SAMPLER_SPAN) and o.max() == pytest.approx(bp.SAMPLER_SPAN)
    assert np.count_nonzero(o == 0) == 1 and o.size == 63
    side = o[o > 0]
    assert side.min() == pytest.approx(bp.SAMPLER_INNER) and np.allclose(np.diff(side), bp.SAMPLER_STEP)
    assert np.allclose(-o[o < 0][::-1], side)                   # the same offsets on both sides
    assert np.all(np.diff(o) > 0)


def test_a_points_guess_replaces_the_decks_own_nodeset_once():
    deck = bp._vco_deck([(7, 0.40)], "x", "", "", 1.8, guess=".nodeset v(outp)=0.9")
    assert _lines(deck, ".nodeset") == [".nodeset v(outp)=0.9"]
    with pytest.raises(bp.BlockParamError, match="2 .nodeset"):
        bp._with_start(deck + "\n.nodeset v(a)=1\n", ".nodeset v(b)=1")
    # the data files keep the points' own numbers when a deck holds some of them
    deck = bp._vco_deck([(7, 1.30)], "bands", "", "", 1.8, index=[1])
    assert _lines(deck, "wrdata ") == ["wrdata bands_1.dat v(outp) v(outn) v(vctrl)"]


def test_the_guess_is_solved_once_a_level_at_code_15(monkeypatch, tmp_path):
    runs = []

    def fake_run(text, folder, name, strict=True):
        assert name == "start" and not strict
        runs.append(text)
        levels = [float(x) for x in re.findall(r"(?m)^alter @vset\[pwl\] = \[ 0 (\S+) ", text)]
        assert re.findall(r"(?m)^alter vb(\d) dc = (\S+)$", text)[:4] == [(str(b), "1.8") for b in range(4)]
        log = "".join(f"vcobench start {k}\n" + f"vctrl = {v}\n"
                      + "".join(f"n{j} = {v + j * 1e-3}\n" for j in range(60))
                      for k, v in enumerate(levels)) + f"vcobench start {len(levels)}\n"
        return {}, log

    monkeypatch.setattr(bp.ngspice, "run", fake_run)
    monkeypatch.setattr(bp, "_STARTS", {})
    first = bp.vco_start(tmp_path, "* hdr", "* cells", 1.8, [0.4, 1.3])
    again = bp.vco_start(tmp_path, "* hdr", "* cells", 1.8, [1.3, 0.85])
    assert len(runs) == 2 and "0.85" in runs[1] and "1.3 " not in runs[1]
    assert first[1.3] == again[1.3] and "v(n0)=1.3" in first[1.3] and "v(n0)=0.4" in first[0.4]
    other = bp.vco_start(tmp_path, "* another corner", "* cells", 1.8, [0.4])
    assert len(runs) == 3 and other[0.4] == first[0.4]


def test_run_vco_push_known_answer_sign_and_garbled_point(tmp_path, monkeypatch):
    """run_vco_push: one point at vdd -5 % and +5 %, each deck at its own supply; a frequency
    that falls 168 MHz a volt gives -168 MHz/V, one that rises +168; a point with no number
    fails."""
    seen = []

    def points(slope):
        def run(folder, header, netlist, vdd, pts, tag):
            seen.append((vdd, tuple(pts), tag))
            return {p: (2.40e9 + slope * (vdd - 1.8), p[1]) for p in pts}
        return run

    monkeypatch.setattr(bp, "run_vco_points", points(-168e6))
    out = bp.run_vco_push(tmp_path, "", "", 1.8, 7, 0.81)
    assert out["vco_push_hz_per_v"] == pytest.approx(-168e6, rel=1e-9)
    assert [(round(v, 6), p) for v, p, _ in seen] == [(1.71, ((7, 0.81),)), (1.89, ((7, 0.81),))]
    assert out["vco_push_f_low_hz"] > out["vco_push_f_high_hz"]
    monkeypatch.setattr(bp, "run_vco_points", points(168e6))
    assert bp.run_vco_push(tmp_path, "", "", 1.8, 7, 0.81)["vco_push_hz_per_v"] == pytest.approx(168e6)
    monkeypatch.setattr(bp, "run_vco_points", points(float("nan")))
    with pytest.raises(ValueError):
        bp.run_vco_push(tmp_path, "", "", 1.8, 7, 0.81)
