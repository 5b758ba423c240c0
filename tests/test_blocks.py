"""The circuits are what the specification asks: every block transistors,
with its ports as doc/blocks.md lists them, junction areas on every MOSFET,
and nothing ideal but the cw_ wire loads (the specification, section Check:
"No ideal source, switch, delay or amplifier stands in or between the IP's
analog blocks")."""
import re
import tomllib
from pathlib import Path

import pytest

from athalf import corners

ROOT = Path(__file__).resolve().parent.parent
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|cap_mim_m3_1|cap_var_lvt|res_high_po|res_xhigh_po)\b")


def table(section):
    """Name -> ports of one table of doc/blocks.md (the section that begins with SECTION)."""
    text = (ROOT / "doc/blocks.md").read_text()
    part = text.split(section, 1)[1].split("\n## ", 1)[0]
    rows = re.findall(r"^\| (\w+) \| ([\w ]+?) \|", part, re.M)
    return {name: ports.split() for name, ports in rows if name not in ("Block", "Level")}


BLOCKS = table("## Leaf blocks")
LEVELS = table("## Levels above")


def cards(path):
    """The cards of a SPICE file, continuation lines joined, comments dropped."""
    out = []
    for line in path.read_text().split("\n"):
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line.strip())
    return out


def subckts(path):
    found, name = {}, None
    for card in cards(path):
        words = card.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = {"ports": [w for w in words[2:] if "=" not in w], "cards": []}
        elif words[0].lower().startswith(".ends"):
            name = None
        elif name:
            found[name]["cards"].append(card)
    return found


def test_the_doc_lists_fifteen_blocks_and_three_levels():
    assert len(BLOCKS) == 15 and set(LEVELS) == {"fbdiv", "dcc", "athalf"}


def test_the_configuration_lists_the_same_cells():
    config = tomllib.loads((ROOT / "signoff/athalf.toml").read_text())
    assert sorted(config["library"]["cells"]) == sorted(BLOCKS)


def test_the_corners_agree_with_the_locked_limits():
    limits = tomllib.loads((ROOT / "signoff/athalf.limits.toml").read_text())
    for c in limits["corner"]:
        mine = corners.CORNERS[c["name"]]
        assert (mine.process, mine.vdd, mine.temp) == (c["process"], c["vdd"], c["temp"])
        assert (mine.res, mine.cap) == (c.get("res", "typ"), c.get("cap", "typ"))


def problems(path, block, ports):
    """What keeps the block in PATH from being transistors with PORTS: a list of sentences."""
    if not path.is_file():
        return [f"{path.name} is not written yet"]
    found = subckts(path)
    if block not in found:
        return [f"{path.name} defines no subckt {block}"]
    said = []
    if found[block]["ports"] != ports:
        said.append(f"{block}: ports {found[block]['ports']} are not {ports}")
    for card in found[block]["cards"]:
        words = card.split()
        kind = words[0][0].lower()
        if kind == "c":
            if not words[0].lower().startswith("ccw_"):
                said.append(f"{block}: ideal capacitor {words[0]} is not a wire load")
        elif kind == "x":
            model = [w for w in words[1:] if "=" not in w][-1]
            if not KIT.fullmatch(model):
                said.append(f"{block}: {words[0]} is {model}, not a kit device")
            elif "fet" in model:
                keys = {w.split("=")[0].lower() for w in words if "=" in w}
                if not {"ad", "as", "pd", "ps"} <= keys:
                    said.append(f"{block}: {words[0]} lacks junction areas")
        elif card.startswith("."):
            if card.lower().split()[0] != ".param":
                said.append(f"{block}: {words[0]} in a block")
        else:
            said.append(f"{block}: {words[0]} is an ideal element")
    return said


@pytest.mark.parametrize("block", sorted(BLOCKS))
def test_block_is_transistors_with_its_ports(block):
    assert problems(ROOT / "blocks" / f"{block}.spice", block, BLOCKS[block]) == []


def test_a_block_with_ideal_parts_is_caught():
    said = problems(ROOT / "tests/cases/ideal_block.spice", "dcc_driver", BLOCKS["dcc_driver"])
    text = " | ".join(said)
    assert "ports" in text                      # out and in swapped
    assert "E1 is an ideal element" in text
    assert "C1 is not a wire load" in text
    assert "XM1 lacks junction areas" in text
    assert "XD1 is my_delay, not a kit device" in text
    assert len(said) == 5


def test_a_missing_block_is_caught(tmp_path):
    assert problems(tmp_path / "none.spice", "pfd", BLOCKS["pfd"]) == ["none.spice is not written yet"]


@pytest.mark.parametrize("level", ["fbdiv", "dcc", "athalf"])
def test_levels_hold_only_blocks_and_wire_loads(level):
    path = ROOT / "netlists" / f"{level}.spice"
    assert path.is_file(), f"{path.name} is not written yet"
    found = subckts(path)
    assert found[level]["ports"] == LEVELS[level]
    known = set(BLOCKS) | set(LEVELS) | {"coil"}
    for card in found[level]["cards"]:
        words = card.split()
        if words[0][0].lower() == "c":
            assert words[0].lower().startswith("ccw_")
        else:
            assert words[0][0].lower() == "x", f"{level}: {words[0]} is not a block instance"
            assert words[-1] in known, f"{level}: {words[0]} instantiates {words[-1]}"


def test_athalf_holds_every_block():
    found = subckts(ROOT / "netlists/athalf.spice")["athalf"]
    used = {card.split()[-1] for card in found["cards"] if card[0].lower() == "x"}
    inner = {"fbdiv": {"div2_cml", "cml2cmos", "div2_tspc", "div3_cmos"},
             "dcc": {"dcc_pair", "dcc_comparator", "dcc_driver", "dcc_detector"}}
    reached = set(used)
    for level, children in inner.items():
        if level in used:
            level_cards = subckts(ROOT / "netlists" / f"{level}.spice")[level]["cards"]
            reached |= {c.split()[-1] for c in level_cards if c[0].lower() == "x"}
    assert set(BLOCKS) <= reached, f"not in the loop: {sorted(set(BLOCKS) - reached)}"


def test_models_have_the_ports_of_the_levels_they_stand_for():
    # the model of the macro and the behavioural divider swap in for the transistor levels
    # by name, so their ports must be the levels' (fb200 included)
    model = subckts(ROOT / "models/athalf_model.spice")["athalf_model"]["ports"]
    assert model == LEVELS["athalf"] == subckts(ROOT / "netlists/athalf.spice")["athalf"]["ports"]
    beh = subckts(ROOT / "models/behaviour.spice")["fbdiv_beh"]["ports"]
    assert beh == LEVELS["fbdiv"] and "fb200" in beh
