"""Tests of the logic bench (athalf/logicbench.py): its VCD reader, its checks on recorded
events with known answers, the picks from the model's band table in both orders, and the
cosim wrapper's bit order in a tiny d_cosim deck (build/rtl/athalf_ctrl_cosim.so, `make rtl`)."""
import re
import numpy as np
import pytest

from athalf import logicbench as lb
from athalf import ngspice

US = 1e-6

VCD = """$date December 19, 2026 $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! d_rst $end
$var wire 1 " d_lock $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#105701
1!
#9100000
1"
#12000000
x"
"""


def test_parse_vcd_known_answer():
    ev = lb.parse_vcd(VCD)
    assert ev["d_rst"] == [(0.0, "0"), (pytest.approx(105.701e-9), "1")]
    assert [v for _, v in ev["d_lock"]] == ["0", "1", "x"]
    assert ev["d_lock"][1][0] == pytest.approx(9.1 * US)


@pytest.mark.parametrize("text", [
    "",
    VCD.replace("$timescale 1 ps $end", ""),                  # no timescale
    VCD.replace('$var wire 1 " d_lock $end\n', ""),           # change of an undeclared node
    VCD.replace('#9100000\n1"', '#9100000\n2"'),              # unknown value
    VCD.replace("#12000000", "#12e6"),                        # garbled time stamp
    VCD.split("$enddefinitions")[0],                          # no body
])
def test_parse_vcd_garbled_fails(text):
    with pytest.raises(lb.LogicBenchError):
        lb.parse_vcd(text)


# ---------------------------------------------------------------- recorded events

def bits(changes, width):
    """Events of a WIDTH-bit word from CHANGES [(t, value)], most significant bit first."""
    names = range(width - 1, -1, -1)
    out = {k: [] for k in names}
    for t, value in changes:
        for k in names:
            out[k].append((t, str((value >> k) & 1)))
    return [out[k] for k in names]


WINDOW = (70e-12, 50e-12)       # the sampler's window in these tests: 70 ps late, 50 ps early
T_REF = 5e-9


def judge(case, ev, t_end, window=WINDOW):
    return lb.judge(case, ev, t_end, window)


def edge_events(t_end, phase=((0.0, 20e-12),)):
    """The model PFD's ref and fb: ref rising every 5 ns, fb rising PHASE's offset after it
    (PHASE [(from time, fb - ref)]); {"ref": changes, "fb": changes}."""
    t_ref = np.arange(1, int(t_end / T_REF)) * T_REF
    off = np.array([[o for t0, o in phase if t0 <= t][-1] for t in t_ref])
    out = {}
    for name, rise in (("ref", t_ref), ("fb", np.sort(t_ref + off))):
        out[name] = [(0.0, "0")] + [x for t in rise for x in ((float(t), "1"), (float(t) + T_REF / 2, "0"))]
    return out


def events(band, lock, dcc, fail=((0.0, 0),), hold=((0.0, 1), (7.8 * US, 0)), trim=((0.0, 4),),
           bias=((0.0, 0), (150e-9, 1)), status_at=None, end=13 * US, phase=((0.0, 20e-12),)):
    """A full set of the logic's events from step lists [(t, value)]; the STATUS register
    (reg_rdata) is made from the other outputs at STATUS_AT (the end when None) unless it is
    given as an int there; ref and fb from edge_events with PHASE (in the sampler's window
    throughout unless given)."""
    ev = {"rst": [(0.0, "0"), (lb.T_RST, "1")], **edge_events(end, phase)}
    for name, steps in (("bias_en", bias), ("hold", hold), ("dcc_en", dcc), ("lock", lock),
                        ("cal_fail", fail)):
        ev[name] = [(t, str(v)) for t, v in steps]
    for name, changes in zip(["b3", "b2", "b1", "b0"], bits(band, 4)):
        ev[name] = changes
    for name, changes in zip(["t2", "t1", "t0"], bits(trim, 3)):
        ev[name] = changes
    t_end = end - 0.1 * US
    b = [v for t, v in band if t <= t_end][-1]
    value = (b << 4) | ([v for t, v in hold if t <= t_end][-1] << 3) \
        | ([v for t, v in dcc if t <= t_end][-1] << 2) | ([v for t, v in fail if t <= t_end][-1] << 1) \
        | [v for t, v in lock if t <= t_end][-1]
    if isinstance(status_at, int):
        value = status_at
    for name, changes in zip([f"r{k}" for k in range(7, -1, -1)], bits([(0.0, 0x88), (t_end, value)], 8)):
        ev[name] = changes
    return ev


COLD_BAND = [(0.0, 8), (3.5 * US, 4), (4.9 * US, 6), (6.3 * US, 7)]
START = {"nearest": 7, "search": 7, "bands": [7]}


def failed(checks):
    return sorted(name for name, ok, _ in checks if not ok)


def cold(**kw):
    args = dict(band=COLD_BAND, lock=[(0.0, 0), (9.1 * US, 1)], dcc=[(0.0, 0), (9.12 * US, 1)])
    args.update(kw)
    return events(**args)


def test_cold_start_known_answer_passes():
    case = lb.Case("cold_start", 13 * US, info=START)
    checks, fig = judge(case, cold(), case.tstop)
    assert failed(checks) == []
    assert fig["lock_us"] == pytest.approx(9.0)
    assert fig["band"] == 7 and fig["band_nearest"] == 7
    assert fig["dcc_delay_ns"] == pytest.approx(20.0)
    assert fig["checks_failed"] == 0


@pytest.mark.parametrize("kw, fails", [
    (dict(lock=[(0.0, 0), (12.2 * US, 1)], dcc=[(0.0, 0), (12.22 * US, 1)]), ["lock_in_time"]),
    (dict(dcc=[(0.0, 0), (9.0 * US, 1)]), ["dcc_after_lock", "dcc_only_in_lock"]),
    (dict(dcc=[(0.0, 0)]), ["dcc_after_lock"]),
    (dict(band=COLD_BAND[:-1] + [(6.3 * US, 9)]), ["band_near"]),
    (dict(lock=[(0.0, 0), (9.1 * US, 1), (11 * US, 0)], dcc=[(0.0, 0), (9.12 * US, 1), (11 * US, 0)]),
     ["lock_held"]),
    (dict(fail=[(0.0, 0), (10 * US, 1)]), ["no_cal_fail", "no_lock_with_cal_fail"]),
    (dict(hold=[(0.0, 1), (7.8 * US, 0), (10 * US, 1)]), ["hold_low_at_end"]),
    (dict(trim=[(0.0, 4), (5 * US, 3)]), ["trim"]),
    (dict(bias=[(0.0, 0), (400e-9, 1)]), ["bias_en"]),
    (dict(bias=[(0.0, 0), (150e-9, 1), (5 * US, 0)]), ["bias_en"]),
    (dict(status_at=0x00), ["status_register"]),
])
def test_cold_start_misses_are_caught(kw, fails):
    case = lb.Case("cold_start", 13 * US, info=START)
    checks, fig = judge(case, cold(**kw), case.tstop)
    assert failed(checks) == fails
    assert fig["checks_failed"] == len(fails)


def test_band_one_code_off_fails_both_sides():
    # BAND_TOL = 0: one code either side of the rule's is a miss
    assert lb.BAND_TOL == 0
    case = lb.Case("cold_start", 13 * US, info=START)
    for b in (6, 8):
        checks, _ = judge(case, cold(band=COLD_BAND[:-1] + [(6.3 * US, b)]), case.tstop)
        assert failed(checks) == ["band_near"]


def test_band_of_a_near_tie_passes_either_code():
    case = lb.Case("cold_start", 13 * US, info={"nearest": 7, "search": 7, "bands": [7, 8]})
    for b, fails in ((7, []), (8, []), (6, ["band_near"]), (9, ["band_near"])):
        checks, fig = judge(case, cold(band=COLD_BAND[:-1] + [(6.3 * US, b)]), case.tstop)
        assert failed(checks) == fails and fig["band"] == b and fig["band_search"] == 7


def test_unknown_outputs_are_left_to_the_random_initial_runs(tmp_path, monkeypatch, capsys):
    # Verilator is two-state: the cases judge no x; main runs athalf.xinit before the cases
    ev = cold()
    ev["hold"] = ev["hold"] + [(10 * US, "x"), (10.1 * US, "0")]
    checks, _ = judge(lb.Case("cold_start", 13 * US, info=START), ev, 13 * US)
    assert "outputs_known" not in [c[0] for c in checks]
    called = []

    class Stop(Exception):
        pass

    def report(folder):
        called.append(folder)
        raise Stop

    monkeypatch.setattr(lb, "wrapper_check", lambda folder: [])
    monkeypatch.setattr(lb.xinit, "report", report)
    with pytest.raises(Stop):
        lb.main(tmp_path)
    assert called == [tmp_path / "xinit"]


def relock(**kw):
    # the jump at 11.5 us: lock falls on the phase 60 ns later, the loop stays closed until the
    # slip sum restarts the search at 12.78 us (hold up), the search ends at 19.2 us
    args = dict(band=COLD_BAND + [(13.9 * US, 8), (15.3 * US, 4), (16.7 * US, 2), (18.1 * US, 3)],
                lock=[(0.0, 0), (9.1 * US, 1), (11.56 * US, 0), (21.0 * US, 1)],
                dcc=[(0.0, 0), (9.12 * US, 1), (11.56 * US, 0), (21.02 * US, 1)],
                hold=[(0.0, 1), (7.8 * US, 0), (12.78 * US, 1), (19.2 * US, 0)], end=25 * US,
                phase=[(0.0, 20e-12), (11.5 * US, 300e-12), (20.0 * US, 20e-12)])
    args.update(kw)
    return events(**args)


RELOCK = dict(START, t_jump=11.5 * US, nearest_after=3, search_after=3, bands_after=[3])


def test_relock_known_answer():
    case = lb.Case("relock", 25 * US, info=RELOCK)
    checks, fig = judge(case, relock(), case.tstop)
    assert failed(checks) == []
    assert fig["loss_us"] == pytest.approx(0.06)
    assert fig["search_again_us"] == pytest.approx(1.28)
    assert fig["relock_us"] == pytest.approx(21.0 - 11.56)
    assert fig["band_after"] == 3
    assert fig["lock_rises"] == 2 and fig["lock_falls"] == 1 and fig["lock_final"] == 1


def test_relock_misses_are_caught():
    case = lb.Case("relock", 25 * US, info=RELOCK)
    ev = relock(lock=[(0.0, 0), (9.1 * US, 1)], dcc=[(0.0, 0), (9.12 * US, 1)])
    assert failed(judge(case, ev, case.tstop)[0]) == ["band_after_near", "closed_at_loss",
                                                      "loss_detected", "relock_in_time"]
    # dcc_en still high for a cycle after lock fell
    ev = relock(dcc=[(0.0, 0), (9.12 * US, 1), (11.58 * US, 0), (21.02 * US, 1)])
    assert failed(judge(case, ev, case.tstop)[0]) == ["dcc_only_in_lock"]
    # lock falls by the old slip sum only, 1.28 us after the jump: too late for the phase
    ev = relock(lock=[(0.0, 0), (9.1 * US, 1), (12.78 * US, 0), (21.0 * US, 1)],
                dcc=[(0.0, 0), (9.12 * US, 1), (12.78 * US, 0), (21.02 * US, 1)])
    assert failed(judge(case, ev, case.tstop)[0]) == ["closed_at_loss", "loss_detected"]
    # the loss opens the loop at once (PARK, not TRACK)
    ev = relock(hold=[(0.0, 1), (7.8 * US, 0), (11.56 * US, 1), (19.2 * US, 0)])
    assert failed(judge(case, ev, case.tstop)[0]) == ["closed_at_loss"]
    # no new search: the loop stays closed on the old band and never relocks
    ev = relock(hold=[(0.0, 1), (7.8 * US, 0)], band=COLD_BAND, lock=[(0.0, 0), (9.1 * US, 1), (11.56 * US, 0)],
                dcc=[(0.0, 0), (9.12 * US, 1), (11.56 * US, 0)])
    assert failed(judge(case, ev, case.tstop)[0]) == ["band_after_near", "dcc_en_at_end",
                                                      "relock_in_time", "search_again"]
    # the relock comes while the phase is still out of the sampler's window
    ev = relock(phase=[(0.0, 20e-12), (11.5 * US, 300e-12), (20.99 * US, 20e-12)])
    assert failed(judge(case, ev, case.tstop)[0]) == ["lock_in_phase"]


def test_override_and_its_misses():
    case = lb.Case("override", 6 * US, writes=[(0.3 * US, lb.A_CTRL, 0x61)],
                   info={"band": 6, "t_write": 0.3 * US})
    good = dict(band=[(0.0, 8), (0.36 * US, 6)], lock=[(0.0, 0), (3.6 * US, 1)],
                dcc=[(0.0, 0), (3.62 * US, 1)], hold=[(0.0, 1), (2.2 * US, 0)], end=6 * US)
    checks, fig = judge(case, events(**good), case.tstop)
    assert failed(checks) == [] and fig["band"] == 6 and fig["close_us"] == pytest.approx(2.1)
    searched = dict(good, band=[(0.0, 8), (0.36 * US, 6), (2.2 * US, 4)])
    assert failed(judge(case, events(**searched), case.tstop)[0]) == ["band_is_override"]
    late = dict(good, hold=[(0.0, 1), (7.8e-6 - 2 * US, 1), (3.2 * US, 0)])
    assert failed(judge(case, events(**late), case.tstop)[0]) == ["search_skipped"]


def test_bypass_and_its_misses():
    writes = [(0.3 * US, lb.A_CTRL, 2), (0.5 * US, lb.A_TRIM, 3), (12.2 * US, lb.A_CTRL, 0)]
    case = lb.Case("bypass", 12.6 * US, writes=writes, info=dict(START, t_clear=12.2 * US))
    good = dict(band=COLD_BAND, lock=[(0.0, 0), (9.1 * US, 1)], dcc=[(0.0, 0), (12.26 * US, 1)],
                trim=[(0.0, 4), (0.53 * US, 3)], end=12.6 * US)
    checks, fig = judge(case, events(**good), case.tstop)
    assert failed(checks) == [] and fig["dcc_delay_ns"] == pytest.approx(60.0)
    early = dict(good, dcc=[(0.0, 0), (9.12 * US, 1)])
    assert failed(judge(case, events(**early), case.tstop)[0]) == ["dcc_low_in_bypass",
                                                                     "dcc_up_after_clear"]
    notrim = dict(good, trim=[(0.0, 4)])
    assert failed(judge(case, events(**notrim), case.tstop)[0]) == ["trim"]


def test_cal_fail_and_its_misses():
    case = lb.Case("cal_fail_high", 9 * US, info={"band": 15})
    band = [(0.0, 8), (3.5 * US, 12), (4.9 * US, 14), (6.3 * US, 15)]
    good = dict(band=band, lock=[(0.0, 0)], dcc=[(0.0, 0)], fail=[(0.0, 0), (7.84 * US, 1)],
                hold=[(0.0, 1)], end=9 * US)
    checks, fig = judge(case, events(**good), case.tstop)
    assert failed(checks) == [] and fig["fail_us"] == pytest.approx(7.74) and fig["band"] == 15
    locked = dict(good, lock=[(0.0, 0), (8.5 * US, 1)])
    assert failed(judge(case, events(**locked), case.tstop)[0]) == ["never_lock",
                                                                      "no_lock_with_cal_fail"]
    closed = dict(good, hold=[(0.0, 1), (8.0 * US, 0)])
    assert failed(judge(case, events(**closed), case.tstop)[0]) == ["safe_state"]
    wrong = lb.Case("cal_fail_low", 9 * US, info={"band": 0})
    assert failed(judge(wrong, events(**good), wrong.tstop)[0]) == ["safe_state"]
    never = dict(good, fail=[(0.0, 0)])
    assert failed(judge(case, events(**never), case.tstop)[0]) == ["cal_fail_held",
                                                                     "cal_fail_in_time", "safe_state"]


def test_midway_and_its_misses():
    case = lb.Case("midway", 12.2 * US, scale=1.003, info={"nearest": 7, "search": 7, "bands": [7, 8],
                                                           "pair": 7})
    for b in (7, 8):
        checks, fig = judge(case, cold(band=COLD_BAND[:-1] + [(6.3 * US, b)], end=12.2 * US),
                               case.tstop)
        assert failed(checks) == [] and fig["band"] == b
    for b in (6, 9):
        checks, _ = judge(case, cold(band=COLD_BAND[:-1] + [(6.3 * US, b)], end=12.2 * US), case.tstop)
        assert failed(checks) == ["band_near"]
    unlocked = cold(lock=[(0.0, 0)], dcc=[(0.0, 0)], end=12.2 * US)
    checks, fig = judge(case, unlocked, case.tstop)
    assert failed(checks) == ["band_near", "lock_in_time"] and fig["band"] is None
    failing = cold(fail=[(0.0, 0), (7.84 * US, 1)], lock=[(0.0, 0)], dcc=[(0.0, 0)], end=12.2 * US)
    assert failed(judge(case, failing, case.tstop)[0]) == ["band_near", "lock_in_time", "no_cal_fail"]


def test_cal_fail_reach_is_judged_as_a_cal_fail():
    case = lb.Case("cal_fail_reach", 8.5 * US, info={"band": 15})
    band = [(0.0, 8), (3.5 * US, 12), (4.9 * US, 14), (6.3 * US, 15)]
    good = dict(band=band, lock=[(0.0, 0)], dcc=[(0.0, 0)], fail=[(0.0, 0), (7.84 * US, 1)],
                hold=[(0.0, 1)], end=8.5 * US)
    checks, fig = judge(case, events(**good), case.tstop)
    assert failed(checks) == [] and fig["band"] == 15
    # the old rule's miss: band 15 accepted, the loop closed and locked
    accepted = dict(good, fail=[(0.0, 0)], hold=[(0.0, 1), (7.84 * US, 0)], lock=[(0.0, 0), (8.2 * US, 1)])
    assert failed(judge(case, events(**accepted), case.tstop)[0]) == [
        "cal_fail_held", "cal_fail_in_time", "never_lock", "safe_state"]


# ---------------------------------------------------------------- the model's table

V = [0.4, 0.85, 1.3]


def table(at_park, slope=180e6):
    return [[f + slope * (v - 0.85) for v in V] for f in at_park]


def test_nearest_band_both_orders():
    base = [2.6e9 - 40e6 * k for k in range(16)]            # band 5 at 2.40 GHz
    assert lb.nearest_band(table(base), V, 0.85, 2.40e9) == 5
    above = [f + 15e6 for f in base]                        # 5 at 2.415, 6 at 2.375: 5
    below = [f - 15e6 for f in base]                        # 5 at 2.385, 4 at 2.425: 5
    assert lb.nearest_band(table(above), V, 0.85, 2.40e9) == 5
    assert lb.nearest_band(table(below), V, 0.85, 2.40e9) == 5
    shifted = [f + 25e6 for f in base]                      # 6 at 2.385 is nearer than 5 at 2.425
    assert lb.nearest_band(table(shifted), V, 0.85, 2.40e9) == 6
    # the park voltage matters: at 1.30 V every band is 81 MHz higher, band 7 is nearest
    assert lb.nearest_band(table(base), V, 1.30, 2.40e9) == 7


def test_override_band_picks_the_neighbour_with_more_margin_both_orders():
    base = [2.6e9 - 40e6 * k for k in range(16)]
    up = [f + 10e6 for f in base]       # band 6 reaches 2.40 from 2.37 + 0.081: more margin than 4
    assert lb.override_band(table(up), V, 0.85, 2.40e9) == 6
    down = [f - 10e6 for f in base]
    assert lb.override_band(table(down), V, 0.85, 2.40e9) == 4
    narrow = table(base, slope=10e6)    # no neighbour reaches 2.40 GHz: the nearest itself
    assert lb.override_band(narrow, V, 0.85, 2.40e9) == 5


def test_scale_and_jump_targets():
    t = table([2.7e9 - 40e6 * k for k in range(16)])
    lo, hi = np.min(t), np.max(t)
    assert lb.scale_for(t, low=False) * lo == pytest.approx(1.05 * 2.40e9)
    assert lb.scale_for(t, low=True) * hi == pytest.approx(0.95 * 2.40e9)
    assert lb.jump_target(t, 7) == pytest.approx(1.06 * max(t[7]))
    with pytest.raises(lb.LogicBenchError):
        lb.jump_target(t, 1)            # 6 % above band 1's top is beyond band 0's


@pytest.mark.parametrize("bad", [[[1.0] * 3] * 15, [[1.0, 2.0]] * 16, [[1.0, np.nan, 2.0]] * 16])
def test_garbled_table_fails(bad):
    with pytest.raises(lb.LogicBenchError):
        lb.band_at(bad, V, 0.85)


def test_reference_switch_waits_for_a_low_half():
    sw = lb.reference_switches([(0.0, 200e6), (11.5e-6, 214e6)])
    (f0, d0, on0, off0), (f1, d1, on1, off1) = sw
    assert (f0, d0, on0) == (200e6, 0.0, 0.0) and off1 is None
    assert off0 == on1
    assert (on1 % 5e-9) == pytest.approx(3.75e-9, abs=1e-15)   # the middle of a low half
    assert 11.5e-6 <= on1 < 11.5e-6 + 5e-9
    assert d1 == pytest.approx(on1 + 1e-9)
    with pytest.raises(lb.LogicBenchError):
        lb.reference_switches([(0.0, 200e6), (0.0, 210e6)])


def test_register_write_pulses():
    p = lb.register_pwls([(1e-6, lb.A_TRIM, 0b011)], 1.8)
    assert p["we"] == "pwl(0 0 1.005e-06 0 1.0051e-06 1.8 1.065e-06 1.8 1.0651e-06 0)"
    assert p["a1"].startswith("pwl(0 1.8 1e-06 1.8 1.0001e-06 0 1.08e-06 0")   # STATUS, then TRIM
    assert p["d0"] != "pwl(0 0)" and p["d2"] == "pwl(0 0)"


# ---------------------------------------------------------------- the wrapper in d_cosim

def test_wrapper_bit_order_in_d_cosim(tmp_path):
    assert lb.SO.is_file(), "build/rtl/athalf_ctrl_cosim.so is missing: run make rtl"
    assert lb.wrapper_check(tmp_path) == []


def test_wrapper_check_catches_reversed_outputs(tmp_path, monkeypatch):
    assert lb.SO.is_file(), "build/rtl/athalf_ctrl_cosim.so is missing: run make rtl"
    monkeypatch.setattr(lb, "OUT_VEC", list(reversed(lb.OUT_VEC)))
    text = lb.wrapper_deck()
    monkeypatch.undo()
    # the deck lists the outputs reversed; read its nodes by the wrapper's real names
    from athalf import ngspice
    ngspice.run(text, tmp_path, "wrapper")
    ev = lb.parse_vcd((tmp_path / "wrapper.vcd").read_text())
    problems = lb.wrapper_problems({n: ev[f"d_{n}"] for n in lb.OUT_VEC})
    assert problems


def test_wrapper_check_catches_the_default_output_delay(tmp_path, monkeypatch):
    # d_cosim without its delay set puts bias_en 1 ns late (151.07 ns): the check must see it
    assert lb.SO.is_file(), "build/rtl/athalf_ctrl_cosim.so is missing: run make rtl"
    text = lb.wrapper_deck().replace(f" delay={ngspice.COSIM_DELAY:g}", "")
    assert [line for line in text.split("\n") if "d_cosim" in line and " delay=" not in line]
    ngspice.run(text, tmp_path, "wrapper")
    ev = lb.parse_vcd((tmp_path / "wrapper.vcd").read_text())
    events = {n: ev[f"d_{n}"] for n in lb.OUT_VEC}
    problems = lb.wrapper_problems(events)
    assert len(problems) == 1 and problems[0].startswith("bias_en up at 151.0")


def test_cosim_delay_is_set_in_the_wrapper_deck():
    # the model bench's cold deck: tests/test_modelbench.py
    assert ngspice.COSIM_DELAY == 1e-12
    assert ngspice.cosim_model("x", "/a.so") == '.model x d_cosim simulation="/a.so" delay=1e-12'
    assert " delay=1e-12" in lb.wrapper_deck()


# ---------------------------------------------------------------- the search's expected band

COUNT_HZ = 2.40e9 / 256


def bank(x_at, code, step=3.2):
    return np.array([(x_at + step * (code - k)) * COUNT_HZ for k in range(16)])


def test_search_bands_known_answers_both_orders():
    r, codes = lb.search_bands(bank(256.5, 5))
    assert r.code == 5 and codes == [5]                                 # +0.5 against -2.7
    # equidistant: both codes of the pair
    assert lb.search_bands(bank(257.6, 6, step=3.2))[1] == [6, 7]       # +1.6 against -1.6
    # another reference: the same bank against 2.40 GHz x 1.02 counts 2 % lower
    assert lb.search_bands(bank(256.5, 5) * 1.02, 2.40e9 * 1.02)[1] == [5]
    # a lower reference asks for a lower band, a higher code: band 8 counts 257.2 against 2.304 GHz
    assert lb.search_bands(bank(256.5, 5), 2.40e9 * 0.96)[0].code == 8


@pytest.mark.parametrize("x_found, step, want", [
    # the code above (7) nearer, the code found (6) farther: the 2-count line
    (258.70, 3.3, [7]),          # +2.70 against -0.60: split 2.10, the nearer only
    (258.60, 3.3, [6, 7]),       # +2.60 against -0.70: split 1.90, either
    (259.20, 4.3, [7]),          # +3.20 against -1.10: split 2.10
    (259.00, 4.3, [6, 7]),       # +3.00 against -1.30: split 1.70
    # the code found (6) nearer, the code above farther: the 1-count line (a tie keeps the found)
    (256.60, 3.3, [6]),          # +0.60 against -2.70: split 2.10, the nearer only
    (256.70, 3.3, [6]),          # +0.70 against -2.60: split 1.90, still the nearer only
    (257.10, 3.3, [6]),          # +1.10 against -2.20: split 1.10
    (257.20, 3.3, [6, 7]),       # +1.20 against -2.10: split 0.90, either
    (256.90, 2.7, [6, 7]),       # +0.90 against -1.80: split 0.90
    (257.60, 3.2, [6, 7]),       # +1.60 against -1.60: equidistant
])
def test_search_bands_split_lines_both_sides_and_orders(x_found, step, want):
    f = bank(x_found, 6, step=step)
    assert lb.search_pair(f) == (6, 7)
    r, codes = lb.search_bands(f)
    assert codes == want and r.code in codes
    assert lb.count_split(f) == pytest.approx(abs((x_found - 256) - (256 - x_found + step)))


def test_search_bands_hold_every_pick_of_the_rule_over_fb200_phases():
    # the rule (athalf.search) with each counted code read one count high by a random phase:
    # its code is always among search_bands', and the farther code of an allowed pair is
    # taken in some draws both ways, at splits over one count too (the allowance is no wider
    # than it must be, and the old one-count allowance was too narrow)
    rng = np.random.default_rng(7)
    far = {"found": 0, "above": 0}
    widest = 0.0                            # the widest split at which the farther was taken
    for _ in range(400):
        step = rng.uniform(2.2, 4.5)
        x = 256 + rng.uniform(-6, 6) + step * (7 - np.arange(16))
        f = x * COUNT_HZ
        _, codes = lb.search_bands(f)
        pair = lb.search_pair(f)
        near = min(pair, key=lambda c: abs(x[c] - 256))
        for _ in range(8):
            ph = rng.uniform(0, 1, 16)
            code = lb.search.search(lambda c: (x[c] + ph[c]) * COUNT_HZ).code
            assert code in codes, (x[pair[0]] - 256, codes, code)
            if code != near:
                far["found" if code == pair[0] else "above"] += 1
                widest = max(widest, lb.count_split(f))
    assert far["found"] > 0 and far["above"] > 0
    assert 1.0 < widest < lb.SPLIT          # one count of slack would be too narrow


def test_search_bands_at_the_ends_of_the_bank():
    low = bank(250.5, 0, step=3.0)                        # the whole bank below 2.40 GHz
    assert lb.search_pair(low) == (0, 1) and lb.search_bands(low)[1] == [0]
    assert lb.count_split(low) == pytest.approx(3.0)
    high = bank(262.5, 15)                                # the whole bank above
    assert lb.search_pair(high) == (15,) and lb.search_bands(high)[1] == [15]
    assert lb.count_split(high) is None
    assert lb.search_bands(bank(256.4, 15))[1] == [15]    # band 15 just above


@pytest.mark.parametrize("bad", [bank(256.5, 5)[:15], np.concatenate([bank(256.5, 5)[:15], [np.nan]]),
                                 bank(256.5, 5)[::-1]])
def test_search_bands_garbled_fails(bad):
    with pytest.raises((lb.LogicBenchError, ValueError)):
        lb.search_bands(bad)


def test_scale_midway_known_answer_and_garbled():
    f = bank(256.5, 5)                        # 2.40 GHz between 5 (+0.5) and 6 (-2.7 counts)
    factor, k = lb.scale_midway(f)
    assert k == 5
    assert factor * 0.5 * (f[5] + f[6]) == pytest.approx(2.40e9)
    assert lb.search_bands(f * factor)[1] == [5, 6]
    g = bank(254.0, 5)                        # between 4 (+1.2) and 5 (-2.0)
    assert lb.scale_midway(g)[1] == 4
    for bad in (f[:15], np.concatenate([f[:15], [np.nan]]), f[::-1]):
        with pytest.raises(lb.LogicBenchError):
            lb.scale_midway(bad)


@pytest.mark.parametrize("x_at, step", [(256.5, 3.2), (254.0, 3.3), (257.9, 2.8)])
def test_scale_off_centre_known_answer(x_at, step):
    f = bank(x_at, 5, step=step)
    factor, k = lb.scale_off_centre(f)
    assert k == lb.scale_midway(f)[1]
    x = lb.count_offsets(f * factor)
    s = x[k] - x[k + 1]
    assert s == pytest.approx(factor * step)
    assert x[k + 1] == pytest.approx(-(s - 2) / 4)            # a quarter of the way to the line
    assert lb.count_split(f * factor) == pytest.approx((s + 2) / 2)
    assert lb.search_bands(f * factor)[1] == [k + 1]          # only the nearer passes
    # band k + 1 counts 255 or 256, band k at least 2 above
    assert -1 < x[k + 1] < 0 and x[k] >= 2


def test_scale_off_centre_refuses_a_step_within_two_counts():
    with pytest.raises(lb.LogicBenchError):
        lb.scale_off_centre(bank(256.5, 5, step=1.9))


def test_scale_out_of_reach_known_answer():
    t = np.array(table([2.7e9 - 40e6 * k for k in range(16)]))
    factor = lb.scale_out_of_reach(t)
    assert factor * t[15][0] == pytest.approx(1.002 * 2.40e9)
    assert factor * t.min() > 2.40e9               # no band reaches 2.40 GHz in the range
    with pytest.raises(lb.LogicBenchError):
        lb.scale_out_of_reach(t[:15])


def measured_of(at_park, slope=180e6):
    return {"vctrl_points_v": V, "band_f_hz": table(at_park, slope), "park_v": 0.85}


def test_park_frequencies_are_the_models_quadratics():
    base = [2.6e9 - 40e6 * k for k in range(16)]
    m = measured_of(base)
    assert lb.park_frequencies(m) == pytest.approx(base)
    assert lb.park_frequencies(m, 1.01) == pytest.approx(np.array(base) * 1.01)
    m["park_v"] = 1.30
    assert lb.park_frequencies(m) == pytest.approx(np.array(base) + 81e6)


def test_cases_from_a_table():
    base = [(256.5 + 3.2 * (5 - k)) * COUNT_HZ for k in range(16)]
    todo = {c.name: c for c in lb.cases(measured_of(base))}
    assert list(todo) == ["cold_start", "relock", "override", "bypass", "midway", "midway_off",
                          "cal_fail_high", "cal_fail_low", "cal_fail_reach", "phase_jump",
                          "edge_code0", "edge_code15", "pump_dead", "pump_quarter", "ref_stop",
                          "ref_return", "phase_hits", "pump_dead_near"]
    assert todo["cold_start"].info["bands"] == [5] and todo["cold_start"].info["search"] == 5
    assert todo["cold_start"].info["split"] == pytest.approx(2.2)     # +0.5 against -2.7
    assert todo["cold_start"].info["offsets"] == {5: pytest.approx(0.5), 6: pytest.approx(-2.7)}
    mid = todo["midway"]
    f = lb.park_frequencies(measured_of(base), mid.scale)
    assert mid.info["bands"] == [5, 6] and 0.5 * (f[5] + f[6]) == pytest.approx(2.40e9)
    assert mid.info["split"] == pytest.approx(0.0, abs=1e-6)
    off = todo["midway_off"]
    g = lb.park_frequencies(measured_of(base), off.scale)
    assert off.info["bands"] == [6] and off.info["search"] == 6 and off.info["pair"] == 5
    assert lb.count_offsets(g)[6] == pytest.approx(-(off.scale * 3.2 - 2) / 4)
    assert off.info["split"] > 2.5 and off.tstop == mid.tstop
    reach = todo["cal_fail_reach"]
    assert reach.scale * table(base)[15][0] == pytest.approx(1.002 * 2.40e9)
    assert reach.info["band"] == 15 and todo["cal_fail_low"].info["band"] == 0
    # each run long enough for its checks: the cold start's lock within 12 us of the release;
    # in midway and bypass, lock with one spoiled window (7.74 + 0.64 x 3 us, the logic's
    # budget) before the run's end or the clear; the search's end (7.84 us, 9.24 us with the
    # fifth window) before a cal_fail case's end
    assert todo["cold_start"].tstop >= lb.T_RST + lb.T_COLD
    budget = lb.T_RST + (7.74 + 0.64 * 3) * US
    assert todo["midway"].tstop > budget and todo["midway_off"].tstop > budget and lb.T_CLEAR > budget
    assert todo["bypass"].tstop >= lb.T_CLEAR + 2 * lb.T_APPLY
    assert todo["relock"].info["t_jump"] > budget
    assert todo["cal_fail_high"].tstop > 7.84 * US and todo["cal_fail_reach"].tstop > 7.84 * US
    assert todo["cal_fail_low"].tstop > 9.24 * US
    # the new cases: the bank's ends one count inside 2.40 GHz, the pump's current, the
    # reference 90 degrees later
    for name, code, sign in (("edge_code0", 0, -1), ("edge_code15", 15, 1)):
        e = todo[name]
        x = lb.count_offsets(lb.park_frequencies(measured_of(base), e.scale))
        assert x[code] == pytest.approx(sign * lb.EDGE_COUNT) and e.info["bands"] == [code]
        assert e.info["search"] == code and e.tstop >= lb.T_RST + lb.T_COLD
    assert todo["edge_code0"].info["t_close"] == 9.14 * US
    assert todo["edge_code15"].info["t_close"] == 7.74 * US
    assert todo["pump_dead"].icp == 0.0 and todo["pump_quarter"].icp == 0.25
    assert all(todo[n].icp == 1.0 for n in todo if not n.startswith("pump_"))
    # the lost reference: stopped at 10 us (and back at 11 us), CTRL read over the loss
    stop, back = todo["ref_stop"], todo["ref_return"]
    assert [f for f, *_ in lb.reference_switches(stop.ref)] == [200e6, 0.0]
    assert [f for f, *_ in lb.reference_switches(back.ref)] == [200e6, 0.0, 200e6]
    assert stop.reads[0][2] == lb.A_CTRL and stop.reads[0][0] < lb.T_STOP < stop.reads[0][1] < stop.tstop
    assert back.reads[0][1] > lb.T_BACK + lb.T_REF_RELOCK and back.reads[0][1] < back.tstop
    # three phase hits within 10.24 us, the report expected; the pump dead 0.05 % off
    hits = todo["phase_hits"]
    assert len(hits.info["t_hits"]) == 3 and hits.info["reports"] and "reports" not in todo["phase_jump"].info
    assert hits.info["t_hits"][-1] - hits.info["t_hits"][0] < lb.T_TRACK_S
    near = todo["pump_dead_near"]
    f_near = lb.park_frequencies(measured_of(base), near.scale)
    assert near.icp == 0.0 and f_near[5] == pytest.approx(2.40e9 * 1.0005) and near.info["bands"] == [5]
    assert near.tstop < lb.T_RST + lb.T_CLOSE_4 + lb.T_TRACK_S
    # the header's FAIL with the pump dead: 7.74 + 10.24 + 2 (1.10 + 5.60 + 10.24) = 51.86 us
    assert todo["pump_dead"].info["t_fail"] == pytest.approx(51.86 * US)
    assert todo["pump_dead"].tstop > lb.T_RST + 51.86 * US
    jump = todo["phase_jump"]
    (f0, d0, _, off0), (f1, d1, on1, _) = lb.reference_switches(jump.ref)
    assert f0 == f1 == 200e6 and off0 == on1
    # the new source's first edge a quarter period after the old one's next would have come
    n = (d1 - d0) / 5e-9
    assert n - round(n) == pytest.approx(0.25, abs=1e-9) and jump.info["t_jump"] == d1


def test_one_case_at_a_time_and_the_vector_order():
    assert lb.JOBS == 1
    # rtl/athalf_ctrl_cosim.sv: in_vec[15] rst_n ... in_vec[12] fb200, in_vec[11] pok, 16 bits
    assert lb.IN_VEC[:5] == ["rst", "clk", "fb", "fb200", "pok"] and len(lb.IN_VEC) == 16
    assert lb.ADC_IN.split()[:5] == ["rst", "clk50", "fb50", "fb200", "pok"] and len(lb.ADC_IN.split()) == 16


def test_reference_edge_is_the_model_runs_own():
    """The logic bench's reference edges are those of the model's other runs (the pacer's
    cost is set by the edge), and its decks use them."""
    from athalf import behaviour
    assert lb.REF_EDGE == behaviour.M_REF_EDGE



def _pwl_edges(line):
    words = " ".join(w.strip("+ ") for w in line.split("\n")[1:-1]).split()
    t, v = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    rises = [t[k] for k in range(1, len(t)) if v[k - 1] == 0 and v[k] > 0]
    falls = [t[k - 1] for k in range(1, len(t)) if v[k - 1] > 0 and v[k] == 0]
    return t, np.array(rises), np.array(falls)


def test_reference_lines_of_one_frequency_are_a_pwl_of_its_edges():
    lines = lb.reference_lines([(0.0, 200e6)], 1.8, 20e-9)
    assert lines[0].startswith("vref refb 0 pwl(") and lines[-1] == "rref refb ref 50"
    assert not [line for line in lines if line.startswith("bref")]
    t, rises, falls = _pwl_edges(lines[0])
    assert np.all(np.diff(t) > 0)
    assert rises - lb.REF_EDGE == pytest.approx(5e-9 * np.arange(4), abs=1e-18)
    assert falls - rises + lb.REF_EDGE == pytest.approx(np.full(4, 2.5e-9), abs=1e-18)


def test_reference_lines_switch_in_the_old_sources_low_half():
    ref = [(0.0, 200e6), (22e-9, 210e6)]
    lines = lb.reference_lines(ref, 1.8, 60e-9)
    _, rises, falls = _pwl_edges(lines[0])
    _, delay, t_on, _ = lb.reference_switches(ref)[1]
    old = rises[rises < t_on] - lb.REF_EDGE
    new = rises[rises > t_on] - lb.REF_EDGE
    assert old == pytest.approx(5e-9 * np.arange(old.size), abs=1e-18) and old.size == 5
    assert new[0] == pytest.approx(delay, abs=1e-18)
    assert np.diff(new) == pytest.approx(np.full(new.size - 1, 1 / 210e6), rel=1e-9)
    assert falls[falls < t_on].max() + lb.REF_EDGE < t_on < new[0]      # the switch cuts no pulse
    with pytest.raises(lb.LogicBenchError):
        lb.reference_lines(ref, 1.8, -1e-9)


def test_midway_off_catches_the_farther_band():
    # only the nearer band of the pair passes; either neighbour or the farther one fails
    case = lb.Case("midway_off", 12.2 * US, scale=1.002,
                   info={"nearest": 7, "search": 7, "bands": [7], "pair": 7, "split": 2.65})
    checks, fig = judge(case, cold(band=COLD_BAND, end=12.2 * US), case.tstop)
    assert failed(checks) == [] and fig["band"] == 7 and fig["count_split"] == pytest.approx(2.65)
    for b in (6, 8):
        checks, _ = judge(case, cold(band=COLD_BAND[:-1] + [(6.3 * US, b)], end=12.2 * US), case.tstop)
        assert failed(checks) == ["band_near"]


# ---------------------------------------------------------------- the output's frequency

def fb_of(segments, t_end):
    """Changes of the model's fb for an oscillator at piecewise constant frequencies:
    SEGMENTS [(from time, Hz)], fb high over half of each N_DIV oscillator cycles."""
    out, t = [(0.0, "0")], 1e-9
    while t < t_end:
        f = [hz for start, hz in segments if start <= t][-1]
        period = lb.N_DIV / f
        out += [(t, "1"), (t + period / 2, "0")]
        t += period
    return out


GHZ = 1e9
# trials 8, 4, 6, 7 (COLD_BAND) with their windows' ends at 3.5, 4.9, 6.3 and the close at
# 7.8 us; before 2.0 us (bias, park) the oscillator runs elsewhere, after the close it pulls in
COLD_FB = [(0.0, 2.20 * GHZ), (2.0 * US, 2.300 * GHZ), (3.5 * US, 2.430 * GHZ),
           (4.9 * US, 2.380 * GHZ), (6.3 * US, 2.410 * GHZ), (7.8 * US, 2.412 * GHZ),
           (7.9 * US, 2.400 * GHZ), (8.0 * US, 2.300 * GHZ), (8.1 * US, 2.400 * GHZ)]


def test_output_figures_of_a_cold_start_known_answer():
    ev = cold()
    ev["fb"] = fb_of(COLD_FB, 13 * US)
    trials = lb.trial_frequencies(ev, 7.8 * US)
    assert [b for b, _ in trials] == [8, 4, 6, 7]
    assert [f / GHZ for _, f in trials] == pytest.approx([2.300, 2.430, 2.380, 2.410], rel=1e-6)
    fig, notes = lb.output_figures(lb.Case("cold_start", 13 * US, info=START), ev, 13 * US)
    assert fig["search_f_min_ghz"] == pytest.approx(2.300, rel=1e-6)    # not the 2.20 before it
    assert fig["search_f_max_ghz"] == pytest.approx(2.430, rel=1e-6)
    assert fig["search_f_min_pct"] == pytest.approx(-4.1667, abs=1e-3)
    assert fig["search_f_max_pct"] == pytest.approx(+1.25, abs=1e-3)
    assert fig["close_f_ghz"] == pytest.approx(2.410, rel=1e-6)         # band 7's trial window
    assert fig["close_f_pct"] == pytest.approx(0.41667, abs=1e-3)
    # from the close (7.8 us) to lock (9.1 us): 2.412 GHz over 7.8 to 7.9 us, a dip to 2.30
    # over 8.0 to 8.1 us, then 2.40 GHz
    assert fig["pullin_f_max_ghz"] == pytest.approx(2.412, rel=1e-6)
    assert fig["pullin_f_min_ghz"] == pytest.approx(2.300, rel=1e-6)
    assert fig["pullin_f_min_pct"] == pytest.approx(-4.1667, abs=1e-3)
    assert any("band 8 2.3000 GHz" in n for n in notes)


def test_output_figures_least_and_greatest_both_orders():
    # the lowest trial last and the highest first: the same figures
    swapped = [(0.0, 2.20 * GHZ), (2.0 * US, 2.430 * GHZ), (3.5 * US, 2.380 * GHZ),
               (4.9 * US, 2.410 * GHZ), (6.3 * US, 2.300 * GHZ), (7.8 * US, 2.40 * GHZ)]
    ev = cold()
    ev["fb"] = fb_of(swapped, 13 * US)
    fig, _ = lb.output_figures(lb.Case("cold_start", 13 * US, info=START), ev, 13 * US)
    assert (fig["search_f_min_ghz"], fig["search_f_max_ghz"]) == pytest.approx((2.300, 2.430), rel=1e-6)
    assert fig["close_f_ghz"] == pytest.approx(2.300, rel=1e-6)         # band 7's window, last
    # the pull-in's extremes in the other order: a peak after the close, no dip
    assert (fig["pullin_f_min_ghz"], fig["pullin_f_max_ghz"]) == pytest.approx((2.40, 2.40), rel=1e-6)
    ev["fb"] = fb_of(swapped + [(8.0 * US, 2.45 * GHZ), (8.1 * US, 2.40 * GHZ)], 13 * US)
    fig, _ = lb.output_figures(lb.Case("cold_start", 13 * US, info=START), ev, 13 * US)
    assert (fig["pullin_f_min_ghz"], fig["pullin_f_max_ghz"]) == pytest.approx((2.40, 2.45), rel=1e-6)


def test_output_figures_after_cal_fail_both_signs():
    band = [(0.0, 8), (3.5 * US, 12), (4.9 * US, 14), (6.3 * US, 15)]
    ev = events(band=band, lock=[(0.0, 0)], dcc=[(0.0, 0)], fail=[(0.0, 0), (7.84 * US, 1)],
                hold=[(0.0, 1)], end=9 * US)
    for hz, want in ((2.52 * GHZ, 5.0), (2.28 * GHZ, -5.0)):
        ev["fb"] = fb_of([(0.0, 2.6 * GHZ), (7.84 * US, hz)], 9 * US)
        fig, _ = lb.output_figures(lb.Case("cal_fail_high", 9 * US, info={"band": 15}), ev, 9 * US)
        assert fig["fail_f_ghz"] == pytest.approx(hz / GHZ, rel=1e-6)
        assert fig["fail_pct"] == pytest.approx(want, abs=1e-3)
    never = events(band=band, lock=[(0.0, 0)], dcc=[(0.0, 0)], hold=[(0.0, 1)], end=9 * US)
    never["fb"] = ev["fb"]
    fig, _ = lb.output_figures(lb.Case("cal_fail_high", 9 * US, info={"band": 15}), never, 9 * US)
    assert fig == {"fail_f_ghz": None, "fail_pct": None}


def test_output_figures_missing_or_garbled_fb_fails():
    case = lb.Case("cold_start", 13 * US, info=START)
    ev = cold()
    del ev["fb"]
    with pytest.raises(lb.LogicBenchError):
        lb.output_figures(case, ev, 13 * US)                          # no fb at all
    ev["fb"] = fb_of(COLD_FB, 5.0 * US)                               # fb stops before the last trials
    with pytest.raises(lb.LogicBenchError):
        lb.output_figures(case, ev, 13 * US)
    with pytest.raises(lb.LogicBenchError):
        lb.mean_frequency([(0.0, "0"), (1e-9, "1")], 0.0, 1e-6)       # one edge: no period


def test_output_figures_without_a_close_are_unknown():
    ev = cold(hold=[(0.0, 1)])
    ev["fb"] = fb_of(COLD_FB, 13 * US)
    fig, _ = lb.output_figures(lb.Case("cold_start", 13 * US, info=START), ev, 13 * US)
    assert set(fig.values()) == {None} and len(fig) == 10
    # closed but never locked: the search's and the close's figures, no pull-in
    ev = cold(lock=[(0.0, 0)], dcc=[(0.0, 0)])
    ev["fb"] = fb_of(COLD_FB, 13 * US)
    fig, _ = lb.output_figures(lb.Case("cold_start", 13 * US, info=START), ev, 13 * US)
    assert fig["close_f_ghz"] == pytest.approx(2.410, rel=1e-6)
    assert fig["pullin_f_min_ghz"] is None and fig["pullin_f_max_ghz"] is None


def test_output_figures_band_taken_not_counted_fails():
    # the band at the close was never a trial: the figures can't be made
    ev = cold(band=COLD_BAND + [(7.8 * US, 9)])
    ev["fb"] = fb_of(COLD_FB, 13 * US)
    with pytest.raises(lb.LogicBenchError):
        lb.output_figures(lb.Case("cold_start", 13 * US, info=START), ev, 13 * US)


def test_midway_notes_give_the_trials_and_no_figures():
    ev = cold()
    ev["fb"] = fb_of(COLD_FB, 13 * US)
    fig, notes = lb.output_figures(lb.Case("midway_off", 13 * US, info=START), ev, 13 * US)
    assert fig == {} and notes == ["trial windows (counts off 256): band 8 -10.67, band 4 +3.20, "
                                   "band 6 -2.13, band 7 +1.07; band 7 taken"]


# ---------------------------------------------------------------- the phase at lock

def test_sampler_thresholds_from_the_params_text():
    text = "* x\n.param m_icp=1e-4 m_tau_lag=6.2e-11 m_tau_leadx=1\n.param m_tau_lead=5.5e-11\n"
    assert lb.sampler_thresholds(text) == (6.2e-11, 5.5e-11)
    assert lb.sampler_thresholds({"m_tau_lead": 5e-11, "m_tau_lag": 7e-11}) == (7e-11, 5e-11)
    for bad in ("* nothing\n", ".param m_tau_lag=6e-11\n", ".param m_tau_lag=x m_tau_lead=5e-11\n",
                ".param m_tau_lag=-6e-11 m_tau_lead=5e-11\n", ".param m_tau_lag=0 m_tau_lead=5e-11\n"):
        with pytest.raises(lb.LogicBenchError):
            lb.sampler_thresholds(bad)


def test_in_phase_window_both_sides_and_not_swapped():
    t_ref = np.arange(1, 11) * 5e-9
    #            late: in, just in, out;   early: in, just in, out;  none near; far late, far early
    off = np.array([30e-12, 69e-12, 71e-12, -30e-12, -49e-12, -51e-12, np.nan, 1e-9, -2e-9, 0.0])
    t_fb = np.sort((t_ref + off)[np.isfinite(off)])
    ok = lb.in_phase(t_ref, t_fb, 70e-12, 50e-12)
    assert ok.tolist() == [True, True, False, True, True, False, False, False, False, True]
    # the window swapped (70 early, 50 late) reads other edges out
    assert lb.in_phase(t_ref, t_fb, 50e-12, 70e-12).tolist() == \
        [True, False, False, True, True, True, False, False, False, True]


def test_in_phase_garbled_fails():
    t = np.arange(1, 5) * 5e-9
    for args in ((t[::-1], t, 7e-11, 5e-11), (t, np.array([1e-9, np.nan]), 7e-11, 5e-11),
                 (t, t, 0.0, 5e-11), (t, t, 7e-11, -5e-11)):
        with pytest.raises(lb.LogicBenchError):
            lb.in_phase(*args)


def test_phase_run_counts_back_from_the_last_edge_before_t():
    t_ref = np.arange(1, 11) * 5e-9
    ok = np.array([1, 1, 0, 1, 1, 1, 0, 1, 1, 1], dtype=bool)
    assert lb.phase_run(t_ref, ok, 50e-9) == 3
    assert lb.phase_run(t_ref, ok, 36e-9) == 0          # the last edge at or before is out
    assert lb.phase_run(t_ref, ok, 31e-9) == 3
    assert lb.phase_run(t_ref, ok, 12e-9) == 2
    assert lb.phase_run(t_ref, ok, 1e-9) == 0
    with pytest.raises(lb.LogicBenchError):
        lb.phase_run(t_ref, ok[:-1], 50e-9)


# ---------------------------------------------------------------- the new lock's cases

def test_lock_rising_out_of_phase_is_caught_in_every_case():
    case = lb.Case("cold_start", 13 * US, info=START)
    # in phase from 8.0 us: 1800 edges in a row by the rise at 9.1 us
    checks, fig = judge(case, cold(phase=[(0.0, 400e-12), (8.0 * US, 20e-12)]), case.tstop)
    assert failed(checks) == [] and fig["phase_run_min"] > 200
    # in phase N_RUN - 1 edges before the rise (between two edges): one short of N_RUN (168:
    # N_PHASE, the confirmation's T_CONF clk cycles and 8 edges of the fixed delays)
    assert lb.N_RUN == 168
    rise = dict(lock=[(0.0, 0), (9.1025 * US, 1)], dcc=[(0.0, 0), (9.12 * US, 1)])
    t_in = 9.1025 * US - (lb.N_RUN - 1) * T_REF
    checks, fig = judge(case, cold(phase=[(0.0, 400e-12), (t_in, 20e-12)], **rise), case.tstop)
    assert failed(checks) == ["lock_in_phase"] and fig["phase_run_min"] == lb.N_RUN - 1
    t_in = 9.1025 * US - lb.N_RUN * T_REF
    checks, fig = judge(case, cold(phase=[(0.0, 400e-12), (t_in, 20e-12)], **rise), case.tstop)
    assert failed(checks) == [] and fig["phase_run_min"] == lb.N_RUN
    # a logic with N_PHASE = 20 and the confirmation: at most 20 + 128 + 13 = 161 edges
    t_in = 9.1025 * US - 161 * T_REF
    checks, fig = judge(case, cold(phase=[(0.0, 400e-12), (t_in, 20e-12)], **rise), case.tstop)
    assert failed(checks) == ["lock_in_phase"]
    # fb 60 ps early: outside a 50 ps lead, inside the 70 ps lag; swapped it passes
    early = cold(phase=[(0.0, -60e-12)])
    assert failed(judge(case, early, case.tstop)[0]) == ["lock_in_phase"]
    assert failed(judge(case, early, case.tstop, (50e-12, 70e-12))[0]) == []
    late = cold(phase=[(0.0, 60e-12)])
    assert failed(judge(case, late, case.tstop)[0]) == []
    assert failed(judge(case, late, case.tstop, (50e-12, 70e-12))[0]) == ["lock_in_phase"]


def test_final_state_from_the_outputs():
    ev = cold()
    assert lb.final_state(ev, 12 * US) == "LOCKED" and lb.final_state(ev, 8 * US) == "TRACK"
    assert lb.final_state(ev, 5 * US) == "PARK/SEARCH"
    failing = cold(fail=[(0.0, 0), (7.84 * US, 1)], lock=[(0.0, 0)], dcc=[(0.0, 0)],
                   hold=[(0.0, 1)])
    assert lb.final_state(failing, 12 * US) == "FAIL"
    ev["hold"].append((11 * US, "x"))
    assert lb.final_state(ev, 12 * US) is None


def test_lows_are_the_highs_of_the_inverse():
    ch = [(0.0, "1"), (1e-6, "0"), (2e-6, "1"), (3e-6, "0")]
    assert lb.lows(ch, 5e-6) == [(1e-6, 2e-6), (3e-6, 5e-6)]
    assert lb.highs(ch, 5e-6) == [(0.0, 1e-6), (2e-6, 3e-6)]


def phase_jump_events(**kw):
    args = dict(band=COLD_BAND, lock=[(0.0, 0), (9.1 * US, 1), (10.05 * US, 0), (11.4 * US, 1)],
                dcc=[(0.0, 0), (9.12 * US, 1), (10.05 * US, 0), (11.42 * US, 1)], end=13.5 * US,
                phase=[(0.0, 20e-12), (10.0 * US, -1.25e-9), (10.4 * US, -30e-12), (10.9 * US, 10e-12)])
    args.update(kw)
    return events(**args)


def test_phase_jump_and_its_misses():
    case = lb.Case("phase_jump", 13.5 * US, info=dict(START, t_jump=10.0 * US))
    checks, fig = judge(case, phase_jump_events(), case.tstop)
    assert failed(checks) == []
    assert fig["loss_us"] == pytest.approx(0.05) and fig["relock_us"] == pytest.approx(1.35)
    # lock held through the jump (the old frequency detector)
    held = phase_jump_events(lock=[(0.0, 0), (9.1 * US, 1)], dcc=[(0.0, 0), (9.12 * US, 1)])
    assert failed(judge(case, held, case.tstop)[0]) == ["loss_detected", "relock_in_phase"]
    # the search run again (hold up, the band changed)
    searched = phase_jump_events(hold=[(0.0, 1), (7.8 * US, 0), (10.05 * US, 1), (10.9 * US, 0)])
    assert failed(judge(case, searched, case.tstop)[0]) == ["loop_stays_closed"]
    moved = phase_jump_events(band=COLD_BAND + [(10.5 * US, 6)])
    assert "loop_stays_closed" in failed(judge(case, moved, case.tstop)[0])
    # relocked too late, and not at the end
    late = phase_jump_events(lock=[(0.0, 0), (9.1 * US, 1), (10.05 * US, 0), (13.2 * US, 1)],
                             dcc=[(0.0, 0), (9.12 * US, 1), (10.05 * US, 0)])
    assert failed(judge(case, late, case.tstop)[0]) == ["dcc_en_at_end", "relock_in_phase"]
    never = phase_jump_events(lock=[(0.0, 0), (9.1 * US, 1), (10.05 * US, 0)],
                              dcc=[(0.0, 0), (9.12 * US, 1), (10.05 * US, 0)])
    assert failed(judge(case, never, case.tstop)[0]) == ["dcc_en_at_end", "lock_at_end", "relock_in_phase"]


def bank_end_events(code, close, **kw):
    band = [(0.0, 8), (3.5 * US, 4), (4.9 * US, 2), (6.3 * US, 1), (7.7 * US, 0)] if code == 0 else \
        [(0.0, 8), (3.5 * US, 12), (4.9 * US, 14), (6.3 * US, 15)]
    args = dict(band=band, lock=[(0.0, 0), (close + 1.4 * US, 1)], dcc=[(0.0, 0), (close + 1.42 * US, 1)],
                hold=[(0.0, 1), (close, 0)], end=12.2 * US)
    args.update(kw)
    return events(**args)


@pytest.mark.parametrize("code, t_close", [(0, 9.14 * US), (15, 7.74 * US)])
def test_edge_cases_and_their_misses(code, t_close):
    info = {"nearest": code, "search": code, "bands": [code], "code": code, "t_close": t_close}
    case = lb.Case(f"edge_code{code}", 12.2 * US, info=info)
    close = lb.T_RST + t_close
    checks, fig = judge(case, bank_end_events(code, close), case.tstop)
    assert failed(checks) == [] and fig["band"] == code
    assert fig["close_us"] == pytest.approx(t_close / US)
    # a search one window longer or shorter than the header's
    for shift in (1.4 * US, -1.4 * US):
        ev = bank_end_events(code, close + shift)
        assert "close_on_time" in failed(judge(case, ev, case.tstop)[0])
    # lock after 12 us
    ev = bank_end_events(code, close, lock=[(0.0, 0), (lb.T_RST + 12.05 * US, 1)],
                     dcc=[(0.0, 0), (lb.T_RST + 12.07 * US, 1)], end=12.4 * US)
    assert failed(judge(case, ev, 12.4 * US)[0]) == ["lock_in_time"]


def pump_dead_events(**kw):
    # TRACK 10.24 us three times with searches between, FAIL at 51.86 us after the release
    r = lb.T_RST
    hold = [(0.0, 1), (r + 7.74 * US, 0), (r + 17.98 * US, 1), (r + 24.68 * US, 0), (r + 34.92 * US, 1),
            (r + 41.62 * US, 0), (r + 51.86 * US, 1)]
    args = dict(band=COLD_BAND, lock=[(0.0, 0)], dcc=[(0.0, 0)], fail=[(0.0, 0), (r + 51.86 * US, 1)],
                hold=hold, end=52.5 * US, phase=[(0.0, 1e-9)])
    args.update(kw)
    return events(**args)


def test_pump_dead_and_its_misses():
    case = lb.Case("pump_dead", 52.5 * US, icp=0.0, info=dict(START, t_fail=51.86 * US))
    checks, fig = judge(case, pump_dead_events(), case.tstop)
    assert failed(checks) == [] and fig["fail_us"] == pytest.approx(51.86) and fig["track_spans"] == 3
    # fb 1 ns off ref throughout: no edge in phase; the oscillator at fb's 200 MHz rate
    assert fig["phase_run_max"] == 0 and fig["track_f_pct"] == pytest.approx(0.0, abs=1e-6)
    assert fig["lock_rises"] == 0 and fig["cal_fail_final"] == 1 and fig["hold_final"] == 1
    # a false lock from the frequency windows alone
    locked = pump_dead_events(lock=[(0.0, 0), (9.0 * US, 1), (20.0 * US, 0)])
    assert failed(judge(case, locked, case.tstop)[0]) == ["lock_in_phase", "never_lock"]
    # no FAIL: the sequencer searches on
    r = lb.T_RST
    on = pump_dead_events(fail=[(0.0, 0)], hold=[(0.0, 1), (r + 7.74 * US, 0), (r + 17.98 * US, 1),
                                                 (r + 24.68 * US, 0), (r + 34.92 * US, 1),
                                                 (r + 41.62 * US, 0), (r + 51.86 * US, 1)])
    assert failed(judge(case, on, case.tstop)[0]) == ["ends_in_fail", "fail_on_time"]
    # a TRACK time-out of twice T_TRACK (a loss, not a time-out)
    two = pump_dead_events(hold=[(0.0, 1), (r + 7.74 * US, 0), (r + 28.22 * US, 1), (r + 34.92 * US, 0),
                                 (r + 45.16 * US, 1)], fail=[(0.0, 0), (r + 51.86 * US, 1)])
    assert "track_times_out" in failed(judge(case, two, case.tstop)[0])


def test_pump_quarter_and_its_misses():
    case = lb.Case("pump_quarter", 17.5 * US, icp=0.25, info=START)
    good = cold(lock=[(0.0, 0), (11.3 * US, 1)], dcc=[(0.0, 0), (11.32 * US, 1)], end=17.5 * US,
                phase=[(0.0, 300e-12), (10.3 * US, 40e-12)])
    checks, fig = judge(case, good, case.tstop)
    assert failed(checks) == [] and fig["lock_us"] == pytest.approx(11.2)
    never = cold(lock=[(0.0, 0)], dcc=[(0.0, 0)], end=17.5 * US)
    assert failed(judge(case, never, case.tstop)[0]) == ["band_near", "dcc_after_lock", "ends_locked",
                                                         "lock_held", "locks"]
    early = cold(lock=[(0.0, 0), (11.3 * US, 1)], dcc=[(0.0, 0), (11.32 * US, 1)], end=17.5 * US,
                 phase=[(0.0, 300e-12), (11.2 * US, 40e-12)])
    assert failed(judge(case, early, case.tstop)[0]) == ["lock_in_phase"]


def test_case_measured_scales_the_table_and_the_pump():
    m = {"band_f_hz": [[2.4e9, 2.5e9]], "kvco_hz_per_v": 1e8, "icp_gain_a": 1e-4}
    out = lb.case_measured(m, lb.Case("x", 1e-6, scale=1.1, icp=0.25))
    assert out["band_f_hz"] == [[pytest.approx(2.64e9), pytest.approx(2.75e9)]]
    assert out["icp_gain_a"] == pytest.approx(2.5e-5) and m["icp_gain_a"] == 1e-4
    assert lb.case_measured(m, lb.Case("x", 1e-6, icp=0.0))["icp_gain_a"] == 0.0
    assert lb.case_measured(m, lb.Case("x", 1e-6)) is m


def test_scale_end_known_answer_and_garbled():
    f = np.array([(256 + 3.2 * (3 - k)) * COUNT_HZ for k in range(16)])
    factor = lb.scale_end(f, 0, -1.0)
    assert lb.count_offsets(f * factor)[0] == pytest.approx(-1.0)
    assert lb.count_offsets(f * lb.scale_end(f, 15, 1.0))[15] == pytest.approx(1.0)
    with pytest.raises(lb.LogicBenchError):
        lb.scale_end(f[:15], 0, 1.0)
    with pytest.raises(lb.LogicBenchError):
        lb.scale_end(f, 16, 1.0)


def test_the_logics_constants_as_the_rtl_states_them():
    import re
    text = (lb.ROOT / "rtl" / "athalf_ctrl.sv").read_text()
    p = {m[1]: int(m[2]) for m in re.finditer(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}
    assert lb.N_PHASE == p["N_PHASE"] and lb.MAX_TRIES == p["MAX_TRIES"]
    assert lb.T_CONF == p["T_CONF"]
    assert lb.T_TRACK_S == pytest.approx(p["T_TRACK"] * p["N_LOCK"] * lb.T_CLK)
    assert lb.T_PARK_S == pytest.approx(p["T_PARK"] * lb.T_CLK)
    # the loop's close: 2 cycles of reset synchroniser, BIAS, PARK, then four (five) windows
    # of T_SETTLE + N_SEARCH cycles
    sync = 2 + p["T_BIAS"] + p["T_PARK"]
    assert lb.T_CLOSE_0 == pytest.approx(sync * lb.T_CLK)
    w = p["T_SETTLE"] + p["N_SEARCH"]
    assert lb.T_CLOSE_4 == pytest.approx((sync + 4 * w) * lb.T_CLK)
    assert lb.T_CLOSE_5 == pytest.approx((sync + 5 * w) * lb.T_CLK)


def test_longest_run_inside_a_span():
    t_ref = np.arange(1, 11) * 5e-9
    ok = np.array([1, 1, 1, 0, 1, 1, 0, 1, 1, 1], dtype=bool)
    assert lb.longest_run(t_ref, ok, 0.0, 1e-6) == 3
    assert lb.longest_run(t_ref, ok, 11e-9, 36e-9) == 2        # edges 15..35 ns: 1, 0, 1, 1, 0
    assert lb.longest_run(t_ref, ok, 1e-6, 2e-6) == 0
    with pytest.raises(lb.LogicBenchError):
        lb.longest_run(t_ref, ok[1:], 0.0, 1e-6)


# ---------------------------------------------------------------- the lost reference, hits, near

def test_reference_stop_and_return_switches():
    sw = lb.reference_switches([(0.0, 200e6), (10e-6, 0.0), (11e-6, 200e6)])
    (f0, _, _, off0), (f1, _, on1, off1), (f2, d2, on2, off2) = sw
    assert (f0, f1, f2) == (200e6, 0.0, 200e6) and off0 == on1 and off1 == on2 == d2 == 11e-6
    assert (on1 % 5e-9) == pytest.approx(3.75e-9, abs=1e-15) and off2 is None
    lines = lb.reference_lines([(0.0, 200e6), (20e-9, 0.0), (41e-9, 200e6)], 1.8, 60e-9)
    words = [float(x) for x in re.findall(r"[-+]?\d[\d.e+-]*", lines[0].split("pwl(", 1)[1])]
    times = words[0::2]
    assert words[1::2].count(1.8) == 2 * 9             # 5 pulses before the stop, 4 after it
    assert not any(22.6e-9 < t < 41e-9 for t in times) and 41e-9 in times
    for bad in ([(0.0, 0.0)], [(0.0, 200e6), (1e-6, -1.0)]):
        with pytest.raises(lb.LogicBenchError):
            lb.reference_switches(bad)


def test_register_reads_set_the_address_and_overlaps_fail():
    p = lb.register_pwls([(1e-6, lb.A_TRIM, 1)], 1.8, [(2e-6, 3e-6, lb.A_CTRL)])
    assert p["a1"] == "pwl(0 1.8 1e-06 1.8 1.0001e-06 0 1.08e-06 0 1.0801e-06 1.8 2e-06 1.8 2.0001e-06 0 " \
        "3e-06 0 3.0001e-06 1.8)"
    assert "2e-06" not in p["we"]
    with pytest.raises(lb.LogicBenchError):
        lb.register_pwls([(2.5e-6, lb.A_TRIM, 1)], 1.8, [(2e-6, 3e-6, lb.A_CTRL)])
    with pytest.raises(lb.LogicBenchError):
        lb.register_pwls([], 1.8, [(3e-6, 2e-6, lb.A_CTRL)])


def stopped(ev, t_stop, t_back=None):
    """EV with the reference's edges removed from T_STOP (to T_BACK); fb runs on."""
    ev["ref"] = [(t, v) for t, v in ev["ref"] if t < t_stop or (t_back is not None and t >= t_back)]
    return ev


def ref_events(t_back=None, flag=None, **kw):
    end = 11.5 * US if t_back is None else 15.5 * US
    fall = 10.2 * US
    args = dict(band=COLD_BAND, lock=[(0.0, 0), (9.1 * US, 1), (fall, 0)],
                dcc=[(0.0, 0), (9.12 * US, 1), (fall, 0)],
                hold=[(0.0, 1), (7.8 * US, 0), (fall, 1)], end=end)
    if t_back is not None:
        args.update(lock=args["lock"] + [(13.7 * US, 1)], dcc=args["dcc"] + [(13.72 * US, 1)],
                    hold=args["hold"] + [(12.4 * US, 0)])
    args.update(kw)
    ev = stopped(events(**args), 10.0 * US, t_back)
    # CTRL's bit 2 over the read window (9.8 us to 11.3 / 15.2 us), STATUS's (dcc_en) after it
    read_end = 11.3 * US if t_back is None else 15.2 * US
    flag = flag or ([(0.0, 0), (fall, 1)] + ([(11.19 * US, 0)] if t_back else []))
    ev["r2"] = [(t, str(v)) for t, v in flag] + [(read_end, value_at_end(ev["dcc_en"]))]
    return ev


def value_at_end(changes):
    return changes[-1][1]


def ref_case(name):
    if name == "ref_stop":
        return lb.Case(name, 11.5 * US, reads=[(9.8 * US, 11.3 * US, lb.A_CTRL)],
                       info=dict(START, t_stop=10.0 * US, t_read_end=11.3 * US))
    return lb.Case(name, 15.5 * US, reads=[(9.8 * US, 15.2 * US, lb.A_CTRL)],
                   info=dict(START, t_stop=10.0 * US, t_back=11.0 * US))


def test_ref_stop_known_answer_and_misses():
    case = ref_case("ref_stop")
    checks, fig = judge(case, ref_events(), case.tstop)
    assert failed(checks) == [] and fig["flag_ns"] == pytest.approx(205, abs=1)
    assert fig["lock_fall_ns"] == pytest.approx(fig["flag_ns"]) and fig["band"] == 7
    late = ref_events(flag=[(0.0, 0), (10.4 * US, 1)])
    assert failed(judge(case, late, case.tstop)[0]) == ["ref_lost_flag"]
    never = ref_events(flag=[(0.0, 0)])
    assert failed(judge(case, never, case.tstop)[0]) == ["flag_held", "ref_lost_flag"]
    kept = ref_events(lock=[(0.0, 0), (9.1 * US, 1)], dcc=[(0.0, 0), (9.12 * US, 1), (10.2 * US, 0)])
    assert failed(judge(case, kept, case.tstop)[0]) == ["flag_held", "lock_falls"]
    shut = ref_events(hold=[(0.0, 1), (7.8 * US, 0)])
    assert failed(judge(case, shut, case.tstop)[0]) == ["flag_held", "loop_opened"]


def test_ref_return_known_answer_and_misses():
    case = ref_case("ref_return")
    ev = ref_events(t_back=11.0 * US)
    checks, fig = judge(case, ev, case.tstop)
    assert failed(checks) == [] and fig["relock_us"] == pytest.approx(2.7, abs=0.01)
    assert fig["flag_fall_ns"] == pytest.approx(190, abs=1) and fig["close_us"] == pytest.approx(1.4, abs=0.01)
    searched = ref_events(t_back=11.0 * US, band=COLD_BAND + [(11.5 * US, 8), (12.3 * US, 7)])
    assert failed(judge(case, searched, case.tstop)[0]) == ["band_kept"]
    slow = ref_events(t_back=11.0 * US, lock=[(0.0, 0), (9.1 * US, 1), (10.2 * US, 0), (14.7 * US, 1)],
                      dcc=[(0.0, 0), (9.12 * US, 1), (10.2 * US, 0), (14.72 * US, 1)])
    assert failed(judge(case, slow, case.tstop)[0]) == ["relock_after_return"]
    stuck = ref_events(t_back=11.0 * US, flag=[(0.0, 0), (10.2 * US, 1)])
    assert failed(judge(case, stuck, case.tstop)[0]) == ["flag_falls_on_return"]


def hits_events(**kw):
    hits = [10.0, 11.6, 13.2]
    lock, dcc = [(0.0, 0), (9.1 * US, 1)], [(0.0, 0), (9.12 * US, 1)]
    phase = [(0.0, 20e-12)]
    for h in hits:
        lock += [((h + 0.05) * US, 0), ((h + 1.3) * US, 1)]
        dcc += [((h + 0.05) * US, 0), ((h + 1.32) * US, 1)]
        phase += [(h * US, -1.25e-9), ((h + 0.3) * US, 20e-12)]
    args = dict(band=COLD_BAND, lock=lock, dcc=dcc, fail=[(0.0, 0), (13.25 * US, 1)], end=15.5 * US,
                phase=phase)
    args.update(kw)
    return events(**args), [h * US for h in hits]


def test_phase_hits_known_answer_and_misses():
    ev, hits = hits_events()
    case = lb.Case("phase_hits", 15.5 * US, info=dict(START, t_hits=hits, reports=True))
    checks, fig = judge(case, ev, case.tstop)
    assert failed(checks) == [] and fig["relock_us_max"] == pytest.approx(1.25)
    assert fig["loss_us_max"] == pytest.approx(0.05) and fig["fail_us"] == pytest.approx(13.15)
    # the old FAIL: the loop opened at the third loss, lock never back
    opened, _ = hits_events(hold=[(0.0, 1), (7.8 * US, 0), (13.25 * US, 1)],
                            lock=[(0.0, 0), (9.1 * US, 1), (10.05 * US, 0), (11.3 * US, 1), (11.65 * US, 0),
                                  (12.9 * US, 1), (13.25 * US, 0)],
                            dcc=[(0.0, 0), (9.12 * US, 1), (10.05 * US, 0)])
    assert failed(judge(case, opened, case.tstop)[0]) == ["dcc_en_at_end", "each_hit_relocks", "lock_at_end",
                                                          "loop_stays_closed"]
    silent, _ = hits_events(fail=[(0.0, 0)])
    assert failed(judge(case, silent, case.tstop)[0]) == ["third_loss_reports"]
    # lock with cal_fail and hold high (the stopped state) stays a miss where reports are expected
    stuck, _ = hits_events(hold=[(0.0, 1), (7.8 * US, 0), (14.0 * US, 1)])
    assert "no_lock_with_cal_fail" in failed(judge(case, stuck, case.tstop)[0])
    # and without the expectation any lock with cal_fail is one
    plain = lb.Case("phase_hits", 15.5 * US, info=dict(START, t_hits=hits))
    assert failed(judge(plain, ev, plain.tstop)[0]) == ["no_lock_with_cal_fail"]


def test_pump_dead_near_known_answer_and_misses():
    case = lb.Case("pump_dead_near", 17.8 * US, icp=0.0, info=dict(START))
    quiet = cold(lock=[(0.0, 0)], dcc=[(0.0, 0)], end=17.8 * US)
    checks, fig = judge(case, quiet, case.tstop)
    assert failed(checks) == [] and fig["phase_run_max"] > 1000
    false_lock = cold(lock=[(0.0, 0), (9.1 * US, 1), (9.3 * US, 0)], dcc=[(0.0, 0)], end=17.8 * US)
    assert failed(judge(case, false_lock, case.tstop)[0]) == ["never_lock"]
    opened = cold(lock=[(0.0, 0)], dcc=[(0.0, 0)], end=17.8 * US, hold=[(0.0, 1), (7.8 * US, 0), (9 * US, 1)])
    assert failed(judge(case, opened, case.tstop)[0]) == ["loop_closed"]
