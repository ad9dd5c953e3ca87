"""Sense amplifier offset and trim search"""
import os
import resource
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_log import faults  # noqa: E402

MAGNITUDE_BITS = 5
FULL_CODE = (1 << MAGNITUDE_BITS) - 1

# Codes of each side whose neighbours are compared for the step
STEP_CODES = (0, 1, 2, 3, 15, 16)

# Search span, the widest trim range (ss_cold) and 20 mV, and the resolution of every crossing
SPAN_V = 0.110
RESOLUTION_V = 0.2e-3

# A decision must sit outside 10% to 90% of vdd
LEVEL_LOW = 0.1
LEVEL_HIGH = 0.9

PERIOD = 5.5e-9
MAX_STEP = 100e-12

DECK = """* Sense amplifier offset
.include "{header}"
.include "{netlist}"

.param period={period} release=0.5n connect=0.6n disconnect=1.4n fire=1.5n width=2.5n edge=50p

* Bench drivers made of kit devices, the strength of buf_1 and buf_4
.subckt drive_small A Y VDD VSS
xfirst_p mid A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirst_n mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsecond_p Y mid VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_n Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends drive_small
.subckt drive_large A Y VDD VSS
xfirst_p mid A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_n mid A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xsecond_p Y mid VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsecond_n Y mid VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
.ends drive_large

* Supply the circuit
vdd vdd 0 {{vdd}}
vss vss 0 0

* Precharge until release and again after the firing
vpcb_src pcb_src 0 pwl(0 0 {{release}} 0 {{release+edge}} {{vdd}} {{fire+width+0.1n}} {{vdd}} {{fire+width+0.1n+edge}} 0 {{period}} 0) r=0
rpcb pcb_src pcb_in 100
xdrive_pcb pcb_in pcb vdd vss drive_large
cw_pcb pcb vss 4f

* Drive sense enable, with 42 fF for the other three amplifiers on it
vse_src se_src 0 pwl(0 0 {{fire}} 0 {{fire+edge}} {{vdd}} {{fire+width}} {{vdd}} {{fire+width+edge}} 0 {{period}} 0) r=0
rse se_src se_in 100
xdrive_se se_in se vdd vss drive_large
cw_se se vss 46f

* Drive the column select, write pulse and read levels
vhigh_src high_src 0 {{vdd}}
vlow_src low_src 0 0
xdrive_high high_src high vdd vss drive_small
xdrive_low low_src low vdd vss drive_small

* Load the selected bitline pair
* Each of the 16 cells adds 0.30 fF of wire and about 0.30 fF of access junction and overlap.
xprecharge bl blb pcb vdd precharge
cbl bl vss 9.6f
cblb blb vss 9.6f

* Set the bitlines to their levels through a switch that opens before SE rises
vcell_src cell 0 pwl(0 0 {{connect}} 0 {{connect+edge}} 1 {{disconnect}} 1 {{disconnect+edge}} 0 {{period}} 0) r=0
vtarget_bl target_bl 0 {{vdd}}
vtarget_blb target_blb 0 {{vdd}}
scell_bl bl target_bl cell 0 cellswitch
scell_blb blb target_blb cell 0 cellswitch
.model cellswitch sw vt=0.5 vh=0.1 ron=2k roff=1e12

* Select column 0 and hold the others at vdd
xmux bl vdd vdd vdd blb vdd vdd vdd high low low low low low dl dlb pcb vdd vss column_mux

* Drive the trim code
{code_sources}
* Load the amplifier with its output buffers
xsa dl dlb se high {tp} {tn} out dec vdd vss sense_amp
cload_out out vss 4.4f
cload_dec dec vss 4.2f

.ic v(out)=0 v(xsa.out_b)={{vdd}} v(dec)=0 v(xsa.dec_b)={{vdd}}
.end
"""


class SimulationError(Exception):
    pass


class CrossingNotFound(Exception):
    pass


def code_bits(code):
    """(TP bits, TN bits) of a signed code, bit 0 first. Positive codes load the INP side."""
    magnitude = abs(code)
    if magnitude > FULL_CODE:
        raise ValueError(f"code {code} is beyond the trim range")
    bits = [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)]
    none = [0] * MAGNITUDE_BITS
    return (bits, none) if code > 0 else (none, bits)


def trim_search(decide):
    """Signed code that the logic's search reaches. decide(code) gives the second decision of a trial at zero input."""
    side_p = decide(0)
    magnitude = 1 << (MAGNITUDE_BITS - 1)
    for bit in reversed(range(MAGNITUDE_BITS)):
        tested = 1 << bit
        if decide(magnitude if side_p else -magnitude) == side_p:
            magnitude |= tested >> 1
        else:
            magnitude = (magnitude & ~tested) | (tested >> 1)
    return magnitude if side_p else -magnitude


def find_crossing(decide, low, high, resolution):
    """Input differential where decide(differential) turns from 0 to 1, by bisection between low and high."""
    if not low < high:
        raise ValueError("the search needs low below high")
    if decide(low) or not decide(high):
        raise CrossingNotFound(f"no crossing between {low * 1e3:.1f} mV and {high * 1e3:.1f} mV")
    while high - low > resolution:
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def largest_step(offsets):
    """Largest change between codes that differ by one, from {code: offset}."""
    steps = [abs(offsets[code + 1] - offsets[code]) for code in offsets if code + 1 in offsets]
    if not steps:
        raise ValueError("no two adjacent codes were measured")
    return max(steps)


def needed_side(untrimmed):
    """+1 where the INP side needs units (an offset that favours 1), else -1."""
    return 1 if untrimmed < 0 else -1


def range_margin(untrimmed, full):
    """Shift at full code on the needed side, less the untrimmed offset's size."""
    return abs(full - untrimmed) - abs(untrimmed)


def read_value(text, name):
    """The number that ngspice printed as 'name = number'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise SimulationError(f"ngspice printed no value of {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"ngspice printed {name} = {found[-1]}, not a number") from None


def decision(level, vdd):
    """1 or 0 from a latch level; a level between 10% and 90% of vdd is an error."""
    if LEVEL_LOW * vdd < level < LEVEL_HIGH * vdd:
        raise SimulationError(f"the decision latch sits at {level:.3f} V, between logic levels")
    return int(level > vdd / 2)


class Amplifier:
    """One ngspice process that fires the amplifier at a code and input differential."""

    MARK = "offset-bench-done"

    def __init__(self, deck, log, vdd):
        self.vdd = vdd
        self.log = open(log, "w")
        self.trials = 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck], stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("save v(dec)")

    def command(self, text):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == self.MARK:
                break
            lines.append(line)
        else:
            raise SimulationError("ngspice stopped before it answered")
        output = "".join(lines)
        self.log.write(f"> {text}\n{output}")
        found = faults(output)
        if found:
            raise SimulationError("ngspice reported " + ", ".join(found))
        return output

    def decide(self, code, differential):
        """Second decision of two firings: 1 when the amplifier reads INP above INN."""
        tp, tn = code_bits(code)
        levels = [f"alter vtp{bit}_src dc={tp[bit] * self.vdd}" for bit in range(MAGNITUDE_BITS)]
        levels += [f"alter vtn{bit}_src dc={tn[bit] * self.vdd}" for bit in range(MAGNITUDE_BITS)]
        levels.append(f"alter vtarget_bl dc={self.vdd - max(0.0, -differential):.7f}")
        levels.append(f"alter vtarget_blb dc={self.vdd - max(0.0, differential):.7f}")
        self.command("\n".join(levels))
        output = self.command(f"tran 50p {2 * PERIOD} 0 {MAX_STEP}\nlet last = v(dec)[length(v(dec)) - 1]\nprint last\ndestroy all")
        self.trials += 1
        return decision(read_value(output, "last"), self.vdd)

    def offset(self, code, low, high):
        return find_crossing(lambda differential: self.decide(code, differential), low, high, RESOLUTION_V)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


def code_sources():
    lines = []
    for side in ("tp", "tn"):
        for bit in range(MAGNITUDE_BITS):
            lines.append(f"v{side}{bit}_src {side}{bit}_src 0 0")
            lines.append(f"r{side}{bit} {side}{bit}_src {side}{bit}_in 100")
            lines.append(f"xdrive_{side}{bit} {side}{bit}_in {side}{bit} vdd vss drive_small")
    return "\n".join(lines) + "\n"


def environment():
    names = ("CORNER", "VDD", "SEED", "HEADER", "NETLIST", "DIR")
    missing = [f"SIGNOFF_{name}" for name in names if f"SIGNOFF_{name}" not in os.environ]
    if missing:
        raise SystemExit("offset: " + ", ".join(missing) + " not set")
    told = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    for name in ("header", "netlist"):
        if not os.path.isfile(told[name]):
            raise SystemExit(f"offset: {told[name]} does not exist")
    try:
        told["vdd"] = float(told["vdd"])
    except ValueError:
        raise SystemExit(f"offset: SIGNOFF_VDD is {told['vdd']!r}, not a number") from None
    return told


def measure(amplifier, sampled):
    """Figures of one run, in mV."""
    span = SPAN_V

    # search the untrimmed offset, then run the logic's search
    untrimmed = amplifier.offset(0, -span, span)
    print(f"offset: untrimmed offset {untrimmed * 1e3:.2f} mV", flush=True)

    code = trim_search(lambda trial: amplifier.decide(trial, 0.0))
    print(f"offset: trim search reached code {code:+d}", flush=True)

    # bracket a crossing near its expected place first, to save trials
    def near(code, guess, width=0.015):
        try:
            return amplifier.offset(code, guess - width, guess + width)
        except CrossingNotFound:
            return amplifier.offset(code, -span, span)

    residual = near(code, 0.0)
    print(f"offset: residual {residual * 1e3:.2f} mV at code {code:+d}", flush=True)

    # measure the range on the side that the offset needs
    side = needed_side(untrimmed)
    full = amplifier.offset(side * FULL_CODE, -span, span)
    print(f"offset: {full * 1e3:.2f} mV at full code {side * FULL_CODE:+d}", flush=True)
    figures = {"residual_mv": abs(residual) * 1e3, "untrimmed_mv": abs(untrimmed) * 1e3,
               "range_margin_mv": range_margin(untrimmed, full) * 1e3}
    if sampled:
        return figures

    # compare neighbouring codes on both sides
    offsets = {0: untrimmed}
    for sign in (1, -1):
        previous = untrimmed
        for magnitude in STEP_CODES[1:]:
            trial = sign * magnitude
            guess = previous if magnitude - 1 in STEP_CODES else untrimmed + sign * abs(full - untrimmed) * magnitude / FULL_CODE
            offsets[trial] = near(trial, guess)
            previous = offsets[trial]
            print(f"offset: {offsets[trial] * 1e3:.2f} mV at code {trial:+d}", flush=True)
    sides = [{magnitude: offsets[sign * magnitude] for magnitude in STEP_CODES} for sign in (1, -1)]
    figures["step_mv"] = max(largest_step(side) for side in sides) * 1e3
    return figures


def main():
    told = environment()
    folder = told["dir"]
    os.makedirs(folder, exist_ok=True)
    tp = " ".join(f"tp{bit}" for bit in range(MAGNITUDE_BITS))
    tn = " ".join(f"tn{bit}" for bit in range(MAGNITUDE_BITS))
    deck = os.path.join(folder, "offset.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=os.path.abspath(told["header"]), netlist=os.path.abspath(told["netlist"]),
                                 period=PERIOD, code_sources=code_sources(), tp=tp, tn=tn))

    print(f"offset: corner {told['corner']}, seed {told['seed'] or 'none'}", flush=True)
    start = time.process_time()
    amplifier = Amplifier(deck, os.path.join(folder, "offset.log"), told["vdd"])
    try:
        figures = measure(amplifier, sampled=bool(told["seed"].strip()))
    except (SimulationError, CrossingNotFound) as error:
        raise SystemExit(f"offset: {error}; see {os.path.join(folder, 'offset.log')}")
    finally:
        amplifier.close()
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + time.process_time() - start
    print(f"offset: {amplifier.trials} trials in {used:.1f} s of CPU", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
