# ------------------------------------------------------------------------------
# test_codecheck.py  FFT and code check, known answers
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

import codecheck
from vcd_cases import case_codes, write_vcd


def tone(amplitude, count=64, cycles=31, harmonic=0.0, order=3):
    k = np.arange(count)
    phase = 2 * np.pi * cycles * k / count + 0.3
    return 512 + amplitude * np.sin(phase) + harmonic * np.sin(order * phase)


def quantized(samples):
    return [int(min(1023, max(0, math.floor(x)))) for x in samples]


# sine
def test_known_tone_amplitude_and_sndr():
    amplitude = 512 * 10 ** (-0.5 / 20)
    figures = codecheck.check_sine(tone(amplitude, harmonic=amplitude / 100), 31, -0.5)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["amplitude_dbfs"] == pytest.approx(-0.5, abs=0.01)


def test_half_amplitude_reads_six_db_down():
    figures = codecheck.sine_figures(tone(256.0, harmonic=2.56), 31)
    assert figures["amplitude_dbfs"] == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(codecheck.CheckError):
        codecheck.check_sine(tone(256.0), 31, -0.5)


def test_quantized_sine_passes_near_ideal_sndr():
    codes = quantized(tone(512 * 10 ** (-0.5 / 20)))
    figures = codecheck.check_sine(codes, 31, -0.5)
    assert 58.0 < figures["sndr_db"] < 66.0


def test_two_swapped_bits_fail():
    codes = quantized(tone(512 * 10 ** (-0.5 / 20)))
    swapped = []
    for code in codes:
        high, next_bit = (code >> 9) & 1, (code >> 8) & 1
        swapped.append((code & ~0x300) | (next_bit << 9) | (high << 8))
    with pytest.raises(codecheck.CheckError):
        codecheck.check_sine(swapped, 31, -0.5)


def test_wrong_bin_fails():
    with pytest.raises(codecheck.CheckError):
        codecheck.check_sine(quantized(tone(483.0, cycles=29)), 31, -0.5)


def test_incoherent_record_refused():
    with pytest.raises(codecheck.CheckError):
        codecheck.sine_figures(tone(400.0), 32)


# levels and offset
def test_best_fit_inl_known_bow():
    inputs = np.linspace(-0.99, 0.99, 16)
    line = 512 + inputs / codecheck.LSB_V
    bow = np.zeros(16)
    bow[5] = 3.0
    inl = codecheck.best_fit_inl(inputs, line + bow)
    assert 2.5 < inl < 3.0


def test_best_fit_inl_picks_the_worst_in_both_orders():
    inputs = np.linspace(-0.99, 0.99, 16)
    line = 512 + inputs / codecheck.LSB_V
    first = np.zeros(16)
    first[4], first[11] = 1.0, -2.5
    second = np.zeros(16)
    second[4], second[11] = -2.5, 1.0
    assert codecheck.best_fit_inl(inputs, line + first) > 2.0
    assert codecheck.best_fit_inl(inputs, line + second) > 2.0


def test_best_fit_inl_ignores_gain_and_offset():
    inputs = np.linspace(-0.99, 0.99, 16)
    codes = 500 + 0.97 * inputs / codecheck.LSB_V
    assert codecheck.best_fit_inl(inputs, codes) == pytest.approx(0.0, abs=1e-9)


def test_best_fit_inl_falling_codes_fail():
    inputs = np.linspace(-0.99, 0.99, 16)
    with pytest.raises(codecheck.CheckError):
        codecheck.best_fit_inl(inputs, 512 - inputs / codecheck.LSB_V)


def test_level_inputs_span():
    levels = codecheck.level_inputs(16, 0.99)
    assert levels[0] == pytest.approx(-0.99) and levels[-1] == pytest.approx(0.99)
    assert len(levels) == 16


def test_offset_sign_and_size():
    assert codecheck.offset_mv(517) == pytest.approx(5.5 * 1.953125, abs=1e-6)
    assert codecheck.offset_mv(506) == pytest.approx(-5.5 * 1.953125, abs=1e-6)


# code streams
def test_vcd_codes_read(tmp_path):
    vcd = write_vcd(tmp_path / "codes.vcd", case_codes("codes_three.txt"))
    assert codecheck.read_codes(vcd, expected=2) == [1023, 0]


def test_vcd_truncated_fails(tmp_path):
    vcd = write_vcd(tmp_path / "codes.vcd", case_codes("codes_truncated.txt"))
    with pytest.raises(codecheck.CheckError, match="codes, expected"):
        codecheck.read_codes(vcd, expected=2)


def test_vcd_cut_mid_file_fails(tmp_path):
    vcd = write_vcd(tmp_path / "codes.vcd", case_codes("codes_three.txt"))
    text = vcd.read_text()
    vcd.write_text(text[: len(text) // 2])
    with pytest.raises(codecheck.CheckError):
        codecheck.read_codes(vcd, expected=2)


def test_vcd_garbled_fails(tmp_path):
    vcd = write_vcd(tmp_path / "codes.vcd", case_codes("codes_three.txt"), garble=True)
    with pytest.raises(codecheck.CheckError, match="garbled"):
        codecheck.read_codes(vcd, expected=2)


def test_vcd_missing_fails(tmp_path):
    with pytest.raises(codecheck.CheckError, match="no such file"):
        codecheck.read_codes(tmp_path / "none.vcd", expected=2)


def test_vcd_unknown_bit_fails(tmp_path):
    vcd = write_vcd(tmp_path / "codes.vcd", case_codes("codes_three.txt"), unknown=True)
    with pytest.raises(codecheck.CheckError, match="unknown DOUT"):
        codecheck.read_codes(vcd, expected=2)


def test_command_line_fails_on_short_stream(tmp_path, capsys):
    vcd = write_vcd(tmp_path / "codes.vcd", case_codes("codes_truncated.txt"))
    status = codecheck.main(["sine", "--vcd", str(vcd), "--frames", "2"])
    assert status == 1
    assert "expected 2" in capsys.readouterr().err
