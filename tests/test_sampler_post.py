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


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 201)
    table = np.column_stack([time, np.sin(time * 1e7), np.full_like(time, 1.2)])
    write_raw(tmp_path / "a.raw", ["time", "v(xcore.topp)", "v(vdda)"], table)
    vectors = post.read_raw(tmp_path / "a.raw")
    assert np.array_equal(vectors["v(xcore.topp)"], table[:, 1])
    assert np.array_equal(vectors["time"], time)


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


# ---- tracking boost ----------------------------------------------------------
FALLS_NS = [10.0, 20.0, 30.0]


def boost_waves(fractions, vdda=1.2, vin=0.3):
    """SMP, and a gate that sits fractions[k] of VDDA above VIN until SMP falls."""
    time = np.arange(0, 35e-9, 0.01e-9)
    smp = np.zeros_like(time)
    gate = np.zeros_like(time)
    for fall, fraction in zip(FALLS_NS, fractions):
        fall *= 1e-9
        track = (time > fall - 5e-9) & (time <= fall)
        smp[track] = vdda
        edge = (time > fall) & (time < fall + 0.1e-9)
        smp[edge] = vdda * (1 - (time[edge] - fall) / 0.1e-9)
        gate[track | edge] = vin + fraction * vdda
    return time, smp, np.full_like(time, vdda), gate, np.full_like(time, vin)


def test_boost_known_answer_drops_the_first_frame():
    time, smp, vdda, gate_p, vin = boost_waves([0.70, 0.95, 0.91])
    _, _, _, gate_n, _ = boost_waves([0.60, 0.93, 0.97])
    fraction, side, frame = post.tracking_boost(time, smp, vdda,
                                                {"p": (gate_p, vin), "n": (gate_n, vin)},
                                                frames=2)
    assert fraction == pytest.approx(0.91, abs=1e-6)
    assert (side, frame) == ("p", 2)


def test_boost_takes_the_worse_side_in_either_order():
    time, smp, vdda, low, vin = boost_waves([0.9, 0.88, 0.92])
    _, _, _, high, _ = boost_waves([0.9, 0.93, 0.94])
    for sides, worst in (({"p": (low, vin), "n": (high, vin)}, "p"),
                         ({"p": (high, vin), "n": (low, vin)}, "n")):
        fraction, side, frame = post.tracking_boost(time, smp, vdda, sides, frames=2)
        assert fraction == pytest.approx(0.88, abs=1e-6)
        assert (side, frame) == (worst, 1)


def test_boost_is_read_before_the_gate_falls():
    time, smp, vdda, gate, vin = boost_waves([0.9, 0.9, 0.9])
    gate = np.where(smp < vdda, 0.0, gate)
    fraction, _, _ = post.tracking_boost(time, smp, vdda, {"p": (gate, vin)}, frames=2)
    assert fraction == pytest.approx(0.9, abs=1e-6)


def test_boost_counts_the_edges():
    time, smp, vdda, gate, vin = boost_waves([0.9, 0.9, 0.9])
    with pytest.raises(post.PostError, match="3 falling edges on SMP, expected 4"):
        post.tracking_boost(time, smp, vdda, {"p": (gate, vin)}, frames=3)


def test_boost_refuses_garbled_waveforms():
    time, smp, vdda, gate, vin = boost_waves([0.9, 0.9, 0.9])
    broken = gate.copy()
    broken[100] = np.nan
    with pytest.raises(post.PostError, match="not numbers"):
        post.tracking_boost(time, smp, vdda, {"p": (broken, vin)}, frames=2)
    with pytest.raises(post.PostError, match="unequal length"):
        post.tracking_boost(time, smp, vdda, {"p": (gate[:-1], vin)}, frames=2)
    with pytest.raises(post.PostError, match="does not increase"):
        post.tracking_boost(time[::-1], smp, vdda, {"p": (gate, vin)}, frames=2)


def test_boost_needs_every_node():
    time, smp, vdda, gate, vin = boost_waves([0.9, 0.9, 0.9])
    vectors = {"time": time, "v(xcore.smpa)": smp, "v(vdda)": vdda}
    with pytest.raises(post.PostError, match="not in the raw"):
        post.sampler_boost(vectors)


def test_boost_reads_the_core_nodes():
    time, smp, vdda, gate_p, vin = boost_waves([0.9, 0.94, 0.93])
    _, _, _, gate_n, _ = boost_waves([0.9, 0.92, 0.95])
    vectors = {"time": time, "v(xcore.smpa)": smp, "v(vdda)": vdda,
               "v(xcore.xsampler.smpb)": vdda - smp, "v(xcore.xsampler.smpbc)": vdda - smp}
    for side, gate in (("p", gate_p), ("n", gate_n)):
        vectors[f"v(vin{side})"] = vin
        vectors[f"v(xcore.top{side})"] = vin
        for node in ("cbt", "cbb", "z", "ng"):
            vectors[f"v(xcore.xsampler.xs{side}_{node})"] = np.zeros_like(time)
        vectors[f"v(xcore.xsampler.xs{side}_g)"] = gate
    fraction, side, frame = post.sampler_boost(vectors, frames=2)
    assert fraction == pytest.approx(0.92, abs=1e-6)
    assert (side, frame) == ("n", 1)


def test_inner_nodes_by_either_name():
    wave = np.arange(3.0)
    assert post.inner_vector({"v(xcore.xsampler.xsp.g)": wave}, "xsp", "g") is wave
    assert post.inner_vector({"v(xcore.xsampler.xsn_cbb)": wave}, "xsn", "cbb") is wave
    with pytest.raises(post.PostError, match="by either name"):
        post.inner_vector({"v(xcore.xsampler.xsp_g)": wave}, "xsn", "g")
    with pytest.raises(post.PostError, match="by both names"):
        post.inner_vector({"v(xcore.xsampler.xsp.g)": wave, "v(xcore.xsampler.xsp_g)": wave},
                          "xsp", "g")
