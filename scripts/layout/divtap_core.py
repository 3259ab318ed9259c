# divtap core layout
import pya

OUT = globals().get("out", "build/gds/divtap_core.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("divtap_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# Grid of the wiring
STRAP = 0.2          # Metal2 strap width
TRACK = 0.3          # Metal3 track width
TRACK_PITCH = 0.7
TRUNK = 0.4          # Metal4 trunk width
TRUNK_PITCH = 0.9
DEVICE_GAP = 1.4     # leaves room for the gate contact left of each device
ROW_GAP = 1.2
RING = 0.5           # tie ring and strip width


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


# Connection points
# Each point is (x, y, net, strap layer); a strap rises from it to the net's track in the channel above.
class Row:
    def __init__(self, y):
        self.y = y
        self.x = 0.0
        self.points = []
        self.bbox = pya.DBox()

    def add_point(self, x, y, net, bottom="Metal1", strap="Metal2"):
        if bottom:
            via(bottom, "Metal2", x, y)
        self.points.append((x, y, net, strap))

    def extend(self, bbox):
        self.bbox += bbox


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


def dummy(row, kind, w, l, net):
    mos(row, kind, w, l, 1, net, net, net)


# Poly resistors
# The top contact rises in place; the bottom contact is led right on Metal1 and rises beside the body.
def resistor(row, kind, w, l, upper, lower):
    cell = pcell(kind, w=um(w), l=um(l), b=0)
    x0 = row.x + DEVICE_GAP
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


# MIM capacitors
# The bottom plate rises on Metal5 and the top plate on TopMetal1, each to its net's track.
def cmim(row, size, upper, lower):
    cell = pcell("cmim", w=um(size), l=um(size))
    x0 = row.x + DEVICE_GAP + 0.6
    y0 = row.y + 0.6
    place(cell, x0, y0)
    row.add_point(x0 + 0.5, y0 + size + 0.3, lower, None, "Metal5")
    plate = merged(cell, "TopMetal1")[0]
    row.add_point(x0 + plate.right - 1.0, y0 + plate.top - 1.0, upper, None, "TopMetal1")
    row.x = x0 + size + 0.6
    row.extend(pya.DBox(x0 - 0.6, y0 - 0.6, x0 + size + 0.6, y0 + size + 0.6))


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


def tie_ring(row, net):
    outer = row.bbox.enlarged(0.9 + RING, 0.9 + RING)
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
    row.extend(outer)


def well(row, net):
    area = row.bbox.enlarged(0.9, 0.9)
    strip = pya.DBox(area.left, area.top, area.right, area.top + RING)
    box("Activ", strip.left, strip.bottom, strip.right, strip.top)
    box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
    contacts(strip.left, strip.bottom, strip.right, strip.top)
    area += strip.enlarged(0.6, 0.6)
    box("NWell", area.left, area.bottom, area.right, area.top)
    row.add_point(strip.left + RING / 2, strip.center().y, net)
    row.extend(area)


# Channels
# Every net of a row gets one Metal3 track in the channel above it; each connection point rises
# to its track on its own strap, so that no two straps share an x.
def channel(row):
    nets = list(dict.fromkeys(point[2] for point in row.points))
    base = row.bbox.top + ROW_GAP
    tracks = {net: base + index * TRACK_PITCH for index, net in enumerate(nets)}
    for x, y, net, strap in row.points:
        level = tracks[net]
        if strap == "Metal2":
            box("Metal2", x - STRAP / 2, y - STRAP / 2, x + STRAP / 2, level + STRAP / 2)
            via("Metal2", "Metal3", x, level)
        else:
            # Pad Metal4 to its least area, since nothing else lands on it
            box("Metal4", x - 0.2, level - 0.2, x + 0.2, level + 0.2)
            via("Metal3", "Metal5", x, level)
        if strap == "Metal5":
            box("Metal5", x - 0.3, y, x + 0.3, level + 0.3)
        elif strap == "TopMetal1":
            box("TopMetal1", x - 0.82, y, x + 0.82, level + 0.82)
            box("TopVia1", x - 0.21, level - 0.21, x + 0.21, level + 0.21)
            box("Metal5", x - 0.31, level - 0.31, x + 0.31, level + 0.31)
    spans = {}
    for x, _, net, _ in row.points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    top_edge = base + len(nets) * TRACK_PITCH
    return [(net, tracks[net], spans[net]) for net in nets], top_edge


def trunks(channels, ports, left):
    seen = {}
    for tracks in channels:
        for net, _, _ in tracks:
            seen[net] = seen.get(net, 0) + 1
    trunked = [net for net in seen if seen[net] > 1 or net in ports]
    columns = {net: left - 2.0 - index * TRUNK_PITCH for index, net in enumerate(trunked)}
    reach = {}
    for tracks in channels:
        for net, level, (low, high) in tracks:
            start = columns.get(net, low)
            box("Metal3", start - 0.15, level - TRACK / 2, high + 0.15, level + TRACK / 2)
            if net in columns:
                via("Metal3", "Metal4", start, level)
                bottom, upper = reach.get(net, (level, level))
                reach[net] = (min(bottom, level), max(upper, level))
    label_y = max(upper for _, upper in reach.values()) + 2.0
    for net, x in columns.items():
        bottom, upper = reach[net]
        if net in ports:
            upper = label_y
            top.shapes(layer("Metal4.pin")).insert(pya.DBox(x - TRUNK / 2, upper - 1.0, x + TRUNK / 2, upper))
            top.shapes(layer("Metal4.text")).insert(pya.DText(net, x, upper - 0.5))
        box("Metal4", x - TRUNK / 2, bottom - 0.2, x + TRUNK / 2, upper)


PORTS = ["SEL", "FBI", "FBO", "OUT", "IBIAS", "BIAS_EN", "CLAMP", "PU", "VDD", "VSS"]
BELOW = 3.0          # room under a row's base for gate bars and its tie ring


# Miller capacitor, the bypass hold capacitor and the arrival detector's capacitor
def capacitors(row):
    cmim(row, 40.0, "NZ", "OUT")
    cmim(row, 20.0, "HOLD", "VSS")
    cmim(row, 3.0, "ARRIVED", "VSS")


# Divider, upper and lower units alternating, dummies at both ends, then the nulling resistor
def divider(row):
    units = [("OUT", "NU1"), ("FBO", "NL1"), ("NU1", "NU2"), ("NL1", "NL2"),
             ("NU2", "NU3"), ("NL2", "NL3"), ("NU3", "FBO"), ("NL3", "VSS")]
    resistor(row, "rppd", 2.0, 95.0, "OUT", "OUT")
    for upper, lower in units:
        resistor(row, "rppd", 2.0, 95.0, upper, lower)
    resistor(row, "rppd", 2.0, 95.0, "VSS", "VSS")
    resistor(row, "rppd", 1.0, 19.0, "X", "NZ")


# PB filter and its capacitor, under the current sources
# PB's end comes first to keep its track short, since every fF from PB to VSS raises its residual.
# The row sits in a VDD well, so that the resistor bodies couple PB to VDD rather than to VSS.
def pb_filter(row):
    cmim(row, 52.0, "PB", "VDD")
    for upper, lower in [("PB", "NF3"), ("NF3", "NF2"), ("NF2", "NF1"), ("NF1", "PA")]:
        resistor(row, "rhigh", 0.5, 100.0, upper, lower)


# Mirror and cascodes interdigitated, ABBA with dummies
def nmos_devices(row):
    mirror = [("S3", "D1"), ("S4", "D1"), ("S4", "D1"), ("S3", "D1")]
    dummy(row, "nmos", 4.5, 9.0, "VSS")
    for drain, gate in mirror:
        mos(row, "nmos", 4.5, 9.0, 1, drain, gate, "VSS")
    dummy(row, "nmos", 4.5, 9.0, "VSS")
    cascodes = [("D1", "S3"), ("X", "S4"), ("X", "S4"), ("D1", "S3")] * 2
    dummy(row, "nmos", 8.0, 2.0, "VSS")
    for drain, source in cascodes:
        mos(row, "nmos", 8.0, 2.0, 1, drain, "VCN", source)
    dummy(row, "nmos", 8.0, 2.0, "VSS")
    mos(row, "nmos", 1.0, 1.0, 1, "VCN", "VCN", "VSS")
    mos(row, "nmos", 55.0, 4.0, 4, "OUT", "X", "VSS")
    mos(row, "nmos", 0.5, 0.13, 1, "X", "ENB", "VSS")
    mos(row, "nmos", 2.0, 0.13, 1, "OUT", "CLAMP_I", "VSS")
    mos(row, "nmos", 2.0, 0.13, 1, "PA", "PU", "IBIAS")
    mos(row, "nmos", 1.0, 7.0, 1, "PA", "PU", "SK")
    mos(row, "nmos", 0.4, 0.13, 1, "SK", "ARRIVED_B", "VSS")
    mos(row, "nmos", 0.5, 0.13, 1, "ARRIVED", "ENB", "VSS")
    mos(row, "nmos", 0.3, 0.13, 1, "ARRIVED_B", "ARRIVED", "VSS")
    mos(row, "nmos", 0.5, 0.13, 1, "HOLD", "CLAMP_I", "VSS")
    mos(row, "nmos", 0.3, 1.0, 1, "HOLD_B", "HOLD", "VSS")
    mos(row, "nmos", 0.3, 0.13, 1, "BYPASS_B", "HOLD_B", "VSS")
    mos(row, "nmos", 0.3, 0.13, 1, "ENB", "BIAS_EN", "VSS")
    mos(row, "nmos", 0.5, 0.13, 1, "PU", "ENB", "VSS")
    mos(row, "nmos", 0.3, 0.13, 1, "CLB", "CLAMP", "VSS")
    mos(row, "nmos", 0.3, 0.13, 1, "CLAMP_I", "CLB", "VSS")


# Current sources in one row, one orientation
# Every other device on PB sits left of the output source, so that PB's track ends at its gate contact.
def pmos_devices(row):
    dummy(row, "pmos", 5.0, 2.0, "VDD")
    mos(row, "pmos", 10.0, 2.0, 2, "PA", "PA", "VDD")
    mos(row, "pmos", 10.0, 2.0, 2, "TAIL", "PB", "VDD")
    mos(row, "pmos", 5.0, 2.0, 1, "VCN", "PB", "VDD")
    mos(row, "pmos", 1.0, 2.0, 1, "HOLD", "PB", "VDD")
    mos(row, "pmos", 0.5, 2.0, 1, "PB", "PU", "VDD")
    mos(row, "pmos", 12.0, 2.0, 1, "ARRIVED", "PB", "VDD")
    mos(row, "pmos", 110.0, 2.0, 22, "OUT", "PB", "VDD")
    dummy(row, "pmos", 5.0, 2.0, "VDD")
    mos(row, "pmos", 0.5, 0.5, 1, "PA", "PU", "VDD")
    mos(row, "pmos", 0.5, 1.0, 1, "ARRIVED_B", "ARRIVED", "VDD")
    mos(row, "pmos", 0.5, 1.0, 1, "HOLD_B", "HOLD", "VDD")
    mos(row, "pmos", 0.5, 0.13, 1, "BYPASS_B", "HOLD_B", "VDD")
    mos(row, "pmos", 0.5, 0.13, 1, "ENB", "BIAS_EN", "VDD")
    mos(row, "pmos", 1.0, 0.13, 1, "PU", "ENB", "VDD")
    mos(row, "pmos", 0.5, 0.13, 1, "CLB", "CLAMP", "VDD")
    mos(row, "pmos", 0.5, 0.13, 1, "CLAMP_I", "CLB", "VDD")


# Filter bypass, in a well of its own on PA
def bypass(row):
    mos(row, "pmos", 12.0, 0.5, 1, "PB", "BYPASS_B", "PA")


# Input pair, ABBA over BAAB
def pair(row, order):
    side = {"A": ("D1", "FBI"), "B": ("X", "SEL")}
    dummy(row, "pmos", 8.0, 4.0, "TAIL")
    for name in order:
        drain, gate = side[name]
        mos(row, "pmos", 8.0, 4.0, 1, drain, gate, "TAIL")
    dummy(row, "pmos", 8.0, 4.0, "TAIL")


def build():
    plan = [(capacitors, None), (divider, None),
            (lambda row: pair(row, "ABBA"), lambda row: well(row, "TAIL")),
            (lambda row: pair(row, "BAAB"), lambda row: well(row, "TAIL")),
            (nmos_devices, tie_ring),
            (pb_filter, lambda row: well(row, "VDD")),
            (pmos_devices, lambda row: well(row, "VDD")),
            (bypass, lambda row: well(row, "PA"))]
    y = 0.0
    channels = []
    left = 0.0
    for fill, finish in plan:
        row = Row(y + BELOW)
        fill(row)
        if finish is tie_ring:
            tie_ring(row, "VSS")
        elif finish:
            finish(row)
        tracks, y = channel(row)
        channels.append(tracks)
        left = min(left, row.bbox.left)
    trunks(channels, PORTS, left)


build()
layout.write(OUT)
print(f"divtap_core: wrote {OUT}")
