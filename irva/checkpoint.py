import re
from pathlib import Path

from . import kit, montecarlo, nominal, reconstruction
from .montecarlo import MEASURES
from .nominal import SIGMA_TABLES, key
from .sampling import grid_pair


def point(config, full_name):
    """The table point of the Monte Carlo comparison: indices into the cell's configured 3x3 grid."""
    cell, _ = kit.split_name(full_name)
    return (config.numbers("grid.slews_ps")[config.count("check_point.slew_index")],
            config.loads(cell)[config.count("check_point.load_index")])


def corners(slews, loads):
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def offgrid_sigmas(config):
    pairs = config.value("unseen.offgrid_sigmas", list)
    checked = []
    for index, pair in enumerate(pairs):
        if not isinstance(pair, list) or len(pair) != 2:
            raise ValueError(f"{config.source}: 'unseen.offgrid_sigmas[{index}]' must be a pair of numbers")
        checked.append(tuple(_number(config, index, value) for value in pair))
    montecarlo.check_offgrid_sigmas(checked, config.count("variation.grid_points"),
                                    config.number("variation.span_sigma"), config.source)
    return checked


def _number(config, index, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{config.source}: 'unseen.offgrid_sigmas[{index}]' holds {value!r}, not a number")
    return float(value)


def surfaces(sampled):
    return {where: {name: reconstruction.Surface(grid["x"], grid["y"], grid["values"][name]) for name in MEASURES}
            for where, grid in sampled.items()}


def library_entries(record, sigma_states, slew, load):
    """The record's ocv_sigma entries at the check point, with the state that each came from."""
    out = []
    for group, states in zip(record["groups"], sigma_states):
        table = group["sigma"]
        row, column = _index(table["slews_ps"], slew), _index(table["loads_ff"], load)
        name = f"{group['related_pin']}->{group['output']}" + (f" when {group['when']}" if group["when"] else "")
        for table_name, (kind, edge) in SIGMA_TABLES.items():
            out.append({"group": name, "table": table_name, "state": states[table_name][row][column],
                        "measure": f"{kind}_{edge}", "entry": table[table_name][row][column]})
    return out


def own_entries(groups, state, results, slew, load):
    """For a single state: the entries of the named groups, which hold that state alone."""
    out = []
    for group in groups:
        for table_name, (kind, edge) in SIGMA_TABLES.items():
            out.append({"group": group, "table": table_name, "state": state.name, "measure": f"{kind}_{edge}",
                        "entry": results[(key(state, slew, load), edge, kind)].sigma})
    return out


def _index(axis, value):
    for index, item in enumerate(axis):
        if abs(item - value) <= 1e-9 * max(1.0, abs(value)):
            return index
    raise ValueError(f"check point {value:g} is not on the sigma axis {axis}")


def build(config, bench, states, run_name, scope, measured, ranked, sampled, results, sigma_of, unseen_points,
          library, workers):
    """Monte Carlo in both modes at the check point, and the unseen points, for the given states."""
    slew, load = point(config, bench.name)
    samples = config.count("montecarlo.montecarlo_samples")
    t_max_sigmas = config.number("montecarlo.t_max_sigmas")
    drawn = montecarlo.sample(bench, states, slew, load, measured, ranked, config.count("seed"), samples, workers)
    fitted = surfaces(sampled)
    runs = montecarlo.offgrid(bench, states, unseen_points, measured, ranked, sigma_of, offgrid_sigmas(config),
                              workers)

    out = {}
    for state in states:
        here = key(state, slew, load)
        recon = {}
        for measure in MEASURES:
            kind, edge = measure.split("_")
            result = results[(here, edge, kind)]
            t_max = result.mean + t_max_sigmas * result.sigma
            probability, _ = result.distribution.failure_probability(t_max)
            recon[measure] = {"sigma": result.sigma, "mean": result.mean, "nominal": result.nominal,
                              "pair": list(result.pair), "t_max_mc": t_max, "probability_at_t_max": float(probability),
                              "decks": result.decks}
        modes = drawn[state.name]
        for entry in modes["two_device"]:
            pair = tuple(entry["transistors"])
            names = [f"{kind}_{edge}" for (edge, kind), chosen in ranked[here]["pairs"].items()
                     if grid_pair(chosen) == pair]
            entry["paired"] = montecarlo.paired(entry, {name: fitted[(here, pair)][name] for name in names}, sigma_of)
        law = max(montecarlo.law_difference(entry, sigma_of) for entry in modes["two_device"] + [modes["all_device"]])
        out[state.name] = {"reconstruction": recon, "two_device": modes["two_device"],
                           "all_device": modes["all_device"], "law_difference_sigma": law}

    return {"cell": bench.name, "corner": bench.corner_name, "run": run_name, "scope": scope, "slew_ps": slew,
            "load_ff": load, "samples": samples, "t_max_sigmas": t_max_sigmas, "states": out,
            "unseen": montecarlo.offgrid_rows(runs, ranked, fitted), "library": library}


def path(folder, corner, full_name, state=None):
    if state is None:
        return Path(folder) / corner / f"{full_name}.checkpoint.json"
    return Path(folder) / corner / "states" / f"{full_name}.{re.sub(r'[^A-Za-z0-9]+', '_', state)}.checkpoint.json"


def details_path(record_path):
    """The details file beside a check point record, named after it."""
    record_path = Path(record_path)
    return record_path.with_name(record_path.name.removesuffix(".checkpoint.json") + ".details.json")
