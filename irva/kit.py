import glob
import gzip
import hashlib
import re
from functools import lru_cache
from pathlib import Path

from .config import ConfigError

KITS = ("asap7",)


class KitError(Exception):
    pass


def check_kit(config):
    kit = config.text("kit")
    if kit not in KITS:
        raise KitError(f"kit '{kit}' is not supported; Irva knows {', '.join(KITS)}")
    return kit


def cell_name(cell, flavour):
    return f"{cell}_ASAP7_75t_{flavour}"


def split_name(full_name):
    match = re.fullmatch(r"(\w+)_ASAP7_75t_(R|L|SL)", full_name)
    if not match:
        raise KitError(f"'{full_name}' is not an ASAP7 7.5-track cell name")
    return match.group(1), match.group(2)


def existing(path, what):
    if not Path(path).is_file():
        raise KitError(f"{what} not found: {path}")
    return str(path)


def netlist_file(config, flavour):
    check_kit(config)
    return existing(config.path("netlist", flavour=flavour), f"kit netlist of flavour {flavour}")


def cdl_file(config, flavour):
    check_kit(config)
    return existing(config.path("cdl", flavour=flavour), f"kit CDL of flavour {flavour}")


def osdi_file(config):
    check_kit(config)
    return existing(config.path("osdi"), "BSIM-CMG OSDI library")


def model_file(config, corner):
    check_kit(config)
    path = config.expand(config.corner(corner)["model"], f"corners.{corner}.model")
    existing(path, f"model file of corner {corner}")
    check_model(path)
    return path


# ngspice reads the leading number of a word and drops what follows it without a word (2.1x4265 is 2.1)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
MODEL_PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def check_model(path):
    """Every parameter value of a model file must read whole as a number."""
    _check_model(str(path), Path(path).stat().st_mtime_ns)


@lru_cache(maxsize=None)
def _check_model(path, mtime):
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.split("$")[0]
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        for name, value in MODEL_PARAMETER.findall(text):
            if not NUMBER.fullmatch(value):
                raise KitError(f"{path}:{number}: cannot read the value '{value}' of parameter {name}")


def file_hash(path):
    return _hash(str(path), Path(path).stat().st_mtime_ns)


@lru_cache(maxsize=None)
def _hash(path, mtime):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_text(path):
    data = Path(path).read_bytes()
    if str(path).endswith(".gz"):
        data = gzip.decompress(data)
    return data.decode("latin-1")


# KIT LIBERTY

def liberty_files(config, flavour, corner):
    check_kit(config)
    try:
        vt = config.text(f"flavour_vt.{flavour}")
    except ConfigError as error:
        raise KitError(str(error)) from error
    process = config.corner(corner)["process"]
    pattern = config.path("liberty", vt=vt, process=process)
    files = sorted(glob.glob(pattern))
    if not files:
        raise KitError(f"no kit Liberty matches {pattern}")
    return files


@lru_cache(maxsize=64)
def _library_text(path):
    return read_text(path)


def kit_cell_text(config, full_name, corner):
    """Text of the kit's cell group; the newest file wins where two hold the cell."""
    _, flavour = split_name(full_name)
    found = []
    for path in liberty_files(config, flavour, corner):
        text = _library_text(path)
        start = re.search(r"\n\s*cell\s*\(\s*\"?" + re.escape(full_name) + r"\"?\s*\)\s*\{", text)
        if start:
            found.append((path, text, start))
    if not found:
        raise KitError(f"cell {full_name} is in no kit Liberty of flavour {flavour} at {corner}")
    path, text, start = found[-1]
    return path, _group_text(text, start.start() + 1)


def _group_text(text, start):
    depth = 0
    opened = False
    for index in range(text.index("{", start), len(text)):
        char = text[index]
        if char == "{":
            depth += 1
            opened = True
        elif char == "}":
            depth -= 1
            if opened and depth == 0:
                return text[start:index + 1]
    raise KitError("unbalanced braces in kit Liberty")


def kit_header_text(path):
    text = _library_text(path)
    match = re.search(r"library\s*\([^)]*\)\s*\{", text)
    if not match:
        raise KitError(f"{path}: no library group")
    end = re.search(r"\n\s*(lu_table_template|power_lut_template|cell)\s*\(", text[match.end():])
    if not end:
        raise KitError(f"{path}: no end of the library header")
    return text[match.end():match.end() + end.start()]
