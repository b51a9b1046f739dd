import os
import sys

from draw import (KIT, PINS, cell_row, diffusion_contacts, gate_contact, hwire, kit, label, layout, mcon, mos,
                  pin_pad, place, rect, row, snap, trunk, vwire)

KIT_GDS = os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")

# KIT ROW
# Decode on the left, then each enable beside its inverted copy, then the tap buffers and the counter clock gate
# next to the devices. None is a well tap.
ROW = [None, ("sel1b", "inv_1", False), ("sel2", "nand2_1", True), ("sel8", "nand2_1", True),
       ("sel4", "nand2_1", True), ("sel0b", "inv_1", True), ("en2", "nor2_1", False), ("en2b", "inv_1", False),
       ("en4", "nor2_1", False), ("en4b", "inv_1", False), None, ("en8", "nor2_1", False),
       ("en8b", "inv_1", False), ("pdb", "inv_1", False), ("buf2", "inv_1", False), ("buf4", "inv_1", False),
       ("testb", "inv_1", False), ("gate", "nor2_1", False), None]

# inv_1 is reached on its li away from the rails: A on its input pad, Y high on the output strip for a stub,
# or level with A for a met1 wire to the next cell.
CONTACTS = dict(PINS, inv_1={"A": (0.445, 1.19), "Y": (0.885, 1.9), "Y_side": (0.905, 1.19)})

# DEVICE ROW
# Its vdd rail is the kit row's VPWR, and it hangs below the kit row's VGND.
WN, WP, GAP = 0.65, 1.0, 1.2
GAP_X = 0.51        # kit row end to the device row, so that the implants of the two stay 0.38 um apart
BUFFER_X, PASS_X, PARK_X, DRIVE_X, DEVICES_W = 0.3, (2.05, 3.45, 4.85), 6.25, 7.25, 8.75

# TRACKS
# Above the rows: the nets into the pmos gates and the tap inputs, with the decode nets on the left of the same
# tracks. d2b and d4b run with a static enable between them, which keeps one tap's edges off the other.
# Below: the ports and pd beside the device row, then the nets into the nmos gates and the park gate, which pass
# under it.
ABOVE = [snap(3.4 + 0.46 * i) for i in range(5)]
BESIDE = [-0.6, -1.06]
BELOW = [snap(-1.7 - 0.46 * i) for i in range(4)]
TRACKS = {
    "sel2b": ABOVE[0], "d4b": ABOVE[0], "sel4b": ABOVE[1], "en8b": ABOVE[1], "sel8b": ABOVE[2], "d2b": ABOVE[2],
    "en4b": ABOVE[3], "en2b": ABOVE[4],
    "sel1": BESIDE[0], "pd": BESIDE[0], "sel0": BESIDE[1],
    "en8": BELOW[0], "en4": BELOW[1], "en2": BELOW[2], "pdb": BELOW[3],
}
NETS = {
    "sel1": ["sel1b.A", "sel4.A"], "sel0": ["sel2.B", "sel0b.A"], "pd": ["en2.B", "en4.B", "en8.B", "pdb.A"],
    "sel2b": ["sel2.Y", "sel8.A", "en2.A"], "sel4b": ["sel4.Y", "sel8.B", "en4.A"], "sel8b": ["sel8.Y", "en8.A"],
    "en2": ["en2.Y", "en2b.A", "devices.en2"], "en4": ["en4.Y", "en4b.A", "devices.en4"],
    "en8": ["en8.Y", "en8b.A", "devices.en8"],
    "en2b": ["en2b.Y", "devices.en2b"], "en4b": ["en4b.Y", "devices.en4b"], "en8b": ["en8b.Y", "devices.en8b"],
    "d2b": ["buf2.Y", "devices.d2b"], "d4b": ["buf4.Y", "devices.d4b"], "pdb": ["pdb.Y", "devices.pdb"],
}
NEIGHBOURS = {"sel1b": ("sel1b.Y_side", "sel2.A"), "sel0b": ("sel0b.Y_side", "sel4.B"),
              "testb": ("testb.Y_side", "gate.B")}
TOP_EDGE, BOTTOM_EDGE = snap(ABOVE[-1] + 0.3), snap(BELOW[-1] - 0.3)
UP_PORTS = {"d2": "buf2.A", "d4": "buf4.A", "d8": "devices.d8"}
DOWN_PORTS = {"test": "testb.A", "cnt_clk": "gate.Y", "div_out": "devices.div_out"}
TRACK_PORTS = {"sel1": "sel1b.A", "sel0": "sel2.B", "pd": "pdb.A"}


def contact(cell, x, y):
    mcon(cell, x, y)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


# DEVICES
def long_nmos(cell, x, y, w, length, top, reach):
    # One finger of length um, its gate carried up to top. Returns the source and drain columns.
    cols = [snap(x + 0.15), snap(x + 0.45 + length)]
    rect(cell, "diff", x, y, x + 0.6 + length, y + w)
    rect(cell, "poly", x + 0.3, y - 0.13, x + 0.3 + length, top)
    diffusion_contacts(cell, cols, y, w, dict(enumerate(reach)))
    return cols


def devices():
    cell = layout.create_cell("coqdiv8_outmux_devices")
    y_n, y_p, y_t, _ = row(cell, 0, DEVICES_W, WN, WP, GAP)
    rect(cell, "npc", 0, y_n + WN + 0.15, DEVICES_W, y_p - 0.15)
    pins = {}

    # D8 BUFFER
    # The long nmos gate runs up the gap into the pmos gate bar, where the one contact sits.
    x = BUFFER_X
    n = long_nmos(cell, x, y_n, 0.42, 0.5, y_p - 0.13, (0.3, y_p + 0.2))
    mos(cell, x + 0.35, y_p, WP, 1, down=True, contacts=[0], reach={0: y_t + 0.2})
    pins["d8"] = (snap(x + 0.5), snap(y_p - 0.335))
    pins["buffer"] = (n[1], snap(y_p + 0.8))

    # TRANSMISSION GATES
    # Three alike, input column on the left and mux column on the right. The nmos gate is contacted left of the
    # pair and leaves downwards, the pmos gate right of it and upwards.
    mux = []
    for tap, x in zip((8, 4, 2), PASS_X):
        cols = mos(cell, x, y_n, WN, 1, reach={0: y_p + 0.2, 1: y_p + 0.2})
        mos(cell, x, y_p, WP, 1, down=True)
        pins[f"en{tap}"] = gate_contact(cell, x + 0.3, x - 0.35, y_n + WN, 1, npc=False)
        pins[f"en{tap}b"] = gate_contact(cell, x + 0.3, x + 1.1, y_p, -1, npc=False)
        pins[f"d{tap}b"] = (cols[0], snap(y_p + 0.8))
        mux.append(cols[1])

    # PARK
    park = mos(cell, PARK_X, y_p, 0.42, 1, down=True, contacts=[1], reach={0: y_p + 0.5, 1: y_t + 0.2})
    pins["pdb"] = (park[1], snap(y_p - 0.335))
    mux.append(park[0])

    # OUTPUT DRIVER
    # Two nmos fingers of half the width, and one pmos finger over the shared drain. A poly plate joins the gate
    # bars across the gap and takes the mux contact beside the drain column.
    x = DRIVE_X
    drive = mos(cell, x, y_n, WN, 2, reach={0: 0.3, 1: y_p + 0.2, 2: 0.3})
    mos(cell, x + 0.45, y_p, 0.84, 1, down=True, reach={1: y_t + 0.2})
    y_gate = snap((y_n + WN + y_p) / 2)
    rect(cell, "poly", x - 0.015, y_n + WN + 0.13, x + 0.9, y_p - 0.13)
    rect(cell, "licon", x + 0.065, y_gate - 0.085, x + 0.235, y_gate + 0.085)
    rect(cell, "li", x - 0.025, y_gate - 0.085, x + 0.325, y_gate + 0.085)
    pins["div_out"] = (drive[1], snap(y_n + WN / 2))

    # MUX
    y_mux = snap(y_p + 0.3)
    for cx in mux:
        mcon(cell, cx, y_mux)
    mcon(cell, drive[0], y_gate)
    hwire(cell, "met1", mux[0] - 0.145, drive[0] + 0.13, y_mux)
    rect(cell, "met1", drive[0] - 0.13, y_gate - 0.16, drive[0] + 0.13, y_mux + 0.13)
    return cell, pins, dict(y_t=y_t, mux=(mux[0], y_mux))


# TOP
def build():
    if not os.path.isfile(KIT_GDS):
        raise FileNotFoundError(f"kit library not found: {KIT_GDS}")
    kit.read(KIT_GDS)
    for kind in sorted({entry[1] for entry in ROW if entry} | {"tapvpwrvgnd_1"}):
        if not kit.has_cell(KIT + kind):
            raise KeyError(f"{KIT + kind} is not in {KIT_GDS}")

    top = layout.create_cell("coqdiv8_outmux")
    cells, row_end = cell_row(top, 0.0, 0.0, False, ROW)
    device_cell, device_pins, geometry = devices()
    devices_x = snap(row_end + GAP_X)
    devices_y = snap(2.72 - geometry["y_t"] - 0.205)
    place(top, device_cell, devices_x, devices_y)
    right = snap(devices_x + DEVICES_W)

    def at(name):
        instance, pin = name.split(".")
        if instance == "devices":
            x, y = device_pins[pin]
            return snap(devices_x + x), snap(devices_y + y)
        kind, where = cells[instance]
        return where(*CONTACTS[kind][pin])

    # SUPPLY
    # The device row's rails meet the kit row's at the junction, and both run out to the cell's ends.
    rect(top, "met1", row_end - 0.3, devices_y, devices_x + 0.25, 0.24)
    rect(top, "met1", row_end - 0.3, 2.48, devices_x + 0.3, 2.96)
    rect(top, "nwell", row_end, 1.305, devices_x, 2.91)
    rect(top, "met1", -0.19, -0.24, 0.0, 0.24)
    rect(top, "met1", -0.19, 2.48, 0.0, 2.96)
    rect(top, "met1", right, devices_y, right + 0.2, devices_y + 0.55)
    rect(top, "met1", right, 2.445, right + 0.2, 2.995)

    # NEIGHBOURS
    for first, second in NEIGHBOURS.values():
        (x1, y1), (x2, y2) = at(first), at(second)
        contact(top, x1, y1)
        contact(top, x2, y2)
        hwire(top, "met1", x1, x2, y1)

    # D8B
    # From the clock gate's A input up and across the tap to the buffer drain and the input column of the d8 gate.
    gate_a, drain, tap8 = at("gate.A"), at("devices.buffer"), at("devices.d8b")
    contact(top, *gate_a)
    vwire(top, "met1", gate_a[0], gate_a[1], drain[1], 0.26)
    for x, y in (drain, tap8):
        mcon(top, x, y)
    hwire(top, "met1", gate_a[0] - 0.13, tap8[0] + 0.145, drain[1])

    # TRACKS
    for net, pins in NETS.items():
        trunk(top, TRACKS[net], [at(pin) for pin in pins])

    # PORTS
    for net, pin in UP_PORTS.items():
        x, y = at(pin)
        pin_pad(top, x, y)
        vwire(top, "met2", x, y, TOP_EDGE)
        label(top, "met2", net, x, TOP_EDGE - 0.2)
    for net, pin in DOWN_PORTS.items():
        x, y = at(pin)
        pin_pad(top, x, y)
        vwire(top, "met2", x, BOTTOM_EDGE, y)
        label(top, "met2", net, x, BOTTOM_EDGE + 0.2)
    for net, pin in TRACK_PORTS.items():
        x, _ = at(pin)
        vwire(top, "met2", x, BOTTOM_EDGE, TRACKS[net])
        label(top, "met2", net, x, BOTTOM_EDGE + 0.2)
    label(top, "met1", "vss", -0.1, 0.0)
    label(top, "met1", "vdd", -0.1, 2.72)

    # PROBED NETS
    label(top, "met1", "d8b", snap((gate_a[0] + drain[0]) / 2), drain[1])
    label(top, "met1", "mux", devices_x + geometry["mux"][0], devices_y + geometry["mux"][1])
    return top


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/coqdiv8_outmux.gds"
    build()
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    layout.write(target)
