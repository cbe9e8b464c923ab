"""Leesteer source matrix layout"""

import os
import sys

SIZE = 16
UNARY = list(range(3, 34))
DUMMY = "dummy"

# Unary cells land on column pair (c, 15 - c). Successive thermometer cells alternate between
# outer and inner pairs, so a bowl-shaped gradient does not pile up along the code.
PAIR_ORDER = [0, 7, 1, 6, 2, 5, 3, 4]

# Rows of a column taken by four cells A, B, C, D (bottom half, then top half reversed), so each
# cell's units in one column already have their centroid on the middle row
QUAD_ROWS = [[0, 4, 11, 15], [1, 5, 10, 14], [2, 6, 9, 13], [3, 7, 8, 12]]
CENTRE_ROWS = [[0, 3, 12, 15], [1, 4, 11, 14], [2, 5, 10, 13]]


def placement():
    """Return {cell: [(row, column), ...]} for the 16 x 16 array (row 0 at the bottom)."""
    pairs = {pair: [] for pair in range(8)}
    capacity = {pair: (3 if pair == 7 else 4) for pair in range(8)}
    waiting = list(UNARY)
    while waiting:
        for pair in PAIR_ORDER:
            if waiting and len(pairs[pair]) < capacity[pair]:
                pairs[pair].append(waiting.pop(0))

    cells = {}

    # Fill the outer pairs
    for pair in range(7):
        for cell, rows in zip(pairs[pair], QUAD_ROWS):
            cells[cell] = [(row, pair) for row in rows] + [(15 - row, 15 - pair) for row in rows]

    # Fill the middle pair around the binary cells
    for cell, rows in zip(pairs[7], CENTRE_ROWS):
        cells[cell] = [(row, 7) for row in rows] + [(15 - row, 8) for row in rows]

    # Place the binary cells and the spare unit at the centre
    cells[0] = [(7, 7)]
    cells[1] = [(9, 7), (6, 8)]
    cells[2] = [(6, 7), (8, 7), (7, 8), (9, 8)]
    cells[DUMMY] = [(8, 8)]
    return cells


# Geometry in um; a site's origin is the lower left corner of its device's Activ
PITCH_X = 5.2
PITCH_Y = 5.1
ACTIVE_W = 4.68
ACTIVE_H = 3.0
SOURCE_STRIP = (0.07, 0.23)
DRAIN_STRIP = (4.45, 4.61)
GATE = (0.34, 4.34)
GATE_STRAP = (-0.72, -0.40)
GATE_CONTACT = (-0.62, -0.46)
POLY_BOTTOM = -0.69
VSS_STRAP = (3.45, 4.05)
TAP_ACTIVE = (3.55, 3.95)
TAP_CONTACT = (3.67, 3.83)
TAP_IMPLANT = (3.47, 4.03)
DRAIN_JOG = (1.35, 1.65)
SLOT_SPAN = (1.0, 3.5)
MAX_TRACKS = 6
TRACK_HALF = 0.13
VIA = 0.19
BUS_PITCH = 0.5
BUS_HALF = 0.13
SPINE_VB1 = (0.6, 1.0)
SPINE_VSS = (1.3, 2.1)

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m2pin": (10, 2),
}


def site_origin(row, column):
    """Origin of a site of the 18 x 18 grid (ring included)."""
    return column * PITCH_X, row * PITCH_Y


def tracks(cells):
    """Return {(column, cell): x offset in its site} of the drain tracks of every array column."""
    offsets = {}
    for column in range(SIZE):
        present = sorted({cell for cell, places in cells.items()
                          if cell != DUMMY and any(c == column for _, c in places)})
        if len(present) > MAX_TRACKS:
            raise ValueError(f"column {column} needs {len(present)} drain tracks")

        # Spread the tracks over the site to keep their coupling low
        step = (SLOT_SPAN[1] - SLOT_SPAN[0]) / max(len(present) - 1, 1)
        for index, cell in enumerate(present):
            offsets[(column, cell)] = round(SLOT_SPAN[0] + step * index, 2)
    return offsets


def draw(path):
    # Import the kit here, so the placement test needs neither KLayout nor the kit
    import klayout.db as db

    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("source_matrix")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(name, x, y):
        box(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(x1, y1, x2, y2, text):
        box("m2pin", x1, y1, x2, y2)
        top.shapes(layer["m2pin"]).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    # Make the unit device once
    print("source_matrix: making the unit PCell")
    unit = layout.create_cell("nmos", "SG13_dev", {"w": "3u", "l": "4u", "ng": "1", "ws": "3u"})

    cells = placement()
    owner = {place: cell for cell, places in cells.items() for place in places}
    slots = tracks(cells)
    grid = SIZE + 2
    left = -SPINE_VSS[1]
    right = (grid - 1) * PITCH_X + ACTIVE_W + SPINE_VSS[1]

    # Place the units, ring included
    print(f"source_matrix: placing {grid * grid} units")
    for row in range(grid):
        for column in range(grid):
            x, y = site_origin(row, column)
            top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, y)))

            # Extend the gate down to its contacts
            box("poly", x + GATE[0], y + POLY_BOTTOM, x + GATE[1], y)
            contact = x + GATE[0] + 0.11
            while contact + 0.16 <= x + GATE[1] - 0.07:
                box("cont", contact, y + GATE_CONTACT[0], contact + 0.16, y + GATE_CONTACT[1])
                contact += 0.34

            # Join the source to the vss strap above
            box("m1", x + SOURCE_STRIP[0], y + ACTIVE_H, x + SOURCE_STRIP[1], y + VSS_STRAP[0] + 0.1)

            array = (row - 1, column - 1)
            cell = owner.get(array, DUMMY) if 0 < row <= SIZE and 0 < column <= SIZE else DUMMY
            if cell == DUMMY:
                # Tie gate and drain to the source
                box("m1", x, y + GATE_STRAP[0], x + ACTIVE_W, y + GATE_STRAP[1])
                box("m1", x + SOURCE_STRIP[0], y + GATE_STRAP[1] - 0.1, x + SOURCE_STRIP[1], y)
                box("m1", x + DRAIN_STRIP[0], y + GATE_STRAP[1] - 0.1, x + DRAIN_STRIP[1], y)
                continue

            # Run the drain over its own gate to the cell's track
            track = x + slots[(array[1], cell)]
            box("m1", track - 0.15, y + DRAIN_JOG[0], x + DRAIN_STRIP[1], y + DRAIN_JOG[1])
            cut("via1", track, y + (DRAIN_JOG[0] + DRAIN_JOG[1]) / 2)

    # Draw the vb1 gate straps, split around the spare unit
    spare_row, spare_column = cells[DUMMY][0]
    for row in range(1, SIZE + 1):
        y = row * PITCH_Y
        spans = [(1, SIZE)]
        if row - 1 == spare_row:
            spans = [(1, spare_column), (spare_column + 2, SIZE)]
        for first, last in spans:
            box("m1", first * PITCH_X + 0.3, y + GATE_STRAP[0], last * PITCH_X + 4.4, y + GATE_STRAP[1])

    # Draw the substrate ties under the vss straps
    for row in range(grid):
        y = row * PITCH_Y
        box("m1", left, y + VSS_STRAP[0], right, y + VSS_STRAP[1])
        box("activ", 0, y + TAP_ACTIVE[0], right - SPINE_VSS[1], y + TAP_ACTIVE[1])
        box("psd", -0.08, y + TAP_IMPLANT[0], right - SPINE_VSS[1] + 0.08, y + TAP_IMPLANT[1])
        contact = 0.12
        while contact + 0.16 <= right - SPINE_VSS[1] - 0.12:
            box("cont", contact, y + TAP_CONTACT[0], contact + 0.16, y + TAP_CONTACT[1])
            contact += 0.5

    # Draw the spines on both sides
    edge = (grid - 1) * PITCH_X + ACTIVE_W
    top_y = (grid - 1) * PITCH_Y + VSS_STRAP[1]
    bottom_y = VSS_STRAP[0]
    vb1_top = SIZE * PITCH_Y + GATE_STRAP[1]
    vb1_bottom = PITCH_Y + GATE_STRAP[0]
    for spine_vss, spine_vb1, inner in (
        ((-SPINE_VSS[1], -SPINE_VSS[0]), (-SPINE_VB1[1], -SPINE_VB1[0]), PITCH_X + 0.45),
        ((edge + SPINE_VSS[0], edge + SPINE_VSS[1]), (edge + SPINE_VB1[0], edge + SPINE_VB1[1]),
         SIZE * PITCH_X + 4.15),
    ):
        box("m2", spine_vss[0], bottom_y, spine_vss[1], top_y)
        box("m2", spine_vb1[0], vb1_bottom, spine_vb1[1], vb1_top)
        for row in range(grid):
            y = row * PITCH_Y + (VSS_STRAP[0] + VSS_STRAP[1]) / 2
            for offset in (-0.21, 0.21):
                cut("via1", (spine_vss[0] + spine_vss[1]) / 2 + offset, y)
        for row in range(1, SIZE + 1):
            y = row * PITCH_Y + (GATE_STRAP[0] + GATE_STRAP[1]) / 2
            centre = (spine_vb1[0] + spine_vb1[1]) / 2
            reach = 0.15 if inner > centre else -0.15
            box("m2", centre, y - 0.15, inner + reach, y + 0.15)
            cut("via1", inner, y)

    # Bring the drains down to the bottom edge, joining a cell's two columns on a Metal3 bus
    joined = sorted({cell for cell, places in cells.items()
                     if cell != DUMMY and len({c for _, c in places}) > 1}, key=str)
    bus_top = GATE_STRAP[0] - 1.0
    block_bottom = bus_top - BUS_PITCH * len(joined) - 1.0
    bus_y = {cell: bus_top - BUS_PITCH * index for index, cell in enumerate(joined)}
    for cell, places in cells.items():
        if cell == DUMMY:
            continue
        columns = sorted({c for _, c in places})
        xs = [(column + 1) * PITCH_X + slots[(column, cell)] for column in columns]
        for index, (column, x) in enumerate(zip(columns, xs)):
            highest = max(r for r, c in places if c == column)
            y_top = (highest + 1) * PITCH_Y + (DRAIN_JOG[0] + DRAIN_JOG[1]) / 2 + 0.2
            y_end = block_bottom if index == 0 else bus_y[cell] - 0.2
            box("m2", x - TRACK_HALF, y_end, x + TRACK_HALF, y_top)
        if len(columns) > 1:
            box("m3", xs[0] - 0.2, bus_y[cell] - BUS_HALF, xs[-1] + 0.2, bus_y[cell] + BUS_HALF)
            for x in xs:
                cut("via2", x, bus_y[cell])
        label(xs[0] - TRACK_HALF, block_bottom, xs[0] + TRACK_HALF, block_bottom + 0.5, f"d{cell}")

    # Label the supplies on the left spines
    label(-SPINE_VB1[1], vb1_bottom, -SPINE_VB1[0], vb1_bottom + 0.5, "vb1")
    label(-SPINE_VSS[1], bottom_y, -SPINE_VSS[0], bottom_y + 0.5, "vss")

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    bbox = top.dbbox()
    print(f"source_matrix: wrote {path}, {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/source_matrix.gds")
