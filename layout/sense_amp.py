"""Sense amplifier layout"""

import argparse
import math
import os

import gdstk

# Amplifier devices of circuit/sense_amp.spice: kind, total width, length, fingers, drain, gate, source
AMPLIFIER = {
    "input_p": ("n", 8.0, 0.3, 4, "integrate_p", "INP", "tail"),
    "input_n": ("n", 8.0, 0.3, 4, "integrate_n", "INN", "tail"),
    "tail": ("n", 0.84, 1.5, 2, "tail", "SE", "VSS"),
    "reset_ip": ("p", 0.84, 0.15, 1, "integrate_p", "SE", "VDD"),
    "reset_in": ("p", 0.84, 0.15, 1, "integrate_n", "SE", "VDD"),
    "se_inv_p": ("p", 0.84, 0.15, 2, "se_b", "SE", "VDD"),
    "se_inv_n": ("n", 0.42, 0.15, 1, "se_b", "SE", "VSS"),
    "latch_tail": ("p", 2.0, 0.15, 2, "latch_top", "se_b", "VDD"),
    "latch_pp": ("p", 1.0, 0.3, 1, "latch_p", "latch_n", "latch_top"),
    "latch_pn": ("p", 1.0, 0.3, 1, "latch_n", "latch_p", "latch_top"),
    "latch_np": ("n", 1.0, 0.3, 1, "latch_p", "latch_n", "VSS"),
    "latch_nn": ("n", 1.0, 0.3, 1, "latch_n", "latch_p", "VSS"),
    "release_p": ("n", 0.5, 0.3, 1, "latch_p", "integrate_p", "VSS"),
    "release_n": ("n", 0.5, 0.3, 1, "latch_n", "integrate_n", "VSS"),
    "sense_pp": ("p", 0.84, 0.15, 1, "sense_pb", "latch_p", "VDD"),
    "sense_pn": ("n", 0.42, 0.15, 1, "sense_pb", "latch_p", "VSS"),
    "sense_np": ("p", 0.84, 0.15, 1, "sense_nb", "latch_n", "VDD"),
    "sense_nn": ("n", 0.42, 0.15, 1, "sense_nb", "latch_n", "VSS"),
    "decide_pp": ("p", 0.84, 0.15, 1, "decide_p", "sense_pb", "VDD"),
    "decide_pn": ("n", 0.42, 0.15, 1, "decide_p", "sense_pb", "VSS"),
    "decide_np": ("p", 0.84, 0.15, 1, "decide_n", "sense_nb", "VDD"),
    "decide_nn": ("n", 0.42, 0.15, 1, "decide_n", "sense_nb", "VSS"),
    "dec_pa": ("p", 1.68, 0.15, 1, "dec_mid", "dec_b", "VDD"),
    "dec_pb": ("p", 1.68, 0.15, 1, "DEC", "decide_n", "dec_mid"),
    "dec_na": ("n", 0.42, 0.15, 1, "DEC", "decide_n", "VSS"),
    "dec_nb": ("n", 0.42, 0.15, 1, "DEC", "dec_b", "VSS"),
    "decb_pa": ("p", 1.68, 0.15, 1, "decb_mid", "DEC", "VDD"),
    "decb_pb": ("p", 1.68, 0.15, 1, "dec_b", "decide_p", "decb_mid"),
    "decb_na": ("n", 0.42, 0.15, 1, "dec_b", "decide_p", "VSS"),
    "decb_nb": ("n", 0.42, 0.15, 1, "dec_b", "DEC", "VSS"),
    "set_pa": ("p", 0.42, 0.15, 1, "set_b", "decide_p", "VDD"),
    "set_pb": ("p", 0.42, 0.15, 1, "set_b", "RD", "VDD"),
    "set_na": ("n", 0.84, 0.15, 1, "set_b", "decide_p", "set_mid"),
    "set_nb": ("n", 0.84, 0.15, 1, "set_mid", "RD", "VSS"),
    "clear_pa": ("p", 0.42, 0.15, 1, "clear_b", "decide_n", "VDD"),
    "clear_pb": ("p", 0.42, 0.15, 1, "clear_b", "RD", "VDD"),
    "clear_na": ("n", 0.84, 0.15, 1, "clear_b", "decide_n", "clear_mid"),
    "clear_nb": ("n", 0.84, 0.15, 1, "clear_mid", "RD", "VSS"),
    "out_pa": ("p", 0.84, 0.15, 1, "OUT", "set_b", "VDD"),
    "out_pb": ("p", 0.84, 0.15, 1, "OUT", "out_b", "VDD"),
    "out_na": ("n", 0.84, 0.15, 1, "OUT", "set_b", "out_mid"),
    "out_nb": ("n", 0.84, 0.15, 1, "out_mid", "out_b", "VSS"),
    "outb_pa": ("p", 0.42, 0.15, 1, "out_b", "clear_b", "VDD"),
    "outb_pb": ("p", 0.42, 0.15, 1, "out_b", "OUT", "VDD"),
    "outb_na": ("n", 0.42, 0.15, 1, "out_b", "clear_b", "outb_mid"),
    "outb_nb": ("n", 0.42, 0.15, 1, "outb_mid", "OUT", "VSS"),
}

# Trim array devices of circuit/trim_array.spice, drawn once for each side
TRIM = {
    "b0_inv_p": ("p", 0.42, 0.15, 1, "b0b", "B0", "VDD"),
    "b0_inv_n": ("n", 0.42, 0.15, 1, "b0b", "B0", "VSS"),
    "pass0": ("p", 0.42, 0.15, 1, "top0", "b0b", "bottom0"),
    "follow0": ("p", 0.42, 0.15, 1, "top0", "B0", "NODE"),
    "ground0": ("n", 0.42, 0.15, 1, "bottom0", "b0b", "VSS"),
    "switch1": ("n", 0.42, 0.15, 1, "plate1", "B1", "VSS"),
    "follow1": ("p", 0.42, 0.15, 1, "plate1", "B1", "NODE"),
    "switch2": ("n", 0.42, 0.15, 1, "plate2", "B2", "VSS"),
    "follow2": ("p", 0.42, 0.15, 1, "plate2", "B2", "NODE"),
    "switch3": ("n", 0.84, 0.15, 1, "plate3", "B3", "VSS"),
    "follow3": ("p", 0.42, 0.15, 1, "plate3", "B3", "NODE"),
    "switch4": ("n", 1.68, 0.15, 1, "plate4", "B4", "VSS"),
    "follow4": ("p", 0.42, 0.15, 1, "plate4", "B4", "NODE"),
}

# Capacitors, drawn sides in um: trim unit, base capacitor on each integration node
UNIT_SIDE = 1.0
BASE_SIDE = 2.1

# Trim units of the INP side, one string per array column from the outside in, bottom row first.
# 0b and 0t are the two series halves of bit 0, "." is a dummy; a ring of dummies is added around.
UNITS = ["0t 0b . .", "1 2 2 .", "4 4 4 4", "3 3 3 3", "4 4 4 4"]
UNIT_COUNT = {"0b": 1, "0t": 1, "1": 1, "2": 2, "3": 4, "4": 8}

# Switch slices under the array: NMOS strip, PMOS strip, and the array column (0 is the outer dummy column)
# whose lane the first column of the slice sits under, with its offset in um
SLICES = [
    ([], ["b0_inv_p"], 1, -1.35),
    (["ground0", "b0_inv_n"], ["pass0", "follow0"], 1, 0.0),
    (["switch1", "switch2"], ["follow1", "follow2"], 2, -0.45),
    (["switch4"], ["follow4"], 3, 0.0),
    (["switch3"], ["follow3"], 4, 0.0),
]

# Amplifier slots, each an NMOS row part under a PMOS row part; a number is extra space in um before the
# next strip. CENTRE is drawn as written, across the axis: the two NOR gates of the decision latch flank
# the latch, each on the side of the decision that drives it. HALF is the INP half from the axis outward,
# and the INN half is its mirror image with every device replaced by its twin.
CENTRE = [
    ([["dummy", "input_p", "input_p", "input_n", "input_n", "dummy"]], [["latch_tail"]]),
    ([["decb_nb", "decb_na"]], [["decb_pa", "decb_pb"]]),
    ([["dummy", "latch_np", "latch_nn", "dummy"]], [["dummy", "latch_pp", "latch_pn", "dummy"]]),
    ([["dec_na", "dec_nb"]], [["dec_pb", "dec_pa"]]),
    ([["dummy", "input_n", "input_n", "input_p", "input_p", "dummy"]], [["latch_tail"]]),
]
HALF = [
    ([["tail"], ["release_p"]], [0.9, ["reset_ip"], ["se_inv_p"]]),
    ([["sense_pn"]], [["sense_pp"]]),
    ([["decide_pn"]], [["decide_pp"]]),
    ([["set_na", "set_nb"]], [["set_pa", "set_pb"]]),
    ([["out_na", "out_nb"]], [["out_pa", "out_pb"]]),
    ([["se_inv_n"]], []),
]
TWINS = {
    "input_p": "input_n", "tail": "tail", "release_p": "release_n", "latch_np": "latch_nn",
    "sense_pn": "sense_nn", "decide_pn": "decide_nn", "dec_na": "decb_na", "dec_nb": "decb_nb",
    "set_na": "clear_na", "set_nb": "clear_nb", "out_na": "outb_na", "out_nb": "outb_nb", "se_inv_n": None,
    "latch_pp": "latch_pn", "latch_tail": "latch_tail", "reset_ip": "reset_in", "se_inv_p": "se_inv_p",
    "sense_pp": "sense_np", "decide_pp": "decide_np", "set_pa": "clear_pa", "set_pb": "clear_pb",
    "dec_pa": "decb_pa", "dec_pb": "decb_pb", "out_pa": "outb_pa", "out_pb": "outb_pb",
}
UNCONTACTED = {"dec_mid", "decb_mid", "set_mid", "clear_mid", "out_mid", "outb_mid"}

# The integration nodes run on a pair of met3 lines over the NMOS row instead of channel tracks. Each node
# takes the lower line on its own side of the axis and the upper line on the other, so that the two halves
# see mirror images of each other.
LINES = ("integrate_p", "integrate_n")

# The inputs float while the amplifier fires, so they take adjacent tracks between two VSS shields and no
# switching net runs beside either of them.
SHIELDED = ("INP", "INN")
PORTS = ["INP", "INN", "SE", "RD"] + [f"TP{bit}" for bit in range(5)] + [f"TN{bit}" for bit in range(5)] \
    + ["OUT", "DEC", "VDD", "VSS"]

# Layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LI, MCON, MET1, VIA1 = (93, 44), (94, 20), (67, 20), (67, 44), (68, 20), (68, 44)
MET2, VIA2, MET3, VIA3, MET4, CAPM = (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
MET1_LABEL = (68, 5)

# Pitches and clearances in um
GATE_GAP = 0.065          # licon to gate
STACK_GAP = 0.21          # diffusion between two gates without a contact
DIFF_END = 0.145          # end contact centre to diffusion edge
STRIP_GAP = 0.5
TRACK_PITCH = 0.5
COLUMN_PITCH = 2.5        # trim array, 1.48 um between separate bottom plates in Magic's rules
ROW_PITCH = 2.85          # trim array, room for the via tab under each unit
LANE = 0.45               # lane offset of a bottom plate's via from the column centre
AXIS_GAP = 1.5

cell = None


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, half_x, half_y=None):
    x, y = snap(x), snap(y)
    box(layer, x - half_x, y - (half_x if half_y is None else half_y), x + half_x, y + (half_x if half_y is None else half_y))


# Contact and via stacks
def mcon(x, y):
    square(MCON, x, y, 0.085)
    square(MET1, x, y, 0.13, 0.18)


def via1(x, y, upright=False):
    """Via between met1 and met2; the met1 pad lies along a track unless upright."""
    square(VIA1, x, y, 0.075)
    square(MET1, x, y, *((0.13, 0.18) if upright else (0.18, 0.13)))
    square(MET2, x, y, 0.13, 0.18)


def via2(x, y, landing=False):
    """Via between met2 and met3; a landing gets a met3 pad of the least area, a plate's tab a small one."""
    square(VIA2, x, y, 0.1)
    square(MET2, x, y, 0.14, 0.185)
    square(MET3, x, y, 0.25 if landing else 0.165)


def via3(x, y):
    square(VIA3, x, y, 0.1)
    square(MET3, x, y, 0.25)
    square(MET4, x, y, 0.25)


def poly_contact(x, y):
    square(POLY, x, y, 0.165, 0.135)
    square(LICON, x, y, 0.085)
    square(LI, x, y, 0.165, 0.115)
    square(MCON, x, y, 0.085)


def diffusion_contacts(x, bottom, top):
    """Licons up a source or drain, with their li; returns the centres of the bottom and top ones."""
    count = max(1, int((top - bottom - 0.29) / 0.34 + 1e-9) + 1)
    first = (bottom + top) / 2 - (count - 1) * 0.17
    for index in range(count):
        square(LICON, x, first + index * 0.34, 0.085)
    last = first + (count - 1) * 0.34
    box(LI, x - 0.085, min(first - 0.165, (first + last) / 2 - 0.2), x + 0.085, max(last + 0.165, (first + last) / 2 + 0.2))
    return snap(first), snap(last)


def tap_strip(kind, x0, x1, y0):
    """Substrate or well tap 0.34 um tall with its li and met1 rail."""
    box(TAP, x0, y0, x1, y0 + 0.34)
    box(PSDM if kind == "n" else NSDM, x0 - 0.125, y0 - 0.15, x1 + 0.125, y0 + 0.465)
    box(LI, x0, y0, x1, y0 + 0.34)
    count = int((x1 - x0 - 0.41) / 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    for index in range(count):
        square(LICON, start + index * 0.36, y0 + 0.17, 0.085)
        square(MCON, start + index * 0.36, y0 + 0.17, 0.085)


# Strips of diffusion
def device(name):
    return AMPLIFIER.get(name) or TRIM[name.split(":")[1]]


def terminals_of(tokens):
    """Nets between and beside the gates of a strip, found by walking it from its first real device."""
    first = next(index for index, token in enumerate(tokens) if token != "dummy")
    kind, width, length, fingers, drain, gate, source = device(tokens[first])
    for start in (source, drain):
        nets = [None] * (len(tokens) + 1)
        nets[first] = start
        try:
            for index in range(first, len(tokens)):
                if tokens[index] == "dummy":
                    nets[index + 1] = nets[index]
                    continue
                terminals = device(tokens[index])
                if nets[index] not in (terminals[4], terminals[6]):
                    raise ValueError
                nets[index + 1] = terminals[4] if nets[index] == terminals[6] else terminals[6]
        except ValueError:
            continue
        for index in range(first - 1, -1, -1):
            nets[index] = nets[index + 1]
        return [trim_net(net, tokens[first]) for net in nets]
    raise SystemExit(f"sense_amp layout: strip {tokens} does not chain")


def trim_net(net, token):
    """Net of a trim device on its side: NODE and B0..B4 become the amplifier's nets."""
    if ":" not in token or net in ("VDD", "VSS"):
        return net
    side = token.split(":")[0]
    if net == "NODE":
        return f"integrate_{side}"
    if net.startswith("B"):
        return f"T{side.upper()}{net[1]}"
    return f"{net}_{side}"


def strip_shape(tokens, nets):
    """Contact columns and gate centres of a strip, from its left diffusion edge."""
    real = next(token for token in tokens if token != "dummy")
    length = device(real)[2]
    columns, gates = [], []
    cursor = DIFF_END
    columns.append((cursor, nets[0]))
    cursor += 0.085 + GATE_GAP
    for index, token in enumerate(tokens):
        gates.append((cursor + length / 2, token))
        cursor += length
        net = nets[index + 1]
        if net in UNCONTACTED:
            cursor += STACK_GAP
        else:
            columns.append((cursor + GATE_GAP + 0.085, net))
            cursor += 2 * (GATE_GAP + 0.085)
    width = columns[-1][0] + DIFF_END
    return columns, gates, length, width


def strip_width(tokens):
    widths = {device(token)[1] / device(token)[3] for token in tokens if token != "dummy"}
    if len(widths) != 1:
        raise SystemExit(f"sense_amp layout: strip {tokens} mixes widths {sorted(widths)}")
    return widths.pop()


class Strip:
    """A strip placed in a row: nets, shape and position."""

    def __init__(self, kind, tokens, nets, x0):
        self.kind, self.tokens, self.nets = kind, tokens, nets
        self.columns, self.gates, self.length, self.width = strip_shape(tokens, nets)
        self.x0 = x0
        self.w = strip_width(tokens)

    def gate_net(self, token, index):
        """A dummy's gate is tied to its own diffusion, so that LVS drops it."""
        if token == "dummy":
            return self.nets[index]
        return trim_net(device(token)[5], token)


def mirrored(strip_tokens, nets):
    tokens = [token if token == "dummy" else TWINS[token] for token in reversed(strip_tokens)]
    return tokens, [NET_TWINS.get(net, net) for net in reversed(nets)]


def net_twins():
    twins = {"VDD": "VDD", "VSS": "VSS"}
    for left, right in TWINS.items():
        if right is None:
            continue
        for a, b in zip(AMPLIFIER[left][4:], AMPLIFIER[right][4:]):
            if twins.get(a, b) != b:
                raise SystemExit(f"sense_amp layout: {left} and {right} disagree on the twin of {a}")
            twins[a], twins[b] = b, a
    for name in ["NODE", "b0b", "top0", "bottom0"] + [f"plate{bit}" for bit in range(1, 5)] + [f"B{bit}" for bit in range(5)]:
        twins[trim_net(name, "p:x")], twins[trim_net(name, "n:x")] = trim_net(name, "n:x"), trim_net(name, "p:x")
    return twins


NET_TWINS = net_twins()


def check_counts():
    drawn = {}
    for part, mirror in ((CENTRE, False), (HALF, True)):
        for rows in part:
            for strip in rows[0] + rows[1]:
                for token in strip if isinstance(strip, list) else []:
                    for name in (token, TWINS.get(token)) if mirror else (token,):
                        if name:
                            drawn[name] = drawn.get(name, 0) + 1
    for name, (kind, width, length, fingers, *nets) in AMPLIFIER.items():
        if drawn.get(name, 0) != fingers:
            raise SystemExit(f"sense_amp layout: {name} has {fingers} fingers, {drawn.get(name, 0)} drawn")
    placed = sorted(token for slice_ in SLICES for token in slice_[0] + slice_[1])
    if placed != sorted(TRIM):
        raise SystemExit(f"sense_amp layout: the slices hold {placed}, the trim array {sorted(TRIM)}")
    units = {}
    for column in UNITS:
        for unit in column.split():
            units[unit] = units.get(unit, 0) + 1
    units.pop(".", None)
    if units != UNIT_COUNT:
        raise SystemExit(f"sense_amp layout: the array holds {units}, the trim array {UNIT_COUNT}")


def gate_shift(strip, index):
    """Stubs of a series pair move apart, so that their contacts clear each other."""
    if strip.nets[index] in UNCONTACTED:
        return 0.15
    if strip.nets[index + 1] in UNCONTACTED:
        return -0.15
    return 0.0


def draw_strip(strip, bottom, facing):
    """Diffusion, gates and contacts of a strip; its contacts and gates are wired on the side it faces.

    Returns the met2 stubs (net, x, y of the contact nearest that side) and poly stubs (net, x, y where the stub starts)."""
    x0, top = strip.x0, snap(bottom + strip.w)
    box(DIFF, x0, bottom, x0 + strip.width, top)
    metal, poly = [], []
    for x, net in strip.columns:
        first, last = diffusion_contacts(x + x0, bottom, top)
        metal.append((net, snap(x + x0), last if facing == "up" else first))
    edge, step = (top + 0.13, 1) if facing == "up" else (bottom - 0.13, -1)
    for index, (x, token) in enumerate(strip.gates):
        xg = snap(x + x0)
        box(POLY, xg - strip.length / 2, bottom - 0.13, xg + strip.length / 2, top + 0.13)
        shift, start = gate_shift(strip, index), edge
        if shift:
            box(POLY, min(xg, xg + shift) - 0.075, edge, max(xg, xg + shift) + 0.075, edge + step * 0.17)
            start = edge + step * 0.17
        poly.append((strip.gate_net(token, index), snap(xg + shift), snap(start)))
    return metal, poly


def check_strip(strip):
    for index, token in enumerate(strip.tokens):
        if token == "dummy":
            continue
        terminals = {trim_net(device(token)[4], token), trim_net(device(token)[6], token)}
        if {strip.nets[index], strip.nets[index + 1]} != terminals:
            raise SystemExit(f"sense_amp layout: {token} sits between {strip.nets[index]} and {strip.nets[index + 1]}")


def slot_strips(slot, mirror):
    """Strips of a slot for each row; a mirrored slot holds the twins, reversed."""
    rows = []
    for kind, strips in zip("np", slot):
        made = []
        for tokens in strips:
            if isinstance(tokens, (int, float)):
                made.append(tokens)
                continue
            nets = terminals_of(tokens)
            if mirror:
                if TWINS[next(token for token in tokens if token != "dummy")] is None:
                    continue
                tokens, nets = mirrored(tokens, nets)
            made.append(Strip(kind, tokens, nets, 0.0))
        rows.append(made)
    return rows


def row_width(strips):
    placed = [strip for strip in strips if isinstance(strip, Strip)]
    return sum(strip.width for strip in placed) + STRIP_GAP * max(len(placed) - 1, 0) \
        + sum(space for space in strips if not isinstance(space, Strip))


def place_amplifier():
    """Every strip with its x: the centre slots across the axis, then the halves outward."""
    strips = []
    centre = [slot_strips(slot, False) for slot in CENTRE]
    widths = [max(row_width(n), row_width(p)) for n, p in centre]
    total = sum(widths) + STRIP_GAP * (len(widths) - 1)
    cursor = -total / 2
    for rows, width in zip(centre, widths):
        for row in rows:
            x = cursor + (width - row_width(row)) / 2
            for strip in row:
                if not isinstance(strip, Strip):
                    x += strip
                    continue
                strip.x0 = snap(x)
                x += strip.width + STRIP_GAP
                strips.append(strip)
        cursor += width + STRIP_GAP
    inner = total / 2 + STRIP_GAP
    for slot in HALF:
        left, right = slot_strips(slot, False), slot_strips(slot, True)
        for row in left:
            x = -inner
            for strip in row:
                if not isinstance(strip, Strip):
                    x -= strip
                    continue
                strip.x0 = snap(x - strip.width)
                x -= strip.width + STRIP_GAP
                strips.append(strip)
        for row in right:
            x = inner
            for strip in row:
                if not isinstance(strip, Strip):
                    x += strip
                    continue
                strip.x0 = snap(x)
                x += strip.width + STRIP_GAP
                strips.append(strip)
        inner += max(row_width(row) for row in left) + STRIP_GAP
    for strip in strips:
        check_strip(strip)
    return strips


def pack_tracks(features, stack=(), stack_span=None):
    """Left-edge packing of the nets onto tracks, bottom up, twins on one track.

    A net reached from the NMOS row near where another net is reached from the PMOS row on the same layer
    must lie below it, so that the two stubs never meet. The nets of stack take consecutive tracks, in order."""
    spans = {}
    for net, x, side, layer in features:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in stack:
        spans[net] = stack_span
    apart = lambda a, b: spans[a][1] + 0.8 < spans[b][0] or spans[b][1] + 0.8 < spans[a][0]
    group_of, groups = {}, []
    if stack:
        for net in stack:
            group_of[net] = 0
        groups.append(list(stack))
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        if net in group_of:
            continue
        twin = NET_TWINS.get(net)
        group = [net] + ([twin] if twin and twin != net and twin in spans and twin not in group_of and apart(net, twin) else [])
        for name in group:
            group_of[name] = len(groups)
        groups.append(group)
    height = lambda index: len(stack) if stack and index == 0 else 1
    clearance = {"metal": 0.4, "poly": 0.55}
    under = {index: set() for index in range(len(groups))}
    for net_a, x_a, side_a, layer_a in features:
        for net_b, x_b, side_b, layer_b in features:
            if side_a == "n" and side_b == "p" and layer_a == layer_b and group_of[net_a] != group_of[net_b] \
                    and abs(x_a - x_b) < clearance[layer_a]:
                under[group_of[net_b]].add(group_of[net_a])
    tracks, top_of, occupied, level = {}, {}, {}, 0
    while len(top_of) < len(groups):
        ready = sorted((index for index in range(len(groups))
                        if index not in top_of and all(top_of.get(below, math.inf) < level for below in under[index])),
                       key=lambda index: min(spans[net][0] for net in groups[index]))
        if not ready and all(top < level for top in top_of.values()):
            cycle = sorted(net for index in range(len(groups)) if index not in top_of for net in groups[index])
            raise SystemExit(f"sense_amp layout: no track order exists for {cycle}; move a strip")
        for index in ready:
            extents = [spans[net] for net in groups[index]]
            levels = range(level, level + height(index))
            if all(high + 0.8 < low2 or high2 + 0.8 < low
                   for step in levels for low, high in extents for low2, high2 in occupied.get(step, [])):
                for step in levels:
                    occupied.setdefault(step, []).extend(extents)
                for offset, net in enumerate(groups[index]):
                    tracks[net] = level + (offset if height(index) > 1 else 0)
                top_of[index] = levels[-1]
        level += 1
    return tracks


class Amplifier:
    def __init__(self):
        self.strips = place_amplifier()
        self.x0 = min(strip.x0 for strip in self.strips) - 0.4
        self.x1 = max(strip.x0 + strip.width for strip in self.strips) + 0.4
        self.features = []
        for strip in self.strips:
            rail = "VSS" if strip.kind == "n" else "VDD"
            for x, net in strip.columns:
                if net != rail:
                    self.features.append((net, snap(strip.x0 + x), strip.kind, "metal"))
            for index, (x, token) in enumerate(strip.gates):
                self.features.append((strip.gate_net(token, index), snap(strip.x0 + x + gate_shift(strip, index)),
                                      strip.kind, "poly"))
        self.check_lines()

        # the trim node comes down onto the reset drain of its side
        self.drop_x = min(x for net, x, side, layer in self.features if net == LINES[0] and side == "p" and x < 0)

        # shields tie to the VSS contact of the NMOS row nearest the axis
        self.shield_x = min((snap(strip.x0 + x) for strip in self.strips if strip.kind == "n"
                             for x, net in strip.columns if net == "VSS"), key=abs)
        shields = [("VSS:below", self.shield_x, "n", "metal"), ("VSS:above", self.shield_x, "n", "metal")]
        inputs = [x for net, x, side, layer in self.features if net in SHIELDED]
        self.tracks = pack_tracks([feature for feature in self.features if feature[0] not in LINES] + shields,
                                  stack=("VSS:below",) + SHIELDED + ("VSS:above",),
                                  stack_span=(min(inputs), max(inputs)))
        self.n_top = snap(0.64 + max(strip.w for strip in self.strips if strip.kind == "n"))
        self.line_low = snap(self.n_top + 0.5)
        self.line_high = snap(self.line_low + 0.75)
        first = snap(self.line_high + 0.55)
        self.levels = {net: snap(first + index * TRACK_PITCH) for net, index in self.tracks.items()}
        self.p_bottom = snap(max(self.levels.values()) + 0.8)
        self.vdd_tap = snap(self.p_bottom + max(strip.w for strip in self.strips if strip.kind == "p") + 0.3)
        self.top = snap(self.vdd_tap + 0.34 + 0.4)

    def check_lines(self):
        """Stubs down from the PMOS row to the lines cross the whole channel, so no NMOS stub may rise beside them."""
        for net, x, side, layer in self.features:
            if net in LINES and side == "p":
                for other, x_other, side_other, layer_other in self.features:
                    if side_other == "n" and layer_other == layer and other != net and abs(x - x_other) < 0.45:
                        raise SystemExit(f"sense_amp layout: {net} at {x} comes down beside {other} at {x_other}")

    def line_of(self, net, x):
        """y of the met3 line that a node uses on one side: the lower line on its own side."""
        own = (net == LINES[0]) == (x < 0)
        return self.line_low if own else self.line_high

    def draw(self, spine_x):
        landings, lines = {}, {}
        for strip in self.strips:
            n = strip.kind == "n"
            bottom = snap(self.n_top - strip.w) if n else self.p_bottom
            metal, poly = draw_strip(strip, bottom, "up" if n else "down")
            for net, x, pad in metal:
                if net == ("VSS" if n else "VDD"):
                    box(LI, x - 0.085, 0.2 if n else pad, x + 0.085, pad if n else self.vdd_tap + 0.14)
                    if n and x == self.shield_x:
                        mcon(x, pad)
                        via1(x, pad, upright=True)
                        box(MET2, x - 0.1, pad, x + 0.1, self.levels["VSS:above"])
                        for shield in ("VSS:below", "VSS:above"):
                            landings.setdefault((shield, "metal"), []).append(x)
                    continue
                mcon(x, pad)
                via1(x, pad, upright=True)
                level = self.line_of(net, x) if net in LINES else self.levels[net]
                box(MET2, x - 0.1, pad, x + 0.1, level)
                if net in LINES:
                    via2(x, level)
                    lines.setdefault((net, level, x < 0), []).append(x)
                else:
                    landings.setdefault((net, "metal"), []).append(x)
            for index, (net, x, start) in enumerate(poly):
                if net not in LINES:
                    box(POLY, x - 0.075, self.levels[net], x + 0.075, start)
                    landings.setdefault((net, "poly"), []).append(x)
                    continue

                # a node's gate contact moves off the strip, away from the column that carries metal past it
                level = self.line_of(net, x)
                columns = {snap(strip.x0 + column): name for column, name in strip.columns}
                left = columns.get(min(columns, key=lambda column: abs(column - (x - 0.3))))
                shift = -0.3 if left in ("VSS", "VDD") else 0.3
                box(POLY, x - 0.075, level, x + 0.075, start)
                box(POLY, min(x, x + shift) - 0.075, level - 0.135, max(x, x + shift) + 0.075, level + 0.135)
                poly_contact(x + shift, level)
                square(MET1, x + shift, level, 0.18, 0.13)
                via1(x + shift, level)
                via2(x + shift, level)
                lines.setdefault((net, level, x < 0), []).append(snap(x + shift))

        # the trim node drop joins the reset drain, on both sides
        for x in (self.drop_x, -self.drop_x):
            box(MET2, x - 0.1, self.p_bottom, x + 0.1, self.top + 0.6)

        # land the stubs on their tracks; stubs of one net that come close share a contact
        for (net, layer), xs in landings.items():
            level, last = self.levels[net], None
            xs.sort()
            for x in xs:
                if last is None or x - last >= 0.4:
                    (via1 if layer == "metal" else poly_contact)(x, level)
                    last = x
            for a, b in zip(xs, xs[1:]):
                if b - a < 0.7 and layer == "metal":
                    box(MET2, a - 0.13, level - 0.18, b + 0.13, level + 0.18)
                elif b - a < 0.7:
                    box(POLY, a, level - 0.135, b, level + 0.135)
                    box(LI, a, level - 0.115, b, level + 0.115)
        box(NPC, self.x0, self.line_low - 0.2, self.x1, max(self.levels.values()) + 0.2)
        self.draw_lines(lines)

        # tracks; the shields cover the inputs' whole span
        inputs = [x for name, x, side, layer in self.features if name in SHIELDED]
        for net, level in self.levels.items():
            xs = inputs if net.startswith("VSS:") else [x for name, x, side, layer in self.features if name == net]
            box(MET1, min(xs) - 0.3, level - 0.13, max(xs) + 0.3, level + 0.13)

        # rows, taps, implants and well
        n_bottom = min(self.n_top - strip.w for strip in self.strips if strip.kind == "n")
        p_top = self.p_bottom + max(strip.w for strip in self.strips if strip.kind == "p")
        tap_strip("n", self.x0, self.x1, 0.0)
        box(NSDM, self.x0, n_bottom - 0.125, self.x1, self.n_top + 0.125)
        box(PSDM, self.x0, self.p_bottom - 0.125, self.x1, p_top + 0.15)
        tap_strip("p", self.x0, self.x1, self.vdd_tap)
        box(NWELL, self.x0 - 0.2, self.p_bottom - 0.2, self.x1 + 0.2, self.vdd_tap + 0.54)
        box(MET1, spine_x - 0.16, 0.0, -spine_x + 0.16, 0.34)
        box(MET1, self.x0, self.vdd_tap, self.x1, self.vdd_tap + 0.34)
        for x in (spine_x, -spine_x):
            via1(x, 0.17)

    def draw_lines(self, lines):
        """The two met3 lines of the nodes, crossing over at the axis: the lower one left becomes the upper one
        right over a met4 bridge, and the other one steps down on met3."""
        bridge = 0.9
        low, high = self.line_low, self.line_high
        for (net, level, left), xs in lines.items():
            own = level == low
            if left:
                end = -bridge if own else 0.0
                box(MET3, min(xs) - 0.2, level - 0.2, end + 0.2, level + 0.2)
            else:
                end = bridge if not own else 0.0
                box(MET3, end - 0.2, level - 0.2, max(xs) + 0.2, level + 0.2)
        box(MET3, -0.2, low - 0.2, 0.2, high + 0.2)
        via3(-bridge, low)
        via3(bridge, high)
        box(MET4, -bridge - 0.15, low, -bridge + 0.15, high + 0.15)
        box(MET4, -bridge - 0.15, high - 0.15, bridge + 0.15, high + 0.15)

    def places(self):
        """A point on each port's metal."""
        found = {"VSS": (0.0, 0.17), "VDD": (0.0, snap(self.vdd_tap + 0.17))}
        for net, x, side, layer in self.features:
            if net in self.levels and not net.startswith("VSS:"):
                found.setdefault(net, (x, self.levels[net]))
        return found


# Trim block of the INP side, left of the axis; the INN side is its mirror image
class Trim:
    def __init__(self):
        self.columns = len(UNITS) + 2
        self.rows = len(UNITS[0].split()) + 2
        self.centres = [snap(-AXIS_GAP / 2 - UNIT_SIDE / 2 - COLUMN_PITCH * (self.columns - 1 - index))
                        for index in range(self.columns)]
        self.slices = []
        for n_tokens, p_tokens, column, offset in SLICES:
            n_tokens = [f"p:{token}" for token in n_tokens]
            p_tokens = [f"p:{token}" for token in p_tokens]
            x0 = self.centres[column] + offset - DIFF_END
            n_strip = Strip("n", n_tokens, terminals_of(n_tokens), snap(x0)) if n_tokens else None
            p_strip = Strip("p", p_tokens, terminals_of(p_tokens), snap(x0))
            for strip in (n_strip, p_strip):
                if strip:
                    check_strip(strip)
            self.slices.append((n_strip, p_strip))
        self.x0 = min(min(p.x0 for n, p in self.slices) - 0.4, self.centres[0] - 0.4)
        self.x1 = max(max(p.x0 + p.width, n.x0 + n.width if n else -math.inf) for n, p in self.slices) + 0.4
        self.node_x = snap(self.centres[-2] + 1.45)
        self.vdd_x = self.centres[-1]

    def unit(self, column, row):
        if 0 < column < self.columns - 1 and 0 < row < self.rows - 1:
            return UNITS[column - 1].split()[row - 1]
        return "."

    def outputs(self):
        """x of every slice column whose net goes up to the array, by net."""
        found = {}
        for n_strip, p_strip in self.slices:
            for x, net in p_strip.columns:
                if net.startswith(("plate", "top0", "bottom0")):
                    found.setdefault(net, []).append(snap(p_strip.x0 + x))
        return found

    def draw(self, base, drop_x, spine_x):
        outputs = self.outputs()
        if self.centres[-2] + 0.7 < drop_x < self.centres[-1] - 0.65:
            self.node_x = drop_x

        # levels of the switch row, the band and the array
        gate_low, gate_high = base + 0.69, base + 1.14
        n_bottom = snap(base + 1.49)
        n_top = n_bottom + max(n.w for n, p in self.slices if n)
        p_bottom = snap(n_top + 0.6)
        p_top = snap(p_bottom + max(p.w for n, p in self.slices))
        node_level = snap(p_top + 0.24)
        vdd_tap = snap(node_level + 0.27)
        array_y = snap(vdd_tap + 0.34 + 2.55)
        vss_strap, net_strap, landing, jog = array_y - 0.8, array_y - 1.3, array_y - 1.65, array_y - 2.2

        # switch slices
        tap_strip("n", self.x0, self.x1, base)
        gate_pads = {}
        for n_strip, p_strip in self.slices:
            if n_strip:
                n_strip.top = snap(n_bottom + n_strip.w)
                self.draw_devices(n_strip, n_strip.top)
            self.draw_devices(p_strip, p_top)
            self.connect(n_strip, p_strip, base, gate_low, gate_high, n_bottom, node_level, vdd_tap, gate_pads)
        box(NPC, self.x0, gate_low - 0.2, self.x1, gate_high + 0.2)
        box(NSDM, self.x0, n_bottom - 0.125, self.x1, n_top + 0.125)
        box(PSDM, self.x0, p_bottom - 0.125, self.x1, p_top + 0.125)
        tap_strip("p", self.x0, self.x1, vdd_tap)
        box(NWELL, self.x0 - 0.2, p_bottom - 0.2, self.x1 + 0.2, vdd_tap + 0.54)
        box(MET1, self.x0, vdd_tap, self.vdd_x + 0.13, vdd_tap + 0.34)
        node_xs = [snap(p.x0 + x) for n, p in self.slices for x, net in p.columns if net == "integrate_p"]
        box(MET1, min(node_xs) - 0.13, node_level - 0.13, max(self.node_x, drop_x) + 0.16, node_level + 0.13)
        via1(drop_x, node_level)
        box(MET2, drop_x - 0.1, base + 0.6, drop_x + 0.1, node_level)
        if self.node_x != drop_x:
            via1(self.node_x, node_level)

        # supplies: VDD down to the amplifier's rail, VSS out to a spine that meets the amplifier's rail
        amplifier_vdd = snap(base - 0.57)
        box(MET2, self.vdd_x - 0.1, amplifier_vdd, self.vdd_x + 0.1, vdd_tap + 0.17)
        via1(self.vdd_x, vdd_tap + 0.17)
        via1(self.vdd_x, amplifier_vdd)
        box(MET1, spine_x - 0.16, base, self.x1, base + 0.34)
        box(MET2, spine_x - 0.13, 0.0, spine_x + 0.13, base + 0.34)
        via1(spine_x, base + 0.17)

        # array, with a via tab under each unit for its bottom plate
        lanes, node_rows = {}, {}
        for column in range(self.columns):
            for row in range(self.rows):
                unit = self.unit(column, row)
                cx, ay = self.centres[column], snap(array_y + row * ROW_PITCH)
                cy = ay + UNIT_SIDE / 2
                box(CAPM, cx - 0.5, ay, cx + 0.5, ay + UNIT_SIDE)
                box(MET3, cx - 0.64, ay - 0.5, cx + 0.64, ay + 1.14)
                square(VIA3, cx, cy, 0.1)
                if unit in (".", "0b"):
                    offset, net = 0.0, "VSS"
                else:
                    net = "top0_p" if unit == "0t" else f"plate{unit}_p"
                    here = [x - cx for x in outputs.get(net, []) if abs(x - cx) < 1.0]
                    offset = here[0] if here else LANE
                x = snap(cx + offset)
                via2(x, ay - 0.29)
                lanes.setdefault((net, x), []).append(ay - 0.29)
                if unit == ".":
                    box(MET4, cx - 0.165, ay - 0.29 - 0.165, cx + 0.165, cy + 0.165)
                    square(VIA3, cx, ay - 0.29, 0.1)
                elif unit == "0b":
                    box(MET4, cx - 1.6, cy - 0.165, cx + 0.165, cy + 0.165)
                    box(MET4, cx - 1.6, landing - 0.25, cx - 1.3, cy + 0.165)
                    via3(cx - 1.45, landing)
                    via2(cx - 1.45, landing, landing=True)
                    box(MET2, cx - 1.55, jog, cx - 1.35, landing)
                    via1(snap(cx - 1.45), jog)
                    bottom = outputs["bottom0_p"][0]
                    box(MET1, bottom - 0.13, jog - 0.13, cx - 1.32, jog + 0.13)
                    via1(bottom, jog)
                    lanes.setdefault(("bottom0_p", bottom), []).append(jog)
                else:
                    box(MET4, cx - 0.165, cy - 0.165, self.strip_x(column) + 0.15, cy + 0.165)
                    node_rows.setdefault(column, []).append(cy)

        # join the node strips with a bar between the two lowest rows; the strip that lands on the switches
        # also climbs to the base capacitor, which sits over it above the array
        join = snap(array_y + UNIT_SIDE + (ROW_PITCH - UNIT_SIDE - 0.5) / 2)
        strips = {column: self.strip_x(column) for column in node_rows}
        box(MET4, min(strips.values()) - 0.15, join - 0.15, max(strips.values()) + 0.15, join + 0.15)
        top_row = snap(array_y + (self.rows - 1) * ROW_PITCH)
        bx = snap(self.node_x - BASE_SIDE / 2)
        by = snap(top_row + UNIT_SIDE + 1.9)
        box(CAPM, bx, by, bx + BASE_SIDE, by + BASE_SIDE)
        box(MET3, bx - 0.14, by - 0.5, bx + BASE_SIDE + 0.14, by + BASE_SIDE + 0.14)
        centre = snap(by + BASE_SIDE / 2)
        square(VIA3, self.node_x, centre, 0.1)
        square(MET4, self.node_x, centre, 0.2)
        via2(self.node_x, by - 0.29)
        lanes.setdefault(("VSS", self.node_x), []).append(by - 0.29)
        for column, levels in node_rows.items():
            x = strips[column]
            low, high = (landing, centre) if x == self.node_x else (join, max(levels))
            box(MET4, x - 0.15, low - 0.165, x + 0.15, high + 0.165)
        via3(self.node_x, landing)
        via2(self.node_x, landing, landing=True)
        box(MET2, self.node_x - 0.1, node_level, self.node_x + 0.1, landing)

        # lanes down from the bottom plates; shared plates join on their strap
        shared = {}
        for (net, x), levels in lanes.items():
            shared.setdefault(net, []).append(x)
        for (net, x), levels in lanes.items():
            if net == "VSS":
                continue
            if x in outputs.get(net, []):
                low = self.pad_of(net, x)
            else:
                low = net_strap
                via1(x, net_strap)
            box(MET2, x - 0.07, low, x + 0.07, max(levels))
        for net, xs in shared.items():
            if net != "VSS" and len(xs) > 1:
                for x in xs:
                    via1(x, net_strap)
                box(MET1, min(xs) - 0.13, net_strap - 0.13, max(xs) + 0.13, net_strap + 0.13)

        # VSS plates feed a met2 bus along the top row and a met1 strap under the bottom row, so that no VSS
        # lane runs beside a plate lane; the outer columns join the two and reach the switches' VSS rail
        bus = snap(array_y + (self.rows - 1) * ROW_PITCH - 0.29)
        box(MET2, self.centres[0] - 0.07, bus - 0.1, self.centres[-1] + 0.07, bus + 0.1)
        box(MET1, self.centres[0] - 0.2, vss_strap - 0.13, self.centres[-1] + 0.2, vss_strap + 0.13)
        for (net, x), levels in lanes.items():
            if net != "VSS":
                continue
            upper = [y for y in levels if y > array_y] + [bus]
            box(MET2, x - 0.07, min(upper), x + 0.07, max(upper))
            if x in (self.centres[0], self.centres[-1]):
                box(MET2, x - 0.07, vss_strap, x + 0.07, bus)
            if min(levels) < array_y or x in (self.centres[0], self.centres[-1]):
                box(MET2, x - 0.07, vss_strap, x + 0.07, min(levels))
                via1(x, vss_strap)
        box(MET2, self.centres[0] - 0.07, base + 0.17, self.centres[0] + 0.07, vss_strap)
        via1(self.centres[0], base + 0.17)
        self.gate_pads = gate_pads
        return array_y

    def strip_x(self, column):
        """x of the met4 strip that joins the top plates of a column, in the gap toward the axis."""
        return self.node_x if column == self.columns - 2 else snap(self.centres[column] + 1.45)

    def pad_of(self, net, x):
        for n_strip, p_strip in self.slices:
            for column, name in p_strip.columns:
                if name == net and snap(p_strip.x0 + column) == x:
                    return p_strip.pads[x]
        raise SystemExit(f"sense_amp layout: no slice output for {net} at {x}")

    def draw_devices(self, strip, top):
        metal, poly = draw_strip(strip, snap(top - strip.w), "up")
        strip.pads = {x: pad for net, x, pad in metal}
        strip.bottom = snap(top - strip.w)

    def connect(self, n_strip, p_strip, base, gate_low, gate_high, n_bottom, node_level, vdd_tap, gate_pads):
        """Straps, gate contacts and supply ties of one slice."""
        n_nets = {snap(n_strip.x0 + x): net for x, net in n_strip.columns} if n_strip else {}
        for x, net in p_strip.columns:
            x = snap(p_strip.x0 + x)
            pad = p_strip.pads[x]
            if net == "VDD":
                box(LI, x - 0.085, pad, x + 0.085, vdd_tap + 0.1)
            elif net == "integrate_p":
                mcon(x, pad)
                box(MET1, x - 0.13, pad, x + 0.13, node_level)
            else:
                mcon(x, pad)
                if n_nets.get(x) == net:
                    box(MET1, x - 0.13, n_strip.pads[x], x + 0.13, pad)
                    mcon(x, n_strip.pads[x])
                if net != "b0b_p":
                    via1(x, pad, upright=True)
        for x, net in n_nets.items():
            if net == "VSS":
                box(LI, x - 0.085, base + 0.2, x + 0.085, n_strip.pads[x])
            elif net == "b0b_p":
                mcon(x, n_strip.pads[x])
                via1(x, n_strip.pads[x], upright=True)
        for index, (x, token) in enumerate(p_strip.gates):
            x = snap(p_strip.x0 + x)
            net = p_strip.gate_net(token, index)
            low_edge = n_strip.bottom if n_strip and any(abs(snap(n_strip.x0 + g) - x) < 0.01 for g, t in n_strip.gates) \
                else p_strip.bottom
            if n_strip and low_edge == n_strip.bottom:
                n_gate = next(n_strip.gate_net(t, i) for i, (g, t) in enumerate(n_strip.gates) if abs(snap(n_strip.x0 + g) - x) < 0.01)
                if n_gate != net:
                    raise SystemExit(f"sense_amp layout: slice gates {net} and {n_gate} share a poly line")
                box(POLY, x - 0.075, n_strip.bottom, x + 0.075, p_strip.bottom)
            level = gate_high if net == "b0b_p" else gate_low
            left = n_nets.get(snap(x - 0.225))
            right = n_nets.get(snap(x + 0.225))
            shift = 0.2 if left == "VSS" else -0.2 if right == "VSS" else 0.0
            box(POLY, x - 0.075, level, x + 0.075, low_edge - 0.13)
            box(POLY, min(x, x + shift) - 0.075, level - 0.075, max(x, x + shift) + 0.075, level + 0.075)
            poly_contact(snap(x + shift), level)
            square(MET1, snap(x + shift), level, 0.18, 0.13)
            gate_pads.setdefault(net, []).append((snap(x + shift), level))


def draw_trim(trim, base, drop_x, spine_x):
    array_y = trim.draw(base, drop_x, spine_x)

    # join the bit-0 gates and inverter output inside the slice row
    pads = trim.gate_pads
    b0 = sorted(pads["TP0"])
    box(MET1, b0[0][0] - 0.18, b0[0][1] - 0.13, b0[-1][0] + 0.18, b0[0][1] + 0.13)
    inverted = pads["b0b_p"][0]
    ends = [snap(p.x0 + x) for n, p in trim.slices for x, net in p.columns if net == "b0b_p"]
    n_ends = [(snap(n.x0 + x), n.pads[snap(n.x0 + x)]) for n, p in trim.slices if n for x, net in n.columns if net == "b0b_p"]
    p_end = ends[0]
    p_pad = next(p.pads[p_end] for n, p in trim.slices if p_end in p.pads)
    via1(*inverted)
    n_x, n_pad = n_ends[0]
    level = inverted[1]
    box(MET2, min(p_end, n_x, inverted[0]) - 0.1, level - 0.1, max(p_end, n_x, inverted[0]) + 0.1, level + 0.1)
    box(MET2, n_x - 0.1, level, n_x + 0.1, n_pad)
    box(MET2, p_end - 0.1, level, p_end + 0.1, p_pad)
    mcon(p_end, p_pad)
    via1(p_end, p_pad, upright=True)
    return array_y


def build(path):
    global cell
    check_counts()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("sense_amp")
    trim_cell = library.new_cell("sense_amp_trim")

    trim = Trim()
    amplifier = Amplifier()
    spine_x = snap(min(amplifier.x0, trim.x0) - 0.6)
    cell = top
    amplifier.draw(spine_x)
    cell = trim_cell
    draw_trim(trim, amplifier.top, amplifier.drop_x, spine_x)
    top.add(gdstk.Reference(trim_cell))
    top.add(gdstk.Reference(trim_cell, rotation=math.pi, x_reflection=True))
    top.flatten()
    library.remove(trim_cell)
    places = amplifier.places()

    # port labels on met1
    for name in PORTS:
        if name.startswith(("TP", "TN")):
            x, y = trim.gate_pads[f"TP{name[2]}"][0]
            x = x if name.startswith("TP") else -x
        else:
            x, y = places[name]
        top.add(gdstk.Label(name, (x, y), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"sense_amp layout: {path}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/sense_amp.gds")
    build(parser.parse_args().gds)


if __name__ == "__main__":
    main()
