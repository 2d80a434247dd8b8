#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# modelcheck.py  SNDR, code density and agreement of model codes
# ------------------------------------------------------------------------------
"""Measures the code records written by the sar_core model bench."""

import argparse
import pathlib
import re
import sys

import numpy as np

import codecheck
from codecheck import CODES, CheckError

CODE_LINE = re.compile(r"[0-9]{1,4}")


# ------------------------------------------------------------------------------
# code records
# ------------------------------------------------------------------------------
def read_code_list(path, expected=None):
    """Codes of a record, one decimal code a line; exactly `expected` if given."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text:
        raise CheckError(f"{path}: empty")
    if not text.endswith("\n"):
        raise CheckError(f"{path}: last line is cut short")
    codes = []
    for number, line in enumerate(text[:-1].split("\n"), 1):
        if not CODE_LINE.fullmatch(line) or int(line) >= CODES:
            raise CheckError(f"{path}:{number}: {line!r} is not a code")
        codes.append(int(line))
    if expected is not None and len(codes) != expected:
        raise CheckError(f"{path}: {len(codes)} codes, expected {expected}")
    return codes


def read_reference(path, expected=None):
    """Codes of a code list, or of a whole-converter VCD after its first frame."""
    if str(path).endswith(".vcd"):
        if expected is None:
            raise CheckError(f"{path}: a VCD needs the number of frames")
        return codecheck.read_codes(path, expected)
    return read_code_list(path, expected)


# ------------------------------------------------------------------------------
# code density
# ------------------------------------------------------------------------------
def density(codes, min_hits=1000):
    """DNL of codes 1 to 1022 and INL at the edges from 0|1 to 1022|1023, in LSB.

    INL at an edge is the sum of the DNL of the codes below it, with its
    least-squares line removed. The inner codes must hold min_hits on
    average, so the record is long enough. A narrow code may hold fewer,
    because that is its DNL.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0 or codes.min() < 0 or codes.max() >= CODES:
        raise CheckError("no codes, or a code out of range")
    hits = np.bincount(codes, minlength=CODES)
    if hits[0] == 0 or hits[-1] == 0:
        raise CheckError("the ramp does not reach past both ends of full scale")
    inner = hits[1:-1].astype(float)
    if inner.mean() < min_hits:
        raise CheckError(f"{inner.mean():.0f} hits a code on average, fewer than {min_hits}")
    dnl = inner / inner.mean() - 1.0
    edges = np.concatenate(([0.0], np.cumsum(dnl)))
    position = np.arange(edges.size)
    slope, intercept = np.polyfit(position, edges, 1)
    inl = edges - (slope * position + intercept)
    return dnl, inl


# ------------------------------------------------------------------------------
# agreement
# ------------------------------------------------------------------------------
def worst_difference(model, reference):
    """Worst |model - reference| over two records of equal length, in LSB."""
    if len(model) != len(reference):
        raise CheckError(f"{len(model)} model codes against {len(reference)} reference codes")
    if not model:
        raise CheckError("no codes to compare")
    return int(np.max(np.abs(np.asarray(model) - np.asarray(reference))))


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)

    sine = modes.add_parser("sine", help="SNDR of a coherent sine record")
    sine.add_argument("codes")
    sine.add_argument("--cycles", type=int, required=True)
    sine.add_argument("--dbfs", type=float, default=-0.5)
    sine.add_argument("--frames", type=int, default=None)

    ramp = modes.add_parser("density", help="DNL and INL of a ramp record by code density")
    ramp.add_argument("codes")
    ramp.add_argument("--min-hits", type=int, default=1000)
    ramp.add_argument("--frames", type=int, default=None)

    agree = modes.add_parser("agree", help="worst code difference, model against transistors")
    agree.add_argument("model")
    agree.add_argument("reference", help="code list, or the VCD of a whole-converter run")
    agree.add_argument("--frames", type=int, default=None)

    args = parser.parse_args(argv)
    try:
        if args.mode == "sine":
            codes = read_code_list(args.codes, args.frames)
            figures = codecheck.check_sine(codes, args.cycles, args.dbfs)
            print(f"sndr_db = {figures['sndr_db']:.3f}")
            print(f"amplitude_dbfs = {figures['amplitude_dbfs']:.3f}")
        elif args.mode == "density":
            dnl, inl = density(read_code_list(args.codes, args.frames), args.min_hits)
            print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
            print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
        else:
            model = read_code_list(args.model, args.frames)
            reference = read_reference(args.reference, args.frames)
            print(f"model_error_lsb = {worst_difference(model, reference)}")
    except CheckError as error:
        print(f"modelcheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
