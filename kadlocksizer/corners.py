import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from kadlocksizer.errors import ToolError
from kadlocksizer.files import read_toml

KIT_LIBRARIES = {"sky130A": "libs.tech/combined/sky130.lib.spice"}
XHIGH_PO_MODELS = {"sky130A": "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice"}
XHIGH_PO_SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
SIMULATOR_TNOM = 27.0
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = {None: "nom", "nominal": "nom", "high": "high", "low": "low"}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


class CornerError(ToolError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    params: dict = field(default_factory=dict)
    seed: int = None


def _entries(path, root, parents):
    """The [[corner]] entries of the files that a file includes, in their order, then its own, each with
    the file that holds it."""
    if path.resolve() in parents:
        raise CornerError(f"{path} includes itself")
    table = read_toml(path, "corners", CornerError)
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    if not isinstance(included, list) or not all(isinstance(name, str) for name in included):
        raise CornerError(f"{path}: include should name a file or a list of files, not {table['include']!r}")
    entries = []
    for name in included:
        other = root / name
        if not other.is_file():
            raise CornerError(f"{path}: the included file {other} is missing")
        entries += _entries(other, root, (*parents, path.resolve()))
    own = table.get("corner", [])
    if not isinstance(own, list):
        raise CornerError(f"{path}: corner should be an array of [[corner]] tables")
    return entries + [(entry, path) for entry in own]


def _corner(entry, path):
    try:
        name = entry["name"]
        process = entry["process"]
        vdd = float(entry["vdd"])
        temp = float(entry["temp"])
    except (KeyError, TypeError, ValueError) as error:
        raise CornerError(f"{path}: a corner lacks name, process, vdd or temp ({error})") from error
    if process not in PROCESSES:
        raise CornerError(f"{path}: corner {name} has an unknown process '{process}'")
    levels = []
    for key in ("res", "cap"):
        if entry.get(key) not in LEVELS:
            raise CornerError(f"{path}: corner {name} has an unknown {key} level '{entry.get(key)}'")
        levels.append(LEVELS[entry.get(key)])
    return Corner(name, process, vdd, temp, levels[0], levels[1], dict(entry.get("params", {})))


def load(path, root="."):
    """The corners of a file by name, those of its included files first. An included file is named by its
    path from the project root, as signoff reads it."""
    path = Path(path)
    corners = {}
    for entry, source in _entries(path, Path(root), ()):
        corner = _corner(entry, source)
        if corner.name in corners:
            raise CornerError(f"{source}: corner {corner.name} is defined twice in {path} and the files it includes")
        corners[corner.name] = corner
    if not corners:
        raise CornerError(f"{path}: no [[corner]] entries")
    return corners


def kit_root(kit):
    if kit not in KIT_LIBRARIES:
        raise CornerError(f"unknown kit '{kit}': the tool knows {', '.join(sorted(KIT_LIBRARIES))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    return Path(root) / kit


def library(kit):
    path = kit_root(kit) / KIT_LIBRARIES[kit]
    if not path.is_file():
        raise CornerError(f"the kit's model library {path} is missing")
    return path


def model_lines(corner, kit, mismatch=False):
    """The kit's library section for the process, with the corner's resistor and capacitor files."""
    path = library(kit)
    section = f"{corner.process}_mm" if mismatch else corner.process
    match = re.search(rf"^\.lib {section}\n(.*?)^\.endl {section}\b", path.read_text(), re.M | re.S)
    if not match:
        raise CornerError(f"{path}: no section '{section}'")
    body = match.group(1)
    body = body.replace("parameters_res_nom.spice", f"parameters_res_{corner.res}.spice")
    body = body.replace("parameters_cap_nom.spice", f"parameters_cap_{corner.cap}.spice")
    body = body.replace("res_typical__cap_typical", f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}")
    lines = []
    for line in body.splitlines():
        include = re.match(r"^\.include\s+(\S+)", line)
        if include:
            target = path.parent / include.group(1)
            if not target.is_file():
                raise CornerError(f"{path}: section '{section}' names {target}, which is missing")
            line = f".include {target}"
        lines.append(line)
    return lines


def body_coefficients(path):
    """tc1 and tc2 of the rbody instance in the kit's ngspice model of res_xhigh_po, about the simulator's TNOM."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"the kit's ngspice model {path} is missing")
    instances = []
    current = None
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and current is not None:
            current.append(line[1:])
        elif re.match(r"rbody\s", line, re.I):
            current = [line]
            instances.append(current)
        else:
            current = None
    if len(instances) != 1:
        raise CornerError(f"{path}: expected one rbody instance, found {len(instances)}")
    statement = " ".join(instances[0])
    coefficients = []
    for name in ("tc1", "tc2"):
        match = re.search(rf"\b{name}\s*=\s*(\S+)", statement, re.I)
        try:
            coefficients.append(float(match.group(1)))
        except (AttributeError, ValueError) as error:
            raise CornerError(f"{path}: the rbody instance has no numeric {name}") from error
    return tuple(coefficients)


def sheet_line(models):
    """The res_xhigh_po sheet resistance of the included resistor corner file, as its base and its tail."""
    files = [Path(line.split()[1]) for line in models if re.match(r"\.include\s+\S*parameters_res_\w+\.spice$", line)]
    if len(files) != 1:
        raise CornerError(f"the model lines include {len(files)} resistor corner files, not one")
    pattern = rf"^\.param\s+{XHIGH_PO_SHEET}\s*=\s*\{{([^{{}}]+)\}}(.*)$"
    match = re.search(pattern, files[0].read_text(), re.M)
    if not match:
        raise CornerError(f"{files[0]}: no line for {XHIGH_PO_SHEET}")
    return match.group(1).strip(), match.group(2).strip()


def xhigh_po_body(corner, kit, models):
    """ngspice 45 drops the temperature coefficients of the combined library's .model card for the
    voltage-dependent body of res_xhigh_po, so we scale its sheet resistance at the corner's temperature."""
    tc1, tc2 = body_coefficients(kit_root(kit) / XHIGH_PO_MODELS[kit])
    base, tail = sheet_line(models)
    delta = corner.temp - SIMULATOR_TNOM
    factor = 1 + tc1 * delta + tc2 * delta**2
    # ngspice 45 ignores a later plain .param for a name first defined with a GAUSS term, so we keep the kit's tail.
    return [f"* res_xhigh_po body at {corner.temp:g} C",
            f".param {XHIGH_PO_SHEET} = {{({base})*({factor:.10g})}} {tail}".rstrip()]


def header(corner, kit, mismatch=False):
    """The corner's models, temperature and parameters. A corner with a seed loads the kit's mismatch section
    with that seed."""
    lines = [f"* corner {corner.name}"]
    if corner.seed is not None:
        if isinstance(corner.seed, bool) or not isinstance(corner.seed, int) or corner.seed < 1:
            raise CornerError(f"corner {corner.name}: the seed must be a positive integer, not {corner.seed!r}")
        lines.append(f".option seed={corner.seed}")
    lines.extend(model_lines(corner, kit, mismatch or corner.seed is not None))
    lines.extend(xhigh_po_body(corner, kit, lines))
    lines.append(f".temp {corner.temp:g}")
    params = {"vdd": corner.vdd, **corner.params}
    lines.append(".param " + " ".join(f"{key}={value:g}" for key, value in params.items()))
    return "\n".join(lines) + "\n"
