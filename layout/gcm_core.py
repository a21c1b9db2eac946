#!/usr/bin/env python3
"""Layout of gcm_core, the passive core: writes build/gds/gcm_core.gds."""

import re
from pathlib import Path

import klayout.db as db

from devices import POLY_END, cuts, implants, label, mim, ptap, rect, resistor, start, via1, write

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build/gds/gcm_core.gds"

# The twins keep the sizes of X2's Miller caps, so we read them from the same parameters.
MILLER = (ROOT / "cells/gcm_miller.spice").read_text()
WCP_X2, WCN_X2 = (float(re.search(rf"^\.param\s+{name}\s*=\s*([\d.]+)", MILLER, re.M)[1]) for name in ("wcp_x2", "wcn_x2"))

# resistor units
UNIT_W, UNIT_L = 0.35, 69.25
RX1_W, RX1_L = 5.73, 0.51
PITCH = 0.83
TAP_GAP = 0.8

# MIMs
C1_SIDE = 100.0
MARGIN = 1.0
TWIN_GAP = 4.0

start("gcm_core")


# C1, and the twins stacked beside it

c1, c1_bus = mim(MARGIN, MARGIN, C1_SIDE, 6)
twin_x = c1.right + TWIN_GAP
f2, f2_bus = mim(twin_x, c1.top - WCN_X2, WCN_X2, 3)
pt, pt_bus = mim(twin_x, f2.bottom - 2 * MARGIN - 2.0 - WCP_X2, WCP_X2, 3)

rect("met3", c1.left - MARGIN, c1.bottom - MARGIN, c1.right + MARGIN, c1.top + MARGIN)
vss_plate = rect("met3", c1.right, f2.bottom - MARGIN, f2.right + MARGIN, f2.top + MARGIN)
vdd_plate = rect("met3", pt.left - MARGIN, pt.bottom - MARGIN, pt.right + MARGIN, pt.top + MARGIN)

# c joins the three top plates on met4
rect("met4", c1_bus.right, c1_bus.bottom, f2_bus.left, c1_bus.top)
rect("met4", f2.left + 0.3, pt_bus.bottom, f2.left + 0.7, f2.bottom + 0.3)

label("met4", "c", c1_bus.center().x, c1_bus.center().y)
label("met3", "vdd", pt.left - MARGIN / 2, pt.center().y)


# Rx1 below the twins, its plate head on the block's lower edge

rx1_x = pt.center().x
plate_head, x1_head = resistor(rx1_x, MARGIN + POLY_END + 0.2, RX1_W, RX1_L)
implants(rx1_x - RX1_W / 2, MARGIN + 0.2, rx1_x + RX1_W / 2, MARGIN + 0.2 + 2 * POLY_END + RX1_L)
label("met1", "plate", plate_head.center().x, plate_head.center().y)

# x1 rises on met1 to its pin below the vdd twin, where the top comes in on met3
X1_PIN_Y = 20.0
rect("met1", rx1_x - 0.5, x1_head.top - 0.2, rx1_x + 0.5, X1_PIN_Y + 0.2)
label("met1", "x1", rx1_x, X1_PIN_Y)


# R1 and R2 array
#
# 28 half units in ABBA groups (A in R1, B in R2) between two shorted dummies. We chose ABBA
# over BAAB because it puts R2's halves side by side, so seven of its thirteen series straps
# span one pitch and the other six span three. R1 unit n is the halves 4n and 4n + 3,
# strapped at the bottom, with its ends on the w2 and q rails.

left_tap = max(vdd_plate.right, vss_plate.right) + 1.0
x0 = left_tap + 0.205 + TAP_GAP + UNIT_W / 2
body = 4.0
xs = [x0 + i * PITCH for i in range(30)]
heads = [resistor(x, body, UNIT_W, UNIT_L) for x in xs]
implants(xs[0] - UNIT_W / 2, body - POLY_END, xs[-1] + UNIT_W / 2, body + UNIT_L + POLY_END)

right_tap = xs[-1] + UNIT_W / 2 + TAP_GAP + 0.205
ptap(left_tap, MARGIN, c1.top)
label("met1", "vss", left_tap, c1.top - 8.0)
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

# The top drops onto the rails at these columns, which keep clear of its other drops over the array.
label("met2", "w2", xs[10], w2_y)
label("met2", "q", xs[18], q_y)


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

write(OUT)
