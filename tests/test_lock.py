"""Tests of the logic's phase lock and loss of lock (rtl/athalf_ctrl.sv, TRACK, LOCKED, FAIL),
run in Icarus on tests/cases/lock_tb.sv (fb200 at 200 MHz: every search ends on band 15 with
the loop closing 7.73 us after the release), against the header's figures; and of its
constants against the header's text."""
import re
import shutil
import subprocess

import numpy as np
import pytest

from athalf.corners import ROOT

RTL = ROOT / "rtl" / "athalf_ctrl.sv"
TB = ROOT / "tests" / "cases" / "lock_tb.sv"
CLOSE = 7.74          # us after the release: the loop closes (2 + 50 + 55 + 4 x 70 cycles)
WINDOW = 0.64         # us, a lock window
TRACK_OUT = 10.24     # us, T_TRACK windows
SEARCH = 1.10 + 5.60  # us, PARK and a search of four windows
FLAG = 0.23           # us, the phase flag's delay at most after pok goes high for good
CONF = 0.64           # us, T_CONF = 32 clk cycles of the flag up in TRACK before lock
PARK = 1.10           # us, PARK
_EVENT = re.compile(r"^EVENT ([0-9.]+) lock ([01]) cal_fail ([01]) hold ([01]) band (\d+) state (\d+)$", re.M)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH (Icarus Verilog is needed)"
    out = tmp_path_factory.mktemp("lock_tb") / "lock_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(RTL), str(TB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def run(image, case, **args):
    """The events of one scenario: a list of (us, lock, cal_fail, hold, state)."""
    plus = [f"+case={case}"] + [f"+{k}={v}" for k, v in args.items()]
    done = subprocess.run(["vvp", "-n", str(image), *plus], capture_output=True, text=True)
    assert done.returncode == 0 and "DONE" in done.stdout, done.stdout + done.stderr
    return [(float(m[1]), int(m[2]), int(m[3]), int(m[4]), int(m[6])) for m in _EVENT.finditer(done.stdout)]


def rises(events, index, start=0):
    """Times at which the value at INDEX of EVENTS rises (START: its value before them)."""
    out, last = [], start
    for e in events:
        if e[index] and not last:
            out.append(e[0])
        last = e[index]
    return out


def falls(events, index, start=0):
    """Times at which the value at INDEX of EVENTS falls (START: its value before them)."""
    out, last = [], start
    for e in events:
        if last and not e[index]:
            out.append(e[0])
        last = e[index]
    return out


def test_lock_at_the_second_window_with_pok_settled(image):
    ev = run(image, "early", end_us=12)
    assert falls(ev, 3, start=1)[0] == pytest.approx(CLOSE, abs=0.02)           # hold falls: the loop closes
    assert rises(ev, 1) == [pytest.approx(CLOSE + 2 * WINDOW, abs=0.02)]  # 9.02 us
    assert not rises(ev, 2)


@pytest.mark.parametrize("pok_us, want", [(8.0, CLOSE + 2 * WINDOW), (9.5, None), (10.3, None)])
def test_lock_waits_for_the_phase_flag(image, pok_us, want):
    # pok high before the frequency check passes: lock at the second window; after it: lock
    # comes 0.17 to 0.23 us after pok (two of pok's edges, 32 highs, two or three clk cycles)
    # and the confirmation's 0.64 us
    ev = run(image, "late", pok_us=pok_us, end_us=12)
    up = rises(ev, 1)
    assert len(up) == 1
    if want is not None:
        assert up[0] == pytest.approx(want, abs=0.02)
    else:
        assert pok_us + 0.17 + CONF <= up[0] <= pok_us + FLAG + CONF + 0.005


def test_31_highs_in_a_row_never_lock(image):
    # pok low at one falling edge in 32: runs of 31, never the flag; three TRACK time-outs,
    # then FAIL with cal_fail at 7.74 + 10.24 + 2 x (6.70 + 10.24) = 51.86 us
    ev = run(image, "runs", period=32, end_us=60)
    assert not rises(ev, 1)
    assert rises(ev, 2) == [pytest.approx(CLOSE + TRACK_OUT + 2 * (SEARCH + TRACK_OUT), abs=0.03)]
    assert len(rises(ev, 3)) == 3        # hold rises at each time-out (PARK twice, then FAIL)


@pytest.mark.parametrize("period", [33, 151])
def test_a_flag_shorter_than_the_confirmation_never_locks(image, period):
    # runs of 32 (the flag up one fb200 cycle at a time) and of 150 (up 118 cycles, 0.59 us,
    # under T_CONF's 0.64 us): never lock, and TRACK's time-outs end in FAIL as with runs of 31
    ev = run(image, "runs", period=period, end_us=53)
    assert not rises(ev, 1)
    assert rises(ev, 2) == [pytest.approx(CLOSE + TRACK_OUT + 2 * (SEARCH + TRACK_OUT), abs=0.03)]


def test_a_flag_longer_than_the_confirmation_locks_and_the_losses_report(image):
    # runs of 200 (pok low at one edge in 201, 1.005 us): the flag stands 168 cycles, 0.84 us:
    # lock rises after the confirmation and falls at each low; the third loss raises cal_fail
    # (K_LOSSES = 3) and the loop stays closed: hold low from the close to the end, lock again
    ev = run(image, "runs", period=201, end_us=20)
    up, down = rises(ev, 1), falls(ev, 1)
    assert len(up) >= 5 and len(down) >= 4
    assert rises(ev, 2) == [pytest.approx(down[2], abs=1e-6)]
    assert not rises(ev, 3)
    assert all(0.0 < d - u <= 0.84 - CONF + 0.06 for u, d in zip(up, down))
    assert up[-1] > down[2]


def test_three_losses_without_a_lasting_lock_report_and_keep_the_loop(image):
    # pok low for 20 ns at 9.4 us after the release and every 3 us, four times: lock falls
    # within 70 ns (to TRACK, hold stays low), returns 0.17 + 0.64 to 0.23 + 0.64 us after
    # pok; the third loss raises cal_fail, the loop stays closed and lock returns each time
    ev = run(image, "glitch", end_us=20)
    down = falls(ev, 1)
    assert down == [pytest.approx(9.4 + 3 * k + 0.07, abs=0.03) for k in range(4)]
    back = [9.4 + 3 * k + 0.02 for k in range(4)]      # pok high again after each
    up = rises(ev, 1)
    assert len(up) == 5
    assert all(b + 0.17 + CONF <= t_up <= b + FLAG + CONF + 0.005 for b, t_up in zip(back, up[1:]))
    assert rises(ev, 2) == [pytest.approx(down[2], abs=1e-6)]
    assert not falls(ev, 2)
    assert not rises(ev, 3)                              # the loop stays closed


def test_losses_over_a_lasting_lock_never_fail(image):
    # the same glitches 12 us apart: lock holds over 16 windows between them, which clears
    # the count; four losses, four relocks, no FAIL
    ev = run(image, "sparse", end_us=60)
    assert len(falls(ev, 1)) == 4 and len(rises(ev, 1)) == 5
    assert not rises(ev, 2)
    assert not rises(ev, 3)          # the loop stays closed throughout


def test_a_slip_restarts_the_search(image):
    # fb200 0.2 % slow from 9.4 us with pok high: the slip sum reaches K_LOSS (two fb50
    # cycles, 40 ns, at 0.2 %: some 20 us), lock falls and hold rises together (PARK)
    ev = run(image, "slip", end_us=45)
    down = falls(ev, 1)
    assert down and rises(ev, 3)[0] == pytest.approx(down[0], abs=1e-6)
    assert 9.4 + 15 <= down[0] <= 9.4 + 25
    assert not rises(ev, 2)
    assert len(rises(ev, 1)) == 2    # the search again, and lock again


def test_tries_are_cleared_only_by_a_lasting_lock(image):
    # one TRACK time-out (tries 1), lock on the second search, then pok low for good: after
    # a lock of 6 windows two more time-outs end in FAIL; after one of 22 windows, three
    short, lasting = run(image, "shortlock", end_us=100), run(image, "longlock", end_us=100)
    for ev in (short, lasting):
        assert rises(ev, 1) == [pytest.approx(CLOSE + TRACK_OUT + SEARCH + 2 * WINDOW, abs=0.03)]
    lost_short, lost_long = falls(short, 1)[0], falls(lasting, 1)[0]
    assert lost_short == pytest.approx(30.0 + 0.07, abs=0.03)
    assert lost_long == pytest.approx(40.0 + 0.07, abs=0.03)
    # time-outs after the loss: at most 16 windows each, and a search between them
    fail_short, fail_long = rises(short, 2), rises(lasting, 2)
    assert len(fail_short) == 1 and len(fail_long) == 1
    assert fail_short[0] - lost_short == pytest.approx(TRACK_OUT + SEARCH + TRACK_OUT, abs=WINDOW + 0.05)
    assert fail_long[0] - lost_long == pytest.approx(TRACK_OUT + 2 * (SEARCH + TRACK_OUT), abs=WINDOW + 0.05)


def lost(image, **args):
    """The refstop scenario's events and its LOST lines (us, ref_lost)."""
    plus = ["+case=refstop"] + [f"+{k}={v}" for k, v in args.items()]
    done = subprocess.run(["vvp", "-n", str(image), *plus], capture_output=True, text=True)
    assert done.returncode == 0 and "DONE" in done.stdout, done.stdout + done.stderr
    flags = [(float(m[1]), int(m[2])) for m in re.finditer(r"^LOST ([0-9.]+) ([01])$", done.stdout, re.M)]
    # every change after the loop's first close is on band 15 (no search ran again)
    assert {int(m[5]) for m in _EVENT.finditer(done.stdout)} == {15}
    return run(image, "refstop", **args), flags


def test_a_lost_reference_is_flagged_and_lock_falls_without_clk(image):
    # clk stops at 10.0 us, locked: ref_lost (CTRL bit 2) rises and lock falls, hold rises,
    # within 0.25 us of its last edge here (N_REFLOSS = 8 fb50 cycles and the synchroniser), clk stopped
    ev, flags = lost(image, stop_us=10.0, end_us=14)
    assert rises(ev, 1) == [pytest.approx(CLOSE + 2 * WINDOW, abs=0.02)]
    down = falls(ev, 1)
    assert len(down) == 1 and 10.0 < down[0] <= 10.25
    assert flags == [(pytest.approx(down[0], abs=1e-6), 1)]
    assert rises(ev, 3)[-1] == pytest.approx(down[0], abs=1e-6)
    assert not rises(ev, 2)


def test_a_returned_reference_relocks_on_its_band_without_a_search(image):
    # clk back at 12.0 us: the flag falls after N_REFBACK clk edges, PARK (1.10 us), the loop
    # closes on band 15 (no search: no band change) and locks at the second window's end
    ev, flags = lost(image, stop_us=10.0, back_us=12.0, end_us=16)
    assert [v for _, v in flags] == [1, 0] and 12.0 < flags[1][0] <= 12.0 + 0.25
    close = [t for t in falls(ev, 3, start=1) if t > 12.0]
    assert close and 12.0 + PARK < close[0] <= 12.0 + PARK + 0.3
    up = [t for t in rises(ev, 1) if t > 12.0]
    assert up == [pytest.approx(close[0] + 2 * WINDOW, abs=0.02)]
    assert not rises(ev, 2)


# ---------------------------------------------------------------- constants and the header

def localparams(text):
    return {m[1]: int(m[2]) for m in re.finditer(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}


def test_constants_are_the_headers():
    text = RTL.read_text()
    p = localparams(text)
    assert (p["N_PHASE"], p["K_LOSSES"], p["M_HELD"]) == (32, 3, 16)
    assert (p["N_LOCK"], p["K_LOSS"], p["T_TRACK"], p["MAX_TRIES"]) == (32, 3, 16, 3)
    assert (p["T_CONF"], p["N_REFLOSS"], p["N_REFBACK"]) == (32, 8, 8)
    header = text.split("`timescale")[0]
    for phrase in ("N_PHASE = 32", "K_LOSSES = 3", "M_HELD = 16", "K_LOSS = 3", "T_TRACK = 16",
                   "T_CONF = 32", "N_REFLOSS = 8", "N_REFBACK = 8"):
        assert phrase in re.sub(r"\s+", " ", header.replace("//", " ")), phrase
    # the run counter holds N_PHASE - 1: five bits
    assert "logic [4:0] ph_cnt;" in text and p["N_PHASE"] - 1 < 32


def test_the_logic_is_lint_clean_in_verilator():
    # `make rtl` builds through Verilator: the logic and its wrapper lint clean with -Wall (a
    # comment line that starts with the word Verilator is a pragma there, and fails)
    assert shutil.which("verilator"), "verilator is not on PATH"
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "athalf_ctrl_cosim",
                           str(RTL), str(ROOT / "rtl" / "athalf_ctrl_cosim.sv")],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "%Warning" not in done.stderr, done.stderr


# ---------------------------------------------------------------- the planted short phase run

def phase_run_at_lock(image, pok_us=9.5):
    """lock_tb's late case: pok high from the first fb200 edge at or after POK_US (the
    sampler's first pair inside its window); the reference edges (fb200's rising edges here,
    5 ns apart from 2.3 ns) in phase from there up to lock's rise, as the logic bench's
    lock_in_phase counts them (athalf.logicbench.phase_run)."""
    from athalf import logicbench as lb
    up = rises(run(image, "late", pok_us=pok_us, end_us=12), 1)
    assert len(up) == 1
    t_lock = 100.0 + 1000.0 * up[0]                                # ns, lock_tb's clock
    t_ref = 2.3 + 5.0 * np.arange(int(t_lock / 5.0) + 10)
    ok = t_ref >= 100.0 + 1000.0 * pok_us - 1e-6
    return lb.phase_run(t_ref, ok, t_lock)


def test_lock_in_phase_passes_the_logic(image):
    from athalf import logicbench as lb
    assert lb.N_RUN <= phase_run_at_lock(image) <= lb.N_RUN + 8


def test_lock_in_phase_catches_the_planted_short_phase_run(tmp_path):
    # tests/faults/logic_phase_short.patch (N_PHASE = 20) on a copy of the logic: lock comes
    # 12 reference edges earlier, under the logic bench's N_RUN
    from athalf import logicbench as lb
    from tests.test_resetbench import patched_copy
    design = patched_copy(tmp_path / "copy", "logic_phase_short")
    assert "N_PHASE   = 20;" in design.read_text()
    out = tmp_path / "short.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(design), str(TB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert phase_run_at_lock(out) < lb.N_RUN
