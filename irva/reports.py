import json
import math
from pathlib import Path

import pandas

from . import checkpoint, files, gates, histograms, intervals, kit, ledger
from .characterise import SIGMA_TABLES

KINDS = [table.removeprefix("ocv_sigma_") for table in SIGMA_TABLES]


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} not found; run the step that writes it first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}:{error.lineno}: not JSON ({error.msg})") from error


def _markdown(frame, digits=4):
    columns = list(frame.columns)
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for row in frame.itertuples(index=False):
        cells = [f"{value:.{digits}g}" if isinstance(value, float) else "none" if value is None
                 else str(value).replace("|", "\\|") for value in row]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def _csv(rows, path, run):
    """A CSV of the report with the run's name in its first column."""
    frame = pandas.DataFrame(rows).copy()
    frame.insert(0, "run", run)
    frame.to_csv(path, index=False, float_format="%.6g")


def flavour_of(name):
    return kit.split_name(name)[1]


def _join(items, word="and"):
    items = list(items)
    if not items:
        return "none"
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + f" {word} " + items[-1]


def absence(char, corners, run, name):
    """Why a cell has no records of the run, or None where the run wrote it at every corner. A cell that the run
    wrote at some corners and not at others stops the report."""
    found, other = [], {}
    for corner in corners:
        path = Path(char) / corner / f"{name}.json"
        written = _read(path).get("run") if path.is_file() else None
        if written == run:
            found.append(corner)
        else:
            other.setdefault("no record" if written is None else f"a record of run {written}", []).append(corner)
    if found and other:
        raise ValueError(f"{name}: records of run {run} at {_join(found)}, but "
                         + ", ".join(f"{what} at {_join(where)}" for what, where in other.items()))
    if found:
        return None
    return f"not characterised in run {run} (" + ", ".join(f"{what} at {_join(where)}"
                                                           for what, where in other.items()) + ")"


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


# FLAVOURS AT THE CHECK POINT

def _positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def flavour_rows(flavours, cells, check_rows, missing, sources):
    """Mean and sigma of every check point entry with the flavours side by side, matched by cell, group and table.

    missing maps the full name of a cell that has no figures in a flavour to the reason. Its rows name it in
    the column missing, and its figures stay empty. sources maps a full name to the file that its figures came
    from, named where a figure is not a positive time.
    """
    base = flavours[0]
    figures, keys = {}, {}
    for row in check_rows:
        if row["cell"] in missing:
            continue
        cell, flavour = kit.split_name(row["cell"])
        for field in ("mean_ps", "sigma_ps"):
            if not _positive(row[field]):
                raise ValueError(f"{sources[row['cell']]}: {row['group']} {row['table']} at the check point: "
                                 f"{field} is {row[field]!r}, not a positive time")
        figures[(cell, flavour, row["group"], row["table"])] = (row["mean_ps"], row["sigma_ps"])
        keys.setdefault(cell, {}).setdefault((row["group"], row["table"]), None)

    out = []
    for cell in cells:
        for group, table in keys.get(cell) or [("", "")]:
            row = {"cell": cell, "group": group, "kind": table.removeprefix("ocv_sigma_")}
            absent = []
            for flavour in flavours:
                mean, sigma = figures.get((cell, flavour, group, table), (None, None))
                if mean is None:
                    absent.append(kit.cell_name(cell, flavour))
                row[f"{flavour}_mean_ps"] = mean
                row[f"{flavour}_sigma_ps"] = sigma
                row[f"{flavour}_sigma_over_mean"] = None if mean is None else sigma / mean
            for flavour in flavours[1:]:
                both = row[f"{flavour}_mean_ps"] is not None and row[f"{base}_mean_ps"] is not None
                for figure in ("sigma", "sigma_over_mean"):
                    field = "sigma_ps" if figure == "sigma" else figure
                    row[f"{flavour}/{base}_{figure}"] = (row[f"{flavour}_{field}"] / row[f"{base}_{field}"]
                                                          if both else None)
            row["missing"] = ", ".join(absent)
            out.append(row)
    return out


def flavour_trend(rows, flavours):
    """One sentence a flavour after the first, on sigma over mean against the first flavour."""
    base = flavours[0]
    if len(flavours) == 1:
        return f"Only flavour {base} is configured, so no flavour is compared."
    sentences = []
    for other in flavours[1:]:
        pairs = [row for row in rows if row[f"{other}/{base}_sigma"] is not None]
        if not pairs:
            sentences.append(f"No entry is in both {base} and {other}, so no trend can be stated.")
            continue
        smaller = [row for row in pairs if row[f"{other}_sigma_over_mean"] < row[f"{base}_sigma_over_mean"]]
        clear, unclear = [], []
        for kind in KINDS:
            count = sum(row["kind"] == kind for row in pairs)
            fewer = sum(row["kind"] == kind for row in smaller)
            more = sum(row["kind"] == kind and row[f"{other}_sigma_over_mean"] > row[f"{base}_sigma_over_mean"]
                       for row in pairs)
            if count and fewer == count:
                clear.append(f"{kind} (all {count} smaller)")
            elif count and more == count:
                clear.append(f"{kind} (all {count} larger)")
            else:
                unclear.append(f"{kind} ({fewer} of {count} smaller)" if count else f"{kind} (no entry in both)")
        if clear and unclear:
            verdict = f"clear for {_join(clear)}, but not clear for {_join(unclear, 'or')}"
        elif clear:
            verdict = f"clear for {_join(clear)}"
        else:
            verdict = f"not clear for {_join(unclear, 'or')}"
        sigma = pandas.Series([row[f"{other}/{base}_sigma"] for row in pairs]).median()
        ratio = pandas.Series([row[f"{other}/{base}_sigma_over_mean"] for row in pairs]).median()
        sentences.append(f"Of the {len(pairs)} entries in both {base} and {other}, {len(smaller)} have a smaller "
                         f"sigma over mean in {other} than in {base}, the median {other}/{base} ratio is "
                         f"{sigma:.3g} for sigma and {ratio:.3g} for sigma over mean, and the trend is {verdict}.")
        unpaired = len(rows) - len(pairs)
        if unpaired:
            sentences.append(f"{unpaired} rows lack {base} or {other} and are not counted.")
    return " ".join(sentences)


# MIDPOINTS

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


def unchecked_tables(cell, corner, record, details):
    """Tables of a record that no midpoint row covers, as rows of the midpoint report with no midpoint."""
    out = []
    for kind, key in (("NLDM", "midpoints"), ("sigma", "sigma_midpoints")):
        checked = {(row["group"], row["table"]) for row in details[key]}
        for group in record["groups"]:
            tables = group["tables"] if kind == "NLDM" else [table for table in group["sigma"] or {}
                                                             if table in SIGMA_TABLES]
            for table in tables:
                if (group_name(group), table) not in checked:
                    out.append({"cell": cell, "corner": corner, "kind": kind, "group": group_name(group),
                                "table": table, "midpoints": 0, "missing": 0, "worst_slew_ps": None,
                                "worst_load_ff": None, "worst_pct": None, "worst_ps": None, "excess": None})
    return out


def midpoint_report(run, grids, table_rows, limits, flavours, absent):
    frame = pandas.DataFrame(table_rows)
    counts = []
    for flavour in flavours:
        mine = frame[[flavour_of(cell) == flavour for cell in frame.cell]]
        names = [name for name in absent if flavour_of(name) == flavour]
        if not len(mine):
            counts.append(f"- {flavour}: no table, because no cell of {flavour} has records of this run.")
            continue
        counts.append(f"- {flavour}: {len(mine)} tables of {mine.cell.nunique()} cells, {int(mine.midpoints.sum())} "
                      f"midpoints, {int((mine.missing > 0).sum())} tables with a miss, "
                      f"{int((mine.midpoints == 0).sum())} tables without a midpoint"
                      + (f". Without records of this run: {_join(names)}." if names else "."))
    text = [f"# Between the grid points, run {run}", "",
            f"Written by `irva report` (`irva/reports.py`) from the records of the run named `{run}`. For every "
            "table of every cell and corner of every flavour's library, the bilinear value between the grid points "
            "against a direct run at that point, on the refined grid that `config/refined.toml` commits. An NLDM "
            "table is checked at the quarter, half and three-quarter points and the geometric midpoint of every "
            "interval, on every grid line of the other axis and at their 16 combinations inside each cell. An "
            "`ocv_sigma` table is checked at the middle of every interval, in both axes and at the centre of each "
            "cell. The `midpoints` column counts the points checked. The worst is the point furthest past its limit "
            "(error over the larger of the two allowances). Limits: NLDM "
            f"{limits['NLDM'][0]:g} % or {limits['NLDM'][1]:g} ps, sigma {limits['sigma'][0]:g} % or "
            f"{limits['sigma'][1]:g} ps. An excess above 1 is a miss. A table of a record that no midpoint "
            "covers is listed with 0 midpoints.", "",
            *counts, "",
            "## Refined indices", "",
            _markdown(pandas.DataFrame(grids)), "",
            "## Worst point of each table", "",
            _markdown(frame), ""]
    return "\n".join(text)


def _axis(values):
    return "[" + ", ".join(f"{value:.6g}" for value in values) + "]"


def _by_flavour(rows, flavours, columns):
    """One subsection a flavour; a flavour without rows says so."""
    text = []
    for flavour in flavours:
        mine = [row for row in rows if flavour_of(row["cell"]) == flavour]
        text += [f"### Flavour {flavour}", "",
                 _markdown(pandas.DataFrame(mine)[columns]) if mine
                 else f"No cell of flavour {flavour} has records of this run.", ""]
    return text


def _lacking(rows, flavours, what):
    """A sentence naming the configured flavours that rows do not cover."""
    found = {flavour_of(row["cell"]) for row in rows}
    lacking = [flavour for flavour in flavours if flavour not in found]
    return [f"{what} holds no cell of flavour {_join(lacking)}.", ""] if lacking else []


def run_report(config, run, char, gates_path, signoff_report, probe_path, out, sigma_path):
    out = Path(out)
    corners = [corner["name"] for corner in config.corners()]
    sigma_corner = config.text("grid.sigma_corner")
    flavours, cells = config.texts("flavours"), config.texts("cells")
    names = [kit.cell_name(cell, flavour) for flavour in flavours for cell in cells]

    # cells of the run
    absent = {}
    for name in names:
        reason = absence(char, corners, run, name)
        if reason:
            absent[name] = reason
    present = [name for name in names if name not in absent]
    if not present:
        raise ValueError(f"{char}: no configured cell has records of run {run}")
    gate_report = _read(gates_path)
    left_out = {}
    for miss in gate_report["misses"]:
        if miss["corner"] == sigma_corner and miss["cell"] in present:
            left_out.setdefault(miss["cell"], []).append(f"{miss['gate']} ({miss['figure']})")
    missing = {**absent, **{name: f"left out of the {sigma_corner} library by {_join(reasons)}"
                            for name, reasons in left_out.items()}}

    steps, midpoints, check_rows, ranking_rows, entries = [], [], [], [], []
    warnings, sources, rankings = {}, {}, {}
    worker_counts = set()
    table_rows, grids = [], []
    limits = {"NLDM": (config.number("nldm.limit_pct"), config.number("nldm.limit_ps")),
              "sigma": (config.number("sigma_midpoints.limit_pct"), config.number("sigma_midpoints.limit_ps"))}
    check_at = None
    for name in present:
        flavour = flavour_of(name)
        for corner in corners:
            record_path = Path(char) / corner / f"{name}.json"
            details_path = Path(char) / corner / f"{name}.details.json"
            record, details = _read(record_path), _read(details_path)
            invocations = ledger.read(ledger.path(char, corner, name), run)
            worker_counts.update(line["workers"] for line in invocations)
            for step, total in sorted(ledger.totals(invocations).items()):
                steps.append({"flavour": flavour, "cell": name, "corner": corner, "step": step, **total})
            try:
                for kind, rows in (("NLDM", details["midpoints"]), ("sigma", details["sigma_midpoints"])):
                    if rows:
                        worst = worst_midpoint(rows, *limits[kind])
                        midpoints.append({"cell": name, "corner": corner, "tables": kind, "midpoints": len(rows),
                                          "missing": sum(not row["passes"] for row in rows),
                                          "worst": f"{worst['group']} {worst['table']} at {worst['slew_ps']:.4g} "
                                                   f"ps {worst['load_ff']:.4g} fF",
                                          "worst_pct": worst["error_pct"], "worst_ps": worst["error_ps"]})
                        table_rows += midpoint_tables(name, corner, kind, rows, *limits[kind])
                table_rows += unchecked_tables(name, corner, record, details)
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
                    sources[name] = details_path
                    check_at = (slew, load)
                    frame = pandas.DataFrame(details["ranking"])
                    rankings[f"{name}_{corner}.csv"] = frame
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
            except (KeyError, TypeError, IndexError, AttributeError) as error:
                raise ValueError(f"{record_path} or {details_path}: a field is missing or garbled "
                                 f"({type(error).__name__}: {error})") from error

    flavour_table = flavour_rows(flavours, cells, check_rows, missing, sources)
    medians = histograms.corner_medians(Path(signoff_report).parent, corners, flavours)
    probe = _read(probe_path)
    if probe.get("run") != run:
        raise ValueError(f"{probe_path}: written by run {probe.get('run')}, not {run}")
    probes, copies = probe["slow_corner"], probe["copies"]
    sigma_report = _read(sigma_path)
    if sigma_report.get("run") != run:
        raise ValueError(f"{sigma_path}: written by run {sigma_report.get('run')}, not {run}")
    montecarlo_text, montecarlo_table = montecarlo_report(run, sigma_report, config.number("montecarlo.confidence"),
                                                          config.number("montecarlo.t_max_sigmas"), flavours)

    # every input is read and checked by now
    (out / "ranking").mkdir(parents=True, exist_ok=True)
    for file_name, frame in rankings.items():
        _csv(frame, out / "ranking" / file_name, run)
    files.write_atomic(out / "montecarlo.md", montecarlo_text)
    _csv(montecarlo_table, out / "montecarlo.csv", run)

    steps_frame = pandas.DataFrame(steps)
    _csv(steps, out / "steps.csv", run)
    _csv(midpoints, out / "midpoints.csv", run)
    files.write_atomic(out / "midpoints.md", midpoint_report(run, grids, table_rows, limits, flavours, absent))
    _csv(check_rows, out / "check_point.csv", run)
    _csv(entries, out / "sigma_entries.csv", run)
    _csv(flavour_table, out / "flavours.csv", run)
    floor = config.number("reports.pair_share_floor_pct")
    low = low_share(entries, floor)

    totals = steps_frame.groupby(["flavour", "step"])[["decks_run", "cached", "ngspice_s", "wall_s",
                                                        "worker_s"]].sum()
    totals["efficiency"] = totals.ngspice_s / totals.worker_s
    totals = totals.drop(columns="worker_s").reset_index()
    totals = totals.sort_values(["flavour", "step"], kind="stable",
                                key=lambda column: column.map(flavours.index) if column.name == "flavour" else column)
    workers = " or ".join(str(count) for count in sorted(worker_counts))
    cell_counts = pandas.DataFrame([{"flavour": flavour, "configured": len(cells),
                                     "characterised": sum(flavour_of(name) == flavour for name in present)}
                                    for flavour in flavours])
    median_table = pandas.DataFrame([{**row, "median_abs_pct": "no row" if row["median_abs_pct"] is None
                                      else row["median_abs_pct"]} for row in medians])
    median_table = median_table[["corner", "flavour", "entries", "median_abs_pct", "signoff_corner_pct"]]
    flavour_frame = pandas.DataFrame(flavour_table).astype(object)
    flavour_frame = flavour_frame.where(flavour_frame.notna(), "missing")
    unmatched = sorted({name for row in flavour_table for name in row["missing"].split(", ") if name}
                       - set(missing))
    text = [f"# Run {run}", "",
            f"Every figure below comes from the run named `{run}`, with {workers} ngspice workers, over the "
            f"flavours {_join(flavours)}. "
            "It was written by `irva report` from the records under `build/char`, the gate report of "
            "`irva library`, signoff's `report.json` and reference tables, and the probe of `irva probe`.", "",
            "## Cells", "",
            "The run wrote records of these cells at every corner. A configured cell without them is named "
            "here and has no figure below.", "",
            _markdown(cell_counts), "",
            *[f"- `{name}`: {reason}" for name, reason in absent.items()], *([""] if absent else []),
            "## Kit median error", "",
            "Median relative error of every delay and slew against the kit's own tables, for each flavour over "
            "its own rows of signoff's `models/reference.CORNER.csv` (`median_abs_pct`). Beside it stands "
            "signoff's figure `kit_median_error_CORNER_plain_pct` of its `report.json` (`signoff_corner_pct`), "
            "which spans every library of the corner. The median over every row of a corner's table agrees with "
            f"signoff's figure within {histograms.MEDIAN_AGREEMENT_PCT} %, or no report is written.", "",
            _markdown(median_table), "",
            f"## Sigma at the check point ({check_at[0]:g} ps with each cell's smallest load)", "",
            "Each `ocv_sigma` entry at the check point, the side state and transistor pair behind it, and the "
            "decks it took (ranking of every transistor plus the grids of that point). The failure probability "
            "is P[T > t_max] at t_max = mean + 3 sigma of the reconstruction (1.35e-3 for a Gaussian), and "
            "`extension_share` is the part of it that comes from beyond the 6-sigma grid.", "",
            *_by_flavour(check_rows, flavours, CHECK_POINT_COLUMNS),
            "## Flavours at the check point", "",
            f"Mean and sigma of each `ocv_sigma` entry at the check point, with the flavours side by side and "
            f"matched by cell, group and table as in the section above, and sigma over mean for each. The ratios "
            f"set each flavour over {flavours[0]}. `flavours.csv` holds the same table and was generated by "
            f"`irva report` with this file. A cell that has no figures in a flavour, because this run did not "
            f"characterise it or a gate left it out of the {sigma_corner} library, is named in `missing` and its "
            "figures read `missing`.", "",
            _markdown(flavour_frame), "",
            flavour_trend(flavour_table, flavours), "",
            *[f"- `{name}`: {reason}" for name, reason in missing.items()],
            *[f"- `{name}`: no entry for some group and table that another flavour has" for name in unmatched],
            *([""] if missing or unmatched else []),
            "## Share of the sampled pair", "",
            "For every `ocv_sigma` entry, the share of the linear variance that its sampled pair carries (the sum "
            "of the pair's squared ranking scores over the sum over every transistor), and the all-device estimate "
            "sqrt(sigma^2 + sum over the other transistors of (score / 12)^2). The Liberty keeps the reconstructed "
            f"sigma. All {len(entries)} entries are in `sigma_entries.csv`, and those whose pair carries under "
            f"{floor:g} % are listed here ({len(low)} of them).", "",
            _markdown(pandas.DataFrame(low)) if low else f"No entry is under {floor:g} %.", "",
            "## Top pairs at the check point", "",
            _markdown(pandas.DataFrame(ranking_rows)), "",
            "## Between the grid points", "",
            "Worst error of the bilinear value against a direct run between the grid points, per cell and corner "
            "of every flavour. An NLDM table is checked at the quarter, half and three-quarter points and the "
            "geometric midpoint of every interval, on the grid lines and at their 16 combinations inside each "
            "cell, and an `ocv_sigma` table at the middle of every interval and the centre of every cell. "
            f"NLDM limit {limits['NLDM'][0]:g} % or "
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
            *_lacking(probes, flavours, "The probe"),
            "## One copy a deck", "",
            "A Monte Carlo deck of each cell at the check point, run alone and as one of two copies in one "
            f"transient, {copies[0]['repeats']} times each while no other deck of the run is in flight (median "
            "ngspice seconds, "
            "fresh runs, never from the cache). A ratio under 1 means that the two-copy deck is cheaper.", "",
            _markdown(pandas.DataFrame(copies)[["cell", "state", "one_copy_s", "two_one_copy_decks_s",
                                                "two_copy_deck_s", "ratio"]]), "",
            *_lacking(copies, flavours, "The timing of copies"),
            "## Monte Carlo", "",
            f"Sigma gates and both methods side by side are in `montecarlo.md`: "
            f"{len(montecarlo_table)} comparisons, {len(sigma_report['misses'])} misses.", "",
            *_lacking(montecarlo_table, flavours, "The sigma gate report"),
            "## ngspice warnings", "",
            "Every warning that ngspice printed in the decks of this run, with the number of decks that printed "
            "it. An unrecognized model parameter stands here only where `ngspice.ignored_model_parameters` lists "
            "it. Any other unknown parameter, and any value that did not parse, fails its deck.", "",
            _markdown(pandas.DataFrame([{"warning": text, "decks": count} for text, count in sorted(warnings.items())]))
            if warnings else "ngspice printed no warning.", "",
            "## Decks and time", "",
            "A benchmark of this run, not a test. It sums every invocation of `irva characterise` under the "
            "run's name (the lines of `build/char/CORNER/CELL.steps.jsonl`) for each flavour, so the invocation "
            "that ran the decks counts as well as any later one that the cache served. Decks run and decks "
            "cached, ngspice seconds summed over the decks run (a cached deck counts zero), wall seconds of each "
            "step, and the parallel efficiency: ngspice seconds over the sum of wall seconds times workers. The "
            "decks of `irva refine`, which runs outside `make`, are not counted here; a later step finds them "
            "cached.", "",
            _markdown(totals), "",
            *_lacking(steps, flavours, "The benchmark")]
    files.write_atomic(out / "run.md", "\n".join(text))
    files.write_atomic(out / "README.md", "\n".join([
        "# Reports", "",
        f"Every file in this folder but `capacitance.md` comes from the run named `{run}`. `irva report` "
        "(`irva/reports.py`) wrote all but the kit error files, `paths.md`, `path_sigma.md` and `capacitance.md`. "
        "`run.md` explains the figures of every flavour, "
        "`midpoints.md` gives the worst point between the grid points of every table, `distribution.md` gives "
        "the tails at the check point, `montecarlo.md` sets the "
        "reconstruction beside the Monte Carlo with every sigma gate's figure, `flavours.csv` sets the flavours "
        "side by side at the check point, and the other CSV files hold the full "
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


def _passes(rows, flavour):
    mine = [row for row in rows if flavour_of(row["cell"]) == flavour]
    return f"{sum(row['passes'] for row in mine)} of {len(mine)}" if mine else "none"


def montecarlo_report(run, report, confidence, t_max_sigmas, flavours=None):
    """The sigma gates of a run, with the passes of each flavour, and both methods side by side. flavours are
    the configured ones, or where not given those that the report holds."""
    summary = report["summary"]
    if flavours is None:
        flavours = sorted({flavour_of(row["cell"]) for rows in report["rows"].values() for row in rows})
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
    levels = ", ".join(f"{flavour} at {100 * figures['joint_level']:.4f} % ({figures['comparisons']} comparisons)"
                       for flavour, figures in summary["flavours"].items())
    rules = {"agreement": ("two-device agreement", f"inside the joint interval of its own library, {levels}"),
             "library": ("library against all devices",
                         "entry in [lower / sqrt(2), upper] of the all-device joint interval"),
             "unseen": ("unseen points, off-grid", "within 5 % or 2 ps of the direct run"),
             "paired": ("unseen points, paired", "every two-device draw within 5 % or 2 ps")}
    gate_rows = []
    for name, (gate, rule) in rules.items():
        found = report["rows"][name]
        gate_rows.append({"gate": gate, "passes": f"{sum(row['passes'] for row in found)} of {len(found)}",
                          **{flavour: _passes(found, flavour) for flavour in flavours}, "rule": rule})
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
        f"Passes of every gate over the run, and of each flavour ({_join(flavours)}) alone. A flavour that the "
        "report does not hold reads `none`.", "",
        _markdown(pandas.DataFrame(gate_rows)), "",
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
