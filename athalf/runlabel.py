"""The label of a committed plot: the command that made it, the tree it ran on, the corner
and the source of its figures, in one line built in one place.

    tree()                         "523b3fd", or "523b3fd+changes" when `git status
                                   --porcelain` shows a tracked file modified
    netlist_source(netlist)        what a transistor netlist holds: "schematic", or
                                   "schematic with the bias and corrector extracted", ...
    transistors(netlist), model(netlist), budget(netlist)
                                   the source of a plot's figures, by kind
    bench_command(name, argv)      "python3 -m athalf.bench NAME ARGV..."
    label(command, corner, source, tree_name=None)
                                   "made by `COMMAND` on tree TREE, corner CORNER; SOURCE"
"""
from . import corners, ngspice

CORRECTOR = ("dcc_pair", "dcc_comparator", "dcc_driver", "dcc_detector")


class LabelError(ValueError):
    pass


def tree(root=None):
    """The short commit of the work tree, with "+changes" when a tracked file differs from it
    (files git does not track are left out). A failing git raises."""
    return corners.commit(untracked=False, root=root)


def netlist_source(netlist):
    """What NETLIST's cells are: "schematic" when none is an extraction
    (ngspice.extracted_cells), else "schematic with the ... extracted", the corrector's four
    cells named together as "the corrector" and any other extracted cell by its name (the
    bias block as "the bias")."""
    found = ngspice.extracted_cells(netlist)
    if not found:
        return "schematic"
    words = ["the bias" if c == "bias" else c for c in found if c not in CORRECTOR]
    if all(c in found for c in CORRECTOR):
        words.append("corrector" if words[-1:] == ["the bias"] else "the corrector")
    else:
        words += [c for c in CORRECTOR if c in found]
    joined = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return f"schematic with {joined} extracted"


def transistors(netlist):
    return f"transistors: {netlist_source(netlist)}"


def model(netlist):
    return f"model (its block parameters from transistors: {netlist_source(netlist)})"


def budget(netlist):
    return (f"budget estimate (.noise and impulse sensitivity on transistors: "
            f"{netlist_source(netlist)})")


def bench_command(name, argv):
    """The command line of bench NAME with its arguments ARGV, as a plot's label names it."""
    return " ".join(["python3 -m athalf.bench", name, *argv])


def label(command, corner, source, tree_name=None):
    """The one line that a plot's title or footer carries. COMMAND, CORNER (several: "tt,
    ss_hot, ff_cold") and SOURCE must be given (LabelError otherwise); the tree is tree()
    unless TREE_NAME is given (a record's)."""
    for name, value in (("command", command), ("corner", corner), ("source", source)):
        if not (isinstance(value, str) and value.strip()):
            raise LabelError(f"a plot's label needs its {name}, not {value!r}")
    corners_word = "corners" if "," in corner else "corner"
    return f"made by `{command}` on tree {tree_name or tree()}, {corners_word} {corner}; {source}"
