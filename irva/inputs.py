import hashlib
import importlib.metadata
import tomllib
from pathlib import Path

from . import kit, ngspice

PACKAGE = Path(__file__).parent


def method_files():
    """Every source and deck template of the package, in a fixed order."""
    files = sorted(PACKAGE.rglob("*.py")) + sorted(PACKAGE.rglob("*.j2"))
    return [path for path in files if "__pycache__" not in path.parts]


def digest(config, full_name, corner):
    """SHA-256 over everything that a cell's tables at one corner depend on."""
    _, flavour = kit.split_name(full_name)
    parts = []
    parts.append(("config", Path(config.source).read_bytes()))
    refined = Path(config.text("refined"))
    entry = {}
    if refined.is_file():
        entry = tomllib.loads(refined.read_text()).get(full_name, {}).get(corner, {})
    parts.append(("refined", repr(sorted(entry.items())).encode()))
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
