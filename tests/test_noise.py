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
from returnlink.noise import INPUT_GROUPS, OUTPUT_GROUPS, HELD_INPUT_SIDE, estimate, read_values

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

# match any line the signoff tool takes for a figure
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)", re.M)

SHARE = re.compile(r"^state (a|b) share, ([a-z ]+): (\S+) %$", re.M)

BOLTZMANN = 1.380649e-23


def run_post(folder, celsius=make_cases.NOISE_CELSIUS, **settings):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.26", "SIGNOFF_CORNER": "fast_hot",
                    "SIGNOFF_HIGH_RANGE": "1", "SIGNOFF_TEMP": f"{celsius:g}"}
    environment |= settings
    environment = {name: value for name, value in environment.items() if value is not None}
    done = subprocess.run([sys.executable, "-m", "returnlink.post", "noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    print(f"post noise exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def noise_run(tmp_path, spoiled=None, case="noise"):
    # copy the clean run and lay a spoiled file over it
    folder = tmp_path / "run"
    shutil.copytree(CASES / case, folder)
    if spoiled:
        for path in (CASES / spoiled).glob("*.txt"):
            shutil.copy(path, folder / path.name)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path.name} holds '{old}' {text.count(old)} times"
    path.write_text(text.replace(old, new))


def value_line(path, name):
    found = re.search(rf"^{re.escape(name)} = (\S+)$", path.read_text(), re.M)
    assert found, f"{path.name} has no line for {name}"
    return found.group(0), float(found.group(1))


def figures(text):
    return {name: float(value) for name, value in FIGURE.findall(text)}


def assert_refused(done, reason):
    assert done.returncode != 0, "post passed"
    assert not figures(done.stdout), "post printed a figure"
    assert reason in done.stderr, f"post did not say '{reason}' on stderr"


# known answers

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
    # Static factors of 8.766 and 9.604 at 70 C average to 9.185, and times pi^2/8 give 10.543 dB.
    assert abs(make_cases.noise_factor("a") - 8.766) < 0.001, f"state A factor {make_cases.noise_factor('a'):.4f}"
    assert abs(make_cases.noise_factor("b") - 9.604) < 0.001, f"state B factor {make_cases.noise_factor('b'):.4f}"
    assert abs(make_cases.NF_DSB_DB - 10.543) < 0.001, f"case answer {make_cases.NF_DSB_DB:.4f} dB"


def divider_factor(pins, gain_after_pins, output=None):
    # Source noise and output noise both referred to the source's open-circuit voltage at 290 K
    output = sum(make_cases.DIVIDER_OUTPUT.values()) if output is None else output
    source = 4 * BOLTZMANN * 290 * 200
    faint = 5e-12 * (make_cases.DIVIDER_CELSIUS + 273.15) / 290
    return 1 + output / (source * (abs(pins) * gain_after_pins) ** 2) + faint


def test_divider_gives_known_factor(tmp_path):
    # The amplifier's path after the pins is y21 |Y_s/(Y_s + Y_d)| |Z| A_f, with the divider of 403 MHz before it.
    path = (make_cases.DIVIDER_Y21 * make_cases.DIVIDER_DIVISION * make_cases.DIVIDER_LOAD
            * make_cases.DIVIDER_FOLLOWER)
    right = divider_factor(make_cases.DIVIDER_PINS["rf"], path)
    print(f"divider case: static factor {right:.4f}, {10 * math.log10(right * math.pi ** 2 / 8):.3f} dB DSB")
    done = run_post(noise_run(tmp_path, case="noise_divider"), celsius=make_cases.DIVIDER_CELSIUS)
    assert done.returncode == 0, f"post failed: {done.stderr}"
    factor = 10 ** (figures(done.stdout)["nf_dsb_db"] / 10) / (math.pi ** 2 / 8)
    assert abs(factor / right - 1) < 0.005, f"static factor {factor:.5f} against {right:.5f}"

    # Each slip moves the answer by more than twice the tolerance.
    static = make_cases.DIVIDER_Y21 * make_cases.DIVIDER_LOAD * make_cases.DIVIDER_FOLLOWER
    held = sum(make_cases.DIVIDER_OUTPUT.values()) + 2 * 2e-15 + 3e-16 + 2e-17 + 2 * 1e-20
    slips = {"10 MHz static gain": divider_factor(make_cases.DIVIDER_PINS["if"], static),
             "10 MHz pins' division": divider_factor(make_cases.DIVIDER_PINS["if"], path),
             "half the test current": divider_factor(make_cases.DIVIDER_PINS["rf"], 2 * path),
             "no drain division": divider_factor(make_cases.DIVIDER_PINS["rf"], path / make_cases.DIVIDER_DIVISION),
             "held input side counted": divider_factor(make_cases.DIVIDER_PINS["rf"], path, held)}
    for name, slipped in slips.items():
        print(f"{name}: {slipped:.4f} against {right:.4f}")
        assert abs(slipped / right - 1) > 0.01, f"{name} lands within the tolerance"


def test_tolerance_separates_likely_slips():
    # Each slip of the main case moves the answer by more than the 1 % that it allows.
    ratio = 290 / (make_cases.NOISE_CELSIUS + 273.15)
    dsb = math.pi ** 2 / 8

    def factor(state, source_ratio=ratio, source_scale=1.0):
        total, shares = make_cases.group_shares(state)
        source = shares["source"] * total
        return (total - source + source * source_scale * source_ratio / ratio) / (source * source_scale
                                                                                   * source_ratio / ratio)

    def both(**slip):
        return (factor("a", **slip) + factor("b", **slip)) / 2

    slips = {"no temperature ratio": both(source_ratio=1.0) * dsb,
             "ratio on Celsius": both(source_ratio=290 / make_cases.NOISE_CELSIUS) * dsb,
             "one source resistor": both(source_scale=0.5) * dsb,
             "no DSB factor": both(),
             "state A alone": factor("a") * dsb}
    expected = 10 ** (make_cases.NF_DSB_DB / 10)
    assert abs(both() * dsb / expected - 1) < 1e-9, "the slips do not start from the case's own answer"
    for name, slipped in slips.items():
        print(f"{name}: {10 * math.log10(slipped):.3f} dB against {make_cases.NF_DSB_DB:.3f} dB")
        assert abs(slipped / expected - 1) > 0.02, f"{name} lands within the tolerance"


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

@pytest.mark.parametrize("name", ["noise_b.txt", "op_a.txt", "input_noise.txt", "input_op.txt", "lo_run.txt",
                                  "drains_a.txt", "output_b.txt", "static_a.txt", "loaded_b.txt", "input_ac.txt"])
def test_missing_file_is_refused(name, tmp_path):
    folder = noise_run(tmp_path)
    (folder / name).unlink()
    assert_refused(run_post(folder), "cannot read")


@pytest.mark.parametrize("name, key", [
    ("input_ac.txt", "frequency_hz"),
    ("input_noise.txt", "frequency"),
    ("noise_a.txt", "frequency"),
    ("output_b.txt", "frequency_hz"),
    ("drains_a.txt", "frequency_hz"),
])
def test_missing_frequency_is_refused(name, key, tmp_path):
    folder = noise_run(tmp_path)
    line, _ = value_line(folder / name, key)
    edit(folder / name, line + "\n", "")
    assert_refused(run_post(folder), f"has no {key}")


@pytest.mark.parametrize("name, key, other, reason", [
    ("input_noise.txt", "frequency", 10e6, "not 4.03e+08 Hz"),
    ("input_ac.txt", "frequency_hz", 10e6, "not 4.03e+08 Hz"),
    ("drains_b.txt", "frequency_hz", 10e6, "not 4.03e+08 Hz"),
    ("noise_b.txt", "frequency", 403e6, "not 1e+07 Hz"),
    ("output_a.txt", "frequency_hz", 403e6, "not 1e+07 Hz"),
])
def test_swapped_frequency_is_refused(name, key, other, reason, tmp_path):
    folder = noise_run(tmp_path)
    line, _ = value_line(folder / name, key)
    edit(folder / name, line, f"{key} = {other:.10e}")
    assert_refused(run_post(folder), reason)


@pytest.mark.parametrize("spoiled, reason", [
    ("noise_garbled", "not a number"),
    ("noise_unbalanced", "add up"),
    ("noise_no_loads", "no device under xload"),
    ("noise_silent_loads", "loads makes no noise"),
])
def test_spoiled_case_is_refused(spoiled, reason, tmp_path):
    assert_refused(run_post(noise_run(tmp_path, spoiled)), reason)


def test_missing_pair_at_the_rf_is_refused(tmp_path):
    # the input side without the pair, and a total that matches what is left
    folder = noise_run(tmp_path)
    (folder / "input_noise.txt").write_text(make_cases.input_noise_text(skip=("xinpair",)))
    assert_refused(run_post(folder), "no device under xinpair")


def test_unswapped_state_is_refused(tmp_path):
    folder = noise_run(tmp_path)
    shutil.copy(folder / "op_a.txt", folder / "op_b.txt")
    assert_refused(run_post(folder), "LON should be high")


def test_components_that_miss_their_device_are_refused(tmp_path):
    folder = noise_run(tmp_path)
    line, value = value_line(folder / "noise_a.txt", "onoise.m.xpair.x0.msky130_fd_pr__nfet_01v8")
    edit(folder / "noise_a.txt", line, f"onoise.m.xpair.x0.msky130_fd_pr__nfet_01v8 = {2 * value:.10e}")
    assert_refused(run_post(folder), "components of onoise.m.xpair.x0")


def test_failed_meas_is_refused(tmp_path):
    # A failed meas leaves the drain hold at the deck's starting value of -1 V.
    folder = noise_run(tmp_path)
    line, _ = value_line(folder / "input_op.txt", "drain_n")
    edit(folder / "input_op.txt", line, f"drain_n = {-1:.10e}")
    assert_refused(run_post(folder), "meas failed")


def test_unsettled_lo_run_is_refused(tmp_path):
    folder = noise_run(tmp_path)
    (folder / "lo_run.txt").write_text(make_cases.lo_run_text(make_cases.NOISE_LEVELS, make_cases.NOISE_LO_CURRENT,
                                                              drift=3e-3))
    assert_refused(run_post(folder), "has not settled")


def test_pair_current_off_the_lo_run_is_refused(tmp_path):
    folder = noise_run(tmp_path)
    line, value = value_line(folder / "input_op.txt", "pair_current")
    edit(folder / "input_op.txt", line, f"pair_current = {1.05 * value:.10e}")
    assert_refused(run_post(folder), "from the LO run's")


def test_source_off_the_ac_run_is_refused(tmp_path):
    # y21 read twice as large as the noise run saw it
    folder = noise_run(tmp_path)
    for key in ("y21_real", "y21_imag"):
        line, value = value_line(folder / "input_ac.txt", key)
        edit(folder / "input_ac.txt", line, f"{key} = {2 * value:.10e}")
    assert_refused(run_post(folder), "the noise and the .ac disagree")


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


# the bench deck

def test_groups_name_the_deck_instances():
    deck = (ROOT / "benches" / "noise.sp").read_text().lower().splitlines()
    names = {line.split()[0] for line in deck if line.strip() and not line.startswith(("*", "."))}
    for groups in (INPUT_GROUPS, OUTPUT_GROUPS, HELD_INPUT_SIDE):
        for group, prefixes in groups.items():
            for prefix in prefixes:
                print(f"{group}: {prefix[0]}")
                assert prefix[0] in names, f"group {group} names {prefix[0]}, which the deck does not hold"
