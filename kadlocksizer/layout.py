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
STRIP_OVERHANG = 20

# ROUTING RULES
WIRE = 140
BAR = 230
VIA = 260
VIA_PAD = 320
METAL_SPACE = 140
LI_SPACE = 170
TAP = 410
RING_LI = 330
RING_METAL = 290
RING_CLEARANCE = 500
WELL_SURROUND = 180
WELL_TO_NDIFF = 340
POLY_CONTACT_TO_DIFF = 190
GAP = 300
CORE_RAIL = 400
DRAIN_CONTACT = 140

# TRACKS
# A stage net runs in metal2 along its own ring's half and crosses the axis to the coupler of the other
# ring. Its level is the row of gate contacts of the nfets or pfets, or a depth into the nfet row or a
# height over the pfet row, where it taps the drain strips. A net may cross at another level than it runs,
# from its own coupler's gate; stage 1 does so, so that both rings' runs share the nfets' gate row.
LEVELS = {"nfet": (600, 1050), "pfet": (600, 1670)}
STAGE_TRACKS = {
    "stage1_a": (("nfet", "pads"), ("nfet", "pads")),
    "stage1_b": (("nfet", "pads"), ("pfet", "pads")),
    "stage2_a": (("nfet", 0), ("nfet", 0)),
    "stage2_b": (("nfet", 1), ("nfet", 1)),
    "stage3_a": (("pfet", 0), ("pfet", 0)),
    "stage3_b": (("pfet", 1), ("pfet", 1)),
}
RESET_DROP = 900

# Columns of ring A from the axis outward. Ring B is the mirror image.
COLUMN_ORDER = ("coupler_{}1", "coupler_{}2", "coupler_{}3", "inverter_{}2", "inverter_{}3", "inverter_{}1",
                "hold_{}")


@dataclass
class Mosfet:
    """One device from the kit's generator, placed with its cell origin at (x, y)."""

    name: str
    kind: str
    width: int
    length: int
    fingers: int
    gate_side: str
    strips_in_li: bool = True
    x: int = 0
    y: int = 0

    @property
    def model(self):
        return f"sky130_fd_pr__{self.kind}_01v8"

    @property
    def generator_parameters(self):
        top = int(self.gate_side == "top")
        parameters = (f"w {self.width / 1000:g} l {self.length / 1000:g} nf {self.fingers} "
                      f"topc {top} botc {1 - top} guard 0 min_allc 0")
        # Metal1 over every strip would couple each drain to the sources beside it, so the ring's devices
        # keep their strips and gate contacts in li and the wiring takes them up only where it needs them.
        if self.strips_in_li:
            parameters += " viasrc 0 viadrn 0 viagate 0"
        return parameters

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

    def covers(self, y):
        return self.bottom - STRIP_OVERHANG + CONTACT // 2 <= y <= self.top + STRIP_OVERHANG - CONTACT // 2

    def place_top(self, x, top):
        self.x = x
        self.y = top - self._finger_centre_y - self.width // 2

    def place_bottom(self, x, bottom):
        self.x = x
        self.y = bottom - self._finger_centre_y + self.width // 2


@dataclass
class Column:
    """A pfet over an nfet, drawn for ring A left of the axis (side -1) and mirrored for ring B (side +1).

    The gate is taken up on the outermost strip at the gate's end of the column, a source strip, and the
    drains are the strips an odd number of places from it."""

    name: str
    pfet: Mosfet | None
    nfet: Mosfet | None
    side: int
    drain: str = ""
    gate: str = ""
    gate_inward: bool = True
    x: int = 0

    @property
    def devices(self):
        return [device for device in (self.pfet, self.nfet) if device]

    def device(self, kind):
        return self.pfet if kind == "pfet" else self.nfet

    @property
    def extent(self):
        return max(device.half_extent for device in self.devices)

    def _gate_index(self, device):
        return device.fingers if (self.side < 0) == self.gate_inward else 0

    def gate_strip(self, device):
        return device.strips[self._gate_index(device)]

    def drain_strips(self, device):
        gate = self._gate_index(device)
        return [x for index, x in enumerate(device.strips) if (index - gate) % 2]

    def source_strips(self, device):
        gate = self._gate_index(device)
        return [x for index, x in enumerate(device.strips) if not (index - gate) % 2]

    def outer_source(self, device):
        strips = self.source_strips(device)
        return min(strips) if self.side < 0 else max(strips)

    def spine_x(self, device):
        return min(self.drain_strips(device), key=lambda x: abs(x - self.x))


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

    def contact(self, x, y):
        """li to metal1."""
        self.centred("viali", x, y, CONTACT, CONTACT)
        self.centred("metal1", x, y, BAR, BAR + 2 * METAL_SURROUND[1])

    def tap(self, x, y, metal1="v", metal2="v"):
        """A strip in li taken up to metal2."""
        self.centred("viali", x, y, CONTACT, CONTACT)
        self.via(x, y, metal1, metal2)

    def vertical(self, layer, x, y1, y2, width=VIA):
        self.rect(layer, x - width // 2, y1, x + width // 2, y2)

    def horizontal(self, layer, y, x1, x2, height=VIA):
        self.rect(layer, x1, y - height // 2, x2, y + height // 2)

    def ring(self, diffusion, contact, x1, y1, x2, y2, bare=()):
        """A closed tap ring with contacts and li all round, and metal1 on the centre line of each side not in
        `bare`; returns that line."""
        left, bottom, right, top = x1 + TAP // 2, y1 + TAP // 2, x2 - TAP // 2, y2 - TAP // 2
        sides = {"bottom": (left, bottom, right, bottom), "top": (left, top, right, top),
                 "left": (left, bottom, left, top), "right": (right, bottom, right, top)}
        for name, (sx1, sy1, sx2, sy2) in sides.items():
            layers = [(diffusion, TAP), ("locali", RING_LI), (contact, CONTACT)]
            if name not in bare:
                layers += [("viali", CONTACT), ("metal1", RING_METAL)]
            for layer, width in layers:
                half = width // 2
                self.rect(layer, sx1 - half, sy1 - half, sx2 + half, sy2 + half)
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

    def pair(name, group, side, **nets):
        return Column(name, mosfet(f"{name}_p", "pfet", group, "bottom"),
                      mosfet(f"{name}_n", "nfet", group, "top"), side, **nets)

    columns = {}
    for ring_name, other, side in (("a", "b", -1), ("b", "a", 1)):
        for stage in (1, 2, 3):
            previous = (stage - 2) % 3 + 1
            columns[f"coupler_{ring_name}{stage}"] = pair(
                f"coupler_{ring_name}{stage}", "coupler", side, drain=f"stage{stage}_{other}",
                gate=f"stage{stage}_{ring_name}", gate_inward=False)
            columns[f"inverter_{ring_name}{stage}"] = pair(
                f"inverter_{ring_name}{stage}", "inverter", side, drain=f"stage{stage}_{ring_name}",
                gate=f"stage{previous}_{ring_name}")
        columns[f"hold_{ring_name}"] = pair(f"hold_{ring_name}", "hold", side, drain=f"stage1_{ring_name}",
                                            gate_inward=False)
    columns["enable"] = pair("enable", "enable_inverter", 1, drain="reset", gate="en")
    columns["core_switch"] = Column("core_switch", None, mosfet("core_switch_n", "nfet", "core_switch", "top"), -1,
                                    drain="core", gate="reset")
    decap = Mosfet("decap", "nfet", nm(ring["decap.nfet_width"]), nm(ring["decap.nfet_length"]), 1, "bottom",
                   strips_in_li=False)
    return columns, decap


def _gate_pad(drawing, device, reach):
    """Joins the fingers' gate contacts in poly and li, with li out to x = reach."""
    y = device.pad_y
    left, right = device.gates[0] - device.pad_half, device.gates[-1] + device.pad_half
    if device.fingers > 1:
        drawing.rect("poly", left, y - CONTACT // 2 - POLY_SURROUND, right, y + CONTACT // 2 + POLY_SURROUND)
    drawing.horizontal("locali", y, min(left, reach - CONTACT // 2), max(right, reach + CONTACT // 2), CONTACT)


def _tie_gate(drawing, column, device):
    """Ties a dummy's gate in li to its outer source strip."""
    x = column.outer_source(device)
    y = device.pad_y
    _gate_pad(drawing, device, x)
    end = device.top + STRIP_OVERHANG if device.gate_side == "top" else device.bottom - STRIP_OVERHANG
    drawing.vertical("locali", x, min(y, end), max(y, end), CONTACT)


def _level_y(level, nfet_top, pfet_bottom, pads):
    row, index = level
    if index == "pads":
        return pads[row]
    if row == "nfet":
        return nfet_top - LEVELS[row][index]
    return pfet_bottom + LEVELS[row][index]


def ring_layout(sizes):
    columns, decap = _ring_devices(sizes)
    drawing = Drawing()
    enable, switch = columns["enable"], columns["core_switch"]
    ring_columns = [column for name, column in columns.items() if name.startswith(("coupler", "inverter"))]
    stage_columns = ring_columns + [columns["hold_a"], columns["hold_b"]]

    # COLUMN PLACEMENT
    edge = GAP // 2
    for pattern in COLUMN_ORDER:
        column, twin = columns[pattern.format("a")], columns[pattern.format("b")]
        column.x = -(edge + column.extent)
        twin.x = -column.x
        edge += 2 * column.extent + GAP
    switch.x = -(edge + switch.extent)
    enable.x = edge + enable.extent
    reach = edge + max(switch.extent, enable.extent) * 2

    # HEIGHTS
    # The reset track runs under the nfets, well below the stage tracks in them.
    nfets = [column.nfet for column in columns.values() if column.nfet]
    deepest = max(device.width for device in nfets if device is not switch.nfet)
    nfet_top = TAP + GAP + max(device.width for device in nfets)
    ring_metal_top = TAP // 2 + RING_METAL // 2
    nfet_top = max(nfet_top, ring_metal_top + METAL_SPACE + VIA_PAD // 2 + RESET_DROP + deepest)
    reset_y = nfet_top - deepest - RESET_DROP
    nfet_pad = nfet_top + GATE_TO_POLY_CONTACT["nfet"]
    well_bottom = max(nfet_top + WELL_TO_NDIFF + WELL_SURROUND, nfet_pad + CONTACT // 2 + POLY_CONTACT_TO_DIFF)
    pfet_pad = well_bottom + TAP + POLY_CONTACT_TO_DIFF + CONTACT // 2
    pfet_bottom = pfet_pad + GATE_TO_POLY_CONTACT["pfet"]
    pads = {"nfet": nfet_pad, "pfet": pfet_pad}

    for column in columns.values():
        if column.pfet:
            column.pfet.place_bottom(column.x, pfet_bottom)
        if column.nfet:
            column.nfet.place_top(column.x, nfet_top)

    pfet_top = max(column.pfet.top for column in ring_columns)
    core_low = pfet_top + STRIP_OVERHANG + LI_SPACE
    core_y = core_low + CORE_RAIL // 2
    well_top = core_low + CORE_RAIL + LI_SPACE + TAP
    decap_bottom = well_top + RING_CLEARANCE + GATE_TO_POLY_CONTACT["nfet"]
    substrate_top = decap_bottom + decap.width + GAP + TAP
    decap.place_bottom(0, decap_bottom)

    # GUARD RINGS
    # The bottom side of the well's ring has no metal1, so that the spines cross it.
    drawing.section = "guard rings"
    well_side = reach + RING_CLEARANCE + TAP
    well = drawing.ring("nsubdiff", "nsubdiffcont", -well_side, well_bottom, well_side, well_top, bare=("bottom",))
    drawing.rect("nwell", -well_side - WELL_SURROUND, well_bottom - WELL_SURROUND,
                 well_side + WELL_SURROUND, well_top + WELL_SURROUND)
    substrate_side = well_side + WELL_SURROUND + GAP + TAP
    substrate = drawing.ring("psubdiff", "psubdiffcont", -substrate_side, 0, substrate_side, substrate_top)

    # SHARED SPINES
    # An inverter whose gate is the drain of its inward neighbour takes its gate from that drain spine, and
    # the hold's drains join the drain spine of its inward neighbour.
    order = [[columns[pattern.format(ring_name)] for pattern in COLUMN_ORDER] for ring_name in "ab"]
    gate_feeds, drain_feeds = {}, {}
    for ring_order in order:
        for inner, outer in zip(ring_order, ring_order[1:]):
            if outer.name.startswith("inverter") and outer.gate == inner.drain:
                gate_feeds[outer.name] = inner
            if outer.name.startswith("hold") and outer.drain == inner.drain:
                drain_feeds[outer.name] = inner

    # DRAINS
    # A drain spine in metal1 joins the ends of the drain strips across the gap.
    drawing.section = "drains"
    spines = {}
    for column in stage_columns + [enable]:
        ends = []
        for device in column.devices:
            y = device.top - DRAIN_CONTACT if device.kind == "nfet" else device.bottom + DRAIN_CONTACT
            strips = column.drain_strips(device)
            for x in strips:
                drawing.contact(x, y)
            if len(strips) > 1:
                drawing.horizontal("metal1", y, min(strips), max(strips), BAR)
            ends.append((column.spine_x(device), y))
        (nx, ny), (px, py) = sorted(ends, key=lambda end: end[1])
        spines[column.name] = {"nfet": (nx, ny), "pfet": (px, py)}
    for column in stage_columns + [enable]:
        if column.name in drain_feeds:
            spine = spines[drain_feeds[column.name].name]
            for row, (x, y) in spines[column.name].items():
                drawing.horizontal("metal1", y, min(x, spine[row][0]), max(x, spine[row][0]), WIRE)
            spines[column.name] = spine
            continue
        (nx, ny), (px, py) = spines[column.name]["nfet"], spines[column.name]["pfet"]
        middle = snap((ny + py) / 2)
        drawing.vertical("metal1", nx, ny, middle + WIRE // 2, WIRE)
        drawing.horizontal("metal1", middle, min(nx, px) - WIRE // 2, max(nx, px) + WIRE // 2, WIRE)
        drawing.vertical("metal1", px, middle - WIRE // 2, py, WIRE)

    # GATES
    # A gate spine in metal1 rises from the nfet's gate contacts to the pfet's over the outer source strip.
    drawing.section = "gates"
    for column in ring_columns + [enable]:
        x = column.gate_strip(column.nfet)
        for device in column.devices:
            _gate_pad(drawing, device, x)
            drawing.contact(x, device.pad_y)
            if column.name in gate_feeds:
                spine = spines[gate_feeds[column.name].name][device.kind][0]
                drawing.horizontal("metal1", device.pad_y, min(x, spine), max(x, spine), WIRE)
        if column.name not in gate_feeds:
            drawing.vertical("metal1", x, nfet_pad, pfet_pad, WIRE)
    for name, tied in (("hold_a", "pfet"), ("hold_b", "nfet")):
        column = columns[name]
        for device in column.devices:
            if device.kind == tied:
                _tie_gate(drawing, column, device)
            else:
                x = column.outer_source(device)
                _gate_pad(drawing, device, x)
                drawing.contact(x, device.pad_y)
    hold = columns["hold_b"].pfet
    drawing.horizontal("metal1", hold.pad_y, columns["hold_b"].outer_source(hold), enable.gate_strip(enable.pfet), BAR)
    x = switch.gate_strip(switch.nfet)
    _gate_pad(drawing, switch.nfet, x)
    drawing.contact(x, switch.nfet.pad_y)

    # STAGE TRACKS
    drawing.section = "stage tracks"
    boxes = {}
    for net, (run, crossing) in STAGE_TRACKS.items():
        side = -1 if net.endswith("_a") else 1
        own_coupler = next(column for column in ring_columns if column.gate == net and column.side == side
                           and column.name.startswith("coupler"))
        segments = {run: [], crossing: []}
        for column in stage_columns:
            level = run if column.side == side else crossing
            if column.drain == net and column.name not in drain_feeds:
                segments[level].append(("drain", column))
            if column.gate == net and column.name not in gate_feeds:
                segments[level].append(("gate", column))
        if crossing != run:
            segments[crossing].append(("gate", own_coupler))
        for level, terminals in segments.items():
            y = _level_y(level, nfet_top, pfet_bottom, pads)
            row, index = level
            xs = []
            for kind, column in terminals:
                device = column.device(row)
                if kind == "gate":
                    x = column.gate_strip(device)
                    drawing.vertical("metal1", x, min(y, device.pad_y), max(y, device.pad_y), WIRE)
                    drawing.via(x, y, metal2="v" if index == "pads" else "h")
                    xs.append(x)
                elif index == "pads":
                    x, end = spines[column.name][row]
                    drawing.vertical("metal1", x, min(y, end), max(y, end), VIA)
                    drawing.via(x, y)
                    xs.append(x)
                else:
                    for x in column.drain_strips(device):
                        if not device.covers(y):
                            raise SizeError(f"ring: the {net} track misses the drain of {device.name}")
                        drawing.tap(x, y, metal1="h", metal2="h")
                        xs.append(x)
            box = (min(xs) - VIA // 2, y - WIRE // 2, max(xs) + VIA // 2, y + WIRE // 2)
            drawing.rect("metal2", *box)
            boxes.setdefault(net, box)

    # RESET AND ENABLE
    drawing.section = "reset"
    hold = columns["hold_a"].nfet
    stubs = [columns["hold_a"].outer_source(hold), switch.gate_strip(switch.nfet)]
    for x, device in zip(stubs, (hold, switch.nfet)):
        drawing.vertical("metal1", x, reset_y, device.pad_y, WIRE)
        drawing.via(x, reset_y, metal2="h")
    drain = enable.drain_strips(enable.nfet)[0]
    drawing.vertical("locali", drain, reset_y - CONTACT // 2, enable.nfet.bottom, CONTACT)
    drawing.tap(drain, reset_y, metal2="h")
    reset_box = (min(stubs) - VIA_PAD // 2, reset_y - WIRE // 2, drain + VIA_PAD // 2, reset_y + WIRE // 2)
    drawing.rect("metal2", *reset_box)

    # SOURCES AND RAILS
    drawing.section = "sources and rails"
    for column in columns.values():
        if column.nfet:
            for x in column.source_strips(column.nfet):
                drawing.vertical("locali", x, substrate[1], column.nfet.bottom, CONTACT)
        if column.pfet:
            rail = core_low if column in ring_columns else well[3]
            for x in column.source_strips(column.pfet):
                drawing.vertical("locali", x, column.pfet.top, rail + CONTACT // 2, CONTACT)
    core_sources = [x for column in ring_columns for x in column.source_strips(column.pfet)]
    core_left, core_right = min(core_sources) - CONTACT // 2, max(core_sources) + CONTACT // 2
    drawing.rect("locali", core_left, core_low, core_right, core_low + CORE_RAIL)
    drawing.rect("metal1", core_left, core_low, core_right, core_low + CORE_RAIL)
    drawing.horizontal("viali", core_y, core_left + CONTACT, core_right - CONTACT, CONTACT)

    drain = switch.drain_strips(switch.nfet)[0]
    y = switch.nfet.top - VIA_PAD // 2
    drawing.tap(drain, y)
    drawing.vertical("metal2", drain, y, core_y + VIA // 2, VIA)
    drawing.horizontal("metal2", core_y, drain - VIA // 2, core_left + VIA_PAD, VIA)
    drawing.via(core_left + VIA_PAD // 2, core_y, metal1="h", metal2="h")

    for x in decap.strips:
        drawing.vertical("metal1", x, decap.bottom, substrate[3], BAR)
    drawing.via(0, decap.pad_y, metal1="h")
    drawing.via(0, core_y, metal1="h")
    drawing.vertical("metal2", 0, core_y - VIA // 2, decap.pad_y + VIA_PAD // 2)

    # LABELS
    left, bottom, right, top = well
    en = enable.gate_strip(enable.nfet)
    ports = {
        "vdd": ("metal1", left, top - RING_METAL // 2, right, top + RING_METAL // 2),
        "vss": ("metal1", substrate[0], substrate[1] - RING_METAL // 2, substrate[2], substrate[1] + RING_METAL // 2),
        "en": ("metal1", en - WIRE // 2, nfet_pad, en + WIRE // 2, pfet_pad),
        "core": ("metal1", core_left, core_low, core_right, core_low + CORE_RAIL),
    }
    for net in ("stage1_a", "stage1_b", "stage3_a", "stage3_b"):
        ports[net] = ("metal2", *boxes[net])
    for net in PORTS["ring"]:
        drawing.labels.append((net, *ports[net], True))
    drawing.labels.append(("reset", "metal2", *reset_box, False))
    for net in ("stage2_a", "stage2_b"):
        drawing.labels.append((net, "metal2", *boxes[net], False))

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
