# Return-link mixer noise estimate

import math
import os

from returnlink.measure import MeasurementError, finite_number

FREQUENCY = 10e6
REFERENCE_KELVIN = 290.0
ZERO_CELSIUS = 273.15

# Mean static noise factor of the two held states, times pi^2/8, estimates the DSB figure of the switching quad.
DSB_FACTOR = math.pi ** 2 / 8

# Contributions must add up to their total within this share.
CLOSURE = 0.01

# The deck prints the simulation temperature to ten digits, so this is rounding only.
TEMPERATURE_TOLERANCE = 0.01

STATES = ("a", "b")
OPERATING_POINT = ["temper_c", "hold_p", "hold_n", "lo_bias", "pair_current"]
GROUPS = ["pair thermal", "pair flicker", "loads", "followers", "quad", "bias", "source", "rest"]

# Instance paths of each group, below the bench's mixer_core (xdut). The pair is split by its components: flicker is its 1overf part, and
# thermal is the rest, which includes the small series and body resistance terms.
MEMBERS = {
    "pair": [("xdut", "xpair")],
    "loads": [("xdut", "xload")],
    "followers": [("xdut", "xbuf", "xfp"), ("xdut", "xbuf", "xfn")],
    "quad": [("xdut", "xquad")],
    "bias": [("xdut", "xbias"), ("xdut", "xreplica")],
    "source": [("rrfp",), ("rrfn",)],
}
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


def member_of(path):
    for group, prefixes in MEMBERS.items():
        if any(path[:len(prefix)] == prefix for prefix in prefixes):
            return group
    return "rest"


def group_devices(devices, path):
    shares = {group: 0.0 for group in GROUPS}
    counts = {group: 0 for group in GROUPS}
    found = {prefix: False for prefixes in MEMBERS.values() for prefix in prefixes}
    rest = {}
    for name, device in devices.items():
        where = instance_path(name)
        group = member_of(where)
        for prefix in found:
            if where[:len(prefix)] == prefix:
                found[prefix] = True

        # split the pair into flicker and thermal
        if group == "pair":
            if FLICKER not in device["parts"]:
                raise MeasurementError(f"{path}: pair device {name} has no {FLICKER} component")
            flicker = device["parts"][FLICKER]
            shares["pair flicker"] += flicker
            shares["pair thermal"] += device["total"] - flicker
            counts["pair flicker"] += 1
            counts["pair thermal"] += 1
            continue
        shares[group] += device["total"]
        counts[group] += 1
        if group == "rest":
            rest[".".join(where)] = device["total"]

    # refuse empty or silent groups
    for prefix, seen in found.items():
        if not seen:
            raise MeasurementError(f"{path}: no device under {'.'.join(prefix)}, so a group is empty")
    for group in GROUPS:
        if counts[group] == 0:
            raise MeasurementError(f"{path}: group {group} has no device")
        if shares[group] <= 0:
            raise MeasurementError(f"{path}: group {group} makes no noise")
    return shares, rest


def held_state(folder, state):
    noise_path = os.path.join(folder, f"noise_{state}.txt")
    point_path = os.path.join(folder, f"op_{state}.txt")
    noise = read_values(noise_path)
    point = read_values(point_path)
    require(noise, ["frequency", "onoise_spectrum"], noise_path)
    require(point, OPERATING_POINT, point_path)

    # check the frequency and the total
    if abs(noise["frequency"] - FREQUENCY) > 1e-6 * FREQUENCY:
        raise MeasurementError(f"{noise_path} is at {noise['frequency']:.6g} Hz, not {FREQUENCY:.6g} Hz")
    total = noise["onoise_spectrum"]
    if total <= 0:
        raise MeasurementError(f"{noise_path}: output noise is {total:.6g} V^2/Hz, not positive")
    devices = split_devices(noise, noise_path)
    summed = sum(device["total"] for device in devices.values())
    if abs(summed - total) > CLOSURE * total:
        raise MeasurementError(f"{noise_path}: the contributions add up to {summed:.6g} V^2/Hz, "
                               f"{100 * (summed / total - 1):+.2f} % from the total of {total:.6g} V^2/Hz")
    shares, rest = group_devices(devices, noise_path)

    if point["pair_current"] <= 0:
        raise MeasurementError(f"{point_path}: pair current is {point['pair_current']:.6g} A, not positive")
    return {"total": total, "shares": shares, "rest": rest, "point": point}


def check_holds(states):
    # State A holds LOP high, state B holds LON high.
    for state, high, low, gate in (("a", "hold_p", "hold_n", "LOP"), ("b", "hold_n", "hold_p", "LON")):
        point = states[state]["point"]
        if not point[high] > 0 > point[low]:
            raise MeasurementError(f"state {state} holds LOP at {point['hold_p']:+.4g} and LON at "
                                   f"{point['hold_n']:+.4g} V about LOBIAS, where {gate} should be high")


def estimate(folder, celsius):
    states = {state: held_state(folder, state) for state in STATES}
    check_holds(states)

    # take the temperature that the simulation used
    simulated = states["a"]["point"]["temper_c"]
    for state in STATES:
        temper = states[state]["point"]["temper_c"]
        if abs(temper - celsius) > TEMPERATURE_TOLERANCE:
            raise MeasurementError(f"state {state} was simulated at {temper:.6g} C, "
                                   f"not at the corner's {celsius:.6g} C")
    kelvin = simulated + ZERO_CELSIUS
    ratio = REFERENCE_KELVIN / kelvin

    # refer the source noise to 290 K
    factors = {}
    for state in STATES:
        total = states[state]["total"]
        source = states[state]["shares"]["source"]
        factors[state] = (total - source + source * ratio) / (source * ratio)
    mean_factor = sum(factors.values()) / len(factors)
    nf_dsb_db = 10 * math.log10(mean_factor * DSB_FACTOR)

    notes = ["estimate: DSB noise figure from .noise at 10 MHz with the quad held in each switching state, "
             "because ngspice has no periodic noise analysis",
             f"temperature: {simulated:.4g} C ({kelvin:.5g} K), source noise referred to {REFERENCE_KELVIN:g} K"]
    for state in STATES:
        held = states[state]
        point = held["point"]
        source = held["shares"]["source"]
        notes.append(f"state {state}: gates {point['hold_p']:+.4g} and {point['hold_n']:+.4g} V about LOBIAS "
                     f"at {point['lo_bias']:.4g} V, pair current {point['pair_current'] * 1e6:.4g} uA")
        notes.append(f"state {state}: output {math.sqrt(held['total']) * 1e9:.4g} nV/rtHz, "
                     f"from the source {math.sqrt(source) * 1e9:.4g} nV/rtHz, "
                     f"static noise factor {factors[state]:.4g} ({10 * math.log10(factors[state]):.3f} dB)")
        for group in GROUPS:
            notes.append(f"state {state} share, {group}: {100 * held['shares'][group] / held['total']:.2f} %")
        largest = max(held["rest"], key=held["rest"].get)
        notes.append(f"state {state} rest, largest: {largest} at "
                     f"{100 * held['rest'][largest] / held['total']:.2f} %")
    notes.append(f"mean static noise factor {mean_factor:.4g}, times pi^2/8 for the DSB estimate")
    return {"nf_dsb_db": nf_dsb_db}, notes
