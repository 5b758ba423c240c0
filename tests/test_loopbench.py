"""The loop bench's figures from waveforms with known answers (athalf/loopbench.py)."""
import numpy as np
import pytest

from athalf import loopbench as lb
from athalf import waves

VDD = 1.8


def clock(t, edges, width, vdd=VDD, rise=20e-12):
    """A clock whose rising edges cross vdd/2 at EDGES, high for WIDTH."""
    v = np.zeros_like(t)
    for e in edges:
        v += np.clip((t - e) / rise + 0.5, 0, 1) - np.clip((t - e - width) / rise + 0.5, 0, 1)
    return v * vdd


def record(offsets_ps, f_out=2.4e9, beta=0.0, i_supply=7e-3, cycles=60):
    """Ref at 200 MHz; fb lagging by OFFSETS_PS (one a cycle); clk_out at f_out,
    phase-modulated by beta at 200 MHz; a constant supply current."""
    t = np.linspace(0, cycles * 5e-9, cycles * 5000 + 1)
    ref_edges = 1e-9 + 5e-9 * np.arange(cycles - 1)
    fb_edges = ref_edges + np.asarray(offsets_ps) * 1e-12
    n = np.arange(int(cycles * 5e-9 * f_out) - 2)
    ideal = 0.2e-9 + n / f_out
    clk_edges = ideal - beta * np.sin(2 * np.pi * 200e6 * ideal) / (2 * np.pi * f_out)
    ref = clock(t, ref_edges, 2.5e-9)
    fb = clock(t, fb_edges, 1.6e-9)
    # The output clock: a sampled square wave built from its edges.
    phase = np.interp(t, clk_edges, np.arange(clk_edges.size), left=-1, right=-1)
    clk = np.where((phase >= 0) & (np.mod(phase, 1) < 0.5), VDD, 0.0)
    vctrl = np.full_like(t, 0.85)
    isup = np.full_like(t, -i_supply)
    return t, ref, fb, clk, vctrl, isup


def test_a_settled_offset_gives_its_wander_and_static_error():
    offsets = np.concatenate([np.linspace(300, 20, 30), np.full(29, 20.0)])
    offsets[-20:] += np.tile([1.5, -1.5], 10)
    figures, _ = lb.analyse(*record(offsets), VDD)
    assert figures["lock_wander_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["static_phase_error_ps"] == pytest.approx(20.0, abs=0.2)
    assert figures["mean_offset_ps"] == pytest.approx(20.0, abs=0.2)
    assert figures["first_offset_ps"] == pytest.approx(300, abs=1)


def test_feedback_leading_gives_a_negative_mean_and_positive_error():
    figures, _ = lb.analyse(*record(np.full(59, -25.0)), VDD)
    assert figures["mean_offset_ps"] == pytest.approx(-25.0, abs=0.2)
    assert figures["static_phase_error_ps"] == pytest.approx(25.0, abs=0.2)


def test_lock_time_is_the_edge_after_the_last_one_outside_10_ps():
    offsets = np.concatenate([np.full(10, 200.0), np.full(49, 0.0)])
    figures, (times, _) = lb.analyse(*record(offsets), VDD)
    assert figures["lock_time_ns"] == pytest.approx(times[10] * 1e9, abs=0.05)
    assert figures["lock_time_ns"] == pytest.approx(51.0, abs=0.1)


def test_a_loop_still_moving_at_the_end_has_no_lock_time():
    offsets = np.linspace(300, 0, 59)
    offsets[-1] = 100
    figures, _ = lb.analyse(*record(offsets), VDD)
    assert np.isnan(figures["lock_time_ns"])


def test_power_and_output_frequency():
    figures, _ = lb.analyse(*record(np.zeros(59), i_supply=7e-3), VDD)
    assert figures["power_mw"] == pytest.approx(7e-3 * VDD * 1e3, rel=1e-3)
    assert figures["f_out_ghz"] == pytest.approx(2.4, rel=1e-4)


def test_the_spur_of_a_known_modulation():
    figures, _ = lb.analyse(*record(np.zeros(59), beta=0.02), VDD)
    assert figures["ref_spur_dbc"] == pytest.approx(20 * np.log10(0.01), abs=0.5)
    clean, _ = lb.analyse(*record(np.zeros(59)), VDD)
    assert clean["ref_spur_dbc"] < -80


def test_too_short_a_record_fails():
    t, ref, fb, clk, vctrl, isup = record(np.zeros(59))
    keep = t < 60e-9
    with pytest.raises(waves.WaveError):
        lb.analyse(t[keep], ref[keep], fb[keep], clk[keep], vctrl[keep], isup[keep], VDD)


def test_a_dead_feedback_fails():
    t, ref, fb, clk, vctrl, isup = record(np.zeros(59))
    with pytest.raises(waves.WaveError):
        lb.analyse(t, ref, np.zeros_like(fb), clk, vctrl, isup, VDD)


def test_reference_delay_puts_ref_ahead_of_the_first_usable_fb_edge():
    assert lb.reference_delay([0.8e-9, 3.1e-9, 8.1e-9], error=200e-12) == pytest.approx(2.9e-9)
    assert lb.reference_delay([3.1e-9, 8.1e-9], error=200e-12) == pytest.approx(2.9e-9)
    with pytest.raises(waves.WaveError):
        lb.reference_delay([0.5e-9], error=200e-12)


def test_band_choice_takes_the_nearest_code_in_either_direction(monkeypatch):
    # Parked frequency falls 40 MHz a code from 2.70 GHz at code 0.
    def parked(folder, body, vdd, code, start):
        return 2.70e9 - 40e6 * code - 3e6, [1e-9]
    monkeypatch.setattr(lb, "parked_frequency", parked)
    band, _ = lb.choose_band(None, "", VDD, None)
    # 2.697 - 0.04 k nearest 2.40: k = 7.425 -> 7 (2.417) against 8 (2.377): 7.
    assert band == 7

    def parked_low(folder, body, vdd, code, start):
        return 2.70e9 - 40e6 * code - 30e6, [1e-9]
    monkeypatch.setattr(lb, "parked_frequency", parked_low)
    band, _ = lb.choose_band(None, "", VDD, None)
    # 2.67 - 0.04 k: k = 6.75 -> 7 (2.39) against 6 (2.43): 7.
    assert band == 7


def test_band_choice_at_the_ends_of_the_bank(monkeypatch):
    monkeypatch.setattr(lb, "parked_frequency", lambda *a: (2.0e9, [1e-9]))
    assert lb.choose_band(None, "", VDD, None)[0] == 0
    monkeypatch.setattr(lb, "parked_frequency", lambda *a: (3.0e9, [1e-9]))
    assert lb.choose_band(None, "", VDD, None)[0] == 15


def test_deck_puts_parameters_after_defaults_and_before_control():
    text = lb.deck("loop_open", "* prefix", {"vdd": 1.89, "band": 3})
    assert text.index("* prefix") < text.index(".param band=8") < text.index(".param vdd=1.89") < text.index(".control")
