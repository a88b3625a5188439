"""Draws iselna_cascode, iselna_mirror and iselna_ptat from the kit's SG13_dev PCells."""

import os
import sys
from pathlib import Path

KLAYOUT_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

OUT = Path("build/gds")  # relative, since signoff plants faults in a copy of the tree

# LAYERS
GATPOLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
METAL4, METAL5, TOPMETAL1 = (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4, METAL5: TOPVIA1}
PIN_TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25),
            METAL5: (67, 25), TOPMETAL1: (126, 25)}

# DC CURRENT DENSITY
# The kit's tech LEF, in mA per um of width and mA a cut. Every strap and via array that
# carries bias current is recorded with its worst current (fast_hot, 1.65 V) and must stay
# within MARGIN of these.
DENSITY = {METAL1: 1.0, METAL2: 2.0, METAL3: 2.0, METAL4: 2.0, METAL5: 2.0, TOPMETAL1: 15.0}
CUT_CURRENT = {VIA1: 0.4, VIA2: 0.4, VIA3: 0.4, VIA4: 0.4, TOPVIA1: 1.4}
MARGIN = 0.8
LAYER_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4",
               METAL5: "Metal5", TOPMETAL1: "TopMetal1", VIA1: "Via1", VIA2: "Via2",
               VIA3: "Via3", VIA4: "Via4", TOPVIA1: "TopVia1"}


# DRAWING

class Sheet:
    """One top cell, with coordinates in um."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name
        self.straps = []  # (wire, layer, width um or cut count, worst current mA, use of the limit)

    def place(self, pcell, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """One kit PCell at (x, y); returns its bounding box in um."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"SG13_dev has no PCell {pcell}")
        transform = db.DCplxTrans(1.0, rotation, mirror, x, y)
        instance = self.top.insert(db.DCellInstArray(cell.cell_index(), transform))
        return instance.dbbox()

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def via(self, bottom, top, x, y, columns=2, rows=2):
        """Via stack from layer name bottom to top, centred on (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
                  "vt1_columns": columns, "vt1_rows": rows}
        cell = self.layout.create_cell("via_stack", "SG13_dev", params)
        centre = cell.dbbox().center()
        self.top.insert(db.DCellInstArray(cell.cell_index(),
                                          db.DTrans(x - centre.x, y - centre.y)))
        return cell.dbbox().moved(x - centre.x, y - centre.y)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*PIN_TEXT[layer])).insert(db.DText(text, x, y))

    def strap(self, wire, layer, width, current):
        """Record a wire of the given width (um) carrying current (mA) at worst."""
        self._record(wire, layer, width, current, DENSITY[layer] * width)

    def cuts(self, wire, layer, count, current):
        """Record a via array of count cuts carrying current (mA) at worst."""
        self._record(wire, layer, count, current, CUT_CURRENT[layer] * count)

    def _record(self, wire, layer, size, current, limit):
        use = current / limit
        if use > MARGIN:
            raise ValueError(f"{self.name} {wire}: {current} mA on {size} of "
                             f"{LAYER_NAMES[layer]} is {use:.0%} of the kit's limit")
        self.straps.append((wire, layer, size, current, use))

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.name}.gds"
        self.layout.write(str(path))
        return path


def snap(value):
    return round(value / 0.005) * 0.005


def cut_array(sheet, cut, left, bottom, right, top):
    """Fill a box with vias of one layer; returns the bounding box of the cuts."""
    size, space, margin = (0.42, 0.42, 0.1) if cut == TOPVIA1 else (0.19, 0.22, 0.05)

    def count(length, gap):
        return int((length - 2 * margin + gap) / (size + gap) + 1e-6)

    columns, rows = count(right - left, space), count(top - bottom, space)
    across = space
    if cut != TOPVIA1 and columns > 3 and rows > 3:
        # Arrays beyond 3 x 3 need 0.29 um in one direction (Vn.b1), taken along x.
        across = 0.29
        columns = count(right - left, across)
    x0 = snap(left + (right - left - columns * (size + across) + across) / 2)
    y0 = snap(bottom + (top - bottom - rows * (size + space) + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + across), y0 + row * (size + space)
            sheet.box(cut, x, y, x + size, y + size)
    return x0, y0, x + size, y + size


def cut_count(sheet, cut, left, bottom, right, top):
    """Cuts of one via layer drawn inside a box."""
    area = db.Region(db.DBox(left, bottom, right, top).to_itype(sheet.layout.dbu))
    cuts = db.Region(sheet.top.shapes(sheet.layout.layer(*cut)))
    return (cuts & area).count()


def stack(sheet, low, high, left, bottom, right, top):
    """Metal boxes from layer low to high over one footprint, with full via arrays.

    TopMetal1 is sized to enclose its TopVia1 array by 0.42 um rather than to the footprint."""
    layers = STACK[STACK.index(low):STACK.index(high) + 1]
    for layer in layers:
        if layer != TOPMETAL1:
            sheet.box(layer, left, bottom, right, top)
    for layer in layers[:-1]:
        cuts = cut_array(sheet, CUTS[layer], left, bottom, right, top)
    if high == TOPMETAL1:
        sheet.box(TOPMETAL1, cuts[0] - 0.42, cuts[1] - 0.42, cuts[2] + 0.42, cuts[3] + 0.42)


# CASCODE

NX = 5                 # emitters of every Q1 and Q2 instance
EMITTER_PITCH = 1.85
RING_OVERLAP = 0.9     # neighbours share one guard ring: 0.5 um of Activ and its pSD enclosure
SOUTH, NORTH = -11.6, 28.1
B_TRUNK = (-10.6, -7.6)    # y span of the b trunk to the west edge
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


def record_stack(sheet, wire, low, high, box, current):
    """Record every via level of a stack from layer low to high over one footprint."""
    layers = STACK[STACK.index(low):STACK.index(high)]
    for layer in layers:
        sheet.cuts(wire, CUTS[layer], cut_count(sheet, CUTS[layer], *box), current)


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
    # cell centre, so the four devices see the same strap. The trunk leaves the centre on its
    # own and runs west on Metal2 to Metal5 in parallel, under the e trunk and the vss strap.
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
    sheet.box(METAL2, centre - 1.25, B_TRUNK[1], centre + 1.25, bar_bottom)
    port_west = west - 12.85
    for layer in (METAL2, METAL3, METAL4, METAL5):
        sheet.box(layer, port_west, B_TRUNK[0], centre + 1.25, B_TRUNK[1])
    for cut in (VIA2, VIA3, VIA4):
        cut_array(sheet, cut, port_west, B_TRUNK[0], centre + 1.25, B_TRUNK[1])
    sheet.strap("b trunk", METAL2, B_TRUNK[1] - B_TRUNK[0], IB_TOTAL)
    stack(sheet, METAL5, TOPMETAL1, port_west, B_TRUNK[0], port_west + 5.0, B_TRUNK[1])
    sheet.label(TOPMETAL1, "b", port_west + 0.5, sum(B_TRUNK) / 2)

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
    # cmims' Metal5 plate in each gap and at each end, so every base is decoupled in place.
    plate_top_q2 = row + base.top
    end_left, end_right = origins[0] + base.left - 2.05, origins[3] + base.right + 2.05
    sheet.box(METAL1, end_left, FEED_FLOOR, end_right, plate_top_q2)
    feeds = [(end_left, end_left + 2.0)]
    feeds += [(x + base.right + 0.425, x + pitch + base.left - 0.425) for x in origins[:3]]
    feeds += [(end_right - 2.0, end_right)]
    for left, right in feeds:
        stack(sheet, METAL1, METAL5, left, FEED_FLOOR, right, plate_top_q2 - 0.04)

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
    # stacks a few um tall. The TopMetal1 plate is vss and runs down both sides to the south
    # edge, where the cell's ground meets Le's.
    cmim_bottom = FEED_FLOOR
    cmims = [centre - CMIM_GAP / 2 - CMIM_W, centre + CMIM_GAP / 2]
    for left in cmims:
        sheet.place("cmim", {"w": f"{CMIM_W}u", "l": f"{CMIM_L}u"}, left, cmim_bottom)
    sheet.box(METAL5, cmims[0] + CMIM_W, cmim_bottom - 0.6, cmims[1], row + 0.8)

    # SUBSTRATE RING
    ring_left, ring_bottom = west - 1.0, outline.bottom - 1.0
    ring_right, ring_top = east + 1.0, C_BUS_TOP + 1.0
    length = ring_right - ring_left
    height = ring_top - ring_bottom - 1.0
    sheet.place("ptap1", {"w": f"{length:.3f}u", "l": "0.5u"}, ring_left, ring_bottom)
    sheet.place("ptap1", {"w": f"{length:.3f}u", "l": "0.5u"}, ring_left, ring_top - 0.5)
    sheet.place("ptap1", {"w": "0.5u", "l": f"{height:.3f}u"}, ring_left, ring_bottom + 0.5)
    sheet.place("ptap1", {"w": "0.5u", "l": f"{height:.3f}u"}, ring_right - 0.5, ring_bottom + 0.5)
    for left, bottom, right, top in ((ring_left, ring_bottom, ring_right, ring_bottom + 0.5),
                                     (ring_left, ring_top - 0.5, ring_right, ring_top),
                                     (ring_left, ring_bottom, ring_left + 0.5, ring_top),
                                     (ring_right - 0.5, ring_bottom, ring_right, ring_top)):
        sheet.box(METAL1, left, bottom, right, top)

    # VSS STRAPS
    strap_west = (ring_left - 4.65, ring_left)
    strap_east = (ring_right, ring_right + 4.65)
    for left, right in (strap_west, strap_east):
        sheet.box(TOPMETAL1, left, SOUTH, right, cmim_bottom + 1.1)
        for bottom in (ring_bottom + 0.6, ring_bottom + 3.6):
            sheet.box(METAL1, left, bottom, right, bottom + 2.4)
            stack(sheet, METAL1, TOPMETAL1, left + 0.6, bottom, right - 0.6, bottom + 2.4)
        sheet.label(TOPMETAL1, "vss", (left + right) / 2, SOUTH + 0.5)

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
    sheet.box(METAL1, strap_east[0] + 1.0, SOUTH + 0.2, strap_east[1] - 1.0, lower - 0.13)
    stack(sheet, METAL1, TOPMETAL1, strap_east[0] + 1.0, SOUTH + 0.2, strap_east[1] - 1.0,
          lower - 0.13)

    # supply end of the upper leg
    supply = upper + 2.13
    sheet.box(METAL1, divider + 0.02, supply, divider + 4.0, supply + 2.5)
    stack(sheet, METAL1, TOPMETAL1, divider + 0.5, supply, divider + 4.0, supply + 2.5)
    sheet.label(TOPMETAL1, "vcc", divider + 3.5, supply + 1.25)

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


# end of cascode


# MIRROR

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


def pcell_pins(sheet, pcell, params, transform):
    """The PCell's pin shapes (Metal1 8/2, Metal2 10/2) in the top cell, lowest first."""
    cell = sheet.layout.create_cell(pcell, "SG13_dev", params)
    boxes = {}
    for layer in ((8, 2), (10, 2)):
        found = cell.begin_shapes_rec(sheet.layout.layer(*layer))
        shapes = []
        while not found.at_end():
            shapes.append(found.shape().dbbox().transformed(found.dtrans()).transformed(transform))
            found.next()
        boxes[layer] = sorted(shapes, key=lambda box: box.bottom)
    return boxes


def box_edges(box):
    return box.left, box.bottom, box.right, box.top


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
    sheet.box(METAL2, base.left, base.bottom, right, base.top + 0.4)
    sheet.box(METAL2, left, base.bottom, right, top)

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


# end of mirror


# REFERENCE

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
                sheet.box(METAL1, x - 0.925, y - 1.26, x - 0.55, y + 1.25)
                sheet.box(METAL1, x + 0.55, y - 1.26, x + 0.925, y + 1.25)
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

    return sheet


# end of reference


# ALL CELLS


def strap_table(sheets):
    """The datasheet's current-density table, as reStructuredText."""
    lines = [".. Generated by layout/iselna_layout.py --straps (make straps-table); do not edit.",
             "", ".. list-table::", "   :header-rows: 1", "",
             "   * - cell", "     - wire", "     - layer", "     - width or cuts",
             "     - worst current", "     - density", "     - share of the limit"]
    for sheet in sheets:
        for wire, layer, size, current, use in sheet.straps:
            cut = layer in CUT_CURRENT
            lines += [f"   * - {sheet.name}", f"     - {wire}", f"     - {LAYER_NAMES[layer]}",
                      f"     - {size} cuts" if cut else f"     - {size:g} um",
                      f"     - {current:g} mA",
                      f"     - {current / size:.3g} mA a cut" if cut
                      else f"     - {current / size:.3g} mA/um",
                      f"     - {use:.0%}"]
    return "\n".join(lines) + "\n"


def main(arguments):
    drawers = {"iselna_cascode": draw_cascode, "iselna_mirror": draw_mirror,
               "iselna_ptat": draw_ptat}
    table = "--straps" in arguments
    names = [name for name in arguments if name != "--straps"] or list(drawers)
    sheets = [drawers[name]() for name in names]
    if table:
        print(strap_table(sheets), end="")
        return
    for sheet in sheets:
        print(sheet.write())
        if sheet.name == "iselna_cascode":
            print(draw_cascode_nofill(sheet).write())


if __name__ == "__main__":
    main(sys.argv[1:])
