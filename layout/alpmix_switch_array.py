# Alpmix switch array layout

import argparse
import os
import pathlib

import klayout.db as db

# Device sizes: total width in um and drawn fingers
LENGTH = 0.13
MAIN = (128.0, 8)
BRANCHES = {4: (40.0, 2), 3: (20.0, 2), 2: (10.0, 2), 1: (5.0, 2), 0: (2.5, 1)}

# Paths in phase order, ph0 to ph3
PATHS = ["ip", "qn", "in", "qp"]

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
          "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "topvia1": (125, 0),
          "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0)}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal4": (50, 25), "topmetal1": (126, 25), "topmetal2": (134, 25)}

# Cuts: size, space, wider space between the rows of arrays of more than three rows, metal margins at the
# sides and at the ends (every corner cut then has an end enclosure on one side). The wider row spaces also
# keep Magic from reading a whole array as one contact with one node: it merges cuts whose gap its input
# rules close, which for TopVia1 is anything up to 0.42 um.
CUTS = {"via1": (190, 220, 290, 10, 50), "via2": (190, 220, 290, 10, 50), "via3": (190, 220, 290, 10, 50),
        "via4": (190, 220, 290, 10, 50), "topvia1": (420, 420, 480, 420, 420),
        "topvia2": (900, 1060, 1100, 500, 500)}
STACK = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# Drawing rules of the branch bands, in nm
CONT = 160
CONT_PITCH = 340
GATE_PITCH = 510
EDGE = 150
GAP = 100
STRIP = 290
PAD = 210
VIA = 190
TIE = 300
LINE = 300
LINE_SPACE = 300
GATE_SPACE = 700
RF_SPACE = 800
LINES_START = 1150
ACTIV_START = 850
FIRST_GATE_LINE = 500

# Main rows: rf diffusion for one contact column, baseband diffusion wide enough for two and for the
# rf metal to spread over the gates, so that every strip takes two via columns. The baseband metal keeps
# to the outer side of its diffusion, 0.49 um from the rf metal, because the side capacitance of these
# Metal1 to Metal4 stacks loads rf_node.
BB_DIFF = 1200
RF_DIFF = 380
BB_METAL = (90, 720)
RF_METAL = 620
POLY = 130
ISLAND = 2 * BB_DIFF + 2 * POLY + RF_DIFF
ISLAND_GAP = 330

# Main row ends, from the diffusion edge outward
EXTEND = 300
HEAD_START = 180
HEAD_WIDE = 600
HEAD_NARROW = 65
CONTACT_ROWS = (330, 670, 1010)
HEAD_END = 1160
RISER_START = 200
PAIR_JOIN = 800
VSS_LINE = (250, 600)
PHASE_LINES = ((1100, 2400), (3000, 4300))
END_TIE = 4550

# Main rows from the bottom: the two paths of each row, the one led out below, then the one led out above
MAIN_ROWS = [(0, 2, 0, 2), (1, 3, 1, 3), (1, 3, 3, 1), (0, 2, 2, 0)]

# Side columns, widths in nm. The phase columns stand alone on the west side, wide apart, because the
# capacitance of the phase wiring loads the LO drivers. The baseband columns stand on the east side,
# nested as their spines allow, and only every other one reaches TopMetal2, because two TopMetal2 columns
# of this length must stand 5 um apart. The outermost net has its spines at the array's edges, where
# they grow outward by EDGE_SPINE to make up for their length.
TRUNK = 5000
TRUNK_SPACE = 2000
PHASE_TRUNK = 2000
PHASE_SPACE = 4000
EDGE_SPINE = 4000
RF_BUS = 1000
TOP_BUS = 3000
SIDES = {"west": [], "east": ["bb_qp", "bb_qn", "bb_in", "bb_ip"]}
TOPS = {"bb_qp": "topmetal1", "bb_qn": "topmetal2", "bb_in": "topmetal1", "bb_ip": "topmetal2"}


def nm(value):
    return int(round(value * 1000))


def phase(path):
    return f"ph{path}"


def baseband(path):
    return f"bb_{PATHS[path]}"


def code(path, bit):
    return f"code_{PATHS[path]}{bit}"


def middle(path, bit):
    return f"mid_{PATHS[path]}{bit}"


def size(kind):
    return MAIN if kind == "main" else BRANCHES[kind]


def finger_width(kind):
    width, fingers = size(kind)
    return nm(width / fingers)


def islands(kind):
    """Path pairs (left, right) of the branch islands of one bit, mirror-symmetric in the row."""
    fingers = size(kind)[1]
    if fingers == 1:
        return [(kind, 0, 1), (kind, 2, 3)]
    if fingers % 2:
        raise SystemExit(f"{kind}: an odd finger count above one can't be placed common-centroid")
    return [(kind, left, right) for left, right in [(0, 1), (2, 3), (3, 2), (1, 0)]] * (fingers // 2)


def columns(island):
    """Source, drain and gate nets across one branch island, left to right."""
    kind, left, right = island
    return [baseband(left), phase(left), middle(left, kind), code(left, kind), "rf_node",
            code(right, kind), middle(right, kind), phase(right), baseband(right)]


def branch_rows():
    """Branch bands from the bottom. Every band holds all four paths alike, and only the bit 0 branch sits off-centre."""
    wide, narrow = islands(1), islands(0)
    rows = [islands(4), islands(3), islands(2), wide[:len(wide) // 2] + narrow + wide[len(wide) // 2:]]
    for row in rows:
        if len({finger_width(kind) for kind, *_ in row}) != 1:
            raise SystemExit("the islands of one row must have one finger width")
    return rows


def main_islands(first, second):
    """Path pairs of one main row, each path taking one finger of every island."""
    fingers, rows = MAIN[1], sum(1 for row in MAIN_ROWS if row[0] == first)
    count = fingers // rows
    if fingers % rows or count % 2:
        raise SystemExit("the main fingers of a path must split into an even count per row")
    return [(first, second) if index % 2 == 0 else (second, first) for index in range(count)]


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.labels = {key: self.layout.layer(*value) for key, value in LABELS.items()}

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layers[layer]).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side // 2, y + side // 2)

    def cuts(self, layer, left, bottom, right, top, margin=None):
        """Fill a rectangle with an array of cuts, inside the margin of the metal around it."""
        side, space, wide_space, side_margin, end_margin = CUTS[layer]
        if margin is not None:
            side_margin = end_margin = margin
        left, bottom, right, top = left + side_margin, bottom + end_margin, right - side_margin, top - end_margin

        # Space every array of more than three rows widely along y, which the rule asks in one direction only
        # and which also holds when the arrays of neighbouring strips are read as one
        columns = max(0, (right - left + space) // (side + space))
        rows = max(0, (top - bottom + space) // (side + space))
        steps = [side + space, side + space]
        if rows > 3:
            rows = max(0, (top - bottom + wide_space) // (side + wide_space))
            steps[1] = side + wide_space
        counts = [columns, rows]
        if min(counts) == 0:
            raise SystemExit(f"no room for {layer} in {right - left} x {top - bottom} nm")
        x0 = (left + right - (counts[0] - 1) * steps[0] - side) // 10 * 5
        y0 = (bottom + top - (counts[1] - 1) * steps[1] - side) // 10 * 5
        for i in range(counts[0]):
            for j in range(counts[1]):
                x, y = x0 + i * steps[0], y0 + j * steps[1]
                self.box(layer, x, y, x + side, y + side)

    def stack(self, lowest, highest, left, bottom, right, top):
        """Metal from one layer to another over one rectangle, with cut arrays between them."""
        first, last = STACK.index(lowest), STACK.index(highest)
        for layer in STACK[first:last + 1]:
            self.box(layer, left, bottom, right, top)
        for via in VIAS[first:last]:
            self.cuts(via, left, bottom, right, top)

    def via1(self, x, y):
        self.square("via1", x, y, VIA)
        self.box("metal1", x - PAD // 2, y - VIA // 2 - 50, x + PAD // 2, y + VIA // 2 + 50)

    def tie(self, left, bottom, right, top, crossings=()):
        """Substrate tie to vss, contacted along its length but not where another tie crosses it."""
        self.box("activ", left, bottom, right, top)
        self.box("psd", left - 30, bottom - 30, right + 30, top + 30)
        self.box("metal1", left, bottom, right, top)
        if right - left > top - bottom:
            for x in range(left + 200, right - 200 + 1, CONT_PITCH):
                self.square("cont", x, (bottom + top) // 2, CONT)
        else:
            for y in range(bottom + 200, top - 200 + 1, CONT_PITCH):
                if all(y < low - 400 or y > high + 400 for low, high in crossings):
                    self.square("cont", (left + right) // 2, y, CONT)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.Text(text, db.Trans(db.Vector(x, y))))


class Plan:
    """Where the side columns sit, and what each band leaves for them."""

    def __init__(self, core):
        self.core = core
        self.tie_outer = core + TIE
        x = -self.tie_outer - 600
        self.columns = {}
        for net in SIDES["west"]:
            self.columns[net] = (x - TRUNK, x)
            x -= TRUNK + TRUNK_SPACE
        self.phases = {}
        x = min([left for left, _ in self.columns.values()] + [-self.tie_outer]) - PHASE_SPACE
        for path in range(len(PATHS)):
            self.phases[phase(path)] = (x - PHASE_TRUNK, x)
            x -= PHASE_TRUNK + PHASE_SPACE
        self.west = x - 1000
        x = self.tie_outer + 600
        for net in SIDES["east"]:
            self.columns[net] = (x, x + TRUNK)
            x += TRUNK + TRUNK_SPACE
        self.spans = {net: [] for net in self.columns}
        self.phase_lines = []
        self.vss_lines = []
        self.code_lines = []
        self.middle = 0
        self.rf_pieces = []
        self.main_top = 0

    def reach(self, net):
        """Far end of a horizontal line that must meet the column of its net."""
        left, right = self.columns[net]
        return left if net in SIDES["west"] else right


def contacts_along(width):
    """Contact count and offset from the diffusion edge for a finger of this width."""
    count = (width - 2 * EDGE + (CONT_PITCH - CONT)) // CONT_PITCH
    span = count * CONT_PITCH - (CONT_PITCH - CONT)
    return count, (width - span) // 2


def row_extent(row):
    width = sum(2 * EDGE + (len(columns(island)) // 2) * GATE_PITCH for island in row)
    width += (len(row) - 1) * (2 * GAP + nm(LENGTH))
    return width // 2 + GAP + nm(LENGTH) + GATE_PITCH


def main_extent(pairs):
    return (len(pairs) * ISLAND + (len(pairs) - 1) * ISLAND_GAP) // 2 + GAP + POLY + GATE_PITCH


def source_lines(row, kind):
    """Metal2 lines of the source and drain nets from the bottom, each baseband line and rf_node between vss.

    The middle nodes carry no current of their own, so their lines lie farthest from the diffusion and the
    baseband and rf strips stay short. At code 16 only the bit 4 branches conduct, and their lines are wide.
    """
    width = 2000 if kind == 4 else LINE
    nets = [net for island in row for net in columns(island)[::2]]
    middles = sorted({net for net in nets if net.startswith("mid_") and nets.count(net) > 1},
                     key=lambda net: (-int(net[-1]), PATHS.index(net[4:-1])))
    lines = [("vss", LINE)] + [(net, LINE) for net in middles] + [("vss", LINE)] * bool(middles)
    for path in range(len(PATHS)):
        lines += [(baseband(path), width), ("vss", LINE)]
    return lines + [("rf_node", width), ("vss", LINE)]


def gate_lines(row):
    """Metal2 lines of the gate nets from the bottom, the four phases between vss lines."""
    lines = ["vss"] + [phase(path) for path in range(len(PATHS))] + ["vss"]
    for island in row:
        lines += [net for net in columns(island)[1::2] if net.startswith("code_") and net not in lines]
    return lines


def line_reach(plan, net, extent):
    """Horizontal extent of a band's Metal2 line."""
    if net in plan.columns:
        return (plan.reach(net), extent) if net in SIDES["west"] else (-extent, plan.reach(net))
    if net == "vss":
        return -plan.tie_outer, plan.tie_outer
    if net.startswith("ph"):
        return plan.phases[net][0], extent
    if net.startswith("code_"):
        return plan.west, extent
    return -extent, extent


def draw_branch(drawing, plan, row, bottom):
    """Draw one branch band (tie, diffusion islands, source and gate lines) and return its top."""
    kind = row[0][0]
    finger = finger_width(kind)
    extent = row_extent(row)
    lines = source_lines(row, kind)
    line_centres, y = [], bottom + LINES_START
    for (net, width), (after, _) in zip(lines, lines[1:] + [("", 0)]):
        line_centres.append(y + width // 2)
        y += width + (RF_SPACE if "rf_node" in (net, after) else LINE_SPACE)
    activ = max(bottom + ACTIV_START, y - LINE_SPACE + 300 - finger)
    activ_top = activ + finger
    count, offset = contacts_along(finger)
    gates = gate_lines(row)
    poly = nm(LENGTH)
    drawing.tie(-plan.tie_outer, bottom, plan.tie_outer, bottom + TIE)

    # Place the islands, with a dummy gate in every gap and two at each end
    x = -extent + GATE_PITCH + poly + GAP
    dummies = [x - GAP - poly // 2 - GATE_PITCH, x - GAP - poly // 2]
    sources, fingers = [], []
    for island in row:
        nets = columns(island)
        drawing.box("activ", x, activ, x + 2 * EDGE + len(nets) // 2 * GATE_PITCH, activ_top)
        for index, net in enumerate(nets):
            centre = x + EDGE + index * GATE_PITCH // 2
            (fingers if index % 2 else sources).append((centre, net))
        x += 2 * EDGE + len(nets) // 2 * GATE_PITCH + GAP
        dummies.append(x + poly // 2)
        x += poly + GAP
    dummies.append(dummies[-1] + GATE_PITCH)

    # Tie every dummy gate to the substrate
    for centre in dummies:
        drawing.box("gatpoly", centre - poly // 2, bottom + 400, centre + poly // 2, activ_top + 180)
        drawing.box("gatpoly", centre - 150, bottom + 400, centre + 150, bottom + 700)
        drawing.square("cont", centre, bottom + 550, CONT)
        drawing.box("metal1", centre - PAD // 2, bottom, centre + PAD // 2, bottom + 680)

    # Strap sources and drains down to their own lines, with a cut array where each meets its line
    for centre, net in sources:
        for index in range(count):
            drawing.square("cont", centre, activ + offset + CONT // 2 + index * CONT_PITCH, CONT)
        own = [(y, width) for (line, width), y in zip(lines, line_centres) if line == net]
        strip_bottom = min([activ + offset - 50] + [y - width // 2 for y, width in own])
        drawing.box("metal1", centre - STRIP // 2, strip_bottom, centre + STRIP // 2, activ_top - offset + 50)
        for y, width in own:
            drawing.cuts("via1", centre - STRIP // 2, y - width // 2, centre + STRIP // 2, y + width // 2)
    for (net, width), y in zip(lines, line_centres):
        left, right = line_reach(plan, net, extent)
        drawing.box("metal2", left, y - width // 2, right, y + width // 2)
        band = (left, y - width // 2, right, y + width // 2)
        if net in plan.columns:
            plan.spans[net].append(("metal2", band))
        elif net == "vss":
            plan.vss_lines.append(band)
        elif net == "rf_node":
            drawing.stack("metal2", "metal5", *band)
            plan.rf_pieces.append(band)

    # Contact each gate above the diffusion, every phase strip reaching past all four phase lines
    gate_centres = [activ_top + FIRST_GATE_LINE + index * (LINE + GATE_SPACE) + LINE // 2 for index in range(len(gates))]
    phase_top = gate_centres[len(PATHS)]
    for centre, net in fingers:
        drawing.box("gatpoly", centre - poly // 2, activ - 180, centre + poly // 2, activ_top + 400)
        drawing.box("gatpoly", centre - 150, activ_top + 100, centre + 150, activ_top + 400)
        drawing.square("cont", centre, activ_top + 250, CONT)
        y = gate_centres[gates.index(net)]
        top = max(y, phase_top) + VIA // 2 + 50
        drawing.box("metal1", centre - PAD // 2, activ_top + 120, centre + PAD // 2, top)
        drawing.via1(centre, y)
    for net, y in zip(gates, gate_centres):
        left, right = line_reach(plan, net, extent)
        drawing.box("metal2", left, y - LINE // 2, right, y + LINE // 2)
        band = (left, y - LINE // 2, right, y + LINE // 2)
        if net == "vss":
            plan.vss_lines.append(band)
        elif net.startswith("ph"):
            plan.phase_lines.append((net, band))
        else:
            plan.code_lines.append((net, band))
    return gate_centres[-1] + LINE // 2 + 350


def draw_main(drawing, plan, row, bottom, ends):
    """Draw one main row and its two end regions from the tie below it; return the bottom of the tie above.

    ends tells for the gap below and the gap above whether the spine stops at the array's edge, at the
    middle of a tie it shares with another net, runs across to the next row of the same net, or is drawn
    by that row.
    """
    first, second, below, above = row
    pairs = main_islands(first, second)
    finger = finger_width("main")
    extent = main_extent(pairs)
    activ = bottom + PHASE_LINES[1][1] + 250
    activ_top = activ + finger

    # Islands, with a dummy gate in every gap and two at each end
    x = -(len(pairs) * ISLAND + (len(pairs) - 1) * ISLAND_GAP) // 2
    dummies = [x - GAP - POLY // 2 - GATE_PITCH, x - GAP - POLY // 2]
    strips, gates = [], []
    for index, (left, right) in enumerate(pairs):
        drawing.box("activ", x, activ, x + ISLAND, activ_top)
        rf = x + BB_DIFF + POLY
        strips += [(baseband(left), x, 1), ("rf_node", rf + RF_DIFF // 2, 0), (baseband(right), x + ISLAND, -1)]
        gates += [(phase(left), rf - POLY // 2, -1), (phase(right), rf + RF_DIFF + POLY // 2, 1)]
        x += ISLAND
        if index < len(pairs) - 1:
            dummies.append(x + ISLAND_GAP // 2)
            x += ISLAND_GAP
    dummies += [x + GAP + POLY // 2, x + GAP + POLY // 2 + GATE_PITCH]

    # Contact every strip along its length: two columns on the baseband side, one on the rf side
    for net, edge, inward in strips:
        centres = [edge] if net == "rf_node" else [edge + inward * 230, edge + inward * 570]
        for centre in centres:
            for y in range(activ + 100, activ_top - 100 - CONT + 1, CONT_PITCH):
                drawing.box("cont", centre - CONT // 2, y, centre + CONT // 2, y + CONT)

    # Stack Metal1 to Metal4 on every strip, joining the baseband strips that face each other across a gap
    metals = []
    for net, edge, inward in strips:
        if net == "rf_node":
            left, right = edge - RF_METAL // 2, edge + RF_METAL // 2
        else:
            left, right = sorted((edge + inward * BB_METAL[0], edge + inward * BB_METAL[1]))
        if metals and metals[-1][0] == net and left - metals[-1][2] < 1000:
            metals[-1] = (net, metals[-1][1], right)
        else:
            metals.append((net, left, right))
    for net, left, right in metals:
        drawing.stack("metal1", "metal4", left, activ + 50, right, activ_top - 50)
        if net == "rf_node":
            drawing.cuts("via4", left, activ + 50, right, activ_top - 50)
            drawing.box("metal5", left, activ + 50, right, activ_top - 50)
            plan.rf_pieces.append((left, activ + 50, right, activ_top - 50))

    # Lead each baseband net out on Metal3 and Metal4 into a spine over its end region
    reach = {"edge": END_TIE + TIE + EDGE_SPINE, "split": END_TIE + TIE // 2 - 125,
             "merge": END_TIE + TIE + END_TIE - EXTEND}
    for net, top, sign, end in ((baseband(below), activ, -1, ends[0]), (baseband(above), activ_top, 1, ends[1])):
        near = top + sign * EXTEND
        for strip, left, right in metals:
            if strip == net:
                low, high = sorted((top - sign * 50, near + sign * 50))
                for layer in ("metal3", "metal4"):
                    drawing.box(layer, left, low, right, high)
        if end == "skip":
            continue
        column = plan.columns[net]
        low, high = sorted((near, top + sign * reach[end]))
        band = (min(column[0], -extent), low, max(column[1], extent), high)
        for layer in ("metal3", "metal4"):
            drawing.box(layer, *band)
        if net in SIDES["west"]:
            drawing.cuts("via3", column[1] + 300, low, extent, high)
        else:
            drawing.cuts("via3", -extent, low, column[0] - 300, high)
        plan.spans[net].append(("metal3", band))

    # Gate heads at both ends of every finger, each with six contacts
    heads = []
    for net, centre, side in gates:
        left, right = (centre - HEAD_WIDE, centre + HEAD_NARROW) if side < 0 else (centre - HEAD_NARROW, centre + HEAD_WIDE)
        heads.append((left, right))
        drawing.box("gatpoly", centre - POLY // 2, activ - HEAD_START, centre + POLY // 2, activ_top + HEAD_START)
        for top, sign in ((activ_top, 1), (activ, -1)):
            low, high = sorted((top + sign * HEAD_START, top + sign * HEAD_END))
            drawing.box("gatpoly", left, low, right, high)
            for row_y in CONTACT_ROWS:
                for column in (left + 150, left + 490):
                    drawing.square("cont", column, top + sign * row_y, CONT)

    # Tie the dummies to a vss line at both ends
    for centre in dummies:
        drawing.box("gatpoly", centre - POLY // 2, activ - 480, centre + POLY // 2, activ_top + 480)
        for top, sign in ((activ_top, 1), (activ, -1)):
            low, high = sorted((top + sign * HEAD_START, top + sign * 480))
            drawing.box("gatpoly", centre - 150, low, centre + 150, high)
            drawing.square("cont", centre, top + sign * 330, CONT)
            low, high = sorted((top + sign * RISER_START, top + sign * VSS_LINE[1]))
            drawing.box("metal1", centre - 150, low, centre + 150, high)
            drawing.cuts("via1", centre - 150, low, centre + 150, high)

    # Lines of each end region: vss nearest the diffusion, then the two phases
    lines = {}
    for top, sign, nets in ((activ_top, 1, (phase(first), phase(second))), (activ, -1, (phase(second), phase(first)))):
        low, high = sorted((top + sign * VSS_LINE[0], top + sign * VSS_LINE[1]))
        band = (-plan.tie_outer, low, plan.tie_outer, high)
        drawing.box("metal2", *band)
        plan.vss_lines.append(band)
        for net, (near, far) in zip(nets, PHASE_LINES):
            low, high = sorted((top + sign * near, top + sign * far))
            lines[(sign, net)] = (low, high)
            band = (plan.phases[net][0], low, extent, high)
            drawing.box("metal2", *band)
            plan.phase_lines.append((net, band))

    # Rise from each head to its own phase line, joining the two heads of one phase across a gap
    for index, ((net, centre, side), (left, right)) in enumerate(zip(gates, heads)):
        joined = side > 0 and index + 1 < len(gates) and gates[index + 1][0] == net
        joined_before = side < 0 and index > 0 and gates[index - 1][0] == net
        for top, sign in ((activ_top, 1), (activ, -1)):
            low, high = lines[(sign, net)]
            end = high if sign > 0 else low
            a, b = sorted((top + sign * RISER_START, end))
            drawing.box("metal1", left, a, right, b)
            if joined:
                join = heads[index + 1][1]
                a, b = sorted((top + sign * PAIR_JOIN, end))
                drawing.box("metal1", left, a, join, b)
                drawing.cuts("via1", left, low, join, high)
            elif not joined_before:
                drawing.cuts("via1", left, low, right, high)
    return activ_top + PHASE_LINES[1][1] + 250


def finish(drawing, plan, top):
    """Side columns, the vss strapping, the rf plates and the pins."""

    # Baseband columns from Metal3 up, meeting every spine and branch line of their net. Where the spine of
    # another net crosses a column, the column keeps only Metal5 and the top metals.
    for net, (left, right) in plan.columns.items():
        spans = plan.spans[net]
        low = min(band[1] for _, band in spans)
        high = max(band[3] for _, band in spans)
        crossings = sorted((band[1], band[3]) for other, others in plan.spans.items() if other != net
                           for layer, band in others if layer == "metal3" and band[0] < right and band[2] > left)
        drawing.stack("metal5", TOPS[net], left, low, right, high)
        start = low
        for near, far in crossings + [(high + 250, high + 250)]:
            if near - 250 > start:
                drawing.stack("metal3", "metal5", left, start, right, near - 250)
            start = max(start, far + 250)
        for layer, band in spans:
            if layer == "metal2":
                drawing.cuts("via2", max(left, band[0]), band[1], min(right, band[2]), band[3])

    # Phase columns from Metal3 to Metal5, with cuts down to each line of their own phase
    for net, (left, right) in plan.phases.items():
        bands = [band for line, band in plan.phase_lines if line == net]
        low = min(band[1] for band in bands)
        high = max(band[3] for band in bands)
        drawing.stack("metal3", "metal5", left, low, right, high)
        for band in bands:
            drawing.cuts("via2", left, band[1], right, band[3])

    # Drop every vss line to the tie strips at both sides
    for band in plan.vss_lines:
        for left, right in ((-plan.tie_outer, -plan.core), (plan.core, plan.tie_outer)):
            drawing.cuts("via1", left, band[1], right, band[3])

    # Plates of rf_node on both top metals, reached from Metal5 only over rf strips, rf lines and one narrow
    # bus, so that Metal5 adds little capacitance to the baseband metal below
    inner = plan.core - 1200
    plan.rf_pieces.append((-RF_BUS // 2, 0, RF_BUS // 2, plan.main_top))
    drawing.box("metal5", -RF_BUS // 2, 0, RF_BUS // 2, top)
    plates = [(-inner, 0, inner, plan.main_top), (-TOP_BUS // 2, plan.main_top, TOP_BUS // 2, top)]
    for left, bottom, right, high in plan.rf_pieces:
        for plate in plates:
            a, b = max(left, plate[0] + 420), min(right, plate[2] - 420)
            c, d = max(bottom, plate[1] + 420), min(high, plate[3] - 420)
            if b - a >= 620 and d - c >= 620:
                drawing.cuts("topvia1", a, c, b, d, margin=100)
    for plate in plates:
        drawing.box("topmetal1", *plate)
        drawing.stack("topmetal1", "topmetal2", *plate)

    # Pins
    for net, (left, right) in plan.columns.items():
        drawing.label(TOPS[net], net, (left + right) // 2, plan.middle)
    for net, (left, right) in plan.phases.items():
        drawing.label("metal4", net, (left + right) // 2, plan.middle)
    for net, band in plan.code_lines:
        drawing.label("metal2", net, band[0] + 100, (band[1] + band[3]) // 2)
    drawing.label("topmetal2", "rf_node", -inner + 1000, plan.middle)
    drawing.label("metal1", "vss", -plan.tie_outer + TIE // 2, TIE // 2)


def draw(name):
    drawing = Drawing(name)
    branches = branch_rows()
    core = max([row_extent(row) for row in branches] + [main_extent(main_islands(*row[:2])) for row in MAIN_ROWS]) + 400
    plan = Plan(core)

    # Stack the main rows, a tie in every gap, with the branch bands above them
    y, ties, last = 0, [], len(MAIN_ROWS) - 1
    for index, row in enumerate(MAIN_ROWS):
        drawing.tie(-plan.tie_outer, y, plan.tie_outer, y + TIE)
        ties.append((y, y + TIE))
        below = "edge" if index == 0 else "skip" if MAIN_ROWS[index - 1][3] == row[2] else "split"
        above = "edge" if index == last else "merge" if MAIN_ROWS[index + 1][2] == row[3] else "split"
        y = draw_main(drawing, plan, row, y + TIE, (below, above))
        if index == last // 2:
            plan.middle = y + TIE // 2
    plan.main_top = y
    for branch in branches:
        ties.append((y, y + TIE))
        y = draw_branch(drawing, plan, branch, y)
    drawing.tie(-plan.tie_outer, y, plan.tie_outer, y + TIE)
    ties.append((y, y + TIE))
    top = y + TIE
    drawing.tie(-plan.tie_outer, 0, -plan.core, top, ties)
    drawing.tie(plan.core, 0, plan.tie_outer, top, ties)
    finish(drawing, plan, top)
    return drawing.layout


def picture(layout, path):
    """Render the layout turned on its side, with the kit's layer colours where the kit is there."""
    import klayout.lay as lay

    turned = db.Layout()
    turned.assign(layout)
    turned.top_cell().transform(db.Trans.R270)
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.show_layout(turned, False)
    colours = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if colours.exists():
        view.load_layer_props(str(colours))

    # Leave out the cuts and draw the top metals hollow, so that the rows under them show
    cuts = {LAYERS[name] for name in ("cont", *VIAS)}
    hollow = {LAYERS["topmetal1"], LAYERS["topmetal2"], LAYERS["metal5"]}
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        layer = (props.source_layer, props.source_datatype)
        if layer in cuts:
            props.visible = False
        elif layer in hollow:
            props.dither_pattern = 1
        node.next()
    view.max_hier()
    view.zoom_fit()
    box = turned.top_cell().dbbox()
    view.save_image(str(path), 1200, int(1200 * box.height() / box.width()) + 20)


def main():
    parser = argparse.ArgumentParser(description="Draw the Alpmix switch array")
    parser.add_argument("--gds", type=pathlib.Path, help="GDS to write")
    parser.add_argument("--png", type=pathlib.Path, help="picture to write")
    args = parser.parse_args()

    layout = draw("alpmix_switch_array")
    box = layout.top_cell().dbbox()
    print(f"alpmix_switch_array: {box.width():.2f} x {box.height():.2f} um")
    if args.gds:
        args.gds.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(args.gds), options)
        print(f"wrote {args.gds}")
    if args.png:
        picture(layout, args.png)
        print(f"wrote {args.png}")


if __name__ == "__main__":
    main()
