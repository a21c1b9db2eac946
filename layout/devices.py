"""Device shapes shared by the layout scripts: helpers, g5v0d10v5 FETs, res_high_po, MIM and ties."""

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "poly_rs": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = None


def start(name):
    """Create the cell that the helpers below draw into."""
    global top
    top = layout.create_cell(name)
    return top


def write(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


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


def via(level, x, y):
    """One cut from metal level to level + 1, with both landings."""
    if level == 1:
        rect("met1", x - 0.13, y - 0.175, x + 0.13, y + 0.175)
        rect("met2", x - 0.13, y - 0.175, x + 0.13, y + 0.175)
        rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    elif level == 2:
        rect("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        rect("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    else:
        rect("met3", x - 0.165, y - 0.19, x + 0.165, y + 0.19)
        rect("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# res_high_po strip

HEAD = 2.0
POLY_END = 2.08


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


# substrate and well ties

def ptap(x, y1, y2):
    """Substrate tie column 0.41 wide, up to met1."""
    tap = rect("tap", x - 0.205, y1, x + 0.205, y2)
    rect("psdm", x - 0.33, y1 - 0.125, x + 0.33, y2 + 0.125)
    rect("li", x - 0.205, y1, x + 0.205, y2)
    cuts("licon", tap, 0.17, 0.33, 0.12)
    cuts("mcon", tap, 0.17, 0.33, 0.12)
    return rect("met1", x - 0.205, y1, x + 0.205, y2)


def tap_row(kind, x1, x2, y):
    """Horizontal tie 0.41 high centred on y, up to met1: kind "p" for the substrate, "n" inside a well."""
    tap = rect("tap", x1, y - 0.205, x2, y + 0.205)
    rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    rect("li", x1, y - 0.205, x2, y + 0.205)
    cuts("licon", tap, 0.17, 0.19, 0.12)
    cuts("mcon", tap, 0.17, 0.19, 0.12)
    return rect("met1", x1, y - 0.205, x2, y + 0.205)


# g5v0d10v5 transistors

SD = 0.29          # source and drain length beside each gate, as in the schematics' ad and as
GATE_GAP = 0.3     # diffusion edge to the gate contact row


def fet(kind, x, y, w, l, gates, gate="up"):
    """A g5v0d10v5 FET of kind "n" or "p" with its diffusion's lower left at (x, y), finger width w.

    gates names the gate net of each finger. Neighbouring fingers on one net share a contact
    row of poly above (gate="up") or below the diffusion. Returns the gate rows as (net, met1
    bar, centre of its first finger), the met1 strips of the columns from left to right, and
    the diffusion.
    """
    pitch = l + SD
    fingers = len(gates)
    length = fingers * pitch + SD
    diff = rect("diff", x, y, x + length, y + w)
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

    # source and drain columns
    columns = []
    for n in range(fingers + 1):
        cx = x + n * pitch + SD / 2
        column = db.DBox(cx - 0.085, y + 0.06, cx + 0.085, y + w - 0.06)
        cuts("licon", column, 0.17, 0.19, 0)
        cuts("mcon", column, 0.17, 0.19, 0)
        rect("li", cx - 0.085, y - 0.03, cx + 0.085, y + w + 0.03)
        columns.append(rect("met1", cx - 0.115, y, cx + 0.115, y + w))

    # gates, and a contact row for each run of fingers on one net
    if gate == "up":
        row_y1, row_y2 = y + w + GATE_GAP - 0.08, y + w + GATE_GAP + 0.17 + 0.08
        poly_y1, poly_y2 = y - 0.13, row_y2
    else:
        row_y1, row_y2 = y - GATE_GAP - 0.17 - 0.08, y - GATE_GAP + 0.08
        poly_y1, poly_y2 = row_y1, y + w + 0.13
    for n in range(fingers):
        gx = x + SD + n * pitch
        rect("poly", gx, poly_y1, gx + l, poly_y2)
    rect("npc", x + SD - 0.1, row_y1 - 0.02, x + length - SD + 0.1, row_y2 + 0.02)
    rows = []
    first = 0
    for n in range(1, fingers + 1):
        if n < fingers and gates[n] == gates[first]:
            continue
        bar_x1, bar_x2 = x + SD + first * pitch, x + n * pitch
        rect("poly", bar_x1, row_y1, bar_x2, row_y2)
        row = db.DBox(bar_x1, row_y1 + 0.08, bar_x2, row_y2 - 0.08)
        cuts("licon", row, 0.17, 0.19, 0.05)
        cuts("mcon", row, 0.17, 0.19, 0.05)
        rect("li", bar_x1, row_y1, bar_x2, row_y2)
        bar = rect("met1", bar_x1, row_y1 + 0.02, bar_x2, row_y2 - 0.02)
        rows.append((gates[first], bar, bar_x1 + l / 2))
        first = n
    return rows, columns, diff


def thick_oxide(x1, y1, x2, y2):
    """The hvi marker that makes Magic read the devices under it as mvnfet and mvpfet."""
    rect("hvi", x1, y1, x2, y2)


# MIM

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
