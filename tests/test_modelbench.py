"""Tests of athalf/modelbench.py's figures on inputs with known answers."""
import math

import numpy as np
import pytest

from athalf import loopmodel, modelbench as mb


def test_loop_figures_of_the_filters_own_sizing():
    """blocks/lf.spice's header: Icp 113 uA, Kvco 184 MHz/V, R 11.34 k, C1 19.16 pF and
    C2 1.278 pF give fc 2.93 MHz, pm 61.9 deg and f3db 4.51 MHz."""
    m = {"icp_gain_a": 113e-6, "kvco_hz_per_v": 184e6, "r_ohm": 11.34e3, "c1_f": 19.16e-12,
         "c2_f": 1.278e-12}
    fc, f3db, pm = mb.loop_figures(m)
    assert fc == pytest.approx(2.93e6, rel=0.01)
    assert f3db == pytest.approx(4.51e6, rel=0.01)
    assert pm == pytest.approx(61.9, abs=0.2)
    # 30 % less pump current: a lower bandwidth (the equations, not a copy of them)
    fc2, f3db2, _ = mb.loop_figures({**m, "icp_gain_a": 0.7 * 113e-6})
    assert f3db2 < 0.85 * f3db
    assert f3db2 == pytest.approx(loopmodel.bandwidth_3db(0.7 * 113e-6, 184e6, 12, 11.34e3,
                                                          19.16e-12, 1.278e-12))


def test_loop_figures_fail_on_a_garbled_parameter():
    m = {"icp_gain_a": 113e-6, "kvco_hz_per_v": -184e6, "r_ohm": 11.34e3, "c1_f": 19.16e-12,
         "c2_f": 1.278e-12}
    with pytest.raises(loopmodel.LoopError):
        mb.loop_figures(m)
    with pytest.raises(KeyError):
        mb.loop_figures({"icp_gain_a": 113e-6})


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


TT = {"icp_gain_a": 113e-6, "kvco_hz_per_v": 184e6, "r_ohm": 11.34e3, "c1_f": 19.16e-12,
      "c2_f": 1.278e-12}


def test_loop_figures_without_a_tuning_line_are_loopmodels():
    fc, f3db, pm = mb.loop_figures({**TT, "r_tune_ohm": 0.0, "c_var_f": 0.72e-12})
    args = (113e-6, 184e6, 12, 11.34e3, 19.16e-12, 1.278e-12)
    assert fc == pytest.approx(loopmodel.unity_gain_frequency(*args), rel=1e-6)
    assert f3db == pytest.approx(loopmodel.bandwidth_3db(*args), rel=1e-6)
    assert pm == pytest.approx(loopmodel.phase_margin(*args), abs=1e-4)


def test_loop_figures_with_the_tuning_line_lose_phase():
    """blocks/lf.spice's header: with XRT 2.52 kohm into Cvar 0.72 pF at tt, pm 60.1 deg
    (61.9 without) and f3db 4.61 MHz."""
    fc, f3db, pm = mb.loop_figures({**TT, "r_tune_ohm": 2.52e3, "c_var_f": 0.72e-12})
    assert pm == pytest.approx(60.1, abs=0.3)
    assert f3db == pytest.approx(4.61e6, rel=0.02)
    # a larger resistor costs more phase
    assert mb.loop_figures({**TT, "r_tune_ohm": 10e3, "c_var_f": 0.72e-12})[2] < pm - 3


def test_loop_figures_refuse_an_unphysical_tuning_line():
    with pytest.raises(loopmodel.LoopError):
        mb.loop_figures({**TT, "r_tune_ohm": -1.0, "c_var_f": 0.72e-12})
    with pytest.raises(loopmodel.LoopError):
        mb.loop_figures({**TT, "r_tune_ohm": 2e3, "c_var_f": 2e-12})    # more than all of C2
