"""narzoom second integrator layout"""
import os
import sys

import gdstk

from drawing import CAPM, MET1, MET2, MET3, MET4, NWELL, WIRE, Drawing, mim_vias, mosfet, tap
from ota import draw_ota

PORTS = ("vdd vss ib x1p x1n x2p x2n vrefp vrefn vcm az azb s1 s1b s2 s2b "
         "fp fpb fn fnb ph1 ph1b ph2 ph2b gp gn ap an cmo cmi").split()

# OTA sizes, as in the schematic
OTA_SIZES = {
    "p_unit": (2, 4), "n_unit": (1, 4), "pair": (1.2, 2), "p_cascode": (3, 2), "n_cascode": (1.5, 2),
    "p_diode": (0.42, 10), "n_diode": (0.42, 15),
    "p_units": {"ib": 4, "vbn": 1, "vbnc": 1, "foldp": 3, "foldn": 3},
    "n_units": {"vbn": 2, "vbpc": 2, "tail": 6, "sinkp": 3, "sinkn": 3},
}

# Switch strip
SWITCH_WIDTH = 0.42
GATE = 0.15
END_SD = 0.8
INNER_SD = 1.2
SLOT_WIDTH = 5.0
ROW_SPACE = 2.2
TAP_HEIGHT = 0.84
RAIL_PITCH = 1.2
RAIL_WIDTH = 0.6
BUS_PITCH = 1.0
BUS_WIDTH = 0.5
STRIP_GAP = 1.5

# Rails above the pfet row and below the nfet row, nearest first
UPPER_RAILS = ["vdd", "s1b", "s2b", "fpb", "fnb", "azb", "ph1b", "ph2b", "vcm", "vrefp", "x1p", "x1n"]
LOWER_RAILS = ["vss", "s1", "s2", "fp", "fn", "az", "ph1", "ph2", "vrefn", "vbn"]

# Buses between the strip and the capacitors, lowest first
# x2n and x2p lie lowest, so the OTA's output risers cross no other net's drop from the array.
BUSES = ["x2n", "x2p", "gp", "gn", "cmo", "selp", "seln", "bsp", "bsn", "bfp", "bfn", "tp", "tn",
         "rap", "ran", "rbp", "rbn"]

# Switch slots of the P side: terminals and nfet gates; the pfet beside each nfet takes the complement
# The last slot has nfets only, as in the schematic.
SLOTS = [
    (["x1p", "bsp", "vcm"], ["s1", "s2"]),
    (["vcm", "tp", "gp"], ["s1", "s2"]),
    (["vcm", "bfp", "selp"], ["s1", "s2"]),
    (["vrefp", "selp", "vrefn"], ["fp", "fn"]),
    (["gp", "x2p"], ["az"]),
    (["vcm", "rap", "x2p"], ["ph1", "ph2"]),
    (["vbn", "rbp", "cmo"], ["ph1", "ph2"]),
]
N_SIDE = {"x1p": "x1n", "bsp": "bsn", "tp": "tn", "gp": "gn", "bfp": "bfn", "selp": "seln",
          "vrefp": "vrefn", "vrefn": "vrefp", "x2p": "x2n", "rap": "ran", "rbp": "rbn"}

# Capacitor array
UNIT = 5.0
PLATE = 0.2
ROW_GAP = 2.0
NARROW_GAP = 2.0
CHANNEL = 4.0
TAB = 0.6
TAB_LENGTH = 1.0
TAB_VIA = 0.8
TAB_OFFSET = 1.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.23
STRAP = 2.0
TIE = 0.8
VIA3_GRID = 5
ROWS = 4

# Column pairs from left to right, each a capacitor's P and N columns about a channel
# The integrating pairs alternate with the others, and P takes the left column of every other
# pair, so a gradient across the array moves both sides alike.
PAIRS = ["sample", "integrate", "sense", "integrate", "sample", "integrate", "refresh", "integrate",
         "sample", "integrate"]

# Top plate and bottom plates by row of a P column; None is a spare unit tied to vss
# Spares sit at the top of their columns, where their plates join the dummy ring.
GROUPS = {
    "integrate": ["gp", ["x2p", "x2p", "x2p", "x2p"]],
    "sense": ["x2p", ["cmo", "cmo", "cmo", None]],
    "refresh": ["rap", ["rbp", "rbp", None, None]],
}
SAMPLE_ROWS = [["bsp", "bsp", "bfp", "bsp"], ["bsp", "bfp", "bsp", None], ["bsp", "bsp", "bfp", "bsp"]]
TOPS = {"gp": 20, "tp": 11, "x2p": 3, "rap": 2}
BOTTOMS = {"x2p": 20, "bsp": 8, "bfp": 3, "cmo": 3, "rbp": 2}


def n_side(net):
    return N_SIDE.get(net, net)


class Strip:
    """switches in a pfet row over an nfet row, between their rails"""

    def __init__(self, draw, base):
        self.draw = draw
        self.rails = {}
        for index, name in enumerate(reversed(LOWER_RAILS)):
            self.rails[name] = base + index * RAIL_PITCH
        self.n_bottom = self.rails["vss"] + 1.6
        self.p_top = self.n_bottom + 2 * SWITCH_WIDTH + ROW_SPACE
        for index, name in enumerate(UPPER_RAILS):
            self.rails[name] = self.p_top + 2.0 + index * RAIL_PITCH
        first = self.rails[UPPER_RAILS[-1]] + STRIP_GAP
        self.buses = {net: first + index * BUS_PITCH for index, net in enumerate(BUSES)}
        self.bus_ends = {net: [] for net in BUSES}
        self.top = self.buses[BUSES[-1]]

    def target(self, net):
        return self.rails[net] if net in self.rails else self.buses[net]

    def route(self, x, y, net):
        """met2 from a via1 at (x, y) to the net's rail or bus"""
        self.draw.via1(x, y)
        height = self.target(net)
        self.draw.wire(MET2, x, y, height)
        self.draw.via2(x, height)
        if net in self.bus_ends:
            self.bus_ends[net].append(x)

    def slot(self, x0, terminals, gates, pfet):
        """an nfet, and a pfet over it with the complementary gates, terminals joined in met1"""
        draw = self.draw
        diff_x = x0 + 1.4
        n_terms, n_ext, n_gx, n_heights = mosfet(draw, "n", diff_x, self.n_bottom + SWITCH_WIDTH, SWITCH_WIDTH,
                                                 [-1] * len(gates), GATE, END_SD, INNER_SD)
        above = self.p_top + 0.9
        below = self.n_bottom - 0.9

        # Tie the substrate and the well
        low, high = tap(draw, "p", x0 + 0.55, self.n_bottom, self.n_bottom + TAP_HEIGHT)
        draw.rect(MET1, x0 + 0.405, below, x0 + 0.695, high)
        self.route(x0 + 0.55, below, "vss")
        if pfet:
            p_terms, p_ext, p_gx, p_heights = mosfet(draw, "p", diff_x, self.p_top, SWITCH_WIDTH,
                                                     [1] * len(gates), GATE, END_SD, INNER_SD)
            low, high = tap(draw, "n", x0 + 0.55, self.p_top - TAP_HEIGHT, self.p_top)
            draw.rect(MET1, x0 + 0.405, low, x0 + 0.695, above)
            self.route(x0 + 0.55, above, "vdd")

        # Wire the terminals up or down to their rails and buses
        for index, (x, net) in enumerate(zip(n_terms, terminals)):
            top = p_ext[index][1] if pfet else n_ext[index][1]
            if net in LOWER_RAILS:
                draw.rect(MET1, x - 0.145, below, x + 0.145, top)
                self.route(x, below, net)
            else:
                draw.rect(MET1, x - 0.145, n_ext[index][0], x + 0.145, above)
                self.route(x, above, net)

        # Wire the gates
        for x, y, net in zip(n_gx, n_heights, gates):
            self.route(x, y, net)
        if pfet:
            for x, y, net in zip(p_gx, p_heights, gates):
                self.route(x, y, net + "b")

    def switches(self):
        count = len(SLOTS)
        for index, (terminals, gates) in enumerate(SLOTS):
            pfet = "vbn" not in terminals
            self.slot((index - count) * SLOT_WIDTH, terminals, gates, pfet)
            self.slot(index * SLOT_WIDTH, [n_side(net) for net in terminals], gates, pfet)
        self.left, self.right = -count * SLOT_WIDTH, count * SLOT_WIDTH

    def finish(self, left, right):
        draw = self.draw
        for name, y in self.rails.items():
            draw.strap(MET3, y, left, right, RAIL_WIDTH)
            if name not in ("vdd", "vss", "vbn"):
                draw.port(MET3, name, left + 0.5, y)
        for net, ends in self.bus_ends.items():
            y = self.buses[net]
            draw.strap(MET3, y, min(ends) - 0.3, max(ends) + 0.3, BUS_WIDTH)
            if net in PORTS:
                draw.port(MET3, net, min(ends), y)
        draw.rect(NWELL, self.left - 0.5, self.p_top - TAP_HEIGHT - 0.3, self.right + 0.5, self.p_top + 0.4)


class Array:
    """MIM units of every capacitor in one array inside a ring of dummies"""

    def __init__(self, draw, strip, base):
        self.draw = draw
        self.strip = strip
        self.base = base
        pitch = 2 * UNIT + CHANNEL + NARROW_GAP
        start = -(len(PAIRS) * pitch - NARROW_GAP) / 2
        self.lefts = {}
        for pair in range(len(PAIRS)):
            self.lefts[2 * pair] = start + pair * pitch
            self.lefts[2 * pair + 1] = start + pair * pitch + UNIT + CHANNEL
        columns = 2 * len(PAIRS)
        self.lefts[-1] = start - NARROW_GAP - UNIT
        self.lefts[columns] = self.lefts[columns - 1] + UNIT + NARROW_GAP
        self.columns = columns
        self.plan = self.placement()
        self.drops = []

    def bottom(self, row):
        return self.base + row * (UNIT + ROW_GAP)

    def placement(self):
        """side, top net and bottom nets by row of every column, checked against the schematic's counts"""
        plan = {}
        samples = iter(SAMPLE_ROWS)
        for pair, group in enumerate(PAIRS):
            if group == "sample":
                top, bottoms = "tp", next(samples)
            else:
                top, bottoms = GROUPS[group]
            plan[2 * pair + pair % 2] = ("p", top, bottoms)
            plan[2 * pair + 1 - pair % 2] = ("n", n_side(top), [None if net is None else n_side(net) for net in bottoms])

        # Check the unit counts of both sides
        for side in ("p", "n"):
            name = (lambda net: net) if side == "p" else n_side
            columns = [(top, bottoms) for column_side, top, bottoms in plan.values() if column_side == side]
            for net, count in TOPS.items():
                found = sum(len(bottoms) - bottoms.count(None) for top, bottoms in columns if top == name(net))
                if found != count:
                    raise SystemExit(f"integrator2.py: {name(net)} tops {found} units, {count} expected")
            for net, count in BOTTOMS.items():
                found = sum(bottoms.count(name(net)) for _, bottoms in columns)
                if found != count:
                    raise SystemExit(f"integrator2.py: {name(net)} is the bottom plate of {found} units, {count} expected")
        return plan

    def unit(self, column, row):
        left, bottom = self.lefts[column], self.bottom(row)
        self.draw.rect(CAPM, left, bottom, left + UNIT, bottom + UNIT)
        self.draw.rect(MET3, left - PLATE, bottom - PLATE, left + UNIT + PLATE, bottom + UNIT + PLATE)
        return left, bottom

    def top_vias(self, centre, bottom, width):
        mim_vias(self.draw, centre, bottom + UNIT / 2, width, VIA3_GRID)

    def dummy(self, column, row, below):
        """a unit with its top plate tied to the met3 beside it, clear of any strap"""
        left, bottom = self.unit(column, row)
        centre = left + 0.3 + TIE / 2
        self.top_vias(centre, bottom, TIE)
        if below:
            via_y = bottom - 0.6
            self.draw.rect(MET4, centre - TIE / 2, via_y - 0.2, centre + TIE / 2, bottom + UNIT / 2 + 1.5)
        else:
            via_y = bottom + UNIT + 0.6
            self.draw.rect(MET4, centre - TIE / 2, bottom + UNIT / 2 - 1.5, centre + TIE / 2, via_y + 0.2)
        self.draw.via3(centre, via_y)

    def draw_array(self):
        draw, strip = self.draw, self.strip
        inner_high = self.bottom(ROWS - 1) + UNIT + ROW_GAP - PLATE
        self.ring_low = self.bottom(-1) - 1.0
        turn = self.ring_low - 0.8
        for pair in range(len(PAIRS)):
            left_column, right_column = 2 * pair, 2 * pair + 1
            nets = []
            for column in (left_column, right_column):
                nets += [net for net in self.plan[column][2] if net is not None and net not in nets]
            middle = self.lefts[left_column] + UNIT + CHANNEL / 2
            tracks = {net: middle + (index - (len(nets) - 1) / 2) * TRACK_PITCH for index, net in enumerate(nets)}
            tops = {}
            for column in (left_column, right_column):
                _, top, bottoms = self.plan[column]
                for row, net in enumerate(bottoms):
                    if net is None:
                        # Join the spare's plate to the ring above it
                        left, bottom = self.lefts[column], self.bottom(row)
                        self.dummy(column, row, False)
                        draw.rect(MET3, left - PLATE, bottom - PLATE, left + UNIT + PLATE, inner_high)
                        continue
                    left, bottom = self.unit(column, row)
                    self.top_vias(left + UNIT / 2, bottom, STRAP)

                    # Run the bottom plate out to its track, the two columns at different heights
                    if column == left_column:
                        edge, direction, y = left + UNIT, 1, bottom + UNIT / 2 + TAB_OFFSET
                    else:
                        edge, direction, y = left, -1, bottom + UNIT / 2 - TAB_OFFSET
                    draw.rect(MET3, edge, y - TAB / 2, edge + direction * TAB_LENGTH, y + TAB / 2)
                    via = edge + direction * TAB_VIA
                    draw.via2(via, y)
                    draw.rect(MET2, min(via, tracks[net]) - WIRE / 2, y - 0.2, max(via, tracks[net]) + WIRE / 2, y + 0.2)
                    draw.via1(tracks[net], y)
                    tops[net] = max(tops.get(net, y), y)

                # Join the top plates with a strap down to their bus
                centre = self.lefts[column] + UNIT / 2
                draw.rect(MET4, centre - STRAP / 2, strip.buses[top] - 0.3, centre + STRAP / 2,
                          self.bottom(ROWS - 1) + UNIT)
                draw.via3(centre, strip.buses[top])
                strip.bus_ends[top].append(centre)
                self.drops.append((centre, STRAP / 2, top))

            # Take each track down out of the ring and on in met4 to its bus
            for net, x in tracks.items():
                draw.rect(MET1, x - TRACK_WIDTH / 2, turn, x + TRACK_WIDTH / 2, tops[net] + 0.16)
                draw.via1(x, turn)
                draw.via2(x, turn)
                draw.via3(x, turn)
                draw.box(MET3, x, turn, 0.42, 0.6)
                draw.rect(MET4, x - 0.2, strip.buses[net] - 0.2, x + 0.2, turn + 0.2)
                draw.via3(x, strip.buses[net])
                strip.bus_ends[net].append(x)
                self.drops.append((x, 0.2, net))

    def ring(self):
        """dummy units around the array, their plates joined in one met3 ring"""
        last = self.columns
        for column in range(-1, last + 1):
            for row in range(-1, ROWS + 1):
                if column in (-1, last) or row in (-1, ROWS):
                    self.dummy(column, row, row == -1)
        outer_left = self.lefts[-1] - PLATE
        outer_right = self.lefts[last] + UNIT + PLATE
        high = self.bottom(ROWS) + UNIT + 1.0
        inner_left = self.lefts[0] - NARROW_GAP + PLATE
        inner_right = self.lefts[last - 1] + UNIT + NARROW_GAP - PLATE
        inner_low = self.bottom(0) - ROW_GAP + PLATE
        inner_high = self.bottom(ROWS - 1) + UNIT + ROW_GAP - PLATE
        self.draw.rect(MET3, outer_left, self.ring_low, outer_right, inner_low)
        self.draw.rect(MET3, outer_left, inner_high, outer_right, high)
        self.draw.rect(MET3, outer_left, inner_low, inner_left, inner_high)
        self.draw.rect(MET3, inner_right, inner_low, outer_right, inner_high)
        self.outer_left, self.outer_right = outer_left, outer_right


def riser(draw, x, y1, y2):
    """met4 from a via3 at y1 to a via3 at y2"""
    draw.rect(MET4, x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)
    draw.via3(x, y1)
    draw.via3(x, y2)


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "integrator2.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("integrator2_core")
    draw = Drawing(cell, PORTS, "integrator2.py")

    # Draw the OTA at the bottom
    print("integrator2.py: drawing the OTA")
    reach = draw_ota(draw, OTA_SIZES, ("x2p", "x2n"))
    bounds = reach["bounds"]

    # Draw the switch strip above it, then the capacitor array above the buses
    print("integrator2.py: drawing the switches and the capacitors")
    strip = Strip(draw, bounds.y2 + STRIP_GAP)
    strip.switches()
    # Leave room between the top bus and the ring for the tracks' via stacks
    array = Array(draw, strip, strip.top + UNIT + ROW_GAP + 3.3)
    array.draw_array()
    array.ring()

    # Take the OTA's outputs up to their buses, and vbn to its rail
    for net in ("x2p", "x2n"):
        x = (reach[net].x1 + reach[net].x2) / 2
        for drop_x, half, drop_net in array.drops:
            crossing = drop_net != net and strip.buses[drop_net] < strip.buses[net] + 1.0
            if crossing and abs(drop_x - x) < half + 0.5:
                raise SystemExit(f"integrator2.py: the {net} riser at x = {x:.2f} meets the {drop_net} drop")
        draw.rect(MET4, x - 0.2, reach[net].y1, x + 0.2, strip.buses[net] + 0.2)
        draw.via3(x, strip.buses[net])
        strip.bus_ends[net].append(x)
    x = (reach["vbn"].x1 + reach["vbn"].x2) / 2
    draw.rect(MET4, x - 0.2, reach["vbn"].y1, x + 0.2, strip.rails["vbn"] + 0.2)
    draw.via3(x, strip.rails["vbn"])

    # Join the OTA's rails to the strip's beyond the OTA's right end
    for index, net in enumerate(("vdd", "vss")):
        rail = reach[net]
        x = rail.x2 + 1.0 + index * 1.2
        y = (rail.y1 + rail.y2) / 2
        draw.rect(MET1, rail.x2 - 0.3, rail.y1, x + 0.5, rail.y2)
        draw.via1(x, y)
        draw.via2(x, y)
        draw.box(MET3, x, y, 0.42, 0.6)
        riser(draw, x, y, strip.rails[net])

    # Tie the dummy ring to vss at its right end
    x = array.outer_right - 0.6
    riser(draw, x, array.ring_low + 0.4, strip.rails["vss"])

    left = min(bounds.x1, array.outer_left) - 1.0
    right = max(bounds.x2 + 3.0, array.outer_right) + 1.0
    strip.finish(left, right)

    # Label the OTA's ports
    for net in ("vdd", "vss", "ib", "ap", "an", "cmi"):
        layer, x1, y1, x2, y2 = reach[net]
        draw.port(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)

    # Label, bound and write the cell
    draw.save(library, path)


if __name__ == "__main__":
    main()
