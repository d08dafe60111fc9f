import re
from pathlib import Path

import pytest

from irva import config
from irva.bench import Bench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "irva.toml"
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def settings():
    return config.load(CONFIG)


@pytest.fixture(scope="session")
def inverter(settings):
    return Bench(settings, "INVx1", "R", "tt")


@pytest.fixture
def edited(tmp_path):
    """Load a copy of the run configuration with some lines replaced."""
    def edit(*changes):
        text = CONFIG.read_text()
        for pattern, replacement in changes:
            text, count = re.subn(pattern, lambda match: replacement, text, count=1, flags=re.MULTILINE)
            assert count == 1, f"no line matches {pattern}"
        path = tmp_path / "irva.toml"
        path.write_text(text)
        return config.load(path)
    return edit


# MEASURED FIGURES
# A figure that a test measures (interval coverage, joint level) is printed after every run, passed or not.
def pytest_terminal_summary(terminalreporter):
    found = []
    for reports in terminalreporter.stats.values():
        for report in reports:
            if getattr(report, "when", None) != "call":
                continue
            found += [f"{report.nodeid}: {name}: {value}" for name, value in getattr(report, "user_properties", [])]
    if found:
        terminalreporter.write_sep("-", "measured figures")
        for line in found:
            terminalreporter.write_line(line)


# FRAGMENT EDITS
# Hand edits of a written fragment, each left with its old content line.

def delete_arc(text):
    """The fragment without its last timing group."""
    arcs = list(re.finditer(r"^( +)timing \(\) \{\n.*?^\1\}\n", text, re.DOTALL | re.MULTILINE))
    assert arcs, "no timing group to delete"
    return text[:arcs[-1].start()] + text[arcs[-1].end():]


def divide_row(text):
    """The fragment with the first row of its first cell_rise table divided by 10."""
    match = re.search(r'cell_rise \(.*?values \( \\\n +"([^"]+)"', text, re.DOTALL)
    row = ", ".join(f"{float(value) / 10:.7g}" for value in match.group(1).split(","))
    return text[:match.start(1)] + row + text[match.end(1):]


def drop_content(text):
    edited, count = re.subn(r"^ \* content: .*\n", "", text, flags=re.MULTILINE)
    assert count == 1
    return edited


def garble_content(text):
    """The content line with its last hex digit cut, one short of a SHA-256."""
    edited, count = re.subn(r"^( \* content: [0-9a-f]{63})[0-9a-f]$", r"\1", text, flags=re.MULTILINE)
    assert count == 1
    return edited


def edit_fragment(path, edit):
    path = Path(path)
    text = path.read_text()
    edited = edit(text)
    assert edited != text
    path.write_text(edited)
    return path


def without_cell(path, cell):
    """A Liberty file less one cell group, cut at its braces."""
    path = Path(path)
    text = path.read_text()
    match = re.search(rf"^( *)cell \({re.escape(cell)}\) \{{\n.*?^\1\}}\n", text, re.DOTALL | re.MULTILINE)
    assert match, f"{path}: no cell group of {cell}"
    path.write_text(text[:match.start()] + text[match.end():])
    return path
