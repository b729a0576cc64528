from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kadlocksizer import corners as corners_module
from kadlocksizer import fourier, locked, lockrange, measure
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
    "check.corner": str,
    "check.injection": float,
    "check.dc_current": float,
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
    rest: float
    own: fourier.Harmonics
    own_bare: fourier.Harmonics
    smallest: fourier.Harmonics
    largest: fourier.Harmonics
    running: list
    offset: float
    centre_shift: float
    band: lockrange.Band
    required: float
    shortfall: float


def drives(corner, targets):
    gain = targets["drive.buffer_gain"]
    reference = float(corner.params.get("ref_amplitude", 0.0))
    if reference <= 0:
        raise TargetError(f"{corner.name}: the corner sets no ref_amplitude")
    return (reference * gain, targets["drive.smallest_reference"] * gain, targets["drive.largest_reference"] * gain)


def evaluate_corner(corner, targets, sizes, netlist, folder, say):
    kit = targets["tool.kit"]
    load = targets["ring.stage3_load"]
    clipper = sizes["clipper"]
    free, _ = measure.current_for(targets["ring.frequency"], corner, kit, netlist, clipper, targets["ring.first_current"],
                                  load, targets["ring.tolerance"], targets["ring.probes"], folder / "free")
    say(f"{corner.name}: {free.core_current * 1e6:.1f} uA gives {free.f0 / 1e9:.4f} GHz, "
        f"I_osc {free.i_osc * 1e6:.1f} uA")

    transfer = measure.clipper_curve(corner, kit, clipper, free.stage1_voltage, folder / "clipper")
    amplitude, small, large = drives(corner, targets)
    source = f"{corner.name} harmonic generator"
    own = fourier.harmonics(transfer.drive, transfer.net, 0.0, amplitude, source)
    own_bare = fourier.harmonics(transfer.drive, transfer.bare, 0.0, amplitude, f"{corner.name} clipper")
    smallest = fourier.harmonics(transfer.drive, transfer.net, 0.0, small, source)
    largest = fourier.harmonics(transfer.drive, transfer.net, 0.0, large, source)
    say(f"{corner.name}: I3 {abs(smallest.i3) * 1e6:.2f} uA at the smallest drive, "
        f"I3/I1 {largest.ratio:.3f} at the largest")

    # The free-running ring already carries the harmonic generator's rest current, so only the change
    # of the DC term under drive moves the centre.
    rest = transfer.rest()
    centre_shift = measure.centre_shift(corner, kit, netlist, clipper, free, own.i0 - rest, load, folder / "offset")
    offset = abs(centre_shift)

    loop = measure.loop(corner, kit, netlist, clipper, free, load, folder / "loop")
    say(f"{corner.name}: Q {loop.q:.3f}, loop phase closes at {loop.f_close / 1e9:.4f} GHz")

    running = locked.locked(corner, kit, netlist, clipper, free.core_current, free.f0, (small, large), load,
                            folder / "locked")
    say(f"{corner.name}: spur {running[0].spur_dbc:.1f} dBc at the smallest drive, "
        f"{running[1].spur_dbc:.1f} dBc at the largest")

    band = lockrange.predicted_band(abs(smallest.i3), free.i_osc, free.f0, loop.q, targets["ring.frequency"])
    residual = targets["margin.residual"]
    error = targets["margin.tool_error"]
    narrowing = targets["margin.extraction_narrowing"]
    required = lockrange.required_half_width(residual, offset, error, narrowing, targets["margin.edge"])
    return CornerReport(
        corner=corner.name, core_current=free.core_current, f0=free.f0, core_voltage=free.core_voltage,
        stage1_voltage=free.stage1_voltage, i_osc=free.i_osc, q=loop.q, loop_close=loop.f_close, loop_gain=loop.gain,
        amplitude=amplitude, rest=rest, own=own, own_bare=own_bare, smallest=smallest, largest=largest,
        running=running, offset=offset, centre_shift=centre_shift, band=band,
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
    ("rest_ua", "{:.2f}", lambda r: r.rest * 1e6),
    ("i0_ua", "{:.2f}", lambda r: r.own.i0 * 1e6),
    ("i1_ua", "{:.2f}", lambda r: abs(r.own.i1) * 1e6),
    ("i1_bare_ua", "{:.2f}", lambda r: abs(r.own_bare.i1) * 1e6),
    ("i3_ua", "{:.2f}", lambda r: abs(r.own.i3) * 1e6),
    ("i3_over_i1", "{:.3f}", lambda r: r.own.ratio),
    ("i3_smallest_drive_ua", "{:.2f}", lambda r: abs(r.smallest.i3) * 1e6),
    ("i3_over_i1_largest_drive", "{:.3f}", lambda r: r.largest.ratio),
]
for index, label in enumerate(("smallest", "largest")):
    COLUMNS += [
        (f"running_{label}_drive_v", "{:.3f}", lambda r, i=index: r.running[i].amplitude),
        (f"running_{label}_i0_ua", "{:.2f} / {:.2f}", lambda r, i=index: (r.running[i].i0["a"] * 1e6,
                                                                            r.running[i].i0["b"] * 1e6)),
        (f"running_{label}_i1_ua", "{:.2f} / {:.2f}", lambda r, i=index: (r.running[i].i1["a"] * 1e6,
                                                                            r.running[i].i1["b"] * 1e6)),
        (f"running_{label}_i3_ua", "{:.2f} / {:.2f}", lambda r, i=index: (r.running[i].i3["a"] * 1e6,
                                                                            r.running[i].i3["b"] * 1e6)),
        (f"running_{label}_i1_over_i_osc", "{:.3f}", lambda r, i=index: max(r.running[i].i1.values()) / r.i_osc),
        (f"spur_{label}_drive_dbc", "{:.2f}", lambda r, i=index: r.running[i].spur_dbc),
    ]
COLUMNS += [
    ("centre_offset_pct", "{:+.3f}", lambda r: r.centre_shift * 100),
    ("half_width_pct", "{:.3f}", lambda r: (r.band.upper - r.band.lower) / 2 / r.f0 * 100),
    ("edge_below_pct", "{:.3f}", lambda r: r.band.below * 100),
    ("edge_above_pct", "{:.3f}", lambda r: r.band.above * 100),
    ("margin_p_pct", "{:.3f}", lambda r: r.required * 100),
    ("shortfall_pct", "{:.3f}", lambda r: r.shortfall * 100),
]


def cell(form, value):
    return form.format(*value) if isinstance(value, tuple) else form.format(value)


def report_csv(reports):
    return csv_text([name for name, _, _ in COLUMNS],
                    [[cell(form, value(report)) for _, form, value in COLUMNS] for report in reports])


def report_markdown(reports, command):
    lines = [
        "# Tool report",
        "",
        f"Made by `{command}`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.",
        "I0, I1 and I3 are those of the net current of the clipper and canceller into the held node under the",
        "corner's own drive, and bare is the clipper alone. The running rows come from the ring locked at f0,",
        "as the mirrors and canceller deliver into each swinging stage-1 node (a / b), with the spur of the",
        "stage-3 difference from a coherent FFT over 16 reference periods of the same run.",
        "The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.",
        "",
        "| Figure | " + " | ".join(report.corner for report in reports) + " |",
        "|---|" + "---|" * len(reports),
    ]
    for name, form, value in COLUMNS[1:]:
        lines.append(f"| {name} | " + " | ".join(cell(form, value(report)) for report in reports) + " |")
    return "\n".join(lines) + "\n"
