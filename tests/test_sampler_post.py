# ------------------------------------------------------------------------------
# test_sampler_post.py  tests of the sampler bench figures
# ------------------------------------------------------------------------------
import pathlib

import numpy as np
import pytest

import sampler_post as post

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def tone(spur_ratio, bins=64, cycles=31, spur_bin=29):
    k = np.arange(bins)
    return (np.sin(2 * np.pi * cycles * k / bins + 0.3)
            + spur_ratio * np.sin(2 * np.pi * spur_bin * k / bins + 1.1))


# ---- held samples ------------------------------------------------------------
def test_good_case_reads_64_samples_and_its_spur():
    held, late = post.read_held(CASES / "sampler_held_good.txt")
    assert len(held) == 64 and len(late) == 64
    assert held[0] == pytest.approx(0.266048)
    assert post.sfdr_db(held) == pytest.approx(80.0, abs=0.5)
    assert post.droop_lsb(held, late) == pytest.approx(300e-6 / post.LSB_V, rel=1e-3)


def test_short_file_fails():
    with pytest.raises(post.PostError, match="63 held samples"):
        post.read_held(CASES / "sampler_held_short.txt")


def test_garbled_file_fails():
    with pytest.raises(post.PostError, match="not a number"):
        post.read_held(CASES / "sampler_held_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.read_held(tmp_path / "sampler_held.txt")


# ---- SFDR --------------------------------------------------------------------
def test_sfdr_of_known_spur():
    assert post.sfdr_db(tone(1e-4)) == pytest.approx(80.0, abs=0.5)


def test_sfdr_sees_a_doubled_spur():
    assert post.sfdr_db(tone(2e-4)) == pytest.approx(74.0, abs=0.5)


def test_sfdr_ignores_dc():
    assert post.sfdr_db(tone(1e-4) + 0.5) == pytest.approx(80.0, abs=0.5)


# ---- droop -------------------------------------------------------------------
def test_droop_takes_the_worst_in_either_order():
    held = np.zeros(4)
    late = np.array([1e-4, -5e-4, 2e-4, 0.0])
    expected = 5e-4 / post.LSB_V
    assert post.droop_lsb(held, late) == pytest.approx(expected)
    assert post.droop_lsb(held, late[::-1]) == pytest.approx(expected)


# ---- stress ------------------------------------------------------------------
def test_stress_margin_takes_the_worse_limit_in_either_order():
    gate = {"a": 1.10, "b": 1.25}
    drain = {"a": 1.60, "b": 1.20}
    assert post.stress_margin(gate, drain, 1.32) == pytest.approx(0.05)
    swapped = {"a": 1.25, "b": 1.10}
    assert post.stress_margin(swapped, {"a": 1.20, "b": 1.60}, 1.32) == pytest.approx(0.05)
    assert post.stress_margin(gate, {"a": 1.0}, 1.32) == pytest.approx(0.07)


def test_terminal_peaks_signs_and_logic_pairs():
    nodes = {
        "g": np.array([0.0, 2.2, 0.0]),
        "vin": np.array([0.1, 0.9, 0.2]),
        "top": np.array([0.5, 0.9, 1.0]),
        "smp": np.array([0.0, 1.35, 0.0]),
        "vss": np.zeros(3),
    }
    devices = [("main", "g", "vin", "top"), ("logic", "smp", "vss", "vss")]
    gate, drain = post.terminal_peaks(nodes, devices)
    assert gate == {"main": pytest.approx(1.3)}
    assert drain["main"] == pytest.approx(0.8)
    assert drain["logic"] == 0


def test_oxide_ceiling_is_vdda_or_the_clock_overshoot():
    flat = {"smp": np.array([0.0, 1.2]), "vdda": np.array([1.2, 1.2])}
    assert post.oxide_ceiling(flat) == pytest.approx(1.2)
    high = {"smp": np.array([0.0, 1.26]), "vdda": np.array([1.2, 1.2])}
    assert post.oxide_ceiling(high) == pytest.approx(1.26)
    low = {"smp": np.array([-0.07, 1.2]), "vdda": np.array([1.2, 1.2])}
    assert post.oxide_ceiling(low) == pytest.approx(1.27)


# ---- raw files and power -----------------------------------------------------
def write_raw(path, names, table, points=None):
    rows = table.shape[0] if points is None else points
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_raw_round_trip_and_power(tmp_path):
    time = np.linspace(0, 2 * post.FRAME_S, 201)
    current = np.where(time < post.FRAME_S, -5e-6, -1e-6)
    table = np.column_stack([time, current, np.full_like(time, 1.2)])
    write_raw(tmp_path / "a.raw", ["time", "i(vdds)", "v(vdda_src)"], table)
    vectors = post.read_raw(tmp_path / "a.raw")
    assert np.array_equal(vectors["i(vdds)"], current)
    power = post.supply_power_uw(vectors["time"], vectors["i(vdds)"], vectors["v(vdda_src)"],
                                 frames=1)
    assert power == pytest.approx(1.2, rel=0.02)


def test_truncated_raw_fails(tmp_path):
    table = np.zeros((10, 2))
    write_raw(tmp_path / "a.raw", ["time", "v(x)"], table, points=12)
    with pytest.raises(post.PostError, match="values"):
        post.read_raw(tmp_path / "a.raw")


def test_missing_raw_and_vector_fail(tmp_path):
    with pytest.raises(post.PostError, match="missing"):
        post.read_raw(tmp_path / "none.raw")
    with pytest.raises(post.PostError, match="not in the raw"):
        post.vector_of({"time": np.zeros(2)}, "v(topp)")
