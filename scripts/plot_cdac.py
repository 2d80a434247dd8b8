#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_cdac.py  picture of the drawn DAC array by group
# ------------------------------------------------------------------------------
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PatchCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

import trace_cdac  # noqa: E402

COLOURS = {
    "9": "#1f77b4", "8": "#ff7f0e", "G": "#d62728", "7": "#2ca02c", "6": "#9467bd",
    "5": "#8c564b", "4": "#e377c2", "3": "#17becf", "2": "#bcbd22", "1": "#000000", "0": "#ffd700",
    "VSS": "#7f7f7f", "dummy": "#d9d9d9",
}
NAMES = {"9": "MA", "8": "MB", "G": "MG", "7": "C8", "6": "C7", "5": "C6", "4": "C5",
         "3": "C4", "2": "C3", "1": "C2", "0": "C1", "VSS": "C0", "dummy": "dummy"}


def suffix(net):
    return net if net in ("VSS", "dummy") else net[2:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Picture of the drawn DAC array.")
    parser.add_argument("gds", nargs="?", default="build/gds/sar_cdac.gds")
    parser.add_argument("output", nargs="?", default="doc/cdac_layout.png")
    args = parser.parse_args(argv)

    units = trace_cdac.unit_nets(args.gds)
    figure, axes = plt.subplots(figsize=(5.6, 5.6), dpi=90)
    for key in COLOURS:
        patches = [Rectangle((x, y), w, h) for x, y, w, h, net in units if suffix(net) == key]
        axes.add_collection(PatchCollection(patches, facecolor=COLOURS[key], edgecolor="none"))
    axes.autoscale_view()
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("sar_cdac units by group, side P above, side N below", fontsize=9)
    handles = [Patch(color=COLOURS[key], label=NAMES[key]) for key in COLOURS]
    axes.legend(handles=handles, fontsize=7, ncol=7, loc="upper center",
                bbox_to_anchor=(0.5, -0.1), frameon=False)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
