"""Edge, phase-error, settling and spur measurements on simulated clock records."""

import math

import numpy


class MeasurementError(ValueError):
    pass


def _series(values, name, minimum=2):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise MeasurementError(f"{name}: not a numeric record") from err
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name}: {array.size} points, at least {minimum} needed")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasurementError(f"{name}: NaN or infinite values")
    return array


def _increasing(array, name, strict=True):
    step = numpy.diff(array)
    if numpy.any(step <= 0) if strict else numpy.any(step < 0):
        raise MeasurementError(f"{name}: not monotonic")
    return array


def edge_times(t, v, level, rising=True):
    """Crossing times of v through level, linearly interpolated between samples."""
    t = _increasing(_series(t, "time", 3), "time", strict=False)
    v = _series(v, "signal", 3)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, signal {v.size}")
    if not math.isfinite(level):
        raise MeasurementError("level is not finite")

    # Samples sitting exactly on the level count as past it, so that a
    # crossing is found once even when a sample lands on it.
    above = v >= level if rising else v <= level
    index = numpy.flatnonzero(~above[:-1] & above[1:])
    if index.size == 0:
        kind = "rising" if rising else "falling"
        raise MeasurementError(f"no {kind} crossing of {level}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    span = v1 - v0
    fraction = numpy.divide(level - v0, span, out=numpy.zeros_like(span), where=span != 0)
    return t0 + fraction * (t1 - t0)


def phase_error(ref_edges, div_edges, times=False):
    """Time error of each DIV rising edge against the nearest REF rising edge, DIV late positive.

    DIV edges more than half a reference period outside the REF record are dropped, since they
    have no REF edge to be compared with. With times set, the REF edge of each error is
    returned ahead of the errors.
    """
    ref = _increasing(_series(ref_edges, "REF edges", 2), "REF edges")
    div = _increasing(_series(div_edges, "DIV edges", 1), "DIV edges")
    half = 0.5 * numpy.median(numpy.diff(ref))
    div = div[(div >= ref[0] - half) & (div <= ref[-1] + half)]
    if div.size == 0:
        raise MeasurementError("no DIV edge within the REF record")

    after = numpy.clip(numpy.searchsorted(ref, div), 1, ref.size - 1)
    before = after - 1
    late = div - ref[before]
    early = div - ref[after]
    errors = numpy.where(numpy.abs(late) <= numpy.abs(early), late, early)
    return (div - errors, errors) if times else errors


def settle_index(errors, drift_ps=0.1, window=8):
    """First cycle from which the error drifts by less than drift_ps per cycle to the end.

    The drift is the slope of a straight line fitted over window cycles, so that a few tenths
    of a ps of cycle-to-cycle scatter (the simulator's own) does not read as drift.
    """
    errors = _series(errors, "errors", 3)
    if not drift_ps > 0:
        raise MeasurementError("drift_ps must be positive")
    if window < 2:
        raise MeasurementError("window must span at least two cycles")
    if errors.size < window + 1:
        raise MeasurementError(f"{errors.size} cycles, at least {window + 1} needed")
    x = numpy.arange(window) - (window - 1) / 2
    windows = numpy.lib.stride_tricks.sliding_window_view(errors, window)
    slopes = windows @ x / (x @ x)
    moving = numpy.flatnonzero(numpy.abs(slopes) * 1e12 >= drift_ps)
    if moving.size == 0:
        return 0

    # A window's slope belongs to its middle, as a one-cycle difference belongs to its half cycle.
    if moving[-1] == slopes.size - 1:
        raise MeasurementError(f"error still drifts {drift_ps} ps a cycle at the end of the record")
    return int(moving[-1]) + 1 + (window - 2) // 2


def entry_index(errors, window_ps):
    """First cycle from which |error| stays within window_ps to the end of the record."""
    errors = _series(errors, "errors", 1)
    if not window_ps > 0:
        raise MeasurementError("window_ps must be positive")
    outside = numpy.flatnonzero(numpy.abs(errors) * 1e12 > window_ps)
    if outside.size == 0:
        return 0
    start = int(outside[-1]) + 1
    if start >= errors.size:
        raise MeasurementError(f"error is outside {window_ps} ps at the end of the record")
    return start


def static_error_ps(errors, start):
    """|mean| error in ps over the hold, from cycle start to the end of the record."""
    errors = _series(errors, "errors", 2)
    if not 0 <= start <= errors.size - 2:
        raise MeasurementError(f"hold start {start} leaves under two cycles of {errors.size}")
    return abs(float(numpy.mean(errors[start:]))) * 1e12


def ref_spur_dbc(edge_times, f_ref, degree=3, harmonics=3):
    """Reference spur of an output clock, in dBc, from its rising-edge times.

    The edge times are fitted jointly with a polynomial in time (period and slow trend) and
    sine and cosine terms at f_ref and its harmonics. An edge-time modulation of amplitude A
    at f_ref is a phase modulation of index beta = 2 pi f_out A, whose first sidebands sit at
    J1(beta) / J0(beta) of the carrier, about pi f_out A for small beta.
    """
    edges = _increasing(_series(edge_times, "output edges", degree + 2 * harmonics + 4),
                        "output edges")
    if not (math.isfinite(f_ref) and f_ref > 0):
        raise MeasurementError("f_ref must be positive")
    span = edges[-1] - edges[0]
    if span * f_ref < 2:
        raise MeasurementError(f"record spans {span * f_ref:.2f} reference cycles, 2 needed")

    count = numpy.arange(edges.size, dtype=float)
    f_out = (edges.size - 1) / span
    if f_out < 4 * f_ref:
        raise MeasurementError("output clock is not above the reference")

    # Fit time against edge count, so that the trend terms stay well conditioned.
    x = 2 * count / count[-1] - 1
    columns = [x ** power for power in range(degree + 1)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * math.pi * harmonic * f_ref * edges
        columns += [numpy.cos(angle), numpy.sin(angle)]
    basis = numpy.column_stack(columns)
    scale = numpy.abs(basis).max(axis=0)
    coefficients = numpy.linalg.lstsq(basis / scale, edges - edges[0], rcond=None)[0] / scale

    cosine, sine = coefficients[degree + 1], coefficients[degree + 2]
    beta = 2 * math.pi * f_out * math.hypot(cosine, sine)
    if beta >= 2.4:
        raise MeasurementError(f"modulation index {beta:.2f} is beyond a small-signal spur")
    ratio = _bessel(1, beta) / _bessel(0, beta)
    return 20 * math.log10(max(ratio, 1e-15))


def _bessel(order, x):
    term = (x / 2) ** order / math.factorial(order)
    total = term
    for k in range(1, 40):
        term *= -(x / 2) ** 2 / (k * (k + order))
        total += term
    return total


def locked(errors, window_ps, hold_cycles):
    """1 when |error| stays within window_ps over the last hold_cycles cycles, else 0."""
    errors = _series(errors, "errors", 1)
    if not window_ps > 0:
        raise MeasurementError("window_ps must be positive")
    if hold_cycles < 1 or errors.size < hold_cycles:
        raise MeasurementError(f"{errors.size} cycles recorded, hold needs {hold_cycles}")
    return int(numpy.max(numpy.abs(errors[-hold_cycles:])) * 1e12 <= window_ps)


def tone_amplitude(t, v, frequency, least_cycles=4):
    """Amplitude of v's component at frequency, over whole cycles, with a straight trend removed."""
    t = _increasing(_series(t, "time", 3), "time")
    v = _series(v, "signal", 3)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, signal {v.size}")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasurementError("frequency must be positive")
    cycles = int((t[-1] - t[0]) * frequency)
    if cycles < least_cycles:
        raise MeasurementError(f"record spans {cycles} cycles, {least_cycles} needed")
    uniform = numpy.linspace(t[0], t[0] + cycles / frequency, 200 * cycles, endpoint=False)
    values = numpy.interp(uniform, t, v)
    values = values - numpy.polyval(numpy.polyfit(uniform, values, 1), uniform)
    angle = 2 * math.pi * frequency * uniform
    return 2 * abs(numpy.mean(values * numpy.exp(-1j * angle)))


def fm_spur_dbc(gain_per_v, ratio, amplitude_v):
    """Sideband of a tone of amplitude_v (V) at the reference on a control of an oscillator at
    ratio times the reference, whose relative gain is gain_per_v (1/V): 20 log10 of beta / 2."""
    values = [gain_per_v, ratio, amplitude_v]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in values):
        raise MeasurementError(f"gain, ratio and amplitude must be finite numbers: {values}")
    if ratio <= 0 or amplitude_v < 0:
        raise MeasurementError("ratio must be positive and the amplitude not negative")
    beta = abs(gain_per_v) * ratio * amplitude_v
    return 20 * math.log10(max(beta / 2, 1e-15))


def cycles_between(fast_edges, slow_edges):
    """Number of fast edges in each interval between consecutive slow edges."""
    fast = _increasing(_series(fast_edges, "fast edges", 2), "fast edges")
    slow = _increasing(_series(slow_edges, "slow edges", 2), "slow edges")
    if slow[0] < fast[0] or slow[-1] > fast[-1]:
        raise MeasurementError("the fast record does not cover the slow one")
    return numpy.diff(numpy.searchsorted(fast, slow))


def hold_shift_ps(errors, start):
    """Mean error over the second half of the hold minus that over the first half, in ps.

    A hold still riding the loop's slow tail shows a shift, so its mean is not yet the static
    error.
    """
    errors = _series(errors, "errors", 4)
    if not 0 <= start <= errors.size - 4:
        raise MeasurementError(f"hold start {start} leaves under four cycles of {errors.size}")
    hold = errors[start:]
    half = hold.size // 2
    return float(numpy.mean(hold[hold.size - half:]) - numpy.mean(hold[:half])) * 1e12


def hold_slope_ps(errors, start):
    """Slope of a straight line fitted to the error from cycle start to the end, in ps a cycle."""
    errors = _series(errors, "errors", 4)
    if not 0 <= start <= errors.size - 4:
        raise MeasurementError(f"hold start {start} leaves under four cycles of {errors.size}")
    hold = errors[start:]
    x = numpy.arange(hold.size) - (hold.size - 1) / 2
    return float(hold @ x / (x @ x)) * 1e12


def settled_hold_start(errors, shift_ps, min_cycles, start=None, slope_ps=None):
    """First cycle, from settle_index on, from which the hold's two halves agree within shift_ps
    and, with slope_ps given, its fitted slope stays under slope_ps a cycle.

    A loop whose crossover sits near its filter's zero creeps on slowly after its drift has
    fallen under the settle threshold, so the hold is moved later until its mean stops moving.
    The halves alone pass a long hold on a steady ramp (0.02 ps a cycle over 86 cycles moves the
    halves by under 1 ps), which the slope catches. A record that leaves under min_cycles of
    such a hold has not settled.
    """
    errors = _series(errors, "errors", 4)
    if not shift_ps > 0:
        raise MeasurementError("shift_ps must be positive")
    if slope_ps is not None and not slope_ps > 0:
        raise MeasurementError("slope_ps must be positive")
    if min_cycles < 4:
        raise MeasurementError("a hold needs at least four cycles")
    first = settle_index(errors) if start is None else int(start)
    for begin in range(max(first, 0), errors.size - min_cycles + 1):
        if abs(hold_shift_ps(errors, begin)) > shift_ps:
            continue
        if slope_ps is None or abs(hold_slope_ps(errors, begin)) <= slope_ps:
            return begin
    rule = f"{shift_ps} ps" if slope_ps is None else f"{shift_ps} ps at under {slope_ps} ps a cycle"
    raise MeasurementError(f"no hold of {min_cycles} cycles whose mean moves by under {rule}")


def settled_length(errors, shift_ps, min_cycles, tolerance_ps, slope_ps=None):
    """Shortest record, in cycles, whose settled hold and that of every longer record read within
    tolerance_ps of the whole record's reading.

    The reading is the mean over the hold that settled_hold_start gives for the record cut at
    that length. A loop that rings slowly reads a settled hold early in its last swing, so the
    length is taken where the reading has stopped moving, not where a hold is first found.
    """
    errors = _series(errors, "errors", 4)
    if not tolerance_ps > 0:
        raise MeasurementError("tolerance_ps must be positive")

    def reading(length):
        try:
            start = settled_hold_start(errors[:length], shift_ps, min_cycles, slope_ps=slope_ps)
        except MeasurementError:
            return None
        return float(numpy.mean(errors[start:length])) * 1e12

    final = reading(errors.size)
    if final is None:
        raise MeasurementError(f"the whole record of {errors.size} cycles has not settled")
    length = errors.size
    while length > min_cycles:
        value = reading(length - 1)
        if value is None or abs(value - final) > tolerance_ps:
            break
        length -= 1
    return length


def window_mean(t, v, start, stop):
    """Time average of v from start to stop, interpolated at both ends."""
    t = _increasing(_series(t, "time", 2), "time", strict=False)
    v = _series(v, "signal", 2)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, signal {v.size}")
    if not (math.isfinite(start) and math.isfinite(stop) and start < stop):
        raise MeasurementError(f"empty window {start:g} to {stop:g}")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} lies outside the record")
    inside = (t > start) & (t < stop)
    times = numpy.concatenate([[start], t[inside], [stop]])
    values = numpy.concatenate([[numpy.interp(start, t, v)], v[inside], [numpy.interp(stop, t, v)]])
    return float(numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times)) / (stop - start))


def correction_ok(moves, expected, factor=2.0):
    """1 when two control-voltage moves have opposite signs, each the sign of its expected move
    and within factor of it in size, else 0."""
    moves = _series(moves, "moves", 2)
    expected = _series(expected, "expected moves", 2)
    if moves.size != 2 or expected.size != 2:
        raise MeasurementError("one move and one expected move for each sign are needed")
    if not factor > 1:
        raise MeasurementError("factor must exceed 1")
    if numpy.any(expected == 0) or numpy.sign(expected[0]) == numpy.sign(expected[1]):
        raise MeasurementError("the expected moves must be non-zero and of opposite signs")
    ratio = moves / expected
    return int(numpy.all(ratio >= 1 / factor) and numpy.all(ratio <= factor))
