"""The short block benches at two corners beyond the specification's three: `make corners`.

    python3 -m athalf.extracorners            both corners, then doc/corners.md
    python3 -m athalf.extracorners --one NAME OUT.json   one corner (what the first runs twice)

Outside CI (the specification, section Check: longer sweeps are make targets whose results
are recorded, failures too). The corners (EXTRA below) cross the process corners with the
other end of the temperature range:
    ff_hot   ff, 1.89 V, 125 C, res and cap low
    ss_cold  ss, 1.71 V, -40 C, res and cap high
The resistor and capacitor corners go with the process as the specification's limits pair
them at ff_cold and ss_hot (low with ff, high with ss), so that each extra corner differs
from a signed-off one in temperature alone.

Benches, each as its own module runs it (their behaviour is not changed here; the corner is
added to athalf.corners.CORNERS in this process only):
    pump     athalf.pumpbench's cp_bench: benches/cp.sp (pump currents, matching, trim
             codes, idle current, hold parking), ib from a 20 uA bench sink
    pfd      athalf.pumpbench's pfd_bench: benches/pfd.sp (the PFD driving the pump:
             charge against phase offset, gain, pulse widths); run on its own, so that
             a pump failure does not hide it (pumpbench's main stops at the first)
    divider  athalf.divbench: the feedback divider, its frequency, amplitude and bias sweep,
             clk50 and every initial state; the tank's common mode and amplitude at the
             corner come from the `tank` point
    bias     athalf.biasbench: the bias block's start-up, currents, output resistance,
             shutdown and enable
    tank     one point of the oscillator bench's deck (athalf.vcobench: band code 7, vctrl
             0.85 V, with the loop's own loads): the tank's common mode, amplitude and
             frequency at the corner
Each corner runs in its own process, the two at once (two ngspice runs at most), its benches
one after the other in build/dev/<bench>/<corner>/. Every `name = value` line a bench prints
is recorded in doc/corners.md (a generated file: this module writes it), with each bench's
wall time, every line starting with `Error`, and the checks listed in failures(). The command
exits non-zero when any bench failed or any check missed, after writing the file.
"""
import contextlib
import io
import json
import os
import re
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

from . import corners, ngspice

ROOT = corners.ROOT
DOC = ROOT / "doc" / "corners.md"
EXTRA = {
    "ff_hot": corners.Corner("ff_hot", "ff", 1.89, 125.0, "low", "low"),
    "ss_cold": corners.Corner("ss_cold", "ss", 1.71, -40.0, "high", "high"),
}
BENCHES = ("tank", "pump", "pfd", "divider", "bias")
TANK_POINT = (7, 0.85)
_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({ngspice.NUMBER})\s*$")


def parse(lines, corner):
    """The figures of a bench's printed LINES, names stripped of the corner that pumpbench
    puts in front (`ff_hot.icp_up_ua`) or biasbench after (`startup_us_ff_hot`)."""
    found = {}
    for line in lines:
        match = _LINE.match(line)
        if not match:
            continue
        name = match[1]
        if name.startswith(corner + "."):
            name = name[len(corner) + 1:]
        elif name.endswith("_" + corner):
            name = name[: -len(corner) - 1]
        found[name] = float(match[2])
    return found


def failures(bench, figures, lines):
    """What failed in one bench's record: its `Error` lines, and for the divider the checks
    that its figures carry (every ok_ flag 1, no sweep point failing, every initial state
    dividing, the counts 12 and 4)."""
    out = [line.strip() for line in lines if line.lstrip().startswith("Error")]
    if bench == "divider" and figures:
        for name, value in sorted(figures.items()):
            if name.startswith("ok_") and value != 1:
                out.append(f"{name} = {value:g} (the point does not divide by 12)")
        checks = (("sweep_fails", 0), ("states_tspc_ok", 8), ("states_div3_ok", 16),
                  ("fb_count_min", 12), ("fb_count_max", 12), ("fb50_count_min", 4),
                  ("fb50_count_max", 4), ("clk50_count_min", 4), ("clk50_count_max", 4))
        for name, want in checks:
            if name not in figures:
                out.append(f"{name} was not printed")
            elif figures[name] != want:
                out.append(f"{name} = {figures[name]:g}, not {want}")
    if not figures and not out:
        out.append("the bench printed no figure")
    return out


def _capture(call):
    """Run CALL, returning (printed lines, status): an exception is an `Error` line."""
    buffer = io.StringIO()
    status = 0
    with contextlib.redirect_stdout(buffer):
        try:
            status = call() or 0
        except Exception as error:          # a bench that can't make its figures
            print(f"Error: {type(error).__name__}: {error}")
            status = 1
    return buffer.getvalue().splitlines(), status


def run_one(name):
    """Every bench at the extra corner NAME: a list of dicts (bench, lines, status, seconds)."""
    from . import biasbench, divbench, pumpbench, vcobench

    corner = EXTRA[name]
    corners.CORNERS[name] = corner
    for key in [k for k in os.environ if k.startswith("SIGNOFF_")]:
        del os.environ[key]             # the corner's own header and the project's blocks
    record = []
    tank = {}

    def run_tank():
        header = corners.header(corner)
        netlist = ngspice.netlist_text()
        folder = ROOT / "build" / "dev" / "vco" / name
        (point,) = vcobench.run_points(folder, [TANK_POINT], "tank", header, netlist, corner.vdd)
        tank.update(point)
        print(f"band_code = {TANK_POINT[0]}")
        print(f"vctrl_v = {TANK_POINT[1]}")
        print(f"f_ghz = {point['f'] / 1e9:.4f}")
        print(f"tank_amp_v = {point['amp']:.3f}")
        print(f"tank_cm_v = {point['cm']:.3f}")
        print(f"vco_current_ma = {point['current'] * 1e3:.3f}")
        print(f"vctrl_ripple_mv = {point['ripple'] * 1e3:.1f}")

    def run_divider():
        if not tank:
            raise RuntimeError("the tank point failed, so the divider has no input level")
        divbench.TANK[name] = (round(tank["cm"], 3), round(tank["amp"], 3))
        return divbench.main([name])

    def run_pump(part):
        # pumpbench.main runs both and stops at the first error; here each runs on its own
        folder = ROOT / "build" / "dev" / "pumpbench" / name
        found, _ = (pumpbench.cp_bench if part == "cp" else pumpbench.pfd_bench)(name, folder)
        for key, value in found.items():
            print(f"{name}.{key} = {value:.6g}")

    calls = {"tank": run_tank,
             "pump": lambda: run_pump("cp"),
             "pfd": lambda: run_pump("pfd"),
             "divider": run_divider,
             "bias": lambda: biasbench.main([name, "--folder", str(ROOT / "build" / "dev" / "bias")])}
    for bench in BENCHES:
        start = time.monotonic()
        lines, status = _capture(calls[bench])
        record.append(dict(bench=bench, lines=lines, status=status,
                           seconds=round(time.monotonic() - start, 1)))
    return record


def _format(value):
    return f"{value:.6g}"


def write_doc(records, path=DOC, when=None):
    """doc/corners.md from RECORDS: {corner name: run_one's list}. Returns the failures."""
    when = when or datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    names = list(records)
    text = ["# Extra corners of the short block benches",
            "",
            "Generated by `make corners` (`python3 -m athalf.extracorners`, athalf/extracorners.py); "
            "do not edit by hand. Outside CI: the sign-off holds the benches' rows at the three "
            "corners of the specification's limits (tt, ss_hot, ff_cold); these two corners cross "
            "the process corners with the other end of the temperature range. Every figure is "
            "from transistors (schematic) in ngspice; failures are listed as they came.",
            "",
            f"Run: {when}.",
            "",
            "| Corner | Process | vdd (V) | Temperature (C) | res / cap |",
            "|---|---|---|---|---|"]
    for name in names:
        c = EXTRA[name]
        text.append(f"| {name} | {c.process} | {c.vdd} | {c.temp:g} | {c.res} / {c.cap} |")
    text += ["", "The resistor and capacitor corners go with the process as the specification's "
             "limits pair them (low with ff, high with ss).", ""]
    missed = []
    titles = {"tank": "Tank (one point of the oscillator bench's deck, athalf/vcobench.py: band "
                      f"code {TANK_POINT[0]}, vctrl {TANK_POINT[1]} V, the loop's own loads)",
              "pump": "Pump (athalf/pumpbench.py, cp_bench: benches/cp.sp; ib from a 20 uA bench "
                      "sink)",
              "pfd": "PFD driving the pump (athalf/pumpbench.py, pfd_bench: benches/pfd.sp; ib "
                     "from a 20 uA bench sink)",
              "divider": "Feedback divider (athalf/divbench.py: benches/fbdiv.sp, the tank's "
                         "common mode and amplitude from the tank point above)",
              "bias": "Bias (athalf/biasbench.py: benches/bias.sp)"}
    for bench in BENCHES:
        runs = {n: next(r for r in records[n] if r["bench"] == bench) for n in names}
        figs = {n: parse(runs[n]["lines"], n) for n in names}
        text += [f"## {titles[bench]}", "",
                 "Wall time: " + ", ".join(f"{n} {runs[n]['seconds']:.0f} s" for n in names) + ".", ""]
        for n in names:
            for line in failures(bench, figs[n], runs[n]["lines"]):
                missed.append(f"{n}, {bench}: {line}")
        keys = []
        for n in names:
            keys += [k for k in figs[n] if k not in keys]
        if keys:
            text += ["| Figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
            for k in keys:
                cells = [_format(figs[n][k]) if k in figs[n] else "not printed" for n in names]
                text.append(f"| {k} | " + " | ".join(cells) + " |")
            text.append("")
        else:
            text += ["No figure was printed.", ""]
    return close_record(text, missed, path, "None: every bench ran and every check listed in "
                        "athalf/extracorners.py (failures) held.")


def close_record(text, missed, path, none):
    """A generated record's end: TEXT (its lines) and a Failures section listing MISSED, or
    the line NONE when nothing failed, written to PATH. Returns MISSED."""
    text = text + ["## Failures", ""] + ([f"- {m}" for m in missed] if missed else [none]) + [""]
    Path(path).write_text("\n".join(text))
    return missed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--one"]:
        if len(argv) != 3 or argv[1] not in EXTRA:
            print(f"Error: usage: python3 -m athalf.extracorners --one {{{'|'.join(EXTRA)}}} OUT.json")
            return 2
        record = run_one(argv[1])
        Path(argv[2]).write_text(json.dumps(record, indent=1))
        return 0
    if argv:
        print("Error: usage: python3 -m athalf.extracorners")
        return 2
    work = ROOT / "build" / "dev" / "corners"
    work.mkdir(parents=True, exist_ok=True)
    jobs = {}
    for name in EXTRA:
        out = work / f"{name}.json"
        if out.exists():
            out.unlink()
        jobs[name] = (subprocess.Popen([sys.executable, "-m", "athalf.extracorners", "--one", name,
                                        str(out)], cwd=ROOT), out)
    records = {}
    status = 0
    for name, (job, out) in jobs.items():
        if job.wait() != 0 or not out.is_file():
            print(f"Error: the run at {name} ended with exit {job.returncode} and no record")
            records[name] = [dict(bench=b, lines=[f"Error: the run at {name} gave no record"],
                                  status=1, seconds=0.0) for b in BENCHES]
            status = 1
            continue
        records[name] = json.loads(out.read_text())
    missed = write_doc(records)
    for name, runs in records.items():
        for run in runs:
            print(f"# {name} {run['bench']}: {run['seconds']:.0f} s")
    for line in missed:
        print(f"Error: {line}")
    print(f"corners_written = 1")
    print(f"corners_failures = {len(missed)}")
    return 1 if (missed or status) else 0


if __name__ == "__main__":
    sys.exit(main())
