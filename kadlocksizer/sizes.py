import math

from kadlocksizer.errors import ToolError
from kadlocksizer.files import read_toml

KITS = {"sky130A": {"nfet_min_width": 0.42, "pfet_min_width": 0.42, "min_length": 0.15, "min_side": 1.0,
                    "min_resistor": 0.5}}

# SIZE KEYS
RING_KEYS = {
    "length": "length",
    "inverter.nfet_width": "nfet_width",
    "inverter.pfet_width": "pfet_width",
    "inverter.fingers": "fingers",
    "coupler.nfet_width": "nfet_width",
    "coupler.pfet_width": "pfet_width",
    "coupler.fingers": "fingers",
    "core_switch.nfet_width": "nfet_width",
    "core_switch.fingers": "fingers",
    "hold.nfet_width": "nfet_width",
    "hold.pfet_width": "pfet_width",
    "hold.pfet_length": "length",
    "enable_inverter.nfet_width": "nfet_width",
    "enable_inverter.pfet_width": "pfet_width",
    "decap.nfet_width": "nfet_width",
    "decap.nfet_length": "length",
}

CLIPPER_KEYS = {
    "clip.nfet_width": "nfet_width",
    "clip.pfet_width": "pfet_width",
    "clip.length": "length",
    "mirror.nfet_width": "nfet_width",
    "mirror.pfet_width": "pfet_width",
    "mirror.fingers": "fingers",
}

# Only the clipper with a canceller has these.
CANCEL_KEYS = {
    "cancel.nfet_width": "nfet_width",
    "cancel.pfet_width": "pfet_width",
    "cancel.length": "length",
    "cancel.fingers": "fingers",
}

BUFFER_KEYS = {
    "length": "length",
    "input.cap_side": "side",
    "input.feedback_length": "resistor",
    "gain.nfet_width": "nfet_width",
    "gain.pfet_width": "pfet_width",
    "driver.nfet_width": "nfet_width",
    "driver.pfet_width": "pfet_width",
    "coupler.nfet_width": "nfet_width",
    "coupler.pfet_width": "pfet_width",
    "filter.resistor_length": "resistor",
    "filter.cap_side": "side",
    "coupling.cap_side": "side",
    "coupling.resistor_length": "resistor",
    "bias.decap_side": "side",
    "bias.clip_n_top": "resistor",
    "bias.clip_n_bottom": "resistor",
    "bias.clip_p_top": "resistor",
    "bias.clip_p_bottom": "resistor",
    "bias.cancel_n_top": "resistor",
    "bias.cancel_n_bottom": "resistor",
    "bias.cancel_p_top": "resistor",
    "bias.cancel_p_bottom": "resistor",
}

THREE_PHASE_KEYS = {
    "length": "length",
    "input.cap_side": "side",
    "input.resistor_length": "resistor",
    "input.feedback_length": "resistor",
    "input.nfet_width": "nfet_width",
    "input.nfet_fingers": "fingers",
    "input.pfet_width": "pfet_width",
    "input.pfet_fingers": "fingers",
    "input.pfet_cap_side": "side",
    "input.pfet_bias_length": "resistor",
    "network.resistor_width": "resistor",
    "network.lag_xhigh_length": "resistor",
    "network.lag_high_length": "resistor",
    "network.lag_cap_side": "side",
    "network.lead_xhigh_length": "resistor",
    "network.lead_high_length": "resistor",
    "network.lead_cap_side": "side",
    "network.divider_cap_side": "side",
    "network.divider_resistor_length": "resistor",
    "first.nfet_width": "nfet_width",
    "first.pfet_width": "pfet_width",
    "first.feedback_length": "resistor",
    "first.pfet_bias_length": "resistor",
    "stage.nfet_width": "nfet_width",
    "stage.pfet_width": "pfet_width",
    "stage.input_cap_side": "side",
    "stage.cap_side": "side",
    "stage.feedback_length": "resistor",
    "stage.pfet_bias_length": "resistor",
    "delay.nfet_width": "nfet_width",
    "delay.pfet_width": "pfet_width",
    "detector.strong_pfet_width": "pfet_width",
    "detector.weak_nfet_width": "nfet_width",
    "detector.weak_length": "length",
    "gate.nfet_width": "nfet_width",
    "gate.pfet_width": "pfet_width",
    "tail.nfet_width": "nfet_width",
    "tail.pfet_width": "pfet_width",
    "tail.length": "length",
    "steer.nfet_width": "nfet_width",
    "steer.pfet_width": "pfet_width",
    "reset.nfet_width": "nfet_width",
    "reset.pfet_width": "pfet_width",
    "bias.nfet_width": "nfet_width",
    "bias.wide_nfet_width": "nfet_width",
    "bias.pfet_width": "pfet_width",
    "bias.length": "length",
    "bias.xhigh_length": "resistor",
    "bias.high_length": "resistor",
    "bias.decap_side": "side",
    "tail_filter.resistor_length": "resistor",
    "tail_filter.decap_side": "side",
    "stage_bias.pfet_width": "pfet_width",
    "stage_bias.count": "fingers",
    "stage_bias.feed_length": "resistor",
    "stage_bias.decap_side": "side",
    "start.pfet_width": "pfet_width",
    "start.pfet_length": "length",
    "start.nfet_width": "nfet_width",
    "start.nfet_length": "length",
    "start.sense_width": "nfet_width",
    "start.sense_length": "length",
    "middle.top_length": "resistor",
    "middle.bottom_length": "resistor",
    "middle.decap_side": "side",
    "rest.nfet_width": "nfet_width",
    "rest.pfet_width": "pfet_width",
    "rest.length": "length",
    "rest.feed_width": "nfet_width",
    "rest.feed_length": "length",
    "rest.decap_side": "side",
}

KEYS = {"ring": RING_KEYS, "clipper": CLIPPER_KEYS}
# A sizes file holds the reference buffer of the front end that it draws, or none.
OPTIONAL_KEYS = {"buffer": BUFFER_KEYS, "three_phase": THREE_PHASE_KEYS}


class SizeError(ToolError):
    pass


def kit_rules(kit):
    if kit not in KITS:
        raise SizeError(f"unknown kit '{kit}': the generator knows {', '.join(sorted(KITS))}")
    return KITS[kit]


def _lookup(table, dotted, where):
    node = table
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise SizeError(f"{where}: missing key '{dotted}'")
        node = node[part]
    return node


def _check(value, key, kind, rules, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where}: key '{key}' is not a number: {value!r}")
    if kind == "fingers":
        if int(value) != value or value < 1:
            raise SizeError(f"{where}: key '{key}' must be a whole number of at least 1, not {value}")
        return int(value)
    if kind == "length":
        least = rules["min_length"]
    elif kind == "side":
        least = rules["min_side"]
    elif kind == "resistor":
        least = rules["min_resistor"]
    else:
        least = rules[kind.replace("width", "min_width")]
    if value < least:
        raise SizeError(f"{where}: key '{key}' is {value} um, below the kit's minimum of {least} um")
    return float(value)


def _fingers(values, key):
    """The finger count of a width: its own, as `nfet_fingers` for `nfet_width`, or else its group's."""
    group, _, name = key.rpartition(".")
    own = f"{group}.{name.removesuffix('width')}fingers"
    return values.get(own, values.get(f"{group}.fingers"))


def load(path, kit="sky130A"):
    rules = kit_rules(kit)
    where = str(path)
    table = read_toml(path, "sizes file", SizeError)
    sizes = {}
    cells = {cell: dict(keys) for cell, keys in KEYS.items()}
    cells.update({cell: keys for cell, keys in OPTIONAL_KEYS.items() if cell in table})
    if isinstance(table.get("clipper"), dict) and "cancel" in table["clipper"]:
        cells["clipper"].update(CANCEL_KEYS)
    for cell, keys in cells.items():
        values = sizes[cell] = {}
        for key, kind in keys.items():
            values[key] = _check(_lookup(table, f"{cell}.{key}", where), f"{cell}.{key}", kind, rules, where)
        for key, value in values.items():
            kind, fingers = keys[key], _fingers(values, key)
            if kind.endswith("_width") and fingers is not None:
                finger = value / fingers
                if finger < rules[kind.replace("width", "min_width")]:
                    raise SizeError(f"{where}: key '{cell}.{key}' gives fingers of {finger:g} um, "
                                    f"below the kit's minimum width")
    return sizes


def tcl_arrays(sizes):
    lines = []
    for cell, values in sizes.items():
        lines.append(f"array set {cell} {{")
        lines.extend(f"  {key} {value:g}" for key, value in values.items())
        lines.append("}")
    return "\n".join(lines) + "\n"
