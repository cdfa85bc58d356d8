# Datasheet plots on made-up sweeps

import importlib.util
import shutil
import struct
import subprocess
import sys
import zlib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "plots"))
import make_plot_cases as cases  # noqa: E402

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

INPUTS = ["temperature", "model", "two_tone", "compression", "lo_drive", "if_response", "noise_shares"]


@pytest.fixture
def sweeps(tmp_path):
    folder = tmp_path / "sweeps"
    cases.write_cases(folder)
    return folder


def run_script(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)
    print(f"doc/plots.py {' '.join(arguments)}: exit {done.returncode}\n{done.stdout}{done.stderr}")
    return done


def draw(sweeps, out, *names):
    return run_script("draw", "--sweeps", str(sweeps), "--out", str(out), *names)


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text, f"{old} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def png_chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    chunks, place = [], 8
    while place < len(data):
        length, kind = struct.unpack(">I4s", data[place:place + 8])
        body = data[place + 8:place + 8 + length]
        crc = struct.unpack(">I", data[place + 8 + length:place + 12 + length])[0]
        assert zlib.crc32(kind + body) == crc, f"{path}: chunk {kind} fails its CRC"
        chunks.append((kind, body))
        place += 12 + length
    return chunks


def png_text(path):
    texts = {}
    for kind, body in png_chunks(path):
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            texts[key.decode("latin-1")] = value.decode("latin-1")
    return texts


# reading the tables

def test_good_tables_read(sweeps):
    for kind in INPUTS:
        rows = plots.read_csv(sweeps / f"{kind}.csv", kind)
        print(f"{kind}: {len(rows)} rows")
        assert rows, f"{kind} gave no rows"
    temperature = plots.read_csv(sweeps / "temperature.csv", "temperature")
    found = {(row["corner"], row["high_range"]): row["gain_db"] for row in temperature}
    assert found[("slow_hot", 1)] == cases.GAIN_DB[1]["slow_hot"]
    assert found[("slow_hot", 0)] == cases.GAIN_DB[0]["slow_hot"]
    assert found[("tt_70c", 1)] == cases.GAIN_DB[1]["tt_70c"]
    model = plots.read_csv(sweeps / "model.csv", "model")
    lows = [row for row in model if row["high_range"] == 0]
    assert lows and all(row["iip3_dbm"] is None and row["p1db_dbm"] is None for row in lows)


@pytest.mark.parametrize("kind", INPUTS)
def test_missing_file_fails(kind, sweeps, tmp_path):
    (sweeps / f"{kind}.csv").unlink()
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_csv(sweeps / f"{kind}.csv", kind)
    out = tmp_path / "png"
    done = draw(sweeps, out)
    assert done.returncode != 0, f"the script passed without {kind}.csv"
    assert f"{kind}.csv" in done.stderr and "cannot read" in done.stderr, "no clear message on stderr"
    assert not list(out.glob("*.png")), "a plot was written although an input is missing"


@pytest.mark.parametrize("kind, old, new", [
    ("temperature", "corner,high_range,temp_c,gain_db,power_uw", "corner,high_range,gain_db,temp_c,power_uw"),
    ("two_tone", "fundamental_dbv,im3_dbv", "im3_dbv,fundamental_dbv"),
    ("noise_shares", "corner,contributor,share_pct", "corner,contributor"),
    ("lo_drive", "corner,high_range,plo_dbm,gain_db", "corner,high_range,prf_dbm,gain_db"),
])
def test_wrong_header_fails(kind, old, new, sweeps, tmp_path):
    replace_line(sweeps / f"{kind}.csv", old, new)
    with pytest.raises(plots.PlotError, match="header"):
        plots.read_csv(sweeps / f"{kind}.csv", kind)
    out = tmp_path / "png"
    done = draw(sweeps, out)
    assert done.returncode != 0, f"the script passed with a wrong header in {kind}.csv"
    assert "header" in done.stderr, "no clear message on stderr"
    assert not list(out.glob("*.png")), "a plot was written from a wrong header"


@pytest.mark.parametrize("kind, old, new, reason", [
    ("temperature", "slow_hot,1,70,10,410", "slow_hot,1,70,1O,410", "not a number"),
    ("compression", "tt,1,-40,12.9874", "tt,1,-40,nan", "is nan"),
    ("if_response", "tt,1,1,12.998", "tt,1,1,12.998,3", "cells where"),
    ("lo_drive", "tt,1,-10,7", "tt,2,-10,7", "not 1 or 0"),
    ("model", "tt,1,13.3,13,0.3,-12,", "tt,1,13.3,13,0.3,,", "iip3_dbm is empty"),
    ("temperature", "tt_70c,1,70,12.1,410", "tt_70c,1,27,12.1,410", "not at 70 C"),
    ("temperature", "tt_70c,1,70,12.1,410\n", "", "no row for tt_70c high"),
    ("lo_drive", "tt,1,-8,", "tt,1,-10,", "given twice"),
    ("two_tone", "tt,1,-40,-44.0005,-102,-11.0003", "tt,1,-40,-44.0005,-102,-12.0003", "its tones give -11.00"),
    ("noise_shares", "tt,source,18.35", "tt,source,19.35", "add up to 101.00"),
])
def test_garbled_table_fails(kind, old, new, reason, sweeps, tmp_path):
    replace_line(sweeps / f"{kind}.csv", old, new)
    out = tmp_path / "png"
    done = draw(sweeps, out)
    assert done.returncode != 0, f"the script passed with '{new}' in {kind}.csv"
    assert reason in done.stderr, f"the script did not say '{reason}'"
    assert not list(out.glob("*.png")), "a plot was written from a garbled table"


# figures behind the plots

def test_intercept_known_answer(sweeps):
    rows = plots.read_csv(sweeps / "two_tone.csv", "two_tone")
    for corner, expected in cases.TWO_TONE_IIP3_DBM.items():
        points = [row for row in rows if row["corner"] == corner]
        iip3, fundamental, third = plots.intercept(points)
        print(f"{corner}: intercept {iip3:.4f} dBm against {expected} dBm")
        assert abs(iip3 - expected) < 0.01
        assert abs(fundamental - cases.FUNDAMENTAL_OFFSET_DB[corner]) < 0.01

        # the lowest tone anchors both lines, in either row order
        assert plots.intercept(points[::-1]) == (iip3, fundamental, third)


def test_model_lookup_takes_its_own_row(sweeps):
    model = plots.read_csv(sweeps / "model.csv", "model")
    for rows in (model, model[::-1]):
        for corner, expected in cases.MODEL_IIP3_DBM.items():
            assert plots.model_value(rows, corner, 1, "iip3_dbm") == expected
            assert plots.model_value(rows, corner, 0, "iip3_dbm") is None
        assert plots.model_value(rows, "tt", 1, "p1db_dbm") == cases.MODEL_P1DB_DBM["tt"]
        assert plots.model_value(rows, "tt", 0, "model_gain_db") == pytest.approx(4.5)
        assert plots.model_value(rows, "tt", 1, "model_gain_db") == pytest.approx(13.3)


# noise shares

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_noise_shares_take_the_mean_of_both_states(order, tmp_path):
    cases.write_noise_run(tmp_path, order=order)
    rows = plots.noise_shares(tmp_path)
    found = {(row["corner"], row["contributor"]): row["share_pct"] for row in rows}
    assert len(found) == len(cases.CORNERS) * len(cases.GROUPS)
    assert found[("tt", "pair thermal")] == pytest.approx(46.87)
    assert found[("tt", "source")] == pytest.approx(18.35)
    assert found[("slow_hot", "pair flicker")] == pytest.approx(20.40)
    for corner in cases.CORNERS:
        assert found[(corner, "pair thermal")] == pytest.approx(cases.SHARES_A[corner][0] - cases.MOVED_PCT / 2)


def test_noise_shares_with_the_states_swapped(tmp_path):
    for corner in cases.CORNERS:
        folder = tmp_path / "run" / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(cases.noise_log(corner, cases.shares_b(corner), cases.SHARES_A[corner]))
    rows = plots.noise_shares(tmp_path / "run")
    found = {(row["corner"], row["contributor"]): row["share_pct"] for row in rows}
    assert found[("tt", "pair thermal")] == pytest.approx(46.87)
    assert found[("tt", "source")] == pytest.approx(18.35)


def test_noise_shares_csv(tmp_path):
    cases.write_noise_run(tmp_path / "run")
    done = run_script("noise-shares", str(tmp_path / "run"), str(tmp_path / "noise_shares.csv"))
    assert done.returncode == 0
    assert "32 shares at 4 corners" in done.stdout
    rows = plots.read_csv(tmp_path / "noise_shares.csv", "noise_shares")
    assert [row["corner"] for row in rows[::len(cases.GROUPS)]] == cases.CORNERS
    assert rows[0] == {"corner": "tt", "contributor": "pair thermal", "share_pct": pytest.approx(46.87)}


def broken_log(tmp_path, old, new, corner="slow_cold"):
    cases.write_noise_run(tmp_path / "run")
    replace_line(tmp_path / "run" / "spec" / "noise" / f"{corner}_high_range_1" / "post.log", old, new)
    return tmp_path / "run"


@pytest.mark.parametrize("old, new, reason", [
    ("state b share, loads: 4.10 %", "state b share, loads: 4.10%", "cannot read the share line"),
    ("state a share, quad: 0.11 %", "state a share, quad: O.11 %", "cannot read the share line"),
    ("state a share, source: 18.20 %", "state a share, source: 19.20 %", "state a add up to 101.00"),
    ("state b share, bias: 0.07 %", "state b share, bias loop: 0.07 %", "other contributors"),
    ("state a share, loads: 4.10 %", "state a share, pair thermal: 4.10 %", "pair thermal twice"),
    ("run: corner slow_cold, high range 1\n", "", "no single 'run: corner"),
    ("run: corner slow_cold,", "run: corner tt,", "repeats corner tt"),
    ("run: corner slow_cold, high range 1", "run: corner slow_cold, high range 0", "not in the high range"),
])
def test_broken_noise_log_fails(old, new, reason, tmp_path):
    folder = broken_log(tmp_path, old, new)
    with pytest.raises(plots.PlotError, match=reason):
        plots.noise_shares(folder)
    done = run_script("noise-shares", str(folder), str(tmp_path / "noise_shares.csv"))
    assert done.returncode != 0 and reason in done.stderr
    assert not (tmp_path / "noise_shares.csv").exists(), "a CSV file was written from a broken log"


def test_missing_state_fails(tmp_path):
    cases.write_noise_run(tmp_path / "run")
    log = tmp_path / "run" / "spec" / "noise" / "fast_hot_high_range_1" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("state b")) + "\n")
    with pytest.raises(plots.PlotError, match="states a, not a and b"):
        plots.noise_shares(tmp_path / "run")


def test_missing_corner_fails(tmp_path):
    cases.write_noise_run(tmp_path / "run", corners=["tt", "slow_cold", "fast_hot"])
    with pytest.raises(plots.PlotError, match="no post.log for slow_hot"):
        plots.noise_shares(tmp_path / "run")
    with pytest.raises(plots.PlotError, match="holds no post.log"):
        plots.noise_shares(tmp_path / "empty")


# noise figure table

def test_noise_figures_in_the_low_range(tmp_path):
    cases.write_noise_run(tmp_path / "run", high_range="0.0")
    rows = plots.noise_figures(tmp_path / "run", high_range=0)
    assert [row["corner"] for row in rows] == cases.CORNERS
    for row in rows:
        corner = row["corner"]
        assert row["high_range"] == 0
        assert row["nf_dsb_db"] == pytest.approx(cases.NF_DSB_DB[corner])
        assert row["largest_contributor"] == "pair thermal"
        assert row["largest_share_pct"] == pytest.approx(cases.SHARES_A[corner][0] - cases.MOVED_PCT / 2)
        assert row["pins_division_drains_held"] == pytest.approx(cases.DIVISION_HELD)
        assert row["pins_division_drains_on_quad"] == pytest.approx(0.8995)


def test_noise_figure_csv(tmp_path):
    cases.write_noise_run(tmp_path / "run", high_range="0.0")
    done = run_script("noise-figure", "--high-range", "0", str(tmp_path / "run"), str(tmp_path / "noise_low.csv"))
    assert done.returncode == 0
    assert "4 corners" in done.stdout and "slow_hot, low range: nf_dsb_db 10.20 dB (estimate)" in done.stdout
    lines = (tmp_path / "noise_low.csv").read_text().splitlines()
    assert lines[0] == ",".join(plots.NOISE_FIGURE_COLUMNS)
    assert lines[1] == "tt,0,8.644,pair thermal,46.87,0.9608,0.8995"
    assert len(lines) == 1 + len(cases.CORNERS)


def test_noise_shares_csv_in_the_low_range(tmp_path):
    cases.write_noise_run(tmp_path / "run", high_range="0.0")
    done = run_script("noise-shares", "--high-range", "0", str(tmp_path / "run"), str(tmp_path / "shares.csv"))
    assert done.returncode == 0 and "32 shares at 4 corners" in done.stdout
    rows = plots.read_csv(tmp_path / "shares.csv", "noise_shares")
    assert rows[0] == {"corner": "tt", "contributor": "pair thermal", "share_pct": pytest.approx(46.87)}


@pytest.mark.parametrize("written, asked, reason", [
    ("0.0", 1, "in high range 0.0, not in the high range"),
    ("1", 0, "in high range 1, not in the low range"),
    ("unset", 0, "in high range unset, not in the low range"),
])
def test_noise_run_in_the_other_range_fails(written, asked, reason, tmp_path):
    cases.write_noise_run(tmp_path / "run", high_range=written)
    with pytest.raises(plots.PlotError, match=reason):
        plots.noise_figures(tmp_path / "run", high_range=asked)
    with pytest.raises(plots.PlotError, match=reason):
        plots.noise_shares(tmp_path / "run", high_range=asked)


@pytest.mark.parametrize("old, new, reason", [
    ("nf_dsb_db = 7.91236\n", "", "no single 'nf_dsb_db = N' line"),
    ("nf_dsb_db = 7.91236", "nf_dsb_db = 7.91236\nnf_dsb_db = 7.9", "no single 'nf_dsb_db = N' line"),
    ("nf_dsb_db = 7.91236", "nf_dsb_db = nan", "nf_dsb_db is nan"),
    ("state b: pins' division 0.9608", "state b: pins' division O.9608", "not a number"),
    ("0.9095 at 403 MHz with the drains on the held quad", "0.9095 at 403 MHz", "cannot read the division line"),
    ("state b: pins' division", "state a: pins' division", "gives the pins' division twice"),
])
def test_broken_noise_figure_fails(old, new, reason, tmp_path):
    cases.write_noise_run(tmp_path / "run", high_range="0.0")
    replace_line(tmp_path / "run" / "spec" / "noise" / "slow_cold_high_range_0.0" / "post.log", old, new)
    with pytest.raises(plots.PlotError, match=reason):
        plots.noise_figures(tmp_path / "run", high_range=0)
    done = run_script("noise-figure", "--high-range", "0", str(tmp_path / "run"), str(tmp_path / "noise_low.csv"))
    assert done.returncode != 0 and reason in done.stderr
    assert not (tmp_path / "noise_low.csv").exists(), "a CSV file was written from a broken log"


def test_missing_division_fails(tmp_path):
    cases.write_noise_run(tmp_path / "run", high_range="0.0")
    log = tmp_path / "run" / "spec" / "noise" / "tt_high_range_0.0" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines()
                             if not line.startswith("state b: pins' division")) + "\n")
    with pytest.raises(plots.PlotError, match="division for states a, not a and b"):
        plots.noise_figures(tmp_path / "run", high_range=0)


# pictures

def test_every_plot_is_written_with_its_inputs_named(sweeps, tmp_path):
    out = tmp_path / "png"
    done = draw(sweeps, out)
    assert done.returncode == 0, "the script failed on good cases"
    assert len(done.stdout.strip().splitlines()) == len(plots.PLOTS), "not one line per plot"
    for name, kinds in plots.PLOTS.items():
        path = out / f"{name}.png"
        assert path.exists(), f"{name}.png was not written"
        assert f"wrote {path.resolve()}" in done.stdout
        size = path.stat().st_size
        assert size < 60_000, f"{name}.png takes {size} bytes"

        # check the size in pixels and the generator's note
        header = dict(png_chunks(path))[b"IHDR"]
        width, height = struct.unpack(">II", header[:8])
        assert (width, height) == (640, 400), f"{name}.png is {width} x {height}"
        note = png_text(path).get("Description", "")
        print(f"{name}.png: {size} bytes, {note}")
        assert note.startswith("Generated by doc/plots.py (make datasheet) from ")
        for kind in kinds:
            assert str((sweeps / f"{kind}.csv").resolve()) in note, f"{name}.png does not name {kind}.csv"
        for kind in set(INPUTS) - set(kinds):
            assert f"/{kind}.csv" not in note, f"{name}.png names {kind}.csv, which it does not read"


def test_one_plot_reads_only_its_inputs(sweeps, tmp_path):
    for kind in set(INPUTS) - {"noise_shares"}:
        (sweeps / f"{kind}.csv").unlink()
    out = tmp_path / "png"
    done = draw(sweeps, out, "noise_shares")
    assert done.returncode == 0
    assert [path.name for path in out.iterdir()] == ["noise_shares.png"]
    assert png_text(out / "noise_shares.png")["Description"].endswith("noise_shares.csv")


def test_unknown_plot_fails(sweeps, tmp_path):
    done = draw(sweeps, tmp_path / "png", "noise_figure")
    assert done.returncode != 0 and "no plot named noise_figure" in done.stderr


def test_project_paths_are_named_from_the_root(sweeps, tmp_path):
    inside = ROOT / "build" / "plot_test_sweeps"
    shutil.rmtree(inside, ignore_errors=True)
    shutil.copytree(sweeps, inside)
    try:
        note = plots.description([inside / "two_tone.csv", inside / "model.csv"])
    finally:
        shutil.rmtree(inside)
    assert note == ("Generated by doc/plots.py (make datasheet) from build/plot_test_sweeps/two_tone.csv "
                    "and build/plot_test_sweeps/model.csv")
