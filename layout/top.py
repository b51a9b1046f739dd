import os
import sys

import klayout.db as db

from draw import L, hwire, label, layout, place, rect, snap, via, via2, vwire

BLOCKS = ("coqdiv8_core", "coqdiv8_inamp_bias", "coqdiv8_inamp_inv", "coqdiv8_outmux")
L["via3"] = layout.layer(70, 44)
L["met4"] = layout.layer(71, 20)
L["met3_label"] = layout.layer(70, 5)

# PLACEMENT
# In the core's own frame. The amplifier sits left of the core with its output level with the core's amp input,
# and the output select below the amplifier, level with the core's bottom edge, which is the macro's. The 4 um
# between the amplifier and the core hold the supply trunks.
INV_X, AMP_Y = -15.34, 10.595           # amplifier inverter, and both amplifier cells
BIAS_X = INV_X - 47.27
MUX_X, MUX_Y = -39.72, -13.08
BOTTOM = -16.46
VSS_X, VDD_X = -5.1, -3.3              # supply trunks on met3, 1 um wide
TRUNK_TOP = 25.5

# TAPS TO THE OUTPUT SELECT
# Each tap leaves the core on met3 from a via stack on its own wire, runs left on met4 and comes down to the
# output select on met3. d4's stack is 1 um right of its strip, clear of the met3 phase line above it.
TAPS = {
    # core point (x, y), stack (x, y), met4 track y, output select port x
    "d2": ((13.4, -1.75), (13.4, -1.75), -4.0, 17.925),
    "d4": ((23.4, -1.75), (24.45, -1.75), -5.0, 19.305),
    "d8": ((39.85, 0.95), (39.85, 0.95), -6.0, 24.77),
}
PORT_TOP = MUX_Y + 5.54

# SUPPLY STUBS
# met1 from the trunks to the core's vertical supply lines on met2 at x -0.9 (vss) and -1.4 (vdd), at heights
# where the core's left edge has no met1.
CORE_VSS, CORE_VDD = -0.9, -1.4
STUBS = {"vss": (-11.0, 6.0), "vdd": (-3.0, 25.0)}

# PROBED NETS
# The benches start the latches from the slave outputs of the three stages. Labels in the top cell keep those nets
# named as the flat extraction names them (xcore/q1 is xcore_q1) when a layout fault breaks the match.
PROBES = ("q1", "qb1", "q2", "qb2", "q3", "qb3")

# PINS
# Macro pins on the bottom edge, at the ports of the output select and of the core, in their x in the block
BOTTOM_PINS = {"sel1": ("mux", 0.905), "sel0": ("mux", 2.96), "pd": ("mux", 16.545), "test": ("mux", 20.685),
               "cnt_clk": ("mux", 22.31), "div_out": ("mux", 31.82), "mc": ("core", 31.87)}


def via3(cell, x, y):
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
    rect(cell, "met4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def stack(cell, x, y):
    # met1 up to met3
    via(cell, x, y)
    via2(cell, x, y)


def read_blocks(folder):
    for name in BLOCKS:
        path = os.path.join(folder, name + ".gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"no layout of the block {name} at {path}")
        block = db.Layout()
        block.read(path)
        tops = block.top_cells()
        if len(tops) != 1 or tops[0].name != name:
            raise ValueError(f"{path} must hold the one top cell {name}")
        for cell in block.each_cell():
            if layout.has_cell(cell.name):
                if not cell.name.startswith("sky130_fd_sc_hd__"):
                    raise ValueError(f"the cell {cell.name} of {path} is also in another block")
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
        layout.read(path, options)
    return {name: layout.cell(name) for name in BLOCKS}


def build(folder):
    blocks = read_blocks(folder)
    top = layout.create_cell("coqdiv8")
    place(top, blocks["coqdiv8_core"])
    place(top, blocks["coqdiv8_inamp_bias"], BIAS_X, AMP_Y)
    place(top, blocks["coqdiv8_inamp_inv"], INV_X, AMP_Y)
    place(top, blocks["coqdiv8_outmux"], MUX_X, MUX_Y)
    amp_right = INV_X + 9.14

    # AMPLIFIER TO CORE
    hwire(top, "met1", amp_right - 0.3, -2.0, 12.94)

    # SUPPLY TRUNKS
    for x in (VSS_X, VDD_X):
        rect(top, "met3", x - 0.5, BOTTOM, x + 0.5, TRUNK_TOP)

    # AMPLIFIER AND OUTPUT SELECT SUPPLIES
    # The rails end at the blocks' right edges. The vdd rails cross the vss trunk on met1.
    for x_end, y_low, y_high, trunk in ((amp_right, AMP_Y, AMP_Y + 0.55, VSS_X),
                                        (amp_right, AMP_Y + 11.24, AMP_Y + 11.79, VDD_X),
                                        (MUX_X + 32.92, MUX_Y - 1.395, MUX_Y - 0.845, VSS_X),
                                        (MUX_X + 32.92, MUX_Y + 2.445, MUX_Y + 2.995, VDD_X)):
        rect(top, "met1", x_end - 0.3, y_low, trunk + 0.25, y_high)
        stack(top, trunk, snap((y_low + y_high) / 2))

    # CORE SUPPLIES
    for net, trunk, line in (("vss", VSS_X, CORE_VSS), ("vdd", VDD_X, CORE_VDD)):
        for y in STUBS[net]:
            stack(top, trunk, y)
            hwire(top, "met1", trunk, line, y)
            via(top, line, y)

    # TAPS
    for name, ((x_core, y_core), (x_stack, y_stack), track, port) in TAPS.items():
        if x_stack != x_core:
            via(top, x_core, y_core)
            hwire(top, "met2", x_core, x_stack, y_stack)
        elif name != "d8":
            via(top, x_core, y_core)
        via2(top, x_stack, y_stack)
        vwire(top, "met3", x_stack, track, y_stack, 0.3)
        via3(top, x_stack, track)
        x_port = MUX_X + port
        hwire(top, "met4", x_port, x_stack, track, 0.3)
        via3(top, x_port, track)
        vwire(top, "met3", x_port, PORT_TOP + 0.46, track, 0.3)
        vwire(top, "met2", x_port, PORT_TOP - 0.2, PORT_TOP + 0.46)
        via2(top, x_port, PORT_TOP + 0.46)

    # PD TO THE AMPLIFIER
    # From the output select's pd port up the left of the taps on met3 to the bias network's pd, 1.3 um or more
    # below the capacitor's bottom plate.
    pd_mux, pd_bias, pd_y = MUX_X + 16.545, BIAS_X + 41.25, AMP_Y - 1.8
    via2(top, pd_mux, BOTTOM + 0.6)
    vwire(top, "met3", pd_mux, BOTTOM + 0.6, pd_y + 0.15, 0.3)
    hwire(top, "met3", pd_mux - 0.15, pd_bias, pd_y, 0.3)
    via2(top, pd_bias, pd_y)
    vwire(top, "met2", pd_bias, pd_y, AMP_Y + 0.2)

    # PINS
    for name, (block, x) in BOTTOM_PINS.items():
        x = (MUX_X if block == "mux" else 0.0) + x
        rect(top, "met2", x - 0.1, BOTTOM, x + 0.1, BOTTOM + 0.4)
        label(top, "met2", name, x, BOTTOM + 0.2)
    for name, x in (("vss", VSS_X), ("vdd", VDD_X)):
        label(top, "met3", name, x, BOTTOM + 0.5)
    rect(top, "met3", BIAS_X, AMP_Y + 18.25, BIAS_X + 1.0, AMP_Y + 19.25)
    label(top, "met3", "rf_in", BIAS_X + 0.5, AMP_Y + 18.75)

    # PROBE LABELS
    core = blocks["coqdiv8_core"]
    found = {}
    for layer in ("met1", "met2"):
        for shape in core.shapes(L[layer + "_label"]).each():
            if shape.is_text() and shape.text_string in PROBES:
                found[shape.text_string] = (layer, shape.dtext.x, shape.dtext.y)
    missing = [name for name in PROBES if name not in found]
    if missing:
        raise ValueError(f"the core has no label for {', '.join(missing)}")
    for name, (layer, x, y) in found.items():
        label(top, layer, "xcore_" + name, x, y)

    # ORIGIN AT THE LOWER LEFT CORNER
    box = top.dbbox()
    top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/coqdiv8.gds"
    folder = sys.argv[2] if len(sys.argv) > 2 else os.path.dirname(target)
    top = build(folder)
    options = db.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(target, options)
