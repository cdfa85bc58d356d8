# Return-link mixer model bench

import math
import os
import sys

from model import mixer_model as model
from returnlink.measure import MeasurementError, finite_number, mean, read_table, tone, whole_periods
from returnlink.runner import Runner, setting, values

DECKS = os.path.join("benches", "model")
CONVERSION_DECK = os.path.join("benches", "conversion.sp")
MIXER_INCLUDE = ".include ../circuits/mixer.spice"

RF = 403e6
LO = 393e6
IF = 10e6
DRAIN_TONE = 11e6

# Block run: 0.2 us to settle, then 1 us holding whole periods of every tone
BLOCK_WINDOW = (0.2e-6, 1.2e-6)

# Whole mixer: the conversion bench's own 0.5 us settle and 1 us window
MIXER_WINDOW = (0.5e-6, 1.5e-6)

# Pair device, as in rf_pair
PAIR_WIDTH_UM = 320
PAIR_LENGTH_UM = 0.3

# Half-width of the DC sweep fitted around the operating point, per device
FIT_SPAN = 0.04
FIT_ORDER = 5

OPERATING_POINT = ["pair_current", "gate_p", "gate_n", "gate_feed", "lo_bias", "sink_bias", "sink_high",
                   "drain_p", "drain_n", "out_p", "out_n"]


# Readers of each block's results

def read_operating_point(folder):
    point = values(folder, "operating_point.txt", OPERATING_POINT)
    if not 10e-6 < point["pair_current"] < 2e-3:
        raise MeasurementError(f"pair current {point['pair_current'] * 1e6:.4g} uA is no operating point of this mixer")
    print(f"model: pair {point['pair_current'] * 1e6:.2f} uA, gates {point['gate_p']:.4f} and {point['gate_n']:.4f} V, "
          f"LO bias {point['lo_bias']:.4f} V, loads at {point['out_p']:.4f} and {point['out_n']:.4f} V", flush=True)
    return point


def read_pair_quad(folder):
    pins = values(folder, "pins.txt", ["pin_real", "pin_imag"])
    impedance = complex(pins["pin_real"], pins["pin_imag"])

    # take eta*gm as the IF current over (2/pi) times the RF at the pins
    data = read_table(os.path.join(folder, "pair_quad.txt"), ["rfd", "drains", "idiff", "sources_p", "sources_n"])
    start, stop = BLOCK_WINDOW
    whole_periods(start, stop, [RF, LO, IF, DRAIN_TONE])
    time = data["time"]
    rf = abs(tone(time, data["rfd"], RF, start, stop))
    current = abs(tone(time, data["idiff"], IF, start, stop))
    if rf == 0 or current == 0:
        raise MeasurementError(f"pair_quad: no tone to compare, rf {rf:.3g} V, IF current {current:.3g} A")
    eta_gm = current / (2 / math.pi * rf)

    # take the quad's output admittance from the drain tone; the drain sources carry the quad's current negative
    drains = tone(time, data["drains"], DRAIN_TONE, start, stop)
    if abs(drains) == 0:
        raise MeasurementError("pair_quad: no drain tone")
    admittance = -tone(time, data["idiff"], DRAIN_TONE, start, stop) / drains

    # take the pair's drains at their mean over the LO cycle, which sits above the LO-idle level
    drains_mean = (mean(time, data["sources_p"], start, stop), mean(time, data["sources_n"], start, stop))
    print(f"model: pins {rf * 1e3:.4g} mV peak, IF current {current * 1e6:.4g} uA peak, eta*gm {eta_gm * 1e3:.4g} mS, "
          f"pins' impedance {impedance.real:.4g} {impedance.imag:+.4g}j ohm, quad output "
          f"{admittance.real * 1e6:.4g} {admittance.imag * 1e6:+.4g}j uS, pair drains at {drains_mean[0]:.4f} and "
          f"{drains_mean[1]:.4f} V with the LO running", flush=True)
    return eta_gm, impedance, admittance, drains_mean


def read_pair_sweep(folder, centre):
    data = read_table(os.path.join(folder, "pair_sweep.txt"), ["gate", "drain"], scale="v-sweep")
    g1, g2, g3 = model.taylor_coefficients(data["gate"], data["drain"], centre, FIT_SPAN, FIT_ORDER)
    print(f"model: per device g1 {g1 * 1e3:.4g} mS, g2 {g2 * 1e3:.4g} mS/V, g3 {g3 * 1e3:.4g} mS/V^2, "
          f"fitted over +-{FIT_SPAN * 1e3:g} mV", flush=True)
    return g1, g2, g3


def read_load(folder):
    found = values(folder, "load.txt", ["resistance", "if_real", "if_imag", "lo_magnitude"])
    density = values(folder, "load_noise.txt", ["density"])["density"]
    impedance = complex(found["if_real"], found["if_imag"])
    print(f"model: RL {found['resistance']:.5g} ohm, |Z_L| {abs(impedance):.5g} ohm at the IF and "
          f"{found['lo_magnitude']:.4g} ohm at the LO", flush=True)
    return impedance, found["lo_magnitude"], density


def read_buffer(folder):
    found = values(folder, "buffer.txt", ["if_real", "if_imag", "lo_magnitude"])
    density = values(folder, "buffer_noise.txt", ["density"])["density"]
    gain = complex(found["if_real"], found["if_imag"])
    print(f"model: followers {abs(gain):.4f} at the IF and {found['lo_magnitude']:.4f} at the LO", flush=True)
    return gain, found["lo_magnitude"], density


def read_pair_noise(folder):
    found = values(folder, "pair_ac.txt", ["gm_real", "gm_imag", "division"])
    density = values(folder, "pair_noise.txt", ["density"])["density"]
    gm = complex(found["gm_real"], found["gm_imag"])
    if abs(gm) == 0 or density < 0:
        raise MeasurementError(f"pair_noise: transconductance {abs(gm):.3g} S and density {density:.3g} A^2/Hz")
    print(f"model: pair {abs(gm) * 1e3:.4g} mS at the IF, {math.sqrt(density) / abs(gm) * 1e9:.4g} nV/rtHz at the pins",
          flush=True)
    return gm, found["division"], density / abs(gm) ** 2


def read_conversion(folder):
    data = read_table(os.path.join(folder, "conversion.txt"), ["rfd", "ifd"])
    start, stop = MIXER_WINDOW
    whole_periods(start, stop, [RF, LO, IF])
    rf = abs(tone(data["time"], data["rfd"], RF, start, stop))
    output = abs(tone(data["time"], data["ifd"], IF, start, stop))
    if rf == 0 or output == 0:
        raise MeasurementError(f"mixer: no tone to compare, rf {rf:.3g} V, if {output:.3g} V")
    return 20 * math.log10(output / rf)


def conversion_deck(root):
    # Take the conversion bench's own deck, so the transistors see exactly its stimulus, on this run's netlist.
    with open(os.path.join(root, CONVERSION_DECK)) as file:
        lines = file.read().splitlines()
    if MIXER_INCLUDE not in lines:
        raise MeasurementError(f"{CONVERSION_DECK} no longer includes the mixer as '{MIXER_INCLUDE}'")
    deck = []
    for line in lines:
        if line == MIXER_INCLUDE:
            deck += [".include header.spice", ".include cells.spice", ".include point.spice",
                     f".include {os.path.join(root, 'circuits', 'mixer.spice')}"]
        elif not line.startswith((".param vdd=", ".param high_range=")):
            deck.append(line)
    return "\n".join(deck) + "\n"


def fit(runner):
    # measure the blocks
    folder = runner.folder
    runner.simulate(os.path.join(DECKS, "operating_point.sp"), "operating_point", ["operating_point.txt"])
    point = read_operating_point(folder)
    runner.point.update(point)
    runner.simulate(os.path.join(DECKS, "pair_quad.sp"), "pair_quad", ["pins.txt", "pair_quad.txt"])
    eta_gm, pins, quad_admittance, drains = read_pair_quad(folder)
    runner.point["drain_p"], runner.point["drain_n"] = drains
    runner.simulate(os.path.join(DECKS, "pair_sweep.sp"), "pair_sweep", ["pair_sweep.txt"])
    g1, g2, g3 = read_pair_sweep(folder, point["gate_p"])
    runner.simulate(os.path.join(DECKS, "load.sp"), "load", ["load.txt", "load_noise.txt"])
    load_if, load_lo, load_density = read_load(folder)
    runner.simulate(os.path.join(DECKS, "buffer.sp"), "buffer", ["buffer.txt", "buffer_noise.txt"])
    follower_if, follower_lo, buffer_density = read_buffer(folder)
    runner.simulate(os.path.join(DECKS, "pair_noise.sp"), "pair_noise", ["pair_ac.txt", "pair_noise.txt"])
    gm_if, division, pair_density = read_pair_noise(folder)

    # gain, with the loads shunted by the switching quad
    shunted = model.shunt(load_if, quad_admittance)
    gain_db = model.decibels(model.conversion_gain(eta_gm, shunted, follower_if))

    # linearity from the pair's Taylor coefficients, referred to the source
    iip3_dbm = model.available_power_dbm(model.iip3_amplitude(g1, g3), pins)
    compression, sense = model.compression_amplitude(g1, g3)
    p1db_dbm = model.available_power_dbm(compression, pins)

    # noise with the quad held, the loads' own noise shunted as their signal is, and the LO tone at one sigma
    static_gain = abs(gm_if) * abs(shunted) * abs(follower_if)
    output_density = abs(follower_if) ** 2 * load_density * abs(shunted / load_if) ** 2 + buffer_density
    factor = model.dsb_noise_factor(pair_density, output_density, static_gain, model.source_density(division))
    offset = model.offset_sigma(PAIR_WIDTH_UM, PAIR_LENGTH_UM)
    lo_tone = model.lo_tone_rms(g1, offset, load_lo, follower_lo)

    print(f"model: conversion gain {gain_db:.3f} dB, IIP3 {iip3_dbm:.2f} dBm, 1 dB {sense} at {p1db_dbm:.2f} dBm, "
          f"DSB noise figure estimate {10 * math.log10(factor):.2f} dB, LO tone {lo_tone * 1e3:.4g} mV rms at one "
          f"sigma of {offset * 1e3:.3g} mV", flush=True)
    return {"model_gain_db": gain_db, "iip3_dbm": iip3_dbm, "p1db_dbm": p1db_dbm,
            "nf_dsb_db": 10 * math.log10(factor), "lo_tone_mv_rms": lo_tone * 1e3}


def main():
    folder = setting("SIGNOFF_DIR")
    high_range = finite_number(setting("SIGNOFF_HIGH_RANGE"), "SIGNOFF_HIGH_RANGE")
    if high_range not in (0, 1):
        raise MeasurementError(f"SIGNOFF_HIGH_RANGE is {high_range:g}, not 0 or 1")
    root = os.getcwd()
    runner = Runner(folder, root, int(high_range))
    runner.prepare()
    print(f"model: corner {setting('SIGNOFF_CORNER')}, high range {int(high_range)}", flush=True)
    figures = fit(runner)

    # compare with the whole mixer on transistors
    path = os.path.join(folder, "mixer_conversion.sp")
    with open(path, "w") as file:
        file.write(conversion_deck(root))
    runner.simulate(path, "mixer_conversion", ["conversion.txt"])
    transistor_db = read_conversion(folder)
    print(f"model: transistors {transistor_db:.3f} dB", flush=True)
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
