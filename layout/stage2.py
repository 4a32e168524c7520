"""Layout of stage2, drawn with the kit's PCells from the sizes in cells/stage2.spice."""

from shapes import (ROOT, RAIL_GAP, TRUNK, CHANNEL_START, Device, Drawing, Row, Segment, channel,
                    db, grid, interleave, pad, read_devices, resistor, ring, row_width, sd_tracks,
                    tap, trunk, um, write)

NETLIST = ROOT / "cells" / "stage2.spice"
OUTPUT = ROOT / "build" / "gds" / "stage2.gds"

UPPER_LAYERS = {
    "nBuLay": (32, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}

# isolated p-well, as in layout/kit/isolated_pwell.py
HOLE_MARGIN = 0.5  # nmosi.c asks 0.39 from the p-well's actives to the ring
RING = 1.2
RING_TAP = 0.6

# loads and neutralising capacitors
LOAD_GAP = 1.0
TOP_VIA = 0.42
TOP_TAB = 1.64  # TM1.a

# terminal edge to the next piece's terminal centre; the pSD reaches 0.33 um past a terminal's middle
DEG_GAP = 1.5


def riser(drawing, net, x, low, high):
    """A Metal3 strap at x from low to high, joined to the net's Metal2 pieces that lie between.

    trunk() runs over every piece of a net, so tailgate, which is picked up
    at both ends of the block, is joined by two risers instead.
    """
    x0, x1 = grid(x) - TRUNK / 2, grid(x) + TRUNK / 2
    drawing.box("Metal3", x0, low, x1, high)
    joined = 0
    for piece in drawing.wires[net]:
        if piece[1] >= low - 1e-6 and piece[3] <= high + 1e-6:
            piece[0] = min(piece[0], x0 - 0.1)
            piece[2] = max(piece[2], x1 + 0.1)
            drawing.vias("Via2", x0, piece[1], x1, piece[3])
            joined += 1
    if joined < 2:
        raise ValueError(f"riser of {net} at x = {x:.2f} joins {joined} pieces")
    return x0, low, x1, high


def stack(drawing, x0, y0, x1, y1):
    """Metal3 up to Metal5 over one rectangle."""
    for layer in ("Metal3", "Metal4", "Metal5"):
        drawing.box(layer, x0, y0, x1, y1)
    drawing.vias("Via3", x0, y0, x1, y1)
    drawing.vias("Via4", x0, y0, x1, y1)


def neutralising(drawing, device, side, plate_x, bottom_x, top_x, y):
    """A cmim whose bottom plate lands on the Metal3 trunk at bottom_x and top plate on the one at top_x.

    side is +1 for a capacitor right of the axis; the left one is its mirror image.
    """
    if abs(device.w - device.l) > 1e-6:
        raise ValueError(f"{device.name}: the plates are placed as squares, not {device.w} by {device.l} um")
    size = device.w
    left = plate_x if side > 0 else -plate_x - size
    cell = drawing.layout.create_cell("cmim", "SG13_dev", {"w": um(device.w), "l": um(device.l)})
    drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(left, y)))
    middle = y + size / 2

    # bottom plate tab onto its trunk
    plate_edge = left - 0.6 if side > 0 else left + size + 0.6
    stack(drawing, bottom_x - TRUNK / 2, middle - 0.5, bottom_x + TRUNK / 2, middle + 0.5)
    drawing.box("Metal5", bottom_x, middle - 0.5, plate_edge, middle + 0.5)

    # top plate out past the bottom plate, down through TopVia1
    inner = left + size - 0.22 if side > 0 else left + 0.22
    drawing.box("TopMetal1", inner, middle - TOP_TAB / 2, top_x + side * TOP_TAB / 2, middle + TOP_TAB / 2)
    drawing.box("TopVia1", top_x - TOP_VIA / 2, middle - TOP_VIA / 2, top_x + TOP_VIA / 2, middle + TOP_VIA / 2)
    stack(drawing, top_x - TRUNK / 2, middle - 0.4, top_x + TRUNK / 2, middle + 0.4)


def draw(devices):
    drawing = Drawing("stage2")
    for name, gds in UPPER_LAYERS.items():
        drawing.layers[name] = drawing.layout.layer(*gds)
    pair_p, pair_n = devices["xminp"], devices["xminn"]
    tail_p, tail_n = devices["xmtailp"], devices["xmtailn"]
    pieces = [devices[name] for name in sorted(devices) if name.startswith("xrdeg")]
    deg, shift, start = pieces[0], devices["xrshift"], devices["xmstart"]

    # segments, the pair as ABBAABBA with a shorted dummy on vpw at each end
    dummy = Segment(Device("dummy", ["vpw"] * 4, pair_p.finger, pair_p.l, 1), 1, "nmos")
    pair = [dummy] + interleave(pair_p, pair_n, ["ABBAABBA"], "nmos")[0] + [dummy]
    replica_pair = [Segment(devices[name], devices[name].ng, "nmos") for name in ("xmreplicap", "xmreplican")]
    tail_rows = interleave(tail_p, tail_n, ["ABBA", "BAAB", "BAAB", "ABBA"], "nmos")
    extras = [[Segment(devices["xmreplicatail"], devices["xmreplicatail"].ng, "nmos")],
              [Segment(devices["xmdiode"], devices["xmdiode"].ng, "nmos")], [], []]

    # tail rows in two pairs, each facing across its own tailgate channel as in stage1
    fw_tail = tail_p.finger
    tail_start = grid(-row_width(tail_rows[0]) / 2)
    tail_tracks = sd_tracks(fw_tail, ["tailp", "tailn", "hr"], 0.76)
    ties = [(0.0, 0.8)]
    rows, channels_tail = [], []
    for index in (0, 2):
        low = Row(drawing, tail_rows[index] + extras[index], tail_start, ties[-1][1] + RAIL_GAP, +1, "vss")
        channels_tail.append(channel(low.gate_edge(), +1, ["tailgate"]))
        y_high = max(channels_tail[-1]["tailgate"]) + CHANNEL_START + fw_tail
        high = Row(drawing, tail_rows[index + 1] + extras[index + 1], tail_start, y_high, -1, "vss")
        ties.append((y_high + RAIL_GAP, y_high + RAIL_GAP + 0.8))
        for row in (low, high):
            row.connect(tail_tracks, channels_tail[-1])
        rows += [low, high]

    nmos_left = min(row.x0 for row in rows) - 1.5
    nmos_right = max(row.x1 for row in rows) + 1.5
    ring(drawing, nmos_left, ties[0][0], nmos_right, ties[-1][1], 0.8, well=False)
    tap(drawing, nmos_left + 0.8, ties[1][0], nmos_right - 0.8, ties[1][1], well=False)
    drawing.label("Metal1", "vss", nmos_left, ties[0][0], nmos_left + 0.8, ties[0][1])

    # degeneration pieces stacked between the tail rows and the well
    y_piece = ties[-1][1] + 1.0
    for piece in pieces:
        deg_low, deg_high = resistor(drawing, piece, db.DTrans.R0, 0, 0, y_piece)
        pad(drawing, "tailp", deg_low, 0)
        pad(drawing, "tailn", deg_high, 0)
        y_piece = deg_high[3] + DEG_GAP + (deg_low[3] - deg_low[1]) / 2

    # pair row on its p-well tie, replica pair at the right end
    outer_bottom = deg_high[3] + 1.5
    hole_bottom = outer_bottom + RING
    tie_well = (hole_bottom + HOLE_MARGIN, hole_bottom + HOLE_MARGIN + 0.8)
    pair_start = grid(-row_width(pair) / 2)
    pair_row = Row(drawing, pair + replica_pair, pair_start, tie_well[1] + RAIL_GAP, +1, "vpw")
    pair_tracks = sd_tracks(pair_p.finger, ["outn", "tailn", "tailp", "outp", "hr", "nb2"], 0.76)
    channel_pair = channel(pair_row.gate_edge(), +1, ["midp", "midn"], pitch=2.0)
    pair_row.connect(pair_tracks, channel_pair)
    tap(drawing, pair_row.x0, tie_well[0], pair_row.x1, tie_well[1], well=False)
    drawing.label("Metal1", "vpw", pair_row.x0, tie_well[0], pair_row.x0 + 0.8, tie_well[1])

    # n-well ring on vdd around the hole, nBuLay under both
    hole = (pair_row.x0 - HOLE_MARGIN, hole_bottom,
            pair_row.x1 + HOLE_MARGIN, max(channel_pair["midn"]) + HOLE_MARGIN)
    outer = (hole[0] - RING, hole[1] - RING, hole[2] + RING, hole[3] + RING)
    well = db.Region(db.DBox(*outer).to_itype(0.001)) - db.Region(db.DBox(*hole).to_itype(0.001))
    drawing.top.shapes(drawing.layers["NWell"]).insert(well)
    drawing.box("nBuLay", *outer)
    inset = (RING - RING_TAP) / 2
    ring(drawing, outer[0] + inset, outer[1] + inset, outer[2] - inset, outer[3] - inset, RING_TAP, well=True)
    drawing.label("Metal1", "vdd", outer[0] + inset, outer[1] + inset,
                  outer[0] + inset + RING_TAP, outer[1] + inset + RING_TAP)
    ring_top = (outer[3] - inset - RING_TAP, outer[3] - inset)

    # loads above the ring as ABBA, vdd ends down onto the ring's top side
    load_p, load_n = devices["xrloadp"], devices["xrloadn"]
    halves = {name: Device(device.name, device.nodes, device.w / 2, device.l, 1)
              for name, device in (("outp", load_p), ("outn", load_n))}
    pitch = halves["outp"].w + LOAD_GAP
    # the rppd's pSD reaches 0.33 um below the middle of its terminal; it is kept 1 um off the n-well
    y_load = outer[3] + 1.0 + 0.33
    load_tops = []
    for index, net in enumerate(["outp", "outn", "outn", "outp"]):
        x = (index - 1.5) * pitch
        bottom, top = resistor(drawing, halves[net], db.DTrans.R0, 0, x, y_load)
        drawing.box("Metal2", *bottom)
        drawing.box("Metal2", *top)
        drawing.box("Metal1", bottom[0], ring_top[0], bottom[2], bottom[1])
        load_tops.append((net, top))
    load_top = max(top[3] for _, top in load_tops)
    load_tracks = {"outn": (load_top + 0.6, load_top + 1.2), "outp": (load_top + 1.7, load_top + 2.3)}
    for net, top in load_tops:
        middle = (top[0] + top[2]) / 2
        y0, y1 = load_tracks[net]
        drawing.box("Metal1", middle - 0.15, top[1], middle + 0.15, y1)
        drawing.vias("Via1", middle - 0.15, y0, middle + 0.15, y1)
        drawing.track(net, middle - 0.3, y0, middle + 0.3, y1)

    # trunk columns: replica nets over the replica pair, outputs and capacitors in mirror pairs
    replica_strips = [strips for _, strips, _ in pair_row.placed[len(pair):]]
    hr_x = grid((replica_strips[0][0][0] + replica_strips[0][0][2]) / 2)
    nb2_x = grid((replica_strips[1][1][0] + replica_strips[1][1][2]) / 2)

    out_x = grid(0.25 * deg.w)
    plate_x = out_x + 1.6
    capacitor_p = devices["xcneutp"]
    mid_x = grid(plate_x + capacitor_p.w + 1.6)

    # start-up device in a tongue of the ring's n-well, which the ring's n-tap ties to vdd.
    # Its drain track lies level with the replica's nb2 track, so the two join into one.
    nb2_band = pair_row.y(pair_tracks["nb2"][0]), pair_row.y(pair_tracks["nb2"][1])
    start_x = grid(max(outer[2] + 1.2, mid_x + 1.6))
    start_edge = nb2_band[0] - 1.5
    start_row = Row(drawing, [Segment(start, start.ng, "pmos")], start_x, start_edge, +1, "vdd")
    channel_start = channel(start_row.gate_edge(), +1, ["tailgate"])
    start_row.connect({"nb2": (1.5, 1.5 + nb2_band[1] - nb2_band[0])}, channel_start)
    drawing.box("NWell", outer[2] - 0.2, start_edge - 1.0, start_row.x1 + 1.0, start_edge + start_row.fw + 1.0)

    # shift resistor under the bottom tie, nb2 end below the replica pair
    shift_ends = resistor(drawing, shift, db.DTrans.R90, 0, nb2_x, ties[0][0] - 1.7)
    pad(drawing, "nb2", shift_ends[0], 0.25)
    pad(drawing, "tailgate", shift_ends[1], 0.25)
    drawing.join_tracks()

    # trunks, the tail nodes inside the degeneration's width
    inner_x = max(0.125 * deg.w, 0.7)
    outer_x = min(0.375 * deg.w, hr_x - 1.6)
    for net, x in (("tailp", -outer_x), ("tailp", outer_x), ("tailn", -inner_x), ("tailn", inner_x),
                   ("hr", hr_x), ("nb2", nb2_x)):
        trunk(drawing, net, x)
    shift_x = (shift_ends[1][0] + shift_ends[1][2]) / 2
    riser(drawing, "tailgate", shift_x, shift_ends[1][1] - 0.25, max(channels_tail[-1]["tailgate"]))
    start_gate = [box for box in drawing.wires["tailgate"] if box[1] >= min(channel_start["tailgate"]) - 1e-6][0]
    riser(drawing, "tailgate", (start_gate[0] + start_gate[2]) / 2,
          min(channels_tail[-1]["tailgate"]), max(channel_start["tailgate"]))

    # neutralising capacitors beside the loads, outp, outn, midp and midn at the top edge
    y_capacitor = outer[3] + 0.5
    top_edge = max(y_capacitor + capacitor_p.l + 1.5, max(load_tracks["outp"]) + 1.5)
    for net, x in (("outp", out_x), ("outn", -out_x), ("midp", mid_x), ("midn", -mid_x)):
        x0, _, x1, top = trunk(drawing, net, x, top=top_edge)
        drawing.label("Metal3", net, x0, top - 0.8, x1, top)
    neutralising(drawing, capacitor_p, +1, plate_x, out_x, mid_x, y_capacitor)
    neutralising(drawing, devices["xcneutn"], -1, plate_x, -out_x, -mid_x, y_capacitor)

    # hr beside nb2 at the bottom tail row
    for net, x in (("hr", hr_x), ("nb2", nb2_x)):
        y0, y1 = rows[0].y(tail_tracks["hr"][0]), rows[0].y(tail_tracks["hr"][1])
        drawing.label("Metal3", net, grid(x) - TRUNK / 2, y0, grid(x) + TRUNK / 2, y1)

    drawing.draw_wires()
    return drawing


def main():
    write(draw(read_devices(NETLIST, "stage2")), OUTPUT)


if __name__ == "__main__":
    main()
