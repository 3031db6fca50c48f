"""narzoom first integrator layout"""
import os
import sys

import gdstk

from drawing import (CAPM, LVTN, MET1, MET2, MET3, MET4, NWELL, VIA3, WIRE, Drawing, mosfet, tap)
from ota import draw_ota

PORTS = ("vdd vss ib sp sn x1p x1n vcm az azb ph1 ph1b ph2 ph2b "
         "gp gn ap an cmo cmi ch chb").split()

# OTA sizes from the schematic, the mirror units counted by drain net
OTA_SIZES = {"p_unit": (2, 4), "n_unit": (2, 4), "pair": (4, 2), "p_cascode": (10, 2), "n_cascode": (5, 2),
             "p_diode": (0.42, 10), "n_diode": (0.42, 15),
             "p_units": {"ib": 4, "vbn": 2, "vbnc": 1, "foldp": 10, "foldn": 10},
             "n_units": {"vbn": 2, "vbpc": 1, "tail": 10, "sinkp": 5, "sinkn": 5}}
OTA_SPACE = 2.0
OUTPUT_SPACE = 2.0

# Unit arrays
UNIT = 10.0
GAP = 2.0
PITCH = UNIT + GAP
PLATE = 0.2
STRAP = 4.0
NECK = 6.0
VIA3_GRID = 5
BUS_PITCH = 1.0
BUS_WIDTH = 0.5
MARGIN = 1.8
ARRAY_SPACE = 4.0

# Column nets of each array, top plate and bottom plate, column 0 on the left
# Cint1 and Coz are laid out so that the N pattern is the P pattern mirrored about the array's
# centre line, and the P columns' mean position is the centre. A linear gradient then cancels,
# and so does a quadratic one, because the two patterns are mirror images.
CINT = [("sn", "x1n"), ("sp", "x1p"), ("sn", "x1n"), ("sp", "x1p"), ("sp", "x1p"), ("sp", "x1p"),
        ("sn", "x1n"), ("sn", "x1n"), ("sn", "x1n"), ("sp", "x1p"), ("sn", "x1n"), ("sp", "x1p")]
COZ = [("storep", "gp"), ("storen", "gn"), ("storen", "gn"), ("storep", "gp"),
       ("storen", "gn"), ("storep", "gp"), ("storep", "gp"), ("storen", "gn")]

# The CMFB pairs take A B B A, because four columns have no mirrored pattern with a common centroid
CMFB = [("x1p", "cmo"), ("x1n", "cmo"), ("x1n", "cmo"), ("x1p", "cmo"),
        ("rap", "rbp"), ("ran", "rbn"), ("ran", "rbn"), ("rap", "rbp")]

# The 2/3-area units of Cint1 sit in a row of their own under the centre pair
FRACTION = {5: 8.14, 6: 8.14}

# Tracks between the arrays and the switches, lowest first
# The summing nodes take the tracks nearest the switches, so that their wires from the switches
# cross no other net, and every Cint1 strap crosses the same two x1 tracks.
LOWER_TRACKS = "cmo rbp rbn gp gn rap ran storep storen x1p x1n sp sn".split()
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0

# Tracks above the switches, lowest first
UPPER_TRACKS = "vss vdd az azb ch chb ph1 ph1b ph2 ph2b vcm vbn outp outn".split()
CONTROL_WIDTH = 0.4

# Switch strip
END_SD = 0.8
WELL_GAP = 0.6
SLOT_SPACE = 0.9

# Switch sizes (wp, lp, wn, ln, low threshold)
MINIMUM = (0.42, 0.15, 0.42, 0.15, False)
OUTPUT = (2.0, 0.35, 1.0, 0.15, True)

# Switches: name, sizes, left and right terminal, nfet gate, pfet gate (None for an nfet alone)
# Every chopper switch is the same slot with its store or OTA side on the left, so the straight and
# the crossed state each reach all four tracks once, through wires of the same shape.
SWITCHES = [
    ("xa1", MINIMUM, "gp", "outp", "az", "azb"),
    ("xa2", MINIMUM, "gn", "outn", "az", "azb"),
    ("xh1", MINIMUM, "storep", "sp", "chb", "ch"),
    ("xh3", MINIMUM, "storen", "sp", "ch", "chb"),
    ("xh2", MINIMUM, "storen", "sn", "chb", "ch"),
    ("xh4", MINIMUM, "storep", "sn", "ch", "chb"),
    ("xa3", MINIMUM, "vcm", "sp", "az", "azb"),
    ("xa4", MINIMUM, "vcm", "sn", "az", "azb"),
    ("xk1", OUTPUT, "outp", "x1p", "chb", "ch"),
    ("xk3", OUTPUT, "outp", "x1n", "ch", "chb"),
    ("xk2", OUTPUT, "outn", "x1n", "chb", "ch"),
    ("xk4", OUTPUT, "outn", "x1p", "ch", "chb"),
    ("xs1", MINIMUM, "vcm", "rap", "ph1", "ph1b"),
    ("xs2", MINIMUM, "x1p", "rap", "ph2", "ph2b"),
    ("xs3", MINIMUM, "vcm", "ran", "ph1", "ph1b"),
    ("xs4", MINIMUM, "x1n", "ran", "ph2", "ph2b"),
    ("xs5", MINIMUM, "vbn", "rbp", "ph1", None),
    ("xs6", MINIMUM, "cmo", "rbp", "ph2", None),
    ("xs7", MINIMUM, "vbn", "rbn", "ph1", None),
    ("xs8", MINIMUM, "cmo", "rbn", "ph2", None),
]

# Switch groups, each centred over the array that its lower nets come from
# Their wires then run straight down: the output auto-zero switches and the input chopper over
# Coz, the summing-node reset and the output chopper over the middle of Cint1, and the CMFB
# switches over the CMFB array.
GROUPS = [(("xa1", "xa2", "xh1", "xh3", "xh2", "xh4"), "coz"),
          (("xa3", "xk1", "xk3", "xk2", "xk4", "xa4"), "cint"),
          (("xs1", "xs2", "xs3", "xs4", "xs5", "xs6", "xs7", "xs8"), "cmfb")]


class Field:
    """horizontal met3 tracks, each as long as the wires that reach it"""

    def __init__(self, draw, names, base, pitch, width):
        self.draw = draw
        self.y = {name: base + index * pitch for index, name in enumerate(names)}
        self.width = width
        self.spans = {}
        self.verticals = []

    def extend(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def drop(self, x, y, net):
        """met2 from a via1 at (x, y) to the net's track"""
        self.draw.via1(x, y)
        self.riser(x, y, net)

    def riser(self, x, y, net):
        """met2 from height y to the net's track, where a via2 lands on it"""
        target = self.y[net]
        self.draw.wire(MET2, x, y, target)
        self.draw.via2(x, target)
        self.verticals.append((x, min(y, target), max(y, target), net))
        self.extend(net, x)

    def strap(self, x, net):
        """via3 from a met4 strap down onto the net's track"""
        self.draw.via3(x, self.y[net])
        self.extend(net, x)

    def finish(self):
        for net, (low, high) in self.spans.items():
            self.draw.strap(MET3, self.y[net], low - 0.3, high + 0.3, self.width)


def check_verticals(fields):
    """refuse two met2 verticals that overlap or come closer than the met2 spacing"""
    verticals = sorted(item for field in fields for item in field.verticals)
    for index, (x, low, high, net) in enumerate(verticals):
        for other_x, other_low, other_high, other in verticals[index + 1:]:
            if other_x - x >= WIRE + 0.14 - 1e-9:
                break
            if net != other and other_low < high + 0.5 and low < other_high + 0.5:
                raise SystemExit(f"integrator1.py: {net} and {other} wires meet at x = {x:.2f}")


class Array:
    """units in columns of one top and one bottom net, inside a ring of dummy units tied to vss

    The bottom plates of a column are joined by a met3 neck, which reaches its net's met2 bus in a
    channel under the top dummy row. Each bus leaves by one riser through a gap of the top row.
    The top plates of a column share one met4 strap, which runs up over the top row to its track.
    """

    def __init__(self, draw, name, columns, rows, centre, risers, fraction=None):
        self.draw = draw
        self.name = name
        self.columns = columns
        self.rows = rows
        self.centre = centre
        self.fraction = fraction or {}
        self.buses = list(dict.fromkeys(bottom for _, bottom in columns))
        self.risers = {net: self.gap_x(column) for net, column in risers.items()}
        count = len(self.buses)

        # Rows from the top, which lies at y = 0 for every array
        self.top_row = -UNIT
        self.active_top = self.top_row - (2.0 + count * BUS_PITCH)
        self.bus_y = {net: self.active_top + 1.0 + index * BUS_PITCH for index, net in enumerate(self.buses)}
        self.hop_y = self.active_top + 1.1 + count * BUS_PITCH
        self.fraction_row = self.row_bottom(rows) if self.fraction else None
        self.bottom_row = self.row_bottom(rows + (1 if self.fraction else 0))

    def row_bottom(self, row):
        """bottom of active row 0 (the top one) downwards; rows past the last are the extra rows"""
        return self.active_top - UNIT - row * PITCH

    def column_x(self, column):
        return self.centre + (column - (len(self.columns) - 1) / 2) * PITCH

    def gap_x(self, column):
        """centre of the gap right of a column"""
        return self.column_x(column) + PITCH / 2

    @property
    def left(self):
        return self.column_x(-1) - UNIT / 2 - PLATE - MARGIN

    @property
    def right(self):
        return self.column_x(len(self.columns)) + UNIT / 2 + PLATE + MARGIN

    @property
    def bottom(self):
        return self.bottom_row - PLATE - MARGIN

    def unit(self, x, y, size=UNIT):
        """capm of one unit centred at (x, y)"""
        self.draw.box(CAPM, x, y, size, size)

    def top_vias(self, x, y):
        offset = (VIA3_GRID - 1) * 0.25
        for i in range(VIA3_GRID):
            for j in range(VIA3_GRID):
                self.draw.square(VIA3, x - offset + i * 0.5, y - offset + j * 0.5, 0.2)

    def draw_active(self, lower, straps):
        """units, plates, buses, risers and straps"""
        for column, (top, bottom) in enumerate(self.columns):
            x = self.column_x(column)
            plates = []
            for row in range(self.rows):
                y = self.row_bottom(row) + UNIT / 2
                self.unit(x, y)
                self.top_vias(x, y)
                plates.append((y - UNIT / 2, y + UNIT / 2))
            if column in self.fraction:
                y = self.fraction_row + UNIT / 2
                size = self.fraction[column]
                self.unit(x, y, size)
                self.top_vias(x, y)
                plates.append((y - size / 2, y + size / 2))
            low = plates[-1][0]

            # Join the column's bottom plates and drop them to the bus
            # The plates meet through a neck under the strap rather than in one strip, because a
            # met3 edge as long as the column makes Magic's capm.11 check crash at random.
            bus = self.bus_y[bottom]
            for plate_low, plate_high in plates:
                self.draw.rect(MET3, x - UNIT / 2 - PLATE, plate_low - PLATE, x + UNIT / 2 + PLATE, plate_high + PLATE)
            self.draw.rect(MET3, x - NECK / 2, low, x + NECK / 2, bus + 0.2)
            self.draw.via2(x, bus)

            # Join the top plates and run the strap up to the track
            start = straps.get(column, low - 0.5)
            self.draw.rect(MET4, x - STRAP / 2, start, x + STRAP / 2, lower.y[top] + 0.3)
            lower.strap(x, top)

        # Join each bus, and lift it out through a gap of the top dummy row
        # The riser passes the higher buses in met1, because met3 in the gap would come within
        # the 1.34 um that the kit keeps between a MIM and unrelated met3.
        for net in self.buses:
            gap = self.risers[net]
            xs = [self.column_x(column) for column, (_, bottom) in enumerate(self.columns) if bottom == net]
            xs.append(gap)
            y = self.bus_y[net]
            self.draw.strap(MET2, y, min(xs) - 0.3, max(xs) + 0.3, BUS_WIDTH)
            self.draw.via1(gap, y)
            self.draw.wire(MET1, gap, y - 0.16, self.hop_y + 0.16)
            self.draw.via1(gap, self.hop_y)
            lower.riser(gap, self.hop_y, net)

    def dummy(self, x, y, up):
        """a dummy unit, its top plate tied to the bottom plate beside it"""
        self.unit(x, y)
        left = x - UNIT / 2
        for i in range(3):
            for j in range(5):
                self.draw.square(VIA3, left + 0.9 + i * 0.5, y - 1.0 + j * 0.5, 0.2)
        tie = y + UNIT / 2 + 1.0 if up else y - UNIT / 2 - 1.0
        self.draw.rect(MET4, left + 0.3, min(tie - 0.3, y - 1.5), left + 2.5, max(tie + 0.3, y + 1.5))
        self.draw.via3(left + 1.4, tie)

    def draw_dummies(self):
        count = len(self.columns)
        edge_left = self.column_x(-1) - UNIT / 2 - PLATE
        edge_right = self.column_x(count) + UNIT / 2 + PLATE
        plate = UNIT / 2 + PLATE

        # Top and bottom rows, the side columns and the fraction row's spare slots
        for column in range(-1, count + 1):
            x = self.column_x(column)
            self.dummy(x, self.top_row + UNIT / 2, True)
            self.dummy(x, self.bottom_row + UNIT / 2, False)
        for column in (-1, count):
            x = self.column_x(column)
            rows = self.rows + (1 if self.fraction else 0)
            for row in range(rows):
                self.dummy(x, self.row_bottom(row) + UNIT / 2, False)
        if self.fraction:
            for column in range(count):
                if column not in self.fraction:
                    x = self.column_x(column)
                    self.dummy(x, self.fraction_row + UNIT / 2, False)
                    self.draw.rect(MET3, x - plate, self.bottom_row + UNIT + PLATE - 0.1, x + plate,
                                   self.fraction_row + UNIT + PLATE)

        # Merge the dummies' bottom plates into one ring
        self.draw.rect(MET3, edge_left - MARGIN, self.bottom_row - PLATE - MARGIN, edge_right + MARGIN,
                       self.bottom_row + UNIT + PLATE)
        self.draw.rect(MET3, edge_left - MARGIN, self.top_row - PLATE, edge_right + MARGIN, PLATE)
        left_column = self.column_x(-1)
        right_column = self.column_x(count)
        self.draw.rect(MET3, edge_left - MARGIN, self.bottom_row, left_column + plate, self.top_row)
        self.draw.rect(MET3, right_column - plate, self.bottom_row, edge_right + MARGIN, self.top_row)


class Strip:
    """the switches in one row, each pfet beside its nfet, gates and taps wired up to the upper
    tracks and each terminal to its own net's track above or below the row"""

    def __init__(self, draw, lower, upper, row_top):
        self.draw = draw
        self.lower = lower
        self.upper = upper
        self.row_top = row_top
        self.down_y = row_top - max(size[0] for _, size, *_ in SWITCHES) - 0.7
        self.up_y = row_top + 0.95

    def route(self, x, extent, net):
        """terminal's met1 carried to the via above or below the row, then met2 to its track"""
        low, high = extent
        if net in self.upper.y:
            self.draw.rect(MET1, x - 0.145, low, x + 0.145, self.up_y + 0.16)
            self.upper.drop(x, self.up_y, net)
        else:
            self.draw.rect(MET1, x - 0.145, self.down_y - 0.16, x + 0.145, high)
            self.lower.drop(x, self.down_y, net)

    def device(self, kind, x, width, length, left, right, gate, low_vt):
        terminals, extents, gates, heights = mosfet(self.draw, kind, x, self.row_top, width, [1], length,
                                                    END_SD, END_SD)
        size = 2 * END_SD + length
        if low_vt:
            self.draw.rect(LVTN, x - 0.18, self.row_top - width - 0.18, x + size + 0.18, self.row_top + 0.18)
        for terminal, extent, net in zip(terminals, extents, (left, right)):
            self.route(terminal, extent, net)
        self.upper.drop(gates[0], heights[0], gate)
        return x + size

    def slot(self, x0, sizes, left, right, n_gate, p_gate):
        """ntap and pfet in one well, then the nfet and its substrate tap; returns the right edge"""
        wp, lp, wn, ln, low_vt = sizes
        x = x0
        if p_gate is not None:
            low, high = tap(self.draw, "n", x0 + 0.55, self.row_top - 1.0, self.row_top)
            self.route(x0 + 0.55, (low, high), "vdd")
            end = self.device("p", x0 + 1.4, wp, lp, left, right, p_gate, low_vt)
            self.draw.rect(NWELL, x0, self.row_top - max(wp, 1.0) - 0.4, end + 0.18, self.row_top + 0.4)
            x = end + 0.18 + WELL_GAP
        end = self.device("n", x, wn, ln, left, right, n_gate, low_vt)
        low, high = tap(self.draw, "p", end + 0.85, self.row_top - 1.0, self.row_top)
        self.route(end + 0.85, (low, high), "vss")
        return end + 0.85 + 0.375

    @staticmethod
    def width(sizes, complementary):
        wp, lp, wn, ln, _ = sizes
        width = 2 * END_SD + ln + 0.85 + 0.375
        if complementary:
            width += 1.4 + 2 * END_SD + lp + 0.18 + WELL_GAP
        return width


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "integrator1.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("integrator1_core")
    draw = Drawing(cell, PORTS, "integrator1.py")

    # Place the arrays side by side under one vss rail, Cint1 in the middle over the DAC
    # Coz sits on the left under the input chopper and the CMFB array on the right. The risers
    # leave Cint1 either side of its centre pair, under the output chopper.
    cint = Array(draw, "cint", CINT, 7, 0.0, {"x1p": 4, "x1n": 6}, FRACTION)
    cint_half = (len(CINT) + 2) * PITCH / 2
    coz_centre = -(cint_half + ARRAY_SPACE + (len(COZ) + 2) * PITCH / 2)
    coz = Array(draw, "coz", COZ, 5, coz_centre, {"gp": 2, "gn": 4})
    cmfb_centre = cint_half + ARRAY_SPACE + (len(CMFB) + 2) * PITCH / 2
    cmfb = Array(draw, "cmfb", CMFB, 1, cmfb_centre, {"cmo": 1, "rbp": 3, "rbn": 5})
    arrays = [coz, cint, cmfb]

    # Set out the tracks and the switch row between the arrays and the OTA
    lower = Field(draw, LOWER_TRACKS, MARGIN + 0.9, TRACK_PITCH, TRACK_WIDTH)
    row_top = lower.y[LOWER_TRACKS[-1]] + 1.0 + 0.7 + max(size[0] for _, size, *_ in SWITCHES)
    upper = Field(draw, UPPER_TRACKS, row_top + 0.95 + 1.0, TRACK_PITCH, CONTROL_WIDTH)
    strip = Strip(draw, lower, upper, row_top)

    # Draw the arrays
    # The centre pair of Cint1 carries its straps down to the bottom edge as the sp and sn ports,
    # which face the DAC's summing-node ports at the middle of its top edge.
    for array in arrays:
        print(f"integrator1.py: drawing the {array.name} array")
        straps = {}
        if array is cint:
            straps = {5: cint.bottom, 6: cint.bottom}
        array.draw_active(lower, straps)
        array.draw_dummies()
    draw.port(MET4, "sp", cint.column_x(5), cint.bottom + 0.5)
    draw.port(MET4, "sn", cint.column_x(6), cint.bottom + 0.5)

    # Draw the switches
    print("integrator1.py: drawing the switch strip")
    switches = {name: (sizes, left, right, n_gate, p_gate) for name, sizes, left, right, n_gate, p_gate in SWITCHES}
    centres = {"coz": coz.centre, "cint": cint.centre, "cmfb": cmfb.centre}
    for names, region in GROUPS:
        widths = [Strip.width(switches[name][0], switches[name][4] is not None) for name in names]
        total = sum(widths) + SLOT_SPACE * (len(names) - 1)
        x = centres[region] - total / 2
        for name, width in zip(names, widths):
            strip.slot(x, *switches[name])
            x += width + SLOT_SPACE

    # Tie the ring rail to the strip's vss track at the left end
    left = coz.left
    rail_y = MARGIN / 2
    draw.rect(MET3, left, PLATE - 0.2, cmfb.right, MARGIN)
    draw.via2(left + 0.5, rail_y)
    upper.riser(left + 0.5, rail_y, "vss")

    # Label the tracks at the left end
    for net in UPPER_TRACKS[:10] + ["vcm"]:
        upper.extend(net, left + 0.5)
        draw.port(MET3, net, left + 0.5, upper.y[net])
    for net in ("gp", "gn"):
        lower.extend(net, left + 0.5)
        draw.port(MET3, net, left + 0.5, lower.y[net])
    for net in ("x1p", "x1n", "cmo"):
        lower.extend(net, cmfb.right - 0.5)
        draw.port(MET3, net, cmfb.right - 0.5, lower.y[net])

    # Draw the OTA over the strip, centred on Cint1
    print("integrator1.py: drawing the OTA")
    reach = draw_ota(draw, OTA_SIZES, ("outp", "outn"), (cint.centre, upper.y[UPPER_TRACKS[-1]] + OTA_SPACE))

    # Bring vbn down to its track on the OTA's met4 riser, which runs beside the rows
    bounds = reach["bounds"]
    piece = reach["vbn"]
    draw.rect(MET4, piece.x1, upper.y["vbn"] - 0.2, piece.x2, piece.y2)
    upper.strap((piece.x1 + piece.x2) / 2, "vbn")

    # Bring the outputs over the OTA and down either side of it to their tracks
    # Their risers rise beside the cascodes, over the input pair, so they leave at the top.
    over = bounds.y2 + OUTPUT_SPACE
    reach_out = max(-bounds.x1, bounds.x2) + OUTPUT_SPACE
    for net, side in (("outp", -1), ("outn", 1)):
        piece = reach[net]
        x = (piece.x1 + piece.x2) / 2
        outer = cint.centre + side * reach_out
        draw.rect(MET4, piece.x1, piece.y1, piece.x2, over + 0.2)
        draw.rect(MET4, min(x, outer) - 0.2, over - 0.2, max(x, outer) + 0.2, over + 0.2)
        draw.rect(MET4, outer - 0.2, upper.y[net] - 0.2, outer + 0.2, over + 0.2)
        upper.strap(outer, net)

    # Join the OTA's rails to the strip's supply tracks beyond its outermost risers
    for net, x in (("vss", bounds.x1 + 0.3), ("vdd", bounds.x2 - 0.3)):
        rail = reach[net]
        upper.drop(x, (rail.y1 + rail.y2) / 2, net)

    # Label the OTA's own ports on its tracks
    for net in ("ib", "ap", "an", "cmi"):
        piece = reach[net]
        draw.port(MET3, net, piece.x1 + 0.3, (piece.y1 + piece.y2) / 2)

    # Check the met2 wires and draw the tracks
    check_verticals([lower, upper])
    lower.finish()
    upper.finish()

    # Label, bound and write the cell
    draw.save(library, path)


if __name__ == "__main__":
    main()
