#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_sampler.py  layout of the sar_sampler switches
# ------------------------------------------------------------------------------
"""Draw build/gds/sar_sampler.gds, two bootstrapped sides mirrored about the clock devices."""

import argparse
import atexit
import os
import pathlib
import shutil
import sys
import tempfile

KIT_PYTHON = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

# The kit's library writes each PCell module to <temp>/<name>_pre.py and
# removes it once loaded, so two drawings started at once removed each
# other's files. Each run loads the kit from a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="draw_sampler-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db      # noqa: E402
import sg13g2_pycell_lib     # noqa: E402,F401  registers the SG13_dev library

# ------------------------------------------------------------------------------
# layers (layer, datatype)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
PSD       = (14, 0)
METAL2    = (10, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
VMIM      = (129, 0)
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]

# PCell shapes that are neither mask nor connectivity: pins, device text and
# the bulk marker, dropped once the devices are flattened. Magic reads the
# device names on the HeatTrans marker as labels and joins every node under
# one name, so those texts go too.
PCELL_MARKERS = [(8, 2), (5, 2), (63, 0), (40, 0)]
PCELL_TEXTS   = [(51, 0)]

# ------------------------------------------------------------------------------
# rules and geometry (um)
# ------------------------------------------------------------------------------
GRID       = 0.005
CUT        = 0.19      # Via1 to Via4
CONT_SIZE  = 0.16
PAD        = 0.39      # isolated Metal2 to Metal4 landing pad, area rule
WIRE       = 0.20      # Metal2 to Metal4 tracks
PITCH      = 0.42      # Metal2 tracks
END        = 0.145     # wire end past a via centre, endcap rule

MIM_ENCLOSURE = 0.60
VMIM_SIZE     = 0.42
VMIM_SPACE    = 0.84
VMIM_INSET    = 0.36
TV1_SIZE      = 0.42
TV1_OVER      = 0.42   # TopMetal1 around TopVia1
TM1_WIDTH     = 1.64
M5_APART      = 0.60   # Metal5 islands from a plate

# Row of one side: Activ bottoms at y = 0, gate heads below, tracks above.
# L[k] are the levels of the Metal2 segments over the row.
L = [round(0.15 + PITCH * k, 3) for k in range(11)]
HEAD_VIA   = -0.35     # gate contact heads below the row
G_TRACK    = -0.90     # Metal2 joining the main-switch side gates
CBB_TRACK  = 4.59      # level of XMB's drain pad
TAP_Y      = -1.55     # substrate tap strip of the side, Activ bottom

ROW_Y      = 3.60      # row of side P above the axis
BOOST_SIDE = 14.0      # XC1, 296 fF
CZ_SIDE    = 1.4       # XCZ, 3 fF
CB_SIDE    = 1.15      # XCB, 2 fF
CD_SIDE    = 4.0       # XCD, 24 fF


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# drawing primitives
# ------------------------------------------------------------------------------
class Canvas:
    """One cell of the layout, drawn in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, layer, x1, x2, y, width=WIRE, ends=END):
        """Horizontal wire that covers vias centred at x1 and x2."""
        low, high = sorted((x1, x2))
        self.box(layer, low - ends, y - width / 2, high + ends, y + width / 2)

    def vwire(self, layer, x, y1, y2, width=WIRE, ends=END):
        low, high = sorted((y1, y2))
        self.box(layer, x - width / 2, low - ends, x + width / 2, high + ends)

    def cut(self, via, x, y):
        self.square(via, x, y, CUT)

    def stack(self, x, y, low, high, pads=True):
        """Vias from metal index low to high (1 = Metal1) at one point, with
        landing pads on the metals in between."""
        for index in range(low, high):
            self.cut(VIAS[index - 1], x, y)
            if pads and low < index:
                self.square(METALS[index - 1], x, y, PAD)

    def m1_pad(self, x, y, width=0.21, height=0.29):
        """Metal1 around a Via1 on a 0.16 um strip."""
        self.box(METAL1, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


class Device:
    """A transistor drawn by the kit's PCell, placed by its Activ's lower left."""

    def __init__(self, canvas, kind, w, l, ng, x, y, flip=False, turn=False):
        layout = canvas.layout
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        rotation = db.DTrans.R90 if turn else db.DTrans.R0
        orient = db.DTrans(db.DTrans.M90) if flip else db.DTrans(rotation)
        activ = self._bbox(layout, cell, ACTIV).transformed(orient)
        trans = db.DTrans(x - activ.left, y - activ.bottom) * orient
        canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.activ = activ.moved(db.DVector(x - activ.left, y - activ.bottom))
        self.strips = self._boxes(layout, cell, METAL1, trans, turn)
        self.polys = self._boxes(layout, cell, GATPOLY, trans, turn)

    @staticmethod
    def _bbox(layout, cell, layer):
        return cell.dbbox_per_layer(layout.layer(*layer))

    @staticmethod
    def _boxes(layout, cell, layer, trans, turn):
        boxes = {}
        for shape in cell.shapes(layout.layer(*layer)).each():
            box = shape.dbox.transformed(trans)
            boxes[(round(box.left, 3), round(box.bottom, 3))] = box
        key = (lambda box: box.bottom) if turn else (lambda box: box.left)
        return sorted(boxes.values(), key=key)

    def col(self, index):
        """Centre x of a source or drain strip, from the left."""
        return self.strips[index].center().x

    def gate(self, index=0):
        return self.polys[index].center().x


def gate_head(canvas, x, y_activ, below=True, via=True):
    """Poly head, contact and Metal1 at the end of a vertical finger, with a Via1."""
    sign = -1 if below else 1
    edge = y_activ
    cont = sorted((edge + sign * 0.24, edge + sign * 0.40))
    poly = sorted((edge + sign * 0.11, edge + sign * 0.47))
    metal = sorted((edge + sign * 0.205, edge + sign * 0.555))
    canvas.box(GATPOLY, x - 0.15, poly[0], x + 0.15, poly[1])
    canvas.box(GATPOLY, x - 0.065, min(poly[0], edge), x + 0.065, max(poly[1], edge))
    canvas.box(CONT, x - CONT_SIZE / 2, cont[0], x + CONT_SIZE / 2, cont[1])
    canvas.box(METAL1, x - 0.13, metal[0], x + 0.13, metal[1])
    y_via = edge + sign * 0.35
    if via:
        canvas.cut(VIA1, x, y_via)
    return y_via


def tap(canvas, x1, y1, x2, y2, well=False):
    """Substrate tap (pSD) or n-well tap, with its contacts and Metal1."""
    canvas.box(ACTIV, x1, y1, x2, y2)
    if not well:
        canvas.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    long_x = x2 - x1 >= y2 - y1
    length = (x2 - x1) if long_x else (y2 - y1)
    count = max(1, int((length - 0.14 + 0.18) / 0.34))
    used = count * 0.34 - 0.18
    start = snap((length - used) / 2)
    for index in range(count):
        offset = start + index * 0.34
        if long_x:
            cx, cy = x1 + offset + 0.08, (y1 + y2) / 2
        else:
            cx, cy = (x1 + x2) / 2, y1 + offset + 0.08
        canvas.square(CONT, cx, cy, CONT_SIZE)
    if long_x:
        canvas.box(METAL1, x1 + start - 0.05, y1 + 0.02, x2 - start + 0.05, y2 - 0.02)
    else:
        canvas.box(METAL1, x1 + 0.02, y1 + start - 0.05, x2 - 0.02, y2 - start + 0.05)


def mim(canvas, x, y, side):
    """MIM of side by side at (x, y) with its Vmim array, as the kit's cmim
    PCell places the vias; plates are drawn by the caller."""
    canvas.box(MIM, x, y, x + side, y + side)
    count = max(1, int((side - 2 * VMIM_INSET + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-6))
    used = count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE
    start = snap((side - used) / 2)
    for i in range(count):
        for j in range(count):
            vx = x + start + i * (VMIM_SIZE + VMIM_SPACE)
            vy = y + start + j * (VMIM_SIZE + VMIM_SPACE)
            canvas.box(VMIM, vx, vy, vx + VMIM_SIZE, vy + VMIM_SIZE)


def top_via(canvas, x, y):
    """TopVia1 onto a Metal5 island that reaches a Via4 0.45 um above it."""
    canvas.square(TOPVIA1, x, y, TV1_SIZE)
    canvas.box(METAL5, x - 0.31, y - 0.31, x + 0.31, y + 0.31 + 0.45)


# ------------------------------------------------------------------------------
# one bootstrapped side
# ------------------------------------------------------------------------------
X_STRAP_OWN   = 0.30   # own top plate strap, left of the dummy's
X_STRAP_OTHER = 1.50
X_SHIELD      = 0.90   # VSS line between the two straps
TOP_LEVEL     = 4      # own top plate's track, away from the dummy's at L[1]
SHIELD_LEVEL  = 1.20   # VSS track between the two top-plate tracks
SHIELD_END    = 0.46   # shield's via onto the crossing plate, off the axis
X_DUMMY       = 2.20
X_RING        = -0.40  # substrate ring, left and right Activ edges
JOG_Y         = -0.90
HOP_Y         = 1.25   # TOPN's stacks down to its hop under the crossing
SMP_LINE      = 1.35   # gate heads of the axis devices, either side of the axis
XMZP_VIA      = 0.60   # XMZP of each side, its strips' vias off the axis


def axis_places(x_smpb):
    """Columns of the axis devices and of the wiring that meets them, from
    the gate of XMGN, whose SMPB comes straight down. Every SMP gate lies to
    the right of that column, so SMPB never crosses the SMP lines."""
    offsets = {
        "cd": -5.625,           # XCD's MIM
        "cd_vss": -2.425,       # XCD's plate down to the substrate strips
        "gate_vdda": -1.625,    # XMGP's gate moved over to the VDDA line
        "xinvn": 0.30,
        "smp_drop": 1.53,       # XMZK's gate moved over to the SMP lines
        "xinvp": 1.95, "ntap": 3.21, "xmzp": 3.96,
        "z": 4.11,              # XMZP's drain, up to the Z track
        "xicp": 5.12, "smpbc": 6.27, "xicn": 6.60,
        "smp": 8.80,            # SMP from the axis lines to its pin
        "ring": 9.70,           # right side of the substrate ring
        "port": 10.50,          # VIN and SMP pins, outside the ring
    }
    return {name: snap(x_smpb + offset) for name, offset in offsets.items()}


def draw_side(canvas):
    """Side P in its own frame (row at y = 0, axis at y = -ROW_Y); side N is
    its mirror image. Returns the places the shared wiring reaches."""
    d = {}
    d["XD"] = Device(canvas, "nmos", "2u", "0.13u", 2, X_DUMMY, 0)
    d["XMS"] = Device(canvas, "nmos", "2u", "0.13u", 2, X_DUMMY + 1.02, 0)
    # CBT well: XMCP, its tap and XMT, whose gate Z is kept away from G
    x = d["XMS"].activ.right + 0.70
    d["XMCP"] = Device(canvas, "pmos", "0.5u", "0.13u", 1, x, 0)
    x_tap = d["XMCP"].activ.right + 0.45
    tap(canvas, x_tap, 0, x_tap + 0.30, 0.50, well=True)
    d["XMT"] = Device(canvas, "pmos", "0.5u", "0.13u", 1, x_tap + 0.75, 0)
    well_right = d["XMT"].activ.right + 0.31
    canvas.box(NWELL, d["XMCP"].activ.left - 0.31, -0.31, well_right, 0.81)
    x = well_right + 0.41
    d["XMZF"] = Device(canvas, "nmos", "0.15u", "0.13u", 1, x, 0, flip=True)
    x_b = x + 1.35
    d["XMB"] = Device(canvas, "nmos", "0.15u", "4u", 1, x_b, 0, turn=True)
    d["XMGP"] = Device(canvas, "nmos", "3u", "0.13u", 1, x_b + 0.80, 0, flip=True)
    d["XMGN"] = Device(canvas, "nmos", "1u", "0.13u", 1, d["XMGP"].activ.right + 0.35, 0, flip=True)
    d["XMZK"] = Device(canvas, "nmos", "0.5u", "0.13u", 1, d["XMGN"].activ.right + 0.35, 0)
    d["XMCN"] = Device(canvas, "nmos", "8u", "0.13u", 2, d["XMZK"].activ.right + 0.35, 0)
    place = axis_places(d["XMGN"].gate())
    reach = {"place": place}

    # gate heads below the row
    for name in ("XD", "XMS", "XMCN"):
        gates = [d[name].gate(i) for i in range(2)]
        for index, gx in enumerate(gates):
            gate_head(canvas, gx, 0, via=name == "XMS" or name == "XMCN" and index == 0)
        canvas.box(METAL1, gates[0], -0.555, gates[1], -0.205)
    for name in ("XMT", "XMCP", "XMZF", "XMGP", "XMGN", "XMZK"):
        gate_head(canvas, d[name].gate(), 0)

    # dummy gates to the substrate taps
    for index in range(2):
        gx = d["XD"].gate(index)
        canvas.box(METAL1, gx - 0.08, TAP_Y + 0.20, gx + 0.08, -0.40)

    # columns up to their tracks, each with a Via1
    columns = [
        ("XD", 0, L[0]), ("XD", 1, L[1]), ("XD", 2, L[0]), ("XMS", 1, L[TOP_LEVEL]), ("XMS", 2, L[0]),
        ("XMCP", 0, L[0]), ("XMCP", 1, L[2]), ("XMT", 0, L[2]), ("XMT", 1, L[1]),
        ("XMZF", 0, L[3]), ("XMZF", 1, CBB_TRACK),
        ("XMGP", 0, L[1]), ("XMGP", 1, L[0]), ("XMGN", 0, L[0]), ("XMGN", 1, L[1]),
        ("XMZK", 0, CBB_TRACK), ("XMZK", 1, L[3]), ("XMCN", 0, L[1]), ("XMCN", 1, CBB_TRACK), ("XMCN", 2, L[1]),
    ]
    for name, index, y in columns:
        strip = d[name].strips[index]
        cx = strip.center().x
        canvas.box(METAL1, strip.left, strip.bottom, strip.right, max(strip.top, y + END))
        canvas.m1_pad(cx, y)
        canvas.cut(VIA1, cx, y)
    canvas.box(METAL1, x_tap + 0.07, 0.05, x_tap + 0.23, L[2] + END)
    canvas.m1_pad(x_tap + 0.15, L[2])
    canvas.cut(VIA1, x_tap + 0.15, L[2])

    # XMB: source via beside its pad, gate head on the left at the G track
    source, drain = d["XMB"].strips
    canvas.box(METAL1, source.left, source.bottom, x_b + 0.60, source.top)
    x_source = x_b + 0.45
    canvas.m1_pad(x_source, L[0])
    canvas.cut(VIA1, x_source, L[0])
    canvas.box(METAL2, x_source - 0.36, L[0] - WIRE / 2, x_source + 0.36, L[0] + WIRE / 2)
    canvas.m1_pad(drain.center().x, CBB_TRACK, width=drain.width(), height=0.35)
    canvas.cut(VIA1, drain.center().x, CBB_TRACK)
    canvas.box(GATPOLY, x_b - 0.295, L[1] - 0.15, x_b, L[1] + 0.15)
    canvas.box(CONT, x_b - 0.225, L[1] - 0.08, x_b - 0.065, L[1] + 0.08)
    canvas.box(METAL1, x_b - 0.335, L[1] - 0.145, x_b - 0.015, L[1] + 0.145)
    x_gate_b = x_b - 0.145
    canvas.cut(VIA1, x_gate_b, L[1])

    # row tracks on Metal2
    cols = {(name, index): d[name].col(index) for name, index, _ in columns}
    canvas.hwire(METAL2, cols["XD", 0], cols["XMS", 2], L[0])                     # VIN
    canvas.hwire(METAL2, X_STRAP_OTHER, cols["XD", 1], L[1])                      # other TOP
    canvas.hwire(METAL2, X_STRAP_OWN, cols["XMS", 1], L[TOP_LEVEL])               # TOP
    canvas.hwire(METAL2, cols["XMT", 1], cols["XMGP", 0], L[1])                   # G
    canvas.hwire(METAL2, cols["XMCP", 1], cols["XMT", 0], L[2])                   # CBT
    canvas.hwire(METAL2, cols["XMGP", 1], cols["XMGN", 0], L[0])                  # NG
    canvas.hwire(METAL2, cols["XMGN", 1], cols["XMCN", 2], L[1])                  # VSS
    canvas.hwire(METAL2, cols["XMZF", 1], cols["XMCN", 1], CBB_TRACK)             # CBB
    x_z = d["XMCN"].activ.right + 0.60
    canvas.hwire(METAL4, d["XMT"].gate(), max(x_z, place["z"]), L[3])            # Z
    for column in (cols["XMZF", 0], cols["XMZK", 1]):
        canvas.square(METAL2, column, L[3], PAD)
        canvas.stack(column, L[3], 2, 4)

    # top-plate straps: Via2 and Via3 up to the Metal4 straps of the top cell
    for x, y in ((X_STRAP_OWN, L[TOP_LEVEL]), (X_STRAP_OTHER, L[1])):
        canvas.stack(x, y, 2, 4)

    # VSS shield between the top plates, from the track between their row
    # tracks down past the tap strip to the plate over the crossing
    canvas.hwire(METAL2, X_SHIELD, cols["XMS", 1], SHIELD_LEVEL)
    canvas.stack(X_SHIELD, SHIELD_LEVEL, 2, 4)
    canvas.vwire(METAL4, X_SHIELD, SHIELD_LEVEL, -ROW_Y + SHIELD_END)
    canvas.stack(X_SHIELD, TAP_Y + 0.15, 1, 4)
    canvas.cut(VIA3, X_SHIELD, -ROW_Y + SHIELD_END)

    # VIN on Metal4 to the far side
    for x in (cols["XMS", 2], x_source):
        canvas.stack(x, L[0], 2, 4)
    canvas.hwire(METAL4, cols["XMS", 2], place["port"], L[0])
    reach["vin"] = (place["port"], L[0])

    # G: gates on their own track below the row, joined to the row track
    # between XMT and XMZF
    g_gates = [d["XMS"].gate(0), d["XMS"].gate(1), d["XMCP"].gate(), d["XMZF"].gate()]
    for gx in g_gates:
        canvas.vwire(METAL2, gx, HEAD_VIA, G_TRACK)
    canvas.hwire(METAL2, g_gates[0], g_gates[-1], G_TRACK)
    x_jump = (d["XMT"].activ.right + d["XMZF"].activ.left) / 2
    canvas.cut(VIA2, x_jump, G_TRACK)
    canvas.vwire(METAL3, x_jump, G_TRACK, L[1])
    canvas.cut(VIA2, x_jump, L[1])

    # Z: XMT's gate up to the Z track
    x_zg = d["XMT"].gate()
    canvas.vwire(METAL2, x_zg, HEAD_VIA, HEAD_VIA + 0.43)
    canvas.cut(VIA2, x_zg, HEAD_VIA)
    canvas.vwire(METAL3, x_zg, HEAD_VIA, L[3])
    canvas.cut(VIA3, x_zg, L[3])
    canvas.square(METAL3, x_zg, L[3], PAD)
    canvas.cut(VIA3, place["z"], L[3])
    canvas.square(METAL3, place["z"], L[3], PAD)
    canvas.vwire(METAL3, place["z"], L[3], -ROW_Y + XMZP_VIA)

    # VDDA: XMCP's source down to the axis
    x_vdda = cols["XMCP", 0]
    canvas.box(METAL2, x_vdda - 0.36, L[0] - WIRE / 2, x_vdda + 0.36, L[0] + WIRE / 2)
    canvas.cut(VIA2, x_vdda, L[0])
    canvas.vwire(METAL3, x_vdda, L[0], -ROW_Y, ends=END)
    reach["vdda"] = (x_vdda, -ROW_Y)

    # VSS: row sources down to the tap strip over XINVN's source, whose
    # Metal2 runs on to the axis
    x_vss = place["xinvn"] + 0.66
    canvas.cut(VIA2, x_vss, L[1])
    canvas.vwire(METAL3, x_vss, L[1], TAP_Y + 0.15)
    canvas.vwire(METAL2, x_vss, TAP_Y + 0.15, TAP_Y + 0.15 - 0.43)
    canvas.stack(x_vss, TAP_Y + 0.15, 1, 3, pads=False)
    tap(canvas, X_RING + 0.70, TAP_Y, place["ring"] - 0.70, TAP_Y + 0.30)

    # clock and supply gates down to the axis, two of them moved over in
    # the free stretch of Metal2 below the heads
    axis = -ROW_Y
    for net, device, x_axis, y_end in (("vdda", "XMGP", place["gate_vdda"], axis),
                                       ("smpb", "XMGN", None, axis),
                                       ("smp", "XMZK", place["smp_drop"], axis + SMP_LINE),
                                       ("smpbc", "XMCN", place["smpbc"], axis)):
        gx = d[device].gate()
        x_axis = gx if x_axis is None else x_axis
        if x_axis != gx:
            # ends flush with the jog, so no notch opens at its corners
            canvas.box(METAL2, gx - WIRE / 2, HEAD_VIA + END, gx + WIRE / 2, JOG_Y - WIRE / 2)
            canvas.hwire(METAL2, gx, x_axis, JOG_Y, ends=WIRE / 2)
            canvas.box(METAL2, x_axis - WIRE / 2, JOG_Y + WIRE / 2, x_axis + WIRE / 2, y_end - END)
        else:
            canvas.vwire(METAL2, x_axis, HEAD_VIA, y_end)
        reach["gate_" + net] = (x_axis, y_end)
        reach["gate_head_" + net] = (gx, HEAD_VIA)

    # CBB up to the boost capacitor's plate, CBT from its island
    reach["cbb"] = (cols["XMCN", 1], CBB_TRACK)
    reach["cbt"] = (x_tap + 0.15, L[2])
    reach["z_cap"] = (x_z, L[3])
    draw_capacitors(canvas, d, reach)
    return d, reach


def draw_capacitors(canvas, d, reach):
    """XC1 above the row, XCZ at its right end and XCB over XMGN."""
    # XC1: bottom plate CBB on Metal5, top plate CBT on TopMetal1
    x_c = 1.4
    y_c = 7.2
    mim(canvas, x_c, y_c, BOOST_SIDE)
    canvas.box(METAL5, x_c - MIM_ENCLOSURE, y_c - MIM_ENCLOSURE,
               x_c + BOOST_SIDE + MIM_ENCLOSURE, y_c + BOOST_SIDE + MIM_ENCLOSURE)
    canvas.box(TOPMETAL1, x_c + 0.07, y_c + 0.07, x_c + BOOST_SIDE - 0.07, y_c + BOOST_SIDE - 0.07)
    x, y = reach["cbb"]
    y_plate = y_c - MIM_ENCLOSURE + 0.30
    canvas.cut(VIA2, x, y)
    canvas.vwire(METAL3, x, y, y_plate)
    canvas.stack(x, y_plate, 3, 5)

    x, y = reach["cbt"]
    y_island = y_c - MIM_ENCLOSURE - M5_APART - 0.31 - 0.45
    canvas.cut(VIA2, x, y)
    canvas.vwire(METAL3, x, y, y_island + 0.45)
    canvas.stack(x, y_island + 0.45, 3, 5)
    top_via(canvas, x, y_island)
    canvas.box(TOPMETAL1, x - TM1_WIDTH / 2, y_island - TV1_SIZE / 2 - TV1_OVER,
               x + TM1_WIDTH / 2, y_c + 1.0)

    # XCZ: Z on TopMetal1, VSS plate on Metal5
    x, y = reach["z_cap"]
    y_island = y - 0.45
    canvas.stack(x, y, 4, 5)
    top_via(canvas, x, y_island)
    y_z = y + 0.31 + M5_APART + MIM_ENCLOSURE
    mim(canvas, x - CZ_SIDE / 2, y_z, CZ_SIDE)
    canvas.box(METAL5, x - CZ_SIDE / 2 - MIM_ENCLOSURE, y_z - MIM_ENCLOSURE,
               x + CZ_SIDE / 2 + MIM_ENCLOSURE, y_z + CZ_SIDE + MIM_ENCLOSURE)
    canvas.box(TOPMETAL1, x - TM1_WIDTH / 2, y_island - TV1_SIZE / 2 - TV1_OVER,
               x + TM1_WIDTH / 2, y_z + CZ_SIDE + 0.12)

    # The plate reaches the ring on the far side for its VSS.
    x_plate = x + CZ_SIDE / 2 + MIM_ENCLOSURE
    x_ring = reach["place"]["ring"] - 0.15
    canvas.box(METAL5, x_plate - 0.01, y_z - MIM_ENCLOSURE, x_ring + 0.25, y_z)
    canvas.stack(x_ring, y_z - MIM_ENCLOSURE / 2, 1, 5)

    # XCB: SMPB on TopMetal1 down to XMGN's gate head, its plate joined to XCZ's
    x_b, y_head = reach["gate_head_smpb"]
    y_tv = 0.45
    top_via(canvas, x_b, y_tv)
    canvas.stack(x_b, y_tv + 0.45, 3, 5)
    canvas.vwire(METAL3, x_b, y_head, y_tv + 0.45)
    canvas.cut(VIA2, x_b, y_head)
    mim(canvas, x_b - CB_SIDE / 2, y_z, CB_SIDE)
    canvas.box(METAL5, x_b - CB_SIDE / 2 - MIM_ENCLOSURE, y_z - MIM_ENCLOSURE,
               x - CZ_SIDE / 2 - MIM_ENCLOSURE + 0.01, y_z + CB_SIDE + MIM_ENCLOSURE)
    canvas.box(TOPMETAL1, x_b - TM1_WIDTH / 2, y_tv - TV1_SIZE / 2 - TV1_OVER,
               x_b + TM1_WIDTH / 2, y_z + CB_SIDE + 0.12)


# ------------------------------------------------------------------------------
# shared clock devices on the axis
# ------------------------------------------------------------------------------
def draw_axis(canvas, reach):
    d = {}
    place = reach["place"]
    d["XINVN"] = Device(canvas, "nmos", "0.3u", "0.13u", 1, place["xinvn"], -0.15, flip=True)
    d["XINVP"] = Device(canvas, "pmos", "1u", "0.13u", 1, place["xinvp"], -0.50, flip=True)
    x_ntap = place["ntap"]
    tap(canvas, x_ntap, -0.80, x_ntap + 0.30, 0.80, well=True)
    d["XMZP"] = Device(canvas, "pmos", "0.5u", "0.13u", 1, place["xmzp"], XMZP_VIA - 0.25, flip=True)
    d["XMZPN"] = Device(canvas, "pmos", "0.5u", "0.13u", 1, place["xmzp"], -XMZP_VIA - 0.25, flip=True)
    d["XICP"] = Device(canvas, "pmos", "2u", "0.13u", 1, place["xicp"], -1.00)
    d["XICN"] = Device(canvas, "nmos", "0.3u", "1u", 1, place["xicn"], -0.15, flip=True)
    canvas.box(NWELL, d["XINVP"].activ.left - 0.31, -1.31, d["XICP"].activ.right + 0.31, 1.31)
    canvas.box(PSD, d["XINVP"].activ.left - 0.18, -1.30, d["XINVP"].activ.right + 0.18, 1.30)
    canvas.box(PSD, d["XMZP"].activ.left - 0.18, -1.30, d["XICP"].activ.right + 0.18, 1.30)

    # SMP: heads at both ends of every finger, Metal1 lines either side
    for name, device in d.items():
        for sign in (1, -1):
            if name == "XMZP" and sign < 0 or name == "XMZPN" and sign > 0:
                continue
            gx = device.gate()
            edge = sign * (SMP_LINE - 0.35)
            end = device.activ.top if sign > 0 else device.activ.bottom
            canvas.box(GATPOLY, gx - 0.065, min(end, edge), gx + 0.065, max(end, edge))
            gate_head(canvas, gx, edge, below=sign < 0, via=False)
    x_first = d["XINVN"].gate()
    x_last = place["smp"]
    for sign in (1, -1):
        canvas.box(METAL1, x_first - 0.13, sign * (SMP_LINE - 0.145), x_last + 0.08,
                   sign * (SMP_LINE + 0.205))
    canvas.box(METAL1, x_last - 0.08, -SMP_LINE, x_last + 0.08, SMP_LINE)
    canvas.m1_pad(x_last, 0)
    canvas.stack(x_last, 0, 1, 3)
    canvas.hwire(METAL3, x_last, place["port"], 0)
    x = reach["gate_smp"][0]
    for sign in (1, -1):
        canvas.cut(VIA1, x, sign * SMP_LINE)

    def via_on(name, index, y=0.0, up=None):
        """Via1 on a strip; with up, Metal2 and Metal3 pads stretched along the
        strip and the vias to that metal."""
        x = d[name].col(index)
        canvas.m1_pad(x, y, height=0.45 if name in ("XICN", "XINVN") else 0.29)
        canvas.cut(VIA1, x, y)
        if up:
            for metal in range(2, up):
                canvas.vwire(METALS[metal - 1], x, y, y + 0.43)
                canvas.cut(VIAS[metal - 1], x, y)
        return x

    # SMPB on Metal3 along the axis, SMPBC on Metal2
    # Pads stretch away from the SMP gates beside them.
    x_smpb = reach["gate_smpb"][0]
    canvas.cut(VIA2, x_smpb, 0)
    canvas.hwire(METAL2, x_smpb, via_on("XINVN", 0), 0)
    b = via_on("XINVP", 0)
    canvas.box(METAL2, b - 0.72 + END, -WIRE / 2, b + END, WIRE / 2)
    canvas.cut(VIA2, b, 0)
    canvas.hwire(METAL3, x_smpb, b, 0)
    a = via_on("XICP", 1)
    b = via_on("XICN", 0)
    canvas.hwire(METAL2, a, place["smpbc"], 0)
    canvas.hwire(METAL2, place["smpbc"], b, 0)

    # VDDA on Metal4 along the axis
    canvas.cut(VIA3, reach["vdda"][0], 0)
    canvas.square(METAL3, place["gate_vdda"], 0, PAD)
    canvas.stack(place["gate_vdda"], 0, 2, 4)
    via_on("XINVP", 1, up=4)
    canvas.cut(VIA3, d["XINVP"].col(1), 0)
    via_on("XICP", 0, up=4)
    canvas.cut(VIA3, d["XICP"].col(0), 0)
    canvas.hwire(METAL4, reach["vdda"][0], d["XICP"].col(0), 0)
    for name, y in (("XMZP", XMZP_VIA), ("XMZPN", -XMZP_VIA)):
        outward = 0.72 - 2 * END if y > 0 else -(0.72 - 2 * END)
        for index in (1, 0):
            x = via_on(name, index, y)
            canvas.vwire(METAL2, x, y, y + outward)
            canvas.cut(VIA2, x, y)
        canvas.vwire(METAL3, d[name].col(1), y, 0)
    canvas.cut(VIA3, d["XMZP"].col(1), 0)
    x = x_ntap + 0.15
    for y in (0.6, -0.6):
        canvas.m1_pad(x, y)
        canvas.cut(VIA1, x, y)
        canvas.vwire(METAL2, x, y, y + (0.43 if y > 0 else -0.43))
        canvas.cut(VIA2, x, y)
        canvas.vwire(METAL3, x, y, 0)
    canvas.cut(VIA3, x, 0)

    # VSS: sources up and down to the substrate strips
    for name, index in (("XINVN", 1), ("XICN", 1)):
        x = via_on(name, index)
        canvas.vwire(METAL2, x, -(ROW_Y + TAP_Y + 0.15), ROW_Y + TAP_Y + 0.15)
        for sign in (1, -1):
            canvas.cut(VIA1, x, sign * (ROW_Y + TAP_Y + 0.15))

    # XCD: SMPBC on TopMetal1, VSS plate over the middle of the axis
    x_cd, y_cd = place["cd"], -CD_SIDE / 2
    mim(canvas, x_cd, y_cd, CD_SIDE)
    canvas.box(METAL5, x_cd - MIM_ENCLOSURE, y_cd - MIM_ENCLOSURE,
               x_cd + CD_SIDE + MIM_ENCLOSURE, y_cd + CD_SIDE + MIM_ENCLOSURE)
    canvas.box(TOPMETAL1, x_cd + 0.07, y_cd + 0.07, x_cd + CD_SIDE - 0.07, y_cd + CD_SIDE - 0.07)
    y_tv = -0.45
    top_via(canvas, place["smpbc"], y_tv)
    canvas.stack(place["smpbc"], 0, 2, 5)
    canvas.box(TOPMETAL1, x_cd + 1.0, y_tv - TV1_SIZE / 2 - TV1_OVER,
               place["smpbc"] + TV1_SIZE / 2 + TV1_OVER, y_tv - TV1_SIZE / 2 - TV1_OVER + TM1_WIDTH)
    for sign in (1, -1):
        canvas.stack(place["cd_vss"], sign * (ROW_Y + TAP_Y + 0.15), 1, 5)
    return d


def draw_straps(canvas):
    """Top-plate straps at the side that faces the DAC. Each side's own and
    cross-dummy columns swap places at the axis. TOPP crosses on Metal4 and
    TOPN under it on Metal2, with a VSS plate on Metal3 between them."""
    own = ROW_Y + L[TOP_LEVEL]
    other = ROW_Y + L[1]

    # TOPP: own strap of side P, cross dummy of side N
    canvas.vwire(METAL4, X_STRAP_OWN, own, 0)
    canvas.hwire(METAL4, X_STRAP_OWN, X_STRAP_OTHER, 0)
    canvas.vwire(METAL4, X_STRAP_OTHER, 0, -other)

    # TOPN: cross dummy of side P, own strap of side N
    canvas.vwire(METAL4, X_STRAP_OTHER, other, HOP_Y)
    canvas.stack(X_STRAP_OTHER, HOP_Y, 2, 4)
    canvas.box(METAL2, X_SHIELD - WIRE / 2, HOP_Y - WIRE / 2, X_STRAP_OTHER + END, HOP_Y + WIRE / 2)
    canvas.box(METAL2, X_SHIELD - WIRE / 2, -HOP_Y - WIRE / 2, X_SHIELD + WIRE / 2, HOP_Y + WIRE / 2)
    canvas.box(METAL2, X_STRAP_OWN - END, -HOP_Y - WIRE / 2, X_SHIELD + WIRE / 2, -HOP_Y + WIRE / 2)
    canvas.stack(X_STRAP_OWN, -HOP_Y, 2, 4)
    canvas.vwire(METAL4, X_STRAP_OWN, -HOP_Y, -own)

    # VSS plates on Metal1, Metal3 and Metal5, cut back around TOPN's two
    # stacks. Each crossing line then runs between two plates one level away,
    # which keeps the plates' own capacitance to VSS alike.
    x1, x2 = X_STRAP_OWN - 0.30, X_STRAP_OTHER + 0.30
    clear = PAD / 2 + 0.45
    inner, outer = HOP_Y - clear, HOP_Y + 0.30
    for metal in (METAL1, METAL3, METAL5):
        canvas.box(metal, x1, -inner, x2, inner)
        canvas.box(metal, x1, inner, X_STRAP_OTHER - clear, outer)
        canvas.box(metal, X_STRAP_OWN + clear, -outer, x2, -inner)
    canvas.box(METAL1, X_RING + 0.02, -inner, x1, outer)
    for sign in (1, -1):
        canvas.cut(VIA4, X_SHIELD, sign * SHIELD_END)


def draw_ring(canvas, y_top, x_right):
    """Substrate ring around the block, tied to VSS, with its Metal1 joined
    to the strips below the rows."""
    width = 0.30
    x1, x2 = X_RING, x_right
    for y in (y_top, -y_top - width):
        tap(canvas, x1, y, x2, y + width)
    for x in (x1, x2 - width):
        tap(canvas, x, -y_top + 0.40, x + width, y_top - 0.40)
        canvas.box(METAL1, x + 0.02, -y_top - width + 0.02, x + width - 0.02, y_top + width - 0.02)
    for sign in (1, -1):
        y = sign * (ROW_Y + TAP_Y + 0.15)
        canvas.box(METAL1, x1 + 0.02, y - 0.13, x2 - 0.02, y + 0.13)


def label(canvas, layer, text, x, y, width, height):
    canvas.box((layer[0], PIN_PURPOSE), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    canvas.cell.shapes(canvas.layout.layer(layer[0], TEXT_PURPOSE)).insert(
        db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def draw():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sar_sampler")
    side = layout.create_cell("sar_boot_side")
    _, reach = draw_side(Canvas(layout, side))
    top.insert(db.DCellInstArray(side.cell_index(), db.DTrans(0, ROW_Y)))
    top.insert(db.DCellInstArray(side.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, -ROW_Y))))
    canvas = Canvas(layout, top)
    draw_axis(canvas, reach)
    draw_straps(canvas)
    y_top = ROW_Y + 21.8 + 0.40
    draw_ring(canvas, y_top, reach["place"]["ring"])
    top.flatten(True)
    for layer in PCELL_MARKERS:
        top.shapes(layout.layer(*layer)).clear()
    for layer in PCELL_TEXTS:
        shapes = top.shapes(layout.layer(*layer))
        for text in [shape for shape in shapes.each() if shape.is_text()]:
            shapes.erase(text)

    # ports
    x_vin, y_vin = reach["vin"]
    label(canvas, METAL4, "VINP", x_vin, ROW_Y + y_vin, 0.20, 0.20)
    label(canvas, METAL4, "VINN", x_vin, -ROW_Y - y_vin, 0.20, 0.20)
    label(canvas, METAL4, "TOPP", X_STRAP_OWN, ROW_Y - 1.0, 0.20, 0.20)
    label(canvas, METAL4, "TOPN", X_STRAP_OWN, -ROW_Y + 1.0, 0.20, 0.20)
    label(canvas, METAL3, "SMP", reach["place"]["port"], 0, 0.20, 0.20)
    label(canvas, METAL3, "VDDA", reach["vdda"][0], 0, 0.20, 0.20)
    label(canvas, METAL1, "VSS", X_RING + 0.15, 0, 0.16, 0.16)
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default="build/gds/sar_sampler.gds")
    args = parser.parse_args(argv)
    layout, top = draw()
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
