"""Acquisition from the park voltage (`make acquire`, outside CI): the typical transistor
loop closed where the hold leaves it, run to lock; writes doc/acquisition.md and
doc/acquisition.png (both generated).

The loop bench (athalf/loopbench.py) starts its closed loop near lock (vctrl and C1 placed
by the loop equations, 1 to 2 MHz off): its lock plot shows no acquisition. This run starts
as the logic's loop close does: the band that the search ends on (loopbench.prepare: the
block parameters, the logic's search, the band check), vctrl and C1 both at the park
voltage that the hold leaves (the block parameters' park_v, measured at this corner on the
park deck), the hold released at t = 0. The oscillator then runs where the band's table
puts it at that voltage (start_df_mhz: at the first feedback edge, C1 where it stands
there), some MHz off 2.40 GHz. As in the loop bench, the oscillator's filtered tail gate
starts at its running level (after the band search's microseconds it has relaxed; the
first dry run of the closed deck gives its kick), the vtune and bank presets stay off
(loopbench.VTUNE_SHARES, PRESET_BANK), and the reference's first edge lies PHASE_ERROR
ahead of the deck's own first feedback edge (a second dry run with the preset gives it).

The closed loop is the loop bench's session (loopbench.closed_loop: segments of SEGMENT
reference cycles, the first check at FIRST_CHECK, the bench's settling test at each check)
without the reference step, up to CAP reference cycles: a run at its cap is recorded as not
settled (and the module exits non-zero after writing its record). The lock's figures are
the loop bench's (loopbench.lock_figures) over the last LAST cycles. acquisition_ns is the
time from the first reference edge to the end of the last cycle whose offset lay more than
10 ps from its final mean (lock_time_ns, the bench's figure, less that first edge).

The run at 2c87b40 (`make acquire`, tt, schematic; doc/acquisition.md): band 7, vctrl and
C1 at the park voltage 0.854 V, +8.45 MHz off 2.40 GHz by the table at C1's level (the
output's largest deviation from its final frequency 27.7 MHz, the varactors' push of 106 mV
on C2 in it), settled by the bench's test at 180 reference cycles (the offset within 10 ps
of its final mean from 555 ns after the first reference edge), C1's pull -1.95 ps, rest
offset -12.17 ps, mean offset -14.13 ps; 1294 s of ngspice CPU for the closed loop (the
machine shared). The loop bench's start near lock settled at 90 cycles in the package-spur
run's ideal supply (d2c80a0, the same schematic netlist).

The decks run with the project's blocks/*.spice (every block as schematic, the corrector's
four drawn cells too), the corner's header built here (athalf.corners), one ngspice at a
time on one thread.
"""
import sys
import traceback

import numpy as np

from . import corners, loopbench as lb, waves

CAP = 450                   # reference cycles: 2.25 us from hold release
COMMAND = "make acquire"
DOC = corners.ROOT / "doc"


def run_folder(name):
    """The corner (signoff's in the environment, else typical), the run folder
    build/dev/NAME/CORNER (made) and the worktree's commit."""
    corner = corners.current()
    folder = corners.ROOT / "build" / "dev" / name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    return corner, folder, corners.commit()


def park_start(folder, measured, band, closed_body, params):
    """vctrl and C1 at the park voltage, the tail gate at its running level, the reference
    PHASE_ERROR ahead of the deck's first feedback edge. Sets PARAMS' vc0, tdel and tstop
    (room for CAP cycles). Returns (the closed deck's body with its preset, tdel, the
    start's figures: park_v, the table's offset there and at C1's level at the first
    feedback edge, the push, the tail gate's kick)."""
    park = float(measured["park_v"])
    if not np.isfinite(park):
        raise waves.WaveError(f"the block parameters' park voltage is {park!r}")
    params["vc0"] = f"{park:.6g}"
    _, _, _, kick, gate_op, _ = lb.closed_deck_start(folder, closed_body, params, extra=())
    body = lb.with_presets(closed_body, {lb.TAIL_GATE: gate_op - kick})
    edges, d2, d1, kick_after, gate_0, _ = lb.closed_deck_start(folder, body, params, extra=())
    tdel = lb.reference_delay(edges)
    params.update(tdel=f"{tdel:.6g}", tstop=f"{tdel + (CAP + 2) / lb.F_REF:.6g}")
    start = {
        "park_v": park,
        "park_df_mhz": (lb.behaviour_frequency(measured, band, park) - lb.F_OUT) / 1e6,
        "start_df_mhz": (lb.behaviour_frequency(measured, band, park + d1) - lb.F_OUT) / 1e6,
        "push_mv": (d2 - d1) * 1e3,
        "c1_start_mv": d1 * 1e3,
        "tail_gate_kick_mv": kick * 1e3,
        "tail_gate_start_mv": (gate_0 + kick_after - gate_op) * 1e3,
    }
    return body, tdel, start


def cycles_to_settle(checks):
    """The cycles of the first check that passed the settling test, or None (CHECKS as
    loopbench.closed_loop appends them)."""
    for check in checks:
        if check["settled"]:
            return int(check["cycles"])
    return None


def report(path, run, corner, band, start, checks, figures, error=None):
    """doc/acquisition.md: the run's start, each check and its figures (or the error that
    stopped it)."""
    settle = cycles_to_settle(checks)
    lines = [f"# Acquisition from the park voltage, transistors (schematic), corner {corner}", "",
             f"Generated by `{COMMAND}` (python3 -m athalf.acquire) at commit {run}; do not edit. "
             "Every block is schematic (blocks/*.spice, the corrector's drawn cells too), the "
             "corner's models from the kit's library.", ""]
    if band is not None:
        lines += [f"Start: band {band} (the logic's search, athalf.loopbench.prepare), vctrl and C1 at the park "
                  f"voltage {start['park_v']:.4f} V, the hold released at t = 0, the tail gate at its running "
                  f"level, the reference {lb.PHASE_ERROR * 1e12:g} ps ahead of the first feedback edge. "
                  f"The band's table puts the oscillator {start['park_df_mhz']:+.2f} MHz off 2.40 GHz at "
                  f"the park voltage and {start['start_df_mhz']:+.2f} MHz off at C1's level at the first "
                  f"feedback edge (the varactors' push {start['push_mv']:.1f} mV on C2, C1 "
                  f"{start['c1_start_mv']:+.2f} mV).", ""]
    if error:
        lines += ["**The run failed:**", "", "```", error.strip(), "```", ""]
    if checks:
        verdict = (f"settled by the loop bench's test at {settle} reference cycles" if settle is not None
                   else f"**not settled** at its cap of {CAP} reference cycles")
        lines += [f"Result: {verdict}.", "",
                  "| cycles | mean offset (ps) | C1's pull (ps) | rest offset (ps) | rest drift (ps) | "
                  "peak to peak (ps) | settled |", "|---|---|---|---|---|---|---|"]
        for c in checks:
            lines.append(f"| {c['cycles']} | {c['mean_offset_ps']:.2f} | {c['c1_pull_ps']:.2f} | "
                         f"{c['rest_offset_ps']:.2f} | {c['rest_drift_ps']:.2f} | {c['ptp_ps']:.2f} | "
                         f"{'yes' if c['settled'] else 'no'} |")
        lines.append("")
    if figures:
        lines += ["Figures (the last 20 reference cycles of the run, as the loop bench's):", "", "```"]
        lines += [f"{k} = {v:.6g}" for k, v in figures.items() if np.isfinite(v)]
        lines += ["```", ""]
    path.write_text("\n".join(lines))


def main(argv=()):
    corner, folder, run = run_folder("acquire")
    vdd = corner.vdd
    band, start, checks, figures = None, {}, [], {}
    costs = lb.Costs()
    try:
        measured, band, loop, params, closed_body = lb.prepare(folder, corner, costs)
        costs.phase("acquisition from the park voltage")
        body, tdel, start = park_start(folder, measured, band, closed_body, params)
        for name, value in start.items():
            print(f"{name} = {value:.6g}", flush=True)
        t, vectors, cycles, _, (cost, _) = lb.closed_loop(folder, lb.deck("loop", body, params), tdel, vdd,
                                                          loop[2], loop[0], costs, cap=CAP, step=False,
                                                          checks=checks)
        costs.phase("figures")
        # the plot first: it needs the edges alone, and stands even where a figure fails
        t_fb = waves.crossings(t, vectors[1], vdd / 2, "rise")
        times, offsets = waves.edge_offsets(waves.crossings(t, vectors[0], vdd / 2, "rise"), t_fb)
        f_times, f_out = waves.frequency_track(t_fb, lb.N_DIV, lb.AVERAGE)
        from .plots import acquisition
        acquisition(t, vectors[3], times, offsets, f_times, f_out, DOC / "acquisition.png",
                    f"{COMMAND} at {run}, corner {corner.name}, band {band}, from {start['park_v']:.3f} V "
                    f"({start['start_df_mhz']:+.1f} MHz)")
        figures, _ = lb.lock_figures(t, vectors, loop, cycles, vdd)
        settle = cycles_to_settle(checks)
        if settle is not None:
            figures["cycles_to_settle"] = float(settle)
        figures["acquisition_ns"] = figures["lock_time_ns"] - tdel * 1e9
        figures["acquire_cpu_s"] = cost["cpu_s"]
        figures["acquire_timepoints"] = cost["timepoints"]
        costs.close()
    except Exception:
        costs.close()
        report(DOC / "acquisition.md", run, corner.name, band, start, checks, figures, traceback.format_exc())
        raise
    report(DOC / "acquisition.md", run, corner.name, band, start, checks, figures)
    lb.print_figures(figures)
    if cycles_to_settle(checks) is None:
        print(f"Error: the loop did not settle from the park voltage within its cap of {CAP} reference cycles")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
