import sys

import klayout.db as db

GROW_UM = 0.18


# Magic writes rppd without EXTBlock (111/0), and the extractor then finds no
# resistor. Cover each PolyRes body (128/0) and the GatPoly heads (5/0) that
# touch it, grown by 0.18 um, which keeps EXTB.c clean. Bodies that already
# lie inside an EXTBlock (Magic draws one for rsil) are left alone.
def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.layer(128, 0)
    gatpoly = layout.layer(5, 0)
    extblock = layout.layer(111, 0)
    grow = int(round(GROW_UM / layout.dbu))

    count = 0
    for cell in layout.each_cell():
        existing = db.Region(cell.shapes(extblock))
        bodies = db.Region(cell.shapes(polyres)).not_inside(existing)
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(bodies)
        block = ((bodies + heads).merged().sized(grow) + existing).merged()
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(block)
        count += bodies.count()

    layout.write(path)
    return count


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py FILE.gds")
    count = add_extblock(sys.argv[1])
    print(f"extblock: {count} PolyRes bodies covered in {sys.argv[1]}")


if __name__ == "__main__":
    main()
