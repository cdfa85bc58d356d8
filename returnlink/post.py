# Return-link mixer figures after each run

import math
import os
import sys

from returnlink.measure import MeasurementError, finite_number, mean, peak, read_table, tone, whole_periods, worst
from returnlink.commutation import COLUMNS as COMMUTATION_COLUMNS, TABLE as COMMUTATION_TABLE, efficiency
from returnlink.loop import loop_figures
from returnlink.noise import estimate

RF = 403e6
LO = 393e6
IF = 10e6

# 0.5 us to settle, then 1 us holding whole periods of RF, LO and IF
WINDOW = (0.5e-6, 1.5e-6)

LO_WINDOW = (0.4e-6, 0.4e-6 + 100 / LO)

DEVICES = {"p": "xpair.xmp", "n": "xpair.xmn"}


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def number_setting(name):
    return finite_number(setting(name), name)


def supply_volts():
    volts = number_setting("SIGNOFF_VDD")
    if volts <= 0:
        raise MeasurementError(f"SIGNOFF_VDD is {volts:g}, not a positive supply")
    return volts


def corner_celsius():
    return number_setting("SIGNOFF_TEMP")


def table(name, columns):
    return read_table(os.path.join(setting("SIGNOFF_DIR"), name), columns)


def conversion():
    data = table("conversion.txt", ["rfd", "ifd", "isupply"])
    vdd = supply_volts()
    start, stop = WINDOW
    whole_periods(start, stop, [RF, LO, IF])
    time = data["time"]

    # take gain as IF tone over RF tone
    rf = abs(tone(time, data["rfd"], RF, start, stop))
    output = abs(tone(time, data["ifd"], IF, start, stop))
    if rf == 0 or output == 0:
        raise MeasurementError(f"no tone to compare: rf {rf:.3g} V, if {output:.3g} V")
    gain_db = 20 * math.log10(output / rf)

    # measure supply power
    current = mean(time, data["isupply"], start, stop)
    power_uw = vdd * current * 1e6

    notes = [f"rf tone: {rf * 1e3:.4g} mV peak at {RF / 1e6:g} MHz",
             f"if tone: {output * 1e3:.4g} mV peak at {IF / 1e6:g} MHz",
             f"supply: {current * 1e6:.4g} uA mean at {vdd:g} V"]
    return {"gain_db": gain_db, "power_uw": power_uw}, notes


def dtmos_window(data, start, stop):
    """Body and drain currents of each device, their share, and the gate peaks, over one window."""
    time = data["time"]

    # split body and drain currents
    body = {side: mean(time, data[f"ifeed{side}"] + data[f"icap{side}"], start, stop) for side in DEVICES}
    drain = 0.5 * (mean(time, data["issrf"], start, stop) - body["p"] - body["n"])
    if drain <= 0:
        raise MeasurementError(f"drain current of each device is {drain * 1e6:.4g} uA, not positive")
    share = {side: 100 * body[side] / drain for side in DEVICES}

    # take body-source peaks at the gates, which carry the bodies
    gates = {side: peak(time, data[f"vg{side}"], start, stop) for side in DEVICES}
    return body, drain, share, gates


def dtmos():
    data = table("dtmos.txt", ["vgp", "vgn", "ifeedp", "ifeedn", "icapp", "icapn", "issrf"])
    start, stop = WINDOW
    whole_periods(start, stop, [RF, LO, IF])
    body, drain, share, gates = dtmos_window(data, start, stop)
    side, body_current_pct = worst(share, "max")
    highest, vbs_v = worst(gates, "max")

    notes = [f"worse body current: {DEVICES[side]}, {body[side] * 1e6:.4g} uA into the body "
             f"against {drain * 1e6:.4g} uA drain",
             f"higher body-source peak: {DEVICES[highest]}, {vbs_v:.4g} V"]
    return {"body_current_pct": body_current_pct, "vbs_v": vbs_v}, notes


def lo_leak():
    data = table("lo_leak.txt", ["ifd"])
    start, stop = LO_WINDOW
    leak = abs(tone(data["time"], data["ifd"], LO, start, stop))
    lo_tone_mv_rms = leak / math.sqrt(2) * 1000
    notes = [f"lo tone: {leak * 1e3:.4g} mV peak at {LO / 1e6:g} MHz over 100 periods"]
    return {"lo_tone_mv_rms": lo_tone_mv_rms}, notes


def noise():
    return estimate(setting("SIGNOFF_DIR"), corner_celsius())


def commutation():
    value, notes = efficiency(table(COMMUTATION_TABLE, COMMUTATION_COLUMNS))
    return {"efficiency": value}, notes


def loop():
    folder = setting("SIGNOFF_DIR")
    return loop_figures(os.path.join(folder, "loop_voltage.txt"), os.path.join(folder, "loop_current.txt"))


BENCHES = {"conversion": conversion, "dtmos": dtmos, "lo_leak": lo_leak, "noise": noise, "loop": loop,
           "commutation": commutation}


def report(program, benches, arguments):
    """Run one bench's measurement and print its figures, or refuse with a reason."""
    if len(arguments) != 1 or arguments[0] not in benches:
        print(f"{program}: give one bench, one of {', '.join(benches)}; got {' '.join(arguments) or 'none'}",
              file=sys.stderr)
        return 2
    bench = arguments[0]

    # Measure everything before printing, so that a failure leaves no figure behind.
    try:
        figures, notes, *rest = benches[bench]()
        failures = rest[0] if rest else []
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasurementError(f"{name} came out as {value}")
    except MeasurementError as error:
        print(f"{program} {bench}: {error}", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER")
    if corner:
        print(f"run: corner {corner}, high range {os.environ.get('SIGNOFF_HIGH_RANGE', 'unset')}")
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # A result that the bench itself judges unfinished is printed, and the run fails on it.
    for failure in failures:
        print(f"{program} {bench}: {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(arguments):
    return report("returnlink.post", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
