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


# --- sidebands, tones, FM prediction, ideal clock, drift, frequency track -------------

def modulated_edges(f_c=2.4e9, tones=(), cycles=40, f_fund=200e6):
    """Rising edges of a clock at f_c whose edges carry time-error tones {k: (amp_s, phase)}."""
    n = np.arange(int(cycles * f_c / f_fund) + 1)
    ideal = 1e-9 + n / f_c
    error = sum(a * np.cos(2 * np.pi * k * f_fund * (ideal - 1e-9) + p) for k, (a, p) in tones.items()) \
        if tones else 0.0
    return ideal + error


def dbc_of(amplitude, f_c=2.4e9):
    return 20 * np.log10(2 * np.pi * f_c * amplitude / 2)


def test_sidebands_read_each_harmonic_alone():
    tones = {1: (10e-15, 0.3), 2: (43e-15, 1.1), 4: (5e-15, -0.7), 6: (30e-15, 0.0)}
    found = waves.sidebands(modulated_edges(tones=tones), 200e6, range(1, 7))
    for k, (a, _) in tones.items():
        assert found[k][0] == pytest.approx(a, rel=0.02)
        assert found[k][1] == pytest.approx(dbc_of(a), abs=0.2)
    assert found[3][0] < 0.05e-15 and found[5][0] < 0.05e-15


def test_a_43_fs_tone_is_about_minus_70_dbc():
    found = waves.sidebands(modulated_edges(tones={2: (43e-15, 0.0)}), 200e6, [2])
    assert found[2][1] == pytest.approx(-69.8, abs=0.2)


def test_sideband_at_half_the_clock_rate_sees_the_part_in_phase():
    a = 100e-15
    found = waves.sidebands(modulated_edges(tones={6: (a, 0.0)}), 200e6, [6])
    assert found[6][0] == pytest.approx(a, rel=0.01)
    tilted = waves.sidebands(modulated_edges(tones={6: (a, np.pi / 3)}), 200e6, [6])
    assert tilted[6][0] == pytest.approx(a * 0.5, rel=0.02)


def test_sidebands_agree_with_spur_dbc_at_the_fundamental():
    edges = modulated_edges(tones={1: (20e-15, 0.4)})
    assert waves.sidebands(edges, 200e6, [1])[1][1] == pytest.approx(waves.spur_dbc(edges, 200e6), abs=0.1)


def test_sidebands_fail_on_garbled_input():
    with pytest.raises(waves.WaveError):
        waves.sidebands(np.arange(10) / 2.4e9, 200e6, [1])
    with pytest.raises(waves.WaveError):
        waves.sidebands(modulated_edges()[::-1], 200e6, [1])
    with pytest.raises(waves.WaveError):
        waves.sidebands(modulated_edges(), 200e6, [7])          # 1.4 GHz: above half of 2.4 GHz
    with pytest.raises(waves.WaveError):
        waves.sidebands(modulated_edges(), 200e6, [0])


def test_spur_fails_on_garbled_input_and_names_itself():
    with pytest.raises(waves.WaveError, match="a spur needs sixteen"):
        waves.spur_dbc(np.arange(10) / 2.4e9, 200e6)
    with pytest.raises(waves.WaveError, match="a sideband needs sixteen"):
        waves.sidebands(np.arange(10) / 2.4e9, 200e6, [1])
    edges = modulated_edges()
    nan = edges.copy()
    nan[7] = np.nan
    with pytest.raises(waves.WaveError, match="rise strictly"):
        waves.spur_dbc(edges[::-1], 200e6)
    with pytest.raises(waves.WaveError, match="rise strictly"):
        waves.spur_dbc(nan, 200e6)
    with pytest.raises(waves.WaveError, match="positive"):
        waves.spur_dbc(edges, 0.0)
    with pytest.raises(waves.WaveError, match="positive"):
        waves.spur_dbc(edges, np.nan)
    with pytest.raises(waves.WaveError, match="less than one modulation period"):
        waves.spur_dbc(edges[:20], 100e6)                # 7.9 ns of edges, a period of 10 ns


def test_tone_of_a_known_sine_on_a_random_grid():
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, 50e-9, 40_000))
    v = 0.85 + 3e-3 * np.sin(2 * np.pi * 200e6 * t + 0.4) + 0.1 * np.sin(2 * np.pi * 4.8e9 * t)
    assert waves.tone(t, v, 200e6) == pytest.approx(3e-3, rel=0.01)
    assert waves.tone(t, v, 400e6) < 0.1e-3
    assert waves.tone(t, v, 200e6, t_from=20e-9, t_to=45e-9) == pytest.approx(3e-3, rel=0.01)


def test_tone_fails_on_too_short_a_window_or_garbled_input():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(waves.WaveError):
        waves.tone(t, np.sin(t), 200e6, t_from=0, t_to=3e-9)
    with pytest.raises(waves.WaveError):
        waves.tone(t[::-1], np.sin(t), 200e6)
    with pytest.raises(waves.WaveError):
        waves.tone(t, np.full_like(t, np.nan), 200e6)


def test_fm_spur_of_known_figures():
    # 184 MHz/V and 0.1 mV at 200 MHz: beta = 0.092 mrad, sideband -86.7 dBc
    assert waves.fm_spur_dbc(184e6, 0.1e-3, 200e6) == pytest.approx(20 * np.log10(184e6 * 0.1e-3 / 400e6), abs=1e-9)
    assert waves.fm_spur_dbc(184e6, 0.1e-3, 200e6) == pytest.approx(-86.74, abs=0.01)
    # twice the amplitude is 6 dB up
    assert waves.fm_spur_dbc(184e6, 0.2e-3, 200e6) - waves.fm_spur_dbc(184e6, 0.1e-3, 200e6) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(waves.WaveError):
        waves.fm_spur_dbc(184e6, 0.0, 200e6)
    with pytest.raises(waves.WaveError):
        waves.fm_spur_dbc(-1.0, 1e-3, 200e6)


def test_fm_spur_matches_the_edges_of_an_fm_clock():
    # An oscillator frequency-modulated by Kvco*Vm sin(w t): phase = 2 pi (f t - Kvco Vm/fm cos)/...
    kvco, vm, fm, fc = 184e6, 0.5e-3, 200e6, 2.4e9
    beta = kvco * vm / fm
    n = np.arange(int(40 * fc / fm) + 1)
    ideal = n / fc
    edges = ideal + beta * np.cos(2 * np.pi * fm * ideal) / (2 * np.pi * fc)
    assert waves.sidebands(edges, fm, [1])[1][1] == pytest.approx(waves.fm_spur_dbc(kvco, vm, fm), abs=0.1)


def test_ideal_clock_has_the_slope_and_edges_asked():
    t = np.linspace(0, 10e-9, 200_001)
    v = waves.ideal_clock(t, 2.4e9, 0.0, 1.8, 40e9, t0=0.1e-9)
    assert waves.crossing_slope(t, v, 0.9) == pytest.approx(40e9, rel=0.01)
    edges = waves.crossings(t, v, 0.9, "rise")
    assert edges[0] == pytest.approx(0.1e-9, abs=1e-15)
    assert np.allclose(np.diff(edges), 1 / 2.4e9, rtol=1e-9, atol=1e-17)
    assert v.min() == pytest.approx(0.0, abs=1e-6) and v.max() == pytest.approx(1.8, abs=1e-6)
    with pytest.raises(waves.WaveError):
        waves.ideal_clock(t, 2.4e9, 0.0, 1.8, 1e9)     # below a sine's slope


def test_ideal_clock_on_a_coarse_grid_shows_an_interpolation_floor():
    # A grid of 8.33 ps locked to the 2.4 GHz clock gives edges with a tiny periodic error.
    t = np.arange(0, 40 * 5e-9, 1 / (2.4e9 * 50))
    v = waves.ideal_clock(t, 2.4e9, 0.0, 1.8, 40e9, t0=3e-12)
    spur = waves.spur_dbc(waves.crossings(t, v, 0.9, "rise"), 200e6)
    assert spur < -120      # every edge sits at the same place in its grid cell: no 200 MHz error


def test_offset_drift_is_last_minus_before_in_both_orders():
    rising = np.concatenate([np.zeros(5), np.full(20, 10.0), np.full(20, 12.0)])
    assert waves.offset_drift(rising, 20) == pytest.approx(2.0)
    falling = np.concatenate([np.zeros(5), np.full(20, 12.0), np.full(20, 10.0)])
    assert waves.offset_drift(falling, 20) == pytest.approx(-2.0)
    with pytest.raises(waves.WaveError):
        waves.offset_drift(np.zeros(39), 20)
    with pytest.raises(waves.WaveError):
        waves.offset_drift(np.full(40, np.nan), 20)


def test_frequency_track_of_a_clock_stepping_in_frequency():
    periods = np.concatenate([np.full(10, 12 / 2.43e9), np.full(10, 12 / 2.40e9)])
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    t, f = waves.frequency_track(edges, 12, 2)
    assert f[0] == pytest.approx(2.43e9, rel=1e-9) and f[-1] == pytest.approx(2.40e9, rel=1e-9)
    assert t[0] == pytest.approx(edges[1], rel=1e-9)
    assert f.size == edges.size - 2
    with pytest.raises(waves.WaveError):
        waves.frequency_track(edges[::-1], 12, 2)
    with pytest.raises(waves.WaveError):
        waves.frequency_track(edges[:2], 12, 2)


def test_response_error_of_two_known_responses_in_both_orders():
    t = np.linspace(0, 1e-6, 500)
    a = 2.4e9 + 30e6 * np.exp(-t / 100e-9)
    b = 2.4e9 + 30e6 * np.exp(-t / 120e-9)
    worst = np.max(np.abs(a - b)) / 30e6 * 100
    assert waves.response_error_pct(t, a, t, b, 30e6) == pytest.approx(worst, rel=1e-6)
    assert waves.response_error_pct(t, b, t, a, -30e6) == pytest.approx(worst, rel=1e-6)
    # the largest gap of the two exponentials, at t* = ln 1.2 / (1/100 ns - 1/120 ns): 6.70 %
    t_star = np.log(1.2) / (1 / 100e-9 - 1 / 120e-9)
    assert worst == pytest.approx(100 * (np.exp(-t_star / 120e-9) - np.exp(-t_star / 100e-9)), rel=0.01)
    assert worst == pytest.approx(6.70, abs=0.02)
    with pytest.raises(waves.WaveError):
        waves.response_error_pct(t, a, t + 0.8e-6, b, 30e6)
    with pytest.raises(waves.WaveError):
        waves.response_error_pct(t, a, t, b, 0.0)


# duty at a level off the middle ------------------------------------------------

PERIOD = 1 / 2.4e9


def trapezoid(highs, s_rise, s_fall, high=1.8, period=PERIOD):
    """A clock of linear edges as corner points: period k rises from 0 at k T with slope
    S_RISE, starts to fall HIGHS[k] after k T with slope S_FALL; sampled on its corners and a
    grid of T/50, so that linear interpolation between samples is the wave itself."""
    ct, cv = [], []
    for k, h in enumerate(highs):
        ct += [k * period, k * period + high / s_rise, k * period + h, k * period + h + high / s_fall]
        cv += [0.0, high, high, 0.0]
    t = np.union1d(ct, np.arange(0.0, ct[-1], period / 50))
    return t, np.interp(t, ct, cv)


def trapezoid_duty(highs, s_rise, s_fall, level, high=1.8, period=PERIOD):
    """The known mean duty at LEVEL over the periods of HIGHS: each high time is HIGHS[k]
    + (high - level) / s_fall - level / s_rise."""
    h = np.asarray(highs, dtype=float)
    return float(np.mean(h + (high - level) / s_fall - level / s_rise) / period)


@pytest.mark.parametrize("s_rise, s_fall", [(1.8 / 20e-12, 1.8 / 45e-12), (1.8 / 45e-12, 1.8 / 20e-12)])
def test_duty_at_levels_of_a_trapezoid_follows_its_slopes_in_both_orders(s_rise, s_fall):
    highs = [0.42 * PERIOD] * 24
    t, v = trapezoid(highs, s_rise, s_fall)
    offsets = [-0.05, -0.025, 0.0, 0.025, 0.05]
    got = waves.duty_at_levels(t, v, 0.9, offsets, t_from=2.5 * PERIOD)
    whole = highs[3:23]                        # rises at 3T .. 23T: 20 whole periods
    for dv, d in zip(offsets, got):
        assert d == pytest.approx(trapezoid_duty(whole, s_rise, s_fall, 0.9 + dv), abs=1e-9)
        # the shift: the rise later and the fall earlier by dv over each slope
        assert d - got[2] == pytest.approx(-dv * (1 / s_rise + 1 / s_fall) / PERIOD, abs=1e-9)
    assert got[2] == pytest.approx(waves.duty(t, v, 0.9, t_from=2.5 * PERIOD), abs=1e-12)
    # the complement (rise and fall swapped) reads its own high time, the shift's sign turned
    inverse = waves.duty_at_levels(t, 1.8 - v, 0.9, [-0.05, 0.05], t_from=2.5 * PERIOD)
    assert inverse[0] == pytest.approx(1 - got[4], abs=1e-9)
    assert inverse[1] == pytest.approx(1 - got[0], abs=1e-9)


def test_duty_at_levels_keeps_the_periods_of_the_middle_level():
    # t_from falls 0.3 ps before the middle level's rise of period 3; at 50 mV lower that rise
    # lies 0.56 ps earlier, before t_from, yet the same periods are taken
    s = 1.8 / 20e-12
    highs = [(0.40 + 0.02 * (k % 3)) * PERIOD for k in range(16)]
    t, v = trapezoid(highs, s, s)
    t_from = 3 * PERIOD + 0.9 / s - 0.3e-12
    (low,) = waves.duty_at_levels(t, v, 0.9, [-0.05], t_from=t_from)
    assert low == pytest.approx(trapezoid_duty(highs[3:15], s, s, 0.85), abs=1e-9)
    assert waves.duty(t, v, 0.85, t_from=t_from) != pytest.approx(low, abs=1e-4)


def test_duty_at_levels_fails_where_the_wave_does_not_cross_a_level():
    s = 1.8 / 20e-12
    t, v = trapezoid([0.5 * PERIOD] * 12, s, s)
    low = 0.92 / 1.8 * v                      # swings 0 to 0.92 V: crosses 0.9 but not 0.95
    with pytest.raises(waves.WaveError, match="0.95"):
        waves.duty_at_levels(t, low, 0.9, [0.05])
    assert waves.duty_at_levels(t, low, 0.9, [-0.05])[0] > 0
    with pytest.raises(waves.WaveError):
        waves.duty_at_levels(t, np.full_like(t, 1.8), 0.9, [0.0])       # never crosses at all
    with pytest.raises(waves.WaveError):
        waves.duty_at_levels(t, v, 0.9, [float("nan")])
    bad = v.copy()
    bad[40] = np.nan
    with pytest.raises(waves.WaveError):
        waves.duty_at_levels(t, bad, 0.9, [0.05])


def alternating(duties, n, period=1 / 2.4e9, edge=10e-12, step=None):
    """A clock whose period k rises at k*period and falls at (k + duties[k % len]) * period
    (linear edges of EDGE, centred), as corner points on a fine grid."""
    step = step or period / 400
    ct, cv = [], []
    for k in range(n):
        d = duties[k % len(duties)]
        for at, a, b in ((k * period, 0.0, 1.8), ((k + d) * period, 1.8, 0.0)):
            ct += [at - edge / 2, at + edge / 2]
            cv += [a, b]
    ct, cv = np.array(ct) + period, np.array(cv)
    t = np.union1d(ct, np.arange(0.0, ct[-1] + period / 4, step))
    return t, np.interp(t, ct, cv, left=0.0, right=0.0)


def test_cycle_duties_alternating_49_and_51_give_a_worst_of_1_pct():
    t, v = alternating([0.49, 0.51], 41)
    per = waves.cycle_duties(t, v, 0.9, period=1 / 2.4e9)
    assert per.size == 40
    assert per[0::2] == pytest.approx(0.49, abs=1e-6)
    assert per[1::2] == pytest.approx(0.51, abs=1e-6)
    assert waves.worst_cycle_error(per) == pytest.approx(0.01, abs=1e-6)      # 1 %, not 2
    assert waves.duty(t, v, 0.9) == pytest.approx(0.50, abs=2e-4)            # the mean hides it


def test_cycle_duties_read_the_high_time_so_swapped_edges_give_the_complement():
    t, v = alternating([0.30, 0.45], 20)
    per = waves.cycle_duties(t, v, 0.9)
    assert per[:2] == pytest.approx([0.30, 0.45], abs=1e-6)
    # the complement's periods run fall to fall: high 1 - d_k over 1 + d_(k+1) - d_k
    inv = waves.cycle_duties(t, 1.8 - v, 0.9)
    assert inv[:2] == pytest.approx([0.70 / 1.15, 0.55 / 0.85], abs=1e-6)
    assert waves.worst_cycle_error(per) == pytest.approx(0.20, abs=1e-6)
    assert waves.worst_cycle_error(inv) == pytest.approx(0.55 / 0.85 - 0.5, abs=1e-6)


def test_cycle_duties_count_only_after_t_from():
    period = 1 / 2.4e9
    t, v = alternating([0.40] * 10 + [0.50] * 10, 20)
    late = waves.cycle_duties(t, v, 0.9, t_from=11.5 * period)
    assert late == pytest.approx(0.50, abs=1e-6)
    assert waves.worst_cycle_error(waves.cycle_duties(t, v, 0.9)) == pytest.approx(0.10, abs=1e-6)


def test_worst_cycle_error_picks_the_largest_either_side_in_either_order():
    assert waves.worst_cycle_error([0.495, 0.53, 0.48]) == pytest.approx(0.03)
    assert waves.worst_cycle_error([0.48, 0.53, 0.495][::-1]) == pytest.approx(0.03)
    assert waves.worst_cycle_error([0.52, 0.47]) == pytest.approx(0.03)      # below 50 %
    assert waves.worst_cycle_error([0.47, 0.52]) == pytest.approx(0.03)


def test_cycle_duties_fail_on_a_missing_edge():
    period = 1 / 2.4e9
    t, v = alternating([0.5], 20)
    # period 8 (rising at 9 T) stays high through its fall and the next rise: one cycle lost
    gap = (t > 9.4 * period) & (t < 10.2 * period)
    held = v.copy()
    held[gap] = 1.8
    assert waves.cycle_duties(t, held, 0.9).size == 18        # without the period: one long cycle
    with pytest.raises(waves.WaveError, match="missing"):
        waves.cycle_duties(t, held, 0.9, period=period)
    # a glitch: an extra fall and rise inside one high time, a period of 0.3 and one of 0.7
    glitch = v.copy()
    glitch[(t > 5.2 * period) & (t < 5.3 * period)] = 0.0
    assert waves.cycle_duties(t, glitch, 0.9).size == 20
    with pytest.raises(waves.WaveError, match="extra"):
        waves.cycle_duties(t, glitch, 0.9, period=period)
    with pytest.raises(waves.WaveError):
        waves.cycle_duties(t, v, 0.9, t_from=t[-1] - 0.5 * period)   # no whole period left
    with pytest.raises(waves.WaveError):
        waves.cycle_duties(t, np.full_like(t, 1.8), 0.9)             # never crosses


def test_worst_cycle_error_fails_on_empty_or_garbled_duties():
    for bad in ([], [0.5, float("nan")], [0.5, 1.2], [[0.5]]):
        with pytest.raises(waves.WaveError):
            waves.worst_cycle_error(bad)
