# Band capacitor bank

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv  # noqa: E402

CELL = "kolclapp_bank"

# Unit array, top row first: the bit of each unit. Every bit has its centroid on the middle unit,
# and bits 1 to 3 have about the same length of bus per unit.
ORDER = [[3, 2, 3, 2, 3],
         [3, 1, 0, 1, 3],
         [3, 2, 3, 2, 3]]
PITCH_X, PITCH_Y = 8.0, 11.5
UNIT_MIM = 6.4
ARRAY_Y = 21.6                          # lowest MIM row, its buses clear of the hold caps

# Resistor field, heads at the bottom. Each bit is RG then RP, so that the drive and ret ends
# sit under the buffer's drive and ret columns. Bit 3 is farthest from the array, since its
# wiring is shared by the most units.
FIELD_Y = 15.5
SEGMENT = 25.0
SEGMENT_PITCH = 0.75                    # 0.35 wide, 0.4 apart
PAIR_GAP = 1.8                          # drive end to ret end, as in the buffer
FAR_GAP = 1.45                          # poly to poly between resistors whose rpm stays apart
BUFFER_PITCH = 5.8
RF_SEGMENTS, RF_LENGTH = 2, 13.0
RG_SEGMENTS, RG_LENGTH = [8, 4, 2, 2], [25.0, 25.0, 25.0, 12.5]
RP_SEGMENTS = [16, 8, 4, 2]

# Tracks under the hold caps
TRACK, TRACK_PITCH = 0.3, 0.54
HOLD_Y = [6.2, 7.4, 8.6, 9.8]           # band_n of each bit, out to its hold cap's landing
CHANNEL_Y = 10.5                        # lowest gate and plate track

# Caps. A landing keeps its met3 1.34 um from every capm, so the hold caps are 3.4 um apart.
XCN_X, XCN_Y, XCN_SIDE, XCN_GAP = 0.5, 1.0, 16.0, 3.4
XCN_LANDING = ["right", "right", "left", "left"]
XCF_X, XCF_Y, XCF_SIDE = 1.5, 18.6, 22.4
EDGE_VSS_X, EDGE_VLOF_X = -2.5, -1.2    # lines down the left edge


def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1)


def strip(cell, name, x, y0, y1, width=TRACK):
    """A vertical wire of a width centred on x."""
    return dv.rect(cell, name, x - width / 2, y0, x + width / 2, y1)


def track(cell, name, y, x0, x1, width=TRACK):
    """A horizontal wire with its lower edge at y."""
    return dv.rect(cell, name, x0, y, x1, y + width)


def via1(cell, x, y, width=TRACK):
    """A via1 centred on x, over a track with its lower edge at y."""
    return dv.via(cell, box(x - width / 2, y, x + width / 2, y + TRACK), "met1", "met2")


def landing(cell, x, y):
    """A via stack from met2 to met4 on a 0.49 um square centred on (x, y)."""
    return dv.via(cell, box(x - 0.245, y - 0.245, x + 0.245, y + 0.245), "met2", "met4")


def name(cell, metal, text, x, y):
    """Name an inner net with a text on its metal at (x, y), so that benches can probe it."""
    number, _ = dv.LAYERS[metal]
    layer = cell.layout().layer(number, dv.LABEL_DATATYPE)
    cell.shapes(layer).insert(db.Text(text, db.Trans(db.Point(dv.nm(x), dv.nm(y)))))


def paired(bits):
    """Gate and plate nets of the bits in track order, None for an empty track.

    A plate beside another bit's gate or plate makes the bits depend on each other and bends the
    steps, while two gates side by side do no harm. Neighbouring bits therefore meet gate to gate,
    and an empty track parts two plates. Shields to vss are not used: they would load the small
    bits' gates and plates more, per unit, than the large ones.
    """
    order = []
    for index, bit in enumerate(bits):
        pair = [f"plate{bit}", f"gate{bit}"] if index % 2 == 0 else [f"gate{bit}", f"plate{bit}"]
        order += ([None] if index and index % 2 == 0 else []) + pair
    return order


def draw_unit(layout):
    """One unit: a 6.4 um MIM from b to the plate over its switch from the plate to vss.

    Returns the cell, the switch, and the x of the plate and gate drops with the y they start from.
    """
    unit = layout.create_cell("kolclapp_bank_unit")
    dv.mim(unit, 0, 0, UNIT_MIM, UNIT_MIM)
    switch = dv.nfet(unit, 1.0, -1.0, w=7, l=0.15, nf=6, gate="bottom")

    # tie the sources and the tap to the row's vss rail
    switch.strap("source", "met1", 6.15, 6.5)
    dv.rect(unit, "met1", -0.8, 6.15, PITCH_X - 0.8, 6.5)
    tap = dv.tap(unit, 4.6, -1.0, 4.9, 6.0, "p")
    dv.rect(unit, "met1", tap.left, tap.bottom, tap.right, 6.5)

    # take the drains to the bottom plate below the MIM
    # Magic allows no via2 under a capm, so the plate is reached on a tab outside it.
    drain = switch.strap("drain", "met2", -0.9, -0.5)
    dv.rect(unit, "met2", 0.3, -0.9, drain.right, -0.5)
    pad = dv.via(unit, box(2.2, -0.9, 2.73, -0.5), "met2", "met3")
    dv.rect(unit, "met3", pad.left, pad.bottom, pad.right, 0)
    dv.via(unit, box(0.3, -0.9, 0.6, -0.5), "met1", "met2")

    # join the top plate to the next unit by abutment
    dv.rect(unit, "met4", -0.8, 1.7, PITCH_X - 0.8, 4.7)
    return unit, switch, {"plate": (0.45, -0.5), "gate": (3.65, switch.gate[0].top)}


def draw_buffer(layout):
    """Three inverters from the band pin: band to band_n, band_n to drive, drive to ret.

    Returns the cell and the x of its input and output columns.
    """
    buffer = layout.create_cell("kolclapp_bank_buffer")
    dv.tap(buffer, 0, 0.7, 0.3, 1.7, "p")
    dv.rect(buffer, "met1", 0.02, 0, 0.28, 1.2)
    dv.tap(buffer, 0, 2.7, 0.3, 3.7, "n")
    dv.rect(buffer, "met1", 0.02, 3.2, 0.28, 5.25)
    columns = []
    for x, nfet_width, pfet_width in ((0.7, 1.0, 1.0), (2.5, 0.5, 1.0), (4.3, 1.0, 2.0)):
        nfet = dv.nfet(buffer, x, 1.7 - nfet_width, nfet_width, 0.5, 1, "top")
        pfet = dv.pfet(buffer, x, 2.7, pfet_width, 0.5, 1, "bottom", well=False)
        nfet.strap("source", "met1", 0, 0.4)
        pfet.strap("source", "met1", 4.85, 5.25)

        # merge the two gate bars into one
        dv.rect(buffer, "poly", x + 0.29, 1.885, x + 0.79, 2.515)
        dv.rect(buffer, "li", x + 0.375, 1.915, x + 0.705, 2.485)
        dv.rect(buffer, "met1", x, 1.905, x + 1.08, 2.495)

        # bring the drains up past the vlof rail on met2, then down to met1
        low = nfet.strap("drain", "met2", 1.25, 1.65)
        pfet.strap("drain", "met2", 3.0, 3.4)
        dv.rect(buffer, "met2", low.left, low.bottom, low.right, 5.85)
        dv.via(buffer, box(low.left, 5.45, low.right, 5.85), "met1", "met2")
        dv.via(buffer, box(x + 0.05, 2.0, x + 0.35, 2.4), "met1", "met2")
        columns.append((x, (low.left + low.right) / 2))

    # feed each output to the next gate, and the band pin to the first
    for (_, output), (x, _) in zip(columns, columns[1:]):
        dv.rect(buffer, "met2", output, 2.0, x + 0.35, 2.4)
    first = columns[0][0]
    dv.rect(buffer, "met2", first + 0.05, 0, first + 0.35, 2.4)
    names = ("band_n", "drive", "ret")
    return buffer, {"band": first + 0.2, **{name: column for name, (_, column) in zip(names, columns)}}


def resistor(top, x, length, segments, last):
    """A resistor of the field. Where it stands 0.4 um from the last one, their implants are joined."""
    drawn = dv.resistor(top, x, FIELD_Y, 0.35, length, segments)
    if last and x - last.bbox.right < 0.5:
        height = min(drawn.bbox.top, last.bbox.top) - 0.2 - FIELD_Y
        for name, grow in (("psdm", 0.11), ("npc", 0.095)):
            dv.rect(top, name, x - 0.5, FIELD_Y - grow, x, FIELD_Y + height + grow)
    return drawn


def draw_field(top, first_drive):
    """RF, then RG and RP of every bit, the first drive end at first_drive or right of it.

    Returns the x and bottom of each resistor end by net.
    """
    ends = {}
    last = resistor(top, 0, RF_LENGTH, RF_SEGMENTS, None)
    ends["vlo"], ends["vlof"] = last.ends
    x = RF_SEGMENTS * SEGMENT_PITCH
    drive = first_drive - BUFFER_PITCH
    for bit in (3, 2, 1, 0):
        # keep the buffers apart
        span = (RG_SEGMENTS[bit] - 1) * SEGMENT_PITCH
        if x + span < drive + BUFFER_PITCH:
            x = max(x - SEGMENT_PITCH + 0.35 + FAR_GAP, drive + BUFFER_PITCH - span)
        last = resistor(top, x, RG_LENGTH[bit], RG_SEGMENTS[bit], last)
        ends[f"gate{bit}"], ends[f"drive{bit}"] = last.ends
        drive = x + span
        x = drive + PAIR_GAP
        last = resistor(top, x, SEGMENT, RP_SEGMENTS[bit], last)
        ends[f"ret{bit}"], ends[f"plate{bit}"] = last.ends
        x += RP_SEGMENTS[bit] * SEGMENT_PITCH
    print(f"resistor field {x - 0.4:.2f} um wide")
    return {net: ((end.left + end.right) / 2, end.bottom) for net, end in ends.items()}, x - 0.4


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    unit, switch, drops = draw_unit(layout)
    buffer, outputs = draw_buffer(layout)
    print(f"unit switch junctions: {switch.junctions()}")

    # draw the resistor field, the first buffer clear of the vlof line from RF
    ends, field_right = draw_field(top, RF_SEGMENTS * SEGMENT_PITCH + 0.9 + outputs["drive"] - 0.175)
    order = paired([3, 2, 1, 0])
    vline_x = field_right + 0.45
    array_x = vline_x + len(order) * TRACK_PITCH + 1.2
    vss_x = array_x + len(ORDER[0]) * PITCH_X - 0.6

    # place the pin buffers under their resistors' drive and ret ends
    buffers = {}
    for bit in range(4):
        x = ends[f"drive{bit}"][0] - outputs["drive"]
        top.insert(db.CellInstArray(buffer.cell_index(), db.Trans(db.Point(dv.nm(x), 0))))
        buffers[bit] = x
    left, right = min(buffers.values()), max(buffers.values())
    dv.rect(top, "nwell", left - 0.18, 2.245, right + 5.56, 4.88)
    vlof_rail = dv.rect(top, "met1", ends["vlof"][0] - 0.13, 4.85, right + 5.7, 5.25)
    dv.rect(top, "met1", EDGE_VSS_X - 0.3, 0, vss_x + 0.6, 0.4)
    print(f"buffers at x {', '.join(f'{buffers[bit]:.2f}' for bit in range(4))}")

    # run drive and ret up to the field, and vlof down from RF to the buffers' rail
    for bit, x in buffers.items():
        for net in ("drive", "ret"):
            strip(top, "met1", x + outputs[net], 5.45, ends[f"{net}{bit}"][1] + 0.1, 0.26)
            name(top, "met1", f"{net}{bit}", x + outputs[net], 5.65)
    strip(top, "met1", ends["vlof"][0], vlof_rail.bottom, ends["vlof"][1] + 0.1, 0.26)
    name(top, "met1", "vlof", ends["vlof"][0], 5.05)

    # run the gate and plate tracks from the field to the lines down the array's side
    vline = {net: vline_x + 0.15 + index * TRACK_PITCH for index, net in enumerate(order) if net}
    spans = {net: [] for net in vline}
    for index, net in enumerate(order):
        y = CHANNEL_Y + index * TRACK_PITCH
        if not net:
            continue
        x = ends[net][0]
        strip(top, "met1", x, y, ends[net][1] + 0.1, 0.26)
        via1(top, x, y, 0.26)
        track(top, "met2", y, x - 0.13, vline[net] + 0.15)
        via1(top, vline[net], y)
        name(top, "met1", net, vline[net], y + TRACK / 2)
        spans[net].append(y)

    # place the units and their row buses
    print("drawing the unit array")
    for row, bits in enumerate(ORDER):
        y = ARRAY_Y + (len(ORDER) - 1 - row) * PITCH_Y
        channel = paired(sorted(set(bits), reverse=True))
        levels = [y - 1.1 - TRACK - index * TRACK_PITCH for index in range(len(channel))]
        buses = {net: level for net, level in zip(channel, levels) if net}
        reach = {net: vline[net] for net in buses}
        for column, bit in enumerate(bits):
            x = array_x + column * PITCH_X
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(dv.nm(x), dv.nm(y)))))
            for kind in ("plate", "gate"):
                net = f"{kind}{bit}"
                drop_x, drop_y = drops[kind]
                strip(top, "met1", x + drop_x, buses[net], y + drop_y)
                via1(top, x + drop_x, buses[net])
                reach[net] = max(reach[net], x + drop_x + 0.15)
        for net in buses:
            track(top, "met2", buses[net], vline[net] - 0.15, reach[net])
            via1(top, vline[net], buses[net])
            spans[net].append(buses[net])
        dv.rect(top, "met1", array_x + len(bits) * PITCH_X - 0.8, y + 6.15, vss_x, y + 6.5)
    for net in vline:
        strip(top, "met1", vline[net], min(spans[net]), max(spans[net]) + TRACK)

    # join vss down the right side, and the rows' top plates over the middle column
    array_top = ARRAY_Y + (len(ORDER) - 1) * PITCH_Y + UNIT_MIM + 0.2
    vss_bar = dv.rect(top, "met1", vss_x, 0, vss_x + 0.6, array_top)
    middle = array_x + 2 * PITCH_X + UNIT_MIM / 2
    spine = dv.rect(top, "met4", middle - 1.5, ARRAY_Y + 1.7, middle + 1.5, array_top + 1.5)

    # land each hold cap's top plate in a gap beside it, and feed band_n out to it
    print("drawing the hold and filter caps")
    for slot, bit in enumerate(sorted(buffers, key=buffers.get)):
        cap = dv.mim(top, XCN_X + slot * (XCN_SIDE + XCN_GAP), XCN_Y, XCN_SIDE, XCN_SIDE)
        side = XCN_LANDING[slot]
        gap = cap.cap.right + XCN_GAP / 2 if side == "right" else cap.cap.left - XCN_GAP / 2
        y = HOLD_Y[slot]
        pad = landing(top, gap, y + TRACK / 2)
        edge = cap.top.right - 0.5 if side == "right" else cap.top.left + 0.5
        dv.rect(top, "met4", min(edge, pad.left), y - 0.1, max(edge, pad.right), y + 0.4)
        source = buffers[bit] + outputs["band_n"]
        strip(top, "met1", source, 5.45, y + TRACK, 0.26)
        via1(top, source, y, 0.26)
        track(top, "met2", y, min(source, gap) - 0.13, max(source, gap) + 0.13)
        name(top, "met1", f"band{bit}_n", source, 5.65)

        # tie the bottom plate down to the vss rail between buffers, or else to the left edge
        taken = [(x - 0.5, x + 5.9) for x in buffers.values()] + [(ends["vlof"][0] - 0.6, ends["vlof"][0] + 0.6)]
        free = next((x for x in (cap.cap.left + 0.5 * step for step in range(1, 30))
                     if all(x + 1.0 < low or x > high for low, high in taken)), None)
        if free is None:
            dv.rect(top, "met3", EDGE_VSS_X - 0.3, 2.0, cap.bottom.left + 0.5, 3.0)
            dv.via(top, box(EDGE_VSS_X - 0.3, 2.0, EDGE_VSS_X + 0.3, 3.0), "met1", "met3")
        else:
            dv.rect(top, "met3", free, 0.05, free + 1.0, XCN_Y)
            dv.via(top, box(free, 0.05, free + 1.0, 0.55), "met1", "met3")

    # land the filter cap's top plate on the left edge and take vlof down to RF
    filter_cap = dv.mim(top, XCF_X, XCF_Y, XCF_SIDE, XCF_SIDE)
    pad = landing(top, EDGE_VLOF_X, 30.0)
    dv.rect(top, "met4", pad.left, 29.75, filter_cap.top.left + 0.5, 30.25)
    vlof_x, vlof_y = ends["vlof"]
    dv.rect(top, "met2", pad.left, vlof_y + 1.2, pad.right, pad.top)
    dv.rect(top, "met2", pad.left, vlof_y + 1.2, vlof_x + 0.13, vlof_y + 1.6)
    dv.via(top, box(vlof_x - 0.13, vlof_y + 1.2, vlof_x + 0.13, vlof_y + 1.6), "met1", "met2")

    # tie the filter cap's bottom plate to a vss line down the left edge
    dv.rect(top, "met3", EDGE_VSS_X - 0.3, 20.0, filter_cap.bottom.left + 0.5, 21.0)
    dv.via(top, box(EDGE_VSS_X - 0.3, 20.0, EDGE_VSS_X + 0.3, 21.0), "met1", "met3")
    dv.rect(top, "met1", EDGE_VSS_X - 0.3, 0, EDGE_VSS_X + 0.3, 21.0)

    # bring vlo from RF out to the left edge
    vlo_x, vlo_y = ends["vlo"]
    vlo = dv.rect(top, "met2", EDGE_VSS_X - 0.8, vlo_y + 0.1, vlo_x + 0.13, vlo_y + 0.5)
    dv.via(top, box(vlo_x - 0.13, vlo_y + 0.1, vlo_x + 0.13, vlo_y + 0.5), "met1", "met2")

    # label the ports
    dv.label(top, "met4", "b", box(spine.left, spine.top - 1.0, spine.right, spine.top))
    dv.label(top, "met1", "vss", box(vss_bar.left, 1.0, vss_bar.right, 2.0))
    dv.label(top, "met2", "vlo", box(vlo.left, vlo.bottom, vlo.left + 0.5, vlo.top))
    for bit, x in buffers.items():
        pin = x + outputs["band"]
        dv.label(top, "met2", f"band{bit}", box(pin - 0.15, 0, pin + 0.15, 0.6))

    bbox = top.dbbox()
    print(f"{CELL}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
    layout.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()
