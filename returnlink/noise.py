# Return-link mixer noise estimate

import cmath
import math
import os

from returnlink.measure import MeasurementError, finite_number, mean, read_table, whole_periods

RF = 403e6
LO = 393e6
IF = 10e6
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15
SOURCE_OHMS = 200.0

# Mean static noise factor of the two held states, times pi^2/8, estimates the DSB figure of the switching quad.
DSB_FACTOR = math.pi ** 2 / 8

# Contributions must add up to their total within this share.
CLOSURE = 0.01

# The deck prints the simulation temperature to ten digits, so this is rounding only.
TEMPERATURE_TOLERANCE = 0.01

# LO run: 0.3 us to settle, then 40 LO periods
LO_WINDOW = (0.3e-6, 0.3e-6 + 40 / LO)

# The two halves of the window must agree this closely, or the drain level has not settled.
SETTLE_VOLTS = 1e-3

# The deck holds the input side's drains at the level of its own meas, which keeps its old value when it fails.
# The level is read again here from the LO run's waveform.
LEVEL_VOLTS = 1e-4

# The input side's pair current against the LO run's mean
PAIR_CURRENT_SHARE = 0.02

# The source's noise at the sense against 4kTR |y21 d|^2 from the .ac of the same circuit
SOURCE_SHARE = 0.02

STATES = ("a", "b")
INPUT_POINT = ["temper_c", "drain_p", "drain_n", "gate_p", "gate_n", "pair_current"]
HELD_POINT = ["temper_c", "hold_p", "hold_n", "lo_bias", "pair_current"]
LO_COLUMNS = ["drain_p", "drain_n", "pair_current"]

# Instance paths of each group. The input side's run names its blocks xin..., the held core's keep mixer_core's names.
INPUT_GROUPS = {
    "source": [("rinp",), ("rinn",)],
    "pair": [("xinpair",)],
    "gate loads": [("xingates",)],
    "bias": [("xinbias",), ("xinreplica",)],
}
OUTPUT_GROUPS = {
    "loads": [("xload",)],
    "followers": [("xbuf",), ("xifpins",)],
    "quad": [("xquad",)],
}

# The held core's own input side, left out at the IF because the 403 MHz run counts it
HELD_INPUT_SIDE = {
    "held pair": [("xpair",)],
    "held gate loads": [("xgates",)],
    "held bias": [("xbias",), ("xreplica",)],
    "held source": [("rrfp",), ("rrfn",)],
}

CONTRIBUTORS = ["source", "pair", "gate loads", "bias", "loads", "followers", "quad", "rest"]
FLICKER = "1overf"

SEPARATORS = "._"


def read_values(path):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    # parse name = number lines
    values = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name, text = name.strip(), text.strip()
        if not equals or not name or " " in name:
            raise MeasurementError(f"{path}, line {number}: '{line}' is not a name = number line")
        value = finite_number(text, f"{path}, line {number}: {name}")
        if name in values:
            raise MeasurementError(f"{path}, line {number}: {name} is given twice")
        values[name] = value
    if not values:
        raise MeasurementError(f"{path} is empty")
    return values


def require(values, names, path):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} has no {', '.join(missing)}")


def read_at(folder, name, names, frequency, key="frequency_hz"):
    path = os.path.join(folder, name)
    values = read_values(path)
    require(values, [key] + names, path)
    if abs(values[key] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"{path} is at {values[key]:.6g} Hz, not {frequency:.6g} Hz")
    return values


def complex_value(values, name):
    return complex(values[f"{name}_real"], values[f"{name}_imag"])


def split_devices(values, path):
    # A name that extends another by a separator and a suffix is a component of that device.
    names = {name for name in values if name.startswith("onoise") and name != "onoise_spectrum"}
    if not names:
        raise MeasurementError(f"{path} holds no noise contributions")
    parents = {}
    for name in names:
        cuts = [index for index in range(len(name)) if name[index] in SEPARATORS and name[:index] in names]
        if cuts:
            parents[name] = name[:max(cuts)]
    devices = {name: {"total": values[name], "parts": {}} for name in names if name not in parents}
    for name, parent in parents.items():
        if parent not in devices:
            raise MeasurementError(f"{path}: {name} is a component of {parent}, which is itself a component")
        devices[parent]["parts"][name[len(parent) + 1:]] = values[name]

    # check each device against its components
    for name, device in devices.items():
        if device["total"] < 0 or any(part < 0 for part in device["parts"].values()):
            raise MeasurementError(f"{path}: {name} gives negative noise")
        if device["parts"]:
            parts = sum(device["parts"].values())
            if abs(parts - device["total"]) > CLOSURE * device["total"]:
                raise MeasurementError(f"{path}: the components of {name} add up to {parts:.6g}, "
                                       f"not its total of {device['total']:.6g} V^2/Hz")
    return devices


def instance_path(name):
    # Nested devices read onoise.m.xbuf.xfp.m..., top-level ones onoise_rrfp.
    rest = name[len("onoise") + 1:]
    if len(rest) > 2 and rest[0].isalpha() and rest[1] == ".":
        return tuple(rest[2:].split("."))
    return (rest,)


def member_of(path, groups):
    for group, prefixes in groups.items():
        if any(path[:len(prefix)] == prefix for prefix in prefixes):
            return group
    return "rest"


def group_devices(devices, groups, path):
    sums = {group: 0.0 for group in groups} | {"rest": 0.0}
    counts = {group: 0 for group in groups}
    flicker = {group: 0.0 for group in groups}
    found = {prefix: False for prefixes in groups.values() for prefix in prefixes}
    rest = {}
    for name, device in devices.items():
        where = instance_path(name)
        group = member_of(where, groups)
        for prefix in found:
            if where[:len(prefix)] == prefix:
                found[prefix] = True
        sums[group] += device["total"]
        if group == "rest":
            rest[".".join(where)] = device["total"]
            continue
        counts[group] += 1
        flicker[group] += device["parts"].get(FLICKER, 0.0)

    # refuse empty or silent groups
    for prefix, seen in found.items():
        if not seen:
            raise MeasurementError(f"{path}: no device under {'.'.join(prefix)}, so a group is empty")
    for group in groups:
        if counts[group] == 0:
            raise MeasurementError(f"{path}: group {group} has no device")
        if sums[group] <= 0:
            raise MeasurementError(f"{path}: group {group} makes no noise")
    return sums, flicker, rest


def read_noise(folder, name, frequency, groups):
    path = os.path.join(folder, name)
    values = read_values(path)
    require(values, ["frequency", "onoise_spectrum"], path)

    # check the frequency and the total
    if abs(values["frequency"] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"{path} is at {values['frequency']:.6g} Hz, not {frequency:.6g} Hz")
    total = values["onoise_spectrum"]
    if total <= 0:
        raise MeasurementError(f"{path}: output noise is {total:.6g} V^2/Hz, not positive")
    devices = split_devices(values, path)
    summed = sum(device["total"] for device in devices.values())
    if abs(summed - total) > CLOSURE * total:
        raise MeasurementError(f"{path}: the contributions add up to {summed:.6g} V^2/Hz, "
                               f"{100 * (summed / total - 1):+.2f} % from the total of {total:.6g} V^2/Hz")
    sums, flicker, rest = group_devices(devices, groups, path)
    return {"total": total, "sums": sums, "flicker": flicker, "rest": rest}


def read_point(folder, name, names):
    path = os.path.join(folder, name)
    point = read_values(path)
    require(point, names, path)
    if point["pair_current"] <= 0:
        raise MeasurementError(f"{path}: pair current is {point['pair_current']:.6g} A, not positive")
    return point


def lo_level(folder):
    path = os.path.join(folder, "lo_run.txt")
    data = read_table(path, LO_COLUMNS)
    start, stop = LO_WINDOW
    middle = (start + stop) / 2
    whole_periods(start, middle, [LO])
    time = data["time"]

    # take each drain's mean over the window, and refuse a level that still drifts
    level = {}
    drift = 0.0
    for side in ("p", "n"):
        signal = data[f"drain_{side}"]
        halves = [mean(time, signal, start, middle), mean(time, signal, middle, stop)]
        if abs(halves[1] - halves[0]) > SETTLE_VOLTS:
            raise MeasurementError(f"{path}: drain {side} moves from {halves[0]:.5f} to {halves[1]:.5f} V between "
                                   f"the halves of the window, so the LO run has not settled")
        drift = max(drift, abs(halves[1] - halves[0]))
        level[side] = sum(halves) / 2
        if not level[side] > 0:
            raise MeasurementError(f"{path}: drain {side} sits at {level[side]:.5g} V, not above ground")
    current = mean(time, data["pair_current"], start, stop)
    if not current > 0:
        raise MeasurementError(f"{path}: pair current is {current:.6g} A, not positive")
    return level, current, drift


def input_side(folder, level, current):
    point = read_point(folder, "input_op.txt", INPUT_POINT)
    path = os.path.join(folder, "input_op.txt")

    # the drains must sit where the LO run put them, and carry its current
    for side in ("p", "n"):
        if abs(point[f"drain_{side}"] - level[side]) > LEVEL_VOLTS:
            raise MeasurementError(f"{path}: drain {side} is held at {point[f'drain_{side}']:.6g} V, but the LO run "
                                   f"reads {level[side]:.6g} V, so the deck's meas failed or read another window")
    share = point["pair_current"] / current - 1
    if abs(share) > PAIR_CURRENT_SHARE:
        raise MeasurementError(f"{path}: the input side's pair carries {point['pair_current'] * 1e6:.4g} uA, "
                               f"{100 * share:+.2f} % from the LO run's {current * 1e6:.4g} uA")

    found = read_at(folder, "input_ac.txt", ["pins_real", "pins_imag", "impedance_real", "impedance_imag",
                                             "y21_real", "y21_imag"], RF)
    noise = read_noise(folder, "input_noise.txt", RF, INPUT_GROUPS)
    return {"point": point, "share": share, "pins": complex_value(found, "pins"),
            "impedance": complex_value(found, "impedance"), "y21": complex_value(found, "y21"), "noise": noise}


def held_state(folder, state):
    point = read_point(folder, f"op_{state}.txt", HELD_POINT)
    noise = read_noise(folder, f"noise_{state}.txt", IF, OUTPUT_GROUPS | HELD_INPUT_SIDE)
    static = read_at(folder, f"static_{state}.txt", ["pins_real", "pins_imag", "gain_real", "gain_imag"], IF)
    loaded = read_at(folder, f"loaded_{state}.txt", ["pins_real", "pins_imag"], RF)
    output = read_at(folder, f"output_{state}.txt", ["load_real", "load_imag", "follower_real", "follower_imag"], IF)
    drains = read_at(folder, f"drains_{state}.txt", ["drains_real", "drains_imag", "quad_real", "quad_imag"], RF)

    # The deck draws a differential 1 A from the drains: the quad takes Y_s v of it, the drain node the rest.
    path = os.path.join(folder, f"drains_{state}.txt")
    voltage = complex_value(drains, "drains")
    if voltage == 0:
        raise MeasurementError(f"{path}: the drains do not move")
    quad_admittance = complex_value(drains, "quad") / voltage
    drain_admittance = -1 / voltage - quad_admittance
    if not quad_admittance.real > 0:
        raise MeasurementError(f"{path}: the quad's source conductance is {quad_admittance.real * 1e3:.4g} mS, "
                               "not positive")
    if not drain_admittance.imag > 0:
        raise MeasurementError(f"{path}: the drain node's susceptance is {drain_admittance.imag * 1e3:.4g} mS, "
                               "not capacitive")

    load = complex_value(output, "load")
    follower = complex_value(output, "follower")
    for name, value in (("the loads' impedance", load), ("the followers' gain", follower)):
        if abs(value) == 0:
            raise MeasurementError(f"{os.path.join(folder, f'output_{state}.txt')}: {name} is zero")
    return {"point": point, "noise": noise, "static_pins": complex_value(static, "pins"),
            "static_gain": complex_value(static, "gain"), "loaded_pins": complex_value(loaded, "pins"),
            "quad_admittance": quad_admittance, "drain_admittance": drain_admittance,
            "division": quad_admittance / (quad_admittance + drain_admittance), "load": load, "follower": follower}


def check_holds(states):
    # State A holds LOP high, state B holds LON high.
    for state, high, low, gate in (("a", "hold_p", "hold_n", "LOP"), ("b", "hold_n", "hold_p", "LON")):
        point = states[state]["point"]
        if not point[high] > 0 > point[low]:
            raise MeasurementError(f"state {state} holds LOP at {point['hold_p']:+.4g} and LON at "
                                   f"{point['hold_n']:+.4g} V about LOBIAS, where {gate} should be high")


def check_temperatures(points, celsius):
    for name, point in points.items():
        if abs(point["temper_c"] - celsius) > TEMPERATURE_TOLERANCE:
            raise MeasurementError(f"{name} was simulated at {point['temper_c']:.6g} C, "
                                   f"not at the corner's {celsius:.6g} C")


def static_factor(front, held, ratio):
    """Shares of the noise referred to the pair's drain current at the RF, the source taken at 290 K."""
    noise = front["noise"]
    source = noise["sums"]["source"] * ratio
    referral = abs(held["division"]) * abs(held["load"]) * abs(held["follower"])
    at_output = held["noise"]["sums"]
    shares = {"source": source,
              "pair": noise["sums"]["pair"],
              "gate loads": noise["sums"]["gate loads"],
              "bias": noise["sums"]["bias"],
              "loads": at_output["loads"] / referral ** 2,
              "followers": at_output["followers"] / referral ** 2,
              "quad": at_output["quad"] / referral ** 2,
              "rest": noise["sums"]["rest"] + at_output["rest"] / referral ** 2}
    return sum(shares.values()) / source, shares, referral


def estimate(folder, celsius):
    level, current, drift = lo_level(folder)
    front = input_side(folder, level, current)
    states = {state: held_state(folder, state) for state in STATES}
    check_holds(states)
    check_temperatures({"the input side": front["point"]} | {f"state {state}": states[state]["point"]
                                                            for state in STATES}, celsius)

    # refer the source noise to 290 K
    kelvin = front["point"]["temper_c"] + ZERO_CELSIUS
    ratio = REFERENCE_KELVIN / kelvin

    # the source's noise at the sense must follow from the .ac of the same run
    y21, pins = front["y21"], front["pins"]
    source = front["noise"]["sums"]["source"]
    expected = 4 * BOLTZMANN * kelvin * SOURCE_OHMS * abs(y21 * pins) ** 2
    if abs(source / expected - 1) > SOURCE_SHARE:
        raise MeasurementError(f"the source gives {source:.6g} A^2/Hz at the sense, but 4kTR |y21 d|^2 is "
                               f"{expected:.6g} A^2/Hz, so the noise and the .ac disagree")

    factors = {}
    for state in STATES:
        factor, shares, referral = static_factor(front, states[state], ratio)
        states[state] |= {"factor": factor, "shares": shares, "referral": referral}
        factors[state] = factor
    mean_factor = sum(factors.values()) / len(factors)
    nf_dsb_db = 10 * math.log10(mean_factor * DSB_FACTOR)

    # report the run, the input side and each state
    point = front["point"]
    pair = front["noise"]
    notes = ["estimate: DSB noise figure from .noise with the quad held in each switching state, because ngspice "
             "has no periodic noise analysis; source and pair at 403 MHz, loads, followers and quad at 10 MHz",
             f"temperature: {point['temper_c']:.4g} C ({kelvin:.5g} K), source noise referred to "
             f"{REFERENCE_KELVIN:g} K",
             f"LO run: pair drains at {level['p']:.4f} and {level['n']:.4f} V mean over 40 LO periods after "
             f"0.3 us (halves within {drift * 1e3:.2f} mV), pair current {current * 1e6:.4g} uA",
             f"input side at 403 MHz: drains held at {point['drain_p']:.4f} and {point['drain_n']:.4f} V, "
             f"pair current {point['pair_current'] * 1e6:.4g} uA ({100 * front['share']:+.2f} % from the LO run), "
             f"gates at {point['gate_p']:.4f} and {point['gate_n']:.4f} V",
             f"input side at 403 MHz: pins' impedance {front['impedance'].real:.4g} "
             f"{front['impedance'].imag:+.4g}j ohm with the drains held, y21 {abs(y21) * 1e3:.4g} mS at "
             f"{math.degrees(cmath.phase(y21)):.1f} degrees per device",
             f"input side at 403 MHz: the source gives {100 * source / pair['total']:.2f} % of the drain current "
             f"noise, within {100 * abs(source / expected - 1):.2f} % of 4kTR |y21 d|^2, and the pair's flicker "
             f"part is {100 * pair['flicker']['pair'] / pair['sums']['pair']:.2f} % of its noise"]
    for state in STATES:
        held = states[state]
        point = held["point"]
        ys, yd = held["quad_admittance"], held["drain_admittance"]
        gain_db = 20 * math.log10(abs(y21) * held["referral"])
        static_db = 20 * math.log10(abs(held["static_gain"]))
        left_out = sum(held["noise"]["sums"][group] for group in HELD_INPUT_SIDE) / held["noise"]["total"]
        notes += [
            f"state {state}: gates {point['hold_p']:+.4g} and {point['hold_n']:+.4g} V about LOBIAS at "
            f"{point['lo_bias']:.4g} V, pair current {point['pair_current'] * 1e6:.4g} uA",
            f"state {state}: pins' division {abs(front['pins']):.4f} at 403 MHz with the drains held, "
            f"{abs(held['loaded_pins']):.4f} at 403 MHz with the drains on the held quad, "
            f"{abs(held['static_pins']):.4f} at 10 MHz",
            f"state {state}: held quad standing in for the switching one in Y_s, Y_q and the drain node",
            f"state {state}: Y_s {ys.real * 1e3:.4g} {ys.imag * 1e3:+.4g}j mS, drain node {yd.real * 1e3:.4g} "
            f"{yd.imag * 1e3:+.4g}j mS (C_d {yd.imag / (2 * math.pi * RF) * 1e15:.4g} fF), "
            f"|Y_s/(Y_s + Y_d)| {abs(held['division']):.4f} at 403 MHz",
            f"state {state}: |Z_L || 1/Y_q| {abs(held['load']):.5g} ohm and A_f {abs(held['follower']):.4f} "
            f"at 10 MHz",
            f"state {state}: referral gain pins to IF {abs(y21) * held['referral']:.4g} ({gain_db:.2f} dB), "
            f"against the 10 MHz static gain {abs(held['static_gain']):.4g} ({static_db:.2f} dB, "
            f"{static_db - gain_db:+.2f} dB)",
            f"state {state}: the held core's own pair, gate loads, bias and source, {100 * left_out:.2f} % of its "
            "output noise at 10 MHz, are left out, because the 403 MHz run counts them",
            f"state {state}: static noise factor {held['factor']:.4g} ({10 * math.log10(held['factor']):.3f} dB)"]
        total = sum(held["shares"].values())
        for group in CONTRIBUTORS:
            notes.append(f"state {state} share, {group}: {100 * held['shares'][group] / total:.2f} %")
        rest = pair["rest"] | {f"{name} (10 MHz)": value / held["referral"] ** 2
                               for name, value in held["noise"]["rest"].items()}
        if rest:
            largest = max(rest, key=rest.get)
            notes.append(f"state {state} rest, largest: {largest} at {100 * rest[largest] / total:.2f} %")
    notes.append(f"mean static noise factor {mean_factor:.4g}, times pi^2/8 for the DSB estimate")
    return {"nf_dsb_db": nf_dsb_db}, notes
