# Return-link mixer model

import math

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
SOURCE_OHMS = 200.0

RF = 403e6
LO = 393e6
IF = 10e6
FREQUENCY_TOLERANCE = 1e-6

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


def drain_division(source_admittance, drain_capacitance, frequency):
    """Share of the pair's short-circuit RF current that enters the quad: Y_s / (Y_s + j w C_d)."""
    if not np.isfinite(source_admittance) or source_admittance == 0:
        raise ModelError(f"quad source admittance is {source_admittance!r}")
    if not drain_capacitance >= 0 or not frequency > 0:
        raise ModelError(f"drain capacitance {drain_capacitance!r} F at {frequency!r} Hz")
    source_admittance = complex(source_admittance)
    return source_admittance / (source_admittance + 2j * math.pi * frequency * drain_capacitance)


def conversion_gain(y21, division, efficiency, load, follower):
    """Pins to IF pins: (2/pi) |y21(f_RF)| |Y_s/(Y_s + j w_RF C_d)| eps |Z_L || 1/Y_q|(f_IF) A_f(f_IF)."""
    terms = (("y21", y21), ("drain division", division), ("commutation efficiency", efficiency),
             ("Z_L || 1/Y_q", load), ("A_f", follower))
    for name, value in terms:
        if not np.isfinite(value) or abs(value) == 0:
            raise ModelError(f"{name} is {value!r}")
    if not 0 < abs(division) <= 1 + 1e-9:
        raise ModelError(f"drain division {abs(division):.4g} is no share of the pair's current")
    return COMMUTATION_IF * abs(y21) * abs(division) * abs(efficiency) * abs(load) * abs(follower)


def path_gain(y21, share, load, follower):
    """Pins at the RF to IF pins less commutation's 2/pi: |y21| |Y_s/(Y_s + j w C_d)| eps |Z_L || 1/Y_q| A_f.

    share is the division times eps, the part of the pair's current that the
    quad passes to the IF, where a held quad would pass its own division.
    """
    return abs(y21) * abs(share) * abs(load) * abs(follower)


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


def cubic_change_db(g1, g3, amplitude):
    """Fundamental of g1 v + (g3/4) v^3 against g1 v, dB, for a differential peak v at the pins."""
    return decibels(abs(1 + 3 / 16 * (g3 / g1) * amplitude ** 2))


def mean_current_rise(g2, amplitude):
    """Rectified rise of each device's mean current, g2 u^2 / 2 for a peak u = v/2 at each gate."""
    return g2 * amplitude ** 2 / 8


def shift_change_db(shift, rise):
    """Gain change at a mean current rise, interpolated from (rise, dB) pairs of shifted block runs.

    The unshifted point (0, 0 dB) is implied. Beyond the last pair the last
    segment's slope carries on, and a fall carries on the first slope.
    """
    points = sorted([(0.0, 0.0)] + [(float(a), float(b)) for a, b in shift])
    rises = np.array([point[0] for point in points])
    changes = np.array([point[1] for point in points])
    if len(points) < 2 or np.any(np.diff(rises) <= 0) or not np.all(np.isfinite(changes)):
        raise ModelError(f"bias shift table {shift!r} is not a set of distinct finite rises")
    if rise <= rises[0]:
        slope = (changes[1] - changes[0]) / (rises[1] - rises[0])
        return changes[0] + slope * (rise - rises[0])
    if rise >= rises[-1]:
        slope = (changes[-1] - changes[-2]) / (rises[-1] - rises[-2])
        return changes[-1] + slope * (rise - rises[-1])
    return float(np.interp(rise, rises, changes))


def compression_amplitude(g1, g2, g3, shift, step_db=1.0, largest=1.0):
    """Differential peak at the pins where the gain has moved by step_db.

    The replica loop holds each gate's mean through its feed, so a tone of
    peak u at each gate raises the device's mean current by g2 u^2 / 2. The
    loads then drop more and the quad and followers lose headroom, which the
    shifted block runs give as a gain change s(rise) in dB. The fundamental
    itself follows the cubic. The point is the least v at which

        20 log10|1 + (3/16)(g3/g1) v^2| + s(g2 v^2 / 8) = -step_db or +step_db.
    """
    if g1 == 0 or not all(np.isfinite(value) for value in (g1, g2, g3)):
        raise ModelError(f"no compression point from g1 {g1!r}, g2 {g2!r} and g3 {g3!r}")

    def change(amplitude):
        return cubic_change_db(g1, g3, amplitude) + shift_change_db(shift, mean_current_rise(g2, amplitude))

    # step up until the gain has moved by step_db either way, then bisect
    grid = np.linspace(0, largest, 2001)[1:]
    moved = [abs(change(amplitude)) >= step_db for amplitude in grid]
    if not any(moved):
        raise ModelError(f"the gain moves by less than {step_db:g} dB up to {largest:g} V at the pins")
    index = moved.index(True)
    high = grid[index]
    low = grid[index - 1] if index else 0.0
    sense = "compression" if change(high) < 0 else "expansion"
    target = -step_db if sense == "compression" else step_db
    for _ in range(60):
        middle = (low + high) / 2
        if (change(middle) - target) * (change(high) - target) <= 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2, sense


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


def check_frequency(name, found, wanted):
    if found is None or not np.isfinite(found) or abs(found - wanted) > FREQUENCY_TOLERANCE * wanted:
        raise ModelError(f"the {name} is taken at {found!r} Hz, not at {wanted:.6g} Hz")


def dsb_noise_factor(input_side, output_side, rf=RF, intermediate=IF):
    """(pi^2/8) times the static noise factor with the quad held in one state.

    input_side holds the pair's density referred to the pins (V^2/Hz) and the
    source's division at the pins with the pair's drains held, both at the RF.
    output_side holds the loads' and followers' density at the IF pins
    (V^2/Hz), taken at the IF, the gain from the pins at the RF to the IF
    pins, and the source's division at the pins with the quad on the drains.
    """
    check_frequency("input side", input_side.get("frequency"), rf)
    check_frequency("output side", output_side.get("frequency"), intermediate)
    gain = abs(output_side["path_gain"])
    held, loaded = source_density(input_side["division"]), source_density(output_side["division"])
    if gain == 0 or held <= 0 or loaded <= 0:
        raise ModelError("no gain or no source noise to refer the noise to")
    if input_side["density"] < 0 or output_side["density"] < 0:
        raise ModelError("a noise density is negative")
    static = 1 + input_side["density"] / held + output_side["density"] / gain ** 2 / loaded
    return DSB_FACTOR * static


def loaded_division(held, feedback, y21, source_admittance, output_admittance):
    """The pins' division with the quad on the drains: a / (1 + b y21 / (Y_s + y22)).

    held (a) is the gates' share of the source with the drains held, feedback
    (b) the gates' share of a drain voltage with the source idle.
    """
    total = complex(source_admittance) + complex(output_admittance)
    if total == 0:
        raise ModelError("the drains see no admittance")
    return complex(held) / (1 + complex(feedback) * complex(y21) / total)


def pins_impedance(division, source_ohms=SOURCE_OHMS):
    """Impedance at the pins that takes this share of the source's open-circuit voltage."""
    division = complex(division)
    if division == 1 or division == 0:
        raise ModelError(f"division {division!r} gives no pins' impedance")
    return source_ohms * division / (1 - division)


def offset_sigma(width_um, length_um, slope=VTH_SLOPE):
    """Sigma of the difference of two devices' thresholds, V, by the kit card's scaling."""
    scale = (0.008 * 8 / length_um + 0.992) * (0.035 * 7 / width_um + 0.965) * (0.001 * 56 / (width_um * length_um) + 0.999)
    return math.sqrt(2) * slope * scale / math.sqrt(width_um * length_um)


def lo_tone_rms(gm, offset, load_lo, follower_lo):
    """Differential rms LO tone at the IF pins: (4/pi) gm dV |Z_L(f_LO)| A_f(f_LO) / sqrt(2)."""
    return COMMUTATION_LO * abs(gm) * abs(offset) * abs(load_lo) * abs(follower_lo) / math.sqrt(2)


def pair_share(entering, injected, y21, gates):
    """Share of the pair's current at the pins' voltage that enters the quad at the RF.

    The quad's run draws a known RF current beside the idle pair. The pair's
    drains feed back to its gates, so its current at the pins' voltage is that
    current plus y21 times the gates' voltage; entering is the part that
    reaches the quad's sources.
    """
    total = complex(injected) + complex(y21) * complex(gates)
    if total == 0 or not np.isfinite(total) or not np.isfinite(complex(entering)):
        raise ModelError(f"no pair current from {injected!r} A drawn and {gates!r} V at the gates")
    return abs(complex(entering) / total)
