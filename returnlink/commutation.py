# Quad commutation efficiency

import math

from returnlink.measure import MeasurementError, mean, tone

LO = 393e6

# 0.2 us to settle, then 100 LO periods
WINDOW = (0.2e-6, 0.2e-6 + 100 / LO)

TABLE = "quad_commutation.txt"
COLUMNS = ["ioutp", "ioutn", "isp", "isn"]

# Source currents closer than this share of their mean leave too small a figure to read.
MINIMUM_IMBALANCE = 0.01


def efficiency(data, start=WINDOW[0], stop=WINDOW[1]):
    time = data["time"]

    # take the source currents
    source_p = mean(time, data["isp"], start, stop)
    source_n = mean(time, data["isn"], start, stop)
    imbalance = source_p - source_n
    if abs(imbalance) < MINIMUM_IMBALANCE * abs(source_p + source_n) / 2:
        raise MeasurementError(f"source currents {source_p * 1e6:.4g} and {source_n * 1e6:.4g} uA are too close "
                               "to commutate a readable difference")

    # compare the LO tone of the output difference with ideal commutation
    output = abs(tone(time, data["ioutp"] - data["ioutn"], LO, start, stop))
    ideal = 4 / math.pi * abs(imbalance)
    notes = [f"source currents: {source_p * 1e6:.4g} uA (SP), {source_n * 1e6:.4g} uA (SN)",
             f"output difference: {output * 1e6:.4g} uA peak at {LO / 1e6:g} MHz against {ideal * 1e6:.4g} uA ideal"]
    return output / ideal, notes
