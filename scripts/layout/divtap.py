# divtap analog top
import pya

OUT = globals().get("out", "build/gds/divtap.gds")
LEAVES = ["divtap_string", "divtap_tree", "divtap_decode", "divtap_core"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
NUMBERS = {number: name for name, (number, _) in LAYERS.items()}
PIN = 2
TEXT = 25

# Layers that the decode's capacitors use, which may lie over the other leaves
CAPACITOR_LAYERS = {36, 67, 125, 126, 129}

# Core box
# The macro keeps the width of the largest core planned, so that a redrawn core drops in.
CORE_BOX = (228.0, 175.0)

# Wiring
TAP = 0.3            # tap bridge width, as the string's and the tree's tap lines
WIRE = 0.4           # signal width on Metal4 and Metal5
RISER = 0.3          # B and BN riser width
RISER_PITCH = 0.7
SUPPLY = 1.0         # VDD and VSS tracks on Metal5
TRACK_PITCH = 1.0
STRIPE = 3.0         # VDD and VSS on TopMetal2
STRIPE_GAP = 2.0
PAD = 2.0            # TopMetal1 landing of a stripe
MARGIN = 1.0         # free metal at the macro's edges
STRING_GAP = 1.0     # string above the tree, bridged by the tap lines
TREE_GAP = 1.0       # tree above the decode's rows
CHANNEL_GAP = 1.0    # core's top edge to the lowest track
DECODE_GAP = 2.0     # VSS track to the decode's bottom edge
TM1_SPACE = 1.64     # TopMetal1 space (TM1.b)

# Channel tracks over the core, bottom up
# VDD and VSS lie five pitches apart, so that the stripes over them keep TopMetal2's space.
# PU is the highest, so that its column from the left never meets a rising core trunk.
TRACKS = ["CLAMP", "BIAS_EN", "VDD", "IBIAS", "OUT", "FB", "SEL", "VSS", "PU"]

# Riser columns left of the tree, left to right
# BN lies two pitches left of its B, which balances the decode's BN track six pitches above B
# against the tree's BN line two pitches above B: both routes have the same length.
RISERS = ["BN0", "BN1", "B0", "B1", "BN2", "BN3", "B2", "B3", "BN4", "BN5", "B4", "B5"]


def layer(name, purpose=0):
    number, _ = LAYERS[name]
    return layout.layer(number, purpose)


# Leaves
# Each leaf keeps its own GDS; PCell variants that share a name across leaves are renamed on reading.
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.CellConflictResolution.RenameCell
for name in LEAVES:
    layout.read(globals().get(name, f"build/gds/{name}.gds"), options)
cells = {}
for name in LEAVES:
    cell = layout.cell(name)
    if cell is None:
        raise RuntimeError(f"no cell {name} in build/gds/{name}.gds")
    cells[name] = cell
top = layout.create_cell("divtap")


def ports(cell):
    """Port labels of a leaf's top cell, as name -> (layer, x, y)."""
    # Labels of inner nets, which carry no pin shape, are not ports
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT:
            continue
        pins = pya.Region(cell.shapes(layout.layer(info.layer, PIN)))
        for shape in cell.shapes(index).each():
            if shape.is_text() and pins.interacting(pya.Region(pya.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))).count():
                found[shape.text_string] = (info.layer, shape.dtext.x, shape.dtext.y)
    return found


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width=WIRE):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, y1, x + width / 2, y2)


def via(lower, x, y, width=WIRE):
    """Square via from a metal to the next one up, with its landing on both."""
    cut, upper = {"Metal2": ("Via2", "Metal3"), "Metal3": ("Via3", "Metal4"), "Metal4": ("Via4", "Metal5")}[lower]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad = max(width, 0.4)
    for name in (lower, upper):
        box(name, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


landings = []


def landing(x, y):
    """Metal5 up to a TopMetal2 stripe through a TopMetal1 pad."""
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("TopMetal1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    landings.append(pya.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
    box("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)


def pin(name, text, x1, y1, x2, y2):
    top.shapes(layer(name, PIN)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    top.shapes(layer(name, TEXT)).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def place(name, x, y):
    top.insert(pya.DCellInstArray(cells[name].cell_index(), pya.DTrans(x, y)))
    frame = cells[name].dbbox().moved(x, y)
    labels = {net: (number, px + x, py + y) for net, (number, px, py) in ports(cells[name]).items()}
    return frame, labels


def extent(cell, keep):
    """Bounding box of a cell's shapes on the layers that keep() accepts."""
    found = pya.DBox()
    for index in layout.layer_indexes():
        if keep(layout.get_info(index).layer):
            found += cell.dbbox_per_layer(index)
    return found


print("divtap: placing the leaves")

# Core at the lower left corner
core_box = cells["divtap_core"].dbbox()
if core_box.width() > CORE_BOX[0] + 1e-6:
    print(f"divtap: the core is {core_box.width():.2f} um wide, over the {CORE_BOX[0]:.0f} um planned")
core, core_ports = place("divtap_core", MARGIN - core_box.left, MARGIN - core_box.bottom)

# Channel over the core
channel_base = core.top + CHANNEL_GAP
tracks = {net: channel_base + index * TRACK_PITCH for index, net in enumerate(TRACKS)}

# Decode over the channel, its rows' left edge on the tree's
# The string's foot switch reaches furthest left, so the string sets the x of the taps.
string_box = cells["divtap_string"].dbbox()
tree_box = cells["divtap_tree"].dbbox()
decode_box = cells["divtap_decode"].dbbox()
tap_x = MARGIN - string_box.left
decode_y = tracks["VSS"] + DECODE_GAP
decode, decode_ports = place("divtap_decode", tap_x + tree_box.left - decode_box.left, decode_y - decode_box.bottom)
rows_top = extent(cells["divtap_decode"], lambda number: number not in CAPACITOR_LAYERS).top + decode.bottom - decode_box.bottom
plates = extent(cells["divtap_decode"], lambda number: number in CAPACITOR_LAYERS).moved(decode.p1 - decode_box.p1)
top_plates = pya.Region(cells["divtap_decode"].begin_shapes_rec(layer("TopMetal1")))
top_plates.transform(pya.Trans((decode.p1 - decode_box.p1).to_itype(layout.dbu)))

# Tree over the decode's rows, under the decode's capacitors, and the string over the tree, under the upper row
tree, tree_ports = place("divtap_tree", tap_x, rows_top + TREE_GAP - tree_box.bottom)
string, string_ports = place("divtap_string", tap_x, tree.top + STRING_GAP - string_box.bottom)

# Macro outline
width = max(CORE_BOX[0] + 2 * MARGIN, string.right + MARGIN, tree.right + 6.0)
height = max(string.top, plates.top) + MARGIN
right_edge = width

# Stripes, two pairs
# One pair runs along the macro's top edge and the other over the channel. The upper pair crosses
# the decode's upper capacitor row, whose top plates bar the grid's TopMetal1 there; right of the
# row the grid reaches it from the top edge. Every TopMetal1 landing keeps clear of the plates.
stripes = {
    "VDD": [height - MARGIN / 2 - STRIPE / 2, tracks["VDD"]],
    "VSS": [height - MARGIN / 2 - 3 * STRIPE / 2 - STRIPE_GAP, tracks["VSS"]],
}
for net, levels in stripes.items():
    for level in levels:
        hline("TopMetal2", 0.0, right_edge, level, STRIPE)
        pin("TopMetal2", net, 0.0, level - STRIPE / 2, right_edge, level + STRIPE / 2)

print(f"divtap: core at ({core.left:.2f}, {core.bottom:.2f}), decode at ({decode.left:.2f}, {decode.bottom:.2f}), "
      f"tree at ({tree.left:.2f}, {tree.bottom:.2f}), string at ({string.left:.2f}, {string.bottom:.2f})")

# Columns at the macro's sides
pu_column = MARGIN + 0.5
riser_columns = {net: pu_column + 1.0 + index * RISER_PITCH for index, net in enumerate(RISERS)}
sel_column = tree.right + 1.5
vdd_column = right_edge - MARGIN - PAD / 2
if max(riser_columns.values()) + 1.0 > min(tree.left, decode.left):
    raise RuntimeError("the riser columns reach under the tree")

# Core trunks
# Each port rises from the core's top edge to its track; FBI and FBO share one track, which
# closes the feedback loop.
print("divtap: wiring the channel")
trunk_of = {"FBI": "FB", "FBO": "FB"}
spans = {net: [] for net in TRACKS}
for net, (number, x, y) in core_ports.items():
    track = trunk_of.get(net, net)
    if track not in tracks:
        raise RuntimeError(f"core port {net} has no track in the channel")
    if y < core.top - 2.0:
        raise RuntimeError(f"core port {net} lies at y = {y:.2f}, not at the core's top edge")
    for column, other in ((sel_column, "SEL"), (vdd_column, "VDD"), (decode_ports["VDD"][1], "VDD"),
                          (decode_ports["VSS"][1], "VSS"), (decode_ports["CLAMP"][1], "CLAMP"), (pu_column, "PU")):
        if abs(x - column) < 1.0 and tracks[track] > tracks[other] - 0.5 and track != other:
            raise RuntimeError(f"core port {net} at x = {x:.2f} meets the {other} column into the channel")
    if NUMBERS.get(number) == "Metal3":
        via("Metal3", x, y)
    elif NUMBERS.get(number) == "Metal5":
        via("Metal4", x, y)
    elif NUMBERS.get(number) != "Metal4":
        raise RuntimeError(f"core port {net} is labelled on layer {number}, not on Metal3 to Metal5")
    vline("Metal4", x, min(y, core.top - 1.0), tracks[track] + WIRE / 2)
    via("Metal4", x, tracks[track])
    spans[track].append(x)

# Decode supplies and CLAMP down to their tracks
for net in ("VDD", "VSS", "CLAMP"):
    _, x, y = decode_ports[net]
    vline("Metal4", x, tracks[net] - WIRE / 2, decode.bottom + 0.5, 0.3)
    via("Metal4", x, tracks[net])
    spans[net].append(x)

# Landings of the lower stripes, at both ends of their tracks
for net, x in (("VSS", MARGIN + 3.0), ("VSS", vdd_column - 5.0), ("VDD", MARGIN + 6.0), ("VDD", vdd_column)):
    landing(x, tracks[net])
    spans[net].append(x)

# Ports on Metal5 at the left edge
for net in ("OUT", "IBIAS", "BIAS_EN", "CLAMP"):
    spans[net].append(0.0)
    pin("Metal5", net, 0.0, tracks[net] - WIRE / 2, 1.0, tracks[net] + WIRE / 2)

# PU down the left edge from the string's foot switch
_, x, y = string_ports["PU"]
via("Metal3", pu_column, y)
vline("Metal4", pu_column, tracks["PU"] - WIRE / 2, y + WIRE / 2)
via("Metal4", pu_column, tracks["PU"])
spans["PU"].append(pu_column)

# SEL from the tree's root down its right side
_, x, y = tree_ports["SEL"]
hline("Metal3", x, sel_column, y)
via("Metal3", sel_column, y)
vline("Metal4", sel_column, tracks["SEL"] - WIRE / 2, y + WIRE / 2)
via("Metal4", sel_column, tracks["SEL"])
spans["SEL"].append(sel_column)

# VDD from the upper stripe down the right edge
landing(vdd_column, stripes["VDD"][0])
via("Metal4", vdd_column, stripes["VDD"][0])
vline("Metal4", vdd_column, tracks["VDD"] - WIRE / 2, stripes["VDD"][0] + WIRE / 2)
via("Metal4", vdd_column, tracks["VDD"])

# Draw the tracks
for net, xs in spans.items():
    if not xs:
        raise RuntimeError(f"track {net} joins nothing")
    width_of = SUPPLY if net in ("VDD", "VSS") else WIRE
    hline("Metal5", max(min(xs) - width_of / 2, 0.0), max(xs) + width_of / 2, tracks[net], width_of)
if max(spans["VSS"]) + SUPPLY / 2 + 0.6 > vdd_column - WIRE / 2:
    raise RuntimeError("the VSS track reaches the VDD column")

# Taps
# Each tap line of the string meets the tree's on the same x, so every tap wire has the same length.
print("divtap: wiring the taps, B and BN")
for k in range(64):
    _, x, _ = tree_ports[f"T{k}"]
    if abs(string_ports[f"T{k}"][1] - x) > 1e-6:
        raise RuntimeError(f"tap T{k} of the string and the tree are not on one line")
    box("Metal2", x - TAP / 2, tree.top - 0.5, x + TAP / 2, string.bottom + 0.5)

# B and BN from the decode's left edge up to the tree's
for net, column in riser_columns.items():
    ends = []
    for frame, labels in ((decode, decode_ports), (tree, tree_ports)):
        _, _, y = labels[net]
        hline("Metal3", column, frame.left + 0.5, y, RISER)
        via("Metal3", column, y, RISER)
        ends.append(y)
    vline("Metal4", column, min(ends) - 0.2, max(ends) + 0.2, RISER)

# VSS plate over the tree
# The decode's bottom plate covers the tree's lower levels; this plate covers the rest, so that every
# level's B and BN lines run under the same Metal5.
box("Metal5", tree.left, max(plates.bottom, tree.bottom), tree.right, tree.top)
_, x, y = tree_ports["VSS"]
vss_x = tree.left + 0.8
via("Metal3", vss_x, y)
via("Metal4", vss_x, y)

# VSS of the string to the upper stripe and to the plate over the tree
_, x, y = string_ports["VSS"]
vss_column = string.left + 0.25
stripe_y = stripes["VSS"][0]
via("Metal3", vss_column + 0.3, y)
vline("Metal4", vss_column + 0.3, stripe_y - 0.2, y + 0.2)
via("Metal4", vss_column + 0.3, stripe_y)
landing(vss_column + 0.3 + PAD / 2, stripe_y)
hline("Metal5", vss_column + 0.3, vss_column + 0.3 + PAD / 2, stripe_y, 1.0)
vline("Metal5", vss_column + 0.3, tree.top - 1.0, stripe_y, 1.0)
hline("Metal5", vss_column + 0.3, tree.left + 0.5, tree.top - 1.0, 1.0)

# Macro ports at the left edge: VREFL and the code inputs on Metal3
for net, label, width_of in [("VREFL", string_ports["VREFL"], SUPPLY)] + \
        [(f"CODE{bit}", decode_ports[f"CODE{bit}"], 0.3) for bit in range(6)]:
    _, x, y = label
    hline("Metal3", 0.0, x, y, width_of)
    pin("Metal3", net, 0.0, y - width_of / 2, 1.0, y + width_of / 2)

# VREFH at the right edge on Metal3
_, x, y = string_ports["VREFH"]
hline("Metal3", x, right_edge, y, SUPPLY)
pin("Metal3", "VREFH", right_edge - 1.0, y - SUPPLY / 2, right_edge, y + SUPPLY / 2)

# Landings clear of the capacitor plates
near = pya.Region()
for pad in landings:
    near.insert(pad.enlarged(TM1_SPACE - 0.001, TM1_SPACE - 0.001).to_itype(layout.dbu))
if not (near & top_plates).is_empty():
    raise RuntimeError("a stripe's TopMetal1 landing lies within the TopMetal1 space of the decode's capacitors")

# Outline
# An empty box on the boundary layer fixes the macro's frame at the origin.
outline = pya.DBox(0.0, 0.0, right_edge, height)
top.shapes(layout.layer(189, 4)).insert(outline)
drawn = top.dbbox()
if drawn.left < -1e-6 or drawn.bottom < -1e-6 or drawn.right > outline.right + 1e-6 or drawn.top > outline.top + 1e-6:
    raise RuntimeError(f"shapes reach outside the outline: {drawn}")
print(f"divtap: {outline.width():.2f} by {outline.height():.2f} um, {outline.area():.0f} um2")
print(f"divtap: core box at ({core.left:.2f}, {core.bottom:.2f}), up to {CORE_BOX[0]:.0f} by {CORE_BOX[1]:.0f} um")

layout.write(OUT)
print(f"divtap: wrote {OUT}")
