"""Tests of athalf.deps: which pins of requirements.txt are missing."""
import pytest

from athalf import deps


def test_pins_read_names_and_versions_and_skip_comments():
    text = "# a comment\nnumpy==2.4.6\n\nscipy == 1.17.1  # trailing\n"
    assert deps.pins(text) == [("numpy", "2.4.6"), ("scipy", "1.17.1")]


def test_a_line_that_is_not_a_pin_fails():
    with pytest.raises(ValueError):
        deps.pins("numpy>=2\n")


def test_missing_names_an_absent_package_and_a_wrong_version():
    installed = deps.metadata.version("pytest")
    gaps = deps.missing([("pytest", installed), ("pytest", installed + ".1"),
                         ("athalf-no-such-package", "1.0")])
    assert [(name, version) for name, version, _ in gaps] == [
        ("pytest", installed + ".1"), ("athalf-no-such-package", "1.0")]
    assert gaps[1][2] is None


def test_the_project_requirements_are_all_pins():
    names = [name for name, _ in deps.pins(deps.REQUIREMENTS.read_text())]
    assert {"numpy", "scipy", "control", "matplotlib", "pytest"} <= set(names)
