"""Tie of every isolated p-well's n-well ring to vdd, checked on the drawing.

Magic extracts no diode for the isolated p-well, so LVS still matches when the
ring's contacts are left out. This script stands in for that part of LVS: each
buried-layer island must carry a closed n-well ring, the ring an n-tap with
contacts, and the tap's metal the label vdd and no other.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
}
LABELS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]


class RingError(Exception):
    pass


def ring_nets(path, cell_name, supply="vdd"):
    """One line a ring, naming its net; RingError for the first ring that is not tied to `supply`."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RingError(f"{path}: no cell {cell_name}")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: l2n.make_layer(layout.layer(*gds), name) for name, gds in LAYERS.items()}
    texts = {name: l2n.make_text_layer(layout.layer(*gds), name + "_label") for name, gds in LABELS.items()}
    well = regions["NWell"]
    ntap = (regions["Activ"] & well) - regions["pSD"]
    l2n.register(ntap, "ntap")
    l2n.connect(ntap)
    l2n.connect(ntap, regions["Cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions[STACK[-1]])
    for name, text in texts.items():
        l2n.connect(regions[name], text)
    l2n.extract_netlist()

    # flat copies for the geometry, the deep layers above for the nets
    flat = {name: db.Region(cell.begin_shapes_rec(layout.layer(*gds))) for name, gds in LAYERS.items()}
    flat_ntap = (flat["Activ"] & flat["NWell"]) - flat["pSD"]
    islands = list(flat["nBuLay"].merged().each())
    if not islands:
        raise RingError(f"{path}: {cell_name} has no buried layer, so no isolated p-well to check")
    lines = []
    for island in islands:
        where = f"buried layer at ({island.bbox().left * layout.dbu:.2f}, {island.bbox().bottom * layout.dbu:.2f}) um"
        rings = flat["NWell"].merged().interacting(db.Region(island))
        if rings.is_empty():
            raise RingError(f"{where}: no n-well over it")
        closed = [ring for ring in rings.each() if ring.holes() > 0]
        if not closed:
            raise RingError(f"{where}: its n-well has no hole, so the ring is open or missing")
        # probe at each contact, since a whole ring's centre lies in its hole
        contacts = flat["Cont"].inside(flat_ntap.interacting(rings))
        if contacts.is_empty():
            raise RingError(f"{where}: the ring has no contacted n-tap")
        names = set()
        for contact in contacts.each():
            net = l2n.probe_net(ntap, contact.bbox().center())
            names.add(net.name if net is not None else "")
        if names != {supply}:
            found = ", ".join(sorted(name or "an unlabelled net" for name in names))
            raise RingError(f"{where}: the ring's n-tap is on {found}, not on {supply} alone")
        lines.append(f"{where}: closed ring, {contacts.count()} contacts from its n-tap to {supply}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--supply", default="vdd")
    arguments = parser.parse_args(argv)
    try:
        lines = ring_nets(arguments.gds, arguments.cell, arguments.supply)
    except RingError as error:
        print(f"ring tie FAIL {arguments.cell}: {error}")
        return 1
    for line in lines:
        print(f"{arguments.cell}: {line}")
    print(f"ring tie PASS {arguments.cell}: {len(lines)} ring(s) on {arguments.supply}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
