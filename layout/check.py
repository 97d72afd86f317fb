import argparse
import math
import re
import sys
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
ACTIV_MASK = (1, 20)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
TRANS = (26, 0)
IND = (27, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
PWELL_BLOCK = (46, 21)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
LABEL_DATATYPE = 25

POLYGON_LAYERS = {
    "activ": ACTIV, "activ_mask": ACTIV_MASK, "gatpoly": GATPOLY, "cont": CONT, "nsd_block": NSD_BLOCK,
    "metal1": METAL1, "metal2": METAL2, "psd": PSD, "via1": VIA1, "trans": TRANS, "ind": IND, "via2": VIA2,
    "metal3": METAL3, "nwell": NWELL, "emwind": EMWIND, "pwell_block": PWELL_BLOCK, "via3": VIA3,
    "metal4": METAL4, "via4": VIA4, "metal5": METAL5, "topmetal2": TOPMETAL2,
}
ROUTING = ["metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4", "metal5"]
LABELLED = ["metal1", "metal2", "metal3", "metal4", "metal5"]

# LATCH-UP
LU_B_DISTANCE = 20.0  # um, kit rule LU.b
CIRCLE_POINTS = 512  # the rounded corners stay within 1 nm of a true circle at 20 um

# WIDE-METAL SPACING
# rule, layer, space, wider than, parallel run above (um); kit rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR
WIDE_SPACE_RULES = [
    ("M1.e", "metal1", 0.22, 0.30, 1.0),
    ("M1.f", "metal1", 0.60, 10.0, 10.0),
    *[(f"M{number}.{letter}", f"metal{number}", space, width, run)
      for number in (2, 3, 4, 5)
      for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.60, 10.0, 10.0))],
    ("TM2.bR", "topmetal2", 5.0, 5.0, 50.0),
]

# MATCHED GROUPS
HBT_GROUPS = {"q1": "ve", "q2": "va", "q3": "vb", "qd": "qd"}  # group: base net
PMOS_GROUPS = {"p1": "s1", "p2": "s2", "p4": "s4"}  # group: drain net
PMOS_GATE_NET = "pg"
# One of 256 Q2 units moved 128 um, from beside the array centre to its corner, pulls the Q2 centroid 0.5 um.
# A layout mirrored on the 5 nm grid stays within a few nm, so 0.1 um lies five times or more from either.
CENTROID_TOLERANCE = 0.1  # um

# NETLIST DEVICES
HBT_MODEL = "npn13g2"
PMOS_MODEL = "sg13_hv_pmos"
KIT_TERMINALS = {  # device: terminals, as in the kit's ngspice models
    "npn13g2": 4, "npn13g2l": 4, "npn13g2v": 4, "pnpmpa": 3,
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "rsil": 3, "rppd": 3, "rhigh": 3, "cap_cmim": 2, "cap_rfcmim": 3, "dantenna": 2, "dpantenna": 2,
}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SPICE_SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}

SHOWN = 20  # violation lines per rule


class CheckError(RuntimeError):
    pass


# LAYOUT
def load(path, cell_name):
    """The named cell flattened into a fresh one-cell layout, with the top cell's own metal labels."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout file {path}")
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = source.cell(cell_name)
    if cell is None:
        tops = ", ".join(top.name for top in source.top_cells()) or "none"
        raise CheckError(f"no cell {cell_name} in {path} (top cells: {tops})")

    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(cell_name)
    for name, (layer, datatype) in POLYGON_LAYERS.items():
        target = layout.layer(layer, datatype)
        index = source.find_layer(layer, datatype)
        if index is not None:
            top.shapes(target).insert(db.Region(cell.begin_shapes_rec(index)))
    for name in LABELLED:
        layer = POLYGON_LAYERS[name][0]
        target = layout.layer(layer, LABEL_DATATYPE)
        index = source.find_layer(layer, LABEL_DATATYPE)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            top.shapes(target).insert(shape.text)
    return layout, top


def regions(layout, cell):
    return {name: db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
            for name, layer in POLYGON_LAYERS.items()}


def micron(layout, value):
    return value * layout.dbu


def where(layout, box):
    return f"({micron(layout, box.center().x):.3f}, {micron(layout, box.center().y):.3f})"


def extent(layout, box):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


# LATCH-UP
def grown(pieces, radius):
    """The ties grown by a disc, one trapezoid at a time; each box becomes a box with round corners."""
    if radius <= 0:
        return pieces.merged()
    circle = db.Polygon(db.Box(-radius, -radius, radius, radius)).round_corners(0, radius, CIRCLE_POINTS)
    result = db.Region()
    for piece in pieces.each():
        if piece.is_box():
            result.insert(db.Polygon(piece.bbox().enlarged(radius, radius)).round_corners(0, radius, CIRCLE_POINTS))
        else:
            result.insert(piece.minkowski_sum(circle, False))
    return result.merged()


def latchup(layout, layers):
    """LU.b with the kit deck's own N+ and ptap; returns the worst distance and the uncovered N+."""
    # The kit deck takes nactiv = Activ not (pSD or nSD:block) and pwell = chip not (PWell:block or NWell).
    # Its ptap needs no contact, but an uncontacted ptap cannot hold the substrate, so a tie here must carry Cont.
    outside_wells = layers["nwell"] | layers["pwell_block"]
    nplus = (layers["activ"] - (layers["psd"] | layers["nsd_block"]) - outside_wells).merged()
    ties = ((layers["activ"] & layers["psd"]) - outside_wells).merged().interacting(layers["cont"])
    if nplus.is_empty():
        raise CheckError("LU.b: no N+ Activ outside NWell, so nothing could be checked")
    if ties.is_empty():
        return math.inf, nplus

    # The kit grows ties by octagons, which reach 21.6 um on the diagonals; a disc keeps every direction at 20 um.
    pieces = ties.decompose_trapezoids_to_region()
    limit = round(LU_B_DISTANCE / layout.dbu)
    far = nplus - grown(pieces, limit)
    if far.is_empty():
        low, high = 0, limit
    else:
        low, high = limit, limit
        while not (nplus - grown(pieces, high)).is_empty():
            low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    return micron(layout, high), far


# WIDE-METAL SPACING
def wide_spacing(layout, layers, rule):
    """Edge pairs below twice the rule beside the wide part of the layer, over a run above the rule's."""
    name, layer, space, width, run = rule
    metal = layers[layer]
    if name == "TM2.bR":
        wide = (metal - layers["ind"]).sized(-round(width / 2 / layout.dbu)).sized(round(width / 2 / layout.dbu))
    else:
        wide = metal.sized(-round(width / 2 / layout.dbu)).sized(round(width / 2 / layout.dbu))
    if wide.is_empty():
        return []
    # Shielding is off because edges shared by both inputs shield a gap between two wide lines from the check.
    pairs = metal.separation_check(wide, round(2 * space / layout.dbu), False, db.Region.Projection,
                                   None, round(run / layout.dbu) + 1, None, False)
    return list(pairs.each())


# CONNECTIVITY
def extract(layout, cell, layers):
    """Nets of the core through Cont and Metal1 to Metal5, named by the top cell's labels."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    drawn = {name: extractor.make_layer(layout.layer(*POLYGON_LAYERS[name]), name)
             for name in ["activ", "activ_mask", "gatpoly", "cont", "nsd_block", "trans", "emwind", *ROUTING]}
    labels = {name: extractor.make_text_layer(layout.layer(POLYGON_LAYERS[name][0], LABEL_DATATYPE),
                                              f"{name}_label")
              for name in LABELLED}

    # npn13G2 terminals as in the kit's LVS deck: the base is nSD:block inside TRANS, clear of the emitter
    # window and of Activ:mask, and the collector is Activ there that overlaps none of them.
    npn_inner = drawn["emwind"] | drawn["activ_mask"] | drawn["nsd_block"]
    base = (drawn["nsd_block"] & drawn["trans"]) - drawn["emwind"] - drawn["activ_mask"]
    diffusion = drawn["activ"] - drawn["gatpoly"]
    diffusion = (diffusion - drawn["trans"]) + (diffusion & drawn["trans"]).not_overlapping(npn_inner)
    extractor.register(base, "npn_base")
    extractor.register(diffusion, "diffusion")

    for name in ["gatpoly", "cont", "emwind", *ROUTING]:
        extractor.connect(drawn[name])
    extractor.connect(base)
    extractor.connect(diffusion)
    extractor.connect(drawn["gatpoly"], drawn["cont"])
    extractor.connect(base, drawn["cont"])
    extractor.connect(diffusion, drawn["cont"])
    extractor.connect(drawn["emwind"], drawn["metal1"])
    extractor.connect(drawn["cont"], drawn["metal1"])
    for lower, via, upper in zip(ROUTING[0::2], ROUTING[1::2], ROUTING[2::2]):
        extractor.connect(drawn[lower], drawn[via])
        extractor.connect(drawn[via], drawn[upper])
    for name in LABELLED:
        extractor.connect(drawn[name], labels[name])
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"no circuit {cell.name} after extraction")
    return extractor, circuit, {"base": base, "diffusion": diffusion, "gatpoly": drawn["gatpoly"]}


def net_shapes(extractor, circuit, net_name, layer):
    """Shapes on the layer of every net carrying the label, or None when no net carries it."""
    nets = [net for net in circuit.each_net()
            if net_name.lower() in [part.strip().lower() for part in net.name.split(",")]]
    if not nets:
        return None
    shapes = db.Region()
    for net in nets:
        shapes += extractor.shapes_of_net(net, layer, True)
    return shapes.merged()


# CENTROIDS
def centroid(region):
    """Area-weighted centre of a region, in database units."""
    area = moment_x = moment_y = 0.0
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids():
            points = [(point.x, point.y) for point in piece.each_point()]
            signed = cx = cy = 0.0
            for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
                cross = x0 * y1 - x1 * y0
                signed += cross
                cx += (x0 + x1) * cross
                cy += (y0 + y1) * cross
            if signed:
                area += abs(signed) / 2
                moment_x += cx / 3 * math.copysign(1, signed) / 2
                moment_y += cy / 3 * math.copysign(1, signed) / 2
    return area, moment_x / area, moment_y / area


def exclusive(layout, members, kind):
    names = list(members)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            shared = members[first] & members[second]
            if not shared.is_empty():
                raise CheckError(f"{kind} at {extent(layout, shared.bbox())} belongs to both {first.upper()} "
                                 f"and {second.upper()}")


def hbt_members(layout, extractor, circuit, nets, layers):
    """Emitter windows per group, each taken by the base net inside its own TRANS outline."""
    emitters = layers["emwind"].interacting(layers["trans"]).merged()
    if emitters.is_empty():
        raise CheckError("no npn13G2 emitter window (EmWind inside TRANS) in the layout")
    devices = layers["trans"].merged()
    members = {}
    for group, net_name in HBT_GROUPS.items():
        bases = net_shapes(extractor, circuit, net_name, nets["base"])
        if bases is None:
            raise CheckError(f"group {group.upper()}: no net labelled {net_name}")
        members[group] = emitters.interacting(devices.interacting(bases))
        if members[group].is_empty():
            raise CheckError(f"group {group.upper()}: no emitter window with its base on {net_name}")
    exclusive(layout, members, "emitter window")
    grouped = db.Region()
    for region in members.values():
        grouped += region
    return members, emitters.not_interacting(grouped).count()


def pmos_members(layout, extractor, circuit, nets, layers):
    """Gate areas on pg per group, each taken by the net of the diffusion beside it."""
    gates = (layers["activ"] & layers["psd"] & layers["nwell"] & layers["gatpoly"]).merged()
    if gates.is_empty():
        raise CheckError("no PMOS gate (GatPoly over pSD Activ in NWell) in the layout")
    gate_poly = net_shapes(extractor, circuit, PMOS_GATE_NET, nets["gatpoly"])
    if gate_poly is None:
        raise CheckError(f"no net labelled {PMOS_GATE_NET}")
    mirror_gates = gates.interacting(gate_poly)
    members = {}
    for group, net_name in PMOS_GROUPS.items():
        drains = net_shapes(extractor, circuit, net_name, nets["diffusion"])
        if drains is None:
            raise CheckError(f"group {group.upper()}: no net labelled {net_name}")
        members[group] = mirror_gates.interacting(drains)
        if members[group].is_empty():
            raise CheckError(f"group {group.upper()}: no gate on {PMOS_GATE_NET} beside diffusion on {net_name}")
    exclusive(layout, members, "gate")
    return members


def offsets(layout, members, reference):
    """Centre of each group and its offset from the reference group, in um."""
    centres = {group: centroid(region)[1:] for group, region in members.items()}
    x0, y0 = centres[reference]
    result = {}
    for group, (x, y) in centres.items():
        dx, dy = micron(layout, x - x0), micron(layout, y - y0)
        result[group] = (micron(layout, x), micron(layout, y), dx, dy, math.hypot(dx, dy))
    return result


# NETLISTS
def spice_lines(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read netlist {path}: {error}") from None
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$\s.*$|\s\$$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CheckError(f"{path}: continuation line before any statement")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def positive_integer(value, path, line):
    try:
        number = float(value)
    except ValueError:
        raise CheckError(f"{path}: not a number in '{line}'") from None
    if number < 1 or number != int(number):
        raise CheckError(f"{path}: not a positive whole count in '{line}'")
    return int(number)


def spice_value(text, path, line):
    match = SPICE_NUMBER.fullmatch(text.lower())
    if not match:
        raise CheckError(f"{path}: not a number '{text}' in '{line}'")
    return float(match.group(1)) * SPICE_SCALE[match.group(2)]


class Instance:
    def __init__(self, line, path):
        tokens = line.split()
        first = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        positional = tokens[:first]
        self.line = line
        self.parameters = {}
        for token in tokens[first:]:
            key, equals, value = token.partition("=")
            if not equals or not key or not value:
                raise CheckError(f"{path}: unreadable parameter '{token}' in '{line}'")
            if key.lower() in self.parameters:
                raise CheckError(f"{path}: parameter {key} given twice in '{line}'")
            self.parameters[key.lower()] = value

        letter = tokens[0][0].lower()
        if letter in "crl" and len(positional) == 4 and SPICE_NUMBER.fullmatch(positional[3].lower()):
            self.model = None
            self.nodes = tuple(node.lower() for node in positional[1:3])
        elif letter in "xqmrc" and len(positional) > 2 and positional[-1].lower() in KIT_TERMINALS:
            self.model = positional[-1].lower()
            self.nodes = tuple(node.lower() for node in positional[1:-1])
            if len(self.nodes) != KIT_TERMINALS[self.model]:
                raise CheckError(f"{path}: {self.model} line with {len(self.nodes)} of its "
                                 f"{KIT_TERMINALS[self.model]} nodes, '{line}'")
        else:
            raise CheckError(f"{path}: unparsed instance line '{line}'")
        self.multiplier = positive_integer(self.parameters.get("m", "1"), path, line)

    def groups(self):
        """The matched groups that this line belongs to."""
        if self.model == HBT_MODEL:
            return [group for group, net in HBT_GROUPS.items() if self.nodes[1] == net]
        if self.model == PMOS_MODEL and self.nodes[1] == PMOS_GATE_NET:
            # The extracted netlist lists drain and source in either order, so the group net may stand on either side.
            return [group for group, net in PMOS_GROUPS.items() if net in (self.nodes[0], self.nodes[2])]
        return []


def instances(path, cell_name):
    """Every instance line of the cell's subcircuit, or of the whole file when it defines no subcircuit."""
    lines = spice_lines(path)
    start = [index for index, line in enumerate(lines)
             if re.match(rf"(?i)\.subckt\s+{re.escape(cell_name)}(\s|$)", line)]
    if start:
        body = []
        for line in lines[start[0] + 1:]:
            if re.match(r"(?i)\.ends\b", line):
                break
            body.append(line)
        else:
            raise CheckError(f"{path}: subcircuit {cell_name} has no .ends")
        lines = body
    elif any(re.match(r"(?i)\.subckt\b", line) for line in lines):
        raise CheckError(f"{path}: no subcircuit {cell_name}")
    return [Instance(line, path) for line in lines if not line.startswith(".")]


def npn_counts(devices, path):
    """Lines per (collector, base, emitter) nets and emitter count nx."""
    counts = {}
    for device in devices:
        if device.model != HBT_MODEL:
            continue
        nx = positive_integer(device.parameters.get("nx", "1"), path, device.line)
        # A line of a matched group counts once whatever its m, which the multiplier rule reports. Elsewhere m
        # counts as that many devices, because a dummy's mismatch draw reaches no output.
        weight = 1 if device.groups() else device.multiplier
        key = device.nodes[:3]
        counts.setdefault(key, {})
        counts[key][nx] = counts[key].get(nx, 0) + weight
    if not counts:
        raise CheckError(f"{path}: no npn13G2 device")
    return counts


def mirror_counts(devices, path):
    """Lines per mirror group and (width, length, source, bulk), widths and lengths in um."""
    counts = {}
    for device in devices:
        if device.model != PMOS_MODEL:
            continue
        for group in device.groups():
            net = PMOS_GROUPS[group]
            source = device.nodes[2] if device.nodes[0] == net else device.nodes[0]
            size = [round(spice_value(device.parameters.get(name, "0"), path, device.line) * 1e6, 4)
                    for name in ("w", "l")]
            if min(size) <= 0:
                raise CheckError(f"{path}: {PMOS_MODEL} line without w and l: '{device.line}'")
            key = (*size, source, device.nodes[3])
            counts.setdefault(group, {})
            counts[group][key] = counts[group].get(key, 0) + 1
    if not any(device.model == PMOS_MODEL for device in devices):
        raise CheckError(f"{path}: no {PMOS_MODEL} device")
    return counts


def multiplied(devices):
    """Group, m and line of every matched line with m above 1."""
    return [(group, device.multiplier, device.line)
            for device in devices if device.multiplier > 1 for group in device.groups()]


def spelled(count):
    return " + ".join(f"{count[nx]} x nx={nx}" for nx in sorted(count)) if count else "none"


def spelled_mirror(count):
    return " + ".join(f"{count[key]} x w={key[0]:g}u l={key[1]:g}u s={key[2]} b={key[3]}"
                      for key in sorted(count)) if count else "none"


# REPORT
class Report:
    def __init__(self):
        self.violations = 0

    def figure(self, name, value):
        print(f"{name} = {value}")

    def violation(self, rule, text):
        self.violations += 1
        print(f"violation {rule}: {text}")

    def violations_of(self, rule, items):
        for item in items[:SHOWN]:
            self.violation(rule, item)
        if len(items) > SHOWN:
            self.violation(rule, f"{len(items) - SHOWN} more not shown")


def run(arguments):
    report = Report()
    layout, cell = load(arguments.gds, arguments.cell)
    layers = regions(layout, cell)

    # LU.b
    worst, far = latchup(layout, layers)
    report.figure("lub_worst_um", f"{worst:.3f}")
    report.violations_of("LU.b", [f"N+ farther than {LU_B_DISTANCE:g} um from a contacted ptap, "
                                  f"{extent(layout, polygon.bbox())}" for polygon in far.each()])

    # WIDE-METAL SPACING
    for rule in WIDE_SPACE_RULES:
        name, space, width = rule[0], rule[2], rule[3]
        pairs = wide_spacing(layout, layers, rule)
        label = "space_" + name.lower().replace(".", "_") + "_um"
        if pairs:
            report.figure(label, f"{micron(layout, min(pair.distance() for pair in pairs)):.3f}")
        else:
            report.figure(label, f"none below {2 * space:.3f}")
        limit = round(space / layout.dbu)
        places = sorted({(pair.distance(), where(layout, pair.bbox())) for pair in pairs if pair.distance() < limit})
        report.violations_of(name, [f"space {micron(layout, distance):.3f} um below {space:g} um beside a line "
                                    f"wider than {width:g} um at {place}" for distance, place in places])

    # CENTROIDS
    extractor, circuit, nets = extract(layout, cell, layers)
    hbts, ungrouped = hbt_members(layout, extractor, circuit, nets, layers)
    pmos = pmos_members(layout, extractor, circuit, nets, layers)
    report.figure("emitters_outside_groups", ungrouped)
    for members, reference, unit in ((hbts, "q1", "emitter windows"), (pmos, "p1", "gates")):
        table = offsets(layout, members, reference)
        for group, (x, y, dx, dy, distance) in table.items():
            report.figure(f"members_{group}", f"{members[group].count()} {unit}")
            report.figure(f"centroid_{group}_um", f"{x:.3f}, {y:.3f}")
            if group == reference:
                continue
            report.figure(f"centroid_offset_{group}_um", f"{distance:.3f}")
            report.figure(f"centroid_dx_{group}_um", f"{dx:.3f}")
            report.figure(f"centroid_dy_{group}_um", f"{dy:.3f}")
        worst_group = max((group for group in table if group != reference), key=lambda group: table[group][4])
        report.figure(f"centroid_offset_worst_{reference[0]}_um", f"{table[worst_group][4]:.3f} ({worst_group})")
        for group, (x, y, dx, dy, distance) in table.items():
            if distance > CENTROID_TOLERANCE:
                report.violation("centroid", f"{group.upper()} centre lies {distance:.3f} um from "
                                             f"{reference.upper()} (dx {dx:.3f}, dy {dy:.3f}), "
                                             f"above {CENTROID_TOLERANCE:g} um")

    # NETLIST COUNTS
    if arguments.schematic:
        netlists = {"schematic": arguments.schematic, "extracted": arguments.extracted}
        devices = {which: instances(path, arguments.cell) for which, path in netlists.items()}
        npn = {which: npn_counts(devices[which], path) for which, path in netlists.items()}
        mirror = {which: mirror_counts(devices[which], path) for which, path in netlists.items()}
        for group, net_name in HBT_GROUPS.items():
            if not any(key[1] == net_name for key in npn["schematic"]):
                raise CheckError(f"{arguments.schematic}: no {group.upper()} line ({HBT_MODEL} with base {net_name})")
        for group, net_name in PMOS_GROUPS.items():
            if group not in mirror["schematic"]:
                raise CheckError(f"{arguments.schematic}: no {group.upper()} line ({PMOS_MODEL} on {net_name} "
                                 f"with gate {PMOS_GATE_NET})")

        schematic, extracted = npn["schematic"], npn["extracted"]
        bases = [key[1] for key in set(schematic) | set(extracted)]
        owners = {net: group.upper() + " " for group, net in HBT_GROUPS.items()}
        for key in sorted(set(schematic) | set(extracted)):
            name = key[1] if bases.count(key[1]) == 1 else "_".join(key)
            report.figure(f"npn_count_{name}", spelled(extracted.get(key, {})))
            if schematic.get(key) != extracted.get(key):
                report.violation("npn_count", f"{owners.get(key[1], '')}nets c={key[0]} b={key[1]} e={key[2]}: "
                                              f"schematic {spelled(schematic.get(key, {}))}, extracted "
                                              f"{spelled(extracted.get(key, {}))}")
        for group, net_name in HBT_GROUPS.items():
            expected = sum(nx * count for key, counts in schematic.items() if key[1] == net_name
                           for nx, count in counts.items())
            drawn = hbts[group].count()
            if drawn != expected:
                report.violation("npn_count", f"{group.upper()} has {drawn} emitter windows on base {net_name}, "
                                              f"the schematic {expected}")

        for group, net_name in PMOS_GROUPS.items():
            wanted, found = mirror["schematic"].get(group, {}), mirror["extracted"].get(group, {})
            report.figure(f"pmos_count_{net_name}", spelled_mirror(found))
            if wanted != found:
                report.violation("pmos_count", f"{group.upper()} drain {net_name} gate {PMOS_GATE_NET}: schematic "
                                               f"{spelled_mirror(wanted)}, extracted {spelled_mirror(found)}")

        # A line with m stands for m devices with one mismatch draw between them.
        for which in netlists:
            report.violations_of("multiplier", [f"{group.upper()} line '{line}' in the {which} netlist has m={count}, "
                                                f"one mismatch draw for {count} devices"
                                                for group, count, line in multiplied(devices[which])])

    report.figure("violations", report.violations)
    report.figure("result", "fail" if report.violations else "pass")
    return 1 if report.violations else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.check")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="core")
    parser.add_argument("--schematic")
    parser.add_argument("--extracted")
    arguments = parser.parse_args(argv)
    if bool(arguments.schematic) != bool(arguments.extracted):
        print("error: --schematic and --extracted go together")
        return 2
    try:
        return run(arguments)
    except CheckError as error:
        print(f"error: {error}")
        print("result = cannot run")
        return 2


if __name__ == "__main__":
    sys.exit(main())
