"""layout/dcc.py and layout/plot.py: each drawn cell's name, port labels and grid; the
script's refusal of an unknown cell; the plot's refusal of a missing or foreign GDS; the
bias block's sink row (the diode at its centre, each sink as many fingers as the schematic) and the signoff
configurations' layout keys."""
import importlib.util
import re
import tomllib
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dcc = load("dcc")
plot = load("plot")
DRAWN = ("dcc_pair", "dcc_comparator", "dcc_driver", "dcc_detector", "bias")


def ports(cell):
    text = (ROOT / "blocks" / f"{cell}.spice").read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    assert match, f"blocks/{cell}.spice has no .subckt {cell}"
    return set(match[1].split())


@pytest.fixture(scope="module")
def drawn():
    out = {}
    for name in DRAWN:
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        dcc.CELLS[name](lib)
        tops = [c for c in lib.cells if c.name == name]
        assert len(tops) == 1, f"{name}: no top cell of that name"
        out[name] = tops[0].copy(name + "_flat").flatten()
    return out


def test_every_corrector_cell_is_drawn():
    assert set(dcc.CELLS) == set(DRAWN)
    assert set(plot.CELLS) == set(DRAWN)
    make = (ROOT / "Makefile").read_text()
    assert re.search(r"^LAYOUT_CELLS := (.*)$", make, re.M)[1].split() == list(DRAWN)


SINKS = ("mr", "cp", "vco", "cml", "dcc", "cmp", "det")


def fingers(text):
    """How many fingers (nf) each sink of blocks/bias.spice has, and whether it lists the
    inner dummy XMdn3 (drain on ng, every other terminal on vss)."""
    found = {}
    for unit in SINKS:
        card = re.search(rf"^x{'' if unit == 'mr' else 'm'}{unit}\s.*\bnf=(\d+)", text, re.M | re.I)
        assert card, f"blocks/bias.spice has no sink {unit} with nf"
        found[unit] = int(card[1])
    dummy = re.search(r"^XMdn3\s+ng\s+vss\s+vss\s+vss\s", text, re.M | re.I) is not None
    return found, dummy


def row_fingers(row):
    """Fingers of each sink in a sink row of entries: a sink's unit is two fingers; "mr" is
    xmr's one finger beside the inner dummy."""
    return {dev: (1 if dev == "mr" else 2) * row.count(dev) for dev in SINKS}


def test_the_bias_sink_row_matches_the_schematic_about_its_diode():
    row = dcc.BIAS_UNITS
    assert fingers((ROOT / "blocks" / "bias.spice").read_text()) == (row_fingers(row), True)
    mid = len(row) // 2
    assert row.count("mr") == 1 and row[mid] == "mr"          # the diode at the centre
    for port in ("cp", "cml", "dcc", "cmp", "det"):            # the 20 uA ports nearest it
        assert abs(row.index(port) - mid) <= 3, port
    vco = [k - mid for k, dev in enumerate(row) if dev == "vco"]
    assert abs(sum(vco) / len(vco)) < 1.0                       # xmvco's centroid near it
    assert dcc.BIAS_MIRROR[len(dcc.BIAS_MIRROR) // 2] == "p1"   # xm4, the diode, in the middle


@pytest.mark.parametrize("old, new", [("w=40 l=4 nf=2", "w=40 l=4 nf=1"),
                                      ("w=200 l=4 nf=10", "w=200 l=4 nf=20"),
                                      ("XMdn3 ng", "XMdn3 vss")])
def test_the_sink_count_check_sees_a_wrong_finger_count(old, new):
    text = (ROOT / "blocks" / "bias.spice").read_text()
    assert old in text
    assert fingers(text.replace(old, new, 1)) != (row_fingers(dcc.BIAS_UNITS), True)


def test_the_bias_is_simulated_drawn_in_both_configurations():
    for name in ("athalf", "athalf_dcc"):
        conf = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        keys = {c["name"]: c.get("layout") for c in conf.get("cell", [])}
        default = conf["library"].get("layout", "")
        assert keys.get("bias", default).format(cell="bias") == "build/gds/bias.gds", name


@pytest.mark.parametrize("name", DRAWN)
def test_each_port_is_labelled_once_on_its_own_metal(drawn, name):
    cell = drawn[name]
    texts = {}
    for lab in cell.labels:
        texts.setdefault(lab.text, []).append(lab)
    assert set(texts) == ports(name)
    metal_of = {v: k for k, v in dcc.TEXT.items()}
    for text, labs in texts.items():
        lab = labs[0]
        metal = metal_of[(lab.layer, lab.texttype)]
        under = [p for p in cell.polygons if (p.layer, p.datatype) == dcc.LAYER[metal]
                 and gdstk.inside([lab.origin], p)[0]]
        assert under, f"{name}: label {text} is not on {metal}"


@pytest.mark.parametrize("name", DRAWN)
def test_every_vertex_is_on_the_grid(drawn, name):
    points = np.concatenate([p.points for p in drawn[name].polygons])
    steps = points / dcc.GRID
    assert np.max(np.abs(steps - np.round(steps))) < 1e-6


def test_an_unknown_cell_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        dcc.main(["dcc_nokit"])


def one_box_gds(path, cell, layer):
    """A GDS at PATH holding CELL with one 1 um square on LAYER (layer, datatype)."""
    lib = gdstk.Library()
    lib.new_cell(cell).add(gdstk.rectangle((0, 0), (1, 1), layer=layer[0], datatype=layer[1]))
    lib.write_gds(str(path))
    return path


def test_the_plot_refuses_a_missing_or_foreign_gds(tmp_path):
    with pytest.raises(FileNotFoundError):
        plot.polygons(tmp_path / "none.gds", "dcc_pair")
    with pytest.raises(ValueError):          # no cell of that name
        plot.polygons(one_box_gds(tmp_path / "other.gds", "other", (68, 20)), "dcc_pair")
    with pytest.raises(ValueError):          # the cell, but nothing on a drawn layer
        plot.polygons(one_box_gds(tmp_path / "bare.gds", "dcc_pair", (235, 4)), "dcc_pair")
    found = plot.polygons(one_box_gds(tmp_path / "m1.gds", "dcc_pair", (68, 20)), "dcc_pair")
    assert list(found) == [(68, 20)] and len(found[(68, 20)]) == 1


@pytest.mark.parametrize("flip", [False, True])
def test_risers_of_two_nets_too_close_are_refused(flip):
    # an nfet riser up to a track and a pfet riser down to the next track (0.45 um above)
    # on one x: their via pads end 0.13 um apart, under m2.2
    pair = [("enb", 8.255, 16.0, 16.87), ("en", 8.255, 17.32, 19.0)]
    with pytest.raises(ValueError):
        dcc.risers_apart(pair[::-1] if flip else pair)
    far = [("enb", 8.255, 16.0, 16.87), ("en", 8.655, 17.32, 19.0)]       # 0.40 apart in x
    dcc.risers_apart(far[::-1] if flip else far)
    dcc.risers_apart([("ng", 8.255, 16.0, 17.0), ("ng", 8.3, 16.5, 18.0)])  # one net: no check
    above = [("enb", 8.255, 16.0, 16.87), ("en", 8.255, 17.35, 19.0)]     # 0.48 apart in y
    dcc.risers_apart(above[::-1] if flip else above)
