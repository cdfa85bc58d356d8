# Measurement functions on built waveforms

import math

import numpy as np
import pytest

from returnlink.measure import MeasurementError, mean, peak, tone, whole_periods, worst

RF = 403e6
LO = 393e6
IF = 10e6
START, STOP = 0.5e-6, 1.5e-6


def ngspice_grid(stop, step, jitter=0.1):
    # build jittered steps with breakpoints and repeated times
    count = round(stop / step)
    steps = step * (1 + jitter * np.sin(2.399963 * np.arange(count)))
    steps *= stop / steps.sum()
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time[-1] = stop
    marks = time[1000:-1:2500]
    return np.sort(np.concatenate((time, marks + 5e-15, marks)))


def wave(frequency, time, phase=0.0):
    return np.cos(2 * np.pi * frequency * time + phase)


# tone

def test_tone_reads_known_amplitude_beside_large_neighbour():
    time = ngspice_grid(STOP, 20e-12)
    neighbour = 100e-3 * wave(RF, time, 0.2)
    readings = {}
    for amplitude in (0.5e-3, 1e-3, 2e-3):
        signal = amplitude * wave(IF, time, 0.6) + neighbour + 4e-3
        readings[amplitude] = tone(time, signal, IF, START, STOP)
        print(f"{amplitude * 1e3:g} mV peak at 10 MHz reads {abs(readings[amplitude]) * 1e3:.6f} mV")

    reading = readings[1e-3]
    error = abs(abs(reading) - 1e-3) / 1e-3
    assert error < 0.01, f"1 mV tone read {abs(reading) * 1e3:.4f} mV, {error:.2%} off"
    assert abs(np.angle(reading) - 0.6) < 0.01, f"phase read {np.angle(reading):.4f} rad, not 0.6"

    # The tolerance must separate half and double the amplitude.
    for amplitude in (0.5e-3, 2e-3):
        own = abs(abs(readings[amplitude]) - amplitude) / amplitude
        against = abs(abs(readings[amplitude]) - 1e-3) / 1e-3
        assert own < 0.01, f"{amplitude * 1e3:g} mV tone read {abs(readings[amplitude]) * 1e3:.4f} mV"
        assert against > 0.01, f"{amplitude * 1e3:g} mV tone passes as 1 mV"


def test_tone_of_swapped_signal_is_opposite():
    time = ngspice_grid(STOP, 20e-12)
    signal = 1e-3 * wave(IF, time, 1.1) + 50e-3 * wave(RF, time)
    forward = tone(time, signal, IF, START, STOP)
    swapped = tone(time, -signal, IF, START, STOP)
    print(f"phasor {forward:.6g}, swapped {swapped:.6g}")
    assert abs(forward + swapped) < 1e-9 * abs(forward), "swapped signal does not give the opposite phasor"


def test_tone_at_rf_on_bench_grid():
    time = ngspice_grid(STOP, 20e-12)
    reading = abs(tone(time, 6.3e-3 * wave(RF, time), RF, START, STOP))
    print(f"6.3 mV peak at 403 MHz reads {reading * 1e3:.6f} mV")
    assert abs(reading - 6.3e-3) / 6.3e-3 < 1e-3, f"403 MHz tone read {reading * 1e3:.5f} mV"


def test_tone_ignores_repeated_times():
    time = ngspice_grid(STOP, 20e-12)
    signal = 1e-3 * wave(IF, time)
    plain = tone(time, signal, IF, START, STOP)

    # repeat every 997th point with a nudged value
    repeated = np.repeat(np.arange(len(time)), np.where(np.arange(len(time)) % 997 == 500, 2, 1))
    nudged = signal[repeated] * np.where(np.diff(repeated, prepend=-1) == 0, 1.001, 1.0)
    with_repeats = tone(time[repeated], nudged, IF, START, STOP)
    print(f"{len(repeated) - len(time)} repeated times move the reading by {abs(with_repeats - plain):.3g} V")
    assert np.isfinite(with_repeats), "repeated times give a non-finite phasor"
    assert abs(with_repeats - plain) < 1e-6 * abs(plain), "repeated times move the tone"


def test_tone_refuses_coarse_grid():
    time = np.linspace(0, STOP, 1501)
    with pytest.raises(MeasurementError, match="too coarse"):
        tone(time, wave(RF, time), RF, START, STOP)


# mean and peak

def test_mean_finds_small_dc_under_large_ripple():
    # Refine the grid at every LO zero crossing, as the step control does at the switching edges.
    # The 786 MHz ripple crests there, so a plain average of the samples would read microamperes.
    edges = np.arange(1, round(STOP * 2 * LO)) / (2 * LO)
    refined = (edges[:, None] + np.arange(-4, 5) * 4e-12).ravel()
    time = np.unique(np.concatenate((ngspice_grid(STOP, 20e-12), refined[refined < STOP])))
    current = 50e-9 + 20e-6 * np.sin(2 * np.pi * RF * time) + 40e-6 * np.cos(2 * np.pi * 2 * LO * time)

    whole_periods(START, STOP, [RF, 2 * LO])
    reading = mean(time, current, START, STOP)
    inside = (time >= START) & (time <= STOP)
    plain = current[inside].mean()
    print(f"50 nA under 20 uA and 40 uA ripple reads {reading * 1e9:.3f} nA on {len(time)} points; "
          f"a plain sample average reads {plain * 1e9:.1f} nA")
    assert abs(reading - 50e-9) < 0.05 * 50e-9, f"mean read {reading * 1e9:.3f} nA, not 50 nA within 5 %"
    assert abs(plain - 50e-9) > 0.05 * 50e-9, "the grid does not tell a time-weighted mean from a plain one"


def test_mean_of_line_uses_interpolated_ends():
    time = np.linspace(0, 2e-6, 201)
    reading = mean(time, time * 1e6, 0.505e-6, 1.505e-6)
    assert abs(reading - 1.005) < 1e-9, f"mean of a ramp read {reading}"


def test_peak_stays_inside_window():
    time = ngspice_grid(STOP, 1e-9)
    signal = 0.4 + 0.05 * wave(IF, time) + 0.9 * np.exp(-(((time - 0.2e-6) / 20e-9) ** 2))
    reading = peak(time, signal, START, STOP)
    print(f"peak in window {reading:.4f} V, outside it {signal.max():.4f} V")
    assert abs(reading - 0.45) < 1e-3, f"peak read {reading:.4f} V, not 0.45 V"


# worst

@pytest.mark.parametrize("sense, expected", [("max", ("n", 1.1)), ("min", ("p", 0.8))])
def test_worst_ignores_order(sense, expected):
    for values in ({"p": 0.8, "n": 1.1}, {"n": 1.1, "p": 0.8}):
        picked = worst(values, sense)
        print(f"{sense} of {values}: {picked}")
        assert picked == expected, f"worst {sense} of {values} gave {picked}, not {expected}"


@pytest.mark.parametrize("values, sense", [({}, "max"), ({"p": 1.0, "n": math.nan}, "max"),
                                           ({"p": math.nan}, "min"), ({"p": 1.0}, "largest")])
def test_worst_refuses_bad_input(values, sense):
    with pytest.raises(MeasurementError):
        worst(values, sense)


# windows

def test_window_without_whole_periods_is_refused():
    time = ngspice_grid(STOP, 20e-12)
    signal = 1e-3 * wave(IF, time)
    with pytest.raises(MeasurementError, match="not a whole number"):
        whole_periods(START, STOP + 0.3 / RF, [RF, LO, IF])
    with pytest.raises(MeasurementError, match="not a whole number"):
        whole_periods(START, START + 100 / LO, [LO, IF])
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone(time, signal, IF, START, 1.23e-6)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone(time, signal, RF, START, START + 0.5e-9)


def test_whole_periods_accepts_bench_windows():
    whole_periods(START, STOP, [RF, LO, IF])
    whole_periods(0.4e-6, 0.4e-6 + 100 / LO, [LO, 2 * LO])


def test_window_outside_data_is_refused():
    time = ngspice_grid(1.2e-6, 20e-12)
    signal = 1e-3 * wave(IF, time)
    for measure in (lambda: tone(time, signal, IF, START, STOP), lambda: mean(time, signal, START, STOP),
                    lambda: peak(time, signal, START, STOP), lambda: mean(time, signal, 0.0 - 1e-9, 1e-6)):
        with pytest.raises(MeasurementError, match="not covered"):
            measure()
