"""Folded-cascode OTA layout"""
from collections import namedtuple

from drawing import MET1, MET2, MET3, MET4, NWELL, VIA3, WIRE, mosfet, snap, tap_strip

# A piece of metal on a net, at the OTA's edge, that the caller can extend or land a via on
Reach = namedtuple("Reach", "layer x1 y1 x2 y2")

# Spacing
GAP = 0.65
TERMINAL = 0.5
HEAD = 0.415
TRACK_PITCH = 0.8
BAND_MARGIN = 1.1
ROW_SPACE = 1.8
RAIL_WIDTH = 0.6
RAIL_MARGIN = 1.2
RISER_PITCH = 0.8
RISER_WIDTH = 0.4

# Nets inside the series diodes, which need no wire
INNER = ("vbpcm", "vbncm")


class Part:
    """one diffusion with its terminal and gate nets"""

    def __init__(self, kind, width, length, terminals, gates):
        self.kind = kind
        self.width = width
        self.length = length
        self.terminals = terminals
        self.gates = gates
        self.x = 0.0

    @property
    def size(self):
        count = len(self.gates)
        return 2 * TERMINAL + count * self.length + (count - 1) * TERMINAL


def spread(counts):
    """order mirror units so that each mirror's units are spread evenly along the row

    Units at the same place fall in one order on the left half and the reverse order on the
    right, so that two mirrors of equal count share one centroid.
    """
    keyed = []
    for rank, net in enumerate(sorted(counts)):
        for k in range(counts[net]):
            position = (k + 0.5) / counts[net]
            keyed.append((position, rank if position <= 0.5 else -rank, net))
    return [net for _, _, net in sorted(keyed)]


def unit_pairs(kind, size, nets, gate_of, supply):
    """units two to a diffusion on a shared source; an odd unit is padded with a dummy"""
    nets = list(nets)
    if len(nets) % 2:
        nets.append(supply)
    width, length = size
    parts = []
    for index in range(0, len(nets), 2):
        drains = nets[index:index + 2]
        gates = [supply if net == supply else gate_of(net) for net in drains]
        parts.append(Part(kind, width, length, [drains[0], supply, drains[1]], gates))
    return parts


def line_up(parts, left):
    """place parts from left to right GAP apart; returns the right end"""
    x = snap(left)
    for part in parts:
        part.x = x
        x += part.size + GAP
    return x - GAP


def draw_ota(draw, sizes, outputs, origin=(0.0, 0.0)):
    """draw the OTA with its centre line at origin x and its vss rail at origin y

    sizes gives (w, l) for "p_unit", "n_unit", "pair" (each device, drawn as two fingers),
    "p_cascode", "n_cascode", "p_diode" and "n_diode", and the unit counts of each mirror by
    drain net in "p_units" (ib, vbn, vbnc, foldp, foldn) and "n_units" (vbn, vbpc, tail,
    sinkp, sinkn). outputs names the drains of the cascodes, P side first. Returns a Reach
    for vdd, vss, ib, ap, an, cmi, vbn and both outputs, and the OTA's extent as "bounds".
    """
    centre, base = origin
    out_p, out_n = outputs

    # Pfet mirror row
    # Every pfet unit shares gate ib and source vdd, so only the drains are interleaved.
    p_units = unit_pairs("p", sizes["p_unit"], spread(sizes["p_units"]), lambda net: "ib", "vdd")
    p_end = [Part("p", *sizes["p_unit"], ["vdd", "vdd"], ["vdd"]) for _ in range(2)]
    p_row = [p_end[0]] + p_units + [p_end[1]]
    width = sum(part.size for part in p_row) + GAP * (len(p_row) - 1)
    right = line_up(p_row, centre - width / 2)

    # Long pfet diode at the row's end, beside the mirror that feeds it
    p_diode = Part("p", *sizes["p_diode"], ["vbpc", "vbpcm", "vdd"], ["vbpc", "vbpc"])
    p_diode.x = snap(right + GAP)
    p_row.append(p_diode)

    # Nfet mirror row with the input pair in its middle
    # Each half takes alternate units of the spread order, so both halves hold every mirror.
    n_order = spread(sizes["n_units"])
    gate_of = lambda net: "cmi" if net in ("sinkp", "sinkn") else "vbn"
    left_units = unit_pairs("n", sizes["n_unit"], n_order[0::2], gate_of, "vss")
    right_units = unit_pairs("n", sizes["n_unit"], n_order[1::2], gate_of, "vss")
    n_end = [Part("n", *sizes["n_unit"], ["vss", "vss"], ["vss"]) for _ in range(2)]

    # Input pair A B B A on one diffusion, a dummy at each end
    # The two fingers of a device sit symmetric about the centre, so a linear gradient moves
    # both devices alike.
    pair_width, pair_length = sizes["pair"]
    finger = pair_width / 2
    pair = Part("n", finger, pair_length, ["foldp", "tail", "foldn", "tail", "foldp"], ["ap", "an", "an", "ap"])
    pair_ends = [Part("n", finger, pair_length, ["vss", "vss"], ["vss"]) for _ in range(2)]
    middle = [pair_ends[0], pair, pair_ends[1]]
    middle_width = sum(part.size for part in middle) + 2 * GAP
    line_up(middle, centre - middle_width / 2)
    left_group = [n_end[0]] + left_units
    left_width = sum(part.size for part in left_group) + GAP * len(left_group)
    line_up(left_group, middle[0].x - left_width)
    line_up(right_units + [n_end[1]], middle[-1].x + middle[-1].size + GAP)

    # Long nfet diode at the other end, so the two rows end up about as wide
    n_diode = Part("n", *sizes["n_diode"], ["vbnc", "vbncm", "vss"], ["vbnc", "vbnc"])
    n_diode.x = snap(left_group[0].x - GAP - n_diode.size)
    n_row = [n_diode] + left_group + middle + right_units + [n_end[1]]

    # Output cascodes, the P device left of the centre line and the N device its mirror
    p_width, p_length = sizes["p_cascode"]
    n_width, n_length = sizes["n_cascode"]
    p_cascodes = [Part("p", p_width, p_length, [out_p, "foldp"], ["vbpc"]),
                  Part("p", p_width, p_length, ["foldn", out_n], ["vbpc"])]
    n_cascodes = [Part("n", n_width, n_length, [out_p, "sinkp"], ["vbnc"]),
                  Part("n", n_width, n_length, ["sinkn", out_n], ["vbnc"])]
    for cascodes in (p_cascodes, n_cascodes):
        cascodes[0].x = snap(centre - GAP / 2 - cascodes[0].size)
        cascodes[1].x = snap(centre + GAP / 2)

    # Rows from the vss rail up, each with its band of tracks on the side of its gate heads
    # Rows never share a band, so no two stubs from opposite sides meet in one column.
    order = ["ib", "vbn", "vbnc", "vbpc", "tail", "foldp", "foldn", "sinkp", "sinkn", out_p, out_n,
             "ap", "an", "cmi"]

    def band_nets(parts, supply):
        nets = set()
        for part in parts:
            nets.update(net for net in part.terminals + part.gates if net not in (supply,) + INNER)
        return sorted(nets, key=order.index)

    rows = []
    n_band = band_nets(n_row, "vss")
    n_tracks = {net: base + RAIL_MARGIN + index * TRACK_PITCH for index, net in enumerate(n_band)}
    n_bottom = base + RAIL_MARGIN + (len(n_band) - 1) * TRACK_PITCH + BAND_MARGIN
    n_top = n_bottom + max(part.width for part in n_row)
    rows.append((n_row, n_bottom, -1, n_tracks, "vss"))

    n_cascode_top = n_top + ROW_SPACE + n_width
    n_cascode_band = band_nets(n_cascodes, "vss")
    n_cascode_tracks = {net: n_cascode_top + BAND_MARGIN + index * TRACK_PITCH
                        for index, net in enumerate(n_cascode_band)}
    rows.append((n_cascodes, n_cascode_top, 1, n_cascode_tracks, "vss"))

    p_cascode_band = band_nets(p_cascodes, "vdd")
    first = max(n_cascode_tracks.values()) + TRACK_PITCH
    p_cascode_tracks = {net: first + index * TRACK_PITCH for index, net in enumerate(p_cascode_band)}
    p_cascode_bottom = max(p_cascode_tracks.values()) + BAND_MARGIN
    rows.append((p_cascodes, p_cascode_bottom, -1, p_cascode_tracks, "vdd"))

    p_top = p_cascode_bottom + p_width + ROW_SPACE + max(part.width for part in p_row)
    p_band = band_nets(p_row, "vdd")
    p_tracks = {net: p_top + BAND_MARGIN + index * TRACK_PITCH for index, net in enumerate(p_band)}
    rows.append((p_row, p_top, 1, p_tracks, "vdd"))
    vdd_rail = max(p_tracks.values()) + RAIL_MARGIN
    rails = {"vdd": vdd_rail, "vss": base}

    # Inner taps between the mirror rows and the cascodes keep every device near a tap
    straps = {"vdd": p_top - max(part.width for part in p_row) - ROW_SPACE / 2, "vss": n_top + ROW_SPACE / 2}

    # Draw the devices and their stubs to the tracks
    spans = {}
    for parts, edge, direction, tracks, supply in rows:
        for part in parts:
            top = edge if direction > 0 else edge + part.width
            terminals, extents, gates, heights = mosfet(draw, part.kind, part.x, top, part.width,
                                                        [direction] * len(part.gates), part.length,
                                                        TERMINAL, TERMINAL)
            head = top + HEAD if direction > 0 else top - part.width - HEAD
            for x, (low, high), net in zip(terminals, extents, part.terminals):
                if net in INNER:
                    continue
                ends = [rails[supply], straps[supply]] if net == supply else [head]
                draw.rect(MET1, x - 0.145, min([low] + ends), x + 0.145, max([high] + ends))
                if net != supply:
                    stub(draw, x, head, tracks[net], spans, (id(tracks), net))
            for x, y, net in zip(gates, heights, part.gates):
                if net == supply:
                    draw.rect(MET1, x - 0.16, min(y, rails[supply]), x + 0.16, max(y, rails[supply]))
                else:
                    stub(draw, x, y, tracks[net], spans, (id(tracks), net))

    # Risers in met4 join a net's tracks in different bands
    # They run outside the rows, the P side's nets on the left and the N side's on the right,
    # except the outputs, which rise just beside the cascodes to keep them short.
    left = snap(min(part.x for part in n_row + p_row))
    right = snap(max(part.x + part.size for part in n_row + p_row))
    sides = {out_p: -1, "foldp": -1, "sinkp": -1, "vbn": -1, "vbpc": -1,
             out_n: 1, "foldn": 1, "sinkn": 1, "vbnc": 1}
    bands = [tracks for _, _, _, tracks, _ in rows]
    top = vdd_rail + RAIL_MARGIN
    reach = {}
    counts = {-1: 0, 1: 0}
    for net, side in sides.items():
        ys = [tracks[net] for tracks in bands if net in tracks]
        if len(ys) < 2 and net not in outputs + ("vbn",):
            continue
        if net in outputs:
            x = centre + side * snap(GAP / 2 + max(p_cascodes[0].size, n_cascodes[0].size) + 1.0)
        else:
            x = (left - 1.0 - counts[side] * RISER_PITCH) if side < 0 else (right + 1.0 + counts[side] * RISER_PITCH)
            counts[side] += 1
        for tracks in bands:
            if net in tracks:
                draw.square(VIA3, x, tracks[net], 0.2)
                draw.square(MET3, x, tracks[net], 0.42)
                extend(spans, (id(tracks), net), x)
        high = top if net in outputs + ("vbn",) else max(ys) + 0.2
        draw.rect(MET4, x - RISER_WIDTH / 2, min(ys) - 0.2, x + RISER_WIDTH / 2, high)
        reach[net] = Reach(MET4, x - RISER_WIDTH / 2, high - 0.4, x + RISER_WIDTH / 2, high)
    outer_left = left - 1.0 - counts[-1] * RISER_PITCH
    outer_right = right + 1.0 + counts[1] * RISER_PITCH

    # Draw the tracks
    for tracks in bands:
        for net, y in tracks.items():
            low, high = spans[(id(tracks), net)]
            draw.strap(MET3, y, low - 0.3, high + 0.3, WIRE)
            if net in ("ib", "ap", "an", "cmi"):
                reach[net] = Reach(MET3, low - 0.3, y - WIRE / 2, high + 0.3, y + WIRE / 2)

    # Draw the rails on their taps, and the well
    for net, y in rails.items():
        kind = "n" if net == "vdd" else "p"
        draw.strap(MET1, y, outer_left, outer_right, RAIL_WIDTH)
        tap_strip(draw, kind, left, right, y)
        draw.strap(MET1, straps[net], left, right, RAIL_WIDTH)
        tap_strip(draw, kind, left, right, straps[net])
        reach[net] = Reach(MET1, outer_left, y - RAIL_WIDTH / 2, outer_right, y + RAIL_WIDTH / 2)
    draw.rect(NWELL, left - 0.6, p_cascode_bottom - 0.4, right + 0.6, vdd_rail + 0.6)

    reach["bounds"] = Reach(None, outer_left, base - RAIL_WIDTH / 2, outer_right, top)
    return reach


def extend(spans, key, x):
    low, high = spans.get(key, (x, x))
    spans[key] = (min(low, x), max(high, x))


def stub(draw, x, y, track, spans, key):
    """via1 at (x, y) and met2 on to a via2 on the track"""
    draw.via1(x, y)
    draw.wire(MET2, x, y, track)
    draw.box(MET2, x, track, WIRE, 0.4)
    draw.via2(x, track)
    extend(spans, key, x)
