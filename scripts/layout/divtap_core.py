# divtap core layout
import pya

OUT = globals().get("out", "build/gds/divtap_core.gds")

# Device sizes from netlist/divtap_amp.sp, divtap_bias.sp, divtap_divider.sp and divtap_core.sp
# MOS: width, length (um) and fingers; resistors: width, length; capacitors: side
# The rows split some devices into parts or redraw their fingers; LVS compares the parallel sum.
MOS = {
    "xswt": (4.0, 0.13, 1), "xtail": (10.0, 2.0, 2), "xm1": (32.0, 4.0, 4), "xm2": (32.0, 4.0, 4),
    "xm3": (9.0, 9.0, 2), "xm4": (9.0, 9.0, 2), "xm3c": (32.0, 2.0, 4), "xm4c": (32.0, 2.0, 4),
    "xbcn": (5.0, 2.0, 1), "xdcn": (1.0, 1.0, 1), "xm6": (55.0, 4.0, 4), "xsw7": (40.0, 0.13, 4),
    "xm7": (220.0, 2.0, 44), "xpdx": (0.5, 0.13, 1),
    "xpod": (20.0, 2.0, 4), "xsw": (2.0, 0.13, 1), "xbypo": (12.0, 0.5, 1), "xbydo": (6.0, 0.5, 1),
    "xdiode": (10.0, 2.0, 2), "xpam": (20.0, 2.0, 2), "xnpa": (4.0, 8.0, 1), "xpas": (4.0, 8.0, 1),
    "xbyp": (12.0, 0.5, 1), "xbyd": (6.0, 0.5, 1), "xhsrc": (1.0, 2.0, 1), "xhrst": (0.5, 0.13, 1),
    "xh1p": (0.5, 1.0, 1), "xh1n": (0.3, 1.0, 1), "xh2p": (0.5, 0.13, 1), "xh2n": (0.3, 0.13, 1),
    "xpupod": (0.5, 0.5, 1), "xpua": (0.5, 0.5, 1), 
    "xpdnpa": (0.5, 0.13, 1), "xsko1": (1.0, 7.0, 1), "xsko2": (0.4, 0.13, 1), "xsk1": (1.0, 4.0, 1),
    "xsk2": (0.4, 0.13, 1), "xdeto": (12.0, 2.0, 1), "xdrsto": (0.5, 0.13, 1), "xdo1p": (0.5, 1.0, 1),
    "xdo1n": (0.3, 0.13, 1), "xdet": (4.0, 2.0, 1), "xdrst": (0.5, 0.13, 1), "xd1p": (0.5, 1.0, 1),
    "xd1n": (0.3, 0.13, 1), "xenbp": (0.5, 0.13, 1), "xenbn": (0.3, 0.13, 1), "xenp": (1.0, 0.13, 1),
    "xenn": (0.5, 0.13, 1), "xclbp": (0.5, 0.13, 1), "xclbn": (0.3, 0.13, 1), "xclp": (0.5, 0.13, 1),
    "xcln": (0.3, 0.13, 1), "xclamp": (2.0, 0.13, 1),
}
PMOS = {"xswt", "xtail", "xm1", "xm2", "xbcn", "xsw7", "xm7", "xpod", "xbypo", "xdiode", "xpam",
        "xbyp", "xhsrc", "xh1p", "xh2p", "xpupod", "xpua", "xdeto", "xdo1p",
        "xdet", "xd1p", "xenbp", "xenp", "xclbp", "xclp"}
RES = {"xru": (2.0, 95.0), "xrd": (2.0, 95.0), "xrz": (1.0, 20.0), "xrf": (0.5, 100.0), "xrfo": (0.5, 100.0)}
FILTERS = [("xrfo", "POD", "PO", 4, "nfo"), ("xrf", "PA", "PB", 2, "nf")]   # diode, line, units, inner nodes
CAP = {"xcpo": 72.0, "xcpb": 44.0, "xcc": 44.0, "xhcap": 20.0, "xcf": 28.0, "xdcap": 3.0, "xdcapo": 3.0}

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("divtap_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25), "Metal3.text": (30, 25),
}

# Grid of the wiring
STRAP = 0.2          # Metal2 strap width
TRACK = 0.3          # Metal3 track width
TRACK_PITCH = 0.7
TRUNK = 0.4          # Metal4 trunk width
TRUNK_PITCH = 0.7
DEVICE_GAP = 1.4     # leaves room for the gate contact left of each device
RESISTOR_GAP = 1.0
ROW_GAP = 1.2
RING = 0.5           # tie ring and strip width
GROUP_GAP = 2.5      # between neighbouring rings and wells
MARGIN = 0.85        # from a group's start to its ring or well edge
BELOW = 3.0          # room under a row's base for gate bars and its tie ring
COLUMN_GAP = 1.5     # between a column of rows and the trunks

# MIM rows over the devices
CAP_GAP = 2.0        # between MIM edges, for TopMetal1's 1.64 um space
CAP_CLEAR = 1.2      # from a MIM edge to the nearest track of the resistor row's channel

PORTS = ["SEL", "FBI", "FBO", "OUT", "IBIAS", "BIAS_EN", "CLAMP", "PU", "VDD", "VSS"]
SHIELDED = ["PO", "PB"]   # bias lines run between VDD tracks and VDD trunks
LABELLED = ["PB", "PO"] + [f"{inner}{index}" for _, _, _, units, inner in FILTERS for index in range(1, units)]


def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"no PCell {name}: run under klayout with KLAYOUT_PATH set to the kit")
        PCELLS[key] = cell
    return PCELLS[key]


def merged(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer(name)))
    return sorted((poly.bbox().to_dtype(layout.dbu) for poly in region.each_merged()), key=lambda b: b.left)


def via(bottom, upper, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=1, vn_rows=1), x, y)


def um(value):
    return f"{value:.3f}u"


# Rows
# Each point is (x, y, net, strap); a strap rises from it to the net's track in the channel above.
# A group is a run of devices in one tie ring or n-well.
class Row:
    def __init__(self, name, x, y):
        self.name = name
        self.y = y
        self.x = x + MARGIN
        self.points = []
        self.bbox = pya.DBox()
        self.group = pya.DBox()
        self.tracks = {}
        self.shields = []

    def add_point(self, x, y, net, bottom="Metal1", strap="Metal2"):
        if bottom:
            via(bottom, "Metal2", x, y)
        self.points.append((x, y, net, strap))

    def extend(self, bbox):
        self.bbox += bbox
        self.group += bbox

    def close_group(self, edge):
        self.bbox += edge
        self.x = edge.right + GROUP_GAP + MARGIN
        self.group = pya.DBox()


# Transistors
# Sources and drains alternate along the fingers, the first strip being the source; every
# gate finger is joined by a poly bar under the active area, contacted left of the device.
def mos(row, kind, w, l, ng, drain, gate, source):
    cell = pcell(kind, w=um(w), l=um(l), ng=ng)
    x0 = row.x + DEVICE_GAP
    y0 = row.y
    place(cell, x0, y0)
    strips = merged(cell, "Metal1")
    fingers = merged(cell, "GatPoly")
    finger_w = w / ng
    for index, strip in enumerate(strips):
        net = source if index % 2 == 0 else drain
        x, y = x0 + strip.center().x, y0 + finger_w - min(0.2, finger_w / 2)
        if finger_w < 1.0:
            # Widen short strips to the least Metal1 area
            box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        row.add_point(x, y, net)
    bar_left = x0 - 0.75
    bar_top = y0 - 0.18
    box("GatPoly", bar_left, bar_top - 0.5, x0 + fingers[-1].right, bar_top)
    for finger in fingers:
        box("GatPoly", x0 + finger.left, bar_top, x0 + finger.right, y0)
    box("Metal1", bar_left + 0.05, bar_top - 0.44, bar_left + 0.35, bar_top - 0.06)
    row.add_point(bar_left + 0.2, bar_top - 0.25, gate, "GatPoly")
    active = merged(cell, "Activ")[0]
    row.x = x0 + active.right
    row.extend(pya.DBox(bar_left, bar_top - 0.5, x0 + active.right, y0 + active.top))


# One drawn part of a netlist device, its width split into parts of equal fingers
def device(row, name, drain, gate, source, parts=1, fingers=1):
    w, l, _ = MOS[name]
    kind = "pmos" if name in PMOS else "nmos"
    mos(row, kind, w / parts, l, fingers, drain, gate, source)


def dummy(row, name, net, parts=1, fingers=1):
    device(row, name, net, net, net, parts, fingers)


# Poly resistors
# The top contact rises in place; the bottom contact is led right on Metal1 and rises beside the body.
def resistor(row, name, upper, lower):
    w, l = RES[name]
    kind = "rhigh" if name in ("xrf", "xrfo") else "rppd"
    cell = pcell(kind, w=um(w), l=um(l), b=0)
    x0 = row.x + RESISTOR_GAP
    y0 = row.y + 0.6
    place(cell, x0, y0)
    pads = sorted(merged(cell, "Metal1"), key=lambda b: b.bottom)
    low, high = pads[0], pads[-1]
    row.add_point(x0 + high.center().x, y0 + high.center().y, upper)
    side = x0 + w + 0.7
    box("Metal1", x0 + low.left, y0 + low.bottom, side + 0.15, y0 + low.top)
    row.add_point(side, y0 + low.center().y, lower)
    row.x = side + 0.3
    row.extend(pya.DBox(x0 - 0.2, y0 - 0.61, side + 0.3, y0 + l + 0.61))


# Ties
def contacts(x1, y1, x2, y2):
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.4) / 0.4) + 1
    start = (length - (count - 1) * 0.4) / 2
    for index in range(count):
        along = start + index * 0.4
        x = x1 + along if horizontal else (x1 + x2) / 2
        y = (y1 + y2) / 2 if horizontal else y1 + along
        box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def region(dbox):
    return pya.Region(dbox.to_itype(layout.dbu))


def tie_ring(row, net="VSS"):
    outer = row.group.enlarged(0.9 + RING, 0.9 + RING)
    inner = outer.enlarged(-RING, -RING)
    ring = region(outer) - region(inner)
    for name in ("Activ", "Metal1"):
        top.shapes(layer(name)).insert(ring)
    psd = region(outer.enlarged(0.1, 0.1)) - region(inner.enlarged(-0.1, -0.1))
    top.shapes(layer("pSD")).insert(psd)
    contacts(outer.left, outer.bottom, outer.right, inner.bottom)
    contacts(outer.left, inner.top, outer.right, outer.top)
    contacts(outer.left, inner.bottom + 0.3, inner.left, inner.top - 0.3)
    contacts(inner.right, inner.bottom + 0.3, outer.right, inner.top - 0.3)
    row.add_point(outer.left + RING / 2, outer.top - RING / 2, net)
    row.close_group(outer.enlarged(0.1, 0.1))


def well(row, net):
    area = row.group.enlarged(0.9, 0.9)
    strip = pya.DBox(area.left, area.top, area.right, area.top + RING)
    box("Activ", strip.left, strip.bottom, strip.right, strip.top)
    box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
    contacts(strip.left, strip.bottom, strip.right, strip.top)
    area += strip.enlarged(0.6, 0.6)
    box("NWell", area.left, area.bottom, area.right, area.top)
    row.add_point(strip.left + RING / 2, strip.center().y, net)
    row.close_group(area)


# Channels
# Every net of a row gets one Metal3 track in the channel above it; each connection point rises
# to its track on its own strap, so that no two straps share an x. A channel is lifted clear of
# the bands where another column's tracks run. A shielded net has VDD on the tracks either side,
# the row's own VDD track where that is its neighbour.
def channel(row, first=(), last=(), avoid=(), shielded=SHIELDED):
    nets = list(dict.fromkeys(point[2] for point in row.points))
    rest = [net for net in nets if net not in first and net not in last]
    slots = []
    for net in list(first) + rest + list(last):
        if slots and "VDD" not in (slots[-1], net) and (slots[-1] in shielded or net in shielded):
            slots.append(None)
        slots.append(net)
    base = row.bbox.top + ROW_GAP
    for low, high in sorted(avoid):
        if base < high and base + len(slots) * TRACK_PITCH > low:
            base = high + ROW_GAP
    top_edge = base + len(slots) * TRACK_PITCH

    # The shield over a channel's top track lies in the gap under the next row, where no Metal3 runs
    if slots[-1] in shielded:
        slots.append(None)
    levels = [base + index * TRACK_PITCH for index in range(len(slots))]
    row.tracks = {net: level for net, level in zip(slots, levels) if net}
    for index, net in enumerate(slots):
        if net is None:
            guarded = [slots[index - 1]] + slots[index + 1:index + 2]
            row.shields.append((levels[index], [net for net in guarded if net in shielded]))

    for x, y, net, strap in row.points:
        if strap != "Metal2":
            continue
        level = row.tracks[net]
        box("Metal2", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, level + STRAP / 2)
        via("Metal2", "Metal3", x, level)
    print(f"divtap_core: row {row.name}, {len(row.points)} points on {len(row.tracks)} tracks, "
          f"{row.bbox.width():.1f} um wide, channel {base:.1f} to {top_edge:.1f} um")
    return base, top_edge


# MIM capacitors in two rows over the resistor row, under and over its channel
# Each plate reaches its net's track in that channel on a tongue: the bottom plate on Metal5,
# the top plate on TopMetal1 down a TopVia1 to a Metal5 island clear of the plates.
def cmim(row, name, x, y, upper, lower, below):
    size = CAP[name]
    cell = pcell("cmim", w=um(size), l=um(size))
    place(cell, x, y)
    edge = y + size if below else y
    step = 1 if below else -1

    # Align the tongue with the top plate's left edge, since a jog beside it is narrower than TopMetal1's width
    plate = merged(cell, "TopMetal1")[0]
    top_x, bottom_x = x + plate.left + 0.82, x + 2.6

    level = row.tracks[upper]
    box("TopMetal1", top_x - 0.82, edge - step * 1.0, top_x + 0.82, level + step * 0.82)
    box("TopVia1", top_x - 0.21, level - 0.21, top_x + 0.21, level + 0.21)
    box("Metal5", top_x - 0.31, level - 0.31, top_x + 0.31, level + 0.31)
    box("Metal4", top_x - 0.2, level - 0.2, top_x + 0.2, level + 0.2)
    via("Metal3", "Metal5", top_x, level)
    row.points.append((top_x, level, upper, None))

    level = row.tracks[lower]
    box("Metal5", bottom_x - 0.3, edge + step * 0.6, bottom_x + 0.3, level + step * 0.3)
    box("Metal4", bottom_x - 0.2, level - 0.2, bottom_x + 0.2, level + 0.2)
    via("Metal3", "Metal5", bottom_x, level)
    row.points.append((bottom_x, level, lower, None))


def capacitors(row, left, base, top_edge):
    # Plates under the channel: PB's and PO's caps, VDD on the bottom plate
    # PO's cap is the second: a cap's tongues rise at its left edge, which only after the narrower
    # cap stays left of the trunks, and PO's track to its trunk is then short.
    x = left
    for name, upper in [("xcpb", "PB"), ("xcpo", "PO")]:
        size = CAP[name]
        cmim(row, name, x, base - CAP_CLEAR - size, upper, "VDD", True)
        x += size + CAP_GAP

    # Plates over the channel: detectors, feed-forward, hold and Miller caps
    x = left
    for name, upper, lower in [("xdcap", "ARRIVED", "VSS"), ("xdcapo", "ARRIVEDO", "VSS"),
                               ("xcf", "OUT", "FBO"), ("xhcap", "HOLD", "VSS"), ("xcc", "NZ", "OUT")]:
        cmim(row, name, x, top_edge + CAP_CLEAR, upper, lower, False)
        x += CAP[name] + CAP_GAP


# Trunks
# A net on more than one row, and every port, gets a Metal4 trunk between the two columns; each
# row's track runs to it. Ports rise to the top edge and are labelled there. A shielded net's
# trunk has VDD's on its left, since the resistor channel's tracks start with VDD, PO and PB,
# and a shield trunk on its right.
def trunk_nets(rows):
    seen = {}
    for row in rows:
        for net in row.tracks:
            seen[net] = seen.get(net, 0) + 1
    return [net for net in seen if seen[net] > 1 or net in PORTS]


def widen(reach, key, level):
    bottom, upper = reach.get(key, (level, level))
    reach[key] = (min(bottom, level), max(upper, level))


def trunks(rows, left):
    order = []
    for net in trunk_nets(rows):
        order += [net, None] if net in SHIELDED else [net]
    places = [left + index * TRUNK_PITCH for index in range(len(order))]
    columns = {net: x for net, x in zip(order, places) if net}
    shield_columns = [x for net, x in zip(order, places) if net is None]
    vdd_columns = [columns["VDD"]] + shield_columns
    reach = {}
    for row in rows:
        spans = {}
        for x, _, net, _ in row.points:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net, level in row.tracks.items():
            low, high = spans[net]
            if net in columns:
                low, high = min(low, columns[net]), max(high, columns[net])
                via("Metal3", "Metal4", columns[net], level)
                widen(reach, net, level)
            box("Metal3", low - 0.15, level - TRACK / 2, high + 0.15, level + TRACK / 2)
            if net in LABELLED and row.name == "resistors":
                top.shapes(layer("Metal3.text")).insert(pya.DText(net, low, level))

        # Shield tracks, each over its nets' tracks and across every VDD trunk
        for level, guarded in row.shields:
            ends = vdd_columns + [x for net in guarded for x in (*spans[net], columns[net])]
            box("Metal3", min(ends) - 0.15, level - TRACK / 2, max(ends) + 0.15, level + TRACK / 2)
            for x in vdd_columns:
                via("Metal3", "Metal4", x, level)
            widen(reach, "VDD", level)
            widen(reach, None, level)

    label_y = top.dbbox().top + 0.5
    for net, x in columns.items():
        bottom, upper = reach[net]
        if net in PORTS:
            upper = label_y
            top.shapes(layer("Metal4.pin")).insert(pya.DBox(x - TRUNK / 2, upper - 1.0, x + TRUNK / 2, upper))
            top.shapes(layer("Metal4.text")).insert(pya.DText(net, x, upper - 0.5))
        box("Metal4", x - TRUNK / 2, bottom - 0.2, x + TRUNK / 2, upper)
    bottom, upper = reach[None]
    for x in shield_columns:
        box("Metal4", x - TRUNK / 2, bottom - 0.2, x + TRUNK / 2, upper + 0.2)
    return places


# Resistor row, left column
# Divider units interdigitated, upper and lower alternating, dummies at both ends; then the
# nulling resistor and the two filters, each in an n-well on VDD.
def resistors(row):
    units = [("OUT", "NU1"), ("FBO", "NL1"), ("NU1", "NU2"), ("NL1", "NL2"),
             ("NU2", "NU3"), ("NL2", "NL3"), ("NU3", "FBO"), ("NL3", "VSS")]
    resistor(row, "xrd", "OUT", "OUT")
    for upper, lower in units:
        resistor(row, "xru", upper, lower)
    resistor(row, "xrd", "VSS", "VSS")
    resistor(row, "xrz", "X", "NZ")
    row.close_group(pya.DBox(row.group.left, row.group.bottom, row.x, row.group.top))

    # Each filter starts at its line, so that the line's contact rises in place and the diode's
    # end takes the long strap beside the last body
    for name, diode, line, units, inner in FILTERS:
        nodes = [line] + [f"{inner}{index}" for index in range(units - 1, 0, -1)] + [diode]
        for upper, lower in zip(nodes, nodes[1:]):
            resistor(row, name, upper, lower)
        well(row, "VDD")


# Amplifier mirror, output stage and clamp, in one tie ring
def mirror_row(row):
    dummy(row, "xm3", "VSS", parts=2)
    for name, drain in [("xm3", "S3"), ("xm4", "S4"), ("xm4", "S4"), ("xm3", "S3")]:
        device(row, name, drain, "D1", "VSS", parts=2)
    dummy(row, "xm3", "VSS", parts=2)
    device(row, "xm6", "OUT", "X", "VSS", fingers=4)
    device(row, "xdcn", "VCN", "VCN", "VSS")
    device(row, "xpdx", "X", "ENB", "VSS")
    device(row, "xclamp", "OUT", "CLAMP_I", "VSS")
    device(row, "xsw", "POD", "PU", "IBIAS")
    tie_ring(row)


# Cascodes, ABBA twice, and the NMOS mirror that feeds PA, ABBA, each with dummies
def cascode_row(row):
    dummy(row, "xm3c", "VSS", parts=4)
    for name, drain, source in [("xm3c", "D1", "S3"), ("xm4c", "X", "S4"),
                                ("xm4c", "X", "S4"), ("xm3c", "D1", "S3")] * 2:
        device(row, name, drain, "VCN", source, parts=4)
    dummy(row, "xm3c", "VSS", parts=4)
    dummy(row, "xnpa", "VSS", parts=2)
    for name, drain in [("xnpa", "NPA"), ("xpas", "PA"), ("xpas", "PA"), ("xnpa", "NPA")]:
        device(row, name, drain, "NPA", "VSS", parts=2)
    dummy(row, "xnpa", "VSS", parts=2)
    tie_ring(row)


# Input pair, ABBA over BAAB, dummies at both ends, in one n-well on the common source
def pair(row, order):
    side = {"A": ("xm1", "D1", "FBI"), "B": ("xm2", "X", "SEL")}
    dummy(row, "xm1", "TAIL", parts=4)
    for name in order:
        device_name, drain, gate = side[name]
        device(row, device_name, drain, gate, "TAIL", parts=4)
    dummy(row, "xm1", "TAIL", parts=4)
    well(row, "TAIL")


# Wake sinks, detectors' resets, hold, control inverters and the bypasses' NMOS dummies, in one tie ring
def logic_row(row):
    pair(row, "ABBA")
    device(row, "xsko1", "POD", "PU", "SKO")
    device(row, "xsko2", "SKO", "ARRIVEDO_B", "VSS")
    device(row, "xsk1", "PA", "PU", "SK")
    device(row, "xsk2", "SK", "ARRIVED_B", "VSS")
    device(row, "xdrsto", "ARRIVEDO", "ENB", "VSS")
    device(row, "xdo1n", "ARRIVEDO_B", "ARRIVEDO", "VSS")
    device(row, "xdrst", "ARRIVED", "ENB", "VSS")
    device(row, "xd1n", "ARRIVED_B", "ARRIVED", "VSS")
    device(row, "xhrst", "HOLD", "CLAMP_I", "VSS")
    device(row, "xh1n", "HOLD_B", "HOLD", "VSS")
    device(row, "xh2n", "BYPASS_B", "HOLD_B", "VSS")
    device(row, "xpdnpa", "NPA", "ENB", "VSS")
    device(row, "xenbn", "ENB", "BIAS_EN", "VSS")
    device(row, "xenn", "PU", "ENB", "VSS")
    device(row, "xclbn", "CLB", "CLAMP", "VSS")
    device(row, "xcln", "CLAMP_I", "CLB", "VSS")
    device(row, "xbyd", "PB", "HOLD_B", "PB")
    device(row, "xbydo", "PO", "HOLD_B", "PO")
    tie_ring(row)


# PB's line: diode PA and every unit on PB in one well, one orientation; then the two bypasses,
# each in a well on its own diode
def pb_row(row):
    pair(row, "BAAB")
    dummy(row, "xdiode", "VDD", parts=2)
    device(row, "xdiode", "PA", "PA", "VDD", fingers=2)
    device(row, "xtail", "TAIL", "PB", "ST", fingers=2)
    device(row, "xbcn", "VCN", "PB", "VDD")
    device(row, "xhsrc", "HOLD", "PB", "VDD")
    device(row, "xdet", "ARRIVED", "PB", "VDD")
    dummy(row, "xdiode", "VDD", parts=2)
    device(row, "xpua", "PA", "PU", "VDD")
    well(row, "VDD")
    device(row, "xbyp", "PB", "BYPASS_B", "PA", parts=2)
    device(row, "xbyp", "PB", "BYPASS_B", "PA", parts=2)
    well(row, "PA")
    device(row, "xbypo", "PO", "BYPASS_B", "POD", parts=2)
    device(row, "xbypo", "PO", "BYPASS_B", "POD", parts=2)
    well(row, "POD")


# PO's line: diode POD, the NMOS mirror's source, PO's detector and pull-up and the output source,
# one orientation; then the switches and the inverters' PMOS
def po_row(row):
    dummy(row, "xpod", "VDD", parts=2)
    device(row, "xpod", "POD", "POD", "VDD", fingers=2)
    device(row, "xpam", "NPA", "POD", "VDD", fingers=2)
    device(row, "xdeto", "ARRIVEDO", "PO", "VDD")
    device(row, "xm7", "OUT", "PO", "S7", fingers=22)
    dummy(row, "xpod", "VDD", parts=2)
    device(row, "xsw7", "S7", "ENB", "VDD", fingers=4)
    device(row, "xswt", "ST", "ENB", "VDD")
    device(row, "xpupod", "POD", "PU", "VDD")
    device(row, "xh1p", "HOLD_B", "HOLD", "VDD")
    device(row, "xh2p", "BYPASS_B", "HOLD_B", "VDD")
    device(row, "xdo1p", "ARRIVEDO_B", "ARRIVEDO", "VDD")
    device(row, "xd1p", "ARRIVED_B", "ARRIVED", "VDD")
    device(row, "xenbp", "ENB", "BIAS_EN", "VDD")
    device(row, "xenp", "PU", "ENB", "VDD")
    device(row, "xclbp", "CLB", "CLAMP", "VDD")
    device(row, "xclp", "CLAMP_I", "CLB", "VDD")
    well(row, "VDD")


def build(right):
    # Place the resistor row and its channel, with the capacitors over it
    rows = []
    row = Row("resistors", 0.0, BELOW)
    resistors(row)
    base, top_edge = channel(row, first=["VDD", "PO", "PB"],
                             last=["NZ", "HOLD", "ARRIVED", "ARRIVEDO", "OUT", "VSS", "FBO"])
    capacitors(row, 0.6, base, top_edge)
    rows.append(row)
    band = (base - 1.0, top_edge + 0.5)
    left_edge = row.bbox.right + COLUMN_GAP

    # Stack the device rows in the right column
    y = 0.0
    # PB's own channel has room under the resistor band for one shield only, which PO takes;
    # PB lies beside PA, the far end of its filter, instead.
    for name, fill, first, last, shielded in [
            ("mirror", mirror_row, [], [], SHIELDED), ("cascode", cascode_row, [], [], SHIELDED),
            ("logic", logic_row, [], ["PB", "PO"], SHIELDED),
            ("pb", pb_row, [], ["PA", "PB", "VDD", "PO"], ["PO"]),
            ("po", po_row, ["VDD", "PO"], [], SHIELDED)]:
        row = Row(name, right, y + BELOW)
        fill(row)
        _, y = channel(row, first=first, last=last, avoid=[band], shielded=shielded)
        rows.append(row)

    places = trunks(rows, left_edge + TRUNK / 2)
    return left_edge + len(places) * TRUNK_PITCH + COLUMN_GAP


# Build twice: the first pass counts the trunks that set the right column's x
right = build(200.0)
top.clear()
needed = build(right)
if abs(needed - right) > 1e-6:
    raise RuntimeError(f"trunk count changed between passes: {right:.2f} against {needed:.2f} um")

outline = top.dbbox()
print(f"divtap_core: {outline.width():.2f} by {outline.height():.2f} um, "
      f"{outline.width() * outline.height():.0f} um2, origin ({outline.left:.2f}, {outline.bottom:.2f})")
layout.write(OUT)
print(f"divtap_core: wrote {OUT}")
