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
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0)}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

# Drawing rules in nm
CONT = 160
CONT_PITCH = 340
GATE_PITCH = 510
EDGE = 150
GAP = 100
STRIP = 160
PAD = 210
VIA = 190
TIE = 300
LINE = 200
LINE_SPACE = 300
RF_SPACE = 800
TRUNK = 300
TRUNK_PITCH = 850
RF_PITCH = 1600

# Vertical stack of a band, from the bottom of its tie
LINES_START = 1150
ACTIV_START = 850
FIRST_GATE_LINE = 500

# Metal3 trunks, each between two vss shields so that every phase, baseband and rf trunk sees the same neighbours
SIGNALS = ["ph0", "ph1", "bb_ip", "bb_qn", "rf_node", "bb_in", "bb_qp", "ph2", "ph3"]
TRUNKS = ["vss"] + [net for signal in SIGNALS for net in (signal, "vss")]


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
    """Path pairs (left, right) of the islands of one device kind, mirror-symmetric in the row."""
    fingers = size(kind)[1]
    if fingers == 1:
        return [(kind, 0, 1), (kind, 2, 3)]
    if fingers % 2:
        raise SystemExit(f"{kind}: an odd finger count above one can't be placed common-centroid")
    return [(kind, left, right) for left, right in [(0, 1), (2, 3), (3, 2), (1, 0)]] * (fingers // 2)


def columns(island):
    """Source, drain and gate nets across one island, left to right."""
    kind, left, right = island
    if kind == "main":
        return [baseband(left), phase(left), "rf_node", phase(right), baseband(right)]
    return [baseband(left), phase(left), middle(left, kind), code(left, kind), "rf_node",
            code(right, kind), middle(right, kind), phase(right), baseband(right)]


def floorplan():
    """Rows from the bottom. Every row holds all four paths alike, and only the bit 0 branch sits off-centre."""
    main = islands("main")
    half = len(main) // 2
    wide, narrow = islands(1), islands(0)
    rows = [main[:half], main[half:]] if len(main) % 8 == 0 else [main]
    rows += [islands(4), islands(3), islands(2), wide[:len(wide) // 2] + narrow + wide[len(wide) // 2:]]
    for row in rows:
        if len({finger_width(kind) for kind, *_ in row}) != 1:
            raise SystemExit("the islands of one row must have one finger width")
    return rows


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

    def via1(self, x, y):
        self.square("via1", x, y, VIA)
        self.box("metal1", x - PAD // 2, y - VIA // 2 - 50, x + PAD // 2, y + VIA // 2 + 50)

    def tie(self, left, bottom, right, top):
        """Substrate tie to vss, contacted along its length."""
        self.box("activ", left, bottom, right, top)
        self.box("psd", left - 30, bottom - 30, right + 30, top + 30)
        self.box("metal1", left, bottom, right, top)
        if right - left > top - bottom:
            for x in range(left + 200, right - 200 + 1, CONT_PITCH):
                self.square("cont", x, (bottom + top) // 2, CONT)
        else:
            for y in range(bottom + 200, top - 200 + 1, CONT_PITCH):
                self.square("cont", (left + right) // 2, y, CONT)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.labels[layer]).insert(db.Text(text, db.Trans(db.Vector(x, y))))


def contacts_along(width):
    """Contact count and offset from the diffusion edge for a finger of this width."""
    count = (width - 2 * EDGE + (CONT_PITCH - CONT)) // CONT_PITCH
    span = count * CONT_PITCH - (CONT_PITCH - CONT)
    return count, (width - span) // 2


def row_extent(row):
    width = sum(2 * EDGE + (len(columns(island)) // 2) * GATE_PITCH for island in row)
    width += (len(row) - 1) * (2 * GAP + nm(LENGTH))
    return width // 2 + GAP + nm(LENGTH) + GATE_PITCH


def source_lines(row, kind):
    """Metal2 lines of the source and drain nets from the bottom, each baseband line and rf_node between vss."""
    width = 1000 if kind == "main" else LINE
    lines = [("vss", LINE)]
    for path in range(len(PATHS)):
        lines += [(baseband(path), width), ("vss", LINE)]
    nets = [net for island in row for net in columns(island)[::2]]
    middles = sorted({net for net in nets if net.startswith("mid_") and nets.count(net) > 1},
                     key=lambda net: (-int(net[-1]), PATHS.index(net[4:-1])))
    lines += [(net, LINE) for net in middles] + [("vss", LINE)] * bool(middles)
    return lines + [("rf_node", width), ("vss", LINE)]


def gate_lines(row):
    """Metal2 lines of the gate nets from the bottom, the four phases between vss lines."""
    lines = ["vss"] + [phase(path) for path in range(len(PATHS))] + ["vss"]
    for island in row:
        lines += [net for net in columns(island)[1::2] if net.startswith("code_") and net not in lines]
    return lines


def draw_row(drawing, row, bottom, half_width, ports):
    """Draw one band (tie, diffusion islands, source and gate lines) and return its top and its Metal2 lines."""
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
    drawing.tie(-half_width + TIE, bottom, half_width - TIE, bottom + TIE)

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

    # Strap sources and drains down to their own lines only, so that rf_node strips stay short
    for centre, net in sources:
        for index in range(count):
            drawing.square("cont", centre, activ + offset + CONT // 2 + index * CONT_PITCH, CONT)
        own = [y for (line, _), y in zip(lines, line_centres) if line == net]
        strip_bottom = min([activ + offset - 50] + [y - VIA // 2 - 50 for y in own])
        drawing.box("metal1", centre - STRIP // 2, strip_bottom, centre + STRIP // 2, activ_top - offset + 50)
        for y in own:
            drawing.via1(centre, y)
    span = {"vss", "rf_node", *map(baseband, range(len(PATHS)))}
    for (net, width), y in zip(lines, line_centres):
        reach = half_width - TIE - 300 if net in span else extent
        drawing.box("metal2", -reach, y - width // 2, reach, y + width // 2)

    # Contact each gate above the diffusion, every phase strip reaching past all four phase lines
    gate_centres = [activ_top + FIRST_GATE_LINE + index * (LINE + LINE_SPACE) + LINE // 2 for index in range(len(gates))]
    phase_top = gate_centres[len(PATHS)]
    for centre, net in fingers:
        drawing.box("gatpoly", centre - poly // 2, activ - 180, centre + poly // 2, activ_top + 400)
        drawing.box("gatpoly", centre - 150, activ_top + 100, centre + 150, activ_top + 400)
        drawing.square("cont", centre, activ_top + 250, CONT)
        y = gate_centres[gates.index(net)]
        top = max(y, phase_top) + VIA // 2 + 50
        drawing.box("metal1", centre - STRIP // 2, activ_top + 120, centre + STRIP // 2, top)
        drawing.via1(centre, y)
    for net, y in zip(gates, gate_centres):
        reach = half_width - TIE - 300 if net == "vss" or net.startswith("ph") else extent
        drawing.box("metal2", -reach, y - LINE // 2, reach, y + LINE // 2)
        if net.startswith("code_"):
            ports[net] = ("metal2", -extent + 100, y)

    metal2 = [(net, y) for (net, _), y in zip(lines, line_centres)] + list(zip(gates, gate_centres))
    return gate_centres[-1] + LINE // 2 + 350, metal2


def draw(name):
    drawing = Drawing(name)
    rows = floorplan()
    half_width = max(row_extent(row) for row in rows) + 400 + TIE
    ports = {}

    # Stack the bands from the bottom and close the tie ring
    y, metal2, ties = 0, [], []
    for row in rows:
        ties.append(y + TIE // 2)
        y, lines = draw_row(drawing, row, y, half_width, ports)
        metal2 += lines
    drawing.tie(-half_width + TIE, y, half_width - TIE, y + TIE)
    ties.append(y + TIE // 2)
    top = y + TIE
    drawing.tie(-half_width, 0, -half_width + TIE, top)
    drawing.tie(half_width - TIE, 0, half_width, top)
    ports["vss"] = ("metal1", -half_width + TIE // 2, TIE // 2)

    # Run the Metal3 trunks over every band, with the vss shields dropped to each tie
    places = [0]
    for net, after in zip(TRUNKS, TRUNKS[1:]):
        places.append(places[-1] + (RF_PITCH if "rf_node" in (net, after) else TRUNK_PITCH))
    if places[-1] // 2 + VIA // 2 + 50 > half_width - TIE - 300:
        raise SystemExit("the trunks do not fit within the source lines")
    for net, x in zip(TRUNKS, places):
        x -= places[-1] // 2
        drawing.box("metal3", x - TRUNK // 2, 0, x + TRUNK // 2, top)
        for line, y in metal2:
            if line == net:
                drawing.square("via2", x, y, VIA)
        if net == "vss":
            for y in ties:
                drawing.via1(x, y)
                drawing.square("metal2", x, y, 400)
                drawing.square("via2", x, y, VIA)
        elif net not in ports:
            ports[net] = ("metal3", x, top - 200)

    for net, (layer, x, y) in ports.items():
        drawing.label(layer, net, x, y)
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
