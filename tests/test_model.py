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

# Factors of the tt, high range figures, rounded, and the gain they give, worked by hand
Y21 = complex(3.72e-3, -1.08e-3)
SOURCE_ADMITTANCE = complex(1.975e-3, 0.132e-3)
DRAIN_CAPACITANCE = 268e-15
EFFICIENCY = 0.98
LOAD = complex(2570, -540)
QUAD_ADMITTANCE = complex(30.6e-6, 2.8e-6)
FOLLOWER = complex(0.83, -0.14)


def composed(y21=Y21, source=SOURCE_ADMITTANCE, capacitance=DRAIN_CAPACITANCE, efficiency=EFFICIENCY, load=LOAD,
             quad=QUAD_ADMITTANCE, follower=FOLLOWER, frequency=403e6):
    division = model.drain_division(source, capacitance, frequency)
    return model.decibels(model.conversion_gain(y21, division, efficiency, model.shunt(load, quad), follower))


def hand_gain():
    omega = 2 * math.pi * 403e6
    division = abs(SOURCE_ADMITTANCE) / abs(SOURCE_ADMITTANCE + 1j * omega * DRAIN_CAPACITANCE)
    shunted = abs(1 / (1 / LOAD + QUAD_ADMITTANCE))
    return 20 * math.log10(2 / math.pi * abs(Y21) * division * EFFICIENCY * shunted * abs(FOLLOWER))


def test_conversion_gain_of_known_factors():
    gain = composed()
    print(f"composed {gain:.4f} dB, by hand {hand_gain():.4f} dB")
    assert gain == pytest.approx(hand_gain(), abs=1e-9)
    assert gain == pytest.approx(13.227, abs=0.001)


@pytest.mark.parametrize("fault, arguments", [
    ("y21 doubled", {"y21": 2 * Y21}),
    ("load halved", {"load": LOAD / 2}),
    ("C_d in place of Y_s", {"source": complex(0, 2 * math.pi * 403e6 * DRAIN_CAPACITANCE),
                             "capacitance": abs(SOURCE_ADMITTANCE) / (2 * math.pi * 403e6)}),
    ("drain division at the IF", {"frequency": 10e6}),
    ("efficiency left out", {"efficiency": 1.0}),
    ("quad admittance left out", {"quad": 0}),
])
def test_gain_catches_a_wrong_factor(fault, arguments):
    # Each slip moves the gain by more than the 0.05 dB that the composition must hold.
    moved = composed(**arguments) - hand_gain()
    print(f"{fault}: {moved:+.3f} dB")
    assert abs(moved) > 0.05


def test_drain_division_of_known_terms():
    # A capacitance whose admittance equals a real Y_s passes 1/sqrt(2) at 45 degrees.
    frequency = 403e6
    capacitance = 2e-3 / (2 * math.pi * frequency)
    division = model.drain_division(2e-3, capacitance, frequency)
    assert abs(division) == pytest.approx(1 / math.sqrt(2))
    assert math.degrees(np.angle(division)) == pytest.approx(-45)
    assert model.drain_division(2e-3, 0, frequency) == pytest.approx(1)


def test_gain_refuses_a_missing_factor():
    division = model.drain_division(SOURCE_ADMITTANCE, DRAIN_CAPACITANCE, 403e6)
    with pytest.raises(model.ModelError):
        model.conversion_gain(Y21, division, EFFICIENCY, 0, FOLLOWER)
    with pytest.raises(model.ModelError):
        model.conversion_gain(float("nan"), division, EFFICIENCY, LOAD, FOLLOWER)
    with pytest.raises(model.ModelError, match="no share"):
        model.conversion_gain(Y21, 1.5, EFFICIENCY, LOAD, FOLLOWER)
    with pytest.raises(model.ModelError):
        model.drain_division(0, DRAIN_CAPACITANCE, 403e6)
    with pytest.raises(model.ModelError):
        model.drain_division(SOURCE_ADMITTANCE, -1e-15, 403e6)


def test_loaded_division_and_pins_impedance():
    # With no feedback the loaded division is the held one; a matched 200 ohm pins' impedance takes half.
    assert model.loaded_division(0.95, 0, Y21, SOURCE_ADMITTANCE, 1e-3j) == pytest.approx(0.95)
    feedback = complex(0.02, 0.05)
    expected = 0.95 / (1 + feedback * Y21 / (SOURCE_ADMITTANCE + 1e-3j))
    assert model.loaded_division(0.95, feedback, Y21, SOURCE_ADMITTANCE, 1e-3j) == pytest.approx(expected)
    assert model.pins_impedance(0.5) == pytest.approx(200)
    pins = complex(80, -540)
    assert model.pins_impedance(pins / (pins + 200)) == pytest.approx(pins)
    with pytest.raises(model.ModelError):
        model.pins_impedance(1)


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
    # With a flat bias shift the point is the cubic's own.
    g1 = 3.5e-3
    amplitude, found = model.compression_amplitude(g1, 45e-3, g3, [(50e-6, 0.0)])
    gain = fundamental_gain(differential_pair(g1, g3), amplitude)
    print(f"{found} at {amplitude * 1e3:.2f} mV: {20 * math.log10(gain / g1):.4f} dB")
    assert found == sense
    assert 20 * math.log10(gain / g1) == pytest.approx(step, abs=0.01)


def test_compression_point_of_the_bias_shift_alone():
    # g3 = 0 and a gain that falls 2 dB per 50 uA of rise: g2 v^2 / 8 = 25 uA at the point.
    g2 = 45e-3
    amplitude, found = model.compression_amplitude(3.5e-3, g2, 0.0, [(50e-6, -2.0)])
    print(f"{found} at {amplitude * 1e3:.2f} mV")
    assert found == "compression"
    assert amplitude == pytest.approx(math.sqrt(8 * 25e-6 / g2), rel=1e-6)


def shifted_device(coefficients, slope_db_per_ampere):
    # A device polynomial behind a stage whose gain follows the pair's mean current, read by FFT.
    device = np.polynomial.polynomial.Polynomial(coefficients)

    def change_db(amplitude):
        count = 4096
        phase = 2 * math.pi * np.arange(count) / count
        gate = amplitude / 2 * np.cos(phase)
        pair = device(gate) - device(-gate)
        rise = np.mean(device(gate)) - coefficients[0]
        fundamental = np.abs(np.fft.rfft(pair))[1] * 2 / count
        return 20 * math.log10(fundamental / (coefficients[1] * amplitude)) + slope_db_per_ampere * rise

    return change_db


@pytest.mark.parametrize("g3", [0.36, -0.2])
def test_compression_point_of_a_known_polynomial(g3):
    # The cubic expands or compresses while the shift compresses; an FFT of the same polynomial gives the point.
    coefficients = [130e-6, 3.7e-3, 47e-3, g3]
    slope = -1.0 / 20e-6
    change_db = shifted_device(coefficients, slope)
    grid = np.linspace(1e-3, 0.3, 3000)
    measured = grid[np.argmax([change_db(amplitude) <= -1 for amplitude in grid])]
    shift = [(rise, slope * rise) for rise in (20e-6, 40e-6, 60e-6)]
    amplitude, found = model.compression_amplitude(3.7e-3, 47e-3, g3, shift)
    print(f"g3 {g3}: model {amplitude * 1e3:.2f} mV, FFT {measured * 1e3:.2f} mV")
    assert found == "compression"
    assert amplitude == pytest.approx(measured, rel=0.002)
    assert abs(change_db(amplitude) + 1) < 0.005


def test_bias_shift_table_is_checked():
    with pytest.raises(model.ModelError):
        model.shift_change_db([(20e-6, -0.5), (20e-6, -0.6)], 10e-6)
    with pytest.raises(model.ModelError):
        model.shift_change_db([(20e-6, float("nan"))], 10e-6)
    assert model.shift_change_db([(20e-6, -0.5), (40e-6, -1.5)], 30e-6) == pytest.approx(-1.0)
    assert model.shift_change_db([(20e-6, -0.5), (40e-6, -1.5)], 60e-6) == pytest.approx(-2.5)
    with pytest.raises(model.ModelError, match="less than"):
        model.compression_amplitude(3.7e-3, 47e-3, 0.0, [(50e-6, 0.0)])


def test_available_power_through_the_pins():
    # 0.2 V peak from 200 ohm into open pins is 25 uW available; matched pins see half the source.
    open_pins = model.available_power_dbm(0.2, complex(1e12, 0))
    matched = model.available_power_dbm(0.2, complex(200, 0))
    print(f"open {open_pins:.3f} dBm, matched {matched:.3f} dBm")
    assert open_pins == pytest.approx(10 * math.log10(0.2 ** 2 / (8 * 200) / 1e-3), abs=1e-6)
    assert open_pins == pytest.approx(-16.021, abs=0.001)
    assert matched - open_pins == pytest.approx(20 * math.log10(2), abs=1e-6)


def noise_sides(pair=0.0, output=0.0, held=0.95, loaded=0.88, gain=7.4, rf=403e6, intermediate=10e6):
    return ({"frequency": rf, "division": held, "density": pair},
            {"frequency": intermediate, "division": loaded, "density": output, "path_gain": gain})


def test_dsb_noise_of_a_noiseless_amplifier():
    factor = model.dsb_noise_factor(*noise_sides())
    print(f"noiseless: {10 * math.log10(factor):.4f} dB")
    assert 10 * math.log10(factor) == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=1e-9)
    assert 10 * math.log10(factor) == pytest.approx(0.912, abs=0.001)


def test_dsb_noise_behind_a_known_divider():
    # A noiseless amplifier behind a divider of 0.9 at the RF and 0.99 at the IF, with one known noise
    # at its input and one at its output, each equal to the source's own noise where it is referred.
    kT4R = 4 * 1.380649e-23 * 290 * 200
    rf_division, if_division, gain = 0.9, 0.99, 7.4
    pair = kT4R * rf_division ** 2
    output = kT4R * if_division ** 2 * gain ** 2
    factor = model.dsb_noise_factor(*noise_sides(pair, output, rf_division, if_division, gain))
    print(f"known divider: {10 * math.log10(factor):.4f} dB")
    assert factor == pytest.approx(3 * math.pi ** 2 / 8)

    # the pair's noise taken against the source at the IF's division instead reads 0.26 dB low
    slipped = model.dsb_noise_factor(*noise_sides(pair, output, if_division, if_division, gain))
    assert 10 * math.log10(factor / slipped) == pytest.approx(10 * math.log10(3 / (2 + 0.81 / 0.9801)))
    assert 10 * math.log10(factor / slipped) > 0.25


@pytest.mark.parametrize("slip", ["input at the IF", "output at the RF", "no input frequency", "no output frequency"])
def test_dsb_noise_refuses_a_missing_or_wrong_frequency(slip):
    inputs, outputs = noise_sides(1e-18, 1e-16)
    if slip == "input at the IF":
        inputs["frequency"] = 10e6
    elif slip == "output at the RF":
        outputs["frequency"] = 403e6
    elif slip == "no input frequency":
        del inputs["frequency"]
    else:
        outputs["frequency"] = None
    with pytest.raises(model.ModelError) as error:
        model.dsb_noise_factor(inputs, outputs)
    print(f"{slip}: {error.value}")


def test_dsb_noise_refuses_a_negative_density():
    with pytest.raises(model.ModelError):
        model.dsb_noise_factor(*noise_sides(-1e-18, 0))


def test_offset_and_lo_tone():
    # nfet_01v8 at W 320 um, L 0.3 um: 3.356 mV um scaled by 1.1636 over sqrt(96 um2), times sqrt(2).
    sigma = model.offset_sigma(320, 0.3)
    print(f"offset sigma {sigma * 1e3:.4f} mV")
    assert sigma == pytest.approx(0.5637e-3, rel=0.002)
    assert model.offset_sigma(80, 1.2) == pytest.approx(sigma, rel=0.2)
    tone = model.lo_tone_rms(3.5e-3, 0.5e-3, 320, 0.16)
    assert tone == pytest.approx(4 / math.pi * 3.5e-3 * 0.5e-3 * 320 * 0.16 / math.sqrt(2))


# readers of the block results

STEP = 20e-12
RF, LO, IF, DRAIN_TONE = 403e6, 393e6, 10e6, 11e6
QUAD_SOURCE = complex(1.975e-3, 0.13e-3)
QUAD_OUTPUT = complex(30e-6, 3e-6)
SOURCE_LEVEL = 0.3831
PAIR_MEAN = 141.7e-6


def phasor_wave(time, value, frequency):
    return np.real(value * np.exp(2j * math.pi * frequency * time))


def quad_table(folder, level=SOURCE_LEVEL):
    # Draw 10 uA of RF a side beside the pair; 0.9 of it enters the quad, whose sources take it at Y_s.
    time = np.arange(0, 1.2e-6 + STEP / 2, STEP)
    drawn = 2 * 10e-6 * np.exp(-0.5j * math.pi)
    entering = 0.9 * drawn
    image = 0.1 * drawn
    sources = -entering / QUAD_SOURCE
    ripple = 0.06 * np.cos(2 * math.pi * 2 * LO * time)
    drains = 5e-3 * np.sin(2 * math.pi * DRAIN_TONE * time)
    output = QUAD_OUTPUT * 5e-3 * np.exp(-0.5j * math.pi)
    converted = 2 / math.pi * 0.96 * abs(entering)
    difference = phasor_wave(time, output, DRAIN_TONE) + converted * np.cos(2 * math.pi * IF * time)
    through = phasor_wave(time, entering, RF) + phasor_wave(time, image, 2 * LO - RF)
    columns = {
        "ioutp": 130e-6 + difference / 2 + 20e-6 * np.cos(2 * math.pi * 2 * LO * time),
        "ioutn": 130e-6 - difference / 2 + 20e-6 * np.cos(2 * math.pi * 2 * LO * time),
        "injected": phasor_wave(time, drawn, RF),
        "pair_p": PAIR_MEAN + (through - phasor_wave(time, drawn, RF)) / 2,
        "pair_n": PAIR_MEAN - (through - phasor_wave(time, drawn, RF)) / 2,
        "entering": through,
        "sources_p": level + ripple + phasor_wave(time, sources / 2, RF),
        "sources_n": level + ripple - phasor_wave(time, sources / 2, RF),
        "gates": phasor_wave(time, 0.5e-3, RF),
        "drains": drains,
    }
    rows = np.column_stack([time] + list(columns.values()))
    header = "time " + " ".join(columns)
    np.savetxt(folder / "quad.txt", rows, fmt="%.12e", header=header, comments="")


def pair_rf_files(folder, drop=None, frequency=403e6):
    files = {
        "pair_rf_op.txt": {"current_p": 137.8e-6, "current_n": 137.8e-6, "return_current": 277.0e-6,
                           "gate_p": 0.4743, "gate_n": 0.4743},
        "pair_rf.txt": {"frequency_hz": frequency, "y21_real": 3.72e-3, "y21_imag": -1.08e-3, "pins_real": 13.2,
                        "pins_imag": -684.0, "division_real": 0.95, "division_imag": 0.09},
        "pair_rf_drain_if.txt": {"y22_hz": 11e6, "y22_real": 51e-6, "y22_imag": 2e-6},
        "pair_rf_drain_rf.txt": {"y22_hz": 403e6, "y22_real": 170e-6, "y22_imag": 0.87e-3, "feedback_real": 0.01,
                                 "feedback_imag": 0.05},
        "pair_rf_noise.txt": {"noise_hz": 403e6, "density": 1.3e-22},
    }
    for name, found in files.items():
        text = "".join(f"{key} = {value:.10e}\n" for key, value in found.items() if key != drop)
        (folder / name).write_text(text)


def test_quad_reader_on_known_tones(tmp_path):
    quad_table(tmp_path)
    quad = bench.read_quad(tmp_path)
    print({name: value for name, value in quad.items() if name != "drain_currents"})
    assert quad["source_admittance"] == pytest.approx(QUAD_SOURCE, rel=1e-3)
    assert quad["output_admittance"] == pytest.approx(QUAD_OUTPUT, rel=1e-3)
    assert quad["source_level"] == pytest.approx(SOURCE_LEVEL, abs=1e-6)
    assert quad["current"] == pytest.approx(PAIR_MEAN, rel=1e-4)
    assert quad["division"] == pytest.approx(0.9, rel=1e-3)
    assert quad["efficiency"] == pytest.approx(0.96, rel=1e-3)
    assert quad["bound"] == pytest.approx(0.96 * 0.9 / 1.0, rel=1e-3)
    assert abs(quad["gates"]) == pytest.approx(0.5e-3, rel=1e-3)
    assert quad["drain_currents"]["p"]["mean"] == pytest.approx(130e-6, rel=1e-4)
    assert abs(quad["drain_currents"]["p"]["2lo"]) == pytest.approx(20e-6, rel=1e-3)


def switching(time, frequency):
    # Commutate as an ideal quad does: +1 for half of each LO period and -1 for the other half.
    return np.where(np.cos(2 * math.pi * frequency * time) >= 0, 1.0, -1.0)


@pytest.mark.parametrize("depth, turn", [(0.0, 0.0), (0.3, 0.0), (0.3, 70.0), (0.6, -120.0)])
def test_entering_readings_of_a_known_time_varying_division(depth, turn):
    # The RF current drawn beside the pair is A sin(w_RF t), and the share that enters the quad varies at 2 LO
    # as d(t) = d0 + d2 cos(2 w_LO t + phi). The entering current then holds A d0 at 403 MHz and A d2 / 2 at
    # 383 MHz (and at 1189 MHz), and a square switching function passes 2/pi of the first two and 2/(3 pi) of
    # the 1189 MHz tone to the IF, with phases worked out by hand below.
    step = 2e-12
    start, stop = bench.BLOCK_WINDOW
    time = np.arange(0, stop + step / 2, step)
    amplitude, d0 = 20e-6, 0.75
    d2, phi = d0 * depth, math.radians(turn)
    drawn = amplitude * np.sin(2 * math.pi * RF * time)
    entering = drawn * (d0 + d2 * np.cos(4 * math.pi * LO * time + phi))
    output = entering * switching(time, LO)

    # IF phasors, as complex amplitudes of e^{j w_IF t}
    direct = 2 / math.pi * amplitude * d0 * np.exp(-0.5j * math.pi)
    folded = amplitude * d2 / math.pi * np.exp(1j * (-phi - 0.5 * math.pi))
    third = -amplitude * d2 / (3 * math.pi) * np.exp(1j * (phi - 0.5 * math.pi))
    converted = abs(direct + folded + third)

    found = bench.entering_readings(time, drawn, entering, output, start, stop)
    print(f"depth {depth}, phase {turn} deg: division {found['division']:.5f}, 383 MHz "
          f"{abs(found['image']) * 1e6:.4f} uA, efficiency {found['efficiency']:.5f} (known "
          f"{converted / (2 / math.pi * amplitude * d0):.5f}), bound {found['bound']:.5f}")
    assert found["division"] == pytest.approx(d0, rel=1e-3)
    assert abs(found["image"]) == pytest.approx(amplitude * d2 / 2, rel=1e-3, abs=1e-10)
    assert found["efficiency"] == pytest.approx(converted / (2 / math.pi * amplitude * d0), rel=2e-3)
    assert found["bound"] == pytest.approx(converted / (2 / math.pi * amplitude * (d0 + d2 / 2)), rel=2e-3)
    assert found["bound"] <= 1 + 2e-3


def test_pair_share_counts_the_gates_feedback():
    # 20 uA drawn beside the pair, and 0.5 mV fed back to its gates in antiphase, at 4 mS
    y21 = complex(4e-3, -1e-3)
    gates = -0.5e-3 * 20e-6 / abs(20e-6) * np.exp(1j * 0.1)
    entering = complex(15e-6, 2e-6)
    expected = abs(entering) / abs(20e-6 + y21 * gates)
    assert model.pair_share(entering, 20e-6, y21, gates) == pytest.approx(expected)
    assert model.pair_share(entering, 20e-6, y21, 0) == pytest.approx(abs(entering) / 20e-6)
    with pytest.raises(model.ModelError):
        model.pair_share(entering, 0, y21, 0)


def test_pair_rf_reader(tmp_path):
    pair_rf_files(tmp_path)
    pair = bench.read_pair_rf(tmp_path)
    assert pair["y21"] == complex(3.72e-3, -1.08e-3)
    assert pair["current"] == pytest.approx(137.8e-6)
    assert pair["return"] == pytest.approx(138.5e-6)
    assert pair["density"] == pytest.approx(1.3e-22 / abs(complex(3.72e-3, -1.08e-3)) ** 2)
    assert pair["division"] == complex(0.95, 0.09)


@pytest.mark.parametrize("spoil", ["no feedback", "ac at the IF", "no noise file"])
def test_pair_rf_reader_refuses_a_spoiled_result(tmp_path, spoil):
    if spoil == "no feedback":
        pair_rf_files(tmp_path, drop="feedback_imag")
    elif spoil == "ac at the IF":
        pair_rf_files(tmp_path, frequency=10e6)
    else:
        pair_rf_files(tmp_path)
        os.remove(tmp_path / "pair_rf_noise.txt")
    with pytest.raises((MeasurementError, model.ModelError)) as error:
        bench.read_pair_rf(tmp_path)
    print(f"{spoil}: {error.value}")


@pytest.mark.parametrize("text, expected", [
    ("drain_p_ff = 268.3\ndrain_n_ff = 268.1\ndrain_cap_ff = 268.3\n", 268.2e-15),
    ("drain_p_ff = 268.3\n", None),
    ("drain_p_ff = 268.3\ndrain_n_ff = 268.1\ndrain_n_ff = 268.1\n", None),
    ("drain_p_ff = 268.3\ndrain_n_ff = nan\n", None),
])
def test_drain_reader(tmp_path, text, expected):
    (tmp_path / "rf_pair_drain.log").write_text("Circuit: drain\n" + text)
    if expected is None:
        with pytest.raises(MeasurementError) as error:
            bench.read_drain(tmp_path)
        print(error.value)
    else:
        assert bench.read_drain(tmp_path) == pytest.approx(expected)


def test_efficiency_reader_refuses_a_missing_table(tmp_path):
    with pytest.raises(MeasurementError):
        bench.read_efficiency(tmp_path)


def test_pair_quad_reader_on_known_tones(tmp_path):
    cases.pair_quad(tmp_path)
    eta_gm = bench.read_pair_quad(tmp_path)
    print(f"eta*gm {eta_gm * 1e3:.5f} mS")
    assert eta_gm == pytest.approx(cases.ETA_GM, rel=1e-3)


def test_sweep_reader_fits_the_device(tmp_path):
    cases.pair_sweep(tmp_path, [130e-6, 3.5e-3, 45e-3, 0.34], 0.4743)
    g1, g2, g3 = bench.read_pair_sweep(tmp_path, 0.4743)
    assert (g1, g2, g3) == pytest.approx((3.5e-3, 45e-3, 0.34), rel=1e-4)


def operating_point(folder, **options):
    cases.operating_point(folder, **options)
    with open(folder / "operating_point.txt", "a") as file:
        file.write("supply = 1.2000000000e+00\n")


def test_operating_point_reader(tmp_path):
    operating_point(tmp_path)
    assert bench.read_operating_point(tmp_path) == pytest.approx(cases.OPERATING_POINT | {"supply": 1.2})


@pytest.mark.parametrize("spoil", ["missing file", "missing value", "garbled value", "no supply", "short sweep",
                                   "short quad table"])
def test_missing_or_garbled_block_result_fails(tmp_path, spoil):
    if spoil == "missing value":
        operating_point(tmp_path, drop=["lo_bias"])
    elif spoil == "garbled value":
        operating_point(tmp_path, garble="gate_feed")
    elif spoil == "no supply":
        cases.operating_point(tmp_path)
    elif spoil == "short sweep":
        cases.pair_sweep(tmp_path, [130e-6, 3.5e-3], 0.4743, rows=60)
    elif spoil == "short quad table":
        quad_table(tmp_path)
        lines = (tmp_path / "quad.txt").read_text().splitlines()
        (tmp_path / "quad.txt").write_text("\n".join(lines[:30000]) + "\n")
    with pytest.raises((MeasurementError, model.ModelError)) as error:
        if spoil == "short sweep":
            bench.read_pair_sweep(tmp_path, 0.4743)
        elif spoil == "short quad table":
            bench.read_quad(tmp_path)
        else:
            bench.read_operating_point(tmp_path)
    print(f"{spoil}: {error.value}")


# decks taken from other benches

CONVERSION_TEXT = """Title
.include ../circuits/mixer.spice
.include ../circuits/rf_gate_loads.spice
.include ../circuits/if_pin_loads.spice
.param vdd=1.2
.param high_range=1
.param prf_dbm=-40
.control
save v(rfp) v(rfn) i(vvdd)
tran 20p 1.5u 0 20p
wrdata conversion.txt rfd ifd isupply
.endc
.end
"""


def test_conversion_deck_takes_the_bench_stimulus(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "conversion.sp").write_text(CONVERSION_TEXT)
    deck = bench.conversion_deck(str(tmp_path))
    assert ".param vdd=" not in deck and ".param high_range=" not in deck
    assert ".param prf_dbm=-40" in deck
    assert f".include {tmp_path}/circuits/mixer.spice" in deck
    assert "rf_gate_loads.spice" not in deck and "if_pin_loads.spice" not in deck
    assert deck.index(".include header.spice") < deck.index(".include point.spice")
    assert "save v(rfp) v(rfn) i(vvdd) i(vssrf)\n" in deck
    assert deck.index("let ipair = i(vssrf)") < deck.index("wrdata conversion.txt rfd ifd isupply ipair")
    (tmp_path / "benches" / "conversion.sp").write_text("Title\n.param vdd=1.2\n.end\n")
    with pytest.raises(MeasurementError, match="no longer includes"):
        bench.conversion_deck(str(tmp_path))
    (tmp_path / "benches" / "conversion.sp").write_text(CONVERSION_TEXT.replace("save v(rfp)", "* v(rfp)"))
    with pytest.raises(MeasurementError, match="0 save"):
        bench.conversion_deck(str(tmp_path))


def test_the_project_conversion_deck_is_taken():
    deck = bench.conversion_deck(str(ROOT))
    assert "i(vssrf)" in deck and " ipair" in deck


def test_drain_deck_runs_at_the_operating_point(tmp_path):
    deck = bench.drain_deck(str(ROOT), 137.79e-6, 0.3831)
    print(deck)
    assert "vdp dp 0 dc 0.383100 ac 1" in deck and "vdn dn 0 dc 0.383100 ac 0" in deck
    assert "when i(vdp)=-137.7900u" in deck and "when i(vdn)=-137.7900u" in deck
    assert "drain_p_ua/137.7900 - 1" in deck
    assert "130u" not in deck and "dc 0.4 " not in deck and ".param vdd=" not in deck
    assert deck.index(".include header.spice") < deck.index("xdut")

    # a drain bench that no longer reads as expected stops the model
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "rf_pair_drain.sp").read_text().replace("dc 0.4 ac 1", "dc 0.45 ac 1")
    (tmp_path / "benches" / "rf_pair_drain.sp").write_text(text)
    with pytest.raises(MeasurementError, match="0 times"):
        bench.drain_deck(str(tmp_path), 137.79e-6, 0.3831)


def test_efficiency_deck_runs_at_the_operating_point():
    deck = bench.efficiency_deck(str(ROOT), 137.79e-6, 1.0033, 0.3706)
    assert "isp sp_sink 0 151.5690u" in deck and "isn sn_sink 0 124.0110u" in deck
    assert ".param lobias=1.003300" in deck and ".param load_drop=0.370600" in deck
    assert "143u" not in deck and "lo_coupling.spice" not in deck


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


def test_if_side_point_gives_the_sines_that_ngspice_draws():
    # Drain currents with known tones, read over the quad run's window as the bench reads them, must come back
    # as the SIN amplitudes and phases that rebuild them from time zero, since the IF side is fed with them.
    from returnlink.measure import mean, tone
    start, stop = bench.BLOCK_WINDOW
    time = np.linspace(0, stop, 480001)
    parts = {"p": (130e-6, (5e-6, 20.0), (40e-6, -75.0), (1e-6, 33.0), (0.3e-6, 150.0)),
             "n": (131e-6, (5e-6, 200.0), (40e-6, -75.0), (1e-6, 213.0), (0.3e-6, -30.0))}
    drain_currents = {}
    for side, (level, *tones) in parts.items():
        wave = level + sum(value * np.sin(2 * np.pi * frequency * time + math.radians(phase))
                           for (value, phase), frequency in zip(tones, bench.DRAIN_TONES))
        drain_currents[side] = {"mean": mean(time, wave, start, stop)}
        for name, frequency in zip(bench.DRAIN_TONE_NAMES, bench.DRAIN_TONES):
            drain_currents[side][name] = tone(time, wave, frequency, start, stop)
    point = bench.if_side_point(drain_currents)
    print(point)
    for side, (level, *tones) in parts.items():
        assert point[f"drain_mean_{side}"] == pytest.approx(level, rel=1e-6)
        for name, (value, phase) in zip(bench.DRAIN_TONE_NAMES, tones):
            assert point[f"drain_{name}_{side}"] == pytest.approx(value, rel=1e-3)
            turn = (point[f"drain_phase_{name}_{side}"] - phase + 180) % 360 - 180
            assert abs(turn) < 0.1
    assert not any(name.startswith(("phase_", "ripple_")) for name in point), "the pair's ripple run reads those"


def test_if_side_reader_on_known_tones(tmp_path):
    time = np.arange(0, 1.2e-6 + STEP / 2, STEP)
    fed = {"p": {"if": 5e-6 * np.exp(0.3j)}, "n": {"if": -5e-6 * np.exp(0.3j)}}
    load = complex(2300, -350)
    drains = -load * (fed["p"]["if"] - fed["n"]["if"])
    follower = complex(0.72, -0.18)
    columns = np.column_stack([time, phasor_wave(time, drains, IF), phasor_wave(time, follower * drains, IF)])
    np.savetxt(tmp_path / "if_side.txt", columns, fmt="%.12e", header="time drains ifd", comments="")
    found, seen = bench.read_if_side(tmp_path, fed)
    assert found == pytest.approx(follower, rel=1e-3)
    assert seen == pytest.approx(load, rel=1e-3)


def test_ripple_point_gives_the_sine_that_ngspice_draws():
    # A source waveform with known LO and 2 LO sines, read over the quad run's window as the bench reads
    # it, must come back as the SIN amplitudes and phases that rebuild it from time zero, since the pair's
    # ripple run drives its drains with them.
    from returnlink.measure import tone
    start, stop = bench.BLOCK_WINDOW
    time = np.linspace(0, stop, 480001)
    parts = {"p": ((0.03, 20.0), (0.08, -75.0)), "n": ((0.03, 200.0), (0.08, 105.0))}
    ripple = {}
    for side, ((first, first_phase), (second, second_phase)) in parts.items():
        wave = (0.4 + first * np.sin(2 * np.pi * bench.LO * time + math.radians(first_phase))
                + second * np.sin(4 * np.pi * bench.LO * time + math.radians(second_phase)))
        ripple[side] = (tone(time, wave, bench.LO, start, stop), tone(time, wave, 2 * bench.LO, start, stop))
    point = bench.ripple_point(ripple, 0.4)
    print(point)
    assert point["ripple_level"] == 0.4
    for side, ((first, first_phase), (second, second_phase)) in parts.items():
        assert point[f"ripple_lo_{side}"] == pytest.approx(first, rel=1e-3)
        assert point[f"ripple_2lo_{side}"] == pytest.approx(second, rel=1e-3)
        for name, phase in (("lo", first_phase), ("2lo", second_phase)):
            turn = (point[f"phase_{name}_{side}"] - phase + 180) % 360 - 180
            assert abs(turn) < 0.1


@pytest.mark.parametrize("rf_phase", [0.0, 40.0, -135.0])
def test_pair_image_follows_the_rf_phase(tmp_path, rf_phase):
    # A pair whose transconductance moves at 2 LO as g0 (1 + m cos(2 w_LO t + phi)) turns a gate tone
    # V sin(w_RF t + theta) into g0 V at 403 MHz and g0 m V / 2 at 383 MHz. Read at one RF phase, its 383 MHz
    # tone must be placed beside any other 403 MHz tone with the phase that the same pair would give it.
    time = np.arange(0, 1.2e-6 + STEP / 2, STEP)
    g0, depth, phi = 1.7e-3, 0.09, math.radians(-60)

    def pair(theta):
        gates = 12e-3 * np.sin(2 * math.pi * RF * time + theta)
        return gates, g0 * (1 + depth * np.cos(4 * math.pi * LO * time + phi)) * gates

    gates, drawn = pair(math.radians(rf_phase))
    np.savetxt(tmp_path / "pair_ripple.txt", np.column_stack([time, gates, drawn]), fmt="%.12e",
               header="time gates drawn", comments="")
    found = bench.read_pair_ripple(tmp_path)
    print(f"RF at {rf_phase} deg: {found}")
    assert abs(found["transadmittance"]) == pytest.approx(g0, rel=1e-3)
    assert abs(found["image"]) == pytest.approx(depth / 2, rel=1e-3)

    # place the image beside the quad run's 20 uA drawn at phase zero, and rebuild it as ngspice would
    from returnlink.measure import tone
    start, stop = bench.BLOCK_WINDOW
    injected = 20e-6 * np.sin(2 * math.pi * RF * time)
    point = bench.image_point(found["image"], tone(time, injected, RF, start, stop))
    rebuilt = 2 * point["image_share"] * 10e-6 * np.sin(2 * math.pi * bench.IMAGE * time
                                                        + math.radians(point["image_phase"]))
    _, expected = pair(0.0)
    expected = tone(time, expected, bench.IMAGE, start, stop) * 20e-6 / (g0 * 12e-3)
    assert tone(time, rebuilt, bench.IMAGE, start, stop) == pytest.approx(expected, rel=2e-3)


def test_path_gain_is_the_gain_less_commutation():
    # The noise referral's path and the conversion gain share every factor but 2/pi.
    division = model.drain_division(SOURCE_ADMITTANCE, DRAIN_CAPACITANCE, 403e6)
    shunted = model.shunt(LOAD, QUAD_ADMITTANCE)
    gain = model.conversion_gain(Y21, division, EFFICIENCY, shunted, FOLLOWER)
    path = model.path_gain(Y21, abs(division) * EFFICIENCY, shunted, FOLLOWER)
    assert path * 2 / math.pi == pytest.approx(gain)


@pytest.mark.parametrize("name, column", [("chain", "ifd"), ("chain_held", "idiff")])
def test_chain_readers_on_known_tones(tmp_path, name, column):
    time = np.arange(0, 1.2e-6 + STEP / 2, STEP)
    wave = phasor_wave(time, 3e-3 * np.exp(0.4j), IF) + 0.02 * np.cos(2 * math.pi * 2 * LO * time)
    np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time, wave]), fmt="%.12e", header=f"time {column}",
               comments="")
    assert bench.read_chain(tmp_path, name, column) == pytest.approx(3e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        bench.read_chain(tmp_path, name, "other")


def test_compose_counts_the_gates_feedback_in_the_division(tmp_path):
    # The quad table feeds 0.5 mV back to the pair's gates, so the share of the pair's current that enters
    # is 0.9 of the current drawn over |drawn + y21 v_g|, not 0.9 itself.
    quad_table(tmp_path)
    quad = bench.read_quad(tmp_path)
    gain, share, shunted = bench.compose(Y21, quad, LOAD, FOLLOWER)
    drawn = 2 * 10e-6 * np.exp(-0.5j * math.pi)
    expected = 0.9 * abs(drawn) / abs(drawn + Y21 * 0.5e-3)
    print(f"share {share:.5f}, by hand {expected:.5f}, without the feedback 0.9")
    assert share == pytest.approx(expected, rel=1e-3)
    assert abs(share - 0.9) > 0.01
    hand = 2 / math.pi * abs(Y21) * expected * 0.96 * abs(1 / (1 / LOAD + QUAD_OUTPUT)) * abs(FOLLOWER)
    assert gain == pytest.approx(hand, rel=2e-3)
    assert abs(shunted) == pytest.approx(abs(1 / (1 / LOAD + QUAD_OUTPUT)), rel=1e-3)
