# DTMOS replica layout

import klayout.db as db

import rf_pair
from rf_pair import (
    BAR_CENTER, BAR_GAP, BAR_HEIGHT, DNWELL_INSET, FINGER_WIDTH, NWELL_OUTSIDE,
    PITCH, RING, RING_END, RING_SIDE, STRIP, WELL_MARGIN, box, cut_row, cuts, via1,
)

LAYERS = dict(rf_pair.LAYERS, polyres=(66, 13), rpm=(86, 20))

# Replica, the pair's fingers drawn drain-source-drain, in um
# The one source strip lies between the fingers, so its only edges away from
# a gate are its two 0.29 um ends, in the pair's proportion to its area.
FINGERS = 2
DIFF_WIDTH = FINGERS * PITCH + STRIP
SOURCE_STRIPS = (1,)
DRAIN_STRIPS = (0, 2)
CONTACT_CUTS = 3
GATE_PAD_X = DIFF_WIDTH - 0.02

# Cascode, two 3 um fingers source-drain-source
CASCODE_WIDTH = 3.0
CASCODE_LENGTH = 0.15
CASCODE_PITCH = CASCODE_LENGTH + STRIP
CASCODE_DIFF = 2 * CASCODE_PITCH + STRIP
CASCODE_X = 6.0
CASCODE_Y = 8.0
LOBIAS_PAD_X = 1.55

# Feed chain of res_high_po units, w 0.35 um, l 21.3 um
FEED_UNITS = 21
UNIT_WIDTH = 0.35
UNIT_BODY = 21.3
UNIT_HEAD = 2.08
UNIT_LENGTH = 2 * UNIT_HEAD + UNIT_BODY
UNIT_PITCH = 0.8

# Substrate taps and routing
SEPARATOR_X = CASCODE_X + 2.5
CHAIN_X = SEPARATOR_X + RING + 1.2
CHAIN_Y = FINGER_WIDTH - BAR_CENTER - UNIT_WIDTH / 2
DRAIN_BAND = (13.6, 14.0)
FEED_VIA_Y = 12.8
RING_WIDTH = 0.48
RING_MARGIN = 1.0


def layer_map(layout):
    return {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def strip_center(j, pitch=PITCH):
    return STRIP / 2 + j * pitch


def pad(cell, layers, name, x, y, half=0.16):
    box(cell, layers[name], x - half, y - half, x + half, y + half)


def mcon(cell, layers, x, y):
    box(cell, layers["mcon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def draw_device(layout, layers):
    cell = layout.create_cell("replica_device")

    rf_pair.draw_gates(cell, layers, FINGERS, DIFF_WIDTH)

    # Add the gate pad on the lower bar
    y = FINGER_WIDTH - BAR_CENTER
    box(cell, layers["li"], DIFF_WIDTH - 0.3, y - 0.125, GATE_PAD_X + 0.17, y + 0.125)
    mcon(cell, layers, GATE_PAD_X, y)
    pad(cell, layers, "met1", GATE_PAD_X, y, 0.145)

    # Draw drain and source strips
    # Drains are contacted at the top and sources at the bottom, so their
    # metal never crosses.
    span = CONTACT_CUTS * 0.36 - 0.19
    for j in range(FINGERS + 1):
        x = strip_center(j)
        cuts(cell, layers["licon"], "licon", x, 0.12, FINGER_WIDTH - 0.12, 0.34)
        box(cell, layers["li"], x - 0.085, 0.075, x + 0.085, FINGER_WIDTH - 0.075)
        if j in SOURCE_STRIPS:
            cuts(cell, layers["mcon"], "mcon", x, 0.235, 0.235 + span, 0.36)
        else:
            cuts(cell, layers["mcon"], "mcon", x, FINGER_WIDTH - 0.235 - span, FINGER_WIDTH - 0.235, 0.36)

    # Draw body tap ring
    rf_pair.draw_tap_ring(cell, layers, layout.dbu, DIFF_WIDTH)
    return cell


def draw_cascode(layout, layers):
    cell = layout.create_cell("replica_cascode")

    # Draw diffusion, fingers and gate bar
    box(cell, layers["diff"], 0, 0, CASCODE_DIFF, CASCODE_WIDTH)
    box(cell, layers["nsdm"], -0.125, -0.125, CASCODE_DIFF + 0.125, CASCODE_WIDTH + 0.125)
    bar_low = CASCODE_WIDTH + BAR_GAP
    centers = []
    for i in range(2):
        x = STRIP + i * CASCODE_PITCH
        box(cell, layers["poly"], x, -0.13, x + CASCODE_LENGTH, bar_low)
        centers.append(x + CASCODE_LENGTH / 2)
    box(cell, layers["poly"], 0, bar_low, CASCODE_DIFF, bar_low + BAR_HEIGHT)

    # Contact the gate bar and add the LOBIAS pad
    y = bar_low + BAR_HEIGHT / 2
    for x in centers:
        box(cell, layers["licon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, layers["npc"], centers[0] - 0.185, y - 0.185, centers[-1] + 0.185, y + 0.185)
    box(cell, layers["li"], 0.2, y - 0.125, LOBIAS_PAD_X + 0.17, y + 0.125)
    mcon(cell, layers, LOBIAS_PAD_X, y)
    pad(cell, layers, "met1", LOBIAS_PAD_X, y)
    via1(cell, layers, LOBIAS_PAD_X, y)

    # Draw strips, the outer sources joined below the diffusion
    for j in range(3):
        x = strip_center(j, CASCODE_PITCH)
        cuts(cell, layers["licon"], "licon", x, 0.12, CASCODE_WIDTH - 0.12, 0.34)
        low = -0.6 if j != 1 else 0.075
        box(cell, layers["li"], x - 0.085, low, x + 0.085, CASCODE_WIDTH - 0.075)
        if j < 2:
            cuts(cell, layers["mcon"], "mcon", x, 0.235, CASCODE_WIDTH - 0.235, 0.36)
    box(cell, layers["li"], strip_center(0) - 0.085, -0.6, strip_center(2, CASCODE_PITCH) + 0.085, -0.35)
    return cell


def chain_exit(units):
    # Unit k runs left to right when k is even; the chain ends where the last unit does
    return UNIT_LENGTH - UNIT_HEAD / 2 if (units - 1) % 2 == 0 else UNIT_HEAD / 2


def draw_chain(layout, layers, units):
    cell = layout.create_cell("replica_chain")

    # Draw units with one 0.19 x 2.0 um contact slot in each head
    for k in range(units):
        y = k * UNIT_PITCH
        box(cell, layers["poly"], 0, y, UNIT_LENGTH, y + UNIT_WIDTH)
        box(cell, layers["polyres"], UNIT_HEAD, y, UNIT_HEAD + UNIT_BODY, y + UNIT_WIDTH)
        box(cell, layers["licon"], 0.08, y + 0.08, UNIT_HEAD, y + 0.27)
        box(cell, layers["licon"], UNIT_HEAD + UNIT_BODY, y + 0.08, UNIT_LENGTH - 0.08, y + 0.27)

    # Cover each head, joining unit k to k + 1 at alternate ends
    heads = {(k, side) for k in range(units) for side in (0, 1)}
    for k in range(units - 1):
        side = 1 if k % 2 == 0 else 0
        heads -= {(k, side), (k + 1, side)}
        x1, x2 = (UNIT_HEAD + UNIT_BODY - 0.08, UNIT_LENGTH) if side else (0, UNIT_HEAD + 0.08)
        box(cell, layers["li"], x1, k * UNIT_PITCH, x2, (k + 1) * UNIT_PITCH + UNIT_WIDTH)
    for k, side in heads:
        x1, x2 = (UNIT_HEAD + UNIT_BODY - 0.08, UNIT_LENGTH) if side else (0, UNIT_HEAD + 0.08)
        box(cell, layers["li"], x1, k * UNIT_PITCH, x2, k * UNIT_PITCH + UNIT_WIDTH)

    # Add resistor implants over the whole chain
    top = (units - 1) * UNIT_PITCH + UNIT_WIDTH
    for name, margin in (("npc", 0.095), ("psdm", 0.11), ("rpm", 0.2)):
        box(cell, layers[name], -margin, -margin, UNIT_LENGTH + margin, top + margin)
    return cell


def draw_isolation(top, layers, dbu):
    # Cut the replica's p-well out of the n-well
    margin = RING_SIDE + RING + WELL_MARGIN
    well_end = RING_END + RING + WELL_MARGIN
    hole = db.DBox(-margin, -well_end, DIFF_WIDTH + margin, FINGER_WIDTH + well_end)

    # Draw deep n-well and n-well
    dnwell = hole.enlarged(DNWELL_INSET, DNWELL_INSET)
    box(top, layers["dnwell"], dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
    nwell = db.Region(dnwell.enlarged(NWELL_OUTSIDE, NWELL_OUTSIDE).to_itype(dbu)) - db.Region(hole.to_itype(dbu))
    top.shapes(layers["nwell"]).insert(nwell)

    # Tap the n-well ring to VDD
    middle = rf_pair.tap_nwell_ring(top, layers, dbu, hole)

    # Add the VDD pad on the left side
    center = FINGER_WIDTH / 2
    x = middle[0]
    cuts(top, layers["mcon"], "mcon", x, center - 1.0, center + 1.0, 0.36)
    box(top, layers["met1"], x - 0.145, center - 1.06, x + 0.145, center + 1.06)
    via1(top, layers, x, center)
    return x, center


def draw_substrate_ring(top, layers, dbu, extent, separator):
    inner = extent
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    taps = db.Region()
    for x1, y1, x2, y2 in sides:
        for name in ("tap", "li", "met1"):
            box(top, layers[name], x1, y1, x2, y2)
        taps.insert(db.DBox(x1, y1, x2, y2).to_itype(dbu))
    for y in ((outer.bottom + inner.bottom) / 2, (outer.top + inner.top) / 2):
        cut_row(top, layers["licon"], "licon", y, outer.left + 0.12, outer.right - 0.12, 0.34)
        cut_row(top, layers["mcon"], "mcon", y, outer.left + 0.12, outer.right - 0.12, 0.36)
    for x in ((outer.left + inner.left) / 2, (outer.right + inner.right) / 2):
        cuts(top, layers["licon"], "licon", x, inner.bottom + 0.12, inner.top - 0.12, 0.34)
        cuts(top, layers["mcon"], "mcon", x, inner.bottom + 0.12, inner.top - 0.12, 0.36)

    # Run a tap strip between the cascode and the chain
    strip = (separator, inner.bottom, separator + RING, inner.top)
    box(top, layers["tap"], *strip)
    box(top, layers["li"], *strip)
    taps.insert(db.DBox(*strip).to_itype(dbu))
    cuts(top, layers["licon"], "licon", separator + RING / 2, inner.bottom + 0.12, inner.top - 0.12, 0.34)
    top.shapes(layers["psdm"]).insert(taps.sized(int(round(0.125 / dbu))))
    return outer


def draw(layout, units=FEED_UNITS):
    layers = layer_map(layout)
    dbu = layout.dbu
    top = layout.create_cell("replica")

    # Place the replica, its cascode and its feed chain
    device = draw_device(layout, layers)
    cascode = draw_cascode(layout, layers)
    chain = draw_chain(layout, layers, units)
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(0, 0)))
    top.insert(db.DCellInstArray(cascode.cell_index(), db.DTrans(CASCODE_X, CASCODE_Y)))
    top.insert(db.DCellInstArray(chain.cell_index(), db.DTrans(CHAIN_X, CHAIN_Y)))

    # Strap the p-well tap to the replica gate
    # This strap makes the replica a DTMOS device like each pair device.
    for y in (BAR_CENTER, FINGER_WIDTH - BAR_CENTER):
        box(top, layers["li"], -RING_SIDE - 0.1, y - 0.125, 0.3, y + 0.125)
        box(top, layers["li"], DIFF_WIDTH - 0.3, y - 0.125, DIFF_WIDTH + RING_SIDE + 0.1, y + 0.125)

    # Isolate the replica's p-well
    vdd_x, vdd_y = draw_isolation(top, layers, dbu)

    # Join both replica drains to the cascode source
    span = CONTACT_CUTS * 0.36 - 0.19
    drain_low = FINGER_WIDTH - 0.235 - span - 0.06
    for j in DRAIN_STRIPS:
        x = strip_center(j)
        box(top, layers["met1"], x - 0.13, drain_low, x + 0.13, DRAIN_BAND[1])
    rdrain = CASCODE_X + strip_center(0, CASCODE_PITCH)
    box(top, layers["met1"], strip_center(DRAIN_STRIPS[0]) - 0.13, DRAIN_BAND[0], rdrain + 0.13, DRAIN_BAND[1])
    box(top, layers["met1"], rdrain - 0.13, CASCODE_Y + 0.175, rdrain + 0.13, DRAIN_BAND[1])

    # Bring FEED from the cascode drain up to metal 2
    feed = CASCODE_X + strip_center(1, CASCODE_PITCH)
    box(top, layers["met1"], feed - 0.13, CASCODE_Y + 0.175, feed + 0.13, FEED_VIA_Y + 0.16)
    via1(top, layers, feed, FEED_VIA_Y)

    # Run the replica gate to the chain's first unit
    gate_y = FINGER_WIDTH - BAR_CENTER
    first_head = CHAIN_X + UNIT_HEAD / 2
    box(top, layers["met1"], GATE_PAD_X - 0.145, gate_y - 0.145, first_head + 0.3, gate_y + 0.145)
    mcon(top, layers, first_head, gate_y)

    # Contact the chain's last unit for GATEFEED
    exit_x = CHAIN_X + chain_exit(units)
    exit_y = CHAIN_Y + (units - 1) * UNIT_PITCH + UNIT_WIDTH / 2
    mcon(top, layers, exit_x, exit_y)
    box(top, layers["met1"], exit_x - 0.3, exit_y - 0.145, exit_x + 0.3, exit_y + 0.145)
    via1(top, layers, exit_x, exit_y)

    # Surround the block with VSS substrate taps
    extent = top.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    edge = draw_substrate_ring(top, layers, dbu, extent, SEPARATOR_X)

    # Join the replica's source strips and drop them to the VSS ring
    first, last = strip_center(SOURCE_STRIPS[0]), strip_center(SOURCE_STRIPS[-1])
    box(top, layers["met1"], first - 0.13, 0.175, last + 0.13, 0.235 + span + 0.06)
    box(top, layers["met1"], first - 0.13, extent.bottom - 0.2, first + 0.13, 0.235 + span + 0.06)

    # Run every other port out to the block's edge on metal 2
    lobias_x = CASCODE_X + LOBIAS_PAD_X
    lobias_y = CASCODE_Y + CASCODE_WIDTH + BAR_GAP + BAR_HEIGHT / 2
    pins = [
        ("FEED", feed, FEED_VIA_Y),
        ("LOBIAS", lobias_x, lobias_y),
        ("GATEFEED", exit_x, exit_y),
    ]
    for name, x, y in pins:
        box(top, layers["met2"], x - 0.16, y - 0.16, x + 0.16, edge.top)
        top.shapes(layers["met2_label"]).insert(db.DText(name, db.DTrans(x, edge.top - 0.2)))
    box(top, layers["met2"], edge.left, vdd_y - 0.16, vdd_x + 0.16, vdd_y + 0.16)
    top.shapes(layers["met2_label"]).insert(db.DText("VDD", db.DTrans(edge.left + 0.2, vdd_y)))
    top.shapes(layers["met1_label"]).insert(db.DText("VSS", db.DTrans(edge.center().x, edge.bottom + 0.24)))
    return top

