# Waveform measurements on ngspice tables

import math

import numpy as np

# A table this short comes from a run that stopped early.
MINIMUM_ROWS = 100

# The piecewise-linear reading of a tone falls by about (pi f h)^2 / 3 for a step h,
# which is 0.02 % at 20 ps and 403 MHz but 1.3 % at this limit.
MINIMUM_STEPS_PER_PERIOD = 16

# Window ends may miss the data by this share of the window, to absorb rounding of the printed times.
COVER_SLACK = 1e-9

PERIOD_TOLERANCE = 1e-6


class MeasurementError(Exception):
    pass


def finite_number(text, label):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{label} reads '{text}', which is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{label} is {text}")
    return value


def read_table(path, columns, scale="time"):
    try:
        with open(path) as file:
            lines = file.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None

    # check the header
    if not lines:
        raise MeasurementError(f"{path} is empty")
    names = lines[0].split()
    if not names or names[0] != scale:
        raise MeasurementError(f"{path} does not begin with a header of names starting with {scale} "
                               "(set wr_vecnames before wrdata)")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} names a column twice: {' '.join(names)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)} (it holds {' '.join(names)})")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if not cells:
            continue
        if len(cells) != len(names):
            raise MeasurementError(f"{path}, line {number}: {len(cells)} cells where the header names {len(names)}")
        row = []
        for name, cell in zip(names, cells):
            row.append(finite_number(cell, f"{path}, line {number}: {name}"))
        rows.append(row)
    if len(rows) < MINIMUM_ROWS:
        raise MeasurementError(f"{path} holds {len(rows)} rows, fewer than the {MINIMUM_ROWS} of a finished run")
    data = np.array(rows)

    # Repeated times are accepted, because ngspice prints them when its step falls below the
    # printed resolution. Every integral here gives such a step zero weight.
    axis = data[:, 0]
    backward = np.nonzero(np.diff(axis) < 0)[0]
    if backward.size:
        row = backward[0] + 1
        raise MeasurementError(f"{path}: {scale} goes back from {axis[row - 1]:.10e} to {axis[row]:.10e} "
                               f"at data row {row + 1}")
    if axis[-1] <= axis[0]:
        raise MeasurementError(f"{path}: {scale} never advances")

    return {scale: axis} | {name: data[:, names.index(name)] for name in columns}


def whole_periods(start, stop, frequencies, tolerance=PERIOD_TOLERANCE):
    if not stop > start:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is empty")
    for frequency in frequencies:
        cycles = (stop - start) * frequency
        if round(cycles) < 1 or abs(cycles - round(cycles)) > tolerance:
            raise MeasurementError(f"window {start * 1e6:.6g} to {stop * 1e6:.6g} us holds {cycles:.6f} periods "
                                   f"of {frequency / 1e6:.6g} MHz, not a whole number")


def window(time, signal, start, stop):
    if len(time) != len(signal):
        raise MeasurementError(f"{len(time)} times for {len(signal)} samples")
    if not stop > start:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s is empty")
    slack = COVER_SLACK * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"window {start * 1e6:.6g} to {stop * 1e6:.6g} us is not covered by the data, "
                               f"which runs from {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us")

    # add interpolated ends
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return times, values


def tone(time, signal, frequency, start, stop):
    whole_periods(start, stop, [frequency])
    times, values = window(time, signal, start, stop)

    # refuse a coarse grid
    step = np.diff(times)
    if step.max() * frequency > 1 / MINIMUM_STEPS_PER_PERIOD:
        raise MeasurementError(f"a step of {step.max() * 1e12:.4g} ps is too coarse for {frequency / 1e6:.6g} MHz")

    # integrate the piecewise-linear signal against the tone
    # Integration by parts leaves the end values and the rise of each segment, weighted by
    # sinc(f h) at its middle time, so a zero-length step needs no division.
    omega = 2 * np.pi * frequency
    turn = np.exp(-1j * omega * times)
    middle = np.exp(-1j * omega * (times[:-1] + times[1:]) / 2)
    rise = np.diff(values)
    integral = 1j / omega * (values[-1] * turn[-1] - values[0] * turn[0] - np.sum(rise * np.sinc(frequency * step) * middle))

    return 2 * integral / (stop - start)


def mean(time, signal, start, stop):
    times, values = window(time, signal, start, stop)
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return area / (stop - start)


def peak(time, signal, start, stop):
    _, values = window(time, signal, start, stop)
    return values.max()


def worst(values, sense):
    if sense not in ("max", "min"):
        raise MeasurementError(f"sense must be max or min, not {sense}")
    if not values:
        raise MeasurementError("no values to choose the worst from")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    pick = max if sense == "max" else min
    name = pick(values, key=values.get)
    return name, values[name]
