"""LEF abstracts of the drawn tops, read back from their GDS.

    python3 layout/lef.py build/gds build/lef tobresonread [osc_front]

Each port is the pin box under its label, on its own metal. Every other shape of li1 and
met1-met4 goes into OBS, so all metal lies under a PIN or an obstruction. The size is the
cell's bounding box. Shapes keep the GDS cell's coordinates, and ORIGIN moves its lower
left corner to 0 0.
"""
import os
import sys

import klayout.db as kdb

METALS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20),
          "met4": (71, 20)}
PINS = {"met1": ((68, 16), (68, 5)), "met2": ((69, 16), (69, 5)),
        "met3": ((70, 16), (70, 5)), "met4": ((71, 16), (71, 5))}
POWER = {"vdd": "POWER", "vss": "GROUND"}


def rects(region, dbu):
    """The region as rectangles in um."""
    out = []
    for poly in region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        box = poly.bbox()
        if poly.area() != box.area():
            raise SystemExit(f"lef: a non-rectangular piece at {box}")
        out.append(tuple(round(v * dbu, 3) for v in (box.left, box.bottom, box.right, box.top)))
    return sorted(out)


def abstract(gds, name):
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(name)
    if top is None:
        raise SystemExit(f"lef: no cell {name} in {gds}")
    dbu = ly.dbu
    bbox = top.bbox()

    pins = {}
    pin_area = {m: kdb.Region() for m in METALS}
    for metal, (pin_layer, label_layer) in PINS.items():
        li = ly.find_layer(*label_layer)
        pi = ly.find_layer(*pin_layer)
        if li is None or pi is None:
            continue
        boxes = kdb.Region(top.begin_shapes_rec(pi))
        for shape in top.shapes(li).each():
            if not shape.is_text():
                continue
            text = shape.text
            where = kdb.Box(text.trans.disp, text.trans.disp).enlarged(1, 1)
            hit = boxes.interacting(kdb.Region(where))
            if hit.is_empty():
                raise SystemExit(f"lef: label {text.string} on {metal} has no pin box under it")
            pins.setdefault(text.string, []).append((metal, rects(hit, dbu)))
            pin_area[metal] += hit
    if not pins:
        raise SystemExit(f"lef: {name} has no labelled pins")

    lines = ["VERSION 5.7 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "",
             f"MACRO {name}", "  CLASS BLOCK ;",
             f"  ORIGIN {-bbox.left * dbu:.3f} {-bbox.bottom * dbu:.3f} ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {bbox.width() * dbu:.3f} BY {bbox.height() * dbu:.3f} ;"]
    for pin in sorted(pins):
        use = POWER.get(pin, "ANALOG")
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {use} ;"]
        for metal, boxes in pins[pin]:
            lines += ["    PORT", f"      LAYER {metal} ;"]
            lines += [f"        RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;" for a, b, c, d in boxes]
            lines += ["    END"]
        lines += [f"  END {pin}"]
    lines += ["  OBS"]
    for metal, layer in METALS.items():
        index = ly.find_layer(*layer)
        if index is None:
            continue
        rest = kdb.Region(top.begin_shapes_rec(index)) - pin_area[metal]
        boxes = rects(rest, dbu)
        if boxes:
            lines += [f"    LAYER {metal} ;"]
            lines += [f"      RECT {a:.3f} {b:.3f} {c:.3f} {d:.3f} ;" for a, b, c, d in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: lef.py GDS_DIR LEF_DIR CELL [CELL ...]")
    gds_dir, lef_dir, cells = argv[0], argv[1], argv[2:]
    os.makedirs(lef_dir, exist_ok=True)
    for name in cells:
        text = abstract(os.path.join(gds_dir, f"{name}.gds"), name)
        with open(os.path.join(lef_dir, f"{name}.lef"), "w") as fh:
            fh.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
