"""Draws iselna_ptat, the PTAT current reference with its start-up, from the kit's PCells."""

from drawing import (CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PORT_MA,
                     THICK_OXIDE, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, WIDE_SPACE, Sheet,
                     cut_array, cut_count, record_stack, stack)

# GEOMETRY

NPN_PITCH_X, NPN_PITCH_Y = 7.5, 8.0
MOS_Y = 24.5  # bottom of the mirror row's active area
FINGER_PITCH = 3.38  # l = 3u fingers of the kit's pmos
ROW_FINGERS = 10  # one xmout instance a row
ROW_LEFT = 31.8
ROW_BOTTOMS = (4.2, 21.8, 39.4)
ROW_RIGHT = ROW_LEFT + ROW_FINGERS * FINGER_PITCH + 0.3
EAST = ROW_RIGHT + 0.31  # the rows' well edge is the cell's east edge
REFERENCE_NORTH = ROW_BOTTOMS[-1] + 16.0
PG_TRUNK = 30.2  # Metal2, west of the rows
IREF_TRUNK = EAST - 1.7  # Metal3, along the east edge
VCC_STRAPS = (ROW_LEFT + 2.0, ROW_LEFT + 17.0, ROW_LEFT + 30.5)  # Metal4, over the rows
FILTER = {"w": "36u", "l": "36u"}  # xciref, as in circuits/iselna_ptat.sp
FILTER_FEED = (13.0, 29.0)  # y span of the iref stack on the trunk
# x span of xqa's diode straps from its centre: beside the PCell's 0.7 um emitter Metal1 (M1.e),
# inside its collector and base bars
DIODE_STRAP = (0.35 + WIDE_SPACE[METAL1], 0.925)

# WORST CURRENTS
# block_ptat at fast_hot (1.65 V, 85 C) on this cell extracted with rc gave iref 0.399 mA and
# 0.054 mA for xm1, xm2, xmsense and the start-up together, rounded up here.
IREF_MA = 0.40
LEGS_MA = 0.055


def gate_contact(sheet, left, right, bottom):
    """Poly pad with a row of contacts and Metal1, starting at a finger's end."""
    sheet.box(GATPOLY, left, bottom, right, bottom + 0.5)
    count = int((right - left - 0.14 + 0.18) / 0.34)
    start = (left + right) / 2 - (count * 0.34 - 0.18) / 2
    for index in range(count):
        x = start + index * 0.34
        sheet.box(CONT, x, bottom + 0.17, x + 0.16, bottom + 0.33)
    sheet.box(METAL1, left, bottom + 0.07, right, bottom + 0.43)


def output_row(sheet, bottom):
    """One ten-finger xmout instance with its vcc rail, drain bus and gate bar."""
    sheet.place("pmos", {"w": "150u", "l": "3u", "ng": str(ROW_FINGERS)}, ROW_LEFT, bottom)
    for strip in range(ROW_FINGERS + 1):
        x = ROW_LEFT + 0.15 + strip * FINGER_PITCH
        if strip % 2:
            sheet.via("Metal1", "Metal2", x, bottom + 7.5, columns=1, rows=3)
        else:
            sheet.box(METAL1, x - 0.08, bottom - 0.8, x + 0.08, bottom)
    for finger in range(ROW_FINGERS):
        x = ROW_LEFT + 0.34 + finger * FINGER_PITCH
        gate_contact(sheet, x, x + 3.0, bottom + 15.18)

    # gate bar to the pg trunk
    sheet.box(METAL1, PG_TRUNK, bottom + 15.25, ROW_RIGHT - 0.3, bottom + 15.61)
    sheet.via("Metal1", "Metal2", PG_TRUNK + 0.4, bottom + 15.43, columns=1, rows=1)

    # vcc rail, taps and stacks up to the Metal4 straps
    # The taps sit between the stacks, 1.3 um inside the well (NBL.a).
    sheet.box(METAL1, ROW_LEFT - 0.3, bottom - 1.6, ROW_RIGHT, bottom - 0.8)
    for x in (ROW_LEFT + 6.0, ROW_LEFT + 12.0, ROW_LEFT + 23.0):
        sheet.place("ntap1", {}, x, bottom - 1.59)
    for x in VCC_STRAPS:
        stack(sheet, METAL1, METAL4, x - 1.5, bottom - 1.6, x + 1.5, bottom - 0.8)

    # drain bus to the iref trunk
    sheet.box(METAL2, ROW_LEFT + 3.23, bottom + 7.1, EAST, bottom + 7.9)
    cut_array(sheet, VIA2, IREF_TRUNK, bottom + 7.1, EAST, bottom + 7.9)


def draw_ptat():
    sheet = Sheet("iselna_ptat")

    # CORE PAIR
    # Rows at y 0, 8 and 16. The unit device xqa sits in the centre, diode-connected by its own straps.
    for row in range(3):
        y = row * NPN_PITCH_Y
        for column in range(3):
            x = column * NPN_PITCH_X
            sheet.place("npn13G2", {"Nx": 1}, x, y)
            sheet.box(METAL1, x - 0.3, y - 2.6, x + 0.3, y - 1.02)
            if (row, column) == (1, 1):
                inner, outer = DIODE_STRAP
                sheet.box(METAL1, x - outer, y - 1.26, x - inner, y + 1.25)
                sheet.box(METAL1, x + inner, y - 1.26, x + outer, y + 1.25)
                continue
            sheet.box(METAL1, x - 0.3, y + 1.01, x + 0.3, y + 2.8)
            if column != 1:
                stack(sheet, METAL2, METAL3, x - 0.925, y - 0.785, x + 0.925, y + 0.77)

        # base bus to na on the left, collector bus to pg on the right
        sheet.box(METAL1, -4.7, y - 2.6, 2 * NPN_PITCH_X + 0.975, y - 2.0)
        sheet.via("Metal1", "Metal2", -4.3, y - 2.3)
        sheet.box(METAL1, -0.925, y + 2.2, 19.75, y + 2.8)
        sheet.via("Metal1", "Metal2", 19.35, y + 2.5)
        if row != 1:
            sheet.box(METAL2, -0.925, y - 0.3, 2 * NPN_PITCH_X + 0.925, y + 0.3)

    # emitters of the eight side (ne) on Metal3 down the outer columns
    sheet.box(METAL3, -0.4, -0.305, 0.4, 16.305)
    sheet.box(METAL3, 14.6, -0.305, 15.4, 19.2)
    sheet.box(METAL3, 14.6, 18.43, 22.98, 19.25)

    # emitter of xqa to the ground rail
    sheet.via("Metal2", "Metal3", 7.5, 8.0)
    sheet.box(METAL3, 7.1, -4.9, 7.9, 8.0)
    sheet.via("Metal1", "Metal3", 7.5, -4.9)

    # PTAT RESISTOR
    sheet.place("rppd", {"w": "2u", "l": "21.3u"}, 21.0, -3.0)
    sheet.box(METAL1, 21.02, -4.4, 22.98, -3.13)
    # Full via arrays here and on the eight emitters keep the wire in series with the resistor
    # at 9 ohm in the rc extraction, against 13 ohm with 2 x 2 stacks.
    stack(sheet, METAL1, METAL3, 21.02, 18.43, 22.6, 19.25)  # clear of st on Metal2

    # GROUND RAIL AND SUBSTRATE TIES
    # Contacted strips close the array on the west, north and east, the rail's ties on the south.
    sheet.box(METAL1, -6.6, -6.0, 55.7, -4.4)
    for x in (3.0, 12.0, 27.0, 44.0):
        sheet.place("ptap1", {}, x - 0.39, -5.29)
    sheet.place("ptap1", {"w": "0.78u", "l": "25.2u"}, -6.6, -5.29)
    sheet.place("ptap1", {"w": "25u", "l": "0.78u"}, -6.6, 20.3)
    sheet.box(METAL1, -6.46, 19.5, -5.96, 20.9)
    sheet.place("ptap1", {"w": "0.78u", "l": "24.8u"}, 23.6, -5.29)
    sheet.label(METAL1, "vss", -6.3, -5.6)

    # na AND pg COLUMNS
    sheet.box(METAL2, -4.7, -2.6, -3.9, MOS_Y + 10.3)
    sheet.box(METAL2, 18.95, -1.9, 19.75, MOS_Y + 15.74)

    # PMOS MIRROR
    # Units of 15u placed A B B A (xm1a, xm2a, xm2b, xm1b) and centred over the pair.
    mirror_left = NPN_PITCH_X - (4 * 3.68 + 3 * 1.0) / 2
    for index, drain_y in enumerate((5.0, 10.0, 10.0, 5.0)):
        x = mirror_left + index * 4.68
        sheet.place("pmos", {"w": "15u", "l": "3u", "ng": "1"}, x, MOS_Y)
        sheet.box(METAL1, x + 0.07, MOS_Y - 0.8, x + 0.23, MOS_Y)
        sheet.via("Metal1", "Metal2", x + 3.53, MOS_Y + drain_y, columns=1, rows=3)
        gate_contact(sheet, x + 0.34, x + 3.34, MOS_Y + 15.18)
    sheet.box(METAL2, mirror_left + 3.53 - 0.3, MOS_Y + 4.7, 19.75, MOS_Y + 5.3)
    sheet.box(METAL2, -4.7, MOS_Y + 9.7, mirror_left + 2 * 4.68 + 3.83, MOS_Y + 10.3)
    sheet.via("Metal1", "Metal2", 19.35, MOS_Y + 15.43)

    # pg gate bar over the mirror row, on to the trunk
    sheet.box(METAL1, mirror_left + 0.34, MOS_Y + 15.25, PG_TRUNK + 0.8, MOS_Y + 15.61)
    sheet.via("Metal1", "Metal2", PG_TRUNK + 0.4, MOS_Y + 15.43, columns=1, rows=1)

    # START-UP, PMOS SIDE
    inverter_left, sense_left = 21.5, 25.0
    sheet.place("pmosHV", {"w": "1u", "l": "1u", "ng": "1"}, inverter_left, MOS_Y)
    sheet.box(THICK_OXIDE, inverter_left - 0.62, MOS_Y - 0.62, inverter_left + 2.3, MOS_Y + 2.1)
    sheet.box(METAL1, inverter_left + 0.07, MOS_Y - 0.8, inverter_left + 0.23, MOS_Y)
    gate_contact(sheet, inverter_left + 0.34, inverter_left + 1.34, MOS_Y + 1.18)
    sheet.via("Metal1", "Metal2", inverter_left + 0.84, MOS_Y + 1.43, columns=1, rows=1)
    sheet.via("Metal1", "Metal2", inverter_left + 1.53, MOS_Y + 0.5, columns=1, rows=1)

    sheet.place("pmos", {"w": "7.5u", "l": "3u", "ng": "1"}, sense_left, MOS_Y)
    sheet.box(METAL1, sense_left + 0.07, MOS_Y - 0.8, sense_left + 0.23, MOS_Y)
    sheet.via("Metal1", "Metal2", sense_left + 3.53, MOS_Y + 3.75, columns=1, rows=3)
    gate_contact(sheet, sense_left + 0.34, sense_left + 3.34, MOS_Y + 7.68)
    sheet.box(METAL1, sense_left + 0.84, MOS_Y + 7.75, sense_left + 2.84, MOS_Y + 15.61)

    # MIRROR ROW WELL, TAPS AND RAIL
    # The rail drops to the middle output row's rail, under the pg trunk. No tap goes under the
    # thick oxide of xminvp.
    sheet.box(NWELL, -5.8, MOS_Y - 2.9, ROW_LEFT, MOS_Y + 16.0)
    sheet.box(METAL1, -5.5, MOS_Y - 1.6, PG_TRUNK - 0.2, MOS_Y - 0.8)
    sheet.box(METAL1, PG_TRUNK - 1.0, ROW_BOTTOMS[1] - 1.6, PG_TRUNK - 0.2, MOS_Y - 0.8)
    sheet.box(METAL1, PG_TRUNK - 1.0, ROW_BOTTOMS[1] - 1.6, ROW_LEFT, ROW_BOTTOMS[1] - 0.8)
    for x in (-3.0, 15.0):
        sheet.place("ntap1", {}, x, MOS_Y - 1.59)

    # OUTPUT LEG
    # Three rows of ten fingers between the pg trunk on the west and the iref trunk on the east.
    # vcc comes down Metal4 straps to every row's rail, so no finger sees a long Metal1 feed.
    sheet.box(NWELL, PG_TRUNK - 1.2, ROW_BOTTOMS[0] - 2.9, EAST, REFERENCE_NORTH)
    for bottom in ROW_BOTTOMS:
        output_row(sheet, bottom)
    sheet.box(METAL2, PG_TRUNK, ROW_BOTTOMS[0] + 15.0, PG_TRUNK + 0.8, ROW_BOTTOMS[-1] + 15.8)
    sheet.box(METAL3, IREF_TRUNK, ROW_BOTTOMS[0] + 7.1, EAST, ROW_BOTTOMS[-1] + 7.9)
    sheet.label(METAL3, "iref", EAST - 0.3, ROW_BOTTOMS[-1] + 7.5)
    for x in VCC_STRAPS:
        sheet.box(METAL4, x - 1.5, ROW_BOTTOMS[0] - 1.6, x + 1.5, REFERENCE_NORTH)
    sheet.box(METAL4, VCC_STRAPS[0] - 1.5, REFERENCE_NORTH - 3.0, VCC_STRAPS[-1] + 1.5, REFERENCE_NORTH)
    sheet.label(METAL4, "vcc", VCC_STRAPS[1], REFERENCE_NORTH - 0.4)

    # START-UP, NMOS SIDE
    # Drains on the left strips, sources on the right strips down to the ground rail.
    kick_left, inverter_n_left, sink_left, bottom = 26.0, 30.5, 34.0, -2.0
    for left, height, length in ((kick_left, 0.5, 2.0), (inverter_n_left, 1.0, 1.0), (sink_left, 0.5, 20.0)):
        width = length + 0.68
        sheet.place("nmosHV", {"w": f"{height}u", "l": f"{length}u", "ng": "1"}, left, bottom)
        sheet.box(THICK_OXIDE, left - 0.27, bottom - 0.52, left + width + 0.27, bottom + height + 1.02)
        sheet.box(METAL1, left + width - 0.23, -4.4, left + width - 0.07, bottom)
        gate_contact(sheet, left + 0.34, left + 0.34 + length, bottom + height + 0.18)
        sheet.via("Metal1", "Metal2", left + 0.15, bottom + height / 2, columns=1, rows=1)
        if left != sink_left:
            sheet.via("Metal1", "Metal2", left + 0.34 + length / 2, bottom + height + 0.43, columns=1, rows=1)

    # xmsink gate to the lowest row's vcc rail
    sheet.box(METAL1, sink_left + 9.5, bottom + 0.75, sink_left + 10.5, ROW_BOTTOMS[0] - 1.6)

    # pg to xmkick drain
    sheet.box(METAL2, 18.95, -1.9, kick_left + 0.3, -1.6)

    # st from xminvp drain to xminvn drain and xmkick gate
    sheet.box(METAL2, inverter_left + 1.38, 4.7, inverter_left + 1.68, MOS_Y + 0.5)
    sheet.box(METAL2, inverter_left + 1.38, 4.7, kick_left + 1.49, 5.0)
    sheet.box(METAL2, kick_left + 1.19, -1.22, kick_left + 1.49, 5.0)
    sheet.box(METAL2, kick_left + 1.19, -1.22, inverter_n_left + 0.3, -0.92)
    sheet.box(METAL2, inverter_n_left, -1.65, inverter_n_left + 0.3, -0.92)

    # sn from xmsense drain to xminvp gate, xminvn gate and xmsink drain
    sheet.box(METAL2, inverter_left + 0.69, MOS_Y + 1.28, sense_left + 3.68, MOS_Y + 1.58)
    sheet.box(METAL2, sense_left + 3.38, 2.7, sense_left + 3.68, MOS_Y + 3.75)
    sheet.box(METAL2, sense_left + 3.38, 2.7, inverter_n_left + 0.99, 3.0)
    sheet.box(METAL2, inverter_n_left + 0.69, -0.72, inverter_n_left + 0.99, 3.0)
    sheet.box(METAL2, inverter_n_left + 0.69, -0.72, sink_left + 0.3, -0.42)
    sheet.box(METAL2, sink_left, -1.9, sink_left + 0.3, -0.42)

    # IREF FILTER
    # xciref lies over the start-up and the two lower output rows. Its Metal5 plate (vss) reaches
    # down onto the ground rail, where a full stack joins them, and a stack on the trunk carries
    # iref up to a short TopMetal1 link onto the top plate. The plate keeps 0.8 um from the trunk's
    # Metal5 (M5.f) and the TopVia1 column 0.42 um inside the link (TV1.d), so the cell keeps its
    # outline.
    outline = sheet.layout.create_cell("cmim", "SG13_dev", FILTER).dbbox()
    plate = sheet.place("cmim", FILTER, IREF_TRUNK - 0.8 - outline.right, -6.0 - outline.bottom)
    filter_ground = (plate.left, -6.0, 55.7, -4.4)
    stack(sheet, METAL1, METAL5, *filter_ground)
    filter_feed = (IREF_TRUNK, FILTER_FEED[0], EAST, FILTER_FEED[1])
    stack(sheet, METAL3, METAL5, *filter_feed)
    cut_array(sheet, TOPVIA1, IREF_TRUNK, FILTER_FEED[0] + 0.32, EAST - 0.42, FILTER_FEED[1] - 0.32)
    sheet.box(TOPMETAL1, plate.right - 2.0, FILTER_FEED[0], EAST, FILTER_FEED[1])

    # PROBE PORTS
    # pg leaves north from its trunk and na west from its column. sn goes down to the south edge
    # on Metal3, west of the filter's ground stack, which takes Metal1 to Metal5 further east.
    extent = sheet.top.dbbox()
    sheet.box(METAL2, PG_TRUNK + 0.25, ROW_BOTTOMS[-1] + 15.8, PG_TRUNK + 0.55, extent.top)
    sheet.label(METAL2, "pg", PG_TRUNK + 0.4, extent.top - 0.1)
    sheet.box(METAL2, extent.left, MOS_Y + 9.85, -4.7, MOS_Y + 10.15)
    sheet.label(METAL2, "na", extent.left + 0.15, MOS_Y + 10.0)
    sense_drain = sense_left + 3.53
    sheet.via("Metal2", "Metal3", sense_drain, 2.85, columns=1, rows=1)
    sheet.box(METAL3, 25.2, 2.7, sense_drain, 3.0)
    sheet.box(METAL3, 25.2, extent.bottom, 25.5, 3.0)
    sheet.label(METAL3, "sn", 25.35, extent.bottom + 0.15)

    # STRAP RECORDS
    # A row's rail, bus and vias are taken to carry the whole row, a Metal4 strap the whole cell.
    row_current = round(IREF_MA / len(ROW_BOTTOMS), 3)
    finger_pair = round(IREF_MA / (len(ROW_BOTTOMS) * ROW_FINGERS / 2), 3)
    leg = LEGS_MA / 2
    rail = ROW_BOTTOMS[0] - 1.6, ROW_BOTTOMS[0] - 0.8
    strap = VCC_STRAPS[0] - 1.5, VCC_STRAPS[0] + 1.5
    bus = ROW_BOTTOMS[0] + 7.1, ROW_BOTTOMS[0] + 7.9
    sheet.strap("vcc north rail", METAL4, 3.0, IREF_MA + LEGS_MA)
    sheet.strap("vcc strap over the output rows", METAL4, 3.0, IREF_MA + LEGS_MA)
    sheet.strap("vcc rail of an output row", METAL1, 0.8, row_current)
    for cut in (VIA1, VIA2, VIA3):
        sheet.cuts("vcc stack onto an output row's rail", cut,
                   cut_count(sheet, cut, strap[0], rail[0], strap[1], rail[1]), row_current)
    sheet.strap("output source strip, two fingers", METAL1, 0.16, finger_pair)
    sheet.cuts("output drain strip to its bus", VIA1, 3, finger_pair)
    sheet.strap("iref bus of an output row", METAL2, 0.8, row_current)
    sheet.cuts("iref bus onto the trunk", VIA2,
               cut_count(sheet, VIA2, IREF_TRUNK, bus[0], EAST, bus[1]), row_current)
    sheet.strap("iref trunk", METAL3, 1.7, IREF_MA)
    sheet.strap("vcc rail of the mirror row", METAL1, 0.8, LEGS_MA)
    sheet.strap("mirror drain straps", METAL2, 0.6, leg)
    sheet.cuts("mirror drain vias", VIA1, 3, leg)
    sheet.strap("pg and na columns", METAL2, 0.8, leg)
    sheet.strap("ne and xqa emitter straps", METAL3, 0.8, leg)
    sheet.strap("xqa diode strap, one taken alone", METAL1,
                round(DIODE_STRAP[1] - DIODE_STRAP[0], 3), leg)
    for cut in (VIA1, VIA2):
        sheet.cuts("PTAT resistor head stack", cut,
                   cut_count(sheet, cut, 21.02, 18.43, 22.6, 19.25), leg)
    for cut in (VIA1, VIA2):
        sheet.cuts("xqa emitter stack onto the ground rail", cut, 4, leg)
    sheet.strap("vss rail", METAL1, 1.6, LEGS_MA)

    # The filter's stacks run along the trunk and the rail and share their current, so each is
    # taken to carry all of it, though the cmim itself carries none.
    record_stack(sheet, "iref stack to the filter cmim", METAL3, TOPMETAL1, filter_feed, IREF_MA)
    record_stack(sheet, "vss stack under the filter cmim", METAL1, METAL5, filter_ground, LEGS_MA)

    # probe ports
    for port in ("pg", "na"):
        sheet.strap(f"{port} port", METAL2, 0.3, PORT_MA)
    sheet.strap("sn port", METAL3, 0.3, PORT_MA)
    sheet.cuts("sn port", VIA2, 1, PORT_MA)

    return sheet


if __name__ == "__main__":
    print(draw_ptat().write())
