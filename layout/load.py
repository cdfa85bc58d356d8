# IF load layout
import os
import sys

import klayout.db as db

LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "capm": (89, 44), "met4": (71, 20),
    "met1_label": (68, 5), "met3_label": (70, 5), "met4_label": (71, 5),
}

# Resistor unit, in nm. Two 4.645 um bodies in series, with their heads,
# give the RL of one 10.5 um unit.
RES_WIDTH = 1410
RES_HEAD = 2080
RES_BODY = 4645
RES_LENGTH = 2 * RES_HEAD + RES_BODY
RES_PITCH = 1890

# MIM capacitor, in nm
CAP_SIDE = 24300
CAP_GAP = 2000

# Cut sizes and spacings, in nm
CUTS = {
    "licon": (170, 170), "mcon": (170, 190), "via1": (150, 170),
    "via2": (200, 200), "via3": (200, 200),
}


def box(cell, layout, name, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Box(x1, y1, x2, y2))


def cut_grid(name, x1, y1, x2, y2, margin=100):
    # Centre an array of cuts in the box, on the 5 nm grid
    size, space = CUTS[name]
    pitch = size + space
    columns = (x2 - x1 - 2 * margin - size) // pitch + 1
    rows = (y2 - y1 - 2 * margin - size) // pitch + 1
    x0 = (x1 + x2 - (columns - 1) * pitch - size) // 2
    y0 = (y1 + y2 - (rows - 1) * pitch - size) // 2
    x0 -= x0 % 5
    y0 -= y0 % 5
    return [(x0 + i * pitch, y0 + j * pitch, size) for i in range(columns) for j in range(rows)]


def cuts(cell, layout, name, x1, y1, x2, y2, margin=100):
    for x, y, size in cut_grid(name, x1, y1, x2, y2, margin):
        box(cell, layout, name, x, y, x + size, y + size)


def label(cell, layout, name, text, x, y):
    cell.shapes(layout.layer(*LAYERS[name])).insert(db.Text(text, db.Trans(x, y)))


def resistor(cell, layout, x0, y0):
    box(cell, layout, "poly", x0, y0, x0 + RES_WIDTH, y0 + RES_LENGTH)
    box(cell, layout, "polyres", x0, y0 + RES_HEAD, x0 + RES_WIDTH, y0 + RES_HEAD + RES_BODY)

    # contact both heads
    for bottom in (y0, y0 + RES_HEAD + RES_BODY):
        top = bottom + RES_HEAD
        low = bottom == y0
        for offset in (255, 965):
            box(cell, layout, "licon", x0 + offset, bottom + (80 if low else 0),
                x0 + offset + 190, top - (0 if low else 80))
        box(cell, layout, "li", x0, bottom - (0 if low else 80), x0 + RES_WIDTH, top + (80 if low else 0))
        for k in range(4):
            for row in range(6):
                y = bottom + 100 + 360 * row if low else top - 270 - 360 * row
                box(cell, layout, "mcon", x0 + 80 + 360 * k, y, x0 + 250 + 360 * k, y + 170)
        box(cell, layout, "met1", x0 + 50, bottom + (30 if low else -55),
            x0 + RES_WIDTH - 50, top - (-55 if low else 30))


def capacitor(cell, layout, x1, y1, side=CAP_SIDE):
    x2 = x1 + side
    y2 = y1 + side
    box(cell, layout, "capm", x1, y1, x2, y2)
    box(cell, layout, "met4", x1 + 195, y1 + 195, x2 - 195, y2 - 195)

    # contact the top plate on a 0.4 um grid
    for i in range((side - 900 - 200) // 400 + 1):
        for j in range((side - 900 - 200) // 400 + 1):
            x = x1 + 450 + 400 * i
            y = y1 + 450 + 400 * j
            box(cell, layout, "via3", x, y, x + 200, y + 200)


def tap_ring(cell, layout, x1, y1, x2, y2, width=480):
    sides = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1, x1, y2),
        (x2, y1, x2 + width, y2),
    ]
    for sx1, sy1, sx2, sy2 in sides:
        for name in ("tap", "li", "met1"):
            box(cell, layout, name, sx1, sy1, sx2, sy2)
        box(cell, layout, "psdm", sx1 - 125, sy1 - 125, sx2 + 125, sy2 + 125)
        cuts(cell, layout, "licon", sx1, sy1, sx2, sy2, margin=155)
        cuts(cell, layout, "mcon", sx1, sy1, sx2, sy2, margin=155)


def draw(layout):
    cell = layout.create_cell("load")

    # place the capacitors, N on the left and P on the right
    cap_y = 0
    left_x = -CAP_GAP // 2 - CAP_SIDE
    right_x = CAP_GAP // 2
    capacitor(cell, layout, left_x, cap_y)
    capacitor(cell, layout, right_x, cap_y)

    # join both bottom plates on one met3 plate, which is VDD
    plate_x = CAP_GAP // 2 + CAP_SIDE + 200
    plate_top = cap_y + CAP_SIDE + 200
    box(cell, layout, "met3", -plate_x, cap_y - 200, plate_x, plate_top)
    box(cell, layout, "met3", -700, plate_top - 100, 700, plate_top + 900)
    label(cell, layout, "met3_label", "VDD", 0, CAP_SIDE // 2)

    # place the resistor row: dummy, A1, B1, B2, A2, dummy
    row_y = cap_y + CAP_SIDE + 3300
    row_x = -(6 * RES_WIDTH + 5 * (RES_PITCH - RES_WIDTH)) // 2
    xs = [row_x + i * RES_PITCH for i in range(6)]
    for x in xs:
        resistor(cell, layout, x, row_y)
    box(cell, layout, "npc", xs[0] - 95, row_y - 95, xs[5] + RES_WIDTH + 95, row_y + RES_LENGTH + 95)
    box(cell, layout, "psdm", xs[0] - 110, row_y - 110, xs[5] + RES_WIDTH + 110, row_y + RES_LENGTH + 110)
    box(cell, layout, "rpm", xs[0] - 200, row_y - 200, xs[5] + RES_WIDTH + 200, row_y + RES_LENGTH + 200)

    # set via spans of the near and far heads
    near = (row_y + 300, row_y + 1900)
    far = (row_y + RES_LENGTH - 1900, row_y + RES_LENGTH - 300)
    left = [x + 50 for x in xs]
    right = [x + RES_WIDTH - 50 for x in xs]

    # link B1 to B2 on met1 and A1 to A2 on met2
    box(cell, layout, "met1", left[2], far[0], right[3], far[1])
    box(cell, layout, "met2", left[1], far[0], right[4], far[1])
    for i in (1, 4):
        cuts(cell, layout, "via1", left[i], far[0], right[i], far[1])

    # feed VDD to A1 and B2 from the plate through a met2 trunk
    box(cell, layout, "met2", left[1], near[0], right[3], near[1])
    for i in (1, 3):
        cuts(cell, layout, "via1", left[i], near[0], right[i], near[1])
    box(cell, layout, "met2", -400, plate_top - 100, 400, near[1])
    cuts(cell, layout, "via2", -400, plate_top - 100, 400, plate_top + 800)

    # run B1 to the left top plate and A2 to the right one
    stack_y = (cap_y + CAP_SIDE + 1600, cap_y + CAP_SIDE + 2800)
    for i, side in ((2, -1), (4, 1)):
        outer = side * 6800
        stack = (outer, side * 5000)
        box(cell, layout, "met1", min(left[i], outer), stack_y[0], max(right[i], outer), stack_y[1])
        box(cell, layout, "met1", left[i], stack_y[1] - 100, right[i], row_y + 300)
        sx1, sx2 = min(stack), max(stack)
        for name in ("met2", "met3"):
            box(cell, layout, name, sx1, stack_y[0], sx2, stack_y[1])
        box(cell, layout, "met4", sx1, cap_y + CAP_SIDE - 1000, sx2, stack_y[1])
        for name in ("via1", "via2", "via3"):
            cuts(cell, layout, name, sx1, stack_y[0], sx2, stack_y[1])
    label(cell, layout, "met4_label", "OUTN", -5900, cap_y + CAP_SIDE // 2)
    label(cell, layout, "met4_label", "OUTP", 5900, cap_y + CAP_SIDE // 2)

    # tie both dummies to the ring over their full length
    ring_top = row_y + RES_LENGTH + 1000
    for i in (0, 5):
        box(cell, layout, "met1", left[i], row_y + 30, right[i], ring_top + 240)

    # surround the block with a substrate tap ring
    ring_x = plate_x + 1000
    tap_ring(cell, layout, -ring_x, cap_y - 1200, ring_x, ring_top)
    label(cell, layout, "met1_label", "VSS", 0, ring_top + 240)
    return cell


if __name__ == "__main__":
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    path = os.path.join(outdir, "load.gds")
    layout.write(path)
    bbox = cell.dbbox()
    print(f"load: wrote {path}, {bbox.width():.2f} x {bbox.height():.2f} um")
