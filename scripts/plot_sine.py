#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_sine.py  spectrum plot of a sine bench record
# ------------------------------------------------------------------------------
import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import codecheck  # noqa: E402
import modelcheck  # noqa: E402

SAMPLE_RATE_HZ = 2e6


def spectrum_dbfs(codes):
    spectrum = codecheck.magnitude_spectrum(codes) * 2 / len(codes)
    return 20 * np.log10(np.maximum(spectrum, 1e-12) / (codecheck.CODES / 2))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectrum of a sine bench record.")
    parser.add_argument("record", help="VCD of a converter run, or a code list of the model")
    parser.add_argument("output")
    parser.add_argument("--frames", type=int, default=64)
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    codes = modelcheck.read_reference(args.record, args.frames)
    figures = codecheck.check_sine(codes, args.cycles, -0.5)
    level = spectrum_dbfs(codes)
    frequency_khz = np.arange(len(level)) * SAMPLE_RATE_HZ / args.frames / 1e3

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    if len(level) > 128:
        axes.plot(frequency_khz[1:], level[1:], linewidth=0.5)
    else:
        axes.stem(frequency_khz[1:], level[1:], bottom=-120, basefmt=" ", markerfmt=" ")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level (dBFS)")
    axes.set_ylim(-120, 5)
    axes.grid(True, alpha=0.3)
    axes.set_title(f"{args.title} SNDR {figures['sndr_db']:.1f} dB, "
                   f"{figures['amplitude_dbfs']:.2f} dBFS, {args.frames} codes")
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
