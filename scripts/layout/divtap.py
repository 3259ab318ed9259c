# divtap analog top
import pya

OUT = globals().get("out", "build/gds/divtap.gds")
LEAVES = ["divtap_string", "divtap_tree", "divtap_decode", "divtap_core"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0),
}
PIN = 2
TEXT = 25

# Wiring
TAP = 0.3            # tap bridge width, as the string's and the tree's tap lines
WIRE = 0.4           # signal width on Metal3 to Metal5
SUPPLY = 1.0         # VDD and VSS width
COLUMN_PITCH = 1.6   # left channel, Metal4 columns
TRACK_PITCH = 1.6    # bottom channel, Metal5 tracks
STRING_GAP = 1.0     # string above the tree, bridged by the tap lines
DECODE_GAP = 4.0     # tree above the decode
MARGIN = 2.0         # free metal at the macro's edges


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
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != TEXT:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (info.layer, shape.dtext.x, shape.dtext.y)
    return found


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hline(name, x1, x2, y, width=WIRE):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vline(name, x, y1, y2, width=WIRE):
    box(name, x - width / 2, y1, x + width / 2, y2)


def via(lower, upper, x, y, width=WIRE):
    """Square via between two adjacent metals, with its landing on both."""
    cut = {"Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}[lower]
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    pad = max(width, 0.4)
    for name in (lower, upper):
        box(name, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def pin(name, text, x1, y1, x2, y2):
    top.shapes(layer(name, PIN)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    top.shapes(layer(name, TEXT)).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def place(name, x, y):
    top.insert(pya.DCellInstArray(cells[name].cell_index(), pya.DTrans(x, y)))
    frame = cells[name].dbbox().moved(x, y)
    labels = {net: (number, px + x, py + y) for net, (number, px, py) in ports(cells[name]).items()}
    return frame, labels


# Floorplan
# The tree's frame is the top's. The string sits on the tree with its tap lines on the same x, the
# decode under the tree, and the core under a channel below the decode, its port trunks at its top left.
tree, tree_ports = place("divtap_tree", 0.0, 0.0)
string, string_ports = place("divtap_string", 0.0, tree.top + STRING_GAP)
decode_box = cells["divtap_decode"].dbbox()
decode, decode_ports = place("divtap_decode", tree.left - decode_box.left,
                             tree.bottom - DECODE_GAP - decode_box.top)

core_box = cells["divtap_core"].dbbox()
CHANNEL_NETS = ["VDD", "VSS", "PU", "SEL", "FB", "OUT", "IBIAS", "BIAS_EN", "CLAMP"]
channel_top = decode.bottom - 2.0
tracks = {net: channel_top - (index + 0.5) * TRACK_PITCH for index, net in enumerate(CHANNEL_NETS)}
core_top = channel_top - len(CHANNEL_NETS) * TRACK_PITCH - 1.0
core, core_ports = place("divtap_core", string.left - core_box.left, core_top - core_box.top)

# Left channel, one Metal4 column a net
COLUMN_NETS = ["VSS", "VDD", "PU"] + [f"{line}{bit}" for bit in range(6) for line in ("B", "BN")]
first_column = min(string.left, tree.left, decode.left, core.left) - 2.0
columns = {net: first_column - index * COLUMN_PITCH for index, net in enumerate(COLUMN_NETS)}
left_edge = min(columns.values()) - MARGIN
top_edge = string.top + MARGIN


def width_of(net):
    return SUPPLY if net in ("VDD", "VSS") else WIRE


def to_column(net, label):
    """Metal3 from a leaf's left-edge stub to the net's column, with a via up to it."""
    _, x, y = label
    hline("Metal3", columns[net], x, y)
    via("Metal3", "Metal4", columns[net], y, width_of(net))
    return y


# Taps
# Each tap line of the string meets the tree's on the same x, so every tap wire has the same length.
for k in range(64):
    _, x, _ = tree_ports[f"T{k}"]
    if abs(string_ports[f"T{k}"][1] - x) > 1e-6:
        raise RuntimeError(f"tap T{k} of the string and the tree are not on one line")
    box("Metal2", x - TAP / 2, tree.top - 0.5, x + TAP / 2, string.bottom + 0.5)

# B and BN from the decode up the left channel to the tree
for net in COLUMN_NETS[3:]:
    ends = [to_column(net, decode_ports[net]), to_column(net, tree_ports[net])]
    vline("Metal4", columns[net], min(ends) - WIRE / 2, max(ends) + WIRE / 2)

# Supplies and PU down the left channel to the bottom channel
reach = {
    "VSS": [string_ports["VSS"], tree_ports["VSS"], decode_ports["VSS"]],
    "VDD": [decode_ports["VDD"]],
    "PU": [string_ports["PU"]],
}
for net, labels in reach.items():
    ends = [to_column(net, label) for label in labels]
    width = width_of(net)
    vline("Metal4", columns[net], tracks[net] - width / 2, max(ends) + width / 2, width)
    via("Metal4", "Metal5", columns[net], tracks[net], width)

# Bottom channel
# Each core trunk rises from the core's top edge to its net's Metal5 track. FBI and FBO share one
# track, which closes the feedback loop.
trunk_of = {"FBI": "FB", "FBO": "FB"}
for net, (_, x, y) in core_ports.items():
    track = tracks[trunk_of.get(net, net)]
    vline("Metal4", x, core.top - 1.0, track + WIRE / 2)
    via("Metal4", "Metal5", x, track)

# Macro ports of the bottom channel, on Metal5 at the left edge
for net in ["VDD", "VSS", "OUT", "IBIAS", "BIAS_EN", "CLAMP"]:
    width = width_of(net)
    hline("Metal5", left_edge, core_ports[net][1], tracks[net], width)
    pin("Metal5", net, left_edge, tracks[net] - width / 2, left_edge + 1.0, tracks[net] + width / 2)

# PU and the feedback join
hline("Metal5", columns["PU"], core_ports["PU"][1], tracks["PU"])
hline("Metal5", core_ports["FBI"][1], core_ports["FBO"][1], tracks["FB"])

# SEL from the tree's root, down the right side of the decode
_, sel_x, sel_y = tree_ports["SEL"]
sel_column = max(tree.right, decode.right) + 2.0
hline("Metal3", sel_x, sel_column, sel_y)
via("Metal3", "Metal4", sel_column, sel_y)
vline("Metal4", sel_column, tracks["SEL"] - WIRE / 2, sel_y)
via("Metal4", "Metal5", sel_column, tracks["SEL"])
hline("Metal5", core_ports["SEL"][1], sel_column, tracks["SEL"])

# VREFH from the string's right end up to the top edge
_, vrefh_x, vrefh_y = string_ports["VREFH"]
vrefh_column = string.right + 2.0
hline("Metal3", vrefh_x, vrefh_column, vrefh_y, SUPPLY)
via("Metal3", "Metal4", vrefh_column, vrefh_y, SUPPLY)
vline("Metal4", vrefh_column, vrefh_y - SUPPLY / 2, top_edge, SUPPLY)
pin("Metal4", "VREFH", vrefh_column - SUPPLY / 2, top_edge - 1.0, vrefh_column + SUPPLY / 2, top_edge)

# VREFL and the code inputs straight to the left edge on Metal3
for net, label, width in [("VREFL", string_ports["VREFL"], SUPPLY)] + \
        [(f"CODE{bit}", decode_ports[f"CODE{bit}"], WIRE) for bit in range(6)]:
    _, x, y = label
    hline("Metal3", left_edge, x, y, width)
    pin("Metal3", net, left_edge, y - width / 2, left_edge + 1.0, y + width / 2)

outline = top.dbbox()
print(f"divtap: {outline.width():.2f} by {outline.height():.2f} um")

layout.write(OUT)
print(f"divtap: wrote {OUT}")
