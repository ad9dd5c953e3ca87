#!/usr/bin/env python3
"""Pin stimulus of the whole-macro benches"""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import patterns  # noqa: E402

SOURCE_OHMS = 100


def pin_levels(accesses, cycles, cs_before_ready):
    """Level of every input pin for each cycle, applied at the falling edge before it."""
    by_cycle = {access.cycle: access for access in accesses}
    levels = {name: [] for name in ["RST_N", "CS", "WE"] + [f"A{i}" for i in range(6)] + [f"D{i}" for i in range(4)]}
    for cycle in range(cycles):
        access = by_cycle.get(cycle)
        levels["RST_N"].append(0 if cycle < patterns.RESET_RELEASE_CYCLE else 1)
        if access:
            cs, we, address = 1, int(access.operation == "write"), access.address
            data = access.data if access.operation == "write" else 0
        else:
            cs = int(cs_before_ready and cycle < patterns.FIRST_ACCESS_CYCLE)
            we, address, data = 0, 0, 0
        levels["CS"].append(cs)
        levels["WE"].append(we)
        for bit in range(6):
            levels[f"A{bit}"].append((address >> bit) & 1)
        for bit in range(4):
            levels[f"D{bit}"].append((data >> bit) & 1)
    return levels


def pwl(levels):
    """PWL points that change a level only at the falling clock edges."""
    edge = patterns.EDGE_NS
    points = [(0.0, levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = patterns.PERIOD_NS * cycle
            points.append((start, levels[cycle - 1]))
            points.append((start + edge, levels[cycle]))
    return points


def clock_pwl(cycles):
    """Clock pulses for the given cycles, then low."""
    edge = patterns.EDGE_NS
    points = [(0.0, 0)]
    for cycle in range(cycles):
        rise = patterns.rising_edge_ns(cycle)
        points += [(rise, 0), (rise + edge, 1), (rise + patterns.PERIOD_NS / 2, 1),
                   (rise + patterns.PERIOD_NS / 2 + edge, 0)]
    return points


def pwl_lines(name, points):
    text = [f"{time:g}n {'{vdd}' if level else '0'}" for time, level in points]
    lines = [f"v{name} {name}_source 0 pwl("]
    for start in range(0, len(text), 8):
        lines.append("+ " + " ".join(text[start:start + 8]))
    lines.append("+ )")
    return lines


def stimulus(bench):
    if bench == "function":
        accesses, cs_before_ready = patterns.function_sequence(), False
    elif bench == "function_offsets":
        accesses, cs_before_ready = patterns.function_offsets_sequence(), False
    elif bench == "read":
        accesses, cs_before_ready = patterns.read_sequence(), True
    else:
        accesses, cs_before_ready = patterns.standby_sequence(), False
    cycles = patterns.last_cycle(accesses) + 1
    lines = [
        f"* Pin stimulus of the {bench} bench, {cycles} cycles of {patterns.PERIOD_NS:g} ns",
        "* Written by tools/make_stimulus.py from benches/patterns.py; edit those, not this file.",
        "",
        "* clock",
    ]
    if bench == "standby":
        lines += pwl_lines("clk", clock_pwl(cycles - 1))
    else:
        lines.append(f"vclk clk_source 0 pulse(0 {{vdd}} {patterns.PERIOD_NS / 2:g}n {patterns.EDGE_NS:g}n "
                     f"{patterns.EDGE_NS:g}n {patterns.PERIOD_NS / 2 - patterns.EDGE_NS:g}n {patterns.PERIOD_NS:g}n)")
    lines += [
        f"rclk clk_source CLK {SOURCE_OHMS}",
        "",
        "* pins, changed at the falling edge before their cycle",
    ]
    for name, levels in pin_levels(accesses, cycles, cs_before_ready).items():
        source = name.lower()
        lines += pwl_lines(source, pwl(levels))
        lines.append(f"r{source} {source}_source {name} {SOURCE_OHMS}")
    stop = patterns.rising_edge_ns(cycles - 1)
    if bench == "standby":
        stop = patterns.PERIOD_NS * (cycles - 1) + patterns.STANDBY_IDLE_NS
    lines.append(f".param stop_ns={stop:g}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["function", "function_offsets", "read", "standby"])
    parser.add_argument("output")
    arguments = parser.parse_args()
    print(f"make_stimulus: writing {arguments.output}", file=sys.stderr)
    with open(arguments.output, "w") as handle:
        handle.write(stimulus(arguments.bench))


if __name__ == "__main__":
    main()
