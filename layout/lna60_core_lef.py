# LEF abstract of lna60_core, read from its GDS

import pya

# LEF layer names of the kit's technology LEF, with the GDS layer numbers of drawing and pin
METALS = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
}
DRAWING, PIN, TEXT = 0, 2, 25

# klayout -r exits 0 on SystemExit, so every failure here raises RuntimeError, which exits 1

PORTS = {
    "vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
    "iref": ("INPUT", "ANALOG"), "pd": ("INPUT", "SIGNAL"), "test_en": ("INPUT", "SIGNAL"),
    "sel0": ("INPUT", "SIGNAL"), "sel1": ("INPUT", "SIGNAL"), "sel2": ("INPUT", "SIGNAL"),
    "sel_hi": ("INPUT", "SIGNAL"), "cmp": ("OUTPUT", "SIGNAL"),
    "in": ("INPUT", "ANALOG"), "fb": ("INOUT", "ANALOG"), "x": ("INOUT", "ANALOG"), "y": ("INOUT", "ANALOG"),
    "xs": ("INOUT", "ANALOG"), "s": ("INOUT", "ANALOG"), "o": ("OUTPUT", "ANALOG"),
}


def um(value, dbu):
    return f"{value * dbu:.3f}"


def geometry(region, dbu, indent):
    """A region as LEF rectangles, with any sloped piece as a polygon."""
    lines = []
    pieces = region.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids)
    for polygon in pieces.each():
        if polygon.is_box():
            box = polygon.bbox()
            lines.append(f"{indent}RECT {um(box.left, dbu)} {um(box.bottom, dbu)} {um(box.right, dbu)} {um(box.top, dbu)} ;")
        else:
            points = " ".join(f"{um(point.x, dbu)} {um(point.y, dbu)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def pins(layout, top):
    """Labelled pin boxes of the top cell, by net and LEF layer."""
    found = {}
    for name, number in METALS.items():
        labels = top.shapes(layout.layer(number, TEXT))
        boxes = pya.Region(top.shapes(layout.layer(number, PIN)))
        for shape in labels.each():
            if not shape.is_text():
                continue
            net = shape.text_string
            if net not in PORTS:
                raise RuntimeError(f"lna60_core_lef: label '{net}' on {name} is no port of lna60_core")
            point = pya.Box(shape.text_pos, shape.text_pos).enlarged(1, 1)
            under = boxes.interacting(pya.Region(point))
            if under.is_empty():
                raise RuntimeError(f"lna60_core_lef: label '{net}' on {name} has no pin shape under it")
            found.setdefault(net, []).append((name, under.merged()))
    missing = sorted(set(PORTS) - set(found))
    if missing:
        raise RuntimeError(f"lna60_core_lef: no pin drawn for {', '.join(missing)}")
    return found


def write(gds, path):
    layout = pya.Layout()
    layout.read(gds)
    top = layout.top_cell()
    if top.name != "lna60_core":
        raise RuntimeError(f"lna60_core_lef: {gds} has top cell {top.name}, not lna60_core")
    dbu = layout.dbu
    frame = top.bbox()
    found = pins(layout, top)

    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "MACRO lna60_core",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-frame.left, dbu)} {um(-frame.bottom, dbu)} ;",
        f"  FOREIGN lna60_core {um(frame.left, dbu)} {um(frame.bottom, dbu)} ;",
        f"  SIZE {um(frame.width(), dbu)} BY {um(frame.height(), dbu)} ;",
        "  SYMMETRY X Y ;",
    ]
    for net, (direction, use) in PORTS.items():
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        lines.append("    PORT")
        for layer, region in found[net]:
            lines.append(f"      LAYER {layer} ;")
            lines += geometry(region, dbu, "        ")
        lines += ["    END", f"  END {net}"]

    # every other piece of metal, on every level, as an obstruction
    lines.append("  OBS")
    for name, number in METALS.items():
        metal = pya.Region()
        for datatype in (DRAWING, PIN):
            index = layout.find_layer(number, datatype)
            if index is not None:
                metal += pya.Region(top.begin_shapes_rec(index))
        metal.merge()
        for net_pins in found.values():
            for layer, region in net_pins:
                if layer == name:
                    metal -= region
        if metal.is_empty():
            continue
        lines.append(f"    LAYER {name} ;")
        lines += geometry(metal, dbu, "      ")
    lines += ["  END", "END lna60_core", "", "END LIBRARY", ""]

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


write(gds, lef)  # noqa: F821 (gds and lef come from klayout -rd)
