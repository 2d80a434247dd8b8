# ------------------------------------------------------------------------------
# test_datasheet.py  datasheet tables from self-written runs
# ------------------------------------------------------------------------------
import pathlib
import shutil

import gdstk
import pytest

import datasheet
from datasheet import Line, SheetError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
RUN = CASES / "varsar10"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def specs():
    return datasheet.read_config(CASES / "config.toml")


def row_of(table, label):
    return next(line for line in table.splitlines() if line.startswith(label))


# ---- min, typ and max ---------------------------------------------------------
def test_known_min_typ_max():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    assert datasheet.summary(values["levels_inl"]) == (0.25, 0.5, 1.0)


def test_both_orders_give_the_same_figures():
    forward = datasheet.read_values(RUN / "spec" / "values.csv")
    reverse = datasheet.read_values(CASES / "values_reversed.csv")
    assert forward["levels_inl"] != reverse["levels_inl"]
    for row in forward:
        assert datasheet.summary(forward[row]) == datasheet.summary(reverse[row])


def test_typical_is_the_tt_value_not_the_middle():
    entries = [("tt", 1.0, "LSB", "schematic"), ("ss_cold", 0.25, "LSB", "schematic"),
               ("ff_hot", 0.5, "LSB", "schematic")]
    assert datasheet.summary(entries) == (0.25, 1.0, 1.0)


def test_samples_keep_their_sign():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    assert datasheet.summary(values["offset"]) == (-4.0, 2.0, 8.0)


def test_one_value_at_tt_is_typical_only():
    assert datasheet.summary([("tt", 60.5, "dB", "schematic")]) == (None, 60.5, None)


def test_one_value_elsewhere_has_no_typical():
    assert datasheet.summary([("ss_cold", 4.0, "ns", "schematic")]) == (4.0, None, 4.0)


def test_coverage_names_corners_temperatures_and_samples():
    entries = [("tt temp=-40", 1, "", ""), ("tt temp=85", 1, "", ""),
               ("ff_hot temp=-40", 1, "", ""), ("ff_hot temp=85", 1, "", "")]
    assert datasheet.coverage(entries) == "tt, ff_hot, each at -40 and 85 C"
    samples = [(f"tt sample {index}", 1, "", "") for index in (1, 2, 10)]
    assert datasheet.coverage(samples) == "tt, 3 samples"


# ---- limits and sources -------------------------------------------------------
def test_limits_join_low_and_high_rows():
    line = Line("Full scale", "", ("settling_fullscale_low", "settling_fullscale_high"))
    assert datasheet.limit(line, specs()) == "0.99 to 1.01"


def test_stretch_limit_in_parentheses():
    line = Line("Power", "", ("power_2ms", "power_2ms_stretch"))
    assert datasheet.limit(line, specs()) == "≤ 40 (stretch ≤ 25)"


def test_source_names_extracted_cells():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    line = Line("INL", "", ("levels_inl",))
    assert datasheet.source(line, values["levels_inl"], RUN, specs()) == \
        "extracted DAC, schematic sampler"
    line = Line("Delay", "", ("comparator_delay",))
    assert datasheet.source(line, values["comparator_delay"], RUN, specs()) == "schematic"


def test_source_names_blocks_in_order():
    assert datasheet.block_list(["sar_cdac", "sar_comparator", "sar_sampler"]) == \
        "sampler, comparator and DAC"
    assert datasheet.block_list(["sar_drivers"]) == "drivers"
    assert datasheet.block_list(["sar_nokit", "sar_cdac"]) == "DAC and sar_nokit"


def test_source_of_logic_and_model_rows():
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    logic = Line("Bench", "", ("logic_bench",))
    assert datasheet.source(logic, values["logic_bench"], RUN, specs()) == "logic"
    model = Line("SNDR", "", ("sine_sndr",), model=True)
    assert datasheet.source(model, values["sine_sndr"], RUN, specs()) == "model"


def test_flow_rows_name_the_liberty_corners():
    setup = next(line for line in datasheet.LOGIC if line.rows == ("flow_setup",))
    values = {"flow_setup": [("tt", 0.4, "ns", "configured")]}
    cells = datasheet.figures(setup, values, specs(), RUN)
    assert cells[0] == "slow and fast Liberty"
    assert cells[2] == "0.4"


def test_unknown_netlist_of_a_bench_fails(tmp_path):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    line = Line("INL", "", ("levels_inl",))
    with pytest.raises(SheetError, match="cells.spice"):
        datasheet.source(line, values["levels_inl"], tmp_path, specs())


# ---- bad inputs ---------------------------------------------------------------
def test_missing_values_file_fails(tmp_path):
    with pytest.raises(SheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("case, message", [
    ("values_garbled.csv", "garbled value"),
    ("values_short_line.csv", "3 fields"),
    ("values_no_header.csv", "header"),
])
def test_garbled_values_file_fails(case, message):
    with pytest.raises(SheetError, match=message):
        datasheet.read_values(CASES / case)


def arguments(tmp_path, folder=RUN):
    sheet = tmp_path / "sheet.rst"
    shutil.copy(CASES / "sheet.rst", sheet)
    return sheet, ["--run", "bash .ci/run at commit 0000000", "--folder", str(folder),
                   "--cdac-folder", str(CASES / "cdac"), "--config", str(CASES / "config.toml"),
                   "--cdac-config", str(CASES / "cdac_config.toml"),
                   "--comparator-folder", str(CASES / "comparator"),
                   "--comparator-config", str(CASES / "comparator_config.toml"),
                   "--sampler-folder", str(CASES / "sampler"),
                   "--sampler-config", str(CASES / "sampler_config.toml"), "--sheet", str(sheet)]


def test_garbled_run_leaves_the_sheet_alone(tmp_path):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values_garbled.csv", folder / "spec" / "values.csv")
    sheet, argv = arguments(tmp_path, folder)
    before = sheet.read_text()
    assert datasheet.main(argv) == 1
    assert sheet.read_text() == before


def test_missing_marker_fails():
    with pytest.raises(SheetError, match="table power"):
        datasheet.fill(".. begin table power\n", {"power": "table"})


# ---- whole sheet --------------------------------------------------------------
def test_sheet_is_filled(tmp_path):
    sheet, argv = arguments(tmp_path)
    assert datasheet.main(argv) == 0
    text = sheet.read_text()
    assert "old electrical table" not in text
    assert "Hand-written text stays." in text and "Closing text stays." in text
    assert text.count("Generated by ``scripts/datasheet.py``") == 7
    assert "bash .ci/run at commit 0000000" in text

    inl = row_of(text, "INL, transistors").split()
    assert inl[-10:-5] == ["0.25", "0.5", "1", "LSB", "≤"]
    assert row_of(text, "INL, transistors").endswith("extracted DAC, schematic sampler")
    offset = row_of(text, "Offset, input-referred")
    assert "-4  " in offset and " 2  " in offset and " 8  " in offset
    assert row_of(text, "2 MS/s").split()[2:5] == ["4", "6", "10"]
    assert row_of(text, "Unit matching").split()[-5:] == ["0.5", "\\%", "≤", "0.6", "extracted"]


def test_missing_rows_are_printed_as_not_measured(tmp_path):
    sheet, argv = arguments(tmp_path)
    assert datasheet.main(argv) == 0
    text = sheet.read_text()
    assert row_of(text, "SNDR, model").endswith("model, not measured in this run")
    assert row_of(text, "200 kS/s").endswith("not measured in this run")
    assert row_of(text, "Setup slack").endswith("not measured in this run")
    assert row_of(text, "Outline").endswith("not measured in this run")
    for label in ("SNDR, model", "200 kS/s", "Setup slack"):
        assert " 0 " not in row_of(text, label)


def test_outline_from_the_run_layout(tmp_path):
    folder = tmp_path / "cdac"
    shutil.copytree(CASES / "cdac", folder)
    library = gdstk.Library()
    library.new_cell("flat").add(gdstk.rectangle((-20, -25), (80, 25)))
    (folder / "cells" / "sar_cdac").mkdir(parents=True)
    library.write_gds(folder / "cells" / "sar_cdac" / "flat.gds")
    specs = datasheet.read_config(CASES / "cdac_config.toml")
    values = datasheet.read_values(folder / "spec" / "values.csv")
    table = datasheet.area_table(datasheet.BLOCKS[0], folder, values, specs)
    assert "100.0 x 50.0" in row_of(table, "Outline")
    assert row_of(table, "Area").split()[3] == "5000"


def test_comparator_and_sampler_tables(tmp_path):
    sheet, argv = arguments(tmp_path)
    assert datasheet.main(argv) == 0
    text = sheet.read_text()
    delay = row_of(text, "Decision time").split()
    assert delay[-7:-3] == ["ss_cold", "4.5", "4.5", "ns"] and delay[-1] == "extracted"
    offset = row_of(text, "Systematic offset").split()
    assert offset[-8:-3] == ["-0.05", "-0.03", "-0.01", "mV", "-0.2"]
    sfdr = row_of(text, "Held-sample SFDR").split()
    assert sfdr[-7:-3] == ["79", "95", "95", "dB"]
    boost = row_of(text, "Tracking VGS").split()
    assert boost[-6:-3] == ["0.9", "0.92", "VDDA"]
    assert row_of(text, "Droop").endswith("not measured in this run")
    joined = " ".join(text.split())
    assert "the sampler configuration ended SIGNOFF OPEN" in joined
    assert "the DRC check of sar_sampler failed (3 violations)" in joined
    assert "the LVS check of sar_comparator passed (32 devices and 12 ports match)" in joined


def test_missing_block_run_fails(tmp_path):
    sheet, argv = arguments(tmp_path)
    argv[argv.index("--sampler-folder") + 1] = str(tmp_path / "nowhere")
    before = sheet.read_text()
    assert datasheet.main(argv) == 1
    assert sheet.read_text() == before


# ---- reports ------------------------------------------------------------------
def test_verdict_and_layout_checks_in_the_notes(tmp_path):
    sheet, argv = arguments(tmp_path)
    assert datasheet.main(argv) == 0
    text = " ".join(sheet.read_text().split())
    assert "the varsar10 configuration ended SIGNOFF OPEN" in text
    assert "the cdac configuration ended SIGNOFF PASS" in text
    assert "the DRC check of sar_cdac passed (no violation)" in text
    assert "the LVS check of sar_cdac failed (2 devices differ)" in text


def test_missing_report_fails(tmp_path):
    with pytest.raises(SheetError, match="report.json: no such file"):
        datasheet.read_report(tmp_path)


def test_garbled_report_fails(tmp_path):
    shutil.copy(CASES / "report_no_verdict.json", tmp_path / "report.json")
    with pytest.raises(SheetError, match="garbled report"):
        datasheet.read_report(tmp_path)
