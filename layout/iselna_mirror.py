"""Draws iselna_mirror, the bias mirror's replica and base resistor row, from the kit's PCells."""

import klayout.db as db

from drawing import (METAL1, METAL2, METAL3, VIA1, VIA2, WIDE_SPACE, Sheet, box_edges,
                     cut_array, pcell_pins, snap)

# GEOMETRY

REPLICA = {"Nx": 1}  # xqr1
UNIT = {"w": "0.5u", "l": "3.6u"}  # RB and every replica base unit
UNIT_PITCH = 0.8
EMITTER_RESISTOR = {"w": "9u", "l": "0.5u"}  # xre, as in circuits/iselna_mirror.sp
BLEED = {"w": "0.5u", "l": "22.89u", "b": 15, "ps": "0.18u"}  # xrbleed
TIE_WIDTH = 0.78  # width of one ptap1 strip of the replica's tie ring
PSD_SPACE = 0.34  # pSD.b (0.31) between the replica's pSD and the ring's, with the ring's overhang

# WORST CURRENTS
# mA at fast_hot, 1.65 V and 85 C: the bias bench's 12 us ramp on signoff/iselna_mirror.toml
# (mirror extracted with rc, reference schematic), read at its end. iref is 0.400 mA, of which the
# replica's collector takes 0.396 mA and RB 8.4 uA (Q1's base current). The base chain takes 0.4 uA
# and the bleed adds 4.2 uA, so the Metal3 link carries at most 8.8 uA.
REPLICA_MA = 0.40
RB_MA = 0.0084
LINK_MA = 0.0088

# Row of RB and the replica's base units, west to east. RB sits in the middle, so it shares the
# centroid of the twenty units and the two ends fall on base units.
RESISTOR_ROW = ([f"xrr{unit}" for unit in range(20, 10, -1)] + ["xrb"]
                + [f"xrr{unit}" for unit in range(1, 11)])
RB_INDEX = RESISTOR_ROW.index("xrb")



def head_cuts(sheet, head, cut_layers, reach=0.0):
    """Single cuts centred on a resistor head, with metal pads over it, lengthened by reach
    (negative: downwards) to meet the least metal area."""
    left, bottom, right, top = head
    x, y = (left + right) / 2, (bottom + top) / 2
    if reach > 0:
        top += reach
    else:
        bottom += reach
    metals = {VIA1: METAL2, VIA2: METAL3}
    for cut in cut_layers:
        sheet.box(cut, snap(x - 0.095), snap(y - 0.095), snap(x + 0.095), snap(y + 0.095))
        sheet.box(metals[cut], left, bottom, right, top)


def counted_cut_array(sheet, cut, left, bottom, right, top):
    """cut_array, returning the number of cuts it drew."""
    shapes = sheet.top.shapes(sheet.layout.layer(*cut))
    before = shapes.size()
    cut_array(sheet, cut, left, bottom, right, top)
    return shapes.size() - before


def draw_mirror():
    sheet = Sheet("iselna_mirror")

    # REPLICA
    # Flipped about x, so the collector faces the south edge where iref arrives and the base
    # faces the row. The emitter stays along y, as in Q1.
    flip = db.DCplxTrans(1.0, 0, True, 0.0, 0.0)
    outline = sheet.layout.create_cell("npn13G2", "SG13_dev", REPLICA).dbbox().transformed(flip)
    replica_x = 0.4 + TIE_WIDTH + PSD_SPACE - outline.left
    replica_y = 0.6 + TIE_WIDTH + PSD_SPACE - outline.bottom
    flip = db.DCplxTrans(1.0, 0, True, replica_x, replica_y)
    sheet.place("npn13G2", REPLICA, replica_x, replica_y, mirror=True)  # xqr1
    pins = pcell_pins(sheet, "npn13G2", REPLICA, flip)
    collector, base = pins[(8, 2)]
    emitter = pins[(10, 2)][0]

    # TIE RING
    # Four abutting ptap1 strips, contacted all round and strapped on Metal1 to vss. The
    # replica's pins leave across it on Metal2.
    west = replica_x + outline.left - PSD_SPACE - TIE_WIDTH
    east = replica_x + outline.right + PSD_SPACE + TIE_WIDTH
    south = replica_y + outline.bottom - PSD_SPACE - TIE_WIDTH
    north = replica_y + outline.top + PSD_SPACE + TIE_WIDTH
    inner_south, inner_north = south + TIE_WIDTH, north - TIE_WIDTH
    strips = [(west, south, east, inner_south), (west, inner_north, east, north),
              (west, inner_south, west + TIE_WIDTH, inner_north),
              (east - TIE_WIDTH, inner_south, east, inner_north)]
    for left, bottom, right, top in strips:
        size = {"w": f"{right - left:.2f}u", "l": f"{top - bottom:.2f}u"}
        sheet.place("ptap1", size, left, bottom)
        sheet.box(METAL1, left, bottom, right, top)

    # EMITTER RESISTOR
    re_x, re_y = east + 0.84, 1.6
    re_box = sheet.place("rppd", EMITTER_RESISTOR, re_x, re_y)  # xre
    heads = pcell_pins(sheet, "rppd", EMITTER_RESISTOR, db.DCplxTrans(re_x, re_y))[(8, 2)]
    vss_head, emit_head = (box_edges(box) for box in heads)
    re_right = vss_head[2] + 0.02

    # GROUND
    # The rail takes the ring's south strip and xre's south head down to the south edge.
    rail = vss_head[3] - 0.09
    sheet.box(METAL1, west, 0.0, re_right, rail)
    sheet.label(METAL1, "vss", re_x + 1.0, 0.3)
    sheet.strap("xre to vss", METAL1, vss_head[2] - vss_head[0], REPLICA_MA)
    sheet.strap("vss rail", METAL1, rail, REPLICA_MA)

    # COLLECTOR AND IREF
    # iref comes in on Metal2 straight up from the south edge into the collector bar.
    iref_left, iref_right = collector.left, collector.right
    sheet.box(METAL1, iref_left, collector.bottom - 0.9, iref_right, collector.top)
    cuts = counted_cut_array(sheet, VIA1, iref_left, collector.bottom - 0.9, iref_right,
                             collector.top)
    sheet.box(METAL2, iref_left, 0.0, iref_right, collector.top)
    sheet.label(METAL2, "iref", replica_x, 0.3)
    sheet.strap("iref into the replica collector", METAL2, iref_right - iref_left, REPLICA_MA)
    sheet.strap("replica collector bar", METAL1, iref_right - iref_left, REPLICA_MA)
    sheet.cuts("replica collector", VIA1, cuts, REPLICA_MA)

    # EMITTER
    # The PCell's Metal2 strap runs on east over the ring, down the gap and over xre. The plate
    # covers xre's body as well as its head: a plate as narrow as the head put 3.6 ohm of wire
    # in series with xre in the rc extraction.
    plate = (east - TIE_WIDTH, re_y - 0.4, re_right, emit_head[3] + 0.07)
    sheet.box(METAL2, emitter.right, emitter.bottom, re_x + 0.3, emitter.top)
    sheet.box(METAL2, east - TIE_WIDTH, plate[1], re_x + 0.3, emitter.top)
    sheet.box(METAL2, *plate)
    cuts = counted_cut_array(sheet, VIA1, *emit_head)
    sheet.strap("replica emitter to xre", METAL2, plate[3] - plate[1], REPLICA_MA)
    sheet.cuts("xre emitter head", VIA1, cuts, REPLICA_MA)

    # BASE RESISTOR ROW
    # All 21 units in one orientation at one pitch, their EXTBlock abutting xre's. The chain runs
    # from RB's iref head east to the end, jumps on Metal3 to the unit west of RB and runs west
    # to the base at the west end.
    unit_outline = sheet.layout.create_cell("rppd", "SG13_dev", UNIT).dbbox()
    row_x, row_y = re_x + 0.5, re_box.top - unit_outline.bottom
    for index in range(len(RESISTOR_ROW)):
        sheet.place("rppd", UNIT, row_x + index * UNIT_PITCH, row_y)
    unit_heads = pcell_pins(sheet, "rppd", UNIT, db.DCplxTrans(row_x, row_y))[(8, 2)]

    def head(index, top):
        return box_edges(unit_heads[1 if top else 0].moved(index * UNIT_PITCH, 0.0))

    last = len(RESISTOR_ROW) - 1
    north_pairs = list(range(1, RB_INDEX - 1, 2)) + list(range(RB_INDEX, last, 2))
    south_pairs = list(range(0, RB_INDEX, 2)) + list(range(RB_INDEX + 1, last + 1, 2))
    for pairs, top in ((north_pairs, True), (south_pairs, False)):
        for index in pairs:
            left, bottom, _, top_edge = head(index, top)
            sheet.box(METAL1, left, bottom, head(index + 1, top)[2], top_edge)

    # jump from the east end to the unit west of RB
    for index in (RB_INDEX - 1, last):
        head_cuts(sheet, head(index, True), (VIA1, VIA2), 0.2)
    north_heads = head(0, True)[1]
    jump = (head(RB_INDEX - 1, True)[0], north_heads, head(last, True)[2], north_heads + 0.5)
    sheet.box(METAL3, *jump)

    # BASE
    left, bottom, right, top = head(0, True)
    head_cuts(sheet, head(0, True), (VIA1,))
    sheet.box(METAL1, base.left, base.bottom, base.right, base.top + 0.4)
    cut_array(sheet, VIA1, base.left, base.bottom, base.right, base.top + 0.4)
    floor = emitter.top + WIDE_SPACE[METAL2]  # above the PCell's 1.5 um wide emitter strap
    sheet.box(METAL2, base.left, floor, right, base.top + 0.4)
    sheet.box(METAL2, left, floor, right, top)
    # the chain's current is within the link's
    sheet.strap("base chain into the replica base", METAL2,
                round(min(base.top + 0.4 - floor, right - left), 3), LINK_MA)

    # BIAS
    # RB's south head goes down to the south edge on Metal3, over xre and the rail.
    left, bottom, right, top = head(RB_INDEX, False)
    head_cuts(sheet, head(RB_INDEX, False), (VIA1, VIA2), 0.2)
    sheet.box(METAL3, left, 0.0, right, top)
    sheet.label(METAL3, "bias", (left + right) / 2, 0.3)
    sheet.strap("bias from RB", METAL3, right - left, RB_MA)
    sheet.cuts("bias from RB", VIA1, 1, RB_MA)
    sheet.cuts("bias from RB", VIA2, 1, RB_MA)

    # IREF TO THE ROW AND THE BLEED
    # RB's and xrr1's shared north head rises on Metal1 under the jump, and a Metal3 link joins
    # it, the bleed and the collector strap over the replica.
    riser = head(RB_INDEX, True)[2] - 0.1
    link_y = north_heads + 1.3
    sheet.box(METAL1, riser, north_heads, riser + 0.5, link_y + 0.5)
    head_cuts(sheet, (riser, link_y, riser + 0.5, link_y + 0.5), (VIA1, VIA2))
    sheet.box(METAL3, replica_x - 0.25, link_y, riser + 0.5, link_y + 0.5)
    spine = collector.bottom - 0.9
    head_cuts(sheet, (replica_x - 0.25, spine, replica_x + 0.25, spine + 0.5), (VIA2,))
    sheet.strap("iref to RB and the base chain", METAL3, 0.5, LINK_MA)
    sheet.cuts("iref to RB and the base chain", VIA1, 1, LINK_MA)
    sheet.cuts("iref to RB and the base chain", VIA2, 1, LINK_MA)

    # BLEED
    # The PCell's l is the length of one stripe, not of the whole resistor. Sixteen stripes of
    # 22.89 um and their fifteen bends extract as 384 um, which is the schematic's length.
    bleed_x, bleed_y = 0.85, north + 0.83
    sheet.place("rppd", BLEED, bleed_x, bleed_y, rotation=90, mirror=True)  # xrbleed
    turn = db.DCplxTrans(1.0, 90, True, bleed_x, bleed_y)
    low_head, high_head = (box_edges(box) for box in pcell_pins(sheet, "rppd", BLEED, turn)[(8, 2)])
    head_cuts(sheet, low_head, (VIA1, VIA2), -0.2)
    sheet.box(METAL3, low_head[0], low_head[1], replica_x + 0.25, low_head[3])
    sheet.box(METAL3, replica_x - 0.25, spine, replica_x + 0.25, low_head[3])
    sheet.box(METAL1, 0.0, high_head[1], high_head[2], high_head[3])
    sheet.label(METAL1, "vcas", 0.15, (high_head[1] + high_head[3]) / 2)

    # UNUSED SUPPLY
    sheet.box(METAL1, re_right + 1.0, 0.0, re_right + 1.5, 0.5)
    sheet.label(METAL1, "vcc", re_right + 1.25, 0.25)

    return sheet


if __name__ == "__main__":
    print(draw_mirror().write())
