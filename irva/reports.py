import json
from pathlib import Path

import pandas

from . import checkpoint, files, gates, intervals, kit, ledger
from .characterise import SIGMA_TABLES


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found; run the step that writes it first")
    return json.loads(path.read_text())


def _markdown(frame, digits=4):
    columns = list(frame.columns)
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in frame.itertuples(index=False):
        cells = [f"{value:.{digits}g}" if isinstance(value, float) else str(value).replace("|", "\\|")
                 for value in row]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


CHECK_POINT_COLUMNS = ["cell", "load_ff", "group", "table", "state", "pair", "nominal_ps", "mean_ps", "sigma_ps",
                       "pair_share_pct", "all_device_ps", "p_fail", "extension_share", "decks"]


def _reconstruction(details):
    return {(row["state"], row["slew_ps"], row["load_ff"], row["edge"], row["kind"]): row
            for row in details["reconstruction"]}


def group_name(group):
    return f"{group['related_pin']}->{group['output']}" + (f" when {group['when']}" if group["when"] else "")


def entry_rows(record, details):
    """Every ocv_sigma entry of a record, with the pair behind it, its share of the variance and the all-device estimate."""
    reconstruction = _reconstruction(details)
    rows = []
    for group, states in zip(record["groups"], details["sigma_states"]):
        sigma = group["sigma"]
        for table, (kind, edge) in SIGMA_TABLES.items():
            for i, slew in enumerate(sigma["slews_ps"]):
                for j, load in enumerate(sigma["loads_ff"]):
                    state = states[table][i][j]
                    where = (state, round(slew, 6), round(load, 6), edge, kind)
                    if where not in reconstruction:
                        raise ValueError(f"{record['cell']}: no reconstruction of {table} at {slew:g} ps, "
                                         f"{load:g} fF in its details")
                    row = reconstruction[where]
                    if abs(row["sigma"] - sigma[table][i][j]) > 1e-12 * max(1.0, abs(row["sigma"])):
                        raise ValueError(f"{record['cell']}: {table} at {slew:g} ps, {load:g} fF differs from "
                                         "its reconstruction")
                    rows.append({"cell": record["cell"], "group": group_name(group), "table": table,
                                 "slew_ps": slew, "load_ff": load, "state": state, "pair": "/".join(row["pair"]),
                                 "sigma_ps": row["sigma"], "pair_share_pct": 100.0 * row["pair_share"],
                                 "all_device_ps": row["all_device_sigma"]})
    return rows


def low_share(rows, floor_pct):
    """Entries whose sampled pair carries less than floor_pct of the linear variance, smallest share first."""
    return sorted((row for row in rows if row["pair_share_pct"] < floor_pct),
                  key=lambda row: (row["pair_share_pct"], row["cell"], row["group"], row["table"], row["slew_ps"],
                                   row["load_ff"]))


def check_point_rows(config, record, details):
    """Sigma of every group at the Monte Carlo check point, with the state and pair behind it."""
    slew, load = checkpoint.point(config, record["cell"])
    probabilities = config.numbers("reports.failure_probabilities")
    reconstruction = _reconstruction(details)
    rows = []
    for group, states in zip(record["groups"], details["sigma_states"]):
        sigma = group["sigma"]
        i, j = sigma["slews_ps"].index(slew), sigma["loads_ff"].index(load)
        for table, (kind, edge) in SIGMA_TABLES.items():
            state = states[table][i][j]
            row = reconstruction[(state, round(slew, 6), round(load, 6), edge, kind)]
            if abs(row["sigma"] - sigma[table][i][j]) > 1e-12 * max(1.0, abs(row["sigma"])):
                raise ValueError(f"{record['cell']}: {table} at the check point differs from its reconstruction")
            rows.append({
                "cell": record["cell"], "load_ff": load, "group": group_name(group),
                "table": table, "state": state, "pair": "/".join(row["pair"]),
                "nominal_ps": row["nominal"], "mean_ps": row["mean"], "sigma_ps": row["sigma"],
                "pair_share_pct": 100.0 * row["pair_share"], "all_device_ps": row["all_device_sigma"],
                "t_max_ps": row["t_max"], "p_fail": row["failure_probability"],
                "extension_share": row["extension_share"], "decks": row["decks"],
                **tail_columns(row, probabilities),
            })
    return rows, slew, load


def tail_columns(row, probabilities):
    """T_max and its share from beyond the grid at each configured failure probability."""
    found = {tail["probability"]: tail for tail in row["tails"]}
    columns = {}
    for probability in probabilities:
        if probability not in found:
            raise ValueError(f"no T_max at P = {probability:g} in the details of {row['state']}")
        columns[f"t_max_{probability:g}_ps"] = found[probability]["t_max"]
        columns[f"share_{probability:g}"] = found[probability]["extension_share"]
    return columns


def worst_midpoint(rows, limit_pct, limit_ps):
    """The midpoint furthest past its limit, by the gates' own excess rule, failing or not."""
    if not rows:
        raise ValueError("no midpoint rows to pick the worst from")
    return max(rows, key=lambda row: gates.excess(row["interpolated"], row["direct"], limit_pct, limit_ps))


def midpoint_tables(cell, corner, kind, rows, limit_pct, limit_ps):
    """One row a table (group and table name) with its worst midpoint after refinement."""
    by_table = {}
    for row in rows:
        for field in ("group", "table", "slew_ps", "load_ff", "direct", "interpolated", "error_pct", "error_ps",
                      "passes"):
            if field not in row:
                raise ValueError(f"{cell} {corner}: a {kind} midpoint row lacks '{field}'")
        by_table.setdefault((row["group"], row["table"]), []).append(row)
    out = []
    for (group, table), found in by_table.items():
        worst = worst_midpoint(found, limit_pct, limit_ps)
        out.append({"cell": cell, "corner": corner, "kind": kind, "group": group, "table": table,
                    "midpoints": len(found), "missing": sum(not row["passes"] for row in found),
                    "worst_slew_ps": worst["slew_ps"], "worst_load_ff": worst["load_ff"],
                    "worst_pct": worst["error_pct"], "worst_ps": worst["error_ps"],
                    "excess": gates.excess(worst["interpolated"], worst["direct"], limit_pct, limit_ps)})
    return out


def midpoint_report(run, grids, table_rows, limits):
    frame = pandas.DataFrame(table_rows)
    missing = frame[frame.missing > 0]
    text = [f"# Midpoints of run {run}", "",
            f"Written by `irva report` (`irva/reports.py`) from the records of the run named `{run}`. For every "
            "table of every cell and corner, the bilinear value at the middle of every interval, in both axes and "
            "at the centre of each cell, against a direct run at that point, on the refined grid that "
            "`config/refined.toml` commits. The worst is the midpoint furthest past its limit (error over the "
            "larger of the two allowances). Limits: NLDM "
            f"{limits['NLDM'][0]:g} % or {limits['NLDM'][1]:g} ps, sigma {limits['sigma'][0]:g} % or "
            f"{limits['sigma'][1]:g} ps. An excess above 1 is a miss.", "",
            f"{len(frame)} tables, {int(frame.midpoints.sum())} midpoints, {len(missing)} tables with a miss.", "",
            "## Refined indices", "",
            _markdown(pandas.DataFrame(grids)), "",
            "## Worst midpoint of each table", "",
            _markdown(frame), ""]
    return "\n".join(text)


def _axis(values):
    return "[" + ", ".join(f"{value:.6g}" for value in values) + "]"


def run_report(config, run, char, gates_path, signoff_report, probe_path, out, sigma_path):
    out = Path(out)
    (out / "ranking").mkdir(parents=True, exist_ok=True)
    corners = [corner["name"] for corner in config.corners()]
    sigma_corner = config.text("grid.sigma_corner")
    names = [kit.cell_name(cell, flavour) for flavour in config.texts("flavours") for cell in config.texts("cells")]

    steps, midpoints, check_rows, ranking_rows, entries = [], [], [], [], []
    warnings = {}
    worker_counts = set()
    table_rows, grids = [], []
    limits = {"NLDM": (config.number("nldm.limit_pct"), config.number("nldm.limit_ps")),
              "sigma": (config.number("sigma_midpoints.limit_pct"), config.number("sigma_midpoints.limit_ps"))}
    check_at = None
    for name in names:
        for corner in corners:
            record = _read(Path(char) / corner / f"{name}.json")
            details = _read(Path(char) / corner / f"{name}.details.json")
            if record["run"] != run:
                raise ValueError(f"{name} {corner}: record is of run {record['run']}, not {run}")
            invocations = ledger.read(ledger.path(char, corner, name), run)
            worker_counts.update(line["workers"] for line in invocations)
            for step, total in sorted(ledger.totals(invocations).items()):
                steps.append({"cell": name, "corner": corner, "step": step, **total})
            for kind, rows in (("NLDM", details["midpoints"]), ("sigma", details["sigma_midpoints"])):
                if rows:
                    worst = worst_midpoint(rows, *limits[kind])
                    midpoints.append({"cell": name, "corner": corner, "tables": kind, "midpoints": len(rows),
                                      "missing": sum(not row["passes"] for row in rows),
                                      "worst": f"{worst['group']} {worst['table']} at {worst['slew_ps']:.4g} ps "
                                               f"{worst['load_ff']:.4g} fF",
                                      "worst_pct": worst["error_pct"], "worst_ps": worst["error_ps"]})
                    table_rows += midpoint_tables(name, corner, kind, rows, *limits[kind])
            sigma_grid = record["groups"][0].get("sigma") if corner == sigma_corner else None
            grids.append({"cell": name, "corner": corner, "slews_ps": _axis(record["slews_ps"]),
                          "loads_ff": _axis(record["loads_ff"]),
                          "sigma_slews_ps": _axis(sigma_grid["slews_ps"]) if sigma_grid else "",
                          "sigma_loads_ff": _axis(sigma_grid["loads_ff"]) if sigma_grid else ""})
            for step, figures in details["steps"].items():
                if "warning_texts" not in figures:
                    raise ValueError(f"{name} {corner}: step {step} of its details lists no ngspice warnings")
                for text, count in figures["warning_texts"].items():
                    warnings[text] = warnings.get(text, 0) + count
            if corner == sigma_corner:
                entries += entry_rows(record, details)
                rows, slew, load = check_point_rows(config, record, details)
                check_rows += rows
                check_at = (slew, load)
                frame = pandas.DataFrame(details["ranking"])
                frame.to_csv(out / "ranking" / f"{name}_{corner}.csv", index=False, float_format="%.6g")
                at = frame[(frame.slew_ps == slew) & (frame.load_ff == load)]
                for state, group in at.groupby("state"):
                    for edge in ("rise", "fall"):
                        for kind in ("delay", "transition"):
                            ranked = group.sort_values(f"{kind}_{edge}_score", ascending=False)
                            ranking_rows.append({"cell": name, "state": state, "edge": edge, "kind": kind,
                                                 "first": ranked.iloc[0].transistor,
                                                 "first_score_ps": ranked.iloc[0][f"{kind}_{edge}_score"],
                                                 "second": ranked.iloc[1].transistor,
                                                 "second_score_ps": ranked.iloc[1][f"{kind}_{edge}_score"]})

    signoff = _read(signoff_report)
    medians = {corner: signoff["figures"].get(f"kit_median_error_{corner}_plain_pct") for corner in corners}
    if any(value is None for value in medians.values()):
        raise ValueError(f"{signoff_report}: no kit median for every corner ({medians})")
    gate_report = _read(gates_path)
    probe = _read(probe_path)
    if probe.get("run") != run:
        raise ValueError(f"{probe_path}: written by run {probe.get('run')}, not {run}")
    probes, copies = probe["slow_corner"], probe["copies"]
    sigma_report = _read(sigma_path)
    if sigma_report.get("run") != run:
        raise ValueError(f"{sigma_path}: written by run {sigma_report.get('run')}, not {run}")
    montecarlo_text, montecarlo_table = montecarlo_report(run, sigma_report, config.number("montecarlo.confidence"),
                                                          config.number("montecarlo.t_max_sigmas"))
    files.write_atomic(out / "montecarlo.md", montecarlo_text)
    pandas.DataFrame(montecarlo_table).to_csv(out / "montecarlo.csv", index=False, float_format="%.6g")

    steps_frame = pandas.DataFrame(steps)
    steps_frame.to_csv(out / "steps.csv", index=False, float_format="%.6g")
    pandas.DataFrame(midpoints).to_csv(out / "midpoints.csv", index=False, float_format="%.6g")
    files.write_atomic(out / "midpoints.md", midpoint_report(run, grids, table_rows, limits))
    pandas.DataFrame(check_rows).to_csv(out / "check_point.csv", index=False, float_format="%.6g")
    pandas.DataFrame(entries).to_csv(out / "sigma_entries.csv", index=False, float_format="%.6g")
    floor = config.number("reports.pair_share_floor_pct")
    low = low_share(entries, floor)

    totals = steps_frame.groupby("step")[["decks_run", "cached", "ngspice_s", "wall_s", "worker_s"]].sum()
    totals["efficiency"] = totals.ngspice_s / totals.worker_s
    totals = totals.drop(columns="worker_s").reset_index()
    workers = " or ".join(str(count) for count in sorted(worker_counts))
    text = [f"# Run {run}", "",
            f"Every figure below comes from the run named `{run}`, with {workers} ngspice workers. "
            "It was written by `irva report` from the records under `build/char`, the gate report of "
            "`irva library`, signoff's `report.json` and the probe of `irva probe`.", "",
            "## Kit median error", "",
            "Median relative error of every delay and slew against the kit's own tables, as signoff computed it "
            "(figure `kit_median_error_<corner>_plain_pct` of its `report.json`).", "",
            _markdown(pandas.DataFrame([{"corner": corner, "median_pct": medians[corner]} for corner in corners])),
            "",
            f"## Sigma at the check point ({check_at[0]:g} ps with each cell's smallest load)", "",
            "Each `ocv_sigma` entry at the check point, the side state and transistor pair behind it, and the "
            "decks it took (ranking of every transistor plus the grids of that point). The failure probability "
            "is P[T > t_max] at t_max = mean + 3 sigma of the reconstruction (1.35e-3 for a Gaussian), and "
            "`extension_share` is the part of it that comes from beyond the 6-sigma grid.", "",
            _markdown(pandas.DataFrame(check_rows)[CHECK_POINT_COLUMNS]), "",
            "## Share of the sampled pair", "",
            "For every `ocv_sigma` entry, the share of the linear variance that its sampled pair carries (the sum "
            "of the pair's squared ranking scores over the sum over every transistor), and the all-device estimate "
            "sqrt(sigma^2 + sum over the other transistors of (score / 12)^2). The Liberty keeps the reconstructed "
            f"sigma. All {len(entries)} entries are in `sigma_entries.csv`, and those whose pair carries under "
            f"{floor:g} % are listed here ({len(low)} of them).", "",
            _markdown(pandas.DataFrame(low)) if low else f"No entry is under {floor:g} %.", "",
            "## Top pairs at the check point", "",
            _markdown(pandas.DataFrame(ranking_rows)), "",
            "## Midpoints", "",
            "Worst error of the bilinear value against a direct run at the middle of every interval and the "
            f"centre of every cell, per cell and corner. NLDM limit {limits['NLDM'][0]:g} % or "
            f"{limits['NLDM'][1]:g} ps, sigma limit {limits['sigma'][0]:g} % or {limits['sigma'][1]:g} ps. "
            "`midpoints.md` gives the worst of every table and the refined indices.", "",
            _markdown(pandas.DataFrame(midpoints)), "",
            "## Gates of `irva library`", "",
            "\n".join(f"- {line}" for line in gate_report["lines"] if line.startswith(("read-back", "left out")))
            or "- no cell was left out", "",
            "## Slow-corner probe", "",
            "One deck at ss, the largest slew and load, with the top delay transistor of each side state at "
            "+6 sigma (design review finding 11).", "",
            _markdown(pandas.DataFrame(probes)[["cell", "state", "transistor", "shift_mV", "edge",
                                                 "nominal_delay_ps", "shifted_delay_ps", "hold_ps",
                                                 "ngspice_seconds"]]), "",
            "## One copy a deck", "",
            "A Monte Carlo deck of each cell at the check point, run alone and as one of two copies in one "
            f"transient, {copies[0]['repeats']} times each while no other deck of the run is in flight (median "
            "ngspice seconds, "
            "fresh runs, never from the cache). A ratio under 1 means that the two-copy deck is cheaper.", "",
            _markdown(pandas.DataFrame(copies)[["cell", "state", "one_copy_s", "two_one_copy_decks_s",
                                                "two_copy_deck_s", "ratio"]]), "",
            "## Monte Carlo", "",
            f"Sigma gates and both methods side by side are in `montecarlo.md`: "
            f"{len(montecarlo_table)} comparisons, {len(sigma_report['misses'])} misses.", "",
            "## ngspice warnings", "",
            "Every warning that ngspice printed in the decks of this run, with the number of decks that printed "
            "it. An unrecognized model parameter stands here only where `ngspice.ignored_model_parameters` lists "
            "it. Any other unknown parameter, and any value that did not parse, fails its deck.", "",
            _markdown(pandas.DataFrame([{"warning": text, "decks": count} for text, count in sorted(warnings.items())]))
            if warnings else "ngspice printed no warning.", "",
            "## Decks and time", "",
            "A benchmark of this run, not a test. It sums every invocation of `irva characterise` under the "
            "run's name (the lines of `build/char/CORNER/CELL.steps.jsonl`), so the invocation that ran the "
            "decks counts as well as any later one that the cache served. Decks run and decks cached, ngspice "
            "seconds summed over the decks run (a cached deck counts zero), wall seconds of each step, and the "
            "parallel efficiency: ngspice seconds over the sum of wall seconds times workers. The decks of "
            "`irva refine`, which runs outside `make`, are not counted here; a later step finds them cached.", "",
            _markdown(totals), ""]
    files.write_atomic(out / "run.md", "\n".join(text))
    files.write_atomic(out / "README.md", "\n".join([
        "# Reports", "",
        f"Every file in this folder but `capacitance.md` comes from the run named `{run}`. `irva report` "
        "(`irva/reports.py`) wrote all but the kit error files, `paths.md`, `path_sigma.md` and `capacitance.md`. "
        "`run.md` explains the figures, "
        "`midpoints.md` gives the worst midpoint of every table, `distribution.md` gives the tails at the check "
        "point, `montecarlo.md` sets the "
        "reconstruction beside the Monte Carlo with every sigma gate's figure, and the CSV files hold the full "
        "tables behind them. `irva histograms` (`irva/histograms.py`) wrote `kit_error.md` and its plots from "
        "signoff's reference tables. `irva paths --report` (`irva/paths.py`) wrote `paths.md`, every end of "
        "every timed-path case against ngspice, and `irva path-sigma` wrote `path_sigma.md`, OpenSTA's path sigma "
        "of each case beside its Monte Carlo. `capacitance.md` comes from its own run, named in it, of "
        "`tools/capacitance_study.py`, the measurement that chose the pin capacitance convention.", ""]))
    files.write_atomic(out / "distribution.md",
                       distribution_report(run, check_rows, check_at, config.numbers("reports.failure_probabilities"),
                                           config.text("grid.sigma_corner")))
    return out / "run.md"


def distribution_report(run, check_rows, check_at, probabilities, corner):
    """T_max of every arc and edge at the check point at each failure probability, from the run's records."""
    columns = ["cell", "load_ff", "group", "table", "state", "pair", "sigma_ps"]
    for probability in probabilities:
        columns += [f"t_max_{probability:g}_ps", f"share_{probability:g}"]
    frame = pandas.DataFrame(check_rows)[columns]
    return "\n".join([
        f"# Delay and transition distribution at the check point, run {run}", "",
        f"Every figure comes from the run named `{run}` at {corner}, {check_at[0]:g} ps and each cell's smallest "
        "load (`load_ff`), "
        "and this file was written by `irva report` from the records under `build/char`. "
        "For each arc and table, T_max is the time that the output exceeds with the given probability, "
        "P[T > T_max], found on the reconstructed distribution of requirement 3 (equations 1 to 3 of "
        "\"Variability-Aware Static Latch Modeling\", Section 3.1). Each `share` is the part of that "
        "probability that comes from the linear extension beyond the 6-sigma grid.", "",
        _markdown(frame, digits=5), "",
        "The CDF, the PDF and P[T > T_max] over the whole T_max sweep of every entry are written by "
        f"`irva characterise` to `build/char/{corner}/<cell>.sweep.csv`, and plotted for every side state at "
        f"the check point in `build/char/{corner}/plots/`.", ""])


# MONTE CARLO AND SIGMA GATES

MONTECARLO_COLUMNS = ["cell", "state", "kind", "edge", "pair", "reconstructed_ps", "two_device_ps",
                      "two_device_95", "two_device_joint", "all_device_ps", "all_device_95", "all_device_joint",
                      "t_max_ps", "p_reconstructed", "p_two_device", "p_two_device_95", "p_all_device",
                      "p_all_device_95", "decks_reconstructed", "decks_two_device", "decks_all_device", "agreement"]


def _span(pair, digits=4):
    if pair is None:
        return "undefined"
    return f"[{pair[0]:.{digits}g}, {pair[1]:.{digits}g}]"


def montecarlo_rows(report, confidence):
    """Both methods side by side for every state, kind and edge of a run's sigma gate report."""
    rows = []
    for row in report["rows"]["agreement"]:
        samples = row["samples"]
        two = intervals.proportion_interval(row["two_device_above"], samples, confidence)
        every = intervals.proportion_interval(row["all_device_above"], samples, confidence)
        rows.append({
            "cell": row["cell"], "state": row["state"], "kind": row["kind"], "edge": row["edge"],
            "pair": "/".join(row["pair"]), "reconstructed_ps": row["reconstructed"],
            "two_device_ps": row["two_device"], "two_device_95": _span(row["two_device_plain"]),
            "two_device_joint": _span(row["two_device_joint"]), "all_device_ps": row["all_device"],
            "all_device_95": _span(row["all_device_plain"]), "all_device_joint": _span(row["all_device_joint"]),
            "t_max_ps": row["t_max"], "p_reconstructed": row["probability"],
            "p_two_device": two.share, "p_two_device_95": _span([two.lower, two.upper], 3),
            "p_all_device": every.share, "p_all_device_95": _span([every.lower, every.upper], 3),
            "decks_reconstructed": row["decks"], "decks_two_device": row["two_device_decks"],
            "decks_all_device": row["all_device_decks"], "agreement": "pass" if row["passes"] else "FAIL",
        })
    return rows


def montecarlo_report(run, report, confidence, t_max_sigmas):
    summary = report["summary"]
    rows = montecarlo_rows(report, confidence)
    library = pandas.DataFrame(report["rows"]["library"])
    unseen = pandas.DataFrame(report["rows"]["unseen"])
    paired = pandas.DataFrame(report["rows"]["paired"])
    # worst is furthest past the allowed error of 5 % or 2 ps, which need not be the largest in ps
    worst_unseen = (unseen.sort_values("excess", ascending=False, kind="stable")
                    .groupby("cell").head(1)[["cell", "state", "kind", "edge", "slew_ps", "load_ff", "sigmas",
                                              "surface", "direct", "error_ps", "error_pct", "excess"]])
    worst_paired = (paired.sort_values("worst_excess", ascending=False, kind="stable")
                    .groupby("cell").head(1)[["cell", "state", "measure", "worst_surface", "worst_direct",
                                              "worst_error_ps", "worst_error_pct", "worst_excess"]])
    counts = {name: (sum(not row["passes"] for row in report["rows"][name]), len(report["rows"][name]))
              for name in ("agreement", "library", "unseen", "paired")}
    misses = report["misses"]
    text = [
        f"# Monte Carlo at the check point, run {run}", "",
        f"Every figure below comes from the run named `{run}`. It was written by `irva report` from "
        "`build/gates/sigma.json`, which `irva library` wrote from the check point records of that run.", "",
        f"Both methods are shown for every side state, kind and edge. The reconstruction's sigma comes from the "
        f"7x7 grid of the top pair. The Monte Carlo sigmas come from {rows[0]['decks_two_device'] if rows else 0} "
        "decks a mode, drawn from a stream of their own. Two-device samples draw the pair, and all-device samples "
        "draw every transistor. Each interval is a studentized bootstrap with a fixed seed. "
        f"T_max is the reconstruction's mean plus {t_max_sigmas:g} sigma. The Monte Carlo failure probabilities are "
        f"the share of samples above it, with a Clopper-Pearson {100 * confidence:g} % interval.", "",
        "## Gates", "",
        _markdown(pandas.DataFrame([
            {"gate": "two-device agreement", "passes": f"{counts['agreement'][1] - counts['agreement'][0]} of "
             f"{counts['agreement'][1]}", "rule": "inside the joint interval of its own library, " + ", ".join(
                 f"{flavour} at {100 * figures['joint_level']:.4f} % ({figures['comparisons']} comparisons)"
                 for flavour, figures in summary["flavours"].items())},
            {"gate": "library against all devices", "passes": f"{counts['library'][1] - counts['library'][0]} of "
             f"{counts['library'][1]}", "rule": "entry in [lower / sqrt(2), upper] of the all-device joint interval"},
            {"gate": "unseen points, off-grid", "passes": f"{counts['unseen'][1] - counts['unseen'][0]} of "
             f"{counts['unseen'][1]}", "rule": "within 5 % or 2 ps of the direct run"},
            {"gate": "unseen points, paired", "passes": f"{counts['paired'][1] - counts['paired'][0]} of "
             f"{counts['paired'][1]}", "rule": "every two-device draw within 5 % or 2 ps"},
        ])), "",
        f"{summary['outside_plain']} reconstructed sigmas lie outside their plain {100 * summary['confidence']:g} % "
        f"interval, against {summary['expected_outside_plain']:.1f} expected by chance.", "",
        "The volts that the decks applied, read back from each deck, differ from the Python area law's by at most "
        f"{max((row['law_difference_sigma'] for row in report['rows']['agreement']), default=float('nan')):.2g} "
        "sigma over every draw of the run; ngspice prints them to six digits.", "",
        "Misses: " + ("none." if not misses else ""), *[f"- `{miss['row']}`: {miss['gate']}: {miss['figure']}"
                                                          for miss in misses], "",
        "## Both methods", "",
        _markdown(pandas.DataFrame(rows)[MONTECARLO_COLUMNS]) if rows else "No state was compared.", "",
        "## Library against all devices", "",
        _markdown(library[["cell", "group", "table", "state", "entry", "lower", "upper", "all_device", "passes"]])
        if len(library) else "No library entry was compared.", "",
        "## Unseen points, worst of each cell", "",
        _markdown(worst_unseen) if len(unseen) else "No off-grid run.", "",
        _markdown(worst_paired) if len(paired) else "No paired comparison.", ""]
    return "\n".join(text), rows
