# Mixer macro layout

import klayout.db as db

import bias
import if_buffer
import lo_coupling
import load
import quad
import replica
import rf_pair

METAL = {"met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20),
         "met5": (72, 20)}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
STACK = ["met1", "met2", "met3", "met4", "met5"]

# Cut layer, size, spacing and enclosure by the metal below and above, in um
VIA = {
    "met1": ((68, 44), 0.15, 0.17, 0.085, 0.085),
    "met2": ((69, 44), 0.2, 0.2, 0.085, 0.065),
    "met3": ((70, 44), 0.2, 0.2, 0.09, 0.065),
    "met4": ((71, 44), 0.8, 0.8, 0.19, 0.31),
}

# Frame of the macro before it is moved to the origin: the axis of symmetry is
# x = 0 and the top edge is y = 0, in um
LEFT, RIGHT, TOP, BOTTOM = -41.0, 144.0, 0.0, -177.0
RING_WIDTH = 2.0
RING_GAP = 1.0

# Column on the axis, top to bottom
Y_LO = -32.605
Y_QUAD = -41.9
Y_PAIR = -49.9
Y_LOAD = -142.21
Y_BUFFER = -155.255

# Replica beside the pair, bias turned on its side beside the column with its
# gate feeds low on its left edge and its other pins high on its right edge
X_REPLICA, Y_REPLICA = 17.5, -52.9
X_BIAS, Y_BIAS = 132.07, -12.0

# Channel under the pair: the bias feeds of the two gates, then the RF runs
GP_FEED = -100.4
GN_FEED = -101.4
RF_RUN = -102.8
RF_X = 31.0
IF_X = 13.6
OUT_X = 10.0
LO_PIN_X = 13.1

# Verticals beside the replica, and the tracks over the bias that reach them
# from the bias's pins: each pin turns up beside the bias, the highest pin
# first and onto the lowest track
LOBIAS_X, GATEFEED_X, FEED_X, SINKHIGH_X, SINKBIAS_X = 36.0, 37.0, 38.0, 39.0, 40.0
TRACKS = [("SINKBIAS", 133.0, -10.0, SINKBIAS_X), ("SINKHIGH", 134.0, -9.0, SINKHIGH_X),
          ("FEED", 135.0, -8.0, FEED_X), ("GATEFEED", 136.0, -7.0, GATEFEED_X), ("LOBIAS", 137.0, -6.0, LOBIAS_X)]
TRACK_Y = {x: y for _, _, y, x in TRACKS}

# Gate feed columns beside the bias's left edge
# The GN feed crosses the axis in the channel beside GP's, so RFN carries
# about 11 um more feed than RFP.
FEED_COLUMN = {"GP": 42.8, "GN": 41.8}


def snap(value):
    return round(value / 0.005) * 0.005


class Macro:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("mixer")

    def layer(self, name):
        return self.layout.layer(*METAL[name])

    def box(self, name, x1, y1, x2, y2):
        shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(shape)

    def wire(self, name, width, points):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, lower, x1, y1, x2, y2):
        # Fill the box with cuts and cover it with both metals
        layer, size, space, below, above = VIA[lower]
        margin = max(below, above)
        pitch = size + space
        columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-9) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-9) + 1)
        x0 = (x1 + x2 - (columns - 1) * pitch - size) / 2
        y0 = (y1 + y2 - (rows - 1) * pitch - size) / 2
        cut = self.layout.layer(*layer)
        for i in range(columns):
            for j in range(rows):
                x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
                self.cell.shapes(cut).insert(db.DBox(x, y, x + size, y + size))
        upper = STACK[STACK.index(lower) + 1]
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)

    def stack(self, low, high, x, y, half):
        for name in STACK[STACK.index(low):STACK.index(high)]:
            self.via(name, x - half, y - half, x + half, y + half)

    def pin(self, net, name, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.cell.shapes(self.layout.layer(*LABEL[name])).insert(text)


class Leaf:
    """One placed block, with its pins looked up by label."""

    def __init__(self, macro, cell, trans):
        self.cell = cell
        self.trans = trans
        macro.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        layout = macro.layout
        self.shapes = {}
        for name, (number, purpose) in LABEL.items():
            index = layout.find_layer(number, purpose)
            if index is None:
                continue
            region = db.Region(cell.begin_shapes_rec(layout.layer(*METAL[name]))).merged()
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    found = region.interacting(probe)
                    if found.is_empty():
                        raise SystemExit(f"layout: label {shape.text.string} of {cell.name} is on no metal")
                    self.shapes[shape.text.string] = found.bbox().to_dtype(layout.dbu)

    def pin(self, net):
        return self.trans * self.shapes[net]

    def bbox(self):
        return self.trans * self.cell.dbbox()


def place(macro):
    layout = macro.layout
    leaves = {
        "lo": Leaf(macro, lo_coupling.draw(layout), db.DTrans(0.0, Y_LO)),
        "quad": Leaf(macro, quad.draw(layout), db.DTrans(db.DTrans.R270, db.DVector(0.0, Y_QUAD))),
        "pair": Leaf(macro, rf_pair.draw(layout), db.DTrans(db.DTrans.R270, db.DVector(-5.0, Y_PAIR))),
        "replica": Leaf(macro, replica.draw(layout),
                        db.DTrans(db.DTrans.R270, db.DVector(X_REPLICA, Y_REPLICA))),
        "bias": Leaf(macro, bias.draw(layout), db.DTrans(db.DTrans.M135, db.DVector(X_BIAS, Y_BIAS))),
        "load": Leaf(macro, load.draw(layout), db.DTrans(0.0, Y_LOAD)),
        "buffer": Leaf(macro, if_buffer.draw(layout), db.DTrans(db.DTrans.M90, db.DVector(0.0, Y_BUFFER))),
    }
    return leaves


def draw_rings(macro):
    # draw VDD on met4 along the edges and VSS on met3 inside it
    for name, inset in (("met4", 0.0), ("met3", RING_WIDTH + RING_GAP)):
        x1, y1, x2, y2 = LEFT + inset, BOTTOM + inset, RIGHT - inset, TOP - inset
        w = RING_WIDTH
        macro.box(name, x1, y1, x2, y1 + w)
        macro.box(name, x1, y2 - w, x2, y2)
        macro.box(name, x1, y1, x1 + w, y2)
        macro.box(name, x2 - w, y1, x2, y2)
    macro.pin("VDD", "met4", LEFT, -90.0, LEFT + RING_WIDTH, -80.0)
    macro.pin("VDD", "met4", RIGHT - RING_WIDTH, -90.0, RIGHT, -80.0)

    # bring VSS out to the left and right edges under the VDD ring
    inner = RING_WIDTH + RING_GAP
    macro.pin("VSS", "met3", LEFT, -70.0, LEFT + inner + 0.5, -66.0)
    macro.pin("VSS", "met3", RIGHT - inner - 0.5, -70.0, RIGHT, -66.0)


def vss_inner(side):
    return LEFT + RING_WIDTH + RING_GAP + 1.0 if side < 0 else RIGHT - RING_WIDTH - RING_GAP - 1.0


def vdd_inner(side):
    return LEFT + 1.0 if side < 0 else RIGHT - 1.0


def draw_lo(macro, leaves):
    lo, quad_leaf = leaves["lo"], leaves["quad"]
    for sign, pin, plate, gate in ((1, "LOP", "GP", "LOP"), (-1, "LON", "GN", "LON")):
        # bring the LO pin down to its bottom plate
        bottom_plate = lo.pin(pin)
        x = sign * LO_PIN_X
        macro.pin(pin, "met2", x - 0.3, TOP - 1.0, x + 0.3, TOP)
        macro.box("met2", x - 0.3, -7.4, x + 0.3, TOP)
        macro.via("met2", x - 0.3, -7.4, x + 0.3, -6.8)
        macro.box("met3", x - 0.5, bottom_plate.top - 0.6, x + 0.5, -6.8)

        # drop the top plate onto the quad's gate track
        top_plate = lo.pin(plate)
        track = quad_leaf.pin(gate)
        strap = sign * 2.8
        land = Y_QUAD + 4.6
        macro.box("met4", strap - 0.6, land - 0.4, strap + 0.6, top_plate.bottom + 0.5)
        macro.via("met3", strap - 0.3, land - 0.3, strap + 0.3, land + 0.3)
        macro.via("met2", strap - 0.3, land - 0.3, strap + 0.3, land + 0.3)
        inner = track.left if sign > 0 else track.right
        macro.box("met2", inner, land - 0.3, strap + 0.3 * sign, land + 0.3)
        macro.box("met2", track.left, track.top - 0.2, track.right, land)


def draw_quad_outputs(macro, leaves):
    quad_leaf = leaves["quad"]
    outp = quad_leaf.pin("OUTP")
    outn = quad_leaf.pin("OUTN")

    # join both OUTP stripes past their right ends and leave to the right
    for y in (outp.center().y, 2 * Y_QUAD - outp.center().y):
        macro.box("met3", outp.right - 0.2, y - 0.2, 6.0, y + 0.2)
    macro.box("met3", 5.6, Y_QUAD - abs(outp.center().y - Y_QUAD) - 0.2, 6.0,
              Y_QUAD + abs(outp.center().y - Y_QUAD) + 0.2)
    macro.box("met3", 5.6, Y_QUAD - 0.25, OUT_X + 0.6, Y_QUAD + 0.25)

    # join both OUTN stripes past their left ends and leave to the left
    # OUTN's stripes stop 1.3 um short of OUTP's, so its joint sits between them.
    for y in (outn.center().y, 2 * Y_QUAD - outn.center().y):
        macro.box("met3", -4.6, y - 0.2, outn.left + 0.2, y + 0.2)
    macro.box("met3", -4.6, Y_QUAD - abs(outn.center().y - Y_QUAD) - 0.2, -4.2,
              Y_QUAD + abs(outn.center().y - Y_QUAD) + 0.2)
    macro.box("met3", -OUT_X - 0.6, Y_QUAD - 0.25, -4.2, Y_QUAD + 0.25)

    # run both outputs down past the pair onto the load's plates
    plate_top = leaves["load"].pin("OUTP").bottom + 23.0
    for sign in (1, -1):
        x = sign * OUT_X
        macro.via("met3", x - 0.6, Y_QUAD - 0.25, x + 0.6, Y_QUAD + 0.35)
        macro.box("met4", x - 0.6, plate_top, x + 0.6, Y_QUAD + 0.35)

    # drop from each plate to its follower's gate
    for net in ("OUTP", "OUTN"):
        gate = leaves["buffer"].pin(net)
        x = gate.center().x
        landing = gate.top - 0.5
        macro.via("met2", gate.left, landing - 0.3, gate.right, landing + 0.3)
        macro.box("met3", gate.left, landing - 0.3, gate.right, landing + 1.6)
        macro.via("met3", x - 0.3, landing + 1.0, x + 0.3, landing + 1.6)
        macro.box("met4", x - 0.5, landing + 1.0, x + 0.5, Y_LOAD + 1.0)


def draw_pair(macro, leaves):
    pair, quad_leaf = leaves["pair"], leaves["quad"]

    # raise the pair's drains to the quad's source tracks
    jog = Y_QUAD - 4.9
    for drain, source in (("DP", "SP"), ("DN", "SN")):
        rail = pair.pin(drain)
        track = quad_leaf.pin(source)
        macro.box("met2", track.left, jog - 0.4, track.right, track.bottom + 0.2)
        macro.box("met2", min(track.left, rail.left), jog - 0.4, max(track.right, rail.right), jog + 0.4)
        macro.box("met2", rail.left, rail.top - 0.2, rail.right, jog)

    # take the gates down from their rails' bottom ends into the channel
    for gate in ("GP", "GN"):
        rail = pair.pin(gate)
        macro.via("met2", rail.left, rail.bottom + 0.1, rail.right, rail.bottom + 0.9)
        macro.box("met3", rail.left, RF_RUN - 0.4, rail.right, rail.bottom + 0.9)
        feed = GP_FEED if gate == "GP" else GN_FEED
        macro.via("met2", rail.left, feed - 0.25, rail.right, feed + 0.25)

    # run the RF out to its pins at the bottom edge
    for sign, net, gate in ((1, "RFP", "GP"), (-1, "RFN", "GN")):
        rail = pair.pin(gate)
        inner = rail.left if sign > 0 else rail.right
        macro.box("met3", inner, RF_RUN - 0.4, sign * (RF_X + 0.3), RF_RUN + 0.4)
        macro.via("met2", sign * RF_X - 0.3, RF_RUN - 0.4, sign * RF_X + 0.3, RF_RUN + 0.4)
        macro.box("met2", sign * RF_X - 0.3, BOTTOM, sign * RF_X + 0.3, RF_RUN)
        macro.pin(net, "met2", sign * RF_X - 0.3, BOTTOM, sign * RF_X + 0.3, BOTTOM + 1.0)

    # lift the source return from the bottom bar to met5 and run it down the axis
    bar = pair.pin("VSSRF").bottom
    macro.via("met2", -0.7, bar, 0.7, bar + 0.5)
    macro.box("met3", -0.7, bar - 0.9, 0.7, bar + 0.5)
    macro.via("met3", -0.7, bar - 0.9, 0.7, bar - 0.4)
    macro.box("met4", -0.8, bar - 2.45, 0.8, bar - 0.4)
    macro.via("met4", -0.8, bar - 2.45, 0.8, bar - 0.75)
    macro.box("met5", -0.8, BOTTOM, 0.8, bar - 0.75)
    macro.pin("VSSRF", "met5", -0.8, BOTTOM, 0.8, BOTTOM + 2.0)

    # tie the n-well ring's bottom pad to the left VDD ring
    pad_y = bar + 0.25
    macro.box("met1", -9.8, pad_y - 0.2, 0.0, pad_y + 0.2)
    macro.via("met1", -9.8, pad_y - 0.2, -9.2, pad_y + 0.2)
    macro.box("met2", vdd_inner(-1) - 0.3, pad_y - 0.2, -9.2, pad_y + 0.2)
    vdd_tap(macro, vdd_inner(-1), pad_y, "met2")


def vdd_tap(macro, x, y, low):
    # Rise from a strap under both rings to the VDD ring
    macro.stack(low, "met4", x, y, half=0.3)


def vss_tap(macro, x, y, low):
    # Rise from a strap to the VSS ring
    macro.stack(low, "met3", x, y, half=0.3)


def draw_feeds(macro, leaves):
    bias_leaf = leaves["bias"]

    # run each gate feed up its own column and along its own track to its gate's rail
    pair = leaves["pair"]
    for net, track in (("GP", GP_FEED), ("GN", GN_FEED)):
        stub = bias_leaf.pin(net)
        y = stub.center().y
        x = FEED_COLUMN[net]
        end = pair.pin(net).left
        macro.box("met1", x - 0.25, y - 0.2, stub.left + 0.3, y + 0.2)
        macro.via("met1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        macro.box("met2", x - 0.25, y, x + 0.25, track + 0.25)
        macro.box("met2", end, track - 0.25, x + 0.25, track + 0.25)


def draw_bias_tracks(macro, leaves):
    bias_leaf, replica_leaf = leaves["bias"], leaves["replica"]
    for net, turn, track, x in TRACKS:
        stub = bias_leaf.pin(net)
        y = stub.center().y
        macro.box("met1", stub.right - 0.3, y - 0.2, turn + 0.2, y + 0.2)
        macro.via("met1", turn - 0.2, y - 0.2, turn + 0.2, y + 0.2)
        macro.wire("met2", 0.4, [(turn, y), (turn, track), (x, track), (x, track - 0.2)])

    # branch LOBIAS to the LO coupling's bus
    bus = leaves["lo"].pin("LOBIAS")
    bus_y = Y_LO + sum(lo_coupling.BUS) / 2000
    bus_x = bus.right - 0.45
    macro.via("met1", bus_x - 0.2, bus_y - 0.2, bus_x + 0.2, bus_y + 0.2)
    macro.via("met2", bus_x - 0.2, bus_y - 0.2, bus_x + 0.2, bus_y + 0.2)
    macro.box("met3", bus_x - 0.2, bus_y - 0.2, LOBIAS_X + 0.2, bus_y + 0.2)
    macro.via("met2", LOBIAS_X - 0.2, bus_y - 0.2, LOBIAS_X + 0.2, bus_y + 0.2)

    # cross the bundle on met3 to the replica's pins
    for net, x in (("LOBIAS", LOBIAS_X), ("GATEFEED", GATEFEED_X), ("FEED", FEED_X)):
        stub = replica_leaf.pin(net)
        y = stub.center().y
        macro.box("met2", x - 0.2, y - 0.2, x + 0.2, TRACK_Y[x])
        macro.via("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        macro.box("met3", stub.right - 0.6, y - 0.2, x + 0.2, y + 0.2)
        macro.via("met2", stub.right - 0.6, y - 0.2, stub.right - 0.05, y + 0.2)


def draw_sinks(macro, leaves):
    buffer_leaf = leaves["buffer"]
    turn = -95.0
    for net, x, run, drop in (("SINKHIGH", SINKHIGH_X, Y_BUFFER - 4.0, 10.0),
                              ("SINKBIAS", SINKBIAS_X, Y_BUFFER - 5.0, 11.0)):
        macro.box("met2", x - 0.2, turn - 0.2, x + 0.2, TRACK_Y[x])
        macro.via("met2", x - 0.2, turn - 0.2, x + 0.2, turn + 0.2)
        macro.wire("met3", 0.4, [(x, turn), (x, run), (drop, run)])
        rail = buffer_leaf.pin(net)
        rail_y = rail.center().y
        macro.wire("met3", 0.4, [(drop, run), (drop, rail_y)])
        macro.via("met2", drop - 0.2, rail.bottom, drop + 0.2, rail.top)


def draw_if_pins(macro, leaves):
    buffer_leaf = leaves["buffer"]
    for sign, net in ((1, "IFP"), (-1, "IFN")):
        rail = buffer_leaf.pin(net)
        edge = rail.right if sign > 0 else rail.left
        x = sign * IF_X
        macro.box("met2", edge - 0.1 * sign, rail.bottom, x + 0.3 * sign, rail.top)
        macro.box("met2", x - 0.3, BOTTOM, x + 0.3, rail.top)
        macro.pin(net, "met2", x - 0.3, BOTTOM, x + 0.3, BOTTOM + 1.0)


def draw_supplies(macro, leaves):
    lo, quad_leaf = leaves["lo"], leaves["quad"]

    # tie the LO coupling's ring to the VSS ring at the top
    ring_top = lo.bbox().top - 0.125
    for x in (-20.0, 20.0, -28.0, 28.0):
        macro.via("met1", x - 0.4, ring_top - 0.4, x + 0.4, ring_top)
        macro.via("met2", x - 0.4, ring_top - 0.4, x + 0.4, ring_top)
        macro.box("met3", x - 0.4, ring_top - 0.4, x + 0.4, TOP - RING_WIDTH - RING_GAP - 0.5)

    # tie the quad's ring up to the LO coupling's ring
    quad_top = quad_leaf.bbox().top - 0.125
    lo_bottom = lo.bbox().bottom + 0.125
    for sign in (1, -1):
        macro.box("met1", sign * 5.4, quad_top - 0.3, sign * 6.4, lo_bottom + 0.3)

    # take the bias's supply pins to the rings and its reference and range to the right edge
    bias_leaf = leaves["bias"]
    for net in ("IREF", "RANGE"):
        stub = bias_leaf.pin(net)
        y = stub.center().y
        macro.box("met1", stub.right - 0.3, y - 0.2, 138.5, y + 0.2)
        macro.via("met1", 138.1, y - 0.2, 138.5, y + 0.2)
        macro.box("met2", 138.1, y - 0.2, RIGHT, y + 0.2)
        macro.pin(net, "met2", RIGHT - 1.0, y - 0.2, RIGHT, y + 0.2)
    stub = bias_leaf.pin("VDD")
    y = stub.center().y
    macro.box("met1", stub.right - 0.3, y - 0.2, vdd_inner(1), y + 0.2)
    vdd_tap(macro, vdd_inner(1), y, "met1")
    stub = bias_leaf.pin("VSS")
    y = stub.center().y
    macro.box("met1", stub.right - 0.3, y - 0.2, vss_inner(1), y + 0.2)
    vss_tap(macro, vss_inner(1), y, "met1")

    # tie the replica's n-well ring to the VDD ring over the top and its substrate ring to the load's
    replica_leaf = leaves["replica"]
    stub = replica_leaf.pin("VDD")
    x = stub.center().x
    macro.via("met2", x - 0.25, stub.top - 0.6, x + 0.25, stub.top)
    macro.via("met3", x - 0.3, stub.top - 0.6, x + 0.3, stub.top)
    macro.wire("met4", 1.2, [(x, stub.top - 0.3), (33.0, stub.top - 0.3), (33.0, TOP - 1.0)])
    replica_bottom = replica_leaf.bbox().bottom + 0.125
    load_top = leaves["load"].bbox().top - 0.125
    macro.box("met1", 19.5, load_top - 0.3, 20.5, replica_bottom + 0.3)

    # tie the load's VDD plate and substrate ring to the left rings, since bias fills the right
    load_leaf = leaves["load"]
    plate = load_leaf.pin("VDD")
    ring = load_leaf.bbox()
    y = Y_LOAD + 11.0
    macro.box("met3", -33.4, y - 1.0, plate.left + 0.3, y + 1.0)
    macro.via("met3", -34.2, y - 1.0, -32.6, y + 1.0)
    macro.box("met4", vdd_inner(-1), y - 1.0, -33.0, y + 1.0)
    y = Y_LOAD + 20.0
    macro.box("met1", vss_inner(-1), y - 0.5, ring.left + 0.425, y + 0.5)
    vss_tap(macro, vss_inner(-1), y, "met1")

    # tie the buffer's VDD rail and sink ring to the rings on both sides
    buffer_leaf = leaves["buffer"]
    rail = buffer_leaf.pin("VDD")
    y = rail.center().y
    for sign in (1, -1):
        end = rail.right if sign > 0 else rail.left
        macro.via("met2", end - 0.7 * sign, rail.bottom, end + 0.1 * sign, rail.top)
        macro.box("met3", end - 0.7 * sign, y - 0.2, sign * 17.0, y + 0.2)
        macro.via("met3", sign * 17.0 - 0.4, y - 0.4, sign * 17.0 + 0.4, y + 0.4)
        macro.box("met4", sign * 17.0, y - 0.4, vdd_inner(sign), y + 0.4)
        ring_y = Y_BUFFER - 10.0
        edge = buffer_leaf.pin("VSS").right if sign > 0 else buffer_leaf.pin("VSS").left
        macro.box("met1", edge - 0.3 * sign, ring_y - 0.5, vss_inner(sign), ring_y + 0.5)
        vss_tap(macro, vss_inner(sign), ring_y, "met1")


def draw(layout):
    macro = Macro(layout)
    leaves = place(macro)
    draw_rings(macro)
    draw_lo(macro, leaves)
    draw_quad_outputs(macro, leaves)
    draw_pair(macro, leaves)
    draw_feeds(macro, leaves)
    draw_bias_tracks(macro, leaves)
    draw_sinks(macro, leaves)
    draw_if_pins(macro, leaves)
    draw_supplies(macro, leaves)

    # move the lower left corner to the origin
    macro.cell.transform(db.DTrans(-LEFT, -BOTTOM))
    return macro.cell
