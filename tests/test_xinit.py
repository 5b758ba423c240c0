"""Tests of the random-initial runs (athalf/xinit.py): the comparison on lines with known
answers, failures of the tool and the build, the product through Verilator over three seeds,
and the planted slips (tests/faults/logic_state_no_reset.patch, logic_lock_loose.patch)."""
import shutil

import pytest

from athalf import resetbench as rb
from athalf import xinit
from test_resetbench import patched_copy


def good(phase):
    return [(t0 + a, a, want.bits(a)) for t0, _, want in rb.schedule(phase) for a in range(4)]


def results(seeds=xinit.SEEDS, change=None):
    out = {}
    for seed in seeds:
        for phase in rb.PHASES:
            lines = good(phase)
            if change and change[0] == (phase, seed):
                k, bits = change[1]
                lines[k] = (lines[k][0], lines[k][1], bits)
            out[(phase, seed)] = rb.PhaseResult(lines)
    return out


def test_equal_and_expected_runs_pass():
    fig, errors = xinit.compare(results())
    assert errors == []
    assert fig == {"xinit_seeds": 3, "xinit_runs": 9, "xinit_checks": 3 * 156,
                   "xinit_wrong_values": 0, "xinit_differing": 0}


@pytest.mark.parametrize("seed", [1, 3])
def test_a_seed_that_differs_is_caught_first_or_last(seed):
    # the 10 us check of toggle (LOCKED), address 0, with lock low: wrong, and unlike the others
    k = 4 * 8
    bits = good("toggle")[k][2]
    other = bits[:10] + "0" + bits[11:]
    fig, errors = xinit.compare(results(change=(("toggle", seed), (k, other))))
    assert fig["xinit_wrong_values"] == 1
    # against the first seed: one line for a later seed, two when the first one differs
    assert fig["xinit_differing"] == (1 if seed != 1 else 2)
    assert any(f"seed {seed}" in e and "lock" in e for e in errors)


def test_missing_run_or_one_seed_fails():
    r = results()
    del r[("nopok", 2)]
    with pytest.raises(xinit.XinitError):
        xinit.compare(r)
    with pytest.raises(xinit.XinitError):
        xinit.compare(results(seeds=(1,)), seeds=(1,))
    short = results()
    short[("idle", 3)] = rb.PhaseResult(good("idle")[:-4])
    with pytest.raises(xinit.XinitError):
        xinit.compare(short)


def test_no_verilator_is_an_error(tmp_path, monkeypatch):
    real = shutil.which
    monkeypatch.setattr(xinit.shutil, "which", lambda name: None if name == "verilator" else real(name))
    fig, errors = xinit.check(tmp_path)
    assert fig == {} and errors and "verilator" in errors[0]


def test_a_design_that_does_not_build_is_an_error(tmp_path, capsys):
    broken = tmp_path / "broken.sv"
    broken.write_text("module athalf_ctrl(input logic clk); assign = ; endmodule\n")
    assert xinit.report(tmp_path / "run", [broken]) == 1
    assert any(line.startswith("Error: logic: random initial values: verilator failed")
               for line in capsys.readouterr().out.splitlines())


def test_report_prints_an_error_line_per_mismatch(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(xinit, "check", lambda folder, design=None, seeds=xinit.SEEDS:
                        ({"xinit_seeds": 3, "xinit_differing": 2}, ["a", "b"]))
    assert xinit.report(tmp_path) == 2
    out = capsys.readouterr().out.splitlines()
    assert "xinit_differing = 2" in out
    assert [line for line in out if line.startswith("Error")] == [
        "Error: logic: random initial values: a", "Error: logic: random initial values: b"]


def test_the_product_is_the_same_from_every_seed(tmp_path, capsys):
    fig, errors = xinit.check(tmp_path)
    assert errors == []
    assert fig["xinit_runs"] == 9 and fig["xinit_checks"] == 3 * 156
    assert fig["xinit_wrong_values"] == 0 and fig["xinit_differing"] == 0
    with capsys.disabled():
        print(f"\nxinit on the product: build {fig['xinit_build_s']:.1f} s, runs {fig['xinit_run_s']:.1f} s, "
              f"cpu {fig['xinit_cpu_s']:.1f} s")


@pytest.mark.parametrize("slip", ["state_no_reset", "lock_loose"])
def test_planted_slip_is_caught_by_the_random_initial_runs(tmp_path, slip, capsys):
    design = patched_copy(tmp_path, f"logic_{slip}")
    fig, errors = xinit.check(tmp_path / "run", [design])
    caught = bool(errors) and fig.get("xinit_runs") == 9
    with capsys.disabled():
        print(f"\nslip_{slip}_caught_xinit = {int(caught)} ({fig.get('xinit_wrong_values')} wrong values, "
              f"{fig.get('xinit_differing')} lines differing between seeds)")
    assert caught
    if slip == "state_no_reset":
        # the state's random start shows as runs that differ between seeds
        assert fig["xinit_differing"] > 0
