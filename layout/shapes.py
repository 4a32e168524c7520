"""Drawing steps that the block scripts share: netlist sizes, PCells, rows, vias, straps, ties and labels."""

import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PATH = Path(os.environ.get("KLAYOUT_PATH", ""))
if not (KLAYOUT_PATH / "python" / "sg13g2_pycell_lib").is_dir():
    sys.exit(f"KLAYOUT_PATH must point at $PDK_ROOT/ihp-sg13g2/libs.tech/klayout, not '{KLAYOUT_PATH}'")
sys.path += [str(KLAYOUT_PATH / "python"), str(KLAYOUT_PATH / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# The kit's PCell library writes each preprocessed module to NAME_pre.py in the temp folder and
# removes it after the import, so two drawings that start together race on those files. Each
# drawing loads the library with a temp folder of its own (the kit notes, PCell library).
_shared_temp = tempfile.tempdir
tempfile.tempdir = tempfile.mkdtemp(prefix="flurx-pycell-")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
finally:
    shutil.rmtree(tempfile.tempdir)
    tempfile.tempdir = _shared_temp

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}

# active gap between neighbouring segments, cut sizes, trunk width
GAP = 0.6
VIA, VIA_SPACE, VIA_MARGIN = 0.19, 0.22, 0.05
TRUNK = 0.8

# gate strap and channel, as offsets past a row's gate edge (v = fw)
POLY_BAR = (0.18, 0.50)
CONT_BAR = (0.26, 0.42)
STRAP = (0.21, 0.60)
CHANNEL_START = 0.95
TRACK_PITCH = 1.0
TRACK = 0.6
RAIL_GAP = 0.5


# netlist

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@dataclass
class Device:
    name: str
    nodes: list
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return self.w / self.ng


def read_devices(path, subcircuit):
    """Every instance in the subcircuit, keyed by lower-case name, sizes in um."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1] == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            positional = [word.lower() for word in words[1:] if "=" not in word]
            devices[words[0].lower()] = Device(
                words[0], positional[:-1], number(params["w"]) * 1e6,
                number(params["l"]) * 1e6, int(params.get("ng", 1)))
    if not devices:
        raise ValueError(f"{path}: no devices in subcircuit {subcircuit}")
    return devices


def um(value):
    return f"{round(value * 1000) / 1000:g}u"


def grid(value, step=0.005):
    """Down to the 5 nm drawing grid."""
    return round(value / step - 0.5 + 1e-6) * step


# drawing

class Drawing:
    def __init__(self, name="scratch"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {name: self.layout.layer(*gds) for name, gds in LAYERS.items()}
        self.tracks = {}
        self.wires = {}
        self.stubs = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = (round(value / 0.005) * 0.005 for value in (x0, x1, y0, y1))
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def vias(self, layer, x0, y0, x1, y1):
        """A centred array of cuts inside the overlap of two metals."""
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))

        def fit(length, space):
            return int((length - 2 * VIA_MARGIN - VIA + 1e-6) // (VIA + space)) + 1

        space = VIA_SPACE
        columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
        if columns > 3 and rows > 3:
            space = 0.29  # V1.b1 and V2.b1 for arrays over 3 by 3
            columns, rows = fit(x1 - x0, space), fit(y1 - y0, space)
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {layer} in ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f})")
        left = x0 + grid((x1 - x0 - columns * VIA - (columns - 1) * space) / 2)
        bottom = y0 + grid((y1 - y0 - rows * VIA - (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (VIA + space), bottom + j * (VIA + space)
                self.box(layer, x, y, x + VIA, y + VIA)

    def track(self, net, x0, y0, x1, y1):
        """Metal2 of a net at one height, joined into one piece over every x it is given."""
        key = (net, round(y0, 3), round(y1, 3))
        low, high = self.tracks.get(key, (x0, x1))
        self.tracks[key] = (min(low, x0), max(high, x1))

    def stub(self, key, preferred, low, high):
        """x of a gate stub onto a track, shared with a stub already there or clear of it.

        Stubs from the rows on both sides of a channel land on one track, and
        cuts of two stubs that only partly overlap would merge into one odd cut.
        """
        taken = self.stubs.setdefault(key, [])
        for x in taken:
            if abs(x - preferred) < 0.65 and low <= x <= high:
                return x
        for x in sorted((preferred + step * 0.05 for step in range(-200, 201)),
                        key=lambda x: abs(x - preferred)):
            if low <= x <= high and all(abs(x - other) >= 0.65 for other in taken):
                taken.append(grid(x))
                return grid(x)
        raise ValueError(f"no room for a gate stub onto {key[0]} near x = {preferred:.2f}")

    def wire(self, net, x0, y0, x1, y1):
        self.wires.setdefault(net, []).append([x0, y0, x1, y1])

    def join_tracks(self):
        for (net, y0, y1), (x0, x1) in self.tracks.items():
            self.wire(net, x0, y0, x1, y1)
        self.tracks = {}

    def label(self, layer, net, x0, y0, x1, y1):
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.top.shapes(self.layers[layer + ".pin"]).insert(
            db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    def pcell(self, name, params, transformation):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), transformation))
        return self.boxes(cell, transformation, "Metal1"), self.boxes(cell, transformation, "GatPoly")

    def boxes(self, cell, transformation, layer):
        found = set()
        for item in cell.begin_shapes_rec(self.layers[layer]):
            if item.shape().is_box():
                box = item.shape().dbox.transformed(item.dtrans()).transformed(transformation)
                found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        return sorted(found)

    def draw_wires(self):
        for pieces in self.wires.values():
            for piece in pieces:
                self.box("Metal2", *piece)


def trunk(drawing, net, x, top=None):
    """A vertical Metal3 strap at x through every Metal2 piece of a net."""
    pieces = drawing.wires.get(net)
    if not pieces:
        raise ValueError(f"net {net} has no Metal2 to join")
    low = min(piece[1] for piece in pieces)
    high = max(piece[3] for piece in pieces) if top is None else top
    x0, x1 = grid(x) - TRUNK / 2, grid(x) + TRUNK / 2
    drawing.box("Metal3", x0, low, x1, high)
    for piece in pieces:
        piece[0] = min(piece[0], x0 - 0.1)
        piece[2] = max(piece[2], x1 + 0.1)
        drawing.vias("Via2", x0, piece[1], x1, piece[3])
    return x0, low, x1, high


# transistor rows

@dataclass
class Segment:
    device: Device
    ng: int
    kind: str


def interleave(a, b, patterns, kind):
    """Rows of segments of two matched devices, such as ABBA over BAAB, ng split evenly."""
    count = sum(pattern.count("A") for pattern in patterns)
    for device in (a, b):
        if device.ng % count:
            raise ValueError(f"{device.name}: ng={device.ng} does not split into {count} segments")
    return [[Segment(a if letter == "A" else b, (a if letter == "A" else b).ng // count, kind)
             for letter in pattern] for pattern in patterns]


class Row:
    """Segments side by side, rail at v < 0 and gate straps past v = fw.

    v is measured from the rail edge of the actives into the row, so a row
    that faces down (up = -1) is drawn by the same code as one facing up.
    """

    def __init__(self, drawing, segments, x_start, y_edge, up, rail):
        self.drawing, self.y_edge, self.up, self.rail = drawing, y_edge, up, rail
        self.fw = segments[0].device.finger
        odd = [s.device.name for s in segments if abs(s.device.finger - self.fw) > 1e-6]
        if odd:
            raise ValueError(f"{', '.join(odd)}: finger width differs from {self.fw} um in one row")
        self.placed = []
        x = x_start
        for segment in segments:
            device = segment.device
            params = {"w": um(device.finger * segment.ng), "l": um(device.l), "ng": segment.ng}
            mirror = db.DTrans.R0 if up > 0 else db.DTrans.M0
            metal, poly = drawing.pcell(segment.kind, params, db.DTrans(mirror, x, y_edge))
            strips = [box for box in metal if abs(box[3] - box[1] - device.finger) < 1e-3]
            if len(strips) != segment.ng + 1 or len(poly) != segment.ng:
                raise RuntimeError(f"{device.name}: PCell gave {len(strips)} strips and {len(poly)} gates")
            self.placed.append((segment, strips, poly))
            x = strips[-1][2] + 0.07 + GAP
        self.x0, self.x1 = x_start, x - GAP

    def y(self, v):
        return self.y_edge + self.up * v

    def box(self, layer, x0, v0, x1, v1):
        self.drawing.box(layer, x0, self.y(v0), x1, self.y(v1))

    def gate_edge(self):
        return self.y(self.fw + CHANNEL_START)

    def connect(self, tracks, gate_tracks):
        """Strips to the rail or their Metal2 track, gates to a strap and on to their channel track.

        tracks: net -> (v0, v1) across the actives; gate_tracks: net -> (y0, y1).
        """
        fw, drawing = self.fw, self.drawing
        for segment, strips, gates in self.placed:
            drain, gate, source = segment.device.nodes[:3]
            left, right = gates[0][0] - 0.1, gates[-1][2] + 0.1
            for index, (x0, _, x1, _) in enumerate(strips):
                net = source if index % 2 == 0 else drain
                middle = (x0 + x1) / 2
                if net == self.rail:
                    self.box("Metal1", x0, -RAIL_GAP, x1, 0)
                elif net in tracks:
                    v0, v1 = tracks[net]
                    self.box("Metal1", middle - 0.145, v0, middle + 0.145, v1)
                    drawing.vias("Via1", middle - 0.145, self.y(v0), middle + 0.145, self.y(v1))
                    drawing.track(net, middle - 0.3, min(self.y(v0), self.y(v1)),
                                  middle + 0.3, max(self.y(v0), self.y(v1)))
                elif net != gate:
                    raise ValueError(f"{segment.device.name}: row has no track for {net}")
                if net == gate or (gate == self.rail and index == 0):
                    self.box("Metal1", x0, fw, x1, fw + STRAP[1])
                    left, right = min(left, x0), max(right, x1)

            # gate strap
            self.box("GatPoly", gates[0][0] - 0.1, fw + POLY_BAR[0], gates[-1][2] + 0.1, fw + POLY_BAR[1])
            for x0, _, x1, _ in gates:
                middle = (x0 + x1) / 2
                self.box("Cont", middle - 0.08, fw + CONT_BAR[0], middle + 0.08, fw + CONT_BAR[1])
            self.box("Metal1", left, fw + STRAP[0], right, fw + STRAP[1])

            if gate in gate_tracks:
                y0, y1 = gate_tracks[gate]
                middle = drawing.stub((gate, y0, y1), grid((gates[0][0] + gates[-1][2]) / 2),
                                      left + 0.15, right - 0.15)
                far = y1 if self.up > 0 else y0
                drawing.box("Metal1", middle - 0.15, self.y(fw + STRAP[1] - 0.05), middle + 0.15, far)
                drawing.vias("Via1", middle - 0.15, y0, middle + 0.15, y1)
                drawing.track(gate, middle - 0.15, y0, middle + 0.15, y1)


def sd_tracks(fw, nets, height):
    """Metal2 tracks spread evenly across the actives, first net at the rail side.

    A track is `height` tall, or less where the finger is too short for them all.
    """
    height = grid(min(height, (fw - 0.6 - 0.45 * (len(nets) - 1)) / len(nets)))
    if height < 0.3:
        raise ValueError(f"{len(nets)} tracks do not fit a {fw} um finger")
    pitch = grid((fw - 0.6 - height) / max(len(nets) - 1, 1))
    return {net: (0.3 + index * pitch, 0.3 + index * pitch + height) for index, net in enumerate(nets)}


def channel(y_start, direction, nets, pitch=TRACK_PITCH):
    """Gate tracks stacked away from a row's gate edge."""
    tracks = {}
    for index, net in enumerate(nets):
        near = y_start + direction * index * pitch
        tracks[net] = tuple(sorted((near, near + direction * TRACK)))
    return tracks


def row_width(segments):
    return Row(Drawing(), segments, 0, 0, 1, "").x1


def tap(drawing, x0, y0, x1, y1, well):
    """A substrate tie (pSD) or a well tie, with one line of contacts under Metal1."""
    drawing.box("Activ", x0, y0, x1, y1)
    if not well:
        drawing.box("pSD", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    drawing.box("Metal1", x0, y0, x1, y1)
    along_x = (x1 - x0) > (y1 - y0)
    start, stop = (x0, x1) if along_x else (y0, y1)
    middle = (y0 + y1) / 2 if along_x else (x0 + x1) / 2
    count = int((stop - start - 0.3) // 0.5) + 1
    first = (start + stop - (count - 1) * 0.5) / 2
    for i in range(count):
        c = first + i * 0.5
        x, y = (c, middle) if along_x else (middle, c)
        drawing.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def ring(drawing, x0, y0, x1, y1, width, well):
    tap(drawing, x0, y0, x1, y0 + width, well)
    tap(drawing, x0, y1 - width, x1, y1, well)
    tap(drawing, x0, y0 + width, x0 + width, y1 - width, well)
    tap(drawing, x1 - width, y0 + width, x1, y1 - width, well)


def resistor(drawing, device, rotation, anchor, x, y):
    """An rppd whose terminal `anchor` (0 is the one the PCell draws first) is centred on (x, y)."""
    params = {"w": um(device.w), "l": um(device.l)}
    cell = drawing.layout.create_cell("rppd", "SG13_dev", params)
    terminals = drawing.boxes(cell, db.DTrans(rotation, 0, 0), "Metal1")
    terminals.sort(key=lambda box: (box[1], box[0]) if rotation == db.DTrans.R0 else (-box[0], box[1]))
    if len(terminals) != 2:
        raise RuntimeError(f"{device.name}: rppd PCell gave {len(terminals)} terminals")
    ax = (terminals[anchor][0] + terminals[anchor][2]) / 2
    ay = (terminals[anchor][1] + terminals[anchor][3]) / 2
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, x - ax, y - ay)))
    placed = []
    for x0, y0, x1, y1 in terminals:
        box = (x0 + x - ax, y0 + y - ay, x1 + x - ax, y1 + y - ay)
        drawing.vias("Via1", *box)
        placed.append(box)
    return placed


def pad(drawing, net, terminal, grow):
    x0, y0, x1, y1 = terminal
    drawing.wire(net, x0 - grow, y0 - grow, x1 + grow, y1 + grow)


def write(drawing, output):
    """The GDS without timestamps, so that a redraw of unchanged sizes gives the same file."""
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(str(output), options)
    box = drawing.top.dbbox()
    print(f"{output.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")
