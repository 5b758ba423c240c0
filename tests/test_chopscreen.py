"""Tests of athalf/chopscreen.py's measurement on synthetic waveforms with known answers; no
ngspice run."""
import numpy as np
import pytest

from athalf import chopscreen

T = chopscreen.PERIOD
VDD = 1.8


def waves_for(duty, i_of, chops=4, swap_at=0.25, step=T / 200):
    """A clock of DUTY (edges one time step long), the chop control s toggling every CHOP/2 periods
    (SWAP_AT periods after a clock rise), and iab = i_of(clk_high, phase) at each instant."""
    t = (np.arange(int((chops + 1) * chopscreen.CHOP * T / step)) + 0.5) * step   # off the edges
    frac = (t / T) % 1.0
    high = frac < duty
    clk = np.where(high, VDD, 0.0)     # each edge a one-step ramp: it crosses half a step early
    half = chopscreen.CHOP // 2
    phase = np.where(((t / T - swap_at) // half) % 2 == 1, 2, 1)
    s = np.where(phase == 2, VDD, 0.0)
    iab = np.array([i_of(h, p) for h, p in zip(high, phase)], dtype=float)
    return t, clk, iab, s


def test_whole_periods_of_a_clock_ripple_give_the_mean():
    # iab = +I while clk is high, -I while low: the mean over whole periods is I (2D - 1)
    i0 = 20e-6
    t, clk, iab, s = waves_for(0.53, lambda h, p: i0 if h else -i0)
    duty, mean, m1, m2 = chopscreen.phase_means(t, clk, iab, s, VDD)
    assert duty == pytest.approx(0.53, abs=2e-3)
    assert mean == pytest.approx(i0 * (2 * 0.53 - 1), rel=0.05)
    assert m1 == pytest.approx(mean, rel=0.05) and m2 == pytest.approx(mean, rel=0.05)


@pytest.mark.parametrize("d1, d2", [(0.495, 0.515), (0.515, 0.495)])
def test_phase_offsets_known_answer_both_orders(d1, d2):
    # each phase's current is k (D - D_phase): the screen finds D1, D2, their mean and P
    k = -0.2e-6 * 100
    points = []
    for duty in (0.47, 0.50, 0.53):
        t, clk, iab, s = waves_for(duty, lambda h, p: k * (duty - (d1 if p == 1 else d2)))
        points.append(chopscreen.phase_means(t, clk, iab, s, VDD))
    got = chopscreen.offsets(points)
    assert got["phase1"] == pytest.approx(d1, abs=1e-3)
    assert got["phase2"] == pytest.approx(d2, abs=1e-3)
    assert got["p"] == pytest.approx((d1 - d2) / 2, abs=1e-3)        # sign: phase 1 minus 2
    assert got["offset"] == pytest.approx((d1 + d2) / 2, abs=1.5e-3)
    assert got["slope"] == pytest.approx(k, rel=0.05)


def test_a_charge_at_each_swap_moves_the_whole_but_not_the_phases():
    # a current pulse right at each swap counts in the whole-period mean only
    t, clk, iab, s = waves_for(0.5, lambda h, p: 0.0)
    swaps = np.nonzero(np.diff(s) != 0)[0]
    pulse = np.zeros_like(t)
    for k in swaps:
        pulse[k:k + 20] = 10e-6
    duty, mean, m1, m2 = chopscreen.phase_means(t, clk, pulse, s, VDD)
    assert m1 == 0 and m2 == 0
    assert mean > 0


def test_charge_interpolates_the_ends():
    t = np.linspace(0, 1, 11)
    assert chopscreen.charge(t, np.ones_like(t), 0.05, 0.95) == pytest.approx(0.9)
    assert chopscreen.charge(t, t, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(chopscreen.ScreenError):
        chopscreen.charge(t, t, -0.1, 0.5)


def test_missing_or_garbled_inputs_fail():
    t, clk, iab, s = waves_for(0.5, lambda h, p: 1e-6 if p == 1 else -1e-6)
    with pytest.raises(chopscreen.ScreenError):                  # no chop control
        chopscreen.phase_means(t, clk, iab, np.zeros_like(s), VDD)
    bad = iab.copy()
    bad[100] = np.nan
    with pytest.raises(chopscreen.ScreenError):
        chopscreen.phase_means(t, clk, bad, s, VDD)
    with pytest.raises(chopscreen.ScreenError):                  # too short for 3 chop periods
        cut = t < 2.5 * chopscreen.CHOP * T
        chopscreen.phase_means(t[cut], clk[cut], iab[cut], s[cut], VDD)
    # chop periods of the wrong length (clk / 8)
    t8 = t
    s8 = np.where(((t8 / T - 0.25) // 4) % 2 == 1, VDD, 0.0)
    with pytest.raises(chopscreen.ScreenError):
        chopscreen.phase_means(t8, clk, iab, s8, VDD)


def test_shift_on_the_base_slope():
    base = {"slope": -20e-6, "mean_mid": 1e-6}
    assert chopscreen.shift(base, 1.2e-6) == pytest.approx(0.01)
    with pytest.raises(chopscreen.ScreenError):
        chopscreen.shift({"slope": 0.0, "mean_mid": 0.0}, 1e-6)
