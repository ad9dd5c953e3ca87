#!/usr/bin/env python3
"""Crossing runs"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import run_times

CONFIG = "crossings/crossings.toml"
OUT = "build/crossings"

# crossings of the specification's ranges, named in crossings/crossings.toml
CROSSINGS = ["ff_hot_low", "fs_cold_low", "fs_cold_high", "fs_hot_low", "fs_hot_high",
             "sf_cold_low", "sf_cold_high", "sf_hot_high", "ff_cap_high", "ss_cap_low"]

# each block's shortest bench; the read bench is the shortest run of the whole macro with writes
BENCHES = {
    "snm": ["--samples", "20"],
    "decoder": [],
    "column": [],
    "sense": [],
    "offset": ["--samples", "5"],
    "read": [],
}

# cases named by the design review, each a bench at a corner with its own settings
SPECIAL = [
    ("read", "ss_cold", ["--at", "planted_ff=40"], "read with every code driven to full scale"),
    ("plates", "ff_hot", ["--schematic"], "trim plates after calibration and 64 idle cycles"),
    ("plates", "ss_hot", ["--schematic"], "trim plates after calibration and 64 idle cycles"),
]

def run(bench, corner, options, label):
    """One signoff sim run in its own folder, with what it printed and the minutes of its simulations."""
    name = f"{bench}_{corner}" + ("_" + "_".join(re.sub(r"\W", "", item) for item in options) if options else "")
    folder = os.path.join(OUT, name)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", folder, "-j", "1"] + options
    start = time.time()
    result = subprocess.run(command, capture_output=True, text=True)

    # take the minutes of each one-thread simulation from its logs; the pool's threads share one
    # process, so the process's child CPU time cannot be split between them
    try:
        minutes = sum(entry[0] for entry in run_times.collect(os.path.join(folder, "spec")).values())
    except (OSError, ValueError):
        minutes = float("nan")
    with open(os.path.join(OUT, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    item = {"name": name, "bench": bench, "corner": corner, "label": label, "code": result.returncode,
            "output": result.stdout.strip(), "wall": time.time() - start,
            "minutes": minutes}
    with open(os.path.join(OUT, name + ".json"), "w") as handle:
        json.dump(item, handle)
    return item


def summary(results):
    lines = ["Crossing runs, written by tools/crossings.py", ""]
    for item in results:
        state = "" if item["code"] == 0 else f", signoff sim exited {item['code']}"
        lines.append(f"== {item['bench']} at {item['corner']} ({item['label']}), "
                     f"{item['minutes']:.1f} minutes{state}")
        lines.append(item["output"])
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--only", help="run these benches only, separated by commas")
    arguments = parser.parse_args()
    os.makedirs(OUT, exist_ok=True)

    plan = [(bench, corner, options, "crossing") for bench, options in BENCHES.items() for corner in CROSSINGS]
    plan += SPECIAL
    if arguments.only:
        chosen = arguments.only.split(",")
        unknown = [bench for bench in chosen if bench not in BENCHES and bench not in [item[0] for item in SPECIAL]]
        if unknown:
            sys.exit("crossings: no such bench: " + ", ".join(unknown))
        plan = [item for item in plan if item[0] in chosen]

    # start the longest benches first
    order = ["read", "decoder", "offset", "plates", "snm", "column", "sense"]
    plan.sort(key=lambda item: order.index(item[0]))
    print(f"crossings: {len(plan)} runs on {arguments.jobs} workers", flush=True)

    results = []
    with ThreadPoolExecutor(arguments.jobs) as pool:
        for item in pool.map(lambda entry: run(*entry), plan):
            verdict = "finished" if item["code"] == 0 else f"exited {item['code']}"
            print(f"crossings: {item['name']} {verdict}, {item['minutes']:.1f} minutes", flush=True)
            results.append(item)

    # gather this call's runs and any earlier call's, so that runs split by --only make one summary
    names = {item["name"] for item in results}
    for entry in sorted(os.listdir(OUT)):
        if entry.endswith(".json") and entry[:-5] not in names:
            with open(os.path.join(OUT, entry)) as handle:
                results.append(json.load(handle))
    results.sort(key=lambda item: (order.index(item["bench"]), item["name"]))
    text = summary(results)
    with open(os.path.join(OUT, "summary.txt"), "w") as handle:
        handle.write(text)
    print(text)
    failed = [item["name"] for item in results if item["code"] != 0]
    if failed:
        print("crossings: signoff sim failed in " + ", ".join(failed), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
