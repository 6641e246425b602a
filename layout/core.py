#!/usr/bin/env python3
"""Draw the veecal core (vtoi, band_dac and ring) as one GDS cell."""

import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# SIZES NOT IN THE NETLISTS
FINGER_W = {"header": 6, "footer": 5, "inverter_p": 3, "inverter_n": 1, "switch": 4, "vtoi_in": 5}
DAC_COLUMNS = 16            # units a row in the DAC array, dummies aside
FILTER_SEGMENTS = 20        # straight pieces of each 1000 um filter resistor
TRACK = 0.46                # channel track pitch, met2
SPINE = 0.7                 # spine pitch, met3
GRID = 0.005

# LAYERS
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, HVTP, RPM, POLYRES = (93, 44), (94, 20), (125, 44), (78, 44), (86, 20), (66, 13)
LABEL = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# NETLISTS
def devices(block, subckt=None):
    """{name: (nets, model, w, l)} from one subcircuit of a block's file."""
    found, inside = {}, None
    for line in (ROOT / "blocks" / f"{block}.sp").read_text().splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        if inside != (subckt or block):
            continue
        if words and words[0][0] == "X" and "sky130_fd_pr__" not in line and len(words) > 2:
            found[words[0]] = (words[1:-1], words[-1], 0.0, 0.0)
            continue
        if not words or words[0][0] not in "XM" or "sky130_fd_pr__" not in line:
            continue
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        sizes = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
        found[words[0]] = (nets, model.replace("sky130_fd_pr__", ""), float(sizes.get("w", 0)), float(sizes.get("l", 0)))
    return found


def fingers(total, widest, even=True):
    """Equal fingers of at most widest, each on the 5 nm grid."""
    count = max(1, math.ceil(total / widest - 1e-9))
    while abs(snap(total / count) * count - total) > 1e-6 or (even and count % 2):
        count += 1
    return count, snap(total / count)


# DRAWING
class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.name = name

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, layer, text, x, y):
        kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=kind[0], texttype=kind[1]))

    # CUTS
    # A cut with the metal below and above it, each given as half sizes in x and y.
    STACKS = {
        "mcon": (MCON, 0.17, LI, (0.085, 0.085), MET1, (0.115, 0.145)),
        "via1": (VIA1, 0.15, MET1, (0.13, 0.16), MET2, (0.16, 0.15)),
        "via2": (VIA2, 0.2, MET2, (0.185, 0.15), MET3, (0.165, 0.165)),
        "via3": (VIA3, 0.2, MET3, (0.165, 0.19), MET4, (0.165, 0.165)),
    }

    def via(self, kind, x, y):
        cut, side, lower, (lower_x, lower_y), upper, (upper_x, upper_y) = self.STACKS[kind]
        self.square(cut, x, y, side)
        self.box(lower, x - lower_x, y - lower_y, x + lower_x, y + lower_y)
        self.box(upper, x - upper_x, y - upper_y, x + upper_x, y + upper_y)

    def mcon(self, x, y):
        self.via("mcon", x, y)

    def via1(self, x, y):
        self.via("via1", x, y)

    def via2(self, x, y):
        self.via("via2", x, y)

    def via3(self, x, y):
        self.via("via3", x, y)


def spread(start, stop, size, pitch):
    """Centres of as many cuts of size at pitch as fit in start..stop."""
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    middle = (start + stop) / 2
    return [snap(middle + (index - (count - 1) / 2) * pitch) for index in range(count)]


def contact_column(cell, centre, y, top):
    """Diffusion contacts from y to top with their li strap; returns the strap's ends."""
    cuts = spread(y + 0.06, top - 0.06, 0.17, 0.34)
    for cy in cuts:
        cell.square(LICON, centre, cy, 0.17)
    li0, li1 = cuts[0] - 0.165, cuts[-1] + 0.165
    cell.box(LI, centre - 0.085, li0, centre + 0.085, li1)
    return li0, li1


# TRANSISTOR ROWS
# A group is one diffusion strip: columns of source and drain contacts between vertical gates.
# Every column's met1 runs out to the channel above or below; gates join on poly bars, whose
# li ends past the strip, where a met1 stub runs to a channel.
CONTACT = 0.29              # column between gates: licon and 0.06 to each gate
END_GAP = 0.26              # strip end to a gate stub centre
PAD = 0.40                  # least distance between met1 lines of the channel


class Group:
    def __init__(self, model, w, l, columns, gates, up=(), bars=None, exits=None, stubs=None):
        self.model, self.w, self.l = model, w, l
        self.columns, self.gates = list(columns), list(gates)
        self.up = set(up)                     # column nets that leave upwards
        nets = list(dict.fromkeys(self.gates))
        self.bars = bars or {net: side for net, side in zip(nets, ("below", "above"))}
        self.exits = exits or {net: ("left" if self.bars[net] == "above" and len(nets) > 1 else "right") for net in nets}
        self.stubs = dict(self.bars) | (stubs or {})
        assert len(self.columns) == len(self.gates) + 1

    @property
    def width(self):
        return len(self.columns) * CONTACT + len(self.gates) * self.l

    @property
    def pfet(self):
        return self.model.startswith("pfet")


class Row:
    """Groups side by side, strips aligned at the channel side."""

    def __init__(self, groups, align="bottom", gap=0.92, x=0.0, gaps=None):
        self.groups, self.align = groups, align
        self.places, here = [], x
        for index, group in enumerate(groups):
            self.places.append(snap(here))
            here += group.width + (gaps[index] if gaps else gap)
        self.right = snap(here)
        self.tall = max(group.w for group in groups)
        two = any(len(set(group.bars.values())) > 1 for group in groups)
        self.reach = 0.35 if two else 0.2             # strip edge to bar
        self.above = self.tall + self.reach + 0.33
        self.below = self.reach + 0.33

    def bottom_of(self, group):
        return 0 if self.align == "bottom" else self.tall - group.w

    def draw(self, cell, y):
        """Draw at strip base y; returns the pins [(x, net, side, y_edge)]."""
        pins = []
        for group, x in zip(self.groups, self.places):
            pins += self._group(cell, group, x, y + self.bottom_of(group), y)
        return pins

    def _group(self, cell, group, x, y, base):
        w, l = group.w, group.l
        top = y + w
        cell.box(DIFF, x, y, x + group.width, top)
        implant = PSDM if group.pfet else NSDM
        cell.box(implant, x - 0.125, y - 0.125, x + group.width + 0.125, top + 0.125)
        if "lvt" in group.model:
            cell.box(LVTN, x - 0.18, y - 0.18, x + group.width + 0.18, top + 0.18)
        if "hvt" in group.model:
            cell.box(HVTP, x - 0.18, y - 0.18, x + group.width + 0.18, top + 0.18)
        if group.pfet:
            cell.box(NWELL, x - 0.18, y - 0.18, x + group.width + 0.18, top + 0.18)
        pins = []
        row_top, row_bottom = base + self.tall, base

        # COLUMNS
        for index, net in enumerate(group.columns):
            centre = snap(x + CONTACT / 2 + index * (CONTACT + l))
            li0, li1 = contact_column(cell, centre, y, top)
            metal = spread(li0, li1, 0.17, 0.36)
            for cy in metal:
                cell.square(MCON, centre, cy, 0.17)
            if net is None:
                continue
            side = "above" if net in group.up else "below"
            if side == "above":
                edge = row_top + self.reach + 0.33
                cell.box(MET1, centre - 0.115, metal[0] - 0.145, centre + 0.115, edge)
            else:
                edge = row_bottom - self.reach - 0.33
                cell.box(MET1, centre - 0.115, edge, centre + 0.115, metal[-1] + 0.145)
            pins.append((centre, net, side, edge))

        # GATES
        for index, net in enumerate(group.gates):
            left = x + CONTACT + index * (CONTACT + l)
            side = group.bars[net]
            if side == "above":
                cell.box(POLY, left, y - 0.13, left + l, row_top + self.reach)
            else:
                cell.box(POLY, left, row_bottom - self.reach, left + l, top + 0.13)
        for net, side in group.bars.items():
            lefts = [x + CONTACT + index * (CONTACT + l) for index, gate in enumerate(group.gates) if gate == net]
            centres = [snap(left + l / 2) for left in lefts]
            if side == "above":
                b0 = row_top + self.reach
            else:
                b0 = row_bottom - self.reach - 0.33
            b1 = b0 + 0.33
            cy = snap(b0 + 0.165)
            cell.box(POLY, min(lefts), b0, max(lefts) + l, b1)
            cell.box(POLY, centres[0] - 0.165, b0, centres[-1] + 0.165, b1)
            for cx in centres:
                cell.square(LICON, cx, cy, 0.17)
            cell.box(NPC, centres[0] - 0.185, cy - 0.185, centres[-1] + 0.185, cy + 0.185)
            exit_x = snap(x - END_GAP if group.exits[net] == "left" else x + group.width + END_GAP)
            cell.box(LI, min(exit_x - 0.085, centres[0] - 0.165), cy - 0.085, max(exit_x + 0.085, centres[-1] + 0.165), cy + 0.085)
            cell.square(MCON, exit_x, cy, 0.17)
            towards = group.stubs[net]
            if towards == "above":
                edge = row_top + self.reach + 0.33
                cell.box(MET1, exit_x - 0.115, cy - 0.145, exit_x + 0.115, edge)
            else:
                edge = row_bottom - self.reach - 0.33
                cell.box(MET1, exit_x - 0.115, edge, exit_x + 0.115, cy + 0.145)
            pins.append((exit_x, net, towards, edge))
        return pins


def draw_rows(cell, rows, spines=(), start=0.0, extra=None, ranks=None, exits=None):
    """Stack rows upwards, with a channel of met2 tracks below, between and above them.
    spines: [(x, net)] met3 lines that take each of their net's tracks through a via2.
    Returns (top, bases, via2 places by net)."""
    exits = exits or {}
    spine_nets = {net for _, net in spines} | set(exits)

    def channels_of(bases):
        found = [[] for _ in range(len(rows) + 1)]
        for index, row in enumerate(rows):
            for x, net, side, edge in row.draw(Cell("scratch"), bases[index]):
                found[index + (side == "above")].append((x, net, "below" if side == "above" else "above", edge))
        return found

    orders = [_track_order(pins, spine_nets, ranks or {}) for pins in channels_of([0.0] * len(rows))]
    heights = [0.6 + len(order) * TRACK + (extra or {}).get(index, 0) for index, order in enumerate(orders)]
    bases, y = [], start
    for index, row in enumerate(rows):
        y = snap(y + heights[index] + row.below)
        bases.append(y)
        y += row.above
    top = snap(y + heights[-1])
    for index, row in enumerate(rows):
        row.draw(cell, bases[index])

    vias = {}
    for index, pins in enumerate(channels_of(bases)):
        high = bases[index] - rows[index].below if index < len(rows) else top
        order = orders[index]
        for slot, net in enumerate(order):
            ty = snap(high - 0.45 - slot * TRACK)
            ends = [x for x, pin_net, _, _ in pins if pin_net == net] + [sx for sx, spine_net in spines if spine_net == net]
            if net in exits:
                ends.append(exits[net])
                vias.setdefault(net, []).append((exits[net], ty))
            cell.box(MET2, min(ends) - 0.185, ty - 0.15, max(ends) + 0.185, ty + 0.15)
            placed = []
            for x, pin_net, side, edge in sorted(pins):
                if pin_net == net:
                    cell.box(MET1, x - 0.13, ty, x + 0.13, edge)
                    if placed and x - placed[-1] < PAD:
                        cell.box(MET1, placed[-1] - 0.13, ty - 0.16, x + 0.13, ty + 0.16)
                    else:
                        cell.via1(x, ty)
                        placed.append(x)
            for sx, spine_net in spines:
                if spine_net == net:
                    cell.via2(sx, ty)
                    vias.setdefault(net, []).append((sx, ty))
        _check_channel(pins, order)
    lows = [start] + [bases[index] + row.above for index, row in enumerate(rows)]
    return top, bases, lows, vias


def _track_order(pins, spine_nets, ranks):
    """Nets met from above first, shared nets next, nets met from below last."""
    above = {net for _, net, side, _ in pins if side == "above"}
    below = {net for _, net, side, _ in pins if side == "below"}
    counts = {}
    for _, net, _, _ in pins:
        counts[net] = counts.get(net, 0) + 1
    wanted = [net for net in dict.fromkeys(net for _, net, _, _ in pins) if counts[net] > 1 or net in spine_nets]
    order = sorted(wanted, key=lambda net: (0 if net not in below else 2 if net not in above else 1, ranks.get(net, 0)))
    return order


def _check_channel(pins, order):
    slot = {net: index for index, net in enumerate(order)}
    for a in pins:
        for b in pins:
            if a[1] == b[1] or a[1] not in slot or b[1] not in slot:
                continue
            if abs(a[0] - b[0]) < PAD - 1e-6:
                # a from above reaches down to its track, b from below up to its own
                if a[2] == "above" and b[2] == "below" and slot[a[1]] >= slot[b[1]]:
                    raise SystemExit(f"channel clash at x={a[0]}: {a[1]} from above and {b[1]} from below")
                if a[2] == b[2]:
                    raise SystemExit(f"channel clash at x={a[0]}: {a[1]} and {b[1]}")


# RESISTORS
# res_high_po bodies lie along x. A head is 2 um of contact slot, as the kit's generator draws it.
HEAD = 2.0


class Resistors:
    """Straight res_high_po bodies side by side in x; each head's met1 runs to a channel."""

    def __init__(self, parts, w, gap=1.2, x=0.0):
        self.parts, self.w, self.gap, self.x = parts, w, gap, x   # parts: [(length, left net, right net, left side, right side)]
        self.above = w + 0.6
        self.below = 0.6

    def draw(self, cell, y):
        pins, w, x = [], self.w, self.x
        for length, left, right, left_side, right_side in self.parts:
            x0, x1 = x + HEAD + 0.08, x + HEAD + 0.08 + length
            cell.box(POLY, x0 - HEAD - 0.08, y, x1 + HEAD + 0.08, y + w)
            cell.box(POLYRES, x0, y, x1, y + w)
            cell.box(RPM, x0 - HEAD - 0.28, y - 0.2 - (0.46 if w < 1 else 0), x1 + HEAD + 0.28, y + w + 0.2 + (0.46 if w < 1 else 0))
            cell.box(PSDM, x0 - HEAD - 0.19, y - 0.11, x1 + HEAD + 0.19, y + w + 0.11)
            cell.box(NPC, x0 - HEAD - 0.175, y - 0.095, x1 + HEAD + 0.175, y + w + 0.095)
            for end, net, side in ((x0, left, left_side), (x1, right, right_side)):
                a, b = (end - HEAD, end) if end == x0 else (end, end + HEAD)
                cy = y + w / 2
                cell.box(LICON, a, cy - 0.095, b, cy + 0.095)
                cell.box(LI, a - 0.08, y, b + 0.08, y + w)
                for cx in spread(a, b, 0.17, 0.36):
                    cell.square(MCON, cx, cy, 0.17)
                cell.box(MET1, a - 0.05, cy - 0.125, b + 0.05, cy + 0.125)
                px = snap((a + b) / 2)
                if side == "above":
                    edge = y + self.above
                    cell.box(MET1, px - 0.115, cy, px + 0.115, edge)
                else:
                    edge = y - self.below
                    cell.box(MET1, px - 0.115, edge, px + 0.115, cy)
                pins.append((px, net, side, edge))
            x = x1 + HEAD + 0.08 + self.gap
        return pins

    @property
    def right(self):
        return self.x + sum(length + 2 * HEAD + 0.16 + self.gap for length, *_ in self.parts)


# GUARD RINGS
def guard(cell, x0, y0, x1, y1, kind):
    """Tap ring, li over it; the ring's net reaches it through via stacks where spines cross."""
    implant = PSDM if kind == "p" else NSDM
    for a, b, c, d in ((x0, y0, x1, y0 + 0.34), (x0, y1 - 0.34, x1, y1), (x0, y0, x0 + 0.34, y1), (x1 - 0.34, y0, x1, y1)):
        cell.box(TAP, a, b, c, d)
        cell.box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for cx in spread(x0 + 0.5, x1 - 0.5, 0.17, 0.51):
        for cy in (y0 + 0.17, y1 - 0.17):
            cell.square(LICON, cx, cy, 0.17)
    for cy in spread(y0 + 0.5, y1 - 0.5, 0.17, 0.51):
        for cx in (x0 + 0.17, x1 - 0.17):
            cell.square(LICON, cx, cy, 0.17)
    for a, b, c, d in ((x0, y0, x1, y0 + 0.34), (x0, y1 - 0.34, x1, y1), (x0, y0, x0 + 0.34, y1), (x1 - 0.34, y0, x1, y1)):
        cell.box(LI, a + 0.085, b + 0.085, c - 0.085, d - 0.085)
    if kind == "n":
        cell.box(NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def tie(cell, x, y):
    """li ring to a met3 spine: mcon, via1 and via2 stacked at one place."""
    cell.mcon(x, y)
    cell.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    cell.via1(x, y)
    cell.via2(x, y)


def spine(cell, x, y0, y1, net=None, label=False):
    cell.box(MET3, x - 0.165, y0, x + 0.165, y1)
    if label:
        cell.label(MET3, net, x, y1 - 0.2)


def chain(source, parts):
    """Columns and gates of fingers that alternate drain and source: parts are [(drain, gate, count)]."""
    columns, gates = [source], []
    for drain, gate, count in parts:
        for _ in range(count):
            gates.append(gate)
            columns.append(drain if len(columns) % 2 else source)
    return columns, gates


def with_dummies(columns, gates, rail):
    """A shorted dummy finger at each end that already ends on the rail."""
    before, after = columns[0] == rail, columns[-1] == rail
    return [rail] * before + columns + [rail] * after, [rail] * before + gates + [rail] * after


def ring_guards(cell, left, right, bottom, top, split, kind_below="p", kind_above="n"):
    """A p ring from bottom to split and an n ring, in its own well, from split to top."""
    guard(cell, left, bottom, right, split, kind_below)
    guard(cell, left, split + 0.6, right, top, kind_above)


def finish(cell, rows, spines, ports, split, start=1.0, ranks=None, exits=None):
    """Rows, spines and guard rings: a p ring round the rows below split, an n ring in its well above.
    The rings' inner edges lie under the tracks of channel split; ties are on the outer edges."""
    scratch = Cell("scratch")
    extra = {split: 2.4}
    left = min(x for x, _ in spines) - 1.0
    exits = {net: left for net in exits or ()}
    top, bases, lows, vias = draw_rows(scratch, rows, spines, start, extra, ranks, exits)
    room = bases[split] - rows[split].below - lows[split]
    extra = {split: max(0.0, 2.4 - (room - 2.4))}
    top, bases, lows, vias = draw_rows(cell, rows, spines, start, extra, ranks, exits)
    right = max(row.right for row in rows) + 1.0
    for net in exits:
        x, y = vias[net][-1]
        cell.label(MET2, net, x + 0.1, y)
    bottom, ceiling = 0.0, top + 1.0
    middle = lows[split] + 0.3
    guard(cell, left, bottom, right, middle + 0.34, "p")
    guard(cell, left, middle + 1.34, right, ceiling, "n")

    # Tap strips under the tracks keep every diffusion within the latch-up distance of a tap.
    for index in list(range(1, split)) + list(range(split + 1, len(rows))):
        kind = "p" if index < split else "n"
        y = lows[index] + 0.3
        cell.box(TAP, left, y, right, y + 0.34)
        cell.box(PSDM if kind == "p" else NSDM, left, y - 0.125, right, y + 0.465)
        for cx in spread(left + 0.7, right - 0.7, 0.17, 0.51):
            cell.square(LICON, cx, y + 0.17, 0.17)
        cell.box(LI, left + 0.085, y + 0.085, right - 0.085, y + 0.255)
    for x, net in spines:
        spine(cell, x, bottom, ceiling, net, net in ports)
        if net == "vss":
            tie(cell, x, bottom + 0.17)
        if net == "vdd":
            tie(cell, x, ceiling - 0.17)
    cell.spines = dict((net, x) for x, net in spines)
    cell.ceiling = ceiling
    cell.exits = {net: vias[net][-1] for net in exits}
    cell.extent = (left - 0.18, -0.18, max(right, cell.cell.bounding_box()[1][0]) + 0.18, ceiling + 0.18)


def left_spines(nets):
    return [(snap(-1.0 - index * SPINE), net) for index, net in enumerate(nets)]


# VTOI
def vtoi():
    cell, part = Cell("vtoi"), devices("vtoi")
    nets, model, w, l = part["XMin"]
    count, width = fingers(w, FINGER_W["vtoi_in"])
    converter = Group(model, width, l, *chain(nets[2], [(nets[0], nets[1], count)]))

    foot, nfoot = part["XMfoot"], part["XMnfoot"]
    count, width = fingers(foot[2], FINGER_W["switch"])
    count_n, _ = fingers(nfoot[2], width)
    footers = Group(foot[1], width, foot[3], *chain("vss", [(foot[0][0], foot[0][1], count), (nfoot[0][0], nfoot[0][1], count_n)]))

    nmaster = [part[name] for name in part if name.startswith("XMnmaster")]
    diode = Group(nmaster[0][1], nmaster[0][2], nmaster[0][3],
                  *chain(nmaster[0][0][2], [(one[0][0], one[0][1], 1) for one in nmaster]))

    pmos = [part[name] for name in part if name.startswith(("XMpmaster", "XMpcopy"))]
    masters = []
    for drain in dict.fromkeys(one[0][0] for one in pmos):
        own = [one for one in pmos if one[0][0] == drain]
        columns, gates = with_dummies(*chain("vdd", [(drain, one[0][1], 1) for one in own]), "vdd")
        masters.append(Group(own[0][1], own[0][2], own[0][3], columns, gates,
                             bars={"pfine": "below", "vdd": "above"}, stubs={"vdd": "below"},
                             exits={"pfine": "right", "vdd": "left"}))

    resistor = part["XRdegen"]
    degeneration = Resistors([(resistor[3], resistor[0][0], resistor[0][1], "above", "above")], resistor[2], x=0.5)
    rows = [degeneration, Row([footers], x=0.5), Row([converter], x=0.5), Row([diode], x=0.5), Row(masters, x=0.5)]
    ports = ["vdd", "vss", "vtune", "sleep", "sleep_b", "pfine", "nfine"]
    spines = left_spines(ports + ["source", "nfoot"])
    finish(cell, rows, spines, ports, 4)
    return cell


# RING
def interleave(first, first_count, second, second_count):
    """Gate nets with second spread evenly among first."""
    total = first_count + second_count
    return [second if (index + 1) * second_count // total != index * second_count // total else first for index in range(total)]


def starving_group(stage, kind, rail, node, up, index):
    """One stage's starving devices of one kind: the coarse and fine gates interleaved."""
    found = [one for one in stage.values() if one[1].startswith(kind) and one[0][0] == node and one[0][2] == rail]
    bias = list(dict.fromkeys(one[0][1] for one in found))
    coarse = [one for one in found if one[0][1] == bias[0]]
    fine = [one for one in found if one[0][1] != bias[0]]
    gates = interleave(bias[0], len(coarse), bias[-1], len(fine)) if fine else [bias[0]] * len(coarse)
    columns = [rail if at % 2 == 0 else f"{node}{index}" for at in range(len(gates) + 1)]
    bars = {bias[-1]: "above", bias[0]: "below"} if fine else {bias[0]: "below"}
    away = "above" if up == "rail" else "below"
    return Group(found[0][1], found[0][2], found[0][3], columns, gates,
                 up={rail} if up == "rail" else {f"{node}{index}"}, bars=bars, stubs={net: away for net in bars},
                 exits={bias[-1]: "left", bias[0]: "right"} if fine else {bias[0]: "right"})


def strip(cell, x, y, w, l, model, count, bare=()):
    """One diffusion strip of count gates; returns the column centres. Columns in bare get no mcon."""
    width = (count + 1) * CONTACT + count * l
    top = y + w
    cell.box(DIFF, x, y, x + width, top)
    pfet = model.startswith("pfet")
    cell.box(PSDM if pfet else NSDM, x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if "lvt" in model:
        cell.box(LVTN, x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)
    centres = []
    for index in range(count + 1):
        centre = snap(x + CONTACT / 2 + index * (CONTACT + l))
        li0, li1 = contact_column(cell, centre, y, top)
        if index not in bare:
            metal = spread(li0, li1, 0.17, 0.36)
            for cy in metal:
                cell.square(MCON, centre, cy, 0.17)
            cell.box(MET1, centre - 0.115, metal[0] - 0.145, centre + 0.115, metal[-1] + 0.145)
        centres.append(centre)
    return centres


def gate_pad(cell, x, y):
    """Poly pad with one licon and its li."""
    cell.box(POLY, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    cell.square(LICON, x, y, 0.17)
    cell.box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cell.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)


def track(cell, y, x0, x1):
    cell.box(MET2, min(x0, x1) - 0.185, y - 0.15, max(x0, x1) + 0.185, y + 0.15)


def drop(cell, x, y_from, y_to):
    """met1 from a column's mcons to a met2 track, with the via1 on the track."""
    cell.box(MET1, x - 0.115, min(y_from, y_to), x + 0.115, max(y_from, y_to))
    cell.via1(x, y_to)


def extend(cell, x, y0, y1):
    cell.box(MET3, x - 0.165, y0, x + 0.165, y1)


def ring():
    cell, part = Cell("ring"), devices("ring")
    stage_part = devices("ring", "ring_stage")
    instances = sorted(name for name, one in part.items() if one[1] == "ring_stage")
    count = len(instances)
    stage_ports = next(line.split()[2:] for line in (ROOT / "blocks" / "ring.sp").read_text().splitlines()
                       if line.startswith(".subckt ring_stage"))
    stage_nets = []
    for index, name in enumerate(instances, 1):
        nets = dict(zip(stage_ports, part[name][0]))
        nets.update(sp=f"sp{index}", sn=f"sn{index}")
        stage_nets.append(nets)

    nets, model, w, l = part["XMfoot"]
    fcount, width = fingers(w, FINGER_W["footer"])
    footer = Group(model, width, l, *chain(nets[2], [(nets[0], nets[1], fcount)]), up={nets[0]})
    nets, model, w, l = part["XMhead"]
    hcount, width = fingers(w, FINGER_W["header"])
    header = Group(model, width, l, *chain(nets[2], [(nets[0], nets[1], hcount)]), up={nets[2]})
    dnets, dmodel, dw, dl = part["XMdhead"]
    dcount, width = fingers(dw, FINGER_W["header"])
    dummy_header = Group(dmodel, width, dl, *chain(dnets[2], [(dnets[0], dnets[1], dcount)]), up={dnets[2]})

    # Both starving rows keep one pitch, so stage k of each row lines up.
    nstarve = [starving_group(stage_part, "nfet", "rail_n", "sn", "node", index) for index in range(1, count + 1)]
    pstarve = [starving_group(stage_part, "pfet", "rail_p", "sp", "rail", index) for index in range(1, count + 1)]
    pitch = max(group.width for group in pstarve + nstarve) + 0.92
    x0 = 0.5
    rows = [Row([footer], x=x0), Row(nstarve, x=x0, gap=pitch - nstarve[0].width),
            Row(pstarve, x=x0, gap=pitch - pstarve[0].width), Row([header, dummy_header], x=x0)]
    ports = ["vdd", "vss", "pcoarse", "ncoarse", "pfine", "nfine", "sleep", "sleep_b", "out"]
    spines = left_spines([port for port in ports if port != "out"] + ["rail_d"])
    caps = [(one[0][0], one[2]) for one in stage_part.values() if one[1].startswith("cap_mim")]
    right = max(row.right for row in rows) + 1.6
    reservoirs = [(f"{net}{index}", side) for index in range(1, count + 1) for net, side in caps]
    for column, (net, _) in enumerate(reservoirs):
        spines.append((snap(right + column * SPINE), net))
    ranks = {f"sp{(count + 1) // 2}": -1, f"sn{(count + 1) // 2}": 1}
    finish(cell, rows, spines, ports, 2, ranks=ranks)
    where = dict((net, x) for x, net in spines)
    top = inverters(cell, part, stage_part, stage_nets, where, cell.ceiling, right - 1.6)
    reservoir_bank(cell, reservoirs, right, where)
    corner = cell.cell.bounding_box()[1]
    cell.extent = (cell.extent[0], -2.0, corner[0] + 0.18, max(top, corner[1]))
    return cell


def inverters(cell, part, stage_part, stage_nets, where, base, right):
    """The three inverters side by side above the rows, P under N on shared gates, each with its
    output on li to the next one's gate. A dummy load sits between each pair, on the hop itself;
    the last output runs back over the N row on met2 and up to the top edge, where the buffer
    is placed."""
    count = len(stage_nets)
    pdev = next(one for one in stage_part.values() if one[1].startswith("pfet") and one[0][2] == "sp")
    ndev = next(one for one in stage_part.values() if one[1].startswith("nfet") and one[0][2] == "sn")
    pcount, pw = fingers(pdev[2], FINGER_W["inverter_p"])
    ncount, nw = fingers(ndev[2], FINGER_W["inverter_n"])
    assert pcount == ncount and pdev[3] == ndev[3]
    l = pdev[3]
    dummies = [(part[f"XMdp{index}"], part[f"XMdn{index}"]) for index in range(1, count)]
    park = part["XMpark"]
    inverter_width = (pcount + 1) * CONTACT + pcount * l
    load_width = 2 * CONTACT + l
    gap = 0.9                                           # strip to strip, room for the next gate pad

    # PLACES
    width = load_width + 1.1 + count * inverter_width + (count - 1) * (2 * gap + load_width)
    park_x = snap(right - 1.0 - width)
    places, x = [], park_x + load_width + 1.1
    for index in range(count):
        places.append(("inverter", snap(x)))
        x += inverter_width + gap
        if index < count - 1:
            places.append(("load", snap(x)))
            x += load_width + gap

    # HEIGHTS
    low_tracks = ["rail_d"] + [nets["sp"] for nets in stage_nets]
    high_tracks = [nets["sn"] for nets in stage_nets]
    low = [snap(base + 0.55 + index * TRACK) for index in range(len(low_tracks))]
    p_bottom = snap(low[-1] + 0.55)
    p_top = snap(p_bottom + pw)
    hop_y = snap(p_top + 0.35)                          # gate pads and outputs, li
    n_bottom = snap(p_top + 0.7)
    wrap_y = snap(n_bottom + park[2] / 2)               # last output back to the first gate, met2
    n_top = snap(n_bottom + nw)
    n_high = snap(n_bottom + max([nw, park[2]] + [n[2] for _, n in dummies]))
    high = [snap(n_high + 0.55 + index * TRACK) for index in range(len(high_tracks))]
    tap_y = snap(high[-1] + 0.45)
    top = snap(tap_y + 0.34 + 0.6)
    left = where["rail_d"] - 0.4

    # N-WELL
    # It meets the n guard ring of the rows, which ties it to vdd.
    cell.box(NWELL, park_x - 0.5, base - 0.5, right - 0.5, p_top + 0.18)

    pads, drains, nsources, psources = [], [], {}, {}
    stage = 0
    for kind, x in places:
        if kind == "inverter":
            nets = stage_nets[stage]
            psd = strip(cell, x, p_bottom, pw, l, pdev[1], pcount, bare={1})
            nsd = strip(cell, x, n_bottom, nw, l, ndev[1], ncount, bare={1})
            psources.setdefault(nets["sp"], []).extend((x, p_bottom + 0.2) for x in psd[0::2])
            nsources.setdefault(nets["sn"], []).extend(nsd[0::2])
            drain = psd[1]
            stage += 1
        else:
            (pn, pm, pwd, _), (nn, nm, nwd, _) = dummies[stage - 1]
            psd = strip(cell, x, p_top - pwd, pwd, l, pm, 1)
            nsd = strip(cell, x, n_bottom, nwd, l, nm, 1)
            psources.setdefault(pn[2], []).append((psd[0], p_top - pwd + 0.2))
            nsources.setdefault(nn[2], []).append(nsd[0])
            cell.box(MET1, psd[1] - 0.115, p_top - 0.3, psd[1] + 0.115, n_bottom + 0.3)
            drain = None
        gates = [snap(x + CONTACT + index * (CONTACT + l)) for index in range(len(psd) - 1)]
        bottom = p_bottom if kind == "inverter" else p_top - pwd
        for gx in gates:
            cell.box(POLY, gx, bottom - 0.13, gx + l, (n_top if kind == "inverter" else n_bottom + nwd) + 0.13)
        pad = snap(x - 0.45)
        gate_pad(cell, pad, hop_y)
        cell.box(POLY, pad, hop_y - 0.165, gates[-1] + l, hop_y + 0.165)
        pads.append(pad)
        if drain is not None:
            cell.box(LI, drain - 0.085, p_top - 0.3, drain + 0.085, n_bottom + 0.3)
            drains.append(drain)

    # RING NODES
    inverter_pads = [pad for (kind, _), pad in zip(places, pads) if kind == "inverter"]
    for index in range(count - 1):
        cell.box(LI, drains[index] - 0.085, hop_y - 0.085, inverter_pads[index + 1] + 0.165, hop_y + 0.085)

    # PARK SWITCH AND OUTPUT
    _, pmodel, pwidth, pl = park
    psd = strip(cell, park_x, n_bottom, pwidth, pl, pmodel, 1, bare={0})
    source, drain_x = psd
    cell.box(POLY, park_x + CONTACT, n_bottom - 0.13, park_x + CONTACT + pl, n_bottom + pwidth + 0.4)
    sleep_y = snap(n_bottom + pwidth + 0.4)
    sleep_x = snap(drain_x + 0.08)
    gate_pad(cell, sleep_x, sleep_y)
    cell.box(POLY, park_x + CONTACT, sleep_y - 0.165, sleep_x, sleep_y + 0.165)
    cell.mcon(sleep_x, sleep_y)
    cell.box(MET1, where["sleep"] - 0.16, sleep_y - 0.115, sleep_x + 0.115, sleep_y + 0.115)
    cell.via1(where["sleep"], sleep_y)
    cell.via2(where["sleep"], sleep_y)
    extend(cell, where["sleep"], base - 1.0, sleep_y + 0.165)
    cell.box(LI, source - 0.085, n_bottom, source + 0.085, tap_y + 0.2)
    # The return and the riser are minimum width, since they cross the source columns.
    cell.via1(drain_x, wrap_y)
    cell.mcon(drains[-1], wrap_y)
    cell.via1(drains[-1], wrap_y)
    cell.box(MET2, drain_x - 0.07, wrap_y - 0.07, drains[-1], wrap_y + 0.07)
    cell.box(LI, drain_x - 0.085, hop_y - 0.085, drain_x + 0.085, n_bottom + 0.2)
    cell.box(LI, drain_x - 0.085, hop_y - 0.085, inverter_pads[0], hop_y + 0.085)
    cell.box(MET2, drain_x - 0.07, wrap_y, drain_x + 0.07, top)
    cell.label(MET2, "out", drain_x, top - 0.2)
    cell.exits = {"out": (drain_x, top - 0.2)}

    # STARVED SOURCES
    for net, y in zip(low_tracks, low):
        xs = [x for x, _ in psources[net]]
        for x, start in psources[net]:
            drop(cell, x, start, y)
        track(cell, y, min(xs + [where[net]]), max(xs + [where[net]]))
        cell.via2(where[net], y)
        extend(cell, where[net], base - 1.0, y + 0.165)
    for net, y in zip(high_tracks, high):
        xs = nsources[net]
        for x in xs:
            drop(cell, x, n_top - 0.2, y)
        track(cell, y, min(xs + [where[net]]), max(xs + [where[net]]))
        cell.via2(where[net], y)
        extend(cell, where[net], base - 1.0, y + 0.165)

    # TOP TAP
    # Load and park sources reach the vss tap strip on li or met1; the strip ties to the vss spine.
    cell.box(TAP, left, tap_y, right, tap_y + 0.34)
    cell.box(PSDM, left - 0.125, tap_y - 0.125, right + 0.125, tap_y + 0.465)
    for cx in spread(left + 0.3, right - 0.3, 0.17, 0.51):
        cell.square(LICON, cx, tap_y + 0.17, 0.17)
    cell.box(LI, left + 0.085, tap_y + 0.085, right - 0.085, tap_y + 0.255)
    for x in nsources["vss"]:
        cell.box(MET1, x - 0.115, n_bottom + 0.1, x + 0.115, tap_y + 0.17)
        cell.mcon(x, tap_y + 0.17)
    tie(cell, where["vss"], tap_y + 0.17)
    extend(cell, where["vss"], base - 1.0, tap_y + 0.34)
    return top


def reservoir_bank(cell, reservoirs, right, where):
    """Reservoirs in two columns, the second offset by half a pitch so its straps pass between the
    first column's capacitors. Bottom plates go to vss on met4 under the rows."""
    side = max(size for _, size in reservoirs)
    pitch = side + 3.0
    first = snap(right + len(reservoirs) * SPINE + 4.0)
    second = snap(first + side + 8.0)
    ends = []
    for index, (net, size) in enumerate(reservoirs):
        column, row = index % 2, index // 2
        x = first if column == 0 else second
        y = snap(1.0 + row * pitch + column * pitch / 2)
        top_plate, plate_strip = mim(cell, x, y, size, strip="right")
        sx, sy = where[net], snap(y + size / 2)
        cell.box(MET4, sx - 0.165, sy - 0.5, top_plate[2], sy + 0.5)
        cell.via3(sx, sy)
        cell.box(MET4, plate_strip[0], sy - 0.5, x + side + 6.0, sy + 0.5)
        cell.via3(x + side + 5.5, sy)
        ends.append(sy)
    vss = where["vss"]
    for x in (first, second):
        cell.box(MET3, x + side + 5.335, -2.0, x + side + 5.665, max(ends) + 0.5)
        cell.via3(x + side + 5.5, -1.1)
    cell.box(MET3, vss - 0.165, -2.0, vss + 0.165, 0.0)
    cell.box(MET4, vss - 0.165, -1.6, second + side + 5.665, -0.6)
    cell.via3(vss, -1.1)


# BAND DAC
def unit_group(nets, model, w, l):
    return Group(model, w, l, [nets[0], nets[2]], [nets[1]])


def centroid_places(groups, rows, columns):
    """{group: [(row, column)]}: each group takes pairs of places mirrored through the array centre,
    nearest pairs first, so every group's centroid is the centre. A lone unit pairs with a dummy."""
    places = [(row, column) for row in range(rows) for column in range(columns)]
    pairs, seen = [], set()
    for place in sorted(places, key=lambda p: ((p[0] - (rows - 1) / 2) ** 2 + (p[1] - (columns - 1) / 2) ** 2, p)):
        twin = (rows - 1 - place[0], columns - 1 - place[1])
        if place not in seen:
            seen |= {place, twin}
            pairs.append((place, twin))
    need = {name: len(units) for name, units in groups.items()}
    found = {name: [] for name in groups}
    for place, twin in pairs:
        odd = [name for name in need if need[name] % 2]
        if odd:
            for name, spot in zip(odd[:2], (place, twin)):
                found[name].append(spot)
                need[name] -= 1
            continue
        name = max((name for name in need if need[name]), key=lambda name: need[name] / len(groups[name]), default=None)
        if name is None:
            break
        found[name] += [place, twin]
        need[name] -= 2
    return found


def meander(cell, x, y, w, segments, length, taps):
    """res_high_po strips stacked in y, joined head to head. Returns the left-head centres of the
    strips in taps, where the chain's ends and taps are reached."""
    pitch = snap(w + 0.48)
    span = length + 2 * (HEAD + 0.08)
    for index in range(segments):
        y0 = y + index * pitch
        cell.box(POLY, x, y0, x + span, y0 + w)
        cell.box(POLYRES, x + HEAD + 0.08, y0, x + HEAD + 0.08 + length, y0 + w)
        for a in (x + 0.08, x + span - HEAD - 0.08):
            cell.box(LICON, a, y0 + w / 2 - 0.095, a + HEAD, y0 + w / 2 + 0.095)
            cell.box(LI, a - 0.08, y0, a + HEAD + 0.08, y0 + w)
        if index + 1 < segments:
            a = x + span - HEAD - 0.08 if index % 2 == 0 else x + 0.08
            cell.box(LI, a - 0.08, y0, a + HEAD + 0.08, y0 + pitch + w)
    top = y + (segments - 1) * pitch + w
    cell.box(RPM, x - 0.2, y - 0.46, x + span + 0.2, top + 0.46)
    cell.box(PSDM, x - 0.11, y - 0.11, x + span + 0.11, top + 0.11)
    cell.box(NPC, x - 0.095, y - 0.095, x + span + 0.095, top + 0.095)
    return [(snap(x + 0.08 + HEAD / 2), snap(y + index * pitch + w / 2)) for index in taps], span, top


def stack(cell, x, y):
    """li up to met4 at one place."""
    cell.mcon(x, y)
    cell.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
    cell.via1(x, y)
    cell.via2(x, y)
    cell.via3(x, y)
    cell.box(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def mim(cell, x, y, side, strip="left"):
    """cap_mim_m3_1 as the kit's generator draws it, with the bottom plate's met4 strip on the given side.
    Returns (top plate met4 box, bottom strip met4 box)."""
    left, right = (1.66, 0.2) if strip == "left" else (0.2, 1.66)
    strip_x = x - 1.4 if strip == "left" else x + side + 1.4
    cell.box(CAPM, x, y, x + side, y + side)
    cell.box(MET3, x - left, y - 0.2, x + side + right, y + side + 0.2)
    for cx in spread(x + 0.4, x + side - 0.4, 0.2, 0.4):
        for cy in spread(y + 0.4, y + side - 0.4, 0.2, 0.4):
            cell.square(VIA3, cx, cy, 0.2)
    cell.box(MET4, x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195)
    for cy in spread(y, y + side, 0.2, 0.4):
        cell.square(VIA3, strip_x, cy, 0.2)
    bottom = (strip_x - 0.24, y - 0.14, strip_x + 0.24, y + side + 0.14)
    cell.box(MET4, *bottom)
    return (x + 0.195, y + 0.195, x + side - 0.195, y + side - 0.195), bottom


def wrap(groups, widest, x=0.5, gap=0.92):
    """Groups in rows of at most widest."""
    rows, here = [[]], 0.0
    for group in groups:
        if rows[-1] and here + group.width > widest:
            rows.append([])
            here = 0.0
        rows[-1].append(group)
        here += group.width + gap
    return [Row(row, x=x) for row in rows]


def device_group(part, name, widest=4.0):
    nets, model, w, l = part[name]
    count, width = fingers(w, widest, even=False)
    return Group(model, width, l, *chain(nets[2], [(nets[0], nets[1], count)]))


def band_dac():
    cell, part = Cell("band_dac"), devices("band_dac")
    unit_names = [name for name in part if re.fullmatch(r"XM(ref|base|u\d_)\d+", name)]
    groups = {}
    for name in unit_names:
        groups.setdefault(re.sub(r"\d+$", "", name), []).append(name)
    total = len(unit_names)
    columns = DAC_COLUMNS
    rows_count = math.ceil(total / columns)
    places = centroid_places(groups, rows_count, columns)
    grid = {}
    for kind, found in places.items():
        for place, name in zip(found, groups[kind]):
            grid[place] = name
    model, w, l = part[unit_names[0]][1:]
    dummy = ["vss", "vss", "vss"]
    array = []
    for row in range(-1, rows_count + 1):
        units = []
        for column in range(-1, columns + 1):
            name = grid.get((row, column))
            units.append(unit_group(part[name][0] if name else dummy, model, w, l))
        array.append(Row(units, x=0.5))

    mos = [name for name in part if name.startswith("XM") and name not in unit_names]
    nmos = [device_group(part, name) for name in mos if part[name][1].startswith("nfet")]
    pmos = [device_group(part, name) for name in mos if part[name][1].startswith("pfet")]
    widest = array[0].right - 0.5
    nrows, prows = wrap(nmos, widest), wrap(pmos, widest)
    rows = nrows + array + prows

    # FILTERS AND CAPACITORS
    # They stand right of the transistor rows; met4 straps take their nets back over the rows to the spines.
    straps = []
    resistors = {side: [name for name in part if re.fullmatch(f"XR{side}\\d+", name)] for side in "pn"}
    ports = ["vdd", "vss", "ibias", "sleep", "sleep_b", "bypass", "bypass_b", "d0", "d1", "d2", "d3", "d4", "d5", "pcoarse", "ncoarse"]
    x, filter_top = widest + 4.0, 0.0
    for side in "pn":
        chain_names = resistors[side]
        rw, rl = part[chain_names[0]][2], part[chain_names[0]][3]
        pieces = FILTER_SEGMENTS
        ends = [index * pieces for index in range(len(chain_names))] + [len(chain_names) * pieces - 1]
        heads, span, reach = meander(cell, x, 2.0 if side == "p" else 4.49, rw, pieces * len(chain_names), snap(rl / pieces), ends)
        nets = [part[name][0][0] for name in chain_names] + [part[chain_names[-1]][0][1]]
        for (hx, hy), net in zip(heads, nets):
            stack(cell, hx, hy)
            straps.append((hx, hy, net))
        x += span + 2.0
        filter_top = max(filter_top, reach)
    caps = [name for name in part if name.startswith("XC")]
    y = filter_top + 4.0
    for name in caps:
        nets, model, side, _ = part[name]
        top, bottom = mim(cell, widest + 8.0, y, side)
        straps.append((bottom[0], (bottom[1] + bottom[3]) / 2, nets[1]))
        cell.box(MET4, (top[0] + top[2]) / 2 - 0.5, top[3] - 1.0, (top[0] + top[2]) / 2 + 0.5, top[3] + 1.7)
        straps.append(((top[0] + top[2]) / 2, top[3] + 1.2, nets[0]))
        y += side + 4.0

    strap_nets = [net for _, _, net in straps]
    channel_nets = {}
    scratch = Cell("scratch")
    for row in rows:
        for _, net, _, _ in row.draw(scratch, 0.0):
            channel_nets[net] = channel_nets.get(net, 0) + 1
    inner = [net for net, count in channel_nets.items() if net not in ports and (count > 1 or net in strap_nets)]
    spines = left_spines(ports + sorted(set(inner + [net for net in strap_nets if net not in ports])))
    finish(cell, rows, spines, ports, len(nrows) + len(array))
    cell.extent = (*cell.extent[:2], *cell.cell.bounding_box()[1])
    for sx, net in spines:
        for hx, hy, strap_net in straps:
            if strap_net == net:
                cell.box(MET4, sx - 0.165, hy - 0.5, hx, hy + 0.5)
                cell.via3(sx, hy)
                cell.box(MET3, sx - 0.165, min(hy - 0.5, 0.0), sx + 0.165, max(hy + 0.5, 1.0))
    return cell


# CORE
STRAP = 1.2                 # pitch of the met4 straps between block spines and core buses


def core():
    top = Cell("core")
    dac, ring_cell, converter = band_dac(), ring(), vtoi()
    shared = ["vdd", "vss", "sleep", "sleep_b", "pcoarse", "ncoarse", "pfine", "nfine"]
    own = {"vtune": converter, "ibias": dac, "bypass": dac, "bypass_b": dac,
           **{f"d{bit}": dac for bit in range(6)}}

    # Placement: band_dac at the bottom, ring and vtoi side by side above it. Below each level
    # lies a zone of met4 straps, one slot a net and block.
    def slots(block):
        return [net for net in shared if net in block.spines]

    low_zone = len(slots(dac)) * STRAP + 1.0
    dac_at = (-dac.extent[0], low_zone - dac.extent[1])
    upper = slots(ring_cell) + slots(converter)
    high_zone = len(upper) * STRAP + 1.0
    base = dac_at[1] + dac.extent[3] + high_zone
    ring_at = (-ring_cell.extent[0], base - ring_cell.extent[1])
    vtoi_at = (ring_at[0] + ring_cell.extent[2] + 2.0 - converter.extent[0], base - converter.extent[1])
    height = max(ring_at[1] + ring_cell.extent[3], vtoi_at[1] + converter.extent[3]) + 0.5
    for block, origin in ((dac, dac_at), (ring_cell, ring_at), (converter, vtoi_at)):
        top.cell.add(gdstk.Reference(block.cell, origin))

    buses = {net: snap(-2.0 - index * SPINE) for index, net in enumerate(shared)}
    for net, x in buses.items():
        spine(top, x, 0.0, height)
        if net in ("vdd", "vss", "sleep", "sleep_b"):
            top.label(MET3, net, x, height - 0.2)

    def strap(block, origin, net, y):
        x = snap(origin[0] + block.spines[net])
        top.box(MET3, x - 0.165, y - 0.3, x + 0.165, origin[1] + 0.5)
        top.box(MET4, buses[net] - 0.165, y - 0.3, x + 0.165, y + 0.3)
        top.via3(x, y)
        top.via3(buses[net], y)

    for index, net in enumerate(slots(dac)):
        strap(dac, dac_at, net, snap(0.8 + index * STRAP))
    bottom = dac_at[1] + dac.extent[3] + 0.8
    for index, (block, origin, net) in enumerate([(ring_cell, ring_at, net) for net in slots(ring_cell)]
                                                  + [(converter, vtoi_at, net) for net in slots(converter)]):
        strap(block, origin, net, snap(bottom + index * STRAP))

    # PORTS OF ONE BLOCK
    for net, block in own.items():
        origin = vtoi_at if block is converter else dac_at
        top.label(MET3, net, origin[0] + block.spines[net], origin[1] + block.ceiling - 0.5)
    x, y = ring_cell.exits["out"]
    top.label(MET2, "out", ring_at[0] + x, ring_at[1] + y)
    return top


def main():
    target = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("veecal", unit=1e-6, precision=1e-9)
    made = core()
    library.add(made.cell, *made.cell.dependencies(True))
    library.write_gds(str(target))


if __name__ == "__main__":
    main()
