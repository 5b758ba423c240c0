import pytest

from athalf import readme


def test_fill_puts_each_table_between_its_own_markers():
    a0, a1 = readme.markers("athalf")
    d0, d1 = readme.markers("athalf_dcc")
    text = f"top\n{a0}\nold a\n{a1}\nmiddle\n{d0}\nold d\n{d1}\nend\n"
    text = readme.fill(text, "athalf", "| A |", "run A")
    text = readme.fill(text, "athalf_dcc", "| D |", "run D")
    assert "old a" not in text and "old d" not in text
    assert text.index("| A |") < text.index("middle") < text.index("| D |")
    assert "From `run A`." in text and "From `run D`." in text
    assert text.startswith("top\n") and text.endswith("end\n")


def test_fill_fails_without_the_markers():
    a0, _ = readme.markers("athalf")
    with pytest.raises(ValueError):
        readme.fill(f"{a0}\nno end marker\n", "athalf", "| A |", "run")
    with pytest.raises(ValueError):
        readme.fill("nothing here\n", "athalf_dcc", "| D |", "run")
