# Loop gain from a Tian probe

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from returnlink.loop import loop_figures, margins, probe_run, tian
from returnlink.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = np.logspace(2, 9, 141)

# The replica loop's break: about 5 kOhm back into the follower and 360 kOhm forward into the chain.
DRIVING_OHMS = 5e3
DRIVING_LOAD_OHMS = 1e6
FORWARD_OHMS = 360e3


def two_pole(gain, first_hz, second_hz):
    return lambda frequency: gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def analytic_margin(loop, first_hz, second_hz):
    # bisect for unity on the exact expression
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    return 180 - math.degrees(math.atan(crossover / first_hz) + math.atan(crossover / second_hz)), crossover


def probe_runs(loop, frequency=FREQUENCY):
    # Realize the loop as an inverting amplifier from the forward side y to the driving side x,
    # then solve the network with the probe's series source (x minus y) and its shunt current into x.
    conductance = 1 / DRIVING_OHMS + 1 / DRIVING_LOAD_OHMS
    parallel = 1 / (1 / DRIVING_LOAD_OHMS + 1 / FORWARD_OHMS)
    runs = []
    for series, shunt in ((1, 0), (0, 1)):
        voltages, currents = [], []
        for point in frequency:
            amplifier = loop(point) * (DRIVING_OHMS + parallel) / parallel
            matrix = np.array([[conductance, amplifier / DRIVING_OHMS, 1],
                               [0, 1 / FORWARD_OHMS, -1],
                               [1, -1, 0]], complex)
            vx, _, current = np.linalg.solve(matrix, np.array([shunt, 0, series], complex))
            voltages.append(vx)
            currents.append(current)
        runs.append((np.array(voltages), np.array(currents)))
    return runs


def write_run(path, frequency, voltage, current):
    lines = [" frequency         vx_re             vx_im             iprobe_re         iprobe_im"]
    for row in zip(frequency, voltage.real, voltage.imag, current.real, current.imag):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, loop, frequency=FREQUENCY):
    (voltage_run, current_run) = probe_runs(loop, frequency)
    write_run(folder / "loop_voltage.txt", frequency, *voltage_run)
    write_run(folder / "loop_current.txt", frequency, *current_run)
    return folder / "loop_voltage.txt", folder / "loop_current.txt"


# known answers

@pytest.mark.parametrize("gain, first_hz, second_hz", [(120, 7.5e3, 7e6), (120, 7.5e3, 1.5e6), (30, 1e4, 2e5)])
def test_two_pole_margin_is_read_within_one_degree(gain, first_hz, second_hz, tmp_path):
    loop = two_pole(gain, first_hz, second_hz)
    expected, crossover = analytic_margin(loop, first_hz, second_hz)
    figures, notes = loop_figures(*write_loop(tmp_path, loop))
    print(f"margin {figures['phase_margin_deg']:.2f} deg against {expected:.2f} deg; {notes}")
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert any(f"{crossover / 1e6:.3g}"[:3] in note for note in notes if note.startswith("crossover"))


def test_combination_is_exact_at_every_frequency(tmp_path):
    loop = two_pole(120, 7.5e3, 7e6)
    frequency, gain = tian(probe_run(write_loop(tmp_path, loop)[0]), probe_run(tmp_path / "loop_current.txt"))
    expected = np.array([loop(point) for point in frequency])
    assert np.max(np.abs(gain / expected - 1)) < 1e-6


def test_one_injection_alone_reads_wrong_here(tmp_path):
    # Current injection alone sees the 5 kOhm against 360 kOhm split, so its ratio floors near 72.
    loop = two_pole(120, 7.5e3, 7e6)
    (_, _), (_, ii) = probe_runs(loop)
    current_only = (1 - ii) / ii
    assert abs(current_only[-1]) == pytest.approx(FORWARD_OHMS / DRIVING_OHMS, rel=0.01)
    with pytest.raises(MeasurementError, match="never falls through unity"):
        margins(FREQUENCY, current_only)


def test_gain_margin_is_reported_for_three_poles(tmp_path):
    def loop(frequency):
        return 100 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 5e6) * (1 + 1j * frequency / 2e7))
    _, notes = loop_figures(*write_loop(tmp_path, loop))
    line = next(note for note in notes if note.startswith("gain margin"))
    # phase reaches -180 deg where atan(f/5e6) + atan(f/2e7) = 90 deg, at 1e7 Hz
    assert "at 10 MHz" in line or "at 9.99" in line or "at 10.0" in line, line
    expected = -20 * math.log10(abs(loop(1e7)))
    margin = float(line.split(":")[1].split("dB")[0])
    assert margin == pytest.approx(expected, abs=0.2)


def test_gain_back_above_unity_is_judged_at_its_worst_crossover(tmp_path):
    # A resonance at 3 MHz lifts the gain back above unity after a first crossover near 0.9 MHz.
    def loop(frequency):
        ratio = frequency / 3e6
        return 120 / ((1 + 1j * frequency / 7.5e3) * (1 + 1j * ratio / 5 - ratio ** 2))
    dense = np.logspace(2, 9, 1401)
    fine = np.logspace(5, 8, 300001)
    exact = np.array(loop(fine))
    above = np.abs(exact) >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    assert len(falls) == 2
    worst = min(180 + math.degrees(np.unwrap(np.angle(exact))[index]) for index in falls)
    figures, notes = loop_figures(*write_loop(tmp_path, loop, dense))
    print(f"margin {figures['phase_margin_deg']:.2f} deg against {worst:.2f} deg; {notes}")
    assert figures["phase_margin_deg"] == pytest.approx(worst, abs=1.0)
    assert worst < 30
    assert any("2 times" in note for note in notes)


def test_halved_or_inverted_loop_is_told_apart(tmp_path):
    loop = two_pole(120, 7.5e3, 1.5e6)
    expected, _ = analytic_margin(loop, 7.5e3, 1.5e6)
    halved = two_pole(60, 7.5e3, 1.5e6)
    figures, _ = loop_figures(*write_loop(tmp_path, halved))
    assert abs(figures["phase_margin_deg"] - expected) > 5
    with pytest.raises(MeasurementError, match="not negative feedback"):
        loop_figures(*write_loop(tmp_path, lambda frequency: -loop(frequency)))


# refused input

def test_missing_injection_is_refused(tmp_path):
    voltage, current = write_loop(tmp_path, two_pole(120, 7.5e3, 7e6))
    current.unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        loop_figures(voltage, current)
    voltage.unlink()
    write_loop(tmp_path, two_pole(120, 7.5e3, 7e6))
    voltage.unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        loop_figures(voltage, current)


def test_garbled_table_is_refused(tmp_path):
    voltage, current = write_loop(tmp_path, two_pole(120, 7.5e3, 7e6))
    lines = current.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    current.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="not a number"):
        loop_figures(voltage, current)


def test_time_table_is_refused(tmp_path):
    voltage, current = write_loop(tmp_path, two_pole(120, 7.5e3, 7e6))
    voltage.write_text(voltage.read_text().replace("frequency", "time", 1))
    with pytest.raises(MeasurementError, match="starting with frequency"):
        loop_figures(voltage, current)


def test_unequal_sweeps_are_refused(tmp_path):
    loop = two_pole(120, 7.5e3, 7e6)
    voltage, current = write_loop(tmp_path, loop)
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    write_loop(shifted, loop, FREQUENCY * 1.01)
    with pytest.raises(MeasurementError, match="same frequencies"):
        loop_figures(voltage, shifted / "loop_current.txt")


def test_loop_without_crossover_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="never falls through unity"):
        loop_figures(*write_loop(tmp_path, two_pole(1e6, 1e9, 2e9)))


def test_post_prints_the_margin(tmp_path):
    write_loop(tmp_path, two_pole(120, 7.5e3, 7e6))
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_HIGH_RANGE": "1"}
    done = subprocess.run([sys.executable, "-m", "returnlink.post", "loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(done.stdout, done.stderr)
    assert done.returncode == 0
    assert "phase_margin_deg = " in done.stdout
    (tmp_path / "loop_current.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "returnlink.post", "loop"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0 and "phase_margin_deg" not in done.stdout
