"""narzoom comparator layout"""
import os
import sys

import gdstk

from drawing import (LI, LICON, LVTN, MCON, MET1, MET2, MET3, NSDM, NWELL, POLY, PSDM, TAP, WIRE,
                     Drawing, mosfet)

PORTS = "vdd vss tp tn x2p x2n sel selb clk dec decb".split()

# Rows
# The tallest pfet of the top row is 1 um wide, and the mux pfets are 4 um wide.
N_BOTTOM = 0.0
P_TOP = 4.2
P_WIDEST = 1.0
MUX_P_WIDTH = 4.0
HEAD = 0.415
GAP = 0.65
PAIR_GAP = 0.65
CORE_JOG = 2.3
INVERTER_JOG = 2.9
LATCH_JOG = 2.0

# Tracks, nearest the devices first
# The shields give latchp and latchn, drainp and drainn, inp and inn the same neighbours, and keep
# clk away from the latch nodes.
TRACK_PITCH = 0.8
UPPER_TRACKS = "vdd latchp latchn vdd clk setp setn dec decb".split()
LOWER_TRACKS = "vss drainp drainn vss inp inn vss tail".split()
MUX_TRACKS = "sel selb".split()
RAIL_WIDTH = 0.6

# Nets of the N half, which is the P half mirrored about x = 0
SWAP = {"drainp": "drainn", "latchp": "latchn", "inp": "inn", "x2p": "x2n", "tn": "tp"}
SWAP.update({value: key for key, value in SWAP.items()})
PARTNER = {"drainp": "drainn", "latchp": "latchn", "inp": "inn"}
PARTNER.update({value: key for key, value in PARTNER.items()})


class Device:
    """one diffusion; a mirrored copy keeps the order of its terminals and gates"""

    def __init__(self, kind, width, length, terminals, gates, heads, end=None, inner=None, low_vt=False):
        self.kind = kind
        self.width = width
        self.length = length
        self.terminals = terminals
        self.gates = gates
        self.heads = heads if isinstance(heads, list) else [heads] * len(gates)
        # Keep a terminal's met1 and a neighbouring gate's head 0.14 apart
        pitch_room = round(max(0.5, 0.9 - length), 3)
        self.end = pitch_room if end is None else end
        self.inner = pitch_room if inner is None else inner
        self.low_vt = low_vt
        self.flip = False
        self.x = 0.0
        self.top = 0.0

    @property
    def size(self):
        count = len(self.gates)
        return 2 * self.end + count * self.length + (count - 1) * self.inner

    @property
    def bottom(self):
        return self.top - self.width

    @property
    def outward(self):
        """+1 where the row's wires leave upwards, -1 downwards"""
        return 1 if max(self.heads) > 0 else -1

    def at(self, x, top):
        self.x, self.top = x, top
        return self

    def mirrored(self):
        copy = Device(self.kind, self.width, self.length, [SWAP.get(net, net) for net in self.terminals],
                      [SWAP.get(net, net) for net in self.gates], list(self.heads), self.end, self.inner, self.low_vt)
        copy.flip = not self.flip
        return copy.at(-(self.x + self.size), self.top)

    def place(self, draw):
        heads = self.heads[::-1] if self.flip else self.heads
        terminals, extents, gates, heights = mosfet(draw, self.kind, self.x, self.top, self.width, heads,
                                                    self.length, self.end, self.inner)
        if self.flip:
            terminals, extents, gates, heights = terminals[::-1], extents[::-1], gates[::-1], heights[::-1]
        self.terminal_x, self.extents, self.gate_x, self.head_y = terminals, extents, gates, heights
        if self.low_vt:
            draw.rect(LVTN, self.x - 0.18, self.bottom - 0.18, self.x + self.size + 0.18, self.top + 0.18)


def tap_row(draw, kind, x1, x2, y):
    """tap strip under a rail, contacted along its length"""
    draw.rect(TAP, x1, y - 0.25, x2, y + 0.25)
    draw.rect(NSDM if kind == "n" else PSDM, x1 - 0.125, y - 0.375, x2 + 0.125, y + 0.375)
    count = int((x2 - x1 - 0.45) / 0.34) + 1
    first = (x1 + x2) / 2 - (count - 1) * 0.17
    for k in range(count):
        draw.square(LICON, first + k * 0.34, y, 0.17)
    li_left, li_right = first - 0.165, first + (count - 1) * 0.34 + 0.165
    draw.rect(LI, li_left, y - 0.165, li_right, y + 0.165)
    count = int((li_right - li_left - 0.17) / 0.36) + 1
    first = (li_left + li_right) / 2 - (count - 1) * 0.18
    for k in range(count):
        draw.square(MCON, first + k * 0.36, y, 0.17)


class Comparator:
    def __init__(self, draw):
        self.draw = draw
        self.tracks = {}
        self.shields = []
        self.spans = {}
        for index, net in enumerate(UPPER_TRACKS):
            self.add_track(net, P_TOP + 1.2 + index * TRACK_PITCH)
        for index, net in enumerate(LOWER_TRACKS):
            self.add_track(net, N_BOTTOM - 1.7 - index * TRACK_PITCH)
        self.rail_vdd = P_TOP + 1.2 + len(UPPER_TRACKS) * TRACK_PITCH + 0.2
        self.rail_vss = N_BOTTOM - 1.7 - len(LOWER_TRACKS) * TRACK_PITCH - 0.2

        # Rows under the vss rail, their heads clear of it
        self.tail_top = self.rail_vss - 1.1
        self.mux_p_top = self.tail_top - 3.2
        mux_bottom = self.mux_p_top - MUX_P_WIDTH
        for index, net in enumerate(MUX_TRACKS):
            self.add_track(net, mux_bottom - 1.2 - index * TRACK_PITCH)
        self.rail_mux = mux_bottom - 1.2 - len(MUX_TRACKS) * TRACK_PITCH - 0.2
        self.tail_device = Device("n", 0.42, 8.0, ["vss", "tail"], ["clk"], 1)
        self.tail_device.at(-self.tail_device.size / 2, self.tail_top)

    def add_track(self, net, y):
        if net in ("vdd", "vss"):
            self.shields.append((net, y))
        else:
            self.tracks[net] = y

    def extend(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    # Wires
    def stub(self, x, y, net, start=None):
        """via1 at (start or x, y), met2 to the net's track, and on to its partner's if that is farther

        Both nets of a pair then carry the same length of met2 and cross under both tracks.
        """
        target = self.tracks[net]
        end = target
        partner = PARTNER.get(net)
        if partner is not None and abs(self.tracks[partner] - y) > abs(target - y):
            end = self.tracks[partner]
        if start is None:
            self.draw.via1(x, y)
        else:
            self.draw.via1(start, y)
            self.draw.strap(MET2, y, min(start, x) - WIRE / 2, max(start, x) + WIRE / 2, WIRE)
        self.draw.wire(MET2, x, y, end)
        self.draw.box(MET2, x, end, WIRE, 0.4)
        self.draw.via2(x, target)
        self.extend(net, x)

    def column(self, device, index, y):
        """terminal's met1 carried out of the diffusion to height y"""
        x = device.terminal_x[index]
        low, high = device.extents[index]
        self.draw.rect(MET1, x - 0.145, min(low, y), x + 0.145, max(high, y))

    def join(self, upper, i, lower, j, y):
        """met1 from a terminal of the upper row down to one of the lower row, jogging at height y"""
        top_x, bottom_x = upper.terminal_x[i], lower.terminal_x[j]
        self.draw.rect(MET1, top_x - 0.145, y - 0.15, top_x + 0.145, upper.extents[i][0])
        self.draw.rect(MET1, min(top_x, bottom_x) - 0.145, y - 0.15, max(top_x, bottom_x) + 0.145, y + 0.15)
        self.draw.rect(MET1, bottom_x - 0.145, lower.extents[j][1], bottom_x + 0.145, y + 0.15)

    def share(self, upper, i, lower, j):
        """one poly for a gate of the upper row and the gate below it"""
        x = upper.gate_x[i]
        if abs(x - lower.gate_x[j]) > 1e-6:
            raise SystemExit(f"comparator.py: gates at {x} and {lower.gate_x[j]} do not line up")
        width = min(upper.length, lower.length)
        self.draw.rect(POLY, x - width / 2, lower.top + 0.1, x + width / 2, upper.bottom - 0.1)

    def connect(self, device, tracks, supply, rail):
        """terminals and heads of a device to their tracks, its supply terminals to the rail"""
        direction = device.outward
        y = (device.top if direction > 0 else device.bottom) + direction * HEAD
        if set(device.terminals + device.gates) == {supply}:
            # Tie a dummy's gate and terminals together with a bar and take it to the rail
            left, right = min(device.terminal_x) - 0.145, max(device.terminal_x) + 0.145
            for index in range(len(device.terminals)):
                self.column(device, index, y)
            self.draw.rect(MET1, left, y - 0.16, right, y + 0.16)
            x = device.terminal_x[0]
            self.draw.rect(MET1, x - 0.145, y, x + 0.145, rail)
            return
        for index, net in enumerate(device.terminals):
            x = device.terminal_x[index]
            if net == supply:
                self.column(device, index, rail)
            elif net in tracks:
                self.column(device, index, y)
                self.stub(x, y, net)
        for x, height, net in zip(device.gate_x, device.head_y, device.gates):
            if height is not None and net in tracks:
                self.stub(x, height, net)

    # Parts
    def core_half(self):
        """the P half of the latch, the input pair and the mux, left of x = 0"""
        # Input pair, interdigitated with the N half's copy as A B A B
        # Every finger sees a gate 1.5 um away on one side and 2.65 um on the other.
        pair = Device("n", 2.0, 1.0, ["drainp", "tail", "drainn"], ["inp", "inn"], -1)
        pair.at(-PAIR_GAP / 2 - pair.size, N_BOTTOM + 2.0)
        pair_dummy = Device("n", 2.0, 1.0, ["vss", "vss"], ["vss"], -1)
        pair_dummy.at(pair.x - PAIR_GAP - pair_dummy.size, N_BOTTOM + 2.0)

        # Cross-coupled pair, the pfet over the nfet on one poly
        latch_n = Device("n", 1.0, 0.5, ["drainp", "latchp"], ["latchn"], 0)
        latch_n.at(pair_dummy.x - GAP - latch_n.size, N_BOTTOM + 1.0)
        latch_p = Device("p", 1.0, 0.5, ["vdd", "latchp"], ["latchn"], 1).at(latch_n.x, P_TOP)
        row_dummy = Device("n", 1.0, 0.5, ["vss", "vss"], ["vss"], -1)
        row_dummy.at(latch_n.x - GAP - row_dummy.size, N_BOTTOM + 1.0)

        # Precharge devices either side of the latch pfet
        latch_reset = Device("p", 0.42, 0.15, ["latchp", "vdd"], ["clk"], 1).at(latch_p.x + latch_p.size + GAP, P_TOP)
        drain_reset = Device("p", 0.42, 0.15, ["vdd", "drainp"], ["clk"], 1)
        drain_reset.at(latch_p.x - GAP - drain_reset.size, P_TOP)
        p_dummy = Device("p", 0.42, 0.15, ["vdd", "vdd"], ["vdd"], 1)
        p_dummy.at(drain_reset.x - GAP - p_dummy.size, P_TOP)

        # Mux switches either side of the tail device, below the vss rail and away from the latch
        mux_n = Device("n", 2.0, 0.5, ["x2p", "inp", "tn"], ["sel", "selb"], -1, low_vt=True)
        mux_n.at(self.tail_device.x - 0.8 - mux_n.size, self.tail_top)
        mux_p = Device("p", MUX_P_WIDTH, 0.5, ["x2p", "inp", "tn"], ["selb", "sel"], -1, low_vt=True)
        mux_p.at(mux_n.x, self.mux_p_top)

        return {"pair": pair, "pair_dummy": pair_dummy, "latch_n": latch_n, "latch_p": latch_p,
                "row_dummy": row_dummy, "latch_reset": latch_reset, "drain_reset": drain_reset,
                "p_dummy": p_dummy, "mux_n": mux_n, "mux_p": mux_p}

    def wire_half(self, half):
        for name in ("p_dummy", "drain_reset", "latch_p", "latch_reset"):
            self.connect(half[name], UPPER_TRACKS, "vdd", self.rail_vdd)
        for name in ("row_dummy", "latch_n", "pair_dummy", "pair"):
            self.connect(half[name], LOWER_TRACKS, "vss", self.rail_vss)

        # Join the latch pfet to its nfet and the drain precharge to the drain
        self.share(half["latch_p"], 0, half["latch_n"], 0)
        self.join(half["latch_p"], 1, half["latch_n"], 1, CORE_JOG)
        self.join(half["drain_reset"], 1, half["latch_n"], 0, CORE_JOG)

        # Join the mux switches, and step each nfet head out to its outer terminal
        # The pfet heads sit under the gates, so the nfet select lines pass down beside them.
        mux_n, mux_p = half["mux_n"], half["mux_p"]
        head = mux_n.head_y[0]
        for index in range(3):
            x = mux_n.terminal_x[index]
            self.draw.rect(MET1, x - 0.145, mux_p.extents[index][1], x + 0.145, mux_n.extents[index][0])
        for index, net in enumerate(mux_n.gates):
            outer = mux_n.terminal_x[0 if index == 0 else 2]
            self.stub(outer, head, net, start=mux_n.gate_x[index])
        for x, height, net in zip(mux_p.gate_x, mux_p.head_y, mux_p.gates):
            self.stub(x, height, net)
        self.stub(mux_n.terminal_x[1], head, mux_n.terminals[1])
        middle = (mux_n.bottom + mux_p.top) / 2
        for index in (0, 2):
            self.draw.port(MET1, mux_n.terminals[index], mux_n.terminal_x[index], middle)

    def tail(self):
        """tail device on the centre line

        Its gate line runs straight up to clk on the centre line, where it passes both halves alike.
        """
        self.tail_device.place(self.draw)
        self.connect(self.tail_device, LOWER_TRACKS + ["clk"], "vss", self.rail_vss)

    def end_block(self, x):
        """inverters and SR latch beyond the N half, where the latch tracks run on side by side"""
        # Inverters, the lvt nfets under the long pfets on one poly each
        inverter_p = Device("p", 0.42, 2.0, ["setp", "vdd", "setn"], ["latchp", "latchn"], 1).at(x, P_TOP)
        shift = inverter_p.end + inverter_p.length / 2 - (0.75 + 0.15 / 2)
        inverter_n = Device("n", 2.0, 0.15, ["setp", "vss", "setn"], ["latchp", "latchn"], 0, end=0.75,
                            inner=inverter_p.inner + inverter_p.length - 0.15, low_vt=True)
        inverter_n.at(x + shift, N_BOTTOM + 2.0)

        # SR latch of two NOR gates sharing vdd and vss
        start = inverter_p.x + inverter_p.size + GAP
        nor_p = Device("p", 0.84, 0.15, ["dec", "decp1", "vdd", "decp2", "decb"], ["decb", "setn", "setp", "dec"], 1)
        nor_p.at(start, P_TOP)
        nor_n = Device("n", 0.42, 0.15, ["vss", "dec", "vss", "decb", "vss"], ["decb", "setn", "setp", "dec"], 0)
        nor_n.at(start, N_BOTTOM + 0.42)

        for device in (inverter_p, inverter_n, nor_p, nor_n):
            device.place(self.draw)
        for device in (inverter_p, nor_p):
            self.connect(device, UPPER_TRACKS, "vdd", self.rail_vdd)
        for device in (inverter_n, nor_n):
            self.connect(device, LOWER_TRACKS, "vss", self.rail_vss)
        for index in range(2):
            self.share(inverter_p, index, inverter_n, index)
        for index in range(4):
            self.share(nor_p, index, nor_n, index)
        self.join(inverter_p, 0, inverter_n, 0, INVERTER_JOG)
        self.join(inverter_p, 2, inverter_n, 2, INVERTER_JOG)
        self.join(nor_p, 0, nor_n, 1, LATCH_JOG)
        self.join(nor_p, 4, nor_n, 3, LATCH_JOG)
        return nor_p.x + nor_p.size

    def tracks_and_rails(self, left, right):
        # Give both nets of a pair the same span
        for net, partner in PARTNER.items():
            if net in self.spans and partner in self.spans:
                low = min(self.spans[net][0], self.spans[partner][0])
                high = max(self.spans[net][1], self.spans[partner][1])
                self.spans[net] = self.spans[partner] = (low, high)
        for net, y in self.tracks.items():
            low, high = self.spans[net]
            self.draw.strap(MET3, y, low - 0.3, high + 0.3, WIRE)

        # Draw the shields and tie them to their rail at the left end
        tie = left - 0.6
        upper = [y for net, y in self.shields if net == "vdd"]
        lower = [y for net, y in self.shields if net == "vss"]
        upper_end = max(self.spans[net][1] for net in UPPER_TRACKS if net in self.spans)
        lower_end = max(self.spans[net][1] for net in LOWER_TRACKS if net in self.spans)
        for y in upper:
            self.draw.strap(MET3, y, tie - 0.3, upper_end + 0.6, WIRE)
            self.draw.via2(tie, y)
        for y in lower:
            self.draw.strap(MET3, y, tie - 0.3, lower_end + 0.6, WIRE)
            self.draw.via2(tie, y)
        self.draw.wire(MET2, tie, min(upper), self.rail_vdd)
        self.draw.via1(tie, self.rail_vdd)
        self.draw.wire(MET2, tie, max(lower), self.rail_vss)
        self.draw.via1(tie, self.rail_vss)

        # Draw the rails on their taps
        outer = tie - 0.6
        self.draw.strap(MET1, self.rail_vdd, outer - 0.3, right + 0.3, RAIL_WIDTH)
        self.draw.strap(MET1, self.rail_vss, tie - 0.3, right + 0.3, RAIL_WIDTH)
        tap_row(self.draw, "n", left, right, self.rail_vdd)
        tap_row(self.draw, "p", left, right, self.rail_vss)
        mux_left, mux_right = self.spans["sel"][0] - 0.5, -self.spans["sel"][0] + 0.5
        self.draw.strap(MET1, self.rail_mux, outer - 0.3, mux_right, RAIL_WIDTH)
        tap_row(self.draw, "n", mux_left, mux_right, self.rail_mux)

        # Join the mux rail to the main vdd rail
        self.draw.via1(outer, self.rail_vdd)
        self.draw.wire(MET2, outer, self.rail_mux, self.rail_vdd)
        self.draw.via1(outer, self.rail_mux)

        # Draw the wells
        self.draw.rect(NWELL, outer - 0.6, P_TOP - P_WIDEST - 0.18, right + 0.5, self.rail_vdd + 0.5)
        self.draw.rect(NWELL, mux_left - 0.5, self.mux_p_top + 0.18, mux_right + 0.5, self.rail_mux - 0.5)

        # Label the rails and tracks
        self.draw.port(MET1, "vdd", outer, self.rail_vdd)
        self.draw.port(MET1, "vss", tie, self.rail_vss)
        for net in ("clk", "dec", "decb", "sel", "selb"):
            self.draw.port(MET3, net, self.spans[net][1], self.tracks[net])


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", "comparator.gds")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("comparator")
    draw = Drawing(cell, PORTS, "comparator.py")
    comparator = Comparator(draw)

    # Draw both halves of the core and the mux
    print("comparator.py: drawing the latch, the input pair and the mux")
    left = comparator.core_half()
    right = {name: device.mirrored() for name, device in left.items()}

    # Widen the latchn precharge device as the schematic does, so that an exactly zero input gives dec = 1
    right["latch_reset"].width = 0.5
    for half in (left, right):
        for device in half.values():
            device.place(draw)
        comparator.wire_half(half)
    comparator.tail()

    # Draw the inverters and the SR latch at the N end
    print("comparator.py: drawing the inverters and the SR latch")
    core_left = left["p_dummy"].x
    core_right = right["p_dummy"].x + right["p_dummy"].size
    end = comparator.end_block(core_right + 0.8)
    comparator.tracks_and_rails(core_left, end)

    # Label, bound and write the cell
    draw.save(library, path)


if __name__ == "__main__":
    main()
