# Mixer bias layout

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "hvntm": (125, 20), "hvi": (75, 20), "lvid": (81, 60),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

# Cut size and space, in um
CUTS = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.8)}

# Devices
STRIP = 0.29
PAD_GAP = 0.2
PAD_HEIGHT = 0.33
PAD_HALF = 0.185
DEVICE_SPACE = 1.0

# Mirror bank, one letter a unit: diode, fixed, switched, LO bias, dummy
# Each unit is two 4 um fingers on its own drain strip, so any order keeps the sources shared.
BANK = "X" + "FSFSLSLSDDDDSFSFSFSL" + "X"
BANK_WIDTH = 4.0
BANK_LENGTH = 2.0
BANK_DRAIN = {"D": "pbias", "F": "FEED", "S": "FEED", "L": "LOBIAS", "X": "VDD"}
BANK_GATE = {"D": "pbias", "F": "pbias", "S": "hgate", "L": "pbias", "X": "VDD"}

# Rings and wells
RING = 0.41
RING_SIDE = 0.45
RING_BELOW = 0.4
WELL_MARGIN = 0.3

# Routing: met2 buses along each row, met1 spine on the left
BUS = 0.4
BUS_PITCH = 0.8
STUB = 0.28
SPINE = 0.4
SPINE_PITCH = 0.8
SPINE_LEFT = 2.0
SPINE_NETS = ["VSS", "VDD", "IREF", "RANGE", "SINKBIAS", "SINKHIGH", "FEED", "GATEFEED", "LOBIAS",
              "pbias", "hgate", "rangeb", "lodiode"]
PORTS = ["IREF", "RANGE", "GP", "GN", "LOBIAS", "SINKBIAS", "SINKHIGH", "FEED", "GATEFEED", "VDD", "VSS"]
ROW_LEFT = SPINE_LEFT + len(SPINE_NETS) * SPINE_PITCH + 1.5

# Resistors, w 0.35 um with 2.08 um heads
RES_WIDTH = 0.35
RES_HEAD = 2.08
RES_PITCH = 1.0
RES_LONG = 21.3
RES_ZERO = 4.4

# MIM grid: four 40 um FEED units and the 30 um LO bias unit
CAP_FEED = 40.0
CAP_LO = 30.0
CAP_GAP = 4.0
PLATE_MARGIN = 2.0
STACK = 1.2
VIA3_PITCH = 1.0


def snap(value):
    return round(value * 200) * 5


class Terminal:
    def __init__(self, net, x, y, up):
        self.net = net
        self.x = x
        self.y = y
        self.up = up


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.indices = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.indices[layer]).insert(db.Box(snap(x0), snap(y0), snap(x1), snap(y1)))

    def region(self, layer, region):
        self.cell.shapes(self.indices[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.indices[layer + ".label"]).insert(db.Text(text, snap(x), snap(y)))

    def cuts(self, layer, x0, y0, x1, y1):
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        left = (x0 + x1) / 2 - (columns * pitch - space) / 2
        bottom = (y0 + y1) / 2 - (rows * pitch - space) / 2
        placed = []
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)
                placed.append((x, y))
        return placed


def mos(drawing, x, y, width, length, gates, strips, implant):
    # Draw one diffusion with its fingers; strips are contacted up, gates down
    fingers = len(gates)
    right = x + (fingers + 1) * STRIP + fingers * length
    drawing.box("diff", x, y, right, y + width)
    drawing.box(implant, x - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    terminals = []

    # contact every strip
    for j, net in enumerate(strips):
        middle = x + j * (STRIP + length) + STRIP / 2
        drawing.cuts("licon", middle - 0.085, y + 0.12, middle + 0.085, y + width - 0.12)
        drawing.box("li", middle - 0.085, y + 0.075, middle + 0.085, y + width - 0.075)
        placed = drawing.cuts("mcon", middle - 0.085, y + 0.2, middle + 0.085, y + width - 0.2)
        low = min(p[1] for p in placed) - 0.06
        high = max(p[1] for p in placed) + 0.17 + 0.06
        drawing.box("met1", middle - STUB / 2, low, middle + STUB / 2, high)
        terminals.append(Terminal(net, middle, low, True))

    # draw fingers and contact each one below the diffusion
    pad_top = y - PAD_GAP
    pad_bottom = pad_top - PAD_HEIGHT
    for i, net in enumerate(gates):
        left = x + STRIP + i * (STRIP + length)
        middle = left + length / 2
        drawing.box("poly", left, pad_top, left + length, y + width + 0.13)
        drawing.box("poly", min(left, middle - PAD_HALF), pad_bottom, max(left + length, middle + PAD_HALF), pad_top)
        drawing.box("licon", middle - 0.085, pad_bottom + 0.08, middle + 0.085, pad_top - 0.08)
        drawing.box("npc", middle - 0.185, pad_bottom - 0.02, middle + 0.185, pad_top + 0.02)
        drawing.box("li", middle - 0.125, pad_bottom, middle + 0.125, pad_top)
        drawing.box("mcon", middle - 0.085, pad_bottom + 0.08, middle + 0.085, pad_top - 0.08)
        top = pad_top - 0.02
        drawing.box("met1", middle - STUB / 2, pad_bottom + 0.02, middle + STUB / 2, top)
        terminals.append(Terminal(net, middle, top, False))
    gate_span = (x + STRIP, right - STRIP)
    return right, terminals, gate_span


def lvt(drawing, gate_span, y, width):
    drawing.box("lvtn", gate_span[0] - 0.18, y - 0.18, gate_span[1] + 0.18, y + width + 0.18)


def ring(drawing, x0, y0, x1, y1, implant, net, terminals):
    # Draw a tap ring on li, tied up to its bus from the left side
    sides = [(x0 - RING, y0 - RING, x1 + RING, y0), (x0 - RING, y1, x1 + RING, y1 + RING),
             (x0 - RING, y0, x0, y1), (x1, y0, x1 + RING, y1)]
    for side in sides:
        drawing.box("tap", *side)
        drawing.box("li", *side)
        drawing.cuts("licon", side[0] + 0.12, side[1] + 0.12, side[2] - 0.12, side[3] - 0.12)
        drawing.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    middle = x0 - RING / 2
    drawing.cuts("mcon", middle - 0.085, y0 - RING + 0.2, middle + 0.085, y1 + RING - 0.2)
    drawing.box("met1", middle - STUB / 2, y0 - RING + 0.1, middle + STUB / 2, y1 + RING - 0.1)
    terminals.append(Terminal(net, middle, y0 - RING + 0.1, True))
    return (x0 - RING, y0 - RING, x1 + RING, y1 + RING)


def resistor(drawing, x, y, length):
    # Draw one w 0.35 unit with its lower end at y; returns both head terminals' x, y
    top = y + 2 * RES_HEAD + length
    drawing.box("poly", x - RES_WIDTH / 2, y, x + RES_WIDTH / 2, top)
    drawing.box("polyres", x - RES_WIDTH / 2, y + RES_HEAD, x + RES_WIDTH / 2, top - RES_HEAD)
    heads = []
    for body_edge, outward in ((y + RES_HEAD, -1), (top - RES_HEAD, 1)):
        far = body_edge + outward * 2.0
        drawing.box("licon", x - 0.095, body_edge, x + 0.095, far)
        drawing.box("li", x - RES_WIDTH / 2, body_edge - outward * 0.08, x + RES_WIDTH / 2, far + outward * 0.08)
        drawing.cuts("mcon", x - 0.085, min(body_edge, far) + 0.01, x + 0.085, max(body_edge, far) - 0.01)
        drawing.box("met1", x - STUB / 2, body_edge - outward * 0.055, x + STUB / 2, far + outward * 0.05)
        heads.append((x, body_edge - outward * 0.055 if outward < 0 else far + outward * 0.05))
    return heads, top


def resistor_marks(drawing, x0, y0, x1, y1):
    drawing.box("npc", x0 - RES_WIDTH / 2 - 0.095, y0 - 0.095, x1 + RES_WIDTH / 2 + 0.095, y1 + 0.095)
    drawing.box("psdm", x0 - RES_WIDTH / 2 - 0.11, y0 - 0.11, x1 + RES_WIDTH / 2 + 0.11, y1 + 0.11)
    drawing.box("rpm", x0 - RES_WIDTH / 2 - 0.46, y0 - 0.2, x1 + RES_WIDTH / 2 + 0.46, y1 + 0.2)


def stack(drawing, x, y, top=True):
    # Stack met1 to met3 at one spot, and to met4 if asked
    half = STACK / 2
    for layer in ("met1", "met2", "met3"):
        drawing.box(layer, x - half, y - half, x + half, y + half)
    drawing.cuts("via1", x - half + 0.085, y - half + 0.085, x + half - 0.085, y + half - 0.085)
    drawing.cuts("via2", x - half + 0.085, y - half + 0.085, x + half - 0.085, y + half - 0.085)
    if top:
        drawing.box("met4", x - half, y - half, x + half, y + half)
        drawing.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


class Router:
    def __init__(self, drawing):
        self.drawing = drawing
        self.spine_x = {net: SPINE_LEFT + SPINE / 2 + i * SPINE_PITCH for i, net in enumerate(SPINE_NETS)}
        self.spine_span = {}
        self.buses = []

    def buses_at(self, nets, y_first, upward):
        # Place one bus a net, counted away from the row
        return {net: y_first + (i if upward else -i) * BUS_PITCH for i, net in enumerate(nets)}

    def route(self, terminals, above, below):
        drawing = self.drawing
        for terminal in terminals:
            table = above if terminal.up else below
            bus_y = table[terminal.net]
            end = bus_y + (BUS / 2 + 0.02) * (1 if terminal.up else -1)
            drawing.box("met1", terminal.x - STUB / 2, terminal.y, terminal.x + STUB / 2, end)
            drawing.box("via1", terminal.x - 0.075, bus_y - 0.075, terminal.x + 0.075, bus_y + 0.075)

        # run each bus from the spine to its last terminal
        for table, up in ((above, True), (below, False)):
            for net, bus_y in table.items():
                xs = [t.x for t in terminals if t.net == net and t.up == up]
                if not xs:
                    continue
                if net in self.spine_x:
                    left = self.spine_x[net]
                    low, high = self.spine_span.get(net, (bus_y, bus_y))
                    self.spine_span[net] = (min(low, bus_y), max(high, bus_y))
                    drawing.box("via1", left - 0.075, bus_y - 0.075, left + 0.075, bus_y + 0.075)
                    xs.append(left - SPINE / 2)
                drawing.box("met2", min(xs) - 0.2, bus_y - BUS / 2, max(xs) + 0.2, bus_y + BUS / 2)
                self.buses.append((net, min(xs) - 0.2, max(xs) + 0.2, bus_y))

    def spines(self):
        for net, (low, high) in self.spine_span.items():
            x = self.spine_x[net]
            bottom = 0.0 if net in PORTS else low - BUS / 2
            self.drawing.box("met1", x - SPINE / 2, bottom, x + SPINE / 2, high + BUS / 2)
            if net in PORTS:
                self.drawing.label("met1", net, x, 0.2)


def row_nmos(drawing, router, y):
    # Small switches, then the IREF mirror group, then the native follower
    below = ["RANGE", "rangeb", "lodiode", "IREF", "FEED"]
    above = ["SINKBIAS", "SINKHIGH", "VSS", "pbias", "hgate", "rangeb", "lodiode", "IREF", "GATEFEED", "VDD"]
    below_y = router.buses_at(below, y + BUS_PITCH * len(below) - 0.2, False)
    ring_bottom = y + BUS_PITCH * len(below) + 0.6
    diff_y = ring_bottom + RING_BELOW + PAD_GAP + PAD_HEIGHT
    terminals = []
    x = ROW_LEFT + RING + RING_SIDE
    devices = [
        (1.0, 0.15, ["RANGE"], ["SINKBIAS", "SINKHIGH"]),
        (1.0, 0.15, ["rangeb"], ["SINKHIGH", "VSS"]),
        (1.0, 0.15, ["RANGE"], ["pbias", "hgate"]),
        (0.5, 0.15, ["RANGE"], ["rangeb", "VSS"]),
        (0.5, 0.15, ["lodiode"], ["lodiode", "VSS"]),
        (5.0, 1.0, ["IREF"] * 6, ["pbias", "VSS", "IREF", "VSS", "IREF", "VSS", "GATEFEED"]),
    ]
    tallest = 0
    for width, length, gates, strips in devices:
        right, found, _ = mos(drawing, x, diff_y, width, length, gates, strips, "nsdm")
        terminals += found
        tallest = max(tallest, width)
        x = right + DEVICE_SPACE
    ring_top = diff_y + tallest + RING_SIDE
    ring(drawing, ROW_LEFT + RING, ring_bottom, x - DEVICE_SPACE + RING_SIDE, ring_top, "psdm", "VSS", terminals)

    # native follower in its own thick-oxide ring
    native_x = x - DEVICE_SPACE + RING_SIDE + RING + 2.0 + RING + RING_SIDE
    right, found, gate_span = mos(drawing, native_x, diff_y, 5.0, 0.6, ["FEED"], ["VDD", "GATEFEED"], "nsdm")
    terminals += found
    drawing.box("lvtn", gate_span[0] - 0.18, diff_y - 0.18, gate_span[1] + 0.18, diff_y + 5.18)
    drawing.box("lvid", gate_span[0] - 0.1, diff_y - 0.1, gate_span[1] + 0.1, diff_y + 5.1)
    drawing.box("hvntm", native_x - 0.185, diff_y - 0.185, right + 0.185, diff_y + 5.185)
    outer = ring(drawing, native_x - RING_SIDE, ring_bottom, right + RING_SIDE, diff_y + 5.0 + RING_SIDE, "psdm", "VSS",
                 terminals)
    drawing.box("hvi", outer[0] - 0.185, outer[1] - 0.185, outer[2] + 0.185, outer[3] + 0.185)

    above_y = router.buses_at(above, ring_top + RING + 0.8, True)
    router.route(terminals, above_y, below_y)
    return above_y[above[-1]] + BUS / 2


def row_pmos(drawing, router, y):
    # Range inverter and pull-up, then the two low-threshold pass devices
    below = ["RANGE", "rangeb"]
    above = ["rangeb", "VDD", "hgate", "pbias", "SINKBIAS", "SINKHIGH"]
    below_y = router.buses_at(below, y + BUS_PITCH * len(below) + 0.4, False)
    ring_bottom = y + BUS_PITCH * len(below) + 1.2
    diff_y = ring_bottom + RING_BELOW + PAD_GAP + PAD_HEIGHT
    terminals = []
    x = ROW_LEFT + RING + RING_SIDE
    devices = [
        (0.15, ["RANGE"], ["rangeb", "VDD"], False),
        (0.15, ["RANGE"], ["hgate", "VDD"], False),
        (0.35, ["rangeb"], ["pbias", "hgate"], True),
        (0.35, ["rangeb"], ["SINKBIAS", "SINKHIGH"], True),
    ]
    for length, gates, strips, low_threshold in devices:
        if low_threshold and gates == ["rangeb"] and strips[0] == "pbias":
            x += DEVICE_SPACE
        right, found, gate_span = mos(drawing, x, diff_y, 1.0, length, gates, strips, "psdm")
        if low_threshold:
            lvt(drawing, gate_span, diff_y, 1.0)
        terminals += found
        x = right + DEVICE_SPACE
    ring_top = diff_y + 1.0 + RING_SIDE
    outer = ring(drawing, ROW_LEFT + RING, ring_bottom, x - DEVICE_SPACE + RING_SIDE, ring_top, "nsdm", "VDD",
                 terminals)
    drawing.box("nwell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    above_y = router.buses_at(above, ring_top + RING + 0.8, True)
    router.route(terminals, above_y, below_y)
    return above_y[above[-1]] + BUS / 2


def row_bank(drawing, router, y):
    # Mirror bank, one common-centroid row with dummies at both ends
    below = ["pbias", "hgate", "VDD"]
    above = ["VDD", "pbias", "FEED", "LOBIAS"]
    below_y = router.buses_at(below, y + BUS_PITCH * len(below) + 0.4, False)
    ring_bottom = y + BUS_PITCH * len(below) + 1.2
    diff_y = ring_bottom + RING_BELOW + PAD_GAP + PAD_HEIGHT
    gates = []
    strips = ["VDD"]
    for unit in BANK:
        gates += [BANK_GATE[unit]] * 2
        strips += [BANK_DRAIN[unit], "VDD"]
    x = ROW_LEFT + RING + RING_SIDE
    right, terminals, gate_span = mos(drawing, x, diff_y, BANK_WIDTH, BANK_LENGTH, gates, strips, "psdm")
    lvt(drawing, gate_span, diff_y, BANK_WIDTH)
    ring_top = diff_y + BANK_WIDTH + RING_SIDE
    outer = ring(drawing, ROW_LEFT + RING, ring_bottom, right + RING_SIDE, ring_top, "nsdm", "VDD", terminals)
    drawing.box("nwell", outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN, outer[3] + WELL_MARGIN)
    above_y = router.buses_at(above, ring_top + RING + 0.8, True)
    router.route(terminals, above_y, below_y)
    return above_y[above[-1]] + BUS / 2, right


def row_resistors(drawing, router, y, columns):
    # Sink feed, LO bias chain, FEED zero, and the pair gate feeds outside the MIM
    below = ["GATEFEED", "LOBIAS", "FEED", "IREF"]
    above = ["SINKBIAS", "lodiode"]
    below_y = router.buses_at(below, y + BUS_PITCH * len(below) - 0.2, False)
    res_y = y + BUS_PITCH * len(below) + 0.8
    terminals = []

    # sink feed and the seven LO bias units, joined at alternate ends
    x0 = columns["chain"]
    heads, top = resistor(drawing, x0, res_y, RES_LONG)
    terminals += [Terminal("IREF", *heads[0], False), Terminal("SINKBIAS", *heads[1], True)]
    chain = [x0 + (i + 2) * RES_PITCH for i in range(7)]
    chain_heads = [resistor(drawing, x, res_y, RES_LONG)[0] for x in chain]
    for i in range(6):
        end = 1 if i % 2 == 0 else 0
        (xa, ya), (xb, _) = chain_heads[i][end], chain_heads[i + 1][end]
        drawing.box("met1", xa, ya - 1.0, xb, ya)
    terminals += [Terminal("LOBIAS", *chain_heads[0][0], False), Terminal("lodiode", *chain_heads[6][1], True)]
    resistor_marks(drawing, x0, res_y, chain[-1], top)

    # FEED zero, its upper head stacked to the capacitor plates
    zero_x = columns["zero"]
    zero_heads, zero_top = resistor(drawing, zero_x, res_y, RES_ZERO)
    terminals.append(Terminal("FEED", *zero_heads[0], False))
    resistor_marks(drawing, zero_x, res_y, zero_x, zero_top)
    feed_stack = zero_top + 2.0
    drawing.box("met1", zero_x - STUB / 2, zero_heads[1][1] - 0.5, zero_x + STUB / 2, feed_stack)
    stack(drawing, zero_x, feed_stack)

    # LO bias stack beside the LO capacitor
    lo_stack = (columns["lo"], res_y + 2.0)
    stack(drawing, *lo_stack)
    terminals.append(Terminal("LOBIAS", lo_stack[0], lo_stack[1], False))

    # pair gate feeds, GP and GN leave at the top edge
    gate_x = columns["gates"]
    gate_heads = []
    for i, x in enumerate((gate_x, gate_x + 2 * RES_PITCH)):
        heads, _ = resistor(drawing, x, res_y, RES_LONG)
        terminals.append(Terminal("GATEFEED", *heads[0], False))
        gate_heads.append(heads[1])
    resistor_marks(drawing, gate_x, res_y, gate_x + 2 * RES_PITCH, top)

    above_y = router.buses_at(above, top + 1.2, True)
    router.route(terminals, above_y, below_y)
    return {"feed_stack": (zero_x, feed_stack), "lo_stack": lo_stack, "gate_heads": gate_heads,
            "top": above_y[above[-1]] + BUS / 2}


def capacitor(drawing, x0, y0, side):
    drawing.box("capm", x0, y0, x0 + side, y0 + side)
    drawing.box("met4", x0 + 0.195, y0 + 0.195, x0 + side - 0.195, y0 + side - 0.195)
    count = int((side - 0.9 - 0.2) / VIA3_PITCH) + 1
    start = x0 + (side - (count - 1) * VIA3_PITCH - 0.2) / 2
    bottom = y0 + (side - (count - 1) * VIA3_PITCH - 0.2) / 2
    for i in range(count):
        for j in range(count):
            x = start + i * VIA3_PITCH
            y = bottom + j * VIA3_PITCH
            drawing.box("via3", x, y, x + 0.2, y + 0.2)
    return db.Box(snap(x0), snap(y0), snap(x0 + side), snap(y0 + side))


def draw(layout):
    cell = layout.create_cell("bias")
    drawing = Drawing(layout, cell)
    router = Router(drawing)

    # stack the device rows from the pin edge up
    y = row_nmos(drawing, router, 0.6)
    y = row_pmos(drawing, router, y + 1.0)
    y, bank_right = row_bank(drawing, router, y + 1.0)

    # place the MIM grid over the rows, FEED units on three sides of the LO unit
    cap_x = SPINE_LEFT
    step = CAP_FEED + CAP_GAP
    upper_y = max(y + 1.0, PLATE_MARGIN + step)
    lower_y = upper_y - step
    columns = {"chain": cap_x + 12.0, "zero": cap_x + CAP_FEED + CAP_GAP / 2,
               "lo": cap_x + step + CAP_LO + CAP_GAP / 2, "gates": cap_x + 2 * step + 14.0}
    found = row_resistors(drawing, router, upper_y, columns)
    router.spines()

    feed_caps = [capacitor(drawing, cap_x + i * step, lower_y, CAP_FEED) for i in range(3)]
    feed_caps.append(capacitor(drawing, cap_x, upper_y, CAP_FEED))
    lo_y = upper_y + CAP_FEED - CAP_LO
    lo_cap = capacitor(drawing, cap_x + step, lo_y, CAP_LO)

    # join the FEED top plates and reach both stacks on met4
    for i in range(2):
        x = cap_x + i * step + CAP_FEED - 1.0
        drawing.box("met4", x, lower_y + 10.0, x + CAP_GAP + 2.0, lower_y + 30.0)
    drawing.box("met4", cap_x + 10.0, lower_y + CAP_FEED - 1.0, cap_x + 30.0, upper_y + 1.0)
    feed_x, feed_y = found["feed_stack"]
    drawing.box("met4", cap_x + CAP_FEED - 1.0, feed_y - STACK / 2, feed_x + STACK / 2, feed_y + STACK / 2)
    lo_x, lo_stack_y = found["lo_stack"]
    drawing.box("met4", lo_x - STACK / 2, lo_stack_y - STACK / 2, lo_x + STACK / 2, lo_y + 6.0)
    drawing.box("met4", lo_x - STACK / 2, lo_y + 1.0, cap_x + step + CAP_LO - 1.0, lo_y + 6.0)

    # tie every bottom plate into one VSS plane on met3, clear of both stacks
    # The plane takes VSS through a via2 left of the capacitors, since via2 may not sit under capm.
    dbu = layout.dbu
    margin = round(PLATE_MARGIN / dbu)
    extent = db.Box()
    for cap in feed_caps + [lo_cap]:
        extent += cap
    plate = db.Region(extent.enlarged(margin, margin))
    free = db.Box(snap(lo_x), snap(upper_y - PLATE_MARGIN), extent.right + margin, extent.top + margin)
    plate -= db.Region(free)
    for x, y_stack in (found["feed_stack"], found["lo_stack"]):
        hole = round((STACK / 2 + 0.6) / dbu)
        plate -= db.Region(db.Box(snap(x), snap(y_stack), snap(x), snap(y_stack)).enlarged(hole, hole))
    drawing.region("met3", plate)
    vss_x = router.spine_x["VSS"]
    for net, x0, x1, bus_y in router.buses:
        if net == "VSS":
            drawing.box("via2", cap_x - 1.5, bus_y - 0.1, cap_x - 1.3, bus_y + 0.1)
            drawing.box("met2", cap_x - 1.7, bus_y - BUS / 2, vss_x, bus_y + BUS / 2)
            break

    # run GP and GN up to the top edge
    edge = max(upper_y + CAP_FEED + PLATE_MARGIN, found["top"])
    for (x, y_head), name in zip(found["gate_heads"], ("GP", "GN")):
        drawing.box("met1", x - STUB / 2, y_head - 0.5, x + STUB / 2, edge)
        drawing.label("met1", name, x, edge - 0.2)
    return cell

