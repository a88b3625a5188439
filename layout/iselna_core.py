"""Draws the hard macro iselna_core with its no-fill, its LEF abstract and the delivery cell."""

import os
from pathlib import Path

import klayout.db as db

from drawing import (LAYER_NAMES, METAL1, METAL2, METAL3, METAL4, METAL5, OUT, PIN_TEXT, PORT_MA,
                     TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Sheet, cut_array, cut_count,
                     pcell_pins, record_stack, stack)

# GEOMETRY
# The macro's lower-left corner is the origin. Every block is placed from its own bounding box
# and port labels, read from build/gds when this script runs.

RING = 1.0                 # ptap1 ring along the macro's edge
EDGE = 0.05                # ring inset, so no implant crosses the macro's edge
TIE_INSET = (0.32, 0.98)   # footprint of a stack on the ring, from the macro's edge
TRACK_A = (1.3, 1.8)       # iref eastwards on Metal2; bias westwards on Metal3 (0.3 um of it)
TRACK_B = (2.1, 2.6)       # the mirror's unused vcc on Metal2
FLOOR = 3.0                # bottom of the cascode, the mirror and the reference
CIN_ORIGIN = (6.0, 6.0)    # lower-left corner of Cin's MIM
HEIGHT = 83.5              # xcdampa and xcdampb, one above the other
CDAMP_BOTTOM = 1.2         # xcdampa's lower MIM edge
HALF_GAP = 1.2             # between xcdampa and xcdampb, so their Metal5 plates merge
GAP_WIDTH = 13.5           # between the mirror and xcdampa: vss_load bus and xrdamp
XCDEC_BOTTOM = 45.0        # xcdec's lower MIM edge, its plate just under Lc's vcc pin
BUS_TOP = 25.5             # top of the load bus on TopMetal1
BRIDGE = (50.0, 70.0)      # supply from xcdampb's plate to xcdec's on TopMetal1
VCC_JOIN = (31.0, 34.0)    # the cascode's and the mirror's vcc onto xcdampa's plate
VCC_LINE = (HEIGHT - 2.2, HEIGHT - 1.4)  # vcc on Metal2 from Lc's vcc pin to the west edge
C1_DEPTH = 4.0             # C1's upper MIM edge under the north edge
GROUND_STRAP = 6.0         # from the vss pin west of rf_out down to the cascode's ground

TM1_SPACE = 1.64
M5_SPACE = 0.6             # Metal5 beside a plate wider than 10 um (Mn.f)
SHEET_WIDTH = 28.0         # xcdec's ground sheet, under the 30 um that needs slits (Slt.c)
MIM_ENCLOSURE = 0.6        # Metal5 beyond the MIM
PLATE_INSET = 0.275        # TopMetal1 plate inside the MIM
C_WIDTH = 2.0              # c and rf_out
RF_IN_WIDTH = 3.0
RF_IN_GAP = 2.0

CIN = {"w": "62.4u", "l": "62.4u"}
C1 = {"w": "8.11u", "l": "8.11u"}
C2 = {"w": "3.51u", "l": "3.51u"}
XCDEC = {"w": "36u", "l": "36u"}
XCDAMP_HALF = {"w": "80u", "l": "40u"}
XRC = {"w": "1u", "l": "0.8u"}
XR2 = {"w": "78u", "l": "0.5u"}
XRSH = {"w": "0.5u", "l": "0.725u"}
XRDAMP = {"w": "20u", "l": "0.5u"}

METAL_NOFILL = [(8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
POLY_NOFILL, ACTIV_NOFILL = (5, 23), (1, 23)
LEF_OUT = Path("build/lef")

# KEEP-OUT BOXES
# Square spirals on TopMetal2 (3 um thick), 6 um turns and 2 um spaces. Lb and Lc from the
# modified Wheeler formula L = 2.34 mu0 n^2 d_avg / (1 + 2.75 rho): 68 um gives 371 pH, 62 um
# 313 pH. Le from the partial inductances of a square loop (Grover): four sides less the
# opposite pairs' mutual inductance give 38.8 pH at 26 um between centre lines, 32 um outside
# (36 um outside would give 48 pH). Each box leaves at least 6 um round its spiral.
INDUCTORS = {"Lb": {"pH": 369, "turns": 2, "outer": 68.0, "box": 80.0},
             "Lc": {"pH": 307, "turns": 2, "outer": 62.0, "box": 75.0},
             "Le": {"pH": 38, "turns": 1, "outer": 32.0, "box": 50.0}}

# WORST CURRENTS
# mA at fast_hot, 1.65 V: Q1's collector and emitter 8.4 and the whole supply 9, which enters
# at the vcc pin on xcdamp and reaches Lc through xcdec. bias carries Q1's base current through
# RB (under 10 uA), vcas the divider's 0.15 mA, and the reference takes iref and its legs.
Q1_MA = 8.4
SUPPLY_MA = 9.0
IREF_MA = 0.42
REFERENCE_MA = 0.6
BIAS_MA = 0.05
VCAS_MA = 0.15


# BLOCKS

class Block:
    """A drawn cell read from build/gds and placed in the macro."""

    def __init__(self, sheet, name, place):
        source = db.Layout()
        source.read(str(OUT / f"{name}.gds"))
        outline = source.cell(name).dbbox()
        self.transform = place(outline)
        self.cell = sheet.layout.create_cell(name)
        self.cell.copy_tree(source.cell(name))
        sheet.top.insert(db.DCellInstArray(self.cell.cell_index(), self.transform))
        self.layout = sheet.layout
        self.box = outline.transformed(self.transform)

    def shapes(self, layer):
        """Every shape's box on one layer, in the macro's coordinates."""
        found = self.cell.begin_shapes_rec(self.layout.layer(*layer))
        boxes = []
        while not found.at_end():
            shape = found.shape()
            if not shape.is_text():
                boxes.append(shape.dbbox().transformed(found.dtrans()).transformed(self.transform))
            found.next()
        return boxes

    def ports(self, name):
        """(metal, label point, boxes of the metal under it) for every label of one port."""
        found = []
        for metal, text_layer in PIN_TEXT.items():
            index = self.layout.find_layer(*text_layer)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if not shape.is_text() or shape.text_string != name:
                    continue
                point = self.transform * db.DPoint(shape.dtext.x, shape.dtext.y)
                under = [box for box in self.shapes(metal) if box.contains(point)]
                if not under:
                    raise ValueError(f"{self.cell.name}: label {name} lies on no metal")
                found.append((metal, point, under))
        if not found:
            raise ValueError(f"{self.cell.name} has no port {name}")
        return found

    def port(self, name):
        """The widest metal box under the one label of a port."""
        ports = self.ports(name)
        if len(ports) != 1:
            raise ValueError(f"{self.cell.name} has {len(ports)} labels {name}")
        return widest(ports[0][2])


def widest(boxes):
    return max(boxes, key=lambda box: box.width())


def span(boxes):
    """Where a port leaves its cell: the narrowest box under the label, down to the lowest."""
    narrowest = min(boxes, key=lambda box: box.width())
    return db.DBox(narrowest.left, min(box.bottom for box in boxes), narrowest.right,
                   narrowest.top)


def clear(block, layer, area, margin):
    """Fails when a block has metal of one layer within margin of an area it must leave free."""
    keep = area.enlarged(margin, margin)
    for box in block.shapes(layer):
        if box.overlaps(keep):
            raise ValueError(f"{block.cell.name} has {LAYER_NAMES[layer]} at {box}, within "
                             f"{margin} um of {area}")


# DRAWING HELPERS

def mim(sheet, params, left, bottom):
    """One cmim PCell with its MIM's lower-left corner at (left, bottom); returns the MIM box."""
    sheet.place("cmim", params, left, bottom)
    return db.DBox(left, bottom, left + float(params["w"].rstrip("u")),
                   bottom + float(params["l"].rstrip("u")))


def plate(box):
    """TopMetal1 plate of a MIM box."""
    return box.enlarged(-PLATE_INSET, -PLATE_INSET)


def bottom_plate(box):
    """Metal5 plate of a MIM box."""
    return box.enlarged(MIM_ENCLOSURE, MIM_ENCLOSURE)


def resistor(sheet, params, x, y, rotation=0):
    """One rppd PCell; returns its two Metal1 heads, western or lower first."""
    sheet.place("rppd", params, x, y, rotation=rotation)
    heads = pcell_pins(sheet, "rppd", params, db.DCplxTrans(1.0, rotation, False, x, y))[(8, 2)]
    return sorted(heads, key=lambda box: (round(box.left, 3), box.bottom))


def topvias(sheet, left, bottom, right, top):
    """TopVia1 array under a TopMetal1 box over Metal5, with the enclosures both need."""
    return cut_array(sheet, TOPVIA1, left + 0.32, bottom + 0.32, right - 0.32, top - 0.32)


def pin(sheet, pins, name, left, bottom, right, top):
    """A TopMetal1 pin at the macro's edge, labelled at its centre."""
    sheet.box(TOPMETAL1, left, bottom, right, top)
    sheet.label(TOPMETAL1, name, (left + right) / 2, (bottom + top) / 2)
    pins.append((name, db.DBox(left, bottom, right, top)))


# MACRO

def draw_core():
    sheet = Sheet("iselna_core")
    pins = []

    # PLACEMENT
    # Cin on the west, then the cascode, the mirror abutting it so the replica shares Q1's
    # temperature, a column for the load's return, the dampers and the reference, mirrored
    # about y so that iref's trunk faces the mirror. xcdec lies over the mirror, which has no
    # metal above Metal3, and leaves the cascode's north to c and the output parts. The
    # dampers side by side would make the macro 425 um wide, and the kit allows no GatPoly
    # no-fill wider than 400 um (GFil.i), so they are stacked, which sets the height.
    cin = mim(sheet, CIN, *CIN_ORIGIN)
    cin_bottom = bottom_plate(cin)
    west = max(plate(cin).right + TM1_SPACE, cin_bottom.right + 1.0)
    cascode = Block(sheet, "iselna_cascode", lambda outline: db.DCplxTrans(
        1.0, 0, False, west - outline.left, FLOOR - outline.bottom))
    mirror = Block(sheet, "iselna_mirror", lambda outline: db.DCplxTrans(
        1.0, 0, False, cascode.box.right - outline.left, FLOOR - outline.bottom))
    gap = mirror.box.right

    # The kit allows at most 5625 um2 of MIM in one device (MIM.g), so the damper's 9.6 pF is
    # xcdampa and xcdampb, 80 x 40 um each, in parallel. Their Metal5 plates merge and their
    # top plates are bridged on TopMetal1.
    halves = [mim(sheet, XCDAMP_HALF, gap + GAP_WIDTH, CDAMP_BOTTOM)]
    halves.append(mim(sheet, XCDAMP_HALF, gap + GAP_WIDTH, halves[0].top + HALF_GAP))
    cdamp = halves[0] + halves[1]
    sheet.box(TOPMETAL1, plate(cdamp).left, halves[0].top - PLATE_INSET - 1.0,
              plate(cdamp).right, halves[1].bottom + PLATE_INSET + 1.0)
    ptat_west = bottom_plate(cdamp).right + 3.4
    ptat = Block(sheet, "iselna_ptat", lambda outline: db.DCplxTrans(
        1.0, 180, True, ptat_west + outline.right, FLOOR - outline.bottom))
    width = ptat.box.right + 2.0
    height = HEIGHT
    for box in (cin_bottom, cascode.box, mirror.box):
        if box.top > VCC_LINE[0] - 0.5:
            raise ValueError(f"{box} reaches the vcc line along the north edge")
    for box in (bottom_plate(cdamp), ptat.box):
        if box.top > height - 0.3:
            raise ValueError(f"{box} reaches the north edge")

    b_port, e_port, c_port = (cascode.port(name) for name in ("b", "e", "c"))
    cascode_vcc, cascode_vcas = cascode.port("vcc"), cascode.port("vcas")
    cascode_vss = [span(under) for _, _, under in cascode.ports("vss")]
    mirror_vcas, mirror_iref, mirror_bias, mirror_vss, mirror_vcc = (
        mirror.port(name) for name in ("vcas", "iref", "bias", "vss", "vcc"))
    ptat_iref, ptat_vcc, ptat_vss = (ptat.port(name) for name in ("iref", "vcc", "vss"))
    c = c_port.center().x
    e = e_port.center().x

    # SUBSTRATE RING
    # ptap1 strips along the edge under Metal1, tied up to TopMetal1 at every vss pin. The
    # side strips stop 0.5 um short of the others, whose end contacts would come too close.
    inner = (EDGE, EDGE, width - EDGE, height - EDGE)
    strips = [(inner[0], inner[1], inner[2], inner[1] + RING),
              (inner[0], inner[3] - RING, inner[2], inner[3]),
              (inner[0], inner[1] + RING + 0.5, inner[0] + RING, inner[3] - RING - 0.5),
              (inner[2] - RING, inner[1] + RING + 0.5, inner[2], inner[3] - RING - 0.5)]
    for left, bottom, right, top in strips:
        sheet.place("ptap1", {"w": f"{right - left:.3f}u", "l": f"{top - bottom:.3f}u"},
                    left, bottom)
    sheet.box(METAL1, inner[0], inner[1], inner[2], inner[1] + RING)
    sheet.box(METAL1, inner[0], inner[3] - RING, inner[2], inner[3])
    sheet.box(METAL1, inner[0], inner[1], inner[0] + RING, inner[3])
    sheet.box(METAL1, inner[2] - RING, inner[1], inner[2], inner[3])
    # Ties keep their TopVia1 0.42 um inside the edge, so the TopMetal1 round it stays in.
    south_tie = (TIE_INSET[0], TIE_INSET[1])
    north_tie = (height - TIE_INSET[1], height - TIE_INSET[0])
    sheet.strap("substrate ring", METAL1, RING, REFERENCE_MA)

    def ring_tie(left, right, span=south_tie):
        stack(sheet, METAL1, TOPMETAL1, left, span[0], right, span[1])

    # RF_IN
    # A short tab between two vss pins tied to the ring, down onto a tongue of Cin's Metal5
    # plate. The plate's capacitance to the substrate then loads the 50 ohm side.
    middle = cin.center().y
    rf_in = (middle - RF_IN_WIDTH / 2, middle + RF_IN_WIDTH / 2)
    tab_right = plate(cin).left - TM1_SPACE - 0.05
    sheet.box(METAL5, 0.2, rf_in[0], cin_bottom.left + 1.0, rf_in[1])
    sheet.box(TOPMETAL1, 0.0, rf_in[0], tab_right, rf_in[1])
    topvias(sheet, 0.0, rf_in[0], tab_right, rf_in[1])
    pin(sheet, pins, "rf_in", 0.0, rf_in[0], 1.0, rf_in[1])
    for low in (rf_in[0] - RF_IN_GAP - RF_IN_WIDTH, rf_in[1] + RF_IN_GAP):
        pin(sheet, pins, "vss", 0.0, low, cin_bottom.left - 1.0, low + RF_IN_WIDTH)
        stack(sheet, METAL1, TOPMETAL1, TIE_INSET[0], low + 0.3, TIE_INSET[1],
              low + RF_IN_WIDTH - 0.3)
    sheet.strap("rf_in tab", TOPMETAL1, RF_IN_WIDTH, PORT_MA)
    sheet.strap("rf_in onto Cin's Metal5 plate", METAL5, RF_IN_WIDTH, PORT_MA)

    # BIAS
    # Cin's top plate reaches down on TopMetal1 to a pin beside b. The mirror's RB comes in on
    # a thin Metal3 line along the south edge, under the cascode's pins, and stacks up into
    # the pin.
    bias_right = b_port.left - TM1_SPACE - 0.06
    bias_pin = (bias_right - 4.3, 0.0, bias_right, 3.6)
    sheet.box(TOPMETAL1, bias_pin[0], 0.0, bias_pin[2], plate(cin).bottom + 0.5)
    pin(sheet, pins, "bias", *bias_pin)
    sheet.strap("bias pin", TOPMETAL1, bias_pin[2] - bias_pin[0], BIAS_MA)
    feed = (bias_pin[0] + 0.6, TRACK_A[0], bias_pin[0] + 3.0, bias_pin[3] - 0.2)
    stack(sheet, METAL3, TOPMETAL1, *feed)
    record_stack(sheet, "bias up into its pin", METAL3, TOPMETAL1, feed, BIAS_MA)
    bias_track = (TRACK_A[0], TRACK_A[0] + 0.3)
    sheet.box(METAL3, feed[0], bias_track[0], mirror_bias.right, bias_track[1])
    sheet.box(METAL3, mirror_bias.left, bias_track[0], mirror_bias.right, mirror_bias.bottom + 0.3)
    sheet.strap("bias from the mirror", METAL3, 0.3, BIAS_MA)

    # B, E AND THE CASCODE'S GROUND
    # b and e leave the cascode straight down to the south edge, and so does each of its vss
    # straps, which meets the ring there. The strap nearest e on its east side takes Le's
    # ground end.
    for name, port, current in (("b", b_port, BIAS_MA), ("e", e_port, Q1_MA)):
        sheet.box(TOPMETAL1, port.left, 0.0, port.right, port.bottom + 0.5)
        pin(sheet, pins, name, port.left, 0.0, port.right, 1.0)
        sheet.strap(f"{name} to its pin", TOPMETAL1, port.width(), current)
    for strap in cascode_vss:
        sheet.box(TOPMETAL1, strap.left, 0.0, strap.right, strap.bottom + 0.5)
        pin(sheet, pins, "vss", strap.left, 0.0, strap.right, 1.0)
        ring_tie(strap.left + 0.3, strap.right - 0.3)
    le_ground = min((strap for strap in cascode_vss if strap.center().x > e),
                    key=lambda strap: strap.left)
    sheet.strap("cascode vss strap to Le's ground pin", TOPMETAL1, le_ground.width(), Q1_MA)
    for cut in (VIA1, VIA2, VIA3, VIA4, TOPVIA1):
        sheet.cuts("cascode vss onto the ring", cut,
                   cut_count(sheet, cut, le_ground.left, south_tie[0], le_ground.right,
                             south_tie[1]), REFERENCE_MA + VCAS_MA)

    # MIRROR'S SOUTH EDGE
    # vss down onto the ring, iref east along track A to the reference, the unused vcc east
    # along track B and up the column to xcdampa's plate.
    sheet.box(METAL1, mirror_vss.left, inner[1], mirror_vss.right, mirror_vss.bottom + 0.3)
    sheet.strap("mirror vss onto the ring", METAL1, mirror_vss.width(), REFERENCE_MA)
    riser = ptat.box.left - 1.6
    sheet.box(METAL2, mirror_iref.left, TRACK_A[0], mirror_iref.right, mirror_iref.bottom + 0.3)
    sheet.box(METAL2, mirror_iref.left, TRACK_A[0], riser + 0.6, TRACK_A[1])
    sheet.strap("iref track", METAL2, TRACK_A[1] - TRACK_A[0], IREF_MA)
    stack(sheet, METAL2, METAL3, riser, TRACK_A[0], riser + 0.6, TRACK_A[1] + 0.2)
    sheet.cuts("iref track to its riser", VIA2,
               cut_count(sheet, VIA2, riser, TRACK_A[0], riser + 0.6, TRACK_A[1] + 0.2), IREF_MA)
    join = ptat_iref.bottom + 0.6
    sheet.box(METAL3, riser, TRACK_A[0], riser + 0.6, join + 0.6)
    sheet.box(METAL3, riser, join, ptat_iref.left + 0.6, join + 0.6)
    sheet.strap("iref riser onto the reference's trunk", METAL3, 0.6, IREF_MA)

    vcc_riser = gap + 0.3
    sheet.box(METAL2, mirror_vcc.left, TRACK_B[0], mirror_vcc.right, mirror_vcc.top)
    cut_array(sheet, VIA1, mirror_vcc.left, mirror_vcc.bottom, mirror_vcc.right, mirror_vcc.top)
    sheet.box(METAL2, mirror_vcc.left, TRACK_B[0], vcc_riser + 0.8, TRACK_B[1])
    stack(sheet, METAL2, METAL4, vcc_riser, TRACK_B[0], vcc_riser + 0.8, TRACK_B[1] + 0.4)
    sheet.box(METAL4, vcc_riser, TRACK_B[0], vcc_riser + 0.6, VCC_JOIN[0] + 1.2)
    sheet.strap("mirror's unused vcc, riser", METAL4, 0.6, PORT_MA)
    sheet.strap("mirror's unused vcc", METAL2, TRACK_B[1] - TRACK_B[0], PORT_MA)

    # REFERENCE'S GROUND
    sheet.box(METAL1, ptat_vss.left, inner[1], ptat_vss.right, ptat_vss.bottom + 0.3)
    sheet.strap("reference vss onto the ring", METAL1, ptat_vss.width(), REFERENCE_MA)

    # VCAS
    # Metal4 up the cascode's east edge from its vcas stack and over the mirror's north-west
    # corner, then a stack down onto the bleed's head.
    jog_x = cascode.box.right - 1.6
    jog_top = mirror_vcas.top + 0.2
    clear(cascode, METAL4, db.DBox(jog_x, cascode_vcas.top + 0.1, cascode.box.right, jog_top),
          0.25)
    sheet.box(METAL4, jog_x, cascode_vcas.top - 1.0, jog_x + 1.0, jog_top)
    landing = (mirror_vcas.left + 0.05, mirror_vcas.bottom, mirror_vcas.left + 0.6,
               mirror_vcas.top)
    sheet.box(METAL4, jog_x, landing[1] - 0.1, landing[2], jog_top)
    stack(sheet, METAL1, METAL4, *landing)
    sheet.strap("vcas jog", METAL4, 1.0, VCAS_MA)
    record_stack(sheet, "vcas onto the mirror", METAL1, METAL4, landing, VCAS_MA)

    # C
    # Straight up from the cascode to the north edge, where Lc's box begins, through C1's top
    # plate just under the edge.
    c_edges = (c - C_WIDTH / 2, c + C_WIDTH / 2)
    sheet.box(TOPMETAL1, c_edges[0], c_port.top - 0.5, c_edges[1], height)
    pin(sheet, pins, "c", c_edges[0], height - 1.0, c_edges[1], height)
    sheet.strap("c to its pin", TOPMETAL1, C_WIDTH, Q1_MA)
    c1 = mim(sheet, C1, c - 8.11 / 2, height - C1_DEPTH - 8.11)

    # RF_OUT
    # rf_out leaves on the north edge just west of C1, between two vss pins. C1's Metal5 plate
    # reaches west under it, C2 hangs below it with its top plate on it, and xrsh's head
    # stacks up into C1's plate.
    east_vss = (c_edges[0] - TM1_SPACE - 0.05 - 1.7, c_edges[0] - TM1_SPACE - 0.05)
    out = (east_vss[0] - TM1_SPACE - 0.05 - C_WIDTH, east_vss[0] - TM1_SPACE - 0.05)
    if out[1] + TM1_SPACE > plate(c1).left:
        raise ValueError("rf_out comes too close to C1's top plate")
    launch = (out[0] - 0.2, c1.bottom + 1.6, bottom_plate(c1).left + 0.1, c1.bottom + 4.6)
    sheet.box(METAL5, *launch)
    topvias(sheet, out[0], launch[1], out[1], launch[3])
    c2 = mim(sheet, C2, out[1] + 0.2 - 3.51, launch[1] - 1.0 - 3.51)
    if bottom_plate(c2).right + 0.5 > bottom_plate(c1).left:
        raise ValueError("C2's Metal5 plate comes too close to C1's")
    sheet.box(TOPMETAL1, out[0], plate(c2).bottom, out[1], height)
    pin(sheet, pins, "rf_out", out[0], height - 1.0, out[1], height)
    sheet.strap("rf_out", TOPMETAL1, C_WIDTH, PORT_MA)

    sh_x = out[1] + 0.3
    sh_low, sh_high = sorted(resistor(sheet, XRSH, sh_x, launch[1] - 0.5),
                             key=lambda box: box.bottom)
    stack(sheet, METAL1, METAL5, sh_high.left - 0.3, sh_high.bottom - 0.2, sh_high.right + 0.5,
          sh_high.top + 0.5)

    # XR2
    # Along the cascode's north edge east of c, its n2 head below and its vss_load head above,
    # both under Metal2 to Metal4 straps. The load bus takes the vss_load strap at its east end,
    # between xcdec and the dampers. C2's Metal5 plate and xrsh's other head reach the straps on
    # thin Metal2 lines under c, which add less to c than the straps would.
    x2_left = c_edges[1] + 3.0
    x2_y = cascode.box.top + 0.5 + 1.6 + 0.43
    n2_head, vss_head = sorted(resistor(sheet, XR2, x2_left, x2_y), key=lambda box: box.bottom)
    n2_strap = (n2_head.left, n2_head.bottom - 1.6, n2_head.right, n2_head.top)
    load_strap = (vss_head.left, vss_head.bottom, vss_head.right, vss_head.top + 2.3)
    sheet.box(METAL1, *load_strap)
    for layer in (METAL2, METAL3, METAL4):
        sheet.box(layer, *n2_strap)
        sheet.box(layer, *load_strap)
    for head, strap in ((n2_head, n2_strap), (vss_head, load_strap)):
        cut_array(sheet, VIA1, head.left, head.bottom, head.right, head.top)
        cut_array(sheet, VIA2, *strap)
        cut_array(sheet, VIA3, *strap)
    sheet.strap("xr2's head straps", METAL2, n2_strap[3] - n2_strap[1], PORT_MA)

    sheet.box(METAL5, bottom_plate(c2).left, n2_strap[1], bottom_plate(c2).right,
              bottom_plate(c2).top)
    n2_drop = (bottom_plate(c2).left + 0.3, n2_strap[1], bottom_plate(c2).left + 2.3,
               n2_strap[1] + 1.2)
    stack(sheet, METAL2, METAL5, *n2_drop)
    sheet.box(METAL2, n2_drop[0], n2_strap[1], n2_strap[0] + 1.0, n2_strap[1] + 0.5)
    cut_array(sheet, VIA1, sh_low.left, sh_low.bottom, sh_low.right, sh_low.top)
    sheet.box(METAL2, sh_low.left, load_strap[3] - 0.5, sh_low.right, sh_low.top)
    sheet.box(METAL2, sh_low.left, load_strap[3] - 0.5, load_strap[0] + 1.0, load_strap[3])
    sheet.strap("C2 and xrsh to xr2's straps", METAL2, 0.5, PORT_MA)

    # XRC
    # Lying east from under the c wire, its c head on a stack straight up into the wire and its
    # vcc head on Metal3 east past C1 and up to the vcc line.
    rc_y = load_strap[3] + 1.5
    c_head, vcc_head = resistor(sheet, XRC, c + 1.22, rc_y, rotation=90)
    tap = (c - 1.0, c_head.bottom - 0.2, c + 0.2, c_head.top + 0.2)
    stack(sheet, METAL1, METAL5, *tap)
    cut_array(sheet, TOPVIA1, c - 0.7, tap[1], tap[2], tap[3])
    rc_riser = (vcc_head.left - 0.05, vcc_head.bottom - 0.1, vcc_head.left + 0.95,
                vcc_head.top + 0.1)
    stack(sheet, METAL1, METAL3, *rc_riser)
    rise = bottom_plate(c1).right + 0.6
    sheet.box(METAL3, rc_riser[0], rc_riser[1], rise + 1.0, rc_riser[1] + 0.8)
    sheet.box(METAL3, rise, rc_riser[1], rise + 1.0, VCC_LINE[1])
    cut_array(sheet, VIA2, rise, VCC_LINE[0], rise + 1.0, VCC_LINE[1])
    sheet.strap("xrc's vcc riser", METAL3, 0.8, PORT_MA)

    # NORTH VSS PINS
    # The output port's ground meets the amplifier's at a vss pin each side of rf_out. The
    # western one is a strap straight down onto the cascode's TopMetal1 ground plate (the vss
    # plate of the vcas decoupling), the eastern one is tied to the ring.
    strap_right = plate(c2).left - TM1_SPACE - 0.05
    ground = (strap_right - GROUND_STRAP, strap_right)
    floor = ground_plate_top(cascode, ground)
    sheet.box(TOPMETAL1, ground[0], floor - 0.5, ground[1], height)
    pin(sheet, pins, "vss", ground[0], height - 1.0, ground[1], height)
    ring_tie(ground[0] + 0.3, ground[1] - 0.3, north_tie)
    sheet.strap("vss from the north pin to the cascode's ground", TOPMETAL1, GROUND_STRAP,
                REFERENCE_MA + VCAS_MA)
    sheet.box(TOPMETAL1, east_vss[0], plate(c1).top + TM1_SPACE + 0.1, east_vss[1], height)
    pin(sheet, pins, "vss", east_vss[0], height - 1.0, east_vss[1], height)
    ring_tie(east_vss[0] + 0.2, east_vss[1] - 0.2, north_tie)

    # XCDEC AND LC'S VCC PIN
    # xcdec over the mirror, the vcc pin straight above its plate.
    xcdec = mim(sheet, XCDEC, cascode.box.right + 1.0, XCDEC_BOTTOM)
    vcc_tab = (plate(xcdec).left, plate(xcdec).top - 1.0, plate(xcdec).left + 4.0, height)
    sheet.box(TOPMETAL1, *vcc_tab)
    pin(sheet, pins, "vcc", vcc_tab[0], height - 1.0, vcc_tab[2], height)
    sheet.lc_vcc = db.DBox(vcc_tab[0], height - 1.0, vcc_tab[2], height)
    sheet.strap("Lc's vcc pin", TOPMETAL1, 4.0, Q1_MA)

    # WEST VCC
    # The ESD's vcc side meets the macro at a pin on the west edge. A thin Metal2 line runs
    # there from Lc's vcc pin along the north edge, under c and rf_out and well above Cin's
    # Metal5 plate. It carries no supply current.
    line_stack = (bottom_plate(xcdec).left - 3.2, VCC_LINE[0] - 1.0,
                  bottom_plate(xcdec).left - 0.4, VCC_LINE[1])
    stack(sheet, METAL2, TOPMETAL1, *line_stack)
    sheet.box(TOPMETAL1, line_stack[0], line_stack[1] - 0.4, vcc_tab[0] + 1.0,
              line_stack[3] + 0.4)
    west_pin = (0.0, VCC_LINE[0] - 1.7, 3.0, VCC_LINE[1] + 0.3)
    stack(sheet, METAL2, TOPMETAL1, 0.4, west_pin[1] + 0.3, 2.6, VCC_LINE[1])
    pin(sheet, pins, "vcc", *west_pin)
    sheet.box(METAL2, 0.4, VCC_LINE[0], line_stack[2], VCC_LINE[1])
    sheet.strap("vcc to the west edge", METAL2, VCC_LINE[1] - VCC_LINE[0], PORT_MA)

    # SUPPLY
    # The supply enters at a pin on xcdampa's plate, so the damper sits where the bond wire
    # lands, and reaches xcdec (Lc's vcc) over a TopMetal1 bridge from xcdampb's plate. The
    # reference takes its share on TopMetal1 from xcdampb's plate. The cascode's divider and
    # the mirror's unused vcc join xcdampa's plate on Metal4, below xcdec's ground sheet.
    supply = (plate(cdamp).left, 0.0, plate(cdamp).left + 4.0, plate(cdamp).bottom + 1.0)
    sheet.box(TOPMETAL1, *supply)
    pin(sheet, pins, "vcc", supply[0], 0.0, supply[2], 1.0)
    sheet.strap("supply pin", TOPMETAL1, 4.0, SUPPLY_MA)
    sheet.box(TOPMETAL1, plate(xcdec).right - 1.0, BRIDGE[0], plate(cdamp).left + 1.0,
              BRIDGE[1])
    sheet.strap("supply bridge, xcdampb to xcdec", TOPMETAL1, BRIDGE[1] - BRIDGE[0], SUPPLY_MA)
    sheet.strap("supply from xcdampa's plate to xcdampb's", TOPMETAL1, plate(cdamp).width(),
                SUPPLY_MA)

    vcc_join = (bottom_plate(xcdec).right + 0.5, VCC_JOIN[0], bottom_plate(cdamp).left - 0.5,
                VCC_JOIN[1])
    sheet.box(METAL4, vcc_riser, VCC_JOIN[0], vcc_join[2], VCC_JOIN[0] + 1.2)
    stack(sheet, METAL4, TOPMETAL1, *vcc_join)
    sheet.box(TOPMETAL1, vcc_join[0], VCC_JOIN[0], plate(cdamp).left + 1.0, VCC_JOIN[1])
    divider_vcc = widest([box for box in cascode.shapes(METAL4) if box.overlaps(cascode_vcc)])
    divider_line = (divider_vcc.left, divider_vcc.bottom, vcc_riser + 1.0,
                    divider_vcc.bottom + 1.0)
    sheet.box(METAL4, *divider_line)
    sheet.box(METAL4, vcc_riser, VCC_JOIN[0], vcc_riser + 1.0, divider_line[3])
    sheet.strap("cascode's vcc to the column", METAL4, 1.0, VCAS_MA)
    sheet.strap("vcc along the column to xcdampa's plate", METAL4, 1.2, VCAS_MA)
    record_stack(sheet, "vcc of the cascode and the mirror onto xcdampa's plate", METAL4,
                 TOPMETAL1, vcc_join, VCAS_MA)

    landing = (ptat_vcc.left + 0.3, ptat_vcc.bottom + 0.3, ptat_vcc.left + 4.3,
               ptat_vcc.top - 0.3)
    if not plate(halves[1]).bottom < landing[1] < landing[3] < plate(halves[1]).top:
        raise ValueError("the reference's vcc is out of reach of xcdampb's plate")
    sheet.box(TOPMETAL1, plate(cdamp).right - 3.0, landing[1], landing[2], landing[3])
    stack(sheet, METAL4, TOPMETAL1, *landing)
    sheet.strap("vcc to the reference", TOPMETAL1, landing[3] - landing[1], REFERENCE_MA)
    record_stack(sheet, "vcc onto the reference", METAL4, TOPMETAL1, landing, REFERENCE_MA)

    # LOAD'S RETURN
    # A TopMetal1 bus up the column east of the mirror, then on Metal5 under xcdec's plate and
    # up the gap between xcdec and the dampers onto xr2's vss_load strap. Westwards it runs over
    # the mirror, which has no TopMetal1, to a pin just east of the cascode, beside a vss pin
    # and 40 um from Le's ground pin.
    load_pin = (cascode.box.right + 1.5, cascode.box.right + 8.5)
    load_bus = (gap + 0.3, gap + 7.3)
    run = (FLOOR + 1.0, FLOOR + 7.0)
    sheet.box(TOPMETAL1, load_pin[0], run[0], load_bus[1], run[1])
    sheet.box(TOPMETAL1, load_pin[0], 0.0, load_pin[1], run[1])
    pin(sheet, pins, "vss_load", load_pin[0], 0.0, load_pin[1], 1.0)
    pair = (load_pin[0] - TM1_SPACE - 4.1, 0.0, load_pin[0] - TM1_SPACE - 0.1, 2.4)
    pin(sheet, pins, "vss", *pair)
    ring_tie(pair[0] + 0.3, pair[2] - 0.3)
    sheet.box(TOPMETAL1, load_bus[0], run[0], load_bus[1], BUS_TOP)
    hub_top = bottom_plate(xcdec).bottom - M5_SPACE
    sheet.box(METAL5, load_bus[0], BUS_TOP - 4.0, load_bus[1], hub_top)
    topvias(sheet, load_bus[0], BUS_TOP - 4.0, load_bus[1] - 2.2, BUS_TOP)
    sheet.strap("load's return bus", TOPMETAL1, load_bus[1] - load_bus[0], PORT_MA)
    if BUS_TOP + TM1_SPACE > plate(xcdec).bottom:
        raise ValueError("the load bus comes too close to xcdec's plate")
    climb = (bottom_plate(xcdec).right + M5_SPACE, hub_top - 2.0,
             bottom_plate(cdamp).left - M5_SPACE, load_strap[3])
    if climb[2] + 0.05 > load_strap[2] or climb[1] < VCC_JOIN[1] + M5_SPACE:
        raise ValueError("the load bus can't reach xr2's strap between xcdec and the dampers")
    sheet.box(METAL5, load_bus[0], climb[1], climb[2], hub_top)
    sheet.box(METAL5, *climb)
    cut_array(sheet, VIA4, climb[0], load_strap[1], climb[2], load_strap[3])
    sheet.strap("load's return under xcdec", METAL5, 2.0, PORT_MA)
    sheet.strap("load's return up to xr2's strap", METAL5, climb[2] - climb[0], PORT_MA)

    # XRDAMP
    # Upright in the column, its west head on a stack under the bus and its east head on a
    # stack up to the dampers' Metal5 plate.
    damp_x = load_bus[1] + 1.7
    west_head, east_head = resistor(sheet, XRDAMP, damp_x, run[0], rotation=90)
    sheet.box(METAL1, load_bus[1] - 2.0, west_head.bottom, west_head.right, west_head.top)
    stack(sheet, METAL1, TOPMETAL1, load_bus[1] - 2.0, west_head.bottom + 0.2,
          load_bus[1] - 0.2, west_head.top - 0.2)
    tab = bottom_plate(cdamp).left + 0.5
    sheet.box(METAL1, east_head.left, east_head.bottom, tab, east_head.top)
    stack(sheet, METAL1, METAL5, tab - 2.0, east_head.bottom + 0.2, tab, east_head.top - 0.2)
    sheet.strap("xrdamp's heads", METAL1, east_head.height(), PORT_MA)
    if east_head.top > VCC_JOIN[0] - 0.5:
        raise ValueError("xrdamp reaches the mirror's vcc stack")

    # XCDEC'S GROUND
    # xcdec's Metal5 plate returns to the cascode's vss plate just south-west of it through a
    # TopMetal1 sheet over a Metal5 apron of the plate, about 1.3 pH across the 9.1 um gap. The
    # sheet also runs up xcdec's west edge, so the return can leave the plate beside Lc's vcc
    # pin, and along its south edge.
    sheet_top = line_stack[1] - 0.4 - TM1_SPACE - 0.05
    sheet_floor = cascode_vcc.top + TM1_SPACE + 0.05
    vcas_plates = [box for box in cascode.shapes(METAL5) if box.width() > 10.0]
    apron_right = bottom_plate(xcdec).left + 1.0
    apron = (apron_right - SHEET_WIDTH, max(box.top for box in vcas_plates) + M5_SPACE,
             apron_right, sheet_top)
    beneath_west = max(box.right for box in vcas_plates) + M5_SPACE
    beneath_floor = max(box.top for box in cascode.shapes(METAL5)
                        if box.right > beneath_west) + M5_SPACE
    beneath = (beneath_west, beneath_floor, load_bus[0] - 1.0, bottom_plate(xcdec).bottom + 1.0)
    if apron[0] < max(c_edges[1] + TM1_SPACE, bottom_plate(c1).right + M5_SPACE,
                      tap[2] + M5_SPACE):
        raise ValueError("xcdec's ground sheet comes too close to c")
    for box in (apron, beneath):
        clear(cascode, METAL5, db.DBox(*box), M5_SPACE - 0.005)
        sheet.box(METAL5, *box)
    west_sheet = (apron[0], sheet_floor, plate(xcdec).left - TM1_SPACE - 0.05, sheet_top)
    south_sheet = (west_sheet[2] - 1.0, sheet_floor, beneath[2],
                   plate(xcdec).bottom - TM1_SPACE - 0.05)
    drawn = db.Region()
    for box in (west_sheet, south_sheet):
        sheet.box(TOPMETAL1, *box)
        drawn.insert(db.DBox(*box).to_itype(sheet.layout.dbu))
    ground = ground_region(cascode)
    others = metal_region(cascode, TOPMETAL1) - ground
    if (drawn & ground).is_empty() or not (
            others & drawn.sized(round(TM1_SPACE / sheet.layout.dbu) - 1)).is_empty():
        raise ValueError("xcdec's ground sheet misses the cascode's vss plate or nears its vcc")
    topvias(sheet, apron[0], apron[1], west_sheet[2], sheet_top)
    topvias(sheet, beneath[0], sheet_floor, beneath[2], apron[1] - 0.35)
    sheet.strap("xcdec's plate to the cascode's ground", TOPMETAL1, sheet_top - sheet_floor,
                PORT_MA)

    sheet.pins = pins
    sheet.le_ground = db.DBox(le_ground.left, 0.0, le_ground.right, 1.0)
    sheet.size = (width, height)
    sheet.keepouts = keepouts(sheet)
    return sheet


def metal_region(block, layer):
    """A block's metal of one layer, merged, in the macro's database units."""
    metal = db.Region()
    for box in block.shapes(layer):
        metal.insert(box.to_itype(block.layout.dbu))
    return metal.merged()


def ground_region(block):
    """The block's TopMetal1 under its vss labels."""
    dbu = block.layout.dbu
    labels = [point.to_itype(dbu) for layer, point, _ in block.ports("vss") if layer == TOPMETAL1]
    ground = db.Region()
    for polygon in metal_region(block, TOPMETAL1).each():
        if any(polygon.inside(point) for point in labels):
            ground.insert(polygon)
    return ground


def ground_plate_top(block, span):
    """Top of a block's TopMetal1 vss plate, which must lie under all of a span in x."""
    dbu = block.layout.dbu
    ground = ground_region(block)
    top = block.box.top
    while top > block.box.bottom:
        probe = db.Region(db.DBox(span[0], top - 1.0, span[1], top).to_itype(dbu))
        if (probe - ground).is_empty():
            return top
        top -= 0.01
    raise ValueError(f"{block.cell.name} has no vss plate under {span}")


def keepouts(core):
    """Keep-out boxes of the three spirals, outside the macro at their pins."""
    height = core.size[1]
    where = {name: box for name, box in core.pins}
    b_pin, e_pin, c_pin = where["b"], where["e"], where["c"]
    side = INDUCTORS["Lb"]["box"]
    boxes = {"Lb": db.DBox(b_pin.right + 1.0 - side, -side, b_pin.right + 1.0, 0.0)}
    side = INDUCTORS["Le"]["box"]
    left = max(e_pin.center().x - side / 2, boxes["Lb"].right + 4.0)
    boxes["Le"] = db.DBox(left, -side, left + side, 0.0)

    # Lc's box starts just west of c, so rf_out and its vss pins leave beside it, and reaches
    # east over the vcc pin on xcdec.
    side = INDUCTORS["Lc"]["box"]
    boxes["Lc"] = db.DBox(c_pin.left - 1.0, height, c_pin.left - 1.0 + side, height + side)
    for name, box in core.pins:
        if box.top != height:
            continue
        under = box.left < boxes["Lc"].right and box.right > boxes["Lc"].left
        if under != (name == "c" or box == core.lc_vcc):
            raise ValueError(f"pin {name} at {box} is on the wrong side of Lc's box")
    return boxes


# LEF ABSTRACT

PIN_ORDER = ["rf_in", "rf_out", "bias", "b", "e", "c", "vcc", "vss", "vss_load"]
PIN_USE = {"vcc": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"),
           "vss_load": ("INOUT", "GROUND"), "rf_in": ("INPUT", "SIGNAL"),
           "rf_out": ("OUTPUT", "SIGNAL")}


def write_lef(core):
    """build/lef/iselna_core.lef: every pin on TopMetal1 at the edge, OBS over the rest."""
    width, height = core.size
    dbu = core.layout.dbu
    area = db.Region(db.DBox(0, 0, width, height).to_itype(dbu))
    used = [layer for layer in (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1)
            if not db.Region(core.top.begin_shapes_rec(core.layout.layer(*layer))).is_empty()]
    pins = db.Region()
    for _, box in core.pins:
        pins.insert(box.to_itype(dbu))

    def rect(box):
        return f"RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             "MACRO iselna_core", "  CLASS BLOCK ;", "  FOREIGN iselna_core 0 0 ;",
             "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;"]
    for name in PIN_ORDER:
        direction, use = PIN_USE.get(name, ("INOUT", "SIGNAL"))
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for pin_name, box in core.pins:
            if pin_name == name:
                lines += ["    PORT", "      LAYER TopMetal1 ;", f"        {rect(box)}",
                          "    END"]
        lines.append(f"  END {name}")
    lines.append("  OBS")
    for layer in used:
        lines.append(f"    LAYER {LAYER_NAMES[layer]} ;")
        blocked = area - pins if layer == TOPMETAL1 else area
        for piece in blocked.decompose_trapezoids_to_region().each():
            lines.append(f"      {rect(piece.bbox().to_dtype(dbu))}")
    lines += ["  END", "END iselna_core", "", "END LIBRARY", ""]
    LEF_OUT.mkdir(parents=True, exist_ok=True)
    path = LEF_OUT / "iselna_core.lef"
    path.write_text("\n".join(lines))
    return path


# NO-FILL

def device_boxes(cell, transform=db.DCplxTrans()):
    """Boxes of every kit PCell under a cell, through the drawn blocks."""
    boxes = []
    for instance in cell.each_inst():
        child = instance.cell
        placed = transform * instance.dcplx_trans
        if child.name.startswith("iselna_"):
            boxes += device_boxes(child, placed)
        else:
            boxes.append(child.dbbox().transformed(placed))
    return boxes


def draw_nofill(core):
    """No-fill over the macro and the spirals' keep-out boxes, as a cell laid over the macro.

    It stays out of iselna_core itself, because Magic reads datatype 23 as an obstruction that
    hides the gaps between wires from the extraction. The Activ blockage leaves out the PCells."""
    layout = core.layout
    cell = layout.create_cell("iselna_core_nofill")
    dbu = layout.dbu
    width, height = core.size
    covered = db.Region(db.DBox(0, 0, width, height).to_itype(dbu))
    for box in core.keepouts.values():
        covered.insert(box.to_itype(dbu))
    covered.merge()
    for layer in METAL_NOFILL + [POLY_NOFILL]:
        cell.shapes(layout.layer(*layer)).insert(covered)
    devices = db.Region()
    for box in device_boxes(core.top):
        devices.insert(box.to_itype(dbu))
    cell.shapes(layout.layer(*ACTIV_NOFILL)).insert(covered - devices)
    return cell


# DELIVERY

ESD_LIBRARY = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
ESD_PAD = db.DBox(-2.12, 7.755, 1.48, 29.315)      # PAD, the western Metal2 strip
ESD_EAST = db.DBox(7.34, 3.735, 10.94, 33.335)     # VDD of diodevdd, VSS of diodevss
ESD_RING = db.DBox(0.0, 0.0, 9.72, 37.05)          # Metal1 ring: VSS of diodevdd, VDD of diodevss
ESD_RING_WIDTH = 1.35
GROUND_BAR = (-8.0, -3.0)                          # y span of the ground bar under the macro


def esd_cell(layout, name):
    source = db.Layout()
    source.read(str(ESD_LIBRARY))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell


def draw_delivery(core, nofill):
    """The macro with its no-fill, the kit's ESD pair at rf_in and the ground bar's straps."""
    layout = core.layout
    delivery = Sheet("iselna_delivery")
    delivery.layout = layout
    delivery.top = layout.create_cell("iselna_delivery")
    top = delivery.top
    for cell in (core.top, nofill):
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    where = {}
    for name, box in core.pins:
        where.setdefault(name, []).append(box)
    rf_in = where["rf_in"][0]
    middle = rf_in.center().y
    straps = []

    def strap(name, left, bottom, right, top_edge, vertical=False):
        """A TopMetal1 strap, recorded with its length along the current and its width."""
        delivery.box(TOPMETAL1, left, bottom, right, top_edge)
        along, across = top_edge - bottom, right - left
        straps.append((name, along, across) if vertical else (name, across, along))

    # ESD PAIR
    # diodevss_2kv next to the macro and diodevdd_2kv west of it, both centred on rf_in.
    cells = {}
    for name, x in (("diodevss_2kv", -17.0), ("diodevdd_2kv", -34.0)):
        cell = esd_cell(layout, name)
        origin = db.DPoint(x, middle - ESD_RING.height() / 2)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin.x, origin.y)))
        cells[name] = origin

    def moved(box, name):
        origin = cells[name]
        return box.moved(origin.x, origin.y)

    # rf_in across both cells onto each PAD strip, with metal no-fill round it, since the
    # macro's no-fill stops at its edge
    vss_pad, vdd_pad = moved(ESD_PAD, "diodevss_2kv"), moved(ESD_PAD, "diodevdd_2kv")
    strap("rf_in to the ESD pads", vdd_pad.left, rf_in.bottom, 0.0, rf_in.top)
    for pad in (vss_pad, vdd_pad):
        stack(delivery, METAL2, TOPMETAL1, pad.left + 0.2, middle - 5.0, pad.right - 0.2,
              middle + 5.0)
    for layer in METAL_NOFILL:
        delivery.box(layer, vdd_pad.left - 3.0, rf_in.bottom - 3.0, 0.0, rf_in.top + 3.0)

    # vss: diodevss's east strip and diodevdd's ring onto the lower vss pin beside rf_in
    low_vss = min((box for box in where["vss"] if box.left == 0.0 and box.top < middle),
                  key=lambda box: middle - box.top)
    east = moved(ESD_EAST, "diodevss_2kv")
    stack(delivery, METAL2, TOPMETAL1, east.left + 0.2, low_vss.bottom, east.right - 0.2,
          low_vss.top)
    strap("ESD vss to the macro", east.left, low_vss.bottom, 0.0, low_vss.top)
    ring = moved(ESD_RING, "diodevdd_2kv")
    stack(delivery, METAL1, TOPMETAL1, ring.left + 1.5, ring.bottom + 0.1, ring.right - 1.5,
          ring.bottom + ESD_RING_WIDTH - 0.1)
    strap("diodevdd ring to vss", ring.left + 1.0, ring.bottom - 2.0, -2.0, ring.bottom + 1.35)
    strap("diodevdd ring to vss, riser", -5.0, ring.bottom - 2.0, -2.0, low_vss.top,
          vertical=True)

    # vcc: diodevdd's east strip and diodevss's ring up to the vcc pin on the west edge
    vcc_pin = min((box for box in where["vcc"] if box.left == 0.0), key=lambda box: box.bottom)
    east = moved(ESD_EAST, "diodevdd_2kv")
    stack(delivery, METAL2, TOPMETAL1, east.left + 0.2, middle + 8.0, east.right - 0.2,
          middle + 14.0)
    strap("ESD vcc riser", east.left, middle + 8.0, east.right, vcc_pin.top, vertical=True)
    strap("ESD vcc to the macro", east.left, vcc_pin.bottom, 0.0, vcc_pin.top)
    ring = moved(ESD_RING, "diodevss_2kv")
    stack(delivery, METAL1, TOPMETAL1, ring.left + 1.5, ring.top - ESD_RING_WIDTH + 0.1,
          ring.right - 1.5, ring.top - 0.1)
    strap("diodevss ring to vcc", ring.left + 1.0, ring.top - ESD_RING_WIDTH, ring.right - 1.0,
          vcc_pin.bottom + 1.0, vertical=True)

    # GROUND BAR
    # Along the south edge from Le's ground pin, where the chip's ground joins (label gnd), to
    # the vss pin and vss_load east of the cascode, so the bar belongs to the load's return
    # alone and no length of it is shared with the input. Le's ground pin sits beside e under
    # Le's keep-out box, so the bar's first length runs in that box's margin, between the
    # macro and the spiral. The table gives each drop from a pin and each length of bar
    # between drops, for the hand estimates.
    load = where["vss_load"][0]
    pair = max((box for box in where["vss"] if box.bottom == 0.0 and box.right < load.left),
               key=lambda box: box.right)
    drops = [("Le's ground pin", core.le_ground), ("vss beside vss_load", pair),
             ("vss_load", load)]
    for name, box in drops:
        strap(f"drop from {name}", box.left, GROUND_BAR[1], box.right, 0.0, vertical=True)
    for (name, box), (_, after) in zip(drops, drops[1:]):
        strap(f"bar from {name} on", box.center().x, GROUND_BAR[0], after.center().x,
              GROUND_BAR[1])
    delivery.box(TOPMETAL1, drops[0][1].left, GROUND_BAR[0], load.right, GROUND_BAR[1])
    delivery.label(TOPMETAL1, "gnd", core.le_ground.center().x, sum(GROUND_BAR) / 2)
    delivery.straps_table = straps
    return delivery


def print_straps(delivery):
    print("delivery strap                           length um   width um")
    for name, length, width in delivery.straps_table:
        print(f"{name:40s} {length:8.2f} {width:10.2f}")


def write_cell(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.clear_cells()
    options.add_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


if __name__ == "__main__":
    core = draw_core()
    OUT.mkdir(parents=True, exist_ok=True)
    nofill = draw_nofill(core)
    delivery = draw_delivery(core, nofill)
    print(write_cell(core.layout, core.top, OUT / "iselna_core.gds"))
    print(write_cell(core.layout, nofill, OUT / "iselna_core_nofill.gds"))
    print(write_cell(core.layout, delivery.top, OUT / "iselna_delivery.gds"))
    print(write_lef(core))
    for name, box in core.keepouts.items():
        spiral = INDUCTORS[name]
        print(f"{name} {spiral['pH']} pH, {spiral['turns']} turns of {spiral['outer']} um: "
              f"keep-out {box.left:.2f} {box.bottom:.2f} {box.right:.2f} {box.top:.2f}")
    print_straps(delivery)
