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
    assert weights["weight_p9"] == pytest.approx(-0.24709, abs=2e-5)
    assert weights["weight_n0"] == pytest.approx(-0.001936, abs=2e-6)
    assert capacitance["topn"] == pytest.approx(3.312e-12, rel=1e-3)
    assert ktc == pytest.approx(50.0e-6, rel=0.01)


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
    assert weights["weight_p9"] == pytest.approx(-0.247096, abs=2e-6)
    assert weights["weight_n7"] == pytest.approx(-0.247106, abs=2e-6)
    assert weights["weight_p0"] == pytest.approx(0.001936, abs=2e-6)


def test_a_missing_step_fails():
    text = "\n".join(line for line in TT_LOG.splitlines() if not line.startswith("step 7 "))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.step_weights(text)


def search(offset, count=12, span=0.032, delays=None):
    """Log lines of a bisection for a comparator whose threshold is `offset`."""
    low, high, trial, held, lines = -span / 2, span / 2, 0.0, False, []
    for evaluation in range(1, count + 1):
        decision = trial > offset
        delay = 0.0
        if decision != held:
            delay = (delays or {}).get(evaluation, 3e-9 + 1e-10 * evaluation)
        lines.append(f"search {evaluation} = {trial} {int(decision)} {delay}")
        held = decision
        low, high = (low, trial) if decision else (trial, high)
        trial = (low + high) / 2
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset", [-0.0091, -0.0021, 0.0, 0.00017, 0.0123])
def test_comparator_offset_within_the_last_step(offset):
    found, _ = blockruns.comparator_search(search(offset), 12)
    assert found == pytest.approx(offset, abs=0.032 / 2 ** 12)


def test_comparator_delay_nearest_the_offset():
    # The threshold lies at 0.1 mV, so evaluation 2 (8 mV) changes the
    # decision far from it and the last change lies nearest.
    text = search(0.0001)
    changes = [line for line in text.splitlines() if not line.endswith(" 0.0")]
    nearest = changes[-1].split()
    _, delay = blockruns.comparator_search(text, 12)
    assert delay == pytest.approx(float(nearest[-1]))
    slow = search(0.0001, delays={2: 9e-9})
    assert blockruns.comparator_search(slow, 12)[1] == pytest.approx(delay)


def test_comparator_search_of_the_tt_run():
    offset, delay = blockruns.comparator_search(TT_LOG, 12)
    assert offset == pytest.approx(-11.73e-6, abs=0.01e-6)
    assert delay == pytest.approx(2.775e-9, abs=1e-12)


def test_search_that_never_crosses_fails():
    with pytest.raises(blockruns.BlockRunError, match="never crossed"):
        blockruns.comparator_search(search(0.02), 12)


def test_search_too_short_fails():
    with pytest.raises(blockruns.BlockRunError, match="wide"):
        blockruns.comparator_search(search(0.0003, count=6), 6)


def test_search_with_decisions_out_of_order_fails():
    text = search(0.0)
    lines = text.splitlines()
    value = lines[2].split()[3]
    lines[2] = f"search 3 = {value} 0 3e-9"
    with pytest.raises(blockruns.BlockRunError, match="decided"):
        blockruns.comparator_search("\n".join(lines), 12)


def test_garbled_search_line_fails():
    text = search(0.0).replace("search 4 =", "search 4 = x")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.comparator_search(text, 12)


def test_sampling_gain_offset_and_droop():
    # 0.4 V held after the first move loses 0.4 mV over ten cycles on each side
    text = ("held plus = 0.9010 0.4010 0.4006 1e-9\n"
            "held minus = -0.8990 -0.3990 -0.3986 1e-9\n"
            "held zero = 0.001 1e-9\n")
    held = blockruns.sampling(text, 0.9)
    assert held["gain"] == pytest.approx(1.0)
    assert held["offset_v"] == pytest.approx(0.001)
    assert held["droop_per_cycle"] == pytest.approx(-1e-4)
    assert held["release_ns"] == pytest.approx(1.0)


def test_droop_of_a_growing_difference_is_positive():
    text = ("held plus = 0.9 0.4 0.4008 1e-9\n"
            "held minus = -0.9 -0.4 -0.4008 1e-9\n"
            "held zero = 0 1e-9\n")
    assert blockruns.sampling(text, 0.9)["droop_per_cycle"] == pytest.approx(2e-4)


def test_sampling_with_swapped_inputs_fails():
    text = ("held plus = -0.8876 -0.39 -0.39 1e-9\n"
            "held minus = 0.8876 0.39 0.39 1e-9\n"
            "held zero = 0 1e-9\n")
    with pytest.raises(blockruns.BlockRunError):
        blockruns.sampling(text, 0.9)


def test_sampling_without_the_first_move_fails():
    text = ("held plus = 0.9 0.0 0.0 1e-9\n"
            "held minus = -0.9 0.0 0.0 1e-9\n"
            "held zero = 0 1e-9\n")
    with pytest.raises(blockruns.BlockRunError, match="first move"):
        blockruns.sampling(text, 0.9)


def test_sampling_of_the_tt_run():
    held = blockruns.sampling(TT_LOG, 0.9)
    assert held["gain"] == pytest.approx(0.98818, abs=1e-5)
    assert held["droop_per_cycle"] == pytest.approx(-4.81e-6, abs=0.01e-6)
    assert held["release_ns"] == pytest.approx(0.97, abs=0.01)


def test_a_line_printed_twice_fails():
    with pytest.raises(blockruns.BlockRunError):
        blockruns.sampling(TT_LOG + "held plus = 0.9 0.4 0.4 1e-9\n", 0.9)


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


# ------------------------------------------------------------------------------
# mismatch draws
# ------------------------------------------------------------------------------
IDEAL_WEIGHTS = {f"weight_{side}{group}": sign * units / 512
                 for side, sign in (("p", 1.0), ("n", -1.0))
                 for group, units in zip(blockruns.GROUPS, (128, 128, 128, 64, 32, 16, 8, 4, 2, 1))}


def test_weight_spread_in_lsb():
    assert blockruns.weight_spread_lsb(dict(IDEAL_WEIGHTS), IDEAL_WEIGHTS) == 0.0
    drawn = dict(IDEAL_WEIGHTS, weight_p9=IDEAL_WEIGHTS["weight_p9"] + 0.5 / 512)
    assert blockruns.weight_spread_lsb(drawn, IDEAL_WEIGHTS) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(0.3, -0.1), (-0.1, 0.3)])
def test_weight_spread_takes_the_largest_in_either_order(first, second):
    drawn = dict(IDEAL_WEIGHTS)
    drawn["weight_n7"] += first / 512
    drawn["weight_p2"] += second / 512
    assert blockruns.weight_spread_lsb(drawn, IDEAL_WEIGHTS) == pytest.approx(0.3)


def test_nominal_header_drops_the_mismatch_sections(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ff_mismatch\n"
                      ".lib /kit/cornerCAP.lib cap_bcs_mismatch\n"
                      ".lib /kit/cornerDIO.lib dio_ff\n"
                      ".option seed=3 reltol=1e-4\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    lines = blockruns.nominal_header(tmp_path).read_text().splitlines()
    assert lines == [".lib /kit/cornerMOSlv.lib mos_ff", ".lib /kit/cornerCAP.lib cap_bcs",
                     ".lib /kit/cornerDIO.lib dio_ff", ".option seed=3 reltol=1e-4"]


def test_nominal_header_needs_the_header(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.nominal_header(tmp_path)
