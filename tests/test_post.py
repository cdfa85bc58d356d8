# Post script on stored cases

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from returnlink.measure import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

# match any line the signoff tool takes for a figure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.M)

CONVERSION_COLUMNS = ["rfd", "ifd", "isupply"]

BROKEN = [
    ("garbled_cell", "not a number"),
    ("truncated_row", "cells where the header names"),
    ("missing_column", "no column isupply"),
    ("nan_cell", "is nan"),
    ("too_few_rows", "fewer than"),
    ("backward_time", "time goes back"),
    ("no_header", "header"),
]


def run_post(bench, folder, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(make_cases.VDD), "SIGNOFF_CORNER": "tt",
                    "SIGNOFF_HIGH_RANGE": "1"}
    environment |= settings
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run([sys.executable, "-m", "returnlink.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"post {bench} exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def copy_case(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


# committed cases

def test_cases_match_generator(tmp_path):
    make_cases.write_cases(tmp_path)
    made = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    stored = sorted(path.relative_to(CASES) for path in CASES.rglob("*")
                    if path.is_file() and path.suffix != ".py" and "__pycache__" not in path.parts)
    assert made == stored, "tests/cases holds other files than make_cases.py writes"
    for path in made:
        assert (tmp_path / path).read_bytes() == (CASES / path).read_bytes(), f"{path} is stale, rerun make_cases.py"
    total = sum((CASES / path).stat().st_size for path in stored)
    print(f"{len(stored)} case files, {total / 1e3:.0f} kB")
    assert total < 1_000_000, f"cases take {total} bytes"


# refused input

def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_table(tmp_path / "conversion.txt", CONVERSION_COLUMNS)
    done = run_post("conversion", tmp_path)
    assert done.returncode != 0, "post passed without a table"
    assert not figures(done.stdout), "post printed a figure without a table"
    assert "cannot read" in done.stderr, "post gave no reason on stderr"


@pytest.mark.parametrize("case, reason", BROKEN)
def test_broken_table_is_refused(case, reason, tmp_path):
    folder = copy_case(case, tmp_path)
    with pytest.raises(MeasurementError, match=reason):
        read_table(folder / "conversion.txt", CONVERSION_COLUMNS)
    done = run_post("conversion", folder)
    assert done.returncode != 0, f"post passed on {case}"
    assert not figures(done.stdout), f"post printed a figure on {case}"
    assert reason in done.stderr, f"post did not say '{reason}' on stderr"


def test_short_run_is_refused(tmp_path):
    folder = copy_case("short_run", tmp_path)
    read_table(folder / "conversion.txt", CONVERSION_COLUMNS)
    done = run_post("conversion", folder)
    assert done.returncode != 0, "post passed on a run that stops before the window ends"
    assert not figures(done.stdout), "post printed a figure on a short run"
    assert "not covered" in done.stderr, "post did not say the window is not covered"


@pytest.mark.parametrize("bench, settings", [("conversion", {"SIGNOFF_VDD": None}), ("conversion", {"SIGNOFF_DIR": None}),
                                             ("conversion", {"SIGNOFF_VDD": "high"}), ("mixer", {})])
def test_bad_setting_is_refused(bench, settings, tmp_path):
    folder = copy_case("conversion", tmp_path)
    done = run_post(bench, folder, **settings)
    assert done.returncode != 0, f"post passed on {bench} with {settings}"
    assert not figures(done.stdout), f"post printed a figure on {bench} with {settings}"
    assert done.stderr.strip(), "post gave no reason on stderr"


# end to end

def test_conversion_figures(tmp_path):
    done = run_post("conversion", copy_case("conversion", tmp_path))
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert set(found) == {"gain_db", "power_uw"}, f"post printed {sorted(found)}"
    assert abs(found["gain_db"] - make_cases.GAIN_DB) < 0.1, \
        f"gain_db {found['gain_db']} against {make_cases.GAIN_DB:.4f} expected"
    assert abs(found["power_uw"] - make_cases.POWER_UW) < 5e-4 * make_cases.POWER_UW, \
        f"power_uw {found['power_uw']} against {make_cases.POWER_UW:.4f} expected"


def test_dtmos_figures(tmp_path):
    done = run_post("dtmos", copy_case("dtmos", tmp_path))
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert set(found) == {"body_current_pct", "vbs_v"}, f"post printed {sorted(found)}"
    assert abs(found["body_current_pct"] - make_cases.BODY_CURRENT_PCT) < 1e-3 * make_cases.BODY_CURRENT_PCT, \
        f"body_current_pct {found['body_current_pct']} against {make_cases.BODY_CURRENT_PCT:.5f} expected"
    assert abs(found["vbs_v"] - make_cases.VBS_V) < 1e-3, f"vbs_v {found['vbs_v']} against {make_cases.VBS_V} expected"
    assert "worse body current: xpair.xmp" in done.stdout, "post did not name xmp as the worse device"


def test_lo_leak_figure(tmp_path):
    done = run_post("lo_leak", copy_case("lo_leak", tmp_path))
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert set(found) == {"lo_tone_mv_rms"}, f"post printed {sorted(found)}"
    assert abs(found["lo_tone_mv_rms"] - make_cases.LO_MV_RMS) < 0.01 * make_cases.LO_MV_RMS, \
        f"lo_tone_mv_rms {found['lo_tone_mv_rms']} against {make_cases.LO_MV_RMS} expected"
