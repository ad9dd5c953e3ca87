#!/usr/bin/env python3
"""Delay tables of the kit's gates for the row decoder"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys

from corners import CORNERS, LIBRARY, PDK_ROOT

CELLS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


# Gates under test, each loaded by four copies of itself unless a load is given
GATES = [
    ("inv", "inverter 0.42/0.84, fanout 4"),
    ("stack", "stacked inverter 2 x 0.42 / 2 x 0.84 hvt, fanout 1"),
    ("nand2", "NAND2 0.84/0.84, fanout 4"),
    ("nand3", "NAND3 1.26/0.84, fanout 4"),
]

# Driver of 1 um NMOS and 2 um PMOS into fixed loads, in fF
DRIVER_LOADS = [25, 50, 100, 200]

PERIOD_NS = 10

NAME = r"[a-z_][a-z0-9_]*"
MEASURE = re.compile(rf"^({NAME})\s*=\s*([-+0-9.eE]+)", re.M)
FAILED = re.compile(rf"^\s*\.?meas(?:ure)?\s+tran\s+({NAME}).*failed", re.I | re.M)


def mos(name, drain, gate, source, bulk, kind, width, outer=0.29, inner=0.29):
    """One kit device, junction areas by the contacted or stacked diffusion length."""
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} w={width:g} l=0.15 "
            f"ad={outer * width:.4g} as={inner * width:.4g} pd={2 * (width + outer):.4g} ps={2 * (width + inner):.4g}")


def subcircuits():
    lines = [".subckt t_inv a y vdd"]
    lines.append(mos("n", "y", "a", "0", "0", "nfet_01v8", 0.42))
    lines.append(mos("p", "y", "a", "vdd", "vdd", "pfet_01v8", 0.84))
    lines.append(".ends")

    lines.append(".subckt t_stack a y vdd")
    lines.append(mos("n1", "y", "a", "n", "0", "nfet_01v8", 0.42, 0.29, 0.21))
    lines.append(mos("n2", "n", "a", "0", "0", "nfet_01v8", 0.42, 0.21, 0.29))
    lines.append(mos("p1", "y", "a", "p", "vdd", "pfet_01v8_hvt", 0.84, 0.29, 0.21))
    lines.append(mos("p2", "p", "a", "vdd", "vdd", "pfet_01v8_hvt", 0.84, 0.21, 0.29))
    lines.append(".ends")

    lines.append(".subckt t_nand2 a y vdd")
    lines.append(mos("n1", "y", "a", "n", "0", "nfet_01v8", 0.84, 0.29, 0.21))
    lines.append(mos("n2", "n", "vdd", "0", "0", "nfet_01v8", 0.84, 0.21, 0.29))
    lines.append(mos("p1", "y", "a", "vdd", "vdd", "pfet_01v8", 0.84))
    lines.append(mos("p2", "y", "vdd", "vdd", "vdd", "pfet_01v8", 0.84))
    lines.append(".ends")

    lines.append(".subckt t_nand3 a y vdd")
    lines.append(mos("n1", "y", "a", "n1", "0", "nfet_01v8", 1.26, 0.29, 0.21))
    lines.append(mos("n2", "n1", "vdd", "n2", "0", "nfet_01v8", 1.26, 0.21, 0.21))
    lines.append(mos("n3", "n2", "vdd", "0", "0", "nfet_01v8", 1.26, 0.21, 0.29))
    lines.append(mos("p1", "y", "a", "vdd", "vdd", "pfet_01v8", 0.84))
    lines.append(mos("p2", "y", "vdd", "vdd", "vdd", "pfet_01v8", 0.84))
    lines.append(mos("p3", "y", "vdd", "vdd", "vdd", "pfet_01v8", 0.84))
    lines.append(".ends")

    lines.append(".subckt t_driver a y vdd")
    lines.append(mos("n", "y", "a", "0", "0", "nfet_01v8", 1.0))
    lines.append(mos("p", "y", "a", "vdd", "vdd", "pfet_01v8", 2.0))
    lines.append(".ends")
    return lines


def measure_pair(label, before, after):
    """Rise and fall delays from the 50% crossing of one node to the next, in the second period."""
    start = f"{PERIOD_NS}n"
    return [
        f".meas tran {label}_rise trig v({before}) val='vdd/2' fall=1 td={start} targ v({after}) val='vdd/2' rise=1 td={start}",
        f".meas tran {label}_fall trig v({before}) val='vdd/2' rise=1 td={start} targ v({after}) val='vdd/2' fall=1 td={start}",
    ]


def deck(corner):
    process, vdd, temp = CORNERS[corner]
    lines = [
        f"* delay tables at {corner}",
        f".lib {LIBRARY} {process}",
        f".include {CELLS}",
        f".param vdd={vdd}",
        f".temp {temp}",
        "vdd vdd 0 {vdd}",
        "vkit vkit 0 {vdd}",
        f"vstep step 0 pulse(0 {{vdd}} 1n 100p 100p {PERIOD_NS / 2 - 0.1:g}n {PERIOD_NS}n)",
    ]
    lines += subcircuits()

    # Clock the kit flip-flop through a clock buffer, toggle its data
    lines += [
        "rclk step clock_in 100",
        "xclock clock_in 0 0 vkit vkit clock sky130_fd_sc_hd__clkbuf_4",
        f"vdata data_source 0 pulse(0 {{vdd}} {PERIOD_NS / 2:g}n 100p 100p {PERIOD_NS - 0.1:g}n {2 * PERIOD_NS}n)",
        "rdata data_source data 100",
        "xflop clock data 0 0 vkit vkit flop_q sky130_fd_sc_hd__dfxtp_1",
        "xbuffer flop_q 0 0 vkit vkit settled sky130_fd_sc_hd__buf_2",
        "csettled settled 0 10f",
    ]
    start = f"{PERIOD_NS}n"
    lines += [
        f".meas tran kit_clock_q_rise trig v(clock) val='vdd/2' rise=1 td={start} targ v(flop_q) val='vdd/2' rise=1 td={start}",
        f".meas tran kit_clock_q_fall trig v(clock) val='vdd/2' rise=2 td={start} targ v(flop_q) val='vdd/2' fall=1 td={start}",
        f".meas tran kit_settle_rise trig v(clock) val='vdd/2' rise=1 td={start} targ v(settled) val='vdd/2' rise=1 td={start}",
        f".meas tran kit_settle_fall trig v(clock) val='vdd/2' rise=2 td={start} targ v(settled) val='vdd/2' fall=1 td={start}",
    ]

    # Shape the edge with two inverters, then a chain of three under test
    for gate, _ in GATES:
        lines += [f"x{gate}_shape1 step {gate}_s1 vdd t_inv", f"x{gate}_shape2 {gate}_s1 {gate}_in vdd t_inv"]
        lines += [f"x{gate}_first {gate}_in {gate}_a vdd t_{gate}", f"x{gate}_dut {gate}_a {gate}_b vdd t_{gate}",
                  f"x{gate}_next {gate}_b {gate}_c vdd t_{gate}"]
        fanout = 1 if gate == "stack" else 4
        for index in range(fanout - 1):
            lines.append(f"x{gate}_load{index} {gate}_b {gate}_load{index} vdd t_{gate}")
            lines.append(f"x{gate}_loada{index} {gate}_a {gate}_loada{index} vdd t_{gate}")
        lines += measure_pair(gate, f"{gate}_a", f"{gate}_b")

    # Drive each fixed load from a shaped edge
    for load in DRIVER_LOADS:
        lines += [f"xdrive{load}_shape1 step drive{load}_s1 vdd t_inv",
                  f"xdrive{load}_shape2 drive{load}_s1 drive{load}_s2 vdd t_driver",
                  f"xdrive{load}_dut drive{load}_s2 drive{load}_out vdd t_driver",
                  f"cdrive{load} drive{load}_out 0 {load}f"]
        lines += measure_pair(f"drive{load}", f"drive{load}_s2", f"drive{load}_out")

    lines += [f".tran 2p {3 * PERIOD_NS}n", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, expected):
    """Measured values in ps by name; a failed, missing or unreadable measure is an error."""
    failed = FAILED.findall(text)
    if failed:
        raise ValueError("measures failed: " + ", ".join(sorted(set(failed))))
    values = {}
    for name, value in MEASURE.findall(text):
        if name in expected:
            try:
                values[name] = float(value) * 1e12
            except ValueError as error:
                raise ValueError(f"measure {name} reads {value!r}") from error
    missing = [name for name in expected if name not in values]
    if missing:
        raise ValueError("measures missing: " + ", ".join(missing))
    for name, value in values.items():
        if not 0 < value < PERIOD_NS * 1e3:
            raise ValueError(f"measure {name} is {value:g} ps, outside one period")
    return values


def expected_names():
    names = ["kit_clock_q_rise", "kit_clock_q_fall", "kit_settle_rise", "kit_settle_fall"]
    for label in [gate for gate, _ in GATES] + [f"drive{load}" for load in DRIVER_LOADS]:
        names += [f"{label}_rise", f"{label}_fall"]
    return names


def worst(rise, fall):
    """The later of a rising and a falling delay."""
    return rise if rise >= fall else fall


def simulate(corner, folder):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    path = os.path.join(folder, f"delay_{corner}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner))
    print(f"delay_table: simulating {corner}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", os.path.basename(path)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    with open(os.path.join(folder, f"delay_{corner}.log"), "w") as handle:
        handle.write(text)
    if done.returncode != 0 or re.search(r"(?i)singular matrix|timestep too small|simulation interrupted", text):
        raise SystemExit(f"delay_table: ngspice failed at {corner}, see {folder}/delay_{corner}.log")
    try:
        return parse(text, expected_names())
    except ValueError as error:
        raise SystemExit(f"delay_table: {corner}: {error}")


def format_tables(results):
    corners = list(results)
    header = f"{'':<44}" + "".join(f"{corner:>9}" for corner in corners)
    lines = ["Delay tables, ps, 50% to 50%, first period skipped",
             "Written by tools/delay_table.py; rerun it rather than editing this file.", ""]

    lines += ["Kit logic output, clkbuf_4 clock to dfxtp_1 Q, then buf_2 into 10 fF", header]
    for label, key in [("clock to Q, Q rising", "kit_clock_q_rise"), ("clock to Q, Q falling", "kit_clock_q_fall"),
                       ("settled, output rising", "kit_settle_rise"), ("settled, output falling", "kit_settle_fall")]:
        lines.append(f"{label:<44}" + "".join(f"{results[c][key]:9.1f}" for c in corners))
    lines.append(f"{'settled, worst edge':<44}" + "".join(
        f"{worst(results[c]['kit_settle_rise'], results[c]['kit_settle_fall']):9.1f}" for c in corners))
    lines.append("")

    lines += ["Own gates, input at the switching transistor nearest the output", header]
    for gate, about in GATES:
        for edge in ("rise", "fall"):
            lines.append(f"{about + ', ' + edge:<44}" + "".join(f"{results[c][f'{gate}_{edge}']:9.1f}" for c in corners))
    lines.append("")

    lines += ["Driver 1.0/2.0 into a fixed load, driven by an equal driver", header]
    for load in DRIVER_LOADS:
        for edge in ("rise", "fall"):
            lines.append(f"{f'{load} fF, {edge}':<44}" + "".join(f"{results[c][f'drive{load}_{edge}']:9.1f}" for c in corners))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tools/delay_table.txt", help="table file to write")
    parser.add_argument("--work", default="build/decoder/delay_table", help="folder for decks and logs")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    arguments = parser.parse_args()

    corners = arguments.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error("unknown corners: " + ", ".join(unknown))
    work = os.path.abspath(arguments.work)

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        runs = {corner: pool.submit(simulate, corner, work) for corner in corners}
        results = {corner: run.result() for corner, run in runs.items()}

    text = format_tables(results)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(f"delay_table: wrote {arguments.out}", file=sys.stderr)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
