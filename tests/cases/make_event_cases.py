# Test records for the power-up and overdrive post

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from make_cases import IF, LO, RF, format_rows, grid, sine  # noqa: E402

VDD = 1.2
VOLTAGE_BAND = 1e-3
CURRENT_SHARE = 0.01

# power-up: final value and time constant of each signal's exponential rise
RISES = {"issrf": (260e-6, 30e-6), "feed": (0.515, 20e-6), "gatefeed": (0.478, 1e-6), "vgp": (0.474, 21e-6),
         "vgn": (0.474, 19e-6), "lobias": (1.003, 1e-6), "sinkhigh": (0.58, 100e-6), "vifp": (0.371, 128e-6),
         "vifn": (0.371, 126e-6)}
CURRENTS = {"issrf"}
LO_START = 1500e-6
FINAL = (1400e-6, 1500e-6)
LO_WINDOW = (1501e-6, 1502e-6)
LO_PEAK = 0.6
# IF shift once the LO runs, and the operating point's offsets from the settled values
LO_SHIFT = {"vifp": -19e-3, "vifn": -18e-3, "vgp": 0.1e-3, "vgn": 0.1e-3}
OP_OFFSET = {"issrf": 0.3e-6, "feed": -0.2e-3, "vgp": 0.5e-3, "vifp": -0.4e-3}

POWER_UP_COLUMNS = ["vsupply", "issrf", "feed", "gatefeed", "vgp", "vgn", "lobias", "sinkhigh", "vifp", "vifn",
                    "vlo"]

# overdrive timeline, as the post reads it
TONE_ON = 30e-6
TONE_OFF = 40e-6
BEFORE = (29e-6, 30e-6)
ONSET = (30.5e-6, 31.5e-6)
LAST = (39e-6, 40e-6)
AFTER = (149e-6, 150e-6)

# DC before the tone, shift at its end as an exponential of TONE_TIME, recovery time constant
DC = {"vgp": 0.440, "vgn": 0.441, "vifp": 0.520, "vifn": 0.519}
SHIFT = {"vgp": -40e-3, "vgn": -40e-3, "vifp": 30e-3, "vifn": 30e-3}
TONE_TIME = 20e-6
RECOVERY = {"vgp": 20e-6, "vgn": 15e-6, "vifp": 25e-6, "vifn": 10e-6}

# differential RF at the pins and IF tone at the outputs, -40 dBm, and the gain lost after the tone
RF_SMALL = 10e-3
IF_SMALL = 40e-3
GAIN_LOSS_DB = 0.5
# RF peak per side during the tone, body currents in the tone's first and second halves, drain current
TONE_PEAK = {"p": 0.15, "n": 0.14}
BODY_EARLY = {"p": 3e-6, "n": 2e-6}
BODY_LATE = {"p": 1.5e-6, "n": 1.0e-6}
BODY_IDLE = 0.1e-6
DRAIN = 140e-6


def source_peak(dbm):
    return math.sqrt(8 * 200 * 1e-3 * 10 ** (dbm / 10))


def rise_mean(final, constant, start, stop):
    # mean of final (1 - exp(-t / constant)) over start to stop
    return final * (1 - constant / (stop - start) * (math.exp(-start / constant) - math.exp(-stop / constant)))


def settling_time(name, final, constant):
    # when final (1 - exp(-t / constant)) enters the band around its mean over the final window
    settled = rise_mean(final, constant, *FINAL)
    tolerance = CURRENT_SHARE * settled if name in CURRENTS else VOLTAGE_BAND
    return constant * math.log(final / (tolerance + final - settled))


def power_up_expected(rises=RISES):
    rises = RISES | rises
    return {"settle": {name: settling_time(name, *rises[name]) for name in rises},
            "final": {name: rise_mean(*rises[name], *FINAL) for name in rises},
            "lo_on": {name: rise_mean(*rises[name], *LO_WINDOW) + LO_SHIFT[name] for name in LO_SHIFT},
            "op_offset": {name: rises[name][0] + OP_OFFSET.get(name, 0.0) - rise_mean(*rises[name], *FINAL)
                          for name in rises}}


def power_up_columns(rises=RISES, lo_early=False, drift=0.0):
    rises = RISES | rises
    time = grid([(1e-6, 5e-9), (LO_START, 100e-9), (LO_WINDOW[1], 100e-12)], jitter=0.3)
    running = time > LO_START
    columns = {"vsupply": VDD * np.minimum(time / 1e-6, 1.0)}
    for name, (final, constant) in rises.items():
        columns[name] = final * (1 - np.exp(-time / constant))

    # A drifting record lets vgp creep by drift volts per second through the final window.
    columns["vgp"] = columns["vgp"] + drift * np.clip(time - FINAL[0], 0.0, None)
    for name, shift in LO_SHIFT.items():
        columns[name] = columns[name] + np.where(running, shift + 5e-3 * sine(LO, time, 0.3), 0.0)

    # The LO starts at LO_START, or leaks a millivolt from 100 us in the spoiled record.
    columns["vlo"] = np.where(running, LO_PEAK * sine(LO, time - LO_START), 0.0)
    if lo_early:
        columns["vlo"] = columns["vlo"] + np.where((time > 100e-6) & ~running, 1e-3, 0.0)
    return ["time"] + POWER_UP_COLUMNS, [time] + [columns[name] for name in POWER_UP_COLUMNS]


def point_text(rises=RISES):
    # an operating point as ngspice's wrdata prints it, led by a node in place of a scale
    rises = RISES | rises
    values = {"vsupply": VDD, "vlo": 0.0}
    for name in rises:
        values[name] = rises[name][0] + OP_OFFSET.get(name, 0.0)
    names = ["vssrf"] + POWER_UP_COLUMNS
    cells = [0.0] + [values[name] for name in POWER_UP_COLUMNS]
    header = " " + "".join(f"{name:<18}" for name in names)
    return header.rstrip() + "\n" + " ".join(f"{value: .10e}" for value in cells) + "\n"


def write_power_up(folder, rises=None, lo_early=False, drift=0.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rises = rises or {}
    names, columns = power_up_columns(rises, lo_early, drift)
    (folder / "power_up.txt").write_text(format_rows(names, columns))
    (folder / "power_up_op.txt").write_text(point_text(rises))
    return power_up_expected(rises)


def dc_level(name, time, recovery):
    # DC before, during and after the tone
    during = DC[name] + SHIFT[name] * (1 - np.exp(-(time - TONE_ON) / TONE_TIME))
    left = SHIFT[name] * (1 - math.exp(-(TONE_OFF - TONE_ON) / TONE_TIME))
    after = DC[name] + left * np.exp(-(time - TONE_OFF) / recovery[name])
    return np.where(time <= TONE_ON, DC[name], np.where(time <= TONE_OFF, during, after))


def in_windows(time, windows):
    return np.any([(time >= start) & (time <= stop) for start, stop in windows], axis=0)


def overdrive_columns(recovery=RECOVERY, tone_peak=TONE_PEAK, body_early=BODY_EARLY, tone_dbm=-10):
    # Step 5 ns, which follows the IF tone, and 100 ps in the windows that carry RF and LO.
    time = grid([(BEFORE[0], 5e-9), (BEFORE[1], 100e-12), (ONSET[0], 5e-9), (ONSET[1], 100e-12),
                 (LAST[0], 5e-9), (LAST[1], 100e-12), (AFTER[0], 5e-9), (AFTER[1], 100e-12)], jitter=0.3)
    recovery = RECOVERY | recovery
    tone = (time > TONE_ON) & (time <= TONE_OFF)
    small = in_windows(time, [BEFORE, AFTER])
    large = in_windows(time, [ONSET, LAST])
    after = time > TONE_OFF
    columns = {"envelope": np.where(tone, source_peak(tone_dbm), source_peak(-40))}

    # gates: DC, the small RF tone in the gain windows and the overdrive in the tone windows
    for side, sign in (("p", 1), ("n", -1)):
        gate = dc_level(f"vg{side}", time, recovery)
        gate = gate + np.where(small, sign * RF_SMALL / 2 * sine(RF, time, 0.4), 0.0)
        columns[f"vg{side}"] = gate + np.where(large, sign * tone_peak[side] * sine(RF, time, 0.4), 0.0)

    # IF outputs: DC, LO ripple and the IF tone, smaller after the tone
    output = np.where(after, IF_SMALL * 10 ** (-GAIN_LOSS_DB / 20), IF_SMALL)
    for side, sign in (("p", 1), ("n", -1)):
        level = dc_level(f"vif{side}", time, recovery)
        ripple = np.where(small | large, 6e-3 * sine(LO, time, 1.1), 0.0)
        columns[f"vif{side}"] = level + ripple + sign * output / 2 * sine(IF, time, 0.7)

    # body currents split between feed and coupling capacitor, and the VSSRF return
    first_half = tone & (time <= (TONE_ON + TONE_OFF) / 2)
    second_half = tone & ~first_half
    body_late = BODY_LATE
    for side in ("p", "n"):
        body = np.where(first_half, body_early[side], np.where(second_half, body_late[side], BODY_IDLE))
        columns[f"ifeed{side}"] = 0.4 * body + np.where(small | large, 0.2e-6 * sine(IF, time, 1.0), 0.0)
        columns[f"icap{side}"] = 0.6 * body + np.where(small | large, 0.5e-6 * sine(2 * LO, time), 0.0)
    bodies = sum(np.where(first_half, body_early[side], np.where(second_half, body_late[side], BODY_IDLE))
                 for side in ("p", "n"))
    columns["issrf"] = 2 * DRAIN + bodies + np.where(small | large, 20e-6 * sine(2 * LO, time, 0.2), 0.0)

    names = ["vgp", "vgn", "vifp", "vifn", "ifeedp", "ifeedn", "icapp", "icapn", "issrf", "envelope"]
    return ["time"] + names, [time] + [columns[name] for name in names]


def mean_level(name, start, stop, recovery=RECOVERY):
    # mean DC over a window, from a fine sum of the same expression
    time = np.linspace(start, stop, 200001)
    level = dc_level(name, time, RECOVERY | recovery)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(time)) / (stop - start))


def overdrive_expected(recovery=RECOVERY, tone_peak=TONE_PEAK, body_early=BODY_EARLY):
    recovery = RECOVERY | recovery
    left = {name: SHIFT[name] * (1 - math.exp(-(TONE_OFF - TONE_ON) / TONE_TIME)) for name in DC}
    times = {name: recovery[name] * math.log(abs(left[name]) / VOLTAGE_BAND) for name in DC}
    onset_gate = {side: float(dc_level(f"vg{side}", np.array([ONSET[0]]), recovery)[0]) + tone_peak[side]
                  for side in ("p", "n")}
    return {"recovery": times,
            "excursion": {name: mean_level(name, TONE_OFF, TONE_OFF + 1e-6, recovery) - DC[name]
                          for name in DC},
            "shift": {name: mean_level(name, *LAST) - DC[name] for name in DC},
            "body_onset_pct": {side: 100 * body_early[side] / DRAIN for side in ("p", "n")},
            "body_end_pct": {side: 100 * BODY_LATE[side] / DRAIN for side in ("p", "n")},
            "vbs_onset": onset_gate,
            "gain_before_db": 20 * math.log10(IF_SMALL / RF_SMALL),
            "gain_change_db": -GAIN_LOSS_DB}


def write_overdrive(folder, recovery=None, tone_peak=TONE_PEAK, body_early=BODY_EARLY, tone_dbm=-10):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names, columns = overdrive_columns(recovery or {}, tone_peak, body_early, tone_dbm)
    (folder / "overdrive.txt").write_text(format_rows(names, columns))
    return overdrive_expected(recovery or {}, tone_peak, body_early)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/event_cases")
    write_power_up(target / "power_up")
    write_overdrive(target / "overdrive")
    print(f"power-up and overdrive records written to {target}")
