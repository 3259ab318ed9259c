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
    "Metal4.pin": (50, 2), "Metal4.text": (50, 25),
}

# Grid of the wiring
LINE = 0.2           # Metal2 line width
TRACK = 0.3          # Metal3 track width
TRACK_PITCH = 0.7
TRACK_BASE = 0.8     # lowest port track
STUB = 0.3           # Metal4 supply stub width
DEVICE_GAP = 1.4     # leaves room for the gate contact left of each device
BAR = 0.3            # gate bar width, the poly pad of its contact
RING = 0.5           # tie ring and strip width
MARGIN = 0.9         # from the devices to a tie ring or well strip
LEFT = 3.0           # from the port edge to the first device
PIN = 1.0            # length of each port's pin shape along its stub
RING_BOTTOM = 0.6
ROW_SPACE = 3.6      # from the top of the NMOS to the base of the PMOS: tie ring, then well edge
N_ROW = RING_BOTTOM + RING + MARGIN + 0.18 + BAR  # NMOS base: tie ring, margin, then the gate bar

# Filter
RES_W = 1.0
RES_L = 96.0
RES_PITCH = 2.0
RES_GAP = 2.0        # from the tie ring to the resistors
RES_BASE = 1.0
CAP = 40.8
CAP_GAP = 2.0
CAP_BASE = (1.0, 1.0)  # first capacitor's corner
CAP_ROWS = (4, 2)    # capacitors in each row, bottom up
JOINT = 4.0          # TopMetal1 bars joining the top plates
ISLAND_GAP = 1.0     # from the bottom plate to the VDDQ landing on Metal5

# Filter bypass
BYPASS_GAP = 2.0     # from the resistors' pads to the bypass's tie ring
BYPASS = 1.0         # bypass PMOS width
CLAMP_N = 0.3        # clamp inverter NMOS width
CLAMP_P = (0.3, 0.5)  # clamp inverter PMOS width and length
VDD_LEAD = 1.0       # from the resistors' pads to the VDD lead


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


# Inverter row
# Each bit takes three columns: the BN inverter, then the two B inverters, so that BSTAGE stays short.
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

# Port tracks, bottom up
# Tracks are grouped by kind, so that each one runs beside other bits' lines and never beside the
# line that switches against it. BN lies six pitches above B, which the top's riser columns match.
PORTS = [f"CODE{bit}" for bit in range(6)] + [f"B{bit}" for bit in range(6)] + [f"BN{bit}" for bit in range(6)]


def track_y(net):
    return TRACK_BASE + PORTS.index(net) * TRACK_PITCH


def inverter_row():
    n_y = N_ROW
    n_height = max(max(n_width, 0.3) for sizes in SIZES for n_width, _ in sizes)
    p_y = n_y + n_height + ROW_SPACE

    # Place the columns
    x = LEFT
    stages = []
    for bit, (first, second, inverse) in enumerate(SIZES):
        plan = [(inverse, 0.13, f"CODE{bit}", f"BN{bit}"),
                (first, FIRST_PMOS_L, f"CODE{bit}", f"BSTAGE{bit}"),
                (second, 0.13, f"BSTAGE{bit}", f"B{bit}")]
        for (n_width, p_width), p_length, gate, drain in plan:
            stage = inverter(x + DEVICE_GAP, n_y, p_y, n_width, p_width, p_length, drain != f"BSTAGE{bit}")
            stage["gate_net"], stage["drain_net"] = gate, drain
            stages.append(stage)
            x = max(stage["n_outline"].right, stage["p_outline"].right)

        # Take BSTAGE from the first stage's drains to the second stage's gate contacts
        jumper(stages[-2]["n_drain"], stages[-1]["n_gate"])
        jumper(stages[-2]["p_drain"], stages[-1]["p_gate"])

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

    # Run each port's track out to the left edge, its gate or drain line stretched to meet it
    ends = {net: 0.0 for net in PORTS}
    for stage in stages:
        for net, key in ((stage["gate_net"], "n_gate"), (stage["drain_net"], "p_drain")):
            if net not in ends:
                continue
            x, y = stage[key]
            level = track_y(net)
            line(x, min(y, level), x, max(y, level))
            via("Metal2", "Metal3", x, level)
            ends[net] = max(ends[net], x)
    for net, end in ends.items():
        level = track_y(net)
        box("Metal3", 0.0, level - TRACK / 2, end + 0.15, level + TRACK / 2)
        top.shapes(layer("Metal3.pin")).insert(pya.DBox(0.0, level - TRACK / 2, PIN, level + TRACK / 2))
        top.shapes(layer("Metal3.text")).insert(pya.DText(net, PIN / 2, level))
    return ring, strip, max(ring.right, area.right)


# VDDQ resistors
# Six rows at one pitch and one orientation, joined head to tail, so that VDD and VDDQ both
# leave at the right end. Returns the right pads of the first and last rows.
def resistors(left, base):
    cell = pcell("rppd", w=um(RES_W), l=um(RES_L), b=0)
    turn = pya.DTrans(pya.DTrans.R90)
    pads = sorted((turn * pad for pad in merged(cell, "Metal1")), key=lambda b: b.left)
    body = (turn * cell.dbbox()).left
    x = left - body
    rows = []
    for index in range(6):
        y = base + index * RES_PITCH
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.R90, x, y)))
        rows.append([pad.moved(pya.DVector(x, y)) for pad in pads])
    for index in range(5):
        end = 0 if index % 2 == 0 else 1
        lower, upper = rows[index][end], rows[index + 1][end]
        box("Metal1", lower.left, lower.bottom, lower.right, upper.top)
    return rows[0][1], rows[5][1]


# Filter bypass
# The clamp inverter and the bypass PMOS sit right of the resistors' VDD end, the NMOS in a tie ring
# of its own and both PMOS in a well at VDD. Returns the CLAMP gate contact and the ring.
def bypass(vdd_pad, vddq):
    left = vdd_pad.right + BYPASS_GAP
    n_y = N_ROW
    p_y = n_y + CLAMP_N + ROW_SPACE
    stage = inverter(left + MARGIN + RING + 0.55, n_y, p_y, CLAMP_N, CLAMP_P[0], CLAMP_P[1], True)
    switch_x = stage["p_outline"].right + DEVICE_GAP
    gate, drain, source, outline = mos("pmos", BYPASS, 0.13, switch_x, p_y)
    ring = tie_ring(stage["n_outline"])
    strip, _ = well(stage["p_outline"] + outline)

    # Sources to the well strip and the ring
    for source_strip in (stage["p_source"], source):
        box("Metal1", source_strip.left, source_strip.bottom, source_strip.right, strip.center().y)
    source_strip = stage["n_source"]
    box("Metal1", source_strip.left, ring.bottom + RING / 2, source_strip.right, source_strip.top)

    # Inverter output to the bypass gate
    x, y = stage["p_drain"]
    line(x, y, gate[0], y)
    line(gate[0], gate[1], gate[0], y)

    # Bypass drain up to the VDDQ line on Metal4
    line(drain[0], drain[1], drain[0], vddq.y)
    riser(drain[0], vddq.y)

    # Well strip to the resistors' VDD pad on Metal1, left of the ring
    lead = vdd_pad.right + VDD_LEAD
    box("Metal1", lead - 0.15, vdd_pad.bottom, lead + 0.15, strip.top)
    box("Metal1", lead - 0.15, strip.bottom, strip.left, strip.top)
    box("Metal1", vdd_pad.right - 0.1, vdd_pad.bottom, lead + 0.15, vdd_pad.top)
    return stage["n_gate"], ring


# VDDQ capacitors
# Two rows on one Metal5 bottom plate at VSS, top plates joined on TopMetal1 at VDDQ. The lower
# row lies over the inverters and resistors; the upper row overhangs the strip, and in the top it
# lies over the tree and the string. Returns the bottom plate and the lower row's right top plate edge.
def capacitors(x, y):
    cell = pcell("cmim", w=um(CAP), l=um(CAP))
    plate = merged(cell, "TopMetal1")[0]
    pitch = CAP + CAP_GAP
    for row, count in enumerate(CAP_ROWS):
        base = y + row * pitch
        right = x + (count - 1) * pitch + CAP
        for column in range(count):
            place(cell, x + column * pitch, base)

        # Each upper row's bottom plate reaches down to the row below, so that the plate is one shape
        reach = 0.6 if row == 0 else CAP_GAP
        box("Metal5", x - 0.6, base - reach, right + 0.6, base + CAP + 0.6)

        # Join each top plate to its right and lower neighbours
        for column in range(count - 1):
            left = x + column * pitch
            box("TopMetal1", left + plate.right, base + CAP / 2 - JOINT / 2, left + pitch + plate.left, base + CAP / 2 + JOINT / 2)
        if row > 0:
            for column in range(count):
                middle = x + column * pitch + CAP / 2
                box("TopMetal1", middle - JOINT / 2, base - pitch + plate.top, middle + JOINT / 2, base + plate.bottom)

    last = x + (CAP_ROWS[0] - 1) * pitch
    upper = y + (len(CAP_ROWS) - 1) * pitch + CAP
    return pya.DBox(x - 0.6, y - 0.6, last + CAP + 0.6, upper + 0.6), last + plate.right


# Stacked vias from Metal1 up to a metal
def stack(x, y, upper):
    via("Metal1", upper, x, y)
    # Pad the inner metals to their least area, since nothing else lands on them
    for name in ("Metal2", "Metal3", "Metal4")[:("Metal2", "Metal3", "Metal4", "Metal5").index(upper)]:
        box(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Metal2 up to Metal4, with Metal3 padded to its least area
def riser(x, y):
    via("Metal2", "Metal4", x, y)
    box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin_stub(net, x, y):
    box("Metal4", x - STUB / 2, 0.0, x + STUB / 2, y + 0.2)
    top.shapes(layer("Metal4.pin")).insert(pya.DBox(x - STUB / 2, 0.0, x + STUB / 2, PIN))
    top.shapes(layer("Metal4.text")).insert(pya.DText(net, x, PIN / 2))


def build():
    print("divtap_decode: placing the inverter row")
    ring, strip, right = inverter_row()
    print("divtap_decode: placing the VDDQ filter")
    vdd_pad, vddq_pad = resistors(right + RES_GAP, RES_BASE)
    vdd, vddq = vdd_pad.center(), vddq_pad.center()
    plate, plate_right = capacitors(*CAP_BASE)
    print("divtap_decode: placing the filter bypass")
    clamp, bypass_ring = bypass(vdd_pad, vddq)

    # Tie the ring to the bottom plate and lead VSS down to the bottom edge
    vss_x, vss_y = ring.right - RING / 2, ring.bottom + RING / 2
    stack(vss_x, vss_y, "Metal5")
    pin_stub("VSS", vss_x, vss_y)
    stack(bypass_ring.right - RING / 2, bypass_ring.top - RING / 2, "Metal5")

    # Lead CLAMP down from the clamp inverter's gate
    riser(*clamp)
    pin_stub("CLAMP", *clamp)

    # Lead VDD down from the first resistor
    stack(vdd.x, vdd.y, "Metal4")
    pin_stub("VDD", vdd.x, vdd.y)

    # Join VDDQ: the last resistor, the well strip and the top plates
    # The top plates come down through TopVia1 onto a Metal5 landing right of the bottom plate.
    stack(vddq.x, vddq.y, "Metal4")
    strip_x = strip.right - RING / 2
    stack(strip_x, strip.center().y, "Metal4")
    land_x = plate.right + ISLAND_GAP + 0.82
    box("Metal4", strip_x - 0.2, vddq.y - 0.2, land_x + 0.2, vddq.y + 0.2)
    box("Metal4", strip_x - 0.2, min(vddq.y, strip.center().y) - 0.2, strip_x + 0.2, max(vddq.y, strip.center().y) + 0.2)
    via("Metal4", "Metal5", land_x, vddq.y)
    box("Metal5", land_x - 0.31, vddq.y - 0.31, land_x + 0.31, vddq.y + 0.31)
    box("TopVia1", land_x - 0.21, vddq.y - 0.21, land_x + 0.21, vddq.y + 0.21)
    box("TopMetal1", plate_right - 0.1, vddq.y - 0.82, land_x + 0.82, vddq.y + 0.82)

    # Name the filtered supply, which the benches probe
    top.shapes(layer("Metal3.text")).insert(pya.DText("VDDQ", strip_x, strip.center().y))

    bounds = top.dbbox()
    if abs(bounds.left) > 1e-6 or abs(bounds.bottom) > 1e-6:
        raise RuntimeError(f"the lower left corner is at ({bounds.left:.3f}, {bounds.bottom:.3f}), not at the origin")


build()
layout.write(OUT)
bounds = top.dbbox()
print(f"divtap_decode: wrote {OUT}, {bounds.width():.2f} x {bounds.height():.2f} um")
