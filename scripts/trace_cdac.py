#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trace_cdac.py  groups and centroids of the drawn DAC units
# ------------------------------------------------------------------------------
"""Traces each unit of a built sar_cdac GDS to its bottom-plate port and prints
the largest distance of a group's centroid from its side's centre."""

import argparse
import math
import os
import pathlib
import re
import sys
from collections import Counter

import gdstk

import draw_cdac


class TraceError(Exception):
    """A GDS that does not hold a traceable DAC array."""


def boxes(cell, layer):
    return [tuple(map(tuple, polygon.bounding_box())) for polygon in cell.polygons
            if (polygon.layer, polygon.datatype) == layer]


def unit_nets(path):
    """Bottom-plate net of every MIM, traced through its stack, track and trunk."""
    if not pathlib.Path(path).is_file():
        raise TraceError(f"{path}: no such GDS")
    try:
        cells = gdstk.read_gds(str(path)).top_level()
    except (RuntimeError, OSError) as error:
        raise TraceError(f"{path}: {error}") from error
    if len(cells) != 1:
        raise TraceError(f"{path}: expected one top cell, found {len(cells)}")
    cell = cells[0]

    # labelled Metal4 trunks
    trunks = {}
    for label in cell.labels:
        if (label.layer, label.texttype) != (draw_cdac.METAL4[0], draw_cdac.TEXT_PURPOSE):
            continue
        for (x1, y1), (x2, y2) in boxes(cell, draw_cdac.METAL4):
            if x1 <= label.origin[0] <= x2 and y1 <= label.origin[1] <= y2 and y2 - y1 > 5:
                trunks[(x1, x2, min(y1, y2), max(y1, y2))] = label.text
    if not trunks:
        raise TraceError(f"{path}: no labelled bottom-plate trunk")

    # tracks on Metal2 and Metal3, named by the trunk at their left end
    tracks = {}
    for layer in (draw_cdac.METAL2, draw_cdac.METAL3):
        for (x1, y1), (x2, y2) in boxes(cell, layer):
            if y2 - y1 > 1.5 * draw_cdac.TRACK_WIDTH:
                continue
            net = "VSS"
            for (tx1, tx2, ty1, ty2), name in trunks.items():
                if tx1 <= x1 + 0.15 <= tx2 and ty1 <= (y1 + y2) / 2 <= ty2:
                    net = name
            tracks.setdefault(round((y1 + y2) / 2, 3), []).append((x1, x2, net))

    # each MIM through the Via4 of its left rim to a track
    via4 = {}
    for (x1, y1), (x2, y2) in boxes(cell, draw_cdac.VIA4):
        via4.setdefault(round((x1 + x2) / 2, 3), []).append((y1 + y2) / 2)
    units = []
    for (x1, y1), (x2, y2) in boxes(cell, draw_cdac.MIM):
        net = "dummy"
        if y1 > 0:
            low, high = y1 + draw_cdac.PLATE_BOTTOM, y1 + draw_cdac.PLATE_TOP
        else:
            low, high = y2 - draw_cdac.PLATE_TOP, y2 - draw_cdac.PLATE_BOTTOM
        for vy in via4.get(round(x1 + draw_cdac.VIA4_X, 3), []):
            if low < vy < high:
                for tx1, tx2, name in tracks.get(round(vy, 3), []):
                    if tx1 <= x1 + draw_cdac.VIA4_X <= tx2:
                        net = name
        units.append((x1, y1, x2 - x1, y2 - y1, net))
    if not units:
        raise TraceError(f"{path}: no MIM units")
    return units


def netlist_units(path):
    """Units on each bottom-plate port of a sar_cdac netlist, as a Counter."""
    if not pathlib.Path(path).is_file():
        raise TraceError(f"{path}: no such netlist")
    pattern = re.compile(r"^x\S*\s+(topp|topn)\s+(b\S+)\s+cap_cmim\b", re.IGNORECASE)
    counts = Counter()
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            counts[match.group(2).upper()] += 1
    if not counts:
        raise TraceError(f"{path}: no cap_cmim unit on a bottom-plate port")
    return counts


def check_against_netlist(units, netlist):
    """The trace must find every unit of the netlist on the same port."""
    traced = Counter(net for *_, net in units if net.startswith("B"))
    if traced != netlist:
        differ = sorted(net for net in set(traced) | set(netlist) if traced[net] != netlist[net])
        raise TraceError("traced units differ from the netlist on "
                         + ", ".join(f"{net} ({traced[net]} against {netlist[net]})"
                                     for net in differ))


def centroid_offsets(units):
    """Distance in um of each group's centroid from its side's centre, for the
    groups of even count, as {net: distance}.

    Side P lies above the channel (y > 0) and side N below it. A side's centre
    is the centre of all its MIMs, dummy ring included.
    """
    sides = {"P": [], "N": []}
    for x, y, width, height, net in units:
        sides["P" if y > 0 else "N"].append((x + width / 2, y + height / 2, net))
    offsets = {}
    for side, centres in sides.items():
        if not centres:
            raise TraceError(f"side {side} holds no units")
        xs = [x for x, _, _ in centres]
        ys = [y for _, y, _ in centres]
        centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
        groups = {}
        for x, y, net in centres:
            if net.startswith(f"B{side}"):
                groups.setdefault(net, []).append((x, y))
        if not groups:
            raise TraceError(f"side {side}: no unit reaches a bottom-plate port")
        for net, points in groups.items():
            if len(points) % 2:
                continue
            mean_x = sum(x for x, _ in points) / len(points)
            mean_y = sum(y for _, y in points) / len(points)
            offsets[net] = math.hypot(mean_x - centre[0], mean_y - centre[1])
    if not offsets:
        raise TraceError("no group of even count")
    return offsets


def worst(offsets):
    """Group whose centroid lies farthest from its side's centre, and the distance."""
    net = max(offsets, key=offsets.get)
    return net, offsets[net]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/gds/sar_cdac.gds")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="netlist whose units the trace must find, default $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            raise TraceError("no netlist given and SIGNOFF_NETLIST is not set")
        units = unit_nets(args.gds)
        check_against_netlist(units, netlist_units(args.netlist))
        offsets = centroid_offsets(units)
    except TraceError as error:
        print(f"trace_cdac: {error}", file=sys.stderr)
        return 1
    for net in sorted(offsets):
        print(f"# {net} centroid {offsets[net] * 1e3:.3f} nm from its side's centre")
    net, distance = worst(offsets)
    print(f"# worst group {net}")
    print(f"centroid_nm = {distance * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
