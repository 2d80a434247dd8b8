#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# blockruns.py  model parameters of sar_core from block runs
# ------------------------------------------------------------------------------
"""Runs the block decks at the corner and sample of $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and writes the model's parameter file."""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
AC_HZ = 1e5
GROUPS = range(9, -1, -1)
UNITS = 512               # a side, C0 included

# Driver inputs while tracking, as in sar_logic: MA (9) and C7 (6) track at
# VREF and move to VSS, the others move up from VSS.
TRACK_STATE = 0b0110111111
STEP_ORDER = [(side, group) for group in GROUPS for side in "pn"]
STDCELLS = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
NUMBER = r"[-+0-9.eE]+"
SEARCH_MV = 32.0
SEARCH_EVALS = 12
RESOLUTION_V = 50e-6


class BlockRunError(Exception):
    """A block run that failed or printed less than its parameters need."""


def moves_up(group):
    return bool(TRACK_STATE >> group & 1)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def flatten(path, overrides=None, seen=()):
    """Deck text with the project's includes inlined and $ROOT replaced.

    A `.param NAME = value` line whose NAME is in overrides takes the
    override's value instead.
    """
    overrides = overrides or {}
    path = pathlib.Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise BlockRunError(f"{path}: included twice")
    if not path.is_file():
        raise BlockRunError(f"{path}: no such deck")
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        param = re.match(r"^\.param\s+(\w+)\s*=", line, re.IGNORECASE)
        if include and not include.group(1).startswith(("/", "$")):
            lines.append(flatten(include.group(1), overrides, seen + (path,)))
        elif param and param.group(1) in overrides:
            lines.append(f".param {param.group(1)} = {overrides[param.group(1)]}")
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def wrap(deck, overrides=None, header=None):
    """The deck behind the corner's models, the cells and the kit's cells."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    pdk = os.environ.get("PDK_ROOT")
    if not header or not netlist:
        raise BlockRunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not pdk:
        raise BlockRunError("PDK_ROOT is not set")
    cells = pathlib.Path(netlist).read_text()
    if ".subckt sar_cdac" not in cells.lower():
        raise BlockRunError(f"{netlist}: no sar_cdac")
    body = flatten(deck, overrides).split("\n", 1)
    return "\n".join([
        body[0],
        f".include {header}",
        f".include {netlist}",
        f".include {pdk}/ihp-sg13g2/{STDCELLS}",
        body[1],
    ]) + "\n"


def run_deck(deck, name, workdir, overrides=None, header=None):
    """Runs one deck with ngspice in workdir and returns its log."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(wrap(deck, overrides, header))
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = log_path.read_text(errors="replace")
    if status != 0:
        raise BlockRunError(f"{log_path}: ngspice ended with status {status}")
    for marker in ("timestep too small", "simulation(s) aborted", "Error:"):
        if marker in text:
            raise BlockRunError(f"{log_path}: {marker}")
    return text


def nominal_header(workdir):
    """The header of this corner without the kit's mismatch sections."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not pathlib.Path(path).is_file():
        raise BlockRunError("SIGNOFF_HEADER must name the corner's header")
    lines = pathlib.Path(path).read_text().splitlines()
    nominal = [re.sub(r"_mismatch\s*$", "", line) if line.lower().startswith(".lib") else line
               for line in lines]
    out = pathlib.Path(workdir) / "nominal_header.spice"
    out.write_text("\n".join(nominal) + "\n")
    return out


# ------------------------------------------------------------------------------
# reading the logs
# ------------------------------------------------------------------------------
def numbers(text, label, count):
    """Values printed as 'label = v1 v2 ...', in order of appearance."""
    pattern = re.compile(rf"^{re.escape(label)}\s*=\s*(.*)$", re.MULTILINE)
    rows = []
    for match in pattern.finditer(text):
        fields = match.group(1).split()
        if len(fields) != count or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BlockRunError(f"garbled line: {match.group(0)!r}")
        rows.append([float(field) for field in fields])
    return rows


def one(text, label, count):
    rows = numbers(text, label, count)
    if len(rows) != 1:
        raise BlockRunError(f"'{label}' printed {len(rows)} times, expected once")
    return rows[0]


def ac_parameters(text, vref, temp_c):
    """Group weights and sampled kT/C from the AC solve."""
    transfer = {}
    for plate in ([f"b{side}{group}" for side in "pn" for group in GROUPS]
                  + ["bpg", "bng", "topp", "topn"]):
        plate_re, plate_im, diff_re, diff_im = one(text, f"ac {plate}", 4)
        transfer[plate] = (complex(plate_re, plate_im), complex(diff_re, diff_im))

    weights = {}
    for side in "pn":
        for group in GROUPS:
            plates = [f"b{side}{group}"] + ([f"b{side}g"] if group == 8 else [])
            share = sum((diff / plate).real for plate, diff in
                        (transfer[name] for name in plates))
            sign = 1.0 if moves_up(group) else -1.0
            weights[f"weight_{side}{group}"] = sign * vref * share

    # A unit current into a floating plate gives v = 1 / (j w C).
    omega = 2.0 * math.pi * AC_HZ
    capacitance = {}
    for plate in ("topp", "topn"):
        impedance = transfer[plate][0]
        if impedance.imag >= 0.0:
            raise BlockRunError(f"{plate}: no capacitive reading ({impedance})")
        capacitance[plate] = -1.0 / (omega * impedance.imag)
    kelvin = temp_c + 273.15
    ktc = math.sqrt(BOLTZMANN * kelvin * (1.0 / capacitance["topp"] + 1.0 / capacitance["topn"]))
    return weights, capacitance, ktc


def step_weights(text):
    """Group weights from the transient steps, each the mean of both edges."""
    rows = {}
    for step in range(len(STEP_ORDER)):
        rows[step] = one(text, f"step {step}", 3)
    weights = {}
    for step, (side, group) in enumerate(STEP_ORDER):
        before, moved, back = rows[step]
        weights[f"weight_{side}{group}"] = ((moved - before) + (moved - back)) / 2.0
    return weights


def comparator_search(text, evaluations):
    """Offset and delay of the comparator from the bisection of the block runs.

    The offset is the middle of the closest pair of inputs decided either way.
    The delay is the time from the CCLK rise to the change of the held decision,
    at the evaluation nearest the offset among those that changed it.
    """
    rows = [one(text, f"search {evaluation}", 3) for evaluation in range(1, evaluations + 1)]
    above = [value for value, decision, _ in rows if decision > 0.5]
    below = [value for value, decision, _ in rows if decision <= 0.5]
    if not above or not below:
        raise BlockRunError("the comparator search never crossed the offset")
    if max(below) >= min(above):
        raise BlockRunError(f"the comparator decided {max(below):.6g} V low and "
                            f"{min(above):.6g} V high")
    if min(above) - max(below) > RESOLUTION_V:
        raise BlockRunError(f"the comparator search ended {min(above) - max(below):.3g} V wide")
    offset = (max(below) + min(above)) / 2.0
    changed = [(abs(value - offset), delay) for value, _, delay in rows if delay > 0]
    if not changed:
        raise BlockRunError("no evaluation of the comparator search changed the held decision")
    return offset, min(changed)[1]


def sampling(text, vsample):
    """Input gain, offset and droop of the held sample.

    The gain and offset are read just after SMPD falls. The held difference
    leaks in proportion to itself, so the droop is the loss over ten cycles
    after the first move, a share of the difference then held.
    """
    plus_early, plus_moved, plus_late, _ = one(text, "held plus", 4)
    minus_early, minus_moved, minus_late, _ = one(text, "held minus", 4)
    zero, release = one(text, "held zero", 2)
    gain = (plus_early - minus_early) / (2.0 * vsample)
    if not 0.9 < gain < 1.1:
        raise BlockRunError(f"input gain {gain:.4f} is no gain of this sampler")
    drop = (plus_late - plus_moved) - (minus_late - minus_moved)
    moved = plus_moved - minus_moved
    if abs(moved) < 0.1 * vsample:
        raise BlockRunError(f"the first move left {moved:.4g} V on the top plates")
    return {
        "gain": gain,
        "offset_v": (plus_early + minus_early) / 2.0,
        "droop_per_cycle": drop / moved / 10.0,
        "zero_v": zero,
        "release_ns": release * 1e9,
    }


# ------------------------------------------------------------------------------
# parameter sets
# ------------------------------------------------------------------------------
def nominal_weights(workdir, vref, temp_c):
    """Group weights of the AC solve at this corner with no mismatch drawn."""
    folder = pathlib.Path(workdir) / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    text = run_deck("bench/block_runs.spice", "block_runs", folder, {"transient": 0},
                    nominal_header(folder))
    return ac_parameters(text, vref, temp_c)[0]


def weight_spread_lsb(weights, nominal):
    """Largest difference of a group weight from the nominal array, in the
    nominal array's mean unit weight (one LSB)."""
    names = [f"weight_p{group}" for group in GROUPS]
    lsb = sum(abs(nominal[name]) for name in names) / (UNITS - 1)
    return max(abs(weights[name] - nominal[name]) for name in nominal) / lsb


def block_parameters(workdir, transient, noise, vref, temp_c, search_mv=SEARCH_MV,
                     search_evals=SEARCH_EVALS, vsample=0.9):
    """Parameters of the model and a few reported extras, from the runs."""
    overrides = {"transient": int(transient), "search": f"{search_mv}m",
                 "search_evals": search_evals, "vsample": vsample}
    text = run_deck("bench/block_runs.spice", "block_runs", workdir, overrides)
    weights, capacitance, ktc = ac_parameters(text, vref, temp_c)
    parameters = {
        "gain": 1.0, "offset_v": 0.0, "droop_per_cycle": 0.0,
        "cmp_offset_v": 0.0, "cmp_noise_v": 0.0, "ktc_v": ktc, "cmp_delay_ns": 3.0,
    }
    extras = {"ctop_p_pf": capacitance["topp"] * 1e12, "ctop_n_pf": capacitance["topn"] * 1e12}
    extras.update({f"ac_{name}": value for name, value in weights.items()})
    parameters.update(weights)
    if transient:
        parameters.update(step_weights(text))
        held = sampling(text, vsample)
        for name in ("gain", "offset_v", "droop_per_cycle"):
            parameters[name] = held[name]
        extras["held_zero_v"] = held["zero_v"]
        extras["release_ns"] = held["release_ns"]
        offset, delay = comparator_search(text, search_evals)
        parameters["cmp_offset_v"] = offset
        parameters["cmp_delay_ns"] = delay * 1e9
    if noise:
        noise_log = run_deck("bench/comparator_noise.spice", "comparator_noise", workdir)
        parameters["cmp_noise_v"] = one(noise_log, "noise_uv", 1)[0] * 1e-6
    return parameters, extras


PARAMETER_ORDER = (["gain", "offset_v", "droop_per_cycle"]
                   + [f"weight_{side}{group}" for side in "pn" for group in GROUPS]
                   + ["cmp_offset_v", "cmp_noise_v", "ktc_v", "cmp_delay_ns"])


def write_parameters(path, parameters, extras, what):
    lines = [f"# {line}" for line in what]
    lines += [f"# {name} = {value:.6g}" for name, value in extras.items()]
    lines += [f"{name} = {parameters[name]:.9e}" for name in PARAMETER_ORDER]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def parameter_file(out, workdir, ac_only, search_mv=SEARCH_MV, search_evals=SEARCH_EVALS):
    """Block runs at the corner and sample of the environment, as a parameter file."""
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    parameters, extras = block_parameters(workdir, not ac_only, not ac_only, vref, temp_c,
                                          search_mv, search_evals)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    seed = os.environ.get("SIGNOFF_SEED") or "none"
    write_parameters(out, parameters, extras, [
        f"block runs at corner {corner}, mismatch seed {seed}, {temp_c:g} C",
        "weights from the AC solve, comparator offset 0, delay 3 ns" if ac_only else
        "weights from the transient group steps, noise from the .noise estimate",
    ])
    return parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="default: $SIGNOFF_DIR/model.params")
    parser.add_argument("--ac-only", action="store_true",
                        help="weights from the AC solve alone, no transient, no noise")
    parser.add_argument("--search-mv", type=float, default=SEARCH_MV,
                        help="the comparator offset is searched for within +-search/2 differential")
    parser.add_argument("--search-evals", type=int, default=SEARCH_EVALS)
    args = parser.parse_args(argv)

    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    out = pathlib.Path(args.out) if args.out else workdir / "model.params"
    try:
        parameter_file(out, workdir, args.ac_only, args.search_mv, args.search_evals)
    except (BlockRunError, KeyError, ValueError) as error:
        print(f"blockruns: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
