import os
import sys

import klayout.db as db

from draw import (L, diffusion_contacts, gate_y, hwire, label, layout, mcon, mos, pad, rect, row, snap, via, via2,
                  via3, vwire)

# LAYERS
L.update({name: layout.layer(*number) for name, number in {
    "capm": (89, 44), "rpm": (86, 20), "poly_res": (66, 13),
}.items()})

# SIZES
CC_W, CC_L = 40.0, 37.5         # coupling capacitor, w across the cell and l up it
RF_W, RF_L = 0.36, 30.5         # each segment of the feedback resistor
RF_PITCH = 0.7                  # close enough that Magic sees one implant over both segments
HEAD = 2.08                     # resistor head past the body marker, a 2.0 um contact slot and its end
INV_N, INV_P, INV_FINGERS = 37.8, 75.6, 12
PD_N, PD_P, PULL = 0.42, 0.84, 1.0
SWITCH = 2.0                    # finger of xswn and xswp, two each
DRAIN = 0.29                    # drain diffusion between inverter gates, as the schematic's ad and pd assume
SOURCE = 0.7                    # wider sources keep the drain li further from the source li, 1 fF less on amp
INV_LEFT = 0.5                  # keeps the inverter's implants clear of the resistor when the cells abut


# TRANSISTOR
def fet(cell, x, y, w, nf, length=0.15, space=0.3, source=None, down=False, contacts=(), reach=None):
    # draw.mos with any gate length and any diffusion between gates, the even columns optionally wider
    # (source). Returns the x of each column.
    widths = [space if i % 2 else source or space for i in range(nf + 1)]
    cols, gates, at = [], [], x
    for width in widths:
        cols.append(snap(at + width / 2))
        gates.append(at + width)
        at += width + length
    gates.pop()
    rect(cell, "diff", x, y, at - length, y + w)
    edge, sign = (y, -1) if down else (y + w, 1)
    for left in gates:
        rect(cell, "poly", left, edge + sign * 0.47, left + length, edge - sign * (w + 0.13))
    ends = [gates[0], gates[-1] + length] + [cols[c] + s * 0.165 for c in contacts for s in (-1, 1)]
    rect(cell, "poly", min(ends), edge + sign * 0.13, max(ends), edge + sign * 0.47)
    for c in contacts:
        rect(cell, "licon", cols[c] - 0.085, edge + sign * 0.25, cols[c] + 0.085, edge + sign * 0.42)
        rect(cell, "npc", cols[c] - 0.185, edge + sign * 0.15, cols[c] + 0.185, edge + sign * 0.52)
        rect(cell, "li", cols[c] - 0.175, edge + sign * 0.25, cols[c] + 0.175, edge + sign * 0.42)

    diffusion_contacts(cell, cols, y, w, reach)
    return cols


# INVERTER
def inverter():
    cell = layout.create_cell("coqdiv8_inamp_inv")
    wn, wp = snap(INV_N / INV_FINGERS), snap(INV_P / INV_FINGERS)
    right_diff = INV_LEFT + (INV_FINGERS // 2 + 1) * SOURCE + INV_FINGERS // 2 * DRAIN + INV_FINGERS * 0.15
    y_n, y_p, y_t, _ = row(cell, INV_LEFT, right_diff, wn, wp, 0.8)
    sources = range(0, INV_FINGERS + 1, 2)
    ncols = fet(cell, INV_LEFT, y_n, wn, INV_FINGERS, space=DRAIN, source=SOURCE, reach={i: 0.3 for i in sources})
    pcols = fet(cell, INV_LEFT, y_p, wp, INV_FINGERS, space=DRAIN, source=SOURCE, down=True, contacts=[0],
                reach={i: y_t + 0.2 for i in sources})
    rect(cell, "poly", pcols[0] - 0.165, y_n + wn + 0.13, right_diff - SOURCE, y_p - 0.13)
    right = snap(right_diff + 0.2)

    # GATE
    y_in = gate_y(y_p, wp, down=True)
    pad(cell, pcols[0], y_in)
    via(cell, pcols[0], y_in)
    hwire(cell, "met2", 0, pcols[0], y_in)

    # DRAINS
    # amp crosses the cell on the nmos drain strap. The two straps meet beyond the last source, away from the
    # gates, because every um of amp over in counts several times over at the gate.
    y_dn, y_dp = snap(y_n + wn / 2), snap(y_p + wp / 2)
    for cx in ncols[1::2]:
        mcon(cell, cx, y_dn)
    for cx in pcols[1::2]:
        mcon(cell, cx, y_dp)
    riser = snap(right - 0.115)
    hwire(cell, "met1", 0, right, y_dn)
    hwire(cell, "met1", pcols[1] - 0.145, right, y_dp)
    vwire(cell, "met1", riser, y_dn, y_dp, 0.23)

    # RAILS
    # Both reach both edges. vdd is not brought down to the bottom edge, which would cross amp, and the bias
    # cell meets it at its own right edge instead.
    rect(cell, "met1", 0, 0, right, 0.55)
    rect(cell, "met1", 0, y_t - 0.07, right, y_t + 0.48)

    # PORTS
    label(cell, "met2", "in", 0.1, y_in)
    label(cell, "met1", "amp", 0.1, y_dn)
    label(cell, "met1", "vss", 0.1, 0.275)
    label(cell, "met1", "vdd", 0.1, y_t + 0.205)
    return cell, dict(amp=y_dn, input=y_in, vdd=y_t + 0.205)


# BIAS NETWORK
def resistor(cell, x, y):
    # Straight segment with a head at each end. Magic takes the body marker's length for l, and the li of each
    # head reaches 0.08 um over the body as Magic's own contact does.
    top = y + HEAD + RF_L
    rect(cell, "poly", x, y, x + RF_W, top + HEAD)
    rect(cell, "poly_res", x, y + HEAD, x + RF_W, top)
    rect(cell, "licon", x + 0.08, y + 0.08, x + RF_W - 0.08, y + HEAD)
    rect(cell, "licon", x + 0.08, top, x + RF_W - 0.08, top + HEAD - 0.08)
    rect(cell, "li", x, y, x + RF_W, y + HEAD + 0.08)
    rect(cell, "li", x, top - 0.08, x + RF_W, top + HEAD)


def bias_network(joins):
    cell = layout.create_cell("coqdiv8_inamp_bias")

    # COUPLING CAPACITOR
    # The bottom plate on met3 is rf_in and meets the left edge. The top plate is in, taken up to met4 on three
    # strips that join over the plate's right edge. Magic counts met4 over the plate as wiring from in to rf_in
    # and to the substrate, although the top plate screens both, so the strips are few and narrow. Three keep
    # the top plate's spreading resistance under an ohm.
    rect(cell, "met3", 0, 0, CC_W + 0.28, CC_L + 0.28)
    rect(cell, "capm", 0.14, 0.14, CC_W + 0.14, CC_L + 0.14)
    strips = [snap(0.14 + CC_L * (2 * k + 1) / 6) for k in range(3)]
    spine = snap(CC_W + 0.28 - 0.165)
    for y in strips:
        hwire(cell, "met4", 0.215, spine, y, 0.33)
    vwire(cell, "met4", spine, min(strips + [joins["input"]]) - 0.165, max(strips) + 0.165, 0.33)

    # TOP PLATE CONTACTS
    columns = int((CC_W - 0.48) / 0.4) + 1
    x_first = snap(0.14 + (CC_W - 0.4 * columns + 0.2) / 2)
    for y in strips:
        for i in range(columns):
            x = x_first + 0.4 * i
            rect(cell, "via3", x, y - 0.1, x + 0.2, y + 0.1)

    # ROW
    # pd inverter, pull-down and the low-Vt switch pair, left to right
    x1 = snap(CC_W + 0.28 + 0.22)
    x_inv, x_pull = snap(x1 + 0.6), snap(x1 + 1.62)
    x_sw = snap(x_pull + 1.4)
    x2 = snap(x_sw + 1.6)
    y_n, y_p, y_t, _ = row(cell, x1, x2, SWITCH, SWITCH, 1.2)
    inv_n = mos(cell, x_inv, y_n, PD_N, 1, contacts=[0], reach={0: 0.3})                      # xpdn
    inv_p = mos(cell, x_inv, y_p, PD_P, 1, down=True, reach={0: y_t + 0.2})                   # xpdp
    pull = mos(cell, x_pull, y_n, PULL, 1, reach={0: 0.3})                                    # xpull
    switch_n = mos(cell, x_sw, y_n, SWITCH, 2, contacts=[0], reach={1: y_p + 0.1})            # xswn
    switch_p = fet(cell, x_sw - 0.2, y_p, SWITCH, 2, length=0.35, down=True)                  # xswp
    rect(cell, "lvtn", x_sw - 0.38, y_n - 0.18, x_sw + 1.58, y_p + SWITCH + 0.18)

    # PD
    # One poly net takes pd to both halves of its inverter, to the pull-down and to the pmos switch.
    rect(cell, "poly", x_inv + 0.3, y_n + PD_N + 0.13, x_inv + 0.45, y_p - 0.13)
    rect(cell, "poly", x_inv + 0.45, y_n + PULL + 0.13, x_pull + 0.3, y_n + PULL + 0.47)
    rect(cell, "poly", x_inv + 0.45, y_p - 0.47, x_sw + 0.1, y_p - 0.13)
    y_pd = gate_y(y_n, PD_N)
    pad(cell, inv_n[0], y_pd)
    via(cell, inv_n[0], y_pd)
    vwire(cell, "met2", inv_n[0], 0, y_pd, 0.26)

    # PDB
    y_pdb_n, y_pdb_p = snap(y_n + 0.21), snap(y_p + 0.42)
    mcon(cell, inv_n[1], y_pdb_n)
    mcon(cell, inv_p[1], y_pdb_p)
    vwire(cell, "met1", inv_n[1], y_pdb_n - 0.15, y_pdb_p + 0.15, 0.23)
    y_pdb = gate_y(y_n, SWITCH)
    pad(cell, switch_n[0], y_pdb)
    hwire(cell, "met1", inv_n[1] - 0.115, switch_n[0], y_pdb)

    # VDD
    # From the bottom edge up past the row's rail to a rail at the inverter's height, which meets the
    # inverter's vdd rail at the right edge.
    x_vdd = snap(x1 + 0.25)
    via(cell, x_vdd, y_t + 0.205)
    via(cell, x_vdd, joins["vdd"])
    vwire(cell, "met2", x_vdd, 0, joins["vdd"] + 0.16, 0.35)

    # FEEDBACK RESISTOR
    # Two segments side by side, joined at the top on li. rfi leaves the left one at the bottom, amp the right one.
    x_rf, y_rf = snap(x2 + 0.9), 1.0
    right = snap(x_rf + RF_PITCH + RF_W + 0.2)
    length = 2 * HEAD + RF_L
    for x in (x_rf, x_rf + RF_PITCH):
        resistor(cell, x, y_rf)
    rect(cell, "li", x_rf, y_rf + HEAD + RF_L - 0.08, x_rf + RF_PITCH + RF_W, y_rf + length)
    rect(cell, "rpm", x_rf - 0.2, y_rf - 0.2, right, y_rf + length + 0.2)
    rect(cell, "psdm", x_rf - 0.11, y_rf - 0.11, x_rf + RF_PITCH + RF_W + 0.11, y_rf + length + 0.11)
    rect(cell, "npc", x_rf - 0.095, y_rf - 0.095, x_rf + RF_PITCH + RF_W + 0.095, y_rf + length + 0.095)

    # RFI
    y_rfi_n, y_rfi_p, x_rfi = 2.4, 5.6, snap(x_sw + 1.65)
    for cx in switch_n[0::2]:
        mcon(cell, cx, y_rfi_n)
    for cx in switch_p[0::2]:
        mcon(cell, cx, y_rfi_p)
    hwire(cell, "met1", switch_n[0] - 0.145, x_rfi + 0.115, y_rfi_n)
    hwire(cell, "met1", switch_p[0] - 0.145, x_rfi + 0.115, y_rfi_p)
    vwire(cell, "met1", x_rfi, y_rfi_n - 0.13, y_rfi_p + 0.13, 0.23)
    pad(cell, x_rf + RF_W / 2, y_rfi_n)
    hwire(cell, "met1", x_rfi, x_rf + RF_W / 2, y_rfi_n)

    # AMP
    pad(cell, x_rf + RF_PITCH + RF_W / 2, joins["amp"])
    hwire(cell, "met1", x_rf + RF_PITCH + RF_W / 2, right, joins["amp"])

    # IN
    # The top plate comes down on met4 straight on to the middle column of the switch pair. The pull-down
    # joins there on met1, and met2 carries in on to the inverter.
    y_in, x_in = joins["input"], switch_n[1]
    mcon(cell, pull[1], y_n + 0.21)
    mcon(cell, x_in, y_n + 0.21)
    hwire(cell, "met1", pull[1] - 0.145, x_in + 0.145, y_n + 0.21)
    pad(cell, x_in, y_in)
    via(cell, x_in, y_in)
    via2(cell, x_in, y_in)
    via3(cell, x_in, y_in, met3=0.275, met4=0.165)
    hwire(cell, "met4", spine, x_in + 0.165, y_in, 0.33)
    hwire(cell, "met2", x_in, right, y_in)

    # RAILS TO THE RIGHT EDGE
    rect(cell, "met1", x2, 0, right, 0.55)
    rect(cell, "met1", x_vdd - 0.16, joins["vdd"] - 0.275, right, joins["vdd"] + 0.275)

    # PORTS
    label(cell, "met3", "rf_in", 0.1, CC_L / 2)
    label(cell, "met2", "in", right - 0.1, y_in)
    label(cell, "met1", "amp", right - 0.1, joins["amp"])
    label(cell, "met2", "pd", inv_n[0], 0.1)
    label(cell, "met2", "vdd", x_vdd, 0.1)
    label(cell, "met1", "vss", right - 0.1, 0.275)
    return cell


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    inv, joins = inverter()
    bias = bias_network(joins)
    os.makedirs(folder, exist_ok=True)
    for cell in (bias, inv):
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(folder, cell.name + ".gds"), options)
