"""Layout of the trim DAC, drawn with the kit's PCells from the sizes in cells/trim_dac.spice."""

from shapes import (ROOT, CHANNEL_START, GAP, RAIL_GAP, STRAP, TRUNK, Device, Drawing, Row, Segment, channel,
                    db, grid, read_devices, ring, row_width, tap, trunk, write)

NETLIST = ROOT / "cells" / "trim_dac.spice"
OUTPUT = ROOT / "build" / "gds" / "trim_dac.gds"

# unit array: 7 rows of 9 units, bit 0 in the centre slot
ROWS, COLUMNS = 7, 9
TIE = 0.8

# array channel tracks, narrower than the shared TRACK so that a row's nets fit in one half
ARRAY_TRACK, ARRAY_PITCH = 0.3, 0.6
POLY_TIE = (-0.40, -0.17, -0.33)  # poly reach, contact top and bottom on the rail side of a dummy gate

# steering bands from the bottom, bit 5 split over two of them to keep the block narrow
BANDS = [("5", 2), ("5", 2), ("4", 1), ("3", 1), ("2", 1), ("1", 1), ("0", 1), ("h", 1)]
BAND_PITCH = 4.75
BAND_SHIFT = 0.8  # of a band's spare width, towards the drivers
STEER_TRACKS = (0.3, 0.6)


# unit placement

def trailing_zeros(number):
    count = 0
    while number % 2 == 0:
        number //= 2
        count += 1
    return count


def unit_plan():
    """Bit of every slot. A slot and its mirror through the centre hold the same bit, so every bit's
    centroid is the array's centre, and bit 5 takes every slot of even row plus column (a checkerboard)."""
    centre = (ROWS // 2, COLUMNS // 2)
    order = []
    for row in range(centre[0] + 1):
        columns = list(range(COLUMNS))
        if row < centre[0] and row % 2:
            columns.reverse()
        order += [(row, column) for column in columns if row < centre[0] or column < centre[1]]
    plan = [[None] * COLUMNS for _ in range(ROWS)]
    plan[centre[0]][centre[1]] = 0
    for index, (row, column) in enumerate(order, start=1):
        bit = 5 - trailing_zeros(index)
        plan[row][column] = plan[ROWS - 1 - row][COLUMNS - 1 - column] = bit
    return plan


# array rows

def array_tracks(row, nets):
    """Metal2 tracks past the row's gate bar, nbd first, one per net."""
    tracks = {}
    for index, net in enumerate(nets):
        near = row.fw + CHANNEL_START + index * ARRAY_PITCH
        tracks[net] = tuple(sorted((row.y(near), row.y(near + ARRAY_TRACK))))
    return tracks


def half_height(count):
    """Extent of a row's tracks past its active."""
    return CHANNEL_START + (count - 1) * ARRAY_PITCH + ARRAY_TRACK


def wire_array_row(drawing, row, nets, tracks):
    """Strips to the rail or up to their track, dummy gates tied on the rail side, unit gates on one poly bar.

    nets: for each placed segment, (strip nets, gate nets).
    """
    fw = row.fw
    for (segment, strips, gates), (strip_nets, gate_nets) in zip(row.placed, nets):
        for (x0, _, x1, _), net in zip(strips, strip_nets):
            middle = (x0 + x1) / 2
            if net == row.rail:
                row.box("Metal1", x0, -RAIL_GAP, x1, 0)
            else:
                y0, y1 = tracks[net]
                far = max((y - row.y_edge) * row.up for y in (y0, y1))
                row.box("Metal1", middle - 0.15, 0, middle + 0.15, far)
                drawing.vias("Via1", middle - 0.15, y0, middle + 0.15, y1)
                drawing.track(net, middle - 0.3, y0, middle + 0.3, y1)

        # dummy gates to the strips on either side, under the rail's Metal1
        for index, (x0, _, x1, _) in enumerate(gates):
            if gate_nets[index] != row.rail:
                continue
            if strip_nets[index] != row.rail or strip_nets[index + 1] != row.rail:
                raise ValueError(f"dummy gate {index} of {segment.device.name} is not between two rail strips")
            middle = (x0 + x1) / 2
            row.box("GatPoly", x0, POLY_TIE[0], x1, 0)
            row.box("Cont", middle - 0.08, POLY_TIE[2], middle + 0.08, POLY_TIE[1])
            row.box("Metal1", strips[index][0], -RAIL_GAP, strips[index + 1][2], 0)

        # unit gates: one poly bar, tied to nbd at two sources
        units = [index for index, net in enumerate(gate_nets) if net != row.rail]
        if not units:
            continue
        first, last = units[0], units[-1]
        if units != list(range(first, last + 1)):
            raise ValueError(f"{segment.device.name}: unit gates are not side by side")
        row.box("GatPoly", gates[first][0], fw + 0.18, gates[last][2], fw + 0.50)
        gate = gate_nets[first]
        y0, y1 = tracks[gate]
        far = max((y - row.y_edge) * row.up for y in (y0, y1))
        sources = [index for index in range(first + 1, last + 1) if strip_nets[index] == row.rail]
        for index in (sources[len(sources) // 4], sources[-1 - len(sources) // 4]):
            middle = (strips[index][0] + strips[index][2]) / 2
            row.box("Cont", middle - 0.08, fw + 0.26, middle + 0.08, fw + 0.42)
            row.box("Metal1", middle - 0.15, fw + STRAP[0], middle + 0.15, far)
            drawing.vias("Via1", middle - 0.15, y0, middle + 0.15, y1)
            drawing.track(gate, middle - 0.3, y0, middle + 0.3, y1)


def array_row_nets(plan_row, devices, last):
    """Strip and gate nets of the dummy finger, the row's active and the end dummy."""
    dummy = (["vss", "vss"], ["vss"])
    if plan_row is None:
        fingers = 2 * COLUMNS + 2
        return [dummy, (["vss"] * (fingers + 1), ["vss"] * fingers), dummy]
    gate = devices["xmu0"].nodes[1]
    strips, gates = ["vss", "vss"], ["vss"]
    for bit in plan_row:
        strips += [devices[f"xmu{bit}"].nodes[0], "vss"]
        gates += [gate, gate]
    strips.append(last or "vss")
    gates.append(gate if last else "vss")
    return [dummy, (strips, gates), dummy]


def draw_array(drawing, devices, plan, x_start, y_bottom):
    """Unit rows between a dummy row below and above, facing in pairs onto shared ties and channels."""
    unit = devices["xmu0"]
    half = devices["xmuh"]
    for bit in range(6):
        device = devices[f"xmu{bit}"]
        placed = sum(row.count(bit) for row in plan)
        if device.ng != 2 * placed or abs(device.finger - unit.finger) > 1e-6 or device.l != unit.l:
            raise ValueError(f"{device.name}: ng={device.ng} does not match {placed} units of two fingers")
    if half.ng != 1 or abs(half.finger - unit.finger) > 1e-6 or half.l != unit.l:
        raise ValueError(f"{half.name}: the half unit must be one unit finger")

    fingers = 2 * COLUMNS + 2
    dummy = Segment(Device("dummy", ["vss"] * 4, unit.finger, unit.l, 1), 1, "nmos")
    body = Segment(Device("array", ["vss"] * 4, unit.finger * fingers, unit.l, fingers), fingers, "nmos")
    segments = [dummy, body, dummy]
    fw = unit.finger

    # rows bottom up: dummy, then seven unit rows, then dummy; the half unit ends the middle row
    layout = [None] + list(plan) + [None]
    middle = 1 + ROWS // 2
    nets = [array_row_nets(plan_row, devices, half.nodes[0] if index == middle else None)
            for index, plan_row in enumerate(layout)]
    track_nets = []
    for row_nets in nets:
        drains = sorted({net for net in row_nets[1][0] if net != "vss"})
        track_nets.append([unit.nodes[1]] + drains if drains else [])

    ties = [(y_bottom, y_bottom + TIE)]
    edges, faces = [], []
    y = y_bottom + TIE + RAIL_GAP
    for index in range(len(layout)):
        up = +1 if index % 2 == 0 else -1
        if up > 0:
            edges.append(y)
        else:
            below = edges[-1] + fw
            below += half_height(len(track_nets[index - 1])) if track_nets[index - 1] else 0.18
            y = below + 0.3 + half_height(len(track_nets[index])) + fw
            edges.append(y)
            ties.append((y + RAIL_GAP, y + RAIL_GAP + TIE))
            y += 2 * RAIL_GAP + TIE
        faces.append(up)

    rows = []
    for index, (edge, up) in enumerate(zip(edges, faces)):
        row = Row(drawing, segments, x_start, edge, up, "vss")
        tracks = array_tracks(row, track_nets[index]) if track_nets[index] else {}
        wire_array_row(drawing, row, nets[index], tracks)
        rows.append(row)
    top = edges[-1] + fw + 0.18
    return rows, ties, top


# steering pairs and switch drivers

def band_width(devices, key, parts):
    rows = [Segment(devices[f"xms{side}{key}"], devices[f"xms{side}{key}"].ng // parts, "nmos") for side in "pn"]
    return row_width([rows[0]]) + GAP + row_width([rows[1]])


def steering_band(drawing, devices, key, parts, y_edge, x_start):
    """The bit's steering pair side by side over its x node, gates onto two tracks above."""
    plus, minus = devices[f"xmsp{key}"], devices[f"xmsn{key}"]
    driver_out = devices[f"xmna{key}"].nodes[0]
    second_out = devices[f"xmnb{key}"].nodes[0]
    if plus.nodes[2] != minus.nodes[2] or plus.ng % parts or minus.ng % parts:
        raise ValueError(f"bit {key}: steering pair does not share its source or split into {parts}")
    left = Row(drawing, [Segment(plus, plus.ng // parts, "nmos")], x_start, y_edge, +1, plus.nodes[0])
    right = Row(drawing, [Segment(minus, minus.ng // parts, "nmos")], left.x1 + GAP, y_edge, +1, minus.nodes[0])
    gates = channel(left.gate_edge(), +1, [driver_out, second_out])
    for row in (left, right):
        row.connect({plus.nodes[2]: STEER_TRACKS}, gates)
        drawing.box("Metal1", row.x0, y_edge - 2 * RAIL_GAP, row.x1, y_edge - RAIL_GAP)
        drawing.vias("Via1", row.x0, y_edge - 2 * RAIL_GAP, row.x1, y_edge - RAIL_GAP)
        drawing.wire(row.rail, row.x0, y_edge - 2 * RAIL_GAP, row.x1, y_edge - RAIL_GAP)
    return right.x1, gates


def place(drawing, device, x, y):
    kind = "pmos" if device.name.lower().startswith("xmp") else "nmos"
    params = {"w": f"{device.w:g}u", "l": f"{device.l:g}u", "ng": device.ng}
    return drawing.pcell(kind, params, db.DTrans(db.DTrans.R0, x, y))


INVERTER_STEP = 1.4  # second inverter's x past the first
PMOS_Y = 1.3
MIN_PMOS = 0.3
DRIVER_WIDTH = INVERTER_STEP + 2.2  # to the well's right edge


def drivers(drawing, devices, key, x, y, ring_right, port_edge):
    """The bit's two inverters on vsw: nmos below, pmos above, gates joined in poly.

    Returns each output's net and Metal2 stub, which rises from y_low to the output's gate track.
    """
    stubs = []
    # a wider pmos lifts the vsw bar and the well by its extra width
    rise = max(devices[f"xmp{stage}{key}"].w for stage in "ab") - MIN_PMOS
    for index, stage in enumerate("ab"):
        nmos, pmos = devices[f"xmn{stage}{key}"], devices[f"xmp{stage}{key}"]
        if nmos.nodes[:2] != pmos.nodes[:2]:
            raise ValueError(f"{nmos.name} and {pmos.name} are not one inverter")
        left = x + index * INVERTER_STEP
        metal, poly = place(drawing, nmos, left, y)
        source, drain = sorted(metal)
        gate = poly[0]
        # pmos gate over the nmos gate
        probe = drawing.layout.create_cell("pmos", "SG13_dev", {"w": f"{pmos.w:g}u", "l": f"{pmos.l:g}u", "ng": 1})
        p_left = gate[0] - drawing.boxes(probe, db.DTrans(), "GatPoly")[0][0]
        p_metal, p_poly = place(drawing, pmos, p_left, y + PMOS_Y)
        p_source, p_drain = sorted(p_metal)
        drawing.box("GatPoly", gate[0], gate[3], gate[2], p_poly[0][1])

        # input pad left of the gate
        drawing.box("GatPoly", left, y + 0.65, gate[2], y + 0.95)
        drawing.box("Cont", left + 0.07, y + 0.72, left + 0.23, y + 0.88)
        drawing.box("Metal1", left, y + 0.65, left + 0.3, y + 0.95)

        # output: drains joined, a via pad and a Metal2 stub upward
        join = (min(drain[0], p_drain[0]), max(drain[2], p_drain[2]))
        drawing.box("Metal1", join[0], drain[1], join[1], p_drain[3])
        middle = (join[0] + join[1]) / 2
        drawing.box("Metal1", middle - 0.15, y + 1.2, middle + 0.15, y + 1.5)
        drawing.vias("Via1", middle - 0.15, y + 1.2, middle + 0.15, y + 1.5)
        stubs.append((nmos.nodes[0], middle - 0.15, middle + 0.15, y + 1.2))

        # sources to the vss and vsw bars
        drawing.box("Metal1", source[0], y - 0.3, source[2], source[3])
        drawing.box("Metal1", p_source[0], p_source[1], p_source[2], y + 2.05 + rise)

        if index == 0:
            # port on Metal2 out to the right edge
            drawing.vias("Via1", left, y + 0.65, left + 0.3, y + 0.95)
            drawing.box("Metal2", left, y + 0.65, port_edge, y + 0.95)
            drawing.label("Metal2", nmos.nodes[1], port_edge - 0.6, y + 0.65, port_edge, y + 0.95)
            link = join[0]
        else:
            drawing.box("Metal1", link, y + 0.65, left + 0.3, y + 0.95)
            last = left

    # one pSD over both pmos, whose own implants would leave a notch
    drawing.box("pSD", x - 0.15, y + PMOS_Y - 0.3, last + 1.02, y + PMOS_Y + 0.6 + rise)

    # well tie, then the bars
    tie_x = last + 1.3
    tap(drawing, tie_x, y + 1.25, tie_x + 0.6, y + 1.75, well=True)
    drawing.vias("Via1", tie_x, y + 1.25, tie_x + 0.6, y + 1.75)
    drawing.wire("vdd", tie_x, y + 1.25, tie_x + 0.6, y + 1.75)
    drawing.box("NWell", x - 0.3, y + PMOS_Y - 0.31, tie_x + 0.9, y + 2.05 + rise)
    drawing.box("Metal1", x, y - 0.55, ring_right - 0.1, y - 0.25)
    drawing.box("Metal1", x + 0.1, y + 2.0 + rise, tie_x + 0.6, y + 2.3 + rise)
    drawing.vias("Via1", tie_x - 0.1, y + 2.0 + rise, tie_x + 0.6, y + 2.3 + rise)
    drawing.wire("vsw", tie_x - 0.1, y + 2.0 + rise, tie_x + 0.6, y + 2.3 + rise)
    if abs(tie_x + 0.9 - x - DRIVER_WIDTH) > 1e-6:
        raise RuntimeError("driver cell width differs from DRIVER_WIDTH")
    return stubs


# the DAC

def draw(devices):
    drawing = Drawing("trim_dac")
    plan = unit_plan()

    # steering bands from the bottom, the block's edge that faces stage1, so midp and midn leave downward
    # We shift each band by BAND_SHIFT of its spare width towards the drivers. Left-aligned narrow bands ran
    # midn beside the t track of the band below out to its trunk, and right-aligned ones ran midp across the
    # empty left side instead. At 0.8 the two nets carry about the same extracted wiring.
    band_edges = [index * BAND_PITCH for index in range(len(BANDS))]
    widths = [band_width(devices, key, parts) for key, parts in BANDS]
    steer_right = max(widths)
    band_gates = []
    for (key, parts), y_edge, width in zip(BANDS, band_edges, widths):
        x_start = grid(BAND_SHIFT * (steer_right - width))
        right, gates = steering_band(drawing, devices, key, parts, y_edge, x_start)
        if abs(right - x_start - width) > 0.01:
            raise RuntimeError(f"bit {key}: steering pair is {right - x_start:.3f} wide, not {width:.3f}")
        band_gates.append(gates)

    # trunk and driver columns right of the steering pairs, ports past the ring on the right
    midn_x = grid(steer_right + 1.0)
    split_x = {devices["xmna5"].nodes[0]: grid(steer_right + 2.4), devices["xmnb5"].nodes[0]: grid(steer_right + 3.8)}
    driver_x = grid(steer_right + 5.0)
    vdd_x = grid(driver_x + DRIVER_WIDTH + 1.0)
    vsw_x = grid(vdd_x + 1.4)
    ring_left = -3.0
    ring_right = vsw_x + TRUNK / 2 + 1.0 + TIE
    port_edge = ring_right + 1.0

    drawn = set()
    for (key, parts), y_edge, gates in zip(BANDS, band_edges, band_gates):
        if key in drawn:
            continue
        drawn.add(key)
        for net, x0, x1, y_low in drivers(drawing, devices, key, driver_x, y_edge - 0.7, ring_right, port_edge):
            y0, y1 = gates[net]
            drawing.box("Metal2", x0, y_low, x1, y1)
            drawing.track(net, x0, y0, x1, y1)

    # array above the bands, over the tie that closes the steering block
    band_top = max(y for track in band_gates[-1].values() for y in track)
    _, ties, array_top = draw_array(drawing, devices, plan, 0.5, band_top + 0.3 + RAIL_GAP)
    ring_top = array_top + RAIL_GAP
    ring_bottom = band_edges[0] - 1.25 - RAIL_GAP - TIE
    ring(drawing, ring_left, ring_bottom, ring_right, ring_top + TIE, TIE, well=False)
    for y0, y1 in ties:
        tap(drawing, ring_left + TIE, y0, ring_right - TIE, y1, well=False)
    drawing.label("Metal1", "vss", ring_left, ring_bottom, ring_left + TIE, ring_bottom + TIE)

    # trunks: x nodes and nbd over the array and the bands, the rest beside the steering pairs
    drawing.join_tracks()
    for index, key in enumerate(["0", "1", "2", "3", "4", "5", "h"]):
        trunk(drawing, devices[f"xmu{key}"].nodes[0], 2.0 + 1.4 * index)
    nbd = devices["xmu0"].nodes[1]
    x0, _, x1, _ = trunk(drawing, nbd, 13.2, top=ring_top + TIE)
    drawing.label("Metal3", nbd, x0, ring_top, x1, ring_top + TIE)
    for net, x in split_x.items():
        trunk(drawing, net, x)
    for net, x in (("midp", -1.5), ("midn", midn_x)):
        x0, low, x1, _ = trunk(drawing, net, x)
        drawing.box("Metal3", x0, ring_bottom, x1, low)
        drawing.label("Metal3", net, x0, ring_bottom, x1, ring_bottom + TIE)
    for net, x in (("vdd", vdd_x), ("vsw", vsw_x)):
        x0, _, x1, high = trunk(drawing, net, x)
        drawing.label("Metal3", net, x0, high - TIE, x1, high)
    drawing.draw_wires()
    return drawing


def main():
    write(draw(read_devices(NETLIST, "trim_dac")), OUTPUT)


if __name__ == "__main__":
    main()
