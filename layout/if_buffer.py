# IF follower buffers layout

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1.label": (68, 5), "met2.label": (69, 5),
}
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2)}

# Strips and tap rings, in um
STRIP = 0.29
RING = 0.41
WELL_MARGIN = 0.13
DUMMY_GAP = 0.08

# Followers, one unit per p-well, diffusion from (0, 0) in unit coordinates
FOLLOWER_FINGERS = 16
FOLLOWER_WIDTH = 5.0
FOLLOWER_LENGTH = 0.15
FOLLOWER_PITCH = FOLLOWER_LENGTH + STRIP
FOLLOWER_DIFF = FOLLOWER_FINGERS * FOLLOWER_PITCH + STRIP
BAR_GAP = 0.3
BAR_HEIGHT = 0.33
RING_SIDE = 0.44
RING_BOTTOM = 0.44
RING_TOP = BAR_GAP + BAR_HEIGHT + 0.17
LVTN_MARGIN = 0.25
STRAP_HEIGHTS = (1.2, 2.5, 3.8)

# Each follower's diffusion starts this far from the block's axis
SEPARATOR = 1.27
FOLLOWER_INNER = SEPARATOR / 2 + RING_SIDE + RING + WELL_MARGIN

# Deep n-well and its VDD ring
DNWELL_INSET = 1.5
NWELL_OUTSIDE = 0.4
TAP_INSET = 0.545

# Rails under the followers, in unit coordinates
DRAIN_RAIL = (-1.43, -1.03)
SOURCE_RAIL = (-2.4, -2.0)
GATE_RISER = 0.25

# Sink row: eight halves of two fingers mirrored about the axis, so every sink is centred on it
SINK_FINGERS = 16
SINK_WIDTH = 5.0
SINK_LENGTH = 1.0
SINK_PITCH = SINK_LENGTH + STRIP
SINK_DIFF = SINK_FINGERS * SINK_PITCH + STRIP
SINK_UNITS = [("IFP", "SINKBIAS"), ("IFN", "SINKHIGH"), ("IFN", "SINKBIAS"), ("IFP", "SINKHIGH"),
              ("IFP", "SINKHIGH"), ("IFN", "SINKBIAS"), ("IFN", "SINKHIGH"), ("IFP", "SINKBIAS")]
SINK_BAR = (-0.63, -0.3)
SINK_RAILS = {"IFP": (6.2, 6.6), "IFN": (5.5, 5.9), "SINKBIAS": (-1.4, -1.0), "SINKHIGH": (-2.0, -1.6)}
SINK_RING_INNER_Y = (-2.3, 6.9)
SINK_DUMMY_GAP = 0.1
SINK_RING_SIDE = SINK_DUMMY_GAP + SINK_LENGTH + 0.3

# Gap between the outer n-well edge and the sink ring
WELL_TO_SINKS = 2.0
RISER_X = 6.0


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.indices = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.indices[layer]).insert(shape)

    def region(self, layer, region):
        self.cell.shapes(self.indices[layer]).insert(region)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.indices[layer + ".label"]).insert(db.DText(text, db.DTrans(x, y)))

    def cuts(self, layer, x0, y0, x1, y1):
        # center as many cuts as fit in the box
        size, space = CUT[layer]
        pitch = size + space
        x0, x1 = min(x0, x1), max(x0, x1)
        y0, y1 = min(y0, y1), max(y0, y1)
        columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
        rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
        left = round(((x0 + x1) / 2 - (columns * pitch - space) / 2) / 0.005) * 0.005
        bottom = round(((y0 + y1) / 2 - (rows * pitch - space) / 2) / 0.005) * 0.005
        for i in range(columns):
            for j in range(rows):
                x = left + i * pitch
                y = bottom + j * pitch
                self.box(layer, x, y, x + size, y + size)

    def dbu(self, value):
        return int(round(value / self.layout.dbu))


class Side:
    """Follower unit coordinates mapped onto the block, mirrored for the P side."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign

    def x(self, local):
        return self.sign * (FOLLOWER_INNER + local)

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, self.x(x0), y0, self.x(x1), y1)

    def cuts(self, layer, x0, y0, x1, y1):
        self.drawing.cuts(layer, self.x(x0), y0, self.x(x1), y1)


def ring_sides(inner, width):
    x0, y0, x1, y1 = inner
    return [(x0 - width, y0 - width, x0, y1 + width), (x1, y0 - width, x1 + width, y1 + width),
            (x0, y0 - width, x1, y0), (x0, y1, x1, y1 + width)]


def follower_strip(j):
    return STRIP / 2 + j * FOLLOWER_PITCH


def draw_follower(drawing, sign):
    side = Side(drawing, sign)
    top = FOLLOWER_WIDTH

    # draw diffusion, implant and low-threshold implant
    side.box("diff", 0, 0, FOLLOWER_DIFF, top)
    side.box("nsdm", -0.125, -0.125, FOLLOWER_DIFF + 0.125, top + 0.125)
    side.box("lvtn", -LVTN_MARGIN, -LVTN_MARGIN, FOLLOWER_DIFF + LVTN_MARGIN, top + LVTN_MARGIN)

    # draw fingers and end dummies into one gate bar
    # The dummies are poly on field tied to the bar, so they add no device.
    bar_low = top + BAR_GAP
    bar_high = bar_low + BAR_HEIGHT
    dummy_left = -DUMMY_GAP - FOLLOWER_LENGTH
    dummy_right = FOLLOWER_DIFF + DUMMY_GAP + FOLLOWER_LENGTH
    for i in range(FOLLOWER_FINGERS):
        x = STRIP + i * FOLLOWER_PITCH
        side.box("poly", x, -0.13, x + FOLLOWER_LENGTH, bar_low)
    for x in (dummy_left, FOLLOWER_DIFF + DUMMY_GAP):
        side.box("poly", x, -0.13, x + FOLLOWER_LENGTH, bar_low)
    side.box("poly", dummy_left, bar_low, dummy_right, bar_high)

    # contact the gate bar
    bar_middle = (bar_low + bar_high) / 2
    side.cuts("licon", 0.2, bar_middle - 0.085, FOLLOWER_DIFF - 0.2, bar_middle + 0.085)
    side.box("li", 0.2, bar_middle - 0.125, FOLLOWER_DIFF - 0.2, bar_middle + 0.125)
    side.box("npc", 0.1, bar_middle - 0.225, FOLLOWER_DIFF - 0.1, bar_middle + 0.225)
    side.cuts("mcon", 0.25, bar_middle - 0.085, FOLLOWER_DIFF - 0.25, bar_middle + 0.085)
    side.box("met1", 0.2, bar_middle - 0.155, FOLLOWER_DIFF - 0.2, bar_middle + 0.155)

    # strap sources and drains down to their rails
    # Drains stop on the VDD rail; sources pass under it to their own rail.
    for j in range(FOLLOWER_FINGERS + 1):
        x = follower_strip(j)
        side.cuts("licon", x - 0.085, 0.12, x + 0.085, top - 0.12)
        side.box("li", x - 0.085, 0.075, x + 0.085, top - 0.075)
        side.cuts("mcon", x - 0.085, 0.235, x + 0.085, top - 0.235)
        rail = SOURCE_RAIL if j % 2 == 0 else DRAIN_RAIL
        middle = sum(rail) / 2
        side.box("met1", x - 0.13, middle - 0.16, x + 0.13, top - 0.175)
        side.box("via1", x - 0.075, middle - 0.075, x + 0.075, middle + 0.075)

    # draw the p-well tap ring
    inner = (-RING_SIDE, -RING_BOTTOM, FOLLOWER_DIFF + RING_SIDE, top + RING_TOP)
    for x0, y0, x1, y1 in ring_sides(inner, RING):
        side.box("tap", x0, y0, x1, y1)
        side.box("li", x0, y0, x1, y1)
        side.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    for x in (inner[0] - RING / 2, inner[2] + RING / 2):
        side.cuts("licon", x - 0.085, inner[1] - RING + 0.06, x + 0.085, inner[3] + RING - 0.06)
    for y in (inner[1] - RING / 2, inner[3] + RING / 2):
        side.cuts("licon", inner[0] + 0.12, y - 0.085, inner[2] - 0.12, y + 0.085)

    # strap the p-well to both outer source strips
    for y in STRAP_HEIGHTS:
        side.box("li", inner[0] - RING, y - 0.2, follower_strip(0) + 0.085, y + 0.2)
        side.box("li", follower_strip(FOLLOWER_FINGERS) - 0.085, y - 0.2, inner[2] + RING, y + 0.2)

    # rise from the gate bar to the block's top edge
    middle = FOLLOWER_DIFF / 2
    side.cuts("via1", middle - GATE_RISER + 0.03, bar_middle - 0.075, middle + GATE_RISER - 0.03, bar_middle + 0.075)

    # return the p-well as a box in block coordinates
    well = db.DBox(side.x(inner[0] - RING - WELL_MARGIN), inner[1] - RING - WELL_MARGIN,
                   side.x(inner[2] + RING + WELL_MARGIN), inner[3] + RING + WELL_MARGIN)
    return well, side.x(middle), bar_middle


def sink_strip(j):
    return -SINK_DIFF / 2 + STRIP / 2 + j * SINK_PITCH


def sink_finger(i):
    return -SINK_DIFF / 2 + STRIP + i * SINK_PITCH


def draw_sinks(drawing, base, edge):
    top = base + SINK_WIDTH

    def y(value):
        return base + value

    # draw diffusion and implant
    drawing.box("diff", -SINK_DIFF / 2, base, SINK_DIFF / 2, top)
    drawing.box("nsdm", -SINK_DIFF / 2 - 0.125, base - 0.125, SINK_DIFF / 2 + 0.125, top + 0.125)

    # draw fingers and one gate bar per half
    for i in range(SINK_FINGERS):
        x = sink_finger(i)
        drawing.box("poly", x, y(SINK_BAR[1]), x + SINK_LENGTH, top + 0.13)
    for k, (drain, gate) in enumerate(SINK_UNITS):
        x0 = sink_finger(2 * k)
        x1 = sink_finger(2 * k + 1) + SINK_LENGTH
        drawing.box("poly", x0, y(SINK_BAR[0]), x1, y(SINK_BAR[1]))
        bar_middle = y(sum(SINK_BAR) / 2)
        drawing.cuts("licon", x0 + 0.1, bar_middle - 0.085, x1 - 0.1, bar_middle + 0.085)
        drawing.box("li", x0 + 0.05, bar_middle - 0.125, x1 - 0.05, bar_middle + 0.125)

        # drop from the bar's middle to the half's gate rail
        x = sink_strip(2 * k + 1)
        rail = SINK_RAILS[gate]
        drawing.cuts("mcon", x - 0.4, bar_middle - 0.085, x + 0.4, bar_middle + 0.085)
        drawing.box("met1", x - 0.45, bar_middle - 0.155, x + 0.45, bar_middle + 0.155)
        drawing.box("met1", x - 0.15, y(rail[0]) + 0.04, x + 0.15, bar_middle)
        drawing.cuts("via1", x - 0.075, y(rail[0]) + 0.1, x + 0.075, y(rail[1]) - 0.1)

        # raise the drain strip to its side's rail
        rail = SINK_RAILS[drain]
        drawing.box("met1", x - 0.13, base + 0.175, x + 0.13, y(rail[1]) - 0.04)
        drawing.cuts("via1", x - 0.075, y(rail[0]) + 0.1, x + 0.075, y(rail[1]) - 0.1)

    # tie the end dummies to the ring
    # They are poly on field, because a dummy device with its gate on VSS
    # would be one more device to the LVS.
    ring_x = SINK_DIFF / 2 + SINK_RING_SIDE
    for sign in (-1, 1):
        near = sign * (SINK_DIFF / 2 + SINK_DUMMY_GAP)
        far = sign * (SINK_DIFF / 2 + SINK_DUMMY_GAP + SINK_LENGTH)
        middle = (near + far) / 2
        bar_middle = y(sum(SINK_BAR) / 2)
        drawing.box("poly", near, y(SINK_BAR[0]), far, top + 0.13)
        drawing.cuts("licon", middle - 0.3, bar_middle - 0.085, middle + 0.3, bar_middle + 0.085)
        drawing.box("li", middle - sign * 0.35, bar_middle - 0.125, sign * ring_x, bar_middle + 0.125)
    npc_x = SINK_DIFF / 2 + SINK_DUMMY_GAP + SINK_LENGTH + 0.05
    drawing.box("npc", -npc_x, y(SINK_BAR[0]) - 0.02, npc_x, y(SINK_BAR[1]) + 0.02)

    # strap every strip, sources down to the ring
    for j in range(SINK_FINGERS + 1):
        x = sink_strip(j)
        drawing.cuts("licon", x - 0.085, base + 0.12, x + 0.085, top - 0.12)
        drawing.box("li", x - 0.085, base + 0.075, x + 0.085, top - 0.075)
        drawing.cuts("mcon", x - 0.085, base + 0.235, x + 0.085, top - 0.235)
        if j % 2 == 0:
            drawing.box("met1", x - 0.13, y(SINK_RING_INNER_Y[0]), x + 0.13, top - 0.175)

    # draw the substrate tap ring on VSS
    inner = (-ring_x, y(SINK_RING_INNER_Y[0]), ring_x, y(SINK_RING_INNER_Y[1]))
    for x0, y0, x1, y1 in ring_sides(inner, RING):
        for layer in ("tap", "li", "met1"):
            drawing.box(layer, x0, y0, x1, y1)
        drawing.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        drawing.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
        drawing.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)
    drawing.label("met1", "VSS", 0, inner[1] - RING / 2)

    # run the rails, the gate rails out to the block's edges
    for net, (low, high) in SINK_RAILS.items():
        if net.startswith("IF"):
            drawing.box("met2", -SINK_DIFF / 2, y(low), SINK_DIFF / 2, y(high))
        else:
            drawing.box("met2", -edge, y(low), edge, y(high))
    drawing.label("met2", "SINKBIAS", -edge + 0.2, y(sum(SINK_RAILS["SINKBIAS"]) / 2))
    drawing.label("met2", "SINKHIGH", edge - 0.2, y(sum(SINK_RAILS["SINKHIGH"]) / 2))
    return inner[3] + RING


def draw(layout):
    cell = layout.create_cell("if_buffer")
    drawing = Drawing(layout, cell)

    # draw both followers, P mirrored to the left of the axis
    wells = []
    risers = {}
    for sign, gate in ((-1, "OUTP"), (1, "OUTN")):
        well, riser_x, bar_middle = draw_follower(drawing, sign)
        wells.append(well)
        risers[gate] = (riser_x, bar_middle)
    holes = db.Region()
    for well in wells:
        holes.insert(well.to_itype(layout.dbu))
    extent = holes.bbox().to_dtype(layout.dbu)

    # draw deep n-well and the n-well around both p-wells
    dnwell = extent.enlarged(DNWELL_INSET, DNWELL_INSET)
    drawing.box("dnwell", dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
    nwell = dnwell.enlarged(NWELL_OUTSIDE, NWELL_OUTSIDE)
    drawing.region("nwell", db.Region(nwell.to_itype(layout.dbu)) - holes)

    # tap the n-well ring and the strip between the wells to VDD
    ring_inner = extent.enlarged(TAP_INSET, TAP_INSET)
    inner = (ring_inner.left, ring_inner.bottom, ring_inner.right, ring_inner.top)
    taps = ring_sides(inner, RING)
    taps.append((-RING / 2, inner[1], RING / 2, inner[3]))
    tap_region = db.Region()
    for x0, y0, x1, y1 in taps:
        drawing.box("tap", x0, y0, x1, y1)
        drawing.box("li", x0, y0, x1, y1)
        tap_region.insert(db.DBox(x0, y0, x1, y1).to_itype(layout.dbu))
    drawing.region("nsdm", tap_region.sized(drawing.dbu(0.125)))
    for x0, y0, x1, y1 in taps:
        drawing.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)

    # cover the ring's sides and top with met1, leaving the bottom to the strips
    for x0, y0, x1, y1 in taps[:2] + [taps[3]]:
        drawing.box("met1", x0, y0, x1, y1)
        drawing.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12)

    # draw the sinks below, then fix the block's edges
    sink_ring_outer = (SINK_DIFF / 2 + SINK_RING_SIDE + RING)
    edge = max(sink_ring_outer, nwell.right) + 0.125
    sink_top = nwell.bottom - WELL_TO_SINKS
    base = sink_top - RING - SINK_RING_INNER_Y[1]
    draw_sinks(drawing, base, edge)

    # run the drain rail across the block and tie it to the ring's sides
    drawing.box("met2", -edge, DRAIN_RAIL[0], edge, DRAIN_RAIL[1])
    middle = sum(DRAIN_RAIL) / 2
    for x0, y0, x1, y1 in taps[:2]:
        drawing.cuts("via1", x0 + 0.05, middle - 0.1, x1 - 0.05, middle + 0.1)
    drawing.label("met2", "VDD", -edge + 0.2, middle)

    # run each source rail out to its own edge and down to the sinks
    middle = sum(SOURCE_RAIL) / 2
    for sign, net in ((-1, "IFP"), (1, "IFN")):
        inner_x = sign * (FOLLOWER_INNER + follower_strip(0) - 0.2)
        drawing.box("met2", inner_x, SOURCE_RAIL[0], sign * edge, SOURCE_RAIL[1])
        drawing.label("met2", net, sign * (edge - 0.2), middle)
        low, high = SINK_RAILS[net]
        x = sign * RISER_X
        drawing.box("met3", x - 0.25, base + low, x + 0.25, SOURCE_RAIL[1])
        drawing.cuts("via2", x - 0.2, SOURCE_RAIL[0] + 0.08, x + 0.2, SOURCE_RAIL[1] - 0.08)
        drawing.cuts("via2", x - 0.2, base + low + 0.08, x + 0.2, base + high - 0.08)

    # rise from each gate bar to a pin at the top edge
    for net, (x, bar_middle) in risers.items():
        drawing.box("met2", x - GATE_RISER, bar_middle - 0.155, x + GATE_RISER, nwell.top)
        drawing.label("met2", net, x, nwell.top - 0.2)
    return cell

