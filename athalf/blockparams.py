"""Block parameters of the model at one corner, measured on the transistor blocks.

    measure(folder, corner=None, parts=None, jobs=2, table="full") -> dict

Runs short decks of the blocks at the corner through athalf.ngspice.header_text
($SIGNOFF_HEADER) and netlist_text ($SIGNOFF_NETLIST), at most JOBS ngspice runs at a
time, each in its own sub-folder of FOLDER, and returns the figures below (SI units).
PARTS selects a subset of PARTS (all when None); a part that needs another's figure
(the lock point of "vco") uses a stated default when that part is not asked for.

TABLE sets how much of the oscillator table "vco" measures:
  "full"  every code at every point of VCTRL_POINTS (48 points; measure's default, which
          no bench asks for now: the model and logic benches once did). band_lock is the code nearest
          2.40 GHz at the park voltage (lock_point).
  "loop"  the reduced table (the logic bench; the model bench when its cold start locks
          off the search's band, the loop bench when its band check moves off it): at the park
          voltage (park_v of "park", else PARK_DEFAULT) the codes that the logic's band
          search (athalf.search.search) counts, each measured when the search asks for it
          (4 or 5 codes), then the band that the search ends on and its neighbours
          (loop_bands) at the park voltage and at the two outer points (0.40 and 1.30 V):
          10 to 13 points, each its own transient. Each fully measured band's row is the
          quadratic through its three points (the park point standing for the middle one)
          read at VCTRL_POINTS, as in the full table. Every other band's row is a stated
          stand-in, not a measurement: the nearest fully measured band's quadratic scaled
          by the ratio that puts it through that band's point at the park voltage
          (reduced_table), which is its own measured point where the row has one, else the
          LC band law's stand-in (band_law: 1/f^2 linear in the code through the measured
          codes; every code is measured instead when the law misses one of them by more
          than BAND_LAW_FIT). The search's path, band and calibration read the counted codes
          only, and every code they count on the finished table is a measured one
          (reduced_row measures any that is not and searches again), so they are those of a
          table with every code measured at the park voltage; band_nearest likewise, with
          the stand-ins trusted within STAND_IN_TRUST. The model takes those rows as the
          full table's (behaviour.model_params needs all 16 bands), so a model run that
          leaves the fully measured bands runs on stand-ins; its own search counts the same
          codes as the transistors' and so meets measured points only. band_lock is the
          search's band (it is fully measured, or measure raises), and kvco, the pump and
          v_lock_v are measured there.
  "lock"  as "loop", but with the search's band alone measured at the two outer points
          (for a bench that reads the lock band's figures alone, as the budget and loop
          benches do, and the model bench, whose cold start's search reads the park points
          alone):
          6 or 7 points, every
          other band's row a stand-in on that band's shape; should the search on the finished
          table end on another band, that band is measured fully too. At tt with parts
          vco, filter and pump (a direct call, signoff's header and cells of the loop bench
          at 958135c): band_lock, v_lock_v, kvco_hz_per_v, icp_gain_a, pfd_reset_s, r_ohm,
          c1_f and c2_f equal to table "loop"'s, the outer points' run 51 s against 22 s.
Every table gives band_f_park_hz (each code's frequency at the park voltage on its row's
curve), band_search (athalf.search.search's code on them), band_nearest (athalf.search.nearest)
and search_cal_ok; the reduced tables also band_full (the fully measured codes),
band_stand_in (for each code -1 when measured, else the code whose shape it takes),
band_park_measured (the codes measured at the park voltage), band_park_stand_in (for each
code 1 when its park-voltage point is the band law's stand-in, else 0) and band_law_misfit
(the law's largest misfit on the measured codes, a share).

"vco" (benches/model_vco.sp: vco, bank, coil, the real bias, the div2_cml and dcc_pair
inputs as loads, and vctrl in the loop's condition: the real lf and an idle cp on it,
with the DC level set by a bench source through R_SET = 1 kohm: 40 times the filter's
impedance at the oscillator's frequency, so that the tank's ripple on vctrl is the loop's,
while the source holds vctrl's mean against the charge that the varactors shift as the
swing grows from the kick (with 100 Mohm from 4 ns on, that charge moved the window's
mean vctrl 45 to 64 mV off its aim at tt). The table's points take that charge through
R_START = 10 ohm until T_START (5 ns: the swing is full from about 2.5 ns) and R_SET from
200 ps later; the step run keeps R_SET all through. Each point's mean vctrl over the
window must lie within VCTRL_AIM of the source, and each band's frequencies are read at
the VCTRL_POINTS from the quadratic through its points at their measured means; the
varactors' series resistor (blocks/vco.spice, vtune) leaves the window's mean up to 3 mV
above the source at tt (vctrl_offset_max_v). Each operating point steps the sources
after plain Newton, not gmin (gminsteps=0: gmin stepping's iterates can overflow a
varactor's cosh, doc/failures/model-vco-op-cosh-overflow.md)):
  vctrl_points_v      VCTRL_POINTS
  band_f_hz           16 x len(vctrl_points_v): frequency of each band code at each point
                      (each point from its own operating point, frequency over
                      VCO_T_FROM..VCO_T_STOP, 10 to 14 ns)
  band_lock           the code whose frequency at the park voltage is nearest 2.40 GHz
                      (as the logic's search ends), v_lock_v its 2.40 GHz point on the
                      quadratic through the band's points
  kvco_hz_per_v       in band_lock near v_lock_v: the frequency step over the cycle-mean
                      vctrl step that a 50 mV step of the source makes at LOCK_T_STEP
                      (20 ns; vco_lock run, to LOCK_T_STOP = 36 ns). This figure moves
                      by up to 1 % when its run's vctrl moves by 1 mV (at tt, v_lock_v
                      -1 to +1 mV: +0.3 % to -1.05 %)
  c_var_f, c_cp_out_f the charge that the oscillator's vctrl pin (its varactors, behind
                      the tuning line's resistor) and the pump's output take in that step,
                      each over the cycle-mean vctrl step (read 13 to 16 ns after it)
  c_vctrl_extra_f     their sum and netlists/athalf.spice's 12 fF wire: the capacitance on
                      vctrl beside the filter
  r_tune_ohm          the oscillator's tuning line: the real part of its vctrl port's
                      impedance at its operating point, 20 to 200 MHz (a series resistor
                      into the varactors; 0 for none)
  tank_amp_v, tank_cm_v   single-ended peak amplitude and common mode there
  vco_push_hz_per_v   the supply's pushing in band_lock at v_lock_v: the frequency change over
                      the supply's change between vdd -PUSH and +PUSH (vcobench.PUSH, 5 %:
                      every supply of the deck moved, the band bits' levels with it, vctrl's
                      source held against ground), one table point at each supply
                      (run_vco_push, vcobench.pushing); the model's oscillator takes it (m_kpush). The
                      vco bench measures the same at band_240 and 0.85 V (pushing_mhz_per_v)
"filter" (an .ac of the lf cell at the corner, athalf.fits.fit_filter):
  r_ohm, c1_f, c2_block_f, lf_fit_worst; c2_f = c2_block_f + c_vctrl_extra_f (the
  loop's C2, all the capacitance on vctrl; c_vctrl_extra_f of LOADS_DEFAULT without "vco")
"pump" (benches/model_pump.sp: the real bias, pfd and cp, the lock_sampler on the PFD's nets as
in the macro, ref and fb through 100 ohm with
50 ps edges, vctrl held at v_lock_v, 0.85 V without "vco"; the time step set by the
truncation error with trtol=0.01, at most 50 ps. A fixed step of 2 ps (the deck before):
against it 5 ps moved icp_gain_a by -0.91 % at ff_cold (+0.11 % at tt), 3 ps by -0.12 %
there, and 4 ps stopped at ff_cold with "Timestep too small". Against that fixed 2 ps, on
the pump decks of `signoff sim signoff/athalf.toml model` at 3ecea1d (schematic, each
corner's own deck rerun alone, ngspice rusage): icp_gain_a +0.011 / -0.011 / +0.090 % at
tt / ss_hot / ff_cold, pfd_reset_s within 0.01 %, 4656 / 4551 / 4816 time points and
13.8 / 13.4 / 14.4 thousand Newton iterations against 19452 time points and 43.9 thousand
iterations at tt (the run's CPU 10.8 s against 29.9 s there, the machine shared); trtol
0.02 gave +0.031 / +0.04 / +0.10 % with 3844 / 3673 / 3931 points; at most 20 ps, trtol
0.3 and 1 gave -0.74 % and -1.8 % at tt):
  icp_gain_a          PFD and pump's gain near zero: mean pump current = icp_gain_a x
                      phase_error_rad / (2 pi); the least-squares slope of charge per
                      reference cycle against fb's offset over PUMP_OFFSETS
  pfd_reset_s         mean width of up's and dn's reset pulses at zero offset
"park" (benches/model_park.sp, two runs of it (park_deck): operating points of the real
bias and cp, up held on and hold low, at each trim code, and of vctrl from 0 to vdd
(compliance_points) at trim code 4, of that pump (from COMPLIANCE_REF up: no figure reads
its current below; 26 operating points against 53 at 1.8 V, the up deck's run 3.4 s of CPU
against 6.1 s at tt, every printed current equal) and of a second with dn held on (all
the points), each on its own bias block; then a transient of a third pump parking the lf
from 0.40 V):
  icp_dc_a            the pump's up current at trim code 4 (default), vctrl 0.85 V
  icp_dn_dc_a         the dn current there (the sweep's third pump)
  icp_up_max_v        the pump's compliance near vdd: the vctrl where the up current has
                      fallen COMPLIANCE_DROP (10 %) below its value at COMPLIANCE_REF (0.85 V),
                      going up from there (compliance, linear between the points)
  icp_dn_min_v        near ground: the vctrl where the dn current has fallen 10 % below its
                      value at 0.85 V, going down from there
  icp_dn_max_v        the dn current's edge towards vdd: where it falls 10 % going up from
                      0.85 V (the transistor pump's dn current stops above about 1.35 V at
                      tt); the model's pump fades its dn current there as at icp_dn_min_v
  icp_up_max_fade_v, icp_dn_min_fade_v, icp_dn_max_fade_v  each edge's fade width: the
                      tanh step of the model's pump (fade; 90 % at the edge) whose width fits
                      the current over its value at 0.85 V best, least squares over the
                      sweep's points from 0.85 V towards that edge (fade_width)
  icp_codes_a         the up current of codes 0..7; icp_trim_lsb the least-squares step a
                      code as a fraction of code 4's
  ib_cp_a             the bias's current into the pump's diode
  park_v              vctrl at the end of the park (hold high from PARK_T0)
  park_i_a, park_g_s, park_tau_s  the park buffer as h I, I = i tanh(g (park_v - v) / i),
                      its drive h lagging hold's rise by tau (tau dh/dt = 1 - h, h = 0 at
                      the rise), fitted to the park transient on the lf's fitted R, C1, C2
                      (+ PARK_CP_C) (fit_park)
  park_fit_rms_v      that fit's rms misfit
  park_10mv_s         hold to vctrl within 10 mV of park_v
"divider" (benches/fbdiv.sp through athalf.divbench.deck: the tank as a sine at the
corner's amplitude and common mode, a 20 uA sink for ib):
  fb_delay_s          the tank's rising crossing to fb's rising edge at vdd/2 (mean)
  fb50_delay_s        fb's rising edge to fb50's rising edge (mean)
"bias" (benches/bias.sp: its copy x4, en rising at 3 us through 1 kohm, diode loads):
  bias_start_s        en to the last of the six currents within 5 % of its final value
  ib_cp_bias_a        that copy's ib_cp at the end
"dcc" (benches/model_dcc.sp: the detector alone, the real bias, clk_out's edges, the trim
pair's gate load on errp and errn, time step at most 5 ps (against 2 ps: the detector's
slopes within 0.5 %, dcc_gdet_a, dcc_c_f, dcc_d0 and dcc_tau_s within 0.13 % at tt,
ss_hot and ff_cold); then the pair, comparator and driver with errp and errn from
sources):
  dcc_gdet_a          detector gain: d(errp - errn)/dt = (dcc_gdet_a / dcc_c_f) (D - dcc_d0)
                      for a clock of duty D (A per unit duty)
  dcc_c_f             the capacitance that sets that slope: a test current DCC_TEST into
                      errp and out of errn over the slope it adds
  dcc_d0              the duty at which the detector's slope is zero
  dcc_k_per_v         the trim pair's duty per volt of errp - errn (unit duty per V),
                      over +-DCC_DV; dcc_draw the duty with errp = errn (uncorrected)
  dcc_tau_s           C / |G k|, the first-order loop's time constant; dcc_negative 1 when
                      the measured signs make negative feedback (else measure raises)
"sampler" (benches/lock_sampler.sp: the pfd, the real pump on its outputs with ib from a
20 uA bench sink and vctrl held at 0.85 V, and lock_sampler on ref, fb, up and dn as in the
macro; ref and fb through 50 ohm with 50 ps edges and the macro's wire loads; one transient
whose fb steps through SAMPLER_OFFSETS, one reference cycle an offset after SAMPLER_LEAD
cycles at zero; pok read in the middle of each cycle, sampler_thresholds):
  tau_lag_s           pok falls through vdd/2 with fb this much later than ref
  tau_lead_s          the same with fb this much earlier

Also: corner, vdd, parts (the parts run) and wall_s (each run's seconds) and
wall_total_s. Wall time, every part, one run at a time (jobs=1, as the loop and logic
benches ask), on the 8-core machine with other runs beside it, this deck set against the
earlier one (the table's window 11 to 16 ns with 1 kohm from the start, the detector's
deck at 2 ps) run at the same time: tt 207 s against 223 s (the table 157 against 174 s,
dcc_det 2.9 against 4.4 s; then pump 21, vco_lock 9, park 6, divider 6, bias 3,
dcc_trim 1.2, tuning and filter 0.7 s); ss_hot 191 s against 234 s (the table 142
against 173 s). The reduced table (table "loop", 22 transient points of the oscillator
deck against 48) in the loop bench at tt (`signoff sim signoff/athalf.toml loop --corner
tt`, jobs=1, the machine shared with other runs): the block parameters took 278 to 317 s
of wall time (274 to 309 s of ngspice CPU; the park row 111 s, the three bands' outer
points 53 s) against 554 s with the full table in the same bench before (its table 7.0
minutes). CPU seconds of the ngspice runs (each run's rusage as a child process), one
direct call measure(folder, "tt", jobs=1, table="loop") with the header and cells that
signoff gave the loop bench at tt in the clean-clone CI run at 958135c, the machine shared:
412 s with the whole park row and the park deck in one run (park 94, park row 137 for 16
codes, the bands' outer points 60, pump 58, vco_lock 25, divider 14, dcc_det 10, dcc_trim
7, bias 4.5, tuning and filter 1); 220 s with the row measured where the search reads it
(four codes at tt, one run each, 43 s), the park deck's parts in three runs (the up
pump's operating points 7.8 s, the dn pump's 5.6 s, the transient 3.1 s) and the pump's
run 6.4 ns shorter (45 s), the unchanged decks 10 to 20 % slower with the machine's load
(the bands' outer points 59 s, vco_lock 23 s); every figure equal but the stand-in codes'
rows (band_f_hz, band_f_park_hz: at most 0.015 % apart, code 0) and the park fit's
park_i_a and park_g_s (3e-6 apart, the fit's own convergence; the fit then had no lag). The pump's deck stepped by
its truncation error (at most 50 ps, trtol=0.01) against a fixed 2 ps, and the up current's
operating points from COMPLIANCE_REF up, at 3ecea1d's model bench at tt (each ngspice run's
rusage, one at a time, the machine shared): the pump's run 4656 time points, 13.8 thousand
Newton iterations and 8.4 s of CPU against 19452, 43.9 thousand and 24 s; the up
current's run 26 operating points and 3.4 s against 53 and 6.1 s. The pump's figure so
stepped moves with the steps' placement: a held vctrl moved by 0.1 uV moved icp_gain_a by
up to 0.04 % at ss_hot (four runs 119.147 to 119.194 uA; the fixed 2 ps 119.160 uA at
two of them, equal to 8 digits).
Every run that fails or a figure that can't be made raises BlockParamError (or
ngspice.NgspiceError / waves.WaveError), never a zero.
"""
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import integrate, optimize

from . import corners, divbench, fits, ngspice, pumpbench, vcobench, waves
from . import search as searchrule

ROOT = corners.ROOT
PARTS = ("vco", "filter", "pump", "park", "divider", "bias", "dcc", "sampler")
TABLES = ("full", "loop", "lock")
F_TARGET = 2.40e9
F_REF = 200e6
PERIOD_REF = 1 / F_REF
VCTRL_POINTS = (0.40, 0.85, 1.30)
PARK_DEFAULT = 0.85             # doc/blocks.md, when "park" is not asked for
R_SET = 1e3                     # ohm: the vctrl source's resistance in the vco decks
R_START = 10.0                  # ohm: ... until T_START, then R_SET (a 200 ps ramp)
T_START = 5e-9
VCTRL_AIM = 0.030               # V: a point's mean vctrl must lie this near the source
WIRE_VCTRL = 12e-15             # F: netlists/athalf.spice, Ccw_vctrl
LOADS_DEFAULT = 0.92e-12        # F: blocks/lf.spice header (varactors, pump, wires) w/o "vco"
# s: max time step of the vco decks: the loop bench's own (1/50 of the period at 2.40 GHz,
# athalf/loopbench.py STEP). Under the trapezoidal rule an oscillator runs slow by about
# (w h)^2 / 12 of its frequency at a step h: 0.13 % (3.2 MHz) at this step, 0.07 % at 6 ps.
# The model stands for the transistor loop as ngspice runs it, so its table carries the
# same error (doc/failures/model-table-time-step.md).
VCO_STEP = 1 / (F_TARGET * 50)
# The oscillator's frequency settles in about 15 ns from the kick at 0.2 ns (the varactors'
# well node vtune behind its resistor, blocks/vco.spice; band 7 at tt with 1 kohm from the
# start: 9 MHz above its final value at 6 ns, 0.9 MHz at 12 ns, 0.2 MHz at 16 ns). The
# start-up's charge first goes to the source through R_START; with it the window 10 to
# 14 ns gave each band's frequencies at the points within 0.012 % of the 11 to 16 ns window
# with 1 kohm from the start (bands 0, 7 and 15 at tt).
VCO_T_STOP = 14e-9
VCO_T_FROM = 10e-9              # frequency window VCO_T_FROM..VCO_T_STOP
# the reduced table's stand-ins at the park voltage (band_law, reduced_row): the law's
# largest misfit on the measured codes before every code is measured instead, and the
# share of its value within which a stand-in is trusted when judging the nearest band.
# On the clean-clone CI run's rows at 958135c (all 16 codes measured at the park voltage),
# the law through the codes that the search counts (4 a corner) missed the measured codes
# by at most 0.006 / 0.014 / 0.009 % (tt / ss_hot / ff_cold) and the other codes by at most
# 0.014 / 0.048 / 0.026 %; a band is 1.0 to 1.7 % from the next. A direct call of measure
# at ss_hot with that run's header and cells measured codes 4, 5, 6 and 8 (band 5, the law's
# misfit 0.008 %), its stand-ins within 0.046 % of that run's row (code 0), and every block
# figure that the run's model bench printed at ss_hot came out equal at its printed digits.
BAND_LAW_FIT = 5e-4
STAND_IN_TRUST = 5e-3
LOCK_T_STEP = 20e-9             # vco_lock: the source steps by LOCK_DV here
LOCK_T_STOP = 36e-9             # (the step settles with about 3 ns)
LOCK_DV = 0.05
LOCK_WINDOW = 3e-9              # cycle means over this long before the step and at the end
PUMP_OFFSETS = (-10e-12, 0.0, 10e-12)
# cycles: before the first offset, then a cycle to settle and one to measure at each offset
# (the charge of the cycle after a 10 ps change is within 0.01 fC of the next ones at tt)
PUMP_LEAD, PUMP_SETTLE, PUMP_MEASURE = 2, 1, 1
# s: the reference's first rising edge (the run starts from its operating point with both
# clocks low, which nothing moves before it), and the run's end after the last measured
# cycle's window (against the first edge at 5 ns and the end a whole period after the last
# edge: icp_gain_a, the charges and pfd_reset_s within 1e-11 of their values at tt, the run
# 54 to 58 s of ngspice CPU against 45 s; one lead cycle instead of two would save 5 s more
# and moved icp_gain_a by 2.5e-5 at tt: not taken)
PUMP_T_FIRST = 1e-9
PUMP_T_TAIL = 0.1e-9
# V: the specification's supply, 1.8 V +-5 % (section "Purpose"); the pushing measurement stays
# within it (push_supplies): at slow transistors, -40 C the oscillator did not start at 1.62 V
SUPPLY_RANGE = (1.71, 1.89)
PARK_T0 = 20e-9
PARK_T_STOP = 1.6e-6
PARK_FIT = 0.03                 # largest rms misfit of the park model, share of the span
PARK_FIT_EVALS = 100            # park model runs at most in each of fit_park's refinements
# S: the park's conductance at most, a hundred times the fitted 0.18 to 0.46 mS: a refinement
# that strays to 1e6 S (seen on a 3 ns lag) makes the model so stiff that one run took 241 s
PARK_GMAX = 0.1
PARK_IMAX = 300e-6              # A: the park's current at most: the pump buffer a1's two tails (150 uA each)
PARK_CP_C = 0.2e-12             # F: the pump's output and wires on the park deck's vctrl
COMPLIANCE_REF = 0.85           # V: the pump's currents are judged against their value here
COMPLIANCE_DROP = 0.10          # share of that value: the compliance's edge
# V: the compliance's operating points: this far apart from 0 to 0.20 V (the dn current's
# edge, steep: 96 to 35 uA from 0.10 to 0.02 V at tt), then COMPLIANCE_COARSE to 1.30 V
# (both currents flat), then COMPLIANCE_HIGH to vdd (the up current's edge, smooth). On a
# 5 mV dc sweep at tt these points moved the up edge by 0.03 mV and the dn edge by 1.0 mV.
# Every point costs an operating point with gmin stepping (the ops of this deck do not
# converge without it): 1.5 s each at tt with the park's pump and filter in the same deck,
# 0.33 s each on the two pumps alone, 0.13 s on one pump alone (park_deck: benches/model_park.sp).
# A .dc sweep of the source is no cheaper: with the previous point as its start, ngspice
# still stepped gmin at every point of it (0.6 to 2 s a point at tt).
# V: the bounds of an edge's fitted fade width (fade_width); a fit at either bound raises
FADE_MIN, FADE_MAX = 0.002, 1.0
COMPLIANCE_FINE = 0.01
COMPLIANCE_COARSE = 0.10
COMPLIANCE_HIGH = 0.025
BIAS_T_EN = 3e-6
BIAS_BAND = 0.05
DCC_F = 2.4e9
DCC_DUTIES = (0.45, 0.55)
DCC_TEST = 2e-6                 # A: test current into errp, out of errn
DCC_DV = 0.01                   # V: errp - errn of the trim runs, +- this
DCC_GATE = 31e-15               # F a side: dcc_pair's trim gate (24.8 fF) and its wire (6 fF)
DCC_T_STOP = 5e-9
DCC_T_FROM = 1.5e-9             # slope fitted over T_FROM..T_STOP (en rises at 0.5 ns)
# the lock sampler's staircase (benches/lock_sampler.sp): SAMPLER_LEAD reference cycles at
# zero offset, then one cycle at each offset of SAMPLER_OFFSETS (fb's edge minus ref's, s):
# -SAMPLER_SPAN to -SAMPLER_INNER, zero, and SAMPLER_INNER to SAMPLER_SPAN, by SAMPLER_STEP:
# a threshold is read to half a step. The span leaves out the offsets inside +-SAMPLER_INNER,
# where pok reads high at every corner measured (the thresholds 55.5 to 73.5 ps at tt, ss_hot
# and ff_cold, 40.5 ps at the crossed corner ff_hot, the least; blocks/lock_sampler.spice),
# and those past SAMPLER_SPAN (ss_cold's 100.5 ps, the most): 65 cycles where the whole span
# of +-150 ps by 3 ps took 103, the run's cost in every bench that measures block parameters
# (22 to 24 s of the model bench's block parameters at tt and ff_cold, the longest part
# after the oscillator's table).
SAMPLER_SPAN = 120e-12
SAMPLER_INNER = 30e-12
SAMPLER_STEP = 3e-12
_SAMPLER_SIDE = tuple(k * SAMPLER_STEP for k in range(round(SAMPLER_INNER / SAMPLER_STEP),
                                                      round(SAMPLER_SPAN / SAMPLER_STEP) + 1))
SAMPLER_OFFSETS = tuple(-x for x in reversed(_SAMPLER_SIDE)) + (0.0,) + _SAMPLER_SIDE
SAMPLER_LEAD = 2
SAMPLER_T_FIRST = 1e-9          # s: ref's first rising edge
SAMPLER_EDGE = 50e-12           # s: 0 to 100 % ramp of ref's and fb's edges
SAMPLER_HIGH, SAMPLER_LOW = 0.9, 0.1   # shares of vdd: pok read high above, low below
SAMPLER_BLUR = 2                # readings of any level allowed between a side's highs and lows


class BlockParamError(RuntimeError):
    pass


# ---------------------------------------------------------------- measurements on data

def _fitted(fn, *args):
    """FN(*ARGS), an athalf.fits function, with its FitError raised as BlockParamError."""
    try:
        return fn(*args)
    except fits.FitError as error:
        raise BlockParamError(str(error)) from None


def _finite(*arrays):
    """athalf.fits.finite, raising BlockParamError."""
    return _fitted(fits.finite, *arrays)


def quadratic(v, f):
    """athalf.fits.quadratic (a, b, c of f = a + b x + c x^2, x = v - the middle point),
    raising BlockParamError."""
    return _fitted(fits.quadratic, v, f)


def lock_point(vpoints, table, park_v, target=F_TARGET):
    """(band, v_lock): the band code whose frequency at park_v (on its quadratic) is nearest
    TARGET, and the vctrl where that quadratic gives TARGET (the root nearest park_v)."""
    table = np.asarray(table, dtype=float)
    vpoints = np.asarray(vpoints, dtype=float)
    if table.ndim != 2 or table.shape[1] != vpoints.size or table.shape[0] < 1:
        raise BlockParamError(f"the band table is {table.shape}, not codes x {vpoints.size} points")
    band = int(np.argmin(np.abs(park_frequencies(vpoints, table, park_v) - target)))
    return band, lock_voltage(vpoints, table[band], park_v, target, band)


def park_frequencies(vpoints, table, park_v):
    """Each row's frequency at PARK_V on the quadratic through its points."""
    vpoints = np.asarray(vpoints, dtype=float)
    mid = vpoints[vpoints.size // 2]
    fits = [quadratic(vpoints, row) for row in np.asarray(table, dtype=float)]
    return np.array([a + b * (park_v - mid) + c * (park_v - mid) ** 2 for a, b, c in fits])


def lock_voltage(vpoints, row, park_v, target=F_TARGET, band=None):
    """The vctrl where the quadratic through one band's ROW (its frequencies at VPOINTS) gives
    TARGET: of its two roots, the one nearest PARK_V."""
    vpoints = np.asarray(vpoints, dtype=float)
    mid = vpoints[vpoints.size // 2]
    a, b, c = quadratic(vpoints, row)
    # roots of c x^2 + b x + (a - target), in the form that loses no digits when c is small
    disc = b * b - 4 * c * (a - target)
    roots = []
    if disc >= 0 and (b or c):
        q = -0.5 * (b + math.copysign(math.sqrt(disc), b))
        if q:
            roots.append((a - target) / q)
        if c:
            roots.append(q / c)
    if not roots:
        name = "the band" if band is None else f"band {band}"
        raise BlockParamError(f"{name}'s quadratic never reaches {target / 1e9:.4g} GHz")
    x = min(roots, key=lambda r: abs(r + mid - park_v))
    return float(x + mid)


def cycle_means(t, y, edges):
    """Mean of y (time-weighted, trapezoids) over each period between successive EDGES:
    returns the periods' middles and means."""
    t, y = _finite(t, y)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise BlockParamError("cycle means need two or more rising edges")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise BlockParamError("an edge lies outside the data")
    area = integrate.cumulative_trapezoid(y, t, initial=0.0)
    at = np.interp(edges, t, area)
    return 0.5 * (edges[1:] + edges[:-1]), np.diff(at) / np.diff(edges)


def window_mean(middles, means, t0, t1):
    """Mean of the cycle means whose middle lies in [t0, t1]; raises when there is none."""
    middles = np.asarray(middles, dtype=float)
    pick = (middles >= t0) & (middles <= t1)
    if not np.any(pick):
        raise BlockParamError(f"no whole cycle between {t0:g} and {t1:g} s")
    return float(np.mean(np.asarray(means)[pick]))


def step_figures(t, vp, vn, vctrl, i_pins, t_step, window=LOCK_WINDOW):
    """kvco (Hz/V) and the capacitance (F) of the pins whose summed current is I_PINS (A,
    into the pins), from a run where vctrl steps at t_step: the frequency and the cycle-mean
    vctrl over WINDOW before the step and over the last WINDOW; the charge into the pins
    (its cycle mean) over the same change of vctrl."""
    t, vp, vn, vctrl, i_pins = _finite(t, vp, vn, vctrl, i_pins)
    edges = waves.crossings(t, vp - vn, 0.0, "rise")
    if edges.size < 10:
        raise BlockParamError(f"the oscillator made {edges.size} rising crossings, not 10 or more")
    mid, v_cyc = cycle_means(t, vctrl, edges)
    q = integrate.cumulative_trapezoid(i_pins, t, initial=0.0)
    _, q_cyc = cycle_means(t, q, edges)
    f_cyc = 1.0 / np.diff(edges)
    before = (t_step - window, t_step)
    after = (edges[-1] - window, edges[-1])
    dv = window_mean(mid, v_cyc, *after) - window_mean(mid, v_cyc, *before)
    if abs(dv) < 1e-3:
        raise BlockParamError(f"vctrl moved {dv * 1e3:.3g} mV in the step, too little to measure")
    df = window_mean(mid, f_cyc, *after) - window_mean(mid, f_cyc, *before)
    dq = window_mean(mid, q_cyc, *after) - window_mean(mid, q_cyc, *before)
    return df / dv, dq / dv


def gain_near_zero(offsets, charges):
    """The least-squares slope of charge per cycle (C) against offset (s): A."""
    x, q = _finite(offsets, charges)
    if x.size < 2 or np.ptp(x) <= 0:
        raise BlockParamError("a gain needs two or more distinct offsets")
    return float(np.polyfit(x, q, 1)[0])


def settle_time(t, y, start, band=BIAS_BAND):
    """Time after START at which |y - final| last comes within BAND x |final| to stay
    (final = the last sample); raises when final is 0, or when y is outside the band in the
    last tenth of the span after START (not seen to settle)."""
    t, y = _finite(t, y)
    final = y[-1]
    if final == 0:
        raise BlockParamError("the final value is zero: no band to settle into")
    if start >= t[-1]:
        raise BlockParamError("the start lies after the data")
    out = (np.abs(y - final) > band * abs(final)) & (t >= start)
    if not np.any(out):
        return 0.0
    k = int(np.nonzero(out)[0][-1])
    if k + 1 >= t.size or t[-1] - t[k + 1] < 0.1 * (t[-1] - start):
        raise BlockParamError("the signal has not settled by the end of the run")
    return float(t[k + 1] - start)


def park_model(t, v0, vm0, r, c1, c2, vpark, imax, g, tau):
    """vctrl of the park model on R-C1-C2: C2 dv/dt = h I(v) - (v - vm)/R, C1 dvm/dt =
    (v - vm)/R, I = imax tanh(g (vpark - v) / imax), the buffer's drive h lagging hold's
    rise at t = 0 by TAU (s), dh/dt = (1 - h)/tau, h(0) = 0, from v(0) = v0, vm(0) = vm0."""
    if not tau > 0:
        raise BlockParamError(f"the park model's lag is {tau!r} s, not above 0")

    def rhs(_, y):
        v, vm, h = y
        i = imax * math.tanh(g * (vpark - v) / imax)
        return [(h * i - (v - vm) / r) / c2, (v - vm) / (r * c1), (1 - h) / tau]
    sol = integrate.solve_ivp(rhs, (t[0], t[-1]), [v0, vm0, 0.0], t_eval=t, method="LSODA",
                              rtol=1e-7, atol=1e-9)
    if not sol.success:
        raise BlockParamError(f"the park model did not integrate: {sol.message}")
    return sol.y[0]


def fit_park(t, v, vm, r, c1, c2):
    """(park_v, imax, g, tau, rms misfit) of the park model (park_model) that fits vctrl
    V(t) from hold's rise (t[0]), with the filter's mid node VM at t[0]; park_v is the last
    sample; tau is the lag of the buffer's drive (its current building up after hold's
    rise). A misfit of more than PARK_FIT of the span, rms, raises."""
    t, v = _finite(t, v)
    if np.any(np.diff(t) <= 0):
        raise BlockParamError("the park transient's times do not rise")
    if not (np.isfinite(vm) and np.all(np.isfinite([r, c1, c2])) and min(r, c1, c2) > 0):
        raise BlockParamError(f"the park's filter is not R, C1, C2 above 0 with a finite mid "
                              f"node: {r!r}, {c1!r}, {c2!r}, {vm!r}")
    vpark = float(v[-1])
    span = abs(vpark - v[0])
    if span < 0.05:
        raise BlockParamError(f"vctrl moved {span * 1e3:.3g} mV in the park, too little to fit")
    # a grid that is fine at the start (the buffer charging C2) and coarse later (C1
    # charging through R)
    grid = np.unique(np.concatenate([np.linspace(t[0], t[0] + 0.05 * (t[-1] - t[0]), 100),
                                     np.linspace(t[0], t[-1], 300)]))
    vg = np.interp(grid, t, v)

    def misfit(p):
        imax, g, tau = np.exp(p)
        return park_model(grid - grid[0], v[0], vm, r, c1, c2, vpark, min(imax, PARK_IMAX),
                          min(g, PARK_GMAX), tau) - vg

    # a slow start is either the current's limit (small imax) or the lag (large tau): the
    # best start of each imax is refined, and the lowest misfit kept; a refinement that
    # wanders where the model does not integrate is dropped, and raises when none is left
    cost = lambda p: float(np.sum(misfit(p) ** 2))
    guesses = [min((np.log([i, g, tau]) for g in (0.1e-3, 0.3e-3, 1e-3, 3e-3)
                    for tau in (2e-9, 8e-9, 30e-9)), key=cost)
               for i in (10e-6, 30e-6, 100e-6, 250e-6)]
    # g at most PARK_GMAX and imax at most PARK_IMAX (misfit clips both): from 0.40 V the lag,
    # not the limit, shapes the transient, and the misfit stops moving with imax above about
    # 200 uA (at slow transistors, -40 C, an unclipped fit ended at 1.13 A with the same misfit
    # as at 300 uA), so the bound is what the buffer can give
    fitted, failed = [], None
    for p in guesses:
        try:
            fitted.append(optimize.least_squares(misfit, p, diff_step=1e-3, max_nfev=PARK_FIT_EVALS).x)
        except BlockParamError as error:
            failed = error
    if not fitted:
        raise failed
    best = min(fitted, key=cost)
    imax, g, tau = np.exp(best)
    imax, g = min(imax, PARK_IMAX), min(g, PARK_GMAX)
    rms = float(np.sqrt(np.mean(misfit(best) ** 2)))
    if rms > PARK_FIT * span:
        raise BlockParamError(f"the park model misses the park transient by {rms * 1e3:.3g} mV rms")
    return vpark, float(imax), float(g), float(tau), rms


def slope(t, y, t0, t1):
    """Least-squares slope of y over [t0, t1] (units of y per s)."""
    t, y = _finite(t, y)
    pick = (t >= t0) & (t <= t1)
    if np.count_nonzero(pick) < 3:
        raise BlockParamError(f"fewer than three points between {t0:g} and {t1:g} s")
    return float(np.polyfit(t[pick], y[pick], 1)[0])


def _sampler_side(offsets, levels, vdd):
    """The |offset| (s) at which pok flips on one side of zero: OFFSETS from zero outwards,
    LEVELS pok's there. From zero the side must read high (above SAMPLER_HIGH vdd), and from
    some offset on low (below SAMPLER_LOW vdd) to its end; between the last high of the
    first run and the first low of the last run at most SAMPLER_BLUR readings may lie, at
    any level (the flop's sampling right on its threshold: the dynamic flop has no
    regeneration, so a marginal sample leaves a level between the rails, and the next
    offsets can read either way). The flip is the middle between that high and that low
    (read to half their distance). Raises BlockParamError otherwise."""
    high = levels > SAMPLER_HIGH * vdd
    low = levels < SAMPLER_LOW * vdd
    side = "lag (fb late)" if offsets[-1] > 0 else "lead (fb early)"
    if not high[0]:
        raise BlockParamError(f"pok reads {levels[0]:.3g} V at offset {offsets[0] * 1e12:.4g} ps, "
                              "the nearest to zero: not high")
    if not low[-1]:
        raise BlockParamError(f"pok does not fall on the {side} side within "
                              f"{abs(offsets[-1]) * 1e12:.4g} ps")
    last_high = int(np.flatnonzero(~high)[0]) - 1
    first_low = int(np.flatnonzero(~low)[-1]) + 1
    if first_low - last_high - 1 > SAMPLER_BLUR:
        raise BlockParamError(f"pok's levels on the {side} side do not fall from high to low within "
                              f"{SAMPLER_BLUR} readings: high to {abs(offsets[last_high]) * 1e12:.4g} ps, "
                              f"low from {abs(offsets[first_low]) * 1e12:.4g} ps")
    return float(abs(offsets[last_high] + offsets[first_low]) / 2)


def sampler_thresholds(offsets, levels, vdd):
    """(tau_lag_s, tau_lead_s) of the lock sampler from pok's level LEVELS (V) read after
    each pair of edges whose offset (fb's edge minus ref's, s) is OFFSETS, which must hold
    zero and offsets of both signs. On each side of zero pok must read high, then low to the
    side's end, with at most SAMPLER_BLUR readings of any level between (_sampler_side);
    tau_lag is the offset where it flips with fb late, tau_lead the same with fb early (a
    positive figure). Raises BlockParamError otherwise (a
    level garbled or out of order, no flip on a side, a missing or doubled offset)."""
    offsets = np.asarray(offsets, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if offsets.ndim != 1 or offsets.shape != levels.shape or offsets.size < 5:
        raise BlockParamError(f"{offsets.size} offsets against {levels.size} pok levels")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(levels))):
        raise BlockParamError("an offset or a pok level is not a number")
    order = np.argsort(offsets, kind="stable")
    offsets, levels = offsets[order], levels[order]
    if np.any(np.diff(offsets) <= 0):
        raise BlockParamError("an offset appears twice")
    zero = np.flatnonzero(offsets == 0)
    if zero.size != 1 or zero[0] < 2 or zero[0] > offsets.size - 3:
        raise BlockParamError("the offsets must hold zero and at least two of each sign")
    z = int(zero[0])
    tau_lag = _sampler_side(offsets[z:], levels[z:], vdd)
    tau_lead = _sampler_side(offsets[z::-1], levels[z::-1], vdd)
    return tau_lag, tau_lead


def dcc_loop(duties, slopes, slope_test, test_current, dv, duty_lo, duty_hi, duty_raw):
    """The corrector's first-order loop from the detector's slopes of x = errp - errn at
    two duties (SLOPES at DUTIES, V/s), the slope at the second duty with TEST_CURRENT into
    errp and out of errn (SLOPE_TEST), and the output duty with errp - errn at -dv and +dv
    (DUTY_LO, DUTY_HI) and at 0 (DUTY_RAW): G (A per unit duty), C (F), D0, k (per V),
    tau (s) and whether the signs make negative feedback."""
    (d1, d2), (s1, s2) = duties, slopes
    if d2 == d1 or dv <= 0 or test_current == 0:
        raise BlockParamError("the corrector's loop needs two duties, a test current and a step")
    added = slope_test - s2
    if added * test_current <= 0:
        raise BlockParamError("the test current did not move errp - errn its own way")
    c = test_current / added
    g = c * (s2 - s1) / (d2 - d1)
    d0 = d1 - s1 * (d2 - d1) / (s2 - s1)
    k = (duty_hi - duty_lo) / (2 * dv)
    if g == 0 or k == 0:
        raise BlockParamError("the detector or the trim pair has no gain")
    # dD/dt = k dx/dt = k (G/C)(D - D0): negative feedback when k G < 0
    negative = k * g < 0
    return {"dcc_gdet_a": abs(g), "dcc_c_f": c, "dcc_d0": d0, "dcc_k_per_v": abs(k),
            "dcc_draw": duty_raw, "dcc_tau_s": c / abs(g * k), "dcc_negative": int(negative)}


# ---------------------------------------------------------------- decks

def _supply(header, corner):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.M | re.I)
    return float(match[1]) if match else corner.vdd


def _need_cells(netlist, *cells):
    missing = [c for c in cells if not ngspice.has_cell(netlist, c)]
    if missing:
        raise BlockParamError(f"the netlist has no cell {', '.join(missing)}")


def _template(name, **marks):
    """benches/NAME with each @KEY@ replaced (every mark used, none left)."""
    text = (ROOT / "benches" / name).read_text()
    used = set(re.findall(r"@(\w+)@", text))
    if used != set(marks):
        raise BlockParamError(f"benches/{name}: marks {sorted(used)} against values {sorted(marks)}")
    return re.sub(r"@(\w+)@", lambda m: str(marks[m[1]]), text)


START_CODE = 15     # the operating points' guess: band code 15's solution (vco_start)
START_NUDGES = (1e-3, -1e-3, 5e-3, -5e-3, 20e-3, -20e-3)   # V: a failing level's guesses, in turn
START_VCTRL = 1e-3  # V: a start's vctrl must lie this close to its level, else it failed
_STARTS = {}        # vco_start's guesses in this process, by (header, netlist, vdd, level)


def vco_start(folder, header, netlist, vdd, levels, code=START_CODE):
    """.nodeset lines {level: text} of benches/model_vco.sp's own nets at its operating
    point with band CODE and vctrl at each of LEVELS (V): one ngspice run, an `op` a level,
    its errors let pass (strict=False: only a guess; the decks that make figures start from
    it and must be clean), read as athalf.vcobench.start_points reads its own
    (vcobench.nodesets). Each level is solved once in a process (_STARTS).

    Why: from the deck's own guess every operating point fails plain Newton and falls back
    to source stepping (doc/failures/model-vco-op-cosh-overflow.md), one of whose iterates
    can put a varactor's charge out of range for cosh: with the bias block drawn and
    extracted, the table's 1.30 V point at tt printed "950.988 out of range for cosh"
    (`signoff sim signoff/athalf.toml model ends --corner tt`), which voids the run. From
    code 15's solution at the point's own vctrl every code converges in a few Newton
    iterations (vcobench.start_points' docstring).

    The same chance can end the start's own run (ngspice exits) or leave a level's solution
    off its vctrl (more than START_VCTRL away: no solution of the deck): then each level is
    solved in a run of its own, and a level that fails alone takes as its guess the solution
    at the first of START_NUDGES away from it that solves (a guess only: the deck that makes
    the figure still solves its own point, from there; at slow transistors, 27 C, vctrl
    0.898 V and 1 mV either side failed, 5 mV above solved). A level that fails at every one
    raises NgspiceError (doc/failures/model-vco-start-run-fails.md)."""
    new = [v for v in dict.fromkeys(levels) if (header, netlist, vdd, v) not in _STARTS]
    if new:
        try:
            found = _start_run(folder, header, netlist, vdd, new, code, "start")
        except ngspice.NgspiceError:
            found = {}
            for k, level in enumerate(new):
                failed = []
                for nudge in (0.0,) + START_NUDGES:
                    try:
                        found[level] = _start_run(folder, header, netlist, vdd, [level + nudge], code,
                                                  f"start_{k}_{len(failed)}")[level + nudge]
                        break
                    except ngspice.NgspiceError as error:
                        failed.append(str(error))
                else:
                    raise ngspice.NgspiceError(f"no operating point of the oscillator's deck at vctrl "
                                               f"{level:g} V or at any of {len(START_NUDGES)} guesses "
                                               f"up to {max(START_NUDGES) * 1e3:g} mV away: "
                                               + " | ".join(failed))
        _STARTS.update({(header, netlist, vdd, v): found[v] for v in new})
    return {v: _STARTS[(header, netlist, vdd, v)] for v in levels}


def _start_run(folder, header, netlist, vdd, levels, code, name):
    """{level: .nodeset line} from one ngspice run of benches/model_vco.sp, an `op` at each of
    LEVELS (V) with band CODE (vco_start); raises NgspiceError when the run fails or a level's
    solution puts vctrl more than START_VCTRL off that level."""
    lines = []
    for k, level in enumerate(levels):
        lines += [f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(4)]
        lines += [f"alter @vset[pwl] = [ 0 {level} 1 {level} 2 {level} ]", "op",
                  f"echo vcobench start {k}", "print all", "destroy all"]
    lines.append(f"echo vcobench start {len(levels)}")
    coil = (ROOT / "models" / "coil.spice").read_text()
    text = _template("model_vco.sp", HEADER=header, NETLIST=netlist, COIL=coil, VDD=vdd,
                     RSET=f"{R_SET:g}", CONTROL="\n".join(lines))
    _, log = ngspice.run(text, folder, name, strict=False)
    found = vcobench.nodesets(log, levels, vcobench.instances("\n".join([netlist, text])))
    for level in levels:
        vctrl = start_vctrl(found[level])
        if not abs(vctrl - level) <= START_VCTRL:
            raise ngspice.NgspiceError(f"the operating point at vctrl {level:g} V put vctrl at {vctrl:.6g} V")
    return found


def start_vctrl(line):
    """v(vctrl) of a .nodeset line of vco_start's (V); raises NgspiceError when it holds none."""
    match = re.search(rf"(?:^|\s)v\(vctrl\)=({ngspice.NUMBER})(?:\s|$)", line)
    if not match:
        raise ngspice.NgspiceError("the operating point gave no vctrl")
    return float(match[1])


def _with_start(deck, start):
    """DECK (benches/model_vco.sp filled) with its one .nodeset line replaced by START."""
    deck, n = re.subn(r"(?im)^\.nodeset\b.*$", lambda m: start, deck)
    if n != 1:
        raise BlockParamError(f"benches/model_vco.sp has {n} .nodeset lines, not 1")
    return deck


def _vco_deck(points, tag, header, netlist, vdd, step=None, guess=None, index=None):
    """benches/model_vco.sp with one transient a (code, vctrl) point; STEP = (t, dv) makes
    the vctrl source step by dv at t in every point; GUESS (a .nodeset line, vco_start) in
    place of the deck's own guess; INDEX the points' numbers in their data files' names
    ({tag}_{k}.dat; default 0, 1, ...)."""
    ctrl = []
    for k, (code, v) in zip(index or range(len(points)), points):
        for bit in range(4):
            ctrl.append(f"alter vb{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        if step:
            t, dv = step
            ctrl.append(f"alter @vset[pwl] = [ 0 {v} {t:.4g} {v} {t + 50e-12:.4g} {v + dv} ]")
            stop = LOCK_T_STOP
            probes = "v(outp) v(outn) v(vctrl) i(vamv) i(vamc)"
            start = 0
        else:
            ctrl.append(f"alter @vset[pwl] = [ 0 {v} 1 {v} 2 {v} ]")
            stop = VCO_T_STOP
            probes = "v(outp) v(outn) v(vctrl)"
            start = VCO_T_FROM
        ctrl += [f"tran {VCO_STEP:.3g} {stop:.4g} {start:.4g} {VCO_STEP:.3g}",
                 f"wrdata {tag}_{k}.dat {probes}", "destroy all"]
    coil = (ROOT / "models" / "coil.spice").read_text()
    # the table's points: R_START until T_START, then R_SET; the step run: R_SET all through
    # (its figures move with the start-up's drift before the step: with R_START there,
    # kvco_hz_per_v moved 0.7 % at tt)
    rset = f"{R_SET:g}" if step else (
        f"r = {{{R_START:g} + {R_SET - R_START:g} * min(1, max(0, (time - {T_START:g}) / 200p))}}")
    deck = _template("model_vco.sp", HEADER=header, NETLIST=netlist, COIL=coil, VDD=vdd,
                     RSET=rset, CONTROL="\n".join(ctrl))
    return _with_start(deck, guess) if guess else deck


def _vco_point(path, aim=None):
    """Frequency (Hz) over the window and the time-weighted mean vctrl of one point; raises
    when the oscillator did not start or (with AIM) vctrl's mean is off its aim."""
    t, (vp, vn, vc) = ngspice.read_wrdata(path, 3)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, vp, vn, vc = t[keep], vp[keep], vn[keep], vc[keep]
    amp = 0.25 * (np.ptp(vp) + np.ptp(vn))
    if amp < 0.1:
        raise BlockParamError(f"{Path(path).name}: the oscillator did not start ({amp:.3f} V)")
    mean = float(np.trapezoid(vc, t) / (t[-1] - t[0]))
    if aim is not None and abs(mean - aim) > VCTRL_AIM:
        raise BlockParamError(f"{Path(path).name}: vctrl's mean {mean:.4f} V is off its aim {aim} V")
    return waves.frequency(t, vp - vn, 0.0, t_from=VCO_T_FROM), mean


def run_vco_table(folder, header, netlist, vdd, codes, vpoints=VCTRL_POINTS, tag=None):
    """Each code of CODES at each vctrl of VPOINTS: {(code, v): (frequency, mean vctrl)}."""
    return run_vco_points(folder, header, netlist, vdd, [(c, v) for c in codes for v in vpoints],
                          tag or f"table{codes[0]}")


def run_vco_points(folder, header, netlist, vdd, points, tag):
    """The oscillator table's decks at the (code, vctrl) POINTS, one transient each, one deck
    a vctrl level, each from its level's operating-point guess (vco_start):
    {(code, v): (frequency, mean vctrl)}."""
    levels = list(dict.fromkeys(v for _, v in points))
    starts = vco_start(folder, header, netlist, vdd, levels)
    for j, level in enumerate(levels):
        index = [k for k, (_, v) in enumerate(points) if v == level]
        name = tag if len(levels) == 1 else f"{tag}_v{j}"
        ngspice.run(_vco_deck([points[k] for k in index], tag, header, netlist, vdd, guess=starts[level],
                              index=index), folder, name)
    return {(c, v): _vco_point(Path(folder) / f"{tag}_{k}.dat", v) for k, (c, v) in enumerate(points)}


def loop_bands(code, codes=16):
    """The bands that the reduced table measures at every vctrl point: CODE (the search's)
    and its neighbours."""
    return [c for c in (code - 1, code, code + 1) if 0 <= c < codes]


def reduced_table(park_v, row, full, vpoints=VCTRL_POINTS):
    """The oscillator table of the reduced measurement (measure's table="loop").

    ROW: {code: (frequency, mean vctrl)} of all 16 codes at the park voltage PARK_V; FULL:
    {code: [(frequency, mean vctrl) at each of VPOINTS]} of the fully measured codes, whose
    point at the park voltage is ROW's (VPOINTS' middle point stands for it). Returns
    (table, f_park, stand_in): table 16 x len(vpoints), each fully measured code's row
    from the quadratic through its measured points (at_points, as the full table); every
    other code's row is a stand-in: the nearest fully measured code's quadratic scaled by
    the ratio that puts it through the code's own point at the park voltage (its
    frequency at its mean vctrl). f_park: each code's frequency at PARK_V on its row's
    curve. stand_in: for each code, -1 when it is measured, else the code whose shape it
    takes."""
    if sorted(row) != list(range(16)):
        raise BlockParamError(f"the park-voltage row has codes {sorted(row)}, not 0..15")
    if not full:
        raise BlockParamError("the reduced table needs one fully measured code or more")
    vpoints = np.asarray(vpoints, dtype=float)
    curves = {}
    for code, pts in full.items():
        if len(pts) != vpoints.size:
            raise BlockParamError(f"code {code} has {len(pts)} points, not {vpoints.size}")
        means = np.array([m for _, m in pts])
        freqs = np.array([f for f, _ in pts])
        a, b, c = quadratic(means, freqs)
        mid = means[means.size // 2]
        curves[code] = (lambda v, a=a, b=b, c=c, mid=mid:
                        a + b * (np.asarray(v, dtype=float) - mid)
                        + c * (np.asarray(v, dtype=float) - mid) ** 2)
    table, f_park, stand_in = np.empty((16, vpoints.size)), np.empty(16), []
    for code in range(16):
        if code in curves:
            table[code] = curves[code](vpoints)
            f_park[code] = float(curves[code](park_v))
            stand_in.append(-1)
            continue
        near = min(curves, key=lambda n: (abs(n - code), n))
        f_own, m_own = row[code]
        ratio = f_own / float(curves[near](m_own))
        table[code] = ratio * curves[near](vpoints)
        f_park[code] = ratio * float(curves[near](park_v))
        stand_in.append(int(near))
    return table, f_park, stand_in


def band_law(row, codes=16):
    """Stand-ins at the park voltage for the codes that ROW ({code: (frequency, mean vctrl)},
    three codes or more) lacks, from the LC tank's band law: the bank's binary-weighted MIM
    units make the tank's capacitance linear in the code, so 1/f^2 is linear in the code
    (least squares over ROW's codes); a stand-in's mean vctrl is the least-squares line of
    ROW's means over the code. Returns ({code: (frequency, mean vctrl)} for every code,
    ROW's own as measured, and the misfit: the largest |law / measured - 1| over ROW's
    codes)."""
    if len(row) < 3:
        raise BlockParamError(f"the band law needs three measured codes or more, not {sorted(row)}")
    known = np.array(sorted(row), dtype=float)
    f = np.array([row[c][0] for c in sorted(row)], dtype=float)
    m = np.array([row[c][1] for c in sorted(row)], dtype=float)
    _finite(f, m)
    if np.any(f <= 0):
        raise BlockParamError("a measured band frequency is not positive")
    law = np.polyfit(known, 1 / f ** 2, 1)
    mean = np.polyfit(known, m, 1)
    if np.any(np.polyval(law, np.arange(codes)) <= 0):
        raise BlockParamError("the band law gives no frequency at every code")
    misfit = float(np.max(np.abs(1 / np.sqrt(np.polyval(law, known)) / f - 1)))
    out = {c: (float(1 / math.sqrt(np.polyval(law, c))), float(np.polyval(mean, c)))
           for c in range(codes)}
    out.update({c: tuple(row[c]) for c in row})
    return out, misfit


def reduced_row(park_v, row, at_park, full, vpoints=VCTRL_POINTS):
    """The reduced table (reduced_table) on a park-voltage row that is measured only where a
    figure reads it. ROW: {code: (frequency, mean vctrl)} measured at PARK_V so far, which
    AT_PARK(code) extends by one code's measurement (it adds the code to ROW); FULL as in
    reduced_table. Every other code takes the band law's stand-in (band_law) at the park
    voltage; when the law misses a measured code by more than BAND_LAW_FIT, every code is
    measured instead.

    The search (athalf.search.search) reads the frequencies of the codes it counts and of
    no other: each trial follows from the counts before it, and the nearer of two is
    between two counted codes. So when every code it counts on the completed row is a
    measured one, it takes the same path, ends on the same band and finds the same
    calibration as on the row with every code measured, whatever the stand-ins: a counted
    code that is a stand-in is measured and the search run again, until none is. The
    nearest band (athalf.search.nearest) is made the same way, with the stand-ins trusted
    within STAND_IN_TRUST of their value: every stand-in code that could be nearer
    2.40 GHz than the nearest measured code within that is measured.

    Returns (table, f_park, stand_in, park_stand_in, misfit, found, nearest): as
    reduced_table, then for each code 1 when its park-voltage point is a stand-in (else
    0), the band law's misfit, the search's Result and the nearest code."""
    while True:
        law, misfit = band_law(row)
        if misfit > BAND_LAW_FIT:
            for code in range(16):
                if code not in row:
                    at_park(code)
            law = dict(row)
        table, f_park, stand_in = reduced_table(park_v, law, full, vpoints)
        found = searchrule.search(f_park)
        near = searchrule.nearest(f_park)
        gap = abs(f_park[near] - F_TARGET)
        doubt = [c for c in range(16) if c not in row
                 and abs(f_park[c] - F_TARGET) - STAND_IN_TRUST * f_park[c] <= gap]
        missing = sorted(set(c for c in found.counts if c not in row) | set(doubt))
        if not missing:
            park_stand_in = [0 if c in row else 1 for c in range(16)]
            return table, f_park, stand_in, park_stand_in, misfit, found, near
        for code in missing:
            at_park(code)


def at_points(means, freqs, points=VCTRL_POINTS):
    """A band's frequencies at POINTS, from the quadratic through its measured (mean vctrl,
    frequency) points."""
    means, freqs = _finite(means, freqs)
    a, b, c = quadratic(means, freqs)
    x = np.asarray(points, dtype=float) - means[means.size // 2]
    return a + b * x + c * x * x


def run_vco_lock(folder, header, netlist, vdd, band, v_lock):
    v0 = v_lock - LOCK_DV / 2
    start = vco_start(folder, header, netlist, vdd, [v0])[v0]
    ngspice.run(_vco_deck([(band, v0)], "lock", header, netlist, vdd, (LOCK_T_STEP, LOCK_DV), guess=start),
                folder, "lock")
    t, (vp, vn, vc, iv, ic) = ngspice.read_wrdata(Path(folder) / "lock_0.dat", 5)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, vp, vn, vc, iv, ic = (a[keep] for a in (t, vp, vn, vc, iv, ic))
    kvco, c_var = step_figures(t, vp, vn, vc, iv, LOCK_T_STEP)
    _, c_cp = step_figures(t, vp, vn, vc, ic, LOCK_T_STEP)
    pick = (t > LOCK_T_STEP - LOCK_WINDOW) & (t < LOCK_T_STEP)
    return {"kvco_hz_per_v": kvco, "c_var_f": c_var, "c_cp_out_f": c_cp,
            "c_vctrl_extra_f": c_var + c_cp + WIRE_VCTRL,
            "tank_amp_v": float(0.25 * (np.ptp(vp[pick]) + np.ptp(vn[pick]))),
            "tank_cm_v": float(np.mean(0.5 * (vp[pick] + vn[pick])))}


def push_supplies(vdd, share=vcobench.PUSH):
    """(low, high) supplies of the pushing measurement: VDD (1 - SHARE) and VDD (1 + SHARE),
    each kept within the specification's supply range SUPPLY_RANGE (1.8 V +-5 %): at a corner
    at either end of the range the measurement is one-sided, from VDD itself. Raises when VDD
    lies outside the range."""
    lo, hi = SUPPLY_RANGE
    if not (math.isfinite(vdd) and lo - 1e-9 <= vdd <= hi + 1e-9):
        raise BlockParamError(f"the supply {vdd!r} V is outside the specification's {lo:g} to {hi:g} V")
    return max(vdd * (1 - share), lo), min(vdd * (1 + share), hi)


def run_vco_push(folder, header, netlist, vdd, band, v_lock, share=vcobench.PUSH):
    """vco_push_hz_per_v: BAND at V_LOCK, one table point (run_vco_points) at each of the
    supplies of push_supplies (VDD -+ SHARE within the specification's range)."""
    f = {}
    supplies = dict(zip(("low", "high"), push_supplies(vdd, share)))
    for name, supply in supplies.items():
        f[name] = run_vco_points(folder, header, netlist, supply, [(band, v_lock)], f"push_{name}")[
            (band, v_lock)][0]
    return {"vco_push_hz_per_v": vcobench.pushing(f["low"], f["high"], supplies["low"], supplies["high"]),
            "vco_push_f_low_hz": f["low"], "vco_push_f_high_hz": f["high"],
            "vco_push_low_v": supplies["low"], "vco_push_high_v": supplies["high"]}


def tuning_resistance(f, z):
    """The series resistance of a tuning line (a resistor into a capacitance) from its
    impedance Z (ohm, complex) at frequencies F (Hz): the real part, which for R in series
    with C is R at every frequency; raises when it is not finite and non-negative or moves
    by more than 5 % over F (no series R-C)."""
    f, re_z = _finite(f, np.real(z))
    im_z = np.asarray(np.imag(z), dtype=float)
    if np.any(re_z < -1.0) or not np.all(np.isfinite(im_z)) or np.any(im_z >= 0):
        raise BlockParamError("the tuning line is no resistance into a capacitance")
    r = float(np.median(re_z))
    if np.ptp(re_z) > 0.05 * max(abs(r), 100.0):
        raise BlockParamError(f"the tuning line's resistance moves from {re_z.min():.4g} to "
                              f"{re_z.max():.4g} ohm over the sweep")
    return max(r, 0.0)


def run_tuning(folder, header, netlist, vdd):
    """The oscillator's vctrl port impedance at its operating point (.ac, 20 to 200 MHz):
    the tuning line's series resistance (blocks/vco.spice, the varactors' node vtune behind
    its resistor), r_tune_ohm."""
    coil = (ROOT / "models" / "coil.spice").read_text()
    deck = "\n".join([
        "* the oscillator's tuning line: vctrl port impedance", header, netlist, coil,
        f".param vdd={vdd}", "vsup vdd 0 {vdd}",
        "xbias vdd 0 vdd vdd ib_vco vdd vdd vdd vdd bias",
        "xvco vdd 0 outp outn vctrl ib_vco vco", "xbank vdd 0 outp outn 0 0 0 0 bank",
        "xcoil outp outn coil", "vset vsetn 0 0.85", "rset vsetn vctrl 1g",
        "iac 0 vctrl dc 0 ac 1", ".nodeset v(outp)=1.0 v(outn)=1.0 v(vctrl)=0.85",
        ".control", "ac dec 10 20e6 200e6", "wrdata tune_ac.dat real(v(vctrl)) imag(v(vctrl))",
        ".endc", ".end", ""])
    ngspice.run(deck, folder, "tune")
    f, (re_z, im_z) = ngspice.read_wrdata(Path(folder) / "tune_ac.dat", 2)
    return {"r_tune_ohm": tuning_resistance(f, re_z + 1j * im_z)}


def run_filter(folder, corner, netlist):
    r, c1, c2, worst = fits.fit_filter(folder, corner, cells=netlist)
    return {"r_ohm": r, "c1_f": c1, "c2_block_f": c2, "lf_fit_worst": worst}


def run_pump(folder, header, netlist, vdd, vctrl):
    offsets = np.concatenate([np.zeros(PUMP_LEAD)] + [np.full(PUMP_SETTLE + PUMP_MEASURE, o)
                                                      for o in PUMP_OFFSETS])
    ref = PUMP_T_FIRST + PERIOD_REF * np.arange(offsets.size)
    fb = ref + offsets
    tstop = ref[-1] + PERIOD_REF / 2 + PUMP_T_TAIL
    deck = _template("model_pump.sp", HEADER=header, NETLIST=netlist, VDD=vdd, VCTRL=vctrl,
                     REF=pumpbench.clock_pwl(ref, vdd), FB=pumpbench.clock_pwl(fb, vdd),
                     TSTOP=f"{tstop:.6e}")
    ngspice.run(deck, folder, "pump")
    t, (im, up, dn) = ngspice.read_wrdata(Path(folder) / "pump.dat", 3)
    charges = []
    for n in range(len(PUMP_OFFSETS)):
        first = PUMP_LEAD + n * (PUMP_SETTLE + PUMP_MEASURE) + PUMP_SETTLE
        starts = ref[first:first + PUMP_MEASURE] - PERIOD_REF / 2
        charges.append(-pumpbench.charge_per_cycle(t, im, starts))
    out = {"icp_gain_a": gain_near_zero(PUMP_OFFSETS, charges),
           "pump_charges_c": [float(q) for q in charges]}
    zero = PUMP_OFFSETS.index(0.0)
    first = PUMP_LEAD + zero * (PUMP_SETTLE + PUMP_MEASURE) + PUMP_SETTLE
    t0, t1 = ref[first] - PERIOD_REF / 2, ref[first + PUMP_MEASURE - 1] + PERIOD_REF / 2
    widths = np.concatenate([pumpbench.pulse_widths(t, up, vdd / 2, t0, t1),
                             pumpbench.pulse_widths(t, dn, vdd / 2, t0, t1)])
    out["pfd_reset_s"] = float(np.mean(widths))
    return out


def compliance_points(vdd):
    """The vctrl points (V) of the compliance's operating points: 0 to 0.20 V
    COMPLIANCE_FINE apart, to 1.30 V COMPLIANCE_COARSE apart, to vdd COMPLIANCE_HIGH apart,
    and COMPLIANCE_REF."""
    v = np.concatenate([np.arange(0.0, 0.20, COMPLIANCE_FINE),
                        np.arange(0.20, 1.30, COMPLIANCE_COARSE),
                        np.arange(1.30, vdd, COMPLIANCE_HIGH), [COMPLIANCE_REF, vdd]])
    return np.unique(np.round(v, 6))


def compliance(v, i, side, v_ref=COMPLIANCE_REF, drop=COMPLIANCE_DROP):
    """The pump's compliance on one side: the vctrl (V) where the current I (A, positive in
    the side's own direction) of a sweep of rising vctrl V first falls DROP below its value
    at V_REF, going from V_REF towards vdd (SIDE "up") or towards ground ("dn"); linear
    between sweep points. Raises when the sweep is garbled, does not hold V_REF, has no
    positive current there, or does not fall that far on that side."""
    v, i = _finite(v, i)
    if side not in ("up", "dn"):
        raise BlockParamError(f"a pump's side is up or dn, not {side!r}")
    if np.any(np.diff(v) <= 0):
        raise BlockParamError("the sweep's vctrl must rise")
    if not (v[0] <= v_ref <= v[-1]) or not 0 < drop < 1:
        raise BlockParamError(f"the sweep {v[0]:g}..{v[-1]:g} V does not hold {v_ref:g} V "
                              f"inside it, or the drop {drop!r} is not a share")
    i_ref = float(np.interp(v_ref, v, i))
    if not i_ref > 0:
        raise BlockParamError(f"the {side} current at {v_ref:g} V is {i_ref:.4g} A, not positive")
    away = v > v_ref if side == "up" else v < v_ref
    vs = np.concatenate([[v_ref], v[away] if side == "up" else v[away][::-1]])
    cur = np.concatenate([[i_ref], i[away] if side == "up" else i[away][::-1]])
    level = (1 - drop) * i_ref
    below = np.nonzero(cur < level)[0]
    if below.size == 0:
        raise BlockParamError(f"the {side} current does not fall {drop:.0%} below its value at "
                              f"{v_ref:g} V within the sweep")
    k = int(below[0])
    return float(vs[k - 1] + (level - cur[k - 1]) * (vs[k] - vs[k - 1]) / (cur[k] - cur[k - 1]))


def fade(v, edge, width, side, drop=COMPLIANCE_DROP):
    """The model pump's fade factor at vctrl V (athalf_pump in models/vco.va): a tanh step
    of WIDTH (V) whose 1 - DROP point is EDGE (V), falling going up (SIDE "up", towards
    vdd) or going down ("dn", towards ground):
        (1 + tanh(s (edge - v) / width + atanh(1 - 2 drop))) / 2,  s = +1 up, -1 dn."""
    if side not in ("up", "dn"):
        raise BlockParamError(f"a pump's side is up or dn, not {side!r}")
    s = 1.0 if side == "up" else -1.0
    return 0.5 * (1.0 + np.tanh(s * (edge - np.asarray(v, dtype=float)) / width
                                + math.atanh(1 - 2 * drop)))


def fade_width(v, i, side, edge, v_ref=COMPLIANCE_REF, drop=COMPLIANCE_DROP):
    """The width (V) of the model pump's fade (fade) at EDGE that fits the current I (A) of a
    sweep of rising vctrl V best: the least-squares width of fade against I over its value
    at V_REF, over the sweep's points from V_REF towards SIDE (compliance's sides), between
    FADE_MIN and FADE_MAX. Raises when the sweep is garbled, does not hold V_REF or has no
    positive current there, when EDGE is not on that side, or when the fit ends at a bound
    (no step of that form near EDGE)."""
    v, i = _finite(v, i)
    if side not in ("up", "dn"):
        raise BlockParamError(f"a pump's side is up or dn, not {side!r}")
    if np.any(np.diff(v) <= 0) or not (v[0] <= v_ref <= v[-1]):
        raise BlockParamError("the sweep's vctrl must rise through the reference")
    if not math.isfinite(edge) or (edge - v_ref) * (1 if side == "up" else -1) <= 0:
        raise BlockParamError(f"the {side} edge {edge!r} V is not on that side of {v_ref:g} V")
    i_ref = float(np.interp(v_ref, v, i))
    if not i_ref > 0:
        raise BlockParamError(f"the current at {v_ref:g} V is {i_ref:.4g} A, not positive")
    keep = v >= v_ref if side == "up" else v <= v_ref
    x, y = v[keep], i[keep] / i_ref

    def misfit(w):
        return float(np.sum((fade(x, edge, w, side, drop) - y) ** 2))
    found = optimize.minimize_scalar(misfit, bounds=(FADE_MIN, FADE_MAX), method="bounded",
                                     options={"xatol": 1e-6})
    w = float(found.x)
    if not found.success or min(w - FADE_MIN, FADE_MAX - w) < 1e-4:
        raise BlockParamError(f"the {side} fade's fitted width {w:.4g} V is at a bound "
                              f"({FADE_MIN:g} to {FADE_MAX:g} V)")
    return w


def park_deck(part, control, header, netlist, vdd):
    """benches/model_park.sp with one of its parts ("up" and "dn": one pump each for the
    operating points, "park": the hold park's pump and filter), the others left out, and
    CONTROL."""
    if part not in ("up", "dn", "park"):
        raise BlockParamError(f"the park deck's parts are up, dn and park, not {part!r}")
    keep = {"UP": part == "up", "DN": part == "dn", "PUMPS": part in ("up", "dn"),
            "PARK": part == "park"}
    return _template("model_park.sp", HEADER=header, NETLIST=netlist, VDD=vdd,
                     **{k: "" if on else "*" for k, on in keep.items()},
                     CONTROL=control, T0=f"{PARK_T0:.4g}", T1=f"{PARK_T0 + 0.1e-9:.4g}")


def run_park(folder, header, netlist, vdd, filt):
    up = []
    for code in range(8):
        up += [f"alter vtr{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(3)]
        up += ["op", f"let icode{code} = -i(vmu)", f"print icode{code}"]
    up += [f"alter vtr{k} dc = {vdd if k == 2 else 0}" for k in range(3)]
    up += ["op", "let ibcp = i(vmib)", "print ibcp"]
    points = compliance_points(vdd)
    # the up current's figures read the sweep from COMPLIANCE_REF up (its edge is near vdd):
    # its operating points below COMPLIANCE_REF are not run; the dn current's both ways
    points_up = points[points >= COMPLIANCE_REF]
    dn = []
    for k, v in enumerate(points_up):
        up += [f"alter vc dc = {v:.6g}", "op", f"let iu{k} = -i(vmu)", f"print iu{k}"]
    for k, v in enumerate(points):
        dn += [f"alter vc dc = {v:.6g}", "op", f"let id{k} = i(vmd)", f"print id{k}"]
    found, _ = ngspice.run(park_deck("up", "\n".join(up), header, netlist, vdd), folder, "up")
    found_dn, _ = ngspice.run(park_deck("dn", "\n".join(dn), header, netlist, vdd), folder, "dn")
    codes = np.array(ngspice.need(found, *[f"icode{c}" for c in range(8)]))
    if np.any(codes <= 0):
        raise BlockParamError("the pump's up current does not flow at every trim code")
    lsb = float(np.polyfit(np.arange(8), codes, 1)[0] / codes[4])
    out = {"icp_dc_a": float(codes[4]), "icp_codes_a": [float(c) for c in codes],
           "icp_trim_lsb": lsb, "ib_cp_a": ngspice.need(found, "ibcp")[0]}
    transient = [f"tran 2n {PARK_T_STOP:.4g} 0 2n", "wrdata park.dat v(vh) v(xlfh.mid)"]
    ngspice.run(park_deck("park", "\n".join(transient), header, netlist, vdd), folder, "park")
    t, (vh, vm) = ngspice.read_wrdata(Path(folder) / "park.dat", 2)
    keep = np.concatenate([[True], np.diff(t) > 0]) & (t >= PARK_T0)
    t, vh, vm = t[keep], vh[keep], vm[keep]
    r, c1, c2 = filt
    vpark, imax, g, tau, rms = fit_park(t - t[0], vh, vm[0], r, c1, c2 + PARK_CP_C)
    outside = np.nonzero(np.abs(vh - vpark) > 0.010)[0]
    if outside.size == 0 or t[outside[-1]] > t[-1] - 0.1 * (t[-1] - t[0]):
        raise BlockParamError("the parked vctrl has not settled within 10 mV by the run's end")
    out.update(park_v=vpark, park_i_a=imax, park_g_s=g, park_tau_s=tau, park_fit_rms_v=rms,
               park_10mv_s=float(t[outside[-1]] - PARK_T0))
    i_up = np.array(ngspice.need(found, *[f"iu{k}" for k in range(points_up.size)]))
    i_dn = np.array(ngspice.need(found_dn, *[f"id{k}" for k in range(points.size)]))
    out.update(icp_dn_dc_a=float(np.interp(COMPLIANCE_REF, points, i_dn)),
               icp_up_max_v=compliance(points_up, i_up, "up"),
               icp_dn_min_v=compliance(points, i_dn, "dn"))
    # the dn current's edge on the far side, towards vdd (at tt it falls from 93 uA at
    # 1.30 V to 11 uA at 1.40 V): the model takes it, so it raises, as the other edges do,
    # when the current does not fall within the sweep
    try:
        out["icp_dn_max_v"] = compliance(points, i_dn, "up")
    except BlockParamError as error:
        raise BlockParamError(f"the dn current towards vdd: {error}") from None
    # each edge's fade width, fitted on the same points
    out.update(icp_up_max_fade_v=fade_width(points_up, i_up, "up", out["icp_up_max_v"]),
               icp_dn_min_fade_v=fade_width(points, i_dn, "dn", out["icp_dn_min_v"]),
               icp_dn_max_fade_v=fade_width(points, i_dn, "up", out["icp_dn_max_v"]))
    return out


def run_divider(folder, header, netlist, vdd, corner):
    vcm, vamp = divbench.TANK.get(corner.stand_in, divbench.TANK_OTHER)
    tstop = 40e-9
    params = {"vdd": vdd, "fin": F_TARGET, "vcm": vcm, "vamp": vamp, "ibias": 20e-6,
              "tstop": tstop, "tmax": f"{1 / (divbench.STEPS_A_PERIOD * F_TARGET):.4g}"}
    ngspice.run(divbench.deck(header, netlist, params, tstop, ["v(tp)", "v(tn)", "v(fb)", "v(fb50)"],
                              currents=False), folder, "divider")
    t, (tp, tn, fb, fb50) = divbench.read(Path(folder) / "fbdiv.txt", 4)
    e_fb = waves.crossings(t, fb, vdd / 2, "rise")
    e_fb = e_fb[e_fb >= divbench.T_FROM]
    delays = divbench.edge_delays(waves.crossings(t, tp - tn, 0.0, "rise"), e_fb)
    e50 = waves.crossings(t, fb50, vdd / 2, "rise")
    e50 = e50[e50 >= divbench.T_FROM]
    if e50.size < 1:
        raise BlockParamError("fb50 made no rising edge in the window")
    before = [e_fb[e_fb < e][-1] for e in e50 if np.any(e_fb < e)]
    if not before:
        raise BlockParamError("no fb edge before fb50's")
    return {"fb_delay_s": float(np.mean(delays)),
            "fb50_delay_s": float(np.mean(np.array([e for e in e50 if np.any(e_fb < e)]) - before))}


def run_bias(folder, header, netlist):
    title, _, body = (ROOT / "benches" / "bias.sp").read_text().partition("\n")
    ngspice.run("\n".join([title, header, netlist, body]), folder, "bias")
    t, cols = ngspice.read_wrdata(Path(folder) / "bias.dat", 32)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t = t[keep]
    currents = [-cols[21 + k][keep] for k in range(6)]
    times = [settle_time(t, i, BIAS_T_EN) for i in currents]
    return {"bias_start_s": max(times), "ib_cp_bias_a": float(currents[0][-1])}


def run_dcc_detector(folder, header, netlist, vdd):
    period = 1 / DCC_F
    clocks = []
    for d in (DCC_DUTIES[0], DCC_DUTIES[1], DCC_DUTIES[1]):
        high = d * period - 30e-12
        clocks.append(f"pulse(0 {vdd} 0.1n 30p 30p {high:.4e} {period:.4e})")
    deck = _template("model_dcc.sp", HEADER=header, NETLIST=netlist, VDD=vdd, CLK1=clocks[0],
                     CLK2=clocks[1], CLK3=clocks[2], ITEST=DCC_TEST, CGATE=DCC_GATE,
                     TSTOP=f"{DCC_T_STOP:.4g}")
    ngspice.run(deck, folder, "dcc_det")
    t, cols = ngspice.read_wrdata(Path(folder) / "dcc_det.dat", 6)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t = t[keep]
    x = [cols[2 * k][keep] - cols[2 * k + 1][keep] for k in range(3)]
    s = [slope(t, xi, DCC_T_FROM, DCC_T_STOP) for xi in x]
    cm = float(np.mean([np.mean(c[keep][t >= DCC_T_FROM]) for c in cols]))
    return {"slopes": s, "cm": cm}


def run_dcc_trim(folder, header, netlist, vdd, corner, cm):
    from . import dccbench
    amp, vcm = dccbench.TANK.get(corner.stand_in, dccbench.TANK["tt"])
    ctrl = []
    for k, dv in enumerate((-DCC_DV, 0.0, DCC_DV)):
        ctrl += [f"alter verrp dc = {cm + dv / 2}", f"alter verrn dc = {cm - dv / 2}",
                 "tran 5p 5n 0 5p", f"wrdata trim_{k}.dat v(clk_out)", "destroy all"]
    deck = _template("model_dcc_trim.sp", HEADER=header, NETLIST=netlist, VDD=vdd, AMP=amp,
                     VCM=vcm, CONTROL="\n".join(ctrl))
    ngspice.run(deck, folder, "dcc_trim")
    duties = []
    for k in range(3):
        t, (clk,) = ngspice.read_wrdata(Path(folder) / f"trim_{k}.dat", 1)
        keep = np.concatenate([[True], np.diff(t) > 0])
        duties.append(waves.duty(t[keep], clk[keep], vdd / 2, t_from=2e-9))
    return duties


def run_sampler(folder, header, netlist, vdd):
    """The lock sampler's thresholds on the transistor PFD (benches/lock_sampler.sp): pok
    read in the middle of each reference cycle of the staircase (sampler_thresholds)."""
    offsets = np.concatenate([np.zeros(SAMPLER_LEAD), SAMPLER_OFFSETS])
    ref = SAMPLER_T_FIRST + PERIOD_REF * np.arange(offsets.size)
    fb = ref + offsets
    tstop = ref[-1] + PERIOD_REF / 2 + PUMP_T_TAIL
    deck = _template("lock_sampler.sp", HEADER=header, NETLIST=netlist, VDD=vdd,
                     REF=pumpbench.clock_pwl(ref, vdd, edge=SAMPLER_EDGE),
                     FB=pumpbench.clock_pwl(fb, vdd, edge=SAMPLER_EDGE), TSTOP=f"{tstop:.6e}")
    _, log = ngspice.run(deck, folder, "sampler")
    t, (pok,) = ngspice.read_wrdata(Path(folder) / "sampler.dat", 1)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, pok = t[keep], pok[keep]
    at = ref[SAMPLER_LEAD:] + PERIOD_REF / 2
    if at[-1] > t[-1]:
        raise BlockParamError("the sampler's run ends before its last reading")
    tau_lag, tau_lead = sampler_thresholds(offsets[SAMPLER_LEAD:], np.interp(at, t, pok), vdd)
    return {"tau_lag_s": tau_lag, "tau_lead_s": tau_lead}


# ---------------------------------------------------------------- the measurement

def measure(folder, corner=None, parts=None, jobs=2, table="full"):
    """The block parameters at CORNER (a corners.Corner or its name; default the current
    one); see the module's docstring. PARTS: an iterable of PARTS, all when None. TABLE:
    "full" (every code at every vctrl point), "loop" (the reduced table) or "lock" (the
    reduced table with the search's band alone fully measured): TABLES."""
    started = time.monotonic()
    if corner is None:
        corner = corners.current()
    elif isinstance(corner, str):
        if corner not in corners.CORNERS:
            raise BlockParamError(f"unknown corner {corner!r}")
        corner = corners.CORNERS[corner]
    parts = set(PARTS if parts is None else parts)
    unknown = parts - set(PARTS)
    if unknown or not parts:
        raise BlockParamError(f"unknown parts {sorted(unknown)}; parts are {', '.join(PARTS)}")
    if table not in TABLES:
        raise BlockParamError(f"unknown table {table!r}; tables are {', '.join(TABLES)}")
    reduced = table in ("loop", "lock") and "vco" in parts
    folder = Path(folder)
    header = ngspice.header_text(corner)
    netlist = ngspice.netlist_text()
    vdd = _supply(header, corner)
    needs = {"vco": ("bias", "vco", "bank", "div2_cml", "dcc_pair", "cp", "lf"),
             "filter": ("lf",), "pump": ("bias", "pfd", "cp", "lock_sampler"), "park": ("bias", "cp", "lf"),
             "divider": divbench.CELLS, "bias": ("bias",),
             "dcc": ("bias", "dcc_pair", "dcc_comparator", "dcc_driver", "dcc_detector"),
             "sampler": ("pfd", "cp", "lock_sampler")}
    for part in parts:
        _need_cells(netlist, *needs[part])
    out = {"corner": corner.name, "vdd": vdd, "parts": sorted(parts), "wall_s": {},
           "table": table if "vco" in parts else "none"}

    def timed(name, fn, *args):
        sub = folder / name
        sub.mkdir(parents=True, exist_ok=True)
        t0 = time.monotonic()
        result = fn(sub, *args)
        out["wall_s"][name] = out["wall_s"].get(name, 0.0) + time.monotonic() - t0
        return result

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        first = {}
        if "vco" in parts and not reduced:
            first["table_lo"] = pool.submit(timed, "vco_lo", run_vco_table, header, netlist, vdd, range(0, 8))
            first["table_hi"] = pool.submit(timed, "vco_hi", run_vco_table, header, netlist, vdd, range(8, 16))
        if "vco" in parts:
            first["tuning"] = pool.submit(timed, "tuning", run_tuning, header, netlist, vdd)
        if parts & {"filter", "park", "vco"}:
            first["filter"] = pool.submit(timed, "filter", run_filter, corner, netlist)
        if "divider" in parts:
            first["divider"] = pool.submit(timed, "divider", run_divider, header, netlist, vdd, corner)
        if "bias" in parts:
            first["bias"] = pool.submit(timed, "bias", run_bias, header, netlist)
        if "dcc" in parts:
            first["dcc_det"] = pool.submit(timed, "dcc_det", run_dcc_detector, header, netlist, vdd)
        if "sampler" in parts:
            first["sampler"] = pool.submit(timed, "sampler", run_sampler, header, netlist, vdd)
        if "pump" in parts and "vco" not in parts:
            first["pump"] = pool.submit(timed, "pump", run_pump, header, netlist, vdd, PARK_DEFAULT)
        if "filter" in first:
            filt = first["filter"].result()
            if "filter" in parts:
                out.update(filt)
        if "park" in parts:
            first["park"] = pool.submit(timed, "park", run_park, header, netlist, vdd,
                                        (filt["r_ohm"], filt["c1_f"], filt["c2_block_f"]))
        second = {}
        if "vco" in parts:
            park_v = first["park"].result()["park_v"] if "park" in parts else PARK_DEFAULT
            if reduced:
                row = {}

                def at_park(code):
                    """One code at the park voltage, its own run (one at a time through the
                    pool, as every other deck here), kept in ROW."""
                    pts = pool.submit(timed, "vco_park", run_vco_points, header, netlist, vdd,
                                      [(code, park_v)], f"park_b{code}").result()
                    row[code] = pts[(code, park_v)]
                    return row[code][0]

                # the search on the row as measured (only the codes it counts) picks the
                # bands to measure fully; their park points are measured too
                first_pick = searchrule.search(at_park).code
                codes = loop_bands(first_pick) if table == "loop" else [first_pick]
                ends = (VCTRL_POINTS[0], VCTRL_POINTS[-1])
                end_pts, full = {}, {}
                while True:
                    for c in codes:
                        if c not in row:
                            at_park(c)
                    new = [c for c in codes if c not in full]
                    end_pts.update(pool.submit(timed, "vco_bands", run_vco_table, header, netlist,
                                               vdd, new, ends, f"bands{new[0]}" if full else "bands").result())
                    full.update({c: [end_pts[(c, ends[0])], row[c], end_pts[(c, ends[1])]]
                                 for c in new})
                    f, f_park, stand_in, park_stand_in, misfit, found, nearest = reduced_row(
                        park_v, row, at_park, full)
                    if table == "loop" or found.code in full:
                        break
                    # table "lock": the search on the finished table ends on another band
                    # (a count moved by the park points' reading at park_v): measure it too
                    codes = codes + [found.code]
                codes = sorted(full)
                offsets = [abs(row[c][1] - park_v) for c in row]
                offsets += [abs(end_pts[(c, v)][1] - v) for c in codes for v in ends]
                out["vctrl_offset_max_v"] = max(offsets)
                out.update(band_full=codes, band_stand_in=stand_in,
                           band_park_measured=sorted(row), band_park_stand_in=park_stand_in,
                           band_law_misfit=misfit)
            else:
                points = {**first["table_lo"].result(), **first["table_hi"].result()}
                f = np.array([at_points([points[(c, v)][1] for v in VCTRL_POINTS],
                                        [points[(c, v)][0] for v in VCTRL_POINTS]) for c in range(16)])
                out["vctrl_offset_max_v"] = max(abs(points[(c, v)][1] - v) for c in range(16)
                                                for v in VCTRL_POINTS)
                f_park = park_frequencies(VCTRL_POINTS, f, park_v)
            if not reduced:
                found = searchrule.search(f_park)
                nearest = searchrule.nearest(f_park)
            if reduced:
                # the loop starts where the logic's search ends: that band is the lock band
                band = found.code
                if band not in out["band_full"]:
                    raise BlockParamError(f"the search ends on band {band}, which the reduced "
                                          f"table did not measure fully ({out['band_full']})")
                v_lock = lock_voltage(VCTRL_POINTS, f[band], park_v, band=band)
            else:
                band, v_lock = lock_point(VCTRL_POINTS, f, park_v)
            out.update(vctrl_points_v=list(VCTRL_POINTS), band_f_hz=np.asarray(f).tolist(),
                       band_f_park_hz=[float(x) for x in f_park], band_search=found.code,
                       band_nearest=nearest, search_cal_ok=int(found.cal_ok), band_lock=band,
                       v_lock_v=v_lock)
            second["lock"] = pool.submit(timed, "vco_lock", run_vco_lock, header, netlist, vdd, band, v_lock)
            second["push"] = pool.submit(timed, "vco_push", run_vco_push, header, netlist, vdd, band, v_lock)
            if "pump" in parts:
                second["pump"] = pool.submit(timed, "pump", run_pump, header, netlist, vdd, v_lock)
        if "dcc" in parts:
            det = first["dcc_det"].result()
            second["dcc_trim"] = pool.submit(timed, "dcc_trim", run_dcc_trim, header, netlist, vdd,
                                             corner, det["cm"])
        for name in ("divider", "bias", "pump", "park", "tuning", "sampler"):
            if name in first:
                out.update(first[name].result())
        if "lock" in second:
            out.update(second["lock"].result())
            out.update(second["push"].result())
        if "pump" in second:
            out.update(second["pump"].result())
        if "dcc_trim" in second:
            lo, raw, hi = second["dcc_trim"].result()
            s1, s2, s3 = det["slopes"]
            # the test current goes into errp and out of errn: x = errp - errn
            out.update(dcc_loop(DCC_DUTIES, (s1, s2), s3, DCC_TEST, DCC_DV, lo, hi, raw))
            out["dcc_err_cm_v"] = det["cm"]
            if not out["dcc_negative"]:
                raise BlockParamError("the corrector's measured detector and trim signs make "
                                      "positive feedback")
    if "filter" in parts:
        extra = out.get("c_vctrl_extra_f", LOADS_DEFAULT)
        out["c2_f"] = out["c2_block_f"] + extra
    out["wall_total_s"] = time.monotonic() - started
    return out
