"""Tests of the reset bench (athalf/resetbench.py): its parser and X/Z counter, on lines with
known answers and on a planted design (tests/cases/reset_x_ctrl.sv) run in Icarus."""
import shutil
import subprocess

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
    fig = rb.figures({"idle": idle, "toggle": toggle})
    assert (fig["unknown_idle"], fig["unknown_toggle"], fig["unknown_outputs"]) == (3, 1, 4)
    with pytest.raises(rb.ResetError):
        rb.figures({"idle": idle})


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
    assert rb.figures(results)["unknown_outputs"] == 5


def test_product_has_no_unknown_output(tmp_path):
    fig = rb.figures(rb.run(tmp_path))
    assert fig["unknown_outputs"] == 0 and fig["checks"] == 48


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


def test_the_reset_count_fault_is_caught(tmp_path):
    # the planted fault of signoff/athalf.toml (tests/faults/logic_reset_count.patch) applied
    # to a copy of the logic: COUNT's eight bits unknown in both runs
    patch = ROOT / "tests" / "faults" / "logic_reset_count.patch"
    assert "deliberate" in patch.read_text().split("\n", 1)[0].lower()
    assert shutil.which("patch"), "patch is not on PATH"
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "athalf_ctrl.sv", tmp_path / "rtl" / "athalf_ctrl.sv")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    results = rb.run(tmp_path / "run", [tmp_path / "rtl" / "athalf_ctrl.sv"])
    names = [f"reg_rdata[{k}]" for k in range(7, -1, -1)]
    assert rb.unknown_bits(results["idle"]) == names and rb.unknown_bits(results["toggle"]) == names
    assert rb.figures(results)["unknown_outputs"] == 16
