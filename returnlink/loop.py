# Return-link mixer loop gain

import math

import numpy as np

from returnlink.measure import MeasurementError, read_table

# The probe's series source has its positive end on the driving side (x) of the break, and the shunt
# source drives current into x. Each run gives v(x) and the series source's current.
COLUMNS = ["vx_re", "vx_im", "iprobe_re", "iprobe_im"]

# Below this frequency the loop must be negative feedback: its phase within this many degrees of zero.
LOW_FREQUENCY_PHASE = 90.0


def probe_run(path):
    data = read_table(path, COLUMNS, scale="frequency")
    frequency = data["frequency"]
    if frequency[0] <= 0:
        raise MeasurementError(f"{path} starts at {frequency[0]:.6g} Hz, not a positive frequency")
    voltage = data["vx_re"] + 1j * data["vx_im"]
    current = data["iprobe_re"] + 1j * data["iprobe_im"]
    return frequency, voltage, current


def tian(voltage_run, current_run):
    # Combine the 1 V series injection and the 1 A shunt injection by Tian's formula,
    # T = -1 / (1 - 1 / (2 (Iv Vi - Vv Ii) + Vv + Ii)), closed loop 1 + T.
    frequency, vv, iv = voltage_run
    other, vi, ii = current_run
    if len(frequency) != len(other) or np.any(np.abs(frequency / other - 1) > 1e-9):
        raise MeasurementError("the voltage and current injections were not run at the same frequencies")
    inner = 2 * (iv * vi - vv * ii) + vv + ii
    if np.any(inner == 0) or np.any(inner == 1):
        raise MeasurementError("the two injections give a singular loop gain")
    return frequency, -1 / (1 - 1 / inner)


def crossings(frequency, values, level):
    # Interpolate on log frequency wherever values fall through level.
    above = values >= level
    found = []
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        share = (values[index] - level) / (values[index] - values[index + 1])
        logs = np.log10(frequency[index:index + 2])
        found.append((index, 10 ** (logs[0] + share * (logs[1] - logs[0])), share))
    return found


def crossing(frequency, values, level):
    found = crossings(frequency, values, level)
    return found[0] if found else None


def margins(frequency, gain):
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # refuse a loop that is not negative feedback where it starts
    if abs(phase[0]) > LOW_FREQUENCY_PHASE:
        raise MeasurementError(f"the loop gain's phase is {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
                               "so the loop is not negative feedback there")
    if magnitude_db[0] <= 0:
        raise MeasurementError(f"the loop gain is {magnitude_db[0]:.2f} dB at {frequency[0]:.4g} Hz, "
                               "under unity at the lowest frequency")

    # phase margin at the worst unity-gain crossover
    # A lead zero can flatten the gain near unity, and a resonance beyond the first crossover can lift it
    # back above unity, so every fall through unity is judged.
    unity = crossings(frequency, magnitude_db, 0.0)
    if not unity:
        raise MeasurementError(f"the loop gain never falls through unity below {frequency[-1]:.4g} Hz")
    judged = []
    for index, crossover_hz, share in unity:
        phase_at_crossover = phase[index] + share * (phase[index + 1] - phase[index])
        judged.append((180 + phase_at_crossover, crossover_hz))
    phase_margin_deg, crossover_hz = min(judged)

    # gain margin where the phase falls through -180 deg
    turn = crossing(frequency, phase, -180.0)
    if turn is None:
        gain_margin_db, phase_crossover_hz = None, None
    else:
        index, phase_crossover_hz, share = turn
        gain_margin_db = -(magnitude_db[index] + share * (magnitude_db[index + 1] - magnitude_db[index]))
    return {"phase_margin_deg": phase_margin_deg, "crossover_hz": crossover_hz,
            "gain_margin_db": gain_margin_db, "phase_crossover_hz": phase_crossover_hz,
            "low_frequency_gain_db": magnitude_db[0], "unity_crossings": len(unity)}


def loop_figures(voltage_path, current_path):
    frequency, gain = tian(probe_run(voltage_path), probe_run(current_path))
    found = margins(frequency, gain)
    notes = [f"loop gain at {frequency[0]:.4g} Hz: {found['low_frequency_gain_db']:.2f} dB",
             f"crossover: {found['crossover_hz'] / 1e6:.4g} MHz"]
    if found["unity_crossings"] > 1:
        notes.append(f"the loop gain falls through unity {found['unity_crossings']} times; "
                     "the worst crossover is judged")
    if found["gain_margin_db"] is None:
        notes.append(f"gain margin: no phase crossover below {frequency[-1] / 1e6:.4g} MHz")
    else:
        notes.append(f"gain margin: {found['gain_margin_db']:.2f} dB at {found['phase_crossover_hz'] / 1e6:.4g} MHz")
    if not math.isfinite(found["phase_margin_deg"]):
        raise MeasurementError(f"phase margin came out as {found['phase_margin_deg']}")
    return {"phase_margin_deg": found["phase_margin_deg"]}, notes
