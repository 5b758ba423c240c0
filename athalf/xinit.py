"""The logic from random initial values: Verilator, --x-initial unique, a few fixed seeds.

Verilator is two-state, so an output can never read x there and a check for unknown outputs
cannot fail. Instead this module builds the reset test's bench (rtl/tb/athalf_ctrl_reset_tb.sv,
the RTL alone, no flop watch) once with `verilator --binary --timing --x-initial unique` and
runs it for every phase of the reset test (athalf.resetbench.PHASES) with each of SEEDS and
`+verilator+rand+reset+2`: every variable that reset does not set starts from that seed's
random value. A flop without reset then changes the run: its results differ from the values
that the logic's header says (athalf.resetbench.wrong_values, the same expected values as the
reset test) or from another seed's. The logic bench (athalf/logicbench.py) calls check() in
place of an unknown-output check.

    check(folder) -> (figures, errors)

Figures: xinit_seeds, xinit_runs (seeds x phases), xinit_checks (check lines read),
xinit_wrong_values (check lines' bits off the header's, over every run), xinit_differing
(check lines that differ from the first seed's), xinit_build_s and xinit_run_s (wall time),
xinit_cpu_s (the build's and the runs' CPU seconds). errors: one text for each wrong value or
differing line (each with its phase, seed and time), and for a build or run that failed or
gave no result; an empty list is a pass.
"""
import shutil
import subprocess
import time
from pathlib import Path

from . import resetbench

SEEDS = (1, 2, 3)
BINARY = "xinit_tb"


class XinitError(RuntimeError):
    pass


def build(folder, design=None):
    """Build the bench in FOLDER with Verilator: the path of the binary. DESIGN: the logic's
    sources (default rtl/athalf_ctrl.sv)."""
    tool = shutil.which("verilator")
    if not tool:
        raise XinitError("verilator is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(Path(p).resolve()) for p in (design or resetbench.DESIGN)] + [str(resetbench.BENCH)]
    obj = folder / "obj"
    if obj.exists():
        shutil.rmtree(obj)
    command = [tool, "--binary", "--timing", "--x-initial", "unique", "--build-jobs", "1",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
               "--top-module", "athalf_ctrl_reset_tb", "-Mdir", str(obj), "-o", BINARY, *sources]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    (folder / "verilator.log").write_text(done.stdout + done.stderr)
    binary = obj / BINARY
    if done.returncode != 0 or not binary.is_file():
        raise XinitError(f"verilator failed (exit {done.returncode}): {(done.stdout + done.stderr)[-400:]}")
    return binary


def run(binary, folder, seeds=SEEDS):
    """Run BINARY for each phase and seed in FOLDER: {(phase, seed): PhaseResult}."""
    folder = Path(folder)
    out = {}
    for seed in seeds:
        for phase in resetbench.PHASES:
            done = subprocess.run([str(binary), f"+fb={phase}", f"+verilator+seed+{seed}",
                                   "+verilator+rand+reset+2"], capture_output=True, text=True,
                                  cwd=folder)
            log = done.stdout + done.stderr
            (folder / f"run_{phase}_{seed}.log").write_text(log)
            if done.returncode != 0:
                raise XinitError(f"phase {phase} seed {seed} failed (exit {done.returncode}): {log[-400:]}")
            try:
                out[(phase, seed)] = resetbench.parse(log, phase)
            except resetbench.ResetError as error:
                raise XinitError(f"phase {phase} seed {seed}: {error}") from None
    return out


def compare(results, seeds=SEEDS):
    """Figures and errors of RESULTS ({(phase, seed): checks}): wrong values against the
    header's, and lines that differ between seeds (each phase against its first seed)."""
    if len(seeds) < 2:
        raise XinitError("at least two seeds are needed to compare runs")
    errors = []
    wrong = differing = lines = 0
    for phase in resetbench.PHASES:
        first = None
        for seed in seeds:
            if (phase, seed) not in results:
                raise XinitError(f"no result for phase {phase} seed {seed}")
            checks = results[(phase, seed)]
            lines += len(checks)
            try:
                bad = resetbench.wrong_values(phase, checks)
            except resetbench.ResetError as error:
                raise XinitError(f"seed {seed}: {error}") from None
            wrong += len(bad)
            for t, what, got, exp in bad:
                errors.append(f"phase {phase} seed {seed} at {t:.1f} ns: {what} reads {got}, expected {exp}")
            if first is None:
                first = (seed, checks)
                continue
            for (t, addr, bits), (_, _, bits0) in zip(checks, first[1]):
                if bits != bits0:
                    differing += 1
                    errors.append(f"phase {phase} at {t:.1f} ns address {addr}: seed {seed} reads "
                                  f"{bits}, seed {first[0]} {bits0}")
            if len(checks) != len(first[1]):
                differing += abs(len(checks) - len(first[1]))
                errors.append(f"phase {phase}: seed {seed} printed {len(checks)} lines, "
                              f"seed {first[0]} {len(first[1])}")
    fig = {"xinit_seeds": len(seeds), "xinit_runs": len(results), "xinit_checks": lines,
           "xinit_wrong_values": wrong, "xinit_differing": differing}
    return fig, errors


def check(folder, design=None, seeds=SEEDS):
    """Build once, run every phase with each seed, compare: (figures, errors)."""
    folder = Path(folder)
    cpu0 = resetbench.children_cpu()
    t0 = time.time()
    try:
        binary = build(folder, design)
        t1 = time.time()
        results = run(binary, folder, seeds)
        t2 = time.time()
        fig, errors = compare(results, seeds)
    except XinitError as error:
        return {}, [str(error)]
    fig.update({"xinit_build_s": t1 - t0, "xinit_run_s": t2 - t1, "xinit_cpu_s": resetbench.children_cpu() - cpu0})
    return fig, errors


def report(folder, design=None, seeds=SEEDS):
    """check() with its output printed: the figures, then an `Error` line for each error (at
    most 20, then their count). Returns the number of errors."""
    fig, errors = check(folder, design, seeds)
    print(f"# random initial values (Verilator, --x-initial unique, seeds {', '.join(map(str, seeds))}): "
          f"{'as expected and equal' if not errors else f'{len(errors)} mismatches'}")
    for name, value in fig.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    for text in errors[:20]:
        print(f"Error: logic: random initial values: {text}")
    if len(errors) > 20:
        print(f"Error: logic: random initial values: {len(errors) - 20} more mismatches")
    return len(errors)
