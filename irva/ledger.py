import json
from pathlib import Path

FIELDS = ("decks", "cached", "ngspice_seconds", "wall_seconds")


def path(out, corner, cell):
    return Path(out) / corner / f"{cell}.steps.jsonl"


def entry(run, workers, stats):
    """One line: the run's name, the workers, and every step's decks, cached decks and seconds."""
    return {"run": run, "workers": workers,
            "steps": {step: {field: figures[field] for field in FIELDS} for step, figures in sorted(stats.items())}}


def append(where, line):
    where = Path(where)
    where.parent.mkdir(parents=True, exist_ok=True)
    with where.open("a") as stream:
        stream.write(json.dumps(line, sort_keys=True) + "\n")


def read(where, run):
    """The lines of one run, each checked; a garbled line stops the report with its file and line."""
    where = Path(where)
    if not where.is_file():
        raise FileNotFoundError(f"{where} not found; `irva characterise` writes it")
    lines = []
    for number, text in enumerate(where.read_text().splitlines(), start=1):
        at = f"{where}:{number}"
        try:
            line = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError(f"{at}: not a JSON line ({error})") from error
        if not isinstance(line, dict) or set(line) != {"run", "workers", "steps"}:
            raise ValueError(f"{at}: a line holds run, workers and steps only")
        if not isinstance(line["workers"], int) or isinstance(line["workers"], bool) or line["workers"] < 1:
            raise ValueError(f"{at}: workers must be a whole number of at least 1, not {line['workers']!r}")
        if not isinstance(line["steps"], dict) or not line["steps"]:
            raise ValueError(f"{at}: steps must be a table of steps")
        for step, figures in line["steps"].items():
            if not isinstance(figures, dict) or set(figures) != set(FIELDS):
                raise ValueError(f"{at}: step {step} must hold {', '.join(FIELDS)}")
            for field in FIELDS:
                value = figures[field]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
                    raise ValueError(f"{at}: step {step} {field} must be a number of at least 0, not {value!r}")
            if figures["cached"] > figures["decks"]:
                raise ValueError(f"{at}: step {step} has more cached decks ({figures['cached']}) than decks "
                                 f"({figures['decks']})")
        if line["run"] == run:
            lines.append(line)
    if not lines:
        raise ValueError(f"{where}: no invocation of run {run}")
    return lines


def totals(lines):
    """Per step over every invocation: decks run, decks cached, ngspice seconds, wall seconds, and the
    parallel efficiency, ngspice seconds over the sum of wall seconds times workers."""
    out = {}
    for line in lines:
        for step, figures in line["steps"].items():
            total = out.setdefault(step, {"invocations": 0, "decks_run": 0, "cached": 0, "ngspice_s": 0.0,
                                          "wall_s": 0.0, "worker_s": 0.0})
            total["invocations"] += 1
            total["decks_run"] += figures["decks"] - figures["cached"]
            total["cached"] += figures["cached"]
            total["ngspice_s"] += figures["ngspice_seconds"]
            total["wall_s"] += figures["wall_seconds"]
            total["worker_s"] += figures["wall_seconds"] * line["workers"]
    for total in out.values():
        total["efficiency"] = total["ngspice_s"] / total["worker_s"] if total["worker_s"] > 0 else float("nan")
    return out
