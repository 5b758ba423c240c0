"""Tests of athalf/looppoint.py: the loop equations at an operating point and the measurement
at an operating point (on stubs); its bands at the park voltage: tests/test_endsbench.py."""
import pytest

from athalf import loopmodel, looppoint as lp


def test_loop_figures_of_the_filters_own_sizing():
    """blocks/lf.spice's header: Icp 113 uA, Kvco 184 MHz/V, R 11.34 k, C1 19.16 pF and
    C2 1.278 pF give fc 2.93 MHz, pm 61.9 deg and f3db 4.51 MHz."""
    m = {"icp_gain_a": 113e-6, "kvco_hz_per_v": 184e6, "r_ohm": 11.34e3, "c1_f": 19.16e-12,
         "c2_f": 1.278e-12}
    fc, f3db, pm = lp.loop_figures(m)
    assert fc == pytest.approx(2.93e6, rel=0.01)
    assert f3db == pytest.approx(4.51e6, rel=0.01)
    assert pm == pytest.approx(61.9, abs=0.2)
    # 30 % less pump current: a lower bandwidth (the equations, not a copy of them)
    fc2, f3db2, _ = lp.loop_figures({**m, "icp_gain_a": 0.7 * 113e-6})
    assert f3db2 < 0.85 * f3db
    assert f3db2 == pytest.approx(loopmodel.bandwidth_3db(0.7 * 113e-6, 184e6, 12, 11.34e3,
                                                          19.16e-12, 1.278e-12))


def test_loop_figures_fail_on_a_garbled_parameter():
    m = {"icp_gain_a": 113e-6, "kvco_hz_per_v": -184e6, "r_ohm": 11.34e3, "c1_f": 19.16e-12,
         "c2_f": 1.278e-12}
    with pytest.raises(loopmodel.LoopError):
        lp.loop_figures(m)
    with pytest.raises(KeyError):
        lp.loop_figures({"icp_gain_a": 113e-6})


TT = {"icp_gain_a": 113e-6, "kvco_hz_per_v": 184e6, "r_ohm": 11.34e3, "c1_f": 19.16e-12,
      "c2_f": 1.278e-12}


def test_loop_figures_without_a_tuning_line_are_loopmodels():
    fc, f3db, pm = lp.loop_figures({**TT, "r_tune_ohm": 0.0, "c_var_f": 0.72e-12})
    args = (113e-6, 184e6, 12, 11.34e3, 19.16e-12, 1.278e-12)
    assert fc == pytest.approx(loopmodel.unity_gain_frequency(*args), rel=1e-6)
    assert f3db == pytest.approx(loopmodel.bandwidth_3db(*args), rel=1e-6)
    assert pm == pytest.approx(loopmodel.phase_margin(*args), abs=1e-4)


def test_loop_figures_with_the_tuning_line_lose_phase():
    """blocks/lf.spice's header: with XRT 2.52 kohm into Cvar 0.72 pF at tt, pm 60.1 deg
    (61.9 without) and f3db 4.61 MHz."""
    fc, f3db, pm = lp.loop_figures({**TT, "r_tune_ohm": 2.52e3, "c_var_f": 0.72e-12})
    assert pm == pytest.approx(60.1, abs=0.3)
    assert f3db == pytest.approx(4.61e6, rel=0.02)
    # a larger resistor costs more phase
    assert lp.loop_figures({**TT, "r_tune_ohm": 10e3, "c_var_f": 0.72e-12})[2] < pm - 3


def test_loop_figures_refuse_an_unphysical_tuning_line():
    with pytest.raises(loopmodel.LoopError):
        lp.loop_figures({**TT, "r_tune_ohm": -1.0, "c_var_f": 0.72e-12})
    with pytest.raises(loopmodel.LoopError):
        lp.loop_figures({**TT, "r_tune_ohm": 2e3, "c_var_f": 2e-12})    # more than all of C2


def test_operating_point_measures_kvco_and_icp_at_the_band_and_vctrl(tmp_path, monkeypatch):
    calls = []

    def lock(folder, header, netlist, vdd, band, vctrl):
        calls.append(("lock", band, vctrl, vdd))
        return {"kvco_hz_per_v": 155e6, "c_var_f": 0.70e-12, "c_cp_out_f": 0.18e-12,
                "c_vctrl_extra_f": 0.892e-12}

    def pump(folder, header, netlist, vdd, vctrl):
        calls.append(("pump", vctrl, vdd))
        return {"icp_gain_a": 114.3e-6, "pfd_reset_s": 170e-12}

    monkeypatch.setattr(lp.blockparams, "run_vco_lock", lock)
    monkeypatch.setattr(lp.blockparams, "run_pump", pump)
    monkeypatch.setattr(lp.ngspice, "header_text", lambda corner: "* header\n")
    monkeypatch.setattr(lp.ngspice, "netlist_text", lambda: "* cells\n")
    m = {**TT, "corner": "ss_hot", "vdd": 1.71, "c2_block_f": 0.37e-12, "c_vctrl_extra_f": 0.935e-12}
    op = lp.operating_point(tmp_path, m, 6, 1.14)
    assert calls == [("lock", 6, 1.14, 1.71), ("pump", 1.14, 1.71)]
    assert op["kvco_hz_per_v"] == 155e6 and op["icp_gain_a"] == 114.3e-6
    assert op["c2_f"] == pytest.approx(0.37e-12 + 0.892e-12)
    assert m["kvco_hz_per_v"] == 184e6          # the lock point's figures are left alone
    # a lower kvco there: a lower bandwidth than at the lock point
    assert lp.loop_figures(op)[1] < lp.loop_figures({**m, "c2_f": 1.278e-12})[1]
