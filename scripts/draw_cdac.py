#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_cdac.py  layout of the sar_cdac unit array
# ------------------------------------------------------------------------------
"""Draw build/gds/sar_cdac.gds, two mirrored common-centroid halves of 512 units."""

import argparse
import math
import pathlib
import sys

import gdstk

import gen_cdac

# ------------------------------------------------------------------------------
# layers (layer, datatype)
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
PSD       = (14, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
MIM       = (36, 0)
VMIM      = (129, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)
PIN_PURPOSE  = 2
TEXT_PURPOSE = 25

# ------------------------------------------------------------------------------
# unit and array geometry (um)
# ------------------------------------------------------------------------------
SIDE          = gen_cdac.UNIT_SIDE_UM
MIM_ENCLOSURE = 0.60      # Metal5 around MIM
VMIM_SIZE     = 0.42
VMIM_INSET    = 0.36      # MIM around Vmim
VMIM_SPACE    = 0.84
TM1_OVER_VIA  = 0.42      # TopMetal1 around Vmim and TopVia1
TM1_WIDTH     = 1.64
TV1_SIZE      = 0.42
TV1_FROM_MIM  = 0.60      # TopVia1 of a dummy, clear of its MIM
TV2_SIZE      = 0.90
TV2_ENCLOSURE = 0.50
TM2_WIDTH     = 2.00
TM2_SPACE     = 2.00
VIA_SIZE      = 0.19      # Via2 to Via4
PAD_SIZE      = 0.39      # Metal3 and Metal4 landing pads
TRACK_WIDTH   = 0.20
TRACK_PITCH   = 0.52      # least, alternate tracks on Metal2 and Metal3
TRUNK_WIDTH   = 0.30
TRUNK_PITCH   = 1.50

COLUMNS = 43              # per half, odd, so a column runs through the centre
ROWS    = 12              # per half, even; C1 and C0 sit half a row off the centre

PLATE_TOP    = SIDE + MIM_ENCLOSURE
SLOT_TOP     = PLATE_TOP - 0.15
SLOT_BOTTOM  = -1.80
PLATE_BOTTOM = SLOT_BOTTOM - 0.15   # dummies, and the tab of a unit on the lowest track
PLATE_BODY   = SLOT_BOTTOM          # bottom of a unit's plate outside its tab
PLATE_SPACE  = 0.25       # Metal5 plates, wide-line rule M5.e and a margin
PITCH_X      = SIDE + 2 * MIM_ENCLOSURE + PLATE_SPACE
PITCH_Y      = PLATE_TOP - PLATE_BOTTOM + PLATE_SPACE
VIA4_X       = -MIM_ENCLOSURE / 2   # bottom-plate stack, in the left Metal5 rim

# TopMetal1 strap of a row, inside the MIM so that its edges stay on the unit
STRAP_LOW  = (SIDE - 1.90) / 2
STRAP_HIGH = SIDE - STRAP_LOW

# channel between the halves: TOPP, VSS and TOPN lines on TopMetal2
CHANNEL_MARGIN = 1.0
CHANNEL_HALF   = CHANNEL_MARGIN + TM2_WIDTH + TM2_SPACE + TM2_WIDTH / 2

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ------------------------------------------------------------------------------
# placement
# ------------------------------------------------------------------------------
SPARES = {(0, 0), (COLUMNS - 1, 0), (0, ROWS - 1), (COLUMNS - 1, ROWS - 1)}
SMALL_FIRST = ["C2", "C3", "MG", "C4", "C5", "C6"]
LARGE = ["MA", "MB", "C8", "C7"]

# Runs of the large groups, filled along the rows from the outer row inwards.
# MA, MB and C8 are split into an outer and an inner run, so that each group
# has rows near the edge and near the centre.
RUNS = ["MA", "MB", "C8", "C7", "C8", "MB", "MA"]


def offset(position):
    column, row = position
    return ((column - (COLUMNS - 1) / 2) * PITCH_X, (row - (ROWS - 1) / 2) * PITCH_Y)


def partner(position):
    column, row = position
    return (COLUMNS - 1 - column, ROWS - 1 - row)


def centre_pairs():
    """Point-symmetric pairs of unit positions, nearest to the centre first."""
    pairs = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            position = (column, row)
            if position in SPARES or partner(position) < position:
                continue
            x, y = offset(position)
            upper = position if (y, x) > (0, 0) else partner(position)
            angle = math.atan2(*reversed(offset(upper)))
            pairs.append((round(math.hypot(x, y), 6), round(angle, 6), upper, partner(upper)))
    pairs.sort()
    return [(upper, lower) for _, _, upper, lower in pairs]


def placement(gain_units=gen_cdac.GAIN_UNITS):
    """Group of every unit position of one half, as {(column, row): group name}."""
    table = gen_cdac.group_table(gain_units)
    units = {name: count for name, _, count in table}
    pairs = centre_pairs()
    if 2 * len(pairs) != sum(units.values()):
        raise ValueError("the half holds a different number of positions than units")

    groups = {}
    remaining = dict(units)

    def take(name, position):
        groups[position] = name
        remaining[name] -= 1

    # single units, in pairs of odd groups about the centre
    odd = [name for name in ("C1", "C0", "MG", "MB") if remaining.get(name, 0) % 2]
    while odd:
        upper, lower = pairs.pop(0)
        take(odd.pop(0), upper)
        take(odd.pop(0), lower)

    # small groups, nearest first
    small = sorted((name for name in SMALL_FIRST if remaining.get(name)),
                   key=lambda name: (units[name], SMALL_FIRST.index(name)))
    for name in small:
        while remaining[name]:
            upper, lower = pairs.pop(0)
            take(name, upper)
            take(name, lower)

    # Large groups in runs along the rows, so that a row holds few of them.
    # Units beside the dummy ring see less top plate than the others, so the
    # outer row pair is shared out in proportion to the group sizes first.
    large = [name for name in LARGE if remaining.get(name)]
    outer = sorted(pair for pair in pairs if pair[0][1] == ROWS - 1)
    inner = sorted((pair for pair in pairs if pair[0][1] != ROWS - 1),
                   key=lambda pair: (-pair[0][1], pair[0][0]))
    total = sum(remaining[name] for name in large)
    share = {name: len(outer) * remaining[name] // total for name in large}
    for name in sorted(large, key=lambda item: -(len(outer) * remaining[item] % total)):
        if sum(share.values()) < len(outer):
            share[name] += 1
    runs = [(name, share[name], outer) for name in large]
    for index, name in enumerate(RUNS):
        if not remaining.get(name):
            continue
        pending = RUNS[index + 1:].count(name)
        pair_count = remaining[name] // 2 - sum(count for other, count, _ in runs if other == name)
        runs.append((name, pair_count // (pending + 1), inner))
    for name, count, source in runs:
        for _ in range(count):
            upper, lower = source.pop(0)
            take(name, upper)
            take(name, lower)

    if any(remaining.values()):
        raise ValueError(f"units left unplaced: {remaining}")
    return groups


def unit_origin(position, side):
    """Lower-left corner of the MIM of a unit, mirrored for side N."""
    column, row = position
    x = column * PITCH_X
    y = half_base() + row * PITCH_Y
    if side == "N":
        return (x, -y - SIDE)
    return (x, y)


def half_base():
    """Height of row 0's MIM in side P above the channel centre line."""
    return CHANNEL_HALF + PITCH_Y - PLATE_BOTTOM


def unit_centres(gain_units=gen_cdac.GAIN_UNITS):
    """Centre of every unit as {side: [(group, x, y)]}."""
    groups = placement(gain_units)
    centres = {}
    for side in "PN":
        centres[side] = []
        for position, name in sorted(groups.items()):
            x, y = unit_origin(position, side)
            centres[side].append((name, x + SIDE / 2, y + SIDE / 2))
    return centres


def half_centre(side):
    x, y = unit_origin(((COLUMNS - 1) // 2, 0), side)
    _, y_top = unit_origin(((COLUMNS - 1) // 2, ROWS - 1), side)
    return (x + SIDE / 2, (y + y_top) / 2 + SIDE / 2)


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
class Canvas:
    """Shapes of one half, drawn for side P and mirrored for side N."""

    def __init__(self, cell, side):
        self.cell = cell
        self.flip = side == "N"

    def box(self, layer, x1, y1, x2, y2):
        if self.flip:
            y1, y2 = -y2, -y1
        self.cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vmim_positions():
    """Vmim cuts of one unit, placed as the kit's cmim PCell places them."""
    count = int((SIDE - 2 * VMIM_INSET + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-6)
    used = count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE + 2 * VMIM_INSET
    start = snap((SIDE - used) / 2) + VMIM_INSET
    return [start + index * (VMIM_SIZE + VMIM_SPACE) for index in range(count)]


def draw_mim(canvas, x, y):
    canvas.box(MIM, x, y, x + SIDE, y + SIDE)
    for vx in vmim_positions():
        for vy in vmim_positions():
            canvas.box(VMIM, x + vx, y + vy, x + vx + VMIM_SIZE, y + vy + VMIM_SIZE)


def draw_dummy(canvas, x, y, outward):
    """Dummy unit whose top plate is tied to its own Metal5 by one TopVia1."""
    draw_mim(canvas, x, y)
    vias = vmim_positions()
    low, high = vias[0] - TM1_OVER_VIA, vias[-1] + VMIM_SIZE + TM1_OVER_VIA
    middle = SIDE / 2
    if outward == "down":
        tv1 = (middle, -TV1_FROM_MIM - TV1_SIZE / 2)
        strap = (middle - TM1_WIDTH / 2, tv1[1] - TV1_SIZE / 2 - TM1_OVER_VIA,
                 middle + TM1_WIDTH / 2, high)
    elif outward == "up":
        tv1 = (middle, SIDE + TV1_FROM_MIM + TV1_SIZE / 2)
        strap = (middle - TM1_WIDTH / 2, low,
                 middle + TM1_WIDTH / 2, tv1[1] + TV1_SIZE / 2 + TM1_OVER_VIA)
    elif outward == "left":
        tv1 = (-TV1_FROM_MIM - TV1_SIZE / 2, middle)
        strap = (tv1[0] - TV1_SIZE / 2 - TM1_OVER_VIA, middle - TM1_WIDTH / 2,
                 high, middle + TM1_WIDTH / 2)
    else:
        tv1 = (SIDE + TV1_FROM_MIM + TV1_SIZE / 2, middle)
        strap = (low, middle - TM1_WIDTH / 2,
                 tv1[0] + TV1_SIZE / 2 + TM1_OVER_VIA, middle + TM1_WIDTH / 2)
    canvas.square(TOPVIA1, x + tv1[0], y + tv1[1], TV1_SIZE)
    canvas.box(TOPMETAL1, x + strap[0], y + strap[1], x + strap[2], y + strap[3])


def dummy_plate(position, outward):
    """Metal5 under a dummy, reaching out past its TopVia1."""
    column, row = position
    x, y = column * PITCH_X, row * PITCH_Y
    reach = TV1_FROM_MIM + TV1_SIZE + 0.10
    left, bottom = x - MIM_ENCLOSURE, y + PLATE_BOTTOM
    right, top = x + SIDE + MIM_ENCLOSURE, y + PLATE_TOP
    if outward == "up":
        top = y + SIDE + reach
    elif outward == "left":
        left = x - reach
    elif outward == "right":
        right = x + SIDE + reach
    return (left, bottom, right, top)


def ring_positions():
    """Dummy positions of one half, with the side their TopVia1 faces."""
    ring = {}
    for column in range(-1, COLUMNS + 1):
        ring[(column, -1)] = "down"
        ring[(column, ROWS)] = "up"
    for row in range(ROWS):
        ring[(-1, row)] = "left"
        ring[(COLUMNS, row)] = "right"
    for column, row in SPARES:
        ring[(column, row)] = "down" if row == 0 else "up"
    return ring


def row_slots(groups, units, grounded=()):
    """Track of every net in every row, as {(row, name): (y, layer index)}.

    The tracks of a row are spread evenly over the slot range and alternate
    between Metal2 and Metal3. Under the plates the smallest groups lie
    farthest from the strap.
    """
    slots = {}
    for row in range(ROWS):
        names = {name for (column, r), name in groups.items() if r == row}
        count = len(names)
        pitch = min(PITCH_Y / count, (SLOT_TOP - SLOT_BOTTOM) / max(count - 1, 1))
        if pitch < TRACK_PITCH:
            raise ValueError(f"row {row} needs {count} tracks, which do not fit")
        middle = (SLOT_TOP + SLOT_BOTTOM) / 2
        places = [(snap(middle + (index - (count - 1) / 2) * pitch), index % 2)
                  for index in range(count)]
        strap = (STRAP_LOW + STRAP_HIGH) / 2
        covered = sorted((place for place in places if place[0] - TRACK_WIDTH / 2 >= PLATE_BODY),
                         key=lambda place: -abs(place[0] - strap))
        exposed = sorted(place for place in places if place not in covered)

        # Tracks reaching below the plate body lie partly in the gap between
        # rows, open to the straps. Give them to the grounded group and the
        # largest groups, because the coupling is a large part of a small
        # group's weight.
        ranked = sorted(names, key=lambda name: (name not in grounded, -units[name], name))
        for name, place in zip(ranked, exposed):
            slots[(row, name)] = place
        ranked = sorted(ranked[len(exposed):], key=lambda name: (units[name], name))
        for name, place in zip(ranked, covered):
            slots[(row, name)] = place
    return slots


def draw_half(cell, side, gain_units):
    canvas = Canvas(cell, side)
    groups = placement(gain_units)
    table = gen_cdac.group_table(gain_units)
    units = {name: count for name, _, count in table}
    ports = {name: (f"B{side}{suffix}" if suffix else "VSS") for name, suffix, _ in table}
    slots = row_slots(groups, units, {name for name, suffix, _ in table if not suffix})
    base = half_base()

    # units
    for (column, row), name in groups.items():
        x, y = column * PITCH_X, base + row * PITCH_Y
        draw_mim(canvas, x, y)

    # dummy ring, one Metal5 frame
    ring = ring_positions()
    plates = []
    for position, outward in ring.items():
        column, row = position
        draw_dummy(canvas, column * PITCH_X, base + row * PITCH_Y, outward)
        plates.append(dummy_plate(position, outward))
    for position in ring:
        column, row = position
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour not in ring:
                continue
            a = dummy_plate(position, ring[position])
            b = dummy_plate(neighbour, ring[neighbour])
            if neighbour[0] != column:
                plates.append((a[2] - 0.01, max(a[1], b[1]), b[0] + 0.01, min(a[3], b[3])))
            else:
                plates.append((max(a[0], b[0]), a[3] - 0.01, min(a[2], b[2]), b[1] + 0.01))
    frame = gdstk.boolean([gdstk.rectangle((l, b + base), (r, t + base)) for l, b, r, t in plates],
                          [], "or")
    frame_left = min(l for l, _, _, _ in plates)
    for polygon in frame:
        points = [(snap(px), snap(-py if canvas.flip else py)) for px, py in polygon.points]
        cell.add(gdstk.Polygon(points, layer=METAL5[0], datatype=METAL5[1]))

    # row straps on TopMetal1, joined by a TopMetal2 spine over the third last column
    spine_x = (COLUMNS - 3) * PITCH_X + SIDE / 2
    for row in range(ROWS):
        columns = [column for (column, r) in groups if r == row]
        y = base + row * PITCH_Y
        vias = vmim_positions()
        canvas.box(TOPMETAL1, min(columns) * PITCH_X + vias[0] - TM1_OVER_VIA, y + STRAP_LOW,
                   max(columns) * PITCH_X + vias[-1] + VMIM_SIZE + TM1_OVER_VIA, y + STRAP_HIGH)
        canvas.square(TOPVIA2, spine_x, y + SIDE / 2, TV2_SIZE)
    top_line = CHANNEL_HALF - CHANNEL_MARGIN
    canvas.box(TOPMETAL2, spine_x - TM2_WIDTH / 2, top_line - TM2_WIDTH,
               spine_x + TM2_WIDTH / 2, base + (ROWS - 1) * PITCH_Y + SIDE / 2 + TM2_WIDTH / 2)
    right_edge = max(r for _, _, r, _ in plates)
    canvas.box(TOPMETAL2, spine_x - TM2_WIDTH / 2, top_line - TM2_WIDTH, right_edge, top_line)

    # bottom plates: stacks down to Metal2 or Metal3 tracks, trunks on Metal4 at the left
    trunk_names = sorted((name for name, suffix, _ in table if suffix),
                         key=lambda name: (units[name], name))
    trunk_x = {name: frame_left - 0.8 - index * TRUNK_PITCH
               for index, name in enumerate(trunk_names)}
    reach = {}
    for (column, row), name in groups.items():
        x = column * PITCH_X + VIA4_X
        slot_y, layer = slots[(row, name)]
        y = base + row * PITCH_Y + slot_y

        # Metal5 plate, with a tab in the left rim down to a track below it,
        # for the lowest track of the row. The plate body covers every other
        # track, because a track in the gap between rows couples to the
        # straps above it.
        left, bottom = column * PITCH_X - MIM_ENCLOSURE, base + row * PITCH_Y + PLATE_BODY
        canvas.box(METAL5, left, bottom, left + SIDE + 2 * MIM_ENCLOSURE,
                   base + row * PITCH_Y + PLATE_TOP)
        if y - 0.15 < bottom:
            canvas.box(METAL5, left, y - 0.15, left + MIM_ENCLOSURE, bottom + 0.01)
        canvas.square(VIA4, x, y, VIA_SIZE)
        canvas.square(METAL4, x, y, PAD_SIZE)
        canvas.square(VIA3, x, y, VIA_SIZE)
        if layer == 0:
            canvas.square(METAL3, x, y, PAD_SIZE)
            canvas.square(VIA2, x, y, VIA_SIZE)
        reach[(row, name)] = max(reach.get((row, name), x), x)
    high_y = {}
    for (row, name), x_end in reach.items():
        slot_y, layer = slots[(row, name)]
        y = base + row * PITCH_Y + slot_y
        if ports[name] == "VSS":
            # C0 joins the frame through a stack in the left dummy's right rim
            x_start = -PITCH_X + SIDE + MIM_ENCLOSURE / 2
            canvas.square(METAL4, x_start, y, PAD_SIZE)
            canvas.square(VIA4, x_start, y, VIA_SIZE)
        else:
            x_start = trunk_x[name]
            high_y[name] = max(high_y.get(name, y), y)
        if layer == 0:
            canvas.square(VIA2, x_start, y, VIA_SIZE)
            canvas.square(METAL3, x_start, y, PAD_SIZE)
        canvas.square(VIA3, x_start, y, VIA_SIZE)
        track = METAL2 if layer == 0 else METAL3
        canvas.box(track, x_start - 0.15, y - TRACK_WIDTH / 2, x_end + 0.15, y + TRACK_WIDTH / 2)
    pin_y = TM2_WIDTH / 2 + 0.5
    for name in trunk_names:
        x = trunk_x[name]
        canvas.box(METAL4, x - TRUNK_WIDTH / 2, pin_y, x + TRUNK_WIDTH / 2, high_y[name] + 0.15)
        label(cell, canvas, METAL4, ports[name], x, pin_y + 0.5, TRUNK_WIDTH, 1.0)

    label(cell, canvas, TOPMETAL2, f"TOP{side}", right_edge - TM2_WIDTH / 2,
          top_line - TM2_WIDTH / 2, TM2_WIDTH, TM2_WIDTH)
    return frame_left, right_edge


def label(cell, canvas, layer, text, x, y, width, height):
    canvas.box((layer[0], PIN_PURPOSE), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    if canvas.flip:
        y = -y
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT_PURPOSE))


def draw_channel(cell, frame_left, right_edge):
    """VSS line between the top-plate lines, tied to both dummy frames at the left."""
    canvas = Canvas(cell, "P")
    base = half_base()
    frame_bottom = base - PITCH_Y + PLATE_BOTTOM
    left = -PITCH_X - MIM_ENCLOSURE
    width = 4.0
    canvas.box(METAL5, left, -frame_bottom - 0.01, left + width, frame_bottom + 0.01)
    canvas.box(TOPMETAL1, left + 0.3, -1.0, left + width - 0.3, 1.0)
    canvas.square(TOPVIA1, left + 1.0, 0.0, TV1_SIZE)
    canvas.square(TOPVIA2, left + width - 1.0 - 0.3, 0.0, TV2_SIZE)
    canvas.box(TOPMETAL2, left, -TM2_WIDTH / 2, right_edge, TM2_WIDTH / 2)
    label(cell, canvas, TOPMETAL2, "VSS", right_edge - TM2_WIDTH / 2, 0.0, TM2_WIDTH, TM2_WIDTH)

    # Substrate tap under the bridge. Without it Magic leaves the substrate
    # as a floating node, which couples TOPP to TOPN and to the bottom plates.
    x1, x2, y1 = left + 0.5, left + 3.5, 2.0
    canvas.box(ACTIV, x1, y1, x2, y1 + 0.30)
    canvas.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + 0.33)
    count = int((x2 - x1 - 0.14 + 0.18) / 0.34)
    for index in range(count):
        x = x1 + 0.07 + index * 0.34
        canvas.box(CONT, x, y1 + 0.07, x + 0.16, y1 + 0.23)
    canvas.box(METAL1, x1 + 0.07, y1 + 0.02, x1 + 0.07 + (count - 1) * 0.34 + 0.16, y1 + 0.28)
    for x in (x1 + 0.6, x2 - 0.6):
        y = y1 + 0.15
        canvas.square(VIA1, x, y, VIA_SIZE)
        for metal, via in ((METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)):
            canvas.square(metal, x, y, PAD_SIZE)
            canvas.square(via, x, y, VIA_SIZE)


def draw(gain_units=gen_cdac.GAIN_UNITS):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("sar_cdac")
    for side in "PN":
        frame_left, right_edge = draw_half(cell, side, gain_units)
    draw_channel(cell, frame_left, right_edge)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain-units", type=int, default=gen_cdac.GAIN_UNITS)
    parser.add_argument("--output", default="build/gds/sar_cdac.gds")
    args = parser.parse_args(argv)
    library = draw(args.gain_units)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(output))
    return 0


if __name__ == "__main__":
    sys.exit(main())
