import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Every recipe with a pipe. The first ones are run here with the irva command replaced by
# `false`; check and all run the whole suite and ngspice, so only the shell flags guard them.
RUN_HERE = ("characterise", "refine")
NOT_RUN = ("check",)
PIPE = re.compile(r"(?<!\|)\|(?!\|)")


def database():
    """make's own view of the Makefile, read without running any recipe."""
    result = subprocess.run(["make", "-pRrq", "-C", str(ROOT), ":"], capture_output=True, text=True)
    assert "# Variables" in result.stdout, result.stderr
    return result.stdout


def recipes(text):
    rules, target = {}, None
    for line in text.splitlines():
        if line.startswith("\t") and target:
            rules[target] += line[1:] + "\n"
        elif match := re.match(r"^([^\s#:=][^:=]*):(?![:=])", line):
            target = match.group(1).strip()
            rules[target] = ""
        elif not line.startswith("#"):
            target = None
    return rules


def test_every_pipe_fails_on_any_stage():
    text = database()
    piped = sorted(target for target, recipe in recipes(text).items() if PIPE.search(recipe))
    assert piped == sorted(RUN_HERE + NOT_RUN), "a new recipe with a pipe needs a run in this file"
    assert re.search(r"^SHELL := /bin/bash$", text, re.MULTILINE)
    flags = re.search(r"^\.SHELLFLAGS := (.*)$", text, re.MULTILINE)
    assert flags and "-o pipefail" in flags.group(1), "recipes run without pipefail"


@pytest.mark.parametrize("target", RUN_HERE)
def test_failing_list_stops_make(target):
    result = subprocess.run(["make", "-C", str(ROOT), "-o", "venv", target, "IRVA=false", "JOBS=1"],
                            capture_output=True, text=True)
    assert "false list targets" in result.stdout
    assert result.returncode != 0, result.stdout + result.stderr
    assert "[Makefile:" in result.stderr and f"{target}] Error" in result.stderr


def test_mapping_runs_after_the_read_back():
    rules = recipes(database())
    steps = re.findall(r"\bstep (\S+)", rules["check"])
    assert steps[steps.index("readback") + 1:steps.index("paths")] == ["map"], steps
    library = rules["library"].splitlines()
    assert library.index("$(IRVA) map") == library.index("$(IRVA) readback --fresh $$($(IRVA) list cells)") + 1
