# ------------------------------------------------------------------------------
# test_model_bench.py  sar_core model around sar_logic, known answers
# ------------------------------------------------------------------------------
import math
import pathlib
import subprocess

import pytest

import codecheck
import modelcheck

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
VERILATOR = ROOT / "build" / "model" / "sar_model_bench"
ICARUS = ROOT / "build" / "model" / "sar_model_bench.vvp"
LSB = codecheck.LSB_V


@pytest.fixture(scope="module", autouse=True)
def built():
    result = subprocess.run(["make", "-s", "-f", "mk/model.mk", "model", "model-icarus"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def read_params(path):
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("#")[0].strip()
        if line:
            name, value = (field.strip() for field in line.split("="))
            values[name] = float(value)
    return values


def write_params(path, values):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return path


def run(folder, *arguments, params=IDEAL, simulator="verilator"):
    codes = folder / "codes.txt"
    command = [str(VERILATOR)] if simulator == "verilator" else ["vvp", "-n", str(ICARUS)]
    command += [f"+codes={codes}", *arguments]
    if params is not None:
        command.append(f"+params={params}")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=300)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "codes = " not in output:
        return None, output
    return modelcheck.read_code_list(codes), output


def levels(count, span):
    return [-span + 2.0 * span * step / (count - 1) for step in range(count)]


# The held difference is formed as the bench and model form it, so that an
# input on a code edge rounds alike.
def held(vin):
    return (0.5 + vin / 2.0) - (0.5 - vin / 2.0)


def ideal_code(vin):
    return min(1023, max(0, math.ceil(held(vin) / LSB) + 511))


# The model equations with the switching sequence of the logic, summed in the
# order of the model.
def reference_code(vin, values):
    moved_p, moved_n = set(), set()
    code = 0
    leak = 0.0
    for step in range(10):
        vtop = values["gain"] * held(vin) + values["offset_v"] + 0.0 + leak
        for group in range(10):
            if group in moved_p:
                vtop = vtop + values[f"weight_p{group}"]
            if group in moved_n:
                vtop = vtop + values[f"weight_n{group}"]
        decision = vtop > values["cmp_offset_v"]
        leak = leak + values["droop_per_cycle"] * vtop
        code = (code << 1) | decision
        higher, lower = (moved_p, moved_n) if decision else (moved_n, moved_p)
        if step == 0:
            higher.add(9)
            lower.add(8)
        elif step == 1:
            lower.add(7)
        elif step == 2:
            higher.add(6)
        elif step < 9:
            lower.add(8 - step)
    return code


# ------------------------------------------------------------------------------
# ideal parameters
# ------------------------------------------------------------------------------
def test_ideal_levels(tmp_path):
    codes, output = run(tmp_path, "+stimulus=levels", "+frames=16", "+noise=0")
    assert codes == modelcheck.read_code_list(CASES / "model_levels_ideal.txt"), output
    assert codes == [ideal_code(vin) for vin in levels(16, 0.99)]


def test_ideal_ramp_gives_ideal_codes(tmp_path):
    codes, output = run(tmp_path, "+stimulus=ramp", "+frames=3001", "+span=1.02", "+noise=0")
    assert codes is not None, output
    assert codes == [ideal_code(vin) for vin in levels(3001, 1.02)]
    assert codes[0] == 0 and codes[-1] == 1023


def test_ideal_sine_near_nyquist(tmp_path):
    codes, output = run(tmp_path, "+stimulus=sine", "+frames=4096", "+cycles=2047",
                        "+dbfs=-0.5", "+noise=0")
    assert codes is not None, output
    figures = codecheck.check_sine(codes, 2047, -0.5)
    assert 61.0 < figures["sndr_db"] < 62.0
    assert figures["amplitude_dbfs"] == pytest.approx(-0.5, abs=0.05)


def test_lp_mode_gives_the_same_codes(tmp_path):
    fast, _ = run(tmp_path, "+stimulus=levels", "+frames=16", "+lp=0")
    slow, output = run(tmp_path, "+stimulus=levels", "+frames=16", "+lp=1")
    assert slow == fast, output


# ------------------------------------------------------------------------------
# parameters against the equations
# ------------------------------------------------------------------------------
IDEAL_VALUES = read_params(IDEAL)

CHANGES = {
    "gain":        {"gain": 0.9},
    "offset":      {"offset_v": 3.3 * LSB},
    "cmp_offset":  {"cmp_offset_v": -5.0e-3},
    "droop":       {"droop_per_cycle": -3.0e-3},
    "weights":     {"weight_p9": -0.2506, "weight_n8": -0.2491, "weight_p6": -0.1262,
                    "weight_n3": -0.0161, "weight_p0": 0.0024},
    "slow_latch":  {"cmp_delay_ns": 12.0},
}


@pytest.mark.parametrize("name", sorted(CHANGES))
def test_codes_follow_the_equations(tmp_path, name):
    values = dict(IDEAL_VALUES, **CHANGES[name])
    params = write_params(tmp_path / "model.params", values)
    codes, output = run(tmp_path, "+stimulus=ramp", "+frames=801", "+span=1.05", "+noise=0",
                        params=params)
    assert codes is not None, output
    assert codes == [reference_code(vin, values) for vin in levels(801, 1.05)]


@pytest.mark.parametrize("name, value, shift", [("offset_v", 3.0, 3), ("offset_v", -2.0, -2),
                                                ("cmp_offset_v", 3.0, -3)])
def test_offsets_move_codes_by_their_sign(tmp_path, name, value, shift):
    params = write_params(tmp_path / "model.params", dict(IDEAL_VALUES, **{name: value * LSB}))
    codes, output = run(tmp_path, "+stimulus=levels", "+frames=16", "+span=0.6", params=params)
    assert codes == [ideal_code(vin) + shift for vin in levels(16, 0.6)], output


def test_half_gain_halves_the_distance_from_mid_scale(tmp_path):
    params = write_params(tmp_path / "model.params", dict(IDEAL_VALUES, gain=0.5))
    codes, output = run(tmp_path, "+stimulus=levels", "+frames=16", "+span=0.99", params=params)
    assert codes == [ideal_code(vin / 2.0) for vin in levels(16, 0.99)], output


def test_latch_past_the_falling_edge_loses_decisions(tmp_path):
    params = write_params(tmp_path / "model.params", dict(IDEAL_VALUES, cmp_delay_ns=20.0))
    codes, output = run(tmp_path, "+stimulus=levels", "+frames=16", params=params)
    assert codes is not None, output
    assert codes != [ideal_code(vin) for vin in levels(16, 0.99)]


# ------------------------------------------------------------------------------
# noise
# ------------------------------------------------------------------------------
NOISY = dict(IDEAL_VALUES, cmp_noise_v=0.45e-3, ktc_v=65e-6)


def test_noise_is_seeded_and_can_be_switched_off(tmp_path):
    params = write_params(tmp_path / "model.params", NOISY)
    arguments = ["+stimulus=sine", "+frames=256", "+cycles=127"]
    first, output = run(tmp_path, *arguments, "+seed=3", params=params)
    again, _ = run(tmp_path, *arguments, "+seed=3", params=params)
    other, _ = run(tmp_path, *arguments, "+seed=4", params=params)
    quiet, _ = run(tmp_path, *arguments, "+seed=3", "+noise=0", params=params)
    ideal, _ = run(tmp_path, *arguments, "+noise=0")
    assert first is not None, output
    assert first == again
    assert first != other
    assert first != quiet
    assert quiet == ideal


def test_noise_spreads_a_level_by_its_rms(tmp_path):
    # 0.5 LSB of comparator noise on a level at a code edge splits the codes
    # about evenly between the two codes
    values = dict(IDEAL_VALUES, cmp_noise_v=0.5 * LSB)
    params = write_params(tmp_path / "model.params", values)
    codes, output = run(tmp_path, "+stimulus=ramp", "+frames=2000", "+span=0.0",
                        params=params)
    assert codes is not None, output
    share = codes.count(512) / len(codes)
    assert set(codes) <= {510, 511, 512, 513}
    assert 0.4 < share < 0.6


def test_icarus_draws_the_same_noise(tmp_path):
    params = write_params(tmp_path / "model.params", NOISY)
    arguments = ["+stimulus=sine", "+frames=128", "+cycles=63", "+seed=11"]
    verilator, output = run(tmp_path, *arguments, params=params)
    icarus, output_icarus = run(tmp_path, *arguments, params=params, simulator="icarus")
    assert verilator is not None and icarus is not None, output + output_icarus
    assert verilator == icarus


# ------------------------------------------------------------------------------
# broken inputs
# ------------------------------------------------------------------------------
def test_missing_params_argument_fails(tmp_path):
    codes, output = run(tmp_path, "+stimulus=levels", "+frames=16", params=None)
    assert codes is None and "+params" in output


def test_missing_params_file_fails(tmp_path):
    codes, _ = run(tmp_path, "+stimulus=levels", "+frames=16", params=tmp_path / "absent")
    assert codes is None


BROKEN = {
    "unknown":   "gain_error = 0.1\n",
    "no_equals": "gain 1.0\n",
    "suffix":    "offset_v = 1.2m\n",
    "two":       "offset_v = 1.0 2.0\n",
    "text":      "this line is no parameter\n",
    "empty":     "ktc_v =\n",
}


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_garbled_params_fail(tmp_path, name):
    text = IDEAL.read_text() + BROKEN[name]
    (tmp_path / "model.params").write_text(text)
    codes, output = run(tmp_path, "+stimulus=levels", "+frames=16",
                        params=tmp_path / "model.params")
    assert codes is None, output
    assert "model.params" in output


def test_missing_or_repeated_name_fails(tmp_path):
    lines = IDEAL.read_text().splitlines(keepends=True)
    (tmp_path / "missing.params").write_text(
        "".join(line for line in lines if not line.startswith("weight_n4")))
    (tmp_path / "twice.params").write_text("".join(lines) + "weight_n4 = -0.03125\n")
    for name in ("missing.params", "twice.params"):
        codes, output = run(tmp_path, "+stimulus=levels", "+frames=16", params=tmp_path / name)
        assert codes is None and "weight_n4" in output


def test_comments_and_exponents_are_read(tmp_path):
    text = IDEAL.read_text().replace("offset_v        = 0.0", "offset_v = 3.90625E-3  # 2 LSB")
    (tmp_path / "model.params").write_text("# leading comment\n\n" + text)
    codes, output = run(tmp_path, "+stimulus=levels", "+frames=16", "+span=0.6",
                        params=tmp_path / "model.params")
    assert codes == [ideal_code(vin) + 2 for vin in levels(16, 0.6)], output


@pytest.mark.parametrize("arguments", [["+stimulus=square"],
                                       ["+stimulus=levels", "+frames=15"],
                                       ["+stimulus=sine", "+frames=4096", "+cycles=2048"],
                                       ["+stimulus=sine", "+frames=64", "+cycles=40"],
                                       ["+stimulus=ramp", "+frames=1O0"],
                                       ["+stimulus=ramp", "+span=0.5V"],
                                       ["+stimulus=ramp", "+noise=2"]])
def test_bad_run_settings_fail(tmp_path, arguments):
    codes, output = run(tmp_path, *arguments)
    assert codes is None, output
