"""Drawing helpers for the layout scripts"""
import os

import gdstk

# Layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
WIRE = 0.3


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell, ports, script):
        self.cell = cell
        self.ports = ports
        self.script = script
        self.labels = {}

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def square(self, layer, x, y, size):
        self.box(layer, x, y, size, size)

    def port(self, layer, name, x, y):
        """remember a port label; the labels are written in port order at the end"""
        self.labels[name] = (layer, snap(x), snap(y))

    def write_ports(self):
        missing = [name for name in self.ports if name not in self.labels]
        if missing:
            raise SystemExit(f"{self.script}: no label for {', '.join(missing)}")
        for name in self.ports:
            layer, x, y = self.labels[name]
            self.cell.add(gdstk.Label(name, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def save(self, library, path):
        """label the ports, bound the cell and write the library"""
        self.write_ports()
        (x1, y1), (x2, y2) = self.cell.bounding_box()
        self.rect(BOUNDARY, x1, y1, x2, y2)
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        library.write_gds(path)
        print(f"{self.script}: wrote {path}, {x2 - x1:.1f} x {y2 - y1:.1f} um")

    # Vias
    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.box(MET1, x, y, 0.29, 0.32)
        self.box(MET2, x, y, WIRE, 0.33)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.box(MET2, x, y, WIRE, 0.4)
        self.square(MET3, x, y, 0.4)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.42)
        self.square(MET4, x, y, 0.4)

    def wire(self, layer, x, y1, y2, width=WIRE):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def strap(self, layer, y, x1, x2, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)


def mim_vias(draw, centre, middle, width, count, place=lambda x: x):
    """a count x count grid of via3 on a capm, kept within a strip of the given width"""
    offset = (count - 1) * 0.25
    for i in range(count):
        x = centre - offset + i * 0.5
        if abs(x - centre) > width / 2 - 0.3:
            continue
        for j in range(count):
            draw.square(VIA3, place(x), middle - offset + j * 0.5, 0.2)


# Devices
def contact_column(draw, x, y1, y2):
    """licon, li and mcon down one terminal; returns the met1 extent that covers them"""
    height = y2 - y1
    count = max(1, int((height - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    first = y1 + (height - (count - 1) * 0.34) / 2
    for k in range(count):
        draw.square(LICON, x, first + k * 0.34, 0.17)
    li_low = first - 0.165
    li_high = first + (count - 1) * 0.34 + 0.165
    draw.rect(LI, x - 0.165, li_low, x + 0.165, li_high)
    mcons = max(1, int((li_high - li_low - 0.17) / 0.36 + 1e-9) + 1)
    start = (li_low + li_high) / 2 - (mcons - 1) * 0.36 / 2
    for k in range(mcons):
        draw.square(MCON, x, start + k * 0.36, 0.17)
    low, high = start - 0.145, start + (mcons - 1) * 0.36 + 0.145
    draw.rect(MET1, x - 0.145, low, x + 0.145, high)
    return low, high


def gate_head(draw, x, edge, direction):
    """poly contact beyond a diffusion edge, above (+1) or below (-1); returns its height"""
    y = edge + direction * 0.415
    draw.square(POLY, x, y, 0.33)
    draw.square(LICON, x, y, 0.17)
    draw.square(NPC, x, y, 0.37)
    draw.square(LI, x, y, 0.33)
    draw.square(MCON, x, y, 0.17)
    draw.square(MET1, x, y, 0.32)
    return y


def mosfet(draw, kind, x, top, width, heads, length, end, inner):
    """one diffusion with a gate of the given length between each pair of terminals

    heads holds +1 or -1 for each gate, a contact above or below the diffusion, or 0 for a
    bare gate that another device's poly reaches. end and inner are the lengths of the outer
    and inner terminals. Returns the terminal centres, their met1 extents, the gate centres
    and the head heights (None for a bare gate).
    """
    bottom = top - width
    lengths = [end] + [inner] * (len(heads) - 1) + [end]
    terminals, gates = [], []
    position = x
    for index, size in enumerate(lengths):
        terminals.append(position + size / 2)
        position += size
        if index < len(heads):
            gates.append(position + length / 2)
            position += length
    draw.rect(DIFF, x, bottom, position, top)
    draw.rect(PSDM if kind == "p" else NSDM, x - 0.125, bottom - 0.125, position + 0.125, top + 0.125)
    extents = [contact_column(draw, centre, bottom, top) for centre in terminals]
    heights = []
    for centre, head in zip(gates, heads):
        if head == 0:
            draw.rect(POLY, centre - length / 2, bottom - 0.15, centre + length / 2, top + 0.15)
            heights.append(None)
            continue
        edge = top if head > 0 else bottom
        far = bottom - 0.15 if head > 0 else top + 0.15
        draw.rect(POLY, centre - length / 2, far, centre + length / 2, edge + head * 0.3)
        heights.append(gate_head(draw, centre, edge, head))
    return terminals, extents, gates, heights


def tap(draw, kind, x, y1, y2):
    """well or substrate tap with its contacts; returns the met1 extent"""
    draw.rect(TAP, x - 0.25, y1, x + 0.25, y2)
    draw.rect(NSDM if kind == "n" else PSDM, x - 0.375, y1 - 0.125, x + 0.375, y2 + 0.125)
    return contact_column(draw, x, y1 + 0.1, y2 - 0.1)


def tap_strip(draw, kind, x1, x2, y):
    """well or substrate tap along a rail, contacted along its length"""
    draw.rect(TAP, x1, y - 0.25, x2, y + 0.25)
    draw.rect(NSDM if kind == "n" else PSDM, x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
    count = int((x2 - x1 - 0.45) / 0.34) + 1
    first = snap((x1 + x2) / 2 - (count - 1) * 0.17)
    for k in range(count):
        draw.square(LICON, first + k * 0.34, y, 0.17)
    li_left, li_right = first - 0.165, first + (count - 1) * 0.34 + 0.165
    draw.rect(LI, li_left, y - 0.165, li_right, y + 0.165)
    count = int((li_right - li_left - 0.17) / 0.36) + 1
    first = snap((li_left + li_right) / 2 - (count - 1) * 0.18)
    for k in range(count):
        draw.square(MCON, first + k * 0.36, y, 0.17)
