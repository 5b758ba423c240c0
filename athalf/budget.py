"""Bench `budget`: the random-jitter budget of the locked loop, an ESTIMATE.

`python3 -m athalf.bench budget` (signoff runs it once a corner; the
specification's row 4 judges jitter_rms_ps at typical only) and
`python3 -m athalf.bench budget --plot` (the same run, then doc/phase_noise.png).

ngspice has no periodic noise analysis and its devices are silent in
transient (the specification, section "Locked limits"): every figure here is
an estimate built from simulated sensitivities (transistors, schematic) and
the devices' noise from .noise at bias points, combined by the linear
equations below. None of it is the jitter of a transient run.

What the bench simulates (one ngspice run at a time, in the run folder), all
at the corner of $SIGNOFF_HEADER with the cells of $SIGNOFF_NETLIST:
 1-2. the loop's inputs: athalf.blockparams.measure (parts vco, filter, pump, its
    reduced oscillator table, table="lock": the codes that the logic's search counts at
    the park voltage, and the band that it ends on at every vctrl point; run here,
    one ngspice run at a time): the lock band and vctrl, Kvco, Icp
    (mean current = Icp x phase error / 2 pi), R, C1, C2 (all the capacitance
    on vctrl) and the PFD's reset pulse, whose width is the share of the cycle
    that the pump's switches conduct at lock. Without that module: the lock
    point from benches/vco.sp through athalf.vcobench (16 band codes at 0.85 V,
    then the band nearest 2.40 GHz at 0.80, 0.85 and 0.90 V) and
    benches/budget_pfd.sp (the PFD driving the pump, real bias, fb at offsets
    0, -10 and +10 ps: Icp and the up and dn pulse widths);
 3. benches/budget_cpnoise.sp: the pump's noise current into a held vctrl with
    up on, dn on and idle, with the real bias and with a noiseless sink of the
    same current; the filter's (blocks/lf.spice) noise current into the held
    vctrl (its resistor's thermal noise) and its admittance (R, C1, C2), and
    the idle pump's output capacitance; one .noise of the seven held outputs'
    sum, each state's devices added up (`state_spectra`); the bias block's
    current for the noiseless sinks from benches/budget_cpbias.sp;
 4. benches/budget_isf.sp: three identical copies of the oscillator
    (benches/budget_osc.sp: bias, vco, bank, coil, the divider's and the
    corrector's input stages, vctrl on the loop filter) in one transient, one
    unkicked, one kicked N_KICKS times on outp, one on its tail node, each kick
    a charge KICK_Q at a different phase of the cycle, SPACING cycles apart; the
    impulse sensitivity (rad per coulomb against phase) from the zero crossings
    (`fine_crossings`) against the unkicked copy; each copy's vctrl and filter
    node give the charge that a kick pushes into vctrl (its phase is taken out
    of the step and kept as its own path); a lasting frequency step (the change
    of slope of the crossing offsets) is kept as well; the unkicked copy gives
    f0, the amplitude, the tank's levels through one cycle and the slew rates of
    the corrector's nodes;
 5. benches/budget_dcc.sp, budget_dcc_cmp.sp, budget_dcc_drv.sp: the
    corrector's pair, comparator and driver each held at its crossing, one
    deck each: their input-referred noise;
 6. benches/budget_tank.sp: the oscillator with outp, outn, tail and vctrl
    held at M_PHASES points of its cycle: each device's noise current into
    each held node (.noise, flicker and thermal), and the varactors'
    capacitance on vctrl.

How the figures are made (each step is a function below with its test in
tests/test_budget.py):
 - Reference-side sources, noise currents into vctrl (pump, the bias block's
   share of the pump, the filter's resistor): output phase PSD
   S_i (2 pi / Icp)^2 |N L / (1 + L)|^2, with L the open loop of
   athalf/loopmodel.py at the measured Icp, Kvco, R, C1, C2 (C2 the whole
   capacitance on vctrl: filter, varactors, pump). The pump's noise is gated
   by its switches: a rectangular window of duty d (overlap x f_ref) gives
   d^2 [S(f) + sum_k sinc^2(k d) (S(k f_ref - f) + S(k f_ref + f))], which is
   d S for white noise and d^2 S for noise slower than f_ref (`gated_psd`).
 - Oscillator sources (Hajimiri-Lee, with the cyclostationary noise of the
   devices): each device's noise current at phase x, sqrt(S(x, f)), times the
   sensitivity of the node pair it flows between (g_a - g_b for a device
   between two held nodes); a kick's response has three paths, each fitted
   against phase: its direct phase step g (rad/C), a lasting frequency step
   fm (rad/s/C) and the charge it pushes into vctrl kappa (C/C, the part of
   the response that the loop filter makes; the loop sees it as a current
   into vctrl, like the pump's). The mean over the cycle at the offset
   (flicker upconversion, Gamma_dc) and the Fourier amplitudes at n f0
   (n = 1..HARMONICS, the thermal noise folded down, Gamma_rms) go through
   each path's transfer, 1/(j w), 1/(j w)^2 and 2 pi N L / Icp, all divided
   by (1 + L) in the loop; a device's paths add coherently (`combine`).
   outn's sensitivity is outp's shifted by half a cycle.
 - Corrector (pair, comparator, driver): input-referred noise divided by the
   slew rate of that input at the crossing that makes clk_out's rising edge,
   folded from the harmonics of f0 up to the edge's own bandwidth; added to
   the output unshaped by the loop.
 - Jitter: sqrt(integral of S_phi from 10 kHz to 100 MHz) / (2 pi f0); phase
   noise L(f) = 10 log10(S_phi / 2) dBc/Hz (single sideband).

Not modelled (printed as '#' lines with the figures): the reference's own
noise; the supply's noise and ripple; the PFD's and the divider's timing
noise; the corrector's detector (its errp/errn noise, inside the duty loop);
the reference spur and any other deterministic jitter; mismatch; the
oscillator's tuning-line resistor XRT (blocks/vco.spice): its thermal noise on
the varactors' node (by hand, 4kT x 2.5 kohm = 6.4 nV/sqrt(Hz) times Kvco,
high-passed by the loop: under 50 fs rms, not simulated) and its pole in the
loop's shaping (athalf/loopmodel.py has no tuning line).

Cost (`signoff sim signoff/athalf.toml budget --corner tt`, the machine shared with other
runs; phases timed from the run folder's files). With 32 kicks: 41:47 wall, 2415 s of
user CPU; the loop's inputs (athalf.blockparams.measure) 8.8 minutes, the pump's noise
0.8, the kicked transient 30.8 (three oscillators for 225 ns at 200 steps a cycle: 74 %
of the bench), the held-node noise runs 0.4 and the corrector's noise 0.8. The kicked
transient is now N_KICKS = 16 kicks long (phases k/16, each 16 cycles from the next), half
the length. Its figures from the 32-kick run's own data (its logs and files read again,
no new simulation), keeping the even or the odd kicks (the phases of a 16-kick run, and
the same shifted by 1/32 of a cycle): jitter_rms_ps 0.5021 and 0.5198 against 0.5112 with
all 32; that spread (1.7 % either way, mostly the tail's slow sensitivity through the
bias block's share) is what a 16-phase fit costs. The 16-kick run itself (the same
command): 26:48 wall, 1569 s of user CPU, the kicked transient 16.4 minutes;
jitter_rms_ps 0.5154 (+0.8 %), the oscillator's share 21.78 -> 22.08 %, gamma_rms_outp
0.4418 -> 0.4390, gamma_rms_tail 0.2062 -> 0.2111, pn_1m_dbc_hz -108.96 -> -108.69; the
corrector's terms moved most (jitter_corrector_fs 43.7 -> 49.4: the pair's and the
comparator's harmonics counted 2 and 3 -> 3 and 4, their slews 1 to 2 % up, the unkicked
copy's tank common mode 1.0205 -> 1.0167 V, read from a run half as long).

Cheaper decks, against the clean-clone CI run at 958135c (24:56 wall from its run folder's
files: the loop's inputs 316 s, the pump's noise 43, the kicked transient 1031, the
held-node noise 29, the corrector's noise 73; jitter_rms_ps 0.5154). CPU seconds are
ngspice's user time on this machine, one run at a time, the same deck before and after:
 - the kicked transient at STEPS_PER_CYCLE = 100 (200 before) with the KLU solver: 952 ->
   437 s (its 200-step deck, rerun here, wrote isf.dat byte for byte as the CI run's). KLU
   alone on the deck's first 3 ns: 23.2 -> 19.9 s of analysis. The figures it moved (the
   held-node and corrector runs redone on its levels): jitter_rms_ps 0.5154 -> 0.5166
   (+0.23 %); shares pump 15.68 -> 15.62, bias 56.20 -> 55.95, filter 5.12 -> 5.10,
   oscillator 22.08 -> 22.41, corrector 0.92 -> 0.92 %; gamma_rms_outp 0.4390 -> 0.4402,
   gamma_rms_tail 0.2111 -> 0.2121, f0_ghz 2.41902 -> 2.41844. At 75 steps a cycle (306 s)
   jitter_rms_ps was 0.5113 (-0.80 %), shares within 0.3 points: not taken, as it moved the
   other way from 100 steps and left little of a 1 % margin.
 - the corrector's thresholds by three DC sweeps (CMP_STEPS, DRV_STEPS: 307 points)
   in place of two (4 then 0.1 mV, 10 then 0.1 mV: 804 points): 65 -> 26 s; every figure
   as before (dcc_cmp_threshold_mv 25.221, dcc_drv_threshold_v 0.8659).
 - the whole bench (`signoff sim signoff/athalf.toml budget --corner tt`, /usr/bin/time,
   the machine shared with other runs): 12:30 wall, 740 s of user CPU; phases 283, 47,
   362, 25 and 22 s of wall time (the '# phase:' lines); the figures above.
Not taken: a shorter kick spacing (not run: the CI run's data read again with the fit
windows of a 12- or 14-cycle spacing, each line fitted over the same cycles after its
kick as such a run would, then carried to the next kick: jitter_rms_ps -5.4 and -2.7 %;
the figure depends on the fit's window, not only on the kicks); the pump's noise sweeps at
5 points a decade (run: 38 -> 37 s, no saving: each .noise's operating point, about 3.5 s
with gmin stepping, is its cost, not its 77 points); the held-node sweeps at 5 points a
decade (not run, its saving not measured: the CI data read again gave jitter_rms_ps
-0.4 %).

Cheaper again, against main at 3ecea1d on this machine (the schematic at tt; each deck run
through the bench's own functions with the loop's inputs of one athalf.blockparams run,
ngspice's `rusage` added: counts, then analysis seconds and the run's CPU seconds; the
machine shared with other runs, so the same deck's CPU moved by up to 15 % between runs,
the counts not at all):
 - the pump's noise: one .noise of the sum of the seven held outputs (the ammeters'
   voltages in series), each state's devices' totals added up, in place of seven .noise
   runs; the print-only second operating point dropped; the bias block's current for the
   noiseless sinks from a deck of that bias block and its pump alone
   (benches/budget_cpbias.sp): 10 -> 2 operating points of the whole deck (each needs
   gmin stepping, about 600 Newton iterations), and one of the small deck; 6130 -> 1226 +
   503 iterations, 15.5 -> 5.1 + 0.1 s of analysis, 17.5 -> 7.3 + 0.6 s of CPU. Each
   state's density as before to 4e-11 (the old files' 10 digits), the noiseless sinks'
   to 1.1e-6 (their current printed to 10 digits, from another solve).
 - the held-node noise: each .noise's whole plot written to a binary rawfile (`write`,
   about 1.5 MB a run) in place of wrdata of its 192 device vectors by name, which cost
   ngspice about 6 s of CPU in look-ups of the names alone; the names' run dropped (the
   names come from the rawfile): 15.7 -> 7.5 s of CPU on the same levels (5024
   iterations both, every density the same to 5e-11).
 - the corrector's noise: its three set-ups in three decks, so that each DC sweep of a
   threshold solves its own stage alone (a point took about 73 Newton iterations of the
   whole deck, about 47 ms; the comparator alone about 31 of a deck under half the size,
   the driver about 10 of one a seventeenth): 22703 -> 6994 iterations, 14.9 -> 1.3 s of
   analysis, 15.7 -> 2.6 s of CPU; dcc_cmp_threshold_mv 25.221 -> 25.224 (its crossing
   found by a run that converged by another path), dcc_drv_threshold_v 0.8659 as before.
 - the kicked transient: the kicks SPACING = 10 cycles apart (16 before), the settled
   lines fitted over cycles 7 to 10 after each kick (7 to 16 before), the crossings by
   the cubic through four samples (`fine_crossings`; linear before), and only the written
   vectors kept (`save`): 28893 -> 19293 time points, 90122 -> 60109 Newton iterations,
   218 -> 142 s of analysis (162 s in a second run of the same deck on a busier machine).
   Read from the 16-cycle run at 3ecea1d (its isf.dat, cubic crossings): after a kick
   the crossing offset (vctrl's phase taken out) comes within 0 to 7 fs of its settled
   line at cycle 7 (6 to 130 fs at cycle 2, about 0.6 of it left each cycle; the steps
   are up to 870 fs); the charge pushed into vctrl is slower: 0 to 27 aC from its line
   at cycle 7, against 0.4 to 206 aC a kick. The lines' residuals were 0.5 to 7 fs rms
   with linear interpolation, 0.2 to 1.8 fs with the cubic; a line over 3 cycles turns
   that noise into slopes: a real 12-cycle run read with linear crossings gave
   jitter_rms_ps 0.6366 (+23 %), with the cubic 0.5198 (+0.6 %); the 16-cycle run read
   with the cubic 0.5134 (-0.6 %) (these and the runs under Not taken read with the
   held-node and corrector results of the 16-cycle run, those phases not redone). The
   figures that the 10-cycle run moved (this deck, the held-node and corrector runs
   redone on its levels, against the 16-cycle run at 3ecea1d): jitter_rms_ps 0.5166 ->
   0.5126 (-0.77 %);
   shares pump 15.62 -> 15.86, bias 55.95 -> 55.75, filter 5.10 -> 5.18, oscillator
   22.41 -> 22.28, corrector 0.92 -> 0.93 %; gamma_rms_outp 0.4402 -> 0.4363,
   gamma_rms_tail 0.2121 -> 0.2087; the small means and the vctrl path moved more, as
   the charge's slow settling above says they would with a shorter window: gamma_dc_outp
   0.03914 -> 0.03615, gamma_dc_tail 0.16603 -> 0.16012, kappa_dc_outp -184 -> +634 ppm
   (kappa_rms_outp 4393 -> 4784), kappa_dc_tail -2139 -> -1800 ppm (kappa_rms_tail 2429
   -> 2274), vctrl_path_change_pct -36.7 -> -35.3, jitter_without_vctrl_path_ps 0.5962
   -> 0.5862; isf_fit_resid_outp_pct 2.51 -> 2.21, _tail 8.62 -> 9.77.
Not taken: 50 steps a cycle (run, 16 kicks 16 cycles apart: 15122 time points, 137 s;
kappa_dc_outp -184 -> -373 ppm, kappa_rms_tail +7 %, jitter_rms_ps 0.5134 -> 0.4989, both
read with the cubic crossings: the charge pushed into vctrl needs the step); the
start-up shortened to T_SETTLE = 8 ns with the 10-cycle spacing (run: 18333 points;
jitter_rms_ps +1.2 %, the kicks fall at another point of the oscillator's slow settling,
whose period still moves from 413.4 to 415.9 ps over the first 50 ns); closer spacings
than 10: 8 cycles (run: 16093 time points, 50069 iterations), whose lines must start at
cycle 5 to hold the four crossings a fit needs, gave jitter_rms_ps
0.7329 (+42 %), kappa_dc_outp +5312 ppm: the charge into vctrl unsettled; 9 cycles not
run (from cycle 7 a line holds three or four crossings; from cycle 6 the charge is
further from settled); reading the 16-cycle data again with shorter windows does not
stand for a real run (12 cycles: -5.7 % read that way, +0.6 % run).
The whole bench with these decks (`signoff sim signoff/athalf.toml budget --corner tt` at
0d07bef, /usr/bin/time, the machine shared): 3:55 wall, 230 s of user CPU; the '# phase:'
lines 71 s (the loop's inputs, athalf.blockparams, not changed here), 7, 137, 7 and 2 s of
ngspice CPU, 224 s in all, against 70, 26, 209, 15 and 17 s (337 s) for the same command
at 3ecea1d the same day; every printed figure as in the 10-cycle run above.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

from . import corners, loopmodel, ngspice, pumpbench, vcobench, waves

F_REF = 200e6
N_DIV = 12
F_TARGET = F_REF * N_DIV
BAND = (1e4, 1e8)                 # the specification's integration band, Hz
ROW_PS, STRETCH_PS = 1.5, 1.2     # the specification's rows (judged by signoff; named here)

# lock point search (athalf.vcobench's deck)
V_SEARCH = 0.85
V_KVCO = (0.80, 0.85, 0.90)

# the PFD run
EDGE = 50e-12
LEAD, SETTLE, MEASURE = 3, 2, 4
OFFSETS = (0.0, -10e-12, 10e-12)

# the kicked transient
N_KICKS = 16                      # 32 before: see the module's docstring, Cost
SPACING = 10                      # cycles from one kick to the next (16 before: the docstring, Cost)
SKIP = 7                          # cycles after a kick before the fit of the settled offsets
KICK_Q = 30e-15                   # C: about 2 % of the tank's q_max
KICK_W = 10e-12                   # s: the kick's width (T/40)
T_SETTLE = 12e-9                  # s: start-up before the first kick
# 200 before, and the sparse solver (benches/budget_isf.sp now asks for KLU): see the
# module's docstring, Cost
STEPS_PER_CYCLE = 100
HARMONICS_FIT = 5                 # Fourier terms of the fitted sensitivity

# the held-node noise runs
M_PHASES = 16
HARMONICS = 7                     # n f0 terms of the thermal noise folding (M/2 - 1)
NOISE_SWEEP = "dec 10 1k 20g"
NODES = ("p", "n", "t")           # outp, outn, tail
TWO_NODE = 0.25                   # a second held node with this share of a device's noise: the device is between them

SOURCES = ("pump", "bias", "filter", "oscillator", "corrector")

# the corrector's thresholds (benches/budget_dcc.sp): DC sweeps of finer steps, each over
# +-THRESHOLD_WINDOW of its step before around the crossing that the sweep before found
# (the whole range first); the last step is the 0.1 mV of the two-sweep search before
CMP_STEPS = (20e-3, 1e-3, 0.1e-3)    # V: the comparator's differential input, over +-0.4 V
DRV_STEPS = (50e-3, 2.5e-3, 0.1e-3)  # V: the driver's input, over 0 to vdd
THRESHOLD_WINDOW = 1.5


class BudgetError(RuntimeError):
    pass


# ---------------------------------------------------------------- spectra

def _spectrum(f, s, name="spectrum"):
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or f.size < 2:
        raise BudgetError(f"{name}: frequency and density must be 1-d arrays of one length (two or more)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise BudgetError(f"{name} holds a NaN or an infinity")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BudgetError(f"{name}: frequencies must be positive and rise strictly")
    if np.any(s < 0):
        raise BudgetError(f"{name} has a negative density")
    return f, s


def loglog(f, s, at):
    """S at the frequencies AT, interpolated on log-log axes (flat beyond the ends).
    A zero density interpolates as a tiny one (1e-300)."""
    f, s = _spectrum(f, s)
    at = np.asarray(at, dtype=float)
    if np.any(at <= 0) or not np.all(np.isfinite(at)):
        raise BudgetError("frequencies to read must be positive")
    return np.exp(np.interp(np.log(at), np.log(f), np.log(np.maximum(s, 1e-300))))


def grid(f_lo=BAND[0], f_hi=BAND[1], points=801):
    return np.logspace(math.log10(f_lo), math.log10(f_hi), points)


def integrate(f, s, f_lo=BAND[0], f_hi=BAND[1]):
    """The integral of the density S(f) from f_lo to f_hi (S interpolated on log-log
    axes, so a power law is integrated exactly up to the quadrature of a fine grid)."""
    f, s = _spectrum(f, s)
    if not (0 < f_lo < f_hi):
        raise BudgetError("the band must have 0 < f_lo < f_hi")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9):
        raise BudgetError(f"the band {f_lo:g} to {f_hi:g} Hz lies outside the spectrum "
                          f"({f[0]:g} to {f[-1]:g} Hz)")
    x = np.linspace(math.log(f_lo), math.log(f_hi), 4001)
    fine = np.exp(x)
    values = loglog(f, s, fine)
    return float(np.trapezoid(values * fine, x))


def jitter_rms(f, s_phi, f0=F_TARGET, f_lo=BAND[0], f_hi=BAND[1]):
    """rms jitter (s) of single-sided phase noise S_phi (rad^2/Hz) over the band."""
    if not (math.isfinite(f0) and f0 > 0):
        raise BudgetError("f0 must be positive")
    return math.sqrt(integrate(f, s_phi, f_lo, f_hi)) / (2 * math.pi * f0)


def ssb_dbc(s_phi):
    """Single-sideband phase noise L (dBc/Hz) of single-sided S_phi (rad^2/Hz): L = S_phi / 2."""
    s_phi = np.asarray(s_phi, dtype=float)
    if np.any(s_phi <= 0) or not np.all(np.isfinite(s_phi)):
        raise BudgetError("phase noise must be positive and finite to be given in dBc/Hz")
    return 10 * np.log10(s_phi / 2)


def s_phi_from_dbc(l_dbc):
    return 2 * 10 ** (np.asarray(l_dbc, dtype=float) / 10)


def shares(parts):
    """Each part's share (%) of the sum of the parts (mean-square quantities, rad^2)."""
    if not parts:
        raise BudgetError("no parts to share")
    for name, value in parts.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise BudgetError(f"part {name} is not a finite non-negative number: {value!r}")
    total = sum(parts.values())
    if total <= 0:
        raise BudgetError("the parts sum to zero")
    return {name: 100 * value / total for name, value in parts.items()}


# ---------------------------------------------------------------- the pump's gating

def gated_psd(f, f_s, s_s, duty, f_ref=F_REF, terms=None):
    """The low-frequency density of a stationary noise (f_s, s_s) passed only during a
    rectangular window of duty DUTY each reference period:
    d^2 [S(f) + sum_{k>=1} sinc^2(k d) (S(k f_ref - f) + S(k f_ref + f))].
    White noise gives d S; noise slower than f_ref gives d^2 S."""
    if not (0 < duty <= 1):
        raise BudgetError(f"the duty must lie in (0, 1], not {duty!r}")
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(f >= f_ref):
        raise BudgetError("the gated density is read between 0 and f_ref only")
    terms = terms or int(math.ceil(40 / duty))
    k = np.arange(1, terms + 1)
    weight = np.sinc(k * duty) ** 2
    out = loglog(f_s, s_s, f)
    for kk, w in zip(k, weight):
        out = out + w * (loglog(f_s, s_s, kk * f_ref - f) + loglog(f_s, s_s, kk * f_ref + f))
    return duty ** 2 * out


# ---------------------------------------------------------------- the loop's transfers

def transfers(f, icp, kvco, r, c1, c2, n=N_DIV):
    """|N L/(1+L)|^2 (reference phase to output) and |1/(1+L)|^2 (oscillator) at f."""
    big_l = loopmodel.open_loop(f, icp, kvco, n, r, c1, c2)
    return np.abs(n * big_l / (1 + big_l)) ** 2, np.abs(1 / (1 + big_l)) ** 2


def reference_current_to_phase(s_i, icp, h_ref2):
    """Output phase PSD of a noise current S_i (A^2/Hz) into vctrl: S_i (2 pi/Icp)^2 |N L/(1+L)|^2."""
    if not (math.isfinite(icp) and icp > 0):
        raise BudgetError("Icp must be positive")
    return np.asarray(s_i, dtype=float) * (2 * math.pi / icp) ** 2 * h_ref2


# ---------------------------------------------------------------- impulse sensitivity

def fine_crossings(t, v, level, edge="rise"):
    """Times where V crosses LEVEL (edge 'rise', 'fall' or 'both'), each the root of the
    cubic through the four samples around its crossing (the two on either side; at an
    end of the record, the four nearest) in the step that brackets it; linear
    interpolation (athalf.waves.crossings, which finds the steps here) errs by a few fs on
    the tank at 100 steps a cycle, errors that the kicked and unkicked copies do not share
    (module docstring, Cost)."""
    if edge not in ("rise", "fall", "both"):
        raise BudgetError(f"edge must be rise, fall or both, not {edge!r}")
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise BudgetError("crossings need matching time and value arrays of four or more samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise BudgetError("crossings need finite samples at strictly rising times")
    linear = waves.crossings(t, v, 0.0, edge)               # the first estimates
    if linear.size == 0:
        return np.zeros(0)
    k = np.clip(np.searchsorted(t, linear, side="left") - 1, 0, t.size - 2)
    h = t[k + 1] - t[k]
    first = np.clip(k - 1, 0, t.size - 4)
    idx = first[:, None] + np.arange(4)[None, :]
    u = (t[idx] - t[k][:, None]) / h[:, None]               # time in steps from t[k]
    vv = v[idx]
    # the cubic through the four samples: a Vandermonde solve, one for each crossing
    a = np.stack([np.ones_like(u), u, u ** 2, u ** 3], axis=2)
    c = np.linalg.solve(a, vv[:, :, None])[:, :, 0]
    # the cubic takes the samples' values at both ends of the step, which straddle zero:
    # bisection keeps a root inside the step (60 halvings: below 1e-18 of the step)
    cubic = lambda x: c[:, 0] + x * (c[:, 1] + x * (c[:, 2] + x * c[:, 3]))
    lo, hi = np.zeros_like(h), np.ones_like(h)
    sign_lo = np.sign(cubic(lo))
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        same = np.sign(cubic(mid)) == sign_lo
        lo, hi = np.where(same, mid, lo), np.where(same, hi, mid)
    return t[k] + 0.5 * (lo + hi) * h


def pair_crossings(t_ref, t_kick, period):
    """For each crossing of the reference, the kicked copy's nearest crossing; pairs
    farther apart than a quarter period are dropped. Returns (t_ref, t_kick - t_ref)."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_kick = np.asarray(t_kick, dtype=float)
    if t_ref.size < 2 or t_kick.size < 2:
        raise BudgetError("too few crossings to pair")
    k = np.clip(np.searchsorted(t_kick, t_ref), 1, t_kick.size - 1)
    before, after = t_kick[k - 1], t_kick[k]
    near = np.where(abs(before - t_ref) <= abs(after - t_ref), before, after)
    d = near - t_ref
    keep = abs(d) < period / 4
    if np.count_nonzero(keep) < 0.9 * t_ref.size:
        raise BudgetError("the kicked copy's crossings do not follow the reference's")
    return t_ref[keep], d[keep]


def kick_responses(t_cross, offset, kicks, period, skip=SKIP):
    """Phase step (s of crossing offset) and slope step that each kick leaves.

    T_CROSS, OFFSET: the reference's crossing times and the kicked copy's offset from
    them (pair_crossings). Between kicks, the offsets from SKIP periods after a kick up
    to the next kick are fitted by a line; each kick's step is the after-line minus the
    before-line, both read at the kick's time; its slope step is their slopes' difference.
    The first kick's before-line is fitted from SKIP periods after the window's start.
    """
    t_cross = np.asarray(t_cross, dtype=float)
    offset = np.asarray(offset, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if t_cross.shape != offset.shape or t_cross.size < 4:
        raise BudgetError("crossing times and offsets must match")
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise BudgetError("kick times must rise")
    bounds = np.concatenate([[t_cross[0] - period], kicks, [t_cross[-1] + period]])
    lines = []
    for a, b in zip(bounds[:-1], bounds[1:]):
        start = a + skip * period if a >= t_cross[0] else t_cross[0]
        m = (t_cross > start) & (t_cross < b - period / 4)
        if np.count_nonzero(m) < 4:
            raise BudgetError(f"fewer than four settled crossings between {a:g} and {b:g} s")
        slope, icept = np.polyfit(t_cross[m] - b, offset[m], 1)
        lines.append((slope, icept, b))
    steps, slopes = [], []
    for k, t_k in enumerate(kicks):
        s0, i0, b0 = lines[k]
        s1, i1, b1 = lines[k + 1]
        steps.append((i1 + s1 * (t_k - b1)) - (i0 + s0 * (t_k - b0)))
        slopes.append(s1 - s0)
    return np.array(steps), np.array(slopes)


def kick_phases(t_rise, kicks):
    """Phase (rad, 0..2 pi) of each kick after the reference's last rising crossing."""
    t_rise = np.asarray(t_rise, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    k = np.searchsorted(t_rise, kicks) - 1
    if np.any(k < 0) or np.any(k + 1 >= t_rise.size):
        raise BudgetError("a kick lies outside the reference's rising crossings")
    return 2 * math.pi * (kicks - t_rise[k]) / (t_rise[k + 1] - t_rise[k])


def sensitivity(steps, slopes, charge, f0):
    """rad per coulomb (phase step) and rad/s per coulomb (frequency step) of each kick.
    A kick that makes the crossings come earlier (negative offset step) advances the phase."""
    if not (math.isfinite(charge) and charge != 0):
        raise BudgetError("the kick charge must be non-zero")
    w0 = 2 * math.pi * f0
    return -w0 * np.asarray(steps) / charge, -w0 * np.asarray(slopes) / charge


def fourier_fit(x, y, harmonics=HARMONICS_FIT):
    """Least-squares a0 + sum_n (a_n cos n x + b_n sin n x): returns a0, a, b."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise BudgetError("phases and values must match")
    if x.size < 2 * harmonics + 2:
        raise BudgetError(f"{x.size} points are too few for {harmonics} harmonics")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BudgetError("a phase or a sensitivity is not finite")
    cols = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(n * x), np.sin(n * x)]
    coef, *_ = np.linalg.lstsq(np.stack(cols, axis=1), y, rcond=None)
    return coef[0], coef[1::2], coef[2::2]


def fourier_eval(fit, x):
    a0, a, b = fit
    x = np.asarray(x, dtype=float)
    out = np.full_like(x, a0)
    for n, (an, bn) in enumerate(zip(a, b), start=1):
        out = out + an * np.cos(n * x) + bn * np.sin(n * x)
    return out


def isf_figures(fit, q_max):
    """Gamma_dc and Gamma_rms of a fitted sensitivity (rad/C) scaled by q_max."""
    a0, a, b = fit
    return a0 * q_max, math.sqrt(a0 ** 2 + float(np.sum(a ** 2 + b ** 2)) / 2) * q_max


# ---------------------------------------------------------------- oscillator noise

def device_nodes(power, share=TWO_NODE):
    """The held node(s) a device's noise flows into: POWER maps node -> its noise power
    there (any common measure). The largest is the first; a second with SHARE of it or
    more makes the device one between those two nodes (its current leaves one, enters
    the other)."""
    if not power:
        raise BudgetError("a device with no held node")
    order = sorted(power, key=lambda k: -power[k])
    top = power[order[0]]
    if not (math.isfinite(top) and top >= 0):
        raise BudgetError("a device's noise power is not finite")
    if len(order) > 1 and top > 0 and power[order[1]] >= share * top:
        return order[0], order[1]
    return (order[0],)


def cyclo_terms(sens, low, high):
    """The terms of a cyclostationary noise current through a sensitivity SENS (M uniform
    phases 2 pi k / M of the cycle): LOW [M, F] and HIGH [M, H] are the current's rms
    density (A/rtHz) at each phase, at the offsets and at n f0 (n = 1..H). Returns the
    mean over the cycle at each offset (the slow noise's term) and the complex Fourier
    amplitudes at n f0 (the noise near each harmonic, folded down)."""
    sens = np.asarray(sens, dtype=float)
    m = sens.size
    if low.shape[0] != m or high.shape[0] != m:
        raise BudgetError("the device's density and the sensitivity have different phases")
    if m < 2 * high.shape[1] + 1:
        raise BudgetError(f"{m} phases are too few for {high.shape[1]} harmonics")
    x = 2 * math.pi * np.arange(m) / m
    n = np.arange(1, high.shape[1] + 1)
    dc = np.mean(sens[:, None] * low, axis=0)
    cn = 2 / m * np.sum(sens[:, None] * high * np.exp(-1j * x[:, None] * n[None, :]), axis=0)
    return dc, cn


def combine(paths):
    """Density of the sum of the paths [(dc, cn, H)], H the path's complex transfer at the
    offsets: |sum dc H|^2 + sum_n |sum c_n H|^2 / 2 (the paths of one device add coherently)."""
    dc = sum(d * h for d, _, h in paths)
    total = np.abs(dc) ** 2
    for k in range(paths[0][1].size):
        total = total + np.abs(sum(c[k] * h for _, c, h in paths)) ** 2 / 2
    return total


def oscillator_psd(f_off, f0, g, fm, psd_at, harmonics=HARMONICS):
    """Output phase PSD (rad^2/Hz, free-running, no vctrl path) of one cyclostationary
    noise current: G, FM phase and frequency sensitivity (rad/C, rad/s/C) at the M
    uniform phases of the cycle; PSD_AT(freqs) -> [M, len(freqs)] its density (A^2/Hz).
    S_phi(f) = [|G0 + F0/(j w)|^2 + sum_n |c_n + d_n/(j w)|^2 / 2] / w^2."""
    g = np.asarray(g, dtype=float)
    fm = np.asarray(fm, dtype=float)
    if fm.shape != g.shape:
        raise BudgetError("the phase and frequency sensitivities have different phases")
    f_off = np.asarray(f_off, dtype=float)
    low = np.sqrt(psd_at(f_off))
    if low.shape != (g.size, f_off.size):
        raise BudgetError("the device's density has the wrong shape")
    high = np.sqrt(psd_at(f0 * np.arange(1, harmonics + 1)))
    jw = 2j * math.pi * f_off
    return combine([(*cyclo_terms(g, low, high), 1 / jw), (*cyclo_terms(fm, low, high), 1 / jw ** 2)])


# ---------------------------------------------------------------- the corrector

def edge_timing_psd(f, f_s, s_in, slew, f0, swing):
    """Timing-noise density (s^2/Hz) at offsets F of a crossing of slew rate SLEW (V/s)
    disturbed by an input-referred noise (f_s, s_in) (V^2/Hz), sampled once a period:
    [S(f) + 2 sum_{k=1..K} S(k f0)] / slew^2, with K the harmonics within the edge's own
    bandwidth, slew / (2 swing) (at least 1): noise faster than the edge averages out."""
    if not (math.isfinite(slew) and slew > 0 and math.isfinite(swing) and swing > 0):
        raise BudgetError("the slew rate and the swing must be positive")
    k_max = max(1, int(slew / (2 * swing) // f0))
    fold = loglog(f_s, s_in, f) + 2 * np.sum(loglog(f_s, s_in, f0 * np.arange(1, k_max + 1)))
    return fold / slew ** 2, k_max


def crossing_slew(t, v, level, edge):
    """Mean |dv/dt| (V/s) at the crossings of LEVEL on EDGE ('rise' or 'fall'), from the
    samples on either side of each crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    at = waves.crossings(t, v, level, edge)
    if at.size < 2:
        raise BudgetError(f"fewer than two {edge} crossings of {level:g}")
    k = np.clip(np.searchsorted(t, at), 1, t.size - 1)
    slope = (v[k] - v[k - 1]) / (t[k] - t[k - 1])
    return float(np.mean(np.abs(slope)))


# ---------------------------------------------------------------- files

def read_table(path, complex_=False):
    """A wrdata table written with wr_singlescale and wr_vecnames: {name: array}.
    complex_=True reads the pairs of columns (real, imaginary) that ngspice writes for a
    complex vector, each pair under the vector's name twice."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise BudgetError(f"no data in {path}")
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not names or rows.size == 0:
        raise BudgetError(f"{path} holds no table")
    if rows.shape[1] != len(names):
        raise BudgetError(f"{path} has {rows.shape[1]} columns under {len(names)} names")
    out = {names[0]: rows[:, 0]}
    if complex_:
        # a complex vector is written as two columns under its name twice (real, imaginary)
        if (len(names) - 1) % 2 or any(names[1 + 2 * k] != names[2 + 2 * k]
                                       for k in range((len(names) - 1) // 2)):
            raise BudgetError(f"{path} does not hold pairs of real and imaginary columns")
        for k in range((len(names) - 1) // 2):
            out[names[1 + 2 * k]] = rows[:, 1 + 2 * k] + 1j * rows[:, 2 + 2 * k]
    else:
        if len(set(names)) != len(names):
            raise BudgetError(f"{path} names a column twice")
        for k, name in enumerate(names[1:]):
            out[name] = rows[:, 1 + k]
    if not all(np.all(np.isfinite(v)) for v in out.values()):
        raise BudgetError(f"{path} holds a NaN")
    return out


def noise_totals(names):
    """The noise sources' totals among vector NAMES: every onoise vector of a device that is
    no component of another (not NAME.x or NAME_x of another listed one)."""
    names = {n for n in names if re.match(r"onoise[._]", n) and n != "onoise_spectrum"}
    # n is a component when one of its heads cut before a '.' or '_' is listed as well
    return sorted(n for n in names
                  if not any(n[:m.start()] in names for m in re.finditer(r"[._]", n)))


def instance_sources(names, prefix):
    """Each noise source's total vector (no component) among vector NAMES under the
    instance PREFIX (for example 'xref'), with that prefix cut off (as '@')."""
    keep = [n for n in noise_totals(names) if f".{prefix}." in n]
    if not keep:
        raise BudgetError(f"no noise source under {prefix}")
    return [n.replace(f".{prefix}.", ".@.", 1) for n in keep]


def noise_names(log, prefix):
    """Each noise source's total vector (no component) listed by `display` in LOG under
    the instance PREFIX (for example 'xref'), with that prefix cut off."""
    return instance_sources(re.findall(r"^\s+(onoise[._]\S+?):\s", log, re.M), prefix)


def group_of(name):
    """The source a device of the oscillator's held-node runs belongs to."""
    if ".@.xbias." in name:
        return "bias"
    if re.search(r"\.@\.x(pair|cmp|drv)\.", name):
        return "corrector"
    return "oscillator"


# ---------------------------------------------------------------- the runs

def _levels(code, vdd):
    return {f"B{b}": f"{vdd if (code >> b) & 1 else 0:g}" for b in range(4)}


def lock_point(folder, header, netlist, vdd):
    """Band nearest 2.40 GHz at 0.85 V, the vctrl of 2.40 GHz in it, Kvco there."""
    points = [(c, V_SEARCH) for c in range(16)]
    found = vcobench.run_points(folder, points, "budget_band", header, netlist, vdd)
    f = np.array([p["f"] for p in found])
    band = int(np.argmin(abs(f - F_TARGET)))
    near = vcobench.run_points(folder, [(band, v) for v in V_KVCO], "budget_kvco", header, netlist, vdd)
    fv = np.array([p["f"] for p in near])
    v = np.array(V_KVCO)
    if np.any(np.diff(fv) <= 0):
        raise BudgetError(f"the band's frequency does not rise with vctrl: {fv}")
    quad = np.polyfit(v - V_SEARCH, fv, 2)
    roots = np.roots(quad - np.array([0, 0, F_TARGET]))
    roots = roots[np.isreal(roots)].real + V_SEARCH
    inside = roots[(roots > 0.40) & (roots < 1.30)]
    if inside.size == 0:
        raise BudgetError(f"band {band} does not reach 2.40 GHz within 0.40 to 1.30 V")
    v_lock = float(inside[np.argmin(abs(inside - V_SEARCH))])
    kvco = float(np.polyval(np.polyder(quad), v_lock - V_SEARCH))
    return band, v_lock, kvco, f


def pump_gain(folder, header, netlist, vdd, v_lock):
    """Icp (A) near zero phase error and the up and dn pulse widths (s) at zero offset."""
    period = 1 / F_REF
    cycles = LEAD + len(OFFSETS) * (SETTLE + MEASURE)
    ref = period * (np.arange(cycles) + 1)
    off = np.concatenate([np.zeros(LEAD)] + [np.full(SETTLE + MEASURE, o) for o in OFFSETS])
    deck = pumpbench.fill("budget_pfd.sp", HEADER=header, NETLIST=netlist, VDD=vdd,
                          REF=pumpbench.clock_pwl(ref, vdd, period, EDGE),
                          FB=pumpbench.clock_pwl(ref + off, vdd, period, EDGE),
                          TSTOP=f"{ref[-1] + period:.6e}", VCTRL=f"{v_lock:.5f}")
    found, _ = ngspice.run(deck, folder, "budget_pfd")
    ib = abs(ngspice.need(found, "ib_pfd")[0])
    if ib < 5e-6:
        raise BudgetError(f"the bias block sinks {ib:g} A from the pump: it did not start")
    data = read_table(Path(folder) / "budget_pfd.dat")
    t = data["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, im, up, dn = t[keep], data["i(vm)"][keep], data["v(up)"][keep], data["v(dn)"][keep]
    q = []
    widths = None
    for n, o in enumerate(OFFSETS):
        first = LEAD + n * (SETTLE + MEASURE) + SETTLE
        starts = ref[first:first + MEASURE] - period / 2
        q.append(-pumpbench.charge_per_cycle(t, im, starts, period))
        if o == 0:
            t0, t1 = starts[0], starts[-1] + period
            widths = (float(np.mean(pumpbench.pulse_widths(t, up, vdd / 2, t0, t1))),
                      float(np.mean(pumpbench.pulse_widths(t, dn, vdd / 2, t0, t1))))
    # offset = t(fb) - t(ref) > 0 gives up pulses (positive charge): mean current =
    # Icp x phase error / 2 pi with phase error = 2 pi offset / period
    icp = (q[2] - q[1]) / (OFFSETS[2] - OFFSETS[1])
    if not icp > 0:
        raise BudgetError(f"the pump gain is not positive: {icp:g} A")
    return icp, widths, q[0], ib


# the pump's noise deck (benches/budget_cpnoise.sp): each state's top-level instances, whose
# devices' noise adds up to that state's noise current into vctrl
PUMP_STATES = {"u": ("xu", "xbu"), "u0": ("xu0",), "d": ("xd", "xbd"), "d0": ("xd0",),
               "i": ("xi", "xbi"), "i0": ("xi0",), "l": ("xlf",)}


def state_spectra(table, states=PUMP_STATES):
    """Each state's noise density from one .noise of the sum of the held outputs: TABLE
    {name: array} (the noise plot: frequency, onoise_spectrum and each device's
    contributions); a state's density is the sum of its instances' devices' totals. Every
    device must belong to one state, and the states must add up to onoise_spectrum."""
    for need in ("frequency", "onoise_spectrum"):
        if need not in table:
            raise BudgetError(f"the noise table has no {need}")
    owner = {inst: state for state, insts in states.items() for inst in insts}
    totals = noise_totals(table)
    if not totals:
        raise BudgetError("the noise table lists no device")
    out = {state: np.zeros_like(table["frequency"]) for state in states}
    for name in totals:
        inst = next((part for part in name.split(".")[1:] if part.startswith("x")), None)
        if inst not in owner:
            raise BudgetError(f"noise source {name} belongs to no state")
        out[owner[inst]] = out[owner[inst]] + table[name]
    total = table["onoise_spectrum"]
    summed = sum(out.values())
    if np.any(total <= 0) or np.max(np.abs(summed - total) / total) > 1e-6:
        raise BudgetError("the states' noise does not add up to the whole output's")
    for state, s in out.items():
        if not np.all(s > 0):
            raise BudgetError(f"state {state} has no noise")
    f = table["frequency"]
    return {state: (f, s) for state, s in out.items()}


def pump_noise(folder, header, netlist, vdd, v_lock):
    """Noise currents into vctrl (A^2/Hz) by state, the filter's, R C1 C2, the pump's C.
    The bias block's current into the pump from a deck of the two alone
    (benches/budget_cpbias.sp); one .noise (one operating point) of the held outputs' sum,
    device by device, each state's devices added up (`state_spectra`)."""
    lines = ["destroy all", f"noise v(nl) vc {NOISE_SWEEP.replace('20g', '50g')} 1", "setplot noise1",
             "write cp_noise.raw", "destroy all"]
    found, _ = ngspice.run(pumpbench.fill("budget_cpbias.sp", HEADER=header, NETLIST=netlist,
                                          VDD=vdd, VCTRL=f"{v_lock:.5f}"), folder, "budget_cpbias")
    ib = ngspice.need(found, "ib_bias")[0]
    if ib < 5e-6:
        raise BudgetError(f"the bias block sinks {ib:g} A from the pump: it did not start")
    deck = pumpbench.fill("budget_cpnoise.sp", HEADER=header, NETLIST=netlist, VDD=vdd,
                          VCTRL=f"{v_lock:.5f}", IB=f"{ib:.10g}", NOISE="\n".join(lines))
    ngspice.run(deck, folder, "budget_cpnoise")
    spectra = state_spectra(ngspice.read_raw(Path(folder) / "cp_noise.raw"))
    ac = read_table(Path(folder) / "cp_ac.dat", complex_=True)
    r, c1, c2 = fit_filter(ac["frequency"], ac["i(vml)"])
    f = ac["frequency"]
    k = int(np.argmin(abs(f - 3e6)))
    c_pump = float(ac["i(vmi)"][k].imag / (2 * math.pi * f[k]))
    return spectra, (r, c1, c2), c_pump


def fit_filter(f, y):
    """R, C1, C2 of Y(s) = s C2 + s C1 / (1 + s R C1) from a sampled admittance."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.size < 10 or f.shape != y.shape:
        raise BudgetError("too few admittance points to fit the filter")
    w = 2 * math.pi * f
    ct = y[0].imag / w[0]
    c2 = y[-1].imag / w[-1]
    # the resistor from the real part where it is largest against its asymptote
    real = y.real
    r0 = 1 / real[-1] if real[-1] > 0 else None
    if not (ct > 0 and c2 > 0 and r0):
        raise BudgetError("the filter's admittance does not look like R, C1 and C2")
    from scipy import optimize
    model = lambda p, w: 1j * w * p[2] + 1j * w * p[1] / (1 + 1j * w * p[0] * p[1])

    def resid(p):
        z = (model(np.exp(p), w) - y) / np.abs(y)
        return np.concatenate([z.real, z.imag])

    fit = optimize.least_squares(resid, np.log([r0, ct - c2, c2]))
    r, c1, c2 = np.exp(fit.x)
    if np.max(np.abs(resid(fit.x))) > 0.02:
        raise BudgetError("the filter's admittance departs from R, C1 and C2 by more than 2 %")
    return float(r), float(c1), float(c2)


def threshold_search(name, source, probe, level, lo, hi, steps, window=THRESHOLD_WINDOW):
    """ngspice control lines that find where PROBE crosses LEVEL as SOURCE sweeps: a DC
    sweep from LO to HI at steps[0], then one at each finer step over +-WINDOW of the step
    before around the crossing found; the last `meas` is NAME, each earlier one NAME_sK (a
    failed meas leaves its vector undefined, so the next line fails the run). A crossing
    found at step h lies within h of the true one: WINDOW must exceed 1, and each step
    must be finer than the one before."""
    steps = [float(h) for h in steps]
    if not steps or any(not (math.isfinite(h) and h > 0) for h in steps):
        raise BudgetError("a threshold search needs positive steps")
    if any(b >= a for a, b in zip(steps, steps[1:])):
        raise BudgetError("each step of a threshold search must be finer than the one before")
    if not (math.isfinite(window) and window > 1):
        raise BudgetError("a threshold search's window must exceed one step before")
    if not (math.isfinite(lo) and math.isfinite(hi) and hi - lo > steps[0]):
        raise BudgetError("a threshold search's range must span more than its first step")
    lines = []
    for k, h in enumerate(steps):
        meas = name if k == len(steps) - 1 else f"{name}_s{k}"
        if k == 0:
            lines.append(f"dc {source} {lo:g} {hi:g} {h:g}")
        else:
            half = window * steps[k - 1]
            lines += [f"let lo = {prev} - {half:g}", f"let hi = {prev} + {half:g}",
                      f"dc {source} $&lo $&hi {h:g}"]
        lines.append(f"meas dc {meas} when {probe}={level}")
        prev = meas
    return "\n".join(lines)


def dcc_noise(folder, header, netlist, vdd, cm):
    """The corrector's stages' input-referred noise at their crossings, their thresholds
    and the pair's output common mode: three decks, one set-up each (benches/budget_dcc.sp
    has them), so that each DC sweep solves its own stage alone."""
    half = f"{vdd / 2:.4f}"
    common = dict(HEADER=header, NETLIST=netlist, VDD=vdd)
    found, _ = ngspice.run(pumpbench.fill("budget_dcc.sp", CM=f"{cm:.4f}", **common), folder,
                           "budget_dcc")
    cm_pair = ngspice.need(found, "cm_pair")[0]
    found, _ = ngspice.run(pumpbench.fill(
        "budget_dcc_cmp.sp", CM_PAIR=f"{cm_pair:.10g}",
        CMP_SEARCH=threshold_search("th_cmp", "vdb", "v(cmpb)", half, -0.4, 0.4, CMP_STEPS),
        **common), folder, "budget_dcc_cmp")
    th_cmp = ngspice.need(found, "th_cmp")[0]
    found, _ = ngspice.run(pumpbench.fill(
        "budget_dcc_drv.sp", HALF=half,
        DRV_SEARCH=threshold_search("th_drv", "vic", "v(clkc)", half, 0.0, vdd, DRV_STEPS),
        **common), folder, "budget_dcc_drv")
    th_drv = ngspice.need(found, "th_drv")[0]
    out = {}
    for stage in ("pair", "cmp", "drv"):
        data = read_table(Path(folder) / f"dcc_{stage}.dat")
        out[stage] = (data["frequency"], data["inoise_spectrum"])
    return out, th_cmp, th_drv, cm_pair


def kick_times(period):
    return np.array([T_SETTLE + k * SPACING * period + (k / N_KICKS) * period
                     for k in range(N_KICKS)])


def kick_pwl(times, charge=KICK_Q, width=KICK_W):
    amp = charge / width
    points = ["0 0"]
    for t in times:
        points += [f"{t - width / 2 - 1e-12:.7e} 0", f"{t - width / 2:.7e} {amp:.6g}",
                   f"{t + width / 2:.7e} {amp:.6g}", f"{t + width / 2 + 1e-12:.7e} 0"]
    return " ".join(points)


ISF_SAVE = ("v(pref)", "v(nref)", "v(pkp)", "v(nkp)", "v(pkt)", "v(nkt)", "v(xref.xvco.tail)",
            "v(xref.pp)", "v(xref.pn)", "v(xref.cmp)", "v(clkref)", "v(vcref)", "v(vckp)",
            "v(vckt)", "v(xlfref.mid)", "v(xlfkp.mid)", "v(xlfkt.mid)")


def isf_run(folder, header, netlist, vdd, band, v_lock, f_guess):
    period = 1 / f_guess
    times = kick_times(period)
    tstop = times[-1] + SPACING * period
    coil = (corners.ROOT / "models" / "coil.spice").read_text()
    osc = (corners.ROOT / "benches" / "budget_osc.sp").read_text()
    deck = pumpbench.fill("budget_isf.sp", HEADER=header, NETLIST=netlist, COIL=coil, OSC=osc,
                          VDD=vdd, VCTRL=f"{v_lock:.5f}", KICKS=kick_pwl(times),
                          STEP=f"{period / STEPS_PER_CYCLE:.4e}", TSTART=f"{T_SETTLE - 4e-9:.4e}",
                          TSTOP=f"{tstop:.5e}", SAVE=" ".join(ISF_SAVE), **_levels(band, vdd))
    _, log = ngspice.run(deck, folder, "budget_isf")
    counts = ngspice.rusage_counts(log)
    if len(counts) != 1:
        raise BudgetError(f"the kicked transient's log holds {len(counts)} rusage reports, not 1")
    print(f"# ngspice counts, the kicked transient: {counts[0][1]} time points, {counts[0][0]} "
          f"Newton iterations, {counts[0][2]:.1f} s of analysis", flush=True)
    data = read_table(Path(folder) / "isf.dat")
    t = data["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    return {k: v[keep] for k, v in data.items()}, times


def coil_inductance():
    text = (corners.ROOT / "models" / "coil.spice").read_text()
    match = re.search(r"^\s*Ls\s+\S+\s+\S+\s+([0-9.]+)n\s*$", text, re.M | re.I)
    if not match:
        raise BudgetError("models/coil.spice has no Ls line in nH")
    return float(match[1]) * 1e-9


def vctrl_phase(t, dv, kvco):
    """Phase (rad) that a vctrl difference DV(t) (V) adds through KVCO (Hz/V): the running
    integral of 2 pi Kvco dv."""
    t = np.asarray(t, dtype=float)
    dv = np.asarray(dv, dtype=float)
    if t.shape != dv.shape or t.size < 2 or np.any(np.diff(t) <= 0):
        raise BudgetError("time must rise strictly and match the vctrl difference")
    if not (math.isfinite(kvco) and kvco > 0):
        raise BudgetError("Kvco must be positive")
    return 2 * math.pi * kvco * np.concatenate([[0.0], np.cumsum(np.diff(t) * (dv[1:] + dv[:-1]) / 2)])


def analyse_isf(data, times, kvco, c_vctrl, c1):
    """f0, amplitude, q_max and, for outp and the tail, the fitted sensitivities of the three
    paths of a kick: its direct phase step (rad/C), the frequency step it leaves (rad/s/C)
    and the charge it pushes into vctrl (C/C).

    The kicked copy's vctrl (and the filter's middle node) move against the unkicked
    copy's: that part of the phase, 2 pi Kvco times the integral of the vctrl difference,
    is taken out of the crossing offsets before the steps are fitted, and the charge
    C_VCTRL dv + C1 dmid (the current that the oscillator's vctrl pin puts into a held
    vctrl, integrated) is kept as its own path, which the loop sees as a current into
    vctrl (like the pump's)."""
    t = data["time"]
    dref = data["v(pref)"] - data["v(nref)"]
    rise = fine_crossings(t, dref, 0.0, "rise")
    rise_before = rise[rise < times[0] - 0.5e-9]
    if rise_before.size < 8:
        raise BudgetError("the oscillator has too few cycles before the first kick")
    f0 = (rise_before.size - 5) / (rise_before[-1] - rise_before[4])
    period = 1 / f0
    window = (t > rise_before[-5]) & (t < rise_before[-1])
    amp = 0.25 * (np.ptp(data["v(pref)"][window]) + np.ptp(data["v(nref)"][window]))
    c_node = 2 / ((2 * math.pi * f0) ** 2 * coil_inductance())
    q_max = c_node * amp
    both = fine_crossings(t, dref, 0.0, "both")
    phases = kick_phases(rise, times)
    fits = {}
    raw = {}
    for node, tag in (("p", "kp"), ("t", "kt")):
        kicked = fine_crossings(t, data[f"v(p{tag})"] - data[f"v(n{tag})"], 0.0, "both")
        tc, d = pair_crossings(both, kicked, period)
        dv = data[f"v(vc{tag})"] - data["v(vcref)"]
        dm = data[f"v(xlf{tag}.mid)"] - data["v(xlfref.mid)"]
        d_direct = d + np.interp(tc, t, vctrl_phase(t, dv, kvco)) / (2 * math.pi * f0)
        steps, slopes = sensitivity(*kick_responses(tc, d_direct, times, period), KICK_Q, f0)
        charge = np.interp(tc, t, c_vctrl * dv + c1 * dm)
        q_steps, _ = kick_responses(tc, charge, times, period)
        kappa = q_steps / KICK_Q
        whole, _ = sensitivity(*kick_responses(tc, d, times, period), KICK_Q, f0)
        fits[node] = (fourier_fit(phases, steps), fourier_fit(phases, slopes),
                      fourier_fit(phases, kappa))
        raw[node] = (phases, steps, slopes, kappa, whole)
    return f0, amp, q_max, fits, raw, rise_before


def before_kicks(data, times):
    """The unkicked copy's rising crossings before the first kick."""
    rise = fine_crossings(data["time"], data["v(pref)"] - data["v(nref)"], 0.0, "rise")
    return rise[rise < times[0] - 0.5e-9]


def tank_levels(data, rise_before, m=M_PHASES):
    """outp, outn and tail at M uniform phases of the last whole cycle before the kicks."""
    t0, t1 = rise_before[-2], rise_before[-1]
    at = t0 + (t1 - t0) * np.arange(m) / m
    t = data["time"]
    return [(float(np.interp(a, t, data["v(pref)"])), float(np.interp(a, t, data["v(nref)"])),
             float(np.interp(a, t, data["v(xref.xvco.tail)"]))) for a in at]


def _tank_deck(header, netlist, vdd, band, v_lock, steps):
    coil = (corners.ROOT / "models" / "coil.spice").read_text()
    osc = (corners.ROOT / "benches" / "budget_osc.sp").read_text()
    return pumpbench.fill("budget_tank.sp", HEADER=header, NETLIST=netlist, COIL=coil, OSC=osc,
                          VDD=vdd, VCTRL=f"{v_lock:.5f}", STEPS="\n".join(steps), **_levels(band, vdd))


def tank_noise(folder, header, netlist, vdd, band, v_lock, levels):
    """Each device's noise density into each held node at each phase: {name: [3, M, F]}.

    One run: for every phase and held node, a .noise whose whole plot (every device's
    total and components) `write` puts in a binary rawfile, tank_NODE_K.raw; the devices
    are the totals under the oscillator's instance xo (`instance_sources`), the same in
    every file. (Writing the devices by name, with wrdata, cost more CPU than the noise
    runs: the module docstring, Cost.)"""
    lines = []
    for k, (vp, vn, vt) in enumerate(levels):
        lines += [f"alter vhp dc={vp:.6f}", f"alter vhn dc={vn:.6f}", f"alter vht dc={vt:.6f}"]
        for node in NODES:
            lines += ["destroy all", f"noise v(n{node}) vhc {NOISE_SWEEP} 1", "setplot noise1",
                      f"write tank_{node}_{k}.raw", "destroy all"]
        lines += ["ac lin 1 3meg 3meg", f"let cvar_{k} = imag(i(vmc)) / (2 * pi * 3e6)",
                  f"print cvar_{k}", "destroy all"]
    found, _ = ngspice.run(_tank_deck(header, netlist, vdd, band, v_lock, lines), folder,
                           "budget_tank")
    cvar = np.array(ngspice.need(found, *[f"cvar_{k}" for k in range(len(levels))]))
    freq = names = None
    per = totals = None
    for a, node in enumerate(NODES):
        for k in range(len(levels)):
            data = ngspice.read_raw(Path(folder) / f"tank_{node}_{k}.raw")
            if "frequency" not in data or "onoise_spectrum" not in data:
                raise BudgetError(f"tank_{node}_{k}.raw has no frequency or onoise_spectrum")
            if freq is None:
                freq = data["frequency"]
                names = instance_sources(data, "xo")
                per = {n: [[None] * len(levels) for _ in NODES] for n in names}
                totals = np.zeros((len(NODES), len(levels)))
            elif not np.array_equal(data["frequency"], freq):
                raise BudgetError(f"tank_{node}_{k}.raw has other frequencies than tank_p_0.raw")
            if instance_sources(data, "xo") != names:
                raise BudgetError(f"tank_{node}_{k}.raw lists other noise sources than tank_p_0.raw")
            for n in names:
                per[n][a][k] = data[n.replace("@", "xo")]
            totals[a, k] = float(loglog(freq, data["onoise_spectrum"], [F_TARGET])[0])
    table = {n: np.array(per[n]) for n in names}
    return freq, table, float(np.mean(cvar)), totals


# ---------------------------------------------------------------- the budget

def oscillator_terms(freq, table, fits, f0, f_off, shaping=None):
    """For each device of the held-node runs: its nodes and the terms of its three paths
    (phase step g, frequency step fm, charge into vctrl kappa), from the fitted
    sensitivities of outp (outn: the same, half a cycle later) and the tail.
    SHAPING {name: factor at f_off} scales a device's slow noise (power) for a what-if."""
    x = 2 * math.pi * np.arange(M_PHASES) / M_PHASES
    sens = {}
    for k, path in enumerate(("g", "fm", "kappa")):
        sens[path] = {"p": fourier_eval(fits["p"][k], x), "t": fourier_eval(fits["t"][k], x),
                      "n": fourier_eval(fits["p"][k], x + math.pi)}
    # which held nodes a device feeds: its power summed over the cycle at f0 and at 1 MHz
    # (a device filtered at f0, as the bias's, is placed by its slow noise)
    at = [int(np.argmin(abs(freq - f0))), int(np.argmin(abs(freq - 1e6)))]
    harm = f0 * np.arange(1, HARMONICS + 1)
    out = {}
    for name, dens in table.items():
        power = {node: float(np.sum(dens[a][:, at])) for a, node in enumerate(NODES)}
        which = device_nodes(power)
        psd = dens[NODES.index(which[0])]
        low = np.sqrt(np.array([loglog(freq, row, f_off) for row in psd]))
        if shaping and name in shaping:
            low = low * np.sqrt(shaping[name])[None, :]
        high = np.sqrt(np.array([loglog(freq, row, harm) for row in psd]))
        terms = {}
        for path, s in sens.items():
            sd = s[which[0]] - (s[which[1]] if len(which) > 1 else 0)
            terms[path] = cyclo_terms(sd, low, high)
        out[name] = (which, terms)
    return out


def corner_frequency(f, s):
    """The -3 dB frequency of a first-order low-passed density S (its low-frequency level
    halved), by log-log interpolation."""
    f, s = _spectrum(f, s)
    level = s[0] / 2
    below = np.nonzero(s < level)[0]
    if s[0] <= 0 or below.size == 0 or below[0] == 0:
        raise BudgetError("the density does not fall to half its low-frequency level")
    k = below[0]
    x = np.interp(math.log(level), [math.log(s[k]), math.log(s[k - 1])],
                  [math.log(f[k]), math.log(f[k - 1])])
    return math.exp(x)


def path_transfers(f, loop, closed=True, n=N_DIV):
    """Complex transfers of the three oscillator paths to the output phase: phase step
    1/(j w), frequency step 1/(j w)^2, charge into vctrl Z(j w) 2 pi Kvco/(j w) = 2 pi N L/Icp;
    in the closed loop each is divided by (1 + L)."""
    icp, kvco, r, c1, c2 = loop
    big_l = loopmodel.open_loop(f, icp, kvco, n, r, c1, c2)
    jw = 2j * math.pi * np.asarray(f, dtype=float)
    h = {"g": 1 / jw, "fm": 1 / jw ** 2, "kappa": 2 * math.pi * n * big_l / icp}
    if closed:
        h = {k: v / (1 + big_l) for k, v in h.items()}
    return h


def oscillator_sources(terms, f, loop, closed=True):
    """Output phase PSD of each device (closed loop, or free-running with vctrl on the
    filter alone) and, for the share of the vctrl path, the PSD without it."""
    h = path_transfers(f, loop, closed)
    out, direct = {}, {}
    for name, (_, paths) in terms.items():
        out[name] = combine([(*paths[p], h[p]) for p in ("g", "fm", "kappa")])
        direct[name] = combine([(*paths[p], h[p]) for p in ("g", "fm")])
    return out, direct


def budget(f, parts_ref, parts_vco, parts_out, loop, f0):
    """Output phase PSD of each source and their sum, given
    parts_ref: {source: S_i (A^2/Hz) into vctrl at f}, parts_vco: {source: free-running
    S_phi at f}, parts_out: {source: S_phi added at the output}, loop: (icp, kvco, r, c1, c2)."""
    h_ref2, h_vco2 = transfers(f, *loop)
    out = {}
    for name, s in parts_ref.items():
        out[name] = out.get(name, 0) + reference_current_to_phase(s, loop[0], h_ref2)
    for name, s in parts_vco.items():
        out[name] = out.get(name, 0) + np.asarray(s) * h_vco2
    for name, s in parts_out.items():
        out[name] = out.get(name, 0) + np.asarray(s)
    total = sum(out.values())
    return out, total


def summary_figures(f, by_source, total, f0):
    rms = {name: integrate(f, s) for name, s in by_source.items()}
    share = shares(rms)
    out = {"jitter_rms_ps": jitter_rms(f, total, f0) * 1e12}
    for name in by_source:
        out[f"share_{name}_pct"] = share[name]
        out[f"jitter_{name}_fs"] = math.sqrt(rms[name]) / (2 * math.pi * f0) * 1e15
    for label, at in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
        out[f"pn_{label}_dbc_hz"] = float(ssb_dbc(loglog(f, total, [at]))[0])
    return out


def loop_inputs(folder, header, netlist, vdd):
    """The lock point and the loop's Icp, Kvco, R, C1, C2 and the PFD's reset overlap at
    this corner: from athalf.blockparams.measure (the model's own block measurements,
    run here) when that module is there, else from this bench's own runs."""
    try:
        from . import blockparams
        measure = blockparams.measure
    except (ImportError, AttributeError):
        measure = None
    if measure is not None:
        # the reduced oscillator table with the lock band alone at the outer points: the
        # budget needs the lock band and its Kvco only
        found = measure(Path(folder) / "blockparams", corners.current(),
                        parts={"vco", "filter", "pump"}, jobs=1, table="lock")
        return {"source": "blockparams", "band": int(found["band_lock"]),
                "v_lock": float(found["v_lock_v"]), "kvco": float(found["kvco_hz_per_v"]),
                "icp": float(found["icp_gain_a"]), "overlap": float(found["pfd_reset_s"]),
                "r": float(found["r_ohm"]), "c1": float(found["c1_f"]), "c2": float(found["c2_f"]),
                "widths": None, "q_zero": None, "ib_cp": None}
    band, v_lock, kvco, _ = lock_point(folder, header, netlist, vdd)
    icp, widths, q_zero, ib_cp = pump_gain(folder, header, netlist, vdd, v_lock)
    return {"source": "budget", "band": band, "v_lock": v_lock, "kvco": kvco, "icp": icp,
            "overlap": min(widths), "widths": widths, "q_zero": q_zero, "ib_cp": ib_cp}


class _Phases:
    """Prints a '# phase:' line as each phase of the bench ends: its wall seconds and the CPU
    seconds (user and system) of the ngspice runs it finished."""

    def __init__(self):
        self.wall, self.cpu = time.monotonic(), self._children()

    @staticmethod
    def _children():
        t = os.times()
        return t.children_user + t.children_system

    def done(self, name):
        wall, cpu = time.monotonic(), self._children()
        print(f"# phase: {name}: {wall - self.wall:.0f} s wall, {cpu - self.cpu:.0f} s of "
              "ngspice CPU", flush=True)
        self.wall, self.cpu = wall, cpu


def simulate(folder):
    """Every ngspice run of the bench, in FOLDER: the data that `report` turns into figures."""
    folder = Path(folder)
    phases = _Phases()
    header = ngspice.header_text()
    netlist = ngspice.netlist_text()
    for cell in ("bias", "pfd", "lock_sampler", "cp", "lf", "vco", "bank", "div2_cml", "dcc_pair",
                 "dcc_comparator", "dcc_driver"):
        if not ngspice.has_cell(netlist, cell):
            raise BudgetError(f"the netlist has no cell {cell}")
    vdd = vcobench.supply(header)
    corner = corners.current().name

    inputs = loop_inputs(folder, header, netlist, vdd)
    phases.done(f"the loop's inputs (from {inputs['source']})")
    band, v_lock, kvco, icp = inputs["band"], inputs["v_lock"], inputs["kvco"], inputs["icp"]
    duty = inputs["overlap"] * F_REF
    spectra, (r_check, c1_check, c2_lf), c_pump = pump_noise(folder, header, netlist, vdd, v_lock)
    phases.done("the pump's and the filter's noise (budget_cpnoise)")
    r, c1 = r_check, c1_check
    data, times = isf_run(folder, header, netlist, vdd, band, v_lock, F_TARGET)
    phases.done(f"the kicked transient (budget_isf, {N_KICKS} kicks {SPACING} cycles apart, "
                f"{STEPS_PER_CYCLE} steps a cycle)")
    levels = tank_levels(data, before_kicks(data, times))
    freq, table, c_var, held_totals = tank_noise(folder, header, netlist, vdd, band, v_lock,
                                                 levels)
    phases.done(f"the held-node noise (budget_tank, {M_PHASES} phases)")
    f0, amp, q_max, fits, raw, rise_before = analyse_isf(data, times, kvco, c2_lf + c_var, c1)
    cm = float(np.mean(0.5 * (data["v(pref)"] + data["v(nref)"])))
    dcc, th_cmp, th_drv, cm_pair = dcc_noise(folder, header, netlist, vdd, cm)
    phases.done("the corrector's noise (budget_dcc)")
    c2_own = c2_lf + c_var + c_pump
    if inputs["source"] == "blockparams":
        r, c1, c2 = inputs["r"], inputs["c1"], inputs["c2"]
        r_own, c1_own = r_check, c1_check
    else:
        c2 = c2_own
        r_own, c1_own = r, c1
    loop = (icp, kvco, r, c1, c2)

    return {"vdd": vdd, "corner": corner, "inputs": inputs, "band": band, "v_lock": v_lock, "kvco": kvco, "icp": icp, "duty": duty, "spectra": spectra, "r": r, "c1": c1, "c2": c2, "c2_lf": c2_lf, "c_pump": c_pump, "c_var": c_var, "data": data, "times": times, "f0": f0, "amp": amp, "q_max": q_max, "fits": fits, "raw": raw, "cm": cm, "dcc": dcc, "th_cmp": th_cmp, "th_drv": th_drv, "freq": freq, "table": table, "loop": loop, "r_own": r_own, "c1_own": c1_own, "c2_own": c2_own}


def report(run, argv=()):
    """The figures (printed) from the data of `simulate`; --plot in ARGV also writes the plot."""
    (vdd, corner, inputs, band, v_lock, kvco, icp, duty, spectra, r, c1, c2, c2_lf, c_pump, c_var, data, times, f0, amp, q_max, fits, raw, cm, dcc, th_cmp, th_drv, freq, table, loop, r_own, c1_own, c2_own) = (
        run["vdd"], run["corner"], run["inputs"], run["band"], run["v_lock"], run["kvco"], run["icp"], run["duty"], run["spectra"], run["r"], run["c1"], run["c2"], run["c2_lf"], run["c_pump"], run["c_var"], run["data"], run["times"], run["f0"], run["amp"], run["q_max"], run["fits"], run["raw"], run["cm"], run["dcc"], run["th_cmp"], run["th_drv"], run["freq"], run["table"], run["loop"], run["r_own"], run["c1_own"], run["c2_own"])
    f = grid()
    # reference side: the pump gated by its switches, the bias block's share of it, the filter
    fu, su = spectra["u"]
    pump_real = sum(spectra[s][1] for s in ("u", "d"))
    pump_ideal = sum(spectra[s][1] for s in ("u0", "d0"))
    idle_real, idle_ideal = spectra["i"][1], spectra["i0"][1]
    on_pump = gated_psd(f, fu, pump_ideal, duty)
    on_bias = gated_psd(f, fu, np.maximum(pump_real - pump_ideal, 0), duty)
    off_pump = (1 - duty) * loglog(fu, idle_ideal, f)
    off_bias = (1 - duty) * loglog(fu, np.maximum(idle_real - idle_ideal, 0), f)
    s_filter = loglog(*spectra["l"], f)
    parts_ref = {"pump": on_pump + off_pump, "bias": on_bias + off_bias, "filter": s_filter}
    # oscillator: each device's three paths, through the closed loop
    terms = oscillator_terms(freq, table, fits, f0, f)
    nodes = {name: which for name, (which, _) in terms.items()}

    def oscillator_parts(loop_now, terms=terms, direct_paths=False):
        per, direct = oscillator_sources(terms, f, loop_now)
        parts = {"oscillator": 0, "bias": 0, "corrector": 0}
        for name, s in (direct if direct_paths else per).items():
            parts[group_of(name)] = parts[group_of(name)] + s
        return parts, per, sum(direct.values())

    parts_vco, per_device, direct_only = oscillator_parts(loop)
    # the corrector's forward path at its crossings (xref's nodes)
    t = data["time"]
    slew_pair = crossing_slew(t, data["v(pref)"] - data["v(nref)"], 0.0, "rise")
    dpair = data["v(xref.pn)"] - data["v(xref.pp)"]
    slew_cmp = crossing_slew(t, dpair, th_cmp, "fall")
    slew_drv = crossing_slew(t, data["v(xref.cmp)"], th_drv, "fall")
    swing_pair = 2 * amp
    swing_cmp = float(np.ptp(dpair[t > t[-1] - 2e-9])) / 2
    swing_drv = vdd
    s_t = 0
    dcc_parts = {}
    for stage, slew, swing in (("pair", slew_pair, swing_pair), ("cmp", slew_cmp, swing_cmp),
                               ("drv", slew_drv, swing_drv)):
        st, kmax = edge_timing_psd(f, *dcc[stage], slew, f0, swing)
        dcc_parts[stage] = (st, kmax, slew)
        s_t = s_t + st
    s_dcc = (2 * math.pi * f0) ** 2 * s_t

    def outputs(parts):
        out = dict(parts)
        out["corrector"] = out.get("corrector", 0) + s_dcc
        return out

    by_source, total = budget(f, parts_ref, {}, outputs(parts_vco), loop, f0)
    by_source = {k: by_source[k] for k in SOURCES}
    figures = summary_figures(f, by_source, total, f0)
    # free-running: the devices that feed the oscillator through their direct paths (phase
    # and frequency step); the charge into vctrl needs the loop to mean anything
    free = sum(oscillator_sources(terms, f, loop, closed=False)[1].values())
    osc_total = sum(parts_vco.values())
    vctrl_path_pct = 100 * (integrate(f, osc_total) / integrate(f, direct_only) - 1)
    _, tot_direct = budget(f, parts_ref, {}, outputs(oscillator_parts(loop, direct_paths=True)[0]),
                           loop, f0)
    jitter_direct = jitter_rms(f, tot_direct, f0) * 1e12

    # what the design could move, recomputed from this run's data
    whatif = {}
    for scale in (1.5, 2.0):
        # pump current x scale with the filter rescaled (C x scale, R / scale): L unchanged;
        # the pump's, the bias's and the filter's noise currents scale by `scale`, so their
        # output phase noise by 1/scale
        ref_scaled = {k: v * scale for k, v in parts_ref.items()}
        loop_s = (icp * scale, kvco, r / scale, c1 * scale, c2 * scale)
        _, tot = budget(f, ref_scaled, {}, outputs(oscillator_parts(loop_s)[0]), loop_s, f0)
        whatif[f"whatif_icp_x{scale:g}_jitter_ps"] = jitter_rms(f, tot, f0) * 1e12
    for f3db in (3e6, 4.5e6, 6e6):
        r_b, c1_b, c2_b, _ = loopmodel.size_for_bandwidth(icp, kvco, N_DIV, f3db)
        # the filter's resistor noise current scales with the new R, C1 (thermal: 4kT/R-like)
        w = 2 * math.pi * f
        s_v = s_filter * np.abs(r + 1 / (1j * w * c1)) ** 2 / r        # per ohm
        ref_b = dict(parts_ref, filter=s_v * r_b / np.abs(r_b + 1 / (1j * w * c1_b)) ** 2)
        loop_b = (icp, kvco, r_b, c1_b, c2_b)
        _, tot = budget(f, ref_b, {}, outputs(oscillator_parts(loop_b)[0]), loop_b, f0)
        whatif[f"whatif_bw_{f3db / 1e6:g}mhz_jitter_ps".replace(".", "p")] = jitter_rms(f, tot, f0) * 1e12
    for scale in (0.5,):
        vco_s = {k: v * scale for k, v in parts_vco.items()}
        _, tot = budget(f, parts_ref, {}, outputs(vco_s), loop, f0)
        whatif[f"whatif_vco_noise_x{scale:g}_jitter_ps"] = jitter_rms(f, tot, f0) * 1e12
    # the oscillator's tail: the noise of the bias block and of the vco's own mirror and
    # gate filter (XRF, XCF) reaches the tail through that RC; its corner from XRF's density
    xrf = [n for n in table if re.search(r"\.@\.xvco\.xrf\.rbody$", n)]
    upstream = [n for n in table if group_of(n) == "bias"
                or re.search(r"\.@\.xvco\.x(mpd|mpm|mnd|rf)\.", n)]
    tail_corner = None
    if xrf:
        tail_corner = corner_frequency(freq, table[xrf[0]][NODES.index("t"), 0])
        for div in (10,):
            factor = (1 + (f / tail_corner) ** 2) / (1 + (f * div / tail_corner) ** 2)
            terms_f = oscillator_terms(freq, table, fits, f0, f, {n: factor for n in upstream})
            _, tot = budget(f, parts_ref, {}, outputs(oscillator_parts(loop, terms_f)[0]), loop, f0)
            whatif[f"whatif_tail_filter_div{div}_jitter_ps"] = jitter_rms(f, tot, f0) * 1e12

    gdc_p, grms_p = isf_figures(fits["p"][0], q_max)
    gdc_t, grms_t = isf_figures(fits["t"][0], q_max)
    fc = loopmodel.unity_gain_frequency(*loop[:2], N_DIV, *loop[2:])
    pm = loopmodel.phase_margin(icp, kvco, N_DIV, r, c1, c2)
    f3 = loopmodel.bandwidth_3db(icp, kvco, N_DIV, r, c1, c2)

    print(f"# corner {corner}: random-jitter budget, an ESTIMATE (model and budget), not a simulated jitter:")
    print("#   ngspice has no periodic noise analysis and its devices are silent in transient;")
    print("#   device noise from .noise at bias points, the oscillator's impulse sensitivity from")
    print("#   charge kicks in a transient (transistors, schematic), combined by linear equations")
    print("#   (athalf/budget.py) and shaped by the loop of athalf/loopmodel.py at this run's")
    print("#   measured Icp, Kvco, R, C1, C2. Band 10 kHz to 100 MHz at the output (2.40 GHz).")
    print("# Not modelled: the reference's own noise (an ideal reference is assumed); the supply's")
    print("#   noise and ripple; the PFD's and the divider's timing noise; the corrector's detector")
    print("#   (errp/errn held); deterministic jitter (reference spur, duty error); mismatch;")
    print("#   the tuning-line resistor XRT of blocks/vco.spice: its noise (under 50 fs by hand,")
    print("#   not simulated) and its pole in the loop's shaping.")
    for k in ("jitter_rms_ps",):
        print(f"{k} = {figures[k]:.4f}")
    for s in SOURCES:
        print(f"share_{s}_pct = {figures[f'share_{s}_pct']:.2f}")
        print(f"jitter_{s}_fs = {figures[f'jitter_{s}_fs']:.1f}")
    for k in ("pn_100k_dbc_hz", "pn_1m_dbc_hz", "pn_10m_dbc_hz"):
        print(f"{k} = {figures[k]:.2f}")
    dominant = max(SOURCES, key=lambda s: figures[f"share_{s}_pct"])
    print(f"# dominant source: {dominant} ({figures[f'share_{dominant}_pct']:.1f} % of the "
          f"mean-square jitter); the specification's row 4 asks at most {ROW_PS} ps "
          f"(stretch {STRETCH_PS} ps) at typical")
    print(f"# the oscillator's share is its own devices (pairs, tail, coil, bank, varactors, loads);")
    print(f"#   bias is the bias block's noise into the pump and into the oscillator's tail")
    pn_free = ssb_dbc(free)
    print("# vco_free_pn_*: the oscillator's devices (with the bias's into its tail), free-running,")
    print("#   direct paths only (budget estimate)")
    for label, at in (("1m", 1e6), ("10m", 1e7)):
        print(f"vco_free_pn_{label}_dbc_hz = {float(np.interp(math.log(at), np.log(f), pn_free)):.2f}")
    print(f"band = {band}")
    print(f"vctrl_lock_v = {v_lock:.4f}")
    print(f"f0_ghz = {f0 / 1e9:.5f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"# loop inputs from {'athalf/blockparams.py (run here)' if inputs['source'] == 'blockparams' else 'this bench runs'}")
    print(f"loop_inputs_blockparams = {int(inputs['source'] == 'blockparams')}")
    print(f"icp_gain_ua = {icp * 1e6:.2f}")
    if inputs["widths"]:
        print(f"ib_cp_ua = {inputs['ib_cp'] * 1e6:.3f}")
        print(f"q_zero_fc = {inputs['q_zero'] * 1e15:.3f}")
        print(f"pulse_up_ps = {inputs['widths'][0] * 1e12:.1f}")
        print(f"pulse_dn_ps = {inputs['widths'][1] * 1e12:.1f}")
    print(f"reset_overlap_ps = {inputs['overlap'] * 1e12:.1f}")
    print(f"pump_duty_pct = {duty * 100:.3f}")
    print(f"r_kohm = {r / 1e3:.3f}")
    print(f"c1_pf = {c1 * 1e12:.3f}")
    print(f"c2_pf = {c2 * 1e12:.4f}")
    print("# check: this bench's own filter fit and C2 parts (held vctrl, cycle-mean varactor C)")
    print(f"r_check_kohm = {r_own / 1e3:.3f}")
    print(f"c1_check_pf = {c1_own * 1e12:.3f}")
    print(f"c2_filter_pf = {c2_lf * 1e12:.4f}")
    print(f"c2_varactor_pf = {c_var * 1e12:.4f}")
    print(f"c2_pump_pf = {c_pump * 1e12:.4f}")
    print(f"c2_check_pf = {c2_own * 1e12:.4f}")
    print(f"fc_mhz = {fc / 1e6:.3f}")
    print(f"f3db_mhz = {f3 / 1e6:.3f}")
    print(f"pm_deg = {pm:.2f}")
    print(f"tank_amp_v = {amp:.4f}")
    print(f"tank_cm_v = {cm:.4f}")
    print(f"q_max_pc = {q_max * 1e12:.4f}")
    print(f"gamma_rms_outp = {grms_p:.4f}")
    print(f"gamma_dc_outp = {gdc_p:.5f}")
    print(f"gamma_rms_tail = {grms_t:.4f}")
    print(f"gamma_dc_tail = {gdc_t:.5f}")
    for node in ("p", "t"):
        ph, st, sl, kap, whole = raw[node]
        tag = "outp" if node == "p" else "tail"
        print(f"isf_kicks_{tag} = {st.size}")
        print(f"isf_fit_resid_{tag}_pct = "
              f"{100 * np.std(st - fourier_eval(fits[node][0], ph)) / np.std(st):.2f}")
        kdc, krms = isf_figures(fits[node][2], 1.0)
        print(f"kappa_dc_{tag}_ppm = {kdc * 1e6:.1f}")
        print(f"kappa_rms_{tag}_ppm = {krms * 1e6:.1f}")
        wdc, wrms = isf_figures(fourier_fit(ph, whole), q_max)
        print(f"gamma_dc_{tag}_with_vctrl = {wdc:.5f}")
        print(f"gamma_rms_{tag}_with_vctrl = {wrms:.4f}")
    for stage, (st, kmax, slew) in dcc_parts.items():
        print(f"dcc_{stage}_slew_v_per_ns = {slew / 1e9:.3f}")
        print(f"dcc_{stage}_harmonics = {kmax}")
        print(f"dcc_{stage}_jitter_fs = {math.sqrt(integrate(f, st)) * 1e15:.2f}")
    print(f"dcc_cmp_threshold_mv = {th_cmp * 1e3:.3f}")
    print(f"dcc_drv_threshold_v = {th_drv:.4f}")
    for k, v in whatif.items():
        print(f"{k} = {v:.4f}")
    print("# whatif_*: this run's data recomputed: the pump current scaled with the filter rescaled")
    print("#   to keep the loop (its noise currents scale with it), the filter resized for another")
    print("#   bandwidth at this Icp and Kvco (3 to 6 MHz is the specification's row 3), and the")
    print("#   noise of every device that feeds the oscillator halved (about what doubling its")
    print("#   current might give; not simulated), and the tail's gate filter (vco XRF, XCF) with its")
    print("#   corner ten times lower (the bias's and the mirror's noise, and XRF's own, low-passed")
    print("#   there; e.g. XCF ten times larger)")
    if tail_corner:
        print(f"tail_filter_corner_mhz = {tail_corner / 1e6:.3f}")
    print(f"vctrl_path_change_pct = {vctrl_path_pct:.2f}")
    print(f"jitter_without_vctrl_path_ps = {jitter_direct:.4f}")
    print("# vctrl_path_change_pct: how much the charge that a kick pushes into vctrl (the loop sees")
    print("#   it as a current there) changes the oscillator devices' mean-square jitter (all groups),")
    print("#   against their direct paths alone; negative: the two paths partly cancel;")
    print("#   jitter_without_vctrl_path_ps: the whole budget without that path (a bound if the")
    print("#   cancellation were not there)")
    top = sorted(per_device.items(), key=lambda kv: -integrate(f, kv[1]))[:6]
    for name, s in top:
        share = 100 * integrate(f, s) / integrate(f, total)
        print(f"# top oscillator device: {name.replace('@', 'osc')} into {'/'.join(nodes[name])}: "
              f"{share:.2f} % of the total")
    if "--plot" in argv:
        if corner != "tt":
            print("# doc/phase_noise.png is the typical corner's: not written at this corner")
        else:
            curves = plot_curves(f, by_source, total, free, figures)
            plot(curves, run.get("label"), corners.ROOT / "doc" / "phase_noise.png")
            print(f"# plot label: {run.get('label')}")
            print("plot_written = 1")
    return 0


def main(folder, argv=()):
    label = None
    if "--plot" in argv:                 # the run's label, read at its start (athalf.runlabel)
        from . import runlabel
        label = runlabel.label(runlabel.bench_command("budget", argv), corners.current().name,
                               runlabel.budget(ngspice.netlist_text()))
    return report(dict(simulate(Path(folder)), label=label), argv)


PLOT_MARKS = (("100k", 1e5), ("1m", 1e6), ("10m", 1e7))


def plot_curves(f, by_source, total, free, figures):
    """The curves of doc/phase_noise.png, each (offsets Hz, L dBc/Hz): every source of
    BY_SOURCE, "total" (the same sum over the same grid as the figures' pn_*_dbc_hz, from
    summary_figures: the plot's total at 100 kHz, 1 and 10 MHz is the printed figure) and
    "free" (the oscillator's devices free-running); "marks", the printed figures themselves
    at their offsets. KeyError when FIGURES lacks one of them."""
    out = {name: (f, ssb_dbc(np.maximum(s, 1e-30))) for name, s in by_source.items()}
    out["total"] = (f, ssb_dbc(total))
    out["free"] = (f, ssb_dbc(free))
    out["marks"] = (np.array([at for _, at in PLOT_MARKS]),
                    np.array([figures[f"pn_{name}_dbc_hz"] for name, _ in PLOT_MARKS]))
    return out


def plot(curves, label, path):
    """doc/phase_noise.png: L(f) at the output by source (made by this bench with --plot),
    from plot_curves; LABEL (athalf.runlabel.label) its footer."""
    from . import plots

    if not label:
        raise BudgetError("doc/phase_noise.png needs its run's label")
    fig, axis = plots.plt.subplots(figsize=(6.4, 4.6), dpi=80)
    for name, (x, y) in curves.items():
        if name not in ("total", "free", "marks"):
            axis.semilogx(x, y, lw=1.0, label=name)
    axis.semilogx(*curves["total"], "k", lw=1.8, label="total (estimate)")
    axis.semilogx(*curves["free"], "k:", lw=0.9, label="oscillator's devices, free-running")
    at, value = curves["marks"]
    axis.semilogx(at, value, "ko", ms=4, mfc="none", label="pn_100k/1m/10m_dbc_hz (printed)")
    for x, y in zip(at, value):
        axis.annotate(f"{y:.1f}", (x, y), textcoords="offset points", xytext=(4, 8), fontsize=7)
    axis.set_xlabel("offset from 2.40 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_xlim(BAND)
    axis.set_ylim(-170, -60)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Phase noise by source at the output: budget ESTIMATE\n"
                   "(.noise and impulse sensitivity, not a noise simulation)", fontsize=8)
    plots.save(fig, path, label, dpi=80)
