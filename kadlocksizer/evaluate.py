import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kadlocksizer import corners as corners_module
from kadlocksizer import fourier, frontend, locked, lockrange, measure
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
    "drive.reference_dc": float,
    "drive.source_resistance": float,
    "drive.phases": int,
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

# The ideal sines that stand in for the reference buffer, needed only where no buffer netlist is given
STAND_IN_KEYS = {
    "drive.buffer_gain": float,
    "drive.stand_in_resistance": float,
    "drive.drive_n_bias": float,
    "drive.drive_p_bias": float,
    "drive.cancel_n_bias": float,
    "drive.cancel_p_bias": float,
}


def _value(table, key, kind, path):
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
    return node


def load_targets(path):
    table = read_toml(path, "targets", TargetError)
    targets = {key: _value(table, key, kind, path) for key, kind in TARGET_KEYS.items()}
    if not targets["tool.corners"]:
        raise TargetError(f"{path}: key 'tool.corners' names no corner")
    drive = table["drive"]
    if any(key.split(".")[1] in drive for key in STAND_IN_KEYS):
        targets.update({key: _value(table, key, kind, path) for key, kind in STAND_IN_KEYS.items()})
    targets["path"] = str(path)
    return targets


def with_corners(targets, corners_file=None, names=None):
    """The targets with a corners file and corner names of the command line in place of their own. The
    name all stands for every corner of the file."""
    targets = dict(targets)
    if corners_file:
        targets["tool.corners_file"] = str(corners_file)
    if not names:
        return targets
    if "all" in names:
        if len(names) > 1:
            raise TargetError("the corner name all stands for every corner, so it takes no other name")
        names = list(corners_module.load(targets["tool.corners_file"]))
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise TargetError(f"the corner list names {', '.join(twice)} twice")
    targets["tool.corners"] = list(names)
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
    reference: float
    amplitude: float
    buffer: frontend.BufferRun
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
    phases: int = 1


def references(corner, targets):
    own = float(corner.params.get("ref_amplitude", 0.0))
    if own <= 0:
        raise TargetError(f"{corner.name}: the corner sets no ref_amplitude")
    return own, targets["drive.smallest_reference"], targets["drive.largest_reference"]


# Half-range of the DC sweep about each input's mean, in volts. A three-phase buffer switches the clipping
# devices' currents, so their inputs swing further from their means than under a sine.
SWEEP = {1: 0.9, 3: 1.4}


def ratio(harmonics):
    """I3/I1, infinite where a three-phase drive leaves no fundamental at the held node."""
    return harmonics.ratio if harmonics.i1 else math.inf


def front_end(targets, clipper_netlist, buffer_netlist=None):
    """Without a buffer netlist, ideal sines about the biases of the targets stand in for the buffer.
    The pfet biases are measured down from vdd."""
    common = (targets["drive.reference_dc"], targets["drive.source_resistance"])
    if buffer_netlist:
        return measure.FrontEnd(Path(clipper_netlist), Path(buffer_netlist), *common, phases=targets["drive.phases"])
    if "drive.buffer_gain" not in targets:
        raise TargetError(f"{targets.get('path', 'the targets')}: no buffer netlist is given and the targets "
                          f"hold no stand-in drive (drive.buffer_gain and its biases)")
    bias = {"drive_n": f"{targets['drive.drive_n_bias']:g}", "drive_p": f"{{vdd - {targets['drive.drive_p_bias']:g}}}",
            "cancel_n": f"{targets['drive.cancel_n_bias']:g}", "cancel_p": f"{{vdd - {targets['drive.cancel_p_bias']:g}}}"}
    return measure.FrontEnd(Path(clipper_netlist), None, *common, targets["drive.buffer_gain"], bias,
                            targets["drive.stand_in_resistance"], targets["drive.phases"])


def evaluate_corner(corner, targets, front, netlist, folder, say):
    kit = targets["tool.kit"]
    load = targets["ring.stage3_load"]
    frequency = targets["ring.frequency"]
    free, _ = measure.current_for(frequency, corner, kit, netlist, front, targets["ring.first_current"],
                                  load, targets["ring.tolerance"], targets["ring.probes"], folder / "free")
    say(f"{corner.name}: {free.core_current * 1e6:.1f} uA gives {free.f0 / 1e9:.4f} GHz, "
        f"I_osc {free.i_osc * 1e6:.1f} uA")

    own_reference, small, large = references(corner, targets)
    amplitudes = sorted({own_reference, small, large})
    buffer = frontend.drives_for(corner, kit, front, free.stage1_voltage, free.f0 / 3, amplitudes, folder / "buffer")
    drives = dict(zip(amplitudes, buffer.drives))
    say(f"{corner.name}: the drive is " + ", ".join(f"{drives[value].amplitude:.3f} V at {value:g} V"
                                                     for value in amplitudes)
        + (f", settled in {buffer.settle_ns:.1f} ns" if buffer.settle_ns is not None else " from the stand-in"))

    # The stand-in holds every input at the same means, so one DC sweep serves all of its drives.
    transfers = {}

    def transfer_at(means):
        key = tuple(sorted(means.items()))
        if key not in transfers:
            transfers[key] = measure.clipper_curve(corner, kit, front, free.stage1_voltage, means,
                                                   folder / f"clipper{len(transfers) + 1}",
                                                   sweep=SWEEP[front.phases])
        return transfers[key]

    harmonics = {}
    for value in amplitudes:
        drive = drives[value]
        transfer = transfer_at(drive.means)
        source = f"{corner.name} harmonic generator at {value:g} V of reference"
        if front.phases == 3:
            nfet_half, pfet_half = transfer.halves
            both = fourier.harmonics_of_shapes(transfer.drive, nfet_half, drive.node_shapes(), source,
                                               pairs=[(pfet_half, drive.node_pfet_shapes())])
            harmonics[value] = (both, both)
        else:
            harmonics[value] = tuple(fourier.harmonics_of_shape(transfer.drive, curve, drive.shape, source)
                                     for curve in (transfer.net, transfer.bare))
    own, own_bare = harmonics[own_reference]
    smallest, largest = harmonics[small][0], harmonics[large][0]
    say(f"{corner.name}: I3 {abs(smallest.i3) * 1e6:.2f} uA at the smallest reference, "
        f"I3/I1 {ratio(largest):.3f} at the largest")

    # The free-running ring already carries the harmonic generator's rest current, so only the change
    # of the DC term under drive moves the centre.
    at_rest = transfer_at(buffer.rest)
    rest = float(np.interp(0.0, at_rest.drive, at_rest.net))
    centre_shift = measure.centre_shift(corner, kit, netlist, front, free, own.i0 - rest, load, folder / "offset")
    offset = abs(centre_shift)

    loop = measure.loop(corner, kit, netlist, front, free, load, folder / "loop")
    say(f"{corner.name}: Q {loop.q:.3f}, loop phase closes at {loop.f_close / 1e9:.4f} GHz")

    running = locked.locked(corner, kit, netlist, front, free.core_current, free.f0, (small, large), load,
                            folder / "locked")
    say(f"{corner.name}: spur {running[0].spur_text()} at the smallest reference, "
        f"{running[1].spur_text()} at the largest")

    band = lockrange.predicted_band(abs(smallest.i3), free.i_osc, free.f0, loop.q, frequency)
    residual = targets["margin.residual"]
    error = targets["margin.tool_error"]
    narrowing = targets["margin.extraction_narrowing"]
    required = lockrange.required_half_width(residual, offset, error, narrowing, targets["margin.edge"])
    return CornerReport(
        corner=corner.name, core_current=free.core_current, f0=free.f0, core_voltage=free.core_voltage,
        stage1_voltage=free.stage1_voltage, i_osc=free.i_osc, q=loop.q, loop_close=loop.f_close, loop_gain=loop.gain,
        reference=own_reference, amplitude=drives[own_reference].amplitude, buffer=buffer, rest=rest, own=own,
        own_bare=own_bare, smallest=smallest, largest=largest, running=running, offset=offset,
        centre_shift=centre_shift, band=band, required=required, shortfall=max(0.0, required - band.narrower),
        phases=front.phases,
    )


def chosen_corners(targets, names):
    """The named corners of the targets' corners file, in the order named."""
    table = corners_module.load(targets["tool.corners_file"])
    missing = [name for name in names if name not in table]
    if missing:
        raise TargetError(f"{targets['tool.corners_file']} has no corner {', '.join(missing)}")
    return [table[name] for name in names]


def evaluate(targets, front, netlist, folder, say):
    chosen = chosen_corners(targets, targets["tool.corners"])
    if not Path(netlist).is_file():
        raise TargetError(f"the ring's schematic netlist {netlist} is missing; run make schematics")
    front.values()
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=targets["tool.workers"]) as pool:
        futures = [pool.submit(evaluate_corner, corner, targets, front, netlist, folder / corner.name, say)
                   for corner in chosen]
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
    ("reference_v", "{:.2f}", lambda r: r.reference),
    ("drive_v", "{:.3f}", lambda r: r.amplitude),
    ("drive_smallest_reference_v", "{:.3f}", lambda r: r.buffer.drives[0].amplitude),
    ("drive_largest_reference_v", "{:.3f}", lambda r: r.buffer.drives[-1].amplitude),
    ("drive_settling_ns", "{:.1f}", lambda r: r.buffer.settle_ns),
    ("drive_phase_error_deg", "{:.2f}", lambda r: None if r.buffer.settle_ns is None
     else max(drive.phase_error for drive in r.buffer.drives)),
    ("front_end_supply_rest_ma", "{:.3f}", lambda r: None if r.buffer.rest_supply is None
     else r.buffer.rest_supply * 1e3),
    ("front_end_supply_driven_ma", "{:.3f}", lambda r: None if r.buffer.rest_supply is None
     else max(drive.supply for drive in r.buffer.drives) * 1e3),
    ("reference_current_ua", "{:.3f}", lambda r: None if r.buffer.reference_current is None
     else r.buffer.reference_current * 1e6),
    ("rest_ua", "{:.2f}", lambda r: r.rest * 1e6),
    ("i0_ua", "{:.2f}", lambda r: r.own.i0 * 1e6),
    ("i1_ua", "{:.2f}", lambda r: abs(r.own.i1) * 1e6),
    ("i1_bare_ua", "{:.2f}", lambda r: abs(r.own_bare.i1) * 1e6),
    ("i3_ua", "{:.2f}", lambda r: abs(r.own.i3) * 1e6),
    ("i3_over_i1", "{:.3f}", lambda r: ratio(r.own)),
    ("i3_smallest_drive_ua", "{:.2f}", lambda r: abs(r.smallest.i3) * 1e6),
    ("i3_over_i1_largest_drive", "{:.3f}", lambda r: ratio(r.largest)),
]
for index, label in enumerate(("smallest", "largest")):
    COLUMNS += [
        (f"running_{label}_reference_v", "{:.2f}", lambda r, i=index: r.running[i].amplitude),
        (f"running_{label}_i0_ua", "{:.2f} / {:.2f}", lambda r, i=index: (r.running[i].i0["a"] * 1e6,
                                                                            r.running[i].i0["b"] * 1e6)),
        (f"running_{label}_i1_ua", "{:.2f} / {:.2f}", lambda r, i=index: (r.running[i].i1["a"] * 1e6,
                                                                            r.running[i].i1["b"] * 1e6)),
        (f"running_{label}_i3_ua", "{:.2f} / {:.2f}", lambda r, i=index: (r.running[i].i3["a"] * 1e6,
                                                                            r.running[i].i3["b"] * 1e6)),
        (f"running_{label}_i1_over_i_osc", "{:.3f}", lambda r, i=index: max(r.running[i].i1.values()) / r.i_osc),
        (f"spur_{label}_drive_dbc", "{:.2f}", lambda r, i=index: r.running[i].spur_dbc if r.running[i].locked
         else f"not locked, {r.running[i].drift:.0f} degrees"),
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
    if value is None:
        return "stand-in"
    if isinstance(value, str):
        return value
    return form.format(*value) if isinstance(value, tuple) else form.format(value)


def report_csv(reports):
    return csv_text([name for name, _, _ in COLUMNS],
                    [[cell(form, value(report)) for _, form, value in COLUMNS] for report in reports])


def report_markdown(reports, command):
    lines = [
        "# Tool report",
        "",
        f"Made by `{command}`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.",
        *(["The reference buffer drives the harmonic generator into held stage-1 nodes. The drive is the",
           "fundamental at one clipping device's input, its phase error the largest distance of a drive's",
           "fundamental from its place against the first, and the front end's supply current includes the",
           "mirrors. The settling is that of the slowest drive. The reference current is the largest magnitude",
           "of the mean current out of the reference source, at rest and at each reference amplitude."]
          if reports[0].buffer.settle_ns is not None else
          ["The ideal stand-in of the targets file drives the harmonic generator in place of the reference buffer."]),
        *(["Each node has three injectors driven 120 degrees apart, and I0, I1 and I3 are those of their",
           "summed current into the held node under the three drive waveforms at the corner's own reference."]
          if reports[0].phases == 3 else
          ["I0, I1 and I3 are those of the net current of the clipper and canceller into the held node under",
           "the drive waveform at the corner's own reference, and bare is the clipper with its canceller off."]),
        "The running rows come from the ring locked at f0 through the same drive, as the harmonic generator",
        "delivers into each swinging stage-1 node (a / b), with the spur of the stage-3 difference from a",
        "coherent FFT over 16 reference periods of the same run.",
        "The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.",
        "",
        "| Figure | " + " | ".join(report.corner for report in reports) + " |",
        "|---|" + "---|" * len(reports),
    ]
    for name, form, value in COLUMNS[1:]:
        lines.append(f"| {name} | " + " | ".join(cell(form, value(report)) for report in reports) + " |")
    return "\n".join(lines) + "\n"
