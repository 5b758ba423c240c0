"""Short tests of the characterisation's measurements (athalf/characterise.py)."""
import json

import numpy as np
import pytest

from athalf import characterise as ch
from athalf import chardoc, dccbench, pumpbench
from athalf.corners import ROOT


def levels():
    return [(ROOT / "netlists" / n).read_text() for n in ("fbdiv.spice", "dcc.spice", "athalf.spice")]


# ---------------------------------------------------------------- sensed levels

def test_every_block_with_a_supply_is_sensed_once():
    text, senses = ch.sensed_levels(*levels())
    paths = [p for _, p, _ in senses]
    assert paths == ["xbias", "xpfd", "xls", "xcp", "xvco", "xbank", "xfbdiv.xcml", "xfbdiv.xc2c",
                     "xfbdiv.xt600", "xfbdiv.xd3", "xfbdiv.xt100", "xfbdiv.xt50", "xdcc.xpair",
                     "xdcc.xcmp", "xdcc.xdrv", "xdcc.xdet", "xrd1", "xrd2"]
    assert len(set(p for p, _, _ in senses)) == len(senses)
    # vdd is left on no line of the copies: every device's supply goes through a sense
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if words and not line.startswith("*"):
            assert "vdd" not in [w.lower() for w in words], line
    # the other lines of the product's levels are there unchanged
    for name in ("Ccw_vctrl  vctrl  vss 12f", "xlf    vctrl vss lf", "xcoil  outp outn coil",
                 "Ccw_fb200 fb200 vss 3.5f"):
        assert name in text


def test_sense_lines_connect_each_supply_port_to_vdd():
    text, senses = ch.sensed_levels(*levels())
    lines = ch.sense_lines(levels()[2], senses).split("\n")
    assert lines[0] == "vs_vdd_xbias vdd vdd_xbias 0"
    inst = lines[-1].split()
    assert inst[0] == "xdut" and inst[-1] == "athalf_sensed"
    head = [l for l in text.split("\n") if l.startswith(".subckt athalf_sensed")][0].split()[2:]
    assert len(inst) - 2 == len(head)          # as many nodes as the sensed macro has ports
    assert inst[1:17] == ["vss", "ref", "clk_out", "clk50", "fb50", "fb200", "bias_en", "hold",
                          "dcc_en", "b0", "b1", "b2", "b3", "t0", "t1", "t2"]


def test_a_device_on_vdd_outside_a_block_fails():
    fbdiv, dcc, athalf = levels()
    bad = athalf.replace("Ccw_t2     t2     vss 10f", "Ccw_t2     t2     vdd 10f")
    with pytest.raises(ch.CharacteriseError, match="no block's supply"):
        ch.sensed_levels(fbdiv, dcc, bad)


def test_a_missing_or_continued_level_fails():
    fbdiv, dcc, athalf = levels()
    with pytest.raises(ch.CharacteriseError, match="defined 0 times"):
        ch.sensed_levels(fbdiv.replace("fbdiv", "fbdivx"), dcc, athalf)
    cont = athalf.replace("xbias  vdd vss bias_en ib_cp", "xbias  vdd vss bias_en\n+ ib_cp")
    with pytest.raises(ch.CharacteriseError, match="continued"):
        ch.sensed_levels(fbdiv, dcc, cont)


def test_power_deck_is_filled():
    text, senses = ch.power_deck("* header", "* cells", 1.8, 7, "op")
    assert "@" not in text.replace("@@", "")
    assert ".param band=7" in text and "vs_xdcc_vdd_xdet vdd xdcc_vdd_xdet 0" in text
    assert "i(vs_vdd_xrd2)" in text and len(senses) == 18


# ---------------------------------------------------------------- cycle means

def reference(t, vdd=1.8, period=5e-9, delay=0.7e-9):
    return np.where(((t - delay) % period) < period / 2, vdd, 0.0)


def test_cycle_means_of_a_pulse_current():
    # 1 mA for the first 1 ns of each 5 ns cycle: 0.2 mA over whole cycles (a factor of 2
    # or a half cycle off would show), a sine adding nothing over whole cycles
    t = np.linspace(0, 150e-9, 150001)
    ref = reference(t)
    pulse = np.where(((t - 0.7e-9) % 5e-9) < 1e-9, 1e-3, 0.0)
    sine = 5e-4 + 2e-4 * np.sin(2 * np.pi * 2.4e9 * t)
    means, (t0, t1) = ch.cycle_block_means(t, ref, {"p": pulse, "s": sine}, 1.8, 10)
    assert means["p"][0] == pytest.approx(0.2e-3, rel=2e-3)
    assert means["p"][1] == pytest.approx(0.2e-3, rel=2e-3)
    assert means["s"][0] == pytest.approx(5e-4, rel=1e-4)
    assert t1 - t0 == pytest.approx(50e-9, abs=2e-12)     # 1 ps samples
    assert t1 <= t[-1] and t1 > t[-1] - 5e-9


def test_cycle_means_keep_last_and_before_apart():
    t = np.linspace(0, 150e-9, 30001)
    ref = reference(t)
    edges = 0.7e-9 + 5e-9 * np.arange(30)   # the record's rising edges, the last at 145.7 ns
    cut = edges[-11]                     # the last ten whole cycles start here
    step = np.where(t >= cut, 2e-3, 1e-3)
    means, _ = ch.cycle_block_means(t, ref, {"x": step}, 1.8, 10)
    last, before = means["x"]
    assert last == pytest.approx(2e-3, rel=1e-3) and before == pytest.approx(1e-3, rel=1e-3)


def test_cycle_means_need_enough_edges():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(ch.CharacteriseError, match="fewer than 21"):
        ch.cycle_block_means(t, reference(t), {"x": np.ones_like(t)}, 1.8, 10)


def test_settled_either_way():
    assert ch.settled({"a": (1.0e-3, 1.004e-3), "b": (10e-6, 11e-6)})
    assert not ch.settled({"a": (1.0e-3, 1.006e-3)})
    assert not ch.settled({"a": (1.006e-3, 1.0e-3)})
    assert not ch.settled({"b": (10e-6, 13e-6), "a": (1e-3, 1e-3)})
    assert not ch.settled({"b": (13e-6, 10e-6)})


# ---------------------------------------------------------------- kvco

def test_kvco_of_a_known_quadratic():
    v = np.array([0.40, 0.51, 0.60, 0.72])
    f = 2.3e9 + 150e6 * v - 40e6 * v ** 2
    mid, k = ch.kvco_curve(list(zip(f, v)))
    assert np.allclose(mid, 0.5 * (v[1:] + v[:-1]))
    assert np.allclose(k, 150e6 - 80e6 * mid, rtol=1e-9)    # the slope at each middle
    _, k_down = ch.kvco_curve(list(zip(f[::-1] * 0 + 2.4e9 - (f - 2.3e9), v)))
    assert np.all(k_down < 0)


def test_kvco_fails_on_bad_points():
    with pytest.raises(ch.CharacteriseError):
        ch.kvco_curve([(2.4e9, 0.4)])
    with pytest.raises(ch.CharacteriseError, match="does not rise"):
        ch.kvco_curve([(2.4e9, 0.5), (2.41e9, 0.4)])
    with pytest.raises(ch.CharacteriseError):
        ch.kvco_curve([(2.4e9, 0.4), (float("nan"), 0.5)])


def test_kvco_bands_near_target_and_ends():
    row = 2.70e9 - 0.04e9 * np.arange(16)        # code 7 at 2.42, 8 at 2.38: 7 nearest
    assert ch.kvco_bands(row) == ([0, 6, 7, 8, 15], 7)
    row = 2.40e9 - 0.04e9 * np.arange(16)        # code 0 nearest
    assert ch.kvco_bands(row) == ([0, 1, 15], 0)


# ---------------------------------------------------------------- pump

def test_pump_curves_signs_and_mismatch():
    v = np.array([0.1, 0.85, 1.7])
    mu = -np.array([50e-6, 50e-6, 40e-6])      # up flows out of the pump: i(Vmu) negative
    md = np.array([40e-6, 50e-6, 50e-6])
    v, up, dn, m = ch.pump_curves(v, mu, md)
    assert np.allclose(up, [50e-6, 50e-6, 40e-6])
    assert np.allclose(m, [10 / 45, 0.0, -10 / 45])


def test_pump_curves_fail_on_no_current_or_nan():
    with pytest.raises(ch.CharacteriseError, match="does not flow"):
        ch.pump_curves([0.1, 0.2], [50e-6, -50e-6], [50e-6, 50e-6])    # up of the wrong sign
    with pytest.raises(ch.CharacteriseError, match="NaN"):
        ch.pump_curves([0.1, 0.2], [-50e-6, np.nan], [50e-6, 50e-6])
    with pytest.raises(ch.CharacteriseError, match="length"):
        ch.pump_curves([0.1, 0.2], [-50e-6], [50e-6, 50e-6])


def test_worst_mismatch_both_orders_and_range():
    v = np.array([0.1, 0.5, 0.9, 1.3, 1.7])
    m = np.array([0.01, -0.03, 0.02, 0.01, 0.5])
    assert ch.worst_mismatch(v, m, 0.4, 1.3) == (-0.03, 0.5)
    assert ch.worst_mismatch(v, -m, 0.4, 1.3) == (0.03, 0.5)
    assert ch.worst_mismatch(v, m) == (0.5, 1.7)
    assert ch.worst_mismatch(v[::-1], m[::-1]) == (0.5, 1.7)
    with pytest.raises(ch.CharacteriseError):
        ch.worst_mismatch(v, m, 2.0, 3.0)


def test_pump_deck_widens_the_sweep(monkeypatch):
    monkeypatch.setattr(ch.corners, "header", lambda corner: "* header")
    text = ch.pump_deck(ch.corners.CORNERS["tt"])
    assert "dc Vc 0.1 1.7 0.05" in text and ch._PUMP_DC not in text
    monkeypatch.setattr(pumpbench, "fill", lambda *a, **k: "* no sweep here")
    with pytest.raises(ch.CharacteriseError, match="no line"):
        ch.pump_deck(ch.corners.CORNERS["tt"])


# ---------------------------------------------------------------- duty

def duty_log(skip=None, extra=""):
    lines = ["# phase: something", "tank_amp_v = 0.68"]
    for p in dccbench.POINTS:
        for key, value in (("in", p + 0.01), ("raw", p - 8.0), ("out", 50 + (p - 50) / 100)):
            name = f"{key}_pct_{dccbench.label(p)}"
            if name != skip:
                lines.append(f"{name} = {value:.3f}")
    lines.append("duty_error_pct = 0.100")
    return "\n".join(lines) + "\n" + extra


def test_duty_figures_read_back():
    found = ch.duty_figures(duty_log())
    assert found["points"] == dccbench.POINTS
    k = dccbench.POINTS.index(37.5)
    assert found["in"][k] == pytest.approx(37.51) and found["raw"][k] == pytest.approx(29.5)
    assert found["out"][k] == pytest.approx(49.875)
    assert found["duty_error_pct"] == pytest.approx(0.1)


def test_duty_figures_missing_garbled_or_error_fail():
    with pytest.raises(Exception, match="out_pct_62p5"):
        ch.duty_figures(duty_log(skip="out_pct_62p5"))
    garbled = duty_log().replace("raw_pct_40 = 32.000", "raw_pct_40 = 3x2.0")
    with pytest.raises(Exception, match="raw_pct_40"):
        ch.duty_figures(garbled)
    with pytest.raises(ch.CharacteriseError, match="Error"):
        ch.duty_figures(duty_log(extra="Error: bench dcc: WaveError: no edge\n"))


# ---------------------------------------------------------------- the doc

def test_doc_lists_a_failed_part_and_removes_its_plot(tmp_path):
    (tmp_path / "pump.png").write_bytes(b"old")
    records = {"pump_tt": {"job": "pump_tt", "error": "NgspiceError: no data"}}
    missed = chardoc.write(records, "python3 -m athalf.characterise --doc", tmp_path / "c.md")
    text = (tmp_path / "c.md").read_text()
    assert "Generated by `make characterise`" in text.split("\n")[2]
    assert any("pump_tt: NgspiceError" in m for m in missed)
    assert any("power_tt" in m for m in missed) and any("duty_tt" in m for m in missed)
    assert not (tmp_path / "pump.png").exists()
    assert "## Failures" in text


def test_a_job_that_raises_writes_an_error_record(tmp_path, monkeypatch):
    def boom(job):
        raise ch.CharacteriseError("no cells")
    monkeypatch.setattr(ch, "run_job", boom)
    out = tmp_path / "r.json"
    assert ch.one("pump_tt", out) == 1
    record = json.loads(out.read_text())
    assert "result" not in record and "no cells" in record["error"]


def test_usage_errors():
    assert ch.main(["--part", "nonsense"]) == 2
    assert ch.main(["--one", "pump_xx", "x.json"]) == 2
    assert ch.main(["--part"]) == 2


def test_tail_kick_known_step_and_short_record():
    t = np.linspace(0, 11e-9, 1101)
    gate = np.where(t < 2e-9, 0.60, 0.65)       # kicked 50 mV up, held there
    assert ch.tail_kick(t, gate, 3e-9) == pytest.approx(0.05, rel=1e-6)
    assert ch.tail_kick(t, 1.2 - gate, 3e-9) == pytest.approx(-0.05, rel=1e-6)
    with pytest.raises(ch.CharacteriseError):
        ch.tail_kick(t[:200], gate[:200], 3e-9)


def test_signoff_run_read_from_its_exit_and_output():
    missed = ("dcc tt mismatch: in_pct_35=34.979\n"
              "row duty, missed on the schematic: 2.095 % (at most 1) at tt sample 4; 4 values\n"
              "Not a sign-off. Schematic of bias; runs in build/signoff/athalf.sim.dcc/spec\n")
    assert ch.signoff_ran(0, "anything")
    assert ch.signoff_ran(1, missed)
    assert not ch.signoff_ran(1, missed + "dcc tt sample 2: Error: bench dcc: WaveError\n")
    assert not ch.signoff_ran(1, missed.replace("missed", "measured"))
    assert not ch.signoff_ran(1, missed + "dcc tt sample 3: timed out after 15 minutes\n")
    assert not ch.signoff_ran(2, missed)


def test_sample_log_found_once(tmp_path):
    for name in ("tt", "tt_sample_4", "tt_sample_14"):
        (tmp_path / name).mkdir()
        (tmp_path / name / "command.log").write_text(name)
    assert ch.sample_log(tmp_path, 0).parent.name == "tt"
    assert ch.sample_log(tmp_path, 4).parent.name == "tt_sample_4"
    assert ch.sample_log(tmp_path, 14).parent.name == "tt_sample_14"
    with pytest.raises(ch.CharacteriseError, match="0 command logs"):
        ch.sample_log(tmp_path, 3)


def test_pump_edges_read_both_currents_both_ways():
    v = np.round(np.arange(0.10, 1.701, 0.05), 2)
    up = np.where(v > 1.5, 100 - (v - 1.5) * 200, 100.0)     # 90 uA at 1.55 V
    dn = np.where(v < 0.3, 100 - (0.3 - v) * 100, 100.0)     # 90 uA at 0.20 V
    dn = np.where(v > 1.4, 50.0, dn)                          # falls between 1.40 and 1.45 V
    e = chardoc.pump_edges(v, up, dn)
    assert e[("up", "up")] == pytest.approx(1.55)
    assert e[("up", "dn")] is None
    assert e[("dn", "up")] == pytest.approx(1.40 + 0.05 * 10 / 50)
    assert e[("dn", "dn")] == pytest.approx(0.20)
    with pytest.raises(Exception):
        chardoc.pump_edges(v[::-1], up, dn)                   # a sweep that does not rise


# ---------------------------------------------------------------- the doc's labels

def kvco_record(corner, row, tree="abc1234"):
    near = int(np.argmin(np.abs(np.asarray(row) - 2.40e9)))
    bands, _ = ch.kvco_bands(row)
    v = [0.40 + 0.10 * k for k in range(10)]
    result = {"corner": corner, "vdd": 1.8, "nearest": near, "park_f_hz": list(row),
              "source": "transistors: schematic with the bias and corrector extracted", "bands": {}}
    for c in bands:
        f = [row[c] + 0.2e9 * (x - 0.85) for x in v]
        result["bands"][str(c)] = {"vctrl_v": v, "f_hz": f, "mid_v": v[:-1], "kvco_mhz_per_v": [200.0] * 9}
    return {"job": f"kvco_{corner}", "commit": "abc1234", "tree": tree,
            "command": f"python3 -m athalf.characterise --one kvco_{corner}",
            "started": "2026-12-21 09:00 UTC", "seconds": 1.0, "result": result}


def test_kvco_bands_are_labelled_at_every_corner_with_the_search_read_from_the_run(tmp_path, monkeypatch):
    from athalf import search
    plain = 2.70e9 - 0.04e9 * np.arange(16)                  # code 7 at 2.42 GHz: nearest and searched
    split = 2.4094e9 - 0.0187e9 * (np.arange(16) - 7)        # counts 257 / 255 at codes 7 / 8: a tie
    assert search.search(split).code == 7 and search.nearest(split) == 8
    shifted = 2.70e9 - 0.04e9 * (np.arange(16) + 2)          # code 5 at 2.42 GHz
    recs = [kvco_record("tt", plain), kvco_record("ss_hot", split), kvco_record("ff_cold", shifted)]
    seen = {}
    monkeypatch.setattr(chardoc.plots, "kvco_plot",
                        lambda curves, path, title, label: seen.update(curves=curves, label=label))
    text = "\n".join(chardoc.kvco_section(recs, tmp_path))
    curves = seen["curves"]
    assert list(curves) == ["tt", "ss_hot", "ff_cold"]
    assert [k for k in curves["tt"] if "search" in k] == ["band 7 (search's band, nearest)"]
    assert [k for k in curves["ss_hot"] if "(" in k] == ["band 7 (search's band)", "band 8 (nearest)"]
    assert [k for k in curves["ff_cold"] if "search" in k] == ["band 5 (search's band, nearest)"]
    assert "the search's band: 7)" in text and "the search's band: 5)" in text
    assert seen["label"] == ("made by `python3 -m athalf.characterise --one kvco_tt / kvco_ss_hot / "
                             "kvco_ff_cold` on tree abc1234, corners tt, ss_hot, ff_cold; transistors: "
                             "schematic with the bias and corrector extracted")


def test_the_kvco_plot_has_a_legend_in_every_panel(tmp_path, monkeypatch):
    axes_seen = []
    real_save = chardoc.plots.save

    def save(fig, path, label=None, dpi=90):
        axes_seen.extend(fig.axes)
        real_save(fig, path, label, dpi)

    monkeypatch.setattr(chardoc.plots, "save", save)
    curves = {c: {f"band {b}": ([0.5, 0.6], [100.0, 110.0]) for b in bands}
              for c, bands in (("tt", (6, 7)), ("ss_hot", (4, 5)))}
    chardoc.plots.kvco_plot(curves, tmp_path / "k.png", "title", "made by `x` on tree t, corner tt; s")
    legends = [[t.get_text() for t in a.get_legend().get_texts()] for a in axes_seen]
    assert legends == [["band 6", "band 7"], ["band 4", "band 5"]]


def test_a_record_without_its_tree_or_source_is_a_failure(tmp_path):
    recs = {f"kvco_{c}": kvco_record(c, 2.70e9 - 0.04e9 * np.arange(16)) for c in chardoc.CORNERS}
    del recs["kvco_ss_hot"]["tree"]
    missed = chardoc.write(recs, "python3 -m athalf.characterise --doc", tmp_path / "c.md")
    assert any(m.startswith("kvco_ss_hot: the record names no tree") for m in missed)
    assert not (tmp_path / "kvco.png").exists()
    recs["kvco_ss_hot"]["tree"] = "abc1234"
    del recs["kvco_tt"]["result"]["source"]
    missed = chardoc.write(recs, "python3 -m athalf.characterise --doc", tmp_path / "c.md")
    assert any(m.startswith("kvco_tt: the record names no tree or no source") for m in missed)
    recs["kvco_tt"]["result"]["source"] = "transistors: schematic"
    missed = chardoc.write(recs, "python3 -m athalf.characterise --doc", tmp_path / "c.md")
    assert not any(m.startswith("kvco") for m in missed) and (tmp_path / "kvco.png").exists()


def test_the_duty_runs_cells_are_read_beside_their_log_or_fail(tmp_path):
    log = tmp_path / "tt" / "command.log"
    log.parent.mkdir()
    log.write_text("duty_error_pct = 0.4\n")
    with pytest.raises(ch.CharacteriseError, match="cells.spice"):
        ch.run_cells(log)
    (log.parent / "cells.spice").write_text("* bias, extracted by Magic\n.subckt bias vdd vss\n.ends\n")
    assert ch.run_cells(log).startswith("* bias, extracted by Magic")
