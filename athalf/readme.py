"""Put signoff's specification table into README.md: `python3 -m athalf.readme`.

The table is the one that `signoff run signoff/athalf.toml` writes at
build/signoff/athalf/spec/table.md; it goes between the README's results
markers with a line that names the run. A missing table fails.
"""
import re
import sys

from .corners import ROOT

START = "<!-- results: made by `python3 -m athalf.readme` from build/signoff/athalf/spec/table.md -->"
END = "<!-- end of results -->"


def main(argv):
    source = ROOT / "build/signoff/athalf/spec/table.md"
    if not source.is_file():
        print(f"Error: {source.relative_to(ROOT)} is missing: run signoff run signoff/athalf.toml first")
        return 1
    run = argv[0] if argv else "signoff run signoff/athalf.toml"
    table = source.read_text().strip()
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        print("Error: README.md lacks the results markers")
        return 1
    block = f"{START}\nFrom `{run}`. Each figure is from transistors (schematic) unless its row says model or budget; misses are shown as misses. A row that is not measured waits for a part not built yet, and signoff/pending lists it.\n\n{table}\n{END}"
    readme.write_text(re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
