import pytest

from irva.ranking import Row, order, top_pair


def row(name, spread):
    """A transistor whose fall delay moves by spread between its minus and plus decks."""
    return Row(name, 0.01, {"delay_fall": 30.0, "delay_rise": 40.0}, {"delay_fall": 30.0 + spread, "delay_rise": 40.0})


def test_larger_score_first():
    rows = [row("MM0", 2.0), row("MM1", 9.0), row("MM2", 5.0)]
    assert top_pair(rows, "fall", "delay") == ("MM1", "MM2")


def test_pick_follows_the_score():
    rows = [row("MM0", 9.0), row("MM1", 2.0), row("MM2", 5.0)]
    assert top_pair(rows, "fall", "delay") == ("MM0", "MM2")


def test_sign_does_not_matter():
    rows = [row("MM0", -9.0), row("MM1", 5.0)]
    assert top_pair(rows, "fall", "delay") == ("MM0", "MM1")
    assert top_pair(list(reversed(rows)), "fall", "delay") == ("MM0", "MM1")


def test_ties_go_by_natural_name():
    rows = [row("MM10", 4.0), row("MM2", 4.0), row("MM1", 1.0)]
    assert top_pair(rows, "fall", "delay") == ("MM2", "MM10")
    assert [r.transistor for r in order(rows, "rise", "delay")] == ["MM1", "MM2", "MM10"]


def test_needs_two_transistors():
    with pytest.raises(ValueError, match="two transistors"):
        top_pair([row("MM0", 1.0)], "fall", "delay")
    with pytest.raises(ValueError):
        top_pair([], "fall", "delay")


def test_delay_and_transition_rank_apart():
    """The output stage can set the slew while the first stage sets the delay."""
    def shifted(name, delay, transition):
        minus = {"delay_rise": 40.0, "transition_rise": 20.0}
        plus = {"delay_rise": 40.0 + delay, "transition_rise": 20.0 + transition}
        return Row(name, 0.01, minus, plus)

    rows = [shifted("MM0", 9.0, 0.5), shifted("MM1", 1.0, 6.0), shifted("MM2", 4.0, 0.2), shifted("MM3", 0.3, 3.0)]
    assert top_pair(rows, "rise", "delay") == ("MM0", "MM2")
    assert top_pair(rows, "rise", "transition") == ("MM1", "MM3")
