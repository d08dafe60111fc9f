import re
from dataclasses import dataclass

from . import kit
from .decks import Thresholds
from .kit import KitError

# attributes that every written library takes from the kit, by Liberty name
MATCHED = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
    "default_operating_conditions",
)


@dataclass
class Header:
    source: str
    simple: dict
    voltage_map: list
    operating_conditions: list

    def number(self, name):
        if name not in self.simple:
            raise KitError(f"{self.source}: header has no {name}")
        try:
            return float(self.simple[name])
        except ValueError:
            raise KitError(f"{self.source}: {name} is not a number ({self.simple[name]})") from None

    def thresholds(self):
        return Thresholds(
            input_rise=self.number("input_threshold_pct_rise"),
            input_fall=self.number("input_threshold_pct_fall"),
            output_rise=self.number("output_threshold_pct_rise"),
            output_fall=self.number("output_threshold_pct_fall"),
            slew_lower_rise=self.number("slew_lower_threshold_pct_rise"),
            slew_upper_rise=self.number("slew_upper_threshold_pct_rise"),
            slew_lower_fall=self.number("slew_lower_threshold_pct_fall"),
            slew_upper_fall=self.number("slew_upper_threshold_pct_fall"),
            slew_derate=self.number("slew_derate_from_library"),
        )

    def matched(self):
        return {name: self.simple[name] for name in MATCHED}

    def condition_values(self):
        """Operating conditions by value; kit files of one corner name them differently."""
        values = []
        for group in self.operating_conditions:
            pairs = dict(re.findall(r"(\w+)\s*:\s*([^;]+);", group))
            values.append(tuple(sorted((name, float(value)) for name, value in pairs.items())))
        return sorted(values)

    def comparable(self):
        matched = {name: value for name, value in self.matched().items() if name != "default_operating_conditions"}
        return matched, sorted(self.voltage_map), self.condition_values()


def parse_header(text, source):
    simple = {}
    for name, value in re.findall(r"^\s*(\w+)\s*:\s*([^;{}]+?)\s*;", text, re.MULTILINE):
        simple[name] = value.strip().strip('"')
    for name, value in re.findall(r"^\s*(capacitive_load_unit)\s*\(([^)]*)\)\s*;", text, re.MULTILINE):
        simple[name] = value.replace(" ", "")
    voltage_map = re.findall(r"^\s*voltage_map\s*\(\s*(\w+)\s*,\s*([-+0-9.eE]+)\s*\)\s*;", text, re.MULTILINE)
    conditions = re.findall(r"(operating_conditions\s*\(\s*[^)\s]+\s*\)\s*\{[^}]*\})", text)
    missing = [name for name in MATCHED if name not in simple]
    if missing:
        raise KitError(f"{source}: kit header lacks {', '.join(missing)}")
    if not voltage_map or not conditions:
        raise KitError(f"{source}: kit header lacks voltage_map or operating_conditions")
    return Header(source, simple, voltage_map, conditions)


def kit_header(config, full_names, corner):
    """Header of the kit Liberty files that hold these cells; they must agree."""
    headers = {}
    for full_name in full_names:
        path, _ = kit.kit_cell_text(config, full_name, corner)
        if path not in headers:
            headers[path] = parse_header(kit.kit_header_text(path), path)
    first = next(iter(headers.values()))
    for header in headers.values():
        if header.comparable() != first.comparable():
            raise KitError(f"kit headers differ between {first.source} and {header.source}")
    return first
