"""Layout of qfg_bank: the triode resistor array, its coupling MIMs and the gate network."""

import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# finger: three W 0.5 / L 15 strips side by side under one gate, joined in series
# at their ends. One poly sheet over the three strips has a third of the field
# edge that three separate gates would have, and that edge is most of the
# gate's capacitance to the substrate.
PITCH = 2.83
WIDTH = 0.5
STRIP = 0.77
GATE = 15.0
END = 0.29
HEIGHT = 2 * END + GATE

# rows of the terminal and gate buses, in a row's own frame
# Both gate buses run at the b end, under the plates of the virtual grounds.
# With the n bus at the a end, under the plates of both signal ends, the n
# gates of R3 took 1.6 fF more of outp and outn than the p gates did, and HD2
# rose by 10 dB.
TOP_TRACKS = (16.45, 17.45)
BOTTOM_TRACKS = (-0.9, -1.9)
GATE_BUSES = (1.2, 2.2)
SUBSTRATE_STRIP = (-0.6, -0.3)

# coupling MIMs
# A via2 may not touch a capm, so every plate reaches its track outside its
# capm. A strap's via stack is unrelated metal3 and must keep 1.34 um from
# every capm, so a strap takes a wider space than two plates side by side.
SMALL = 7.0
LARGE = 12.0
ENCLOSURE = 0.14
PLATE = SMALL + 2 * ENCLOSURE
LOWER_CAPM = -0.6
UPPER_CAPM = 9.2
STRAP_GAP = 3.0
STRAP_TOP = 15.0

# 12 um plates of R1 and R3 over the upper half of their own fingers
# A capm keeps 1.34 um from the other plate's metal3, so the plate starts that
# far above the 7 um plate. It covers the a tracks, so a tab beside the capm
# carries the vias down to the track.
LARGE_CAPM = LOWER_CAPM + SMALL + ENCLOSURE + 1.34
TAB = 1.1

# rows: the upper one as drawn, the lower one mirrored about LOWER_ROW, so
# that both face the gate network between them with their b tracks
LOWER_ROW = -14.76

# lines of the gate network and its wells
LINE = {"vdd": -3.0, "rst_b": -3.8, "rst": -4.6, "vc": -8.3}
NWELL_TOP = -5.0
DIFF_TOP = -6.2
HEAD = (-5.96, -5.79)
GATE_LINE = (-7.75, -7.58)
DNWELL = (-13.63, -9.0)
HOLE = (-12.6, -10.03)
RING = (-33.71, LARGE_CAPM + LARGE + ENCLOSURE + 0.6)
SUBSTRATE = LOWER_ROW - sum(SUBSTRATE_STRIP) / 2


class Bank:
    def __init__(self):
        self.cell = gdstk.Cell("qfg_bank")
        self.frame(0)

    def frame(self, shift, mirror=None):
        """Shift along x, and mirror about y = mirror, for what is drawn next."""
        self.x = lambda x: x + shift
        self.y = (lambda y: y) if mirror is None else (lambda y: mirror - y)

    def rect(self, layer, x0, y0, x1, y1):
        snap = lambda value: round(round(value / GRID) * GRID, 3)
        layer, datatype = LAYERS[layer]
        corners = (snap(self.x(x0)), snap(self.y(y0))), (snap(self.x(x1)), snap(self.y(y1)))
        self.cell.add(gdstk.rectangle(*corners, layer=layer, datatype=datatype))

    def label(self, layer, text, x, y):
        number, purpose = TEXT[layer]
        self.cell.add(gdstk.Label(text, (round(self.x(x), 3), round(self.y(y), 3)), layer=number, texttype=purpose))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # contacts and vias, centred on (x, y)

    def licon(self, x, y, li=True, vertical=True):
        self.square("licon", x, y, 0.17)
        if li:
            dx, dy = (0, 0.08) if vertical else (0.08, 0)
            self.rect("li", x - 0.085 - dx, y - 0.085 - dy, x + 0.085 + dx, y + 0.085 + dy)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.rect("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.rect("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.4)
        self.square("met3", x, y, 0.5)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.5)
        self.square("met4", x, y, 0.5)

    def stack(self, x, y, li=True):
        """Up to metal4, from li or from metal1."""
        if li:
            self.mcon(x, y)
        self.via1(x, y)
        self.via2(x, y)
        self.via3(x, y)

    def poly_contact(self, x, y):
        self.rect("poly", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
        self.rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.licon(x, y)

    def tap_strip(self, x0, y0, x1, y1, kind, pitch=0.6):
        """A contacted tap, p+ ("psdm") or n+ ("nsdm"), with li over it."""
        self.rect("tap", x0, y0, x1, y1)
        self.rect(kind, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.rect("li", x0, y0, x1, y1)
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((length - 0.34) / pitch) + 1)
        start = ((length - (count - 1) * pitch) / 2)
        for k in range(count):
            if horizontal:
                self.square("licon", x0 + start + k * pitch, (y0 + y1) / 2, 0.17)
            else:
                self.square("licon", (x0 + x1) / 2, y0 + start + k * pitch, 0.17)

    # devices

    def mos(self, x, y, width, length, head=None):
        """Diffusion from (x, y), current along x, contacts at both ends; returns their centres."""
        total = 2 * END + length
        self.rect("diff", x, y, x + total, y + width)
        gate = x + END
        self.rect("poly", gate, y - 0.13, gate + length, y + width + 0.13)
        middle = y + width / 2
        ends = (x + 0.145, middle), (x + total - 0.145, middle)
        for point in ends:
            self.licon(*point)
        if head is not None:
            centre = gate + length / 2
            low, high = (y + width, head) if head > y else (head, y)
            self.rect("poly", centre - min(length, 0.33) / 2, low, centre + min(length, 0.33) / 2, high)
            self.poly_contact(centre, head)
        return ends, (gate + length / 2, head)

    def finger(self, x, head=None, dummy=False):
        """One finger from (x, 0); returns the centres of its end contacts a (top) and b (bottom)."""
        strips = [x + k * STRIP for k in range(3)]
        right = strips[-1] + WIDTH
        for left in strips:
            self.rect("diff", left, 0, left + WIDTH, HEIGHT)
            for y in (END / 2, HEIGHT - END / 2):
                self.licon(left + WIDTH / 2, y)
        self.rect("poly", x - 0.13, END, right + 0.13, END + GATE)

        # series links: bottoms of the first two strips, tops of the last two
        bottom, top = END / 2, HEIGHT - END / 2
        self.rect("li", strips[0] + 0.165, bottom - 0.085, strips[1] + 0.335, bottom + 0.085)
        self.rect("li", strips[1] + 0.165, top - 0.085, strips[2] + 0.335, top + 0.085)

        # gate contact beside the last strip
        y = head if head is not None else HEIGHT / 2
        self.rect("poly", right + 0.12, y - 0.165, right + 0.45, y + 0.165)
        self.rect("npc", right + 0.1, y - 0.185, right + 0.47, y + 0.185)
        self.licon(right + 0.285, y, vertical=False)
        if dummy:
            # every node of a dummy on vss, so that LVS drops its devices as shorted
            for level in (bottom, top):
                self.rect("li", strips[0] + 0.165, level - 0.085, right + 0.37, level + 0.085)
            self.rect("li", right + 0.2, bottom - 0.085, right + 0.37, top + 0.085)
            return None
        self.mcon(right + 0.285, y)
        return (strips[0] + WIDTH / 2, top), (strips[2] + WIDTH / 2, bottom)

    def mim(self, x, y, size, low, high):
        """Capacitor with its capm from (x, y), the bottom plate stretched from low to high; returns the top plate's centre."""
        self.rect("met3", x - ENCLOSURE, min(low, y - ENCLOSURE), x + size + ENCLOSURE, max(high, y + size + ENCLOSURE))
        self.rect("capm", x, y, x + size, y + size)
        centre = (x + size / 2, y + size / 2)
        for k in range(-2, 3):
            self.square("via3", centre[0] + 0.5 * k, centre[1], 0.2)
        self.rect("met4", centre[0] - 1.2, centre[1] - 0.3, centre[0] + 1.2, centre[1] + 0.3)
        return centre


# the two rows, left to right, with the nets of the signal end a (top) and of
# the virtual-ground end b (bottom) of each half
UPPER = [
    ("1", 7, ("inp", "inn"), ("sa", "sb")),
    ("3", 7, ("outn", "outp"), ("sa", "sb")),
]
LOWER = [
    ("2", 10, ("v1p", "v1n"), ("sa", "sb")),
    ("4", 7, ("v1p", "v1n"), ("sc", "sd")),
]
LARGE_PLATES = ("1", "3")

# straps, as their distance from the middle of their resistor's fingers
# The plates and straps of both halves are mirrored about the middle, and the
# mirror swaps p and n fingers, so the p plates and strap lie over the n
# fingers exactly as the n plates and strap lie over the p fingers. No plate
# lies over the fingers of another resistor. The distances keep the eight gate
# cells at least 6.3 um apart. A 12 um plate fits outside its strap only with
# the strap near the middle. R1 has its plates there, but R3 would then crowd
# the gate cells of R4, so the plates of R3, like those of R2 and R4, lie
# inside straps near the ends of the fingers.
STRAPS = {"1": 4.0, "3": 15.0, "2": 12.0, "4": 13.5}
OUTWARD = ("1",)

# b of R1 and R3 on the upper row joins b of R2 on the lower row left of the gate network
JOINS = {"sa": 2.0, "sb": 3.2}


def draw_row(bank, groups, shift, mirror, span):
    """One finger row in its own frame; returns each gate's strap in the bank's x."""
    bank.frame(shift, mirror)
    slot = lambda index: index * PITCH
    own = lambda y: y if mirror is None else mirror - y
    left, right = span[0] - shift, span[1] - shift

    # finger row, a dummy at each end
    bank.finger(slot(0), dummy=True)
    index = 1
    straps, segments = {}, []
    for number, fingers, top, bottom in groups:
        first = index
        for k in range(2 * fingers):
            side = k % 2
            ends = bank.finger(slot(index), head=GATE_BUSES[side])
            for (x, y), track in zip(ends, (TOP_TRACKS[side], BOTTOM_TRACKS[side])):
                bank.mcon(x, y)
                bank.rect("met1", x - 0.145, min(y, track), x + 0.145, max(y, track))
                bank.via1(x, track)
            index += 1
        start, end = slot(first), slot(index)
        middle = (start + slot(index - 1) + 2 * STRIP + WIDTH) / 2
        for side in range(2):
            bank.rect("met1", start + 2.0, GATE_BUSES[side] - 0.145, end - 0.2, GATE_BUSES[side] + 0.145)
            segments.append((top[side], TOP_TRACKS[side], start, end - 0.5))
            segments.append((bottom[side], BOTTOM_TRACKS[side], start + 1.5, end))

        # plates and straps of both halves
        for side, sign in ((0, -1), (1, 1)):
            gate = number + "pn"[side]
            strap = middle + sign * STRAPS[number]
            assert start + 2.3 < strap < end - 0.5, f"strap of g{gate} off its bus"
            left_of_strap = (sign < 0) == (number in OUTWARD)
            edge = strap - STRAP_GAP / 2 if left_of_strap else strap + STRAP_GAP / 2
            x = (edge - PLATE if left_of_strap else edge) + ENCLOSURE
            tops = [bank.mim(x, LOWER_CAPM, SMALL, BOTTOM_TRACKS[1] - 0.4, LOWER_CAPM)]
            vias = [(BOTTOM_TRACKS[side], x + SMALL * k / 6) for k in (1, 3, 5)]
            if number in LARGE_PLATES:
                x = edge + ENCLOSURE - (LARGE + 2 * ENCLOSURE if left_of_strap else 0)
                assert start < x - TAB and x + LARGE + TAB < end, f"plate of g{gate} off its fingers"
                tops.append(bank.mim(x, LARGE_CAPM, LARGE, LARGE_CAPM, LARGE_CAPM))

                # tab on the side away from the strap
                side_edge, away = (x, -1) if left_of_strap else (x + LARGE, 1)
                track = TOP_TRACKS[side]
                bank.rect("met3", side_edge, track - 0.25, side_edge + away * TAB, track + 0.25)
                vias += [(track, side_edge + away * offset) for offset in (0.35, 0.85)]
            else:
                tops.append(bank.mim(x, UPPER_CAPM, SMALL, UPPER_CAPM, TOP_TRACKS[1] + 0.4))
                vias += [(TOP_TRACKS[side], x + SMALL * k / 6) for k in (1, 3, 5)]
            for y, point in vias:
                bank.via2(point, y)
            for cx, cy in tops:
                bank.rect("met4", min(cx, strap) - 0.3, cy - 0.3, max(cx, strap) + 0.3, cy + 0.3)

            # strap from the gate cell's stack over the bus to the plates
            low = min(own(GATE_LINE[0] - 0.2), own(GATE_LINE[1] + 0.2))
            bank.stack(strap, GATE_BUSES[side], li=False)
            bank.rect("met4", strap - 0.3, low, strap + 0.3, STRAP_TOP)
            bank.label("met4", f"g{gate}", strap, GATE_BUSES[side])
            straps[gate] = strap + shift
    last = index
    bank.finger(slot(last), dummy=True)
    bank.rect("nsdm", slot(0) - 0.2, -0.125, slot(last) + 2.7, HEIGHT + 0.125)

    # terminal buses, one a net and track, b of R1 to R3 out to its join
    spans = {}
    for name, y, start, end in segments:
        low, high = spans.get((name, y), (start, end))
        spans[(name, y)] = (min(low, start), max(high, end))
    for (name, y), (start, end) in spans.items():
        if y in BOTTOM_TRACKS and name in JOINS:
            start = min(start, JOINS[name] - shift - 0.3)
        bank.rect("met2", start, y - 0.2, end, y + 0.2)
        bank.label("met2", name, (start + end) / 2, y)

    # substrate strip under the row, for the latch-up rule at the strips' lower ends
    bank.tap_strip(left, SUBSTRATE_STRIP[0], right, SUBSTRATE_STRIP[1], "psdm")

    # dummies to the ring
    for level in (END / 2, HEIGHT - END / 2):
        bank.rect("li", left, level - 0.085, slot(0) + 0.165, level + 0.085)
        bank.rect("li", slot(last) + 2.4, level - 0.085, right, level + 0.085)
    bank.frame(0)
    return straps


def build(path):
    bank = Bank()
    widths = [(2 + 2 * sum(fingers for _, fingers, _, _ in groups)) * PITCH for groups in (UPPER, LOWER)]
    left, right = -0.9, max(widths)
    inside = (left + 0.5, right)

    # rows, the upper one centred over the lower one
    straps = draw_row(bank, UPPER, (right - widths[0]) / 2, None, inside)
    straps.update(draw_row(bank, LOWER, 0, LOWER_ROW, inside))

    # joins of sa and sb across the gate network
    for name, x in JOINS.items():
        side = ("sa", "sb").index(name)
        y = (BOTTOM_TRACKS[side], LOWER_ROW - BOTTOM_TRACKS[side])
        bank.rect("met3", x - 0.25, y[1], x + 0.25, y[0])
        for level in y:
            bank.via2(x, level)

    # gate network: leak, reset, compensation and opposite junction of each gate
    straps = sorted(straps.values())
    holes = [gate_cell(bank, centre) for centre in straps]
    cells = (straps[0] - 4.285, straps[-1] - 4.285)
    hole = (min(low for low, _ in holes) - 0.34, max(high for _, high in holes) + 0.34)
    well = (min(cells[0] - 0.98, hole[0] - 1.43), max(cells[1] + 5.06, hole[1] + 1.43))

    # the inverter left of the wells, 4.5 um from the deep n-well and 1.27 um from the vc n-well
    inverter = min(hole[0] - 1.03 - 4.5, well[0] - 1.27) - 1.26

    # lines of the gate network
    for name, y in LINE.items():
        start = cells[0] - 0.9 if name == "vc" else inverter - 0.9
        bank.rect("met2", start, y - 0.2, cells[1] + 5.0, y + 0.2)
        bank.label("met2", name, cells[0] - 0.5, y)

    # wells of the gate network
    bank.rect("dnwell", hole[0] - 1.03, DNWELL[0], hole[1] + 1.03, DNWELL[1])
    bank.rect("nwell", well[0], DNWELL[0] - 0.4, well[1], HOLE[0])
    bank.rect("nwell", well[0], HOLE[1], well[1], NWELL_TOP)
    bank.rect("nwell", well[0], HOLE[0], hole[0], HOLE[1])
    bank.rect("nwell", hole[1], HOLE[0], well[1], HOLE[1])
    bank.tap_strip(hole[0] + 0.13, HOLE[1] - 0.63, hole[1] - 0.13, HOLE[1] - 0.13, "psdm")

    inverter_cell(bank, inverter)

    # substrate ring
    ring(bank, left, RING[0], right + 0.5, RING[1] + 0.5)

    library = gdstk.Library("qfg_bank", unit=1e-6, precision=1e-9)
    library.add(bank.cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    return bank.cell


def ring(bank, x0, y0, x1, y1):
    """p+ ring on vss, 0.5 wide, contacted to li and metal1 all round."""
    for box in ((x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1), (x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1)):
        bank.rect("tap", *box)
        bank.rect("psdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        bank.rect("li", *box)
        bank.rect("met1", *box)

    # contacts about 0.6 apart along each side, a corner's only once
    points = set()
    for (low, high), across, horizontal in (((x0, x1), (y0, y1), True), ((y0, y1), (x0, x1), False)):
        low, high = low + 0.25, high - 0.25
        count = int((high - low) / 0.6)
        for k in range(count + 1):
            along = round(low + k * (high - low) / count, 3)
            for side in (across[0] + 0.25, across[1] - 0.25):
                points.add((along, round(side, 3)) if horizontal else (round(side, 3), along))
    for point in sorted(points):
        bank.square("licon", *point, 0.17)
        bank.square("mcon", *point, 0.17)
    bank.label("met1", "vss", x0 + 0.25, (y0 + y1) / 2)


def gate_cell(bank, strap):
    """The devices on one gate, their g stack under the strap; returns the span of its opposite junction."""
    x = strap - 4.285

    # n+ tap of the vc well, tied to the leak's source
    bank.tap_strip(x - 0.8, -6.66, x - 0.3, -6.16, "nsdm")
    bank.rect("li", x - 0.635, -6.495, x + 0.23, -6.325)

    # leak, reset and compensation pfets
    leak, leak_head = bank.mos(x, DIFF_TOP - 0.42, 0.42, 0.15, head=sum(HEAD) / 2)
    reset, reset_head = bank.mos(x + 1.2, DIFF_TOP - 1.0, 1.0, 1.0, head=sum(HEAD) / 2)
    compensation, compensation_head = bank.mos(x + 3.3, DIFF_TOP - 0.7, 0.7, 1.0, head=sum(HEAD) / 2)
    bank.rect("psdm", x - 0.125, DIFF_TOP - 1.125, x + 5.005, DIFF_TOP + 0.125)
    bank.rect("lvtn", x + 1.1, DIFF_TOP - 1.4, x + 5.0, HEAD[1] + 0.24)

    # gates to their lines
    for (hx, hy), line in ((leak_head, "vdd"), (reset_head, "rst_b"), (compensation_head, "rst")):
        bank.mcon(hx, hy)
        bank.rect("met1", hx - 0.115, hy, hx + 0.115, LINE[line])
        bank.via1(hx, LINE[line])

    # g: drains and the compensation device to the gate line in li
    bank.rect("li", leak[1][0] - 0.085, GATE_LINE[0], x + 4.82, GATE_LINE[1])
    for px, py in (leak[1], reset[0], compensation[0], compensation[1]):
        bank.rect("li", px - 0.085, GATE_LINE[0], px + 0.085, py)

    # vc: sources down to their line
    for px, py in (leak[0], reset[1]):
        bank.mcon(px, py)
        bank.rect("met1", px - 0.115, LINE["vc"], px + 0.115, py)
        bank.via1(px, LINE["vc"])

    # stack up to the strap
    bank.stack(strap, sum(GATE_LINE) / 2)

    # opposite junction in the isolated p-well, its drain under the stack
    left = strap - 0.585
    ends, head = bank.mos(left, -11.77, 0.84, 0.15, head=-12.065)
    source, drain = ends
    bank.rect("nsdm", left - 0.125, -11.895, left + 0.855, HOLE[1] - 0.77)
    bank.rect("li", source[0] - 0.085, source[1], source[0] + 0.085, HOLE[1] - 0.13)
    bank.mcon(source[0], source[1])
    bank.rect("met1", source[0] - 0.115, source[1], source[0] + 0.115, LINE["vc"])
    bank.via1(source[0], LINE["vc"])
    bank.mcon(drain[0], drain[1])
    bank.rect("met1", drain[0] - 0.115, drain[1], drain[0] + 0.115, sum(GATE_LINE) / 2)
    bank.rect("li", head[0] - 0.085, SUBSTRATE, head[0] + 0.085, head[1])
    return left, left + 0.73


def inverter_cell(bank, x):
    """rst from rst_b; the pfet sits in its own well on vdd."""
    pfet, head = bank.mos(x, DIFF_TOP - 1.0, 1.0, 0.5, head=sum(HEAD) / 2)
    nfet, _ = bank.mos(x, -8.44, 0.5, 0.5)
    bank.rect("poly", x + END, -8.44, x + END + 0.5, DIFF_TOP - 1.0)
    bank.rect("nwell", x - 0.98, -7.5, x + 1.26, -5.5)
    bank.rect("psdm", x - 0.125, DIFF_TOP - 1.125, x + 1.205, DIFF_TOP + 0.125)
    bank.rect("nsdm", x - 0.125, -8.565, x + 1.205, -7.815)

    # n+ tap on vdd, tied to the source
    bank.tap_strip(x - 0.8, -6.95, x - 0.3, -6.45, "nsdm")
    bank.rect("li", x - 0.635, pfet[0][1] - 0.085, pfet[0][0], pfet[0][1] + 0.085)

    # rst_b in, rst out, vdd
    for (px, py), line in ((head, "rst_b"), (pfet[1], "rst"), (pfet[0], "vdd")):
        bank.mcon(px, py)
        bank.rect("met1", px - 0.115, py, px + 0.115, LINE[line])
        bank.via1(px, LINE[line])
    bank.rect("li", pfet[1][0] - 0.085, nfet[1][1], pfet[1][0] + 0.085, pfet[1][1])

    # source to the ring
    bank.rect("li", nfet[0][0] - 0.085, SUBSTRATE, nfet[0][0] + 0.085, nfet[0][1])


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/qfg_bank.gds"))
