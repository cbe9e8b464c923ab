"""Leesteer driver bank layout"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import source_matrix  # noqa: E402

NETLIST = "ip/driver_bank.sp"
COLUMNS = 36
BINARY = (0, 1, 2)

# Geometry in um, x offsets measured from a column's left edge
TRACKS = (0.30, 0.72, 1.14, 1.56, 1.98, 2.40)
ACTIVE_LEFT = 0.73
FINGER_MAX = 1.8
BAR = (0.25, 0.55)
GATE_CONTACT = (0.32, 0.48)
PAD = 0.145
VIA = 0.19
TRACK_HALF = 0.10
LINE_HALF = 0.15
GAP_ABOVE = 0.5
GAP_BELOW = 0.2
STUB_RISE = 0.35
RAIL = 0.8
RAIL_MARGIN = 0.35
WELL_GAP = 0.55

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nwell": (31, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
}

# Devices of each region, top to bottom, as (name, gate, source, drain)
DRIVER = {
    "p1": [("xmp0", "sel", "vdd", "selb"), ("xmp4", "qb", "vdd", "q"), ("xmp5", "q", "vdd", "qb")],
    "n1": [("xmn0", "sel", "vss", "selb"), ("xmn4", "qb", "vss", "q"), ("xmn5", "q", "vss", "qb"),
           ("xmn1", "clkb", "sel", "q"), ("xmn2", "clkb", "selb", "qb")],
    "p2": [("xmp6", "pd", "vhi", "head"), ("xmp7", "qb", "head", "swp"), ("xmp8", "q", "head", "swn")],
    "n2": [("xmn7", "qb", "vss", "swp"), ("xmn8", "q", "vss", "swn"), ("xmn9", "pd", "vss", "swp"),
           ("xmn10", "pd", "vss", "swn")],
    "pads": [("xpadp{cell}", "swp", "vss", "vss"), ("xpadn{cell}", "swn", "vss", "vss")],
}
# Static nets take the edge tracks wherever the gates run long, so no column couples to its
# neighbour's switch gates and the end columns see the same surroundings as the rest.
DRIVER_TRACKS = {
    "p1": {"sel": 1, "q": 2, "selb": 3, "qb": 4, "vdd": 5},
    "n1": {"clkb": 0, "sel": 1, "q": 2, "selb": 3, "qb": 4, "vss": 5},
    "p2": {"head": 0, "pd": 1, "swp": 1, "q": 2, "swn": 3, "qb": 4, "vhi": 5},
    "n2": {"vss": 0, "swp": 1, "q": 2, "swn": 3, "qb": 4, "pd": 5},
    "pads": {"vss": 0, "swp": 1, "swn": 3},
}
SUPPLY_RAILS = {"p1": ("vdd", "vdd"), "n1": ("vss", "vss_logic"), "p2": ("vhi", "vhi"),
                "n2": ("vss", "vss_output"), "pads": ("vss", "vss_bottom")}

# Clock branch gate and pd buffers in the spine above the columns
BRANCH = {
    "n0": [("xmn23{side}", "pdb", "vss", "ra"), ("xmn22{side}", "clk", "ra", "clkb")],
    "p0": [("xmp22{side}", "clk", "vdd", "clkb"), ("xmp23{side}", "pdb", "vdd", "clkb")],
}
PD_BUFFERS = {
    "n0": [("xmn20", "pd", "vss", "pdb"), ("xmn21", "pdb", "vss", "pdi")],
    "p0": [("xmp20", "pd", "vdd", "pdb"), ("xmp21", "pdb", "vdd", "pdi")],
}
SUPPLIES = ("vdd", "vss", "vhi")
PD_TRACKS = {"pd": 0, "pdb": 2, "pdi": 3, "vss": 5, "vdd": 5}


def branch_tracks(side):
    """Track map of a branch gate; the right one takes clk on the mirror track of the left."""
    clk, pdb = (2, 3) if side == "a" else (3, 2)
    return {"vss": 0, "clkb": 0, "ra": 5, "vdd": 5, "clk": clk, "pdb": pdb}


def column_order():
    """Cells left to right in the order of the source matrix's drain labels, a dummy at each end."""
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
    """Return {instance: (kind, w, l)} in um for every MOS of the block's netlist."""
    found = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = re.match(r"sg13_lv_(nmos|pmos)$", words[5])
        if not model:
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        found[words[0]] = (model.group(1), float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
    return found


def fingers(width):
    """Finger count and finger width, the count raised until a finger lands on the 10 nm grid."""
    count = max(1, math.ceil(width / FINGER_MAX - 1e-9))
    for extra in range(8):
        finger = width / (count + extra)
        if abs(finger * 100 - round(finger * 100)) < 1e-6:
            return count + extra, round(finger, 2)
    return count, round(width / count, 2)


def local(net, region):
    """Name a supply's track piece by its band, so pieces of one supply in one column stay apart."""
    return f"{net}/{region}" if net in SUPPLIES else net


class Drawing:
    def __init__(self, db, layout, top, column_pitch):
        self.db = db
        self.layout = layout
        self.top = top
        self.pitch = column_pitch
        self.layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}
        self.points = {}

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer[name]).insert(
            self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, name, x, y):
        self.box(name, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(self, name, x1, y1, x2, y2, text):
        self.box(name, x1, y1, x2, y2)
        self.top.shapes(self.layer[name]).insert(self.db.DText(text, self.db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def track_x(self, column, track):
        return column * self.pitch + TRACKS[track]

    def connect(self, column, track, net, y, via=True):
        """Note a point of a net on a column's Metal2 track, with its via to Metal1."""
        self.points.setdefault((column, track), []).append((net, y))
        if via:
            self.cut("via1", self.track_x(column, track), y)

    def unit(self, kind, width, length):
        count, finger = fingers(width)
        key = (kind, count, finger, length)
        if key not in self.devices:
            cell = self.layout.create_cell(kind, "SG13_dev", {
                "w": f"{finger * count:.2f}u", "l": f"{length:.2f}u", "ng": str(count)})
            shapes = {}
            for name in ("activ", "m1", "poly"):
                boxes = {(round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3))
                         for b in (s.dbox for s in cell.shapes(self.layer[name]).each() if s.is_box())}
                shapes[name] = sorted(boxes)
            self.devices[key] = (cell, shapes)
        return self.devices[key]

    def height(self, kind, width, length):
        _, shapes = self.unit(kind, width, length)
        return max(b[2] for b in shapes["activ"]) - min(b[0] for b in shapes["activ"])

    def device(self, column, top_y, kind, width, length, gate, source, drain, tracks, region):
        """Draw one device turned so its fingers stack up the column; return the slot's bottom."""
        db = self.db
        cell, shapes = self.unit(kind, width, length)
        left = column * self.pitch
        activ = (min(b[0] for b in shapes["activ"]), min(b[1] for b in shapes["activ"]),
                 max(b[2] for b in shapes["activ"]), max(b[3] for b in shapes["activ"]))
        activ_top = top_y - GAP_ABOVE
        activ_bottom = activ_top - (activ[2] - activ[0])

        # Turn by 90 degrees, so the cell's x runs up the column
        transform = db.DTrans(1, False, left + ACTIVE_LEFT + activ[3], activ_bottom - activ[0])
        self.top.insert(db.DCellInstArray(cell.cell_index(), transform))

        def turned(b):
            return transform * db.DBox(b[0], b[1], b[2], b[3])

        # Join the fingers on a poly bar at the left, with its contact in the gap above
        stub_y = activ_top + STUB_RISE
        fingers_poly = [turned(b) for b in shapes["poly"]]
        bottom = min(p.bottom for p in fingers_poly)
        self.box("poly", left + BAR[0], bottom, left + BAR[1], stub_y + 0.15)
        for finger in fingers_poly:
            if finger.left > left + BAR[1]:
                self.box("poly", left + BAR[1] - 0.05, finger.bottom, finger.left + 0.05, finger.top)
        self.box("cont", left + GATE_CONTACT[0], stub_y - 0.08, left + GATE_CONTACT[1], stub_y + 0.08)
        gate_x = self.track_x(column, tracks[gate])
        self.box("m1", min(left + GATE_CONTACT[0] - 0.05, gate_x - PAD), stub_y - PAD,
                 max(left + GATE_CONTACT[1] + 0.05, gate_x + PAD), stub_y + PAD)
        self.connect(column, tracks[gate], local(gate, region), stub_y)

        # Take every strip to its net's track, sources on the even strips
        strips = sorted((turned(b) for b in shapes["m1"]), key=lambda s: s.bottom)
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            x = self.track_x(column, tracks[net])
            y = (strip.bottom + strip.top) / 2
            self.box("m1", min(strip.left, x - PAD), strip.bottom, max(strip.right, x + PAD), strip.top)
            self.box("m1", x - PAD, y - PAD, x + PAD, y + PAD)
            self.connect(column, tracks[net], local(net, region), y)
        return activ_bottom - GAP_BELOW

    def rail(self, y, kind, right):
        """Draw a Metal1 rail across the row over its tap; return its centre."""
        centre = y - RAIL_MARGIN - RAIL / 2
        self.box("m1", 0, centre - RAIL / 2, right, centre + RAIL / 2)
        self.box("activ", 0.3, centre - 0.2, right - 0.3, centre + 0.2)
        if kind == "p":
            self.box("psd", 0.22, centre - 0.28, right - 0.22, centre + 0.28)
        contact = 0.42
        while contact + 0.16 <= right - 0.42:
            self.box("cont", contact, centre - 0.08, contact + 0.16, centre + 0.08)
            contact += 0.5
        return centre

    def tracks_metal(self, top_y, bottom_y):
        """Draw every Metal2 track segment and check that no two nets share one."""
        for (column, track), points in sorted(self.points.items()):
            nets = {}
            for net, y in points:
                low, high = nets.get(net, (y, y))
                nets[net] = (min(low, y), max(high, y))
            spans = []
            for net, (low, high) in nets.items():
                low = bottom_y if low <= bottom_y else low - PAD
                high = top_y if high >= top_y else high + PAD
                spans.append((low, high, net))
                x = self.track_x(column, track)
                self.box("m2", x - TRACK_HALF, low, x + TRACK_HALF, high)
            spans.sort()
            for (_, high, net), (low, _, other) in zip(spans, spans[1:]):
                if low - high < 0.21 and net.split("/")[0] != other.split("/")[0]:
                    raise ValueError(f"column {column} track {track}: {net} meets {other}")


def draw(path):
    # Import the kit here, so the order and size helpers need neither KLayout nor the kit
    import klayout.db as db

    base = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    sys.path += [base, os.path.join(base, "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell("driver_bank")
    column_pitch = pitch()
    drawing = Drawing(db, layout, top, column_pitch)
    order = column_order()
    size = sizes()
    padded = tuple(cell for cell in BINARY if f"xpadp{cell}" in size)
    right = COLUMNS * column_pitch
    half = COLUMNS // 2
    branch_column = {"a": half // 2, "b": half + half // 2 - 1}
    pd_column = half - 1
    print(f"driver_bank: {len(size)} devices read, pitch {column_pitch:.3f} um")

    def named(name, cell=None, side=None):
        return name.format(cell=cell, side=side)

    def stack_height(devices, cell=None, side=None):
        total = 0
        for name, *_ in devices:
            kind, width, length = size[named(name, cell, side)]
            total += GAP_ABOVE + drawing.height(kind, width, length) + GAP_BELOW
        return total

    def height(region):
        """Height of a band, the tallest stack of any column."""
        if region in BRANCH:
            return max(stack_height(BRANCH[region], side="a"), stack_height(PD_BUFFERS[region]))
        if region == "pads":
            return max((stack_height(DRIVER[region], cell=cell) for cell in padded), default=0)
        return stack_height(DRIVER[region])

    # Lay the bands out from the top edge down
    bands = {}
    lines = {"trunk": -0.6}
    y = -1.0
    layout_plan = [
        ("rail", "vss_spine", "p"), ("devices", "n0"), ("well", "pdb"), ("devices", "p0"),
        ("rail", "vdd", "n"), ("devices", "p1"), ("well", None),
        ("devices", "n1"), ("rail", "vss_logic", "p"), ("well", None), ("rail", "vhi", "n"),
        ("devices", "p2"), ("well", None), ("devices", "n2"), ("rail", "vss_output", "p"),
        ("devices", "pads"), ("rail", "vss_bottom", "p"),
    ]
    edges = []
    for step in layout_plan:
        if step[0] == "rail":
            bands[step[1]] = drawing.rail(y, step[2], right)
            y -= 2 * RAIL_MARGIN + RAIL
        elif step[0] == "devices":
            bands[step[1]] = y
            y -= height(step[1])
        else:
            edges.append(y - WELL_GAP)
            if step[1]:
                lines[step[1]] = y - WELL_GAP
            y -= 2 * WELL_GAP
    bottom_edge = y - 0.6

    # Draw the vdd well over the spine and the logic, and the vhi well over the output stages
    for upper, lower in (edges[0:2], edges[2:4]):
        drawing.box("nwell", 0, lower, right, upper)

    def middle(region, index):
        """Height of the centre of a driver band's device."""
        y = bands[region]
        for name, *_ in DRIVER[region][:index]:
            y -= GAP_ABOVE + drawing.height(*size[name]) + GAP_BELOW
        return y - GAP_ABOVE - drawing.height(*size[DRIVER[region][index][0]]) / 2

    # Run the branch lines over the latch clock devices, so each column's tap is short
    lines["branch"] = middle("n1", 3)

    # Put the pdi lines across the head devices and the first output pull-downs
    lines["pdi"] = middle("p2", 0)
    lines["pdi_hold"] = middle("n2", 0)

    def stack(column, regions, tracks_of, cell=None, side=None):
        for region, devices in regions.items():
            cursor = bands[region]
            for name, gate, source, drain in devices:
                kind, width, length = size[named(name, cell, side)]
                cursor = drawing.device(column, cursor, kind, width, length, gate, source, drain,
                                        tracks_of(region), region)

    def tap(column, track, net, line):
        drawing.connect(column, track, net, lines[line], via=False)
        drawing.cut("via2", drawing.track_x(column, track), lines[line])

    # Draw the 34 driver columns and a dummy at each end
    print("driver_bank: drawing 36 columns")
    for column, cell in enumerate(order):
        regions = {region: devices for region, devices in DRIVER.items()
                   if region != "pads" or cell in padded}
        if cell is None:
            # Tie every terminal of a dummy to its region's supply
            regions = {region: [(name, supply, supply, supply) for name, *_ in devices]
                       for region, devices in regions.items()
                       for supply in [SUPPLY_RAILS[region][0]]}
            stack(column, regions, DRIVER_TRACKS.get)

            # Join the vss rails down the dummy
            for rail in ("vss_spine", "vss_logic", "vss_output", "vss_bottom"):
                drawing.connect(column, 2, "vss/strap", bands[rail])
        else:
            stack(column, regions, DRIVER_TRACKS.get, cell=cell)

            # Tap the branch line and the pdi lines, and run sel, swp and swn to the edges
            tap(column, 0, "clkb", "branch")
            tap(column, 1, "pd", "pdi")
            tap(column, 5, "pd", "pdi_hold")
            drawing.connect(column, 1, "sel", 0.0, via=False)
            drawing.connect(column, 1, "swp", bottom_edge, via=False)
            drawing.connect(column, 3, "swn", bottom_edge, via=False)
            x = drawing.track_x(column, 1)
            drawing.label("m2pin", x - TRACK_HALF, -0.5, x + TRACK_HALF, 0.0, f"sel{cell}")
            for track, net in ((1, "swp"), (3, "swn")):
                x = drawing.track_x(column, track)
                drawing.label("m2pin", x - TRACK_HALF, bottom_edge, x + TRACK_HALF, bottom_edge + 0.5,
                              f"{net}{cell}")

        # Take each band's supply track to its rail
        for region in regions:
            net, rail = SUPPLY_RAILS[region]
            drawing.connect(column, DRIVER_TRACKS[region][net], local(net, region), bands[rail])

    # Draw the two branch gates at the centres of the halves
    print("driver_bank: drawing the clock spine and the pd buffers")
    for side, column in branch_column.items():
        tracks = branch_tracks(side)
        stack(column, BRANCH, lambda region: tracks, side=side)
        drawing.connect(column, tracks["vss"], "vss/n0", bands["vss_spine"])
        drawing.connect(column, tracks["vdd"], "vdd/p0", bands["vdd"])
        tap(column, tracks["clk"], "clk", "trunk")
        tap(column, tracks["pdb"], "pdb", "pdb")

    # Draw the trunk from the clk pin at the middle of the top edge, equal to either side
    trunk = [drawing.track_x(column, branch_tracks(side)["clk"]) for side, column in branch_column.items()]
    centre = half * column_pitch
    if abs((centre - trunk[0]) - (trunk[1] - centre)) > 1e-6:
        raise ValueError("the trunk is not balanced")
    drawing.box("m3", trunk[0] - LINE_HALF, lines["trunk"] - LINE_HALF, trunk[1] + LINE_HALF,
                lines["trunk"] + LINE_HALF)
    drawing.box("m3", centre - LINE_HALF, lines["trunk"] - LINE_HALF, centre + LINE_HALF, 0.0)
    drawing.label("m3pin", centre - LINE_HALF, -0.5, centre + LINE_HALF, 0.0, "clk")

    # Run each branch line along its own 17 columns
    for first, last in ((1, half - 1), (half, COLUMNS - 2)):
        x1 = drawing.track_x(first, 0) - LINE_HALF
        x2 = drawing.track_x(last, 0) + LINE_HALF
        drawing.box("m3", x1, lines["branch"] - LINE_HALF, x2, lines["branch"] + LINE_HALF)

    # Draw the pd buffers beside the pd pin, pdb to both branch gates
    stack(pd_column, PD_BUFFERS, lambda region: PD_TRACKS)
    drawing.connect(pd_column, PD_TRACKS["vss"], "vss/n0", bands["vss_spine"])
    drawing.connect(pd_column, PD_TRACKS["vdd"], "vdd/p0", bands["vdd"])
    drawing.connect(pd_column, PD_TRACKS["pd"], "pd", 0.0, via=False)
    x = drawing.track_x(pd_column, PD_TRACKS["pd"])
    drawing.label("m2pin", x - TRACK_HALF, -0.5, x + TRACK_HALF, 0.0, "pd")
    tap(pd_column, PD_TRACKS["pdb"], "pdb", "pdb")
    xs = [drawing.track_x(column, branch_tracks(side)["pdb"]) for side, column in branch_column.items()]
    drawing.box("m3", xs[0] - LINE_HALF, lines["pdb"] - LINE_HALF, xs[1] + LINE_HALF, lines["pdb"] + LINE_HALF)

    # Drop pdi on Metal4 from its buffer to the line over the heads
    x = drawing.track_x(pd_column, PD_TRACKS["pdi"])
    drop = min(y for net, y in drawing.points[(pd_column, PD_TRACKS["pdi"])] if net == "pdi")
    drawing.cut("via2", x, drop)
    drawing.box("m3", x - 0.2, drop - 0.2, x + 0.2, drop + 0.2)
    drawing.cut("via3", x, drop)
    drawing.box("m4", x - TRACK_HALF, lines["pdi_hold"] - LINE_HALF, x + TRACK_HALF, drop + LINE_HALF)
    for line, track in (("pdi", 1), ("pdi_hold", 5)):
        drawing.cut("via3", x, lines[line])
        x1 = drawing.track_x(1, track) - LINE_HALF
        x2 = drawing.track_x(COLUMNS - 2, track) + LINE_HALF
        drawing.box("m3", min(x1, x - 0.2), lines[line] - LINE_HALF, max(x2, x + 0.2), lines[line] + LINE_HALF)

    # Draw the Metal2 tracks
    drawing.tracks_metal(0.0, bottom_edge)

    # Label the supplies on their rails at the left end
    for net, rail in (("vdd", "vdd"), ("vhi", "vhi"), ("vss", "vss_bottom")):
        drawing.label("m1pin", 0.1, bands[rail] - RAIL / 2, 0.6, bands[rail] + RAIL / 2, net)

    # Move the block so its lower left corner sits at the origin
    top.transform(db.DTrans(0, -bottom_edge))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    bbox = top.dbbox()
    print(f"driver_bank: wrote {path}, {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/driver_bank.gds")
