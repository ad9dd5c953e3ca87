"""ngspice log check"""
import os
import re
import sys

# ngspice's words for an operating point or a time step that it did not solve
FAULTS = [
    ("singular matrix", re.compile(r"singular matrix", re.I)),
    ("gmin stepping failed", re.compile(r"gmin stepping failed", re.I)),
    ("source stepping failed", re.compile(r"source stepping failed", re.I)),
    ("transient operating point", re.compile(r"transient op(erating point)? started", re.I)),
    ("time step too small", re.compile(r"timestep too small", re.I)),
    ("no convergence", re.compile(r"(no convergence|iteration limit reached)", re.I)),
    ("missing model", re.compile(r"could not find a valid modelname", re.I)),
]


def faults(text):
    """Names of the solver faults that a log reports, in the order of FAULTS."""
    return [name for name, pattern in FAULTS if pattern.search(text)]


def read_log(directory):
    path = os.path.join(directory, "run.log")
    if not os.path.isfile(path):
        raise SystemExit(f"check_log: no run log at {path}")
    with open(path, errors="replace") as handle:
        text = handle.read()
    if not text.strip():
        raise SystemExit(f"check_log: run log {path} is empty")
    return text


def main():
    directory = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not directory:
        raise SystemExit("check_log: SIGNOFF_DIR is not set and no folder was given")
    found = faults(read_log(directory))
    if found:
        raise SystemExit("check_log: ngspice reported " + ", ".join(found))
    print("check_log: no solver fault in run.log")


if __name__ == "__main__":
    main()
