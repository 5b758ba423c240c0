"""Put signoff's specification tables into README.md: `python3 -m athalf.readme [RUN]`.

Each configuration's table, the one that `signoff run signoff/NAME.toml` writes at
build/signoff/NAME/spec/table.md, goes between the README's markers for NAME with a line
that names the run (RUN, the same words for both): NAME athalf (the whole IP) and
athalf_dcc (the drawn corrector alone). A missing table or missing markers fail.
"""
import re
import sys

from .corners import ROOT

CONFIGS = {
    "athalf": "Each figure is from transistors (schematic, with the bias block and the "
              "corrector's four cells extracted from their layout) unless its row says model or "
              "budget; misses are "
              "shown as misses. A row that is not measured waits for a part not built yet, "
              "and signoff/pending lists it.",
    "athalf_dcc": "The drawn corrector alone: its four cells and the bias block extracted "
                  "from layout/dcc.py's GDS.",
}


def markers(name):
    start = (f"<!-- results {name}: made by `python3 -m athalf.readme` from "
             f"build/signoff/{name}/spec/table.md -->")
    return start, f"<!-- end of results {name} -->"


def between(text, start, end, body):
    """TEXT with what lies between the marker lines START and END replaced by BODY;
    ValueError when a marker is missing."""
    if start not in text or end not in text:
        raise ValueError(f"the text lacks the marker {start if start not in text else end!r}")
    block = f"{start}\n{body.strip()}\n{end}"
    return re.sub(re.escape(start) + ".*?" + re.escape(end), lambda _: block, text, flags=re.S)


def fill(text, name, table, run):
    """TEXT with NAME's block replaced by TABLE and the line naming RUN; ValueError when
    the markers are missing."""
    start, end = markers(name)
    return between(text, start, end, f"From `{run}`. {CONFIGS[name]}\n\n{table.strip()}")


def main(argv):
    run = argv[0] if argv else "signoff run signoff/NAME.toml"
    readme = ROOT / "README.md"
    text = readme.read_text()
    for name in CONFIGS:
        source = ROOT / f"build/signoff/{name}/spec/table.md"
        if not source.is_file():
            print(f"Error: {source.relative_to(ROOT)} is missing: run signoff run signoff/{name}.toml first")
            return 1
        try:
            text = fill(text, name, source.read_text(), run.replace("NAME", name))
        except ValueError as error:
            print(f"Error: {error}")
            return 1
    readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
