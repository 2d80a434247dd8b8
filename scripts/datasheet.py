#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py  datasheet tables from a signoff run
# ------------------------------------------------------------------------------
"""Fills the generated tables of doc/datasheet.rst from a signoff run.

Each table lies between the comments ``.. begin table NAME`` and
``.. end table NAME``, and everything between them is replaced.
"""

import argparse
import csv
import dataclasses
import json
import pathlib
import re
import sys
import textwrap
import tomllib

import gdstk

HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured in this run"


class SheetError(Exception):
    """A run, configuration or datasheet that the tables can't be filled from."""


@dataclasses.dataclass(frozen=True)
class Line:
    label: str
    conditions: str
    rows: tuple
    model: bool = False
    scale: float = 1.0
    unit: str = ""
    corners: str = ""


# ------------------------------------------------------------------------------
# table contents
# ------------------------------------------------------------------------------
ELECTRICAL = [
    Line("Offset, input-referred", "zero input, untrimmed", ("offset",)),
    Line("Full scale, differential", "loaded top plate against DAC steps",
         ("settling_fullscale_low", "settling_fullscale_high")),
    Line("Sampler SFDR", "held samples, -0.5 dBFS near Nyquist", ("sampler_sfdr",)),
    Line("Sampler droop", "ten bit cycles", ("sampler_droop",)),
    Line("Sampler stress margin", r"\|VGS\|, \|VGD\| to VDDA or SMP peak, \|VDS\| to 1.65 V",
         ("sampler_stress",)),
    Line("Comparator decision time", "1 mV overdrive", ("comparator_delay",)),
    Line("Comparator noise", ".noise estimate, input-referred", ("comparator_noise",)),
    Line("Decisions lost by the SR latch", "both signs, two common modes", ("decision_held",)),
    Line("DAC step-1 residue", "14 ns after the move", ("settling_error",)),
    Line("Gain-unit release margin", "SMPD after both sampler gates", ("smpd_margin",)),
]

TRANSFER = [
    Line("SNDR, transistors", "-0.5 dBFS at 968.75 kHz, 64 codes", ("sine_sndr",)),
    Line("INL, transistors", "sixteen DC levels, -0.99 to +0.99 V", ("levels_inl",)),
    Line("SNDR, model", "-0.5 dBFS near Nyquist, noise estimate",
         ("model_sndr", "model_sndr_stretch"), model=True),
    Line("DNL, model", "code density, twenty mismatch arrays", ("model_dnl",), model=True),
    Line("INL, model", "code density, twenty mismatch arrays", ("model_inl",), model=True,
         unit="LSB"),
    Line("Model against transistors", "noise off, sixteen levels", ("model_agreement",),
         model=True),
]

ARRAY = [
    Line("Unit matching", "sigma over mean of one unit", ("unit_matching",), scale=100, unit="%"),
    Line("Top-plate load outside the units", "larger side, plus TOPP to TOPN",
         ("topplate_load",)),
    Line("TOPP to TOPN coupling", "sampler open, comparator in reset", ("topplate_coupling",)),
    Line("Largest group weight error", "no mismatch", ("weight_error",)),
]

COMPARATOR = [
    Line("Decision time", "1 mV overdrive", ("comparator_delay",)),
    Line("Systematic offset", "no mismatch", ("comparator_offset",)),
]

SAMPLER = [
    Line("Held-sample SFDR", "-0.5 dBFS near Nyquist, into the DAC", ("sampler_sfdr",)),
    Line("Tracking VGS of the main switch", "share of VDDA", ("sampler_boost",)),
    Line("Droop", "ten bit cycles", ("sampler_droop",)),
    Line("Stress margin", r"\|VGS\|, \|VGD\| to VDDA or SMP peak, \|VDS\| to 1.65 V",
         ("sampler_stress",)),
]


@dataclasses.dataclass(frozen=True)
class Block:
    """A drawn block with its own configuration and generated table."""
    table: str
    name: str
    cell: str
    noun: str
    lines: tuple


BLOCKS = [
    Block("array", "cdac", "sar_cdac", "drawn array", tuple(ARRAY)),
    Block("comparator", "comparator", "sar_comparator", "drawn comparator", tuple(COMPARATOR)),
    Block("sampler", "sampler", "sar_sampler", "drawn sampler", tuple(SAMPLER)),
]

# The logic rows run once, and the flow times its own Liberty corners, so
# their Corners cell names those and not the corner that signoff files them at.
LOGIC = [
    Line("Failed checks of the logic bench", "Verilator", ("logic_bench",), corners="none"),
    Line("Unknown outputs after reset", "Icarus", ("logic_reset",), corners="none"),
    Line("d_cosim wrapper errors", "fixed pattern in ngspice", ("cosim_wrapper",)),
    Line("Setup slack", "routed, 5% derate", ("flow_setup",), corners="slow and fast Liberty"),
    Line("Hold slack", "routed, 5% derate", ("flow_hold",), corners="slow and fast Liberty"),
    Line("Router violations", "routed", ("flow_drc",), corners="none"),
]

POWER_MODES = [
    ("2 MS/s", ("power_2ms", "power_2ms_stretch"), "power"),
    ("200 kS/s (LP high)", ("power_200k",), "power_lp"),
]


# ------------------------------------------------------------------------------
# run and configuration
# ------------------------------------------------------------------------------
def read_values(path):
    """{row: [(where, value, unit, netlist), ...]} of a values.csv, in file order."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        records = list(csv.reader(handle))
    if not records or [field.strip() for field in records[0]] != HEADER:
        raise SheetError(f"{path}: header is not {','.join(HEADER)}")

    values = {}
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(HEADER):
            raise SheetError(f"{path}:{number}: {len(record)} fields, expected {len(HEADER)}")
        row, where, value, unit, netlist = (field.strip() for field in record)
        if not row or not where or not netlist:
            raise SheetError(f"{path}:{number}: empty row, where or netlist")
        try:
            number_value = float(value)
        except ValueError:
            raise SheetError(f"{path}:{number}: garbled value {value!r}") from None
        values.setdefault(row, []).append((where, number_value, unit, netlist))
    return values


def read_config(path):
    """{row: [[spec]] entry} of a signoff configuration and the files it includes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    rows = {spec["name"]: spec for spec in config.get("spec", [])}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows.update(read_config(name))
    return rows


# Names of the core's blocks in the source column, in the order they are named.
BLOCK_NAMES = {"sar_sampler": "sampler", "sar_comparator": "comparator", "sar_cdac": "DAC",
               "sar_drivers": "drivers"}


def bench_cells(folder, bench, where):
    """(extracted, schematic) cells of a bench run, from the headers of its cells.spice."""
    run = pathlib.Path(folder) / "spec" / bench / re.sub(r"[ =]+", "_", where)
    cells = run / "cells.spice"
    if not cells.is_file():
        raise SheetError(f"{cells}: no such file, so the netlist of bench {bench} is unknown")
    headers = re.findall(r"^\* (sar_\w+)(, extracted by \w+)?$", cells.read_text(),
                         flags=re.MULTILINE)
    extracted = [cell for cell, mark in headers if mark]
    schematic = [cell for cell, mark in headers if not mark]
    return extracted, schematic


def block_list(cells):
    """'sampler, comparator and DAC' for the cells, in the order of BLOCK_NAMES."""
    order = list(BLOCK_NAMES)
    names = [BLOCK_NAMES.get(cell, cell) for cell in
             sorted(cells, key=lambda cell: (order.index(cell) if cell in order else len(order),
                                             cell))]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source(line, entries, folder, specs):
    """What a row was simulated on: model, logic, schematic or the extracted blocks."""
    if line.model:
        return "model"
    netlists = {netlist for _, _, _, netlist in entries}
    if len(netlists) != 1:
        raise SheetError(f"{line.rows[0]}: mixed netlists {sorted(netlists)}")
    netlist = netlists.pop()
    if netlist == "configured":
        return "logic"
    if netlist in ("layout", "extracted"):
        return "extracted"
    if netlist != "schematic":
        raise SheetError(f"{line.rows[0]}: unknown netlist {netlist!r}")
    row = next((name for name in line.rows if name in specs), None)
    if row is None:
        raise SheetError(f"{line.rows[0]}: no row of the configuration names its bench")
    bench = specs[row]["figure"].split(".")[0]
    extracted, schematic = bench_cells(folder, bench, min(where for where, _, _, _ in entries))
    if not extracted:
        return "schematic"
    text = "extracted " + block_list(extracted)
    if schematic:
        text += ", schematic " + block_list(schematic)
    return text


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def corner_of(where):
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def summary(entries):
    """(minimum, typical, maximum) of a row, typical the mean at tt or None.

    A row with one value at tt has only a typical one.
    """
    numbers = [value for _, value, _, _ in entries]
    typical = [value for where, value, _, _ in entries if corner_of(where) == "tt"]
    mean = sum(typical) / len(typical) if typical else None
    if len(numbers) == 1 and typical:
        return None, mean, None
    return min(numbers), mean, max(numbers)


def coverage(entries):
    """Corners, temperatures and samples that a row's values cover."""
    corners, temperatures, samples, other = [], [], set(), []
    for where, _, _, _ in entries:
        corner = corner_of(where)
        if corner not in corners:
            corners.append(corner)
        rest = where[len(corner):].lstrip(", ")
        temperature = re.fullmatch(r"temp=(-?\d+)", rest)
        sample = re.fullmatch(r"sample (\d+)", rest)
        if temperature:
            if temperature.group(1) not in temperatures:
                temperatures.append(temperature.group(1))
        elif sample:
            samples.add(sample.group(1))
        elif rest and rest not in other:
            other.append(rest)
    text = ", ".join(corners)
    if temperatures:
        text += ", each" if len(corners) > 1 else ""
        text += " at " + " and ".join(temperatures) + " C"
    if samples:
        text += f", {len(samples)} samples"
    for rest in other:
        text += f", {rest}"
    return text


def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def limit(line, specs):
    """The specification's bounds on a line's rows, stretch rows in parentheses."""
    bounds, stretch = [], []
    for row in line.rows:
        spec = specs.get(row)
        if spec is None:
            continue
        low, high = spec.get("min"), spec.get("max")
        if low is not None and high is not None:
            text = f"{number(low * line.scale)} to {number(high * line.scale)}"
        elif low is not None:
            text = f"≥ {number(low * line.scale)}"
        elif high is not None:
            text = f"≤ {number(high * line.scale)}"
        else:
            continue
        (stretch if spec.get("stretch") else bounds).append((low, high, text))
    if len(bounds) == 2 and bounds[0][1] is None and bounds[1][0] is None:
        bounds = [(None, None, f"{number(bounds[0][0] * line.scale)} to "
                                f"{number(bounds[1][1] * line.scale)}")]
    text = ", ".join(item[2] for item in bounds)
    if stretch:
        text += " (stretch " + ", ".join(item[2] for item in stretch) + ")"
    return text.strip()


def figures(line, values, specs, folder):
    """Cells of one table line: corners, min, typ, max, unit, limit, source."""
    row = next((name for name in line.rows if name in values), None)
    unit = line.unit or next((specs[name].get("unit", "") for name in line.rows
                              if name in specs), "")
    if row is None:
        missing = f"model, {NOT_MEASURED}" if line.model else NOT_MEASURED
        return ["", "", "", "", unit, limit(line, specs), missing]
    entries = values[row]
    low, typical, high = summary(entries)
    unit = line.unit or entries[0][2]
    scaled = [None if value is None else value * line.scale for value in (low, typical, high)]
    return [line.corners or coverage(entries)] + [number(value) for value in scaled] + [
        unit, limit(line, specs), source(line, entries, folder, specs)]


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
def simple_table(header, body):
    """A reStructuredText simple table with its columns aligned."""
    # A cell of punctuation alone, such as %, would read as a section rule.
    body = [[f"\\{cell}" if cell and not any(char.isalnum() for char in cell) else cell
             for cell in row] for row in body]
    cells = [header] + body
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def text(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, text(header), rule] + [text(row) for row in body] + [rule])


def figure_table(lines, values, specs, folder):
    header = ["Parameter", "Conditions", "Corners", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    body = [[line.label, line.conditions] + figures(line, values, specs, folder)
            for line in lines]
    return simple_table(header, body)


def power_split(folder, bench):
    """(VDDA, VREF) in uW that the power post script printed at tt, or None."""
    log = pathlib.Path(folder) / "spec" / bench / "tt" / "post.log"
    if not log.is_file():
        return None
    found = dict(re.findall(r"^(vdda_uw|vref_uw) = (\S+)$", log.read_text(), flags=re.MULTILINE))
    if set(found) != {"vdda_uw", "vref_uw"}:
        raise SheetError(f"{log}: vdda_uw or vref_uw missing")
    try:
        return float(found["vdda_uw"]), float(found["vref_uw"])
    except ValueError:
        raise SheetError(f"{log}: garbled power figure") from None


def power_table(values, specs, folder):
    header = ["Mode", "VDDA", "VREF", "Total", "Unit", "Limit", "Source"]
    body = []
    for mode, rows, bench in POWER_MODES:
        line = Line(mode, "", rows)
        cells = figures(line, values, specs, folder)
        if cells[-1].endswith(NOT_MEASURED):
            body.append([mode, "", "", ""] + cells[4:])
            continue
        split = power_split(folder, bench)
        vdda, vref = ("", "") if split is None else (number(split[0]), number(split[1]))
        body.append([mode, vdda, vref, cells[2]] + cells[4:])
    return simple_table(header, body)


def area_table(block, folder, values, specs):
    """Outline of a drawn block from the run's own GDS, then its rows."""
    gds = pathlib.Path(folder) / "cells" / block.cell / "flat.gds"
    header = ["Parameter", "Conditions", "Corners", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    if gds.is_file():
        (left, bottom), (right, top) = gdstk.read_gds(str(gds)).top_level()[0].bounding_box()
        width, height = right - left, top - bottom
        outline = [["Outline", block.noun, "", "", f"{width:.1f} x {height:.1f}", "", "um",
                    "", "drawn layout"],
                   ["Area", block.noun, "", "", f"{width * height:.0f}", "", "um²",
                    "", "drawn layout"]]
    else:
        outline = [["Outline", block.noun, "", "", "", "", "um", "", NOT_MEASURED]]
    body = outline + [[line.label, line.conditions] + figures(line, values, specs, folder)
                      for line in block.lines]
    return simple_table(header, body)


def read_report(folder):
    """(configuration name, verdict, {check: (status, items)}) of a run's report.json."""
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        checks = {check: (body["status"], [(item["name"], item["status"], item["text"])
                                           for item in body["items"]])
                  for check, body in report["checks"].items()}
        return report["name"], report["verdict"], checks
    except (ValueError, KeyError, TypeError):
        raise SheetError(f"{path}: garbled report") from None


def layout_checks(checks):
    """A sentence on the DRC and LVS items of a report."""
    words = {"pass": "passed", "fail": "failed"}
    parts = []
    for check in ("drc", "lvs"):
        status, items = checks.get(check, ("not run", []))
        if not items:
            parts.append(f"no {check.upper()} check was run")
        for name, item_status, text in items:
            parts.append(f"the {check.upper()} check of {name} "
                         f"{words.get(item_status, item_status)} ({text})")
    return "In that run " + ", and ".join(parts) + "."


def note(run, report, extra=""):
    """The generated block's first paragraph, naming the run and its verdict."""
    name, verdict, _ = report
    # The run's name is wrapped as one word, so that it stays one literal.
    literal = run.replace(" ", "\0")
    text = (f"Generated by ``scripts/datasheet.py`` from the run ``{literal}``, in which "
            f"the {name} configuration ended SIGNOFF {verdict}. {extra}A row that the run "
            f"did not measure reads \"{NOT_MEASURED}\".")
    return textwrap.fill(text, 78).replace("\0", " ")


def blocks(run, folder, config, drawn):
    """Every generated table; drawn maps a block's name to (run folder, configuration)."""
    values = read_values(pathlib.Path(folder) / "spec" / "values.csv")
    report = read_report(folder)
    specs = read_config(config)
    main_note = note(run, report)
    tables = {
        "electrical": f"{main_note}\n\n{figure_table(ELECTRICAL, values, specs, folder)}",
        "transfer": f"{main_note}\n\n{figure_table(TRANSFER, values, specs, folder)}",
        "power": f"{main_note}\n\n{power_table(values, specs, folder)}",
        "logic": f"{main_note}\n\n{figure_table(LOGIC, values, specs, folder)}",
    }
    for block in BLOCKS:
        block_folder, block_config = drawn[block.name]
        block_values = read_values(pathlib.Path(block_folder) / "spec" / "values.csv")
        block_report = read_report(block_folder)
        block_note = note(run, block_report, layout_checks(block_report[2]) + " ")
        table = area_table(block, block_folder, block_values, read_config(block_config))
        tables[block.table] = f"{block_note}\n\n{table}"
    return tables


def fill(text, generated):
    """The datasheet with each marked block replaced, every block present once."""
    for name, body in generated.items():
        pattern = re.compile(rf"^\.\. begin table {name}\n.*?^\.\. end table {name}\n",
                             flags=re.MULTILINE | re.DOTALL)
        if len(pattern.findall(text)) != 1:
            raise SheetError(f"table {name}: expected one pair of begin and end markers")
        replacement = f".. begin table {name}\n\n{body}\n\n.. end table {name}\n"
        text = pattern.sub(lambda _: replacement, text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="command and commit of the run")
    parser.add_argument("--folder", default="build/signoff/varsar10")
    parser.add_argument("--config", default="signoff/varsar10.toml")
    for block in BLOCKS:
        parser.add_argument(f"--{block.name}-folder", default=f"build/signoff/{block.name}")
        parser.add_argument(f"--{block.name}-config", default=f"signoff/{block.name}.toml")
    parser.add_argument("--sheet", default="doc/datasheet.rst")
    args = parser.parse_args(argv)

    sheet = pathlib.Path(args.sheet)
    try:
        if not sheet.is_file():
            raise SheetError(f"{sheet}: no such file")
        drawn = {block.name: (getattr(args, f"{block.name}_folder"),
                              getattr(args, f"{block.name}_config")) for block in BLOCKS}
        generated = blocks(args.run, args.folder, args.config, drawn)
        text = fill(sheet.read_text(), generated)
    except SheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    sheet.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
