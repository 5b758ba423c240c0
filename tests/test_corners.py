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
