# Noise estimate on stored cases

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from returnlink.measure import MeasurementError
from returnlink.noise import estimate, read_values

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

# match any line the signoff tool takes for a figure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.M)

SHARE = re.compile(r"^state (a|b) share, ([a-z ]+): (\S+) %$", re.M)


def run_post(folder, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.26", "SIGNOFF_CORNER": "fast_hot",
                    "SIGNOFF_HIGH_RANGE": "1", "SIGNOFF_TEMP": f"{make_cases.NOISE_CELSIUS:g}"}
    environment |= settings
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run([sys.executable, "-m", "returnlink.post", "noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"post noise exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def noise_run(tmp_path, spoiled=None):
    # copy the clean run and lay a spoiled file over it
    folder = tmp_path / "run"
    shutil.copytree(CASES / "noise", folder)
    if spoiled:
        for path in (CASES / spoiled).glob("*.txt"):
            shutil.copy(path, folder / path.name)
    return folder


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def assert_refused(done, reason):
    assert done.returncode != 0, "post passed"
    assert not figures(done.stdout), "post printed a figure"
    assert reason in done.stderr, f"post did not say '{reason}' on stderr"


# known answer

def test_noise_figure_reads_known_case(tmp_path):
    done = run_post(noise_run(tmp_path))
    assert done.returncode == 0, f"post failed: {done.stderr}"
    found = figures(done.stdout)
    assert set(found) == {"nf_dsb_db"}, f"post printed {sorted(found)}"
    factor = 10 ** (found["nf_dsb_db"] / 10)
    expected = 10 ** (make_cases.NF_DSB_DB / 10)
    assert abs(factor / expected - 1) < 0.01, \
        f"nf_dsb_db {found['nf_dsb_db']:.4f} against {make_cases.NF_DSB_DB:.4f} dB expected"
    assert "estimate" in done.stdout, "post did not label the figure as an estimate"


def test_case_answer_matches_hand_figure():
    # Static factors of 10.090 and 11.221 at 70 C average to 10.655, and times pi^2/8 give 11.188 dB.
    assert abs(make_cases.noise_factor("a") - 10.090) < 0.001, f"state A factor {make_cases.noise_factor('a'):.4f}"
    assert abs(make_cases.noise_factor("b") - 11.221) < 0.001, f"state B factor {make_cases.noise_factor('b'):.4f}"
    assert abs(make_cases.NF_DSB_DB - 11.188) < 0.001, f"case answer {make_cases.NF_DSB_DB:.4f} dB"


def slipped_factor(state, ratio, source_scale=1.0):
    total, shares = make_cases.group_shares(state)
    source = shares["source"] * total * source_scale
    return (total - source + source * ratio) / (source * ratio)


def test_tolerance_separates_likely_slips():
    # Each slip moves the answer by more than the 1 % that the known case allows.
    right = 290 / (make_cases.NOISE_CELSIUS + 273.15)
    dsb = math.pi ** 2 / 8

    def both(ratio, source_scale=1.0):
        return (slipped_factor("a", ratio, source_scale) + slipped_factor("b", ratio, source_scale)) / 2

    slips = {"no temperature ratio": both(1.0) * dsb,
             "ratio on Celsius": both(290 / make_cases.NOISE_CELSIUS) * dsb,
             "one source resistor": both(right, 0.5) * dsb,
             "no DSB factor": both(right),
             "state A alone": slipped_factor("a", right) * dsb}
    expected = 10 ** (make_cases.NF_DSB_DB / 10)
    assert abs(both(right) * dsb / expected - 1) < 1e-9, "the slips do not start from the case's own answer"
    for name, factor in slips.items():
        print(f"{name}: {10 * math.log10(factor):.3f} dB against {make_cases.NF_DSB_DB:.3f} dB")
        assert abs(factor / expected - 1) > 0.02, f"{name} lands within the tolerance"


def test_shares_match_case(tmp_path):
    done = run_post(noise_run(tmp_path))
    assert done.returncode == 0, f"post failed: {done.stderr}"
    printed = {(state, group): float(value) for state, group, value in SHARE.findall(done.stdout)}
    for state in ("a", "b"):
        _, shares = make_cases.group_shares(state)
        assert {group for printed_state, group in printed if printed_state == state} == set(shares), \
            f"state {state} printed other groups than {sorted(shares)}"
        for group, share in shares.items():
            assert abs(printed[(state, group)] - 100 * share) < 0.01, \
                f"state {state} {group} printed {printed[(state, group)]} % against {100 * share:.3f} %"


def test_estimate_uses_simulated_temperature(tmp_path):
    figures_read, _ = estimate(noise_run(tmp_path), make_cases.NOISE_CELSIUS)
    assert abs(figures_read["nf_dsb_db"] - make_cases.NF_DSB_DB) < 1e-4, \
        f"estimate gave {figures_read['nf_dsb_db']:.5f} against {make_cases.NF_DSB_DB:.5f} dB"


# refused input

def test_missing_file_is_refused(tmp_path):
    folder = noise_run(tmp_path)
    (folder / "noise_b.txt").unlink()
    assert_refused(run_post(folder), "cannot read")


def test_missing_operating_point_is_refused(tmp_path):
    folder = noise_run(tmp_path)
    (folder / "op_a.txt").unlink()
    assert_refused(run_post(folder), "cannot read")


@pytest.mark.parametrize("spoiled, reason", [
    ("noise_garbled", "not a number"),
    ("noise_unbalanced", "add up"),
    ("noise_no_loads", "no device under xdut.xload"),
    ("noise_silent_loads", "loads makes no noise"),
])
def test_spoiled_case_is_refused(spoiled, reason, tmp_path):
    assert_refused(run_post(noise_run(tmp_path, spoiled)), reason)


def test_unswapped_state_is_refused(tmp_path):
    folder = noise_run(tmp_path)
    shutil.copy(folder / "op_a.txt", folder / "op_b.txt")
    assert_refused(run_post(folder), "LON should be high")


def test_components_that_miss_their_device_are_refused(tmp_path):
    folder = noise_run(tmp_path)
    path = folder / "noise_a.txt"
    text = path.read_text()
    name = "onoise.m.xdut.xpair.xmp.msky130_fd_pr__nfet_01v8.id"
    old = re.search(rf"^{re.escape(name)} = (\S+)$", text, re.M)
    path.write_text(text.replace(old.group(0), f"{name} = {2 * float(old.group(1)):.10e}"))
    assert_refused(run_post(folder), "components of onoise.m.xdut.xpair.xmp")


@pytest.mark.parametrize("settings, reason", [
    ({"SIGNOFF_TEMP": "27"}, "not at the corner"),
    ({"SIGNOFF_TEMP": None}, "SIGNOFF_TEMP is not set"),
    ({"SIGNOFF_TEMP": "hot"}, "not a number"),
])
def test_bad_temperature_is_refused(settings, reason, tmp_path):
    assert_refused(run_post(noise_run(tmp_path), **settings), reason)


def test_read_values_refuses_a_line_without_a_value(tmp_path):
    path = tmp_path / "noise_a.txt"
    path.write_text("frequency = 1.0e+07\nonoise_spectrum\n")
    with pytest.raises(MeasurementError, match="not a name = number line"):
        read_values(path)
