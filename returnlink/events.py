# Return-link mixer power-up and overdrive figures

import math
import os
import sys

import numpy as np

from returnlink.measure import (COVER_SLACK, MeasurementError, finite_number, mean, peak, read_table, tone, whole_periods,
                                worst)
from returnlink.post import DEVICES, dtmos_window, report

RF = 403e6
LO = 393e6
IF = 10e6

# Currents settle to a share of their final value, voltages to a fixed band.
CURRENT_SHARE = 0.01
VOLTAGE_BAND = 1e-3

# power-up timeline, as in benches/power_up.sp
LO_START = 1500e-6
FINAL = (1400e-6, 1500e-6)
LO_WINDOW = (1501e-6, 1502e-6)

# Between the final window's halves a settled value moves by less than this share of its band.
DRIFT_SHARE = 0.1

POWER_UP_COLUMNS = ["vsupply", "issrf", "feed", "gatefeed", "vgp", "vgn", "lobias", "sinkhigh", "vifp", "vifn",
                    "vlo"]

# settled quantities and their units, currents first
POWER_UP_SIGNALS = {"issrf": "A", "feed": "V", "gatefeed": "V", "vgp": "V", "vgn": "V", "lobias": "V",
                    "sinkhigh": "V", "vifp": "V", "vifn": "V"}

# The LO must stay under this before it starts, and reach this peak after.
LO_IDLE = 1e-6
LO_RUNNING = 0.3

# overdrive timeline, as in benches/overdrive.sp
PRF_DBM = -40
OVERDRIVE_DBM = -10
TONE_ON = 30e-6
TONE_OFF = 40e-6
STOP = 150e-6
DRIFT = (19e-6, 20e-6)
BEFORE = (29e-6, 30e-6)
ONSET = (30.5e-6, 31.5e-6)
LAST = (39e-6, 40e-6)
AFTER = (149e-6, 150e-6)

# A DC trace is the mean over this span, which holds whole periods of RF, LO and IF.
SPAN = 1e-6
TRACE_STEP = 50e-9

OVERDRIVE_COLUMNS = ["vgp", "vgn", "vifp", "vifn", "ifeedp", "ifeedn", "icapp", "icapn", "issrf", "envelope"]
RECOVERING = ["vgp", "vgn", "vifp", "vifn"]

# The envelope must match the source's planned amplitude within this share.
ENVELOPE_TOLERANCE = 1e-3


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def table(name, columns):
    return read_table(os.path.join(setting("SIGNOFF_DIR"), name), columns)


def source_peak(dbm):
    # open-circuit differential peak of the 200 ohm source for an available power
    return math.sqrt(8 * 200 * 1e-3 * 10 ** (dbm / 10))


def band(unit, final):
    return CURRENT_SHARE * abs(final) if unit == "A" else VOLTAGE_BAND


def settling_time(time, signal, final, tolerance, stop):
    # Return the time at which the signal last enters the band around final, before stop.
    inside = time <= stop
    time, signal = time[inside], signal[inside]
    if len(time) < 2:
        raise MeasurementError(f"no data before {stop * 1e6:.6g} us")
    error = np.abs(signal - final)
    outside = np.nonzero(error > tolerance)[0]
    if not outside.size:
        return float(time[0])
    index = outside[-1]
    if index == len(time) - 1:
        return None

    # interpolate the crossing into the band
    share = (error[index] - tolerance) / (error[index] - error[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def integral(time, signal):
    return np.concatenate(([0.0], np.cumsum((signal[1:] + signal[:-1]) / 2 * np.diff(time))))


def running_mean(time, signal, centres, span):
    # Exact mean of the piecewise-linear signal over span around each centre.
    area = integral(time, signal)

    def area_at(points):
        index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
        step = time[index + 1] - time[index]
        slope = np.divide(signal[index + 1] - signal[index], step, out=np.zeros_like(step), where=step > 0)
        offset = points - time[index]
        return area[index] + signal[index] * offset + slope * offset ** 2 / 2

    low, high = centres - span / 2, centres + span / 2
    slack = COVER_SLACK * span
    if low.min() < time[0] - slack or high.max() > time[-1] + slack:
        raise MeasurementError(f"a {span * 1e6:.3g} us mean from {low.min() * 1e6:.6g} to {high.max() * 1e6:.6g} us "
                               f"is not covered by the data, which runs to {time[-1] * 1e6:.6g} us")
    low, high = np.clip(low, time[0], time[-1]), np.clip(high, time[0], time[-1])
    return (area_at(high) - area_at(low)) / span


def recovery_time(time, signal, reference, tolerance, start, stop, span=SPAN, step=TRACE_STEP):
    # Return the time after start at which the signal's running mean last enters the band, what is left at the
    # end, and the largest excursion from the reference of a mean that lies wholly after start.
    count = int(math.floor((stop - span / 2 - start) / step + 1e-9)) + 1
    if count < 2:
        raise MeasurementError(f"no room for a {span * 1e6:.3g} us mean between {start * 1e6:.6g} "
                               f"and {stop * 1e6:.6g} us")
    centres = start + step * np.arange(count)
    trace = running_mean(time, signal, centres, span)
    settled = settling_time(centres, trace, reference, tolerance, centres[-1])
    excursion = (trace - reference)[centres >= start + span / 2 - step / 2]
    largest = excursion[np.argmax(np.abs(excursion))]
    return (None if settled is None else max(settled - start, 0.0)), trace[-1] - reference, largest


def read_point(path, columns):
    # A one-row table from wrdata after an operating point, whose first column is no scale.
    try:
        with open(path) as file:
            lines = [line for line in file.read().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if len(lines) != 2:
        raise MeasurementError(f"{path} holds {len(lines)} lines, not a header and one row")
    names, cells = lines[0].split(), lines[1].split()
    if len(cells) != len(names):
        raise MeasurementError(f"{path}: {len(cells)} cells where the header names {len(names)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (it holds {' '.join(names)})")
    return {name: finite_number(cells[names.index(name)], f"{path}: {name}") for name in columns}


def scaled(unit, value):
    return (value * 1e6, "uA") if unit == "A" else (value * 1e3, "mV")


def power_up():
    data = table("power_up.txt", POWER_UP_COLUMNS)
    point = read_point(os.path.join(setting("SIGNOFF_DIR"), "power_up_op.txt"), POWER_UP_COLUMNS)
    vdd = finite_number(setting("SIGNOFF_VDD"), "SIGNOFF_VDD")
    time = data["time"]
    start, stop = FINAL

    # check the bench: full supply, LO idle until it starts, then running
    supply = mean(time, data["vsupply"], start, stop)
    if abs(supply - vdd) > VOLTAGE_BAND:
        raise MeasurementError(f"the supply settles at {supply:.4f} V, not the corner's {vdd:g} V")
    idle = np.abs(data["vlo"][time < LO_START]).max()
    if idle > LO_IDLE:
        raise MeasurementError(f"the LO reaches {idle * 1e3:.3g} mV before it starts at {LO_START * 1e6:g} us")
    whole_periods(*LO_WINDOW, [LO])
    running = abs(tone(time, data["vlo"], LO, *LO_WINDOW))
    if running < LO_RUNNING:
        raise MeasurementError(f"the LO reads {running:.3g} V peak after it starts, under {LO_RUNNING} V")

    # settled values, drift over the final window, settling times and the plain operating point
    middle = (start + stop) / 2
    finals, times, offsets, failures = {}, {}, {}, []
    for name, unit in POWER_UP_SIGNALS.items():
        final = mean(time, data[name], start, stop)
        tolerance = band(unit, final)
        drift = mean(time, data[name], middle, stop) - mean(time, data[name], start, middle)
        settled = settling_time(time, data[name], final, tolerance, start)
        finals[name] = final
        if settled is None:
            failures.append(f"{name} is still outside its band at {start * 1e6:g} us")
        elif abs(drift) > DRIFT_SHARE * tolerance:
            value, scale = scaled(unit, drift)
            failures.append(f"{name} still drifts by {value:+.3g} {scale} between the final window's halves")
        else:
            times[name] = settled
        offsets[name] = point[name] - final
    lo_on = {name: mean(time, data[name], *LO_WINDOW) for name in ("vifp", "vifn", "vgp", "vgn")}

    figures, notes = {}, []
    for name, unit in POWER_UP_SIGNALS.items():
        value, scale = scaled(unit, finals[name])
        difference, _ = scaled(unit, offsets[name])
        if name in times:
            notes.append(f"{name}: settles at {value:.5g} {scale} in {times[name] * 1e6:.4g} us, "
                         f"operating point {difference:+.3g} {scale} from it")
            figures[f"settle_us_{name}"] = times[name] * 1e6
        else:
            notes.append(f"{name}: not settled by {start * 1e6:g} us, mean {value:.5g} {scale} over the final "
                         f"window, operating point {difference:+.3g} {scale} from it")
        figures[f"final_{name}_{scale.lower()}"] = value
        figures[f"op_offset_{name}_{scale.lower()}"] = difference
    if times:
        slowest, latest = worst(times, "max")
        notes.append(f"latest to settle: {slowest}, {latest * 1e6:.4g} us after the ramp starts")
        figures["latest_settle_us"] = latest * 1e6
    for name, value in lo_on.items():
        notes.append(f"{name} with the LO running: {value * 1e3:.5g} mV, "
                     f"{(value - finals[name]) * 1e3:+.3g} mV from the LO-off value")
        figures[f"lo_on_{name}_mv"] = value * 1e3
    return figures, notes, failures


def gain_db(data, start, stop):
    time = data["time"]
    whole_periods(start, stop, [RF, LO, IF])
    rf = abs(tone(time, data["vgp"] - data["vgn"], RF, start, stop))
    output = abs(tone(time, data["vifp"] - data["vifn"], IF, start, stop))
    if rf == 0 or output == 0:
        raise MeasurementError(f"no tone to compare: rf {rf:.3g} V, if {output:.3g} V")
    return 20 * math.log10(output / rf)


def check_envelope(data):
    time = data["time"]
    for (start, stop), dbm in ((BEFORE, PRF_DBM), (LAST, OVERDRIVE_DBM), (AFTER, PRF_DBM)):
        expected = source_peak(dbm)
        level = mean(time, data["envelope"], start, stop)
        if abs(level / expected - 1) > ENVELOPE_TOLERANCE:
            raise MeasurementError(f"the RF envelope reads {level * 1e3:.4g} mV from {start * 1e6:g} us, "
                                   f"not the {expected * 1e3:.4g} mV of {dbm} dBm")


def overdrive():
    data = table("overdrive.txt", OVERDRIVE_COLUMNS)
    time = data["time"]
    check_envelope(data)

    # gain at -40 dBm before the tone and after recovery
    before_db = gain_db(data, *BEFORE)
    after_db = gain_db(data, *AFTER)

    # body current and body-source peak at the tone's onset and end
    figures, notes = {}, []
    for label, (start, stop) in (("onset", ONSET), ("end", LAST)):
        whole_periods(start, stop, [RF, LO, IF])
        body, drain, share, gates = dtmos_window(data, start, stop)
        side, body_pct = worst(share, "max")
        highest, vbs = worst(gates, "max")
        notes.append(f"{label}, {start * 1e6:g} to {stop * 1e6:g} us: worse body current {DEVICES[side]}, "
                     f"{body[side] * 1e6:.4g} uA against {drain * 1e6:.4g} uA drain; "
                     f"higher body-source peak {DEVICES[highest]}, {vbs:.4g} V")
        figures[f"body_current_pct_{label}"] = body_pct
        figures[f"vbs_v_{label}"] = vbs
    tone_peaks = {side: peak(time, data[f"vg{side}"], TONE_ON, TONE_OFF) for side in DEVICES}
    highest, vbs_tone = worst(tone_peaks, "max")
    notes.append(f"highest gate over the whole tone: {DEVICES[highest]}, {vbs_tone:.4g} V")
    figures["vbs_v_tone"] = vbs_tone

    # DC before the tone, its drift, and the shift at the tone's end
    reference = {name: mean(time, data[name], *BEFORE) for name in RECOVERING}
    for name in RECOVERING:
        drift = reference[name] - mean(time, data[name], *DRIFT)
        shift = mean(time, data[name], *LAST) - reference[name]
        notes.append(f"{name}: {reference[name] * 1e3:.5g} mV before the tone, {drift * 1e3:+.3g} mV over the "
                     f"previous {(BEFORE[0] - DRIFT[0]) * 1e6:g} us, {shift * 1e3:+.4g} mV at the tone's end")
        figures[f"before_{name}_mv"] = reference[name] * 1e3
        figures[f"shift_{name}_mv"] = shift * 1e3

    # recovery of each DC after the tone stops
    times, failures = {}, []
    for name in RECOVERING:
        recovered, left, largest = recovery_time(time, data[name], reference[name], VOLTAGE_BAND, TONE_OFF, STOP)
        figures[f"excursion_{name}_mv"] = largest * 1e3
        figures[f"offset_end_{name}_mv"] = left * 1e3
        if recovered is None:
            failures.append(f"{name} is not back within 1 mV {(STOP - TONE_OFF) * 1e6:g} us after the tone "
                            f"({left * 1e3:+.3g} mV at the end)")
        else:
            times[name] = recovered
            figures[f"recovery_us_{name}"] = recovered * 1e6
    if times:
        slowest, latest = worst(times, "max")
        notes.append(f"latest to recover: {slowest}, {latest * 1e6:.4g} us after the tone stops")
        figures["latest_recovery_us"] = latest * 1e6

    notes.append(f"gain at {PRF_DBM} dBm: {before_db:.3f} dB before, {after_db:.3f} dB after")
    figures["gain_before_db"] = before_db
    figures["gain_after_db"] = after_db
    figures["gain_change_db"] = after_db - before_db
    return figures, notes, failures


BENCHES = {"power_up": power_up, "overdrive": overdrive}


def main(arguments):
    # A settling or recovery that did not finish is a result, printed, and the run fails on it.
    return report("returnlink.events", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
