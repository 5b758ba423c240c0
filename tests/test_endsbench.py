"""Tests of athalf/endsbench.py: the band's vctrl ends for a lock on inputs with known answers,
the band it takes, and the bench's figures on stubbed measurements."""
import numpy as np
import pytest

from athalf import endsbench as eb
from athalf import looppoint as lp


V3 = [0.40, 0.85, 1.30]


def bands(top=2.72e9, step=40e6, slope=170e6, curve=-30e6, park=0.85):
    """A measured dict with 16 bands, each STEP below the one before at 0.85 V, slope and
    curvature about 0.85 V."""
    x = np.array(V3) - 0.85
    table = [list(top - c * step + slope * x + curve * x * x) for c in range(16)]
    return {"vctrl_points_v": V3, "band_f_hz": table, "park_v": park}


def test_band_park_frequencies_on_the_quadratics():
    m = bands(park=0.95)
    f = lp.band_park_frequencies(m)
    assert f[0] == pytest.approx(2.72e9 + 170e6 * 0.1 - 30e6 * 0.01, rel=1e-12)
    assert f[15] == pytest.approx(2.72e9 - 600e6 + 170e6 * 0.1 - 30e6 * 0.01, rel=1e-12)


def test_band_vctrl_is_the_root_nearest_park():
    m = bands(curve=0.0)
    # band 8 at 0.85 V is 2.40 GHz exactly; 17 MHz more needs 0.1 V more
    assert lp.band_vctrl(m, 8, 2.40e9) == pytest.approx(0.85, abs=1e-9)
    assert lp.band_vctrl(m, 8, 2.417e9) == pytest.approx(0.95, abs=1e-9)
    # with curvature: the root near park, not the far one
    m = bands(curve=-30e6)
    v = lp.band_vctrl(m, 8, 2.41e9)
    x = v - 0.85
    assert 2.40e9 + 170e6 * x - 30e6 * x * x == pytest.approx(2.41e9, rel=1e-12)
    assert abs(v - 0.85) < 0.2
    with pytest.raises(lp.LoopPointError):
        lp.band_vctrl(m, 8, 3.5e9)           # beyond the parabola's top


def test_band_ends_take_each_sides_own_step():
    f = 2.72e9 - 40e6 * np.arange(16)
    f[9:] -= 20e6                            # the step from band 8 to 9 is 60 MHz, not 40
    e_hi, e_lo = lp.band_ends(f, 8)
    assert e_hi == pytest.approx(30e6 + 9.375e6)       # towards band 9 (lower in frequency)
    assert e_lo == pytest.approx(20e6 + 9.375e6)       # towards band 7
    # the end codes use their one step for both sides
    assert lp.band_ends(f, 0) == pytest.approx((20e6 + 9.375e6, 20e6 + 9.375e6))
    assert lp.band_ends(f, 15) == pytest.approx((20e6 + 9.375e6, 20e6 + 9.375e6))
    with pytest.raises(lp.LoopPointError):
        lp.band_ends(f[::-1], 8)             # frequencies rising with the code
    with pytest.raises(lp.LoopPointError):
        lp.band_ends(f, 16)


def test_lock_ends_of_a_linear_band():
    m = bands(curve=0.0)
    v_lo, v_hi = lp.lock_ends(m, 8)
    # 40 MHz steps: 20 + 9.375 MHz each way, at 170 MHz/V
    assert v_lo == pytest.approx(0.85 - 29.375e6 / 170e6, abs=1e-9)
    assert v_hi == pytest.approx(0.85 + 29.375e6 / 170e6, abs=1e-9)
    assert v_lo < v_hi


TT = {"icp_gain_a": 113e-6, "kvco_hz_per_v": 184e6, "r_ohm": 11.34e3, "c1_f": 19.16e-12,
      "c2_f": 1.278e-12, "c2_block_f": 0.343e-12, "c_vctrl_extra_f": 0.935e-12,
      "c_var_f": 0.72e-12, "r_tune_ohm": 2.52e3, "corner": "tt", "vdd": 1.8}


def measured(band=8, full=None, **more):
    """blockparams.measure's dict for BANDS' linear table: band 8 at 2.40 GHz at 0.85 V."""
    m = {**TT, **bands(curve=0.0), "band_lock": band, "v_lock_v": 0.85,
         "band_full": [band] if full is None else full, "wall_total_s": 100.0,
         "wall_s": {"vco_park": 40.0, "pump": 20.0}, **more}
    m["band_f_park_hz"] = list(lp.band_park_frequencies(m))
    return m


def test_search_band_is_the_logics_search_with_the_nearest_beside_it():
    assert eb.search_band(measured()) == (8, 8, True)
    # band 7 9 MHz above 2.40 GHz (count 256), band 8 1 MHz below (count 255): the search
    # takes 7, band 8 is the nearer
    m = measured(band=7)
    f = 2.72e9 - 40e6 * np.arange(16)
    f[7], f[8] = 2.409e9, 2.399e9
    m["band_f_park_hz"] = list(f)
    assert eb.search_band(m) == (7, 8, True)
    # band 8 20 MHz below (count 253): taken over band 7 at 2.44 GHz (260), calibration fails
    f = 2.72e9 - 40e6 * np.arange(16)
    f[8] = 2.38e9
    assert eb.search_band({**measured(), "band_f_park_hz": list(f)}) == (8, 8, False)


def test_search_band_fails_off_the_lock_band_or_a_stand_in():
    with pytest.raises(eb.EndsBenchError, match="lock band"):
        eb.search_band(measured(band=7, full=[7, 8]))
    with pytest.raises(eb.EndsBenchError, match="every vctrl point"):
        eb.search_band(measured(full=[7]))
    with pytest.raises(KeyError):
        eb.search_band({k: v for k, v in measured().items() if k != "band_f_park_hz"})


def run_main(tmp_path, monkeypatch, capsys, kvco_at=None):
    """main on stubs: measure returns MEASURED(); operating_point's kvco is KVCO_AT(vctrl)
    (184 MHz/V by default) and its Icp 114 uA. Returns (figures, calls)."""
    calls = []

    def measure(folder, corner, parts=None, jobs=2, table="full"):
        calls.append(("measure", tuple(parts), jobs, table))
        return measured()

    def at(folder, m, band, vctrl):
        calls.append(("op", folder.name, band, round(vctrl, 9)))
        kvco = (kvco_at or (lambda v: 184e6))(vctrl)
        return {**m, "kvco_hz_per_v": kvco, "icp_gain_a": 114e-6}

    monkeypatch.setattr(eb.blockparams, "measure", measure)
    monkeypatch.setattr(lp, "operating_point", at)
    monkeypatch.setattr(eb.corners, "current", lambda: eb.corners.CORNERS["tt"])
    assert eb.main(tmp_path) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, calls


def test_main_measures_only_the_ends_parts_and_prints_each_ends_figures(tmp_path, monkeypatch, capsys):
    figures, calls = run_main(tmp_path, monkeypatch, capsys)
    assert calls[0] == ("measure", ("park", "vco", "filter", "pump"), 1, "lock")
    lo, hi = 0.85 - 29.375e6 / 170e6, 0.85 + 29.375e6 / 170e6
    assert calls[1:] == [("op", "end_lo", 8, round(lo, 9)), ("op", "end_hi", 8, round(hi, 9))]
    assert figures["search_band"] == 8 and figures["band_nearest"] == 8
    assert figures["end_lo_vctrl_v"] == pytest.approx(lo, rel=1e-5)
    assert figures["end_hi_vctrl_v"] == pytest.approx(hi, rel=1e-5)
    assert figures["end_lo_icp_gain_ua"] == pytest.approx(114.0)
    _, f3db, pm = lp.loop_figures({**TT, "icp_gain_a": 114e-6})
    for tag in ("lo", "hi"):
        assert figures[f"end_{tag}_bandwidth_mhz"] == pytest.approx(f3db / 1e6, rel=1e-5)
        assert figures[f"end_{tag}_phase_margin_deg"] == pytest.approx(pm, rel=1e-5)
    _, f3db, pm = lp.loop_figures(TT)
    assert figures["bandwidth_lock_point_mhz"] == pytest.approx(f3db / 1e6, rel=1e-4)
    assert figures["phase_margin_lock_point_deg"] == pytest.approx(pm, rel=1e-3)
    assert figures["blocks_vco_park_wall_s"] == 40.0


def test_main_keeps_each_ends_own_gain_apart(tmp_path, monkeypatch, capsys):
    """Kvco halved at the high end only: that end's bandwidth falls, the low end's does not
    (a swapped end or one end's figures printed for both shows)."""
    figures, _ = run_main(tmp_path, monkeypatch, capsys, kvco_at=lambda v: 184e6 if v < 0.85 else 92e6)
    assert figures["end_lo_kvco_mhz_per_v"] == pytest.approx(184) and figures["end_hi_kvco_mhz_per_v"] == pytest.approx(92)
    assert figures["end_hi_bandwidth_mhz"] < 0.7 * figures["end_lo_bandwidth_mhz"]


def test_the_bench_fails_when_a_measurement_fails(tmp_path, monkeypatch, capsys):
    from athalf import bench

    def broken(folder, corner, parts=None, jobs=2, table="full"):
        raise eb.blockparams.BlockParamError("the netlist has no cell pfd")

    monkeypatch.setattr(eb.blockparams, "measure", broken)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bench.main(["ends"]) == 1
    assert capsys.readouterr().out.startswith("Error: bench ends: BlockParamError")
