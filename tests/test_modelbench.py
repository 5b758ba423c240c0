"""Tests of athalf/modelbench.py's figures on inputs with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from athalf import modelbench as mb


@pytest.mark.parametrize("start", [0.376, 0.62])
def test_settle_after_of_an_exponential_from_either_side(start):
    t = np.linspace(0, 1e-6, 100001)
    t0, tau, final = 100e-9, 4.6e-9, 0.4916
    y = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    expect = tau * math.log(abs(start - final) / 0.001)
    assert mb.settle_after(t, y, t0, 0.001) == pytest.approx(expect, rel=0.01)


def test_settle_after_fails_when_not_settled_or_outside():
    t = np.linspace(0, 1e-6, 1001)
    y = np.where(t > 0.95e-6, 1.0, 0.0)
    with pytest.raises(mb.ModelBenchError):
        mb.settle_after(t, y, 0.1e-6, 0.001)
    with pytest.raises(mb.ModelBenchError):
        mb.settle_after(t, np.zeros_like(t), 2e-6, 0.001)
    y = np.zeros_like(t)
    y[3] = np.nan
    with pytest.raises(mb.ModelBenchError):
        mb.settle_after(t, y, 0.1e-6, 0.001)


def test_settle_after_is_zero_when_never_out():
    t = np.linspace(0, 1e-6, 1001)
    assert mb.settle_after(t, np.full_like(t, 0.49), 0.1e-6, 0.001) == 0.0


def test_band_code_reads_the_bits_lowest_first():
    vdd = 1.8
    b0, b1, b2, b3 = (np.array([vdd, 0.0]), np.array([0.0, vdd]), np.array([vdd, 0.0]),
                      np.array([0.0, vdd]))
    assert list(mb.band_code([b0, b1, b2, b3], vdd)) == [5, 10]
    assert list(mb.band_code([b3, b2, b1, b0], vdd)) == [10, 5]


def test_rising_finds_the_first_rise_or_none():
    t = np.linspace(0, 10, 1001)
    v = np.where((t > 3) & (t < 5), 1.8, 0.0) + np.where(t > 7, 1.8, 0.0)
    assert mb.rising(t, v, 0.9) == pytest.approx(3.0, abs=0.01)
    assert mb.rising(t, np.zeros_like(t), 0.9) is None


def test_cold_start_fails_without_the_logic_library(tmp_path):
    with pytest.raises(mb.ModelBenchError, match="cosimulation library"):
        mb.cold_start(tmp_path, {"vdd": 1.8}, tmp_path / "missing.so")


# ---- the cold start's settled level

def test_settled_level_of_a_known_exponential_and_its_drift():
    t = np.linspace(0, 4e-6, 40001)
    v = 1.12 + 0.02 * np.exp(-t / 0.5e-6)
    band = np.full(t.shape, 6)
    level, drift = mb.settled_level(t, v, band, 1e-6)
    # the exact means over 3..4 us and 2..3 us
    mean = lambda a, b: 1.12 + 0.02 * 0.5e-6 * (math.exp(-a / 0.5e-6) - math.exp(-b / 0.5e-6)) / (b - a)
    assert level == pytest.approx(mean(3e-6, 4e-6), abs=1e-7)
    assert drift == pytest.approx(mean(3e-6, 4e-6) - mean(2e-6, 3e-6), abs=1e-7)
    assert drift < 0                        # falling: the later mean is the lower
    up, up_drift = mb.settled_level(t, 2.24 - v, band, 1e-6)
    assert up == pytest.approx(2.24 - level, abs=1e-9) and up_drift == pytest.approx(-drift, abs=1e-9)


def test_settled_level_fails_on_a_short_run_a_band_change_or_garbled_data():
    t = np.linspace(0, 4e-6, 4001)
    v = np.full(t.shape, 1.0)
    band = np.where(t > 3.5e-6, 7, 6)
    with pytest.raises(mb.ModelBenchError, match="band"):
        mb.settled_level(t, v, band, 1e-6)
    with pytest.raises(mb.ModelBenchError):
        mb.settled_level(t, v, np.full(t.shape, 6), 2.5e-6)       # no two spans
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(mb.ModelBenchError):
        mb.settled_level(t, bad, np.full(t.shape, 6), 1e-6)
    with pytest.raises(mb.ModelBenchError):
        mb.settled_level(t[::-1], v, np.full(t.shape, 6), 1e-6)


def test_cold_deck_runs_on_past_lock_and_prints_its_cost(tmp_path, monkeypatch):
    from athalf import behaviour
    monkeypatch.setattr(behaviour, "model_params", lambda measured: "* params\n")
    monkeypatch.setattr(behaviour, "osdi", lambda: tmp_path / "vco.osdi")
    monkeypatch.setattr(mb.ngspice, "header_text", lambda corner: "* header\n")
    monkeypatch.setattr(mb.ngspice, "netlist_text", lambda: "* cells\n")
    deck = mb.cold_deck({"band_f_hz": [[2.2e9, 2.4e9, 2.6e9]], "corner": "tt"}, tmp_path / "x.so", 1.8)
    lines = deck.split("\n")
    tran = [line for line in lines if line.startswith(".tran")][0]
    assert float(tran.split()[2]) == pytest.approx(mb.COLD_T_STOP + mb.COLD_AFTER_LOCK)
    assert "stop when v(lock) > 0.9" in lines and f"stop when time > {mb.COLD_T_STOP:.6g}" in lines
    k = lines.index("if vlock > 0.9")
    assert lines[k + 1:k + 6] == ["delete all", f"let tend = tlock + {mb.COLD_AFTER_LOCK:.6g}",
                                  "stop when time > $&tend", "resume", "end"]
    assert behaviour.RUSAGE in lines
    # the logic's 16 inputs, highest first: pok (in_vec[11]) after fb200; d_cosim's delay 1 ps
    ctrl = [line for line in lines if line.startswith("actrl ")][0]
    ins = ctrl.split("[")[1].split("]")[0].split()
    assert len(ins) == 16 and ins[:5] == ["drst", "dclk", "dfb50", "dfb200", "dpok"]
    assert [line for line in lines if " d_cosim " in line][0].endswith(" delay=1e-12")
    assert "eprint xm.dref > ref_events.txt" in lines and "eprint xm.dfb > fb_events.txt" in lines


def _runs(monkeypatch, cold_band, locked=1):
    """model_runs on stubs: measure returns table TABLE's band_full [7] and TABLE_WIDE's
    [6, 7, 8]; the cold start ends on COLD_BAND. Returns (model_runs' result, calls)."""
    calls = []

    def measure(folder, corner, jobs=2, table="full"):
        calls.append(("measure", Path(folder).name, table, jobs))
        return {"table": table, "band_full": [7] if table == "lock" else [6, 7, 8]}

    def step(folder, measured):
        calls.append(("step", Path(folder).name, measured["table"]))
        return {"step_misfit_pct": 1.6}, None

    def cold(folder, measured):
        calls.append(("cold", Path(folder).name, measured["table"]))
        return {"cold_locked": locked, "cold_band": cold_band}, ("waves", measured["table"])
    monkeypatch.setattr(mb.blockparams, "measure", measure)
    monkeypatch.setattr(mb, "step_run", step)
    monkeypatch.setattr(mb, "cold_start", cold)
    return mb.model_runs(Path("/nonexistent"), "tt"), calls


def test_model_runs_take_table_lock_when_the_cold_start_ends_on_its_band(monkeypatch):
    (m, step, cold, waves_, rerun), calls = _runs(monkeypatch, 7)
    assert (mb.TABLE, mb.TABLE_WIDE) == ("lock", "loop")
    assert calls == [("measure", "blocks", "lock", 1), ("step", "step", "lock"), ("cold", "cold", "lock")]
    assert rerun == 0 and m["table"] == "lock" and waves_ == ("waves", "lock")
    # no lock: blockparams' lock point stands, no rerun
    (_, _, _, _, rerun), calls = _runs(monkeypatch, 6, locked=0)
    assert rerun == 0 and len(calls) == 3


def test_model_runs_measure_the_neighbours_when_the_cold_start_ends_on_a_stand_in(monkeypatch):
    (m, step, cold, waves_, rerun), calls = _runs(monkeypatch, 8)
    assert rerun == 1 and m["table"] == "loop" and waves_ == ("waves", "loop")
    assert calls[3:] == [("measure", "blocks_wide", "loop", 1), ("step", "step_wide", "loop"),
                         ("cold", "cold_wide", "loop")]
    assert mb.full_bands({}) == list(range(16)) and mb.full_bands({"band_full": [7.0]}) == [7]


# ---------------------------------------------------------------- the cold start's offset settling

T_REF = 5e-9


def decaying_offsets(start, final, tau=150e-9, t0=0.2e-6, n=1200):
    """Offsets at reference edges every 5 ns: START until T0, then FINAL + (START - FINAL)
    exp(-(t - T0)/TAU); and the settle time that a band of 10 ps must give (the first edge
    after the last one out of the band)."""
    t = np.arange(n) * T_REF + T_REF
    y = np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))
    return t, y


@pytest.mark.parametrize("start,final", [(300e-12, 12e-12), (-300e-12, 12e-12),
                                         (300e-12, -14e-12), (-250e-12, -14e-12)])
def test_settle_to_mean_of_a_decay_from_either_side_to_either_sign(start, final):
    t, y = decaying_offsets(start, final)
    t0 = 0.1e-6
    settle, mean = mb.settle_to_mean(t, y, t0, 10e-12, 1e-6)
    assert mean == pytest.approx(final, abs=1e-15)
    # |start - final| exp(-x / tau) = 10 ps, from 0.2 us on; settle counts from T0
    expect = 0.2e-6 - t0 + 150e-9 * math.log(abs(start - final) / 10e-12)
    assert settle == pytest.approx(expect, abs=T_REF)
    # a band twice as wide settles tau ln 2 (104 ns) sooner: a factor of 2 shows
    wide, _ = mb.settle_to_mean(t, y, t0, 20e-12, 1e-6)
    assert settle - wide == pytest.approx(150e-9 * math.log(2), abs=T_REF)


def test_settle_to_mean_counts_from_t0_and_is_zero_when_never_out():
    t, y = decaying_offsets(300e-12, 0.0)
    a, _ = mb.settle_to_mean(t, y, 0.1e-6, 10e-12, 1e-6)
    b, _ = mb.settle_to_mean(t, y, 0.3e-6, 10e-12, 1e-6)
    assert a - b == pytest.approx(0.2e-6, abs=1e-15)
    # T0 before the first sample (the edges after bias_en): counted from T0 all the same
    c, _ = mb.settle_to_mean(t[100:], y[100:], 0.1e-6, 10e-12, 1e-6)
    assert c == pytest.approx(a, abs=1e-15)
    flat = np.full(t.size, 5e-12)
    assert mb.settle_to_mean(t, flat, 0.1e-6, 10e-12, 1e-6) == (0.0, pytest.approx(5e-12))


def test_settle_to_mean_takes_an_edge_without_feedback_as_out():
    t, y = decaying_offsets(300e-12, 0.0)
    settle, _ = mb.settle_to_mean(t, y, 0.1e-6, 10e-12, 1e-6)
    k = int(np.searchsorted(t, 0.1e-6 + settle)) + 50        # well after the decay's settling
    y[k] = np.inf
    later, _ = mb.settle_to_mean(t, y, 0.1e-6, 10e-12, 1e-6)
    assert later == pytest.approx(t[k + 1] - 0.1e-6)


def test_settle_to_mean_fails_on_a_run_that_never_settles():
    t = np.arange(1200) * T_REF + T_REF
    with pytest.raises(mb.ModelBenchError, match="not settled"):       # a ramp: no final value
        mb.settle_to_mean(t, 40e-12 * t / 1e-6, 0.1e-6, 10e-12, 1e-6)      # 40 ps a us
    y = np.zeros(t.size)
    y[-30] = 50e-12                                                     # out inside the final span
    with pytest.raises(mb.ModelBenchError, match="not settled"):
        mb.settle_to_mean(t, y, 0.1e-6, 10e-12, 1e-6)
    y = np.zeros(t.size)
    y[-3] = -np.inf
    with pytest.raises(mb.ModelBenchError, match="not settled"):
        mb.settle_to_mean(t, y, 0.1e-6, 10e-12, 1e-6)


@pytest.mark.parametrize("change", ["nan", "short", "unsorted", "t0_late", "t0_nan", "band",
                                    "span", "few"])
def test_settle_to_mean_fails_on_garbled_input(change):
    t, y = decaying_offsets(300e-12, 0.0)
    t0, band, span = 0.1e-6, 10e-12, 1e-6
    if change == "nan":
        y[100] = np.nan
    elif change == "short":
        y = y[:-1]
    elif change == "unsorted":
        t[[10, 11]] = t[[11, 10]]
    elif change == "t0_late":
        t0 = t[-1] - 0.5e-6
    elif change == "t0_nan":
        t0 = float("nan")
    elif change == "band":
        band = 0.0
    elif change == "span":
        span = -1e-6
    elif change == "few":
        span = 3 * T_REF
    with pytest.raises(mb.ModelBenchError):
        mb.settle_to_mean(t, y, t0, band, span)


def test_cold_offsets_sign_and_an_edge_without_feedback():
    t_ref = np.arange(1, 41) * T_REF
    lag = np.where(np.arange(40) < 20, 40e-12, -25e-12)            # fb lags, then leads
    t_fb = t_ref + lag
    t_fb = np.delete(t_fb, 30)                                      # one fb edge missing
    t_fb = np.insert(t_fb, 30, t_ref[30] + 2.6e-9)                  # one far off instead
    times, off = mb.cold_offsets(t_ref, np.sort(t_fb), 8 * T_REF)
    assert times[0] == pytest.approx(9 * T_REF) and times.size == 32
    assert off[:11] == pytest.approx(np.full(11, 40e-12))
    assert off[12] == pytest.approx(-25e-12)
    # the edge at index 30 of t_ref (22 after 8 dropped) has a fb edge 2.6 ns away only
    assert np.isinf(off[22]) and np.all(np.isfinite(np.delete(off, 22)))
    with pytest.raises(Exception):
        mb.cold_offsets(t_ref, [], 0.0)
