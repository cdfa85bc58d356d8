# Linearity sweeps on generated tables

import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from returnlink import linearity
from returnlink.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_linearity_cases as cases  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.M)

TWO_TONE_TIME = cases.grid(5.5e-6, 2e-9)


def run_post(bench, folder, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27",
                    "SIGNOFF_VDD": str(cases.CONVERSION_VDD)}
    environment |= settings
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run([sys.executable, "-m", "returnlink.linearity", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"post {bench} exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def two_tone_folder(tmp_path, ifd, **options):
    cases.write_case(tmp_path, "two_tone.txt", cases.two_tone_text(ifd, TWO_TONE_TIME, **options))
    return tmp_path


# two tones

def test_cubic_gives_its_intercept(tmp_path):
    folder = two_tone_folder(tmp_path, cases.cubic_two_tone(TWO_TONE_TIME))
    done = run_post("two_tone", folder)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert set(found) == {"fundamental_dbv", "im3_dbv", "iip3_dbm"}, f"post printed {sorted(found)}"
    print(f"iip3 {found['iip3_dbm']:.3f} dBm against {cases.CUBIC_IIP3_DBM:.3f} dBm for the cubic")
    assert abs(found["iip3_dbm"] - cases.CUBIC_IIP3_DBM) < 0.1
    assert abs(found["fundamental_dbv"] - 20 * math.log10(cases.A1 * cases.TONE_PEAK)) < 0.1

    result = json.loads((folder / linearity.RESULT).read_text())
    assert result["tone_dbm"] == cases.TONE_DBM and result["high_range"] == 1 and result["corner"] == "tt"


@pytest.mark.parametrize("products", [(0.2e-3, 0.1e-3), (0.1e-3, 0.2e-3)])
def test_larger_product_sets_the_intercept(products, tmp_path):
    fundamentals = (40e-3, 60e-3)
    folder = two_tone_folder(tmp_path, cases.explicit_two_tone(TWO_TONE_TIME, fundamentals, products))
    done = run_post("two_tone", folder)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    fundamental = 20 * math.log10(50e-3)
    im3 = 20 * math.log10(0.2e-3)
    expected = cases.TONE_DBM + (fundamental - im3) / 2
    print(f"products {products}: iip3 {found['iip3_dbm']:.3f} dBm, expected {expected:.3f} dBm")
    assert abs(found["fundamental_dbv"] - fundamental) < 0.05
    assert abs(found["im3_dbv"] - im3) < 0.05
    assert abs(found["iip3_dbm"] - expected) < 0.05


def test_low_range_is_read_from_the_table(tmp_path):
    folder = two_tone_folder(tmp_path, cases.cubic_two_tone(TWO_TONE_TIME), high=0.0)
    assert run_post("two_tone", folder, SIGNOFF_HIGH_RANGE="1").returncode == 0
    assert json.loads((folder / linearity.RESULT).read_text())["high_range"] == 0


@pytest.mark.parametrize("case, text, reason", list(cases.broken_two_tone(TWO_TONE_TIME)))
def test_broken_two_tone_is_refused(case, text, reason, tmp_path):
    cases.write_case(tmp_path, "two_tone.txt", text)
    done = run_post("two_tone", tmp_path)
    assert done.returncode != 0, f"post passed on {case}"
    assert not figures(done.stdout), f"post printed a figure on {case}"
    assert reason in done.stderr, f"post did not say '{reason}' on {case}"
    assert not (tmp_path / linearity.RESULT).exists(), f"post left a result on {case}"


def test_missing_two_tone_is_refused(tmp_path):
    done = run_post("two_tone", tmp_path)
    assert done.returncode != 0 and "cannot read" in done.stderr
    assert not figures(done.stdout)


def test_high_range_other_than_flag_is_refused(tmp_path):
    folder = two_tone_folder(tmp_path, cases.cubic_two_tone(TWO_TONE_TIME), high=2.0)
    done = run_post("two_tone", folder)
    assert done.returncode != 0 and "not 0 or 1" in done.stderr


# conversion at any IF

CONVERSION_TIME = cases.grid(1.5e-6, 50e-12)


def test_conversion_at_five_megahertz(tmp_path):
    cases.write_case(tmp_path, "sweep_conversion.txt", cases.conversion_text(CONVERSION_TIME))
    done = run_post("sweep_conversion", tmp_path)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert set(found) == {"gain_db", "power_uw"}, f"post printed {sorted(found)}"
    print(f"gain {found['gain_db']:.4f} dB against {cases.CONVERSION_GAIN_DB:.4f} dB")
    assert abs(found["gain_db"] - cases.CONVERSION_GAIN_DB) < 0.05
    assert abs(found["power_uw"] / cases.CONVERSION_POWER_UW - 1) < 1e-3
    result = json.loads((tmp_path / linearity.RESULT).read_text())
    assert result["if_mhz"] == pytest.approx(5.0)
    assert (result["prf_dbm"], result["plo_dbm"], result["high_range"]) == (cases.CONVERSION_DBM, 2.0, 1)


@pytest.mark.parametrize("options, settings, reason", [
    ({"drop": "frf"}, {}, "no column frf"),
    ({"drop": "plo"}, {}, "no column plo"),
    ({"high": 0.5}, {}, "not 0 or 1"),
    ({"rf": cases.LO}, {}, "not above the LO"),
    ({"rf": 398.5e6}, {}, "not a whole number"),
    ({}, {"SIGNOFF_VDD": "high"}, "not a number"),
    ({}, {"SIGNOFF_TEMP": None}, "SIGNOFF_TEMP is not set"),
])
def test_bad_conversion_run_is_refused(options, settings, reason, tmp_path):
    cases.write_case(tmp_path, "sweep_conversion.txt", cases.conversion_text(CONVERSION_TIME, **options))
    done = run_post("sweep_conversion", tmp_path, **settings)
    assert done.returncode != 0, f"post passed with {options} {settings}"
    assert not figures(done.stdout)
    assert reason in done.stderr
    assert not (tmp_path / linearity.RESULT).exists()


# quoting the intercept over levels

def law_levels(powers, intercept=-14.0, floor=None, compression=None):
    # fundamental with unit slope, products with slope 3, meeting at the intercept
    levels = []
    for power in powers:
        fundamental = -20 + (power + 40)
        im3 = fundamental - 2 * (intercept - power)
        if floor is not None:
            im3 = 10 * math.log10(10 ** (im3 / 10) + 10 ** (floor / 10))
        if compression is not None and power >= compression:
            fundamental -= 1.5 * (power - compression + 5) / 5
        levels.append((power, fundamental, im3))
    return levels


def test_quote_on_clean_law():
    law = linearity.quote_iip3(law_levels([-25, -40, -30, -35]))
    assert law["quote"]["iip3_dbm"] == pytest.approx(-14.0)
    assert law["quote"]["im3_slope"] == pytest.approx(3.0)
    assert (law["quote"]["from_dbm"], law["quote"]["to_dbm"]) == (-40, -25)


def test_quote_leaves_out_floor_and_compression():
    levels = law_levels([-45, -40, -35, -30, -25, -20], floor=-85, compression=-20)
    law = linearity.quote_iip3(levels)
    print(law)
    assert law["quote"]["from_dbm"] >= -40 and law["quote"]["to_dbm"] <= -25
    assert abs(law["quote"]["iip3_dbm"] + 14.0) < 0.3


def bent_levels(slopes, start=-40.0, step=2.5):
    # levels whose IM3 rises by the given slopes, with a unit-slope fundamental
    levels = [(start, -20.0, -80.0)]
    for slope in slopes:
        power, fundamental, im3 = levels[-1]
        levels.append((power + step, fundamental + step, im3 + slope * step))
    return levels


@pytest.mark.parametrize("slopes, span", [([3.0, 2.0, 3.0, 3.0], (-35.0, -30.0)),
                                          ([3.0, 3.0, 2.0, 3.0], (-40.0, -35.0)),
                                          ([3.0, 2.0, 3.0, 2.0], (-40.0, -37.5))])
def test_quote_takes_longest_lawful_run_then_lowest(slopes, span):
    quote = linearity.quote_iip3(bent_levels(slopes))["quote"]
    assert (quote["from_dbm"], quote["to_dbm"]) == span


def test_no_quote_without_slope_three():
    levels = [(power, -20 + power + 40, -80 + 2 * (power + 40)) for power in (-40, -35, -30)]
    assert linearity.quote_iip3(levels)["quote"] is None


def test_repeated_level_is_refused():
    with pytest.raises(MeasurementError, match="twice"):
        linearity.quote_iip3(law_levels([-40, -35, -35]))


# compression point

def soft_gain(power, small_signal=13.0, knee=-20.0):
    return small_signal - 10 * math.log10(1 + 10 ** ((power - knee) / 10))


def test_compression_on_known_curve():
    powers = [-40 + 0.5 * step for step in range(71)]
    gains = [soft_gain(power) for power in powers]
    point = linearity.compression_point(list(reversed(powers)), list(reversed(gains)))

    # the curve falls 1 dB under its value at -40 dBm where 1 + 10^((P+20)/10) = 10^0.1 (1 + 10^-2)
    expected = -20 + 10 * math.log10(10 ** 0.1 * (1 + 10 ** -2) - 1)
    print(f"P1dB {point['p1db_dbm']:.3f} dBm against {expected:.3f} dBm")
    assert abs(point["p1db_dbm"] - expected) < 0.02
    assert point["small_signal_db"] == pytest.approx(gains[0])


def test_compression_after_expansion():
    powers = [-40, -30, -20, -15, -10]
    gains = [5.0, 5.4, 5.8, 4.5, 3.0]
    point = linearity.compression_point(powers, gains)
    assert point["expansion_db"] == pytest.approx(0.8) and point["expansion_at_dbm"] == -20
    assert point["p1db_dbm"] == pytest.approx(-15 + 5 * 0.5 / 1.5)


def test_no_compression_in_range():
    point = linearity.compression_point([-40, -30, -20], [10.0, 9.8, 9.3])
    assert point["p1db_dbm"] is None


def test_compression_refuses_nan():
    with pytest.raises(MeasurementError):
        linearity.compression_point([-40, -30], [10.0, float("nan")])


# tables of the make targets

def fake_runs(folder, bench, results):
    for index, result in enumerate(results):
        run = Path(folder) / "spec" / bench / f"run_{index}"
        run.mkdir(parents=True)
        if result is not None:
            (run / linearity.RESULT).write_text(json.dumps({"bench": bench} | result))


def compression_results():
    results = []
    for high_range in (1, 0):
        for power in (-40, -30, -20, -10):
            results.append({"corner": "tt", "high_range": high_range, "temp_c": 27.0, "prf_dbm": power,
                            "plo_dbm": 0.0, "if_mhz": 10.0, "gain_db": soft_gain(power, 5 + 8 * high_range),
                            "power_uw": 400.0})
    return results


def test_table_layout(tmp_path):
    fake_runs(tmp_path / "runs", "sweep_conversion", compression_results())
    path = tmp_path / "compression.csv"
    assert linearity.main(["table", "compression", str(tmp_path / "runs"), str(path), "8"]) == 0
    with open(path) as file:
        rows = list(csv.reader(file))
    assert rows[0] == ["corner", "high_range", "prf_dbm", "gain_db"]
    assert len(rows) == 9
    assert rows[1][:3] == ["tt", "1", "-40"] and rows[5][:3] == ["tt", "0", "-40"]
    assert float(rows[1][3]) == pytest.approx(soft_gain(-40, 13))


def test_table_refuses_a_missing_run(tmp_path):
    fake_runs(tmp_path / "runs", "sweep_conversion", compression_results()[:-1] + [None])
    assert linearity.main(["table", "compression", str(tmp_path / "runs"), str(tmp_path / "c.csv"), "8"]) == 1
    assert not (tmp_path / "c.csv").exists()


def test_table_refuses_a_wrong_count(tmp_path):
    fake_runs(tmp_path / "runs", "sweep_conversion", compression_results())
    assert linearity.main(["table", "compression", str(tmp_path / "runs"), str(tmp_path / "c.csv"), "9"]) == 1


def test_table_refuses_a_garbled_result(tmp_path):
    fake_runs(tmp_path / "runs", "sweep_conversion", compression_results())
    (tmp_path / "runs" / "spec" / "sweep_conversion" / "run_3" / linearity.RESULT).write_text("{\"bench\": ")
    assert linearity.main(["table", "compression", str(tmp_path / "runs"), str(tmp_path / "c.csv"), "8"]) == 1


def test_two_tone_table_fails_without_a_quote(tmp_path, capsys):
    results = [{"corner": "tt", "high_range": 1, "temp_c": 27.0, "tone_dbm": power, "fundamental_dbv": power,
                "im3_dbv": 2 * power, "iip3_dbm": power + (power - 2 * power) / 2, "floor_dbv": -200.0}
               for power in (-40, -35, -30)]
    fake_runs(tmp_path / "runs", "two_tone", results)
    assert linearity.main(["table", "two_tone", str(tmp_path / "runs"), str(tmp_path / "t.csv"), "3"]) == 1
    assert "iip3 not quoted" in capsys.readouterr().out
