import ast
import hashlib
import importlib.metadata
import json
from pathlib import Path

from . import kit, ngspice, refined

PACKAGE = Path(__file__).parent
ROOTS = ("characterise", "liberty")  # measure a cell and write its fragment


def method_files():
    """The sources that shape a fragment, in a fixed order: the modules that characterise and liberty import,
    directly or through each other, and the deck templates that those modules name. A report, a check or a
    new module outside this set leaves the committed fragments current."""
    found, waiting = {}, list(ROOTS)
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        path = module_path(name)
        found[name] = path
        waiting += sorted(package_imports(path, name))
    sources = sorted(found.values())
    texts = "".join(path.read_text() for path in sources)
    templates = [path for path in sorted(PACKAGE.rglob("*.j2")) if path.name in texts]
    return sources + templates


def module_path(name):
    path = PACKAGE.joinpath(*name.split("."))
    if path.with_suffix(".py").is_file():
        return path.with_suffix(".py")
    if (path / "__init__.py").is_file():
        return path / "__init__.py"
    raise ValueError(f"{PACKAGE}: no module {name}")


def package_imports(path, name):
    """Names of the package's own modules that one module imports."""
    own = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
    out = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if not isinstance(node, ast.ImportFrom) or node.level == 0:
            continue
        base = own[:len(own) - (node.level - 1)] if node.level > 1 else own
        parent = base + (node.module.split(".") if node.module else [])
        found = [".".join(parent)] if node.module and _exists(".".join(parent)) else []
        found += [".".join(parent + [alias.name]) for alias in node.names if _exists(".".join(parent + [alias.name]))]
        if not found:
            raise ValueError(f"{path}:{node.lineno}: no module {'.'.join(parent)}")
        out.update(found)
    return out


def _exists(name):
    try:
        module_path(name)
    except ValueError:
        return False
    return True


def settings(config, full_name, corner):
    """The configuration that one cell, flavour and corner read, as sorted JSON."""
    # Every section and key counts unless it is taken out here, so a new method setting stales every
    # fragment. The lists of cells and flavours, the other targets' entries, the report settings and the
    # timed-path cases stay out, so adding a cell, a flavour or a path case leaves the committed fragments
    # current.
    cell, flavour = kit.split_name(full_name)
    shared = {name: value for name, value in config.data.items()
              if name not in ("cells", "flavours", "refined", "reports", "paths", "sigma0_mV", "flavour_vt", "corners")}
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
