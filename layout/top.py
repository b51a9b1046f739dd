import os
import sys

import klayout.db as db

from draw import L, hwire, label, layout, place, rect, snap, via, via2, via3, vwire

BLOCKS = ("coqdiv8_core", "coqdiv8_inamp_bias", "coqdiv8_inamp_inv", "coqdiv8_outmux")

# PLACEMENT
# In the core's own frame. The amplifier sits left of the core with its output level with the core's amp input,
# and the output select below the amplifier, level with the core's bottom edge, which is the macro's. The 4 um
# between the amplifier and the core hold the supply trunks.
AMP_RIGHT, AMP_Y = -6.2, 10.595        # right edge of the amplifier's inverter, and both amplifier cells
MUX_X, MUX_Y = -39.72, -13.08
BOTTOM = -16.46
VSS_X, VDD_X = -5.1, -3.3              # supply trunks on met3, 1 um wide
TRUNK_TOP = 25.5

# TAPS TO THE OUTPUT SELECT
# Each tap leaves the core on met3 from a via stack on its own wire, runs left on met4 and comes down to the
# output select's port on met3. d4's stack is 1 um right of its strip, clear of the met3 phase line above it.
TAPS = {
    # core point (x, y), stack (x, y), met4 track y
    "d2": ((13.4, -1.75), (13.4, -1.75), -4.0),
    "d4": ((23.4, -1.75), (24.45, -1.75), -5.0),
    "d8": ((39.85, 0.95), (39.85, 0.95), -6.0),
}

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
# Macro pins on the bottom edge, at the ports of the output select and of the core that reach it
BOTTOM_PINS = {"sel1": "coqdiv8_outmux", "sel0": "coqdiv8_outmux", "pd": "coqdiv8_outmux",
               "test": "coqdiv8_outmux", "cnt_clk": "coqdiv8_outmux", "div_out": "coqdiv8_outmux",
               "mc": "coqdiv8_core"}


def labels(cell):
    # {text: (layer, x, y)} of the labels in a block's top cell
    found = {}
    for layer in ("met1", "met2", "met3"):
        for shape in cell.shapes(L[layer + "_label"]).each():
            if shape.is_text():
                found[shape.text_string] = (layer, shape.dtext.x, shape.dtext.y)
    return found


def port(block, name):
    found = labels(block).get(name)
    if found is None:
        raise ValueError(f"the block {block.name} has no label {name}")
    return found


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
    core, bias, inv, mux = (blocks[name] for name in BLOCKS)
    inv_x = AMP_RIGHT - inv.dbbox().right
    bias_x = inv_x - bias.dbbox().right
    mux_right, port_top = MUX_X + mux.dbbox().right, MUX_Y + mux.dbbox().top
    top = layout.create_cell("coqdiv8")
    place(top, core)
    place(top, bias, bias_x, AMP_Y)
    place(top, inv, inv_x, AMP_Y)
    place(top, mux, MUX_X, MUX_Y)

    # AMPLIFIER TO CORE
    hwire(top, "met1", AMP_RIGHT - 0.3, -2.0, 12.94)

    # SUPPLY TRUNKS
    for x in (VSS_X, VDD_X):
        rect(top, "met3", x - 0.5, BOTTOM, x + 0.5, TRUNK_TOP)

    # AMPLIFIER AND OUTPUT SELECT SUPPLIES
    # The rails end at the blocks' right edges. The vdd rails cross the vss trunk on met1.
    for x_end, y_low, y_high, trunk in ((AMP_RIGHT, AMP_Y, AMP_Y + 0.55, VSS_X),
                                        (AMP_RIGHT, AMP_Y + 11.24, AMP_Y + 11.79, VDD_X),
                                        (mux_right, MUX_Y - 1.395, MUX_Y - 0.845, VSS_X),
                                        (mux_right, MUX_Y + 2.445, MUX_Y + 2.995, VDD_X)):
        rect(top, "met1", x_end - 0.3, y_low, trunk + 0.25, y_high)
        stack(top, trunk, snap((y_low + y_high) / 2))

    # CORE SUPPLIES
    for net, trunk, line in (("vss", VSS_X, CORE_VSS), ("vdd", VDD_X, CORE_VDD)):
        for y in STUBS[net]:
            stack(top, trunk, y)
            hwire(top, "met1", trunk, line, y)
            via(top, line, y)

    # TAPS
    for name, ((x_core, y_core), (x_stack, y_stack), track) in TAPS.items():
        if x_stack != x_core:
            via(top, x_core, y_core)
            hwire(top, "met2", x_core, x_stack, y_stack)
        elif name != "d8":
            via(top, x_core, y_core)
        via2(top, x_stack, y_stack)
        vwire(top, "met3", x_stack, track, y_stack, 0.3)
        via3(top, x_stack, track)
        x_port = MUX_X + port(mux, name)[1]
        hwire(top, "met4", x_port, x_stack, track, 0.3)
        via3(top, x_port, track)
        vwire(top, "met3", x_port, port_top + 0.46, track, 0.3)
        vwire(top, "met2", x_port, port_top - 0.2, port_top + 0.46)
        via2(top, x_port, port_top + 0.46)

    # PD TO THE AMPLIFIER
    # From the output select's pd port up the left of the taps on met3 to the bias network's pd, 1.3 um or more
    # below the capacitor's bottom plate.
    pd_mux, pd_bias, pd_y = MUX_X + port(mux, "pd")[1], bias_x + port(bias, "pd")[1], AMP_Y - 1.8
    via2(top, pd_mux, BOTTOM + 0.6)
    vwire(top, "met3", pd_mux, BOTTOM + 0.6, pd_y + 0.15, 0.3)
    hwire(top, "met3", pd_mux - 0.15, pd_bias, pd_y, 0.3)
    via2(top, pd_bias, pd_y)
    vwire(top, "met2", pd_bias, pd_y, AMP_Y + 0.2)

    # PINS
    for name, block in BOTTOM_PINS.items():
        x = (MUX_X if block == "coqdiv8_outmux" else 0.0) + port(blocks[block], name)[1]
        rect(top, "met2", x - 0.1, BOTTOM, x + 0.1, BOTTOM + 0.4)
        label(top, "met2", name, x, BOTTOM + 0.2)
    for name, x in (("vss", VSS_X), ("vdd", VDD_X)):
        label(top, "met3", name, x, BOTTOM + 0.5)
    rf_y = AMP_Y + port(bias, "rf_in")[2]
    rect(top, "met3", bias_x, rf_y - 0.5, bias_x + 1.0, rf_y + 0.5)
    label(top, "met3", "rf_in", bias_x + 0.5, rf_y)

    # PROBE LABELS
    for name in PROBES:
        layer, x, y = port(core, name)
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
