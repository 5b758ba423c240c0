"""athalf.corners.commit: the commit that a generated record names."""
import subprocess

import pytest

from athalf import corners


def head():
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=corners.ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()


def test_commit_of_untouched_paths_is_head():
    assert corners.commit(("no/such/path",)) == head()


def test_commit_marks_a_new_file(tmp_path):
    new = corners.ROOT / "tests" / "cases" / "commit_probe_new_file.txt"
    new.write_text("a file git does not know\n")
    try:
        assert corners.commit((str(new.relative_to(corners.ROOT)),)) == head() + "+changes"
    finally:
        new.unlink()


def test_commit_outside_a_work_tree_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(corners, "ROOT", tmp_path)
    with pytest.raises(subprocess.CalledProcessError):
        corners.commit()


def _env(monkeypatch, **values):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_RES", "SIGNOFF_CAP"):
        monkeypatch.delenv(name, raising=False)
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", value)


def test_a_limits_corner_at_its_own_temperature_is_itself(monkeypatch):
    _env(monkeypatch, corner="ss_hot", process="ss", vdd="1.71", temp="125", res="high", cap="high")
    assert corners.current() is corners.CORNERS["ss_hot"]


def test_a_rows_temperature_moves_the_named_corner(monkeypatch):
    # a row's `at = {temp = [...]}`: signoff keeps the corner's name and sets its temperature
    _env(monkeypatch, corner="ss_hot", process="ss", vdd="1.71", temp="-40", res="high", cap="high")
    moved = corners.current()
    assert (moved.name, moved.temp, moved.vdd, moved.process) == ("ss_hot_temp_-40", -40.0, 1.71, "ss")
    assert (moved.res, moved.cap, moved.base, moved.stand_in) == ("high", "high", "ss_hot", "ss_hot")
    assert ".temp -40" in corners.header(moved) and "res_high" in corners.header(moved)
    assert corners.named("ss_hot_temp_-40") == moved
    assert corners.named("ff_cold") is corners.CORNERS["ff_cold"]
    with pytest.raises(KeyError):
        corners.named("ss_hot_temp_27")          # not the current one
    _env(monkeypatch, corner="tt", process="tt", vdd="1.89", temp="27")
    assert corners.current().name == "tt_vdd_1.89" and corners.current().vdd == 1.89
    assert corners.CORNERS["tt"].stand_in == "tt"


def test_a_garbled_temperature_fails(monkeypatch):
    _env(monkeypatch, corner="tt", process="tt", vdd="1.8", temp="warm")
    with pytest.raises(ValueError):
        corners.current()
