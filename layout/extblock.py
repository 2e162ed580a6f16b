import sys

import klayout.db as db

# Magic leaves EXTBlock (111/0) out of the GDS it writes, so its own GDS reader and the kit's
# decks would not see the rppd resistors. It is drawn here as Magic's output rules define it:
# the resistor's whole poly (body on PolyRes, 128/0, and its heads) grown by 0.18 um, with
# gaps under 0.31 um closed.
POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    body = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    resistors = (poly + body).merged().interacting(body)
    grow = round(0.18 / layout.dbu)
    close = round(0.155 / layout.dbu)
    block = resistors.sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    return block.count()


if __name__ == "__main__":
    for path in sys.argv[1:]:
        print(f"{path}: {add_extblock(path)} EXTBlock shapes")
