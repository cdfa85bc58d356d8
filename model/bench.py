# Return-link mixer model bench

import cmath
import math
import os
import re
import sys

from model import mixer_model as model
from returnlink.commutation import COLUMNS, TABLE, efficiency as commutation_efficiency
from returnlink.measure import MeasurementError, finite_number, mean, read_table, tone, whole_periods
from returnlink.runner import Runner, setting, values

DECKS = os.path.join("benches", "model")
CONVERSION_DECK = os.path.join("benches", "conversion.sp")
DRAIN_DECK = os.path.join("benches", "rf_pair_drain.sp")
EFFICIENCY_DECK = os.path.join("benches", "quad_commutation.sp")
COUPLING_INCLUDE = ".include ../circuits/lo_coupling.spice"
MIXER_INCLUDE = ".include ../circuits/mixer.spice"
PAIR_INCLUDE = ".include ../circuits/rf_pair.spice"
LEVEL_INCLUDES = [".include ../circuits/rf_gate_loads.spice", ".include ../circuits/if_pin_loads.spice"]
RUN_INCLUDES = [".include header.spice", ".include cells.spice", ".include point.spice"]

RF = model.RF
LO = model.LO
IF = model.IF
DRAIN_TONE = 11e6

# Block runs: 0.2 us to settle, then 1 us holding whole periods of every tone
BLOCK_WINDOW = (0.2e-6, 1.2e-6)

# Whole mixer: the conversion bench's own 0.5 us settle and 1 us window
MIXER_WINDOW = (0.5e-6, 1.5e-6)

# Window of the pair's run under the quad's source ripple, 200 LO periods
RIPPLE_WINDOW = (0.2e-6, 0.2e-6 + 200 / LO)

# Pair device, as in rf_pair
PAIR_WIDTH_UM = 320
PAIR_LENGTH_UM = 0.3

# Half-width of the DC sweep fitted around the operating point, per device
FIT_SPAN = 0.04
FIT_ORDER = 5

# The quad and the pair settle on one current and source level within this share, in a few passes.
SETTLE_TOLERANCE = 0.005
SETTLE_PASSES = 6

# The pair's current in its own RF run and in the whole mixer may differ by this share.
CURRENT_TOLERANCE = 0.02

# Differential peaks at the pins at which the chain behind the pair is run for the 1 dB point, and the
# level far below compression that they are compared with
CHAIN_LEVELS = (0.04, 0.07, 0.1, 0.13, 0.17)
CHAIN_REFERENCE = 0.005

PAIR_RF_OUTPUTS = ["pair_rf_op.txt", "pair_rf.txt", "pair_rf_drain_if.txt", "pair_rf_drain_rf.txt", "pair_rf_noise.txt"]

OPERATING_POINT = ["supply", "pair_current", "gate_p", "gate_n", "gate_feed", "lo_bias", "sink_bias", "sink_high",
                   "drain_p", "drain_n", "out_p", "out_n"]


# Readers of each block's results

def read_operating_point(folder):
    point = values(folder, "operating_point.txt", OPERATING_POINT)
    if not 10e-6 < point["pair_current"] < 2e-3:
        raise MeasurementError(f"pair current {point['pair_current'] * 1e6:.4g} uA is no operating point of this mixer")
    if not point["out_p"] < point["supply"] and point["out_n"] < point["supply"]:
        raise MeasurementError(f"loads at {point['out_p']:.4g} and {point['out_n']:.4g} V carry no current "
                               f"from {point['supply']:.4g} V")
    print(f"model: LO idle, pair {point['pair_current'] * 1e6:.2f} uA, gates {point['gate_p']:.4f} and "
          f"{point['gate_n']:.4f} V, LO bias {point['lo_bias']:.4f} V, loads at {point['out_p']:.4f} and "
          f"{point['out_n']:.4f} V", flush=True)
    return point


def read_quad(folder, loading):
    data = read_table(os.path.join(folder, "quad.txt"),
                      ["ioutp", "ioutn", "isp", "isn", "sources_p", "sources_n", "drains"])
    start, stop = BLOCK_WINDOW
    whole_periods(start, stop, [RF, LO, IF, DRAIN_TONE])
    time = data["time"]

    # mean source admittance at the RF, less the pair's loading; the sinks draw the RF current out of the sources
    drawn = tone(time, data["isp"] - data["isn"], RF, start, stop)
    sources = tone(time, data["sources_p"] - data["sources_n"], RF, start, stop)
    if abs(drawn) == 0 or abs(sources) == 0:
        raise MeasurementError(f"quad: no RF tone, {abs(drawn):.3g} A drawn, {abs(sources):.3g} V at the sources")
    conductance, capacitance = loading
    node = -drawn / sources
    source_admittance = node - conductance - 2j * math.pi * RF * capacitance

    # mean output admittance at the IF from the drain tone
    drains = tone(time, data["drains"], DRAIN_TONE, start, stop)
    if abs(drains) == 0:
        raise MeasurementError("quad: no drain tone")
    output_admittance = tone(time, data["ioutp"] - data["ioutn"], DRAIN_TONE, start, stop) / drains

    # commutation efficiency at the RF: the IF current over 2/pi times the RF current that enters the quad
    # The quad passes more of it while one switch is fully on, so this differs from a DC imbalance's reading.
    entering = abs(drawn * source_admittance / node)
    converted = abs(tone(time, data["ioutp"] - data["ioutn"], IF, start, stop)) / entering / (2 / math.pi)

    level = (mean(time, data["sources_p"], start, stop) + mean(time, data["sources_n"], start, stop)) / 2
    ripple = {side: (tone(time, data[f"sources_{side}"], LO, start, stop),
                     tone(time, data[f"sources_{side}"], 2 * LO, start, stop)) for side in ("p", "n")}
    if source_admittance.real <= 0 or output_admittance.real <= 0:
        raise MeasurementError(f"quad: source admittance {source_admittance * 1e3:.4g} mS and output admittance "
                               f"{output_admittance * 1e6:.4g} uS are no switching quad's")
    print(f"model: quad source admittance {source_admittance.real * 1e3:.4g} {source_admittance.imag * 1e3:+.4g}j mS "
          f"at the RF, output admittance {output_admittance.real * 1e6:.4g} {output_admittance.imag * 1e6:+.4g}j uS "
          f"at the IF, sources at {level:.4f} V with the LO running, {abs(ripple['p'][0]) * 1e3:.4g} and "
          f"{abs(ripple['p'][1]) * 1e3:.4g} mV of LO and 2 LO ripple, efficiency {converted:.4f} at the RF", flush=True)
    return {"source_admittance": source_admittance, "output_admittance": output_admittance, "source_level": level,
            "ripple": ripple, "efficiency": converted}


def read_efficiency(folder):
    data = read_table(os.path.join(folder, TABLE), COLUMNS)
    efficiency, notes = commutation_efficiency(data)
    for note in notes:
        print(f"model: quad {note}", flush=True)
    if not 0 < efficiency < 1.5:
        raise MeasurementError(f"quad: commutation efficiency {efficiency:.4g} is no switching quad's")
    print(f"model: quad commutation efficiency {efficiency:.4f}", flush=True)
    return efficiency


def read_pair_rf(folder):
    point = values(folder, "pair_rf_op.txt", ["current_p", "current_n", "return_current", "gate_p", "gate_n"])
    found = values(folder, "pair_rf.txt", ["frequency_hz", "y21_real", "y21_imag", "pins_real", "pins_imag",
                                           "division_real", "division_imag"])
    drains_if = values(folder, "pair_rf_drain_if.txt", ["y22_hz", "y22_real", "y22_imag"])
    drains_rf = values(folder, "pair_rf_drain_rf.txt", ["y22_hz", "y22_real", "y22_imag", "feedback_real",
                                                        "feedback_imag"])
    noise = values(folder, "pair_rf_noise.txt", ["noise_hz", "density"])
    model.check_frequency("pair's .ac", found["frequency_hz"], RF)
    model.check_frequency("pair's drain drive at the RF", drains_rf["y22_hz"], RF)
    model.check_frequency("pair's drain drive at the IF", drains_if["y22_hz"], DRAIN_TONE)
    y21 = complex(found["y21_real"], found["y21_imag"])
    division = complex(found["division_real"], found["division_imag"])
    if y21.real <= 0 or noise["density"] <= 0 or not 0 < abs(division) <= 1:
        raise MeasurementError(f"pair_rf: y21 {y21 * 1e3:.4g} mS, density {noise['density']:.3g} A^2/Hz and "
                               f"division {abs(division):.4g} are no DTMOS pair's")
    current = (point["current_p"] + point["current_n"]) / 2
    if not 5e-6 < current < 1e-3:
        raise MeasurementError(f"pair_rf: {current * 1e6:.4g} uA per device is no operating point of this mixer")
    output_if = complex(drains_if["y22_real"], drains_if["y22_imag"])
    output_rf = complex(drains_rf["y22_real"], drains_rf["y22_imag"])
    if output_if.real <= 0:
        raise MeasurementError(f"pair_rf: output conductance {output_if.real * 1e6:.4g} uS at the IF")
    pins = complex(found["pins_real"], found["pins_imag"])
    drain_gate = -y21.imag / (2 * math.pi * RF)
    density = noise["density"] / abs(y21) ** 2
    print(f"model: pair {point['current_p'] * 1e6:.2f} and {point['current_n'] * 1e6:.2f} uA in the drains, "
          f"{point['return_current'] * 1e6:.2f} uA to VSSRF, gates "
          f"{point['gate_p']:.4f} and {point['gate_n']:.4f} V, y21 {y21.real * 1e3:.4g} {y21.imag * 1e3:+.4g}j mS "
          f"(|y21| {abs(y21) * 1e3:.4g} mS, C_dg {drain_gate * 1e15:.4g} fF) at the RF, output "
          f"{output_if.real * 1e6:.4g} uS at the IF and {output_rf.real * 1e6:.4g} uS + "
          f"{output_rf.imag / (2 * math.pi * RF) * 1e15:.4g} fF at the RF, drains held: pins' impedance "
          f"{pins.real:.4g} {pins.imag:+.4g}j ohm, division {abs(division):.4f}, pair noise "
          f"{math.sqrt(density) * 1e9:.4g} nV/rtHz at the pins", flush=True)
    return {"current": current, "return": point["return_current"] / 2, "gate": (point["gate_p"] + point["gate_n"]) / 2,
            "y21": y21, "pins": pins,
            "division": division, "density": density, "noise_hz": noise["noise_hz"], "output_if": output_if,
            "output_rf": output_rf, "feedback": complex(drains_rf["feedback_real"], drains_rf["feedback_imag"])}


def read_pair_ripple(folder):
    data = read_table(os.path.join(folder, "pair_ripple.txt"), ["drain_p", "drain_n"])
    start, stop = RIPPLE_WINDOW
    whole_periods(start, stop, [LO, 2 * LO])
    time = data["time"]
    current = (mean(time, data["drain_p"], start, stop) + mean(time, data["drain_n"], start, stop)) / 2
    if not 5e-6 < current < 1e-3:
        raise MeasurementError(f"pair_ripple: {current * 1e6:.4g} uA per device is no operating point of this mixer")
    return current


def ripple_point(ripple, level):
    # Give each side's LO and 2 LO source ripple as a sine's amplitude and phase in degrees
    point = {"ripple_level": level}
    for side, (first, second) in ripple.items():
        for name, phasor in (("lo", first), ("2lo", second)):
            point[f"ripple_{name}_{side}"] = abs(phasor)
            point[f"phase_{name}_{side}"] = math.degrees(cmath.phase(phasor)) + 90
    return point


def read_drain(folder):
    log = os.path.join(folder, "rf_pair_drain.log")
    try:
        with open(log, errors="replace") as file:
            text = file.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {log}: {error}") from None
    found = {}
    for name in ("drain_p_ff", "drain_n_ff"):
        matches = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise MeasurementError(f"{log} gives {name} {len(matches)} times")
        found[name] = finite_number(matches[0], f"{log}: {name}")
    capacitance = (found["drain_p_ff"] + found["drain_n_ff"]) / 2 * 1e-15
    if not 0 < capacitance < 2e-12:
        raise MeasurementError(f"{log}: drain capacitance {capacitance * 1e15:.4g} fF is no DTMOS drain's")
    print(f"model: drain capacitance {found['drain_p_ff']:.4g} and {found['drain_n_ff']:.4g} fF", flush=True)
    return capacitance


def read_pair_quad(folder):
    data = read_table(os.path.join(folder, "pair_quad.txt"), ["rfd", "idiff"])
    start, stop = BLOCK_WINDOW
    whole_periods(start, stop, [RF, LO, IF])
    time = data["time"]
    rf = abs(tone(time, data["rfd"], RF, start, stop))
    current = abs(tone(time, data["idiff"], IF, start, stop))
    if rf == 0 or current == 0:
        raise MeasurementError(f"pair_quad: no tone to compare, rf {rf:.3g} V, IF current {current:.3g} A")
    return current / (2 / math.pi * rf)


def read_pair_sweep(folder, centre):
    data = read_table(os.path.join(folder, "pair_sweep.txt"), ["gate", "drain"], scale="v-sweep")
    g1, g2, g3 = model.taylor_coefficients(data["gate"], data["drain"], centre, FIT_SPAN, FIT_ORDER)
    print(f"model: per device g1 {g1 * 1e3:.4g} mS, g2 {g2 * 1e3:.4g} mS/V, g3 {g3 * 1e3:.4g} mS/V^2, "
          f"fitted over +-{FIT_SPAN * 1e3:g} mV", flush=True)
    return g1, g2, g3


def read_load(folder):
    found = values(folder, "load.txt", ["resistance", "if_real", "if_imag", "lo_magnitude"])
    noise = values(folder, "load_noise.txt", ["noise_hz", "density"])
    impedance = complex(found["if_real"], found["if_imag"])
    print(f"model: RL {found['resistance']:.5g} ohm, |Z_L| {abs(impedance):.5g} ohm at the IF and "
          f"{found['lo_magnitude']:.4g} ohm at the LO", flush=True)
    return impedance, found["lo_magnitude"], noise


def read_buffer(folder):
    found = values(folder, "buffer.txt", ["if_real", "if_imag", "lo_magnitude"])
    noise = values(folder, "buffer_noise.txt", ["noise_hz", "density"])
    gain = complex(found["if_real"], found["if_imag"])
    print(f"model: followers {abs(gain):.4f} at the IF and {found['lo_magnitude']:.4f} at the LO", flush=True)
    return gain, found["lo_magnitude"], noise


def read_conversion(folder):
    data = read_table(os.path.join(folder, "conversion.txt"), ["rfd", "ifd", "ipair"])
    start, stop = MIXER_WINDOW
    whole_periods(start, stop, [RF, LO, IF])
    rf = abs(tone(data["time"], data["rfd"], RF, start, stop))
    output = abs(tone(data["time"], data["ifd"], IF, start, stop))
    if rf == 0 or output == 0:
        raise MeasurementError(f"mixer: no tone to compare, rf {rf:.3g} V, if {output:.3g} V")
    return 20 * math.log10(output / rf), mean(data["time"], data["ipair"], start, stop)


# Decks taken from other benches, put on this run's netlist

def replace_once(lines, old, new, deck):
    found = [index for index, line in enumerate(lines) if line == old]
    if len(found) != 1:
        raise MeasurementError(f"{deck} holds '{old}' {len(found)} times, not once")
    lines[found[0]:found[0] + 1] = new if isinstance(new, list) else [new]


def block_deck(root, deck, include):
    # Read a block bench's deck onto this run's header, netlist and point, with the run's own supply.
    with open(os.path.join(root, deck)) as file:
        lines = file.read().splitlines()
    replace_once(lines, include, RUN_INCLUDES, deck)
    replace_once(lines, ".param vdd=1.2", [], deck)
    return lines


def conversion_deck(root):
    # Take the conversion bench's own deck, so the transistors see exactly its stimulus, on this run's netlist.
    with open(os.path.join(root, CONVERSION_DECK)) as file:
        lines = file.read().splitlines()
    if MIXER_INCLUDE not in lines:
        raise MeasurementError(f"{CONVERSION_DECK} no longer includes the mixer as '{MIXER_INCLUDE}'")
    replace_once(lines, MIXER_INCLUDE, RUN_INCLUDES + [f".include {os.path.join(root, 'circuits', 'mixer.spice')}"],
                 CONVERSION_DECK)

    # drop the deck's own copies of the levels, which the run's netlist already holds
    for level in LEVEL_INCLUDES:
        replace_once(lines, level, [], CONVERSION_DECK)

    # save the pair's return current beside the bench's own vectors
    saves = [line for line in lines if line.startswith("save ")]
    writes = [line for line in lines if line.startswith("wrdata conversion.txt ")]
    if len(saves) != 1 or len(writes) != 1:
        raise MeasurementError(f"{CONVERSION_DECK} holds {len(saves)} save and {len(writes)} wrdata lines, not one each")
    replace_once(lines, saves[0], saves[0] + " i(vssrf)", CONVERSION_DECK)
    replace_once(lines, writes[0], ["let ipair = i(vssrf)", writes[0] + " ipair"], CONVERSION_DECK)
    deck = [line for line in lines if not line.startswith((".param vdd=", ".param high_range="))]
    return "\n".join(deck) + "\n"


def drain_deck(root, current, level):
    # Take rf_pair's drain bench at this operating point instead of its fixed 130 uA and 0.4 V.
    lines = block_deck(root, DRAIN_DECK, PAIR_INCLUDE)
    replace_once(lines, "vdp dp 0 dc 0.4 ac 1", f"vdp dp 0 dc {level:.6f} ac 1", DRAIN_DECK)
    replace_once(lines, "vdn dn 0 dc 0.4 ac 0", f"vdn dn 0 dc {level:.6f} ac 0", DRAIN_DECK)
    microamperes = f"{current * 1e6:.4f}"
    for side in ("p", "n"):
        replace_once(lines, f"meas dc feed_{side} find v(feed) when i(vd{side})=-130u",
                     f"meas dc feed_{side} find v(feed) when i(vd{side})=-{microamperes}u", DRAIN_DECK)
    replace_once(lines, "let bias_error = abs(drain_p_ua/130 - 1) + abs(drain_n_ua/130 - 1)",
                 f"let bias_error = abs(drain_p_ua/{microamperes} - 1) + abs(drain_n_ua/{microamperes} - 1)",
                 DRAIN_DECK)
    return "\n".join(lines) + "\n"


def efficiency_deck(root, current, lo_bias, load_drop):
    # Take the quad's commutation bench at this operating point, its sources 10 % either side of the pair's current.
    lines = block_deck(root, EFFICIENCY_DECK, COUPLING_INCLUDE)
    replace_once(lines, ".param lobias=1.0", f".param lobias={lo_bias:.6f}", EFFICIENCY_DECK)
    replace_once(lines, ".param load_drop=0.35", f".param load_drop={load_drop:.6f}", EFFICIENCY_DECK)
    replace_once(lines, "isp sp_sink 0 143u", f"isp sp_sink 0 {1.1 * current * 1e6:.4f}u", EFFICIENCY_DECK)
    replace_once(lines, "isn sn_sink 0 117u", f"isn sn_sink 0 {0.9 * current * 1e6:.4f}u", EFFICIENCY_DECK)
    return "\n".join(lines) + "\n"


def write_deck(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as file:
        file.write(text)
    return path


# Block runs

def settle(runner, point):
    # Run the quad, the pair and its drain bench in turn until they agree on the pair's current, the
    # quad-source level and the pair's loading of the quad sources.
    # The quad's source ripple raises the pair's mean current over its DC current at the mean level, so
    # the pair's RF run holds its drains where its DC current equals the mean current under that ripple.
    # The first pass's quad has no pair loading it and ripples far more, so its ripple is not run.
    current = point["pair_current"] / 2
    resistance = (point["supply"] - (point["out_p"] + point["out_n"]) / 2) / current
    runner.point.update({"pair_conductance": 0.0, "drain_capacitance": 0.0})
    offset = 0.0
    for count in range(1, SETTLE_PASSES + 1):
        loading = (runner.point["pair_conductance"], runner.point["drain_capacitance"])
        runner.point["quad_current"] = current
        runner.point["out_p"] = runner.point["out_n"] = point["supply"] - resistance * current
        runner.simulate(os.path.join(DECKS, "quad.sp"), "quad", ["quad.txt"])
        quad = read_quad(runner.folder, loading)
        level = quad["source_level"]
        runner.point["source_level"] = level + offset
        runner.simulate(os.path.join(DECKS, "pair_rf.sp"), "pair_rf", PAIR_RF_OUTPUTS)
        pair = read_pair_rf(runner.folder)
        ripple_current = pair["current"]
        if count > 1:
            runner.point.update(ripple_point(quad["ripple"], level))
            runner.simulate(os.path.join(DECKS, "pair_ripple.sp"), "pair_ripple", ["pair_ripple.txt"])
            ripple_current = read_pair_ripple(runner.folder)
        runner.simulate(write_deck(runner.folder, "rf_pair_drain", drain_deck(runner.root, pair["current"], level)),
                        "rf_pair_drain", [])
        drain_capacitance = read_drain(runner.folder)
        quad_error = pair["current"] / current - 1
        ripple_error = pair["current"] / ripple_current - 1
        ripple_note = (f"{ripple_current * 1e6:.2f} uA under the ripple about {level:.4f} V (DC "
                       f"{100 * ripple_error:+.2f} % of it)" if count > 1 else "no ripple run on the unloaded quad")
        print(f"model: pass {count}, quad fed {current * 1e6:.2f} uA a side and loaded by {loading[0] * 1e6:.4g} uS "
              f"and {loading[1] * 1e15:.4g} fF, pair carries {pair['current'] * 1e6:.2f} uA at DC with its drains at "
              f"{level + offset:.4f} V ({100 * quad_error:+.2f} % of the quad's feed), {ripple_note}", flush=True)
        runner.point.update({"pair_conductance": pair["output_if"].real, "drain_capacitance": drain_capacitance})
        offset += (ripple_current - pair["current"]) / pair["output_if"].real
        steady = (count > 1 and abs(quad_error) < SETTLE_TOLERANCE and abs(ripple_error) < SETTLE_TOLERANCE
                  and abs(pair["output_if"].real / max(loading[0], 1e-12) - 1) < 0.05
                  and abs(drain_capacitance / max(loading[1], 1e-18) - 1) < 0.02)
        if steady:
            quad["row_efficiency"] = run_efficiency(runner, current, point["supply"])
            return quad, pair, drain_capacitance, resistance
        current = pair["current"]
    raise MeasurementError(f"the quad and the pair did not settle on one operating point in {SETTLE_PASSES} passes")


def run_efficiency(runner, current, supply):
    drop = supply - runner.point["out_p"]
    deck = efficiency_deck(runner.root, current, runner.point["lo_bias"], drop)
    runner.simulate(write_deck(runner.folder, "quad_commutation", deck), "quad_commutation", [TABLE])
    return read_efficiency(runner.folder)


def compose(y21, quad, drain_capacitance, load_if, follower_if):
    division = model.drain_division(quad["source_admittance"], drain_capacitance, RF)
    shunted = model.shunt(load_if, quad["output_admittance"])
    gain = model.conversion_gain(y21, division, quad["efficiency"], shunted, follower_if)
    return gain, division, shunted


def read_chain(folder):
    data = read_table(os.path.join(folder, "chain.txt"), ["ifd"])
    start, stop = BLOCK_WINDOW
    output = abs(tone(data["time"], data["ifd"], IF, start, stop))
    if output == 0:
        raise MeasurementError(f"{folder}: no IF tone at the followers")
    return output


def chain_output(parent, name, current, rise, amplitude):
    # Run the quad, the loads and the followers in a folder of their own, fed the pair's current at one level.
    runner = Runner(os.path.join(parent.folder, name), parent.root, parent.point["high_range"], parent.label)
    os.makedirs(runner.folder, exist_ok=True)
    runner.prepare()
    runner.point = dict(parent.point)
    runner.point.update({"quad_current": current + rise, "irf": amplitude})
    runner.simulate(os.path.join(DECKS, "chain.sp"), "chain", ["chain.txt"])
    return read_chain(runner.folder)


def bias_shift(runner, current, y21, g1, g2, g3):
    # Gain change of the chain behind the pair at each level, against a level far below compression.
    reference = None
    shift = []
    for level in (CHAIN_REFERENCE,) + CHAIN_LEVELS:
        rise = model.mean_current_rise(g2, level)
        signal = abs(y21) * level / 2 * 10 ** (model.cubic_change_db(g1, g3, level) / 20)
        output = chain_output(runner, f"chain_{round(level * 1e3)}mv", current, rise, signal) / signal
        if reference is None:
            reference = output
            print(f"model: chain at {level * 1e3:g} mV, {signal * 1e6:.3g} uA a side: {output:.5g} ohm from the "
                  "pair's current to the IF pins", flush=True)
            continue
        change = model.decibels(output / reference)
        print(f"model: chain at {level * 1e3:g} mV, {signal * 1e6:.3g} uA a side and {rise * 1e6:.1f} uA more per "
              f"device: {change:+.3f} dB", flush=True)
        shift.append((rise, change))
    return shift, reference


def fit(runner, root):
    folder = runner.folder

    # bias, then the quad and the pair settled on one operating point
    runner.simulate(os.path.join(DECKS, "operating_point.sp"), "operating_point", ["operating_point.txt"])
    point = read_operating_point(folder)
    runner.point.update(point)
    quad, pair, drain_capacitance, resistance = settle(runner, point)
    current, level = pair["current"], quad["source_level"]
    runner.point["pair_current"] = 2 * current
    print(f"model: rf_pair's drain bench was run at {current * 1e6:.2f} uA and {level:.4f} V, this operating point, "
          "instead of its fixed 130 uA and 0.4 V", flush=True)

    # DC sweep about the pair's gate at that point
    runner.point["gate_p"] = runner.point["gate_n"] = pair["gate"]
    runner.simulate(os.path.join(DECKS, "pair_sweep.sp"), "pair_sweep", ["pair_sweep.txt"])
    g1, g2, g3 = read_pair_sweep(folder, pair["gate"])

    # pins with the quad on the drains
    loaded = model.loaded_division(pair["division"], pair["feedback"], pair["y21"], quad["source_admittance"],
                                   pair["output_rf"])
    pins = model.pins_impedance(loaded)
    print(f"model: quad on the drains: division {abs(loaded):.4f}, pins' impedance {pins.real:.4g} "
          f"{pins.imag:+.4g}j ohm", flush=True)

    # load and followers at the loads' level
    runner.simulate(os.path.join(DECKS, "load.sp"), "load", ["load.txt", "load_noise.txt"])
    load_if, load_lo, load_noise = read_load(folder)
    runner.simulate(os.path.join(DECKS, "buffer.sp"), "buffer", ["buffer.txt", "buffer_noise.txt"])
    follower_if, follower_lo, buffer_noise = read_buffer(folder)

    # gain from the block figures alone
    gain, division, shunted = compose(pair["y21"], quad, drain_capacitance, load_if, follower_if)
    gain_db = model.decibels(gain)
    print(f"model: factors 2/pi {2 / math.pi:.4f}, |y21| {abs(pair['y21']) * 1e3:.4g} mS, "
          f"|Y_s/(Y_s + jwC_d)| {abs(division):.4f}, eps {quad['efficiency']:.4f} (the quad's row reads "
          f"{quad['row_efficiency']:.4f} from a DC imbalance), "
          f"|Z_L || 1/Y_q| {abs(shunted):.5g} ohm, A_f {abs(follower_if):.4f}", flush=True)

    # the joint run, a diagnostic only
    runner.simulate(os.path.join(DECKS, "pair_quad.sp"), "pair_quad", ["pair_quad.txt"])
    eta_gm = read_pair_quad(folder)
    product = abs(pair["y21"]) * abs(division) * quad["efficiency"]
    print(f"model: diagnostic, pair and quad together eta*gm {eta_gm * 1e3:.4g} mS against "
          f"|y21| |Y_s/(Y_s + jwC_d)| eps {product * 1e3:.4g} mS ({model.decibels(product / eta_gm):+.3f} dB)",
          flush=True)

    # noise: the input side at the RF, the output side at the IF through the held signal path
    output_density = abs(follower_if) ** 2 * load_noise["density"] * abs(shunted / load_if) ** 2 + buffer_noise["density"]
    model.check_frequency("followers' noise", buffer_noise["noise_hz"], IF)
    input_side = {"frequency": pair["noise_hz"], "division": abs(pair["division"]), "density": pair["density"]}
    output_side = {"frequency": load_noise["noise_hz"], "division": abs(loaded), "density": output_density,
                   "path_gain": model.held_path_gain(pair["y21"], division, shunted, follower_if)}
    factor = model.dsb_noise_factor(input_side, output_side)
    held, source = model.source_density(abs(pair["division"])), model.source_density(abs(loaded))
    print(f"model: noise, pair {math.sqrt(pair['density']) * 1e9:.4g} nV/rtHz against the source's "
          f"{math.sqrt(held) * 1e9:.4g} at the pins (403 MHz, drains held), loads and followers "
          f"{math.sqrt(output_density) / output_side['path_gain'] * 1e9:.4g} nV/rtHz against the source's "
          f"{math.sqrt(source) * 1e9:.4g} (10 MHz through a held gain of {output_side['path_gain']:.4g})", flush=True)

    # linearity from the pair's Taylor coefficients and the bias shift, referred to the source
    iip3_dbm = model.available_power_dbm(model.iip3_amplitude(g1, g3), pins)
    shift, chain = bias_shift(runner, current, pair["y21"], g1, g2, g3)
    expected = 2 * (2 / math.pi) * abs(division) * quad["efficiency"] * abs(shunted) * abs(follower_if)
    print(f"model: diagnostic, the chain passes {chain:.5g} ohm at small signal against "
          f"{expected:.5g} ohm from the factors ({model.decibels(chain / expected):+.3f} dB)", flush=True)
    compression, sense = model.compression_amplitude(g1, g2, g3, shift)
    p1db_dbm = model.available_power_dbm(compression, pins)

    # LO tone at one sigma
    offset = model.offset_sigma(PAIR_WIDTH_UM, PAIR_LENGTH_UM)
    lo_tone = model.lo_tone_rms(g1, offset, load_lo, follower_lo)

    print(f"model: conversion gain {gain_db:.3f} dB, IIP3 {iip3_dbm:.2f} dBm, 1 dB {sense} at {p1db_dbm:.2f} dBm "
          f"({compression * 1e3:.1f} mV peak at the pins), DSB noise figure estimate {10 * math.log10(factor):.2f} dB, "
          f"LO tone {lo_tone * 1e3:.4g} mV rms at one sigma of {offset * 1e3:.3g} mV", flush=True)
    figures = {"model_gain_db": gain_db, "iip3_dbm": iip3_dbm, "p1db_dbm": p1db_dbm,
               "nf_dsb_db": 10 * math.log10(factor), "lo_tone_mv_rms": lo_tone * 1e3,
               "y21_ms": abs(pair["y21"]) * 1e3, "drain_division": abs(division), "efficiency": quad["efficiency"],
               "row_efficiency": quad["row_efficiency"],
               "shunted_load_ohm": abs(shunted), "follower": abs(follower_if), "source_admittance_ms":
               abs(quad["source_admittance"]) * 1e3, "drain_capacitance_ff": drain_capacitance * 1e15,
               "quad_output_us": abs(quad["output_admittance"]) * 1e6, "eta_gm_ms": eta_gm * 1e3,
               "pins_division": abs(loaded)}
    return figures, pair["return"]


def main():
    folder = setting("SIGNOFF_DIR")
    high_range = finite_number(setting("SIGNOFF_HIGH_RANGE"), "SIGNOFF_HIGH_RANGE")
    if high_range not in (0, 1):
        raise MeasurementError(f"SIGNOFF_HIGH_RANGE is {high_range:g}, not 0 or 1")
    root = os.getcwd()
    runner = Runner(folder, root, int(high_range))
    runner.prepare()
    print(f"model: corner {setting('SIGNOFF_CORNER')}, high range {int(high_range)}", flush=True)
    figures, pair_return = fit(runner, root)

    # compare with the whole mixer on transistors
    runner.simulate(write_deck(folder, "mixer_conversion", conversion_deck(root)), "mixer_conversion", ["conversion.txt"])
    transistor_db, return_current = read_conversion(folder)
    print(f"model: transistors {transistor_db:.3f} dB, {abs(figures['model_gain_db'] - transistor_db):.3f} dB from the "
          "model", flush=True)
    moved = pair_return / (return_current / 2) - 1
    print(f"model: pair returns {pair_return * 1e6:.2f} uA per device to VSSRF in its RF run, half the mixer's mean "
          f"VSSRF current is {return_current / 2 * 1e6:.2f} uA ({100 * moved:+.2f} %)", flush=True)
    # A miss of the 2 % is judged by the row model_pair_current, so that the gain rows keep their figures.
    if abs(moved) > CURRENT_TOLERANCE:
        print(f"model: the pair's RF run carries {100 * moved:+.2f} % of the mixer's current, beyond "
              f"{100 * CURRENT_TOLERANCE:g} %, so the block runs do not stand for this mixer", flush=True)
    figures["pair_current_error_pct"] = 100 * moved
    figures["transistor_gain_db"] = transistor_db
    figures["gain_error_db"] = abs(figures["model_gain_db"] - transistor_db)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, model.ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
