"""The corrector's duty row over many mismatch seeds, outside CI.

    python3 -m athalf.dutyseeds run [--samples N] [-j CORES]   the runs, then the summary
    python3 -m athalf.dutyseeds summary FOLDER                 the summary of runs already made

`run` has signoff simulate the drawn corrector's configuration (signoff/athalf_dcc.toml: its
dcc bench on the row's own inputs, 40 to 60 %, on the extracted cells) with N mismatch
samples (default SAMPLES) at each of CORNERS, each sample one ngspice at a time, CORES of them
side by side, into RUN_FOLDER; signoff draws sample k's mismatch from its own fixed seed, so
samples 1 to 6 are those of CI's row. `summary` reads each sample's log
(FOLDER/spec/dcc/CORNER_sample_K/command.log) and writes doc/duty-seeds.md (generated: the
file says so): at each corner the samples, the worst duty_error_pct (the row's figure: the
largest |corrected duty - 50 %| over the sample's input points) and its sample, the count
over 1 % (the row's limit) and over 0.5 % (the stretch row), and the mean and sigma of the
corrected duty's signed error at 50 % input (out_pct_50 - 50). A sample whose run printed an
Error line (the bench could not make its figures) is a failed sample: the table counts it
over both limits, lists it with its Error line, and the summary exits non-zero. A sample
whose log is missing, or that has no Error line and no figure, fails the summary at once.
"""
import math
import re
import subprocess
import sys
from pathlib import Path

from scipy.stats import chi2

from . import runlabel
from .corners import ROOT

CONFIG = "signoff/athalf_dcc.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
SAMPLES = 30
RUN_FOLDER = ROOT / "build" / "duty-seeds"
DOC = ROOT / "doc" / "duty-seeds.md"
INTERVAL = 0.90                  # sigma's confidence interval
TREE_FILE = "tree.txt"           # the tree that `run` ran on, written beside the runs
LIMIT, STRETCH = 1.0, 0.5        # %: the duty row's limit and its stretch row's
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class DutySeedsError(RuntimeError):
    pass


def figure(text, name, where):
    """The value of the `NAME = number` line in TEXT; raises when it is missing, doubled or
    not a finite number, or when TEXT has a line starting with Error (the run is void)."""
    if re.search(r"(?m)^Error", text):
        raise DutySeedsError(f"{where}: the run printed an Error line")
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise DutySeedsError(f"{where}: {len(found)} lines of {name}, not one")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise DutySeedsError(f"{where}: {name} = {found[0]!r} is no number")
    return float(found[0])


def read(folder, corners=CORNERS, samples=SAMPLES):
    """{corner: ([(sample, duty_error_pct, out_pct_50 - 50), ...], [(sample, Error line), ...])}
    from FOLDER's sample logs; every one of SAMPLES samples at every corner must be there."""
    out = {}
    for corner in corners:
        rows, failed = [], []
        for k in range(1, samples + 1):
            log = Path(folder) / "spec" / "dcc" / f"{corner}_sample_{k}" / "command.log"
            if not log.is_file():
                raise DutySeedsError(f"{log}: missing")
            text = log.read_text()
            where = f"{corner} sample {k}"
            error = re.search(r"(?m)^Error.*$", text)
            if error:
                failed.append((k, error[0].strip()))
                continue
            rows.append((k, figure(text, "duty_error_pct", where), figure(text, "out_pct_50", where) - 50.0))
        out[corner] = (rows, failed)
    return out


def stats(rows, failed=()):
    """The figures of one corner's ROWS (read's tuples) and FAILED samples: the worst of the
    measured ones and its sample, the counts over LIMIT and STRETCH (a failed sample counts
    over both), the signed 50 % error's mean and sigma (n - 1) over the measured ones."""
    if len(rows) < 2:
        raise DutySeedsError(f"{len(rows)} measured samples: a sigma needs two or more")
    worst = max(rows, key=lambda r: r[1])
    signed = [r[2] for r in rows]
    mean = sum(signed) / len(signed)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in signed) / (len(signed) - 1))
    low, high = sigma_interval(sigma, len(signed))
    return {"samples": len(rows) + len(failed), "failed": [k for k, _ in failed],
            "worst_pct": worst[1], "worst_sample": worst[0],
            "over_limit": sum(r[1] > LIMIT for r in rows) + len(failed),
            "over_stretch": sum(r[1] > STRETCH for r in rows) + len(failed),
            "mean_50_pct": mean, "sigma_50_pct": sigma, "sigma_low_pct": low, "sigma_high_pct": high,
            "three_sigma_pct": abs(mean) + 3 * sigma}


def sigma_interval(sigma, n, level=INTERVAL):
    """The two-sided LEVEL confidence interval of a normal population's sigma from a sample
    sigma (n - 1) of N values: sigma sqrt((n - 1) / chi2) at chi2's upper and lower quantiles."""
    if n < 2 or not sigma >= 0:
        raise DutySeedsError(f"no interval for sigma {sigma} from {n} values")
    tail = (1 - level) / 2
    return (sigma * math.sqrt((n - 1) / chi2.ppf(1 - tail, n - 1)),
            sigma * math.sqrt((n - 1) / chi2.ppf(tail, n - 1)))


def document(table, command, failures=None, tree="unknown"):
    """doc/duty-seeds.md's text from TABLE ({corner: stats}), the COMMAND that made the runs,
    the TREE they ran on and FAILURES ({corner: [(sample, Error line), ...]})."""
    lines = ["# The duty row over many mismatch seeds", "",
             "<!-- generated by `python3 -m athalf.dutyseeds summary` from the runs below; do not edit -->",
             f"Runs: `{command}` on tree {tree} (signoff/athalf_dcc.toml's dcc bench on the row's inputs, 40 to 60 %, the",
             "corrector's cells and the bias extracted; each sample's mismatch from signoff's own fixed seed,",
             "samples 1 to 6 being CI's).", "",
             "| Corner | Samples | Failed | Worst measured (%) | Its sample | Over 1 % | Over 0.5 % "
             "| Mean at 50 % input (%) | Sigma at 50 % input (%) | Its 90 % interval (%) "
             "| \\|mean\\| + 3 sigma (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, s in table.items():
        lines.append(f"| {corner} | {s['samples']} | {len(s['failed'])} | {s['worst_pct']:.3f} | "
                     f"{s['worst_sample']} | {s['over_limit']} | {s['over_stretch']} | {s['mean_50_pct']:+.3f} | "
                     f"{s['sigma_50_pct']:.3f} | {s['sigma_low_pct']:.3f} to {s['sigma_high_pct']:.3f} | "
                     f"{s['three_sigma_pct']:.3f} |")
    lines += ["", "Worst measured: the row's figure, the largest |corrected duty - 50 %| over the sample's "
              "input points, over the samples that gave one. Over 1 % and over 0.5 %: those samples, and "
              "every failed sample. Mean and sigma: the corrected duty's signed error at 50 % input over "
              "the measured samples; the interval is sigma's 90 % confidence interval for a normal "
              "population (chi-square, n - 1 degrees of freedom); |mean| + 3 sigma is what the row's "
              "1 % would need to hold at three sigma.", ""]
    failed = [(c, k, line) for c, rows in (failures or {}).items() for k, line in rows]
    lines += ["Failed samples (the bench printed an Error line and no figures):", ""]
    lines += [f"- {c} sample {k}: {line}" for c, k, line in failed] if failed else ["None."]
    lines.append("")
    return "\n".join(lines)


def run_tree(folder):
    """The tree that FOLDER's runs ran on, as `run` wrote it in FOLDER/tree.txt (runlabel.tree);
    a missing or empty record raises."""
    path = Path(folder) / TREE_FILE
    if not path.is_file():
        raise DutySeedsError(f"{path} is missing: the runs' tree can't be named")
    tree = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}(\+changes)?", tree):
        raise DutySeedsError(f"{path} holds no tree: {tree!r}")
    return tree


def summary(folder, command, samples=SAMPLES, doc=DOC, corners=CORNERS):
    """Write DOC from FOLDER's runs and print each corner's line; returns (table, failures)."""
    tree = run_tree(folder)
    found = read(folder, corners=corners, samples=samples)
    table = {c: stats(rows, failed) for c, (rows, failed) in found.items()}
    failures = {c: failed for c, (_, failed) in found.items()}
    Path(doc).write_text(document(table, command, failures, tree))
    for corner, s in table.items():
        print(f"{corner}: worst measured {s['worst_pct']:.3f} % (sample {s['worst_sample']}), "
              f"{len(s['failed'])} failed, {s['over_limit']} of {s['samples']} over 1 %, "
              f"{s['over_stretch']} over 0.5 %, at 50 % input {s['mean_50_pct']:+.3f} +- "
              f"{s['sigma_50_pct']:.3f} %")
    for corner, rows in failures.items():
        for k, line in rows:
            print(f"Error: {corner} sample {k}: {line}")
    return table, failures


def main(argv):
    if argv[:1] == ["run"]:
        samples = int(argv[argv.index("--samples") + 1]) if "--samples" in argv else SAMPLES
        cores = argv[argv.index("-j") + 1] if "-j" in argv else "4"
        command = ["signoff", "sim", CONFIG, "dcc", "--corner", ",".join(CORNERS), "--samples", str(samples),
                   "-j", cores, "--out", str(RUN_FOLDER.relative_to(ROOT))]
        tree = runlabel.tree()
        done = subprocess.run(command, cwd=ROOT)
        (RUN_FOLDER / TREE_FILE).write_text(tree + "\n")
        # signoff's exit status judges the row (missed at some samples): the summary below
        # reads every sample's own log and fails on any that is missing or void
        print(f"# {' '.join(command)} exited with {done.returncode}")
        _, failures = summary(RUN_FOLDER, " ".join(command), samples)
        return 1 if any(failures.values()) else 0
    if argv[:1] == ["summary"] and len(argv) >= 2:
        samples = int(argv[argv.index("--samples") + 1]) if "--samples" in argv else SAMPLES
        _, failures = summary(argv[1], f"signoff sim {CONFIG} dcc --corner {','.join(CORNERS)} "
                              f"--samples {samples} --out {argv[1]}", samples)
        return 1 if any(failures.values()) else 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
