import re
from dataclasses import dataclass
from pathlib import Path

from . import gates, kit
from .kit import KitError
from .mapping import library_cells


class PresenceError(Exception):
    pass


@dataclass(frozen=True)
class Library:
    """Liberty files of one flavour at one corner, timed or mapped as one library."""
    name: str
    flavour: str
    corner: str
    files: tuple
    held: frozenset      # full cell names
    left_out: tuple      # configured cells of the flavour that the files do not hold

    @property
    def file(self):
        if len(self.files) != 1:
            raise PresenceError(f"{self.name}: a mapped netlist belongs to one merged library, not "
                                f"{len(self.files)} files")
        return self.files[0]

    def summary(self):
        return {"name": self.name, "flavour": self.flavour, "files": [str(path) for path in self.files],
                "left_out": list(self.left_out)}


@dataclass(frozen=True)
class Blocked:
    """A case that a library cannot run, because it needs cells that the library leaves out."""
    case: str
    library: str
    corner: str
    cells: tuple         # full names

    def line(self):
        return f"blocked: {self.case} with {self.library} needs {joined(self.cells)}, left out of that library"

    def summary(self):
        return {"case": self.case, "library": self.library, "corner": self.corner, "cells": list(self.cells)}


def joined(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def row(cell, corner):
    return gates.Miss(cell, corner, "present", "").row


# PENDING ROWS

def rows_of(pending_path, key):
    """(line, row, reason) of every row of the pending list that names a key, * allowed in a row."""
    found = []
    for number, line in enumerate(Path(pending_path).read_text().splitlines(), 1):
        match = gates.ROW.match(line.strip())
        if match and not line.lstrip().startswith("#") and gates.listed({match.group(1): ""}, key):
            found.append((number, match.group(1), match.group(2)))
    return found


def names(reason, case):
    """A reason names a case by its name as a whole word."""
    return re.search(rf"(?<![\w-]){re.escape(case)}(?![\w-])", reason) is not None


# LIBRARIES

def library(config, files, corner, pending_path):
    """The files of one flavour as one library, and a problem for every configured cell of that flavour that
    they leave out without a presence row."""
    files = tuple(Path(path) for path in files)
    held, flavours = set(), {}
    for path in files:
        cells = library_cells(path)
        if not cells:
            raise PresenceError(f"{path}: no cell group")
        for cell in cells:
            try:
                flavours.setdefault(kit.split_name(cell)[1], path)
            except KitError as error:
                raise PresenceError(f"{path}: {error}") from None
        held.update(cells)
    if len(flavours) != 1:
        raise PresenceError(f"{', '.join(map(str, files))}: cells of the flavours {', '.join(sorted(flavours))} "
                            f"in one library")
    flavour = next(iter(flavours))
    if flavour not in config.texts("flavours"):
        raise PresenceError(f"{files[0]}: holds cells of flavour {flavour}, which is not configured in "
                            f"{config.source}")
    name = files[0].stem if len(files) == 1 else f"{flavour} ({len(files)} files)"
    left_out = tuple(kit.cell_name(cell, flavour) for cell in config.texts("cells")
                     if kit.cell_name(cell, flavour) not in held)
    found = Library(name, flavour, corner, files, frozenset(held), left_out)
    problems = [f"{cell} is not in {found.name}, and {row(cell, corner)} is not on {pending_path}"
                for cell in left_out if not rows_of(pending_path, row(cell, corner))]
    return found, problems


def libraries(config, files, corner, pending_path):
    """The files of one corner grouped by the flavour of their cells, each group one library, in the order of
    the configured flavours."""
    groups = {}
    for path in files:
        cells = library_cells(path)
        try:
            flavour = kit.split_name(cells[0])[1] if cells else None
        except KitError as error:
            raise PresenceError(f"{path}: {error}") from None
        groups.setdefault(flavour, []).append(path)
    order = config.texts("flavours")
    found, problems = [], []
    for flavour in sorted(groups, key=lambda name: order.index(name) if name in order else len(order)):
        item, failed = library(config, groups[flavour], corner, pending_path)
        found.append(item)
        problems += failed
    return found, problems


def unbuilt(config, flavour, corner, where, pending_path):
    """A flavour with no library at a corner: a line that says so, and a problem for each of its configured
    cells without a presence row."""
    cells = [kit.cell_name(cell, flavour) for cell in config.texts("cells")]
    line = (f"no library: flavour {flavour} at {corner} ({where} not found); every {flavour} cell is left out, so "
            f"nothing runs with that flavour")
    problems = [f"{where}: no library of flavour {flavour} at {corner}, and {row(cell, corner)} is not on "
                f"{pending_path}" for cell in cells if not rows_of(pending_path, row(cell, corner))]
    return line, problems


# BLOCKED CASES

def block(library, case, needed):
    """The case as blocked where it needs cells that the library does not hold; None where it holds them all."""
    absent = tuple(cell for cell in dict.fromkeys(needed) if cell not in library.held)
    return Blocked(case, library.name, library.corner, absent) if absent else None


def unnamed(library, blocked, pending_path):
    """A problem for every cell of a blocked case whose presence rows do not name the case. A configured cell
    without any row is the library's own problem, found when it was read."""
    problems = []
    for cell in blocked.cells:
        key = row(cell, blocked.corner)
        found = rows_of(pending_path, key)
        if found and not any(names(reason, blocked.case) for _, _, reason in found):
            number, written, _ = found[0]
            problems.append(f"{pending_path}:{number}: {written} does not name {blocked.case}, which the absence of "
                            f"{cell} blocks with {blocked.library}")
        elif not found and cell not in library.left_out:
            problems.append(f"{cell} is not in {blocked.library}, and {key} is not on {pending_path}")
    return problems
