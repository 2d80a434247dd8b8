# ------------------------------------------------------------------------------
# test_power.py  power arithmetic, known answers
# ------------------------------------------------------------------------------
import pytest

import codecheck
import power
from vcd_cases import case_codes, write_vcd


def test_known_power():
    vdda, vref, total = power.power_uw(-10e-6, 1.2, -4e-6, 1.0)
    assert vdda == pytest.approx(12.0)
    assert vref == pytest.approx(4.0)
    assert total == pytest.approx(16.0)


def test_sign_follows_source_convention():
    _, _, total = power.power_uw(10e-6, 1.2, 0.0, 1.0)
    assert total == pytest.approx(-12.0)


def test_unequal_supplies_both_orders():
    first = power.power_uw(-1e-6, 1.2, -5e-6, 1.0)
    second = power.power_uw(-5e-6, 1.2, -1e-6, 1.0)
    assert first[0] == pytest.approx(1.2) and first[1] == pytest.approx(5.0)
    assert second[0] == pytest.approx(6.0) and second[1] == pytest.approx(1.0)


def test_read_and_print(tmp_path, capsys):
    write_vcd(tmp_path / "codes.vcd", case_codes("codes_three.txt"))
    (tmp_path / "power.txt").write_text("6.25e-07 1.625e-06 -1.0e-05 1.199 -4.0e-06 0.9999\n")
    assert power.main(["--frames", "2", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "total_uw = 15.990" in out


def test_garbled_file_fails(tmp_path):
    (tmp_path / "power.txt").write_text("6.25e-07 1.625e-06 -1.0e-05 oops -4.0e-06 0.9999\n")
    with pytest.raises(codecheck.CheckError, match="garbled"):
        power.read_averages(tmp_path / "power.txt")


def test_short_file_fails(tmp_path):
    (tmp_path / "power.txt").write_text("6.25e-07 1.625e-06\n")
    with pytest.raises(codecheck.CheckError, match="expected 6"):
        power.read_averages(tmp_path / "power.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(codecheck.CheckError, match="no such file"):
        power.read_averages(tmp_path / "power.txt")


def test_wrong_code_count_fails(tmp_path):
    write_vcd(tmp_path / "codes.vcd", case_codes("codes_three.txt"))
    (tmp_path / "power.txt").write_text("6.25e-07 1.625e-06 -1.0e-05 1.2 -4.0e-06 1.0\n")
    assert power.main(["--frames", "8", "--folder", str(tmp_path)]) == 1
