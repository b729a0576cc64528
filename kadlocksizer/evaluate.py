from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kadlocksizer import corners as corners_module
from kadlocksizer import fourier, lockrange, measure
from kadlocksizer.errors import ToolError
from kadlocksizer.files import csv_text, read_toml


class TargetError(ToolError):
    pass


TARGET_KEYS = {
    "tool.kit": str,
    "tool.corners_file": str,
    "tool.corners": list,
    "tool.workers": int,
    "ring.frequency": float,
    "ring.stage3_load": float,
    "ring.first_current": float,
    "ring.tolerance": float,
    "ring.probes": int,
    "drive.buffer_gain": float,
    "drive.smallest_reference": float,
    "drive.largest_reference": float,
    "margin.edge": float,
    "margin.residual": float,
    "margin.tool_error": float,
    "margin.extraction_narrowing": float,
}


def load_targets(path):
    table = read_toml(path, "targets", TargetError)
    targets = {}
    for key, kind in TARGET_KEYS.items():
        node = table
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise TargetError(f"{path}: missing key '{key}'")
            node = node[part]
        if kind is float and isinstance(node, int) and not isinstance(node, bool):
            node = float(node)
        if not isinstance(node, kind) or isinstance(node, bool):
            raise TargetError(f"{path}: key '{key}' should be a {kind.__name__}, not {node!r}")
        if kind in (int, float) and node <= 0 and not key.startswith("margin."):
            raise TargetError(f"{path}: key '{key}' must be positive, not {node}")
        targets[key] = node
    if not targets["tool.corners"]:
        raise TargetError(f"{path}: key 'tool.corners' names no corner")
    return targets


@dataclass
class CornerReport:
    corner: str
    core_current: float
    f0: float
    core_voltage: float
    stage1_voltage: float
    i_osc: float
    q: float
    loop_close: float
    loop_gain: float
    amplitude: float
    own: fourier.Harmonics
    smallest: fourier.Harmonics
    largest: fourier.Harmonics
    offset: float
    centre_shift: float
    band: lockrange.Band
    required: float
    shortfall: float


def evaluate_corner(corner, targets, sizes, netlist, folder, say):
    kit = targets["tool.kit"]
    load = targets["ring.stage3_load"]
    clipper = sizes["clipper"]
    free, _ = measure.current_for(targets["ring.frequency"], corner, kit, netlist, clipper, targets["ring.first_current"],
                                  load, targets["ring.tolerance"], targets["ring.probes"], folder / "free")
    say(f"{corner.name}: {free.core_current * 1e6:.1f} uA gives {free.f0 / 1e9:.4f} GHz, "
        f"I_osc {free.i_osc * 1e6:.1f} uA")

    voltages, currents = measure.clipper_curve(corner, kit, clipper, free.stage1_voltage, folder / "clipper")
    gain = targets["drive.buffer_gain"]
    reference = float(corner.params.get("ref_amplitude", 0.0))
    if reference <= 0:
        raise TargetError(f"{corner.name}: the corner sets no ref_amplitude")
    source = f"{corner.name} clipper"
    own = fourier.harmonics(voltages, currents, 0.0, reference * gain, source)
    smallest = fourier.harmonics(voltages, currents, 0.0, targets["drive.smallest_reference"] * gain, source)
    largest = fourier.harmonics(voltages, currents, 0.0, targets["drive.largest_reference"] * gain, source)
    say(f"{corner.name}: I3 {abs(smallest.i3) * 1e6:.2f} uA at the smallest drive, "
        f"I3/I1 {largest.ratio:.3f} at the largest")

    shifted = measure.free_running(corner, kit, netlist, clipper, free.core_current, load, folder / "offset", own.i0)
    centre_shift = shifted.f0 / free.f0 - 1
    offset = abs(centre_shift)

    loop = measure.loop(corner, kit, netlist, clipper, free, load, folder / "loop")
    say(f"{corner.name}: Q {loop.q:.3f}, loop phase closes at {loop.f_close / 1e9:.4f} GHz")

    band = lockrange.predicted_band(abs(smallest.i3), free.i_osc, free.f0, loop.q, targets["ring.frequency"])
    residual = targets["margin.residual"]
    error = targets["margin.tool_error"]
    narrowing = targets["margin.extraction_narrowing"]
    required = lockrange.required_half_width(residual, offset, error, narrowing, targets["margin.edge"])
    return CornerReport(
        corner=corner.name, core_current=free.core_current, f0=free.f0, core_voltage=free.core_voltage,
        stage1_voltage=free.stage1_voltage, i_osc=free.i_osc, q=loop.q, loop_close=loop.f_close, loop_gain=loop.gain,
        amplitude=reference * gain, own=own, smallest=smallest, largest=largest, offset=offset,
        centre_shift=centre_shift, band=band,
        required=required, shortfall=max(0.0, required - band.narrower),
    )


def evaluate(targets, sizes, netlist, folder, say):
    table = corners_module.load(targets["tool.corners_file"])
    missing = [name for name in targets["tool.corners"] if name not in table]
    if missing:
        raise TargetError(f"{targets['tool.corners_file']} has no corner {', '.join(missing)}")
    if not Path(netlist).is_file():
        raise TargetError(f"the ring's schematic netlist {netlist} is missing; run make schematics")
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=targets["tool.workers"]) as pool:
        futures = [pool.submit(evaluate_corner, table[name], targets, sizes, netlist, folder / name, say)
                   for name in targets["tool.corners"]]
        return [future.result() for future in futures]


# REPORT
COLUMNS = [
    ("corner", "{}", lambda r: r.corner),
    ("core_current_ua", "{:.2f}", lambda r: r.core_current * 1e6),
    ("f0_ghz", "{:.4f}", lambda r: r.f0 / 1e9),
    ("core_v", "{:.3f}", lambda r: r.core_voltage),
    ("stage1_mean_v", "{:.3f}", lambda r: r.stage1_voltage),
    ("i_osc_ua", "{:.2f}", lambda r: r.i_osc * 1e6),
    ("q", "{:.3f}", lambda r: r.q),
    ("loop_close_ghz", "{:.4f}", lambda r: r.loop_close / 1e9),
    ("loop_gain_at_close", "{:.4f}", lambda r: r.loop_gain),
    ("drive_v", "{:.3f}", lambda r: r.amplitude),
    ("i0_ua", "{:.2f}", lambda r: r.own.i0 * 1e6),
    ("i1_ua", "{:.2f}", lambda r: abs(r.own.i1) * 1e6),
    ("i3_ua", "{:.2f}", lambda r: abs(r.own.i3) * 1e6),
    ("i3_over_i1", "{:.3f}", lambda r: r.own.ratio),
    ("i3_smallest_drive_ua", "{:.2f}", lambda r: abs(r.smallest.i3) * 1e6),
    ("i3_over_i1_largest_drive", "{:.3f}", lambda r: r.largest.ratio),
    ("centre_offset_pct", "{:.3f}", lambda r: r.offset * 100),
    ("half_width_pct", "{:.3f}", lambda r: (r.band.upper - r.band.lower) / 2 / r.f0 * 100),
    ("edge_below_pct", "{:.3f}", lambda r: r.band.below * 100),
    ("edge_above_pct", "{:.3f}", lambda r: r.band.above * 100),
    ("margin_p_pct", "{:.3f}", lambda r: r.required * 100),
    ("shortfall_pct", "{:.3f}", lambda r: r.shortfall * 100),
]


def report_csv(reports):
    return csv_text([name for name, _, _ in COLUMNS],
                    [[form.format(value(report)) for _, form, value in COLUMNS] for report in reports])


def report_markdown(reports, command):
    lines = [
        "# Tool report",
        "",
        f"Made by `{command}`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.",
        "The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.",
        "",
        "| Figure | " + " | ".join(report.corner for report in reports) + " |",
        "|---|" + "---|" * len(reports),
    ]
    for name, form, value in COLUMNS[1:]:
        lines.append(f"| {name} | " + " | ".join(form.format(value(report)) for report in reports) + " |")
    return "\n".join(lines) + "\n"
