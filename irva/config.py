import math
import os
import tomllib
from pathlib import Path


class ConfigError(Exception):
    pass


class Config:
    def __init__(self, data, source):
        self.data = data
        self.source = str(source)

    def value(self, key, kind):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise ConfigError(f"{self.source}: missing key '{key}'")
            node = node[part]
        return _checked(key, node, kind, self.source)

    def number(self, key):
        return self.value(key, float)

    def count(self, key):
        return self.value(key, int)

    def text(self, key):
        return self.value(key, str)

    def numbers(self, key):
        return self.value(key, list[float])

    def texts(self, key):
        return self.value(key, list[str])

    def path(self, key, **fields):
        text = self.text(key).format(**fields) if fields else self.text(key)
        return self.expand(text, key)

    def expand(self, text, key):
        missing = [name for name in ("PDK_ROOT", "FLOW_HOME") if f"${name}" in text and not os.environ.get(name)]
        if missing:
            raise ConfigError(f"{self.source}: '{key}' needs ${missing[0]}, which is not set")
        return os.path.expandvars(text)

    def corners(self):
        corners = self.value("corners", list)
        names = []
        for index, corner in enumerate(corners):
            if not isinstance(corner, dict):
                raise ConfigError(f"{self.source}: corners[{index}] is not a table")
            for key, kind in (("name", str), ("process", str), ("model", str), ("vdd", float), ("temperature", float)):
                if key not in corner:
                    raise ConfigError(f"{self.source}: missing key 'corners[{index}].{key}'")
                _checked(f"corners[{index}].{key}", corner[key], kind, self.source)
            names.append(corner["name"])
        if len(set(names)) != len(names):
            raise ConfigError(f"{self.source}: corner names repeat in 'corners'")
        return corners

    def corner(self, name):
        for corner in self.corners():
            if corner["name"] == name:
                return corner
        raise ConfigError(f"{self.source}: no corner named '{name}' in 'corners'")

    def check_target(self, cell, flavour, corner):
        """Refuse a cell, flavour or corner that the configuration does not list."""
        for key, name, known in (("cells", cell, self.texts("cells")), ("flavours", flavour, self.texts("flavours")),
                                 ("corners", corner, [entry["name"] for entry in self.corners()])):
            if name not in known:
                raise ConfigError(f"{self.source}: '{name}' is not in '{key}' ({', '.join(known)})")

    def loads(self, cell):
        return self.numbers(f"grid.loads_fF.{cell}")

    def sigma0_volts(self, flavour):
        millivolts = self.number(f"sigma0_mV.{flavour}")
        if millivolts <= 0:
            raise ConfigError(f"{self.source}: 'sigma0_mV.{flavour}' must be positive")
        return millivolts * 1e-3


def _checked(key, node, kind, source):
    if kind is float:
        if isinstance(node, bool) or not isinstance(node, (int, float)) or not math.isfinite(node):
            raise ConfigError(f"{source}: '{key}' must be a number, not {node!r}")
        return float(node)
    if kind is int:
        if isinstance(node, bool) or not isinstance(node, int):
            raise ConfigError(f"{source}: '{key}' must be a whole number, not {node!r}")
        return node
    if kind is str:
        if not isinstance(node, str) or not node:
            raise ConfigError(f"{source}: '{key}' must be a non-empty string, not {node!r}")
        return node
    if kind == list[float]:
        if not isinstance(node, list) or not node:
            raise ConfigError(f"{source}: '{key}' must be a non-empty list of numbers")
        return [_checked(f"{key}[{index}]", item, float, source) for index, item in enumerate(node)]
    if kind == list[str]:
        if not isinstance(node, list) or not node:
            raise ConfigError(f"{source}: '{key}' must be a non-empty list of strings")
        return [_checked(f"{key}[{index}]", item, str, source) for index, item in enumerate(node)]
    if not isinstance(node, kind):
        raise ConfigError(f"{source}: '{key}' has the wrong type")
    return node


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration file not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from error
    return Config(data, path)
