"""Tests of the band search's rule (athalf/search.py) on bank tables with known answers, of
its constants against the logic's localparams (rtl/athalf_ctrl.sv), and of the logic's own
search in Icarus (tests/cases/search_tb.sv: fb200 at each band's frequency) against it."""
import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from athalf import logicbench, search
from athalf.corners import ROOT

RTL = ROOT / "rtl" / "athalf_ctrl.sv"
TB = ROOT / "tests" / "cases" / "search_tb.sv"
NOM = search.COUNT_NOMINAL
F_COUNT = search.F_TARGET / NOM          # Hz of oscillator frequency a count


def bank(x_at, code, step=3.2):
    """Sixteen band frequencies whose ideal counts are x_at at CODE, STEP counts apart
    (a higher code a lower frequency)."""
    return [(x_at + step * (code - k)) * F_COUNT for k in range(16)]


def counts_of(f):
    return [search.window_count(x) for x in f]


# ---------------------------------------------------------------- the rule

def test_counts_and_trials_known_answer():
    f = bank(256.5, 5)
    assert counts_of(f)[4:7] == [259, 256, 253]
    r = search.search(f)
    assert list(r.counts) == [8, 4, 6, 5]            # the trials, most significant bit first
    assert (r.found, r.code, r.cal_ok) == (5, 5, True)
    assert r.counts[5] == 256 and r.counts[6] == 253


def test_window_count_scale():
    # 2.40 GHz counts 256 (0.39 % a count), 1 % higher counts 258, 1 % lower 253
    assert NOM == 256 and search.N_WINDOW == 64
    assert search.window_count(2.40e9) == 256
    assert search.window_count(2.40e9 * 1.01) == 258
    assert search.window_count(2.40e9 * 0.99) == 253
    assert search.window_count(2 * 2.40e9) == 512


@pytest.mark.parametrize("x_found, x_above, want", [
    (257.5, 254.3, "found"),     # 257 against 254: the found is nearer
    (258.7, 255.5, "above"),     # 258 against 255: the code above is nearer
    (258.5, 254.5, "found"),     # 258 against 254: a tie keeps the found
    (259.5, 255.5, "above"),     # 259 against 255: the other order of the tie's neighbour
])
def test_nearest_of_two_both_orders_and_tie(x_found, x_above, want):
    f = bank(x_found, 6, step=x_found - x_above)
    r = search.search(f)
    assert r.found == 6
    assert r.code == (6 if want == "found" else 7)
    assert r.cal_ok


def test_code_0_end():
    low = search.search(bank(250.5, 0, step=3.0))     # the whole bank below 2.40 GHz
    assert (low.found, low.code, low.cal_ok) == (0, 0, False)
    assert set(low.counts) == {8, 4, 2, 1, 0}          # four failed trials and the fifth window
    assert low.counts[0] == 250 and low.counts[1] == 247
    near = search.search(bank(255.5, 0))               # code 0 just below 2.40 GHz: accepted
    assert (near.found, near.code, near.cal_ok) == (0, 0, True)


def test_code_15_end():
    high = search.search(bank(262.5, 15))              # the whole bank above 2.40 GHz
    assert (high.found, high.code, high.cal_ok) == (15, 15, False)
    assert set(high.counts) == {8, 12, 14, 15}
    near = search.search(bank(257.5, 15))
    assert (near.code, near.cal_ok) == (15, True)
    # found 14 and the code above 15, both orders
    assert search.search(bank(257.9, 14)).code == 14   # 257 against 254
    assert search.search(bank(259.1, 14)).code == 15   # 259 against 255


@pytest.mark.parametrize("side", [+1, -1])
def test_k_cal_boundary_both_sides(side):
    k = search.K_CAL
    if side > 0:   # the found band high by K and K + 1 counts, its neighbour far below
        ok = search.search(bank(NOM + k + 0.5, 7, step=9.0))
        bad = search.search(bank(NOM + k + 1.5, 7, step=9.0))
        assert ok.code == bad.code == 7
    else:          # the code above low by K and K + 1 counts, the found far above
        ok = search.search(bank(NOM - k + 0.5, 8, step=9.0))
        bad = search.search(bank(NOM - k - 0.5, 8, step=9.0))
        assert ok.code == bad.code == 8
    assert ok.cal_ok and not bad.cal_ok


def test_nearest_both_orders():
    f = bank(256.5, 5)
    assert search.nearest(f) == 5
    assert search.nearest(bank(257.5, 5, step=3.0)) == 5      # 5 at +1.5, 6 at -1.5 counts
    assert search.nearest(bank(258.0, 5, step=3.0)) == 6      # 5 at +2.0, 6 at -1.0 counts
    assert search.nearest(bank(254.8, 5, step=3.0)) == 5      # 5 at -1.2, 4 at +1.8 counts


@pytest.mark.parametrize("bad", [
    [2.4e9] * 15,                                   # fifteen bands
    [[2.4e9] * 16],                                 # a table, not one row
    [2.4e9] * 15 + [float("nan")],
    [2.4e9] * 15 + [float("inf")],
    [2.4e9] * 15 + [-2.4e9],
    [2.4e9] * 15 + [0.0],
])
def test_garbled_input_fails(bad):
    with pytest.raises(search.SearchError):
        search.search(bad)
    with pytest.raises(search.SearchError):
        search.nearest(bad)


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), float("inf")])
def test_garbled_frequency_fails(bad):
    with pytest.raises(search.SearchError):
        search.window_count(bad)


def test_strings_fail():
    with pytest.raises((search.SearchError, ValueError)):
        search.search(["a"] * 16)


@pytest.mark.parametrize("x_at, code, step", [
    (256.5, 5, 3.2), (258.7, 6, 3.2), (250.5, 0, 3.0), (262.5, 15, 3.2), (259.1, 14, 3.2),
    (257.9, 14, 3.2), (255.5, 0, 3.2), (NOM + 2.5, 7, 9.0),
])
def test_a_function_of_the_code_is_asked_only_the_counted_codes(x_at, code, step):
    f = bank(x_at, code, step)
    asked = []

    def at(c):
        asked.append(c)
        return f[c]

    lazy, whole = search.search(at), search.search(f)
    assert (lazy.code, lazy.found, lazy.cal_ok, lazy.counts) == \
        (whole.code, whole.found, whole.cal_ok, whole.counts)
    assert asked == list(whole.counts)                 # each counted code once, in order
    assert 4 <= len(asked) <= 5


def test_a_function_of_the_code_reads_no_other_code():
    # two banks equal at the counted codes, wildly apart elsewhere: the same path and band
    f = bank(257.5, 9)
    counted = set(search.search(f).counts)
    g = [x if c in counted else x * (1.5 if c % 2 else 0.6) for c, x in enumerate(f)]
    g[3] = search.F_TARGET                             # an uncounted code right on 2.40 GHz
    a, b = search.search(f), search.search(lambda c: g[c])
    assert (a.code, a.counts, a.cal_ok) == (b.code, b.counts, b.cal_ok)
    assert search.nearest(g) != search.nearest(f)      # the stand-ins do differ


@pytest.mark.parametrize("bad", [float("nan"), -1.0, 0.0, "a", None])
def test_a_function_giving_a_garbled_frequency_fails(bad):
    with pytest.raises(search.SearchError):
        search.search(lambda c: bad)


# ---------------------------------------------------------------- the RTL's constants

def localparams(text):
    return {m[1]: int(m[2]) for m in re.finditer(r"localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", text)}


def test_rtl_constants_equal_the_rule():
    p = localparams(RTL.read_text())
    assert p["N_SEARCH"] == search.N_WINDOW
    assert p["C_SEARCH"] == search.COUNT_NOMINAL
    assert p["K_CAL"] == search.K_CAL
    # 256 counts at 2.40 GHz: fb200 (2.40 GHz / 12) over N_SEARCH cycles of 50 MHz
    assert p["C_SEARCH"] == round(p["N_SEARCH"] * 200e6 / 50e6)


def test_localparam_reader_known_answer():
    assert localparams("localparam int A = 3;  // x\n localparam int BB=40;") == {"A": 3, "BB": 40}


# ---------------------------------------------------------------- the RTL's search in Icarus

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH (Icarus Verilog is needed)"
    folder = tmp_path_factory.mktemp("search_tb")
    out = folder / "search_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(RTL), str(TB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


_RESULT = re.compile(r"^RESULT band (\d+) cal_fail ([01]) hold ([01]) count (-?\d+) t_ns ([0-9.]+)$", re.M)


def run_rtl(image, f, phase_ps, folder):
    table = folder / f"table_{phase_ps}.hex"
    table.write_text("".join(f"{round(1e15 / (x / search.N_DIV) / 2):x}\n" for x in f))
    done = subprocess.run(["vvp", "-n", str(image), f"+table={table}", f"+phase={phase_ps}"],
                          capture_output=True, text=True, cwd=folder)
    match = _RESULT.search(done.stdout)
    assert done.returncode == 0 and match, done.stdout + done.stderr
    return int(match[1]), bool(int(match[2])), float(match[5])


def allowed(f):
    """The codes the logic may end on for F, and whether its cal_fail must equal the rule's:
    the codes of the logic bench's allowance (athalf.logicbench.search_bands: the nearer of
    the pair that brackets 2.40 GHz from a 2-count split of their distances on, the farther
    only where a count one high can make the rule take it); the verdict where the taken
    band's two possible counts fall on one side of K_CAL."""
    r = search.search(f)
    codes = set(logicbench.search_bands(np.asarray(f, dtype=float))[1])
    x = [float(v) / F_COUNT for v in f]
    sure = True
    for c in codes:
        lo = math.floor(x[c] + 1e-9) - NOM
        if (abs(lo) <= search.K_CAL) != (abs(lo + 1) <= search.K_CAL):
            sure = False
    return r, codes, sure


TABLES = {
    "centred": bank(256.5, 5),
    "found_nearer": bank(257.5, 6, step=3.2),
    "above_nearer": bank(259.2, 6, step=4.3),
    "tie": bank(258.5, 6, step=4.0),
    "steps_of_1_7_pct": bank(257.0, 9, step=4.35),
    "code_0_end": bank(250.5, 0, step=3.0),
    "code_0_near": bank(255.5, 0),
    "code_15_end": bank(262.5, 15),
    "code_15_near": bank(257.5, 15),
    "code_14_or_15": bank(259.2, 14, step=4.3),
}


@pytest.mark.parametrize("name", sorted(TABLES))
def test_rtl_search_ends_on_the_rules_code(image, tmp_path, name):
    f = TABLES[name]
    r, codes, sure = allowed(f)
    for phase in (0, 1700, 3900):
        band, cal_fail, t_ns = run_rtl(image, f, phase, tmp_path)
        assert band in codes, f"{name}, phase {phase} ps: band {band}, the rule's {sorted(codes)}"
        if sure:
            assert cal_fail == (not r.cal_ok), f"{name}, phase {phase} ps: cal_fail {cal_fail}"
        # four windows of 70 cycles after BIAS and PARK (105 cycles) and the reset's two; a
        # fifth window only when the code ends at 0 with no bit kept
        windows = 5 if 0 in r.counts else 4
        assert t_ns == pytest.approx(105 + 20 * (2 + 105 + 70 * windows), abs=25)


# tables on both sides of the allowance's lines (ideal counts of the pair 6, 7): the code
# above farther, nearer only from a 1-count split; the code found farther, from 2 counts
LINES = {
    "above_farther_1_2": (bank(257.05, 6, step=3.3), {6}),    # +1.05 / -2.25: split 1.20
    "above_farther_0_8": (bank(257.25, 6, step=3.3), {6, 7}),  # +1.25 / -2.05: split 0.80
    "found_farther_2_2": (bank(258.75, 6, step=3.3), {7}),    # +2.75 / -0.55: split 2.20
    "found_farther_1_8": (bank(258.55, 6, step=3.3), {6, 7}),  # +2.55 / -0.75: split 1.80
}


@pytest.mark.parametrize("name", sorted(LINES))
def test_rtl_search_stays_inside_the_allowance_over_phases(image, tmp_path, name):
    # the logic in Icarus at twelve phases of fb200 over its 5 ns period: the band it ends
    # on is always one the allowance gives, on either side of either line
    f, want = LINES[name]
    assert allowed(f)[1] == want
    bands = {run_rtl(image, f, phase, tmp_path)[0] for phase in range(0, 5000, 417)}
    assert bands <= want, f"{name}: bands {sorted(bands)}, allowed {sorted(want)}"


def test_tables_are_mostly_unambiguous():
    # the verdict is checked on nearly every table (a table on the K_CAL edge is left out)
    assert sum(allowed(f)[2] for f in TABLES.values()) >= len(TABLES) - 1


def test_the_rtl_test_catches_a_search_without_the_nearest_of_two(tmp_path):
    # the logic with its nearest-of-two step left out ends on the found code, 6, where the
    # code above, 7, is nearer at every phase (counts 259 or 260 against 254 or 255)
    text = RTL.read_text()
    rule = "assign take_above = nfailed && (adabove < adbest);"
    assert rule in text
    (tmp_path / "mutant.sv").write_text(text.replace(rule, "assign take_above = 1'b0;"))
    out = tmp_path / "mutant.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(tmp_path / "mutant.sv"), str(TB)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    f = TABLES["above_nearer"]
    assert allowed(f)[1] == {7}
    for phase in (0, 1700, 3900):
        assert run_rtl(out, f, phase, tmp_path)[0] == 6
