# ------------------------------------------------------------------------------
# vcd_cases.py  code streams written in the form of ngspice eprvcd
# ------------------------------------------------------------------------------
import pathlib

CASES = pathlib.Path(__file__).parent / "cases"
NAMES = [f"dout{bit}" for bit in range(9, -1, -1)] + ["dvalid"]


def case_codes(name):
    return [int(field) for field in (CASES / name).read_text().split()]


def write_vcd(path, codes, unknown=False, garble=False):
    """One DVALID pulse a 500 ns frame, DOUT set on its rising edge.

    unknown puts an x on DOUT6 of the second code, garble a digit 7 on DVALID.
    """
    identifiers = [chr(33 + index) for index in range(len(NAMES))]
    lines = ["$date test case $end", "$version ngspice 45 $end", "$timescale 1 ps $end"]
    lines += [f"$var wire 1 {ident} {name} $end" for ident, name in zip(identifiers, NAMES)]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"0{ident}" for ident in identifiers] + ["$end"]

    time = 468750
    for frame, code in enumerate(codes):
        lines.append(f"#{time}")
        for bit in range(10):
            value = "x" if unknown and frame == 1 and bit == 3 else str((code >> (9 - bit)) & 1)
            lines.append(f"{value}{identifiers[bit]}")
        lines.append(f"1{identifiers[10]}")
        lines.append(f"#{time + 31250}")
        lines.append(f"{'7' if garble and frame == 1 else '0'}{identifiers[10]}")
        time += 500000
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
    return path
