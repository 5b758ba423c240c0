"""A supply droop on the transistor loop (`make droop`, outside CI): the loop bench's typical
closed loop, once settled, with its supply stepped down by DROOP_V over RAMP; writes
doc/droop.md (generated), failures too.

The run is the loop bench's (athalf/loopbench.py): its block parameters, band search and
operating point (loopbench.prepare), its start near lock (loopbench.place_start) and its
closed loop to the bench's settling test (loopbench.closed_loop, the cap CAP_CYCLES), the
reference step left out. The ideal supply is a pulse source that holds vdd (the deck's own
line, with_droop); once the loop has settled, the session alters it (start_droop) to fall
from vdd to vdd - DROOP_V over RAMP, starting half a reference cycle on, and holds the low
supply. The run goes on in segments of SEGMENT reference cycles from FIRST_CHECK cycles
after the droop: it stops at the first check whose last LAST offsets all lie within BAND of
the offset before the droop, else at CAP cycles after it (then the record says so and the
module exits non-zero after writing it).

Figures (droop_figures; offsets are fb minus ref, positive: feedback lags; fb's edges are
read where fb crosses half the supply as it stands, supply_at, the reference's at half of
vdd, its source being the bench's own 1.8 V pulse):
  offset_before_ps       the mean offset over the LAST cycles before the droop
  peak_offset_ps         the offset farthest from offset_before_ps after the droop's start
                         (signed, as measured), peak_shift_ps its distance (signed),
                         peak_offset_ns when (from the droop's start)
  peak_freq_error_mhz    the output frequency (loopbench.AVERAGE feedback periods, times
                         N_DIV) farthest from 2.40 GHz after the droop's start, signed;
                         peak_freq_ns when
  back_ns                from the droop's start to the first reference edge after the last
                         offset more than BAND from offset_before_ps (nan: still outside at
                         the record's end)
  offset_final_ps        the mean offset of the record's last LAST cycles
  vctrl_before_v, vctrl_final_v, vctrl_extreme_v  vctrl's mean over the LAST cycles before the
                         droop and the last LAST cycles, and its value farthest from the first
                         after the droop's start
  pok_low_count          the lock sampler's pok read where fb falls (as loopbench.pok_figures,
                         at half the supply as it stands) after the droop's start: the readings
                         low
The logic (rtl/athalf_ctrl.sv) is not in this run: the loop bench's deck drives hold, the
band and the trim from ideal sources, so nothing here says what the logic does when pok
falls; pok_low_count says whether the lock sampler asks it to.

The model's droop (`make droop-model`, python3 -m athalf.droop model; model_droop): the block
parameters as the loop bench measures them (its parts, table and stand-ins), then the model
(behaviour.run_model) from rest at its lock voltage in the search's band, its supply falling
in the same way after MODEL_AT reference cycles (behaviour.with_supply_droop, the helper that
any model deck can take: the logic bench's too); the same droop_figures and vctrl_figures on
the model's own edges (its PFD's digital events); writes doc/droop-model.md (generated).

The run of `make droop` on the tree of cec2f9a with this module and loopbench's AFTER as
committed at de07090 (tt, schematic; doc/droop.md): settled at 90 reference cycles (offset
-19.26 ps), the droop from 456.4 ns: peak offset -371.9 ps (-352.6 ps from before) 128 ns
after its start, peak frequency error +14.07 MHz at 30 ns, back within 10 ps at 678 ns
(160 cycles run after it, the offset -26.5 ps at the end), vctrl 0.8016 -> 0.7150 V (0.6555 V
at its farthest), the lock sampler's pok low at 74 readings; 1520 s of ngspice CPU for the
closed loop and the droop. The model's (`make droop-model` at 76102d2, tt; doc/droop-model.md,
pushing -170.8 MHz/V): peak -282.5 ps from before at 98 ns, +14.20 MHz at 15 ns, back at
623 ns, vctrl 0.8088 -> 0.7285 V (0.6836 V at its farthest): the frequency's peak as the
transistors', the offset's 80 % of theirs (the model's delays and pump current do not move
with its supply).

The decks run with the project's blocks/*.spice (every block as schematic, the corrector's
four drawn cells too), the corner's header built here (athalf.corners), one ngspice at a
time on one thread.
"""
import sys
import traceback

import numpy as np

from . import corners, loopbench as lb, waves
from .acquire import run_folder

COMMAND = "make droop"
DOC = corners.ROOT / "doc"
DROOP_V = 0.09              # V: 1.80 -> 1.71 V at tt (the specification's -5 %)
RAMP = 10e-9                # s: the droop's fall
BAND = 10e-12               # s: back within this of the offset before the droop
FIRST_CHECK = 60            # reference cycles after the droop before its first check
CAP = 240                   # reference cycles after the droop at most
IDEAL_LINE = "vsupply vdd 0 {vdd}"
DROOP_LINE = "vsupply vdd 0 pulse({vdd} {vdd} 1 1n 1n 1 2)"


def with_droop(text):
    """The loop deck TEXT with its ideal supply's line made a pulse source that holds vdd
    (start_droop alters it)."""
    lines = text.split("\n")
    if lines.count(IDEAL_LINE) != 1:
        raise waves.WaveError(f"the loop deck has not exactly one line `{IDEAL_LINE}`")
    lines[lines.index(IDEAL_LINE)] = DROOP_LINE
    return "\n".join(lines)


def supply_at(t, vdd, low, t0, ramp=RAMP):
    """The supply at times T: VDD up to T0, falling linearly to LOW over RAMP, then LOW."""
    for name, value in (("vdd", vdd), ("low", low), ("t0", t0), ("ramp", ramp)):
        if not np.isfinite(value):
            raise waves.WaveError(f"the supply's {name} is {value!r}")
    if not (0 < low < vdd) or ramp <= 0:
        raise waves.WaveError(f"a droop from {vdd} V to {low} V over {ramp} s is no droop")
    return np.interp(np.asarray(t, dtype=float), [t0, t0 + ramp], [vdd, low])


def fb_edges(t, fb, vdd, low, t0, ramp=RAMP):
    """fb's rising edges where it crosses half the supply as it stands (supply_at)."""
    t, fb = waves._arrays(t, fb)
    return waves.crossings(t, fb - supply_at(t, vdd, low, t0, ramp) / 2, 0.0, "rise")


def start_droop(session, vdd, low, ramp=RAMP):
    """Alter the pulse supply (with_droop) of a running SESSION to fall from VDD to LOW over
    RAMP from half a reference cycle after the session's time. Returns the droop's start."""
    t0 = session.time + 0.5 / lb.F_REF
    session.command(f"alter @vsupply[pulse] = [ {vdd:.6g} {low:.6g} {t0:.12g} {ramp:.6g} {ramp:.6g} 1 2 ]")
    return t0


def within(offsets, base, last=lb.LAST, band=BAND):
    """True when the last LAST OFFSETS all lie within BAND of BASE."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < last or not np.all(np.isfinite(offsets)) or not np.isfinite(base):
        raise waves.WaveError(f"{offsets.size} offsets (or a NaN): too few to judge the last {last}")
    return bool(np.all(np.abs(offsets[-last:] - base) <= band))


def droop_figures(times, offsets, t_fb, t0, last=lb.LAST, band=BAND):
    """The droop's figures (the module's docstring) from the offsets (TIMES: their reference
    edges, s; OFFSETS fb minus ref, s), fb's rising edges T_FB and the droop's start T0.
    Raises WaveError when fewer than LAST offsets lie on either side of T0, or a value is no
    number."""
    times, offsets = waves._arrays(times, offsets)
    t_fb = np.asarray(t_fb, dtype=float)
    if not np.isfinite(t0):
        raise waves.WaveError(f"the droop's start is {t0!r}")
    before, after = times < t0, times >= t0
    if np.count_nonzero(before) < last or np.count_nonzero(after) < last:
        raise waves.WaveError(f"{np.count_nonzero(before)} offsets before the droop and "
                              f"{np.count_nonzero(after)} after: each needs {last}")
    base = float(np.mean(offsets[before][-last:]))
    t_after, o_after = times[after], offsets[after]
    k = int(np.argmax(np.abs(o_after - base)))
    f_t, f = waves.frequency_track(t_fb, lb.N_DIV, lb.AVERAGE)
    late = f_t >= t0
    if not np.any(late):
        raise waves.WaveError("no output frequency after the droop's start")
    err = f[late] - lb.F_OUT
    j = int(np.argmax(np.abs(err)))
    outside = np.nonzero(np.abs(o_after - base) > band)[0]
    if outside.size == 0:
        back = 0.0
    elif outside[-1] + 1 < o_after.size:
        back = t_after[outside[-1] + 1] - t0
    else:
        back = float("nan")
    return {"offset_before_ps": base * 1e12, "peak_offset_ps": o_after[k] * 1e12,
            "peak_shift_ps": (o_after[k] - base) * 1e12, "peak_offset_ns": (t_after[k] - t0) * 1e9,
            "peak_freq_error_mhz": err[j] / 1e6, "peak_freq_ns": (f_t[late][j] - t0) * 1e9,
            "back_ns": back * 1e9, "offset_final_ps": float(np.mean(offsets[-last:])) * 1e12}


def vctrl_figures(t, vctrl, t_ref, t0, last=lb.LAST):
    """vctrl's mean over the LAST reference cycles (edges T_REF) before T0 and at the record's
    end, and its value farthest from the first after T0."""
    t, vctrl = waves._arrays(t, vctrl)
    t_ref = np.asarray(t_ref, dtype=float)
    pre = t_ref[t_ref < t0]
    if pre.size < last + 1 or np.count_nonzero(t_ref >= t0) < last + 1:
        raise waves.WaveError("vctrl's figures need LAST + 1 reference edges on each side of the droop")

    def mean(a, b):
        w = (t >= a) & (t <= b)
        return float(np.trapezoid(vctrl[w], t[w]) / (t[w][-1] - t[w][0]))

    v0 = mean(pre[-last - 1], pre[-1])
    late = vctrl[t >= t0]
    return {"vctrl_before_v": v0, "vctrl_final_v": mean(t_ref[-last - 1], t_ref[-1]),
            "vctrl_extreme_v": float(late[np.argmax(np.abs(late - v0))])}


def pok_low_count(t, fb, pok, vdd, low, t0, ramp=RAMP):
    """The lock sampler's pok read where fb falls after T0 (both at half the supply as it
    stands): the number of readings low."""
    t, fb = waves._arrays(t, fb)
    _, pok = waves._arrays(t, pok)
    half = supply_at(t, vdd, low, t0, ramp) / 2
    falls = waves.crossings(t, fb - half, 0.0, "fall")
    falls = falls[falls >= t0]
    if falls.size == 0:
        raise waves.WaveError("no falling fb edge after the droop's start")
    levels = np.interp(falls, t, pok - half)
    if not np.all(np.isfinite(levels)):
        raise waves.WaveError("pok's reading is no number")
    return int(np.count_nonzero(levels <= 0))


def continue_droop(vdd, low, tdel, checks, cap=CAP):
    """The closed loop's continuation (loopbench.closed_loop's AFTER): the droop, then
    segments to the first check back within BAND (or CAP cycles). Appends each check's
    figures to CHECKS and returns the droop's start."""
    read = [lb.LOOP_VECTORS[k] for k in (0, 1)]

    def offsets(session, t_from, t0):
        t, (ref, fb) = session.recent(read, t_from, "droop_check.dat")
        t_ref = waves.crossings(t, ref, vdd / 2, "rise")
        return waves.edge_offsets(t_ref, fb_edges(t, fb, vdd, low, t0))[1]

    def after(session, cycles):
        base = float(np.mean(offsets(session, tdel + (cycles - lb.CHECK_READ) / lb.F_REF, 1.0)[-lb.LAST:]))
        t0 = start_droop(session, vdd, low)
        print(f"# droop: the supply from {vdd:g} V to {low:g} V over {RAMP * 1e9:g} ns from "
              f"{t0 * 1e9:.2f} ns (the offset before it {base * 1e12:.3g} ps)", flush=True)
        n = FIRST_CHECK
        while True:
            t_check = t0 + n / lb.F_REF
            mark = t_check - (lb.CHECK_READ % lb.SEGMENT) / lb.F_REF
            if mark > session.time:
                session.advance(mark)
            session.advance(t_check)
            found = offsets(session, t_check - lb.CHECK_READ / lb.F_REF, t0)
            back = within(found, base)
            checks.append({"cycles_after": n, "mean_offset_ps": float(np.mean(found[-lb.LAST:])) * 1e12,
                           "worst_ps": float(np.max(np.abs(found[-lb.LAST:] - base))) * 1e12, "back": back})
            print(f"# droop: {n} reference cycles after it, the last {lb.LAST} offsets' worst distance from "
                  f"before {checks[-1]['worst_ps']:.3g} ps ({'back' if back else 'not back'})", flush=True)
            if back or n >= cap:
                return t0
            n = min(n + lb.SEGMENT, cap)

    return after


def figures_of(t, vectors, loop, cycles, vdd, low, t0):
    """The lock's figures before the droop (loopbench.lock_figures on the record up to T0) and
    the droop's (droop_figures, vctrl_figures, pok_low_count)."""
    ref, fb, _, vctrl, _, _, _, _, pok = vectors[:len(lb.LOOP_VECTORS)]
    pre = t < t0
    lock, _ = lb.lock_figures(t[pre], [v[pre] for v in vectors], loop, cycles, vdd)
    t_ref = waves.crossings(t, ref, vdd / 2, "rise")
    t_fb = fb_edges(t, fb, vdd, low, t0)
    times, offsets = waves.edge_offsets(t_ref, t_fb)
    figures = droop_figures(times, offsets, t_fb, t0)
    figures.update(vctrl_figures(t, vctrl, t_ref, t0))
    figures["pok_low_count"] = pok_low_count(t, fb, pok, vdd, low, t0)
    figures["droop_start_ns"] = t0 * 1e9
    figures["cycles_after"] = float(np.count_nonzero(t_ref >= t0))
    return lock, figures


LOCK_SHOWN = ("mean_offset_ps", "static_phase_error_ps", "lock_wander_ps", "f_lock_ppm", "vctrl_final_v",
              "kvco_mhz_per_v", "power_mw", "cycles_run", "settled")


def report(path, run, corner, vdd, low, lock, figures, checks, errors):
    """doc/droop.md: the droop, the lock before it, its figures and checks, and any error."""
    lines = [f"# A supply droop on the transistor loop (schematic), corner {corner}", "",
             f"Generated by `{COMMAND}` (python3 -m athalf.droop) at commit {run}; do not edit. Every block "
             "is schematic (blocks/*.spice, the corrector's drawn cells too), the corner's models from the "
             "kit's library; the closed loop starts as the loop bench's does (athalf/loopbench.py) and runs "
             "to its settling test, without the reference step; then the ideal supply falls from "
             f"{vdd:g} V to {low:g} V over {RAMP * 1e9:g} ns and stays there.", "",
             "The logic (rtl/athalf_ctrl.sv) is **not** in this run: the loop bench's deck drives hold, the "
             "band and the trim from ideal sources. pok_low_count counts the lock sampler's readings low "
             "after the droop (where the logic would sample them); what the logic does then is not "
             "simulated here.", ""]
    if lock:
        lines += ["The lock before the droop (loopbench.lock_figures, the last 20 cycles before it):", "", "```"]
        lines += [f"{k} = {lock[k]:.6g}" for k in LOCK_SHOWN if k in lock and np.isfinite(lock[k])]
        lines += ["```", ""]
    if figures:
        back = figures["back_ns"]
        lines += ["The droop (athalf/droop.py: droop_figures, vctrl_figures, pok_low_count; offsets fb minus "
                  "ref, positive: feedback lags):", "",
                  f"- peak offset of fb from ref: {figures['peak_offset_ps']:.1f} ps "
                  f"({figures['peak_shift_ps']:+.1f} ps from {figures['offset_before_ps']:.1f} ps before), "
                  f"{figures['peak_offset_ns']:.0f} ns after the droop's start",
                  f"- peak frequency error: {figures['peak_freq_error_mhz']:+.2f} MHz off 2.40 GHz "
                  f"({lb.AVERAGE} feedback periods), {figures['peak_freq_ns']:.0f} ns after the start",
                  "- back within 10 ps of the offset before: "
                  + (f"{back:.0f} ns after the start" if np.isfinite(back)
                     else f"**not back** at the record's end ({figures['cycles_after']:.0f} cycles after)"),
                  f"- offset at the end {figures['offset_final_ps']:.1f} ps; vctrl {figures['vctrl_before_v']:.4f} V "
                  f"before, {figures['vctrl_final_v']:.4f} V at the end, {figures['vctrl_extreme_v']:.4f} V at "
                  "its farthest",
                  f"- the lock sampler's pok read low {figures['pok_low_count']} times after the start", "",
                  "```"]
        lines += [f"{k} = {v:.6g}" for k, v in figures.items() if np.isfinite(v)]
        lines += ["```", ""]
    if checks:
        lines += ["| cycles after the droop | mean offset (ps) | worst distance from before (ps) | back |",
                  "|---|---|---|---|"]
        lines += [f"| {c['cycles_after']} | {c['mean_offset_ps']:.2f} | {c['worst_ps']:.2f} | "
                  f"{'yes' if c['back'] else 'no'} |" for c in checks]
        lines.append("")
    for error in errors:
        lines += ["**The run failed:**", "", "```", error.strip(), "```", ""]
    path.write_text("\n".join(lines))


MODEL_AT = 160              # the model's reference cycles at rest before its droop (as its step)
MODEL_COMMAND = "make droop-model"


def model_droop(folder, measured, band, vdd, low, at=MODEL_AT, after=CAP):
    """The model's droop (behaviour.run_model with DROOP): from rest at its lock voltage in
    BAND, the supply falls from VDD to LOW over RAMP half a reference cycle after AT cycles,
    AFTER cycles run on. Returns droop_figures and vctrl_figures on the model's own edges
    (its PFD's digital events) and the run's cost."""
    from . import behaviour
    t0 = 0.5e-9 + (at + 0.5) / lb.F_REF
    r = behaviour.run_model(folder, measured, band=band, cycles=at + after, droop=(low, t0, RAMP),
                            name="model_droop")
    times, offsets = waves.edge_offsets(r["t_ref"], r["t_fb"])
    figures = droop_figures(times, offsets, r["t_fb"], t0)
    figures.update(vctrl_figures(r["t"], r["vctrl"], r["t_ref"], t0))
    figures["droop_start_ns"] = t0 * 1e9
    figures["cpu_s"] = r["cost"]["cpu_s"]
    return figures


def model_report(path, run, corner, vdd, low, band, figures, push, errors):
    """doc/droop-model.md: the model's droop figures, or the error."""
    lines = [f"# A supply droop on the behavioural model, corner {corner}", "",
             f"Generated by `{MODEL_COMMAND}` (python3 -m athalf.droop model) at commit {run}; do not edit. "
             "The model (models/athalf_model.spice) with its parameters measured on the transistor blocks "
             "at this corner (athalf.blockparams, the loop bench's parts and table, its stand-ins for the "
             f"idle parts), band {band}, from rest at its lock voltage; after {MODEL_AT} reference cycles "
             f"its supply falls from {vdd:g} V to {low:g} V over {RAMP * 1e9:g} ns and stays there "
             "(behaviour.with_supply_droop). What moves with the model's supply: the oscillator's "
             f"frequency by the measured pushing ({push / 1e6:.1f} MHz/V, blockparams vco_push_hz_per_v), "
             "the pump's rail and the output levels; the model's delays and pump current do not. The "
             "logic is not in this run (the logic bench's own cases can use the same helper).", ""]
    if figures:
        lines += ["```"] + [f"{k} = {v:.6g}" for k, v in figures.items() if np.isfinite(v)] + ["```", ""]
        if not np.isfinite(figures["back_ns"]):
            lines += [f"**Not back** within {BAND * 1e12:g} ps at the record's end.", ""]
    for error in errors:
        lines += ["**The run failed:**", "", "```", error.strip(), "```", ""]
    path.write_text("\n".join(lines))


def main_model():
    """The model's droop at the corner (signoff's in the environment, else tt): the block
    parameters as the loop bench measures them, then model_droop; writes doc/droop-model.md."""
    from . import blockparams
    corner, folder, run = run_folder("droop_model")
    vdd = corner.vdd
    low = vdd - DROOP_V
    figures, errors, band, push = {}, [], None, float("nan")
    try:
        measured = lb.with_stand_ins(blockparams.measure(folder / "blocks", corner, parts=lb.LOOP_PARTS,
                                                         jobs=1, table=lb.LOOP_TABLE))
        band, push = int(measured["band_lock"]), float(measured["vco_push_hz_per_v"])
        print(f"vco_push_mhz_per_v = {push / 1e6:.6g}")
        figures = model_droop(folder, measured, band, vdd, low)
    except Exception:
        errors.append(traceback.format_exc())
        print(f"# the run failed:\n{errors[-1]}", flush=True)
    model_report(DOC / "droop-model.md", run, corner.name, vdd, low, band, figures, push, errors)
    lb.print_figures(figures)
    failures = ["the run failed"] if errors else []
    if figures and not np.isfinite(figures["back_ns"]):
        failures.append(f"the model's offset was not back within {BAND * 1e12:g} ps at the record's end")
    for line in failures:
        print(f"Error: {line}")
    return 1 if failures else 0


def main(argv=()):
    if list(argv[:1]) == ["model"]:
        return main_model()
    corner, folder, run = run_folder("droop")
    vdd = corner.vdd
    low = vdd - DROOP_V
    lock, figures, checks, errors = {}, {}, [], []
    costs = lb.Costs()
    try:
        measured, band, loop, params, closed_body = lb.prepare(folder, corner, costs)
        costs.phase("the start")
        body, tdel = lb.place_start(folder / "start", measured, band, loop, closed_body, params)
        params["tstop"] = f"{tdel + (lb.CAP_CYCLES + CAP + 2) / lb.F_REF:.6g}"
        costs.phase("closed loop and droop")
        t, vectors, cycles, t0, (cost, end) = lb.closed_loop(
            folder / "loop", with_droop(lb.deck("loop", body, params)), tdel, vdd, loop[2], loop[0], costs,
            step=False, after=continue_droop(vdd, low, tdel, checks))
        costs.phase("figures")
        lock, figures = figures_of(t, vectors, loop, cycles, vdd, low, t0)
        figures["cpu_s"] = end["cpu_s"]
    except Exception:
        errors.append(traceback.format_exc())
        print(f"# the run failed:\n{errors[-1]}", flush=True)
    costs.close()
    report(DOC / "droop.md", run, corner.name, vdd, low, lock, figures, checks, errors)
    lb.print_figures({**{f"lock_{k}": v for k, v in lock.items() if k in LOCK_SHOWN}, **figures})
    failures = ["the run failed"] if errors else []
    if lock and not lock["settled"]:
        failures.append(f"the loop did not settle within {lb.CAP_CYCLES} reference cycles before the droop")
    if figures and not np.isfinite(figures["back_ns"]):
        failures.append(f"the offset was not back within {BAND * 1e12:g} ps at the record's end")
    for line in failures:
        print(f"Error: {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
