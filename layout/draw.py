import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "lvtn": (125, 44), "met1_label": (68, 5),
    "met2_label": (69, 5), "via3": (70, 44), "met4": (71, 20), "met3_label": (70, 5),
}

PITCH = 0.45    # gate pitch, a 0.30 um contacted source or drain between 0.15 um gates

layout = db.Layout()
layout.dbu = 0.001
L = {name: layout.layer(*number) for name, number in LAYERS.items()}


# DRAWING HELPERS
def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def hwire(cell, layer, x1, x2, y, width=0.26):
    rect(cell, layer, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=0.2):
    rect(cell, layer, x - width / 2, y1, x + width / 2, y2)


def mcon(cell, x, y):
    rect(cell, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def pad(cell, x, y):
    mcon(cell, x, y)
    rect(cell, "met1", x - 0.175, y - 0.13, x + 0.175, y + 0.13)


def via(cell, x, y):
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    rect(cell, "met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def via3(cell, x, y, met3=0.19, met4=0.19):
    # met3 and met4 are the half widths of the pads
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - met3, y - met3, x + met3, y + met3)
    rect(cell, "met4", x - met4, y - met4, x + met4, y + met4)


def label(cell, layer, text, x, y):
    cell.shapes(L[layer + "_label"]).insert(db.DText(text, snap(x), snap(y)))


def place(parent, child, x=0.0, y=0.0, mirror=False, flip=False):
    # mirror turns the child over about the y axis, flip about the x axis
    turn = [[db.DTrans.R0, db.DTrans.M90], [db.DTrans.M0, db.DTrans.R180]][flip][mirror]
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(turn, db.DVector(x, y))))


# TRANSISTOR
def mos(cell, x, y, w, nf, down=False, contacts=(), reach=None, bar=True):
    # Gate bar above the diff, or below it when down. contacts are the columns that get a poly contact on the
    # bar, and reach carries a column's li on to a given y. Returns the x of each column, a source first.
    cols = [snap(x + 0.15 + PITCH * i) for i in range(nf + 1)]
    rect(cell, "diff", x, y, x + 0.3 + PITCH * nf, y + w)
    edge, sign = (y, -1) if down else (y + w, 1)

    def band(a, b):
        return edge + sign * a, edge + sign * b

    for i in range(nf):
        left = x + 0.3 + PITCH * i
        rect(cell, "poly", left, edge + sign * (0.47 if bar else 0.13), left + 0.15, edge - sign * (w + 0.13))
    if bar:
        xs = [x + 0.3, x + PITCH * nf] + [cols[c] + s * 0.165 for c in contacts for s in (-1, 1)]
        low_b, high_b = band(0.13, 0.47)
        rect(cell, "poly", min(xs), low_b, max(xs), high_b)
    if contacts:
        at = [cols[c] for c in contacts]
        low_c, high_c = band(0.25, 0.42)
        for cx in at:
            rect(cell, "licon", cx - 0.085, low_c, cx + 0.085, high_c)
        rect(cell, "npc", min(at) - 0.185, band(0.15, 0.52)[0], max(at) + 0.185, band(0.15, 0.52)[1])
        rect(cell, "li", min(at) - 0.175, low_c, max(at) + 0.175, high_c)

    diffusion_contacts(cell, cols, y, w, reach)
    return cols


def diffusion_contacts(cell, cols, y, w, reach=None):
    # A column of licons in each source and drain, and its li, carried on to a given y for the columns in reach
    count = max(1, int((w - 0.12 + 0.17 + 1e-6) / 0.34))
    first = snap(y + (w - (0.34 * count - 0.17)) / 2)
    low, high = first - 0.085, first + 0.34 * count - 0.17 + 0.085
    for i, cx in enumerate(cols):
        for j in range(count):
            rect(cell, "licon", cx - 0.085, first + 0.34 * j, cx + 0.085, first + 0.34 * j + 0.17)
        target = (reach or {}).get(i)
        rect(cell, "li", cx - 0.085, low if target is None else min(low, target),
             cx + 0.085, high if target is None else max(high, target))


def gate_contact(cell, x_gate, cx, edge, sign, npc=True):
    # Poly contact at cx on a bar that leaves the finger at x_gate, beside the diff rather than over a column.
    # Without npc the caller draws one band across several. Returns the contact's centre.
    def band(a, b):
        return edge + sign * a, edge + sign * b

    rect(cell, "poly", min(cx - 0.165, x_gate), band(0.13, 0.47)[0], max(cx + 0.165, x_gate + 0.15), band(0.13, 0.47)[1])
    rect(cell, "licon", cx - 0.085, band(0.25, 0.42)[0], cx + 0.085, band(0.25, 0.42)[1])
    if npc:
        rect(cell, "npc", cx - 0.185, band(0.15, 0.52)[0], cx + 0.185, band(0.15, 0.52)[1])
    rect(cell, "li", cx - 0.175, band(0.25, 0.42)[0], cx + 0.175, band(0.25, 0.42)[1])
    return cx, snap(edge + sign * 0.335)


def gate_y(y, w, down=False):
    return snap(y - 0.335) if down else snap(y + w + 0.335)


# TAP ROWS
def tap(cell, x1, x2, y):
    rect(cell, "tap", x1, y, x2, y + 0.41)
    rect(cell, "li", x1, y + 0.04, x2, y + 0.37)
    x = x1 + 0.12
    while x + 0.17 <= x2 - 0.12 + 1e-6:
        rect(cell, "licon", x, y + 0.12, x + 0.17, y + 0.29)
        mcon(cell, x + 0.085, y + 0.205)
        x += 0.36


def row(cell, x1, x2, wn, wp, gap, vss_tap=True):
    # Returns the y of the nmos diff, of the pmos diff, of the n-well tap and of the top of the vdd rail.
    # Without vss_tap the row takes its substrate tie from the row whose vss rail it shares.
    y_n = 0.77
    y_p = snap(y_n + wn + gap)
    y_t = snap(y_p + wp + 0.29)
    if vss_tap:
        tap(cell, x1, x2, 0.07)
    tap(cell, x1, x2, y_t)
    rect(cell, "met1", x1, 0.0, x2, 0.55)
    rect(cell, "met1", x1, y_t - 0.07, x2, y_t + 0.48)
    middle = snap((y_p + wp + y_t) / 2)
    rect(cell, "psdm", x1 - 0.13, -0.055, x2 + 0.13, 0.625)
    rect(cell, "nsdm", x1 - 0.13, 0.625, x2 + 0.13, y_p - 0.3)
    rect(cell, "psdm", x1 - 0.13, y_p - 0.3, x2 + 0.13, middle)
    rect(cell, "nsdm", x1 - 0.13, middle, x2 + 0.13, y_t + 0.535)
    rect(cell, "nwell", x1 - 0.2, y_p - 0.3, x2 + 0.2, y_t + 0.59)
    return y_n, y_p, y_t, y_t + 0.48


# STANDARD CELLS
# Points where a kit cell's pin is reached on its li, chosen clear of the cell's own met1. The CLK pin of the
# clock gate is on met1 already, and its point is the kit's own contact.
KIT = "sky130_fd_sc_hd__"
PINS = {
    "dlxtn_1": {"GATE_N": (0.2, 1.3), "D": (1.6, 1.1), "Q": (5.305, 2.0)},
    "nand2_1": {"A": (1.11, 1.2), "B": (0.26, 1.19), "Y": (0.7, 1.9)},
    "nand4_1": {"A": (2.095, 1.33), "B": (1.23, 1.16), "C": (0.7, 1.16), "D": (0.255, 1.16), "Y": (1.63, 2.0)},
    "dfxbp_1": {"CLK": (0.265, 1.3), "D": (1.51, 0.95), "Q": (7.055, 2.0), "Q_N": (8.48, 2.0)},
    "dfxtp_1": {"CLK": (0.265, 1.3), "D": (1.51, 0.95), "Q": (7.05, 2.0)},
    "dlclkp_1": {"CLK": (0.23, 1.19), "GATE": (2.085, 0.75), "GCLK": (6.22, 2.0)},
    "nor2_1": {"A": (1.12, 1.2), "B": (0.26, 1.2), "Y": (0.69, 1.58)},
    "and2_1": {"A": (0.235, 1.5), "B": (1.165, 1.2), "X": (2.09, 1.2)},
}

kit = db.Layout()


def kit_cell(name):
    if not layout.has_cell(KIT + name):
        if not kit.cells():
            kit.read(os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"))
        layout.create_cell(KIT + name).copy_tree(kit.cell(KIT + name))
    return layout.cell(KIT + name)


def cell_row(top, x, y, flip, entries):
    # Places the row from x with its VGND rail on y and returns, for each cell, a function from a point of the
    # cell to the top cell.
    found = {}
    for entry in entries:
        name, kind, mirror = entry or (None, "tapvpwrvgnd_1", False)
        child = kit_cell(kind)
        width = snap(child.dbbox_per_layer(layout.layer(81, 4)).width())
        place(top, child, x + width * mirror, y, mirror=mirror, flip=flip)
        if name:
            found[name] = (kind, lambda px, py, x=x, mirror=mirror, width=width: (snap(x + (width - px if mirror else px)),
                                                                                  snap(y - py if flip else y + py)))
        x += width
    return found, x


def pin_pad(cell, x, y):
    mcon(cell, x, y)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, "met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def trunk(cell, y, pins, ends=()):
    # A met1 track at y with a met2 stub down or up to each pin, and a via for each line that arrives at ends
    xs = []
    for x, y_pin in pins:
        pin_pad(cell, x, y_pin)
        vwire(cell, "met2", x, y_pin, y)
        via(cell, x, y)
        xs.append(x)
    for x in ends:
        via(cell, x, y)
        xs.append(x)
    hwire(cell, "met1", min(xs) - 0.16, max(xs) + 0.16, y)
