"""Bench `model`: the behavioural model of the macro at one corner, its parameters measured
on the transistor blocks at the same corner.

`python3 -m athalf.bench model` (signoff runs it once a corner) and
`python3 -m athalf.bench model --plot` (doc/cold_start.png, at the corner it runs at).

1. Blocks: athalf.blockparams.measure at the corner (every part, one ngspice run at a time:
   signoff runs benches side by side; the reduced oscillator table, table TABLE ("lock"):
   every code at the park voltage that the logic's search counts, the band it ends on at
   every point, the other bands' curves stated stand-ins through their own park points,
   which the cold start's search reads at the park voltage only). A cold start that locks
   on a band that the table did not measure at every point reruns the blocks with table
   TABLE_WIDE ("loop": the band and its neighbours measured fully) and both model runs on
   them (model_runs; blocks_rerun_wide = 1); a cold start that ends outside that table too
   is an error of the bench. The figures it takes are printed (kvco, Icp, the pump's
   compliance edges icp_up_max_v, icp_dn_min_v and icp_dn_max_v and their fade widths
   icp_up_max_fade_mv, icp_dn_min_fade_mv and icp_dn_max_fade_mv, the oscillator's supply
   pushing vco_push_mhz_per_v, the filter, the park, the
   bias, the divider's delay, the corrector's loop) with blocks_wall_s, its wall time.
2. A behavioural step (athalf.behaviour.run_model: models/athalf_model.spice, the logic's
   ports from sources): band band_lock, vctrl and the filter preset at v_lock_v, hold low,
   fb on time: the loop starts at rest at lock; STEP_AT reference cycles, then the
   reference steps by STEP_HZ for STEP_CYCLES more; dcc_en rises at DCC_ON. The output
   frequency's response (athalf.behaviour.analyse_edges, normalised to the step's exact
   end, 12 (200 MHz + STEP_HZ)) against loopmodel's prediction for the same loop:
   step_misfit_pct (the largest difference in % of the step), step_fit_gain (the loop gain
   that fits the step best, over the equations'), step_overshoot_pct and
   pred_overshoot_pct. The bench fails (a line starting with Error) when the misfit is over
   MISFIT_MAX: the model and the equations then disagree and neither figure stands.
   dcc_settle_us: dcc_en's rise to the last time the corrector's output duty is more than
   DCC_BAND from its final value (the model's duty node). cost_s_per_us: ngspice's wall
   seconds of that run over the microseconds that it simulates; step_time_points,
   step_newton_iterations and step_cpu_s: ngspice's rusage of the run.
3. Cold start (models/athalf_model.spice with the real logic through d_cosim,
   build/rtl/athalf_ctrl_cosim.so from `make rtl`): reset released at T_RESET, vctrl
   and the filter discharged; cold_start_us from bias_en's rise to lock's rise, the band
   search included; cold_band the code that the logic ends on. The run goes on
   COLD_AFTER_LOCK past lock's rise (or stops at COLD_T_STOP without a lock: then
   cold_start_us is printed as the run's length, a lower bound, and a comment says so);
   cold_vctrl_v is the time-weighted mean vctrl over its last COLD_SETTLED (the band may
   not change there) and cold_vctrl_drift_mv that mean less the one over the COLD_SETTLED
   before. cold_cost_s_per_us as above, cold_time_points, cold_newton_iterations and
   cold_cpu_s its rusage. The logic's lock is phase lock (rtl/athalf_ctrl.sv: pok from the
   model's lock sampler, in_vec[11], high at N_PHASE fb200 edges in a row); d_cosim's output
   delay is set to ngspice.COSIM_DELAY = 1 ps (its default 1 ns put every logic output 1 ns late).
   The phase: cold_settle_10ps_us, the time from bias_en's rise after which the reference-to-
   feedback edge offset (fb - ref at the model PFD's own edges xm.dref and xm.dfb, eprint;
   cold_offsets, +inf at a reference edge with no fb edge within half a period) stays within
   SETTLE_BAND = 10 ps of its mean over the run's last COLD_SETTLED (cold_offset_final_ps) to
   the end (settle_to_mean: an offset still out within that last microsecond is an error of
   the bench, the run never settled), and cold_settle_after_lock_us that time less lock's
   (negative: settled before lock rose). Not measured without a lock (a comment says so).
4. Bands at the park voltage (park_v) on the quadratics through the bench's own table:
   band_nearest (the code nearest 2.40 GHz there, athalf.search.nearest),
   cold_band_err_pct and band_nearest_err_pct (each one's frequency there off 2.40 GHz, %)
   and cold_band_agrees (1 when the logic ends on the nearest band).
5. Row 3 at the operating point that the cold start reaches: its band and settled vctrl
   (op_band, op_vctrl_v). When that is blockparams' lock point (band_lock, and v_lock_v
   within OP_SAME_V) its figures stand (op_same_as_lock_point = 1); else kvco_hz_per_v
   and the capacitances on vctrl are measured there by blockparams.run_vco_lock and Icp by
   blockparams.run_pump (op_same_as_lock_point = 0). Without a lock: blockparams' lock
   point, and a comment says so. Loop equations with those figures (open_loop:
   athalf.loopmodel's third-order loop with the oscillator's tuning line added, its
   resistor r_tune_ohm into the varactors' c_var_f): Icp = icp_gain_a (the PFD and pump's
   gain near zero with the real bias at the corner), Kvco, N = 12, R, C1, and on vctrl the
   filter's C2, the pump's output and the wires. Figures fc_mhz, bandwidth_mhz (the -3 dB
   frequency of the closed-loop reference-to-output phase transfer) and phase_margin_deg:
   these two are the specification's row 3 (section "Rows"), from the model;
   bandwidth_lock_point_mhz and phase_margin_lock_point_deg the same at blockparams' lock
   point; bandwidth_3rd_order_mhz and phase_margin_3rd_order_deg are athalf.loopmodel's
   without the tuning line, at the operating point. The equations and the measurement at an
   operating point are athalf.looppoint's (shared with the ends bench, athalf.endsbench).
6. The band's vctrl ends that a lock can need (athalf.looppoint.lock_ends and
   print_band_ends): a chip whose search ends on the band has it at the park voltage within
   2.40 GHz + e_hi and 2.40 GHz - e_lo, e_hi half the step to the next code's band plus one
   search count (2.40 GHz / 256, 0.39 %), e_lo half the step to the code before plus one
   count; the band's table curve shifted so locks where the curve is e_hi below its park
   value (end_lo_vctrl_v) or e_lo above it (end_hi_vctrl_v). Kvco (run_vco_lock) and Icp
   (run_pump) measured at each; figures end_lo_bandwidth_mhz, end_lo_phase_margin_deg and
   the same for end_hi. They were moved to a bench of their own (athalf.endsbench, out of
   the faults' reruns of this bench) and came back here: signoff runs only the benches that
   its rows name, so in the clean-clone CI run at a9af629 the ends bench never ran and the
   datasheet had no ends; that bench stays for `make ends` outside CI.
Every figure here is from the model (behavioural blocks whose figures were measured on
the transistor blocks at this corner), or from the loop equations with figures measured on
the transistors, not from a transistor loop.
Without the band's vctrl ends (then athalf.endsbench's; `signoff sim signoff/athalf.toml model
--corner tt` on the tree of 31ffcb0, schematic, dcc_pair extracted, the 8-core machine shared):
every figure equal at its printed digits to the clean-clone CI run's at 4d721bd but the wall,
CPU and cost figures; wall_s 137.3 s (146 s for the command) against 201.0 s (208 s) for the
bench at ddb5579, with the ends, run next on the same machine (its blocks 121 s against 105 s:
the machine was busier) and 270.2 s in that CI run. The runs named below are of commits at
which this bench also measured the ends: where they name the ends' figures, runs or time,
those are part of them.
Cold start on the phase lock (`signoff sim` of this bench at tt, ss_hot and ff_cold at
f9dceb0: the logic with pok and the model's lock-sampler twin merged, the sampler as sized at
74c4706; lock_sampler listed as a cell in a working copy of the configuration; schematic):
cold_start_us 8.96 at every corner as on the frequency-only logic (the phase was inside the
sampler's window before the second frequency window ended, so the windows set the time),
bands 7 / 5 / 9; cold_settle_10ps_us 8.415 / 8.860 / 8.235 us, 0.545 / 0.100 / 0.725 us
before lock (cold_settle_after_lock_us), cold_offset_final_ps -0.0027 / -0.0159 / -0.0021.
Cost of the cold start (ngspice rusage): 195737 / 193332 / 198677 time points, 506 / 501 /
511 thousand Newton iterations, 18.3 / 21.9 / 17.5 s of CPU (at tt 195888 points on the
frequency-only logic at bcc3172 the same day: the twin and the eprint move the time points
by 0.1 %); the whole bench 188 / 214 / 200 s of wall time. The same runs at 6ecaa96 (the
first-cut sampler) and d38da99 (its first sizing) gave the same cold start and settling
times. On the frequency-only logic (bcc3172, tt) the offset settled at the same 8.415 us.
The plot doc/cold_start.png is of `python3 -m athalf.bench model --plot` at tt at 534c235
(the block parameters from the schematics with the bias and corrector extracted, as its
footer says): lock 8.96 us, the offset within 10 ps from 8.410 us (0.550 us before lock),
final mean -0.0012 ps (at f9dceb0, every block schematic: 8.96 us, 8.420 us, -0.0030 ps).
Cost of the model's two runs at tt (`signoff sim signoff/athalf.toml model --corner tt`,
ngspice rusage): the step 32.8 thousand time points, 76 thousand Newton iterations, 2.8 CPU
s; the cold start 196 thousand points, 506 thousand iterations, 19.0 s (the clean-clone CI run
at 958135c: 75 thousand, 731 thousand, 31.4 s and 534 thousand, 5.5 million, 287 s, with
the same block figures, cold start time, band and settled vctrl; step_misfit_pct 1.624
against 1.649, step_overshoot_pct 18.14 against 18.30, fit_fc_mhz 2.853 against 2.851).
Cost of the whole bench, schematic (`signoff sim signoff/athalf.toml model --corner C`, the
user and system CPU of the command, /usr/bin/time, on the 8-core machine shared with other
runs) at 26d671f: tt 169 s, ss_hot 168 s, ff_cold 184 s (2:50 / 2:48 / 3:05 of wall time) against
229 s, 217 s and 256 s (3:59 / 3:37 / 4:17) at 3ecea1d the same day; the aim of 110 s a
corner is not met. Where it went (tt; each ngspice run's rusage and CPU as a child
process, the bench's main run at 26d671f directly with the header and cells that signoff
gave it: 146 s of ngspice CPU, 151 s of wall time): blockparams' table "lock" (TABLE), so
the search's band alone at the outer vctrl points: 2 transients of the oscillator deck
(3402 time points, 10.8 s of CPU) against 6 (10206 points, 34 s of wall time at
3ecea1d); the pump's deck stepped by its truncation error (blockparams' docstring,
"pump") in its three runs (the lock point and the band's two ends): 4645 to 4651 time
points and 13.8 thousand Newton iterations each, 9.0 to 9.5 s of CPU, against 19452 and
43.9 thousand (24 s of wall time at 3ecea1d); the up current's sweep from 0.85 V up: 26
operating points and 3.0 s against 53 and 6.1 s. Unchanged in their counts, 105 s: the
oscillator's park points (four runs of 1701 time points, 5.1 to 6.1 s each), vco_lock and
the ends' two (4348 points, 12.6 to 14.1 s each), the divider (5783 points, 6.9 s),
dcc_det 4.7 s, dcc_trim 3.8 s, bias 2.9 s, the dn current's sweep 3.0 s, the park
transient 1.8 s, the step (32.8 thousand points, 2.1 s) and the cold start (196 thousand
points, 16 s). The rest of the command's CPU is the bench's Python and signoff's own work.
Figures of the signoff runs at 26d671f against 3ecea1d's (tt / ss_hot / ff_cold): bandwidth_mhz +0.045 /
+0.014 / +0.104 %, the ends' bandwidths within 0.10 %, phase margins within 0.01 deg,
icp_gain_ua +0.036 / +0.013 / +0.110 % (the ends' within 0.11 %), kvco within 0.011 %,
v_lock_v within 2 uV, cold_vctrl_v within 3 uV, cold_start_us, cold_band, band_lock and
band_nearest equal, blocks_rerun_wide 0; step_misfit_pct 1.626 / 1.027 / 1.975 against
1.624 / 1.026 / 1.992, lock_wander_ps 0.476 / 0.477 / 0.458 against 0.475 / 0.477 / 0.474.
On patched copies at 26d671f: the pump's trim fault (tests/faults/
circuit_cp_trim_segment_double.patch) bandwidth_mhz 6.807 / 6.434 / 6.976 MHz (6.970 at
ff_cold at 3ecea1d; tt and ss_hot not run there); the filter resistor's fault at ss_hot
voided by the step check as before (12.5 % of the step), phase_margin_deg 14.9.
The pump's edges (`signoff sim signoff/athalf.toml model --corner C`, one corner or two at
a time on the shared machine, schematic, figures from the model): at 1883d43 the model kept
the dn current whole above icp_dn_max_v (1.353 / 1.324 / 1.404 V at tt / ss_hot / ff_cold)
and faded every edge over 20 mV; at 33ea5d4 its dn current fades at icp_dn_max_v over
20 mV; at 29ac143 each edge over its fitted width (icp_up_max_fade_mv 126.8 / 143.9 / 122.6,
icp_dn_min_fade_mv 24.3 / 41.0 / 16.6, icp_dn_max_fade_mv 22.5 / 42.7 / 22.4).
bandwidth_mhz 4.6396 / 4.3514 / 4.8034, phase_margin_deg 59.9 / 62.14 / 57.12,
cold_start_us 8.96 at each, cold_band 7 / 5 / 9, cold_vctrl_v, v_lock_v, the ends'
bandwidths and phase margins and every block figure that both print: equal in all three
runs. At 33ea5d4 only the cold start moved, at ss_hot and ff_cold (on hold's release vctrl
rises to 1.44 V at ss_hot, above the dn edge for 84 ns, and to 1.39 V at ff_cold, 15 mV
short of it): cold_vctrl_drift_mv 0.0833 to 0.0880 at ss_hot, 7.4e-5 to 8.3e-5 at ff_cold,
its time points -0.11 % and -0.06 %; tt equal to the last digit. At 29ac143 (the up current
now fades over 0.12 to 0.14 V past its edge, and vctrl rises to 1.50 V at ss_hot on hold's
release): step_misfit_pct 1.6246 / 1.0266 / 1.9745 against 1.6263 / 1.0267 / 1.9730 at
1883d43, step_overshoot_pct 18.168 / 15.086 / 21.947 against 18.144 / 15.088 / 21.941,
lock_wander_ps 0.475 / 0.478 / 0.474 against 0.476 / 0.477 / 0.458, fit_fc_mhz within
0.02 %, cold_vctrl_drift_mv -0.0031 / 0.0911 / 0.00021 against -0.0032 / 0.0833 / 0.000074.
"""
import math
import os
import time
from pathlib import Path

import numpy as np

from . import behaviour, blockparams, corners, loopmodel, looppoint, ngspice, search, waves
from .looppoint import band_park_frequencies, loop_figures, operating_point, print_band_ends, print_figures

ROOT = corners.ROOT
N_DIV = looppoint.N_DIV
COSIM = ROOT / "build" / "rtl" / "athalf_ctrl_cosim.so"
LAG = 0.0               # the step run starts at rest: fb on time, vctrl at its lock point,
T_RELEASE = 0.0         # hold low from the start (so that a poorly damped loop is quiet
                        # before the step too)
STEP_AT = 160           # reference cycles before the step
STEP_CYCLES = 200       # and after it
STEP_HZ = 1e6           # reference step: 1 MHz (12 MHz at the output)
DCC_ON = 100e-9         # dcc_en rises here in the step run
DCC_BAND = 0.001        # duty within 0.1 % (of the period) of its final value
MISFIT_MAX = 10.0       # % of the step: the model's step against loopmodel's
T_RESET = 20e-9         # cold start: rst_n rises here
COLD_T_STOP = 14e-6     # cold start: the run stops here when lock has not risen
COLD_AFTER_LOCK = 2e-6  # ... else it runs this long past lock's rise
COLD_SETTLED = 1e-6     # the settled vctrl and band: over the run's last microsecond
PLOT_OFFSET = 200e-12   # s: the plot's offset axis
SETTLE_BAND = 10e-12    # s: cold_settle_10ps_us, the reference-to-feedback edge offset within
                        # this of its final mean (over the run's last COLD_SETTLED)
OP_SAME_V = 3e-3        # V: the cold start's vctrl this near blockparams' lock point (same
                        # band) is the same operating point (kvco_hz_per_v moves by up to
                        # 1 % a mV there: blockparams' docstring)


# blockparams' oscillator table: "lock" measures the search's band alone at the outer vctrl
# points (the other bands' rows stand-ins through their park points); a cold start that ends
# on another band reruns the blocks with "loop" (the band and its neighbours measured)
TABLE = "lock"
TABLE_WIDE = "loop"


class ModelBenchError(RuntimeError):
    pass


def full_bands(measured):
    """The band codes that MEASURED's oscillator table measured at every vctrl point (its
    band_full; all 16 for the full table)."""
    return [int(c) for c in measured.get("band_full", range(16))]


def settle_after(t, y, t0, band):
    """Time after t0 from which |y - y[-1]| stays within BAND (the last time it was out,
    after t0); 0 when never out; raises when still out in the last tenth after t0."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2 or not np.all(np.isfinite(y)):
        raise ModelBenchError("settling needs time and value arrays of one length, finite")
    if not t[0] <= t0 < t[-1]:
        raise ModelBenchError(f"{t0:g} s is outside the run")
    out = np.nonzero((np.abs(y - y[-1]) > band) & (t >= t0))[0]
    if out.size == 0:
        return 0.0
    k = out[-1]
    if k + 1 >= t.size or t[k + 1] > t[-1] - 0.1 * (t[-1] - t0):
        raise ModelBenchError("the signal has not settled by the end of the run")
    return float(t[k + 1] - t0)


def settle_to_mean(t, y, t0, band, span):
    """(settle, final) of a sampled signal Y at times T: FINAL is the mean of Y over the last
    SPAN of the run, SETTLE the time after T0 from which Y stays within BAND of FINAL to the
    end (the first sample after the last one out of the band, less T0; 0 when none after T0
    is out). A value of +-inf is a sample out of any band (a reference edge with no feedback
    edge near it). Raises when Y is still out within the last SPAN (the run never settled:
    its final mean is no final value), on arrays of unequal length, times that do not rise,
    NaN, fewer than 10 samples in the last SPAN, T0 not before the last SPAN (it may precede
    the first sample: the reference edges after bias_en) or a band that is not positive."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2 or np.any(np.isnan(y)) \
            or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ModelBenchError("settling needs rising times and values of one length, no NaN")
    if not (band > 0 and span > 0):
        raise ModelBenchError(f"a band of {band!r} and a span of {span!r}")
    if not (math.isfinite(t0) and t0 < t[-1] - span):
        raise ModelBenchError(f"{t0:g} s is not before the run's last {span:g} s")
    last = t >= t[-1] - span
    if np.count_nonzero(last) < 10:
        raise ModelBenchError(f"{np.count_nonzero(last)} samples in the run's last {span:g} s")
    if not np.all(np.isfinite(y[last])):
        raise ModelBenchError("the signal has no value at some samples of the final span: not settled")
    final = float(np.mean(y[last]))
    out = np.nonzero((np.abs(y - final) > band) & (t >= t0))[0]
    if out.size == 0:
        return 0.0, final
    k = out[-1]
    if last[k]:
        raise ModelBenchError(f"the signal is {(y[k] - final):.3g} off its final mean at {t[k]:.6g} s, "
                              f"inside the final span: not settled")
    return float(t[k + 1] - t0), final


def cold_offsets(t_ref, t_fb, t0):
    """The reference-to-feedback edge offsets (fb minus ref, s; positive: fb lags) at each
    reference edge after T0 (waves.edge_offsets: the nearest fb edge), +inf at an edge with no
    fb edge within half a reference period: (times, offsets)."""
    t_ref = np.asarray(t_ref, dtype=float)
    times, offsets = waves.edge_offsets(t_ref, t_fb)
    edges = t_ref[t_ref > t0]
    out = np.full(edges.size, np.inf)
    out[np.isin(edges, times)] = offsets[np.isin(times, edges)]
    return edges, out


def rising(t, v, level):
    """The first rising crossing of LEVEL, or None."""
    edges = waves.crossings(t, v, level, "rise")
    return float(edges[0]) if edges.size else None


def band_code(levels, vdd):
    """The band code from the four bit waveforms b0..b3 (V), as an integer array."""
    return sum(((np.asarray(levels[k]) > vdd / 2).astype(int) << k) for k in range(4))


def settled_level(t, v, band, span):
    """(mean, drift) of V over the last SPAN of the run (time-weighted), and the drift: that
    mean less the mean over the SPAN before it. Raises when the run is shorter than two
    spans, V is garbled, or BAND (the code at each point) changes within the last SPAN."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    band = np.asarray(band)
    if t.ndim != 1 or t.shape != v.shape or t.shape != band.shape or t.size < 4 \
            or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise ModelBenchError("the settled level needs rising times and finite values of one length")
    if not span > 0 or t[-1] - t[0] < 2 * span:
        raise ModelBenchError(f"a run of {(t[-1] - t[0]) * 1e6:.3g} us holds no two spans of "
                              f"{span * 1e6:g} us")

    def mean(t0, t1):
        grid = np.linspace(t0, t1, 2001)
        return float(np.mean(np.interp(grid, t, v)))

    last = t >= t[-1] - span
    if np.any(band[last] != band[-1]):
        raise ModelBenchError("the band code changes within the settled span")
    now = mean(t[-1] - span, t[-1])
    return now, now - mean(t[-1] - 2 * span, t[-1] - span)


def step_run(folder, measured):
    """The behavioural step: run_model and behaviour.analyse; returns figures and waves."""
    run = behaviour.run_model(folder, measured, t_release=T_RELEASE, lag=LAG,
                              cycles=STEP_AT + STEP_CYCLES, step_hz=STEP_HZ, step_cycle=STEP_AT,
                              dcc_on=DCC_ON, name="step")
    icp = measured["icp_gain_a"]
    r, c1, c2 = measured["r_ohm"], measured["c1_f"], measured["c2_f"]
    # the model oscillator's own gain over the step: its slope at the middle of the cycle-
    # mean vctrl before the step and at the end (the table's quadratic bends a little)
    t, v = run["t"], run["vctrl"]
    last = 20 / behaviour.F_REF
    before = (t > run["t_step"] - last) & (t < run["t_step"])
    v_mid = 0.5 * (float(np.mean(v[before])) + float(np.mean(v[t > t[-1] - last])))
    kvco = behaviour.model_kvco(measured, measured["band_lock"], v_mid)
    # normalised to the step's exact end, N (200 MHz + STEP_HZ): a poorly damped loop (a
    # fault) still rings at the run's end
    found, _ = behaviour.analyse_edges(run["t_ref"], run["t_fb"], run["t"], run["vctrl"],
                                       run["t_release"], run["t_step"], (icp, kvco, r, c1, c2),
                                       f_final=N_DIV * (behaviour.F_REF + STEP_HZ))
    found["dcc_settle_s"] = settle_after(run["t"], run["duty"], DCC_ON, DCC_BAND)
    found["dcc_final"] = float(run["duty"][-1])
    found["cost_s_per_us"] = run["wall_s"] / (run["sim_s"] * 1e6)
    found.update({f"step_{k}": v for k, v in run["cost"].items()}, step_wall_s=run["wall_s"])
    found["model_kvco_hz_per_v"] = kvco
    return found, run


def cold_deck(measured, so_path, vdd):
    """The cold-start deck: athalf_model with the logic through d_cosim."""
    params = behaviour.model_params(measured)
    so = Path(so_path).resolve()
    ref_line, _ = behaviour.reference(0.5e-9, 1 / behaviour.F_REF, 1 / behaviour.F_REF, 1.0,
                                      COLD_T_STOP, vdd, behaviour.M_REF_EDGE)
    tmax = 0.6 / min(min(row) for row in measured["band_f_hz"])
    lines = [
        f"* athalf cold start: athalf_model and the logic (d_cosim), corner {measured.get('corner', '?')}",
        ngspice.header_text(corners.CORNERS.get(measured.get("corner"))), ngspice.netlist_text(),
        behaviour.MODEL.read_text(), params, f".param vdd={vdd}",
        "vsupply vdd 0 {vdd}", "vground vss 0 0", ref_line, "rref refsrc ref 50",
        f"vrst rsts 0 pwl(0 0 {T_RESET:.4g} 0 {T_RESET + 1e-9:.4g} {vdd})", "rrst rsts rst_n 1k",
        f".model m_ladc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)",
        f".model m_ldac dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100e-12 t_fall=100e-12)",
        ".model m_lzero d_pulldown",
        ngspice.cosim_model("m_ctrl", so),
        # in_vec = {rst_n, clk, fb50, fb200, pok, we, addr, wdata} (rtl/athalf_ctrl_cosim.sv):
        # pok from the model's lock sampler, the register inputs held at 0
        "alin [rst_n clk50 fb50 fb200 pok] [drst dclk dfb50 dfb200 dpok] m_ladc",
        "alz dz m_lzero",
        "actrl [drst dclk dfb50 dfb200 dpok dz dz dz dz dz dz dz dz dz dz dz]",
        "+ [dbias dhold db3 db2 db1 db0 dt2 dt1 dt0 ddcc dlock dcal dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0]",
        "+ null m_ctrl",
        "alout [dbias dhold db3 db2 db1 db0 dt2 dt1 dt0 ddcc dlock dcal]",
        "+ [bias_ens holds b3s b2s b1s b0s t2s t1s t0s dcc_ens lock cal_fail] m_ldac",
    ]
    for name in ("bias_en", "hold", "b3", "b2", "b1", "b0", "t2", "t1", "t0", "dcc_en"):
        lines.append(f"r{name} {name}s {name} 1k")
    lines += [
        "xm vdd vss ref clk_out clk50 fb50 fb200 bias_en hold dcc_en b0 b1 b2 b3 t0 t1 t2 pok athalf_model",
        behaviour.UNLOADED, "clock lock vss 5f",
        ".ic v(xm.vctrl)=0 v(xm.xlf.mid)=0",
        ".option method=trap", f".tran {tmax:.4g} {COLD_T_STOP + COLD_AFTER_LOCK:.6g} 0 {tmax:.4g}",
        ".control", f"pre_osdi {behaviour.osdi()}", f"stop when v(lock) > {vdd / 2}",
        f"stop when time > {COLD_T_STOP:.6g}", "run",
        # locked: on for COLD_AFTER_LOCK more, so that the settled vctrl can be read
        "let nlast = length(time) - 1", "let tlock = time[nlast]", "let vlock = v(lock)[nlast]",
        f"if vlock > {vdd / 2}", "delete all", f"let tend = tlock + {COLD_AFTER_LOCK:.6g}",
        "stop when time > $&tend", "resume", "end", behaviour.RUSAGE,
        "set wr_singlescale", "set numdgt=12",
        "wrdata cold.dat v(bias_en) v(hold) v(lock) v(xm.vctrl) v(b0) v(b1) v(b2) v(b3) v(cal_fail)",
        "eprint xm.dref > ref_events.txt", "eprint xm.dfb > fb_events.txt",
        ".endc", ".end", ""]
    return "\n".join(lines)


def cold_start(folder, measured, so_path=COSIM):
    """Figures and waves of the cold start with the real logic."""
    if not Path(so_path).is_file():
        raise ModelBenchError(f"the logic's cosimulation library {Path(so_path).name} is missing "
                              "(make rtl builds build/rtl/athalf_ctrl_cosim.so)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(measured["vdd"])
    for old in ("cold.dat", "ref_events.txt", "fb_events.txt"):
        (folder / old).unlink(missing_ok=True)
    started = time.monotonic()
    _, log = ngspice.run(cold_deck(measured, so_path, vdd), folder, "cold")
    wall = time.monotonic() - started
    t, cols = behaviour.read_data(folder / "cold.dat", 9)
    bias_en, hold, lock, vctrl = cols[:4]
    bits = cols[4:8]
    t_bias = rising(t, bias_en, vdd / 2)
    if t_bias is None:
        raise ModelBenchError("the logic never raised bias_en")
    t_lock = rising(t, lock, vdd / 2)
    cost = behaviour.rusage(log)
    out = {"cold_cost_s_per_us": wall / (t[-1] * 1e6), "cold_sim_us": t[-1] * 1e6,
           "cold_band": int(band_code([b[-1:] for b in bits], vdd)[0]),
           "cold_cal_fail": int(cols[8][-1] > vdd / 2), "cold_wall_s": wall,
           **{f"cold_{k}": v for k, v in cost.items()}}
    if t_lock is None:
        out["cold_start_us"] = (t[-1] - t_bias) * 1e6
        out["cold_locked"] = 0
    else:
        out["cold_start_us"] = (t_lock - t_bias) * 1e6
        out["cold_locked"] = 1
        if t[-1] - t_lock < COLD_AFTER_LOCK * 0.999:
            raise ModelBenchError(f"the cold start ran {(t[-1] - t_lock) * 1e6:.3g} us past lock, "
                                  f"not {COLD_AFTER_LOCK * 1e6:g} us")
        out["cold_after_lock_us"] = (t[-1] - t_lock) * 1e6
    settled = settled_level(t, vctrl, band_code(bits, vdd), COLD_SETTLED)
    out.update(cold_vctrl_v=settled[0], cold_vctrl_drift_mv=settled[1] * 1e3)
    t_rel = [e for e in waves.crossings(t, hold, vdd / 2, "fall") if e > t_bias]
    if t_rel:
        out["cold_release_us"] = (t_rel[-1] - t_bias) * 1e6
    # the reference-to-feedback edge offset (the model PFD's own edges) and its settling
    t_off, off = cold_offsets(behaviour.event_edges(folder / "ref_events.txt"),
                              behaviour.event_edges(folder / "fb_events.txt"), t_bias)
    if t_lock is not None:
        settle, final = settle_to_mean(t_off, off, t_bias, SETTLE_BAND, COLD_SETTLED)
        out.update(cold_settle_10ps_us=settle * 1e6, cold_offset_final_ps=final * 1e12,
                   cold_settle_after_lock_us=(t_bias + settle - t_lock) * 1e6)
    return out, (t, vctrl, band_code(bits, vdd), lock / vdd, hold / vdd, t_off, off, t_bias)


def plot(waves_, corner, figures, path, label):
    """doc/cold_start.png: vctrl, the band code, lock and hold, and the edge offset of the
    cold start against time; LABEL (athalf.runlabel.label) its footer."""
    from . import plots
    plt = plots.plt
    t, vctrl, band, lock, hold, t_off, off, t_bias = waves_
    fig, axes = plt.subplots(4, 1, sharex=True, figsize=(6.4, 6.4), dpi=80)
    axes[0].plot(t * 1e6, vctrl, lw=0.8)
    axes[0].set_ylabel("vctrl (V)")
    axes[1].step(t * 1e6, band, where="post", lw=0.8)
    axes[1].set_ylabel("band code")
    axes[2].plot(t * 1e6, lock, lw=0.8, label="lock")
    axes[2].plot(t * 1e6, hold, lw=0.8, ls="--", label="hold")
    axes[2].set_ylabel("logic")
    axes[2].legend(fontsize=7, loc="center left")
    # the edge offset, clipped to +-PLOT_OFFSET (before lock it spans +-2.5 ns)
    shown = np.isfinite(off)
    axes[3].plot(t_off[shown] * 1e6, np.clip(off[shown], -PLOT_OFFSET, PLOT_OFFSET) * 1e12, ".",
                 ms=1.5)
    if "cold_offset_final_ps" in figures:
        for edge in (-1, 1):
            axes[3].axhline(figures["cold_offset_final_ps"] + edge * SETTLE_BAND * 1e12, lw=0.6,
                            color="k", ls=":")
        axes[3].axvline(t_bias * 1e6 + figures["cold_settle_10ps_us"], lw=0.6, color="k", ls="--")
    axes[3].set_ylim(-PLOT_OFFSET * 1.1e12, PLOT_OFFSET * 1.1e12)
    axes[3].set_ylabel("fb - ref (ps)")
    axes[3].set_xlabel("time (us)")
    settled = (f"; fb - ref within {SETTLE_BAND * 1e12:g} ps of its final mean from "
               f"{figures['cold_settle_10ps_us']:.2f} us" if "cold_settle_10ps_us" in figures else "")
    axes[0].set_title(f"Cold start, model with the real logic (d_cosim), corner {corner}, from bias_en:\n"
                      f"lock at {figures['cold_start_us']:.2f} us{settled}", fontsize=8)
    for a in axes:
        a.grid(alpha=0.3)
    plots.save(fig, path, label, dpi=80)


def model_runs(folder, corner):
    """The block parameters (blockparams.measure, table TABLE), the behavioural step and the
    cold start on them: (measured, step figures, cold-start figures, its waves, rerun). When
    the cold start locks on a band that the table did not measure at every vctrl point (a
    stand-in row), the blocks are measured again with table TABLE_WIDE (the search's band
    and its neighbours measured fully) in FOLDER/blocks_wide and both runs repeated on them
    (rerun = 1); a band outside that table too is main's error."""
    folder = Path(folder)
    # one ngspice run at a time: signoff runs benches side by side
    measured = blockparams.measure(folder / "blocks", corner, jobs=1, table=TABLE)
    step, _ = step_run(folder / "step", measured)
    cold, waves_ = cold_start(folder / "cold", measured)
    rerun = int(bool(cold["cold_locked"]) and cold["cold_band"] not in full_bands(measured))
    if rerun:
        measured = blockparams.measure(folder / "blocks_wide", corner, jobs=1, table=TABLE_WIDE)
        step, _ = step_run(folder / "step_wide", measured)
        cold, waves_ = cold_start(folder / "cold_wide", measured)
    return measured, step, cold, waves_, rerun


def main(folder, argv=()):
    started = time.monotonic()
    folder = Path(folder)
    corner = corners.current()
    label = None
    if "--plot" in argv:                 # the run's label, read at its start (athalf.runlabel)
        from . import runlabel
        label = runlabel.label(runlabel.bench_command("model", argv), corner.name,
                               runlabel.model(ngspice.netlist_text()))
    measured, step, cold, waves_, rerun = model_runs(folder, corner)
    m = measured
    print(f"# model bench, corner {corner.name}: block figures from blockparams (transistors)")
    print_figures((("kvco_mhz_per_v", m["kvco_hz_per_v"] / 1e6),
                   ("vco_push_mhz_per_v", m["vco_push_hz_per_v"] / 1e6),
                   ("sampler_tau_lag_ps", m["tau_lag_s"] * 1e12),
                   ("sampler_tau_lead_ps", m["tau_lead_s"] * 1e12),
                   ("icp_gain_ua", m["icp_gain_a"] * 1e6), ("icp_dc_ua", m["icp_dc_a"] * 1e6),
                   ("icp_dn_dc_ua", m["icp_dn_dc_a"] * 1e6),
                   ("icp_up_max_v", m["icp_up_max_v"]), ("icp_dn_min_v", m["icp_dn_min_v"]),
                   ("icp_dn_max_v", m["icp_dn_max_v"]),
                   ("icp_up_max_fade_mv", m["icp_up_max_fade_v"] * 1e3),
                   ("icp_dn_min_fade_mv", m["icp_dn_min_fade_v"] * 1e3),
                   ("icp_dn_max_fade_mv", m["icp_dn_max_fade_v"] * 1e3),
                   ("ib_cp_ua", m["ib_cp_a"] * 1e6), ("r_kohm", m["r_ohm"] / 1e3),
                   ("c1_pf", m["c1_f"] * 1e12), ("c2_pf", m["c2_f"] * 1e12),
                   ("c_vctrl_extra_pf", m["c_vctrl_extra_f"] * 1e12),
                   ("c_var_pf", m["c_var_f"] * 1e12), ("r_tune_kohm", m["r_tune_ohm"] / 1e3),
                   ("band_lock", m["band_lock"]), ("v_lock_v", m["v_lock_v"]),
                   ("park_v", m["park_v"]), ("park_10mv_us", m["park_10mv_s"] * 1e6),
                   ("park_tau_ns", m["park_tau_s"] * 1e9),
                   ("bias_start_us", m["bias_start_s"] * 1e6),
                   ("fb_delay_ps", m["fb_delay_s"] * 1e12),
                   ("tank_amp_v", m["tank_amp_v"]),
                   ("dcc_gdet_ua", m["dcc_gdet_a"] * 1e6), ("dcc_c_pf", m["dcc_c_f"] * 1e12),
                   ("dcc_k_per_v", m["dcc_k_per_v"]), ("dcc_d0_pct", m["dcc_d0"] * 100),
                   ("dcc_draw_pct", m["dcc_draw"] * 100), ("dcc_tau_ns", m["dcc_tau_s"] * 1e9),
                   ("blocks_wall_s", m["wall_total_s"])))
    print_figures((f"blocks_{name}_wall_s", wall) for name, wall in sorted(m["wall_s"].items()))
    print(f"# the model's pump fades up at icp_up_max_v, dn at icp_dn_min_v and icp_dn_max_v "
          f"(each over its fitted width, *_fade_mv), each current zero at its rail; its oscillator "
          f"holds each band's table ends outside {m['vctrl_points_v'][0]:g}..{m['vctrl_points_v'][-1]:g} V "
          f"and is pushed by its supply (vco_push_mhz_per_v from {m['vdd']:g} V)")
    print(f"blocks_rerun_wide = {rerun}")
    print(f"# behavioural step: reference +{STEP_HZ / 1e6:g} MHz after {STEP_AT} cycles (model)")
    for name in ("step_misfit_pct", "fit_gain", "step_overshoot_pct", "pred_overshoot_pct",
                 "step_rise_ns", "pred_rise_ns", "lock_wander_ps", "fit_fc_mhz", "fit_pm_deg"):
        key = "step_fit_gain" if name == "fit_gain" else name
        print(f"{key} = {step[name]:.5g}")
    print(f"dcc_settle_us = {step['dcc_settle_s'] * 1e6:.4g}")
    print(f"dcc_final_pct = {step['dcc_final'] * 100:.4g}")
    print(f"cost_s_per_us = {step['cost_s_per_us']:.3g}")
    print("# the step run's cost (ngspice rusage: time points, Newton iterations, CPU seconds)")
    print_figures((("step_time_points", step["step_time_points"]),
                   ("step_newton_iterations", step["step_newton_iterations"]),
                   ("step_cpu_s", step["step_cpu_s"]), ("step_wall_s", step["step_wall_s"])))
    print("# cold start with the real logic through d_cosim (model)")
    if not cold["cold_locked"]:
        print(f"# no lock within the run: cold_start_us is the run's length after bias_en, a "
              f"lower bound")
    for name in ("cold_start_us", "cold_locked", "cold_band", "cold_cal_fail", "cold_cost_s_per_us"):
        print(f"{name} = {cold[name]:.5g}")
    print(f"# settled: over the run's last {COLD_SETTLED * 1e6:g} us"
          + (f", which ends {cold['cold_after_lock_us']:.3g} us after lock" if cold["cold_locked"] else ""))
    print_figures((("cold_vctrl_v", cold["cold_vctrl_v"]),
                   ("cold_vctrl_drift_mv", cold["cold_vctrl_drift_mv"]),
                   ("cold_sim_us", cold["cold_sim_us"]),
                   ("cold_time_points", cold["cold_time_points"]),
                   ("cold_newton_iterations", cold["cold_newton_iterations"]),
                   ("cold_cpu_s", cold["cold_cpu_s"]), ("cold_wall_s", cold["cold_wall_s"])))
    if cold["cold_locked"]:
        print(f"# the reference-to-feedback edge offset (fb - ref at the model PFD's edges) within "
              f"{SETTLE_BAND * 1e12:g} ps of its mean over the run's last {COLD_SETTLED * 1e6:g} us "
              "for the rest of the run, from bias_en's rise (model)")
        print_figures((("cold_settle_10ps_us", cold["cold_settle_10ps_us"]),
                       ("cold_settle_after_lock_us", cold["cold_settle_after_lock_us"]),
                       ("cold_offset_final_ps", cold["cold_offset_final_ps"])))
    else:
        print("# no lock: the offset's settling is not measured (cold_settle_10ps_us not printed)")
    # the band the logic ends on against the nearest band (the bench's own table at park)
    f_park = band_park_frequencies(m)
    nearest = search.nearest(f_park)
    band = cold["cold_band"]
    print(f"# bands at the park voltage {m['park_v']:.4g} V on the table's quadratics: the one the "
          f"logic ends on and the nearest 2.40 GHz")
    print_figures((("band_nearest", nearest),
                   ("cold_band_err_pct", (f_park[band] / search.F_TARGET - 1) * 100),
                   ("band_nearest_err_pct", (f_park[nearest] / search.F_TARGET - 1) * 100),
                   ("cold_band_agrees", int(band == nearest))))
    # the cold start's lock point must lie on a band the table measured at every point (the
    # reduced table's other bands are stand-ins through their park points)
    full = full_bands(m)
    if cold["cold_locked"] and band not in full:
        raise ModelBenchError(f"the cold start ended on band {band}, which the reduced table did not "
                              f"measure at every vctrl point (bands {full})")
    # row 3 at the operating point that the cold start reaches
    lock_fc, lock_f3db, lock_pm = loop_figures(m)
    if not cold["cold_locked"]:
        band, v_op = int(m["band_lock"]), float(m["v_lock_v"])
        print("# the cold start did not lock: row 3 at blockparams' lock point")
        op = m
    else:
        v_op = cold["cold_vctrl_v"]
        if band == m["band_lock"] and abs(v_op - m["v_lock_v"]) <= OP_SAME_V:
            print(f"# the cold start settles at blockparams' lock point (band {band}, "
                  f"{(v_op - m['v_lock_v']) * 1e3:+.3g} mV, within {OP_SAME_V * 1e3:g} mV): "
                  "its figures stand")
            op = m
        else:
            print(f"# the cold start settles on band {band} at {v_op:.4g} V, not at blockparams' "
                  f"lock point (band {m['band_lock']}, {m['v_lock_v']:.4g} V): kvco (run_vco_lock) "
                  "and Icp (run_pump) measured there")
            op = operating_point(folder / "op", m, band, v_op)
    fc, f3db, pm = loop_figures(op)
    print("# loop equations with the figures at that operating point and the tuning line (model)")
    print_figures((("op_band", band), ("op_vctrl_v", v_op), ("op_same_as_lock_point", int(op is m)),
                   ("op_kvco_mhz_per_v", op["kvco_hz_per_v"] / 1e6),
                   ("op_icp_gain_ua", op["icp_gain_a"] * 1e6), ("op_c2_pf", op["c2_f"] * 1e12)))
    print(f"fc_mhz = {fc / 1e6:.5g}")
    print(f"bandwidth_mhz = {f3db / 1e6:.5g}")
    print(f"phase_margin_deg = {pm:.4g}")
    print(f"bandwidth_lock_point_mhz = {lock_f3db / 1e6:.5g}")
    print(f"phase_margin_lock_point_deg = {lock_pm:.4g}")
    print("# the same without the tuning line's resistor (athalf/loopmodel.py's third order)")
    third = (op["icp_gain_a"], op["kvco_hz_per_v"], N_DIV, op["r_ohm"], op["c1_f"], op["c2_f"])
    print(f"bandwidth_3rd_order_mhz = {loopmodel.bandwidth_3db(*third) / 1e6:.5g}")
    print(f"phase_margin_3rd_order_deg = {loopmodel.phase_margin(*third):.4g}")
    # the band's vctrl ends that a lock can need (section 6: signoff runs only the benches
    # that its rows name, so the ends bench alone never ran in CI)
    print_band_ends(folder, m, band)
    print(f"wall_s = {time.monotonic() - started:.1f}")
    if "--plot" in argv:
        plot(waves_, corner.name, cold, ROOT / "doc" / "cold_start.png", label)
        print(f"# plot label: {label}")
        print("plot_written = 1")
    if not step["step_misfit_pct"] <= MISFIT_MAX:
        print(f"Error: the model's step misses loopmodel's prediction by {step['step_misfit_pct']:.3g} % "
              f"of the step, over {MISFIT_MAX:g} %")
        return 1
    return 0
