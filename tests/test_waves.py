"""Measurements on signals with known answers (athalf/waves.py)."""
import numpy as np
import pytest

from athalf import waves


def square(f, duty, t_end, delay=0.0, edge=10e-12, points=200_000, low=0.0, high=1.8):
    """A trapezoid clock: rising edge starts at delay + k/f, high for duty/f."""
    t = np.linspace(0.0, t_end, points)
    period = 1.0 / f
    phase = np.mod(t - delay, period)
    v = np.where(phase < duty * period, high, low).astype(float)
    # Linear edges of `edge` seconds centred on the ideal switch times.
    up = phase < edge / 2
    v[up] = low + (high - low) * (0.5 + phase[up] / edge)
    back = (phase > period - edge / 2)
    v[back] = low + (high - low) * (0.5 - (period - phase[back]) / edge)
    down = np.abs(phase - duty * period) < edge / 2
    v[down] = low + (high - low) * (0.5 - (phase[down] - duty * period) / edge)
    return t, v


def test_crossings_of_a_ramp_are_exact():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    assert waves.crossings(t, v, 1.0, "rise") == pytest.approx([0.5, 2.5])
    assert waves.crossings(t, v, 1.0, "fall") == pytest.approx([1.5])
    assert waves.crossings(t, v, 1.0, "both") == pytest.approx([0.5, 1.5, 2.5])


def test_crossings_of_a_non_uniform_grid():
    t = np.array([0.0, 0.1, 1.0])
    v = np.array([0.0, 0.1, 1.0])
    assert waves.crossings(t, v, 0.55, "rise") == pytest.approx([0.55])


def test_frequency_and_period_of_a_clock():
    t, v = square(2.4e9, 0.5, 20e-9)
    assert waves.frequency(t, v, 0.9) == pytest.approx(2.4e9, rel=1e-4)
    assert np.allclose(waves.periods(t, v, 0.9), 1 / 2.4e9, rtol=1e-3)


@pytest.mark.parametrize("d", [0.35, 0.5, 0.62])
def test_duty_of_a_clock(d):
    t, v = square(2.4e9, d, 20e-9)
    assert waves.duty(t, v, 0.9) == pytest.approx(d, abs=2e-3)


def test_duty_reads_high_time_not_low_time():
    t, v = square(2.4e9, 0.3, 20e-9)
    assert waves.duty(t, v, 0.9) == pytest.approx(0.3, abs=2e-3)
    assert waves.duty(t, 1.8 - v, 0.9) == pytest.approx(0.7, abs=2e-3)


def test_differential_duty_of_offset_sines():
    t = np.linspace(0, 10e-9, 100_001)
    a, off = 0.4, 0.1
    vp = 0.9 + a / 2 * np.sin(2 * np.pi * 2.4e9 * t) + off / 2
    vn = 0.9 - a / 2 * np.sin(2 * np.pi * 2.4e9 * t) - off / 2
    # vp - vn = a sin + off: high for 0.5 + asin(off/a)/pi of the period.
    want = 0.5 + np.arcsin(off / a) / np.pi
    assert waves.differential_duty(t, vp, vn) == pytest.approx(want, abs=1e-3)
    assert waves.differential_duty(t, vn, vp) == pytest.approx(1 - want, abs=1e-3)


def test_edge_offsets_sign_is_fb_minus_ref():
    ref = np.arange(10) * 5e-9
    fb = ref + 30e-12
    times, off = waves.edge_offsets(ref, fb)
    assert np.allclose(off, 30e-12)
    _, back = waves.edge_offsets(fb, ref)
    assert np.allclose(back, -30e-12)


def test_edge_offsets_pick_the_nearest_edge():
    ref = np.arange(10) * 5e-9
    fb = np.sort(np.concatenate([ref - 40e-12, ref + 2e-9]))
    _, off = waves.edge_offsets(ref, fb)
    assert np.allclose(off, -40e-12)


def test_wander_peak_to_peak_and_mean_of_the_tail():
    offsets = np.array([100, 50, 1, 3, 2, 4]) * 1e-12
    ptp, mean = waves.wander(offsets, 4)
    assert ptp == pytest.approx(3e-12)
    assert mean == pytest.approx(2.5e-12)
    ptp_rev, _ = waves.wander(offsets[::-1], 4)
    assert ptp_rev == pytest.approx(99e-12)


def test_wander_of_a_negative_offset_is_its_magnitude():
    _, mean = waves.wander(np.full(20, -12e-12), 20)
    assert mean == pytest.approx(12e-12)


def test_spur_of_a_known_phase_modulation():
    f, fm = 2.4e9, 200e6
    for beta in (1e-2, 2e-2):
        n = np.arange(2400)
        # Edges of a clock phase-modulated by beta sin(2 pi fm t).
        ideal = n / f
        edges = ideal - beta * np.sin(2 * np.pi * fm * ideal) / (2 * np.pi * f)
        want = 20 * np.log10(beta / 2)
        assert waves.spur_dbc(edges, fm) == pytest.approx(want, abs=0.1)


def test_spur_of_a_clean_clock_is_very_low():
    edges = np.arange(2400) / 2.4e9
    assert waves.spur_dbc(edges, 200e6) < -200


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0]), np.array([0.0])),
    (np.array([0.0, 0.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(waves.WaveError):
        waves.crossings(bad[0], bad[1], 0.5)


def test_a_flat_signal_has_no_frequency_or_duty():
    t = np.linspace(0, 1e-9, 100)
    v = np.zeros(100)
    with pytest.raises(waves.WaveError):
        waves.frequency(t, v, 0.9)
    with pytest.raises(waves.WaveError):
        waves.duty(t, v, 0.9)


def test_too_few_offsets_fail():
    with pytest.raises(waves.WaveError):
        waves.wander(np.zeros(5), 20)
    with pytest.raises(waves.WaveError):
        waves.edge_offsets(np.array([0.0]), np.array([0.0]))
    with pytest.raises(waves.WaveError):
        waves.spur_dbc(np.arange(5) / 2.4e9, 200e6)


def test_bad_edge_name_fails():
    with pytest.raises(waves.WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")
