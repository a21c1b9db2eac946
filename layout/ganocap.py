#!/usr/bin/env python3
"""Layout of the whole multiplier: writes build/gds/ganocap_open.gds and build/gds/ganocap.gds.

U2 and the core share the lower band, with C1 over U2's resistor array. The bias lies above
them, flipped so that its pins face down, and U1 lies on top, turned round so that its pins
are reached from below. Each wire is a met4 drop from a pin to a met3 track in the channel
between two bands, and crosses the bias on met4, which the bias leaves free.
"""

from pathlib import Path

import klayout.db as db

import devices
from cfoa_node import CELLS, read_deck
from devices import label, layout, rect, via

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/gds"


# blocks and nets from the cell

DECKS = read_deck(CELLS / "ganocap.spice", {})
OPEN_PORTS, _, OPEN_CARDS = DECKS["ganocap_open"]
BLOCKS = {card[0]: card[-1] for card in OPEN_CARDS}
NET = {(card[0], port): net for card in OPEN_CARDS for port, net in zip(DECKS[card[-1]][0], card[1:-1])}
JOINS = dict(zip(OPEN_PORTS, DECKS["ganocap"][2][0][1:-1]))
reached = set()


# the blocks' own layouts and pins

for block in set(BLOCKS.values()):
    layout.read(str(GDS / f"{block}.gds"))


def pins(block):
    """Each label of a block as name -> [(metal, box of the shape under it, label)], in the block's own um."""
    cell = layout.cell(block)
    found = {}
    for metal, (number, _) in devices.TEXT.items():
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(number, 20))).merged()
        for shape in cell.each_shape(layout.layer(*devices.TEXT[metal])):
            point = db.Point(shape.text.x, shape.text.y)
            under = next(polygon for polygon in shapes.each() if polygon.bbox().contains(point))
            found.setdefault(shape.text.string, []).append(
                (metal, under.bbox().to_dtype(layout.dbu), point.to_dtype(layout.dbu)))
    return found


def region(block, *names):
    cell = layout.cell(block)
    merged = db.Region()
    for name in names:
        merged += db.Region(cell.begin_shapes_rec(layout.layer(*devices.LAYERS[name])))
    return merged.merged()


SIZE = {block: layout.cell(block).dbbox() for block in set(BLOCKS.values())}
PINS = {block: pins(block) for block in set(BLOCKS.values())}
INSTANCE = {block: name for name, block in BLOCKS.items()}
open_cell = devices.start("ganocap_open")


# placement

C1_PLATE = 102.0    # the core's met3 plate under C1, from its lower left corner
GAP = 1.0
PITCH = 0.8
WIDE = 1.0

u2 = SIZE["cfoa_cap"]
core = SIZE["gcm_core"]
bias = SIZE["gcm_bias"]
u1 = SIZE["cfoa_node"]
core_x = u2.right - C1_PLATE + GAP
band_top = max(u2.top, core.top)

# channel B, above U2 and the core: the loop joins, c on met4, then the tracks
c_y = band_top + 1.4
B_NETS = ["ibias", "ibx2", "ibm2", "ibw2", "x2", "w2"]
b_y = {net: c_y + 1.2 + n * PITCH for n, net in enumerate(B_NETS)}
bias_y = b_y[B_NETS[-1]] + 1.2

# the bias flush with the core's right side, which puts its c pin over the core's c bus
bias_x = core_x + core.width() - bias.width()
bias_top = bias_y + bias.height()

# channel A, above the bias: the supplies, then U1's nets
A_NETS = ["vss", "vdd", "ibx1", "ibm1", "q", "x1", "fbx1", "y1"]
a_y, y = {}, bias_top + 1.2
for net in A_NETS:
    a_y[net] = y + (WIDE / 2 - 0.2 if net in ("vss", "vdd") else 0.0)
    y += PITCH + (WIDE - 0.4 if net in ("vss", "vdd") else 0.0)
u1_y = y + 0.8
u1_x = bias_x + bias.width() - u1.width()

TRANS = {
    "cfoa_cap": db.DTrans(0, 0),
    "gcm_core": db.DTrans(core_x, 0),
    "gcm_bias": db.DTrans(db.DTrans.M0, bias_x, bias_top),
    "cfoa_node": db.DTrans(db.DTrans.R180, u1_x + u1.width(), u1_y + u1.height()),
}
for block, trans in TRANS.items():
    open_cell.insert(db.DCellInstArray(layout.cell(block).cell_index(), trans))


def own(block, name, metal=None):
    """A block's one label of name, on metal if given, in the block's own um."""
    found = [entry for entry in PINS[block][name] if metal in (None, entry[0])]
    assert len(found) == 1, f"{block} has {len(found)} labels {name} on {metal or 'any metal'}"
    return found[0]


def pin(block, name, metal=None):
    """A block's pin in the top's um: (metal, box)."""
    metal, box, _ = own(block, name, metal)
    reached.add((INSTANCE[block], name))
    return metal, TRANS[block] * box


def pin_point(block, name, metal=None):
    """Where a block's pin is labelled, in the top's um."""
    reached.add((INSTANCE[block], name))
    return TRANS[block] * own(block, name, metal)[2]


# wires

LABELS = {}


def tag(metal, net, x, y):
    """A label in ganocap_open, remembered so that the wrapper can label the same place."""
    LABELS[net] = (metal, x, y)
    label(metal, net, x, y)


def hwire(metal, x1, x2, y, width=0.4):
    end = 0.2 if abs(x2 - x1) > 0.3 else 0.35   # a stub keeps the least area
    return rect(metal, min(x1, x2) - end, y - width / 2, max(x1, x2) + end, y + width / 2)


def vwire(metal, x, y1, y2, width=0.4):
    return rect(metal, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)
    if low < 3 < high:
        rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)   # met3's least area


def drop(x, y_from, y_to, low=3):
    """A met4 drop from a met3 track at y_from to y_to, with its via onto the track."""
    vwire("met4", x, y_from, y_to)
    stack(x, y_from, low, 4)


# U1: each pin is a met3 track inside the block, reached by a met4 column through its
# PMOS side, which carries met2 only, where the column keeps clear of the block's met4

U1_METAL4 = region("cfoa_node", "met4", "capm")


u1_columns = []


def u1_column(name):
    """A free column from the track: clear of the block's met4 and of the columns taken before."""
    _, track, _ = own("cfoa_node", name)
    for step in range(int(track.width() / 0.05)):
        x = track.left + 0.3 + step * 0.05
        if x > track.right - 0.3:
            break
        keep = db.DBox(x - 0.5, track.bottom - 0.3, x + 0.5, u1.top + 1.0)
        if (U1_METAL4 & db.Region(keep.to_itype(layout.dbu))).is_empty() and all(abs(x - other) > 0.8 for other in u1_columns):
            u1_columns.append(x)
            return x, track.center().y
    raise SystemExit(f"no free column from U1's {name} track")


def from_u1(name):
    x, y = u1_column(name)
    reached.add((INSTANCE["cfoa_node"], name))
    point = TRANS["cfoa_node"] * db.DPoint(x, y)
    x, y = point.x, point.y
    net = NET[(INSTANCE["cfoa_node"], name)]
    drop(x, y, a_y[net])
    stack(x, a_y[net], 3, 4)
    return x


# U2 and the bias: pins on their edges facing channel B

c_span = []


def u2_up(name, to_y):
    """A met4 drop from U2's pin on its top edge up to to_y, under c on met3 where it must cross."""
    metal, box = pin("cfoa_cap", name)
    assert metal == "met4", f"U2's {name} is not on met4"
    x, width = box.center().x, max(0.4, min(box.width(), WIDE))
    if c_span and c_span[0] - 1.0 < x < c_span[1] + 1.0 and to_y > c_y:
        vwire("met4", x, box.top - 0.3, c_y - 0.8, width)
        vwire("met3", x, c_y - 0.8, c_y + 0.8)
        stack(x, c_y - 0.8, 3, 4)
        stack(x, c_y + 0.8, 3, 4)
        vwire("met4", x, c_y + 0.8, to_y, width)
    else:
        vwire("met4", x, box.top - 0.3, to_y, width)
    return x


def bias_down(name, to_y):
    """A via stack on the bias's met2 pin, now on its lower edge, and a met4 drop to to_y."""
    metal, box = pin("gcm_bias", name, "met2")
    x, y = box.center().x, box.bottom + 0.45
    stack(x, y, 2, 4)
    vwire("met4", x, y, to_y)
    return x


# c: U2's y and z and the bias's c pin, joined on one met4 wire along the core's c bus

_, c_bus = pin("gcm_core", "c")
bias_c_x = bias_down("c", c_y)
c_ends = [u2_up(name, c_y) for name in ("y", "z")] + [bias_c_x, c_bus.center().x]
vwire("met4", c_bus.center().x, c_bus.top - 0.3, c_y, 2.0)
hwire("met4", min(c_ends), max(c_ends), c_y, 0.6)
tag("met4", "c", c_bus.center().x, c_y)
c_span += [min(c_ends), max(c_ends)]


# U2's bias lines and ibias in channel B

for name, net in (("ibx", "ibx2"), ("ibm", "ibm2"), ("ibw", "ibw2")):
    x_u2 = u2_up(name, b_y[net])
    x_bias = bias_down(net, b_y[net])
    stack(x_u2, b_y[net], 3, 4)
    stack(x_bias, b_y[net], 3, 4)
    hwire("met3", x_u2, x_bias, b_y[net])
x_ibias = bias_down("ibias", b_y["ibias"])
stack(x_ibias, b_y["ibias"], 3, 4)
hwire("met3", 0.0, x_ibias, b_y["ibias"])
tag("met3", "ibias", 0.2, b_y["ibias"])


# x2 and w2 from U2 to the core's R2 end and R1 rail, with the feedback pins beside them

for name, net, low in (("x", "x2", 1), ("w", "w2", 2)):
    core_pin = pin_point("gcm_core", net)
    x_u2 = u2_up(name, b_y[net])
    stack(x_u2, b_y[net], 3, 4)
    hwire("met3", x_u2, core_pin.x, b_y[net])
    drop(core_pin.x, b_y[net], core_pin.y)
    stack(core_pin.x, core_pin.y, low, 4)
    tag("met3", net, x_u2, b_y[net])
join_y = u2.top + 0.55
for name, net in (("fbx", "fbx2"), ("fbw", "fbw2")):
    _, box = pin("cfoa_cap", name)
    vwire("met4", box.center().x, box.top - 0.3, join_y + 0.2, 0.4)
    tag("met4", net, box.center().x, join_y + 0.1)


# U1's nets in channel A, and down across the bias

x1_x = core_x + core.width() + 1.5
y1_x = bias_c_x - 6.0
for name in ("x", "z", "y", "fbx", "ibx", "ibm", "vdd", "vss"):
    net = NET[(INSTANCE["cfoa_node"], name)]
    ends = [from_u1(name)]
    if net == "x1":
        # round the core's right side and in on met3 to its x1 pin
        core_pin = pin_point("gcm_core", "x1")
        ends.append(x1_x)
        drop(x1_x, a_y[net], core_pin.y)
        stack(x1_x, core_pin.y, 3, 4)
        hwire("met3", x1_x, core_pin.x, core_pin.y)
        stack(core_pin.x, core_pin.y, 1, 3)
        tag("met3", "x1", x1_x, a_y[net])
    elif net == "q":
        core_pin = pin_point("gcm_core", "q")
        ends.append(core_pin.x)
        drop(core_pin.x, a_y[net], core_pin.y)
        stack(core_pin.x, core_pin.y, 2, 4)
        tag("met3", "q", core_pin.x, a_y[net])
    elif net == "y1":
        ends.append(y1_x)
        drop(y1_x, a_y[net], c_y + 0.9)
        tag("met4", "y1", y1_x, c_y + 1.1)
    elif net in ("ibx1", "ibm1"):
        x_bias = bias_down(net, a_y[net])
        stack(x_bias, a_y[net], 3, 4)
        ends.append(x_bias)
    elif net == "fbx1":
        fbx1_x = ends[0]
        tag("met3", "fbx1", fbx1_x, a_y[net])
    if net not in ("vdd", "vss"):
        hwire("met3", min(ends), max(ends), a_y[net])


# supplies: two met3 trunks in channel A, and met4 drops to every block

left = min(0.0, bias_x, u1_x)
right = max(x1_x + 3.0, bias_x + bias.width(), u1_x + u1.width())
for net in ("vdd", "vss"):
    hwire("met3", left, right, a_y[net], WIDE)
    tag("met3", net, left + 0.3, a_y[net])
    x_u2 = u2_up(net, a_y[net])
    stack(x_u2, a_y[net], 3, 4)
x = bias_down("vdd", a_y["vdd"])
stack(x, a_y["vdd"], 3, 4)

# the bias block's tie rows, each labelled on met1, up to their trunks
for net in ("vdd", "vss"):
    tie = pin_point("gcm_bias", net, "met1")
    stack(tie.x, tie.y, 1, 4)
    drop(tie.x, a_y[net], tie.y)

# the core's vdd twin plate from its right side, its vss at the left tap column
core_vdd_x = x1_x + 1.5
core_vss = pin_point("gcm_core", "vss")
_, vdd_plate = pin("gcm_core", "vdd")
drop(core_vdd_x, a_y["vdd"], vdd_plate.center().y)
stack(core_vdd_x, vdd_plate.center().y, 3, 4)
hwire("met3", core_vdd_x, vdd_plate.right - 0.5, vdd_plate.center().y)
drop(core_vss.x, a_y["vss"], core_vss.y)
stack(core_vss.x, core_vss.y, 1, 4)


# plate, out on the lower edge

_, plate_head = pin("gcm_core", "plate")
rect("met1", plate_head.left, 0.0, plate_head.right, plate_head.bottom + 0.3)
tag("met1", "plate", plate_head.center().x, 0.3)

missed = {(name, port) for (name, port) in NET} - reached
assert not missed, f"pins left open: {sorted(missed)}"


# ganocap: the four joins close the loops, c to y1 included

wrap = devices.start("ganocap")
wrap.insert(db.DCellInstArray(open_cell.cell_index(), db.DTrans()))
vwire("met4", y1_x, c_y, c_y + 1.2)
vwire("met3", fbx1_x, a_y["x1"], a_y["fbx1"])
for out, back in (("x", "fbx"), ("w", "fbw")):
    ends = [pin("cfoa_cap", name)[1].center().x for name in (out, back)]
    between = [name for name, found in PINS["cfoa_cap"].items() for metal, box, _ in found
               if metal == "met4" and min(ends) < box.center().x < max(ends)]
    assert not between, f"U2's {between} between {out} and {back}"
    hwire("met4", *ends, join_y, 0.4)
for port in ("vdd", "vss", "ibias", "plate"):
    assert JOINS[port] == port

# the macro's pins, and the nets that benches probe, labelled again in the top cell
for net in ("vdd", "vss", "ibias", "plate", "c", "q", "x1", "x2", "w2"):
    metal, x, y = LABELS[net]
    rect(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    label(metal, net, x, y)

write_open = db.SaveLayoutOptions()
write_open.select_cell(open_cell.cell_index())
GDS.mkdir(parents=True, exist_ok=True)
layout.write(str(GDS / "ganocap_open.gds"), write_open)
write_all = db.SaveLayoutOptions()
write_all.select_cell(wrap.cell_index())
layout.write(str(GDS / "ganocap.gds"), write_all)
