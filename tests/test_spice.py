import pytest

from roblen import spice


def test_joins_continuations_and_drops_comments():
    text = "* title\n.subckt a X Y\n+ Z w=1u\nC1 X Y 2f $ **FLOATING\nR1 X Y 5 ; note\n\n.ends\n"
    assert spice.logical_lines(text) == [".subckt a X Y Z w=1u", "C1 X Y 2f", "R1 X Y 5", ".ends"]


def test_keeps_a_dollar_inside_a_name():
    assert spice.logical_lines("C1 a$1 b 1f\n") == ["C1 a$1 b 1f"]


def test_refuses_a_leading_continuation():
    with pytest.raises(ValueError, match="continuation"):
        spice.logical_lines("+ w=1u\n.subckt a X\n")


def test_empty_text_gives_no_lines():
    assert spice.logical_lines("") == []
    assert spice.logical_lines("* only a comment\n") == []
