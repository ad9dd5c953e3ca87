#!/usr/bin/env python3
"""gm/ID tables of the kit's 1.8 V devices"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile

from corners import CORNERS, LIBRARY

# Input pair, latch and tail lengths, and the latch PMOS
DEVICES = [("nfet_01v8", 1.0, 0.15), ("nfet_01v8", 1.0, 0.30), ("nfet_01v8", 1.0, 0.50), ("pfet_01v8", 1.0, 0.15)]

STEP = 0.025


def deck(corner, kind, width, length, vds, vsb):
    process, vdd, temp = CORNERS[corner]
    sign = -1 if kind.startswith("p") else 1
    device = f"m.xm.msky130_fd_pr__{kind}"
    diffusion = 0.29
    return f"""* gm/ID sweep
.lib {LIBRARY} {process}
.temp {temp}
vd d 0 {sign * vds}
vg g 0 0
vb b 0 {-sign * vsb}
xm d g 0 b sky130_fd_pr__{kind} w={width} l={length} ad={diffusion * width:.4g} as={diffusion * width:.4g} pd={2 * (width + diffusion):.4g} ps={2 * (width + diffusion):.4g}
.save @{device}[gm] @{device}[id] @{device}[cgg]
.control
dc vg 0 {sign * vdd} {sign * STEP}
print @{device}[id] @{device}[gm] @{device}[cgg]
.endc
.end
"""


def parse(text):
    """Rows of (vgs, id, gm, cgg) from ngspice's print of a DC sweep."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and re.fullmatch(r"\d+", fields[0]):
            try:
                rows.append(tuple(abs(float(value)) for value in fields[1:]))
            except ValueError:
                continue
    if len(rows) < 10:
        raise SystemExit("gmid: ngspice printed no sweep")
    return rows


def sweep(corner, kind, width, length, vds, vsb):
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
        path = os.path.join(folder, "gmid.sp")
        with open(path, "w") as handle:
            handle.write(deck(corner, kind, width, length, vds, vsb))
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or re.search(r"(?i)error|singular matrix", done.stdout + done.stderr):
        raise SystemExit(f"gmid: ngspice failed for {kind} at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse(done.stdout)


def table(corner, kind, width, length, vds, vsb):
    lines = [f"{kind} W={width:g} L={length:g} at {corner}, |Vds|={vds:g} V, |Vsb|={vsb:g} V",
             f"{'|Vgs| V':>8} {'ID/W uA/um':>11} {'gm/ID 1/V':>10} {'fT GHz':>8}"]
    for vgs, current, gm, cgg in sweep(corner, kind, width, length, vds, vsb):
        if current <= 0 or cgg <= 0:
            continue
        density = current / width * 1e6
        if density < 0.01:
            continue
        # Keep every second point above 1 V, where the curves are flat
        if vgs > 1.0 + 1e-9 and round(vgs / STEP) % 4:
            continue
        lines.append(f"{vgs:8.3f} {density:11.4g} {gm / current:10.3g} {gm / (2 * math.pi * cgg) / 1e9:8.3g}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS), help="default: every corner")
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--vsb", type=float, default=0.0)
    parser.add_argument("--output", default="-")
    arguments = parser.parse_args()
    corners = arguments.corner or list(CORNERS)

    # Sweep each device at each corner
    blocks = []
    for corner in corners:
        for kind, width, length in DEVICES:
            print(f"gmid: {kind} W={width:g} L={length:g} at {corner}", file=sys.stderr)
            blocks.append(table(corner, kind, width, length, arguments.vds, arguments.vsb))

    text = "gm/ID tables, sky130 combined models\nWritten by tools/gmid.py; rerun it rather than editing this file.\n\n" + "\n\n".join(blocks) + "\n"
    if arguments.output == "-":
        sys.stdout.write(text)
    else:
        with open(arguments.output, "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main()
