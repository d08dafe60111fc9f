import re
from contextlib import contextmanager
from pathlib import Path

import sympy
from liberty.parser import parse_liberty
from liberty.types import parse_boolean_function

from . import arcs, checkpoint, config as configuration, intervals, kit, paths, refined
from .config import ConfigError
from .kit import KitError
from .montecarlo import MEASURES
from .paths import PathError

ANY = "*"  # a table whose own key names are free (cells, ports, path cases)
PER_FLAVOUR = ("sigma0_mV", "flavour_vt")  # only the configured flavours must be present
MONTECARLO_SAMPLES = (50, 200)  # fewest and most draws of a Monte Carlo run

# KNOWN KEYS
KEYS = {
    "kit": str, "netlist": str, "cdl": str, "osdi": str, "liberty": str, "refined": str,
    "cells": list[str], "flavours": list[str], "seed": int,
    "sigma0_mV": {"R": float, "L": float, "SL": float},
    "flavour_vt": {"R": str, "L": str, "SL": str},
    "corners": [{"name": str, "process": str, "model": str, "vdd": float, "temperature": float}],
    "grid": {"slews_ps": list[float], "sigma_corner": str, "lmin_nm": float, "loads_fF": {ANY: list[float]}},
    "check_point": {"slew_index": int, "load_index": int},
    "ngspice": {"ignored_model_parameters": list[str]},
    "window": {"first_hold_ps": float, "window_margin": float, "window_doublings": int, "step_halvings": int,
               "settle_pct": float, "delay_before_ps": float, "max_step_ps": float, "steps_per_transition": float},
    "capacitance": {"whole_swing_ratio": float},
    "nldm": {"limit_pct": float, "limit_ps": float, "refine_rounds": int},
    "variation": {"rank_sigma": float, "grid_points": int, "span_sigma": float, "integral_span_sigma": float,
                  "cdf_points": int, "tail_probability": float, "failure_sigmas": float},
    "sigma_midpoints": {"limit_pct": float, "limit_ps": float, "refine_rounds": int},
    "montecarlo": {"montecarlo_samples": int, "bootstrap_resamples": int, "confidence": float,
                   "t_max_sigmas": float},
    "unseen": {"offgrid_sigmas": list, "limit_pct": float, "limit_ps": float},
    "pvt": {"temperatures": list[float], "supplies": list[float]},
    "reports": {"pair_share_floor_pct": float, "failure_probabilities": list[float]},
    "paths": {"slew_ps": float, "path_count": int, "limit_pct": float, "first_hold_ps": float,
              "cases": {ANY: {"netlist": str, "top": str, "input": str, "loads_ff": {ANY: float},
                              "constants": {ANY: float}}},
              "mapped": {"netlist": str, "load_ff": float, "paths_per_launch": int, "listed_paths": int,
                         "vector_limit": int}},
}

CI_KEYS = {"fresh": list[str], "states": [{"cell": str, "state": str}]}


# KEY LINES

PART = r'"(?:[^"\\]|\\.)*"|\'[^\']*\'|[A-Za-z0-9_-]+'
KEY = rf"(?:{PART})(?:\s*\.\s*(?:{PART}))*"


def _bare(text):
    """Text without its strings and its comment, so that brackets and '#' inside strings do not count."""
    return re.sub(r'"(?:[^"\\]|\\.)*"|\'[^\']*\'', '""', text).split("#", 1)[0]


def _key_name(text):
    return ".".join(part.strip("\"'") for part in re.findall(PART, text))


def key_lines(text):
    """Line number of every table header and every assignment, by the dotted key that it sets."""
    lines, table, depth, arrays = {}, "", 0, {}
    for number, line in enumerate(text.splitlines(), start=1):
        if depth:
            bare = _bare(line)
            depth += bare.count("[") - bare.count("]")
            continue
        header = re.match(rf"^\s*(\[\[?)\s*({KEY})\s*\]\]?\s*(#.*)?$", line)
        if header:
            table = _key_name(header.group(2))
            if header.group(1) == "[[":
                lines.setdefault(table, number)
                arrays[table] = arrays.get(table, -1) + 1
                table = f"{table}[{arrays[table]}]"
            lines.setdefault(table, number)
            continue
        assignment = re.match(rf"^\s*({KEY})\s*=(.*)$", line)
        if assignment:
            key = _key_name(assignment.group(1))
            lines.setdefault(f"{table}.{key}" if table else key, number)
            value = _bare(assignment.group(2))
            depth = max(value.count("[") - value.count("]"), 0)
    return lines


def line_of(source, key):
    """The line that sets a key, or else the line of the nearest table around it."""
    path = Path(source)
    lines = key_lines(path.read_text()) if path.is_file() else {}
    while key:
        if key in lines:
            return lines[key]
        key = re.sub(r"(\[\d+\]|\.[^.\[\]]+)$", "", key) if re.search(r"[.\]]", key) else ""
    return None


def where(source, key):
    line = line_of(source, key)
    return f"{source}:{line}" if line else str(source)


@contextmanager
def _at(config, key=None):
    """Give an error of the block the line of its key: the one given, else the first one that it quotes."""
    try:
        yield
    except (ConfigError, PathError, ValueError) as error:
        message = str(error).removeprefix(f"{config.source}: ")
        quoted = re.search(r"'([A-Za-z0-9_.\[\]]+)'", message)
        raise ConfigError(f"{where(config.source, key or (quoted and quoted.group(1)))}: {message}") from None


def _refuse(config, key, message):
    raise ConfigError(f"{where(config.source, key)}: {message}")


def _read(config, key, kind):
    with _at(config, key):
        return config.value(key, kind)


# UNKNOWN KEYS

def unknown_keys(data, known, trail=""):
    """Every dotted key of data that the declared set does not hold, in the file's order."""
    found = []
    for name, value in data.items():
        key = f"{trail}.{name}" if trail else name
        inner = known.get(ANY, known.get(name))
        if inner is None:
            found.append(key)
        elif isinstance(inner, dict) and isinstance(value, dict):
            found += unknown_keys(value, inner, key)
        elif isinstance(inner, list) and isinstance(value, list):
            for index, item in enumerate(value):
                if isinstance(item, dict):
                    found += unknown_keys(item, inner[0], f"{key}[{index}]")
    return found


def refuse_unknown(config, known):
    unknown = unknown_keys(config.data, known)
    if unknown:
        _refuse(config, unknown[0], f"unknown key '{unknown[0]}'")


# RUN CONFIGURATION

def _typed(config, known, trail=""):
    """Read every declared key with its kind, so that a missing or garbled value stops the command here."""
    for name, kind in known.items():
        key = f"{trail}.{name}" if trail else name
        if name == ANY or key in PER_FLAVOUR or isinstance(kind, list):
            continue
        if isinstance(kind, dict):
            if ANY not in kind:
                _typed(config, kind, key)
        else:
            _read(config, key, kind)


def _corners(config):
    names = []
    for index, corner in enumerate(_read(config, "corners", list)):
        key = f"corners[{index}]"
        if not isinstance(corner, dict):
            _refuse(config, key, f"'{key}' is not a table")
        for name, kind in KEYS["corners"][0].items():
            if name not in corner:
                _refuse(config, key, f"missing key '{key}.{name}'")
            with _at(config, f"{key}.{name}"):
                configuration._checked(f"{key}.{name}", corner[name], kind, config.source)
        if corner["name"] in names:
            _refuse(config, f"{key}.name", f"'{key}.name' repeats the corner name '{corner['name']}'")
        names.append(corner["name"])
    return names


def _increasing(config, key, values):
    for index in range(1, len(values)):
        if values[index] <= values[index - 1]:
            _refuse(config, key, f"'{key}' must increase strictly, but {values[index]:g} follows "
                                 f"{values[index - 1]:g}")


def _index(config, key, axis_key, axis):
    value = _read(config, key, int)
    if not 0 <= value < len(axis):
        _refuse(config, key, f"'{key}' = {value} is outside '{axis_key}', which holds {len(axis)} points "
                             f"(indices 0 to {len(axis) - 1})")


def validate(config):
    """Refuse an unknown key, a missing or garbled value, and a setting that would stop a run only after its
    decks."""
    refuse_unknown(config, KEYS)
    _typed(config, KEYS)

    # targets
    corners = _corners(config)
    sigma_corner = _read(config, "grid.sigma_corner", str)
    if sigma_corner not in corners:
        _refuse(config, "grid.sigma_corner", f"'grid.sigma_corner' = '{sigma_corner}' names no corner of 'corners' "
                                             f"({', '.join(corners)})")
    for flavour in _read(config, "flavours", list[str]):
        _read(config, f"sigma0_mV.{flavour}", float)
        _read(config, f"flavour_vt.{flavour}", str)

    # grid and check point
    # A cell may be listed before its loads are written, and loads may stay for a cell taken out of the list,
    # so the loads present are checked here and a command asks for those of its own cells (require_loads).
    slews = _read(config, "grid.slews_ps", list[float])
    _increasing(config, "grid.slews_ps", slews)
    _index(config, "check_point.slew_index", "grid.slews_ps", slews)
    for cell in _read(config, "grid.loads_fF", dict):
        key = f"grid.loads_fF.{cell}"
        loads = _read(config, key, list[float])
        _increasing(config, key, loads)
        _index(config, "check_point.load_index", key, loads)

    # Monte Carlo
    samples = _read(config, "montecarlo.montecarlo_samples", int)
    low, high = MONTECARLO_SAMPLES
    if not low <= samples <= high:
        _refuse(config, "montecarlo.montecarlo_samples",
                f"'montecarlo.montecarlo_samples' = {samples} is outside {low} to {high}")

    # unseen points against the sampled grid
    points = _read(config, "variation.grid_points", int)
    span = _read(config, "variation.span_sigma", float)
    if points < 2:
        _refuse(config, "variation.grid_points", f"'variation.grid_points' = {points} must be at least 2")
    if span <= 0:
        _refuse(config, "variation.span_sigma", f"'variation.span_sigma' = {span:g} must be positive")
    try:
        checkpoint.offgrid_sigmas(config)
    except ValueError as error:
        message = str(error).removeprefix(f"{config.source}: ")
        _refuse(config, "unseen.offgrid_sigmas",
                f"{message}, with 'variation.span_sigma' = {span:g} at line "
                f"{line_of(config.source, 'variation.span_sigma')} and 'variation.grid_points' = {points}")

    # timed path cases
    with _at(config):
        paths.settings_of(config)
    return config


def require_loads(config, cells):
    for cell in cells:
        _read(config, f"grid.loads_fF.{cell}", list[float])


def check_point_on_grid(config, full_name, corner):
    """At the sigma corner, the check point must lie on the cell's refined sigma axes, where its library entry is
    read after the decks."""
    if corner != config.text("grid.sigma_corner"):
        return
    entry = refined.entry(config, full_name, corner)
    slew, load = checkpoint.point(config, full_name)
    for value, key in ((slew, "sigma_slews_ps"), (load, "sigma_loads_ff")):
        if not any(abs(item - value) <= 1e-9 * max(1.0, abs(value)) for item in entry[key]):
            raise ConfigError(f"{refined.path(config)}: the check point {value:g} of {config.source} is not on "
                              f"{full_name}.{corner}.{key} {entry[key]}")


# RESAMPLES OF THE JOINT LEVEL
# arcs.read_arcs parses each cell's whole group, tables included, which takes seconds over the configured cells.
# The count below keeps only the pin and timing groups of each cell and takes the states from arcs.side_states,
# so that it can run at the start of every command.

CELL_GROUP = re.compile(r'cell\s*\(\s*"?(\w+)"?\s*\)\s*\{')
OTHER_LEAF = re.compile(r"\b(?!pin\b|timing\b|cell\b)\w+\s*\([^(){}]*\)\s*\{[^{}]*\}")  # a group holding no group


def _cell_groups(config, flavour, corner, names):
    """Group text of each named cell; the last kit file that holds a cell wins, as in kit.kit_cell_text."""
    found = {}
    for path in kit.liberty_files(config, flavour, corner):
        text = kit._library_text(path)
        for match in CELL_GROUP.finditer(text):
            if match.group(1) in names and text[match.start() - 1].isspace():
                found[match.group(1)] = (path, text, match.start())
    for name in names:
        if name not in found:
            raise KitError(f"cell {name} is in no kit Liberty of flavour {flavour} at {corner}")
    return {name: (path, kit._group_text(text, start)) for name, (path, text, start) in found.items()}


def _side_states(name, path, text):
    # tables and power groups go from the innermost out
    count = 1
    while count:
        text, count = OTHER_LEAF.subn("", text)
    try:
        library = parse_liberty("library (kit) {\n" + text + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: cannot read cell {name} ({error})") from error
    pins = library.get_groups("cell")[0].get_groups("pin")
    inputs = [pin.args[0].strip('"') for pin in pins if arcs._text(pin["direction"]) == "input"]
    outputs = [pin for pin in pins if arcs._text(pin["direction"]) == "output"]
    function = arcs._text(outputs[0]["function"]) if len(outputs) == 1 else None
    if not function:
        raise KitError(f"{path}: {name} needs one output with a function")
    expression = parse_boolean_function(function)
    symbols = {pin: sympy.Symbol(pin) for pin in inputs}
    states = set()
    for timing in outputs[0].get_groups("timing"):
        states |= {state.name for state in arcs.side_states(
            expression, symbols, inputs, arcs._text(timing["related_pin"]), arcs._text(timing.get("when")),
            arcs._text(timing["timing_sense"]), name)}
    return states


def side_states(config):
    """Side states of every configured cell at the sigma corner, by full cell name, read from the kit Liberty."""
    corner = _read(config, "grid.sigma_corner", str)
    out = {}
    for flavour in _read(config, "flavours", list[str]):
        names = [kit.cell_name(cell, flavour) for cell in _read(config, "cells", list[str])]
        for name, (path, text) in _cell_groups(config, flavour, corner, names).items():
            out[name] = _side_states(name, path, text)
    return out


def comparisons(config):
    """Monte Carlo comparisons of each configured flavour's library: the side states of its cells, times the
    measures."""
    counts = {flavour: 0 for flavour in _read(config, "flavours", list[str])}
    for name, states in side_states(config).items():
        counts[kit.split_name(name)[1]] += len(states) * len(MEASURES)
    return counts


def refuse_few_resamples(config, counts):
    """The library with the most comparisons has the highest joint level, so it needs the most resamples."""
    resamples = _read(config, "montecarlo.bootstrap_resamples", int)
    confidence = _read(config, "montecarlo.confidence", float)
    flavour = max(counts, key=counts.get)
    with _at(config, "montecarlo.confidence"):
        level = intervals.joint_level(confidence, counts[flavour])
    needed = intervals.resamples_needed(level)
    if resamples < needed:
        _refuse(config, "montecarlo.bootstrap_resamples",
                f"'montecarlo.bootstrap_resamples' = {resamples} leaves fewer than {intervals.TAIL_RESAMPLES} "
                f"resamples in each tail at the joint level {100 * level:.4f} % of the {counts[flavour]} comparisons "
                f"of the {flavour} library, which needs {needed}")


def check_resamples(config):
    """Refuse, before any deck runs, resamples too few for the joint level of a configured library."""
    refuse_few_resamples(config, comparisons(config))


# CI SAMPLE

def ci_sample(path):
    """The CI sample of config/ci.toml, its keys checked."""
    sample = configuration.load(path)
    refuse_unknown(sample, CI_KEYS)
    _read(sample, "fresh", list[str])
    return sample
