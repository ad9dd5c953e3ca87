#!/usr/bin/env python3
"""Core netlist"""
import argparse
import sys

BITS = 4
TRIM_BITS = 5
ROWS = 16
COLUMNS = 16
MUX = 4

# estimated wires of the core, 0.1 fF a micrometre
WIRE_FF = {
    "se": 4.0,      # across four amplifiers
    "wp": 4.0,      # across four muxes
    "sel": 4.0,     # each select, across four muxes
    "dpcb": 4.0,
    "pcb": 4.0,     # each precharge line, across the array to its four columns
    "rd": 4.0,
    "q": 2.0,       # amplifier output to its buffer
    "dl": 1.0,      # each data line, mux to amplifier
}


# supply domains, kept apart so the read bench can measure each block's energy
SUPPLIES = ["VDD_DECODER", "VDD_TIMER", "VDD_ARRAY", "VDD_COLUMN", "VDD_SENSE", "VDD_BOUNDARY", "VDD_OUTPUT"]


def kit(cell, name, a, x, supply):
    return f"{name} {a} VSS VSS {supply} {supply} {x} sky130_fd_sc_hd__{cell}"


def core(pin):
    """Net of a logic input behind its buffer."""
    return f"{pin.lower()}_core"


def trim_pins(side):
    return [f"T{side}{amp}_{bit}" for amp in range(BITS) for bit in range(TRIM_BITS)]


def core_netlist():
    ports = (["CLK", "EN", "WE", "CAL", "RD"]
             + [f"RA{i}" for i in range(4)] + ["CA0", "CA1"]
             + [f"WD{i}" for i in range(BITS)]
             + trim_pins("P") + trim_pins("N")
             + [f"Q{i}" for i in range(BITS)] + [f"DEC{i}" for i in range(BITS)]
             + SUPPLIES + ["VSS"])
    lines = [
        "* SRAM core",
        "* Written by tools/make_core.py; edit the script, not this file.",
        "",
        f".subckt sram_core {' '.join(ports)}",
        "",
        "* kit buffers at every input the logic drives",
    ]
    # SPICE names ignore case, so a buffered net must not be the lower-case port name
    for pin in ["EN", "WE", "CAL", "RD", "RA0", "RA1", "RA2", "RA3", "CA0", "CA1"]:
        lines.append(kit("buf_1", f"xbuf_{pin.lower()}", pin, core(pin), "VDD_BOUNDARY"))
    for bit in range(BITS):
        lines.append(kit("buf_1", f"xbuf_wd{bit}", f"WD{bit}", core(f"WD{bit}"), "VDD_BOUNDARY"))
    for pin in trim_pins("P") + trim_pins("N"):
        lines.append(kit("buf_1", f"xbuf_{pin.lower()}", pin, core(pin), "VDD_BOUNDARY"))

    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    bitlines = " ".join(f"bl{column}" for column in range(COLUMNS))
    complements = " ".join(f"blb{column}" for column in range(COLUMNS))
    selects = " ".join(f"sel{column}" for column in range(MUX))
    precharges = " ".join(f"pcb{column}" for column in range(MUX))

    lines += [
        "",
        "* row decoder, timer and write pulse",
        f"xdecoder {' '.join(core(pin) for pin in ['RA0', 'RA1', 'RA2', 'RA3', 'CA0', 'CA1', 'EN', 'WE', 'CAL'])} "
        f"CLK {wordlines} {selects} se wp {precharges} dpcb VDD_DECODER VDD_TIMER VSS row_decoder",
        "",
        "* array with precharge",
        f"xarray {wordlines} {bitlines} {complements} {precharges} VDD_ARRAY VSS array",
        "",
        "* column muxes, sense amplifiers and output buffers, one a bit",
    ]
    for bit in range(BITS):
        columns = range(MUX * bit, MUX * bit + MUX)
        bl = " ".join(f"bl{c}" for c in columns)
        blb = " ".join(f"blb{c}" for c in columns)
        tp = " ".join(core(f"TP{bit}_{b}") for b in range(TRIM_BITS))
        tn = " ".join(core(f"TN{bit}_{b}") for b in range(TRIM_BITS))
        lines.append(f"xmux{bit} {bl} {blb} {selects} wp {core(f'WD{bit}')} dl{bit} dlb{bit} dpcb VDD_COLUMN VSS column_mux")
        lines.append(f"xsa{bit} dl{bit} dlb{bit} se {core('RD')} {tp} {tn} out{bit} decision{bit} VDD_SENSE VSS sense_amp")
        lines.append(kit("buf_2", f"xbuf_q{bit}", f"out{bit}", f"Q{bit}", "VDD_OUTPUT"))
        lines.append(kit("buf_2", f"xbuf_dec{bit}", f"decision{bit}", f"DEC{bit}", "VDD_BOUNDARY"))

    lines += ["", "* wire loads"]
    for net in ["se", "wp", "dpcb"]:
        lines.append(f"cw_{net} {net} VSS {WIRE_FF[net]:.1f}f")
    for column in range(MUX):
        lines.append(f"cw_pcb{column} pcb{column} VSS {WIRE_FF['pcb']:.1f}f")
    lines.append(f"cw_rd {core('RD')} VSS {WIRE_FF['rd']:.1f}f")
    for column in range(MUX):
        lines.append(f"cw_sel{column} sel{column} VSS {WIRE_FF['sel']:.1f}f")
    for bit in range(BITS):
        lines.append(f"cw_out{bit} out{bit} VSS {WIRE_FF['q']:.1f}f")
        lines.append(f"cw_dec{bit} decision{bit} VSS {WIRE_FF['q']:.1f}f")
        lines.append(f"cw_dl{bit} dl{bit} VSS {WIRE_FF['dl']:.1f}f")
        lines.append(f"cw_dlb{bit} dlb{bit} VSS {WIRE_FF['dl']:.1f}f")

    lines.append(".ends sram_core")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="netlist to write")
    arguments = parser.parse_args()
    print(f"make_core: writing {arguments.output}", file=sys.stderr)
    with open(arguments.output, "w") as handle:
        handle.write(core_netlist())


if __name__ == "__main__":
    main()
