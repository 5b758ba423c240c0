"""Tests of the logic's phase lock and loss of lock (rtl/athalf_ctrl.sv, TRACK, LOCKED, FAIL),
run in Icarus on tests/cases/lock_tb.sv (fb200 at 200 MHz: every search ends on band 15 with
the loop closing 7.73 us after the release), against the header's figures; and of its
constants against the header's text."""
import re
import shutil
import subprocess

import pytest

from athalf.corners import ROOT

RTL = ROOT / "rtl" / "athalf_ctrl.sv"
TB = ROOT / "tests" / "cases" / "lock_tb.sv"
CLOSE = 7.74          # us after the release: the loop closes (2 + 50 + 55 + 4 x 70 cycles)
WINDOW = 0.64         # us, a lock window
TRACK_OUT = 10.24     # us, T_TRACK windows
SEARCH = 1.10 + 5.60  # us, PARK and a search of four windows
FLAG = 0.23           # us, the phase flag's delay at most after pok goes high for good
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
    ev = run(image, "late", pok_us=pok_us, end_us=12)
    up = rises(ev, 1)
    assert len(up) == 1
    if want is not None:
        assert up[0] == pytest.approx(want, abs=0.02)
    else:
        assert pok_us + 0.17 <= up[0] <= pok_us + FLAG + 0.005


def test_31_highs_in_a_row_never_lock(image):
    # pok low at one falling edge in 32: runs of 31, never the flag; three TRACK time-outs,
    # then FAIL with cal_fail at 7.74 + 10.24 + 2 x (6.70 + 10.24) = 51.86 us
    ev = run(image, "runs", period=32, end_us=60)
    assert not rises(ev, 1)
    assert rises(ev, 2) == [pytest.approx(CLOSE + TRACK_OUT + 2 * (SEARCH + TRACK_OUT), abs=0.03)]
    assert len(rises(ev, 3)) == 3        # hold rises at each time-out (PARK twice, then FAIL)


def test_32_highs_in_a_row_raise_the_flag(image):
    # runs of 32 (pok low at one edge in 33): the flag stands one fb200 cycle at a time; lock
    # rises on it and falls again, and the third loss ends in FAIL (K_LOSSES = 3)
    ev = run(image, "runs", period=33, end_us=20)
    up, down = rises(ev, 1), falls(ev, 1)
    assert len(up) == 3 and len(down) == 3
    assert rises(ev, 2) == [pytest.approx(down[2], abs=1e-6)]
    assert all(d - u <= 0.045 for u, d in zip(up, down))


def test_three_losses_without_a_lasting_lock_end_in_fail(image):
    # pok low for 20 ns at 9.4 us after the release and every 3 us: lock falls within 70 ns
    # (to TRACK, hold stays low), returns 0.23 us at most after pok; the third loss: FAIL
    ev = run(image, "glitch", end_us=20)
    down = falls(ev, 1)
    assert down == [pytest.approx(9.4 + 3 * k + 0.07, abs=0.03) for k in range(3)]
    back = [9.4 + 3 * k + 0.02 for k in range(2)]      # pok high again after the first two
    assert all(b < t_up <= b + FLAG + 0.005 for b, t_up in zip(back, rises(ev, 1)[1:]))
    assert rises(ev, 2) == [pytest.approx(down[2], abs=1e-6)]
    assert rises(ev, 3) == [pytest.approx(down[2], abs=1e-6)]     # FAIL opens the loop
    assert len(rises(ev, 1)) == 3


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


# ---------------------------------------------------------------- constants and the header

def localparams(text):
    return {m[1]: int(m[2]) for m in re.finditer(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}


def test_constants_are_the_headers():
    text = RTL.read_text()
    p = localparams(text)
    assert (p["N_PHASE"], p["K_LOSSES"], p["M_HELD"]) == (32, 3, 16)
    assert (p["N_LOCK"], p["K_LOSS"], p["T_TRACK"], p["MAX_TRIES"]) == (32, 3, 16, 3)
    header = text.split("`timescale")[0]
    for phrase in ("N_PHASE = 32", "K_LOSSES = 3", "M_HELD = 16", "K_LOSS = 3", "T_TRACK = 16"):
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
