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

# The quad's second tone at its sources, 2 LO - RF
IMAGE = 2 * LO - RF

# Drain currents that the IF side is fed: the IF, the 2 LO ripple and the IF's images about it
DRAIN_TONE_NAMES = ["if", "2lo", "upper", "lower"]
DRAIN_TONES = [IF, 2 * LO, 2 * LO + IF, 2 * LO - IF]

# Block runs: 0.2 us to settle, then 1 us holding whole periods of every tone
BLOCK_WINDOW = (0.2e-6, 1.2e-6)

# Whole mixer: the conversion bench's own 0.5 us settle and 1 us window
MIXER_WINDOW = (0.5e-6, 1.5e-6)

# Pair device, as in rf_pair
PAIR_WIDTH_UM = 320
PAIR_LENGTH_UM = 0.3

# Half-width of the DC sweep fitted around the operating point, per device
FIT_SPAN = 0.04
FIT_ORDER = 5

# The pair's RF run settles on the quad run's current within this share, in a few passes.
SETTLE_TOLERANCE = 0.005
SETTLE_PASSES = 6

# The quad's drains are held within this of where the loads put them at the pair's current.
DRAIN_TOLERANCE = 1e-3
QUAD_PASSES = 3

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


def entering_readings(time, injected, entering, output, start, stop):
    # Read the current that enters the quad's sources against the RF current drawn beside the pair.
    # The quad's time-varying source admittance puts a 383 MHz tone into the entering current, which
    # folds to the IF as the 403 MHz tone does. A switching function bounded by +-1 passes at most 2/pi
    # of each, so the IF current over 2/pi times the two tones' sum stays under 1 unless a current is
    # misread or the weaker tones at 3 LO +- IF, which the sum leaves out, add to the IF.
    drawn = tone(time, injected, RF, start, stop)
    signal = tone(time, entering, RF, start, stop)
    image = tone(time, entering, IMAGE, start, stop)
    converted = tone(time, output, IF, start, stop)
    if abs(drawn) == 0 or abs(signal) == 0:
        raise MeasurementError(f"quad: no RF tone, {abs(drawn):.3g} A drawn, {abs(signal):.3g} A entering")
    return {"injected": drawn, "entering": signal, "image": image, "output": converted,
            "division": abs(signal / drawn),
            "efficiency": abs(converted) / (model.COMMUTATION_IF * abs(signal)),
            "bound": abs(converted) / (model.COMMUTATION_IF * (abs(signal) + abs(image)))}


def read_quad(folder):
    data = read_table(os.path.join(folder, "quad.txt"),
                      ["ioutp", "ioutn", "injected", "pair_p", "pair_n", "entering", "sources_p", "sources_n",
                       "gates", "drains"])
    start, stop = BLOCK_WINDOW
    whole_periods(start, stop, [RF, LO, IF, IMAGE, DRAIN_TONE, 2 * LO] + DRAIN_TONES)
    time = data["time"]
    output = data["ioutp"] - data["ioutn"]
    found = entering_readings(time, data["injected"], data["entering"], output, start, stop)

    # mean source admittance at the RF; the entering current leaves the quad's sources
    sources = tone(time, data["sources_p"] - data["sources_n"], RF, start, stop)
    if abs(sources) == 0:
        raise MeasurementError("quad: no RF tone at the sources")
    source_admittance = -found["entering"] / sources

    # mean output admittance at the IF from the drain tone
    drains = tone(time, data["drains"], DRAIN_TONE, start, stop)
    if abs(drains) == 0:
        raise MeasurementError("quad: no drain tone")
    output_admittance = tone(time, output, DRAIN_TONE, start, stop) / drains

    # the pair's mean current under the quad's source ripple, and each drain's currents for the IF side
    current = (mean(time, data["pair_p"], start, stop) + mean(time, data["pair_n"], start, stop)) / 2
    if not 5e-6 < current < 1e-3:
        raise MeasurementError(f"quad: the pair carries {current * 1e6:.4g} uA a side, no operating point of this mixer")
    level = (mean(time, data["sources_p"], start, stop) + mean(time, data["sources_n"], start, stop)) / 2
    drain_currents = {side: {"mean": mean(time, data[f"iout{side}"], start, stop)} for side in ("p", "n")}
    for side in ("p", "n"):
        for name, frequency in zip(DRAIN_TONE_NAMES, DRAIN_TONES):
            drain_currents[side][name] = tone(time, data[f"iout{side}"], frequency, start, stop)
    gates = tone(time, data["gates"], RF, start, stop)
    ripple = {side: (tone(time, data[f"sources_{side}"], LO, start, stop),
                     tone(time, data[f"sources_{side}"], 2 * LO, start, stop)) for side in ("p", "n")}
    if source_admittance.real <= 0 or output_admittance.real <= 0:
        raise MeasurementError(f"quad: source admittance {source_admittance * 1e3:.4g} mS and output admittance "
                               f"{output_admittance * 1e6:.4g} uS are no switching quad's")
    if found["bound"] > 1:
        print(f"model: quad passes {found['bound']:.4f} of 2/pi times its entering 403 and 383 MHz currents to "
              "the IF, over the 1 that a switching function allows", flush=True)
    print(f"model: quad source admittance {source_admittance.real * 1e3:.4g} {source_admittance.imag * 1e3:+.4g}j mS "
          f"at the RF, output admittance {output_admittance.real * 1e6:.4g} {output_admittance.imag * 1e6:+.4g}j uS "
          f"at the IF, sources at {level:.4f} V with the LO running, pair {current * 1e6:.2f} uA a side; "
          f"{abs(found['entering']) * 1e6:.4g} uA enters at 403 MHz and {abs(found['image']) * 1e6:.4g} uA at "
          f"383 MHz of {abs(found['injected']) * 1e6:.4g} uA drawn, gates {abs(gates) * 1e3:.4g} mV at 403 MHz, "
          f"efficiency {found['efficiency']:.4f} of the 403 MHz current and {found['bound']:.4f} of both", flush=True)
    found.update({"source_admittance": source_admittance, "output_admittance": output_admittance,
                  "source_level": level, "current": current, "gates": gates, "drain_currents": drain_currents,
                  "ripple": ripple})
    return found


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
    data = read_table(os.path.join(folder, "pair_ripple.txt"), ["gates", "drawn"])
    start, stop = BLOCK_WINDOW
    time = data["time"]
    gates = tone(time, data["gates"], RF, start, stop)
    signal = tone(time, data["drawn"], RF, start, stop)
    image = tone(time, data["drawn"], IMAGE, start, stop)
    if abs(gates) == 0 or abs(signal) == 0:
        raise MeasurementError(f"pair_ripple: no RF tone, {abs(gates):.3g} V at the gates, {abs(signal):.3g} A drawn")

    # The 383 MHz tone follows 2 LO less the RF, so it is given against the conjugate of the 403 MHz one.
    return {"transadmittance": signal / gates, "image": image / signal.conjugate()}


def ripple_point(ripple, level):
    # Give each side's LO and 2 LO source ripple as a sine's amplitude and phase in degrees
    point = {"ripple_level": level}
    for side, (first, second) in ripple.items():
        for name, phasor in (("lo", first), ("2lo", second)):
            point[f"ripple_{name}_{side}"], point[f"phase_{name}_{side}"] = sine(phasor)
    return point


def image_point(image, drawn):
    # Give the pair's 383 MHz tone beside a 403 MHz tone drawn as a sine from time zero
    share, phase = sine(image * drawn.conjugate())
    return {"image_share": share / abs(drawn), "image_phase": phase}


def sine(phasor):
    # Give a tone as the amplitude and phase in degrees of the sine that ngspice draws
    return abs(phasor), math.degrees(cmath.phase(phasor)) + 90


def if_side_point(drain_currents):
    # Give each drain's mean current and its tones as the IF side's current sources
    point = {}
    for side, found in drain_currents.items():
        point[f"drain_mean_{side}"] = found["mean"]
        for name in DRAIN_TONE_NAMES:
            point[f"drain_{name}_{side}"], point[f"drain_phase_{name}_{side}"] = sine(found[name])
    return point


def read_if_side(folder, drain_currents):
    data = read_table(os.path.join(folder, "if_side.txt"), ["drains", "ifd"])
    start, stop = BLOCK_WINDOW
    time = data["time"]
    drains = tone(time, data["drains"], IF, start, stop)
    output = tone(time, data["ifd"], IF, start, stop)
    fed = drain_currents["p"]["if"] - drain_currents["n"]["if"]
    if abs(drains) == 0 or abs(fed) == 0:
        raise MeasurementError(f"if_side: no IF tone, {abs(drains):.3g} V at the drains for {abs(fed):.3g} A")
    return output / drains, -drains / fed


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
    # Run the quad on the idle pair, then the pair under the quad's source ripple with its gates on the RF,
    # then the quad again with the pair's 383 MHz tone drawn beside the 403 MHz one and its drains held
    # where the loads put them at the pair's current under the LO.
    # The pair's RF run then holds its drains where its DC current equals that mean current, which the
    # quad's source ripple raises over its DC current at the mean source level.
    current = point["pair_current"] / 2
    resistance = (point["supply"] - (point["out_p"] + point["out_n"]) / 2) / current
    runner.point.update({"image_share": 0.0, "image_phase": 0.0})
    ripple = None
    for count in range(1, QUAD_PASSES + 1):
        runner.point["out_p"] = runner.point["out_n"] = point["supply"] - resistance * current
        runner.simulate(os.path.join(DECKS, "quad.sp"), "quad", ["quad.txt"])
        quad = read_quad(runner.folder)
        moved = resistance * (quad["current"] - current)
        print(f"model: quad pass {count}, drains held at {runner.point['out_p']:.4f} V for {current * 1e6:.2f} uA, "
              f"the pair carries {quad['current'] * 1e6:.2f} uA under the LO ({moved * 1e3:+.2f} mV at the loads)",
              flush=True)
        current = quad["current"]
        if ripple is None:
            runner.point.update(ripple_point(quad["ripple"], quad["source_level"]))
            runner.simulate(os.path.join(DECKS, "pair_ripple.sp"), "pair_ripple", ["pair_ripple.txt"])
            ripple = read_pair_ripple(runner.folder)
            runner.point.update(image_point(ripple["image"], quad["injected"]))
            print(f"model: pair under the quad's ripple, {abs(ripple['transadmittance']) * 1e3:.4g} mS at 403 MHz "
                  f"and {abs(ripple['image']):.4f} of its 403 MHz current at 383 MHz", flush=True)
            continue
        if abs(moved) < DRAIN_TOLERANCE:
            break
    else:
        raise MeasurementError(f"the quad's drains did not settle within {DRAIN_TOLERANCE * 1e3:g} mV in "
                               f"{QUAD_PASSES} passes")

    level = quad["source_level"]
    offset = 0.0
    for count in range(1, SETTLE_PASSES + 1):
        runner.point["source_level"] = level + offset
        runner.simulate(os.path.join(DECKS, "pair_rf.sp"), "pair_rf", PAIR_RF_OUTPUTS)
        pair = read_pair_rf(runner.folder)
        error = pair["current"] / current - 1
        print(f"model: pair pass {count}, drains held at {level + offset:.4f} V, {pair['current'] * 1e6:.2f} uA at "
              f"DC against {current * 1e6:.2f} uA under the quad's ripple about {level:.4f} V ({100 * error:+.2f} %)",
              flush=True)
        if abs(error) < SETTLE_TOLERANCE:
            break
        offset += (current - pair["current"]) / pair["output_if"].real
    else:
        raise MeasurementError(f"the pair's RF run did not settle on the quad run's current in {SETTLE_PASSES} passes")

    runner.simulate(write_deck(runner.folder, "rf_pair_drain", drain_deck(runner.root, pair["current"], level)),
                    "rf_pair_drain", [])
    drain_capacitance = read_drain(runner.folder)
    quad["row_efficiency"] = run_efficiency(runner, current, point["supply"])
    return quad, pair, drain_capacitance, ripple


def run_efficiency(runner, current, supply):
    drop = supply - runner.point["out_p"]
    deck = efficiency_deck(runner.root, current, runner.point["lo_bias"], drop)
    runner.simulate(write_deck(runner.folder, "quad_commutation", deck), "quad_commutation", [TABLE])
    return read_efficiency(runner.folder)


def compose(y21, quad, load_if, follower):
    share = model.pair_share(quad["entering"], quad["injected"], y21, quad["gates"])
    shunted = model.shunt(load_if, quad["output_admittance"])
    gain = model.conversion_gain(y21, share, quad["efficiency"], shunted, follower)
    return gain, share, shunted


def read_chain(folder, name="chain", column="ifd"):
    # Read the chain's IF output, or the held quad's IF current beside it
    data = read_table(os.path.join(folder, f"{name}.txt"), [column])
    start, stop = BLOCK_WINDOW
    found = abs(tone(data["time"], data[column], IF, start, stop))
    if found == 0:
        raise MeasurementError(f"{folder}: no IF tone in {name}'s {column}")
    return found


def chain_output(parent, name, current, rise, amplitude, held=False):
    # Run the quad, the loads and the followers in a folder of their own, fed the pair's current at one level,
    # and the quad with its drains held beside it when asked.
    runner = Runner(os.path.join(parent.folder, name), parent.root, parent.point["high_range"], parent.label)
    os.makedirs(runner.folder, exist_ok=True)
    runner.prepare()
    runner.point = dict(parent.point)
    runner.point.update({"quad_current": current + rise, "irf": amplitude})
    runner.simulate(os.path.join(DECKS, "chain.sp"), "chain", ["chain.txt"])
    output = read_chain(runner.folder)
    if not held:
        return output
    runner.simulate(os.path.join(DECKS, "chain_held.sp"), "chain_held", ["chain_held.txt"])
    return output, read_chain(runner.folder, "chain_held", "idiff")


def bias_shift(runner, current, y21, g1, g2, g3):
    # Gain change of the chain behind the pair at each level, against a level far below compression,
    # and the chain's transimpedance from the held quad's IF current at that level.
    reference = None
    shift = []
    for level in (CHAIN_REFERENCE,) + CHAIN_LEVELS:
        rise = model.mean_current_rise(g2, level)
        signal = abs(y21) * level / 2 * 10 ** (model.cubic_change_db(g1, g3, level) / 20)
        name = f"chain_{round(level * 1e3)}mv"
        if reference is None:
            output, held = chain_output(runner, name, current, rise, signal, held=True)
            reference, transimpedance = output / signal, output / held
            print(f"model: chain at {level * 1e3:g} mV, {signal * 1e6:.3g} uA a side: {reference:.5g} ohm from the "
                  f"pair's current and {transimpedance:.5g} ohm from the held quad's IF current to the IF pins",
                  flush=True)
            continue
        output = chain_output(runner, name, current, rise, signal) / signal
        change = model.decibels(output / reference)
        print(f"model: chain at {level * 1e3:g} mV, {signal * 1e6:.3g} uA a side and {rise * 1e6:.1f} uA more per "
              f"device: {change:+.3f} dB", flush=True)
        shift.append((rise, change))
    return shift, transimpedance


def fit(runner, root):
    folder = runner.folder

    # bias, then the quad and the pair settled on one operating point
    runner.simulate(os.path.join(DECKS, "operating_point.sp"), "operating_point", ["operating_point.txt"])
    point = read_operating_point(folder)
    runner.point.update(point)
    quad, pair, drain_capacitance, ripple = settle(runner, point)
    current, level = pair["current"], quad["source_level"]
    runner.point.update({"pair_current": 2 * current, "mean_source_level": level,
                         "pair_conductance": pair["output_if"].real, "drain_capacitance": drain_capacitance})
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

    # load and followers at the loads' level, then fed the held quad's drain currents
    runner.simulate(os.path.join(DECKS, "load.sp"), "load", ["load.txt", "load_noise.txt"])
    load_if, load_lo, load_noise = read_load(folder)
    runner.simulate(os.path.join(DECKS, "buffer.sp"), "buffer", ["buffer.txt", "buffer_noise.txt"])
    follower_if, follower_lo, buffer_noise = read_buffer(folder)
    runner.point.update(if_side_point(quad["drain_currents"]))
    runner.simulate(os.path.join(DECKS, "if_side.sp"), "if_side", ["if_side.txt"])
    follower, seen = read_if_side(folder, quad["drain_currents"])
    print(f"model: followers {abs(follower):.4f} at the IF under the drains' 2 LO ripple, against "
          f"{abs(follower_if):.4f} from an .ac; the drains see {abs(seen):.5g} ohm against |Z_L| "
          f"{abs(load_if):.5g} ohm", flush=True)

    # gain from the block figures alone
    gain, share, shunted = compose(pair["y21"], quad, load_if, follower)
    gain_db = model.decibels(gain)
    formula = model.drain_division(quad["source_admittance"], drain_capacitance, RF)
    print(f"model: factors 2/pi {2 / math.pi:.4f}, |y21| {abs(pair['y21']) * 1e3:.4g} mS, "
          f"|Y_s/(Y_s + jwC_d)| {share:.4f} from the entering current ({abs(formula):.4f} from the mean "
          f"admittance), eps {quad['efficiency']:.4f} (the quad's row reads {quad['row_efficiency']:.4f} from a DC "
          f"imbalance), |Z_L || 1/Y_q| {abs(shunted):.5g} ohm, A_f {abs(follower):.4f}", flush=True)

    # the joint run, a diagnostic only
    runner.simulate(os.path.join(DECKS, "pair_quad.sp"), "pair_quad", ["pair_quad.txt"])
    eta_gm = read_pair_quad(folder)
    product = abs(pair["y21"]) * share * quad["efficiency"]
    pair_quad_db = model.decibels(product / eta_gm)
    print(f"model: diagnostic, pair and quad together eta*gm {eta_gm * 1e3:.4g} mS against "
          f"|y21| |Y_s/(Y_s + jwC_d)| eps {product * 1e3:.4g} mS ({pair_quad_db:+.3f} dB); the pair under the "
          f"quad's ripple passes {model.decibels(abs(ripple['transadmittance']) / abs(pair['y21'])):+.3f} dB "
          "of its .ac y21 at 403 MHz", flush=True)

    # noise: the input side at the RF, the output side at the IF through the signal path
    # The share that reaches the IF is D eps, the commutating quad's counterpart of a held quad's division.
    output_density = abs(follower_if) ** 2 * load_noise["density"] * abs(shunted / load_if) ** 2 + buffer_noise["density"]
    model.check_frequency("followers' noise", buffer_noise["noise_hz"], IF)
    input_side = {"frequency": pair["noise_hz"], "division": abs(pair["division"]), "density": pair["density"]}
    output_side = {"frequency": load_noise["noise_hz"], "division": abs(loaded), "density": output_density,
                   "path_gain": model.path_gain(pair["y21"], share * quad["efficiency"], shunted, follower)}
    factor = model.dsb_noise_factor(input_side, output_side)
    held, source = model.source_density(abs(pair["division"])), model.source_density(abs(loaded))
    print(f"model: noise, pair {math.sqrt(pair['density']) * 1e9:.4g} nV/rtHz against the source's "
          f"{math.sqrt(held) * 1e9:.4g} at the pins (403 MHz, drains held), loads and followers "
          f"{math.sqrt(output_density) / output_side['path_gain'] * 1e9:.4g} nV/rtHz against the source's "
          f"{math.sqrt(source) * 1e9:.4g} (10 MHz through a gain of {output_side['path_gain']:.4g})", flush=True)

    # linearity from the pair's Taylor coefficients and the bias shift, referred to the source
    iip3_dbm = model.available_power_dbm(model.iip3_amplitude(g1, g3), pins)
    shift, chain = bias_shift(runner, current, pair["y21"], g1, g2, g3)

    # the chain's transimpedance, a diagnostic only
    if_side_db = model.decibels(abs(shunted) * abs(follower) / chain)
    print(f"model: diagnostic, the chain passes {chain:.5g} ohm from the quad's IF current to the IF pins against "
          f"|Z_L || 1/Y_q| A_f {abs(shunted) * abs(follower):.5g} ohm ({if_side_db:+.3f} dB)", flush=True)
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
               "y21_ms": abs(pair["y21"]) * 1e3, "y21_ripple_ms": abs(ripple["transadmittance"]) * 1e3,
               "pair_image": abs(ripple["image"]), "drain_division": share, "division_formula": abs(formula),
               "quad_image": abs(quad["image"]) / abs(quad["entering"]), "efficiency": quad["efficiency"],
               "commutation_bound": quad["bound"], "row_efficiency": quad["row_efficiency"],
               "shunted_load_ohm": abs(shunted), "follower": abs(follower), "follower_ac": abs(follower_if),
               "source_admittance_ms": abs(quad["source_admittance"]) * 1e3,
               "drain_capacitance_ff": drain_capacitance * 1e15,
               "quad_output_us": abs(quad["output_admittance"]) * 1e6, "eta_gm_ms": eta_gm * 1e3,
               "pair_quad_db": pair_quad_db, "chain_ohm": chain, "if_side_db": if_side_db,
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
