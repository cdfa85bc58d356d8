# DTMOS RF pair layout

import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

# Device, in um
FINGERS = 16
FINGER_WIDTH = 10.0
LENGTH = 0.3
STRIP = 0.29
PITCH = LENGTH + STRIP
DIFF_WIDTH = FINGERS * PITCH + STRIP

# Gate bar and dummies
BAR_GAP = 0.3
BAR_HEIGHT = 0.33
BAR_CENTER = FINGER_WIDTH + BAR_GAP + BAR_HEIGHT / 2
DUMMY_GAP = 0.08

# Body tap ring around each unit
RING = 0.41
RING_SIDE = DUMMY_GAP + LENGTH + 0.06
RING_END = BAR_GAP + BAR_HEIGHT + 0.17
WELL_MARGIN = 0.13

# Isolation: n-well strips and ring, deep n-well
STRIP_WELL = 1.27
TAP_INSET = 0.545
DNWELL_INSET = 1.5
NWELL_OUTSIDE = 0.4

# Rails above a unit, mirrored below; (bottom, top) in unit coordinates
GATE_RAIL = (BAR_CENTER - 0.25, BAR_CENTER + 0.25)
SOURCE_RAIL = (11.3, 11.8)
DRAIN_RAIL = (12.4, 12.9)
DRAIN_CUTS = 3
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, layer, name, x_center, y1, y2, pitch):
    # Center as many cuts as fit between y1 and y2
    size = CUT[name]
    count = int((y2 - y1 + pitch - size) / pitch + 1e-9)
    start = (y1 + y2) / 2 - (count * pitch - (pitch - size)) / 2
    for k in range(count):
        y = start + k * pitch
        box(cell, layer, x_center - size / 2, y, x_center + size / 2, y + size)


def cut_row(cell, layer, name, y_center, x1, x2, pitch):
    # Center as many cuts as fit between x1 and x2
    size = CUT[name]
    count = int((x2 - x1 + pitch - size) / pitch + 1e-9)
    start = (x1 + x2) / 2 - (count * pitch - (pitch - size)) / 2
    for k in range(count):
        x = start + k * pitch
        box(cell, layer, x, y_center - size / 2, x + size, y_center + size / 2)


def via1(cell, layers, x, y):
    box(cell, layers["via1"], x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def strip_center(j):
    return STRIP / 2 + j * PITCH


def draw_gates(cell, layers, fingers, diff_width):
    # Draw diffusion and implant
    box(cell, layers["diff"], 0, 0, diff_width, FINGER_WIDTH)
    box(cell, layers["nsdm"], -0.125, -0.125, diff_width + 0.125, FINGER_WIDTH + 0.125)

    # Draw fingers, end dummies and gate bars
    # The end dummies are poly only, tied to the bars, so they add no
    # junction on the sources.
    bar_low = FINGER_WIDTH + BAR_GAP
    dummy_left = -DUMMY_GAP - LENGTH
    dummy_right = diff_width + DUMMY_GAP + LENGTH
    for i in range(fingers):
        x = STRIP + i * PITCH
        box(cell, layers["poly"], x, -BAR_GAP, x + LENGTH, bar_low)
    for x in (dummy_left, diff_width + DUMMY_GAP):
        box(cell, layers["poly"], x, -BAR_GAP, x + LENGTH, bar_low)
    for y in (bar_low, -BAR_GAP - BAR_HEIGHT):
        box(cell, layers["poly"], dummy_left, y, dummy_right, y + BAR_HEIGHT)

    # Contact both gate bars
    first = STRIP + LENGTH / 2
    last = STRIP + (fingers - 1) * PITCH + LENGTH / 2
    for y in (BAR_CENTER, FINGER_WIDTH - BAR_CENTER):
        for i in range(fingers):
            x = STRIP + i * PITCH + LENGTH / 2
            box(cell, layers["licon"], x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        box(cell, layers["npc"], first - 0.185, y - 0.185, last + 0.185, y + 0.185)
        box(cell, layers["li"], 0.2, y - 0.125, diff_width - 0.2, y + 0.125)


def draw_tap_ring(cell, layers, dbu, diff_width):
    # Draw the body tap ring around one diffusion
    inner = (-RING_SIDE, -RING_END, diff_width + RING_SIDE, FINGER_WIDTH + RING_END)
    outer = (inner[0] - RING, inner[1] - RING, inner[2] + RING, inner[3] + RING)
    sides = [
        (outer[0], outer[1], inner[0], outer[3]),
        (inner[2], outer[1], outer[2], outer[3]),
        (inner[0], outer[1], inner[2], inner[1]),
        (inner[0], inner[3], inner[2], outer[3]),
    ]
    for side in sides:
        box(cell, layers["tap"], *side)
        box(cell, layers["li"], *side)
    region = db.Region(db.DBox(*outer).to_itype(dbu)) - db.Region(db.DBox(*inner).to_itype(dbu))
    cell.shapes(layers["psdm"]).insert(region.sized(int(round(0.125 / dbu))))
    middle_x = (outer[0] + inner[0]) / 2
    middle_y = (outer[1] + inner[1]) / 2
    for x in (middle_x, diff_width - middle_x):
        cuts(cell, layers["licon"], "licon", x, outer[1] + 0.06, outer[3] - 0.06, 0.34)
    for y in (middle_y, FINGER_WIDTH - middle_y):
        cut_row(cell, layers["licon"], "licon", y, inner[0] + 0.12, inner[2] - 0.12, 0.34)


def draw_unit(layout, layers):
    unit = layout.create_cell("rf_pair_unit")
    draw_gates(unit, layers, FINGERS, DIFF_WIDTH)

    # Draw source and drain strips
    # Drains reach up to the drain rail and sources down to the mirrored
    # source rail, so every strip crosses at most one rail of another net.
    # Drain metal covers only the top contacts and local interconnect carries
    # the current along the finger, to keep coupling off the drain.
    drain_via = sum(DRAIN_RAIL) / 2
    source_via = FINGER_WIDTH - sum(SOURCE_RAIL) / 2
    for j in range(FINGERS + 1):
        x = strip_center(j)
        cuts(unit, layers["licon"], "licon", x, 0.12, FINGER_WIDTH - 0.12, 0.34)
        box(unit, layers["li"], x - 0.085, 0.075, x + 0.085, FINGER_WIDTH - 0.075)
        if j % 2:
            low = FINGER_WIDTH - 0.235 - DRAIN_CUTS * 0.36 + 0.19
            cuts(unit, layers["mcon"], "mcon", x, low, FINGER_WIDTH - 0.235, 0.36)
            box(unit, layers["met1"], x - 0.13, low - 0.06, x + 0.13, drain_via + 0.16)
            via1(unit, layers, x, drain_via)
        else:
            cuts(unit, layers["mcon"], "mcon", x, 0.235, FINGER_WIDTH - 0.235, 0.36)
            box(unit, layers["met1"], x - 0.13, source_via - 0.16, x + 0.13, FINGER_WIDTH - 0.175)
            via1(unit, layers, x, source_via)

    # Add gate pads between drain strips
    for j in range(2, FINGERS, 2):
        x = strip_center(j)
        box(unit, layers["mcon"], x - 0.085, BAR_CENTER - 0.085, x + 0.085, BAR_CENTER + 0.085)
        box(unit, layers["met1"], x - 0.16, BAR_CENTER - 0.16, x + 0.16, BAR_CENTER + 0.16)
        via1(unit, layers, x, BAR_CENTER)

    draw_tap_ring(unit, layers, layout.dbu, DIFF_WIDTH)
    return unit


def strap_taps(cell, layers, origins):
    for x in origins:
        for y in (BAR_CENTER, FINGER_WIDTH - BAR_CENTER):
            box(cell, layers["li"], x - RING_SIDE - 0.1, y - 0.125, x + 0.3, y + 0.125)
            box(cell, layers["li"], x + DIFF_WIDTH - 0.3, y - 0.125, x + DIFF_WIDTH + RING_SIDE + 0.1, y + 0.125)


def mirror(y1, y2):
    return FINGER_WIDTH - y2, FINGER_WIDTH - y1


def tap_nwell_ring(cell, layers, dbu, extent, separators=()):
    # Draw the n-tap ring around the p-wells and the n-tap strips between them, and return the ring's
    # left and right middles, where the VDD pads go
    ring_inner = extent.enlarged(TAP_INSET, TAP_INSET)
    ring_outer = ring_inner.enlarged(RING, RING)
    middle = (ring_inner.left + ring_outer.left) / 2, (ring_inner.right + ring_outer.right) / 2
    taps = [
        (ring_outer.left, ring_outer.bottom, ring_inner.left, ring_outer.top),
        (ring_inner.right, ring_outer.bottom, ring_outer.right, ring_outer.top),
        (ring_inner.left, ring_outer.bottom, ring_inner.right, ring_inner.bottom),
        (ring_inner.left, ring_inner.top, ring_inner.right, ring_outer.top),
    ]
    taps += [(x - RING / 2, ring_inner.bottom, x + RING / 2, ring_inner.top) for x in separators]
    tap_region = db.Region()
    for tap in taps:
        box(cell, layers["tap"], *tap)
        box(cell, layers["li"], *tap)
        tap_region.insert(db.DBox(*tap).to_itype(dbu))
    cell.shapes(layers["nsdm"]).insert(tap_region.sized(int(round(0.125 / dbu))))
    for x in middle:
        cuts(cell, layers["licon"], "licon", x, ring_outer.bottom + 0.06, ring_outer.top - 0.06, 0.34)
    for x in separators:
        cuts(cell, layers["licon"], "licon", x, ring_inner.bottom + 0.12, ring_inner.top - 0.12, 0.34)
    for y in ((ring_inner.bottom + ring_outer.bottom) / 2, (ring_inner.top + ring_outer.top) / 2):
        cut_row(cell, layers["licon"], "licon", y, ring_inner.left + 0.12, ring_inner.right - 0.12, 0.34)
    return middle


def draw(layout):
    layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    top = layout.create_cell("rf_pair")
    unit = draw_unit(layout, layers)
    dbu = layout.dbu

    # Place units A B B A
    # B units are the unit mirrored top to bottom, so their drains and gate
    # pads meet the rails below the row.
    margin = RING_SIDE + RING + WELL_MARGIN
    a_first = 0.0
    b_first = a_first + DIFF_WIDTH + 2 * margin + STRIP_WELL
    b_second = b_first + DIFF_WIDTH + 2 * (RING_SIDE + RING) - RING
    a_second = b_second + DIFF_WIDTH + 2 * margin + STRIP_WELL
    for x in (a_first, a_second):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(x, 0)))
    for x in (b_first, b_second):
        top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x, FINGER_WIDTH))))

    # Strap each p-well tap to its own gate
    wells = [[a_first], [b_first, b_second], [a_second]]
    for origins in wells:
        strap_taps(top, layers, origins)

    # Cut p-wells out of the n-well
    well_end = RING_END + RING + WELL_MARGIN
    holes = db.Region()
    for origins in wells:
        hole = db.DBox(origins[0] - margin, -well_end, origins[-1] + DIFF_WIDTH + margin, FINGER_WIDTH + well_end)
        holes.insert(hole.to_itype(dbu))
    extent = holes.bbox().to_dtype(dbu)

    # Draw deep n-well and n-well
    dnwell = extent.enlarged(DNWELL_INSET, DNWELL_INSET)
    box(top, layers["dnwell"], dnwell.left, dnwell.bottom, dnwell.right, dnwell.top)
    nwell = db.Region(dnwell.enlarged(NWELL_OUTSIDE, NWELL_OUTSIDE).to_itype(dbu)) - holes
    top.shapes(layers["nwell"]).insert(nwell)

    # Tap n-well ring and strips to VDD
    separators = [(right_well + DIFF_WIDTH + left_well) / 2
                  for right_well, left_well in ((a_first, b_first), (b_second, a_second))]
    middle = tap_nwell_ring(top, layers, dbu, extent, separators)

    # Add VDD pads
    center = FINGER_WIDTH / 2
    for x in middle:
        cuts(top, layers["mcon"], "mcon", x, center - 1.0, center + 1.0, 0.36)
        box(top, layers["met1"], x - 0.145, center - 1.06, x + 0.145, center + 1.06)
    top.shapes(layers["met1_label"]).insert(db.DText("VDD", db.DTrans(middle[0], center)))

    # Run rails above and below the row
    left = a_first
    right = a_second + DIFF_WIDTH
    rails = [
        ("GP", GATE_RAIL),
        ("GN", mirror(*GATE_RAIL)),
        ("DP", DRAIN_RAIL),
        ("DN", mirror(*DRAIN_RAIL)),
    ]
    for name, (y1, y2) in rails:
        box(top, layers["met2"], left, y1, right, y2)
        top.shapes(layers["met2_label"]).insert(db.DText(name, db.DTrans((left + right) / 2, (y1 + y2) / 2)))

    # Join both source rails at the ends
    source_bottom = mirror(*SOURCE_RAIL)
    for y1, y2 in (SOURCE_RAIL, source_bottom):
        box(top, layers["met2"], middle[0] - 0.25, y1, middle[1] + 0.25, y2)
    for x in middle:
        box(top, layers["met2"], x - 0.25, source_bottom[0], x + 0.25, SOURCE_RAIL[1])
    top.shapes(layers["met2_label"]).insert(
        db.DText("VSSRF", db.DTrans((left + right) / 2, sum(SOURCE_RAIL) / 2)))
    return top


def main():
    # Write OUTDIR/rf_pair.gds
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    outdir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(outdir, exist_ok=True)
    path = os.path.join(outdir, "rf_pair.gds")
    layout.write(path)
    print("wrote", path)


if __name__ == "__main__":
    main()
