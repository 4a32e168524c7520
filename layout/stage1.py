"""Layout of the stage1 core, drawn with the kit's PCells from the sizes in cells/stage1.spice."""

from shapes import (ROOT, RAIL_GAP, STRAP, TRACK, TRACK_PITCH, CHANNEL_START, Device, Drawing, Row, Segment,
                    channel, db, grid, interleave, pad, read_devices, resistor, ring, row_width,
                    sd_tracks, trunk, write)

NETLIST = ROOT / "cells" / "stage1.spice"
OUTPUT = ROOT / "build" / "gds" / "stage1.gds"


# the core

def draw(devices):
    drawing = Drawing("stage1")
    pair_p, pair_n = devices["xmpairp"], devices["xmpairn"]
    tail_p, tail_n = devices["xmtailp"], devices["xmtailn"]
    deg, shift = devices["xrdeg"], devices["xrshift"]

    # segments, the pair as ABBAABBA with a shorted dummy of one finger at each end
    dummy = Segment(Device("dummy", ["vss"] * 4, pair_p.finger, pair_p.l, 1), 1, "nmos")
    pair = [dummy] + interleave(pair_p, pair_n, ["ABBAABBA"], "nmos")[0] + [dummy]
    tails_low, tails_high = interleave(tail_p, tail_n, ["ABBA", "BAAB"], "nmos")
    replica_low = [Segment(devices[name], devices[name].ng, "nmos") for name in ("xmreplicatail", "xmshift")]
    replica_high = [Segment(devices[name], devices[name].ng, "nmos") for name in ("xmreplicap", "xmreplican")]
    bleeds = interleave(devices["xmbleedn"], devices["xmbleedp"], ["ABBA"], "pmos")[0]
    inductors = interleave(devices["xmindn"], devices["xmindp"], ["ABBA"], "pmos")[0]

    tail_start = grid(-row_width(tails_low) / 2)
    fw_tail, fw_bleed, fw_inductor = tail_p.finger, bleeds[0].device.finger, inductors[0].device.finger
    tail_tracks = sd_tracks(fw_tail, ["srcp", "srcn", "replica", "nb1"], 0.76)
    # the lower row has no nb1, so XMshift's drain takes that track
    low_tracks = sd_tracks(fw_tail, ["srcp", "srcn", "replica", "tailgate"], 0.76)

    # lower tail row on the bottom tie, facing up into the shared tail gate channel
    tie_low = (0.0, 0.8)
    low = Row(drawing, tails_low + replica_low, tail_start, tie_low[1] + RAIL_GAP, +1, "vss")
    channel_tail = channel(low.gate_edge(), +1, ["tailgate", "nbd", "inp", "inn"])
    channel_top = max(y for track in channel_tail.values() for y in track)

    # upper tail row facing down, then the middle tie and the pair above it
    y_high = channel_top + CHANNEL_START + fw_tail
    high = Row(drawing, tails_high + replica_high, tail_start, y_high, -1, "vss")
    tie_mid = (y_high + RAIL_GAP, y_high + RAIL_GAP + 0.8)
    pair_row = Row(drawing, pair, grid(-row_width(pair) / 2), tie_mid[1] + RAIL_GAP, +1, "vss")
    # inp and inn run the pair's whole width, so they are kept further apart
    channel_pair = channel(pair_row.gate_edge(), +1, ["inp", "inn"], pitch=2.0)

    low.connect(low_tracks, channel_tail)
    high.connect(tail_tracks, channel_tail)
    # midp and midn apart, each beside the source that moves with it
    pair_row.connect(sd_tracks(pair_p.finger, ["midn", "srcn", "srcp", "midp"], 0.76), channel_pair)

    # substrate ring around the tail rows, the pair sits on its top side
    nmos_left = min(low.x0, high.x0, pair_row.x0) - 1.5
    nmos_right = max(low.x1, high.x1, pair_row.x1) + 1.5
    ring(drawing, nmos_left, tie_low[0], nmos_right, tie_mid[1], 0.8, well=False)
    drawing.label("Metal1", "vss", nmos_left, tie_low[0], nmos_left + 0.8, tie_low[1])

    # degeneration and gate resistors in one row above the pair's channel
    y_res = max(y for track in channel_pair.values() for y in track) + 2.5
    deg_low, deg_high = resistor(drawing, deg, db.DTrans.R0, 0, 0, y_res)
    pad(drawing, "srcp", deg_low, 0)
    pad(drawing, "srcn", deg_high, 0)
    y_res_middle = grid((deg_low[1] + deg_high[3]) / 2)

    mid_x = grid(deg.w / 2 + 2.0)
    gate_x = {}
    for side, name, mid, gate in ((-1, "xrgaten", "midn", "gaten"), (+1, "xrgatep", "midp", "gatep")):
        # R90 puts the PCell's first terminal on the right
        inner = 0 if side < 0 else 1
        terminals = resistor(drawing, devices[name], db.DTrans.R90, inner, side * mid_x, y_res_middle)
        pad(drawing, mid, terminals[inner], 0.25)
        pad(drawing, gate, terminals[1 - inner], 0.25)
        gate_x[gate] = (terminals[1 - inner][0] + terminals[1 - inner][2]) / 2
    res_top = deg_high[3] + 1.0

    # pmos well: bleeds facing down onto their pb1 channel, vdd rail, inductors facing up
    y_bleed = res_top + 2.0 + 0.6 + 0.4 + TRACK_PITCH + TRACK + CHANNEL_START + fw_bleed
    bleed_row = Row(drawing, bleeds, grid(-row_width(bleeds) / 2), y_bleed, -1, "vdd")
    channel_bleed = channel(bleed_row.gate_edge(), -1, ["pb1", "tailgate"])
    # The tail gate's start-up device stands in line with the bleeds but outside the midp
    # trunk, so that no midp track runs over it and midp and midn stay alike.
    start = Segment(devices["xmstart"], devices["xmstart"].ng, "pmos")
    start_row = Row(drawing, [start], grid(mid_x + 1.5), y_bleed, -1, "vdd")
    y_inductor = y_bleed + 2 * RAIL_GAP + 1.0
    inductor_row = Row(drawing, inductors, grid(-row_width(inductors) / 2), y_inductor, +1, "vdd")
    channel_inductor = channel(inductor_row.gate_edge(), +1, ["gaten", "gatep"])

    bleed_row.connect(sd_tracks(fw_bleed, ["midn", "midp"], 0.8), channel_bleed)
    start_row.connect(sd_tracks(fw_bleed, ["nb1"], 0.8), channel_bleed)
    inductor_row.connect(sd_tracks(fw_inductor, ["midn", "midp"], 0.8), channel_inductor)

    # the well stays symmetric about the axis, as the rows inside it are
    pmos_right = max(-bleed_row.x0, -inductor_row.x0, bleed_row.x1, inductor_row.x1, start_row.x1)
    pmos_left = -pmos_right
    drawing.box("Metal1", pmos_left - 0.3, y_bleed + RAIL_GAP, pmos_right + 0.3, y_inductor - RAIL_GAP)
    drawing.label("Metal1", "vdd", pmos_left, y_bleed + RAIL_GAP, pmos_left + 1.0, y_inductor - RAIL_GAP)
    for row in (bleed_row, start_row, inductor_row):
        drawing.box("pSD", row.x0 - 0.18, row.y(-0.3), row.x1 + 0.18, row.y(row.fw + STRAP[1]))

    well_bottom = min(y for track in channel_bleed.values() for y in track) - 0.4 - 0.6
    well_top = max(channel_inductor["gatep"] + channel_inductor["gaten"]) + 0.4 + 0.6
    ring(drawing, pmos_left - 1.5, well_bottom, pmos_right + 1.5, well_top, 0.6, well=True)
    drawing.box("NWell", pmos_left - 1.9, well_bottom - 0.4, pmos_right + 1.9, well_top + 0.4)
    drawing.label("Metal1", "vnw", pmos_left - 1.5, well_bottom, pmos_left - 0.9, well_bottom + 0.6)

    # shift resistor under the bottom tie, nb1 end below the replica
    drawing.join_tracks()
    replica_start = high.placed[len(tails_high)][1][0][0] + 0.5
    inp_x, inn_x, replica_x, nb1_x = (replica_start + index * 1.4 for index in range(4))
    shift_ends = resistor(drawing, shift, db.DTrans.R90, 0, nb1_x, tie_low[0] - 1.7)
    pad(drawing, "nb1", shift_ends[0], 0.25)
    pad(drawing, "tailgate", shift_ends[1], 0.25)
    tailgate_x = (shift_ends[1][0] + shift_ends[1][2]) / 2

    # trunks, the source pair inside the degeneration's width where it is wide enough
    core_top = well_top + 1.0
    inner, outer = max(0.125 * deg.w, 0.7), max(0.375 * deg.w, 2.1)
    for net, x in (("srcp", -outer), ("srcp", outer), ("srcn", -inner), ("srcn", inner),
                   ("inp", inp_x), ("inn", inn_x), ("replica", replica_x), ("nb1", nb1_x),
                   ("tailgate", tailgate_x), ("gaten", gate_x["gaten"]), ("gatep", gate_x["gatep"])):
        trunk(drawing, net, x)
    for net, x in (("midn", -mid_x), ("midp", mid_x)):
        x0, _, x1, top = trunk(drawing, net, x, top=core_top)
        drawing.label("Metal3", net, x0, top - 0.8, x1, top)

    # ports on Metal2
    for net in ("inp", "inn", "nb1", "nbd", "pb1"):
        x0, y0, x1, y1 = min(drawing.wires[net], key=lambda piece: piece[0])
        drawing.label("Metal2", net, x0, y0, min(x0 + 0.6, x1), y1)
    drawing.draw_wires()
    return drawing


def main():
    write(draw(read_devices(NETLIST, "stage1")), OUTPUT)


if __name__ == "__main__":
    main()
