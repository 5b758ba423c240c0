"""The ngspice runner and its readers (athalf/ngspice.py, athalf/corners.py)."""
import numpy as np
import pytest

from athalf import corners, ngspice

RC_DECK = """rc step
v1 in 0 pulse(0 1 0 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 10n 5u
meas tran t63 when v(out)=0.63212 rise=1
wrdata {path} v(in) v(out)
.endc
.end
"""


def test_an_rc_step_gives_its_time_constant(tmp_path):
    found, _ = ngspice.run(RC_DECK.format(path="rc.dat"), tmp_path, "rc")
    (t63,) = ngspice.need(found, "t63")
    assert t63 == pytest.approx(1e-6, rel=0.02)
    t, (vin, vout) = ngspice.read_wrdata(tmp_path / "rc.dat", 2)
    assert vin[-1] == pytest.approx(1.0)
    assert vout[-1] == pytest.approx(1 - np.exp(-5), abs=0.01)


def test_an_ngspice_error_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run("bad\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n", tmp_path, "bad")


def test_figures_take_name_equals_number_lines_only():
    log = "t63 = 1.0e-06\nnot a figure\nband = 7\nx = 1e-3 at= 2\n"
    assert ngspice.figures(log) == {"t63": 1e-6, "band": 7.0}


def test_a_missing_figure_raises():
    with pytest.raises(ngspice.NgspiceError):
        ngspice.need({"a": 1.0}, "a", "b")


def test_missing_or_garbled_data_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.read_wrdata(tmp_path / "none.dat", 1)
    (tmp_path / "odd.dat").write_text("0 1 0\n1 2 1\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.read_wrdata(tmp_path / "odd.dat", 1)


def test_corner_headers_swap_the_passive_corner():
    slow = corners.header("ss_hot")
    assert "parameters_fet_ss" in slow and "res_high" in slow and "cap_high" in slow
    assert ".temp 125" in slow and ".param vdd=1.71" in slow
    fast = corners.header("ff_cold")
    assert "res_low" in fast and ".temp -40" in fast
    typical = corners.header("tt")
    assert "res_nom" in typical and "_mm" not in typical


def test_a_seed_draws_the_mismatch_section():
    assert "MC_MM_SWITCH=1" in corners.header("tt", seed=3)
    assert "MC_MM_SWITCH=0" in corners.header("tt")


def test_an_unknown_corner_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit")
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError):
        corners.current()


def test_has_cell_finds_a_definition_not_an_instance():
    text = "* a deck\nxv outp outn vco\n.subckt bias vdd vss en\n.ends\n"
    assert ngspice.has_cell(text, "bias")
    assert not ngspice.has_cell(text, "vco")
    assert not ngspice.has_cell(text, "bia")
