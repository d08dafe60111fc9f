import itertools
from dataclasses import dataclass, field

import sympy
from liberty.parser import parse_liberty
from liberty.types import parse_boolean_function

from . import kit
from .kit import KitError

SENSES = ("positive_unate", "negative_unate", "non_unate")


@dataclass(frozen=True)
class State:
    """One side state of one input: the other inputs held at fixed levels."""
    pin: str
    side: tuple
    output_on_rise: str

    @property
    def name(self):
        levels = ",".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.pin}|{levels}"


@dataclass
class Group:
    output: str
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    states: list = field(default_factory=list)

    @property
    def name(self):
        return f"{self.related_pin}->{self.output}" + (f" when {self.when}" if self.when else "")


@dataclass
class CellArcs:
    name: str
    inputs: list
    output: str
    function: str
    groups: list
    kit_cell: object
    kit_file: str

    @property
    def states(self):
        seen = {}
        for group in self.groups:
            for state in group.states:
                seen.setdefault(state.name, state)
        return list(seen.values())


def _text(value):
    return None if value is None else str(value).strip().strip('"')


def _evaluate(expression, symbols, levels):
    return bool(expression.subs({symbols[pin]: bool(level) for pin, level in levels.items()}))


def read_arcs(config, full_name, corner):
    path, text = kit.kit_cell_text(config, full_name, corner)
    try:
        library = parse_liberty("library (kit) {\n" + text + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: cannot read cell {full_name} ({error})") from error
    cell = library.get_groups("cell")[0]
    pins = cell.get_groups("pin")
    inputs = [pin.args[0].strip('"') for pin in pins if _text(pin["direction"]) == "input"]
    outputs = [pin for pin in pins if _text(pin["direction"]) == "output"]
    if len(outputs) != 1:
        raise KitError(f"{full_name}: Irva handles cells with one output, found {len(outputs)}")
    output_pin = outputs[0]
    output = output_pin.args[0].strip('"')
    function = _text(output_pin["function"])
    if not function:
        raise KitError(f"{full_name}: output {output} has no function")
    symbols = {pin: sympy.Symbol(pin) for pin in inputs}
    expression = parse_boolean_function(function)
    unknown = {str(symbol) for symbol in expression.free_symbols} - set(inputs)
    if unknown:
        raise KitError(f"{full_name}: function names unknown pins {sorted(unknown)}")

    groups = []
    for timing in output_pin.get_groups("timing"):
        related = _text(timing["related_pin"])
        sense = _text(timing["timing_sense"])
        when = _text(timing.get("when"))
        timing_type = _text(timing.get("timing_type")) or "combinational"
        if related not in inputs:
            raise KitError(f"{full_name}: timing group with unknown related_pin {related}")
        if sense not in SENSES:
            raise KitError(f"{full_name}: timing group {related} has timing_sense {sense}")
        group = Group(output, related, sense, timing_type, when)
        group.states = side_states(expression, symbols, inputs, related, when, sense, full_name)
        groups.append(group)
    if not groups:
        raise KitError(f"{full_name}: no timing groups in the kit Liberty")
    return CellArcs(full_name, inputs, output, function, groups, cell, path)


def side_states(expression, symbols, inputs, pin, when, sense, full_name):
    others = [name for name in inputs if name != pin]
    condition = parse_boolean_function(when) if when else None
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = _evaluate(expression, symbols, {**side, pin: 0})
        high = _evaluate(expression, symbols, {**side, pin: 1})
        if low == high:
            continue
        if condition is not None and not _when_holds(condition, side, low, high):
            continue
        output_on_rise = "rise" if high else "fall"
        if sense == "positive_unate" and output_on_rise != "rise":
            raise KitError(f"{full_name}: {pin} is positive_unate but the output falls in state {side}")
        if sense == "negative_unate" and output_on_rise != "fall":
            raise KitError(f"{full_name}: {pin} is negative_unate but the output rises in state {side}")
        states.append(State(pin, tuple(sorted(side.items())), output_on_rise))
    if not states:
        raise KitError(f"{full_name}: no side state sensitises {pin}" + (f" when {when}" if when else ""))
    return states


def _when_holds(condition, side, low, high):
    """A when condition names side inputs only; an output name in it is read as its value."""
    names = {str(symbol) for symbol in condition.free_symbols}
    values = {sympy.Symbol(name): bool(level) for name, level in side.items() if name in names}
    result = condition.subs(values)
    if result in (sympy.true, sympy.false):
        return bool(result)
    raise KitError(f"when condition {condition} names pins other than side inputs")
