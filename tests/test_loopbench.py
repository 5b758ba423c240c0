"""The loop bench's figures from waveforms with known answers (athalf/loopbench.py)."""
import re
from pathlib import Path

import numpy as np
import pytest

from athalf import loopbench as lb
from athalf import waves

CASES = Path(__file__).resolve().parent / "cases"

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


# --- the figures added to the loop bench ---------------------------------------------

def test_offset_drift_and_its_sign():
    offsets = np.concatenate([np.full(19, 30.0), np.full(20, 21.0), np.full(20, 20.0)])
    figures, _ = lb.analyse(*record(offsets), VDD)
    assert figures["offset_drift_ps"] == pytest.approx(-1.0, abs=0.1)
    offsets = np.concatenate([np.full(19, 30.0), np.full(20, 19.0), np.full(20, 20.5)])
    figures, _ = lb.analyse(*record(offsets), VDD)
    assert figures["offset_drift_ps"] == pytest.approx(1.5, abs=0.1)


def test_sidebands_and_floor_of_a_clean_and_a_modulated_clock():
    clean, _ = lb.analyse(*record(np.zeros(59)), VDD)
    assert clean["spur_floor_dbc"] < -80 and clean["ref_spur_dbc"] < -80
    for label in ("200m", "400m", "600m", "1000m", "1200m"):
        assert clean[f"sideband_{label}_dbc"] < -80
    # The record's 1 ps grid puts the 416.67 ps clock's edges at the same place in their
    # grid cell every third edge: an 800 MHz pattern of the method, which the ideal clock
    # on the same grid shows too (the floor at that sideband).
    assert clean["sideband_800m_dbc"] > -70 and clean["sideband_800m_floor_dbc"] > -70
    figures, _ = lb.analyse(*record(np.zeros(59), beta=0.02), VDD)
    assert figures["sideband_200m_dbc"] == pytest.approx(-40.0, abs=0.5)
    # the 1 ps grid's quantization of the modulated edges leaks some to the other harmonics
    assert figures["sideband_400m_dbc"] < figures["sideband_200m_dbc"] - 15
    assert figures["spur_floor_dbc"] < -80      # the ideal clock has no modulation


def test_vctrl_tone_and_ripple():
    t, ref, fb, clk, vctrl, isup = record(np.zeros(59))
    vctrl = 0.85 + 2e-3 * np.sin(2 * np.pi * 200e6 * t) + 0.05 * np.sin(2 * np.pi * 4.8e9 * t)
    figures, _ = lb.analyse(t, ref, fb, clk, vctrl, isup, VDD)
    assert figures["vctrl_200m_mv"] == pytest.approx(2.0, rel=0.02)
    assert figures["vctrl_ripple_mv"] == pytest.approx(104, abs=2)


def test_settled_needs_both_a_narrow_band_and_no_drift():
    flat = np.concatenate([np.linspace(200, 20, 30), np.full(40, 20.0)])
    assert lb.settled(flat)
    wide = flat.copy()
    wide[-5] += 4.0
    assert not lb.settled(wide)
    creeping = np.concatenate([np.linspace(200, 20, 30), np.linspace(21.5, 20, 40)])
    assert not lb.settled(creeping)           # within 3 ps, but the means differ by 0.77 ps
    assert not lb.settled(np.full(39, 20.0))  # too few


def test_kvco_fit_of_a_known_line():
    # vtune steps through levels; the feedback period follows f = 2.4 GHz + 150 MHz/V (v - 0.85)
    levels = 0.85 + 0.04 * np.sin(np.arange(30) / 3.0)
    f_out = 2.4e9 + 150e6 * (levels - 0.85)
    t_fb = np.concatenate([[1e-9], 1e-9 + np.cumsum(N_PERIODS(f_out))])
    t = np.linspace(0, t_fb[-1] + 1e-9, 200_001)
    idx = np.clip(np.searchsorted(t_fb, t, side="right") - 1, 0, levels.size - 1)
    vtune = levels[idx]
    kvco, span = lb.kvco_fit(t_fb, t, vtune)
    assert kvco == pytest.approx(150e6, rel=0.02)
    assert span == pytest.approx(np.ptp(levels[2:]), rel=0.05)
    with pytest.raises(waves.WaveError):
        lb.kvco_fit(t_fb, t, np.full_like(t, 0.85))       # no span


def _drifting_loop(k_gate=-250e6, cycles=120):
    """A settling loop whose oscillator drifts: vtune falls from 0.83 V towards 0.77 V
    (tau 60 ns) while the tail gate relaxes 6 mV (tau 175 ns); f = 2.4 GHz + 150 MHz/V
    (v - 0.77) + K_GATE (g - 0.736)."""
    n = np.arange(cycles)
    tm = n * 5e-9
    levels = 0.77 + 0.06 * np.exp(-tm / 60e-9) + 0.002 * np.sin(n / 2.0)
    gate = 0.736 + 0.006 * np.exp(-tm / 175e-9)
    f_out = 2.4e9 + 150e6 * (levels - 0.77) + k_gate * (gate - 0.736)
    t_fb = np.concatenate([[1e-9], 1e-9 + np.cumsum(N_PERIODS(f_out))])
    t = np.linspace(0, t_fb[-1] + 1e-9, 400_001)
    idx = np.clip(np.searchsorted(t_fb, t, side="right") - 1, 0, levels.size - 1)
    return t_fb, t, levels[idx], gate[idx]


def test_kvco_fit_separates_the_tail_gate_drift_from_the_gain():
    t_fb, t, vtune, gate = _drifting_loop()
    kvco, _ = lb.kvco_fit(t_fb, t, vtune, gate)
    assert kvco == pytest.approx(150e6, rel=0.02)
    alone, _ = lb.kvco_fit(t_fb, t, vtune)       # the drift handed to the gain: too low
    assert alone < 0.9 * 150e6
    # the drift's other sign: too high alone, still 150 with the tail gate
    t_fb, t, vtune, gate = _drifting_loop(k_gate=+250e6)
    assert lb.kvco_fit(t_fb, t, vtune, gate)[0] == pytest.approx(150e6, rel=0.02)
    assert lb.kvco_fit(t_fb, t, vtune)[0] > 1.1 * 150e6


def test_kvco_fit_fails_on_a_tail_gate_it_cannot_use():
    t_fb, t, vtune, gate = _drifting_loop()
    with pytest.raises(waves.WaveError):
        lb.kvco_fit(t_fb, t, vtune, np.full_like(t, 0.736))        # does not move
    with pytest.raises(waves.WaveError):
        lb.kvco_fit(t_fb, t, vtune, 0.5 * vtune)                     # moves with vtune
    with pytest.raises(waves.WaveError):
        lb.kvco_fit(t_fb, t, vtune, gate[:-5])                       # garbled length
    bad = gate.copy()
    bad[1000] = np.nan
    with pytest.raises(waves.WaveError):
        lb.kvco_fit(t_fb, t, vtune, bad)


def N_PERIODS(f_out):
    return lb.N_DIV / np.asarray(f_out)


def test_step_response_of_a_known_frequency_step():
    f_out = np.concatenate([np.full(3, 2.42e9), 2.4e9 + 20e6 * np.exp(-np.arange(60) / 10.0)])
    f_out[-25:] = 2.4e9
    t_fb = np.concatenate([[2e-9], 2e-9 + np.cumsum(N_PERIODS(f_out))])
    times, freq, step, final = lb.step_response(t_fb)
    assert step == pytest.approx(20e6, rel=1e-6)
    assert final == pytest.approx(2.4e9, rel=1e-9)
    assert times[0] == pytest.approx(2e-9 + 1.5 * 5e-9, rel=0.02)
    # a step down reads negative
    _, _, down, _ = lb.step_response(np.concatenate([[2e-9], 2e-9 + np.cumsum(N_PERIODS(4.8e9 - f_out))]))
    assert down == pytest.approx(-20e6, rel=1e-3)
    with pytest.raises(waves.WaveError):
        lb.step_response(t_fb[:10])


def test_without_control_takes_the_block_out():
    text = "title\nr1 a 0 1\n.control\nrun\nwrdata x v(a)\n.endc\n.end\n"
    assert lb.without_control(text) == "title\nr1 a 0 1\n.end\n"
    with pytest.raises(Exception):
        lb.without_control("title\n.control\nrun\n.end\n")


def test_session_runs_a_deck_in_segments(tmp_path):
    deck = ("rc\nv1 a 0 pulse(0 1 0 1n 1n 4n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 300n\n"
            ".save v(b)\n.control\nrun\n.endc\n.end\n")
    session = lb.Session(tmp_path, "rc", deck)
    session.advance(50e-9)
    t, (vb,) = session.vectors(["v(b)"], "a.dat")
    assert t[-1] == pytest.approx(50e-9, abs=0.1e-9)
    session.advance(100e-9)
    t, (vb,) = session.vectors(["v(b)"], "b.dat")
    assert t[-1] == pytest.approx(100e-9, abs=0.1e-9)
    assert vb.max() == pytest.approx(1.0, abs=0.02)
    with pytest.raises(Exception):
        session.advance(80e-9)                  # backwards
    session.close()


def test_session_fails_on_an_ngspice_error(tmp_path):
    session = lb.Session(tmp_path, "bad", "bad\nr1 a 0 1\nv1 a 0 1\n.tran 1n 10n\n.end\n")
    with pytest.raises(Exception):
        session.vectors(["v(nowhere)"], "x.dat")


def edges_of(f_out, start):
    return np.concatenate([[start], start + np.cumsum(N_PERIODS(f_out))])


def test_model_error_of_two_known_responses_in_both_orders():
    k = np.arange(80)
    fast = 2.4e9 + 20e6 * np.exp(-k / 10.0)
    slow = 2.4e9 + 20e6 * np.exp(-k / 12.0)
    a = edges_of(fast, 4.1e-9)
    b = edges_of(slow, 0.6e-9)                 # the model's own time frame: aligned at its ref edge
    err, step = lb.model_error(4.0e-9, a, 0.5e-9, b)
    worst = 100 * np.max(np.abs(np.exp(-k / 10.0) - np.exp(-k / 12.0)))
    assert step == pytest.approx(20e6 * np.mean(np.exp(-np.arange(3) / 10.0)), rel=0.02)
    assert err == pytest.approx(worst * 20e6 / step, rel=0.15)
    back, _ = lb.model_error(0.5e-9, b, 4.0e-9, a)
    assert back == pytest.approx(err, rel=0.2)
    same, _ = lb.model_error(4.0e-9, a, 0.5e-9, edges_of(fast, 0.6e-9))
    assert same < 0.01
    with pytest.raises(waves.WaveError):
        lb.model_error(4.0e-9, a, 0.5e-9, b[:5])


def test_model_start_reads_the_state_before_the_first_edge():
    t = np.linspace(0, 10e-9, 10_001)
    vctrl = 0.90 + 0.05 * np.sin(2 * np.pi * 4.8e9 * t)
    mid = np.linspace(0.85, 0.86, t.size)
    v_c2, v_mid = lb.model_start(t, vctrl, mid, 5e-9)
    assert v_c2 == pytest.approx(0.90, abs=1e-3)
    assert v_mid == pytest.approx(0.855, abs=1e-4)
    with pytest.raises(waves.WaveError):
        lb.model_start(t, vctrl, mid, 0.0)


LOOP = dict(icp=114e-6, kvco=186.7e6, r=11.34e3, c1=19.18e-12, c2=1.308e-12)   # tt, measured


def test_loop_equations_settle_a_slow_start_with_a_lag_soonest():
    # fb lagging and the oscillator slow both ask the pump for charge: fewer cycles than a
    # phase step alone, and far fewer than the same lag with the oscillator fast (with C1's
    # pull in the settling test: 86, 182 and 200 cycles at 3 MHz)
    slow = lb.linear_settle_cycles(theta0=200e-12, df=-3.0e6, **LOOP)
    alone = lb.linear_settle_cycles(theta0=200e-12, df=0.0, **LOOP)
    fast = lb.linear_settle_cycles(theta0=200e-12, df=3.0e6, **LOOP)
    assert slow < 0.6 * alone and alone < fast
    assert lb.linear_settle_cycles(theta0=0.0, df=0.0, **LOOP) == 2 * lb.LAST


def test_plan_start_picks_a_slow_start_for_a_lag_and_a_fast_one_for_a_lead():
    df, n = lb.plan_start(theta0=200e-12, **LOOP)
    assert -4e6 < df < -1.5e6 and n < 120
    df_lead, _ = lb.plan_start(theta0=-200e-12, **LOOP)
    assert 1.5e6 < df_lead < 4e6


def test_voltage_for_inverts_the_model_table():
    v = [0.4, 0.85, 1.3]
    table = [[2.30e9 + 0.2e9 * (x - 0.4) - 20e6 * code for x in v] for code in range(16)]
    measured = {"vctrl_points_v": v, "band_f_hz": table}
    # band 3: 2.24 GHz + 200 MHz/V (v - 0.4) = 2.40 GHz at v = 1.2 V
    assert lb.voltage_for(measured, 3, 2.40e9) == pytest.approx(1.2, abs=1e-3)
    with pytest.raises(waves.WaveError):
        lb.voltage_for(measured, 15, 2.40e9)      # band 15 tops out at 2.08 GHz


def test_search_band_is_the_logics_and_prints_the_nearest_beside_it(capsys):
    # 9.375 MHz a count: band 7 at 2.409 GHz counts 256 (9 MHz high), band 8 at 2.395 GHz
    # counts 255 (5 MHz low): the search ends on 7, the nearest is 8
    f_park = [2.62e9 - 30e6 * c for c in range(16)]
    f_park[7], f_park[8] = 2.409e9, 2.395e9
    assert lb.search_band({"band_f_park_hz": f_park, "band_lock": 7}) == 7
    out = capsys.readouterr().out
    assert "search_band = 7" in out and "nearest_band = 8" in out
    assert "search_band_err_mhz = 9" in out and "nearest_band_err_mhz = -5" in out
    assert "search_cal_ok = 1" in out
    # the other way round: 8 counts 256 exactly and 7 is farther
    f_park[7], f_park[8] = 2.425e9, 2.4005e9
    assert lb.search_band({"band_f_park_hz": f_park, "band_lock": 8}) == 8
    assert "nearest_band = 8" in capsys.readouterr().out
    with pytest.raises(waves.WaveError):        # the block parameters ended elsewhere
        lb.search_band({"band_f_park_hz": f_park, "band_lock": 7})
    with pytest.raises(Exception):              # garbled: 3 codes
        lb.search_band({"band_f_park_hz": f_park[:3], "band_lock": 1})


def test_table_park_frequency_reads_the_park_row():
    f_park = [2.6e9 - 20e6 * c for c in range(16)]
    assert lb.table_park_frequency({"band_f_park_hz": f_park}, 5) == 2.5e9
    with pytest.raises(waves.WaveError):
        lb.table_park_frequency({"band_f_park_hz": f_park[:15]}, 5)


# Icp, Kvco, R, C1, C2 of a loop like athalf's (loopmodel.size_for_bandwidth for 4.5 MHz:
# 61.9 degrees of phase margin)
STEP_LOOP = (100e-6, 180e6, 13093.58, 16.5913e-12, 1.10609e-12)


def test_step_fit_recovers_a_known_gain_and_its_bandwidth_in_both_directions():
    from athalf import loopmodel
    t = np.arange(-1, 45) * 5e-9 + 2.5e-9
    for gain, delay in ((1.4, 3e-9), (0.7, 1e-9)):
        r = lb.loop_step_track(t, gain, delay, STEP_LOOP, 12e6)
        fit = lb.step_fit(t, r, STEP_LOOP, 12e6)
        assert fit["gain"] == pytest.approx(gain, rel=0.01)
        assert fit["delay_s"] == pytest.approx(delay, abs=0.1e-9)
        bw = loopmodel.bandwidth_3db(STEP_LOOP[0] * gain, STEP_LOOP[1], 12, *STEP_LOOP[2:])
        assert fit["bw_hz"] == pytest.approx(bw, rel=0.01)
        assert fit["pm_deg"] == pytest.approx(loopmodel.phase_margin(STEP_LOOP[0] * gain, STEP_LOOP[1], 12, *STEP_LOOP[2:]),
                                              abs=0.2)
        assert fit["rms_pct"] < 0.1
    # a loop 40 % off in bandwidth shows: the two fits lie far apart
    slow = lb.step_fit(t, lb.loop_step_track(t, 1.0, 2e-9, STEP_LOOP, 12e6), STEP_LOOP, 12e6)
    fast = lb.step_fit(t, lb.loop_step_track(t, 1.8, 2e-9, STEP_LOOP, 12e6), STEP_LOOP, 12e6)
    assert fast["bw_hz"] / slow["bw_hz"] > 1.3


def test_loop_step_track_settles_at_the_step_and_overshoots():
    t = np.linspace(0, 1000e-9, 400)
    r = lb.loop_step_track(t, 1.0, 0.0, STEP_LOOP, 12e6)
    assert r[-1] == pytest.approx(12e6, rel=0.01)
    assert r.max() > 12e6 * 1.05               # a type-II loop overshoots a frequency step
    assert abs(r[0]) < 0.5e6
    assert lb.loop_step_track(t, 1.0, 0.0, STEP_LOOP, -12e6)[-1] == pytest.approx(-12e6, rel=0.01)


def test_step_fit_fails_on_a_response_no_loop_makes_or_garbled_input():
    t = np.arange(0, 45) * 5e-9
    with pytest.raises(waves.WaveError):        # a ramp that never settles
        lb.step_fit(t, 12e6 * t / t[-1] * 3, STEP_LOOP, 12e6)
    with pytest.raises(waves.WaveError):
        lb.step_fit(t[:5], np.zeros(5), STEP_LOOP, 12e6)
    with pytest.raises(waves.WaveError):
        lb.step_fit(t, np.full(t.size, np.nan), STEP_LOOP, 12e6)
    with pytest.raises(waves.WaveError):
        lb.step_fit(t, np.zeros(t.size), STEP_LOOP, 0.0)


def test_lock_frequency_in_ppm_of_a_known_period():
    fb = np.arange(40) * 5e-9 * (1 + 10e-6)         # 10 ppm slow periods: the output 10 ppm low
    assert lb.lock_frequency_ppm(fb) == pytest.approx(-10.0, abs=0.01)
    fb = np.arange(40) * 5e-9 / (1 + 30e-6)
    assert lb.lock_frequency_ppm(fb) == pytest.approx(30.0, abs=0.01)
    # only the last 20 periods count
    early = np.concatenate([np.arange(20) * 5.1e-9, 20 * 5.1e-9 + np.arange(1, 22) * 5e-9])
    assert lb.lock_frequency_ppm(early) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(waves.WaveError):
        lb.lock_frequency_ppm(fb[:10])
    with pytest.raises(waves.WaveError):
        lb.lock_frequency_ppm(fb[::-1])


def test_bench_failures_of_an_unsettled_loop_and_an_output_off_frequency():
    good = {"settled": 1.0, "f_lock_ppm": 3.0, "cycles_run": 80, "pok_share": 1.0, "pok_ok": 1.0}
    assert lb.bench_failures(good) == []
    capped = lb.bench_failures(dict(good, settled=0.0, cycles_run=320))
    assert len(capped) == 1 and "cap of 320" in capped[0]
    off = lb.bench_failures(dict(good, f_lock_ppm=-25.0))
    assert len(off) == 1 and "-25 ppm" in off[0]
    assert len(lb.bench_failures(dict(good, settled=0.0, f_lock_ppm=21.0))) == 2
    assert lb.bench_failures(dict(good, f_lock_ppm=19.9)) == []
    assert lb.bench_failures({"settled": 1.0, "cycles_run": 80})            # missing: fails
    assert lb.bench_failures(dict(good, f_lock_ppm=float("nan")))


def test_bench_failures_of_a_locked_loop_whose_sampler_misses_it():
    good = {"settled": 1.0, "f_lock_ppm": 3.0, "cycles_run": 80, "pok_share": 1.0, "pok_ok": 1.0}
    miss = lb.bench_failures(dict(good, pok_share=0.95, pok_ok=0.0))
    assert len(miss) == 1 and "95 %" in miss[0]
    # no lock to judge: only the loop's own failures
    assert len(lb.bench_failures(dict(good, settled=0.0, pok_share=0.0, pok_ok=0.0))) == 1
    assert len(lb.bench_failures(dict(good, f_lock_ppm=30.0, pok_share=0.0, pok_ok=0.0))) == 1
    for key in ("pok_share", "pok_ok"):
        broken = dict(good)
        del broken[key]
        assert lb.bench_failures(broken)                                     # missing: fails
    assert lb.bench_failures(dict(good, pok_ok=float("nan")))


def test_pok_is_read_where_fb_falls_in_the_last_cycles():
    t, ref, fb, clk, vctrl, isup = record(np.full(59, 13.0))
    high = np.full_like(t, VDD)
    assert lb.pok_figures(t, fb, high, VDD) == {"pok_share": 1.0, "pok_ok": 1.0}
    # pok low over one of the last 20 cycles' middles (fb falls 1.6 ns after its rise)
    falls = waves.crossings(t, fb, VDD / 2, "fall")
    dip = np.where(np.abs(t - falls[-5]) < 0.3e-9, 0.0, VDD)
    assert lb.pok_figures(t, fb, dip, VDD) == {"pok_share": 0.95, "pok_ok": 0.0}
    # low where fb rises but high where it falls: every reading high
    rises = waves.crossings(t, fb, VDD / 2, "rise")
    edge = np.where(np.min(np.abs(t[:, None] - rises[None, -20:]), axis=1) < 0.3e-9, 0.0, VDD)
    assert lb.pok_figures(t, fb, edge, VDD)["pok_ok"] == 1.0
    # a dip before the last 20 cycles does not count
    early = np.where(np.abs(t - falls[-25]) < 0.3e-9, 0.0, VDD)
    assert lb.pok_figures(t, fb, early, VDD)["pok_ok"] == 1.0
    # pok at 40 % of the supply is low; all low
    assert lb.pok_figures(t, fb, np.full_like(t, 0.4 * VDD), VDD) == {"pok_share": 0.0, "pok_ok": 0.0}
    with pytest.raises(waves.WaveError):
        lb.pok_figures(t[: t.size // 4], fb[: t.size // 4], high[: t.size // 4], VDD)   # 15 cycles
    with pytest.raises(waves.WaveError):
        lb.pok_figures(t, fb, high[:-1], VDD)
    with pytest.raises(waves.WaveError):
        lb.pok_figures(t, fb, np.full_like(t, np.nan), VDD)


def test_mosfets_count_through_the_levels():
    text = """* a comment: Xnot a device
.subckt inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends inv
.subckt two a y vdd vss
x1 a b vdd vss inv
x2 b y vdd vss inv
XR b vss vss sky130_fd_pr__res_high_po w=0.35 l=30
XC b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends two
.subckt top a y vdd vss
xa a m vdd vss two
xb m
+ y vdd vss inv
Xl m vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; a lone device
.ends top
"""
    assert lb.mosfets(text, "inv") == 2 and lb.mosfets(text, "two") == 4 and lb.mosfets(text, "top") == 7
    with pytest.raises(lb.ngspice.NgspiceError, match="no subcircuit"):
        lb.mosfets(text, "nothing")
    with pytest.raises(lb.ngspice.NgspiceError, match="no subcircuit"):
        lb.mosfets(text.replace(".subckt inv", ".subckt inverter"), "two")
    with pytest.raises(lb.ngspice.NgspiceError, match="twice"):
        lb.mosfets(text + ".subckt inv a y\n.ends inv\n", "top")


def test_the_macro_counts_the_samplers_mosfets():
    r = lb.corners.ROOT
    text = "\n".join(p.read_text() for p in sorted((r / "blocks").glob("*.spice")))
    text += "\n".join((r / f).read_text() for f in ("models/coil.spice", "netlists/fbdiv.spice",
                                                     "netlists/dcc.spice", "netlists/athalf.spice"))
    assert lb.mosfets(text, "lock_sampler") == 30
    assert lb.mosfets(text, "athalf") == lb.mosfets(text.replace("xls    vdd vss ref fb up dn pok lock_sampler",
                                                                 ""), "athalf") + 30


def test_vtune_preset_takes_back_the_push_charge():
    # C2 rose 20 mV and C1 1 mV: (0.6 + 0.7) pF x 20 mV + 40 pF x 1 mV = 66 fC over 0.7 pF
    assert lb.vtune_preset(0.02, 0.001, 0.7e-12, 0.6e-12, 40e-12) == pytest.approx(0.0942857, rel=1e-5)
    assert lb.vtune_preset(-0.02, 0.0, 0.7e-12, 0.6e-12, 40e-12) < 0     # a push down: preset above
    with pytest.raises(waves.WaveError):
        lb.vtune_preset(0.02, 0.001, 0.0, 0.6e-12, 40e-12)
    with pytest.raises(waves.WaveError):
        lb.vtune_preset(float("nan"), 0.001, 0.7e-12, 0.6e-12, 40e-12)


def test_node_presets_take_the_off_bits_kicked_nodes_only():
    nodes = {"xdut.xbank.a3": (0.85, 0.08), "xdut.xbank.bb3": (0.85, 0.0002),
             "xdut.xbank.c3": (0.80, -0.03), "xdut.xbank.a0": (0.0, 0.015)}
    # band 7: bits 0 to 2 on, bit 3 off
    assert lb.node_presets(nodes, 7) == {"xdut.xbank.a3": pytest.approx(0.77),
                                         "xdut.xbank.c3": pytest.approx(0.83)}
    # band 8: bit 3 on, bit 0 off
    assert lb.node_presets(nodes, 8) == {"xdut.xbank.a0": pytest.approx(-0.015)}
    with pytest.raises(waves.WaveError):
        lb.node_presets({"xdut.xvco.ng": (0.7, 0.01)}, 7)


def test_session_reads_only_the_recent_cycles_and_counts_its_cost(tmp_path):
    deck = ("rc\nv1 a 0 pulse(0 1 0 1n 1n 4n 10n)\nr1 a b 1k\nc1 b 0 1p\n.tran 10p 300n\n"
            ".save v(b) v(a)\n.control\nrun\n.endc\n.end\n")
    session = lb.Session(tmp_path, "rc", deck)
    session.advance(50e-9)
    session.advance(100e-9)
    session.advance(150e-9)
    t, (vb, va) = session.recent(["v(b)", "v(a)"], 120e-9, "r.dat")
    assert t[0] == pytest.approx(100e-9, abs=0.05e-9) and t[-1] == pytest.approx(150e-9, abs=0.05e-9)
    full_t, (full_b, full_a) = session.vectors(["v(b)", "v(a)"], "f.dat")
    assert np.allclose(vb, np.interp(t, full_t, full_b)) and np.allclose(va, np.interp(t, full_t, full_a))
    assert va.max() == pytest.approx(1.0)                       # v(a), not v(b), in its column
    t2, _ = session.recent(["v(b)"], 10e-9, "s.dat")            # before every stop: all of it
    assert t2[0] == 0.0
    cost = session.cost()
    assert cost["timepoints"] >= 15000 and cost["iterations"] >= cost["timepoints"]
    assert cost["cpu_s"] >= 0
    session.advance(200e-9)                                     # the run goes on after a slice
    assert session.cost()["timepoints"] > cost["timepoints"]
    with pytest.raises(Exception):
        session.recent(["v(nowhere)"], 120e-9, "x.dat")
    session.close(check=False)


def test_loop_deck_saves_and_writes_the_vectors_the_bench_reads():
    text = (lb.corners.ROOT / "benches" / "loop.sp").read_text()
    saves = [line.split()[1:] for line in text.splitlines() if line.startswith(".save ")]
    writes = [line.split()[2:] for line in text.splitlines() if line.startswith("wrdata loop.dat ")]
    assert len(saves) == 1 and len(writes) == 1
    assert tuple(writes[0]) == lb.LOOP_VECTORS
    assert set(lb.LOOP_VECTORS) <= set(saves[0])
    assert f"v({lb.TAIL_GATE})" in lb.LOOP_VECTORS


def test_ref_step_response_of_a_known_step_up_and_down():
    k = np.arange(80)
    before = np.full(30, 2.4e9)
    up = 2.4e9 + 12e6 * (1 - np.exp(-k / 8.0))
    t_fb = edges_of(np.concatenate([before, up]), 1e-9)
    t_edge = t_fb[30] + 1e-12                  # the step's first reference edge, just after fb's
    times, delta, f_before = lb.ref_step_response(t_fb, t_edge)
    assert f_before == pytest.approx(2.4e9, rel=1e-9)
    assert delta[-1] == pytest.approx(12e6 * (1 - np.mean(np.exp(-k[-3:] / 8.0))), rel=1e-3)
    assert delta[0] < 0.2 * 12e6
    assert np.all(times > -5e-9) and times[-1] == pytest.approx(t_fb[-2] - t_edge, abs=6e-9)
    down = edges_of(np.concatenate([before, 4.8e9 - up]), 1e-9)
    _, d_down, _ = lb.ref_step_response(down, down[30] + 1e-12)
    assert d_down[-1] == pytest.approx(-delta[-1], rel=1e-3)
    with pytest.raises(waves.WaveError):
        lb.ref_step_response(t_fb, t_fb[10])     # too few edges before the step
    with pytest.raises(waves.WaveError):
        lb.ref_step_response(t_fb, t_fb[-3])     # too few after it


def test_step_reference_steps_the_period_without_a_phase_jump(tmp_path):
    deck = ("ref\nvref refsrc 0 pulse(0 1.8 0.7n 50p 50p 2.45n 5n)\nrref refsrc ref 50\n"
            "cref ref 0 10f\n.tran 8p 200n 0 8p\n.save v(ref)\n.control\nrun\n.endc\n.end\n")
    session = lb.Session(tmp_path, "ref", deck)
    session.advance(10e-9)
    t_alter = lb.step_reference(session, 0.7e-9, 4, 1.8, step_hz=1e6, after=6)
    t, (ref,) = session.vectors(["v(ref)"], "ref.dat")
    session.close()
    edges = waves.crossings(t, ref, 0.9, "rise")
    assert t_alter == pytest.approx(0.7e-9 + 4.75 * 5e-9)
    periods = np.diff(edges)
    old, new = periods[edges[1:] <= t_alter], periods[edges[:-1] > t_alter]
    assert old == pytest.approx(np.full(old.size, 5e-9), abs=1e-13)
    assert new.size >= 6 and new == pytest.approx(np.full(new.size, 1 / 201e6), abs=1e-13)
    # the first edge of the new period comes where the old wave would have put it
    first = edges[edges > t_alter][0]
    assert first == pytest.approx(edges[0] + 5 * 5e-9, abs=1e-13)


def test_the_model_table_takes_the_loops_time_step():
    from athalf import blockparams
    assert blockparams.VCO_STEP == pytest.approx(lb.STEP, rel=1e-12)


def test_c1_pull_of_a_known_charging_current_and_its_sign():
    t = np.linspace(0, 30 * 5e-9, 200001)
    t_ref = 0.2e-9 + 5e-9 * np.arange(30)
    mid = 0.76 + 1e-6 * t / 1e-6                # C1 creeping up: no part in the pull
    ripple = 7e-3 * np.sin(2 * np.pi * 4.8e9 * t)
    up = lb.c1_pull(t, mid + 1e-3 + ripple, mid, t_ref, 10e3, 100e-6)
    assert up == pytest.approx(1e-3 * 5e-9 / (10e3 * 100e-6), rel=0.01)     # 5 ps, fb lagging
    down = lb.c1_pull(t, mid - 2e-3 + ripple, mid, t_ref, 10e3, 100e-6)
    assert down == pytest.approx(-2 * up, rel=0.01)
    with pytest.raises(waves.WaveError):
        lb.c1_pull(t, mid, mid, t_ref, 0.0, 100e-6)
    with pytest.raises(waves.WaveError):
        lb.c1_pull(t, mid, mid, t_ref[:10], 10e3, 100e-6)


def test_settled_also_needs_c1_at_rest():
    flat = np.full(60, -22.0e-12)
    assert lb.settled(flat, 0.5e-12)
    assert lb.settled(flat, -2.9e-12)
    assert not lb.settled(flat, -3.2e-12)       # the offsets stand still at a turn of C1's tail
    assert not lb.settled(flat, 6e-12)
    assert lb.settled(flat, -0.9e-12, most=1e-12) and not lb.settled(flat, -2e-12, most=1e-12)
    with pytest.raises(waves.WaveError):
        lb.settled(flat, float("nan"))


def test_rest_offset_of_a_known_pull_and_its_sign():
    offsets = np.concatenate([np.full(20, -14.2e-12), np.full(20, -13.0e-12)])
    rest, drift = lb.rest_offset(offsets, -1.0e-12, -2.2e-12)
    assert rest == pytest.approx(-12.0e-12, abs=1e-16)      # fb leads by 13 ps, 1 ps of it C1's
    assert drift == pytest.approx(0.0, abs=1e-16)
    assert lb.rest_offset(offsets, 1.0e-12)[0] == pytest.approx(-14.0e-12, abs=1e-16)   # sign
    assert lb.rest_offset(offsets, -2.0e-12)[0] == pytest.approx(-11.0e-12, abs=1e-16)  # twice
    assert lb.rest_offset(offsets, -1.0e-12)[1] is None


def test_settled_on_the_rest_offsets():
    # the offsets still move 1.2 ps between the two 20-cycle means, all of it C1's charging
    offsets = np.concatenate([np.linspace(-30, -14.2, 20), np.full(20, -14.2), np.full(20, -13.0)]) * 1e-12
    assert not lb.settled(offsets, -1.0e-12)                    # the plain means drift 1.2 ps
    assert lb.settled(offsets, -1.0e-12, -2.2e-12)              # the rest offsets do not
    assert not lb.settled(offsets, 1.0e-12, 2.2e-12)            # the pull's sign swapped: 2.4 ps
    assert not lb.settled(offsets, -2.0e-12, -4.4e-12)          # twice the pull: 1.2 ps
    assert not lb.settled(offsets, -0.5e-12, -1.1e-12)          # half of it: 0.6 ps
    assert not lb.settled(offsets, -3.5e-12, -4.7e-12)          # at rest, but the pull is 3.5 ps
    wide = offsets.copy()
    wide[-3] += 3.5e-12
    assert not lb.settled(wide, -1.0e-12, -2.2e-12)             # the offsets' own peak to peak
    with pytest.raises(waves.WaveError):
        lb.settled(offsets, -1.0e-12, float("nan"))
    with pytest.raises(waves.WaveError):
        lb.settled(offsets, None, -2.2e-12)
    with pytest.raises(waves.WaveError):
        lb.rest_offset(offsets[:30], -1.0e-12, -2.2e-12)        # fewer than 2 x 20 offsets
    with pytest.raises(waves.WaveError):
        lb.rest_offset(offsets[:10], -1.0e-12)


def recorded_checks():
    """tests/cases/loop_checks.csv: each corner's checks as {corner: [(cycle, pull, pull_before,
    offsets)]}, in s."""
    rows = {}
    lines = [x for x in (CASES / "loop_checks.csv").read_text().splitlines() if x and not x.startswith("#")]
    assert lines[0] == "corner,cycle,pull_ps,pull_before_ps,offsets_ps"
    for line in lines[1:]:
        corner, cycle, pull, before, offsets = line.split(",")
        values = np.array([float(x) for x in offsets.split()]) * 1e-12
        assert values.size == 2 * lb.LAST
        rows.setdefault(corner, []).append((int(cycle), float(pull) * 1e-12, float(before) * 1e-12, values))
    return rows


def test_the_rest_offset_settles_the_recorded_loops_sooner_and_agrees():
    checks = recorded_checks()
    assert sorted(checks) == ["ff_cold", "ss_hot", "tt"]
    for corner, old, new in (("tt", 110, 80), ("ss_hot", 150, 130), ("ff_cold", 140, 120)):
        rows = checks[corner]
        # the earlier test (C1's pull within 1 ps, the plain means) stops where the run stopped
        first_old = next(c for c, p, b, o in rows if lb.settled(o, p, most=1e-12))
        first_new = next(c for c, p, b, o in rows if lb.settled(o, p, b))
        assert (first_old, first_new) == (old, new), corner
        rest = {c: lb.rest_offset(o, p)[0] for c, p, b, o in rows}
        assert abs(rest[new] - rest[old]) < 0.06e-12, corner
        # the plain mean at the earlier stop is farther off
        plain = {c: float(np.mean(o[-lb.LAST:])) for c, p, b, o in rows}
        assert abs(plain[new] - rest[old]) > 0.15e-12, corner


def test_feedback_period_means_of_a_ramp_and_a_constant():
    t = np.linspace(0, 100e-9, 100001)
    t_fb = 1e-9 + 5e-9 * np.arange(15)
    ramp = lb.feedback_period_means(t_fb, t, 2e6 * t)            # 2 mV a ns
    mids = 0.5 * (t_fb[1:] + t_fb[:-1])[2:]
    assert ramp == pytest.approx(2e6 * mids, rel=1e-6)
    assert lb.feedback_period_means(t_fb, t, np.full_like(t, 0.736)) == pytest.approx(np.full(12, 0.736))


def test_rising_drops_a_repeated_time_point():
    t, (a, b) = lb.rising([0.0, 1.0, 2.0, 2.0, 3.0, 2.5, 4.0], [np.arange(7), -np.arange(7)])
    assert list(t) == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert list(a) == [0, 1, 2, 4, 6] and list(b) == [0, -1, -2, -4, -6]


def test_static_phase_error_is_the_worse_of_the_plain_mean_and_the_rest_offset():
    # the clean-clone CI run's tt and ff_cold figures: each order of the two sizes
    assert lb.static_phase_error(13.49e-12, 11.92e-12) == pytest.approx(13.49e-12, abs=1e-18)
    assert lb.static_phase_error(9.47e-12, 9.64e-12) == pytest.approx(9.64e-12, abs=1e-18)
    assert lb.static_phase_error(-9.47e-12, -9.64e-12) == pytest.approx(9.64e-12, abs=1e-18)   # feedback leads
    assert lb.static_phase_error(5e-12, -7e-12) == pytest.approx(7e-12, abs=1e-18)             # sizes, not values
    assert lb.static_phase_error(-7e-12, 5e-12) == pytest.approx(7e-12, abs=1e-18)
    with pytest.raises(waves.WaveError):
        lb.static_phase_error(float("nan"), 5e-12)
    with pytest.raises(waves.WaveError):
        lb.static_phase_error(5e-12, float("inf"))


def lock_record(offset_ps, gap_v):
    """A locked record (record()) with feedback OFFSET_PS behind and vctrl GAP_V above C1's
    node, as LOOP_VECTORS: 10 kohm and 100 uA make C1's pull GAP_V x 5 ps/mV."""
    t, ref, fb, clk, vctrl, isup = record(np.full(59, offset_ps))
    mid = vctrl - gap_v
    return t, [ref, fb, clk, vctrl, isup, vctrl, mid, np.zeros_like(t), np.full_like(t, VDD)]


def test_lock_figures_take_the_worse_of_the_two_in_both_orders(monkeypatch):
    real = lb.analyse
    monkeypatch.setattr(lb, "analyse", lambda *a: real(*a[:7]))      # no gain fit on a flat vtune
    loop = (100e-6, 200e6, 10e3, 100e-12, 10e-12)
    # fb lags 13 ps; C1's pull +2 ps: at rest 11 ps, the plain mean the worse
    figures, _ = lb.lock_figures(*lock_record(13.0, 0.4e-3), loop, 59, VDD)
    assert figures["c1_pull_ps"] == pytest.approx(2.0, abs=0.02)
    assert figures["rest_offset_ps"] == pytest.approx(11.0, abs=0.05)
    assert figures["static_phase_error_raw_ps"] == pytest.approx(13.0, abs=0.05)
    assert figures["static_phase_error_ps"] == pytest.approx(13.0, abs=0.05)
    # C1's pull -2 ps: at rest 15 ps, the rest offset the worse
    figures, _ = lb.lock_figures(*lock_record(13.0, -0.4e-3), loop, 59, VDD)
    assert figures["rest_offset_ps"] == pytest.approx(15.0, abs=0.05)
    assert figures["static_phase_error_raw_ps"] == pytest.approx(13.0, abs=0.05)
    assert figures["static_phase_error_ps"] == pytest.approx(15.0, abs=0.05)
    assert figures["settled"] == 1.0 and figures["cycles_run"] == 59
    assert figures["f_lock_ppm"] == pytest.approx(0.0, abs=0.5)
    t, vectors = lock_record(13.0, 0.4e-3)
    with pytest.raises(waves.WaveError):
        lb.lock_figures(t[: t.size // 4], [v[: t.size // 4] for v in vectors], loop, 59, VDD)   # 15 cycles


def test_closed_loop_refuses_vectors_that_do_not_start_with_the_benchs():
    with pytest.raises(Exception, match="LOOP_VECTORS"):
        lb.closed_loop("/nonexistent", "", 1e-9, VDD, 10e3, 100e-6, names=("v(vdd)",) + lb.LOOP_VECTORS)


class RecordSession:
    """A stand-in for loopbench.Session over a locked record (lock_record): its checks read
    the record's last cycles, and the vectors asked for at the end are kept."""

    def __init__(self, folder, name, text):
        self.t, self.columns = lock_record(13.0, 0.4e-3)
        self.time, self.asked, self.commands = 0.0, [], []
        self.proc = type("Proc", (), {"returncode": 0})()
        RecordSession.last = self

    def advance(self, t_stop):
        self.time = t_stop

    def command(self, *lines):
        self.commands.extend(lines)

    def recent(self, names, t_from, file):
        index = [lb.LOOP_VECTORS.index(n) for n in names]
        return self.t, [self.columns[k] for k in index]

    def cost(self):
        return {"cpu_s": 1.0, "iterations": 10, "timepoints": 5, "rejected": 0}

    def vectors(self, names, file):
        self.asked.append(tuple(names))
        return self.t, [self.columns[k % len(self.columns)] for k in range(len(names))]

    def close(self, check=True):
        pass


def test_closed_loop_writes_every_vector_asked_for_with_and_without_the_step(monkeypatch):
    monkeypatch.setattr(lb, "Session", RecordSession)
    monkeypatch.setattr(lb.time, "perf_counter", lambda: 0.0)
    extra = lb.LOOP_VECTORS + ("v(vdd)", "v(vss)")
    checks = []
    t, vectors, cycles, t_end, (at_step, at_end) = lb.closed_loop("/tmp", "", 1e-9, VDD, 10e3, 100e-6, cap=450,
                                                                  step=False, names=extra, checks=checks)
    assert RecordSession.last.asked == [extra] and len(vectors) == len(extra)
    assert cycles == lb.FIRST_CHECK and checks[-1]["settled"] and checks[-1]["cycles"] == lb.FIRST_CHECK
    assert checks[-1]["c1_pull_ps"] == pytest.approx(2.0, abs=0.02)
    assert t_end == RecordSession.last.time and at_end is at_step
    assert not any("alter" in c for c in RecordSession.last.commands)            # no reference step
    lb.closed_loop("/tmp", "", 1e-9, VDD, 10e3, 100e-6)
    assert RecordSession.last.asked == [lb.LOOP_VECTORS]
    assert any(c.startswith("alter @vref[pulse]") for c in RecordSession.last.commands)   # the step


def test_near_settled_reads_each_bound_and_needs_forty_offsets():
    rng = np.random.default_rng(3)
    calm = -9.5e-12 + 0.5e-12 * rng.standard_normal(40)
    calm = np.clip(calm, -10.7e-12, -8.3e-12)                         # 2.4 ps peak to peak at most
    assert lb.near_settled(calm, 0.5e-12, 0.5e-12)
    # peak to peak: 5 ps is near (within 2 x 3 ps), 7 ps is not
    assert lb.near_settled(np.linspace(-12e-12, -7e-12, 40), 0.0, 0.0) is False   # its drift 2.5 ps
    wide = np.tile([-12e-12, -7e-12], 20)
    assert lb.near_settled(wide, 0.0, 0.0)
    assert not lb.near_settled(np.tile([-12e-12, -5e-12], 20), 0.0, 0.0)
    # the rest drift: 0.9 ps near, 1.1 ps not, either sign
    step = np.concatenate([np.full(20, -9e-12), np.full(20, -9.9e-12)])
    assert lb.near_settled(step, 0.0, 0.0)
    assert lb.near_settled(-step - 18.9e-12, 0.0, 0.0)
    step = np.concatenate([np.full(20, -9e-12), np.full(20, -10.1e-12)])
    assert not lb.near_settled(step, 0.0, 0.0)
    assert not lb.near_settled(-step - 19.1e-12, 0.0, 0.0)
    # C1's pull: within SETTLE_PULL, either sign
    flat = np.full(40, -9e-12)
    assert lb.near_settled(flat, 2.9e-12, 2.9e-12) and lb.near_settled(flat, -2.9e-12, -2.9e-12)
    assert not lb.near_settled(flat, 3.1e-12, 3.1e-12) and not lb.near_settled(flat, -3.1e-12, -3.1e-12)
    assert not lb.near_settled(flat[:39], 0.0, 0.0)                  # fewer than 2 x LAST offsets
    with pytest.raises(waves.WaveError):
        lb.near_settled(np.concatenate([flat[:39], [np.nan]]), 0.0, 0.0)


def test_closed_loop_checks_every_near_segment_once_near(monkeypatch):
    """A record that never settles but stays near: checks every NEAR_SEGMENT cycles after the
    first, up to the cap."""
    monkeypatch.setattr(lb, "Session", RecordSession)
    monkeypatch.setattr(lb.time, "perf_counter", lambda: 0.0)
    monkeypatch.setattr(lb, "settled", lambda *a, **k: False)
    monkeypatch.setattr(lb, "near_settled", lambda *a, **k: True)
    checks = []
    lb.closed_loop("/tmp", "", 1e-9, VDD, 10e3, 100e-6, cap=80, step=False, checks=checks)
    assert [c["cycles"] for c in checks] == [60, 65, 70, 75, 80]
    monkeypatch.setattr(lb, "near_settled", lambda *a, **k: False)
    checks = []
    lb.closed_loop("/tmp", "", 1e-9, VDD, 10e3, 100e-6, cap=80, step=False, checks=checks)
    assert [c["cycles"] for c in checks] == [60, 70, 80]


def test_stand_ins_are_model_parameters_and_complete_the_measured_ones(capsys):
    from athalf import behaviour
    assert set(lb.IDLE_STAND_INS) <= set(behaviour.NEEDED)
    measured = {k: 1.0 for k in behaviour.NEEDED if k not in lb.IDLE_STAND_INS}
    out = lb.with_stand_ins(measured)
    assert set(behaviour.NEEDED) <= set(out)
    assert out["tau_lag_s"] == lb.IDLE_STAND_INS["tau_lag_s"] and out["r_tune_ohm"] == 1.0
    assert "stand-ins, not measured" in capsys.readouterr().out


def test_stand_ins_never_replace_a_measurement_nor_hide_a_missing_one():
    from athalf import behaviour
    measured = {k: 1.0 for k in behaviour.NEEDED if k not in lb.IDLE_STAND_INS}
    with pytest.raises(lb.ngspice.NgspiceError, match="tau_lag_s"):
        lb.with_stand_ins({**measured, "tau_lag_s": 60e-12})
    del measured["icp_gain_a"]
    with pytest.raises(lb.ngspice.NgspiceError, match="icp_gain_a"):
        lb.with_stand_ins(measured)
