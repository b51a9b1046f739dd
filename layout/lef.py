import sys

import klayout.db as db

# METALS
# (drawing, label) GDS layers and the LEF name of each routing layer
METALS = {"li1": ((67, 20), (67, 5)), "met1": ((68, 20), (68, 5)), "met2": ((69, 20), (69, 5)),
          "met3": ((70, 20), (70, 5)), "met4": ((71, 20), (71, 5)), "met5": ((72, 20), (72, 5))}
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}
OUTPUTS = ("div_out", "cnt_clk")


class LefError(Exception):
    pass


def rectangles(region):
    # Manhattan polygons split into rectangles
    boxes = []
    for polygon in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not polygon.is_box():
            raise LefError(f"a shape is not Manhattan: {polygon}")
        boxes.append(polygon.bbox())
    return boxes


def rect_lines(layer, boxes, dbu):
    lines = [f"      LAYER {layer} ;"]
    for box in boxes:
        lines.append(f"        RECT {box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f} ;")
    return lines


def abstract(gds, pins):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds} has {len(tops)} top cells, not one")
    top = tops[0]
    box = top.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"the top cell's lower left corner is at {box.left}, {box.bottom}, not at the origin")
    dbu = layout.dbu

    # PIN SHAPES
    # A pin is the top cell's own metal under its label.
    found, pin_regions = {}, {name: db.Region() for name in METALS}
    for name, (drawing, text_layer) in METALS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        own = db.Region(top.shapes(layout.layer(*drawing))).merged()
        for shape in top.shapes(index).each():
            if not shape.is_text() or shape.text_string not in pins:
                continue
            point = shape.text.trans.disp
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            under = own.interacting(spot)
            if under.is_empty():
                raise LefError(f"the label {shape.text_string} on {name} lies on none of the top cell's own {name}")
            found.setdefault(shape.text_string, []).append((name, under))
            pin_regions[name] += under
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise LefError(f"no label in the top cell for {', '.join(missing)}")

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}", "  CLASS BLOCK ;", f"  FOREIGN {top.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {box.width() * dbu:.3f} BY {box.height() * dbu:.3f} ;", "  SYMMETRY X Y ;"]
    for pin in pins:
        use = SUPPLIES.get(pin, "SIGNAL")
        direction = "INOUT" if pin in SUPPLIES else "OUTPUT" if pin in OUTPUTS else "INPUT"
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in found[pin]:
            lines += rect_lines(layer, rectangles(region.merged()), dbu)
        lines += ["    END", f"  END {pin}"]

    # OBSTRUCTIONS
    # Every other piece of metal, in the whole hierarchy
    lines.append("  OBS")
    for name, (drawing, _) in METALS.items():
        index = layout.find_layer(*drawing)
        if index is None:
            continue
        rest = db.Region(top.begin_shapes_rec(index)).merged() - pin_regions[name]
        if not rest.is_empty():
            lines += rect_lines(name, rectangles(rest), dbu)
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        print("usage: lef.py GDS LEF PIN...", file=sys.stderr)
        sys.exit(2)
    try:
        text = abstract(sys.argv[1], sys.argv[3:])
    except (LefError, RuntimeError) as error:
        print(f"lef: {error}", file=sys.stderr)
        sys.exit(1)
    with open(sys.argv[2], "w") as stream:
        stream.write(text)
