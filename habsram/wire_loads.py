"""Wire capacitance of the drawn column's nets, from its extracted netlist.

python3 -m habsram.wire_loads [build/extracted/column.spice]

column_sense's other columns, which stand in for drawn columns in its slice, carry these
figures as their wire loads.
"""

import sys

from . import netlist

DEFAULT = "build/extracted/column.spice"
ROWS = 16
COLUMNS = 16
SCALE = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def farads(text):
    value = text.lower()
    try:
        if value[-1] in SCALE:
            return float(value[:-1]) * SCALE[value[-1]]
        return float(value)
    except (ValueError, IndexError) as exc:
        raise netlist.NetError(f"capacitance {text!r} is not a number") from exc


def net_capacitance(text):
    """{net: farads} over every capacitor in text, a coupling capacitor counted on both nets."""
    total = {}
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise netlist.NetError(f"capacitor line {line!r} has no value")
        value = farads(words[3])
        for net in words[1:3]:
            total[net.lower()] = total.get(net.lower(), 0.0) + value
    return total


def column_loads(text):
    """Wire of bl, blb and the mean wordline of one column, in fF; a missing net fails."""
    total = net_capacitance(text)
    names = ["bl", "blb"] + [f"wl{row}" for row in range(ROWS)]
    missing = [name for name in names if name not in total]
    if missing:
        raise netlist.NetError("no capacitance on " + ", ".join(missing))
    wordlines = [total[f"wl{row}"] for row in range(ROWS)]
    return {
        "bl_ff": total["bl"] / 1e-15,
        "blb_ff": total["blb"] / 1e-15,
        "wordline_ff": sum(wordlines) / ROWS / 1e-15,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m habsram.wire_loads [EXTRACTED_COLUMN]", file=sys.stderr)
        return 2
    path = argv[0] if argv else DEFAULT
    try:
        loads = column_loads(netlist.read(path))
    except netlist.NetError as exc:
        print(f"wire_loads: {exc}", file=sys.stderr)
        return 1
    for name, value in loads.items():
        print(f"{name} = {value:.3f}")
    print(f"row_of_{COLUMNS}_wordline_ff = {COLUMNS * loads['wordline_ff']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
