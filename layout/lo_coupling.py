# LO coupling layout

import klayout.db as db

from load import LAYERS, capacitor, cut_grid, tap_ring

# Coupling capacitors, in nm
CAP_SIDE = 22200
CAP_GAP = 4000
PLATE = 200

# Bias resistors: three res_high_po units a side, w 0.35 um, in series
RES_WIDTH = 350
RES_HEAD = 2080
RES_BODY = 18300
RES_LENGTH = 2 * RES_HEAD + RES_BODY
RES_PITCH = 1350
RES_UNITS = 3
RES_OFFSET = 1700

# Head via spans, near the resistor's ends
NEAR = (300, 1900)
FAR = (RES_LENGTH - 1900, RES_LENGTH - 300)

# Top-plate stack above the resistors, and the LO bias bus below
STACK = (23300, 24500)
BUS = (-1750, -1250)
RING_MARGIN = 1500


class Side:
    """Draws one side of the block; the N side is the P side mirrored about x = 0."""

    def __init__(self, cell, layout, sign):
        self.cell = cell
        self.layout = layout
        self.sign = sign

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((self.sign * x1, self.sign * x2))
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Box(x1, y1, x2, y2))

    def cuts(self, name, x1, y1, x2, y2, margin=100):
        for x, y, size in cut_grid(name, x1, y1, x2, y2, margin):
            self.box(name, x, y, x + size, y + size)

    def label(self, name, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(self.sign * x, y)))

    def resistor(self, x0):
        self.box("poly", x0, 0, x0 + RES_WIDTH, RES_LENGTH)
        self.box("polyres", x0, RES_HEAD, x0 + RES_WIDTH, RES_HEAD + RES_BODY)

        # contact both heads through one slot each
        for bottom in (0, RES_HEAD + RES_BODY):
            top = bottom + RES_HEAD
            low = bottom == 0
            self.box("licon", x0 + 80, bottom + (80 if low else 0), x0 + 270, top - (0 if low else 80))
            self.box("li", x0, bottom - (0 if low else 80), x0 + RES_WIDTH, top + (80 if low else 0))
            for row in range(6):
                y = bottom + 100 + 360 * row if low else top - 270 - 360 * row
                self.box("mcon", x0 + 90, y, x0 + 260, y + 170)
            self.box("met1", x0 + 50, bottom + (30 if low else -55), x0 + RES_WIDTH - 50, top - (-55 if low else 30))


def draw_side(cell, layout, sign, names):
    side = Side(cell, layout, sign)
    plate, top, feed = names

    # place the capacitor, its bottom plate on met3 driven by the LO pin
    cap_x = CAP_GAP // 2
    if sign > 0:
        capacitor(cell, layout, cap_x, 0, CAP_SIDE)
    else:
        capacitor(cell, layout, -cap_x - CAP_SIDE, 0, CAP_SIDE)
    side.box("met3", cap_x - PLATE, -PLATE, cap_x + CAP_SIDE + PLATE, CAP_SIDE + PLATE)
    side.label("met3_label", plate, cap_x, -PLATE // 2)
    side.label("met4_label", top, cap_x + CAP_SIDE // 2, CAP_SIDE // 2)

    # place the resistor units, first beside the capacitor
    xs = [cap_x + CAP_SIDE + RES_OFFSET + k * RES_PITCH for k in range(RES_UNITS)]
    for x in xs:
        side.resistor(x)
    left = xs[0] - 200
    right = xs[-1] + RES_WIDTH + 200
    side.box("npc", left + 105, -95, right - 105, RES_LENGTH + 95)
    side.box("psdm", left + 90, -110, right - 90, RES_LENGTH + 110)
    side.box("rpm", left, -200, right, RES_LENGTH + 200)

    # join the units alternately at the far and near heads
    for k in range(RES_UNITS - 1):
        span = FAR if k % 2 else NEAR
        side.box("met1", xs[k] + 50, span[0], xs[k + 1] + RES_WIDTH - 50, span[1])

    # drop the outer unit's near head to the LO bias bus
    outer = xs[-1]
    side.box("met1", outer + 50, BUS[0], outer + RES_WIDTH - 50, NEAR[1])

    # lift the inner unit's far head to the top plate
    inner = xs[0]
    stack = (inner - 425, inner + 775)
    side.box("met1", inner + 50, FAR[0], inner + RES_WIDTH - 50, STACK[1])
    for name in ("met1", "met2", "met3"):
        side.box(name, stack[0], STACK[0], stack[1], STACK[1])
    for name in ("via1", "via2", "via3"):
        side.cuts(name, stack[0], STACK[0], stack[1], STACK[1])
    side.box("met4", cap_x + CAP_SIDE - 2000, CAP_SIDE - 1000, stack[1], STACK[1])
    return outer + RES_WIDTH


def draw(layout):
    cell = layout.create_cell("lo_coupling")

    # draw both sides as mirror images, P on the right
    edge = draw_side(cell, layout, 1, ("LOP", "GP", "LOBIAS"))
    draw_side(cell, layout, -1, ("LON", "GN", "LOBIAS"))

    # run the LO bias bus under the block
    outer = edge - RES_WIDTH
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(-outer - RES_WIDTH + 50, BUS[0], outer + RES_WIDTH - 50,
                                                             BUS[1]))
    cell.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.Text("LOBIAS", db.Trans(0, sum(BUS) // 2)))

    # surround the block with a substrate tap ring
    ring_x = edge + RING_MARGIN
    tap_ring(cell, layout, -ring_x, BUS[0] - RING_MARGIN, ring_x, STACK[1] + RING_MARGIN)
    cell.shapes(layout.layer(*LAYERS["met1_label"])).insert(db.Text("VSS", db.Trans(0, STACK[1] + RING_MARGIN + 240)))
    return cell

