# Return-link mixer model

import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 200.0

# Square-wave commutation: the IF takes 2/pi of the RF current, and the LO
# tone 4/pi of the pair's offset current.
COMMUTATION_IF = 2 / math.pi
COMMUTATION_LO = 4 / math.pi

# A static amplifier against an ideal commutating mixer, both sidebands counted
DSB_FACTOR = math.pi ** 2 / 8

# nfet_01v8 threshold mismatch of the kit's continuous models: the slope in
# V um, and the card's scaling of it by length and width in um
VTH_SLOPE = 3.356e-3


class ModelError(Exception):
    pass


def decibels(ratio):
    if not ratio > 0:
        raise ModelError(f"{ratio!r} has no decibel value")
    return 20 * math.log10(ratio)


def conversion_gain(eta_gm, load, follower):
    """Pins to IF pins: (2/pi) eta gm |Z_L(f_IF)| A_f(f_IF)."""
    for name, value in (("eta*gm", eta_gm), ("Z_L", load), ("A_f", follower)):
        if not np.isfinite(value) or abs(value) == 0:
            raise ModelError(f"{name} is {value!r}")
    return COMMUTATION_IF * abs(eta_gm) * abs(load) * abs(follower)


def shunt(load, admittance):
    """The load as the quad's drains see it: Z_L in parallel with the quad's mean output admittance."""
    total = 1 / complex(load) + complex(admittance)
    if total == 0:
        raise ModelError("the load and the quad leave no impedance")
    return 1 / total


def taylor_coefficients(gate, drain, centre, span, order=5):
    """Per-device i = I0 + g1 u + g2 u^2 + g3 u^3 + ..., u = gate - centre, fitted within +-span."""
    gate = np.asarray(gate, dtype=float)
    drain = np.asarray(drain, dtype=float)
    if gate.shape != drain.shape or gate.ndim != 1:
        raise ModelError("gate and drain sweeps differ in shape")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(drain))):
        raise ModelError("the sweep holds a value that is not a number")
    inside = np.abs(gate - centre) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 2 * (order + 1):
        raise ModelError(f"only {np.count_nonzero(inside)} sweep points lie within {span * 1e3:g} mV of the operating point")
    offset = gate[inside] - centre
    if offset.min() > -0.9 * span or offset.max() < 0.9 * span:
        raise ModelError("the sweep does not reach both sides of the operating point")
    coefficients = np.polynomial.polynomial.polyfit(offset, drain[inside], order)
    return coefficients[1], coefficients[2], coefficients[3]


def iip3_amplitude(g1, g3):
    """Differential peak at the pins: i_p - i_n = g1 v_d + (g3/4) v_d^3, so 2 sqrt(4/3 |g1/g3|)."""
    if g1 == 0 or g3 == 0 or not (np.isfinite(g1) and np.isfinite(g3)):
        raise ModelError(f"no third-order intercept from g1 {g1!r} and g3 {g3!r}")
    return 2 * math.sqrt(4 / 3 * abs(g1 / g3))


def compression_amplitude(g1, g3, step_db=1.0):
    """Differential peak at the pins where the fundamental gain has moved by step_db.

    The fundamental of g1 v_d + (g3/4) v_d^3 is g1 A (1 + (3/16)(g3/g1) A^2).
    A negative g3/g1 compresses, a positive one expands.
    """
    if g1 == 0 or g3 == 0:
        raise ModelError(f"no compression point from g1 {g1!r} and g3 {g3!r}")
    ratio = g3 / g1
    if ratio < 0:
        return math.sqrt((1 - 10 ** (-step_db / 20)) * 16 / (3 * -ratio)), "compression"
    return math.sqrt((10 ** (step_db / 20) - 1) * 16 / (3 * ratio)), "expansion"


def available_power_dbm(pins_peak, pins_impedance, source_ohms=SOURCE_OHMS):
    """Available power of the source whose differential peak at the pins is pins_peak."""
    if pins_impedance == 0:
        raise ModelError("the pins' impedance is zero")
    source_peak = pins_peak * abs(pins_impedance + source_ohms) / abs(pins_impedance)
    power = source_peak ** 2 / (8 * source_ohms)
    return 10 * math.log10(power / 1e-3)


def source_density(division, kelvin=REFERENCE_KELVIN, source_ohms=SOURCE_OHMS):
    """The source's noise at the pins, V^2/Hz: 4 k T R_s through the pins' division."""
    return 4 * BOLTZMANN * kelvin * source_ohms * abs(division) ** 2


def dsb_noise_factor(pair_density, output_density, static_gain, source_at_pins):
    """(pi^2/8) times the static noise factor with the quad held in one state.

    pair_density is referred to the pins, output_density (loads through the
    followers, and the followers) sits at the IF pins, static_gain is pins to
    IF pins with the quad held, and source_at_pins is the source's density.
    """
    if static_gain == 0 or source_at_pins <= 0:
        raise ModelError("no gain or no source noise to refer the noise to")
    if pair_density < 0 or output_density < 0:
        raise ModelError("a noise density is negative")
    static = 1 + (pair_density + output_density / abs(static_gain) ** 2) / source_at_pins
    return DSB_FACTOR * static


def offset_sigma(width_um, length_um, slope=VTH_SLOPE):
    """Sigma of the difference of two devices' thresholds, V, by the kit card's scaling."""
    scale = (0.008 * 8 / length_um + 0.992) * (0.035 * 7 / width_um + 0.965) * (0.001 * 56 / (width_um * length_um) + 0.999)
    return math.sqrt(2) * slope * scale / math.sqrt(width_um * length_um)


def lo_tone_rms(gm, offset, load_lo, follower_lo):
    """Differential rms LO tone at the IF pins: (4/pi) gm dV |Z_L(f_LO)| A_f(f_LO) / sqrt(2)."""
    return COMMUTATION_LO * abs(gm) * abs(offset) * abs(load_lo) * abs(follower_lo) / math.sqrt(2)
