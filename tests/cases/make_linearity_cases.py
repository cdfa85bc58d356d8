# Test tables for the linearity sweeps

import math
import sys
from pathlib import Path

import numpy as np

RF_LOW = 403.0e6
RF_HIGH = 403.2e6
LO = 393.0e6
IF_LOW = RF_LOW - LO
IF_HIGH = RF_HIGH - LO
GOLDEN_ANGLE = 2.399963

# cubic case: y = a1 x + a3 x^3 on two IF tones of amplitude TONE_PEAK at TONE_DBM each
A1 = 4.0
A3 = -40.0
TONE_PEAK = 0.01
TONE_DBM = -30.0
CUBIC_IIP3_DBM = TONE_DBM + 10 * math.log10(4 / 3 * abs(A1 / A3) / TONE_PEAK ** 2)

# conversion case at a 5 MHz IF
CONVERSION_RF = 398e6
CONVERSION_RF_PEAK = 12.0e-3
CONVERSION_DBM = -35.0
CONVERSION_IF_PEAK = 30.0e-3
CONVERSION_AMPS = 300e-6
CONVERSION_VDD = 1.2
CONVERSION_GAIN_DB = 20 * math.log10(CONVERSION_IF_PEAK / CONVERSION_RF_PEAK)
CONVERSION_POWER_UW = CONVERSION_VDD * CONVERSION_AMPS * 1e6


def grid(stop, step, jitter=0.15):
    count = round(stop / step)
    steps = step * (1 + jitter * np.sin(GOLDEN_ANGLE * np.arange(count)))
    steps *= stop / steps.sum()
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time[-1] = stop

    # Round to the printed resolution, so that every signal is computed at the time the table gives.
    return np.array([float(f"{value:.9e}") for value in time])


def wave(frequency, time, phase=0.0):
    return np.cos(2 * np.pi * frequency * time + phase)


def format_rows(names, columns):
    lines = [" " + " ".join(f"{name:<17}" for name in names).rstrip()]
    for index in range(len(columns[0])):
        lines.append(" ".join(f"{column[index]: .10e}" for column in columns))
    return "\n".join(lines) + "\n"


def two_tone_text(ifd, time, tone_dbm=TONE_DBM, high=1.0, extra=None):
    names = ["time", "rfd", "ifd", "ptone", "frf_low", "frf_high", "flo", "high"]
    rfd = 2e-3 * (wave(RF_LOW, time) + wave(RF_HIGH, time, 0.5))
    columns = [time, rfd, ifd] + [np.full(len(time), value) for value in (tone_dbm, RF_LOW, RF_HIGH, LO, high)]
    if extra:
        names, columns = extra(names, columns)
    return format_rows(names, columns)


def cubic_two_tone(time):
    # The cubic acts on the IF tones directly, as a mixer whose nonlinearity follows the commutation would.
    x = TONE_PEAK * (wave(IF_LOW, time, 0.3) + wave(IF_HIGH, time, 1.1))
    return 0.4 + A1 * x + A3 * x ** 3


def explicit_two_tone(time, fundamentals, products, floor=1e-7):
    # fundamentals at 10.0 and 10.2 MHz, products at 9.8 and 10.4 MHz, all in volts peak
    spacing = IF_HIGH - IF_LOW
    frequencies = [IF_LOW, IF_HIGH, IF_LOW - spacing, IF_HIGH + spacing]
    signal = 0.35 + floor * wave(7.0e6, time)
    for amplitude, frequency, phase in zip([*fundamentals, *products], frequencies, (0.2, 0.9, 1.7, 2.6)):
        signal = signal + amplitude * wave(frequency, time, phase)
    return signal


def conversion_text(time, rf=CONVERSION_RF, high=1.0, drop=None):
    if_hz = CONVERSION_RF - LO
    rfd = CONVERSION_RF_PEAK * wave(CONVERSION_RF, time, 0.4) + 1e-3 * wave(LO, time)
    ifd = 0.01 + CONVERSION_IF_PEAK * wave(if_hz, time, 1.2) + 2e-3 * wave(10e6, time)
    isupply = CONVERSION_AMPS + 20e-6 * wave(CONVERSION_RF, time) + 5e-6 * wave(if_hz, time, 0.7)
    names = ["time", "rfd", "ifd", "isupply", "prf", "plo", "frf", "flo", "high"]
    columns = [time, rfd, ifd, isupply] + [np.full(len(time), value) for value in (CONVERSION_DBM, 2.0, rf, LO, high)]
    kept = [index for index, name in enumerate(names) if name != drop]
    return format_rows([names[index] for index in kept], [columns[index] for index in kept])


def broken_two_tone(time):
    clean = two_tone_text(cubic_two_tone(time), time).splitlines()

    lines = list(clean)
    cells = lines[300].split()
    cells[2] = cells[2].replace("e", "x")
    lines[300] = " ".join(cells)
    yield "garbled_cell", "\n".join(lines) + "\n", "not a number"

    lines = [" ".join(line.split()[:2] + line.split()[3:]) for line in clean]
    yield "missing_column", "\n".join(lines) + "\n", "no column ifd"

    yield "truncated", "\n".join(clean[:len(clean) // 2]) + "\n", "not covered"

    lines = list(clean)
    cells = lines[500].split()
    cells[3] = f"{-20.0: .10e}"
    lines[500] = " ".join(cells)
    yield "changing_level", "\n".join(lines) + "\n", "ptone changes"


def write_case(folder, name, text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return folder / name


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "linearity_cases")
    time = grid(5.5e-6, 2e-9)
    print(write_case(target / "cubic", "two_tone.txt", two_tone_text(cubic_two_tone(time), time)))
    print(write_case(target / "conversion", "sweep_conversion.txt", conversion_text(grid(1.5e-6, 50e-12))))
