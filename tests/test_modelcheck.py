# ------------------------------------------------------------------------------
# test_modelcheck.py  model record measurements, known answers
# ------------------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest

import codecheck
import modelcheck

CASES = pathlib.Path(__file__).parent / "cases"
BASE_HITS = 2500


def write_codes(path, codes, newline=True):
    text = "\n".join(str(code) for code in codes)
    path.write_text(text + ("\n" if newline else ""))
    return path


def ramp_record(deviation):
    """Codes of a ramp whose inner codes get BASE_HITS times (1 + deviation)."""
    hits = np.full(codecheck.CODES, BASE_HITS)
    hits[0] = hits[-1] = 40
    for code, share in deviation.items():
        hits[code] = round(BASE_HITS * (1.0 + share))
    return np.repeat(np.arange(codecheck.CODES), hits)


def quantized_sine(count, cycles, dbfs, scale=1.0):
    amplitude = 512 * 10 ** (dbfs / 20) * scale
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.1
    return [min(1023, max(0, math.floor(512 + amplitude * math.sin(x)))) for x in phase]


# ------------------------------------------------------------------------------
# code records
# ------------------------------------------------------------------------------
def test_code_list_reads_in_order():
    codes = modelcheck.read_code_list(CASES / "model_levels_ideal.txt", 16)
    assert codes[:3] == [5, 72, 140] and codes[-1] == 1018


@pytest.mark.parametrize("name", ["model_codes_garbled.txt", "model_codes_cut.txt",
                                  "model_codes_range.txt", "absent.txt"])
def test_bad_code_list_fails(name):
    with pytest.raises(codecheck.CheckError):
        modelcheck.read_code_list(CASES / name)


def test_short_code_list_fails():
    with pytest.raises(codecheck.CheckError):
        modelcheck.read_code_list(CASES / "model_levels_ideal.txt", 17)


def test_empty_code_list_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(codecheck.CheckError):
        modelcheck.read_code_list(tmp_path / "empty.txt")


# ------------------------------------------------------------------------------
# code density
# ------------------------------------------------------------------------------
def test_density_known_dnl_pattern():
    dnl, inl = modelcheck.density(ramp_record({256: 0.5, 767: -0.5}))
    assert dnl[256 - 1] == pytest.approx(0.5, abs=1e-9)
    assert dnl[767 - 1] == pytest.approx(-0.5, abs=1e-9)
    assert np.max(np.abs(np.delete(dnl, [255, 766]))) < 1e-9
    # +0.5 LSB over the 511 edges from 256|257 to 766|767, level with the
    # ends, so the fitted line is flat at 0.5 * 511 / 1023
    assert np.max(np.abs(inl)) == pytest.approx(0.5 - 0.5 * 511 / 1023, abs=1e-6)


@pytest.mark.parametrize("deviation", [{200: 0.6, 800: -0.3, 801: -0.3},
                                       {200: 0.3, 201: 0.3, 800: -0.6}])
def test_density_worst_dnl_in_both_orders(deviation):
    dnl, _ = modelcheck.density(ramp_record(deviation))
    assert np.max(np.abs(dnl)) == pytest.approx(0.6, abs=1e-9)


def test_density_inl_bow_against_its_fitted_line():
    # DNL falling evenly across the codes bows the edges into a parabola of
    # height h between level ends. Its least-squares line sits at 2h/3, so
    # the worst distance is 2h/3 at the ends, where end points would give h.
    slope = {code: 0.01 * (1.0 - 2.0 * (code - 1) / 1021) for code in range(1, 1023)}
    dnl, inl = modelcheck.density(ramp_record(slope))
    height = np.max(np.cumsum(dnl))
    assert 2.4 < height < 2.7
    assert np.max(np.abs(inl)) == pytest.approx(2.0 / 3.0 * height, rel=0.01)
    assert abs(inl[0]) == pytest.approx(np.max(np.abs(inl)), rel=0.01)


def test_density_short_record_fails():
    record = ramp_record({})
    with pytest.raises(codecheck.CheckError, match="on average"):
        modelcheck.density(record, min_hits=BASE_HITS + 1)
    modelcheck.density(record, min_hits=BASE_HITS)


def test_density_narrow_code_is_dnl_not_a_failure():
    dnl, _ = modelcheck.density(ramp_record({500: -0.7}))
    assert dnl[500 - 1] == pytest.approx(-0.7, abs=2e-3)


def test_density_ramp_inside_full_scale_fails():
    record = ramp_record({})
    with pytest.raises(codecheck.CheckError):
        modelcheck.density(record[record > 0])
    with pytest.raises(codecheck.CheckError):
        modelcheck.density(record[record < 1023])


def test_density_command(tmp_path, capsys):
    path = write_codes(tmp_path / "ramp.txt", ramp_record({256: 0.5, 767: -0.5}))
    assert modelcheck.main(["density", str(path)]) == 0
    output = capsys.readouterr().out
    assert "dnl_lsb = 0.5000" in output
    assert "inl_lsb = 0.2502" in output


def test_density_command_fails_on_cut_record(tmp_path):
    path = write_codes(tmp_path / "ramp.txt", ramp_record({}), newline=False)
    assert modelcheck.main(["density", str(path)]) == 1


# ------------------------------------------------------------------------------
# sine
# ------------------------------------------------------------------------------
def test_sine_command_known_sndr(tmp_path, capsys):
    path = write_codes(tmp_path / "sine.txt", quantized_sine(4096, 2047, -0.5))
    assert modelcheck.main(["sine", str(path), "--cycles", "2047", "--frames", "4096"]) == 0
    output = capsys.readouterr().out
    sndr = float(output.split("sndr_db = ")[1].split()[0])
    assert 61.0 < sndr < 62.0
    assert "amplitude_dbfs = -0.50" in output


def test_sine_command_catches_half_amplitude(tmp_path):
    path = write_codes(tmp_path / "sine.txt", quantized_sine(4096, 2047, -0.5, scale=0.5))
    assert modelcheck.main(["sine", str(path), "--cycles", "2047"]) == 1


def test_sine_command_catches_swapped_bits(tmp_path):
    swapped = []
    for code in quantized_sine(4096, 2047, -0.5):
        high, next_bit = (code >> 9) & 1, (code >> 8) & 1
        swapped.append((code & ~0x300) | (next_bit << 9) | (high << 8))
    path = write_codes(tmp_path / "sine.txt", swapped)
    assert modelcheck.main(["sine", str(path), "--cycles", "2047"]) == 1


def test_sine_command_fails_on_missing_file(tmp_path):
    assert modelcheck.main(["sine", str(tmp_path / "absent.txt"), "--cycles", "2047"]) == 1


# ------------------------------------------------------------------------------
# agreement
# ------------------------------------------------------------------------------
def test_agreement_known_worst_in_both_orders(capsys):
    ideal = str(CASES / "model_levels_ideal.txt")
    off = str(CASES / "model_levels_off.txt")
    assert modelcheck.main(["agree", off, ideal, "--frames", "16"]) == 0
    assert modelcheck.main(["agree", ideal, off]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["model_error_lsb = 2"] * 2
    codes = modelcheck.read_code_list(ideal)
    assert modelcheck.worst_difference(codes, [code + 3 for code in codes]) == 3
    assert modelcheck.worst_difference([code + 3 for code in codes], codes) == 3


def test_agreement_equal_records_read_zero():
    codes = modelcheck.read_code_list(CASES / "model_levels_ideal.txt")
    assert modelcheck.worst_difference(codes, list(codes)) == 0


@pytest.mark.parametrize("reference", ["model_codes_garbled.txt", "model_codes_cut.txt",
                                       "absent.txt", "model_codes_range.txt"])
def test_agreement_fails_on_bad_reference(reference):
    model = str(CASES / "model_levels_ideal.txt")
    assert modelcheck.main(["agree", model, str(CASES / reference)]) == 1


def test_agreement_fails_on_unequal_lengths(tmp_path):
    codes = modelcheck.read_code_list(CASES / "model_levels_ideal.txt")
    short = write_codes(tmp_path / "short.txt", codes[:15])
    assert modelcheck.main(["agree", str(CASES / "model_levels_ideal.txt"), str(short)]) == 1
    with pytest.raises(codecheck.CheckError):
        modelcheck.worst_difference(codes, codes[:15])


def test_agreement_reads_a_converter_vcd(tmp_path, capsys):
    from vcd_cases import write_vcd
    codes = modelcheck.read_code_list(CASES / "model_levels_off.txt")
    vcd = write_vcd(tmp_path / "codes.vcd", [511] + codes)
    model = str(CASES / "model_levels_ideal.txt")
    assert modelcheck.main(["agree", model, str(vcd), "--frames", "16"]) == 0
    assert "model_error_lsb = 2" in capsys.readouterr().out
    assert modelcheck.main(["agree", model, str(vcd)]) == 1
