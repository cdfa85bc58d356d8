# Model table from the bench's logs

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from model import table

ROOT = Path(__file__).resolve().parent.parent


def write_runs(folder, drop=None, twice=None):
    for high_range in table.RANGES:
        for number, corner in enumerate(table.CORNERS):
            run = folder / "spec" / "model" / f"{corner}_high_range_{high_range}.0"
            run.mkdir(parents=True)
            lines = ["model: corner " + corner]
            for index, name in enumerate(table.COLUMNS + table.FACTORS):
                if name != drop:
                    lines.append(f"{name} = {number + index / 10 + high_range:.6g}")
            if twice:
                lines.append(f"{twice} = 1")
            (run / "command.log").write_text("\n".join(lines) + "\n")


def test_table_holds_every_figure_and_factor(tmp_path):
    write_runs(tmp_path)
    target = tmp_path / "model.csv"
    table.main([str(tmp_path), str(target)])
    with open(target) as file:
        rows = list(csv.DictReader(file))
    with open(tmp_path / "model_factors.csv") as file:
        factors = list(csv.DictReader(file))
    print(rows[0], factors[0])
    assert len(rows) == len(factors) == 8
    assert list(rows[0]) == ["corner", "high_range"] + table.COLUMNS
    assert list(factors[0]) == ["corner", "high_range"] + table.FACTORS
    assert rows[2]["corner"] == "slow_hot" and rows[2]["high_range"] == "1"
    assert float(rows[2]["model_gain_db"]) == pytest.approx(3)
    index = (table.COLUMNS + table.FACTORS).index("efficiency")
    assert float(factors[2]["efficiency"]) == pytest.approx(2 + index / 10 + 1)


@pytest.mark.parametrize("drop, twice", [("gain_error_db", None), ("efficiency", None), (None, "nf_dsb_db")])
def test_table_refuses_a_missing_or_repeated_figure(tmp_path, drop, twice):
    write_runs(tmp_path, drop, twice)
    done = subprocess.run([sys.executable, "-m", "model.table", str(tmp_path), str(tmp_path / "model.csv")], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "table: error:" in done.stderr
