import math
import os
import re
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LAYERS
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "met4_label": (71, 5),
}
UNIT = 1000

# RULES
PAD1 = 0.32            # metal 1 and 2 around a via1
PAD2 = 0.40            # metal 2 and 3 around a via2, metal 3 and 4 around a via3
TRACK = 0.30           # metal 2 track
TRACK_PITCH = 0.80
COLUMN = 0.40          # metal 3 spine column
COLUMN_PITCH = 1.00
WIRE4 = 0.60           # metal 4 wire
CHANNEL_GAP = 1.0      # from a device's ring to the first track
QUARTER = (1, False)   # a quarter turn
FLIP = (2, True)       # mirrored left to right
RING_GAP = 0.5        # between rings of one bulk net, implants filled across
RING_GAP_THICK = 0.7  # thick-oxide rings are 0.29 wide
RESISTOR_GAP = 0.9    # between resistor rings, for the poly marker's spacing
CAP_GAP = 2.5
STAIR_PITCH = 1.3
GROUP_GAP = 2.2        # between rings of different bulk nets, for well spacing

GENERATOR = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet5": "sky130_fd_pr__nfet_g5v0d10v5",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "rpoly35": "sky130_fd_pr__res_high_po_0p35",
}
MODEL_KIND = {
    "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__nfet_g5v0d10v5": "nfet5", "sky130_fd_pr__cap_mim_m3_1": "mim",
    "sky130_fd_pr__res_high_po": "rpoly",
}


class LayoutError(Exception):
    pass


def um(value):
    """Database units on the kit's 5 nm grid."""
    return 5 * int(round(value * UNIT / 5))


# SCHEMATIC
def read_devices(path):
    """Kit devices of the first subcircuit in a file: name -> (kind, nets, sizes)."""
    devices = {}
    for line in open(os.path.join(ROOT, path)):
        line = line.split("$")[0].strip()
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        model = next((w for w in words if w in MODEL_KIND), None)
        if model is None:
            continue
        position = words.index(model)
        sizes = {}
        for word in words[position + 1:]:
            key, value = word.split("=")
            sizes[key] = value
        devices[words[0][1:]] = (MODEL_KIND[model], words[1:position], sizes)
    return devices


# DEVICE CELLS
def generate(devices, folder):
    """One Magic cell for each device cell name, from the kit's generators, all in one GDS."""
    os.makedirs(folder, exist_ok=True)
    # Stale cells on disk would shadow the new ones, whose generated children were never saved.
    for stale in os.listdir(folder):
        if stale.endswith(".mag") or stale == "devices.gds":
            os.remove(os.path.join(folder, stale))
    script = []
    for name, (kind, parameters) in devices.items():
        generator = GENERATOR[kind]
        script += [f"load {name} -silent", "box 0 0 0 0", f"set p [sky130::{generator}_defaults]"]
        script += [f"dict set p {key} {value}" for key, value in parameters.items()]
        script += [f"magic::gencell sky130::{generator} device {{*}}$p", "save"]
    script += ["load devices -silent"]
    for index, name in enumerate(devices):
        script += [f"box {index * 100}um 0 {index * 100}um 0", f"getcell {name}"]
    script += ["save", "gds write devices.gds", "quit -noprompt"]
    with open(os.path.join(folder, "devices.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    with open(os.path.join(folder, "devices.log"), "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "devices.tcl"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    gds = os.path.join(folder, "devices.gds")
    if result.returncode != 0 or not os.path.isfile(gds):
        raise LayoutError(f"Magic did not write the devices; see {folder}/devices.log")
    return gds


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    found = []
    if index is None:
        return found
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        found.append(iterator.shape().bbox().transformed(iterator.trans()))
        iterator.next()
    return found


def microns(box):
    return box.left / UNIT, box.bottom / UNIT, box.right / UNIT, box.top / UNIT


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, side):
        x, y = um(x) / UNIT, um(y) / UNIT
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, PAD1)
        self.square("met2", x, y, PAD1)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, PAD2)
        self.square("met3", x, y, PAD2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, PAD2)
        self.square("met4", x, y, PAD2)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.29)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.index[f"{layer}_label"]).insert(db.Text(text, db.Trans(um(x), um(y))))

    def place(self, cell, x, y, rotation=(0, False)):
        """An instance whose boundary's lower left corner lands on (x, y); returns its transform."""
        box = boundary(self.layout, cell)
        moved = box.transformed(db.Trans(*rotation, 0, 0))
        trans = db.Trans(*rotation, um(x) - moved.left, um(y) - moved.bottom)
        self.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        return trans


def kind_of(cell):
    return cell.name.split("_")[0]


def boundary(layout, cell):
    """The device's own outline: the ring's centre line for transistors and resistors."""
    index = layout.find_layer(235, 4)
    if kind_of(cell) != "mim" and index is not None and not cell.bbox_per_layer(index).empty():
        return cell.bbox_per_layer(index)
    return cell.bbox()


# TERMINALS
def mos_terminals(layout, cell):
    """Source and drain strips (upright, alternating from the left) and gate pads on metal 1."""
    metal = boxes(layout, cell, "met1")
    strips = sorted((b for b in metal if b.height() > b.width()), key=lambda b: b.left)
    bottom = min(b.bottom for b in strips)
    pads = [b for b in metal if b.top < bottom]
    if len(strips) < 2 or not pads:
        raise LayoutError(f"{cell.name} has no transistor terminals on metal 1")
    ring = boundary(layout, cell)
    return {"strips": strips, "pads": pads, "ring": ring}


class Row:
    """Devices side by side on one baseline, their rings close within a bulk group.

    Source and drain strips rise on metal 1 to metal 2 tracks above the row; gate pads join
    on metal 1 and drop to tracks below. A group is (bulk net, [(cell, drain, gate, source)])."""

    def __init__(self, canvas, x, y, groups):
        self.canvas = canvas
        self.up = []          # (x, y from, net)
        self.down = []
        self.left = x
        layout = canvas.layout
        ring_top = y
        self.ring_bottom = y
        for bulk, units in groups:
            for index, (name, drain, gate, source) in enumerate(units):
                cell = layout.cell(name)
                trans = canvas.place(cell, x, y)
                terminals = mos_terminals(layout, cell)
                ring = terminals["ring"].transformed(trans)
                strips = [b.transformed(trans) for b in terminals["strips"]]
                pads = [b.transformed(trans) for b in terminals["pads"]]
                for number, strip in enumerate(strips):
                    x1, y1, x2, y2 = microns(strip)
                    self.up.append(((x1 + x2) / 2, y2, source if number % 2 == 0 else drain))
                x1 = min(b.left for b in pads) / UNIT
                x2 = max(b.right for b in pads) / UNIT
                y1 = min(b.bottom for b in pads) / UNIT
                y2 = min(b.top for b in pads) / UNIT
                canvas.rect("met1", x1, y1, x2, y2)
                self.down.append(((x1 + x2) / 2, y1, gate))
                # Bulk contact on the ring's upper left corner.
                rx1, ry1, rx2, ry2 = microns(ring)
                canvas.mcon(rx1, ry2)
                self.up.append((rx1, ry2, bulk))
                ring_top = max(ring_top, ry2)
                self.ring_bottom = min(self.ring_bottom, ry1)
                kind = kind_of(cell)
                if index > 0:
                    # Implants and wells of neighbouring rings merge across the gap.
                    top = max(ry2, previous[3])
                    implant = "nsdm" if kind == "pfet" else "psdm"
                    reach = 0.27 if kind == "nfet5" else 0.21
                    canvas.rect(implant, previous[2], ry1 - reach, rx1, top + reach)
                    if kind == "pfet":
                        canvas.rect("nwell", previous[2], ry1 - 0.265, rx1, top + 0.265)
                    if kind == "nfet5":
                        canvas.rect("hvi", previous[2], ry1 - 0.33, rx1, top + 0.33)
                previous = (rx1, ry1, rx2, ry2)
                x = rx2 + (RING_GAP_THICK if kind == "nfet5" else RING_GAP)
            x += GROUP_GAP - RING_GAP
        self.right = x - GROUP_GAP
        self.ring_top = ring_top
        self.bottom = y

    def wire(self, spine, local=()):
        """Tracks above and below, and each track's run to its spine column.

        A local net takes the first track above and stops at its strips; self.ends gives
        each track's right end, for the caller to take further."""
        above = self.ring_top + CHANNEL_GAP
        nets = list(dict.fromkeys([net for _, _, net in self.up if net in local] + [net for _, _, net in self.up]))
        tracks = {net: above + index * TRACK_PITCH for index, net in enumerate(nets)}
        for x, y, net in self.up:
            self.canvas.rect("met1", x - 0.13, y - 0.1, x + 0.13, tracks[net])
            self.canvas.via1(x, tracks[net])
        self.ends = {}
        for net, y in tracks.items():
            # Two strips of one net closer than the via pads' spacing share one pad.
            spots = sorted(x for x, _, other in self.up if other == net)
            for a, b in zip(spots, spots[1:]):
                if b - a < PAD1 + 0.14:
                    self.canvas.rect("met1", a, y - PAD1 / 2, b, y + PAD1 / 2)
                    self.canvas.rect("met2", a, y - PAD1 / 2, b, y + PAD1 / 2)
            right = spots[-1]
            self.ends[net] = (right + PAD1 / 2, y)
            if net not in local:
                spine.join(net, right + PAD1 / 2, y)
        self.top = above + len(nets) * TRACK_PITCH
        below = self.bottom - CHANNEL_GAP
        nets = list(dict.fromkeys(net for _, _, net in self.down))
        tracks = {net: below - index * TRACK_PITCH for index, net in enumerate(nets)}
        for x, y, net in self.down:
            self.canvas.rect("met1", x - 0.13, tracks[net], x + 0.13, y + 0.1)
            self.canvas.via1(x, tracks[net])
        for net, y in tracks.items():
            right = max(x for x, _, other in self.down if other == net)
            spine.join(net, right + PAD1 / 2, y)
        self.floor = below - len(nets) * TRACK_PITCH


class Spine:
    """Upright metal 3 columns, one a net, left of everything in a cell."""

    def __init__(self, canvas, x, nets):
        self.canvas = canvas
        self.x = {net: x + COLUMN / 2 + index * COLUMN_PITCH for index, net in enumerate(nets)}
        self.right = x + len(nets) * COLUMN_PITCH
        self.span = {}

    def reach(self, net, y):
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def join(self, net, x, y):
        """A metal 2 track from x left to the net's column, and a via2 up to it."""
        if net not in self.x:
            raise LayoutError(f"no spine column for {net}")
        column = self.x[net]
        self.canvas.rect("met2", column, y - TRACK / 2, x, y + TRACK / 2)
        self.canvas.via2(column, y)
        self.reach(net, y)

    def join4(self, net, x, y):
        """A metal 4 wire from x left to the net's column, and a via3 down to it."""
        column = self.x[net]
        self.canvas.rect("met4", column - PAD2 / 2, y - WIRE4 / 2, x, y + WIRE4 / 2)
        self.canvas.via3(column, y)
        self.reach(net, y)

    def draw(self):
        for net, (low, high) in self.span.items():
            column = self.x[net]
            if high - low < 0.4:
                high = low + 0.4
            self.canvas.rect("met3", column - COLUMN / 2, low - PAD2 / 2, column + COLUMN / 2, high + PAD2 / 2)


# DEVICE TABLE
class Kit:
    """Device cells named by kind and size, generated once for the whole core."""

    def __init__(self):
        self.wanted = {}

    def mos(self, kind, width, length, fingers=1):
        name = f"{kind}_w{width:g}_l{length:g}_f{fingers}".replace(".", "p")
        self.wanted[name] = (kind, {"w": f"{width:.3f}", "l": f"{length:.3f}", "nf": fingers,
                                    "topc": 0, "botc": 1})
        return name

    def resistor(self, width, length):
        if width != 0.35:
            raise LayoutError(f"no poly resistor generator for a width of {width:g} um")
        kind = "rpoly35"
        name = f"{kind}_l{length:g}".replace(".", "p")
        self.wanted[name] = (kind, {"l": f"{length:.3f}"})
        return name

    def mim(self, width, length, rows=1):
        name = f"mim_w{width:g}_l{length:g}_r{rows}".replace(".", "p")
        self.wanted[name] = ("mim", {"w": f"{width:.2f}", "l": f"{length:.2f}", "ny": rows})
        return name


def units(kit, device, split=True):
    """A schematic transistor as (cell, count): its fingers as separate units, or one cell."""
    kind, nets, sizes = device
    fingers = int(sizes.get("nf", 1))
    width, length = float(sizes["w"]), float(sizes["l"])
    if split:
        return kit.mos(kind, width / fingers, length), fingers
    return kit.mos(kind, width / fingers, length, fingers), 1


# OP-AMP
def plan_opamp(kit):
    devices = read_devices("cells/opamp.spice")
    plan = {"devices": devices}
    pair, count = units(kit, devices["m1"])
    mirror, mirror_count = units(kit, devices["m3"])
    plan["pair"] = pair
    plan["pair_pattern"] = "ABBA" * (count // 2)
    plan["mirror"] = mirror
    plan["mirror_pattern"] = "ABBA" * (mirror_count // 2)
    for name in ("m5", "m6", "m7", "m8", "mz"):
        plan[name] = units(kit, devices[name], split=False)[0]
    bias = [d for n, d in devices.items() if n.startswith("rb")]
    plan["bias"] = [kit.resistor(float(d[2]["w"]), float(d[2]["l"])) for d in bias]
    plan["cc"] = kit.mim(float(devices["cc"][2]["w"]), float(devices["cc"][2]["l"]))
    return plan


def resistor_terminals(layout, cell, trans):
    """The two end pads of a poly resistor on metal 1, in placed coordinates."""
    pads = sorted((b.transformed(trans) for b in boxes(layout, cell, "met1")), key=lambda b: (b.left, b.bottom))
    return [db.DBox(microns(b)[0], microns(b)[1], microns(b)[2], microns(b)[3]).center() for b in pads]


def tap_corner(canvas, spine, x, y, net):
    """A ring corner on li, up to metal 2 and along to the net's column."""
    canvas.mcon(x, y)
    canvas.via1(x, y)
    spine.join(net, x, y)


def draw_resistor_chain(canvas, spine, layout, cells, x, y, first, last):
    """Rotated units stacked apart, joined end to end in a zigzag."""
    ends = []
    pitch = None
    for index, name in enumerate(cells):
        cell = layout.cell(name)
        box = boundary(layout, cell)
        pitch = box.width() / UNIT
        trans = canvas.place(cell, x, y + index * (pitch + RESISTOR_GAP), QUARTER)
        ends.append(sorted(resistor_terminals(layout, cell, trans), key=lambda p: p.x))
    for index in range(len(ends) - 1):
        side = 1 if index % 2 == 0 else 0
        a, b = ends[index][side], ends[index + 1][side]
        canvas.rect("met1", a.x - 0.13, a.y, a.x + 0.13, b.y)
    left_first = ends[0][0]
    canvas.via1(left_first.x, left_first.y)
    spine.join(first, left_first.x, left_first.y)
    final = ends[-1][0] if len(ends) % 2 == 0 else ends[-1][1]
    if len(ends) % 2 == 0:
        canvas.via1(final.x, final.y)
        spine.join(last, final.x, final.y)
    else:
        rise = (pitch + RESISTOR_GAP) / 2
        canvas.rect("met1", final.x - 0.13, final.y, final.x + 0.13, final.y + rise)
        canvas.via1(final.x, final.y + rise)
        spine.join(last, final.x, final.y + rise)
    tap_corner(canvas, spine, x, y, "vss")
    return y + len(cells) * (pitch + RESISTOR_GAP)


def draw_caps(canvas, spine, layout, caps, x, y):
    """MIM columns side by side, flipped so each bottom-plate strip is on the left.

    Every strip and top plate rises on metal 4 to its own level of a staircase above the
    caps, which climbs from left to right, and runs left along it to the spine."""
    terminals = []
    top = y
    for name, plate_net, strip_net in caps:
        cell = layout.cell(name)
        trans = canvas.place(cell, x, y, FLIP)
        shapes = [microns(b.transformed(trans)) for b in boxes(layout, cell, "met4")]
        height = max(b[3] for b in shapes) - min(b[1] for b in shapes)
        strips = [b for b in shapes if b[2] - b[0] < 1.0 and b[3] - b[1] > 0.8 * height]
        plates = [b for b in shapes if b[2] - b[0] >= 1.0]
        plate = max(plates, key=lambda b: b[3])
        for strip in strips:
            terminals.append(((strip[0] + strip[2]) / 2, strip[3], strip_net))
        terminals.append(((plate[0] + plate[2]) / 2, plate[3], plate_net))
        top = max(top, max(b[3] for b in shapes))
        x = microns(cell.bbox().transformed(trans))[2] + CAP_GAP
    level = top + 1.5
    for cx, cy, net in sorted(terminals):
        canvas.rect("met4", cx - WIRE4 / 2, cy - 0.5, cx + WIRE4 / 2, level + WIRE4 / 2)
        spine.join4(net, cx + WIRE4 / 2, level)
        level += STAIR_PITCH
    return level, x


def row_nets(groups):
    """Nets on the tracks above a row and below it."""
    up, down = [], []
    for bulk, units in groups:
        for name, drain, gate, source in units:
            up += [source, drain, bulk]
            down.append(gate)
    return list(dict.fromkeys(up)), list(dict.fromkeys(down))


OPAMP_NETS = ["vss", "vdd", "vddo", "vaux", "tail", "out", "zero", "d_out", "d_load", "d_tail",
              "g_inp", "g_inn", "g_tail", "g_load", "g_on", "g_op"]


def draw_opamp(canvas, plan, x0=0.0, y0=0.0):
    layout = canvas.layout
    spine = Spine(canvas, x0, OPAMP_NETS)
    x = spine.right + 2.0
    y = y0 + 2.0

    # COMPENSATION
    y = draw_caps(canvas, spine, layout, [(plan["cc"], "zero", "out")], x, y)[0] + 2.0

    # BIAS CHAIN
    y = draw_resistor_chain(canvas, spine, layout, plan["bias"], x, y, "d_tail", "vss") + 2.5

    # NMOS ROW
    mirror = [(plan["mirror"], "d_out" if s == "A" else "d_load", "g_load", "vss") for s in plan["mirror_pattern"]]
    groups = [("vss", mirror + [(plan["m6"], "out", "g_on", "vss"), (plan["mz"], "zero", "vaux", "d_out")])]
    y += CHANNEL_GAP + TRACK_PITCH * 3
    row = Row(canvas, x, y, groups)
    row.wire(spine)
    y = row.top + 0.5

    # PMOS ROW
    pair = [(plan["pair"], "d_out" if s == "A" else "d_load", "g_inp" if s == "A" else "g_inn", "tail")
            for s in plan["pair_pattern"]]
    dummy = (plan["pair"], "tail", "tail", "tail")
    groups = [("vdd", [(plan["m8"], "d_tail", "g_tail", "vdd"), (plan["m5"], "tail", "g_tail", "vdd")]),
              ("tail", [dummy] + pair + [dummy]),
              ("vddo", [(plan["m7"], "out", "g_op", "vddo")])]
    y += CHANNEL_GAP + TRACK_PITCH * 5
    row = Row(canvas, x, y, groups)
    row.wire(spine)
    spine.draw()
    return spine


# LEVEL SHIFT
ISLAND = 3.0          # from the thick-oxide rings to the deep n-well's edge
RING_WELL = 1.6       # n-well ring over the deep n-well's edge, 0.4 of it outside
MIM_SIDE = 30.0       # the generator's largest side
SHIELD = 3.0          # bottom-plate metal 3 past the flying capacitor and its bus
# Bulk nets of each kind, in their order along a row. Each bulk group of PMOS gets its own
# n-well, so the ones on lo sit apart from vaux's.
BULKS = {"nfet": ["vss"], "pfet": ["vaux", "lo"], "nfet5": ["well"]}


def storage_array(kit, capacitance, columns=2, limit=MIM_SIDE ** 2):
    """Equal units in columns, each unit under the generator's 30 um side."""
    area = capacitance / 2e-15
    count = columns
    while area / count > limit:
        count += columns
    side = round((area / count) ** 0.5, 2)
    return [kit.mim(side, side, count // columns) for _ in range(columns)]


def plan_level_shift(kit, path, parameters, storage=True):
    """Rows by kind, each split into groups by bulk net, and every MIM of the schematic,
    sizes evaluated for this instance's parameters."""
    devices = read_devices(path)
    plan = {"rows": {}, "caps": []}
    for name, (kind, nets, sizes) in devices.items():
        if kind not in BULKS:
            continue
        if nets[3] not in BULKS[kind]:
            raise LayoutError(f"{name} has its bulk on {nets[3]}, not {' or '.join(BULKS[kind])}")
        groups = plan["rows"].setdefault(kind, {})
        unit = (kit.mos(kind, float(sizes["w"]), float(sizes["l"])), nets[0], nets[1], nets[2])
        groups.setdefault(nets[3], []).append(unit)
    plan["rows"] = {kind: sorted(groups.items(), key=lambda group: BULKS[kind].index(group[0]))
                    for kind, groups in plan["rows"].items()}
    # A shift with an isolated well draws its flying capacitor beside the gate-side switches,
    # each last in its group, so the top plate's wiring stays short.
    flying = "nfet5" in plan["rows"]
    if flying:
        for kind, groups in plan["rows"].items():
            for bulk, units in groups:
                units.sort(key=lambda unit: "top" in unit[1:])
    other = [kind for kind, _, _ in devices.values() if kind not in BULKS and kind != "mim"]
    if other:
        raise LayoutError(f"{path} holds devices this layout does not draw: {' '.join(sorted(set(other)))}")
    values = subcircuit_values(path, parameters)
    for name, (kind, nets, sizes) in devices.items():
        if kind != "mim":
            continue
        width, length = (value_of(sizes[key], values) for key in ("w", "l"))
        if name == "cs":
            if storage:
                plan["caps"] += [(cell, nets[0], nets[1]) for cell in storage_array(kit, 2e-15 * width * length)]
            continue
        if name == "cf" and flying:
            count = math.ceil(width * length / MIM_SIDE ** 2)
            side = round((width * length / count) ** 0.5, 2)
            plan["flying"] = kit.mim(side, side, count)
            continue
        if max(width, length) > MIM_SIDE:
            plan["caps"] += [(cell, nets[0], nets[1]) for cell in storage_array(kit, 2e-15 * width * length)]
            continue
        plan["caps"].append((kit.mim(round(width, 2), round(length, 2)), nets[0], nets[1]))
    # Ports take the first columns, so the risers to the core's channel sit together.
    ports, _ = read_subcircuit(path)
    plan["nets"] = list(dict.fromkeys(ports + [n for _, (_, nets, _) in devices.items() for n in nets]))
    if flying:
        plan["nets"].remove("top")
    return plan


def subcircuit_values(path, parameters):
    """The subcircuit's parameters, its defaults overridden by an instance's, and its .param lines."""
    values = {"sqrt": math.sqrt}
    for line in open(os.path.join(ROOT, path)):
        words = line.split("$")[0].split()
        if words and words[0].lower() in (".subckt", ".param"):
            for word in words[1:]:
                if "=" in word:
                    key, text = word.split("=", 1)
                    values[key] = value_of(parameters.get(key, text), values)
    return values


def value_of(text, values):
    """A number, with SPICE's scale letters, or a braced expression of known parameters."""
    if text.startswith("{") and text.endswith("}"):
        return float(eval(text[1:-1], {"__builtins__": {}}, values))
    return number(text)


def channel_depth(groups):
    up, down = row_nets(groups)
    return CHANNEL_GAP + len(down) * TRACK_PITCH, CHANNEL_GAP + len(up) * TRACK_PITCH


def draw_island(canvas, spine, row, net):
    """Deep n-well under a row, ringed by n-well with its tap on the net."""
    x1, y1 = row.left - ISLAND, row.ring_bottom - ISLAND
    x2, y2 = row.right + ISLAND, row.ring_top + ISLAND
    canvas.rect("dnwell", x1, y1, x2, y2)
    inner = RING_WELL - 0.4
    for a, b, c, d in ((x1 - 0.4, y1 - 0.4, x2 + 0.4, y1 + inner), (x1 - 0.4, y2 - inner, x2 + 0.4, y2 + 0.4),
                       (x1 - 0.4, y1 - 0.4, x1 + inner, y2 + 0.4), (x2 - inner, y1 - 0.4, x2 + 0.4, y2 + 0.4)):
        canvas.rect("nwell", a, b, c, d)
    for a, b, c, d in ((x1 + 0.2, y1 + 0.2, x2 - 0.2, y1 + 0.8), (x1 + 0.2, y2 - 0.8, x2 - 0.2, y2 - 0.2),
                       (x1 + 0.2, y1 + 0.2, x1 + 0.8, y2 - 0.2), (x2 - 0.8, y1 + 0.2, x2 - 0.2, y2 - 0.2)):
        canvas.rect("tap", a, b, c, d)
        canvas.rect("li", a, b, c, d)
    canvas.rect("nsdm", x1 + 0.07, y1 + 0.07, x2 - 0.07, y1 + 0.93)
    canvas.rect("nsdm", x1 + 0.07, y2 - 0.93, x2 - 0.07, y2 - 0.07)
    canvas.rect("nsdm", x1 + 0.07, y1 + 0.07, x1 + 0.93, y2 - 0.07)
    canvas.rect("nsdm", x2 - 0.93, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    # The tap leaves on the left at mid-height, where no track of the row runs.
    tx, ty = x1 + 0.5, (y1 + y2) / 2
    canvas.square("licon", tx, ty, 0.17)
    canvas.mcon(tx, ty)
    canvas.via1(tx, ty)
    spine.join(net, tx, ty)
    return y2 + 0.4


def row_width(layout, groups):
    """The span of a row's rings, as Row places them."""
    width = -GROUP_GAP
    for bulk, units in groups:
        for index, (name, drain, gate, source) in enumerate(units):
            cell = layout.cell(name)
            width += boundary(layout, cell).width() / UNIT
            width += RING_GAP_THICK if kind_of(cell) == "nfet5" else RING_GAP
        width += GROUP_GAP - RING_GAP
    return width


def draw_flying(canvas, layout, name, stubs, bottom, floor):
    """The flying capacitor right of its switches, its top plate widened on the left into a
    bus over metal 3 of the bottom plate, so the top plate's wiring faces its own capacitor.

    Each stub (x, y) is a metal 2 track end of the top plate; bottom is a track end of the
    bottom plate, which lands on that metal 3."""
    cell = layout.cell(name)
    height = cell.bbox().height() / UNIT
    low, high = min(y for _, y in stubs), max(y for _, y in stubs)
    x = max(x for x, _ in stubs) + SHIELD + 3.0
    y = max(floor, (low + high - height) / 2)
    trans = canvas.place(cell, x, y)
    box = microns(cell.bbox().transformed(trans))
    shapes = [microns(b.transformed(trans)) for b in boxes(layout, cell, "met4")]
    plate = max(shapes, key=lambda b: b[2] - b[0])
    # Merged with the bottom plate, this metal 3 needs no 1.2 um from it.
    canvas.rect("met3", x - SHIELD - 1.0, box[1] - SHIELD, box[2] + SHIELD, box[3] + SHIELD)
    canvas.rect("met3", x - SHIELD - 1.0, min(low, box[1]) - SHIELD, x + SHIELD, max(high, box[3]) + SHIELD)
    # The bus is narrow, and meets the top plate only between the stubs or at its nearest end.
    join = max(low, box[1] + 0.5), min(high, box[3] - 0.5)
    if join[0] > join[1]:
        join = (box[1] + 0.5, box[1] + 1.5) if join[0] > high else (box[3] - 1.5, box[3] - 0.5)
    canvas.rect("met4", x - 0.6, min(low, join[0]) - 0.2, x - 0.2, max(high, join[1]) + 0.2)
    canvas.rect("met4", x - 0.6, join[0], plate[0] + 0.5, join[1])
    stack = x - SHIELD - 1.6
    for end, level in stubs:
        canvas.rect("met2", end - PAD1 / 2, level - TRACK / 2, stack - 0.6, level + TRACK / 2)
        canvas.via2(stack - 0.6, level)
        canvas.rect("met3", stack - 0.6, level - PAD2 / 2, stack, level + PAD2 / 2)
        canvas.via3(stack, level)
        canvas.rect("met4", stack, level - WIRE4 / 2, x - 0.4, level + WIRE4 / 2)
    end, level = bottom
    canvas.rect("met2", end - PAD1 / 2, level - TRACK / 2, x - 1.2, level + TRACK / 2)
    canvas.via2(x - 1.2, level)


def draw_level_shift(canvas, plan, x0=0.0, y0=0.0):
    layout = canvas.layout
    spine = Spine(canvas, x0, plan["nets"])
    x = spine.right + 2.0
    local = ["top"] if "flying" in plan else []

    # CAPACITORS
    y, right = draw_caps(canvas, spine, layout, plan["caps"], x, y0 + 2.0)
    floor = y

    # ROWS
    y += 1.0
    rows = {}
    for kind in [kind for kind in ("nfet", "pfet") if kind in plan["rows"]]:
        groups = plan["rows"][kind]
        below, above = channel_depth(groups)
        row = Row(canvas, x, y + below, groups)
        row.wire(spine, local)
        rows[kind] = row
        y = row.top + 0.5

    # ISOLATED WELL
    if "nfet5" in plan["rows"]:
        groups = plan["rows"]["nfet5"]
        below, above = channel_depth(groups)
        y += 5.0
        left = x + ISLAND + 1.0
        if local:
            # Its switch on the top plate ends level with the P row's, near the capacitor.
            left = max(left, rows["pfet"].right - row_width(layout, groups))
        row = Row(canvas, left, y + below + ISLAND, groups)
        row.wire(spine, local)
        rows["nfet5"] = row
        draw_island(canvas, spine, row, "vaux")

    # FLYING CAPACITOR
    if local:
        stubs = [row.ends["top"] for row in rows.values() if "top" in row.ends]
        draw_flying(canvas, layout, plan["flying"], stubs, rows["pfet"].ends["bottom"], floor)
    spine.draw()
    return spine


# CORE
SHIFTS = {"level_shift": "cells/level_shift.spice", "level_shift_n": "cells/level_shift_n.spice"}
CHANNEL_PITCH = 1.4   # metal 4 tracks of the core's channel
WIRE3 = 0.4
RISER_CLEAR = 1.0
INPUT_GAP = 4.5       # between input stacks, room for two risers
RISER_INSET = 1.6     # from a bottom plate, which keeps 1.2 um from other metal 3
INPUT_TOP_GAP = 3.0   # above an input column, room for its turns
ROW_GAP = 3.0


def read_subcircuit(path):
    """Ports of the first subcircuit in a file, and its instances as name -> (cell, nets, parameters)."""
    ports, instances = None, {}
    for line in open(os.path.join(ROOT, path)):
        line = line.split("$")[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and ports is None:
            ports = [w for w in words[2:] if "=" not in w]
        elif words[0].lower().startswith("x") and ports is not None:
            nets = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.split("=") for w in words[1:] if "=" in w)
            instances[words[0][1:]] = (nets[-1], nets[:-1], parameters)
    return ports, instances


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text.lower())
    if match is None:
        raise LayoutError(f"cannot read the value {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def plan_inputs(kit, capacitance, limit=MIM_SIDE ** 2):
    """Four active columns, A B B A, with side columns and rows of dummies around them."""
    area = capacitance / 2e-15
    count = 4             # units of one array, in two columns of even height
    while area / count > limit:
        count += 4
    side = round((area / count) ** 0.5, 2)
    rows = count // 2
    return {"active": kit.mim(side, side, rows), "side": kit.mim(side, side, rows + 1),
            "single": kit.mim(side, side, 1), "pattern": "ABBA"}


def short_plates(canvas, layout, cell, trans):
    """A dummy's strip tied to its plate across the top, so it is a shorted dummy."""
    shapes = [microns(b.transformed(trans)) for b in boxes(layout, cell, "met4")]
    top = max(b[3] for b in shapes)
    strip = min(shapes, key=lambda b: b[0])
    plate = max(shapes, key=lambda b: b[3] if b[2] - b[0] >= 1.0 else -1e9)
    canvas.rect("met4", strip[0], top + 0.5, (plate[0] + plate[2]) / 2 + 0.3, top + 1.1)
    canvas.rect("met4", strip[0], top - 0.5, strip[2], top + 1.1)
    canvas.rect("met4", (plate[0] + plate[2]) / 2 - 0.3, plate[3] - 0.3, (plate[0] + plate[2]) / 2 + 0.3, top + 1.1)
    return (strip[0] + strip[2]) / 2, top + 0.8


def draw_inputs(canvas, layout, plan, x, y, nets):
    """The two input storage arrays interleaved on a common centroid inside a ring of dummies.

    Each stack is a dummy unit, a column and a dummy unit. An active column's strip and
    plate turn on metal 4 into the gaps beside it and rise there on metal 3, between the
    dummies above. Returns the risers (x, y, net), the right edge and the top."""
    single = layout.cell(plan["single"])
    column = layout.cell(plan["active"])
    unit = single.bbox().height() / UNIT
    middle = y + unit + CAP_GAP
    upper = middle + column.bbox().height() / UNIT + INPUT_TOP_GAP
    stacks = ["side"] + list(plan["pattern"]) + ["side"]
    risers, edges, turns = [], [], []
    left = x
    for index, kind in enumerate(stacks):
        short_plates(canvas, layout, single, canvas.place(single, x, y, FLIP))
        cap = short_plates(canvas, layout, single, canvas.place(single, x, upper, FLIP))
        trans = canvas.place(column, x, middle, FLIP)
        box = microns(column.bbox().transformed(trans))
        if kind == "side":
            short_plates(canvas, layout, column, trans)
            # The outer edge joins the side's three dummies through their bottom plates.
            edge = box[0] if index == 0 else box[2] - 1.0
            canvas.rect("met3", edge, y + unit / 2, edge + 1.0, upper + unit / 2)
            if index == 0:
                canvas.via3(*cap)
                risers.append((cap[0], cap[1], "vss"))
        else:
            shapes = [microns(b.transformed(trans)) for b in boxes(layout, column, "met4")]
            strip = min(shapes, key=lambda b: b[0])
            plate = [b for b in shapes if b[2] - b[0] >= 1.0][0]
            plate_net, strip_net = nets[kind]
            turns.append(((strip[0] + strip[2]) / 2, box[3], strip_net, index, "left"))
            turns.append(((plate[0] + plate[2]) / 2, box[3], plate_net, index, "right"))
        edges.append((box[0], box[2]))
        x = box[2] + INPUT_GAP
    for cx, top, net, index, side in turns:
        rise = edges[index - 1][1] + INPUT_GAP - RISER_INSET if side == "left" else edges[index][1] + RISER_INSET
        level = top + 1.0
        canvas.rect("met4", cx - 0.3, top - 0.5, cx + 0.3, level + 0.3)
        canvas.rect("met4", min(cx, rise) - 0.3, level - 0.3, max(cx, rise) + 0.3, level + 0.3)
        canvas.via3(rise, level)
        risers.append((rise, level, net))
    # Dummies below share one bottom-plate bar; dummies above share one metal 4 rail.
    canvas.rect("met3", left, y + unit / 2 - 1.0, x - INPUT_GAP, y + unit / 2 + 1.0)
    canvas.rect("met4", left, cap[1] - 0.3, x - INPUT_GAP, cap[1] + 0.3)
    return risers, x, cap[1] + 0.3


class Channel:
    """Metal 4 tracks, one a net of the core, reached by metal 3 risers from above and below."""

    def __init__(self, canvas, y, nets):
        self.canvas = canvas
        self.y = {net: y + WIRE4 / 2 + index * CHANNEL_PITCH for index, net in enumerate(nets)}
        self.top = y + len(nets) * CHANNEL_PITCH
        self.span = {}

    def rise(self, net, x, y):
        """A metal 3 riser from (x, y) to the net's track, and a via3 onto it."""
        track = self.y[net]
        self.canvas.rect("met3", x - WIRE3 / 2, min(y, track) - 0.2, x + WIRE3 / 2, max(y, track) + 0.2)
        self.canvas.via3(x, track)
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def draw(self, ports):
        for net, (low, high) in self.span.items():
            y = self.y[net]
            self.canvas.rect("met4", low - PAD2 / 2, y - WIRE4 / 2, max(high + PAD2 / 2, low + 2.0), y + WIRE4 / 2)
            if net in ports:
                self.canvas.label("met4", low, y, net)
        missing = [net for net in ports if net not in self.span]
        if missing:
            raise LayoutError(f"ports with no track: {' '.join(missing)}")


def main():
    build = os.path.join(ROOT, "build", "layout")
    kit = Kit()
    core_ports, instances = read_subcircuit("cells/vga_core.spice")
    opamp_ports, _ = read_subcircuit("cells/opamp.spice")
    opamp = plan_opamp(kit)
    # The shifts driven from the core's inputs share the interleaved arrays.
    shifts, inputs, shift_ports = {}, None, {}
    for name, (cell, nets, parameters) in instances.items():
        if cell not in SHIFTS:
            continue
        path = SHIFTS[cell]
        shift_ports[cell] = read_subcircuit(path)[0]
        storage = nets[0] not in core_ports[:2]
        key = (cell, tuple(sorted(parameters.items())), storage)
        if not storage:
            values = subcircuit_values(path, parameters)
            inputs = plan_inputs(kit, values["cs"])
        if key not in shifts:
            shifts[key] = plan_level_shift(kit, path, parameters, storage)
    devices = generate(kit.wanted, build)
    layout = db.Layout()
    layout.dbu = 1.0 / UNIT
    layout.read(devices)
    layout.delete_cell(layout.cell("devices").cell_index())

    # BLOCKS
    cells = {}
    canvas = Canvas(layout, "opamp")
    cells["opamp"] = (canvas.cell, draw_opamp(canvas, opamp))
    for key, plan in shifts.items():
        index = sum(other[0] == key[0] for other in cells if other != "opamp")
        canvas = Canvas(layout, f"{key[0]}_{index}")
        cells[key] = (canvas.cell, draw_level_shift(canvas, plan))

    # PLACEMENT
    # The op-amp, input arrays and input shifts sit below the channel; the other four
    # shifts are mirrored above it, so every spine reaches the channel straight.
    top = Canvas(layout, "vga_core")
    below, above = [], []
    for name, (cell, nets, parameters) in instances.items():
        if cell == "opamp":
            below.insert(0, (name, "opamp", opamp_ports, nets))
        elif cell in SHIFTS:
            key = (cell, tuple(sorted(parameters.items())), nets[0] not in core_ports[:2])
            (above if key[2] else below).append((name, key, shift_ports[cell], nets))
        else:
            raise LayoutError(f"vga_core holds {name}, a {cell}, which this layout does not draw")
    channel_nets = list(dict.fromkeys(core_ports + [n for _, (_, nets, _) in instances.items() for n in nets]))
    x = 0.0
    risers = []
    inputs_nets = {}
    for name, key, ports, nets in below:
        if key != "opamp" and not key[2]:
            mapping = dict(zip(ports, nets))
            inputs_nets["A" if not inputs_nets else "B"] = (mapping["g"], mapping["d"])
    base = 0.0
    for name, key, ports, nets in below:
        cell, spine = cells[key]
        box = cell.bbox()
        trans = db.Trans(0, False, um(x) - box.left, um(base) - box.bottom)
        top.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        shift = trans.disp.x / UNIT, trans.disp.y / UNIT
        for port, net in zip(ports, nets):
            low, high = spine.span[port]
            risers.append((spine.x[port] + shift[0], high + shift[1], net))
        x += box.width() / UNIT + ROW_GAP
        if key == "opamp":
            array_risers, x, array_top = draw_inputs(top, layout, inputs, x, base, inputs_nets)
            risers += array_risers
            x += ROW_GAP
    height = max(cells[key][0].bbox().height() / UNIT for _, key, _, _ in below)
    height = max(height, max(y for _, y, _ in risers) - base, array_top - base)
    channel = Channel(top, base + height + 3.0, channel_nets)
    for rx, ry, net in risers:
        channel.rise(net, rx, ry)
    x = 0.0
    floor = channel.top + 3.0
    taken = sorted(rx for rx, _, _ in risers)
    for name, key, ports, nets in above:
        cell, spine = cells[key]
        box = cell.bbox()
        # Slide right until no riser of this shift meets one from below inside the channel.
        while any(abs(x - box.left / UNIT + spine.x[port] - other) < RISER_CLEAR
                  for port in ports for other in taken):
            x += 0.5
        trans = db.Trans(0, True, um(x) - box.left, um(floor) + box.top)
        top.cell.insert(db.CellInstArray(cell.cell_index(), trans))
        shift = trans.disp.x / UNIT, trans.disp.y / UNIT
        for port, net in zip(ports, nets):
            low, high = spine.span[port]
            channel.rise(net, spine.x[port] + shift[0], shift[1] - high)
        x += box.width() / UNIT + ROW_GAP
    channel.draw(core_ports)
    os.makedirs(os.path.join(ROOT, "build", "gds"), exist_ok=True)
    top.cell.write(os.path.join(ROOT, "build", "gds", "vga_core.gds"))


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        print(f"layout: {error}", file=sys.stderr)
        sys.exit(1)
