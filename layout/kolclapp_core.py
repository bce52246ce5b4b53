# Oscillator core layout

import dataclasses
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import devices as dv

CELL = "kolclapp_core"

# M1 slices
M1_SLICES = 8
M1_COLUMNS = 2
M1_FINGER_W = 6.0
M1_L = 0.5
M1_FINGERS = 10

# Cv slices
CV_SLICES = 20
CV_COLUMNS = 5
CV_FINGER_W = 5.0
CV_L = 0.5
CV_FINGERS = 8
# The varactor array is shorter than M1's, so its node b buses take the spare height.
CV_ROW_GAP = 3.0
CV_OUTER_BUS = 1.85

# MIM sides
CE_SIDE = 16.0
CW_COUNT = 4
CW_SIDE = 22.4

# Array geometry, um
TAP = 0.29
TAP_GAP = 0.4           # diffusion to tap
ROW_GAP = 2.0           # diffusion to diffusion across a shared gate bus
BAR_EDGE = 0.19         # diffusion edge to gate bus, the edge of the gate bar's via pad
OUTER_BUS = 1.4
RING_GAP = 0.3          # outer gate bus to tap row
LINK = 3.0
LINK_GAP = 0.4
STRAP_EDGE = 0.2        # strap inside the finger ends
STRAP_SPLIT = 0.5       # source strap to drain strap

# Floorplan, um
CW_SPACE = 1.2
CW_MARGIN = 1.2         # bottom plate below the decoupling caps, for the vss pin
BAND_GAP = 1.4          # decoupling plate to the devices above
CAPM_CLEAR = 1.5        # unrelated metal 3 to a capm (Magic's capm.11 is 1.34)
SPINE = 2.0


@dataclasses.dataclass
class Array:
    rows: list
    ring: db.DBox
    bottom_tap: db.DBox
    link: db.DBox


def array_size(rows, columns, w, l, nf, row_gap=ROW_GAP, outer_bus=OUTER_BUS):
    """Width and height of a slice array with its link."""
    extent = nf * l + (nf + 1) * dv.SD_WIDTH / 1000
    pitch = extent + 2 * TAP_GAP + TAP
    width = columns * pitch + TAP + LINK_GAP + LINK
    height = rows * w + (rows - 1) * row_gap + 2 * (BAR_EDGE + outer_bus + RING_GAP + TAP)
    return width, height, pitch


def array(cell, draw, tap_kind, x, y, count, columns, w, l, nf, side, row_gap=ROW_GAP, outer_bus=OUTER_BUS):
    """Slices in rows between tap columns, with a gate bus in every row gap and outside, from (x, y) in um.

    Every slice has gate bars at both ends. The gate buses are metal 2 and meet at a link on the pin's
    side ("left" or "right").
    """
    rows = -(-count // columns)
    width, height, pitch = array_size(rows, columns, w, l, nf, row_gap, outer_bus)
    left = x + LINK + LINK_GAP if side == "left" else x
    right = left + columns * pitch + TAP
    top = y + height - TAP

    # draw the tap rows and columns
    bottom_tap = dv.tap(cell, left, y, right, y + TAP, tap_kind)
    top_tap = dv.tap(cell, left, top, right, top + TAP, tap_kind)
    implant = "psdm" if tap_kind == "p" else "nsdm"
    enclosure = dv.IMPLANT_ENCLOSURE / 1000
    for column in range(columns + 1):
        column_left = left + column * pitch
        metal = dv.tap(cell, column_left, y + TAP + RING_GAP, column_left + TAP, top - RING_GAP, tap_kind)
        dv.rect(cell, "met1", metal.left, bottom_tap.bottom, metal.right, top_tap.top)
        # bridge the implant across the gaps to the tap rows, which are too narrow for its spacing rule
        dv.rect(cell, implant, column_left - enclosure, y, column_left + TAP + enclosure, top + TAP)

    # place the slices and take their gate bars up to metal 2
    first_row = y + TAP + RING_GAP + outer_bus + BAR_EDGE
    slices = []
    for row in range(rows):
        bottom = first_row + row * (w + row_gap)
        placed = []
        for column in range(min(columns, count - row * columns)):
            device = draw(cell, left + TAP + TAP_GAP + column * pitch, bottom, w, l, nf)
            for bar in device.gate:
                dv.via(cell, bar, "met1", "met2")
            placed.append(device)
        slices.append(placed)

    # join the gate bars with buses and a link
    edges = [first_row - BAR_EDGE - outer_bus]
    for row in range(rows):
        bottom = first_row + row * (w + row_gap)
        edges += [bottom - BAR_EDGE, bottom + w + BAR_EDGE]
    edges.append(edges[-1] + outer_bus)
    for low, high in zip(edges[0::2], edges[1::2]):
        dv.rect(cell, "met2", x, low, x + width, high)
    link_left = x if side == "left" else x + width - LINK
    link = dv.rect(cell, "met2", link_left, edges[0], link_left + LINK, edges[-1])
    ring = db.DBox(left, y, right, top + TAP)
    return Array(slices, ring, bottom_tap, link)


def nfet(cell, x, y, w, l, nf):
    return dv.nfet(cell, x, y, w, l, nf, gate="both")


def pfet(cell, x, y, w, l, nf):
    return dv.pfet(cell, x, y, w, l, nf, gate="both", well=False)


def main(gds):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)

    m1_rows = -(-M1_SLICES // M1_COLUMNS)
    cv_rows = -(-CV_SLICES // CV_COLUMNS)
    m1_width, m1_height, _ = array_size(m1_rows, M1_COLUMNS, M1_FINGER_W, M1_L, M1_FINGERS)
    cv_width, cv_height, _ = array_size(cv_rows, CV_COLUMNS, CV_FINGER_W, CV_L, CV_FINGERS, CV_ROW_GAP, CV_OUTER_BUS)

    # draw the well decoupling along the bottom on one bottom plate
    print("drawing the well decoupling")
    cw_width = CW_COUNT * CW_SIDE + (CW_COUNT - 1) * CW_SPACE + 2 * dv.MIM_BOTTOM[1] / 1000
    plate_top = CW_MARGIN + CW_SIDE + dv.MIM_BOTTOM[1] / 1000
    dv.rect(top, "met3", 0, 0, cw_width, plate_top)
    decoupling = []
    for index in range(CW_COUNT):
        x = dv.MIM_BOTTOM[1] / 1000 + index * (CW_SIDE + CW_SPACE)
        decoupling.append(dv.mim(top, x, CW_MARGIN, CW_SIDE, CW_SIDE))
    sheet = dv.rect(top, "met4", decoupling[0].top.left, decoupling[0].top.bottom,
                    decoupling[-1].top.right, decoupling[-1].top.top)

    band = plate_top + BAND_GAP
    height = max(m1_height, cv_height)
    width = max(cw_width, m1_width + 2 * (LINK_GAP + SPINE + CAPM_CLEAR) + CE_SIDE + cv_width)
    cv_x = width - cv_width

    # place M1 on the left, its gate pin on the left edge
    print("drawing M1")
    m1 = array(top, nfet, "p", 0, band + (height - m1_height) / 2, M1_SLICES, M1_COLUMNS,
               M1_FINGER_W, M1_L, M1_FINGERS, "left")
    gate = dv.via(top, m1.link, "met2", "met3")
    vdd_left = m1.ring.right + LINK_GAP
    vdd_right = vdd_left + SPINE
    vctrl_left = cv_x - LINK_GAP - SPINE
    ce_left = vctrl_left - CAPM_CLEAR - CE_SIDE
    ce_bottom = band + (height - CE_SIDE) / 2
    # give the spare width to the source spine
    s_spine = (vdd_right + 0.2, ce_left + 0.5)

    # strap sources and drains, each pair of rows with its sources toward the gate bus between them
    sources, drains = [], []
    for row, slices in enumerate(m1.rows):
        bottom = slices[0].diff.bottom
        lower = (bottom + STRAP_EDGE, bottom + M1_FINGER_W / 2 - STRAP_SPLIT / 2)
        upper = (bottom + M1_FINGER_W / 2 + STRAP_SPLIT / 2, bottom + M1_FINGER_W - STRAP_EDGE)
        source, drain = (upper, lower) if row % 2 == 0 else (lower, upper)
        for device in slices:
            device.strap("source", "met4", *source)
            device.strap("drain", "met3", *drain)
        sources.append(dv.rect(top, "met4", slices[0].diff.left, source[0], s_spine[1], source[1]))
        drains.append(dv.rect(top, "met3", slices[0].diff.left, drain[0], vdd_right, drain[1]))

    # run the supply spine up to the top edge
    cell_top = band + height
    supply = dv.rect(top, "met3", vdd_left, min(box.bottom for box in drains), vdd_right, cell_top)

    # place Ce beside the source spine and extend its bottom plate down to the decoupling plate
    print("drawing Ce")
    ce = dv.mim(top, ce_left, ce_bottom, CE_SIDE, CE_SIDE)
    dv.rect(top, "met3", ce.bottom.left, plate_top - 0.1, ce.bottom.right, ce.bottom.top)
    source_spine = dv.rect(top, "met4", s_spine[0], min(box.bottom for box in sources), s_spine[1], cell_top)

    # tie M1's taps to the decoupling plate
    taps = dv.via(top, m1.bottom_tap, "met1", "met3")
    dv.rect(top, "met3", taps.left, plate_top - 0.1, taps.right, taps.top)

    # place Cv on the right in one n-well, its node b pin on the right edge
    print("drawing Cv")
    cv = array(top, pfet, "n", cv_x, band + (height - cv_height) / 2, CV_SLICES, CV_COLUMNS,
               CV_FINGER_W, CV_L, CV_FINGERS, "right", CV_ROW_GAP, CV_OUTER_BUS)
    dv.nwell(top, cv.ring.left - dv.WELL_ENCLOSURE / 1000, cv.ring.bottom - dv.WELL_ENCLOSURE / 1000,
             cv.ring.right + dv.WELL_ENCLOSURE / 1000, cv.ring.top + dv.WELL_ENCLOSURE / 1000)
    node_b = dv.via(top, cv.link, "met2", "met3")

    # strap each row's drains and sources together to the vctrl spine
    controls = []
    for slices in cv.rows:
        bottom = slices[0].diff.bottom
        span = (bottom + STRAP_EDGE, bottom + CV_FINGER_W - STRAP_EDGE)
        for device in slices:
            device.strap("both", "met3", *span)
        controls.append(dv.rect(top, "met3", vctrl_left, span[0], slices[-1].diff.right, span[1]))
    control = dv.rect(top, "met3", vctrl_left, min(box.bottom for box in controls), vctrl_left + SPINE, cell_top)

    # tie the well taps to the decoupling top plates
    well = dv.via(top, cv.bottom_tap, "met1", "met4")
    dv.rect(top, "met4", well.left, sheet.top - 0.5, well.right, well.top)

    # label the pins
    dv.label(top, "met3", "g", gate)
    dv.label(top, "met3", "b", node_b)
    dv.label(top, "met3", "vdd", db.DBox(supply.left, cell_top - 1, supply.right, cell_top))
    dv.label(top, "met4", "s", db.DBox(source_spine.left, cell_top - 1, source_spine.right, cell_top))
    dv.label(top, "met3", "vctrl", db.DBox(control.left, cell_top - 1, control.right, cell_top))
    dv.label(top, "met3", "vss", db.DBox(0, 0, cw_width, CW_MARGIN - 0.3))
    gap = decoupling[0].cap.right
    dv.label(top, "met4", "vw", db.DBox(gap, sheet.bottom + 1, gap + CW_SPACE, sheet.top - 1))

    # mark the boundary and write
    bbox = top.dbbox()
    dv.rect(top, "boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    Path(gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    print(f"wrote {gds}, {bbox.width():.2f} x {bbox.height():.2f} um")


if __name__ == "__main__":
    main(sys.argv[1])
