import hashlib
import importlib.metadata
import json
from pathlib import Path

from . import kit, ngspice, refined

PACKAGE = Path(__file__).parent


def method_files():
    """Every source and deck template of the package, in a fixed order."""
    files = sorted(PACKAGE.rglob("*.py")) + sorted(PACKAGE.rglob("*.j2"))
    return [path for path in files if "__pycache__" not in path.parts]


def settings(config, full_name, corner):
    """The configuration that one cell, flavour and corner read, as sorted JSON."""
    # Every section and key counts unless it is taken out here, so a new method setting stales every
    # fragment. The lists of cells and flavours, the other targets' entries and the report settings
    # stay out, so adding a cell or a flavour leaves the committed fragments current.
    cell, flavour = kit.split_name(full_name)
    shared = {name: value for name, value in config.data.items()
              if name not in ("cells", "flavours", "refined", "reports", "sigma0_mV", "flavour_vt", "corners")}
    shared["grid"] = {**config.value("grid", dict), "loads_fF": {cell: config.loads(cell)}}
    shared["sigma0_mV"] = {flavour: config.number(f"sigma0_mV.{flavour}")}
    shared["flavour_vt"] = {flavour: config.text(f"flavour_vt.{flavour}")}
    shared["corners"] = [config.corner(corner)]
    return json.dumps(shared, sort_keys=True, separators=(",", ":"), default=str)


def digest(config, full_name, corner):
    """SHA-256 over everything that a cell's tables at one corner depend on."""
    _, flavour = kit.split_name(full_name)
    parts = []
    parts.append(("config", settings(config, full_name, corner).encode()))
    entry = refined.entry(config, full_name, corner)
    parts.append(("refined", json.dumps(entry, sort_keys=True).encode()))
    for path in method_files():
        parts.append((path.relative_to(PACKAGE.parent).as_posix(), path.read_bytes()))
    kit_liberty, _ = kit.kit_cell_text(config, full_name, corner)
    for name, path in (("netlist", kit.netlist_file(config, flavour)), ("cdl", kit.cdl_file(config, flavour)),
                       ("model", kit.model_file(config, corner)), ("osdi", kit.osdi_file(config)),
                       ("liberty", kit_liberty)):
        parts.append((name, bytes.fromhex(kit.file_hash(path))))
    parts.append(("ngspice", ngspice.version().encode()))
    for package in ("numpy", "scipy", "liberty-parser", "sympy", "Jinja2"):
        parts.append((package, importlib.metadata.version(package).encode()))
    total = hashlib.sha256()
    for name, data in parts:
        total.update(name.encode() + b"\0" + hashlib.sha256(data).digest())
    return total.hexdigest()
