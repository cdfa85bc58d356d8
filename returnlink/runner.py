# Block simulations of a command bench

import os
import shutil
import subprocess

from returnlink.measure import MeasurementError
from returnlink.noise import read_values

LEVELS = ["rf_gate_loads.spice", "if_pin_loads.spice"]

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def values(folder, name, names):
    path = os.path.join(folder, name)
    found = read_values(path)
    missing = [item for item in names if item not in found]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")
    return {item: found[item] for item in names}


class Runner:
    def __init__(self, folder, root, high_range, label="model"):
        self.folder = folder
        self.root = root
        self.label = label
        self.point = {"high_range": high_range}

    def prepare(self):
        # Put the header, the netlist and the ngspice settings beside the decks.
        for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
            source = setting(variable)
            target = os.path.join(self.folder, name)
            if not os.path.exists(source):
                raise MeasurementError(f"{variable} names {source}, which does not exist")
            if os.path.abspath(source) != os.path.abspath(target):
                shutil.copyfile(source, target)

        # Add the levels that model what the drawn blocks leave out, which no configuration lists as cells.
        with open(os.path.join(self.folder, "cells.spice"), "a") as netlist:
            for name in LEVELS:
                with open(os.path.join(self.root, "circuits", name)) as level:
                    netlist.write("\n" + level.read())
        with open(os.path.join(self.folder, ".spiceinit"), "w") as file:
            file.write(SPICE_INIT)

    def simulate(self, deck_path, name, outputs):
        # Write the bias point, run one deck in the run folder and insist on every file it must write.
        with open(os.path.join(self.folder, "point.spice"), "w") as file:
            file.writelines(f".param {key}={value:.10g}\n" for key, value in self.point.items())
        deck = os.path.join(self.folder, f"{name}.sp")
        if os.path.abspath(deck_path) != os.path.abspath(deck):
            shutil.copyfile(deck_path, deck)
        for output in outputs:
            path = os.path.join(self.folder, output)
            if os.path.exists(path):
                os.remove(path)
        log = os.path.join(self.folder, f"{name}.log")
        print(f"{self.label}: simulating {name}", flush=True)
        with open(log, "w") as file:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=file, stderr=subprocess.STDOUT)
        with open(log, errors="replace") as file:
            errors = [line for line in file.read().splitlines() if line.lower().startswith("error")]
        if result.returncode != 0 or errors:
            detail = errors[0] if errors else f"exit status {result.returncode}"
            raise MeasurementError(f"{name}: ngspice failed ({detail}), see {log}")
        for output in outputs:
            if not os.path.exists(os.path.join(self.folder, output)):
                raise MeasurementError(f"{name}: ngspice wrote no {output}, see {log}")
