"""Function bench measurements"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_log  # noqa: E402
import patterns  # noqa: E402
from rawfile import RawError, read_raw  # noqa: E402

ROWS = 16
COLUMNS = 16
TRIM_BITS = 5
SETTLE_NS = 0.5         # sample on the 0.5 ns grid before the next rising edge
LOW_FRACTION = 0.1
HIGH_FRACTION = 0.9


class MeasureError(RuntimeError):
    pass


def trace(vectors, name):
    """A vector by node name, with or without v( ) around it."""
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in vectors:
            return vectors[candidate]
    raise MeasureError(f"vector {name} is missing")


def sample(vectors, name, time_ns):
    time = trace(vectors, "time")
    if time_ns * 1e-9 < time[0] or time_ns * 1e-9 > time[-1]:
        raise MeasureError(f"{name} is not simulated at {time_ns} ns")
    return float(np.interp(time_ns * 1e-9, time, trace(vectors, name)))


def level(value, vdd):
    """1 or 0 for a full level, None for a node between 10% and 90% of vdd."""
    if value >= HIGH_FRACTION * vdd:
        return 1
    if value <= LOW_FRACTION * vdd:
        return 0
    return None


def cell_node(row, column):
    return f"xmacro.xcore.xarray.xr{row}c{column}.q"


def word_cells(address):
    """(row, column) of bits 0 to 3 of a word."""
    row = patterns.word_row(address)
    return [(row, patterns.COLUMNS_PER_BIT * bit + patterns.word_column(address))
            for bit in range(patterns.BITS)]


def initial_memory():
    """The .ic state: the inverse of the checkerboard."""
    return {(row, column): (row + column) % 2 for row in range(ROWS) for column in range(COLUMNS)}


def window(cycle):
    return patterns.rising_edge_ns(cycle), patterns.rising_edge_ns(cycle + 1)


def pulsed(vectors, name, start_ns, stop_ns, vdd):
    time = trace(vectors, "time")
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    return bool(np.any(trace(vectors, name)[inside] > vdd / 2))


def bit_errors(fast, accesses, vdd):
    """Expected bits not read back; a read without RD and SE loses all its bits."""
    errors = 0
    for access in accesses:
        if access.operation != "read":
            continue
        start, stop = window(access.cycle)
        if not (pulsed(fast, "xmacro.xcore.rd_core", start, stop, vdd)
                and pulsed(fast, "xmacro.xcore.se", start, stop, vdd)):
            errors += patterns.BITS
            continue
        for bit in range(patterns.BITS):
            value = level(sample(fast, f"q{bit}", stop - SETTLE_NS), vdd)
            if value != (access.data >> bit) & 1:
                errors += 1
    return errors


def most_high(fast, names, vdd):
    """Most of the named nodes above vdd/2 at one time point."""
    stack = np.vstack([trace(fast, name) > vdd / 2 for name in names])
    return int(stack.sum(axis=0).max())


def cell_errors(slow, accesses, vdd):
    """Cells that differ from the written pattern at the end of any access cycle."""
    memory = initial_memory()
    wrong = set()
    for access in sorted(accesses, key=lambda item: item.cycle):
        if access.operation == "write":
            for bit, cell in enumerate(word_cells(access.address)):
                memory[cell] = (access.data >> bit) & 1
        _, stop = window(access.cycle)
        for cell, expected in memory.items():
            if level(sample(slow, cell_node(*cell), stop - SETTLE_NS), vdd) != expected:
                wrong.add(cell)
    return len(wrong)


def mid_rail_nodes(slow, fast, accesses, vdd):
    """Storage nodes between 10% and 90% of vdd at t=0 and at each read window's start."""
    found = []
    starts = [0.0] + [window(access.cycle)[0] for access in accesses if access.operation == "read"]
    for start in starts:
        for row in range(ROWS):
            for column in range(COLUMNS):
                name = cell_node(row, column)
                if level(sample(slow, name, start), vdd) is None:
                    found.append((name, start))
        for bit in range(patterns.BITS):
            name = f"xmacro.xcore.out{bit}"
            if level(sample(fast, name, start), vdd) is None:
                found.append((name, start))
    return found


def bitline_shortfall_mv(slow, accesses, vdd):
    """Worst bitline below vdd at the rising edge that follows a write."""
    worst = 0.0
    for access in accesses:
        if access.operation != "write":
            continue
        _, edge = window(access.cycle)
        for column in range(COLUMNS):
            for side in ("bl", "blb"):
                worst = max(worst, vdd - sample(slow, f"xmacro.xcore.{side}{column}", edge))
    return 1000.0 * worst


def trim_code(fast, amplifier, vdd, time_ns):
    """Signed code of one amplifier; positive codes load the INP side."""
    magnitude = {}
    for side in ("p", "n"):
        bits = [level(sample(fast, f"xmacro.t{side}{amplifier}_{bit}", time_ns), vdd)
                for bit in range(TRIM_BITS)]
        if None in bits:
            raise MeasureError(f"trim bus t{side}{amplifier} is not at a full level")
        magnitude[side] = sum(value << bit for bit, value in enumerate(bits))
    if magnitude["p"] and magnitude["n"]:
        raise MeasureError(f"amplifier {amplifier} has units on both sides")
    return magnitude["p"] - magnitude["n"]


def crossing_ns(fast, name, threshold):
    time = trace(fast, "time")
    above = np.nonzero(trace(fast, name) > threshold)[0]
    if above.size == 0:
        raise MeasureError(f"{name} never crosses {threshold:.3f} V")
    return float(time[above[0]]) * 1e9


def code_errors(codes, planted):
    """Amplifiers whose code has the wrong sign for its planted offset, or is not larger
    than the code of an amplifier with a smaller planted offset."""
    wrong = set()
    for amplifier, (code, offset) in enumerate(zip(codes, planted)):
        if offset and (code > 0) != (offset > 0):
            wrong.add(amplifier)
        for other, (other_code, other_offset) in enumerate(zip(codes, planted)):
            if abs(offset) > abs(other_offset) and abs(code) <= abs(other_code):
                wrong.add(amplifier)
    return len(wrong)


def parse_planted(text):
    """Planted offsets, one for each amplifier, positive where it favours a 1; only sign and order count."""
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        raise MeasureError(f"planted offsets {text!r} are not numbers")
    if len(values) != patterns.BITS:
        raise MeasureError(f"{len(values)} planted offsets for {patterns.BITS} amplifiers")
    return values


def measure(directory, vdd, accesses, planted=None):
    log_text = check_log.read_log(directory)
    faults = check_log.faults(log_text)
    if faults:
        raise MeasureError("ngspice reported " + ", ".join(faults))
    fast = read_raw(os.path.join(directory, "function_fast.raw"))
    slow = read_raw(os.path.join(directory, "function_slow.raw"))

    mid_rail = mid_rail_nodes(slow, fast, accesses, vdd)
    if mid_rail:
        name, start = mid_rail[0]
        raise MeasureError(f"{len(mid_rail)} storage nodes at mid-rail, first {name} at {start} ns")

    stop = patterns.rising_edge_ns(patterns.last_cycle(accesses))
    figures = {
        "bit_errors": bit_errors(fast, accesses, vdd),
        "cell_errors": cell_errors(slow, accesses, vdd),
        "wordlines_high_max": most_high(fast, [f"xmacro.xcore.wl{row}" for row in range(ROWS)], vdd),
        "selects_high_max": most_high(fast, [f"xmacro.xcore.sel{column}" for column in range(4)], vdd),
        "bitline_shortfall_mv": bitline_shortfall_mv(slow, accesses, vdd),
        "ready_ns": crossing_ns(fast, "ready", vdd / 2),
    }
    codes = [trim_code(slow, amplifier, vdd, stop - SETTLE_NS) for amplifier in range(patterns.BITS)]
    for amplifier, code in enumerate(codes):
        figures[f"trim_code{amplifier}"] = code
    if planted:
        figures["code_errors"] = code_errors(codes, planted)
    return figures


def run_post(name, measure_run):
    """Measure a run folder named by signoff and print its figures; any fault exits non-zero."""
    directory = os.environ.get("SIGNOFF_DIR", "")
    if not directory:
        raise SystemExit(f"{name}: SIGNOFF_DIR is not set")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SystemExit(f"{name}: SIGNOFF_VDD is not set")
    print(f"{name}: reading {directory}", file=sys.stderr)
    try:
        figures = measure_run(directory, vdd)
    except (MeasureError, RawError, OSError) as error:
        raise SystemExit(f"{name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:g}")


SEQUENCES = {
    "function": patterns.function_sequence,
    "function_offsets": patterns.function_offsets_sequence,
}


def parse_arguments(arguments):
    """Sequence name and planted offsets from --sequence NAME and --planted LIST, in any order."""
    options = {"--sequence": "function", "--planted": None}
    remaining = list(arguments)
    while remaining:
        flag = remaining.pop(0)
        if flag not in options or not remaining:
            raise MeasureError(f"unknown or incomplete arguments {list(arguments)}")
        options[flag] = remaining.pop(0)
    if options["--sequence"] not in SEQUENCES:
        raise MeasureError(f"unknown sequence {options['--sequence']!r}")
    planted = parse_planted(options["--planted"]) if options["--planted"] is not None else None
    return SEQUENCES[options["--sequence"]], planted


def main():
    try:
        sequence, planted = parse_arguments(sys.argv[1:])
    except MeasureError as error:
        raise SystemExit(f"check_function: {error}")
    run_post("check_function",
             lambda directory, vdd: measure(directory, vdd, sequence(), planted))


if __name__ == "__main__":
    main()
