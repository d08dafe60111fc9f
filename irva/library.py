import json
import os
import subprocess
from pathlib import Path

from . import gates, inputs, kit, liberty, readback

READ_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "read.tcl"


def opensta_reads(path):
    """OpenSTA reads a library with POCV on; any warning, error or missing line fails."""
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)],
                            env={**os.environ, "IRVA_LIBERTY": str(Path(path).resolve())},
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    problems = [line for line in lines if line != "irva read done"]
    if result.returncode != 0 or "irva read done" not in lines:
        problems.append(f"sta ended with status {result.returncode}")
    return problems


def build(config, char, fresh, fragments, committed, out, pending_path, report, sigma_misses=()):
    """Fragments of the fresh cells that pass the own gates, merged with committed ones, then read back.

    A cell with a sigma gate miss is left out of the sigma corner's library, fresh or committed.
    """
    pending = gates.read_pending(pending_path)
    flavours = config.texts("flavours")
    cells = config.texts("cells")
    sigma_corner = config.text("grid.sigma_corner")
    corners = [corner["name"] for corner in config.corners()]
    unknown = set(fresh) - {kit.cell_name(cell, flavour) for cell in cells for flavour in flavours}
    if unknown:
        raise ValueError(f"fresh cells {sorted(unknown)} are not configured")

    limits = {"midpoints": (config.number("nldm.limit_pct"), config.number("nldm.limit_ps")),
              "sigma_midpoints": (config.number("sigma_midpoints.limit_pct"), config.number("sigma_midpoints.limit_ps"))}
    misses, unlisted, problems, lines = [], [], [], []
    for flavour in flavours:
        for corner in corners:
            paths, fresh_here, records = [], [], []
            for cell in cells:
                full_name = kit.cell_name(cell, flavour)
                failed = [miss for miss in sigma_misses if miss.cell == full_name and miss.corner == corner]
                if failed:
                    misses += failed
                    lines += [f"left out  {full_name} {corner}: {miss.gate}: {miss.figure}" for miss in failed]
                    continue
                if full_name in fresh:
                    record_path = Path(char) / corner / f"{full_name}.json"
                    details_path = Path(char) / corner / f"{full_name}.details.json"
                    if not record_path.is_file() or not details_path.is_file():
                        raise ValueError(f"{full_name} {corner}: no record in {char}; run irva characterise")
                    details = json.loads(details_path.read_text())
                    record = liberty.load_record(record_path)
                    with_sigma = any(group["sigma"] is not None for group in record["groups"])
                    found = gates.midpoint_misses(details, with_sigma, limits)
                    if found:
                        misses += found
                        lines += [f"left out  {full_name} {corner}: {miss.gate}: {miss.figure}" for miss in found]
                        continue
                    path = liberty.write_fragment(config, record, Path(fragments) / corner / f"{full_name}.lib")
                    paths.append(path)
                    fresh_here.append(full_name)
                    records.append(record)
                    lines.append(f"fresh     {full_name} {corner}: written to {path}")
                    continue
                path = Path(committed) / corner / f"{full_name}.lib"
                if not path.is_file():
                    lines.append(f"absent    {full_name} {corner}: no committed fragment")
                    misses.append(gates.Miss(full_name, corner, "absent", "not characterised yet"))
                    continue
                try:
                    liberty.check_content(path)
                except liberty.LibertyError as error:
                    problems.append(f"{error} (not merged)")
                    continue
                expected = inputs.digest(config, full_name, corner)
                if liberty.fragment_inputs(path) != expected:
                    problems.append(f"{path}: committed fragment is stale (its inputs digest differs from "
                                    f"the configuration, sources and kit files of this checkout)")
                    continue
                for problem in opensta_reads(path):
                    problems.append(f"{path}: OpenSTA: {problem}")
                paths.append(path)
                lines.append(f"committed {full_name} {corner}: {path}")

            if not paths:
                lines.append(f"no cell for {flavour} {corner}; no library written")
                continue
            library_path = Path(out) / corner / f"{liberty.library_name(flavour, corner)}.lib"
            liberty.merge(config, paths, fresh_here, library_path, flavour, corner)
            for problem in opensta_reads(library_path):
                problems.append(f"{library_path}: OpenSTA: {problem}")
            if corner != sigma_corner and "ocv_sigma" in library_path.read_text():
                problems.append(f"{library_path}: carries ocv_sigma at {corner}, where no sigma is gated yet")

    for miss in misses:
        if not gates.listed(pending, miss.row):
            unlisted.append(miss)
    Path(report).parent.mkdir(parents=True, exist_ok=True)
    Path(report).write_text(json.dumps({
        "misses": [vars(miss) | {"row": miss.row} for miss in misses],
        "unlisted": [miss.row for miss in unlisted], "problems": problems, "lines": lines}, indent=1) + "\n")
    return lines, misses, unlisted, problems


def read_back(config, char, fresh, out, left_out):
    """Every ocv_sigma entry of the fresh cells, read back from the merged sigma-corner libraries."""
    corner = config.text("grid.sigma_corner")
    lines, problems = [], []
    for flavour in config.texts("flavours"):
        cells = []
        for cell in config.texts("cells"):
            full_name = kit.cell_name(cell, flavour)
            if full_name not in fresh:
                continue
            if full_name in left_out:
                lines.append(f"not read  {full_name} {corner}: left out of the library by a gate")
                continue
            cells.append(full_name)
        if cells:
            found, failed = read_back_file(config, char, cells, Path(out) / corner
                                           / f"{liberty.library_name(flavour, corner)}.lib")
            lines += found
            problems += failed
    return lines, problems


def read_back_file(config, char, cells, library_path):
    """The sigma-corner records of the named cells against one Liberty file that holds them."""
    corner = config.text("grid.sigma_corner")
    records = []
    for full_name in cells:
        record_path = Path(char) / corner / f"{full_name}.json"
        if not record_path.is_file():
            raise ValueError(f"{record_path}: no record of fresh cell {full_name}")
        records.append(liberty.load_record(record_path))
    if not Path(library_path).is_file():
        raise ValueError(f"{library_path}: no library to read back")
    lines, problems = [], []
    for reading in readback.gate(library_path, records):
        lines.append(f"read-back {Path(library_path).name} by {reading.summary()}")
        if not reading.passed:
            problems.append(f"read-back by {reading.reader} fails: "
                            + "; ".join(reading.problems[:5] + [str(row) for row in reading.rows
                                                              if not row.passes][:5]))
    return lines, problems


def fragment(config, char, full_name, path):
    """The sigma-corner fragment of one cell, written from its record."""
    record_path = Path(char) / config.text("grid.sigma_corner") / f"{full_name}.json"
    if not record_path.is_file():
        raise ValueError(f"{record_path}: no record of {full_name}")
    return liberty.write_fragment(config, liberty.load_record(record_path), Path(path))
