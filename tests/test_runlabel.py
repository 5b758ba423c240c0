"""The plots' run labels (athalf/runlabel.py), the footer that carries them (athalf/plots.py)
and the cells a plot runs on (athalf.ngspice's extracted netlist, athalf.bench's plot_cells):
known trees in a scratch git repository, known netlists, and missing inputs that must fail."""
import os
import subprocess

import pytest

from athalf import bench, ngspice, plots, runlabel

EXTRACTED = "* {0}, extracted by Magic\n.subckt {0} vdd vss\nX0 vdd vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
SCHEMATIC = "* {0}: the schematic\n.subckt {0} vdd vss\nxm0 vdd vss sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"


def git(root, *args):
    subprocess.run(["git", *args], cwd=root, check=True, capture_output=True,
                   env=dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t",
                            GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@t"))


def head(root):
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                          capture_output=True, text=True).stdout.strip()


def test_tree_is_the_commit_with_changes_only_for_modified_tracked_files(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git(tmp_path, "add", "a.txt")
    git(tmp_path, "commit", "-q", "-m", "first")
    assert runlabel.tree(tmp_path) == head(tmp_path)
    (tmp_path / "new.txt").write_text("not tracked\n")
    assert runlabel.tree(tmp_path) == head(tmp_path)              # untracked: no change
    (tmp_path / "a.txt").write_text("two\n")
    assert runlabel.tree(tmp_path) == head(tmp_path) + "+changes"


def test_tree_outside_a_work_tree_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        runlabel.tree(tmp_path)


def test_netlist_source_names_the_extracted_cells():
    cells = ("bias", "dcc_pair", "dcc_comparator", "dcc_driver", "dcc_detector")
    assert runlabel.netlist_source("".join(SCHEMATIC.format(c) for c in cells + ("vco",))) == "schematic"
    every = "".join(EXTRACTED.format(c) for c in cells) + SCHEMATIC.format("vco")
    assert runlabel.netlist_source(every) == "schematic with the bias and corrector extracted"
    corrector = SCHEMATIC.format("bias") + "".join(EXTRACTED.format(c) for c in cells[1:])
    assert runlabel.netlist_source(corrector) == "schematic with the corrector extracted"
    assert runlabel.netlist_source(EXTRACTED.format("bias")) == "schematic with the bias extracted"
    two = EXTRACTED.format("bias") + EXTRACTED.format("dcc_pair")
    assert runlabel.netlist_source(two) == "schematic with the bias and dcc_pair extracted"
    # the marker must stand before its own cell's .subckt
    wrong = "* bias, extracted by Magic\n.subckt vco vdd vss\n.ends\n"
    assert runlabel.netlist_source(wrong) == "schematic"


def test_label_names_command_tree_corner_and_source_and_needs_each():
    text = runlabel.label("python3 -m athalf.bench vco --plot", "tt", "transistors: schematic",
                          tree_name="abc1234+changes")
    assert text == ("made by `python3 -m athalf.bench vco --plot` on tree abc1234+changes, corner tt; "
                    "transistors: schematic")
    several = runlabel.label("c", "tt, ss_hot, ff_cold", "s", tree_name="abc1234")
    assert "corners tt, ss_hot, ff_cold;" in several
    for bad in (("", "tt", "s"), ("c", "", "s"), ("c", "tt", None)):
        with pytest.raises(runlabel.LabelError):
            runlabel.label(*bad, tree_name="abc1234")
    assert runlabel.bench_command("loop", ["--plot", "--no-model"]) == \
        "python3 -m athalf.bench loop --plot --no-model"
    assert runlabel.budget(EXTRACTED.format("bias")).startswith("budget estimate")
    assert runlabel.model("").startswith("model (its block parameters from transistors: schematic")


def test_footer_carries_the_whole_label_wrapped_and_needs_one():
    fig, _ = plots.plt.subplots(figsize=(6.4, 4.0))
    label = runlabel.label("python3 -m athalf.bench budget --plot", "tt",
                           "budget estimate (.noise and impulse sensitivity on transistors: "
                           "schematic with the bias and corrector extracted)", tree_name="abc1234")
    share = plots.footer(fig, label)
    (text,) = [t.get_text() for t in fig.texts]
    assert text.replace("\n", " ") == label and text.count("\n") >= 1
    assert 0 < share < 0.15
    with pytest.raises(ValueError):
        plots.footer(fig, "")
    plots.plt.close(fig)


def test_the_extracted_netlist_swaps_the_drawn_cells_only(tmp_path):
    config = tmp_path / "athalf.toml"
    config.write_text('[[cell]]\nname = "bias"\nlayout = "build/gds/bias.gds"\n\n'
                      '[[cell]]\nname = "vco"\n')
    (tmp_path / "blocks").mkdir()
    for cell in ("bias", "vco"):
        (tmp_path / "blocks" / f"{cell}.spice").write_text(SCHEMATIC.format(cell))
    assert ngspice.drawn_cells(config) == ("bias",)
    with pytest.raises(ngspice.NgspiceError, match="signoff extract"):
        ngspice.extracted_netlist_text(tmp_path, config)           # no extraction yet
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "bias.spice").write_text(EXTRACTED.format("bias"))
    text = ngspice.extracted_netlist_text(tmp_path, config)
    assert ngspice.extracted_cells(text) == ["bias"]
    assert "* vco: the schematic" in text and "* bias: the schematic" not in text
    (tmp_path / "build" / "extracted" / "bias.spice").write_text(EXTRACTED.format("other"))
    with pytest.raises(ngspice.NgspiceError, match="no subcircuit bias"):
        ngspice.extracted_netlist_text(tmp_path, config)
    config.write_text("[[cell]\n")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.drawn_cells(config)


def test_a_plot_run_hands_its_decks_the_extracted_cells(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "")        # restored (unset) after the test
    monkeypatch.setattr(ngspice, "extracted_netlist_text", lambda: EXTRACTED.format("bias"))
    path = bench.plot_cells(tmp_path)
    assert os.environ["SIGNOFF_NETLIST"] == str(path)
    assert ngspice.netlist_text() == EXTRACTED.format("bias")
