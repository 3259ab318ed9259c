# divtap string layout
import pya

OUT = globals().get("out", "build/gds/divtap_string.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("divtap_string")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

# Row of units
TAPS = 64
PITCH = 3.0
UNIT_W = 2.0
UNIT_L = 12.1
ROW_Y = 2.21         # unit origin, so that the row's bbox clears the tie ring by 0.9 um
PAD_LOW = (-0.43, -0.13)
PAD_HIGH = (UNIT_L + 0.13, UNIT_L + 0.43)

# Wiring
TAP_W = 0.3
WIDE = 1.0           # reference lines
STRAP = 0.5          # dummy shorts
RING = 0.5
MARGIN = 0.9         # from a device's bbox to the tie ring
RING_Y = 0.2

# Foot switch
FOOT_X = -14.0
FOOT_Y = 4.0
FOOT_W = 32.0
FOOT_NG = 8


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


def via(bottom, upper, x, y, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)


def pin(metal, net, x1, y1, x2, y2):
    top.shapes(layer(f"{metal}.pin")).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layer(f"{metal}.text")).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


def um(value):
    return f"{value:.3f}u"


# Units and joints
# Slot s holds the unit whose body is centred at x = 3 s + 1.5, so that joint k lies at x = 3 k.
# Slots -1 and -2 are the bottom dummies, 0 to 63 the units, 64 and 65 the top dummies.
def unit_left(slot):
    return PITCH * slot + PITCH / 2 - UNIT_W / 2


def pad(slot, high):
    low_y, high_y = PAD_HIGH if high else PAD_LOW
    left = unit_left(slot)
    return left + 0.02, ROW_Y + low_y, left + UNIT_W - 0.02, ROW_Y + high_y


def joint(left_slot, right_slot, high):
    x1, y1, _, y2 = pad(left_slot, high)
    _, _, x2, _ = pad(right_slot, high)
    box("Metal1", x1, y1, x2, y2)
    return (y1 + y2) / 2


def row():
    unit = pcell("rppd", w=um(UNIT_W), l=um(UNIT_L), b=0)
    for slot in range(-2, TAPS + 2):
        place(unit, unit_left(slot), ROW_Y)

    # Join the units head to tail, odd taps on top
    tap_y = {}
    for k in range(1, TAPS):
        tap_y[k] = joint(k - 1, k, k % 2 == 1)
    tap_y[0] = joint(-2, 0, False)
    top_y = max(tap_y.values())

    # Short each dummy pair to the net beside it
    joint(-2, -1, True)
    joint(TAPS, TAPS + 1, True)
    joint(TAPS - 1, TAPS + 1, False)
    low_left = unit_left(-2) - 1.0
    high_right = unit_left(TAPS + 1) + UNIT_W + 1.0
    for x1, x2 in ((low_left, low_left + STRAP), (high_right - STRAP, high_right)):
        box("Metal1", x1, ROW_Y + PAD_LOW[0], x2, ROW_Y + PAD_HIGH[1])
    box("Metal1", low_left, ROW_Y + PAD_HIGH[0], pad(-2, True)[2], ROW_Y + PAD_HIGH[1])
    box("Metal1", pad(TAPS + 1, True)[0], ROW_Y + PAD_HIGH[0], high_right, ROW_Y + PAD_HIGH[1])

    # Widen the two end joints, which carry the string current
    box("Metal1", low_left, ROW_Y + PAD_LOW[1] - WIDE, pad(0, False)[2], ROW_Y + PAD_LOW[1])
    box("Metal1", pad(TAPS - 1, False)[0], ROW_Y + PAD_LOW[1] - WIDE, high_right + 2.0, ROW_Y + PAD_LOW[1])

    # Run every tap line from the top joints' level down to the block's bottom edge
    # A tap on a bottom joint also runs on above its joint, so that every tap carries the same wire.
    for k in range(TAPS):
        x = PITCH * k
        box("Metal2", x - TAP_W / 2, 0.0, x + TAP_W / 2, top_y + 0.15)
        via("Metal1", "Metal2", x, tap_y[k])
        pin("Metal2", f"T{k}", x - TAP_W / 2, 0.0, x + TAP_W / 2, 0.5)

    bbox = pya.DBox(unit_left(-2) - 0.2, ROW_Y - 0.61, unit_left(TAPS + 1) + UNIT_W + 0.2, ROW_Y + UNIT_L + 0.61)
    return bbox, low_left, high_right


# Foot switch
# Drains join on a Metal2 bar over the fingers' upper ends and sources on one over their lower
# ends; the gate fingers are joined by a poly bar under the device, contacted at its left.
def foot(t0_strap):
    cell = pcell("nmos", w=um(FOOT_W), l="0.130u", ng=FOOT_NG)
    place(cell, FOOT_X, FOOT_Y)
    strips = merged(cell, "Metal1")
    fingers = merged(cell, "GatPoly")
    active = merged(cell, "Activ")[-1]
    finger_w = FOOT_W / FOOT_NG
    right = FOOT_X + active.right

    # Join sources low and drains high
    for index, strip in enumerate(strips):
        x = FOOT_X + strip.center().x
        y = FOOT_Y + (0.5 if index % 2 == 0 else finger_w - 0.5)
        via("Metal1", "Metal2", x, y)
    box("Metal2", FOOT_X, FOOT_Y, right, FOOT_Y + WIDE)
    box("Metal2", FOOT_X, FOOT_Y + finger_w - WIDE, t0_strap + STRAP, FOOT_Y + finger_w)
    via("Metal1", "Metal2", t0_strap + STRAP / 2, FOOT_Y + finger_w - WIDE / 2, 1, 3)
    via("Metal2", "Metal3", FOOT_X + 0.6, FOOT_Y + WIDE / 2, 2, 3)

    # Join the gates and contact them
    bar_left = FOOT_X - 0.75
    bar_top = FOOT_Y - 0.18
    box("GatPoly", bar_left, bar_top - 0.5, FOOT_X + fingers[-1].right, bar_top)
    for finger in fingers:
        box("GatPoly", FOOT_X + finger.left, bar_top, FOOT_X + finger.right, FOOT_Y)
    box("Metal1", bar_left + 0.05, bar_top - 0.44, bar_left + 0.35, bar_top - 0.06)
    gate_x, gate_y = bar_left + 0.2, bar_top - 0.25
    via("GatPoly", "Metal2", gate_x, gate_y)
    pu_y = FOOT_Y - 2.0
    box("Metal2", gate_x - 0.15, pu_y - 0.15, gate_x + 0.15, gate_y + 0.1)
    via("Metal2", "Metal3", gate_x, pu_y)
    return pya.DBox(bar_left, bar_top - 0.5, right, FOOT_Y + finger_w + 0.18), gate_x, pu_y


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


def tie(x1, y1, x2, y2):
    for name in ("Activ", "Metal1"):
        box(name, x1, y1, x2, y2)
    box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(x1, y1, x2, y2)


# Tie ring round the block, with a rung between the foot switch and the row
def ring(left, right, top_edge, rung):
    tie(left, RING_Y, right, RING_Y + RING)
    tie(left, top_edge - RING, right, top_edge)
    tie(left, RING_Y + RING, left + RING, top_edge - RING)
    tie(right - RING, RING_Y + RING, right, top_edge - RING)
    tie(rung, RING_Y + RING, rung + RING, top_edge - RING)


def build():
    row_box, low_left, high_right = row()
    foot_box, gate_x, pu_y = foot(low_left)

    left = foot_box.left - MARGIN - RING
    right = high_right + 2.0 + MARGIN + RING
    top_edge = row_box.top + MARGIN + RING
    rung = foot_box.right + MARGIN
    ring(left, right, top_edge, rung)

    # Take VREFH up from the widened joint right of the top dummies
    vrefh_x = high_right + 1.0
    vrefh_y = ROW_Y + PAD_LOW[1] - WIDE / 2
    via("Metal1", "Metal3", vrefh_x, vrefh_y, 3, 3)

    # Take VSS up from the ring's left side
    # The via stack alone leaves its Metal2 below the least area (M2.d), so it is padded.
    vss_y = top_edge - 4.0
    via("Metal1", "Metal3", left + RING / 2, vss_y, 1, 2)
    box("Metal2", left, vss_y - 0.3, left + RING, vss_y + 0.3)

    # Draw the stubs to the block's edges and label them there
    edge_left = left - 0.1
    edge_right = right + 0.1
    stubs = [("VREFL", FOOT_Y, FOOT_Y + WIDE, FOOT_X + 1.0), ("PU", pu_y - 0.2, pu_y + 0.2, gate_x + 0.2),
             ("VSS", vss_y - 0.25, vss_y + 0.25, left + RING)]
    for net, y1, y2, x2 in stubs:
        box("Metal3", edge_left, y1, x2, y2)
        pin("Metal3", net, edge_left, y1, edge_left + 0.5, y2)
    box("Metal3", vrefh_x - 0.5, vrefh_y - WIDE / 2, edge_right, vrefh_y + WIDE / 2)
    pin("Metal3", "VREFH", edge_right - 0.5, vrefh_y - WIDE / 2, edge_right, vrefh_y + WIDE / 2)


build()
layout.write(OUT)
print(f"divtap_string: wrote {OUT}")
