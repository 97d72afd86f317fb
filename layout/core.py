import os

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}
layer = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
CUTS = ["Via1", "Via2", "Via3"]


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(name, x, y, columns, rows, pitch_x=0.41, pitch_y=0.41):
    """An array of 0.19 um cuts centred on (x, y)."""
    for column in range(columns):
        for row in range(rows):
            square(name, x + (column - (columns - 1) / 2) * pitch_x, y + (row - (rows - 1) / 2) * pitch_y, 0.19)


def stack(x, y, low, high):
    """Cuts from Metal<low> up to Metal<high> at (x, y), with 0.4 um pads on the metals in between."""
    for level in range(low, high):
        square(CUTS[level - 1], x, y, 0.19)
        if level > low:
            square(METALS[level - 1], x, y, 0.4)


def extend(spans, net, low, high):
    """Grow a bus's extent to hold (low, high)."""
    old = spans.get(net, (low, high))
    spans[net] = (min(old[0], low), max(old[1], high))


def label(metal, text, x, y):
    top.shapes(layer[metal + ".text"]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# KIT CELLS
npn = {nx: layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx}) for nx in (1, 2, 8)}
pmos32 = layout.create_cell("pmosHV", "SG13_dev", {"w": "2u", "l": "32u", "ng": "1"})
pmos16 = layout.create_cell("pmosHV", "SG13_dev", {"w": "2u", "l": "16u", "ng": "1"})
pmos8 = layout.create_cell("pmosHV", "SG13_dev", {"w": "2u", "l": "8u", "ng": "1"})
cascode = layout.create_cell("pmosHV", "SG13_dev", {"w": "8u", "l": "2u", "ng": "1"})

# HBT ARRAY
# Rows of npn13G2 at the pitch where the outer Activ rings abut. The origin is the array centre, and a row's y is
# that of its emitters. Every row is the point reflection of its partner, so each group's centroid is the origin.
#   1 Q1 (Nx=2), d Qd (Nx=8), 2 Q2 (Nx=1), 3 Q3 (Nx=1), D dummy (Nx=2, shorted to vss)
# Dummies are Nx=2 because a shorted Nx=1 npn13G2 in the extracted netlist sends every operating point of the
# circuit into gmin stepping.
# A wide row holds 16 Q1 and 3 Qd, the Qd six units apart and staggered from row to row. The Q2 rows sit at 0, 2,
# 5, 8 and 11 from the centre with wide rows between them, so Q2 spans the array's height as Q1 and Qd do. Dummies
# pad the Q2 rows and the edge rows to within 1 um of the wide rows' ends.
WIDE_UPPER = {1: "1d11111d11111d11111", 3: "1111d11111d11111d11", 4: "d11111d11111d111111",
              6: "111d11111d11111d111", 7: "111111d11111d11111d", 9: "11d11111d11111d1111",
              10: "11111d11111d11111d1", 12: "1d11111d11111d11111"}
SINGLE_UPPER = {0: "DD" + "2" * 12 + "3D3" + "2" * 12 + "DD", 2: "D" + "2" * 15 + "3" + "2" * 14 + "D",
                5: "D" + "2" * 30 + "D", 8: "2" * 31 + "D", 11: "DD" + "2" * 13 + "D" + "2" * 13 + "DD",
                13: "D" * 25}
rows = {}
for row, pattern in WIDE_UPPER.items():
    rows[row] = "D" + pattern + "D"
    rows[-row] = "D" + pattern[::-1] + "D"
for row, pattern in SINGLE_UPPER.items():
    rows[row] = pattern
    rows[-row] = pattern[::-1]

BOX_BOTTOM, BOX_TOP = -3.33, 3.78  # the PCell's pSD box about its emitters
ROW_PITCH = BOX_TOP - BOX_BOTTOM  # rings 0.4 um apart
STRIP_ROWS = (1, 5, 9, 12)  # a substrate strip above these rows and below their partners, for LU.b
STRIP_GAP = 1.0
row_y = {0: 0.0}
for row in range(1, max(rows) + 1):
    row_y[row] = row_y[row - 1] + ROW_PITCH + (STRIP_GAP if row - 1 in STRIP_ROWS else 0)
    row_y[-row] = -row_y[row]


def gap_centre(row):
    """Middle of the gap between a row and the next one away from the centre."""
    outer = row + (1 if row > 0 else -1)
    low, high = sorted((row, outer), key=lambda one: row_y[one])
    return (row_y[low] + BOX_TOP + row_y[high] + BOX_BOTTOM) / 2


NX = {"1": 2, "d": 8, "2": 1, "3": 1, "D": 2}
UNIT_PITCH = 6.3  # Nx=1
EMITTER_PITCH = 1.85  # added per emitter, so 8.15 um at Nx=2 and 19.25 um at Nx=8
RING_LEFT = -3.15  # outer Activ edge, from the first emitter


def units(pattern):
    """(letter, Nx, origin x) of every unit in a row, the row centred on its Activ rings."""
    placed = []
    x = 0.0
    for letter in pattern:
        placed.append((letter, NX[letter], x))
        x += UNIT_PITCH + EMITTER_PITCH * (NX[letter] - 1)
    centre = RING_LEFT + x / 2  # the abutted rings span x
    return [(letter, nx, round(origin - centre, 3)) for letter, nx, origin in placed]


# Collector and base bars of the PCell (y, from the emitter line), the M2 emitter line, and the M3 tracks
COLLECTOR_Y = {1: 1.13, 2: 1.24, 8: 1.24}
BASE_Y = -1.14
EMITTER = (-0.785, 0.77)
TRACK_Y = {"high": 2.85, "middle": 1.85, "low": -2.05}
TRACK_WIDTH = 0.5
RISER_X = 0.4  # right of the emitter, clear of the diode strap

# terminal that reaches a track, and the track, for each letter; the net of each track depends on the row kind
ROUTES = {"1": [("collector", "high")], "2": [("collector", "high")], "3": [("base", "low")],
          "d": [("collector", "middle"), ("base", "low")], "D": [("collector", "middle")]}
DIODES = "123D"
WIDE_NETS = {"high": "ve", "middle": "vss", "low": "qd"}
SINGLE_NETS = {"high": "va", "middle": "vss", "low": "vb"}

# Vertical M4 buses right of the array. With va closest to the mirror, only va tracks cross the vb bus, and the
# cascode drain that lands on vb must stay clear of them.
ARRAY_RIGHT = 102.425  # box edge of the wide rows' end dummies; the widest Q2 rows reach 102.85
BUS_X = {"vss": (104.5, 106.5), "ve": (107.5, 109.0), "qd": (110.0, 111.5), "vb": (112.5, 114.0),
         "va": (115.0, 116.5)}
bus_span = {}
labelled = set()

# Lines meet their buses through via arrays: a row's emitters carry up to about 1 uA, and single cuts would put some
# 10 uV between rows. Above three rows of cuts the kit wants 0.29 um between cuts in one direction.
JOINT_HALF = 0.555  # half height of a three-row joint


def joint(net, y, low):
    """Three by three cuts from Metal<low> up to the bus at y, with a pad on every metal below the bus."""
    left, right = BUS_X[net]
    for level in range(low, 4):
        rect(METALS[level - 1], left, y - JOINT_HALF, right, y + JOINT_HALF)
        cuts(CUTS[level - 1], (left + right) / 2, y, 3, 3)
    extend(bus_span, net, y - JOINT_HALF, y + JOINT_HALF)


for row, pattern in rows.items():
    y = row_y[row]
    nets = WIDE_NETS if "1" in pattern or "d" in pattern else SINGLE_NETS
    track_start = {}
    for letter, nx, x in units(pattern):
        place(npn[nx], x, y)
        collector = y + COLLECTOR_Y[nx]
        base = y + BASE_Y
        if letter in DIODES:
            # diode strap from base bar to collector bar, left of the emitters
            rect("Metal1", x - 0.925, y - 1.26, x - 0.705, collector + 0.12)
        for terminal, track in ROUTES[letter]:
            start = collector if terminal == "collector" else base
            end = y + TRACK_Y[track]
            # the riser ends 0.005 inside its Via1 on the bar side, to keep 0.26 um from the emitter line
            rect("Metal2", x + RISER_X - 0.15, start + (0.1 if terminal == "base" else -0.1),
                 x + RISER_X + 0.15, end - (0.145 if terminal == "base" else -0.145))
            square("Via1", x + RISER_X, start, 0.19)
            square("Via2", x + RISER_X, end, 0.19)
            track_start[track] = min(track_start.get(track, x), x)
            net = nets[track]
            if net in ("ve", "qd") and net not in labelled:
                label("Metal2", net, x + RISER_X, (start + end) / 2)
                labelled.add(net)

    # emitter line to the vss bus, 3 x 4 Via2 and one 6 x 4 Via3 array for it and the row's vss track
    first = units(pattern)[0][2]
    left, right = BUS_X["vss"]
    rect("Metal2", first - 0.925, y + EMITTER[0], right, y + EMITTER[1])
    cuts("Via2", (left + right) / 2, y, 4, 3, pitch_x=0.48)
    pad_top = y + TRACK_Y["middle"] + TRACK_WIDTH / 2
    rect("Metal3", left, y - JOINT_HALF, right, pad_top)
    cuts("Via3", (left + right) / 2, y + 0.615, 4, 6, pitch_x=0.48)
    extend(bus_span, "vss", y - JOINT_HALF, pad_top)

    for track, start in track_start.items():
        net = nets[track]
        track_y = y + TRACK_Y[track]
        rect("Metal3", start + RISER_X - 0.3, track_y - TRACK_WIDTH / 2, BUS_X[net][1], track_y + TRACK_WIDTH / 2)
        if net != "vss":
            joint(net, track_y, 3)

# SUBSTRATE STRIPS
strip_length = 2 * ARRAY_RIGHT - 1.0
vss_centre = sum(BUS_X["vss"]) / 2
ptap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{strip_length:.3f}u", "l": "0.8u"})
for row in STRIP_ROWS:
    for side in (1, -1):
        y = gap_centre(side * row)
        place(ptap, -strip_length / 2, y - 0.4)
        # the strip's own pSD stops 0.07 um short of the rows' pSD: fill the gap
        rect("pSD", -ARRAY_RIGHT, y - STRIP_GAP / 2, ARRAY_RIGHT, y + STRIP_GAP / 2)
        rect("Metal1", -strip_length / 2 + 0.23, y - 0.13, BUS_X["vss"][1], y + 0.13)
        for offset in (-0.5, 0.5):
            stack(vss_centre + offset, y, 1, 4)
label("Metal1", "vss", 0.0, gap_centre(1))

# MIRROR AND CASCODES
# Cascodes in a column beside the array's buses, the source buses s* on M3 to their right, then the mirror rows
# with drains to the left and sources on the vdd tie at the right. One NWell holds them all.
CASCODE_X = 119.5
SOURCE_BUS_X = CASCODE_X + 3.7
SOURCE_BUS_PITCH = 1.2
LEFT_TIE_X = CASCODE_X + 11.0
MIRROR_X = LEFT_TIE_X + 1.8
MIRROR_RIGHT = MIRROR_X + 32.68
RIGHT_TIE_X = MIRROR_RIGHT + 0.8
MIRROR_Y = -47.0
MIRROR_PITCH = 3.0
CASCODE_Y = MIRROR_Y + 14.0  # puts the gate line over the top cascode, xpdc
CASCODE_PITCH = 9.0
GATE_SPINE_X = MIRROR_X + 28.0  # over the gate of every row, l=8u included

# (device, drain net) bottom to top; P1, P2 and P4 interleaved in an order that reads the same from either end, so
# their gate centroids meet, and every P2 and P4 row lies between two P1 rows. An off row (drain vdd) at each end of
# that block gives every matched row a like neighbour.
MIRROR_ORDER = "121141141121" + "121141141121"[::-1]
MIRROR_ROWS = [(pmos16, "sd"), (pmos16, "s3"), (pmos32, "vdd"), *[(pmos32, "s" + unit) for unit in MIRROR_ORDER],
               (pmos32, "vdd"), (pmos16, "s3"), (pmos16, "sd"), (pmos8, "s5")]
# (source net, drain net), bottom to top; xpdc on top, where the gate line reaches its drain
CASCODES = [("s5", "ibias"), ("s4", "iptat"), ("s3", "vb"), ("s2", "vr"), *[("s1", "va")] * 4, ("sd", "pg")]
SOURCE_BUSES = ["sd", "s1", "s2", "s3", "s4", "s5"]

source_bus_x = {net: SOURCE_BUS_X + index * SOURCE_BUS_PITCH + 0.3 for index, net in enumerate(SOURCE_BUSES)}
source_span = {}


def reach(net, y):
    extend(source_span, net, y - 0.3, y + 0.3)
    square("Via2", source_bus_x[net], y, 0.19)


def contact_drain(x, y):
    """Via1 on a source or drain bar of a MOS PCell, whose M1 is only 0.16 um wide."""
    rect("Metal1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
    square("Via1", x, y, 0.19)


top_row_y = MIRROR_Y + MIRROR_PITCH * (len(MIRROR_ROWS) - 1)
labelled = set()
for index, (cell, drain) in enumerate(MIRROR_ROWS):
    y = MIRROR_Y + MIRROR_PITCH * index
    width = cell.bbox().width() * layout.dbu - 1.24  # Activ length
    x = MIRROR_RIGHT - width
    place(cell, x, y)
    rect("Metal1", MIRROR_RIGHT - 0.23, y + 0.5, RIGHT_TIE_X + 0.5, y + 1.5)  # source to the vdd tie
    if drain == "vdd":
        # drain to the left tie, and the gate contacted above the row and strapped to the source bar
        rect("Metal1", LEFT_TIE_X + 0.5, y + 0.5, x + 0.23, y + 1.5)
        gate_x = MIRROR_RIGHT - 1.0
        rect("GatPoly", gate_x - 0.15, y + 2.1, gate_x + 0.15, y + 2.38)
        square("Cont", gate_x, y + 2.23, 0.16)
        rect("Metal1", gate_x - 0.13, y + 1.9, MIRROR_RIGHT - 0.07, y + 2.36)
        continue
    contact_drain(x + 0.15, y + 1.0)
    rect("Metal2", x + 0.3, y + 0.85, source_bus_x[drain] - 0.3, y + 1.15)
    reach(drain, y + 1.0)
    if drain in ("s1", "s2", "s4") and drain not in labelled:
        label("Metal2", drain, x - 0.5, y + 1.0)
        labelled.add(drain)

# gate spine in poly, broken at the off rows; the top piece is contacted above the top row and the others in their
# first gap, all joined by a Metal2 line over the spine
spine_top = top_row_y + 2.53
pieces = [[]]
for index, (cell, drain) in enumerate(MIRROR_ROWS):
    if drain == "vdd":
        pieces.append([])
    else:
        pieces[-1].append(MIRROR_Y + MIRROR_PITCH * index)
for piece in pieces[:-1]:
    rect("GatPoly", GATE_SPINE_X - 0.25, piece[0] - 0.18, GATE_SPINE_X + 0.25, piece[-1] + 2.18)
    gap_y = piece[0] + 2.5
    square("Cont", GATE_SPINE_X, gap_y, 0.16)
    square("Metal1", GATE_SPINE_X, gap_y, 0.6)
    square("Via1", GATE_SPINE_X, gap_y, 0.19)
rect("GatPoly", GATE_SPINE_X - 0.25, pieces[-1][0] - 0.18, GATE_SPINE_X + 0.25, spine_top)
square("Cont", GATE_SPINE_X, top_row_y + 2.38, 0.16)
rect("Metal1", GATE_SPINE_X - 0.3, top_row_y + 2.2, GATE_SPINE_X + 0.3, top_row_y + 2.9)
square("Via1", GATE_SPINE_X, top_row_y + 2.7, 0.19)
rect("Metal2", GATE_SPINE_X - 0.15, pieces[0][0] + 2.35, GATE_SPINE_X + 0.15, top_row_y + 2.85)

cascode_y = [CASCODE_Y + CASCODE_PITCH * index for index in range(len(CASCODES))]
gate_line_y = top_row_y + 2.7
for (source, drain), y in zip(CASCODES, cascode_y):
    place(cascode, CASCODE_X, y)
    # source 1 um above a mirror drain line, which the pitches of 3 and 9 um keep clear of every one
    contact_drain(CASCODE_X + 2.53, y + 3.0)
    rect("Metal2", CASCODE_X + 2.38, y + 2.85, source_bus_x[source] + 0.3, y + 3.15)
    reach(source, y + 3.0)
    drain_y = gate_line_y if drain == "pg" else y + 4.0
    contact_drain(CASCODE_X + 0.15, drain_y)
    if drain in BUS_X:
        left, right = BUS_X[drain]
        rect("Metal2", left, drain_y - 0.15, CASCODE_X + 0.3, drain_y + 0.15)
        joint(drain, drain_y, 2)
    elif drain == "pg":
        rect("Metal2", CASCODE_X - 3.0, drain_y - 0.15, GATE_SPINE_X + 0.15, drain_y + 0.15)
    else:
        rect("Metal2", CASCODE_X - 3.0, drain_y - 0.15, CASCODE_X + 0.3, drain_y + 0.15)
    if drain not in labelled:
        label("Metal2", drain, CASCODE_X - 2.0, drain_y)
        labelled.add(drain)

for net, (left, right) in BUS_X.items():
    low, high = bus_span[net]
    rect("Metal4", left, low, right, high)

for net, (low, high) in source_span.items():
    rect("Metal3", source_bus_x[net] - 0.3, low, source_bus_x[net] + 0.3, high)

# cascode gates as one poly column, contacted below the bottom device
cascode_bottom = cascode_y[0]
rect("GatPoly", CASCODE_X + 0.34, cascode_bottom - 0.57, CASCODE_X + 2.34, cascode_y[-1] + 8.18)
for x in (CASCODE_X + 0.94, CASCODE_X + 1.74):
    rect("Cont", x - 0.08, cascode_bottom - 0.5, x + 0.08, cascode_bottom - 0.34)
rect("Metal1", CASCODE_X + 0.6, cascode_bottom - 0.6, CASCODE_X + 2.08, cascode_bottom - 0.24)
label("Metal1", "pc", CASCODE_X + 1.34, cascode_bottom - 0.42)

# well ties, joined below the mirror
tie_bottom = MIRROR_Y - 1.2
tie_length = top_row_y + 2.0 - tie_bottom
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{tie_length:.3f}u"})
for x in (LEFT_TIE_X, RIGHT_TIE_X):
    place(ntap, x, tie_bottom)
rect("Metal1", LEFT_TIE_X + 0.08, tie_bottom, RIGHT_TIE_X + 0.92, tie_bottom + 0.6)
label("Metal1", "vdd", RIGHT_TIE_X + 0.5, MIRROR_Y + 10.0)

# one implant, oxide and well for each column, so the rows' own layers leave no narrow gaps
rect("pSD", MIRROR_X - 0.18, MIRROR_Y - 0.4, MIRROR_RIGHT + 0.18, top_row_y + 2.75)
rect("pSD", CASCODE_X - 0.18, cascode_bottom - 0.4, CASCODE_X + 2.86, cascode_y[-1] + 8.4)
well_top = max(cascode_y[-1] + 8.0, top_row_y + 2.0) + 1.0
well_bottom = min(cascode_bottom, tie_bottom) - 1.0
rect("NWell", CASCODE_X - 1.0, well_bottom, RIGHT_TIE_X + 1.62, well_top)
rect("ThickGateOx", CASCODE_X - 1.0, well_bottom, RIGHT_TIE_X + 1.62, well_top)

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/core.gds")

# PICTURE
# klayout -zz -rd png=FILE -r layout/core.py also renders the GDS just written
if "png" in globals():
    view = pya.LayoutView()
    view.load_layout("build/gds/core.gds")
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1000, 740)
