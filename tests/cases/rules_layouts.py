"""Small GDS layouts for the tests of layout/rules.py, each just inside or just outside one rule."""

import math
import struct

# layers of IHP SG13G2, as in layout/rules.py
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "top2": (134, 0)}

NM = 1000  # database units (1 nm) in 1 um


def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def record(kind, kind_of_data, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, kind_of_data) + payload


def text(kind, value):
    data = value.encode()
    return record(kind, 6, data + b"\0" * (len(data) % 2))


def shorts(kind, *values):
    return record(kind, 2, struct.pack(f">{len(values)}h", *values))


def microns(value):
    return round(value * NM)


class Cell:
    def __init__(self, name):
        self.name = name
        self.boxes = []
        self.placements = []

    def box(self, layer, left, bottom, right, top):
        self.boxes.append((layer, left, bottom, right, top))
        return self

    def place(self, child, x, y):
        self.placements.append((child, x, y))
        return self

    def stream(self):
        data = shorts(5, *[0] * 12) + text(6, self.name)
        for (layer, datatype), left, bottom, right, top in self.boxes:
            corners = [(left, bottom), (left, top), (right, top), (right, bottom), (left, bottom)]
            points = [microns(value) for corner in corners for value in corner]
            data += record(8, 0) + shorts(13, layer) + shorts(14, datatype)
            data += record(16, 3, struct.pack(">10i", *points)) + record(17, 0)
        for child, x, y in self.placements:
            data += record(10, 0) + text(18, child.name)
            data += record(16, 3, struct.pack(">2i", microns(x), microns(y))) + record(17, 0)
        return data + record(7, 0)


def write(path, *cells):
    data = shorts(0, 600) + shorts(1, *[0] * 12) + text(2, "rules_layouts")
    data += record(3, 5, real8(1e-3) + real8(1e-9))
    for cell in cells:
        data += cell.stream()
    path.write_bytes(data + record(4, 0))


def footing(cell, x=-200.0, y=-200.0):
    """A tied N+ area and a Metal1 strip, away from the shapes under test, so that both rules have something to judge."""
    cell.box(ACTIV, x, y, x + 2, y + 1).box(ACTIV, x + 3, y, x + 4, y + 1).box(PSD, x + 2.8, y - 0.2, x + 4.2, y + 1.2)
    return cell.box(METAL[1], x, y + 5, x + 2, y + 5.2)


# LU.b
def latchup_reach(reach):
    """N+ strip whose far end lies reach um from a 1 um tie along x."""
    cell = footing(Cell("top"))
    cell.box(ACTIV, 0, 0, 1, 1).box(PSD, -0.2, -0.2, 1.2, 1.2)
    return cell.box(ACTIV, 5, 0, 1 + reach, 1)


def latchup_angle(reach, degrees):
    """A 0.5 um N+ square whose far corner lies reach um from the tie's corner, in the given direction."""
    x = 1 + reach * math.cos(math.radians(degrees))
    y = 1 + reach * math.sin(math.radians(degrees))
    cell = footing(Cell("top"))
    cell.box(ACTIV, 0, 0, 1, 1).box(PSD, -0.2, -0.2, 1.2, 1.2)
    return cell.box(ACTIV, x - 0.5, y - 0.5, x, y)


def latchup_between(reach):
    """A strip with a tie at each end, its middle reach um from both."""
    cell = footing(Cell("top"))
    cell.box(ACTIV, 0, 0, 1, 1).box(PSD, -0.2, -0.2, 1.2, 1.2)
    cell.box(ACTIV, 1 + 2 * reach, 0, 2 + 2 * reach, 1).box(PSD, 0.8 + 2 * reach, -0.2, 2.2 + 2 * reach, 1.2)
    return cell.box(ACTIV, 2, 0, 2 * reach, 1)


def latchup_no_tie():
    """N+ with no substrate tie anywhere, beside a P+ area inside an NWell."""
    cell = Cell("top").box(METAL[1], 0, 5, 2, 5.2)
    cell.box(ACTIV, 0, 0, 2, 1)
    return cell.box(NWELL, 2.5, -1, 6, 2).box(ACTIV, 3, 0, 4, 1).box(PSD, 2.8, -0.2, 4.2, 1.2)


def latchup_in_nwell():
    """N+ far from any tie, but inside an NWell, which LU.b does not judge."""
    cell = footing(Cell("top"))
    return cell.box(NWELL, -1, -1, 3, 2).box(ACTIV, 0, 0, 2, 1)


# wide-metal spacing
def beside(layer, width, gap, run, wide_left=True, narrow=0.2, offset=0.0):
    """A line width um wide, and a narrow one gap um to its right (or left), overlapping by run um.
    The narrow line is shifted by offset um along the lines."""
    metal = METAL[layer]
    length = run + abs(offset)
    cell = footing(Cell("top"))
    if wide_left:
        cell.box(metal, 0, 0, width, length)
        return cell.box(metal, width + gap, offset, width + gap + narrow, offset + length)
    cell.box(metal, 0, offset, narrow, offset + length)
    return cell.box(metal, narrow + gap, 0, narrow + gap + width, length)


def flush(layer, width, wide_run, total, gap, wide_low=True, neighbour_right=True):
    """A line that is wide for wide_run um and 0.2 um wide for the rest of its total length, with
    one straight side, which faces a narrow neighbour gap um away over the whole length."""
    metal = METAL[layer]
    cell = footing(Cell("top"))
    low, high = (0, wide_run) if wide_low else (total - wide_run, total)
    rest = (high, total) if wide_low else (0, low)
    if neighbour_right:
        cell.box(metal, 0, low, width, high).box(metal, width - 0.2, rest[0], width, rest[1])
        return cell.box(metal, width + gap, 0, width + gap + 0.2, total)
    cell.box(metal, 0, low, width, high).box(metal, 0, rest[0], 0.2, rest[1])
    return cell.box(metal, -gap - 0.2, 0, -gap, total)


def shielded(layer, width, gap, run, shield_from, shield_to):
    """A wide line and a narrow one gap um away, with a 0.16 um line 0.2 um from the wide one
    between them, from shield_from to shield_to um along the run."""
    metal = METAL[layer]
    cell = footing(Cell("top")).box(metal, 0, 0, width, run)
    cell.box(metal, width + gap, 0, width + gap + 0.2, run)
    return cell.box(metal, width + 0.2, shield_from, width + 0.36, shield_to)


def between(layer, width, gap, run):
    """A narrow line between two wide ones, gap um from each."""
    metal = METAL[layer]
    cell = footing(Cell("top")).box(metal, 0, 0, width, run)
    cell.box(metal, width + gap, 0, width + gap + 0.2, run)
    return cell.box(metal, width + 2 * gap + 0.2, 0, 2 * width + 2 * gap + 0.2, run)


def repeated(layer, width, gap, run):
    """The same pair, placed twice through a subcell."""
    pair = Cell("pair").box(METAL[layer], 0, 0, width, run).box(METAL[layer], width + gap, 0, width + gap + 0.2, run)
    top = footing(Cell("top")).place(pair, 0, 0).place(pair, 0, run + 5)
    return top, pair


def two_tops():
    return footing(Cell("one")), footing(Cell("two"))
