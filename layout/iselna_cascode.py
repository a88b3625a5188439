"""Draws iselna_cascode and its no-fill companion iselna_cascode_nofill from the kit's PCells."""

import klayout.db as db

from drawing import (METAL1, METAL2, METAL3, METAL4, METAL5, PORT_MA, TOPMETAL1, VIA1, VIA2, VIA3,
                     VIA4, WIDE_SPACE, Sheet, cut_array, cut_count, record_stack, stack)

# GEOMETRY

NX = 5                 # emitters of every Q1 and Q2 instance
EMITTER_PITCH = 1.85
RING_OVERLAP = 0.9     # neighbours share one guard ring: 0.5 um of Activ and its pSD enclosure
SOUTH, NORTH = -11.6, 28.1
B_TRUNK = (-8.2, -5.2)     # y span of the b trunk to the west edge
TOP_SPACE = 1.64           # TopMetal1 to TopMetal1
SPACE = WIDE_SPACE[METAL5]  # Metal2 to Metal5, where every line here is wide (Mn.e)
FEED_FLOOR = 3.4           # bottom of the Q2 base plates
C_BUS_TOP = 10.9
CMIM_W, CMIM_L = 28.5, 24.1  # one cmim over each Q2 pair, 2.07 pF together
CMIM_GAP = 6.0               # between the two cmims, where c rises
ACTIV_NOFILL = (1, 23)
NOFILL = [(5, 23), (8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23),
          (134, 23)]

# Worst currents in mA, fast_hot at 1.65 V: Q1's collector current from the sp bench's
# operating point with the strap estimates, revision C's release run (ic_ma = 8.32). Q1's base
# current is at most 20 uA (kick bench's operating point, slow_hot) and the divider's 0.11 mA
# at 1.65 V; both are taken here with margin.
IC_DEVICE = 8.4 / 4
IC_TOTAL = 8.4
C_VIA_TARGET = 10.0  # the c stack is sized for this, beyond the worst current
IB_TOTAL = 0.05
DIVIDER = 0.15


def npn_geometry(sheet):
    """Pin boxes, emitter centres and outline of the npn13G2 PCell, relative to its origin."""
    cell = sheet.layout.create_cell("npn13G2", "SG13_dev", {"Nx": NX})
    dbu = sheet.layout.dbu

    def boxes(layer, datatype):
        region = db.Region(cell.begin_shapes_rec(sheet.layout.layer(layer, datatype)))
        return sorted((polygon.bbox().to_dtype(dbu) for polygon in region.each()),
                      key=lambda box: (box.bottom, box.left))

    base, collector = boxes(8, 2)
    emitter, = boxes(10, 2)
    windows = sorted(box.center().x for box in boxes(33, 0))
    if len(windows) != NX or any(abs(right - left - EMITTER_PITCH) > 1e-3
                                 for left, right in zip(windows, windows[1:])):
        raise ValueError(f"npn13G2 Nx={NX} has emitters at {windows}")
    return {"B": base, "C": collector, "E": emitter, "emitters": windows,
            "outline": cell.dbbox()}


def draw_cascode():
    sheet = Sheet("iselna_cascode")
    npn = npn_geometry(sheet)
    base, collector, emitter, outline = npn["B"], npn["C"], npn["E"], npn["outline"]
    pitch = outline.width() - RING_OVERLAP
    row = outline.height() - RING_OVERLAP
    origins = [index * pitch for index in range(4)]
    device_centre = emitter.center().x
    pairs = [(origins[0] + origins[1]) / 2 + device_centre,
             (origins[2] + origins[3]) / 2 + device_centre]
    centre = (pairs[0] + pairs[1]) / 2
    west, east = origins[0] + outline.left, origins[3] + outline.right

    # Q1 AND Q2
    for x in origins:
        sheet.place("npn13G2", {"Nx": NX}, x, 0)
        sheet.place("npn13G2", {"Nx": NX}, x, row)

    # Q1 BASE TREE
    # Metal2 plates under each pair's base bars, joined at the pair centres and then at the
    # cell centre, so the four devices see the same strap. The trunk meets the bar only at the
    # centre and runs west over it on Metal3 to Metal5. It is kept off Metal2 and as short as
    # the west edge allows, because its substrate capacitance sits at b. A slotted Metal1 shield
    # under it added 4 fF to b in extraction, and b's capacitance sets the input match.
    plate_bottom, plate_top = base.bottom - 1.64, base.bottom - 0.45
    branch_bottom, bar_bottom = plate_bottom - 1.8, plate_bottom - 3.6
    for x in origins:
        sheet.box(METAL1, x + base.left, base.bottom - 0.74, x + base.right, base.top)
        cut_array(sheet, VIA1, x + base.left, base.bottom - 0.74, x + base.right, plate_top)
        if x == origins[0]:  # the same for every device
            sheet.cuts("Q1 base, bar to Metal2", VIA1,
                       cut_count(sheet, VIA1, x + base.left, base.bottom - 0.74,
                                 x + base.right, plate_top), IB_TOTAL / 4)
    for first in origins[::2]:
        sheet.box(METAL2, first + base.left, plate_bottom, first + pitch + base.right, plate_top)
    for x in pairs:
        sheet.box(METAL2, x - 1.0, branch_bottom, x + 1.0, plate_bottom)
    sheet.box(METAL2, pairs[0] - 1.0, bar_bottom, pairs[1] + 1.0, branch_bottom)
    junction = (centre - 2.5, B_TRUNK[0], centre + 2.5, B_TRUNK[1])
    sheet.box(METAL2, centre - 2.5, B_TRUNK[0], centre + 2.5, branch_bottom)
    cut_array(sheet, VIA2, *junction)
    sheet.cuts("b trunk to the bar", VIA2, cut_count(sheet, VIA2, *junction), IB_TOTAL)

    # Metal5 stops short of the ground that comes down the middle and spreads under the vss pins.
    column_west = centre - 3.29  # the ground column where it crosses the junction
    spread = (centre - 1.5 - TOP_SPACE - 6.0, centre + 1.5 + TOP_SPACE + 6.0)
    trunk_east = spread[0] - SPACE - 0.5
    port_west = west - 5.95
    for layer in (METAL3, METAL4):
        sheet.box(layer, port_west, B_TRUNK[0], centre + 2.8, B_TRUNK[1])
    sheet.box(METAL5, port_west, B_TRUNK[0], trunk_east, B_TRUNK[1])
    port = (port_west, B_TRUNK[0] - 2.4, port_west + 4.2, B_TRUNK[1] - 1.4)
    cut_array(sheet, VIA3, port[2] + 0.2, B_TRUNK[0], centre + 2.5, B_TRUNK[1])
    cut_array(sheet, VIA4, port[2] + 0.2, B_TRUNK[0], trunk_east, B_TRUNK[1])
    sheet.strap("b trunk", METAL3, B_TRUNK[1] - B_TRUNK[0], IB_TOTAL)
    stack(sheet, METAL3, TOPMETAL1, *port)
    record_stack(sheet, "b port", METAL3, TOPMETAL1, port, IB_TOTAL)
    sheet.label(TOPMETAL1, "b", port_west + 0.5, (port[1] + port[3]) / 2)

    # Q1 EMITTER TREE
    for x in origins:
        footprint = (x + emitter.left, emitter.bottom, x + emitter.right, emitter.top)
        stack(sheet, METAL2, TOPMETAL1, *footprint)
        if x == origins[0]:  # the same for every device
            record_stack(sheet, "Q1 emitter stack", METAL2, TOPMETAL1, footprint, IC_DEVICE)
    bar_low, bar_high = emitter.bottom - 0.3, emitter.top + 0.3
    for first in origins[::2]:
        sheet.box(TOPMETAL1, first + emitter.left - 0.555, bar_low,
                  first + pitch + emitter.right + 0.555, bar_high)
    sheet.strap("Q1 emitter pair bar", TOPMETAL1, bar_high - bar_low, 2 * IC_DEVICE)
    e_branch, e_bar = bar_low - 1.8, bar_low - 3.6
    for x in pairs:
        sheet.box(TOPMETAL1, x - 1.0, e_branch, x + 1.0, bar_low)
    sheet.strap("Q1 emitter branch", TOPMETAL1, 2.0, 2 * IC_DEVICE)
    sheet.box(TOPMETAL1, pairs[0] - 1.0, e_bar, pairs[1] + 1.0, e_branch)
    sheet.strap("Q1 emitter bar", TOPMETAL1, e_branch - e_bar, 2 * IC_DEVICE)
    sheet.box(TOPMETAL1, centre - 1.5, SOUTH, centre + 1.5, e_bar)
    sheet.strap("e trunk", TOPMETAL1, 3.0, IC_TOTAL)
    sheet.label(TOPMETAL1, "e", centre, SOUTH + 0.5)

    # MID STRAP
    # Narrow Metal2 fingers cross Q2's base plate, one over each emitter, to keep mid off vcas.
    mid_top = collector.top + 0.54
    for x in origins:
        sheet.box(METAL1, x + collector.left, collector.bottom, x + collector.right, mid_top)
        cut_array(sheet, VIA1, x + collector.left, mid_top - 0.29, x + collector.right, mid_top)
        if x == origins[0]:  # the same for every device
            sheet.cuts("mid, Q1 collector to Metal2", VIA1,
                       cut_count(sheet, VIA1, x + collector.left, mid_top - 0.29,
                                 x + collector.right, mid_top), IC_DEVICE)
        for middle in npn["emitters"]:
            sheet.box(METAL2, x + middle - 0.4, mid_top + 0.3, x + middle + 0.4, row + emitter.bottom)
    sheet.box(METAL2, origins[0] + collector.left, mid_top - 0.29, origins[3] + collector.right,
              mid_top + 0.3)
    sheet.strap("mid fingers", METAL2, 0.8 * NX, IC_DEVICE)

    # Q2 BASE FEEDS
    # One Metal1 plate runs under every Q2 base bar and through the gaps, with a stack to the
    # cmims' Metal5 plate in each gap and at each end, so every base is decoupled in place. The
    # middle stack stops at Metal4 and reaches both plates along a Metal4 bridge, which leaves
    # Metal5 between the cmims to the ground column.
    plate_top_q2 = row + base.top
    end_left, end_right = origins[0] + base.left - 2.05, origins[3] + base.right + 2.05
    sheet.box(METAL1, end_left, FEED_FLOOR, end_right, plate_top_q2)
    feeds = [(end_left, end_left + 2.0)]
    feeds += [(x + base.right + 0.425, x + pitch + base.left - 0.425) for x in origins[:3]]
    feeds += [(end_right - 2.0, end_right)]
    for left, right in feeds:
        top = METAL4 if left < centre < right else METAL5
        stack(sheet, METAL1, top, left, FEED_FLOOR, right, plate_top_q2 - 0.04)
    bridge = (centre - 4.2, centre - 2.6, centre + 2.6, centre + 4.2)
    sheet.box(METAL4, bridge[0], FEED_FLOOR, bridge[3], plate_top_q2 - 0.04)
    for left, right in (bridge[:2], bridge[2:]):
        cut_array(sheet, VIA4, left, FEED_FLOOR, right, plate_top_q2 - 0.04)

    # Q2 COLLECTOR
    # Metal2 picks the current up along each collector bar (Metal1 carries only 1 mA/um) and
    # sits 0.68 um above the emitter strap to keep c off mid.
    c_bar_top = row + collector.top + 0.33
    for x in origins:
        sheet.box(METAL1, x + collector.left, row + collector.bottom, x + collector.right, c_bar_top)
        cut_array(sheet, VIA1, x + collector.left, c_bar_top - 0.29, x + collector.right, c_bar_top)
        if x == origins[0]:  # the same for every device
            sheet.cuts("c, Q2 collector to Metal2", VIA1,
                       cut_count(sheet, VIA1, x + collector.left, c_bar_top - 0.29,
                                 x + collector.right, c_bar_top), IC_DEVICE)
    bus_bottom = row + emitter.top + 0.68
    sheet.box(METAL2, origins[0] + collector.left, bus_bottom, origins[3] + collector.right,
              C_BUS_TOP)
    sheet.strap("c bus", METAL2, C_BUS_TOP - bus_bottom, 2 * IC_DEVICE)
    riser = (centre - 1.5, bus_bottom, centre + 1.5, bus_bottom + 5.0)
    stack(sheet, METAL2, TOPMETAL1, *riser)
    record_stack(sheet, "c riser to TopMetal1", METAL2, TOPMETAL1, riser, C_VIA_TARGET)
    sheet.box(TOPMETAL1, centre - 1.47, bus_bottom + 1.0, centre + 1.47, NORTH)
    sheet.strap("c trunk", TOPMETAL1, 2.94, C_VIA_TARGET)
    sheet.label(TOPMETAL1, "c", centre, NORTH - 0.5)

    # VCAS DECOUPLING
    # Each cmim lies over a Q2 pair with its Metal5 plate on vcas, so the base feeds are via
    # stacks a few um tall. The TopMetal1 plate is vss.
    cmim_bottom = FEED_FLOOR
    cmims = [centre - CMIM_GAP / 2 - CMIM_W, centre + CMIM_GAP / 2]
    for left in cmims:
        sheet.place("cmim", {"w": f"{CMIM_W}u", "l": f"{CMIM_L}u"}, left, cmim_bottom)

    # SUBSTRATE RING
    # The ptap1 ring's Metal1 is widened outwards, to 1.5 um on the sides and top. Its south side
    # is strapped to vss near both corners and in the middle, and each side at its foot. The top
    # runs under the cmims' Metal5, so it is reached through the sides.
    ring_left, ring_bottom = west - 1.0, outline.bottom - 1.0
    ring_right, ring_top = east + 1.0, C_BUS_TOP + 1.0
    length = ring_right - ring_left
    height = ring_top - ring_bottom - 1.0
    sheet.place("ptap1", {"w": f"{length:.3f}u", "l": "0.5u"}, ring_left, ring_bottom)
    sheet.place("ptap1", {"w": f"{length:.3f}u", "l": "0.5u"}, ring_left, ring_top - 0.5)
    sheet.place("ptap1", {"w": "0.5u", "l": f"{height:.3f}u"}, ring_left, ring_bottom + 0.5)
    sheet.place("ptap1", {"w": "0.5u", "l": f"{height:.3f}u"}, ring_right - 0.5, ring_bottom + 0.5)
    outer_left, outer_right, outer_top = ring_left - 1.0, ring_right + 1.0, ring_top + 1.0
    for box in ((outer_left, ring_bottom, outer_right, ring_bottom + 0.5),
                (outer_left, ring_top - 0.5, outer_right, outer_top),
                (outer_left, ring_bottom, ring_left + 0.5, outer_top),
                (ring_right - 0.5, ring_bottom, outer_right, outer_top)):
        sheet.box(METAL1, *box)

    # GROUND
    # Each cmim's TopMetal1 plate is joined along its outer and lower edges, and the two meet
    # between the cmims. From there the return runs to the vss pins either side of e straight
    # down the middle on Metal5, under the e tree, and around the east end on TopMetal1.
    strap_west = (ring_left - 4.65, ring_left)
    strap_east = (ring_right, ring_right + 4.65)
    plate_floor = bar_high + TOP_SPACE
    shoulder_top = bar_low - TOP_SPACE
    pin_top = B_TRUNK[0] - SPACE
    outer_west = origins[0] + emitter.left - 0.555 - TOP_SPACE
    outer_east = origins[3] + emitter.right + 0.555 + TOP_SPACE
    e_bar_west, e_bar_east = pairs[0] - 1.0 - TOP_SPACE, pairs[1] + 1.0 + TOP_SPACE
    e_west, e_east = centre - 1.5 - TOP_SPACE, centre + 1.5 + TOP_SPACE
    plate_top = cmim_bottom + 0.08 + CMIM_L - 0.16
    port_clear = port[3] + 0.32 + TOP_SPACE  # the port's TopMetal1 reaches 0.32 um past its box
    for box in ((strap_west[0], port_clear, outer_west, plate_floor),
                (strap_west[0], plate_floor, cmims[0] + 1.0, plate_top),
                (strap_west[0], port_clear, e_bar_west, shoulder_top),
                (spread[0] - 0.3, SOUTH, e_west, pin_top),
                (outer_east, SOUTH, strap_east[1], plate_floor),
                (cmims[1] + CMIM_W - 1.0, plate_floor, strap_east[1], plate_top),
                (e_bar_east, SOUTH, strap_east[1], shoulder_top),
                (e_east, SOUTH, strap_east[1], e_bar - TOP_SPACE),
                (strap_west[0], plate_floor, strap_east[1], cmim_bottom + 0.5),
                (cmims[0] + CMIM_W - 1.0, plate_floor, cmims[1] + 1.0, plate_floor + 3.0)):
        sheet.box(TOPMETAL1, *box)
    sheet.strap("vss bar", TOPMETAL1, e_bar - TOP_SPACE - SOUTH, DIVIDER)

    # Metal5 column between the cmims and between Q1's emitter stacks, widened below them and
    # spread under both pins.
    gap = (cmims[0] + CMIM_W + 0.6 + SPACE, cmims[1] - 0.6 - SPACE)
    stacks = (origins[1] + emitter.right + SPACE, origins[2] + emitter.left - SPACE)
    column_east = 2 * centre - column_west
    for box in ((gap[0], plate_floor - 0.4, gap[1], cmim_bottom + 2.2),
                (stacks[0], emitter.bottom - SPACE - 0.1, stacks[1], plate_floor - 0.4),
                (column_west, pin_top, column_east, emitter.bottom - SPACE),
                (spread[0], SOUTH + 0.3, spread[1], pin_top)):
        sheet.box(METAL5, *box)
    sheet.strap("vss column, narrowest", METAL5,
                round(min(gap[1] - gap[0], stacks[1] - stacks[0], column_east - column_west), 3),
                DIVIDER)
    stack(sheet, METAL5, TOPMETAL1, gap[0] + 0.1, plate_floor + 0.32, gap[1] - 0.1,
          plate_floor + 2.62)
    for left, right in ((spread[0], e_west - 0.3), (e_east + 0.3, spread[1])):
        stack(sheet, METAL5, TOPMETAL1, left, SOUTH + 0.3, right, pin_top - 0.2)
    for x in (e_west - 0.8, e_east + 0.8):
        sheet.label(TOPMETAL1, "vss", x, SOUTH + 0.5)

    # RING STRAPS
    # The stacks on the south side sit inside the ring, 0.5 um from the b plates and 1.2 um
    # from the trunk. Long stacks right beside the trunk added 9.5 fF to b.
    ring_floor = ring_bottom + 0.5
    sheet.box(METAL1, strap_west[0], port_clear + 0.45, ring_left, ring_floor + 6.0)
    sheet.box(METAL1, ring_right, ring_bottom, strap_east[1], ring_floor + 5.3)
    for box in ((strap_west[0] + 0.4, port_clear + 0.45, ring_left + 0.2, ring_floor + 6.0),
                (ring_right - 0.2, -4.0, strap_east[1] - 0.4, ring_floor + 5.3)):
        stack(sheet, METAL1, TOPMETAL1, *box)
    low, high = ring_floor - 0.19, plate_bottom - 0.5
    for left in (ring_left + 0.5, e_bar_west - 3.0, e_bar_east, ring_right - 3.5):
        sheet.box(METAL1, left, low, left + 3.0, high)
        stack(sheet, METAL1, TOPMETAL1, left, low, left + 3.0, high)
    sheet.box(METAL1, centre - 1.7, low, centre + 1.7, high)
    stack(sheet, METAL1, METAL5, centre - 1.7, low, centre + 1.7, high)

    # DIVIDER
    # The tap reaches the east base feed on Metal2, so the 300 ohm leg damps the bases
    # themselves.
    divider = strap_east[1] + 2.4
    lower = SOUTH + 1.1
    upper = lower + 28 + 1.22  # end to end, EXTBlock abutting
    sheet.place("rppd", {"w": "0.5u", "l": "28u"}, divider, lower)
    sheet.place("rppd", {"w": "2u", "l": "2u"}, divider, upper)
    junction = lower + 28.13
    sheet.box(METAL1, divider + 0.02, junction, divider + 0.48, upper - 0.13)
    cut_array(sheet, VIA1, divider + 0.02, junction, divider + 0.48, upper - 0.13)
    sheet.cuts("vcas tap", VIA1, cut_count(sheet, VIA1, divider + 0.02, junction,
                                           divider + 0.48, upper - 0.13), DIVIDER)
    tap_low = FEED_FLOOR + 0.3
    sheet.box(METAL2, divider + 0.02, tap_low, divider + 0.48, upper - 0.13)
    sheet.box(METAL2, feeds[-1][0], tap_low, divider + 6.0, tap_low + 1.2)
    sheet.strap("vcas tap", METAL2, 0.46, DIVIDER)
    stack(sheet, METAL2, TOPMETAL1, divider + 2.0, tap_low - 1.0, divider + 6.0, tap_low + 2.2)
    sheet.label(TOPMETAL1, "vcas", divider + 5.5, tap_low + 0.6)

    # ground end of the lower leg to the east strap
    sheet.box(METAL1, strap_east[0] + 1.0, lower - 0.43, divider + 0.48, lower - 0.13)
    sheet.strap("vss, divider's ground end", METAL1, 0.3, DIVIDER)
    ground_end = (strap_east[0] + 1.0, SOUTH + 0.2, strap_east[1] - 1.0, lower - 0.13)
    sheet.box(METAL1, *ground_end)
    stack(sheet, METAL1, TOPMETAL1, *ground_end)
    record_stack(sheet, "vss, divider's ground end", METAL1, TOPMETAL1, ground_end, DIVIDER)

    # supply end of the upper leg
    supply = upper + 2.13
    sheet.box(METAL1, divider + 0.02, supply, divider + 4.0, supply + 2.5)
    stack(sheet, METAL1, TOPMETAL1, divider + 0.5, supply, divider + 4.0, supply + 2.5)
    sheet.label(TOPMETAL1, "vcc", divider + 3.5, supply + 1.25)

    # MID PORT
    # A thin Metal2 wire from the mid bar's east end to the cell edge, between the vss strap's
    # stacks below and the vcas stack above, far from b and c.
    edge = sheet.top.dbbox().right
    sheet.box(METAL2, origins[3] + collector.right, mid_top, edge, mid_top + 0.3)
    sheet.strap("mid port", METAL2, 0.3, PORT_MA)
    sheet.label(METAL2, "mid", edge - 0.15, mid_top + 0.15)

    return sheet


def draw_cascode_nofill(cascode):
    """No-fill over the whole cascode cell, as a cell of its own laid over it at the origin.

    Fill over the array, its straps, mid, c and the cmims would load the RF nets. The blockage
    is kept out of iselna_cascode itself, because Magic reads datatype 23 as an obstruction:
    with it drawn in the cell, c's extracted capacitance fell from 24.6 to 6.0 fF. The Activ
    blockage leaves out the PCells, which it would hide from Magic, and where the fill rules
    keep filler away anyway."""
    sheet = Sheet("iselna_cascode_nofill")
    extent = cascode.top.dbbox()
    for layer in NOFILL:
        sheet.box(layer, extent.left, extent.bottom, extent.right, extent.top)
    devices = db.Region()
    for instance in cascode.top.each_inst():
        devices += db.Region(instance.bbox())
    blockage = db.Region(extent.to_itype(cascode.layout.dbu)) - devices
    sheet.top.shapes(sheet.layout.layer(*ACTIV_NOFILL)).insert(blockage)

    # The cell is laid over the cascode by hand, so its coverage is checked here.
    cell_area = db.Region(extent.to_itype(cascode.layout.dbu))
    for layer in NOFILL:
        covered = db.Region(sheet.top.shapes(sheet.layout.layer(*layer)))
        if not (cell_area - covered).is_empty():
            raise ValueError(f"no-fill {layer} leaves part of iselna_cascode open")
    if not (blockage & devices).is_empty():
        raise ValueError("Activ no-fill overlaps a PCell")
    return sheet


if __name__ == "__main__":
    cascode = draw_cascode()
    print(cascode.write())
    print(draw_cascode_nofill(cascode).write())
