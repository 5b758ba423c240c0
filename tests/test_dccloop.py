"""Tests of athalf/dccloop.py (the ripple filter's pole and the corrector loop's crossover)
on signals with known answers; no ngspice run."""
import math

import numpy as np
import pytest

from athalf import dccloop

PERIOD = 1 / 2.4e9


def rc(f, fp, gain=0.9):
    return gain / (1 + 1j * f / fp)


@pytest.mark.parametrize("fp", [273e6, 546e6, 3.1e9])
def test_pole_of_one_rc(fp):
    f = np.logspace(6, 11, 201)
    assert dccloop.pole_hz(f, rc(f, fp)) == pytest.approx(fp, rel=0.005)
    # a magnitude serves as well as the complex response
    assert dccloop.pole_hz(f, np.abs(rc(f, fp))) == pytest.approx(fp, rel=0.005)


def test_pole_of_two_separate_poles_is_the_lower():
    f = np.logspace(6, 11, 201)
    h = rc(f, 300e6) / (1 + 1j * f / 30e9)
    assert dccloop.pole_hz(f, h) == pytest.approx(300e6, rel=0.01)


def test_lowest_pole_in_both_orders():
    f = np.logspace(6, 11, 201)
    sides = {"a": (f, rc(f, 400e6)), "b": (f, rc(f, 250e6))}
    assert dccloop.lowest_pole_hz(sides) == ("b", pytest.approx(250e6, rel=0.005))
    sides = {"b": (f, rc(f, 400e6)), "a": (f, rc(f, 250e6))}
    assert dccloop.lowest_pole_hz(sides) == ("a", pytest.approx(250e6, rel=0.005))


@pytest.mark.parametrize("f, h, what", [
    (np.logspace(6, 8, 51), rc(np.logspace(6, 8, 51), 1e9), "never falls"),
    (np.logspace(8, 11, 51), rc(np.logspace(8, 11, 51), 1e8), "start flat"),
    (np.logspace(6, 11, 51)[::-1], rc(np.logspace(6, 11, 51)[::-1], 3e8), "rise"),
    (np.logspace(6, 11, 51), np.where(np.arange(51) == 7, np.nan, 1.0), "NaN"),
    (np.array([1e6, 1e7]), np.array([1.0, 0.5]), "three points"),
    (np.logspace(6, 11, 51), np.zeros(51), "zero"),
])
def test_pole_refuses_garbled_sweeps(f, h, what):
    with pytest.raises(dccloop.LoopError, match=what):
        dccloop.pole_hz(f, h)


def test_no_side_measured_fails():
    with pytest.raises(dccloop.LoopError):
        dccloop.lowest_pole_hz({})


def sampled(tau, t_step=20e-9, t_end=100e-9, x0=0.010, x1=0.025, ripple=0.003):
    """A first-order step from x0 to x1 at t_step, with a ripple at the clock (as a - b has)."""
    t = np.arange(0, t_end, PERIOD / 50)
    x = np.where(t < t_step, x0, x1 + (x0 - x1) * np.exp(-(t - t_step) / tau))
    return t, x + ripple * np.sin(2 * math.pi * t / PERIOD)


def test_period_means_remove_the_clock_ripple():
    t = np.linspace(0, 40 * PERIOD, 40 * 50 + 1)
    x = 0.02 + 0.01 * np.sin(2 * math.pi * t / PERIOD)
    middles, means = dccloop.period_means(t, x, PERIOD, 3 * PERIOD)
    assert means.size == 37
    assert np.allclose(means, 0.02, atol=2e-6)
    assert middles[0] == pytest.approx(3.5 * PERIOD)


def test_period_means_need_two_periods():
    t = np.arange(0, 3 * PERIOD, PERIOD / 50)
    with pytest.raises(dccloop.LoopError):
        dccloop.period_means(t, np.ones_like(t), PERIOD, 1.5 * PERIOD)


@pytest.mark.parametrize("tau", [4e-9, 8e-9])
@pytest.mark.parametrize("up", [True, False])
def test_step_tau_known_answer(tau, up):
    t, x = sampled(tau, x0=0.010 if up else 0.025, x1=0.025 if up else 0.010)
    m, y = dccloop.period_means(t, x, PERIOD, 20e-9)
    found = dccloop.step_tau(m, y, 20e-9)
    assert found == pytest.approx(tau, rel=0.03)
    assert dccloop.crossover_hz(found) == pytest.approx(1 / (2 * math.pi * tau), rel=0.03)


def test_crossover_of_a_known_time_constant():
    assert dccloop.crossover_hz(5.6e-9) == pytest.approx(28.42e6, rel=1e-3)
    with pytest.raises(dccloop.LoopError):
        dccloop.crossover_hz(-1e-9)
    with pytest.raises(dccloop.LoopError):
        dccloop.crossover_hz(float("nan"))


def test_step_tau_refuses_a_ringing_response():
    t = np.arange(0, 100e-9, PERIOD)
    s = np.clip(t - 20e-9, 0, None)
    x = 0.02 - 0.02 * np.exp(-s / 20e-9) * np.cos(2 * math.pi * s / 5e-9)   # underdamped
    with pytest.raises(dccloop.LoopError, match="first-order"):
        dccloop.step_tau(t, x, 20e-9)


def test_step_tau_refuses_a_limit_cycle():
    t = np.arange(0, 100e-9, PERIOD)
    x = 0.02 + 0.01 * np.sign(np.sin(2 * math.pi * t / 4e-9))
    with pytest.raises(dccloop.LoopError):
        dccloop.step_tau(t, x, 20e-9)


def test_step_tau_refuses_a_run_too_short():
    t, x = sampled(8e-9, t_end=35e-9)
    m, y = dccloop.period_means(t, x, PERIOD, 20e-9)
    with pytest.raises(dccloop.LoopError, match="time constants"):
        dccloop.step_tau(m, y, 20e-9)


def test_step_tau_refuses_no_step_and_no_data():
    t = np.arange(0, 100e-9, PERIOD)
    with pytest.raises(dccloop.LoopError, match="does not move"):
        dccloop.step_tau(t, np.full_like(t, 0.02), 20e-9)
    with pytest.raises(dccloop.LoopError, match="eight points"):
        dccloop.step_tau(t, np.full_like(t, 0.02), 99e-9)
    with pytest.raises(dccloop.LoopError):
        dccloop.step_tau(t, np.where(t > 50e-9, np.nan, 0.0), 20e-9)


def test_fastest_crossover_in_both_orders():
    assert dccloop.fastest_crossover_hz({40: 8e-9, 50: 4e-9}) == (50, pytest.approx(39.79e6, rel=1e-3))
    assert dccloop.fastest_crossover_hz({50: 8e-9, 40: 4e-9}) == (40, pytest.approx(39.79e6, rel=1e-3))
    with pytest.raises(dccloop.LoopError):
        dccloop.fastest_crossover_hz({})
    with pytest.raises(dccloop.LoopError):
        dccloop.fastest_crossover_hz({50: 0.0})
