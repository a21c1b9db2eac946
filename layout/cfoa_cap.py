#!/usr/bin/env python3
"""Layout of cfoa_cap (U2), X2 with its Z2 copy and W2: writes build/gds/cfoa_cap.gds."""

import klayout.db as db

import devices
from cfoa_node import (CELLS, LEFT, MIM_MARGIN, ROOT, STRIP_GAP, TRACK_PITCH, WELL_GAP, apart, channel, clear, connect,
                       device, flatten, input_pair, interleave, measure, place, read_deck, risers, row, spans_of)
from devices import POLY_END, implants, label, mim, rect, resistor, start, thick_oxide, via, via1, write

OUT = ROOT / "build/gds/cfoa_cap.gds"
table = flatten(read_deck(CELLS / "cfoa_cap.spice", {}), "cfoa_cap")
X, Z, W = "xin.", "xz.", "xout.xbuffer."
C = ("y", "z")                                  # both are c in the whole
SHIELDS = ("shield.upper", "shield.lower")      # vss tracks on either side of c's


def strips(*names):
    """The strips of each device in turn; a (name, finger) pair narrows that device's fingers."""
    found = []
    for name in names:
        name, finger = name if isinstance(name, tuple) else (name, 24.0)
        found += device(table, name, finger=finger)
    return found


def matched(pairs, *above):
    """ABBA stacks of matched devices, each unit with its cascode's unit beyond it, then the given strips."""
    columns = [interleave(table, first, second) for first, second in pairs]
    return [sum(units, []) + more for units, more in zip(zip(*columns), above)]


# xmcp's drain takes its outer columns and gp the one inner column, as in xmcn: gp loads
# X2's loop most, and the extra column on gn costs less margin there.
model, (drain, gate, source, body), w, l = table[X + "xmcp"]
table[X + "xmcp"] = (model, [source, gate, drain, body], w, l)

# Each row is a list of stacks, each stack a list of strips from the channel outwards. The PMOS
# stand in five wells, the input pairs' between three on vdd; the Miller MIMs go over the
# input pairs and the bias stacks, and the strips on gp and gn stay in the outer wells, X2's
# next to the channel.
PMOS = [("vdd", [strips((W + "xmp", 8.0), (W + "xmkp", 10.0), W + "xmcp", W + "xmp6"),
                 strips(W + "xmp5", W + "xmpd1", W + "xmpd2")]),
        (W + "tail", [input_pair(table, W + "xmi1", W + "xmi2", rows=2)]),
        ("vdd", [strips((W + "xmt", 32.0), W + "xmps"),
                 strips(W + "xmp3", W + "xmp4", W + "xmpb1", W + "xmpb2", W + "xmpnc")]),
        (X + "tail", [input_pair(table, X + "xmi1", X + "xmi2", rows=2)]),
        ("vdd", [strips((X + "xmcp", 10.0), X + "xmp5"), strips(X + "xmp6", X + "xmp3")]
         + matched([(X + "xmp", Z + "xmp"), (X + "xmkp", Z + "xmkp")], strips(X + "xmp4"), [], [], [])
         + [strips(X + "xmpd2", X + "xmpd1"),
            strips(X + "xmps", X + "xmt", X + "xmpb2", X + "xmpb1", X + "xmpnc"),
            strips(Z + "xmbi", Z + "xmbp", Z + "xmbm")])]
NMOS_W2 = [strips((W + "xmn", 10.0), W + "xmkn"),
           strips(W + "xmn4", W + "xmcn", W + "xmnd2", W + "xmnd1"),
           strips(X + "xmnb", W + "xmnb", W + "xmns", W + "xmn3"),
           strips(W + "xmn1", X + "xmnpc"),
           strips(W + "xmn2", W + "xmnpc"),
           strips(X + "xmn1", X + "xmn2")]
NMOS_X2 = ([strips(X + "xmns", X + "xmn3"), strips((X + "xmcn", 10.0), Z + "xmbn"), strips(X + "xmn4", Z + "xmbs")]
           + matched([(X + "xmn", Z + "xmn"), (X + "xmkn", Z + "xmkn")], [], [], [], [])
           + [strips(X + "xmnd2", X + "xmnd1")])


# resistor strings: units in series, named by their first unit, with the rail end last

def string(first):
    units = [first]
    while True:
        net = table[units[-1]][1][1]
        following = [name for name, (model, nets, *_) in table.items()
                     if model.endswith("res_high_po") and nets[0] == net]
        assert len(following) <= 1, net
        if not following:
            break
        units += following
    if table[units[0]][1][0] in ("vdd", "vss"):
        units.reverse()
    return units


# The region under C1: two tiers of straight units whose ends all face the gap between the
# tiers. X2's and Z2's degeneration strings are interleaved ABBA in the upper tier. Each end
# drops on met2 to its net's met1 track, low in the lower tier, which leaves the region on the
# left at the height of the net's channel track.
UPPER = [("xrp.xr1", "xrzp.xr1"), ("xrn.xr1", "xrzn.xr1"), "xrsp1.xr1"]
LOWER = ["xrsn2.xr1", "xin.xrpc1", "xin.xrnc1", "xz.xrbn1", "xz.xrbp1", "xout.xbuffer.xrpc1",
         "xout.xbuffer.xrnc1", "xout.xrsp1", "xout.xrsn4", "xout.xrp", "xout.xrn"]
PITCH, UNIT_W = 0.85, 0.35
UNIT_L = 50.0
TIER_GAP = 0.6


def outer(units):
    """The nets at the two ends of a string, the rail last for a single unit."""
    if len(units) == 1:
        return sorted(table[units[0]][1][:2], key=lambda net: net in ("vdd", "vss"))
    first = set(table[units[0]][1][:2]) - set(table[units[1]][1][:2])
    last = set(table[units[-1]][1][:2]) - set(table[units[-2]][1][:2])
    return [first.pop(), last.pop()]


def layout_tier(items):
    """The unit in each slot (None keeps a slot free for a single unit's far end) and the strings."""
    order, groups = [], []
    for item in items:
        if isinstance(item, tuple):
            first, second = string(item[0]), string(item[1])
            assert len(first) == len(second) and len(first) % 2 == 0
            for n in range(0, len(first), 2):
                order += [first[n], second[n], second[n + 1], first[n + 1]]
            groups += [first, second]
        else:
            units = string(item)
            assert len(units) % 2 == 0 or len(units) == 1
            order += units + [None] * (len(units) == 1)
            groups.append(units)
    return order, groups


def tier(items, left, body_y, near):
    """Draws one tier and returns its ends as (net, x, y of the head), its top and its slot count.

    near is the side, 0 below or 1 above, where every string's ends come out.
    """
    order, groups = layout_tier(items)
    heads = {}
    for n, name in enumerate(order):
        if name is not None:
            length = table[name][3]
            base = body_y + UNIT_L - length if length < UNIT_L else body_y
            heads[name] = (left + n * PITCH, resistor(left + n * PITCH, base, UNIT_W, length))
    top = max(head[1].top for _, head in heads.values())

    ends = []
    for units in groups:
        for k, (first, second) in enumerate(zip(units, units[1:])):
            side = 1 - near if k % 2 == 0 else near
            x1, box1 = heads[first][0], heads[first][1][side]
            x2 = heads[second][0]
            y = box1.center().y
            if abs(x2 - x1) < PITCH * 1.5:
                rect("met1", min(x1, x2) - UNIT_W / 2, y - 0.3, max(x1, x2) + UNIT_W / 2, y + 0.3)
            else:
                rect("met2", min(x1, x2) - 0.13, y - 0.175, max(x1, x2) + 0.13, y + 0.175)
                via1(x1, y)
                via1(x2, y)
        first_net, last_net = outer(units)
        x, box = heads[units[0]][0], heads[units[0]][1][near]
        ends.append((first_net, x, box.center().y))
        x, box = heads[units[-1]][0], heads[units[-1]][1][near if len(units) % 2 == 0 else 1 - near]
        if len(units) % 2 == 0:
            ends.append((last_net, x, box.center().y))
        else:
            # the far end reaches the free slot beside it on met1
            rect("met1", x - UNIT_W / 2, box.center().y - 0.3, x + PITCH + 0.13, box.center().y + 0.3)
            ends.append((last_net, x + PITCH, box.center().y))
    return ends, top, len(order)


PINS = ["vdd", "ibx", "ibm", "ibw", "vss", "y", "z", "fbx", "x", "fbw", "w"]

start("cfoa_cap")


# PMOS above the channel, drawn apart and moved up once the channel is known
def pmos_rows():
    """The PMOS wells left to right; returns each well's x range, the right end and the lowest edge."""
    left, near, far, wells = LEFT, 0.0, 0.0, []
    for net, stacks in PMOS:
        right, well_near, well_far = row("p", stacks, left, 0.0, True, net, columns=True)
        wells.append((left, right))
        near, far = min(near, well_near), max(far, well_far)
        left = right + 0.33 + WELL_GAP + 0.33
    thick_oxide(LEFT - 0.6, near - 0.2, right + 0.6, far + 0.2)
    return wells, right, near


p_cell, p_risers, (wells, p_right, p_near) = apart("cfoa_cap_pmos", pmos_rows)

# c's gate runs, each a poly comb found from its gate riser
poly = db.Region(p_cell.shapes(devices.layout.layer(*devices.LAYERS["poly"]))).merged()
c_gates = poly.interacting(db.Region([db.Box(devices.nm(x) - 5, devices.nm(y) - 5, devices.nm(x) + 5, devices.nm(y) + 5)
                                      for net, x, y, *_ in p_risers if net in C]))
c_runs = [polygon.bbox().to_dtype(devices.layout.dbu) for polygon in c_gates.each()]

# NMOS below the channel, diffusions hanging from a common edge at 0; X2's output stage stands
# under its PMOS, xmcn under xmcp, and the pins right of it
w2_right, n_near, n_far = row("n", NMOS_W2, LEFT, 0.0, False, "vss", columns=True)
x2_cell, x2_risers, (x2_right, x2_near, x2_far) = apart("cfoa_cap_x2",
                                                      lambda: row("n", NMOS_X2, 0.0, 0.0, False, "vss"))
x2_left = wells[-1][0] - measure("n", NMOS_X2[0], False) - STRIP_GAP
assert w2_right + 2.0 < x2_left, "the NMOS rows overlap"
place(x2_cell, x2_risers, 0.0, x2_left)
n_right = x2_left + x2_right
n_far = min(n_far, x2_far)
thick_oxide(LEFT - 0.8, n_far - 0.6, n_right + 0.8, n_near + 0.6)
channel_bottom = n_near + 0.8


# Pins stand over the right end of the PMOS, clear of the MIMs and of the NMOS risers
n_xs = [x for _, x, *_ in risers]
p_xs = [x for _, x, *_ in p_risers]
pin_x, x = {}, p_right
for net in reversed(PINS):
    width = 2.0 if net in ("vdd", "vss") else 0.5
    x = next(x - k * 0.05 for k in range(2000) if clear(x - k * 0.05 - width / 2, n_xs, 0.62 + width / 2))
    pin_x[net] = (x - width / 2, width)
    x -= width + 0.45
pins_left = x


# Miller MIMs: each pair side by side over an input pair and its bias stacks, the top plates
# joined on met4 and dropped left of the pair, each bottom plate dropped on met2 clear of the PMOS
# risers and of c's gate runs
def miller(names, left):
    sides = [table[name][2] for name in names]
    plates = [left + sum(side + 2 * MIM_MARGIN + 1.0 for side in sides[:n]) for n in range(len(names))]
    drops = [next(x for x in (plate + 0.6 + k * 0.05 for k in range(2000))
                  if clear(x, p_xs, 0.42) and all(not run.left - 1.0 < x < run.right + 1.0 for run in c_runs))
             for plate in plates]
    top_x = next(x for x in (left - 0.8 - k * 0.05 for k in range(400)) if clear(x, n_xs, 0.62))
    return names, sides, plates, drops, top_x


def span(names):
    """Width of a pair of MIMs with their margins and the 1 um between them."""
    return sum(table[name][2] + 2 * MIM_MARGIN for name in names) + 1.0


# X2's pair ends over the right edge of its input pair's well. W2's pair starts over the left
# edge of its own, or further left over W2's output well where both pairs would not fit; the
# check on gp and gn below keeps it off the output pair's gates.
W2_MIMS, X2_MIMS = [W + "xcmp", W + "xcmn"], [X + "xcmp", X + "xcmn"]
x2_mims_left = wells[3][1] + 0.33 - span(X2_MIMS)
MILLER = [miller(W2_MIMS, min(wells[1][0] - 0.33, x2_mims_left - 1.7 - span(W2_MIMS))),
          miller(X2_MIMS, x2_mims_left)]
assert MILLER[1][2][0] - 1.0 > MILLER[0][2][-1] + MILLER[0][1][-1] + 2 * MIM_MARGIN, "the MIM pairs overlap"
assert MILLER[1][2][-1] + MILLER[1][1][-1] + 2 * MIM_MARGIN + 1.0 < pins_left, "a pin runs into a MIM"
mim_risers = [(table[names[0]][1][0], top_x) for names, _, _, _, top_x in MILLER]
mim_risers += [(table[name][1][1], drop) for names, _, _, drops, _ in MILLER for name, drop in zip(names, drops)]


# A vss plane on met2 lies between each of c's gate runs and the MIM bottom plates over it (pt
# follows vdd). It covers no more than the run, because X2's pt also loses supply rejection to
# its capacitance to vss. Each plane drops on met2 to the upper shield from a point found here.
PLANE_MARGIN = 0.5
PLATE_EDGE = 0.3
plate_spans = [(plate - PLANE_MARGIN, plate + side + 2 * MIM_MARGIN + PLANE_MARGIN)
               for _, sides, plates, _, _ in MILLER for side, plate in zip(sides, plates)]
drop_xs = [drop for _, _, _, drops, _ in MILLER for drop in drops]
planes = []
for run in c_runs:
    under = [(max(run.left, low), min(run.right, high)) for low, high in plate_spans if low < run.right and high > run.left]
    if under:
        left = min(low for low, _ in under) - PLANE_MARGIN
        right = max(high for _, high in under) + PLANE_MARGIN
        x = next(x for x in (left + 0.3 + k * 0.05 for k in range(1000)) if clear(x, p_xs + drop_xs, 0.42))
        assert x < right - 0.3, "no room for the plane's drop"
        planes.append((run, x))


# the resistor region
edge_x = max(p_right, n_right) + 1.0
region_left = edge_x + 1.5
region_bottom = n_far
lower_ends, lower_top, lower_slots = tier(LOWER, region_left, region_bottom + POLY_END, 1)
upper_ends, upper_top, upper_slots = tier(UPPER, region_left, lower_top + TIER_GAP + POLY_END, 0)
region_right = region_left + (max(lower_slots, upper_slots) - 1) * PITCH
implants(region_left - UNIT_W / 2, region_bottom, region_right + UNIT_W / 2, upper_top)
array_nets = {net for net, *_ in lower_ends + upper_ends}


# Channel: the gate nets of the output pairs and X2's class-AB nets take the edge rows next to
# the devices that hold most of their risers, each kept off its neighbours by a free row, since
# their capacitance sets X2's loop margin. The array's nets follow, low enough to carry on as
# met1 tracks through the bodies of the lower tier. W2's source nets run the whole width to
# their units, so the rails part them from each other and from W2's cascode bias: 28 fF from
# sp to ncas took 2.2 degrees off W2's margin at ff_hot. c's two tracks lie between two vss
# shields under the class-AB row, which gives up its free row to them. Beside X2's pt track, y
# took 8.9 fF from pt, and every fF from a net that follows vdd is ripple that C1 integrates.
spans = spans_of(risers + p_risers + mim_risers + [(net, x) for net, (x, _) in pin_x.items()]
                 + [(net, edge_x) for net in array_nets])
vss_pin, vss_width = pin_x["vss"]
ends = [x for net in C for x in spans[net]] + [x for _, x in planes] + [vss_pin - vss_width, vss_pin + vss_width]
for shield in SHIELDS:
    spans[shield] = (min(ends) - 0.6, max(ends) + 0.6)
LOW = ["gn", "xout.gn", "xin.nab", "xin.nk"]
HIGH = ["gp", "xout.gp", "xin.pab"]
track_y, channel_top = channel(spans, array_nets, channel_bottom, (), first=LOW + ["xout.sn", "vss", "xout.sp", "vdd"],
                               last=HIGH + [SHIELDS[0], "z", "y", SHIELDS[1]], spaced=LOW + HIGH[:2])
assert all(abs(track_y[SHIELDS[0]] - track_y[net] - n * TRACK_PITCH) < 1e-6
           for n, net in enumerate(("z", "y", SHIELDS[1]), 1)), "c's tracks are not between the shields"
assert max(track_y[net] for net in array_nets) < region_bottom + POLY_END + UNIT_L - 0.6, \
    "array tracks above the lower tier"

reach = {}
for net, x, y in lower_ends:
    via1(x, y)
    rect("met2", x - 0.13, min(y, track_y[net]), x + 0.13, max(y, track_y[net]))
    via(1, x, track_y[net])
    reach[net] = max(reach.get(net, x), x)
for net, x, y in upper_ends:
    via1(x, y)
    drop = x + PITCH / 2
    rect("met2", x - 0.13, y - 0.13, drop + 0.13, y + 0.13)
    rect("met2", drop - 0.13, track_y[net], drop + 0.13, y + 0.13)
    via(1, drop, track_y[net])
    reach[net] = max(reach.get(net, drop), drop)
for net, right in reach.items():
    y = track_y[net]
    rect("met1", edge_x - 0.13, y - 0.2, right + 0.13, y + 0.2)
    via(1, edge_x, y)
    via(2, edge_x, y)

# the PMOS rows go in above the channel, and the MIMs over them up to the top edge
lift = channel_top + 0.8 - p_near
place(p_cell, p_risers, lift)


def landing_top(low, high):
    """Top of the highest landing of a met2 riser between low and high: each riser comes down
    from its landing, so a vss plane there keeps 0.28 um above it."""
    return max([0.0] + [y + 0.185 for _, x, y, metal, _ in risers if metal == 2 and low - 0.45 < x < high + 0.45])


def floor(sides, plates):
    """Lowest capm edge of a pair: the vss plane over each run of c's gates under it reaches
    PLATE_EDGE below capm and clears the landings there."""
    left, right = plates[0] - PLANE_MARGIN, plates[-1] + sides[-1] + 2 * MIM_MARGIN + PLANE_MARGIN
    spans = [(max(run.left, left) - PLANE_MARGIN, min(run.right, right) + PLANE_MARGIN) for run in c_runs]
    return max([0.0] + [landing_top(low, high) for low, high in spans if low < high]) + 0.28 + PLATE_EDGE


# the MIMs hang from the top edge, which rises where a MIM would reach down to those landings
top_edge = max([devices.top.dbbox().top, upper_top]
               + [floor(sides, plates) + side + MIM_MARGIN for _, sides, plates, _, _ in MILLER for side in sides])
gates = [(x, y) for net, x, y, *_ in risers if net in ("gp", "gn", "xout.gp", "xout.gn")]
plate_boxes = []
for names, sides, plates, drops, top_x in MILLER:
    # upper edges level, so the top plates' buses line up; the drops land under the larger MIM
    bottom = top_edge - max(sides) - 2 * MIM_MARGIN
    assert not any(plates[0] - 0.5 < x < plates[-1] + sides[-1] + 2.5 and y > bottom - 0.5 for x, y in gates), \
        "a MIM over gp or gn"
    bus_right = top_x - 0.15
    for name, side, plate, drop in zip(names, sides, plates, drops):
        capm, bus = mim(plate + MIM_MARGIN, top_edge - side - MIM_MARGIN, side, 3)

        # The bottom plate stops PLATE_EDGE under capm, clear of the riser landings of the strip
        # below, and reaches down to its drop in a tab.
        plate_boxes.append(rect("met3", plate, capm.bottom - PLATE_EDGE, plate + side + 2 * MIM_MARGIN, top_edge))
        rect("met3", drop - 0.4, bottom, drop + 0.4, capm.bottom - PLATE_EDGE)
        via(2, drop, bottom + 0.4)
        risers.append((table[name][1][1], drop, bottom + 0.4, 2, 2))
        rect("met4", bus_right, bus.bottom, bus.right, bus.top)
        bus_right = bus.right
    risers.append((table[names[0]][1][0], top_x, bus.center().y, 4, 4))

# the planes under the bottom plates
for run, x in planes:
    run = run.moved(0.0, lift)
    plane = db.DBox()
    for plate in plate_boxes:
        plane += run & plate.enlarged(PLANE_MARGIN, PLANE_MARGIN)
    if plane.empty():
        continue
    plane = plane.enlarged(PLANE_MARGIN, PLANE_MARGIN)
    plane.bottom = max(plane.bottom, landing_top(plane.left, plane.right) + 0.28)
    assert plane.bottom < plane.top - 0.5, "a met2 riser comes down through a vss plane"
    rect("met2", plane.left, plane.bottom, plane.right, plane.top)
    risers.append((SHIELDS[0], x, plane.bottom + 0.2, 2, 2))

for net, (x, width) in pin_x.items():
    y = track_y[net]
    rect("met4", x - width / 2, y - 0.2, x + width / 2, top_edge)
    if width > 0.5:
        rect("met3", x - width / 2, y - 0.2, x + width / 2, y + 0.2)
        devices.cuts("via3", db.DBox(x - width / 2, y - 0.2, x + width / 2, y + 0.2), 0.2, 0.2, 0.06)
    else:
        via(3, x, y)
    label("met4", net, x, top_edge - 0.5)

# the shields join vss where the vss pin crosses them
for shield in SHIELDS:
    y = track_y[shield]
    devices.cuts("via3", db.DBox(vss_pin - vss_width / 2, y - 0.2, vss_pin + vss_width / 2, y + 0.2), 0.2, 0.2, 0.06)
connect(track_y)


def bare_c():
    """c on poly, li, met1 or met2 under a MIM's bottom plate with no vss metal between."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(devices.layout, devices.top, []))
    layer = {name: l2n.make_layer(devices.layout.layer(*devices.LAYERS[name]), name)
             for name in ("poly", "poly_rs", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3",
                          "met4", "capm")}
    gate = layer["poly"] - layer["poly_rs"]
    via3 = layer["via3"] - layer["capm"]
    l2n.register(gate, "gate")
    l2n.register(via3, "via3_met3")
    labels = l2n.make_text_layer(devices.layout.layer(*devices.TEXT["met4"]), "labels")
    metals = [gate, layer["li"], layer["met1"], layer["met2"], layer["met3"], layer["met4"]]
    for lower, cut, upper in zip(metals, [layer["licon"], layer["mcon"], layer["via1"], layer["via2"], via3], metals[1:]):
        l2n.connect(lower)
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    l2n.connect(layer["met4"])
    l2n.connect(layer["met4"], labels)
    l2n.extract_netlist()
    circuit = next(l2n.netlist().each_circuit_top_down())

    def shapes(net, kind):
        found = circuit.net_by_name(net)
        return l2n.shapes_of_net(found, kind, True) if found else db.Region()

    under = layer["met3"].merged().interacting(layer["capm"])
    bare = db.Region()
    for kind, between in ((gate, (layer["met1"], layer["met2"])), (layer["li"], (layer["met1"], layer["met2"])),
                          (layer["met1"], (layer["met2"],)), (layer["met2"], ())):
        part = (shapes("y", kind) + shapes("z", kind)) & under
        for shield in between:
            part -= shapes("vss", shield)
        bare += part
    return bare


bare = bare_c()
assert bare.is_empty(), f"c under a MIM with no vss plane between, at {bare.bbox().to_dtype(devices.layout.dbu)}"

box = devices.top.bbox()
devices.top.transform(db.Trans(-box.left, -box.bottom))
write(OUT)
