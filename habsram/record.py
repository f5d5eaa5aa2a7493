"""Copy a bench's figures from its log into a CSV under doc/.

python3 -m habsram.record LOG OUT.csv --bench NAME --corner CORNER --netlist schematic
"""

import argparse
import csv
import sys

from . import ngspice


def figures(text):
    found = {}
    for line in text.splitlines():
        match = ngspice.FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m habsram.record")
    parser.add_argument("log")
    parser.add_argument("out")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True, choices=["schematic", "extracted", "model"])
    args = parser.parse_args(argv)

    try:
        values = figures(ngspice.read_log(args.log))
    except ngspice.SimulationError as exc:
        print(f"record: {exc}", file=sys.stderr)
        return 1
    if not values:
        print(f"record: {args.log} holds no figures", file=sys.stderr)
        return 1

    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "netlist", "figure", "value"])
        for name, value in values.items():
            writer.writerow([args.bench, args.corner, args.netlist, name, f"{value:.6g}"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
