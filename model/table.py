# Model figures at every corner as one table

import csv
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
RANGES = [1, 0]
COLUMNS = ["model_gain_db", "transistor_gain_db", "gain_error_db", "iip3_dbm", "p1db_dbm", "nf_dsb_db",
           "lo_tone_mv_rms"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class TableError(Exception):
    pass


def read_run(path):
    # Take each figure from the bench's own log, once.
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if not match or match.group(1) not in COLUMNS:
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
    missing = [name for name in COLUMNS if name not in figures]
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
    rows = []
    for high_range in RANGES:
        for corner in CORNERS:
            figures = read_run(run_folder(folder, corner, high_range) / "command.log")
            rows.append({"corner": corner, "high_range": high_range} | figures)
            print(f"table: {corner}, high range {high_range}: model {figures['model_gain_db']:.2f} dB, "
                  f"transistors {figures['transistor_gain_db']:.2f} dB")

    # write the table
    with open(target, "w", newline="") as file:
        writer = csv.DictWriter(file, ["corner", "high_range"] + COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: (f"{value:.6g}" if isinstance(value, float) else value) for name, value in row.items()})
    print(f"table: wrote {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        print(f"table: error: {error}", file=sys.stderr)
        sys.exit(1)
