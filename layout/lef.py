"""LEF abstract of a drawn block: its size, a pin on each labelled port shape, the other metal as obstruction."""

import klayout.db as db

# GDS layer of each metal, with its pin purpose, and the name that LEF gives it
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]
DRAWING, PIN = 0, 2
SUPPLIES = {"vdd": "POWER", "vss": "GROUND"}


def rectangles(region):
    """Boxes that tile a Manhattan region."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def number(value, dbu):
    return f"{value * dbu:.3f}"


def rect(box, dbu):
    return "RECT " + " ".join(number(value, dbu) for value in (box.left, box.bottom, box.right, box.top)) + " ;"


def port_shapes(layout, cell, ports):
    """{port: [(LEF layer, box)]} from the pin shapes that carry each port's label."""
    found = {port: [] for port in ports}
    for name, gds in METALS:
        index = layout.find_layer(gds, PIN)
        if index is None:
            continue
        shapes = cell.shapes(index)
        labels = [(shape.text_string, shape.text_pos) for shape in shapes.each(db.Shapes.STexts)]
        for shape in shapes.each(db.Shapes.SBoxes | db.Shapes.SPolygons):
            for text, position in labels:
                if text in found and shape.bbox().contains(position):
                    found[text].append((name, shape.bbox()))
    missing = [port for port, shapes in found.items() if not shapes]
    if missing:
        raise RuntimeError(f"{cell.name}: no labelled pin shape for {' '.join(missing)}")
    return found


def write_lef(layout, cell, path, ports, outputs=()):
    """Write the abstract of cell to path. ports are in the schematic's order; outputs are driven, the rest inputs."""
    dbu = layout.dbu
    box = cell.bbox()
    pins = port_shapes(layout, cell, ports)
    lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "UNITS", "  DATABASE MICRONS 1000 ;", "END UNITS", "",
             f"MACRO {cell.name}",
             "  CLASS BLOCK ;",
             f"  FOREIGN {cell.name} {number(0, dbu)} {number(0, dbu)} ;",
             f"  ORIGIN {number(-box.left, dbu)} {number(-box.bottom, dbu)} ;",
             f"  SIZE {number(box.width(), dbu)} BY {number(box.height(), dbu)} ;"]

    for port in ports:
        direction = "INOUT" if port in SUPPLIES else "OUTPUT" if port in outputs else "INPUT"
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;", "    PORT"]
        for name, shape in pins[port]:
            lines += [f"      LAYER {name} ;", f"        {rect(shape, dbu)}"]
        lines += ["    END", f"  END {port}"]

    # every other piece of metal, flattened, with the pin shapes cut out
    lines.append("  OBS")
    for name, gds in METALS:
        index = layout.find_layer(gds, DRAWING)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        for port in ports:
            for layer, shape in pins[port]:
                if layer == name:
                    metal -= db.Region(shape)
        boxes = rectangles(metal)
        if boxes:
            lines.append(f"    LAYER {name} ;")
            lines += [f"      {rect(piece, dbu)}" for piece in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]

    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
