# Linearity and response of the return-link mixer

import csv
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from returnlink.measure import MeasurementError, finite_number, mean, read_table, tone, whole_periods

# 0.5 us to settle, then windows of whole periods of every tone
TWO_TONE_WINDOW = (0.5e-6, 5.5e-6)
CONVERSION_WINDOW = (0.5e-6, 1.5e-6)

# Only products of very high order fall at 7 MHz, so its reading stands for the numerical floor.
FLOOR_IF = 7.0e6

# Segments whose slopes lie in these bounds follow the small-signal law of a third-order product
IM3_SLOPE = (2.7, 3.3)
FUNDAMENTAL_SLOPE = (0.9, 1.1)

# A gain this far above the lowest power's is reported as expansion
EXPANSION_DB = 0.1

RESULT = "linearity.json"

TWO_TONE_COLUMNS = ["rfd", "ifd", "ptone", "frf_low", "frf_high", "flo", "high"]
CONVERSION_COLUMNS = ["rfd", "ifd", "isupply", "prf", "plo", "frf", "flo", "high"]

# CSV layout of each target, and the bench whose runs it reads
TABLES = {
    "two_tone": ("two_tone", ["corner", "high_range", "tone_dbm", "fundamental_dbv", "im3_dbv", "iip3_dbm"]),
    "compression": ("sweep_conversion", ["corner", "high_range", "prf_dbm", "gain_db"]),
    "lo_drive": ("sweep_conversion", ["corner", "high_range", "plo_dbm", "gain_db"]),
    "if_response": ("sweep_conversion", ["corner", "high_range", "if_mhz", "gain_db"]),
    "temperature": ("sweep_conversion", ["corner", "high_range", "temp_c", "gain_db", "power_uw"]),
}

# Figures that the logs print beside the CSV columns
CARRIED = {"two_tone": ["floor_dbv"], "sweep_conversion": ["power_uw"]}

CORNER_ORDER = ["tt", "slow_cold", "slow_hot", "fast_hot", "tt_0c", "tt_27c", "tt_70c"]


# Levels and intercepts

def dbv(volts):
    if not volts > 0:
        raise MeasurementError(f"an amplitude of {volts:.3g} V has no level in dBV")
    return 20 * math.log10(volts)


def intercept(tone_dbm, fundamental_dbv, im3_dbv):
    return tone_dbm + (fundamental_dbv - im3_dbv) / 2


def range_flag(value, label):
    if value not in (0.0, 1.0):
        raise MeasurementError(f"{label} is {value:g}, not 0 or 1")
    return int(value)


def constant(values, label):
    first = values[0]
    if np.any(np.abs(values - first) > 1e-9 * max(abs(first), 1.0)):
        raise MeasurementError(f"{label} changes within the table, from {values.min():.6g} to {values.max():.6g}")
    return float(first)


def two_tone_levels(time, ifd, rf_low, rf_high, lo, start, stop):
    if_low = rf_low - lo
    if_high = rf_high - lo
    if not 0 < if_low < if_high:
        raise MeasurementError(f"tones at {rf_low / 1e6:.6g} and {rf_high / 1e6:.6g} MHz with the LO at "
                               f"{lo / 1e6:.6g} MHz give no pair of IF tones in rising order")
    spacing = if_high - if_low
    frequencies = {"fundamental_low": if_low, "fundamental_high": if_high,
                   "im3_low": if_low - spacing, "im3_high": if_high + spacing, "floor": FLOOR_IF}
    whole_periods(start, stop, [rf_low, rf_high, lo, *frequencies.values()])

    # read each IF tone
    amplitudes = {name: abs(tone(time, ifd, frequency, start, stop)) for name, frequency in frequencies.items()}
    fundamental = (amplitudes["fundamental_low"] + amplitudes["fundamental_high"]) / 2
    im3 = max(amplitudes["im3_low"], amplitudes["im3_high"])
    return {"frequencies": frequencies, "amplitudes": amplitudes,
            "fundamental_dbv": dbv(fundamental), "im3_dbv": dbv(im3), "floor_dbv": dbv(amplitudes["floor"])}


def conversion_levels(time, rfd, ifd, isupply, rf, lo, vdd, start, stop):
    if_hz = rf - lo
    if not if_hz > 0:
        raise MeasurementError(f"RF {rf / 1e6:.6g} MHz is not above the LO at {lo / 1e6:.6g} MHz")
    whole_periods(start, stop, [rf, lo, if_hz])

    # take gain as IF tone over RF tone, both differential at the pins
    rf_peak = abs(tone(time, rfd, rf, start, stop))
    if_peak = abs(tone(time, ifd, if_hz, start, stop))
    if rf_peak == 0 or if_peak == 0:
        raise MeasurementError(f"no tone to compare: rf {rf_peak:.3g} V, if {if_peak:.3g} V")
    current = mean(time, isupply, start, stop)
    return {"if_mhz": if_hz / 1e6, "rf_peak_v": rf_peak, "if_peak_v": if_peak,
            "gain_db": 20 * math.log10(if_peak / rf_peak), "power_uw": vdd * current * 1e6}


# Sweeps

def slopes(x, y):
    return [(y[i + 1] - y[i]) / (x[i + 1] - x[i]) for i in range(len(x) - 1)]


def quote_iip3(levels):
    # levels: (tone_dbm, fundamental_dbv, im3_dbv), any order
    levels = sorted(levels)
    powers = [level[0] for level in levels]
    if len(set(powers)) != len(powers):
        raise MeasurementError(f"a tone level appears twice among {powers}")
    if len(levels) < 2:
        raise MeasurementError("two tone levels at least are needed for a slope")
    im3_slopes = slopes(powers, [level[2] for level in levels])
    fundamental_slopes = slopes(powers, [level[1] for level in levels])
    holds = [IM3_SLOPE[0] <= im3 <= IM3_SLOPE[1] and FUNDAMENTAL_SLOPE[0] <= fundamental <= FUNDAMENTAL_SLOPE[1]
             for im3, fundamental in zip(im3_slopes, fundamental_slopes)]

    # take the longest run of lawful segments, the lowest one on a tie
    best = None
    index = 0
    while index < len(holds):
        if not holds[index]:
            index += 1
            continue
        end = index
        while end + 1 < len(holds) and holds[end + 1]:
            end += 1
        if best is None or end - index > best[1] - best[0]:
            best = (index, end)
        index = end + 1

    quote = None
    if best is not None:
        chosen = levels[best[0]:best[1] + 2]
        x = np.array([level[0] for level in chosen])
        fit = np.polyfit(x, np.array([level[2] for level in chosen]), 1)[0]
        values = [intercept(*level) for level in chosen]
        quote = {"iip3_dbm": float(np.mean(values)), "from_dbm": chosen[0][0], "to_dbm": chosen[-1][0],
                 "im3_slope": float(fit), "spread_db": max(values) - min(values)}
    return {"im3_slopes": im3_slopes, "fundamental_slopes": fundamental_slopes, "quote": quote}


def compression_point(powers, gains):
    pairs = sorted(zip(powers, gains))
    powers = [pair[0] for pair in pairs]
    gains = [pair[1] for pair in pairs]
    if len(set(powers)) != len(powers):
        raise MeasurementError(f"a power appears twice among {powers}")
    if len(pairs) < 2:
        raise MeasurementError("two powers at least are needed for a compression point")
    for value in powers + gains:
        if not math.isfinite(value):
            raise MeasurementError(f"the sweep holds {value}")

    small_signal = gains[0]
    peak = max(range(len(gains)), key=lambda index: gains[index])
    point = None
    for index in range(1, len(gains)):
        if gains[index] <= small_signal - 1:
            # interpolate on the segment that crosses the 1 dB drop
            low, high = index - 1, index
            share = (small_signal - 1 - gains[low]) / (gains[high] - gains[low])
            point = powers[low] + share * (powers[high] - powers[low])
            break
    return {"small_signal_db": small_signal, "p1db_dbm": point, "expansion_db": gains[peak] - small_signal,
            "expansion_at_dbm": powers[peak]}


# Posts

def setting(environment, name):
    value = environment.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set, as signoff sets it for every run")
    return value


def number_setting(environment, name):
    return finite_number(setting(environment, name), name)


def two_tone_post(folder, environment):
    data = read_table(os.path.join(folder, "two_tone.txt"), TWO_TONE_COLUMNS)
    fixed = {name: constant(data[name], name) for name in ("ptone", "frf_low", "frf_high", "flo", "high")}
    levels = two_tone_levels(data["time"], data["ifd"], fixed["frf_low"], fixed["frf_high"], fixed["flo"],
                             *TWO_TONE_WINDOW)
    if levels["im3_dbv"] - levels["floor_dbv"] < 20:
        print(f"warning: the larger product lies only {levels['im3_dbv'] - levels['floor_dbv']:.1f} dB above "
              f"the reading at {FLOOR_IF / 1e6:g} MHz")

    result = {"bench": "two_tone", "corner": setting(environment, "SIGNOFF_CORNER"),
              "high_range": range_flag(fixed["high"], "high"),
              "temp_c": number_setting(environment, "SIGNOFF_TEMP"), "tone_dbm": fixed["ptone"],
              "fundamental_dbv": levels["fundamental_dbv"], "im3_dbv": levels["im3_dbv"],
              "iip3_dbm": intercept(fixed["ptone"], levels["fundamental_dbv"], levels["im3_dbv"]),
              "floor_dbv": levels["floor_dbv"]}
    notes = [f"tones: {fixed['ptone']:g} dBm each at {fixed['frf_low'] / 1e6:g} and {fixed['frf_high'] / 1e6:g} MHz"]
    for name, frequency in levels["frequencies"].items():
        notes.append(f"{name}: {levels['amplitudes'][name] * 1e3:.5g} mV peak at {frequency / 1e6:g} MHz")
    return result, notes, ["fundamental_dbv", "im3_dbv", "iip3_dbm"]


def conversion_post(folder, environment):
    vdd = number_setting(environment, "SIGNOFF_VDD")
    if vdd <= 0:
        raise MeasurementError(f"SIGNOFF_VDD is {vdd:g}, not a positive supply")
    data = read_table(os.path.join(folder, "sweep_conversion.txt"), CONVERSION_COLUMNS)
    fixed = {name: constant(data[name], name) for name in ("prf", "plo", "frf", "flo", "high")}
    levels = conversion_levels(data["time"], data["rfd"], data["ifd"], data["isupply"], fixed["frf"], fixed["flo"],
                               vdd, *CONVERSION_WINDOW)

    result = {"bench": "sweep_conversion", "corner": setting(environment, "SIGNOFF_CORNER"),
              "high_range": range_flag(fixed["high"], "high"),
              "temp_c": number_setting(environment, "SIGNOFF_TEMP"), "prf_dbm": fixed["prf"],
              "plo_dbm": fixed["plo"], "if_mhz": levels["if_mhz"], "gain_db": levels["gain_db"],
              "power_uw": levels["power_uw"]}
    notes = [f"rf: {fixed['prf']:g} dBm at {fixed['frf'] / 1e6:g} MHz, {levels['rf_peak_v'] * 1e3:.5g} mV peak at the pins",
             f"lo: {fixed['plo']:g} dBm per side at {fixed['flo'] / 1e6:g} MHz",
             f"if: {levels['if_peak_v'] * 1e3:.5g} mV peak at {levels['if_mhz']:g} MHz"]
    return result, notes, ["gain_db", "power_uw"]


POSTS = {"two_tone": two_tone_post, "sweep_conversion": conversion_post}


def post(bench, environment):
    # Measure everything before printing, so that a failure leaves no figure behind.
    try:
        folder = setting(environment, "SIGNOFF_DIR")
        result, notes, figures = POSTS[bench](folder, environment)
        for name, value in result.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"returnlink.linearity {bench}: {error}", file=sys.stderr)
        return 1

    print(f"run: corner {result['corner']}, high range {result['high_range']}, {result['temp_c']:g} C")
    for note in notes:
        print(note)
    for name in figures:
        print(f"{name} = {result[name]:.6g}")
    with open(os.path.join(folder, RESULT), "w") as file:
        json.dump(result, file, indent=1)
    return 0


# Tables of the make targets

def collect(folder, bench, points):
    runs = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise MeasurementError(f"{folder} holds no runs of {bench}")
    results = []
    for run in runs:
        path = run / RESULT
        try:
            result = json.loads(path.read_text())
        except FileNotFoundError:
            raise MeasurementError(f"{run.name} has no {RESULT}; see post.log and run.log in {run}") from None
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            raise MeasurementError(f"cannot read {path}: {error}") from None
        if not isinstance(result, dict) or result.get("bench") != bench:
            raise MeasurementError(f"{path} is not a result of {bench}")
        results.append(result)
    if len(results) != points:
        raise MeasurementError(f"{folder} holds {len(results)} runs of {bench}, where {points} were asked for")
    return results


def corner_key(name):
    return (CORNER_ORDER.index(name) if name in CORNER_ORDER else len(CORNER_ORDER), name)


def rows_of(results, columns):
    rows = []
    for result in results:
        row = {}
        for column in columns:
            if column not in result:
                raise MeasurementError(f"a result of {result.get('corner', 'unknown corner')} has no {column}")
            value = result[column]
            if column != "corner" and (isinstance(value, bool) or not isinstance(value, (int, float))
                                       or not math.isfinite(value)):
                raise MeasurementError(f"{column} reads {value!r} at {result.get('corner')}")
            row[column] = value
        rows.append(row)

    # sort by corner, high range first, then the swept value
    rows.sort(key=lambda row: (corner_key(row["corner"]), -row["high_range"], row[columns[2]]))
    keys = [tuple(row[column] for column in columns[:3]) for row in rows]
    if len(set(keys)) != len(keys):
        raise MeasurementError(f"two runs share a point: {keys}")
    return rows


def write_csv(path, columns, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([row[column] if column in ("corner", "high_range") else f"{row[column]:.8g}"
                             for column in columns])


def groups(rows):
    found = {}
    for row in rows:
        found.setdefault((row["corner"], row["high_range"]), []).append(row)
    return found


def range_name(high_range):
    return "high range" if high_range else "low range"


def summarize_two_tone(rows):
    quoted = True
    for (corner, high_range), points in groups(rows).items():
        print(f"{corner}, {range_name(high_range)}:")
        for row in points:
            print(f"  {row['tone_dbm']:g} dBm per tone: fundamental {row['fundamental_dbv']:.2f} dBV, "
                  f"im3 {row['im3_dbv']:.2f} dBV, iip3 {row['iip3_dbm']:.2f} dBm, "
                  f"{FLOOR_IF / 1e6:g} MHz reading {row['floor_dbv']:.1f} dBV")
        law = quote_iip3([(row["tone_dbm"], row["fundamental_dbv"], row["im3_dbv"]) for row in points])
        for row, im3, fundamental in zip(points, law["im3_slopes"], law["fundamental_slopes"]):
            print(f"  slope from {row['tone_dbm']:g} dBm: im3 {im3:.2f}, fundamental {fundamental:.2f} dB/dB")
        quote = law["quote"]
        if quote is None:
            print(f"  iip3 not quoted at {corner}: no segment has an im3 slope within {IM3_SLOPE[0]:g} to "
                  f"{IM3_SLOPE[1]:g} and a fundamental slope within {FUNDAMENTAL_SLOPE[0]:g} to "
                  f"{FUNDAMENTAL_SLOPE[1]:g}")
            quoted = False
            continue
        print(f"  iip3 quoted at {corner}, {range_name(high_range)}: {quote['iip3_dbm']:.2f} dBm, the mean of the "
              f"levels {quote['from_dbm']:g} to {quote['to_dbm']:g} dBm (spread {quote['spread_db']:.2f} dB), "
              f"im3 slope {quote['im3_slope']:.2f} fitted over them")
    return quoted


def summarize_compression(rows):
    for (corner, high_range), points in groups(rows).items():
        print(f"{corner}, {range_name(high_range)}:")
        for row in points:
            print(f"  {row['prf_dbm']:g} dBm: gain {row['gain_db']:.3f} dB, supply {row['power_uw']:.1f} uW")
        point = compression_point([row["prf_dbm"] for row in points], [row["gain_db"] for row in points])
        if point["expansion_db"] > EXPANSION_DB:
            print(f"  the gain rises first, by {point['expansion_db']:.2f} dB at {point['expansion_at_dbm']:g} dBm")
        if point["p1db_dbm"] is None:
            print(f"  the gain never falls 1 dB under its {point['small_signal_db']:.2f} dB at "
                  f"{points[0]['prf_dbm']:g} dBm in this range of powers")
        else:
            print(f"  input 1 dB compression at {corner}, {range_name(high_range)}: {point['p1db_dbm']:.2f} dBm, "
                  f"against {point['small_signal_db']:.2f} dB at {points[0]['prf_dbm']:g} dBm")
    return True


def summarize_sweep(column, unit):
    def summarize(rows):
        for (corner, high_range), points in groups(rows).items():
            print(f"{corner}, {range_name(high_range)}:")
            for row in points:
                print(f"  {row[column]:g} {unit}: gain {row['gain_db']:.3f} dB")
            top = max(points, key=lambda row: row["gain_db"])
            print(f"  highest gain {top['gain_db']:.2f} dB at {top[column]:g} {unit}")
        return True
    return summarize


def summarize_temperature(rows):
    for row in rows:
        print(f"{row['corner']} ({row['temp_c']:g} C), {range_name(row['high_range'])}: "
              f"gain {row['gain_db']:.3f} dB, power {row['power_uw']:.1f} uW")
    print("tt_0c, tt_27c and tt_70c are tt devices at 1.2 V, with the passives typical, at 0, 27 and 70 C")
    return True


SUMMARIES = {"two_tone": summarize_two_tone, "compression": summarize_compression,
             "lo_drive": summarize_sweep("plo_dbm", "dBm LO"), "if_response": summarize_sweep("if_mhz", "MHz IF"),
             "temperature": summarize_temperature}


def table(target, folder, path, points):
    bench, columns = TABLES[target]
    carried = [name for name in CARRIED[bench] if name not in columns]
    rows = rows_of(collect(folder, bench, points), columns + carried)
    write_csv(path, columns, rows)
    complete = SUMMARIES[target](rows)
    print(f"wrote {path}, {len(rows)} rows" if complete else f"wrote {path}, {len(rows)} rows, with a figure missing")
    return complete


USAGE = ("give a bench for a post (two_tone or sweep_conversion), or "
         "table TARGET RUNS CSV POINTS, with TARGET one of " + ", ".join(TABLES))


def main(arguments):
    if len(arguments) == 1 and arguments[0] in POSTS:
        return post(arguments[0], os.environ)
    if len(arguments) == 5 and arguments[0] == "table" and arguments[1] in TABLES:
        try:
            points = int(arguments[4])
            return 0 if table(arguments[1], arguments[2], arguments[3], points) else 1
        except ValueError:
            print(f"returnlink.linearity: POINTS reads '{arguments[4]}', not a whole number", file=sys.stderr)
        except MeasurementError as error:
            print(f"returnlink.linearity {arguments[1]}: {error}", file=sys.stderr)
        return 1
    print(f"returnlink.linearity: {USAGE}; got {' '.join(arguments) or 'nothing'}", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
