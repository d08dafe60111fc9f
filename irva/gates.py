import fnmatch
import re
from dataclasses import dataclass
from pathlib import Path


class PendingError(Exception):
    pass


@dataclass
class Miss:
    cell: str
    corner: str
    gate: str
    figure: str

    @property
    def row(self):
        return f"irva:liberty:{self.cell}/{self.corner}/present"


def excess(value, direct, limit_pct, limit_ps):
    """Error over the allowed error, the larger of limit_ps and limit_pct of the direct run; a pass is at most 1."""
    return abs(value - direct) / max(limit_ps, limit_pct / 100.0 * abs(direct))


def worst(rows, limit_pct, limit_ps):
    """The failing row furthest past its limit; None when every row passes."""
    failing = [row for row in rows if not row["passes"]]
    if not failing:
        return None
    return max(failing, key=lambda row: excess(row["interpolated"], row["direct"], limit_pct, limit_ps))


def describe(row, unit="ps"):
    return (f"{row['group']} {row['table']} at {row['slew_ps']:.6g} ps, {row['load_ff']:.6g} fF: "
            f"{row['interpolated']:.4g} {unit} between points against {row['direct']:.4g} {unit} direct "
            f"({row['error_pct']:+.1f} %, {row['error_ps']:+.3f} {unit})")


def midpoint_misses(details, with_sigma, limits):
    """Own midpoint gates of one record: NLDM at every corner, sigma where it was built.

    limits holds (limit_pct, limit_ps) under "midpoints" and "sigma_midpoints".
    """
    if with_sigma and not details.get("sigma_midpoints"):
        raise ValueError(f"{details.get('cell')} {details.get('corner')}: sigma tables without a sigma midpoint check")
    misses = []
    for gate, key in (("NLDM midpoint", "midpoints"), ("sigma midpoint", "sigma_midpoints")):
        if key not in details:
            raise ValueError(f"{details.get('cell')} {details.get('corner')}: details lack '{key}'")
        failing = [row for row in details[key] if not row["passes"]]
        if failing:
            figure = (f"{len(failing)} of {len(details[key])} midpoints miss, worst "
                      f"{describe(worst(details[key], *limits[key]))}")
            misses.append(Miss(details["cell"], details["corner"], gate, figure))
    if not details["midpoints"]:
        raise ValueError(f"{details['cell']} {details['corner']}: no NLDM midpoint was checked")
    return misses


# PENDING LIST

ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def read_pending(path):
    rows = {}
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list not found")
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = ROW.match(text)
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line}")
        rows[match.group(1)] = match.group(2)
    return rows


def listed(rows, key):
    """A key is listed where a row names it, with * allowed in the row."""
    return any(fnmatch.fnmatchcase(key, row) for row in rows)
