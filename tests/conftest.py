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
