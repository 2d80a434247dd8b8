#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_timing.py  frame timing diagram from a converter run
# ------------------------------------------------------------------------------
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import codecheck  # noqa: E402

CYCLE_NS = 31.25
CYCLES = 16
COLUMNS = {
    "CLK": "v(clk_pad)",
    "SMP": "v(smp)",
    "SMPD": "v(xcore.smpd)",
    "CCLK": "v(cclk)",
    "TOPP": "v(xcore.topp)",
    "TOPN": "v(xcore.topn)",
    "OUTP": "v(outp)",
    "DP9": "v(dp9)",
    "DVALID": "v(a_dvalid)",
}
STRIPS = ["CLK", "SMP", "SMPD", "CCLK", "TOP", "OUTP", "DP9", "DVALID"]


class TimingError(Exception):
    """A waveform file that is missing, garbled or too short for one frame."""


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------
def read_waveforms(path):
    """{signal: array} and the time in ns from an ngspice wrdata file with names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TimingError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise TimingError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise TimingError(f"{path}: no header of vector names")
    missing = [column for column in COLUMNS.values() if column not in names]
    if missing:
        raise TimingError(f"{path}: vectors missing: {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TimingError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TimingError(f"{path}:{number}: garbled number") from None
    if len(rows) < 2:
        raise TimingError(f"{path}: no waveform data")

    data = np.array(rows)
    time_ns = data[:, 0] * 1e9
    waves = {signal: data[:, names.index(column)] for signal, column in COLUMNS.items()}
    return time_ns, waves


def rising_edges(time_ns, wave, threshold):
    """Times of the upward crossings of threshold, interpolated."""
    above = wave >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    low, high = wave[index], wave[index + 1]
    return time_ns[index] + (threshold - low) / (high - low) * (time_ns[index + 1] - time_ns[index])


def frame_window(time_ns, waves, frame, threshold):
    """(start, end) of the frame whose code DVALID marks the given time (1 first).

    The frame starts at the DVALID before it, which is also the SMP rise.
    """
    marks = rising_edges(time_ns, waves["DVALID"], threshold)
    if frame < 2 or len(marks) < frame:
        raise TimingError(f"frame {frame} needs {frame} DVALID pulses, found {len(marks)}")
    return marks[frame - 2], marks[frame - 1]


def cycle_labels(time_ns, waves, start, end, threshold):
    """(time, number) of each rising CLK edge from cycle 15 before start to end."""
    edges = rising_edges(time_ns, waves["CLK"], threshold)
    first = int(np.argmin(np.abs(edges - start)))
    if abs(edges[first] - start) > CYCLE_NS / 2:
        raise TimingError(f"no CLK edge near the frame start at {start:.1f} ns")
    labels = []
    for offset, edge in enumerate(edges[first:]):
        if edge > end + 1:
            break
        labels.append((edge, (CYCLES - 1 + offset) % CYCLES))
    return labels


# ------------------------------------------------------------------------------
# drawing
# ------------------------------------------------------------------------------
def draw(time_ns, waves, start, end, labels, title, output):
    margin = 20.0
    keep = (time_ns >= start - margin) & (time_ns <= end + CYCLE_NS + margin)
    shown = time_ns[keep] - start
    heights = [1.6 if strip == "TOP" else 1 for strip in STRIPS]
    figure, axes = plt.subplots(len(STRIPS), 1, sharex=True, figsize=(7.5, 5.2), dpi=90,
                                gridspec_kw={"height_ratios": heights, "hspace": 0.12})

    for axis, strip in zip(axes, STRIPS):
        if strip == "TOP":
            for name, color in (("TOPP", "tab:blue"), ("TOPN", "tab:orange")):
                axis.plot(shown, waves[name][keep], linewidth=0.8, color=color)
            axis.set_ylim(0.2, 0.8)
            axis.text(60, 0.70, "TOPP", fontsize=7, color="tab:blue")
            axis.text(60, 0.24, "TOPN", fontsize=7, color="tab:orange")
            axis.set_ylabel("TOP (V)", fontsize=8, rotation=0, ha="right", va="center")
        else:
            axis.plot(shown, waves[strip][keep], linewidth=0.8, color="black")
            axis.set_ylim(-0.2, 1.5)
            axis.set_yticks([])
            axis.set_ylabel(strip, fontsize=8, rotation=0, ha="right", va="center")
        axis.tick_params(labelsize=7)
        for edge, _ in labels:
            axis.axvline(edge - start, color="0.85", linewidth=0.5, zorder=0)

    for edge, number in labels:
        axes[0].text(edge - start + CYCLE_NS / 2, 1.6, str(number), fontsize=6, ha="center",
                     clip_on=False)
    axes[-1].set_xlabel("time from frame start (ns)", fontsize=8)
    axes[0].set_title(title, fontsize=9, pad=14)
    figure.subplots_adjust(left=0.12, right=0.98, top=0.91, bottom=0.08)
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Frame timing diagram of a converter run.")
    parser.add_argument("waveforms", help="wrdata file of bench/timing.spice")
    parser.add_argument("output")
    parser.add_argument("--frame", type=int, default=2, help="frame to draw, 1 after reset")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--codes", help="codes.vcd of the same run, for the code in the title")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    try:
        time_ns, waves = read_waveforms(args.waveforms)
        threshold = args.vdd / 2
        start, end = frame_window(time_ns, waves, args.frame, threshold)
        labels = cycle_labels(time_ns, waves, start, end, threshold)
        title = args.title
        if args.codes:
            changes = codecheck.read_vcd(args.codes, codecheck.DOUT_NAMES + [codecheck.VALID_NAME])
            codes = codecheck.codes_from_changes(changes)
            if len(codes) < args.frame:
                raise TimingError(f"{args.codes}: {len(codes)} codes, frame {args.frame} has none")
            title = f"{title}, frame {args.frame}, DOUT {codes[args.frame - 1]}".lstrip(", ")
    except (TimingError, codecheck.CheckError) as error:
        print(f"plot_timing: {error}", file=sys.stderr)
        return 1
    draw(time_ns, waves, start, end, labels, title, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
