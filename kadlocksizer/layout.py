from dataclasses import dataclass, field

import jinja2

from kadlocksizer.sizes import SizeError, kit_rules

CELLS = ("ring",)
PORTS = {"ring": ("vdd", "vss", "en", "core", "stage1_a", "stage1_b", "stage3_a", "stage3_b")}

# Lengths are whole nanometres. Magic's grid in the kit is 5 nm.
GRID = 5


def nm(microns):
    return round(microns * 1000)


def snap(value):
    """Magic rounds a move to its grid half away from zero."""
    steps = int(abs(value) / GRID + 0.5)
    return steps * GRID if value >= 0 else -steps * GRID


# KIT GENERATOR
# The distances that sky130::mos_device draws with, for guard 0 and full coverage.
GATE_TO_DIFF_CONTACT = 145
CONTACT = 170
DIFF_SURROUND = 60
POLY_SURROUND = 80
METAL_SURROUND = (60, 30)
GATE_EXTENSION = 130
MIN_EFFECTIVE_LENGTH = 185
GATE_TO_POLY_CONTACT = {"nfet": 275, "pfet": 320}

# ROUTING RULES
STRIP = 230
VIA = 260
VIA_PAD = 320
LANE = 260
LANE_PITCH = 460
PAD_TO_LANE = 420
RAIL_CLEARANCE = 350
TAP = 410
RING_LI = 330
RING_METAL = 290
RING_CLEARANCE = 500
WELL_SURROUND = 180
GAP = 300


@dataclass
class Mosfet:
    """One device from the kit's generator, placed with its cell origin at (x, y)."""

    name: str
    kind: str
    width: int
    length: int
    fingers: int
    gate_side: str
    x: int = 0
    y: int = 0

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}_01v8"

    @property
    def generator_parameters(self):
        top = int(self.gate_side == "top")
        return (f"w {self.width / 1000:g} l {self.length / 1000:g} nf {self.fingers} "
                f"topc {top} botc {1 - top} guard 0 min_allc 0")

    # GENERATOR GEOMETRY
    @property
    def _half_gate(self):
        half = self.length / 2
        if self.fingers > 1 and half < MIN_EFFECTIVE_LENGTH / 2:
            half = MIN_EFFECTIVE_LENGTH / 2
        return half

    @property
    def contact_offset(self):
        return snap(self._half_gate) + GATE_TO_DIFF_CONTACT

    @property
    def pad_half(self):
        contact = max(self.length - 2 * POLY_SURROUND, CONTACT)
        return contact // 2 + POLY_SURROUND

    @property
    def _finger_centre_y(self):
        reach = GATE_TO_POLY_CONTACT[self.kind] + CONTACT // 2 + POLY_SURROUND
        top = reach if self.gate_side == "top" else GATE_EXTENSION
        bottom = reach if self.gate_side == "bottom" else GATE_EXTENSION
        return -snap((top - bottom) / 2)

    @property
    def gates(self):
        pitch = 2 * self.contact_offset
        first = self.x - (self.fingers - 1) * pitch // 2
        return [first + finger * pitch for finger in range(self.fingers)]

    @property
    def strips(self):
        return [self.gates[0] - self.contact_offset] + [gate + self.contact_offset for gate in self.gates]

    @property
    def bottom(self):
        return self.y + self._finger_centre_y - self.width // 2

    @property
    def top(self):
        return self.y + self._finger_centre_y + self.width // 2

    @property
    def pad_y(self):
        if self.gate_side == "top":
            return self.top + GATE_TO_POLY_CONTACT[self.kind]
        return self.bottom - GATE_TO_POLY_CONTACT[self.kind]

    @property
    def half_extent(self):
        return self.strips[-1] - self.x + CONTACT // 2 + DIFF_SURROUND

    def place_top(self, x, top):
        self.x = x
        self.y = top - self._finger_centre_y - self.width // 2

    def place_bottom(self, x, bottom):
        self.x = x
        self.y = bottom - self._finger_centre_y + self.width // 2


@dataclass
class Column:
    """A pfet over an nfet with a drain line and a gate line each, drawn as in ring B and mirrored for ring A."""

    name: str
    pfet: Mosfet | None
    nfet: Mosfet | None
    mirrored: bool
    gate_offset: int = 0
    tied: str = ""
    x: int = 0

    @property
    def devices(self):
        return [device for device in (self.pfet, self.nfet) if device]

    @property
    def gate_line_devices(self):
        return [device for device in self.devices if device.kind != self.tied]

    def _outward(self, offset):
        return self.x - offset if self.mirrored else self.x + offset

    def drain_strips(self, device):
        indices = [index for index in range(device.fingers + 1) if index % 2 != device.fingers % 2]
        if self.mirrored:
            indices = [device.fingers - index for index in indices]
        return [device.strips[index] for index in indices]

    def source_strips(self, device):
        drains = self.drain_strips(device)
        return [strip for strip in device.strips if strip not in drains]

    @property
    def drain_x(self):
        device = self.devices[0]
        strips = self.drain_strips(device)
        return min(strips) if self.mirrored else max(strips)

    @property
    def gate_x(self):
        device = self.devices[0]
        reach = device.strips[-1] - device.x + self.gate_offset
        return self._outward(reach)

    @property
    def extents(self):
        device = self.devices[0]
        inner = device.half_extent
        outer = max(device.half_extent, device.strips[-1] - device.x + self.gate_offset + VIA_PAD // 2)
        return (outer, inner) if self.mirrored else (inner, outer)


@dataclass
class Drawing:
    sections: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    section: str = "wiring"

    def rect(self, layer, x1, y1, x2, y2):
        self.sections.setdefault(self.section, []).append(
            (layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def centred(self, layer, x, y, width, height):
        self.rect(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    def via(self, x, y, metal1="v", metal2="v"):
        self.centred("via1", x, y, VIA, VIA)
        for layer, direction in (("metal1", metal1), ("metal2", metal2)):
            if direction == "v":
                self.centred(layer, x, y, VIA, VIA_PAD)
            else:
                self.centred(layer, x, y, VIA_PAD, VIA)

    def vertical(self, layer, x, y1, y2, width=VIA):
        self.rect(layer, x - width // 2, y1, x + width // 2, y2)

    def horizontal(self, layer, y, x1, x2, height=VIA):
        self.rect(layer, x1, y - height // 2, x2, y + height // 2)

    def ring(self, diffusion, contact, x1, y1, x2, y2):
        """A closed tap ring with contacts, li and metal1 on the centre line of each side; returns that line."""
        left, bottom, right, top = x1 + TAP // 2, y1 + TAP // 2, x2 - TAP // 2, y2 - TAP // 2
        for layer, width in ((diffusion, TAP), ("locali", RING_LI), (contact, CONTACT), ("viali", CONTACT),
                             ("metal1", RING_METAL)):
            half = width // 2
            self.rect(layer, left - half, bottom - half, right + half, bottom + half)
            self.rect(layer, left - half, top - half, right + half, top + half)
            self.rect(layer, left - half, bottom - half, left + half, top + half)
            self.rect(layer, right - half, bottom - half, right + half, top + half)
        return left, bottom, right, top


def _finger_width(total, fingers, key):
    width = nm(total / fingers)
    if width % 10:
        raise SizeError(f"ring.{key}: a finger of {total / fingers:g} um is off the 10 nm grid that centres a device")
    return width


def _ring_devices(sizes):
    ring = sizes["ring"]
    length = nm(ring["length"])

    def mosfet(name, kind, group, gate_side):
        fingers = ring.get(f"{group}.fingers", 1)
        width = _finger_width(ring[f"{group}.{kind}_width"], fingers, f"{group}.{kind}_width")
        own_length = nm(ring[f"{group}.{kind}_length"]) if f"{group}.{kind}_length" in ring else length
        return Mosfet(name, kind, width, own_length, fingers, gate_side)

    def pair(name, group, mirrored, gate_offset=0, tied=""):
        return Column(name, mosfet(f"{name}_p", "pfet", group, "bottom"),
                      mosfet(f"{name}_n", "nfet", group, "top"), mirrored, gate_offset, tied)

    columns = {}
    for side, mirrored in (("a", True), ("b", False)):
        for stage in (1, 2, 3):
            columns[f"coupler_{side}{stage}"] = pair(f"coupler_{side}{stage}", "coupler", mirrored)
        for stage in (1, 2, 3):
            columns[f"inverter_{side}{stage}"] = pair(f"inverter_{side}{stage}", "inverter", mirrored)
    # The dummies of the hold devices have their gates tied to the nearest ring.
    columns["hold_a"] = pair("hold_a", "hold", True, tied="pfet")
    columns["hold_b"] = pair("hold_b", "hold", False, tied="nfet")
    # The enable column's gate line steps out so that en and reset can share lane 0.
    columns["enable"] = pair("enable", "enable_inverter", False, gate_offset=180)
    columns["core_switch"] = Column("core_switch", None, mosfet("core_switch_n", "nfet", "core_switch", "top"), True)
    decap = Mosfet("decap", "nfet", nm(ring["decap.nfet_width"]), nm(ring["decap.nfet_length"]), 1, "bottom")
    return columns, decap


def _gate_pad(drawing, device, via_x=None):
    y = device.pad_y
    left, right = device.gates[0] - device.pad_half, device.gates[-1] + device.pad_half
    metal = METAL_SURROUND[0] - POLY_SURROUND
    if device.fingers > 1:
        drawing.rect("poly", left, y - CONTACT // 2 - POLY_SURROUND, right, y + CONTACT // 2 + POLY_SURROUND)
        drawing.rect("locali", left, y - CONTACT // 2, right, y + CONTACT // 2)
        drawing.rect("metal1", left - metal, y - CONTACT // 2 - METAL_SURROUND[1],
                     right + metal, y + CONTACT // 2 + METAL_SURROUND[1])
    if via_x is None:
        # A pad tied through li still needs metal1 of the minimum area.
        drawing.horizontal("metal1", y, left - 35, right + 35)
    else:
        reach = (min(left - metal, via_x - VIA_PAD // 2), max(right + metal, via_x + VIA_PAD // 2))
        drawing.horizontal("metal1", y, *reach)
        drawing.via(via_x, y, metal1="h")


def _drain_vias(drawing, column, device):
    y = device.top - VIA_PAD // 2 if device.kind == "nfet" else device.bottom + VIA_PAD // 2
    strips = column.drain_strips(device)
    for x in strips:
        drawing.via(x, y)
    if len(strips) > 1:
        drawing.horizontal("metal2", y, min(strips) - VIA // 2, max(strips) + VIA // 2)
    return y


def _source_straps(drawing, column, device, to_y):
    for x in column.source_strips(device):
        drawing.vertical("metal1", x, min(device.bottom, to_y), max(device.top, to_y), STRIP)


def ring_layout(sizes):
    columns, decap = _ring_devices(sizes)
    drawing = Drawing()
    enable, switch = columns["enable"], columns["core_switch"]

    # COLUMN PLACEMENT
    switch.x = enable.x - enable.extents[0] - GAP - switch.extents[1]
    edge = switch.x - switch.extents[0]
    for name in ("coupler_b1", "coupler_b2", "coupler_b3", "inverter_b1", "inverter_b2", "inverter_b3", "hold_b"):
        column, twin = columns[name], columns[name.replace("_b", "_a")]
        column.x = -edge + GAP + column.extents[0]
        twin.x = -column.x
        edge = twin.x - twin.extents[0]
    reach = max(-edge, enable.x + enable.extents[1])

    # HEIGHTS
    nfet_top = TAP + GAP + max(column.nfet.width for column in columns.values() if column.nfet)
    nfet_pad = nfet_top + GATE_TO_POLY_CONTACT["nfet"]
    lanes = [nfet_pad + PAD_TO_LANE + index * LANE_PITCH for index in range(10)]
    well_bottom = lanes[-1] + RING_CLEARANCE
    pfet_bottom = well_bottom + TAP + RING_CLEARANCE + GATE_TO_POLY_CONTACT["pfet"]
    core_rail = pfet_bottom + max(column.pfet.width for column in columns.values() if column.pfet) + RAIL_CLEARANCE
    well_top = core_rail + RING_CLEARANCE + TAP
    decap_bottom = well_top + RING_CLEARANCE + GATE_TO_POLY_CONTACT["nfet"]
    substrate_top = decap_bottom + decap.width + GAP + TAP

    for column in columns.values():
        if column.pfet:
            column.pfet.place_bottom(column.x, pfet_bottom)
        if column.nfet:
            column.nfet.place_top(column.x, nfet_top)
    decap.place_bottom(0, decap_bottom)

    # GUARD RINGS
    drawing.section = "guard rings"
    well_side = reach + RING_CLEARANCE + TAP
    well = drawing.ring("nsubdiff", "nsubdiffcont", -well_side, well_bottom, well_side, well_top)
    drawing.rect("nwell", -well_side - WELL_SURROUND, well_bottom - WELL_SURROUND,
                 well_side + WELL_SURROUND, well_top + WELL_SURROUND)
    substrate_side = well_side + WELL_SURROUND + GAP + TAP
    substrate = drawing.ring("psubdiff", "psubdiffcont", -substrate_side, 0, substrate_side, substrate_top)

    # GATES
    drawing.section = "gates"
    for column in columns.values():
        for device in column.devices:
            _gate_pad(drawing, device, column.gate_x if device in column.gate_line_devices else None)
        ends = [device.pad_y for device in column.gate_line_devices]
        if len(ends) == 1:
            ends.append(lanes[0])
        drawing.vertical("metal2", column.gate_x, min(ends) - VIA_PAD // 2, max(ends) + VIA_PAD // 2)
    tie = columns["hold_a"].pfet
    drawing.rect("locali", well[0], tie.pad_y - 85, tie.gates[0], tie.pad_y + 85)
    tie = columns["hold_b"].nfet
    drawing.rect("locali", tie.gates[-1], tie.pad_y - 85, substrate[2], tie.pad_y + 85)

    # DRAINS
    drawing.section = "drains"
    for column in columns.values():
        ends = [_drain_vias(drawing, column, device) for device in column.devices]
        drawing.vertical("metal2", column.drain_x, min(ends) - VIA_PAD // 2, max(ends) + VIA_PAD // 2)
    drawing.vertical("metal2", switch.drain_x, switch.nfet.top - VIA_PAD // 2, core_rail + VIA // 2)

    # SOURCES AND RAILS
    drawing.section = "sources and rails"
    core_sources = []
    for name, column in columns.items():
        if column.nfet:
            _source_straps(drawing, column, column.nfet, substrate[1])
        if column.pfet:
            if name.startswith(("inverter", "coupler")):
                _source_straps(drawing, column, column.pfet, core_rail + VIA_PAD // 2)
                for x in column.source_strips(column.pfet):
                    drawing.via(x, core_rail, metal2="h")
                    core_sources.append(x)
            else:
                _source_straps(drawing, column, column.pfet, well[3])
    drawing.horizontal("metal2", core_rail, min(core_sources) - VIA_PAD // 2, max(core_sources) + VIA_PAD // 2)
    for x in decap.strips:
        drawing.vertical("metal1", x, decap.bottom, substrate[3], STRIP)
    drawing.via(0, decap.pad_y, metal1="h")
    drawing.vertical("metal2", 0, core_rail - VIA // 2, decap.pad_y + VIA_PAD // 2)

    # LANES
    drawing.section = "lanes"
    segments = [
        ("reset", 0, [columns["hold_a"].gate_x, switch.gate_x, enable.drain_x]),
        ("en", 0, [enable.gate_x, columns["hold_b"].gate_x]),
    ]
    for stage in (1, 2, 3):
        following = stage % 3 + 1
        for side in ("a", "b"):
            xs = [columns[f"inverter_{side}{stage}"].drain_x, columns[f"inverter_{side}{following}"].gate_x,
                  columns[f"coupler_{side}{stage}"].gate_x]
            if stage == 1:
                xs.append(columns[f"hold_{side}"].drain_x)
            segments.append((f"stage{stage}_{side}", stage, xs))
        segments.append((f"stage{stage}_b", 2 + 2 * stage,
                         [columns[f"coupler_a{stage}"].drain_x, columns[f"coupler_b{stage}"].gate_x]))
        segments.append((f"stage{stage}_a", 3 + 2 * stage,
                         [columns[f"coupler_b{stage}"].drain_x, columns[f"coupler_a{stage}"].gate_x]))
    boxes = {}
    for net, lane, xs in segments:
        y = lanes[lane]
        box = (min(xs) - VIA_PAD // 2, y - LANE // 2, max(xs) + VIA_PAD // 2, y + LANE // 2)
        drawing.rect("metal1", *box)
        boxes.setdefault(net, box)
        for x in xs:
            drawing.via(x, y, metal1="h")

    # LABELS
    left, bottom, right, top = well
    ports = {
        "vdd": ("metal1", left, top - RING_METAL // 2, right, top + RING_METAL // 2),
        "vss": ("metal1", substrate[0], substrate[1] - RING_METAL // 2, substrate[2], substrate[1] + RING_METAL // 2),
        "core": ("metal2", min(core_sources), core_rail - VIA // 2, max(core_sources), core_rail + VIA // 2),
    }
    for net in ("en", "stage1_a", "stage1_b", "stage3_a", "stage3_b"):
        ports[net] = ("metal1", *boxes[net])
    for net in PORTS["ring"]:
        drawing.labels.append((net, *ports[net], True))
    for net in ("reset", "stage2_a", "stage2_b"):
        drawing.labels.append((net, "metal1", *boxes[net], False))

    devices = [device for column in columns.values() for device in column.devices] + [decap]
    size = (2 * substrate_side, substrate_top)
    return drawing, devices, size


def _microns(value):
    return f"{value / 1000:.3f}"


def render(cell, sizes, kit):
    kit_rules(kit)
    if cell not in CELLS:
        raise SizeError(f"unknown cell '{cell}': the layout generator draws {', '.join(CELLS)}")
    drawing, devices, _size = ring_layout(sizes)
    kinds = {}
    for device in devices:
        kinds.setdefault((device.model, device.generator_parameters), f"{device.kind}_{len(kinds) + 1}")
    environment = jinja2.Environment(loader=jinja2.PackageLoader("kadlocksizer", "templates"),
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined)
    environment.filters["um"] = _microns
    template = environment.get_template(f"{cell}.tcl.j2")
    return template.render(
        cell=cell,
        kinds=[{"name": name, "model": model, "parameters": parameters}
               for (model, parameters), name in kinds.items()],
        devices=[{"name": device.name, "kind": kinds[(device.model, device.generator_parameters)],
                  "x": device.x, "y": device.y} for device in devices],
        sections=drawing.sections,
        labels=drawing.labels,
    )
