"""athalf.blockparams: the oscillator deck's starting guesses (vco_start's fallback when its
run fails)."""
import pytest

from athalf import blockparams as bp
from athalf import ngspice


def test_start_vctrl_reads_the_vctrl_node_alone():
    line = ".nodeset v(outp)=1.01 v(xvco.vctrl)=0.2 v(vctrl)=0.8512 v(vctrl_v)=0.3"
    assert bp.start_vctrl(line) == pytest.approx(0.8512)
    with pytest.raises(ngspice.NgspiceError):
        bp.start_vctrl(".nodeset v(outp)=1.01 v(vctrl_v)=0.3")


@pytest.fixture
def fresh_starts(monkeypatch):
    monkeypatch.setattr(bp, "_STARTS", {})


def fake_runs(monkeypatch, fails):
    """_start_run replaced: it raises for a run whose levels include one of FAILS (rounded to
    uV), else gives each level a line with its own vctrl; the runs' level lists are kept."""
    runs = []

    def run(folder, header, netlist, vdd, levels, code, name):
        runs.append(([round(v, 6) for v in levels], name))
        if any(round(v, 6) in fails for v in levels):
            raise ngspice.NgspiceError(f"no operating point at {levels}")
        return {v: f".nodeset v(vctrl)={v:.6f} v(outp)=1.0" for v in levels}
    monkeypatch.setattr(bp, "_start_run", run)
    return runs


def test_one_run_serves_every_level_when_it_succeeds(monkeypatch, fresh_starts):
    runs = fake_runs(monkeypatch, fails=set())
    out = bp.vco_start("f", "h", "n", 1.8, [0.4, 0.85, 1.3])
    assert runs == [([0.4, 0.85, 1.3], "start")]
    assert [bp.start_vctrl(out[v]) for v in (0.4, 0.85, 1.3)] == pytest.approx([0.4, 0.85, 1.3])


def test_a_failed_run_solves_each_level_alone_and_nudges_the_one_that_fails(monkeypatch, fresh_starts):
    runs = fake_runs(monkeypatch, fails={0.4})
    out = bp.vco_start("f", "h", "n", 1.8, [0.4, 1.3])
    # the batch fails, 0.4 fails alone, 0.401 serves as its guess; 1.3 alone at once
    assert [levels for levels, _ in runs] == [[0.4, 1.3], [0.4], [0.401], [1.3]]
    assert bp.start_vctrl(out[0.4]) == pytest.approx(0.401)
    assert bp.start_vctrl(out[1.3]) == pytest.approx(1.3)
    assert len({name for _, name in runs}) == len(runs)       # each run its own files


def test_the_nudges_are_tried_in_turn_below_and_farther(monkeypatch, fresh_starts):
    runs = fake_runs(monkeypatch, fails={0.4, 0.401})
    out = bp.vco_start("f", "h", "n", 1.8, [0.4])
    assert [levels for levels, _ in runs] == [[0.4], [0.4], [0.401], [0.399]]
    assert bp.start_vctrl(out[0.4]) == pytest.approx(0.399)
    runs = fake_runs(monkeypatch, fails={0.9, 0.901, 0.899})
    out = bp.vco_start("f", "h", "n", 1.8, [0.9])
    assert [levels for levels, _ in runs] == [[0.9], [0.9], [0.901], [0.899], [0.905]]
    assert bp.start_vctrl(out[0.9]) == pytest.approx(0.905)


def test_a_level_that_fails_at_every_guess_raises(monkeypatch, fresh_starts):
    every = {round(0.4 + x, 6) for x in (0.0,) + bp.START_NUDGES}
    runs = fake_runs(monkeypatch, fails=every)
    with pytest.raises(ngspice.NgspiceError, match="0.4 V"):
        bp.vco_start("f", "h", "n", 1.8, [0.4, 1.3])
    assert len(runs) == 1 + 1 + len(bp.START_NUDGES)


def test_the_start_run_rejects_a_solution_off_its_level(monkeypatch):
    # ngspice's `print all` of a solution whose vctrl left its level (218.9 V at 0.4 V)
    def run(deck, folder, name, strict=True):
        assert not strict
        return {}, "log"
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(bp.vcobench, "nodesets", lambda log, levels, cells: {
        levels[0]: ".nodeset v(vctrl)=218.877 v(outp)=1.0"})
    monkeypatch.setattr(bp.vcobench, "instances", lambda text: {})
    with pytest.raises(ngspice.NgspiceError, match="218.877"):
        bp._start_run("f", "* h", "* n", 1.8, [0.4], 15, "start")
    monkeypatch.setattr(bp.vcobench, "nodesets", lambda log, levels, cells: {
        levels[0]: ".nodeset v(vctrl)=0.4000004 v(outp)=1.0"})
    assert bp.start_vctrl(bp._start_run("f", "* h", "* n", 1.8, [0.4], 15, "start")[0.4]) == \
        pytest.approx(0.4, abs=1e-6)


def test_push_supplies_stay_within_the_specifications_range():
    assert bp.push_supplies(1.8) == pytest.approx((1.71, 1.89))
    assert bp.push_supplies(1.71) == pytest.approx((1.71, 1.7955))      # low end: one-sided, up
    assert bp.push_supplies(1.89) == pytest.approx((1.7955, 1.89))      # high end: one-sided, down
    assert bp.push_supplies(1.75, share=0.01) == pytest.approx((1.7325, 1.7675))
    for bad in (1.62, 1.95, float("nan")):
        with pytest.raises(bp.BlockParamError):
            bp.push_supplies(bad)


def test_run_vco_push_at_the_low_end_runs_at_its_own_supply_and_above(tmp_path, monkeypatch):
    seen = []

    def points(folder, header, netlist, vdd, pts, tag):
        seen.append(round(vdd, 6))
        return {pts[0]: (2.40e9 - 150e6 * (vdd - 1.71), 0.8)}
    monkeypatch.setattr(bp, "run_vco_points", points)
    out = bp.run_vco_push(tmp_path, "", "", 1.71, 6, 0.8)
    assert seen == [1.71, 1.7955]
    assert out["vco_push_hz_per_v"] == pytest.approx(-150e6, rel=1e-9)
    assert (out["vco_push_low_v"], out["vco_push_high_v"]) == pytest.approx((1.71, 1.7955))


def test_fit_park_holds_its_current_within_what_the_buffer_gives():
    # a park made with 5 mA of current limit (far beyond the buffer): the fit reports at
    # most PARK_IMAX, and the park still fits, since from 0.40 V no such current flows
    import numpy as np
    r, c1, c2 = 11.3e3, 19e-12, 0.57e-12
    t = np.linspace(0, 1.5e-6, 3001)
    v = bp.park_model(t, 0.40, 0.40, r, c1, c2, 0.854, 5e-3, 0.30e-3, 10e-9)
    vpark, imax, g, tau, rms = bp.fit_park(t, v, 0.40, r, c1, c2)
    assert imax <= bp.PARK_IMAX and imax > 0.5 * bp.PARK_IMAX
    assert g == pytest.approx(0.30e-3, rel=0.03) and tau == pytest.approx(10e-9, rel=0.03)
    assert rms < 1e-3
