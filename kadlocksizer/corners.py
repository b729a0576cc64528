import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from kadlocksizer.errors import ToolError
from kadlocksizer.files import read_toml

KIT_LIBRARIES = {"sky130A": "libs.tech/combined/sky130.lib.spice"}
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


def load(path):
    table = read_toml(path, "corners", CornerError)
    entries = table.get("corner")
    if not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    corners = {}
    for entry in entries:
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
        corners[name] = Corner(name, process, vdd, temp, levels[0], levels[1], dict(entry.get("params", {})))
    return corners


def library(kit):
    if kit not in KIT_LIBRARIES:
        raise CornerError(f"unknown kit '{kit}': the tool knows {', '.join(sorted(KIT_LIBRARIES))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    path = Path(root) / kit / KIT_LIBRARIES[kit]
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


def header(corner, kit, mismatch=False):
    lines = [f"* corner {corner.name}"]
    lines.extend(model_lines(corner, kit, mismatch))
    lines.append(f".temp {corner.temp:g}")
    params = {"vdd": corner.vdd, **corner.params}
    lines.append(".param " + " ".join(f"{key}={value:g}" for key, value in params.items()))
    return "\n".join(lines) + "\n"
