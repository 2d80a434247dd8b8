# ------------------------------------------------------------------------------
# test_logic.py  SAR logic builds, benches and the d_cosim check deck
# ------------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic" / "sar_logic_tb.sv"
DECK = ROOT / "bench" / "cosim_check.spice"

# expected figure of every planted bug
MUTANTS = {
    "logic_c7_side":          "failures",
    "logic_decision_edge":    "failures",
    "logic_dvalid_on_change": "failures",
    "logic_group_shift":      "failures",
    "logic_lp_one_flop":      "failures",
    "logic_model_c7_sign":    "failures",
    "logic_reference_c7":     "failures",
    "logic_short_track":      "failures",
    "logic_stuck_reset":      "failures",
    "logic_unreset_moves":    "unknown_outputs",
}


def make(*arguments):
    command = ["make", "-s", "-f", "mk/logic.mk", *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def figure(text, name):
    found = re.findall(rf"^{name} = (-?\d+)$", text, re.M)
    return int(found[-1]) if found else None


def closing(text):
    found = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.M)
    return tuple(int(value) for value in found[-1]) if found else None


def copy_sources(folder):
    (folder / "rtl").mkdir()
    (folder / "tests" / "logic").mkdir(parents=True)
    shutil.copy(RTL / "sar_logic.sv", folder / "rtl")
    shutil.copy(RTL / "sar_cosim.sv", folder / "rtl")
    shutil.copy(RTL / "sar_core_model.sv", folder / "rtl")
    shutil.copy(BENCH, folder / "tests" / "logic")


def run_deck(folder, library):
    text = DECK.read_text().replace("$ROOT/build/rtl/sar_cosim.so", str(library))
    title, body = text.split("\n", 1)
    (folder / "check.cir").write_text(f"{title}\n.param vdd = 1.2\n{body}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder,
                            capture_output=True, text=True)
    return result.stdout + result.stderr


def build_cosim(folder):
    return make(f"LOGIC_RTL={folder / 'rtl' / 'sar_logic.sv'}",
                f"LOGIC_COSIM={folder / 'rtl' / 'sar_cosim.sv'}",
                f"LOGIC_BUILD={folder / 'build'}", "cosim")


# ------------------------------------------------------------------------------
# design as it stands
# ------------------------------------------------------------------------------
def test_logic_test_passes():
    result = make("logic-test")
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert figure(output, "failures") == 0
    assert figure(output, "unknown_outputs") == 0
    assert figure(output, "codes_checked") == 304
    passed, failed = closing(output)
    assert passed > 60000 and failed == 0


def test_icarus_agrees_with_verilator(tmp_path):
    verilator = make("logic-bench")
    icarus = make("LOGIC_SIM=icarus", f"LOGIC_BUILD={tmp_path}", "logic-bench")
    assert verilator.returncode == 0 and icarus.returncode == 0
    assert closing(icarus.stdout) == closing(verilator.stdout)


def test_cosim_deck_reads_fixed_pattern(tmp_path):
    assert make("cosim").returncode == 0
    output = run_deck(tmp_path, ROOT / "build" / "rtl" / "sar_cosim.so")
    codes = re.findall(r"^code\s+=\s+(\S+)", output, re.M)
    assert [float(code) for code in codes] == [768.0] * 4
    assert figure(output, "cclk_pulses") == 40
    assert figure(output, "cosim_errors") == 0


# ------------------------------------------------------------------------------
# planted bugs and broken inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_planted_bug_is_caught(tmp_path, name):
    copy_sources(tmp_path)
    with open(CASES / f"{name}.patch") as patch:
        applied = subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    target = "logic-reset" if MUTANTS[name] == "unknown_outputs" else "logic-bench"
    result = make("LOGIC_SIM=icarus", f"LOGIC_RTL={tmp_path / 'rtl' / 'sar_logic.sv'}",
                  f"LOGIC_MODEL={tmp_path / 'rtl' / 'sar_core_model.sv'}",
                  f"LOGIC_BENCH={tmp_path / 'tests' / 'logic' / 'sar_logic_tb.sv'}",
                  f"LOGIC_BUILD={tmp_path / 'build'}", target)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, MUTANTS[name]) > 0


def test_reset_test_fails_when_reset_never_ends(tmp_path):
    copy_sources(tmp_path)
    with open(CASES / "logic_stuck_reset.patch") as patch:
        subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path)], stdin=patch, check=True)
    result = make(f"LOGIC_RTL={tmp_path / 'rtl' / 'sar_logic.sv'}",
                  f"LOGIC_BUILD={tmp_path / 'build'}", "logic-reset")
    assert result.returncode != 0
    assert figure(result.stdout, "unknown_outputs") is None


def test_missing_rtl_fails(tmp_path):
    result = make("LOGIC_SIM=icarus", f"LOGIC_RTL={tmp_path / 'absent.sv'}",
                  f"LOGIC_BUILD={tmp_path / 'build'}", "logic-bench")
    assert result.returncode != 0
    assert figure(result.stdout, "failures") is None


def test_truncated_rtl_fails(tmp_path):
    text = (RTL / "sar_logic.sv").read_text()
    (tmp_path / "sar_logic.sv").write_text(text[: len(text) // 2])
    result = make("LOGIC_SIM=icarus", f"LOGIC_RTL={tmp_path / 'sar_logic.sv'}",
                  f"LOGIC_BUILD={tmp_path / 'build'}", "logic-bench", "logic-reset")
    assert result.returncode != 0
    assert figure(result.stdout, "failures") is None
    assert figure(result.stdout, "unknown_outputs") is None


def test_cosim_port_guard_rejects_renamed_vector(tmp_path):
    copy_sources(tmp_path)
    wrapper = tmp_path / "rtl" / "sar_cosim.sv"
    wrapper.write_text(wrapper.read_text().replace("code_out", "result_out"))
    result = build_cosim(tmp_path)
    assert result.returncode != 0
    assert "d_cosim ports are" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "sar_cosim.so").exists()


def test_cosim_deck_catches_swapped_drivers(tmp_path):
    copy_sources(tmp_path)
    wrapper = tmp_path / "rtl" / "sar_cosim.sv"
    wrapper.write_text(wrapper.read_text().replace("{smp, cclk, dp, dn}", "{smp, cclk, dn, dp}"))
    assert build_cosim(tmp_path).returncode == 0
    output = run_deck(tmp_path, tmp_path / "build" / "sar_cosim.so")
    assert figure(output, "cosim_errors") > 0


def test_cosim_deck_fails_without_library(tmp_path):
    output = run_deck(tmp_path, tmp_path / "absent.so")
    assert figure(output, "codes") == 0
    assert figure(output, "cosim_errors") > 0
