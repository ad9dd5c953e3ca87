"""Sense amplifier layout"""

import argparse
import itertools
import math
import os

import gdstk

# Amplifier devices of circuit/sense_amp.spice: kind (n, p, l for the low-threshold PMOS, m for the low-threshold
# NMOS), total width,
# length, fingers, drain, gate, source
AMPLIFIER = {
    "input_p": ("n", 4.0, 0.5, 4, "integrate_p", "INP", "tail"),
    "input_n": ("n", 4.0, 0.5, 4, "integrate_n", "INN", "tail"),
    "tail": ("n", 1.68, 0.15, 1, "tail", "SE", "switch_bottom"),
    "stop_p": ("n", 1.68, 0.15, 1, "switch_bottom", "sense_pb", "stop_mid"),
    "stop_n": ("n", 1.68, 0.15, 1, "stop_mid", "sense_nb", "limit_top"),
    "limit": ("n", 1.26, 0.3, 1, "limit_top", "VDD", "VSS"),
    "reset_ip": ("p", 0.84, 0.15, 1, "integrate_p", "SE", "VDD"),
    "reset_in": ("p", 0.84, 0.15, 1, "integrate_n", "SE", "VDD"),
    "se_inv_p": ("p", 0.42, 0.15, 1, "se_b", "SE", "VDD"),
    "se_inv_n": ("n", 0.42, 0.15, 1, "se_b", "SE", "VSS"),
    "latch_pp": ("p", 1.68, 0.15, 1, "cross_p", "latch_n", "VDD"),
    "latch_pn": ("p", 1.68, 0.15, 1, "cross_n", "latch_p", "VDD"),
    "detect_p": ("l", 4.0, 0.35, 2, "latch_p", "integrate_p", "cross_p"),
    "detect_n": ("l", 4.0, 0.35, 2, "latch_n", "integrate_n", "cross_n"),
    "latch_np": ("m", 1.68, 0.15, 4, "latch_p", "latch_n", "VSS"),
    "latch_nn": ("m", 1.68, 0.15, 4, "latch_n", "latch_p", "VSS"),
    "clear_p": ("m", 0.42, 0.15, 1, "latch_p", "se_b", "VSS"),
    "clear_n": ("m", 0.42, 0.15, 1, "latch_n", "se_b", "VSS"),
    "sense_pp": ("p", 0.42, 0.15, 1, "sense_pb", "latch_p", "VDD"),
    "sense_pn": ("n", 0.42, 0.15, 1, "sense_pb", "latch_p", "VSS"),
    "sense_np": ("p", 0.42, 0.15, 1, "sense_nb", "latch_n", "VDD"),
    "sense_nn": ("n", 0.42, 0.15, 1, "sense_nb", "latch_n", "VSS"),
    "dec_pa": ("p", 0.42, 0.15, 1, "DEC", "sense_pb", "VDD"),
    "dec_pb": ("p", 0.42, 0.15, 1, "DEC", "dec_b", "VDD"),
    "dec_na": ("n", 0.42, 0.15, 1, "DEC", "sense_pb", "dec_mid"),
    "dec_nb": ("n", 0.42, 0.15, 1, "dec_mid", "dec_b", "VSS"),
    "decb_pa": ("p", 0.42, 0.15, 1, "dec_b", "sense_nb", "VDD"),
    "decb_pb": ("p", 0.42, 0.15, 1, "dec_b", "DEC", "VDD"),
    "decb_na": ("n", 0.42, 0.15, 1, "dec_b", "sense_nb", "decb_mid"),
    "decb_nb": ("n", 0.42, 0.15, 1, "decb_mid", "DEC", "VSS"),
    "set_pa": ("p", 0.42, 0.15, 1, "set_b", "latch_p", "VDD"),
    "set_pb": ("p", 0.42, 0.15, 1, "set_b", "RD", "VDD"),
    "set_na": ("n", 0.42, 0.15, 1, "set_b", "latch_p", "set_mid"),
    "set_nb": ("n", 0.42, 0.15, 1, "set_mid", "RD", "VSS"),
    "clr_pa": ("p", 0.42, 0.15, 1, "clear_b", "latch_n", "VDD"),
    "clr_pb": ("p", 0.42, 0.15, 1, "clear_b", "RD", "VDD"),
    "clr_na": ("n", 0.42, 0.15, 1, "clear_b", "latch_n", "clear_mid"),
    "clr_nb": ("n", 0.42, 0.15, 1, "clear_mid", "RD", "VSS"),
    "out_pa": ("p", 0.42, 0.15, 1, "OUT", "set_b", "VDD"),
    "out_pb": ("p", 0.42, 0.15, 1, "OUT", "out_b", "VDD"),
    "out_na": ("n", 0.42, 0.15, 1, "OUT", "set_b", "out_mid"),
    "out_nb": ("n", 0.42, 0.15, 1, "out_mid", "out_b", "VSS"),
    "outb_pa": ("p", 0.42, 0.15, 1, "out_b", "clear_b", "VDD"),
    "outb_pb": ("p", 0.42, 0.15, 1, "out_b", "OUT", "VDD"),
    "outb_na": ("n", 0.42, 0.15, 1, "out_b", "clear_b", "outb_mid"),
    "outb_nb": ("n", 0.42, 0.15, 1, "outb_mid", "OUT", "VSS"),
}

# Trim array devices of circuit/trim_array.spice, drawn once for each side: kind, width, length, drain, gate,
# source. Every unit of bits 1 to 4 has its own switch and follower, on its own plate net.
TRIM = {
    "b0_inv_p": ("p", 0.42, 0.15, "b0b", "B0", "VDD"),
    "b0_inv_n": ("n", 0.42, 0.15, "b0b", "B0", "VSS"),
    "pass0": ("p", 0.42, 0.15, "top0", "b0b", "bottom0"),
    "follow0": ("p", 0.42, 0.15, "top0", "B0", "NODE"),
    "lift0": ("p", 0.42, 0.15, "bottom0", "B0", "VDD"),
    "switch": ("n", 0.42, 0.15, "plate", "B", "VSS"),
    "follow": ("p", 0.42, 0.15, "plate", "B", "NODE"),
}

# MIM units, drawn side in um. Every unit has its top plate (met4) on its switch and its bottom plate (met3) on
# the integration node, so the units of a side share one met3 plate and sit at the least capm spacing.
# The dummy ring has a met3 plate of its own on VSS, with both plates of every ring dummy tied to it, so it keeps
# capm.11's 1.34 um from the node plate and adds nothing to the node. A dummy inside the array has both plates
# on the node.
UNIT_SIDE = 1.0
UNIT_PITCH = 1.84
RING_SIDE = 2.7           # unit to ring unit, left and right
RING_GAP = 2.48           # unit to ring unit, below and above
RING_TIE = 0.42           # dummy tie via3 from its dummy's edge

# Units on the integration node, upper row then lower row, from the outer column toward the axis; a ring of
# dummy units is added around. 0t is the upper unit of bit 0. The two lower units of bit 0 sit apart on their
# own plate, which must keep 1.34 um from every other met3.
# A lower unit's lane runs up beside the upper unit of its own column and that of the next column toward the
# axis. A plate couples to a lane of another bit only while one of the two is on, which bent the trim curve. So
# a lower unit has the same bit as both of those upper units, or a dummy (".", both plates on the node) stands
# in its place; the innermost lane runs beside the ring.
ARRAY = ["0t 1 2 2 3 3 3 4 4 4 4", ". . . . 3 . . 4 4 4 4"]
UNIT_COUNT = {"0t": 1, "1": 1, "2": 2, "3": 4, "4": 8}

# Amplifier bands from the top down, each an NMOS row and a PMOS row with a channel of met1 tracks between them.
# The input band holds the input pair, the tail stack and the reset devices, under the trim arrays. The latch
# band below it is drawn upside down, so that the two share one substrate tap, and it holds the detectors, the
# latch, the sense inverters, the read gates and the SE inverter, so that the latch nodes never leave it. The
# logic band at the bottom shares the latch band's well tap and holds the decision and output latches.
# In a slot a number is extra space in um before the next strip, and "^net" is a met3 link that carries the
# net to the next band. "centre" is drawn as written, across the axis, and a strip that starts with "~" is the
# mirror image of the strip written after it, with every device replaced by its twin; the strips listed in
# "axis" must come out centred on the axis. "half" is the INP half from the axis outward, each slot a gate whose
# NMOS and PMOS strips start at one x, as in a standard cell, and the INN half is its mirror image with every
# device and net replaced by its twin. A device without a twin is drawn on the INP half only.
# The stacks name the nets that lie between VSS shields, with VSS for a shield inside a stack, and "first" names
# the nets that take the lowest tracks.
# The inputs float while the amplifier fires, so they lie between two shields. The latch nodes and se_b, which
# falls as SE rises, are shielded too, so that no switching net runs beside one node of a pair and not the other.
RISER = 0.65
INPUTS = {
    "centre": [
        ([0.38, "^SE", "^sense_pb", ["tail", "stop_p"], "^integrate_p",
          ["dummy", "input_p", "input_p", "input_n", "input_n", "input_p", "input_p", "input_n", "input_n", "dummy"],
          "^integrate_n", ["stop_n"], ["limit"], "^sense_nb"],
         [["reset_ip"], 8.5, ["~", "reset_ip"]]),
    ],
    "axis": ("input_p",),
    "half": [],
    "stacks": (("inputs", ("INP", "INN")),),
    "first": ("integrate_p", "integrate_n"),
}
LATCH = {
    "centre": [
        ([["clear_p", "latch_np", "latch_nn", "latch_nn", "latch_np"], ["~", "clear_p", "latch_np", "latch_nn", "latch_nn", "latch_np"]],
         [["dummy", "detect_p", "detect_p", "dummy"], ["dummy", "latch_pp", "latch_pn", "dummy"],
          ["~", "dummy", "detect_p", "detect_p", "dummy"]]),
    ],
    "axis": ("latch_pp",),
    "half": [
        (["^sense_pb", ["sense_pn"], "^integrate_p"], ["^sense_pb", ["sense_pp"], RISER]),
        ([RISER, ["set_na", "set_nb"]], ["^set_b", ["set_pa", "set_pb"]]),
        (["^SE", ["se_inv_n"]], [RISER, ["se_inv_p"]]),
    ],
    "stacks": (("latches", ("latch_p", "latch_n", "VSS", "se_b")),),
    "first": ("latch_p", "latch_n"),
}
LOGIC = {
    "centre": [
        ([["dec_na", "dec_nb"]], [["dec_pa", "dec_pb"]]),
        ([["decb_nb", "decb_na"]], [["decb_pb", "decb_pa"]]),
        ([["out_na", "out_nb"]], [["out_pa", "out_pb"]]),
        ([["outb_nb", "outb_na"]], [["outb_pb", "outb_pa"]]),
    ],
    "axis": (),
    "half": [
        ([], ["^set_b", "^sense_pb"]),
    ],
    "stacks": (),
}
BANDS = (INPUTS, LATCH, LOGIC)
TWINS = {
    "input_p": "input_n", "reset_ip": "reset_in", "detect_p": "detect_n", "latch_pp": "latch_pn",
    "latch_np": "latch_nn", "latch_nn": "latch_np", "clear_p": "clear_n", "sense_pn": "sense_nn",
    "sense_pp": "sense_np", "set_pa": "clr_pa", "set_pb": "clr_pb", "set_na": "clr_na", "set_nb": "clr_nb",
    "se_inv_p": None, "se_inv_n": None, "tail": None, "stop_p": None, "stop_n": None, "limit": None,
}
for name in AMPLIFIER:
    if name.startswith(("dec", "out")):
        TWINS[name] = None
UNCONTACTED = {"dec_mid", "decb_mid", "set_mid", "clear_mid", "out_mid", "outb_mid", "switch_bottom"}

# Each integration node rises on met3 from its reset drain past the amplifier's well tap, then on met2 under the
# ring into its trim plate
NODES = ("integrate_p", "integrate_n")

PORTS = ["INP", "INN", "SE", "RD"] + [f"TP{bit}" for bit in range(5)] + [f"TN{bit}" for bit in range(5)] \
    + ["OUT", "DEC", "VDD", "VSS"]

# Layers (GDS layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
NSDM, PSDM, LVTN, LI, MCON, MET1 = (93, 44), (94, 20), (125, 44), (67, 20), (67, 44), (68, 20)
VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM = (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
MET1_LABEL = (68, 5)

# Pitches and clearances in um
GATE_GAP = 0.065          # licon to gate
STACK_GAP = 0.21          # diffusion between two gates without a contact
DIFF_END = 0.145          # end contact centre to diffusion edge
STRIP_GAP = 0.5
TRACK_PITCH = 0.5
AXIS_CLEAR = 0.8          # capm to the axis, so each side keeps 1.34 um from the other side's plate
ISOLATION = 1.34          # capm to any met3 of another net, Magic's capm.11
SPINE_CLEAR = 0.6

# Levels of the switch row above the top of the array's capm, in um
NTAP = 0.35               # well tap, bottom edge
P_CONTACT = 1.2           # followers and the bit-0 PMOS
LANDING = 1.64            # via3 and via2 of every top plate
N_CONTACT = 2.16          # switches
BOTTOM0_VIA = 2.45        # met3 wire to the lower bit-0 plate
VSS_RAIL = 2.75
FIRST_RAIL = 3.3          # B0; B1 to B4 and then b0b follow at TRACK_PITCH
PTAP = 6.2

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
    """Via between met2 and met3; a landing gets a met3 pad of the least area, a tab a small one."""
    square(VIA2, x, y, 0.1)
    square(MET2, x, y, 0.14, 0.185)
    square(MET3, x, y, 0.25 if landing else 0.165)


def via3(x, y):
    """Via between met3 and met4 with a met4 pad; the met3 around it is drawn by the caller."""
    square(VIA3, x, y, 0.1)
    square(MET4, x, y, 0.165)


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
    box(MET1, x0, y0, x1, y0 + 0.34)
    count = int((x1 - x0 - 0.41) / 0.36) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.18
    for index in range(count):
        square(LICON, start + index * 0.36, y0 + 0.17, 0.085)
        square(MCON, start + index * 0.36, y0 + 0.17, 0.085)


def row_of(kind):
    return "n" if kind in ("n", "m") else "p"


# Strips of diffusion
def terminals_of(tokens):
    """Nets between and beside the gates of a strip, found by walking it from its first real device."""
    first = next(index for index, token in enumerate(tokens) if token != "dummy")
    kind, width, length, fingers, drain, gate, source = AMPLIFIER[tokens[first]]
    for start in (source, drain):
        nets = [None] * (len(tokens) + 1)
        nets[first] = start
        try:
            for index in range(first, len(tokens)):
                if tokens[index] == "dummy":
                    nets[index + 1] = nets[index]
                    continue
                terminals = AMPLIFIER[tokens[index]]
                if nets[index] not in (terminals[4], terminals[6]):
                    raise ValueError
                nets[index + 1] = terminals[4] if nets[index] == terminals[6] else terminals[6]
        except ValueError:
            continue
        for index in range(first - 1, -1, -1):
            nets[index] = nets[index + 1]
        return nets
    raise SystemExit(f"sense_amp layout: strip {tokens} does not chain")


def strip_shape(tokens, nets):
    """Contact columns and gate centres of a strip, from its left diffusion edge."""
    real = next(token for token in tokens if token != "dummy")
    length = AMPLIFIER[real][2]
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


def strip_kind_and_width(tokens):
    found = {(AMPLIFIER[token][0], AMPLIFIER[token][1] / AMPLIFIER[token][3]) for token in tokens if token != "dummy"}
    if len(found) != 1:
        raise SystemExit(f"sense_amp layout: strip {tokens} mixes kinds or widths {sorted(found)}")
    return found.pop()


class Strip:
    """A strip placed in a row: nets, shape and position."""

    def __init__(self, tokens, nets, x0):
        self.tokens, self.nets = tokens, nets
        self.kind, self.w = strip_kind_and_width(tokens)
        self.row = row_of(self.kind)
        self.columns, self.gates, self.length, self.width = strip_shape(tokens, nets)
        self.x0 = x0

    def gate_net(self, token, index):
        """A dummy's gate is tied to its own diffusion, so that LVS drops it."""
        if token == "dummy":
            return self.nets[index]
        return AMPLIFIER[token][5]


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
    return twins


NET_TWINS = net_twins()


def check_counts():
    drawn = {}
    parts = [(part, mirror) for band in BANDS for part, mirror in ((band["centre"], False), (band["half"], True))]
    for part, mirror in parts:
        for rows in part:
            for strip in rows[0] + rows[1]:
                if not isinstance(strip, list):
                    continue
                twin = strip[0] == "~"
                for token in strip[1:] if twin else strip:
                    if token == "dummy":
                        continue
                    names = (token, TWINS.get(token)) if mirror else (TWINS[token] if twin else token,)
                    for name in names:
                        if name:
                            drawn[name] = drawn.get(name, 0) + 1
    for name, (kind, width, length, fingers, *nets) in AMPLIFIER.items():
        if drawn.get(name, 0) != fingers:
            raise SystemExit(f"sense_amp layout: {name} has {fingers} fingers, {drawn.get(name, 0)} drawn")
    units = {}
    for row in ARRAY:
        for unit in row.split():
            if unit != ".":
                units[unit] = units.get(unit, 0) + 1
    if units != UNIT_COUNT or len({len(row.split()) for row in ARRAY}) != 1:
        raise SystemExit(f"sense_amp layout: the array holds {units}, the trim array {UNIT_COUNT}")


def gate_shift(strip, index):
    """Stubs of a series pair move apart, so that their contacts clear each other; the middle one of three stays."""
    before, after = strip.nets[index] in UNCONTACTED, strip.nets[index + 1] in UNCONTACTED
    if before and after:
        return 0.0
    if before:
        return 0.15
    if after:
        return -0.15
    return 0.0


def draw_strip(strip, bottom, facing):
    """Diffusion, gates and contacts of a strip; its contacts and gates are wired on the side it faces.

    Returns the met2 stubs (net, x, y of the contact nearest that side) and poly stubs (net, x, y where the stub starts)."""
    x0, top = strip.x0, snap(bottom + strip.w)
    box(DIFF, x0, bottom, x0 + strip.width, top)
    if strip.kind in ("l", "m"):
        box(LVTN, x0 - 0.18, bottom - 0.18, x0 + strip.width + 0.18, top + 0.18)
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
        terminals = {AMPLIFIER[token][4], AMPLIFIER[token][6]}
        if {strip.nets[index], strip.nets[index + 1]} != terminals:
            raise SystemExit(f"sense_amp layout: {token} sits between {strip.nets[index]} and {strip.nets[index + 1]}")


def slot_strips(slot):
    """Strips of a slot for each row, as written; a strip marked "~" is the twin image of the one after the mark."""
    rows = []
    for strips in slot:
        made = []
        for tokens in strips:
            if isinstance(tokens, (int, float, str)):
                made.append(tokens)
                continue
            twin = tokens[0] == "~"
            tokens = tokens[1:] if twin else tokens
            nets = terminals_of(tokens)
            if twin:
                tokens, nets = mirrored(tokens, nets)
            made.append(Strip(tokens, nets, 0.0))
        rows.append(made)
    return rows


def row_width(strips):
    placed = [strip for strip in strips if isinstance(strip, Strip)]
    return sum(strip.width for strip in placed) + STRIP_GAP * max(len(placed) - 1, 0) \
        + sum(RISER if isinstance(space, str) else space for space in strips if not isinstance(space, Strip))


def place_band(band):
    """Every strip and link with its x: the centre slots across the axis, then the left half outward and its
    mirror image."""
    strips, links = [], {}
    centre = [slot_strips(slot) for slot in band["centre"]]
    widths = [max(row_width(n), row_width(p)) for n, p in centre]
    total = sum(widths) + STRIP_GAP * (len(widths) - 1)
    cursor = -total / 2
    for rows, width in zip(centre, widths):
        for row, side in zip(rows, "np"):
            placed, found = place_row(row, cursor + (width - row_width(row)) / 2)
            strips.extend(placed)
            links.update({(net, side): x for net, x in found.items()})
        cursor += width + STRIP_GAP
    for strip in strips:
        if any(token in band["axis"] for token in strip.tokens) and abs(2 * strip.x0 + strip.width) > 0.011:
            raise SystemExit(f"sense_amp layout: {strip.tokens} is off the axis by {strip.x0 + strip.width / 2:.3f} um")
    inner = total / 2 + STRIP_GAP
    for slot in band["half"]:
        rows = slot_strips(slot)
        width = max(row_width(row) for row in rows)
        for row, side in zip(rows, "np"):
            placed, found = place_row(row, -inner - width)
            for strip in placed:
                strips.append(strip)
                if TWINS[next(token for token in strip.tokens if token != "dummy")] is not None:
                    tokens, nets = mirrored(strip.tokens, strip.nets)
                    strips.append(Strip(tokens, nets, snap(-strip.x0 - strip.width)))
            for net, x in found.items():
                links[net, side] = x
                if NET_TWINS.get(net, net) != net:
                    links[NET_TWINS[net], side] = -x
        inner += width + STRIP_GAP
    for strip in strips:
        check_strip(strip)
    return strips, links


def place_row(row, x):
    placed, links = [], {}
    for strip in row:
        if isinstance(strip, str):
            links[strip[1:]] = snap(x + 0.05)
            x += RISER
            continue
        if not isinstance(strip, Strip):
            x += strip
            continue
        strip.x0 = snap(x)
        x += strip.width + STRIP_GAP
        placed.append(strip)
    return placed, links


def pack_tracks(features, stacks=(), first=()):
    """Left-edge packing of the nets onto tracks, bottom up, twins on one track.

    A net reached from the NMOS row near where another net is reached from the PMOS row on the same layer
    must lie below it, so that the two stubs never meet. The nets of each stack, given with the span that they
    share, take consecutive tracks in order.
    At each level the nets given as first go first, then the nets reached from the NMOS row alone, and those
    reached from the PMOS row alone last, which keeps their stubs short."""
    spans, sides = {}, {}
    for net, x, side, layer in features:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
        sides.setdefault(net, set()).add(side)
    apart = lambda a, b: spans[a][1] + 0.8 < spans[b][0] or spans[b][1] + 0.8 < spans[a][0]
    group_of, groups = {}, []
    for stack, span in stacks:
        for net in stack:
            spans[net] = span
            group_of[net] = len(groups)
        groups.append(list(stack))
    for net in sorted(spans, key=lambda name: (spans[name][0], name)):
        if net in group_of:
            continue
        twin = NET_TWINS.get(net)
        group = [net] + ([twin] if twin and twin != net and twin in spans and twin not in group_of and apart(net, twin) else [])
        for name in group:
            group_of[name] = len(groups)
        groups.append(group)
    height = lambda index: len(groups[index]) if index < len(stacks) else 1
    clearance = {"metal": 0.4, "poly": 0.45}
    under = {index: set() for index in range(len(groups))}
    for net_a, x_a, side_a, layer_a in features:
        for net_b, x_b, side_b, layer_b in features:
            if side_a == "n" and side_b == "p" and layer_a == layer_b and group_of[net_a] != group_of[net_b] \
                    and abs(x_a - x_b) < clearance[layer_a]:
                under[group_of[net_b]].add(group_of[net_a])
    def rank(group):
        reached = set().union(*(sides.get(net, {"n", "p"}) for net in group))
        return -1 if set(group) & set(first) else 0 if reached == {"n"} else 2 if reached == {"p"} else 1

    tracks, top_of, occupied, level = {}, {}, {}, 0
    while len(top_of) < len(groups):
        ready = sorted((index for index in range(len(groups))
                        if index not in top_of and all(top_of.get(below, math.inf) < level for below in under[index])),
                       key=lambda index: (rank(groups[index]), min(spans[net][0] for net in groups[index])))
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


class Band:
    def __init__(self, band, nodes=()):
        self.strips, self.links = place_band(band)
        self.x0 = min([strip.x0 for strip in self.strips] + list(self.links.values())) - 0.4
        self.x1 = max([strip.x0 + strip.width for strip in self.strips] + list(self.links.values())) + 0.4
        self.features = []
        for strip in self.strips:
            rail = "VSS" if strip.row == "n" else "VDD"
            for x, net in strip.columns:
                if net != rail:
                    self.features.append((net, snap(strip.x0 + x), strip.row, "metal"))
            for index, (x, token) in enumerate(strip.gates):
                self.features.append((strip.gate_net(token, index), snap(strip.x0 + x + gate_shift(strip, index)),
                                      strip.row, "poly"))
        for (net, side), x in self.links.items():
            self.features.append((net, x, side, "metal"))

        # a gate tied to VDD reaches the PMOS row's nearest VDD contact through a track of its own
        gates = [x for net, x, side, layer in self.features if net == "VDD" and side == "n"]
        self.vdd_tie = None
        if gates:
            contacts = [snap(strip.x0 + x) for strip in self.strips if strip.row == "p" for x, net in strip.columns
                        if net == "VDD"]
            self.vdd_tie = min(contacts, key=lambda x: min(abs(x - gate) for gate in gates))
            self.features.append(("VDD", self.vdd_tie, "p", "metal"))

        # each stack's shields tie to the VSS contact of the NMOS row nearest the middle of its nets
        vss = [snap(strip.x0 + x) for strip in self.strips if strip.row == "n" for x, net in strip.columns if net == "VSS"]
        self.stacks, self.shield_of = [], {}
        for name, nets in band["stacks"]:
            xs = [x for net, x, side, layer in self.features if net in nets]
            tie = min(vss, key=lambda x: abs(x - (min(xs) + max(xs)) / 2))
            stack = (f"VSS:{name}_below",) + tuple(f"VSS:{name}_{index}" if net == "VSS" else net
                                                  for index, net in enumerate(nets)) + (f"VSS:{name}_above",)
            self.stacks.append((stack, (min(xs + [tie]), max(xs + [tie]))))
            for net in stack:
                if net.startswith("VSS:"):
                    self.shield_of[net] = tie
        shields = [(net, x, "n", "metal") for net, x in self.shield_of.items()]
        self.tracks = pack_tracks(self.features + shields, self.stacks, band.get("first", ()))
        self.n_top = snap(0.64 + max(strip.w for strip in self.strips if strip.row == "n"))
        first = snap(self.n_top + 0.75)
        self.levels = {net: snap(first + index * TRACK_PITCH) for net, index in self.tracks.items()}
        self.p_bottom = snap(max(self.levels.values()) + 0.8)
        self.vdd_tap = snap(self.p_bottom + max(strip.w for strip in self.strips if strip.row == "p") + 0.3)
        self.top = snap(self.vdd_tap + 0.34 + 0.4)
        self.link_y = {"n": snap(self.n_top + 0.3), "p": snap(self.p_bottom - 0.3)}

        # each node rises from its reset drain
        self.risers = {}
        for net in nodes:
            self.risers[net] = next(x for name, x, side, layer in self.features
                                    if name == net and side == "p" and layer == "metal")

    def draw(self, spine_x, riser_top=None):
        landings = {}
        for strip in self.strips:
            n = strip.row == "n"
            bottom = snap(self.n_top - strip.w) if n else self.p_bottom
            metal, poly = draw_strip(strip, bottom, "up" if n else "down")
            for net, x, pad in metal:
                if net == ("VSS" if n else "VDD"):
                    box(LI, x - 0.085, 0.2 if n else pad, x + 0.085, pad if n else self.vdd_tap + 0.14)
                    shields = [shield for shield, tie in self.shield_of.items() if n and tie == x]
                    if shields:
                        mcon(x, pad)
                        via1(x, pad, upright=True)
                        box(MET2, x - 0.1, pad, x + 0.1, max(self.levels[net] for net in shields))
                        for shield in shields:
                            landings.setdefault((shield, "metal"), []).append(x)
                    if not n and x == self.vdd_tie:
                        mcon(x, pad)
                        via1(x, pad, upright=True)
                        box(MET2, x - 0.1, self.levels["VDD"], x + 0.1, pad)
                        landings.setdefault(("VDD", "metal"), []).append(x)
                    continue
                mcon(x, pad)
                via1(x, pad, upright=True)
                box(MET2, x - 0.1, pad, x + 0.1, self.levels[net])
                landings.setdefault((net, "metal"), []).append(x)
            for net, x, start in poly:
                box(POLY, x - 0.075, self.levels[net], x + 0.075, start)
                landings.setdefault((net, "poly"), []).append(x)

        # links to the next band: met2 from the track to a via2 beside the row on that side
        for (net, side), x in self.links.items():
            box(MET2, x - 0.14, self.link_y[side], x + 0.14, self.levels[net])
            via2(x, self.link_y[side])
            landings.setdefault((net, "metal"), []).append(x)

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
        box(NPC, self.x0, min(self.levels.values()) - 0.3, self.x1, max(self.levels.values()) + 0.2)

        # tracks; the shields cover their stack's whole span
        stack_of = {net: span for stack, span in self.stacks for net in stack}
        for net, level in self.levels.items():
            if net.startswith("VSS:"):
                xs = stack_of[net]
            else:
                xs = [x for name, x, side, layer in self.features if name == net]
            box(MET1, min(xs) - 0.3, level - 0.13, max(xs) + 0.3, level + 0.13)

        # node risers: met3 from the reset drain's stub, below the PMOS row, up past the well tap
        for net, x in self.risers.items():
            y = snap(self.p_bottom - 0.45)
            via2(x, y)
            box(MET3, x - 0.15, y, x + 0.15, riser_top)
            via2(x, riser_top)

        # rows, taps, implants and well
        n_bottom = min(self.n_top - strip.w for strip in self.strips if strip.row == "n")
        p_top = self.p_bottom + max(strip.w for strip in self.strips if strip.row == "p")
        tap_strip("n", self.x0, self.x1, 0.0)
        box(NSDM, self.x0, n_bottom - 0.125, self.x1, self.n_top + 0.125)
        box(PSDM, self.x0, self.p_bottom - 0.125, self.x1, p_top + 0.15)
        tap_strip("p", self.x0, self.x1, self.vdd_tap)
        box(NWELL, self.x0 - 0.2, self.p_bottom - 0.2, self.x1 + 0.2, self.vdd_tap + 0.54)
        box(MET1, spine_x - 0.16, 0.0, -spine_x + 0.16, 0.34)
        for x in (spine_x, -spine_x):
            via1(x, 0.17)

    def global_y(self, y):
        return snap(self.origin - y if self.flip else self.origin + y)

    def places(self):
        """A point on each port's metal."""
        found = {"VSS": (0.0, 0.17), "VDD": (0.0, snap(self.vdd_tap + 0.17))}
        for net, x, side, layer in self.features:
            if net in self.levels and not net.startswith("VSS:"):
                found.setdefault(net, (x, self.levels[net]))
        return found


# Trim block of the INP side, left of the axis; the INN side is its mirror image
class Trim:
    def __init__(self, base):
        self.columns = len(ARRAY[0].split()) + 2
        self.rows = len(ARRAY) + 2
        self.base = base
        inner = [snap(-AXIS_CLEAR - UNIT_SIDE - RING_SIDE - (self.columns - 3 - column) * UNIT_PITCH)
                 for column in range(self.columns - 2)]
        self.xs = [snap(inner[0] - RING_SIDE)] + inner + [snap(inner[-1] + RING_SIDE)]
        bottom = snap(base + 0.14 + RING_TIE + 0.165)
        inner = [snap(bottom + RING_GAP + row * UNIT_PITCH) for row in range(self.rows - 2)]
        self.ys = [bottom] + inner + [snap(inner[-1] + RING_GAP)]
        self.ring_top = snap(self.ys[-1] + UNIT_SIDE)
        self.drawn = []
        self.rails = {}

    def unit(self, column, row):
        """Token of the unit at a column and row (row 0 at the bottom); '.' is a dummy."""
        if 0 < column < self.columns - 1 and 0 < row < self.rows - 1:
            return ARRAY[self.rows - 2 - row].split()[column - 1]
        return "."

    def nets_of_units(self):
        """Plate net and gate net of every unit of the array, by column and row."""
        counts, found = {}, {}
        for column in range(1, self.columns - 1):
            for row in (2, 1):
                unit = self.unit(column, row)
                if unit == ".":
                    found[column, row] = (None, None)
                elif unit == "0t":
                    found[column, row] = ("top0", "B0")
                else:
                    index = counts.get(unit, 0)
                    counts[unit] = index + 1
                    found[column, row] = (f"plate{unit}_{index}", f"B{unit}")
        return found

    def level(self, offset):
        return snap(self.ring_top + offset)

    def draw(self, spine_x, riser_x):
        self.draw_array()
        self.draw_riser(riser_x)
        self.tie_ring(spine_x)
        self.draw_switches()
        self.draw_bottom_pair(spine_x)
        self.draw_supplies(spine_x)
        self.check_devices()

    def draw_array(self):
        """Node plate, ring plate, units, top-plate lanes and dummy ties."""
        first, last = self.xs[1], self.xs[-2]
        box(MET3, first - 0.14, self.ys[1] - 0.14, last + UNIT_SIDE + 0.14, self.ys[-2] + UNIT_SIDE + 0.14)

        # ring plate on VSS, widened where the ties land
        x_left, x_right = self.xs[0] - 0.14, self.xs[-1] + UNIT_SIDE + 0.14
        reach = RING_TIE + 0.165
        box(MET3, x_left, self.ys[0] - reach, x_right, self.ys[0] + UNIT_SIDE + 0.14)
        box(MET3, x_left, self.ys[-1] - 0.14, x_right, self.ys[-1] + UNIT_SIDE + reach)
        for x in (self.xs[0], self.xs[-1]):
            box(MET3, x - 0.14, self.ys[0], x + UNIT_SIDE + 0.14, self.ys[-1] + UNIT_SIDE)

        jog, end = self.level(0.9), self.level(LANDING + 0.165)
        for column, x in enumerate(self.xs):
            for row, y in enumerate(self.ys):
                box(CAPM, x, y, x + UNIT_SIDE, y + UNIT_SIDE)
                unit = self.unit(column, row)
                if unit == ".":
                    # tie the dummy's top plate to the ring plate outside it, or in the gap between the side units
                    via3(x + 0.24, y + 0.5)
                    tie = y + UNIT_SIDE + RING_TIE if row in (1, self.rows - 1) else y - RING_TIE
                    square(VIA3, x + 0.24, tie, 0.1)
                    box(MET4, x + 0.075, min(tie, y + 0.5) - 0.165, x + 0.405, max(tie, y + 0.5) + 0.165)
                    continue
                self.drawn.append(("unit", unit, column, row))
                via3(x + 0.76, y + 0.5)
                if row == 2:
                    # upper unit: straight up on lane A, which moves 0.15 um outward above the ring
                    box(MET4, x + 0.705, y + 0.335, x + 1.005, jog + 0.3)
                    box(MET4, x + 0.54, jog, x + 1.005, jog + 0.3)
                    box(MET4, x + 0.54, jog, x + 0.87, end)
                else:
                    # lower unit: across to lane B in the gap beside it, which moves 0.15 um toward the axis
                    box(MET4, x + 0.595, y + 0.335, x + 1.605, y + 0.665)
                    box(MET4, x + 1.305, y + 0.335, x + 1.605, jog + 0.3)
                    box(MET4, x + 1.305, jog, x + 1.77, jog + 0.3)
                    box(MET4, x + 1.44, jog, x + 1.77, end)

        # places for the node via in the gap between the rows, one beside each column
        self.node_vias = {}
        for column in range(1, self.columns - 1):
            self.node_vias[column] = (snap(self.lanes(column)[0] + 0.45), snap(self.ys[1] + UNIT_SIDE + RING_TIE))

    def draw_riser(self, riser_x):
        """Node riser from the amplifier: met2 under the ring into the node via of the nearest column, which is
        the plate's only via."""
        column = min(self.node_vias, key=lambda key: abs(self.node_vias[key][0] - riser_x))
        self.tap = column
        x, y = self.node_vias[column]
        via2(x, y)
        box(MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        low = self.riser_top()
        box(MET2, min(x, riser_x) - 0.1, low - 0.1, max(x, riser_x) + 0.1, low + 0.1)
        box(MET2, x - 0.1, low - 0.1, x + 0.1, y)

    def riser_top(self):
        """Level of the via2 that ends the amplifier's met3 riser, 1.34 um below the ring's capm."""
        return snap(self.ys[0] - ISOLATION - 0.165)

    def tie_ring(self, spine_x):
        """Ring plate to the spine, on met2 below the ring's lower left dummy."""
        x, y = snap(self.xs[0] + 0.76), snap(self.ys[0] - RING_TIE)
        via2(x, y)
        box(MET2, spine_x - 0.13, y - 0.1, x, y + 0.1)

    def lanes(self, column):
        """x of the landing of the upper and the lower unit of a column, which are its strip's contacts."""
        x = self.xs[column]
        return snap(x + 0.705), snap(x + 1.605)

    def draw_switches(self):
        """Followers and switches of every column, bit 0's devices beside the outer column, and the B rails."""
        nets = self.nets_of_units()
        p_bottom, n_bottom = self.level(P_CONTACT - 0.21), self.level(N_CONTACT - 0.21)
        p_contact, n_contact, vss = self.level(P_CONTACT), self.level(N_CONTACT), self.level(VSS_RAIL)
        gates = []
        for column in range(1, self.columns - 1):
            upper, lower = self.lanes(column)
            middle = snap(upper + 0.45)
            (upper_net, upper_gate), (lower_net, lower_gate) = nets[column, 2], nets[column, 1]

            # landings of both top plates: via3 and via2 on a met3 island, met2 down to the PMOS contact
            for x in (upper, lower) if lower_net else (upper,):
                landing = self.level(LANDING)
                box(MET3, x - 0.25, self.level(ISOLATION), x + 0.25, self.level(ISOLATION + 0.6))
                via3(x, landing)
                via2(x, landing)
                box(MET2, x - 0.14, p_contact, x + 0.14, landing)
                mcon(x, p_contact)
                via1(x, p_contact, upright=True)

            # node on met2 from the plate's via, under the ring, up to the followers' shared source; the other
            # columns take it from a rail below the PMOS contacts, so that only one tap crosses the ring
            rail = self.level(0.69)
            box(MET2, middle - 0.1, self.node_vias[column][1] if column == self.tap else rail, middle + 0.1, p_contact)
            mcon(middle, p_contact)
            via1(middle, p_contact, upright=True)

            # followers and switches, with their plates joined on li; the switches' VSS goes up on li
            ends = [upper, middle, lower] if lower_net else [upper, middle]
            if upper_net == "top0":
                self.draw_bit0(upper, p_bottom, n_bottom, gates, bool(lower_net))
                shift = 0.07
            else:
                self.switch_strip("p", ends, p_bottom)
                gates.append((snap(upper + 0.225), snap(upper + 0.225), upper_gate))
                self.drawn.append(("follow", upper_net, upper_gate, "NODE"))
                self.drawn.append(("switch", upper_net, upper_gate, "VSS"))
                box(LI, upper - 0.085, p_contact, upper + 0.085, n_contact)
                shift = 0.0
            contacts = [snap(x + shift) for x in (ends if upper_net != "top0" else ends[1:])]
            if len(contacts) > 1:
                self.switch_strip("n", contacts, n_bottom)
            if lower_net:
                gates.append((snap(middle + 0.225), snap(middle + 0.225 + shift), lower_gate))
                self.drawn.append(("follow", lower_net, lower_gate, "NODE"))
                self.drawn.append(("switch", lower_net, lower_gate, "VSS"))
                box(LI, lower - 0.085, p_contact, lower + shift + 0.085, n_contact)
            if len(contacts) > 1:
                box(LI, middle + shift - 0.085, n_contact, middle + shift + 0.085, vss + 0.1)
                mcon(middle + shift, vss)

        middles = [snap(self.lanes(column)[0] + 0.45) for column in range(1, self.columns - 1)]
        box(MET2, min(middles) - 0.1, self.level(0.69), max(middles) + 0.1, self.level(0.88))

        # gate columns up to their rails, with a jog between the rows where a switch sits off its follower;
        # neighbours on one rail share a contact
        rail_of = {f"B{bit}": self.level(FIRST_RAIL + bit * TRACK_PITCH) for bit in range(5)}
        rail_of["b0b"] = self.level(FIRST_RAIL + 5 * TRACK_PITCH)
        jog = snap((p_bottom + 0.42 + n_bottom) / 2)
        gates.sort()
        for index, (x_p, x, net) in enumerate(gates):
            box(POLY, x_p - 0.075, p_bottom - 0.13, x_p + 0.075, jog + 0.075)
            box(POLY, min(x, x_p) - 0.075, jog - 0.075, max(x, x_p) + 0.075, jog + 0.075)
            box(POLY, x - 0.075, jog - 0.075, x + 0.075, rail_of[net])
            poly_contact(x, rail_of[net])
            square(MET1, x, rail_of[net], 0.18, 0.13)
            if index and gates[index - 1][2] == net and x - gates[index - 1][1] < 0.6:
                left = gates[index - 1][1]
                box(POLY, left, rail_of[net] - 0.135, x, rail_of[net] + 0.135)
                box(LI, left, rail_of[net] - 0.115, x, rail_of[net] + 0.115)
        first, last = min(x for x_p, x, net in gates), max(x for x_p, x, net in gates)
        box(NPC, first - 0.4, rail_of["B0"] - 0.3, last + 0.4, rail_of["b0b"] + 0.3)
        self.gate_span = (first - 0.3, last + 0.3)
        for bit in range(5):
            net = f"B{bit}"
            box(MET1, self.gate_span[0], rail_of[net] - 0.13, self.gate_span[1], rail_of[net] + 0.13)
            self.rails[net] = (snap(self.gate_span[0] + 0.15), rail_of[net])

        # implants and well of both rows
        x_left = self.strip_left - 0.18
        box(PSDM, x_left, p_bottom - 0.125, 0.0, p_bottom + 0.42 + 0.125)
        box(NSDM, x_left, n_bottom - 0.125, 0.0, n_bottom + 0.42 + 0.125)
        box(NWELL, x_left, self.level(NTAP - 0.18), 0.0, p_bottom + 0.42 + 0.18)

    def switch_strip(self, kind, contacts, bottom):
        """Diffusion and contacts of a strip of minimum devices with a contact at every given x."""
        width, length = TRIM["follow"][1], TRIM["follow"][2]
        box(DIFF, contacts[0] - DIFF_END, bottom, contacts[-1] + DIFF_END, bottom + width)
        for x in contacts:
            diffusion_contacts(x, bottom, bottom + width)
        for a, b in zip(contacts, contacts[1:]):
            if abs(b - a - 0.45) > 0.001:
                raise SystemExit(f"sense_amp layout: switch contacts at {a} and {b} are not one gate apart")
        self.strip_left = min(getattr(self, "strip_left", math.inf), contacts[0] - DIFF_END)
        if length != 0.15:
            raise SystemExit("sense_amp layout: the switch row is drawn for 0.15 um gates")

    def draw_bit0(self, upper, p_bottom, n_bottom, gates, lower=True):
        """Bit 0's PMOS strip runs outward from the upper unit's contact: inverter, lift, pass and follower.

        The gates of lift, pass and follower rise past the NMOS row, so the inverter's NMOS and the bit-1 switch
        sit 0.07 um away from them, and their gates jog between the rows."""
        c = [snap(upper + 0.45 * (index - 3)) for index in range(6 if lower else 5)]
        p_contact, n_contact, vss = self.level(P_CONTACT), self.level(N_CONTACT), self.level(VSS_RAIL)
        self.switch_strip("p", c, p_bottom)
        self.switch_strip("n", [snap(c[0] - 0.07), snap(c[1] - 0.07)], n_bottom)
        gates.extend([(snap(c[0] + 0.225), snap(c[0] + 0.155), "B0"), (snap(c[1] + 0.225), snap(c[1] + 0.225), "B0"),
                      (snap(c[2] + 0.225), snap(c[2] + 0.225), "b0b"), (snap(c[3] + 0.225), snap(c[3] + 0.225), "B0")])
        for name in ("b0_inv_p", "b0_inv_n", "lift0", "pass0", "follow0"):
            self.drawn.append(("bit0", name))
        self.drawn.append(("follow", "top0", "B0", "NODE"))

        # b0b: both inverter drains on li, then met2 up to its own track and met1 to the pass gate
        box(LI, c[0] - 0.155, p_contact, c[0] + 0.085, n_contact)
        mcon(c[0], p_contact)
        via1(c[0], p_contact, upright=True)
        track = self.level(FIRST_RAIL + 5 * TRACK_PITCH)
        box(MET2, c[0] - 0.1, p_contact, c[0] + 0.1, track)
        via1(c[0], track)
        box(MET1, c[0] - 0.18, track - 0.13, c[2] + 0.225 + 0.18, track + 0.13)

        # VDD on li down to the well tap, VSS on li up to the rail
        box(LI, c[1] - 0.085, self.level(NTAP + 0.2), c[1] + 0.085, p_contact)
        box(LI, c[1] - 0.155, n_contact, c[1] + 0.015, vss + 0.1)
        mcon(c[1] - 0.07, vss)

        # bottom0: met2 up past the PMOS row, then met3 out to the lower plate
        mcon(c[2], p_contact)
        via1(c[2], p_contact, upright=True)
        box(MET2, c[2] - 0.1, p_contact, c[2] + 0.1, self.level(BOTTOM0_VIA))
        via2(c[2], self.level(BOTTOM0_VIA))
        self.bottom0 = (c[2], self.level(BOTTOM0_VIA))
        self.outer = c[0]

    def bottom_pair_x(self):
        """Left edge of the lower bit-0 units, clear of the well round bit 0's strip."""
        return snap(self.lanes(1)[0] - 1.35 - 0.855 - UNIT_SIDE)

    def draw_bottom_pair(self, spine_x):
        """The two lower units of bit 0 on their own met3 plate (bottom0), top plates on VSS."""
        x = self.bottom_pair_x()
        right = snap(x + UNIT_SIDE + 0.5)
        lower = self.level(RING_TIE + 0.165 + ISOLATION)
        upper = snap(lower + UNIT_SIDE + 0.84)
        for y in (lower, upper):
            box(CAPM, x, y, x + UNIT_SIDE, y + UNIT_SIDE)
            via3(x + 0.5, y + 0.5)
            self.drawn.append(("unit", "0b"))
        box(MET3, x - 0.14, lower - 0.14, right, upper + UNIT_SIDE + 0.14)
        wire = self.bottom0[1]
        box(MET3, right - 0.2, wire - 0.15, self.bottom0[0] + 0.165, wire + 0.15)

        # VSS: met4 over both top plates, out to a landing on the spine
        middle = snap((lower + upper + UNIT_SIDE) / 2)
        box(MET4, x + 0.335, lower + 0.335, x + 0.665, upper + 0.665)
        box(MET4, spine_x - 0.165, middle - 0.165, x + 0.665, middle + 0.165)
        if x - ISOLATION < spine_x + 0.25:
            raise SystemExit("sense_amp layout: the spine is too close to bit 0's lower plate")
        box(MET3, spine_x - 0.25, middle - 0.3, spine_x + 0.25, middle + 0.3)
        via3(spine_x, middle)
        via2(spine_x, middle)
        self.left_edge = x - 0.14

    def draw_supplies(self, spine_x):
        """Well tap on VDD to the axis, VSS rail and substrate tap out to the spine, and the spine itself."""
        tap_strip("p", self.strip_left, 0.0, self.level(NTAP))
        vss = self.level(VSS_RAIL)
        box(MET1, spine_x - 0.16, vss - 0.15, 0.0, vss + 0.15)
        via1(spine_x, vss)
        tap_strip("n", spine_x - 0.16, 0.0, self.level(PTAP))
        via1(spine_x, self.level(PTAP + 0.17))
        box(MET2, spine_x - 0.13, 0.0, spine_x + 0.13, self.level(PTAP + 0.34))
        self.top = self.level(PTAP + 0.34 + 0.3)

    def check_devices(self):
        """The devices drawn are exactly those of the trim array."""
        units = {}
        for record in self.drawn:
            if record[0] == "unit":
                units[record[1]] = units.get(record[1], 0) + 1
        expected = dict(UNIT_COUNT, **{"0b": 2})
        if units != expected:
            raise SystemExit(f"sense_amp layout: units drawn {units}, expected {expected}")
        bit0 = sorted(record[1] for record in self.drawn if record[0] == "bit0")
        if bit0 != sorted(name for name in TRIM if name not in ("switch", "follow")):
            raise SystemExit(f"sense_amp layout: bit 0 devices drawn {bit0}")
        plates = [record[1] for record in self.drawn if record[0] == "follow"]
        switches = [record[1] for record in self.drawn if record[0] == "switch"]
        if sorted(plates) != sorted(switches + ["top0"]) or len(set(plates)) != len(plates):
            raise SystemExit("sense_amp layout: every plate of bits 1 to 4 needs one follower and one switch")


def link_routes(upper, lower):
    """Met3 paths of the nets that pass from one band to the next below it: down from the upper band's via, across
    at a level of their own and down to the lower band's via. The levels are tried in every order until no two
    paths of different nets come closer than the met3 spacing."""
    up, down = ("p" if upper.flip else "n"), ("n" if lower.flip else "p")
    ends = {net: [x] for (net, side), x in upper.links.items() if side == up}
    for (net, side), x in lower.links.items():
        if side == down:
            ends.setdefault(net, []).append(x)
    if any(len(xs) != 2 for xs in ends.values()):
        raise SystemExit(f"sense_amp layout: links {ends} between two bands do not pair up")
    nets = sorted(ends)
    high, low = upper.global_y(upper.link_y[up]), lower.global_y(lower.link_y[down])
    middle = (high + low) / 2
    levels = [snap(middle + 0.63 * (index - (len(nets) - 1) / 2)) for index in range(len(nets))]
    for order in itertools.permutations(levels):
        paths = {}
        for net, level in zip(nets, order):
            a, b = ends[net]
            paths[net] = [(a - 0.165, min(level, high) - 0.165, a + 0.165, max(level, high) + 0.165),
                          (min(a, b) - 0.165, level - 0.165, max(a, b) + 0.165, level + 0.165),
                          (b - 0.165, min(level, low) - 0.165, b + 0.165, max(level, low) + 0.165)]
        if all(not (p[0] < q[2] + 0.295 and q[0] < p[2] + 0.295 and p[1] < q[3] + 0.295 and q[1] < p[3] + 0.295)
               for one, two in itertools.combinations(nets, 2) for p in paths[one] for q in paths[two]):
            return paths
    raise SystemExit("sense_amp layout: the links between the bands cross in every order")


def build(path):
    global cell
    check_counts()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("sense_amp")
    trim_cell = library.new_cell("sense_amp_trim")

    # bands from the top down; each shares its substrate or well tap with the next
    bands = [Band(BANDS[0], NODES)] + [Band(band) for band in BANDS[1:]]
    for band in bands:
        band.x0, band.x1 = min(band.x0 for band in bands), max(band.x1 for band in bands)
    bands[0].origin, bands[0].flip = 0.0, False
    for upper, lower in zip(bands, bands[1:]):
        lower.flip = not upper.flip
        if lower.flip:
            lower.origin = snap(upper.origin + 0.34)
        else:
            lower.origin = snap(upper.global_y(upper.vdd_tap + 0.34) - lower.vdd_tap)
    core = bands[0]
    bottom = min(band.origin for band in bands)

    trim = Trim(snap(core.top + 1.2))
    spine_x = snap(min(core.x0 - SPINE_CLEAR, trim.bottom_pair_x() - ISOLATION - 0.25, trim.xs[0] - 0.6))
    riser_x = core.risers["integrate_p"]
    if abs(riser_x + core.risers["integrate_n"]) > 0.001:
        raise SystemExit("sense_amp layout: the node risers are not mirror images")
    cell = trim_cell
    trim.draw(spine_x, riser_x)
    for index, band in enumerate(bands):
        cell = library.new_cell(f"sense_amp_band{index}")
        band.draw(spine_x, trim.riser_top() if index == 0 else None)
        top.add(gdstk.Reference(cell, origin=(0, band.origin), x_reflection=band.flip))
    cell = top

    # VDD: the core's rail up the axis to the well taps of both switch rows
    box(MET1, -0.15, core.vdd_tap, 0.15, trim.level(NTAP + 0.34))

    # VDD: the well taps of the bands below to the core's, on met2 beyond the right end of the bands
    x = snap(core.x1 + 0.3)
    if x + 0.5 > -spine_x:
        raise SystemExit("sense_amp layout: the VDD link is too close to the spine")
    rails = sorted({snap(band.global_y(band.vdd_tap + 0.17)) for band in bands})
    for rail in rails:
        box(MET1, core.x1 - 0.2, rail - 0.17, x + 0.18, rail + 0.17)
        via1(x, rail)
    box(MET2, x - 0.13, rails[0], x + 0.13, rails[-1])

    # VSS: the spine down to the lowest substrate tap
    for x in (spine_x, -spine_x):
        box(MET2, x - 0.13, bottom, x + 0.13, 0.34)

    # links between the bands
    for upper, lower in zip(bands, bands[1:]):
        for net, rectangles in link_routes(upper, lower).items():
            for rectangle in rectangles:
                box(MET3, *rectangle)

    top.add(gdstk.Reference(trim_cell))
    top.add(gdstk.Reference(trim_cell, rotation=math.pi, x_reflection=True))
    top.flatten()
    for other in list(library.cells):
        if other is not top:
            library.remove(other)

    # join low-threshold implants closer than their spacing rule, such as the two latch strips at the axis
    implants = top.get_polygons(layer=LVTN[0], datatype=LVTN[1])
    top.filter([LVTN], remove=True)
    grown = gdstk.offset(implants, 0.19, join="miter", layer=LVTN[0], datatype=LVTN[1])
    top.add(*gdstk.offset(grown, -0.19, join="miter", layer=LVTN[0], datatype=LVTN[1]))
    places = {}
    for band in bands:
        for net, (x, y) in band.places().items():
            places.setdefault(net, (x, band.global_y(y)))

    # port labels on met1
    for name in PORTS:
        if name.startswith(("TP", "TN")):
            x, y = trim.rails[f"B{name[2]}"]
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
