# divtap tree layout
import pya

OUT = globals().get("out", "build/gds/divtap_tree.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("divtap_tree")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

LEVELS = 6
TAPS = 2**LEVELS
PITCH = 3.0          # tap pitch of the string
TAP_WIDTH = 0.3
STRAP = 0.2          # Metal2 strap width
JOG = 0.24           # Metal1 jog width
TRACK = 0.3          # Metal3 line width
TRACK_PITCH = 0.7
RING = 0.5           # tie ring and strip width
FINGER_WIDTH = {1: 0.5, 2: 0.5, 3: 1.0, 4: 1.0, 5: 1.0, 6: 1.0}
GATE_REACH = 1.33    # gate strap offset from the pair's middle
LINE_REACH = 0.5     # line end past the last gate strap

# Block outline
LEFT_EDGE = -3.0
RING_LEFT = -2.0
RING_RIGHT = (TAPS - 1) * PITCH + 2.0
RIGHT_EDGE = RING_RIGHT + 1.0
RING_TOP = -1.5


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


def label(metal, net, x1, y1, x2, y2):
    top.shapes(layer(metal + ".pin")).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layer(metal + ".text")).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def node_x(level, index):
    return PITCH * (2**level * index + (2**level - 1) / 2)


# Substrate ties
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


def tie(x1, y1, x2, y2):
    for name in ("Activ", "Metal1"):
        box(name, x1, y1, x2, y2)
    box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(x1, y1, x2, y2)


# Pass-gate pairs
# Each node's EVEN and ODD gates are the two fingers of one device, sharing the node's
# diffusion in the middle: EVEN child on the left finger (gate BN), ODD child on the right
# (gate B). Each gate leaves below the device, and the node leaves down on Metal2.
def pair(level, index, jog_y, base, lines):
    width = FINGER_WIDTH[level]
    cell = pcell("nmos", w=f"{2 * width:.3f}u", l="0.500u", ng=2)
    strips = [strip.center().x for strip in merged(cell, "Metal1")]
    fingers = merged(cell, "GatPoly")
    middle = node_x(level, index)
    x0 = middle - strips[1]
    place(cell, x0, base)

    # Join the children on Metal1 jogs above the device
    children = (node_x(level - 1, 2 * index), node_x(level - 1, 2 * index + 1))
    for child, strip in zip(children, (strips[0], strips[2])):
        x = x0 + strip
        box("Metal1", x - 0.1, base + width / 2, x + 0.1, jog_y + JOG / 2)
        box("Metal1", min(child, x) - 0.145, jog_y - JOG / 2, max(child, x) + 0.145, jog_y + JOG / 2)
        via("Metal1", "Metal2", child, jog_y)

    # Take each gate down to its line
    # Both straps run down to the lower line, so that each crosses the other's line once and
    # B and BN see the same wiring beside the node.
    gate_y = base - 0.44
    low = min(lines)
    for finger, side, line in zip(fingers, (-1, 1), lines):
        centre = x0 + finger.center().x
        strap_x = middle + side * GATE_REACH
        box("GatPoly", x0 + finger.left, base - 0.7, x0 + finger.right, base)
        via("GatPoly", "Metal1", centre, gate_y)
        box("Metal1", min(centre, strap_x) - 0.15, gate_y - JOG / 2, max(centre, strap_x) + 0.15, gate_y + JOG / 2)
        via("Metal1", "Metal2", strap_x, gate_y)
        box("Metal2", strap_x - STRAP / 2, low - 0.1, strap_x + STRAP / 2, gate_y + 0.1)
        via("Metal2", "Metal3", strap_x, line)

    # Lead the node out of the middle diffusion
    out_y = base + width / 2
    if width < 1.0:
        box("Metal1", middle - 0.15, out_y - 0.15, middle + 0.15, out_y + 0.15)
    via("Metal1", "Metal2", middle, out_y)
    return middle, out_y


def track(net, y, end):
    box("Metal3", LEFT_EDGE, y - TRACK / 2, end, y + TRACK / 2)
    label("Metal3", net, LEFT_EDGE, y - TRACK / 2, LEFT_EDGE + 0.5, y + TRACK / 2)


# Shield lines
# A VSS line on Metal3 between two lines, taken down to the tie ring at its ends.
def shield(y, end):
    ends = [RING_LEFT + RING / 2]
    if end > RING_RIGHT - RING:
        ends.append(RING_RIGHT - RING / 2)
        end = ends[-1] + 0.15
    box("Metal3", ends[0] - 0.15, y - TRACK / 2, end, y + TRACK / 2)
    for x in ends:
        via("Metal1", "Metal3", x, y)
        box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Rows
# Each level sits under a tie strip: input jogs, the devices, the gate straps, then its BN line,
# a VSS shield and its B line. A node's Metal2 runs down from its device to the jog of the next
# level. B and BN of a bit swing against each other, so the shield takes their mutual capacitance
# to VSS, and both lines end just past the level's last gate strap.
def build():
    strip_top = RING_TOP
    strips = []
    outputs = {k: (PITCH * k, 0.0) for k in range(TAPS)}
    for level in range(1, LEVELS + 1):
        strips.append((strip_top - RING, strip_top))
        jog_y = strip_top - RING - 0.5
        width = FINGER_WIDTH[level]
        base = jog_y - 0.6 - width
        bn_y = base - 1.25
        b_y = bn_y - 2 * TRACK_PITCH
        end = node_x(level, (TAPS >> level) - 1) + GATE_REACH + LINE_REACH
        track(f"BN{level - 1}", bn_y, end)
        shield(bn_y - TRACK_PITCH, end)
        track(f"B{level - 1}", b_y, end)

        # Bring each child down to its jog
        for x, y in outputs.values():
            if level == 1:
                box("Metal2", x - TAP_WIDTH / 2, jog_y - 0.1, x + TAP_WIDTH / 2, y)
            else:
                box("Metal2", x - STRAP / 2, jog_y - 0.1, x + STRAP / 2, y + 0.1)
        outputs = {index: pair(level, index, jog_y, base, (bn_y, b_y)) for index in range(TAPS >> level)}
        strip_top = b_y - 0.5

    # SEL leaves the root to the right edge below B5, under a VSS shield along its whole length
    # Its Metal2 crosses BN5 and B5 once each, and the line starts left of both gate straps.
    # Without the shield past the end of B5, SEL couples to B4 alone, a level higher.
    ((sel_x, sel_out),) = outputs.values()
    sel_y = b_y - 2 * TRACK_PITCH
    shield(b_y - TRACK_PITCH, RIGHT_EDGE)
    box("Metal2", sel_x - STRAP / 2, sel_y - 0.1, sel_x + STRAP / 2, sel_out + 0.1)
    via("Metal2", "Metal3", sel_x, sel_y)
    box("Metal3", sel_x - GATE_REACH - 0.7, sel_y - TRACK / 2, RIGHT_EDGE, sel_y + TRACK / 2)
    label("Metal3", "SEL", RIGHT_EDGE - 0.5, sel_y - TRACK / 2, RIGHT_EDGE, sel_y + TRACK / 2)
    bottom = sel_y - 0.5
    strips.append((bottom - RING, bottom))

    # Close the tie ring, with a strip above every level
    for low, high in strips:
        tie(RING_LEFT + RING, low, RING_RIGHT - RING, high)
    ring_bottom = bottom - RING
    tie(RING_LEFT, ring_bottom, RING_LEFT + RING, RING_TOP)
    tie(RING_RIGHT - RING, ring_bottom, RING_RIGHT, RING_TOP)

    # Take VSS up from the top strip to the left edge
    vss_x = RING_LEFT + RING / 2
    vss_y = RING_TOP - RING / 2
    via("Metal1", "Metal2", vss_x, vss_y)
    box("Metal2", vss_x - 0.2, vss_y - 0.2, vss_x + 0.2, vss_y + 0.2)
    via("Metal2", "Metal3", vss_x, vss_y)
    box("Metal3", LEFT_EDGE, vss_y - TRACK / 2, vss_x + 0.15, vss_y + TRACK / 2)
    label("Metal3", "VSS", LEFT_EDGE, vss_y - TRACK / 2, LEFT_EDGE + 0.5, vss_y + TRACK / 2)

    # Label each tap at its top end
    for k in range(TAPS):
        x = PITCH * k
        label("Metal2", f"T{k}", x - TAP_WIDTH / 2, -0.5, x + TAP_WIDTH / 2, 0.0)


build()
layout.write(OUT)
print(f"divtap_tree: wrote {OUT}")
