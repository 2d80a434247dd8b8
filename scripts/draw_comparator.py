#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_comparator.py  layout of the sar_comparator double-tail comparator
# ------------------------------------------------------------------------------
"""Draw build/gds/sar_comparator.gds, mirrored about the horizontal axis y = 0."""

import argparse
import atexit
import math
import os
import pathlib
import shutil
import sys
import tempfile

import gdstk

# ------------------------------------------------------------------------------
# layers (layer, datatype)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25
SKIPPED = {(63, 0)}       # text layer of the PCells

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]

# ------------------------------------------------------------------------------
# rules (um)
# ------------------------------------------------------------------------------
GRID        = 0.005
CONT_SIZE   = 0.16
VIA_SIZE    = 0.19
POLY_ENC    = 0.07        # GatPoly around a gate contact
LINE        = 0.20        # Metal2 to Metal4 lines
PAD_LONG    = 0.36        # Metal1 pad of a contact or Via1, with its area rule
PAD_SHORT   = 0.26
STACK_PAD   = 0.39        # Metal2 to Metal4 pad of a via stack, with its area rule

# ------------------------------------------------------------------------------
# input pair
# ------------------------------------------------------------------------------
PAIR_FINGER  = 1.0
PAIR_LENGTH  = 0.3
PAIR_FINGERS = 6          # dummy, ABBA, dummy in each row
ROW_GAP      = 0.7        # axis to the edge of each row
DRAIN_LINE   = 0.41       # DP and DN lines between the rows
NEAR_LINE    = 2.01       # inner gates, Metal4
DUMMY_LINE   = 2.10       # dummy gates to the ring
STRAP_END    = 0.80       # dummy straps, over the outer gates
FAR_LINE     = 3.03       # outer gates, Metal2
SHIELD_LINE  = 2.61       # VSS on Metal2 between them
CROSS_X      = 0.68       # Metal3 crossings of DP and DN
DRAIN_REACH  = 2.20       # half length of the DP and DN lines
GATE_REACH   = 2.60       # INP and INN lines
RISER_X      = -3.25      # Metal2 risers out from the ring: VSS INP VSS INN VSS
RISER_PITCH  = 0.51
INP_JOIN_X   = RISER_X - RISER_PITCH
SHIELD_X     = RISER_X - 2 * RISER_PITCH
INN_JOIN_X   = RISER_X - 3 * RISER_PITCH
RING_INNER   = 2.95       # sides
RING_TOP     = 3.40       # top and bottom, clear of the far lines
RING_WIDTH   = 0.36
PLANE_BOTTOM = 1.70       # Metal3 shield over the gate lines
PLANE_SIDE   = 3.10
RING_STACK_X = 2.9        # VSS of the ring up to the MIM plate, clear of DP

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# kit devices
# ------------------------------------------------------------------------------
class Kit:
    """The kit's PCells, drawn one at a time by the klayout module."""

    def __init__(self):
        sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
        # The kit's library writes each PCell module to <temp>/<name>_pre.py
        # and removes it once loaded, so two drawings started at once removed
        # each other's files. Each run loads the kit from a temp folder of its own.
        tempfile.tempdir = tempfile.mkdtemp(prefix="draw_comparator-")
        atexit.register(shutil.rmtree, tempfile.tempdir, True)
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.layout = klayout.db.Layout()
        self.layout.dbu = 0.001
        self.cells = {}

    def device(self, kind, **params):
        key = (kind, *sorted(params.items()))
        if key not in self.cells:
            self.cells[key] = Device(self, kind, params, f"{kind}_{len(self.cells)}")
        return self.cells[key]


class Device:
    """One PCell as a gdstk cell, with its strips, gates and diffusion in its own frame."""

    def __init__(self, kit, kind, params, name):
        pcell = kit.layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.cell = gdstk.Cell(name)
        boxes = {}
        for index in kit.layout.layer_indexes():
            info = kit.layout.get_info(index)
            layer = (info.layer, info.datatype)
            if layer in SKIPPED:
                continue
            shapes = pcell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if not shape.is_text():
                    polygon = shape.polygon.transformed(shapes.trans())
                    points = [(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
                    self.cell.add(gdstk.Polygon(points, layer=layer[0], datatype=layer[1]))
                    boxes.setdefault(layer, []).append(tuple(value / 1000 for value in (
                        polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().right, polygon.bbox().top)))
                shapes.next()
        self.boxes = boxes
        if ACTIV not in boxes:
            return
        activ = boxes[ACTIV]
        self.activ = (min(b[0] for b in activ), min(b[1] for b in activ),
                      max(b[2] for b in activ), max(b[3] for b in activ))
        width = self.activ[3] - self.activ[1]
        self.strips = sorted({round((b[0] + b[2]) / 2, 4) for b in boxes[METAL1] if b[3] - b[1] >= width - 1e-6})
        self.gates = sorted({round((b[0] + b[2]) / 2, 4) for b in boxes[GATPOLY]})
        self.poly = (min(b[1] for b in boxes[GATPOLY]), max(b[3] for b in boxes[GATPOLY]))

    @property
    def centre(self):
        return ((self.activ[0] + self.activ[2]) / 2, (self.activ[1] + self.activ[3]) / 2)


# ------------------------------------------------------------------------------
# sheets of shapes and their images
# ------------------------------------------------------------------------------
class Sheet:
    """Boxes and device placements, which can be mirrored or turned as a whole."""

    def __init__(self):
        self.boxes = []
        self.places = []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def rect(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def place(self, device, x, y, rotation=0):
        """Device with its diffusion centred on (x, y), turned by a multiple of 90 degrees."""
        cx, cy = device.centre
        ox, oy = turn((-cx, -cy), rotation)
        self.places.append((device, (x + ox, y + oy), rotation, False))

    def image(self, function, rotation, reflect):
        """The sheet under a point map and the matching change of placement."""
        other = Sheet()
        for layer, x1, y1, x2, y2 in self.boxes:
            (ax, ay), (bx, by) = function((x1, y1)), function((x2, y2))
            other.box(layer, ax, ay, bx, by)
        for device, origin, turned, reflected in self.places:
            new_turn = (rotation(turned) if not reflect else -turned) % 360
            other.places.append((device, function(origin), new_turn, reflected != reflect))
        return other

    def mirrored(self):
        """Image in the horizontal axis, the N side of a P-side sheet."""
        return self.image(lambda p: (p[0], -p[1]), None, True)

    def turned(self, cx, cy):
        """Image turned by 180 degrees about (cx, cy)."""
        return self.image(lambda p: (2 * cx - p[0], 2 * cy - p[1]), lambda angle: angle + 180, False)

    def extend(self, other):
        self.boxes += other.boxes
        self.places += other.places

    # ---- contacts and vias ----------------------------------------------------
    def gate_contact(self, x, y, poly_from, along="y", pad="long"):
        """Contact on a gate finger at (x, y), with the poly run out to it from poly_from.

        The gate runs along y (a vertical finger) or along x. The Metal1 pad is
        long in the direction of the finger unless pad is "across".
        """
        reach = CONT_SIZE / 2 + POLY_ENC
        if along == "y":
            self.box(GATPOLY, x - reach, min(poly_from, y - reach), x + reach, max(poly_from, y + reach))
            size = (PAD_SHORT, PAD_LONG) if pad == "long" else (PAD_LONG, PAD_SHORT)
        else:
            self.box(GATPOLY, min(poly_from, x - reach), y - reach, max(poly_from, x + reach), y + reach)
            size = (PAD_LONG, PAD_SHORT) if pad == "long" else (PAD_SHORT, PAD_LONG)
        self.rect(METAL1, x, y, *size)
        self.square(CONT, x, y, CONT_SIZE)

    def via1(self, x, y, along="x"):
        """Via1 with its Metal1 pad, long along x or y."""
        self.square(VIA1, x, y, VIA_SIZE)
        if along == "x":
            self.rect(METAL1, x, y, PAD_LONG, PAD_SHORT)
        else:
            self.rect(METAL1, x, y, PAD_SHORT, PAD_LONG)


def turn(point, rotation):
    x, y = point
    for _ in range((rotation // 90) % 4):
        x, y = -y, x
    return (x, y)


class Placed:
    """A device placed with its diffusion centred on (x, y); turned devices have horizontal gates."""

    def __init__(self, sheet, device, x, y, turned=False):
        sheet.place(device, x, y, 90 if turned else 0)
        self.x, self.y, self.turned = x, y, turned
        cx, cy = device.centre
        along = self.y if turned else self.x
        self.strips = [snap(along + strip - cx) for strip in device.strips]
        self.gates = [snap(along + gate - cx) for gate in device.gates]
        self.half = snap((device.activ[3] - device.activ[1]) / 2)
        self.reach = snap(device.poly[1] - cy)
        self.length = snap((device.activ[2] - device.activ[0]) / 2)


# ------------------------------------------------------------------------------
# floorplan (um): the axis is y = 0 with the P side above it
# ------------------------------------------------------------------------------
LEFT_EDGE    = -5.5
RIGHT_EDGE   = 15.5
TOP_EDGE     = 5.0

TAIL_X       = 4.44       # XMT, first-stage tail
NPAIR_X      = 6.3        # XMLPN and XMLNN
LATCH_NMOS_L = 0.13
PPAIR_X      = 8.9        # XMLPP and XMLNP
LATCH_TAIL_X = 10.94
CLOCK_P_X    = 12.605     # XMCP
CLOCK_N_X    = 14.105     # XMCN
RESET        = (6.555, 1.45)
PRECHARGE    = (9.3, 1.5)
BUFFER_N_X   = 7.7
BUFFER_P_X   = 9.2
BUFFER_Y     = (3.0, 4.1)

PAIR_PAD     = 0.62       # gate contacts of the cross pairs, from their centre
DP_Y         = 2.1        # DP on Metal3
DP_RISER_X   = 3.6
LP_RISER_X   = 8.38
LP_JOG_X     = 7.6
LP_Y         = 0.51
CCLK_ARM_Y   = 0.62       # clock-inverter gates
VSS_COLUMN   = 7.27       # clear of a long XMLPN
VDDA_COLUMN  = 10.0

NWELL_LEFT   = 8.31
NWELL_RIGHT  = 13.35
NWELL_WIDE   = 14.0       # away from XMCN
NTAP_X       = 13.45
PTAP_X       = 14.9
VDDA_RAIL    = (11.7, 12.3)
VSS_RAIL     = (14.9, 15.5)
MIM_ORIGIN   = (3.2, 0.85)
MIM_SIDE     = 3.5
ISLAND       = (7.91, 2.1)
BAND         = (4.35, 4.95)   # Metal5 from the MIM plate to the VSS rail

PAD_LINE = 0.145          # half a via and its end cap


def line(sheet, layer, x1, y1, x2, y2):
    """A Metal2 to Metal4 line between two via centres, horizontal or vertical."""
    if abs(y1 - y2) < 1e-9:
        sheet.box(layer, min(x1, x2) - PAD_LINE, y1 - LINE / 2, max(x1, x2) + PAD_LINE, y1 + LINE / 2)
    else:
        sheet.box(layer, x1 - LINE / 2, min(y1, y2) - PAD_LINE, x1 + LINE / 2, max(y1, y2) + PAD_LINE)


def wire(sheet, x1, y1, x2, y2, width=0.16):
    """A Metal1 line between two points, horizontal or vertical."""
    if abs(y1 - y2) < 1e-9:
        sheet.box(METAL1, min(x1, x2), y1 - width / 2, max(x1, x2), y1 + width / 2)
    else:
        sheet.box(METAL1, x1 - width / 2, min(y1, y2), x1 + width / 2, max(y1, y2))


def plane(sheet, layer, x1, y1, x2, y2, holes):
    """A box less a square around each stack in holes, so that the stack clears it."""
    clear = STACK_PAD / 2 + 0.21
    pieces = [(x1, y1, x2, y2)]
    for hx, hy in holes:
        cut = (hx - clear, hy - clear, hx + clear, hy + clear)
        left = []
        for a, b, c, d in pieces:
            if cut[0] >= c or cut[2] <= a or cut[1] >= d or cut[3] <= b:
                left.append((a, b, c, d))
                continue
            left += [(a, b, cut[0], d), (cut[2], b, c, d),
                     (max(a, cut[0]), b, min(c, cut[2]), cut[1]), (max(a, cut[0]), cut[3], min(c, cut[2]), d)]
        pieces = [piece for piece in left if piece[2] - piece[0] > 1e-6 and piece[3] - piece[1] > 1e-6]
    for piece in pieces:
        sheet.box(layer, *piece)


def stack(sheet, x, y, low, high, along="y"):
    """Vias from metal low to high with the pads an isolated stack needs."""
    for level in range(low, high):
        sheet.square(VIAS[level - 1], x, y, VIA_SIZE)
    for level in range(low, high + 1):
        if level == 1:
            sheet.rect(METAL1, x, y, *((PAD_SHORT, PAD_LONG) if along == "y" else (PAD_LONG, PAD_SHORT)))
        else:
            sheet.square(METALS[level - 1], x, y, STACK_PAD)


# ------------------------------------------------------------------------------
# input pair in its guard ring
# ------------------------------------------------------------------------------
def draw_pair(kit, half, whole, side):
    """The input pair, ABBA over BAAB, centred on the origin.

    The half sheet holds the upper row and its wiring. Turned about the
    centre it gives the lower row, so every shape of DP has a turned twin in
    DN and every shape of INP one in INN, the crossings between the rows
    included. Shapes that are their own image go into the whole sheet once,
    and the side sheet takes the P-side exits, which are mirrored. Returns
    the fingers as (device, x, y), lower row included.
    """
    device = kit.device("nmos", w=f"{PAIR_FINGER * PAIR_FINGERS:g}u", l=f"{PAIR_LENGTH:g}u",
                        ng=PAIR_FINGERS)
    row_y = ROW_GAP + PAIR_FINGER / 2
    row = Placed(half, device, 0.0, row_y)
    strips, gates = row.strips, row.gates
    top = ROW_GAP + PAIR_FINGER
    poly_top = row_y + row.reach - 0.01
    strip = 0.16

    # upper row: VSS DP TAIL DN TAIL DP VSS
    for index in (1, 5):
        x = strips[index]
        half.box(METAL1, x - strip / 2, DRAIN_LINE, x + strip / 2, ROW_GAP)
        half.square(VIA1, x, DRAIN_LINE, VIA_SIZE)
        half.rect(METAL1, x, DRAIN_LINE, PAD_SHORT, PAD_LONG)
    for index in (2, 4):
        x = strips[index]
        half.box(METAL1, x - strip / 2, 0.0, x + strip / 2, ROW_GAP)
    half.box(METAL2, -DRAIN_REACH, DRAIN_LINE - LINE / 2, DRAIN_REACH, DRAIN_LINE + LINE / 2)

    # DN of the upper row crosses to the lower DN line on Metal3
    half.square(VIA1, strips[3], row_y, VIA_SIZE)
    half.rect(METAL1, strips[3], row_y, PAD_SHORT, PAD_LONG)
    line(half, METAL2, -CROSS_X, row_y, strips[3], row_y)
    half.square(VIA2, -CROSS_X, row_y, VIA_SIZE)
    line(half, METAL3, -CROSS_X, -DRAIN_LINE, -CROSS_X, row_y)
    half.square(VIA2, -CROSS_X, -DRAIN_LINE, VIA_SIZE)

    # gates: dummy INP INN INN INP dummy, and the turned lower row
    roles = ["XMDP", "XMIP", "XMIN", "XMIN", "XMIP", "XMDP"]
    partner = {"XMIP": "XMIN", "XMIN": "XMIP", "XMDP": "XMDN"}
    fingers = [(role, x, row_y) for role, x in zip(roles, gates)]
    fingers += [(partner[role], -x, -y) for role, x, y in fingers]

    # The inner gates rise to Metal4 and the outer gates take Metal2 beyond
    # them, so that no gate of one input runs under a line of the other, with
    # a VSS line on Metal2 and a VSS plane on Metal3 between the two lines.
    # The inner gates meet on a poly bridge just past the diffusion and rise
    # from one contact between them, because poly of one input beside the
    # gates of the other is what couples the inputs most.
    bridge = top + 0.07
    half.box(GATPOLY, gates[2] - PAIR_LENGTH / 2, bridge, gates[3] + PAIR_LENGTH / 2, poly_top + 0.04)
    half.gate_contact(0.0, NEAR_LINE, bridge, pad="across")
    stack(half, 0.0, NEAR_LINE, 1, 4, along="x")
    half.box(METAL4, -GATE_REACH, NEAR_LINE - LINE / 2, GATE_REACH, NEAR_LINE + LINE / 2)
    for index in (1, 4):
        half.gate_contact(gates[index], FAR_LINE, poly_top)
        half.square(VIA1, gates[index], FAR_LINE, VIA_SIZE)
    half.box(METAL2, -GATE_REACH, FAR_LINE - LINE / 2, GATE_REACH, FAR_LINE + LINE / 2)
    half.box(METAL2, -GATE_REACH, SHIELD_LINE - LINE / 2, GATE_REACH, SHIELD_LINE + LINE / 2)
    for x in (-1.5, 1.5):
        half.square(VIA2, x, SHIELD_LINE, VIA_SIZE)
    top_plane = RING_TOP + RING_WIDTH / 2 + STACK_PAD / 2
    plane(half, METAL3, -PLANE_SIDE, PLANE_BOTTOM, PLANE_SIDE, top_plane, [(0.0, NEAR_LINE)])

    # Dummies with gate and outer strip on the ring. A dummy with all three
    # ends on DP would be left out of LVS, but Magic gives one of its ends no
    # diffusion area and the kit's model wrapper then computes all four
    # junction values afresh, a different amount on DP and on DN. The straps
    # run in over the outer gates, which screens the far gate pads of the two
    # rows from each other.
    for index, outer, sign in ((0, 0, -1), (5, 6, 1)):
        x, xs = gates[index], strips[outer]
        half.gate_contact(x, DUMMY_LINE, poly_top)
        half.box(METAL1, xs - strip / 2, top - 0.01, xs + strip / 2, DUMMY_LINE + PAD_LONG / 2)
        half.box(METAL1, sign * (RING_INNER + 0.06), DUMMY_LINE - PAD_LONG / 2, sign * STRAP_END, DUMMY_LINE + PAD_LONG / 2)

    # TAIL on the axis, out to XMT
    for index in (2, 4):
        whole.square(VIA1, strips[index], 0.0, VIA_SIZE)
        whole.rect(METAL1, strips[index], 0.0, PAD_SHORT, PAD_LONG)

    # VSS between the rows on poly, Metal1 and Metal3, so that the gates and
    # pads of one row do not face those of the other across the axis
    whole.box(GATPOLY, -GATE_REACH - 0.15, -0.15, GATE_REACH + 0.15, 0.15)
    for x in (-GATE_REACH, 0.0, GATE_REACH):
        whole.square(CONT, x, 0.0, CONT_SIZE)
    whole.rect(METAL1, 0.0, 0.0, 0.72, PAD_SHORT)
    for sign in (1, -1):
        whole.box(METAL1, sign * (GATE_REACH - PAD_SHORT / 2), -PAD_SHORT / 2, sign * (RING_INNER + 0.06), PAD_SHORT / 2)
    whole.rect(METAL3, 0.0, 0.0, 0.72, STACK_PAD)
    whole.square(VIA3, 0.0, 0.0, VIA_SIZE)

    # guard ring, p+ tied to VSS
    for layer, grow in ((ACTIV, 0.0), (METAL1, -0.05), (PSD, 0.03)):
        side_x, side_y = RING_INNER - grow, RING_TOP - grow
        outer_x, outer_y = RING_INNER + RING_WIDTH + grow, RING_TOP + RING_WIDTH + grow
        for sign in (1, -1):
            whole.box(layer, -outer_x, sign * side_y, outer_x, sign * outer_y)
            whole.box(layer, sign * side_x, -outer_y, sign * outer_x, outer_y)
    middle_x = RING_INNER + RING_WIDTH / 2
    middle_y = RING_TOP + RING_WIDTH / 2
    count = int(2 * middle_x / 0.36)
    for index in range(count + 1):
        offset = snap((index - count / 2) * 0.36)
        for sign in (1, -1):
            whole.square(CONT, offset, sign * middle_y, CONT_SIZE)
    count = int(2 * middle_y / 0.36)
    for index in range(count + 1):
        offset = snap((index - count / 2) * 0.36)
        if abs(offset) < middle_y - 0.3:
            for sign in (1, -1):
                whole.square(CONT, sign * middle_x, offset, CONT_SIZE)

    # The two lines of each input join outside the ring, on the side away from
    # DP and DN. The far line of each row runs on Metal2 to its port, and the
    # near line on Metal4 to a Metal2 riser that climbs to the far line of the
    # other row. The joins cross, so INN joins further out, and both near
    # lines run out to the outer join to keep their lengths equal.
    for sign, join in ((1, INP_JOIN_X), (-1, INN_JOIN_X)):
        port, near = sign * FAR_LINE, -sign * NEAR_LINE
        whole.box(METAL2, LEFT_EDGE, port - LINE / 2, -GATE_REACH, port + LINE / 2)
        line(whole, METAL4, INN_JOIN_X, near, -GATE_REACH + PAD_LINE, near)
        stack(whole, join, near, 2, 4)
        line(whole, METAL2, join, near, join, port)

    # VSS risers on both sides of each join, so that the two joins see the
    # same shield, and arms between each stack and the port line beyond it
    shields = [RISER_X, SHIELD_X, INN_JOIN_X - RISER_PITCH]
    for x in shields:
        whole.box(METAL2, x - LINE / 2, -SHIELD_LINE - LINE / 2, x + LINE / 2, SHIELD_LINE + LINE / 2)
        for y in (-1.0, 1.0):
            whole.square(VIA2, x, y, VIA_SIZE)
    for sign, end in ((1, shields[2]), (-1, shields[0])):
        y = sign * SHIELD_LINE
        whole.box(METAL2, SHIELD_X, y - LINE / 2, end, y + LINE / 2)

    # Metal3 plane over the joins, tied to the ring
    holes = [(INP_JOIN_X, -NEAR_LINE), (INN_JOIN_X, NEAR_LINE)]
    plane(whole, METAL3, shields[2] - 0.15, -top_plane, -PLANE_SIDE, top_plane, holes)
    for y in (-NEAR_LINE, 0.0, NEAR_LINE):
        stack(whole, -middle_x, y, 1, 3)
    for x in (-2.0, 0.0, 2.0):
        for sign in (1, -1):
            stack(whole, x, sign * middle_y, 1, 3, along="x")

    # Metal4 lines on one layer couple across the whole halo of the
    # extraction, so the near lines of the two rows, 4 um apart, are kept
    # apart by a VSS line on the axis.
    line(whole, METAL4, INN_JOIN_X, 0.0, GATE_REACH - PAD_LINE, 0.0)
    whole.square(VIA3, SHIELD_X, 0.0, VIA_SIZE)

    # DP out to the right, the ring to the MIM plate
    line(side, METAL2, DRAIN_REACH - PAD_LINE, DRAIN_LINE, DP_RISER_X, DRAIN_LINE)
    stack(side, RING_STACK_X, middle_y, 1, 4)
    side.square(VIA4, RING_STACK_X, middle_y, VIA_SIZE)
    return fingers


# ------------------------------------------------------------------------------
# devices on the axis
# ------------------------------------------------------------------------------
def draw_axis(kit, whole):
    """XMT, the cross pairs, the latch tail and the clock inverter, each its own mirror image."""
    # first-stage tail: TAIL at the left, VSS at the right
    tail = Placed(whole, kit.device("nmos", w="0.5u", l="1u", ng=1), TAIL_X, 0.0)
    tail_strip, tail_vss = tail.strips
    # TAIL runs across the whole pair, so that it couples alike to both rows
    line(whole, METAL2, -DRAIN_REACH + PAD_LINE, 0.0, tail_strip, 0.0)
    whole.via1(tail_strip, 0.0, along="y")
    gate_pair(whole, TAIL_X, tail.half + 0.3, tail.reach - 0.01)
    stack(whole, TAIL_X, 0.0, 1, 3)

    # NMOS cross pair: LP above, VSS on the axis, LN below
    npair = Placed(whole, kit.device("nmos", w="1u", l=f"{LATCH_NMOS_L:g}u", ng=2), NPAIR_X, 0.0, turned=True)
    whole.square(VIA1, NPAIR_X, 0.0, VIA_SIZE)
    whole.rect(METAL1, NPAIR_X, 0.0, PAD_LONG, PAD_SHORT)
    whole.via1(tail_vss, 0.0, along="y")
    line(whole, METAL2, tail_vss, 0.0, NPAIR_X + PAIR_PAD + 0.3, 0.0)
    wire(whole, tail_vss, -0.95, tail_vss, 0.95)
    for sign in (1, -1):
        stack(whole, tail_vss, sign * 0.95, 1, 4)
        whole.square(VIA4, tail_vss, sign * 0.95, VIA_SIZE)

    # PMOS cross pair: LP above, LTAIL on the axis, LN below
    ppair = Placed(whole, kit.device("pmos", w="1u", l="0.13u", ng=2), PPAIR_X, 0.0, turned=True)

    # latch tail: LTAIL at the left, VDDA at the right
    latch = Placed(whole, kit.device("pmos", w="0.3u", l="1u", ng=1), LATCH_TAIL_X, 0.0)
    ltail, latch_vdda = latch.strips
    whole.square(VIA1, PPAIR_X, 0.0, VIA_SIZE)
    whole.rect(METAL1, PPAIR_X, 0.0, PAD_LONG, PAD_SHORT)
    whole.via1(ltail, 0.0, along="y")
    line(whole, METAL2, PPAIR_X - PAIR_PAD - 0.3, 0.0, ltail, 0.0)
    gate_pair(whole, LATCH_TAIL_X, latch.half + 0.4, latch.reach - 0.01)
    whole.via1(LATCH_TAIL_X, 0.0, along="y")

    # clock inverter across the well edge: CLKB between the two
    clock_p = Placed(whole, kit.device("pmos", w="0.45u", l="0.13u", ng=1), CLOCK_P_X, 0.0)
    clock_n = Placed(whole, kit.device("nmos", w="0.3u", l="0.13u", ng=1), CLOCK_N_X, 0.0)
    p_vdda, p_clkb = clock_p.strips
    n_clkb, n_vss = clock_n.strips
    wire(whole, latch_vdda, 0.0, p_vdda, 0.0)
    wire(whole, p_clkb, 0.0, n_clkb, 0.0)
    middle = (p_clkb + n_clkb) / 2
    whole.via1(middle, 0.0)
    line(whole, METAL2, LATCH_TAIL_X, 0.0, middle, 0.0)
    for sign in (1, -1):
        y = sign * CCLK_ARM_Y
        for placed in (clock_p, clock_n):
            whole.gate_contact(placed.x, y, sign * (placed.reach - 0.01))
        wire(whole, clock_p.x, y, clock_n.x, y)
        stack(whole, middle, y, 1, 3)
    line(whole, METAL3, middle, -CCLK_ARM_Y, middle, CCLK_ARM_Y)

    # one pSD over the latch tail and XMCP
    whole.box(PSD, latch.x + latch.length, -latch.half - 0.3, clock_p.x - clock_p.length, latch.half + 0.3)

    # VDDA of the latch tail up to the rail
    wire(whole, latch_vdda, -0.95, latch_vdda, 0.95)
    for sign in (1, -1):
        stack(whole, latch_vdda, sign * 0.95, 1, 4)

    # VSS of XMCN and the right substrate tap
    whole.via1(n_vss, 0.0, along="y")
    whole.via1(PTAP_X, 0.0, along="y")
    line(whole, METAL2, n_vss, 0.0, 15.2, 0.0)
    line(whole, METAL2, 15.2, -0.95, 15.2, 0.95)
    for sign in (1, -1):
        stack(whole, 15.2, sign * 0.95, 2, 4)
    whole.box(ACTIV, PTAP_X - 0.15, -1.5, PTAP_X + 0.15, 1.5)
    whole.box(PSD, PTAP_X - 0.18, -1.6, PTAP_X + 0.25, 1.6)
    whole.box(METAL1, PTAP_X - 0.08, -1.45, PTAP_X + 0.08, 1.45)
    for index in range(8):
        whole.square(CONT, PTAP_X, snap(-1.26 + index * 0.36), CONT_SIZE)

    # CCLK on Metal3 along the axis, out to the right edge
    line(whole, METAL3, TAIL_X, 0.0, RIGHT_EDGE - PAD_LINE, 0.0)
    return npair, ppair


def gate_pair(sheet, x, y, poly_from):
    """Gate contacts at both ends of a vertical gate, joined over it in Metal1."""
    for sign in (1, -1):
        sheet.gate_contact(x, sign * y, sign * poly_from)
    wire(sheet, x, -y, x, y)


def draw_cross_pair(half, pair, signal_y, gate_y):
    """One side of a cross pair: the strip at signal_y and its own gate, for the half sheet.

    The strip of LP runs out to the right and down to the lower gate, which
    belongs to the other side; the turned copy draws LN the same way.
    """
    pad = pair.x + PAIR_PAD
    half.gate_contact(pad, -gate_y, pair.x + pair.reach - 0.01, along="x")
    wire(half, pair.x + pair.half, signal_y, pad + 0.08, signal_y)
    wire(half, pad, -gate_y, pad, signal_y + 0.08)


# ------------------------------------------------------------------------------
# P side, mirrored for the N side
# ------------------------------------------------------------------------------
def draw_side(kit, side, npair):
    """Reset, precharge, MIM, buffers and the wiring of DP, LP, BP and OUTP.

    The P side sits above the NMOS cross pair. A pair with longer gates lifts
    it by as much, and the risers of DP, LP and CCLK and the Metal5 under the
    MIM stretch to reach it. Returns the height of OUTP.
    """
    lp_strip = npair.strips[-1]
    lift = snap(lp_strip - LP_Y)

    def up(y):
        return snap(y + lift)

    # LP from the NMOS pair to the PMOS pair
    side.via1(NPAIR_X, lp_strip)
    side.via1(PPAIR_X, LP_Y)
    route = [(NPAIR_X, lp_strip), (LP_JOG_X, lp_strip), (LP_JOG_X, LP_Y), (PPAIR_X, LP_Y)]
    for (x1, y1), (x2, y2) in zip(route, route[1:]):
        if (x1, y1) != (x2, y2):
            line(side, METAL2, x1, y1, x2, y2)

    # XMRP: LP at the left, VSS at the right, gate on DP
    reset_y = up(RESET[1])
    reset = Placed(side, kit.device("nmos", w="0.5u", l="0.13u", ng=1), RESET[0], reset_y)
    reset_lp, reset_vss = reset.strips
    wire(side, reset_lp, lp_strip, reset_lp, reset_y)
    side.gate_contact(RESET[0], up(DP_Y), reset_y + reset.reach - 0.01)
    stack(side, RESET[0], up(DP_Y), 1, 3)

    # DP on Metal3 from the pair to XMPP, with the MIM island
    side.square(VIA2, DP_RISER_X, DRAIN_LINE, VIA_SIZE)
    line(side, METAL3, DP_RISER_X, DRAIN_LINE, DP_RISER_X, up(DP_Y))

    # XMPP: DP at the left, VDDA at the right, gate on CCLK from below
    precharge_y = up(PRECHARGE[1])
    precharge = Placed(side, kit.device("pmos", w="0.3u", l="0.13u", ng=1), PRECHARGE[0], precharge_y)
    pre_dp, pre_vdda = precharge.strips
    wire(side, pre_dp, precharge_y, pre_dp, up(DP_Y))
    stack(side, pre_dp, up(DP_Y), 1, 3)
    line(side, METAL3, DP_RISER_X, up(DP_Y), max(pre_dp, ISLAND[0]), up(DP_Y))
    gate_y = up(1.03)
    side.gate_contact(PRECHARGE[0], gate_y, precharge_y - precharge.reach + 0.01, pad="across")
    stack(side, PPAIR_X, gate_y, 1, 3, along="x")
    wire(side, PPAIR_X, gate_y, PRECHARGE[0], gate_y, width=0.26)
    side.box(PSD, PRECHARGE[0] - precharge.length - 0.18, 0.8, PPAIR_X + 0.55, precharge_y)
    line(side, METAL3, PPAIR_X, 0.0, PPAIR_X, gate_y)

    # buffers: LP to BP, then BP to OUTP, NMOS left of the well and PMOS in it
    buffer_y = [up(y) for y in BUFFER_Y]
    first_n = Placed(side, kit.device("nmos", w="0.3u", l="0.13u", ng=1), BUFFER_N_X, buffer_y[0], True)
    first_p = Placed(side, kit.device("pmos", w="0.45u", l="0.13u", ng=1), BUFFER_P_X, buffer_y[0], True)
    second_n = Placed(side, kit.device("nmos", w="0.6u", l="0.13u", ng=1), BUFFER_N_X, buffer_y[1], True)
    second_p = Placed(side, kit.device("pmos", w="0.9u", l="0.13u", ng=1), BUFFER_P_X, buffer_y[1], True)
    for low, high, y in ((first_n, first_p, buffer_y[0]), (second_n, second_p, buffer_y[1])):
        side.box(GATPOLY, low.x + low.reach - 0.01, y - 0.065, high.x - high.reach + 0.01, y + 0.065)
        side.gate_contact(LP_RISER_X, y, low.x + low.reach - 0.01, along="x")
        wire(side, LP_RISER_X, y - 0.25, LP_RISER_X, y, width=0.26)
        side.via1(LP_RISER_X, y - 0.25, along="y")
    line(side, METAL2, LP_RISER_X, LP_Y, LP_RISER_X, buffer_y[0] - 0.25)

    # BP and OUTP on Metal2 over the upper strips
    for low, high, name in ((first_n, first_p, "BP"), (second_n, second_p, "OUTP")):
        y = low.strips[1]
        for placed in (low, high):
            side.square(VIA1, placed.x, y, VIA_SIZE)
            side.rect(METAL1, placed.x, y, 0.29, 0.32)
        end = RIGHT_EDGE - PAD_LINE if name == "OUTP" else high.x
        line(side, METAL2, low.x, y, end, y)
    line(side, METAL2, LP_RISER_X, first_n.strips[1], LP_RISER_X, buffer_y[1] - 0.25)

    # VSS column left of the NMOS buffers, to the MIM plate
    wire(side, reset_vss, reset_y, VSS_COLUMN, reset_y)
    wire(side, VSS_COLUMN, reset_y - 0.08, VSS_COLUMN, second_n.strips[0] + 0.08)
    for placed in (first_n, second_n):
        wire(side, VSS_COLUMN, placed.strips[0], placed.x, placed.strips[0])
    stack(side, VSS_COLUMN, up(2.7), 1, 4)
    side.box(METAL4, VSS_COLUMN - 0.37, up(2.7) - STACK_PAD / 2, VSS_COLUMN, up(2.7) + STACK_PAD / 2)
    side.square(VIA4, VSS_COLUMN - 0.2, up(2.7), VIA_SIZE)

    # VDDA column right of the PMOS buffers, to the rail
    wire(side, pre_vdda, precharge_y, pre_vdda, first_p.strips[0])
    wire(side, first_p.x, first_p.strips[0], VDDA_COLUMN + 0.08, first_p.strips[0])
    wire(side, second_p.x, second_p.strips[0], VDDA_COLUMN + 0.08, second_p.strips[0])
    wire(side, VDDA_COLUMN, first_p.strips[0] - 0.08, VDDA_COLUMN, second_p.strips[0] + 0.08)
    rail_x = sum(VDDA_RAIL) / 2
    vdda_y = (first_p.strips[0] + second_p.strips[0]) / 2
    stack(side, VDDA_COLUMN, vdda_y, 1, 2)
    line(side, METAL2, VDDA_COLUMN, vdda_y, rail_x, vdda_y)
    stack(side, rail_x, vdda_y, 2, 4)

    # MIM with its top plate on TopMetal1 out to the DP island
    mim = kit.device("cmim", w=f"{MIM_SIDE:g}u", l=f"{MIM_SIDE:g}u")
    mim_y = up(MIM_ORIGIN[1])
    island_y = up(ISLAND[1])
    side.places.append((mim, (MIM_ORIGIN[0], mim_y), 0, False))
    side.square(TOPVIA1, ISLAND[0], island_y, 0.42)
    side.square(METAL5, ISLAND[0], island_y, 0.62)
    side.box(TOPMETAL1, MIM_ORIGIN[0] + 2.5, island_y - 0.82, ISLAND[0] + 0.82, island_y + 0.82)
    side.square(VIA4, ISLAND[0], island_y, VIA_SIZE)
    side.square(METAL4, ISLAND[0], island_y, STACK_PAD)
    side.square(VIA3, ISLAND[0], island_y, VIA_SIZE)

    # Metal5 from the plate to the VSS rail, and down to the stacks by the axis
    plate_left, plate_right = MIM_ORIGIN[0] - 0.6, MIM_ORIGIN[0] + MIM_SIDE + 0.6
    side.box(METAL5, plate_right - 0.01, up(BAND[0]), VSS_RAIL[1], up(BAND[1]))
    side.square(VIA4, sum(VSS_RAIL) / 2, up(sum(BAND) / 2), VIA_SIZE)
    if lift > 0:
        side.box(METAL5, plate_left, MIM_ORIGIN[1] - 0.6, plate_right, mim_y - 0.59)

    # NWell tap on VDDA
    side.box(ACTIV, NTAP_X - 0.15, up(1.3), NTAP_X + 0.15, up(4.0))
    side.box(METAL1, NTAP_X - 0.08, up(1.33), NTAP_X + 0.08, up(3.97))
    for index in range(7):
        side.square(CONT, NTAP_X, up(1.47 + index * 0.36), CONT_SIZE)
    stack(side, NTAP_X, up(2.5), 1, 2)
    line(side, METAL2, rail_x, up(2.5), NTAP_X, up(2.5))
    stack(side, rail_x, up(2.5), 2, 4)
    return second_n.strips[1], lift


def draw_wells(whole, top):
    whole.box(NWELL, NWELL_LEFT, -top + 0.1, NWELL_RIGHT, top - 0.1)
    for sign in (1, -1):
        whole.box(NWELL, NWELL_RIGHT - 0.01, sign * 0.9, NWELL_WIDE, sign * (top - 0.1))


def draw_rails(whole, top):
    whole.box(METAL4, VDDA_RAIL[0], -top, VDDA_RAIL[1], top)
    whole.box(METAL4, VSS_RAIL[0], -top, VSS_RAIL[1], top)


# ------------------------------------------------------------------------------
# ports
# ------------------------------------------------------------------------------
PORTS = [
    # name, layer, x, y, width, height
    ("INP",  METAL2, LEFT_EDGE + 0.2, FAR_LINE, 0.4, LINE),
    ("INN",  METAL2, LEFT_EDGE + 0.2, -FAR_LINE, 0.4, LINE),
    ("CCLK", METAL3, RIGHT_EDGE - 0.2, 0.0, 0.4, LINE),
    ("VDDA", METAL4, sum(VDDA_RAIL) / 2, 0.0, VDDA_RAIL[1] - VDDA_RAIL[0], 2.0),
    ("VSS",  METAL4, sum(VSS_RAIL) / 2, 0.0, VSS_RAIL[1] - VSS_RAIL[0], 2.0),
]


def draw_labels(cell, outp_y):
    ports = PORTS + [("OUTP", METAL2, RIGHT_EDGE - 0.2, outp_y, 0.4, LINE),
                     ("OUTN", METAL2, RIGHT_EDGE - 0.2, -outp_y, 0.4, LINE)]
    for name, layer, x, y, width, height in ports:
        cell.add(gdstk.rectangle((snap(x - width / 2), snap(y - height / 2)),
                                 (snap(x + width / 2), snap(y + height / 2)),
                                 layer=layer[0], datatype=PIN_PURPOSE))
        cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_PURPOSE))


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
def sheets(kit):
    """The drawing as sheets: (whole, P side, turned halves with their centres, pair fingers, OUTP line)."""
    whole, side = Sheet(), Sheet()
    pair_half, npair_half, ppair_half = Sheet(), Sheet(), Sheet()
    fingers = draw_pair(kit, pair_half, whole, side)
    npair, ppair = draw_axis(kit, whole)
    for pair, half in ((npair, npair_half), (ppair, ppair_half)):
        draw_cross_pair(half, pair, pair.strips[-1], pair.gates[-1])
    outp_y, lift = draw_side(kit, side, npair)
    draw_wells(whole, TOP_EDGE + lift)
    draw_rails(whole, TOP_EDGE + lift)
    halves = [(pair_half, (0.0, 0.0)), (npair_half, (NPAIR_X, 0.0)), (ppair_half, (PPAIR_X, 0.0))]
    return whole, side, halves, fingers, outp_y


def draw(kit=None):
    """The library with the sar_comparator cell, and the input-pair fingers as (device, x, y)."""
    whole, side, halves, fingers, outp_y = sheets(kit or Kit())
    every = Sheet()
    every.extend(whole)
    every.extend(side)
    every.extend(side.mirrored())
    for half, centre in halves:
        every.extend(half)
        every.extend(half.turned(*centre))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("sar_comparator")
    for layer, x1, y1, x2, y2 in every.boxes:
        cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)), layer=layer[0], datatype=layer[1]))
    for device in sorted({device for device, _, _, _ in every.places}, key=lambda device: device.cell.name):
        library.add(device.cell)
    for device, origin, rotation, reflect in every.places:
        cell.add(gdstk.Reference(device.cell, (snap(origin[0]), snap(origin[1])),
                                 rotation=math.radians(rotation), x_reflection=reflect))
    draw_labels(cell, outp_y)
    return library, fingers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/sar_comparator.gds")
    args = parser.parse_args(argv)
    library, _ = draw()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
