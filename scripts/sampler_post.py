#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sampler_post.py  SFDR, droop, stress and boost of the sampler bench
# ------------------------------------------------------------------------------
"""Figures of bench/sampler.spice, read from the files the deck leaves in
$SIGNOFF_DIR: sampler_held.txt and sampler_nodes.raw."""

import os
import pathlib
import sys

import numpy as np

FRAMES = 64
CYCLES = 31
LSB_V = 2.0 / 1024
VDS_LIMIT_V = 1.65

# The gate is read half a nanosecond ahead of SMP's fall through half VDDA,
# before the clock edge reaches G.
AHEAD_S = 0.5e-9

HELD_FILE = "sampler_held.txt"
RAW_FILE = "sampler_nodes.raw"

# Logic edges overshoot the rails by tens of millivolts for tens of
# picoseconds, the kit clock buffer on SMP included. The oxide ceiling is
# therefore the larger of VDDA and the swing on SMP, and a gate pair of two
# nodes driven only by VDDA logic is left out.
LOGIC_NODES = {"smp", "smpb", "smpbc", "vdda", "vss"}

# devices of spice/sar_sampler.spice as (name, gate, source, drain)
SIDE_DEVICES = [
    ("xms",  "g",     "vin",  "top"),
    ("xmcp", "g",     "vdda", "cbt"),
    ("xmcn", "smpbc", "vss",  "cbb"),
    ("xmgp", "vdda",  "ng",   "g"),
    ("xmgn", "smpb",  "vss",  "ng"),
    ("xmzp", "smp",   "vdda", "z"),
    ("xmt",  "z",     "cbt",  "g"),
    ("xmb",  "g",     "vin",  "cbb"),
    ("xmzk", "smp",   "cbb",  "z"),
    ("xmzf", "g",     "cbb",  "z"),
    ("xd",   "vss",   "vinx", "top"),
]
SHARED_DEVICES = [
    ("xinvn", "smp", "vss",  "smpb"),
    ("xinvp", "smp", "vdda", "smpb"),
    ("xicn",  "smp", "vss",  "smpbc"),
    ("xicp",  "smp", "vdda", "smpbc"),
]


class PostError(Exception):
    pass


# ------------------------------------------------------------------------------
# held samples
# ------------------------------------------------------------------------------
def read_held(path, frames=FRAMES):
    """Held and late differential voltages in V, first frame dropped."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PostError(f"{path}: missing")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frame", "held_uv", "late_uv"]:
        raise PostError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PostError(f"{path}:{number}: not a number in {line!r}") from None
        if len(fields) != 3 or not np.all(np.isfinite(rows[-1])):
            raise PostError(f"{path}:{number}: expected frame, held, late")
    table = np.array(rows).reshape(-1, 3)
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise PostError(f"{path}: frames out of order")
    if len(table) != frames + 1:
        raise PostError(f"{path}: {len(table) - 1} held samples after the first frame, "
                        f"expected {frames}")
    return table[1:, 1] * 1e-6, table[1:, 2] * 1e-6


def sfdr_db(samples, cycles=CYCLES):
    """Fundamental power over the largest other bin, DC left out."""
    power = np.abs(np.fft.rfft(np.asarray(samples, dtype=float))) ** 2
    if not 0 < cycles < len(power) - 1:
        raise PostError(f"tone bin {cycles} outside the spectrum")
    others = np.delete(power[1:], cycles - 1)
    return 10 * np.log10(power[cycles] / others.max())


def droop_lsb(held, late, lsb=LSB_V):
    return np.max(np.abs(np.asarray(late) - np.asarray(held))) / lsb


# ------------------------------------------------------------------------------
# node waveforms
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of an ngspice binary raw file of one real transient plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PostError(f"{path}: missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise PostError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").split("\n")
    fields = {}
    names = []
    for line in header:
        if line.startswith("\t"):
            names.append(line.split()[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise PostError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise PostError(f"{path}: unexpected variables")
    values = np.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != count * points:
        raise PostError(f"{path}: {values.size} values, expected {count * points}")
    table = values.reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def side_nodes(vectors, side):
    """Node waveforms seen by one bootstrapped side, keyed as in SIDE_DEVICES."""
    other = "n" if side == "p" else "p"
    names = {
        "vin": f"v(vin{side})", "vinx": f"v(vin{other})", "top": f"v(xcore.top{side})",
    }
    nodes = {key: vector_of(vectors, name) for key, name in names.items()}
    for node in ("g", "cbt", "cbb", "z", "ng"):
        nodes[node] = inner_vector(vectors, f"xs{side}", node)
    return nodes


def inner_vector(vectors, instance, node):
    """A node of a bootstrapped side, by its schematic name or, once the
    sampler is extracted flat, by the name Magic gives it."""
    found = [name for name in (f"v(xcore.xsampler.{instance}.{node})",
                               f"v(xcore.xsampler.{instance}_{node})") if name in vectors]
    if not found:
        raise PostError(f"{instance}.{node} not in the raw file by either name")
    if len(found) > 1:
        raise PostError(f"{instance}.{node} in the raw file by both names")
    return vectors[found[0]]


def shared_nodes(vectors):
    nodes = {
        "smp": vector_of(vectors, "v(xcore.smpa)"),
        "smpb": vector_of(vectors, "v(xcore.xsampler.smpb)"),
        "smpbc": vector_of(vectors, "v(xcore.xsampler.smpbc)"),
        "vdda": vector_of(vectors, "v(vdda)"),
    }
    nodes["vss"] = np.zeros_like(nodes["vdda"])
    return nodes


def vector_of(vectors, name):
    if name not in vectors:
        raise PostError(f"{name} not in the raw file")
    return vectors[name]


# ------------------------------------------------------------------------------
# stress
# ------------------------------------------------------------------------------
def terminal_peaks(nodes, devices, prefix=""):
    """Largest |VGS|, |VGD| and |VDS| of each device."""
    gate = {}
    drain = {}
    for name, g, s, d in devices:
        label = prefix + name
        terms = [np.max(np.abs(nodes[g] - nodes[other]))
                 for other in (s, d) if not {g, other} <= LOGIC_NODES]
        if terms:
            gate[label] = max(terms)
        drain[label] = np.max(np.abs(nodes[d] - nodes[s]))
    return gate, drain


def oxide_ceiling(nodes):
    """VDDA, or the larger swing that the kit clock buffer puts on SMP."""
    smp = nodes["smp"]
    vdda = nodes["vdda"]
    return max(np.max(vdda), np.max(np.abs(smp)), np.max(np.abs(vdda - smp)))


def stress_margin(gate, drain, ceiling, vds_limit=VDS_LIMIT_V):
    return min(ceiling - max(gate.values()), vds_limit - max(drain.values()))


def sampler_stress(vectors):
    shared = shared_nodes(vectors)
    gate, drain = terminal_peaks(shared, SHARED_DEVICES)
    for side in "pn":
        nodes = {**shared, **side_nodes(vectors, side)}
        side_gate, side_drain = terminal_peaks(nodes, SIDE_DEVICES, prefix=f"xs{side}.")
        gate.update(side_gate)
        drain.update(side_drain)
    return gate, drain, oxide_ceiling(shared)


# ------------------------------------------------------------------------------
# tracking boost
# ------------------------------------------------------------------------------
def falling_edges(time, signal, threshold):
    """Times at which signal falls through threshold, interpolated."""
    above = signal >= threshold
    index = np.flatnonzero(above[:-1] & ~above[1:])
    before = signal[index] - threshold[index]
    after = signal[index + 1] - threshold[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def tracking_boost(time, smp, vdda, sides, frames=FRAMES, ahead=AHEAD_S):
    """Least (V(G) - V(VIN)) / V(VDDA) of the main switches just before each
    held sample, first frame dropped, as (fraction, side, frame)."""
    arrays = [time, smp, vdda] + [wave for pair in sides.values() for wave in pair]
    if any(np.shape(wave) != np.shape(time) for wave in arrays):
        raise PostError("node waveforms of unequal length")
    if not all(np.all(np.isfinite(wave)) for wave in arrays):
        raise PostError("node waveforms hold values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise PostError("time does not increase")
    falls = falling_edges(time, smp, vdda / 2)
    if len(falls) != frames + 1:
        raise PostError(f"{len(falls)} falling edges on SMP, expected {frames + 1}")
    instants = falls[1:] - ahead
    supply = np.interp(instants, time, vdda)
    worst = (np.inf, None, None)
    for side, (gate, source) in sides.items():
        fraction = (np.interp(instants, time, gate) - np.interp(instants, time, source)) / supply
        frame = int(np.argmin(fraction))
        if fraction[frame] < worst[0]:
            worst = (fraction[frame], side, frame + 1)
    return worst


def sampler_boost(vectors, frames=FRAMES):
    sides = {}
    for side in "pn":
        nodes = side_nodes(vectors, side)
        sides[side] = (nodes["g"], nodes["vin"])
    shared = shared_nodes(vectors)
    return tracking_boost(vector_of(vectors, "time"), shared["smp"], shared["vdda"], sides,
                          frames=frames)


# ------------------------------------------------------------------------------
# main
# ------------------------------------------------------------------------------
def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    folder = pathlib.Path(folder)

    held, late = read_held(folder / HELD_FILE)
    vectors = read_raw(folder / RAW_FILE)
    gate, drain, ceiling = sampler_stress(vectors)
    boost, boost_side, boost_frame = sampler_boost(vectors)

    print(f"sfdr_db = {sfdr_db(held):.2f}")
    print(f"droop_lsb = {droop_lsb(held, late):.4f}")
    print(f"stress_margin_v = {stress_margin(gate, drain, ceiling):.4f}")
    print(f"boost_vdda = {boost:.4f}")
    worst_gate = max(gate, key=gate.get)
    worst_drain = max(drain, key=drain.get)
    print(f"# oxide ceiling {ceiling:.4f} V, worst gate {worst_gate} {gate[worst_gate]:.4f} V, "
          f"worst drain {worst_drain} {drain[worst_drain]:.4f} V")
    print(f"# least boost on side {boost_side.upper()} in frame {boost_frame}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PostError as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        sys.exit(1)
