# Model figures at every corner as one table

import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
RANGES = [1, 0]
COLUMNS = ["model_gain_db", "transistor_gain_db", "gain_error_db", "iip3_dbm", "p1db_dbm", "nf_dsb_db",
           "lo_tone_mv_rms", "pair_current_error_pct", "pair_quad_db", "if_side_db", "commutation_bound"]

# Block figures behind the gain, written beside the table
FACTORS = ["y21_ms", "y21_ripple_ms", "pair_image", "drain_capacitance_ff", "source_admittance_ms",
           "drain_division", "division_formula", "quad_image", "efficiency", "row_efficiency", "quad_output_us",
           "shunted_load_ohm", "follower", "follower_ac", "pins_division", "eta_gm_ms", "chain_ohm"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class TableError(Exception):
    pass


def read_run(path, columns=COLUMNS):
    # Take each figure from the bench's own log, once.
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in columns:
            continue
        name, text = match.groups()
        if name in figures:
            raise TableError(f"{path} gives {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: {name} = {text} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise TableError(f"{path}: {name} is {text}")
        figures[name] = value
    missing = [name for name in columns if name not in figures]
    if missing:
        raise TableError(f"{path} has no {', '.join(missing)}")
    return figures


def run_folder(folder, corner, high_range):
    # signoff names a run's folder by its corner and range, as 1 or 1.0
    matches = [path for path in (folder / "spec" / "model").glob(f"{corner}_high_range_*")
               if path.name.split("high_range_")[1] in (f"{high_range}", f"{high_range}.0")]
    if len(matches) != 1:
        raise TableError(f"{folder} holds {len(matches)} model runs at {corner}, high range {high_range}")
    return matches[0]


def main(arguments):
    if len(arguments) != 2:
        raise TableError("usage: python3 -m model.table RUN_FOLDER CSV")
    folder, target = Path(arguments[0]), Path(arguments[1])
    rows, factors = [], []
    for high_range in RANGES:
        for corner in CORNERS:
            log = run_folder(folder, corner, high_range) / "command.log"
            figures = read_run(log)
            rows.append({"corner": corner, "high_range": high_range} | figures)
            factors.append({"corner": corner, "high_range": high_range} | read_run(log, FACTORS))
            print(f"table: {corner}, high range {high_range}: model {figures['model_gain_db']:.2f} dB, "
                  f"transistors {figures['transistor_gain_db']:.2f} dB")

    # write the table and the factors beside it
    for path, names, table in ((target, COLUMNS, rows), (target.with_name(f"{target.stem}_factors.csv"), FACTORS, factors)):
        with open(path, "w", newline="") as file:
            writer = csv.DictWriter(file, ["corner", "high_range"] + names)
            writer.writeheader()
            for row in table:
                writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value)
                                 for name, value in row.items()})
        print(f"table: wrote {path}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"table: error: {error}", file=sys.stderr)
        sys.exit(1)
