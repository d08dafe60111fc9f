import math
import tomllib
from pathlib import Path

from . import files, kit
from .config import ConfigError

KEYS = ("slews_ps", "loads_ff")
SIGMA_KEYS = ("sigma_slews_ps", "sigma_loads_ff")


def path(config):
    """The refined file that the configuration names, relative to the configuration's own folder."""
    named = Path(config.expand(config.text("refined"), "refined"))
    if named.is_absolute():
        return named
    return Path(config.source).parent / named


def read(config):
    """Every entry of the refined file, checked against the configuration."""
    source = path(config)
    if not source.is_file():
        raise ConfigError(f"{source}: refined indices not found (key 'refined' of {config.source})")
    try:
        data = tomllib.loads(source.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{source}: not valid TOML ({error})") from error
    return checked(config, data, source)


def checked(config, data, source):
    cells = {kit.cell_name(cell, flavour) for flavour in config.texts("flavours") for cell in config.texts("cells")}
    corners = [corner["name"] for corner in config.corners()]
    sigma_corner = config.text("grid.sigma_corner")
    out = {}
    for full_name, tables in data.items():
        if full_name not in cells:
            raise ConfigError(f"{source}: {full_name} is not a cell of 'cells' and 'flavours' in {config.source}")
        if not isinstance(tables, dict):
            raise ConfigError(f"{source}: {full_name} must be a table of corners, not {_shown(tables)}")
        for corner, entry in tables.items():
            where = f"{full_name}.{corner}"
            if corner not in corners:
                raise ConfigError(f"{source}: {where} names no corner of 'corners' in {config.source}")
            if not isinstance(entry, dict):
                raise ConfigError(f"{source}: {where} must be a table, not {_shown(entry)}")
            expected = KEYS + SIGMA_KEYS if corner == sigma_corner else KEYS
            for name in entry:
                if name in SIGMA_KEYS and name not in expected:
                    raise ConfigError(f"{source}: {where}.{name} belongs to the sigma corner {sigma_corner} "
                                      f"('grid.sigma_corner' in {config.source}) only")
                if name not in expected:
                    raise ConfigError(f"{source}: {where}.{name} is not a key of a refined entry "
                                      f"({', '.join(expected)})")
            for name in expected:
                if name not in entry:
                    raise ConfigError(f"{source}: {where}.{name} is missing")
            out.setdefault(full_name, {})[corner] = {name: _axis(entry[name], f"{where}.{name}", source)
                                                     for name in expected}
    return out


def _axis(values, key, source):
    if not isinstance(values, list):
        raise ConfigError(f"{source}: {key} must be a list of numbers, not {_shown(values)}")
    if len(values) < 2:
        raise ConfigError(f"{source}: {key} must hold at least two numbers, not {len(values)}")
    axis = []
    for index, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ConfigError(f"{source}: {key}[{index}] must be a number, not {_shown(value)}")
        if not math.isfinite(value):
            raise ConfigError(f"{source}: {key}[{index}] must be finite, not {_shown(value)}")
        if value <= 0:
            raise ConfigError(f"{source}: {key}[{index}] must be positive, not {_shown(value)}")
        if axis and value <= axis[-1]:
            raise ConfigError(f"{source}: {key}[{index}] must be greater than {_number(axis[-1])}, "
                              f"not {_shown(value)}")
        axis.append(float(value))
    return axis


def _shown(value):
    """A value as TOML spells it, so an error quotes the file."""
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float):
        return _number(value)
    if isinstance(value, list):
        return "[" + ", ".join(_shown(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{name} = {_shown(item)}" for name, item in value.items()) + "}"
    return str(value)


def entry(config, full_name, corner):
    """The indices of one cell and corner; a missing entry stops the run."""
    data = read(config)
    if corner not in data.get(full_name, {}):
        cell, flavour = kit.split_name(full_name)
        raise ConfigError(f"{path(config)}: no entry {full_name}.{corner} "
                          f"(run irva refine {cell} --flavour {flavour} --corner {corner})")
    return data[full_name][corner]


# WRITING

def _number(value):
    if math.isfinite(value) and float(value).is_integer() and abs(value) < 1e15:
        return str(int(value))
    return repr(float(value))


def text(data, head):
    lines = [head.rstrip("\n")]
    for full_name in sorted(data):
        for corner in sorted(data[full_name]):
            lines.append(f"\n[{full_name}.{corner}]")
            for name in sorted(data[full_name][corner]):
                lines.append(f"{name} = [{', '.join(_number(value) for value in data[full_name][corner][name])}]")
    return "\n".join(lines) + "\n"


def write(config, full_name, corner, indices, head):
    """Replace one cell's entry at one corner. Every other entry is checked first, and so is the new text."""
    data = read(config)
    data.setdefault(full_name, {})[corner] = {name: [float(value) for value in values]
                                              for name, values in indices.items()}
    written = text(data, head)
    checked(config, tomllib.loads(written), path(config))
    return files.write_atomic(path(config), written)
