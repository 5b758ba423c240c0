"""Tests of the jitter budget's computations (athalf/budget.py): known spectra, a known
impulse sensitivity, the loop's shaping at its limits, shares, and garbled inputs."""
import math

import numpy as np
import pytest

from athalf import budget as B, loopmodel, ngspice, waves

F0 = 2.4e9


# ---- integration and units

def test_flat_phase_noise_gives_known_jitter():
    # L = -110 dBc/Hz flat from 10 kHz to 100 MHz: S_phi = 2e-11 rad^2/Hz,
    # phase variance 2e-11 x (1e8 - 1e4), jitter = sqrt(that) / (2 pi f0) = 2.9657 ps
    f = B.grid(1e3, 1e9)
    s = B.s_phi_from_dbc(np.full(f.size, -110.0))
    expected = math.sqrt(2e-11 * (1e8 - 1e4)) / (2 * math.pi * F0)
    assert B.jitter_rms(f, s, F0) == pytest.approx(expected, rel=1e-4)
    assert B.jitter_rms(f, s, F0) * 1e12 == pytest.approx(2.9657, rel=1e-3)


def test_one_over_f_squared_phase_noise_gives_known_jitter():
    # L = -100 dBc/Hz at 1 MHz falling 20 dB/decade: S_phi = 2e-10 (1e6/f)^2;
    # integral = 2e-10 1e12 (1/1e4 - 1/1e8) = 0.019998 rad^2: 9.378 ps
    f = B.grid(1e3, 1e9)
    s = 2e-10 * (1e6 / f) ** 2
    expected = math.sqrt(2e2 * (1e-4 - 1e-8)) / (2 * math.pi * F0)
    assert B.jitter_rms(f, s, F0) == pytest.approx(expected, rel=1e-4)
    assert B.jitter_rms(f, s, F0) * 1e12 == pytest.approx(9.378, rel=1e-3)


def test_single_and_double_sideband_are_not_confused():
    # L is S_phi / 2: a factor 2 in the density is sqrt(2) in the jitter
    s_phi = np.array([2e-11])
    assert B.ssb_dbc(s_phi)[0] == pytest.approx(-110.0)
    assert B.s_phi_from_dbc(-110.0) == pytest.approx(2e-11)
    f = B.grid(1e3, 1e9)
    j1 = B.jitter_rms(f, np.full(f.size, 2e-11), F0)
    j2 = B.jitter_rms(f, np.full(f.size, 4e-11), F0)
    assert j2 / j1 == pytest.approx(math.sqrt(2), rel=1e-6)


def test_integration_band_is_the_one_asked():
    f = B.grid(1e3, 1e9)
    s = np.ones(f.size)
    assert B.integrate(f, s, 1e4, 1e8) == pytest.approx(1e8 - 1e4, rel=1e-4)
    assert B.integrate(f, s, 1e6, 1e7) == pytest.approx(9e6, rel=1e-4)


def test_garbled_spectra_fail():
    f = B.grid(1e3, 1e9, 11)
    with pytest.raises(B.BudgetError):
        B.integrate(f, np.full(f.size, np.nan))
    with pytest.raises(B.BudgetError):
        B.integrate(f[::-1], np.ones(f.size))
    with pytest.raises(B.BudgetError):
        B.integrate(f, -np.ones(f.size))
    with pytest.raises(B.BudgetError):
        B.integrate(B.grid(1e5, 1e9, 11), np.ones(11))      # band starts below the data
    with pytest.raises(B.BudgetError):
        B.integrate(f, np.ones(f.size - 1))
    with pytest.raises(B.BudgetError):
        B.ssb_dbc(np.array([0.0]))


# ---- shares

def test_shares_sum_to_100_and_follow_the_parts():
    parts = {"pump": 1.0, "oscillator": 3.0, "corrector": 0.0}
    s = B.shares(parts)
    assert sum(s.values()) == pytest.approx(100.0)
    assert s["oscillator"] == pytest.approx(75.0)
    assert s["pump"] == pytest.approx(25.0)
    # the other order
    s = B.shares({"pump": 3.0, "oscillator": 1.0})
    assert s["pump"] == pytest.approx(75.0)


def test_shares_refuse_garbled_parts():
    for bad in ({}, {"a": 0.0}, {"a": -1.0, "b": 2.0}, {"a": float("nan")}, {"a": "1"}):
        with pytest.raises(B.BudgetError):
            B.shares(bad)


# ---- the pump's gating

def test_gated_white_noise_is_duty_times_density():
    f_s = np.logspace(2, 12, 200)
    s = np.full(f_s.size, 1e-23)
    f = np.array([1e4, 1e6, 5e7])
    out = B.gated_psd(f, f_s, s, 0.034)
    assert out == pytest.approx(0.034 * 1e-23, rel=0.01)
    out = B.gated_psd(f, f_s, s, 0.1)
    assert out == pytest.approx(0.1 * 1e-23, rel=0.01)


def test_gated_slow_noise_is_duty_squared_times_density():
    # noise only below 10 MHz: no aliases from the harmonics of f_ref
    f_s = np.logspace(2, 12, 400)
    s = np.where(f_s < 1e7, 1e-20, 1e-40)
    out = B.gated_psd(np.array([1e4, 1e5]), f_s, s, 0.05)
    assert out == pytest.approx(0.05 ** 2 * 1e-20, rel=0.02)


def test_gated_psd_refuses_garbled_duty():
    f_s = np.logspace(2, 12, 20)
    for duty in (0.0, -0.1, 1.5, float("nan")):
        with pytest.raises(B.BudgetError):
            B.gated_psd(np.array([1e5]), f_s, np.ones(20), duty)


# ---- the loop's shaping

LOOP = (113e-6, 184e6, 11.34e3, 19.16e-12, 1.278e-12)


def test_transfers_at_their_limits():
    h_ref2, h_vco2 = B.transfers(np.array([1e3, 1e9]), *LOOP)
    # far inside the loop: the reference side passes with N^2, the oscillator is suppressed
    assert h_ref2[0] == pytest.approx(144.0, rel=1e-3)
    assert h_vco2[0] < 1e-6
    # far outside: the reference side is suppressed, the oscillator passes
    assert h_ref2[1] < 1e-4
    assert h_vco2[1] == pytest.approx(1.0, rel=1e-3)


def test_current_into_vctrl_refers_to_the_reference_phase():
    # in band, a current noise S_i is a reference phase noise S_i (2 pi / Icp)^2, times N^2
    icp = LOOP[0]
    h_ref2, _ = B.transfers(np.array([1e3]), *LOOP)
    s = B.reference_current_to_phase(np.array([1e-24]), icp, h_ref2)
    assert s[0] == pytest.approx(1e-24 * (2 * math.pi / icp) ** 2 * 144, rel=1e-3)
    with pytest.raises(B.BudgetError):
        B.reference_current_to_phase(np.array([1e-24]), 0.0, h_ref2)


def test_budget_adds_sources_after_their_transfers():
    f = np.array([1e3, 1e9])
    out, total = B.budget(f, {"pump": np.full(2, 1e-24)}, {"oscillator": np.full(2, 1e-12)},
                          {"corrector": np.full(2, 1e-16)}, LOOP, F0)
    assert out["oscillator"][1] == pytest.approx(1e-12, rel=1e-3)
    assert out["oscillator"][0] < 1e-18
    assert out["pump"][0] == pytest.approx(1e-24 * (2 * math.pi / LOOP[0]) ** 2 * 144, rel=1e-3)
    assert out["corrector"] == pytest.approx([1e-16, 1e-16])
    assert total == pytest.approx(out["pump"] + out["oscillator"] + out["corrector"])


# ---- the impulse sensitivity from kicked and unkicked crossings

def _synthetic(gamma, slow=lambda x: 0.0 * x, f0=F0, charge=30e-15, kicks=24, spacing=16):
    """Crossing times of an unkicked and a kicked oscillator: each kick at phase x moves
    the later crossings by -gamma(x) charge / w0 and adds a frequency step slow(x) charge."""
    period = 1 / f0
    w0 = 2 * math.pi * f0
    n = (kicks + 2) * spacing * 2
    t_ref = 0.3e-9 + period / 2 * np.arange(n)           # both crossings
    rise = t_ref[::2]
    times = np.array([2 * spacing * period + k * spacing * period + (k / kicks + 0.013) * period
                      for k in range(kicks)])
    x = 2 * math.pi * ((times - rise[0]) / period % 1)
    offset = np.zeros(n)
    for t_k, x_k in zip(times, x):
        after = t_ref > t_k
        offset[after] += -gamma(x_k) * charge / w0
        offset[after] += -(slow(x_k) * charge / w0) * (t_ref[after] - t_k)
    return t_ref, t_ref + offset, rise, times, x, charge, period


def test_isf_from_synthetic_crossings_is_the_known_one():
    gamma = lambda x: 1e10 * (0.8 * np.cos(x) - 0.3 * np.sin(2 * x) + 0.05)   # rad/C
    t_ref, t_kick, rise, times, x_true, q, period = _synthetic(gamma)
    tc, d = B.pair_crossings(t_ref, t_kick, period)
    steps, slopes = B.kick_responses(tc, d, times, period)
    g, fm = B.sensitivity(steps, slopes, q, F0)
    x = B.kick_phases(rise, times)
    assert x == pytest.approx(x_true, abs=1e-9)
    assert g == pytest.approx(gamma(x), rel=1e-6, abs=1e-3)
    assert np.max(abs(fm)) < 1e-9 * 2 * math.pi * F0 * 1e10    # no frequency step (rounding only)
    fit = B.fourier_fit(x, g, harmonics=3)
    q_max = 1.5e-12
    gdc, grms = B.isf_figures(fit, q_max)
    assert gdc == pytest.approx(0.05e10 * q_max, rel=1e-4)
    assert grms == pytest.approx(1e10 * q_max * math.sqrt(0.05 ** 2 + (0.8 ** 2 + 0.3 ** 2) / 2),
                                 rel=1e-4)


def test_isf_sign_a_kick_that_advances_the_phase_is_positive():
    t_ref, t_kick, rise, times, _, q, period = _synthetic(lambda x: np.full_like(x, 2e10))
    tc, d = B.pair_crossings(t_ref, t_kick, period)
    g, _ = B.sensitivity(*B.kick_responses(tc, d, times, period), q, F0)
    assert np.all(g > 0)                  # crossings came earlier: phase advanced
    assert t_kick[-1] < t_ref[-1]


def test_frequency_step_of_a_kick_is_separated_from_its_phase_step():
    gamma = lambda x: 1e10 * np.cos(x)
    slow = lambda x: 1e16 * (1 + np.sin(x))     # rad/s per C
    t_ref, t_kick, rise, times, _, q, period = _synthetic(gamma, slow)
    tc, d = B.pair_crossings(t_ref, t_kick, period)
    steps, slopes = B.kick_responses(tc, d, times, period)
    g, fm = B.sensitivity(steps, slopes, q, F0)
    x = B.kick_phases(rise, times)
    assert g == pytest.approx(gamma(x), rel=1e-5, abs=1e4)
    assert fm == pytest.approx(slow(x), rel=1e-5, abs=1e-5 * 1e16)


def test_fine_crossings_of_a_sampled_wave_are_the_known_ones():
    # a tank-like wave (fundamental and a third harmonic) sampled 100 times a cycle with
    # a jittered step: its crossings of 0.1 are known to 1e-12 of a period by bisection
    period = 1 / F0
    rng = np.random.default_rng(3)
    h = period / 100 * (1 + 0.2 * rng.uniform(-1, 1, 1200))
    t = np.concatenate([[0.0], np.cumsum(h)])
    wave = lambda t: np.sin(2 * math.pi * t / period + 0.3) + 0.2 * np.sin(6 * math.pi * t / period)
    v = wave(t)
    true = []
    for k in np.nonzero((v[1:] >= 0.1) != (v[:-1] >= 0.1))[0]:
        a, b = t[k], t[k + 1]
        for _ in range(60):
            m = 0.5 * (a + b)
            a, b = (m, b) if (wave(m) - 0.1) * (wave(a) - 0.1) > 0 else (a, m)
        true.append(0.5 * (a + b))
    true = np.array(true)
    both = B.fine_crossings(t, v, 0.1, "both")
    assert both.size == true.size
    fine_err = np.max(abs(both - true))
    linear_err = np.max(abs(waves.crossings(t, v, 0.1, "both") - true))
    assert fine_err < 1e-6 * period                 # the cubic: 5.5e-7 of a period here
    assert linear_err > 30 * fine_err               # linear interpolation: 6.7e-5 of a period
    rise = B.fine_crossings(t, v, 0.1, "rise")
    fall = B.fine_crossings(t, v, 0.1, "fall")
    assert rise.size + fall.size == both.size
    assert np.all(wave(rise + period / 1e4) > 0.1) and np.all(wave(fall + period / 1e4) < 0.1)
    # a crossing in the first and in the last interval (the four samples at the record's end)
    edge = B.fine_crossings(np.arange(6.0), np.array([-0.5, 0.5, 1.5, 2.5, 1.5, -0.5]), 0.0, "both")
    assert edge.size == 2 and 0 < edge[0] < 1 and 4 < edge[1] < 5


def test_fine_crossings_refuse_garbled_input():
    t = np.linspace(0, 1e-9, 50)
    v = np.sin(2 * math.pi * 3e9 * t)
    with pytest.raises(B.BudgetError):
        B.fine_crossings(t, v, 0.0, "up")
    with pytest.raises(B.BudgetError):
        B.fine_crossings(t[:-1], v, 0.0)
    with pytest.raises(B.BudgetError):
        B.fine_crossings(t[::-1], v, 0.0)
    with pytest.raises(B.BudgetError):
        B.fine_crossings(t, np.where(t > 5e-10, np.nan, v), 0.0)
    with pytest.raises(B.BudgetError):
        B.fine_crossings(t[:3], v[:3], 0.0)
    assert B.fine_crossings(t, v + 5, 0.0).size == 0


def test_isf_garbled_inputs_fail():
    t_ref, t_kick, rise, times, _, q, period = _synthetic(lambda x: np.cos(x) * 1e10)
    with pytest.raises(B.BudgetError):
        B.pair_crossings(t_ref, t_kick[:3], period)                 # lost crossings
    with pytest.raises(B.BudgetError):
        B.pair_crossings(t_ref, np.delete(t_kick, np.arange(10, 400, 4)), period)   # edges lost
    tc, d = B.pair_crossings(t_ref, t_kick, period)
    with pytest.raises(B.BudgetError):
        B.kick_responses(tc, d, times[::-1], period)                # kicks out of order
    with pytest.raises(B.BudgetError):
        B.kick_responses(tc, d[:-1], times, period)
    with pytest.raises(B.BudgetError):
        B.sensitivity(np.ones(3), np.ones(3), 0.0, F0)
    with pytest.raises(B.BudgetError):
        B.kick_phases(rise, np.array([rise[0] - 1e-9]))
    with pytest.raises(B.BudgetError):
        B.fourier_fit(np.arange(5.0), np.ones(5), harmonics=5)
    with pytest.raises(B.BudgetError):
        B.fourier_fit(np.arange(20.0), np.full(20, np.nan), harmonics=2)


# ---- the oscillator's phase noise from the sensitivity and the noise currents

def test_white_noise_gives_hajimiri_lee_phase_noise():
    # stationary white current S on a node of sensitivity Gamma(x)/q_max:
    # L = Gamma_rms^2 S / (2 q_max^2 w^2)
    m, q_max, s = 16, 1.5e-12, 1e-22
    x = 2 * math.pi * np.arange(m) / m
    gam = 0.7 * np.cos(x) + 0.2 * np.sin(3 * x) + 0.05
    g = gam / q_max
    f = np.array([1e5, 1e6, 1e7])
    psd = lambda fr: np.full((m, np.size(fr)), s)
    out = B.oscillator_psd(f, F0, g, np.zeros(m), psd)
    gamma_rms2 = np.mean(gam ** 2)
    expected_l = gamma_rms2 * s / (2 * q_max ** 2 * (2 * math.pi * f) ** 2)
    assert out / 2 == pytest.approx(expected_l, rel=1e-9)


def test_flicker_upconverts_through_gamma_dc_only():
    m, q_max = 16, 1.5e-12
    x = 2 * math.pi * np.arange(m) / m
    f = np.array([1e4, 1e5])
    flicker = lambda fr: np.tile(np.where(np.asarray(fr) < 1e8, 1e-16 * 1e4 / np.asarray(fr), 0.0), (m, 1))
    odd = np.cos(x) / q_max                                          # Gamma_dc = 0
    assert np.all(B.oscillator_psd(f, F0, odd, np.zeros(m), flicker) < 1e-30)
    dc = (np.cos(x) + 0.1) / q_max                                   # Gamma_dc = 0.1
    out = B.oscillator_psd(f, F0, dc, np.zeros(m), flicker)
    expected = (0.1 / q_max) ** 2 * 1e-16 * 1e4 / f / (2 * math.pi * f) ** 2
    assert out == pytest.approx(expected, rel=1e-9)


def test_cyclostationary_noise_multiplies_the_sensitivity():
    # noise present only where the sensitivity is zero gives no phase noise
    m = 16
    x = 2 * math.pi * np.arange(m) / m
    g = np.where(np.arange(m) < m // 2, 1e10, 0.0)
    on_other_half = lambda fr: np.tile(np.where(np.arange(m) >= m // 2, 1e-22, 0.0)[:, None], (1, np.size(fr)))
    assert np.all(B.oscillator_psd(np.array([1e6]), F0, g, np.zeros(m), on_other_half) < 1e-40)


def test_device_nodes_pick_one_or_two_nodes():
    assert B.device_nodes({"p": 1.0, "n": 0.01, "t": 0.0}) == ("p",)
    assert B.device_nodes({"p": 1.0, "n": 0.9, "t": 0.0}) == ("p", "n")
    assert B.device_nodes({"p": 0.9, "t": 1.0}) == ("t", "p")
    with pytest.raises(B.BudgetError):
        B.device_nodes({})
    with pytest.raises(B.BudgetError):
        B.device_nodes({"p": float("nan")})


# ---- the corrector's edges

def test_edge_timing_is_noise_over_slew_squared():
    f_s = np.logspace(2, 11, 100)
    s_in = np.full(f_s.size, 1e-16)         # 10 nV/rtHz
    slew = 2e10                             # 20 V/ns
    st, k = B.edge_timing_psd(np.array([1e6]), f_s, s_in, slew, F0, swing=1.32)
    assert k == 3                           # 20 V/ns / (2 x 1.32 V) = 7.6 GHz: three harmonics
    assert st[0] == pytest.approx(1e-16 * (1 + 2 * 3) / slew ** 2, rel=1e-6)
    with pytest.raises(B.BudgetError):
        B.edge_timing_psd(np.array([1e6]), f_s, s_in, 0.0, F0, 1.0)


def test_crossing_slew_of_a_known_ramp_both_orders():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t % 2e-9) < 1e-9, (t % 1e-9) * 1e9, 1 - (t % 1e-9) * 2e9)
    v = np.clip(v, -1, 1)
    rise = B.crossing_slew(t, v, 0.5, "rise")
    fall = B.crossing_slew(t, v, 0.5, "fall")
    assert rise == pytest.approx(1e9, rel=1e-3)
    assert fall == pytest.approx(2e9, rel=1e-3)


# ---- files and names

def test_read_table_real_complex_and_garbled(tmp_path):
    p = tmp_path / "a.dat"
    p.write_text(" frequency onoise_spectrum\n 1e3 1e-20\n 1e4 2e-20\n")
    d = B.read_table(p)
    assert d["onoise_spectrum"] == pytest.approx([1e-20, 2e-20])
    c = tmp_path / "c.dat"
    c.write_text(" frequency i(vml) i(vml)\n 1e3 1 2\n 1e4 3 4\n")
    d = B.read_table(c, complex_=True)
    assert d["i(vml)"][1] == 3 + 4j
    with pytest.raises(B.BudgetError):
        B.read_table(p, complex_=True)
    bad = tmp_path / "b.dat"
    bad.write_text(" frequency x\n 1e3 1 2\n")
    with pytest.raises((B.BudgetError, ValueError)):
        B.read_table(bad)
    with pytest.raises(B.BudgetError):
        B.read_table(tmp_path / "missing.dat")
    nan = tmp_path / "n.dat"
    nan.write_text(" frequency x\n 1e3 nan\n 1e4 1\n")
    with pytest.raises(B.BudgetError):
        B.read_table(nan)


def test_noise_names_keep_totals_under_one_instance():
    log = "\n".join([
        "    onoise_spectrum: voltage^2-density, real, 1 long",
        "    onoise.m.xref.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt: voltage^2-density, real, 1 long",
        "    onoise.m.xref.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt.id: voltage^2-density, real, 1 long",
        "    onoise.m.xref.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf: voltage^2-density, real, 1 long",
        "    onoise_r.xref.xcoil.rs: voltage^2-density, real, 1 long",
        "    onoise_r.xref.xcoil.rs_thermal: voltage^2-density, real, 1 long",
        "    onoise.m.xkp.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt: voltage^2-density, real, 1 long",
    ])
    names = B.noise_names(log, "xref")
    assert names == ["onoise.m.@.xvco.xmn1.msky130_fd_pr__nfet_01v8_lvt", "onoise_r.@.xcoil.rs"]
    assert B.group_of(names[0]) == "oscillator"
    assert B.group_of("onoise.m.@.xbias.xm1.msky130_fd_pr__nfet_01v8") == "bias"
    assert B.group_of("onoise.m.@.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt") == "corrector"
    with pytest.raises(B.BudgetError):
        B.noise_names(log, "xnone")


def _raw(names, rows, binary=True, flags="real"):
    """An ngspice rawfile of one plot, laid out as ngspice 45's `write` lays it out."""
    head = ["Title: * deck", "Date: Sun Dec 20 10:58:57  2026", "Command: ngspice-45",
            "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage^2-density" for k, n in enumerate(names)]
    if binary:
        return ("\n".join(head) + "\nBinary:\n").encode() + np.array(rows, dtype="<f8").tobytes()
    body = []
    for k, row in enumerate(rows):
        body.append(f" {k}\t{row[0]:.15e}")
        body += [f"\t{x:.15e}" for x in row[1:]]
        body.append("")
    return ("\n".join(head) + "\nValues:\n" + "\n".join(body) + "\n").encode()


NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_spectrum",
               "onoise.m.xu.xm1.msky130_fd_pr__nfet_01v8",
               "onoise.m.xu.xm1.msky130_fd_pr__nfet_01v8.id",
               "onoise.m.xbu.xm2.msky130_fd_pr__pfet_01v8",
               "onoise.m.xbu.xm2.msky130_fd_pr__pfet_01v8.1overf",
               "onoise.m.xu0.xm1.msky130_fd_pr__nfet_01v8",
               "onoise_r.xlf.xr.rbody", "onoise_r.xlf.xr.rbody_thermal"]


def _noise_rows():
    # frequency; inoise; onoise = the sum of the totals (xu 1, xbu 2, xu0 4, xlf 8; x f/1e3)
    rows = []
    for f in (1e3, 1e4, 1e5):
        k = f / 1e3
        rows.append([f, 9.0, 15 * k, 1 * k, 0.9 * k, 2 * k, 1.5 * k, 4 * k, 8 * k, 8 * k])
    return rows


def test_read_raw_binary_and_ascii_give_the_plot(tmp_path):
    rows = _noise_rows()
    for binary in (True, False):
        path = tmp_path / f"n{int(binary)}.raw"
        path.write_bytes(_raw(NOISE_NAMES, rows, binary))
        table = ngspice.read_raw(path)
        assert list(table) == NOISE_NAMES
        assert table["frequency"] == pytest.approx([1e3, 1e4, 1e5], rel=1e-15)
        assert table["onoise_r.xlf.xr.rbody"] == pytest.approx([8, 80, 800], rel=1e-15)
        assert table["onoise.m.xbu.xm2.msky130_fd_pr__pfet_01v8"][1] == 20.0


def test_read_raw_refuses_garbled_files(tmp_path):
    rows = _noise_rows()
    cases = {
        "short.raw": _raw(NOISE_NAMES, rows)[:-8],                            # a value lost
        "count.raw": _raw(NOISE_NAMES, rows).replace(b"No. Variables: 10", b"No. Variables: 11"),
        "complex.raw": _raw(NOISE_NAMES, rows, flags="complex"),
        "nan.raw": _raw(NOISE_NAMES, [rows[0], [np.nan] * 10, rows[2]]),
        "twice.raw": _raw(NOISE_NAMES[:-1] + ["frequency"], rows),
        "order.raw": _raw(NOISE_NAMES, rows, binary=False).replace(b"\n 1\t", b"\n 2\t"),
        "word.raw": _raw(NOISE_NAMES, rows, binary=False).replace(b"9.000000000000000e+00", b"nine", 1),
        "text.raw": b"frequency onoise\n1 2\n",
    }
    for name, blob in cases.items():
        (tmp_path / name).write_bytes(blob)
        with pytest.raises(ngspice.NgspiceError):
            ngspice.read_raw(tmp_path / name)
    with pytest.raises(ngspice.NgspiceError):
        ngspice.read_raw(tmp_path / "missing.raw")


def test_state_spectra_add_each_state_devices_totals():
    table = dict(zip(NOISE_NAMES, np.array(_noise_rows()).T))
    states = {"u": ("xu", "xbu"), "u0": ("xu0",), "l": ("xlf",)}
    out = B.state_spectra(table, states)
    f, u = out["u"]
    assert f == pytest.approx([1e3, 1e4, 1e5])
    assert u == pytest.approx([3, 30, 300])            # xu 1 + xbu 2 (components left out)
    assert out["u0"][1] == pytest.approx([4, 40, 400])
    assert out["l"][1] == pytest.approx([8, 80, 800])
    assert B.instance_sources(table, "xlf") == ["onoise_r.@.xr.rbody"]
    with pytest.raises(B.BudgetError):                 # a device in no state
        B.state_spectra(table, {"u": ("xu", "xbu"), "l": ("xlf",)})
    with pytest.raises(B.BudgetError):                 # a state with no device
        B.state_spectra(table, dict(states, d=("xd",)))
    bad = dict(table, onoise_spectrum=table["onoise_spectrum"] * 1.01)
    with pytest.raises(B.BudgetError):                 # the states miss part of the total
        B.state_spectra(bad, states)
    with pytest.raises(B.BudgetError):
        B.state_spectra({k: v for k, v in table.items() if k != "onoise_spectrum"}, states)


def test_fit_filter_recovers_r_c1_c2():
    f = np.logspace(3, 10, 71)
    s = 2j * math.pi * f
    r, c1, c2 = 11.34e3, 19.16e-12, 0.368e-12
    y = s * c2 + s * c1 / (1 + s * r * c1)
    got = B.fit_filter(f, y)
    assert got == pytest.approx((r, c1, c2), rel=1e-4)
    with pytest.raises(B.BudgetError):
        B.fit_filter(f, y * (1 + 0.2 * np.sin(np.log(f))))     # not an R, C1, C2 filter


def test_corner_frequency_of_a_first_order_low_pass():
    f = np.logspace(3, 9, 121)
    s = 1e-18 / (1 + (f / 2.3e6) ** 2)
    assert B.corner_frequency(f, s) == pytest.approx(2.3e6, rel=0.01)
    with pytest.raises(B.BudgetError):
        B.corner_frequency(f, np.ones(f.size))


def test_vctrl_phase_of_a_known_step():
    # 1 mV held for 10 ns through 100 MHz/V: 2 pi x 1e8 x 1e-3 x 1e-8 = 6.283e-3 rad
    t = np.linspace(0, 20e-9, 2001)
    dv = np.where((t >= 5e-9) & (t < 15e-9), 1e-3, 0.0)
    phi = B.vctrl_phase(t, dv, 100e6)
    assert phi[-1] == pytest.approx(2 * math.pi * 1e8 * 1e-3 * 1e-8, rel=2e-3)
    with pytest.raises(B.BudgetError):
        B.vctrl_phase(t[::-1], dv, 100e6)
    with pytest.raises(B.BudgetError):
        B.vctrl_phase(t, dv, 0.0)


def test_charge_into_vctrl_path_is_a_reference_side_current():
    # the kappa path's closed-loop transfer is (2 pi / Icp) N L / (1 + L), as the pump's
    f = np.array([1e4, 1e6, 1e8])
    h = B.path_transfers(f, LOOP)
    h_ref2, h_vco2 = B.transfers(f, *LOOP)
    assert np.abs(h["kappa"]) ** 2 == pytest.approx((2 * math.pi / LOOP[0]) ** 2 * h_ref2, rel=1e-9)
    assert np.abs(h["g"]) ** 2 == pytest.approx(h_vco2 / (2 * math.pi * f) ** 2, rel=1e-9)
    free = B.path_transfers(f, LOOP, closed=False)
    assert np.abs(free["g"]) == pytest.approx(1 / (2 * math.pi * f), rel=1e-12)


def test_paths_of_one_device_add_coherently():
    dc = np.array([1.0])
    cn = np.array([0.0 + 0j])
    same = B.combine([(dc, cn, np.array([1.0])), (dc, cn, np.array([1.0]))])
    opposite = B.combine([(dc, cn, np.array([1.0])), (dc, cn, np.array([-1.0]))])
    assert same[0] == pytest.approx(4.0)
    assert opposite[0] == pytest.approx(0.0)


# ---- the corrector's threshold search (benches/budget_dcc.sp)

class _NoSuchVector(Exception):
    pass


def _run_search(lines, transfer):
    """The lines of threshold_search run on TRANSFER (source value -> probe value), the way
    ngspice reads them: a dc sweep from lo to hi at its step, `meas ... when` the first
    crossing by linear interpolation (a failed one leaves the vector undefined), `let`;
    a line that reads an undefined vector fails (ngspice's 'no such vector' error)."""
    vectors, swept = {}, None

    def read(name):
        if name not in vectors:
            raise _NoSuchVector(name)
        return vectors[name]

    for line in lines.split("\n"):
        words = line.split()
        if words[0] == "dc":
            lo, hi, h = (read(w[2:]) if w.startswith("$&") else float(w) for w in words[2:5])
            x = lo + h * np.arange(int(math.floor((hi - lo) / h + 1e-9)) + 1)
            swept = (x, np.array([transfer(v) for v in x]))
        elif words[0] == "meas":
            name, level = words[2], float(words[4].split("=")[1])
            x, y = swept
            d = y - level
            k = np.nonzero(np.sign(d[:-1]) != np.sign(d[1:]))[0]
            if k.size:
                k = k[0]
                vectors[name] = x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
        elif words[0] == "let":
            vectors[words[1]] = read(words[3]) + (1 if words[4] == "+" else -1) * float(words[5])
        else:
            raise AssertionError(f"unexpected line {line!r}")
    return vectors


def test_threshold_search_finds_a_known_crossing_to_its_last_step():
    steps = (20e-3, 1e-3, 0.1e-3)
    # a steep transfer, flat just below the level up to its crossing, which lies 0.9 of the
    # first step past a sweep point: the first sweep's crossing is almost a whole step off
    truth = -0.4 + 21 * 20e-3 + 0.9 * 20e-3
    transfer = lambda v: 0.9 - 1e-3 + 1e3 * max(0.0, v - truth) if v < truth + 1e-3 else 1.8
    found = _run_search(B.threshold_search("th", "vdb", "v(o)", "0.9", -0.4, 0.4, steps), transfer)
    assert abs(found["th_s0"] - truth) > 0.8 * steps[0]
    assert found["th"] == pytest.approx(truth, abs=steps[-1])
    # the same with falling and rising transfers of either sign of offset (both orders)
    for x0 in (-0.2373, 0.02522, 0.3111):
        for sign in (1, -1):
            f = lambda v, x0=x0, sign=sign: 0.9 + 0.9 * math.tanh(sign * (v - x0) / 2e-3)
            got = _run_search(B.threshold_search("th", "vdb", "v(o)", "0.9", -0.4, 0.4, steps), f)
            assert got["th"] == pytest.approx(x0, abs=1e-5)
    # half the window misses that crossing: the second sweep finds none, and the line after
    # it fails the run
    lines = B.threshold_search("th", "vdb", "v(o)", "0.9", -0.4, 0.4, steps, window=1.5)
    narrow = lines.replace(f"- {1.5 * steps[0]:g}", f"- {0.75 * steps[0]:g}").replace(
        f"+ {1.5 * steps[0]:g}", f"+ {0.75 * steps[0]:g}")
    assert narrow != lines
    with pytest.raises(_NoSuchVector):
        _run_search(narrow, transfer)


def test_threshold_search_lines_name_each_sweep():
    lines = B.threshold_search("th_drv", "vic", "v(clkc)", "0.9000", 0.0, 1.8, B.DRV_STEPS)
    assert lines.split("\n")[0] == "dc vic 0 1.8 0.05"
    assert lines.count("dc vic") == len(B.DRV_STEPS)
    assert lines.split("\n")[-1] == "meas dc th_drv when v(clkc)=0.9000"
    assert "meas dc th_drv_s0 when" in lines and "meas dc th_drv_s1 when" in lines


def test_threshold_search_refuses_garbled_steps():
    for steps, window in (((1e-3, 1e-3), 1.5), ((1e-4, 1e-3), 1.5), ((), 1.5), ((1e-3, -1e-4), 1.5),
                          ((1e-3, 1e-4), 1.0), ((1e-3, 1e-4), float("nan"))):
        with pytest.raises(B.BudgetError):
            B.threshold_search("th", "v", "v(o)", "0.9", -0.4, 0.4, steps, window)
    with pytest.raises(B.BudgetError):
        B.threshold_search("th", "v", "v(o)", "0.9", 0.4, -0.4, (1e-3, 1e-4))


# ---- the plot (doc/phase_noise.png)

def plot_inputs():
    """Five known sources on the bench's grid, their sum and a free-running curve."""
    f = B.grid()
    by_source = {"pump": 2e-12 * (1e5 / f), "bias": 8e-12 * np.ones(f.size) / (1 + (f / 2e6) ** 2),
                 "filter": 1e-13 * np.ones(f.size), "oscillator": 3e-12 * (1e6 / f) ** 0.5,
                 "corrector": 2e-15 * np.ones(f.size)}
    total = sum(by_source.values())
    return f, by_source, total, 1e-9 * (1e6 / f) ** 3


def test_the_plotted_total_is_the_printed_figure_at_each_offset():
    f, by_source, total, free = plot_inputs()
    figures = B.summary_figures(f, by_source, total, F0)
    curves = B.plot_curves(f, by_source, total, free, figures)
    x, y = curves["total"]
    for name, at in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7)):
        plotted = float(np.interp(math.log(at), np.log(x), y))
        assert plotted == pytest.approx(figures[f"pn_{name}_dbc_hz"], abs=1e-9)
    # pn_1m by hand: the five sources' sum at 1 MHz, L = S / 2
    by_hand = 10 * math.log10((2e-13 + 8e-12 / 1.25 + 1e-13 + 3e-12 + 2e-15) / 2)
    assert figures["pn_1m_dbc_hz"] == pytest.approx(by_hand, abs=1e-6)
    assert curves["marks"][1] == pytest.approx([figures[k] for k in
                                                ("pn_100k_dbc_hz", "pn_1m_dbc_hz", "pn_10m_dbc_hz")])
    # the total drawn is the sum of the sources drawn, not another sum: no source left out
    drawn = sum(10 ** (curves[n][1] / 10) for n in by_source)
    assert 10 * np.log10(drawn) == pytest.approx(y, abs=1e-9)
    with pytest.raises(KeyError):
        B.plot_curves(f, by_source, total, free, {"pn_1m_dbc_hz": -110.0})


def test_the_plot_is_written_with_its_label_and_refused_without(tmp_path):
    f, by_source, total, free = plot_inputs()
    curves = B.plot_curves(f, by_source, total, free, B.summary_figures(f, by_source, total, F0))
    B.plot(curves, "made by `x` on tree abc1234, corner tt; budget estimate", tmp_path / "pn.png")
    assert (tmp_path / "pn.png").read_bytes()[:4] == b"\x89PNG"
    with pytest.raises(B.BudgetError):
        B.plot(curves, None, tmp_path / "none.png")
    assert not (tmp_path / "none.png").exists()
