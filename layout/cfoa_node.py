#!/usr/bin/env python3
"""Layout of cfoa_node (U1), X1 and its Z1 copy: writes build/gds/cfoa_node.gds.

The transistors stand in stacks of strips, PMOS above one channel of met3 tracks and NMOS
below it. Every PMOS terminal drops to its net's track on met2 and every NMOS terminal rises
on met4, so the two sides never cross. The resistor units stand in an array to the right,
with the two Miller MIMs over its upper part and the array's tracks low in the channel.
"""

import math
import re
from pathlib import Path

import klayout.db as db

import devices
from devices import SD, fet, implants, label, layout, mim, rect, resistor, start, tap_row, thick_oxide, via, write

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
OUT = ROOT / "build/gds/cfoa_node.gds"


# sizes from the cell and the stage files it includes

def read_deck(path, decks):
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        include = re.match(r"\.include\s+(\S+)", line)
        if include:
            read_deck(path.parent / include[1], decks)
    for name, header, body in re.findall(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        ports = [token for token in header.split() if "=" not in token]
        params = dict(re.findall(r"(\w+)=(\S+)", header))
        cards = [line.split() for line in body.splitlines() if line[:1].lower() == "x"]
        decks[name] = (ports, params, cards)
    return decks


def evaluate(value, params):
    return float(eval(value.strip("{}"), {}, dict(params)))


def flatten(decks, cell):
    """Every kit device in the stages of cell as name -> (model, nets, w, l), inner nets named stage.net."""
    found = {}
    for card in decks[cell][2]:
        model_at = next((i for i, token in enumerate(card) if token in decks), None)
        if model_at is None:
            continue
        ports, defaults, cards = decks[card[model_at]]
        params = {}
        for key, value in list(defaults.items()) + re.findall(r"(\w+)=(\S+)", " ".join(card[model_at + 1:])):
            params[key] = evaluate(value, params)
        mapping = dict(zip(ports, card[1:model_at]))
        for inner in cards:
            kit_at = next(i for i, token in enumerate(inner) if token.startswith("sky130_fd_pr__"))
            nets = [mapping.get(net, f"{card[0]}.{net}") for net in inner[1:kit_at]]
            sizes = dict(re.findall(r"(\w+)=(\S+)", " ".join(inner[kit_at + 1:])))
            found[f"{card[0]}.{inner[0]}"] = (inner[kit_at], nets, evaluate(sizes["w"], params),
                                              evaluate(sizes["l"], params))
    return found


DEVICES = flatten(read_deck(CELLS / "cfoa_node.spice", {}), "cfoa_node")


# geometry

FINGER = 24.0       # tallest finger; ties on both sides keep every diffusion within 15 um of one
STACK_GAP = 0.8     # gate row to the next strip of a stack
STRIP_GAP = 0.7
WELL_GAP = 2.0      # between n-wells on different nets
TAP_GAP = 0.4       # diffusion or gate row to a tie row
LEFT = 1.0
TRACK_W, TRACK_PITCH = 0.4, 0.7
RES_PITCH, RES_W = 0.83, 0.35
MIM_MARGIN = 1.0


# strips: (finger width, length, gate net of each finger, net of each column)

def device(name, units=1):
    """A device as units equal strips with sources outermost where the fingers allow."""
    _, (drain, gate, source, _), w, l = DEVICES[name]
    fingers = math.ceil(w / (units * FINGER) - 1e-9)
    nets = [source if n % 2 == 0 else drain for n in range(fingers + 1)]
    return [(w / (units * fingers), l, [gate] * fingers, nets)] * units


def interleave(first, second, units=2):
    """Two matched devices in strips of the same shape, in the order ABBA, so that they share a centroid."""
    strips = {"a": iter(device(first, units)), "b": iter(device(second, units))}
    return [[next(strips[unit])] for unit in "abba" * (units // 2)]


def input_pair(first, second):
    """The input pair in one diffusion as ABBA units of two fingers, with a shorted dummy at each end."""
    _, (drain_a, gate_a, tail, _), w, l = DEVICES[first]
    drain_b, gate_b = DEVICES[second][1][:2]
    units = 2 * math.ceil(w / (2 * 2 * FINGER) - 1e-9)
    gates, nets = [tail], [tail, tail]
    for unit in ["a", "b", "b", "a"] * (units // 2):
        gates += [gate_a if unit == "a" else gate_b] * 2
        nets += [drain_a if unit == "a" else drain_b, tail]
    return [(w / (2 * units), l, gates + [tail], nets + [tail])]


# Each row is a list of stacks, each stack a list of strips from the channel outwards.
PAIR = [input_pair("xin.xmi1", "xin.xmi2")]
PMOS = ([device("xin.xmt") + device("xin.xmpb2"),
         device("xin.xmpb1") + device("xin.xmpnc") + device("xin.xmps"),
         device("xin.xmp3") + device("xin.xmp4") + device("xin.xmcp"),
         device("xin.xmpd1") + device("xz.xmbi"),
         device("xin.xmpd2") + device("xz.xmbm") + device("xz.xmbp"),
         device("xin.xmp5") + device("xin.xmp6")]
        + interleave("xin.xmp", "xz.xmp") + interleave("xin.xmkp", "xz.xmkp"))
NMOS = ([device("xin.xmn1"), device("xin.xmn2"),
         device("xin.xmnpc") + device("xin.xmnb") + device("xin.xmns"),
         device("xin.xmn3") + device("xin.xmn4"),
         device("xz.xmbn") + device("xin.xmcn") + device("xin.xmnd2"),
         device("xz.xmbs") + device("xin.xmnd1")]
        + interleave("xin.xmn", "xz.xmn") + interleave("xin.xmkn", "xz.xmkn"))


# Every connection is a riser from a terminal to its net's track: (net, x, y, riser metal,
# metal at the terminal). PMOS and the MIM plates drop on met2, everything below rises on met4.
risers = []


def segments(l, gates):
    """The x range of each gate contact row, relative to the strip."""
    pitch, first, spans = l + SD, 0, []
    for n in range(1, len(gates) + 1):
        if n == len(gates) or gates[n] != gates[first]:
            spans.append((SD + first * pitch, n * pitch))
            first = n
    return spans


def clear(at, taken, gap):
    return all(abs(at - other) >= gap for other in taken)


def stack(kind, strips, x, edge, above):
    """Strips stacked away from the channel, each shifted until its risers keep clear of the others'.

    edge is the diffusion edge of the first strip on the channel side, and a gate riser may
    sit anywhere along its contact row. Returns the right end and the far edge of the stack.
    """
    gap = 0.42 if kind == "p" else 0.62   # riser beside a landing, on met2 or on met4
    taken, right = [], x
    for w, l, gates, nets in strips:
        columns = [SD / 2 + n * (l + SD) for n in range(len(nets))]
        for shift in (n * 0.05 for n in range(1000)):
            placed = [shift + column for column in columns]
            if not all(clear(at, taken, gap) for at in placed):
                continue
            places = [next((at for at in (shift + low + 0.15 + n * 0.05 for n in range(int((high - low - 0.3) / 0.05) + 1))
                            if clear(at, taken + placed, gap)), None) for low, high in segments(l, gates)]
            if None not in places:
                break
        taken += placed + places
        y = edge if above else edge - w
        bars, boxes, diff = fet(kind, x + shift, y, w, l, gates, gate="down" if above else "up")
        metal = 2 if kind == "p" else 4
        for net, box in zip(nets, boxes):
            risers.append((net, box.center().x, y + 0.2 if above else y + w - 0.2, metal, 1))
        for (net, bar, _), place in zip(bars, places):
            risers.append((net, x + place, bar.center().y, metal, 1))
        right = max(right, diff.right)
        edge = diff.top + 0.55 + STACK_GAP if above else diff.bottom - 0.55 - STACK_GAP
    return right, (edge - 0.55 - STACK_GAP if above else edge + 0.55 + STACK_GAP)


def row(kind, stacks, left, edge, above, net):
    """Stacks side by side between two tie rows, joined at the left end, which rises to net.

    Returns the right end and the outer edges of the row on the channel side and away from it.
    """
    x, far = left + 1.0, edge
    for strips in stacks:
        x, outer = stack(kind, strips, x, edge, above)
        far = max(far, outer) if above else min(far, outer)
        x += STRIP_GAP
    right = x - STRIP_GAP
    sign = 1 if above else -1
    near_y = edge - sign * (0.55 + TAP_GAP + 0.205)
    far_y = far + sign * (TAP_GAP + 0.205)
    tie = "n" if kind == "p" else "p"
    tap_row(tie, left, right, near_y)
    tap_row(tie, left, right, far_y)
    rect("met1", left, min(near_y, far_y), left + 0.41, max(near_y, far_y))
    risers.append((net, left + 0.3, near_y, 2 if kind == "p" else 4, 1))
    outer = 0.205 + (0.33 if kind == "p" else 0.0)
    if kind == "p":
        rect("nwell", left - 0.33, min(near_y, far_y) - outer, right + 0.33, max(near_y, far_y) + outer)
    return right, near_y - sign * outer, far_y + sign * outer


start("cfoa_node")

# NMOS below the channel, diffusions hanging from a common edge
n_right, n_near, n_far = row("n", NMOS, LEFT, 30.0, False, "vss")
thick_oxide(LEFT - 0.8, n_far - 0.6, n_right + 0.8, n_near + 0.6)
channel_bottom = n_near + 0.8

# PMOS above the channel, drawn apart on a lower edge at 0 and moved up once the channel is known
main = devices.top
devices.top = layout.create_cell("cfoa_node_pmos")
first_p = len(risers)
pair_right, pair_near, pair_far = row("p", PAIR, LEFT, 0.0, True, "xin.tail")
well_left = pair_right + 0.33 + WELL_GAP + 0.33
p_right, p_near, p_far = row("p", PMOS, well_left, 0.0, True, "vdd")
thick_oxide(LEFT - 0.6, min(pair_near, p_near) - 0.2, p_right + 0.6, max(pair_far, p_far) + 0.2)
p_cell, devices.top = devices.top, main
p_risers = risers[first_p:]
del risers[first_p:]


# resistor array: each chain in neighbouring strips, strapped alternately at the top and the
# bottom so that both ends come out at the bottom. A single unit brings its top end out through
# an empty slot beside it, so each matched pair of single units stands back to back between two.

def chain(*names):
    for first, second in zip(names, names[1:]):
        assert DEVICES[first][1][1] == DEVICES[second][1][0], (first, second)
    return list(names)


def series(prefix, count):
    return chain(*[f"{prefix}{n}" for n in range(1, count + 1)])


SHORT = [series("xin.xrsp", 4), chain("xin.xrsn4", "xin.xrsn3", "xin.xrsn2", "xin.xrsn1"),
         ["xin.xrp"], ["xz.xrp"], ["xin.xrn"], ["xz.xrn"]]
OUT_LEFT = {"xin.xrp", "xin.xrn"}
LONG = [series("xin.xrpc", 10), series("xin.xrnc", 10), series("xz.xrbn", 10), series("xz.xrbp", 20)]

# The short units come first, under the channel beside the NMOS row; the long ones clear the PMOS row.
short_slots = sum(len(units) + len(units) % 2 for units in SHORT)
array_left = max(n_right + 3.0, p_right + 3.0 - short_slots * RES_PITCH)
array_bottom = n_far
body_y = array_bottom + 2.08
slot = 0
array_nets = set()
for units in SHORT + LONG:
    heads = []
    if units[0] in OUT_LEFT:
        slot += 1
    for name in units:
        x = array_left + slot * RES_PITCH
        length = DEVICES[name][3]
        heads.append((x, resistor(x, body_y, RES_W, length)))
        slot += 1
    for n in range(len(units) - 1):
        side = 1 if n % 2 == 0 else 0
        left, right = heads[n][1][side], heads[n + 1][1][side]
        rect("met1", left.left, left.center().y - 0.3, right.right, left.center().y + 0.3)
    ends = [(DEVICES[units[0]][1][0], heads[0][0], heads[0][1][0].center().y)]
    x, (bottom, top) = heads[-1]
    if len(units) % 2 == 0:
        ends.append((DEVICES[units[-1]][1][1], x, bottom.center().y))
    else:
        spare = x - RES_PITCH if units[0] in OUT_LEFT else x + RES_PITCH
        rect("met1", min(top.left, spare - 0.13), top.center().y - 0.3, max(top.right, spare + 0.13), top.center().y + 0.3)
        ends.append((DEVICES[units[-1]][1][1], spare, top.center().y))
        slot += 0 if units[0] in OUT_LEFT else 1
    if units in SHORT:
        assert top.top + 1.0 < channel_bottom, "short units reach the channel"
    for net, x, y in ends:
        risers.append((net, x, y, 4, 1))
        array_nets.add(net)
array_right = array_left + (slot - 1) * RES_PITCH
array_top = body_y + max(DEVICES[units[0]][3] for units in LONG) + 2.08
implants(array_left - RES_W / 2, array_bottom, array_right + RES_W / 2, array_top)


# Miller MIMs side by side over the array, above the lowest tracks. Each bottom plate drops to
# its track on met2; the top plates join along their upper edge and drop to x on met4 clear of
# the array's risers.
mim_nets = {DEVICES[name][1][1] for name in ("xin.xcmp", "xin.xcmn")}
low_nets = array_nets | mim_nets | {"x"}
mim_y = channel_bottom + len(low_nets) * TRACK_PITCH + 0.6
mim_side = DEVICES["xin.xcmp"][2]
array_risers = [x for _, x, *_ in risers if x > array_left - 1.0]
plate_left = mim_left = max(array_left - 1.0, p_right + 2.0)
x_drop = next(plate_left - 0.8 + n * 0.05 for n in range(1000) if clear(plate_left - 0.8 + n * 0.05, array_risers, 0.62))
bus_right = None
for name in ("xin.xcmp", "xin.xcmn"):
    top_net, bottom_net = DEVICES[name][1]
    capm, bus = mim(plate_left + MIM_MARGIN, mim_y + MIM_MARGIN, mim_side, 3)
    plate = rect("met3", plate_left, mim_y, capm.right + MIM_MARGIN, capm.top + MIM_MARGIN)
    drop = plate.left + 0.5
    via(2, drop, mim_y + 0.4)
    risers.append((bottom_net, drop, mim_y + 0.4, 2, 2))
    rect("met4", x_drop - 0.15 if bus_right is None else bus_right, bus.bottom, bus.right, bus.top)
    if bus_right is None:
        risers.append((top_net, x_drop, bus.center().y, 4, 4))
    bus_right = bus.right
    plate_left = plate.right + 1.0


# channel: one met3 track a net over the span of its risers; the nets that reach the array or
# the MIMs take the lowest rows, under the MIMs, and the others share rows where their spans allow
spans = {}
for net, x, *_ in risers + p_risers:
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))
rows_end, track_row = [], {}
for net in (sorted(low_nets, key=lambda net: spans[net][0])
            + sorted(set(spans) - low_nets, key=lambda net: spans[net][0])):
    low, high = spans[net]
    free = next((n for n, end in enumerate(rows_end) if end + 0.4 <= low - 0.4), len(rows_end))
    if free == len(rows_end):
        rows_end.append(0.0)
    rows_end[free] = high + 0.4
    track_row[net] = free
assert all(spans[net][1] + 0.4 < mim_left - 0.3 for net in set(spans) - low_nets), "a track runs under a MIM"
track_y = {net: channel_bottom + TRACK_W / 2 + row * TRACK_PITCH for net, row in track_row.items()}
PORTS = ["vdd", "vss", "y", "x", "fbx", "z", "ibx", "ibm"]
for net, (low, high) in spans.items():
    y = track_y[net]
    rect("met3", low - 0.4, y - TRACK_W / 2, high + 0.4, y + TRACK_W / 2)
    if net in PORTS:
        label("met3", net, low - 0.2, y)
channel_top = channel_bottom + len(rows_end) * TRACK_PITCH - (TRACK_PITCH - TRACK_W)

# the PMOS rows go in above the channel
p_bottom = channel_top + 0.8 - min(pair_near, p_near)
main.insert(db.CellInstArray(p_cell.cell_index(), db.Trans(0, devices.nm(p_bottom))))
main.flatten(True)
risers += [(net, x, y + p_bottom, metal, start) for net, x, y, metal, start in p_risers]

for net, x, y, metal, start in risers:
    y_track = track_y[net]
    if metal == 2:
        if start == 1:
            via(1, x, y)
        rect("met2", x - 0.13, min(y, y_track), x + 0.13, max(y, y_track))
        via(2, x, y_track)
    else:
        if start == 1:
            for level in (1, 2, 3):
                via(level, x, y)
            rect("met3", x - 0.165, y - 0.375, x + 0.165, y + 0.375)
        rect("met4", x - 0.15, min(y, y_track), x + 0.15, max(y, y_track))
        via(3, x, y_track)

box = main.bbox()
main.transform(db.Trans(-box.left, -box.bottom))
write(OUT)
