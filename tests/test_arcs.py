import pytest
import sympy

from irva import arcs
from irva.kit import KitError


def symbols(*names):
    return {name: sympy.Symbol(name) for name in names}


# KIT CELLS

def test_nand3_states(settings):
    found = arcs.read_arcs(settings, "NAND3xp33_ASAP7_75t_R", "tt")
    assert found.inputs == ["A", "B", "C"] and found.output == "Y"
    assert [group.related_pin for group in found.groups] == ["A", "B", "C"]
    for group in found.groups:
        state, = group.states
        others = tuple((pin, 1) for pin in found.inputs if pin != group.related_pin)
        assert (state.pin, state.side, state.output_on_rise) == (group.related_pin, others, "fall")
        assert group.timing_sense == "negative_unate"
    assert len(found.states) == 3


def test_inverter_state(settings):
    found = arcs.read_arcs(settings, "INVx1_ASAP7_75t_R", "tt")
    state, = found.states
    assert (state.pin, state.side, state.output_on_rise) == ("A", (), "fall")


# MADE-UP FUNCTIONS

def test_and_gate_states():
    pins = symbols("A", "B")
    states = arcs.side_states(pins["A"] & pins["B"], pins, ["A", "B"], "A", None, "positive_unate", "ANDx")
    assert [(state.side, state.output_on_rise) for state in states] == [((("B", 1),), "rise")]


def test_pin_never_sensitised():
    pins = symbols("A", "B")
    with pytest.raises(KitError, match="no side state sensitises B"):
        arcs.side_states(pins["A"], pins, ["A", "B"], "B", None, "positive_unate", "BUFx")


def test_negative_unate_output_rises():
    pins = symbols("A", "B")
    with pytest.raises(KitError, match="A is negative_unate but the output rises"):
        arcs.side_states(pins["A"] & pins["B"], pins, ["A", "B"], "A", None, "negative_unate", "ANDx")


def test_positive_unate_output_falls():
    pins = symbols("A", "B")
    with pytest.raises(KitError, match="A is positive_unate but the output falls"):
        arcs.side_states(~(pins["A"] | pins["B"]), pins, ["A", "B"], "A", None, "positive_unate", "NORx")
