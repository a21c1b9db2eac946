#!/usr/bin/env python3
"""Layout of gcm_bias, the bias block: writes build/gds/gcm_bias.gds."""

import re
from pathlib import Path

import klayout.db as db

import devices
from devices import POLY_END, SD, fet, implants, label, rect, resistor, start, tap_row, thick_oxide, via1, write

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/gds/gcm_bias.gds"

# device sizes from the cell
SIZE = {}
for line in (ROOT / "cells/gcm_bias.spice").read_text().splitlines():
    if line.startswith("x"):
        params = dict(re.findall(r"\b([wl])=([\d.]+)", line))
        SIZE[line.split()[0]] = (float(params["w"]), float(params["l"]))

# sink row, left to right: the reference units xmin* share a centroid with the outputs
SINKS = [
    ("xmin0", "nd"), ("xmx1", "sx1"), ("xmin1", "nd"), ("xmin2", "nd"), ("xmx2", "sx2"),
    ("xmin3", "nd"), ("xmin4", "nd"), ("xmm2", "sm2"), ("xmin5", "nd"), ("xmin6", "nd"),
    ("xmw2", "sw2"), ("xmin7", "nd"), ("xmin8", "nd"), ("xmm1", "sm1"), ("xmin9", "nd"),
]

# cascode row: name, fingers, column nets
CASCODES = [
    ("xcx1", 1, ["sx1", "ibx1"]),
    ("xcx2", 1, ["sx2", "ibx2"]),
    ("xmcin", 10, ["nd", "ng"] * 5 + ["nd"]),
    ("xcm2", 1, ["sm2", "ibm2"]),
    ("xcw2", 1, ["sw2", "ibw2"]),
    ("xcm1", 1, ["sm1", "ibm1"]),
]

# injector and clamp: name, fingers, column nets, gate
CLAMP_N = [
    ("xmlim", 3, ["vss", "dis", "vss", "dis"], "ng"),
    ("xmpbs", 1, ["vss", "pb"], "ng"),
    ("xmcs", 1, ["vss", "k2"], "ng"),
    ("xmdet", 1, ["vss", "k"], "c"),
    ("xmpass", 1, ["c", "inj"], "k"),
]
CLAMP_P = [
    ("xmdis", 1, ["c", "dis"], "k2"),
    ("xmsense", 1, ["vdd", "k2"], "c"),
    ("xmpu", 1, ["vdd", "k"], "pb"),
    ("xmpi", 1, ["vdd", "inj"], "pb"),
    ("xmpb", 1, ["vdd", "pb"], "pb"),
]

# channel tracks: nets whose spans do not overlap share a level
TRACK = {"nd": 0, "sx1": 1, "sx2": 1, "sm2": 1, "sw2": 2, "sm1": 3}
LOCAL = {"pb": 0, "inj": 1, "dis": 2, "k2": 3, "k": 4, "c": 5}
PITCH = 0.8

GAP = 0.4          # between separate diffusions
WELL_GAP = 1.3     # n-well edge to the nearest n diffusion or p tap

cell = start("gcm_bias")
verticals = []
points = {}


def riser(x, y1, y2, net, to_met1=True):
    """A met2 line from y1 to y2 with via1 at y1 and at y2; refuses to run beside another net."""
    low, high = min(y1, y2) - 0.33, max(y1, y2) + 0.33
    for other in verticals:
        if other[3] != net and abs(other[0] - x) < 0.4 and other[1] < high and low < other[2]:
            raise SystemExit(f"{net} at x = {x:.3f} runs into {other[3]} at x = {other[0]:.3f}")
    verticals.append((x, low, high, net))
    rect("met2", x - 0.13, y1, x + 0.13, y2)
    via1(x, y1)
    if to_met1:
        via1(x, y2)


def join(net, x):
    points.setdefault(net, []).append(x)


def tracks(levels, y0):
    for net, level in levels.items():
        xs = points[net]
        rect("met1", min(xs) - 0.2, y0 + level * PITCH - 0.17, max(xs) + 0.2, y0 + level * PITCH + 0.17)


def bridge(implant, x1, x2, y, w):
    """Implant across the gap between two neighbouring devices, for the 0.38 um implant spacing."""
    rect(implant, x1, y - 0.125, x2, y + w + 0.125)


def width(name, fingers):
    return SIZE[name][0] / fingers, SIZE[name][1]


def length(name, fingers):
    return fingers * (SIZE[name][1] + SD) + SD


# Sink row, gates up, on a substrate tie

TAP_Y = 0.5
SINK_Y = TAP_Y + 0.205 + 0.5
X0 = 1.0
sink_w, sink_l = width("xmin0", 1)
sink_pitch = sink_l + 2 * SD + GAP
sink_end = X0 + len(SINKS) * sink_pitch - GAP

tap_row("p", X0 - 0.3, sink_end + 0.3, TAP_Y)
bridge("nsdm", X0, sink_end, SINK_Y, sink_w)
label("met1", "vss", X0, TAP_Y)

NG_Y = SINK_Y + sink_w + 0.59
TRACK_Y = NG_Y + 0.85
rect("met1", X0 + SD, NG_Y - 0.35, sink_end - SD, NG_Y + 0.35)

for n, (name, drain) in enumerate(SINKS):
    assert SIZE[name] == (sink_w, sink_l), f"{name} is not a sink unit"
    _, (source, drain_column), _ = fet("n", X0 + n * sink_pitch, SINK_Y, sink_w, sink_l, ["ng"])
    rect("met1", source.left, TAP_Y, source.right, SINK_Y)
    x = drain_column.center().x
    riser(x, SINK_Y + sink_w / 2, TRACK_Y + TRACK[drain] * PITCH, drain)
    join(drain, x)


# Upper tier: a substrate tie row, the cascode row, and the injector and clamp devices

rcas_w, rcas_l = SIZE["xrcas"]
tier_w = max(width(name, fingers)[0] for name, fingers, *_ in CASCODES + CLAMP_N + CLAMP_P)
TIER_TAP_Y = TRACK_Y + max(TRACK.values()) * PITCH + 0.33 + 0.14 + 0.205 + 0.05
DEV_Y = TIER_TAP_Y + 0.205 + 0.5
CAS_X = X0 + rcas_l + 2 * POLY_END + 2.4
LOCAL_Y = DEV_Y + tier_w + 0.53 + 0.5
top_y = LOCAL_Y + max(LOCAL.values()) * PITCH + 0.65


def port(x, y, net):
    riser(x, y, top_y - 0.35, net, to_met1=False)
    label("met2", net, x, top_y - 0.35)


# cascodes and xmcin, gates joined by the ibias rail
x = CAS_X
last_w = None
for name, fingers, nets in CASCODES:
    w, l = width(name, fingers)
    if last_w:
        bridge("nsdm", x - GAP, x, DEV_Y, min(w, last_w))
    last_w = w
    _, columns, _ = fet("n", x, DEV_Y, w, l, ["ibias"] * fingers)
    for net, column in zip(nets, columns):
        cx = column.center().x
        if net == "ng":
            riser(cx, DEV_Y + w / 2, NG_Y, net)
        elif net in TRACK:
            riser(cx, DEV_Y + w / 2, TRACK_Y + TRACK[net] * PITCH, net)
            join(net, cx)
        else:
            port(cx, DEV_Y + w / 2, net)
    x += length(name, fingers) + GAP
cas_end = x - GAP
rail_y = DEV_Y + tier_w + 0.24
ibias_rail = rect("met1", CAS_X - 2.6, rail_y, cas_end - SD, rail_y + 0.66)
port(CAS_X - 1.2, ibias_rail.center().y, "ibias")

# xrcas lies on its side left of the cascodes, from the ibias rail to ng
strip = start("gcm_bias_rcas")
heads = resistor(0, 0, rcas_w, rcas_l)
implants(-0.6, -POLY_END, 0.6, rcas_l + POLY_END)  # a wider marker than one strip needs, for rpm.1a
devices.top = cell
turn = db.DCplxTrans(1, 90, False, X0 + rcas_l + POLY_END + 0.2, ibias_rail.center().y)
cell.insert(db.DCellInstArray(strip.cell_index(), turn))
ibias_head, ng_head = (turn * head for head in heads)
rect("met1", ibias_head.left, ibias_rail.bottom, CAS_X, ibias_rail.top)
riser(ng_head.center().x, ng_head.center().y, NG_Y, "ng")

# injector and clamp devices, NMOS on the tie row and PMOS in an n-well on a vdd tie

def clamp_row(kind, row, x, last_w):
    """The devices of row side by side from x; returns the right end of the last diffusion.

    last_w is the width of a device of the same implant just left of x, or None.
    """
    implant, rail, rail_y = ("nsdm", "vss", TIER_TAP_Y) if kind == "n" else ("psdm", "vdd", DEV_Y - 0.3)
    gap = GAP
    for name, fingers, nets, gate in row:
        w, l = width(name, fingers)
        if last_w:
            bridge(implant, x - gap, x, DEV_Y, min(w, last_w))
        last_w = w
        [(_, bar, gx)], columns, _ = fet(kind, x, DEV_Y, w, l, [gate] * fingers)
        for net, column in zip(nets, columns):
            if net == rail:
                rect("met1", column.left, rail_y, column.right, DEV_Y)
                continue
            cx, cy = column.center().x, DEV_Y + w / 2
            if w < 0.7:
                # A narrow column has no room for the via between the tie and the gate bar, so the
                # contact moves out beside the diffusion.
                rect("met1", column.left, DEV_Y, cx + 0.73, DEV_Y + w)
                cx, cy = cx + 0.6, DEV_Y + 0.25
            riser(cx, cy, LOCAL_Y + LOCAL[net] * PITCH, net)
            join(net, cx)
        if gate == "ng":
            riser(gx, bar.center().y, NG_Y, gate)
        else:
            riser(gx, bar.center().y, LOCAL_Y + LOCAL[gate] * PITCH, gate)
            join(gate, gx)
        gap = GAP if w >= 0.7 else 1.0
        x += length(name, fingers) + gap
    return x - gap


n_end = clamp_row("n", CLAMP_N, cas_end + GAP, last_w)
tap_row("p", CAS_X - 0.3, n_end + 0.3, TIER_TAP_Y)

well_x = n_end + WELL_GAP
p_end = clamp_row("p", CLAMP_P, well_x + 0.33, None)
tie_end = p_end + 1.2
vdd_y = DEV_Y - 0.27 - 0.205
tap_row("n", well_x + 0.33, tie_end, vdd_y)
label("met1", "vdd", well_x + 0.6, vdd_y)
rect("nwell", well_x, vdd_y - 0.205 - 0.33, tie_end + 0.33, DEV_Y + tier_w + 0.33)

# vdd leaves at the top edge from the far end of the well, away from c
port(tie_end - 0.4, vdd_y, "vdd")

# c leaves at the top edge, beside its own devices
c_x = max(points["c"]) - 0.5
port(c_x, LOCAL_Y + LOCAL["c"] * PITCH, "c")
join("c", c_x)


# Channel and local tracks

tracks(TRACK, TRACK_Y)
tracks(LOCAL, LOCAL_Y)

# the tier's tie row down to the sink row's
strap_x = n_end - 1.5
riser(strap_x, TAP_Y, TIER_TAP_Y, "vss")

# thick oxide over both tiers of devices, clear of xrcas
thick_oxide(X0 - 1.0, 0, sink_end + 1.0, SINK_Y + sink_w + 0.9)
thick_oxide(CAS_X - 1.0, TIER_TAP_Y - 0.6, tie_end + 1.0, DEV_Y + tier_w + 0.9)

cell.flatten(True)
write(OUT)
