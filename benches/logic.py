"""Logic bench: the reset test of the logic and its co-simulation wrapper in Icarus"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tests/logic/reset_release_tb.sv", "rtl/tatsensecal_cosim.sv", "rtl/reset_sync.sv",
           "rtl/clock_gate.sv", "rtl/trim_search.sv", "rtl/cal_sequencer.sv", "rtl/tatsensecal_logic.sv"]
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")
VERDICT = re.compile(r"^LOGIC TEST (PASS|FAIL)")


def figures(text):
    """The bench's counts, which it prints only once it has run to its end."""
    found = {}
    verdict = None
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = int(match.group(2))
        elif VERDICT.match(line.strip()):
            verdict = VERDICT.match(line.strip()).group(1)
    if verdict is None or "watchdog" in text:
        raise ValueError("the logic test did not finish")
    if set(found) != {"failures", "unknown_outputs"}:
        raise ValueError("the logic test printed no counts")
    if (verdict == "PASS") != (found["failures"] == 0):
        raise ValueError("the logic test's verdict and its failure count disagree")
    return found


def main():
    directory = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "rtl")
    os.makedirs(directory, exist_ok=True)
    binary = os.path.join(directory, "reset_release_tb.vvp")
    print("logic: compiling the reset test", file=sys.stderr)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "reset_release_tb", "-o", binary]
                   + [os.path.join(ROOT, source) for source in SOURCES], check=True)
    print("logic: running it", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    with open(os.path.join(directory, "logic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"logic: vvp exited with {result.returncode}")
    try:
        counts = figures(result.stdout)
    except ValueError as error:
        raise SystemExit(f"logic: {error}")
    for name, value in counts.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
