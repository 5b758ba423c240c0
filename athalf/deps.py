"""Exit 0 when every pin of requirements.txt is installed at its version, else 1.

`make deps` runs this first and calls pip only when it exits 1, so that a
machine with everything in place fetches nothing. Standard library only.
"""
import sys
from importlib import metadata
from pathlib import Path

REQUIREMENTS = Path(__file__).resolve().parent.parent / "requirements.txt"


def pins(text):
    """(name, version) of each `name==version` line, comments and blanks left out."""
    found = []
    for line in text.split("\n"):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "==" not in line:
            raise ValueError(f"requirements.txt: not a pin: {line!r}")
        name, version = (part.strip() for part in line.split("==", 1))
        found.append((name, version))
    return found


def missing(wanted):
    """The pins that are not installed at their version."""
    out = []
    for name, version in wanted:
        try:
            have = metadata.version(name)
        except metadata.PackageNotFoundError:
            have = None
        if have != version:
            out.append((name, version, have))
    return out


def main():
    gaps = missing(pins(REQUIREMENTS.read_text()))
    for name, version, have in gaps:
        print(f"{name}=={version} wanted, {have or 'none'} installed")
    return 1 if gaps else 0


if __name__ == "__main__":
    sys.exit(main())
