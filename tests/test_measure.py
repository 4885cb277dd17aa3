import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
T_REF = 4e-9
PS = 1e-12


def clock(rising, period, high=0.7, edge=25e-12, step=2e-12, seed=1):
    """Trapezoid clock with its rising edges centred on the given times, unevenly sampled."""
    generator = numpy.random.default_rng(seed)
    t = numpy.arange(rising[0] - period / 2, rising[-1] + 0.75 * period, step)
    t += 0.5 * step * generator.random(t.size)
    v = numpy.zeros_like(t)
    for centre in rising:
        up = numpy.clip((t - centre) / edge + 0.5, 0, 1)
        down = numpy.clip((t - centre - period / 2) / edge + 0.5, 0, 1)
        v += high * (up - down)
    return t, v


def settling(offset, tail, cycles, tau=58e-9):
    k = numpy.arange(cycles)
    return offset + tail * numpy.exp(-k * T_REF / tau)


# edge_times

def test_edges_on_a_sampled_clock():
    rising = 1e-9 + T_REF * numpy.arange(6) + numpy.array([0, 3, -7, 11, 0, 5]) * PS
    t, v = clock(rising, T_REF)
    found = measure.edge_times(t, v, 0.35)
    assert numpy.allclose(found, rising, atol=0.01 * PS)


def test_falling_edges_are_half_a_period_later():
    rising = 1e-9 + T_REF * numpy.arange(4)
    t, v = clock(rising, T_REF)
    falling = measure.edge_times(t, v, 0.35, rising=False)
    assert numpy.allclose(falling, rising + T_REF / 2, atol=0.01 * PS)


def test_edge_level_moves_the_crossing():
    rising = 1e-9 + T_REF * numpy.arange(3)
    t, v = clock(rising, T_REF, edge=20e-12)
    low = measure.edge_times(t, v, 0.175)
    assert numpy.allclose(low - rising, -5 * PS, atol=0.01 * PS)


@pytest.mark.parametrize("name", ["clock_garbled.txt", "clock_time_reversed.txt"])
def test_edges_refuse_a_damaged_record(name):
    data = numpy.loadtxt(CASES / name)
    with pytest.raises(MeasurementError):
        measure.edge_times(data[:, 0], data[:, 1], 0.35)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1e-11], [0.0, 0.7]),
    ([], []),
    ([0.0, 1e-11, 2e-11], [0.0, 0.7]),
    ([0.0, 1e-11, 2e-11], [0.0, 0.1, 0.2]),
    ([[0.0, 1e-11, 2e-11]], [[0.0, 0.7, 0.7]]),
    (["a", "b", "c"], [0.0, 0.7, 0.7]),
    (None, [0.0, 0.7, 0.7]),
])
def test_edges_refuse_short_or_flat_records(t, v):
    with pytest.raises(MeasurementError):
        measure.edge_times(t, v, 0.35)


# phase_error

def test_phase_error_sign_follows_div():
    ref = T_REF * numpy.arange(5)
    assert numpy.allclose(measure.phase_error(ref, ref + 10 * PS), 10 * PS)
    assert numpy.allclose(measure.phase_error(ref, ref - 10 * PS), -10 * PS)


def test_phase_error_takes_the_nearest_ref_edge():
    ref = T_REF * numpy.arange(5)
    late = measure.phase_error(ref, ref[1:2] + 1.5e-9)
    early = measure.phase_error(ref, ref[1:2] + 2.5e-9)
    assert late == pytest.approx([1.5e-9])
    assert early == pytest.approx([-1.5e-9])
    nearest, errors = measure.phase_error(ref, ref[1:3] + [1.5e-9, 2.5e-9], times=True)
    assert nearest == pytest.approx([ref[1], ref[3]])
    assert errors == pytest.approx([1.5e-9, -1.5e-9])


def test_phase_error_drops_div_edges_beyond_the_record():
    ref = T_REF * numpy.arange(1, 4)
    div = numpy.array([-T_REF, T_REF + 3 * PS, 5 * T_REF])
    assert measure.phase_error(ref, div) == pytest.approx([3 * PS])


def test_phase_error_from_waveforms():
    rising = 1e-9 + T_REF * numpy.arange(8)
    errors = settling(4 * PS, -30 * PS, 8)
    t_ref, v_ref = clock(rising, T_REF, seed=2)
    t_div, v_div = clock(rising + errors, T_REF, edge=22e-12, seed=3)
    found = measure.phase_error(measure.edge_times(t_ref, v_ref, 0.35),
                                measure.edge_times(t_div, v_div, 0.35))
    assert numpy.allclose(found, errors, atol=0.01 * PS)


@pytest.mark.parametrize("ref, div", [
    ([0.0], [0.0]),
    ([0.0, T_REF], []),
    ([0.0, T_REF, 2 * T_REF], [T_REF, 0.0]),
    ([0.0, 2 * T_REF, T_REF], [0.0]),
    ([0.0, T_REF, math.nan], [0.0]),
    ([0.0, T_REF], [10 * T_REF]),
])
def test_phase_error_refuses_bad_edges(ref, div):
    with pytest.raises(MeasurementError):
        measure.phase_error(ref, div)


# settling, static error and lock

def test_settling_tail_is_left_out_of_the_static_error():
    # 3 ps offset under a -10 ps tail of the loop's 58 ns pole: the tail drifts under
    # 0.1 ps a cycle once 10 ps (1 - exp(-4/58)) exp(-4 k / 58) < 0.1 ps.
    errors = settling(3 * PS, -10 * PS, 150)
    per_cycle = 10 * (1 - math.exp(-T_REF / 58e-9))
    expected = math.ceil(math.log(per_cycle / 0.1) * 58e-9 / T_REF)
    start = measure.settle_index(errors)
    assert start == expected
    assert measure.static_error_ps(errors, start) == pytest.approx(3.0, abs=0.3)
    assert measure.static_error_ps(errors, 0) < 2.2


@pytest.mark.parametrize("sign", [1, -1])
def test_static_error_is_an_absolute_mean(sign):
    errors = settling(sign * 6 * PS, sign * 20 * PS, 300)
    start = measure.settle_index(errors)
    assert measure.static_error_ps(errors, start) == pytest.approx(6.0, abs=0.3)


def test_settle_index_waits_for_the_last_jump():
    errors = numpy.concatenate([numpy.linspace(50, 0, 10), numpy.zeros(40),
                                numpy.full(30, 2.0), numpy.zeros(20)]) * PS
    # A jump is seen by every window that holds it, so the hold starts three cycles after it.
    assert measure.settle_index(errors) == 83
    assert measure.settle_index(errors[:80]) == 53


def test_settle_index_looks_through_scatter():
    # Scatter of +-0.2 ps a cycle never lets one-cycle differences fall under 0.1 ps.
    clean = settling(-0.7 * PS, 20 * PS, 100, tau=20e-9)
    noisy = clean + numpy.random.default_rng(7).uniform(-0.2, 0.2, 100) * PS
    assert numpy.max(numpy.abs(numpy.diff(noisy[60:]))) > 0.1 * PS
    start = measure.settle_index(noisy)
    assert 10 < start < 40
    assert measure.static_error_ps(noisy, start) == pytest.approx(
        measure.static_error_ps(clean, start), abs=0.1)


def test_settle_index_of_a_flat_record_is_zero():
    assert measure.settle_index(numpy.full(10, 5 * PS)) == 0


@pytest.mark.parametrize("errors", [
    numpy.linspace(0, 10, 20) * PS,
    [0.0, 0.0],
    [0.0, math.nan, 0.0, 0.0],
])
def test_settle_index_refuses_an_unsettled_or_bad_record(errors):
    with pytest.raises(MeasurementError):
        measure.settle_index(errors)


@pytest.mark.parametrize("start", [-1, 9, 10])
def test_static_error_refuses_a_hold_out_of_range(start):
    with pytest.raises(MeasurementError):
        measure.static_error_ps(numpy.zeros(10), start)


def test_entry_index_into_a_window():
    errors = settling(0.0, -50 * PS, 60)
    expected = math.ceil(math.log(50 / 20) * 58e-9 / T_REF)
    assert measure.entry_index(errors, 20) == expected
    with pytest.raises(MeasurementError):
        measure.entry_index(errors[::-1], 20)


@pytest.mark.parametrize("spike", [12 * PS, -12 * PS])
@pytest.mark.parametrize("where", [0, -1])
def test_locked_sees_any_excursion_in_the_hold(spike, where):
    errors = numpy.full(100, 2 * PS)
    assert measure.locked(errors, 10, 50) == 1
    hold = errors[-50:]
    hold[where] = spike
    assert measure.locked(errors, 10, 50) == 0
    assert measure.locked(errors, 15, 50) == 1


def test_locked_ignores_the_acquisition():
    errors = settling(1 * PS, 400 * PS, 200)
    assert measure.locked(errors, 10, 50) == 1
    assert measure.locked(errors, 10, 190) == 0


@pytest.mark.parametrize("errors, hold", [(numpy.zeros(10), 11), (numpy.zeros(10), 0),
                                          ([0.0, math.nan], 1), ([], 1)])
def test_locked_refuses_a_short_or_bad_record(errors, hold):
    with pytest.raises(MeasurementError):
        measure.locked(errors, 10, hold)


# reference spur

def modulated_edges(f_out, amplitude, f_mod=250e6, cycles=10, phase=0.4, trend=0.0):
    nominal = numpy.arange(int(cycles * f_out / 250e6)) / f_out
    drift = trend * numpy.exp(-nominal / 58e-9)
    return 1e-9 + nominal + drift + amplitude * numpy.sin(2 * math.pi * f_mod * nominal + phase)


@pytest.mark.parametrize("f_out", [4.0e9, 5.75e9])
def test_spur_of_a_known_modulation(f_out):
    # 1.4 ps of edge modulation at 5.75 GHz sits at 20 log10(pi f_out A), about -32 dBc.
    amplitude = 1.4 * PS
    edges = modulated_edges(f_out, amplitude, trend=-30 * PS)
    expected = 20 * math.log10(math.pi * f_out * amplitude)
    assert measure.ref_spur_dbc(edges, 250e6) == pytest.approx(expected, abs=0.05)


def test_spur_follows_the_amplitude():
    small = measure.ref_spur_dbc(modulated_edges(5.75e9, 0.5 * PS), 250e6)
    large = measure.ref_spur_dbc(modulated_edges(5.75e9, 1.0 * PS), 250e6)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_ignores_the_trend_and_other_tones():
    trend_only = modulated_edges(5.75e9, 0.0, trend=50 * PS)
    assert measure.ref_spur_dbc(trend_only, 250e6) < -90
    second = modulated_edges(5.75e9, 2 * PS, f_mod=500e6)
    assert measure.ref_spur_dbc(second, 250e6) < -90


@pytest.mark.parametrize("edges, f_ref", [
    (modulated_edges(5.75e9, PS, cycles=1), 250e6),
    (modulated_edges(5.75e9, PS)[::-1], 250e6),
    (numpy.where(numpy.arange(230) == 7, math.nan, modulated_edges(5.75e9, PS)), 250e6),
    (modulated_edges(5.75e9, PS), 0.0),
    (modulated_edges(5.75e9, 100 * PS), 250e6),
    ([], 250e6),
])
def test_spur_refuses_bad_records(edges, f_ref):
    with pytest.raises(MeasurementError):
        measure.ref_spur_dbc(edges, f_ref)


# tone amplitude and counts

def test_tone_amplitude_under_a_ramp():
    t = numpy.linspace(0, 40e-9, 8001)
    v = 0.35 + 2e6 * t + 3e-3 * numpy.sin(2 * math.pi * 250e6 * t + 0.4)
    assert measure.tone_amplitude(t, v, 250e6) == pytest.approx(3e-3, rel=0.02)


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3])
def test_tone_amplitude_scales(amplitude):
    t = numpy.linspace(0, 20e-9, 4001)
    v = amplitude * numpy.cos(2 * math.pi * 250e6 * t)
    assert measure.tone_amplitude(t, v, 250e6) == pytest.approx(amplitude, rel=0.02)


def test_tone_amplitude_ignores_other_tones():
    t = numpy.linspace(0, 40e-9, 8001)
    v = 5e-3 * numpy.sin(2 * math.pi * 500e6 * t)
    assert measure.tone_amplitude(t, v, 250e6) < 5e-5


@pytest.mark.parametrize("t, v", [
    (numpy.linspace(0, 10e-9, 101), numpy.zeros(101)),
    (numpy.linspace(0, 40e-9, 101), numpy.full(101, math.nan)),
    (numpy.linspace(40e-9, 0, 101), numpy.zeros(101)),
    (numpy.linspace(0, 40e-9, 101), numpy.zeros(100)),
])
def test_tone_amplitude_refuses_a_short_or_bad_record(t, v):
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(t, v, 250e6)


def test_cycles_between_counts_each_interval():
    fast = numpy.arange(0, 100) * 0.17e-9
    slow = fast[[2, 25, 48, 70]] + 0.01e-9
    assert list(measure.cycles_between(fast, slow)) == [23, 23, 22]


def test_cycles_between_sees_a_missing_edge():
    fast = numpy.delete(numpy.arange(0, 100) * 0.17e-9, 30)
    slow = numpy.arange(0, 100)[[2, 25, 48]] * 0.17e-9 + 0.01e-9
    assert list(measure.cycles_between(fast, slow)) == [23, 22]


@pytest.mark.parametrize("fast, slow", [
    (numpy.arange(10) * 1e-10, [5e-10]),
    (numpy.arange(10) * 1e-10, [-1e-10, 5e-10]),
    ([1e-10, math.nan, 3e-10], [1.5e-10, 2.5e-10]),
])
def test_cycles_between_refuses_bad_records(fast, slow):
    with pytest.raises(MeasurementError):
        measure.cycles_between(fast, slow)


# hold shift

@pytest.mark.parametrize("sign", [1, -1])
def test_hold_shift_of_a_ramp(sign):
    # 0.1 ps a cycle over 20 cycles: the halves' means sit 10 cycles apart
    errors = sign * 0.1 * numpy.arange(20) * PS
    assert measure.hold_shift_ps(errors, 0) == pytest.approx(sign * 1.0, abs=1e-9)
    assert measure.hold_shift_ps(errors, 10) == pytest.approx(sign * 0.5, abs=1e-9)


def test_hold_shift_falls_as_the_tail_dies():
    errors = settling(3 * PS, -10 * PS, 200)
    start = measure.settle_index(errors)
    short = measure.hold_shift_ps(errors[:start + 30], start)
    long = measure.hold_shift_ps(errors, start)
    assert short > 0.5
    assert 0 < long < 0.5
    assert measure.hold_shift_ps(numpy.full(40, 4 * PS), 0) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("errors, start", [
    (numpy.zeros(10), 7),
    (numpy.zeros(10), -1),
    ([0.0, 0.0, math.nan, 0.0, 0.0], 0),
    (numpy.zeros(3), 0),
])
def test_hold_shift_refuses_a_short_or_bad_hold(errors, start):
    with pytest.raises(MeasurementError):
        measure.hold_shift_ps(errors, start)


# settled hold

def creeping(offset, creep, cycles, tau_cycles=40):
    """A fast 40 ps step response and a slow creep of creep ps, both ending at offset ps."""
    k = numpy.arange(cycles)
    return (offset + 40 * numpy.exp(-k / 5) + creep * numpy.exp(-k / tau_cycles)) * PS


@pytest.mark.parametrize("creep", [8.0, -8.0])
def test_settled_hold_waits_for_the_creep(creep):
    # The creep drifts under 0.1 ps a cycle throughout, so settle_index passes over it.
    errors = creeping(-2.0, creep, 160)
    start = measure.settled_hold_start(errors, 1.0, 30)
    assert measure.settle_index(errors) + 5 < start < 80
    assert abs(measure.hold_shift_ps(errors, start)) <= 1.0
    assert abs(measure.hold_shift_ps(errors, start - 1)) > 1.0
    early = measure.static_error_ps(errors, measure.settle_index(errors))
    late = measure.static_error_ps(errors, start)
    assert abs(late - 2.0) < 1.0
    assert abs(late - 2.0) < abs(early - 2.0)


def test_settled_hold_of_a_flat_record_starts_at_once():
    assert measure.settled_hold_start(numpy.full(40, 4 * PS), 1.0, 30) == 0


def test_settled_hold_takes_a_given_start():
    errors = creeping(0.0, 8.0, 160)
    assert measure.settled_hold_start(errors, 1.0, 30, start=100) == 100


@pytest.mark.parametrize("errors, shift, cycles", [
    (creeping(-2.0, 20.0, 70, tau_cycles=100), 1.0, 30),
    (creeping(-2.0, 8.0, 160), 0.0, 30),
    (numpy.full(40, 4 * PS), 1.0, 3),
    ([0.0, math.nan, 0.0, 0.0, 0.0], 1.0, 4),
])
def test_settled_hold_refuses_an_unsettled_or_bad_record(errors, shift, cycles):
    with pytest.raises(MeasurementError):
        measure.settled_hold_start(errors, shift, cycles)



# settled length

def ringing(offset, swing, cycles, period=120, tau_cycles=60):
    """A slow, lightly damped swing of swing ps around offset ps, as a loop with a low crossover
    rings after its fast step response."""
    k = numpy.arange(cycles)
    slow = swing * numpy.exp(-k / tau_cycles) * numpy.cos(2 * numpy.pi * k / period)
    return (offset + 40 * numpy.exp(-k / 5) + slow) * PS


def _settles(errors):
    try:
        measure.settled_hold_start(errors, 1.0, 30)
    except MeasurementError:
        return False
    return True


@pytest.mark.parametrize("swing", [10.0, -10.0])
def test_settled_length_waits_for_the_reading_to_stop(swing):
    errors = ringing(-2.0, swing, 400)
    length = measure.settled_length(errors, 1.0, 30, 0.5)
    final = measure.static_error_ps(errors, measure.settled_hold_start(errors, 1.0, 30))

    # A hold is found well before the reading has stopped moving.
    first = next(n for n in range(40, 400) if _settles(errors[:n]))
    assert first + 20 < length < 390
    for cut in (length, length + 25, 399):
        start = measure.settled_hold_start(errors[:cut], 1.0, 30)
        assert abs(measure.static_error_ps(errors[:cut], start) - final) <= 0.5
    start = measure.settled_hold_start(errors[:length - 1], 1.0, 30)
    assert abs(measure.static_error_ps(errors[:length - 1], start) - final) > 0.5


def test_settled_length_of_a_flat_record_is_the_hold():
    assert measure.settled_length(numpy.full(80, 4 * PS), 1.0, 30, 0.5) == 30


def test_settled_length_grows_with_the_tail():
    fast = measure.settled_length(creeping(-2.0, 8.0, 300, tau_cycles=20), 1.0, 30, 0.5)
    slow = measure.settled_length(creeping(-2.0, 8.0, 300, tau_cycles=40), 1.0, 30, 0.5)
    assert fast < slow


@pytest.mark.parametrize("errors, tolerance", [
    (creeping(-2.0, 20.0, 70, tau_cycles=100), 0.5),
    (numpy.full(80, 4 * PS), 0.0),
    ([0.0, math.nan, 0.0, 0.0, 0.0], 0.5),
    ("garbled", 0.5),
])
def test_settled_length_refuses_an_unsettled_or_bad_record(errors, tolerance):
    with pytest.raises(MeasurementError):
        measure.settled_length(errors, 1.0, 30, tolerance)


# window mean

def test_window_mean_of_a_ramp_between_samples():
    t = numpy.linspace(0, 10e-9, 11)
    assert measure.window_mean(t, t * 1e9, 2.5e-9, 7.25e-9) == pytest.approx(4.875)


def test_window_mean_of_a_pulse_train():
    # 1 mA for a quarter of each 4 ns cycle
    t = numpy.arange(0, 16e-9, 1e-12)
    i = numpy.where((t % T_REF) < T_REF / 4, 1e-3, 0.0)
    assert measure.window_mean(t, i, 0, 12e-9) == pytest.approx(0.25e-3, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(3e-9, 3e-9), (4e-9, 3e-9), (-1e-9, 3e-9),
                                         (2e-9, 11e-9), (math.nan, 3e-9)])
def test_window_mean_refuses_a_bad_window(start, stop):
    t = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, t, start, stop)


def test_window_mean_refuses_a_garbled_record():
    t = numpy.linspace(0, 10e-9, 11)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, t[:-1], 1e-9, 2e-9)
    with pytest.raises(MeasurementError):
        measure.window_mean(t, numpy.where(t > 5e-9, math.nan, 0.0), 1e-9, 8e-9)


# correction

@pytest.mark.parametrize("moves, expected, ok", [
    ([0.8, -1.1], [1.0, -1.0], 1),
    ([-1.1, 0.8], [-1.0, 1.0], 1),
    ([-0.8, 1.1], [1.0, -1.0], 0),
    ([0.8, 1.1], [1.0, -1.0], 0),
    ([1.9, -0.55], [1.0, -1.0], 1),
    ([2.1, -1.0], [1.0, -1.0], 0),
    ([1.0, -2.1], [1.0, -1.0], 0),
    ([0.45, -1.0], [1.0, -1.0], 0),
    ([1.0, -0.45], [1.0, -1.0], 0),
])
def test_correction_needs_opposite_signs_and_sizes_within_two(moves, expected, ok):
    assert measure.correction_ok(moves, expected) == ok


@pytest.mark.parametrize("moves, expected", [
    ([1.0, -1.0], [1.0, 1.0]),
    ([1.0, -1.0], [0.0, -1.0]),
    ([1.0, math.nan], [1.0, -1.0]),
    ([1.0, -1.0, 1.0], [1.0, -1.0, 1.0]),
    ([1.0], [1.0]),
])
def test_correction_refuses_bad_input(moves, expected):
    with pytest.raises(MeasurementError):
        measure.correction_ok(moves, expected)


# spur from a control tone

def test_fm_spur_of_a_known_tone():
    # 0.5 /V at N = 20 and 10 uV: beta = 1e-4, sideband -86.0 dBc
    assert measure.fm_spur_dbc(0.5, 20, 10e-6) == pytest.approx(-86.02, abs=0.01)
    assert measure.fm_spur_dbc(0.5, 20, 20e-6) - measure.fm_spur_dbc(0.5, 20, 10e-6) == \
        pytest.approx(6.02, abs=0.01)
    assert measure.fm_spur_dbc(-0.5, 20, 10e-6) == measure.fm_spur_dbc(0.5, 20, 10e-6)


@pytest.mark.parametrize("gain, ratio, amplitude", [
    (0.5, 20, math.nan), (0.5, 0, 1e-5), (0.5, 20, -1e-5), ("0.5", 20, 1e-5), (None, 20, 1e-5)])
def test_fm_spur_refuses_bad_input(gain, ratio, amplitude):
    with pytest.raises(MeasurementError):
        measure.fm_spur_dbc(gain, ratio, amplitude)


# hold slope

@pytest.mark.parametrize("sign", [1, -1])
def test_hold_slope_of_a_ramp(sign):
    errors = (3.0 + sign * 0.05 * numpy.arange(60)) * PS
    assert measure.hold_slope_ps(errors, 0) == pytest.approx(sign * 0.05, abs=1e-9)
    assert measure.hold_slope_ps(errors, 40) == pytest.approx(sign * 0.05, abs=1e-9)
    assert measure.hold_slope_ps(numpy.full(40, 4 * PS), 0) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("errors, start", [
    (numpy.zeros(10), 7),
    ([0.0, 0.0, math.nan, 0.0, 0.0], 0),
])
def test_hold_slope_refuses_a_short_or_bad_hold(errors, start):
    with pytest.raises(MeasurementError):
        measure.hold_slope_ps(errors, start)


def ramped_hold(slope_ps, cycles=86, scatter_ps=0.1, seed=3):
    """A settled step response followed by a hold of cycles cycles ramping slope_ps a cycle, with
    the simulator's own scatter."""
    generator = numpy.random.default_rng(seed)
    lead = 40 * numpy.exp(-numpy.arange(60) / 5)
    hold = -1.1 - slope_ps * numpy.arange(cycles) + scatter_ps * generator.standard_normal(cycles)
    return numpy.concatenate([lead - 1.1, hold]) * PS


def test_a_ramping_hold_is_not_settled():
    # 0.022 ps a cycle over 86 cycles: the halves differ by under 1 ps, the slope does not pass
    errors = ramped_hold(0.022)
    assert abs(measure.hold_shift_ps(errors, 60)) < 1.0
    assert measure.hold_slope_ps(errors, 60) == pytest.approx(-0.022, abs=0.003)
    assert measure.settled_hold_start(errors, 1.0, 30) <= 60
    with pytest.raises(MeasurementError):
        measure.settled_hold_start(errors, 1.0, 30, slope_ps=0.005)


def test_a_flat_hold_is_settled():
    errors = ramped_hold(0.0)
    start = measure.settled_hold_start(errors, 1.0, 30, slope_ps=0.005)
    assert start <= 80
    assert abs(measure.hold_slope_ps(errors, start)) <= 0.005
    assert measure.static_error_ps(errors, start) == pytest.approx(1.1, abs=0.1)


def test_the_slope_moves_the_hold_past_a_tail():
    errors = creeping(-2.0, 8.0, 300)
    loose = measure.settled_hold_start(errors, 1.0, 30)
    strict = measure.settled_hold_start(errors, 1.0, 30, slope_ps=0.005)
    assert strict > loose
    assert abs(measure.hold_slope_ps(errors, strict)) <= 0.005
    assert abs(measure.hold_slope_ps(errors, strict - 1)) > 0.005
    assert measure.settled_length(errors, 1.0, 30, 0.5, slope_ps=0.005) > \
        measure.settled_length(errors, 1.0, 30, 0.5)


def test_settled_hold_refuses_a_bad_slope_bound():
    with pytest.raises(MeasurementError):
        measure.settled_hold_start(numpy.full(40, 4 * PS), 1.0, 30, slope_ps=0.0)
