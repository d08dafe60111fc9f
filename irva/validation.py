import re
from contextlib import contextmanager
from pathlib import Path

from . import checkpoint, config as configuration, paths, refined
from .config import ConfigError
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


# CI SAMPLE

def ci_sample(path):
    """The CI sample of config/ci.toml, its keys checked."""
    sample = configuration.load(path)
    refuse_unknown(sample, CI_KEYS)
    _read(sample, "fresh", list[str])
    return sample
