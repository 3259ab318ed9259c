# divtap decode layout
import pya

OUT = globals().get("out", "build/gds/divtap_decode.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("divtap_decode")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

# Grid of the wiring
LINE = 0.2           # Metal2 line width
TRACK = 0.3          # Metal3 track width
TRACK_PITCH = 0.7
TRUNK = 0.4          # Metal4 trunk width
TRUNK_PITCH = 0.9
DEVICE_GAP = 1.4     # leaves room for the gate contact left of each device
BAR = 0.3            # gate bar width, the poly pad of its contact
RING = 0.5           # tie ring and strip width
MARGIN = 0.9         # from the devices to a tie ring or well strip
LEFT = 3.0           # from the port edge to the first device
PIN = 1.0            # length of each port's pin shape along its stub
SLICE_GAP = 0.6

# Filter
RES_W = 1.0
RES_L = 96.0
RES_PITCH = 2.0
CAP = 40.8
CAP_GAP = 2.0
JOINT = 4.0          # TopMetal1 bars joining the top plates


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


def region(dbox):
    return pya.Region(dbox.to_itype(layout.dbu))


# Transistors
# One finger each, source strip left and drain strip right. The gate is contacted on a poly bar
# under the active area, left of the device. Returns the gate and drain contacts and the source strip.
def mos(kind, w, l, x0, y0, drain_via=True):
    cell = pcell(kind, w=um(w), l=um(l), ng=1)
    place(cell, x0, y0)
    source, drain = merged(cell, "Metal1")
    finger = merged(cell, "GatPoly")[0]
    active = merged(cell, "Activ")[0]
    drain_x = x0 + drain.center().x
    if drain.height() < 1.0:
        drain_y = y0 + drain.center().y
    else:
        drain_y = y0 + drain.top - 0.2
    if drain_via:
        if drain.height() < 1.0:
            # Widen short strips to the least Metal1 area
            box("Metal1", drain_x - 0.15, drain_y - 0.15, drain_x + 0.15, drain_y + 0.15)
        via("Metal1", "Metal2", drain_x, drain_y)

    # Keep the bar as small as the contact allows, since its area loads the line that drives it
    bar_left = x0 - 0.55
    bar_top = y0 - 0.18
    box("GatPoly", bar_left, bar_top - BAR, x0 + finger.right, bar_top)
    box("GatPoly", x0 + finger.left, bar_top, x0 + finger.right, y0)
    gate = (bar_left + BAR / 2, bar_top - BAR / 2)
    box("Metal1", gate[0] - 0.15, gate[1] - 0.19, gate[0] + 0.15, gate[1] + 0.19)
    via("GatPoly", "Metal2", *gate)
    outline = pya.DBox(bar_left, bar_top - BAR, x0 + active.right, y0 + active.top)
    return gate, (drain_x, drain_y), source.moved(pya.DVector(x0, y0)), outline


# Supply taps
# Metal2 is padded to its least area, since nothing else lands on it.
def supply_via(x, y):
    via("Metal1", "Metal3", x, y)
    box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def line(x1, y1, x2, y2):
    box("Metal2", x1 - LINE / 2, y1 - LINE / 2, x2 + LINE / 2, y2 + LINE / 2)


# Inverters
# Each inverter is a column: the NMOS in the lower row, the PMOS above it at the same x, gates
# and drains joined by Metal2 lines. Sources reach the tie ring and the well strip on Metal1.
# The first B inverter leaves its drains apart, and jumpers take them to the next gate contacts.
def inverter(x0, n_y, p_y, n_width, p_width, p_length, joined):
    n_gate, n_drain, n_source, n_outline = mos("nmos", n_width, 0.13, x0, n_y, joined)
    p_gate, p_drain, p_source, p_outline = mos("pmos", p_width, p_length, x0, p_y, joined)
    line(n_gate[0], n_gate[1], p_gate[0], p_gate[1])
    if joined:
        line(n_drain[0], n_drain[1], n_drain[0], p_drain[1])
        line(n_drain[0], p_drain[1], p_drain[0], p_drain[1])
    return {"n_gate": n_gate, "p_gate": p_gate, "n_drain": n_drain, "p_drain": p_drain,
            "gate_x": n_gate[0], "drain_x": n_drain[0], "n_source": n_source, "p_source": p_source,
            "n_outline": n_outline, "p_outline": p_outline}


# Drain to the next gate contact on Metal1, across to the contact and then down to it
# The jumper keeps clear of the first stage's own gate bar, which switches against it.
def jumper(drain, gate):
    box("Metal1", drain[0] - 0.1, drain[1] - 0.1, gate[0] + 0.1, drain[1] + 0.1)
    box("Metal1", gate[0] - 0.1, gate[1], gate[0] + 0.1, drain[1] + 0.1)


def tie_ring(outline):
    outer = outline.enlarged(MARGIN + RING, MARGIN + RING)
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
    return outer


def well(outline):
    area = outline.enlarged(MARGIN, MARGIN)
    strip = pya.DBox(area.left, area.top, area.right, area.top + RING)
    box("Activ", strip.left, strip.bottom, strip.right, strip.top)
    box("Metal1", strip.left, strip.bottom, strip.right, strip.top)
    contacts(strip.left, strip.bottom, strip.right, strip.top)
    area += strip.enlarged(0.6, 0.6)
    box("NWell", area.left, area.bottom, area.right, area.top)
    return strip, area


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


# Bit slices
# The BN inverter, then the two B inverters, so that BSTAGE stays short.
SIZES = [
    # first B stage (N, P), second B stage (N, P), BN stage (N, P), widths in um
    ((0.3, 0.75), (0.8, 1.04), (0.6, 0.94)),
    ((0.15, 0.4), (0.5, 0.56), (0.32, 0.61)),
    ((0.15, 0.4), (0.5, 0.58), (0.32, 0.59)),
    ((0.15, 0.4), (0.35, 0.54), (0.26, 0.44)),
    ((0.15, 0.4), (0.38, 0.54), (0.26, 0.41)),
    ((0.3, 0.75), (0.6, 0.9), (0.25, 0.45)),
]
FIRST_PMOS_L = 0.25
ROW_SPACE = 3.6      # from the top of the NMOS to the base of the PMOS: tie ring, then well edge
BELOW = 2.3          # from a slice's base to its NMOS base: gate bar, margin and tie ring


def slice_bit(bit, y):
    first, second, inverse = SIZES[bit]
    plan = [(inverse, 0.13, f"CODE{bit}", f"BN{bit}"),
            (first, FIRST_PMOS_L, f"CODE{bit}", f"BSTAGE{bit}"),
            (second, 0.13, f"BSTAGE{bit}", f"B{bit}")]
    # Place the three columns
    n_y = y + BELOW
    n_height = max(max(n_width, 0.3) for (n_width, _), _, _, _ in plan)
    p_y = n_y + n_height + ROW_SPACE
    x = LEFT
    stages = []
    for (n_width, p_width), p_length, gate, drain in plan:
        stage = inverter(x + DEVICE_GAP, n_y, p_y, n_width, p_width, p_length, drain != f"BSTAGE{bit}")
        stage["gate_net"], stage["drain_net"] = gate, drain
        stages.append(stage)
        x = max(stage["n_outline"].right, stage["p_outline"].right)

    # Enclose the rows in the tie ring and the well, and join the sources to them on Metal1
    n_outline = pya.DBox()
    p_outline = pya.DBox()
    for stage in stages:
        n_outline += stage["n_outline"]
        p_outline += stage["p_outline"]
    ring = tie_ring(n_outline)
    strip, area = well(p_outline)
    for stage in stages:
        source = stage["n_source"]
        box("Metal1", source.left, ring.bottom + RING / 2, source.right, source.top)
        source = stage["p_source"]
        box("Metal1", source.left, source.bottom, source.right, strip.center().y)

    # Take BSTAGE from the first stage's drains to the second stage's gate contacts
    jumper(stages[1]["n_drain"], stages[2]["n_gate"])
    jumper(stages[1]["p_drain"], stages[2]["p_gate"])

    # Run the port tracks over the rows and the supply tracks from the ring and the strip
    # BN switches against CODE and B, so its track lies two pitches from theirs.
    middle = n_y + n_height + ROW_SPACE / 2
    levels = {f"BN{bit}": middle - 1.5 * TRACK_PITCH, f"CODE{bit}": middle + 0.5 * TRACK_PITCH,
              f"B{bit}": middle + 1.5 * TRACK_PITCH}
    spans = {net: (0.0, 0.0) for net in levels}
    for stage in stages:
        for net, x in ((stage["gate_net"], stage["gate_x"]), (stage["drain_net"], stage["drain_x"])):
            if net in levels:
                via("Metal2", "Metal3", x, levels[net])
                spans[net] = (0.0, max(spans[net][1], x))
    levels["VSS"] = n_y + n_height / 2
    spans["VSS"] = (ring.right - RING / 2, ring.right - RING / 2)
    supply_via(ring.right - RING / 2, levels["VSS"])
    levels["VDDQ"] = strip.center().y
    spans["VDDQ"] = (strip.right - RING / 2, strip.right - RING / 2)
    supply_via(strip.right - RING / 2, levels["VDDQ"])
    return levels, spans, max(ring.right, area.right), area.top


# Supply channel
# VSS, VDDQ and VDD run along the bottom edge; the filter's points come down to it on Metal2,
# Metal5 or TopMetal1.
def channel(points, nets, base):
    levels = {net: base + index * TRACK_PITCH for index, net in enumerate(nets)}
    spans = {}
    for x, y, net, strap in points:
        level = levels[net]
        if strap == "Metal2":
            line(x, level, x, y)
            via("Metal2", "Metal3", x, level)
        else:
            # Pad Metal4 to its least area, since nothing else lands on it
            box("Metal4", x - 0.2, level - 0.2, x + 0.2, level + 0.2)
            via("Metal3", "Metal5", x, level)
            if strap == "Metal5":
                box("Metal5", x - 0.3, level - 0.3, x + 0.3, y)
            else:
                box("TopMetal1", x - 0.82, level - 0.82, x + 0.82, y)
                box("TopVia1", x - 0.21, level - 0.21, x + 0.21, level + 0.21)
                box("Metal5", x - 0.31, level - 0.31, x + 0.31, level + 0.31)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return levels, spans


# Ports
# Every port leaves on its own Metal3 track, drawn out to the left edge at x = 0.
PORTS = [f"CODE{bit}" for bit in range(6)] + [f"B{bit}" for bit in range(6)] + \
    [f"BN{bit}" for bit in range(6)] + ["VDD", "VSS"]


def draw_tracks(levels, spans, ports):
    for net, level in levels.items():
        low, high = spans[net]
        start = 0.0 if net in ports else low - 0.15
        box("Metal3", start, level - TRACK / 2, high + 0.15, level + TRACK / 2)
        if net in ports:
            top.shapes(layer("Metal3.pin")).insert(pya.DBox(0.0, level - TRACK / 2, PIN, level + TRACK / 2))
            top.shapes(layer("Metal3.text")).insert(pya.DText(net, PIN / 2, level))


# Supply trunks
# A Metal4 column for VSS and one for VDDQ join every bit's supply tracks to the supply channel.
def trunk(x, levels):
    box("Metal4", x - TRUNK / 2, min(levels) - 0.2, x + TRUNK / 2, max(levels) + 0.2)
    for level in levels:
        via("Metal3", "Metal4", x, level)


# VDDQ resistors
# One orientation at one pitch, joined head to tail, so that VDD and VDDQ both leave at the bottom.
def resistors(x, y):
    cell = pcell("rppd", w=um(RES_W), l=um(RES_L), b=0)
    pads = sorted(merged(cell, "Metal1"), key=lambda b: b.bottom)
    low, high = pads[0], pads[-1]
    for index in range(6):
        place(cell, x + index * RES_PITCH, y)
    for index in range(5):
        pad = high if index % 2 == 0 else low
        left = x + index * RES_PITCH
        box("Metal1", left + pad.left, y + pad.bottom, left + RES_PITCH + pad.right, y + pad.top)
    bottom = y + low.center().y
    points = [(x + low.center().x, bottom, "VDD"), (x + 5 * RES_PITCH + low.center().x, bottom, "VDDQ")]
    for px, py, _ in points:
        via("Metal1", "Metal2", px, py)
    return [(px, py, net, "Metal2") for px, py, net in points], x + 5 * RES_PITCH + RES_W + 0.2


# VDDQ capacitors
# Two by two on one Metal5 bottom plate at VSS, top plates joined on TopMetal1 at VDDQ.
def capacitors(x, y):
    cell = pcell("cmim", w=um(CAP), l=um(CAP))
    plate = merged(cell, "TopMetal1")[0]
    pitch = CAP + CAP_GAP
    for column in range(2):
        for rank in range(2):
            place(cell, x + column * pitch, y + rank * pitch)
    box("Metal5", x - 0.6, y - 0.6, x + pitch + CAP + 0.6, y + pitch + CAP + 0.6)
    middle = CAP / 2
    for offset in (0, pitch):
        box("TopMetal1", x + plate.right, y + offset + middle - JOINT / 2,
            x + pitch + plate.left, y + offset + middle + JOINT / 2)
        box("TopMetal1", x + offset + middle - JOINT / 2, y + plate.top,
            x + offset + middle + JOINT / 2, y + pitch + plate.bottom)
    return [(x + 1.0, y - 0.6, "VSS", "Metal5"), (x + 6.0, y + plate.bottom + 1.0, "VDDQ", "TopMetal1")]


SUPPLY_TRACKS = ["VSS", "VDDQ", "VDD"]


def build():
    # Keep the bottom edge for the supply channel
    supply_base = 1.0
    y = supply_base + len(SUPPLY_TRACKS) * TRACK_PITCH + SLICE_GAP

    # Stack one slice a bit, bit 0 at the bottom
    slices = []
    right = 0.0
    for bit in range(6):
        levels, spans, slice_right, y = slice_bit(bit, y)
        slices.append((levels, spans))
        right = max(right, slice_right)
        y += SLICE_GAP

    # Join the slices' supply tracks to trunks right of them
    vss_x = right + 1.0
    vddq_x = vss_x + TRUNK_PITCH
    for levels, spans in slices:
        spans["VSS"] = (spans["VSS"][0], vss_x)
        spans["VDDQ"] = (spans["VDDQ"][0], vddq_x)
        draw_tracks(levels, spans, [net for net in PORTS if net not in SUPPLY_TRACKS])

    # Place the filter right of the trunks and bring its points down to the supply channel
    filter_y = supply_base + len(SUPPLY_TRACKS) * TRACK_PITCH + 1.8
    resistor_points, filter_right = resistors(vddq_x + 2.0, filter_y)
    capacitor_points = capacitors(filter_right + 2.0, filter_y)
    levels, spans = channel(resistor_points + capacitor_points, SUPPLY_TRACKS, supply_base)
    for net, x in (("VSS", vss_x), ("VDDQ", vddq_x)):
        low, high = spans[net]
        spans[net] = (min(low, x), max(high, x))
    draw_tracks(levels, spans, PORTS)
    trunk(vss_x, [levels["VSS"]] + [slice_levels["VSS"] for slice_levels, _ in slices])
    trunk(vddq_x, [levels["VDDQ"]] + [slice_levels["VDDQ"] for slice_levels, _ in slices])

    # Name the filtered supply, which the benches probe
    top.shapes(layer("Metal3.text")).insert(pya.DText("VDDQ", vddq_x, levels["VDDQ"]))

    # Move the lowest shape to y = 0, keeping the port edge at x = 0
    bounds = top.dbbox()
    if abs(bounds.left) > 1e-6:
        raise RuntimeError(f"the left edge is at {bounds.left:.3f} um, not at the ports")
    top.transform(pya.DTrans(0, -bounds.bottom))


build()
layout.write(OUT)
bounds = top.dbbox()
print(f"divtap_decode: wrote {OUT}, {bounds.width():.2f} x {bounds.height():.2f} um")
