# LO switching quad layout

import os
import sys

import klayout.db as db

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}

# Finger geometry
GATE = 0.15
WIDTH = 4.0
SPACE = 0.29
PITCH = GATE + SPACE
GATES = 8

# End dummies are poly on field, because a dummy device with its diffusion on SP and its gate on VSS
# would be one more device to the LVS
DUMMY_GAP = 0.1

# Row 1 nets from left to right
# Row 2 is its point reflection, so there SP reads SN and the LO phases are exchanged.
REGIONS = ["SP", "OUTP", "SP", "OUTN", "SP", "OUTN", "SP", "OUTP", "SP"]
BARS = [(1, 2, "LOP"), (3, 6, "LON"), (7, 8, "LOP")]

# Vertical plan, from the centre line up
ROW_BOTTOM = 1.4
TRACK = 0.5
TRACK_HALF = 0.2
JUMPER = -0.4
BUSES = {"SP": (1.635, 2.585), "OUTN": (2.925, 3.875), "OUTP": (4.215, 5.165)}
RISERS = {"OUTP": 1.6, "OUTN": 0.6}

# Guard ring
RING_X = 2.8
RING_Y = 6.4
RING = 0.41


class Drawing:
    def __init__(self, layout, cell):
        self.cell = cell
        self.indices = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.reflect = False

    def box(self, layer, x0, y0, x1, y1):
        if self.reflect:
            x0, y0, x1, y1 = -x1, -y1, -x0, -y0
        to_dbu = [round(value * 1000) for value in (x0, y0, x1, y1)]
        self.cell.shapes(self.indices[layer]).insert(db.Box(*to_dbu))

    def label(self, layer, text, x, y):
        if self.reflect:
            x, y = -x, -y
        self.cell.shapes(self.indices[layer + ".label"]).insert(db.Text(text, round(x * 1000), round(y * 1000)))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        pitch = size + space
        columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        left = (x0 + x1) / 2 - (columns * pitch - space) / 2
        bottom = (y0 + y1) / 2 - (rows * pitch - space) / 2
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)


def gate_left(index):
    return -(GATES * GATE + (GATES + 1) * SPACE) / 2 + SPACE + (index - 1) * PITCH


def region_span(index):
    x0 = gate_left(index) - SPACE
    return x0, x0 + SPACE


def draw_row(drawing, source):
    bottom = ROW_BOTTOM
    top = bottom + WIDTH
    left = region_span(1)[0]
    right = region_span(GATES + 1)[1]

    # draw diffusion and implant
    drawing.box("diff", left, bottom, right, top)
    drawing.box("nsdm", left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    # strap sources and drains
    for index, net in enumerate(REGIONS, start=1):
        x0, x1 = region_span(index)
        middle = (x0 + x1) / 2
        drawing.cuts("licon", 0.17, 0.17, middle - 0.085, bottom + 0.215, middle + 0.085, top - 0.215)
        drawing.box("li", middle - 0.085, bottom + 0.135, middle + 0.085, top - 0.135)
        drawing.cuts("mcon", 0.17, 0.19, middle - 0.085, bottom + 0.295, middle + 0.085, top - 0.295)
        drawing.box("met1", middle - 0.13, bottom + 0.235, middle + 0.13, top - 0.235)
        low, high = BUSES[net]
        drawing.cuts("via1", 0.15, 0.17, middle - 0.075, low + 0.085, middle + 0.075, high - 0.085)

    # draw gate fingers
    for index in range(1, GATES + 1):
        x = gate_left(index)
        drawing.box("poly", x, bottom - 0.46, x + GATE, top + 0.13)

    # bar the gates under the row
    drawing.box("npc", gate_left(1) - 0.1, bottom - 0.48, gate_left(GATES) + GATE + 0.1, bottom - 0.11)
    for first, last, net in BARS:
        x0 = gate_left(first)
        x1 = gate_left(last) + GATE
        drawing.box("poly", x0, bottom - 0.46, x1, bottom - 0.13)
        drawing.cuts("licon", 0.17, 0.17, x0 + 0.08, bottom - 0.38, x1 - 0.08, bottom - 0.21)
        drawing.box("li", x0, bottom - 0.38, x1, bottom - 0.21)
        drawing.cuts("mcon", 0.17, 0.19, x0 + 0.06, bottom - 0.38, x1 - 0.06, bottom - 0.21)
        drawing.box("met1", x0, bottom - 0.41, x1, bottom - 0.18)

        # drop to the near track, or jump to the far one
        if net == "LOP":
            drawing.box("met1", x0, TRACK - 0.16, x1, bottom - 0.18)
            drawing.cuts("via1", 0.15, 0.17, x0 + 0.055, TRACK - 0.075, x1 - 0.055, TRACK + 0.075)
        else:
            drawing.box("met1", JUMPER - 0.13, -TRACK - 0.16, JUMPER + 0.13, bottom - 0.18)
            drawing.box("via1", JUMPER - 0.075, -TRACK - 0.075, JUMPER + 0.075, -TRACK + 0.075)

    # tie the end dummies up to the ring
    for outward in (-1, 1):
        x0 = left - DUMMY_GAP - GATE if outward < 0 else right + DUMMY_GAP
        x1 = x0 + GATE
        pad = (x0 - 0.18, x1) if outward < 0 else (x0, x1 + 0.18)
        drawing.box("poly", x0, bottom - 0.13, x1, top + 0.23)
        drawing.box("poly", pad[0], top + 0.23, pad[1], top + 0.56)
        licon_x = (pad[0] + pad[1]) / 2
        drawing.box("licon", licon_x - 0.085, top + 0.31, licon_x + 0.085, top + 0.48)
        drawing.box("npc", pad[0] - 0.02, top + 0.21, pad[1] + 0.02, top + 0.58)
        drawing.box("li", licon_x - 0.085, top + 0.23, licon_x + 0.085, RING_Y + 0.1)

    # run the buses across the cell
    outer = RING_X + RING
    for low, high in BUSES.values():
        drawing.box("met2", -outer, low, outer, high)
    low, high = BUSES["SP"]
    drawing.label("met2", source, 0, (low + high) / 2)


def draw(layout):
    cell = layout.create_cell("quad")
    drawing = Drawing(layout, cell)

    # draw row 1, then row 2 as its point reflection
    draw_row(drawing, "SP")
    drawing.reflect = True
    draw_row(drawing, "SN")
    drawing.reflect = False

    # run the LO tracks between the rows
    outer = RING_X + RING
    drawing.box("met2", -outer, TRACK - TRACK_HALF, outer, TRACK + TRACK_HALF)
    drawing.box("met2", -outer, -TRACK - TRACK_HALF, outer, -TRACK + TRACK_HALF)
    drawing.label("met2", "LOP", 0, TRACK)
    drawing.label("met2", "LON", 0, -TRACK)

    # join the drain buses of both rows
    for net, x in RISERS.items():
        low, high = BUSES[net]
        for side in (-1, 1):
            middle = side * x
            drawing.box("met3", middle - 0.2, -high, middle + 0.2, high)
            for sign in (-1, 1):
                y0, y1 = (low, high) if sign > 0 else (-high, -low)
                drawing.cuts("via2", 0.2, 0.2, middle - 0.1, y0 + 0.085, middle + 0.1, y1 - 0.085)
        drawing.label("met3", net, x, 0)

    # ring the rows with substrate taps
    for x0, y0, x1, y1 in ((-outer, RING_Y, outer, RING_Y + RING), (-outer, -RING_Y - RING, outer, -RING_Y),
                           (-outer, -RING_Y, -RING_X, RING_Y), (RING_X, -RING_Y, outer, RING_Y)):
        drawing.box("tap", x0, y0, x1, y1)
        drawing.box("li", x0, y0, x1, y1)
        drawing.box("met1", x0, y0, x1, y1)
        drawing.cuts("licon", 0.17, 0.34, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        drawing.cuts("mcon", 0.17, 0.34, x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        drawing.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.label("met1", "VSS", 0, RING_Y + RING / 2)
    return cell


def main(arguments):
    if len(arguments) != 1:
        print("usage: quad.py OUTDIR", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    os.makedirs(arguments[0], exist_ok=True)
    path = os.path.join(arguments[0], "quad.gds")
    layout.write(path)
    box = cell.dbbox()
    print(f"wrote {path}, {box.width():.3f} x {box.height():.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
