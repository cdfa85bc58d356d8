# Commutation efficiency on synthetic tables

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from returnlink.commutation import COLUMNS, LO, TABLE, WINDOW, efficiency
from returnlink.measure import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.M)

STEP = 20e-12
TRUE_EFFICIENCY = 0.8


def switched_currents(source_p, source_n, efficiency_true=TRUE_EFFICIENCY):
    time = np.arange(0, WINDOW[1] + 10e-9, STEP)
    phase = 2 * np.pi * LO * time

    # The difference carries the wanted fundamental and a third harmonic. The common part carries LO and
    # 2 LO tones of its own, so that a sum in place of the difference reads wrong.
    difference = (source_p - source_n) * (efficiency_true * 4 / math.pi * np.sin(phase) + 0.3 * np.sin(3 * phase))
    common = (source_p + source_n) / 2 + 20e-6 * np.cos(phase) + 15e-6 * np.cos(2 * phase)
    return {"time": time, "ioutp": common + difference / 2, "ioutn": common - difference / 2,
            "isp": np.full_like(time, source_p), "isn": np.full_like(time, source_n)}


def write_table(folder, columns):
    names = ["time"] + COLUMNS
    lines = [" ".join(names)]
    for row in zip(*(columns[name] for name in names)):
        lines.append(" ".join(f"{value:.10e}" for value in row))
    path = Path(folder) / TABLE
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(folder):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt"}
    done = subprocess.run([sys.executable, "-m", "returnlink.post", "commutation"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"post exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


# known efficiency

@pytest.mark.parametrize("source_p, source_n", [(143e-6, 117e-6), (117e-6, 143e-6)])
def test_known_efficiency(tmp_path, source_p, source_n):
    path = write_table(tmp_path, switched_currents(source_p, source_n))
    value, notes = efficiency(read_table(path, COLUMNS))
    print(f"SP {source_p * 1e6:g} uA, SN {source_n * 1e6:g} uA: efficiency {value:.5f}; " + "; ".join(notes))
    assert value == pytest.approx(TRUE_EFFICIENCY, rel=0.01)


def test_post_prints_the_figure(tmp_path):
    write_table(tmp_path, switched_currents(143e-6, 117e-6))
    done = run_post(tmp_path)
    assert done.returncode == 0, "post failed on a good table"
    assert figures(done.stdout)["efficiency"] == pytest.approx(TRUE_EFFICIENCY, rel=0.01)


def test_ideal_square_wave_reads_one(tmp_path):
    columns = switched_currents(143e-6, 117e-6)
    square = np.sign(np.sin(2 * np.pi * LO * columns["time"]))
    columns["ioutp"] = np.where(square > 0, 143e-6, 117e-6)
    columns["ioutn"] = np.where(square > 0, 117e-6, 143e-6)
    value, _ = efficiency(read_table(write_table(tmp_path, columns), COLUMNS))
    print(f"square wave: efficiency {value:.5f}")
    assert value == pytest.approx(1, rel=0.01)


# refused input

def test_missing_table_fails(tmp_path):
    done = run_post(tmp_path)
    assert done.returncode != 0, "post passed without a table"
    assert not figures(done.stdout), "post printed a figure without a table"
    assert "cannot read" in done.stderr


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path, switched_currents(143e-6, 117e-6))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0, "post passed on a garbled table"
    assert not figures(done.stdout), "post printed a figure from a garbled table"
    assert "not a number" in done.stderr


def test_missing_column_fails(tmp_path):
    path = write_table(tmp_path, switched_currents(143e-6, 117e-6))
    text = path.read_text().replace(" isn", " other", 1)
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no column isn"):
        read_table(path, COLUMNS)
    print("missing column refused")


def test_equal_source_currents_fail(tmp_path):
    path = write_table(tmp_path, switched_currents(130e-6, 130e-6))
    with pytest.raises(MeasurementError, match="too close"):
        efficiency(read_table(path, COLUMNS))
    print("equal source currents refused")


def test_short_run_fails(tmp_path):
    columns = switched_currents(143e-6, 117e-6)
    keep = columns["time"] < WINDOW[1] / 2
    path = write_table(tmp_path, {name: values[keep] for name, values in columns.items()})
    with pytest.raises(MeasurementError, match="not covered"):
        efficiency(read_table(path, COLUMNS))
    print("short run refused")
