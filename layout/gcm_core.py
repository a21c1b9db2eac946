#!/usr/bin/env python3
"""Layout of gcm_core, the passive core: writes build/gds/gcm_core.gds."""

import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/gds/gcm_core.gds"

# The twins keep the size of X2's Miller caps, so we read it from the same parameter.
WC_X2 = float(re.search(r"^\.param\s+wc_x2\s*=\s*([\d.]+)", (ROOT / "cells/gcm_miller.spice").read_text(), re.M)[1])

LAYERS = {
    "tap": (65, 44), "poly": (66, 20), "poly_rs": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "psdm": (94, 20), "npc": (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# resistor units
UNIT_W, UNIT_L = 0.35, 69.25
RX1_W, RX1_L = 5.73, 0.51
PITCH = 0.83
HEAD = 2.0
POLY_END = 2.08
TAP_GAP = 0.8

# MIMs
C1_SIDE = 100.0
MARGIN = 1.0
TWIN_GAP = 4.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gcm_core")


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def rect(layer, x1, y1, x2, y2):
    box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box.to_dtype(layout.dbu)


def label(layer, text, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, nm(x), nm(y)))


def cuts(layer, box, size, space, inset):
    """Square cuts centred in box, at least inset from its edges."""
    size, pitch = nm(size), nm(size + space)
    room_x, room_y = nm(box.width() - 2 * inset), nm(box.height() - 2 * inset)
    nx, ny = max((room_x - size) // pitch + 1, 1), max((room_y - size) // pitch + 1, 1)
    x0 = nm(box.center().x) - ((nx - 1) * pitch + size) // 2
    y0 = nm(box.center().y) - ((ny - 1) * pitch + size) // 2
    x0, y0 = x0 - x0 % 5, y0 - y0 % 5
    shapes = top.shapes(layout.layer(*LAYERS[layer]))
    for i in range(nx):
        for j in range(ny):
            shapes.insert(db.Box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))


def via1(x, y):
    """Two via1 cuts stacked in y, with met1 and met2 landings."""
    for layer in ("met1", "met2"):
        rect(layer, x - 0.13, y - 0.33, x + 0.13, y + 0.33)
    for dy in (-0.16, 0.16):
        rect("via1", x - 0.075, y + dy - 0.075, x + 0.075, y + dy + 0.075)


# res_high_po strip

def resistor(x, y, w, l):
    """A vertical strip with its body from y to y + l; returns its bottom and top met1 heads."""
    rect("poly", x - w / 2, y - POLY_END, x + w / 2, y + l + POLY_END)
    rect("poly_rs", x - w / 2, y, x + w / 2, y + l)

    # slotted contacts 0.71 apart, as the kit's generator places them
    slots = max(int((w - 0.16 + 0.52) / 0.71 + 1e-6), 1)
    first = x - (slots - 1) * 0.71 / 2
    heads = []
    for start in (y - HEAD, y + l):
        for n in range(slots):
            rect("licon", first + n * 0.71 - 0.095, start, first + n * 0.71 + 0.095, start + HEAD)
        rect("li", x - w / 2, start - 0.08, x + w / 2, start + HEAD + 0.08)
        inset = 0.015 if w < 0.5 else 0.06  # six mcons on a narrow head
        cuts("mcon", db.DBox(x - w / 2, start, x + w / 2, start + HEAD), 0.17, 0.19, inset)
        heads.append(rect("met1", x - w / 2, start - 0.045, x + w / 2, start + HEAD + 0.045))
    return heads


def implants(x1, y1, x2, y2):
    """psdm, npc and the RPM marker around strips whose poly spans the box."""
    rect("psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)
    rect("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def ptap(x, y1, y2):
    """Substrate tie column 0.41 wide, up to met1."""
    tap = rect("tap", x - 0.205, y1, x + 0.205, y2)
    rect("psdm", x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
    rect("li", x - 0.205, y1, x + 0.205, y2)
    cuts("licon", tap, 0.17, 0.33, 0.12)
    cuts("mcon", tap, 0.17, 0.33, 0.12)
    rect("met1", x - 0.205, y1, x + 0.205, y2)


def mim(x, y, side, straps):
    """capm with its met4 top plate; the met3 bottom plate is drawn apart. Returns capm and the top bus."""
    capm = rect("capm", x, y, x + side, y + side)

    # Met4 is a comb of via3 columns, not a full cover. Magic's sky130A rules extract met4 over
    # capm as met4 to met3 overlap, which capm shields in silicon: a full cover put 0.9 pF on c.
    pitch = (side - 1.0) / (straps - 1)
    for n in range(straps):
        column = rect("met4", x + 0.3 + n * pitch, y + 0.3, x + 0.7 + n * pitch, y + side - 0.3)
        cuts("via3", column, 0.2, 0.2, 0.1)
    return capm, rect("met4", x + 0.3, y + side - 1.1, x + side - 0.3, y + side - 0.3)


# C1, and the twins stacked beside it

c1, c1_bus = mim(MARGIN, MARGIN, C1_SIDE, 6)
twin_x = c1.right + TWIN_GAP
f2, f2_bus = mim(twin_x, c1.top - WC_X2, WC_X2, 3)
pt, pt_bus = mim(twin_x, f2.bottom - 2 * MARGIN - 2.0 - WC_X2, WC_X2, 3)

rect("met3", c1.left - MARGIN, c1.bottom - MARGIN, c1.right + MARGIN, c1.top + MARGIN)
vss_plate = rect("met3", c1.right, f2.bottom - MARGIN, f2.right + MARGIN, f2.top + MARGIN)
vdd_plate = rect("met3", pt.left - MARGIN, pt.bottom - MARGIN, pt.right + MARGIN, pt.top + MARGIN)

# c joins the three top plates on met4
rect("met4", c1_bus.right, c1_bus.bottom, f2_bus.left, c1_bus.top)
rect("met4", f2.left + 0.3, pt_bus.bottom, f2.left + 0.7, f2.bottom + 0.3)

label("met4", "c", c1_bus.center().x, c1_bus.center().y)
label("met3", "vss", c1.left - MARGIN / 2, c1.center().y)
label("met3", "vdd", pt.left - MARGIN / 2, pt.center().y)


# Rx1 below the twins, its plate head on the block's lower edge

rx1_x = pt.center().x
plate_head, x1_head = resistor(rx1_x, MARGIN + POLY_END + 0.2, RX1_W, RX1_L)
implants(rx1_x - RX1_W / 2, MARGIN + 0.2, rx1_x + RX1_W / 2, MARGIN + 0.2 + 2 * POLY_END + RX1_L)
label("met1", "plate", plate_head.center().x, plate_head.center().y)
label("met1", "x1", x1_head.center().x, x1_head.center().y)


# R1 and R2 array
#
# 28 half units in ABBA groups (A in R1, B in R2) between two shorted dummies. We chose ABBA
# over BAAB because it puts R2's halves side by side, so seven of its thirteen series straps
# span one pitch and the other six span three. R1 unit n is the halves 4n and 4n + 3,
# strapped at the bottom, with its ends on the w2 and q rails.

left_tap = vdd_plate.right + 1.0
x0 = left_tap + 0.205 + TAP_GAP + UNIT_W / 2
body = 4.0
xs = [x0 + i * PITCH for i in range(30)]
heads = [resistor(x, body, UNIT_W, UNIT_L) for x in xs]
implants(xs[0] - UNIT_W / 2, body - POLY_END, xs[-1] + UNIT_W / 2, body + UNIT_L + POLY_END)

right_tap = xs[-1] + UNIT_W / 2 + TAP_GAP + 0.205
ptap(left_tap, MARGIN, c1.top)
ptap(right_tap, MARGIN, body + UNIT_L + POLY_END)
rect("met1", left_tap, MARGIN, right_tap, MARGIN + 0.5)

# dummies, both heads on vss
for head in heads[0]:
    rect("met1", left_tap, head.bottom, head.right, head.bottom + 0.5)
for head in heads[-1]:
    rect("met1", head.left, head.bottom, right_tap, head.bottom + 0.5)

# vss plate over to the left tap column
rect("met3", vss_plate.right - 0.5, c1.top - 4.0, left_tap + 0.3, c1.top)
rect("met2", left_tap - 0.205, c1.top - 3.6, left_tap + 0.205, c1.top - 0.4)
cuts("via2", db.DBox(left_tap - 0.205, c1.top - 3.6, left_tap + 0.205, c1.top - 0.4), 0.2, 0.2, 0.105)
cuts("via1", db.DBox(left_tap - 0.205, c1.top - 3.6, left_tap + 0.205, c1.top - 0.4), 0.15, 0.17, 0.13)

units = heads[1:-1]
strap_y = [head.center().y for head in units[0]]

# R2 in series: bottom met1 bridges inside each BB pair, top met2 straps across AA
for n in range(7):
    left, right = units[4 * n + 1][0], units[4 * n + 2][0]
    rect("met1", left.left, strap_y[0] - 0.3, right.right, strap_y[0] + 0.3)
for n in range(6):
    left, right = units[4 * n + 2][1], units[4 * n + 5][1]
    rect("met2", left.center().x - 0.13, strap_y[1] - 0.175, right.center().x + 0.13, strap_y[1] + 0.175)
    via1(left.center().x, strap_y[1])
    via1(right.center().x, strap_y[1])

# R1 halves joined at the bottom on met2, over R2's bridges
for n in range(7):
    left, right = units[4 * n][0], units[4 * n + 3][0]
    rect("met2", left.center().x - 0.13, strap_y[0] - 0.175, right.center().x + 0.13, strap_y[0] + 0.175)
    via1(left.center().x, strap_y[0])
    via1(right.center().x, strap_y[0])

# w2 and q rails on met2, with x2 passing under them on met1
head_top = units[0][1].top
w2_y, q_y = head_top + 0.8, head_top + 1.7
rect("met2", xs[1] - 0.35, w2_y - 0.35, xs[28] + 0.35, w2_y + 0.35)
rect("met2", xs[1] - 0.35, q_y - 0.35, xs[28] + 0.35, q_y + 0.35)
label("met2", "w2", xs[1], w2_y)
label("met2", "q", xs[28], q_y)


def riser(i, y):
    head = units[i][1]
    return rect("met1", head.left, head.top - 0.1, head.right, y)


for n in range(7):
    riser(4 * n, w2_y + 0.33)
    via1(units[4 * n][1].center().x, w2_y)
    riser(4 * n + 3, q_y + 0.33)
    via1(units[4 * n + 3][1].center().x, q_y)
riser(26, q_y + 0.33)
via1(units[26][1].center().x, q_y)
x2_pin = riser(1, q_y + 1.2)
label("met1", "x2", x2_pin.center().x, x2_pin.top - 0.2)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
