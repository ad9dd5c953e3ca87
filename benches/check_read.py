"""Read bench measurements"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import check_function as cf  # noqa: E402
import check_log  # noqa: E402
import patterns  # noqa: E402
from rawfile import read_raw  # noqa: E402


def crossings(time, values, threshold, start, stop):
    """Times (s) where a trace crosses a threshold inside [start, stop], with their direction."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    found = []
    for index in inside[:-1]:
        before, after = values[index] - threshold, values[index + 1] - threshold
        if before == 0 or before * after < 0:
            fraction = before / (before - after) if before != after else 0.0
            found.append((time[index] + fraction * (time[index + 1] - time[index]), after > before))
    return found


def first_rise(vectors, name, threshold, start, stop):
    time = cf.trace(vectors, "time")
    for moment, rising in crossings(time, cf.trace(vectors, name), threshold, start, stop):
        if rising:
            return moment
    raise cf.MeasureError(f"{name} does not rise through {threshold:.3f} V in the window")


def access_ns(vectors, access, vdd):
    """Wordline rise to the last output bit that changes in a read; None if no bit changes."""
    start, stop = (value * 1e-9 for value in cf.window(access.cycle))
    row = patterns.word_row(access.address)
    wordline = first_rise(vectors, f"xmacro.xcore.wl{row}", vdd / 2, start, stop)
    time = cf.trace(vectors, "time")
    latest = None
    for bit in range(patterns.BITS):
        for moment, _ in crossings(time, cf.trace(vectors, f"q{bit}"), vdd / 2, start, stop):
            latest = moment if latest is None else max(latest, moment)
    if latest is None:
        return None
    if latest < wordline:
        raise cf.MeasureError(f"Q changes before the wordline rises in cycle {access.cycle}")
    return (latest - wordline) * 1e9


# supply sources of the read bench, one a block
SUPPLIES = ("decoder", "timer", "array", "column", "sense", "boundary", "output")


def energy_pj(vectors, access, vdd):
    """Charge from every block's supply over the read cycle, times the supply voltage."""
    start, stop = (value * 1e-9 for value in cf.window(access.cycle))
    time = cf.trace(vectors, "time")
    power = -vdd * sum(cf.trace(vectors, f"i(v{supply})") for supply in SUPPLIES)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise cf.MeasureError("the read cycle is not simulated")
    segment_time, segment_power = time[inside], power[inside]
    charge = np.sum(0.5 * (segment_power[1:] + segment_power[:-1]) * np.diff(segment_time))
    return float(charge) * 1e12


def differential_mv(vectors, access, vdd, positive, negative):
    """Smallest split over the word's bits when SE rises."""
    start, stop = (value * 1e-9 for value in cf.window(access.cycle))
    moment = first_rise(vectors, "xmacro.xcore.se", vdd / 2, start, stop) * 1e9
    splits = []
    for bit in range(patterns.BITS):
        splits.append(abs(cf.sample(vectors, positive(bit, access), moment)
                          - cf.sample(vectors, negative(bit, access), moment)))
    return 1000.0 * min(splits)


def bitline(side):
    def name(bit, access):
        return f"xmacro.xcore.{side}{patterns.COLUMNS_PER_BIT * bit + patterns.word_column(access.address)}"
    return name


def dataline(side):
    def name(bit, access):
        return f"xmacro.xcore.{side}{bit}"
    return name


def q_changes_before(vectors, cycle, vdd):
    """Output transitions before a cycle starts: calibration and writes must leave Q alone."""
    time = cf.trace(vectors, "time")
    stop = cf.window(cycle)[0] * 1e-9
    count = 0
    for bit in range(patterns.BITS):
        count += len(crossings(time, cf.trace(vectors, f"q{bit}"), vdd / 2, time[1], stop))
    return count


def measure(directory, vdd, accesses):
    faults = check_log.faults(check_log.read_log(directory))
    if faults:
        raise cf.MeasureError("ngspice reported " + ", ".join(faults))
    vectors = read_raw(os.path.join(directory, "read.raw"))

    mid_rail = cf.mid_rail_nodes(vectors, vectors, accesses, vdd)
    if mid_rail:
        name, start = mid_rail[0]
        raise cf.MeasureError(f"{len(mid_rail)} storage nodes at mid-rail, first {name} at {start} ns")

    reads = [access for access in accesses if access.operation == "read"]
    times = [access_ns(vectors, access, vdd) for access in reads]
    if times[-1] is None:
        raise cf.MeasureError("the last read, of data opposite to the one before, changes no output")
    last = reads[-1]
    return {
        "access_ns": max(value for value in times if value is not None),
        "energy_pj": energy_pj(vectors, last, vdd),
        "dv_bl_mv": differential_mv(vectors, last, vdd, bitline("bl"), bitline("blb")),
        "dv_dl_mv": differential_mv(vectors, last, vdd, dataline("dl"), dataline("dlb")),
        "bit_errors": cf.bit_errors(vectors, accesses, vdd),
        "q_changes_before_reads": q_changes_before(vectors, reads[0].cycle, vdd),
    }


def main():
    cf.run_post("check_read", lambda directory, vdd: measure(directory, vdd, patterns.read_sequence()))


if __name__ == "__main__":
    main()
