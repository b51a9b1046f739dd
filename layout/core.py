import os
import sys

from draw import (PINS, PITCH, cell_row, gate_contact, gate_y, hwire, label, layout, mcon, mos, pad, pin_pad, place,
                  rect, row, snap, tap, trunk, via, via2, vwire)

# CLOCK GENERATOR SIZES
# Totals (n, p) in um and finger counts (n, p). A common change of the widths is one edit of CLOCK_SCALE.
CLOCK_SCALE = 1.0
CLOCK = {
    "shared": (6.3, 12.6, 6, 6),
    "pre": (6.3, 16.8, 6, 8),
    "pass": (6.3, 12.6, 6, 6),
    "drive": (10.5, 21.0, 10, 10),
    "equal": (0.42, 0.84, 1, 1),
}

W = 5.0         # half width of a stage column
CK_X = 3.6      # clock lines, away from the other phase and from the latch outputs
GATE_X = 1.35   # cross-coupled gate line of a latch half, 0.4 um clear of the output line
HOLD_Y = 1.85   # strap of the holding gate, which one jumper shares
INPUT_W = 2.0   # finger of the latch input pair
RISE = INPUT_W - 1.5   # rows above the input pair sit this much higher than for 1.5 um fingers
SLAVE_TO_MASTER, MASTER_TO_SLAVE, MASTER_Y = 1.9, 2.5, 8.2 + RISE
CK_BUS, D_GATE = 4.425 + RISE, 2.605 + RISE
OUT_X = 2.4     # restorer output lines, which join the clock lines above the restorer


def finger(name):
    total_n, total_p, count_n, count_p = CLOCK[name]
    return snap(total_n * CLOCK_SCALE / count_n), count_n, snap(total_p * CLOCK_SCALE / count_p), count_p


# INVERTER
def inverter(name, y_n, y_p, y_t, wn, nfn, wp, nfp):
    cell = layout.create_cell(name)
    ncols = mos(cell, 0, y_n, wn, nfn, reach={i: 0.3 for i in range(0, nfn + 1, 2)})
    pcols = mos(cell, 0, y_p, wp, nfp, down=True, contacts=[0], reach={i: y_t + 0.2 for i in range(0, nfp + 1, 2)})
    rect(cell, "poly", -0.015, y_n + wn + 0.13, PITCH * max(nfn, nfp), y_p - 0.13)
    y_g = gate_y(y_p, wp, down=True)
    pad(cell, pcols[0], y_g)
    y_dn, y_dp = snap(y_n + wn / 2), snap(y_p + wp / 2)
    for cols, y_d in ((ncols, y_dn), (pcols, y_dp)):
        drains = cols[1::2]
        for cx in drains:
            mcon(cell, cx, y_d)
        hwire(cell, "met1", drains[0] - 0.145, drains[-1] + 0.145, y_d)
    common = [cx for cx in ncols[1::2] if cx in pcols]
    for cx in common:
        vwire(cell, "met1", cx, y_dn - 0.15, y_dp + 0.15, 0.23)
    return cell, dict(gate=y_g, out=common[-1], n_drain=y_dn)


# LATCH
def latch_half(name, fingers):
    # The q side of the latch is the mirror image of this half. fingers is the finger count of the input pair,
    # the clock switch and the clock-powered pmos alike, and must be even so that the outputs stay on the outer
    # columns of the switch.
    cell = layout.create_cell(name)
    x0 = 1.55
    outputs, inner = list(range(0, fingers + 1, 2)), list(range(1, fingers + 1, 2))
    tap(cell, 0, W, 0.07)
    rect(cell, "met1", 0, 0.0, W, 0.55)
    tap(cell, 0, W, 6.15 + RISE)
    rect(cell, "met1", 0, 6.11 + RISE, W, 6.63 + RISE)
    rect(cell, "psdm", -0.13, -0.055, W + 0.13, 0.625)
    rect(cell, "nsdm", -0.13, 0.625, W + 0.13, 4.6 + RISE)
    rect(cell, "psdm", -0.13, 4.6 + RISE, W + 0.13, 5.825 + RISE)
    rect(cell, "nsdm", -0.13, 5.825 + RISE, W + 0.13, 6.685 + RISE)
    rect(cell, "nwell", -0.2, 4.6 + RISE, W + 0.2, 6.74 + RISE)

    # DEVICES
    pair = mos(cell, x0, 0.77, INPUT_W, fingers, contacts=[2], reach={i: 0.3 for i in outputs})                # input
    hold = mos(cell, x0 + 0.57 + PITCH * fingers, 0.77, 0.42, 1, contacts=[0], reach={0: 0.3})                 # holding
    switch = mos(cell, x0, 3.09 + RISE, 1.0, fingers, contacts=list(range(fingers + 1)),
                 reach={i: 2.1 + RISE for i in inner})                                                         # clock switch
    load = mos(cell, x0, 4.90 + RISE, 0.6, fingers, contacts=[1], reach={i: 4.42 + RISE for i in outputs})    # clock-powered pmos

    # Low-Vt input pair, its implant 0.415 um or more from the holding gate
    rect(cell, "lvtn", x0 - 0.18, 0.46, x0 + 0.3 + PITCH * fingers + 0.15, 0.77 + INPUT_W + 0.43)

    # INPUT DRAINS
    # With more than two fingers the drains between the sources are strapped on met1.
    if len(inner) > 1:
        for cx in inner:
            mcon(cell, pair[cx], 2.35)
        hwire(cell, "met1", pair[inner[0]] - 0.145, pair[inner[-1]] + 0.145, 2.35)

    # OUTPUT
    mcon(cell, hold[1], 0.98)
    hwire(cell, "met1", 0.59, hold[1] + 0.145, 0.98)
    via(cell, 0.75, 0.98)
    for cx in switch[0::2]:
        mcon(cell, cx, 3.59 + RISE)
    hwire(cell, "met1", 0.59, switch[-1] + 0.145, 3.59 + RISE)
    via(cell, 0.75, 3.59 + RISE)
    for cx in load[1::2]:
        mcon(cell, cx, 5.2 + RISE)
    hwire(cell, "met1", 0.59, load[-2] + 0.145, 5.2 + RISE)
    via(cell, 0.75, 5.2 + RISE)
    vwire(cell, "met2", 0.75, 0.82, 5.36 + RISE)

    # CROSS-COUPLED GATES
    # The holding gate leaves upwards on li, so its strap stays clear of the output strap at 0.98.
    rect(cell, "li", hold[0] - 0.085, 1.44, hold[0] + 0.085, HOLD_Y + 0.085)
    mcon(cell, hold[0], HOLD_Y)
    hwire(cell, "met1", GATE_X - 0.16, hold[0] + 0.175, HOLD_Y)
    via(cell, GATE_X, HOLD_Y)
    mcon(cell, load[1], 5.835 + RISE)
    hwire(cell, "met1", GATE_X - 0.16, load[1] + 0.175, 5.835 + RISE)
    via(cell, GATE_X, 5.835 + RISE)
    vwire(cell, "met2", GATE_X, HOLD_Y - 0.16, 5.995 + RISE)

    # INPUT GATE AND CLOCK
    mcon(cell, x0 + 1.05, D_GATE)
    hwire(cell, "met1", x0, x0 + 1.225, D_GATE)
    rect(cell, "li", 1.0, CK_BUS - 0.085, x0 + 0.1, CK_BUS + 0.085)
    mcon(cell, 1.1, CK_BUS)
    return cell


def latch(name, half):
    cell = layout.create_cell(name)
    place(cell, half)
    place(cell, half, mirror=True)
    hwire(cell, "met1", -CK_X - 0.16, CK_X + 0.16, CK_BUS)

    # Each output meets the other half's gates on its own jumper; the two differ only in height.
    for x_out, x_gate, y in ((0.75, -GATE_X, HOLD_Y), (-0.75, GATE_X, 3.05 + RISE)):
        via(cell, x_out, y)
        via(cell, x_gate, y)
        hwire(cell, "met1", x_out, x_gate, y)
    return cell




def stage(name, cell_latch):
    cell = layout.create_cell(name)
    place(cell, cell_latch)
    place(cell, cell_latch, 0, MASTER_Y)

    # SLAVE TO MASTER
    for side in (1, -1):
        vwire(cell, "met2", side * 0.75, 5.3 + RISE, 7.08 + RISE)
        via(cell, side * 0.75, 6.92 + RISE)
        hwire(cell, "met1", side * 0.59, side * (SLAVE_TO_MASTER + 0.16), 6.92 + RISE)
        via(cell, side * SLAVE_TO_MASTER, 6.92 + RISE)
        vwire(cell, "met2", side * SLAVE_TO_MASTER, 6.76 + RISE, MASTER_Y + D_GATE + 0.16)
        via(cell, side * SLAVE_TO_MASTER, MASTER_Y + D_GATE)

    # MASTER TO SLAVE, CROSSED
    for side, y in ((1, 7.87 + RISE), (-1, 7.42 + RISE)):
        vwire(cell, "met2", side * 0.75, y - 0.16, MASTER_Y + 0.9)
        via(cell, side * 0.75, y)
        hwire(cell, "met1", side * 0.59, -side * (MASTER_TO_SLAVE + 0.16), y)
        via(cell, -side * MASTER_TO_SLAVE, y)
        vwire(cell, "met2", -side * MASTER_TO_SLAVE, D_GATE - 0.16, y + 0.16)
        via(cell, -side * MASTER_TO_SLAVE, D_GATE)

    # CLOCKS
    via(cell, CK_X, MASTER_Y + CK_BUS)
    via(cell, -CK_X, CK_BUS)
    return cell


# RESTORER
def restorer(drive=2):
    # The chain turns back in the lower row, so both outputs leave at the centre line. drive is the nmos width of
    # the last inverter in um, as in the schematic, drawn in drive fingers of 1 um.
    suffix = "" if drive == 2 else f"_drive{drive}"
    cell = layout.create_cell("coqdiv8_restore" + suffix)

    # INPUT PAIR AND FIRST INVERTER
    upper = layout.create_cell("coqdiv8_restore_upper")
    y_n, y_p, y_t, _ = row(upper, 0, W, 1.0, 0.84, 1.2)
    pair_n = mos(upper, 2.0, y_n, 1.0, 1, contacts=[0], reach={0: 0.3})
    pair_p = mos(upper, 2.0, y_p, 0.42, 1, down=True, contacts=[0], reach={0: y_t + 0.2})
    rect(upper, "lvtn", 1.7, y_n - 0.31, 2.9, y_p - 0.42)   # low-Vt input pair, clear of the first inverter and the load
    rect(upper, "npc", pair_n[0] - 0.185, y_n + 1.0 + 0.15, pair_n[0] + 0.185, y_p - 0.15)
    y_in, y_cross, y_drain = gate_y(y_n, 1.0), gate_y(y_p, 0.42, down=True), snap(y_n + 0.5)
    pad(upper, pair_n[0], y_in)
    hwire(upper, "met1", 0.59, pair_n[0], y_in)
    pad(upper, pair_p[0], y_cross)
    hwire(upper, "met1", 1.39, pair_p[0], y_cross)
    mcon(upper, pair_n[1], y_drain)
    mcon(upper, pair_p[1], y_p + 0.21)
    hwire(upper, "met1", 0.99, pair_n[1] + 0.145, y_drain)
    vwire(upper, "met1", pair_n[1], y_drain - 0.15, y_p + 0.36, 0.23)
    first, info = inverter("coqdiv8_restore_inv1" + suffix, y_n, y_p, y_t, 0.42, 1, 0.84, 1)
    place(upper, first, 3.05)
    hwire(upper, "met1", pair_n[1], 3.2, y_cross)
    via(upper, 3.05 + info["out"], 1.45)
    upper.name = "coqdiv8_restore_upper" + suffix

    # SECOND AND THIRD INVERTERS
    lower = layout.create_cell("coqdiv8_restore_lower" + suffix)
    y_n2, y_p2, y_t2, top2 = row(lower, 0, W, 1.0, 2.0, 0.8)
    third, info3 = inverter("coqdiv8_restore_inv3" + suffix, y_n2, y_p2, y_t2, 1.0, drive, 2.0, drive)
    second, info2 = inverter("coqdiv8_restore_inv2" + suffix, y_n2, y_p2, y_t2, 0.42 * drive, 1, 0.84 * drive, 1)
    place(lower, third, 2.5, mirror=True)
    place(lower, second, 3.55, mirror=True)
    hwire(lower, "met1", 2.35, 3.55 - info2["out"], info2["gate"])
    hwire(lower, "met1", 3.4, 3.81, info2["gate"])
    via(lower, 3.65, info2["gate"])
    hwire(lower, "met1", 2.5 - info3["out"] - 0.145, OUT_X + 0.16, info3["n_drain"])
    via(lower, OUT_X, info3["n_drain"])

    # ROWS, FIRST INVERTER DOWN TO THE SECOND
    upper_y = snap(top2 + 0.61)
    for half in (upper, lower):
        place(cell, half, 0, upper_y if half is upper else 0)
        place(cell, half, 0, upper_y if half is upper else 0, mirror=True)
    vwire(cell, "met2", 3.65, info2["gate"] - 0.16, upper_y + 1.61)
    vwire(cell, "met2", -3.65, info2["gate"] - 0.16, upper_y + 1.61)

    # CROSS-COUPLED LOADS
    for side in (1, -1):
        via(cell, side * 0.75, upper_y + y_in)
        via(cell, side * 1.15, upper_y + y_drain)
        via(cell, side * 1.55, upper_y + y_cross)
    for x_drain, x_gate, y in ((1.15, -1.55, 3.2), (-1.15, 1.55, 3.65)):
        via(cell, x_drain, upper_y + y)
        via(cell, x_gate, upper_y + y)
        hwire(cell, "met1", x_drain, x_gate, upper_y + y)
        vwire(cell, "met2", x_drain, upper_y + y_drain - 0.16, upper_y + y + 0.16)
        vwire(cell, "met2", x_gate, upper_y + y_cross - 0.16, upper_y + y + 0.16)
    rails = dict(vss=[0.275, upper_y + 0.275], vdd=[y_t2 + 0.205, upper_y + y_t + 0.205])
    return cell, dict(input=upper_y + y_in, output=info3["n_drain"], rails=rails, top=upper_y + y_t + 0.48)


# CLOCK GENERATOR
def pass_gate(cell, x, y_n, y_p, y_t, wn, nfn, wp, nfp):
    # nmos gate on vdd, pmos gate on vss. Sources and drains get a met1 strap each over the diff, which needs
    # fingers of 0.83 um or more.
    ncols = mos(cell, x, y_n, wn, nfn, contacts=[0])
    pcols = mos(cell, x, y_p, wp, nfp, down=True, contacts=[2])
    y_source_n, y_drain_n = snap(y_n + 0.215), snap(y_n + wn - 0.215)
    y_drain_p, y_source_p = snap(y_p + 0.215), snap(y_p + wp - 0.215)
    for cols, y_s, y_d in ((ncols, y_source_n, y_drain_n), (pcols, y_source_p, y_drain_p)):
        for cx in cols[0::2]:
            mcon(cell, cx, y_s)
        for cx in cols[1::2]:
            mcon(cell, cx, y_d)
        hwire(cell, "met1", x - 0.46, cols[-1] + 0.145, y_s)
        hwire(cell, "met1", cols[1] - 0.145, cols[-2] + 0.145, y_d)
    for cx in ncols[1::2]:
        if cx in pcols:
            vwire(cell, "met1", cx, y_drain_n - 0.13, y_drain_p + 0.13, 0.23)
    y_gn, y_gp = gate_y(y_n, wn), gate_y(y_p, wp, down=True)
    pad(cell, ncols[0], y_gn)
    via(cell, ncols[0], y_gn)
    vwire(cell, "met2", ncols[0], y_gn, y_t + 0.205)
    via(cell, ncols[0], y_t + 0.205)
    pad(cell, pcols[2], y_gp)
    via(cell, pcols[2], y_gp)
    vwire(cell, "met2", pcols[2], 0.275, y_gp)
    via(cell, pcols[2], 0.275)
    return dict(gate=y_gp, out=[cx for cx in ncols[1::2] if cx in pcols][-1],
                sources=(y_source_n, y_source_p))


def clock_row(name, cells, gap, right):
    cell = layout.create_cell(name)
    wn = max(finger(c)[0] for c, _ in cells)
    wp = max(finger(c)[2] for c, _ in cells)
    y_n, y_p, y_t, top = row(cell, -1.8, right, wn, wp, gap)
    found = {}
    for part, x in cells:
        fn, nfn, fp, nfp = finger(part)
        if part == "pass":
            info = pass_gate(cell, x, y_n, y_p, y_t, fn, nfn, fp, nfp)
        else:
            child, info = inverter(f"{name}_{part}", y_n, y_p, y_t, fn, nfn, fp, nfp)
            place(cell, child, x)
        found[part] = dict(info, x=x)
    return cell, found, dict(y_t=y_t, top=top)


def clock_generator(feed_y):
    cell = layout.create_cell("coqdiv8_clkgen")
    after = lambda part, x: snap(x + 0.3 + PITCH * max(finger(part)[1], finger(part)[3]) + 0.3)
    pre_x = 0.0
    drive_x = after("pre", pre_x)
    equal_x = after("drive", drive_x)
    drive_b_x = after("pass", 0.0)
    equal_b_x = after("drive", drive_b_x)
    right = max(after("equal", equal_x), after("equal", equal_b_x)) + 0.3
    row_a, parts_a, geo_a = clock_row("coqdiv8_clkgen_ck", [("pre", pre_x), ("drive", drive_x), ("equal", equal_x)], 0.8, right)
    row_b, parts_b, geo_b = clock_row("coqdiv8_clkgen_shared", [("shared", 0.0)], 0.8, after("shared", 0.0) + 0.3)
    row_c, parts_c, geo_c = clock_row("coqdiv8_clkgen_ckb", [("pass", 0.0), ("drive", drive_b_x), ("equal", equal_b_x)], 1.2, right)
    y_b = snap(max(feed_y - geo_b["top"] / 2, 1.2 + geo_c["top"] + 0.6))
    y_c = snap(y_b - 0.6 - geo_c["top"])
    y_a = snap(y_b + geo_b["top"] + 0.6)
    for part, y in ((row_a, y_a), (row_b, y_b), (row_c, y_c)):
        place(cell, part, 0, y)

    # N1 TO BOTH PATHS
    n1 = -0.3
    shared, pre, passing = parts_b["shared"], parts_a["pre"], parts_c["pass"]
    hwire(cell, "met1", n1 - 0.16, 0.6, y_b + shared["n_drain"])
    hwire(cell, "met1", n1 - 0.16, 0.15, y_a + pre["gate"])
    for y in (y_b + shared["n_drain"], y_a + pre["gate"], y_c + passing["sources"][0], y_c + passing["sources"][1]):
        via(cell, n1, y)
    vwire(cell, "met2", n1, y_c + passing["sources"][0], y_a + pre["gate"])

    # STUBS AND OUTPUTS
    stubs = {}
    for y, parts, first, second in ((y_a, parts_a, "pre", "drive"), (y_c, parts_c, "pass", "drive")):
        x1, x2 = parts[first]["x"] + parts[first]["out"], parts[second]["x"] + 0.15
        hwire(cell, "met1", x1, x2, y + parts[second]["gate"])
        stubs[first] = (snap((x1 + x2) / 2), y + parts[second]["gate"])
    # The narrow equaliser has its drain strap lower than the driver's, so the joining wire spans both and leaves
    # no notch between them.
    for y, parts in ((y_a, parts_a), (y_c, parts_c)):
        drive, equal = parts["drive"], parts["equal"]
        rect(cell, "met1", drive["x"] + drive["out"], y + min(drive["n_drain"], equal["n_drain"]) - 0.13,
             equal["x"] + equal["out"] + 0.145, y + max(drive["n_drain"], equal["n_drain"]) + 0.13)

    # EQUALISERS, EACH FED FROM THE OTHER PHASE
    drive_a, equal_a, drive_c, equal_c = parts_a["drive"], parts_a["equal"], parts_c["drive"], parts_c["equal"]
    x_ck = snap(drive_a["x"] + drive_a["out"] - 0.3)
    x_ckb = snap(equal_a["x"] - 0.35)
    hwire(cell, "met1", equal_c["x"] + equal_c["out"], x_ckb + 0.16, y_c + drive_c["n_drain"])
    for x, y_from, y_to in ((x_ck, y_a + drive_a["n_drain"], y_c + equal_c["gate"]),
                            (x_ckb, y_c + drive_c["n_drain"], y_a + equal_a["gate"])):
        via(cell, x, y_from)
        via(cell, x, y_to)
        vwire(cell, "met2", x, y_to, y_from)
    hwire(cell, "met1", x_ck - 0.16, equal_c["x"] + 0.15, y_c + equal_c["gate"])
    hwire(cell, "met1", x_ckb - 0.16, equal_a["x"] + 0.15, y_a + equal_a["gate"])

    # SUPPLY STRAPS
    rails = []
    for y, geo in ((y_a, geo_a), (y_b, geo_b), (y_c, geo_c)):
        rails += [("vss", y + 0.275), ("vdd", y + geo["y_t"] + 0.205)]
    amp = (0.15, y_b + shared["gate"])
    hwire(cell, "met1", -2.2, 0.15, amp[1])
    return cell, dict(right=right, ck=x_ck, ckb=x_ckb, n1=n1, stubs=stubs, rails=rails, amp=amp)


# CLOCK GENERATOR OF STAGE 3
# Totals (n, p) in um, each in one finger. Three rows to the right of restorer 3, whose outputs cross below
# stage 3 to its clock lines.
CLOCK3 = {"shared": (0.42, 0.84), "pre": (0.42, 1.12), "pass": (0.42, 0.84), "drive": (1.0, 2.0), "equal": (0.42, 0.84)}
CLOCK3_ENDS = (-1.1, 5.1)
CLOCK3_LAST = 2.55   # pre-driver, pass gate and shared inverter, one above the other so that n1 runs straight


def small_pass(cell, x, y_n, y_p, y_t, wn, wp):
    # One finger each, joined column by column on li. The nmos gate takes vdd from a contact left of the pair and
    # the pmos gate takes vss from one on its right. Returns the columns, the left one first.
    cols = mos(cell, x, y_n, wn, 1, reach={0: y_p + 0.2, 1: y_p + 0.2})
    mos(cell, x, y_p, wp, 1, down=True)
    for cx, edge, sign, rail in ((x - 0.35, y_n + wn, 1, y_t + 0.205), (x + 1.1, y_p, -1, 0.275)):
        pad(cell, *gate_contact(cell, x + 0.3, cx, edge, sign))
        via(cell, cx, edge + sign * 0.335)
        via(cell, cx, rail)
        vwire(cell, "met2", cx, rail, edge + sign * 0.335)
    return cols


def clock3_row(name, last):
    # Equaliser, driver turned over so that its gate faces the last device, and the pre-driver or the pass gate.
    # Both outputs land on one wide strap, which leaves to the left.
    cell = layout.create_cell(name)
    y_n, y_p, y_t, _ = row(cell, *CLOCK3_ENDS, *CLOCK3["drive"], 0.8)

    def part(kind):
        return inverter(f"{name}_{kind}", y_n, y_p, y_t, CLOCK3[kind][0], 1, CLOCK3[kind][1], 1)

    equal, info = part("equal")
    place(cell, equal, 0.0)
    place(cell, part("drive")[0], 1.8, mirror=True)
    rect(cell, "met1", CLOCK3_ENDS[0], 0.85, 1.315, 1.4)
    y_g = info["gate"]
    if last == "pre":
        place(cell, part("pre")[0], CLOCK3_LAST + 0.75, mirror=True)
        hwire(cell, "met1", 1.65, CLOCK3_LAST + 0.265, y_g)
        n1 = y_g
    else:
        cols = small_pass(cell, CLOCK3_LAST, y_n, y_p, y_t, *CLOCK3["pass"])
        mcon(cell, cols[0], y_g)
        hwire(cell, "met1", 1.65, cols[0] + 0.145, y_g)
        mcon(cell, cols[1], 0.98)
        n1 = 0.98
    return cell, dict(gate=y_g, n1=n1, out=1.125, vss=0.275, vdd=y_t + 0.205, y_t=y_t)


def clock_generator3(y_b):
    # From the bottom: the shared row, the ck8 row turned over and the ck8b row from y_b, each sharing a rail with
    # the next. The two outputs leave on either side of the vss rail that the driver rows share.
    cell = layout.create_cell("coqdiv8_clkgen3")
    row_b, info_b = clock3_row("coqdiv8_clkgen3_ck8b", "pre")
    row_a, info_a = clock3_row("coqdiv8_clkgen3_ck8", "pass")
    wn, wp = CLOCK3["shared"]
    shared_row = layout.create_cell("coqdiv8_clkgen3_shared")
    y_n, y_p, y_t, _ = row(shared_row, *CLOCK3_ENDS, wn, wp, 0.8)
    shared, info_s = inverter("coqdiv8_clkgen3_shared_inv", y_n, y_p, y_t, wn, 1, wp, 1)
    place(shared_row, shared, CLOCK3_LAST)
    via(shared_row, CLOCK3_LAST + info_s["out"], info_s["n_drain"])

    # ROWS
    y_a = snap(y_b + 0.55)
    y_s = snap(y_a - info_a["y_t"] - 0.41 - y_t)
    place(cell, row_b, 0, y_b)
    place(cell, row_a, 0, y_a, flip=True)
    place(cell, shared_row, 0, y_s)

    # N1 TO BOTH PATHS
    n1 = CLOCK3_LAST + 0.6
    for y in (y_s + info_s["n_drain"], y_a - info_a["n1"], y_b + info_b["n1"]):
        via(cell, n1, y)
    vwire(cell, "met2", n1, y_s + info_s["n_drain"], y_b + info_b["n1"])

    # EQUALISERS, EACH FED FROM THE OTHER PHASE
    for x, y_from, y_to in ((-0.3, y_a - info_a["out"], y_b + info_b["gate"]), (-0.8, y_b + info_b["out"], y_a - info_a["gate"])):
        via(cell, x, y_from)
        via(cell, x, y_to)
        vwire(cell, "met2", x, y_from, y_to)
        hwire(cell, "met1", x - 0.16, 0.15, y_to)

    # SUPPLY STRAPS
    # vdd joins the two vdd rails here, and vss runs down to the selector rows outside this cell.
    vdd, vss = 4.35, 4.85
    for y in (y_s + y_t + 0.205, y_b + info_b["vdd"]):
        via(cell, vdd, y)
    vwire(cell, "met2", vdd, y_s + y_t + 0.205, y_b + info_b["vdd"], 0.35)
    for y in (y_s + 0.275, y_b + info_b["vss"]):
        via(cell, vss, y)
    return cell, dict(ck8=y_a - info_a["out"], ck8b=y_b + info_b["out"], left=CLOCK3_ENDS[0],
                      sel=(CLOCK3_LAST + 0.15, y_s + info_s["gate"]), vdd=(vdd, y_b + info_b["vdd"]), vss=(vss, y_b + info_b["vss"]))


# TAP INVERTERS
def tap_rows():
    # The tap inverter hangs on the minus side. The D2 row adds an equal dummy on the plus side, the D4 row
    # has none.
    cells = []
    for name, sides in (("coqdiv8_tap_row", (1, -1)), ("coqdiv8_tap_row_d4", (-1,))):
        cell = layout.create_cell(name)
        y_n, y_p, y_t, top = row(cell, -W, W, 0.42, 0.84, 0.8, vss_tap=False)
        if not cells:
            child, info = inverter("coqdiv8_tap_inv", y_n, y_p, y_t, 0.42, 1, 0.84, 1)
        for side in sides:
            place(cell, child, side * (CK_X - 0.15), mirror=side < 0)
        cells.append(cell)
    return cells, dict(gate=info["gate"], out=CK_X - 0.15 + info["out"], n_drain=info["n_drain"], top=top, vdd=y_t + 0.205)


# STANDARD CELLS
# Kit cells of the phase selector in two rows below the restorers, each pin reached at its point in PINS.
# The upper row is turned over, so its VGND rail faces the restorers. None is a well tap. The four nands and the
# nand4 sit together in the middle of the upper row, so a0 to a3 are short and alike. Each phase reaches its nand
# there and its latch on either side.
UPPER = [None, ("en3", "dlxtn_1", True), ("en2", "dlxtn_1", True), None, ("and3", "nand2_1", False),
         ("and2", "nand2_1", False), ("or", "nand4_1", False), ("and1", "nand2_1", True),
         ("and0", "nand2_1", True), ("en0", "dlxtn_1", False), ("en1", "dlxtn_1", False), None]
LOWER = [None, ("g0", "dfxbp_1", False), None, ("dec3", "nor2_1", False), ("dec2", "nor2_1", False),
         ("dec1", "nor2_1", False), ("dec0", "nor2_1", False), None, ("g1", "dfxbp_1", True), None,
         ("mc", "dfxtp_1", True), ("step", "and2_1", False), ("gate", "dlclkp_1", True), None]

# SELECTOR NETS
# Tracks above the upper row take its own nets and the phases, which arrive from above. Tracks between the rows
# take the rest. A stub down from the upper row and a stub up from the lower row that come within 0.4 um of
# each other need the upper row's track above the lower row's.
UPPER_X, UPPER_Y = 11.3, -5.76    # left end and VGND rail of each row
LOWER_X, LOWER_Y = 1.18, -15.96
ABOVE = [snap(-3.4 - 0.46 * i) for i in range(5)]
BETWEEN = [snap(-8.99 - 0.46 * i) for i in range(9)]
TRACKS = {
    "ck4b": ABOVE[0], "ck4mb": ABOVE[1], "ck4m": ABOVE[1], "ck4": ABOVE[2],
    "en2": ABOVE[3], "en0": ABOVE[3], "en3": ABOVE[4], "en1": ABOVE[4],
    "g1n": BETWEEN[0], "a3": BETWEEN[0], "a1": BETWEEN[0], "dec3": BETWEEN[1], "a2": BETWEEN[1], "a0": BETWEEN[1],
    "gsel": BETWEEN[2], "g0": BETWEEN[3], "d8b": BETWEEN[3], "g0n": BETWEEN[4], "dec0": BETWEEN[4],
    "dec2": BETWEEN[5], "sel": BETWEEN[5], "dec1": BETWEEN[6], "d8": BETWEEN[7], "g1": BETWEEN[7],
    "step": BETWEEN[8], "mcq": BETWEEN[8],
}
# ck4 and ck4b carry less wire than the phases from the top of column 1, the b phases fall later out of their
# restorers, and the nand4 is slower from its C and D inputs. a0, a1 and a3 therefore run on along their tracks
# to the x given here, so that each step of the selector adds one input period at every corner.
TRIMS = {"a0": 44.3, "a1": 44.3, "a3": 17.55}
SELECT_NETS = {
    "ck4m": ["en0.GATE_N", "and0.B"], "ck4": ["en1.GATE_N", "and1.B"],
    "ck4mb": ["en2.GATE_N", "and2.B"], "ck4b": ["en3.GATE_N", "and3.B"],
    "en0": ["en0.Q", "and0.A"], "en1": ["en1.Q", "and1.A"], "en2": ["en2.Q", "and2.A"], "en3": ["en3.Q", "and3.A"],
    "a0": ["and0.Y", "or.A"], "a1": ["and1.Y", "or.B"], "a2": ["and2.Y", "or.C"], "a3": ["and3.Y", "or.D"],
    "dec0": ["dec0.Y", "en0.D"], "dec1": ["dec1.Y", "en1.D"], "dec2": ["dec2.Y", "en2.D"], "dec3": ["dec3.Y", "en3.D"],
    "sel": ["or.Y", "gate.CLK"], "gsel": ["gate.GCLK", "g0.CLK", "g1.CLK"], "step": ["step.X", "gate.GATE"],
    "g0": ["g0.Q", "dec0.B", "dec3.B", "g1.D"], "g0n": ["g0.Q_N", "dec1.B", "dec2.B"],
    "g1": ["g1.Q", "dec0.A", "dec1.A"], "g1n": ["g1.Q_N", "dec2.A", "dec3.A", "g0.D"],
    "mcq": ["mc.Q", "step.A"], "d8": ["mc.CLK"], "d8b": ["step.B"],
}
LABELLED = ("en0", "en1", "en2", "en3", "g0", "g1", "gsel", "step")

# TOP
def build():
    top = layout.create_cell("coqdiv8_core")
    # Feed tracks of the first two clock pairs. A stage takes its pair above the track that its restorer drives,
    # so the clock line and the restorer output that share an x never meet.
    feeds = [(13.6, 13.2), (12.8, 12.4)]
    clock, clock_info = clock_generator(13.4)
    place(top, clock)
    # Stage 1 runs at the input rate and has twice the fingers of stages 2 and 3.
    stage_cells = [stage("coqdiv8_stage1", latch("coqdiv8_latch1", latch_half("coqdiv8_latch1_half", 4)))]
    stage_cells += 2 * [stage("coqdiv8_stage", latch("coqdiv8_latch", latch_half("coqdiv8_latch_half", 2)))]
    restore_cell, restore = restorer(1)
    tap_cells, taps_info = tap_rows()
    stage_y, tap_y = 13.9, 0.55
    jog_y = 8.0
    centres = [snap(clock_info["right"] + 1.8 + W + 10.0 * k) for k in range(3)]
    master_top = stage_y + MASTER_Y + 6.63 + RISE
    tap_gate, tap_vdd = tap_y - taps_info["gate"], tap_y - taps_info["vdd"]
    master_restore_y = snap(master_top + 0.17 + restore["top"])
    phase_x = 4.35   # ck4m and ck4mb, outside the clock lines of stage 2

    for k, x in enumerate(centres):
        place(top, restore_cell, x, 0)
        place(top, stage_cells[k], x, stage_y)

        # SLAVE OUTPUTS TO THE RESTORER
        for side in (1, -1):
            vwire(top, "met2", x + side * 0.75, restore["input"] - 0.16, stage_y + 0.9)

        # CLOCK PAIR
        if k < 2:
            for side, y in ((1, feeds[k][0]), (-1, feeds[k][1])):
                vwire(top, "met2", x + side * CK_X, y - 0.16, stage_y + MASTER_Y + CK_BUS + 0.16)
                via(top, x + side * CK_X, y)

        # RESTORER OUTPUTS
        # Restorer 1 feeds stage 2 above and the d2 tap and its dummy below. Restorers 2 and 3 feed the selector
        # rows below, ck4b by way of the d4 tap. The tap rows hang from the restorer's vss rail.
        if k < 2:
            place(top, tap_cells[k], x, tap_y, flip=True)
        for side in (1, -1):
            out = x + side * OUT_X
            if k == 0:
                y = feeds[1][0 if side == 1 else 1]
                vwire(top, "met2", out, restore["output"] - 0.16, jog_y + 0.13)
                hwire(top, "met2", out, x + side * CK_X, jog_y)
                vwire(top, "met2", x + side * CK_X, jog_y - 0.13, y + 0.16)
                via(top, x + side * CK_X, y)
                hwire(top, "met1", x + side * CK_X - 0.16, centres[1] + side * CK_X + 0.16, y)
            if k == 0 or (k == 1 and side == -1):
                vwire(top, "met2", out, tap_gate - 0.13, restore["output"] + 0.16)
                hwire(top, "met2", out, x + side * CK_X, tap_gate)
                via(top, x + side * CK_X, tap_gate)
        if k > 0:
            names = ("ck4", "ck4b") if k == 1 else ("d8", "d8b")
            for side, net in zip((1, -1), names):
                vwire(top, "met2", x + side * OUT_X, TRACKS[net], restore["output"] + 0.16)

        # SUPPLY STRAPS
        rails = {"vss": restore["rails"]["vss"] + [stage_y + 0.275, stage_y + MASTER_Y + 0.275],
                 "vdd": restore["rails"]["vdd"] + [stage_y + 6.37 + RISE, stage_y + MASTER_Y + 6.37 + RISE]}
        height, bottom = master_top, 0
        if k < 2:
            rails["vdd"].append(tap_vdd)
            bottom = tap_vdd - 0.2
        if k == 1:
            rails["vss"] += [master_restore_y - y for y in restore["rails"]["vss"]]
            rails["vdd"] += [master_restore_y - y for y in restore["rails"]["vdd"]]
            height = master_restore_y
        # vss runs on the centre line between the two phases, vdd on the column edges.
        straps = [("vss", x, 0), ("vdd", x - W, bottom)] + ([("vdd", x + W, 0)] if k == 2 else [])
        for net, strap, low in straps:
            vwire(top, "met2", strap, low, height, 0.35)
            for y in rails[net]:
                via(top, strap, y)

    # RESTORER OF STAGE 2'S MASTER
    # Turned over above the master, so that the two vdd rails face each other and m2 and mb2 run straight up.
    x = centres[1]
    place(top, restore_cell, x, master_restore_y, flip=True)
    rect(top, "nsdm", x - W - 0.13, master_top, x + W + 0.13, master_top + 0.2)
    for side in (1, -1):
        vwire(top, "met2", x + side * 0.75, stage_y + MASTER_Y + 5.2 + RISE, master_restore_y - restore["input"] + 0.16)
        y = master_restore_y - restore["output"]
        hwire(top, "met2", x + side * OUT_X, x + side * phase_x, y)
        # ck4m and ck4mb come down on met3, which keeps them off stage 2's clock lines and vdd strap.
        via2(top, x + side * phase_x, y)
        vwire(top, "met3", x + side * phase_x, TRACKS["ck4m" if side == 1 else "ck4mb"], y, 0.3)
        via2(top, x + side * phase_x, TRACKS["ck4m" if side == 1 else "ck4mb"])

    # CLOCK GENERATOR OF STAGE 3
    # Its outputs cross below stage 3 as the feeds of stages 1 and 2 do, so each phase reaches its latch through the
    # stage's own via.
    clock3, clock3_info = clock_generator3(12.0)
    clock3_x = snap(centres[2] + W + 2.85)
    place(top, clock3, clock3_x)
    for side, net in ((1, "ck8"), (-1, "ck8b")):
        y = clock3_info[net]
        hwire(top, "met1", centres[2] + side * CK_X - 0.16, clock3_x + clock3_info["left"], y)
        via(top, centres[2] + side * CK_X, y)
        vwire(top, "met2", centres[2] + side * CK_X, y - 0.16, stage_y + (MASTER_Y if side == 1 else 0) + CK_BUS + 0.16)
    _, vdd_y = clock3_info["vdd"]
    hwire(top, "met1", centres[2] + W - 0.16, clock3_x + clock3_info["left"], vdd_y, 0.55)
    via(top, centres[2] + W, vdd_y)
    sel_x = snap(centres[2] + W + 1.3)
    sel_y = clock3_info["sel"][1]
    vwire(top, "met2", sel_x, TRACKS["sel"], sel_y)
    via(top, sel_x, sel_y)
    hwire(top, "met1", sel_x - 0.16, clock3_x + clock3_info["sel"][0], sel_y)
    vss_x = clock3_x + clock3_info["vss"][0]
    vwire(top, "met2", vss_x, UPPER_Y, clock3_info["vss"][1], 0.35)
    via(top, vss_x, UPPER_Y)

    # SELECTOR ROWS
    upper, upper_end = cell_row(top, UPPER_X, UPPER_Y, True, UPPER)
    lower, _ = cell_row(top, LOWER_X, LOWER_Y, False, LOWER)
    cells = upper | lower

    def at(name):
        instance, pin = name.split(".")
        kind, where = cells[instance]
        return where(*PINS[kind][pin])

    ends = {"ck4mb": [centres[1] - phase_x], "ck4b": [centres[1] - OUT_X], "ck4": [centres[1] + OUT_X],
            "ck4m": [centres[1] + phase_x], "sel": [sel_x], "d8": [centres[2] + OUT_X], "d8b": [centres[2] - OUT_X]}
    for net, pins in SELECT_NETS.items():
        trunk(top, TRACKS[net], [at(pin) for pin in pins], ends.get(net, []))
        if net in LABELLED:
            label(top, "met1", net, at(pins[0])[0], TRACKS[net])

    # TRIMS
    for net, x in TRIMS.items():
        xs = [at(pin)[0] for pin in SELECT_NETS[net]]
        hwire(top, "met1", x, min(xs) if x < min(xs) else max(xs), TRACKS[net])

    mc = at("mc.D")
    pin_pad(top, *mc)
    vwire(top, "met2", mc[0], LOWER_Y - 0.5, mc[1])

    # SELECTOR SUPPLY
    for y, start in ((UPPER_Y, UPPER_X), (UPPER_Y - 2.72, UPPER_X), (LOWER_Y + 2.72, LOWER_X), (LOWER_Y, LOWER_X)):
        hwire(top, "met1", -1.6, start + 0.3, y, 0.48)
    hwire(top, "met1", upper_end - 0.5, vss_x + 0.2, UPPER_Y, 0.48)

    # CLOCK GENERATOR TO THE FIRST STAGE
    # The ckb track runs on past its line to the far side, as far as the ck track, so the two phases
    # of stage 1 carry equal lengths of wire.
    for x, y in ((clock_info["ck"], feeds[0][0]), (clock_info["ckb"], feeds[0][1])):
        via(top, x, y)
        hwire(top, "met1", x - 0.16, centres[0] + CK_X + 0.16, y)

    # CLOCK GENERATOR SUPPLY
    left = centres[0] - W
    hwire(top, "met1", -1.8, left, 0.275, 0.55)
    hwire(top, "met1", -1.8, left, stage_y + MASTER_Y + 6.37 + RISE, 0.52)
    for net, x, ys in (("vss", -0.9, [0.275, UPPER_Y, LOWER_Y]), ("vdd", -1.4, [stage_y + MASTER_Y + 6.37 + RISE, UPPER_Y - 2.72, LOWER_Y + 2.72])):
        ys = sorted(ys + [y for name, y in clock_info["rails"] if name == net])
        ys = [y for i, y in enumerate(ys) if i == 0 or y - ys[i - 1] > 0.4]   # rails that touch share a via
        vwire(top, "met2", x, min(ys) - 0.2, max(ys) + 0.2, 0.35)
        for y in ys:
            via(top, x, y)

    # PORTS
    label(top, "met1", "amp", -2.0, clock_info["amp"][1])
    label(top, "met2", "mc", mc[0], LOWER_Y - 0.4)
    label(top, "met2", "vss", -0.9, 2.0)
    label(top, "met2", "vdd", -1.4, 20.0)
    label(top, "met1", "d2", centres[0] - taps_info["out"], tap_y - taps_info["n_drain"])
    label(top, "met1", "d4", centres[1] - taps_info["out"], tap_y - taps_info["n_drain"])
    label(top, "met2", "d8", centres[2] + OUT_X, -0.5)

    # PROBED NETS
    for k, x in enumerate(centres):
        label(top, "met2", f"q{k + 1}", x + 0.75, stage_y + 3.0)
        label(top, "met2", f"qb{k + 1}", x - 0.75, stage_y + 3.0)
        label(top, "met2", f"m{k + 1}", x + 0.75, stage_y + MASTER_Y + 3.0)
        label(top, "met2", f"mb{k + 1}", x - 0.75, stage_y + MASTER_Y + 3.0)
    for k, (ck, ckb) in enumerate((("ck", "ckb"), ("ck2", "ck2b"))):
        label(top, "met2", ck, centres[k] + CK_X, stage_y + 2.0)
        label(top, "met2", ckb, centres[k] - CK_X, stage_y + 2.0)
    label(top, "met2", "ck4", centres[1] + OUT_X, -2.0)
    label(top, "met2", "ck4b", centres[1] - OUT_X, -2.0)
    phase_y = master_restore_y - restore["output"]
    label(top, "met2", "ck4m", centres[1] + (OUT_X + phase_x) / 2, phase_y)
    label(top, "met2", "ck4mb", centres[1] - (OUT_X + phase_x) / 2, phase_y)
    label(top, "met2", "ck8", centres[2] + CK_X, stage_y + 2.0)
    label(top, "met2", "ck8b", centres[2] - CK_X, stage_y + 2.0)
    label(top, "met2", "sel", sel_x, 5.0)
    label(top, "met2", "xclkgen_n1", clock_info["n1"], 13.4)
    label(top, "met1", "xclkgen_n2", *clock_info["stubs"]["pre"])
    label(top, "met1", "xclkgen_n2b", *clock_info["stubs"]["pass"])
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/coqdiv8_core.gds"
    build()
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
