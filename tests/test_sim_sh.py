"""flow/sim.sh, the one-bench runner of `make loop` and the other one-bench targets: the
bench's `# phase:` lines while it runs, then signoff's output, signoff's exit status kept.
signoff itself is stood in for by tests/cases/fake_signoff.sh."""
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAKE = ROOT / "tests" / "cases" / "fake_signoff.sh"
LOG = "build/signoff/athalf.sim.vco/spec/vco/tt/command.log"


def run(tmp_path, status=0, args=("signoff/athalf.toml", "vco", "tt"), **extra):
    env = dict(os.environ, SIGNOFF=str(FAKE), FAKE_STATUS=str(status), **extra)
    return subprocess.run([str(ROOT / "flow" / "sim.sh"), *args], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("status", [0, 3])
def test_phases_then_result_and_the_status(tmp_path, status):
    done = run(tmp_path, status)
    assert done.returncode == status
    assert done.stdout.split("\n") == ["# phase: part 1", "# phase: part 2", "# phase: part 3",
                                       "# phase: figures", "vco tt: figure_1=1 (fake result)", ""]


def test_an_old_log_is_not_shown(tmp_path):
    old = tmp_path / LOG
    old.parent.mkdir(parents=True)
    old.write_text("# phase: from an earlier run\n")
    done = run(tmp_path)
    assert done.returncode == 0
    assert "earlier" not in done.stdout and done.stdout.startswith("# phase: part 1\n")


def test_wrong_arguments_fail(tmp_path):
    assert run(tmp_path, args=("signoff/athalf.toml", "vco")).returncode == 2


def test_a_run_that_writes_no_log_ends_with_its_status(tmp_path):
    done = run(tmp_path, FAKE_NOLOG="1")
    assert (done.returncode, done.stdout) == (1, "Error: fake configuration\n")
