# ------------------------------------------------------------------------------
# test_blockruns.py  block-run readings, known answers
# ------------------------------------------------------------------------------
import math
import pathlib

import pytest

import blockruns

CASES = pathlib.Path(__file__).resolve().parent / "cases"
TT_LOG = (CASES / "block_runs_tt.log").read_text()


def ac_log(shares, capacitance=3.3e-12):
    """AC lines of an array whose plates move the top plates by `shares`."""
    lines = []
    for side, sign in (("p", 1.0), ("n", -1.0)):
        for group in blockruns.GROUPS:
            share = shares.get(f"{side}{group}", 0.0)
            lines.append(f"ac b{side}{group} = 1000 -2 {sign * share * 1000} {sign * share * -2}")
        lines.append(f"ac b{side}g = 500 0 {sign * shares.get(side + 'g', 0.0) * 500} 0")
    imaginary = -1.0 / (2 * math.pi * blockruns.AC_HZ * capacitance)
    lines.append(f"ac topp = 0.01 {imaginary} 0.01 {imaginary}")
    lines.append(f"ac topn = 0.01 {imaginary} -0.01 {-imaginary}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# AC solve
# ------------------------------------------------------------------------------
def test_ac_weights_take_the_tracking_state_sign():
    text = ac_log({"p9": 0.25, "n9": 0.25, "p6": 0.125, "p8": 0.24, "pg": 0.01, "p0": 1 / 512})
    weights, capacitance, _ = blockruns.ac_parameters(text, 1.0, 27.0)
    assert weights["weight_p9"] == pytest.approx(-0.25)      # MA leaves VREF
    assert weights["weight_n9"] == pytest.approx(0.25)
    assert weights["weight_p6"] == pytest.approx(-0.125)     # C7 leaves VREF
    assert weights["weight_p8"] == pytest.approx(0.25)       # MB with the gain units
    assert weights["weight_p0"] == pytest.approx(1 / 512)
    assert capacitance["topp"] == pytest.approx(3.3e-12)


def test_ac_weights_scale_with_vref():
    text = ac_log({"p7": 0.25})
    weights, _, _ = blockruns.ac_parameters(text, 0.5, 27.0)
    assert weights["weight_p7"] == pytest.approx(0.125)


def test_ktc_of_two_plates_at_temperature():
    _, _, ktc = blockruns.ac_parameters(ac_log({}, capacitance=3.3e-12), 1.0, 85.0)
    expected = math.sqrt(2 * 1.380649e-23 * 358.15 / 3.3e-12)
    assert ktc == pytest.approx(expected)
    assert ktc == pytest.approx(54.7e-6, rel=0.01)


def test_ac_from_the_tt_run():
    weights, capacitance, ktc = blockruns.ac_parameters(TT_LOG, 1.0, 27.0)
    assert weights["weight_p9"] == pytest.approx(-0.24646, abs=2e-5)
    assert weights["weight_n0"] == pytest.approx(-0.001971, abs=2e-6)
    assert capacitance["topn"] == pytest.approx(3.284e-12, rel=1e-3)
    assert ktc == pytest.approx(50.2e-6, rel=0.01)


def test_missing_ac_line_fails():
    text = "\n".join(line for line in ac_log({}).splitlines() if not line.startswith("ac bp3"))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.ac_parameters(text, 1.0, 27.0)


def test_garbled_ac_line_fails():
    text = ac_log({}).replace("ac bp3 = 1000 -2", "ac bp3 = 1000 nan?")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.ac_parameters(text, 1.0, 27.0)


# ------------------------------------------------------------------------------
# transient readings
# ------------------------------------------------------------------------------
def test_step_weights_average_both_edges():
    lines = [f"step {step} = 0.001 0.001 0.001" for step in range(20)]
    lines[0] = "step 0 = 0.000 -0.250 0.002"        # P MA: droop of 2 mV across
    lines[3] = "step 3 = 0.010 -0.240 0.010"        # N MB
    weights = blockruns.step_weights("\n".join(lines))
    assert weights["weight_p9"] == pytest.approx(-0.251)
    assert weights["weight_n8"] == pytest.approx(-0.25)
    assert weights["weight_n9"] == pytest.approx(0.0)


def test_step_weights_of_the_tt_run():
    weights = blockruns.step_weights(TT_LOG)
    assert weights["weight_p9"] == pytest.approx(-0.246465, abs=2e-6)
    assert weights["weight_n7"] == pytest.approx(-0.246479, abs=2e-6)
    assert weights["weight_p0"] == pytest.approx(0.001971, abs=2e-6)


def test_a_missing_step_fails():
    text = "\n".join(line for line in TT_LOG.splitlines() if not line.startswith("step 7 "))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.step_weights(text)


def ramp(offset, count=24, start=-0.004, pitch=0.00033):
    return "\n".join(
        f"ramp {k} = {start + (k - 1) * pitch} {1.2 if start + (k - 1) * pitch > offset else 0.0}"
        for k in range(1, count + 1))


@pytest.mark.parametrize("offset", [-0.0021, 0.0, 0.0015])
def test_comparator_offset_within_half_a_ramp_step(offset):
    assert blockruns.comparator_offset(ramp(offset), 24) == pytest.approx(offset, abs=0.00017)


def test_comparator_offset_of_the_tt_run():
    assert blockruns.comparator_offset(TT_LOG, 24) == pytest.approx(0.000158, abs=1e-6)


def test_ramp_that_never_flips_fails():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.comparator_offset(ramp(0.01), 24)


def test_ramp_with_decisions_out_of_order_fails():
    text = ramp(0.0).replace("ramp 3 = -0.00334 0.0", "ramp 3 = -0.00334 1.2")
    assert "ramp 3 = -0.00334 1.2" in text
    with pytest.raises(blockruns.BlockRunError):
        blockruns.comparator_offset(text, 24)


def test_sampling_gain_offset_and_droop():
    text = ("held plus = 0.9010 0.9001 1e-9\n"
            "held minus = -0.8990 -0.8981 1e-9\n"
            "held zero = 0.001 0.001 1e-9\n")
    held = blockruns.sampling(text, 0.9)
    assert held["gain"] == pytest.approx(1.0)
    assert held["offset_v"] == pytest.approx(0.001)
    assert held["droop_per_cycle"] == pytest.approx(-1e-4)


def test_sampling_with_swapped_inputs_fails():
    text = ("held plus = -0.8876 -0.8875 1e-9\n"
            "held minus = 0.8876 0.8875 1e-9\n"
            "held zero = 0 0 1e-9\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.sampling(text, 0.9)


def test_sampling_of_the_tt_run():
    held = blockruns.sampling(TT_LOG, 0.9)
    assert held["gain"] == pytest.approx(0.98620, abs=1e-5)
    assert held["release_ns"] == pytest.approx(0.97, abs=0.01)


def test_a_line_printed_twice_fails():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.sampling(TT_LOG + "held plus = 0.9 0.9 1e-9\n", 0.9)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def test_flatten_inlines_includes_and_overrides(tmp_path, monkeypatch):
    monkeypatch.setattr(blockruns, "ROOT", tmp_path)
    (tmp_path / "inner.inc").write_text("R1 a 0 $ROOT\n")
    (tmp_path / "deck.sp").write_text("title\n.param transient = 1\n.include inner.inc\n.end\n")
    text = blockruns.flatten("deck.sp", {"transient": 0})
    assert text.splitlines() == ["title", ".param transient = 0", f"R1 a 0 {tmp_path}", ".end"]


def test_flatten_of_a_missing_include_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blockruns, "ROOT", tmp_path)
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.inc\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.flatten("deck.sp")


def test_wrap_needs_the_signoff_files(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.wrap("bench/block_runs.spice")
