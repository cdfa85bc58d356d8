# Power-up and overdrive post on generated records

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from returnlink import events
from returnlink.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_event_cases as cases  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.M)


def run_post(bench, folder, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(cases.VDD), "SIGNOFF_CORNER": "fast_hot",
                    "SIGNOFF_HIGH_RANGE": "1"}
    environment |= settings
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run([sys.executable, "-m", "returnlink.events", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"events {bench} exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def spoil(path, row, column, text):
    lines = path.read_text().splitlines()
    cells = lines[row].split()
    cells[column] = text
    lines[row] = " ".join(cells)
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture(scope="module")
def overdrive_record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overdrive")
    return folder, cases.write_overdrive(folder)


# settling and recovery on known waveforms

def test_settling_of_a_rising_exponential():
    time = np.linspace(0, 200e-6, 20001)
    signal = 0.47 * (1 - np.exp(-time / 20e-6))
    settled = events.settling_time(time, signal, 0.47, 1e-3, 200e-6)
    expected = 20e-6 * math.log(0.47 / 1e-3)
    print(f"settled at {settled * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert abs(settled - expected) < 0.05e-6


def test_settling_of_a_falling_exponential_to_a_share():
    time = np.linspace(0, 100e-6, 10001)
    signal = 260e-6 + 100e-6 * np.exp(-time / 10e-6)
    settled = events.settling_time(time, signal, 260e-6, 0.01 * 260e-6, 100e-6)
    expected = 10e-6 * math.log(100 / 2.6)
    print(f"settled at {settled * 1e6:.4f} us, expected {expected * 1e6:.4f} us")
    assert abs(settled - expected) < 0.05e-6


def test_settling_that_never_ends_is_none():
    time = np.linspace(0, 100e-6, 1001)
    signal = 0.47 * (1 - np.exp(-time / 100e-6))
    assert events.settling_time(time, signal, 0.47, 1e-3, 100e-6) is None


def test_running_mean_of_a_line_and_a_tone():
    time = np.sort(np.concatenate((np.linspace(0, 4e-6, 40001), [1.23456e-6, 2.5e-6 + 3e-15])))
    line = 0.3 + 1e4 * time
    tone = 0.2 * np.sin(2 * np.pi * events.LO * time)
    centres = np.array([1e-6, 1.7e-6, 3.5e-6])
    assert np.allclose(events.running_mean(time, line, centres, 1e-6), 0.3 + 1e4 * centres, atol=1e-12)
    assert np.abs(events.running_mean(time, tone, centres, 1e-6)).max() < 2e-6


def test_recovery_of_a_known_record():
    time = np.linspace(0, 150e-6, 600001)
    offset = np.where(time > 40e-6, -15e-3 * np.exp(-(time - 40e-6) / 20e-6), -15e-3)
    signal = 0.44 + offset + 5e-3 * np.sin(2 * np.pi * events.LO * time)
    recovered, left, largest = events.recovery_time(time, signal, 0.44, 1e-3, 40e-6, 150e-6)
    expected = 20e-6 * math.log(15)
    print(f"recovered in {recovered * 1e6:.4f} us, expected {expected * 1e6:.4f} us, {left * 1e3:.4f} mV left")
    assert abs(recovered - expected) < 0.1e-6
    assert abs(left + 15e-3 * math.exp(-109.5 / 20)) < 5e-6

    # The first mean wholly after the tone's end is the largest.
    first = -15e-3 * 20e-6 / 1e-6 * (1 - math.exp(-1 / 20))
    assert abs(largest - first) < 5e-6, f"largest excursion {largest * 1e3:.4f} mV, expected {first * 1e3:.4f} mV"


def test_recovery_that_never_ends_is_none():
    time = np.linspace(0, 150e-6, 150001)
    signal = 0.44 + np.where(time > 40e-6, 20e-3 * np.exp(-(time - 40e-6) / 60e-6), 20e-3)
    recovered, left, largest = events.recovery_time(time, signal, 0.44, 1e-3, 40e-6, 150e-6)
    assert recovered is None
    assert left > 1e-3 and largest > 19e-3


# power-up

def test_power_up_figures(tmp_path):
    expected = cases.write_power_up(tmp_path)
    done = run_post("power_up", tmp_path)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    for name, settled in expected["settle"].items():
        assert abs(found[f"settle_us_{name}"] - settled * 1e6) < 0.2, f"{name} settles at {found[f'settle_us_{name}']}"
    assert abs(found["final_issrf_ua"] - expected["final"]["issrf"] * 1e6) < 0.01
    assert abs(found["final_vgp_mv"] - expected["final"]["vgp"] * 1e3) < 0.01
    assert abs(found["op_offset_vgp_mv"] - expected["op_offset"]["vgp"] * 1e3) < 0.01
    assert abs(found["op_offset_issrf_ua"] - expected["op_offset"]["issrf"] * 1e6) < 0.01
    for name, value in expected["lo_on"].items():
        assert abs(found[f"lo_on_{name}_mv"] - value * 1e3) < 0.02, f"{name} with the LO on"
    assert abs(found["latest_settle_us"] - expected["settle"]["vifp"] * 1e6) < 0.2
    assert "latest to settle: vifp" in done.stdout


def test_power_up_latest_in_the_other_order(tmp_path):
    expected = cases.write_power_up(tmp_path, rises={"feed": (0.515, 170e-6)})
    done = run_post("power_up", tmp_path)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    assert "latest to settle: feed" in done.stdout
    assert abs(figures(done.stdout)["latest_settle_us"] - expected["settle"]["feed"] * 1e6) < 0.2


def test_power_up_unsettled_fails(tmp_path):
    cases.write_power_up(tmp_path, rises={"vifn": (0.371, 400e-6)})
    done = run_post("power_up", tmp_path)
    assert done.returncode != 0, "post passed a run that had not settled"
    assert "vifn is still outside its band" in done.stderr
    assert "settle_us_vifn" not in figures(done.stdout)


def test_power_up_drift_fails(tmp_path):
    # 3 uV/us moves the halves' means 0.15 mV apart, inside the 1 mV band but over its tenth
    cases.write_power_up(tmp_path, drift=3.0)
    done = run_post("power_up", tmp_path)
    assert done.returncode != 0, "post passed a value that still drifts"
    assert "vgp still drifts by +0.15 mV" in done.stderr
    assert "settle_us_vgp" not in figures(done.stdout)


@pytest.mark.parametrize("damage, reason", [
    ("no_op", "cannot read"),
    ("no_table", "cannot read"),
    ("garbled", "not a number"),
    ("garbled_op", "not a number"),
    ("lo_early", "before it starts"),
])
def test_power_up_broken_input_fails(damage, reason, tmp_path):
    cases.write_power_up(tmp_path, lo_early=damage == "lo_early")
    if damage == "no_op":
        (tmp_path / "power_up_op.txt").unlink()
    if damage == "no_table":
        (tmp_path / "power_up.txt").unlink()
    if damage == "garbled":
        spoil(tmp_path / "power_up.txt", 500, 3, "5.1554O-01")
    if damage == "garbled_op":
        spoil(tmp_path / "power_up_op.txt", 1, 4, "0.47.4")
    done = run_post("power_up", tmp_path)
    assert done.returncode != 0, f"post passed with {damage}"
    assert not figures(done.stdout), f"post printed a figure with {damage}"
    assert reason in done.stderr


def test_power_up_wrong_supply_fails(tmp_path):
    cases.write_power_up(tmp_path)
    done = run_post("power_up", tmp_path, SIGNOFF_VDD="1.26")
    assert done.returncode != 0 and "not the corner's" in done.stderr


# overdrive

def test_overdrive_figures(overdrive_record):
    folder, expected = overdrive_record
    done = run_post("overdrive", folder)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert abs(found["body_current_pct_onset"] - expected["body_onset_pct"]["p"]) < 1e-3
    assert abs(found["body_current_pct_end"] - expected["body_end_pct"]["p"]) < 1e-3
    assert abs(found["vbs_v_onset"] - expected["vbs_onset"]["p"]) < 3e-3
    assert abs(found["vbs_v_tone"] - expected["vbs_onset"]["p"]) < 3e-3
    assert "worse body current xpair.xmp" in done.stdout and "higher body-source peak xpair.xmp" in done.stdout
    for name, value in expected["shift"].items():
        assert abs(found[f"shift_{name}_mv"] - value * 1e3) < 0.01, f"{name} shift"
    for name, value in expected["recovery"].items():
        assert abs(found[f"recovery_us_{name}"] - value * 1e6) < 0.2, f"{name} recovery"
    # The record's 5 ns step from the last sample of the overdrive at 40 us moves the first mean by up to 0.4 mV.
    for name, value in expected["excursion"].items():
        assert abs(found[f"excursion_{name}_mv"] - value * 1e3) < 0.5, f"{name} excursion"
    assert abs(found["latest_recovery_us"] - expected["recovery"]["vifp"] * 1e6) < 0.2
    assert "latest to recover: vifp" in done.stdout

    # Steps of up to 130 ps read the 403 MHz tone about 0.5% low, so the gain reads that much high.
    assert abs(found["gain_before_db"] - expected["gain_before_db"]) < 0.1
    assert abs(found["gain_change_db"] - expected["gain_change_db"]) < 0.01


def test_overdrive_worst_in_the_other_order(tmp_path):
    expected = cases.write_overdrive(tmp_path, recovery={"vgp": 30e-6}, tone_peak={"p": 0.14, "n": 0.15},
                                     body_early={"p": 2e-6, "n": 3e-6})
    done = run_post("overdrive", tmp_path)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert "onset, 30.5 to 31.5 us: worse body current xpair.xmn" in done.stdout
    assert "higher body-source peak xpair.xmn" in done.stdout
    assert abs(found["body_current_pct_onset"] - expected["body_onset_pct"]["n"]) < 1e-3
    assert abs(found["vbs_v_onset"] - expected["vbs_onset"]["n"]) < 3e-3
    assert "latest to recover: vgp" in done.stdout
    assert abs(found["latest_recovery_us"] - expected["recovery"]["vgp"] * 1e6) < 0.2


def test_overdrive_unrecovered_fails(tmp_path):
    cases.write_overdrive(tmp_path, recovery={"vifn": 60e-6})
    done = run_post("overdrive", tmp_path)
    assert done.returncode != 0, "post passed a run that had not recovered"
    assert "vifn is not back within 1 mV" in done.stderr
    found = figures(done.stdout)
    assert "recovery_us_vifn" not in found and found["offset_end_vifn_mv"] > 1


def test_overdrive_wrong_tone_fails(tmp_path):
    cases.write_overdrive(tmp_path, tone_dbm=-20)
    done = run_post("overdrive", tmp_path)
    assert done.returncode != 0 and "not the" in done.stderr
    assert not figures(done.stdout)


@pytest.mark.parametrize("damage, reason", [("no_table", "cannot read"), ("garbled", "not a number"),
                                            ("nan", "is nan"), ("short", "fewer than")])
def test_overdrive_broken_input_fails(damage, reason, overdrive_record, tmp_path):
    source, _ = overdrive_record
    if damage != "no_table":
        lines = (source / "overdrive.txt").read_text().splitlines()
        (tmp_path / "overdrive.txt").write_text("\n".join(lines[:50] if damage == "short" else lines) + "\n")
    if damage == "garbled":
        spoil(tmp_path / "overdrive.txt", 2000, 5, "1.0e-0.6")
    if damage == "nan":
        spoil(tmp_path / "overdrive.txt", 2000, 9, "nan")
    done = run_post("overdrive", tmp_path)
    assert done.returncode != 0, f"post passed with {damage}"
    assert not figures(done.stdout), f"post printed a figure with {damage}"
    assert reason in done.stderr


def test_unknown_bench_is_refused(tmp_path):
    done = run_post("conversion", tmp_path)
    assert done.returncode == 2 and not figures(done.stdout)


def test_point_reader_refuses_a_second_row(tmp_path):
    path = tmp_path / "power_up_op.txt"
    path.write_text(cases.point_text() + " 0.0" * 12 + "\n")
    with pytest.raises(MeasurementError, match="not a header and one row"):
        events.read_point(path, events.POWER_UP_COLUMNS)
