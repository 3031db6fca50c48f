"""narzoom DAC layout"""
import os
import sys

import gdstk

from drawing import CAPM, MET1, MET2, MET3, MET4, NWELL, WIRE, Drawing, mim_vias, mosfet, tap

# Unit array
UNIT = 10.0
ROW_GAP = 2.0
NARROW_GAP = 2.0
CHANNEL = 8.0
PLATE = 0.2
TAB = 0.6
TAB_LENGTH = 1.0
TAB_VIA = 0.8
TAB_OFFSET = 1.0
SHIELD_GAP = 1.4
TRACK_PITCH = 0.4
TRACK_WIDTH = 0.2
STRAP = 4.0
DUMMY_STRAP = 1.0
VIA3_GRID = 5

# Switch strip
# The buses sit more than 8 um below the strap ends, beyond the extraction's coupling halo.
BUS_TOP = -9.5
BUS_PITCH = 1.0
BUS_WIDTH = 0.5
STUB_Y = -3.0
RAIL_PITCH = 1.2
RAIL_WIDTH = 0.6
WP_MAX = 1.68
WN_MAX = 0.84
ROW_SPACE = 1.8
END_SD = 0.8
INNER_SD = 1.2
GATE = 0.15
SLOT_WIDTH = 5.0

# Summing-node route
# Integrator 1 meets sp and sn at the middle of the top edge. The run along the top keeps 4 um
# from the top bus, where its coupling to tp levels off, and 1.5 um from the block above.
SUMMING_WIDTH = 0.4
SUMMING_OUTSIDE = 7.2
SUMMING_CLEARANCE = 4.0
SUMMING_INSET = 1.5
SUMMING_MIDDLE = 2.0
CROSSING_WIDTH = 0.6

# Bottom-plate nets of a side, u0 to u6 the upper elements and 6 the extra unit
NETS = ["u0", "u1", "u2", "u3", "u4", "u5", "u6", "0", "1", "2", "6"]
UNITS = {"u0": 8, "u1": 8, "u2": 8, "u3": 8, "u4": 8, "u5": 8, "u6": 8, "0": 1, "1": 2, "2": 4, "6": 1}

# Rails above the pfet row, nearest first, and below the nfet row
UPPER_RAILS = ["vdd", "vsb", "tb", "xb", "mb", "vin", "vcm", "vrefp"]
LOWER_RAILS = ["vss", "vs", "t", "x", "m", "vrefn"]

# Leg widths (wp, wn)
# The upper elements keep the switches of the former group of 8 units.
UPPER_WIDTHS = (1.68, 0.84)
MINIMUM_WIDTHS = (0.84, 0.42)

# Leg slots, outermost first, two under each of the columns 1 to 6
# The legs' wires up to the buses stay under the columns, clear of the tracks in the channels.
SLOTS = ["u0", "u1", "u2", "u3", "u4", "u5", "u6", "2", "1", "0", "6", "m"]

# Unit placement, row 7 first and column 0 (the outer edge) on the left
# Every net pairs off by point reflection through the centre, so it is common-centroid. The
# binary groups and the extra unit take the middle of columns 3 and 4. Elements u0 to u5 have
# one unit in every row, u0 to u3 one in every column as well, and u6 takes the rest of rows
# 0, 1, 6 and 7. Every element has units in all four channels.
PLACEMENT = """
    u2 u6 u5 u1 u0 u4 u3 u6
    u4 u5 u6 u3 u2 u6 u1 u0
    u5 u4 u2 2  2  u1 u0 u3
    u4 u5 u3 1  6  u0 u2 u1
    u1 u2 u0 0  1  u3 u5 u4
    u3 u0 u1 2  2  u2 u4 u5
    u0 u1 u6 u2 u3 u6 u5 u4
    u6 u3 u4 u0 u1 u5 u6 u2
"""

PORTS = ("vdd vss vinp vinn vrefp vrefn vcm tp tn sp sn vs vsb "
         "p0 pb0 n0 nb0 p1 pb1 n1 nb1 p2 pb2 n2 nb2 "
         "up0 upb0 un0 unb0 up1 upb1 un1 unb1 up2 upb2 un2 unb2 up3 upb3 un3 unb3 "
         "up4 upb4 un4 unb4 up5 upb5 un5 unb5 up6 upb6 un6 unb6 "
         "p6 pb6 n6 nb6 m mb t tb x xb").split()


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
    """net of each unit of the 8 x 8 array, indexed [row][column], checked for counts and centroids"""
    rows = [line.split() for line in PLACEMENT.strip().splitlines()][::-1]
    if len(rows) != 8 or any(len(row) != 8 for row in rows):
        raise SystemExit("dac.py: the placement is not 8 x 8")

    # Check the unit count and centroid of every net
    # Group 0 and the extra unit share the centre pair, so only their union is symmetric.
    for net, count in UNITS.items():
        cells = [(row, column) for row in range(8) for column in range(8) if rows[row][column] == net]
        if len(cells) != count:
            raise SystemExit(f"dac.py: net {net} has {len(cells)} units, {count} expected")
    for row in range(8):
        for column in range(8):
            net, mirror = rows[row][column], rows[7 - row][7 - column]
            if net != mirror and {net, mirror} != {"0", "6"}:
                raise SystemExit(f"dac.py: net {net} at row {row}, column {column} is not common-centroid")
    return rows


class Side:
    """one half of the DAC; the N half is the P half mirrored about x = 0"""

    def __init__(self, draw, name):
        self.draw = draw
        self.name = name
        self.sign = 1 if name == "p" else -1
        self.edges = column_edges()
        self.nets = placement()
        self.tracks = {}
        self.bus_ends = {net: [] for net in NETS}
        self.stub_ends = []
        self.summing_end = None
        self.ring_low = row_bottom(-1) - 1.0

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
        mim_vias(self.draw, centre, bottom + UNIT / 2, width, VIA3_GRID, self.x)

    def channel_tracks(self, pair):
        """x of each net's track in the channel right of column 2 * pair, in P coordinates"""
        columns = (2 * pair, 2 * pair + 1)
        present = [net for net in NETS
                   if any(self.nets[row][column] == net for row in range(8) for column in columns)]
        middle = self.edges[2 * pair] + UNIT + CHANNEL / 2
        return {net: middle + (index - (len(present) - 1) / 2) * TRACK_PITCH for index, net in enumerate(present)}

    def array(self):
        for pair in range(4):
            tracks = self.channel_tracks(pair)
            if max(tracks.values()) - min(tracks.values()) + 2 * TRACK_PITCH + 0.4 > CHANNEL - 2 * SHIELD_GAP:
                raise SystemExit(f"dac.py: {len(tracks)} tracks do not fit under the shield of channel {pair}")
            tops = {}
            for row in range(8):
                for column in (2 * pair, 2 * pair + 1):
                    net = self.nets[row][column]
                    left, bottom = self.unit(column, row)
                    self.top_vias(left + UNIT / 2, bottom, STRAP)

                    # Drop to the net's track, the two columns of a channel at different heights
                    # Every unit has the same tab and via, and its jog runs under the shield, so
                    # every unit sees the same top-plate wiring whatever its track.
                    if column % 2 == 0:
                        edge, direction, y = left + UNIT, 1, bottom + UNIT / 2 + TAB_OFFSET
                    else:
                        edge, direction, y = left, -1, bottom + UNIT / 2 - TAB_OFFSET
                    self.rect(MET3, edge, y - TAB / 2, edge + direction * TAB_LENGTH, y + TAB / 2)
                    via = edge + direction * TAB_VIA
                    self.draw.via2(self.x(via), y)
                    self.rect(MET2, via, y - WIRE / 2, tracks[net], y + WIRE / 2)
                    self.draw.via1(self.x(tracks[net]), y)
                    tops[net] = max(tops.get(net, y), y)

            # Guard both sides of the tracks with vss lines
            # The outermost line under a shield still takes fringe from the straps through the
            # gap beside the plates, so that line must be a guard and never a net's track.
            low = row_bottom(0) - ROW_GAP
            for x in (min(tracks.values()) - TRACK_PITCH, max(tracks.values()) + TRACK_PITCH):
                self.rect(MET1, x - TRACK_WIDTH / 2, low - 0.6, x + TRACK_WIDTH / 2, row_bottom(8) - 0.5)
                self.draw.via1(self.x(x), low - 0.45)
                self.rect(MET2, x - WIRE / 2, low - 1.2, x + WIRE / 2, low - 0.3)
                self.draw.via2(self.x(x), low - 1.0)

            # Run the tracks down out of the ring, then on in met2 to the buses
            # Neighbouring tracks change layer at alternate heights to keep their vias apart.
            for index, (net, x) in enumerate(tracks.items()):
                turn = self.ring_low - 0.8 - 0.6 * (index % 2)
                self.rect(MET1, x - TRACK_WIDTH / 2, turn, x + TRACK_WIDTH / 2, tops[net])
                self.draw.via1(self.x(x), turn)
                self.tracks[(self.x(x), net)] = turn

        # Join the top plates above the ring
        # The straps run over the dummy rows, so that every unit sees the same met4 above and
        # below its own plate. A unit beside a dummy column would still miss the fringe from a
        # neighbour's strap, so each dummy column carries a narrow strap whose inner edge lies
        # where a full strap's would, which keeps the top plate's load on the ring low.
        self.top_bus = row_bottom(8) + UNIT + 2.0
        for column in range(-1, 9):
            centre = self.edges[column] + UNIT / 2
            left, right = centre - STRAP / 2, centre + STRAP / 2
            if column == -1:
                left = right - DUMMY_STRAP
            if column == 8:
                right = left + DUMMY_STRAP
            self.rect(MET4, left, row_bottom(-1) - 0.5, right, self.top_bus + 0.6)
        self.spine = self.edges[-1] - PLATE - 3.0
        right = self.edges[8] + UNIT / 2 + STRAP / 2
        self.rect(MET4, self.spine - 0.75, self.top_bus - 0.6, right, self.top_bus + 0.6)

    def dummies(self):
        for column in range(-1, 9):
            for row in range(-1, 9):
                if column not in (-1, 8) and row not in (-1, 8):
                    continue
                left, bottom = self.unit(column, row)

                # Tie the top plate to its bottom plate, clear of the strap
                # The dummy columns take the tie on their far side from the array.
                if column == 8:
                    centre = left + UNIT - 1.4
                else:
                    centre = left + 1.4
                width = 2.2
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
        high = row_bottom(8) + UNIT + 1.0
        inner_left = self.edges[0] - NARROW_GAP + PLATE
        inner_right = self.edges[7] + UNIT + NARROW_GAP - PLATE
        inner_low = row_bottom(0) - ROW_GAP + PLATE
        inner_high = row_bottom(7) + UNIT + ROW_GAP - PLATE
        self.rect(MET3, outer_left, self.ring_low, outer_right, inner_low)
        self.rect(MET3, outer_left, inner_high, outer_right, high)
        self.rect(MET3, outer_left, inner_low, inner_left, inner_high)
        self.rect(MET3, inner_right, inner_low, outer_right, inner_high)

        # Shield the tracks from the top plates with the ring's own met3
        for pair in range(4):
            left = self.edges[2 * pair] + UNIT + SHIELD_GAP
            right = self.edges[2 * pair + 1] - SHIELD_GAP
            self.rect(MET3, left, inner_low, right, inner_high)


class Strip:
    """the switches under both arrays, with their rails"""

    def __init__(self, draw):
        self.draw = draw
        self.rails = {}
        first = BUS_TOP - len(NETS) * BUS_PITCH - 1.0
        for index, name in enumerate(reversed(UPPER_RAILS)):
            self.rails[name] = first - index * RAIL_PITCH
        self.p_top = self.rails[UPPER_RAILS[0]] - 2.0
        self.n_bottom = self.p_top - WP_MAX - ROW_SPACE - WN_MAX
        for index, name in enumerate(LOWER_RAILS):
            self.rails[name] = self.n_bottom - 1.6 - index * RAIL_PITCH
        self.pin_y = self.rails[LOWER_RAILS[-1]] - 1.2
        self.jog_y = self.rails[UPPER_RAILS[0]] + RAIL_PITCH / 2
        self.summing_y = self.rails[UPPER_RAILS[-1]] + RAIL_PITCH
        self.left = self.right = 0.0

    def bus_y(self, net):
        return BUS_TOP - NETS.index(net) * BUS_PITCH

    def target(self, net):
        """height and direction of the wire that a net takes from the devices"""
        name = "vin" if net in ("vinp", "vinn") else net
        if name in UPPER_RAILS:
            return self.rails[name], 1, "via2"
        if name in LOWER_RAILS:
            return self.rails[name], -1, "via2"
        if net.startswith("bus"):
            return self.bus_y(net[3:]), 1, "via2"
        if net in ("tp", "tn"):
            return STUB_Y, 1, "via2"
        if net in ("sp", "sn"):
            return self.jog_y, 1, "jog"
        return self.pin_y, -1, "pin"

    def route(self, x, y, net, side):
        """met2 from a via1 at (x, y) to the net's rail, bus, stub, summing route or pin"""
        self.draw.via1(x, y)
        height, _, end = self.target(net)
        self.draw.wire(MET2, x, y, height)
        if end == "via2":
            self.draw.via2(x, height)
        elif end == "pin":
            self.draw.box(MET2, x, height, WIRE, 0.6)
            self.draw.port(MET2, net, x, height)
        if net.startswith("bus"):
            side.bus_ends[net[3:]].append(x)
        if net in ("tp", "tn"):
            side.stub_ends.append(x)
        if net in ("sp", "sn"):
            side.summing_end = x

    def slot(self, x0, side, widths, p_nets, n_nets, p_gates, n_gates):
        """a pfet stack over an nfet stack, terminals that share a net joined in met1"""
        wp, wn = widths
        diff_x = x0 + 1.4
        p_heads = [self.target(net)[1] for net in p_gates]
        n_heads = [-1] * len(n_gates)
        p_terms, p_ext, p_gx, p_heights = mosfet(self.draw, "p", diff_x, self.p_top, wp, p_heads, GATE, END_SD, INNER_SD)
        n_terms, n_ext, n_gx, n_heights = mosfet(self.draw, "n", diff_x, self.n_bottom + wn, wn, n_heads, GATE, END_SD, INNER_SD)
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
        for index, slot in enumerate(SLOTS):
            column = 1 + index // 2
            centre = side.x(side.edges[column] + SLOT_WIDTH * (index % 2 + 0.5))
            x0 = centre - SLOT_WIDTH / 2
            if slot == "m":
                self.slot(x0, side, MINIMUM_WIDTHS, ["vcm", "bus6"], ["vcm", "bus6"], ["mb"], ["m"])
                continue
            if slot.startswith("u"):
                element = slot[1:]
                if side.name == "p":
                    up, down = f"upb{element}", f"un{element}"
                else:
                    up, down = f"unb{element}", f"up{element}"
                widths = UPPER_WIDTHS
            else:
                up, down = (f"pb{slot}", f"n{slot}") if side.name == "p" else (f"nb{slot}", f"p{slot}")
                widths = MINIMUM_WIDTHS
            bottom = f"bus{slot}"
            self.slot(x0, side, widths, ["vrefp", bottom, vin], ["vrefn", bottom, vin], [up, "vsb"], [down, "vs"])

        # Place the top-plate switches under the spine
        top = "tp" if side.name == "p" else "tn"
        summing = "sp" if side.name == "p" else "sn"
        spine = side.x(side.spine)
        x_t = spine - SLOT_WIDTH / 2
        x_x = x_t - side.sign * (SLOT_WIDTH + 0.5)
        self.slot(x_t, side, MINIMUM_WIDTHS, ["vcm", top], ["vcm", top], ["tb"], ["t"])

        # Give the summing node the x switch's outer terminal
        # On that side sp leaves the strip without crossing tp's riser or the stub.
        terminals = [summing, top] if side.sign > 0 else [top, summing]
        self.slot(x_x, side, UPPER_WIDTHS, terminals, terminals, ["xb"], ["x"])

        # Join the top-plate switches to the spine
        # The spine goes on up to the top edge for tp's strap and crosses the summing run there,
        # narrowed to keep that crossing small. A run inside the spine would cross the top bus.
        run = side.top_bus + 0.6 + SUMMING_CLEARANCE + SUMMING_WIDTH / 2
        edge = run + SUMMING_INSET
        ends = side.stub_ends + [spine]
        self.draw.strap(MET3, STUB_Y, min(ends) - 0.3, max(ends) + 0.3, 0.6)
        self.draw.via3(spine, STUB_Y)
        self.draw.rect(MET4, spine - 0.75, STUB_Y - 0.3, spine + 0.75, side.top_bus + 0.6)
        self.draw.wire(MET4, spine, side.top_bus, edge, CROSSING_WIDTH)
        self.draw.port(MET4, top, spine, side.top_bus - 5.0)

        # Bring the summing node out past the tap, then up outside the spine to the middle
        # The met2 jog runs in the first rail gap above the tap, to leave tp's riser early, and
        # the met3 rises outside the stub, clear of every track, bus and rail.
        outer = side.x(side.spine - SUMMING_OUTSIDE)
        middle = side.x(-SUMMING_MIDDLE)
        half = SUMMING_WIDTH / 2
        self.draw.square(MET2, side.summing_end, self.jog_y, WIRE)
        self.draw.strap(MET2, self.jog_y, side.summing_end, outer, WIRE)
        self.draw.wire(MET2, outer, self.jog_y - WIRE / 2, self.summing_y)
        self.draw.via2(outer, self.summing_y)
        self.draw.wire(MET3, outer, self.summing_y - half, run + half, SUMMING_WIDTH)
        self.draw.strap(MET3, run, outer, middle, SUMMING_WIDTH)
        self.draw.wire(MET3, middle, run - half, edge, SUMMING_WIDTH)
        self.draw.port(MET3, summing, middle, edge - 0.5)

        # Join the tracks of each net to its leg
        for (x, net), y in side.tracks.items():
            self.draw.wire(MET2, x, self.bus_y(net), y, TRACK_WIDTH)
            self.draw.via2(x, self.bus_y(net))
            side.bus_ends[net].append(x)
        for net, ends in side.bus_ends.items():
            self.draw.strap(MET3, self.bus_y(net), min(ends) - 0.3, max(ends) + 0.3, BUS_WIDTH)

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
    draw = Drawing(cell, PORTS, "dac.py")

    # Draw both halves
    strip = Strip(draw)
    sides = [Side(draw, "p"), Side(draw, "n")]
    for side in sides:
        print(f"dac.py: drawing the {side.name} array")
        side.array()
        side.dummies()
        strip.legs(side)
    strip.finish(sides)

    # Label, bound and write the cell
    draw.save(library, path)


if __name__ == "__main__":
    main()
