#!/usr/bin/env python3
"""Run times of signoff's simulations"""
import argparse
import os
import re
import sys
from collections import defaultdict

SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


def run_minutes(folder):
    """Minutes from a run's command file to the last file it wrote."""
    names = os.listdir(folder)
    commands = [name for name in names if name.endswith(".cmd")]
    if not commands:
        raise ValueError(f"{folder}: no command file, so the run's start is unknown")
    start = min(os.path.getmtime(os.path.join(folder, name)) for name in commands)
    end = max(os.path.getmtime(os.path.join(folder, name)) for name in names)
    return (end - start) / 60


def collect(spec_folder):
    """Minutes and run count for each bench and corner under one spec folder."""
    table = defaultdict(lambda: [0.0, 0])
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            folder = os.path.join(bench_folder, run)
            if not os.path.isdir(folder):
                continue
            match = SAMPLE.match(run)
            corner = match.group("corner") if match else run
            entry = table[(bench, corner)]
            entry[0] += run_minutes(folder)
            entry[1] += 1
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="signoff output folders, such as build/signoff/tatsensecal")
    arguments = parser.parse_args()

    rows = []
    try:
        for run in arguments.runs:
            spec_folder = os.path.join(run, "spec")
            if not os.path.isdir(spec_folder):
                raise ValueError(f"{run}: no spec folder")
            table = collect(spec_folder)
            if not table:
                raise ValueError(f"{run}: no simulation runs")
            name = os.path.basename(os.path.normpath(run))
            rows += [(name, bench, corner, minutes, count) for (bench, corner), (minutes, count) in table.items()]
    except (OSError, ValueError) as error:
        sys.exit(f"run_times: {error}")

    # print one row per bench and corner, then the total
    print("| Configuration | Bench | Corner | Runs | Minutes |")
    print("|---|---|---|---|---|")
    for name, bench, corner, minutes, count in rows:
        print(f"| {name} | {bench} | {corner} | {count} | {minutes:.1f} |")
    print(f"| all | | | {sum(row[4] for row in rows)} | {sum(row[3] for row in rows):.1f} |")


if __name__ == "__main__":
    main()
