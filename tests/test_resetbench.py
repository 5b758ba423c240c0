"""Tests of the reset bench (athalf/resetbench.py): its parser, X/Z counter and expected values,
on lines with known answers, on a planted design (tests/cases/reset_x_ctrl.sv) and on the logic
with planted slips (tests/faults/*.patch) run in Icarus; its flop watch against the logic's
flops."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from athalf import resetbench as rb
from athalf.corners import ROOT

KNOWN = "0" * 20


def line(phase, time, addr, bits):
    return f"CHECK {phase} {time} {addr} {bits}"


def test_parse_and_count_known_answer():
    bits = list(KNOWN)
    bits[0] = "x"            # bias_en
    bits[9] = "z"            # dcc_en
    bits[19] = "X"           # reg_rdata[0], upper case from some simulators
    log = "\n".join([line("idle", 195.0, 0, KNOWN), line("idle", 196.0, 1, "".join(bits)),
                     line("idle", 197.0, 2, KNOWN), "DONE idle"])
    checks = rb.parse(log, "idle")
    assert [c[:2] for c in checks] == [(195.0, 0), (196.0, 1), (197.0, 2)]
    assert rb.unknown_bits(checks) == ["bias_en", "dcc_en", "reg_rdata[0]"]


def test_a_bit_unknown_at_two_checks_counts_once_and_order_does_not_matter():
    one = "1" + "x" + "0" * 18                   # hold unknown
    two = "0" * 5 + "z" + "0" * 14               # band[0] unknown
    for order in ((one, two, one), (two, one, one)):
        log = "\n".join([line("toggle", 10 * k, k % 4, b) for k, b in enumerate(order)]
                        + ["DONE toggle"])
        assert rb.unknown_bits(rb.parse(log, "toggle")) == ["hold", "band[0]"]


def test_figures_sum_the_phases():
    idle = [(1.0, 0, "x" * 3 + "0" * 17)]
    toggle = [(1.0, 0, "0" * 19 + "z")]
    nopok = [(1.0, 0, "0" * 20)]
    fig = rb.figures({"idle": idle, "toggle": toggle, "nopok": nopok})
    assert (fig["unknown_idle"], fig["unknown_toggle"], fig["unknown_nopok"], fig["unknown_outputs"]) \
        == (3, 1, 0, 4)
    with pytest.raises(rb.ResetError):
        rb.figures({"idle": idle, "toggle": toggle})


@pytest.mark.parametrize("log", [
    "",                                                        # no result at all
    "DONE idle",                                               # no check line
    line("idle", 1.0, 0, KNOWN),                               # no DONE line
    line("idle", 1.0, 0, KNOWN[:19]) + "\nDONE idle",          # 19 bits
    line("idle", 1.0, 0, KNOWN[:19] + "2") + "\nDONE idle",    # not 0/1/x/z
    line("toggle", 1.0, 0, KNOWN) + "\nDONE idle",             # another phase's line
    "CHECK idle one 0 " + KNOWN + "\nDONE idle",               # garbled time
])
def test_garbled_or_missing_output_fails(log):
    with pytest.raises(rb.ResetError):
        rb.parse(log, "idle")


def test_planted_unknowns_are_counted(tmp_path):
    results = rb.run(tmp_path, [ROOT / "tests" / "cases" / "reset_x_ctrl.sv"])
    assert rb.unknown_bits(results["idle"]) == ["dcc_en", "lock", "reg_rdata[3]"]
    assert rb.unknown_bits(results["toggle"]) == ["lock", "reg_rdata[3]"]
    assert rb.unknown_bits(results["nopok"]) == ["lock", "reg_rdata[3]"]
    assert rb.figures(results)["unknown_outputs"] == 7
    # a design of its own runs without the RTL's flop watch: no state to judge
    assert results["idle"].watched is None and results["idle"].states is None
    with pytest.raises(rb.ResetError):
        rb.judge(results)


def test_product_has_no_unknown_output_and_no_wrong_value(tmp_path):
    results = rb.run(tmp_path)
    fig = rb.figures(results)
    assert fig["unknown_outputs"] == 0 and fig["checks"] == 4 * (12 + 12 + 15) == 156
    wrong, flops, watched = rb.judge(results)
    assert wrong == [] and flops == [] and watched == len(watch_list())
    assert rb.judge_resets(results) == []
    assert results.flops == sorted(rb.RESET_VALUES)


def test_main_prints_the_figures(tmp_path, capsys):
    # the product: the RTL and its synthesised netlist (the flow's synthesis) both as the header
    # says, every flop at its reset value at each of the four snapshots of the three phases
    assert rb.main(tmp_path) == 0
    out = capsys.readouterr().out
    assert "Error" not in out
    for line in ("unknown_outputs = 0", "unknown_outputs_rtl = 0", "unknown_outputs_netlist = 0",
                 "checks = 156", "netlist_checks = 156", "wrong_values = 0", "unknown_values = 0",
                 "netlist_wrong_values = 0", "netlist_unknown_values = 0", "unknown_flops = 0",
                 f"reset_flops = {len(rb.RESET_VALUES)}",
                 f"reset_values_checked = {12 * len(rb.RESET_VALUES)}", "wrong_reset_values = 0",
                 "unknown_reset_values = 0"):
        assert line in out.splitlines()
    assert (tmp_path / "synth" / "synth.log").is_file()


@pytest.fixture
def rtl_as_netlist(monkeypatch):
    """The reset bench with the design itself in place of its synthesised netlist (no synthesis:
    for tests of the RTL's messages, where the flow's seconds buy nothing)."""
    monkeypatch.setattr(rb, "synthesise", lambda folder, design=None: Path((design or rb.DESIGN)[0]))


def test_main_on_the_reset_count_fault(tmp_path, monkeypatch, capsys):
    # COUNT unknown from the start: 24 unknown outputs on the RTL and 24 on its synthesised
    # netlist, each unknown value printed with its time on a comment line; COUNT keeps -128
    # (0x80) through the second reset in idle: two wrong values in a phase whose outputs were
    # unknown, on comment lines, and last's reset value beside them too (the row fails by its
    # figure, which signoff's faults check needs; no Error line)
    design = patched_copy(tmp_path, "logic_reset_count")
    monkeypatch.setattr(rb, "DESIGN", [design])
    assert rb.main(tmp_path / "run") == 0
    out = capsys.readouterr().out.splitlines()
    assert not [line for line in out if line.startswith("Error")]
    wrong = ["phase idle at 12507.0 ns: COUNT[7] (second reset, state BIAS) reads 1, expected 0 "
             "(wrong beside the unknown outputs)",
             "phase idle at 12707.0 ns: COUNT[7] (0.1 us after the second release, state BIAS) "
             "reads 1, expected 0 (wrong beside the unknown outputs)"]
    assert [line for line in out if "wrong beside" in line] == \
        [f"# {w}" for w in wrong] + [f"# netlist, {w}" for w in wrong]
    # the synthesised netlist of the faulty logic shows the same: its 24 unknown outputs count
    assert "unknown_outputs_rtl = 24" in out and "unknown_outputs_netlist = 24" in out
    assert "unknown_outputs = 48" in out and "wrong_values = 2" in out
    # last's reset value: x in the first reset of every phase, -128 in idle's second
    assert "wrong_reset_values = 2" in out and "unknown_reset_values = 6" in out
    assert "# phase idle at 12453.0 ns: flop last (second reset) reads 10000000, expected 00000000 " \
        "(beside the unknown outputs)" in out
    assert "# phase idle at 199.0 ns: COUNT[7] (reset, state BIAS) reads x, expected 0 (unknown_outputs)" in out
    assert any(line.startswith("# phase idle: flop athalf_ctrl_reset_tb.dut.last unknown") for line in out)


def test_main_on_a_wrong_value_is_void(tmp_path, monkeypatch, capsys, rtl_as_netlist):
    design = patched_copy(tmp_path, "logic_lock_loose")
    monkeypatch.setattr(rb, "DESIGN", [design])
    assert rb.main(tmp_path / "run") == 0
    out = capsys.readouterr().out.splitlines()
    assert "Error: reset: phase nopok at 10300.0 ns: lock (10 us, state TRACK) reads 1, expected 0" in out
    assert "unknown_outputs = 0" in out


def test_missing_icarus_is_an_error(tmp_path, monkeypatch, capsys):
    real = shutil.which
    monkeypatch.setattr(rb.shutil, "which", lambda name: None if name in ("iverilog", "vvp") else real(name))
    assert rb.main(tmp_path) == 1
    assert capsys.readouterr().out.startswith("Error")


def test_a_design_that_does_not_compile_is_an_error(tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module athalf_ctrl(input logic clk); assign = ; endmodule\n")
    with pytest.raises(rb.ResetError):
        rb.run(tmp_path / "run", [broken])


def patched_copy(folder, name):
    """rtl/athalf_ctrl.sv copied to FOLDER/rtl with tests/faults/NAME.patch applied: its path."""
    patch = ROOT / "tests" / "faults" / f"{name}.patch"
    assert "deliberate" in patch.read_text().split("\n", 1)[0].lower()
    assert shutil.which("patch"), "patch is not on PATH"
    (folder / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "athalf_ctrl.sv", folder / "rtl" / "athalf_ctrl.sv")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, done.stdout        # the hunks' context is the logic's
    return folder / "rtl" / "athalf_ctrl.sv"


def run_watched(folder, design):
    """The reset test on DESIGN (a copy of the RTL) with the flop watch."""
    return rb.run(folder, [design], watch=True)


def test_the_reset_count_fault_is_caught(tmp_path):
    # the planted fault of signoff/athalf.toml (tests/faults/logic_reset_count.patch) applied
    # to a copy of the logic: COUNT's eight bits unknown in the three runs, and wrong
    results = rb.run(tmp_path / "run", [patched_copy(tmp_path, "logic_reset_count")])
    names = [f"reg_rdata[{k}]" for k in range(7, -1, -1)]
    for phase in rb.PHASES:
        assert rb.unknown_bits(results[phase]) == names
    assert rb.figures(results)["unknown_outputs"] == 24
    wrong, _, _ = rb.judge(run_watched(tmp_path / "watched", tmp_path / "rtl" / "athalf_ctrl.sv"))
    assert any("COUNT" in w[2] and w[3] == "x" for w in wrong)


# ---------------------------------------------------------------- the planted slips

SLIPS = {"state_no_reset": "logic_state_no_reset", "lock_loose": "logic_lock_loose"}


@pytest.mark.parametrize("slip", sorted(SLIPS))
def test_planted_slip_is_caught_by_the_reset_test(tmp_path, slip, capsys):
    results = run_watched(tmp_path / "run", patched_copy(tmp_path, SLIPS[slip]))
    wrong, flops, _ = rb.judge(results)
    caught = bool(wrong or flops)
    with capsys.disabled():
        print(f"\nslip_{slip}_caught_reset = {int(caught)} ({len(wrong)} wrong values, "
              f"{len({f[2] for f in flops})} unknown flops)")
    assert caught


def test_the_loose_lock_slip_locks_with_pok_low(tmp_path):
    wrong, _, _ = rb.judge(run_watched(tmp_path / "run", patched_copy(tmp_path, SLIPS["lock_loose"])))
    # lock (and dcc_en) high at 10 and 12 us in the phase with pok low; idle and toggle as they
    # should be
    assert {w[0] for w in wrong} == {"nopok"}
    assert any(w[2].startswith("lock (10 us") and w[3:] == ("1", "0") for w in wrong)


def test_the_state_slip_is_seen(tmp_path):
    wrong, _, _ = rb.judge(run_watched(tmp_path / "run", patched_copy(tmp_path, SLIPS["state_no_reset"])))
    # the state left at FAIL before reset (Icarus's unknown state takes the case's default)
    # and after the second reset the state it had: wrong in every phase
    assert {w[0] for w in wrong} == set(rb.PHASES)
    assert any(w[2].startswith("state (reset") for w in wrong)


# ---------------------------------------------------------------- expected values

def test_expected_bits_known_answer():
    # LOCKED on band 15: bias_en 1, hold 0, band 1111, trim 100, dcc_en 1, lock 1, cal_fail 0;
    # STATUS = {1111, 0, 1, 0, 1} = 0xf5
    assert rb.LOCKED15.bits(2) == "10" + "1111" + "100" + "110" + "11110101"
    assert rb.LOCKED15.bits(1) == "10" + "1111" + "100" + "110" + "00000100"
    # FAIL on band 0 with COUNT -128: STATUS 0x0a
    f = rb.fail(0, rb.IDLE_COUNT)
    assert f.registers() == (0x00, 0x04, 0x0A, 0x80)
    assert rb.RESET.registers() == (0x00, 0x04, 0x88, 0x00)


def test_schedule_times():
    for phase in rb.PHASES:
        plan = rb.schedule(phase)
        assert [p[0] for p in plan[:3]] == [196.0, 296.0, 400.0]    # reset twice, 0.1 us after 299
        assert plan[-2][2] == rb.RESET and plan[-1][2] == rb.BIAS
    assert len(rb.schedule("nopok")) == 15 and rb.schedule("nopok")[-3][0] == 299 + 53000 + 1
    with pytest.raises(rb.ResetError):
        rb.schedule("other")


def good_lines(phase):
    plan = rb.schedule(phase)
    return [(t0 + a, a, want.bits(a)) for t0, _, want in plan for a in range(4)]


def test_wrong_values_known_answer_both_ways():
    checks = rb.PhaseResult(good_lines("toggle"), states=None)
    assert rb.wrong_values("toggle", checks) == []
    k = 4 * 8 + 0                                   # the 10 us check (LOCKED), address 0
    t, a, bits = checks[k]
    for pos, name, want in ((9, "dcc_en", "1"), (10, "lock", "1"), (6, "trim[2]", "1")):
        other = bits[:pos] + ("0" if want == "1" else "1") + bits[pos + 1:]
        bad = rb.PhaseResult(checks[:k] + [(t, a, other)] + checks[k + 1:])
        wrong = rb.wrong_values("toggle", bad)
        assert len(wrong) == 1 and wrong[0][1].startswith(name) and wrong[0][2:] == (other[pos], want)
    # a register's bit: COUNT at 10 us reads 1 where 0 is due, and the state
    t, a, bits = checks[k + 3]
    bad = rb.PhaseResult(checks[:k + 3] + [(t, a, bits[:-1] + "1")] + checks[k + 4:])
    assert [w[1].split()[0] for w in rb.wrong_values("toggle", bad)] == ["COUNT[0]"]
    states = [(t0 + 3, rb.STATES[w.state]) for t0, _, w in rb.schedule("toggle")]
    assert rb.wrong_values("toggle", rb.PhaseResult(checks, states=states)) == []
    states[8] = (states[8][0], rb.STATES["TRACK"])
    wrong = rb.wrong_values("toggle", rb.PhaseResult(checks, states=states))
    assert [(w[1].split()[0], w[2], w[3]) for w in wrong] == [("state", "TRACK", "LOCKED")]
    # an x where a value is due is a wrong value too
    bad = rb.PhaseResult(checks[:k] + [(checks[k][0], 0, "x" + checks[k][2][1:])] + checks[k + 1:])
    assert rb.wrong_values("toggle", bad)[0][2:] == ("x", "1")


def test_checks_off_the_schedule_fail():
    checks = good_lines("idle")
    with pytest.raises(rb.ResetError):
        rb.wrong_values("idle", rb.PhaseResult(checks[:-1]))          # a line short
    moved = [(t + (5.0 if k == 9 else 0.0), a, b) for k, (t, a, b) in enumerate(checks)]
    with pytest.raises(rb.ResetError):
        rb.wrong_values("idle", rb.PhaseResult(moved))                # a check at another time
    with pytest.raises(rb.ResetError):
        rb.wrong_values("idle", rb.PhaseResult(checks, states=[(199.0, 0)]))   # states short


@pytest.mark.parametrize("line", ["STATE idle 199.0", "STATE toggle 199.0 0", "XFLOP 1.0 dut.state",
                                  "WATCH many", "STATE idle one 0"])
def test_garbled_watch_lines_fail(line):
    log = "\n".join(["WATCH 3", line, "CHECK idle 1.0 0 " + KNOWN, "DONE idle"])
    with pytest.raises(rb.ResetError):
        rb.parse(log, "idle")


def test_watch_lines_parsed():
    log = "\n".join(["WATCH 3", "CHECK idle 1.0 0 " + KNOWN, "STATE idle 4.0 6",
                     "XFLOP 300.0 athalf_ctrl_reset_tb.dut.state xxx", "DONE idle"])
    res = rb.parse(log, "idle")
    assert res.watched == 3 and res.states == [(4.0, 6)]
    assert res.xflops == [(300.0, "athalf_ctrl_reset_tb.dut.state", "xxx")]
    with pytest.raises(rb.ResetError):    # watch lines without the WATCH line
        rb.parse("\n".join(["CHECK idle 1.0 0 " + KNOWN, "STATE idle 4.0 6", "DONE idle"]), "idle")


def test_an_unknown_flop_is_reported(tmp_path, monkeypatch, capsys, rtl_as_netlist):
    # a flop of the logic that never gets a value: the watch reports it at the release, main
    # prints an Error line for it (here ph_cnt's reset value left out and its count stuck: x)
    text = (ROOT / "rtl" / "athalf_ctrl.sv").read_text()
    old = "            ph_cnt <= 5'd0;\n            ph_run <= 1'b0;\n        end else begin"
    assert text.count(old) == 1
    design = tmp_path / "athalf_ctrl.sv"
    design.write_text(text.replace(old, "            ph_run <= 1'b0;\n        end else begin"))
    results = rb.run(tmp_path / "run", [design], watch=True)
    _, flops, _ = rb.judge(results)
    assert {f[2] for f in flops} == {"athalf_ctrl_reset_tb.dut.ph_cnt"}
    # no output is unknown there, so main prints it as an Error
    monkeypatch.setattr(rb, "DESIGN", [design])
    assert rb.main(tmp_path / "main") == 0
    out = capsys.readouterr().out.splitlines()
    assert any(line.startswith("Error: reset: phase idle: flop athalf_ctrl_reset_tb.dut.ph_cnt unknown")
               for line in out)
    assert "unknown_outputs = 0" in out
    # with fb200 idle it is never clocked, with pok high it counts on from x; only pok low clears it
    assert {f[0] for f in flops} == {"idle", "toggle"}


# ---------------------------------------------------------------- the flop watch's list

def watch_list():
    text = (ROOT / "rtl" / "tb" / "athalf_ctrl_flops.sv").read_text()
    return re.findall(r"`ATHALF_WATCH\(athalf_ctrl_reset_tb\.dut\.([\w.]+)\)", text)


def test_the_watch_covers_every_flop():
    text = (ROOT / "rtl" / "athalf_ctrl.sv").read_text()
    ctrl = rb.assigned_flops(text, "athalf_ctrl")
    count = rb.assigned_flops(text, "athalf_fbcount")
    want = sorted(ctrl) + [f"{u}.{n}" for u in ("u_fb50", "u_fb200") for n in sorted(count)]
    got = watch_list()
    assert sorted(got) == sorted(want)
    assert len(got) == len(set(got))
    n = re.search(r'\$display\("WATCH %0d", (\d+)\)', (ROOT / "rtl" / "tb" / "athalf_ctrl_flops.sv").read_text())
    assert int(n[1]) == len(got)


def test_flop_reader_known_answer():
    text = ("module athalf_ctrl;\n always_ff @(posedge c) if (!r) a <= 0; else begin\n"
            "  b <= 1;\n  if (x) c2 <= 2;\n  if (p <= q) e[1] <= 3;\n end\n assign f = (g || h <= 1);\n"
            "endmodule\nmodule other;\n d <= 1;\nendmodule\n")
    assert rb.assigned_flops(text, "athalf_ctrl") == {"a", "b", "c2", "e"}


# ---------------------------------------------------------------- reset values of the flops

def rflop_lines(phase, change=None):
    """The reset-value snapshot lines of PHASE as the flop watch prints them for the header's
    reset values; CHANGE: {(snapshot index, name): bits} replaces those values."""
    out = []
    for k, (t0, kind, _) in enumerate(rb.snapshots(phase)):
        for name, (width, value) in rb.RESET_VALUES.items():
            bits = (change or {}).get((k, name), format(value, f"0{width}b"))
            out.append((t0, kind, rb.WATCH_PREFIX + name, bits))
    return out


def snapshot_result(phase, lines):
    return rb.PhaseResult([], states=[], watched=len(rb.RESET_VALUES), rflops=lines)


FLOPS = sorted(rb.RESET_VALUES)


def test_snapshot_times():
    # 50 ns after rst_n falls (95 ns, and 100 ns before the second reset's check) and 0.5 ns
    # after each release (299 ns, and 100 ns before the check after the second release)
    assert rb.snapshots("idle") == [(145.0, "reset", "reset"), (299.5, "release", "release"),
                                    (12453.0, "reset", "second reset"),
                                    (12603.5, "release", "second release")]
    assert [s[0] for s in rb.snapshots("nopok")][2:] == [53453.0, 53603.5]


def test_right_reset_values_pass():
    for phase in rb.PHASES:
        assert rb.wrong_resets(phase, snapshot_result(phase, rflop_lines(phase)), FLOPS) == []


@pytest.mark.parametrize("name, bits", [
    ("losses", "01"), ("losses", "10"),         # reset 0, read 1 or 2 (the review's mutations)
    ("tries", "01"),
    ("hold_q", "0"),                            # reset 1, read 0: the other direction
    ("tmr", format(48, "08b")), ("tmr", format(50, "08b")),   # T_BIAS - 1 = 49, one off each way
    ("trim_q", "000"), ("u_fb200.g2", "0000000001"),
    ("state", "xxx"),                           # unknown where a value is due
])
def test_a_wrong_reset_value_is_found(name, bits):
    for k in range(4):
        lines = rflop_lines("toggle", {(k, name): bits})
        wrong = rb.wrong_resets("toggle", snapshot_result("toggle", lines), FLOPS)
        width, value = rb.RESET_VALUES[name]
        t0, _, label = rb.snapshots("toggle")[k]
        assert wrong == [(t0, f"flop {name} ({label})", bits, format(value, f"0{width}b"))]


def test_a_missing_flop_fails():
    lines = [line for line in rflop_lines("idle") if not (line[0] == 299.5 and line[2].endswith(".losses"))]
    with pytest.raises(rb.ResetError, match="no value"):
        rb.wrong_resets("idle", snapshot_result("idle", lines), FLOPS)
    # a flop that the RTL assigns and the table lacks, and a table entry the RTL lacks
    with pytest.raises(rb.ResetError, match="no reset value"):
        rb.check_flop_names(FLOPS + ["lost_ref"])
    with pytest.raises(rb.ResetError, match="does not assign"):
        rb.check_flop_names([f for f in FLOPS if f != "losses"])


@pytest.mark.parametrize("change", [
    lambda lines: lines + [lines[0]],                                         # printed twice
    lambda lines: [(t + 3.0, k, n, b) if i == 5 else (t, k, n, b)
                   for i, (t, k, n, b) in enumerate(lines)],                  # off the schedule
    lambda lines: [(t, "release" if i == 5 else k, n, b) for i, (t, k, n, b) in enumerate(lines)],
    lambda lines: [(t, k, n, b + "0" if n.endswith(".losses") else b) for t, k, n, b in lines],
    lambda lines: [(t, k, n.replace(rb.WATCH_PREFIX, "other.") if i == 3 else n, b)
                   for i, (t, k, n, b) in enumerate(lines)],
    lambda lines: lines + [(145.0, "reset", rb.WATCH_PREFIX + "lost_ref", "0")],   # not the RTL's
])
def test_garbled_snapshots_fail(change):
    with pytest.raises(rb.ResetError):
        rb.wrong_resets("idle", snapshot_result("idle", change(rflop_lines("idle"))), FLOPS)


@pytest.mark.parametrize("line", [
    "RFLOP idle 145.0 reset athalf_ctrl_reset_tb.dut.tries",            # no value
    "RFLOP idle 145.0 during athalf_ctrl_reset_tb.dut.tries 00",        # no such snapshot kind
    "RFLOP toggle 145.0 reset athalf_ctrl_reset_tb.dut.tries 00",       # another phase's
    "RFLOP idle 145.0 reset athalf_ctrl_reset_tb.dut.tries 0q",         # not 0/1/x/z
    "RFLOP idle at reset athalf_ctrl_reset_tb.dut.tries 00",            # garbled time
])
def test_garbled_reset_value_lines_fail(line):
    log = "\n".join(["WATCH 3", line, "CHECK idle 1.0 0 " + KNOWN, "DONE idle"])
    with pytest.raises(rb.ResetError):
        rb.parse(log, "idle")


def test_reset_value_lines_parsed():
    log = "\n".join(["WATCH 3", "CHECK idle 1.0 0 " + KNOWN,
                     "RFLOP idle 145.0 reset athalf_ctrl_reset_tb.dut.u_fb50.bin 0000X000", "DONE idle"])
    assert rb.parse(log, "idle").rflops == [(145.0, "reset", "athalf_ctrl_reset_tb.dut.u_fb50.bin",
                                             "0000x000")]
    with pytest.raises(rb.ResetError):    # without the WATCH line
        rb.parse(log.replace("WATCH 3\n", ""), "idle")


def test_rtl_flops_known_answer():
    text = ("module top;\n always_ff @(posedge c) a <= 1;\n sub #(.W(8)) u_one (.x(y));\n"
            " sub u_two(.x(z));\nendmodule\nmodule sub #(parameter int W = 2) (input x);\n"
            " always_ff @(posedge x) q <= 0;\nendmodule\n")
    assert rb.rtl_flops(text, "top") == ["a", "u_one.q", "u_two.q"]
    with pytest.raises(rb.ResetError):
        rb.rtl_flops(text, "athalf_ctrl")


def rtl_reset_values(text):
    """The values that the reset branches of TEXT (rtl/athalf_ctrl.sv) give each flop, by the
    flop watch's names: {name: value}. Reads `if (!RST) NAME <= VALUE;` and `if (!RST) begin
    ... end` after each always_ff with `negedge RST`; VALUE a sized literal, '0, a cast N'(...)
    of localparams, or a state name."""
    params = {n: int(v) for n, v in re.findall(r"localparam int (\w+)\s*=\s*(\d+);", text)}
    params.update({n: int(v) for n, v in re.findall(r"\b(S_\w+)\s*=\s*\d+'d(\d+)", text)})

    def value(expr):
        expr = re.sub(r"\d+'s?b([01_]+)", lambda m: str(int(m[1].replace("_", ""), 2)), expr)
        expr = re.sub(r"\d+'s?d(\d+)", r"\1", expr)
        expr = re.sub(r"\d+'\(", "(", expr).replace("'0", "0")
        expr = re.sub(r"\b[A-Za-z_]\w*\b", lambda m: str(params[m[0]]), expr)
        assert re.fullmatch(r"[\d\s()+\-*]+", expr), expr
        return eval(expr)       # digits and + - * ( ) only, as asserted

    def module_values(module):
        body = re.search(rf"^module {module}\b.*?^endmodule", text, re.S | re.M)[0]
        out = {}
        for rst, branch, single in re.findall(
                r"always_ff @\([^)]*negedge (\w+(?:\[\d+\])?)\)\s*if \(!\1\)\s*"
                r"(?:begin(.*?)\bend\b|([^;]*;))", body, re.S):
            for name, expr in re.findall(r"(\w+)\s*<=\s*([^;]+);", branch or single):
                assert name not in out, name
                out[name] = value(expr.strip())
        return out

    values = module_values("athalf_ctrl")
    for unit in ("u_fb50", "u_fb200"):
        values.update({f"{unit}.{n}": v for n, v in module_values("athalf_fbcount").items()})
    return values


def test_the_table_is_the_rtls_reset_values():
    # every flop that rtl/athalf_ctrl.sv assigns has its reset branch's value in the bench's
    # table (and no other), so a new flop, or a changed reset value, fails here until listed
    text = (ROOT / "rtl" / "athalf_ctrl.sv").read_text()
    flops = rb.rtl_flops(text)
    assert flops == sorted(rb.RESET_VALUES)
    rb.check_flop_names(flops)
    values = rtl_reset_values(text)
    assert sorted(values) == flops
    assert {n: v for n, (_, v) in rb.RESET_VALUES.items()} == values
    # the header's Sequence: reset holds BIAS's wait, band 8 with bit 3 to try, hold high
    assert values["tmr"] == 49 and values["band_q"] == 8 and values["bitn"] == 3
    assert values["hold_q"] == 1 and values["trim_q"] == 0b100 and values["losses"] == 0


def test_reset_value_reader_known_answer():
    text = ("module athalf_ctrl;\n localparam int T_X = 7;\n S_A = 3'd2,\n"
            " always_ff @(posedge clk or negedge rst_n)\n  if (!rst_n) q1 <= 2'b10;\n  else q1 <= 0;\n"
            " always_ff @(posedge clk or negedge r_n)\n  if (!r_n) begin\n   a <= 8'(T_X - 1);\n"
            "   s <= S_A;\n   z <= '0;\n   n <= 5'sd3;\n  end else begin\n   a <= 1;\n  end\n"
            " athalf_fbcount u_fb50 (); athalf_fbcount u_fb200 ();\nendmodule\n"
            "module athalf_fbcount;\n always_ff @(posedge f or negedge g[1])\n  if (!g[1]) k <= 3'b011;\n"
            "endmodule\n")
    assert rtl_reset_values(text) == {"q1": 2, "a": 6, "s": 2, "z": 0, "n": 3, "u_fb50.k": 3,
                                      "u_fb200.k": 3}


def test_a_new_flop_fails_until_listed(tmp_path, capsys):
    # a flop added to a copy of the logic (with its reset) and not in the bench's table: the run
    # fails with an Error, before any figure, naming it
    text = (ROOT / "rtl" / "athalf_ctrl.sv").read_text()
    old = "    // ---------------------------------------------------------------- outputs\n"
    assert text.count(old) == 1
    design = tmp_path / "athalf_ctrl.sv"
    design.write_text(text.replace(old, "    logic lost_ref;\n    always_ff @(posedge clk or negedge "
                                   "rst_i_n)\n        if (!rst_i_n) lost_ref <= 1'b0;\n        else "
                                   "lost_ref <= fb50;\n" + old))
    results = rb.run(tmp_path / "run", [design], watch=True)
    assert "lost_ref" in results.flops
    with pytest.raises(rb.ResetError, match="lost_ref"):
        rb.judge_resets(results)


def test_the_losses_fault_is_caught(tmp_path, monkeypatch, capsys):
    # tests/faults/logic_reset_losses.patch: losses reset to 2 (K_LOSSES - 1, so the first loss
    # of lock would end in FAIL). No output shows it; the reset values do, at every snapshot of
    # every phase, each an Error line (no output unknown): the run is void
    design = patched_copy(tmp_path, "logic_reset_losses")
    results = run_watched(tmp_path / "watched", design)
    wrong = rb.judge_resets(results)
    assert [(w[0], w[2], w[3], w[4]) for w in wrong] == [
        (phase, f"flop losses ({label})", "10", "00")
        for phase in rb.PHASES for _, _, label in rb.snapshots(phase)]
    assert rb.judge(results)[0] == []              # the outputs as the header says
    monkeypatch.setattr(rb, "DESIGN", [design])
    assert rb.main(tmp_path / "run") == 0
    out = capsys.readouterr().out.splitlines()
    errors = [line for line in out if line.startswith("Error")]
    assert len(errors) == 12 and "Error: reset: phase toggle at 145.0 ns: flop losses (reset) " \
        "reads 10, expected 00" in errors
    assert "wrong_reset_values = 12" in out and "unknown_outputs = 0" in out


# ---------------------------------------------------------------- the synthesised netlist

def test_netlist_unknowns_count_in_the_row(tmp_path, monkeypatch, capsys):
    # a netlist with lock, dcc_en and reg_rdata[3] unknown (tests/cases/reset_x_ctrl.sv in place
    # of the synthesised one): its 7 unknown outputs are the row's figure, the RTL's 0; its
    # wrong values stand beside them as comments
    monkeypatch.setattr(rb, "synthesise", lambda folder, design=None: ROOT / "tests" / "cases" / "reset_x_ctrl.sv")
    assert rb.main(tmp_path) == 0
    out = capsys.readouterr().out.splitlines()
    assert not [line for line in out if line.startswith("Error")]
    assert "unknown_outputs_rtl = 0" in out and "unknown_outputs_netlist = 7" in out
    assert "unknown_outputs = 7" in out and "netlist_unknown_idle = 3" in out
    assert "# netlist, phase idle: unknown after reset: dcc_en, lock, reg_rdata[3]" in out


def test_a_wrong_value_on_the_netlist_is_an_error(tmp_path, monkeypatch, capsys):
    # a netlist that locks with pok low (the loose-lock slip, tests/faults/logic_lock_loose.patch,
    # in place of the synthesised netlist), no output unknown: an Error line, the run void
    loose = patched_copy(tmp_path, "logic_lock_loose")
    monkeypatch.setattr(rb, "synthesise", lambda folder, design=None: loose)
    assert rb.main(tmp_path / "run") == 0
    out = capsys.readouterr().out.splitlines()
    errors = [line for line in out if line.startswith("Error")]
    assert errors and all(line.startswith("Error: reset: netlist, phase nopok") for line in errors)
    assert "Error: reset: netlist, phase nopok at 10300.0 ns: lock (10 us, state TRACK) reads 1, " \
        "expected 0" in errors
    assert "wrong_values = 0" in out and "unknown_outputs = 0" in out
    assert int(next(line for line in out if line.startswith("netlist_wrong_values")).split()[-1]) > 0


def test_no_flow_no_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(rb.ResetError, match="FLOW_HOME"):
        rb.synthesise(tmp_path)
    assert rb.main(tmp_path / "run") == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("Error: reset: FLOW_HOME")


def test_a_failed_synthesis_is_an_error(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module athalf_ctrl(input logic clk); assign = ; endmodule\n")
    with pytest.raises(rb.ResetError, match="synthesis failed"):
        rb.synthesise(tmp_path / "synth", [broken])

