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
