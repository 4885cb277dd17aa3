import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import fd_lpf, supply  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

NS = 1e-9
PS = 1e-12


def rise(t, start, final, tau):
    return numpy.where(t < start, 0.0, final * (1 - numpy.exp(-(t - start) / tau)))


def pulses(t, spans, high=0.7):
    v = numpy.zeros_like(t)
    for begin, end in spans:
        v[(t >= begin) & (t < end)] = high
    return v


# settle_time

def test_settle_time_of_an_exponential():
    t = numpy.linspace(0, 400 * NS, 40001)
    v = rise(t, 5 * NS, 0.55, 20 * NS)
    # within 2% after ln(50) time constants
    assert supply.settle_time(t, v, 5 * NS) == pytest.approx(20 * NS * numpy.log(50), rel=0.01)


def test_settle_time_counts_from_the_enable():
    t = numpy.linspace(0, 400 * NS, 40001)
    early = supply.settle_time(t, rise(t, 5 * NS, 0.55, 10 * NS), 5 * NS)
    late = supply.settle_time(t, rise(t, 5 * NS, 0.55, 30 * NS), 5 * NS)
    assert late == pytest.approx(3 * early, rel=0.02)


def test_settle_time_sees_a_late_glitch():
    t = numpy.linspace(0, 400 * NS, 40001)
    v = rise(t, 5 * NS, 0.55, 10 * NS)
    v[(t > 250 * NS) & (t < 251 * NS)] *= 0.9
    assert supply.settle_time(t, v, 5 * NS) == pytest.approx(251 * NS - 5 * NS, abs=0.1 * NS)


def test_settle_time_refuses_a_signal_still_moving():
    t = numpy.linspace(0, 400 * NS, 40001)
    with pytest.raises(MeasurementError):
        supply.settle_time(t, rise(t, 5 * NS, 0.55, 150 * NS), 5 * NS)


def test_settle_time_refuses_garbled_input():
    t = numpy.linspace(0, 400 * NS, 101)
    with pytest.raises(MeasurementError):
        supply.settle_time(t, t[:-1], 5 * NS)
    with pytest.raises(MeasurementError):
        supply.settle_time(t, numpy.full(t.size, numpy.nan), 5 * NS)
    with pytest.raises(MeasurementError):
        supply.settle_time([], [], 5 * NS)


# least_rejection_db

def test_least_rejection_picks_the_worst_point_in_the_band():
    freq = numpy.logspace(5, 9, 81)
    gain = numpy.full(freq.size, 0.01)
    gain[numpy.argmin(abs(freq - 3e7))] = 0.1
    gain[numpy.argmin(abs(freq - 1e5))] = 0.5  # outside the band
    assert supply.least_rejection_db(freq, gain) == pytest.approx(20.0)


def test_least_rejection_in_both_orders():
    freq = numpy.logspace(5, 9, 81)
    low = numpy.where(freq < 1e7, 0.1, 0.05)
    high = numpy.where(freq < 1e7, 0.05, 0.1)
    assert supply.least_rejection_db(freq, low) == pytest.approx(20.0)
    assert supply.least_rejection_db(freq, high) == pytest.approx(20.0)


def test_least_rejection_needs_the_whole_band():
    freq = numpy.logspace(6.5, 9, 40)
    with pytest.raises(MeasurementError):
        supply.least_rejection_db(freq, numpy.full(freq.size, 0.01))
    with pytest.raises(MeasurementError):
        supply.least_rejection_db(numpy.logspace(5, 9, 5), numpy.zeros(5))


# phase_margin

def two_pole_loop(freq, gain, first, second):
    s = 1j * freq
    loop = gain / ((1 + s / first) * (1 + s / second))
    return numpy.abs(loop), numpy.degrees(numpy.unwrap(numpy.angle(loop)))


def test_phase_margin_of_a_two_pole_loop():
    freq = numpy.logspace(3, 10, 2001)
    magnitude, phase = two_pole_loop(freq, 1000.0, 1e4, 1e7)
    # crossing near 10 MHz, where the second pole gives 45 degrees less about 0.06 of the first
    s = 1j * freq
    loop = 1000 / ((1 + s / 1e4) * (1 + s / 1e7))
    k = numpy.argmin(abs(abs(loop) - 1))
    expected = 180 + numpy.degrees(numpy.angle(loop[k]))
    assert supply.phase_margin(freq, magnitude, phase) == pytest.approx(expected, abs=0.5)
    assert 45 < expected < 55


def test_phase_margin_falls_with_a_lower_second_pole():
    freq = numpy.logspace(3, 10, 2001)
    wide = supply.phase_margin(freq, *two_pole_loop(freq, 1000.0, 1e4, 1e8))
    narrow = supply.phase_margin(freq, *two_pole_loop(freq, 1000.0, 1e4, 1e6))
    assert wide > 80 and narrow < 30


def test_phase_margin_refuses_a_loop_without_gain_or_of_wrong_sign():
    freq = numpy.logspace(3, 10, 200)
    magnitude, phase = two_pole_loop(freq, 0.5, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        supply.phase_margin(freq, magnitude, phase)
    magnitude, phase = two_pole_loop(freq, 1000.0, 1e4, 1e7)
    with pytest.raises(MeasurementError):
        supply.phase_margin(freq, magnitude, phase + 180)
    with pytest.raises(MeasurementError):
        supply.phase_margin(freq, numpy.full(freq.size, 10.0), numpy.zeros(freq.size))


# high_time and threshold

def test_high_time_of_a_pulse():
    t = numpy.linspace(0, 10 * NS, 10001)
    v = pulses(t, [(2 * NS, 2.3 * NS), (6 * NS, 7 * NS)])
    assert fd_lpf.high_time(t, v, 0.35, 1 * NS, 5 * NS) == pytest.approx(0.3 * NS, abs=2 * PS)
    assert fd_lpf.high_time(t, v, 0.35, 5 * NS, 9 * NS) == pytest.approx(1.0 * NS, abs=2 * PS)


def test_threshold_from_the_excess_error():
    errors = numpy.array([0.3, 0.5, 0.7, 0.9]) * NS
    widths = numpy.clip(errors - 0.62 * NS, 0, None)
    assert fd_lpf.threshold(errors, widths) == pytest.approx(0.62 * NS, abs=1 * PS)


def test_threshold_in_both_orders():
    errors = numpy.array([0.9, 0.3, 0.7, 0.5]) * NS
    widths = numpy.clip(errors - 0.45 * NS, 0, None)
    assert fd_lpf.threshold(errors, widths) == pytest.approx(0.45 * NS, abs=1 * PS)
    assert fd_lpf.threshold(errors[::-1], widths[::-1]) == pytest.approx(0.45 * NS, abs=1 * PS)


def test_threshold_refuses_a_pulse_below_it():
    errors = numpy.array([0.3, 0.5, 0.7, 0.9]) * NS
    widths = numpy.clip(errors - 0.62 * NS, 0, None)
    widths[0] = 10 * PS
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(errors, widths)


def test_threshold_refuses_a_silent_or_garbled_sweep():
    errors = numpy.array([0.3, 0.5]) * NS
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(errors, numpy.zeros(2))
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(errors, numpy.zeros(3))
    with pytest.raises(MeasurementError):
        fd_lpf.threshold(-errors, numpy.array([0.0, 0.1 * NS]))


# settle_within

def test_settle_within_an_absolute_band():
    t = numpy.linspace(0, 250 * NS, 25001)
    v = rise(t, 5 * NS, 0.35, 10 * NS)
    # 5 mV of 350 mV is reached after ln(70) time constants
    assert fd_lpf.settle_within(t, v, 0.35, 5e-3, 5 * NS) == pytest.approx(
        10 * NS * numpy.log(70), rel=0.01)


def test_settle_within_refuses_a_signal_outside_at_the_end():
    t = numpy.linspace(0, 250 * NS, 2501)
    v = rise(t, 5 * NS, 0.34, 10 * NS)
    with pytest.raises(MeasurementError):
        fd_lpf.settle_within(t, v, 0.35, 5e-3, 5 * NS)
