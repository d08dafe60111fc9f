import json
from pathlib import Path

from . import checkpoint, distributions, files, interpolation, kit, nominal, ranking, refined, sampling
from .bench import KINDS, Bench
from .decks import EDGES, count as count_decks
from .nominal import SIGMA_TABLES, key



def refined_grid(config, full_name, corner):
    """The committed indices of `irva refine` for one cell and corner."""
    return refined.entry(config, full_name, corner)


def unique(points):
    seen = {}
    for slew, load in points:
        seen.setdefault((round(slew, 6), round(load, 6)), (slew, load))
    return list(seen.values())


def sigma_tables(bench, measured, results, slews, loads):
    tables = []
    for group in bench.arcs.groups:
        entry = {"slews_ps": list(slews), "loads_ff": list(loads)}
        for table, (kind, edge) in SIGMA_TABLES.items():
            entry[table] = [[_sigma_at(group, measured, results, edge, kind, slew, load) for load in loads]
                             for slew in slews]
        tables.append(entry)
    return tables


def _sigma_at(group, measured, results, edge, kind, slew, load):
    state = nominal.slowest_state(group, measured, kind, edge, slew, load)
    return results[(key(state, slew, load), edge, kind)].sigma


def sigma_states(bench, measured, slews, loads):
    """The side state behind every sigma entry of every group."""
    out = []
    for group in bench.arcs.groups:
        out.append({table: [[nominal.slowest_state(group, measured, kind, edge, slew, load).name for load in loads]
                            for slew in slews]
                    for table, (kind, edge) in SIGMA_TABLES.items()})
    return out


def sigma_midpoints(bench, measured, results, slews, loads, limit_pct, limit_ps):
    rows = []
    built = sigma_tables(bench, measured, results, slews, loads)
    for group, entry in zip(bench.arcs.groups, built):
        for table, (kind, edge) in SIGMA_TABLES.items():
            for axis, i, j, slew, load in interpolation.midpoints(slews, loads):
                state = nominal.slowest_state(group, measured, kind, edge, slew, load)
                direct = results[(key(state, slew, load), edge, kind)].sigma
                interpolated = interpolation.bilinear(slews, loads, entry[table], slew, load)
                rows.append(nominal.MidpointRow(group.name, table, axis, i, j, slew, load, direct, interpolated,
                                                interpolation.within(interpolated, direct, limit_pct, limit_ps)))
    return rows


def run_sigma(bench, config, points, measured, workers):
    flavour = bench.cell.flavour
    sigma_of = ranking.sigmas(bench, config.sigma0_volts(flavour), config.number("grid.lmin_nm"))
    ranked = ranking.rank(bench, points, measured, sigma_of, config.number("variation.rank_sigma"), workers)
    sampled = sampling.grids(bench, points, measured, ranked, sigma_of, config.count("variation.grid_points"),
                             config.number("variation.span_sigma"), workers)
    results = sampling.reconstruct(bench, points, measured, ranked, sampled, sigma_of,
                                   config.number("variation.integral_span_sigma"),
                                   config.count("variation.cdf_points"),
                                   config.number("variation.failure_sigmas"),
                                   config.number("variation.tail_probability"))
    return sigma_of, ranked, sampled, results


def characterise(config, cell, flavour, corner, workers, run_name):
    config.check_target(cell, flavour, corner)
    grid = refined_grid(config, kit.cell_name(cell, flavour), corner)
    bench = Bench(config, cell, flavour, corner)
    slews, loads = grid["slews_ps"], grid["loads_ff"]
    points = nominal.all_points(slews, loads)

    sigma_corner = config.text("grid.sigma_corner")
    with_sigma = corner == sigma_corner
    sigma_points = []
    if with_sigma:
        sigma_points = nominal.sigma_points(grid["sigma_slews_ps"], grid["sigma_loads_ff"])
    measured = nominal.measure(bench, unique(points + sigma_points), workers)

    midpoint_rows = nominal.midpoint_check(bench, measured, slews, loads, config.number("nldm.limit_pct"),
                                           config.number("nldm.limit_ps"))
    built = nominal.tables(bench, measured, slews, loads)
    record = {
        "cell": bench.name, "corner": corner, "run": run_name,
        "slews_ps": slews, "loads_ff": loads,
        "max_capacitance": max(loads),
        "pins": nominal.capacitance(bench, measured, config.number("capacitance.whole_swing_ratio")),
        "groups": [],
    }
    for entry in built:
        group = entry["group"]
        record["groups"].append({
            "output": group.output, "related_pin": group.related_pin, "timing_sense": group.timing_sense,
            "timing_type": group.timing_type, "when": group.when,
            "tables": entry["tables"], "states": entry["states"], "sigma": None,
        })

    extra = {"bench": bench, "measured": measured, "midpoints": midpoint_rows, "sigma_midpoints": []}
    if with_sigma:
        sigma_slews, sigma_loads = grid["sigma_slews_ps"], grid["sigma_loads_ff"]
        sigma_of, ranked, sampled, results = run_sigma(bench, config, unique(sigma_points), measured, workers)
        for group_record, table in zip(record["groups"], sigma_tables(bench, measured, results, sigma_slews,
                                                                     sigma_loads)):
            group_record["sigma"] = table
        extra.update(sigma_of=sigma_of, ranked=ranked, sampled=sampled, results=results,
                     rank_sigma=config.number("variation.rank_sigma"),
                     probabilities=config.numbers("reports.failure_probabilities"),
                     sigma_states=sigma_states(bench, measured, sigma_slews, sigma_loads),
                     sigma_midpoints=sigma_midpoints(bench, measured, results, sigma_slews, sigma_loads,
                                                     config.number("sigma_midpoints.limit_pct"),
                                                     config.number("sigma_midpoints.limit_ps")))
        library = checkpoint.library_entries(record, extra["sigma_states"], *checkpoint.point(config, bench.name))
        extra["checkpoint"] = checkpoint.build(config, bench, bench.arcs.states, run_name, "cell", measured, ranked,
                                               sampled, results, sigma_of,
                                               checkpoint.corners(sigma_slews, sigma_loads), library, workers)
    return record, extra


def check_state(config, cell, flavour, state_name, workers, run_name):
    """Ranking, grid, reconstruction, Monte Carlo and unseen points of one side state at the check point."""
    corner = config.text("grid.sigma_corner")
    config.check_target(cell, flavour, corner)
    bench = Bench(config, cell, flavour, corner)
    own = [group.name for group in bench.arcs.groups if [state.name for state in group.states] == [state_name]]
    bench.restrict(state_name)
    here = checkpoint.point(config, bench.name)
    measured = nominal.measure(bench, [here], workers)
    sigma_of, ranked, sampled, results = run_sigma(bench, config, [here], measured, workers)
    state = bench.arcs.states[0]
    library = checkpoint.own_entries(own, state, results, *here)
    record = checkpoint.build(config, bench, [state], run_name, "state", measured, ranked, sampled, results,
                              sigma_of, [here], library, workers)
    extra = {"bench": bench, "measured": measured, "ranked": ranked, "sampled": sampled, "results": results,
             "sigma_of": sigma_of, "rank_sigma": config.number("variation.rank_sigma"),
             "probabilities": config.numbers("reports.failure_probabilities")}
    return bench, record, extra


def write_record(record, path):
    return files.write_atomic(path, json.dumps(record, indent=1, sort_keys=True) + "\n")


def refine_sigma(config, bench, workers):
    """Add the midpoint of every interval where the bilinear sigma misses the reconstructed one."""
    cell, _ = kit.split_name(bench.name)
    slews, loads = config.numbers("grid.slews_ps"), config.loads(cell)
    limit_pct, limit_ps = config.number("sigma_midpoints.limit_pct"), config.number("sigma_midpoints.limit_ps")
    for _ in range(config.count("sigma_midpoints.refine_rounds")):
        points = unique(nominal.sigma_points(slews, loads))
        measured = nominal.measure(bench, points, workers)
        _, _, _, results = run_sigma(bench, config, points, measured, workers)
        failing = [row for row in sigma_midpoints(bench, measured, results, slews, loads, limit_pct, limit_ps)
                   if not row.passes]
        if not failing:
            break
        new_slews = {(slews[row.i] + slews[row.i + 1]) / 2 for row in failing if row.axis in ("slew", "centre")}
        new_loads = {(loads[row.j] + loads[row.j + 1]) / 2 for row in failing if row.axis in ("load", "centre")}
        slews, loads = sorted(set(slews) | new_slews), sorted(set(loads) | new_loads)
    return slews, loads


def _row(row):
    return {"group": row.group, "table": row.table, "axis": row.axis, "slew_ps": row.slew_ps,
            "load_ff": row.load_ff, "direct": row.direct, "interpolated": row.interpolated,
            "error_ps": row.error_ps, "error_pct": row.error_pct, "passes": row.passes}


def sigma_details(ranked, sampled, results, sigma_of, rank_sigma, probabilities):
    """Rankings, grids and reconstructions, so every sigma entry can be traced to its decks."""
    out = {"sigma_of_volts": sigma_of, "rank_sigma": rank_sigma, "ranking": [], "grids": [], "reconstruction": []}
    for (state, slew, load), point in sorted(ranked.items()):
        for row in point["rows"]:
            entry = {"state": state, "slew_ps": slew, "load_ff": load, "transistor": row.transistor,
                     "sigma_mV": row.sigma_volts * 1e3}
            for edge in EDGES:
                for kind in KINDS:
                    entry[f"{kind}_{edge}_minus"] = row.minus[f"{kind}_{edge}"]
                    entry[f"{kind}_{edge}_plus"] = row.plus[f"{kind}_{edge}"]
                    entry[f"{kind}_{edge}_score"] = row.score(edge, kind)
            out["ranking"].append(entry)

    # grid decks in row order: x (first of the pair) outer, y inner
    for ((state, slew, load), pair), grid in sorted(sampled.items()):
        out["grids"].append({
            "state": state, "slew_ps": slew, "load_ff": load, "pair": list(pair),
            "x_volts": [float(value) for value in grid["x"]], "y_volts": [float(value) for value in grid["y"]],
            "values": {name: values.tolist() for name, values in sorted(grid["values"].items())},
            "digests": list(grid["digests"]),
        })

    for ((state, slew, load), edge, kind), result in sorted(results.items()):
        point = (state, slew, load)
        if (point, tuple(result.pair)) not in sampled:
            raise ValueError(f"{state} at {slew:g} ps, {load:g} fF: no grid of {'/'.join(result.pair)} behind "
                             f"the reconstruction of {kind}_{edge}")
        share, others = ranking.pair_share(ranked[point]["rows"], ranked[point]["pairs"][(edge, kind)], edge, kind,
                                           rank_sigma)
        out["reconstruction"].append({
            "state": state, "slew_ps": slew, "load_ff": load, "edge": edge, "kind": kind,
            "pair": list(result.pair), "nominal": result.nominal, "mean": result.mean, "sigma": result.sigma,
            "t_max": result.t_max, "failure_probability": result.failure_probability,
            "extension_share": result.extension_share,
            "pair_share": share, "all_device_sigma": ranking.all_device_sigma(result.sigma, others),
            "tails": distributions.tails(result.distribution, probabilities),
            "decks": ranked[point]["decks"]
            + sum(count_decks(grid["digests"]) for (where, _), grid in sampled.items() if where == point),
        })
    return out


def _runs(bench, measured):
    return {
        "cell": bench.name, "corner": bench.corner_name,
        "steps": bench.stats,
        "decks": {"total": sum(step["decks"] for step in bench.stats.values()),
                  "cached": sum(step["cached"] for step in bench.stats.values())},
        "nominal": [{"state": state, "slew_ps": slew, "load_ff": load, "digests": list(record.digests), **record.values}
                    for (state, slew, load), record in sorted(measured.items())],
    }


def details(extra):
    """What the record's tables came from: midpoint checks, rankings, reconstructions, deck counts."""
    out = _runs(extra["bench"], extra["measured"])
    out.update(midpoints=[_row(row) for row in extra["midpoints"]],
               sigma_midpoints=[_row(row) for row in extra["sigma_midpoints"]])
    if "results" in extra:
        out.update(sigma_details(extra["ranked"], extra["sampled"], extra["results"], extra["sigma_of"],
                                 extra["rank_sigma"], extra["probabilities"]))
        out["sigma_states"] = extra["sigma_states"]
    return out


def state_details(extra, state, run_name):
    """What one side state's check point record came from: nominal runs, rankings, grids and reconstructions."""
    out = _runs(extra["bench"], extra["measured"])
    out.update(state=state, run=run_name)
    out.update(sigma_details(extra["ranked"], extra["sampled"], extra["results"], extra["sigma_of"],
                             extra["rank_sigma"], extra["probabilities"]))
    return out


def write_distributions(config, extra, folder):
    """Requirement 3's sweeps of every entry, and plots of every state at the check point."""
    bench = extra["bench"]
    sweep = distributions.write_sweeps(extra["results"], Path(folder) / f"{bench.name}.sweep.csv",
                                       config.number("variation.tail_probability"))
    slew, load = checkpoint.point(config, bench.name)
    plots = distributions.plot_check_point(bench.name, bench.corner_name, [state.name for state in bench.arcs.states],
                                           slew, load, extra["results"], Path(folder) / "plots")
    return sweep, plots
