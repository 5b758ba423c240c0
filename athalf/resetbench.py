"""Bench `reset`: the logic's reset test in Icarus (the specification, section "Check").

Compiles rtl/athalf_ctrl.sv with the test bench rtl/tb/athalf_ctrl_reset_tb.sv (iverilog
-g2012) and runs it twice with vvp: fb200 and fb50 held low (+fb=idle), and fb200 toggling at
207.2 MHz with fb50 at a quarter of it, 51.8 MHz, asynchronous to clk (+fb=toggle). The logic starts from Icarus's unknown state (every flop
and rst_n x), rst_n goes low for 200 ns, and the bench prints every output bit (reg_rdata at
each of the four register addresses) during reset and at 0.1, 1, 3 and 10 us after its
release. An output bit is unknown when it reads x or z at any of those checks.

Figures (logic simulation, no process corner):
  unknown_idle       output bits unknown with fb200 and fb50 idle (of 20)
  unknown_toggle     output bits unknown with them toggling (of 20)
  unknown_outputs    their sum: the row "reset" of the specification's limits wants 0
  checks             check lines read (2 runs x 6 times x 4 addresses = 48)
Exits non-zero with a line starting `Error` when iverilog or vvp is missing, a compile or a
run fails, or a run gives no result (no check line, a garbled one, no DONE line).
"""
import re
import shutil
import subprocess
from pathlib import Path

from .corners import ROOT

DESIGN = [ROOT / "rtl" / "athalf_ctrl.sv"]
BENCH = ROOT / "rtl" / "tb" / "athalf_ctrl_reset_tb.sv"
OUTPUTS = (["bias_en", "hold"] + [f"band[{k}]" for k in (3, 2, 1, 0)]
           + [f"trim[{k}]" for k in (2, 1, 0)] + ["dcc_en", "lock", "cal_fail"]
           + [f"reg_rdata[{k}]" for k in range(7, -1, -1)])
PHASES = ("idle", "toggle")
CHECKS_PER_PHASE = 24
_CHECK = re.compile(r"^CHECK\s+(\w+)\s+([-+0-9.eE]+)\s+([0-3])\s+(\S+)\s*$")


class ResetError(RuntimeError):
    pass


def parse(log, phase):
    """The check lines of one run's LOG: a list of (time_ns, addr, bits), bits a string.

    Raises ResetError when the run gave no result: no check line, a garbled one (not 20
    characters of 0, 1, x, z), one of another phase, or no `DONE phase` line.
    """
    checks = []
    done = False
    for line in log.splitlines():
        if line.startswith("CHECK"):
            match = _CHECK.match(line)
            if not match:
                raise ResetError(f"garbled check line: {line!r}")
            name, time, addr, bits = match.groups()
            bits = bits.lower()
            if name != phase:
                raise ResetError(f"check line of phase {name}, expected {phase}: {line!r}")
            if len(bits) != len(OUTPUTS) or set(bits) - set("01xz"):
                raise ResetError(f"check line with {len(bits)} bits, not {len(OUTPUTS)} of 0/1/x/z: "
                                 f"{line!r}")
            checks.append((float(time), int(addr), bits))
        elif line.strip() == f"DONE {phase}":
            done = True
    if not checks:
        raise ResetError(f"run {phase} printed no check line")
    if not done:
        raise ResetError(f"run {phase} did not finish (no DONE line)")
    return checks


def unknown_bits(checks):
    """Names of the output bits that read x or z in any of CHECKS (as returned by parse)."""
    found = set()
    for _, _, bits in checks:
        for name, bit in zip(OUTPUTS, bits):
            if bit in "xz":
                found.add(name)
    return sorted(found, key=OUTPUTS.index)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise ResetError(f"{name} is not on PATH (Icarus Verilog is needed)")
    return path


def run(folder, design=None, options=()):
    """Compile and run both phases in FOLDER; returns {phase: list of checks}.

    DESIGN: the sources of athalf_ctrl (default rtl/athalf_ctrl.sv), such as a gate netlist and
    its cell models; OPTIONS: more iverilog options (defines) for them.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(p).resolve()) for p in (design or DESIGN)] + [str(BENCH)]
    image = folder / "reset_tb.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", *options, "-o", str(image)] + sources,
                          capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise ResetError(f"iverilog failed (exit {done.returncode}): {(done.stdout + done.stderr)[-400:]}")
    results = {}
    for phase in PHASES:
        done = subprocess.run([tool("vvp"), "-n", str(image), f"+fb={phase}"], cwd=folder,
                              capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"vvp_{phase}.log").write_text(log)
        if done.returncode != 0:
            raise ResetError(f"vvp +fb={phase} failed (exit {done.returncode}): {log[-400:]}")
        results[phase] = parse(log, phase)
        if len(results[phase]) != CHECKS_PER_PHASE:
            raise ResetError(f"run {phase} printed {len(results[phase])} check lines, "
                             f"not {CHECKS_PER_PHASE}")
    return results


def figures(results):
    """The bench's figures from the parsed RESULTS of both phases."""
    fig = {}
    for phase in PHASES:
        if phase not in results:
            raise ResetError(f"no result for phase {phase}")
        fig[f"unknown_{phase}"] = len(unknown_bits(results[phase]))
    fig["unknown_outputs"] = sum(fig[f"unknown_{p}"] for p in PHASES)
    fig["checks"] = sum(len(results[p]) for p in PHASES)
    return fig


def main(folder, argv=()):
    try:
        results = run(folder)
        fig = figures(results)
    except ResetError as error:
        print(f"Error: reset: {error}")
        return 1
    for phase in PHASES:
        names = unknown_bits(results[phase])
        print(f"# fb200 and fb50 {phase}: unknown after reset: {', '.join(names) if names else 'none'}")
    for name in ("unknown_idle", "unknown_toggle", "unknown_outputs", "checks"):
        print(f"{name} = {fig[name]}")
    return 0
