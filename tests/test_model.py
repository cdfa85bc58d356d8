# Model equations and the model bench's readers

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, mixer_model as model
from returnlink.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))
import make_model_cases as cases  # noqa: E402


def differential_pair(g1, g3):
    # With no tail, i_p - i_n = g1 v_d + (g3/4) v_d^3.
    return lambda v: g1 * v + g3 / 4 * v ** 3


def two_tone_iip3(transfer, amplitude):
    # Apply two equal tones on a whole-period grid and extrapolate the intercept from one level.
    count = 4096
    phase = 2 * math.pi * np.arange(count) / count
    tones = amplitude * (np.cos(40 * phase) + np.cos(41 * phase))
    spectrum = np.abs(np.fft.rfft(transfer(tones))) * 2 / count
    fundamental, product = spectrum[40], spectrum[42]
    return amplitude * math.sqrt(fundamental / product)


def fundamental_gain(transfer, amplitude):
    count = 4096
    phase = 2 * math.pi * np.arange(count) / count
    spectrum = np.abs(np.fft.rfft(transfer(amplitude * np.cos(phase)))) * 2 / count
    return spectrum[1] / amplitude


# equations

def test_conversion_gain_of_known_terms():
    gain = model.conversion_gain(3e-3, 2500, 0.8)
    print(f"gain {model.decibels(gain):.4f} dB")
    assert model.decibels(gain) == pytest.approx(20 * math.log10(2 / math.pi * 3e-3 * 2500 * 0.8), abs=1e-9)
    assert model.decibels(gain) == pytest.approx(11.640, abs=0.001)


def test_gain_refuses_a_missing_term():
    with pytest.raises(model.ModelError):
        model.conversion_gain(3e-3, 0, 0.8)
    with pytest.raises(model.ModelError):
        model.conversion_gain(float("nan"), 2500, 0.8)


def test_quad_admittance_shunts_the_load():
    assert model.shunt(2000, 1 / 2000) == pytest.approx(1000)
    assert abs(model.shunt(2000, 0)) == pytest.approx(2000)


@pytest.mark.parametrize("g3", [-0.4, 0.4])
def test_iip3_of_a_pure_cubic(g3):
    # A two-tone record at a level far below the intercept gives the intercept itself.
    g1 = 3.5e-3
    predicted = model.iip3_amplitude(g1, g3)
    measured = two_tone_iip3(differential_pair(g1, g3), 2e-3)
    print(f"g3 {g3}: predicted {predicted * 1e3:.2f} mV, two tones {measured * 1e3:.2f} mV")
    assert predicted == pytest.approx(2 * math.sqrt(4 / 3 * g1 / abs(g3)))
    assert measured == pytest.approx(predicted, rel=0.01)
    assert 20 * math.log10(measured / predicted) == pytest.approx(0, abs=0.1)


def test_iip3_from_a_fitted_sweep():
    # Fit one device's curve, then check the pair's intercept by two tones on that same curve.
    coefficients = [130e-6, 3.5e-3, 45e-3, 0.34, -2.0, 5.0]
    cubic = np.polynomial.polynomial.Polynomial(coefficients)
    gate = np.arange(-0.1, 0.1 + 2.5e-4, 5e-4) + 0.47
    g1, g2, g3 = model.taylor_coefficients(gate, cubic(gate - 0.47), 0.47, 0.04, 5)
    print(f"fitted g1 {g1:.6g} g2 {g2:.6g} g3 {g3:.6g}")
    assert (g1, g2, g3) == pytest.approx((3.5e-3, 45e-3, 0.34), rel=1e-6)
    pair = lambda v: cubic(v / 2) - cubic(-v / 2)  # noqa: E731
    assert two_tone_iip3(pair, 2e-3) == pytest.approx(model.iip3_amplitude(g1, g3), rel=0.01)


def test_fit_refuses_a_poor_sweep():
    gate = np.linspace(0.40, 0.47, 141)
    with pytest.raises(model.ModelError, match="both sides"):
        model.taylor_coefficients(gate, gate * 1e-3, 0.47, 0.04)
    gate = np.linspace(0.37, 0.57, 401)
    drain = gate * 1e-3
    drain[200] = float("nan")
    with pytest.raises(model.ModelError, match="not a number"):
        model.taylor_coefficients(gate, drain, 0.47, 0.04)
    with pytest.raises(model.ModelError, match="within"):
        model.taylor_coefficients(gate[::50], gate[::50] * 1e-3, 0.47, 0.04)


@pytest.mark.parametrize("g3, sense, step", [(-0.4, "compression", -1.0), (0.4, "expansion", 1.0)])
def test_compression_point_of_a_pure_cubic(g3, sense, step):
    g1 = 3.5e-3
    amplitude, found = model.compression_amplitude(g1, g3)
    gain = fundamental_gain(differential_pair(g1, g3), amplitude)
    print(f"{found} at {amplitude * 1e3:.2f} mV: {20 * math.log10(gain / g1):.4f} dB")
    assert found == sense
    assert 20 * math.log10(gain / g1) == pytest.approx(step, abs=0.01)


def test_available_power_through_the_pins():
    # 0.2 V peak from 200 ohm into open pins is 25 uW available; matched pins see half the source.
    open_pins = model.available_power_dbm(0.2, complex(1e12, 0))
    matched = model.available_power_dbm(0.2, complex(200, 0))
    print(f"open {open_pins:.3f} dBm, matched {matched:.3f} dBm")
    assert open_pins == pytest.approx(10 * math.log10(0.2 ** 2 / (8 * 200) / 1e-3), abs=1e-6)
    assert open_pins == pytest.approx(-16.021, abs=0.001)
    assert matched - open_pins == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_dsb_noise_of_a_noiseless_transconductor():
    source = model.source_density(1.0)
    factor = model.dsb_noise_factor(0, 0, 5.0, source)
    print(f"noiseless: {10 * math.log10(factor):.4f} dB")
    assert 10 * math.log10(factor) == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=1e-9)
    assert 10 * math.log10(factor) == pytest.approx(0.912, abs=0.001)


def test_dsb_noise_refers_each_density_to_the_pins():
    # A pair density equal to the source's, or an output density equal to the source's times the gain
    # squared, doubles the static factor.
    source = model.source_density(0.9)
    assert source == pytest.approx(4 * 1.380649e-23 * 290 * 200 * 0.81)
    doubled = 10 * math.log10(2 * math.pi ** 2 / 8)
    assert 10 * math.log10(model.dsb_noise_factor(source, 0, 5.0, source)) == pytest.approx(doubled)
    assert 10 * math.log10(model.dsb_noise_factor(0, source * 25, 5.0, source)) == pytest.approx(doubled)
    with pytest.raises(model.ModelError):
        model.dsb_noise_factor(-source, 0, 5.0, source)


def test_offset_and_lo_tone():
    # nfet_01v8 at W 320 um, L 0.3 um: 3.356 mV um scaled by 1.1636 over sqrt(96 um2), times sqrt(2).
    sigma = model.offset_sigma(320, 0.3)
    print(f"offset sigma {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(0.5637e-3, rel=0.002)
    assert model.offset_sigma(80, 1.2) == pytest.approx(sigma, rel=0.2)
    tone = model.lo_tone_rms(3.5e-3, 0.5e-3, 320, 0.16)
    assert tone == pytest.approx(4 / math.pi * 3.5e-3 * 0.5e-3 * 320 * 0.16 / math.sqrt(2))


# readers of the block results

def test_pair_quad_reader_on_known_tones(tmp_path):
    cases.pair_quad(tmp_path)
    eta_gm, pins, admittance, drains = bench.read_pair_quad(tmp_path)
    print(f"eta*gm {eta_gm * 1e3:.5f} mS, quad {admittance * 1e6} uS")
    assert eta_gm == pytest.approx(cases.ETA_GM, rel=1e-3)
    assert pins == cases.PINS_IMPEDANCE
    assert admittance.real == pytest.approx(cases.QUAD_ADMITTANCE, rel=1e-3)
    assert abs(admittance.imag) < 1e-3 * cases.QUAD_ADMITTANCE
    assert drains == pytest.approx(cases.SOURCE_MEAN, abs=1e-6)


def test_sweep_reader_fits_the_device(tmp_path):
    cases.pair_sweep(tmp_path, [130e-6, 3.5e-3, 45e-3, 0.34], 0.4743)
    g1, g2, g3 = bench.read_pair_sweep(tmp_path, 0.4743)
    assert (g1, g2, g3) == pytest.approx((3.5e-3, 45e-3, 0.34), rel=1e-4)


def test_operating_point_reader(tmp_path):
    cases.operating_point(tmp_path)
    assert bench.read_operating_point(tmp_path) == pytest.approx(cases.OPERATING_POINT)


@pytest.mark.parametrize("spoil", ["missing file", "missing value", "garbled value", "short sweep", "no pins"])
def test_missing_or_garbled_block_result_fails(tmp_path, spoil):
    if spoil == "missing value":
        cases.operating_point(tmp_path, drop=["lo_bias"])
    elif spoil == "garbled value":
        cases.operating_point(tmp_path, garble="gate_feed")
    elif spoil == "short sweep":
        cases.pair_sweep(tmp_path, [130e-6, 3.5e-3], 0.4743, rows=60)
    elif spoil == "no pins":
        cases.pair_quad(tmp_path)
        os.remove(tmp_path / "pins.txt")
    with pytest.raises((MeasurementError, model.ModelError)) as error:
        if spoil in ("short sweep",):
            bench.read_pair_sweep(tmp_path, 0.4743)
        elif spoil == "no pins":
            bench.read_pair_quad(tmp_path)
        else:
            bench.read_operating_point(tmp_path)
    print(f"{spoil}: {error.value}")


def test_conversion_deck_takes_the_bench_stimulus(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "conversion.sp").write_text(
        "Title\n.include ../circuits/mixer.spice\n.param vdd=1.2\n.param high_range=1\n.param prf_dbm=-40\n.end\n")
    deck = bench.conversion_deck(str(tmp_path))
    assert ".param vdd=" not in deck and ".param high_range=" not in deck
    assert ".param prf_dbm=-40" in deck
    assert f".include {tmp_path}/circuits/mixer.spice" in deck
    assert deck.index(".include header.spice") < deck.index(".include point.spice")
    (tmp_path / "benches" / "conversion.sp").write_text("Title\n.param vdd=1.2\n.end\n")
    with pytest.raises(MeasurementError, match="no longer includes"):
        bench.conversion_deck(str(tmp_path))


def test_a_deck_that_writes_nothing_fails(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("Quiet deck\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    runner = bench.Runner(str(tmp_path), str(ROOT), 1)
    with pytest.raises(MeasurementError, match="wrote no quiet.txt"):
        runner.simulate(str(deck), "quiet", ["quiet.txt"])


def test_bench_without_its_settings_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "SIGNOFF_HIGH_RANGE is not set" in done.stderr
    assert "gain_error_db" not in done.stdout
