#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power.py  VDDA and VREF power of a converter run
# ------------------------------------------------------------------------------
"""Power from the averages that a power deck writes to power.txt.

The file holds one line: window start and end (s), then average current (A)
and average pin voltage (V) of VDDA and of VREF. Currents are ngspice source
currents, negative while the source delivers power.
"""

import argparse
import os
import pathlib
import sys

import codecheck


def read_averages(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise codecheck.CheckError(f"{path}: no such file")
    fields = path.read_text().split()
    if len(fields) != 6:
        raise codecheck.CheckError(f"{path}: expected 6 numbers, found {len(fields)}")
    try:
        start, stop, i_vdda, v_vdda, i_vref, v_vref = (float(field) for field in fields)
    except ValueError:
        raise codecheck.CheckError(f"{path}: garbled number") from None
    if not stop > start:
        raise codecheck.CheckError(f"{path}: empty power window")
    if not (0.5 < v_vdda < 2.0 and 0.5 < v_vref < 2.0):
        raise codecheck.CheckError(f"{path}: pin voltages {v_vdda} V and {v_vref} V are off")
    return start, stop, i_vdda, v_vdda, i_vref, v_vref


def power_uw(i_vdda, v_vdda, i_vref, v_vref):
    """(VDDA, VREF, total) power in uW from net average source currents."""
    vdda = -i_vdda * v_vdda * 1e6
    vref = -i_vref * v_vref * 1e6
    return vdda, vref, vdda + vref


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int, required=True, help="codes after the first")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    try:
        codecheck.read_codes(folder / "codes.vcd", args.frames)
        _, _, i_vdda, v_vdda, i_vref, v_vref = read_averages(folder / "power.txt")
    except codecheck.CheckError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    vdda, vref, total = power_uw(i_vdda, v_vdda, i_vref, v_vref)
    print(f"vdda_uw = {vdda:.3f}")
    print(f"vref_uw = {vref:.3f}")
    print(f"total_uw = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
