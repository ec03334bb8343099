import os
import re

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "ip", "resonator.spice")
OUTPUT = os.path.join(ROOT, "build", "layout", "resonator.gds")

GRID = 0.005
WIRE = 0.3            # routing width on Metal2 and Metal3
PITCH = 0.6           # routing pitch on Metal2, Metal3 and Metal4
BLOCK_GAP = 1.2
CAP_GAP = 3.2
CHANNEL_MARGIN = 1.2
SEGMENT = 25.0        # target stripe length of a bent rppd
TAP_SPACING = 12.0    # largest run of devices between two taps
STRAP_X, STRAP_Y = 1.0, -2.7    # bottom plate's stack to TopMetal2, from the plate's corner
TRUNK_CLEARANCE = 3.0     # between the trunk of a resonator node and any other
PLATE_CLEARANCE = 0.8     # from a trunk's centre to the Metal5 of a plate

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "TopMetal2": (134, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}


def snap(value):
    return round(value / GRID) * GRID


def to_dbu(value):
    return int(round(snap(value) * 1000))


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    text = text.strip().lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def param(value):
    return "%gu" % round(value, 4)


# NETLIST
def read_schematic(path):
    ports, devices = [], {}
    inside = False
    for raw in open(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "resonator":
            ports = words[2:]
            inside = True
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        devices[words[0].lower()] = {"model": model, "nets": nodes, "params": params}
    return ports, devices


# LAYOUT DATABASE
class Canvas:
    def __init__(self):
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("SG13_dev not found, set KLAYOUT_PATH to the kit's klayout folder")
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("resonator")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_id(name)
            index = self.layout.add_pcell_variant(self.library, declaration, params)
            self.variants[key] = self.layout.cell(index)
        return self.variants[key]

    def place(self, cell, x, y):
        transform = pya.Trans(pya.Trans.R0, to_dbu(x), to_dbu(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), transform))

    def via(self, bottom, top, x, y):
        cell = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
        self.place(cell, x, y)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.layers[layer]).insert(pya.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(pya.Text(text, pya.Trans(to_dbu(x), to_dbu(y))))


def shapes_of(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return []
    return [shape.bbox() for shape in cell.shapes(index).each()]


# BLOCKS
class Pin:
    def __init__(self, net, x0, x1, y, side, layer="Metal1"):
        self.net, self.x0, self.x1, self.y, self.side, self.layer = net, x0, x1, y, side, layer


class Block:
    """A device with its own straps, drawn into the top cell at (x, y)."""

    def __init__(self, name, width, height, draw, pins):
        self.name, self.width, self.height = name, width, height
        self.draw, self.pins = draw, pins
        self.stacks = []      # x of via stacks that reach Metal4
        self.x = self.y = 0.0


def mos_block(canvas, name, device, parts=1):
    drain, gate, source, _ = device["nets"]
    kind = "pmos" if "pmos" in device["model"] else "nmos"
    width, length = um(device["params"]["w"]), um(device["params"]["l"])
    fingers = int(device["params"].get("ng", "1"))
    width, fingers = width / parts, fingers // parts
    cell = canvas.pcell(kind, {"w": param(width), "l": param(length), "ng": fingers})
    layout, dbu = canvas.layout, 0.001

    strips = sorted({(box.left, box.bottom, box.right, box.top) for box in shapes_of(layout, cell, (8, 0))})
    polys = sorted({(box.left, box.bottom, box.right, box.top) for box in shapes_of(layout, cell, (5, 0))})
    outline = cell.bbox()
    strips = [[value * dbu for value in strip] for strip in strips]
    polys = [[value * dbu for value in poly] for poly in polys]
    strip_bottom = min(strip[1] for strip in strips)
    strip_top = max(strip[3] for strip in strips)
    active_top = max(box.top for box in shapes_of(layout, cell, (1, 0))) * dbu

    # Bars: source below the device, gate above, drain on Metal2 across the middle
    middle = snap((strip_bottom + strip_top) / 2)
    source_bar = (strip_bottom - 0.55, strip_bottom - 0.25)
    gate_low = max(strip_top + 0.2, active_top + 0.2, middle + 0.4)
    gate_bar = (gate_low, gate_low + 0.3)
    poly_bar = (gate_bar[0] - 0.02, gate_bar[1] + 0.02)
    left = min(outline.left * dbu, strips[0][0]) - 0.6
    right = max(outline.right * dbu, strips[-1][2]) + 0.6
    span = right - left
    if span < 3.2:
        left -= (3.2 - span) / 2
        right += (3.2 - span) / 2
    bottom = min(outline.bottom * dbu, source_bar[0])
    top = max(outline.top * dbu, poly_bar[1])
    sources = strips[0::2]
    drains = strips[1::2]

    def draw(x, y):
        canvas.place(cell, x, y)
        for strip in sources:
            canvas.box("Metal1", x + strip[0], y + source_bar[0], x + strip[2], y + strip[1] + 0.01)
        canvas.box("Metal1", x + left, y + source_bar[0], x + right, y + source_bar[1])
        for poly in polys:
            canvas.box("GatPoly", x + poly[0], y + poly[3] - 0.01, x + poly[2], y + poly_bar[1])
        poly_left, poly_right = polys[0][0] - 0.1, polys[-1][2] + 0.1
        canvas.box("GatPoly", x + poly_left, y + poly_bar[0], x + poly_right, y + poly_bar[1])
        count = max(1, int((poly_right - poly_left - 0.3) / 0.36) + 1)
        start = (poly_left + poly_right) / 2 - (count - 1) * 0.18
        for index in range(count):
            cx = snap(start + index * 0.36)
            canvas.box("Cont", x + cx - 0.08, y + gate_bar[0] + 0.07, x + cx + 0.08, y + gate_bar[0] + 0.23)
        canvas.box("Metal1", x + left, y + gate_bar[0], x + right, y + gate_bar[0] + 0.3)
        for strip in drains:
            centre = snap((strip[0] + strip[2]) / 2)
            canvas.box("Metal1", x + centre - 0.18, y + middle - 0.145, x + centre + 0.18, y + middle + 0.145)
            canvas.via("Metal1", "Metal2", x + centre, y + middle)
        canvas.box("Metal2", x + left, y + middle - 0.15, x + right, y + middle + 0.15)

    pins = [
        Pin(source, left, right, (source_bar[0] + source_bar[1]) / 2, "down"),
        Pin(gate, left, right, gate_bar[0] + 0.15, "up"),
        Pin(drain, left, right, middle, "up", "Metal2"),
    ]
    block = Block(name, right - left, top - bottom, None, pins)
    block.draw = lambda x, y: draw(x - left, y - bottom)
    for pin in pins:
        pin.x0 -= left
        pin.x1 -= left
        pin.y -= bottom
    return block


def resistor_block(canvas, name, device):
    first, second, _ = device["nets"]
    width, length = um(device["params"]["w"]), um(device["params"]["l"])
    bends = 0 if length <= 30 else max(1, int(round(length / SEGMENT)) - 1)
    if bends and bends % 2 == 0:
        bends += 1
    # Magic counts 2 w + ps of centre line for every bend
    stripe = snap((length - bends * (2 * width + 0.18)) / (bends + 1))
    cell = canvas.pcell("rppd", {"w": param(width), "l": param(stripe), "b": bends})
    layout, dbu = canvas.layout, 0.001
    pads = sorted(shapes_of(layout, cell, (8, 0)), key=lambda box: (box.bottom, box.left))
    outline = cell.bbox()
    left, bottom = outline.left * dbu - 0.6, outline.bottom * dbu
    right, top = outline.right * dbu + 0.6, outline.top * dbu
    pins = []
    for net, pad in zip((first, second), pads):
        cx = snap(pad.center().x * dbu)
        cy = snap(pad.center().y * dbu)
        side = "down" if cy < 0 else "up"
        pins.append(Pin(net, cx - left, cx - left, cy - bottom, side))

    def draw(x, y):
        canvas.place(cell, x - left, y - bottom)

    return Block(name, right - left, top - bottom, draw, pins)


def cap_block(canvas, name, device, strap=None):
    top_net, bottom_net = device["nets"][:2]
    width, length = um(device["params"]["w"]), um(device["params"]["l"])
    cell = canvas.pcell("cmim", {"w": param(width), "l": param(length)})
    plate = shapes_of(canvas.layout, cell, LAYERS["TopMetal1"])[0]
    bottom_x = 0.3
    top_x = snap(plate.right * 0.001 - 0.82)
    top_y = -1.25
    base = 3.8 if strap else 2.1

    def draw(x, y):
        ox, oy = x + 0.6, y + base
        canvas.place(cell, ox, oy)
        canvas.box("TopMetal1", ox + top_x - 0.82, oy + top_y - 0.82, ox + top_x + 0.82,
                   oy + plate.bottom * 0.001 + 1.0)
        canvas.via("Metal5", "TopMetal1", ox + top_x, oy + top_y)
        for cx, cy in ((bottom_x, -0.3), (top_x, top_y)):
            canvas.via("Metal2", "Metal5", ox + cx, oy + cy)
            for layer in ("Metal3", "Metal4"):
                canvas.box(layer, ox + cx - 0.2, oy + cy - 0.2, ox + cx + 0.2, oy + cy + 0.2)
        canvas.box("Metal2", ox + 0.15, oy - 0.45, ox + width / 2 - 0.4, oy - 0.15)
        canvas.box("Metal2", ox + width / 2 + 0.4, oy + top_y - 0.15, ox + width - 0.15, oy + top_y + 0.15)
        if strap == "top":
            canvas.via("TopMetal1", "TopMetal2", ox + width / 2, oy + length / 2)
        elif strap == "bottom":
            # The bottom plate reaches TopMetal2 below its corner, clear of the top plate
            canvas.box("Metal5", ox + STRAP_X - 0.31, oy + STRAP_Y - 0.31, ox + STRAP_X + 0.31, oy - 0.3)
            canvas.via("Metal5", "TopMetal2", ox + STRAP_X, oy + STRAP_Y)

    pins = [
        Pin(bottom_net, 0.75, width / 2 + 0.2, base - 0.3, "down", "Metal2"),
        Pin(top_net, width / 2 + 1.0, width + 0.45, base + top_y, "down", "Metal2"),
    ]
    block = Block(name, width + 1.2, length + base + 0.6, draw, pins)
    block.stacks = [bottom_x + 0.6, top_x + 0.6]
    block.strap = strap
    block.strap_x = 0.6 + (width / 2 if strap == "top" else STRAP_X)
    block.strap_y = base + (length / 2 if strap == "top" else STRAP_Y)
    return block


def tap_block(canvas, name, kind, net):
    cell = canvas.pcell(kind, {"w": "1u", "l": "1u"})
    margin = 0.24 if kind == "ntap1" else 0.03

    def draw(x, y):
        canvas.place(cell, x + margin, y + margin)

    pins = [Pin(net, margin, margin + 1.0, margin + 0.5, "down")]
    return Block(name, 1 + 2 * margin, 1 + 2 * margin, draw, pins)


def dummy_block(canvas, name, width, length):
    device = {"nets": ["VSS", "VSS"], "params": {"w": width, "l": length}}
    return cap_block(canvas, name, device)


# FLOORPLAN
# Rows run from the bottom up. Each row lists the devices of half P from the
# left edge to the centre line, then the shared devices on the centre line;
# half N is drawn as the mirror image of half P.
def mirrored(name):
    if name in ("ptap", "ntap") or name.startswith("dummy"):
        return name
    name, slash, part = name.partition("/")
    if name in CROSSED:
        return CROSSED[name] + slash + part
    return re.sub(r"p(x?(_\d)?)$", r"n\1", name) + slash + part


# The RT switch of each half drives the other half's output, so it is drawn on
# that output's side and its RT node crosses over instead
CROSSED = {"xtsn": "xtsp"}


def trim_units(bit):
    return ("1_%dap" % bit, "2_%dp" % bit, "1_%dbp" % bit)


def unit_nmos(unit):
    switch = "xsc" + unit.replace("_", "")
    return [switch, "xdnmc%s" % unit, "xdnmc%sx" % unit, "xpdmc%sx" % unit]


def unit_pmos(unit):
    return ["xdpmc%s" % unit, "xdpmc%sx" % unit]


def unit_plates(unit):
    return ["xuc%s_1" % unit.replace("_", ""), "xuc%s_2" % unit.replace("_", "")]


def trim_plates(bit):
    names = []
    for unit in ("xuc1%dap" % bit, "xuc2%dp" % bit, "xuc1%dbp" % bit):
        names += [unit + "_1", unit + "_2"]
    return names


LOGIC_N = [name for bit in range(4) for name in
           ("xmb%dn" % bit, "xmc%dn" % bit, "xmn%da" % bit, "xmn%db" % bit, "xcd%d" % bit)] + ["xmti"]
LOGIC_P = [name for bit in range(4) for name in
           ("xmb%dp" % bit, "xmc%dp" % bit, "xmp%da" % bit, "xmp%db" % bit)] + ["xmtip"]

ROWS = [
    # kind, half P, centre; a unit row gives its bit instead
    ("nmos", [], LOGIC_N),
    ("pmos", [], LOGIC_P),
    ("res", [], ["xrd0", "xrd1", "xrcp", "xrsn", "xrg", "xrsp", "xrcn", "xrd2", "xrd3"]),
    ("nmos", ["xtsn", "xtgnp", "xmnp", "xmncp"],
     ["xmb0", "xmb1", "xmb2", "xmb4", "xmtn", "xmsd", "xmnd", "xmndc", "xmrn", "xmcnd"]),
    ("pmos", ["xmpcp"], ["xmpl", "xmb3", "xmb5", "xmsu", "xmrp", "xmpd", "xmpdc", "xmcpd"]),
    ("pmos", ["xtgpp", "xmpp"], ["xmtp"]),
    ("res", ["xrbnp", "xrbpp", "xrinp", "xrtp", "xrqp"], ["xrs1", "xr2ap", "xr1n", "xr2bp", "xr2bn", "xr1p", "xr2an", "xrs2"]),
    ("cap", ["dummy:xc2p", "xc1ap", "xc2p", "xc1bp"], []),
]
# Each trim bit: its switches, diodes and pull-downs just below its plates
for bit in range(4):
    ROWS += [
        ("nmos", [], [], bit),
        ("pmos", [], [], bit),
        ("cap", ["dummy:xuc2%dp_1" % bit] + trim_plates(bit), []),
    ]
# The coupling capacitors go below everything else, so that X and the gate
# nodes reach them without crossing the trim banks
ROWS[0:0] = [
    ("cap", ["xccnp"], []),
    ("cap", ["xccpp"], []),
]


# Trim plates of one column are joined on TopMetal2, from the top plate of the
# plate next to A or OUT and from the bottom plate of the plate next to X
STRAPS = {"_1": "top", "_2": "bottom"}


def column(name):
    return re.sub(r"^xuc(\d)\d", r"xuc\1", name)


SPLIT = {"xmpp": 2, "xmpn": 2, "xmpcp": 2, "xmpcn": 2}    # halves with a tap between, for LU.a


def build_rows(canvas, devices):
    rows, unit_groups = [], {}
    counter = [0]

    def make(entry):
        counter[0] += 1
        if entry in ("ptap", "ntap"):
            net = "VSS" if entry == "ptap" else "VDD"
            return tap_block(canvas, "%s%d" % (entry, counter[0]), entry + "1", net)
        if entry.startswith("dummy"):
            # An end dummy as long as the plates of its row, 5.6 um wide
            length = devices[entry.split(":")[1]]["params"]["l"]
            return dummy_block(canvas, "dummy%d" % counter[0], "5.6u", length)
        name, _, part = entry.partition("/")
        device = devices[name]
        if device["model"] == "cap_cmim":
            return cap_block(canvas, name, device, STRAPS.get(name[-2:]) if name.startswith("xuc") else None)
        if device["model"] == "rppd":
            return resistor_block(canvas, name, device)
        return mos_block(canvas, name, device, SPLIT.get(name, 1))

    def expand(names):
        return [name + "/%d" % part if name in SPLIT else name
                for name in names for part in range(SPLIT.get(name, 1))]

    def tapped(kind, names):
        # Taps at both ends and wherever a run of devices would pass TAP_SPACING
        if kind not in ("nmos", "pmos", "res") or not names:
            return names
        tap = "ntap" if kind == "pmos" else "ptap"
        if kind == "res":
            return [tap] + names + [tap]
        entries, run = [tap], 0.0
        for name in names:
            width = make(name).width
            if run and run + width > TAP_SPACING:
                entries.append(tap)
                run = 0.0
            entries.append(name)
            run += width + BLOCK_GAP
        return entries + [tap]

    def unit_row(kind, bit):
        # One group for each unit, drawn under that unit's two plates
        groups = []
        for unit in trim_units(bit):
            if kind == "nmos":
                first, second, third, fourth = unit_nmos(unit)
                entries = ["ptap", first, second, "ptap", third, fourth]
            else:
                entries = ["ntap"] + unit_pmos(unit)
            groups.append((entries, unit_plates(unit)))
        groups += [([mirrored(name) for name in reversed(entries)], [mirrored(name) for name in plates])
                   for entries, plates in reversed(groups)]
        placed = []
        for entries, plates in groups:
            blocks = [make(entry) for entry in entries]
            placed.append((blocks, plates))
            for entry in entries:
                devices.get(entry, {})["placed"] = True
        return placed

    for kind, half, centre, *unit in ROWS:
        if unit:
            groups = unit_row(kind, unit[0])
            rows.append((kind, [block for blocks, _ in groups for block in blocks]))
            unit_groups[len(rows) - 1] = groups
            continue
        half = tapped(kind, expand(half))
        centre = tapped(kind, expand(centre))
        entries = half + centre + [mirrored(name) for name in reversed(half)]
        entries = [entry for index, entry in enumerate(entries)
                   if index == 0 or not (entry in ("ptap", "ntap") and entries[index - 1] == entry)]
        rows.append((kind, [make(entry) for entry in entries]))
        for entry in entries:
            devices.get(entry.partition("/")[0], {})["placed"] = True
    missing = sorted(name for name, device in devices.items() if "placed" not in device)
    if missing:
        raise RuntimeError("devices left out of the floorplan: %s" % " ".join(missing))
    return rows, unit_groups


# ROUTING
def quiet(net):
    """Resonator nodes, whose wiring sets the trim range and Q."""
    return bool(re.fullmatch(r"(X|A|OUT|GP|GN)[PN]|MC\w+", net))


class Vertical:
    def __init__(self, net, x, y0, y1):
        self.net, self.x = net, x
        self.y0, self.y1 = min(y0, y1), max(y0, y1)

    def clashes(self, other):
        if abs(other.x - self.x) >= PITCH - 1e-6:
            return False
        if other.net == self.net and abs(other.x - self.x) < 1e-6:
            return False
        return self.y0 < other.y1 + 0.6 and other.y0 < self.y1 + 0.6


def pack(intervals):
    """Left-edge packing of (net, low, high) spans onto shared tracks."""
    ends, order = [], {}
    for net, low, high in sorted(intervals, key=lambda interval: interval[1]):
        for index, end in enumerate(ends):
            if end + 0.9 <= low:
                ends[index] = high
                order[net] = index
                break
        else:
            order[net] = len(ends)
            ends.append(high)
    return order, len(ends)


def main():
    ports, devices = read_schematic(SCHEMATIC)
    canvas = Canvas()
    rows, unit_groups = build_rows(canvas, devices)

    # Columns: every row centred on the same line
    gaps = {"cap": CAP_GAP}
    widths = [sum(block.width for block in blocks) + gaps.get(kind, BLOCK_GAP) * (len(blocks) - 1)
              for kind, blocks in rows]
    centre_x = snap(max(widths) / 2 + 1.0)
    for index, ((kind, blocks), width) in enumerate(zip(rows, widths)):
        if index in unit_groups:
            continue
        x = snap(centre_x - width / 2)
        for block in blocks:
            block.x = x
            x = snap(x + block.width + gaps.get(kind, BLOCK_GAP))

    # Unit rows: each group centred under its plates, pushed right where groups would touch
    plates = {block.name: block for kind, blocks in rows if kind == "cap" for block in blocks}
    for index, groups in unit_groups.items():
        end = -1e9
        for blocks, names in groups:
            width = sum(block.width for block in blocks) + BLOCK_GAP * (len(blocks) - 1)
            left = min(plates[name].x for name in names)
            right = max(plates[name].x + plates[name].width for name in names)
            x = snap(max((left + right - width) / 2, end + BLOCK_GAP))
            for block in blocks:
                block.x = x
                x = snap(x + block.width + BLOCK_GAP)
            end = x - BLOCK_GAP

    # Pins by channel; channel i lies below row i, the last one above the top row
    lowest = {}
    for kind, blocks in rows:
        for block in blocks:
            if getattr(block, "strap", None):
                lowest.setdefault(column(block.name), block)
    pins = []
    for index, (kind, blocks) in enumerate(rows):
        for block in blocks:
            for pin in block.pins:
                strap = getattr(block, "strap", None)
                if strap and lowest[column(block.name)] is not block and pin is block.pins[strap == "top"]:
                    continue
                channel = index if pin.side == "down" else index + 1
                if pin.x0 == pin.x1:
                    low = high = block.x + pin.x0
                else:
                    low, high = block.x + pin.x0 + 0.15, block.x + pin.x1 - 0.15
                pins.append((channel, block, pin, low, high))
    channels = {}
    for channel, block, pin, low, high in pins:
        channels.setdefault(pin.net, set()).add(channel)

    # Trunks on Metal4 for nets in more than one channel, kept clear of each other,
    # of the Metal4 patches under the capacitor pins and of the plates themselves
    obstacles = []
    for index, (kind, blocks) in enumerate(rows):
        for block in blocks:
            for stack in block.stacks:
                obstacles.append((block.x + stack, block.x + stack, index + 0.5, index + 0.5, PITCH, ()))
            if kind == "cap":
                obstacles.append((block.x, block.x + block.width, index + 0.5, index + 0.5, PLATE_CLEARANCE,
                                  {pin.net for pin in block.pins}))
    trunk_x = {}
    for net in sorted(channels, key=lambda net: (not quiet(net), -len(channels[net]))):
        if len(channels[net]) < 2:
            continue
        first, last = min(channels[net]), max(channels[net])
        centres = sorted((low + high) / 2 for _, _, pin, low, high in pins if pin.net == net)
        target = centres[len(centres) // 2]
        own = TRUNK_CLEARANCE if quiet(net) else PITCH
        for step in range(4000):
            x = snap(target + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            # A trunk may pass under a plate of its own net, where it only adds to that plate
            if all(x < left - need or x > right + need or high < first or low > last or net in nets
                   for left, right, low, high, need, nets in obstacles):
                break
        trunk_x[net] = x
        obstacles.append((x, x, first, last, own, ()))

    # Tracks
    spans = {}
    for channel, block, pin, low, high in pins:
        key = (channel, pin.net)
        span = spans.get(key, (low, high))
        spans[key] = (min(span[0], low), max(span[1], high))
    for (channel, net), (low, high) in list(spans.items()):
        if net in trunk_x:
            spans[(channel, net)] = (min(low, trunk_x[net]), max(high, trunk_x[net]))
    orders = []
    for index in range(len(rows) + 1):
        intervals = [(net, low, high) for (channel, net), (low, high) in spans.items() if channel == index]
        orders.append(pack(intervals))

    # Vertical stacking
    tracks = {}
    y = 0.0
    for index in range(len(rows) + 1):
        order, count = orders[index]
        for net, slot in order.items():
            tracks[(index, net)] = snap(y + CHANNEL_MARGIN + slot * PITCH)
        y = snap(y + max(2.5, 2 * CHANNEL_MARGIN + max(0, count - 1) * PITCH))
        if index < len(rows):
            kind, blocks = rows[index]
            height = max(block.height for block in blocks)
            for block in blocks:
                block.y = y
            if kind == "pmos":
                # The kit generates nBuLay 1 um inside a wide NWell; the margin keeps the
                # taps' own nBuLay inside it, so no sliver is left (NBL.a)
                canvas.box("NWell", blocks[0].x - 1.5, y - 1.5, blocks[-1].x + blocks[-1].width + 1.5,
                           y + height + 1.5)
            y = snap(y + height)

    # Devices
    for kind, blocks in rows:
        for block in blocks:
            block.draw(block.x, block.y)

    # Column straps
    columns = {}
    for kind, blocks in rows:
        for block in blocks:
            if getattr(block, "strap", None):
                columns.setdefault(column(block.name), []).append(block)
    for blocks in columns.values():
        x = blocks[0].x + blocks[0].strap_x
        ys = [block.y + block.strap_y for block in blocks]
        canvas.box("TopMetal2", x - 1.0, min(ys) - 1.0, x + 1.0, max(ys) + 1.0)

    # Pins to tracks, the narrowest first
    verticals = []
    reach = {}
    failures = []
    for channel, block, pin, low, high in sorted(pins, key=lambda item: item[4] - item[3]):
        y0 = block.y + pin.y
        track = tracks[(channel, pin.net)]
        middle = (low + high) / 2
        steps = int((high - low) / 0.05 / 2) + 1
        chosen = None
        for step in range(steps + 1):
            for sign in (1, -1):
                x = snap(middle + sign * step * 0.05)
                if x < low - 1e-6 or x > high + 1e-6:
                    continue
                candidate = Vertical(pin.net, x, y0, track)
                if not any(candidate.clashes(other) for other in verticals):
                    chosen = candidate
                    break
            if chosen:
                break
        if chosen is None:
            chosen = Vertical(pin.net, snap(middle), y0, track)
            others = [other for other in verticals if chosen.clashes(other)]
            failures.append("%s %s at (%.2f, %.2f) against %s" % (
                block.name, pin.net, middle, y0, " ".join("%s %.2f %.2f-%.2f" % (
                    other.net, other.x, other.y0, other.y1) for other in others)))
        verticals.append(chosen)
        if pin.layer == "Metal1":
            canvas.via("Metal1", "Metal2", chosen.x, y0)
        canvas.box("Metal2", chosen.x - WIRE / 2, min(y0, track) - WIRE / 2,
                   chosen.x + WIRE / 2, max(y0, track) + WIRE / 2)
        canvas.via("Metal2", "Metal3", chosen.x, track)
        key = (channel, pin.net)
        low_x, high_x = reach.get(key, (chosen.x, chosen.x))
        reach[key] = (min(low_x, chosen.x), max(high_x, chosen.x))

    # Tracks and trunks
    ends = {}
    for (channel, net), (low_x, high_x) in reach.items():
        track = tracks[(channel, net)]
        if net in trunk_x:
            low_x, high_x = min(low_x, trunk_x[net]), max(high_x, trunk_x[net])
            canvas.via("Metal3", "Metal4", trunk_x[net], track)
            bottom, top = ends.get(net, (track, track))
            ends[net] = (min(bottom, track), max(top, track))
        if high_x - low_x < 0.3:
            low_x, high_x = low_x - 0.15, high_x + 0.15
        canvas.box("Metal3", low_x - WIRE / 2, track - WIRE / 2, high_x + WIRE / 2, track + WIRE / 2)
    for net, (bottom, top) in ends.items():
        canvas.box("Metal4", trunk_x[net] - WIRE / 2, bottom - WIRE / 2, trunk_x[net] + WIRE / 2, top + WIRE / 2)

    # Ports
    for port in ports:
        (channel, _), (low_x, _) = min(item for item in reach.items() if item[0][1] == port)
        x, track = trunk_x.get(port, low_x), tracks[(channel, port)]
        canvas.box("Metal3.pin", x - WIRE / 2, track - WIRE / 2, x + WIRE / 2, track + WIRE / 2)
        canvas.label("Metal3.pin", port, x, track)
        canvas.label("Metal3.text", port, x, track)

    # Middle nodes of the trim units are named too: the two C1 units of a bit
    # are alike, so LVS alone can't tell which is which
    named = set(ports)
    for (channel, net), (low_x, _) in sorted(reach.items()):
        if net.startswith("MC") and net not in named:
            canvas.label("Metal3.text", net, low_x, tracks[(channel, net)])
            named.add(net)

    output = os.environ.get("RESONATOR_GDS", OUTPUT)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    canvas.layout.write(output)
    box = canvas.top.dbbox()
    print("core %.1f x %.1f um, %.0f um2" % (box.width(), box.height(), box.width() * box.height()))
    for failure in failures:
        print("clash: " + failure)
    if failures:
        raise SystemExit(1)
    if os.environ.get("RESONATOR_PNG"):
        picture(output, os.environ["RESONATOR_PNG"])


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 800
    view.save_image(png, int(height * box.width() / box.height()) + 20, height)


main()
