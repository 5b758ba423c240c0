"""The supply droop's measurements (athalf/droop.py) on synthetic edges with known answers,
swapped signs, and garbled or missing inputs that must raise."""
import numpy as np
import pytest

from athalf import droop, loopbench as lb, waves

F_REF = lb.F_REF


def record(excursion, t0=500e-9, cycles=300, base=-18e-12):
    """Reference edges, fb edges and offsets: BASE before T0, then BASE + EXCURSION(t - t0).
    fb's edges carry the offsets on a 2.40 GHz / 12 grid."""
    t_ref = 1e-9 + np.arange(cycles) / F_REF
    offsets = np.full(cycles, base)
    after = t_ref >= t0
    offsets[after] += excursion(t_ref[after] - t0)
    return t_ref, offsets, t_ref + offsets


def bump(peak, at=100e-9):
    """An excursion that rises and decays: PEAK at AT (alpha function)."""
    return lambda s: peak * (s / at) * np.exp(1 - s / at)


def test_droop_figures_known_answer_and_sign():
    t_ref, offsets, t_fb = record(bump(-350e-12))
    t0 = 500e-9
    f = droop.droop_figures(t_ref, offsets, t_fb, t0)
    assert f["offset_before_ps"] == pytest.approx(-18.0)
    # the grid's nearest edge to 100 ns after the start
    assert f["peak_shift_ps"] == pytest.approx(-350.0, rel=2e-3)
    assert f["peak_offset_ps"] == pytest.approx(-368.0, rel=2e-3)
    assert f["peak_offset_ns"] == pytest.approx(100.0, abs=5.01)
    # the alpha function is within 10 ps of zero where (s/at) e^(1 - s/at) < 10/350
    s = np.arange(0, 1e-6, 1e-12)
    late = s[np.abs(bump(-350e-12)(s)) > 10e-12][-1]
    assert f["back_ns"] == pytest.approx(late * 1e9, abs=5.01)
    # the offset falling (fb coming earlier) is the output running fast: a positive error
    assert f["peak_freq_error_mhz"] > 0
    swapped = droop.droop_figures(t_ref, -offsets, -offsets + t_ref, t0)
    assert swapped["peak_shift_ps"] == pytest.approx(350.0, rel=2e-3)
    assert swapped["peak_freq_error_mhz"] == pytest.approx(-f["peak_freq_error_mhz"], rel=0.05)


def test_droop_figures_frequency_error_known_answer():
    """An offset ramp of r s/s is a fractional frequency error of -r: a ramp of -1 ps a cycle
    (-200 ppm) is +480 kHz at 2.40 GHz; twice the ramp, twice the error."""
    for per_cycle, mhz in ((-1e-12, 0.48), (-2e-12, 0.96), (1e-12, -0.48)):
        t_ref, offsets, t_fb = record(lambda s: per_cycle * s * F_REF * (s < 50e-9) + per_cycle * 10 * (s >= 50e-9))
        f = droop.droop_figures(t_ref, offsets, t_fb, 500e-9)
        assert f["peak_freq_error_mhz"] == pytest.approx(mhz, rel=0.02)


def test_droop_figures_not_back_is_nan_and_larger_peak_picked_either_order():
    t_ref, offsets, t_fb = record(lambda s: -50e-12 + 0 * s)
    f = droop.droop_figures(t_ref, offsets, t_fb, 500e-9)
    assert np.isnan(f["back_ns"]) and f["offset_final_ps"] == pytest.approx(-68.0)
    # two excursions of unequal size, in both orders: the larger is the peak
    for first, second in ((-100e-12, 200e-12), (200e-12, -100e-12)):
        t_ref, offsets, t_fb = record(lambda s: first * (np.abs(s - 50e-9) < 3e-9) + second * (np.abs(s - 150e-9) < 3e-9))
        f = droop.droop_figures(t_ref, offsets, t_fb, 500e-9)
        assert f["peak_shift_ps"] == pytest.approx(200.0, rel=1e-6)


def test_droop_figures_fail_on_missing_or_garbled_input():
    t_ref, offsets, t_fb = record(bump(-350e-12))
    with pytest.raises(waves.WaveError):
        droop.droop_figures(t_ref, offsets, t_fb, 10e-9)          # too few offsets before
    with pytest.raises(waves.WaveError):
        droop.droop_figures(t_ref, offsets, t_fb, t_ref[-5])      # too few after
    with pytest.raises(waves.WaveError):
        droop.droop_figures(t_ref, offsets, t_fb, float("nan"))
    bad = offsets.copy()
    bad[150] = np.nan
    with pytest.raises(waves.WaveError):
        droop.droop_figures(t_ref, bad, t_fb, 500e-9)
    with pytest.raises(waves.WaveError):
        droop.droop_figures(t_ref[:-1], offsets, t_fb, 500e-9)    # lengths differ
    with pytest.raises(waves.WaveError):
        droop.droop_figures(t_ref, offsets, t_fb[::-1], 500e-9)   # fb's edges not rising


def test_supply_and_fb_edges_at_half_the_supply():
    t = np.array([0.0, 1e-9, 5e-9, 11e-9, 20e-9])
    v = droop.supply_at(t, 1.8, 1.71, 1e-9)
    assert v == pytest.approx([1.8, 1.8, 1.764, 1.71, 1.71])
    with pytest.raises(waves.WaveError):
        droop.supply_at(t, 1.71, 1.8, 1e-9)                       # swapped: no droop
    with pytest.raises(waves.WaveError):
        droop.supply_at(t, 1.8, float("nan"), 1e-9)
    # a rail-to-rail ramp on the low supply crosses 0.855 V, not 0.9 V
    tt = np.linspace(0, 100e-12, 101)
    fb = 1.71 * tt / 100e-12
    edge = droop.fb_edges(tt + 20e-9, fb, 1.8, 1.71, 1e-9)
    assert edge == pytest.approx([20e-9 + 50e-12], abs=1e-15)


def test_within_and_pok_low_count():
    assert droop.within(np.full(30, -12e-12), -18e-12)
    assert not droop.within(np.r_[np.full(29, -18e-12), -29e-12], -18e-12)
    with pytest.raises(waves.WaveError):
        droop.within(np.full(5, 0.0), 0.0)
    t = np.linspace(0, 100e-9, 100001)
    fb = 1.8 * (np.sin(2 * np.pi * F_REF * t) > 0)
    pok = np.where((t > 40e-9) & (t < 62e-9), 0.0, 1.8)
    # fb falls at 2.5, 7.5, ... ns; from 30 ns on: 42.5 .. 57.5 ns read low (4 of them)
    assert droop.pok_low_count(t, fb, pok, 1.8, 1.71, 30e-9) == 4
    with pytest.raises(waves.WaveError):
        droop.pok_low_count(t, fb, pok, 1.8, 1.71, 200e-9)        # no edge after the start


def test_with_droop_replaces_the_one_supply_line():
    text = "title\nvsupply vdd 0 {vdd}\nvground vss 0 0\n.end"
    out = droop.with_droop(text)
    assert droop.DROOP_LINE in out and droop.IDEAL_LINE not in out
    with pytest.raises(waves.WaveError):
        droop.with_droop("title\nvsupply vdd 0 1.8\n.end")
    with pytest.raises(waves.WaveError):
        droop.with_droop(text + "\n" + droop.IDEAL_LINE)
    # the loop bench's own deck has the line
    assert droop.IDEAL_LINE in (lb.corners.ROOT / "benches" / "loop.sp").read_text().split("\n")


def test_vctrl_figures_known_answer():
    t = np.linspace(0, 400e-9, 40001)
    t_ref = np.arange(0, 400e-9, 5e-9)
    v = np.where(t < 200e-9, 0.81, 0.81 - 0.1 * np.exp(-(t - 200e-9) / 1e-6) * ((t - 200e-9) / 50e-9).clip(0, 1))
    f = droop.vctrl_figures(t, v, t_ref, 200e-9)
    assert f["vctrl_before_v"] == pytest.approx(0.81)
    assert f["vctrl_extreme_v"] < 0.73 and f["vctrl_final_v"] < f["vctrl_before_v"]
    with pytest.raises(waves.WaveError):
        droop.vctrl_figures(t, v, t_ref, 390e-9)
