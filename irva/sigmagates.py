import hashlib
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import checkpoint, intervals, kit
from .decks import EDGES, count as count_decks
from .gates import Miss, excess
from .montecarlo import MEASURES

GATES = ("two-device agreement", "library against all devices", "unseen points")


@dataclass
class Limits:
    confidence: float
    resamples: int
    seed: int
    unseen_pct: float
    unseen_ps: float
    t_max_sigmas: float
    samples: int


def limits(config):
    return Limits(config.number("montecarlo.confidence"), config.count("montecarlo.bootstrap_resamples"),
                  config.count("seed"), config.number("unseen.limit_pct"), config.number("unseen.limit_ps"),
                  config.number("montecarlo.t_max_sigmas"), config.count("montecarlo.montecarlo_samples"))


# CHECK POINT RECORDS

SHA256 = re.compile(r"^[0-9a-f]{64}$")
RECORD_KEYS = {"cell", "corner", "run", "scope", "slew_ps", "load_ff", "samples", "states", "unseen", "library",
               "t_max_sigmas"}
STATE_KEYS = {"reconstruction", "two_device", "all_device", "law_difference_sigma"}
RECONSTRUCTION_KEYS = {"sigma", "mean", "nominal", "pair", "t_max_mc", "probability_at_t_max", "decks"}
ALL_DEVICE_KEYS = {"transistors", "z", "values", "deck_volts", "digests"}
TWO_DEVICE_KEYS = ALL_DEVICE_KEYS | {"paired"}
LIBRARY_KEYS = {"group", "table", "state", "measure", "entry"}
UNSEEN_KEYS = {"state", "slew_ps", "load_ff", "edge", "kind", "pair", "sigmas", "volts", "surface", "direct",
               "digests"}


def load(folder, run):
    """Every check point record of one run under folder, checked before use."""
    found = []
    for path in sorted(Path(folder).rglob("*.checkpoint.json")):
        try:
            data = json.loads(path.read_text())
        except ValueError as error:
            raise ValueError(f"{path}: not valid JSON ({error})") from None
        if not isinstance(data, dict) or "run" not in data:
            raise ValueError(f"{path}: not a check point record")
        if data["run"] != run:
            continue
        check(data, path)
        check_details(data, path)
        found.append((path, data))
    if not found:
        raise ValueError(f"{folder}: no check point record of run {run}")
    holders = {}
    for path, data in found:
        for state in data["states"]:
            holders.setdefault((data["cell"], state), []).append(path)
    for (cell, state), paths in sorted(holders.items()):
        if len(paths) > 1:
            raise ValueError(f"{paths[0]} and {paths[1]}: run {run} holds {cell} {state} in both records")
    return found


def check(data, path):
    if not isinstance(data, dict) or set(data) != RECORD_KEYS:
        keys = set(data) if isinstance(data, dict) else set()
        raise ValueError(f"{path}: keys differ (missing {sorted(RECORD_KEYS - keys)}, "
                         f"extra {sorted(keys - RECORD_KEYS)})")
    try:
        kit.split_name(data["cell"] if isinstance(data["cell"], str) else "")
    except kit.KitError:
        raise ValueError(f"{path}: cell {data['cell']!r} is not a kit cell name, so its flavour is unknown") from None
    samples = data["samples"]
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise ValueError(f"{path}: samples is {samples!r}")
    if not isinstance(data["states"], dict) or not data["states"]:
        raise ValueError(f"{path}: no state")
    for name, state in data["states"].items():
        where = f"{path}: state {name}"
        _keys(state, STATE_KEYS, where)
        _keys(state["reconstruction"], set(MEASURES), f"{where}: reconstruction")
        for measure, recon in state["reconstruction"].items():
            _keys(recon, RECONSTRUCTION_KEYS, f"{where}: reconstruction {measure}")
            _numbers([recon[key] for key in ("sigma", "mean", "t_max_mc", "probability_at_t_max")],
                     f"{where}: reconstruction {measure}")
            if recon["sigma"] < 0:
                raise ValueError(f"{where}: reconstruction {measure} has sigma {recon['sigma']!r}")
        if not isinstance(state["two_device"], list) or not state["two_device"] or state["all_device"] is None:
            raise ValueError(f"{where}: a Monte Carlo mode is missing")
        entries = [(entry, TWO_DEVICE_KEYS, "two_device") for entry in state["two_device"]]
        for entry, keys, mode in entries + [(state["all_device"], ALL_DEVICE_KEYS, "all_device")]:
            _keys(entry, keys, f"{where}: {mode}")
            if not isinstance(entry["values"], dict) or not isinstance(entry["digests"], list) \
                    or len(entry["digests"]) != samples:
                raise ValueError(f"{where}: {mode} needs values and {samples} digests")
            for digests in entry["digests"]:
                _deck_digests(digests, f"{where}: {mode}")
            for measure in MEASURES:
                _samples(entry["values"].get(measure), samples, f"{where}: {measure}")
            if mode == "two_device":
                if not isinstance(entry["paired"], dict) or not set(entry["paired"]) <= set(MEASURES):
                    raise ValueError(f"{where}: paired surfaces must be named by measure")
                for measure, values in entry["paired"].items():
                    _samples(values, samples, f"{where}: paired {measure}")
        claims = [measure for entry in state["two_device"] for measure in entry["paired"]]
        if set(claims) != set(MEASURES):
            raise ValueError(f"{where}: no two-device pair for {sorted(set(MEASURES) - set(claims))}")
        if len(claims) != len(MEASURES):
            twice = sorted({measure for measure in claims if claims.count(measure) > 1})
            raise ValueError(f"{where}: two two-device pairs claim {twice}")

    if not isinstance(data["library"], list):
        raise ValueError(f"{path}: library must be a list")
    for index, entry in enumerate(data["library"]):
        where = f"{path}: library[{index}]"
        _keys(entry, LIBRARY_KEYS, where)
        if entry["state"] not in data["states"] or entry["measure"] not in MEASURES:
            raise ValueError(f"{where}: {entry['state']!r} {entry['measure']!r} is not a state and measure "
                             f"of the record")
        _numbers([entry["entry"]], where)
    if not isinstance(data["unseen"], list) or not data["unseen"]:
        raise ValueError(f"{path}: no unseen point")
    for index, row in enumerate(data["unseen"]):
        where = f"{path}: unseen[{index}]"
        _keys(row, UNSEEN_KEYS, where)
        if row["state"] not in data["states"] or f"{row['kind']}_{row['edge']}" not in MEASURES:
            raise ValueError(f"{where}: {row['state']!r} {row['kind']}_{row['edge']} is not a state and measure "
                             f"of the record")
        if not isinstance(row["sigmas"], list) or len(row["sigmas"]) != 2:
            raise ValueError(f"{where}: sigmas must be a pair")
        _numbers([row["slew_ps"], row["load_ff"], row["surface"], row["direct"], *row["sigmas"]], where)
        _deck_digests(row["digests"], where)
        # a delay can be negative where a shift moves the switching point past the input's midpoint
        if row["direct"] == 0:
            raise ValueError(f"{where}: direct run of {row['direct']!r} ps, so it has no relative error")


GRID_KEYS = {"state", "slew_ps", "load_ff", "pair", "x_volts", "y_volts", "values", "digests"}


def check_details(data, path):
    """The details beside a record must hold the grid and reconstruction behind each of its sigmas."""
    where = checkpoint.details_path(path)
    if not where.is_file():
        raise ValueError(f"{where}: no details beside {path}, so its sigmas cannot be traced to their decks")
    try:
        details = json.loads(where.read_text())
    except ValueError as error:
        raise ValueError(f"{where}: not valid JSON ({error})") from None
    if not isinstance(details, dict) or not all(isinstance(details.get(name), list)
                                                for name in ("grids", "reconstruction")):
        raise ValueError(f"{where}: details need the lists 'grids' and 'reconstruction'")

    for name, state in sorted(data["states"].items()):
        for measure, recon in sorted(state["reconstruction"].items()):
            kind, edge = measure.split("_")
            label = f"{where}: {name} {measure} at {data['slew_ps']:g} ps, {data['load_ff']:g} fF"
            rows = [row for row in details["reconstruction"] if _at(row, name, data)
                    and (row.get("kind"), row.get("edge")) == (kind, edge)]
            if len(rows) != 1:
                raise ValueError(f"{label}: {len(rows)} reconstruction rows, not one")
            if (rows[0].get("sigma"), rows[0].get("pair")) != (recon["sigma"], recon["pair"]):
                raise ValueError(f"{label}: details hold sigma {rows[0].get('sigma')!r} of {rows[0].get('pair')!r}, "
                                 f"the record {recon['sigma']!r} of {recon['pair']!r}")
            grids = [grid for grid in details["grids"] if _at(grid, name, data) and grid.get("pair") == recon["pair"]]
            if len(grids) != 1:
                raise ValueError(f"{label}: {len(grids)} grids of {recon['pair']!r}, not one")
            _grid(grids[0], f"{label}: grid of {recon['pair']!r}")


def _at(row, state, data):
    return isinstance(row, dict) and row.get("state") == state and all(
        _finite(row.get(name)) and abs(row[name] - data[name]) <= 1e-9 * max(1.0, abs(data[name]))
        for name in ("slew_ps", "load_ff"))


def _grid(grid, where):
    """Axes in volts, a value of each measure and a deck pair at every grid point."""
    _keys(grid, GRID_KEYS, where)
    axes = [grid["x_volts"], grid["y_volts"]]
    for axis in axes:
        if not isinstance(axis, list) or len(axis) < 2:
            raise ValueError(f"{where}: axis {axis!r} needs two or more shifts")
        _numbers(axis, where)
        if any(second <= first for first, second in zip(axis, axis[1:])):
            raise ValueError(f"{where}: axis {axis!r} does not increase")
    rows, columns = (len(axis) for axis in axes)
    _keys(grid["values"], set(MEASURES), f"{where}: values")
    for measure, values in sorted(grid["values"].items()):
        if not isinstance(values, list) or len(values) != rows \
                or not all(isinstance(row, list) and len(row) == columns for row in values):
            raise ValueError(f"{where}: {measure} is not {rows} rows of {columns} values")
        _numbers([value for row in values for value in row], f"{where}: {measure}")
    if not isinstance(grid["digests"], list) or len(grid["digests"]) != rows * columns:
        count = len(grid["digests"]) if isinstance(grid["digests"], list) else 0
        raise ValueError(f"{where}: {count} deck pairs, not one for each of the {rows * columns} grid points")
    for index, digests in enumerate(grid["digests"]):
        _deck_digests(digests, f"{where}: point {index}")


def _keys(node, keys, where):
    if not isinstance(node, dict) or set(node) != keys:
        found = set(node) if isinstance(node, dict) else set()
        raise ValueError(f"{where}: keys differ (missing {sorted(keys - found)}, extra {sorted(found - keys)})")


def _deck_digests(digests, where):
    """One SHA-256 a deck, a deck for each input edge."""
    if not isinstance(digests, list) or len(digests) != len(EDGES) \
            or not all(isinstance(text, str) and SHA256.match(text) for text in digests):
        raise ValueError(f"{where}: {digests!r} is not a SHA-256 for each of the {len(EDGES)} decks")


def _finite(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _numbers(values, where):
    for value in values:
        if not _finite(value):
            raise ValueError(f"{where}: {value!r} is not a finite number")


def _samples(values, samples, where):
    if not isinstance(values, list) or len(values) != samples:
        count = len(values) if isinstance(values, list) else 0
        raise ValueError(f"{where} holds {count} samples, not {samples}")
    if not all(_finite(value) for value in values):
        raise ValueError(f"{where} holds a value that is not a finite number")


# GATES

def _seed(seed, *names):
    return int.from_bytes(hashlib.sha256("|".join([str(seed), *names]).encode()).digest()[:8], "big")


def _interval(values, level, settings, *names):
    """The bootstrap interval of a sample's sigma; None for a sample that does not vary, which has none."""
    if float(np.ptp(values)) == 0.0:
        return None
    return intervals.sigma_interval(values, level, settings.resamples, _seed(settings.seed, *names))


def _ends(interval):
    return None if interval is None else [interval.lower, interval.upper]


def _two_device_entry(state, measure):
    for entry in state["two_device"]:
        if measure in entry["paired"]:
            return entry
    raise ValueError(f"no two-device samples for {measure}")


def flavour_comparisons(records):
    """Monte Carlo comparisons of each flavour's records."""
    counts = {}
    for _, data in records:
        _, flavour = kit.split_name(data["cell"])
        counts[flavour] = counts.get(flavour, 0) + len(data["states"]) * len(MEASURES)
    return dict(sorted(counts.items()))


def evaluate(records, settings):
    """All sigma gates of one run. A library makes its claim alone, so m counts the comparisons of one flavour
    and each flavour has a joint level of its own."""
    for path, data in records:
        if data["samples"] != settings.samples:
            raise ValueError(f"{path}: {data['samples']} samples a mode, where the configuration asks for "
                             f"{settings.samples}")
    counts = flavour_comparisons(records)
    levels = {flavour: intervals.joint_level(settings.confidence, count) for flavour, count in counts.items()}
    rows = {"agreement": [], "library": [], "unseen": [], "paired": []}
    found = {}

    for path, data in records:
        cell = data["cell"]
        joint = levels[kit.split_name(cell)[1]]
        for state_name, state in sorted(data["states"].items()):
            for measure in MEASURES:
                kind, edge = measure.split("_")
                recon = state["reconstruction"][measure]
                entry = _two_device_entry(state, measure)
                values = entry["values"][measure]
                every = state["all_device"]["values"][measure]
                plain, wide = (_interval(values, level, settings, cell, state_name, "two_device", measure)
                               for level in (settings.confidence, joint))
                all_plain, all_wide = (_interval(every, level, settings, cell, state_name, "all_device", measure)
                                       for level in (settings.confidence, joint))
                t_max = recon["t_max_mc"]
                row = {
                    "cell": cell, "state": state_name, "edge": edge, "kind": kind, "pair": entry["transistors"],
                    "reconstructed": recon["sigma"], "mean": recon["mean"], "t_max": t_max,
                    "probability": recon["probability_at_t_max"], "decks": recon["decks"],
                    "two_device": float(np.std(values, ddof=1)), "two_device_plain": _ends(plain),
                    "two_device_joint": _ends(wide),
                    "two_device_above": int(np.sum(np.asarray(values) > t_max)),
                    "all_device": float(np.std(every, ddof=1)), "all_device_plain": _ends(all_plain),
                    "all_device_joint": _ends(all_wide),
                    "all_device_above": int(np.sum(np.asarray(every) > t_max)),
                    "samples": data["samples"],
                    "two_device_decks": count_decks(entry["digests"]),
                    "all_device_decks": count_decks(state["all_device"]["digests"]),
                    "law_difference_sigma": state["law_difference_sigma"],
                }
                row["inside_plain"] = plain is not None and bool(plain.lower <= recon["sigma"] <= plain.upper)
                row["passes"] = wide is not None and bool(wide.lower <= recon["sigma"] <= wide.upper)
                rows["agreement"].append(row)
                if wide is None:
                    # no interval can be formed, so the gate cannot pass
                    found.setdefault(cell, []).append(
                        ("two-device agreement", math.inf,
                         f"{state_name} {measure}: the {len(values)} two-device samples of {'/'.join(entry['transistors'])} "
                         f"all equal {values[0]:.7g} ps, so their sigma has no interval (reconstructed "
                         f"{recon['sigma']:.4g} ps)"))
                elif not row["passes"]:
                    found.setdefault(cell, []).append(
                        ("two-device agreement", _outside(recon["sigma"], wide.lower, wide.upper),
                         f"{state_name} {measure}: reconstructed {recon['sigma']:.4g} ps outside the two-device "
                         f"interval [{wide.lower:.4g}, {wide.upper:.4g}] ps"))

                # paired surface against the same decks
                direct = np.asarray(values)
                surface = np.asarray(entry["paired"][measure])
                errors = surface - direct
                ratios = [excess(s, d, settings.unseen_pct, settings.unseen_ps) for s, d in zip(surface, direct)]
                index = int(np.argmax(ratios))
                passes = bool(ratios[index] <= 1.0)
                rows["paired"].append({"cell": cell, "state": state_name, "measure": measure,
                                       "worst_surface": float(surface[index]), "worst_direct": float(direct[index]),
                                       "worst_error_ps": float(errors[index]),
                                       "worst_error_pct": float(100.0 * errors[index] / direct[index]),
                                       "worst_excess": float(ratios[index]), "passes": passes})
                if not passes:
                    found.setdefault(cell, []).append(
                        ("unseen points", ratios[index],
                         f"{state_name} {measure} at the two-device draws: surface {surface[index]:.4g} ps against "
                         f"{direct[index]:.4g} ps direct ({errors[index]:+.3f} ps, "
                         f"{100.0 * errors[index] / direct[index]:+.2f} %)"))

        intervals_of = {(row["state"], f"{row['kind']}_{row['edge']}"): row for row in rows["agreement"]
                        if row["cell"] == cell}
        for entry in data["library"]:
            row = intervals_of[(entry["state"], entry["measure"])]
            if row["all_device_joint"] is None:
                rows["library"].append({"cell": cell, "group": entry["group"], "table": entry["table"],
                                        "state": entry["state"], "entry": entry["entry"], "lower": None,
                                        "upper": None, "all_device": row["all_device"], "passes": False})
                found.setdefault(cell, []).append(
                    ("library against all devices", math.inf,
                     f"{entry['group']} {entry['table']}: the all-device samples do not vary, so there is no "
                     f"interval for the entry of {entry['entry']:.4g} ps"))
                continue
            lower, upper = row["all_device_joint"][0] / math.sqrt(2.0), row["all_device_joint"][1]
            passes = bool(lower <= entry["entry"] <= upper)
            rows["library"].append({"cell": cell, "group": entry["group"], "table": entry["table"],
                                    "state": entry["state"], "entry": entry["entry"], "lower": lower, "upper": upper,
                                    "all_device": row["all_device"], "passes": passes})
            if not passes:
                found.setdefault(cell, []).append(
                    ("library against all devices", _outside(entry["entry"], lower, upper),
                     f"{entry['group']} {entry['table']}: {entry['entry']:.4g} ps outside [{lower:.4g}, "
                     f"{upper:.4g}] ps"))

        for row in data["unseen"]:
            ratio = excess(row["surface"], row["direct"], settings.unseen_pct, settings.unseen_ps)
            passes = bool(ratio <= 1.0)
            error = row["surface"] - row["direct"]
            rows["unseen"].append({**row, "cell": cell, "passes": passes, "error_ps": error,
                                   "error_pct": 100.0 * error / row["direct"], "excess": ratio})
            if not passes:
                found.setdefault(cell, []).append(
                    ("unseen points", ratio,
                     f"{row['state']} {row['kind']}_{row['edge']} at {row['slew_ps']:g} ps, {row['load_ff']:g} fF, "
                     f"({row['sigmas'][0]:+g}, {row['sigmas'][1]:+g}) sigma: surface {row['surface']:.4g} ps "
                     f"against {row['direct']:.4g} ps direct ({error:+.3f} ps, "
                     f"{100.0 * error / row['direct']:+.2f} %)"))

    misses = []
    corner = {data["cell"]: data["corner"] for _, data in records}
    for cell, items in found.items():
        for gate in GATES:
            failing = [(score, text) for name, score, text in items if name == gate]
            if failing:
                text = max(failing, key=lambda item: item[0])[1]
                misses.append(Miss(cell, corner[cell], gate, f"{len(failing)} miss, worst {text}"))
    outside = sum(not row["inside_plain"] for row in rows["agreement"])
    flavours = {flavour: {"comparisons": count, "joint_level": levels[flavour]} for flavour, count in counts.items()}
    summary = {"flavours": flavours, "confidence": settings.confidence, "outside_plain": outside,
               "expected_outside_plain": (1.0 - settings.confidence) * sum(counts.values())}
    return summary, rows, misses


def _outside(value, lower, upper):
    """How far a value lies outside [lower, upper], as a ratio above 1."""
    if value <= 0:
        return math.inf
    return max(lower / value, value / upper)


# PRINTED TABLE

def _span(ends):
    return "undefined (samples do not vary)" if ends is None else f"[{ends[0]:.4g}, {ends[1]:.4g}]"


def lines(summary, rows):
    out = [f"sigma gates of the {flavour} library: {figures['comparisons']} comparisons, joint level "
           f"{100 * figures['joint_level']:.4f} %" for flavour, figures in summary["flavours"].items()]
    out.append(f"sigma gates: {summary['outside_plain']} reconstructed sigmas outside their plain "
               f"{100 * summary['confidence']:g} % interval, {summary['expected_outside_plain']:.1f} expected")
    for row in rows["agreement"]:
        out.append(f"{'pass' if row['passes'] else 'FAIL'}  agreement {row['cell']} {row['state']} "
                   f"{row['kind']}_{row['edge']}: {row['reconstructed']:.4g} ps against two-device "
                   f"{row['two_device']:.4g} ps, joint {_span(row['two_device_joint'])}, plain "
                   f"{_span(row['two_device_plain'])}{'' if row['inside_plain'] else ' (outside plain)'}")
    for row in rows["library"]:
        out.append(f"{'pass' if row['passes'] else 'FAIL'}  library {row['cell']} {row['group']} {row['table']}: "
                   f"{row['entry']:.4g} ps in {_span(None if row['lower'] is None else [row['lower'], row['upper']])} "
                   f"(all devices {row['all_device']:.4g} ps)")
    for name, items in (("paired", rows["paired"]), ("off-grid", rows["unseen"])):
        by_cell = {}
        for row in items:
            by_cell.setdefault(row["cell"], []).append(row)
        for cell, cell_rows in sorted(by_cell.items()):
            failing = [row for row in cell_rows if not row["passes"]]
            prefix = "worst_" if name == "paired" else ""
            worst = max(cell_rows, key=lambda row: row[f"{prefix}excess"])
            out.append(f"{'pass' if not failing else 'FAIL'}  unseen {name} {cell}: {len(failing)} of "
                       f"{len(cell_rows)} miss, worst error {worst[f'{prefix}error_ps']:+.3f} ps "
                       f"({worst[f'{prefix}error_pct']:+.2f} %)")
    return out
