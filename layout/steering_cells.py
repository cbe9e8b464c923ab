"""Leesteer steering cells layout"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import source_matrix  # noqa: E402

NETLIST = "ip/steering_cells.sp"
COLUMNS = 36

# Device geometry of the kit's nmos PCell in um, from the left edge of its Activ
STRIP_OFFSET = 0.15
GATE_OFFSET = 0.34
STRIP_SPACE = 0.38
END_ACTIV = 0.30
STRIP_HALF = 0.08

# Column geometry in um, x measured from a column's left edge
PIN_X = {"p": 0.30, "n": 2.40, "d": 0.40}
TIE = (2.34, 2.64)
TIE_METAL = (2.36, 2.62)
IMPLANT_SPACE = 0.21
TRACK_HALF = 0.10
PAD = 0.145
VIA = 0.19
CONTACT = 0.16
HEAD = 0.45
HEAD_PAD = 0.18
VB2_VIA_STEP = 0.16

# Rows in um, from the bottom edge
TIE_LOW = 1.0
VB2_Y = 2.0
VB2_HALF = 0.2
CASCODE_BOTTOM = 3.05
SWITCH_GAP = 1.2
BAR_RISE = 0.6
TIE_ABOVE_PADS = 0.9
TOP_MARGIN = 1.2
BUS_HALF = 0.5
BUS_OFFSET = 0.75
BUS_VIA_STEP = 0.22
SHIELD = (1.5, 2.0)
EDGE_STRAP = (0.3, 1.3)

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "m2pin": (10, 2), "m3pin": (30, 2),
}


def column_order():
    """Cells left to right in the order of the source matrix's drain labels, None for a dummy."""
    cells = source_matrix.placement()
    slots = source_matrix.tracks(cells)
    label_x = {}
    for cell, places in cells.items():
        if cell == source_matrix.DUMMY:
            continue
        column = min(c for _, c in places)
        label_x[cell] = (column + 1) * source_matrix.PITCH_X + slots[(column, cell)]
    return [None] + sorted(label_x, key=label_x.get) + [None]


def pitch():
    """The matrix's width over the row's columns, on the 5 nm grid."""
    width = (source_matrix.SIZE + 1) * source_matrix.PITCH_X + source_matrix.ACTIVE_W \
        + 2 * source_matrix.SPINE_VSS[1]
    return round(width / COLUMNS / 0.005) * 0.005


def sizes(path=NETLIST):
    """Return {(role, cell): (w, l, ng)} in um, role c, p or n, from the block's subcircuit."""
    found = {}
    for line in open(path):
        match = re.match(r"\s*x([cpn])(\d+)\s+([^$]*)", line, re.I)
        if not match:
            continue
        values = dict(re.findall(r"\b(\w+)=([\d.]+)u?\b", match[3].lower()))
        if "w" in values and "l" in values:
            found[(match[1].lower(), int(match[2]))] = (
                float(values["w"]), float(values["l"]), int(values.get("ng", 1)))
    return found


def active_width(count, length):
    return count * (length + STRIP_SPACE) + END_ACTIV


def strip_offsets(count, length):
    return [STRIP_OFFSET + index * (length + STRIP_SPACE) for index in range(count + 1)]


def gate_offsets(count, length):
    return [GATE_OFFSET + length / 2 + index * (length + STRIP_SPACE) for index in range(count)]


def draw(path):
    # Import the kit here, so the column order needs neither KLayout nor the kit
    import klayout.db as db

    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("steering_cells")
    layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(name, x, y):
        box(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(name, x1, y1, x2, y2, text):
        box(name, x1, y1, x2, y2)
        top.shapes(layer[name]).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def rail(x, y1, y2):
        box("m2", x - TRACK_HALF, y1, x + TRACK_HALF, y2)

    def land(x, y):
        """Drop a Metal1 strip onto Metal2 with a padded via."""
        box("m1", x - PAD, y - PAD, x + PAD, y + PAD)
        box("m2", x - PAD, y - PAD, x + PAD, y + PAD)
        cut("via1", x, y)

    order = column_order()
    step = pitch()
    size = sizes()
    cell_ids = sorted({cell for _, cell in size})
    print(f"steering_cells: pitch {step:.3f} um, {len(size)} devices of {len(cell_ids)} cells read from {NETLIST}")
    unary = {role: size[(role, 3)] for role in "cpn"}

    # Centre the unary pair between the tie strips. A drain strip 0.3 um from a tie strip picks up
    # about 3 fF more than one 0.5 um away, which put the buses 5 % apart.
    def pair_span(cell):
        (_, p_length, p_count), (_, n_length, n_count) = size[("p", cell)], size[("n", cell)]
        return active_width(p_count, p_length) + active_width(n_count, n_length) - END_ACTIV

    room = (TIE[1] - step + IMPLANT_SPACE, TIE[0] - IMPLANT_SPACE)
    switch_left = round((room[0] + room[1] - pair_span(3)) / 2 / 0.005) * 0.005
    cascode_left = PIN_X["d"] - STRIP_OFFSET
    for cell in cell_ids:
        _, length, count = size[("c", cell)]
        for name, left, span in (("pair", switch_left, pair_span(cell)),
                                 ("cascode", cascode_left, active_width(count, length))):
            if left < room[0] or left + span > room[1]:
                raise ValueError(f"the {name} of cell {cell} spans {span:.2f} um, "
                                 f"more than the {room[1] - room[0]:.2f} um between the tie strips")

    # Stack the rows up the column
    cascode_top = CASCODE_BOTTOM + max(w for (r, _), (w, _, _) in size.items() if r == "c")
    bar_y = cascode_top + BAR_RISE
    switch_height = max(w for (r, _), (w, _, _) in size.items() if r in "pn")
    switch_bottom = cascode_top + SWITCH_GAP
    middle = switch_bottom + switch_height / 2
    pad_high = switch_bottom + switch_height + HEAD
    tie_high = pad_high + TIE_ABOVE_PADS
    top_edge = tie_high + TOP_MARGIN
    bus_y = {"outp": middle - BUS_OFFSET, "outn": middle + BUS_OFFSET}
    right = COLUMNS * step

    variants = {}
    vb2_end = 0.0

    def device(x, y, width, length, count):
        """Place one PCell with its Activ's lower left corner at (x, y)."""
        key = (width, length, count)
        if key not in variants:
            print(f"steering_cells: making nmos {width} / {length} um, {count} finger(s)")
            variants[key] = layout.create_cell("nmos", "SG13_dev", {
                "w": f"{width}u", "l": f"{length}u", "ng": str(count), "ws": f"{round(width / count, 3)}u"})
        top.insert(db.DCellInstArray(variants[key].cell_index(), db.DTrans(x, y)))

    def heads(xs, length, edge, direction):
        """Run every gate past its Activ to a contacted Metal1 pad, and join the pads; return the pad y."""
        y = edge + direction * HEAD
        half = max(length, CONTACT + 0.14) / 2
        for x in xs:
            box("poly", x - half, edge, x + half, y + direction * (CONTACT / 2 + 0.07))
            box("cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        box("m1", xs[0] - PAD, y - HEAD_PAD, xs[-1] + PAD, y + HEAD_PAD)
        return y

    print(f"steering_cells: drawing {COLUMNS} columns")
    for column, cell in enumerate(order):
        x0 = column * step
        dummy = cell is None
        plan = unary if dummy else {role: size[(role, cell)] for role in "cpn"}

        # Place the cascode with its first strip on the dK track
        c_width, c_length, c_count = plan["c"]
        c_left = x0 + cascode_left
        device(c_left, CASCODE_BOTTOM, *plan["c"])
        c_strips = [c_left + offset for offset in strip_offsets(c_count, c_length)]
        c_nets = ["d" if index % 2 == 0 else "v2" for index in range(len(c_strips))]
        c_gates = [c_left + offset for offset in gate_offsets(c_count, c_length)]
        c_pad_y = heads(c_gates, c_length, CASCODE_BOTTOM, -1)

        # Place both switches on one Activ, centred on the buses, sharing the v2 strip between them
        p_width, p_length, p_count = plan["p"]
        n_width, n_length, n_count = plan["n"]
        p_left = x0 + switch_left
        n_left = p_left + active_width(p_count, p_length) - END_ACTIV
        p_bottom = middle - p_width / p_count / 2
        n_bottom = middle - n_width / n_count / 2
        device(p_left, p_bottom, *plan["p"])
        device(n_left, n_bottom, *plan["n"])
        s_strips = [p_left + offset for offset in strip_offsets(p_count, p_length)]
        s_nets = ["outp" if (p_count - index) % 2 else "v2" for index in range(len(s_strips))]
        s_bottoms = [p_bottom] * len(s_strips)
        n_offsets = strip_offsets(n_count, n_length)[1:]
        s_strips += [n_left + offset for offset in n_offsets]
        s_nets += ["outn" if index % 2 else "v2" for index in range(1, len(n_offsets) + 1)]
        s_bottoms += [n_bottom] * len(n_offsets)
        p_gates = [p_left + offset for offset in gate_offsets(p_count, p_length)]
        n_gates = [n_left + offset for offset in gate_offsets(n_count, n_length)]
        p_pad_y = heads(p_gates, p_length, p_bottom + p_width / p_count, 1)
        n_pad_y = heads(n_gates, n_length, n_bottom + n_width / n_count, 1)

        # Join the cascode drain and the switch sources on a Metal1 bar
        v2_xs = []
        for x, net in zip(c_strips, c_nets):
            if net == "v2":
                box("m1", x - STRIP_HALF, CASCODE_BOTTOM + c_width / c_count - 0.1, x + STRIP_HALF, bar_y)
                v2_xs.append(x)
        for x, net, bottom in zip(s_strips, s_nets, s_bottoms):
            if net == "v2":
                box("m1", x - STRIP_HALF, bar_y, x + STRIP_HALF, bottom + 0.1)
                v2_xs.append(x)
        box("m1", min(v2_xs) - STRIP_HALF, bar_y - TRACK_HALF, max(v2_xs) + STRIP_HALF, bar_y + TRACK_HALF)

        # Draw the column's tie strip, contacted along its length
        tie_x = x0 + (TIE[0] + TIE[1]) / 2
        box("activ", x0 + TIE[0], TIE_LOW, x0 + TIE[1], tie_high)
        box("psd", x0 + TIE[0] - 0.03, TIE_LOW, x0 + TIE[1] + 0.03, tie_high)
        box("m1", x0 + TIE_METAL[0], TIE_LOW, x0 + TIE_METAL[1], tie_high)
        y = TIE_LOW + 0.5
        while y + 0.5 < tie_high:
            box("cont", tie_x - CONTACT / 2, y - CONTACT / 2, tie_x + CONTACT / 2, y + CONTACT / 2)
            y += 0.5

        # Tap both shields from the tie strip
        for side in (-1, 1):
            y = middle + side * (SHIELD[0] + SHIELD[1]) / 2
            box("m2", tie_x - PAD, y - 0.3, tie_x + PAD, y + 0.3)
            cut("via1", tie_x, y)
            cut("via2", tie_x, y)

        if dummy:
            # Tie every strip and gate to vss
            for strips, y in ((c_strips, CASCODE_BOTTOM + 1.0), (s_strips, p_bottom + 1.0)):
                for x in strips:
                    land(x, y)
                box("m2", strips[0] - PAD, y - PAD, tie_x + PAD, y + PAD)
                cut("via1", tie_x, y)
            box("m1", c_gates[0] - PAD, TIE_LOW, c_gates[0] + PAD, c_pad_y)
            box("m1", p_gates[0] - PAD, p_pad_y - HEAD_PAD, x0 + TIE_METAL[1], p_pad_y + HEAD_PAD)
            continue

        # Run dK up into the cascode source
        d_xs = [x for x, net in zip(c_strips, c_nets) if net == "d"]
        d_y = CASCODE_BOTTOM + 0.3
        for x in d_xs:
            land(x, d_y)
        box("m2", min(d_xs) - PAD, d_y - PAD, max(d_xs) + PAD, d_y + PAD)
        rail(x0 + PIN_X["d"], 0, d_y)
        label("m2pin", x0 + PIN_X["d"] - TRACK_HALF, 0, x0 + PIN_X["d"] + TRACK_HALF, 0.5, f"d{cell}")

        # Tap the vb2 line below the cascode gate
        vb2_x = c_gates[-1] + VB2_VIA_STEP
        vb2_end = max(vb2_end, vb2_x)
        box("m1", c_gates[-1], c_pad_y - HEAD_PAD, vb2_x + PAD, c_pad_y + HEAD_PAD)
        box("m2", vb2_x - PAD, VB2_Y - PAD, vb2_x + PAD, c_pad_y + PAD)
        cut("via1", vb2_x, c_pad_y)
        cut("via2", vb2_x, VB2_Y)

        # Drop each switch drain onto its bus with a stacked pair of vias
        for x, net in zip(s_strips, s_nets):
            if net == "v2":
                continue
            y = bus_y[net]
            box("m1", x - PAD, y - BUS_VIA_STEP - PAD, x + PAD, y + BUS_VIA_STEP + PAD)
            box("m2", x - PAD, y - BUS_VIA_STEP - PAD, x + PAD, y + BUS_VIA_STEP + PAD)
            for offset in (-BUS_VIA_STEP, BUS_VIA_STEP):
                cut("via1", x, y + offset)
                cut("via2", x, y + offset)

        # Take both gates up to the driver bank's swp and swn tracks at the top edge
        for net, gates, y in (("p", p_gates, p_pad_y), ("n", n_gates, n_pad_y)):
            gate_x = gates[0] if net == "p" else gates[-1]
            pin_x = x0 + PIN_X[net]
            cut("via1", gate_x, y)
            box("m2", min(gate_x - PAD, pin_x - TRACK_HALF), y - PAD,
                max(gate_x + PAD, pin_x + TRACK_HALF), y + PAD)
            rail(pin_x, y - PAD, top_edge)
            label("m2pin", pin_x - TRACK_HALF, top_edge - 0.5, pin_x + TRACK_HALF, top_edge, f"sw{net}{cell}")

    # Draw the substrate ties along the bottom and top of the row
    ties = (TIE_LOW, tie_high)
    for y in ties:
        box("m1", -EDGE_STRAP[1], y - 0.3, right + EDGE_STRAP[1], y + 0.3)
        box("activ", -EDGE_STRAP[1] + 0.1, y - 0.2, right + EDGE_STRAP[1] - 0.1, y + 0.2)
        box("psd", -EDGE_STRAP[1] + 0.02, y - 0.28, right + EDGE_STRAP[1] - 0.02, y + 0.28)
        x = -EDGE_STRAP[1] + 0.22
        while x + CONTACT <= right + EDGE_STRAP[1] - 0.22:
            box("cont", x, y - CONTACT / 2, x + CONTACT, y + CONTACT / 2)
            x += 0.5

    # Draw the vss straps at both ends
    for low, high in ((-EDGE_STRAP[1], -EDGE_STRAP[0]), (right + EDGE_STRAP[0], right + EDGE_STRAP[1])):
        box("m2", low, TIE_LOW - 0.3, high, tie_high + 0.3)
        centre = (low + high) / 2
        for y in ties:
            for offset in (-0.21, 0.21):
                cut("via1", centre + offset, y)
        for side in (-1, 1):
            y = middle + side * (SHIELD[0] + SHIELD[1]) / 2
            for offset in (-0.21, 0.21):
                cut("via2", centre + offset, y)
    label("m2pin", -EDGE_STRAP[1], TIE_LOW - 0.3, -EDGE_STRAP[0], TIE_LOW + 0.2, "vss")

    # Draw the bus pair between its vss shields
    for net, y in bus_y.items():
        box("m3", 0, y - BUS_HALF, right, y + BUS_HALF)
        label("m3pin", right / 2 - 0.5, y - BUS_HALF, right / 2 + 0.5, y + BUS_HALF, net)
    for side in (-1, 1):
        box("m3", -EDGE_STRAP[1], middle + side * SHIELD[0], right + EDGE_STRAP[1], middle + side * SHIELD[1])

    # Draw the vb2 line with its pin at the left end
    box("m3", -EDGE_STRAP[1], VB2_Y - VB2_HALF, vb2_end + 0.2, VB2_Y + VB2_HALF)
    label("m3pin", -EDGE_STRAP[1], VB2_Y - VB2_HALF, -EDGE_STRAP[1] + 0.5, VB2_Y + VB2_HALF, "vb2")

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    bbox = top.dbbox()
    print(f"steering_cells: wrote {path}, {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/steering_cells.gds")
