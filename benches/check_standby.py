"""Standby bench measurements"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_function as cf  # noqa: E402
import check_log  # noqa: E402
import patterns  # noqa: E402
from rawfile import read_raw  # noqa: E402


def idle_window_ns(accesses):
    """The second half of the idle time after the clock stops."""
    stop = patterns.PERIOD_NS * patterns.last_cycle(accesses) + patterns.STANDBY_IDLE_NS
    return stop - patterns.STANDBY_IDLE_NS / 2, stop


def mean_current_na(vectors, start_ns, stop_ns):
    """Time-averaged current drawn from the supply (positive into the macro)."""
    time = cf.trace(vectors, "time")
    current = -cf.trace(vectors, "i(vsupply)")
    inside = (time >= start_ns * 1e-9) & (time <= stop_ns * 1e-9)
    if inside.sum() < 2:
        raise cf.MeasureError("the idle window is not simulated")
    segment_time, segment_current = time[inside], current[inside]
    charge = np.sum(0.5 * (segment_current[1:] + segment_current[:-1]) * np.diff(segment_time))
    return float(charge / (segment_time[-1] - segment_time[0])) * 1e9


def mid_rail_at(vectors, moment_ns, vdd):
    names = [cf.cell_node(row, column) for row in range(cf.ROWS) for column in range(cf.COLUMNS)]
    names += [f"xmacro.xcore.out{bit}" for bit in range(patterns.BITS)]
    return [name for name in names if cf.level(cf.sample(vectors, name, moment_ns), vdd) is None]


def written_errors(vectors, accesses, moment_ns, vdd):
    memory = cf.initial_memory()
    for access in accesses:
        for bit, cell in enumerate(cf.word_cells(access.address)):
            memory[cell] = (access.data >> bit) & 1
    return sum(1 for cell, value in memory.items()
               if cf.level(cf.sample(vectors, cf.cell_node(*cell), moment_ns), vdd) != value)


def measure(directory, vdd, accesses):
    faults = check_log.faults(check_log.read_log(directory))
    if faults:
        raise cf.MeasureError("ngspice reported " + ", ".join(faults))
    vectors = read_raw(os.path.join(directory, "standby.raw"))
    start, stop = idle_window_ns(accesses)
    mid_rail = mid_rail_at(vectors, start, vdd)
    if mid_rail:
        raise cf.MeasureError(f"{len(mid_rail)} storage nodes at mid-rail, first {mid_rail[0]}")
    return {
        "leakage_na": mean_current_na(vectors, start, stop),
        "cell_errors": written_errors(vectors, accesses, stop, vdd),
    }


def main():
    cf.run_post("check_standby", lambda directory, vdd: measure(directory, vdd, patterns.standby_sequence()))


if __name__ == "__main__":
    main()
