"""The corners of the specification's limits, and the model header of one corner.

Benches that signoff runs take their header from $SIGNOFF_HEADER. Design runs
(sizing tables, block sweeps, `make` targets) build the same kind of header
here: the kit's combined library section of the corner's process, with the
passive corner put in place of the nominal one, the corner's temperature and
the parameter vdd.
"""
import dataclasses
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit(paths=(), untracked=True, root=None):
    """The work tree's commit (short hash) for a generated record, with "+changes" when a
    file under PATHS (the whole tree when empty; new files too, unless UNTRACKED is false)
    differs from it. A failing git raises (subprocess.CalledProcessError): a record never
    names an unknown run. ROOT: the work tree (default: the project's)."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=root or ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    dirty = git("status", "--porcelain", *([] if untracked else ["--untracked-files=no"]),
                "--", *paths)
    return git("rev-parse", "--short", "HEAD") + ("+changes" if dirty else "")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    base: str = ""      # the limits' corner that this one moves in temperature or supply

    @property
    def stand_in(self):
        """The name under which a bench's per-corner stand-ins are looked up: the limits'
        corner that this one moves, else its own name."""
        return self.base or self.name


# The three corners of the specification's limits (signoff/athalf.limits.toml).
CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27.0),
    "ss_hot": Corner("ss_hot", "ss", 1.71, 125.0, "high", "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.89, -40.0, "low", "low"),
}


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's models can't be found")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.is_file():
        raise RuntimeError(f"the kit's model library is missing: {path}")
    return path


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise RuntimeError(f"section {name} is not in {path}")
    for line in match[1].split("\n"):
        words = line.split()
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f'.include "{path.parent / words[1].strip(chr(34))}"'
        else:
            yield line


def header(corner, seed=None):
    """Models, temperature and vdd of a corner; a seed (1 or more) draws one mismatch sample."""
    if isinstance(corner, str):
        corner = CORNERS[corner]
    text = "\n".join(_section(kit_library(), corner.process + ("_mm" if seed else "")))
    if corner.res != "typ":
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    return f"{text}\n.option seed={seed or 1}\n.temp {corner.temp}\n.param vdd={corner.vdd}\n"


def current():
    """The corner that signoff names in the environment, else typical. A row's `at` moves a
    named corner's temperature or supply (SIGNOFF_TEMP, SIGNOFF_VDD): the corner returned then
    has them, and its name says so as signoff's run folder does (ss_hot_temp_-40), with the
    named corner as its base."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if name in CORNERS:
        corner = CORNERS[name]
        temp = float(os.environ.get("SIGNOFF_TEMP", corner.temp))
        vdd = float(os.environ.get("SIGNOFF_VDD", corner.vdd))
        if temp == corner.temp and vdd == corner.vdd:
            return corner
        moved = "".join([f"_temp_{temp:g}" if temp != corner.temp else "",
                         f"_vdd_{vdd:g}" if vdd != corner.vdd else ""])
        return dataclasses.replace(corner, name=name + moved, temp=temp, vdd=vdd, base=name)
    try:
        return Corner(name, os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), os.environ.get("SIGNOFF_RES", "typ"),
                      os.environ.get("SIGNOFF_CAP", "typ"))
    except KeyError as missing:
        raise RuntimeError(f"corner {name} is unknown and {missing} is not set") from None


def named(name):
    """The corner called NAME: one of the limits' corners, or the current one (a limits'
    corner moved by a row's `at`, current()). Any other name raises KeyError."""
    if name in CORNERS:
        return CORNERS[name]
    corner = current()
    if corner.name != name:
        raise KeyError(f"corner {name} is neither a corner of the limits nor the current one "
                       f"({corner.name})")
    return corner
