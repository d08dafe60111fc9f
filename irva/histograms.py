import csv
import hashlib
import json
import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from . import files  # noqa: E402

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# signoff's CSV prints six significant digits; a median of |error| read from it agrees with
# signoff's own figure to well under this
MEDIAN_AGREEMENT_PCT = 0.01


class HistogramError(Exception):
    pass


def read_reference(path):
    """Every row of one reference CSV, checked; a missing or garbled file stops with its file and line."""
    path = Path(path)
    if not path.is_file():
        raise HistogramError(f"{path}: signoff's reference table not found; run signoff's reference check first")
    rows = []
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise HistogramError(f"{path}:1: header must be {','.join(COLUMNS)}, not {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise HistogramError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
            row = dict(zip(COLUMNS, fields))
            try:
                flavour_of(row["cell"])
            except HistogramError as error:
                raise HistogramError(f"{path}:{number}: {error}") from None
            if row["table"] not in TABLES:
                raise HistogramError(f"{path}:{number}: table {row['table']!r} is not a delay or transition table")
            for name in ("own_ps", "kit_ps"):
                try:
                    row[name] = float(row[name])
                except ValueError:
                    raise HistogramError(f"{path}:{number}: {name} {row[name]!r} is not a number") from None
                if not math.isfinite(row[name]) or row[name] <= 0:
                    raise HistogramError(f"{path}:{number}: {name} must be a positive time, not {row[name]}")
            rows.append(row)
    if not rows:
        raise HistogramError(f"{path}: no entries")
    return rows


def flavour_of(cell):
    """The flavour is the cell name's last part, as in INVx1_ASAP7_75t_R."""
    parts = cell.rsplit("_", 1)
    if len(parts) != 2 or not parts[1]:
        raise HistogramError(f"{cell}: no flavour suffix in the cell name")
    return parts[1]


def errors_pct(rows):
    """Signed relative error of our entry against the kit's: 100 (own - kit) / kit."""
    return numpy.array([100.0 * (row["own_ps"] - row["kit_ps"]) / row["kit_ps"] for row in rows])


def signoff_median(report_path, corner):
    """signoff's kit median of one corner, from its report.json."""
    report = read_report(report_path)
    name = f"kit_median_error_{corner}_plain_pct"
    figures = report.get("figures")
    value = figures.get(name) if isinstance(figures, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HistogramError(f"{report_path}: figure {name} is missing or not a number ({value!r})")
    return float(value)


def read_report(report_path):
    report_path = Path(report_path)
    if not report_path.is_file():
        raise HistogramError(f"{report_path}: signoff's report not found")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise HistogramError(f"{report_path}:{error.lineno}: not JSON ({error.msg})") from error
    if not isinstance(report, dict):
        raise HistogramError(f"{report_path}: not a report")
    return report


def simulated(report_path, corner):
    """signoff's own ngspice runs of the library's delay and slew entries at one corner, from the arcs items
    of report.json: (cell, item name, table value, ngspice values). Each item gives one ngspice value a side
    state that the group allows."""
    report = read_report(report_path)
    arcs = report.get("checks", {}).get("arcs")
    if not isinstance(arcs, dict) or not isinstance(arcs.get("items"), list):
        raise HistogramError(f"{report_path}: no arcs check with items; run signoff's arcs check first")
    out = []
    for item in arcs["items"]:
        name = item.get("name", "") if isinstance(item, dict) else ""
        parts = name.split("/")
        if len(parts) < 4 or parts[1] != corner or parts[2] not in ("delay", "slew"):
            continue
        table, values = item.get("table_ps"), item.get("ngspice_ps")
        if (isinstance(table, bool) or not isinstance(table, (int, float)) or not isinstance(values, list)
                or not values or any(isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0
                                     for v in values)):
            raise HistogramError(f"{report_path}: arcs item {name} lacks a table_ps and a list of ngspice_ps")
        out.append((parts[0], name, float(table), [float(value) for value in values]))
    if not out:
        raise HistogramError(f"{report_path}: no delay or slew item of the arcs check at corner {corner}")
    return out


def read_corner(signoff_folder, corner, flavours=None):
    """signoff's reference rows of one corner by flavour, and signoff's figure for the corner, which spans every
    library of the corner. The median over every row must agree with that figure. A flavour that is not among
    flavours (where given) stops the read."""
    signoff_folder = Path(signoff_folder)
    csv_path = signoff_folder / "models" / f"reference.{corner}.csv"
    rows = read_reference(csv_path)
    figure = signoff_median(signoff_folder / "report.json", corner)
    check_median(errors_pct(rows), figure, csv_path)
    by_flavour = {}
    for row in rows:
        by_flavour.setdefault(flavour_of(row["cell"]), []).append(row)
    unknown = sorted(set(by_flavour) - set(flavours)) if flavours is not None else []
    if unknown:
        raise HistogramError(f"{csv_path}: rows of flavour {', '.join(unknown)}, which the configuration does not "
                             "name")
    return figure, by_flavour


def median_abs(errors):
    return float(numpy.median(numpy.abs(errors)))


def corner_medians(signoff_folder, corners, flavours):
    """Median |error| of each configured flavour over its own rows, beside signoff's figure of the corner; a
    flavour without rows has no median."""
    out = []
    for corner in corners:
        figure, by_flavour = read_corner(signoff_folder, corner, flavours)
        for flavour in flavours:
            rows = by_flavour.get(flavour, [])
            out.append({"corner": corner, "flavour": flavour, "entries": len(rows),
                        "cells": len({row["cell"] for row in rows}),
                        "median_abs_pct": median_abs(errors_pct(rows)) if rows else None,
                        "signoff_corner_pct": figure})
    return out


def check_median(errors, figure, where):
    """The median of |error| over the CSV must be signoff's figure, or the two read different tables."""
    median = median_abs(errors)
    if abs(median - figure) > MEDIAN_AGREEMENT_PCT:
        raise HistogramError(f"{where}: median |error| of the CSV is {median:.4f} %, signoff's figure is "
                             f"{figure:.4f} %; they differ by more than {MEDIAN_AGREEMENT_PCT} %")
    return median


def single_state(items):
    """Relative errors of the table against signoff's ngspice where the item has one side state (all its
    ngspice values equal); the count of items that span several side states is returned beside them."""
    errors, spanning = [], 0
    for _, _, table, values in items:
        if max(values) - min(values) > 1e-9 * max(values):
            spanning += 1
            continue
        errors.append(100.0 * (table - values[0]) / values[0])
    return numpy.array(errors), spanning


def label(run, flavour, corner, count, median, figure):
    return (f"{flavour} {corner}: {count} entries against the kit, run {run}\n"
            f"median |error| {median:.2f} % over the {flavour} rows\n"
            f"signoff's {corner} figure {figure:.2f} % spans every library at {corner}")


def _bins(errors):
    low, high = math.floor(errors.min()) - 0.5, math.ceil(errors.max()) + 0.5
    return numpy.linspace(low, high, int(round((high - low) * 2)) + 1)


def plot(path, run, flavour, corner, errors, median, signoff_figure, simulated_errors, spanning):
    figure, (left, right) = plt.subplots(1, 2, figsize=(10.0, 4.4))
    left.hist(errors, bins=_bins(errors), color="0.4", edgecolor="white")
    left.axvline(0.0, color="black", linewidth=0.8)
    left.set_xlabel("100 (ours - kit) / kit [%]")
    left.set_ylabel("delay and transition entries")
    left.set_title(label(run, flavour, corner, len(errors), median, signoff_figure), fontsize=9)
    if len(simulated_errors):
        right.hist(simulated_errors, bins=_bins(simulated_errors), color="0.6", edgecolor="white")
        simulated_median = median_abs(simulated_errors)
        right.set_title(f"{flavour} {corner}: {len(simulated_errors)} entries against signoff's ngspice\n"
                        f"median |error| {simulated_median:.2f} %; {spanning} items of several side states "
                        "left out", fontsize=9)
    else:
        right.set_title(f"{flavour} {corner}: no single-state item in signoff's arcs check", fontsize=9)
    right.axvline(0.0, color="black", linewidth=0.8)
    right.set_xlabel("100 (table - ngspice) / ngspice [%]")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def library_runs(report_path, root):
    """Run of every cell in the merged irva libraries that signoff read, by library, from their headers. Input
    paths in report.json are relative to root, the folder that signoff ran in."""
    report = read_report(report_path)
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise HistogramError(f"{report_path}: no inputs of the run")
    found = {}
    for name, digest in sorted(inputs.items()):
        path = Path(root) / name
        if not name.endswith(".lib") or not path.is_file():
            continue
        data = path.read_bytes()
        head = data.decode(errors="replace").split("*/", 1)[0]
        if "cells written afresh in this build:" not in head:
            continue
        if hashlib.sha256(data).hexdigest() != digest:
            raise HistogramError(f"{path}: changed since signoff read it; run signoff again")
        found[path] = dict(re.findall(r"^\s*\*\s+(\S+) \(run ([^)]+)\)\s*$", head, flags=re.MULTILINE))
    return found


def check_run(report_path, root, run, corners):
    """The run must be the run of every cell in the libraries that signoff read, at every corner, or the plots
    would carry a name that their entries do not have."""
    libraries = library_runs(report_path, root)
    for corner in corners:
        if not any(path.stem.endswith(f"_{corner}") and cells for path, cells in libraries.items()):
            raise HistogramError(f"{report_path}: signoff read no merged irva library of corner {corner}")
    runs = {path: sorted(set(cells.values())) for path, cells in libraries.items()}
    named = sorted({value for values in runs.values() for value in values})
    if run not in named:
        raise HistogramError(f"{report_path}: no cell of run {run} in the libraries that signoff read "
                             f"(runs {', '.join(named)})")
    mixed = [f"{path} ({', '.join(values)})" for path, values in runs.items() if values != [run]]
    if mixed:
        raise HistogramError(f"{report_path}: the libraries that signoff read hold cells of other runs than "
                             f"{run}: {'; '.join(mixed)}")


def write(signoff_folder, corners, run, out, root=".", flavours=None):
    """One PNG a flavour and corner under out, and kit_error.md beside them; returns the summary rows. flavours
    are the configured ones, or where not given those that the CSVs hold. A configured flavour without a row at
    a corner gets a summary row of no entries and no plot. Every input is read and checked before the first file
    is written."""
    signoff_folder, out = Path(signoff_folder), Path(out)
    report_path = signoff_folder / "report.json"
    check_run(report_path, root, run, corners)
    read = []
    for corner in corners:
        figure, by_flavour = read_corner(signoff_folder, corner, flavours)
        read.append((corner, figure, by_flavour, simulated(report_path, corner)))
    if flavours is None:
        flavours = sorted({flavour for _, _, by_flavour, _ in read for flavour in by_flavour})

    summary = []
    for corner, figure, by_flavour, items in read:
        for flavour in flavours:
            chosen = by_flavour.get(flavour)
            if not chosen:
                summary.append({"flavour": flavour, "corner": corner, "entries": 0, "cells": 0,
                                "signoff_corner_pct": figure, "plot": None})
                continue
            errors = errors_pct(chosen)
            median = median_abs(errors)
            simulated_errors, spanning = single_state([item for item in items if flavour_of(item[0]) == flavour])
            png = out / f"kit_error_{flavour}_{corner}.png"
            plot(png, run, flavour, corner, errors, median, figure, simulated_errors, spanning)
            worst = max(range(len(chosen)), key=lambda i: abs(errors[i]))
            summary.append({"flavour": flavour, "corner": corner, "entries": len(chosen),
                            "cells": len({row["cell"] for row in chosen}), "median_abs_pct": median,
                            "signoff_corner_pct": figure,
                            "mean_pct": float(errors.mean()), "p95_abs_pct": float(numpy.percentile(abs(errors), 95)),
                            "worst_pct": float(errors[worst]),
                            "worst": f"{chosen[worst]['cell']} {chosen[worst]['arc']} {chosen[worst]['table']} "
                                     f"[{chosen[worst]['index']}]",
                            "simulated": len(simulated_errors), "spanning": spanning,
                            "simulated_median_abs_pct": median_abs(simulated_errors)
                            if len(simulated_errors) else float("nan"),
                            "plot": png.name})
    files.write_atomic(out / "kit_error.md", markdown(run, summary))
    return summary


def markdown(run, summary):
    lines = [f"# Kit error of run {run}", "",
             f"Written by `irva histograms` (`irva/histograms.py`) from signoff's `models/reference.CORNER.csv` "
             f"and `report.json` of the run named `{run}`.", "",
             "- Left panel of each plot: every delay and transition entry of the written library beside the kit's "
             "value at the same index, as signoff read both, as 100 (ours - kit) / kit. The median of |error| of "
             "each flavour is taken over that flavour's rows (`median_abs_pct`). Beside it stands signoff's own "
             "figure `kit_median_error_CORNER_plain_pct` (`signoff_corner_pct`), which spans every library of the "
             "corner, so every flavour at once. The median over the whole CSV of a corner must agree with "
             f"signoff's figure within {MEDIAN_AGREEMENT_PCT} %, or no plot is written. The kit's tables are the "
             "kit's own characterisation, so this is a distance from the kit; signoff's bar for the plain ASAP7 "
             "median is 25 %.",
             "- Right panel: the table value of each delay and slew item of signoff's arcs check against "
             "signoff's own ngspice run at that point (`table_ps` and `ngspice_ps`), for items with one side state. "
             "Items whose group allows several side states give several ngspice values and are left out, "
             "counted in the column `spanning`.", "",
             "| flavour | corner | cells | entries | median_abs_pct | signoff_corner_pct | mean_pct | p95_abs_pct | "
             "worst_pct | worst | simulated | spanning | simulated_median_abs_pct | plot |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in summary:
        if not row["entries"]:
            lines.append(f"| {row['flavour']} | {row['corner']} | 0 | 0 | no row | {row['signoff_corner_pct']:.3f} "
                         "| | | | | | | | no plot |")
            continue
        lines.append(f"| {row['flavour']} | {row['corner']} | {row['cells']} | {row['entries']} | "
                     f"{row['median_abs_pct']:.3f} | {row['signoff_corner_pct']:.3f} | {row['mean_pct']:+.3f} | "
                     f"{row['p95_abs_pct']:.3f} | {row['worst_pct']:+.2f} | {row['worst']} | {row['simulated']} | "
                     f"{row['spanning']} | {row['simulated_median_abs_pct']:.3f} | ![{row['plot']}]({row['plot']}) |")
    lines.append("")
    absent = [f"{row['flavour']} at {row['corner']}" for row in summary if not row["entries"]]
    if absent:
        lines += [f"No plot is drawn where signoff's reference table holds no row of the flavour: {', '.join(absent)}.",
                  ""]
    return "\n".join(lines)
