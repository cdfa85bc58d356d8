# Mixer leaf layouts

import os
import sys

import klayout.db as db

import bias
import if_buffer
import lo_coupling
import lef
import load
import mixer
import quad
import replica
import rf_pair

BLOCKS = {
    "rf_pair": rf_pair, "quad": quad, "load": load, "bias": bias,
    "replica": replica, "if_buffer": if_buffer, "lo_coupling": lo_coupling,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # draw each block into its own GDS
    for name, block in BLOCKS.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = block.draw(layout)
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        size = cell.dbbox()
        print(f"layout: wrote {path}, {size.width():.2f} x {size.height():.2f} um")

    # draw the macro, which places its own copy of every block
    layout = db.Layout()
    layout.dbu = 0.001
    cell = mixer.draw(layout)
    path = os.path.join(folder, "mixer.gds")
    layout.write(path)
    size = cell.dbbox()
    print(f"layout: wrote {path}, {size.width():.2f} x {size.height():.2f} um, {size.width() * size.height():.0f} um2")

    # write its abstract beside the GDS files
    lef.write(path, "circuits/mixer.spice", os.path.join(os.path.dirname(folder.rstrip("/")) or ".", "lef",
                                                         "mixer.lef"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
