# Datasheet plots of the return-link mixer

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/plots.py (make datasheet)"

# sizes in inches at 100 dpi
SIZE = (6.4, 4.0)
DPI = 100

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
TEMPERATURE_POINTS = ["tt_0c", "tt_27c", "tt_70c"]
TEMPERATURES = {"tt": 27, "slow_cold": 0, "slow_hot": 70, "fast_hot": 70, "tt_0c": 0, "tt_27c": 27, "tt_70c": 70}
RANGES = {1: "high range", 0: "low range"}

# gain rows of the specification
GAIN_LIMITS = {1: 6.0, 0: -2.0}
IIP3_STRETCH_DBM = -18.0

# A share line names the state and the contributor, then the percentage.
SHARE_LINE = re.compile(r"^state (\w+) share, ([^:]+): (-?\d+(?:\.\d+)?) %$")
SHARE_START = re.compile(r"^state \S+ share\b")
RUN_LINE = re.compile(r"^run: corner (\w+), high range (\S+)$")
DIVISION_LINE = re.compile(r"^state (\w+): pins' division (\S+) at 403 MHz with the drains held, "
                           r"(\S+) at 403 MHz with the drains on the held quad, \S+ at 10 MHz$")
FIGURE_LINE = re.compile(r"^nf_dsb_db = (\S+)$")
STATES = ("a", "b")
SHARE_CLOSURE_PCT = 0.5

# The IIP3 column must agree with the two tones it was taken from within this much.
IIP3_TOLERANCE_DB = 0.1

INPUTS = {
    "temperature": ["corner", "high_range", "temp_c", "gain_db", "power_uw"],
    "model": ["corner", "high_range", "model_gain_db", "transistor_gain_db", "gain_error_db", "iip3_dbm",
              "p1db_dbm", "nf_dsb_db", "lo_tone_mv_rms"],
    "two_tone": ["corner", "high_range", "tone_dbm", "fundamental_dbv", "im3_dbv", "iip3_dbm"],
    "compression": ["corner", "high_range", "prf_dbm", "gain_db"],
    "lo_drive": ["corner", "high_range", "plo_dbm", "gain_db"],
    "if_response": ["corner", "high_range", "if_mhz", "gain_db"],
    "noise_shares": ["corner", "contributor", "share_pct"],
}

NOISE_FIGURE_COLUMNS = ["corner", "high_range", "nf_dsb_db", "largest_contributor", "largest_share_pct",
                        "pins_division_drains_held", "pins_division_drains_on_quad"]

# model columns that the low range may leave empty
LOW_RANGE_BLANKS = {"iip3_dbm", "p1db_dbm"}

# columns that set a row apart from the others of its file
KEYS = {
    "temperature": ["corner", "high_range"],
    "model": ["corner", "high_range"],
    "two_tone": ["corner", "high_range", "tone_dbm"],
    "compression": ["corner", "high_range", "prf_dbm"],
    "lo_drive": ["corner", "high_range", "plo_dbm"],
    "if_response": ["corner", "high_range", "if_mhz"],
    "noise_shares": ["corner", "contributor"],
}

PLOTS = {
    "gain_corners": ["temperature", "model"],
    "lo_drive": ["lo_drive"],
    "if_response": ["if_response"],
    "two_tone": ["two_tone", "model"],
    "compression": ["compression", "model"],
    "noise_shares": ["noise_shares"],
}

COLOURS = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf"]
RANGE_COLOURS = {1: "#1f77b4", 0: "#d62728"}
RANGE_MARKERS = {1: "o", 0: "s"}
RANGE_LINES = {1: "-", 0: ":"}
LIMIT_COLOURS = {1: "black", 0: "grey"}

# Antialiased curves take a PNG past 60 kB with eight curves, so lines are drawn aliased.
STYLE = {"font.size": 8, "axes.grid": True, "axes.axisbelow": True, "grid.color": "#e0e0e0", "grid.linewidth": 0.5,
         "lines.antialiased": False}
LARGEST_PNG = 60_000


class PlotError(Exception):
    pass


def shown(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where} reads '{text}', which is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where} is {text}")
    return value


def read_csv(path, kind):
    columns = INPUTS[kind]
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"cannot read {path}: {error}") from None

    # check the header
    if not lines:
        raise PlotError(f"{path} is empty")
    header = [name.strip() for name in lines[0]]
    if header != columns:
        raise PlotError(f"{path} has the header {','.join(header)}, not {','.join(columns)}")

    # parse each row
    rows = []
    seen = set()
    for line_number, cells in enumerate(lines[1:], start=2):
        if not cells or all(not cell.strip() for cell in cells):
            continue
        where = f"{path}, line {line_number}"
        if len(cells) != len(columns):
            raise PlotError(f"{where}: {len(cells)} cells where the header names {len(columns)}")
        row = {}
        for name, cell in zip(columns, cells):
            cell = cell.strip()
            if name in ("corner", "contributor"):
                if not cell:
                    raise PlotError(f"{where}: {name} is empty")
                row[name] = cell
            elif name == "high_range":
                if cell not in ("0", "1"):
                    raise PlotError(f"{where}: high_range reads '{cell}', not 1 or 0")
                row[name] = int(cell)
            else:
                row[name] = None if cell == "" else number(cell, f"{where}: {name}")

        # allow blanks only where the file may leave them
        for name, value in row.items():
            if value is None and not (kind == "model" and name in LOW_RANGE_BLANKS and row["high_range"] == 0):
                raise PlotError(f"{where}: {name} is empty")
        key = tuple(row[name] for name in KEYS[kind])
        if key in seen:
            raise PlotError(f"{where}: {', '.join(f'{name} {row[name]}' for name in KEYS[kind])} is given twice")
        seen.add(key)
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def require_points(rows, corners, path):
    found = {(row["corner"], row["high_range"]) for row in rows}
    missing = [f"{corner} {RANGES[high].split()[0]}" for corner in corners for high in RANGES
               if (corner, high) not in found]
    if missing:
        raise PlotError(f"{path} has no row for {', '.join(missing)}")
    unknown = sorted({row["corner"] for row in rows} - set(corners))
    if unknown:
        raise PlotError(f"{path} names corners {', '.join(unknown)}, which are not {', '.join(corners)}")


def check_temperatures(rows, path):
    for row in rows:
        if abs(row["temp_c"] - TEMPERATURES[row["corner"]]) > 0.01:
            raise PlotError(f"{path} gives {row['corner']} at {row['temp_c']:g} C, "
                            f"not at {TEMPERATURES[row['corner']]:g} C")


def check_shares(rows, path):
    found = sorted({row["corner"] for row in rows})
    if found != sorted(CORNERS):
        raise PlotError(f"{path} gives corners {', '.join(found)}, not {', '.join(CORNERS)}")
    contributors = {}
    for row in rows:
        contributors.setdefault(row["corner"], {})[row["contributor"]] = row["share_pct"]
    names = sorted(contributors[CORNERS[0]])
    for corner, shares in contributors.items():
        if sorted(shares) != names:
            raise PlotError(f"{path}: {corner} names other contributors than {CORNERS[0]}")
        total = sum(shares.values())
        if abs(total - 100) > SHARE_CLOSURE_PCT:
            raise PlotError(f"{path}: the shares of {corner} add up to {total:.2f} %, not 100 %")


def check_inputs(data, paths):
    if "temperature" in data:
        require_points(data["temperature"], CORNERS + TEMPERATURE_POINTS, paths["temperature"])
        check_temperatures(data["temperature"], paths["temperature"])
    if "noise_shares" in data:
        check_shares(data["noise_shares"], paths["noise_shares"])
    if "model" in data:
        require_points(data["model"], CORNERS, paths["model"])
    if "two_tone" in data:
        check_two_tone(data["two_tone"], data["model"], paths["two_tone"], paths["model"])


def series(rows, axis):
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["high_range"]), []).append(row)
    for group in groups.values():
        group.sort(key=lambda row: row[axis])
    return groups


def model_value(model, corner, high_range, column):
    for row in model:
        if row["corner"] == corner and row["high_range"] == high_range:
            return row[column]
    return None


# Two tones

def intercept(points):
    # extrapolate the slope-1 and slope-3 lines from the lowest tone
    low = min(points, key=lambda row: row["tone_dbm"])
    fundamental = low["fundamental_dbv"] - low["tone_dbm"]
    third = low["im3_dbv"] - 3 * low["tone_dbm"]
    iip3 = (fundamental - third) / 2
    return iip3, fundamental, third


def check_two_tone(rows, model, path, model_path):
    for (corner, high_range), points in series(rows, "tone_dbm").items():
        if high_range != 1:
            raise PlotError(f"{path} gives {corner} in the low range, where the model has no IIP3")
        if len(points) < 2:
            raise PlotError(f"{path} gives {corner} a single tone power")
        if model_value(model, corner, 1, "iip3_dbm") is None:
            raise PlotError(f"{model_path} gives no IIP3 for {corner} in the high range")

        # each row's IIP3 must follow from its own tones
        for row in points:
            expected = row["tone_dbm"] + (row["fundamental_dbv"] - row["im3_dbv"]) / 2
            if abs(expected - row["iip3_dbm"]) > IIP3_TOLERANCE_DB:
                raise PlotError(f"{path}: {corner} at {row['tone_dbm']:g} dBm gives IIP3 {row['iip3_dbm']:g} dBm, "
                                f"but its tones give {expected:.2f} dBm")


# Noise shares

def log_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None


def run_corner(lines, path, high_range):
    runs = [RUN_LINE.match(line.strip()) for line in lines if line.startswith("run:")]
    if len(runs) != 1 or runs[0] is None:
        raise PlotError(f"{path} has no single 'run: corner NAME, high range N' line")
    corner, found = runs[0].groups()

    # signoff sim passes --at high_range=0 on as 0.0
    try:
        matches = float(found) == high_range
    except ValueError:
        matches = False
    if not matches:
        raise PlotError(f"{path} is a run at {corner} in high range {found}, not in the {RANGES[high_range]}")
    return corner


def state_shares(path, high_range=1):
    lines = log_lines(path)
    corner = run_corner(lines, path, high_range)

    # collect the share lines of each state
    states = {}
    for line_number, line in enumerate(lines, start=1):
        line = line.strip()
        if not SHARE_START.match(line):
            continue
        found = SHARE_LINE.match(line)
        if not found:
            raise PlotError(f"{path}, line {line_number}: cannot read the share line '{line}'")
        state, contributor, share = found.group(1), found.group(2).strip(), float(found.group(3))
        shares = states.setdefault(state, {})
        if contributor in shares:
            raise PlotError(f"{path}, line {line_number}: state {state} gives {contributor} twice")
        shares[contributor] = share

    # check both states and their sums
    if sorted(states) != sorted(STATES):
        raise PlotError(f"{path} gives shares for states {', '.join(sorted(states)) or 'none'}, "
                        f"not {' and '.join(STATES)}")
    names = list(states[STATES[0]])
    for state in STATES:
        if sorted(states[state]) != sorted(names):
            raise PlotError(f"{path}: state {state} names other contributors than state {STATES[0]}")
        total = sum(states[state].values())
        if abs(total - 100) > SHARE_CLOSURE_PCT:
            raise PlotError(f"{path}: the shares of state {state} add up to {total:.2f} %, not 100 %")
    means = {name: sum(states[state][name] for state in STATES) / len(STATES) for name in names}
    return corner, means


def noise_summary(path, high_range=1):
    corner, means = state_shares(path, high_range)
    lines = [line.strip() for line in log_lines(path)]

    # the estimate itself
    figures = [FIGURE_LINE.match(line) for line in lines if line.startswith("nf_dsb_db")]
    if len(figures) != 1 or figures[0] is None:
        raise PlotError(f"{path} has no single 'nf_dsb_db = N' line")
    nf_dsb_db = number(figures[0].group(1), f"{path}: nf_dsb_db")

    # pins' division at 403 MHz, drains held and on the held quad
    divisions = {}
    for line in lines:
        if not line.startswith("state ") or "pins' division" not in line:
            continue
        found = DIVISION_LINE.match(line)
        if not found:
            raise PlotError(f"{path}: cannot read the division line '{line}'")
        state = found.group(1)
        if state in divisions:
            raise PlotError(f"{path}: state {state} gives the pins' division twice")
        divisions[state] = [number(text, f"{path}: state {state} division") for text in found.group(2, 3)]
    if sorted(divisions) != sorted(STATES):
        raise PlotError(f"{path} gives the pins' division for states {', '.join(sorted(divisions)) or 'none'}, "
                        f"not {' and '.join(STATES)}")
    held, on_quad = (sum(divisions[state][index] for state in STATES) / len(STATES) for index in (0, 1))

    largest = max(means, key=means.get)
    return corner, {"corner": corner, "high_range": high_range, "nf_dsb_db": nf_dsb_db,
                    "largest_contributor": largest, "largest_share_pct": means[largest],
                    "pins_division_drains_held": held, "pins_division_drains_on_quad": on_quad}


def corner_logs(folder, corners, read):
    logs = sorted(Path(folder).rglob("post.log"))
    if not logs:
        raise PlotError(f"{folder} holds no post.log")
    found = {}
    for log in logs:
        corner, value = read(log)
        if corner in found:
            raise PlotError(f"{log} repeats corner {corner}")
        found[corner] = value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"{folder} has no post.log for {', '.join(missing)}")
    unknown = sorted(set(found) - set(corners))
    if unknown:
        raise PlotError(f"{folder} holds runs at {', '.join(unknown)}, which are not {', '.join(corners)}")
    return found


def noise_shares(folder, corners=CORNERS, high_range=1):
    found = corner_logs(folder, corners, lambda log: state_shares(log, high_range))
    return [{"corner": corner, "contributor": name, "share_pct": share}
            for corner in corners for name, share in found[corner].items()]


def noise_figures(folder, corners=CORNERS, high_range=1):
    found = corner_logs(folder, corners, lambda log: noise_summary(log, high_range))
    return [found[corner] for corner in corners]


def write_table(path, header, lines):
    # Write a sweep table, making its folder first
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(lines)
    return path


def write_noise_shares(folder, path, high_range=1):
    rows = noise_shares(folder, high_range=high_range)
    path = write_table(path, INPUTS["noise_shares"],
                       [[row["corner"], row["contributor"], f"{row['share_pct']:.3f}"] for row in rows])
    corners = len({row["corner"] for row in rows})
    print(f"wrote {shown(path)}: {len(rows)} shares at {corners} corners")


def write_noise_figures(folder, path, high_range=1):
    rows = noise_figures(folder, high_range=high_range)
    path = write_table(path, NOISE_FIGURE_COLUMNS,
                       [[row["corner"], row["high_range"], f"{row['nf_dsb_db']:.3f}", row["largest_contributor"],
                         f"{row['largest_share_pct']:.2f}", f"{row['pins_division_drains_held']:.4f}",
                         f"{row['pins_division_drains_on_quad']:.4f}"] for row in rows])
    for row in rows:
        print(f"{row['corner']}, {RANGES[high_range]}: nf_dsb_db {row['nf_dsb_db']:.2f} dB (estimate), "
              f"largest {row['largest_contributor']} at {row['largest_share_pct']:.1f} %")
    print(f"wrote {shown(path)}: {len(rows)} corners")


# Drawing

def new_figure():
    pyplot.rcParams.update(STYLE)
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI)
    return figure, axes


def gain_limits(axes, ranges, colours=RANGE_COLOURS):
    for high_range in sorted(ranges, reverse=True):
        axes.axhline(GAIN_LIMITS[high_range], color=colours[high_range], linestyle="--", linewidth=1,
                     label=f"limit, {RANGES[high_range]} ({GAIN_LIMITS[high_range]:g} dB)")


def corner_colours(groups):
    corners = []
    for corner, _ in groups:
        if corner not in corners:
            corners.append(corner)
    return {corner: COLOURS[index % len(COLOURS)] for index, corner in enumerate(corners)}


def draw_gain_corners(axes, data):
    temperature, model = data["temperature"], data["model"]
    names = CORNERS + TEMPERATURE_POINTS
    labels = CORNERS + [f"tt\n{TEMPERATURES[name]} C" for name in TEMPERATURE_POINTS]
    offset = 0.12

    for high_range in (1, 0):
        colour = RANGE_COLOURS[high_range]
        gains = {row["corner"]: row["gain_db"] for row in temperature if row["high_range"] == high_range}
        axes.plot([index - offset for index in range(len(names))], [gains[name] for name in names],
                  linestyle="none", marker=RANGE_MARKERS[high_range], color=colour,
                  label=f"{RANGES[high_range]}, transistors")
        modelled = {row["corner"]: row["model_gain_db"] for row in model if row["high_range"] == high_range}
        axes.plot([index + offset for index in range(len(CORNERS))], [modelled[name] for name in CORNERS],
                  linestyle="none", marker=RANGE_MARKERS[high_range], markerfacecolor="none", color=colour,
                  label=f"{RANGES[high_range]}, model")
    gain_limits(axes, (1, 0))

    axes.axvline(len(CORNERS) - 0.5, color="grey", linewidth=0.8)
    axes.set_xticks(range(len(names)), labels)
    axes.set_xlim(-0.6, len(names) - 0.4)
    axes.set_ylabel("Conversion gain (dB)")
    axes.set_title("Conversion gain at the corners and at tt, 1.2 V over temperature")
    axes.legend(fontsize=7, ncol=3, loc="lower center")


def draw_curves(axes, rows, axis, label_axis):
    groups = series(rows, axis)
    colours = corner_colours(groups)
    for (corner, high_range), points in sorted(groups.items(), key=lambda item: (-item[0][1], item[0][0])):
        axes.plot([row[axis] for row in points], [row["gain_db"] for row in points],
                  linestyle=RANGE_LINES[high_range], marker=RANGE_MARKERS[high_range], markersize=3,
                  color=colours[corner], label=f"{corner}, {RANGES[high_range]}")
    gain_limits(axes, {high_range for _, high_range in groups}, LIMIT_COLOURS)
    axes.set_xlabel(label_axis)
    axes.set_ylabel("Conversion gain (dB)")
    return groups, colours


def draw_lo_drive(axes, data):
    draw_curves(axes, data["lo_drive"], "plo_dbm", "LO drive, available per side (dBm)")
    axes.set_title("Conversion gain against LO drive")
    axes.legend(fontsize=7, ncol=2)


def draw_if_response(axes, data):
    rows = data["if_response"]
    draw_curves(axes, rows, "if_mhz", "IF frequency (MHz)")
    frequencies = [row["if_mhz"] for row in rows]
    if min(frequencies) > 0 and max(frequencies) >= 10 * min(frequencies):
        axes.set_xscale("log")
        ticks = [value * decade for decade in (0.1, 1, 10, 100, 1000) for value in (1, 2, 5)]
        ticks = [tick for tick in ticks if min(frequencies) <= tick <= max(frequencies)]
        axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
        axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_title("Conversion gain against IF frequency")
    axes.legend(fontsize=7, ncol=2)


def draw_compression(axes, data):
    groups, colours = draw_curves(axes, data["compression"], "prf_dbm", "RF input power, available (dBm)")
    for corner, high_range in groups:
        p1db = model_value(data["model"], corner, high_range, "p1db_dbm")
        if p1db is not None:
            axes.axvline(p1db, color=colours[corner], linestyle="-." if high_range else ":", linewidth=0.8,
                         label=f"model's 1 dB point, {corner}, {RANGES[high_range]} ({p1db:.1f} dBm)")
    axes.set_title("Conversion gain against RF input power")
    axes.legend(fontsize=6, ncol=2)


def draw_two_tone(axes, data):
    groups = series(data["two_tone"], "tone_dbm")
    colours = corner_colours(groups)
    for (corner, high_range), points in sorted(groups.items()):
        colour = colours[corner]
        tones = [row["tone_dbm"] for row in points]
        axes.plot(tones, [row["fundamental_dbv"] for row in points], "o", markersize=3, color=colour,
                  label=f"{corner}, fundamental")
        axes.plot(tones, [row["im3_dbv"] for row in points], "^", markersize=3, color=colour,
                  label=f"{corner}, IM3")

        # extrapolated lines to the intercept
        iip3, fundamental, third = intercept(points)
        span = [min(tones), max(max(tones), iip3) + 3]
        axes.plot(span, [fundamental + tone for tone in span], "-", linewidth=0.8, color=colour)
        axes.plot(span, [third + 3 * tone for tone in span], "-", linewidth=0.8, color=colour)
        axes.plot([iip3], [fundamental + iip3], "x", color=colour, markersize=7,
                  label=f"{corner}, intercept {iip3:.1f} dBm")

        # model IIP3 on the input axis
        modelled = model_value(data["model"], corner, 1, "iip3_dbm")
        axes.axvline(modelled, color=colour, linestyle="-.", linewidth=0.8,
                     label=f"{corner}, model IIP3 {modelled:.1f} dBm")
    axes.axvline(IIP3_STRETCH_DBM, color="black", linestyle="--", linewidth=1,
                 label=f"IIP3 stretch limit ({IIP3_STRETCH_DBM:g} dBm)")
    axes.set_xlabel("Input power per tone, available (dBm)")
    axes.set_ylabel("Differential IF output, peak (dBV)")
    axes.set_title("Two tones at 403.0 and 403.2 MHz, high range")
    axes.legend(fontsize=6, ncol=2, loc="lower right")


def draw_noise_shares(axes, data):
    rows = data["noise_shares"]
    corners, contributors = [], []
    for row in rows:
        if row["corner"] not in corners:
            corners.append(row["corner"])
        if row["contributor"] not in contributors:
            contributors.append(row["contributor"])
    shares = {(row["corner"], row["contributor"]): row["share_pct"] for row in rows}

    # one group of bars per contributor, one bar per corner
    height = 0.8 / len(corners)
    for index, corner in enumerate(corners):
        positions = [place + (index - (len(corners) - 1) / 2) * height for place in range(len(contributors))]
        bars = axes.barh(positions, [shares[(corner, name)] for name in contributors], height=height,
                         color=COLOURS[index % len(COLOURS)], label=corner)
        axes.bar_label(bars, fmt="%.1f", fontsize=5.5, padding=2)
    axes.set_yticks(range(len(contributors)), contributors)
    axes.invert_yaxis()
    axes.set_xlabel("Share of the noise referred to the pins, source at 290 K, mean of both held states (%)")
    axes.set_title("Noise contributors, high range")
    axes.legend(fontsize=7)


DRAW = {
    "gain_corners": draw_gain_corners,
    "lo_drive": draw_lo_drive,
    "if_response": draw_if_response,
    "two_tone": draw_two_tone,
    "compression": draw_compression,
    "noise_shares": draw_noise_shares,
}


def description(paths):
    return f"Generated by {GENERATOR} from {' and '.join(shown(path) for path in paths)}"


def draw(names, sweeps, out):
    sweeps, out = Path(sweeps), Path(out)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise PlotError(f"no plot named {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")

    # read and check every input before drawing anything
    kinds = []
    for name in names:
        kinds += [kind for kind in PLOTS[name] if kind not in kinds]
    paths = {kind: sweeps / f"{kind}.csv" for kind in kinds}
    data = {kind: read_csv(path, kind) for kind, path in paths.items()}
    check_inputs(data, paths)

    # render every figure before writing any
    images = {}
    for name in names:
        figure, axes = new_figure()
        try:
            DRAW[name](axes, data)
            figure.tight_layout()
            image = io.BytesIO()
            inputs = [paths[kind] for kind in PLOTS[name]]
            figure.savefig(image, format="png", dpi=DPI, metadata={"Description": description(inputs)})
        finally:
            pyplot.close(figure)
        images[name] = (image.getvalue(), inputs)
        if len(images[name][0]) > LARGEST_PNG:
            raise PlotError(f"{name}.png takes {len(images[name][0])} bytes, more than {LARGEST_PNG}")

    out.mkdir(parents=True, exist_ok=True)
    for name, (image, inputs) in images.items():
        path = out / f"{name}.png"
        path.write_bytes(image)
        print(f"wrote {shown(path)} ({len(image) / 1e3:.0f} kB) from {', '.join(shown(input) for input in inputs)}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Datasheet plots from the recorded sweeps")
    commands = parser.add_subparsers(dest="command", required=True)
    drawing = commands.add_parser("draw", help="draw plots from the CSV files of the sweeps")
    drawing.add_argument("plots", nargs="*", help=f"plots to draw (default all: {', '.join(PLOTS)})")
    drawing.add_argument("--sweeps", default="build/sweeps", help="folder of the CSV files")
    drawing.add_argument("--out", default="doc/plots", help="folder for the PNG files")
    shares = commands.add_parser("noise-shares", help="noise shares from the post.log of each corner")
    shares.add_argument("folder", help="output folder of the noise run")
    shares.add_argument("csv", help="CSV file to write")
    figures = commands.add_parser("noise-figure", help="DSB noise estimate, largest contributor and pins' division "
                                                       "from the post.log of each corner")
    figures.add_argument("folder", help="output folder of the noise run")
    figures.add_argument("csv", help="CSV file to write")
    for command in (shares, figures):
        command.add_argument("--high-range", type=int, choices=sorted(RANGES), default=1,
                             help="range that the runs must have been made in (default 1)")
    options = parser.parse_args(arguments)

    try:
        if options.command == "draw":
            draw(options.plots or list(PLOTS), options.sweeps, options.out)
        elif options.command == "noise-shares":
            write_noise_shares(options.folder, options.csv, options.high_range)
        else:
            write_noise_figures(options.folder, options.csv, options.high_range)
    except PlotError as error:
        print(f"doc/plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
