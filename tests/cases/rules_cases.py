"""Synthetic layouts for tests/test_rules.py, written as GDS at test time (coordinates in um)."""

import klayout.db as db

LAYERS = {"Activ": (1, 0), "nSD:block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
          "PWell:block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}


def tie(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2)), ("pSD", (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


# A Metal1 line far from everything, so that the metal rules have shapes to run on
SPARE_METAL = [("Metal1", (0, -20, 10, -19.8))]

# Clean: two ties, N+ at 6 um and at 19.99 um from the first and N+ within reach of the second
# alone; none of these count although farther than 20 um from a tie: an N+ well tap and P+ in
# the NWell, Activ under nSD:block and Activ in PWell:block. Every wide-line space is exactly
# at its limit.
CLEAN = (tie(0, 0, 2, 40) + nplus(5, 5, 8, 7) + nplus(20, 30, 21.99, 31)
         + tie(60, 0, 62, 40) + nplus(65, 5, 66, 6)
         + [("NWell", (30, 0, 50, 40))] + tie(35, 5, 38, 7) + nplus(32, 30, 34, 32)
         + nplus(30, 70, 31, 71) + [("nSD:block", (29.9, 69.9, 31.1, 71.1))]
         + nplus(40, 70, 41, 71) + [("PWell:block", (39, 69, 42, 72))]
         + [("Metal1", (0, 50, 20, 51)), ("Metal1", (0, 51.22, 20, 51.42)),
            ("Metal2", (0, 50, 20, 50.5)), ("Metal2", (0, 50.74, 20, 50.94)),
            ("Metal3", (0, 60, 20, 72)), ("Metal3", (0, 72.6, 20, 84.6)),
            ("Metal5", (0, 50, 20, 50.4)), ("Metal5", (0, 50.64, 20, 51)),
            ("TopMetal2", (0, 100, 60, 106)), ("TopMetal2", (0, 111, 60, 117))])

CASES = {
    "clean": CLEAN,

    # LU.b: the whole N+ beyond (near edge 25 um, far edge 26 um), a strip from 15 to 25 um, a
    # far edge 10 nm beyond, and far corners diagonal to a small tap at 18.385 and 21.213 um
    "tie_far": tie(0, 0, 1, 40) + nplus(26, 10, 27, 11) + SPARE_METAL,
    "tie_partly": tie(0, 0, 1, 40) + nplus(16, 10, 26, 11) + SPARE_METAL,
    "tie_worst_first": tie(0, 0, 1, 60) + nplus(26, 10, 27, 11) + nplus(22, 40, 23, 41)
    + SPARE_METAL,
    "tie_worst_last": tie(0, 0, 1, 60) + nplus(22, 10, 23, 11) + nplus(26, 40, 27, 41)
    + SPARE_METAL,
    "tie_just_over": tie(0, 0, 2, 40) + nplus(20, 30, 22.01, 31) + SPARE_METAL,
    "tie_diagonal_in": tie(0, 0, 1, 1) + nplus(13, 13, 14, 14) + SPARE_METAL,
    "tie_diagonal_out": tie(0, 0, 1, 1) + nplus(15, 15, 16, 16) + SPARE_METAL,
    "no_tie": nplus(5, 5, 8, 7) + SPARE_METAL,
    "no_activ": SPARE_METAL,

    # Wide-line space, one rule each: 0.15 on Metal1, 0.22 on Metal3, 0.5 between 12 um
    # lines on Metal2, 4 um on TopMetal2
    "m1_close": [("Metal1", (0, 0, 10, 1)), ("Metal1", (0, 1.15, 10, 1.35))],
    "m3_close": [("Metal3", (0, 0, 10, 0.5)), ("Metal3", (0, 0.72, 10, 0.92))],
    "m2_wide10": [("Metal2", (0, 0, 20, 12)), ("Metal2", (0, 12.5, 20, 24.5))],
    "tm2_close": [("TopMetal2", (0, 0, 60, 6)), ("TopMetal2", (0, 10, 60, 16))],

    # Not flagged: lines exactly 0.3 and 0.39 um wide at their minimum space, and a 0.1 um
    # space to a wide line over runs of 0.8 and exactly 1 um
    "narrow": [("Metal1", (0, 0, 10, 0.3)), ("Metal1", (0, 0.48, 10, 0.78)),
               ("Metal2", (0, 0, 10, 0.39)), ("Metal2", (0, 0.6, 10, 0.99))],
    "short_run": [("Metal1", (0, 0, 5, 1)), ("Metal1", (4.2, 1.1, 10, 1.3)),
                  ("Metal1", (0, 10, 5, 11)), ("Metal1", (4, 11.1, 10, 11.3))],
    "run_over": [("Metal1", (0, 0, 5, 1)), ("Metal1", (3.9, 1.1, 10, 1.3))],

    # Two Metal1 spaces of 0.2 and 0.15 um, the worse one first and last
    "m1_worst_first": [("Metal1", (0, 0, 10, 1)), ("Metal1", (0, 1.15, 10, 1.35)),
                       ("Metal1", (0, 10, 10, 11)), ("Metal1", (0, 11.2, 10, 11.4))],
    "m1_worst_last": [("Metal1", (0, 10, 10, 11)), ("Metal1", (0, 11.15, 10, 11.35)),
                      ("Metal1", (0, 0, 10, 1)), ("Metal1", (0, 1.2, 10, 1.4))],
}


def write(path, shapes, cell="flaramp"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(path)
    return path


def write_two_tops(path):
    layout = db.Layout()
    for name in ("flaramp", "spare"):
        layout.create_cell(name).shapes(layout.layer(*LAYERS["Metal1"])).insert(
            db.DBox(0, 0, 10, 1))
    layout.write(path)
    return path


def write_hierarchical(path):
    """tie_far with the N+ and a Metal1 pair 0.15 um apart in a subcell placed at (20, 5)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("flaramp")
    device = layout.create_cell("device")
    for layer, box in tie(0, 0, 1, 40):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    for layer, box in nplus(6, 5, 7, 6) + [("Metal1", (0, 10, 10, 11)),
                                            ("Metal1", (0, 11.15, 10, 11.35))]:
        device.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(20, 5))))
    layout.write(path)
    return path
