"""narzoom DAC layout"""
import os
import sys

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
BOUNDARY = (235, 4)
LABEL = {MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# Unit array
UNIT = 10.0
ROW_GAP = 2.0
NARROW_GAP = 2.0
CHANNEL = 6.4
PLATE = 0.2
SLOT_FIRST = 1.7
SLOT_PITCH = 0.5
TAB = 0.6
TAB_OFFSET = 1.0
STRAP = 4.0
VIA3_GRID = 5

# Switch strip
BUS_TOP = -3.0
BUS_PITCH = 1.0
BUS_WIDTH = 0.5
RAIL_PITCH = 1.2
RAIL_WIDTH = 0.6
WIRE = 0.3
WP_MAX = 6.72
WN_MAX = 3.36
ROW_SPACE = 1.8
END_SD = 0.8
INNER_SD = 1.2
GATE = 0.15
SLOT_WIDTH = 5.0

GROUPS = 7
EXTRA = 6

# Rails above the pfet row, nearest first, and below the nfet row
UPPER_RAILS = ["vdd", "vsb", "tb", "xb", "mb", "vin", "vcm", "vrefp"]
LOWER_RAILS = ["vss", "vs", "t", "x", "m", "vrefn"]

# Leg widths (wp, wn) by group
LEG_WIDTHS = {0: (0.84, 0.42), 1: (0.84, 0.42), 2: (0.84, 0.42), 3: (1.68, 0.84),
              4: (3.36, 1.68), 5: (6.72, 3.36), 6: (0.84, 0.42)}

# Slot under each array column, outermost first
COLUMN_SLOTS = [5, 4, 3, 2, 1, 0, 6, "m"]

PORTS = ("vdd vss vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb "
         "p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 p3 pb3 n3 nb3 p4 pb4 n4 nb4 "
         "p5 pb5 n5 nb5 p6 pb6 n6 nb6 m mb t tb x xb").split()


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, cell):
        self.cell = cell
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
        missing = [name for name in PORTS if name not in self.labels]
        if missing:
            raise SystemExit(f"dac.py: no label for {', '.join(missing)}")
        for name in PORTS:
            layer, x, y = self.labels[name]
            self.cell.add(gdstk.Label(name, (x, y), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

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


def mosfet(draw, kind, x, top, width, heads):
    """one diffusion with a gate between each pair of terminals

    heads holds +1 or -1 for each gate, a contact above or below the diffusion. Returns
    the terminal centres, their met1 extents, the gate centres and the head heights.
    """
    bottom = top - width
    lengths = [END_SD] + [INNER_SD] * (len(heads) - 1) + [END_SD]
    terminals, gates = [], []
    position = x
    for index, length in enumerate(lengths):
        terminals.append(position + length / 2)
        position += length
        if index < len(heads):
            gates.append(position + GATE / 2)
            position += GATE
    draw.rect(DIFF, x, bottom, position, top)
    draw.rect(PSDM if kind == "p" else NSDM, x - 0.125, bottom - 0.125, position + 0.125, top + 0.125)
    extents = [contact_column(draw, centre, bottom, top) for centre in terminals]
    heights = []
    for centre, head in zip(gates, heads):
        edge = top if head > 0 else bottom
        far = bottom - 0.15 if head > 0 else top + 0.15
        draw.rect(POLY, centre - GATE / 2, far, centre + GATE / 2, edge + head * 0.3)
        heights.append(gate_head(draw, centre, edge, head))
    return terminals, extents, gates, heights


def tap(draw, kind, x, y1, y2):
    """well or substrate tap with its contacts; returns the met1 extent"""
    draw.rect(TAP, x - 0.25, y1, x + 0.25, y2)
    draw.rect(NSDM if kind == "n" else PSDM, x - 0.375, y1 - 0.125, x + 0.375, y2 + 0.125)
    return contact_column(draw, x, y1 + 0.1, y2 - 0.1)


# Array geometry
def column_edges():
    """left capm edge of the P array's columns -1 to 8; column 8 ends 1 um left of the centre"""
    gaps = [NARROW_GAP, CHANNEL] * 4 + [NARROW_GAP]
    edges = {8: -NARROW_GAP / 2 - UNIT}
    for column in range(7, -2, -1):
        edges[column] = edges[column + 1] - gaps[column + 1] - UNIT
    return edges


def row_bottom(row):
    return (row + 1) * (UNIT + ROW_GAP)


def placement():
    """group of each unit of an 8 x 8 array, indexed [row][column]

    Group 5 takes the checkerboard. The other cells pair off by point reflection through
    the centre and go, nearest pairs first, to groups 1 to 4, so that every group is
    common-centroid. Group 0 and the extra unit share the centre pair.
    """
    groups = [[None] * 8 for _ in range(8)]
    pairs = []
    for row in range(8):
        for column in range(8):
            if (row + column) % 2 == 0:
                groups[row][column] = 5
            elif (row, column) < (7 - row, 7 - column):
                pairs.append(((row - 3.5) ** 2 + (column - 3.5) ** 2, row, column))
    pairs.sort()
    _, row, column = pairs[0]
    groups[row][column], groups[7 - row][7 - column] = 0, EXTRA
    index = 1
    for group, count in [(1, 1), (2, 2), (3, 4), (4, 8)]:
        for _ in range(count):
            _, row, column = pairs[index]
            groups[row][column] = groups[7 - row][7 - column] = group
            index += 1
    return groups


class Side:
    """one half of the DAC; the N half is the P half mirrored about x = 0"""

    def __init__(self, draw, name):
        self.draw = draw
        self.name = name
        self.sign = 1 if name == "p" else -1
        self.edges = column_edges()
        self.groups = placement()
        self.tracks = {}
        self.bus_ends = {group: [] for group in range(GROUPS)}
        self.stub_ends = []

    def x(self, value):
        return self.sign * value

    def rect(self, layer, x1, y1, x2, y2):
        self.draw.rect(layer, self.x(x1), y1, self.x(x2), y2)

    def unit(self, column, row):
        left, bottom = self.edges[column], row_bottom(row)
        self.rect(CAPM, left, bottom, left + UNIT, bottom + UNIT)
        self.rect(MET3, left - PLATE, bottom - PLATE, left + UNIT + PLATE, bottom + UNIT + PLATE)
        return left, bottom

    def top_vias(self, centre, bottom, width):
        """via3 from a capm to the met4 over it, within a strip of the given width"""
        offset = (VIA3_GRID - 1) * 0.25
        for i in range(VIA3_GRID):
            x = centre - offset + i * 0.5
            if abs(x - centre) > width / 2 - 0.3:
                continue
            for j in range(VIA3_GRID):
                self.draw.square(VIA3, self.x(x), bottom + UNIT / 2 - offset + j * 0.5, 0.2)

    def column_centre(self, column):
        return self.x(self.edges[column] + UNIT / 2)

    def array(self):
        for row in range(8):
            for column in range(8):
                group = self.groups[row][column]
                left, bottom = self.unit(column, row)
                self.top_vias(left + UNIT / 2, bottom, STRAP)
                pair = column // 2
                track = self.edges[2 * pair] + UNIT + SLOT_FIRST + group * SLOT_PITCH

                # Drop to the group track, the two columns of a channel at different heights
                y = bottom + UNIT / 2 + (TAB_OFFSET if column % 2 == 0 else -TAB_OFFSET)
                if column % 2 == 0:
                    self.rect(MET3, left + UNIT, y - TAB / 2, track + 0.2, y + TAB / 2)
                else:
                    self.rect(MET3, track - 0.2, y - TAB / 2, left, y + TAB / 2)
                self.draw.via2(self.x(track), y)
                key = (self.x(track), group)
                self.tracks[key] = max(self.tracks.get(key, y), y)

        # Join the top plates above the ring
        # The straps run over both dummy rows, so that every unit sees the same met4 above
        # and below its own plate edges.
        self.top_bus = row_bottom(8) + UNIT + 2.0
        for column in range(8):
            centre = self.edges[column] + UNIT / 2
            self.rect(MET4, centre - STRAP / 2, row_bottom(-1) - 0.5, centre + STRAP / 2, self.top_bus + 0.6)
        self.spine = self.edges[-1] - PLATE - 3.0
        right = self.edges[7] + UNIT / 2 + STRAP / 2
        self.rect(MET4, self.spine - 0.75, self.top_bus - 0.6, right, self.top_bus + 0.6)

    def dummies(self):
        for column in range(-1, 9):
            for row in range(-1, 9):
                if column not in (-1, 8) and row not in (-1, 8):
                    continue
                left, bottom = self.unit(column, row)

                # Tie the top plate to its bottom plate, clear of the straps in the dummy rows
                if row in (-1, 8):
                    centre, width = left + 1.4, 2.2
                else:
                    centre, width = left + UNIT / 2, STRAP
                self.top_vias(centre, bottom, width)
                if row == 8:
                    via_y = bottom + UNIT + 0.6
                    self.rect(MET4, centre - width / 2, bottom + UNIT / 2 - 1.5, centre + width / 2, via_y + 0.2)
                else:
                    via_y = bottom - 0.6
                    self.rect(MET4, centre - width / 2, via_y - 0.2, centre + width / 2, bottom + UNIT / 2 + 1.5)
                self.draw.via3(self.x(centre), via_y)

        # Tie the dummy bottom plates into one ring
        outer_left = self.edges[-1] - PLATE
        outer_right = self.edges[8] + UNIT + PLATE
        self.ring_low = row_bottom(-1) - 1.0
        high = row_bottom(8) + UNIT + 1.0
        inner_left = self.edges[0] - NARROW_GAP + PLATE
        inner_right = self.edges[7] + UNIT + NARROW_GAP - PLATE
        inner_low = row_bottom(0) - ROW_GAP + PLATE
        inner_high = row_bottom(7) + UNIT + ROW_GAP - PLATE
        self.rect(MET3, outer_left, self.ring_low, outer_right, inner_low)
        self.rect(MET3, outer_left, inner_high, outer_right, high)
        self.rect(MET3, outer_left, inner_low, inner_left, inner_high)
        self.rect(MET3, inner_right, inner_low, outer_right, inner_high)


class Strip:
    """the switches under both arrays, with their rails"""

    def __init__(self, draw):
        self.draw = draw
        self.rails = {}
        first = BUS_TOP - GROUPS * BUS_PITCH - 1.0
        for index, name in enumerate(reversed(UPPER_RAILS)):
            self.rails[name] = first - index * RAIL_PITCH
        self.p_top = self.rails[UPPER_RAILS[0]] - 2.0
        self.n_bottom = self.p_top - WP_MAX - ROW_SPACE - WN_MAX
        for index, name in enumerate(LOWER_RAILS):
            self.rails[name] = self.n_bottom - 1.6 - index * RAIL_PITCH
        self.pin_y = self.rails[LOWER_RAILS[-1]] - 1.2
        self.stub_y = BUS_TOP
        self.left = self.right = 0.0

    def bus_y(self, group):
        return BUS_TOP - group * BUS_PITCH

    def target(self, net):
        """height and direction of the wire that a net takes from the devices"""
        name = "vin" if net in ("vinp", "vinn") else net
        if name in UPPER_RAILS:
            return self.rails[name], 1, "via2"
        if name in LOWER_RAILS:
            return self.rails[name], -1, "via2"
        if net.startswith("bus"):
            return self.bus_y(int(net[-1])), 1, "via2"
        if net in ("tp", "tn"):
            return self.stub_y, 1, "via2"
        return self.pin_y, -1, "pin"

    def route(self, x, y, net, side):
        """met2 from a via1 at (x, y) to the net's rail, bus, stub or pin"""
        self.draw.via1(x, y)
        height, _, end = self.target(net)
        self.draw.wire(MET2, x, y, height)
        if end == "via2":
            self.draw.via2(x, height)
        else:
            self.draw.box(MET2, x, height, WIRE, 0.6)
            self.draw.port(MET2, net, x, height)
        if net.startswith("bus"):
            side.bus_ends[int(net[-1])].append(x)
        if net in ("tp", "tn"):
            side.stub_ends.append(x)

    def slot(self, x0, side, widths, p_nets, n_nets, p_gates, n_gates):
        """a pfet stack over an nfet stack, terminals that share a net joined in met1"""
        wp, wn = widths
        diff_x = x0 + 1.4
        p_heads = [self.target(net)[1] for net in p_gates]
        n_heads = [-1] * len(n_gates)
        p_terms, p_ext, p_gx, p_heights = mosfet(self.draw, "p", diff_x, self.p_top, wp, p_heads)
        n_terms, n_ext, n_gx, n_heights = mosfet(self.draw, "n", diff_x, self.n_bottom + wn, wn, n_heads)
        above = self.p_top + 0.9
        below = self.n_bottom - 0.9
        self.left = min(self.left, x0)
        self.right = max(self.right, x0 + SLOT_WIDTH)

        # Tie the well and the substrate
        low, high = tap(self.draw, "n", x0 + 0.55, self.p_top - 1.0, self.p_top)
        self.draw.rect(MET1, x0 + 0.405, low, x0 + 0.695, above)
        self.route(x0 + 0.55, above, "vdd", side)
        low, high = tap(self.draw, "p", x0 + 0.55, self.n_bottom, self.n_bottom + 1.0)
        self.draw.rect(MET1, x0 + 0.405, below, x0 + 0.695, high)
        self.route(x0 + 0.55, below, "vss", side)

        # Wire the terminals
        for x, p_net, n_net, p_span, n_span in zip(p_terms, p_nets, n_nets, p_ext, n_ext):
            if p_net == n_net:
                _, direction, _ = self.target(p_net)
                if direction > 0:
                    self.draw.rect(MET1, x - 0.145, n_span[0], x + 0.145, above)
                    self.route(x, above, p_net, side)
                else:
                    self.draw.rect(MET1, x - 0.145, below, x + 0.145, p_span[1])
                    self.route(x, below, p_net, side)
            else:
                self.draw.rect(MET1, x - 0.145, p_span[0], x + 0.145, above)
                self.route(x, above, p_net, side)
                self.draw.rect(MET1, x - 0.145, below, x + 0.145, n_span[1])
                self.route(x, below, n_net, side)

        # Wire the gates
        for x, y, net in zip(p_gx, p_heights, p_gates):
            self.route(x, y, net, side)
        for x, y, net in zip(n_gx, n_heights, n_gates):
            if net in LOWER_RAILS:
                self.route(x, y, net, side)
            else:
                # Step aside from the pfet gate wire that passes over this head
                jog = x + 0.675
                self.draw.rect(MET1, x - 0.16, y - 0.16, jog + 0.16, y + 0.16)
                self.route(jog, y, net, side)

    def legs(self, side):
        vin = "vinp" if side.name == "p" else "vinn"
        for column, slot in enumerate(COLUMN_SLOTS):
            x0 = side.column_centre(column) - SLOT_WIDTH / 2
            if slot == "m":
                self.slot(x0, side, (0.84, 0.42), ["vcm", "bus6"], ["vcm", "bus6"], ["mb"], ["m"])
                continue
            up, down = (f"pb{slot}", f"n{slot}") if side.name == "p" else (f"nb{slot}", f"p{slot}")
            bottom = f"bus{slot}"
            self.slot(x0, side, LEG_WIDTHS[slot], ["vrefp", bottom, vin], ["vrefn", bottom, vin],
                      [up, "vsb"], [down, "vs"])

        # Place the top-plate switches under the spine
        top = "tp" if side.name == "p" else "tn"
        summing = "sp" if side.name == "p" else "sn"
        spine = side.x(side.spine)
        x_t = spine - SLOT_WIDTH / 2
        x_x = x_t - side.sign * (SLOT_WIDTH + 0.5)
        self.slot(x_t, side, (0.84, 0.42), ["vcm", top], ["vcm", top], ["tb"], ["t"])
        self.slot(x_x, side, (1.68, 0.84), [top, summing], [top, summing], ["xb"], ["x"])

        # Join the top-plate switches to the spine
        ends = side.stub_ends + [spine]
        self.draw.strap(MET3, self.stub_y, min(ends) - 0.3, max(ends) + 0.3, 0.6)
        self.draw.via3(spine, self.stub_y)
        self.draw.rect(MET4, spine - 0.75, self.stub_y - 0.3, spine + 0.75, side.top_bus + 0.6)
        self.draw.port(MET4, top, spine, side.top_bus - 5.0)

        # Join the tracks of each group to its leg
        for (x, group), y in side.tracks.items():
            self.draw.wire(MET2, x, self.bus_y(group), y + 0.3)
            self.draw.via2(x, self.bus_y(group))
            side.bus_ends[group].append(x)
        for group, ends in side.bus_ends.items():
            self.draw.strap(MET3, self.bus_y(group), min(ends) - 0.3, max(ends) + 0.3, BUS_WIDTH)

    def finish(self, sides):
        left, right = self.left - 0.5, self.right + 0.5

        # Draw the rails
        for name, y in self.rails.items():
            if name == "vin":
                self.draw.strap(MET3, y, left, -0.5, RAIL_WIDTH)
                self.draw.strap(MET3, y, 0.5, right, RAIL_WIDTH)
                self.draw.port(MET3, "vinp", left + 0.5, y)
                self.draw.port(MET3, "vinn", right - 0.5, y)
            else:
                self.draw.strap(MET3, y, left, right, RAIL_WIDTH)
                self.draw.port(MET3, name, left + 0.5, y)

        # Draw the well
        self.draw.rect(NWELL, left, self.p_top - WP_MAX - 0.4, right, self.p_top + 0.4)

        # Tie the dummy rings to vss at the centre
        low = sides[0].ring_low
        self.draw.rect(MET3, -1.0, low, 1.0, low + 0.6)
        self.draw.via2(0.0, low + 0.3)
        self.draw.wire(MET2, 0.0, self.rails["vss"], low + 0.3)
        self.draw.via2(0.0, self.rails["vss"])


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "dac.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("dac")
    draw = Drawing(cell)

    # Draw both halves
    strip = Strip(draw)
    sides = [Side(draw, "p"), Side(draw, "n")]
    for side in sides:
        print(f"dac.py: drawing the {side.name} array")
        side.array()
        side.dummies()
        strip.legs(side)
    strip.finish(sides)

    # Label the ports
    draw.write_ports()

    # Bound and write the cell
    x1, y1 = cell.bounding_box()[0]
    x2, y2 = cell.bounding_box()[1]
    draw.rect(BOUNDARY, x1, y1, x2, y2)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    print(f"dac.py: wrote {path}, {x2 - x1:.1f} x {y2 - y1:.1f} um")


if __name__ == "__main__":
    main()
