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
    for name, value in re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M):
        decks.setdefault(".param", {})[name] = value
    for name, header, body in re.findall(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        ports = [token for token in header.split() if "=" not in token]
        params = dict(re.findall(r"(\w+)=(\S+)", header))
        cards = [line.split() for line in body.splitlines() if line[:1].lower() == "x"]
        decks[name] = (ports, params, cards)
    return decks


def evaluate(value, params):
    return float(eval(value.strip("{}"), {}, dict(params)))


def flatten(decks, cell, params=None, mapping=None, path=""):
    """Every kit device under cell as name -> (model, nets, w, l), inner nets named stage.net."""
    if params is None:
        params = {}
        for key, value in decks.get(".param", {}).items():
            params[key] = evaluate(value, params)
    mapping, found = mapping or {}, {}
    for card in decks[cell][2]:
        model_at = next(i for i, token in enumerate(card) if token in decks or token.startswith("sky130_fd_pr__"))
        nets = [mapping.get(net, f"{path}{net}") for net in card[1:model_at]]
        given = re.findall(r"(\w+)=(\S+)", " ".join(card[model_at + 1:]))
        if card[model_at] in decks:
            ports, defaults, _ = decks[card[model_at]]
            inner = {}
            for key, value in defaults.items():
                inner[key] = evaluate(value, inner)
            for key, value in given:
                inner[key] = evaluate(value, params)
            found.update(flatten(decks, card[model_at], inner, dict(zip(ports, nets)), f"{path}{card[0]}."))
        else:
            sizes = dict(given)
            found[f"{path}{card[0]}"] = (card[model_at], nets, evaluate(sizes["w"], params),
                                         evaluate(sizes["l"], params))
    return found


# geometry

FINGER = 24.0       # tallest finger; ties on both sides keep every diffusion within 15 um of one
STACK_GAP = 0.8     # gate row to the next strip of a stack
STRIP_GAP = 0.7
WELL_GAP = 2.0      # between n-wells on different nets
TAP_GAP = 0.4       # diffusion or gate row to a tie row
TIE_REACH = 14.0    # latch-up rules want every diffusion within 15 um of a tie
LEFT = 1.0
TRACK_W, TRACK_PITCH = 0.4, 0.7
RES_PITCH, RES_W = 0.83, 0.35
MIM_MARGIN = 1.0


# strips: (finger width, length, gate net of each finger, net of each column)

def device(table, name, units=1, finger=FINGER):
    """A device of table as units equal strips, fingers at most finger wide, sources outermost where they allow."""
    _, (drain, gate, source, _), w, l = table[name]
    fingers = math.ceil(w / (units * finger) - 1e-9)
    nets = [source if n % 2 == 0 else drain for n in range(fingers + 1)]
    return [(w / (units * fingers), l, [gate] * fingers, nets)] * units


def interleave(table, first, second, units=2):
    """Two matched devices in strips of the same shape, in the order ABBA, so that they share a centroid."""
    strips = {"a": iter(device(table, first, units)), "b": iter(device(table, second, units))}
    return [[next(strips[unit])] for unit in "abba" * (units // 2)]


def input_pair(table, first, second, rows=1):
    """The input pair as ABBA units of two fingers, with a shorted dummy at each end of each strip.

    With two rows the pattern splits into AB over BA, so the rows cross.
    """
    _, (drain_a, gate_a, tail, _), w, l = table[first]
    drain_b, gate_b = table[second][1][:2]
    units = 2 * math.ceil(w / (2 * 2 * FINGER) - 1e-9)
    order = "abba" * (units // 2)
    strips = []
    for part in range(rows):
        gates, nets = [tail], [tail, tail]
        for unit in order[part * len(order) // rows:(part + 1) * len(order) // rows]:
            gates += [gate_a if unit == "a" else gate_b] * 2
            nets += [drain_a if unit == "a" else drain_b, tail]
        strips.append((w / (2 * units), l, gates + [tail], nets + [tail]))
    return strips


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


def measure(kind, strips, above):
    """The width that stack would give strips, drawn into a cell that is then dropped."""
    main, first = devices.top, len(risers)
    devices.top = layout.create_cell("measure")
    right, _ = stack(kind, strips, 0.0, 0.0, above)
    layout.delete_cell(devices.top.cell_index())
    devices.top = main
    del risers[first:]
    return right


def row(kind, stacks, left, edge, above, net, columns=False):
    """Stacks side by side between two tie rows, joined at the left end, which rises to net.

    With columns, tie columns stand between the stacks too, wherever a stack would reach more
    than TIE_REACH from the last one, for rows too tall for the two tie rows alone.
    Returns the right end and the outer edges of the row on the channel side and away from it.
    """
    x, far, ties = left + 1.0, edge, [left + 0.205]
    for strips in stacks:
        if columns and x - ties[-1] > 2.0 and x + measure(kind, strips, above) - ties[-1] > TIE_REACH:
            ties.append(x - STRIP_GAP + 0.655)
            x += 0.61
        x, outer = stack(kind, strips, x, edge, above)
        far = max(far, outer) if above else min(far, outer)
        x += STRIP_GAP
    right = x - STRIP_GAP
    if columns and right - ties[-1] > TIE_REACH:
        ties.append(right + 0.655)
        right += 0.86
    sign = 1 if above else -1
    near_y = edge - sign * (0.55 + TAP_GAP + 0.205)
    far_y = far + sign * (TAP_GAP + 0.205)
    tie = "n" if kind == "p" else "p"
    tap_row(tie, left, right, near_y)
    tap_row(tie, left, right, far_y)
    for column in ties:
        rect("met1", column - 0.205, min(near_y, far_y), column + 0.205, max(near_y, far_y))
        if columns:
            # abutting ties, their implant spaced off the tie rows' and joined to them on met1
            for step in range(int((abs(far_y - near_y) - 2.1) / 0.41) + 1):
                tap_row(tie, column - 0.205, column + 0.205, min(near_y, far_y) + 1.05 + step * 0.41)
    risers.append((net, left + 0.3, near_y, 2 if kind == "p" else 4, 1))
    outer = 0.205 + (0.33 if kind == "p" else 0.0)
    if kind == "p":
        rect("nwell", left - 0.33, min(near_y, far_y) - outer, right + 0.33, max(near_y, far_y) + outer)
    return right, near_y - sign * outer, far_y + sign * outer


def apart(name, draw):
    """Runs draw into a cell of its own, and takes the risers it adds out of the list.

    Returns the cell, those risers and what draw returned, so that the rows can be moved
    once the channel below them is known.
    """
    main, first = devices.top, len(risers)
    devices.top = layout.create_cell(name)
    result = draw()
    cell, devices.top = devices.top, main
    moved = risers[first:]
    del risers[first:]
    return cell, moved, result


def place(cell, moved, dy, dx=0.0):
    """Puts a cell drawn apart dy higher and dx to the right, with its risers."""
    devices.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(devices.nm(dx), devices.nm(dy))))
    devices.top.flatten(True)
    risers.extend((net, x + dx, y + dy, metal, start) for net, x, y, metal, start in moved)


def spans_of(taps):
    spans = {}
    for net, x, *_ in taps:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def channel(spans, low_nets, bottom, ports, first=(), last=(), spaced=()):
    """One met3 track a net over its span, in rows from bottom up.

    The nets in first take the lowest rows, then those in low_nets, and the others share
    rows where their spans allow; the nets in last take rows of their own at the top, the first
    of them topmost. For a net of first or last in spaced, the row between it and the others
    stays free over its span. Returns each net's track y and the channel's top.
    """
    def assign(nets, rows, anywhere):
        """Each net in turn into the lowest row with room for its span, to the right of the spans
        taken there or, if anywhere, in any gap; rows hold the spans taken."""
        placed = {}
        for net in nets:
            low, high = spans[net]
            free = next((n for n, taken in enumerate(rows)
                         if all(end + 1.2 <= low or (anywhere and high + 1.2 <= start) for start, end in taken)),
                        len(rows))
            for row in (free, free + 1) if net in spaced else (free,):
                if row == len(rows):
                    rows.append([])
                rows[row].append((low, high))
            placed[net] = free
        return placed

    def by_start(nets):
        return sorted(nets, key=lambda net: (spans[net][0], net))

    rows, top = [], []
    track_row = assign(first, rows, True)
    track_row.update(assign(by_start(set(low_nets) - set(first)), rows, False))
    track_row.update(assign(by_start(set(spans) - set(low_nets) - set(first) - set(last)), rows, False))
    for net, row in assign(last, top, True).items():
        track_row[net] = len(rows) + len(top) - 1 - row
    rows += top
    track_y = {net: bottom + TRACK_W / 2 + row * TRACK_PITCH for net, row in track_row.items()}
    for net, (low, high) in spans.items():
        y = track_y[net]
        rect("met3", low - 0.4, y - TRACK_W / 2, high + 0.4, y + TRACK_W / 2)
        if net in ports:
            label("met3", net, low - 0.2, y)
    return track_y, bottom + len(rows) * TRACK_PITCH - (TRACK_PITCH - TRACK_W)


def connect(track_y):
    """Every riser from its terminal to its net's track."""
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


def draw():
    table = flatten(read_deck(CELLS / "cfoa_node.spice", {}), "cfoa_node")

    # Each row is a list of stacks, each stack a list of strips from the channel outwards.
    pair = [input_pair(table, "xin.xmi1", "xin.xmi2")]
    pmos = ([device(table, "xin.xmt") + device(table, "xin.xmpb2"),
             device(table, "xin.xmpb1") + device(table, "xin.xmpnc") + device(table, "xin.xmps"),
             device(table, "xin.xmp3") + device(table, "xin.xmp4") + device(table, "xin.xmcp"),
             device(table, "xin.xmpd1") + device(table, "xz.xmbi"),
             device(table, "xin.xmpd2") + device(table, "xz.xmbm") + device(table, "xz.xmbp"),
             device(table, "xin.xmp5") + device(table, "xin.xmp6")]
            + interleave(table, "xin.xmp", "xz.xmp") + interleave(table, "xin.xmkp", "xz.xmkp"))
    nmos = ([device(table, "xin.xmn1"), device(table, "xin.xmn2"),
             device(table, "xin.xmnpc") + device(table, "xin.xmnb") + device(table, "xin.xmns"),
             device(table, "xin.xmn3") + device(table, "xin.xmn4"),
             device(table, "xz.xmbn") + device(table, "xin.xmcn") + device(table, "xin.xmnd2"),
             device(table, "xz.xmbs") + device(table, "xin.xmnd1")]
            + interleave(table, "xin.xmn", "xz.xmn") + interleave(table, "xin.xmkn", "xz.xmkn"))

    start("cfoa_node")

    # NMOS below the channel, diffusions hanging from a common edge
    n_right, n_near, n_far = row("n", nmos, LEFT, 30.0, False, "vss")
    thick_oxide(LEFT - 0.8, n_far - 0.6, n_right + 0.8, n_near + 0.6)
    channel_bottom = n_near + 0.8

    # PMOS above the channel, drawn apart on a lower edge at 0 and moved up once the channel is known
    def pmos_rows():
        pair_right, pair_near, pair_far = row("p", pair, LEFT, 0.0, True, "xin.tail")
        well_left = pair_right + 0.33 + WELL_GAP + 0.33
        p_right, p_near, p_far = row("p", pmos, well_left, 0.0, True, "vdd")
        thick_oxide(LEFT - 0.6, min(pair_near, p_near) - 0.2, p_right + 0.6, max(pair_far, p_far) + 0.2)
        return p_right, min(pair_near, p_near)

    p_cell, p_risers, (p_right, p_near) = apart("cfoa_node_pmos", pmos_rows)

    # resistor array: each chain in neighbouring strips, strapped alternately at the top and the
    # bottom so that both ends come out at the bottom. A single unit brings its top end out through
    # an empty slot beside it, so each matched pair of single units stands back to back between two.

    def chain(*names):
        for first, second in zip(names, names[1:]):
            assert table[first][1][1] == table[second][1][0], (first, second)
        return list(names)

    def series(prefix, count):
        return chain(*[f"{prefix}{n}" for n in range(1, count + 1)])

    short = [series("xrsp", 4), chain("xrsn4", "xrsn3", "xrsn2", "xrsn1"),
             ["xrp"], ["xrzp"], ["xrn"], ["xrzn"]]
    out_left = {"xrp", "xrn"}
    long = [series("xin.xrpc", 10), series("xin.xrnc", 10), series("xz.xrbn", 10), series("xz.xrbp", 20)]

    # The short units come first, under the channel beside the NMOS row; the long ones clear the PMOS row.
    short_slots = sum(len(units) + len(units) % 2 for units in short)
    array_left = max(n_right + 3.0, p_right + 3.0 - short_slots * RES_PITCH)
    array_bottom = n_far
    body_y = array_bottom + 2.08
    slot = 0
    array_nets = set()
    for units in short + long:
        heads = []
        if units[0] in out_left:
            slot += 1
        for name in units:
            x = array_left + slot * RES_PITCH
            length = table[name][3]
            heads.append((x, resistor(x, body_y, RES_W, length)))
            slot += 1
        for n in range(len(units) - 1):
            side = 1 if n % 2 == 0 else 0
            left, right = heads[n][1][side], heads[n + 1][1][side]
            rect("met1", left.left, left.center().y - 0.3, right.right, left.center().y + 0.3)
        ends = [(table[units[0]][1][0], heads[0][0], heads[0][1][0].center().y)]
        x, (bottom, top) = heads[-1]
        if len(units) % 2 == 0:
            ends.append((table[units[-1]][1][1], x, bottom.center().y))
        else:
            spare = x - RES_PITCH if units[0] in out_left else x + RES_PITCH
            rect("met1", min(top.left, spare - 0.13), top.center().y - 0.3, max(top.right, spare + 0.13), top.center().y + 0.3)
            ends.append((table[units[-1]][1][1], spare, top.center().y))
            slot += 0 if units[0] in out_left else 1
        if units in short:
            assert top.top + 1.0 < channel_bottom, "short units reach the channel"
        for net, x, y in ends:
            risers.append((net, x, y, 4, 1))
            array_nets.add(net)
    array_right = array_left + (slot - 1) * RES_PITCH
    array_top = body_y + max(table[units[0]][3] for units in long) + 2.08
    implants(array_left - RES_W / 2, array_bottom, array_right + RES_W / 2, array_top)

    # Miller MIMs side by side over the array, above the lowest tracks, their upper edges level.
    # Each bottom plate drops to its track on met2; the top plates join along their upper edge and
    # drop to x on met4 clear of the array's risers.
    mim_nets = {table[name][1][1] for name in ("xin.xcmp", "xin.xcmn")}
    low_nets = array_nets | mim_nets | {"x"}
    mim_y = channel_bottom + len(low_nets) * TRACK_PITCH + 0.6
    mim_top = mim_y + max(table[name][2] for name in ("xin.xcmp", "xin.xcmn"))
    array_risers = [x for _, x, *_ in risers if x > array_left - 1.0]
    plate_left = mim_left = max(array_left - 1.0, p_right + 2.0)
    x_drop = next(plate_left - 0.8 + n * 0.05 for n in range(1000) if clear(plate_left - 0.8 + n * 0.05, array_risers, 0.62))
    bus_right = None
    for name in ("xin.xcmp", "xin.xcmn"):
        top_net, bottom_net = table[name][1]
        side = table[name][2]
        capm, bus = mim(plate_left + MIM_MARGIN, mim_top - side + MIM_MARGIN, side, 3)
        plate = rect("met3", plate_left, mim_y, capm.right + MIM_MARGIN, capm.top + MIM_MARGIN)
        drop = plate.left + 0.5
        via(2, drop, mim_y + 0.4)
        risers.append((bottom_net, drop, mim_y + 0.4, 2, 2))
        rect("met4", x_drop - 0.15 if bus_right is None else bus_right, bus.bottom, bus.right, bus.top)
        if bus_right is None:
            risers.append((top_net, x_drop, bus.center().y, 4, 4))
        bus_right = bus.right
        plate_left = plate.right + 1.0

    # channel: the nets that reach the array or the MIMs take the lowest rows, under the MIMs
    spans = spans_of(risers + p_risers)
    assert all(spans[net][1] + 0.4 < mim_left - 0.3 for net in set(spans) - low_nets), "a track runs under a MIM"
    track_y, channel_top = channel(spans, low_nets, channel_bottom, ["vdd", "vss", "y", "x", "fbx", "z", "ibx", "ibm"])

    # the PMOS rows go in above the channel
    place(p_cell, p_risers, channel_top + 0.8 - p_near)
    connect(track_y)

    box = devices.top.bbox()
    devices.top.transform(db.Trans(-box.left, -box.bottom))
    write(OUT)


if __name__ == "__main__":
    draw()
