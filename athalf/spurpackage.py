"""The reference spur through a package model (`make spur-package`, outside CI): the typical
closed loop on transistors with its supply ideal and then through bond wires
(benches/package.sp: each rail's wires, their values and reasons); writes
doc/package_spur.md (generated), failures too.

Both runs are the loop bench's (athalf/loopbench.py): its block parameters, band search and
operating point (loopbench.prepare) and its start near lock (loopbench.place_start, its dry
runs on the ideal supply) once, then for each supply the same start, its closed loop to the
bench's settling test (loopbench.closed_loop, the cap CAP_CYCLES, no reference step) and its lock
figures (loopbench.lock_figures) over the last LAST reference cycles: ref_spur_dbc is the
bench's measurement on clk_out's edges (waves.spur_dbc). The package's run also gives the
supply at the macro's pins over the same cycles: supply_ripple_mv (peak to peak of vdd -
vss), supply_200m_mv (its 200 MHz component's peak), supply_drop_mv (its mean below the
ideal supply). The specification's limit on the spur (section "Rows", row 5) is -42 dBc:
spur_package_meets is 1 where the package's spur lies at or below it. A run that reaches
its cap unsettled is recorded so (and the module exits non-zero after writing its record).

The run at d2c80a0 (`make spur-package`, tt, schematic; doc/package_spur.md): ref_spur_dbc
-55.0 dBc through the package against -92.9 dBc on the ideal supply (the limit -42 dBc
met), the sidebands at 600 MHz and 1.2 GHz -51.1 and -51.0 dBc, static_phase_error_ps 31.75
against 13.88 (rest offsets -31.15 and -12.27 ps), vdd - vss at the pins 394 mV peak to peak
(0.99 mV of it at 200 MHz, its mean 2.2 mV below 1.8 V), the locked vctrl 0.696 V against
0.80 V (against the ideal ground), settled at 200 and 90 reference cycles; 1756 s of ngspice
CPU for the package's closed loop.

The package's run starts as the ideal supply's does. Placed on its own dry runs (at
983f31f), the start came out 30 mV lower (vctrl and C1 at 0.764 V against 0.794 V at tt,
start_df_mhz +10.95 against -2.51 MHz), as the start's readings (vctrl and C1 against the
ideal ground) carried the macro's vss, which rang by some 100 mV as the oscillation grew: in
that dry run (11 ns, the reference held back) C1 less vss stayed within 1 mV of its preset
while C1 stood 105 mV up at the first feedback edge, and vdd - vss carried 123 mV at
2.40 GHz and 86 mV at 4.8 GHz over 3 to 11 ns.

The decks run with the project's blocks/*.spice (every block as schematic, the corrector's
four drawn cells too), the corner's header built here (athalf.corners), one ngspice at a
time on one thread.
"""
import re
import sys
import traceback

import numpy as np

from . import corners, loopbench as lb, waves
from .acquire import run_folder

SPUR_LIMIT_DBC = -42.0      # the specification, section "Rows", row 5
COMMAND = "make spur-package"
DOC = corners.ROOT / "doc"
PACKAGE = corners.ROOT / "benches" / "package.sp"
IDEAL_SUPPLY = ("vsupply vdd 0 {vdd}", "vground vss 0 0")
SUPPLY_VECTORS = ("v(vdd)", "v(vss)")
SHOWN = ("ref_spur_dbc", "spur_floor_dbc", "spur_fm_dbc", "vtune_200m_mv", "vctrl_200m_mv", "lock_wander_ps",
         "static_phase_error_ps", "f_lock_ppm", "power_mw", "cycles_run", "settled")


def package_lines(path=PACKAGE):
    """The package model's lines (benches/package.sp without its title line) and its
    parameters ({name: value text})."""
    text = path.read_text()
    body = text.split("\n", 1)[1] if "\n" in text else ""
    params = dict(re.findall(r"(\w+)=(\S+)", " ".join(re.findall(r"(?m)^\.param (.*)$", body))))
    for key in ("lwire", "rwire", "nwire", "kwire"):
        if key not in params:
            raise waves.WaveError(f"{path.name} sets no {key}")
    return body, params


def with_package(text, path=PACKAGE):
    """The loop deck TEXT with its ideal supply (its two lines IDEAL_SUPPLY) replaced by the
    package model of PATH."""
    body, _ = package_lines(path)
    lines = text.split("\n")
    for line in IDEAL_SUPPLY:
        if lines.count(line) != 1:
            raise waves.WaveError(f"the loop deck has not exactly one line `{line}`")
    at = lines.index(IDEAL_SUPPLY[0])
    lines = [x for x in lines if x not in IDEAL_SUPPLY]
    return "\n".join(lines[:at] + [body.rstrip("\n")] + lines[at:])


def supply_figures(t, vdd_pin, vss_pin, t_ref, vdd, last=lb.LAST):
    """The supply at the macro's pins (VDD_PIN - VSS_PIN) over the last LAST reference cycles
    (between the edges T_REF): peak to peak (mV), its 200 MHz component's peak (mV) and its
    mean below VDD (mV)."""
    t, vdd_pin = waves._arrays(t, vdd_pin)
    _, vss_pin = waves._arrays(t, vss_pin)
    a, b, inside = lb.last_cycles(t, t_ref, last, "the supply's figures")
    v = vdd_pin - vss_pin
    mean = float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return {"supply_ripple_mv": float(np.ptp(v[inside])) * 1e3,
            "supply_200m_mv": waves.tone(t, v, lb.F_REF, a, b) * 1e3,
            "supply_drop_mv": (vdd - mean) * 1e3}


def run_supply(folder, loop, body, params, tdel, vdd, costs, package):
    """One closed loop (ideal supply, or PACKAGE true: through benches/package.sp) from the
    start BODY, PARAMS and TDEL (loopbench.place_start's, on the ideal supply) to the loop
    bench's settling test. Returns its lock figures (and the supply's at the pins)."""
    text = lb.deck("loop", body, params)
    names = lb.LOOP_VECTORS
    if package:
        text, names = with_package(text), lb.LOOP_VECTORS + SUPPLY_VECTORS
    t, vectors, cycles, _, (cost, _) = lb.closed_loop(folder, text, tdel, vdd, loop[2], loop[0], costs,
                                                      step=False, names=names)
    figures, _ = lb.lock_figures(t, vectors, loop, cycles, vdd)
    figures["cpu_s"] = cost["cpu_s"]
    if package:
        t_ref = waves.crossings(t, vectors[0], vdd / 2, "rise")
        figures.update(supply_figures(t, vectors[-2], vectors[-1], t_ref, vdd))
    return figures


def report(path, run, corner, results, errors):
    """doc/package_spur.md: the package's values, each supply's figures (or its error) and
    the spur against the specification's limit."""
    _, pkg = package_lines()
    lines = [f"# The reference spur through a package model, transistors (schematic), corner {corner}", "",
             f"Generated by `{COMMAND}` (python3 -m athalf.spurpackage) at commit {run}; do not edit. "
             "Every block is schematic (blocks/*.spice, the corrector's drawn cells too), the corner's "
             "models from the kit's library; each closed loop starts as the loop bench's does and runs to "
             "its settling test, without the reference step.", "",
             f"Package (benches/package.sp, its reasons there): on each of vdd and vss {pkg['nwire']} bond "
             f"wires in parallel, each {pkg['lwire']}H and {pkg['rwire']} ohm, adjacent wires coupled by "
             f"{pkg['kwire']}; nothing added on the chip (the macro's own capacitance between its rails is "
             "its only decoupling).", ""]
    names = [k for k in SHOWN if any(k in r for r in results.values())]
    extra = sorted({k for r in results.values() for k in r if k.startswith("supply_")})
    if results:
        order = [s for s in ("ideal", "package") if s in results]
        lines += ["| figure | " + " | ".join(order) + " |", "|---|" + "---|" * len(order)]
        for key in names + extra:
            cells = [f"{results[s][key]:.4g}" if key in results[s] else "" for s in order]
            lines.append(f"| {key} | " + " | ".join(cells) + " |")
        lines.append("")
    if "package" in results:
        spur = results["package"]["ref_spur_dbc"]
        verdict = "meets" if spur <= SPUR_LIMIT_DBC else "**misses**"
        lines += [f"With the package the reference spur is {spur:.1f} dBc: it {verdict} the specification's "
                  f"limit of {SPUR_LIMIT_DBC:g} dBc (section \"Rows\", row 5)"
                  + (f", against {results['ideal']['ref_spur_dbc']:.1f} dBc with the ideal supply." if "ideal"
                     in results else "."), ""]
        for supply, figures in results.items():
            if not figures.get("settled", 0):
                lines += [f"**The {supply} supply's loop did not settle** within {lb.CAP_CYCLES} reference "
                          "cycles: its figures are from an unsettled loop.", ""]
    for supply, error in errors.items():
        lines += [f"**The {supply} supply's run failed:**", "", "```", error.strip(), "```", ""]
    path.write_text("\n".join(lines))


def main(argv=()):
    corner, folder, run = run_folder("spur_package")
    vdd = corner.vdd
    results, errors = {}, {}
    costs = lb.Costs()
    try:
        measured, band, loop, params, closed_body = lb.prepare(folder, corner, costs)
    except Exception:
        costs.close()
        errors["either"] = traceback.format_exc()
        report(DOC / "package_spur.md", run, corner.name, results, errors)
        raise
    try:
        costs.phase("the start, on the ideal supply")
        body, tdel = lb.place_start(folder / "start", measured, band, loop, closed_body, params)
    except Exception:
        costs.close()
        errors["either"] = traceback.format_exc()
        report(DOC / "package_spur.md", run, corner.name, results, errors)
        raise
    for supply in ("ideal", "package"):
        costs.phase(f"closed loop, {supply} supply")
        try:
            results[supply] = run_supply(folder / supply, loop, body, params, tdel, vdd, costs, supply == "package")
        except Exception:
            errors[supply] = traceback.format_exc()
            print(f"# the {supply} supply's run failed:\n{errors[supply]}", flush=True)
    costs.close()
    report(DOC / "package_spur.md", run, corner.name, results, errors)
    for supply, figures in results.items():
        for name, value in figures.items():
            if np.isfinite(value):
                print(f"{name}_{supply} = {value:.6g}")
    failures = [f"the {s} supply's run failed" for s in errors]
    failures += [f"the {s} supply's loop did not settle within {lb.CAP_CYCLES} reference cycles"
                 for s, f in results.items() if not f["settled"]]
    if "package" in results:
        meets = results["package"]["ref_spur_dbc"] <= SPUR_LIMIT_DBC
        print(f"spur_package_meets = {int(meets)}")
    for line in failures:
        print(f"Error: {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
