#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# codecheck.py  code stream reader, FFT and code check
# ------------------------------------------------------------------------------
"""Reads the codes of a whole-converter run and measures them."""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

BITS = 10
CODES = 1 << BITS
FULL_SCALE_V = 2.0          # differential, -1.0 V to +1.0 V
LSB_V = FULL_SCALE_V / CODES
DOUT_NAMES = [f"dout{bit}" for bit in range(BITS - 1, -1, -1)]
VALID_NAME = "dvalid"


class CheckError(Exception):
    """A code stream that is missing, garbled or not what the bench expects."""


# ------------------------------------------------------------------------------
# VCD reading
# ------------------------------------------------------------------------------
def read_vcd(path, names):
    """Changes of the named one-bit signals as {name: [(time, value), ...]}.

    Values are '0', '1', 'x' or 'z'. Times are in the file's own units.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if "$enddefinitions" not in text:
        raise CheckError(f"{path}: no VCD header")
    header, body = text.split("$enddefinitions", 1)

    identifiers = {}
    for line in header.split("$var")[1:]:
        fields = line.split()
        if len(fields) < 4:
            raise CheckError(f"{path}: garbled $var line")
        width, identifier, name = fields[1], fields[2], fields[3]
        if name.lower() in names:
            if width != "1":
                raise CheckError(f"{path}: {name} is {width} bits wide, not 1")
            identifiers[identifier] = name.lower()
    missing = set(names) - set(identifiers.values())
    if missing:
        raise CheckError(f"{path}: signals missing: {', '.join(sorted(missing))}")

    changes = {name: [] for name in names}
    time = 0
    for token in body.split()[1:]:
        if token.startswith("$"):
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:])
            except ValueError:
                raise CheckError(f"{path}: garbled time {token!r}") from None
            continue
        value, identifier = token[0], token[1:]
        if value not in "01xzXZ" or not identifier:
            raise CheckError(f"{path}: garbled value change {token!r}")
        if identifier in identifiers:
            changes[identifiers[identifier]].append((time, value.lower()))
    return changes


def codes_from_changes(changes):
    """Codes present on DOUT at each rising edge of DVALID, in order."""
    events = []
    for name, history in changes.items():
        for time, value in history:
            events.append((time, name, value))
    events.sort(key=lambda event: event[0])

    state = {name: "x" for name in changes}
    codes = []
    index = 0
    while index < len(events):
        time = events[index][0]
        valid_before = state[VALID_NAME]
        while index < len(events) and events[index][0] == time:
            _, name, value = events[index]
            state[name] = value
            index += 1
        if valid_before != "1" and state[VALID_NAME] == "1":
            bits = [state[name] for name in DOUT_NAMES]
            if any(bit not in "01" for bit in bits):
                raise CheckError(f"unknown DOUT bit at time {time}")
            codes.append(int("".join(bits), 2))
    return codes


def read_codes(path, expected, discard=1):
    """Codes of a run, the first `discard` frames dropped; exactly `expected` kept."""
    changes = read_vcd(path, DOUT_NAMES + [VALID_NAME])
    codes = codes_from_changes(changes)
    if len(codes) != expected + discard:
        raise CheckError(
            f"{path}: {len(codes)} codes, expected {expected} after {discard} discarded")
    return codes[discard:]


# ------------------------------------------------------------------------------
# sine
# ------------------------------------------------------------------------------
def magnitude_spectrum(codes):
    """|FFT| of a record with its mean removed, bins 0 to N/2."""
    samples = np.asarray(codes, dtype=float)
    return np.abs(np.fft.rfft(samples - samples.mean()))


def sine_figures(codes, cycles):
    """SNDR (dB), amplitude (dBFS) and the largest bin of a coherent record."""
    count = len(codes)
    if count < 8 or not 0 < cycles < count // 2:
        raise CheckError(f"{count} samples cannot hold {cycles} cycles")
    if math.gcd(count, cycles) != 1:
        raise CheckError(f"{cycles} cycles in {count} samples is not coherent")
    spectrum = magnitude_spectrum(codes) ** 2
    spectrum[0] = 0.0
    signal = spectrum[cycles]
    noise = spectrum.sum() - signal
    if noise <= 0.0:
        noise = spectrum.sum() * 1e-30 + 1e-30
    amplitude = 2.0 * math.sqrt(signal) / count
    return {
        "sndr_db": 10.0 * math.log10(signal / noise),
        "amplitude_dbfs": 20.0 * math.log10(amplitude / (CODES / 2)) if amplitude else -math.inf,
        "peak_bin": int(np.argmax(spectrum)),
    }


def check_sine(codes, cycles, dbfs, tolerance_db=1.0, min_sndr_db=30.0):
    """Figures of a sine record; CheckError where the codes are no such sine."""
    if any(not 0 <= code < CODES for code in codes):
        raise CheckError("code out of range")
    figures = sine_figures(codes, cycles)
    if figures["peak_bin"] != cycles:
        raise CheckError(f"largest bin is {figures['peak_bin']}, not the tone at {cycles}")
    if abs(figures["amplitude_dbfs"] - dbfs) > tolerance_db:
        raise CheckError(
            f"tone at {figures['amplitude_dbfs']:.2f} dBFS, expected {dbfs:.2f}")
    if figures["sndr_db"] < min_sndr_db:
        raise CheckError(f"SNDR {figures['sndr_db']:.1f} dB: the codes are no sine")
    return figures


# ------------------------------------------------------------------------------
# levels and offset
# ------------------------------------------------------------------------------
def best_fit_inl(inputs_v, codes):
    """Worst distance of the codes from their least-squares line, in LSB."""
    inputs_v = np.asarray(inputs_v, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(inputs_v) != len(codes) or len(codes) < 3:
        raise CheckError("levels and codes differ in number, or are too few")
    slope, intercept = np.polyfit(inputs_v, codes, 1)
    if slope <= 0:
        raise CheckError("codes fall as the input rises")
    residual = codes - (slope * inputs_v + intercept)
    return float(np.max(np.abs(residual)))


def offset_mv(code):
    """Input-referred offset from the code of a zero input, in mV.

    The ideal edge from 511 to 512 lies at zero input, so an offset between
    k and k + 1 LSB gives code 512 + k. The middle of that bin is returned.
    """
    return ((code - CODES // 2) + 0.5) * LSB_V * 1e3


def level_inputs(count=16, span_v=0.99):
    """Evenly spaced differential levels from -span to +span."""
    return [-span_v + 2.0 * span_v * k / (count - 1) for k in range(count)]


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["sine", "levels", "offset"])
    parser.add_argument("--vcd", default=None, help="default: $SIGNOFF_DIR/codes.vcd")
    parser.add_argument("--frames", type=int, required=True, help="codes kept")
    parser.add_argument("--cycles", type=int, default=31)
    parser.add_argument("--dbfs", type=float, default=-0.5)
    parser.add_argument("--span", type=float, default=0.99)
    args = parser.parse_args(argv)

    vcd = args.vcd or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.vcd")
    try:
        codes = read_codes(vcd, args.frames)
        print("codes: " + " ".join(str(code) for code in codes))
        if args.mode == "sine":
            figures = check_sine(codes, args.cycles, args.dbfs)
            print(f"sndr_db = {figures['sndr_db']:.3f}")
            print(f"amplitude_dbfs = {figures['amplitude_dbfs']:.3f}")
        elif args.mode == "levels":
            inputs = level_inputs(args.frames, args.span)
            print(f"inl_lsb = {best_fit_inl(inputs, codes):.3f}")
        else:
            print(f"offset_mv = {offset_mv(codes[-1]):.3f}")
    except CheckError as error:
        print(f"codecheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
