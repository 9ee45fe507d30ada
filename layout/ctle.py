"""Receive CTLE layout"""

import argparse
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

WIDTH = 60.0
CONTACT = 0.17
GATE_SPACE = 0.065
TRACK = 0.4

# Track heights
Y_GATEP = 76.4
Y_GATEN = 77.4
Y_OUTN = 79.0
Y_OUTP = 80.0
Y_REF = 82.0
Y_CAL = 83.0
Y_CALB = 84.0
Y_SRCP = 56.95
Y_SRCN = 57.85
Y_VDD = 88.5


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def mos_length(length, fingers):
    """Diffusion length of a device drawn by Drawing.mos."""
    return 2 * 0.06 + CONTACT + fingers * (CONTACT + 2 * GATE_SPACE + length)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, xc, yc, width, height):
        xc, yc = snap(xc), snap(yc)
        self.rect(layer, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2)

    def port(self, name, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
        number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=texttype))

    # Vias with their landing pads
    def via1(self, x, y):
        self.box("via1", x, y, 0.15, 0.15)
        self.box("met1", x, y, 0.26, 0.32)
        self.box("met2", x, y, 0.26, 0.32)

    def via2(self, x, y):
        self.box("via2", x, y, 0.2, 0.2)
        self.box("met2", x, y, 0.28, 0.37)
        self.box("met3", x, y, 0.4, 0.4)

    def via3(self, x, y):
        self.box("via3", x, y, 0.2, 0.2)
        self.box("met3", x, y, 0.5, 0.5)
        self.box("met4", x, y, 0.5, 0.5)

    def stack(self, x, y, top, bottom=1):
        if bottom <= 1 < top:
            self.via1(x, y)
        if bottom <= 2 < top:
            self.via2(x, y)
        if bottom <= 3 < top:
            self.via3(x, y)

    # Wires by direction
    def vertical(self, layer, x, y0, y1, width=0.26):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def horizontal(self, layer, y, x0, x1, width=TRACK):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def stub(self, x, y_device, y_track):
        """A met2 riser from a met1 point to a met3 track."""
        self.via1(x, y_device)
        self.vertical("met2", x, y_device, y_track)
        self.via2(x, y_track)

    # Contact rows
    def contacts(self, layer, x0, y0, x1, y1, pitch):
        columns = max(1, int((x1 - x0 - CONTACT) / pitch + 1e-9) + 1)
        rows = max(1, int((y1 - y0 - CONTACT) / pitch + 1e-9) + 1)
        left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + CONTACT) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + CONTACT) / 2)
        for column in range(columns):
            for row in range(rows):
                x = snap(left + column * pitch)
                y = snap(bottom + row * pitch)
                self.rect(layer, x, y, x + CONTACT, y + CONTACT)

    def tap(self, kind, x0, y0, x1, y1):
        """A substrate (p) or well (n) tie covered by met1."""
        self.rect("tap", x0, y0, x1, y1)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.contacts("licon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.34)
        self.rect("li", x0, y0, x1, y1)
        self.contacts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.36)
        self.rect("met1", x0, y0, x1, y1)

    def mos(self, kind, x0, y0, width, length, fingers, bar_to=None):
        """Fingers on one diffusion, gates joined by a poly bar above, each S/D column in met1.

        Returns the column centres (sources at even indices) and the gate bar's centre line. The bar reaches
        bar_to when given, for a via beside the device.
        """
        pitch = CONTACT + 2 * GATE_SPACE + length
        total = mos_length(length, fingers)
        columns = [x0 + 0.06 + CONTACT / 2 + index * pitch for index in range(fingers + 1)]
        top = y0 + width
        self.rect("diff", x0, y0, x0 + total, top)

        # S/D columns
        rows = int((width - 2 * 0.12 - CONTACT) / 0.34 + 1e-9) + 1
        span = (rows - 1) * 0.34 + CONTACT
        first = y0 + (width - span) / 2
        for x in columns:
            for row in range(rows):
                self.box("licon", x, first + CONTACT / 2 + row * 0.34, CONTACT, CONTACT)
            self.rect("li", x - CONTACT / 2, y0, x + CONTACT / 2, top - 0.03)
            self.contacts("mcon", x - CONTACT / 2, y0 + 0.06, x + CONTACT / 2, top - 0.06, 0.36)
            self.rect("met1", x - 0.145, y0, x + 0.145, top)

        # Gates and their bar
        gates = [x + CONTACT / 2 + GATE_SPACE for x in columns[:-1]]
        for x in gates:
            self.rect("poly", x, y0 - 0.13, x + length, top + 0.16)
        bar_left = min(gates[0], gates[0] + length / 2 - 0.165)
        bar_right = max(gates[-1] + length, gates[-1] + length / 2 + 0.165)
        if bar_to is not None:
            bar_left, bar_right = min(bar_left, bar_to), max(bar_right, bar_to)
        self.rect("poly", bar_left, top + 0.16, bar_right, top + 0.49)
        self.contacts("licon", bar_left + 0.05, top + 0.24, bar_right - 0.05, top + 0.41, 0.34)
        self.rect("npc", bar_left - 0.05, top + 0.14, bar_right + 0.05, top + 0.51)
        self.rect("li", bar_left, top + 0.16, bar_right, top + 0.49)
        self.contacts("mcon", bar_left + 0.03, top + 0.24, bar_right - 0.03, top + 0.41, 0.36)
        self.rect("met1", bar_left, top + 0.18, bar_right, top + 0.47)

        # Implants
        implant = "nsdm" if kind in ("n", "nlvt") else "psdm"
        self.rect(implant, x0 - 0.125, y0 - 0.125, x0 + total + 0.125, top + 0.125)
        if kind == "nlvt":
            self.rect("lvtn", x0 - 0.18, y0 - 0.18, x0 + total + 0.18, top + 0.66)
        return columns, top + 0.325

    def resistor(self, x0, y0, width, length, vertical=True, group=True):
        """A res_high_po of the kit's width with heads of 2.08 um and slot contacts; (x0, y0) is its lower left."""
        head = 2.08
        slots = {0.35: 1, 1.41: 2, 2.85: 4}[width]
        total = length + 2 * head

        def place(layer, u0, v0, u1, v1):
            if vertical:
                self.rect(layer, x0 + u0, y0 + v0, x0 + u1, y0 + v1)
            else:
                self.rect(layer, x0 + v0, y0 + u0, x0 + v1, y0 + u1)

        place("poly", 0, 0, width, total)
        place("polyres", 0, head, width, head + length)
        mcon_columns = int((width - 0.33) / 0.36 + 1e-9) + 1
        mcon_left = width / 2 - ((mcon_columns - 1) * 0.36 + CONTACT) / 2

        # Heads: (end, body edge, direction from the body into the head)
        for end, body, sign in ((0.0, head, -1), (total, head + length, 1)):
            for slot in range(slots):
                u = width / 2 + (slot - (slots - 1) / 2) * 0.71
                place("licon", u - 0.095, body, u + 0.095, end - sign * 0.08)
            place("li", 0, body - sign * 0.08, width, end)
            place("met1", 0.05, body - sign * 0.055, width - 0.05, end - sign * 0.03)
            for column in range(mcon_columns):
                for row in range(6):
                    v = body + sign * (0.01 + row * 0.36)
                    u = mcon_left + column * 0.36
                    place("mcon", u, v, u + CONTACT, v + sign * CONTACT)
        if group:
            x1, y1 = (x0 + width, y0 + total) if vertical else (x0 + total, y0 + width)
            self.resistor_marks(x0, y0, x1, y1, width, vertical)
        return total

    def resistor_marks(self, x0, y0, x1, y1, width, vertical):
        """Precision-resistor marks over res_high_po poly in (x0, y0)-(x1, y1); rpm is 1.27 um wide at least."""
        across = 0.46 if width < 1 else 0.2
        margin_x, margin_y = (across, 0.2) if vertical else (0.2, across)
        self.rect("rpm", x0 - margin_x, y0 - margin_y, x1 + margin_x, y1 + margin_y)
        self.rect("psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
        self.rect("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)

    def mim(self, x0, y0, size):
        """A square cap_mim_m3_1: capm with the via3 array to its met4 top plate; met3 bottom plate 0.2 beyond."""
        self.rect("capm", x0, y0, x0 + size, y0 + size)
        self.rect("met3", x0 - 0.2, y0 - 0.2, x0 + size + 0.2, y0 + size + 0.2)
        count = int((size - 0.8 - 0.2) / 0.4 + 1e-9) + 1
        span = (count - 1) * 0.4 + 0.2
        start = (size - span) / 2
        for column in range(count):
            for row in range(count):
                x = x0 + start + column * 0.4
                y = y0 + start + row * 0.4
                self.rect("via3", x, y, x + 0.2, y + 0.2)
        self.rect("met4", x0 + 0.195, y0 + 0.195, x0 + size - 0.195, y0 + size - 0.195)


def mirror(x):
    return WIDTH - x


def rails(draw):
    # Ground rails with substrate ties, joined at both edges
    draw.tap("p", 1.0, 0.35, WIDTH - 1.0, 0.85)
    draw.rect("met1", 0, 46.0, WIDTH, 47.2)
    draw.tap("p", 1.0, 46.35, WIDTH - 1.0, 46.85)
    draw.rect("met1", 0, 0, 0.8, 70.0)
    draw.rect("met1", WIDTH - 0.8, 0, WIDTH, 70.0)

    # Bottom ground rail and supply rail, as pins
    draw.port("vss", "met1", 0, 0, WIDTH, 1.2)
    draw.port("vdd", "met1", 0, Y_VDD, WIDTH, Y_VDD + 1.2)


def bleeders(draw):
    """Six 50 um bleeders under the bank: n side in rows 0-2 (ground at left), p side in rows 3-5 (ground at right)."""
    x0 = 3.0
    for row in range(6):
        total = draw.resistor(x0, 2.4 + row - 0.175, 0.35, 50.0, vertical=False, group=False)
    draw.resistor_marks(x0, 2.4 - 0.175, x0 + total, 7.4 + 0.175, 0.35, vertical=False)

    # Ground ends
    draw.rect("met1", 3.2, 0.6, 3.8, 4.4 + 0.125)
    draw.vertical("met2", 56.7, 0.6, 7.4)
    for row in (3, 4, 5):
        draw.via1(56.7, 2.4 + row)
    draw.via1(56.7, 0.8)

    # Bank ends rise to the plates: p at left (x 3.5, 3.95, 4.4), n at right (x 55.35, 55.8, 56.25)
    return {"bank0n": (55.35, 2.4), "bank1n": (55.8, 3.4), "bank2n": (56.25, 4.4),
            "bank0p": (3.5, 5.4), "bank1p": (3.95, 6.4), "bank2p": (4.4, 7.4)}


def bank(draw, ends):
    """Bank capacitors in a column a side, switches between them, fixed part in the middle."""
    rows = {2: (10.0, 13.2, 14.0, 4), 1: (26.0, 10.0, 29.0, 2), 0: (37.8, 7.1, 39.0, 1)}
    gate_x = {2: 28.4, 1: 27.9, 0: 27.4}
    for bit, (y0, size, y_switch, fingers) in rows.items():
        left = 5.5
        right = 54.5 - size
        draw.mim(left, y0, size)
        draw.mim(right, y0, size)

        # Plate extensions to the bleeder risers
        draw.rect("met3", 3.0, y0 - 0.2, left, y0 + size + 0.2)
        draw.rect("met3", right + size, y0 - 0.2, 57.0, y0 + size + 0.2)
        xp, yp = ends[f"bank{bit}p"]
        xn, yn = ends[f"bank{bit}n"]
        draw.via1(xp, yp)
        draw.vertical("met2", xp, yp, y0 + 1.0)
        draw.via2(xp, y0 + 1.0)
        draw.via1(xn, yn)
        draw.vertical("met2", xn, yn, y0 + 1.0)
        draw.via2(xn, y0 + 1.0)

        # Switch
        columns, bar_y = draw.mos("n", 29.0, y_switch, 3.8, 0.15, fingers, bar_to=gate_x[bit] - 0.2)
        top = y_switch + 3.8
        y_up = top + 0.8
        y_down = y_switch - 0.9
        draw.horizontal("met3", y_up, left + size, max(columns) + 0.3, 0.6)
        draw.horizontal("met3", y_down, min(columns) - 0.3, right, 0.6)
        for index, x in enumerate(columns):
            if index % 2 == 0:
                draw.stub(x, top - 0.3, y_up)
            else:
                draw.stub(x, y_switch + 0.3, y_down)

        # Gate down to its pin at the bottom edge
        draw.via1(gate_x[bit], bar_y)
        draw.vertical("met2", gate_x[bit], 0, bar_y)
        draw.port(f"bst{bit}", "met2", gate_x[bit] - 0.13, 0, gate_x[bit] + 0.13, 0.5)

    # Substrate tie beside the switches
    draw.tap("p", 32.0, 12.0, 32.5, 44.0)
    draw.rect("met1", 32.0, 1.0, 32.5, 12.0)

    # Fixed part: top to the p plates, bottom to the n plates
    size = rows[2][1]
    draw.mim(28.27, 20.5, 3.46)
    draw.rect("met4", 5.5 + size - 0.5, 21.5, 28.6, 22.5)
    draw.rect("met3", 31.5, 21.5, 35.5, 22.5)
    draw.via3(35.0, 22.0)
    draw.rect("met4", 34.75, 21.5, 54.5 - size + 0.5, 22.5)

    # Source trunks over the top plates
    draw.rect("met4", 10.5, 10.5, 11.5, 58.0)
    draw.rect("met4", 48.5, 10.5, 49.5, 58.0)


def core(draw):
    """Split tails, degeneration resistor, input pair in ABBA strips, loads."""
    # Tails: shared ground sources, drains P N N P P N N P
    columns, bar_y = draw.mos("n", 19.455, 48.0, 5.0, 1.0, 16)
    bar_left = columns[0] + CONTACT / 2 + GATE_SPACE
    for x in columns[::2]:
        draw.rect("met1", x - 0.145, 47.0, x + 0.145, 48.0)
    order = "PNNPPNNP"
    for index, x in enumerate(columns[1::2]):
        draw.via1(x, 51.76 if order[index] == "P" else 49.36)
    draw.horizontal("met2", 51.76, 11.0, columns[-2] + 0.2, 0.32)
    draw.horizontal("met2", 49.36, columns[1] - 0.2, 49.0, 0.32)
    draw.stack(11.0, 51.76, 4, 2)
    draw.stack(49.0, 49.36, 4, 2)

    # Bias gate out to the left edge
    draw.via1(bar_left + 0.2, bar_y)
    draw.horizontal("met2", bar_y, 0, bar_left + 0.33, 0.32)
    draw.port("nbias", "met2", 0, bar_y - 0.16, 0.5, bar_y + 0.16)

    # Degeneration resistor, ends to the source tracks
    draw.resistor(25.92, 55.5 - 0.705, 1.41, 4.0, vertical=False)
    draw.stub(26.625, 55.5, Y_SRCP)
    draw.stub(33.375, 55.5, Y_SRCN)
    draw.horizontal("met3", Y_SRCP, 10.0, 34.0)
    draw.horizontal("met3", Y_SRCN, 26.5, 50.0)
    draw.via3(11.0, Y_SRCP)
    draw.via3(49.0, Y_SRCN)

    # Input pair
    strips = [("p", 26.0), ("n", 28.25), ("n", 30.5), ("p", 32.75)]
    gate_vias = [25.5, 27.75, 32.25, 34.5]
    for (side, x0), gate_via in zip(strips, gate_vias):
        columns, bar_y = draw.mos("nlvt", x0, 60.0, 15.0, 0.18, 2,
                                  bar_to=gate_via - 0.2 if gate_via < x0 else gate_via + 0.2)
        source_track = Y_SRCP if side == "p" else Y_SRCN
        # Sources leave at the bottom and the drain at the top, so that their met2 never runs side by side
        for x in (columns[0], columns[2]):
            draw.vertical("met2", x, source_track, 61.0)
            draw.via1(x, 60.3)
            draw.via1(x, 60.8)
            draw.via2(x, source_track)
        drain = columns[1]
        drain_track = Y_OUTN if side == "p" else Y_OUTP
        draw.vertical("met2", drain, 74.0, drain_track)
        draw.via1(drain, 74.2)
        draw.via1(drain, 74.7)
        draw.via2(drain, drain_track)
        gate_track = Y_GATEP if side == "p" else Y_GATEN
        draw.stub(gate_via, bar_y, gate_track)

    # Output tracks to the right edge
    draw.horizontal("met3", Y_OUTN, 26.4, WIDTH)
    draw.horizontal("met3", Y_OUTP, 28.6, WIDTH)
    draw.port("outn", "met3", WIDTH - 0.5, Y_OUTN - 0.2, WIDTH, Y_OUTN + 0.2)
    draw.port("outp", "met3", WIDTH - 0.5, Y_OUTP - 0.2, WIDTH, Y_OUTP + 0.2)

    # Loads from the supply rail
    bottom = 80.6
    for center, track in ((27.4, Y_OUTN), (31.8, Y_OUTP)):
        length = draw.resistor(center - 1.425, bottom, 2.85, 3.13)
        draw.via2(center, track)
        draw.vertical("met2", center, track, bottom + 1.0)
        draw.via1(center, bottom + 1.0)
        draw.rect("met1", center - 1.375, bottom + length - 0.5, center + 1.375, Y_VDD + 0.1)


def switches(draw, side):
    """The divider-to-gate switches of one side, the calibration switches to ref and (p side) the cal inverter."""
    flip = side == "n"

    def x_of(x):
        return mirror(x) if flip else x

    def device(kind, x0, y0, width, length, fingers, bar_to):
        start = mirror(x0 + mos_length(length, fingers)) if flip else x0
        columns, bar_y = draw.mos(kind, start, y0, width, length, fingers, bar_to=x_of(bar_to))
        if flip:
            columns = columns[::-1]
        return columns, bar_y

    gate_track = Y_GATEP if side == "p" else Y_GATEN
    input_track = Y_GATEN if side == "p" else Y_GATEP
    wire_in = "gp" if side == "p" else "gn"

    # Ground rail with its tie
    draw.rect("met1", x_of(0), 63.0, x_of(22.0), 63.6)
    draw.tap("p", min(x_of(1.5), x_of(21.5)), 63.05, max(x_of(1.5), x_of(21.5)), 63.55)

    # Well and its tie
    draw.rect("nwell", min(x_of(5.3), x_of(16.3)), 65.2, max(x_of(5.3), x_of(16.3)), 75.6)
    draw.tap("n", min(x_of(15.0), x_of(15.5)), 66.0, max(x_of(15.0), x_of(15.5)), 74.0)
    draw.rect("met1", min(x_of(15.0), x_of(15.5)), 65.4, max(x_of(15.0), x_of(15.5)), Y_VDD + 0.1)

    # Divider switches: sources to the input, drains to the pair's gate
    columns, bar_y = device("n", 2.0, 66.0, 4.0, 0.15, 4, 4.65)
    for index, x in enumerate(columns):
        draw.stub(x, 69.5, gate_track if index % 2 else input_track)
    draw.stub(x_of(4.45), bar_y, Y_CALB)

    columns, bar_y = device("p", 6.0, 66.0, 8.0, 0.15, 8, 5.45)
    for index, x in enumerate(columns):
        draw.stub(x, 73.5, gate_track if index % 2 else input_track)
    draw.stub(x_of(5.65), bar_y, Y_CAL)

    # Calibration switches: sources to ref, drains to the pair's gate
    columns, bar_y = device("p", 11.0, 66.0, 1.0, 0.15, 1, 12.25)
    draw.stub(columns[0], 66.5, Y_REF)
    draw.stub(columns[1], 66.5, gate_track)
    draw.stub(x_of(12.05), bar_y, Y_CALB)

    columns, bar_y = device("n", 17.5, 66.0, 0.5, 0.15, 1, 19.1)
    draw.stub(columns[0], 66.25, Y_REF)
    draw.stub(columns[1], 66.25, gate_track)
    draw.stub(x_of(18.9), bar_y, Y_CAL)

    # Input track out to the edge
    edge = 0.0 if side == "p" else WIDTH
    inner = x_of(10.0)
    draw.horizontal("met3", input_track, min(edge, inner), max(edge, inner))
    draw.port(wire_in, "met3", min(edge, x_of(0.5)), input_track - 0.2, max(edge, x_of(0.5)), input_track + 0.2)

    if side == "p":
        # Calibration inverter
        columns, bar_y = draw.mos("p", 13.0, 66.0, 1.0, 0.15, 1, bar_to=14.4)
        draw.rect("met1", columns[0] - 0.145, 65.4, columns[0] + 0.145, 66.0)
        draw.rect("met1", columns[0] - 0.145, 65.4, 15.5, 65.69)
        draw.stub(columns[1], 66.5, Y_CALB)
        draw.stub(14.2, bar_y, Y_CAL)
        columns, bar_y = draw.mos("n", 19.5, 66.0, 0.5, 0.15, 1, bar_to=21.1)
        draw.rect("met1", columns[0] - 0.145, 63.5, columns[0] + 0.145, 66.0)
        draw.stub(columns[1], 66.25, Y_CALB)
        draw.stub(20.9, bar_y, Y_CAL)

    # Divider balance capacitor: input on top, ground below
    x0 = x_of(2.0) if side == "p" else x_of(7.0)
    draw.mim(x0, 55.5, 5.0)
    # The riser's via3 stays 1.34 um from the capm edge (capm.11)
    riser = x_of(1.1)
    draw.rect("met4", x0 + 2.0, 60.0, x0 + 3.0, 62.45)
    draw.rect("met4", min(riser, x0 + 3.0) - 0.25, 61.95, max(riser, x0 + 2.0) + 0.25, 62.45)
    draw.via3(riser, 62.2)
    draw.via2(riser, 62.2)
    draw.vertical("met2", riser, 62.2, input_track)
    draw.via2(riser, input_track)
    ground = x_of(1.5)
    draw.rect("met3", min(ground, x0) - 0.25, 54.8, max(ground, x0 + 5.0) + 0.25, 55.6)
    draw.stack(ground, 55.2, 3, 1)
    draw.rect("met1", min(ground, x_of(0)), 55.0, max(ground, x_of(0)), 55.4)


def tracks(draw):
    # Pair gates, calibration controls and ref across the block
    draw.horizontal("met3", Y_GATEP, 2.3, 34.7)
    draw.horizontal("met3", Y_GATEN, 27.5, mirror(2.3))
    draw.horizontal("met3", Y_REF, 0.0, mirror(1.0))
    draw.horizontal("met3", Y_CAL, 0.0, mirror(1.0))
    draw.horizontal("met3", Y_CALB, 4.0, mirror(1.0))
    draw.port("ref", "met3", 0, Y_REF - 0.2, 0.5, Y_REF + 0.2)
    draw.port("cal", "met3", 0, Y_CAL - 0.2, 0.5, Y_CAL + 0.2)


def build():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("ctle")
    draw = Drawing(cell)
    rails(draw)
    ends = bleeders(draw)
    bank(draw, ends)
    core(draw)
    switches(draw, "p")
    switches(draw, "n")
    tracks(draw)
    return library


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/ctle.gds")
    args = parser.parse_args()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library = build()
    library.write_gds(out)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
