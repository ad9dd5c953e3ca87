#!/usr/bin/env python3
"""Array netlist and initial conditions"""
import argparse
import sys

ROWS = 16
COLUMNS = 16
MUX = 4
WORDLINE_FF_PER_CELL = 0.25
BITLINE_FF_PER_CELL = 0.30

# the whole-macro benches instantiate the macro as xmacro, the core as xcore
IC_PREFIX = "xmacro.xcore.xarray"


def checkerboard(row, column):
    """The physical checkerboard, 1 where row plus column is even."""
    return 1 if (row + column) % 2 == 0 else 0


def array_netlist():
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    bitlines = " ".join(f"BL{column}" for column in range(COLUMNS))
    complements = " ".join(f"BLB{column}" for column in range(COLUMNS))
    lines = [
        "* 16 x 16 array",
        "* Written by tools/make_array.py; edit the script, not this file.",
        "",
        f".subckt array {wordlines} {bitlines} {complements} PCB0 PCB1 PCB2 PCB3 VDD VSS",
    ]

    lines.append("* cells")
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"xr{row}c{column} BL{column} BLB{column} WL{row} VDD VSS bitcell")

    lines.append("* precharge and equalizer, one a column, each mux position on its own precharge line")
    for column in range(COLUMNS):
        lines.append(f"xpre{column} BL{column} BLB{column} PCB{column % MUX} VDD precharge")

    lines.append(f"* wire loads, {WORDLINE_FF_PER_CELL} fF a cell along a wordline,"
                 f" {BITLINE_FF_PER_CELL} fF a cell along a bitline")
    for row in range(ROWS):
        lines.append(f"cwl{row} WL{row} VSS {WORDLINE_FF_PER_CELL * COLUMNS:.2f}f")
    for column in range(COLUMNS):
        lines.append(f"cbl{column} BL{column} VSS {BITLINE_FF_PER_CELL * ROWS:.2f}f")
        lines.append(f"cblb{column} BLB{column} VSS {BITLINE_FF_PER_CELL * ROWS:.2f}f")

    lines.append(".ends array")
    return "\n".join(lines) + "\n"


def initial_conditions(pattern):
    """One .ic line for each storage node; pattern 'inverse' starts every cell opposite to the checkerboard."""
    lines = [
        f"* Initial state of every cell: {pattern} of the checkerboard",
        "* Written by tools/make_array.py; edit the script, not this file.",
    ]
    for row in range(ROWS):
        for column in range(COLUMNS):
            value = checkerboard(row, column)
            if pattern == "inverse":
                value = 1 - value
            q = "{vdd}" if value else "0"
            qb = "0" if value else "{vdd}"
            lines.append(f".ic v({IC_PREFIX}.xr{row}c{column}.q)={q} v({IC_PREFIX}.xr{row}c{column}.qb)={qb}")
    return "\n".join(lines) + "\n"


def probes():
    """.save lines for every storage node and bitline of the array inside the macro."""
    core = IC_PREFIX.rsplit(".", 1)[0]
    nodes = [f"v({IC_PREFIX}.xr{row}c{column}.q)" for row in range(ROWS) for column in range(COLUMNS)]
    nodes += [f"v({core}.{side}{column})" for side in ("bl", "blb") for column in range(COLUMNS)]
    lines = [
        "* Storage nodes and bitlines of the array",
        "* Written by tools/make_array.py; edit the script, not this file.",
    ]
    for start in range(0, len(nodes), 4):
        lines.append(".save " + " ".join(nodes[start:start + 4]))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="write the array subcircuit here")
    parser.add_argument("--ic", help="write the initial conditions here")
    parser.add_argument("--save", help="write the .save lines of the array's nodes here")
    parser.add_argument("--pattern", choices=["checkerboard", "inverse"], default="inverse")
    arguments = parser.parse_args()
    if not (arguments.netlist or arguments.ic or arguments.save):
        parser.error("give --netlist, --ic or --save")

    if arguments.netlist:
        print(f"make_array: writing {arguments.netlist}", file=sys.stderr)
        with open(arguments.netlist, "w") as handle:
            handle.write(array_netlist())
    if arguments.ic:
        print(f"make_array: writing {arguments.ic} ({arguments.pattern})", file=sys.stderr)
        with open(arguments.ic, "w") as handle:
            handle.write(initial_conditions(arguments.pattern))
    if arguments.save:
        print(f"make_array: writing {arguments.save}", file=sys.stderr)
        with open(arguments.save, "w") as handle:
            handle.write(probes())


if __name__ == "__main__":
    main()
