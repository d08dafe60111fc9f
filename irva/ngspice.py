import functools
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path


def spiceinit(osdi):
    return f"set num_threads=1\nosdi {osdi}\n"


@functools.lru_cache(maxsize=1)
def version():
    """First banner line of `ngspice -v`; it goes into every deck, so an upgrade misses the cache."""
    result = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = [line.strip("* ").strip() for line in result.stdout.splitlines()
             if "ngspice-" in line or "Compiled with" in line]
    if result.returncode != 0 or not lines:
        raise RuntimeError("cannot read the ngspice version from `ngspice -v`")
    return ", ".join(lines)


def binary():
    path = shutil.which("ngspice")
    if path is None:
        raise RuntimeError("ngspice is not on PATH")
    return path


# LOG LINES

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\.meas\w*\s+\w+\s+(\w+)\b.*failed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^Error:\s*measure\s+(\w+)", re.IGNORECASE)
MODEL_ISSUE = re.compile(r"^Warning:\s*Model issue on line (\d+)", re.IGNORECASE)
ERROR_ON_LINE = re.compile(r"^Error on line (\d+)", re.IGNORECASE)
NETLIST_LINE = re.compile(r"^Netlist line no\.\s*(\d+)", re.IGNORECASE)
MODEL_CARD = re.compile(r"^\.model\s+(\S+)", re.IGNORECASE)
UNRECOGNIZED = re.compile(r"unrecognized parameter \(([^)]*)\)", re.IGNORECASE)
TIMESTEP = re.compile(r"Timestep too small", re.IGNORECASE)
# a value that did not parse, or a name that has no definition
NOT_PARSED = re.compile(r"unknown parameter|Undefined parameter|Expression err|Could not set|can't parse"
                        r"|cannot parse|could not parse|can't find model|unable to find definition|bad type"
                        r"|syntax error", re.IGNORECASE)
# lines that follow an error already named on another line
FOLLOWING = re.compile(r"Simulation interrupted due to error|incomplete or empty netlist|no \"?\.plot"
                       r"|no simulations run|simulation\(s\) aborted|fatal error in ngspice|Cannot compute substitute",
                       re.IGNORECASE)
ERROR = re.compile(r"\b(error|fatal|abort|aborted)\b", re.IGNORECASE)
WARNING = re.compile(r"\bwarn(ing)?\b", re.IGNORECASE)


@dataclass(frozen=True)
class Problem:
    """A log line that fails the deck, with the netlist line that ngspice names."""
    text: str
    line: int | None = None
    model_card: bool = False  # ngspice names the first line of a .model card
    first: bool = True  # False for lines that only follow another error


@dataclass
class Log:
    values: dict
    missing: list
    problems: list
    warnings: list = field(default_factory=list)

    @property
    def timestep(self):
        return any(TIMESTEP.search(problem.text) for problem in self.problems)


def read_log(text, expected, ignored):
    """Sort every line of an ngspice log into measures, problems and warnings.

    A model parameter that ngspice ignores is a warning only when it is in `ignored`; any other one fails the
    deck, as does every line that looks like an error and is not a failed measure.
    """
    ignored = {name.lower() for name in ignored}
    values, failed, problems, warnings = {}, set(), [], []
    line_number, model, in_model, echo = None, None, False, False
    for raw in text.splitlines():
        line = raw.strip()

        # block context
        if not line:
            line_number, model, in_model, echo = None, None, False, False
            continue
        if echo:
            echo = False
            if raw[0].isspace():
                card = MODEL_CARD.match(line)
                if in_model and card:
                    model = card.group(1)
                continue
        if line.startswith("Circuit:"):
            continue
        match = MODEL_ISSUE.match(line)
        if match:
            line_number, model, in_model, echo = int(match.group(1)), None, True, True
            continue
        match = ERROR_ON_LINE.match(line)
        if match:
            line_number, in_model, echo = int(match.group(1)), False, True
            problems.append(Problem(line, line_number, first=False))
            continue
        match = NETLIST_LINE.match(line)
        if match:
            line_number, in_model = int(match.group(1)), False
            problems.append(Problem(line, line_number, first=False))
            continue

        # measures
        match = MEASURE.match(line)
        if match and match.group(1) in expected:
            name, value = match.groups()
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                problems.append(Problem(f"measure {name} reads {value!r}"))
            elif name in values and values[name] != number:
                problems.append(Problem(f"measure {name} printed twice, {values[name]!r} and {number!r}"))
            else:
                values[name] = number
            continue
        match = FAILED_MEASURE.match(line) or MEASURE_ERROR.match(line)
        if match:
            if match.group(1) in expected:
                failed.add(match.group(1))
            else:
                problems.append(Problem(line))
            continue

        # problems and warnings
        match = UNRECOGNIZED.search(line)
        if match and in_model and match.group(1).lower() in ignored:
            warnings.append(f"model {model}: {line}")
        elif match and in_model:
            problems.append(Problem(f"model {model}: {line}, and {match.group(1)} is not in "
                                    "ngspice.ignored_model_parameters", line_number, True))
        elif match:
            problems.append(Problem(line, line_number))
        elif TIMESTEP.search(line) or NOT_PARSED.search(line):
            problems.append(Problem(line, line_number, in_model))
        elif FOLLOWING.search(line):
            problems.append(Problem(line, line_number, in_model, first=False))
        elif ERROR.search(line):
            problems.append(Problem(line, line_number, in_model))
        elif in_model:
            warnings.append(f"model {model}: {line}")
        elif WARNING.search(line):
            warnings.append(line)

    missing = [name for name in expected if name not in values or name in failed]
    return Log(values, missing, problems, warnings)


# OPERATING POINT

NODE_HEADER = re.compile(r"^Node\s+Voltage$")
NODE_LINE = re.compile(r"^(\S+)\s+(\S+)$")


def read_operating_point(text, source):
    """Node voltages of an operating point that ngspice printed in batch mode, by node name."""
    voltages, reading = {}, False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not reading:
            reading = bool(NODE_HEADER.match(line))
            continue
        if line.startswith("----"):
            continue
        if not line:
            break
        match = NODE_LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{source} line {number}: {line!r} is not a node and its voltage")
        voltages[match.group(1)] = value
    if not voltages:
        raise ValueError(f"{source}: no node voltage of the operating point")
    return voltages


# WHERE A PROBLEM IS

INCLUDE = re.compile(r"^\.(?:include|inc|lib)\s+(\S+)", re.IGNORECASE)
HINT = re.compile(r"[\[(]([^\])]+)[\])]|Expression err:\s*(\S+)", re.IGNORECASE)


def describe(problems, deck):
    """One message for the problems of a deck, each with the file and line that ngspice names."""
    shown = [problem for problem in problems if problem.first] or problems
    parts = []
    for problem in dict.fromkeys(shown):
        text = problem.text if len(problem.text) <= 120 else problem.text[:117] + "..."
        where = locate(problem, deck) if problem.line is not None else None
        parts.append(f"{where}: {text}" if where else text)
    return "; ".join(parts)


def locate(problem, deck):
    """ngspice numbers the lines of every included file from one, so look for the file whose line starts a card,
    and where both do, for the one whose card holds the name or value that the message quotes."""
    deck = Path(deck)
    sources = [deck] + included(deck)
    cards = {path: _card(path, problem.line, problem.model_card) for path in sources}
    found = [path for path in sources if cards[path] is not None]
    hint = HINT.search(problem.text)
    if len(found) > 1 and hint:
        quoted = (hint.group(1) or hint.group(2)).lower()
        found = [path for path in found if quoted in cards[path].lower()] or found
    if len(found) == 1:
        return f"{found[0]} line {problem.line}"
    return f"line {problem.line} of " + " or ".join(str(path) for path in found or sources)


def included(deck):
    files = []
    for line in deck.read_text(errors="replace").splitlines():
        match = INCLUDE.match(line.strip())
        if match:
            path = Path(match.group(1).strip("'\""))
            files.append(path if path.is_absolute() else deck.parent / path)
    return files


def _card(path, number, model_card):
    """The card that starts on a line of a file, with its continuation lines, or None."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError:
        return None
    if not 1 <= number <= len(lines):
        return None
    first = lines[number - 1].strip()
    if not first or first[0] in "+*" or (model_card and not MODEL_CARD.match(first)):
        return None
    card = [first]
    for line in lines[number:]:
        line = line.strip()
        if line.startswith("+"):
            card.append(line[1:])
        elif line and not line.startswith("*"):
            break
    return " ".join(card)
