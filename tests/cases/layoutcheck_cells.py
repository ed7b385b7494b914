#----------------------------------------------------------------------
# layoutcheck_cells.py   small GDS cases of the layout rules
#----------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

# layer    GDS
TAP      = (65, 44)
DIFF     = (65, 20)
POLY     = (66, 20)
LICON    = (66, 44)
LI1      = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA      = (68, 44)
MET2     = (69, 20)
NWELL    = (64, 20)
LI1_TEXT = (67, 5)
MET1_TEXT = (68, 5)
MET2_TEXT = (69, 5)

# cell of 20 x 12 um, in nm
WIDTH, HEIGHT = 20000, 12000
RING = {TAP: (200, 470), LI1: (200, 470), MET1: (170, 500)}
WIRE_START, WIRE_END = 8000, 18000
VIA_X = 19600
OUTPUTS = {"outp": 8000, "outn": 10000}
SHIELD_GAP, SHIELD_WIDTH, WIRE_WIDTH = 200, 200, 300

CASES = {
    "clean":          {},
    "cut_ring":       {"gap": (2000, 3000)},
    "li1_only_ring":  {"ring": (TAP, LI1)},
    "shield_cut_15":  {"shield_from": WIRE_START + 1500},
    "shield_89":      {"shield_from": WIRE_START + 1100},
    "shield_91":      {"shield_from": WIRE_START + 900},
}


def frame(inner, outer):
    """A rectangular ring between two insets from the cell's edge."""
    return db.Region(db.Box(inner, inner, WIDTH - inner, HEIGHT - inner)) - \
        db.Region(db.Box(outer, outer, WIDTH - outer, HEIGHT - outer))


def cell(ring=(TAP, LI1, MET1), gap=None, shield_from=WIRE_START):
    """The layout of one case; gap (y1, y2) cuts the ring's left side on every layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strongarm_sa")

    def shapes(layer):
        return top.shapes(layout.layer(*layer))

    cut = db.Region(db.Box(0, gap[0], 600, gap[1])) if gap else db.Region()

    # ring with contacts every micron along each side
    for layer in ring:
        shapes(layer).insert(frame(*RING[layer]) - cut)
    contacts = db.Region()
    for step in range(1000, WIDTH - 1000, 1000):
        contacts.insert(db.Box(step, 250, step + 170, 420))
        contacts.insert(db.Box(step, HEIGHT - 420, step + 170, HEIGHT - 250))
    for step in range(1000, HEIGHT - 1000, 1000):
        contacts.insert(db.Box(250, step, 420, step + 170))
        contacts.insert(db.Box(WIDTH - 420, step, WIDTH - 250, step + 170))
    contacts -= cut
    if LI1 in ring:
        shapes(LICON).insert(contacts)
    if MET1 in ring:
        shapes(MCON).insert(contacts)
    shapes(LI1_TEXT).insert(db.Text("vss", db.Trans(335, 6000)))
    if MET1 in ring:
        shapes(MET1_TEXT).insert(db.Text("vss", db.Trans(335, 7000)))

    # a transistor and a well tap inside
    shapes(DIFF).insert(db.Box(3000, 3000, 5000, 4000))
    shapes(POLY).insert(db.Box(3900, 2800, 4100, 4200))
    shapes(NWELL).insert(db.Box(5800, 2800, 6700, 3700))
    shapes(TAP).insert(db.Box(6000, 3000, 6500, 3500))

    # outputs on metal 2, a vss shield on each side tied down to the ring
    for name, y in OUTPUTS.items():
        shapes(MET2).insert(db.Box(WIRE_START, y, WIRE_END, y + WIRE_WIDTH))
        shapes(MET2_TEXT).insert(db.Text(name, db.Trans(WIRE_START + 500, y + WIRE_WIDTH // 2)))
        below = y - SHIELD_GAP - SHIELD_WIDTH
        above = y + WIRE_WIDTH + SHIELD_GAP
        start_above = shield_from if name == "outp" else WIRE_START
        for bottom, start in ((below, WIRE_START), (above, start_above)):
            shapes(MET2).insert(db.Box(start, bottom, VIA_X + 150, bottom + SHIELD_WIDTH))
            shapes(VIA).insert(db.Box(VIA_X - 75, bottom + 25, VIA_X + 75, bottom + 175))
    return layout


def write(case, path):
    cell(**CASES[case]).write(str(path))
    return Path(path)


def main(argv=None):
    folder = Path((argv or sys.argv[1:] or ["."])[0])
    folder.mkdir(parents=True, exist_ok=True)
    for case in CASES:
        print(write(case, folder / f"{case}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
