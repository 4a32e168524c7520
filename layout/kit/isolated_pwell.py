"""One sg13_lv_nmos in an isolated p-well, to try the kit's nmosi device through Magic and netgen."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
OUTPUT = ROOT / "build" / "gds" / "isolated_pwell.gds"

# shapes checks KLAYOUT_PATH and loads the kit's PCell library, as for the block scripts
sys.path.insert(0, str(ROOT / "layout"))
from shapes import db, ring, tap  # noqa: E402  the core's tie drawing

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Metal1.pin": (8, 2), "Metal2.pin": (10, 2),
}

DEVICE = {"w": "2u", "l": "0.15u", "ng": 2}
FINGER = 1.0

# well ring
HOLE_MARGIN = 0.5  # nmosi.c asks 0.39 from the p-well's actives to the ring
RING = 1.2
TAP = 0.6
TAP_GAP = 0.5


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("isolated_pwell")
        self.layers = {name: self.layout.layer(*gds) for name, gds in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1, y0, y1 = (round(value / 0.005) * 0.005 for value in (x0, x1, y0, y1))
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, layer, net, x0, y0, x1, y1):
        self.box(layer + ".pin", x0, y0, x1, y1)
        self.top.shapes(self.layers[layer + ".pin"]).insert(
            db.DText(net, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        found = {}
        for layer in ("Metal1", "GatPoly"):
            found[layer] = sorted({(round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))
                                   for item in cell.begin_shapes_rec(self.layers[layer]) if item.shape().is_box()
                                   for box in [item.shape().dbox.transformed(item.dtrans())]})
        return found["Metal1"], found["GatPoly"]


def draw():
    drawing = Drawing()

    # transistor, sources on the outer strips
    strips, gates = drawing.pcell("nmos", DEVICE, 0, 0)
    strips = [box for box in strips if abs(box[3] - box[1] - FINGER) < 1e-3]
    if len(strips) != DEVICE["ng"] + 1 or len(gates) != DEVICE["ng"]:
        raise RuntimeError(f"nmos PCell gave {len(strips)} strips and {len(gates)} gates")
    active_right = strips[-1][2] + 0.07

    # source bar below the device
    for x0, _, x1, _ in strips[::2]:
        drawing.box("Metal1", x0, -0.5, x1, 0)
    drawing.box("Metal1", strips[0][0], -0.8, strips[-1][2], -0.5)
    drawing.label("Metal1", "s", strips[0][0], -0.8, strips[0][0] + 0.4, -0.5)

    # gate strap above the device
    left, right = gates[0][0] - 0.1, gates[-1][2] + 0.1
    drawing.box("GatPoly", left, FINGER + 0.18, right, FINGER + 0.50)
    for x0, _, x1, _ in gates:
        middle = (x0 + x1) / 2
        drawing.box("Cont", middle - 0.08, FINGER + 0.26, middle + 0.08, FINGER + 0.42)
    drawing.box("Metal1", left, FINGER + 0.21, right, FINGER + 0.60)
    drawing.label("Metal1", "g", left, FINGER + 0.21, left + 0.25, FINGER + 0.60)

    # drain up on Metal2 over the gate strap
    x0, _, x1, _ = strips[1]
    middle = (x0 + x1) / 2
    drawing.box("Metal1", middle - 0.145, 0.3, middle + 0.145, 0.7)
    drawing.box("Via1", middle - 0.095, 0.405, middle + 0.095, 0.595)
    drawing.box("Metal2", middle - 0.145, 0.3, middle + 0.145, FINGER + 1.2)
    drawing.label("Metal2", "d", middle - 0.145, FINGER + 0.8, middle + 0.145, FINGER + 1.2)

    # p-well tie on vpw
    tap_left = -TAP_GAP - TAP
    tap(drawing, tap_left, 0, -TAP_GAP, FINGER, False)
    drawing.label("Metal1", "vpw", tap_left, 0, -TAP_GAP, FINGER)

    # n-well ring on vdd around the hole, with nBuLay under both.
    # Magic extracts no well diode, so LVS still matches with the ring's contacts
    # left out. The ring's tie to vdd has to be checked on the drawing.
    hole = (tap_left - HOLE_MARGIN, -1.0, active_right + HOLE_MARGIN, FINGER + 0.9)
    outer = (hole[0] - RING, hole[1] - RING, hole[2] + RING, hole[3] + RING)
    well = db.Region(db.DBox(*outer).to_itype(0.001)) - db.Region(db.DBox(*hole).to_itype(0.001))
    drawing.top.shapes(drawing.layers["NWell"]).insert(well)
    drawing.box("nBuLay", *outer)
    inset = (RING - TAP) / 2
    ring(drawing, outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset, TAP, well=True)
    drawing.label("Metal1", "vdd", outer[0] + inset, outer[1] + inset, outer[0] + inset + TAP, outer[1] + inset + TAP)
    return drawing


def main():
    drawing = draw()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    drawing.layout.write(str(OUTPUT), options)
    box = drawing.top.dbbox()
    print(f"{OUTPUT.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
